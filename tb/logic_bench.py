#!/usr/bin/env python3
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import training  # noqa: E402
from deck import SimulationError  # noqa: E402
from measure import MeasureError  # noqa: E402
from model_params import log_figures  # noqa: E402

HARNESS = ROOT / "build" / "harness" / "Vharness"
NOMINAL = ROOT / "model" / "params" / "nominal.txt"
FOLDER = ROOT / "build" / "logic_bench"

# LIMITS
DUTY_PCT = (48.5, 51.5)
QUAD_ERROR_PS = 2.0
TRAINING_US = 40.0
ZQ_SHARE = 0.02                # ZQ lands within 2 % of its target (DR3)
DRIVER_OHM = (43.2, 52.8)
STROBE_OFFSET_PS = 3.0
# step time-outs at the registers' reset values, in us, and the whole training's own
TIMEOUT_US = {1: 8.0, 2: 30.0, 3: 1.0, 4: 8.0}
TOTAL_TIMEOUT_US = 40.0
CAUSE_TOTAL = 10
CAUSE_UI = 11
BEST_RADIUS = 3                # DCDL0..3 codes searched either side of the trained ones
# How far the trained codes may fall short of the best ones, in LSB of a frame conversion. DCC
# ranks two codes by delta sums in whole LSB, so it cannot order sums closer than one LSB. QEC stops
# with every spacing within one spacing LSB (half a frame LSB) as it reads them, and each reading
# may be one more spacing LSB off.
DCC_TOLERANCE_LSB = 1.0
QEC_TOLERANCE_LSB = 1.0
# the fail flag rises one cycle after a time-out, and the harness sees it at its next ck2g fall
FLAG_DELAY_US = 0.01
# DCDL codes near the trained ones of the nominal parameters, where a backwards step is placed
BACKWARDS_CODES = [19, 28, 33, 48]
# SETTLE at 500 cycles makes a conversion about 1.07 us, so ZQ takes about 14 us and QEC about
# 40 us at three passes. TIMEOUT_CAL gives them 20 and 60 us, so only the total time-out can end it.
SLOW_TRAINING = ["+reg1=500", f"+reg6={60 << 8 | 20}"]
# A slicer's input pair draws two 10 mV sigma threshold offsets, so its offset has 14 mV sigma.
SLICER_TWO_SIGMA_MV = 28.0

class BenchError(Exception):
    pass


# PARAMETERS AND RUNS

def read_parameters(path):
    try:
        return training.read_parameters(path)
    except SimulationError as error:
        raise BenchError(str(error)) from error


def table(values, prefix, digits):
    try:
        return list(training.parameter_table(values, prefix, digits))
    except MeasureError as error:
        raise BenchError(str(error)) from error


def ffe_setting(parameters):
    """FFE_P from the first link budget on the model's own channel step, for 40 enabled units."""
    try:
        return training.ffe_setting(parameters, 40)
    except MeasureError as error:
        raise BenchError(f"link budget: {error}") from error


def run_harness(name, parameters, ffe, override=None, plusargs=()):
    FOLDER.mkdir(parents=True, exist_ok=True)
    command = [str(HARNESS), f"+params={parameters}", f"+ffe={ffe}", f"+best_radius={BEST_RADIUS}"]
    if override:
        path = FOLDER / f"{name}.txt"
        path.write_text("".join(f"{key} = {float(value)!r}\n" for key, value in override.items()))
        command.append(f"+override={path}")
    command += list(plusargs)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (FOLDER / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name}: the harness exited with {result.returncode}; see {FOLDER / name}.log")
    # a name printed more than once keeps every value in order
    figures = log_figures(result.stdout)
    needed = ["train_done", "train_fail", "fail_step", "training_us", "zq_pu", "zq_pd", "main_pu", "main_pd",
              "ffe_p", "calibration_main_pu", "calibration_main_pd", "calibration_ffe_p", "dcdl4", "dcc",
              "mission_prbs_errors", "status"]
    missing = [key for key in needed if key not in figures]
    if missing:
        raise BenchError(f"{name}: the harness printed no {', '.join(missing)}")
    return figures


