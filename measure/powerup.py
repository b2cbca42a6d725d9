"""The column from power-up: the column bench's own deck started from a supply ramp, and its figures.

powerup_deck rewrites benches/column.sp so that

- every source that stands on ground with a constant, non-zero value (the supplies, the
  references and the bias current) ramps from 0 to that value over `ramp` seconds,
- the source that drives RST_N holds it low until `release` and then raises it in 1 ns,
- the run starts with no operating point (uic) and stops at `stop`,
- PBQ, VALID and RST_N are saved into the table as pbq, valid and rst_n.

The clock, the test request and the 0 V probes are left as they are.

From the table, with times counted from the ramp's end (where VDD first comes within 1 mV of
its last value), and frame n the n-th frame whose reads follow RST_N's release:

    hold_us           RST_N's rise through VDD/2
    pbq_settle_us     the last moment that PBQ lies more than 1 mV from its mean over the last frame
    frame<n>_off_mv   max over reads k of |bus sample of read k in frame n - the same in the last frame|
    frame<n>_valid    1 if VALID is high at read 0's bus sample in frame n, else 0

The bus samples and frames are those of measure/column.py. The last frame is the reference, so
frames 1 to N-1 are printed.

    python3 -m measure.powerup TABLE
"""

import os
import re
import sys

from measure.column import (MeasureError, average, column, crossings, frame_window, print_figures, read_table, reads,
                            value_at)

SETTLED = 1e-3
PBQ_TOLERANCE = 1e-3
EDGE = 1e-9
NUMBER = r"\{[^}]*\}|[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*"


class PowerupError(Exception):
    pass


# the deck

def hold_seconds(text):
    """A hold written in microseconds with its unit, as 20u, in seconds."""
    found = re.fullmatch(r"\s*(\d+\.?\d*|\.\d+)\s*u\s*", text, re.IGNORECASE)
    if not found or not 0 < float(found[1]) < 1000:
        raise PowerupError(f"hold {text!r} is not a number of microseconds under 1000 followed by u, as 20u")
    return float(found[1]) * 1e-6


def is_zero(value):
    return re.fullmatch(r"[-+]?(0+\.?0*|\.0+)(e[-+]?\d+)?[a-z]*", value, re.IGNORECASE) is not None


def powerup_deck(text, ramp, release, stop):
    """The column deck from a ramp at time 0, RST_N released at `release`, run to `stop`."""
    if not 0 < ramp < release < stop:
        raise PowerupError("the ramp must end before RST_N's release, and that before the run's end")
    lines = text.splitlines()
    source = re.compile(rf"(\s*)([vi]\S*)\s+(\S+)\s+(\S+)\s+({NUMBER})\s*$", re.IGNORECASE)

    # the source of RST_N: a voltage source whose node drives rst_n through a resistor
    feeds = [line.split()[1:3] for line in lines if re.match(r"\s*r\S*\s+\S+\s+\S+\s", line, re.IGNORECASE)]
    feeds = {a.lower() for a, b in feeds if b.lower() == "rst_n"} | {b.lower() for a, b in feeds if a.lower() == "rst_n"}
    reset = [k for k, line in enumerate(lines)
             if re.match(r"\s*v\S*\s", line, re.IGNORECASE) and len(line.split()) > 2
             and line.split()[1].lower() in feeds and line.split()[2] == "0"]
    if len(reset) != 1:
        raise PowerupError(f"the deck has {len(reset)} sources that drive RST_N through a resistor, not one")
    name, node = lines[reset[0]].split()[:2]
    lines[reset[0]] = f"{name} {node} 0 pwl(0 0 {release:.6g} 0 {release + EDGE:.6g} {{vdd}})"

    ramped = []
    for k, line in enumerate(lines):
        found = source.fullmatch(line)
        if not found or k == reset[0] or "0" not in (found[3], found[4]) or is_zero(found[5]):
            continue
        lines[k] = f"{found[1]}{found[2]} {found[3]} {found[4]} pwl(0 0 {ramp:.6g} {found[5]})"
        ramped.append(found[2].lower())
    supplies = [name for name in ramped if name.startswith("v")]
    if not supplies:
        raise PowerupError("the deck has no constant voltage source on ground to ramp")

    runs = [k for k, line in enumerate(lines) if re.match(r"\s*tran\s", line, re.IGNORECASE)]
    if len(runs) != 1:
        raise PowerupError(f"the deck has {len(runs)} tran lines, not one")
    words = lines[runs[0]].split()
    if len(words) < 3 or "uic" in (word.lower() for word in words):
        raise PowerupError("the tran line has no stop time, or already skips the operating point")
    words[2] = f"{stop:.6g}"
    lines[runs[0]] = " ".join(words) + " uic"

    instances = [line.split()[0].lower() for line in lines
                 if re.match(r"\s*x\S*\s", line, re.IGNORECASE) and line.split()[-1].lower() == "column"]
    if len(instances) != 1:
        raise PowerupError(f"the deck has {len(instances)} instances of column, not one")
    saves = [k for k, line in enumerate(lines) if re.match(r"\s*save\s", line, re.IGNORECASE)]
    writes = [k for k, line in enumerate(lines) if re.match(r"\s*wrdata\s", line, re.IGNORECASE)]
    if not saves or len(writes) != 1 or writes[0] < saves[-1]:
        raise PowerupError("the deck must save its vectors and then write one table")
    probes = {"pbq": f"v({instances[0]}.pbq)", "valid": "v(valid)", "rst_n": "v(rst_n)"}
    lines[writes[0]] += " " + " ".join(probes)
    lines[writes[0]:writes[0]] = [f"let {name} = {vector}" for name, vector in probes.items()]
    lines[saves[-1] + 1:saves[-1] + 1] = ["save " + " ".join(probes.values())]
    return "\n".join(lines) + "\n", ramped


