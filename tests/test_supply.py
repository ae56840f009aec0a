import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import supply  # noqa: E402
from deck import (  # noqa: E402
    FIGURE,
    UI,
    Codes,
    SimulationError,
    bus,
    idle_conditions,
    local_loads,
    part_instances,
    strobe_channel,
)
from measure import MeasureError, prbs7  # noqa: E402
from supply import (  # noqa: E402
    BALANCED,
    alternation,
    alternation_report,
    check_delays,
    code_report,
    drivers,
    label_crossings,
    least_alternation,
    parse_arguments,
    strobe_alternation,
    strobe_phase,
    supply_figures,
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
    assert (wiring["dqs_pad"], wiring["dqs_c_pad"], wiring["vss"]) == ("dqs_pad", "dqs_c_pad", "vss_core")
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


# DR4: CLOSURE AT THE DRAM PAD

def flat_bits(bits, first_ui, levels, ramp=4 * PS):
    """A waveform that holds each bit's level over its UI, with short linear edges."""
    t, v = [first_ui - 20 * UI], [levels[0]]
    for n, level in enumerate(levels):
        t += [first_ui + n * UI + ramp, first_ui + (n + 1) * UI - ramp]
        v += [level, level]
    t.append(first_ui + (len(bits) + 20) * UI)
    v.append(levels[-1])
    return np.array(t), np.array(v)


def supply_runs(sent, first_ui, channel, far_closing, near_closing, bounce=0.030):
    """Ideal and package runs on one grid of UI/64. The package run's die VSS bounces with the bits, its
    controller pad moves with it plus near_closing, and its DRAM pad, channel later, closes by far_closing."""
    bits = np.array(sent)
    sign = np.where(bits == 1, -0.5, 0.5)
    t = first_ui + np.arange(-20 * 64, (len(sent) + 20) * 64) * UI / 64

    def near(levels):
        return np.interp(t, *flat_bits(sent, first_ui, levels))

    def far(levels):
        return np.interp(t, *flat_bits(sent, first_ui + channel, levels))

    ideal = {"v(dq_pad)": near(0.45 + 0.20 * bits), "v(dq_far)": far(0.50 + 0.15 * bits),
             "v(vddq_die)": np.full(len(t), 0.665), "v(vss_die)": np.zeros(len(t))}
    vss = near(bounce * sign)
    package = {"v(dq_pad)": ideal["v(dq_pad)"] + vss + near(near_closing * sign), "v(vss_die)": vss,
               "v(vddq_die)": 0.665 + 0.2 * vss, "v(dq_far)": far(0.50 + 0.15 * bits + far_closing * sign)}
    return {"ideal": (t, ideal), "package": (t, package)}


@pytest.mark.parametrize("far_closing, near_closing", [(0.004, 0.0), (0.0015, 0.003), (-0.002, 0.001)])
def test_supply_figures_known_closures(far_closing, near_closing):
    sent = prbs7(160)
    runs = supply_runs(sent, START, 170 * PS, far_closing, near_closing)
    figures = supply_figures(runs, sent, START, 168 * PS, START + 7 * UI)
    assert figures["dr4_eye_far_ideal_mv"] == approx(150.0, abs=1e-6)
    assert figures["dr4_eye_far_package_mv"] == approx(150.0 - 1e3 * far_closing, abs=1e-6)
    assert figures["dr4_closure_mv"] == approx(1e3 * far_closing, abs=1e-6)
    # the die's VSS bounce moves the controller pad with it, so the near figure sees only near_closing
    assert figures["dr4_eye_near_ideal_mv"] == approx(200.0, abs=1e-6)
    assert figures["dr4_closure_near_mv"] == approx(1e3 * near_closing, abs=1e-6)
    assert figures["dr4_vss_bounce_pp_mv"] == approx(30.0, abs=1e-6)
    assert figures["dr4_rail_pp_mv"] == approx(24.0, abs=1e-6)


def test_supply_figures_swapped_runs_change_the_sign():
    sent = prbs7(160)
    runs = supply_runs(sent, START, 170 * PS, 0.004, 0.0)
    swapped = {"ideal": runs["package"], "package": runs["ideal"]}
    figures = supply_figures(swapped, sent, START, 168 * PS, START + 7 * UI)
    assert figures["dr4_closure_mv"] == approx(-4.0, abs=1e-6)
    assert figures["dr4_vss_bounce_pp_mv"] == approx(0.0, abs=1e-9)


@pytest.mark.parametrize("case", ["no_ideal", "no_far", "nan", "short_wave", "early_settle"])
def test_supply_figures_garbled_runs_raise(case):
    sent = prbs7(160)
    runs = supply_runs(sent, START, 170 * PS, 0.004, 0.0)
    settled = START + 7 * UI
    t, wave = runs["package"]
    if case == "no_ideal":
        del runs["ideal"]
    elif case == "no_far":
        del wave["v(dq_far)"]
    elif case == "nan":
        wave["v(dq_far)"][len(t) // 2] = np.nan
    elif case == "short_wave":
        half = len(t) // 2
        runs["package"] = (t[:half], {name: values[:half] for name, values in wave.items()})
    else:
        settled = t[-1]
    with pytest.raises(MeasureError):
        supply_figures(runs, sent, START, 168 * PS, settled)


# CODES FROM THE MODEL

def test_model_codes_need_the_harness_before_any_deck(monkeypatch, tmp_path):
    monkeypatch.setattr(supply, "HARNESS", tmp_path / "Vharness")
    # without a corner any deck would fail otherwise than with SimulationError
    with pytest.raises(SimulationError, match="make harness"):
        supply.model_trained_codes(None)


@pytest.mark.parametrize("ffe, dcc", [(12, 6), (3, 11)])
def test_code_report_and_deck_take_the_trained_codes(ffe, dcc):
    codes = Codes()
    codes.zq_pu, codes.zq_pd, codes.ffe, codes.dcc = 43, 41, ffe, dcc
    codes.main_pu, codes.main_pd = 43 - ffe, 41 - ffe
    text = code_report(codes, 1, 20.8)
    figures = dict(FIGURE.match(line).groups() for line in text.splitlines() if not line.startswith("#"))
    assert {name: int(value) for name, value in figures.items()} == {
        "code_zq_pu": 43, "code_zq_pd": 41, "code_main_pu": 43 - ffe, "code_main_pd": 41 - ffe,
        "code_ffe_p": ffe, "code_dcc": dcc}
    deck = drivers(TT, codes, BALANCED, None, None)
    levels = {element(deck, f"v{node}")[1]: float(element(deck, f"v{node}")[-1])
              for node in bus("pu", 6) + bus("ffe", 4) + bus("dcc", 4) + bus("spd", 6)}

    def code(prefix, count):
        return sum(int(levels[f"{prefix}{bit}"] > 0.35) << bit for bit in range(count))
    # the DQ driver takes the logic's main and post-cursor codes, the strobe legs every ZQ unit
    assert code("pu", 6) == 43 - ffe and code("ffe", 4) == ffe
    assert code("dcc", 4) == dcc and code("spd", 6) == 41
