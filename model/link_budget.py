#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, special

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

LANES = 8
VICTIM = 1                     # position of the lane the logic drives
PER_UI = 16                    # step response points a UI
RJ_PS = 0.5                    # least random jitter of the sampling instant, rms
NOISE_MV = 1.0                 # least random noise at the slicer input, rms
BER_FLOOR_LOG10 = -40.0
TARGET_LOG10 = -12.0           # the margins are taken where the worst DQ reaches this rate
DRIVER_OHM = 48.0              # driver target when no trained codes are given
BINS_PER_SIGMA = 20            # voltage grid of the spreads against the noise
RJ_REACH = 14.0                # jitter sigmas integrated each side; beyond, the weight is under 1e-42
COARSE_STEP_PS = 1.0           # phase step away from the instants, out to EYE_REACH UI either side
EYE_REACH = 0.75
SEARCH_STEPS = 40              # bracket widenings, and root iterations, of a margin search
WIDEN = 1.5
FFE_MAX = 15
LEAST_BITS = 1_000_000         # bits a DQ of a counted run

NOISE_TERMS = ("noise_slicer_mv", "noise_termination_mv", "noise_vref_mv")
JITTER_TERMS = ("jitter_dcdl_ps", "jitter_serializer_ps", "jitter_predriver_ps", "jitter_strobe_ps",
                "jitter_supply_ps")
TERM = re.compile(r"^(noise_[a-z0-9]+(_[a-z0-9]+)*_mv|jitter_[a-z0-9]+(_[a-z0-9]+)*_ps)$")
STATED = ("supply_noise_rms_mv", "supply_sensitivity_ps_per_mv_")   # printed, not summed

SCALARS = ["ui_ps", "vddq_v", "edge_rise_ps", "edge_fall_ps", "strobe_pad_delay_ps", "strobe_delay_ps",
           "strobe_delta_ps", "slicer_offset_mv_rise", "slicer_offset_mv_fall", "slicer_aperture_ps",
           "vref_v"]


class BudgetError(Exception):
    pass


# INPUTS

def read_parameters(path):
    values = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(text.splitlines(), 1):
        body = line.split("#")[0].strip()
        if not body:
            continue
        match = FIGURE.match(body)
        if not match:
            raise BudgetError(f"{path}:{number}: cannot read '{line}'")
        if match.group(1) in values:
            raise BudgetError(f"{path}:{number}: {match.group(1)} given twice")
        values[match.group(1)] = float(match.group(2))
    return values


def read_figures(path):
    """Every name = number line of a harness log, each name with all its values in order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def table(values, prefix, digits):
    entries = []
    while f"{prefix}{len(entries):0{digits}d}" in values:
        entries.append(values[f"{prefix}{len(entries):0{digits}d}"])
    if not entries:
        raise BudgetError(f"the parameters hold no {prefix} table")
    stray = [name for name in values if name.startswith(prefix) and name[len(prefix):].isdigit()
             and int(name[len(prefix):]) >= len(entries)]
    if stray:
        raise BudgetError(f"{prefix} table has a gap before {sorted(stray)[0]}")
    return np.array(entries)


def scalar(values, name):
    if name not in values:
        raise BudgetError(f"the parameters give no {name}")
    if not math.isfinite(values[name]):
        raise BudgetError(f"{name} is not a finite number")
    return values[name]


def single(figures, name):
    found = figures.get(name, [])
    if len(found) != 1 or not math.isfinite(found[0]):
        raise BudgetError(f"the trained figures give {len(found)} values of {name}, not one finite value")
    return found[0]


def trained_from_figures(figures):
    """The trained state from a harness log's figures (a dict of name to list of values)."""
    trained = {}
    for name in ("model_duty_pct", "model_quad_error_ps", "model_sampling_offset_ps", "model_sampled_ui"):
        found = figures.get(name, [])
        if len(found) != 4 or not all(math.isfinite(value) for value in found):
            raise BudgetError(f"the trained figures give {len(found)} values of {name}, not four")
        trained[name] = list(found)
    trained["zq_pu"] = single(figures, "zq_pu")
    trained["zq_pd"] = single(figures, "zq_pd")
    if single(figures, "train_done") != 1:
        raise BudgetError("the trained figures come from a run whose training did not finish")
    return trained


# STEP RESPONSES
# Linear between points and settled after the last, as the model reads them.

