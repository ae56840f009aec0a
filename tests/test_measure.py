import sys
from pathlib import Path

import numpy as np
import pytest
from pytest import approx

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from measure import (  # noqa: E402
    MeasureError,
    centre_times,
    circular_mean,
    compare_bits,
    crossings,
    duty_cycles,
    edge_spacings,
    energy_per_bit_pj,
    eye_centre,
    eye_height,
    eye_profile,
    eye_width,
    frame_average,
    prbs7,
    read_wrdata,
    sample,
    sampling_offsets,
    within,
    worst_deviation,
)

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
UI = 62.5 * PS
NAMES = ["v(dq)", "v(dqs)", "i(vddq)"]


# SYNTHETIC WAVEFORMS

def nrz(bits, rise_shift, fall_shift, ramp=8 * PS, low=0.43, high=0.70):
    """Linear-edged NRZ whose rising and falling crossings of the mid level are moved by the shifts."""
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            cross = index * UI + (rise_shift if bits[index] else fall_shift)
            points += [(cross - ramp / 2, level[bits[index - 1]]), (cross + ramp / 2, level[bits[index]])]
    points.append((len(bits) * UI, level[bits[-1]]))
    return np.array(points).T


def clock(duties, period=250 * PS, ramp=10 * PS, low=0.0, high=0.7):
    """Linear-edged clock crossing the mid level at 50 ps + k * period, one duty in percent per period."""
    points = [(0.0, low)]
    for index, duty in enumerate(duties):
        rise = 50 * PS + index * period
        fall = rise + duty / 100 * period
        points += [(rise - ramp / 2, low), (rise + ramp / 2, high), (fall - ramp / 2, high), (fall + ramp / 2, low)]
    last = 50 * PS + len(duties) * period
    points += [(last - ramp / 2, low), (last + ramp / 2, high), (last + 20 * PS, high)]
    return np.array(points).T


# NGSPICE FILES

def test_read_wrdata_paired_columns():
    t, data = read_wrdata(CASES / "wrdata_pairs.txt", NAMES)
    assert t == approx([0, 5 * PS, 12.5 * PS, 25 * PS, 40 * PS, 50 * PS], abs=1e-20)
    assert data["v(dq)"] == approx(7e9 * t, abs=1e-9)
    assert data["v(dqs)"] == approx(0.7 - 7e9 * t, abs=1e-9)
    assert data["i(vddq)"] == approx(-(1e-3 + 4e7 * t), abs=1e-12)


def test_read_wrdata_single_scale_matches_paired():
    t_pairs, pairs = read_wrdata(CASES / "wrdata_pairs.txt", NAMES)
    t_single, single = read_wrdata(CASES / "wrdata_single.txt", NAMES)
    assert np.array_equal(t_pairs, t_single)
    for name in NAMES:
        assert np.array_equal(pairs[name], single[name])


def test_read_wrdata_one_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0e+00  1.0e-01 \n 1.0e-12  3.0e-01 \n")
    t, data = read_wrdata(path, ["v(out)"])
    assert t == approx([0, 1e-12], abs=1e-20)
    assert data["v(out)"] == approx([0.1, 0.3])


@pytest.mark.parametrize("names", [NAMES[:2], NAMES + ["v(vref)"], "v(dq)", [], ["v(dq)", "v(dq)", "i(vddq)"]])
def test_read_wrdata_names_that_do_not_fit_raise(names):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "wrdata_pairs.txt", names)


def garble(tmp_path, change):
    lines = (CASES / "wrdata_pairs.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change", [
    lambda lines: lines[:2] + [lines[2].rsplit(None, 1)[0]] + lines[3:],
    lambda lines: lines[:3] + [lines[3].replace("1.75000000e-01", "1.75000000e-0x")] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace("1.75000000e-01", "nan")] + lines[4:],
    lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:],
    lambda lines: lines[:3] + [lines[2]] + lines[3:],
    lambda lines: lines[:3] + [""] + lines[3:],
    lambda lines: [" time  v(dq)  time  v(dqs)  time  i(vddq)"] + lines,
    lambda lines: [line.replace("4.00000000e-11", "4.10000000e-11", 1) for line in lines],
    lambda lines: lines[:1],
], ids=["short row", "bad number", "nan", "rows swapped", "row repeated", "blank row", "header",
        "time columns differ", "one row"])
