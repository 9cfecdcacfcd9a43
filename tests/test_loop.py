import numpy as np
import pytest

from vibra import loop, measure, model

PERIOD = 500e-12
VDD = 0.7
CYCLES = 48
EDGE = 10e-12


def square(t, rises, high):
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        points_t += [rise, rise + EDGE, rise + high, rise + high + EDGE]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(t, points_t, points_v)


def level(t, changes):
    """Logic level starting low and toggling at each time of changes."""
    points_t, points_v, value = [0.0], [0.0], 0.0
    for change in changes:
        points_t += [change, change + EDGE]
        points_v += [value, VDD - value]
        value = VDD - value
    return np.interp(t, points_t, points_v)


def run_table(errors, late_changes=None, word="00001111", word_change=None, current=None):
    """A loop run's table: ck360 errors per ck000 edge, clk4, word, late_r, missing and supply current."""
    stop = loop.DELAY + CYCLES * PERIOD
    plus = stop - 2 * loop.WINDOW_CYCLES * PERIOD
    minus = stop - loop.WINDOW_CYCLES * PERIOD
    t = np.arange(0, stop + 0.5e-12, 1e-12)
    refs = loop.DELAY + 20e-12 + PERIOD * np.arange(CYCLES)
    table = {"time": t, "v(xdll.ck000)": square(t, refs, PERIOD / 2),
             "v(xdll.ck360)": square(t, refs[:len(errors)] + PERIOD + np.asarray(errors), PERIOD / 2),
             "v(vctrl)": np.full_like(t, 0.45), "v(ready)": np.full_like(t, VDD),
             "v(clk4)": square(t, loop.DELAY + 100e-12 + 4 * PERIOD * np.arange(CYCLES // 4), 2 * PERIOD)}
    for k, bit in enumerate(word, start=1):
        flips = [word_change] if word_change is not None and k == 1 else []
        table[f"v(w{k})"] = VDD - level(t, flips) if bit == "1" else level(t, flips)
    table["v(late_r)"] = level(t, [minus + 2 * PERIOD] if late_changes is None else late_changes(plus, minus))
    table["v(missing)"] = np.zeros_like(t)
    table["i(vsupply)"] = -np.full_like(t, 4e-3) if current is None else current(t)
    return table, plus, minus


def figures(table, plus, minus):
    release = loop.DELAY + loop.PRESET_CYCLES * PERIOD
    return loop.lock_figures(table, VDD, PERIOD, release, plus, minus)


def settled(error, count=CYCLES - 2):
    return error + 0.05e-12 * (-1) ** np.arange(count)


def test_lock_figures_of_a_locked_run():
    table, plus, minus = run_table(settled(-2e-12))
    times, errors, held = figures(table, plus, minus)
    assert measure.static_error(errors, loop.LAST) == pytest.approx(2e-12, abs=0.01e-12)
    assert measure.mean_error(errors, loop.LAST) == pytest.approx(-2e-12, abs=0.01e-12)
    assert held["locked"] and held["inside"] and not held["missing"]
    assert held["word"] == "00001111" and held["word_changes"] == 0
    assert held["power"] == pytest.approx(4e-3 * VDD, rel=1e-6)
    assert times[0] > loop.DELAY + loop.PRESET_CYCLES * PERIOD


def test_late_feedback_reads_as_positive_error():
    table, plus, minus = run_table(settled(3e-12))
    _, errors, held = figures(table, plus, minus)
    assert measure.mean_error(errors, loop.LAST) == pytest.approx(3e-12, abs=0.01e-12)
    assert held["locked"]


def test_power_is_averaged_over_whole_clk4_periods():
    pulses = loop.DELAY + 150e-12 + 4 * PERIOD * np.arange(CYCLES // 4)

    def current(t):
        return -(2e-3 + square(t, pulses, PERIOD) / VDD * 4e-3)

    table, plus, minus = run_table(settled(-1e-12), current=current)
    held = figures(table, plus, minus)[2]
    assert held["power"] == pytest.approx((2e-3 + 4e-3 / 4) * VDD, rel=2e-3)


def test_window_read_the_wrong_way_round_is_outside():
    for changes in (lambda plus, minus: [plus + 2 * PERIOD],
                    lambda plus, minus: [],
                    lambda plus, minus: [plus + 2 * PERIOD, minus + 2 * PERIOD]):
        table, plus, minus = run_table(settled(-1e-12), late_changes=changes)
        assert not figures(table, plus, minus)[2]["inside"]


def test_a_word_change_in_the_window_pair_is_not_locked():
    table, plus, minus = run_table(settled(-1e-12))
    table_changed, _, _ = run_table(settled(-1e-12), word_change=plus + 5 * PERIOD)
    assert figures(table, plus, minus)[2]["locked"]
    held = figures(table_changed, plus, minus)[2]
    assert not held["locked"] and held["word_changes"] > 0


def test_missing_or_unsettled_run_is_not_locked():
    table, plus, minus = run_table(settled(-1e-12))
    table["v(missing)"] = level(table["time"], [plus])
    assert figures(table, plus, minus)[2]["missing"]
    assert not figures(table, plus, minus)[2]["locked"]
    cycling = -1e-12 + 1.5e-12 * (-1) ** np.arange(CYCLES - 2)
    table, plus, minus = run_table(cycling)
    assert not figures(table, plus, minus)[2]["locked"]


def test_a_short_or_garbled_run_fails():
    table, plus, minus = run_table(settled(-1e-12, count=loop.PRESET_CYCLES + 2))
    with pytest.raises(measure.MeasureError, match="comparisons after release"):
        figures(table, plus, minus)
    table, plus, minus = run_table(settled(-1e-12))
    table["v(w3)"][table["time"] > plus] = 2 * VDD
    with pytest.raises(measure.MeasureError, match="not at a logic level"):
        figures(table, plus, minus)
    table, plus, minus = run_table(settled(-1e-12))
    table["v(clk4)"][table["time"] > plus - (loop.LAST - 2 * loop.WINDOW_CYCLES + 1) * PERIOD] = 0
    with pytest.raises(measure.MeasureError, match="too few edges"):
        figures(table, plus, minus)


def test_plan_runs_the_model_settling_then_the_averages():
    fit = model.Fit.load("tests/cases/fit_tt.json")
    cycles, settle = loop.plan(fit, 2e9, 3, 6)
    assert settle == 35
    assert cycles == loop.PRESET_CYCLES + settle + loop.MARGIN_CYCLES + loop.LAST == 81
    window_start = cycles - 2 * loop.WINDOW_CYCLES
    assert window_start >= loop.PRESET_CYCLES + settle


def test_plan_caps_the_run(monkeypatch):
    fit = model.Fit.load("tests/cases/fit_tt.json")
    monkeypatch.setattr(loop, "SETTLED", 1.0)
    assert loop.plan(fit, 2e9, 3, 6) == (loop.PRESET_CYCLES + loop.MARGIN_CYCLES + loop.LAST, 0)
    monkeypatch.setattr(loop, "SETTLED", 1e-18)
    cycles, settle = loop.plan(fit, 2e9, 3, 6)
    assert cycles == loop.MOST_CYCLES and settle > 0


def test_plan_refuses_a_pump_code_out_of_range():
    fit = model.Fit.load("tests/cases/fit_tt.json")
    with pytest.raises(model.ModelError):
        loop.plan(fit, 2e9, 3, model.CODES)