# the figures

def ramp_end(time, vdd):
    last = vdd[-1]
    for t, v in zip(time, vdd):
        if abs(v - last) <= SETTLED:
            return t
    raise MeasureError("VDD never reaches its last value")


def settle_time(time, values, start, level, tolerance):
    """Time from start to the last moment that values lie more than tolerance from level."""
    last = start
    for t, v in zip(time, values):
        if t >= start and abs(v - level) > tolerance:
            last = t
    return last - start


def figures(table):
    time = table["time"]
    vdd = column(table, "vdd")
    half = vdd[-1] / 2
    ready = ramp_end(time, vdd)
    rises = crossings(time, column(table, "rst_n"), half, True)
    if not rises:
        raise MeasureError("RST_N is never released")
    release = rises[0]
    if release < ready:
        raise MeasureError("RST_N is released before the supply reaches its level")

    count = len([t for t in crossings(time, column(table, "tx0"), half, True) if t > release])
    if count < 2:
        raise MeasureError("the run holds fewer than two frames after RST_N's release")
    frames = [reads(table, count - n) for n in range(1, count + 1)]
    last = frames[-1]

    start, stop = frame_window(table)
    pbq = column(table, "pbq")
    level = average(time, pbq, start, stop)
    result = {
        "hold_us": (release - ready) * 1e6,
        "pbq_settle_us": settle_time(time, pbq, ready, level, PBQ_TOLERANCE) * 1e6,
    }
    valid = column(table, "valid")
    for n, frame in enumerate(frames[:-1], 1):
        result[f"frame{n}_off_mv"] = max(abs(a[0] - b[0]) for a, b in zip(frame, last)) * 1e3
        result[f"frame{n}_valid"] = 1 if value_at(time, valid, sample_time(table, count - n)) > half else 0
    return result


def sample_time(table, back):
    """The bus sample of read 0, `back` frames before the last: the second clock edge after TX0 closes."""
    time = table["time"]
    half = column(table, "vdd")[-1] / 2
    close = crossings(time, column(table, "tx0"), half, True)[-1 - back]
    edges = [t for t in crossings(time, column(table, "clk"), half, True) if t > close]
    if len(edges) < 2:
        raise MeasureError("the run ends before read 0's bus clock does")
    return edges[1] - EDGE


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m measure.powerup TABLE", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = arguments[0] if os.path.isabs(arguments[0]) else os.path.join(folder, arguments[0])
    try:
        result = figures(read_table(path))
    except MeasureError as error:
        print(f"measure.powerup: {error}", file=sys.stderr)
        return 1
    return print_figures("measure.powerup", result)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
