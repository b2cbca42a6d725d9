import os
import subprocess
import sys

import pytest

from measure import column

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 200e-9
FRAME = 40 * PERIOD
STEP = 2e-9
VDD, VCOL, VRST = 1.8, 0.95, 1.5


def ramp(t, start, stop, low, high, edge=1e-9):
    """Pulse from low to high between start and stop, with linear edges of the given width."""
    if t <= start - edge / 2 or t >= stop + edge / 2:
        return low
    if t < start + edge / 2:
        return low + (high - low) * (t - start + edge / 2) / edge
    if t > stop - edge / 2:
        return high - (high - low) * (t - stop + edge / 2) / edge
    return high


def schedule(k, frame):
    base = frame * FRAME
    release = base + ((k - 8) % 40) * PERIOD + PERIOD / 2 - (FRAME if k < 8 else 0)
    close = base + (2 + k) * PERIOD + PERIOD / 2
    return release, close, base + (3 + k) * PERIOD


def synthetic(currents, cint, ca, bus_error=None, window_term=True, frames=(1, 2), supply=5e-6, frame_errors=None):
    """A table that a perfect column would give; bus_error adds volts to chosen reads' samples,
    and frame_errors, {frame: {read: volts}}, to chosen reads of one frame only."""
    bus_error = bus_error or {}
    frame_errors = frame_errors or {}
    stop = (max(frames) + 1) * FRAME
    times = [i * STEP for i in range(int(round(stop / STEP)) + 1)]
    names = ["time", "clk", "bus", "vcol", "vrst", "vdd"]
    names += [f"int{k}" for k in range(16)] + [f"tx{k}" for k in range(16)] + [f"rstb{k}" for k in range(16)]
    names += ["i_vdd", "i_vrst"]
    plan = {k: [schedule(k, frame) for frame in frames] for k in range(16)}
    rows = []
    for t in times:
        clock = t % PERIOD
        row = {"time": t, "clk": VDD if clock < PERIOD / 2 else 0.0, "vcol": VCOL, "vrst": VRST, "vdd": VDD}
        row["bus"] = VCOL
        row["i_vdd"] = supply
        row["i_vrst"] = sum(currents)
        for k in range(16):
            row[f"int{k}"], row[f"tx{k}"], row[f"rstb{k}"] = VRST, 0.0, 0.0
            for frame, (release, close, opening) in zip(frames, plan[k]):
                reset_again = opening
                if release - STEP <= t <= reset_again + STEP:
                    row[f"rstb{k}"] = ramp(t, release, reset_again, 0.0, VDD)
                # the switch needs a moment to pull INT over, so the ramp runs one step past the edge
                if release <= t < close + STEP:
                    row[f"int{k}"] = VRST - currents[k] * (t - release) / cint
                elif close + STEP <= t < reset_again:
                    row[f"int{k}"] = VCOL
                row[f"tx{k}"] = max(row[f"tx{k}"], ramp(t, close, opening, 0.0, VDD))
                if opening <= t < opening + PERIOD:
                    window = (opening - release) if window_term else (close - release)
                    ideal = VCOL + cint / ca * (VCOL - VRST) + currents[k] * window / ca
                    row["bus"] = ideal + bus_error.get(k, 0.0) + frame_errors.get(frame, {}).get(k, 0.0)
        rows.append(row)
    return {name: [row[name] for row in rows] for name in names}


def write(table, path):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for i in range(len(table["time"])):
            handle.write(" ".join(f"{table[name][i]:.9e}" for name in names) + "\n")


SPREAD = [100e-9 + 13.3333e-9 * j for j in range(16)]


@pytest.fixture(scope="module")
def ideal_300n():
    return synthetic([300e-9] * 16, 0.534e-12, 0.534e-12)


def test_perfect_read_at_300n_reads_zero(ideal_300n):
    assert column.read_error_pct(column.reads(ideal_300n)) == pytest.approx(0.0, abs=0.01)


def test_bus_without_transfer_time_reads_its_charge():
    table = synthetic([300e-9] * 16, 0.534e-12, 0.534e-12, window_term=False)
    expected = 300e-9 * (PERIOD / 2) / 0.534e-12 * 100
    assert column.read_error_pct(column.reads(table)) == pytest.approx(expected, rel=0.02)


def test_timing_is_taken_from_the_edges(ideal_300n):
    for _, _, integrate, window in column.reads(ideal_300n):
        assert integrate == pytest.approx(10 * PERIOD - 1e-9, rel=1e-4)
        assert window == pytest.approx(10.5 * PERIOD, rel=1e-3)


@pytest.mark.parametrize("errors", [{3: 0.030, 9: -0.050}, {3: -0.050, 9: 0.030}])
def test_worst_read_wins_in_either_order(errors):
    table = synthetic(SPREAD, 0.6e-12, 0.6e-12, bus_error=errors)
    assert column.read_error_pct(column.reads(table)) == pytest.approx(5.0, abs=0.02)


def test_nonlinearity_of_a_two_percent_bow():
    # for x = -7.5 .. 7.5 the least-squares line of x^2 is flat at 21.25, so the largest residual is 35
    xs = [j - 7.5 for j in range(16)]
    currents = [200e-9 + 13.3333e-9 * x for x in xs]
    samples = [0.4 + 5e6 * i + 0.02 * x * x / 35 for i, x in zip(currents, xs)]
    assert column.nonlinearity_pct(currents, samples) == pytest.approx(2.0, abs=1e-6)
    assert column.nonlinearity_pct(currents[::-1], samples[::-1]) == pytest.approx(2.0, abs=1e-6)


