from pathlib import Path

import numpy as np
import pytest

from vibra import measure, pump

CASES = Path(__file__).parent / "cases"
PERIOD = pump.PERIOD


def pulse_train(t, starts, width, level=0.7, edge=5e-12):
    wave = np.zeros_like(t)
    for start in starts:
        wave = np.maximum(wave, np.clip(np.minimum((t - start) / edge, (start + width - t) / edge + 1), 0, 1))
    return level * wave


def current_pulses(t, edges, width, amplitude):
    """A net current of amplitude for width after each edge, zero elsewhere."""
    current = np.zeros_like(t)
    for edge in edges:
        current[(t >= edge) & (t < edge + width)] = amplitude
    return current


# charge and offset

def test_charge_to_offset_known_answer():
    t = np.arange(0, 3e-9, 0.5e-12)
    edges = 0.5e-9 + PERIOD * np.arange(4)
    current = current_pulses(t, edges, 20e-12, 10e-6)
    charges = pump.cycle_charges(t, current, edges[:3])
    assert np.allclose(charges, 0.2e-15, rtol=0.02)
    assert pump.offset(charges.mean(), 100e-6) == pytest.approx(-2e-12, rel=0.02)


def test_swapped_up_and_dn_flip_the_sign():
    t = np.arange(0, 3e-9, 0.5e-12)
    edges = 0.5e-9 + PERIOD * np.arange(4)
    up_heavy = pump.cycle_charges(t, current_pulses(t, edges, 20e-12, 10e-6), edges[:3]).mean()
    dn_heavy = pump.cycle_charges(t, current_pulses(t, edges, 20e-12, -10e-6), edges[:3]).mean()
    assert pump.offset(up_heavy, 100e-6) < 0 < pump.offset(dn_heavy, 100e-6)
    assert pump.offset(up_heavy, 100e-6) == pytest.approx(-pump.offset(dn_heavy, 100e-6))


def test_cycle_outside_the_run_is_left_out():
    t = np.arange(0, 1e-9, 1e-12)
    charges = pump.cycle_charges(t, np.ones_like(t) * 1e-6, [0.3e-9, 0.9e-9])
    assert len(charges) == 1 and charges[0] == pytest.approx(0.5e-15, rel=1e-6)


def test_offset_needs_a_positive_current():
    with pytest.raises(measure.MeasureError):
        pump.offset(1e-16, 0.0)


# pulses

def test_overlap_and_widths_known_answer():
    t = np.arange(0, 3e-9, 0.25e-12)
    starts = 0.5e-9 + PERIOD * np.arange(4)
    up = pulse_train(t, starts, 30e-12)
    dn = pulse_train(t, starts + 4e-12, 22e-12)
    rows = pump.pulses(t, up, dn, 0.35, 0.4e-9)
    assert len(rows) == 4
    assert np.allclose(rows[:, 0], 22e-12, atol=0.3e-12)
    assert np.allclose(rows[:, 1] - rows[:, 2], 8e-12, atol=0.3e-12)


def test_missing_dn_pulse_is_a_dead_zone():
    t = np.arange(0, 2e-9, 0.25e-12)
    starts = 0.5e-9 + PERIOD * np.arange(3)
    up = pulse_train(t, starts, 30e-12)
    dn = pulse_train(t, starts[:2], 30e-12)
    with pytest.raises(measure.MeasureError, match="dead zone"):
        pump.pulses(t, up, dn, 0.35, 0.4e-9)


# worst of

@pytest.mark.parametrize("values", [[1e-12, -3e-12, 2e-12], [2e-12, -3e-12, 1e-12], [-3e-12, 2e-12, 1e-12]])
def test_worst_keeps_the_largest_magnitude_in_any_order(values):
    assert pump.worst(values) == pytest.approx(-3e-12)


def test_worst_picks_the_positive_one_when_it_is_larger():
    assert pump.worst([-1e-12, 4e-12]) == pytest.approx(4e-12)
    assert pump.worst([4e-12, -1e-12]) == pytest.approx(4e-12)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        pump.worst([])


# held-switch tables

def tables(*names):
    return [measure.read_table(CASES / name, ["v-sweep", "i(vctrl)"]) for name in names]


def test_held_currents_known_answer():
    vctrl, down, leak = pump.dc_currents(*tables("pump_down.txt", "pump_off.txt"))
    assert np.allclose(vctrl, [0.30, 0.35, 0.40, 0.45])
    assert np.allclose(down, 100e-6)
    assert np.allclose(leak, 5e-9)


def test_swapped_sweeps_fail():
    with pytest.raises(measure.MeasureError):
        pump.dc_currents(*tables("pump_off.txt", "pump_down.txt"))


def test_both_on_points_and_spread_known_answer():
    points, net = pump.both_on((CASES / "pump_held.log").read_text())
    assert np.allclose(points, [0.30, 0.40, 0.50]) and np.allclose(net, [2e-6, 1e-6, -1e-6])
    vctrl, down, leak = pump.dc_currents(*tables("pump_down.txt", "pump_off.txt"))
    held = pump.Held(0.483, vctrl, down, leak, points, net)
    assert held.spread(0.35) == pytest.approx(0.015)
    assert held.spread(0.45) == pytest.approx(0.0)


def test_garbled_or_missing_both_on_lines_fail():
    with pytest.raises(measure.MeasureError):
        pump.both_on((CASES / "pump_held_garbled.log").read_text())
    with pytest.raises(measure.MeasureError):
        pump.both_on("v(vt) = 0.48\nDONE\n")


def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "pump_garbled.txt", ["v-sweep", "i(vctrl)"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "pump_down.txt", ["v-sweep", "i(vctrl)"])


def test_window_ends_at_the_preset_voltage():
    assert pump.window(0.49) == [0.30, 0.35, 0.40, 0.45, 0.49]
    assert pump.window(0.465)[-1] == 0.465
    with pytest.raises(measure.MeasureError):
        pump.window(0.25)


# start control

def test_pulse_on_the_hidden_edge_fails():
    t = np.arange(0, 2e-9, 0.25e-12)
    starts = 0.3e-9 + PERIOD * np.arange(3)
    up = pulse_train(t, starts, 25e-12)
    dn = pulse_train(t, starts[1:], 25e-12)
    with pytest.raises(measure.MeasureError, match="edge that sets ready"):
        pump.hidden(t, up, dn, 0.35, 0.29e-9, 0.8e-9)
    with pytest.raises(measure.MeasureError, match="while ready is low"):
        pump.hidden(t, up, dn, 0.35, 0.35e-9, 0.8e-9)
    pump.hidden(t, pulse_train(t, starts[1:], 25e-12), dn, 0.35, 0.29e-9, 0.8e-9)
