import math
import os
import subprocess

import pytest

from measure import model
from measure.column import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, path) for path in ("rtl/sequencer.sv", "model/column.sv", "benches/model_record_tb.sv")]


# printed figures

def test_figures_known():
    text = "x = 1\nsettle_ns       =  1.250000e+02\nsettle_ns = 1.2500000000e+02\npixel_top_mv = -3.5\n"
    assert model.figures(text, ["settle_ns", "pixel_top_mv"]) == {"settle_ns": 125.0, "pixel_top_mv": -3.5}


def test_figures_missing_garbled_or_disagreeing():
    with pytest.raises(MeasureError):
        model.figures("a = 1\n", ["b"])
    with pytest.raises(MeasureError):
        model.figures("a = 1.2.3\n", ["a"])
    with pytest.raises(MeasureError):
        model.figures("a = 1\na = 2\n", ["a"])


# fits

def test_line_known():
    intercept, slope = model.line([0, 50e-9, 250e-9, 350e-9], [1.6 - 2e4 * i for i in (0, 50e-9, 250e-9, 350e-9)])
    assert intercept == pytest.approx(1.6, abs=1e-12)
    assert slope == pytest.approx(-2e4, rel=1e-9)


def test_line_needs_two_points():
    with pytest.raises(MeasureError):
        model.line([1e-7, 1e-7], [1.0, 1.1])


def test_losses_known_in_both_orders():
    loss, lost = 0.004, 1e-10
    points = [(i, 1 - loss - lost / i) for i in (50e-9, 350e-9)]
    for pair in (points, points[::-1]):
        found_loss, found_lost = model.losses(*pair)
        assert found_loss == pytest.approx(loss, rel=1e-9)
        assert found_lost == pytest.approx(lost, rel=1e-9)


def test_losses_need_distinct_currents():
    with pytest.raises(MeasureError):
        model.losses((1e-7, 0.99), (1e-7, 0.99))
    with pytest.raises(MeasureError):
        model.losses((0.0, 0.99), (1e-7, 0.99))


def test_overflow_fit_known_in_both_orders():
    i_spec, v_pinch, u_t = 2.6e-7, 0.40, 0.02586
    points = []
    for i in (450e-9, 1.5e-6):
        root = math.sqrt(i / i_spec)
        points.append((i, v_pinch - 2 * u_t * math.log(math.exp(root) - 1)))
    for pair in (points, points[::-1]):
        found_spec, found_pinch = model.overflow_fit(*pair, u_t)
        assert found_spec == pytest.approx(i_spec, rel=1e-6)
        assert found_pinch == pytest.approx(v_pinch, abs=1e-9)
        assert model.overflow_current(points[0][1], found_spec, found_pinch, u_t) == pytest.approx(450e-9, rel=1e-6)


def test_overflow_fit_refuses_what_no_device_does():
    u_t = 0.02586
    # steeper than weak inversion allows
    with pytest.raises(MeasureError):
        model.overflow_fit((450e-9, 0.35), (1.5e-6, 0.345), u_t)
    # INT rising with current
    with pytest.raises(MeasureError):
        model.overflow_fit((450e-9, 0.30), (1.5e-6, 0.35), u_t)
    with pytest.raises(MeasureError):
        model.overflow_fit((1e-6, 0.30), (1e-6, 0.28), u_t)