def test_read_wrdata_garbled_raises(tmp_path, change):
    with pytest.raises(MeasureError):
        read_wrdata(garble(tmp_path, change), NAMES)


def test_read_wrdata_missing_or_empty_raises(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt", NAMES)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "empty.txt", NAMES)
    (tmp_path / "blank.txt").write_text("\n  \n")
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "blank.txt", NAMES)


# PATTERNS AND BITS

def test_prbs7_period_and_ones():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[index:index + 7]) for index in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows


@pytest.mark.parametrize("state", [0x7F, 0x01, 0x40, 0x55])
def test_prbs7_follows_x7_x6_from_state(state):
    # The register holds the last seven bits sent, so they lead the recurrence.
    history = [(state >> (6 - index)) & 1 for index in range(7)]
    bits = history + prbs7(200, state)
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


def test_prbs7_bad_arguments_raise():
    assert prbs7(0) == []
    for count, state in [(-1, 0x7F), (2.5, 0x7F), (10, 0), (10, 0x80), (10, -1)]:
        with pytest.raises(MeasureError):
            prbs7(count, state)


def test_compare_bits_finds_lag_and_counts_errors():
    sent = prbs7(300)
    received = [1, 0, 1, 1, 0] + sent[:250]
    assert compare_bits(sent, received, 127) == (0, 250, 5)

    for index in (20, 21, 200):
        received[index] ^= 1
    assert compare_bits(sent, received, 127) == (3, 250, 5)


def test_compare_bits_reports_errors_when_lag_out_of_range():
    sent = prbs7(300)
    errors, compared, lag = compare_bits(sent, [0] * 5 + sent[:250], 3)
    assert lag <= 3 and compared >= 247 and errors > 50


def test_compare_bits_tie_takes_smallest_lag():
    sent = [0, 0, 1, 1] * 10
    assert compare_bits(sent, sent, 8) == (0, 40, 0)
    assert compare_bits(sent, [1, 1] + sent[:-2], 8) == (0, 38, 2)


@pytest.mark.parametrize("sent, received, max_lag", [
    (prbs7(100), prbs7(99) + [2], 10),
    (prbs7(100), prbs7(99) + [0.5], 10),
    (prbs7(100), [str(bit) for bit in prbs7(100)], 10),
    (prbs7(100), [], 10),
    (prbs7(15), prbs7(15), 0),
    (prbs7(100), prbs7(10), 0),
    ([0] * 40, [0] * 40, 4),
    (prbs7(100), prbs7(100), -1),
], ids=["two", "half", "text", "empty", "15 sent", "10 received", "constant sent", "negative lag"])
def test_compare_bits_bad_input_raises(sent, received, max_lag):
    with pytest.raises(MeasureError):
        compare_bits(sent, received, max_lag)


# WAVEFORMS

def test_sample_interpolates_inside_only():
    t, v = [0.0, 1.0, 2.0, 4.0], [1.0, 3.0, 2.0, 6.0]
    assert sample(t, v, [0.0, 0.5, 1.5, 3.0, 4.0]) == approx([1.0, 2.0, 2.5, 4.0, 6.0])
    assert sample(t, v, 0.5) == approx(2.0)
    for outside in (-0.1, 4.1, [1.0, 4.5]):
        with pytest.raises(MeasureError):
            sample(t, v, outside)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0], [1.0]),
], ids=["repeated time", "time backwards", "lengths differ", "nan", "one point"])
def test_garbled_waveform_raises(t, v):
    with pytest.raises(MeasureError):
        sample(t, v, 0.5)
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, "rise")


def test_crossings_of_sine_separate_rise_and_fall():
    period = 250 * PS
    t = np.arange(0, 2001) * 0.5 * PS
    v = np.sin(2 * np.pi * t / period)
    starts = np.arange(4) * period
    assert crossings(t, v, 0.5, "rise") == approx(starts + period / 12, abs=2e-15)
    assert crossings(t, v, 0.5, "fall") == approx(starts + 5 * period / 12, abs=2e-15)
    assert crossings(t, v, -0.5, "rise") == approx(starts + 11 * period / 12, abs=2e-15)
    both = np.sort(np.concatenate([starts + period / 12, starts + 5 * period / 12]))
    assert crossings(t, v, 0.5, "both") == approx(both, abs=2e-15)


