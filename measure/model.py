"""Parameters of the column model from block runs, and the model against the transistors.

The quad's runs are tables written by benches/model/quad.sp (columns time, int1..int4,
v(det1)..v(det4), v(dcom), v(vrst)); the master's and slave's are the figures that
benches/master_step.sp and benches/slave_step.sp print. Conventions:
    v_release(i) = VRST - R_RESET i + DV_RELEASE
    charge current into INT = (1 - LOSS) i - I_LOST
    overflow current into INT = I_SPEC ln^2(1 + exp((V_PINCH - V_INT) / 2 U_T))
    master = min(VCOL + GAIN_MASTER (VCOL - V_INT) + OFFSET_MASTER, MASTER_MAX)
    bus = min(VCOL + GAIN_SLAVE (hold - VCOL) + OFFSET_SLAVE, BUS_MAX), first order with TAU_SLAVE
"""

import math
import re

from measure.column import MeasureError, value_at

R_DETECTOR = 10e6
C_DETECTOR = 1e-12
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FULL_SWING = 1.0
SETTLE_DECADES = math.log(1000.0)     # 1 V step to 1 mV

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(text, names):
    """Values printed as 'name = number' by an ngspice run (a measure and its print both count,
    and must agree)."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not hits:
            raise MeasureError(f"{name} is not printed")
        for hit in hits:
            if not re.fullmatch(NUMBER, hit):
                raise MeasureError(f"{name} = {hit} is not a number")
        values = [float(hit) for hit in hits]
        if max(values) - min(values) > 1e-6 * max(abs(v) for v in values):
            raise MeasureError(f"{name} is printed with different values")
        found[name] = values[-1]
    return found


def column(table, name):
    if name not in table:
        raise MeasureError(f"the table has no column {name}")
    return table[name]


def at(table, name, moment):
    return value_at(table["time"], column(table, name), moment)


def detector_charge(table, pixel, iph, start, stop):
    """Charge that the pixel took from DET over [start, stop]: the detector's own, less what its
    shunt resistor and capacitor gave back."""
    time = table["time"]
    det = column(table, f"v(det{pixel})")
    dcom = column(table, "v(dcom)")
    points = [start] + [t for t in time if start < t < stop] + [stop]
    offsets = [value_at(time, det, t) - value_at(time, dcom, t) for t in points]
    area = sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(points, points[1:], offsets, offsets[1:]))
    return iph * (stop - start) + area / R_DETECTOR + C_DETECTOR * (offsets[-1] - offsets[0])


def line(xs, ys):
    """Least-squares intercept and slope."""
    if len(xs) != len(ys) or len(set(xs)) < 2:
        raise MeasureError("a line needs at least two distinct points")
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return mean_y - slope * mean_x, slope


def losses(low, high):
    """LOSS and I_LOST from two (current, efficiency) points: efficiency = 1 - LOSS - I_LOST / i."""
    (i1, e1), (i2, e2) = low, high
    if i1 <= 0 or i2 <= 0 or i1 == i2:
        raise MeasureError("losses need two distinct positive currents")
    lost = ((1 - e1) - (1 - e2)) / (1 / i1 - 1 / i2)
    return (1 - e1) - lost / i1, lost


def overflow_current(v, i_spec, v_pinch, u_t):
    z = (v_pinch - v) / (2 * u_t)
    z = z if z > 30 else math.log1p(math.exp(z))
    return i_spec * z * z


def overflow_fit(first, second, u_t):
    """I_SPEC and V_PINCH of the overflow device from two (current, INT) points where it carries
    the whole current."""
    (i1, v1), (i2, v2) = sorted([first, second])
    if i1 <= 0 or i2 <= i1 * 1.05:
        raise MeasureError("the overflow fit needs two positive currents at least 5% apart")
    if v2 >= v1:
        raise MeasureError("INT must fall as the overflow current rises")

    def offset(i, i_spec):
        root = math.sqrt(i / i_spec)
        return 2 * u_t * (root + math.log(-math.expm1(-root)))    # 2 U_T ln(exp(root) - 1)

    def mismatch(i_spec):
        return (offset(i2, i_spec) - offset(i1, i_spec)) - (v1 - v2)

    # the spread of V over the two currents falls as I_SPEC rises: bisect on a log scale
    low, high = i2 * 1e-4, i1 * 1e4
    if mismatch(low) * mismatch(high) > 0:
        raise MeasureError("no overflow device fits the two points")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    i_spec = math.sqrt(low * high)
    return i_spec, v1 + offset(i1, i_spec)


def master_terms(found):
    """GAIN_MASTER and OFFSET_MASTER from master_step's two ends."""
    top, dim = found["int_top_start"], found["int_dim_start"]
    vcol = found["vcol_end"]
    if dim - top < 0.3:
        raise MeasureError("the master's two levels are too close for a gain")
    gain = 1 + (found["pixel_top_mv"] - found["pixel_dim_mv"]) * 1e-3 / (dim - top)
    offset = vcol - top + found["pixel_top_mv"] * 1e-3 - gain * (vcol - top)
    return gain, offset


