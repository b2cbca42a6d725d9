import os
import subprocess

import pytest

from measure import vcd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def test_small_dump():
    dump = vcd.read(case("vcd_small.vcd"))

    assert dump.timescale == pytest.approx(1e-8)
    assert dump.end == 20
    assert dump.signal("top.clk").changes == [(0, "0"), (5, "1"), (10, "0"), (15, "1"), (20, "0")]
    assert dump.signal("inner.clk").changes == dump.signal("top.clk").changes

    # short vectors filled from the left, z and x kept
    bus = dump.signal("bus")
    assert bus.changes == [(0, "0001"), (10, "1100"), (20, "zzzz")]
    assert bus.value_at(9) == "0001"
    assert bus.value_at(10) == "1100"

    # two values at one time: the later one holds
    assert dump.signal("inner.state").changes == [(0, "xxxx"), (5, "0001"), (10, "0010")]


def test_bits_in_declared_order():
    dump = vcd.read(case("vcd_small.vcd"))
    bus = dump.signal("bus")
    assert bus.bit(0) == [(0, "1"), (10, "0"), (20, "z")]
    assert bus.bit(3) == [(0, "0"), (10, "1"), (20, "z")]
    assert bus.bit(1) == [(0, "0"), (20, "z")]

    up = dump.signal("up")
    assert up.bit(0) == [(0, "1"), (15, "0")]
    assert up.bit(2) == [(0, "0"), (15, "1")]
    with pytest.raises(vcd.VcdError):
        up.bit(3)


def test_steps_start_with_level_at_start():
    bus = vcd.read(case("vcd_small.vcd")).signal("bus")
    assert bus.steps(3, 12, 2) == [(3, "0"), (10, "1")]
    assert bus.steps(10, 20) == [(10, "1100"), (20, "zzzz")]


def test_names_must_be_unique():
    dump = vcd.read(case("vcd_small.vcd"))
    with pytest.raises(vcd.VcdError):
        dump.signal("clk")
    with pytest.raises(vcd.VcdError):
        dump.signal("missing")


@pytest.mark.parametrize("name", [
    "vcd_unknown_code.vcd",
    "vcd_no_definitions.vcd",
    "vcd_time_back.vcd",
    "vcd_too_wide.vcd",
    "vcd_cut.vcd",
    "vcd_bad_value.vcd",
    "vcd_bad_timescale.vcd",
])
def test_garbled_dump_fails(name):
    with pytest.raises(vcd.VcdError):
        vcd.read(case(name))


def test_empty_and_missing_fail(tmp_path):
    empty = tmp_path / "empty.vcd"
    empty.write_text("")
    with pytest.raises(vcd.VcdError):
        vcd.read(str(empty))
    with pytest.raises(OSError):
        vcd.read(str(tmp_path / "none.vcd"))


def test_icarus_dump_of_the_sequencer(tmp_path):
    program = tmp_path / "dump.vvp"
    dump_path = tmp_path / "dump.vcd"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "sequencer_dump",
                    os.path.join(ROOT, "rtl", "sequencer.sv"), os.path.join(ROOT, "benches", "sequencer_dump.sv")],
                   check=True, capture_output=True)
    subprocess.run(["vvp", "-n", str(program), f"+vcd={dump_path}"], check=True, capture_output=True, cwd=tmp_path)
    dump = vcd.read(str(dump_path))

    assert dump.timescale == pytest.approx(1e-12)
    period = 200_000
    start = [time for time, value in dump.signal("dut.count").changes if value == "000000"][1]

    # CW over clocks 0 to 18, COL_HOLD released over clocks 1 to 18, CS and SEL over clocks 2 to 18 with
    # SEL[1] in clock 2, TX of read 0 in phase B of clock 2, RST of read 0 released in phase B of clock 32,
    # MRST released in phase B of clocks 2 to 17, TRACK[0] over the whole of each even clock 2 to 16 and
    # TRACK[1] over each odd clock 3 to 17
    last = start + 40 * period - 1
    cw = dump.signal("sequencer_dump.cw").steps(start, last)
    assert cw == [(start, "1"), (start + 19 * period, "0")]
    col_hold = dump.signal("sequencer_dump.col_hold").steps(start, last)
    assert col_hold == [(start, "1"), (start + period, "0"), (start + 19 * period, "1")]
    cs = dump.signal("sequencer_dump.cs").steps(start, last)
    assert cs == [(start, "0"), (start + 2 * period, "1"), (start + 19 * period, "0")]
    sel = dump.signal("sequencer_dump.sel").steps(start, start + 4 * period)
    assert sel == [(start, "00"), (start + 2 * period, "10"), (start + 3 * period, "01"), (start + 4 * period, "10")]
    tx = dump.signal("sequencer_dump.tx").steps(start, last, 0)
    assert tx == [(start, "0"), (start + 5 * period // 2, "1"), (start + 3 * period, "0")]
    rst = dump.signal("sequencer_dump.rst").steps(start, last, 0)
    assert rst == [(start, "0"), (start + 3 * period, "1"), (start + 65 * period // 2, "0")]
    mrst = dump.signal("sequencer_dump.mrst").steps(start, last)
    released = [[(start + (2 * c + 1) * period // 2, "0"), (start + (c + 1) * period, "1")] for c in range(2, 18)]
    assert mrst == [(start, "1")] + [step for pair in released for step in pair]
    track = dump.signal("sequencer_dump.track").steps(start, last)
    held = [(start + c * period, "10" if c % 2 else "01") for c in range(2, 18)]
    assert track == [(start, "00")] + held + [(start + 18 * period, "00")]
