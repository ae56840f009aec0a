import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

# Die nodes against the board's ground, and the name each swing is printed under
RAILS = {"v(vddq_die)": "vddq_die", "v(vss_die)": "vss_die", "v(vdd_core)": "vdd_core", "v(vss_core)": "vss_core"}
LAG_SEARCH = 4          # UIs either side of the expected first boundary
MINIMUM_FREEDOM = 8     # edges beyond one a group, pooled over the groups


# RAIL SWINGS

def rail_swings(t, wave, t_start, t_stop):
    """Peak-to-peak in mV of every die rail over the window, and of the legs' VSS against the core's."""
    t = np.asarray(t, dtype=float)
    inside = (t >= t_start) & (t <= t_stop)
    if inside.sum() < 2:
        raise MeasureError("fewer than two samples in the rails' window")
    swings = {}
    for record, name in RAILS.items():
        if record not in wave:
            raise MeasureError(f"the run holds no {record}")
        values = np.asarray(wave[record], dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values[inside])):
            raise MeasureError(f"{record} is not a finite waveform on the run's time axis")
        swings[name] = values[inside]
    result = {name: 1e3 * np.ptp(values) for name, values in swings.items()}
    result["vss_die_to_core"] = 1e3 * np.ptp(swings["vss_die"] - swings["vss_core"])
    return result


# EDGE JITTER

def label_edges(rises, falls, bits, t0, ui):
    """Boundary number n of every crossing, the change from bit n-1 to bit n sent t0 + n*ui.

    The crossings' own mean phase within a UI sets the fraction, and the whole-UI lag within
    +-LAG_SEARCH is the smallest one at which every crossing has the polarity of its boundary. A
    crossing outside the bits, two at one boundary, a change of the bits between the first and last
    crossing with no crossing, or no lag that fits fails.
    """
    times = np.concatenate((np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)))
    rising = np.concatenate((np.ones(np.size(rises), bool), np.zeros(np.size(falls), bool)))
    if times.ndim != 1 or not len(times) or not np.all(np.isfinite(times)):
        raise MeasureError("no finite crossings to label")
    bits = np.asarray(bits, dtype=int)
    phase = measure.circular_mean(times - t0, ui)
    rough = np.round((times - t0 - phase) / ui).astype(int)
    for lag in sorted(range(-LAG_SEARCH, LAG_SEARCH + 1), key=abs):
        boundaries = rough + lag
        if boundaries.min() < 1 or boundaries.max() >= len(bits):
            continue
        if np.array_equal(bits[boundaries] > bits[boundaries - 1], rising) and \
                np.all(bits[boundaries] != bits[boundaries - 1]):
            if len(set(boundaries.tolist())) != len(boundaries):
                raise MeasureError("two crossings at one boundary")
            span = np.arange(boundaries.min(), boundaries.max() + 1)
            missing = set(span[bits[span] != bits[span - 1]].tolist()) - set(boundaries.tolist())
            if missing:
                raise MeasureError(f"no crossing at boundary {min(missing)}, where the bits change")
            return times, boundaries, rising
    raise MeasureError(f"no lag within +-{LAG_SEARCH} UI gives every crossing its boundary's polarity")


