import cmath
import math
import os
import re
import subprocess
import sys

import pytest

from measure import loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def expected_margin(cout):
    # element values of tests/cases/loop_two_pole.sp
    def gain(frequency):
        s = 2j * math.pi * frequency
        first = 1e-3 * 1e6 / (1 + s * 1e6 * 1e-9)
        second = 1e-3 / (1 / 10e3 + 1 / 100e3 + s * (cout + 1e-12))
        return first * second

    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(gain(middle)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(gain(low))), low


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("loop")
    subprocess.run(["ngspice", "-b", os.path.join(CASES, "loop_two_pole.sp")], cwd=path,
                   check=True, capture_output=True, timeout=60)
    return path


def run(folder, *files):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.loop", "pm_deg", *files], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=30)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, rest = line.partition(" = ")
        found[name] = float(rest.split()[0])
    return found


def test_known_margins(folder):
    low, high = expected_margin(16e-12)[0], expected_margin(2.2e-12)[0]
    assert 44 < low < 46 and 75 < high < 77
    for file, margin in (("loop_45.dat", low), ("loop_76.dat", high)):
        done = run(folder, file)
        assert done.returncode == 0, done.stderr
        assert figures(done.stdout)["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_least_of_files_in_both_orders(folder):
    low = expected_margin(16e-12)[0]
    for files in (("loop_45.dat", "loop_76.dat"), ("loop_76.dat", "loop_45.dat")):
        done = run(folder, *files)
        assert done.returncode == 0, done.stderr
        found = figures(done.stdout)
        assert found["pm_deg"] == pytest.approx(low, abs=1.0)
        assert found["pm_deg_loop_76"] > found["pm_deg_loop_45"] + 20


def test_unity_gain_frequency(folder):
    done = run(folder, "loop_76.dat")
    crossing = re.search(r"unity gain at (\S+) MHz", done.stdout)
    assert float(crossing[1]) * 1e6 == pytest.approx(expected_margin(2.2e-12)[1], rel=0.01)


def test_swapped_probe_fails(folder):
    done = run(folder, "loop_swapped.dat")
    assert done.returncode != 0
    assert "pm_deg" not in done.stdout


def test_garbled_file_fails():
    done = run(CASES, "loop_garbled.dat")
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_file_fails(folder):
    done = run(folder, "loop_45.dat", "loop_none.dat")
    assert done.returncode != 0
    assert done.stdout == ""


def test_no_crossing_fails():
    frequencies = [10.0 ** (k / 10) for k in range(60)]
    gains = [0.5 / (1 + 1j * frequency / 1e3) for frequency in frequencies]
    with pytest.raises(loop.LoopError):
        loop.phase_margin(frequencies, gains)
