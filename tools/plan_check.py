#!/usr/bin/env python3
"""Hold the design review runs to the plan's figures; a miss is printed, a missing figure fails."""
import re
import sys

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


def judge(bench, corners):
    misses, lines = [], []
    for corner, figures in sorted(corners.items()):
        for figure, kind, bound, only in PLAN[bench]:
            if only and corner != only:
                continue
            if figure not in figures:
                raise PlanError(f"{bench} {corner}: no figure {figure}")
            value = figures[figure]
            met = value >= bound if kind == "min" else value <= bound
            word = "met " if met else "MISS"
            lines.append(f"{word} {bench} {corner} {figure} = {value:g} (plan {kind} {bound:g})")
            if not met:
                misses.append(lines[-1])
    return misses, lines


def main():
    if len(sys.argv) < 3 or sys.argv[1] not in PLAN:
        sys.exit("usage: plan_check.py dr1|dr4|dr7 LOG...")
    bench = sys.argv[1]
    corners = {}
    try:
        for path in sys.argv[2:]:
            with open(path) as log:
                found = read_figures(log.read(), bench)
            if not found:
                raise PlanError(f"{path}: no figures of {bench}")
            corners.update(found)
        misses, lines = judge(bench, corners)
    except (OSError, PlanError) as failure:
        sys.exit(f"{bench}: {failure}")
    print("\n".join(lines))
    print(f"{bench}: {len(misses)} plan figures missed" if misses else f"{bench}: every plan figure met")


if __name__ == "__main__":
    main()