def test_straight_line_has_no_nonlinearity():
    samples = [0.4 + 3.3e6 * i for i in SPREAD]
    assert column.nonlinearity_pct(SPREAD, samples) == pytest.approx(0.0, abs=1e-9)


def test_two_currents_are_refused():
    currents = [100e-9, 300e-9] * 8
    with pytest.raises(column.MeasureError):
        column.nonlinearity_pct(currents, [0.5 + 3e6 * i for i in currents])


def line_with_first_reads(first, second):
    samples = [0.4 + 3.3e6 * i for i in SPREAD]
    samples[0] += first
    samples[1] += second
    return samples


@pytest.mark.parametrize("first, second", [(3e-3, -1e-3), (-1e-3, 3e-3), (-3e-3, 1e-3)])
def test_first_read_takes_the_larger_residual(first, second):
    assert column.first_read_mv(SPREAD, line_with_first_reads(first, second)) == pytest.approx(3.0, abs=1e-6)


def test_first_read_ignores_reads_0_and_1_in_the_line():
    # a whole-line fit would pull toward the offset reads and read less than 6 mV
    assert column.first_read_mv(SPREAD, line_with_first_reads(6e-3, 6e-3)) == pytest.approx(6.0, abs=1e-6)


def test_first_reads_on_the_line_read_zero():
    assert column.first_read_mv(SPREAD, line_with_first_reads(0.0, 0.0)) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("currents, samples", [
    ([100e-9, 100e-9] + [200e-9, 300e-9] * 7, [0.5] * 16),
    (SPREAD[:15], line_with_first_reads(3e-3, 0.0)[:15]),
    (SPREAD, line_with_first_reads(3e-3, 0.0)[:15]),
    (SPREAD + [400e-9], line_with_first_reads(3e-3, 0.0) + [1.7]),
    ([], []),
])
def test_first_read_refuses_what_no_line_fits(currents, samples):
    with pytest.raises(column.MeasureError):
        column.first_read_mv(currents, samples)


def test_power_counts_supply_and_references_less_detectors():
    table = synthetic(SPREAD, 0.6e-12, 0.6e-12, supply=5e-6)
    assert column.power_per_pixel_uw(table, SPREAD) == pytest.approx(VDD * 5e-6 / 16 * 1e6, rel=1e-3)


def run_cli(*paths):
    return subprocess.run([sys.executable, "-m", "measure.column", *paths], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": "/"})


def test_cli_prints_figures(tmp_path):
    write(synthetic(SPREAD, 0.6e-12, 0.6e-12), tmp_path / "column.dat")
    (tmp_path / "currents.dat").write_text("iph " + " ".join(f"{i:.6e}" for i in SPREAD) + "\n")
    result = run_cli(str(tmp_path / "column.dat"), str(tmp_path / "currents.dat"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["read_error_pct"]) < 0.05
    assert float(figures["nonlinearity_pct"]) < 0.05
    assert float(figures["first_read_mv"]) < 0.5


def test_cli_prints_the_first_read_offset(tmp_path):
    write(synthetic(SPREAD, 0.6e-12, 0.6e-12, bus_error={0: 0.003, 1: -0.001}), tmp_path / "column.dat")
    (tmp_path / "currents.dat").write_text("iph " + " ".join(f"{i:.6e}" for i in SPREAD) + "\n")
    result = run_cli(str(tmp_path / "column.dat"), str(tmp_path / "currents.dat"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["first_read_mv"]) == pytest.approx(3.0, abs=0.1)


def test_cli_fails_on_a_missing_file(tmp_path):
    result = run_cli(str(tmp_path / "none.dat"), str(tmp_path / "none.txt"))
    assert result.returncode != 0
    assert "read_error_pct" not in result.stdout
    assert "first_read_mv" not in result.stdout


def test_cli_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "column.dat").write_text("time bus\n0 0.5\n1e-9 nonsense\n")
    (tmp_path / "currents.dat").write_text("iph " + " ".join(f"{i:.6e}" for i in SPREAD) + "\n")
    result = run_cli(str(tmp_path / "column.dat"), str(tmp_path / "currents.dat"))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_cli_fails_on_a_table_without_transfers(tmp_path):
    table = synthetic(SPREAD, 0.6e-12, 0.6e-12)
    table["tx5"] = [0.0] * len(table["time"])
    write(table, tmp_path / "column.dat")
    (tmp_path / "currents.dat").write_text("iph " + " ".join(f"{i:.6e}" for i in SPREAD) + "\n")
    result = run_cli(str(tmp_path / "column.dat"), str(tmp_path / "currents.dat"))
    assert result.returncode != 0
    assert "TX5" in result.stderr


def test_the_frame_before_the_last_reads_its_own_bus():
    table = synthetic(SPREAD, 0.6e-12, 0.6e-12, frame_errors={1: {6: 0.004}})
    assert column.read_error_pct(column.reads(table, 1)) == pytest.approx(0.4, abs=0.02)
    assert column.read_error_pct(column.reads(table)) < 0.05
    with pytest.raises(column.MeasureError, match="too few"):
        column.reads(table, 2)
