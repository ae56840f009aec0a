#!/usr/bin/env python3
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "model"))
import frame_agreement  # noqa: E402
import link_budget  # noqa: E402
import measure  # noqa: E402
import model_params  # noqa: E402
import rails  # noqa: E402
import supply  # noqa: E402
from deck import (  # noqa: E402
    CORE_GROUND,
    FRAME,
    LANE_SEED,
    PARTS,
    UI,
    Codes,
    Corner,
    SimulationError,
    aggressor_sources,
    code_sources,
    dc_source,
    dq_channel,
    part_instances,
    simulate,
    strobe_termination_ohm,
    transient,
)
from measure import MeasureError, circular_mean  # noqa: E402
from patterns import (  # noqa: E402
    CHECK_MAX_STEP,
    CHECK_PATTERNS,
    ZERO,
    check_launch,
    crossing_level,
    frame_figures,
    pad_timing,
    pair_frames,
    pattern_run,
)
from training import channel_delay, harness_run, model_codes, parameter_table, train_on_model  # noqa: E402

# A 2 ps step for the long PRBS run: against 1 ps at tt_25c it gave the same bits and eye width and
# an eye 1.9 mV lower, in two thirds of the time.
LANE_MAX_STEP = 2e-12
TRAIN_SEEDS = [1, 10, 14]       # seed 10: comparator offset beyond 2 sigma, 14: DRAM slicer offset beyond 2 sigma
LANE_WORDS = 35               # 280 bits of PRBS7, about 263 compared
AGGRESSOR_WORDS = 20          # each run of the aggressors' review bench
DQ_HISTORY = 3                # bits ahead of an edge that make DQ edges equal


# ZQ

def zq_check(corner, codes, seed, name="zq_check"):
    """Pull-up and pull-down of the DQ driver at 0.75*VDDQ on the codes given, every leg pulling one way."""
    forced = 0.75 * corner.vddq
    body = part_instances(["driver"]) + code_sources(corner, codes)
    body += dc_source("vdd_drv", "vdd_drv", corner.vdd) + dc_source("vddq_dq", "vddq_dq", corner.vddq)
    body += f"vss_die vss_die 0 dc 0\nvss_core {CORE_GROUND} 0 dc 0\n" + dc_source("force", "dq_pad", forced)
    for node in ["dp", "dn", "dpp", "dnp"]:
        body += dc_source(node, node, 0)
    control = [".control"]
    for node in ["dp", "dn", "dpp", "dnp"]:
        control.append(f"alter v{node} dc = {corner.vdd:.6g}")
    control += ["op", 'echo "pullup_current = $&i(vforce)"']
    control += [f"alter v{node} dc = 0" for node in ["dp", "dn", "dpp", "dnp"]]
    control += ["op", 'echo "pulldown_current = $&i(vforce)"', ".endc", ".end"]
    deck = corner.head(f"DQ driver at 0.75 VDDQ, {corner.name}", seed) + body + "\n".join(control) + "\n"
    figures, _ = simulate(corner, f"{name}_seed{seed}", deck)
    missing = [figure for figure in ["pullup_current", "pulldown_current"] if figure not in figures]
    if missing:
        raise SimulationError(f"{name} printed no {' or '.join(missing)}")
    return measure.driver_resistances(corner.vddq, forced, figures["pullup_current"], figures["pulldown_current"])


# SAMPLING AT THE DRAM

SLICERS = ["rise", "fall"]
SLICER_CLOCKS = ["v(xdram.clock_rise)", "v(xdram.clock_fall)"]
SLICER_OUTPUTS = ["v(q_rise)", "v(q_fall)"]
PRBS_RECORDS = (["v(dq_far)", "v(dq_pad)", "v(ck2g)", "v(vref)"] + SLICER_CLOCKS + SLICER_OUTPUTS
                + ["i(vvdd_clk)", "i(vvdd_ser)", "i(vvdd_pre)", "i(vvdd_drv)", "i(vam_dq)", "v(vddq_dq)",
                   "i(vterm_dq)", "i(vvdd_clk_dqs)", "i(vvdd_ser_dqs)", "i(vvdd_dqs)", "i(vam_dqs)",
                   "v(vddq_dqs)", "v(dqs_far)", "v(dqs_c_far)", "v(dqs_pad)", "i(vvdd_mon)"] + list(rails.RAILS))
# Both eyes are compared at their centres, where an eye is near its highest and flattest, so an
# error of a ps in either centre moves the figure least.
PROFILE_OFFSETS = np.arange(-10, 11) * 1e-12
COMPARE_OFFSET = 0.0


