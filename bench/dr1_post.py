#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, compare_bits, crossings, prbs7, read_wrdata, sample  # noqa: E402

UI = 62.5e-12
PERIOD = 4 * UI
BITS_SENT = 104          # the deck's sources hold the first 13 words of prbs7()
MAX_LAG = 16
PHASES = ["ck0", "ck90", "ck180", "ck270"]
RETIMING_PHASE = [3, 3, 1, 1]   # streams 0 and 1 on ck270, 2 and 3 on ck90
NAMES = PHASES + ["ck2g", "s0", "s1", "s2", "s3", "r0", "r1", "r2", "r3", "main", "post",
                  "ick0", "ick90", "ick180", "ick270", "vdd"]


def last_before(edges, time):
    before = edges[edges <= time]
    return before[-1] if len(before) else None


def first_after(edges, time):
    after = edges[edges > time]
    return after[0] if len(after) else None


def setup_hold(changes, captures):
    """Smallest time from a change to the capturing edge, and from the edge to the next change."""
    setups, holds = [], []
    for edge in captures:
        before = last_before(changes, edge)
        after = first_after(changes, edge)
        if before is not None:
            setups.append(edge - before)
        if after is not None:
            holds.append(after - edge)
    if not setups or not holds:
        raise MeasureError("no stream change on one side of the retiming edges")
    return min(setups), min(holds)


def window(changes, opens, frees):
    """Smallest distance of a change from the read UIs, negative for a change inside them.

    A stream is read from the rise that opens its main UI (opens) to the rise that
    ends its post-cursor UI (frees), and may change only between a free and the next open.
    """
    distances = []
    for change in changes:
        opened = last_before(opens, change)
        freed = last_before(frees, change)
        if opened is None or freed is None:
            continue
        if opened > freed:
            next_free = first_after(frees, change)
            if next_free is None:
                continue
            distances.append(-min(change - opened, next_free - change))
        else:
            next_open = first_after(opens, change)
            if next_open is None:
                continue
            distances.append(min(change - freed, next_open - change))
    if not distances:
        raise MeasureError("no change of the retimed stream inside the analysis window")
    return min(distances)


def trigger_delays(edges, boundaries, spread=8e-12):
    """Delay of each output edge from the clock rise that launched it.

    The delay can exceed the shortest UI, so the launching rise is not always the last
    one. Every edge offers its delays from the last three rises, and the delay shared by
    the most edges (within spread) picks one for each edge.
    """
    candidates = []
    for edge in edges:
        before = boundaries[boundaries <= edge][-3:]
        candidates.append(edge - before)
    if not candidates:
        return np.array([])
    scan = np.arange(0.0, 3 * UI, 0.25e-12)
    counts = [sum(bool(np.any(np.abs(c - delay) <= spread)) for c in candidates) for delay in scan]
    delay = scan[int(np.argmax(counts))]
    return np.array([c[np.argmin(np.abs(c - delay))] for c in candidates])


