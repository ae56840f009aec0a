import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import parasitics  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
PERIOD = 4 * UI
FRAME = 8 * UI

LEVELS = ["build/spice/" + name for name in ["serializer.sp", "dq_driver.sp", "zq_replica.sp", "monitor.sp",
                                             "lane_tx.sp", "strobe_tx.sp", "calibration.sp", "dram_rx.sp",
                                             "dram_vref.sp"]]
# Load pins inside every port of the lane's blocks (make writes it with tools/parasitics.py --pins)
PIN_TABLE = ROOT / "build" / "spice" / "pins.txt"
CHANNEL = ["channel/pads.sp", "channel/dq_channel.sp", "channel/strobe_channel.sp",
           "channel/package.sp", "channel/core_package.sp", "channel/aggressor.sp", "channel/far_load.sp"]

# Bench clock errors (duty, skew), inside the +-5 % and +-4 ps the clocks may carry
CLOCK_ERRORS = [(0.55, 0.0), (0.45, 4e-12), (0.52, -4e-12), (0.47, 2e-12)]
CLOCK_EDGE = 12e-12          # 10-90 % at the crossing
CLOCK_START = 57.5e-12       # CK0's first rising crossing
# Reset is released about half a CK90 period from the divider's clock edges, which follow the
# bench's CK90 by 45 to 69 ps at ss_105c (DCDL1 at code 0 and 63), less at the faster corners.
# Released at 400 ps, 20 ps ahead of an edge at ss_105c, the divider started a CK90 period later
# on the trained codes than on the mid codes of the clock-up run.
RESET_RELEASE = 300e-12
DATA_EDGE = 15e-12
RAIL_RAMP = 40e-12
DATA_SOURCE_OHM = 1000
LANE_SEED = 1
AGGRESSOR_SHIFTS = [17, 34, 51, 68, 85, 102, 119]

# Core rails, each an ammeter off the die's core supply; the strobe's mux and DCDL4s have rails of
# their own, so the strobe's energy can be told apart
CORE_RAILS = ["vdd_clk", "vdd_ser", "vdd_pre", "vdd_drv", "vdd_clk_dqs", "vdd_ser_dqs", "vdd_dqs", "vdd_mon"]
DQ_CORE_RAILS = ["vdd_clk", "vdd_ser", "vdd_pre", "vdd_drv"]
CORE_GROUND = "vss_core"
BYTE_DQ = 8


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
FAILURE = re.compile(r"(?im)^[ \t]*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"transient solution failed")


def with_wires(deck):
    """The deck with the wire estimate on its top-level nets between the lane's blocks.

    The blocks carry their own nets' wire (tools/parasitics.py); a net between blocks is local to
    the deck, so its wire, 0.15 fF x wire a load pin on the flattened net, goes in here. A deck with
    no instance at its top is returned as it is.
    """
    if not any(line[0] == "x" for line in parasitics.top_lines(deck)):
        return deck
    if not PIN_TABLE.is_file():
        raise SimulationError(f"no pin table at {PIN_TABLE}; make writes it")
    wires = parasitics.top_wires(deck, parasitics.read_table(PIN_TABLE.read_text()))
    if not wires:
        return deck
    lines = deck.splitlines(keepends=True)
    at, depth = len(lines), 0
    for index, line in enumerate(lines):
        word = (line.split() or [""])[0].lower()
        depth += {".subckt": 1, ".ends": -1}.get(word, 0)
        if depth == 0 and word in (".control", ".tran", ".end"):
            at = index
            break
    return "".join(lines[:at]) + "* WIRE ON THE NETS BETWEEN BLOCKS\n" + wires + "".join(lines[at:])


def ngspice(folder, deck, outputs=(), wires=True):
    """One batch run of deck in folder; returns the log's text and the run's own CPU seconds.

    Every run prints its CPU time as a note, so a bench's cost can be read run by run. wires=False
    leaves the deck's top-level nets bare (the stage-noise decks, whose top nets are forcing nodes).
    """
    if wires:
        deck = with_wires(deck)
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
            reason = problem.group(0).strip() if problem else f"exit code {process.returncode}"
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
    """The logic's outputs to the transistors: main_pu, main_pd and ffe reach the DQ driver, zq_pu and
    zq_pd the ZQ replica and the strobe driver. The defaults are the mid codes with FFE off."""

    def __init__(self):
        self.dcdl = [32, 32, 32, 32]
        self.dcdl4 = 64
        self.dcc = 8
        self.zq_pu = 40
        self.zq_pd = 40
        self.main_pu = 40
        self.main_pd = 40
        self.ffe = 0

    def report(self):
        return (f"dcdl {self.dcdl} dcdl4 {self.dcdl4} dcc {self.dcc} zq_pu {self.zq_pu} "
                f"zq_pd {self.zq_pd} main_pu {self.main_pu} main_pd {self.main_pd} ffe {self.ffe}")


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
                         + ["dq_pad", "vddq_dq", "vss_die", "vdd_drv", CORE_GROUND], "dq_driver")
    if "tx" in parts:
        text += instance("xtx", [f"{phase}_in" for phase in QUADRATURE] + ["rst"] + bus("d", 8) + ["ck2g"]
                         + [f"q{phase}c{bit}" for phase in range(4) for bit in range(6)] + bus("dcc", 4)
                         + QUADRATURE + ["dp", "dn", "dpp", "dnp", "vdd_clk", "vdd_ser", "vdd_pre", CORE_GROUND],
                         "lane_tx")
    if "strobe" in parts:
        text += instance("xdqs", QUADRATURE + bus("s4c", 7) + bus("dcc", 4) + bus("spu", 6) + bus("spd", 6)
                         + ["dqs_pad", "vdd_ser_dqs", "vdd_clk_dqs", "vdd_dqs", "vddq_dqs", "vss_die", CORE_GROUND,
                            "dqs_c_pad"],
                         "strobe_tx")
    if "dram" in parts:
        text += "xdram dq_far dqs_far vref q_rise q_fall vdd_dram 0 dram_rx\n"
    if "tap" in parts:
        # the monitor's switch on the DQ pad, open, into the filter's series resistor
        text += (f"xtap dq_pad mon_tap {CORE_GROUND} vdd_mon vdd_mon {CORE_GROUND} tgate\n"
                 f"rmon_tap mon_tap {CORE_GROUND} {{50k*rscale}}\n")
    return text


