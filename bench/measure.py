import numbers
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """An input that cannot give a trustworthy figure."""


NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
EDGES = ("rise", "fall", "both")


# INPUT CHECKS

def _array(values, what, any_shape=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not numeric ({error})") from error
    if array.ndim != 1 and not any_shape:
        raise MeasureError(f"{what} must be a list of numbers, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a value that is not finite")
    return array


def _scalar(value, what):
    if np.ndim(value) != 0:
        raise MeasureError(f"{what} must be one number")
    return float(_array(value, what, any_shape=True))


def _positive(value, what):
    value = _scalar(value, what)
    if value <= 0:
        raise MeasureError(f"{what} must be positive, got {value}")
    return value


def _count(value, what, minimum):
    if isinstance(value, bool) or not isinstance(value, (numbers.Integral, float)):
        raise MeasureError(f"{what} must be a whole number, got {value!r}")
    if isinstance(value, float) and not value.is_integer():
        raise MeasureError(f"{what} must be a whole number, got {value}")
    if value < minimum:
        raise MeasureError(f"{what} must be at least {minimum}, got {value}")
    return int(value)


def _bits(bits, what):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise MeasureError(f"{what} must be a list of bits, got shape {array.shape}")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{what} holds something other than 0 and 1")
    return array.astype(np.int8)


def _waveform(t, v):
    t = _array(t, "time")
    v = _array(v, "waveform")
    if len(t) != len(v):
        raise MeasureError(f"time has {len(t)} points but the waveform has {len(v)}")
    if len(t) < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _window(t, t_start, t_stop):
    t_start = _scalar(t_start, "window start")
    t_stop = _scalar(t_stop, "window stop")
    if not t_start < t_stop:
        raise MeasureError(f"window {t_start:.6e} to {t_stop:.6e} s is empty")
    if t_start < t[0] or t_stop > t[-1]:
        raise MeasureError(
            f"window {t_start:.6e} to {t_stop:.6e} s leaves the waveform ({t[0]:.6e} to {t[-1]:.6e} s)")
    return t_start, t_stop


def _integral(t, v, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return float(np.trapezoid(values, times))


# NGSPICE FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file and return (t, {name: values}).

    Both layouts are read: a time and a value column for each vector, or one time
    column and then the values (set wr_singlescale). A header from set wr_vecnames
    is rejected as a non-numeric row.
    """
    if isinstance(names, str):
        raise MeasureError("names must be a list of vector names, not one string")
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasureError(f"names must be distinct and not empty, got {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from error
    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")

    columns = len(lines[0].split())
    if columns == 2 * len(names):
        paired = True
    elif columns == len(names) + 1:
        paired = False
    else:
        raise MeasureError(
            f"{path}: {columns} columns fit neither {2 * len(names)} (time and value per vector) "
            f"nor {len(names) + 1} (one time column) for {len(names)} names")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise MeasureError(f"{path}:{number}: non-numeric field {field!r}")
        rows.append([float(field) for field in fields])
    data = np.array(rows)
    if len(data) < 2:
        raise MeasureError(f"{path}: a waveform needs at least two rows")

    t = data[:, 0]
    if paired:
        values = data[:, 1::2]
        mismatch = np.flatnonzero(np.any(data[:, 0::2] != t[:, None], axis=1))
        if len(mismatch):
            raise MeasureError(f"{path}:{mismatch[0] + 1}: time columns disagree")
    else:
        values = data[:, 1:]
    backwards = np.flatnonzero(np.diff(t) <= 0)
    if len(backwards):
        raise MeasureError(f"{path}:{backwards[0] + 2}: time is not strictly increasing")
    return t, {name: values[:, index].copy() for index, name in enumerate(names)}


# PATTERNS AND BITS

def prbs7(count, state=0x7F):
    """Return count bits of the x^7 + x^6 + 1 sequence.

    The register holds the last seven bits sent with the oldest in bit 6, and each
    new bit is bit 6 XOR bit 5, so state=0x7F means seven ones were sent before.
    """
    count = _count(count, "count", 0)
    state = _count(state, "state", 1)
    if state > 0x7F:
        raise MeasureError(f"state must fit in 7 bits, got {state:#x}")

    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def compare_bits(sent, received, max_lag):
    """Compare received[k] with sent[k - lag] at the lag with the fewest errors.

    Returns (errors, compared, lag). Ties go to the smallest lag. The pattern sent
    must hold both values, because a constant pattern cannot show a stuck slicer.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_lag = _count(max_lag, "max_lag", 0)

    best = None
    for lag in range(max_lag + 1):
        compared = max(0, min(len(received), len(sent) + lag) - lag)
        errors = int(np.count_nonzero(received[lag:lag + compared] != sent[:compared]))
        if best is None or errors < best[0]:
            best = (errors, compared, lag)

    errors, compared, lag = best
    if compared < 16:
        raise MeasureError(f"only {compared} bits compared at lag {lag}, at least 16 are needed")
    if np.all(sent[:compared] == sent[0]):
        raise MeasureError(f"the {compared} bits sent at lag {lag} are all {sent[0]}")
    return best


# WAVEFORMS

def sample(t, v, times):
    """Interpolate v linearly at times, which must lie inside t."""
    t, v = _waveform(t, v)
    times = _array(times, "sample times", any_shape=True)
    outside = (times < t[0]) | (times > t[-1])
    if np.any(outside):
        raise MeasureError(
            f"sample time {times[outside].flat[0]:.6e} s is outside the waveform ({t[0]:.6e} to {t[-1]:.6e} s)")
    values = np.interp(times, t, v)
    return float(values) if values.ndim == 0 else values


def crossings(t, v, level, edge):
    """Return the interpolated times where v crosses level on the given edge.

    A sample exactly at level counts as above it, so a waveform passing through a
    sample on the level gives one crossing, not two.
    """
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")
    t, v = _waveform(t, v)
    level = _scalar(level, "level")

    high = v >= level
    change = np.flatnonzero(high[1:] != high[:-1])
    if edge == "rise":
        change = change[high[change + 1]]
    elif edge == "fall":
        change = change[~high[change + 1]]
    before, after = v[change], v[change + 1]
    return t[change] + (level - before) / (after - before) * (t[change + 1] - t[change])


def within(times, windows):
    """The times that fall in any of the (start, stop) windows, each window holding its start."""
    times = _array(times, "times", any_shape=True).ravel()
    windows = [(_scalar(start, "window start"), _scalar(stop, "window stop")) for start, stop in windows]
    if not windows or any(stop <= start for start, stop in windows):
        raise MeasureError(f"windows must be a list of (start, stop) with stop after start, got {windows}")
    return times[np.any([(times >= start) & (times < stop) for start, stop in windows], axis=0)]


# EYE

def eye_height(values, bits):
    """Return the lowest 1-bit sample less the highest 0-bit sample (negative when closed)."""
    values = _array(values, "eye samples")
    bits = _bits(bits, "bits")
    if len(values) != len(bits):
        raise MeasureError(f"{len(values)} samples but {len(bits)} bits")
    ones = values[bits == 1]
    zeros = values[bits == 0]
    if not len(ones) or not len(zeros):
        raise MeasureError(f"{len(ones)} ones and {len(zeros)} zeros, an eye needs both")
    return float(ones.min() - zeros.max())


def eye_width(t, v, vref, sample_times, bits, ui, step):
    """Return the open width in UI around the sampling instants, or 0.0 when closed there.

    Offsets from -ui to +ui in steps of step are scanned. The width is the distance
    between the outermost open offsets of the run containing offset 0, so it errs
    low by less than two steps.
    """
    t, v = _waveform(t, v)
    vref = _scalar(vref, "vref")
    ui = _positive(ui, "ui")
    step = _positive(step, "step")
    if step > ui:
        raise MeasureError(f"step {step:.3e} s is larger than the UI {ui:.3e} s")
    sample_times = _array(sample_times, "sample times")
    bits = _bits(bits, "bits")
    if len(sample_times) != len(bits):
        raise MeasureError(f"{len(sample_times)} sample times but {len(bits)} bits")
    ones = bits == 1
    if ones.all() or not ones.any():
        raise MeasureError(f"{np.count_nonzero(ones)} ones in {len(bits)} bits, an eye needs both values")

    # Offsets are whole multiples of step so that offset 0 lies on the grid. The small
    # factor keeps the outermost step when ui / step comes out just below a whole number.
    reach = int(np.floor(ui / step * (1 + 1e-9)))
    offsets = step * np.arange(-reach, reach + 1)
    levels = sample(t, v, sample_times[None, :] + offsets[:, None])
    open_at = np.where(ones, levels > vref, levels < vref).all(axis=1)
    if not open_at[reach]:
        return 0.0

    first = last = reach
    while first > 0 and open_at[first - 1]:
        first -= 1
    while last < 2 * reach and open_at[last + 1]:
        last += 1
    return float((offsets[last] - offsets[first]) / ui)


# EYE ABOUT ITS CENTRE

def circular_mean(times, period):
    """Mean position of times modulo period."""
    times = _array(times, "times", any_shape=True).ravel()
    period = _positive(period, "period")
    if not len(times):
        raise MeasureError("no times to average")
    mean = np.mean(np.exp(2j * np.pi * times / period))
    # times spread evenly over the period have no mean position
    if abs(mean) < 0.5:
        raise MeasureError(f"times spread over the period (mean vector length {abs(mean):.2f})")
    return float((np.angle(mean) / (2 * np.pi) * period) % period)


def eye_centre(t, v, vref, t_start, t_stop, ui):
    """Phase of the eye centre modulo ui, half a UI from the mean crossing of vref in the window."""
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    t_start, t_stop = _window(t, t_start, t_stop)
    inside = (t >= t_start) & (t <= t_stop)
    found = crossings(t[inside], v[inside], vref, "both")
    if len(found) < 8:
        raise MeasureError(f"{len(found)} crossings of {vref} V in the window, too few to find the eye centre")
    return (circular_mean(found, ui) + ui / 2) % ui


def centre_times(instants, phase, ui):
    """The eye centre nearest each instant, the centres lying at phase modulo ui."""
    instants = _array(instants, "sampling instants")
    phase = _scalar(phase, "centre phase")
    ui = _positive(ui, "ui")
    if not len(instants):
        raise MeasureError("no sampling instants")
    return instants - ((instants - phase + ui / 2) % ui - ui / 2)


def eye_profile(t, v, centres, bits, offsets):
    """Eye height at each offset from the bits' eye centres: the lowest 1 less the highest 0."""
    offsets = _array(offsets, "offsets")
    centres = _array(centres, "eye centres")
    if not len(offsets):
        raise MeasureError("no offsets")
    return np.array([eye_height(sample(t, v, centres + offset), bits) for offset in offsets])


def sampling_offsets(t, v, vref, instants, slots, ui, positions):
    """Offset of each UI's mean sampling instant from the centre of that UI's own eye, in slot order.

    slots[k] is the UI of the clock period (0 to positions - 1) that instants[k] samples. A UI's eye
    runs from the mean vref crossing within a UI before its mean instant to the mean crossing within
    a UI after it. A late instant gives a positive offset.
    """
    t, v = _waveform(t, v)
    vref = _scalar(vref, "vref")
    ui = _positive(ui, "ui")
    positions = _count(positions, "positions", 1)
    instants = _array(instants, "sampling instants")
    slots = np.asarray(slots)
    if slots.shape != instants.shape or slots.dtype.kind not in "iu":
        raise MeasureError(f"slots must be whole numbers, one for each of the {len(instants)} instants")
    if np.any((slots < 0) | (slots >= positions)):
        raise MeasureError(f"slots must lie in 0 to {positions - 1}")
    period = positions * ui
    inside = (t >= instants.min() - ui) & (t <= instants.max() + ui)
    found = crossings(t[inside], v[inside], vref, "both")

    offsets = []
    for slot in range(positions):
        own = instants[slots == slot]
        if len(own) < 2:
            raise MeasureError(f"UI {slot} of the period holds {len(own)} sampling instants")
        folded = (own - own[0] + period / 2) % period - period / 2
        if np.ptp(folded) > ui / 2:
            raise MeasureError(f"the instants of UI {slot} spread over {np.ptp(folded):.3e} s, more than half a UI")
        relative = (found - own[0] - folded.mean() + period / 2) % period - period / 2
        before = relative[(relative > -ui) & (relative < 0)]
        after = relative[(relative > 0) & (relative < ui)]
        if not len(before) or not len(after):
            raise MeasureError(f"UI {slot} has no crossing of {vref} V on one side of its instants")
        offsets.append(float(-(before.mean() + after.mean()) / 2))
    return offsets


# CLOCK TIMING

def duty_cycles(t, v, level, t_start, t_stop):
    """Return the duty in percent of every full period between rising crossings in the window."""
    t, v = _waveform(t, v)
    t_start, t_stop = _window(t, t_start, t_stop)
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")

    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    if len(rises) < 2:
        raise MeasureError(
            f"{len(rises)} rising crossings of {level} between {t_start:.6e} and {t_stop:.6e} s, "
            "so no full period")

    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls >= start) & (falls < stop)]
        duties.append(100.0 * float(fall[0] - start) / float(stop - start))
    return duties


