#!/usr/bin/env python3
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model_params  # noqa: E402
from deck import (  # noqa: E402
    CORE_GROUND,
    DATA_EDGE,
    DATA_SOURCE_OHM,
    LANE_SEED,
    UI,
    Codes,
    Corner,
    SimulationError,
    aggressor_sources,
    bus,
    code_sources,
    dq_channel,
    idle_conditions,
    instance,
    part_instances,
    pwl,
    strobe_channel,
    supplies,
    transient_run,
)
from measure import MeasureError, circular_mean  # noqa: E402
from training import HARNESS, train_on_model  # noqa: E402

START = 200e-12
CHANNEL_DELAY = 168e-12        # the DQ ladder's delay, a first guess where no step response is run
BLOCK_WORKERS = 2             # block decks at once, as many as the two DR4 runs
# 1 ps steps: with 2 ps the closure moved by 1.0 mV at tt_25c and 1.8 mV at ff_0c.
DR4_MAX_STEP = 1e-12
# DQ pattern of the strobe runs. Every UI boundary but two in sixteen crosses, and each parity holds
# rising and falling crossings, each in the first and the second half of the pattern.
BALANCED = [1, 0, 1, 0, 1, 0, 1, 0, 0, 1, 0, 1, 0, 1, 0, 1]
WARM_UP = 16                  # UIs before crossings count; the first pattern period read 0.1 ps off
MEASURED = 16                 # one period of the pattern
# Strobe phases over one UI. A strobe one UI later gave the same alternation with the other sign
# (within 0.04 ps at tt_25c), so one UI covers every phase that DCDL4 places.
PHASES = 8
MINIMUM_CROSSINGS = 3         # of each parity and polarity
# 1 ps steps: against 0.5 ps the alternation moved by 0.03 ps, with 2 ps by 0.14 ps.
STROBE_MAX_STEP = 1e-12


# DECK PARTS

def best_eye(t, v, sent, first_ui):
    """Vertical eye at its best phase and alignment, sampling v once per UI from first_ui on."""
    if len(t) < 2:
        raise MeasureError(f"{len(t)} samples of the waveform, too few for an eye")
    best = -np.inf
    count = len(sent) - 32
    for lag in range(-12, 13):
        bits = sent[16:16 + count]
        for phase in np.arange(0.0, 1.0, 1 / 32):
            times = first_ui + (np.arange(16, 16 + count) + lag + phase) * UI
            if times[0] < t[0] or times[-1] > t[-1]:
                continue
            best = max(best, measure.eye_height(measure.sample(t, v, times), bits))
    if best == -np.inf:
        raise MeasureError("no sampling phase fits inside the run")
    return best


def bit_source(corner, name, node, bits, start):
    level = bits[0]
    points = [(0.0, corner.vdd * level)]
    for n, bit in enumerate(bits):
        if bit != level:
            edge = start + n * UI
            points += [(edge, corner.vdd * level), (edge + DATA_EDGE, corner.vdd * bit)]
            level = bit
    return f"v{name} b{node} 0 {pwl(points)}\nr{name} b{node} {node} {DATA_SOURCE_OHM}\n"


def drivers(corner, codes, dq_bits, strobe_bits, strobe_start):
    """DQ and strobe drivers with their predrivers, fed by ideal bit sources, on their channels.

    DQS_c gets the complement of strobe_bits with the same edges. strobe_bits None parks both strobe
    pads high, their idle level, where their drivers draw no current.
    """
    text = part_instances(["driver"])
    text += f"xpre_main main dcc0 dcc1 dcc2 dcc3 dp dn vdd_pre {CORE_GROUND} predrv_main\n"
    text += f"xpre_post post dpp dnp vdd_pre {CORE_GROUND} predrv_post\n"
    text += instance("xdqs_out", ["strobe", "strobe_c"] + bus("dcc", 4) + bus("spu", 6) + bus("spd", 6)
                     + ["dqs_pad", "dqs_c_pad", "vdd_dqs", "vddq_die", "vss_die", CORE_GROUND], "strobe_driver")
    text += code_sources(corner, codes)
    text += bit_source(corner, "main", "main", dq_bits, START)
    text += bit_source(corner, "post", "post", [dq_bits[0]] + dq_bits[:-1], START)
    if strobe_bits is None:
        for node in ["strobe", "strobe_c"]:
            text += f"v{node} b{node} 0 dc {corner.vdd:.6g}\nr{node} b{node} {node} {DATA_SOURCE_OHM}\n"
    else:
        text += bit_source(corner, "strobe", "strobe", strobe_bits, strobe_start)
        text += bit_source(corner, "strobe_c", "strobe_c", [1 - bit for bit in strobe_bits], strobe_start)
    return text + dq_channel() + strobe_channel()


