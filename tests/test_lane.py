import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import deck  # noqa: E402
import lane  # noqa: E402
import patterns  # noqa: E402
import training  # noqa: E402
from deck import FRAME, PERIOD, UI, SimulationError, idle_conditions, inner_nodes, subcircuits  # noqa: E402
from lane import decisions, strobe_offset  # noqa: E402
from measure import circular_mean  # noqa: E402
from patterns import (  # noqa: E402
    CHECK_PATTERNS,
    EARLY,
    FULL,
    LATE,
    ONES,
    PAIR,
    PATTERNS,
    SINGLE,
    ZERO,
    frame_figures,
    pad_timing,
    rotate,
)
from training import link_budget  # noqa: E402
import measure  # noqa: E402
from supply import best_eye  # noqa: E402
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


def pattern_wave(sent, spacings, rise, fall, low=0.43, high=0.70):
    """Pad and far-end waves of a pattern run in the bench's frame order, and each pattern's window."""
    frames, read = patterns.frame_sequence(sent)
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
    assert patterns.HISTORY == 2
    for sent, count in [(PATTERNS, 17), (CHECK_PATTERNS, 10)]:
        frames, read = patterns.frame_sequence(sent)
        assert len(frames) == count
        assert set(read) == set(sent)
        assert frames[:2] == [ZERO, ZERO] and read[ZERO] == 1
        for pattern, index in read.items():
            assert frames[index] == pattern
            assert frames[index - 1][-2:] == pattern[-2:]


def test_frame_sequence_sends_a_pattern_once_after_its_own_last_bits():
    # 11001100 ends like the 0 frames, 00110011 like 11111111
    frames, read = patterns.frame_sequence([ZERO, ONES, PAIR, rotate(PAIR, 2)])
    assert frames == [ZERO, ZERO, PAIR, ONES, ONES, rotate(PAIR, 2)]
    assert read == {ZERO: 1, PAIR: 2, ONES: 4, rotate(PAIR, 2): 5}
    # 10011001 ends in 1 like 11111111 but not in 11, so it goes twice; 00000011 goes once
    frames, read = patterns.frame_sequence([ZERO, ONES, rotate(PAIR, 3), LATE])
    assert frames == [ZERO, ZERO, ONES, ONES, LATE, rotate(PAIR, 3), rotate(PAIR, 3)]


def test_first_one_is_the_latency_reference():
    assert patterns.first_one([ZERO, ZERO, PAIR, ONES]) == 16
    assert patterns.first_one([ZERO, ZERO, EARLY]) == 20
    with pytest.raises(ValueError):
        patterns.first_one([ZERO, ZERO])


def clock_wave(corner, phase):
    """The clock source of one phase evaluated from its own B-source expression."""
    line = next(row for row in deck.clock_sources(corner).splitlines()
                if row.startswith(f"bb{deck.QUADRATURE[phase]} "))
    expression = line.split("v={", 1)[1].rsplit("}", 1)[0]
    t = np.arange(0.0, 3e-9, 0.05e-12)
    return t, eval(expression.replace("^", "**"), {"tanh": np.tanh, "cos": np.cos, "pi": np.pi, "time": t})


@pytest.mark.parametrize("phase", range(4))
def test_clock_sources_give_the_stated_duty_skew_and_edge(phase):
    duty, skew = deck.CLOCK_ERRORS[phase]
    t, v = clock_wave(TT, phase)
    rises = measure.crossings(t, v, TT.vdd / 2, "rise")
    falls = measure.crossings(t, v, TT.vdd / 2, "fall")
    rises = rises[rises > 1e-9][:4]
    falls = falls[falls > rises[0]][:4]
    assert np.diff(rises) == approx([PERIOD] * 3, abs=0.01 * PS)
    assert np.mean(falls - rises) / PERIOD == approx(duty, abs=1e-4)
    expected = deck.CLOCK_START + phase * UI + skew
    assert (rises[0] - expected + PERIOD / 2) % PERIOD - PERIOD / 2 == approx(0.0, abs=0.01 * PS)
    low, high = (measure.crossings(t, v, level * TT.vdd, "rise") for level in (0.1, 0.9))
    edge = high[high > rises[0] - UI][0] - low[low > rises[0] - UI][0]
    assert edge == approx(deck.CLOCK_EDGE, rel=0.05)
    assert v.min() == approx(0.0, abs=1e-3) and v.max() == approx(TT.vdd, abs=1e-3)


def test_frame_sequence_needs_the_level_frames_first():
    with pytest.raises(SimulationError):
        patterns.frame_sequence([ONES, ZERO, PAIR])
    with pytest.raises(SimulationError):
        patterns.frame_sequence([PAIR])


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


def test_crossing_level_is_halfway_between_the_level_frames():
    assert patterns.crossing_level({ONES: 0.70, ZERO: 0.43, PAIR: 0.1}) == approx(0.565)
    with pytest.raises(KeyError):
        patterns.crossing_level({ONES: 0.70})


def test_pair_frames_are_the_1100_windows_in_alignment_order():
    windows = {rotate(PAIR, k): 10.0 * (4 - k) for k in range(4)}
    assert patterns.pair_frames(windows) == [(10.0 * (4 - k), 10.0 * (4 - k) + FRAME) for k in range(4)]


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
    instants, received, slicers = decisions(t, wave, TT, offset, first_edge + 10.5 * UI, first_edge + 30.5 * UI)
    assert instants == approx(first_edge + np.arange(11, 31) * UI + offset, abs=0.01 * PS)
    assert received == bits[11:31]
    # bit n is decided by slicer n % 2
    assert list(slicers) == [n % 2 for n in range(11, 31)]


def test_decisions_use_the_corner_supply():
    bits = prbs7(32)
    t, wave = slicer_wave(bits, 200 * PS, vdd=SS.vdd)
    instants, received, _ = decisions(t, wave, SS, 0.0, 0.0, t[-1] - 2 * UI)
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


# LANE FIGURES OF A PRBS RUN

