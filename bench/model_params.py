#!/usr/bin/env python3
import os
import re
import resource
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import noise  # noqa: E402
import patterns  # noqa: E402
from deck import (  # noqa: E402
    CLOCK_ERRORS,
    FIGURE,
    LANE_SEED,
    ROOT,
    UI,
    Codes,
    Corner,
    SimulationError,
    dq_channel,
    local_loads,
    ngspice,
)
from measure import MeasureError  # noqa: E402
from patterns import CHECK_PATTERNS, ZERO  # noqa: E402

WORKERS = 3
ZQ_SEED_OFFSET = 1000
PER_UI = 16
STEP_SAMPLES = 128 * PER_UI    # one PRBS7 period
# The DQ step's skin-effect tail (about 5.3 ns) is 1.2 % short of DC after the table's 8 ns. The
# table is not lengthened, because the model's time a bit grows with it (2.5 times at 24 ns); the
# part of the tail beyond it is folded into its last 4 ns as a ramp to the DC level instead. That
# keeps the sum of the cursors, so the worst-case ISI and the levels after long runs are right.
FOLD_SAMPLES = 64 * PER_UI
STEP_SETTLED = 1e-3            # the DQ step's shortfall from DC at the run's 24 ns, of the whole step
OPEN_OHM = 1e9
DAC_BITS = 9
DRIVER_FORCE = 0.75            # share of VDDQ at the pad for the driver table
EDGE_SHARE = 0.6               # 20 to 80 % of a linear ramp
# The strobe's far end settles its mean level within about 20 ns (the ladder's skin-effect branches).
STROBE_SETTLED = (20e-9, 24e-9)
# Filter fit: from 3 ns after the frames start, when the switch's and comparator input's fast pole
# has died out, over 60 ns, five times the slow time constant.
FILTER_START = 1e-9            # the monitor deck's first frame
FILTER_FIT = (FILTER_START + 3e-9, FILTER_START + 63e-9)
TX_PARTS = ["driver", "tx", "strobe", "tap"]
# The dram_rx and slicer_fall decks share a mismatch draw, so their receivers' rising-edge delays
# agree to within this.
SAME_RECEIVER = 0.05e-12
TRIP_TOLERANCE = 5e-3          # a stage's output from its trip level in its noise deck, V
RECEIVER_SETTLED = 0.6e-9      # the dram_rx deck's reference run, once its coupling has settled
SHORT_SEARCHES = {".options gminsteps=10 noopiter", ".options gminsteps=0"}
# Seed 14's strobe stage deck at tt_25c and its supply deck at ff_0c found no operating point either
# way (a singular matrix at floating inner nodes), and converged with 1 Gohm from every node to
# ground. The shunt moves the stage spectra by under 0.05 % and the supply sensitivity by 0.06 %
# on decks that converge without it.
SHUNT = ".options rshunt=1e9"
SUPPLY_STEP_HALF_PERIOD_PS = 515  # the supply_steps deck's bench phase, rising to falling crossing
NOISE_SPECTRA = ["noise_slicer_rise.txt", "noise_slicer_fall.txt", "noise_termination.txt", "noise_vref.txt"]


# PARAMETER NAMES

def indexed(prefix, count, digits=None):
    return [f"{prefix}{k:0{digits}d}" if digits else f"{prefix}{k}" for k in range(count)]


PARAMETER_NAMES = (
    ["vdd_v", "vddq_v", "ui_ps"]
    + indexed("clock_skew_ps_", 4) + indexed("clock_duty_pct_", 4)
    + indexed("tx_rise_offset_ps_b", 4) + indexed("tx_delta_ps_b", 4)
    + ["edge_rise_ps", "edge_fall_ps"]
    + indexed("dcdl_delay_ps_c", 64, 2) + indexed("dcdl4_delay_ps_c", 128, 3) + indexed("dcc_skew_ps_c", 16, 2)
    + indexed("drv_pu_ohm_c", 64, 2) + indexed("drv_pd_ohm_c", 64, 2)
    + indexed("zq_rep_pu_ohm_c", 64, 2) + indexed("zq_rep_pd_ohm_c", 64, 2)
    + ["rzq_ohm", "term_ohm", "mon_path_ohm_high", "mon_path_ohm_low", "mon_tau1_ns", "mon_tau2_ns",
       "cmp_offset_mv", "dac_low_v", "dac_lsb_mv"]
    + indexed("dac_bit_error_lsb_b", DAC_BITS)
    + indexed("dq_step_t", STEP_SAMPLES, 4) + indexed("xtalk_step_t", STEP_SAMPLES, 4)
    + indexed("rail_step_mv_t", STEP_SAMPLES, 4)
    + ["strobe_pad_delay_ps", "strobe_delay_ps", "strobe_delta_ps", "slicer_offset_mv_rise",
       "slicer_offset_mv_fall", "slicer_aperture_ps", "vref_v"]
)
# Read by the link budget: every noise_*_mv and jitter_*_ps line is one independent rms term.
NOISE_NAMES = (
    ["noise_slicer_mv", "noise_termination_mv", "noise_vref_mv"]
    + [f"jitter_{path}_ps" for path in noise.PATHS] + ["jitter_supply_ps", "supply_noise_rms_mv"]
    + [f"supply_sensitivity_ps_per_mv_{path}" for path in noise.SUPPLY_PATHS]
)


