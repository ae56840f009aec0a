#!/usr/bin/env python3
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import corner_table
import plan_check
from corner_table import TableError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
from deck import FIGURE  # noqa: E402

CONFIG = ROOT / "signoff" / "lane.toml"
RUNS = ROOT / "build" / "crossed"

# (locked corner, settings) of each crossing that the specification's ranges allow
CROSSINGS = {
    "ss_0c": ("ss_105c", {"temp": "0"}),
    "ff_105c": ("ff_0c", {"temp": "105", "vdd": "0.665", "vddq": "0.665"}),
    "ss_vddq_high": ("ss_105c", {"vdd": "0.665", "vddq": "0.735"}),
    "ff_vddq_high": ("ff_0c", {"vdd": "0.665", "vddq": "0.735"}),
    "ss_vdd_high": ("ss_105c", {"vdd": "0.735", "vddq": "0.665"}),
    "ff_vdd_high": ("ff_0c", {"vdd": "0.735", "vddq": "0.665"}),
    "ss_rc_low": ("ss_105c", {"rscale": "0.8", "cscale": "0.8"}),
    "ff_rc_high": ("ff_0c", {"rscale": "1.2", "cscale": "1.2"}),
}
# each block's shortest bench: the block decks behind the model, the driver, the serializer, the strobe receiver
BENCHES = ["params", "ffe", "dr1", "dr7"]
FFE_ROWS = ["ffe_range", "ffe_zero", "ffe_steps"]
TRAINING = ["train_fail", "training_us", "zq_pu", "zq_pd", "dcdl4", "dcc", "model_eye_height_mv",
            "model_eye_width_ui"]


# WHICH SETTINGS A BENCH TAKES

def taken(deck_text, settings):
    """The settings a deck uses; signoff refuses a parameter that a deck never names, and sets temp itself."""
    return {name: value for name, value in settings.items()
            if name == "temp" or re.search(r"\{[^}]*\b" + re.escape(name) + r"\b[^}]*\}", deck_text)}


def bench_settings(config, bench, settings):
    for entry in config.get("bench", []):
        if entry["name"] == bench:
            if "deck" in entry:
                return taken((ROOT / entry["deck"]).read_text(), settings)
            return dict(settings)
    raise TableError(f"no bench {bench} in {CONFIG}")


# RUNS

def run(name):
    corner, settings = CROSSINGS[name]
    config = tomllib.loads(CONFIG.read_text())
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        own = bench_settings(config, bench, settings)
        status = folder / f"{bench}.status"
        if not own:
            status.write_text(f"skipped: its deck takes none of {', '.join(sorted(settings))}\n")
            continue
        command = ["signoff", "sim", "-j", "3", str(CONFIG), bench, "--corner", corner,
                   "--out", str(folder / bench)]
        for key, value in own.items():
            command += ["--at", f"{key}={value}"]
        with open(folder / f"{bench}.log", "w") as log:
            result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        status.write_text(f"exit {result.returncode}\n")


def train(name):
    """The logic trained on the model that the crossing's block decks give."""
    folder = RUNS / name
    found = sorted((folder / "params").glob("spec/params/*/model.params"))
    if len(found) != 1:
        (folder / "train.log").write_text("")
        return
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "logic_bench.py"), "--train", str(found[0])],
                            cwd=ROOT, capture_output=True, text=True)
    (folder / "train.log").write_text(result.stdout + result.stderr)


# READING A CROSSING

def read_review(text, bench):
    """The figures of a dr1 or dr7 run at its one corner, none if it printed none."""
    try:
        corners = plan_check.read_figures(text, bench)
    except plan_check.PlanError as failure:
        raise TableError(str(failure))
    if len(corners) > 1:
        raise TableError(f"{bench} printed figures at {len(corners)} corners ({', '.join(corners)}), not one")
    return next(iter(corners.values()), {})


