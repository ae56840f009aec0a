#!/usr/bin/env python3
import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt_25c", "ss_105c", "ff_0c"]
WIRES = ["1", "2"]

# figures that the model makes; the rest are measured on the schematic
MODEL = {"train.training_us": "model", "train.ber_log10": "model",
         "lane.model_eye_error_pct": "model against schematic"}
LOGIC = "logic."



class TableError(Exception):
    pass


# READING

def read_limits(path):
    """Rows of a configuration or limits file by name, its included file's first: figure, bounds, unit
    and whether it is a stretch row. An include is read from the project's root, as signoff reads it."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise TableError(f"{path}: {failure}")
    rows = {}
    if "include" in data:
        rows.update(read_limits(Path(path).resolve().parent.parent / data["include"]))
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise TableError(f"{path}: row {spec.get('name')} has no bound")
        rows[spec["name"]] = {"figure": spec["figure"], "min": spec.get("min"), "max": spec.get("max"),
                              "unit": spec.get("unit", ""), "stretch": spec.get("stretch", False)}
    if not rows:
        raise TableError(f"{path}: no rows")
    return rows


def split_where(where):
    """'ss_105c wire=2' as the corner and its settings."""
    fields = where.split()
    if not fields:
        raise TableError("a value has no corner")
    settings = {}
    for field in fields[1:]:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise TableError(f"cannot read the setting '{field}' of '{where}'")
        settings[name] = value
    return fields[0], settings


def read_values(path):
    """(row, corner, settings, value) from a values.csv that signoff sim or run leaves."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise TableError(str(failure))
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise TableError(f"{path}: not a values table")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 3:
            raise TableError(f"{path}:{number}: cannot read {fields}")
        try:
            value = float(fields[2])
        except ValueError:
            raise TableError(f"{path}:{number}: '{fields[2]}' is not a number")
        corner, settings = split_where(fields[1])
        values.append((fields[0], corner, settings, value))
    if not values:
        raise TableError(f"{path}: no values")
    return values


# MARGINS

def margin(limit, value):
    """Distance to the nearer bound, negative when the value misses it."""
    sides = []
    if limit["min"] is not None:
        sides.append(value - limit["min"])
    if limit["max"] is not None:
        sides.append(limit["max"] - value)
    return min(sides)


def worst(limits, values, place):
    """Per row, the value nearest its bound among those at one place; place(corner, settings) picks them."""
    found = {}
    for row, corner, settings, value in values:
        if row not in limits:
            raise TableError(f"no limit for the row {row}")
        key = place(corner, settings)
        if key is None:
            continue
        room = margin(limits[row], value)
        if (row, key) not in found or room < found[(row, key)][1]:
            found[(row, key)] = (value, room)
    return found


def source(figure):
    if figure.startswith(LOGIC):
        return "logic on the model"
    return MODEL.get(figure, "schematic")


def bounds(limit):
    parts = []
    if limit["min"] is not None:
        parts.append(f">= {limit['min']:g}")
    if limit["max"] is not None:
        parts.append(f"<= {limit['max']:g}")
    return ", ".join(parts)


def cell(entry):
    if entry is None:
        return ".."
    value, room = entry
    return f"{value:.4g} ({room:+.3g})"


# TABLES

def grid(header, body):
    """An RST grid table."""
    widths = [max(len(str(line[k])) for line in [header] + body) for k in range(len(header))]
    rule = "+" + "+".join("-" * (width + 2) for width in widths) + "+"
    def text(line, fill=" "):
        return "|" + "|".join(f" {str(item):<{width}} " for item, width in zip(line, widths)) + "|"
    lines = [rule, text(header), rule.replace("-", "=")]
    for line in body:
        lines += [text(line), rule]
    return "\n".join(lines)


def wire_table(limits, values):
    """Each row's worst value and margin at wire=1 and wire=2 at each corner."""
    def place(corner, settings):
        if "wire" not in settings:
            raise TableError(f"a value at {corner} gives no wire setting")
        try:
            return (corner, f"{float(settings['wire']):g}")
        except ValueError:
            raise TableError(f"cannot read the wire setting of a value at {corner}") from None
    found = worst(limits, values, place)
    header = ["Row", "Limit", "Unit", "From"] + [f"{corner} w{wire}" for corner in CORNERS for wire in WIRES]
    body = []
    for row, limit in limits.items():
        cells = [found.get((row, (corner, wire))) for corner in CORNERS for wire in WIRES]
        if all(entry is None for entry in cells):
            continue
        name = row + (" (stretch)" if limit["stretch"] else "")
        body.append([name, bounds(limit), limit["unit"], source(limit["figure"])] + [cell(c) for c in cells])
    if not body:
        raise TableError("no row has a value")
    return grid(header, body)


def at_wires(values, wires):
    """Values of runs that carry no wire setting of their own, placed at each of the given settings:
    ["1"] for runs at the corners' own settings, WIRES for a bench whose deck takes no wire."""
    placed = []
    for row, corner, settings, value in values:
        if "wire" in settings:
            raise TableError(f"the row {row} at {corner} has a wire setting of its own")
        placed += [(row, corner, {**settings, "wire": wire}, value) for wire in wires]
    return placed


def main():
    parser = argparse.ArgumentParser(description="the datasheet's table of margins at wire=1 and wire=2")
    parser.add_argument("--limits", default="signoff/lane.toml")
    parser.add_argument("--run", required=True, help="the run that made the figures, named in the table's note")
    parser.add_argument("--no-wire", action="append", default=[], metavar="VALUES",
                        help="values.csv of a bench whose deck takes no wire; its figures stand at both settings")
    parser.add_argument("--own-wire", action="append", default=[], metavar="VALUES",
                        help="values.csv of a run at the corners' own settings, which set wire=1")
    parser.add_argument("values", nargs="*", help="values.csv of signoff sim run with --at wire=...")
    args = parser.parse_args()
    try:
        limits = read_limits(args.limits)
        values = [value for path in args.values for value in read_values(path)]
        values += [value for path in args.no_wire for value in at_wires(read_values(path), WIRES)]
        values += [value for path in args.own_wire for value in at_wires(read_values(path), ["1"])]
        table = wire_table(limits, values)
    except TableError as failure:
        sys.exit(f"corner_table: {failure}")
    print(f".. Generated by tools/corner_table.py from {args.run}; do not edit.\n")
    print("Each cell gives the worst figure and, in parentheses, its margin to the nearer limit, at one corner "
          "with wire=1 or wire=2.\n")
    print(table)


if __name__ == "__main__":
    main()
