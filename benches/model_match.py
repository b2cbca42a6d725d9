"""Command bench model_match: the column model's parameters from block runs at this corner, the
model in Icarus, and the extracted quad at 100, 200 and 300 nA, compared on INT at the end of
the window. Prints error_pct and the parameters."""

import os
import re
import string
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model  # noqa: E402
from measure.bench import BenchError, existing, read, setting, signoff_files, simulate, write  # noqa: E402
from measure.column import MeasureError, read_table  # noqa: E402

QUAD = os.path.join(ROOT, "benches", "model", "quad.sp")
BENCHES = os.path.join(ROOT, "benches")
LIB = os.path.join(BENCHES, "lib")
MASTER = os.path.join(ROOT, "benches", "master_step.sp")
SLAVE = os.path.join(ROOT, "benches", "slave_step.sp")
SOURCES = [os.path.join(ROOT, path) for path in ("rtl/sequencer.sv", "model/column.sv", "benches/model_record_tb.sv")]

VRST = 1.6
VCOL = 0.93
START = 3e-6
WINDOW = 2e-6
LONG_WINDOW = 4e-6
BEFORE = 10e-9

# the runs: pixel currents, window
CALIBRATION = ((50e-9, 250e-9, 0.0, 350e-9), WINDOW)
BRIGHT = ((450e-9, 1.5e-6, 0.0, 0.0), LONG_WINDOW)
COMPARED = ((100e-9, 200e-9, 300e-9, 200e-9), WINDOW)


def quad_run(folder, header, netlist, name, run):
    currents, window = run
    table = os.path.join(folder, f"{name}.dat")
    deck = os.path.join(folder, f"{name}.sp")
    values = {f"iph{k + 1}": f"{i:.6g}" for k, i in enumerate(currents)}
    write(deck, string.Template(read(QUAD)).substitute(
        header=header, netlist=netlist, lib=LIB, table=table, tint=f"{window:.6g}",
        stop=f"{START + window + 50e-9:.6g}", **values))
    if os.path.exists(table):
        os.remove(table)
    simulate(folder, deck, os.path.join(folder, f"{name}.log"))
    return read_table(table)


def block_run(folder, header, netlist, name, source, names, levels=None):
    """An existing block bench with this corner's models and cells, its .param line of levels
    replaced where given, and its printed figures."""
    lines = read(source).splitlines()
    body = [line for line in lines[1:] if not re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE)]
    if levels:
        first = levels.split("=")[0]
        found = [k for k, line in enumerate(body) if re.match(rf"\s*\.param\s+{first}\s*=", line)]
        if len(found) != 1:
            raise BenchError(f"{source} has {len(found)} .param lines for {first}")
        body[found[0]] = f".param {levels}"
    deck = os.path.join(folder, f"{name}.sp")
    write(deck, "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n")
    log = os.path.join(folder, f"{name}.log")
    simulate(folder, deck, log)
    return model.figures(read(log), names)


def derive(calibration, bright, master, slave, temp):
    u_t = model.thermal_voltage(temp)
    currents = CALIBRATION[0]

    # reset level against current, and the step as the switch opens, from the dark pixel
    resets = [model.at(calibration, f"int{k + 1}", START - BEFORE) for k in range(4)]
    _, slope = model.line(list(currents), resets)
    dark = currents.index(0.0) + 1
    dv_release = model.at(calibration, f"int{dark}", START + 20e-9) - VRST

    # losses at DET from the lowest and highest currents
    points = []
    for k in (0, 3):
        charge = model.detector_charge(calibration, k + 1, currents[k], START, START + WINDOW)
        points.append((currents[k], charge / (currents[k] * WINDOW)))
    loss, lost = model.losses(*points)

    # INT's capacitance from the middle current's charge and swing
    middle = 1
    charge = model.detector_charge(calibration, middle + 1, currents[middle], START, START + WINDOW)
    v_release = VRST - (-slope) * currents[middle] + dv_release
    swing = v_release - model.at(calibration, f"int{middle + 1}", START + WINDOW)
    if swing < 0.3:
        raise MeasureError(f"INT swung only {swing:.3f} V at {currents[middle]:.3g} A")
    cint = charge / swing

    # overflow device where it carries the whole current, at the end of the long window
    held = []
    end = START + LONG_WINDOW - BEFORE
    for k, iph in enumerate(BRIGHT[0][:2]):
        det = model.at(bright, f"v(det{k + 1})", end) - model.at(bright, "v(dcom)", end)
        held.append((iph + det / model.R_DETECTOR, model.at(bright, f"int{k + 1}", end)))
    i_spec, v_pinch = model.overflow_fit(held[0], held[1], u_t)

    gain_master, offset_master = model.master_terms(master)
    gain_slave, offset_slave, tau_slave = model.slave_terms(slave, VCOL)

    return {
        "VRST": VRST, "VCOL": VCOL, "CINT": cint, "R_RESET": -slope, "DV_RELEASE": dv_release,
        "LOSS": loss, "I_LOST": lost, "I_SPEC": i_spec, "V_PINCH": v_pinch, "U_T": u_t,
        "GAIN_MASTER": gain_master, "OFFSET_MASTER": offset_master,
        "GAIN_SLAVE": gain_slave, "OFFSET_SLAVE": offset_slave, "TAU_SLAVE": tau_slave,
    }