# VDDQ apart from VDD, so a term on the wrong supply shows
LANE_CORNER = SimpleNamespace(name="tt_25c", vdd=0.70, vddq=0.72)
LANE_CONTEXT = {"first_ck2g": 450 * PS, "latency": 180 * PS, "channel_delay": 168 * PS, "vref": 0.575,
                "sample_offset": 12 * PS, "edge_ps": 20.0}
LANE_WORDS = 12
# far-end level of a bit after the bit before: a lone 1 or 0 falls short, for an eye of 660 less 480 mV
FAR_LEVELS = {(1, 1): 0.70, (0, 1): 0.66, (1, 0): 0.48, (0, 0): 0.45}
# rising crossings late and falling ones early, so 10 ps of the UI are closed
CROSSING_SHIFT = {1: 5 * PS, 0: -5 * PS}
SLICER_DELAY = 45 * PS
# Constant draws in amperes as ngspice gives them: supply sources negative, the VDDQ ammeters positive.
# In each energy figure the smallest term is at least 4.5 % of the total, so a dropped, doubled or
# reversed term moves the figure by 4.5 % or more and leaves it a draw.
LANE_CURRENTS = {"i(vvdd_clk)": -1.3e-3, "i(vvdd_ser)": -0.9e-3, "i(vvdd_pre)": -0.5e-3, "i(vvdd_drv)": -0.7e-3,
                 "i(vam_dq)": 3.0e-3, "i(vterm_dq)": -2.5e-3, "i(vvdd_clk_dqs)": -0.6e-3, "i(vvdd_ser_dqs)": -0.5e-3,
                 "i(vvdd_dqs)": -0.4e-3, "i(vam_dqs)": 2.0e-3}
VDDQ_AT_DRIVER = 0.69          # v(vddq_dq), below the corner's VDDQ by the package drop
VDDQ_AT_STROBE = 0.68          # v(vddq_dqs)
STROBE_FAR = 0.72 - 0.045      # both strobe lines' far pads, 0.9 mA into each 50 ohm termination
# power of each term in watts, for the row's figure and the strobe pair's
LANE_POWERS = {"i(vvdd_clk)": 0.70 * 1.3e-3, "i(vvdd_ser)": 0.70 * 0.9e-3, "i(vvdd_pre)": 0.70 * 0.5e-3,
               "i(vvdd_drv)": 0.70 * 0.7e-3, "i(vam_dq)": 0.69 * 3.0e-3, "i(vterm_dq)": 0.72 * 2.5e-3,
               "i(vvdd_clk_dqs)": 0.70 * 0.6e-3, "i(vvdd_ser_dqs)": 0.70 * 0.5e-3}
STROBE_POWERS = {"i(vvdd_clk_dqs)": 0.70 * 0.6e-3, "i(vvdd_dqs)": 0.70 * 0.4e-3, "i(vam_dqs)": 0.68 * 2.0e-3,
                 "terminations": 0.72 * 1.8e-3}
# VREF tap: 1.5 mV above its level on average with 4 mV of kickback ripple peak to peak
VREF_SHIFT = 1.5e-3
VREF_RIPPLE = 4e-3


def far_wave(t, bits, first_far, vref, ramp=20 * PS):
    """DRAM pad with the bit levels of FAR_LEVELS, crossing vref exactly at each boundary plus its shift."""
    levels = [FAR_LEVELS[pair] for pair in zip([bits[0]] + bits[:-1], bits)]
    points = [(0.0, levels[0])]
    for n in range(1, len(bits)):
        boundary = first_far + n * UI
        if bits[n] != bits[n - 1]:
            cross = boundary + CROSSING_SHIFT[bits[n]]
            points += [(cross - ramp / 2, levels[n - 1]), (cross, vref), (cross + ramp / 2, levels[n])]
        elif levels[n] != levels[n - 1]:
            points += [(boundary - ramp / 2, levels[n - 1]), (boundary + ramp / 2, levels[n])]
    points.append((t[-1], levels[-1]))
    return np.interp(t, *np.array(points).T)


def pulses(t, rises, high, level, ramp):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - ramp / 2, 0.0), (rise + ramp / 2, level), (rise + high - ramp / 2, level),
                   (rise + high + ramp / 2, 0.0)]
    points.append((t[-1], 0.0))
    return np.interp(t, *np.array(points).T)


def lane_run(shift, flips=(), words_count=LANE_WORDS, ctx=LANE_CONTEXT, corner=LANE_CORNER):
    """Waveforms of a PRBS lane run whose slicers sample shift after the far-end eye centres.

    Bit n reaches the DRAM pad at first_far + n UI and is decided on the edge of slicer n % 2;
    the bits in flips are decided wrong.
    """
    sent = prbs7(8 * words_count)
    launch = ctx["first_ck2g"] + FRAME / 4 + FRAME
    first_far = launch + ctx["latency"] + ctx["channel_delay"]
    t = np.arange(0.0, first_far + (words_count + 1) * FRAME, 0.25 * PS)
    far = far_wave(t, sent, first_far, ctx["vref"])
    wave = {"v(dq_far)": far,
            # the near end, a channel delay earlier and with a wider eye
            "v(dq_pad)": np.interp(t + ctx["channel_delay"], t, 0.40 + 1.3 * (far - 0.45)),
            "v(ck2g)": pulses(t, np.arange(ctx["first_ck2g"], t[-1] - FRAME, FRAME), FRAME / 2, corner.vdd,
                              10 * PS)}

    decided = [bit ^ (n in flips) for n, bit in enumerate(sent)]
    edges = first_far + (np.arange(len(sent)) + 0.5) * UI + shift - ctx["sample_offset"]
    for slicer, (clock, output) in enumerate(zip(lane.SLICER_CLOCKS, lane.SLICER_OUTPUTS)):
        wave[clock] = pulses(t, edges[slicer::2], 50 * PS, corner.vdd, 5 * PS)
        points, level = [(0.0, 0.0)], 0.0
        for edge, bit in zip(edges[slicer::2], decided[slicer::2]):
            points += [(edge + SLICER_DELAY - 2.5 * PS, level), (edge + SLICER_DELAY + 2.5 * PS, corner.vdd * bit)]
            level = corner.vdd * bit
        points.append((t[-1], level))
        wave[output] = np.interp(t, *np.array(points).T)

    # the draws, with bursts before and after the energy window that must not count
    window_start = launch + 2 * FRAME + ctx["latency"]
    window_stop = launch + (words_count - 1) * FRAME + ctx["latency"]
    for record, current in LANE_CURRENTS.items():
        wave[record] = np.full_like(t, current)
    wave["i(vvdd_drv)"] = wave["i(vvdd_drv)"] - 20e-3 * ((t > launch) & (t < launch + FRAME))
    wave["i(vvdd_clk)"] = wave["i(vvdd_clk)"] - 20e-3 * ((t > window_stop + FRAME / 2) & (t < window_stop + FRAME))
    wave["v(vddq_dq)"] = np.full_like(t, VDDQ_AT_DRIVER)
    wave["v(vddq_dqs)"] = np.full_like(t, VDDQ_AT_STROBE)
    wave["v(dqs_far)"] = np.full_like(t, STROBE_FAR)
    wave["v(dqs_c_far)"] = np.full_like(t, STROBE_FAR)
    wave["v(vref)"] = ctx["vref"] + VREF_SHIFT + VREF_RIPPLE / 2 * np.sin(2 * np.pi * t / (2 * UI))
    wave.update(rail_waves(t, ctx))
    assert set(wave) == set(lane.PRBS_RECORDS)
    assert t[0] < window_start and window_stop + FRAME < t[-1]
    return t, wave, sent


