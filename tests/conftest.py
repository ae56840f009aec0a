import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS))
sys.path.insert(0, str(TESTS.parent / "tools"))
from harness_run import build_harness  # noqa: E402


@pytest.fixture(scope="session")
def harness():
    return build_harness()
