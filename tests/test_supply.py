import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from lane import (  # noqa: E402
    FIGURE,
    UI,
    Codes,
    idle_conditions,
    local_loads,
    part_instances,
    strobe_channel,
)
from measure import MeasureError  # noqa: E402
from supply import (  # noqa: E402
    BALANCED,
    alternation,
    alternation_report,
    check_delays,
    drivers,
    label_crossings,
    least_alternation,
    parse_arguments,
    strobe_alternation,
    strobe_phase,
    transitions,
    worst_alternation,
)

PS = 1e-12
ROOT = Path(__file__).resolve().parents[1]
START = 200 * PS
LATENCY = 68 * PS


# SYNTHETIC CROSSINGS

def parked(periods=2):
    """Crossings of the balanced pattern with a rise-fall skew and some pattern-bound offsets."""
    expected = transitions(BALANCED * periods)
    boundaries = np.array([n for n, _ in expected])
    rising = np.array([rise for _, rise in expected])
    offsets = 0.3 * PS * np.sin(boundaries * 1.7)
    times = START + LATENCY + boundaries * UI + np.where(rising, -0.6 * PS, 0.6 * PS) + offsets
    return times, boundaries, rising


def with_strobe(times, boundaries, rising, rise, fall, common=0.2 * PS, polarity=0.35 * PS):
    """The parked crossings moved so that the even UIs last longer than the odd ones by rise between rising
    crossings and by fall between falling crossings."""
    sign = np.where(boundaries % 2 == 0, 1.0, -1.0)
    alternating = np.where(rising, rise, fall) / 4
    return times + common + np.where(rising, polarity, -polarity) - sign * alternating


# ALTERNATION

def test_transitions_of_the_balanced_pattern():
    expected = transitions(BALANCED * 2)
    boundaries = [n for n, _ in expected]
    assert 8 not in boundaries and 16 not in boundaries and 24 not in boundaries
    assert expected[:3] == [(1, False), (2, True), (3, False)]
    assert expected[7:10] == [(9, True), (10, False), (11, True)]
    # each parity holds as many rising as falling crossings over a period
    for parity in (0, 1):
        rises = [rise for n, rise in expected if n % 2 == parity and n < 16]
        assert len(rises) == 2 * sum(rises)


@pytest.mark.parametrize("rise, fall", [(0.5 * PS, -0.3 * PS), (-0.5 * PS, 0.3 * PS), (1.4 * PS, 1.4 * PS)])
def test_alternation_known_values_both_signs(rise, fall):
    times, boundaries, rising = parked()
    shifted = with_strobe(times, boundaries, rising, rise, fall)
    result = alternation(boundaries, rising, times, shifted)
    assert result["rise"] == approx(rise, abs=1e-6 * PS)
    assert result["fall"] == approx(fall, abs=1e-6 * PS)


def test_alternation_scales_with_the_shift():
    times, boundaries, rising = parked()
    single = alternation(boundaries, rising, times, with_strobe(times, boundaries, rising, 0.4 * PS, 0.1 * PS))
    double = alternation(boundaries, rising, times, with_strobe(times, boundaries, rising, 0.8 * PS, 0.2 * PS))
    assert double["rise"] == approx(2 * single["rise"], abs=1e-6 * PS)
    assert double["fall"] == approx(2 * single["fall"], abs=1e-6 * PS)
    assert single["rise"] == approx(0.4 * PS, abs=1e-6 * PS)


def test_alternation_ignores_what_both_runs_share():
    times, boundaries, rising = parked()
    result = alternation(boundaries, rising, times, times + 0.7 * PS)
    assert result["rise"] == approx(0.0, abs=1e-6 * PS)
    assert result["fall"] == approx(0.0, abs=1e-6 * PS)
    # a polarity-bound shift moves both parities alike
    result = alternation(boundaries, rising, times, with_strobe(times, boundaries, rising, 0.0, 0.0))
    assert result["rise"] == approx(0.0, abs=1e-6 * PS)


def test_alternation_too_few_crossings_raises():
    times, boundaries, rising = parked(periods=1)
    keep = boundaries < 8
    # the first half period holds three even rises but no odd ones
    with pytest.raises(MeasureError):
        alternation(boundaries[keep], rising[keep], times[keep], times[keep])
    with pytest.raises(MeasureError):
        alternation(boundaries, rising, times, times, minimum=5)


@pytest.mark.parametrize("case", ["nan", "short", "float_labels", "moved", "list_polarity"])
def test_alternation_garbled_input_raises(case):
    times, boundaries, rising = parked()
    shifted = times.copy()
    if case == "nan":
        shifted[4] = np.nan
    elif case == "short":
        shifted = shifted[:-1]
    elif case == "float_labels":
        boundaries = boundaries + 0.5
    elif case == "moved":
        shifted[6] += UI
    elif case == "list_polarity":
        rising = rising.astype(int)
    with pytest.raises(MeasureError):
        alternation(boundaries, rising, times, shifted)