# Rails of the lane run: each die rail a sine of its own amplitude and period, in volts
RAIL_SINES = {"v(vddq_die)": (0.72, 0.020, 170 * PS), "v(vss_die)": (0.0, 0.015, 230 * PS),
              "v(vdd_core)": (0.70, 0.008, 310 * PS), "v(vss_core)": (0.0, 0.004, 410 * PS)}
MONITOR_CURRENT = -0.05e-3
# the strobe's crossings wander by a sine of this amplitude at both pads
STROBE_WANDER = 1.5 * PS


def strobe_wave(t, start, wander):
    """A 1010 strobe whose nth crossing sits at start + n UI plus a sine wander, 0.45 to 0.70 V."""
    count = int((t[-1] - start) / UI) - 1
    crossings = start + np.arange(count) * UI + wander * np.sin(2 * np.pi * np.arange(count) / 13.7)
    levels = [0.70 if n % 2 == 0 else 0.45 for n in range(count)]
    points = [(0.0, 0.45)]
    for n, cross in enumerate(crossings):
        before = 0.45 if levels[n] == 0.70 else 0.70
        points += [(cross - 8 * PS, before), (cross + 8 * PS, levels[n])]
    points.append((t[-1], levels[-1]))
    return np.interp(t, *np.array(points).T)


def rail_waves(t, ctx):
    waves = {record: level + amplitude * np.sin(2 * np.pi * t / period)
             for record, (level, amplitude, period) in RAIL_SINES.items()}
    waves["i(vvdd_mon)"] = np.full_like(t, MONITOR_CURRENT)
    waves["v(dqs_pad)"] = strobe_wave(t, 100 * PS, STROBE_WANDER)
    return waves


def figures_of(shift, flips=(), wave_change=None, words_count=LANE_WORDS):
    t, wave, sent = lane_run(shift, flips, words_count)
    if wave_change:
        wave = wave_change(dict(wave))
    return lane.lane_figures(LANE_CORNER, "lane", t, wave, LANE_CONTEXT, sent, words_count)


@pytest.mark.parametrize("shift, bits", [(5 * PS, 78), (-7 * PS, 79)], ids=["late", "early"])
def test_lane_figures_known_run(shift, bits):
    # Decisions on bits 8 to 94; the compare starts 8 bits after the first decision's bit (9 when
    # late, 8 when early) and ends with the decisions.
    result = figures_of(shift, flips={40})
    assert result["errors"] == 1
    assert result["bits"] == bits
    assert result["eye_height_mv"] == approx(180.0, abs=1e-6)
    # 52.5 ps open, less under two steps of the scan
    assert 52.5 / 62.5 - 0.01 < result["eye_width_ui"] <= 52.5 / 62.5
    assert result["strobe_offset_ps"] == approx(shift / PS, abs=0.3)
    assert result["energy_pj_per_bit"] == approx(sum(LANE_POWERS.values()) * UI * 1e12, rel=1e-4)
    assert result["strobe_energy_pj_per_bit"] == approx(sum(STROBE_POWERS.values()) * UI * 1e12, rel=1e-4)
    assert result["vref_tap_mean_mv"] == approx(1e3 * VREF_SHIFT, abs=0.05)
    assert result["vref_tap_pp_mv"] == approx(1e3 * VREF_RIPPLE, abs=0.01)
    first, count = result["window"]
    assert count == result["bits"] and first == bits_before(shift)
    # the eye is flat at 180 mV for 15 ps either side of its centre
    assert result["eye_profile_mv"] == approx([180.0] * len(lane.PROFILE_OFFSETS), abs=1e-6)
    # bit n is decided by slicer n % 2, and UI k of the period carries bits k and k + 4
    assert list(result["sample_offsets_ps"]) == ["sample_offset_ps_rise_ui0", "sample_offset_ps_fall_ui1",
                                                 "sample_offset_ps_rise_ui2", "sample_offset_ps_fall_ui3"]
    # rising crossings 5 ps late and falling ones 5 ps early put each UI's centre within 2 ps of its middle
    for offset in result["sample_offsets_ps"].values():
        assert offset == approx(shift / PS, abs=2.0)


@pytest.mark.parametrize("shift", [6 * PS, -4 * PS], ids=["late", "early"])
def test_lane_figures_sample_offsets_known(monkeypatch, shift):
    # crossings exactly on the boundaries, so every UI's eye centre is its bit's middle
    monkeypatch.setattr(sys.modules[__name__], "CROSSING_SHIFT", {1: 0.0, 0: 0.0})
    offsets = figures_of(shift)["sample_offsets_ps"]
    assert list(offsets.values()) == approx([shift / PS] * 4, abs=0.01)


def bits_before(shift):
    """The first compared bit of lane_run: eight bits after the first decision's bit."""
    return 8 + (9 if shift > 0 else 8)