def edge_spacings(edge_times, period, positions):
    """Return the mean spacing in seconds from each slot to the next.

    Edges fold into positions slots per period counted from the first edge, so
    slot 0 is the slot of edge_times[0]. A slot whose edges spread over more than
    a quarter slot did not fold cleanly (a wrong period or a stray edge) and raises.
    """
    edges = _array(edge_times, "edge times")
    period = _positive(period, "period")
    positions = _count(positions, "positions", 1)
    if not len(edges):
        raise MeasureError("no edge times")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times are not strictly increasing")

    slot_time = period / positions
    index = np.rint((edges - edges[0]) / slot_time).astype(int)
    offsets = edges - edges[0] - index * slot_time
    slots = index % positions

    means = []
    for slot in range(positions):
        member = offsets[slots == slot]
        if not len(member):
            raise MeasureError(f"slot {slot} of {positions} holds no edge")
        if member.max() - member.min() > slot_time / 4:
            raise MeasureError(
                f"edges of slot {slot} spread over {member.max() - member.min():.3e} s, "
                f"more than a quarter of the {slot_time:.3e} s slot")
        means.append(float(member.mean()))
    return [slot_time + means[(slot + 1) % positions] - means[slot] for slot in range(positions)]


# AVERAGES

def frame_average(t, v, t_start, frame, count):
    """Return the mean of v over count whole frames from t_start."""
    t, v = _waveform(t, v)
    frame = _positive(frame, "frame")
    count = _count(count, "count", 1)
    t_start, t_stop = _window(t, t_start, _scalar(t_start, "window start") + count * frame)
    return _integral(t, v, t_start, t_stop) / (t_stop - t_start)


