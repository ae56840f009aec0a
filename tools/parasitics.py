#!/usr/bin/env python3
"""Add estimated junction areas and threshold mismatch to every FinFET, and the wire estimate to every net.

The wire estimate is 0.15 fF x wire for each load pin that a net reaches on the flattened lane, and at
least 0.15 fF x wire on every net. A leaf cell (a subcircuit that places devices only) is one layout:
each of its inputs is one load pin, however many gates it reaches inside, and each of its own nets
is one local route. A device placed in a level above adds pins of its own: a poly line of FinFET
gates (devices on one gate net that share a diffusion net other than a rail count once, as a CMOS
stage's pair does), one end of a resistor or capacitor, and on a port a diffusion whose far side is
no rail (a pass gate's input). A drain or source is a driver and no load pin. A subcircuit's port
carries the load pins that it reaches inside, times the instance's mult, so a leg group of 32 units
brings 32 pins.

A net's wire is placed once, at the level where it is local: inside its subcircuit for a local net,
and for the nets between blocks at the top of the deck (top_wires), from a table of every port's
load pins (write_table). A subcircuit with a mult parameter stands for mult units in parallel, so
each of its local nets carries mult times one unit's wire. Rails (0 and nets named vdd... or vss...)
are grids, not routed nets, and carry none.
"""
import re
import sys

WIRE_FF = 0.15

# One fin pitch by half a contacted gate pitch of source or drain per fin, and its two long sides.
JUNCTION_AREA_PER_FIN = 7.3e-16
JUNCTION_PERIMETER_PER_FIN = 5.4e-8
MISMATCH = "delvtrand={agauss(0,mismatch_sigma,1)}"
RAIL = re.compile(r"^(0|gnd|v(dd|ss)\w*)$", re.I)

# NODE COUNT BY ELEMENT LETTER
TWO_NODE = set("RCLVIBDWFH")
FOUR_NODE = set("NMEGTS")
PASSIVE = set("RC")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def element_nodes(line):
    tokens = line.split()
    if not tokens:
        return []
    letter = tokens[0][0].upper()
    if letter == "X":
        nodes = [t for t in tokens[1:] if "=" not in t and not t.startswith("{")]
        return nodes[:-1]
    if letter in FOUR_NODE:
        return tokens[1:5]
    if letter in TWO_NODE:
        return tokens[1:3]
    return []


def instance_of(line):
    """(subcircuit, nodes, units) of an X line; units from its mult= or m=, 1 without."""
    tokens = line.split()
    names = [t for t in tokens[1:] if "=" not in t and not t.startswith("{")]
    params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
    units = params.get("mult", params.get("m", "1"))
    try:
        count = int(float(units))
    except ValueError:
        raise ValueError(f"instance with a multiplier that is not a number: {line}") from None
    return names[-1].lower(), names[:-1], count


def is_rail(net):
    return bool(RAIL.match(net))


def finfet_estimates(line):
    lower = line.lower()
    match = re.search(r"\bnfin\s*=\s*([0-9.]+)", lower)
    if not match:
        raise ValueError(f"FinFET without nfin: {line}")
    fins = float(match.group(1))
    extra = []
    if "asej" not in lower:
        area = f"{fins * JUNCTION_AREA_PER_FIN:.4g}"
        perimeter = f"{fins * JUNCTION_PERIMETER_PER_FIN:.4g}"
        extra += [f"asej={area}", f"adej={area}", f"psej={perimeter}", f"pdej={perimeter}"]
    if "delvtrand" not in lower:
        extra.append(MISMATCH)
    return " ".join([line] + extra)


# SUBCIRCUITS AND THEIR LOAD PINS

def subcircuits(texts):
    """{name: (ports, element lines)} of every subcircuit in the texts, names and nodes in lower case."""
    found, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            stripped = line.split("$")[0].strip()
            lower = stripped.lower()
            if not stripped or stripped[0] == "*":
                continue
            if lower.startswith(".subckt"):
                tokens = lower.split()
                current = tokens[1]
                if current in found:
                    raise ValueError(f"subcircuit {current} defined twice")
                found[current] = ([t for t in tokens[2:] if "=" not in t], [])
            elif lower.startswith(".ends"):
                if current is None:
                    raise ValueError(".ends without .subckt")
                current = None
            elif current is not None and lower[0] != ".":
                found[current][1].append(lower)
    if current is not None:
        raise ValueError(f"subcircuit {current} without .ends")
    return found