def test_lane_figures_profile_about_the_centre_in_sign():
    # a 1 after a 0, the lowest 1, sags 40 mV from 3 ps after its centre on, so only the late side closes
    sent = prbs7(8 * LANE_WORDS)
    bit = next(n for n in range(40, len(sent)) if sent[n] == 1 and sent[n - 1] == 0)

    def sag(wave):
        far = wave["v(dq_far)"].copy()
        first_far = (LANE_CONTEXT["first_ck2g"] + FRAME / 4 + FRAME + LANE_CONTEXT["latency"]
                     + LANE_CONTEXT["channel_delay"])
        t = np.arange(len(far)) * 0.25 * PS
        centre = first_far + (bit + 0.5) * UI
        far[(t > centre + 3 * PS) & (t < centre + 11 * PS)] -= 0.04
        wave["v(dq_far)"] = far
        return wave

    heights = figures_of(5 * PS, wave_change=sag)["eye_profile_mv"]
    profile = dict(zip(np.round(lane.PROFILE_OFFSETS / PS), heights))
    assert profile[0.0] == approx(180.0, abs=1e-6) and profile[-10.0] == approx(180.0, abs=1e-6)
    assert profile[5.0] == approx(140.0, abs=1e-6) and profile[10.0] == approx(140.0, abs=1e-6)


@pytest.mark.parametrize("flips, errors", [((), 0), ({30, 61}, 2), ({12}, 0)],
                         ids=["none", "two", "one before the compare"])
def test_lane_figures_counts_planted_errors(flips, errors):
    assert figures_of(5 * PS, flips)["errors"] == errors


@pytest.mark.parametrize("record", list(LANE_CURRENTS))
def test_lane_figures_energy_term_by_term(record):
    # each term alone beside a fixed draw of 1 mW in both figures, on its own supply level, counted once
    # and as a draw
    def alone(wave):
        for other in LANE_CURRENTS:
            if other != record:
                wave[other] = np.zeros_like(wave[other])
        wave["i(vvdd_clk)"] = wave["i(vvdd_clk)"] - 1e-3 / 0.70
        wave["i(vvdd_dqs)"] = wave["i(vvdd_dqs)"] - 1e-3 / 0.70
        wave["v(dqs_far)"] = wave["v(dqs_c_far)"] = np.full_like(wave["v(dqs_far)"], LANE_CORNER.vddq)
        return wave

    result = figures_of(5 * PS, wave_change=alone)
    assert result["energy_pj_per_bit"] == approx((1e-3 + LANE_POWERS.get(record, 0.0)) * UI * 1e12, rel=1e-4)
    assert result["strobe_energy_pj_per_bit"] == approx((1e-3 + STROBE_POWERS.get(record, 0.0)) * UI * 1e12,
                                                        rel=1e-4)


@pytest.mark.parametrize("record", list(LANE_CURRENTS))
@pytest.mark.parametrize("factor", [0.0, -1.0, 2.0], ids=["dropped", "reversed", "doubled"])
def test_lane_figures_energy_moves_with_every_term(record, factor):
    def scaled(wave):
        wave[record] = wave[record] * factor
        return wave

    result = figures_of(5 * PS, wave_change=scaled)
    for figure, powers in [("energy_pj_per_bit", LANE_POWERS), ("strobe_energy_pj_per_bit", STROBE_POWERS)]:
        expected = (sum(powers.values()) + (factor - 1) * powers.get(record, 0.0)) * UI * 1e12
        assert result[figure] == approx(expected, rel=1e-4)
        if record in powers:
            assert abs(result[figure] / (sum(powers.values()) * UI * 1e12) - 1) > 0.04


@pytest.mark.parametrize("record", ["v(dqs_far)", "v(dqs_c_far)"])
@pytest.mark.parametrize("change", [-0.045, 0.03], ids=["lower", "above VDDQ"])
def test_lane_figures_strobe_terminations_each_counted_once(record, change):
    # each far pad's own termination current, at the termination's level, and only in the strobe's figure
    def moved(wave):
        wave[record] = wave[record] + change
        return wave

    result = figures_of(5 * PS, wave_change=moved)
    extra = 0.72 * -change / 50
    assert result["strobe_energy_pj_per_bit"] == approx((sum(STROBE_POWERS.values()) + extra) * UI * 1e12, rel=1e-4)
    assert result["energy_pj_per_bit"] == approx(sum(LANE_POWERS.values()) * UI * 1e12, rel=1e-4)


def test_strobe_termination_is_read_from_the_deck(monkeypatch):
    assert deck.strobe_termination_ohm() == 50.0
    monkeypatch.setattr(deck, "strobe_channel", lambda: "rterm_dqs a vterm 50\nrterm_dqs_c b vterm 60\n")
    with pytest.raises(SimulationError):
        deck.strobe_termination_ohm()


def test_lane_figures_reversed_draws_raise():
    def reversed_draws(wave):
        for record in LANE_CURRENTS:
            wave[record] = -wave[record]
        return wave

    with pytest.raises(MeasureError):
        figures_of(5 * PS, wave_change=reversed_draws)


