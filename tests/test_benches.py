import math

import numpy as np
import pytest

from vibra import delay_line, measure, spice

HOLD = delay_line.HOLD
PERIOD = delay_line.PERIOD


def edges(cells, offset=50e-12):
    """ck0, ck1 and ck2 rising edges for a cell delay of cells[k] during held step k (step 0 held twice)."""
    count = len(cells) + 1
    held = [cells[0]] + list(cells)
    ck0 = offset + PERIOD * np.arange(int(count * HOLD / PERIOD))
    delay = np.array([held[min(int(start // HOLD), count - 1)] for start in ck0])
    return ck0, ck0 + delay, ck0 + 2 * delay


def test_step_delays_known_answer():
    truth = [30e-12, 45e-12, 70e-12, 120e-12]
    found = delay_line.step_delays(*edges(truth), len(truth))
    assert np.allclose(found, truth, atol=1e-15)


def test_step_delays_lost_pulse_fails_that_step_only():
    truth = [30e-12, 45e-12, 70e-12]
    ck0, ck1, ck2 = edges(truth)
    lost = (ck0 >= 2 * HOLD + delay_line.SETTLE) & (ck0 < 3 * HOLD - PERIOD)
    ck2 = ck2[~lost]
    found = delay_line.step_delays(ck0, ck1, ck2, len(truth))
    assert np.isclose(found[0], truth[0]) and math.isinf(found[1]) and np.isclose(found[2], truth[2])


def test_step_delays_extra_edge_fails_that_step():
    truth = [30e-12, 45e-12, 70e-12]
    ck0, ck1, ck2 = edges(truth)
    launch = ck0[ck0 >= 2 * HOLD + delay_line.SETTLE][0]
    ck2 = np.sort(np.append(ck2, launch + 2 * truth[1] + 100e-12))
    found = delay_line.step_delays(ck0, ck1, ck2, len(truth))
    assert np.isclose(found[0], truth[0]) and math.isinf(found[1]) and np.isclose(found[2], truth[2])


def test_step_delays_cell_longer_than_a_period_passes_no_clock():
    found = delay_line.step_delays(*edges([40e-12, 1.2 * PERIOD]), 2)
    assert found[0] == pytest.approx(40e-12, rel=1e-6, abs=1e-18) and math.isinf(found[1])


def test_bottom_is_the_last_passing_point_above_the_first_failure():
    grid = np.array([0.36, 0.34, 0.32, 0.30])
    assert delay_line.bottom(grid, [1e-9, 1.1e-9, math.inf, math.inf]) == pytest.approx(0.34, rel=1e-6, abs=1e-18)
    with pytest.raises(measure.MeasureError):
        delay_line.bottom(grid, [1e-9] * 4)
    with pytest.raises(measure.MeasureError):
        delay_line.bottom(grid, [math.inf] * 4)


def test_bottom_of_a_line_that_passes_below_the_window_is_the_foot_of_the_grid():
    grid = np.array([0.20, 0.16, 0.12, 0.10])
    assert delay_line.bottom(grid, [1e-9] * 4) == pytest.approx(0.10, rel=1e-6, abs=1e-18)
    with pytest.raises(measure.MeasureError, match="below the search"):
        delay_line.bottom(grid, [1e-9] * 4, window_bottom=0.08)


def bands(step=1.12, stretch=1.5):
    top = 300e-12 * step ** np.arange(8)
    return top, top * stretch


def test_band_limits_known_answer():
    top, floor = bands()
    limits = delay_line.band_limits(top, floor)
    assert limits["fref_high"] == pytest.approx(1 / 306e-12, rel=1e-6, abs=1e-18)
    assert limits["fref_low"] == pytest.approx(1 / floor[-1], rel=1e-6, abs=1e-18)
    assert limits["step_max"] == pytest.approx(1.12, rel=1e-6, abs=1e-18)
    assert limits["stretch_pct"] == pytest.approx(100 * (1.5 / 1.12 - 1), rel=1e-6, abs=1e-18)
    high = [1 / (t + 6e-12) for t in top]
    low = [1 / f for f in floor]
    expected = min(100 * (high[b + 1] - low[b]) / min(high[b] - low[b], high[b + 1] - low[b + 1]) for b in range(7))
    assert limits["overlap_pct"] == pytest.approx(expected, rel=1e-6, abs=1e-18)


def test_band_limits_gap_stops_the_range_and_overlap_goes_negative():
    top, floor = bands()
    floor[3] = top[4] * 0.98
    limits = delay_line.band_limits(top, floor)
    assert limits["overlap_pct"] < 0
    assert limits["fref_low"] == pytest.approx(1 / floor[3], rel=1e-6, abs=1e-18)


def test_band_limits_worst_overlap_in_either_order():
    top, floor = bands()
    narrow, wide = floor.copy(), floor.copy()
    narrow[1] = top[2] * 1.05
    wide[5] = top[6] * 1.05
    first = delay_line.band_limits(top, narrow)["overlap_pct"]
    last = delay_line.band_limits(top, wide)["overlap_pct"]
    assert first < 50 and last < 50
    both = floor.copy()
    both[1], both[5] = narrow[1], top[6] * 1.20
    assert delay_line.band_limits(top, both)["overlap_pct"] == pytest.approx(first, rel=1e-6, abs=1e-18)
    both[1], both[5] = top[2] * 1.20, wide[5]
    assert delay_line.band_limits(top, both)["overlap_pct"] == pytest.approx(last, rel=1e-6, abs=1e-18)


def test_band_limits_refuses_bands_out_of_order_or_missing():
    top, floor = bands()
    with pytest.raises(measure.MeasureError):
        delay_line.band_limits(top[::-1], floor[::-1])
    with pytest.raises(measure.MeasureError):
        delay_line.band_limits(top, floor[:-1])
    floor[2] = math.inf
    with pytest.raises(measure.MeasureError):
        delay_line.band_limits(top, floor)


def test_search_keeps_the_slowest_band_under_the_period_less_the_skew():
    top, _ = bands()
    assert delay_line.search(top, top[3] + 6.5e-12) == 3
    assert delay_line.search(top, top[3] + 5.5e-12) == 2
    assert delay_line.search(top[::-1], top[3] + 6.5e-12) == 7
    with pytest.raises(measure.MeasureError):
        delay_line.search(top, top[0])


def test_lock_point_known_answer():
    vctrl = np.array([0.30, 0.36, 0.42, 0.48])
    delays = 1 / (1e10 * (vctrl - 0.10))
    lock, kd = delay_line.lock_point(vctrl, delays, 400e-12)
    assert lock == pytest.approx(0.35, abs=1e-6)
    assert kd == pytest.approx(400e-12 / 0.25, rel=1e-6, abs=0)


def test_lock_point_either_order_and_outside_fails():
    vctrl = np.array([0.48, 0.42, 0.36, 0.30])
    delays = 1 / (1e10 * (vctrl - 0.10))
    lock, _ = delay_line.lock_point(vctrl, delays, 1 / (1e10 * 0.3))
    assert lock == pytest.approx(0.40, abs=1e-6)
    with pytest.raises(measure.MeasureError):
        delay_line.lock_point(vctrl, delays, 600e-12)
    with pytest.raises(measure.MeasureError):
        delay_line.lock_point(vctrl, delays[::-1], 1 / (1e10 * 0.3))


def test_device_count_counts_through_subcircuits(tmp_path):
    from vibra import spice
    (tmp_path / "cells.sp").write_text(".subckt pair a b\nNn1 a b 0 0 nmos_lvt nfin=1\nNp1 a b 0 0 pmos_lvt nfin=1\n"
                                       "Cw_a a 0 1f\n.ends pair\n.subckt quad a b\nx1 a b pair\nx2 a b pair\n.ends quad\n")
    deck = tmp_path / "deck.sp"
    deck.write_text(f"title\n.include {tmp_path / 'cells.sp'}\nv1 a 0 1\nx1 a b quad\nx2 a b pair\n.end\n")
    assert spice.device_count(deck) == 6


def test_device_count_refuses_a_behavioural_block(tmp_path):
    from vibra import spice
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.subckt pump a\nBpump 0 a I=1u\n.ends pump\nx1 a pump\n.end\n")
    with pytest.raises(spice.SimulationError, match="not a transistor-level"):
        spice.device_count(deck)


def test_run_fails_a_deck_that_ignores_the_wire_setting(monkeypatch):
    from vibra import spice
    monkeypatch.setenv("SIGNOFF_WIRE", "3e-16")
    spice.check_wire("x\nwire_used = 3E-16\nDONE\n", "deck")
    for log in ("wire_used = 1.5E-16\n", "DONE\n", "wire_used = 3E-16\nwire_used = 1.5e-16\n", "wire_used = 3e-1x\n"):
        with pytest.raises(spice.SimulationError):
            spice.check_wire(log, "deck")
    monkeypatch.setenv("SIGNOFF_WIRE", "1.5e-16")
    with pytest.raises(spice.SimulationError, match="simulated wire = 3e-16"):
        spice.check_wire("wire_used = 3E-16\n", "deck")


def test_every_deck_reports_the_wire_it_simulates():
    from vibra import spice
    for deck in sorted((spice.ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        assert ".csparam wire_used={wire}" in text, deck.name
        assert text.index('echo "wire_used = $&wire_used"') < text.index("echo DONE"), deck.name


def test_study_reads_the_one_run_of_a_case(tmp_path):
    from vibra import study
    folder = tmp_path / "spec" / "pump" / "ff_cold_temp_125.0_vdd_0.665"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("pump: note\noffset_ps = 1.5\nwidth_skew_ps = -0.25\ncpu_s = 300\n")
    figures = study.read_run(tmp_path, "ff_cold", "pump")
    assert figures == {"offset_ps": 1.5, "width_skew_ps": -0.25, "cpu_s": 300.0}
    with pytest.raises(study.StudyError, match="0 command logs"):
        study.read_run(tmp_path, "tt", "pump")
    (folder / "command.log").write_text("offset_ps = 1.5x\n")
    with pytest.raises(study.StudyError, match="unparsed"):
        study.read_run(tmp_path, "ff_cold", "pump")


def test_a_singular_matrix_that_source_stepping_recovers_from_is_no_failure():
    warning = "Warning: singular matrix:  check nodes xbias.ref and vsupply#branch"
    recovered = f"{warning}\n\nNote: Starting source stepping\nNote: Source stepping completed\nDONE\n"
    assert spice.failures(recovered) == []
    failed = recovered.replace("Source stepping completed", "Source stepping failed")
    assert spice.failures(failed) == [warning]
    unfinished = f"{warning}\nNote: Starting source stepping\n"
    assert spice.failures(unfinished) == [warning]


def test_a_singular_matrix_that_gmin_stepping_recovers_from_is_no_failure():
    recovered = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node n.x.xhalf.nn_o#t\n\n"
                 "Note: Dynamic gmin stepping completed\nDONE\n")
    assert spice.failures(recovered) == []
    failed = recovered.replace("Dynamic gmin stepping completed", "Dynamic gmin stepping failed")
    assert spice.failures(failed) == ["Warning: singular matrix:  check node n.x.xhalf.nn_o#t"]
    unfinished = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
    assert spice.failures(unfinished) == ["Warning: singular matrix:  check node a"]
    in_transient = "Warning: singular matrix:  check node a\nDONE\n"
    assert len(spice.failures(in_transient)) == 1
    after = recovered + "Error: Transient op failed, timestep too small\n"
    assert spice.failures(after) == ["Error: Transient op failed, timestep too small"]
    cause = ("Warning: singular matrix:  check nodes n.x1.a#t and x2.b\n\nNote: Starting dynamic gmin stepping\n"
             "Note: Dynamic gmin stepping completed\nDONE\n")
    assert spice.failures(cause) == []
    alone = "Warning: singular matrix:  check nodes n.x1.a#t and x2.b\nNote: Transient op started\nDONE\n"
    assert spice.failures(alone) == ["Warning: singular matrix:  check nodes n.x1.a#t and x2.b"]