def test_crossings_of_ramp_count_a_sample_on_the_level_once():
    t, v = [0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 1.0, 0.2]
    assert crossings(t, v, 0.5, "rise") == approx([1.0])
    assert crossings(t, v, 0.5, "fall") == approx([2.625])
    assert len(crossings(t, v, 2.0, "both")) == 0


@pytest.mark.parametrize("edge", ["rising", "Rise", "", None])
def test_crossings_unknown_edge_raises(edge):
    with pytest.raises(MeasureError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, edge)


def test_within_keeps_the_times_of_every_window_start_included():
    times = [5.0, 1.0, 2.0, 3.0, 4.0, 6.0]
    assert list(within(times, [(1.0, 2.0), (4.0, 6.0)])) == [5.0, 1.0, 4.0]
    assert list(within(times, [(4.0, 6.0), (1.0, 2.0)])) == [5.0, 1.0, 4.0]
    assert len(within(times, [(6.5, 7.0)])) == 0


@pytest.mark.parametrize("windows", [[], [(2.0, 1.0)], [(1.0, 1.0)], [(0.0, "x")]],
                         ids=["none", "backwards", "empty", "garbled"])
def test_within_rejects_windows_it_cannot_use(windows):
    with pytest.raises(MeasureError):
        within([1.0, 2.0], windows)


def test_duty_cycles_known_square_wave():
    t, v = clock([40, 40, 40])
    assert duty_cycles(t, v, 0.35, t[0], t[-1]) == approx([40.0, 40.0, 40.0], abs=1e-9)


def test_duty_cycles_keeps_each_period():
    t, v = clock([48, 52, 48, 52])
    assert duty_cycles(t, v, 0.35, t[0], t[-1]) == approx([48.0, 52.0, 48.0, 52.0], abs=1e-9)


def test_duty_cycles_window_takes_whole_periods_inside():
    t, v = clock([40, 45, 50, 55])
    assert duty_cycles(t, v, 0.35, 290 * PS, 810 * PS) == approx([45.0, 50.0], abs=1e-9)


@pytest.mark.parametrize("level, duty", [(0.5, 100 / 3), (-0.5, 200 / 3), (0.0, 50.0)])
def test_duty_cycles_of_sine_depend_on_level(level, duty):
    period = 250 * PS
    t = np.arange(0, 8801) * 0.125 * PS
    v = np.sin(2 * np.pi * (t - 10 * PS) / period)
    duties = duty_cycles(t, v, level, 0.0, 1000 * PS)
    assert len(duties) == 3
    assert duties == approx([duty] * 3, abs=1e-3)


@pytest.mark.parametrize("t_start, t_stop", [
    (290 * PS, 500 * PS), (-10 * PS, 500 * PS), (0.0, 2000 * PS), (600 * PS, 300 * PS),
], ids=["one rise", "before start", "after end", "reversed"])
def test_duty_cycles_bad_window_raises(t_start, t_stop):
    t, v = clock([40, 45, 50, 55])
    with pytest.raises(MeasureError):
        duty_cycles(t, v, 0.35, t_start, t_stop)


def test_duty_cycles_flat_signal_raises():
    with pytest.raises(MeasureError):
        duty_cycles([0.0, 1e-9], [0.7, 0.7], 0.35, 0.0, 1e-9)


def test_frame_average_of_ramp_over_whole_frames():
    t = np.linspace(0.0, 10.0, 11)
    assert frame_average(t, 2 * t, 1.3, 2.0, 3) == approx(8.6)


def test_frame_average_follows_duty():
    t, v = clock([52] * 6, low=0.43, high=0.70)
    assert frame_average(t, v, 50 * PS, 250 * PS, 4) == approx(0.43 + 0.27 * 0.52, abs=1e-12)


@pytest.mark.parametrize("t_start, frame, count", [
    (-0.5, 2.0, 3), (5.0, 2.0, 3), (0.0, 2.0, 0), (0.0, -2.0, 3), (0.0, 2.0, 1.5),
], ids=["before start", "after end", "no frames", "negative frame", "part frame"])
def test_frame_average_bad_window_raises(t_start, frame, count):
    t = np.linspace(0.0, 10.0, 11)
    with pytest.raises(MeasureError):
        frame_average(t, t, t_start, frame, count)