def decisions(t, wave, corner, sample_offset, t_start, t_stop):
    """Sampling instants, decisions and slicers (an index into SLICERS) of both slicers in time order."""
    instants, received, slicers = [], [], []
    for slicer, (clock, output) in enumerate(zip(SLICER_CLOCKS, SLICER_OUTPUTS)):
        edges = measure.crossings(t, wave[clock], corner.vdd / 2, "rise")
        edges = edges[(edges >= t_start) & (edges <= t_stop)]
        if not len(edges):
            raise MeasureError(f"{clock} never rises in the compare window")
        # read each decision just before the same slicer's next one replaces it
        held = measure.sample(t, wave[output], edges + 1.8 * UI)
        instants += list(edges + sample_offset)
        received += [int(level > corner.vdd / 2) for level in held]
        slicers += [slicer] * len(edges)
    order = np.argsort(instants)
    return np.array(instants)[order], [received[k] for k in order], np.array(slicers)[order]


def strobe_offset(t, far, vref, instants):
    """Mean offset of the sampling instants from the centre of the DQ eye at the DRAM pad, within +-UI/2."""
    centre = measure.eye_centre(t, far, vref, instants[0], instants[-1], UI)
    offset = circular_mean(instants - centre, UI)
    return float(offset - UI if offset > UI / 2 else offset)


def eye_about_centre(t, v, vref, instants, bits):
    """Eye height over PROFILE_OFFSETS about the eye centre, for the bits decided at instants."""
    phase = measure.eye_centre(t, v, vref, instants[0], instants[-1], UI)
    return measure.eye_profile(t, v, measure.centre_times(instants, phase, UI), bits, PROFILE_OFFSETS)


def sample_offsets(t, far, vref, instants, slicers, first):
    """Offset of each UI's sampling instant from its own eye centre, named by slicer and UI.

    The decisions are of bits first, first + 1, ... of the PRBS sent, and UI k of the clock period
    carries the bits k and k + 4 of every word.
    """
    slots = (first + np.arange(len(instants))) % 4
    offsets = measure.sampling_offsets(t, far, vref, instants, slots, UI, 4)
    named = {}
    for slot, offset in enumerate(offsets):
        takers = set(slicers[slots == slot].tolist())
        if len(takers) != 1:
            raise MeasureError(f"UI {slot} is sampled by both slicers")
        named[f"sample_offset_ps_{SLICERS[takers.pop()]}_ui{slot}"] = 1e12 * offset
    return named


def prbs_words(count):
    bits = measure.prbs7(8 * count)
    return bits, [bits[8 * w:8 * w + 8] for w in range(count)]


def prbs_run(corner, codes, name, ctx, words_count, aggressors_on, max_step=1e-12):
    """Errors, bits, eye and energy of a PRBS run through the channel."""
    sent, words = prbs_words(words_count)
    launch = ctx["first_ck2g"] + FRAME / 4 + FRAME
    first_far = launch + ctx["latency"] + ctx["channel_delay"]
    stop = first_far + (words_count + 1) * FRAME
    first_ui = launch + ctx["latency"]
    aggressors = aggressor_sources(first_ui, 8 * words_count + 16, ctx["edge_ps"], aggressors_on)
    t, wave = transient(corner, name, PARTS, codes, words, launch, stop, PRBS_RECORDS, ctx["vref"], aggressors,
                        max_step=max_step)
    return lane_figures(corner, name, t, wave, ctx, sent, words_count)