def test_detector_charge_known():
    # DET 1 mV under DCOM for 2 us and rising 0.5 mV at the end: the shunt gives 0.2 fC and
    # the 1 pF takes back 0.5 fC
    table = {"time": [0.0, 1e-6, 2e-6, 2.5e-6], "v(det1)": [0.249, 0.249, 0.2495, 0.2495],
             "v(dcom)": [0.25, 0.25, 0.25, 0.25]}
    charge = model.detector_charge(table, 1, 100e-9, 0.0, 2e-6)
    area = -1e-3 * 1e-6 - 0.75e-3 * 1e-6
    assert charge == pytest.approx(200e-15 + area / 10e6 + 1e-12 * 0.5e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        model.detector_charge(table, 2, 100e-9, 0.0, 2e-6)


def test_master_terms_known():
    gain, offset, vcol = 0.98, 3e-3, 0.93
    found = {"int_top_start": 0.42, "int_dim_start": 1.285, "vcol_end": vcol}
    for name, level in (("pixel_top_mv", 0.42), ("pixel_dim_mv", 1.285)):
        final = vcol + gain * (vcol - level) + offset
        found[name] = 1e3 * (final - (2 * vcol - level))
    assert model.master_terms(found) == pytest.approx((gain, offset), abs=1e-12)
    found["int_dim_start"] = 0.5
    with pytest.raises(MeasureError):
        model.master_terms(found)


def test_slave_terms_known():
    gain, offset, vcol = 0.995, -2e-3, 0.93
    found = {"level_low_v": 0.44, "level_high_v": 1.44, "settle_ns": 138.155}
    found["early_low_mv"] = 1e3 * (vcol + gain * (0.44 - vcol) + offset - 0.44)
    found["early_high_mv"] = 1e3 * (vcol + gain * (1.44 - vcol) + offset - 1.44)
    found_gain, found_offset, tau = model.slave_terms(found, vcol)
    assert (found_gain, found_offset) == pytest.approx((gain, offset), abs=1e-12)
    assert tau == pytest.approx(20e-9, rel=1e-4)
    found["settle_ns"] = 1e6
    with pytest.raises(MeasureError):
        model.slave_terms(found, vcol)


# the model's output and the comparison

def test_parameter_file():
    text = model.parameter_file({"CINT": 6.4e-13, "VCOL": 0.93})
    assert text == "`define MODEL_PARAMETERS .CINT(6.400000000e-13), .VCOL(9.300000000e-01)\n"
    with pytest.raises(MeasureError):
        model.parameter_file({"cint": 1.0})
    with pytest.raises(MeasureError):
        model.parameter_file({"CINT": float("nan")})


def model_text(count=16):
    return "".join(f"int_end {k} {100e-9 * (1 + k % 3):e} {1.3 - 0.31 * (k % 3):.9f}\n" for k in range(count))


def test_model_ends_read():
    ends = model.model_ends("noise\n" + model_text())
    assert ends[5] == (300e-9, pytest.approx(0.68))
    with pytest.raises(MeasureError):
        model.model_ends(model_text(15))
    with pytest.raises(MeasureError):
        model.model_ends(model_text() + "int_end 3 1e-7\n")
    with pytest.raises(MeasureError):
        model.model_ends(model_text().replace("0.680000000", "nan"))


def test_error_pct_worst_in_both_orders():
    ends = model.model_ends(model_text())
    near = {100e-9: 1.301, 200e-9: 0.99, 300e-9: 0.65}
    assert model.error_pct(ends, near) == pytest.approx(3.0)
    assert model.error_pct(ends, dict(reversed(list(near.items())))) == pytest.approx(3.0)
    far = {100e-9: 1.25, 200e-9: 0.99, 300e-9: 0.68}
    assert model.error_pct(ends, far) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        model.error_pct(ends, {150e-9: 1.0})


# the model itself: with the overflow device far off, INT is a straight ramp from its release level

def test_model_ramp_known(tmp_path):
    cint, r_reset, dv, loss, lost = 600e-15, 2e4, 2e-3, 0.01, 1e-10
    include = tmp_path / "parameters.svh"
    include.write_text(model.parameter_file({"CINT": cint, "R_RESET": r_reset, "DV_RELEASE": dv, "LOSS": loss,
                                             "I_LOST": lost, "V_PINCH": -5.0}))
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "benches"), f'-DPARAMETER_FILE="{include}"',
                    "-o", str(binary), "-s", "model_record_tb"] + SOURCES, check=True)
    done = subprocess.run(["vvp", "-n", str(binary), "+record=match"], capture_output=True, text=True, check=True)
    ends = model.model_ends(done.stdout)
    for read, (iph, volts) in ends.items():
        expected = 1.6 - r_reset * iph + dv - ((1 - loss) * iph - lost) * 2e-6 / cint
        assert volts == pytest.approx(expected, abs=1e-6), f"read {read}"


def test_master_top_known():
    found = {"vcol_end": 0.93, "int_top_start": 0.0, "pixel_top_mv": -95.0}
    assert model.master_top(found) == pytest.approx(1.765)
