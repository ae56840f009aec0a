import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SOURCES = ["Makefile", "requirements.txt", "rtl", "model", "tb", "bench", "tools"]

# patch, the bench cases that must catch it, and a word the bench's miss must hold
PLANTED = [
    ("dcc_choice_inverted.patch", "delta_minus_3ps", "DCC"),
    ("qec_direction_inverted.patch", "nominal", "step 2"),
    ("driver_codes_added.patch", "nominal", "main_"),
]


def patched_copy(folder, patch):
    for name in SOURCES:
        source = ROOT / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy2(source, folder / name)
    # --fuzz=0 makes a patch whose context has changed fail instead of landing elsewhere
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "--fuzz=0", "--input", str(CASES / patch)],
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{patch} no longer applies:\n{result.stdout}{result.stderr}")


def bench_failures(stdout):
    match = re.search(r"^failures = (\d+)$", stdout, re.M)
    assert match, f"the logic bench printed no failures line:\n{stdout[-2000:]}"
    return int(match.group(1))


def test_bench_failures_reads_the_count_and_needs_it():
    assert bench_failures("# nominal: pass\nfailures = 3\ncases = 1\n") == 3
    with pytest.raises(AssertionError):
        bench_failures("# nominal: pass\ncases = 1\n")


@pytest.mark.parametrize("patch, names, word", PLANTED, ids=[entry[0] for entry in PLANTED])
def test_logic_bench_reports_a_planted_bug(tmp_path, patch, names, word):
    patched_copy(tmp_path, patch)
    build = subprocess.run(["make", "-s", "harness"], cwd=tmp_path, capture_output=True, text=True)
    assert build.returncode == 0, f"make harness failed on the copy:\n{build.stdout[-3000:]}{build.stderr[-3000:]}"

    bench = subprocess.run([sys.executable, "tb/logic_bench.py", "--cases", names], cwd=tmp_path,
                           capture_output=True, text=True)
    assert bench.returncode == 0, f"the logic bench did not run:\n{bench.stdout[-2000:]}{bench.stderr[-2000:]}"
    assert bench_failures(bench.stdout) > 0, bench.stdout
    assert word in bench.stdout, bench.stdout
