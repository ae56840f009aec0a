#!/usr/bin/env python3
import copy
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "model"))
import frame_agreement  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError, circular_mean  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
PERIOD = 4 * UI
FRAME = 8 * UI

LEVELS = ["build/spice/" + name for name in ["serializer.sp", "dq_driver.sp", "zq_replica.sp", "monitor.sp",
                                             "lane_tx.sp", "strobe_tx.sp", "calibration.sp", "dram_rx.sp",
                                             "dram_vref.sp"]]
CHANNEL = ["channel/pads.sp", "channel/dq_channel.sp", "channel/strobe_channel.sp",
           "channel/package.sp", "channel/aggressor.sp", "channel/far_load.sp"]
# A 2 ps step for the long PRBS run: against 1 ps at tt_25c it gave the same bits and eye width and
# an eye 1.9 mV lower, in two thirds of the time.
LANE_MAX_STEP = 2e-12
# The parameter step's pattern run at 1.5 ps and the judged check run at 1 ps: against 0.5 ps at
# tt_25c (seed 1, trained codes) the four 1100 duties moved by at most 0.09 % and the spacings by
# 0.15 ps at 1.5 ps, and by 0.04 % and 0.07 ps at 1 ps, in 0.68 and 1.0 of the Newton iterations of
# a 1 ps run. A CI run with the check at 1.5 ps put seed 1's duty at ss_105c 0.04 % over its row.
PATTERN_MAX_STEP = 1.5e-12
CHECK_MAX_STEP = 1e-12
PATTERN_TAIL = 1.75          # frames after the last one sent: the latency (about 1.3) and half a UI

# Bench clock errors (duty, skew), inside the +-5 % and +-4 ps the clocks may carry
CLOCK_ERRORS = [(0.55, 0.0), (0.45, 4e-12), (0.52, -4e-12), (0.47, 2e-12)]
CLOCK_EDGE = 12e-12          # 10-90 % at the crossing
CLOCK_START = 57.5e-12       # CK0's first rising crossing
RESET_RELEASE = 400e-12
DATA_EDGE = 15e-12
RAIL_RAMP = 40e-12
DATA_SOURCE_OHM = 1000
TRAIN_SEEDS = [1, 10, 14]       # seed 10: comparator offset beyond 2 sigma, 14: DRAM slicer offset beyond 2 sigma
ZQ_SEED_OFFSET = 1000
LANE_SEED = 1
HARNESS = ROOT / "build" / "harness" / "Vharness"
HARNESS_FIGURES = ["zq_pu", "zq_pd", "dcdl0", "dcdl1", "dcdl2", "dcdl3", "dcdl4", "dcc", "ffe_p", "training_us",
                   "train_done", "train_fail", "fail_step", "status", "model_eye_height_mv"]
UNITS_GUESS = 40               # ZQ units assumed for the first FFE setting
EDGE_SHARE = 0.6               # 20 to 80 % of a linear ramp
LANE_WORDS = 35               # 280 bits of PRBS7, about 263 compared
AGGRESSOR_WORDS = 20          # each run of the aggressors' review bench
AGGRESSOR_SHIFTS = [17, 34, 51, 68, 85, 102, 119]
CHANNEL_DELAY = 168e-12        # the DQ ladder's delay, a first guess where no step response is run

# Pre-coded calibration frames, UI order (bit 0 first)
ZERO = "00000000"
ONES = "11111111"
FULL = "11111100"
EARLY = "00001100"
LATE = "00000011"
PAIR = "11001100"
SINGLE = "01000100"


def rotate(pattern, shift):
    return pattern[-shift:] + pattern[:-shift] if shift else pattern


PATTERNS = ([ZERO, ONES, FULL, EARLY, LATE]
            + [rotate(PAIR, k) for k in range(4)] + [rotate(SINGLE, k) for k in range(4)])
# the frames of the pad's crossings: both levels and the four 1100 alignments
CHECK_PATTERNS = [ZERO, ONES] + [rotate(PAIR, k) for k in range(4)]
# bits of the frame before a read frame that must equal the pattern's own last bits
HISTORY = 2


class SimulationError(Exception):
    pass


# CORNER AND DECKS

