"""Timing diagram of one frame of the sequencer from an Icarus dump (makes doc/timing.png)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.vcd import VcdError, read

FRAME = 40
TOP = "sequencer_dump"

# lane name, signal, bit
LANES = [
    ("clk", "clk", None),
    ("RST read 0", "rst", 0),
    ("RST read 1", "rst", 1),
    ("TX read 0", "tx", 0),
    ("TX read 1", "tx", 1),
    ("MRST", "mrst", None),
    ("TRACK[0]", "track", 0),
    ("TRACK[1]", "track", 1),
    ("SEL[0]", "sel", 0),
    ("SEL[1]", "sel", 1),
    ("CS", "cs", None),
    ("CW", "cw", None),
    ("COL_HOLD", "col_hold", None),
    ("FRAME", "frame", None),
    ("VALID", "valid", None),
    ("TEST_REQ", "test_req", None),
    ("TEST_EN", "test_en", None),
]


def rising_edges(dump):
    return [time for time, level in dump.signal(f"{TOP}.clk").changes if level == "1"]


def clock_period(edges):
    periods = {b - a for a, b in zip(edges, edges[1:])}
    if len(periods) != 1:
        raise VcdError(f"clock periods {sorted(periods)} in the dump, not one")
    return periods.pop()


def frame_start(dump, period):
    """Start of the whole frame in which TEST_EN changes."""
    starts = [time for time, value in dump.signal(f"{TOP}.dut.count").changes if value == "0" * 6]
    changes = dump.signal(f"{TOP}.test_en").changes
    moves = [time for (time, level), (_, before) in zip(changes[1:], changes) if before in "01" and level in "01"]
    for start in starts:
        if start + FRAME * period <= dump.end and any(start <= time < start + FRAME * period for time in moves):
            return start
    raise VcdError("no whole frame in the dump holds a TEST_EN change")


def main(vcd_path, image_path):
    dump = read(vcd_path)
    edges = rising_edges(dump)
    period = clock_period(edges)
    start = frame_start(dump, period)
    stop = start + FRAME * period

    plot, axis = plt.subplots(figsize=(11, 6.6))
    height = 0.62
    for lane, (label, name, index) in enumerate(LANES):
        base = len(LANES) - 1 - lane
        steps = dump.signal(f"{TOP}.{name}").steps(start, stop, index)
        if any(level not in "01" for _, level in steps):
            raise VcdError(f"{label} is unknown or floating inside the frame")
        x = []
        y = []
        for k, (time, level) in enumerate(steps):
            end = steps[k + 1][0] if k + 1 < len(steps) else stop
            x += [(time - start) / period, (end - start) / period]
            y += [base + height * int(level)] * 2
        colour = "0.45" if name == "clk" else "tab:blue"
        axis.plot(x, y, color=colour, linewidth=1.0, solid_joinstyle="miter")
        if name != "clk":
            axis.fill_between(x, base, y, color=colour, alpha=0.15, linewidth=0)

    # clock numbers over the lanes, rising edges as faint lines
    for c in range(FRAME + 1):
        axis.axvline(c, color="0.8" if c % 5 else "0.6", linewidth=0.4, zorder=0)
    axis.set_xticks([c + 0.5 for c in range(FRAME)])
    axis.set_xticklabels([str(c) for c in range(FRAME)], fontsize=7)
    axis.tick_params(axis="x", length=0, labeltop=True, labelbottom=True)
    axis.set_yticks([len(LANES) - 1 - lane + height / 2 for lane in range(len(LANES))])
    axis.set_yticklabels([label for label, _, _ in LANES], fontsize=8)
    axis.tick_params(axis="y", length=0)
    axis.set_xlim(-0.3, FRAME + 0.3)
    axis.set_ylim(-0.3, len(LANES))
    for side in axis.spines.values():
        side.set_visible(False)
    axis.set_xlabel(f"clock of the frame ({period * dump.timescale * 1e9:g} ns each)", fontsize=8)

    source = (f"Icarus RTL simulation of rtl/sequencer.sv under benches/sequencer_dump.sv, "
              f"frame from {start * dump.timescale * 1e6:g} us of the dump")
    plot.text(0.01, 0.01, f"{source}; drawn by doc/plot_timing.py", fontsize=6, color="0.4")
    plot.tight_layout(rect=(0, 0.02, 1, 1))
    plot.savefig(image_path, dpi=100, metadata={
        "Title": "sequencer frame timing",
        "Source": source,
        "Software": "doc/plot_timing.py",
    })
    print(f"{image_path}: {source}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_timing.py VCD IMAGE")
    main(sys.argv[1], sys.argv[2])