def one(figures, name):
    values = figures.get(name)
    if not values or len(values) != 1 or not math.isfinite(values[0]):
        raise BenchError(f"no single finite {name}")
    return values[0]


# CHECKS

def trained(figures, parameters):
    """Misses of a training that must finish, each as a line of text."""
    misses = []
    if one(figures, "train_done") != 1 or one(figures, "train_fail") != 0:
        return [f"training did not finish (train_fail {one(figures, 'train_fail'):g}, step "
                f"{one(figures, 'fail_step'):g})"]
    if one(figures, "training_us") > TRAINING_US:
        misses.append(f"training took {one(figures, 'training_us'):.2f} us")
    duties = figures.get("model_duty_pct", [])
    if len(duties) != 4:
        misses.append(f"{len(duties)} duty figures, not 4")
    misses += [f"duty {duty:.2f} %" for duty in duties if not DUTY_PCT[0] <= duty <= DUTY_PCT[1]]
    errors = figures.get("model_quad_error_ps", [])
    if len(errors) != 4:
        misses.append(f"{len(errors)} quadrature figures, not 4")
    misses += [f"quadrature error {error:.2f} ps" for error in errors if error > QUAD_ERROR_PS]

    # ZQ against its own targets: the replica pull-up against rzq, the pull-down against the pull-up
    pullup = table(parameters, "zq_rep_pu_ohm_c", 2)[int(one(figures, "zq_pu"))]
    pulldown = table(parameters, "zq_rep_pd_ohm_c", 2)[int(one(figures, "zq_pd"))]
    if abs(pullup / parameters["rzq_ohm"] - 1) > ZQ_SHARE:
        misses.append(f"pull-up replica {pullup:.1f} ohm against rzq {parameters['rzq_ohm']:.1f}")
    if abs(pulldown / pullup - 1) > ZQ_SHARE:
        misses.append(f"pull-down replica {pulldown:.1f} ohm against the pull-up's {pullup:.1f}")
    for side in ["pullup", "pulldown"]:
        ohm = one(figures, f"model_zq_{side}_ohm")
        if not DRIVER_OHM[0] <= ohm <= DRIVER_OHM[1]:
            misses.append(f"driver {side} {ohm:.1f} ohm")

    # The DQ driver keeps the units that ZQ enabled, FFE_P of them on the post-cursor in mission mode
    # and none while calibrating.
    for side in ["pu", "pd"]:
        units = one(figures, f"zq_{side}")
        for prefix, post in [("", one(figures, "ffe_p")), ("calibration_", 0)]:
            main = one(figures, f"{prefix}main_{side}")
            if one(figures, f"{prefix}ffe_p") != post or main + post != units:
                misses.append(f"{prefix}main_{side} {main:g} and {prefix}ffe_p {one(figures, prefix + 'ffe_p'):g} "
                              f"with zq_{side} {units:g}")

    if abs(one(figures, "model_strobe_offset_ps")) > STROBE_OFFSET_PS:
        misses.append(f"strobe {one(figures, 'model_strobe_offset_ps'):.2f} ps from the eye centre")
    if one(figures, "mission_prbs_errors") != 0:
        misses.append(f"{one(figures, 'mission_prbs_errors'):g} PRBS errors in mission mode")

    # The even-odd status register against the model's own skew, both in ps. The register is a sum
    # of eight conversions, each truncated by up to one LSB, so it may read up to 4 LSB off.
    lsb_ps = frame_lsb_ps(figures, parameters)
    logic_ps = one(figures, "even_odd_lsb") * lsb_ps
    if abs(logic_ps - one(figures, "model_even_odd_ps")) > 4 * lsb_ps:
        misses.append(f"EVEN_ODD reads {logic_ps:.2f} ps against {one(figures, 'model_even_odd_ps'):.2f} ps")
    return misses + against_best_codes(figures, parameters)


def frame_lsb_ps(figures, parameters):
    """One LSB of a frame conversion in ps of high time, from A4 (a 4-UI pulse)."""
    return 4 * parameters["ui_ps"] / one(figures, "a4_lsb")