def code_sources(corner, codes):
    high = corner.vdd
    levels = {}
    for phase in range(4):
        for bit, value in enumerate(bits_of(codes.dcdl[phase], 6)):
            levels[f"q{phase}c{bit}"] = value
    levels.update(zip(bus("s4c", 7), bits_of(codes.dcdl4, 7)))
    levels.update(zip(bus("dcc", 4), bits_of(codes.dcc, 4)))
    levels.update(zip(bus("pu", 6), bits_of(codes.main_pu, 6)))
    levels.update(zip(bus("pd", 6), bits_of(codes.main_pd, 6)))
    levels.update(zip(bus("spu", 6), bits_of(codes.zq_pu, 6)))
    levels.update(zip(bus("spd", 6), bits_of(codes.zq_pd, 6)))
    levels.update(zip(bus("ffe", 4), bits_of(codes.ffe, 4)))
    return "".join(dc_source(node, node, high * value) for node, value in levels.items())


def supplies(corner, ideal_rails=False):
    text = ""
    # CORE
    # Each ammeter steps from -vdd to 0 over the ramp, so the blocks ramp in as on ideal rails while
    # the package and its decap stand at their level from the start. A ramp at the board would ring
    # the package for about 3 ns and charge the decap inside the energy window.
    for rail in CORE_RAILS:
        text += f"v{rail} {rail} vdd_core pwl(0 {-corner.vdd:.6g} {RAIL_RAMP:.6g} 0)\n"
    if ideal_rails:
        text += dc_source("dd_core", "vdd_core", corner.vdd) + f"vrail_core {CORE_GROUND} 0 dc 0\n"
    else:
        # The byte's other seven DQ draw the victim's core current in step with it through the same
        # balls, which overstates their data-dependent part, because their data differ from the
        # victim's. Linear F sources copy it, and only onto the package: a B source of the same
        # currents, and these F sources across the ideal rails, stopped decks on a time step too small.
        for rail in DQ_CORE_RAILS:
            text += f"fbyte_{rail} vdd_core {CORE_GROUND} v{rail} {-(BYTE_DQ - 1)}\n"
        text += dc_source("dd_board", "vdd_board", corner.vdd)
        # The die has one VSS grid, which the core's VSS balls and the byte's VSS balls both reach, so
        # the predrivers' charge into the legs' gates returns on the die. With the core's VSS apart from
        # the legs' on the die, that charge came back through the balls and the whole core rang
        # +-25 mV against the board at every DQ edge.
        text += f"xcore vdd_board 0 vdd_core {CORE_GROUND} core_package\nvgrid {CORE_GROUND} vss_die dc 0\n"
        for node in ["vdd_core", "xcore.decap", "xcore.vdd_ball"]:
            text += f".ic v({node})={corner.vdd:.6g}\n"

    # DRAM
    # The DRAM's receiver is on the memory's own die, package and decoupling, whose bounce the DRAM's
    # own budget carries, so its rail stays ideal on the board's ground.
    text += rail_source("vdd_dram", "vdd_dram", corner.vdd)

    # VDDQ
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
