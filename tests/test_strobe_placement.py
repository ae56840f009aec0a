import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "lane_pkg.sv", ROOT / "rtl" / "strobe_placement.sv", ROOT / "tb" / "strobe" / "strobe_test.sv"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (-?\d+)$")


def runs(*pieces):
    """A 128-code map from (character, count) pieces, P for a passing code."""
    text = "".join(character * count for character, count in pieces)
    assert len(text) == 128
    return text


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("strobe") / "strobe_test.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(path)] + [str(source) for source in SOURCES],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return path


def place(image, text, ui_codes=104):
    result = subprocess.run(["vvp", "-n", str(image), f"+map={text}", f"+ui_codes={ui_codes}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1], []).append(int(match[2]))
    assert figures["done"][0] + figures["fail"][0] == 1, result.stdout[-2000:]
    return figures


def test_a_whole_passing_run_places_its_centre_and_checks_a_quarter_run_each_side(image):
    figures = place(image, runs((".", 10), ("P", 90), (".", 28)))
    # centre 54.5 rounds up; 90 codes give 22 each side
    assert figures["done"] == [1] and figures["dcdl4"] == [55] and figures["passing_codes"] == [90]
    assert figures["judged"][-3:] == [33, 77, 55]
    # every second code, the codes beside both edges, and the three checks
    sweep = figures["judged"][:-3]
    assert sweep[:6] == [0, 2, 4, 6, 8, 10] and 9 in sweep and 99 in sweep and sweep[-1] == 127
    assert len(sweep) == 64 + 1 + 2
    # 23 cycles a code at 16 words and SWEEP_WAIT 4: about 3.3 us at 500 MHz
    assert 70 * 23 < figures["cycles"][0] < 70 * 23 + 100


def test_a_single_failing_run_places_half_ui_codes_on_the_side_farther_from_the_ends(image):
    figures = place(image, runs(("P", 51), (".", 16), ("P", 61)))
    # failing centre 58.5; 58.5 + 52 = 110.5 lies 16.5 codes from 127, 58.5 - 52 = 6.5 lies 6.5 from 0
    assert figures["done"] == [1] and figures["dcdl4"] == [111] and figures["sweep_ui"] == [0]
    assert figures["judged"][-3:] == [96, 126, 111]
    mirrored = place(image, runs(("P", 61), (".", 16), ("P", 51)))
    assert mirrored["done"] == [1] and mirrored["dcdl4"] == [17]
    assert mirrored["judged"][-3:] == [2, 32, 17]


def test_a_passing_run_under_4_codes_counts_as_failing(image):
    # two passing codes at 40 and 41 inside the failing run, which would otherwise be its own eye
    figures = place(image, runs(("P", 24), (".", 16), ("P", 2), (".", 2), ("P", 84)))
    # one failing run 24..43, centre 33.5, placed 33.5 + 52 = 85.5
    assert figures["done"] == [1] and figures["dcdl4"] == [86] and figures["passing_codes"] == [108]
    four = place(image, runs(("P", 24), (".", 16), ("P", 4), (".", 2), ("P", 82)))
    # a run of 4 counts, so the failing runs 24..39 and 44..45 stand 13 codes apart and the UI fails
    assert four["fail"] == [1] and four["cause"] == [11] and four["sweep_ui"] == [13]


def test_two_failing_runs_measure_the_ui_and_fail_beyond_25_percent(image):
    text = runs((".", 5), ("P", 45), (".", 10), ("P", 50), (".", 10), ("P", 8))
    # failing centres 54.5 and 114.5: 60 codes a UI
    for ui_codes, cause in [(104, 11), (81, 11), (79, 0), (48, 0), (47, 11), (40, 11)]:
        figures = place(image, text, ui_codes)
        assert figures["sweep_ui"] == [60] and figures["cause"] == [cause], ui_codes
        if cause == 0:
            # the wider of the two whole passing runs, 60..109
            assert figures["done"] == [1] and figures["dcdl4"] == [85]


def test_no_whole_run_no_pass_and_no_fail_are_flagged(image):
    for text, cause in [(runs((".", 60), ("P", 68)), 11), (runs(("P", 68), (".", 60)), 11),
                        (runs((".", 128)), 6), (runs((".", 60), ("P", 3), (".", 65)), 6),
                        (runs(("P", 128)), 7)]:
        figures = place(image, text)
        assert figures["fail"] == [1] and figures["cause"] == [cause], text


def test_a_failing_code_between_swept_codes_fails_the_check(image):
    # code 33 lies between two passing even codes, so only the check measures it
    text = runs((".", 10), ("P", 23), (".", 1), ("P", 66), (".", 28))
    figures = place(image, text)
    assert 33 not in figures["judged"][:-1]
    assert figures["fail"] == [1] and figures["cause"] == [8] and figures["judged"][-1] == 33


def test_the_check_is_clamped_to_the_range(image):
    # failing centre 63.5 with UI_CODES 110: 63.5 + 55 = 118.5 ties with 63.5 - 55 = 8.5, the upper
    # one is taken, and 119 + 15 is clamped to 127
    figures = place(image, runs(("P", 60), (".", 8), ("P", 60)), ui_codes=110)
    assert figures["done"] == [1] and figures["dcdl4"] == [119]
    assert figures["judged"][-3:] == [104, 127, 119]


def test_a_garbled_map_fails(image):
    for text in ["P" * 127, "P" * 127 + "x"]:
        result = subprocess.run(["vvp", "-n", str(image), f"+map={text}"], capture_output=True, text=True)
        assert result.returncode != 0 and "+map" in result.stdout + result.stderr