class Step:
    def __init__(self, samples, spacing):
        self.points = np.asarray(samples, dtype=float)
        self.spacing = spacing
        self.final = self.points[-1]
        self.area = np.concatenate([[0.0], np.cumsum((self.points[:-1] + self.points[1:]) / 2)])

    @property
    def duration(self):
        return self.spacing * (len(self.points) - 1)

    def at(self, tau):
        position = np.asarray(tau, dtype=float) / self.spacing
        inside = np.interp(position, np.arange(len(self.points)), self.points)
        return np.where(position <= 0.0, 0.0, inside)

    def integral(self, tau):
        position = np.asarray(tau, dtype=float) / self.spacing
        last = len(self.points) - 1
        inside = np.clip(position, 0.0, last)
        index = np.minimum(np.floor(inside).astype(int), last - 1)
        fraction = inside - index
        rise = self.points[index + 1] - self.points[index]
        result = self.area[index] + self.points[index] * fraction + rise * fraction ** 2 / 2
        result = result + self.final * np.maximum(position - last, 0.0)
        return np.where(position <= 0.0, 0.0, result) * self.spacing

    def mean(self, tau, aperture):
        """Mean over an aperture centred on tau; a zero aperture is a point sample."""
        if aperture <= 0.0:
            return self.at(tau)
        tau = np.asarray(tau, dtype=float)
        return (self.integral(tau + aperture / 2) - self.integral(tau - aperture / 2)) / aperture

    def half_time(self):
        half = self.final / 2
        sign = 1.0 if self.final > 0 else -1.0
        for i in range(1, len(self.points)):
            if (self.points[i] - half) * sign >= 0:
                return self.spacing * (i - 1 + (half - self.points[i - 1]) / (self.points[i] - self.points[i - 1]))
        return self.duration


# LANE

class Lane:
    """The byte's channel and one DQ's driver levels at the given codes and FFE setting."""

    def __init__(self, values, ffe_p, up_units, down_units):
        for name in SCALARS:
            scalar(values, name)
        self.ui = values["ui_ps"]
        self.vddq = values["vddq_v"]
        self.vref = values["vref_v"]
        self.aperture = values["slicer_aperture_ps"]
        self.strobe_pad_delay = values["strobe_pad_delay_ps"]
        self.strobe_delay = values["strobe_delay_ps"]
        self.strobe_delta = values["strobe_delta_ps"]
        self.offsets = (values["slicer_offset_mv_rise"] / 1000, values["slicer_offset_mv_fall"] / 1000)
        if self.ui <= 0 or self.vddq <= 0:
            raise BudgetError("ui_ps and vddq_v must be positive")
        if not 0.0 <= self.aperture <= self.ui:
            raise BudgetError(f"slicer_aperture_ps = {self.aperture:g} must lie between 0 and one UI")
        if not 0.0 < self.vref < self.vddq:
            raise BudgetError(f"vref_v = {self.vref:g} lies outside the rails")

        steps = [table(values, prefix, 4) for prefix in ("dq_step_t", "xtalk_step_t", "rail_step_mv_t")]
        if len({len(points) for points in steps}) != 1 or not 256 <= len(steps[0]) <= 10000:
            raise BudgetError("the step responses must have one length of 256 to 10000 points")
        if not all(np.all(np.isfinite(points)) for points in steps):
            raise BudgetError("a step response holds a value that is not finite")
        spacing = self.ui / PER_UI
        self.dq = Step(steps[0], spacing)
        self.xtalk = Step(steps[1], spacing)
        self.rail = Step(steps[2] / 1000, spacing)
        if not 0.0 < self.dq.final <= 1.0:
            raise BudgetError(f"dq_step settles at {self.dq.final:g} of VDDQ, outside 0 to 1")
        self.step_lead = (values["edge_rise_ps"] + values["edge_fall_ps"]) / 2 / 0.6 / 2
        self.dq_delay = self.dq.half_time() - self.step_lead

        self.ffe_p = int(ffe_p)
        self.up_units = int(up_units)
        self.down_units = int(down_units)
        pull_up, pull_down = table(values, "drv_pu_ohm_c", 2), table(values, "drv_pd_ohm_c", 2)
        if not (1 <= self.up_units < len(pull_up) and 1 <= self.down_units < len(pull_down)):
            raise BudgetError(f"driver codes {self.up_units} and {self.down_units} lie outside the tables")
        if self.ffe_p < 0 or self.ffe_p > FFE_MAX:
            raise BudgetError(f"ffe_p {self.ffe_p} outside 0 to {FFE_MAX}")
        if self.ffe_p and not (2 * self.ffe_p < self.up_units and 2 * self.ffe_p < self.down_units):
            raise BudgetError(f"ffe_p {self.ffe_p} needs more than twice its units enabled")
        self.level = self.levels(pull_up[self.up_units], pull_down[self.down_units])

    def levels(self, up_ohm, down_ohm):
        """Thevenin level in VDDQ, indexed [previous bit][bit]; ffe_p units drive the inverted previous bit."""
        up_main = 1.0 if self.ffe_p == 0 else (self.up_units - self.ffe_p) / self.up_units
        down_main = 1.0 if self.ffe_p == 0 else (self.down_units - self.ffe_p) / self.down_units
        level = np.zeros((2, 2))
        for previous in (0, 1):
            for now in (0, 1):
                up = (up_main * now + (1 - up_main) * (1 - previous)) / up_ohm
                down = (down_main * (1 - now) + (1 - down_main) * previous) / down_ohm
                level[previous, now] = up / (up + down)
        return level

    # CURSORS
    # Slot j holds its level from its edge at j UI to the next edge; t counts from slot 0's edge.
    def pulses(self, response, t, aperture):
        """(first slot, pulse of every slot at t) through one step response."""
        reach = self.step_lead + aperture / 2
        newest = math.ceil((t + reach) / self.ui)
        oldest = math.floor((t + self.step_lead - aperture / 2 - response.duration) / self.ui) - 1
        slots = np.arange(oldest, newest + 1)
        tau = t - slots * self.ui + self.step_lead
        pulse = response.mean(tau, aperture) - response.mean(tau - self.ui, aperture)
        # rounding leaves specks where a settled response cancels; they would cost trellis steps
        pulse[np.abs(pulse) < 1e-12] = 0.0
        return oldest, pulse

    def linear_taps(self):
        """Weights of a bit in its own slot's level and in the next one's, averaged over the other bit."""
        own = np.mean(self.level[:, 1] - self.level[:, 0])
        next_slot = np.mean(self.level[1, :] - self.level[0, :])
        return own, next_slot

    def eye_centre(self):
        """Half a UI from the circular mean of the PRBS7 waveform's crossings of vref."""
        bits = prbs7()
        shares = self.level[np.roll(bits, 1), bits]
        period = len(bits)
        phases = np.arange(32) * self.ui / 32
        wave = np.empty((period, len(phases)))
        for column, phase in enumerate(phases):
            first, pulse = self.pulses(self.dq, phase, 0.0)
            slots = first + np.arange(len(pulse))
            spread = np.zeros(period)
            np.add.at(spread, (-slots) % period, pulse)
            wave[:, column] = np.real(np.fft.ifft(np.fft.fft(shares) * np.fft.fft(spread)))
        wave = self.vddq * (1 - self.dq.final + wave.ravel())
        times = (np.arange(period)[:, None] * self.ui + phases[None, :]).ravel()
        above = wave > self.vref
        cross = np.nonzero(above != np.roll(above, -1))[0]
        if not len(cross):
            raise BudgetError("the data waveform never crosses vref")
        following = (cross + 1) % len(wave)
        fraction = (self.vref - wave[cross]) / (wave[following] - wave[cross])
        crossing = times[cross] + fraction * self.ui / 32
        angle = np.angle(np.mean(np.exp(2j * np.pi * crossing / self.ui)))
        centre = angle / (2 * np.pi) * self.ui + self.ui / 2
        return self.in_window(centre)

    def in_window(self, t):
        """t moved by whole UIs into the window whose DRAM pad shows slot 0."""
        return t - self.ui * math.floor((t - self.dq_delay) / self.ui)


