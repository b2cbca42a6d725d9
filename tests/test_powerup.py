import functools
import math
import os
import re
import subprocess
import sys

import pytest

from measure import bench, powerup
from measure.column import MeasureError
from tests.test_column import FRAME, SPREAD, VDD, synthetic, write

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RAMP, RELEASE, TAU, LEVEL, START = 1e-6, 2e-6, 2e-6, 1.0, 0.7


def column_text():
    with open(os.path.join(ROOT, "benches", "column.sp")) as stream:
        return stream.read()


@functools.lru_cache(maxsize=None)
def frames(errors):
    return synthetic(SPREAD, 0.6e-12, 0.6e-12, frames=(1, 2, 3), frame_errors={frame: dict(reads) for frame, reads in errors})


def table(frame_errors=None, release=RELEASE, pbq_tau=TAU):
    """Three frames after RST_N's release at `release`, VDD ramped over RAMP, PBQ settling from
    LEVEL + START with time constant pbq_tau, and VALID high from the second frame's clock 3."""
    key = tuple(sorted((frame, tuple(sorted(reads.items()))) for frame, reads in (frame_errors or {}).items()))
    data = {name: list(values) for name, values in frames(key).items()}
    time = data["time"]
    data["vdd"] = [VDD * min(t / RAMP, 1.0) for t in time]
    data["rst_n"] = [VDD if t >= release else 0.0 for t in time]
    data["pbq"] = [LEVEL + START * math.exp(-t / pbq_tau) for t in time]
    data["valid"] = [VDD if t >= 2 * FRAME + 3 * 200e-9 else 0.0 for t in time]
    return data


# the figures

