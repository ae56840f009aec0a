import math
import numbers
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

# the train bench's check frames, UI order (bit 0 first)
PATTERNS = ["00000000", "11111111", "11001100", "01100110", "00110011", "10011001"]
DAC_BITS = 9

Agreement = namedtuple("Agreement", ["transistors", "model", "error"])


# INPUTS

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise MeasureError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _parameter(values, name):
    if name not in values:
        raise MeasureError(f"the parameters hold no {name}")
    return _number(values[name], name)


# MONITOR TRANSFER

def dac_levels(values):
    """R-2R output of every code in V, summed bit by bit as the model does."""
    low = _parameter(values, "dac_low_v")
    lsb = _parameter(values, "dac_lsb_mv") / 1000
    if lsb <= 0:
        raise MeasureError(f"dac_lsb_mv = {1000 * lsb:g} must be above zero")
    codes = np.arange(2 ** DAC_BITS)
    levels = np.full(len(codes), low)
    for n in range(DAC_BITS):
        weight = (2.0 ** n + _parameter(values, f"dac_bit_error_lsb_b{n}")) * lsb
        levels += np.where((codes >> n) & 1, weight, 0.0)
    falls = np.nonzero(np.diff(levels) <= 0)[0]
    if len(falls):
        raise MeasureError(f"the R-2R falls from code {falls[0]} to {falls[0] + 1}, so a reading has no single code")
    return levels


def lsb_reading(volts, values):
    """The monitor's reading of a pad held at volts, in LSB.

    The tap weights every level of a held pad alike, so only the comparator offset and the R-2R
    stand between the pad and the code. Between codes the reading is the fraction of the step, and
    beyond either end of the R-2R it goes on at the mean step.
    """
    levels = dac_levels(values)
    lsb = _parameter(values, "dac_lsb_mv") / 1000
    target = _number(volts, "the pad voltage") - _parameter(values, "cmp_offset_mv") / 1000
    if target <= levels[0]:
        return (target - levels[0]) / lsb
    if target > levels[-1]:
        return len(levels) - 1 + (target - levels[-1]) / lsb
    code = int(np.searchsorted(levels, target, side="left")) - 1
    return code + (target - levels[code]) / (levels[code + 1] - levels[code])


# AGREEMENT

def frame_agreement(near, figures, values):
    """Per check pattern, the transistors' frame average and the model's, both in LSB, and the
    model less the transistors.

    near holds the transistors' pad averages in V by pattern, figures the model's printed figures
    by name (model_frame_lsb_<pattern>) and values the parameters the model ran on.
    """
    rows = {}
    for pattern in PATTERNS:
        if pattern not in near:
            raise MeasureError(f"the transistor run has no {pattern} frame")
        name = f"model_frame_lsb_{pattern}"
        if name not in figures:
            raise MeasureError(f"the model's figures hold no single {name}; the harness prints it with +frame_report")
        transistors = lsb_reading(_number(near[pattern], f"the transistors' {pattern} frame"), values)
        model = _number(figures[name], name)
        rows[pattern] = Agreement(transistors, model, model - transistors)
    return rows


def worst_error(rows):
    if not rows:
        raise MeasureError("no frames to compare")
    return max((row.error for row in rows.values()), key=abs)


def print_agreement(rows):
    for pattern, row in rows.items():
        print(f"dr13_frame_lsb_model_{pattern} = {row.model:.4f}")
        print(f"dr13_frame_lsb_tx_{pattern} = {row.transistors:.4f}")
        print(f"dr13_frame_error_lsb_{pattern} = {row.error:.4f}")
    worst = abs(worst_error(rows))
    print(f"dr13_frame_error_lsb_worst = {worst:.4f}")
    return worst
