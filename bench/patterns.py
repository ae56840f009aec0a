import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from deck import FRAME, PERIOD, RESET_RELEASE, UI, SimulationError, transient  # noqa: E402
from measure import MeasureError  # noqa: E402

# The parameter step's pattern run at 1.5 ps and the judged check run at 1 ps: against 0.5 ps at
# tt_25c (seed 1, trained codes) the four 1100 duties moved by at most 0.09 % and the spacings by
# 0.15 ps at 1.5 ps, and by 0.04 % and 0.07 ps at 1 ps, in 0.68 and 1.0 of the Newton iterations of
# a 1 ps run. A CI run with the check at 1.5 ps put seed 1's duty at ss_105c 0.04 % over its row.
PATTERN_MAX_STEP = 1.5e-12
CHECK_MAX_STEP = 1e-12
PATTERN_TAIL = 1.75          # frames after the last one sent: the latency (about 1.3) and half a UI

# Pre-coded calibration frames, UI order (bit 0 first)
ZERO = "00000000"
ONES = "11111111"
FULL = "11111100"
EARLY = "00001100"
LATE = "00000011"
PAIR = "11001100"
SINGLE = "01000100"


def rotate(pattern, shift):
    return pattern[-shift:] + pattern[:-shift] if shift else pattern


PATTERNS = ([ZERO, ONES, FULL, EARLY, LATE]
            + [rotate(PAIR, k) for k in range(4)] + [rotate(SINGLE, k) for k in range(4)])
# the frames of the pad's crossings: both levels and the four 1100 alignments
CHECK_PATTERNS = [ZERO, ONES] + [rotate(PAIR, k) for k in range(4)]
# bits of the frame before a read frame that must equal the pattern's own last bits
HISTORY = 2


# PATTERN RUNS

def clock_up(corner, codes):
    # the divider's first CK2G comes about 0.3 ns after reset at every corner
    stop = RESET_RELEASE + 0.9 * FRAME
    t, wave = transient(corner, "clock_up", ["tx"], codes, [[0] * 8] * 2, RESET_RELEASE, stop, ["v(ck2g)"])
    rises = measure.crossings(t, wave["v(ck2g)"], corner.vdd / 2, "rise")
    rises = rises[rises > RESET_RELEASE]
    if not len(rises):
        raise SimulationError("the divider gave no CK2G after reset")
    return rises[0]


def check_launch(t, ck2g, launch, corner):
    rises = measure.crossings(t, ck2g, corner.vdd / 2, "rise")
    rises = rises[rises > RESET_RELEASE]
    if len(rises) < 2 or abs(np.diff(rises).mean() - FRAME) > 0.05 * FRAME:
        raise SimulationError("CK2G is not a clean 2 GHz clock")
    offsets = (launch - rises) % FRAME
    if np.any(np.abs(offsets - FRAME / 4) > FRAME / 8):
        raise SimulationError("the bench data no longer follow CK2G by a quarter period")


def frame_sequence(patterns):
    """The frames sent for a pattern run, and the index of the frame in which each pattern is read.

    A frame is read from half a UI before it to half a UI before its end. A pattern is sent once
    where the frame before ends in the same HISTORY bits as the pattern itself, because the read
    frame then has exactly the edges and the recent past of the pattern repeated, and twice
    otherwise. Two 00000000 frames lead, then the patterns that end like them, then 11111111 and
    those that end like it, then the rest grouped by their ending.
    """
    if patterns[:2] != [ZERO, ONES]:
        raise SimulationError("a pattern run starts with 00000000 and 11111111 to find its latency")
    endings = [ZERO[-HISTORY:], ONES[-HISTORY:]]
    for pattern in patterns[2:]:
        if pattern[-HISTORY:] not in endings:
            endings.append(pattern[-HISTORY:])
    frames, read = [ZERO, ZERO], {ZERO: 1}
    for ending in endings:
        for pattern in [p for p in patterns[1:] if p[-HISTORY:] == ending]:
            if frames[-1][-HISTORY:] != ending:
                frames.append(pattern)
            frames.append(pattern)
            read[pattern] = len(frames) - 1
    return frames, read


def first_one(frames):
    """UI index of the first 1 sent, which follows at least two frames of 0."""
    bits = "".join(frames)
    return bits.index("1")