def prbs7():
    state, bits = 0x7F, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


# SPREADS
# A spread is a sum's probability on a voltage grid, with the probability-weighted mean of the
# values in each bin kept beside it. The mean places the mass exactly, so a bin as wide as a
# twentieth of the noise costs little accuracy in the tails.

def point(value=0.0, weight=1.0, width=1.0):
    return (round(value / width), np.array([weight]), np.array([weight * value]))


def merged(spreads):
    spreads = [spread for spread in spreads if spread is not None]
    low = min(spread[0] for spread in spreads)
    high = max(spread[0] + len(spread[1]) for spread in spreads)
    probability, moment = np.zeros(high - low), np.zeros(high - low)
    for start, p, m in spreads:
        probability[start - low:start - low + len(p)] += p
        moment[start - low:start - low + len(m)] += m
    return low, probability, moment


def convolved(a, b):
    return (a[0] + b[0], np.convolve(a[1], b[1]), np.convolve(a[2], b[1]) + np.convolve(a[1], b[2]))


def power(spread, count, width):
    result = point(width=width)
    for _ in range(count):
        result = convolved(result, spread)
    return result


def trellis(weights, level, width, forced=None):
    """Spread of the sum over slots of level[previous bit][bit] times each slot's weight, for random
    bits except the forced ones ({slot index: bit}, index 0 the first weight, -1 the bit before it)."""
    forced = forced or {}
    active = [index for index, weight in enumerate(weights) if weight != 0.0 or index in forced]
    if not active:
        return point(width=width)
    states = [None, None]
    before = active[0] - 1
    for bit in (0, 1):
        if forced.get(before, bit) == bit:
            states[bit] = point(weight=1.0 if before in forced else 0.5, width=width)
    # Each step is written out rather than built from merged(), because this loop sets the
    # budget's run time.
    for index in range(active[0], active[-1] + 1):
        weight = weights[index]
        following = [None, None]
        for now in (0, 1):
            if forced.get(index, now) != now:
                continue
            share = 1.0 if index in forced else 0.5
            parts = []
            for previous, state in enumerate(states):
                if state is not None:
                    value = level[previous, now] * weight
                    parts.append((state[0] + round(value / width), state[1], state[2] + state[1] * value))
            if len(parts) == 1:
                start, probability, moment = parts[0]
                following[now] = (start, probability * share, moment * share)
                continue
            low = min(part[0] for part in parts)
            size = max(part[0] + len(part[1]) for part in parts) - low
            probability, moment = np.zeros(size), np.zeros(size)
            for start, p, m in parts:
                probability[start - low:start - low + len(p)] += p
                moment[start - low:start - low + len(m)] += m
            following[now] = (low, probability * share, moment * share)
        states = following
    return merged(states)


