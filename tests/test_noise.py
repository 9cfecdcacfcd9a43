import math
from types import SimpleNamespace

import numpy as np
import pytest

from vibra import measure, noise

FREF = 2e9
PERIOD = 1 / FREF


# integration

def test_white_through_first_order_high_pass_known_answer():
    corner, level, bottom, top = 30e6, 4e-34, 10e3, 1e9
    f = noise.grid(bottom, top)
    density = level * (f / corner) ** 2 / (1 + (f / corner) ** 2)
    expected = level * (top - bottom - corner * (math.atan(top / corner) - math.atan(bottom / corner)))
    assert noise.integrate(f, density, bottom, top) == pytest.approx(math.sqrt(expected), rel=1e-4)


def test_flicker_integrates_to_a_logarithm():
    flicker, bottom, top = 3e-30, 10e3, 1e9
    f = noise.grid(bottom, top)
    assert noise.integrate(f, flicker / f, bottom, top) == pytest.approx(math.sqrt(flicker * math.log(top / bottom)),
                                                                         rel=1e-6)


def test_integration_refuses_a_short_density():
    f = noise.grid(1e5, 1e9)
    with pytest.raises(measure.MeasureError, match="covers"):
        noise.integrate(f, np.ones_like(f), 10e3, 1e9)


def test_integration_refuses_a_negative_density():
    f = noise.grid(10e3, 1e9)
    with pytest.raises(measure.MeasureError, match="not negative"):
        noise.integrate(f, -np.ones_like(f))


# loop shaping against sums of the per-cycle impulse responses

@pytest.mark.parametrize("a", [0.05, 0.13, 0.4])
def test_high_pass_of_white_line_noise_matches_the_time_domain(a):
    # a white per-cycle delay of variance s2 leaves an error of variance s2 * 2 / (2 - a) through 1 - H
    variance = (0.3e-12) ** 2
    f = noise.grid(1.0, FREF / 2, per_decade=2000)
    line, _, _ = noise.transfers(f, a, FREF)
    density = np.abs(line) ** 2 * 2 * variance * PERIOD
    assert noise.integrate(f, density, 1.0, FREF / 2) ** 2 == pytest.approx(variance * 2 / (2 - a), rel=1e-3)


@pytest.mark.parametrize("a", [0.05, 0.13, 0.4])
def test_low_pass_of_white_pump_noise_matches_the_time_domain(a):
    variance = (0.3e-12) ** 2
    f = noise.grid(1e-3, FREF / 2, per_decade=2000)
    _, _, response = noise.transfers(f, a, FREF)
    density = np.abs(response) ** 2 * 2 * variance * PERIOD
    assert noise.integrate(f, density, 1e-3, FREF / 2) ** 2 == pytest.approx(variance * a / (2 - a), rel=1e-3)


def test_front_cell_passes_at_low_and_high_frequency():
    _, front, _ = noise.transfers(np.array([1e3, FREF / 2]), 0.13, FREF)
    assert np.abs(front[0]) == pytest.approx(1, abs=1e-4)
    # at fref/2, z^-1 = -1 and H = -a / (2 - a)
    assert np.abs(front[1]) == pytest.approx(1 + 2 * 0.13 / (2 - 0.13), rel=1e-9)


def test_bias_moves_the_nine_cells_together():
    f = np.array([1e3, 1e8])
    ones = np.ones_like(f)
    densities = noise.combine(f, FREF, 0.13, ones, ones, ones)
    line, front, _ = noise.transfers(f, 0.13, FREF)
    assert densities["bias"] == pytest.approx(np.abs(8 * line + front) ** 2)
    assert densities["cells"] == pytest.approx(8 * np.abs(line) ** 2 + np.abs(front) ** 2)


# cell and pump densities

def test_white_cell_noise_gives_the_per_cycle_variance():
    # a ramp of t_c at current I: h = 1/I over t_c, a white current of one-sided density S adds S/2 t_c / I^2
    current, ramp, white = 1e-3, 25e-12, 2e-22
    sensitivity = {"mid": (ramp / current, ramp / current ** 2), "out": (0.0, 0.0)}
    f = noise.grid(1.0, FREF / 2)
    density = noise.cell_density(white, 0.0, np.zeros_like(f), sensitivity, PERIOD)
    assert noise.integrate(f, density, 1.0, FREF / 2) ** 2 == pytest.approx(white / 2 * ramp / current ** 2, rel=1e-6)


