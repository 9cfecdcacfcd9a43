import dataclasses
import json
import math
import threading
import time
from pathlib import Path

import numpy as np
import pytest

from vibra import measure, model

PERIOD = 500e-12
KD = 1e-9
UNIT = 20e-6


def linear_fit(offset=0.0, overlap=20e-12, skew=(0.0, 6e-12, -6e-12), vpre=0.55):
    """Line of 500 ps at 0.45 V falling 1 ns/V in band 0, each band 12% longer; pump (5 + icode) * 20 uA."""
    vctrl = np.round(np.arange(0.20, 0.7001, 0.05), 3)
    cell = np.array([(PERIOD - KD * (vctrl - 0.45)) * (1 + 0.12 * band) / 8 for band in range(8)])
    pump = np.array([np.full(vctrl.size, (5 + icode) * UNIT) for icode in range(16)])
    return model.Fit(corner="tt", vdd=0.7, c_loop=1e-12, vctrl=vctrl, cell_delay=cell, pump_up=pump,
                     pump_dn=pump.copy(), leak=0.0, overlap=overlap, offset=offset, skew=skew, sampling=0.0,
                     vpre=vpre, vbottom=0.2, window_top=0.55)


def at_delay(fit, delay, band=0):
    """A running loop whose line delay is delay, observed as the next cycle sees it."""
    loop = model.Loop(fit, 1 / PERIOD, vctrl=fit.lock_vctrl(delay, band))
    loop.delay = delay
    return loop


def test_settling_rate_known_answer():
    # a = (5 + 0) * 20 uA * 1 ns/V / 1 pF = 0.1
    errors = model.track(linear_fit(), 2e9, 0, 0, [20e-12], 6)
    assert errors[0] == pytest.approx(20e-12)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(5, 0.9), rel=1e-6)
    assert model.loop_gain(linear_fit(), 2e9, 0, 0) == pytest.approx(0.1, rel=1e-6)
    assert model.loop_gain(linear_fit(), 2e9, 0, 5) == pytest.approx(0.2, rel=1e-6)


def test_bandwidth_known_answer():
    # cos w = (1 + 0.9^2 - 2 * 0.1^2) / (2 * 0.9) = 1.79 / 1.8, f = acos(.) / 2 pi * 2 GHz
    assert model.bandwidth(0.1, 2e9) == pytest.approx(33.568e6, rel=1e-4)
    assert model.bandwidth(0.1, 2e9) > 1.05 * 2e9 * 0.1 / (2 * math.pi)
    assert model.bandwidth(0.2, 2e9) == pytest.approx(math.acos((1 + 0.64 - 0.08) / 1.6) / math.pi * 1e9)
    assert math.isinf(model.bandwidth(1.0, 2e9))
    with pytest.raises(model.ModelError):
        model.bandwidth(2.5, 2e9)


def test_early_line_gets_longer_and_late_shorter():
    fit = linear_fit()
    for start in (-20e-12, 20e-12):
        errors = model.track(fit, 2e9, 0, 0, [start], 3)
        assert abs(errors[1]) < abs(errors[0]) and np.sign(errors[1]) == np.sign(start)
    loop = at_delay(fit, PERIOD - 20e-12)
    loop.ready, loop._arrivals = True, [PERIOD - 20e-12]
    before = loop.vctrl
    loop.cycle(True, 0, 0, 0)
    assert loop.vctrl < before and loop.delay > PERIOD - 20e-12


def test_offset_sets_the_settling_error():
    errors = model.track(linear_fit(offset=3e-12), 2e9, 0, 5, [20e-12], 200)
    assert errors[-1] == pytest.approx(3e-12, abs=0.05e-12)
    errors = model.track(linear_fit(offset=-3e-12), 2e9, 0, 5, [-20e-12], 200)
    assert errors[-1] == pytest.approx(-3e-12, abs=0.05e-12)


def test_start_from_preset_locks_on_one_period():
    loop = model.settle(linear_fit(), 2e9, 1, 5, cycles=300)
    assert not loop.flags
    assert abs(loop.error) < 0.01e-12 and loop.word == "00001111"


def test_start_above_one_period_is_flagged():
    # band 7 at vpre is 8 * 50 ps * 1.84 = 736 ps, longer than the 500 ps period
    loop = model.settle(linear_fit(), 2e9, 7, 5, cycles=300)
    assert loop.start_above_period and "band 7" in loop.flags[0]
    assert loop.word == "00110011"


def test_words_at_one_and_two_periods():
    fit = linear_fit()
    for delay, word in ((PERIOD, "00001111"), (2 * PERIOD, "00110011")):
        loop = at_delay(fit, delay)
        loop._observe(0)
        assert loop.word == word


