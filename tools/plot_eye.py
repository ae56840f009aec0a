#!/usr/bin/env python3
"""Eye of DQ at the DRAM pad from a lane bench run folder, folded on the slicer clocks."""
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import lane  # noqa: E402
from deck import LANE_SEED, UI  # noqa: E402
import measure  # noqa: E402


def deck_value(deck, pattern, what):
    match = re.search(pattern, deck, re.M)
    if not match:
        raise measure.MeasureError(f"the run's deck holds no {what}")
    return float(match.group(1))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_eye.py CORNER_RUN_FOLDER OUTPUT.png TITLE")
    run, output, title = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    deck = (run / "lane" / "deck.sp").read_text()
    vref = deck_value(deck, r"^vref_level vref_level 0 dc (\S+)", "VREF level")
    vdd = deck_value(deck, r"^\.param vdd=(\S+)", "vdd")
    offset = deck_value((run / f"seed{LANE_SEED}" / "dram_rx" / "run.log").read_text(),
                        r"^slicer_sample_ps = (\S+)", "slicer sampling instant") * 1e-12
    t, wave = measure.read_wrdata(run / "lane" / "wave.txt", lane.PRBS_RECORDS)
    far = wave["v(dq_far)"]

    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    window = np.arange(-UI, UI, 0.5e-12)
    for clock in lane.SLICER_CLOCKS:
        edges = measure.crossings(t, wave[clock], vdd / 2, "rise")
        for edge in edges[(edges > t[0] + 3e-9) & (edges < t[-1] - 2 * UI)]:
            instant = edge + offset
            axes.plot(window * 1e12, measure.sample(t, far, instant + window), color="tab:blue",
                      alpha=0.12, linewidth=0.6)
    axes.axhline(vref, color="tab:red", linewidth=0.8, label=f"VREF {vref:.3f} V")
    axes.axvline(0.0, color="black", linewidth=0.8, linestyle=":", label="slicer sampling instant")
    axes.set_xlabel("time from the sampling instant (ps)")
    axes.set_ylabel("DQ at the DRAM pad (V)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