def read_training(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def first_failure(log_text):
    for line in log_text.splitlines():
        if "exited with" in line or "failed" in line.lower():
            return line.strip()[:160]
    return "no figures"


def status_of(folder, bench):
    path = folder / f"{bench}.status"
    if not path.is_file():
        raise TableError(f"{folder.name}: {bench} was not run")
    return path.read_text().strip()


# JUDGING

def judge_blocks(training):
    """The block decks and the logic trained on their model."""
    missing = [name for name in TRAINING if name not in training]
    if missing:
        return False, "no training: " + ", ".join(missing) + " not printed"
    text = (f"trained in {training['training_us']:.1f} us, ZQ {training['zq_pu']:.0f}/{training['zq_pd']:.0f}, "
            f"DCDL4 {training['dcdl4']:.0f}, DCC {training['dcc']:.0f}, model eye "
            f"{training['model_eye_height_mv']:.0f} mV {training['model_eye_width_ui']:.2f} UI")
    if training["train_fail"] != 0:
        return False, "training flagged a failure; " + text
    return True, text


def judge_ffe(limits, values):
    found = corner_table.worst(limits, values, lambda corner, settings: "here")
    parts, met = [], True
    for row in FFE_ROWS:
        if (row, "here") not in found:
            raise TableError(f"no value of {row}")
        value, room = found[(row, "here")]
        met = met and room >= 0
        parts.append(f"{value:.3g} {limits[row]['unit']} ({room:+.3g})")
    return met, ", ".join(parts)


def judge_review(bench, figures, corner):
    try:
        misses, _, _ = plan_check.judge(bench, {corner: figures}, set())
    except plan_check.PlanError as failure:
        raise TableError(str(failure))
    shown = dict.fromkeys(figure for figure, *_ in plan_check.PLAN[bench])
    return not misses, ", ".join(f"{figure} {figures[figure]:.4g}" for figure in shown)


def crossing_line(limits, name, folder):
    corner, settings = CROSSINGS[name]
    cells, works = [], True
    status = status_of(folder, "params")
    if status != "exit 0":
        cells.append("FAILED: " + first_failure((folder / "params.log").read_text()))
        works = False
    else:
        met, text = judge_blocks(read_training((folder / "train.log").read_text()))
        cells.append(text if met else "FAILED: " + text)
        works = works and met
    for bench in ["ffe", "dr1", "dr7"]:
        status = status_of(folder, bench)
        if status.startswith("skipped"):
            cells.append(f"as at {corner} ({status[9:]})")
            continue
        log = (folder / f"{bench}.log").read_text()
        if status != "exit 0":
            cells.append("FAILED: " + first_failure(log))
            works = False
            continue
        if bench == "ffe":
            met, text = judge_ffe(limits, corner_table.read_values(folder / "ffe" / "spec" / "values.csv"))
        else:
            figures = read_review(log, bench)
            if not figures:
                raise TableError(f"{name}: {bench} printed no figures")
            met, text = judge_review(bench, figures, corner)
        cells.append(text if met else "MISSED: " + text)
        works = works and met
    where = f"{corner}, " + ", ".join(f"{key}={value}" for key, value in settings.items())
    return [name, where, "works" if works else "FAILS"] + cells


def table(limits, names):
    header = ["Crossing", "Settings", "Result", "Block decks, logic on their model", "FFE rows", "DR1", "DR7"]
    return corner_table.grid(header, [crossing_line(limits, name, RUNS / name) for name in names])


def main():
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossed corners")
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("names", nargs="*", help="crossings; every one when none is named")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "lane.limits.toml"))
    parser.add_argument("--label", default="make crossed", help="the run named in the table's note")
    args = parser.parse_args()
    names = args.names or list(CROSSINGS)
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        sys.exit(f"crossed: no crossing {', '.join(unknown)}")
    try:
        if args.action == "run":
            for name in names:
                run(name)
            return
        for name in names:
            train(name)
        text = table(corner_table.read_limits(args.limits), names)
    except (TableError, OSError) as failure:
        sys.exit(f"crossed: {failure}")
    print(f".. Generated by tools/crossed.py from {args.label}; do not edit.\n")
    print("Each FFE figure is followed by its margin to the row's limit; DR1 and DR7 are judged against "
          "the plan's figures.\n")
    print(text)


if __name__ == "__main__":
    main()