# DECK RUNS

def log_figures(text):
    """Every name = number line of an ngspice log, each name with all its values in order."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def single(figures, name, deck):
    values = figures.get(name, [])
    if len(values) != 1:
        raise SimulationError(f"{deck} deck printed {name} {len(values)} times, not once")
    return values[0]


def code_table(figures, prefix, codes, deck):
    """Values of prefix_cN for every code in codes, in code order; nothing missing, twice or extra."""
    pattern = re.compile(rf"^{re.escape(prefix)}_c(\d+)$")
    found = {}
    for name, values in figures.items():
        match = pattern.match(name)
        if not match:
            continue
        code = int(match.group(1))
        if code in found or len(values) != 1:
            raise SimulationError(f"{deck} deck printed code {code} of {prefix} more than once")
        found[code] = values[0]
    codes = list(codes)
    if sorted(found) != codes:
        missing = sorted(set(codes) - set(found))
        extra = sorted(set(found) - set(codes))
        raise SimulationError(f"{deck} deck's {prefix} table lacks codes {missing} or has extra codes {extra}")
    return np.array([found[code] for code in codes])


class Run:
    def __init__(self, figures, folder, cpu):
        self.figures = figures
        self.folder = folder
        self.cpu = cpu


def run_deck(corner, folder, block, seed, params=(), outputs=()):
    """bench/blocks/BLOCK.sp at the corner under one seed, in its own run folder."""
    source = (ROOT / "bench" / "blocks" / f"{block}.sp").read_text().splitlines()
    settings = "".join(f".param {name}={value:.9g}\n" for name, value in params)
    deck = corner.head(source[0], seed) + settings + "\n".join(source[1:]) + "\n"
    run_folder = folder / block
    text, cpu = run_relaxed(run_folder, deck, outputs)
    return Run(log_figures(text), run_folder, cpu)


def run_relaxed(run_folder, deck, outputs=(), wires=True):
    """One ngspice run. A deck that cuts its operating point's search short (SHORT_SEARCHES) and
    fails runs once more with ngspice's own search, which is slower and has converged where the
    short one did not, and then once more with a shunt on every node (SHUNT). Any other deck that
    stops on a time step too small runs once more with the shunt."""
    try:
        return ngspice(run_folder, deck, outputs, wires)
    except SimulationError as failure:
        lines = deck.splitlines()
        if not any(line.strip() in SHORT_SEARCHES for line in lines):
            # The monitor deck at ff_0c and wire=2 stopped on a time step too small at a comparator
            # decision and ran through with the shunt.
            if "timestep too small" not in str(failure).lower():
                raise
            print(f"# {run_folder.name}: {failure}; once more with {SHUNT}", flush=True)
            return ngspice(run_folder, "\n".join(lines[:1] + [SHUNT] + lines[1:]) + "\n", outputs, wires)
        print(f"# {run_folder.name}: {failure}; once more with ngspice's own operating-point search", flush=True)
        lines = [line for line in lines if line.strip() not in SHORT_SEARCHES]
    try:
        return ngspice(run_folder, "\n".join(lines) + "\n", outputs, wires)
    except SimulationError as failure:
        print(f"# {run_folder.name}: {failure}; once more with {SHUNT}", flush=True)
        return ngspice(run_folder, "\n".join(lines[:1] + [SHUNT] + lines[1:]) + "\n", outputs, wires)


class SeededCorner:
    """The corner as deck.py's transient runs see it, drawing this seed and running in this folder.

    deck.transient always asks for LANE_SEED, so head() puts the generator's seed in its place.
    """

    def __init__(self, corner, seed, folder):
        self.corner = corner
        self.seed = seed
        self.name, self.vdd, self.vddq = corner.name, corner.vdd, corner.vddq
        self.netlist = corner.netlist
        self.folder = folder

    def head(self, title, seed):
        return self.corner.head(title, self.seed)


class Job:
    def __init__(self, name, work, needs=()):
        self.name = name
        self.work = work
        self.needs = needs


def run_jobs(jobs, workers=WORKERS):
    """Jobs in list order as their needs finish, each one ngspice run, at most `workers` at once."""
    results, waiting, running = {}, list(jobs), {}
    with ThreadPoolExecutor(workers) as pool:
        try:
            while waiting or running:
                for job in list(waiting):
                    if len(running) < workers and all(need in results for need in job.needs):
                        running[pool.submit(job.work, results)] = job
                        waiting.remove(job)
                if not running:
                    raise SimulationError(f"jobs wait on needs no job gives: {[job.name for job in waiting]}")
                finished, _ = wait(running, return_when=FIRST_COMPLETED)
                for future in finished:
                    results[running.pop(future).name] = future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    return results


# MEASUREMENTS

def resistance_table(currents, drop, sign, what):
    """Ohms for codes 0..N from the currents of codes 1..N at a fixed drop; code 0 is open.

    sign is +1 where the array pushes current into the forcing source and -1 where it draws it out.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or not np.all(np.isfinite(currents)):
        raise MeasureError(f"{what}: currents are not a list of numbers")
    flowing = sign * currents
    if np.any(flowing <= 0):
        code = int(np.argmax(flowing <= 0)) + 1
        raise MeasureError(f"{what}: code {code} carries {currents[code - 1]:.3g} A, the wrong way or none")
    return np.concatenate(([OPEN_OHM], drop / flowing))


