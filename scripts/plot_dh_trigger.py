import numpy as np, matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
d = np.loadtxt("/work/main/build/run_block/dh_trigger_block/tt/dh_trigger_edges.txt")
t = d[:, 0] * 1e9
fig, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
for ax, (t0, t1) in zip(axes, [(396, 440), (596, 640)]):
    m = (t >= t0) & (t <= t1)
    ax.plot(t[m], d[m, 1], label="in", lw=1)
    ax.plot(t[m], d[m, 3], label="out", lw=1.5)
    ax.plot(t[m], d[m, 5], label="delayed", lw=1, ls="--")
    ax.set_xlim(t0, t1); ax.set_xlabel("time (ns)"); ax.grid(alpha=0.3)
axes[0].set_ylabel("V")
axes[0].set_title("in falls, glitches rejected, release", fontsize=9)
axes[1].set_title("in rises, glitches rejected, release", fontsize=9)
axes[1].legend(fontsize=8, loc="center right")
fig.suptitle("dh_trigger at tt, block testbench (schematic)", fontsize=10)
fig.tight_layout()
fig.savefig("/work/main/doc/dh_trigger_hold.png", dpi=90)
