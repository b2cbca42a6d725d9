import os
import pathlib
import shutil

import pytest

from measure import sweep

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = pathlib.Path(ROOT, "tests", "cases", "sweep_run")
ARGS = ("injection_efficiency", "quad_efficiency", "efficiency_min", "iph")


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(RUN, copy)
    return copy


def log(run, folder):
    return run / "spec" / "quad_efficiency" / folder / "run.log"


def test_numbers():
    assert sweep.spice_number("100n") == pytest.approx(1e-7)
    assert sweep.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert sweep.spice_number("1meg") == pytest.approx(1e6)
    assert sweep.spice_number("1m") == pytest.approx(1e-3)
    with pytest.raises(sweep.SweepError):
        sweep.spice_number("100x")


def test_where():
    assert sweep.parse_where("ss_cold iph=100n") == ("ss_cold", {"iph": "100n"})
    assert sweep.parse_where("tt") == ("tt", {})
    for garbled in ("iph=100n", "tt iph", "tt iph=1n iph=2n", ""):
        with pytest.raises(sweep.SweepError):
            sweep.parse_where(garbled)


def test_figure_per_corner_sorted_by_current():
    series = sweep.figure(str(RUN), *ARGS)
    assert list(series) == ["tt", "ff_hot"]
    assert [x for x, _ in series["tt"]] == pytest.approx([100e-9, 200e-9])
    assert [y for _, y in series["tt"]] == [0.995493, 0.996053]
    assert [y for _, y in series["ff_hot"]] == [0.994785, 0.995453]


def test_log_figure_by_name():
    path = log(RUN, "tt_iph_100n")
    assert sweep.read_log(str(path), "efficiency_min") == pytest.approx(0.995493)
    assert sweep.read_log(str(path), "efficiency_1") == pytest.approx(0.99551)


def test_table_and_log_must_agree(run):
    path = log(run, "ff_hot_iph_200n")
    path.write_text(path.read_text().replace("9.95453e-01", "9.95543e-01"))
    with pytest.raises(sweep.SweepError, match="table"):
        sweep.figure(str(run), *ARGS)


def test_missing_log_fails(run):
    os.remove(log(run, "tt_iph_200n"))
    with pytest.raises(sweep.SweepError):
        sweep.figure(str(run), *ARGS)


@pytest.mark.parametrize("line", ["efficiency_min      =  failed", ""])
def test_failed_measure_fails(run, line):
    path = log(run, "tt_iph_100n")
    text = "\n".join(line if row.startswith("efficiency_min") else row for row in path.read_text().splitlines())
    path.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.figure(str(run), *ARGS)


def test_figure_printed_twice_fails(run):
    path = log(run, "tt_iph_100n")
    path.write_text(path.read_text() + "efficiency_min      =  9.90000e-01\n")
    with pytest.raises(sweep.SweepError):
        sweep.figure(str(run), *ARGS)


@pytest.mark.parametrize("old, new", [
    ("0.994785", "abc"),
    ("0.994785", "nan"),
    ("ff_hot iph=100n", "ff_hot"),
    ("ff_hot iph=100n", "tt iph=200n"),
    ("row,where,value", "row,place,value"),
])
def test_garbled_table_fails(run, old, new):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(sweep.SweepError):
        sweep.figure(str(run), *ARGS)


def test_uneven_sweep_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text("\n".join(row for row in path.read_text().splitlines() if "ff_hot iph=200n" not in row))
    with pytest.raises(sweep.SweepError, match="different"):
        sweep.figure(str(run), *ARGS)


def test_missing_table_or_row_fails(run):
    with pytest.raises(sweep.SweepError):
        sweep.figure(str(run), "no_such_row", *ARGS[1:])
    os.remove(run / "spec" / "values.csv")
    with pytest.raises(sweep.SweepError):
        sweep.figure(str(run), *ARGS)


def test_view(run):
    assert sweep.view(str(run), "quad") == "extracted"
    (run / "netlists" / "quad.spice").write_text("** sch_path: xschem/quad.sch\n.subckt quad VDD VSS\n.ends\n")
    assert sweep.view(str(run), "quad") == "schematic"
    with pytest.raises(sweep.SweepError):
        sweep.view(str(run), "slave")