def test_energy_per_bit_constant_power():
    t = np.linspace(0.0, 2e-9, 5)
    assert energy_per_bit_pj(t, np.full(5, 3.9e-3), 0.5e-9, 1.5e-9, 16) == approx(0.24375)


def test_energy_per_bit_interpolates_window_ends():
    t = np.linspace(0.0, 2e-9, 3)
    power = 1e-3 + 1e-3 * t / 1e-9
    assert energy_per_bit_pj(t, power, 0.25e-9, 1.25e-9, 16) == approx(1.75e-12 / 16 * 1e12)


@pytest.mark.parametrize("power, t_start, t_stop, bits", [
    (3.9e-3, 0.5e-9, 1.5e-9, 0),
    (3.9e-3, 0.5e-9, 1.5e-9, -16),
    (3.9e-3, 0.5e-9, 1.5e-9, 15.5),
    (3.9e-3, -0.5e-9, 1.5e-9, 16),
    (3.9e-3, 0.5e-9, 2.5e-9, 16),
    (3.9e-3, 1.5e-9, 0.5e-9, 16),
    (-3.9e-3, 0.5e-9, 1.5e-9, 16),
    (0.0, 0.5e-9, 1.5e-9, 16),
], ids=["no bits", "negative bits", "part bit", "before start", "after end", "reversed",
        "supply sign", "no power"])
def test_energy_per_bit_bad_input_raises(power, t_start, t_stop, bits):
    t = np.linspace(0.0, 2e-9, 5)
    with pytest.raises(MeasureError):
        energy_per_bit_pj(t, np.full(5, power), t_start, t_stop, bits)


# EYE

@pytest.mark.parametrize("values, bits", [
    ([0.55, 0.35, 0.62, 0.28, 0.60, 0.30], [1, 0, 1, 0, 1, 0]),
    ([0.30, 0.60, 0.28, 0.62, 0.35, 0.55], [0, 1, 0, 1, 0, 1]),
], ids=["worst first", "worst last"])
def test_eye_height_known_opening(values, bits):
    assert eye_height(values, bits) == approx(0.20)


def test_eye_height_closed_is_negative():
    assert eye_height([0.50, 0.52, 0.60, 0.40], [1, 0, 1, 0]) == approx(-0.02)


@pytest.mark.parametrize("values, bits", [
    ([0.6, 0.6, 0.6], [1, 1, 1]),
    ([0.3, 0.3], [0, 0]),
    ([], []),
    ([0.6, 0.3], [1, 0, 1]),
    ([0.6, 0.3], [1, 2]),
    ([0.6, np.nan], [1, 0]),
], ids=["no zeros", "no ones", "empty", "lengths differ", "bad bit", "nan"])
def test_eye_height_bad_input_raises(values, bits):
    with pytest.raises(MeasureError):
        eye_height(values, bits)


@pytest.mark.parametrize("rise_shift, fall_shift, opening", [
    (5 * PS, -10 * PS, 47.0 * PS), (20 * PS, -20 * PS, 22.0 * PS),
])
def test_eye_width_known_opening(rise_shift, fall_shift, opening):
    # The eye is open from -UI/2 + rise_shift to UI/2 + fall_shift, and the 0.5 ps
    # grid reaches the innermost whole steps of that interval.
    bits = prbs7(60)
    t, v = nrz(bits, rise_shift, fall_shift)
    centres = (np.arange(1, 59) + 0.5) * UI
    width = eye_width(t, v, 0.565, centres, bits[1:59], UI, 0.5 * PS)
    assert width == approx(opening / UI, abs=1e-9)
    assert width == approx((UI + fall_shift - rise_shift) / UI, abs=2 * 0.5 * PS / UI)


@pytest.mark.parametrize("at, half_width, opening", [(10.25 * PS, 2 * PS, 35.0 * PS), (0.0, 0.3 * PS, 0.0)],
                         ids=["beside the instant", "on the instant"])