def test_lane_figures_garbled_input_raises():
    for record in ["v(dq_far)", "v(ck2g)", "v(q_rise)", "i(vterm_dq)", "v(vddq_dq)", "v(vref)", "i(vam_dqs)",
                   "v(vddq_dqs)", "v(dqs_c_far)"]:
        with pytest.raises(KeyError):
            figures_of(5 * PS, wave_change=lambda wave: without(wave, record))

    def broken_far(wave):
        wave["v(dq_far)"] = wave["v(dq_far)"].copy()
        wave["v(dq_far)"][len(wave["v(dq_far)"]) // 2] = np.nan
        return wave

    with pytest.raises(MeasureError):
        figures_of(5 * PS, wave_change=broken_far)

    # five words leave 31 decisions, one short of a compare
    with pytest.raises(MeasureError, match="31"):
        figures_of(5 * PS, words_count=5)

    # CK2G a quarter frame away from where the data were launched
    def late_clock(wave):
        wave["v(ck2g)"] = np.roll(wave["v(ck2g)"], int(FRAME / 4 / (0.25 * PS)))
        return wave

    with pytest.raises(SimulationError):
        figures_of(5 * PS, wave_change=late_clock)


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
    assert training.best_taps({0: 0.080, 3: 0.095, 5: 0.090}) == 3
    assert training.best_taps({5: 0.090, 3: 0.095, 0: 0.080}) == 3
    assert training.best_taps({2: 0.09501, 7: 0.09504, 0: 0.07}) == 2
    assert training.best_taps({7: 0.09504, 2: 0.09501}) == 2
    with pytest.raises(MeasureError):
        training.best_taps({})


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


# CHANNEL DECKS AND IDLE STATE

@pytest.fixture(scope="module")
def library():
    return subcircuits(deck.CHANNEL)


def test_subcircuit_ports(library):
    assert library["dq_channel"][0] == ["a_near", "dq_near", "b_near", "a_far", "dq_far", "b_far", "ref"]
    assert library["dq_channel_section"][0] == ["a_in", "dq_in", "b_in", "a_out", "dq_out", "b_out", "ref"]
    assert library["strobe_channel"][0] == ["near", "far", "ref"]
    assert library["far_load"][0] == ["near", "ref", "vddq_board"]
    assert library["byte_package"][0] == ["vddq_board", "vss_board", "vddq_die", "vss_die"]


def test_inner_nodes_of_the_dq_channel(library):
    nodes = inner_nodes(library, "dq_channel", "xchan")
    assert {"xchan.dq1", "xchan.a41", "xchan.b20", "xchan.x1.dq_outer", "xchan.x42.b_loss",
            "xchan.x17.a_skin", "xchan.dq0", "xchan.b42", "xchan.x0.dq_loss", "xchan.xnear.a_1",
            "xchan.xfar.b_1"} <= nodes
    # 43 junctions of three lines, three inner nodes on each line of 42 sections, the near half
    # shunt's dielectric node and the middle node of each ball on each line
    assert len(nodes) == 43 * 3 + 42 * 9 + 3 + 2 * 3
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
    assert {"xchan_dqs.line1", "xchan_dqs.line41", "xchan_dqs.x3.line_loss", "xchan_dqs.line0",
            "xchan_dqs.x0.line_loss", "xchan_dqs.xfar.line_1"} <= nodes
    assert len(nodes) == 43 + 42 * 3 + 1 + 2
    assert not {"xchan_dqs.near", "xchan_dqs.far", "xchan_dqs.ref", "xchan_dqs.x1.line_in"} & nodes
    far = inner_nodes(library, "far_load", "xfar3")
    assert {"xfar3.xline.line1", "xfar3.xline.line41", "xfar3.far", "xfar3.xline.x42.line_loss",
            "xfar3.xline.x1.line_outer"} <= far
    assert len(far) == 1 + len(nodes)
    assert not {"xfar3.near", "xfar3.ref", "xfar3.vddq_board", "xfar3.xline.x1.line_in"} & far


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
    text = deck.dq_channel() + deck.strobe_channel() + deck.aggressor_sources(0.0, 0, 0.0, False)
    text += deck.supplies(TT)
    instances = {line.split()[0] for line in text.splitlines() if line.startswith("x")}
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

def fake_ngspice(monkeypatch, folder, stdout, stderr="", writes=(), code=0):
    """An ngspice on PATH that prints the given streams, writes the given files and exits with code."""
    folder.mkdir(exist_ok=True)
    (folder / "stdout").write_text(stdout)
    (folder / "stderr").write_text(stderr)
    script = folder / "ngspice"
    lines = ["#!/bin/sh", f"cat '{folder / 'stdout'}'", f"cat '{folder / 'stderr'}' >&2"]
    lines += [f"echo '0 0' > {name}" for name in writes] + [f"exit {code}"]
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_simulate_reads_figures_from_stdout_only(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path / "bin", "delay_ps = 12.5\nnoise\n", "gain = 3\n")
    figures, folder = deck.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n")
    assert figures == {"delay_ps": 12.5}
    assert (folder / "run.err").read_text() == "gain = 3\n"


def test_simulate_fails_on_an_error_in_stderr(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path / "bin", "delay_ps = 12.5\n", "Error: no such vector\n")
    with pytest.raises(SimulationError, match="Error"):
        deck.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n")


def test_an_error_after_blank_lines_is_named_on_one_line(monkeypatch, tmp_path):
    # a reason spanning lines would put "Error" at the start of a bench log's line
    fake_ngspice(monkeypatch, tmp_path / "bin", "delay_ps = 12.5\n", "Note: stepping\n\n\nError: no operating point\n")
    with pytest.raises(SimulationError) as failure:
        deck.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n")
    assert "\n" not in str(failure.value) and "(Error)" in str(failure.value)


def test_simulate_never_reads_an_old_output(monkeypatch, tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "wave.txt").write_text("old\n")
    fake_ngspice(monkeypatch, tmp_path / "bin", "done\n")
    with pytest.raises(SimulationError, match="wave.txt"):
        deck.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n", outputs=["wave.txt"])
    fake_ngspice(monkeypatch, tmp_path / "bin", "done\n", writes=["wave.txt"])
    deck.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n", outputs=["wave.txt"])


def test_simulate_fails_on_a_nonzero_exit(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, tmp_path / "bin", "delay_ps = 12.5\n", code=1)
    with pytest.raises(SimulationError, match="exit code 1"):
        deck.simulate(SimpleNamespace(folder=tmp_path), "run", "deck\n")


def test_every_run_prints_its_cpu_time(monkeypatch, tmp_path, capsys):
    fake_ngspice(monkeypatch, tmp_path / "bin", "delay_ps = 12.5\n")
    text, cpu = deck.ngspice(tmp_path / "seed1" / "check", "deck\n")
    assert "delay_ps = 12.5" in text and cpu >= 0
    assert re.search(r"^# ngspice seed1/check: \d+\.\d\d CPU min$", capsys.readouterr().out, re.M)
    fake_ngspice(monkeypatch, tmp_path / "bin", "Transient iterations = 28420\nTransient timepoints = 7264\n")
    deck.ngspice(tmp_path / "seed1" / "check", "deck\n")
    assert re.search(r"^# ngspice seed1/check: \d+\.\d\d CPU min, 28420 transient iterations$",
                     capsys.readouterr().out, re.M)


# WIRE ON THE NETS BETWEEN BLOCKS

WIRED_DECK = """title
.subckt inner a b
xi a b dram_rx
.ends
vclock source 0 dc 0
rclock source clock 100
vref_level vref 0 dc 0.5
xdram dq_far clock vref q_rise q_fall vdd_dram 0 dram_rx
.control
run
.endc
.end
"""


def test_the_nets_between_blocks_get_their_wire_before_the_control_block(monkeypatch, tmp_path):
    table = tmp_path / "pins.txt"
    table.write_text("dram_rx dq 2\ndram_rx dqs 1\ndram_rx vref 3\ndram_rx q_rise 1\ndram_rx q_fall 1\n"
                     "dram_rx vdd 0\ndram_rx vss 0\n")
    monkeypatch.setattr(deck, "PIN_TABLE", table)
    lines = deck.with_wires(WIRED_DECK).splitlines()
    wires = [line for line in lines if line.startswith("cwire_top")]
    # vref is held by its source and takes none
    assert wires == ["cwire_top0 dq_far 0 {0.15f*wire*2}", "cwire_top1 clock 0 {0.15f*wire*1}",
                     "cwire_top2 q_rise 0 {0.15f*wire*1}", "cwire_top3 q_fall 0 {0.15f*wire*1}"]
    assert lines.index(wires[0]) > lines.index(".ends") and lines.index(wires[-1]) < lines.index(".control")


def test_a_deck_with_blocks_and_no_pin_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(deck, "PIN_TABLE", tmp_path / "missing.txt")
    with pytest.raises(SimulationError, match="pin table"):
        deck.with_wires(WIRED_DECK)
    assert deck.with_wires("title\nvsource a 0 dc 1\n.end\n") == "title\nvsource a 0 dc 1\n.end\n"


WIRE_LINE = re.compile(r"^c\w+ (\w+) 0 \{0\.15f\*wire(?:\*(\d+))?\}$", re.I)


def wire_pins(text):
    """{net: load pins} of the wire lines in a deck or netlist text."""
    pins = {}
    for line in text.splitlines():
        match = WIRE_LINE.match(line.strip())
        if match:
            pins[match.group(1).lower()] = int(match.group(2) or 1)
    return pins


def test_the_review_decks_wires_are_the_lanes():
    """dr1 and dr7 are plain decks that signoff runs, so their wires are written out by hand."""
    import parasitics
    root = Path(__file__).resolve().parents[1]
    lane_nets = wire_pins(parasitics.top_wires(deck.part_instances(deck.PARTS),
                                               parasitics.read_table(deck.PIN_TABLE.read_text())))
    lane_nets.update(wire_pins((root / "build" / "spice" / "lane_tx.sp").read_text()))
    serializer = wire_pins((root / "bench" / "dr1_serializer.sp").read_text())
    assert serializer == {net: lane_nets[net] for net in serializer}
    assert set(serializer) >= {"ck0", "ck90", "ck180", "ck270", "rst", "ck2g", "main", "post", "d0", "d7"}
    receiver = wire_pins((root / "bench" / "dr7_strobe_rx.sp").read_text())
    same = {"dq": "dq_far", "strobe_pad": "dqs_far", "vref": "vref", "q_rise": "q_rise", "q_fall": "q_fall"}
    assert receiver == {net: lane_nets[lane] for net, lane in same.items()}


# ZQ CHECK AT 0.75 VDDQ

@pytest.mark.parametrize("vddq, pullup, pulldown", [(0.70, 48.0, 45.0), (0.665, 44.0, 49.5)],
                         ids=["pull-up higher", "pull-down higher"])
def test_driver_resistances_known_ohms(vddq, pullup, pulldown):
    forced = 0.75 * vddq
    # the pull-up sees a quarter of VDDQ across it and the pull-down three quarters
    currents = ((vddq - forced) / pullup, -forced / pulldown)
    assert measure.driver_resistances(vddq, forced, *currents) == approx((pullup, pulldown), rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (0.70, 0.525, -0.175 / 48, -0.525 / 45),
    (0.70, 0.525, 0.175 / 48, 0.525 / 45),
    (0.70, 0.525, 0.0, -0.525 / 45),
    (0.70, 0.525, float("nan"), -0.525 / 45),
    (0.70, 0.525, 0.175 / 48, None),
    (0.70, 0.70, 0.175 / 48, -0.525 / 45),
    (0.70, 0.0, 0.175 / 48, -0.525 / 45),
    (0.0, 0.525, 0.175 / 48, -0.525 / 45),
], ids=["pull-up reversed", "pull-down reversed", "no pull-up current", "pull-up not a number",
        "no pull-down figure", "forced at VDDQ", "forced at ground", "no VDDQ"])
