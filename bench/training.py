import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from deck import FIGURE, ROOT, UI, Codes, SimulationError  # noqa: E402
from measure import MeasureError  # noqa: E402
from model_params import EDGE_SHARE, log_figures  # noqa: E402

HARNESS = ROOT / "build" / "harness" / "Vharness"
HARNESS_FIGURES = ["zq_pu", "zq_pd", "main_pu", "main_pd", "dcdl0", "dcdl1", "dcdl2", "dcdl3", "dcdl4", "dcc",
                   "ffe_p", "calibration_main_pu", "calibration_main_pd", "calibration_ffe_p", "training_us",
                   "train_done", "train_fail", "fail_step", "status", "model_eye_height_mv"]
UNITS_GUESS = 40               # ZQ units assumed for the first FFE setting


# FFE FROM THE CHANNEL'S PULSE RESPONSE

def link_budget(grid, step, units, vddq, with_times=False):
    """Peak eye height at the DRAM pad for each FFE setting, by superposition over a PRBS7 period.

    With with_times, also the sampling time of each peak after the symbol's launch, in seconds.
    """
    per_ui = 16
    grid, step = np.asarray(grid, dtype=float), np.asarray(step, dtype=float)
    if len(grid) != len(step) or len(step) < 2 * per_ui or not np.all(np.isfinite(step)):
        raise MeasureError("the step response is short, garbled or of another length than its grid")
    if not np.allclose(np.diff(grid), UI / per_ui, rtol=1e-6, atol=0):
        raise MeasureError("the step response is not sampled at UI/16")
    if units < 2:
        raise MeasureError(f"{units} driver units leave no FFE setting")
    pulse = step - np.concatenate([np.zeros(per_ui), step[:-per_ui]])
    span = min(len(pulse) // per_ui, 127)
    pulse = pulse[:span * per_ui].reshape(span, per_ui)
    bits = np.array(measure.prbs7(127))
    spectra = np.fft.rfft(pulse, n=127, axis=0)
    heights, times = {}, {}
    for taps in range(0, min(16, units // 2)):
        levels = ((units - taps) * bits + taps * (1 - np.roll(bits, 1))) / units
        waves = np.fft.irfft(np.fft.rfft(levels)[:, None] * spectra, n=127, axis=0)
        best, when = -np.inf, 0.0
        for cursor in range(span):
            # symbol n is decided on the sample taken cursor UIs after it was sent
            decided = np.roll(bits, cursor)
            height = waves[decided == 1].min(axis=0) - waves[decided == 0].max(axis=0)
            if height.max() > best:
                best, when = height.max(), (cursor + np.argmax(height) / per_ui) * UI
        heights[taps], times[taps] = best * vddq, when
    return (heights, times) if with_times else heights


def best_taps(heights):
    """The FFE setting of the highest eye; of settings whose eyes round to the same 0.1 mV, the fewest taps."""
    if not heights:
        raise MeasureError("no FFE setting to choose from")
    return max(heights, key=lambda taps: (round(heights[taps], 4), -taps))



# TRAINING ON THE MODEL

def read_parameters(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#")[0].strip()
        if not text:
            continue
        match = FIGURE.match(text)
        if not match or match.group(1) in values:
            raise SimulationError(f"{path}:{number}: cannot read '{line}' or its name is repeated")
        values[match.group(1)] = float(match.group(2))
    return values


def parameter_table(values, prefix, digits):
    entries = []
    while f"{prefix}{len(entries):0{digits}d}" in values:
        entries.append(values[f"{prefix}{len(entries):0{digits}d}"])
    if not entries:
        raise MeasureError(f"the parameters hold no {prefix} table")
    return np.array(entries)


def ffe_setting(values, units):
    """FFE_P of the highest peak eye from the model's own channel step, for this many enabled units."""
    step = parameter_table(values, "dq_step_t", 4)
    grid = np.arange(len(step)) * UI / 16
    return best_taps(link_budget(grid, step, units, values["vddq_v"]))


def channel_delay(values):
    """Controller pad to DRAM pad at mid swing, from the model's DQ step response.

    The step starts half a ramp before the pad crosses mid level, so that half ramp is taken off.
    """
    step = parameter_table(values, "dq_step_t", 4)
    half = step[-1] / 2
    above = np.nonzero(step >= half)[0]
    if step[-1] <= 0 or not len(above) or above[0] == 0:
        raise MeasureError("the DQ step response never rises through half its final value")
    k = above[0]
    crossing = (k - 1 + (half - step[k - 1]) / (step[k] - step[k - 1])) * UI / 16
    lead = (values["edge_rise_ps"] + values["edge_fall_ps"]) * 1e-12 / EDGE_SHARE / 4
    return crossing - lead


def harness_run(folder, params_path, ffe, extra=(), log_name=None):
    """The logic trained on the model by the Verilator harness; every printed figure, in order."""
    if not HARNESS.is_file():
        raise SimulationError(f"no harness at {HARNESS}; run make harness")
    command = [str(HARNESS), f"+params={params_path}", f"+ffe={ffe}", "+frame_report"] + list(extra)
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    (folder / (log_name or f"harness_ffe{ffe}.log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"the harness exited with {result.returncode}; see {folder}")
    figures = log_figures(result.stdout)
    missing = [name for name in HARNESS_FIGURES if len(figures.get(name, [])) != 1]
    if missing:
        raise SimulationError(f"the harness printed no single {', '.join(missing)}; see {folder}")
    return figures


def model_codes(figures, calibration=False):
    """The logic's codes at the end of the harness run, or with calibration the DQ driver's codes
    as the QEC and DCC step left them, FFE off."""
    codes = Codes()
    one = {name: int(round(figures[name][0])) for name in HARNESS_FIGURES
           if name.startswith(("dcdl", "dcc", "zq", "main", "ffe", "calibration"))}
    codes.dcdl = [one[f"dcdl{k}"] for k in range(4)]
    codes.dcdl4, codes.dcc = one["dcdl4"], one["dcc"]
    codes.zq_pu, codes.zq_pd = one["zq_pu"], one["zq_pd"]
    prefix = "calibration_" if calibration else ""
    codes.main_pu, codes.main_pd, codes.ffe = (one[prefix + name] for name in ("main_pu", "main_pd", "ffe_p"))
    return codes


def train_on_model(folder, seed, values, params_path):
    """Codes and figures of the logic trained on the model; FFE_P follows the units ZQ enables."""
    ffe = ffe_setting(values, UNITS_GUESS)
    for _ in range(2):
        figures = harness_run(folder, params_path, ffe)
        if figures["train_done"][0] != 1 or figures["train_fail"][0] != 0:
            raise SimulationError(f"seed {seed}: the logic failed training in step {figures['fail_step'][0]:g}"
                                  f" (status {figures['status'][0]:g})")
        codes = model_codes(figures)
        better = ffe_setting(values, min(codes.zq_pu, codes.zq_pd))
        if better == ffe:
            return codes, figures
        ffe = better
    raise SimulationError(f"seed {seed}: FFE_P does not settle between two trainings")
