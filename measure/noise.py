"""Read noise of a pixel in electrons at its integration node, from ngspice .noise runs.

ngspice has no periodic noise analysis and its devices are silent in transient, so the clocked
read is estimated contribution by contribution from small-signal runs, each referred to the
charge on INT:

    reset of INT        sqrt(k T C_INT), with C_INT from the admittance of the held node
    quad and detector   noise current into INT, weighted by the 2 us integration,
                        |sin(pi f T) / (pi f)|^2, so that a white density S gives S T / 2
    master              voltage held on the hold capacitor in phase B, integrated over the
                        sweep (the master's own loop limits it), times Ca
    master reset        voltage across Ca as its reset gate opens (phase A), times Ca
    slave               bus voltage while it reads a hold capacitor, times Ca

Every spectrum comes from `wrdata FILE onoise_spectrum` (wr_singlescale, wr_vecnames): a header
line, then frequency and density a row. A transimpedance or admittance file holds frequency,
real part and imaginary part a row. Spectra are interpolated as straight lines on log-log axes,
and noise below the first frequency of the sweep (1 Hz) is left out as drift.

    python3 -m measure.noise quad ADMITTANCE TOTAL QUAD      (in $SIGNOFF_DIR, at $SIGNOFF_TEMP)
    python3 -m measure.noise master CHARGE HOLD RESET LEVELS
    python3 -m measure.noise slave CHARGE CA_ADMITTANCE BUS
    python3 -m measure.noise table FOLDER [CORNER ...]      (runs of `signoff sim --out FOLDER`)
"""

import math
import os
import sys

from measure.sweep_table import read_columns as read_rows

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
KELVIN = 273.15
WINDOW = 2e-6
# the master's charge gain, between the pole of its 100 Mohm DC path and its band
MASTER_BAND = 1e5
LEVEL_LIMIT = 10e-3


class NoiseError(Exception):
    pass


def read_columns(path, count, least=10):
    return read_rows(path, count, NoiseError, least)


def read_spectrum(path):
    """(frequencies, power densities) from a density file in units per root hertz."""
    rows = read_columns(path, 2)

    # the kit's fully-on nfet_g5v0d10v5 gives a negative noise, which shows up here
    if any(density <= 0 for _, density in rows):
        raise NoiseError(f"{path}: density not positive")
    return [row[0] for row in rows], [row[1] ** 2 for row in rows]


def read_complex(path):
    rows = read_columns(path, 3)
    return [row[0] for row in rows], [complex(row[1], row[2]) for row in rows]


def _segment(f1, f2, s1, s2):
    """Integral of a power law through (f1, s1) and (f2, s2)."""
    ratio = f2 / f1
    slope = math.log(s2 / s1) / math.log(ratio)
    if abs(slope + 1) < 1e-9:
        return s1 * f1 * math.log(ratio)
    return s1 * f1 / (slope + 1) * (ratio ** (slope + 1) - 1)


def sampled_variance(frequencies, powers):
    """Variance of one sample: the power density integrated over the sweep."""
    return sum(_segment(frequencies[k], frequencies[k + 1], powers[k], powers[k + 1])
               for k in range(len(frequencies) - 1))


def _interpolate(frequencies, powers, frequency, start):
    k = start
    while k + 2 < len(frequencies) and frequencies[k + 1] < frequency:
        k += 1
    f1, f2 = frequencies[k], frequencies[k + 1]
    fraction = math.log(frequency / f1) / math.log(f2 / f1)
    return math.exp(math.log(powers[k]) + fraction * math.log(powers[k + 1] / powers[k])), k


def integrated_variance(frequencies, powers, window=WINDOW):
    """Variance of the charge that a current noise puts on a capacitor over the window."""
    def weight(frequency):
        angle = math.pi * frequency * window
        return (math.sin(angle) / (math.pi * frequency)) ** 2

    # up to 20 / window on a grid fine enough for the weighting's ripples (40 points a ripple)
    split = min(20 / window, frequencies[-1])
    step = math.log1p(1 / 800)
    count = max(2, math.ceil(math.log(split / frequencies[0]) / step))
    grid = [min(frequencies[0] * math.exp(n * step), split) for n in range(count + 1)]
    values = []
    index = 0
    for frequency in grid:
        power, index = _interpolate(frequencies, powers, frequency, index)
        values.append(power * weight(frequency))
    variance = sum(0.5 * (values[n] + values[n + 1]) * (grid[n + 1] - grid[n]) for n in range(count))

    # above that, the ripples average to 1 / (2 pi^2 f^2)
    if split < frequencies[-1]:
        above = [f for f in frequencies if f > split]
        tail_frequencies = [split] + above
        tail_powers = [_interpolate(frequencies, powers, split, 0)[0]] + powers[-len(above):]
        averaged = [p / (2 * math.pi ** 2 * f ** 2) for f, p in zip(tail_frequencies, tail_powers)]
        variance += sampled_variance(tail_frequencies, averaged)
    return variance


