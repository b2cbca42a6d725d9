"""Records of the column model that are too long for CI, at each corner with the parameters that
model_match derived there: the transfer curve from 0 to 450 nA, and a hundred frames with a mode
change. The testbench benches/model_record_tb.sv prints a read a line:
    read <frame> <k> <valid> <test_en> <current> <bus> <int_end>

    python3 -m measure.records RUN_FOLDER OUT_FOLDER
RUN_FOLDER is a signoff run of model_match (its spec/model_match/<corner>/model_parameters.svh).
"""

import glob
import os
import subprocess
import sys

from measure.column import MeasureError, nonlinearity_pct

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, path) for path in ("rtl/sequencer.sv", "model/column.sv", "benches/model_record_tb.sv")]
LOW, HIGH = 100e-9, 300e-9
FULL_SWING = 1.0
ONSET = 0.01        # 1% of full swing under the line


def read_reads(text):
    reads = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "read":
            continue
        if len(words) != 8 or words[3] not in ("0", "1") or words[4] not in ("0", "1"):
            raise MeasureError(f"unreadable record line: {line}")
        try:
            reads.append((int(words[1]), int(words[2]), words[3] == "1", words[4] == "1",
                          float(words[5]), float(words[6]), float(words[7])))
        except ValueError:
            raise MeasureError(f"unreadable record line: {line}") from None
    if not reads:
        raise MeasureError("the record holds no reads")
    return reads


def transfer(reads):
    """Line through the bus over 100 to 300 nA, its largest residual there, and the lowest current
    above 300 nA where the bus falls 1% of full swing under the line."""
    points = sorted({round(current * 1e12): (current, bus) for _, _, valid, _, current, bus, _ in reads
                     if valid}.values())
    inside = [(i, v) for i, v in points if LOW * 0.999 <= i <= HIGH * 1.001]
    if len(inside) < 3:
        raise MeasureError("fewer than three reads between 100 and 300 nA")
    currents, samples = [i for i, _ in inside], [v for _, v in inside]
    count = len(inside)
    mean_x, mean_y = sum(currents) / count, sum(samples) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in inside) / sum((x - mean_x) ** 2 for x in currents)
    under = [i for i, v in points if i > HIGH and mean_y + slope * (i - mean_x) - v > ONSET * FULL_SWING]
    return {
        "slope_v_per_na": slope * 1e-9,
        "dark_v": min(points)[1],
        "nonlinearity_pct": nonlinearity_pct(currents, samples),
        "clamp_onset_na": min(under) * 1e9 if under else None,
        "top_v": max(v for _, v in points),
    }


def frames(reads):
    """Each frame's VALID, mode and worst distance of its reads from the same read in the settled
    frames of its mode (the median over that mode's valid frames), in mV."""
    settled = {}
    for frame, k, valid, test, _, bus, _ in reads:
        if valid:
            settled.setdefault((test, k), []).append(bus)
    reference = {key: sorted(values)[len(values) // 2] for key, values in settled.items()}
    table = {}
    for frame, k, valid, test, _, bus, _ in reads:
        if (test, k) not in reference:
            raise MeasureError(f"read {k} in {'test' if test else 'normal'} mode has no valid frame")
        worst = table.get(frame, (valid, test, 0.0))[2]
        table[frame] = (valid, test, max(worst, abs(bus - reference[(test, k)]) * 1e3))
    return [(frame,) + table[frame] for frame in sorted(table)]


def events(rows, after=3):
    """The frames that follow reset and each change of mode."""
    picked = []
    for index, (frame, valid, test, worst) in enumerate(rows):
        if index == 0 or test != rows[index - 1][2]:
            picked.append((frame, "reset" if index == 0 else ("test on" if test else "test off"),
                           [(f, v, w) for f, v, _, w in rows[index:index + after]]))
    return picked


def run(parameters, record, folder):
    binary = os.path.join(folder, "record.vvp")
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "benches"), f'-DPARAMETER_FILE="{parameters}"',
                    "-o", binary,
                    "-s", "model_record_tb"] + SOURCES, check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", binary, f"+record={record}"], capture_output=True, text=True,
                          timeout=1200)
    if done.returncode != 0:
        raise MeasureError(f"the record {record} failed: {done.stderr.strip() or done.stdout[-300:]}")
    path = os.path.join(folder, f"{record}.txt")
    with open(path, "w") as stream:
        stream.write(done.stdout)
    return read_reads(done.stdout)


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m measure.records RUN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    found = sorted(glob.glob(os.path.join(arguments[0], "spec", "model_match", "*", "model_parameters.svh")))
    if not found:
        print(f"error: no model parameters under {arguments[0]}", file=sys.stderr)
        return 1
    try:
        for parameters in found:
            corner = os.path.basename(os.path.dirname(parameters))
            folder = os.path.join(arguments[1], corner)
            os.makedirs(folder, exist_ok=True)
            curve = transfer(run(parameters, "transfer", folder))
            onset = "none below 450" if curve["clamp_onset_na"] is None else f"{curve['clamp_onset_na']:.0f}"
            print(f"{corner}: transfer {curve['slope_v_per_na'] * 1e3:.3f} mV/nA, dark {curve['dark_v']:.4f} V, "
                  f"nonlinearity {curve['nonlinearity_pct']:.3f}% over 100 to 300 nA, "
                  f"1% under the line from {onset} nA, top {curve['top_v']:.4f} V")
            rows = frames(run(parameters, "frames", folder))
            valid_worst = max(w for _, v, _, w in rows if v)
            print(f"{corner}: 100 frames, {sum(1 for r in rows if r[1])} valid, worst valid read "
                  f"{valid_worst:.3f} mV from its settled level")
            for frame, name, after in events(rows):
                marks = ", ".join(f"frame {f} {'valid' if v else 'void'} {w:.1f} mV" for f, v, w in after)
                print(f"{corner}:   after {name} (frame {frame}): {marks}")
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"error: records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