# PAIRING THE PAD'S CROSSINGS WITH THE BITS SENT

def test_label_crossings_pairs_in_time_order():
    times, boundaries, rising = parked()
    found_times, found, found_rising = label_crossings(times[rising], times[~rising],
                                                       transitions(BALANCED * 2))
    assert np.array_equal(found, boundaries)
    assert np.array_equal(found_rising, rising)
    assert found_times == approx(times)


@pytest.mark.parametrize("case", ["missing", "extra", "swapped"])
def test_label_crossings_bad_count_or_polarity_raises(case):
    times, _, rising = parked()
    rises, falls = times[rising], times[~rising]
    if case == "missing":
        rises = rises[1:]
    elif case == "extra":
        falls = np.append(falls, times[-1] + UI)
    else:
        rises, falls = falls, rises
    with pytest.raises(MeasureError):
        label_crossings(rises, falls, transitions(BALANCED * 2))


def test_label_crossings_nan_raises():
    times, _, rising = parked()
    rises = times[rising].copy()
    rises[2] = np.nan
    with pytest.raises(MeasureError):
        label_crossings(rises, times[~rising], transitions(BALANCED * 2))


# STROBE PHASE AND WORST CASE

@pytest.mark.parametrize("delay", [5 * PS, 70 * PS, 120 * PS])
def test_strobe_phase_within_two_ui(delay):
    even = START + LATENCY
    rises = even + delay + 2 * UI * np.arange(12)
    assert strobe_phase(rises, even) == approx(delay, abs=1e-6 * PS)
    # the same rises read against an odd boundary lie one UI later in the strobe's period
    assert strobe_phase(rises, even + UI) == approx((delay - UI) % (2 * UI), abs=1e-6 * PS)


def test_strobe_phase_garbled_input_raises():
    with pytest.raises(MeasureError):
        strobe_phase([], 0.0)
    with pytest.raises(MeasureError):
        strobe_phase([1 * PS, np.nan], 0.0)


def test_worst_and_least_alternation_either_order():
    small = (10 * PS, {"rise": 0.1 * PS, "fall": -0.2 * PS})
    large = (40 * PS, {"rise": 0.3 * PS, "fall": -0.9 * PS})
    for results in ([small, large], [large, small]):
        assert worst_alternation(results) == approx(0.9 * PS)
        assert least_alternation(results) == (10 * PS, approx(0.2 * PS))
    # the worse polarity of a phase decides, whatever its sign
    results = [(5 * PS, {"rise": -0.5 * PS, "fall": 0.1 * PS}), (20 * PS, {"rise": 0.3 * PS, "fall": 0.4 * PS})]
    assert least_alternation(results) == (20 * PS, approx(0.4 * PS))
    assert least_alternation(results[::-1]) == (20 * PS, approx(0.4 * PS))
    for judge in (worst_alternation, least_alternation):
        with pytest.raises(MeasureError):
            judge([])


# THE COMPLEMENTARY STROBE IN THE DECKS

TT = SimpleNamespace(vdd=0.7, vddq=0.7)


