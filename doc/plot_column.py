"""Plot of the bus and one pixel's INT over the measured frame of the column bench (makes doc/column_tt.png)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.column import frame_window, read_table


def main(table_path, image_path, pixel=1):
    table = read_table(table_path)
    _, last = frame_window(table)
    start, stop = last - 2.4e-6, table["time"][-1]
    keep = [i for i, t in enumerate(table["time"]) if start <= t <= stop]
    time = [(table["time"][i] - start) * 1e6 for i in keep]

    figure, axes = plt.subplots(2, 1, figsize=(7.5, 4.5), sharex=True)
    axes[0].plot(time, [table["bus"][i] for i in keep], linewidth=0.8, color="tab:blue")
    axes[0].set_ylabel("BUS (V)")
    axes[1].plot(time, [table[f"int{pixel}"][i] for i in keep], linewidth=0.8, color="tab:red")
    axes[1].set_ylabel(f"INT of read {pixel} (V)")
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.suptitle("column bench at tt, extracted quads", fontsize=10)
    figure.tight_layout()
    figure.savefig(image_path, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
