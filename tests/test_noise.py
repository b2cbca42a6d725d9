import math
import os
import subprocess
import sys

import pytest

from measure import noise

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def sweep(start, stop, per_decade=20):
    count = round(per_decade * math.log10(stop / start))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


def write_spectrum(path, frequencies, densities):
    with open(path, "w") as stream:
        stream.write(" frequency       onoise_spectrum\n")
        for frequency, density in zip(frequencies, densities):
            stream.write(f" {frequency:.8e}  {density:.8e}\n")


def write_complex(path, frequencies, values):
    with open(path, "w") as stream:
        stream.write(" frequency       v               v\n")
        for frequency, value in zip(frequencies, values):
            stream.write(f" {frequency:.8e}  {value.real:.8e}  {value.imag:.8e}\n")


def run(folder, *arguments, temperature="27"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_TEMP", None)
    if temperature is not None:
        environment["SIGNOFF_TEMP"] = temperature
    return subprocess.run([sys.executable, "-m", "measure.noise", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, separator, rest = line.partition(" = ")
        if separator:
            found[name] = float(rest.split()[0])
    return found


def one_pole(frequencies, level, corner):
    return [level / (1 + (f / corner) ** 2) for f in frequencies]


def test_white_current_over_the_window():
    frequencies = sweep(1, 1e9)
    power = 1e-26
    variance = noise.integrated_variance(frequencies, [power] * len(frequencies), 2e-6)
    assert variance == pytest.approx(power * 2e-6 / 2, rel=0.005)


def test_one_pole_current_over_the_window():
    # integral over T of white noise through one pole at fc: S/2 (T - (1 - exp(-2 pi fc T)) / (2 pi fc))
    frequencies = sweep(1, 1e9)
    power, corner, window = 1e-26, 200e3, 2e-6
    rate = 2 * math.pi * corner
    expected = power / 2 * (window - (1 - math.exp(-rate * window)) / rate)
    variance = noise.integrated_variance(frequencies, one_pole(frequencies, power, corner), window)
    assert variance == pytest.approx(expected, rel=0.01)
    assert variance < 0.7 * power * window / 2


def test_sampled_one_pole():
    corner = 20e6
    frequencies = sweep(corner / 1e5, corner * 1e5)
    variance = noise.sampled_variance(frequencies, one_pole(frequencies, 1e-16, corner))
    assert variance == pytest.approx(1e-16 * math.pi * corner / 2, rel=0.01)


def test_charge_gain_and_bandwidth():
    frequencies = sweep(1e3, 1e9)
    values = [1 / (2j * math.pi * f * 0.6e-12 * (1 + 1j * f / 20e6)) for f in frequencies]
    capacitance, bandwidth = noise.charge_gain(frequencies, values)
    assert capacitance == pytest.approx(0.6e-12, rel=0.001)
    assert bandwidth == pytest.approx(20e6, rel=0.01)


def test_charge_gain_without_roll_off_fails():
    frequencies = sweep(1e3, 1e9)
    values = [1 / (2j * math.pi * f * 0.6e-12) for f in frequencies]
    with pytest.raises(noise.NoiseError):
        noise.charge_gain(frequencies, values)


@pytest.fixture
def quad_files(tmp_path):
    frequencies = sweep(1, 1e9)
    write_complex(tmp_path / "admittance.dat", frequencies[80:121],
                  [2j * math.pi * f * 1e-12 for f in frequencies[80:121]])
    write_spectrum(tmp_path / "total.dat", frequencies, [math.sqrt(5e-26)] * len(frequencies))
    write_spectrum(tmp_path / "quiet.dat", frequencies, [math.sqrt(4e-26)] * len(frequencies))
    return tmp_path


def test_quad_figures(quad_files):
    done = run(quad_files, "quad", "admittance.dat", "total.dat", "quiet.dat", temperature="26.85")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["cint_ff"] == pytest.approx(1000, rel=0.001)

    # sqrt(k T C) at 300 K and 1 pF is about 400 electrons
    assert found["ktc_e"] == pytest.approx(math.sqrt(BOLTZMANN * 300 * 1e-12) / ELECTRON, rel=0.001)
    assert found["quad_e"] == pytest.approx(math.sqrt(4e-26 * 1e-6) / ELECTRON, rel=0.005)
    assert found["detector_e"] == pytest.approx(math.sqrt(1e-26 * 1e-6) / ELECTRON, rel=0.02)


def test_quad_total_and_quiet_swapped_fails(quad_files):
    done = run(quad_files, "quad", "admittance.dat", "quiet.dat", "total.dat")
    assert done.returncode != 0
    assert done.stdout == ""


def test_quad_without_temperature_fails(quad_files):
    done = run(quad_files, "quad", "admittance.dat", "total.dat", "quiet.dat", temperature=None)
    assert done.returncode != 0
    assert done.stdout == ""


def test_master_and_slave_figures(tmp_path):
    frequencies = sweep(1e3, 1e9)
    write_complex(tmp_path / "charge.dat", frequencies,
                  [-1 / (2j * math.pi * f * 0.6e-12 * (1 + 1j * f / 20e6)) for f in frequencies])
    write_complex(tmp_path / "ca.dat", frequencies, [-2j * math.pi * f * 0.5e-12 for f in frequencies])
    wide = sweep(1, 1e10)
    write_spectrum(tmp_path / "hold.dat", wide, [math.sqrt(p) for p in one_pole(wide, 4e-14, 20e6)])
    write_spectrum(tmp_path / "reset.dat", wide, [math.sqrt(p) for p in one_pole(wide, 1e-16, 50e6)])
    hold = math.sqrt(4e-14 * math.pi * 20e6 / 2)
    reset = math.sqrt(1e-16 * math.pi * 50e6 / 2)

    (tmp_path / "levels.dat").write_text("vcol 0.93 col 0.931 mout 0.925\n")
    done = run(tmp_path, "master", "charge.dat", "hold.dat", "reset.dat", "levels.dat")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["ca_ff"] == pytest.approx(600, rel=0.002)
    assert found["master_bandwidth_mhz"] == pytest.approx(20, rel=0.01)
    assert found["level_off_mv"] == pytest.approx(5, rel=0.01)
    assert found["held_uv"] == pytest.approx(hold * 1e6, rel=0.01)
    assert found["master_e"] == pytest.approx(hold * 0.6e-12 / ELECTRON, rel=0.01)
    assert found["master_reset_e"] == pytest.approx(reset * 0.6e-12 / ELECTRON, rel=0.01)

    done = run(tmp_path, "slave", "charge.dat", "ca.dat", "hold.dat")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["chold_ff"] == pytest.approx(600, rel=0.002)
    assert found["ca_mim_ff"] == pytest.approx(500, rel=0.002)
    assert found["slave_e"] == pytest.approx(hold * 0.5e-12 / ELECTRON, rel=0.01)


def test_garbled_file_fails(tmp_path):
    frequencies = sweep(1e3, 1e9)
    write_complex(tmp_path / "charge.dat", frequencies,
                  [-1 / (2j * math.pi * f * 0.6e-12 * (1 + 1j * f / 20e6)) for f in frequencies])
    garbled = os.path.join(CASES, "noise_garbled.dat")
    (tmp_path / "levels.dat").write_text("vcol 0.93 col 0.93 mout 0.93\n")
    done = run(tmp_path, "master", "charge.dat", garbled, garbled, "levels.dat")
    assert done.returncode != 0
    assert done.stdout == ""


def test_density_not_a_number_fails(tmp_path):
    frequencies = sweep(1e3, 1e9)
    write_complex(tmp_path / "charge.dat", frequencies,
                  [-1 / (2j * math.pi * f * 0.6e-12 * (1 + 1j * f / 20e6)) for f in frequencies])
    negative = os.path.join(CASES, "noise_negative.dat")
    (tmp_path / "levels.dat").write_text("vcol 0.93 col 0.93 mout 0.93\n")
    done = run(tmp_path, "master", "charge.dat", negative, negative, "levels.dat")
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_file_fails(quad_files):
    done = run(quad_files, "quad", "admittance.dat", "total.dat", "none.dat")
    assert done.returncode != 0
    assert done.stdout == ""


def test_table_worst_corner_in_both_orders():
    folder = os.path.join(CASES, "noise_run")
    for corners in (("tt", "ss_hot"), ("ss_hot", "tt")):
        done = run(ROOT, "table", folder, *corners)
        assert done.returncode == 0, done.stderr
        assert "total_max_e = 1300 (tt)" in done.stdout
        total = next(line for line in done.stdout.splitlines() if line.startswith("| total"))
        assert sorted(total.strip("| ").split(" | ")[1:]) == ["1000", "1300"]


def test_table_with_a_missing_run_fails():
    done = run(ROOT, "table", os.path.join(CASES, "noise_run"), "tt", "ff_hot")
    assert done.returncode != 0
    assert done.stdout == ""


def test_charge_gain_inside_the_band():
    # a 100 Mohm DC path across 0.6 pF puts a pole at 2.65 kHz, which the level at 1 kHz would take in
    frequencies = sweep(1e3, 1e9)
    dc = 1 / (2 * math.pi * 100e6 * 0.6e-12)
    values = [1 / (2j * math.pi * f * 0.6e-12 * (1 + dc / (1j * f)) * (1 + 1j * f / 20e6)) for f in frequencies]
    capacitance, bandwidth = noise.charge_gain(frequencies, values, band=1e5)
    assert capacitance == pytest.approx(0.6e-12, rel=0.002)
    assert bandwidth == pytest.approx(20e6, rel=0.01)
    low, _ = noise.charge_gain(frequencies, values)
    assert low > 1.5 * 0.6e-12


def test_charge_gain_band_beyond_the_sweep_fails():
    frequencies = sweep(1e3, 1e5)
    values = [1 / (2j * math.pi * f * 0.6e-12) for f in frequencies]
    with pytest.raises(noise.NoiseError):
        noise.charge_gain(frequencies, values, band=1e6)


@pytest.fixture
def master_files(tmp_path):
    frequencies = sweep(1e3, 1e9)
    write_complex(tmp_path / "charge.dat", frequencies,
                  [-1 / (2j * math.pi * f * 0.6e-12 * (1 + 1j * f / 20e6)) for f in frequencies])
    wide = sweep(1, 1e10)
    write_spectrum(tmp_path / "hold.dat", wide, [math.sqrt(p) for p in one_pole(wide, 4e-14, 20e6)])
    write_spectrum(tmp_path / "reset.dat", wide, [math.sqrt(p) for p in one_pole(wide, 1e-16, 50e6)])
    return tmp_path


@pytest.mark.parametrize("levels", ["vcol 0.93 col 0.93 mout 1.47", "vcol 0.93 col 0.915 mout 0.93",
                                    "mout 0.93 col 0.93 vcol 0.945"])
def test_master_away_from_vcol_prints_a_failing_figure(master_files, levels):
    (master_files / "levels.dat").write_text(levels + "\n")
    done = run(master_files, "master", "charge.dat", "hold.dat", "reset.dat", "levels.dat")
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["held_uv"] == 1e6
    assert found["level_off_mv"] > 10


@pytest.mark.parametrize("levels", ["", "vcol 0.93 col 0.93", "vcol 0.93 col x mout 0.93", "vcol 0.93 col 0.93 mout"])
def test_master_levels_garbled_or_missing_fail(master_files, levels):
    (master_files / "levels.dat").write_text(levels + "\n")
    done = run(master_files, "master", "charge.dat", "hold.dat", "reset.dat", "levels.dat")
    assert done.returncode != 0
    assert done.stdout == ""


def test_master_without_levels_file_fails(master_files):
    done = run(master_files, "master", "charge.dat", "hold.dat", "reset.dat", "levels.dat")
    assert done.returncode != 0
    assert done.stdout == ""
