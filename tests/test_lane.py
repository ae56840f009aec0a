import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import lane  # noqa: E402
from lane import (  # noqa: E402
    CHECK_PATTERNS,
    EARLY,
    FRAME,
    FULL,
    LATE,
    ONES,
    PAIR,
    PATTERNS,
    PERIOD,
    SINGLE,
    UI,
    ZERO,
    SimulationError,
    best_eye,
    circular_mean,
    decisions,
    frame_figures,
    idle_conditions,
    inner_nodes,
    link_budget,
    nearest_code,
    pad_timing,
    place_strobe,
    rotate,
    strobe_offset,
    subcircuits,
    table,
    trim_step,
)
from measure import MeasureError, prbs7  # noqa: E402

PS = 1e-12
# subcircuits reads its paths from the project root
CASES = Path("tests/cases")
TT = SimpleNamespace(name="tt_25c", vdd=0.70, vddq=0.70)
SS = SimpleNamespace(name="ss_105c", vdd=0.665, vddq=0.665)
START = 300 * PS
# the frames a duty and spacing check needs: the pad levels and the four 1100 alignments
# SYNTHETIC WAVEFORMS

def nrz(bits, start, boundary_shifts, rise, fall, low, high, ramp=8 * PS):
    """Linear-edged NRZ with UI boundary n at start + n UI + boundary_shifts[n % 4], rising edges later by
    rise and falling edges later by fall."""
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            cross = start + n * UI + boundary_shifts[n % 4] + (rise if bits[n] else fall)
            points += [(cross - ramp / 2, level[bits[n - 1]]), (cross + ramp / 2, level[bits[n]])]
    points.append((start + (len(bits) + 16) * UI, level[bits[-1]]))
    return np.array(points).T


def boundary_shifts(spacings):
    """Offsets of the four phase boundaries that give these spacings (CK0 to CK90 first), plus 1 ps of latency."""
    assert sum(spacings) == approx(PERIOD)
    return np.concatenate(([0.0], np.cumsum(np.array(spacings[:3]) - UI))) + 1 * PS


def pattern_wave(patterns, spacings, rise, fall, low=0.43, high=0.70):
    """Pad and far-end waves of a pattern run in the bench's frame order, and each pattern's window."""
    frames, read = lane.frame_sequence(patterns)
    bits = [int(bit) for frame in frames for bit in frame]
    t, pad = nrz(bits, START, boundary_shifts(spacings), rise, fall, low, high)
    windows = {pattern: START + index * FRAME - UI / 2 for pattern, index in read.items()}
    return t, {"v(dq_pad)": pad, "v(dq_far)": 0.8 * pad + 0.1}, windows


def ps(values):
    return [value * PS for value in values]


# Spacings from CK0 to CK90 on, then the rise and fall delays (the high time grows by fall minus rise)
TIMINGS = [
    (ps([60, 65, 65, 60]), 4 * PS, 7 * PS),
    (ps([65, 60, 60, 65]), 6 * PS, 2 * PS),
    (ps([58, 64, 66, 62]), 3 * PS, 0.5 * PS),
]


# PRE-CODED FRAMES

def test_rotate_moves_bits_later():
    assert rotate(PAIR, 1) == "01100110"
    assert rotate(SINGLE, 3) == "10001000"
    assert rotate(SINGLE, -1) == rotate(SINGLE, 7) == "10001000"
    assert rotate(PAIR, 0) == rotate(PAIR, 8) == PAIR


def test_frame_sequence_reads_each_pattern_after_its_own_last_bits():
    assert lane.HISTORY == 2
    for patterns, count in [(PATTERNS, 18), (CHECK_PATTERNS, 11)]:
        frames, read = lane.frame_sequence(patterns)
        assert len(frames) == count
        assert set(read) == set(patterns)
        assert frames[:4] == [ZERO, ZERO, ONES, ONES] and read[ZERO] == 1 and read[ONES] == 3
        for pattern, index in read.items():
            assert frames[index] == pattern
            assert frames[index - 1][-2:] == pattern[-2:]


def test_frame_sequence_sends_a_pattern_twice_after_another_last_bit():
    frames, read = lane.frame_sequence([ZERO, ONES, PAIR, rotate(PAIR, 2)])
    assert frames == [ZERO, ZERO, ONES, ONES, rotate(PAIR, 2), PAIR, PAIR]
    assert read == {ZERO: 1, ONES: 3, rotate(PAIR, 2): 4, PAIR: 6}
    # 10011001 ends in 1 like 11111111 but not in 11, so it goes twice; 00000011 goes once
    frames, read = lane.frame_sequence([ZERO, ONES, rotate(PAIR, 3), LATE])
    assert frames == [ZERO, ZERO, ONES, ONES, LATE, rotate(PAIR, 3), rotate(PAIR, 3)]