def test_eye_width_glitch_splits_the_eye(at, half_width, opening):
    # A dip on one 1-bit closes the offsets within half_width / 2 of at.
    bits = prbs7(60)
    t, v = nrz(bits, 5 * PS, -10 * PS)
    centre = (bits.index(1, 1) + 0.5) * UI + at
    glitch = np.array([[centre - half_width, 0.70], [centre, 0.43], [centre + half_width, 0.70]])
    points = np.concatenate([np.array([t, v]).T, glitch])
    t, v = points[np.argsort(points[:, 0])].T
    centres = (np.arange(1, 59) + 0.5) * UI
    assert eye_width(t, v, 0.565, centres, bits[1:59], UI, 0.5 * PS) == approx(opening / UI, abs=1e-9)


def test_eye_width_closed_at_sampling_instant_is_zero():
    bits = prbs7(60)
    t, v = nrz(bits, 5 * PS, -10 * PS)
    late = (np.arange(2, 57) + 0.5) * UI + 41.25 * PS
    assert eye_width(t, v, 0.565, late, bits[2:57], UI, 0.5 * PS) == 0.0

    centres = (np.arange(1, 59) + 0.5) * UI
    assert eye_width(t, v, 0.75, centres, bits[1:59], UI, 0.5 * PS) == 0.0


@pytest.mark.parametrize("first, count, bits, step", [
    (1, 58, None, 0.0),
    (1, 58, None, 70 * PS),
    (1, 58, [1] * 58, 0.5 * PS),
    (1, 58, [0, 2] * 29, 0.5 * PS),
    (1, 58, [0, 1] * 28, 0.5 * PS),
    (0, 59, None, 0.5 * PS),
], ids=["no step", "step over UI", "no zeros", "bad bit", "lengths differ", "scan leaves waveform"])
def test_eye_width_bad_input_raises(first, count, bits, step):
    pattern = prbs7(60)
    t, v = nrz(pattern, 5 * PS, -10 * PS)
    centres = (np.arange(first, first + count) + 0.5) * UI
    bits = pattern[first:first + count] if bits is None else bits
    with pytest.raises(MeasureError):
        eye_width(t, v, 0.565, centres, bits, UI, step)


# EYE ABOUT ITS CENTRE