class Corner:
    def __init__(self):
        env = os.environ
        self.name = env["SIGNOFF_CORNER"]
        self.vdd = float(env["SIGNOFF_VDD"])
        self.vddq = float(env["SIGNOFF_VDDQ"])
        self.header = Path(env["SIGNOFF_HEADER"]).read_text()
        self.netlist = Path(env["SIGNOFF_NETLIST"])
        self.folder = Path(env["SIGNOFF_DIR"])
        wire = re.search(r"(?im)^\.param\s+wire\s*=\s*([0-9.]+)", self.header)
        if not wire:
            raise SimulationError("signoff's header sets no wire")
        self.wire = float(wire.group(1))
        if not self.netlist.is_file():
            raise SimulationError(f"no cell netlist at {self.netlist}")

    def head(self, title, seed):
        header = re.sub(r"(?im)^\.option seed=\d+", f".option seed={seed}", self.header)
        if f"seed={seed}" not in header:
            header += f"\n.option seed={seed}\n"
        # KLU solves the lane about five times faster than the default sparse solver.
        lines = [title, header, ".options klu", f".include {self.netlist}", ".param mismatch_sigma=0.01"]
        lines += [f".include {ROOT / path}" for path in LEVELS + CHANNEL]
        return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Singular-matrix and gmin-stepping warnings on the way to an operating point are not failures.
FAILURE = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"transient solution failed")