def test_driver_resistances_garbled_input_raises(arguments):
    with pytest.raises(MeasureError):
        measure.driver_resistances(*arguments)


class ZqCorner(SimpleNamespace):
    def head(self, title, seed):
        return f"{title}\n.option seed={seed}\n"


def fake_zq_deck(monkeypatch, figures):
    decks = []

    def simulate(corner, name, deck, outputs=()):
        decks.append(deck)
        return dict(figures), Path("unused")

    monkeypatch.setattr(lane, "simulate", simulate)
    return decks


def test_zq_check_forces_the_pad_and_returns_ohms(monkeypatch):
    corner = ZqCorner(name="ss_105c", vdd=0.665, vddq=0.665)
    forced = 0.75 * corner.vddq
    decks = fake_zq_deck(monkeypatch, {"pullup_current": (corner.vddq - forced) / 47.0,
                                       "pulldown_current": -forced / 49.0})
    assert lane.zq_check(corner, deck.Codes(), 2) == approx((47.0, 49.0), rel=1e-12)
    assert re.search(r"(?m)^vforce dq_pad 0 dc 0\.49875$", decks[0])


@pytest.mark.parametrize("missing", ["pullup_current", "pulldown_current"])
def test_zq_check_missing_figure_raises(monkeypatch, missing):
    figures = {"pullup_current": 0.175 / 48, "pulldown_current": -0.525 / 45}
    del figures[missing]
    fake_zq_deck(monkeypatch, figures)
    corner = ZqCorner(name="tt_25c", vdd=0.70, vddq=0.70)
    with pytest.raises(SimulationError, match=missing):
        lane.zq_check(corner, deck.Codes(), 1)


