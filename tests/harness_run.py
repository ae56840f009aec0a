import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HARNESS = ROOT / "build" / "harness" / "Vharness"
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.txt"
FIGURE = re.compile(r"^([a-z_0-9]+) = ([-+0-9.eE]+)$")


def build_harness():
    """The harness binary, built by make; a build that fails fails every test that needs it."""
    build = subprocess.run(["make", "-j2", "harness"], cwd=ROOT, capture_output=True, text=True)
    assert build.returncode == 0, f"make harness failed:\n{build.stdout[-3000:]}\n{build.stderr[-3000:]}"
    assert HARNESS.exists()
    return HARNESS


def run(harness, tmp_path, override=None, args=(), params=SYNTHETIC):
    """The harness on a parameter file, with override lines written beside it."""
    command = [str(harness), f"+params={params}"]
    if override is not None:
        path = tmp_path / "override.txt"
        path.write_text("\n".join(override) + "\n")
        command.append(f"+override={path}")
    return subprocess.run(command + list(args), cwd=tmp_path, capture_output=True, text=True)


def figures(result):
    """Every name = number line of a run that passed, each name with all its values in order."""
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    values = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            values.setdefault(match[1], []).append(float(match[2]))
    return values