def lane_figures(corner, name, t, wave, ctx, sent, words_count):
    """Errors, bits, eye and energy of a PRBS lane run from its waveforms."""
    launch = ctx["first_ck2g"] + FRAME / 4 + FRAME
    first_far = launch + ctx["latency"] + ctx["channel_delay"]
    check_launch(t, wave["v(ck2g)"], launch, corner)
    # the strobe receiver settles within a frame; the last bit leaves the pad one frame before stop
    t_start = first_far + FRAME
    t_stop = first_far + words_count * FRAME - UI
    instants, received, slicers = decisions(t, wave, corner, ctx["sample_offset"], t_start, t_stop)
    if len(received) < 32:
        raise MeasureError(f"{name}: only {len(received)} slicer decisions")
    # received[k] is bit k + first of those sent, with first known to a few UI; the search
    # over lags 0..16 from eight bits later covers +-8 bits
    first = int(round((instants[0] - first_far) / UI))
    skip = first + 8
    errors, compared, lag = measure.compare_bits(sent[skip:], received, 16)
    kept = np.arange(lag, len(received))
    bits = [sent[skip + k - lag] for k in kept]
    far = wave["v(dq_far)"]
    samples = measure.sample(t, far, instants[kept])
    result = {
        "errors": errors, "bits": compared,
        "eye_height_mv": 1e3 * measure.eye_height(samples, bits),
        "eye_width_ui": measure.eye_width(t, far, ctx["vref"], instants[kept], bits, UI, 0.25e-12),
        "strobe_offset_ps": 1e12 * strobe_offset(t, far, ctx["vref"], instants[kept]),
        "eye_profile_mv": 1e3 * eye_about_centre(t, far, ctx["vref"], instants[kept], bits),
        "sample_offsets_ps": sample_offsets(t, far, ctx["vref"], instants[kept], slicers[kept], skip),
        "window": (skip, len(bits)),
    }

    # VREF tap under the slicers' kickback
    tap = wave["v(vref)"][(t >= instants[kept][0]) & (t <= instants[kept][-1])]
    if not len(tap):
        raise MeasureError(f"{name}: no VREF samples in the compare window")
    result["vref_tap_mean_mv"] = 1e3 * (tap.mean() - ctx["vref"])
    result["vref_tap_pp_mv"] = 1e3 * np.ptp(tap)

    # ENERGY
    # The row's sum holds every DCDL and mux, the strobe's DCDL4s and 4:1 mux among them. The strobe
    # pair's own figure holds its DCDL4s, predrivers, legs and both terminations.
    window_start = launch + 2 * FRAME + ctx["latency"]
    window_stop = launch + (words_count - 1) * FRAME + ctx["latency"]
    bits_in_window = int(round((window_stop - window_start) / UI))
    core = {rail: corner.vdd * -wave[f"i(vvdd_{rail})"] for rail in ["clk", "ser", "pre", "drv", "clk_dqs",
                                                                    "ser_dqs", "dqs"]}
    power = sum(core[rail] for rail in ["clk", "ser", "pre", "drv", "clk_dqs", "ser_dqs"])
    power = power + wave["v(vddq_dq)"] * wave["i(vam_dq)"] + corner.vddq * -wave["i(vterm_dq)"]
    result["energy_pj_per_bit"] = measure.energy_per_bit_pj(t, power, window_start, window_stop,
                                                            bits_in_window)
    # Both strobe lines end on the shared termination level, so their draw is taken from the far pads.
    terminations = sum(corner.vddq - wave[far] for far in ["v(dqs_far)", "v(dqs_c_far)"])
    terminations = terminations / strobe_termination_ohm()
    strobe = {"DCDL4s": core["clk_dqs"], "predrivers": core["dqs"],
              "legs": wave["v(vddq_dqs)"] * wave["i(vam_dqs)"], "terminations": corner.vddq * terminations}
    result["strobe_energy_pj_per_bit"] = measure.energy_per_bit_pj(t, sum(strobe.values()), window_start,
                                                                   window_stop, bits_in_window)
    strobe["4:1 mux"] = core["ser_dqs"]
    result["strobe_power_mw"] = {part: 1e3 * measure.frame_average(t, power_of_part, window_start,
                                                                    window_stop - window_start, 1)
                                 for part, power_of_part in strobe.items()}
    # the rails' figures are taken last, after every figure of the run is out
    result["rails_input"] = (t, wave, ctx, sent, launch, (t_start, t_stop), (window_start, window_stop),
                             bits_in_window)
    return result




def seed_summary(seed, values, codes, figures):
    print(f"# seed {seed}: comparator offset {values['cmp_offset_mv']:.2f} mV, DRAM slicer offsets "
          f"{values['slicer_offset_mv_rise']:.2f} mV (rise) and {values['slicer_offset_mv_fall']:.2f} mV (fall)")
    print(f"# seed {seed}: codes from the logic on the model: {codes.report()}, "
          f"training {figures['training_us'][0]:.3f} us")


def lane_context(values, results):
    pattern = results["pattern"]
    return {
        "first_ck2g": results["clock_up"],
        "latency": pattern[3],
        "channel_delay": channel_delay(values),
        "edge_ps": (values["edge_rise_ps"] + values["edge_fall_ps"]) / 2,
        "sample_offset": results["dram_rx"].figures["slicer_sample_ps"][0] * 1e-12,
    }