def master_top(found):
    """The master's output where it ends, from master_step's top read: 2 VCOL - V_INT + error."""
    return 2 * found["vcol_end"] - found["int_top_start"] + found["pixel_top_mv"] * 1e-3


def slave_terms(found, vcol):
    """GAIN_SLAVE, OFFSET_SLAVE and TAU_SLAVE from slave_step's reads and settling."""
    low, high = found["level_low_v"], found["level_high_v"]
    if high - low < 0.5:
        raise MeasureError("the slave's two levels are too close for a gain")
    read_low = low + found["early_low_mv"] * 1e-3
    read_high = high + found["early_high_mv"] * 1e-3
    gain = (read_high - read_low) / (high - low)
    offset = read_low - vcol - gain * (low - vcol)
    if not 0 < found["settle_ns"] < 1000:
        raise MeasureError(f"the slave settles in {found['settle_ns']} ns, so it has no time constant")
    return gain, offset, found["settle_ns"] * 1e-9 / SETTLE_DECADES


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def parameter_file(parameters):
    """The model's parameters as a macro for the testbenches' instance."""
    if not parameters:
        raise MeasureError("no parameters")
    pairs = []
    for name, value in parameters.items():
        if not re.fullmatch(r"[A-Z][A-Z_]*", name) or not math.isfinite(value):
            raise MeasureError(f"parameter {name} = {value} can't be written")
        pairs.append(f".{name}({value:.9e})")
    return "`define MODEL_PARAMETERS " + ", ".join(pairs) + "\n"


def model_ends(text):
    """INT at each read's transfer, from the model's lines 'int_end <read> <iph> <volts>'."""
    ends = {}
    for line_text in text.splitlines():
        words = line_text.split()
        if not words or words[0] != "int_end":
            continue
        if len(words) != 4:
            raise MeasureError(f"unreadable model line: {line_text}")
        try:
            read, iph, volts = int(words[1]), float(words[2]), float(words[3])
        except ValueError:
            raise MeasureError(f"unreadable model line: {line_text}") from None
        if not math.isfinite(volts):
            raise MeasureError(f"read {read} ends at {volts}")
        ends[read] = (iph, volts)
    if len(ends) != 16:
        raise MeasureError(f"the model gave {len(ends)} reads, not 16")
    return ends


def error_pct(model, transistors):
    """Worst |model - transistors| of INT over the compared currents, in % of full swing. model maps
    reads to (iph, volts); transistors maps currents to volts."""
    worst = None
    for iph, volts in transistors.items():
        matches = [v for i, v in model.values() if abs(i - iph) <= 1e-3 * iph]
        if not matches:
            raise MeasureError(f"the model has no read at {iph:.4g} A")
        for v in matches:
            difference = abs(v - volts)
            worst = difference if worst is None else max(worst, difference)
    if worst is None:
        raise MeasureError("nothing to compare")
    return worst / FULL_SWING * 100