def test_pump_white_noise_over_the_on_time():
    current, on_time, white = 100e-6, 20e-12, 1e-22
    f = noise.grid(1.0, FREF / 2)
    density = np.full_like(f, noise.pump_density(white, 0.0, on_time, PERIOD, current))
    expected = white / 2 * on_time / current ** 2
    assert noise.integrate(f, density, 1.0, FREF / 2) ** 2 == pytest.approx(expected, rel=1e-6)


def test_pump_flicker_moves_each_pulse_by_its_whole_on_time():
    current, on_time, flicker = 100e-6, 20e-12, 1e-20
    assert noise.pump_density(0.0, flicker, on_time, PERIOD, current) == pytest.approx(
        flicker * on_time ** 2 / current ** 2, rel=1e-12)


def test_fold_adds_the_images_of_a_flat_spectrum():
    table_f = np.logspace(3, math.log10(20e9), 200)
    folded = noise.fold(np.array([1e8]), table_f, np.ones_like(table_f), FREF)
    images = sum(1 for k in range(1, 12) for image in (k * FREF - 1e8, k * FREF + 1e8) if image <= 20e9)
    assert folded[0] == pytest.approx(1 + images, rel=1e-6)


def test_phase_noise_of_a_known_density():
    assert noise.phase_noise_dbc(np.array([1e-34]), FREF)[0] == pytest.approx(
        10 * math.log10((2 * math.pi * FREF) ** 2 * 1e-34 / 2), abs=1e-9)


# flicker scaling

def flat_and_flicker(white=1e-34, flicker=3e-27):
    f = noise.grid(noise.BOTTOM, FREF / 2)
    quiet = np.zeros_like(f)
    whites = {"cells": np.full_like(f, white), "bias": quiet, "pump": quiet}
    slows = {"cells": quiet, "bias": quiet, "pump": flicker / f}
    return f, whites, slows


@pytest.mark.parametrize("scale", [1, 10, 100, 1000])
def test_only_the_flicker_part_scales(scale):
    # flicker a quarter of the variance at a scale of 1, so a factor of 2 on either part shows
    white, flicker = 1e-34, 3e-27
    f, whites, slows = flat_and_flicker(white, flicker)
    result = noise.estimate(f, FREF, whites, slows)
    expected = white * (f[-1] - f[0]) + scale * flicker * math.log(f[-1] / f[0])
    assert result["flicker_s"][scale] == pytest.approx(math.sqrt(expected), rel=1e-3)


def test_unit_flicker_scale_is_the_total():
    f, whites, slows = flat_and_flicker()
    slows["cells"] = 1e-27 / f
    whites["bias"] = np.full_like(f, 2e-35)
    result = noise.estimate(f, FREF, whites, slows)
    assert result["flicker_s"][1] == result["total_s"]


def test_flicker_scale_needs_every_source():
    f, whites, slows = flat_and_flicker()
    del slows["bias"]
    with pytest.raises(measure.MeasureError, match="no flicker density for bias"):
        noise.estimate(f, FREF, whites, slows)


def test_flicker_scale_refuses_a_garbled_density():
    f, whites, slows = flat_and_flicker()
    slows["pump"] = slows["pump"][:-5]
    with pytest.raises(measure.MeasureError, match="frequency grid"):
        noise.estimate(f, FREF, whites, slows)
    slows["pump"] = np.full_like(f, np.nan)
    with pytest.raises(measure.MeasureError, match="finite"):
        noise.estimate(f, FREF, whites, slows)


# kicks

def synthetic_kicks(h, kicks, delay=63e-12, drift=2e-15):
    """Input and output edges of a cell with a slow drift, each kicked cycle moved by h(tau) * charge."""
    charge = noise.CHARGE
    inputs = 300e-12 + PERIOD * np.arange(2 * len(kicks) + 3)
    delays = delay + drift * np.arange(len(inputs))
    times = []
    for index, tau in enumerate(kicks):
        cycle = 2 + 2 * index
        delays[cycle] += h(tau) * charge
        times.append(inputs[cycle] + tau)
    return inputs, inputs + delays, times


def test_impulse_sensitivity_sign_and_scale():
    taus = np.linspace(-20e-12, 75e-12, 16)
    inputs, outputs, times = synthetic_kicks(lambda tau: 800.0 if 0 <= tau < 40e-12 else 0.0, taus)
    found, shifts, delays = noise.impulse_sensitivity(inputs, outputs, times[::-1], noise.CHARGE)
    assert found == pytest.approx(taus, abs=1e-18)
    expected = np.where((taus >= 0) & (taus < 40e-12), 800.0, 0.0)
    assert shifts == pytest.approx(expected, abs=1.0)
    assert np.all(np.abs(delays - 63e-12) < 1e-13)