def against_best_codes(figures, parameters):
    """The trained codes against the best ones that the harness finds on the model near them."""
    misses = []
    lsb_ps = frame_lsb_ps(figures, parameters)
    trained_sum = one(figures, "model_delta_sum_ps")
    best_sum = one(figures, "model_best_delta_sum_ps")
    if abs(trained_sum) - abs(best_sum) > DCC_TOLERANCE_LSB * lsb_ps:
        misses.append(f"DCC {one(figures, 'dcc'):g} leaves a delta sum of {trained_sum:.2f} ps, "
                      f"{best_sum:.2f} ps at code {one(figures, 'best_dcc'):g}")
    trained_error = one(figures, "model_worst_spacing_error_ps")
    best_error = one(figures, "model_best_spacing_error_ps")
    if trained_error - best_error > QEC_TOLERANCE_LSB * lsb_ps:
        best = ", ".join(f"{one(figures, f'best_dcdl{k}'):g}" for k in range(4))
        misses.append(f"DCDL0..3 leave {trained_error:.2f} ps of spacing error, {best_error:.2f} ps at "
                      f"codes {best}")
    return misses


def failed_in(step, cause=None, limit_us=None):
    def check(figures, parameters):
        if one(figures, "train_fail") != 1 or one(figures, "fail_step") != step:
            return [f"expected train_fail in step {step}, got train_fail {one(figures, 'train_fail'):g} "
                    f"in step {one(figures, 'fail_step'):g}"]
        found = (int(one(figures, "status")) >> 8) & 0xF
        if cause is not None and found != cause:
            return [f"expected cause {cause}, got cause {found}"]
        limit = limit_us or min(sum(TIMEOUT_US[k] for k in range(1, step + 1)), TOTAL_TIMEOUT_US)
        if one(figures, "training_us") > limit + FLAG_DELAY_US:
            return [f"failed after {one(figures, 'training_us'):.2f} us, past the {limit:g} us of its time-out"]
        return []
    return check


def fail_cause(figures):
    """The fail cause in bits 11..8 of STATUS."""
    status = one(figures, "status")
    if status != int(status) or not 0 <= status < 1 << 16:
        raise BenchError(f"STATUS reads {status:g}, not a 16-bit register")
    return int(status) >> 8 & 0xF


def failed_with(step, cause):
    def check(figures, parameters):
        misses = failed_in(step)(figures, parameters)
        if not misses and fail_cause(figures) != cause:
            misses.append(f"expected cause {cause}, got cause {fail_cause(figures)}")
        return misses
    return check


def placed_or_flagged(figures, parameters):
    """A training that meets every check, the strobe's placement included, or a flag from the strobe step."""
    if one(figures, "train_fail") == 1:
        return failed_in(4)(figures, parameters)
    return trained(figures, parameters)


# CASES

def clock_errors(sign):
    override = {}
    for phase in range(4):
        alternate = sign * (1 if phase % 2 == 0 else -1)
        override[f"clock_skew_ps_{phase}"] = 4.0 * alternate
        override[f"clock_duty_pct_{phase}"] = 50.0 + 5.0 * alternate
    return override


def delta(mean):
    """Rise-fall skew with the even boundaries 5 ps apart from the odd ones."""
    return {f"tx_delta_ps_b{boundary}": mean + (2.5 if boundary % 2 == 0 else -2.5) for boundary in range(4)}


def short_dcdl(parameters):
    """A DCDL0..3 table of 1.3 ps range, too short for the +-4 ps of bench skew."""
    delays = table(parameters, "dcdl_delay_ps_c", 2)
    override = {f"dcdl_delay_ps_c{code:02d}": delays[0] + 0.02 * code for code in range(len(delays))}
    return override | clock_errors(1)


def dcc_end(parameters, excess):
    """A mean rise-fall skew that DCC code 15 leaves short by excess ps on every boundary."""
    top = table(parameters, "dcc_skew_ps_c", 2)[-1]
    mean = sum(parameters[f"tx_delta_ps_b{k}"] for k in range(4)) / 4
    return {f"tx_delta_ps_b{k}": parameters[f"tx_delta_ps_b{k}"] - mean + top + excess for k in range(4)}


def at_dcc_end(figures, parameters):
    misses = trained(figures, parameters)
    if one(figures, "dcc") != 15 or not int(one(figures, "status")) & 0x40:
        misses.append(f"DCC at {one(figures, 'dcc'):g} with STATUS {int(one(figures, 'status')):#x}, not at "
                      "its end with bit 6 set")
    return misses


