#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# A miss passes only while signoff/pending holds a row keyed by the figure's name.
PENDING = ROOT / "signoff" / "pending"

# (figure, bound kind, bound, corner or None for every corner)
PLAN = {
    "dr1": [("dr1_margin_min_ps", "min", 20.0, None),
            ("dr1_errors", "max", 0.0, None),
            ("dr1_errors_post", "max", 0.0, None)],
    "dr4": [("dr4_closure_mv", "max", 5.0, "ss_105c")],
    "dr7": [("dr7_duty_pct", "min", 45.0, None),
            ("dr7_duty_pct", "max", 55.0, None),
            ("dr7_swing_pct", "min", 90.0, None)],
}

LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")
PAIR = re.compile(r"^\s*(\w+)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class PlanError(Exception):
    pass


def read_figures(text, bench):
    """Figures per corner from the lines `BENCH CORNER: name=value, ...` that signoff sim prints."""
    corners = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) != bench:
            continue
        figures = {}
        for item in match.group(3).split(","):
            pair = PAIR.match(item)
            if not pair:
                raise PlanError(f"{bench} {match.group(2)}: cannot read '{item.strip()}'")
            figures[pair.group(1)] = float(pair.group(2))
        corners[match.group(2)] = figures
    return corners


def pending_keys(text):
    """Keys of the project's own pending rows, those without a colon; signoff's keys hold one."""
    keys = set()
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise PlanError(f"pending list, line {number}: the row {fields[0]} gives no reason")
        if ":" not in fields[0]:
            keys.add(fields[0])
    return keys


def judge(bench, corners, pending):
    """Every miss as (figure, corner), the misses that no pending row covers, and a line for each figure."""
    misses, failures, lines = [], [], []
    for corner, figures in sorted(corners.items()):
        for figure, kind, bound, only in PLAN[bench]:
            if only and corner != only:
                continue
            if figure not in figures:
                raise PlanError(f"{bench} {corner}: no figure {figure}")
            value = figures[figure]
            met = value >= bound if kind == "min" else value <= bound
            line = f"{'met ' if met else 'MISS'} {bench} {corner} {figure} = {value:g} (plan {kind} {bound:g})"
            if not met:
                misses.append((figure, corner))
                if figure in pending:
                    line += ", pending"
                else:
                    failures.append(f"{figure} at {corner}")
            lines.append(line)
    return misses, failures, lines


def stale_rows(bench, misses, pending):
    """Pending rows that name a figure of this bench's plan that no corner misses."""
    planned = {figure for figure, *_ in PLAN[bench]}
    return sorted((planned & pending) - {figure for figure, _ in misses})


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in PLAN:
        sys.exit("usage: plan_check.py dr1|dr4|dr7 LOG...")
    bench = sys.argv[1]
    corners = {}
    try:
        pending = pending_keys(PENDING.read_text())
        for path in sys.argv[2:]:
            with open(path) as log:
                found = read_figures(log.read(), bench)
            if not found:
                raise PlanError(f"{path}: no figures of {bench}")
            corners.update(found)
        misses, failures, lines = judge(bench, corners, pending)
    except (OSError, PlanError) as failure:
        sys.exit(f"{bench}: {failure}")
    print("\n".join(lines))
    for key in stale_rows(bench, misses, pending):
        print(f"note: the pending row {key} covers no miss and should be removed")
    if failures:
        sys.exit(f"{bench}: plan figures missed and not pending: " + ", ".join(failures))
    if misses:
        print(f"{bench}: plan figures missed, every one pending: "
              + ", ".join(f"{figure} at {corner}" for figure, corner in misses))
    else:
        print(f"{bench}: every plan figure met")


if __name__ == "__main__":
    main()
