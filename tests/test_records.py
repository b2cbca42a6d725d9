import pytest

from measure import records
from measure.column import MeasureError


def line_text(frame, k, valid, test, current, bus, int_end=1.0):
    return f"read {frame} {k} {int(valid)} {int(test)} {current:e} {bus:.6f} {int_end:.6f}\n"


def curve(top=0.35e-6, bow=0.0):
    """A bus 0.26 V + 3.3 mV/nA, flat from top, with a bow at 200 nA."""
    text = ""
    for n in range(91):
        current = n * 5e-9
        bus = 0.26 + 3.3e6 * min(current, top) + (bow if n == 40 else 0.0)
        text += line_text(1 + n // 16, n % 16, True, False, current, bus)
    return records.read_reads(line_text(0, 0, False, False, 0.0, 0.0) + text)


def test_transfer_known():
    found = records.transfer(curve())
    assert found["slope_v_per_na"] == pytest.approx(3.3e-3, rel=1e-6)
    assert found["dark_v"] == pytest.approx(0.26, abs=1e-6)
    assert found["nonlinearity_pct"] == pytest.approx(0.0, abs=1e-4)
    # 5 nA past the top the bus is 16.5 mV under the line, the first point over 10 mV
    assert found["clamp_onset_na"] == pytest.approx(355)
    assert found["top_v"] == pytest.approx(0.26 + 3.3e6 * 0.35e-6, abs=1e-6)


def test_transfer_sees_a_bow_and_no_clamp():
    found = records.transfer(curve(top=1.0, bow=0.004))
    assert found["clamp_onset_na"] is None
    assert 0.25 < found["nonlinearity_pct"] < 0.4


def test_transfer_needs_points_in_range():
    reads = records.read_reads(line_text(1, 0, True, False, 50e-9, 0.4) + line_text(1, 1, True, False, 400e-9, 1.5))
    with pytest.raises(MeasureError):
        records.transfer(reads)


def test_read_reads_garbled_or_empty():
    with pytest.raises(MeasureError):
        records.read_reads("nothing here\n")
    with pytest.raises(MeasureError):
        records.read_reads("read 1 2 1 0 1e-7 0.5\n")
    with pytest.raises(MeasureError):
        records.read_reads("read 1 2 x 0 1e-7 0.5 1.0\n")
    with pytest.raises(MeasureError):
        records.read_reads("read 1 2 1 0 1e-7 abc 1.0\n")


def frames_text():
    # frames 0 to 5: reset void, normal, normal, test void 40 mV low, test, test
    text = ""
    for frame, valid, test, shift in ((0, False, False, 0.0), (1, True, False, 0.0), (2, True, False, 0.0),
                                      (3, False, True, -0.040), (4, True, True, 0.0), (5, True, True, 0.0)):
        for k in range(16):
            level = (0.9 if test else 0.3 + 0.05 * k) + shift
            text += line_text(frame, k, valid, test, 2e-7, level)
    return text


def test_frames_and_events_known():
    rows = records.frames(records.read_reads(frames_text()))
    assert [r[0] for r in rows] == [0, 1, 2, 3, 4, 5]
    assert rows[3][1:3] == (False, True)
    assert rows[3][3] == pytest.approx(40.0)
    assert max(r[3] for r in rows if r[1]) == pytest.approx(0.0)
    picked = records.events(rows)
    assert [(frame, name) for frame, name, _ in picked] == [(0, "reset"), (3, "test on")]
    assert picked[1][2][0] == (3, False, pytest.approx(40.0))


def test_frames_need_a_valid_frame_in_each_mode():
    text = "".join(line_text(0, k, False, True, 2e-7, 0.9) for k in range(16))
    with pytest.raises(MeasureError):
        records.frames(records.read_reads(text))


def test_main_fails_without_parameters(tmp_path):
    assert records.main([str(tmp_path), str(tmp_path / "out")]) == 1