def dac_transfer(levels):
    """Level at code 0, mean step and each bit's weight error in LSB from the R-2R's 2^N levels.

    The weights are the least-squares fit of level(code) - level(0) on the code's bits, so the model's
    sum of weights is the best straight-line reading of every code.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (2 ** DAC_BITS,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"the R-2R needs {2 ** DAC_BITS} finite levels, got shape {levels.shape}")
    lsb = (levels[-1] - levels[0]) / (2 ** DAC_BITS - 1)
    if lsb <= 0:
        raise MeasureError(f"the R-2R falls or stands still over its codes ({lsb:.3g} V a step)")
    codes = np.arange(2 ** DAC_BITS)
    bits = ((codes[:, None] >> np.arange(DAC_BITS)) & 1).astype(float)
    weights, *_ = np.linalg.lstsq(bits, levels - levels[0], rcond=None)
    return levels[0], lsb, weights / lsb - 2.0 ** np.arange(DAC_BITS)


def two_pole_fit(t, v, start, stop):
    """The two time constants, slower first, of a settling that is a constant plus two exponentials.

    Uniform samples obey y[n+2] = a*y[n+1] + b*y[n] + c, whose roots are exp(-step/tau).
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasureError("the settling is not two equal lists of finite numbers")
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    if len(t) < 8:
        raise MeasureError(f"{len(t)} samples of the settling between {start:.3g} and {stop:.3g} s")
    step = np.diff(t)
    if not np.allclose(step, step[0], rtol=1e-6, atol=0) or step[0] <= 0:
        raise MeasureError("the settling is not sampled at one fixed step")
    rows = np.column_stack([v[1:-1], v[:-2], np.ones(len(v) - 2)])
    (a, b, _), *_ = np.linalg.lstsq(rows, v[2:], rcond=None)
    roots = np.roots([1.0, -a, -b])
    if np.any(np.abs(roots.imag) > 1e-9) or np.any(roots.real <= 0) or np.any(roots.real >= 1):
        raise MeasureError(f"the settling is not two real decaying exponentials (roots {roots})")
    taus = sorted((-step[0] / np.log(roots.real)).tolist(), reverse=True)
    return taus[0], taus[1]


def boundary_offsets(t, v, level, edge, origin, windows, shift=0.0):
    """Mean crossing time on one edge at each UI boundary, from origin + shift + n UI, over the
    crossings inside the (start, stop) windows.

    Boundary k holds the crossings nearest origin + shift + n UI with n = k mod 4; a crossing more
    than a quarter UI from its boundary means a stray edge or a wrong origin.
    """
    crossings = measure.within(measure.crossings(t, v, level, edge), windows)
    if not len(crossings):
        raise MeasureError(f"no {edge} crossing of {level:.4g} V in the windows")
    index = np.rint((crossings - origin - shift) / UI).astype(int)
    offsets = crossings - origin - shift - index * UI
    if np.any(np.abs(offsets) > UI / 4):
        raise MeasureError(f"a {edge} crossing lies {1e12 * np.max(np.abs(offsets)):.1f} ps off its UI boundary")
    return {k: float(offsets[index % 4 == k].mean()) for k in range(4) if np.any(index % 4 == k)}


def centred_offsets(t, v, level, edge, origin, windows, shift):
    """boundary_offsets counted from origin + shift, for an edge whose own delay from there is known
    only to half a UI: the quarter-UI check is made about the crossings' mean phase.

    The strobe's pad edges follow DQ by a path difference that grows with the wire load, so its
    crossings may sit more than a quarter UI from origin + shift while lying close together.
    """
    crossings = measure.within(measure.crossings(t, v, level, edge), windows)
    if not len(crossings):
        raise MeasureError(f"no {edge} crossing of {level:.4g} V in the windows")
    residual = measure.circular_mean(crossings - origin - shift, UI)
    residual = residual - UI if residual > UI / 2 else residual
    offsets = boundary_offsets(t, v, level, edge, origin, windows, shift + residual)
    return {k: value + residual for k, value in offsets.items()}


def tx_timing(rises, falls, skews):
    """Each boundary's rising-edge offset less the mean of the four, less the bench clock's own skew
    against the mean skew, and its falling-minus-rising time."""
    for what, edges in [("rising", rises), ("falling", falls)]:
        if sorted(edges) != [0, 1, 2, 3]:
            raise MeasureError(f"{what} pad edges found at boundaries {sorted(edges)}, not at all four")
    rise = np.array([rises[k] for k in range(4)])
    fall = np.array([falls[k] for k in range(4)])
    skews = np.asarray(skews, dtype=float)
    offsets = rise - rise.mean() - (skews - skews.mean())
    return offsets, fall - rise


