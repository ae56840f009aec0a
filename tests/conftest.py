import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from harness_run import build_harness  # noqa: E402


@pytest.fixture(scope="session")
def harness():
    return build_harness()
