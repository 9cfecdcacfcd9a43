import math
from pathlib import Path

import numpy as np
import pytest

from vibra.measure import (
    MeasureError, average, band_ranges, crossings, decode_word, error_track, is_locked,
    mean_error, read_table, slope_at, static_error, value_at,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def test_crossings_triangle():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    v = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert np.allclose(crossings(t, v, 0.5, "rise"), [0.25, 2.25], rtol=0, atol=1e-15)
    assert np.allclose(crossings(t, v, 0.5, "fall"), [1.75, 3.75], rtol=0, atol=1e-15)

    with pytest.raises(MeasureError, match="edge"):
        crossings(t, v, 0.5, "both")
    with pytest.raises(MeasureError, match="length"):
        crossings(t, v[:-1], 0.5)


def test_read_table_ngspice_file():
    table = read_table(CASES / "measure_good.txt")
    assert list(table) == ["time", "v(ck000)", "v(ck360)"]
    assert len(table["time"]) == 156

    t = table["time"]
    ref = crossings(t, table["v(ck000)"], 0.35)
    fb = crossings(t, table["v(ck360)"], 0.35)
    assert np.allclose(ref, [15 * PS, 515 * PS], rtol=0, atol=1e-16)
    assert np.allclose(crossings(t, table["v(ck000)"], 0.35, "fall"), [265 * PS, 765 * PS], rtol=0, atol=1e-16)
    _, errors = error_track(ref, fb, 500 * PS)
    assert np.allclose(errors, [3 * PS], rtol=0, atol=1e-16)

    assert list(read_table(CASES / "measure_good.txt", ["v(ck360)"])) == ["v(ck360)"]
    with pytest.raises(MeasureError, match="v\\(ck180\\)"):
        read_table(CASES / "measure_good.txt", ["time", "v(ck180)"])


@pytest.mark.parametrize("name", ["measure_missing.txt", "measure_garbled.txt", "measure_truncated.txt"])
def test_read_table_bad_case_files(name):
    with pytest.raises(MeasureError, match=name):
        read_table(CASES / name)


@pytest.mark.parametrize("text, reason", [
    ("", "empty"),
    ("0 0.7\n1e-12 0.7\n", "no header"),
    ("time v(a)\n0 nan\n1e-12 0\n", "nan"),
    ("time v(a)\n0 inf\n1e-12 0\n", "nan or inf"),
    ("time v(a)\n0 0\n", "need at least 2"),
    ("time v(a)\n0 0\n2e-12 0\n2e-12 0\n", "line 4: time not strictly increasing"),
    ("time v(a) time v(b)\n0 0 0 0\n1e-12 0 1e-12 0\n", "repeated"),
    ("time v(a)\n0 0\n\n1e-12 0\n", "line 3: 0 fields"),
])
def test_read_table_bad_content(tmp_path, text, reason):
    path = tmp_path / "measure_bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=reason):
        read_table(path)


def test_error_track_known_answer():
    ref = np.arange(40) * 500 * PS
    fb = ref + 503 * PS

    times, errors = error_track(ref, fb, 500 * PS)
    assert len(times) == 40
    assert np.allclose(errors, 3 * PS, rtol=0, atol=1e-15)
    assert abs(mean_error(errors) - 3 * PS) < 1e-15
    assert abs(static_error(errors) - 3 * PS) < 1e-15

    # the last two swapped edges have no partner within half a period
    times, errors = error_track(fb, ref, 500 * PS)
    assert len(times) == 38
    assert abs(mean_error(errors) + 3 * PS) < 1e-15
    assert abs(static_error(errors) - 3 * PS) < 1e-15


def test_static_error_late_and_early():
    ref = np.arange(40) * 500 * PS
    _, late = error_track(ref, ref + 504 * PS, 500 * PS)
    _, early = error_track(ref, ref + 496 * PS, 500 * PS)
    assert abs(static_error(late) - 4 * PS) < 1e-15
    assert abs(static_error(early) - 4 * PS) < 1e-15
    assert abs(mean_error(late) - 4 * PS) < 1e-15
    assert abs(mean_error(early) + 4 * PS) < 1e-15

    with pytest.raises(MeasureError, match="32"):
        static_error(late[:31])


def test_is_locked():
    ripple = np.resize([0.3 * PS, -0.3 * PS], 40)
    settled = 2 * PS + ripple
    assert is_locked(settled, "00001111")
    assert not is_locked(settled, "00011110")
    assert not is_locked(settled, "00110011")
    assert not is_locked(3 * PS + 2 * PS * np.exp(-np.arange(32) / 8), "00001111")
    assert is_locked(5 * PS + ripple, "00001111")
    assert not is_locked(7 * PS + ripple, "00001111")
    assert not is_locked(-7 * PS + ripple, "00001111")

    for word in ["0000111", "0000111x", 15]:
        with pytest.raises(MeasureError, match="word"):
            is_locked(settled, word)
    with pytest.raises(MeasureError, match="32"):
        is_locked(settled[:20], "00001111")


def test_decode_word_order():
    vdd = 0.7
    assert decode_word([0.7] + [0.0] * 7, vdd) == "10000000"
    assert decode_word([0.0] * 7 + [0.7], vdd) == "00000001"
    assert decode_word([0.34, 0.36, 0, 0, 0.7, 0.7, 0.7, 0.7], vdd) == "01001111"

    for levels in ([0.0] * 7, [0.0] * 7 + [0.8], [0.0] * 7 + [-0.08], [0.0] * 7 + [math.nan]):
        with pytest.raises(MeasureError):
            decode_word(levels, vdd)


def test_value_at_and_slope_at():
    x = np.linspace(0.2, 0.8, 7)
    assert value_at(x, 3 * x, 0.45) == pytest.approx(1.35, rel=1e-12)
    assert slope_at(x, x**2, 0.45) == pytest.approx(0.9, rel=1e-12)
    assert slope_at(x, 300 * PS * (1.5 - x), 0.45) == pytest.approx(-300 * PS, rel=1e-12)

    with pytest.raises(MeasureError, match="outside"):
        value_at(x, x, 0.9)
    with pytest.raises(MeasureError, match="outside"):
        slope_at(x, x, 0.1)


def test_average():
    t = np.linspace(0, 10, 11)
    assert average(t, np.full(11, 0.3), 0, 10) == pytest.approx(0.3, rel=1e-12)
    assert average(t, t, 2.5, 7.5) == pytest.approx(5.0, rel=1e-12)
    assert average(t, t, 0.25, 0.75) == pytest.approx(0.5, rel=1e-12)

    with pytest.raises(MeasureError, match="empty"):
        average(t, t, 5, 5)
    with pytest.raises(MeasureError, match="outside"):
        average(t, t, -1, 5)


def _family(scales):
    vctrl = np.linspace(0.2, 0.8, 7)
    return vctrl, np.array([[a * PS * (1.5 - v) for v in vctrl] for a in scales])


def test_band_ranges_known_answer():
    # window ends fall between sweep points, delays linear in vctrl
    result = band_ranges(*_family([300, 340, 380]), 0.25, 0.75)
    assert result["fref_low"] == pytest.approx(1 / (1.25 * 380 * PS), rel=1e-12)
    assert result["fref_high"] == pytest.approx(1 / (0.75 * 300 * PS), rel=1e-12)
    assert result["bands"][1] == pytest.approx((1 / (1.25 * 340 * PS), 1 / (0.75 * 340 * PS)), rel=1e-12)
    assert result["overlap_pct"] == pytest.approx(80.0, rel=1e-9)
    assert result["covered"]


def test_band_ranges_least_overlap_both_orders():
    # scale ratio r gives an overlap of 100 * (2.5 - 1.5 r) percent
    worst_first = band_ranges(*_family([300, 360, 380]), 0.25, 0.75)
    worst_last = band_ranges(*_family([380, 360, 300]), 0.25, 0.75)
    assert worst_first["overlap_pct"] == pytest.approx(70.0, rel=1e-9)
    assert worst_last["overlap_pct"] == pytest.approx(70.0, rel=1e-9)


def test_band_ranges_gap_and_single_band():
    gap = band_ranges(*_family([300, 600]), 0.25, 0.75)
    assert gap["overlap_pct"] == pytest.approx(-50.0, rel=1e-9)
    assert not gap["covered"]

    single = band_ranges(*_family([300]), 0.25, 0.75)
    assert math.isnan(single["overlap_pct"])
    assert single["covered"]


def test_band_ranges_bad_inputs():
    vctrl, delays = _family([300, 340])
    with pytest.raises(MeasureError, match="outside"):
        band_ranges(vctrl, delays, 0.1, 0.75)
    with pytest.raises(MeasureError, match="positive"):
        band_ranges(vctrl, -delays, 0.25, 0.75)
    with pytest.raises(MeasureError, match="positive"):
        band_ranges(vctrl, np.where(delays > 200 * PS, math.nan, delays), 0.25, 0.75)
    with pytest.raises(MeasureError, match="1 band"):
        band_ranges(vctrl, np.empty((0, 7)), 0.25, 0.75)