def strobe_leads(dq_rises, strobe_rises, strobe_falls, shift):
    """How far the strobe's rising and its falling pad edges follow the DQ pad's rising edge of the
    same boundary, each the mean over its two boundaries.

    The model raises the strobe at the even boundaries and lowers it at the odd ones.
    """
    if sorted(strobe_rises) != [0, 2] or sorted(strobe_falls) != [1, 3]:
        raise MeasureError(f"strobe rises at boundaries {sorted(strobe_rises)} and falls at "
                           f"{sorted(strobe_falls)}, not at 0 and 2 and at 1 and 3")
    missing = sorted(set(range(4)) - set(dq_rises))
    if missing:
        raise MeasureError(f"no DQ rising edge at boundaries {missing}")
    rise = shift + np.mean([strobe_rises[k] - dq_rises[k] for k in (0, 2)])
    fall = shift + np.mean([strobe_falls[k] - dq_rises[k] for k in (1, 3)])
    return float(rise), float(fall)


def step_samples(t, driven, response, edge, count, lead):
    """The response's change from its start, every UI/16 from lead before the driven node's
    mid-level crossing.

    The mid level lies between the driven node's first and last values, so the run must end settled.
    """
    driven = np.asarray(driven, dtype=float)
    crossed = measure.crossings(t, driven, mid_level(driven), edge)
    if not len(crossed):
        raise MeasureError(f"the driven node never crosses its mid level on a {edge} edge")
    grid = crossed[0] - lead + np.arange(count) * UI / PER_UI
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError(f"{count} samples from {1e12 * grid[0]:.1f} ps do not fit in the run")
    return crossed[0], measure.sample(t, response, grid) - measure.sample(t, response, t[0])


def periodic_delay(t, near, far, near_level, far_level, edge, period, window, guess):
    """Steady delay from near to far of one edge of a periodic signal, taken in the window.

    Phases give the delay modulo the period; of those, the one nearest the guess is taken, so the
    guess must be good to well within half a period.
    """
    start, stop = window
    phases = []
    for wave, level in [(near, near_level), (far, far_level)]:
        crossed = measure.crossings(t, wave, level, edge)
        crossed = crossed[(crossed >= start) & (crossed < stop)]
        if len(crossed) < 4:
            raise MeasureError(f"{len(crossed)} {edge} crossings in the window, too few for a steady delay")
        phases.append(measure.circular_mean(crossed, period))
    delay = (phases[1] - phases[0]) % period
    return float(delay + period * np.round((guess - delay) / period))


def mid_level(wave):
    return (wave[0] + wave[-1]) / 2


def first_delay(t, near, far, near_level, far_level, edge):
    """Delay of the first crossing at the far end after the first at the near end."""
    times = []
    for wave, level in [(near, near_level), (far, far_level)]:
        crossed = measure.crossings(t, wave, level, edge)
        if not len(crossed):
            raise MeasureError(f"no {edge} crossing of {level:.4g} V")
        times.append(crossed[0])
    if times[1] <= times[0]:
        raise MeasureError("the far end crosses before the near end")
    return times[1] - times[0]


def strobe_timing(lead_rise, lead_fall, dcdl4_shift, channel_rise, channel_fall, rx_rise, rx_fall, sample_rise,
                  sample_fall):
    """strobe_pad_delay, strobe_delay and strobe_delta in seconds from the parts of each strobe edge.

    Each edge runs from the DQ pad's rising edge of its boundary: the strobe pad's lead, less DCDL4's
    shift from code 0, then the channel, the receiver and the slicer's sampling instant after its
    clock. The pad delay is the mean of both pad edges, strobe_delay the rising edge's whole path and
    strobe_delta the falling edge's less the rising edge's.
    """
    rise = lead_rise - dcdl4_shift + channel_rise + rx_rise + sample_rise
    fall = lead_fall - dcdl4_shift + channel_fall + rx_fall + sample_fall
    return (lead_rise + lead_fall) / 2 - dcdl4_shift, rise, fall - rise


def worst_aperture(rise, fall):
    return max(rise, fall)


def term_ohm():
    """The pads' termination that deck.py's local loads and DQ channel put in, the same in both."""
    values = set()
    for text in [local_loads(False), dq_channel()]:
        match = re.search(r"(?m)^rterm_dq\s+\S+\s+\S+\s+(\S+)\s*$", text)
        if not match:
            raise SimulationError("deck.py's DQ loads hold no rterm_dq")
        values.add(float(match.group(1)))
    if len(values) != 1:
        raise SimulationError(f"deck.py terminates the DQ pad with {sorted(values)} ohm in different runs")
    return values.pop()


# THE PARAMETER FILE

def check_parameters(values):
    names = PARAMETER_NAMES + NOISE_NAMES
    missing = [name for name in names if name not in values]
    extra = sorted(set(values) - set(names))
    if missing or extra:
        raise MeasureError(f"parameters missing {missing[:5]} or not in the contract {extra[:5]}")
    bad = [name for name in names if not np.isfinite(values[name])]
    if bad:
        raise MeasureError(f"parameters that are not finite numbers: {bad[:5]}")


def parameter_text(values, origin, corner_name, seed):
    check_parameters(values)
    lines = [f"# Generated by {origin} at {corner_name}, mismatch seed {seed}; do not edit."]
    lines += [f"{name} = {values[name]:.7g}" for name in PARAMETER_NAMES + NOISE_NAMES]
    return "\n".join(lines) + "\n"


# NOISE AND JITTER

class StageNoise:
    def __init__(self, rms_ps, stages, cpu):
        self.rms_ps = rms_ps
        self.stages = stages
        self.cpu = cpu


