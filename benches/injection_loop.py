"""Command bench injection_loop: each of the quad's four injection loops, and the loop that holds
its tail, broken in its own copy of $SIGNOFF_NETLIST by measure/split.py, run through
benches/injection_loop.sp in $SIGNOFF_DIR, and measured by measure/loop.py.
"""

import os
import string
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import loop, split  # noqa: E402
from measure.bench import BenchError, existing, read, setting, signoff_files, simulate, write  # noqa: E402

TEMPLATE = os.path.join(ROOT, "benches", "injection_loop.sp")
LIB = os.path.join(ROOT, "benches", "lib")
PIXELS = (1, 2, 3, 4)
BENCH_NETS = {"vdd", "vss", "det1", "det2", "det3", "det4", "col", "vrst", "vref", "tgate",
              "rst_b1", "rst_b2", "rst_b3", "rst_b4", "tx1", "tx2", "tx3", "tx4",
              "tx_b1", "tx_b2", "tx_b3", "tx_b4", "pbq", "vcl"}


def break_loop(pixel, text, template, folder, header, iph):
    copy, done = split.split_tail(text) if pixel == "tail" else split.split(text, pixel)
    ports = [port.lower() for port in done["ports"]]
    extra = [port for port in done["ports"] if port.lower() not in BENCH_NETS]
    missing = sorted(BENCH_NETS - set(ports))
    if extra or missing or len(ports) != len(BENCH_NETS):
        raise BenchError(f".subckt {done['cell']} does not match the bench: ports with no bench net "
                         f"{' '.join(extra) or 'none'}, bench nets with no port {' '.join(missing) or 'none'}")
    netlist = os.path.join(folder, f"quad_loop{pixel}.spice")
    write(netlist, copy)

    deck = os.path.join(folder, f"loop{pixel}.sp")
    write(deck, template.substitute(pixel=pixel, header=header, netlist=netlist, lib=LIB,
                                    iph=iph, ports=" ".join(ports), amp=done["minus"].lower(),
                                    source=done["source"].lower()))

    table = os.path.join(folder, f"tian_{pixel}.dat")
    if os.path.exists(table):
        os.remove(table)
    simulate(folder, deck, os.path.join(folder, f"loop{pixel}.log"))
    if not os.path.isfile(table) or os.path.getsize(table) == 0:
        raise BenchError(f"ngspice wrote no {table}")


def main():
    try:
        folder, header, netlist = signoff_files()
        text = read(netlist)
        iph = setting("SIGNOFF_IPH")
        existing(os.path.join(LIB, "detector.spice"))
        existing(os.path.join(LIB, "quad_bias.spice"))
        template = string.Template(read(TEMPLATE))
        for pixel in PIXELS + ("tail",):
            break_loop(pixel, text, template, folder, header, iph)
    except (BenchError, split.SplitError, OSError, KeyError, ValueError) as error:
        print(f"error: injection_loop: {error}", file=sys.stderr)
        return 1
    failed = loop.main(["pm_min_deg"] + [f"tian_{pixel}.dat" for pixel in PIXELS])
    return failed or loop.main(["tail_pm_deg", "tian_tail.dat"])


if __name__ == "__main__":
    sys.exit(main())