@pytest.mark.parametrize("error, wsel, late", [(-10e-12, 0, False), (3e-12, 0, True), (-3e-12, 0, False),
                                               (3e-12, 1, False), (10e-12, 1, True), (-3e-12, 2, True),
                                               (-10e-12, 2, False)])
def test_arbiter_truth_table(error, wsel, late):
    loop = at_delay(linear_fit(), PERIOD + error)
    loop._observe(wsel)
    assert loop.late is late


def test_short_line_reads_late_with_a_word_of_zeros():
    loop = at_delay(linear_fit(), 0.4 * PERIOD)
    loop._observe(2)
    assert loop.late and loop.word == "00000000"
    assert model.band_test(linear_fit(vpre=0.70), 2e9, 0)


def test_search_keeps_the_last_early_band():
    # at vpre 0.55 V the bands are 400, 448, 496, 544 ps: band 2 is within 6 ps of 500 ps, so band 1 stays
    assert model.search(linear_fit(), 2e9) == 1
    assert model.search(linear_fit(), 1 / 560e-12) == 3


def test_fit_round_trip(tmp_path):
    fit = linear_fit()
    fit.cell_delay[7, :2] = math.inf
    fit = model.Fit(**{name: getattr(fit, name) for name in fit.__dataclass_fields__})
    path = tmp_path / "fit.json"
    fit.save(path)
    again = model.Fit.load(path)
    assert np.array_equal(again.cell_delay, fit.cell_delay)
    assert again.line_delay(0.45, 0) == pytest.approx(PERIOD)
    assert math.isinf(again.line_delay(0.22, 7))


@pytest.mark.parametrize("change", [
    lambda data: data.pop("pump_up"),
    lambda data: data.update(extra=1),
    lambda data: data.update(skew=[0.0, 6e-12]),
    lambda data: data.update(pump_dn=data["pump_dn"][:15]),
    lambda data: data.update(cell_delay=[row[::-1] for row in data["cell_delay"]]),
    lambda data: data.update(vctrl=data["vctrl"][::-1]),
    lambda data: data.update(c_loop="one picofarad"),
    lambda data: data.update(vpre=0.9),
])
def test_garbled_fit_fails(tmp_path, change):
    data = linear_fit().to_dict()
    change(data)
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Fit.load(path)