def pattern_run(corner, codes, name, first_ck2g, patterns, parts, max_step=PATTERN_MAX_STEP, extra_records=()):
    """Pre-coded frames into the pads' own terminations; returns each pattern's window.

    The channel is left out because its skin-effect branches (L/R up to 5 ns) would not settle within
    a frame, while the product's monitor averages over 0.25 us, after they have settled.
    """
    frames, read = frame_sequence(patterns)
    words = [[int(bit) for bit in frame] for frame in frames]
    # The frames start a quarter period after the first CK2G, a frame earlier than a PRBS run's
    # words: the two 00000000 frames that lead take the serializer's first cycles, and against the
    # launch a frame later the check run's duties and spacings moved by less than 0.002 % and
    # 0.001 ps at tt_25c in 0.93 of the Newton iterations.
    launch = first_ck2g + FRAME / 4
    stop = launch + (len(words) + PATTERN_TAIL) * FRAME
    records = ["v(dq_pad)", "v(ck2g)"] + (["v(dqs_pad)"] if "strobe" in parts else [])
    records += [record for record in extra_records if record not in records]
    t, wave = transient(corner, name, parts, codes, words, launch, stop, records, channels=False,
                        max_step=max_step)
    check_launch(t, wave["v(ck2g)"], launch, corner)

    # the first 1 after the 0 frames gives the latency
    pad = wave["v(dq_pad)"]
    middle = (pad.max() + pad.min()) / 2
    first_rise = launch + first_one(frames) * UI
    rises = measure.crossings(t, pad, middle, "rise")
    rises = rises[rises > first_rise]
    if not len(rises):
        raise SimulationError(f"{name}: the pad never rose after the 00000000 frames")
    latency = rises[0] - first_rise
    # Each window is one frame long and starts half a UI before its frame, so both its ends fall in
    # the middle of a bit and no edge of the next frame is cut.
    windows = {pattern: launch + index * FRAME + latency - UI / 2 for pattern, index in read.items()}
    if max(windows.values()) + FRAME > t[-1]:
        raise SimulationError(f"{name}: the run stops before its last frame is read (latency "
                              f"{1e12 * latency:.0f} ps)")
    return t, wave, windows, latency


def crossing_level(near):
    """Halfway between the pad's 11111111 and 00000000 frame averages, where its edges are timed."""
    return (near[ONES] + near[ZERO]) / 2


def pair_frames(windows):
    """(start, stop) of the four 1100 frames' windows, in alignment order."""
    return [(windows[rotate(PAIR, k)], windows[rotate(PAIR, k)] + FRAME) for k in range(4)]


def frame_figures(t, wave, windows):
    near = {p: measure.frame_average(t, wave["v(dq_pad)"], start, FRAME, 1) for p, start in windows.items()}
    figures = {"near": near}
    if set(PATTERNS) <= set(windows):
        # Differences of frame averages through the same path, so offsets cancel.
        gain = (near[FULL] - near[EARLY]) / PERIOD
        if gain <= 0:
            raise MeasureError("the 11111100 frame averages no higher than 00001100")
        figures["spacings"] = [(near[rotate(PAIR, k)] - near[rotate(SINGLE, k)]) / (2 * gain) for k in range(4)]
        early = (near[EARLY] - near[ZERO]) / gain
        late = (near[LATE] - near[ZERO]) / gain
        figures["delta"] = (early + late - PERIOD) / 2
    return figures


def pad_timing(t, wave, windows, frames):
    pad = wave["v(dq_pad)"]
    middle = crossing_level(frames["near"])
    every_rise = measure.crossings(t, pad, middle, "rise")
    duties, positions = [], []
    for k in range(4):
        start = windows[rotate(PAIR, k)]
        stop = start + FRAME - 5e-12
        duties.append(float(np.mean(measure.duty_cycles(t, pad, middle, start, stop))))
        rises = measure.within(every_rise, [(start, stop)])
        if not len(rises):
            raise MeasureError(f"no rising edge in the alignment {k} frame")
        angle = 2 * np.pi * rises / PERIOD
        positions.append(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * PERIOD)
    spacings = [(positions[(k + 1) % 4] - positions[k]) % PERIOD for k in range(4)]
    return duties, spacings