def test_perfect_frames_read_alike():
    result = powerup.figures(table())
    assert result["frame1_off_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["frame2_off_mv"] == pytest.approx(0.0, abs=1e-6)
    assert "frame3_off_mv" not in result


@pytest.mark.parametrize("errors, first, second", [
    ({1: {4: 0.002}, 2: {9: -0.0005}}, 2.0, 0.5),
    ({1: {4: -0.0005}, 2: {9: 0.002}}, 0.5, 2.0),
    ({1: {3: 0.001, 11: -0.003}}, 3.0, 0.0),
    ({1: {3: -0.003, 11: 0.001}}, 3.0, 0.0),
])
def test_each_frame_takes_its_worst_read(errors, first, second):
    result = powerup.figures(table(errors))
    assert result["frame1_off_mv"] == pytest.approx(first, abs=1e-3)
    assert result["frame2_off_mv"] == pytest.approx(second, abs=1e-3)


def test_the_last_frame_is_the_reference():
    result = powerup.figures(table({3: {5: 0.004}}))
    assert result["frame1_off_mv"] == pytest.approx(4.0, abs=1e-3)
    assert result["frame2_off_mv"] == pytest.approx(4.0, abs=1e-3)


def test_hold_counts_from_the_ramps_end():
    assert powerup.figures(table())["hold_us"] == pytest.approx((RELEASE - RAMP) * 1e6, abs=0.01)
    assert powerup.figures(table(release=3e-6))["hold_us"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("tau", [1e-6, 1.5e-6])
def test_pbq_settles_where_it_comes_within_a_millivolt(tau):
    # 0.7 V exp(-t / tau) reaches 1 mV at tau ln(700), counted from the ramp's end; its mean over
    # the last frame is under 3 uV, which moves that by under 5 ns
    expected = (tau * math.log(START / 1e-3) - RAMP) * 1e6
    assert powerup.figures(table(pbq_tau=tau))["pbq_settle_us"] == pytest.approx(expected, abs=0.01)


def test_valid_is_read_in_each_frame():
    result = powerup.figures(table())
    assert (result["frame1_valid"], result["frame2_valid"]) == (0, 1)


def test_settle_time_known_answers():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert powerup.settle_time(time, [5, 3, 1.2, 1.0, 1.0], 0.0, 1.0, 0.5) == 1.0
    assert powerup.settle_time(time, [1, 1, 1, 1, 1], 1.0, 1.0, 0.5) == 0.0
    assert powerup.settle_time(time, [1, 1, 1, 3, 1], 1.0, 1.0, 0.5) == 2.0


def test_a_reset_never_released_fails():
    data = table()
    data["rst_n"] = [0.0] * len(data["time"])
    with pytest.raises(MeasureError, match="never released"):
        powerup.figures(data)


def test_a_release_inside_the_ramp_fails():
    with pytest.raises(MeasureError, match="before the supply"):
        powerup.figures(table(release=0.5e-6))


def test_a_table_without_pbq_fails():
    data = table()
    del data["pbq"]
    with pytest.raises(MeasureError, match="pbq"):
        powerup.figures(data)


def run_cli(*paths):
    return subprocess.run([sys.executable, "-m", "measure.powerup", *paths], cwd=ROOT,
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": "/"})


def test_cli_prints_figures(tmp_path):
    write(table({1: {4: 0.002}}), tmp_path / "column.dat")
    result = run_cli(str(tmp_path / "column.dat"))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["frame1_off_mv"]) == pytest.approx(2.0, abs=0.01)
    assert float(figures["hold_us"]) == pytest.approx(1.0, abs=0.01)


def test_cli_fails_on_a_missing_file(tmp_path):
    result = run_cli(str(tmp_path / "none.dat"))
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_cli_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "column.dat").write_text("time vdd pbq\n0 0 0\n1e-9 1.8 garbled\n")
    result = run_cli(str(tmp_path / "column.dat"))
    assert result.returncode != 0
    assert " = " not in result.stdout


# the deck

def deck(text=None, ramp=1e-6, release=31.15e-6, stop=63.45e-6):
    body = bench.column_deck(text or column_text(), "/run/header.spice", "/run/cells.spice",
                             "/run/column.spice", os.path.join(ROOT, "benches"))
    return powerup.powerup_deck("\n".join(body), ramp, release, stop)


def test_deck_ramps_supplies_references_and_bias():
    text, ramped = deck()
    assert ramped == ["vvdd", "vvddd", "vvref", "vvrst", "vvcol", "vdcom", "ibias"]
    lines = text.splitlines()
    assert "vvdd vdd 0 pwl(0 0 1e-06 {vdd})" in lines
    assert "vvref vref_s 0 pwl(0 0 1e-06 0.25)" in lines
    assert "ibias 0 ibias_s pwl(0 0 1e-06 100n)" in lines
    # probes, the test current at 0 and the clock stay
    assert "vibias ibias_s ibias 0" in lines
    assert "itest 0 itest_s 0" in lines
    assert [line for line in lines if line.startswith("vclk ")] == ["vclk clk_s 0 pulse(0 {vdd} 0 1n 1n 99n 200n)"]


def test_deck_holds_reset_and_runs_from_no_operating_point():
    lines = deck()[0].splitlines()
    assert "vrstn rst_n_s 0 pwl(0 0 3.115e-05 0 3.1151e-05 {vdd})" in lines
    assert [line for line in lines if line.startswith("tran")] == ["tran 0.5n 6.345e-05 0 10n uic"]


def test_deck_writes_pbq_valid_and_reset():
    lines = deck()[0].splitlines()
    save = lines.index("save v(xcol.pbq) v(valid) v(rst_n)")
    table_line = [k for k, line in enumerate(lines) if line.startswith("wrdata")]
    assert len(table_line) == 1 and lines[table_line[0]].endswith("i_itest pbq valid rst_n")
    assert save < lines.index("let pbq = v(xcol.pbq)") < table_line[0]
    assert save < [k for k, line in enumerate(lines) if line.startswith("tran")][0]


@pytest.mark.parametrize("cut, message", [
    (r"^rrstn .*\n", "drive RST_N"),
    (r"^tran .*\n", "tran"),
    (r"^wrdata .*\n", "one table"),
    (r"^xcol .*\n", "instances of column"),
])
def test_deck_without_a_part_fails(cut, message):
    text = re.sub(cut, "", column_text(), flags=re.MULTILINE)
    with pytest.raises(powerup.PowerupError, match=message):
        deck(text)


def test_deck_that_already_skips_the_operating_point_fails():
    text = re.sub(r"^(tran .*)$", r"\1 uic", column_text(), flags=re.MULTILINE)
    with pytest.raises(powerup.PowerupError, match="operating point"):
        deck(text)


@pytest.mark.parametrize("ramp, release, stop", [(2e-6, 1e-6, 5e-6), (1e-6, 6e-6, 5e-6), (0.0, 1e-6, 5e-6)])
def test_deck_times_out_of_order_fail(ramp, release, stop):
    with pytest.raises(powerup.PowerupError, match="ramp"):
        deck(ramp=ramp, release=release, stop=stop)


@pytest.mark.parametrize("value, zero", [("0", True), ("0.0", True), ("0n", True), ("0e-3", True),
                                         ("100n", False), ("0.25", False), ("{vdd}", False), ("10", False)])
def test_zero_values(value, zero):
    assert powerup.is_zero(value) is zero


@pytest.mark.parametrize("text, seconds", [("20u", 20e-6), ("35.5u", 35.5e-6), (" 7U ", 7e-6)])
def test_hold_in_microseconds(text, seconds):
    assert powerup.hold_seconds(text) == pytest.approx(seconds)


@pytest.mark.parametrize("text", ["20", "20e-6", "20us", "0u", "-5u", "2000u", "u", "twentyu"])
def test_hold_without_its_unit_or_out_of_range_fails(text):
    with pytest.raises(powerup.PowerupError, match="microseconds"):
        powerup.hold_seconds(text)
