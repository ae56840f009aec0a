#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import NUMBER, MeasureError  # noqa: E402

SWEEP_FILE = "ffe_sweep.txt"
COLUMNS = ["p", "full_high", "steady_high", "full_low", "steady_low"]
CODES = 16                     # FFE_P is a 4-bit field


def read_sweep(path):
    """Rows (code, full_high, steady_high, full_low, steady_low) of the deck's sweep, codes 0 to 15 in order."""
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from error
    lines = [line for line in lines if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise MeasureError(f"{path}: the first line is not the header '{' '.join(COLUMNS)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS) or not all(NUMBER.fullmatch(field) for field in fields):
            raise MeasureError(f"{path}:{number}: cannot read '{line.strip()}'")
        code, *levels = (float(field) for field in fields)
        if code != len(rows):
            raise MeasureError(f"{path}:{number}: code {fields[0]} where code {len(rows)} was due")
        rows.append((len(rows), *levels))
    if len(rows) != CODES:
        raise MeasureError(f"{path}: {len(rows)} codes, the sweep has {CODES}")
    return rows


def deemphasis_db(full_high, steady_high, full_low, steady_low):
    """Full swing (main and post-cursor apart) over the steady swing (both alike), in dB.

    Returns None where no steady swing is left.
    """
    full = full_high - full_low
    steady = steady_high - steady_low
    if full <= 0:
        raise MeasureError(f"no full swing ({full:.6g} V)")
    if steady <= 0:
        return None
    return 20 * math.log10(full / steady)


def rising_steps(values):
    """The number of codes after the first over which the de-emphasis rises without a break."""
    steps = 0
    for previous, value in zip(values, values[1:]):
        if value <= previous:
            break
        steps += 1
    return steps


def ffe_figures(rows):
    figures = {}
    deemphasis = []
    for code, *levels in rows:
        value = deemphasis_db(*levels)
        # The sweep ends at the first code that leaves no steady swing, because its de-emphasis
        # has no bound. The rows then judge the codes below it.
        if value is None:
            if code == 0:
                raise MeasureError("no steady swing at code 0")
            print(f"ffe_post: no steady swing left at code {code}", file=sys.stderr)
            break
        deemphasis.append(value)
        figures[f"deemph_p{code}_db"] = value
        if code == 0:
            figures["full_swing_v"] = levels[0] - levels[2]
    figures["deemph_min_db"] = deemphasis[0]
    figures["deemph_max_db"] = deemphasis[-1]
    figures["p_max"] = len(deemphasis) - 1
    figures["steps"] = rising_steps(deemphasis)
    return figures


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    figures = ffe_figures(read_sweep(folder / SWEEP_FILE))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        sys.exit(f"ffe_post: {error}")
