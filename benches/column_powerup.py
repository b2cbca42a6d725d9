"""Command bench column_powerup: the column bench's own deck started from power-up.

Every supply, reference and bias source ramps from 0 over 1 us with no operating point, RST_N
is held low for HOLD after the ramp's end, and the run goes on for FRAMES frames after its
release. measure/powerup.py writes the deck from benches/column.sp and prints the figures.
The sequencer's outputs are the column deck's bridges, which hold their full levels from time 0,
so the line drivers' inputs lead their supply through the 1 us ramp; CLK runs from time 0.

HOLD is the datasheet's least hold of RST_N after power-up. A run with another hold, while
designing: signoff sim signoff/column.toml column_powerup --at hold=20u (microseconds).
"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import powerup  # noqa: E402
from measure.bench import BenchError, column_deck, link_models, read, signoff_files, simulate, write  # noqa: E402

DECK = os.path.join(ROOT, "benches", "column.sp")
COLUMN = os.path.join(ROOT, "spice", "column.spice")
TABLE = "column.dat"
RAMP = 1e-6  # a fast ramp, the case in which PBQ starts near the supply
HOLD = 35e-6
CLOCK = 200e-9
# RST_N rises 150 ns after a rising clock edge, as in the column bench, clear of the synchroniser's edge
PHASE = 150e-9
FRAMES = 4
# after the release: two clocks in the synchroniser, 20 clocks to the first frame's clock 0, then
# whole frames, and the last frame's read 15 leaves the bus at the end of its clock 18
AFTER = (2 + 20 + 40 * (FRAMES - 1) + 19.5) * CLOCK
MINUTES = 110


def hold():
    value = os.environ.get("SIGNOFF_HOLD", "").strip()
    return powerup.hold_seconds(value) if value else HOLD


def main():
    try:
        folder, header, netlist = signoff_files()
        release = math.ceil((RAMP + hold() - PHASE) / CLOCK - 1e-9) * CLOCK + PHASE
        column = os.path.join(folder, "column.spice")
        write(column, link_models(read(COLUMN), folder, ROOT))
        body = column_deck(read(DECK), header, netlist, column, os.path.dirname(DECK))
        text, ramped = powerup.powerup_deck("\n".join(body), RAMP, release, release + AFTER)
        print(f"column_powerup: ramps {' '.join(ramped)}, releases RST_N at {release * 1e6:.3f} us",
              file=sys.stderr)
        deck = os.path.join(folder, "column_powerup.sp")
        write(deck, text)
        if os.path.exists(os.path.join(folder, TABLE)):
            os.remove(os.path.join(folder, TABLE))
        simulate(folder, deck, os.path.join(folder, "column_powerup.log"), MINUTES)
    except (BenchError, powerup.PowerupError, OSError) as error:
        print(f"error: column_powerup: {error}", file=sys.stderr)
        return 1
    return powerup.main([os.path.join(folder, TABLE)])


if __name__ == "__main__":
    sys.exit(main())