def stage_noise(corner, folder, group, seed, weights):
    """A group's stage-noise deck: each set of stages at their own trips, and the rms of each set's
    output noise over the stages' slopes, in ps, summed in quadrature."""
    source = (ROOT / "bench" / "blocks" / f"{group.deck}.sp").read_text().splitlines()
    sets = noise.stage_sets(group.stages)
    outputs = [f"stage_set{number}.txt" for number in range(len(sets))]
    head, body = corner.head(source[0], seed), "\n".join(source[1:])
    run_folder = folder / group.deck
    # The stage decks' top nets are forcing nodes, not routes, and with their wire the pseudo-transient
    # operating point of seed 14's 4:1 deck at ff_0c failed under both biases. Without it each
    # stage's noise is integrated over a slightly wider band.
    try:
        text, cpu = run_relaxed(run_folder, head + noise.stage_deck(body, group.stages, weights), outputs,
                                wires=False)
    except SimulationError as failure:
        print(f"# {run_folder.name}: {failure}; once more with the second bias", flush=True)
        text, cpu = ngspice(run_folder, head + noise.stage_deck(body, group.stages, weights, second=True), outputs,
                            wires=False)
    noise.check_trips(log_figures(text), group.stages, TRIP_TOLERANCE)
    parts = [noise.total_rms(*noise.read_spectrum(run_folder / output)) for output in outputs]
    return StageNoise(noise.quadrature(parts), len(group.stages), cpu)


def noise_terms(corner, results, figures):
    """The noise and jitter terms of the link budget, with the lines that support them."""
    values = {}
    receiver = results["noise_rx"]
    window = single(figures["noise_rx"], "slicer_window_ps", "noise_rx") * 1e-12
    slicers = {side: noise.window_rms(*noise.read_spectrum(receiver.folder / f"noise_slicer_{side}.txt"), window)
               for side in ["rise", "fall"]}
    values["noise_slicer_mv"] = 1e3 * max(slicers.values())
    for term in ["termination", "vref"]:
        values[f"noise_{term}_mv"] = 1e3 * noise.window_rms(
            *noise.read_spectrum(receiver.folder / f"noise_{term}.txt"), window)

    groups = {group.path: results[group.deck].rms_ps for group in noise.GROUPS}
    for path, parts in noise.PATHS.items():
        values[f"jitter_{path}_ps"] = noise.quadrature(groups[part] for part in parts)
    values["jitter_dcdl_ps"] *= np.sqrt(noise.DCDL_PASSES)

    steps = figures["supply_steps"]
    step = single(steps, "supply_step_mv", "supply_steps")
    for path in noise.SUPPLY_PATHS:
        slopes = []
        for edge in ["rise", "fall"]:
            delays = [single(steps, f"delay_{path}_{edge}_ps_{side}", "supply_steps") for side in [1, 2]]
            # a delay outside the bench phase's half period belongs to another edge
            if not all(0 < delay < SUPPLY_STEP_HALF_PERIOD_PS for delay in delays):
                raise MeasureError(f"supply_steps deck: {path} {edge} delays {delays} ps lie outside 0 to "
                                   f"{SUPPLY_STEP_HALF_PERIOD_PS} ps")
            slopes.append(abs(noise.sensitivity(*delays, step)))
        values[f"supply_sensitivity_ps_per_mv_{path}"] = max(slopes)
    values["supply_noise_rms_mv"] = noise.SUPPLY_NOISE_MV
    # The DQ and strobe paths take their supply noise at instants a few hundred ps apart on a rail
    # whose random noise reaches GHz, so the two terms are taken as uncorrelated.
    values["jitter_supply_ps"] = noise.SUPPLY_NOISE_MV * noise.quadrature(
        values[f"supply_sensitivity_ps_per_mv_{path}"] for path in noise.SUPPLY_PATHS)

    where = f"{corner.name}, {receiver.folder.parent.name}"
    print(f"# stage jitter at {where}: " + ", ".join(f"{path} {value:.3f}" for path, value in groups.items())
          + " ps rms, one pass each", flush=True)
    print(f"# noise at {where}: slicers {1e3 * slicers['rise']:.3f} (rise) and {1e3 * slicers['fall']:.3f} "
          f"(fall) mV rms over a {1e12 * window:.2f} ps window", flush=True)
    for name in NOISE_NAMES:
        print(f"# {name} = {values[name]:.4g}", flush=True)
    noise_sum = noise.quadrature(values[name] for name in NOISE_NAMES if re.fullmatch(r"noise_\w+_mv", name))
    jitter_sum = noise.quadrature(values[name] for name in NOISE_NAMES if re.fullmatch(r"jitter_\w+_ps", name))
    print(f"# measured sums: {noise_sum:.3f} mV rms, {jitter_sum:.3f} ps rms", flush=True)
    return values


def fold_tail(step, final, samples):
    """The step with its shortfall from final added as a ramp over its last samples, so that it ends
    at final and keeps the sum of its cursors."""
    step = np.asarray(step, dtype=float)
    if step.ndim != 1 or not np.all(np.isfinite(step)) or not np.isfinite(final):
        raise MeasureError("a step to fold needs a list of finite samples and a finite final value")
    if not 0 < samples < len(step):
        raise MeasureError(f"a ramp of {samples} samples does not fit a step of {len(step)}")
    ramp = np.zeros(len(step))
    ramp[-samples:] = np.arange(1, samples + 1) / samples
    return step + (final - step[-1]) * ramp