def equal_edge_spread(times, boundaries, rising, bits, ui, history, slots=4):
    """Spread of the crossing times of equal edges, in seconds: rms and the widest group's peak-to-peak.

    Edges are equal where polarity, the UI of the clock period (boundary mod slots) and the history
    bits ahead of the two that make the edge are all equal, so duty, quadrature and that much ISI
    drop out and what is left is rail bounce, crosstalk and longer ISI. The rms is pooled over the
    groups of two or more with one degree of freedom a group taken out.
    """
    times, boundaries = np.asarray(times, dtype=float), np.asarray(boundaries, dtype=int)
    rising, bits = np.asarray(rising, dtype=bool), np.asarray(bits, dtype=int)
    if not (times.shape == boundaries.shape == rising.shape) or times.ndim != 1:
        raise MeasureError("times, boundaries and polarities must match one to one")
    error = times - boundaries * ui
    groups = {}
    for index, n in enumerate(boundaries):
        if n - 1 - history < 0:
            continue
        key = (bool(rising[index]), int(n % slots), tuple(bits[n - 1 - history:n - 1].tolist()))
        groups.setdefault(key, []).append(error[index])
    squares, freedom, widest = 0.0, 0, 0.0
    for members in groups.values():
        if len(members) < 2:
            continue
        members = np.array(members)
        squares += np.sum((members - members.mean()) ** 2)
        freedom += len(members) - 1
        widest = max(widest, np.ptp(members))
    if freedom < MINIMUM_FREEDOM:
        raise MeasureError(f"only {freedom} degrees of freedom among equal edges, fewer than {MINIMUM_FREEDOM}")
    return float(np.sqrt(squares / freedom)), float(widest)


def pad_jitter(t, v, level, bits, t0, ui, history, t_start, t_stop):
    """Equal-edge spread (rms, peak-to-peak) of one pad's crossings of level inside the window."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    rises, falls = (measure.crossings(t, v, level, edge) for edge in ("rise", "fall"))
    rises = rises[(rises >= t_start) & (rises <= t_stop)]
    falls = falls[(falls >= t_start) & (falls <= t_stop)]
    times, boundaries, rising = label_edges(rises, falls, bits, t0, ui)
    return equal_edge_spread(times, boundaries, rising, bits, ui, history)


# ENERGY BY BLOCK

def energy_by_block(t, wave, vdd, vddq, termination_ohm, t_start, t_stop, bits):
    """Energy per bit in pJ of every measured rail, grouped by block, with their total.

    Core rails are counted at the board's level, VDDQ legs at the die's. Both strobe lines end on
    the shared termination level, so their draw is taken from the far pads.
    """
    needed = [f"i(vvdd_{rail})" for rail in ["clk", "ser", "pre", "drv", "clk_dqs", "ser_dqs", "dqs", "mon"]]
    needed += ["v(vddq_dq)", "i(vam_dq)", "i(vterm_dq)", "v(vddq_dqs)", "i(vam_dqs)", "v(dqs_far)", "v(dqs_c_far)"]
    missing = [record for record in needed if record not in wave]
    if missing:
        raise MeasureError(f"the run holds no {', '.join(missing)}")

    def core(rail):
        return vdd * -np.asarray(wave[f"i(vvdd_{rail})"], dtype=float)

    terminations = sum(vddq - np.asarray(wave[far], dtype=float) for far in ["v(dqs_far)", "v(dqs_c_far)"])
    power = {
        "clock": core("clk"),
        "serializer": core("ser"),
        "predriver": core("pre"),
        "driver": (core("drv") + np.asarray(wave["v(vddq_dq)"]) * np.asarray(wave["i(vam_dq)"])
                   + vddq * -np.asarray(wave["i(vterm_dq)"])),
        "strobe": (core("clk_dqs") + core("ser_dqs") + core("dqs")
                   + np.asarray(wave["v(vddq_dqs)"]) * np.asarray(wave["i(vam_dqs)"])
                   + vddq * terminations / termination_ohm),
        "monitor": core("mon"),
    }
    energy = {}
    for block, drawn in power.items():
        # The monitor's switch is open in mission, so its rail may draw nothing or a leakage of
        # either sign; only the blocks that switch must draw.
        if block == "monitor":
            average = measure.frame_average(t, drawn, t_start, t_stop - t_start, 1)
            energy[block] = average * (t_stop - t_start) / bits * 1e12
        else:
            energy[block] = measure.energy_per_bit_pj(t, drawn, t_start, t_stop, bits)
    energy["total"] = sum(energy.values())
    energy["strobe_share_pct"] = 100 * energy["strobe"] / energy["total"]
    return energy