# CODES FROM THE LOGIC ON THE MODEL

def model_trained_codes(corner, seed=LANE_SEED):
    """The codes the logic finds on the model of this corner and seed, and the model's parameters.

    The block decks and the pattern run are this bench's own, since benches share no results.
    """
    # the harness is checked first, because the decks ahead of it take minutes
    if not HARNESS.is_file():
        raise SimulationError(f"no harness at {HARNESS}; run make harness")
    folder = corner.folder / f"seed{seed}"
    jobs = model_params.parameter_jobs(corner, seed, folder)
    results = model_params.seed_results(model_params.run_jobs(jobs, BLOCK_WORKERS), seed)
    values = model_params.parameters(corner, results, Codes())
    path = folder / "model.params"
    path.write_text(model_params.parameter_text(values, "bench/supply.py", corner.name, seed))
    codes, figures = train_on_model(folder, seed, values, path)
    return codes, values, figures["training_us"][0]


def code_report(codes, seed, training_us):
    """Figure lines of the codes the decks run on. The delay-line codes go in the note alone, because
    the decks here drive the predrivers from ideal bit sources."""
    return (f"# seed {seed}: codes from the logic on the model: {codes.report()}, training {training_us:.3f} us\n"
            f"code_zq_pu = {codes.zq_pu}\ncode_zq_pd = {codes.zq_pd}\n"
            f"code_main_pu = {codes.main_pu}\ncode_main_pd = {codes.main_pd}\n"
            f"code_ffe_p = {codes.ffe}\ncode_dcc = {codes.dcc}\n")


# DR4: THE NINE DRIVERS ON THE BYTE'S RAILS

SUPPLY_RECORDS = ["v(dq_pad)", "v(dq_far)", "v(vddq_die)", "v(vss_die)"]


def supply_figures(runs, sent, first_ui, channel, settled):
    """DR4's eyes, closures and rail swings from the package and ideal runs, each a (t, wave) pair.

    The closure is taken at the DRAM pad, against the ground of the DRAM's termination. The near
    closure, the controller pad against the die's VSS, is printed beside it, though it leaves out
    the bounce that both nodes share.
    """
    eyes = {}
    for rails in ["package", "ideal"]:
        if rails not in runs:
            raise MeasureError(f"no {rails} run")
        t, wave = runs[rails]
        missing = [record for record in SUPPLY_RECORDS if record not in wave]
        if missing:
            raise MeasureError(f"the {rails} run holds no {', '.join(missing)}")
        t = np.asarray(t, dtype=float)
        window = t > settled
        far = best_eye(t[window], np.asarray(wave["v(dq_far)"])[window], sent, first_ui + channel)
        pad = np.asarray(wave["v(dq_pad)"]) - np.asarray(wave["v(vss_die)"])
        eyes[rails] = far, best_eye(t[window], pad[window], sent, first_ui)

    t, wave = runs["package"]
    window = np.asarray(t) > settled
    rail = (np.asarray(wave["v(vddq_die)"]) - np.asarray(wave["v(vss_die)"]))[window]
    bounce = np.asarray(wave["v(vss_die)"])[window]
    return {
        "dr4_eye_far_package_mv": 1e3 * eyes["package"][0],
        "dr4_eye_far_ideal_mv": 1e3 * eyes["ideal"][0],
        "dr4_closure_mv": 1e3 * (eyes["ideal"][0] - eyes["package"][0]),
        "dr4_eye_near_package_mv": 1e3 * eyes["package"][1],
        "dr4_eye_near_ideal_mv": 1e3 * eyes["ideal"][1],
        "dr4_closure_near_mv": 1e3 * (eyes["ideal"][1] - eyes["package"][1]),
        "dr4_rail_pp_mv": 1e3 * (rail.max() - rail.min()),
        "dr4_vss_bounce_pp_mv": 1e3 * (bounce.max() - bounce.min()),
    }