def test_frame_sequence_needs_the_level_frames_first():
    with pytest.raises(SimulationError):
        lane.frame_sequence([ONES, ZERO, PAIR])
    with pytest.raises(SimulationError):
        lane.frame_sequence([PAIR])


def test_patterns_are_distinct_frames_led_by_zero_and_ones():
    for patterns in [PATTERNS, CHECK_PATTERNS]:
        assert patterns[:2] == [ZERO, ONES]
        assert len(set(patterns)) == len(patterns)
        assert all(re.fullmatch("[01]{8}", pattern) for pattern in patterns)
    assert set(CHECK_PATTERNS) <= set(PATTERNS)
    assert len(PATTERNS) == 13


def difference(first, second):
    return [int(a) - int(b) for a, b in zip(first, second)]


def test_pattern_differences_isolate_one_phase_each():
    assert difference(FULL, EARLY) == [1, 1, 1, 1, 0, 0, 0, 0]
    assert difference(EARLY, ZERO) == [0, 0, 0, 0, 1, 1, 0, 0]
    assert difference(LATE, ZERO) == [0, 0, 0, 0, 0, 0, 1, 1]
    for k in range(4):
        expected = [1 if bit % 4 == k else 0 for bit in range(8)]
        assert difference(rotate(PAIR, k), rotate(SINGLE, k)) == expected


@pytest.mark.parametrize("spacings, rise, fall", TIMINGS)
def test_frame_figures_give_back_spacings_and_skew(spacings, rise, fall):
    t, wave, windows = pattern_wave(PATTERNS, spacings, rise, fall)
    figures = frame_figures(t, wave, windows)
    assert figures["spacings"] == approx(spacings, abs=0.01 * PS)
    assert figures["delta"] == approx(fall - rise, abs=0.01 * PS)


@pytest.mark.parametrize("skew", [-3 * PS, 5 * PS])
def test_frame_figures_skew_sign_and_no_leak_into_spacings(skew):
    spacings = ps([60, 65, 65, 60])
    t, wave, windows = pattern_wave(PATTERNS, spacings, 2 * PS, 2 * PS + skew)
    figures = frame_figures(t, wave, windows)
    assert figures["delta"] == approx(skew, abs=0.01 * PS)
    assert figures["spacings"] == approx(spacings, abs=0.01 * PS)


def test_frame_figures_pad_levels():
    t, wave, windows = pattern_wave(PATTERNS, ps([62.5] * 4), 0.0, 0.0)
    figures = frame_figures(t, wave, windows)
    assert figures["near"][ONES] == approx(0.70)
    assert figures["near"][ZERO] == approx(0.43)
    # 11001100 is high half the frame
    assert figures["near"][PAIR] == approx((0.70 + 0.43) / 2, abs=1e-6)


def test_frame_figures_check_run_has_levels_only():
    t, wave, windows = pattern_wave(CHECK_PATTERNS, ps([62.5] * 4), 0.0, 0.0)
    figures = frame_figures(t, wave, windows)
    assert set(figures["near"]) == set(CHECK_PATTERNS)
    with pytest.raises(KeyError):
        figures["spacings"]


def without(waves, name):
    return {key: value for key, value in waves.items() if key != name}