# RANDOM NOISE AND JITTER

def measured_terms(values):
    """Every noise_<term>_mv and jitter_<term>_ps line of the parameters, as two dicts."""
    noise, jitter = {}, {}
    for name, value in values.items():
        if not name.startswith(("noise_", "jitter_")):
            continue
        if not TERM.match(name):
            raise BudgetError(f"{name} is neither a noise_<term>_mv nor a jitter_<term>_ps line")
        if not (math.isfinite(value) and value >= 0.0):
            raise BudgetError(f"{name} = {value:g} is not an rms value")
        (noise if name.startswith("noise_") else jitter)[name] = value
    missing = [name for name in NOISE_TERMS + JITTER_TERMS if name not in noise and name not in jitter]
    if missing:
        raise BudgetError(f"the parameters give no {', '.join(missing)}")
    return noise, jitter


def quadrature(terms):
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def random_terms(values, rj_ps=None, noise_mv=None):
    """The jitter and noise the budget assumes, with every term behind them.

    Each is the larger of its sum and the least value. A stated value (a long run's, a test's)
    takes the place of the parameter file's sum.
    """
    figures = {}
    if rj_ps is None or noise_mv is None:
        noise, jitter = measured_terms(values)
        figures.update(noise)
        figures.update(jitter)
        for name in sorted(values):
            if name.startswith(STATED):
                figures[name] = values[name]
        figures["noise_measured_mv"] = quadrature(noise)
        figures["rj_measured_ps"] = quadrature(jitter)
    for name, stated in (("noise_stated_mv", noise_mv), ("rj_stated_ps", rj_ps)):
        if stated is not None:
            if not (math.isfinite(stated) and stated > 0.0):
                raise BudgetError(f"{name} = {stated} is not above zero")
            figures[name] = stated
    noise_sum = figures.get("noise_stated_mv", figures.get("noise_measured_mv"))
    rj_sum = figures.get("rj_stated_ps", figures.get("rj_measured_ps"))
    figures["noise_rms_mv"] = max(noise_sum, NOISE_MV)
    figures["rj_rms_ps"] = max(rj_sum, RJ_PS)
    return figures


# BIT ERROR RATE AT ONE INSTANT
# The sums over slots do not depend on the noise, so they are kept and any noise is applied later.