def capacitance(frequencies, admittances):
    """Capacitance from an admittance, at the first frequency."""
    value = abs(admittances[0].imag) / (2 * math.pi * frequencies[0])
    if value <= 0:
        raise NoiseError("no capacitance in the admittance")
    return value


def charge_gain(frequencies, impedances, band=None):
    """(capacitance, -3 dB bandwidth) of a transimpedance that integrates charge in band.

    The charge gain |Z| 2 pi f C is taken as its level in band at the first frequency at or above
    band (the first frequency of the sweep without it); the bandwidth is where it first falls
    3 dB below that level above there.
    """
    gains = [abs(z) * 2 * math.pi * f for f, z in zip(frequencies, impedances)]
    start = 0
    if band is not None:
        start = next((k for k, f in enumerate(frequencies) if f >= band), None)
        if start is None or start == len(frequencies) - 1:
            raise NoiseError(f"the sweep ends before {band:g} Hz")
    if gains[start] <= 0:
        raise NoiseError(f"no transimpedance at {frequencies[start]:g} Hz")
    level = gains[start]
    for k in range(start + 1, len(gains)):
        if gains[k] < level / math.sqrt(2):
            a, b = math.log(gains[k - 1] / level), math.log(gains[k] / level)
            fraction = (math.log(1 / math.sqrt(2)) - a) / (b - a)
            bandwidth = frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** fraction
            return 1 / level, bandwidth
    raise NoiseError("charge gain does not fall 3 dB within the sweep")


def electrons(charge_variance):
    return math.sqrt(charge_variance) / ELECTRON


def temperature():
    word = os.environ.get("SIGNOFF_TEMP")
    if word is None:
        raise NoiseError("SIGNOFF_TEMP is not set")
    try:
        return float(word)
    except ValueError:
        raise NoiseError(f"SIGNOFF_TEMP is not a number: {word}") from None


def quad(admittance, total, quiet):
    cint = capacitance(*read_complex(admittance))
    kelvin = temperature() + KELVIN
    total_frequencies, total_powers = read_spectrum(total)
    quiet_frequencies, quiet_powers = read_spectrum(quiet)
    if total_frequencies != quiet_frequencies:
        raise NoiseError(f"{total} and {quiet} have different frequencies")
    total_variance = integrated_variance(total_frequencies, total_powers)
    quiet_variance = integrated_variance(quiet_frequencies, quiet_powers)
    detector_variance = total_variance - quiet_variance
    if detector_variance <= 0:
        raise NoiseError(f"{total} holds less noise than {quiet} without the detector")
    return [
        ("cint_ff", cint * 1e15),
        ("ktc_e", electrons(BOLTZMANN * kelvin * cint)),
        ("quad_e", electrons(quiet_variance)),
        ("detector_e", electrons(detector_variance)),
    ]


def read_levels(path):
    """Named levels from a line of name and value pairs, as `echo` writes them."""
    with open(path) as stream:
        words = stream.read().split()
    if not words or len(words) % 2:
        raise NoiseError(f"{path}: not name and value pairs")
    levels = {}
    for name, word in zip(words[::2], words[1::2]):
        try:
            levels[name] = float(word)
        except ValueError:
            raise NoiseError(f"{path}: {name} is not a number: {word}") from None
    return levels