def run_model(folder, parameters):
    include = os.path.join(folder, "model_parameters.svh")
    write(include, model.parameter_file(parameters))
    binary = os.path.join(folder, "model_match.vvp")
    for source in SOURCES:
        existing(source)
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", BENCHES, f'-DPARAMETER_FILE="{include}"',
                                  "-o", binary, "-s", "model_record_tb"] + SOURCES, capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed: {compile_run.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", binary, "+record=match"], cwd=folder, capture_output=True, text=True,
                          timeout=600)
    write(os.path.join(folder, "model.log"), done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"the model's run failed: {done.stderr.strip()}")
    return model.model_ends(done.stdout)


def main():
    try:
        folder, header, netlist = signoff_files()
        temp = float(setting("SIGNOFF_TEMP"))

        calibration = quad_run(folder, header, netlist, "calibration", CALIBRATION)
        bright = quad_run(folder, header, netlist, "bright", BRIGHT)
        master = block_run(folder, header, netlist, "master", MASTER,
                           ["pixel_top_mv", "pixel_dim_mv", "int_top_start", "int_dim_start", "vcol_end"])
        slave = block_run(folder, header, netlist, "slave", SLAVE,
                          ["level_low_v", "level_high_v", "early_low_mv", "early_high_mv", "settle_ns"])

        # the tops of the master's and the slave's output ranges, driven past them
        master_top = block_run(folder, header, netlist, "master_top", MASTER,
                               ["pixel_top_mv", "int_top_start", "vcol_end"], "int_top=0 int_mid=0.85 int_dim=1.285")
        slave_top = block_run(folder, header, netlist, "slave_top", SLAVE, ["level_high_v", "early_high_mv"],
                              "vhigh={vdd} vlow={vhigh - 1}")
        parameters = derive(calibration, bright, master, slave, temp)
        parameters["MASTER_MAX"] = model.master_top(master_top)
        parameters["BUS_MAX"] = slave_top["level_high_v"] + slave_top["early_high_mv"] * 1e-3
        ends = run_model(folder, parameters)

        compared = quad_run(folder, header, netlist, "compared", COMPARED)
        transistors = {}
        for k, iph in enumerate(COMPARED[0]):
            volts = model.at(compared, f"int{k + 1}", START + WINDOW)
            if iph in transistors and abs(transistors[iph] - volts) > 5e-3:
                raise MeasureError(f"two pixels at {iph:.3g} A end 5 mV apart")
            transistors.setdefault(iph, volts)
        error = model.error_pct(ends, transistors)
    except (BenchError, MeasureError, OSError, KeyError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"error: model_match: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name.lower()} = {value:.6g}")
    for iph, volts in sorted(transistors.items()):
        modelled = [v for i, v in ends.values() if abs(i - iph) <= 1e-3 * iph][0]
        print(f"int_end_{round(iph * 1e9)}n_v = {volts:.6f}")
        print(f"model_end_{round(iph * 1e9)}n_v = {modelled:.6f}")
    print(f"error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
