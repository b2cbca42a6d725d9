"""Least injection efficiency of the quad against detector current at each corner (makes doc/efficiency.png)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.sweep import SweepError, figure, view

ROW = "injection_efficiency"
BENCH = "quad_efficiency"
NAME = "efficiency_min"
LIMIT = 0.99
LIMIT_RANGE = (100, 300)
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}


def main(run, image_path):
    netlist = view(run, "quad")
    if netlist != "extracted":
        raise SweepError(f"{run} simulated the quad from its {netlist}, not its layout")
    series = figure(run, ROW, BENCH, NAME, "iph")
    source = f"{BENCH}.{NAME}, extracted quad, signoff sim in {run}"

    plot, axis = plt.subplots(figsize=(6.4, 4.0))
    for corner, points in series.items():
        current = [x * 1e9 for x, _ in points]
        axis.plot(current, [y for _, y in points], marker="o", markersize=3.5, linewidth=1.1,
                  color=COLOURS.get(corner), label=corner)

    # limit drawn only over the currents it applies to
    low = min(min(y for _, y in points) for points in series.values())
    bottom = min(LIMIT, low) - 0.002
    axis.fill_between(LIMIT_RANGE, bottom, LIMIT, color="0.85", hatch="///", edgecolor="0.6",
                      linewidth=0, label=f"limit, at least {LIMIT} from {LIMIT_RANGE[0]} to {LIMIT_RANGE[1]} nA")
    axis.plot(LIMIT_RANGE, [LIMIT, LIMIT], color="0.3", linewidth=1.0, linestyle="--")

    axis.set_ylim(bottom, max(max(y for _, y in points) for points in series.values()) + 0.0015)
    axis.set_xlabel("detector current (nA)")
    axis.set_ylabel("injection efficiency, least of four pixels")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper center", bbox_to_anchor=(0.5, 0.52), ncol=3)
    axis.set_title("quad injection efficiency over one 2 us window", fontsize=10)
    plot.text(0.01, 0.01, f"{source}; drawn by doc/plot_efficiency.py", fontsize=6, color="0.4")
    plot.tight_layout(rect=(0, 0.03, 1, 1))
    plot.savefig(image_path, dpi=110, metadata={
        "Title": "quad injection efficiency against detector current",
        "Source": source,
        "Software": "doc/plot_efficiency.py",
    })
    print(f"{image_path}: {source}")
    for corner, points in series.items():
        print(f"  {corner}: " + ", ".join(f"{x * 1e9:g} nA {y:.5f}" for x, y in points))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_efficiency.py RUN IMAGE")
    main(sys.argv[1], sys.argv[2])