def test_frame_figures_garbled_input_raises():
    spacings = ps([60, 65, 65, 60])
    t, wave, windows = pattern_wave(PATTERNS, spacings, 0.0, 0.0)

    # inverted pad and flat pad
    inverted = {name: 1.13 - values for name, values in wave.items()}
    with pytest.raises(MeasureError):
        frame_figures(t, inverted, windows)
    flat = {name: np.full_like(values, 0.43) for name, values in wave.items()}
    with pytest.raises(MeasureError):
        frame_figures(t, flat, windows)

    # a run cut short of its last window
    cut = t < windows[PATTERNS[-1]] + FRAME / 2
    with pytest.raises(MeasureError):
        frame_figures(t[cut], {name: values[cut] for name, values in wave.items()}, windows)

    # a sample that is not a number
    broken = dict(wave)
    broken["v(dq_pad)"] = wave["v(dq_pad)"].copy()
    broken["v(dq_pad)"][len(t) // 2] = np.nan
    with pytest.raises(MeasureError):
        frame_figures(t, broken, windows)

    with pytest.raises(KeyError):
        frame_figures(t, without(wave, "v(dq_pad)"), windows)


# PAD TIMING OF THE CHECK RUN

@pytest.mark.parametrize("spacings, rise, fall", TIMINGS)
def test_pad_timing_duties_and_spacings(spacings, rise, fall):
    t, wave, windows = pattern_wave(CHECK_PATTERNS, spacings, rise, fall)
    duties, measured = pad_timing(t, wave, windows, frame_figures(t, wave, windows))
    shifts = boundary_shifts(spacings)
    # 1100 of alignment k is high from boundary k to boundary k + 2
    expected = [100 * (2 * UI + shifts[(k + 2) % 4] - shifts[k] + fall - rise) / PERIOD for k in range(4)]
    assert duties == approx(expected, abs=0.005)
    assert measured == approx(spacings, abs=0.01 * PS)


def trim_blocks():
    return {"dcdl": {f"dcdl_delay_ps_c{code:02d}": 0.35 * code for code in range(64)},
            "driver": {f"dcc_skew_ps_c{code:02d}": code - 8.0 for code in range(16)}}


def fake_pattern_runs(monkeypatch, spacings, rise, fall):
    sent = []

    def pattern_run(corner, codes, name, first_ck2g, patterns, parts):
        sent.append(patterns)
        t, wave, windows = pattern_wave(patterns, spacings, rise, fall)
        return t, wave, windows, 0.0

    monkeypatch.setattr(lane, "pattern_run", pattern_run)
    return sent


def test_trim_sends_the_check_frames_only_in_its_last_run(monkeypatch):
    sent = fake_pattern_runs(monkeypatch, ps([60, 65, 65, 60]), 0.0, 0.0)
    codes = lane.Codes()
    lane.trim_clocks(None, codes, trim_blocks(), 0.0, check_run=True)
    assert sent == [PATTERNS, PATTERNS, CHECK_PATTERNS]
    assert codes.dcdl != [32, 32, 32, 32]


def test_trim_without_check_run_ends_on_its_last_correction(monkeypatch):
    sent = fake_pattern_runs(monkeypatch, ps([60, 65, 65, 60]), 0.0, 0.0)
    checked, unchecked = lane.Codes(), lane.Codes()
    lane.trim_clocks(None, checked, trim_blocks(), 0.0, check_run=True)
    sent.clear()
    *_, frames, _ = lane.trim_clocks(None, unchecked, trim_blocks(), 0.0, check_run=False)
    assert sent == [PATTERNS, PATTERNS]
    assert unchecked.report() == checked.report()
    assert "spacings" in frames


@pytest.mark.parametrize("check_run", [True, False])
def test_trim_stops_when_no_code_moves(monkeypatch, check_run):
    sent = fake_pattern_runs(monkeypatch, ps([62.5] * 4), 3 * PS, 3 * PS)
    codes = lane.Codes()
    *_, frames, _ = lane.trim_clocks(None, codes, trim_blocks(), 0.0, check_run=check_run)
    assert sent == [PATTERNS]
    assert codes.dcdl == [32, 32, 32, 32] and codes.dcc == 8
    assert frames["spacings"] == approx(ps([62.5] * 4), abs=0.01 * PS)


def test_pad_timing_duty_below_and_above_half():
    t, wave, windows = pattern_wave(CHECK_PATTERNS, ps([60, 65, 65, 60]), 0.0, 0.0)
    duties, _ = pad_timing(t, wave, windows, frame_figures(t, wave, windows))
    assert duties == approx([50.0, 52.0, 50.0, 48.0], abs=0.005)


def test_pad_timing_garbled_input_raises():
    t, wave, windows = pattern_wave(CHECK_PATTERNS, ps([60, 65, 65, 60]), 0.0, 0.0)
    frames = frame_figures(t, wave, windows)

    flat = {name: np.full_like(values, 0.43) for name, values in wave.items()}
    with pytest.raises(MeasureError):
        pad_timing(t, flat, windows, frames)

    missing = {pattern: start for pattern, start in windows.items() if pattern != rotate(PAIR, 2)}
    with pytest.raises(KeyError, match=rotate(PAIR, 2)):
        pad_timing(t, wave, missing, frames)

    with pytest.raises(KeyError, match="11111111"):
        pad_timing(t, wave, windows, {"near": without(frames["near"], ONES)})


# SLICER DECISIONS

def slicer_wave(bits, first_edge, vdd=0.70, high_time=50 * PS, delay=45 * PS, ramp=5 * PS):
    """Both slicers of the DRAM, turn about: bit n is decided on the edge at first_edge + n UI and shows
    at the slicer's output delay later."""
    t = np.arange(0.0, first_edge + (len(bits) + 4) * UI, 0.25 * PS)
    wave = {}
    for slicer, (clock, output) in enumerate(zip(lane.SLICER_CLOCKS, lane.SLICER_OUTPUTS)):
        edges = first_edge + np.arange(slicer, len(bits), 2) * UI
        clock_points, output_points, level = [(0.0, 0.0)], [(0.0, 0.0)], 0.0
        for edge, bit in zip(edges, bits[slicer::2]):
            clock_points += [(edge - ramp / 2, 0.0), (edge + ramp / 2, vdd),
                             (edge + high_time - ramp / 2, vdd), (edge + high_time + ramp / 2, 0.0)]
            output_points += [(edge + delay - ramp / 2, level), (edge + delay + ramp / 2, vdd * bit)]
            level = vdd * bit
        wave[clock] = np.interp(t, *np.array(clock_points).T)
        wave[output] = np.interp(t, *np.array(output_points).T)
    return t, wave


@pytest.mark.parametrize("offset", [12 * PS, -8 * PS])
def test_decisions_in_time_order(offset):
    bits = prbs7(48)
    first_edge = 200 * PS
    t, wave = slicer_wave(bits, first_edge)
    instants, received = decisions(t, wave, TT, offset, first_edge + 10.5 * UI, first_edge + 30.5 * UI)
    assert instants == approx(first_edge + np.arange(11, 31) * UI + offset, abs=0.01 * PS)
    assert received == bits[11:31]


def test_decisions_use_the_corner_supply():
    bits = prbs7(32)
    t, wave = slicer_wave(bits, 200 * PS, vdd=SS.vdd)
    instants, received = decisions(t, wave, SS, 0.0, 0.0, t[-1] - 2 * UI)
    assert instants == approx(200 * PS + np.arange(32) * UI, abs=0.01 * PS)
    assert received == bits


def test_decisions_garbled_input_raises():
    bits = prbs7(32)
    t, wave = slicer_wave(bits, 200 * PS)

    with pytest.raises(KeyError):
        decisions(t, without(wave, "v(q_fall)"), TT, 0.0, 0.0, t[-1])

    broken = dict(wave)
    broken["v(q_rise)"] = wave["v(q_rise)"].copy()
    broken["v(q_rise)"][len(t) // 2] = np.nan
    with pytest.raises(MeasureError):
        decisions(t, broken, TT, 0.0, 0.0, t[-1])

    # the last decisions are read after the run ends
    cut = t < 200 * PS + 31 * UI
    with pytest.raises(MeasureError):
        decisions(t[cut], {name: values[cut] for name, values in wave.items()}, TT, 0.0, 0.0, t[cut][-1])


def test_decisions_dead_slicer_clock_raises():
    bits = prbs7(32)
    t, wave = slicer_wave(bits, 200 * PS)
    wave["v(xdram.clock_fall)"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        decisions(t, wave, TT, 0.0, 0.0, t[-1] - 2 * UI)


# STROBE AGAINST THE DQ EYE

def test_circular_mean_known_phase():
    assert circular_mean(7 * PS + np.arange(10) * UI, UI) == approx(7 * PS, abs=1e-6 * PS)
    assert circular_mean([UI - 2 * PS, 4 * PS], UI) == approx(1 * PS, abs=1e-6 * PS)
    assert circular_mean([-2 * PS, -2 * PS - 3 * UI], UI) == approx(UI - 2 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("times", [
    [],
    [1 * PS, np.nan],
    [0.0, UI / 2],
], ids=["empty", "nan", "opposed"])
@pytest.mark.filterwarnings("ignore:Mean of empty slice", "ignore:invalid value encountered")
def test_circular_mean_garbled_input_raises(times):
    with pytest.raises(MeasureError):
        circular_mean(times, UI)


def far_eye(bits, crossing, low=0.45, high=0.70, ramp=20 * PS):
    """DQ at the DRAM pad crossing its mid level at START + n UI + crossing."""
    return nrz(bits, START, [crossing] * 4, 0.0, 0.0, low, high, ramp)


@pytest.mark.parametrize("offset", [7 * PS, -7 * PS, 25 * PS, -30 * PS])
def test_strobe_offset_signed_from_eye_centre(offset):
    bits = prbs7(80)
    crossing = 13 * PS
    t, far = far_eye(bits, crossing)
    instants = START + (np.arange(8, 72) + 0.5) * UI + crossing + offset
    assert strobe_offset(t, far, 0.575, instants) == approx(offset, abs=0.01 * PS)


def test_strobe_offset_wraps_into_half_ui():
    bits = prbs7(80)
    t, far = far_eye(bits, 0.0)
    # 40 ps late is 22.5 ps early of the next eye
    instants = START + (np.arange(8, 72) + 0.5) * UI + 40 * PS
    assert strobe_offset(t, far, 0.575, instants) == approx(-22.5 * PS, abs=0.01 * PS)


def test_strobe_offset_garbled_input_raises():
    bits = prbs7(80)
    t, far = far_eye(bits, 0.0)
    instants = START + (np.arange(8, 72) + 0.5) * UI
    with pytest.raises(MeasureError):
        strobe_offset(t, np.full_like(far, 0.70), 0.575, instants)
    with pytest.raises(MeasureError):
        strobe_offset(t, far, 0.80, instants)
    with pytest.raises(IndexError):
        strobe_offset(t, far, 0.575, np.array([]))


# EYE OF THE REVIEW RUN

def bit_points(sent, first_ui, main, post, lag=0):
    """v through one point a bit, 13/32 UI into the bit: main times the bit plus post times the bit before."""
    bits = np.array(sent)
    levels = 0.3 + main * bits + post * np.concatenate(([0], bits[:-1]))
    t = first_ui + (np.arange(len(bits)) + lag + 13 / 32) * UI
    return t, levels


@pytest.mark.parametrize("lag", [0, 5, -7])
def test_best_eye_known_opening_and_alignment(lag):
    sent = prbs7(160)
    t, v = bit_points(sent, START, 0.25, 0.05, lag)
    assert best_eye(t, v, sent, START) == approx(0.20, abs=1e-9)


def test_best_eye_closed_is_negative():
    # three equal cursors close the eye by one cursor at every phase and alignment
    sent = prbs7(160)
    bits = np.array(sent)
    v = 0.3 + 0.1 * (np.concatenate(([0], bits[:-1])) + bits + np.concatenate((bits[1:], [0])))
    t = START + (np.arange(len(bits)) + 0.5) * UI
    assert best_eye(t, v, sent, START) == approx(-0.1, abs=1e-9)


def test_best_eye_garbled_input_raises():
    sent = prbs7(160)
    t, v = bit_points(sent, START, 0.25, 0.05)
    with pytest.raises(MeasureError):
        best_eye(t[:60], v[:60], sent, START)
    with pytest.raises(MeasureError):
        best_eye(t, v, [1] * 160, START)
    broken = v.copy()
    broken[80] = np.nan
    with pytest.raises(MeasureError):
        best_eye(t, broken, sent, START)


# LINK BUDGET

def step_of(pulse, delay=40, length=40):
    """Step response on the UI/16 grid whose one-UI pulse is the given list, one value a UI."""
    grid = np.arange(16 * length) * UI / 16
    step = np.zeros(len(grid))
    for cursor in range(len(pulse)):
        step[delay + 16 * cursor:] += pulse[cursor]
    return grid, step


def test_best_taps_takes_the_highest_eye_and_fewest_taps_on_a_tie():
    assert lane.best_taps({0: 0.080, 3: 0.095, 5: 0.090}) == 3
    assert lane.best_taps({5: 0.090, 3: 0.095, 0: 0.080}) == 3
    assert lane.best_taps({2: 0.09501, 7: 0.09504, 0: 0.07}) == 2
    assert lane.best_taps({7: 0.09504, 2: 0.09501}) == 2
    with pytest.raises(MeasureError):
        lane.best_taps({})


def test_link_budget_ideal_channel():
    grid, step = step_of([1.0])
    heights = link_budget(grid, step, 40, 0.7)
    assert list(heights) == list(range(16))
    # each tap moves one unit out of 40 from the main cursor into the inverted post tap
    assert [heights[taps] for taps in range(16)] == approx([0.7 * (40 - 2 * taps) / 40 for taps in range(16)])
    assert list(link_budget(grid, step, 10, 0.7)) == list(range(5))


def test_link_budget_post_cursor():
    grid, step = step_of([0.7, 0.3])
    heights = link_budget(grid, step, 20, 0.665)
    for taps in range(10):
        main, post = (20 - taps) / 20, taps / 20
        expected = 0.7 * main - abs(0.3 * main - 0.7 * post) - 0.3 * post
        assert heights[taps] == approx(0.665 * expected, abs=1e-9), taps


def test_link_budget_closed_eye_is_negative():
    grid, step = step_of([0.3, 0.4, 0.3])
    assert link_budget(grid, step, 40, 0.7)[0] == approx(0.7 * (0.4 - 0.6), abs=1e-9)


def short_step():
    grid, step = step_of([1.0], delay=0, length=40)
    return grid[:10], step[:10]


def nan_step():
    grid, step = step_of([0.7, 0.3])
    step[100] = np.nan
    return grid, step


def coarse_grid():
    # the same channel on a UI/8 grid
    grid, step = step_of([0.7, 0.3])
    return grid[::2] * 2, step[::2]


def test_link_budget_step_shorter_than_a_ui_raises():
    grid, step = short_step()
    with pytest.raises((MeasureError, ValueError)):
        link_budget(grid, step, 40, 0.7)


@pytest.mark.parametrize("case", [
    nan_step,
    coarse_grid,
], ids=["nan", "grid not UI/16"])
def test_link_budget_garbled_step_raises(case):
    grid, step = case()
    with pytest.raises(MeasureError):
        link_budget(grid, step, 40, 0.7)


def test_link_budget_without_units_raises():
    grid, step = step_of([1.0])
    with pytest.raises(MeasureError):
        link_budget(grid, step, 1, 0.7)


# TRIM TABLES AND CODES

def test_table_in_code_order_and_seconds():
    figures = {"dcc_skew_ps_c02": -1.5, "dcc_skew_ps_c00": -6.0, "dcc_skew_ps_c01": -3.25, "edge_rise_ps": 9.0}
    assert table(figures, "dcc_skew_ps_c", 3, 2) == approx(ps([-6.0, -3.25, -1.5]))


def test_table_missing_code_raises():
    figures = {f"dcdl_delay_ps_c{code:02d}": 10.0 + code for code in range(64) if code != 17}
    with pytest.raises(SimulationError, match="c17"):
        table(figures, "dcdl_delay_ps_c", 64, 2)
    figures = {f"dcdl4_delay_ps_c{code:02d}": 10.0 + code for code in range(100)}
    with pytest.raises(SimulationError):
        table(figures, "dcdl4_delay_ps_c", 100, 3)


@pytest.mark.parametrize("delays", [ps([10, 12, 15, 19, 24]), ps([24, 19, 15, 12, 10])],
                         ids=["rising", "falling"])
def test_nearest_code_either_side(delays):
    delays = np.array(delays)
    for target, nearest in [(14 * PS, 15 * PS), (12.9 * PS, 12 * PS), (21 * PS, 19 * PS), (22 * PS, 24 * PS),
                            (-5 * PS, 10 * PS), (30 * PS, 24 * PS)]:
        assert delays[nearest_code(delays, target)] == nearest


# a DCDL table of 0.4 ps per code and a DCC table of 1 ps per code, rising pad edges later with the code
DCDL_TABLE = np.arange(64) * 0.4 * PS
DCC_TABLE = (np.arange(16) - 8) * 1.0 * PS


def test_trim_step_moves_each_phase_against_its_error():
    # spacing 0 is 2 ps long, so phase 1 moves 2 ps earlier (5 codes) and the rest are centred
    frames = {"spacings": ps([64.5, 62.5, 62.5, 60.5]), "delta": 0.0}
    dcdl, dcc = trim_step([32, 32, 32, 32], 8, frames, DCDL_TABLE, DCC_TABLE)
    shifts = [0.0, -2.0, -2.0, -2.0]
    centre = np.mean(shifts)
    assert dcdl == [32 + round((shift - centre) / 0.4) for shift in shifts]
    assert dcdl[1] < dcdl[0]
    assert dcc == 8


@pytest.mark.parametrize("delta, expected", [(3 * PS, 11), (-2 * PS, 6)])
def test_trim_step_dcc_sign(delta, expected):
    # falling edges 3 ps later than rising lengthen the high time; a higher code delays rising edges
    frames = {"spacings": ps([62.5] * 4), "delta": delta}
    dcdl, dcc = trim_step([20, 30, 40, 50], 8, frames, DCDL_TABLE, DCC_TABLE)
    assert dcdl == [20, 30, 40, 50]
    assert dcc == expected


def test_trim_step_ignores_a_common_spacing_bias():
    # a gain error that lengthens every spacing alike moves no code
    frames = {"spacings": ps([63.8] * 4), "delta": 0.0}
    assert trim_step([20, 30, 40, 50], 5, frames, DCDL_TABLE, DCC_TABLE) == ([20, 30, 40, 50], 5)
    # the same errors with and without a 2 ps bias on every spacing give the same codes
    biased = {"spacings": ps([66.5, 64.5, 64.5, 62.5]), "delta": 0.0}
    plain = {"spacings": ps([64.5, 62.5, 62.5, 60.5]), "delta": 0.0}
    assert (trim_step([30] * 4, 5, biased, DCDL_TABLE, DCC_TABLE)
            == trim_step([30] * 4, 5, plain, DCDL_TABLE, DCC_TABLE))
    assert trim_step([30] * 4, 5, plain, DCDL_TABLE, DCC_TABLE)[0] != [30] * 4


def test_trim_step_stops_at_the_table_ends():
    frames = {"spacings": ps([82.5, 62.5, 62.5, 42.5]), "delta": 40 * PS}
    dcdl, dcc = trim_step([1, 1, 1, 1], 15, frames, DCDL_TABLE, DCC_TABLE)
    assert min(dcdl) == 0 and max(dcdl) <= 63
    assert dcc == 15


def test_trim_step_garbled_input_raises():
    with pytest.raises(KeyError):
        trim_step([32] * 4, 8, {"delta": 0.0}, DCDL_TABLE, DCC_TABLE)
    with pytest.raises(IndexError):
        trim_step([32] * 4, 8, {"spacings": ps([62.5] * 4), "delta": 0.0}, DCDL_TABLE[:10], DCC_TABLE)


def test_nearest_code_empty_table_raises():
    with pytest.raises(ValueError):
        nearest_code(np.array([]), 10 * PS)


def strobe_blocks(first, step):
    return {"dcdl": {f"dcdl4_delay_ps_c{code:03d}": first + step * code for code in range(128)}}


@pytest.mark.parametrize("code, offset, expected", [
    (64, 5 * PS, 54),
    (64, -5 * PS, 74),
    (20, 25 * PS, 95),
    (110, -20 * PS, 25),
], ids=["late", "early", "late past code 0", "early past the last code"])
def test_place_strobe_moves_against_the_offset(code, offset, expected):
    # 0.5 ps a code from 20 ps, so 63.5 ps of range
    codes = SimpleNamespace(dcdl4=code)
    assert place_strobe(codes, strobe_blocks(20.0, 0.5), offset) == expected


@pytest.mark.parametrize("code, offset, expected", [
    (100, 10 * PS, 90),
    (20, -10.2 * PS, 93),
    (60, 10.3 * PS, 50),
    (120, -5.2 * PS, 63),
], ids=["target over a UI earlier", "a UI later over target", "target over a UI later", "a UI earlier over target"])
def test_place_strobe_prefers_the_middle_of_a_wide_range(code, offset, expected):
    # 1 ps a code from 0.3 ps, so two candidates a UI apart fit and the one nearer 64.3 ps wins
    assert place_strobe(SimpleNamespace(dcdl4=code), strobe_blocks(0.3, 1.0), offset) == expected


def test_place_strobe_garbled_input_raises():
    with pytest.raises(MeasureError):
        place_strobe(SimpleNamespace(dcdl4=64), strobe_blocks(50.0, 0.01), 5 * PS)
    blocks = strobe_blocks(20.0, 0.5)
    del blocks["dcdl"]["dcdl4_delay_ps_c127"]
    with pytest.raises(SimulationError):
        place_strobe(SimpleNamespace(dcdl4=64), blocks, 5 * PS)
    with pytest.raises(KeyError):
        place_strobe(SimpleNamespace(dcdl4=64), {"driver": {}}, 5 * PS)


# CHANNEL DECKS AND IDLE STATE

@pytest.fixture(scope="module")
def library():
    return subcircuits(lane.CHANNEL)


def test_subcircuit_ports(library):
    assert library["dq_channel"][0] == ["a_near", "dq_near", "b_near", "a_far", "dq_far", "b_far", "ref"]
    assert library["dq_channel_section"][0] == ["a_in", "dq_in", "b_in", "a_out", "dq_out", "b_out", "ref"]
    assert library["strobe_channel"][0] == ["near", "far", "ref"]
    assert library["far_load"][0] == ["near", "ref", "vddq_board"]
    assert library["byte_package"][0] == ["vddq_board", "vss_board", "vddq_die", "vss_die"]


def test_inner_nodes_of_the_dq_channel(library):
    nodes = inner_nodes(library, "dq_channel", "xchan")
    assert {"xchan.dq1", "xchan.a41", "xchan.b20", "xchan.x1.dq_outer", "xchan.x42.b_loss",
            "xchan.x17.a_skin"} <= nodes
    # 41 junctions of three lines, and three inner nodes on each line of 42 sections
    assert len(nodes) == 41 * 3 + 42 * 9
    ports = library["dq_channel"][0]
    section = library["dq_channel_section"][0]
    for node in nodes:
        local = node.split(".")[-1]
        assert local not in (ports if node.count(".") == 1 else section), node
        assert local != "0"
    # coupling lines name inductors, not nodes
    assert "xchan.x1.la" not in nodes and "xchan.x1.ldq" not in nodes


def test_inner_nodes_of_the_strobe_channel_and_far_load(library):
    nodes = inner_nodes(library, "strobe_channel", "xchan_dqs")
    assert {"xchan_dqs.line1", "xchan_dqs.line41", "xchan_dqs.x3.line_loss"} <= nodes
    assert len(nodes) == 41 + 42 * 3
    assert not {"xchan_dqs.near", "xchan_dqs.far", "xchan_dqs.ref", "xchan_dqs.x1.line_in"} & nodes
    assert inner_nodes(library, "far_load", "xfar3") == {"xfar3.far"}


def test_inner_nodes_between_delay_lines():
    library = subcircuits([str(CASES / "lane_delay_lines.sp")])
    nodes = inner_nodes(library, "delayed_line", "xline")
    assert nodes == {"xline.delay", "xline.lossy", "xline.xloss.line_loss"}


def ic_nodes(text, level):
    nodes = []
    for line in text.splitlines():
        match = re.fullmatch(r"\.ic v\(([a-z0-9_.]+)\)=([0-9.]+)", line)
        assert match, line
        assert match.group(2) == level
        nodes.append(match.group(1))
    assert len(set(nodes)) == len(nodes)
    return set(nodes)


def test_idle_conditions_hold_the_lines_at_vddq():
    # VDDQ apart from vdd, to tell the two rails apart
    nodes = ic_nodes(idle_conditions(SimpleNamespace(vdd=0.70, vddq=0.665), strobe=True), "0.665")
    assert {"dq_pad", "dq_far", "a_near", "b_far", "dqs_pad", "dqs_far", "vddq_die", "xpackage.decap",
            "xpackage.vddq_ball", "xchan.dq21", "xchan.x5.dq_loss", "xchan_dqs.line7", "xfar4.far"} <= nodes
    assert {f"agg_pad{index}" for index in range(2, 7)} <= nodes
    # grounds, sources and the VSS side of the package stay out
    assert not {"0", "vss_die", "vterm", "vterm_dq", "vddq_board", "xpackage.vss_ball", "xchan.ref"} & nodes


def test_idle_conditions_follow_strobe_and_rails():
    nodes = ic_nodes(idle_conditions(TT, strobe=False, ideal_rails=True), "0.7")
    assert "xchan.dq1" in nodes
    assert not any(node.startswith(("xchan_dqs.", "dqs_", "xpackage.")) for node in nodes)
    assert "vddq_die" not in nodes


def test_idle_conditions_name_instances_of_the_lane_deck():
    deck = lane.dq_channel() + lane.strobe_channel() + lane.aggressor_sources(0.0, 0, 0.0, False)
    deck += lane.supplies(TT)
    instances = {line.split()[0] for line in deck.splitlines() if line.startswith("x")}
    for node in ic_nodes(idle_conditions(TT, strobe=True), "0.7"):
        if "." in node:
            assert node.split(".")[0] in instances, node


def test_deck_helpers_missing_input_raises(library):
    with pytest.raises(OSError):
        subcircuits(["channel/no_such_channel.sp"])
    with pytest.raises(KeyError):
        inner_nodes(library, "no_such_channel", "xchan")
    broken = subcircuits([str(CASES / "lane_unknown_child.sp")])
    with pytest.raises(KeyError):
        inner_nodes(broken, "two_sections", "xline")


# NGSPICE RUNS

def fake_ngspice(monkeypatch, stdout, stderr="", writes=(), code=0):
    def run(command, cwd, stdout=None, stderr=None):
        stdout.write(fake_stdout)
        stderr.write(fake_stderr)
        for name in writes:
            (Path(cwd) / name).write_text("0 0\n")
        return SimpleNamespace(returncode=code)

    fake_stdout, fake_stderr = stdout, stderr
    monkeypatch.setattr(lane.subprocess, "run", run)


def test_simulate_reads_figures_from_stdout_only(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "delay_ps = 12.5\nnoise\n", "gain = 3\n")
    figures, folder = lane.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n")
    assert figures == {"delay_ps": 12.5}
    assert (folder / "run.err").read_text() == "gain = 3\n"


def test_simulate_fails_on_an_error_in_stderr(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "delay_ps = 12.5\n", "Error: no such vector\n")
    with pytest.raises(SimulationError, match="Error"):
        lane.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n")


def test_simulate_never_reads_an_old_output(monkeypatch, tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "wave.txt").write_text("old\n")
    fake_ngspice(monkeypatch, "done\n")
    with pytest.raises(SimulationError, match="wave.txt"):
        lane.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n", outputs=["wave.txt"])
    fake_ngspice(monkeypatch, "done\n", writes=["wave.txt"])
    lane.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n", outputs=["wave.txt"])