def step_shortfall(far, final):
    """How far the far end's last sample falls short of its DC level, as a share of the whole step."""
    far = np.asarray(far, dtype=float)
    if far.ndim != 1 or len(far) < 2 or not np.all(np.isfinite(far)) or not np.isfinite(final):
        raise MeasureError("a step needs a list of finite samples and a finite DC level")
    height = final - far[0]
    if height == 0:
        raise MeasureError("a step whose DC level equals its start")
    return float((final - far[-1]) / height)


# GENERATION

def parameter_jobs(corner, seed, folder, clock_up=None):
    """The block decks and the transmitter pattern run of one seed, as jobs named after the seed.

    clock_up names a job whose result is the first CK2G rise; without it the seed runs its own.
    """
    folder.mkdir(parents=True, exist_ok=True)
    seeded = SeededCorner(corner, seed, folder)
    tag = f"_seed{seed}"

    def deck(block, deck_seed=seed, params=None, outputs=()):
        def work(results):
            return run_deck(corner, folder, block, deck_seed, params(results) if params else (), outputs)
        return work

    def edge_ramps(results):
        rise, fall = ramps(results["driver" + tag].figures)
        return [("rise_ramp", rise), ("fall_ramp", fall), ("step_ramp", (rise + fall) / 2)]

    def fall_offset(results):
        return [("fall_offset_mv", single(results["dram_rx" + tag].figures, "slicer_fall_offset_mv", "dram_rx"))]

    first_ck2g = clock_up or "clock_up" + tag

    def pattern(results):
        return patterns.pattern_run(seeded, Codes(), "pattern", results[first_ck2g], CHECK_PATTERNS, TX_PARTS,
                                extra_records=noise.edge_records(transmitter_groups))

    def stages(group):
        def work(results):
            if group.deck in noise.TRANSMITTER_GROUPS:
                t, wave, windows, _ = results["pattern" + tag]
                start = min(windows.values())
            else:
                receiver = results["dram_rx" + tag]
                t, wave = measure.read_wrdata(receiver.folder / noise.RECEIVER_EDGES, receiver_records)
                start = RECEIVER_SETTLED
            weights = noise.stage_weights(group, t, wave, corner.vdd, corner.vddq, start)
            return stage_noise(corner, folder, group, seed, weights)
        return work

    transmitter_groups = [group for group in noise.GROUPS if group.deck in noise.TRANSMITTER_GROUPS]
    receiver_records = noise.edge_records([group for group in noise.GROUPS if group not in transmitter_groups])

    jobs = [] if clock_up else [Job(first_ck2g, lambda results: patterns.clock_up(seeded, Codes()))]
    jobs += [
        Job("dcdl" + tag, deck("dcdl")),
        Job("pattern" + tag, pattern, needs=(first_ck2g,)),
        Job("dram_rx" + tag, deck("dram_rx", outputs=[noise.RECEIVER_EDGES])),
        Job("monitor" + tag, deck("monitor", outputs=["filter_frames.txt"])),
        Job("slicer_fall" + tag, deck("slicer_fall", params=fall_offset), needs=("dram_rx" + tag,)),
        Job("zq_table" + tag, deck("zq_table", deck_seed=seed + ZQ_SEED_OFFSET)),
        Job("driver" + tag, deck("driver")),
        Job("channel_steps" + tag, deck("channel_steps", params=edge_ramps, outputs=["channel_steps.txt"]),
            needs=("driver" + tag,)),
        Job("driver_table" + tag, deck("driver_table")),
        Job("noise_rx" + tag, deck("noise_rx", outputs=NOISE_SPECTRA)),
        Job("supply_steps" + tag, deck("supply_steps")),
    ]
    jobs += [Job(group.deck + tag, stages(group),
                 needs=("pattern" + tag,) if group in transmitter_groups else ("dram_rx" + tag,))
             for group in noise.GROUPS]
    return jobs


def seed_results(results, seed):
    """The results of one seed's parameter jobs under their plain deck names."""
    tag = f"_seed{seed}"
    return {name[:-len(tag)]: result for name, result in results.items() if name.endswith(tag)}


def measure_all(corner, seed, folder):
    """Runs every deck and the transmitter pattern run; returns the parameters."""
    return parameters(corner, seed_results(run_jobs(parameter_jobs(corner, seed, folder)), seed), Codes())


def ramps(driver):
    """0 to 100 % ramps of the driver's rising and falling pad edges."""
    return tuple(single(driver, name, "driver") * 1e-12 / EDGE_SHARE for name in ["edge_rise_ps", "edge_fall_ps"])