def master(charge, hold, reset, levels):
    ca, bandwidth = charge_gain(*read_complex(charge), band=MASTER_BAND)
    hold_variance = sampled_variance(*read_spectrum(hold))
    reset_variance = sampled_variance(*read_spectrum(reset))

    # held noise of a master whose phase B sits away from VCOL is not the circuit's: printed as 1 V
    level = read_levels(levels)
    missing = {"vcol", "col", "mout"} - set(level)
    if missing:
        raise NoiseError(f"{levels}: no level for {', '.join(sorted(missing))}")
    off = max(abs(level["col"] - level["vcol"]), abs(level["mout"] - level["vcol"]))
    held = math.sqrt(hold_variance) if off <= LEVEL_LIMIT else 1.0
    if off > LEVEL_LIMIT:
        print(f"noise_master: COL or MOUT {off * 1e3:.1f} mV from VCOL in phase B", file=sys.stderr)
    return [
        ("ca_ff", ca * 1e15),
        ("master_bandwidth_mhz", bandwidth / 1e6),
        ("level_off_mv", off * 1e3),
        ("held_uv", held * 1e6),
        ("master_e", electrons(held ** 2 * ca ** 2)),
        ("master_reset_uv", math.sqrt(reset_variance) * 1e6),
        ("master_reset_e", electrons(reset_variance * ca ** 2)),
    ]


def slave(charge, ca_admittance, bus):
    hold, bandwidth = charge_gain(*read_complex(charge))
    ca = capacitance(*read_complex(ca_admittance))
    bus_variance = sampled_variance(*read_spectrum(bus))
    return [
        ("chold_ff", hold * 1e15),
        ("ca_mim_ff", ca * 1e15),
        ("slave_bandwidth_mhz", bandwidth / 1e6),
        ("slave_uv", math.sqrt(bus_variance) * 1e6),
        ("slave_e", electrons(bus_variance * ca ** 2)),
    ]


CONTRIBUTIONS = [
    ("noise_quad", "ktc_e", "reset of INT (kTC)"),
    ("noise_quad", "quad_e", "injection amplifier and Mint"),
    ("noise_quad", "detector_e", "detector's 10 Mohm shunt"),
    ("noise_master", "master_reset_e", "master reset (phase A)"),
    ("noise_master", "master_e", "master and hold (phase B)"),
    ("noise_slave", "slave_e", "slave on the bus"),
]


def read_figures(path):
    figures = {}
    with open(path) as stream:
        for line in stream:
            name, separator, rest = line.partition(" = ")
            if not separator:
                continue
            try:
                figures[name.strip()] = float(rest.split()[0])
            except (ValueError, IndexError):
                raise NoiseError(f"{path}: figure {name.strip()} is not a number") from None
    return figures


def corner_totals(folder, corner):
    figures = {}
    for bench in sorted({bench for bench, _, _ in CONTRIBUTIONS}):
        figures[bench] = read_figures(os.path.join(folder, "spec", bench, corner, "post.log"))
    values = []
    for bench, name, _ in CONTRIBUTIONS:
        if name not in figures[bench]:
            raise NoiseError(f"{bench} at {corner} printed no {name}")
        values.append(figures[bench][name])
    return values, math.sqrt(sum(value ** 2 for value in values))


def table(folder, corners):
    lines = ["| Contribution (e- rms at INT) | " + " | ".join(corners) + " |",
             "|---|" + "---|" * len(corners)]
    columns = [corner_totals(folder, corner) for corner in corners]
    for row, (_, _, label) in enumerate(CONTRIBUTIONS):
        lines.append(f"| {label} | " + " | ".join(f"{values[row]:.0f}" for values, _ in columns) + " |")
    lines.append("| total (root sum of squares) | " + " | ".join(f"{total:.0f}" for _, total in columns) + " |")
    worst = max(range(len(corners)), key=lambda k: columns[k][1])
    return lines, corners[worst], columns[worst][1]


def main(arguments):
    kinds = {"quad": (quad, 3), "master": (master, 4), "slave": (slave, 3)}
    if arguments and arguments[0] == "table" and len(arguments) >= 2:
        corners = arguments[2:] or ["tt", "ss_cold", "ss_hot", "ff_hot"]
        try:
            lines, corner, total = table(arguments[1], corners)
        except (OSError, NoiseError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        print(f"total_max_e = {total:.0f} ({corner})")
        return 0
    if not arguments or arguments[0] not in kinds or len(arguments) != kinds[arguments[0]][1] + 1:
        print(__doc__.split("\n\n")[-1], file=sys.stderr)
        return 2

    function = kinds[arguments[0]][0]
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        figures = function(*[os.path.join(folder, path) for path in arguments[1:]])
    except (OSError, NoiseError, ValueError, ZeroDivisionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