def seed_jobs(corner, seeds, checks=None):
    """Every seed's block decks and pattern run, its parameter file and training on the model, and
    then the transistor checks that checks(corner, seed, trained) gives as jobs.

    The clock-up and every seed's pattern run, the longest runs, lead the list, so they start on
    the first free workers. The rest of a seed's jobs follow one another, so its checks start as
    soon as its training is done rather than after the decks of later seeds.
    """
    first = seeds[0]
    jobs = []
    for seed in seeds:
        folder = corner.folder / f"seed{seed}"
        decks = model_params.parameter_jobs(corner, seed, folder, None if seed == first else f"clock_up_seed{first}")
        names = tuple(job.name for job in decks) + ((f"clock_up_seed{first}",) if seed != first else ())

        def trained(results, seed=seed, folder=folder):
            own = model_params.seed_results(results, seed)
            own.setdefault("clock_up", results[f"clock_up_seed{first}"])
            values = model_params.parameters(corner, own, Codes())
            path = folder / "model.params"
            path.write_text(model_params.parameter_text(values, "bench/lane.py", corner.name, seed))
            codes, figures = train_on_model(folder, seed, values, path)
            return {"values": values, "results": own, "codes": codes, "figures": figures}
        jobs += decks + [model_params.Job(f"model_seed{seed}", trained, needs=names)]
        jobs += checks(corner, seed) if checks else []
    leading = [job for job in jobs if job.name.startswith(("clock_up", "pattern_seed"))]
    return model_params.run_jobs(leading + [job for job in jobs if job not in leading])


# TRANSISTOR CHECKS ON THE MODEL'S CODES

def check_pattern_run(corner, seed, codes, first_ck2g):
    """Duty per alignment and spacing per UI at the pad, every code trained and the strobe at its place."""
    seeded = model_params.SeededCorner(corner, seed, corner.folder / f"seed{seed}")
    t, wave, windows, _ = pattern_run(seeded, codes, "check", first_ck2g, CHECK_PATTERNS,
                                      ["driver", "tx", "strobe", "tap"], CHECK_MAX_STEP)
    frames = frame_figures(t, wave, windows)
    duties, spacings = pad_timing(t, wave, windows, frames)
    return (duties, spacings, frames, rise_offsets(t, wave, windows, frames),
            placed_strobe_delay(t, wave, windows, frames))


def placed_strobe_delay(t, wave, windows, frames):
    """The strobe pad's rising crossings after the DQ pad's even crossings, within the strobe's 2 UI.

    Both are taken in the 1100 frames, whose first boundary is even, and the DQ crossings of both
    polarities are averaged over a UI, as the supply deck's delay is measured.
    """
    origin = windows[ZERO] + UI / 2
    spans = pair_frames(windows)
    pad, strobe = wave["v(dq_pad)"], wave["v(dqs_pad)"]
    middle = crossing_level(frames["near"])
    crossings = measure.within(np.concatenate([measure.crossings(t, pad, middle, edge) for edge in ("rise", "fall")]),
                               spans)
    dq = circular_mean(crossings - origin, UI)
    settled = t > spans[0][0]
    strobe_middle = (strobe[settled].max() + strobe[settled].min()) / 2
    rises = measure.within(measure.crossings(t, strobe, strobe_middle, "rise"), spans)
    if len(rises) < 8:
        raise MeasureError(f"{len(rises)} strobe rises in the 1100 frames, fewer than 8")
    return (circular_mean(rises - origin, 2 * UI) - dq) % (2 * UI)


def alternation_prints(delay, results):
    """The supply deck's even-odd alternation of the DQ pad's crossings with the strobe at its placed phase."""
    (phase, values), = results
    print(f"# strobe placed {1e12 * delay:.2f} ps after the DQ pad's even crossings in the check run, "
          f"{1e12 * phase:.2f} ps in the supply deck")
    print(f"dr10_alternation_placed_rise_ps = {1e12 * values['rise']:.4f}")
    print(f"dr10_alternation_placed_fall_ps = {1e12 * values['fall']:.4f}")
    print(f"dr10_alternation_placed_ps = {1e12 * max(abs(value) for value in values.values()):.4f}")


def rise_offsets(t, wave, windows, frames):
    """Mean rising pad edge of each UI boundary in the 1100 frames, from the first frame's start."""
    offsets = model_params.boundary_offsets(t, wave["v(dq_pad)"], crossing_level(frames["near"]), "rise",
                                            windows[ZERO] + UI / 2, pair_frames(windows))
    if len(offsets) != 4:
        raise MeasureError("the 1100 frames leave a UI boundary without a rising edge")
    return np.array([offsets[k] for k in range(4)])