# PLACED STROBE

def placed_case(delay, spacings=ps([60, 65, 65, 60]), edge=5 * PS, ramp=8 * PS):
    """Check-run waves whose strobe rises delay after the DQ pad's mean even crossing.

    With equal rise and fall delays every DQ crossing lies 1 ps plus the edge delay after its
    boundary on average over the four boundaries, so the mean even crossing is known.
    """
    base_t, base_wave, windows = pattern_wave(CHECK_PATTERNS, spacings, edge, edge)
    t = np.linspace(base_t[0], base_t[-1], 200000)
    origin = windows[ZERO] + UI / 2
    first = origin + 1 * PS + edge + delay - 8 * UI
    points = []
    for n in range(int((t[-1] - first) / (2 * UI)) + 2):
        rise = first + 2 * n * UI
        points += [(rise - ramp / 2, 0.2), (rise + ramp / 2, 0.7), (rise + UI - ramp / 2, 0.7),
                   (rise + UI + ramp / 2, 0.2)]
    times, levels = np.array(points).T
    wave = {"v(dq_pad)": np.interp(t, base_t, base_wave["v(dq_pad)"]), "v(dqs_pad)": np.interp(t, times, levels)}
    return t, wave, windows


@pytest.mark.parametrize("delay", [31 * PS, 70 * PS, 120 * PS])
def test_placed_strobe_delay_known_answer(delay):
    t, wave, windows = placed_case(delay)
    assert lane.placed_strobe_delay(t, wave, windows, frame_figures(t, wave, windows)) == approx(delay, abs=0.2 * PS)


def test_placed_strobe_delay_tells_even_from_odd():
    found = []
    for delay in [20 * PS, 20 * PS + UI]:
        t, wave, windows = placed_case(delay)
        found.append(lane.placed_strobe_delay(t, wave, windows, frame_figures(t, wave, windows)))
    assert found[1] - found[0] == approx(UI, abs=0.2 * PS)


def test_placed_strobe_delay_needs_strobe_edges():
    t, wave, windows = placed_case(31 * PS)
    wave["v(dqs_pad)"] = np.where(t < windows[ZERO], 0.2, 0.7)
    with pytest.raises(MeasureError):
        lane.placed_strobe_delay(t, wave, windows, frame_figures(t, wave, windows))
    del wave["v(dqs_pad)"]
    with pytest.raises(KeyError):
        lane.placed_strobe_delay(t, wave, windows, frame_figures(t, wave, windows))


# LANE DECK: STROBE RAILS AND VREF TAP

def lane_deck(monkeypatch, vref=0.52):
    captured = {}

    def capture(corner, name, title, body, stop, records, max_step):
        captured["body"] = body
        return None
    monkeypatch.setattr(deck, "transient_run", capture)
    deck.transient(TT, "lane", deck.PARTS, deck.Codes(), [[0] * 8] * 2, 1e-9, 2e-9, ["v(dq_far)"], vref)
    return captured["body"]


def test_lane_deck_puts_the_vref_tap_at_its_level(monkeypatch):
    lines = lane_deck(monkeypatch, vref=0.52).splitlines()
    assert "vref_level vref_level 0 dc 0.52" in lines
    assert "xvref vref_level vref 0 dram_vref" in lines
    assert ".ic v(vref)=0.52" in lines
    # nothing else drives the slicers' reference
    assert not [line for line in lines if line.split()[:2] == ["vref", "vref"]]
    assert "build/spice/dram_vref.sp" in deck.LEVELS


def test_vref_tap_subcircuit_ports():
    ports, elements = subcircuits(["spice/dram_vref.sp"])["dram_vref"]
    assert ports == ["level", "vref", "vss"]
    assert {tokens[0][0] for tokens in elements} == {"r", "c"}


def test_lane_deck_measures_the_strobe_rails_apart(monkeypatch):
    lines = lane_deck(monkeypatch).splitlines()
    strobe = deck.part_instances(["strobe"]).replace("\n+", "").split()
    assert not {"vdd_clk", "vdd_ser", "vddq_die", "vddq_dq"} & set(strobe)
    # every rail of the strobe has its own ammeter off the die's core supply
    for source in ["vvdd_clk_dqs vdd_clk_dqs vdd_core", "vvdd_ser_dqs vdd_ser_dqs vdd_core", "vvdd_dqs vdd_dqs vdd_core"]:
        assert any(line.startswith(source) for line in lines), source
    assert "vam_dqs vddq_die vddq_dqs dc 0" in lines
    for node in ["vdd_clk_dqs", "vdd_ser_dqs", "vdd_dqs", "vddq_dqs"]:
        assert node in strobe


# THE MODEL'S EYE ON THE SAME WORDS

def model_bits(phase, count):
    reference = prbs7(127)
    return [reference[(phase + n) % 127] for n in range(count)]


@pytest.mark.parametrize("phase, first", [(40, 17), (17, 17), (0, 300)], ids=["ahead", "at slot 0", "later period"])
def test_model_window_carries_the_lane_bits(phase, first):
    bits = model_bits(phase, 500)
    start = lane.model_window(bits, first, 263)
    assert 0 < start <= 127
    assert bits[start:start + 263] == prbs7(first + 263)[first:]


def test_model_window_bad_input_raises():
    bits = model_bits(40, 500)
    with pytest.raises(MeasureError):
        lane.model_window(bits[:390], 17, 263)
    flipped = list(bits)
    flipped[60] ^= 1
    with pytest.raises(MeasureError):
        lane.model_window(flipped, 17, 263)
    with pytest.raises(MeasureError):
        lane.model_window([1 - bit for bit in bits], 17, 263)


