"""Command bench column_power: the column bench on a copy of the column in which every group of
blocks draws VDD through its own 0 V source, and the column's power by block from measure/power.py.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import power  # noqa: E402
from measure.bench import BenchError, existing, read, setting, simulate, write  # noqa: E402

DECK = os.path.join(ROOT, "benches", "column.sp")
COLUMN = os.path.join(ROOT, "spice", "column.spice")
TABLES = ("column.dat", "currents.dat")
MINUTES = 28


def link_models(text, folder):
    """The column with $ROOT resolved in its d_cosim models.

    ngspice lowers the case of a path in sim_args, and Icarus then finds no file, so each model
    is linked into the run folder under a lower-case name and named from there, as for a deck.
    """

    def link(match):
        target = existing(os.path.join(ROOT, match[2]))
        name = "cosim_" + os.path.basename(target).lower()
        place = os.path.join(folder, name)
        if os.path.lexists(place):
            os.remove(place)
        os.symlink(target, place)
        return f'{match[1]}./{name}"'

    text = re.sub(r'(?im)(sim_args\s*=\s*\[\s*")\$(?:ROOT\b|\{ROOT\})/([^"]+)"', link, text)
    if re.search(r"\$(ROOT\b|\{ROOT\})", text):
        raise BenchError(f"{COLUMN} names $ROOT outside a d_cosim model's sim_args")
    return text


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
        write(column, link_models(copy, folder))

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