def ngspice(folder, deck, outputs=()):
    """One batch run of deck in folder; returns the log's text and the run's own CPU seconds.

    Every run prints its CPU time as a note, so a bench's cost can be read run by run.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    # A file of an earlier run must not stand in for one this run failed to write.
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    # ngspice's notes on stderr are unbuffered and can land inside a buffered figure line of
    # stdout, so the two streams go to their own files and figures are read from stdout only.
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=err)
        # wait4 gives this run's own CPU time; Popen is told the exit code it reaped
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    name = f"{folder.parent.name}/{folder.name}"
    text = (folder / "run.log").read_text(errors="replace")
    # a transient's Newton iterations, unlike its CPU time, do not depend on the machine's load
    iterations = re.search(r"(?m)^Transient iterations\s*=\s*(\d+)", text)
    print(f"# ngspice {name}: {cpu / 60:.2f} CPU min"
          + (f", {iterations.group(1)} transient iterations" if iterations else ""), flush=True)
    for path in ["run.log", "run.err"]:
        problem = FAILURE.search((folder / path).read_text(errors="replace"))
        if process.returncode != 0 or problem:
            reason = problem.group(0) if problem else f"exit code {process.returncode}"
            raise SimulationError(f"{name}: ngspice failed ({reason}); see {folder / path}")
    for output in outputs:
        if not (folder / output).is_file():
            raise SimulationError(f"{name}: ngspice wrote no {output}; see {folder / 'run.log'}")
    return text, cpu


def simulate(corner, name, deck, outputs=()):
    folder = corner.folder / name
    text, _ = ngspice(folder, deck, outputs)
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, folder


def bits_of(value, count):
    return [(value >> k) & 1 for k in range(count)]


def bus(prefix, count):
    return [f"{prefix}{bit}" for bit in range(count)]


def dc_source(name, node, level):
    return f"v{name} {node} 0 dc {level:.6g}\n"


def rail_source(name, node, level):
    # Transistor decks start from zero (uic) with rails ramped in, because a DC operating point
    # of the whole lane does not converge.
    return f"v{name} {node} 0 pwl(0 0 {RAIL_RAMP:.6g} {level:.6g})\n"


def instance(name, pins, cell):
    lines = [f"{name} " + " ".join(pins[:16])]
    lines += ["+ " + " ".join(pins[start:start + 16]) for start in range(16, len(pins), 16)]
    return "\n".join(lines) + f"\n+ {cell}\n"


# THE LANE AS A TESTBENCH

class Codes:
    def __init__(self):
        self.dcdl = [32, 32, 32, 32]
        self.dcdl4 = 64
        self.dcc = 8
        self.zq_pu = 40
        self.zq_pd = 40
        self.ffe = 0

    def report(self):
        return (f"dcdl {self.dcdl} dcdl4 {self.dcdl4} dcc {self.dcc} zq_pu {self.zq_pu} "
                f"zq_pd {self.zq_pd} ffe {self.ffe}")


# The driver comes first and the parts keep this order in every deck, so a transistor draws the
# same threshold offset whichever parts a deck holds.
PARTS = ["driver", "tx", "strobe", "dram", "tap"]
QUADRATURE = ["ck0", "ck90", "ck180", "ck270"]


def part_instances(parts):
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise SimulationError(f"no such lane part: {sorted(unknown)}")
    text = ""
    if "driver" in parts:
        text += instance("xdrv", ["dp", "dn", "dpp", "dnp"] + bus("pu", 6) + bus("pd", 6) + bus("ffe", 4)
                         + ["dq_pad", "vddq_dq", "vss_die", "vdd_drv", "0"], "dq_driver")
    if "tx" in parts:
        text += instance("xtx", [f"{phase}_in" for phase in QUADRATURE] + ["rst"] + bus("d", 8) + ["ck2g"]
                         + [f"q{phase}c{bit}" for phase in range(4) for bit in range(6)] + bus("dcc", 4)
                         + QUADRATURE + ["dp", "dn", "dpp", "dnp", "vdd_clk", "vdd_ser", "vdd_pre", "0"],
                         "lane_tx")
    if "strobe" in parts:
        text += instance("xdqs", QUADRATURE + bus("s4c", 7) + bus("dcc", 4) + bus("spu", 6) + bus("spd", 6)
                         + ["dqs_pad", "vdd_ser_dqs", "vdd_clk_dqs", "vdd_dqs", "vddq_dqs", "vss_die", "0",
                            "dqs_c_pad"],
                         "strobe_tx")
    if "dram" in parts:
        text += "xdram dq_far dqs_far vref q_rise q_fall vdd_dram 0 dram_rx\n"
    if "tap" in parts:
        # the monitor's switch on the DQ pad, open, into the filter's series resistor
        text += "xtap dq_pad mon_tap 0 vdd_mon vdd_mon 0 tgate\nrmon_tap mon_tap 0 {50k*rscale}\n"
    return text


def code_sources(corner, codes):
    high = corner.vdd
    levels = {}
    for phase in range(4):
        for bit, value in enumerate(bits_of(codes.dcdl[phase], 6)):
            levels[f"q{phase}c{bit}"] = value
    levels.update(zip(bus("s4c", 7), bits_of(codes.dcdl4, 7)))
    levels.update(zip(bus("dcc", 4), bits_of(codes.dcc, 4)))
    levels.update(zip(bus("pu", 6), bits_of(codes.zq_pu - codes.ffe, 6)))
    levels.update(zip(bus("pd", 6), bits_of(codes.zq_pd - codes.ffe, 6)))
    levels.update(zip(bus("spu", 6), bits_of(codes.zq_pu, 6)))
    levels.update(zip(bus("spd", 6), bits_of(codes.zq_pd, 6)))
    levels.update(zip(bus("ffe", 4), bits_of(codes.ffe, 4)))
    return "".join(dc_source(node, node, high * value) for node, value in levels.items())


def supplies(corner, ideal_rails=False):
    text = ""
    # The strobe's mux and DCDL4s have rails of their own, so the strobe's energy can be told apart.
    for rail in ["vdd_clk", "vdd_ser", "vdd_pre", "vdd_drv", "vdd_clk_dqs", "vdd_ser_dqs", "vdd_dqs", "vdd_mon",
                 "vdd_dram"]:
        text += rail_source(rail, rail, corner.vdd)
    # VDDQ and the terminations stand at their level from the start, with the lines at idle (.ic)
    text += dc_source("ddq_board", "vddq_board", corner.vddq)
    if ideal_rails:
        text += "vrail_vddq vddq_board vddq_die dc 0\nvrail_vss vss_die 0 dc 0\n"
    else:
        text += "xpackage vddq_board 0 vddq_die vss_die byte_package\n"
    text += "vam_dq vddq_die vddq_dq dc 0\nvam_dqs vddq_die vddq_dqs dc 0\n"
    text += dc_source("term_dq", "vterm_dq", corner.vddq) + dc_source("term", "vterm", corner.vddq)
    return text


def clock_sources(corner):
    """The four quarter-rate phases with their duty and skew errors, and the reset.

    Each phase is a tanh of a cosine rather than a pulse, because a pulse's corners are breakpoints
    that cut ngspice's step four times a UI and cost about an eighth of a lane run's time.
    """
    text = ""
    for phase, (duty, skew) in enumerate(CLOCK_ERRORS):
        rise = CLOCK_START + phase * UI + skew
        centre = rise + duty * PERIOD / 2
        level = np.cos(np.pi * duty)
        # tanh(k x) spans 10 to 90 % over 2 atanh(0.8) / k, and x moves sin(pi duty) 2 pi / PERIOD a second
        sharpness = 2 * np.arctanh(0.8) / (CLOCK_EDGE * 2 * np.pi / PERIOD * np.sin(np.pi * duty))
        name = QUADRATURE[phase]
        text += (f"bb{name} b{name} 0 v={{{corner.vdd / 2:.6g}*(1+tanh({sharpness:.6g}*"
                 f"(cos(2*pi*(time-{centre:.6g})/{PERIOD:.6g})-({level:.6g}))))}}\n")
        text += f"rb{name} b{name} {name}_in 100\n"
    text += (f"vbrst brst 0 pwl(0 {corner.vdd:.6g} {RESET_RELEASE:.6g} {corner.vdd:.6g} "
             f"{RESET_RELEASE + DATA_EDGE:.6g} 0)\n")
    text += f"rbrst brst rst {DATA_SOURCE_OHM}\n"
    return text


def pwl(points):
    pairs = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"pwl({pairs})"


def data_sources(corner, words, launch):
    """words: 8-bit lists in UI order; word w is launched at launch + w frames."""
    text = ""
    for k in range(8):
        level = 0
        points = [(0.0, 0.0)]
        for index, word in enumerate(words):
            value = corner.vdd * word[k]
            if value != level:
                start = launch + index * FRAME
                points += [(start, level), (start + DATA_EDGE, value)]
                level = value
        text += f"vbd{k} bd{k} 0 {pwl(points)}\n"
        text += f"rbd{k} bd{k} d{k} {DATA_SOURCE_OHM}\n"
    return text


def aggressor_sources(first_ui, bits_total, edge_ps, active):
    ramp = edge_ps * 1e-12 / 0.6
    text = ""
    for index, shift in enumerate(AGGRESSOR_SHIFTS):
        if active:
            sequence = measure.prbs7(bits_total + shift)[shift:]
            level = 1
            points = [(0.0, 1.0)]
            for n, bit in enumerate(sequence):
                if bit != level:
                    start = first_ui + n * UI - ramp / 2
                    points += [(start, float(level)), (start + ramp, float(bit))]
                    level = bit
            text += f"vagg{index} agg_ctl{index} 0 {pwl(points)}\n"
        else:
            text += f"vagg{index} agg_ctl{index} 0 dc 1\n"
    text += "xagg0 agg_ctl0 a_near vddq_die vss_die aggressor\n"
    text += "xagg1 agg_ctl1 b_near vddq_die vss_die aggressor\n"
    text += "xpad_a a_near vss_die pad_ctrl\nxpad_b b_near vss_die pad_ctrl\n"
    text += "xpad_af a_far 0 pad_dram\nxpad_bf b_far 0 pad_dram\n"
    text += "rterm_a a_far vterm 50\nrterm_b b_far vterm 50\n"
    for index in range(2, 7):
        text += f"xagg{index} agg_ctl{index} agg_pad{index} vddq_die vss_die aggressor\n"
        text += f"xfar{index} agg_pad{index} vss_die vterm far_load\n"
    return text


def dq_channel():
    return ("xpad_dq dq_pad vss_die pad_ctrl\n"
            "xchan a_near dq_pad b_near a_far dq_far b_far vss_die dq_channel\n"
            "xpad_dq_far dq_far 0 pad_dram\nrterm_dq dq_far vterm_dq 50\n")


def local_loads(strobe):
    """The pads terminated where they are, as if the channel had no length (calibration runs)."""
    text = "xpad_dq dq_pad vss_die pad_ctrl\nxpad_dq_load dq_pad 0 pad_dram\nrterm_dq dq_pad vterm_dq 50\n"
    if strobe:
        text += "xpad_dqs dqs_pad vss_die pad_ctrl\nxpad_dqs_load dqs_pad 0 pad_dram\nrterm_dqs dqs_pad vterm 50\n"
        text += ("xpad_dqs_c dqs_c_pad vss_die pad_ctrl\nxpad_dqs_c_load dqs_c_pad 0 pad_dram\n"
                 "rterm_dqs_c dqs_c_pad vterm 50\n")
    return text


def strobe_channel():
    # DQS_c has its own line and termination, but the DRAM's strobe receiver reads DQS_t alone.
    return ("xpad_dqs dqs_pad vss_die pad_ctrl\nxchan_dqs dqs_pad dqs_far vss_die strobe_channel\n"
            "xpad_dqs_far dqs_far 0 pad_dram\nrterm_dqs dqs_far vterm 50\n"
            "xpad_dqs_c dqs_c_pad vss_die pad_ctrl\nxchan_dqs_c dqs_c_pad dqs_c_far vss_die strobe_channel\n"
            "xpad_dqs_c_far dqs_c_far 0 pad_dram\nrterm_dqs_c dqs_c_far vterm 50\n")


def strobe_termination_ohm():
    """The one resistance of both strobe lines' terminations in the lane deck."""
    values = {float(line.split()[3]) for line in strobe_channel().splitlines() if line.startswith("rterm_dqs")}
    if len(values) != 1:
        raise SimulationError(f"the strobe lines end in {sorted(values)} ohm")
    return values.pop()