def energy_per_bit_pj(t, power, t_start, t_stop, bits):
    """Return the energy drawn over the window per bit, in pJ.

    Power must be counted positive when drawn from the supply. A total that is zero
    or negative raises, because it means a sign or vector slip and would pass any
    upper limit.
    """
    bits = _count(bits, "bits", 1)
    t, power = _waveform(t, power)
    t_start, t_stop = _window(t, t_start, t_stop)
    energy = _integral(t, power, t_start, t_stop)
    if energy <= 0:
        raise MeasureError(f"energy over the window is {energy:.3e} J, not a positive draw")
    return energy / bits * 1e12


# DRIVER IMPEDANCE

def driver_resistances(vddq, forced, pullup_current, pulldown_current):
    """Return the pull-up and pull-down resistance in ohms of a driver whose pad is forced to a level.

    The currents are those ngspice gives for the forcing source: positive where the pull-up
    pushes current into the pad, negative where the pull-down draws it out. A current of the
    other sign means the wrong leg is on, or the source is the wrong way round, and raises.
    """
    vddq = _positive(vddq, "VDDQ")
    forced = _scalar(forced, "forced level")
    if not 0 < forced < vddq:
        raise MeasureError(f"the pad is forced to {forced} V, outside 0 to VDDQ ({vddq} V)")
    pushed = _scalar(pullup_current, "pull-up current")
    drawn = -_scalar(pulldown_current, "pull-down current")
    if pushed <= 0 or drawn <= 0:
        raise MeasureError(f"the pull-up pushes {pushed:.4g} A into the pad and the pull-down draws "
                           f"{drawn:.4g} A out of it, both must be positive")
    return (vddq - forced) / pushed, forced / drawn


# WORST CASE

def worst_deviation(values, target):
    """Return the value farthest from target, with its sign (the first one on a tie)."""
    values = _array(values, "values")
    target = _scalar(target, "target")
    if not len(values):
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values - target))])