def sums_at(lane, t, neighbours, width, strobe_shift):
    """Every (log weight, log probabilities, means, decided bit, thresholds of both slicers) of a
    DQ sampled t after slot 0's edge.

    strobe_shift places the strobe's edges (DCDL4's delay, from the nominal instant), because
    the strobe's own rail bounce does not move with the sampling jitter.
    """
    first, dq = lane.pulses(lane.dq, t, lane.aperture)
    xfirst, xtalk = lane.pulses(lane.xtalk, t, lane.aperture)
    late = t - lane.dq_delay
    rfirst, rail = lane.pulses(lane.rail, late, 0.0)

    # every term on one slot range, the decided slot and the one shown at the late instant inside
    shown = math.floor(late / lane.ui)
    oldest = min(first, xfirst, rfirst, shown - 1, -1)
    newest = max(first + len(dq), xfirst + len(xtalk), rfirst + len(rail), 1) - 1

    def placed(start, values):
        row = np.zeros(newest - oldest + 1)
        row[start - oldest:start - oldest + len(values)] = values
        return row

    dq, xtalk, rail = placed(first, dq) * lane.vddq, placed(xfirst, xtalk) * lane.vddq, placed(rfirst, rail)
    constant = lane.vddq * (1 - lane.dq.final - neighbours * lane.xtalk.final)
    quiet = LANES - 1 - neighbours

    # The strobe is low, its pull-down on, in odd slots.
    strobe = []
    lag = late + lane.step_lead - lane.strobe_pad_delay - strobe_shift
    slots = np.arange(math.floor((lag - lane.rail.duration) / lane.ui) - 1, math.ceil(lag / lane.ui) + 2)
    for parity in (0, 1):
        edges = slots * lane.ui + lane.strobe_pad_delay + strobe_shift
        tau = late - edges + lane.step_lead
        pulse = lane.rail.at(tau) - lane.rail.at(tau - lane.ui)
        strobe.append(float(np.sum(((slots + parity) % 2) * pulse)))

    # the other lanes' spreads depend on the bounce's scale alone, so each is built once
    lanes = {}
    sums = []
    for decided in (0, 1):
        # the own pull-down's share at the late instant scales the whole bounce
        free = sorted({shown - 1, shown} - {0})
        for combination in range(2 ** len(free)):
            forced = {0: decided}
            forced.update({slot: (combination >> k) & 1 for k, slot in enumerate(free)})
            weight = 0.5 ** len(free)
            scale = lane.dq.final * (1 - lane.level[forced[shown - 1], forced[shown]])
            indexed = {slot - oldest: bit for slot, bit in forced.items()}
            victim = trellis(dq - scale * rail, lane.level, width, indexed)
            if scale not in lanes:
                near = power(trellis(xtalk - scale * rail, lane.level, width), neighbours, width)
                others = power(trellis(-scale * rail, lane.level, width), quiet, width)
                lanes[scale] = convolved(near, others)
            _, probability, moment = convolved(victim, lanes[scale])
            held = probability > 0
            base = constant + scale * LANES * np.sum(rail)
            thresholds = [lane.vref + lane.offsets[slicer] - base - scale * strobe[slicer] for slicer in (0, 1)]
            sums.append((math.log(weight / 2), np.log(probability[held]), moment[held] / probability[held],
                         decided, thresholds))
    return sums


def log_ber_of(sums, sigma):
    """log BER of the rise and fall slicers from sums_at's terms with Gaussian noise of sigma (V)."""
    results = [[], []]
    for log_weight, log_probability, mean, decided, thresholds in sums:
        for slicer in (0, 1):
            z = (thresholds[slicer] - mean) / sigma if decided else (mean - thresholds[slicer]) / sigma
            results[slicer].append(log_weight + special.logsumexp(log_probability + special.log_ndtr(z)))
    return [special.logsumexp(result) for result in results]


def log_ber_at(lane, t, neighbours, noise, strobe_shift):
    """log BER of the rise and fall slicers for a DQ sampled t after slot 0's edge, noise in V."""
    return log_ber_of(sums_at(lane, t, neighbours, noise / BINS_PER_SIGMA, strobe_shift), noise)


# JITTER

def log_ber_jittered(phases, log_ber, instant, deterministic, rj):
    """log BER at instant with a dual-Dirac of the given peak-to-peak width and Gaussian jitter,
    from log BER against sampling phase (linear in between, held beyond the ends)."""
    jitter = np.linspace(-RJ_REACH * rj, RJ_REACH * rj, 561)
    density = -jitter ** 2 / (2 * rj ** 2) - math.log(rj * math.sqrt(2 * math.pi))
    step = np.full(len(jitter), jitter[1] - jitter[0])
    step[[0, -1]] /= 2
    terms = []
    for side in (-0.5, 0.5):
        at = np.interp(instant + side * deterministic + jitter, phases, log_ber)
        terms.append(special.logsumexp(at + density + np.log(step)) + math.log(0.5))
    return special.logsumexp(terms)


# SAMPLING INSTANTS
# Boundary k's strobe edge clocks the rise slicer for even k and the fall slicer for odd k. Each
# of the four instants sits at its own offset from the centre of the eye it decides.

def sampling_instants(lane, trained):
    """(the four instants from slot 0's edge, their mean, the UI each decides)."""
    offsets = np.array(trained["model_sampling_offset_ps"], dtype=float)
    decided = [int(value) for value in trained["model_sampled_ui"]]
    if len(offsets) != 4 or not np.all(np.isfinite(offsets)):
        raise BudgetError("model_sampling_offset_ps must hold four finite values")
    if np.any(np.abs(offsets) > lane.ui / 2):
        raise BudgetError(f"a sampling offset of {offsets[np.argmax(np.abs(offsets))]:g} ps lies beyond half a UI")
    if any(decided[k] != (decided[0] + k) % 4 for k in range(4)) or list(trained["model_sampled_ui"]) != decided:
        raise BudgetError(f"model_sampled_ui {trained['model_sampled_ui']} is not boundary order moved by a "
                          "whole number of UIs")
    centre = lane.eye_centre()
    instant = lane.in_window(centre + offsets.mean())
    return instant + offsets - offsets.mean(), instant, decided