def parameters(corner, results, codes):
    """The parameter values from the runs' results; codes are those of the pattern run."""
    values = {"vdd_v": corner.vdd, "vddq_v": corner.vddq, "ui_ps": UI * 1e12}
    figures = {name: result.figures for name, result in results.items() if isinstance(result, Run)}

    # BENCH CLOCKS
    skews = [skew for _, skew in CLOCK_ERRORS]
    for k, (duty, skew) in enumerate(CLOCK_ERRORS):
        values[f"clock_skew_ps_{k}"] = skew * 1e12
        values[f"clock_duty_pct_{k}"] = duty * 100

    # DELAY LINES AND DRIVER EDGES
    dcdl = code_table(figures["dcdl"], "dcdl_delay_ps", range(64), "dcdl")
    dcdl4 = code_table(figures["dcdl"], "dcdl4_delay_ps", range(128), "dcdl")
    dcc = code_table(figures["driver"], "dcc_skew_ps", range(16), "driver")
    values.update(zip(indexed("dcdl_delay_ps_c", 64, 2), dcdl))
    values.update(zip(indexed("dcdl4_delay_ps_c", 128, 3), dcdl4))
    values.update(zip(indexed("dcc_skew_ps_c", 16, 2), dcc))
    for edge in ["edge_rise_ps", "edge_fall_ps"]:
        values[edge] = single(figures["driver"], edge, "driver")

    # TRANSMITTER PATTERN RUN
    t, wave, windows, _ = results["pattern"]
    middle = patterns.crossing_level(patterns.frame_figures(t, wave, windows)["near"])
    # A window starts half a UI before its frame, and every frame starts at boundary 0.
    origin = windows[ZERO] + UI / 2
    frames = patterns.pair_frames(windows)
    pad, strobe = wave["v(dq_pad)"], wave["v(dqs_pad)"]
    dq_rises = boundary_offsets(t, pad, middle, "rise", origin, frames)
    dq_falls = boundary_offsets(t, pad, middle, "fall", origin, frames)
    offsets, deltas = tx_timing(dq_rises, dq_falls, skews)
    values.update(zip(indexed("tx_rise_offset_ps_b", 4), offsets * 1e12))
    values.update(zip(indexed("tx_delta_ps_b", 4), deltas * 1e12))
    shift = dcdl4[codes.dcdl4] * 1e-12
    strobe_rises = centred_offsets(t, strobe, middle, "rise", origin, frames, shift)
    strobe_falls = centred_offsets(t, strobe, middle, "fall", origin, frames, shift)
    leads = strobe_leads(dq_rises, strobe_rises, strobe_falls, shift)

    # DRIVER AND ZQ REPLICA TABLES
    vddq = corner.vddq
    table = figures["driver_table"]
    values.update(zip(indexed("drv_pu_ohm_c", 64, 2), resistance_table(
        code_table(table, "pullup_current_a", range(1, 64), "driver_table"), (1 - DRIVER_FORCE) * vddq, 1,
        "DQ driver pull-up")))
    values.update(zip(indexed("drv_pd_ohm_c", 64, 2), resistance_table(
        code_table(table, "pulldown_current_a", range(1, 64), "driver_table"), DRIVER_FORCE * vddq, -1,
        "DQ driver pull-down")))
    table = figures["zq_table"]
    values.update(zip(indexed("zq_rep_pu_ohm_c", 64, 2), resistance_table(
        code_table(table, "replica_pullup_current_a", range(1, 64), "zq_table"), vddq / 2, 1,
        "ZQ replica pull-up")))
    values.update(zip(indexed("zq_rep_pd_ohm_c", 64, 2), resistance_table(
        code_table(table, "replica_pulldown_current_a", range(1, 64), "zq_table"), vddq / 2, -1,
        "ZQ replica pull-down")))
    values["rzq_ohm"] = float(os.environ["SIGNOFF_RZQ"])
    values["term_ohm"] = term_ohm()

    # MONITOR
    monitor = figures["monitor"]
    values["mon_path_ohm_high"] = single(monitor, "mon_path_ohm_high", "monitor")
    values["mon_path_ohm_low"] = single(monitor, "mon_path_ohm_low", "monitor")
    frames_t, frames = measure.read_wrdata(results["monitor"].folder / "filter_frames.txt", ["v(xmon.filter2)"])
    tau1, tau2 = two_pole_fit(frames_t, frames["v(xmon.filter2)"], *FILTER_FIT)
    values["mon_tau1_ns"], values["mon_tau2_ns"] = tau1 * 1e9, tau2 * 1e9
    values["cmp_offset_mv"] = single(monitor, "cmp_offset_mv", "monitor")
    low, lsb, errors = dac_transfer(code_table(monitor, "dac_level_v", range(2 ** DAC_BITS), "monitor"))
    for name, value, scale in [("dac_low_v", low, 1), ("dac_lsb_mv", lsb, 1e3)]:
        printed = single(monitor, name, "monitor")
        if abs(value * scale - printed) > 1e-4 * abs(printed):
            raise MeasureError(f"the R-2R levels give {name} {value * scale:.6g}, the deck printed {printed:.6g}")
        values[name] = value * scale
    values.update(zip(indexed("dac_bit_error_lsb_b", DAC_BITS), errors))

    # CHANNEL, CROSSTALK AND RAIL STEPS
    names = ["v(dq_pad)", "v(dq_far)", "v(xt_a_near)", "v(xt_dq_far)", "v(dqs_pad)", "v(dqs_far)", "v(rail_pad)",
             "v(rail_vss)"]
    t, wave = measure.read_wrdata(results["channel_steps"].folder / "channel_steps.txt", names)
    # Each response starts half a ramp before its controller pad crosses mid level, since the model
    # places a step by its pad edge.
    lead = sum(ramps(figures["driver"])) / 4
    # The DQ step's source ends at VDDQ, the termination's level, so its far end's DC level is VDDQ.
    start, step = step_samples(t, wave["v(dq_pad)"], wave["v(dq_far)"], "rise", STEP_SAMPLES, lead)
    ends = measure.sample(t, wave["v(dq_far)"], start - lead + np.array([8e-9, 16e-9, 24e-9]) - UI / PER_UI)
    shortfalls = [step_shortfall([wave["v(dq_far)"][0], end], vddq) for end in ends]
    if abs(shortfalls[-1]) > STEP_SETTLED:
        raise MeasureError(f"the DQ step is {100 * shortfalls[-1]:.2f} % short of DC after 24 ns, so its DC "
                           f"level is in doubt")
    height = vddq - wave["v(dq_far)"][0]
    step = fold_tail(step, height, FOLD_SAMPLES)
    print("# DQ step short of DC after 8, 16 and 24 ns: " + ", ".join(f"{100 * value:.3f} %" for value in shortfalls)
          + f"; its table ends {100 * (height - step[-1]) / height:.3f} % short", flush=True)
    values.update(zip(indexed("dq_step_t", STEP_SAMPLES, 4), step / vddq))
    _, step = step_samples(t, wave["v(xt_a_near)"], wave["v(xt_dq_far)"], "rise", STEP_SAMPLES, lead)
    values.update(zip(indexed("xtalk_step_t", STEP_SAMPLES, 4), step / vddq))
    _, step = step_samples(t, wave["v(rail_pad)"], wave["v(rail_vss)"], "fall", STEP_SAMPLES, lead)
    values.update(zip(indexed("rail_step_mv_t", STEP_SAMPLES, 4), step * 1e3))
    # VREF at the mean of the DC high (VDDQ, no current) and low at the DRAM pad, as the train bench sets it
    values["vref_v"] = (vddq + wave["v(dq_far)"][0]) / 2

    # STROBE PATH
    # The DQ step's delay picks the strobe's steady delay out of those one period apart; the strobe
    # channel is the same ladder.
    quiet = first_delay(t, wave["v(dq_pad)"], wave["v(dq_far)"], mid_level(wave["v(dq_pad)"]),
                        mid_level(wave["v(dq_far)"]), "rise")
    near_level = (vddq + wave["v(dqs_pad)"][0]) / 2
    far_level = (vddq + wave["v(dqs_far)"][0]) / 2
    channel = {edge: periodic_delay(t, wave["v(dqs_pad)"], wave["v(dqs_far)"], near_level, far_level, edge,
                                    2 * UI, STROBE_SETTLED, quiet)
               for edge in ["rise", "fall"]}
    receiver, fall = figures["dram_rx"], figures["slicer_fall"]
    rx_rise = single(receiver, "rx_delay_ps", "dram_rx")
    if abs(single(fall, "rx_rise_delay_ps", "slicer_fall") - rx_rise) > SAME_RECEIVER * 1e12:
        raise SimulationError("the slicer_fall and dram_rx decks' receivers differ, so their mismatch draws do")
    pad_delay, delay, delta = strobe_timing(
        *leads, (dcdl4[codes.dcdl4] - dcdl4[0]) * 1e-12, channel["rise"], channel["fall"], rx_rise * 1e-12,
        single(fall, "rx_fall_delay_ps", "slicer_fall") * 1e-12,
        single(receiver, "slicer_sample_ps", "dram_rx") * 1e-12,
        single(fall, "slicer_fall_sample_ps", "slicer_fall") * 1e-12)
    values["strobe_pad_delay_ps"] = pad_delay * 1e12
    values["strobe_delay_ps"], values["strobe_delta_ps"] = delay * 1e12, delta * 1e12

    # DRAM SLICERS
    values["slicer_offset_mv_rise"] = single(receiver, "slicer_offset_mv", "dram_rx")
    values["slicer_offset_mv_fall"] = single(receiver, "slicer_fall_offset_mv", "dram_rx")
    values["slicer_aperture_ps"] = worst_aperture(single(receiver, "slicer_aperture_ps", "dram_rx"),
                                                  single(fall, "slicer_fall_aperture_ps", "slicer_fall"))

    # NOISE AND JITTER
    values.update(noise_terms(corner, results, figures))
    return values


def write_parameters(corner, seed, path, origin="bench/model_params.py"):
    """Measure the model's parameters at the corner and seed and write them to path.

    The runs go to their own folder under the corner's, one for each seed, and each prints its CPU time.
    """
    values = measure_all(corner, seed, corner.folder / f"params_seed{seed}")
    Path(path).write_text(parameter_text(values, origin, corner.name, seed))
    return values


def main():
    corner = Corner()
    path = corner.folder / "model.params"
    values = write_parameters(corner, LANE_SEED, path, "bench/model_params.py, the signoff bench params")
    total = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {len(values)} parameters written to {path}")
    print(f"parameters = {len(values)}")
    print(f"cpu_min = {(total.ru_utime + total.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, OSError) as failure:
        print(f"model parameters failed: {failure}", file=sys.stderr)
        sys.exit(1)