def boundary_error_prints(seed, values, codes, results, offsets):
    """How far the model's DCDL table misses each boundary's move from the mid codes to the trained ones.

    Both runs go through the same transistors under the same seed, so the common latency change is
    taken out and what is left is the model's error at that boundary, with the strobe's move and the
    DCDL table's error in it.
    """
    t, wave, windows, _ = results["pattern"]
    mid = rise_offsets(t, wave, windows, frame_figures(t, wave, windows))
    table = parameter_table(values, "dcdl_delay_ps_c", 2) * 1e-12
    predicted = np.array([table[code] - table[32] for code in codes.dcdl])
    moved = offsets - mid
    error = (moved - moved.mean()) - (predicted - predicted.mean())
    for k in range(4):
        print(f"model_boundary_error_ps_b{k} = {1e12 * error[k]:.4f}")
    print(f"# seed {seed}: rising edges moved " + " ".join(f"{1e12 * m:.2f}" for m in moved - moved.mean())
          + " ps from the mid codes, the DCDL table predicts " + " ".join(
              f"{1e12 * m:.2f}" for m in predicted - predicted.mean()) + " ps")


def delta_prints(seed, values):
    deltas = [values[f"tx_delta_ps_b{k}"] for k in range(4)]
    for k, delta in enumerate(deltas):
        print(f"dr11_delta_ps_b{k} = {delta:.4f}")
    print(f"dr11_even_odd_ps = {deltas[0] + deltas[2] - deltas[1] - deltas[3]:.4f}")
    print(f"# seed {seed}: rise-fall skew at mid codes " + " ".join(f"{delta:.2f}" for delta in deltas) + " ps")


def error_rate(codes, values, figures):
    """The link budget of the byte's worst DQ on this seed's model, every term printed."""
    try:
        terms = link_budget.evaluate(values, codes.ffe, link_budget.trained_from_figures(figures))
    except link_budget.BudgetError as error:
        raise MeasureError(f"link budget: {error}") from error
    print(link_budget.report(terms), end="")


def train_checks(corner, seed):
    model = f"model_seed{seed}"

    # the driver as ZQ calibration leaves it, FFE off, and in mission mode, FFE_P at its trained value
    def zq(results):
        return zq_check(corner, model_codes(results[model]["figures"], calibration=True), seed)

    def mission(results):
        return zq_check(corner, results[model]["codes"], seed, "mission_check")

    def pattern(results):
        trained = results[model]
        return check_pattern_run(corner, seed, trained["codes"], trained["results"]["clock_up"])
    jobs = [model_params.Job(f"zq_seed{seed}", zq, needs=(model,)),
            model_params.Job(f"mission_seed{seed}", mission, needs=(model,)),
            model_params.Job(f"check_seed{seed}", pattern, needs=(model,))]
    if seed == LANE_SEED:
        def strobe(results):
            delay = results[f"check_seed{seed}"][4]
            return delay, supply.strobe_alternation(corner, results[model]["codes"], [delay])
        jobs.append(model_params.Job("placed_strobe", strobe, needs=(f"check_seed{seed}",)))
    return jobs


def train(corner):
    """ZQ, duty and quadrature on transistors at the codes the logic finds on each seed's model."""
    results = seed_jobs(corner, TRAIN_SEEDS, train_checks)
    for seed in TRAIN_SEEDS:
        trained = results[f"model_seed{seed}"]
        values, codes, figures = trained["values"], trained["codes"], trained["figures"]
        seed_summary(seed, values, codes, figures)
        print(f"training_us = {figures['training_us'][0]:.4f}")
        delta_prints(seed, values)
        error_rate(codes, values, figures)

        pullup, pulldown = results[f"zq_seed{seed}"]
        print(f"zq_pullup_ohm = {pullup:.4f}")
        print(f"zq_pulldown_ohm = {pulldown:.4f}")
        pullup, pulldown = results[f"mission_seed{seed}"]
        print(f"mission_pullup_ohm = {pullup:.4f}")
        print(f"mission_pulldown_ohm = {pulldown:.4f}")

        duties, spacings, frames, offsets, _ = results[f"check_seed{seed}"]
        model_frames = {name: numbers[0] for name, numbers in figures.items()
                        if name.startswith("model_frame_") and len(numbers) == 1}
        frame_agreement.print_agreement(frame_agreement.frame_agreement(frames["near"], model_frames, values))
        boundary_error_prints(seed, values, codes, trained["results"], offsets)
        for duty in duties:
            print(f"duty_pct = {duty:.4f}")
        for spacing in spacings:
            print(f"quad_error_ps = {1e12 * abs(spacing - UI):.4f}")
        print(f"# seed {seed}: model duty " + " ".join(f"{d:.2f}" for d in figures["model_duty_pct"])
              + " %, quadrature error " + " ".join(f"{e:.2f}" for e in figures["model_quad_error_ps"]) + " ps")
        if seed == LANE_SEED:
            alternation_prints(*results["placed_strobe"])