def sample_bits(t, v, level, boundaries):
    """Sample v in the middle of each UI, shifted by the median delay from its launching rise.

    An output that never toggles is sampled with no shift, so that it is counted as errors.
    """
    edges = crossings(t, v, level, "both")
    edges = edges[(edges > boundaries[2]) & (edges < boundaries[-1])]
    delays = trigger_delays(edges, boundaries)
    delay = float(np.median(delays)) if len(delays) else 0.0
    centres = (boundaries[:-1] + boundaries[1:]) / 2 + delay
    centres = centres[centres < t[-1]]
    return (np.asarray(sample(t, v, centres)) > level).astype(int)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    t, wave = read_wrdata(folder / "dr1_serializer.txt", NAMES)
    vdd = float(np.median(wave["vdd"]))
    level = vdd / 2
    figures = {}
    failures = []

    # CLOCK EDGES AT THE SERIALIZER PINS
    rises = [crossings(t, wave[p], level, "rise") for p in PHASES]
    ck2g_rises = crossings(t, wave["ck2g"], level, "rise")
    if not len(ck2g_rises):
        raise MeasureError("ck2g never rises")
    start = ck2g_rises[0] + PERIOD
    stop = t[-1] - PERIOD

    # 8:4 OUTPUTS AGAINST THE RETIMING EDGES
    for i in range(4):
        try:
            changes = crossings(t, wave[f"s{i}"], level, "both")
            captures = rises[RETIMING_PHASE[i]]
            captures = captures[(captures > start) & (captures < stop)]
            setup, hold = setup_hold(changes, captures)
            figures[f"dr1_setup_s{i}_ps"] = setup * 1e12
            figures[f"dr1_hold_s{i}_ps"] = hold * 1e12
        except MeasureError as error:
            failures.append(f"stream {i} setup and hold: {error}")

    # RETIMED STREAMS AGAINST THEIR READ UIS
    for i in range(4):
        try:
            changes = crossings(t, wave[f"r{i}"], level, "both")
            changes = changes[(changes > start) & (changes < stop)]
            opens = rises[i]
            frees = rises[(i + 2) % 4]
            figures[f"dr1_window_s{i}_ps"] = window(changes, opens, frees) * 1e12
        except MeasureError as error:
            failures.append(f"stream {i} window: {error}")

    timing = [value for name, value in figures.items() if name.startswith(("dr1_setup", "dr1_hold", "dr1_window"))]
    if len(timing) == 12:
        figures["dr1_margin_min_ps"] = min(timing)
    else:
        failures.append("margin: a stream figure is missing")

    # BITS AT THE 4:1 OUTPUTS
    boundaries = np.sort(np.concatenate([r[r > ck2g_rises[0]] for r in rises]))
    sent = prbs7(BITS_SENT)
    try:
        main_bits = sample_bits(t, wave["main"], level, boundaries)
        errors, compared, lag = compare_bits(sent, main_bits, MAX_LAG)
        figures["dr1_errors"] = errors
        figures["dr1_bits"] = compared
        post_bits = sample_bits(t, wave["post"], level, boundaries)
        errors_post, compared_post, _ = compare_bits(sent, post_bits[lag + 1:], 0)
        figures["dr1_errors_post"] = errors_post
        figures["dr1_bits_post"] = compared_post
    except MeasureError as error:
        failures.append(f"bits: {error}")

    # RISE-FALL DELAY DIFFERENCE AT MAIN
    rises_main = crossings(t, wave["main"], level, "rise")
    falls_main = crossings(t, wave["main"], level, "fall")
    edges = np.sort(np.concatenate([rises_main, falls_main]))
    edges = edges[(edges > start) & (edges < stop)]
    rising = np.isin(edges, rises_main)
    delays = trigger_delays(edges, boundaries)
    if rising.any() and (~rising).any():
        figures["dr1_delta_ps"] = (delays[rising].mean() - delays[~rising].mean()) * 1e12
        figures["dr1_main_delay_ps"] = delays.mean() * 1e12
    else:
        failures.append("delta: main does not both rise and fall in the analysis window")

    # 8:4 CHANGE POSITION, UI AFTER CK0
    try:
        changes = np.concatenate([crossings(t, wave[f"s{i}"], level, "both") for i in range(4)])
        changes = changes[(changes > start) & (changes < stop)]
        positions = [(c - last_before(rises[0], c)) / UI for c in changes]
        figures["dr1_mux84_change_ui"] = float(np.median(positions))
    except (MeasureError, TypeError) as error:
        failures.append(f"8:4 change position: {error}")

    # CLOCK PIN LOAD
    # Charge drawn on each rising edge, from 20 ps before its midpoint to 60 ps after.
    for phase, edges in zip(PHASES, rises):
        current = -wave["i" + phase]
        charges = []
        for edge in edges[(edges > start) & (edges < stop)]:
            inside = (t >= edge - 20e-12) & (t <= edge + 60e-12)
            charges.append(np.trapezoid(current[inside], t[inside]))
        if charges:
            figures[f"dr1_clock_load_{phase}_ff"] = float(np.mean(charges)) / vdd * 1e15
        else:
            failures.append(f"{phase} load: no rising edge in the analysis window")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for failure in failures:
        print(f"dr1_post: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        sys.exit(f"dr1_post: {error}")