def test_impulse_sensitivity_of_the_output_node_is_negative():
    taus = np.linspace(-10e-12, 75e-12, 12)
    inputs, outputs, times = synthetic_kicks(lambda tau: -1000.0 if 10e-12 <= tau < 63e-12 else 0.0, taus)
    _, shifts, _ = noise.impulse_sensitivity(inputs, outputs, times, noise.CHARGE)
    assert shifts.min() == pytest.approx(-1000.0, abs=1.0)
    assert shifts.max() == pytest.approx(0.0, abs=1.0)


def test_adjacent_kicked_cycles_fail():
    inputs = 300e-12 + PERIOD * np.arange(10)
    outputs = inputs + 63e-12
    with pytest.raises(measure.MeasureError, match="next to another"):
        noise.impulse_sensitivity(inputs, outputs, [inputs[3] + 5e-12, inputs[4] + 5e-12], noise.CHARGE)


def test_sensitivity_integrals_of_a_rectangle():
    taus = np.linspace(-20e-12, 75e-12, 39)
    shifts = np.where(taus < 63e-12, np.where(taus >= 0, 1000.0, 0.0), 0.0)
    first, second = noise.sensitivity_integrals(taus, shifts, np.full_like(taus, 63e-12))
    step = taus[1] - taus[0]
    assert first == pytest.approx(1000.0 * 63e-12, abs=1000.0 * step)
    assert second == pytest.approx(1000.0 ** 2 * 63e-12, abs=1000.0 ** 2 * step)


def test_sensitivity_window_that_cuts_the_response_fails():
    taus = np.linspace(0, 75e-12, 20)
    shifts = np.where(taus < 63e-12, 900.0, 0.0)
    with pytest.raises(measure.MeasureError, match="misses"):
        noise.sensitivity_integrals(taus, shifts, np.full_like(taus, 63e-12))


def test_kick_plan_alternates_cycles_and_stays_in_the_windows():
    inputs = {"a": 1e-9, "b": 1.06e-9, "c": 1.19e-9, "d": 1.25e-9}
    windows = {"mid": (-40e-12, 70e-12), "out": (-10e-12, 70e-12)}
    params, plan = noise.kick_plan(inputs, windows, PERIOD)
    assert len(params) == 4 * noise.KICKS
    for cell, cycle, time in plan:
        assert (cycle - noise.LEAD_CYCLES) % 2 == noise.PARITY[cell]
        start, stop = windows[noise.KICK_NODE[cell]]
        assert start <= time - inputs[cell] - cycle * PERIOD <= stop


def test_bias_sensitivity_recovers_both_gates_in_either_order():
    vbn = np.array([5e-3, -1e-3, 0.2e-3, 0.1e-3, 4.8e-3, -0.9e-3])
    vbp = np.array([0.3e-3, 0.1e-3, 5e-3, -0.8e-3, 0.2e-3, 4.9e-3])
    for sense_n, sense_p in ((-2.2e-10, 1.8e-10), (1.8e-10, -2.2e-10)):
        found = noise.bias_sensitivity(sense_n * vbn + sense_p * vbp, vbn, vbp)
        assert found[:2] == pytest.approx((sense_n, sense_p), rel=1e-9)
        assert found[2] < 1e-20


def test_bias_sensitivity_needs_independent_steps():
    vbn = np.array([5e-3, 0.0, 5e-3])
    with pytest.raises(measure.MeasureError, match="independently"):
        noise.bias_sensitivity(np.ones(3) * 1e-12, vbn, 2 * vbn)


# noise tables

def write_table(path, names, rows):
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" " + " ".join(f"{v:.6e}" for v in row)
                                                               for row in rows) + "\n")


def test_missing_noise_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        noise.read_noise(tmp_path / "noise_cell.txt")


def test_garbled_noise_table_fails(tmp_path):
    path = tmp_path / "noise_pump.txt"
    path.write_text(" frequency onoise_spectrum\n 1e3 2e-12\n 1e4 nonsense\n 1e5 1e-12\n")
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        noise.read_noise(path)


def test_noise_table_without_device_parts_fails(tmp_path):
    path = tmp_path / "noise_pump.txt"
    write_table(path, ["frequency", "frequency", "inoise_spectrum", "onoise_spectrum"],
                [[1e3, 1e3, 1.0, 2e-12], [1e4, 1e4, 1.0, 1e-12], [1e5, 1e5, 1.0, 1e-12]])
    with pytest.raises(measure.MeasureError, match="no device contributions"):
        noise.device_groups(noise.read_noise(path), ())