def backwards_step(parameters, code):
    """The DCDL0..3 table stepping 0.36 ps backwards at this code, every code above it moved with it."""
    delays = table(parameters, "dcdl_delay_ps_c", 2)
    drop = delays[code] - delays[code - 1] + 0.36
    return {f"dcdl_delay_ps_c{k:02d}": delays[k] - drop for k in range(code, len(delays))}


def backwards_code(parameters, code):
    """One DCDL0..3 code 0.36 ps below the code before it, the rest of the table as it was. QEC's
    loops circled on this at code 28 before they shared one step factor; the whole table moved back
    with the step never made them circle."""
    delays = table(parameters, "dcdl_delay_ps_c", 2)
    return {f"dcdl_delay_ps_c{code:02d}": delays[code - 1] - 0.36}


def eye_centre_at(parameters, nominal, code):
    """Move the strobe path delay so that an eye centre falls on this DCDL4 code."""
    delays = table(parameters, "dcdl4_delay_ps_c", 3)
    placed = int(one(nominal, "dcdl4"))
    centre = delays[placed] - one(nominal, "model_strobe_offset_ps")
    shift = (centre - delays[code]) % parameters["ui_ps"]
    return {"strobe_delay_ps": parameters["strobe_delay_ps"] + shift}


def backward_step(parameters, eighths):
    """The DR16 state: comparator at -42 mV, DCDL0..3 stepping 0.36 ps back at code 33, and the strobe
    a quarter UI plus this many eighths of a UI late."""
    override = backwards_step(parameters, 33)
    override["cmp_offset_mv"] = -42.0
    override["strobe_delay_ps"] = parameters["strobe_delay_ps"] + parameters["ui_ps"] * (0.25 + eighths / 8)
    return override


def dcdl4_codes_a_ui(parameters, nominal, codes, code):
    """A DCDL4 table stretched to this many codes a UI, with an eye centre moved onto this code."""
    delays = table(parameters, "dcdl4_delay_ps_c", 3)
    scale = 127 * parameters["ui_ps"] / (delays[-1] - delays[0]) / codes
    stretched = [delays[0] + (delay - delays[0]) * scale for delay in delays]
    centre = delays[int(one(nominal, "dcdl4"))] - one(nominal, "model_strobe_offset_ps")
    shift = (centre - stretched[code]) % parameters["ui_ps"]
    override = {f"dcdl4_delay_ps_c{k:03d}": value for k, value in enumerate(stretched)}
    override["strobe_delay_ps"] = parameters["strobe_delay_ps"] + shift
    return override