# IDLE STATE OF THE CHANNELS

def subcircuits(paths):
    """Ports and element lines of every subcircuit in the given SPICE files."""
    found, current = {}, None
    for path in paths:
        for line in (ROOT / path).read_text().splitlines():
            tokens = line.split("$")[0].split()
            if not tokens or tokens[0].startswith("*"):
                continue
            if tokens[0].lower() == ".subckt":
                current = tokens[1].lower()
                found[current] = ([t.lower() for t in tokens[2:] if "=" not in t], [])
            elif tokens[0].lower() == ".ends":
                current = None
            elif current:
                found[current][1].append(tokens)
    return found


def inner_nodes(library, cell, path):
    """Hierarchical names of the nodes inside one instance of a passive subcircuit."""
    ports, elements = library[cell]
    nodes = set()
    for tokens in elements:
        letter = tokens[0][0].lower()
        if letter == "x":
            names = [t for t in tokens[1:] if "=" not in t]
            child, pins = names[-1].lower(), [n.lower() for n in names[:-1]]
            nodes |= {pin for pin in pins if pin not in ports and pin != "0"}
            nodes |= inner_nodes(library, child, f"{path}.{tokens[0].lower()}")
        elif letter in "rcl":
            nodes |= {n.lower() for n in tokens[1:3] if n.lower() not in ports and n != "0"}
        elif letter == "t":
            nodes |= {n.lower() for n in tokens[1:5] if n.lower() not in ports and n != "0"}
    return {f"{path}.{node}" if not node.startswith(path) else node for node in nodes}


