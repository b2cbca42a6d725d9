import os
import re
import subprocess
import sys

import pytest

from measure import column, power
from measure.column import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def text(path):
    with open(path) as stream:
        return stream.read()


def ports():
    return power.cell_ports(text(case("power_cells.spice")))


def figures(table="power_table.dat"):
    return power.breakdown(column.read_table(case(table)), column.read_currents(case("power_currents.dat")))


# known currents over the frame from 2.5 to 7.5 us, bursts outside it

def test_known_breakdown():
    found = figures()
    expected = {
        "power_quads_uw": 3.6, "power_master_uw": 2.16, "power_slave_uw": 0.9, "power_bias_uw": 0.9,
        "power_drivers_uw": 1.8, "power_vrst_uw": 0.54, "power_vref_uw": 0.18, "power_vcol_uw": 0.09,
        "power_ibias_uw": 0.18, "power_itest_uw": 0.0, "power_total_uw": 10.35, "power_per_pixel_uw": 0.646875,
    }
    assert list(found) == list(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-6, abs=1e-9), name


def test_total_is_the_column_figure():
    table = column.read_table(case("power_table.dat"))
    currents = column.read_currents(case("power_currents.dat"))
    assert power.breakdown(table, currents)["power_per_pixel_uw"] == pytest.approx(
        column.power_per_pixel_uw(table, currents), rel=1e-9)


def test_groups_short_of_the_supply_fail():
    with pytest.raises(MeasureError, match="add up"):
        figures("power_unbalanced.dat")


def test_group_drawn_backwards_fails():
    table = column.read_table(case("power_table.dat"))
    table["ivdd_slave"] = [-value for value in table["ivdd_slave"]]
    with pytest.raises(MeasureError, match="add up"):
        power.breakdown(table, column.read_currents(case("power_currents.dat")))


def test_missing_group_fails():
    table = column.read_table(case("power_table.dat"))
    del table["ivdd_bias"]
    with pytest.raises(MeasureError, match="ivdd_bias"):
        power.breakdown(table, column.read_currents(case("power_currents.dat")))


def test_missing_or_extra_pin_fails():
    table = column.read_table(case("power_table.dat"))
    currents = column.read_currents(case("power_currents.dat"))
    table["i_vddd"] = list(table["i_vcol"])
    with pytest.raises(MeasureError, match="i_vddd|vddd"):
        power.breakdown(table, currents)
    del table["i_vddd"]
    del table["i_itest"]
    with pytest.raises(MeasureError, match="itest"):
        power.breakdown(table, currents)


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "measure.power", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_every_line():
    done = run(case("power_table.dat"), case("power_currents.dat"))
    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    assert len(printed) == 12
    assert float(printed["power_total_uw"]) == pytest.approx(10.35, rel=1e-5)


@pytest.mark.parametrize("table, currents", [
    ("power_garbled.dat", "power_currents.dat"),
    ("power_missing.dat", "power_currents.dat"),
    ("power_table.dat", "power_table.dat"),
])
def test_command_fails_on_bad_input(table, currents):
    done = run(case(table), case(currents))
    assert done.returncode != 0
    assert "measure.power:" in done.stderr
    assert "power_total_uw" not in done.stdout


# the copy of the column

def test_small_column_split():
    copy, instances = power.split_supply(text(case("power_column.spice")), ports())
    assert {group: len(names) for group, names in instances.items()} == {
        "quads": 1, "master": 1, "slave": 1, "bias": 1, "drivers": 2}
    lines = copy.splitlines()
    assert "xmaster VDD_MASTER VSS COL VCOL MOUT MRST MRST_B CW CW_B NB COLH COLH_B PBQ master" in lines
    assert "xld_tx0 VDD_DRIVERS VSS IN T0 TB0 line_driver" in lines
    assert lines.index("vsupply_quads VDD VDD_QUADS 0") < lines.index(".ends column")
    assert "vsupply_drivers VDD VDD_DRIVERS 0" in lines
    assert power.check_split(copy, instances)["drivers"] == 2


def test_whole_column_split():
    copy, instances = power.split_supply(text(os.path.join(ROOT, "spice", "column.spice")), ports())
    assert power.check_split(copy, instances) == {"quads": 4, "master": 1, "slave": 1, "bias": 1, "drivers": 43}
    body = copy[copy.index(".subckt column"):copy.index(".ends column")]
    assert not re.search(r"(?im)^x\w* VDD ", body)


@pytest.mark.parametrize("name, message", [
    ("power_stray.spice", "cw_supply is on VDD"),
    ("power_swapped.spice", "VDD pin of xmaster"),
    ("power_no_bias.spice", "no instance of the group bias"),
])
def test_bad_column_fails(name, message):
    with pytest.raises(power.PowerError, match=message):
        power.split_supply(text(case(name)), ports())


def test_unknown_cell_fails():
    known = ports()
    del known["slave"]
    with pytest.raises(power.PowerError, match="no .subckt slave"):
        power.split_supply(text(case("power_column.spice")), known)


def test_check_finds_a_block_left_on_vdd():
    copy, instances = power.split_supply(text(case("power_column.spice")), ports())
    with pytest.raises(power.PowerError, match="xld_rst0"):
        power.check_split(copy.replace("xld_rst0 VDD_DRIVERS", "xld_rst0 VDD"), instances)


# the copy of the deck

def test_deck_copy():
    deck = power.power_deck(text(os.path.join(ROOT, "benches", "column.sp")), "/run/header.spice",
                            "/run/cells.spice", "/run/column.spice", os.path.join(ROOT, "benches"))
    lines = deck.splitlines()
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /run/column.spice" in lines
    assert f".include {os.path.join(ROOT, 'benches', 'lib', 'detector.spice')}" in lines
    assert not [line for line in lines if re.match(r"\.param\s+vdd\s*=", line)]
    assert "let ivdd_drivers = i(v.xcol.vsupply_drivers)" in lines
    save = [line for line in lines if "i(v.xcol.vsupply_quads)" in line and line.startswith("save")]
    assert len(save) == 1
    write = [line for line in lines if line.startswith("wrdata")]
    assert write[0].endswith("i_itest ivdd_quads ivdd_master ivdd_slave ivdd_bias ivdd_drivers")
    assert lines.index(save[0]) < lines.index("let ivdd_quads = i(v.xcol.vsupply_quads)") < lines.index(write[0])


def test_deck_without_table_fails():
    deck = text(os.path.join(ROOT, "benches", "column.sp"))
    cut = "\n".join(line for line in deck.splitlines() if not line.startswith("wrdata"))
    with pytest.raises(power.PowerError, match="wrdata"):
        power.power_deck(cut, "h", "n", "c", ROOT)
