import math

import pytest

from vibra import logic, model


@pytest.fixture(scope="module")
def tt_fit(tmp_path_factory):
    path = tmp_path_factory.mktemp("fit") / "fit_tt.json"
    logic.first_loop_fit("tt").save(path)
    return path


def test_lock_at_2ghz_keeps_the_band_of_the_search(tt_fit, tmp_path):
    rows = logic.sweep(tt_fit, [2.0e9], folder=tmp_path)
    assert len(rows) == 1
    row = rows[0]
    assert row["locked"] and not row["calib_fail"] and not row["harmonic"]
    assert row["band"] == model.search(model.Fit.load(tt_fit), 2.0e9) == 2
    assert 50 < row["lock_ns"] < 250
    assert abs(row["final_error_s"]) < 6e-12


def test_reference_above_the_range_fails_calibration(tt_fit, tmp_path):
    row = logic.sweep(tt_fit, [3.7e9], folder=tmp_path)[0]
    assert row["calib_fail"] and not row["locked"] and row["lock_ns"] is None and row["band"] == 0


def test_garbled_fit_fails(tt_fit, tmp_path):
    garbled = tmp_path / "fit_garbled.json"
    garbled.write_text(tt_fit.read_text()[:-200])
    with pytest.raises(model.ModelError):
        logic.sweep(garbled, [2.0e9], folder=tmp_path / "run")


def test_missing_fit_fails(tmp_path):
    with pytest.raises(model.ModelError):
        logic.sweep(tmp_path / "fit_none.json", [2.0e9], folder=tmp_path / "run")


def test_trim_table_known_answer(tmp_path):
    path = tmp_path / "trim.svh"
    path.write_text("// generated\nlocalparam logic [3:0] TRIM_RESET [0:7] = "
                    "'{4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd15};\n")
    assert logic.trim_reset(path) == [3, 4, 5, 6, 7, 8, 9, 15]


@pytest.mark.parametrize("table", ["'{4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9}",
                                   "'{4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd16}",
                                   "'{4'd3, 4'd4, 4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'hf}"])
def test_garbled_trim_table_fails(tmp_path, table):
    path = tmp_path / "trim.svh"
    path.write_text(f"localparam logic [3:0] TRIM_RESET [0:7] = {table};\n")
    with pytest.raises(logic.LogicError):
        logic.trim_reset(path)


def test_first_loop_fit_gives_the_measured_gain():
    fit = logic.first_loop_fit("ss_hot")
    vctrl = fit.lock_vctrl(500e-12, 0)
    assert fit.gain(vctrl, 0) == pytest.approx(1.08e-9, rel=0.02)
    assert fit.line_delay(fit.window_top, 0) == pytest.approx(438.6e-12, rel=1e-3)
    assert math.isinf(fit.line_delay(0.2, 0))