def idle_conditions(corner, strobe, ideal_rails=False):
    """Start every channel node at VDDQ, the POD idle level, so no line charges up from 0 V."""
    library = subcircuits(CHANNEL)
    nodes = {"a_near", "b_near", "dq_pad", "a_far", "b_far", "dq_far"}
    nodes |= inner_nodes(library, "dq_channel", "xchan")
    for index in range(2, 7):
        nodes |= {f"agg_pad{index}"} | inner_nodes(library, "far_load", f"xfar{index}")
    if strobe:
        nodes |= {"dqs_pad", "dqs_far"} | inner_nodes(library, "strobe_channel", "xchan_dqs")
        nodes |= {"dqs_c_pad", "dqs_c_far"} | inner_nodes(library, "strobe_channel", "xchan_dqs_c")
    if not ideal_rails:
        nodes |= {"vddq_die", "xpackage.decap", "xpackage.vddq_ball"}
    return "".join(f".ic v({node})={corner.vddq:.6g}\n" for node in sorted(nodes))


# TRANSIENT RUNS

def transient(corner, name, parts, codes, words, launch, stop, records, vref=None, aggressors="",
              ideal_rails=False, max_step=1e-12, channels=True):
    body = part_instances(parts)
    body += supplies(corner, ideal_rails) + code_sources(corner, codes) + clock_sources(corner)
    body += data_sources(corner, words, launch)
    if channels:
        body += dq_channel() + (strobe_channel() if "strobe" in parts else "")
        body += aggressors or aggressor_sources(0.0, 0, 0.0, active=False)
        body += idle_conditions(corner, "strobe" in parts, ideal_rails)
    else:
        body += local_loads("strobe" in parts)
        body += "".join(f".ic v({node})={corner.vddq:.6g}\n" for node in ["dq_pad", "dqs_pad", "vddq_die",
                                                                          "xpackage.decap",
                                                                          "xpackage.vddq_ball"]
                        if node != "dqs_pad" or "strobe" in parts)
    if "dram" in parts:
        # the DRAM's VREF tap, charged to its level from the start like the lines
        body += dc_source("ref_level", "vref_level", vref) + "xvref vref_level vref 0 dram_vref\n"
        body += f".ic v(vref)={vref:.6g}\n"
    # Gear integration: with the trapezoidal rule the tt_25c lane run stopped at 10.2 ns on a time step
    # too small at a slicer decision; Gear runs the same deck through at the same 2 ps limit.
    body += ".options method=gear\n"
    return transient_run(corner, name, f"DQ write lane, {name}", body, stop, records, max_step)