def cases(parameters):
    """(name, override or a function of the nominal figures, plusargs, check)."""
    low = parameters["mon_path_ohm_low"]
    return [
        ("nominal", None, [], trained),
        ("clock_errors_plus", clock_errors(1), [], trained),
        ("clock_errors_minus", clock_errors(-1), [], trained),
        ("delta_plus_3ps", delta(3.0), [], trained),
        ("delta_minus_3ps", delta(-3.0), [], trained),
        ("delta_plus_6ps", delta(6.0), [], trained),
        ("delta_minus_6ps", delta(-6.0), [], trained),
        ("comparator_offset_plus_30mv", {"cmp_offset_mv": 30.0}, [], trained),
        ("comparator_offset_minus_30mv", {"cmp_offset_mv": -30.0}, [], trained),
        ("monitor_level_dependence_3pct", {"mon_path_ohm_high": 1.03 * low}, [], trained),
        ("slicer_offset_2_sigma", {"slicer_offset_mv_rise": SLICER_TWO_SIGMA_MV,
                                   "slicer_offset_mv_fall": -SLICER_TWO_SIGMA_MV}, [], trained),
        ("eye_centre_near_code_0", lambda nominal: eye_centre_at(parameters, nominal, 0), [], trained),
        ("eye_centre_near_code_3", lambda nominal: eye_centre_at(parameters, nominal, 3), [], trained),
        ("eye_centre_near_code_10", lambda nominal: eye_centre_at(parameters, nominal, 10), [], trained),
        ("eye_centre_near_code_117", lambda nominal: eye_centre_at(parameters, nominal, 117), [], trained),
        ("eye_centre_near_code_124", lambda nominal: eye_centre_at(parameters, nominal, 124), [], trained),
        ("eye_centre_near_code_127", lambda nominal: eye_centre_at(parameters, nominal, 127), [], trained),
    ] + [
        (f"backward_step_strobe_{eighths}_eighths", backward_step(parameters, eighths), [], placed_or_flagged)
        for eighths in range(8)
    ] + [
        ("dcdl4_70_codes_a_ui", lambda nominal: dcdl4_codes_a_ui(parameters, nominal, 70, 50), [],
         failed_with(4, CAUSE_UI)),
        ("dcc_end_small_residual", dcc_end(parameters, 0.5), [], at_dcc_end),
        ("dcc_end_large_residual", dcc_end(parameters, 3.0), [], failed_in(2)),
        ("dcdl_range_too_short", short_dcdl(parameters), [], failed_in(2)),
        ("comparator_stuck_at_1", None, ["+cmp_stuck=1"], failed_in(1)),
        ("comparator_stuck_at_0", None, ["+cmp_stuck=0"], failed_in(1)),
        ("zq_resistor_open", {"rzq_ohm": 1e9}, [], failed_in(1)),
        ("zq_resistor_shorted", {"rzq_ohm": 0.01}, [], failed_in(1)),
        ("train_start_twice", None, ["+restart_us=10"], trained),
        ("reset_during_qec", None, ["+reset_us=10"], trained),
    ] + [
        (f"backwards_step_c{code}_comparator_{'plus' if offset > 0 else 'minus'}_42mv",
         backwards_code(parameters, code) | {"cmp_offset_mv": offset}, [], trained)
        for code in BACKWARDS_CODES for offset in (42.0, -42.0)
    ] + [
        ("slow_conversions_total_timeout", None, SLOW_TRAINING, failed_in(2, CAUSE_TOTAL, TOTAL_TIMEOUT_US)),
    ]


def train_once(parameters_path):
    """One training on the parameters with the link budget's FFE, printed as the harness prints it."""
    run_harness("train", parameters_path, ffe_setting(read_parameters(parameters_path)))
    print((FOLDER / "train.log").read_text(), end="")


def selected_cases(parameters, names):
    """Every case, or the named ones in the bench's order; an unknown name fails."""
    every = cases(parameters)
    if names is None:
        return every
    unknown = set(names) - {case[0] for case in every}
    if unknown:
        raise BenchError(f"no case named {', '.join(sorted(unknown))}")
    return [case for case in every if case[0] in names]


def main():
    usage = "usage: logic_bench.py [--train | --cases NAME,...] [PARAMETERS]"
    arguments = sys.argv[1:]
    if arguments[:1] == ["--train"]:
        if len(arguments) != 2:
            raise BenchError(usage)
        train_once(Path(arguments[1]))
        return
    names = None
    if arguments[:1] == ["--cases"]:
        if len(arguments) < 2 or not arguments[1]:
            raise BenchError(usage)
        names = arguments[1].split(",")
        arguments = arguments[2:]
    if len(arguments) > 1:
        raise BenchError(usage)
    parameters_path = Path(arguments[0]) if arguments else NOMINAL
    if not HARNESS.is_file():
        raise BenchError(f"no harness at {HARNESS}; make harness builds it")
    parameters = read_parameters(parameters_path)
    ffe = ffe_setting(parameters)
    failures, count, nominal = 0, 0, None
    for name, override, plusargs, check in selected_cases(parameters, names):
        count += 1
        try:
            if callable(override):
                if nominal is None:
                    raise BenchError("the nominal case gave no figures to place the eye by")
                override = override(nominal)
            figures = run_harness(name, parameters_path, ffe, override, plusargs)
            if name == "nominal":
                nominal = figures
            misses = check(figures, parameters)
        except BenchError as error:
            misses = [str(error)]
        failures += len(misses)
        print(f"# {name}: " + ("pass" if not misses else "FAIL: " + "; ".join(misses)))
    print(f"failures = {failures}")
    print(f"cases = {count}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