def test_device_groups_split_white_and_flicker(tmp_path):
    f = np.array([1e3, 1e6, 1e9])
    first_flicker, first_white = 1e-10 / np.sqrt(f / 1e3), 3e-12
    other_white = 4e-12
    first = np.sqrt(first_flicker ** 2 + first_white ** 2)
    total = np.sqrt(first ** 2 + other_white ** 2)
    names = ["frequency", "frequency", "inoise_spectrum", "onoise_n.xfirst.nn_s1", "onoise_n.xfirst.nn_s1_1overf",
             "onoise_n.xfirst.nn_s1_id", "onoise_n.xfirst.nn_s1_id", "onoise_r.xbias.rdeg",
             "onoise_r.xbias.rdeg_1overf", "onoise_spectrum"]
    rows = [[f[i], f[i], 1.0, first[i], first_flicker[i], first_white, 0.0, other_white, 0.0, total[i]]
            for i in range(3)]
    path = tmp_path / "noise_first.txt"
    write_table(path, names, rows)
    groups = noise.device_groups(noise.read_noise(path), ("xfirst",))
    assert groups["xfirst"][0] == pytest.approx(np.full(3, first_white ** 2), rel=1e-5)
    assert groups["xfirst"][1] == pytest.approx(first_flicker ** 2, rel=1e-5)
    assert groups["other"][0] == pytest.approx(np.full(3, other_white ** 2), rel=1e-5)


def test_device_groups_must_add_up(tmp_path):
    f = [1e3, 1e6, 1e9]
    names = ["frequency", "inoise_spectrum", "onoise_n.x1.nm1", "onoise_n.x1.nm1_1overf", "onoise_spectrum"]
    write_table(tmp_path / "t.txt", names, [[v, 1.0, 1e-12, 0.0, 2e-12] for v in f])
    with pytest.raises(measure.MeasureError, match="add up"):
        noise.device_groups(noise.read_noise(tmp_path / "t.txt"), ())


# lock point from a fit

def linear_fit(order=range(8)):
    """Line delay falling linearly with vctrl, 40 ps more per band, bands listed in the given order."""
    vctrl = np.linspace(0.30, 0.55, 11)
    rows = np.array([(420e-12 + 40e-12 * band - 1e-9 * (vctrl - 0.30)) / 8 for band in range(8)])[list(order)]
    up = np.array([np.full_like(vctrl, (5 + code) * 10e-6) for code in range(16)])

    def line_delay(value, band):
        return 8 * float(np.interp(value, vctrl, rows[band]))

    return SimpleNamespace(vctrl=vctrl, cell_delay=rows, line_delay=line_delay, vpre=0.50, skew=(0.0, 6e-12, -6e-12),
                           pump_up=up, pump_dn=up * 1.02)


def test_search_keeps_the_last_early_band():
    # at vpre the line is 420 + 40 b - 200 ps; early means under 494 ps at 2 GHz
    assert noise.search(linear_fit(), PERIOD) == 6


def test_search_stops_at_the_first_late_band():
    assert noise.search(linear_fit([0, 1, 7, 2, 3, 4, 5, 6]), PERIOD) == 1


def test_search_fails_when_band_0_is_late():
    with pytest.raises(measure.MeasureError, match="band 0 is late"):
        noise.search(linear_fit([7, 6, 5, 4, 3, 2, 1, 0]), PERIOD)


def test_lock_point_known_answer():
    vlock, kd = noise.lock_point(linear_fit(), PERIOD, 4)
    assert vlock == pytest.approx(0.30 + (420e-12 + 160e-12 - 500e-12) / 1e-9, abs=1e-6)
    assert kd == pytest.approx(1e-9, rel=1e-6)


def test_lock_point_out_of_reach_fails():
    with pytest.raises(measure.MeasureError, match="cannot delay"):
        noise.lock_point(linear_fit(), PERIOD, 0)


def test_pump_code_nearest_current():
    fit = linear_fit()
    assert noise.pump_code(fit, 0.4, 101e-6 * 1.01) == 5


def test_settling_is_the_last_change_of_delay_before_the_kicks():
    period = 500e-12
    delays = 61.7e-12 + 2e-15 * 0.5 ** np.arange(10)
    inputs = 100e-12 + period * np.arange(10)
    outputs = inputs + delays
    drift = noise.settling(inputs, outputs, inputs[0], period, lead=6)
    assert drift == pytest.approx(delays[5] - delays[4], abs=1e-20) and drift < 0
    assert noise.settling(inputs, inputs + delays[::-1], inputs[0], period, lead=6) > 0
