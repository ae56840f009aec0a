import re

import numpy as np

from measure import MeasureError

# Spectra run from the reciprocal of the 1e12 bits' time (about 60 s) to far past every pole.
NOISE_START = 10e-3
NOISE_STOP = 10e12
SLICER_POINTS = 20             # a decade, for the slicer's window weighting
STAGE_POINTS = 5               # a decade, for a stage's single-pole spectrum
FORCE_OHM = 1.0                # a forced input, against about 1 kohm of the stage driving it
OPEN_OHM = 1e12                # a forcing source set aside
LOOP_GAIN = 1e3                # the bias loop's DC gain, so the output sits within 1 mV of its trip
LOOP_FARAD = 1e6               # its pole near 1e-11 Hz, far below the spectrum
# Newton's path from a zero start fails on some sets at some corners and seeds (ss at 0 C, ff_0c
# seed 14), though no node floats. A second bias for those decks starts the force at mid-rail with a
# loop gain of 100 and damps Newton steps; each bias finds operating points where the other fails.
SECOND_LOOP_GAIN = 100.0
# Random noise on the PHY's core rail, as a customer would expect to hold it: the broadband part
# that is uncorrelated with the lane's own data (regulator noise, other blocks on the rail) is about
# 1 to 2 mV rms after the package and on-die decoupling, far less than the deterministic droop and
# ripple that the budget carries on its own. The top of that range is taken.
SUPPLY_NOISE_MV = 2.0


# STAGES
# A stage's bias loop drives its inputs (loop) until its output sits at its trip level (a node);
# complement nodes take the rail less that bias, and hold nodes stay at their own operating level.

class Stage:
    def __init__(self, path, name, out, loop=(), complement=(), hold=(), trip="half", rail="vdd"):
        self.path, self.name, self.out, self.rail = path, name, out, rail
        self.loop, self.complement, self.hold, self.trip = list(loop), list(complement), list(hold), trip


def chain(path, prefix, first_input, names, last_out=None):
    """Inverting stages in a row, each driven from the one before."""
    stages, before = [], first_input
    for index, name in enumerate(names):
        out = last_out if last_out and index == len(names) - 1 else f"{prefix}.{name}"
        stages.append(Stage(path, name, out, loop=[before]))
        before = out
    return stages


def mux(path, prefix, clock, out):
    return chain(path, prefix, clock, ["branch0", "even", "anyb", "y"], out)


def predriver(path, prefix, source, dp, dn):
    return [
        Stage(path, "ra", f"{prefix}.ra", loop=[source]),
        Stage(path, "rd", f"{prefix}.rd", loop=[f"{prefix}.ra"]),
        Stage(path, "rise_b", f"{prefix}.rise_b", loop=[f"{prefix}.rd", source]),
        Stage(path, "fa", f"{prefix}.fa", loop=[f"{prefix}.rise_b"]),
        Stage(path, "fd", f"{prefix}.fd", loop=[f"{prefix}.fa"]),
        Stage(path, "trimmed", f"{prefix}.trimmed", loop=[f"{prefix}.fd", f"{prefix}.rise_b"]),
        Stage(path, "yp", f"{prefix}.yp", loop=[f"{prefix}.trimmed"]),
        Stage(path, "dp", dp, loop=[f"{prefix}.yp"]),
        Stage(path, "yn", f"{prefix}.yn", loop=[f"{prefix}.trimmed"]),
        Stage(path, "dn", dn, loop=[f"{prefix}.yn"]),
    ]


def legs(path, prefix, dp, dn, pad):
    """The 32-unit group stands for the enabled legs' gate drivers; the pad stage drives every
    enabled group's gates together."""
    gates = [f"{prefix}.{group}.{gate}" for group in ["xmain3", "xmain5"] for gate in ["pg", "ng"]]
    return [
        Stage(path, "pg", f"{prefix}.xmain5.pg", loop=[dp], trip="half_q"),
        Stage(path, "ng", f"{prefix}.xmain5.ng", loop=[dn], trip="half_q"),
        Stage(path, "pad", pad, loop=gates, trip="vref", rail="vddq"),
    ]


def receiver(path, prefix, pad, clock):
    return [
        Stage(path, "amp", f"{prefix}.amp_n", loop=[pad], trip=f"{prefix}.amp_p"),
        # R4 (100 kohm) ties rise to couple_n with no DC current, so couple_n as its trip could never
        # miss. The loop forces couple_n through 1 ohm and holds rise at half like the other
        # inverters, and R4 then carries about 0.1 uA (tt_25c).
        Stage(path, "rise", f"{prefix}.rise", loop=[f"{prefix}.couple_n"],
              hold=[f"{prefix}.amp_n", f"{prefix}.amp_p"]),
        Stage(path, "mid_p", f"{prefix}.mid_p", loop=[f"{prefix}.rise"], complement=[f"{prefix}.fall"]),
        Stage(path, "clock", clock, loop=[f"{prefix}.mid_p"]),
    ]


