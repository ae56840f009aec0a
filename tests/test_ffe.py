import math
import subprocess
import sys
from pathlib import Path

import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import ffe_post  # noqa: E402
from ffe_post import deemphasis_db, ffe_figures, read_sweep, rising_steps  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = Path(ffe_post.__file__)
HEADER = "p full_high steady_high full_low steady_low\n"
# de-emphasis of a driver whose steps grow by about 0.8 dB per code
RISING = [0.8 * code for code in range(16)]


def sweep_rows(deemphasis, full_high=0.70, full_low=0.34, middle=0.52):
    """Pad levels of each code that give the de-emphasis asked for, about a fixed full swing."""
    rows = []
    for code, value in enumerate(deemphasis):
        steady = (full_high - full_low) / 10 ** (value / 20)
        rows.append((code, full_high, middle + steady / 2, full_low, middle - steady / 2))
    return rows


def sweep_text(rows):
    # six significant digits, as the deck's echo of $&v(pad) prints them
    return HEADER + "".join(" ".join(f"{value:.6g}" for value in row) + "\n" for row in rows)


def write_sweep(folder, text):
    path = Path(folder) / ffe_post.SWEEP_FILE
    path.write_text(text)
    return path


# DE-EMPHASIS

@pytest.mark.parametrize("levels, expected", [
    ((0.70, 0.61, 0.34, 0.43), 20 * math.log10(2)),
    ((0.70, 0.538, 0.34, 0.502), 20.0),
    ((0.70, 0.70, 0.34, 0.34), 0.0),
], ids=["half the swing", "a tenth of the swing", "no post-cursor"])
def test_deemphasis_known_answer(levels, expected):
    # 6.02 and 20 dB, never the 3.01 and 10 dB of 10 log or the 12.04 and 40 dB of a doubled term
    assert deemphasis_db(*levels) == approx(expected, abs=1e-6)


def test_deemphasis_is_positive_where_the_post_cursor_pulls_against_the_main():
    assert deemphasis_db(0.70, 0.65, 0.34, 0.39) > 0
    assert deemphasis_db(0.70, 0.72, 0.34, 0.32) < 0


def test_deemphasis_without_steady_swing_is_none():
    assert deemphasis_db(0.70, 0.52, 0.34, 0.52) is None
    assert deemphasis_db(0.70, 0.50, 0.34, 0.54) is None


@pytest.mark.parametrize("levels", [(0.34, 0.61, 0.70, 0.43), (0.52, 0.61, 0.52, 0.43)],
                         ids=["inverted", "none"])
def test_deemphasis_without_full_swing_raises(levels):
    with pytest.raises(MeasureError):
        deemphasis_db(*levels)


# MONOTONIC STEPS

@pytest.mark.parametrize("values, steps", [
    (RISING, 15),
    ([0.0, 0.4, 0.9, 0.7, 1.5, 2.0], 2),
    ([0.0, 0.4, 0.4, 1.0], 1),
    ([0.0, -0.1, 0.5], 0),
    ([0.0], 0),
], ids=["rising", "a fall ends the count", "a flat step ends the count", "falls first", "one code"])
def test_rising_steps(values, steps):
    assert rising_steps(values) == steps


# FIGURES OF A SWEEP

def test_figures_of_a_rising_sweep():
    figures = ffe_figures(sweep_rows(RISING))
    assert figures["deemph_min_db"] == approx(0.0, abs=1e-9)
    assert figures["deemph_max_db"] == approx(12.0, abs=1e-4)
    assert figures["deemph_p7_db"] == approx(5.6, abs=1e-4)
    assert figures["full_swing_v"] == approx(0.36)
    assert figures["p_max"] == 15
    assert figures["steps"] == 15


def test_figures_of_a_sweep_with_a_non_monotonic_step():
    values = RISING[:6] + [RISING[4]] + RISING[7:]
    figures = ffe_figures(sweep_rows(values))
    assert figures["steps"] == 5
    assert figures["deemph_max_db"] == approx(12.0, abs=1e-4)
    assert figures["p_max"] == 15


def test_figures_largest_is_the_top_code_not_the_peak():
    values = RISING[:15] + [RISING[13]]
    figures = ffe_figures(sweep_rows(values))
    assert figures["deemph_max_db"] == approx(RISING[13], abs=1e-4)
    assert figures["steps"] == 14


def test_figures_end_at_the_first_code_without_steady_swing(capsys):
    rows = sweep_rows(RISING)
    rows[9] = (9, 0.70, 0.52, 0.34, 0.52)
    figures = ffe_figures(rows)
    assert figures["p_max"] == 8
    assert figures["steps"] == 8
    assert figures["deemph_max_db"] == approx(6.4, abs=1e-4)
    assert "deemph_p9_db" not in figures and "deemph_p10_db" not in figures
    assert "code 9" in capsys.readouterr().err


def test_figures_without_steady_swing_at_code_zero_raise():
    rows = sweep_rows(RISING)
    rows[0] = (0, 0.70, 0.52, 0.34, 0.52)
    with pytest.raises(MeasureError):
        ffe_figures(rows)


# SWEEP FILE

def test_read_sweep_round_trip(tmp_path):
    rows = sweep_rows(RISING)
    read = read_sweep(write_sweep(tmp_path, sweep_text(rows)))
    assert [row[0] for row in read] == list(range(16))
    assert read[3] == approx(rows[3], rel=1e-5)


def garbled(text):
    lines = text.splitlines(keepends=True)
    return {
        "empty": "",
        "no header": "".join(lines[1:]),
        "other header": HEADER.replace("steady_low", "low") + "".join(lines[1:]),
        "nan level": text.replace(lines[5].split()[2], "nan", 1),
        "unit on a level": text.replace(lines[5].split()[2], lines[5].split()[2] + "v", 1),
        "column missing": "".join(lines[:5]) + " ".join(lines[5].split()[:4]) + "\n" + "".join(lines[6:]),
        "codes swapped": "".join(lines[:3]) + lines[4] + lines[3] + "".join(lines[5:]),
        "sweep stopped early": "".join(lines[:-1]),
        "code repeated": text + lines[-1],
    }


@pytest.mark.parametrize("case", ["empty", "no header", "other header", "nan level", "unit on a level",
                                  "column missing", "codes swapped", "sweep stopped early",
                                  "code repeated"])
def test_read_sweep_garbled_raises(tmp_path, case):
    text = garbled(sweep_text(sweep_rows(RISING)))[case]
    with pytest.raises(MeasureError):
        read_sweep(write_sweep(tmp_path, text))


def test_read_sweep_missing_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_sweep(tmp_path / ffe_post.SWEEP_FILE)


# THE SCRIPT AS SIGNOFF RUNS IT

def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})


def test_script_prints_figures(tmp_path):
    write_sweep(tmp_path, sweep_text(sweep_rows(RISING)))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["deemph_max_db"]) == approx(12.0, abs=1e-3)
    assert figures["steps"] == "15"
    assert figures["p_max"] == "15"


@pytest.mark.parametrize("text", [None, HEADER, HEADER + "0 0.7 0.7 0.34\n"],
                         ids=["no file", "no codes", "garbled"])
def test_script_fails_without_a_whole_sweep(tmp_path, text):
    if text is not None:
        write_sweep(tmp_path, text)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "ffe_post" in done.stderr