def transient_run(corner, name, title, body, stop, records, max_step):
    """A transient of body from rest (uic), its records written and read back."""
    body += f".tran 0.5p {stop:.6g} 0 {max_step:.6g} uic\n"
    body += ".control\nset wr_singlescale\nsave " + " ".join(records) + "\nrun\nrusage traniter tranpoints\n"
    body += "wrdata wave.txt " + " ".join(records) + "\n.endc\n.end\n"
    deck = corner.head(f"{title}, {corner.name}", LANE_SEED) + body
    _, folder = simulate(corner, name, deck, outputs=["wave.txt"])
    return measure.read_wrdata(folder / "wave.txt", records)


def clock_up(corner, codes):
    # the divider's first CK2G comes about 0.3 ns after reset at every corner
    stop = RESET_RELEASE + 0.9 * FRAME
    t, wave = transient(corner, "clock_up", ["tx"], codes, [[0] * 8] * 2, RESET_RELEASE, stop, ["v(ck2g)"])
    rises = measure.crossings(t, wave["v(ck2g)"], corner.vdd / 2, "rise")
    rises = rises[rises > RESET_RELEASE]
    if not len(rises):
        raise SimulationError("the divider gave no CK2G after reset")
    return rises[0]


def check_launch(t, ck2g, launch, corner):
    rises = measure.crossings(t, ck2g, corner.vdd / 2, "rise")
    rises = rises[rises > RESET_RELEASE]
    if len(rises) < 2 or abs(np.diff(rises).mean() - FRAME) > 0.05 * FRAME:
        raise SimulationError("CK2G is not a clean 2 GHz clock")
    offsets = (launch - rises) % FRAME
    if np.any(np.abs(offsets - FRAME / 4) > FRAME / 8):
        raise SimulationError("the bench data no longer follow CK2G by a quarter period")


def frame_sequence(patterns):
    """The frames sent for a pattern run, and the index of the frame in which each pattern is read.

    A frame is read from half a UI before it to half a UI before its end. A pattern is sent once
    where the frame before ends in the same HISTORY bits as the pattern itself, because the read
    frame then has exactly the edges and the recent past of the pattern repeated, and twice
    otherwise. Two 00000000 frames lead, then the patterns that end like them, then 11111111 and
    those that end like it, then the rest grouped by their ending.
    """
    if patterns[:2] != [ZERO, ONES]:
        raise SimulationError("a pattern run starts with 00000000 and 11111111 to find its latency")
    endings = [ZERO[-HISTORY:], ONES[-HISTORY:]]
    for pattern in patterns[2:]:
        if pattern[-HISTORY:] not in endings:
            endings.append(pattern[-HISTORY:])
    frames, read = [ZERO, ZERO], {ZERO: 1}
    for ending in endings:
        for pattern in [p for p in patterns[1:] if p[-HISTORY:] == ending]:
            if frames[-1][-HISTORY:] != ending:
                frames.append(pattern)
            frames.append(pattern)
            read[pattern] = len(frames) - 1
    return frames, read


def first_one(frames):
    """UI index of the first 1 sent, which follows at least two frames of 0."""
    bits = "".join(frames)
    return bits.index("1")


