"""Command bench column_power: the column bench on a copy of the column in which every group of
blocks draws VDD through its own 0 V source, and the column's power by block from measure/power.py.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import power  # noqa: E402
from measure.bench import BenchError, existing, link_models, read, setting, simulate, write  # noqa: E402

DECK = os.path.join(ROOT, "benches", "column.sp")
COLUMN = os.path.join(ROOT, "spice", "column.spice")
TABLES = ("column.dat", "currents.dat")
MINUTES = 28


def main():
    try:
        folder = setting("SIGNOFF_DIR")
        if not os.path.isdir(folder):
            raise BenchError(f"{folder}: no such folder")
        header = existing(setting("SIGNOFF_HEADER"))
        netlist = existing(setting("SIGNOFF_NETLIST"))

        # the column with each group on its own supply net
        ports = power.cell_ports(read(netlist))
        copy, instances = power.split_supply(read(COLUMN), ports)
        counts = power.check_split(copy, instances)
        print("column_power: " + ", ".join(f"{count} {group}" for group, count in counts.items()) + " on their own supply",
              file=sys.stderr)
        column = os.path.join(folder, "column.spice")
        write(column, link_models(copy, folder, ROOT))

        deck = os.path.join(folder, "column_power.sp")
        write(deck, power.power_deck(read(DECK), header, netlist, column, os.path.dirname(DECK)))
        for name in TABLES:
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        simulate(folder, deck, os.path.join(folder, "column_power.log"), MINUTES)
        for name in TABLES:
            existing(os.path.join(folder, name))
    except (BenchError, power.PowerError, OSError) as error:
        print(f"error: column_power: {error}", file=sys.stderr)
        return 1
    return power.main([os.path.join(folder, name) for name in TABLES])


if __name__ == "__main__":
    sys.exit(main())
