#!/usr/bin/env python3
"""Add estimated junction areas to every FinFET and the wire load (0.15 fF x wire) to every local net."""
import re
import sys

WIRE_CAP = "{0.15f*wire}"

# One fin pitch by half a contacted gate pitch of source or drain per fin, and its two long sides.
JUNCTION_AREA_PER_FIN = 7.3e-16
JUNCTION_PERIMETER_PER_FIN = 5.4e-8
MISMATCH = "delvtrand={agauss(0,mismatch_sigma,1)}"

# NODE COUNT BY ELEMENT LETTER
TWO_NODE = set("RCLVIBDWFH")
FOUR_NODE = set("NMEGTS")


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


def add_estimates(text, params=()):
    out = []
    ports = None
    local = []
    for line in logical_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith("** sch_path") or lower == ".end":
            continue
        if lower.startswith(".subckt"):
            tokens = stripped.split()
            ports = {t.lower() for t in tokens[2:] if "=" not in t}
            local = []
            seen = set()
            out.append(" ".join([line.rstrip()] + list(params)))
            continue
        if lower.startswith(".ends"):
            if ports is None:
                raise ValueError(".ends without .subckt")
            for index, net in enumerate(local):
                out.append(f"Cwire{index} {net} 0 {WIRE_CAP}")
            ports = None
            out.append(line)
            continue
        if ports is not None and stripped and stripped[0] not in "*.":
            if stripped[0] in "Nn":
                line = finfet_estimates(line)
            for net in element_nodes(stripped):
                key = net.lower()
                if key != "0" and key not in ports and key not in seen:
                    seen.add(key)
                    local.append(net)
        out.append(line)
    if ports is not None:
        raise ValueError("subcircuit without .ends")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) < 3 or any("=" not in param for param in sys.argv[3:]):
        sys.exit("usage: parasitics.py IN OUT [PARAM=DEFAULT ...]")
    with open(sys.argv[1]) as source:
        text = source.read()
    if not re.search(r"^\s*\.subckt", text, re.I | re.M):
        sys.exit(f"{sys.argv[1]}: no subcircuit")
    with open(sys.argv[2], "w") as sink:
        sink.write(add_estimates(text, sys.argv[3:]))


if __name__ == "__main__":
    main()