def write_model_eye(folder, rows, wave_rows):
    (folder / "eye.txt").write_text("# slot instant_ps victim_v vss_v lane_bits\n" + "".join(rows))
    (folder / "wave.txt").write_text("".join(wave_rows))
    return folder / "eye.txt", folder / "wave.txt"


def test_read_model_eye_known_rows(tmp_path):
    rows = ["1000 62531.25 0.45 0.001 10000000\n", "1001 62593.75 0.70 0.0 01000000\n"]
    wave = [f"{62500 + 0.5 * k:.4f} {0.45 + 0.001 * k:.6f}\n" for k in range(200)]
    t, v, instants, bits = lane.read_model_eye(*write_model_eye(tmp_path, rows, wave))
    assert t[1] - t[0] == approx(0.5 * PS) and t[0] == approx(62.5e-9)
    assert v[10] == approx(0.46)
    assert instants == approx([62531.25 * PS, 62593.75 * PS])
    # the victim is the second of the eight lanes
    assert list(bits) == [0, 1]


@pytest.mark.parametrize("rows, wave", [
    (["1000 62531.25 0.45 0.001 1000000\n", "1001 62593.75 0.70 0.0 01000000\n"], None),
    (["1000 62531.25 0.45 0.001 10000000\n", "1002 62593.75 0.70 0.0 01000000\n"], None),
    (["1000 62531.25 0.45 0.001 10000000\n", "1001 late 0.70 0.0 01000000\n"], None),
    (["1000 62531.25 0.45 0.001 10000000\n"], None),
    (["1000 62531.25 0.45 0.001 10000000\n", "1001 62593.75 0.70 0.0 01000000\n"], ["# time_ps victim_v\n"]),
    (["1000 62531.25 0.45 0.001 10000000\n", "1001 62593.75 0.70 0.0 01000000\n"], ["62500 0.45\n", "62500 0.46\n"]),
], ids=["short bits", "slot skipped", "garbled instant", "one slot", "header only", "time stands still"])
def test_read_model_eye_garbled_input_raises(tmp_path, rows, wave):
    wave = wave or [f"{62500 + 0.5 * k:.4f} 0.5\n" for k in range(10)]
    with pytest.raises(MeasureError):
        lane.read_model_eye(*write_model_eye(tmp_path, rows, wave))


def test_model_eye_on_the_lane_window(harness, tmp_path):
    # the synthetic model trained once as the bench trains it, then its eye on the lane's bits
    folder = tmp_path / f"seed{deck.LANE_SEED}"
    folder.mkdir()
    params = folder / "model.params"
    params.write_text((CASES / "model_synthetic.txt").read_text())
    codes = training.model_codes(training.harness_run(folder, params, 0))
    values = training.read_parameters(params)
    profile = lane.model_eye(SimpleNamespace(folder=tmp_path), codes, values, 17, 263)

    # the waveform is the model's own DRAM pad level at each instant it dumps
    t, v, instants, bits = lane.read_model_eye(folder / "model_eye.txt", folder / "model_wave.txt")
    dumped = [float(line.split()[2]) for line in (folder / "model_eye.txt").read_text().splitlines()[1:]]
    covered = instants < t[-1]
    assert covered.sum() >= 127 + 263 + 2
    assert measure.sample(t, v, instants[covered]) == approx(np.array(dumped)[covered], abs=2e-6)

    # and the profile is the eye of those bits about the centre found from that waveform
    start = lane.model_window(bits, 17, 263)
    window = slice(start, start + 263)
    phase = measure.eye_centre(t, v, values["vref_v"], instants[window][0], instants[window][-1], UI)
    centres = measure.centre_times(instants[window], phase, UI)
    middle = list(lane.PROFILE_OFFSETS).index(0.0)
    height = measure.eye_height(measure.sample(t, v, centres), bits[window])
    assert profile[middle] == approx(1e3 * height, abs=1e-6)
    assert 0.1 * values["vddq_v"] < height < values["vddq_v"]


def fake_lane(monkeypatch, transistor, model):
    offsets = lane.PROFILE_OFFSETS
    result = {"errors": 0, "bits": 263, "eye_height_mv": 110.0, "eye_width_ui": 0.8, "energy_pj_per_bit": 0.3,
              "strobe_energy_pj_per_bit": 0.34, "strobe_offset_ps": 1.0, "vref_tap_mean_mv": 0.1,
              "vref_tap_pp_mv": 0.5, "strobe_power_mw": {"legs": 2.0}, "window": (17, 263),
              "sample_offsets_ps": {"sample_offset_ps_rise_ui0": 1.0},
              "eye_profile_mv": transistor - np.abs(offsets) * 1e12}
    figures = {"model_strobe_offset_ps": [-3.0], "model_eye_height_mv": [120.0]}
    monkeypatch.setattr(lane, "train_lane", lambda corner: (deck.Codes(), {}, figures, {}))
    monkeypatch.setattr(lane, "prbs_run", lambda *args: result)
    monkeypatch.setattr(lane, "model_eye", lambda corner, codes, values, first, count:
                        model - 2 * np.abs(offsets) * 1e12)
    monkeypatch.setattr(lane, "rail_prints", lambda corner, result: None)


@pytest.mark.parametrize("transistor, model, error", [(120.0, 132.0, 10.0), (132.0, 120.0, 100 * 12 / 132)],
                         ids=["model high", "model low"])
def test_lane_compares_both_eyes_at_their_centres(monkeypatch, capsys, transistor, model, error):
    fake_lane(monkeypatch, transistor, model)
    lane.lane(SimpleNamespace())
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
                   and not line.startswith("#"))
    assert float(printed["eye_height_centre_mv"]) == approx(transistor)
    assert float(printed["model_eye_height_mv"]) == approx(model)
    assert float(printed["model_eye_error_pct"]) == approx(error, abs=1e-4)
    # the row's eye at the slicers' instants is printed as it was measured
    assert float(printed["eye_height_mv"]) == approx(110.0)


def test_lane_closed_transistor_eye_fails(monkeypatch):
    fake_lane(monkeypatch, -5.0, 120.0)
    with pytest.raises(MeasureError):
        lane.lane(SimpleNamespace())