DCDL_STAGES = ["stage1", "stage2", "stage3", "stage4", "buffer", "out"]
DCDL4_STAGES = [f"stage{k}" for k in range(1, 17)] + ["buffer", "out"]


class Group:
    """One stage-noise deck: its stages, and the names its nodes have in the run that gives their edges."""

    def __init__(self, deck, stages, renames=()):
        self.deck, self.stages, self.renames = deck, stages, list(renames)
        self.path = stages[0].path

    def edge_node(self, node):
        for old, new in self.renames:
            if node == old or node.startswith(old + "."):
                return new + node[len(old):]
        return node


GROUPS = [
    Group("stages_dcdl", chain("dcdl", "xdcdl", "ck_in", DCDL_STAGES, "ck0"),
          [("xdcdl", "xtx.xdcdl0"), ("ck_in", "ck0_in")]),
    Group("stages_mux", mux("serializer", "xmain", "ck0", "main"), [("xmain", "xtx.xser.xmain"), ("main", "xtx.main")]),
    Group("stages_driver", predriver("predriver", "xpre", "main", "dp", "dn")
          + legs("predriver", "xdrv", "dp", "dn", "dq_pad"), [("xpre", "xtx.xpre_main"), ("main", "xtx.main")]),
    Group("stages_strobe", mux("strobe", "xsmux", "ck0", "dqs_ser")
          + chain("strobe", "xdcdl4", "dqs_ser", DCDL4_STAGES, "dqs_dly"),
          [("xsmux", "xdqs.xmux"), ("xdcdl4", "xdqs.xdcdl4"), ("dqs_ser", "xdqs.dqs_ser"),
           ("dqs_dly", "xdqs.dqs_dly")]),
    Group("stages_receiver", receiver("receiver", "xrx.xstrobe", "dqs", "xrx.clock_rise")),
]
# Edges of the transmitter's stages come from the parameter step's pattern run, the receiver's
# from the dram_rx deck's reference run.
TRANSMITTER_GROUPS = ["stages_dcdl", "stages_mux", "stages_driver", "stages_strobe"]
RECEIVER_EDGES = "receiver_edges.txt"


# The strobe's predriver and driver are the DQ's cells on the same codes, so their stage sums are
# taken once, from the DQ's deck, and counted in both paths.
PATHS = {
    "dcdl": ["dcdl"],
    "serializer": ["serializer"],
    "predriver": ["predriver"],
    "strobe": ["strobe", "predriver", "receiver"],
}
# The data edge and the strobe edge that samples it leave through different DCDLs in general, so
# one DCDL's jitter counts twice.
DCDL_PASSES = 2
# The DRAM's receiver runs on the DRAM's own rail, whose noise is not the PHY's to state.
SUPPLY_PATHS = ["dq", "strobe"]


def stage_key(stage):
    return f"{stage.path}_{stage.name}"


def driven_nodes(stage):
    return set(stage.loop) | set(stage.complement) | set(stage.hold)


def stage_sets(stages):
    """Stages split into sets that can be biased together: in a set no stage drives a node that
    another measures or drives."""
    sets = []
    for stage in stages:
        for members in sets:
            taken = set().union(*(driven_nodes(other) | {other.out} for other in members))
            if not (driven_nodes(stage) | {stage.out}) & taken:
                members.append(stage)
                break
        else:
            sets.append([stage])
    return sets


# THE NOISE DECKS