def boundary_wave(bits, shifts, ramp=8 * PS, low=0.43, high=0.70):
    """NRZ on a 0.25 ps grid whose boundary n crosses mid level at n UI + shifts[n % 4]."""
    level = [low, high]
    points = [(0.0, level[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            cross = index * UI + shifts[index % 4]
            points += [(cross - ramp / 2, level[bits[index - 1]]), (cross + ramp / 2, level[bits[index]])]
    points.append((len(bits) * UI, level[bits[-1]]))
    t = np.arange(0.0, len(bits) * UI, 0.25 * PS)
    return t, np.interp(t, *np.array(points).T)


def test_circular_mean_known_phase_and_wrap():
    assert circular_mean(7 * PS + np.arange(10) * UI, UI) == approx(7 * PS, abs=1e-6 * PS)
    assert circular_mean([UI - 2 * PS, 4 * PS], UI) == approx(1 * PS, abs=1e-6 * PS)


@pytest.mark.parametrize("times, period", [([], UI), ([1 * PS, np.nan], UI), ([0.0, UI / 2], UI), ([1 * PS], 0.0)],
                         ids=["empty", "nan", "opposed", "no period"])
def test_circular_mean_bad_input_raises(times, period):
    with pytest.raises(MeasureError):
        circular_mean(times, period)


@pytest.mark.parametrize("shift, centre", [(13 * PS, 44.25 * PS), (-20 * PS, 11.25 * PS)], ids=["late", "early"])
def test_eye_centre_half_a_ui_from_the_crossings(shift, centre):
    t, v = boundary_wave(prbs7(60), [shift] * 4)
    assert eye_centre(t, v, 0.565, 2 * UI, 58 * UI, UI) == approx(centre, abs=0.01 * PS)


def test_eye_centre_bad_input_raises():
    t, v = boundary_wave(prbs7(60), [0.0] * 4)
    with pytest.raises(MeasureError):
        eye_centre(t, v, 0.75, 2 * UI, 58 * UI, UI)
    with pytest.raises(MeasureError):
        eye_centre(t, v, 0.565, 2 * UI, 4 * UI, UI)
    with pytest.raises(MeasureError):
        eye_centre(t, v, 0.565, 58 * UI, 2 * UI, UI)
    broken = v.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        eye_centre(t, broken, 0.565, 2 * UI, 58 * UI, UI)


@pytest.mark.parametrize("offset", [20 * PS, -20 * PS, 0.0])
def test_centre_times_nearest_centre_of_each_instant(offset):
    centres = 7 * PS + np.arange(3, 9) * UI
    assert centre_times(centres + offset, 7 * PS + 5 * UI, UI) == approx(centres, abs=1e-6 * PS)


def test_centre_times_bad_input_raises():
    with pytest.raises(MeasureError):
        centre_times([], 0.0, UI)
    with pytest.raises(MeasureError):
        centre_times([1 * PS, np.nan], 0.0, UI)
    with pytest.raises(MeasureError):
        centre_times([1 * PS], 0.0, -UI)


def tent_eye(shift=0.0):
    """Edges a whole UI long, so a lone bit peaks at its centre and the eye height falls linearly to
    zero half a UI either side of it: 270 mV * (1 - 2 |x| / UI) at offset x."""
    bits = prbs7(60)
    t, v = boundary_wave(bits, [shift] * 4, ramp=UI)
    centres = (np.arange(2, 58) + 0.5) * UI + shift
    return t, v, centres, bits[2:58]


def test_eye_profile_known_tent():
    t, v, centres, bits = tent_eye()
    offsets = np.array([-10, -5, 0, 5, 10, 20]) * PS
    expected = 0.27 * (1 - 2 * np.abs(offsets) / UI)
    assert eye_profile(t, v, centres, bits, offsets) == approx(expected, abs=1e-6)


def test_eye_profile_follows_its_centres_in_sign():
    # centres 5 ps early put the top of the profile at +5 ps
    t, v, centres, bits = tent_eye()
    heights = eye_profile(t, v, centres - 5 * PS, bits, np.array([-5, 0, 5]) * PS)
    assert heights == approx([0.27 * (1 - 20 / 62.5), 0.27 * (1 - 10 / 62.5), 0.27], abs=1e-6)


@pytest.mark.parametrize("change", ["no offsets", "nan offset", "bits short", "leaves waveform", "nan centre"])
def test_eye_profile_bad_input_raises(change):
    t, v, centres, bits = tent_eye()
    offsets = np.array([-5, 0, 5]) * PS
    if change == "no offsets":
        offsets = []
    elif change == "nan offset":
        offsets = [0.0, np.nan]
    elif change == "bits short":
        bits = bits[:-1]
    elif change == "leaves waveform":
        offsets = [0.0, 3 * UI]
    else:
        centres = centres.copy()
        centres[3] = np.nan
    with pytest.raises(MeasureError):
        eye_profile(t, v, centres, bits, offsets)


# per-UI boundary shifts of a quarter-rate lane and the instants' offsets from each UI's eye centre
SHIFTS = [0.0, 2 * PS, -1 * PS, 3 * PS]
OFFSETS = [8 * PS, -3 * PS, 5.5 * PS, -6 * PS]


def quarter_rate_run(offsets=OFFSETS, count=120):
    bits = prbs7(count)
    t, v = boundary_wave(bits, SHIFTS)
    bit_index = np.arange(4, count - 4)
    slots = bit_index % 4
    # UI k runs from boundary k to boundary k + 1
    centres = (bit_index + 0.5) * UI + (np.array(SHIFTS)[slots] + np.array(SHIFTS)[(slots + 1) % 4]) / 2
    return t, v, centres + np.array(offsets)[slots], slots


def test_sampling_offsets_known_per_ui():
    t, v, instants, slots = quarter_rate_run()
    assert sampling_offsets(t, v, 0.565, instants, slots, UI, 4) == approx(OFFSETS, abs=0.01 * PS)


def test_sampling_offsets_follow_the_slot_labels():
    # the same instants labelled one UI later report each UI's offset one place later
    t, v, instants, slots = quarter_rate_run()
    found = sampling_offsets(t, v, 0.565, instants, (slots + 1) % 4, UI, 4)
    assert found == approx(np.roll(OFFSETS, 1), abs=0.01 * PS)


@pytest.mark.parametrize("change", ["short slots", "slot out of range", "slot missing", "fractional slots",
                                    "scrambled slots", "vref above the eye", "nan wave"])
def test_sampling_offsets_bad_input_raises(change):
    t, v, instants, slots = quarter_rate_run()
    vref = 0.565
    if change == "short slots":
        slots = slots[:-1]
    elif change == "slot out of range":
        slots = slots.copy()
        slots[5] = 4
    elif change == "slot missing":
        slots = np.where(slots == 3, 2, slots)
    elif change == "fractional slots":
        slots = slots + 0.5
    elif change == "scrambled slots":
        slots = np.random.default_rng(7).permutation(slots)
    elif change == "vref above the eye":
        vref = 0.75
    else:
        v = v.copy()
        v[1000] = np.nan
    with pytest.raises(MeasureError):
        sampling_offsets(t, v, vref, instants, slots, UI, 4)


# CLOCK TIMING

def folded_edges(pattern, periods=5, period=250 * PS):
    return (np.asarray(pattern) + period * np.arange(periods)[:, None]).ravel()


def test_edge_spacings_known_with_short_spacing():
    edges = folded_edges(np.array([0.0, 60.0, 125.0, 190.0]) * PS)
    assert edge_spacings(edges, 250 * PS, 4) == approx(np.array([60.0, 65.0, 65.0, 60.0]) * PS, abs=1e-16)


def test_edge_spacings_slot_zero_is_first_edge():
    edges = folded_edges(np.array([0.0, 60.0, 125.0, 190.0]) * PS)[1:]
    assert edge_spacings(edges, 250 * PS, 4) == approx(np.array([65.0, 65.0, 60.0, 60.0]) * PS, abs=1e-16)


def test_edge_spacings_average_over_periods():
    edges = folded_edges(np.array([0.0, 60.0, 125.0, 190.0]) * PS, periods=4)
    edges[2::4] += np.array([1.0, -1.0, 1.0, -1.0]) * PS
    assert edge_spacings(edges, 250 * PS, 4) == approx(np.array([60.0, 65.0, 65.0, 60.0]) * PS, abs=1e-16)


@pytest.mark.parametrize("edges, period, positions", [
    (folded_edges(np.array([0.0, 60.0, 190.0]) * PS), 250 * PS, 4),
    (np.sort(np.append(folded_edges(np.array([0.0, 60.0, 125.0, 190.0]) * PS), 280 * PS)), 250 * PS, 4),
    (folded_edges(np.array([0.0, 60.0, 125.0, 190.0]) * PS)[::-1], 250 * PS, 4),
    ([], 250 * PS, 4),
    (folded_edges(np.array([0.0, 60.0, 125.0, 190.0]) * PS), 0.0, 4),
    (folded_edges(np.array([0.0, 60.0, 125.0, 190.0]) * PS), 250 * PS, 0),
], ids=["empty slot", "stray edge", "reversed", "no edges", "no period", "no positions"])
def test_edge_spacings_bad_input_raises(edges, period, positions):
    with pytest.raises(MeasureError):
        edge_spacings(edges, period, positions)


@pytest.mark.parametrize("values, target, worst", [
    ([60.0, 64.0, 62.5], 62.5, 60.0),
    ([64.0, 62.5, 60.0], 62.5, 60.0),
    ([65.0, 61.0], 62.5, 65.0),
    ([61.0, 65.0], 62.5, 65.0),
    ([60.5, 64.5], 62.5, 60.5),
    ([64.5, 60.5], 62.5, 64.5),
    ([48.0, 50.5, 51.0], 50.0, 48.0),
    ([51.0, 50.5, 48.0], 50.0, 48.0),
], ids=["negative first", "negative last", "positive first", "positive last", "tie low first",
        "tie high first", "duty low first", "duty low last"])
def test_worst_deviation_keeps_sign(values, target, worst):
    assert worst_deviation(values, target) == worst


@pytest.mark.parametrize("values, target", [([], 62.5), ([60.0, np.nan], 62.5), ([60.0], np.nan), ("60", 62.5)])
def test_worst_deviation_bad_input_raises(values, target):
    with pytest.raises(MeasureError):
        worst_deviation(values, target)