def worst(bers):
    """Position of the highest of the bit error rates (the first on a tie)."""
    if not len(bers):
        raise BudgetError("no DQ to pick from")
    return int(np.argmax(bers))


def neighbour_count(position):
    return (position > 0) + (position < LANES - 1)


# BUDGET

class Budget:
    """The byte's BER at any noise and jitter around its trained state."""

    def __init__(self, values, ffe_p, trained, rj_ps, noise_mv):
        for name in ("model_duty_pct", "model_quad_error_ps", "model_sampling_offset_ps", "model_sampled_ui"):
            found = trained.get(name)
            if found is None or len(found) != 4 or not all(math.isfinite(value) for value in found):
                raise BudgetError(f"trained {name} must hold four finite values")
        for name in ("zq_pu", "zq_pd"):
            if name not in trained or not math.isfinite(trained[name]):
                raise BudgetError(f"trained {name} is missing or not finite")
        if trained["zq_pu"] != int(trained["zq_pu"]) or trained["zq_pd"] != int(trained["zq_pd"]):
            raise BudgetError("trained ZQ codes must be whole numbers")

        self.lane = lane = Lane(values, ffe_p, trained["zq_pu"], trained["zq_pd"])
        self.rj, self.noise = rj_ps, noise_mv
        self.instants, self.instant, self.decided = sampling_instants(lane, trained)
        self.centre = lane.eye_centre()
        self.offsets = list(trained["model_sampling_offset_ps"])
        self.strobe_shift = self.instant - lane.strobe_delay - lane.strobe_delta / 2

        # Each UI's edges move by its quadrature error and by its 1100 pulse's duty error over
        # the 4-UI period; the sign of neither is known, so each is a dual Dirac of that width.
        by_ui = [quad + abs(duty - 50) / 100 * 4 * lane.ui
                 for duty, quad in zip(trained["model_duty_pct"], trained["model_quad_error_ps"])]
        if min(by_ui) < 0:
            raise BudgetError("a quadrature error below zero")
        self.by_ui = by_ui
        self.deterministic = [by_ui[ui] for ui in self.decided]

        # Fine phases cover the assumed jitter, and are kept for any noise; coarse ones reach past
        # the eye's edges for a wider jitter and are held at the assumed noise.
        reach = RJ_REACH * rj_ps + max(by_ui) / 2
        step = min(rj_ps / 2, COARSE_STEP_PS)
        self.fine = np.arange(min(self.instants) - reach - step, max(self.instants) + reach + 2 * step, step)
        span = EYE_REACH * lane.ui
        coarse = np.arange(min(self.instants) - span, max(self.instants) + span, COARSE_STEP_PS)
        coarse = coarse[(coarse < self.fine[0]) | (coarse > self.fine[-1])]
        sigma = noise_mv / 1000
        self.sums, self.curves = {}, {}
        for neighbours in sorted({neighbour_count(position) for position in range(LANES)}):
            self.sums[neighbours] = [sums_at(lane, t, neighbours, sigma / BINS_PER_SIGMA, self.strobe_shift)
                                     for t in self.fine]
            outer = [log_ber_at(lane, t, neighbours, sigma, self.strobe_shift) for t in coarse]
            inner = [log_ber_of(sums, sigma) for sums in self.sums[neighbours]]
            order = np.argsort(np.concatenate([self.fine, coarse]))
            self.curves[neighbours] = (np.concatenate([self.fine, coarse])[order],
                                       np.array(inner + outer).reshape(-1, 2)[order])

    def fine_curves(self, noise_mv):
        sigma = noise_mv / 1000
        return {neighbours: (self.fine, np.array([log_ber_of(sums, sigma) for sums in rows]))
                for neighbours, rows in self.sums.items()}

    def rates(self, curves, rj_ps, shift=0.0):
        """log10 BER of each DQ position, and of each instant for every neighbour count, with every
        instant moved by shift (ps)."""
        by_neighbours, instants = {}, {}
        for neighbours, (phases, curve) in curves.items():
            each = [log_ber_jittered(phases, curve[:, k % 2], self.instants[k] + shift, self.deterministic[k], rj_ps)
                    - math.log(4) for k in range(4)]
            by_neighbours[neighbours] = special.logsumexp(each) / math.log(10)
            instants[neighbours] = [(value + math.log(4)) / math.log(10) for value in each]
        return [by_neighbours[neighbour_count(position)] for position in range(LANES)], instants

    def worst_at(self, noise_mv=None, rj_ps=None):
        """log10 BER of the worst DQ; the noise may move within the fine phases only."""
        curves = self.curves if noise_mv is None else self.fine_curves(noise_mv)
        return max(self.rates(curves, self.rj if rj_ps is None else rj_ps)[0])

    def margin_noise(self):
        """The noise (mV rms) at which the worst DQ reaches the target rate with the assumed jitter."""
        return search(lambda noise: self.worst_at(noise_mv=noise) - TARGET_LOG10, self.noise,
                      self.noise / 4, 1000 * self.lane.vddq / 4, "noise")

    def margin_jitter(self):
        """The jitter (ps rms) at which the worst DQ reaches the target rate with the assumed noise."""
        return search(lambda rj: self.worst_at(rj_ps=rj) - TARGET_LOG10, self.rj, self.rj / 8,
                      self.lane.ui / 4, "jitter")