def review_supply(corner, codes, values):
    """The DQ and strobe drivers with their predrivers and seven aggressors, on the package and on ideal rails."""
    count = 160
    sent = measure.prbs7(count)
    # the predriver and leg delay puts the pad's first UI about one UI after the bench edge
    first_ui = START + UI
    stop = START + (count + 4) * UI
    edge_ps = (values["edge_rise_ps"] + values["edge_fall_ps"]) / 2
    body_common = drivers(corner, codes, sent, [(n + 1) % 2 for n in range(count)], START)
    body_common += aggressor_sources(first_ui, count + 16, edge_ps, True)

    def run(rails):
        ideal = rails == "ideal"
        body = body_common + supplies(corner, ideal_rails=ideal) + idle_conditions(corner, True, ideal)
        return transient_run(corner, f"dr4_{rails}", f"DQ and strobe drivers on the byte's rails, {rails}",
                             body, stop, SUPPLY_RECORDS, DR4_MAX_STEP)

    with ThreadPoolExecutor(2) as pool:
        runs = dict(zip(["package", "ideal"], pool.map(run, ["package", "ideal"])))
    figures = supply_figures(runs, sent, first_ui, CHANNEL_DELAY, START + 8 * UI)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


# DR10: EVEN-ODD ALTERNATION OF THE DQ CROSSINGS FROM THE STROBE

def transitions(bits):
    """UI boundaries where the bits change, and whether each is a rise."""
    return [(n, bits[n] > bits[n - 1]) for n in range(1, len(bits)) if bits[n] != bits[n - 1]]


def label_crossings(rises, falls, expected):
    """Pair the pad's crossings in time order with the expected boundary transitions.

    Returns the crossing times, their boundary numbers and whether each rises. A missing or extra
    crossing, or one of the wrong polarity, fails, because it would move every later label.
    """
    times = np.concatenate((np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)))
    if times.ndim != 1 or not np.all(np.isfinite(times)):
        raise MeasureError("crossing times must be finite numbers")
    rising = np.concatenate((np.ones(np.size(rises), bool), np.zeros(np.size(falls), bool)))
    order = np.argsort(times, kind="stable")
    times, rising = times[order], rising[order]
    if len(times) != len(expected):
        raise MeasureError(f"{len(times)} crossings for {len(expected)} transitions sent")
    boundaries = np.array([n for n, _ in expected], dtype=int)
    wrong = np.flatnonzero(rising != np.array([rise for _, rise in expected], dtype=bool))
    if len(wrong):
        raise MeasureError(f"the crossing at boundary {boundaries[wrong[0]]} has the wrong polarity")
    return times, boundaries, rising


def alternation(boundaries, rising, reference, shifted, minimum=MINIMUM_CROSSINGS):
    """Length of the even UIs less that of the odd UIs, from each crossing's shift against the reference run.

    A crossing's shift is its time in the strobe run less its time in the parked run. The lengths are
    taken between crossings of one polarity, as the rising edges of the 1100 frames give quadrature,
    so the result holds one figure for rising and one for falling crossings.
    """
    boundaries, rising = np.asarray(boundaries), np.asarray(rising)
    reference, shifted = np.asarray(reference, dtype=float), np.asarray(shifted, dtype=float)
    if not (boundaries.shape == rising.shape == reference.shape == shifted.shape) or boundaries.ndim != 1:
        raise MeasureError("boundaries, polarities and both runs' crossing times must match one to one")
    shifts = shifted - reference
    if boundaries.dtype.kind not in "iu" or rising.dtype.kind != "b":
        raise MeasureError("boundaries must be whole numbers and polarities true or false")
    if not np.all(np.isfinite(shifts)):
        raise MeasureError("crossing times must be finite numbers")
    if np.any(np.abs(shifts) > UI / 4):
        raise MeasureError("a crossing moved by more than a quarter UI, so the runs are not paired")
    result = {}
    for name, polarity in [("rise", True), ("fall", False)]:
        even = shifts[(rising == polarity) & (boundaries % 2 == 0)]
        odd = shifts[(rising == polarity) & (boundaries % 2 == 1)]
        if min(len(even), len(odd)) < minimum:
            raise MeasureError(f"{len(even)} even and {len(odd)} odd {name} crossings, fewer than {minimum} of each")
        # an even UI runs from an even boundary to the odd one after it
        result[name] = float(2 * (odd.mean() - even.mean()))
    return result