def test_truncated_or_missing_fit_fails(tmp_path):
    path = tmp_path / "fit.json"
    linear_fit().save(path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(model.ModelError):
        model.Fit.load(path)
    with pytest.raises(model.ModelError):
        model.Fit.load(tmp_path / "absent.json")


def test_trim_picks_the_centred_code_in_either_order():
    slow, fast = linear_fit(), linear_fit()
    fast.pump_up *= 1.5
    fast.pump_dn *= 1.5
    fast = model.Fit(**{name: getattr(fast, name) for name in fast.__dataclass_fields__})
    fast.corner = "ff_cold"
    frequencies = [2e9]
    for fits in ((slow, fast), (fast, slow)):
        codes, scores = model.choose_trim(fits, frequencies)
        found = model.bandwidths(fits, 1, codes[1], frequencies)
        assert 30e6 <= min(found) and max(found) <= 60e6
        others = [model.score(model.bandwidths(fits, 1, code, frequencies)) for code in range(16)]
        assert scores[1] == pytest.approx(max(others))


def test_trim_file_round_trip(tmp_path):
    path = tmp_path / "trim.svh"
    model.write_trim([3, 4, 5, 6, 7, 8, 9, 15], "a test run", path)
    assert model.read_trim(path) == [3, 4, 5, 6, 7, 8, 9, 15]
    path.write_text(path.read_text().replace("4'd15", "4'd16"))
    with pytest.raises(model.ModelError):
        model.read_trim(path)


def test_loop_capacitor_from_the_top_netlist(tmp_path):
    path = tmp_path / "dll.sp"
    path.write_text(".subckt dll vctrl vss\nCloop vctrl vss {1.5p*cscale}\n.ends dll\n")
    assert model.loop_capacitor({"cscale": 1.2}, path) == pytest.approx(1.8e-12)
    path.write_text(".subckt dll vctrl vss\nCloop vctrl vss 1p\n.ends dll\n")
    with pytest.raises(model.ModelError):
        model.loop_capacitor({"cscale": 1.0}, path)


def test_window_margin_takes_the_nearer_edge_and_the_band_bottom():
    fit = linear_fit()
    assert model.window_margin(fit, 0, 0.45) == pytest.approx(0.10)
    assert model.window_margin(fit, 0, 0.30) == pytest.approx(0.10)
    fit.cell_delay[7, :3] = math.inf
    fit = model.Fit(**{name: getattr(fit, name) for name in fit.__dataclass_fields__})
    assert model.window_margin(fit, 7, 0.33) == pytest.approx(-0.02)
    assert model.window_margin(fit, 0, 0.33) == pytest.approx(0.13)


BIAS_LOG = """mref = 3.371360e-01
vbp1 = 4.006837e-01
vbn1 = 2.692905e-01
pump_p1 = 4.006837e-01
pump_n1 = 2.772434e-01
x1.ns = 8.157911e-02
x1.ref = 4.941662e-01
n.x1.nn_ref#t = 4.941662e-01
vbp2 = 2.973590e-01
vbn2 = 3.667090e-01
pump_p2 = 2.973590e-01
pump_n2 = 3.581410e-01
x2.ns = 2.662440e-01
x2.ref = 4.500000e-01
"""


def test_initial_conditions_hold_each_point_at_its_own_bias():
    lines = model.initial_conditions(BIAS_LOG, 0.7, [0.25, 0.48])
    assert len(lines) == 2
    first = dict(item.split("=") for item in lines[0].split()[1:])
    assert first == {"v(vdd)": "0.7", "v(vctrl)": "0.25", "v(mref)": "0.337136", "v(vbp)": "0.400684",
                     "v(vbn)": "0.26929", "v(pump_p)": "0.400684", "v(pump_n)": "0.277243",
                     "v(xbias.ns)": "0.0815791", "v(xbias.ref)": "0.494166"}
    assert "v(vbp)=0.297359" in lines[1] and "v(vctrl)=0.48" in lines[1]
    inner = model.initial_conditions(BIAS_LOG, 0.7, [0.25], prefix="x.", midrail=False)[0]
    assert "v(x.vbp)=0.400684" in inner and "v(x.xbias.ref)=0.494166" in inner and "mref" not in inner


def test_initial_conditions_fail_on_a_missing_point_or_midrail():
    with pytest.raises(model.spice.SimulationError):
        model.initial_conditions(BIAS_LOG, 0.7, [0.25, 0.48, 0.6])
    with pytest.raises(model.spice.SimulationError):
        model.initial_conditions(BIAS_LOG.replace("mref", "nref"), 0.7, [0.25])


def edge_table(delay, top=0.7, vdd=0.7, stop=None):
    """The band's input falls at the edge and rises half a period later; its output follows delay later, up to
    top."""
    launch = model.CELL_EDGE + model.CELL_PERIOD / 2
    time = np.arange(0, launch + model.CELL_TAIL if stop is None else stop, 1e-12)

    def ramp(start, low, high):
        return low + (high - low) * np.clip((time - start) / 15e-12, 0, 1)

    signal_in = vdd - ramp(model.CELL_EDGE, 0, vdd) + ramp(launch, 0, vdd)
    signal_out = vdd - ramp(model.CELL_EDGE + delay, 0, vdd) + ramp(launch + delay, 0, top)
    return {"time": time, "v(in)": signal_in, "v(out)": signal_out}


def test_band_delay_known_answer_and_rail_to_rail():
    launch = model.CELL_EDGE + model.CELL_PERIOD / 2
    delay, settled = model.band_delay(edge_table(60e-12), model.CELL_EDGE, launch + model.CELL_TAIL)
    assert delay == pytest.approx(60e-12, abs=0.5e-12)
    # the output crosses 0.9 vdd 13.5 ps into its 15 ps ramp
    assert settled == pytest.approx(launch + 60e-12 + 13.5e-12, abs=0.5e-12)
    for table in (edge_table(60e-12, top=0.6), edge_table(500e-12), edge_table(60e-12, stop=launch + 70e-12)):
        assert model.band_delay(table, model.CELL_EDGE, table["time"][-1]) == (math.inf, None)


def test_band_delay_takes_the_rise_after_the_given_fall():
    table = edge_table(60e-12)
    stop = table["time"][-1]
    assert model.band_delay(table, model.CELL_EDGE + model.CELL_PERIOD / 2 + 100e-12, stop) == (math.inf, None)
    shifted = {name: np.interp(table["time"] - 300e-12, table["time"], values) if name != "time" else values
               for name, values in table.items()}
    assert model.band_delay(shifted, model.CELL_EDGE + 300e-12, stop)[0] == pytest.approx(60e-12, abs=0.5e-12)


def test_a_band_run_stops_after_the_settling_time_below_and_runs_again_when_cut_short(monkeypatch, tmp_path):
    stops = []

    def run(env, deck, folder, params, extra=()):
        stops.append(params["stop"])
        table = edge_table(150e-12, stop=params["stop"])
        Path(folder).mkdir(parents=True, exist_ok=True)
        rows = ["time v(in) v(out)"] + [f"{t:.6e} {a:.6e} {b:.6e}" for t, a, b in
                                         zip(table["time"], table["v(in)"], table["v(out)"])]
        (Path(folder) / "model_cell.txt").write_text("\n".join(rows) + "\n")
        return "", 1.0

    monkeypatch.setattr(model, "_checked", run)
    text = BIAS_LOG
    launch = model.CELL_EDGE + model.CELL_PERIOD / 2
    (delay, settled), cpu = model.band_run({"vdd": 0.7}, tmp_path, text, 0.25, 0, 3)
    assert delay == pytest.approx(150e-12, abs=0.5e-12) and cpu == 1.0
    assert settled == pytest.approx(150e-12 + 13.5e-12, abs=0.5e-12)
    assert stops == [pytest.approx(launch + model.CELL_TAIL)]
    stops.clear()
    (delay, _), cpu = model.band_run({"vdd": 0.7}, tmp_path, text, 0.25, 0, 3, settled)
    assert stops == [pytest.approx(launch + settled + model.CELL_MARGIN)] and cpu == 1.0
    # an edge that took longer than at the point below is run again with the whole tail
    stops.clear()
    (delay, _), cpu = model.band_run({"vdd": 0.7}, tmp_path, text, 0.25, 0, 3, 100e-12)
    assert stops == [pytest.approx(launch + 100e-12 + model.CELL_MARGIN), pytest.approx(launch + model.CELL_TAIL)]
    assert delay == pytest.approx(150e-12, abs=0.5e-12) and cpu == 2.0


def synthetic_arbiter(edges, calls):
    """arbiter.run for an arbiter whose late turns on above a fixed tap skew for each wsel code."""

    def run(env, folder, point, cycles, seed=None):
        calls.append({"folder": folder, "point": point, "cycles": cycles, "seed": seed})
        return [{"raw": 0.0, "skew": entry["skew"], "late": entry["skew"] > edges[entry["wsel"]]}
                for entry in cycles], 2.0

    return run


def test_arbiter_thresholds_from_coarse_and_fine_runs_at_the_reset_codes(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model.arbiter, "run", synthetic_arbiter({0: 0.3e-12, 1: 7.2e-12, 2: -5.4e-12}, calls))
    monkeypatch.setattr(model.arbiter, "transistors", lambda deck: 1)
    skew, cpu = model.arbiter_run({"vdd": 0.7}, tmp_path, 0.41234, 2, 40e-12)
    # halfway between the last early and the first late point of each 0.5 ps grid
    assert skew == pytest.approx((0.25e-12, 7.25e-12, -5.25e-12), abs=1e-16)
    assert cpu == 4.0 and len(calls) == 2
    assert all(run["seed"] is None for run in calls)
    assert calls[0]["point"] == {"band": 2, "frequency": 2e9, "vctrl": 0.4123, "ramp": 40e-12}
    for run, count in zip(calls, (12, 9)):
        guard, *ramps = run["cycles"]
        assert guard["role"] is None and len(ramps) == count
        assert all(entry["mode"] == 0 and entry["step"] == 32 and entry["offset"] == 16 and entry["kcode"] == 1
                   for entry in run["cycles"])
    coarse = [entry["skew"] for entry in calls[0]["cycles"] if entry["wsel"] == 2]
    fine = [entry["skew"] for entry in calls[1]["cycles"] if entry["wsel"] == 2]
    assert coarse == pytest.approx([-9e-12, -7e-12, -5e-12, -3e-12])
    assert fine == pytest.approx([-6.5e-12, -6e-12, -5.5e-12])


def test_arbiter_fine_run_reaches_the_ends_of_the_grid():
    assert len(model.ARBITER_GRID) == 17
    assert list(model.arbiter_fine(0)) == [0, 1]
    assert list(model.arbiter_fine(2)) == [7, 8, 9]
    assert list(model.arbiter_fine(4)) == [15, 16]


def test_arbiter_ramp_moves_towards_a_flip_beyond_it(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(model.arbiter, "run", synthetic_arbiter({0: -0.2e-12, 1: 11.3e-12, 2: -6.1e-12}, calls))
    monkeypatch.setattr(model.arbiter, "transistors", lambda deck: 1)
    skew, cpu = model.arbiter_run({"vdd": 0.7}, tmp_path, 0.4, 2, 40e-12)
    assert skew == pytest.approx((-0.25e-12, 11.25e-12, -6.25e-12), abs=1e-16)
    assert cpu == 8.0 and len(calls) == 4
    moved = calls[2]["cycles"][1:]
    assert {entry["wsel"] for entry in moved} == {1}
    assert moved[0]["skew"] == pytest.approx(11e-12)


@pytest.mark.parametrize("edges, complaint", [({0: 0.0, 1: 40e-12, 2: -6e-12}, "wsel0: early up to"),
                                              ({0: 0.0, 1: 6e-12, 2: -40e-12}, "wsel1: late from")])
def test_arbiter_flip_out_of_reach_fails(monkeypatch, tmp_path, edges, complaint):
    monkeypatch.setattr(model.arbiter, "run", synthetic_arbiter(edges, []))
    monkeypatch.setattr(model.arbiter, "transistors", lambda deck: 1)
    with pytest.raises(measure.MeasureError, match=complaint):
        model.arbiter_run({"vdd": 0.7}, tmp_path, 0.4, 2, 40e-12)


def test_arbiter_ramp_that_flips_twice_fails(monkeypatch, tmp_path):
    def run(env, folder, point, cycles, seed=None):
        return [{"raw": 0.0, "skew": entry["skew"], "late": abs(entry["skew"] - 6e-12) < 1.5e-12}
                for entry in cycles], 1.0

    monkeypatch.setattr(model.arbiter, "run", run)
    monkeypatch.setattr(model.arbiter, "transistors", lambda deck: 1)
    with pytest.raises(measure.MeasureError, match="once"):
        model.arbiter_run({"vdd": 0.7}, tmp_path, 0.4, 2, 40e-12)


def test_edge_rise_known_answer_and_a_short_edge():
    time = np.linspace(0, 400e-12, 4001)
    voltage = np.interp(time, [0, 100e-12, 150e-12, 300e-12, 310e-12], [0, 0, 0.7, 0.7, 0])
    # 0 to 0.7 V in 50 ps: 20 to 80% in 30 ps
    assert model.edge_rise(time, voltage, 125e-12, 0.7) == pytest.approx(30e-12, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="80%"):
        model.edge_rise(time, np.minimum(voltage, 0.5), 125e-12, 0.7)


def test_a_failed_transient_operating_point_fails_the_run():
    start = "Note: Transient op started\n"
    assert model.spice.failures(start + "Note: Transient op finished successfully\nDONE\n") == []
    assert model.spice.failures(start + "Error: Transient op failed, timestep too small\nDONE\n")


def with_fields(fit, **fields):
    return model.Fit(**({name: getattr(fit, name) for name in fit.__dataclass_fields__} | fields))


def test_first_comparisons_deliver_their_share_then_the_settled_gain():
    # a = 0.1: a factor of 0.5 on the first comparison takes 5% off the error, then a gain of 1.5 takes 15%
    fit = with_fields(linear_fit(), charge_factor=(0.5,), charge_gain=1.5)
    errors = model.track(fit, 2e9, 0, 0, [20e-12], 6)
    assert errors[1] / errors[0] == pytest.approx(0.95, rel=1e-6)
    assert errors[2:] / errors[1:-1] == pytest.approx(np.full(4, 0.85), rel=1e-6)
    assert model.loop_gain(fit, 2e9, 0, 0) == pytest.approx(0.15, rel=1e-6)
    assert fit.charge_scale(1) == 0.5 and fit.charge_scale(2) == 1.5
    with pytest.raises(model.ModelError):
        fit.charge_scale(0)


def test_release_counts_comparisons_again():
    fit = with_fields(linear_fit(), charge_factor=(0.25, 0.5))
    loop = model.Loop(fit, 2e9)
    for start in (False, True, True, True, False, True, True):
        loop.cycle(start, 1, 5, 0)
    assert loop.comparisons == 1 and loop._scale == 0.25


def test_bias_lag_follows_vctrl_per_cycle():
    # r = 1/2 a cycle; the line sees the mean over the eight cells' instants of 2^-(k + 1/2)/8
    lag = PERIOD / math.log(2)
    fit = with_fields(linear_fit(), bias_lag=lag)
    loop = model.Loop(fit, 2e9, vctrl=0.40)
    loop.vctrl = 0.50
    cells = sum(2 ** (-(k + 0.5) / 8) for k in range(8)) / 8
    assert cells == pytest.approx(0.7211, abs=1e-4)
    assert loop._follow() == pytest.approx(0.50 - 0.10 * cells)
    assert loop.bias == pytest.approx(0.45)
    assert loop._follow() == pytest.approx(0.50 - 0.05 * cells)
    assert model.lag_filter(2e9, lag) == pytest.approx((cells, 0.5))
    assert model.lag_filter(2e9, 0.0) == (0.0, 0.0)


def test_lagged_loop_settles_at_the_pole_that_the_bandwidth_uses():
    lag, a = 0.4e-9, 0.1
    fit = with_fields(linear_fit(), bias_lag=lag)
    errors = model.track(fit, 2e9, 0, 0, [2e-12], 80)
    m, r = model.lag_filter(2e9, lag)
    pole = max(abs(np.roots([1, a * (1 - m) - (1 + r), r - a * (1 - m) * r + a * m * (1 - r)])))
    assert abs(errors[-1] / errors[-2]) == pytest.approx(pole, rel=1e-3)
    assert abs(pole - 0.9) > 0.005


def test_bandwidth_with_lag_is_the_3db_point(monkeypatch):
    assert model.bandwidth(0.1, 2e9, 1e-15) == pytest.approx(model.bandwidth(0.1, 2e9), rel=1e-6)
    found = model.bandwidth(0.1, 2e9, 0.4e-9)
    assert model.response(0.1, 2e9, 0.4e-9, found) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert np.all(model.response(0.1, 2e9, 0.4e-9, np.linspace(1e6, found * 0.999, 50)) > 1 / math.sqrt(2))
    assert model.response(0.1, 2e9, 0.0, model.bandwidth(0.1, 2e9)) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    # a lag that leaves the line almost wholly on the bias, as no corner does, makes a = 1.9 ring up
    monkeypatch.setattr(model, "lag_filter", lambda fref, lag: (1.0, 0.99))
    with pytest.raises(model.ModelError, match="not stable"):
        model.bandwidth(1.9, 2e9, 1e-9)


def pulses(edges, offsets, widths, amplitude=50e-6, step=0.5e-12):
    time = np.arange(0, edges[-1] + 500e-12, step)
    current = np.zeros_like(time)
    for edge, offset, width in zip(edges, offsets, widths):
        current[(time >= edge + offset) & (time < edge + offset + width)] += amplitude
    return time, current


def test_comparison_charges_known_answer():
    # the last pulse starts 300 ps after its edge, inside its own window, which ends 375 ps after the edge
    edges = 100e-12 + 500e-12 * np.arange(1, 5)
    time, current = pulses(edges, [-20e-12, 0, 10e-12, 300e-12], [10e-12, 20e-12, 30e-12, 40e-12])
    charges = model.comparison_charges(time, current, edges, 500e-12)
    assert charges == pytest.approx(50e-6 * np.array([10, 20, 30, 40]) * 1e-12, rel=0.03)
    time, current = pulses(edges, [-20e-12, 0, 10e-12, 400e-12], [10e-12, 20e-12, 30e-12, 40e-12])
    assert model.comparison_charges(time, current, edges, 500e-12)[3] == pytest.approx(0.0, abs=1e-18)


def charges_of(factors, offset, current=50e-6, skews=model.CHARGE_SKEWS):
    factors = np.asarray(factors)
    return [current * factors * (skew - offset) for skew in skews]


def test_charge_fit_known_answer_in_either_order():
    factors = [0.2, 0.5, 0.7, 0.9, 1.1, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2, 1.2]
    charges = charges_of(factors, -1.5e-12)
    for order in ((0, 1, 2), (2, 0, 1)):
        skews = [model.CHARGE_SKEWS[k] for k in order]
        found, gain, offset = model.charge_fit(skews, [charges[k] for k in order], 50e-6)
        assert found == pytest.approx(factors, rel=1e-6)
        assert gain == pytest.approx(1.2, rel=1e-6)
        assert offset == pytest.approx(-1.5e-12, rel=1e-6)


def test_charge_fit_takes_each_comparison_at_its_own_current():
    # the pump gives 60 uA at the -20 ps skew's comparisons and 40 uA elsewhere, each delivering I * e
    currents = np.where(np.array(model.CHARGE_SKEWS)[:, None] < -15e-12, 60e-6, 40e-6) * np.ones((1, 10))
    charges = currents * np.array(model.CHARGE_SKEWS)[:, None]
    found, gain, offset = model.charge_fit(model.CHARGE_SKEWS, charges, currents)
    assert found == pytest.approx(np.ones(10), rel=1e-6) and gain == pytest.approx(1.0, rel=1e-6)
    assert offset == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(model.measure.MeasureError, match="positive"):
        model.charge_fit(model.CHARGE_SKEWS, charges, -currents)


def test_charge_fit_fails_on_a_swapped_sign_or_a_garbled_run():
    charges = charges_of([1.0] * 10, 0.0)
    with pytest.raises(model.measure.MeasureError, match="skew's sign"):
        model.charge_fit(model.CHARGE_SKEWS, [-row for row in charges], 50e-6)
    charges[1][3] = math.nan
    with pytest.raises(model.measure.MeasureError):
        model.charge_fit(model.CHARGE_SKEWS, charges, 50e-6)
    with pytest.raises(model.measure.MeasureError):
        model.charge_fit(model.CHARGE_SKEWS, [row[:4] for row in charges_of([1.0] * 10, 0.0)], 50e-6)
    with pytest.raises(model.measure.MeasureError):
        model.charge_fit([0.0, 0.0, 0.0], charges_of([1.0] * 10, 0.0), 50e-6)


def lag_samples(lag, first=60e-12, last=62e-12, step=1.0e-9, spacing=250e-12, stop=3.6e-9):
    times = np.arange(0.3e-9, stop, spacing)
    delays = np.where(times < step, first, last + (first - last) * np.exp(-(times - step) / lag))
    return times, delays


@pytest.mark.parametrize("lag", [0.2e-9, 0.4e-9])
@pytest.mark.parametrize("levels", [(60e-12, 62e-12), (62e-12, 60e-12)])
def test_lag_fit_known_answer(lag, levels):
    times, delays = lag_samples(lag, *levels)
    found, first, last = model.lag_fit(times, delays, 1.0e-9)
    assert found == pytest.approx(lag, rel=0.01)
    assert (first, last) == pytest.approx(levels, rel=1e-3)


def test_lag_fit_fails_on_no_step_or_no_settling():
    times, delays = lag_samples(0.4e-9, 60e-12, 60e-12)
    with pytest.raises(model.measure.MeasureError, match="inside its spread"):
        model.lag_fit(times, delays, 1.0e-9)
    times, delays = lag_samples(5e-9)
    with pytest.raises(model.measure.MeasureError):
        model.lag_fit(times, delays, 1.0e-9)
    with pytest.raises(model.measure.MeasureError):
        model.lag_fit(times[:3], delays[:3], 1.0e-9)


def test_cell_samples_known_answer():
    time = np.arange(0, 1.5e-9, 1e-12)
    inputs = (((time - 100e-12) % 500e-12) < 250e-12) & (time >= 100e-12)
    outputs = (((time - 160e-12) % 500e-12) < 250e-12) & (time >= 160e-12)
    samples = model.cell_samples(time, inputs * 0.7, outputs * 0.7, 0.35)
    assert [delay for _, delay in samples] == pytest.approx([60e-12] * 3, abs=0.01e-12)
    assert [at for at, _ in samples] == pytest.approx([129.5e-12, 629.5e-12, 1129.5e-12], abs=1.5e-12)


def test_line_error_and_band_disagreements():
    fit = linear_fit()
    line = np.array([fit.line_delay(0.55, band) for band in range(8)])
    assert model.line_errors(fit, line * 1.01) == pytest.approx(np.full(8, 100 * (1 / 1.01 - 1)), rel=1e-6)
    assert model.disagreements(fit, line, [2e9, 1 / 560e-12]) == []
    # the bench's band 2 is 3 ps longer, past 500 - 6 ps, so at 2 GHz the band test keeps band 1 and so does the
    # model; with the bench's band 1 longer than 494 ps the band test keeps band 0
    line[2] += 3e-12
    assert model.disagreements(fit, line, [2e9]) == []
    line[1] = 495e-12
    line[2] = 500e-12
    assert model.disagreements(fit, line, [2e9]) == [(2e9, 1, 0)]
    line[0] = 500e-12
    assert model.disagreements(fit, line, [2e9]) == [(2e9, 1, None)]
    # an arbiter threshold of -8 ps moves the band test for both lines alike, and only a test at another
    # threshold than the model's tells them apart
    fit = dataclasses.replace(linear_fit(), skew=(0.0, 6e-12, -8e-12))
    line = np.array([fit.line_delay(0.55, band) for band in range(8)])
    line[2] = 493e-12
    assert model.search(fit, 2e9) == 1
    assert model.disagreements(fit, line, [2e9]) == []
    assert model.disagreements(fit, line, [2e9], skew=6e-12) == [(2e9, 1, 2)]
    with pytest.raises(model.ModelError):
        model.line_errors(fit, np.full(8, math.inf))
    with pytest.raises(model.ModelError):
        model.line_errors(fit, line[:7])


def test_motion_response_known_answer_and_sign():
    held = np.full(12, 2e-18)
    stepped = held.copy()
    stepped[6:9] += [-1e-16, -5e-16, -2e-16]
    shares = model.motion_response(held, stepped, 6, 4, -0.01)
    assert shares == pytest.approx((1e-14, 5e-14, 2e-14, 0.0))
    assert model.motion_response(held, stepped, 6, 4, 0.01) == pytest.approx((-1e-14, -5e-14, -2e-14, 0.0))


@pytest.mark.parametrize("held, stepped, first, count, step", [
    (np.zeros(12), np.zeros(11), 6, 4, -0.01),
    (np.zeros(12), np.r_[np.zeros(11), np.nan], 6, 4, -0.01),
    (np.zeros(12), np.r_[np.zeros(6), -np.ones(6) * 1e-16], 6, 4, 0.0),
    (np.zeros(12), np.r_[np.zeros(6), -np.ones(6) * 1e-16], 6, 8, -0.01),
    (np.zeros(12), np.r_[1e-16, np.zeros(5), -np.ones(6) * 1e-16], 6, 4, -0.01),
])
def test_motion_response_fails_on_a_garbled_run(held, stepped, first, count, step):
    with pytest.raises(measure.MeasureError):
        model.motion_response(held, stepped, first, count, step)


def test_motion_response_moves_the_error_with_the_last_step():
    # a = 0.1; a share of 0.1 pF a comparison later adds a tenth of the last move: 0.9, then 0.8 of the start
    fit = with_fields(linear_fit(), motion=(0.0, 0.1e-12), motion_code=0)
    errors = model.track(fit, 2e9, 0, 0, [20e-12], 3)
    assert errors[1] / errors[0] == pytest.approx(0.9, rel=1e-6)
    assert errors[2] / errors[0] == pytest.approx(0.8, rel=1e-6)


def test_motion_response_on_the_step_adds_to_the_loop_capacitor():
    fit = with_fields(linear_fit(), motion=(-0.25e-12,), motion_code=0)
    errors = model.track(fit, 2e9, 0, 0, [20e-12], 4)
    assert errors[1:] / errors[:-1] == pytest.approx(np.full(3, 0.92), rel=1e-6)
    fit = with_fields(linear_fit(), motion=(-0.25e-12, 0.15e-12), motion_code=0)
    assert fit.c_eff(0) == pytest.approx(1.1e-12)
    assert model.loop_gain(fit, 2e9, 0, 0) == pytest.approx(0.1 / 1.1, rel=1e-6)


def test_motion_response_follows_the_units_of_the_code():
    # code 7 holds 12 units and code 12 holds 17; the node's own share stays
    fit = with_fields(linear_fit(), motion=(-6e-15, 120e-15, 60e-15), motion_code=7)
    assert fit.motion_at(7) == pytest.approx((-6e-15, 120e-15, 60e-15))
    assert fit.motion_at(12) == pytest.approx((-6e-15, 170e-15, 85e-15))
    assert fit.c_eff(12) == pytest.approx(1e-12 + 6e-15 - 255e-15)
    with pytest.raises(model.ModelError):
        fit.motion_at(16)


def test_fit_keeps_its_motion_response_and_refuses_one_that_eats_the_capacitor(tmp_path):
    path = tmp_path / "fit.json"
    with_fields(linear_fit(), motion=(-5e-15, 60e-15, 20e-15)).save(path)
    assert model.Fit.load(path).motion == pytest.approx((-5e-15, 60e-15, 20e-15))
    with pytest.raises(model.ModelError):
        with_fields(linear_fit(), motion=(0.0, 0.6e-12), motion_code=0)


def test_runs_hold_at_most_their_workers_and_let_the_lower_rank_go_first():
    held, most, order = [0], [0], []
    lock, gate = threading.Lock(), threading.Event()

    def job(name):
        with lock:
            held[0] += 1
            most[0] = max(most[0], held[0])
        gate.wait(5)
        with lock:
            held[0] -= 1
            order.append(name)
        return name

    with model.Runs(2) as runs:
        first = [runs.simulate(job, f"first{index}") for index in range(2)]
        while held[0] < 2:
            time.sleep(0.01)
        waiting = [runs.simulate(job, "late", rank=2), runs.simulate(job, "early", rank=0),
                   runs.simulate(job, "middle", rank=1)]
        time.sleep(0.1)
        gate.set()
        assert [job.result() for job in first + waiting] == ["first0", "first1", "late", "early", "middle"]
    assert most[0] == 2
    assert order.index("early") < order.index("middle") < order.index("late")
    with pytest.raises(model.ModelError):
        model.Runs(-1)


@pytest.mark.parametrize("edges", [{0: 0.3e-12, 1: 7.9e-12, 2: -9.9e-12}, {0: -3.6e-12, 1: 2.1e-12, 2: -2.2e-12},
                                   {0: 1.1e-12, 1: 6.1e-12, 2: -6.3e-12}])
def test_coarse_and_fine_runs_give_the_threshold_of_a_whole_ramp(monkeypatch, tmp_path, edges):
    monkeypatch.setattr(model.arbiter, "run", synthetic_arbiter(edges, []))
    monkeypatch.setattr(model.arbiter, "transistors", lambda deck: 1)
    skew, _ = model.arbiter_run({"vdd": 0.7}, tmp_path, 0.4, 2, 40e-12)
    grid = np.arange(-model.ARBITER_SPAN, model.ARBITER_SPAN + model.ARBITER_STEP / 2, model.ARBITER_STEP)
    for wsel, centre in enumerate(model.ARBITER_NOMINAL):
        ramp = centre + grid
        assert skew[wsel] == pytest.approx(model.arbiter.threshold(ramp, ramp > edges[wsel]), abs=1e-16)