def gate_groups(devices):
    """How many poly lines a net's gates make: devices on one gate net that share a diffusion net
    other than a rail (a device's fingers, a CMOS stage's pair, a NAND's input pair) are one line."""
    groups = []
    for diffusion in devices:
        joined = [group for group in groups if group & diffusion]
        merged = set(diffusion).union(*joined) if diffusion else None
        groups = [group for group in groups if group not in joined]
        groups.append(merged if merged is not None else set())
    return len(groups)


def device_pins(lines, ports=()):
    """{net: load pins} of the FinFETs and passives among lines (instances are left out).

    On a port, a diffusion whose other side is no rail is a load pin too (a pass gate's input, or a
    series device hung on the port), once for the devices that share it (a transmission gate's pair):
    the port's net is routed to it. Inside a cell such diffusion is shared with the next device and
    is no wire.
    """
    pins, seen, gates = {}, set(), {}

    def add(net, key):
        if key not in seen and not is_rail(net):
            seen.add(key)
            pins[net] = pins.get(net, 0) + 1

    for line in lines:
        tokens = line.split()
        letter = tokens[0][0].upper()
        if letter == "N":
            drain, gate, source = tokens[1:4]
            gates.setdefault(gate, []).append({net for net in (drain, source) if not is_rail(net)})
            for near, far in ((drain, source), (source, drain)):
                if near in ports and near != gate and not is_rail(far):
                    add(near, ("diffusion", near, far))
        elif letter in PASSIVE and not tokens[0].lower().startswith("cwire"):
            for net in set(tokens[1:3]):
                add(net, ("end", net, tokens[0].lower()))
    for gate, devices in gates.items():
        if not is_rail(gate):
            pins[gate] = pins.get(gate, 0) + gate_groups(devices)
    return pins


def net_pins(lines, table, ports=()):
    """{net: load pins} at one level: its own devices' pins and its instances' port pins times units."""
    pins = device_pins(lines, ports)
    for line in lines:
        if line.split()[0][0].upper() != "X":
            continue
        cell, nodes, units = instance_of(line)
        if cell not in table:
            continue
        ports = table[cell]
        if len(ports) != len(nodes):
            raise ValueError(f"{len(nodes)} nodes on an instance of {cell}, which has {len(ports)} ports: {line}")
        for node, count in zip(nodes, ports.values()):
            pins[node] = pins.get(node, 0) + count * units
    return pins


def pin_table(texts):
    """{subcircuit: {port: load pins inside}} for every subcircuit in the texts, in port order."""
    library = subcircuits(texts)
    table = {}

    def resolve(name, trail):
        if name in table:
            return
        if name in trail:
            raise ValueError(f"subcircuit {name} instances itself")
        ports, lines = library[name]
        for line in lines:
            if line.split()[0][0].upper() == "X":
                child = instance_of(line)[0]
                if child in library:
                    resolve(child, trail | {name})
        pins = net_pins(lines, table, set(ports))
        if is_leaf(lines):
            pins = {port: min(1, count) for port, count in pins.items()}
        table[name] = {port: pins.get(port, 0) for port in ports}

    for name in library:
        resolve(name, set())
    return table


def is_leaf(lines):
    """A leaf cell places devices only; its nets are local routes inside one cell layout."""
    return not any(line.split()[0][0].upper() == "X" for line in lines)


def wire_cap(pins, scale=""):
    return f"{{{WIRE_FF:g}f*wire*{max(1, pins)}{scale}}}"