def strobe_phase(rises, even_boundary):
    """Mean time of the strobe's rising crossings after an even DQ boundary, within the strobe's 2-UI period."""
    return circular_mean(np.asarray(rises, dtype=float) - even_boundary, 2 * UI)


def strobe_run(corner, codes, name, delay, level=None):
    """DQ on the balanced pattern with the strobe's rising edges delay after DQ's even boundaries.

    delay None parks the strobe. Returns the settled crossings (times, boundaries, rising), the
    crossing level, which the parked run sets for the runs after it, and the DQ latency.
    """
    count = WARM_UP + MEASURED
    dq_bits = (BALANCED * (count // len(BALANCED) + 1))[:count]
    # the pad crosses about 1.1 UI after its bit source
    stop = START + (count + 2) * UI
    strobe_bits = None if delay is None else [(n + 1) % 2 for n in range(count + 2)]
    # the strobe source starts high, so it rises on its even bits, delay after DQ's even boundaries
    strobe_start = None if delay is None else START + delay - 2 * UI
    body = drivers(corner, codes, dq_bits, strobe_bits, strobe_start)
    body += aggressor_sources(0.0, 0, 0.0, active=False)
    body += supplies(corner) + idle_conditions(corner, True)
    title = "DQ pad crossings with the strobe " + ("parked" if delay is None else f"{1e12 * delay:.1f} ps late")
    t, wave = transient_run(corner, name, title, body, stop, ["v(dq_pad)", "v(dqs_pad)"], STROBE_MAX_STEP)

    pad = wave["v(dq_pad)"]
    settled = t > START + WARM_UP * UI
    if level is None:
        level = (pad[settled].max() + pad[settled].min()) / 2
    # the pad dips while the rails ramp in, before the first bit
    rises, falls = (measure.crossings(t, pad, level, edge) for edge in ("rise", "fall"))
    times, boundaries, rising = label_crossings(rises[rises > START], falls[falls > START],
                                                transitions(dq_bits))
    latency = float(np.mean(times - START - boundaries * UI))
    kept = (boundaries >= WARM_UP) & (boundaries < count)
    crossings = (times[kept], boundaries[kept], rising[kept])
    if delay is None:
        return crossings, level, latency, None
    strobe = wave["v(dqs_pad)"]
    middle = (strobe[settled].max() + strobe[settled].min()) / 2
    strobe_rises = measure.crossings(t, strobe, middle, "rise")
    return crossings, level, latency, strobe_rises[strobe_rises > START + WARM_UP * UI]


def check_delays(delays):
    """The strobe delays as floats; an empty list, or a delay that is not finite or not within the
    strobe's period, fails before anything is simulated."""
    try:
        values = [float(delay) for delay in delays]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"strobe delays must be numbers in seconds ({error})") from error
    if not values:
        raise MeasureError("no strobe delay given")
    for value in values:
        if not (np.isfinite(value) and 0 <= value < 2 * UI):
            raise MeasureError(f"strobe delay {value!r} s is not within one strobe period (0 to {2 * UI:.4g} s)")
    return values


def strobe_alternation(corner, codes, delays):
    """Alternation that the strobe adds to the DQ pad's crossings at each delay, against the parked strobe.

    A delay is the strobe pad's rising crossing after an even DQ crossing, as strobe_phase measures it
    in the lane. The strobe and DQ paths here are the same cells from the same kind of source, so the
    pad phase lands near the delay; the measured phase is returned with each result, as a pair
    (phase, {"rise": seconds, "fall": seconds}). Everything the runs use comes from the arguments, so
    a list of one delay gives the figure at one placed code.
    """
    delays = check_delays(delays)
    (reference, boundaries, rising), level, latency, _ = strobe_run(corner, codes, "dr10_parked", None)
    results = []
    for index, delay in enumerate(delays):
        (times, labels, _), _, _, strobe_rises = strobe_run(corner, codes, f"dr10_phase{index}", delay, level)
        if not np.array_equal(labels, boundaries):
            raise MeasureError(f"the strobe run at {1e12 * delay:.1f} ps crossed at other boundaries")
        phase = strobe_phase(strobe_rises, START + latency)
        results.append((phase, alternation(boundaries, rising, reference, times)))
    return results


def worst_alternation(results):
    """Largest magnitude of either polarity's alternation over the strobe phases."""
    if not results:
        raise MeasureError("no strobe phase to judge")
    return max(abs(value) for _, values in results for value in values.values())


def least_alternation(results):
    """The strobe phase whose worse polarity alternates least, and that magnitude."""
    if not results:
        raise MeasureError("no strobe phase to judge")
    phase, values = min(results, key=lambda result: max(abs(value) for value in result[1].values()))
    return phase, max(abs(value) for value in values.values())


def alternation_report(phase, values):
    """Figure lines of the alternation at one strobe phase: each polarity and the worse magnitude."""
    return (f"# strobe pad rises {1e12 * phase:.2f} ps after the DQ pad's even crossings\n"
            f"dr10_alternation_rise_ps = {1e12 * values['rise']:.4f}\n"
            f"dr10_alternation_fall_ps = {1e12 * values['fall']:.4f}\n"
            f"dr10_alternation_ps = {1e12 * worst_alternation([(phase, values)]):.4f}\n")


def review_strobe_at(corner, codes, delay):
    [(phase, values)] = strobe_alternation(corner, codes, [delay])
    print(alternation_report(phase, values), end="")


def review_strobe(corner, codes):
    delays = [UI * k / PHASES for k in range(PHASES)]
    results = strobe_alternation(corner, codes, delays)
    # signoff's summary line holds 30 figures, so the measured phases go out as notes
    for index, (phase, values) in enumerate(results):
        print(f"# phase {index}: strobe pad rises {1e12 * phase:.2f} ps after the DQ pad's even crossings")
        print(f"dr10_alternation_rise_ps_p{index} = {1e12 * values['rise']:.4f}")
        print(f"dr10_alternation_fall_ps_p{index} = {1e12 * values['fall']:.4f}")
    phase, least = least_alternation(results)
    print(f"# least alternation at {1e12 * phase:.2f} ps")
    print(f"dr10_alternation_least_ps = {1e12 * least:.4f}")
    print(f"dr10_alternation_worst_ps = {1e12 * worst_alternation(results):.4f}")


def parse_arguments(argv):
    """Reviews to run and the one strobe delay in seconds (None for the eight phases)."""
    parser = argparse.ArgumentParser(prog="supply.py")
    parser.add_argument("parts", nargs="*", metavar="dr4|dr10")
    parser.add_argument("--strobe-delay-ps", type=float, metavar="PS",
                        help="DR10 at this one strobe delay after the DQ pad's even crossings")
    arguments = parser.parse_args(argv)
    parts = arguments.parts or (["dr10"] if arguments.strobe_delay_ps is not None else ["dr4", "dr10"])
    if not set(parts) <= {"dr4", "dr10"}:
        parser.error(f"no such review: {' '.join(sorted(set(parts) - {'dr4', 'dr10'}))}")
    if arguments.strobe_delay_ps is None:
        return parts, None
    if "dr10" not in parts:
        parser.error("--strobe-delay-ps sets the DR10 strobe, so dr10 must run")
    try:
        [delay] = check_delays([arguments.strobe_delay_ps * 1e-12])
    except MeasureError as error:
        parser.error(str(error))
    return parts, delay


def main():
    parts, delay = parse_arguments(sys.argv[1:])
    corner = Corner()
    codes, values, training_us = model_trained_codes(corner)
    print(code_report(codes, LANE_SEED, training_us), end="")
    if "dr4" in parts:
        review_supply(corner, codes, values)
    if "dr10" in parts and delay is not None:
        review_strobe_at(corner, codes, delay)
    elif "dr10" in parts:
        review_strobe(corner, codes)
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, OSError) as failure:
        print(f"supply bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