def search(function, start, lowest, highest, what):
    """Root of an increasing function, bracketed by widening from start within [lowest, highest]."""
    value = function(start)
    low, high = start, start
    low_value = high_value = value
    for _ in range(SEARCH_STEPS):
        if low_value <= 0.0 <= high_value and low != high:
            break
        if value < 0.0:
            if high >= highest:
                raise BudgetError(f"the worst DQ stays under 1e{TARGET_LOG10:.0f} up to {what} {highest:g}")
            low, low_value = high, high_value
            high = min(high * WIDEN, highest)
            high_value = function(high)
        else:
            if low <= lowest:
                raise BudgetError(f"the worst DQ stays over 1e{TARGET_LOG10:.0f} down to {what} {lowest:g}")
            high, high_value = low, low_value
            low = max(low / WIDEN, lowest)
            low_value = function(low)
    else:
        raise BudgetError(f"no bracket of the {what} margin in {SEARCH_STEPS} steps")
    if low_value == 0.0:
        return low
    root, result = optimize.brentq(function, low, high, xtol=1e-4 * start, maxiter=SEARCH_STEPS,
                                   full_output=True, disp=False)
    if not result.converged:
        raise BudgetError(f"the {what} margin search is undecided after {SEARCH_STEPS} iterations")
    return root


# EVALUATION

def evaluate(values, ffe_p, trained, rj_ps=None, noise_mv=None, margins=True):
    """Every figure of the budget. Without stated values, the noise and jitter are the parameter
    file's measured terms, which must be there."""
    figures = random_terms(values, rj_ps, noise_mv)
    budget = Budget(values, ffe_p, trained, figures["rj_rms_ps"], figures["noise_rms_mv"])
    lane = budget.lane
    dq_log_ber, instants = budget.rates(budget.curves, budget.rj)

    position = worst(dq_log_ber)
    each = instants[neighbour_count(position)]
    figures.update({
        "ber_log10": max(dq_log_ber[position], BER_FLOOR_LOG10),
        "ber_floored": int(dq_log_ber[position] < BER_FLOOR_LOG10),
        "ber_log10_unfloored": dq_log_ber[position],
        "worst_dq": position,
        "dq_ber_log10": [max(value, BER_FLOOR_LOG10) for value in dq_log_ber],
        "dq_ber_log10_unfloored": dq_log_ber,
        "instant_ber_log10": [max(value, BER_FLOOR_LOG10) for value in each],
        "instant_ber_log10_unfloored": each,
        "worst_instant": worst(each),
    })
    if margins:
        figures["margin_noise_rms_mv"] = budget.margin_noise()
        figures["margin_rj_rms_ps"] = budget.margin_jitter()
    figures.update({
        "ffe_p": lane.ffe_p,
        "zq_pu": lane.up_units,
        "zq_pd": lane.down_units,
        "eye_centre_ps": budget.centre,
        "sampling_offset_ps": budget.offsets,
        "sampled_ui": budget.decided,
        "strobe_delta_ps": lane.strobe_delta,
        "dj_pp_ps": budget.by_ui,
        "slicer_offset_mv_rise": lane.offsets[0] * 1000,
        "slicer_offset_mv_fall": lane.offsets[1] * 1000,
        "slicer_aperture_ps": lane.aperture,
    })
    figures.update(terms(lane, budget.instant, neighbour_count(position)))
    return figures


def terms(lane, t, neighbours):
    """Budget terms at the mean instant, from the linearised cursors."""
    own, next_slot = lane.linear_taps()
    first, dq = lane.pulses(lane.dq, t, lane.aperture)
    cursors = own * dq + next_slot * np.append(dq[1:], 0.0)
    main = -first
    _, xtalk = lane.pulses(lane.xtalk, t, lane.aperture)
    _, rail = lane.pulses(lane.rail, t - lane.dq_delay, 0.0)
    isi = np.delete(cursors, main) * lane.vddq
    swing = lane.level.max() - lane.level.min()
    return {
        "main_cursor_mv": 1000 * lane.vddq * cursors[main],
        "isi_worst_mv": 1000 * np.sum(np.abs(isi)),
        "isi_rms_mv": 1000 * math.sqrt(np.sum(isi ** 2) / 4),
        "crosstalk_worst_mv": 1000 * neighbours * lane.vddq * np.sum(np.abs(xtalk)) * swing,
        "supply_worst_mv": 1000 * lane.dq.final * LANES * np.sum(np.abs(rail)) * swing,
    }


