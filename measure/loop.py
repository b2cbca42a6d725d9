"""Phase margin of a feedback loop from Tian's double injection.

Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability", IEEE Circuits
and Devices Magazine, 2001.

The loop is broken by a 0 V source Vprobe whose + terminal is on the loop side (the node that
the amplifier output drives) and whose - terminal is on the amplifier output. The deck runs two
AC analyses over the same frequencies:

    run 1: Vprobe with AC magnitude 1, no current injected
    run 2: Vprobe at AC 0, a current of AC magnitude 1 injected into the - node from ground
           (`iinj 0 <- node> dc 0 ac 0`, altered to acmag 1)

and writes one file per loop with wr_singlescale and wr_vecnames set:

    wrdata FILE ac1.v(<- node>) ac2.i(vprobe)

that is, a header line, then one row a frequency: the frequency in Hz, the real and imaginary
parts of the - node voltage in run 1, and those of the probe current in run 2 (ngspice's sign,
flowing from + to - through the source). With v1 and i2 those two values the return ratio is

    T = (v1 - i2) / (i2 - v1 - 1)

which is Tian's (y21 - y12) / (y11 + y22 + 2 y12) for the two-port seen at the break, so the
loading of both sides is included. The phase margin is 180 degrees plus the phase of T at a
unity-gain crossing, the phase unwrapped from the lowest frequency. Where |T| crosses 1 more
than once, the least margin is taken.
"""

import cmath
import math
import os
import sys

from measure.sweep_table import read_columns


class LoopError(Exception):
    pass


def read_table(path):
    return read_columns(path, 5, LoopError)


def return_ratio(rows):
    frequencies, gains = [], []
    for frequency, v_re, v_im, i_re, i_im in rows:
        v1 = complex(v_re, v_im)
        i2 = complex(i_re, i_im)
        denominator = i2 - v1 - 1
        if denominator == 0:
            raise LoopError(f"return ratio undefined at {frequency:g} Hz")
        frequencies.append(frequency)
        gains.append((v1 - i2) / denominator)
    return frequencies, gains


def unwrapped_phase(gains):
    phases = [math.degrees(cmath.phase(gains[0]))]
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        step -= 360 * round(step / 360)
        phases.append(phases[-1] + step)
    return phases


def phase_margin(frequencies, gains):
    """(least phase margin in degrees, frequency of that crossing in Hz)."""
    if any(gain == 0 for gain in gains):
        raise LoopError("loop gain is zero at some frequency")
    if gains[0].real <= 0:
        raise LoopError(f"positive feedback at {frequencies[0]:g} Hz (phase "
                        f"{math.degrees(cmath.phase(gains[0])):.0f} degrees)")
    phases = unwrapped_phase(gains)
    levels = [math.log(abs(gain)) for gain in gains]
    crossings = []
    for k in range(len(gains) - 1):
        if (levels[k] > 0) == (levels[k + 1] > 0):
            continue

        # interpolate on log frequency
        fraction = levels[k] / (levels[k] - levels[k + 1])
        log_frequency = math.log(frequencies[k]) + fraction * math.log(frequencies[k + 1] / frequencies[k])
        phase = phases[k] + fraction * (phases[k + 1] - phases[k])
        crossings.append((180 + phase, math.exp(log_frequency)))
    if not crossings:
        raise LoopError("no unity-gain crossing in the frequency range")
    return min(crossings)


def margin_of_file(path):
    return phase_margin(*return_ratio(read_table(path)))


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m measure.loop NAME FILE [FILE ...]", file=sys.stderr)
        return 2
    name, paths = arguments[0], arguments[1:]
    folder = os.environ.get("SIGNOFF_DIR", "")

    results = []
    for path in paths:
        full = os.path.join(folder, path)
        try:
            margin, frequency = margin_of_file(full)
        except (OSError, LoopError) as error:
            print(f"error: {full}: {error}", file=sys.stderr)
            return 1
        stem = os.path.splitext(os.path.basename(path))[0]
        results.append((stem, margin, frequency))

    print(f"{name} = {min(margin for _, margin, _ in results):.2f}")
    for stem, margin, frequency in results:
        print(f"{name}_{stem} = {margin:.2f} (unity gain at {frequency / 1e6:.4g} MHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