def element(text, name):
    """Tokens of one element line of a deck, with its continuation lines joined."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    tokens = lines[start].split()
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        tokens += line[1:].split()
    return tokens


def pwl_points(text, name):
    tokens = " ".join(element(text, name)[3:])
    values = [float(value) for value in re.findall(r"[-+0-9.e]+", tokens[tokens.index("(") + 1:tokens.index(")")])]
    return np.array(values[0::2]), np.array(values[1::2])


def ports(cell):
    """Port names of a subcircuit of the strobe level, its continuation lines joined."""
    for line in (ROOT / "spice" / "strobe_tx.sp").read_text().replace("\n+", " ").splitlines():
        tokens = line.split()
        if tokens[:2] == [".subckt", cell]:
            return tokens[2:]
    raise AssertionError(f"no subcircuit {cell}")


def test_dqs_c_gets_the_complement_on_the_same_edges():
    strobe_bits = [1, 0, 1, 0, 0, 1]
    text = drivers(TT, Codes(), BALANCED, strobe_bits, 31 * PS)
    times, levels = pwl_points(text, "vstrobe")
    times_c, levels_c = pwl_points(text, "vstrobe_c")
    assert times_c == approx(times)
    assert levels + levels_c == approx(np.full(len(levels), 0.7))
    # the first edge falls at the start plus one UI, DQS_t falling and DQS_c rising
    assert times[1] == approx(31 * PS + UI) and levels[2] == 0.0 and levels_c[2] == 0.7


def test_parked_strobe_holds_both_pads_high():
    text = drivers(TT, Codes(), BALANCED, None, None)
    assert element(text, "vstrobe")[3:] == ["dc", "0.7"]
    assert element(text, "vstrobe_c")[3:] == ["dc", "0.7"]


def test_strobe_driver_pins_land_on_their_ports():
    pins = element(drivers(TT, Codes(), BALANCED, None, None), "xdqs_out")[1:-1]
    wiring = dict(zip(ports("strobe_driver"), pins))
    assert len(pins) == len(ports("strobe_driver"))
    assert (wiring["in"], wiring["in_c"]) == ("strobe", "strobe_c")
    assert (wiring["pad"], wiring["pad_c"]) == ("dqs_pad", "dqs_c_pad")
    assert (wiring["vddq"], wiring["vssq"]) == ("vddq_die", "vss_die")


def test_lane_strobe_instance_keeps_the_old_ports_and_adds_dqs_c_last():
    pins = element(part_instances(["strobe"]), "xdqs")[1:-1]
    names = ports("strobe_tx")
    assert len(pins) == len(names) and names[-1] == "dqs_c_pad"
    wiring = dict(zip(names, pins))
    assert (wiring["dqs_pad"], wiring["dqs_c_pad"], wiring["vss"]) == ("dqs_pad", "dqs_c_pad", "0")
    assert names.index("dqs_pad") < names.index("vdd_ser") < names.index("vss") < names.index("dqs_c_pad")


def test_dqs_c_line_is_terminated_and_starts_idle():
    channel = strobe_channel()
    assert element(channel, "xchan_dqs_c")[1:3] == ["dqs_c_pad", "dqs_c_far"]
    assert element(channel, "rterm_dqs_c")[1:] == ["dqs_c_far", "vterm", "50"]
    assert element(local_loads(True), "rterm_dqs_c")[1:] == ["dqs_c_pad", "vterm", "50"]
    assert "dqs_c" not in local_loads(False)
    initial = idle_conditions(TT, True)
    for node in ["dqs_c_pad", "dqs_c_far", "xchan_dqs_c.line1", "xchan_dqs_c.line41"]:
        assert f".ic v({node})=0.7\n" in initial
    assert "dqs_c" not in idle_conditions(TT, False)


# ONE STROBE DELAY

def test_check_delays_keeps_good_delays():
    assert check_delays([0, 31 * PS, np.float64(124 * PS)]) == approx([0.0, 31 * PS, 124 * PS])


@pytest.mark.parametrize("delays", [[], [np.nan], [2 * UI], [-1 * PS], [31.0], ["31 ps"], [None]])
def test_check_delays_refuses_garbled_delays(delays):
    with pytest.raises(MeasureError):
        check_delays(delays)


def test_strobe_alternation_checks_delays_before_simulating():
    # without a corner any simulation would fail otherwise than with MeasureError
    with pytest.raises(MeasureError):
        strobe_alternation(None, None, [31.0])


@pytest.mark.parametrize("rise, fall, worse", [(0.3, -0.9, 0.9), (-0.7, 0.2, 0.7)])
def test_alternation_report_figures(rise, fall, worse):
    text = alternation_report(31 * PS, {"rise": rise * PS, "fall": fall * PS})
    figures = dict(FIGURE.match(line).groups() for line in text.splitlines() if not line.startswith("#"))
    assert {name: float(value) for name, value in figures.items()} == {
        "dr10_alternation_rise_ps": rise, "dr10_alternation_fall_ps": fall, "dr10_alternation_ps": worse}
    assert "31.00 ps" in text.splitlines()[0]


def test_parse_arguments_defaults_and_one_delay():
    assert parse_arguments([]) == (["dr4", "dr10"], None)
    assert parse_arguments(["dr4"]) == (["dr4"], None)
    parts, delay = parse_arguments(["--strobe-delay-ps", "31"])
    assert parts == ["dr10"] and delay == approx(31 * PS)
    parts, delay = parse_arguments(["dr4", "dr10", "--strobe-delay-ps", "0"])
    assert parts == ["dr4", "dr10"] and delay == 0.0


@pytest.mark.parametrize("argv", [["dr5"], ["--strobe-delay-ps", "x"], ["--strobe-delay-ps", "125"],
                                  ["--strobe-delay-ps", "nan"], ["dr4", "--strobe-delay-ps", "31"]])
def test_parse_arguments_refuses_garbled_input(argv):
    with pytest.raises(SystemExit):
        parse_arguments(argv)
