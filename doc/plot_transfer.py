"""Transfer curve of the column for the datasheet (makes doc/transfer.png): the model's bus against
detector current at each corner, from `make records`, with the sixteen reads of the column bench's
last frame on transistors (extracted quads) at tt, from `make column`."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.column import read_currents, read_table, reads
from measure.records import read_reads

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def main(records_folder, column_folder, image_path):
    figure, axis = plt.subplots(figsize=(6.5, 4.2))
    for corner in CORNERS:
        path = os.path.join(records_folder, corner, "transfer.txt")
        with open(path) as stream:
            found = read_reads(stream.read())
        points = sorted({round(i * 1e12): (i, bus) for _, _, valid, _, i, bus, _ in found if valid}.values())
        axis.plot([i * 1e9 for i, _ in points], [bus for _, bus in points], linewidth=1.0,
                  label=f"model, {corner}")

    currents = read_currents(os.path.join(column_folder, "currents.dat"))
    samples = [bus for bus, _, _, _ in reads(read_table(os.path.join(column_folder, "column.dat")))]
    axis.plot([i * 1e9 for i in currents], samples, "o", markersize=4, color="black",
              label="transistors, tt (extracted quads)")

    axis.axvspan(100, 300, color="0.92", zorder=0)
    axis.set_xlabel("detector current (nA)")
    axis.set_ylabel("bus at the end of the read (V)")
    axis.set_xlim(0, 450)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.suptitle("column transfer: model (make records) and column bench (make column)", fontsize=9)
    figure.tight_layout()
    figure.savefig(image_path, dpi=100, metadata={"Software": "doc/plot_transfer.py"})


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3])