def untrained(values):
    """Trained state with no duty or quadrature error, the strobe at the eye centre, and the driver
    codes nearest the target resistance."""
    codes = {}
    for name, prefix in (("zq_pu", "drv_pu_ohm_c"), ("zq_pd", "drv_pd_ohm_c")):
        ohms = table(values, prefix, 2)
        codes[name] = int(np.argmin(np.abs(ohms[1:] - DRIVER_OHM)) + 1)
    half = scalar(values, "strobe_delta_ps") / 2
    return {"model_duty_pct": [50.0] * 4, "model_quad_error_ps": [0.0] * 4,
            "model_sampling_offset_ps": [-half, half, -half, half], "model_sampled_ui": [0, 1, 2, 3], **codes}


# REPORT

def report(figures):
    lines = []
    for name, value in figures.items():
        if name.endswith("_unfloored") and name != "ber_log10_unfloored":
            continue
        for item in value if isinstance(value, list) else [value]:
            lines.append(f"{name} = {item:d}" if isinstance(item, (int, np.integer))
                         else f"{name} = {float(item):.4f}")
    return "\n".join(lines) + "\n"


def compare(figures, counted):
    """Counted errors of the model's victim against the budget's estimate for the same DQ."""
    bits = single(counted, "model_error_bits")
    errors = counted.get("model_errors", [])
    if len(errors) != LANES:
        raise BudgetError(f"the run counted errors on {len(errors)} DQ, not {LANES}")
    if bits < 1:
        raise BudgetError("the run counted no bits")
    estimate = 10 ** figures["dq_ber_log10_unfloored"][VICTIM]
    measured = errors[VICTIM] / bits
    result = {"counted_bits": int(bits), "counted_errors": int(errors[VICTIM]),
              "checker_errors": int(single(counted, "mission_prbs_errors")),
              "dq_counted_errors": [int(count) for count in errors],
              "estimate_errors": estimate * bits}
    if errors[VICTIM] > 0:
        result["counted_ber_log10"] = math.log10(measured)
        result["ratio"] = measured / estimate
    result["estimate_ber_log10"] = math.log10(estimate)
    return result


def with_terms(values, path):
    """The parameters with the noise and jitter lines of a second file added."""
    extra = read_parameters(path)
    stray = [name for name in extra if not name.startswith(("noise_", "jitter_") + STATED)]
    if stray:
        raise BudgetError(f"{path} gives {stray[0]}, which is no noise or jitter term")
    repeated = sorted(set(extra) & set(values))
    if repeated:
        raise BudgetError(f"{path} gives {repeated[0]} again")
    return {**values, **extra}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Statistical BER of the byte's worst DQ on the model's parameters")
    parser.add_argument("params")
    parser.add_argument("--ffe", type=int, required=True, help="FFE_P in units")
    parser.add_argument("--trained", help="harness log whose figures give the trained state")
    parser.add_argument("--terms", help="file of noise_<term>_mv and jitter_<term>_ps lines to add")
    parser.add_argument("--rj-ps", type=float, help="stated jitter in place of the measured sum")
    parser.add_argument("--noise-mv", type=float, help="stated noise in place of the measured sum")
    parser.add_argument("--counted", help="harness log of a noisy run whose victim errors are compared")
    parser.add_argument("--ratio-limit", type=float, help="fail when counted and estimated differ by more")
    args = parser.parse_args(argv)
    try:
        values = read_parameters(args.params)
        if args.terms:
            values = with_terms(values, args.terms)
        trained = trained_from_figures(read_figures(args.trained)) if args.trained else untrained(values)
        figures = evaluate(values, args.ffe, trained, args.rj_ps, args.noise_mv)
        figures["trained"] = int(bool(args.trained))
        print(report(figures), end="")
        if args.counted:
            result = compare(figures, read_figures(args.counted))
            print(report(result), end="")
            if result["counted_bits"] < LEAST_BITS:
                raise BudgetError(f"the run counted {result['counted_bits']} bits a DQ, under {LEAST_BITS}")
            ratio = result.get("ratio", 0.0)
            if args.ratio_limit and not 1 / args.ratio_limit <= ratio <= args.ratio_limit:
                print(f"counted and estimated BER differ by more than a factor of {args.ratio_limit:g}",
                      file=sys.stderr)
                return 1
    except BudgetError as error:
        print(f"link_budget: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
