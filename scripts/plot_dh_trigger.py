#!/usr/bin/env python3
"""Plots doc/dh_trigger_hold.png from the tt run of the trigger's block bench (scripts/run_block.sh tt benches/dh_trigger_block.sp)."""

from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
data = np.loadtxt(ROOT / "build/run_block/dh_trigger_block/tt/dh_trigger_edges.txt")
time = data[:, 0] * 1e9
figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
for axis, (start, stop) in zip(axes, [(396, 450), (596, 650)]):
    window = (time >= start) & (time <= stop)
    axis.plot(time[window], data[window, 1], label="in", lw=1)
    axis.plot(time[window], data[window, 3], label="out", lw=1.5)
    axis.plot(time[window], data[window, 5], label="delayed", lw=1, ls="--")
    axis.set_xlim(start, stop)
    axis.set_xlabel("time (ns)")
    axis.grid(alpha=0.3)
axes[0].set_ylabel("V")
axes[0].set_title("in falls, glitches rejected, release", fontsize=9)
axes[1].set_title("in rises, glitches rejected, release", fontsize=9)
axes[1].legend(fontsize=8, loc="center right")
figure.suptitle("dh_trigger at tt, block testbench (schematic)", fontsize=10)
figure.tight_layout()
figure.savefig(ROOT / "doc/dh_trigger_hold.png", dpi=90)