def add_estimates(text, params=(), table=None):
    """One file's subcircuits with junctions, mismatch and the wire of their local nets.

    table gives the load pins of the ports of subcircuits defined elsewhere (pin_table).
    """
    table = table or pin_table([text])
    out = []
    ports = None
    body, order, seen = [], [], set()
    scale = ""
    for line in logical_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith("** sch_path") or lower == ".end":
            continue
        if lower.startswith(".subckt"):
            tokens = stripped.split()
            ports = {t.lower() for t in tokens[2:] if "=" not in t}
            head = [line.rstrip()] + list(params)
            scale = "*mult" if any(t.lower().startswith("mult=") for t in " ".join(head).split()) else ""
            body, order, seen = [], [], set()
            out.append(" ".join(head))
            continue
        if lower.startswith(".ends"):
            if ports is None:
                raise ValueError(".ends without .subckt")
            pins = {} if is_leaf(body) else net_pins(body, table, ports)
            for index, net in enumerate(order):
                out.append(f"Cwire{index} {net} 0 {wire_cap(pins.get(net.lower(), 0), scale)}")
            ports = None
            out.append(line)
            continue
        if ports is not None and stripped and stripped[0] not in "*.":
            if stripped[0] in "Nn":
                line = finfet_estimates(line)
            body.append(stripped.split("$")[0].lower())
            for net in element_nodes(stripped):
                key = net.lower()
                if key not in ports and not is_rail(key) and key not in seen:
                    seen.add(key)
                    order.append(net)
        out.append(line)
    if ports is not None:
        raise ValueError("subcircuit without .ends")
    return "\n".join(out) + "\n"


# THE NETS BETWEEN BLOCKS

def top_lines(deck):
    """The element lines of a deck outside its subcircuits and its control block."""
    lines, depth, control = [], 0, False
    for line in logical_lines(deck):
        lower = line.split("$")[0].strip().lower()
        if not lower or lower[0] == "*":
            continue
        if lower.startswith(".subckt"):
            depth += 1
        elif lower.startswith(".ends"):
            depth -= 1
        elif lower.startswith(".control"):
            control = True
        elif lower.startswith(".endc"):
            control = False
        elif depth == 0 and not control and lower[0] not in ".+":
            lines.append(lower)
    return lines


def held_nets(lines):
    """Nets that the deck's ideal voltage sources hold, from ground through chains of sources."""
    sources = [line.split()[1:3] for line in lines if line[0] == "v"]
    held, grown = {"0"}, True
    while grown:
        grown = False
        for plus, minus in sources:
            for near, far in ((plus, minus), (minus, plus)):
                if near in held and far not in held:
                    held.add(far)
                    grown = True
    return held


def top_wires(deck, table):
    """Wire lines for the deck's top-level nets that reach a block of the table, each with at least one pin.

    Only the blocks' pins count: the deck's own sources, terminations and channel are the bench. A
    net that an ideal source holds takes none, because the source holds it whatever its load.
    """
    top = top_lines(deck)
    lines = [line for line in top if line[0] == "x" and instance_of(line)[0] in table]
    pins = net_pins(lines, table)
    held = held_nets(top)
    nets = []
    for line in lines:
        for net in instance_of(line)[1]:
            if not is_rail(net) and net not in held and net not in nets:
                nets.append(net)
    return "".join(f"cwire_top{index} {net} 0 {wire_cap(pins.get(net, 0))}\n" for index, net in enumerate(nets))


def write_table(table):
    lines = ["# Load pins inside each port of the lane's subcircuits, by tools/parasitics.py --pins; do not edit."]
    for cell, ports in table.items():
        lines += [f"{cell} {port} {count}" for port, count in ports.items()]
    return "\n".join(lines) + "\n"


def read_table(text):
    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        tokens = line.split()
        if len(tokens) != 3 or not tokens[2].isdigit():
            raise ValueError(f"line {number} of the pin table is not 'cell port pins': {line}")
        table.setdefault(tokens[0], {})[tokens[1]] = int(tokens[2])
    if not table:
        raise ValueError("the pin table is empty")
    return table


def main():
    args = sys.argv[1:]
    library = []
    if "--library" in args:
        at = args.index("--library")
        args, library = args[:at], args[at + 1:]
    if args[:1] == ["--pins"] and len(args) == 2 and library:
        texts = [open(path).read() for path in library]
        with open(args[1], "w") as sink:
            sink.write(write_table(pin_table(texts)))
        return
    if len(args) < 2 or any("=" not in param for param in args[2:]):
        sys.exit("usage: parasitics.py IN OUT [PARAM=DEFAULT ...] [--library FILE ...]\n"
                 "       parasitics.py --pins OUT --library FILE ...")
    with open(args[0]) as source:
        text = source.read()
    if not re.search(r"^\s*\.subckt", text, re.I | re.M):
        sys.exit(f"{args[0]}: no subcircuit")
    texts = [open(path).read() for path in library if path != args[0]]
    table = pin_table(texts + [text]) if texts else None
    with open(args[1], "w") as sink:
        sink.write(add_estimates(text, args[2:], table))


if __name__ == "__main__":
    main()