def train_lane(corner):
    """The lane seed's codes from the logic on the model, and the context of the PRBS run."""
    trained = seed_jobs(corner, [LANE_SEED])[f"model_seed{LANE_SEED}"]
    values, results, codes, figures = trained["values"], trained["results"], trained["codes"], trained["figures"]
    seed_summary(LANE_SEED, values, codes, figures)
    ctx = lane_context(values, results)
    ctx["vref"] = dram_vref(corner, codes)
    print(f"vref_v = {ctx['vref']:.4f}")
    print("# lane context: " + " ".join(f"{key}={value:.6g}" for key, value in ctx.items()))
    return codes, ctx, figures, values


def dram_vref(corner, codes):
    """VREF halfway between the DRAM pad's levels under long runs of ones and of zeros, trained driver.

    The predrivers take the current and previous bits as DC inputs, so the FFE legs stand as they do
    at the end of a long run, and the channel and package reduce to their DC paths.
    """
    body = part_instances(["driver"])
    body += f"xpre_main main dcc0 dcc1 dcc2 dcc3 dp dn vdd_pre {CORE_GROUND} predrv_main\n"
    body += f"xpre_post post dpp dnp vdd_pre {CORE_GROUND} predrv_post\n"
    body += code_sources(corner, codes) + f"vss_core {CORE_GROUND} 0 dc 0\n"
    for rail in ["vdd_pre", "vdd_drv"]:
        body += dc_source(rail, rail, corner.vdd)
    body += dc_source("ddq_board", "vddq_board", corner.vddq)
    body += "xpackage vddq_board 0 vddq_die vss_die byte_package\nvam_dq vddq_die vddq_dq dc 0\n"
    body += dc_source("term_dq", "vterm_dq", corner.vddq) + dc_source("term", "vterm", corner.vddq)
    body += dc_source("main", "main", 0) + dc_source("post", "post", 0)
    body += dq_channel() + aggressor_sources(0.0, 0, 0.0, active=False)
    control = [".control", "op", 'echo "far_low = $&v(dq_far)"', f"alter vmain dc = {corner.vdd:.6g}",
               f"alter vpost dc = {corner.vdd:.6g}", "op", 'echo "far_high = $&v(dq_far)"', ".endc", ".end"]
    deck = corner.head(f"DRAM pad levels of the trained driver, {corner.name}", LANE_SEED)
    figures, _ = simulate(corner, "dram_levels", deck + body + "\n".join(control) + "\n")
    low, high = figures.get("far_low"), figures.get("far_high")
    if low is None or high is None or not 0 < low < high <= corner.vddq * 1.001:
        raise MeasureError(f"DRAM pad levels low {low} V and high {high} V are not in order")
    return (low + high) / 2


# THE MODEL'S EYE ON THE SAME WORDS

MODEL_VICTIM = 1               # the victim's place among the model's eight lane bits
PRBS_PERIOD = 127


