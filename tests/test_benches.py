import math

import numpy as np
import pytest

from vibra import delay_line, measure

HOLD = delay_line.HOLD


def edges(delays, period=1e-9, offset=50e-12, steps=None):
    """ck000 and ck360 rising edges for a line whose delay is delays[k] during held step k (step 0 held twice)."""
    count = len(delays) + 1
    starts = offset + period * np.arange(int(count * HOLD / period))
    held = [delays[0]] + list(delays)
    ends = np.array([start + held[min(int(start // HOLD), count - 1)] for start in starts])
    return starts, ends


def test_step_delays_known_answer():
    truth = [300e-12, 320e-12, 350e-12, 400e-12]
    found = delay_line.step_delays(*edges(truth), len(truth))
    assert np.allclose(found, truth, atol=1e-15)


def test_step_delays_lost_pulse_ends_the_list():
    truth = [300e-12, 320e-12, 350e-12, 400e-12]
    starts, ends = edges(truth)
    launch = starts[starts >= 3 * HOLD + delay_line.SETTLE][0]
    ends = ends[np.abs(ends - launch - truth[2]) > 1e-12]
    found = delay_line.step_delays(starts, ends, len(truth))
    assert np.allclose(found[:2], truth[:2], atol=1e-15)
    assert np.all(np.isinf(found[2:]))


def test_step_delays_no_arrival_is_inf():
    found = delay_line.step_delays(*edges([300e-12, 2.4e-9]), 2)
    assert found[0] == pytest.approx(300e-12) and math.isinf(found[1])


def curves(order):
    vctrl = np.linspace(0.30, 0.55, 6)
    rows = [(280e-12 + 40e-12 * band) * (0.55 - 0.20) / (vctrl - 0.20) for band in range(8)]
    return vctrl, np.array(rows)[order]


def test_lock_point_known_answer():
    vctrl, delays = curves(list(range(8)))
    band, lock, kd = delay_line.lock_point(vctrl, delays, 500e-12, 0.55)
    assert band == 4
    expected = 0.20 + (440e-12 * 0.35) / 500e-12
    assert lock == pytest.approx(expected, abs=5e-3)
    assert kd == pytest.approx(500e-12 / (expected - 0.20), rel=0.15)


def test_lock_point_takes_the_highest_band_that_passes_in_either_order():
    vctrl, delays = curves([7, 6, 5, 4, 3, 2, 1, 0])
    band, lock, _ = delay_line.lock_point(vctrl, delays, 500e-12, 0.55)
    assert band == 7
    assert lock == pytest.approx(0.20 + 280e-12 * 0.35 / 500e-12, abs=5e-3)


def test_lock_point_fails_when_no_band_is_short_enough():
    vctrl, delays = curves(list(range(8)))
    with pytest.raises(measure.MeasureError):
        delay_line.lock_point(vctrl, delays * 3, 500e-12, 0.55)


def test_report_reads_figures_and_skips_other_lines(tmp_path):
    from vibra import report
    log = tmp_path / "spec" / "loop" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("locked = 1\nstatic_error_ps = 4.25\nloop: word 00001111\nloop_cpu_s = 1.2e3\n")
    found = report.figures(tmp_path)
    assert found["loop", "tt"] == {"locked": 1.0, "static_error_ps": 4.25, "loop_cpu_s": 1200.0}


def test_report_fails_without_logs(tmp_path):
    from vibra import report
    with pytest.raises(SystemExit):
        report.figures(tmp_path)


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
