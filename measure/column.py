"""Figures of the column bench from its waveform table.

The deck writes one table with `wrdata` (wr_singlescale, wr_vecnames): a header of names and
one row a time point. Columns, by name: time, clk, bus, vcol, vrst, vdd, int0..int15,
tx0..tx15 (the NMOS gate of each transfer switch), rstb0..rstb15 (each reset PMOS gate), and
the currents drawn from the supply and from each reference and bias pin, named i_<pin>. Index k
is the read order. A second file holds the sixteen detector currents, one line
`iph <i0> ... <i15>` in amperes.

For read k of the last frame:

    Tint = t(TX closes) - 1 ns - t(RST released),  Tw = t(TX opens) - t(RST released)
    swing = V(INT) at the release - V(INT) at the end of Tint

INT is taken 1 ns before TX closes, while the switch is still open, and Tint ends there too.
    reference = VCOL + (Cint / Ca)(VCOL - VRST) + swing Tw / Tint,  Cint / Ca = 1
    error = |bus at the end of the read's bus clock - reference| / 1 V

The bus clock of read k is the clock after its transfer, so its end is the second rising CLK
edge after TX closes. Nonlinearity is the largest residual of the sixteen bus samples from their
least-squares line against the detector current, over the 1 V full swing. Reads 0 and 1 come
just after the master and slave wake, so they are also judged by the larger of their residuals
from the line fitted through reads 2 to 15 alone, in mV. Power is VDD times the
frame average of every drawn current, less the detector currents, over one whole frame (from the
TX0 closing before the last to the last), per pixel.
"""

import math
import os
import sys

FULL_SWING = 1.0
READS = 16
CAP_RATIO = 1.0
BEFORE_EDGE = 1e-9


class MeasureError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    names = lines[0].split() if lines else []
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: no header line starting with 'time'")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return columns


def read_currents(path):
    try:
        with open(path) as handle:
            words = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not words or words[0] != "iph" or len(words) != READS + 1:
        raise MeasureError(f"{path}: expected 'iph' and {READS} currents")
    try:
        currents = [float(word) for word in words[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a current is not a number")
    if any(current <= 0 or current > 1e-5 for current in currents):
        raise MeasureError(f"{path}: currents must lie between 0 and 10 uA")
    return currents


def crossings(time, values, level, rising):
    """Times where the signal passes level upward (rising) or downward, linearly interpolated."""
    found = []
    for i in range(1, len(time)):
        before, after = values[i - 1] - level, values[i] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"time {moment:.4g} s is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (moment - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def average(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window is outside the run")
    points = [(start, value_at(time, values, start))]
    points += [(t, v) for t, v in zip(time, values) if start < t < stop]
    points.append((stop, value_at(time, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name}")
    return table[name]


def reads(table, back=0):
    """Per read k of the last frame, or of the frame `back` frames before it: (bus sample,
    reference, Tint, Tw)."""
    time = table["time"]
    half = value_at(time, column(table, "vdd"), time[-1]) / 2
    clock_edges = crossings(time, column(table, "clk"), half, True)
    results = []
    for k in range(READS):
        closes = crossings(time, column(table, f"tx{k}"), half, True)
        if len(closes) <= back:
            raise MeasureError(f"TX{k} closes {len(closes)} times, too few for the frame {back} before the last")
        close = closes[-1 - back]
        opens = [t for t in crossings(time, table[f"tx{k}"], half, False) if t > close]
        releases = [t for t in crossings(time, column(table, f"rstb{k}"), half, True) if t < close]
        if not opens:
            raise MeasureError(f"TX{k} does not open after its closing")
        if not releases:
            raise MeasureError(f"RST{k} is never released before TX{k} closes")
        release, opening = releases[-1], opens[0]
        edges = [t for t in clock_edges if t > close]
        if len(edges) < 2:
            raise MeasureError(f"the run ends before the bus clock of read {k} does")
        sample = edges[1] - BEFORE_EDGE
        integrate, window = close - BEFORE_EDGE - release, opening - release
        swing = value_at(time, column(table, f"int{k}"), release) - value_at(time, table[f"int{k}"], release + integrate)
        vcol = value_at(time, column(table, "vcol"), close)
        vrst = value_at(time, column(table, "vrst"), release)
        reference = vcol + CAP_RATIO * (vcol - vrst) + swing * window / integrate
        results.append((value_at(time, column(table, "bus"), sample), reference, integrate, window))
    return results


def read_error_pct(results):
    return max(abs(bus - reference) for bus, reference, _, _ in results) / FULL_SWING * 100


def fit_line(currents, samples):
    """Least-squares line of samples against currents, as (mean current, mean sample, slope)."""
    if len(currents) != len(samples):
        raise MeasureError("currents and samples differ in number")
    if len(set(currents)) < 3:
        raise MeasureError("a straight line needs at least three distinct currents")
    count = len(currents)
    mean_x, mean_y = sum(currents) / count, sum(samples) / count
    spread = sum((x - mean_x) ** 2 for x in currents)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(currents, samples)) / spread
    return mean_x, mean_y, slope


def nonlinearity_pct(currents, samples):
    mean_x, mean_y, slope = fit_line(currents, samples)
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(currents, samples)) / FULL_SWING * 100


def first_read_mv(currents, samples):
    if len(currents) != READS or len(samples) != READS:
        raise MeasureError(f"the first reads need {READS} currents and {READS} samples")
    mean_x, mean_y, slope = fit_line(currents[2:], samples[2:])
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(currents[:2], samples[:2])) * 1e3


def frame_window(table):
    time = table["time"]
    half = value_at(time, column(table, "vdd"), time[-1]) / 2
    closes = crossings(time, column(table, "tx0"), half, True)
    if len(closes) < 2:
        raise MeasureError("the run holds no whole frame between two TX0 closings")
    return closes[-2], closes[-1]


def power_per_pixel_uw(table, currents):
    start, stop = frame_window(table)
    time = table["time"]
    drawn = [name for name in table if name.startswith("i_")]
    if "i_vdd" not in drawn:
        raise MeasureError("the table has no supply current i_vdd")
    supply = average(time, table["vdd"], start, stop)
    total = sum(abs(average(time, table[name], start, stop)) for name in drawn)
    return supply * (total - sum(currents)) / READS * 1e6


def print_figures(who, figures):
    """Prints each figure as 'name = value' and returns 0, or prints none and returns 1 if any is
    not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{who}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.column TABLE CURRENTS", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = [path if os.path.isabs(path) else os.path.join(folder, path) for path in arguments]
    try:
        table = read_table(paths[0])
        currents = read_currents(paths[1])
        results = reads(table)
        samples = [bus for bus, _, _, _ in results]
        figures = {
            "read_error_pct": read_error_pct(results),
            "nonlinearity_pct": nonlinearity_pct(currents, samples),
            "first_read_mv": first_read_mv(currents, samples),
            "power_per_pixel_uw": power_per_pixel_uw(table, currents),
        }
    except MeasureError as error:
        print(f"measure.column: {error}", file=sys.stderr)
        return 1
    for k, (bus, reference, integrate, window) in enumerate(results):
        print(f"read{k}_bus_v = {bus:.6f}")
        print(f"read{k}_error_mv = {(bus - reference) * 1e3:.3f}")
    return print_figures("measure.column", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