def read_model_eye(dump_path, wave_path):
    """The model's DRAM pad (t, v) in seconds and volts, with the instants and victim bits of its slots."""
    instants, bits, slots = [], [], []
    for number, line in enumerate(Path(dump_path).read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        if (len(fields) != 5 or not fields[0].isdigit() or not measure.NUMBER.fullmatch(fields[1])
                or not re.fullmatch(r"[01]{8}", fields[4])):
            raise MeasureError(f"{dump_path}:{number}: cannot read '{line}'")
        slots.append(int(fields[0]))
        instants.append(float(fields[1]) * 1e-12)
        bits.append(int(fields[4][MODEL_VICTIM]))
    if len(slots) < 2 or np.any(np.diff(slots) != 1):
        raise MeasureError(f"{dump_path}: the model's slots are missing or not consecutive")
    t, wave = measure.read_wrdata(wave_path, ["v"])
    return t * 1e-12, wave["v"], np.array(instants), np.array(bits)


def model_window(bits, first, count):
    """Index of the model's slot that carries bit first of the PRBS7 that the transistor lane sent
    (measure.prbs7), so that count slots from there carry the same bits. Slot 0 is never chosen,
    because the model's waveform starts half a UI before it."""
    bits = np.asarray(bits)
    reference = np.array(measure.prbs7(PRBS_PERIOD))
    if len(bits) < PRBS_PERIOD + count + 1:
        raise MeasureError(f"{len(bits)} model slots hold no window of {count} bits at every PRBS7 phase")
    places = np.arange(PRBS_PERIOD)
    phases = [phase for phase in range(PRBS_PERIOD)
              if np.array_equal(bits[:PRBS_PERIOD], reference[(phase + places) % PRBS_PERIOD])]
    if len(phases) != 1:
        raise MeasureError("the model's victim bits are not the PRBS7 of the transistor lane")
    start = (first - phases[0]) % PRBS_PERIOD
    return start or PRBS_PERIOD


def model_eye(corner, codes, values, first, count):
    """The model's eye profile in mV about its centre on the transistor lane's compared bits.

    The harness trains once more on the same parameters and FFE_P, which must give the same codes,
    and writes its DRAM pad and decisions in mission mode.
    """
    folder = corner.folder / f"seed{LANE_SEED}"
    dump, wave = folder / "model_eye.txt", folder / "model_wave.txt"
    needed = PRBS_PERIOD + count + 2
    figures = harness_run(folder, folder / "model.params", codes.ffe,
                          [f"+eye_dump={dump}", f"+eye_wave={wave}", f"+eye_wave_bits={needed}"],
                          "harness_eye.log")
    if model_codes(figures).report() != codes.report():
        raise SimulationError(f"the model's eye run trained {model_codes(figures).report()}, not {codes.report()}")
    t, v, instants, bits = read_model_eye(dump, wave)
    start = model_window(bits, first, count)
    window = slice(start, start + count)
    if list(bits[window]) != measure.prbs7(first + count)[first:]:
        raise MeasureError("the model's window does not carry the transistor lane's bits")
    return 1e3 * eye_about_centre(t, v, values["vref_v"], instants[window], bits[window])


# THE LANE

def lane(corner):
    """PRBS7 through the channel with the aggressors on the model's codes, and the model's eye beside it."""
    codes, ctx, figures, values = train_lane(corner)
    result = prbs_run(corner, codes, "lane", ctx, LANE_WORDS, True, LANE_MAX_STEP)
    for name in ["errors", "bits", "eye_height_mv", "eye_width_ui", "energy_pj_per_bit",
                 "strobe_energy_pj_per_bit", "strobe_offset_ps", "vref_tap_mean_mv", "vref_tap_pp_mv"]:
        print(f"{name} = {result[name]:.6g}")
    print("# strobe pair power: " + ", ".join(f"{part} {power:.3f} mW" for part, power in
                                               result["strobe_power_mw"].items()))
    for name, offset in result["sample_offsets_ps"].items():
        print(f"{name} = {offset:.4f}")

    # MODEL AGAINST TRANSISTORS
    first, count = result["window"]
    model = model_eye(corner, codes, values, first, count)
    transistor = result["eye_profile_mv"]
    compare = int(np.argmin(np.abs(PROFILE_OFFSETS - COMPARE_OFFSET)))
    if transistor[compare] <= 0:
        raise MeasureError(f"the transistor eye is closed at its centre ({transistor[compare]:.2f} mV)")
    print(f"# eye height about each eye's own centre on bits {first} to {first + count - 1} of the PRBS7")
    print("# offset_ps " + " ".join(f"{1e12 * offset:7.1f}" for offset in PROFILE_OFFSETS))
    print("# lane_mv   " + " ".join(f"{height:7.2f}" for height in transistor))
    print("# model_mv  " + " ".join(f"{height:7.2f}" for height in model))
    print(f"# the model at its own placed instant, {figures['model_strobe_offset_ps'][0]:.2f} ps from its "
          f"centre: {figures['model_eye_height_mv'][0]:.2f} mV over its whole mission")
    print(f"eye_height_centre_mv = {transistor[compare]:.6g}")
    print(f"model_eye_height_mv = {model[compare]:.6g}")
    print(f"model_eye_error_pct = {100 * abs(model[compare] - transistor[compare]) / transistor[compare]:.4f}")
    rail_prints(corner, result)


def rail_figures(corner, t, wave, ctx, sent, launch, compared, window, bits_in_window):
    """Energy by block and die rails' swings over the energy window, and the equal-edge spread at
    both pads of DQ and the strobe.

    The controller pads are read over the compare window moved back by the channel's delay.
    """
    figures = {"energy": rails.energy_by_block(t, wave, corner.vdd, corner.vddq, strobe_termination_ohm(),
                                               *window, bits_in_window),
               "rail_pp_mv": rails.rail_swings(t, wave, *window), "edge_spread_ps": {}}
    t_start, t_stop = compared
    delay = ctx["channel_delay"]
    first_far = launch + ctx["latency"] + delay
    strobe_bits = [n % 2 for n in range(int(round((t_stop - t_start) / UI)) + 8)]
    pads = {
        "dq_pad": (wave["v(dq_pad)"], None, sent, first_far - delay, DQ_HISTORY, -delay),
        "dq_far": (wave["v(dq_far)"], ctx["vref"], sent, first_far, DQ_HISTORY, 0.0),
        "dqs_pad": (wave["v(dqs_pad)"], None, strobe_bits, t_start - delay - 2 * UI, 0, -delay),
        "dqs_far": (wave["v(dqs_far)"], ctx["vref"], strobe_bits, t_start - 2 * UI, 0, 0.0),
    }
    for pad, (v, level, bits_sent, t0, history, shift) in pads.items():
        v = np.asarray(v, dtype=float)
        inside = (t >= t_start + shift) & (t <= t_stop + shift)
        if level is None:
            # the controller pad's swing stands on the die's VSS, so its middle is taken from the pad
            level = (v[inside].max() + v[inside].min()) / 2
        rms, pp = rails.pad_jitter(t, v, level, bits_sent, t0, UI, history, t_start + shift, t_stop + shift)
        figures["edge_spread_ps"][pad] = (1e12 * rms, 1e12 * pp)
    return figures


def rail_prints(corner, result):
    """The energy by block, the die rails' swings and the equal-edge spread at both pads of DQ and the strobe."""
    figures = rail_figures(corner, *result["rails_input"])
    energy = figures["energy"]
    for block in ["clock", "serializer", "predriver", "driver", "strobe", "monitor", "total"]:
        print(f"energy_pj_per_bit_{block} = {energy[block]:.4g}")
    print(f"strobe_energy_share_pct = {energy['strobe_share_pct']:.4g}")
    print(f"# energy by block {energy['total']:.4f} pJ/bit in all, the row's figure (DCDLs, muxes, DQ driver and "
          f"termination) {result['energy_pj_per_bit']:.4f} pJ/bit")
    for rail, swing in figures["rail_pp_mv"].items():
        print(f"rail_pp_mv_{rail} = {swing:.4g}")
    # The strobe is periodic on an uncoupled line from ideal clocks, so its spread is the rails' alone.
    # DQ's also holds crosstalk and ISI from more than DQ_HISTORY bits back.
    for pad, (rms, pp) in figures["edge_spread_ps"].items():
        print(f"edge_spread_rms_ps_{pad} = {rms:.4f}")
        print(f"edge_spread_pp_ps_{pad} = {pp:.4f}")


def aggressors(corner):
    """The eye that the aggressors cost: two lane runs on the same words and codes, aggressors
    switching and quiet, side by side."""
    codes, ctx, *_ = train_lane(corner)
    def run(name, active):
        return prbs_run(corner, codes, name, ctx, AGGRESSOR_WORDS, active, LANE_MAX_STEP)

    with ThreadPoolExecutor(2) as pool:
        switching, quiet = pool.map(run, ["lane_switching", "lane_quiet"], [True, False])
    print(f"# aggressors on and off over {AGGRESSOR_WORDS} words, {quiet['bits']} bits compared")
    for name, result in [("switching", switching), ("quiet", quiet)]:
        print(f"{name}_errors = {result['errors']}")
        print(f"{name}_eye_height_mv = {result['eye_height_mv']:.6g}")
        print(f"{name}_eye_width_ui = {result['eye_width_ui']:.6g}")
    print(f"aggressor_eye_height_mv = {quiet['eye_height_mv'] - switching['eye_height_mv']:.6g}")
    print(f"aggressor_eye_width_ui = {quiet['eye_width_ui'] - switching['eye_width_ui']:.6g}")


BENCHES = {"train": train, "lane": lane, "aggressors": aggressors}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: lane.py {'|'.join(BENCHES)}")
    BENCHES[sys.argv[1]](Corner())
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_min = {sum(usage.ru_utime + usage.ru_stime for usage in used) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError, KeyError, OSError) as failure:
        print(f"lane bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