def pattern_run(corner, codes, name, first_ck2g, patterns, parts, max_step=PATTERN_MAX_STEP, extra_records=()):
    """Pre-coded frames into the pads' own terminations; returns each pattern's window.

    The channel is left out because its skin-effect branches (L/R up to 5 ns) would not settle within
    a frame, while the product's monitor averages over 0.25 us, after they have settled.
    """
    frames, read = frame_sequence(patterns)
    words = [[int(bit) for bit in frame] for frame in frames]
    # The frames start a quarter period after the first CK2G, a frame earlier than a PRBS run's
    # words: the two 00000000 frames that lead take the serializer's first cycles, and against the
    # launch a frame later the check run's duties and spacings moved by less than 0.002 % and
    # 0.001 ps at tt_25c in 0.93 of the Newton iterations.
    launch = first_ck2g + FRAME / 4
    stop = launch + (len(words) + PATTERN_TAIL) * FRAME
    records = ["v(dq_pad)", "v(ck2g)"] + (["v(dqs_pad)"] if "strobe" in parts else [])
    records += [record for record in extra_records if record not in records]
    t, wave = transient(corner, name, parts, codes, words, launch, stop, records, channels=False,
                        max_step=max_step)
    check_launch(t, wave["v(ck2g)"], launch, corner)

    # the first 1 after the 0 frames gives the latency
    pad = wave["v(dq_pad)"]
    middle = (pad.max() + pad.min()) / 2
    first_rise = launch + first_one(frames) * UI
    rises = measure.crossings(t, pad, middle, "rise")
    rises = rises[rises > first_rise]
    if not len(rises):
        raise SimulationError(f"{name}: the pad never rose after the 00000000 frames")
    latency = rises[0] - first_rise
    # Each window is one frame long and starts half a UI before its frame, so both its ends fall in
    # the middle of a bit and no edge of the next frame is cut.
    windows = {pattern: launch + index * FRAME + latency - UI / 2 for pattern, index in read.items()}
    if max(windows.values()) + FRAME > t[-1]:
        raise SimulationError(f"{name}: the run stops before its last frame is read (latency "
                              f"{1e12 * latency:.0f} ps)")
    return t, wave, windows, latency


def crossing_level(near):
    """Halfway between the pad's 11111111 and 00000000 frame averages, where its edges are timed."""
    return (near[ONES] + near[ZERO]) / 2


def pair_frames(windows):
    """(start, stop) of the four 1100 frames' windows, in alignment order."""
    return [(windows[rotate(PAIR, k)], windows[rotate(PAIR, k)] + FRAME) for k in range(4)]


def frame_figures(t, wave, windows):
    near = {p: measure.frame_average(t, wave["v(dq_pad)"], start, FRAME, 1) for p, start in windows.items()}
    figures = {"near": near}
    if set(PATTERNS) <= set(windows):
        # Differences of frame averages through the same path, so offsets cancel.
        gain = (near[FULL] - near[EARLY]) / PERIOD
        if gain <= 0:
            raise MeasureError("the 11111100 frame averages no higher than 00001100")
        figures["spacings"] = [(near[rotate(PAIR, k)] - near[rotate(SINGLE, k)]) / (2 * gain) for k in range(4)]
        early = (near[EARLY] - near[ZERO]) / gain
        late = (near[LATE] - near[ZERO]) / gain
        figures["delta"] = (early + late - PERIOD) / 2
    return figures


def pad_timing(t, wave, windows, frames):
    pad = wave["v(dq_pad)"]
    middle = crossing_level(frames["near"])
    every_rise = measure.crossings(t, pad, middle, "rise")
    duties, positions = [], []
    for k in range(4):
        start = windows[rotate(PAIR, k)]
        stop = start + FRAME - 5e-12
        duties.append(float(np.mean(measure.duty_cycles(t, pad, middle, start, stop))))
        rises = measure.within(every_rise, [(start, stop)])
        if not len(rises):
            raise MeasureError(f"no rising edge in the alignment {k} frame")
        angle = 2 * np.pi * rises / PERIOD
        positions.append(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * PERIOD)
    spacings = [(positions[(k + 1) % 4] - positions[k]) % PERIOD for k in range(4)]
    return duties, spacings


# ZQ