def stage_elements(stages, weights, second=False):
    """Bias loops, forcing resistors and holds of every stage, all set aside (open), and for each
    set the sum of its stages' outputs, each over its own edge slope (ps/V)."""
    gain, start = (SECOND_LOOP_GAIN, "") if second else (LOOP_GAIN, "-1")
    lines = ["vhalf half 0 {vdd/2}", "vhalf_q half_q 0 {vddq/2}", "vnoise_input noise_input 0 0 ac 1"]
    for index, stage in enumerate(stages):
        tag = f"s{index}"
        if stage.loop:
            lines += [f"g{tag} 0 bias_{tag} {stage.out} {stage.trip} 0",
                      f"gleak_{tag} bias_{tag} 0 bias_{tag} 0 {1 / gain:.6g}",
                      f"cloop_{tag} bias_{tag} 0 {LOOP_FARAD:.6g}",
                      # clamped softly to the rails, so the loop cannot run away on a gate driven
                      # far outside them while the operating point is searched
                      f"b{tag} force_{tag} 0 v={{{stage.rail}/2*(1+tanh(2*v(bias_{tag})/{stage.rail}{start}))}}"]
            lines += [f"rforce_{tag}_{k} force_{tag} {node} {OPEN_OHM:.6g}" for k, node in enumerate(stage.loop)]
        if stage.complement:
            lines.append(f"ecomp_{tag} comp_{tag} vdd force_{tag} 0 -1")
            lines += [f"rcomp_{tag}_{k} comp_{tag} {node} {OPEN_OHM:.6g}"
                      for k, node in enumerate(stage.complement)]
        for k, node in enumerate(stage.hold):
            lines += [f"vhold_{tag}_{k} hold_{tag}_{k} 0 0", f"rhold_{tag}_{k} hold_{tag}_{k} {node} {OPEN_OHM:.6g}"]
    for number, members in enumerate(stage_sets(stages)):
        terms = " + ".join(f"{weights[stage_key(stage)]:.6g}*v({stage.out})" for stage in members)
        lines.append(f"bweighted{number} weighted{number} 0 v={{{terms}}}")
    return "\n".join(lines) + "\n"


def stage_control(stages):
    """For each set in turn: its forcing closed, its operating point, the spectrum of its weighted sum."""
    index_of = {id(stage): index for index, stage in enumerate(stages)}
    lines = [".control", "set wr_singlescale"]
    for number, members in enumerate(stage_sets(stages)):
        closed, loops, holds = [], [], []
        for stage in members:
            tag = f"s{index_of[id(stage)]}"
            closed += [f"rforce_{tag}_{k}" for k in range(len(stage.loop))]
            closed += [f"rcomp_{tag}_{k}" for k in range(len(stage.complement))]
            loops += [f"g{tag}"] if stage.loop else []
            holds += [(f"vhold_{tag}_{k}", f"rhold_{tag}_{k}", node) for k, node in enumerate(stage.hold)]
        if holds:
            lines.append("op")
            for source, _, node in holds:
                lines += [f"let held = v({node})", f"alter {source} dc = $&held"]
            lines.append("destroy all")
        closed += [resistor for _, resistor, _ in holds]
        lines += [f"alter {name} {FORCE_OHM:.6g}" for name in closed]
        lines += [f"alter {name} gain=1" for name in loops]
        lines.append("op")
        for stage in members:
            key = stage_key(stage)
            lines += [f"let {key}_out = v({stage.out})", f"let {key}_trip = v({stage.trip})",
                      f"print {key}_out {key}_trip"]
        lines += ["destroy all",
                  f"noise v(weighted{number}) vnoise_input dec {STAGE_POINTS} {NOISE_START:.6g} {NOISE_STOP:.6g}",
                  "setplot noise1", f"wrdata stage_set{number}.txt onoise_spectrum", "destroy all"]
        lines += [f"alter {name} {OPEN_OHM:.6g}" for name in closed]
        lines += [f"alter {name} gain=0" for name in loops]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_deck(source_text, stages, weights, second=False):
    """A stage-noise deck's circuit with every stage's forcing and the control block after it."""
    if re.search(r"(?im)^\s*\.(control|end)\b", source_text):
        raise MeasureError("a stage-noise circuit must end before its control block, which is generated")
    damping = ".options nodedamping\n" if second else ""
    return (source_text.rstrip("\n") + "\n\n* STAGE FORCING\n" + damping
            + stage_elements(stages, weights, second) + "\n" + stage_control(stages))


# EDGES

def edge_records(groups):
    """The transient records that give the groups' stage edges."""
    return [f"v({group.edge_node(stage.out)})" for group in groups for stage in group.stages]


def trip_level(stage, wave, vdd, vddq):
    levels = {"half": vdd / 2, "half_q": vddq / 2, "vref": 0.75 * vddq}
    return levels.get(stage.trip, (np.max(wave) + np.min(wave)) / 2)


def stage_weights(group, t, waves, vdd, vddq, start):
    """Each stage's ps of delay per volt at its output: the reciprocal of its slower edge's slope."""
    weights = {}
    for stage in group.stages:
        name = f"v({group.edge_node(stage.out)})"
        if name not in waves:
            raise MeasureError(f"no record of {name} for stage {stage_key(stage)}")
        wave = np.asarray(waves[name], dtype=float)
        weights[stage_key(stage)] = 1e12 / edge_slope(t, wave, trip_level(stage, wave, vdd, vddq), start)
    return weights


