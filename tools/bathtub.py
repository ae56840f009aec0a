#!/usr/bin/env python3
import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(1, str(ROOT / "model"))
from deck import UI  # noqa: E402
import link_budget  # noqa: E402
from link_budget import BudgetError  # noqa: E402
from long_run import trained_model  # noqa: E402


def bathtub(budget, shifts):
    """log10 BER of the worst DQ with every instant moved by each shift."""
    return np.array([max(budget.rates(budget.curves, budget.rj, shift)[0]) for shift in shifts])


def main(argv=None):
    parser = argparse.ArgumentParser(description="BER of the worst DQ against sampling phase, from the link budget")
    parser.add_argument("params")
    parser.add_argument("output")
    parser.add_argument("--terms", help="noise and jitter lines to add to the parameters")
    parser.add_argument("--folder", default="build/bathtub")
    parser.add_argument("--caption", required=True, help="the run and inputs, printed under the plot")
    args = parser.parse_args(argv)
    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)

    try:
        values, codes, figures = trained_model(args.params, args.terms, folder, 1)
        trained = link_budget.trained_from_figures(figures)
        assumed = link_budget.evaluate(values, codes.ffe, trained)
        rj, noise = assumed["rj_rms_ps"], assumed["noise_rms_mv"]
        margin = assumed["margin_noise_rms_mv"]
        shifts = np.arange(-0.5, 0.5001, 1 / 128) * UI * 1e12
        curves = []
        for level in (noise, margin):
            budget = link_budget.Budget(values, codes.ffe, trained, rj, level)
            curves.append((level, bathtub(budget, shifts)))
    except BudgetError as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 2

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    for (level, curve), style, name in zip(curves, ("-", "--"), ("assumed", "noise margin")):
        axes.plot(shifts, curve, style, color="tab:blue", linewidth=1.0,
                  label=f"{name}: {level:.2f} mV, {rj:.2f} ps rms")
    axes.axhline(link_budget.TARGET_LOG10, color="tab:red", linewidth=0.8, label="1e-12")
    axes.axvline(0.0, color="black", linewidth=0.8, linestyle=":", label="trained instants")
    axes.set_ylim(-40, 0)
    axes.set_xlim(shifts[0], shifts[-1])
    axes.set_xlabel("shift of all four sampling instants (ps)")
    axes.set_ylabel("log10 BER, worst DQ")
    axes.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, textwrap.fill(args.caption + f", FFE_P {codes.ffe}", 100), fontsize=6)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.savefig(args.output, dpi=90)
    for shift, (low, high) in zip(shifts, zip(curves[0][1], curves[1][1])):
        print(f"# {shift:8.3f} ps  {low:10.3f}  {high:10.3f}")
    print(f"bathtub_noise_rms_mv = {noise:.4f}")
    print(f"bathtub_margin_noise_rms_mv = {margin:.4f}")
    print(f"bathtub_rj_rms_ps = {rj:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