def zq_check(corner, codes, seed):
    """Pull-up and pull-down of the DQ driver at 0.75*VDDQ on the calibrated codes, FFE off.

    With FFE on, the post legs would pull against the main legs at a DC level.
    """
    forced = 0.75 * corner.vddq
    calibrated = copy.copy(codes)
    calibrated.ffe = 0
    body = part_instances(["driver"]) + code_sources(corner, calibrated)
    body += dc_source("vdd_drv", "vdd_drv", corner.vdd) + dc_source("vddq_dq", "vddq_dq", corner.vddq)
    body += "vss_die vss_die 0 dc 0\n" + dc_source("force", "dq_pad", forced)
    for node in ["dp", "dn", "dpp", "dnp"]:
        body += dc_source(node, node, 0)
    control = [".control", f"alter vdp dc = {corner.vdd:.6g}", f"alter vdn dc = {corner.vdd:.6g}", "op",
               'echo "pullup_current = $&i(vforce)"', "alter vdp dc = 0", "alter vdn dc = 0", "op",
               'echo "pulldown_current = $&i(vforce)"', ".endc", ".end"]
    deck = corner.head(f"DQ driver at 0.75 VDDQ, {corner.name}", seed) + body + "\n".join(control) + "\n"
    figures, _ = simulate(corner, f"zq_check_seed{seed}", deck)
    missing = [name for name in ["pullup_current", "pulldown_current"] if name not in figures]
    if missing:
        raise SimulationError(f"ZQ check printed no {' or '.join(missing)}")
    return measure.driver_resistances(corner.vddq, forced, figures["pullup_current"], figures["pulldown_current"])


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


# SAMPLING AT THE DRAM

SLICERS = ["rise", "fall"]
SLICER_CLOCKS = ["v(xdram.clock_rise)", "v(xdram.clock_fall)"]
SLICER_OUTPUTS = ["v(q_rise)", "v(q_fall)"]
PRBS_RECORDS = (["v(dq_far)", "v(dq_pad)", "v(ck2g)", "v(vref)"] + SLICER_CLOCKS + SLICER_OUTPUTS
                + ["i(vvdd_clk)", "i(vvdd_ser)", "i(vvdd_pre)", "i(vvdd_drv)", "i(vam_dq)", "v(vddq_dq)",
                   "i(vterm_dq)", "i(vvdd_clk_dqs)", "i(vvdd_ser_dqs)", "i(vvdd_dqs)", "i(vam_dqs)",
                   "v(vddq_dqs)", "v(dqs_far)", "v(dqs_c_far)"])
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
    return result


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
    import model_params
    figures = model_params.log_figures(result.stdout)
    missing = [name for name in HARNESS_FIGURES if len(figures.get(name, [])) != 1]
    if missing:
        raise SimulationError(f"the harness printed no single {', '.join(missing)}; see {folder}")
    return figures


def model_codes(figures):
    codes = Codes()
    one = {name: int(round(figures[name][0])) for name in HARNESS_FIGURES
           if name.startswith(("dcdl", "dcc", "zq", "ffe"))}
    codes.dcdl = [one[f"dcdl{k}"] for k in range(4)]
    codes.dcdl4, codes.dcc = one["dcdl4"], one["dcc"]
    codes.zq_pu, codes.zq_pd, codes.ffe = one["zq_pu"], one["zq_pd"], one["ffe_p"]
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
    import model_params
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
    import model_params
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
    import model_params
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
    import link_budget
    try:
        terms = link_budget.evaluate(values, codes.ffe, link_budget.trained_from_figures(figures))
    except link_budget.BudgetError as error:
        raise MeasureError(f"link budget: {error}") from error
    print(link_budget.report(terms), end="")


def train_checks(corner, seed):
    import model_params
    model = f"model_seed{seed}"

    def zq(results):
        return zq_check(corner, results[model]["codes"], seed)

    def pattern(results):
        trained = results[model]
        return check_pattern_run(corner, seed, trained["codes"], trained["results"]["clock_up"])
    jobs = [model_params.Job(f"zq_seed{seed}", zq, needs=(model,)),
            model_params.Job(f"check_seed{seed}", pattern, needs=(model,))]
    if seed == LANE_SEED:
        def strobe(results):
            import supply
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
    body += "xpre_main main dcc0 dcc1 dcc2 dcc3 dp dn vdd_pre 0 predrv_main\n"
    body += "xpre_post post dpp dnp vdd_pre 0 predrv_post\n"
    body += code_sources(corner, codes)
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