# MEASUREMENTS

def read_spectrum(path):
    """Frequencies and noise densities (per root hertz) of an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read the spectrum {path}: {error}") from error
    if table.shape[1] != 2 or len(table) < 8:
        raise MeasureError(f"{path} is not a spectrum of at least 8 points")
    return spectrum(table[:, 0], table[:, 1])


def spectrum(frequency, density):
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if (frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 8
            or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density))):
        raise MeasureError("a spectrum needs two equal lists of at least 8 finite numbers")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("a spectrum needs rising positive frequencies and densities of at least 0")
    return frequency, density


def total_rms(frequency, density):
    """rms of a noise density over its whole band; between points the power density is taken as a
    power of frequency, so a log-spaced spectrum integrates well at a few points a decade."""
    frequency, density = spectrum(frequency, density)
    power = np.maximum(density ** 2, 1e-300)
    slope = np.diff(np.log(power)) / np.diff(np.log(frequency))
    start, stop = frequency[:-1], frequency[1:]
    flat = np.abs(slope + 1) < 1e-9
    exponent = np.where(flat, 1.0, slope + 1)
    pieces = np.where(flat, power[:-1] * start * np.log(stop / start),
                      power[:-1] * start / exponent * ((stop / start) ** exponent - 1))
    return float(np.sqrt(np.sum(pieces)))


def window_rms(frequency, density, window):
    """rms of a noise density seen through a decision that integrates over window seconds: the
    power density weighted by sinc^2(f window), whose noise bandwidth is 1/(2 window).

    The density is interpolated on a grid fine enough for the sinc's lobes; above the last point it
    is held, under the lobes' mean 1/(2 (pi f window)^2)."""
    frequency, density = spectrum(frequency, density)
    if not (np.isfinite(window) and window > 0):
        raise MeasureError(f"an integration window of {window} s")
    if frequency[-1] * window < 10:
        raise MeasureError("the spectrum stops before ten of the window's lobes")
    split = min(0.01 / window, frequency[-1])
    low = np.geomspace(frequency[0], split, 4000)
    high = np.linspace(split, frequency[-1], int(200 * frequency[-1] * window) + 2)
    grid = np.concatenate([low, high[1:]])
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density ** 2, 1e-300))))
    weighted = power * np.sinc(grid * window) ** 2
    variance = np.trapezoid(weighted, grid)
    variance += density[-1] ** 2 / (2 * np.pi ** 2 * window ** 2 * frequency[-1])
    return float(np.sqrt(variance))


def edge_slope(t, v, level, start=0.0):
    """The smaller of the median rising and the median falling slope (V/s) at the wave's crossings
    of level after start, so a stage's slower edge sets its jitter."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasureError("an edge needs two equal lists of finite numbers in time order")
    slopes = {}
    for name, sign in [("rise", 1), ("fall", -1)]:
        index = np.nonzero((sign * (v[:-1] - level) < 0) & (sign * (v[1:] - level) >= 0) & (t[1:] > start))[0]
        if not len(index):
            raise MeasureError(f"no {name} crossing of {level:.4g} V")
        slopes[name] = np.median(sign * (v[index + 1] - v[index]) / (t[index + 1] - t[index]))
    return float(min(slopes.values()))


def check_trips(figures, stages, tolerance):
    """Every stage's output at its trip level within tolerance (V) in its noise deck's operating point."""
    for stage in stages:
        key = stage_key(stage)
        out, trip = figures.get(f"{key}_out", []), figures.get(f"{key}_trip", [])
        if len(out) != 1 or len(trip) != 1:
            raise MeasureError(f"the stage deck printed {key}'s operating point {len(out)} times, not once")
        if abs(out[0] - trip[0]) > tolerance:
            raise MeasureError(f"stage {key} sits at {out[0]:.4f} V, {1e3 * (out[0] - trip[0]):+.1f} mV from its "
                               f"trip level")


def quadrature(values):
    values = np.asarray(list(values), dtype=float)
    if not len(values) or not np.all(np.isfinite(values)):
        raise MeasureError("a quadrature sum of nothing or of numbers that are not finite")
    return float(np.sqrt(np.sum(values ** 2)))


def sensitivity(low, high, step):
    """Delay change per unit of supply from the delays a step below and a step above."""
    if not all(np.isfinite([low, high, step])) or step <= 0:
        raise MeasureError(f"delays {low} and {high} at a supply step of {step}")
    return (high - low) / (2 * step)
