import math
import re
from pathlib import Path

import numpy as np
import pytest

from vibra import delay_line, measure, spacing, spice

CELLS = np.array([62.5, 62.5, 65.5, 62.5, 59.5, 62.5, 62.5, 62.5]) * 1e-12
BUFFERS = np.array([10, 10, 10, 11, 10, 10, 10, 10]) * 1e-12
EXPECTED = np.array([0, 0, 3, 1, -4, 0, 0, 0]) * 1e-12


def one_pass(start=0.0):
    taps = start + np.concatenate(([0.0], np.cumsum(CELLS)))
    return taps, taps[1:] + BUFFERS


def test_spacing_errors_known_pattern():
    taps, phases = one_pass(1e-9)
    assert np.allclose(spacing.spacing_errors(taps, phases), EXPECTED, atol=1e-16)


def test_spacing_errors_remove_common_scaling():
    stretched = np.concatenate(([0.0], np.cumsum(CELLS * 1.04)))
    wide = spacing.spacing_errors(stretched, stretched[1:] + BUFFERS)
    assert np.allclose(wide, np.array([0, 0, 3.12, 1, -4.12, 0, 0, 0]) * 1e-12, atol=1e-16)


def test_swapped_phases_are_caught():
    taps, phases = one_pass()
    swapped = phases.copy()
    swapped[[1, 2]] = swapped[[2, 1]]
    with pytest.raises(measure.MeasureError):
        spacing.spacing_errors(taps, swapped)
    edges = [np.array([t, t + 500e-12]) for t in taps]
    outputs = [np.array([t, t + 500e-12]) for t in swapped]
    outputs[1], outputs[2] = outputs[2], outputs[1]
    with pytest.raises(measure.MeasureError):
        spacing.cycle(edges, outputs[::-1], 500e-12)


def test_worst_in_either_order():
    small = EXPECTED.copy()
    large = EXPECTED.copy()
    large[6] = -4.5e-12
    small[4] = -4.4e-12
    for errors, seed in (([small, large], 1), ([large, small], 0)):
        value, found_seed, found_spacing = spacing.worst(errors)
        assert value == pytest.approx(4.5e-12, rel=1e-6, abs=1e-18)
        assert (found_seed, found_spacing) == (seed, 6)


def test_worst_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        spacing.worst([EXPECTED[:7]])
    with pytest.raises(measure.MeasureError):
        spacing.worst([np.full(8, np.nan)])


def passes(count, period=500e-12):
    """Tap and phase edge lists of count passes of the line, one a period."""
    starts = period * np.arange(count)
    taps = [starts + t for t in one_pass()[0]]
    phases = [starts + p for p in one_pass()[1]]
    return taps, phases


def test_cycle_takes_the_pass_launched_after_the_given_time():
    period = 500e-12
    taps, phases = passes(3)
    found_taps, found_phases = spacing.cycle(taps, phases, period, after=period / 2)
    assert found_taps[0] == pytest.approx(period, rel=1e-6, abs=1e-18)
    assert np.allclose(found_phases, one_pass(period)[1])
    first, _ = spacing.cycle(taps, phases, period)
    assert first[0] == pytest.approx(0.0, abs=1e-18)


def test_cycle_fails_on_a_pass_cut_short_rather_than_taking_another():
    period = 500e-12
    taps, phases = passes(2)
    phases[-1] = phases[-1][:1]
    with pytest.raises(measure.MeasureError, match="not complete"):
        spacing.cycle(taps, phases, period, after=period / 2)
    with pytest.raises(measure.MeasureError, match="no ck000 edge"):
        spacing.cycle(taps, phases, period, after=2 * period)


def test_cycle_fails_on_a_lost_edge():
    period = 500e-12
    taps, phases = passes(2)
    taps[4] = taps[4][:0]
    with pytest.raises(measure.MeasureError):
        spacing.cycle(taps, phases, period)


def test_spread_known_sigma_without_the_repeated_pattern():
    random = np.array([1.0, -1.0, 1.0, -1.0, 1.0, -1.0, 1.0, -1.0]) * 1e-12
    repeated = np.array([0.5, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, -0.5]) * 1e-12
    values = np.array([62.5e-12 + repeated + random, 70e-12 + repeated - random])
    assert spacing.spread(values) == pytest.approx(4e-12 / np.sqrt(7), rel=1e-6, abs=1e-18)
    assert spacing.spread(values[:, ::-1]) == pytest.approx(4e-12 / np.sqrt(7), rel=1e-6, abs=1e-18)


def test_pattern_takes_the_largest_mean_in_either_sign():
    errors = np.array([EXPECTED, EXPECTED * 0.5])
    assert spacing.pattern(errors) == pytest.approx(3e-12, rel=1e-6, abs=1e-18)
    assert spacing.pattern(-errors) == pytest.approx(3e-12, rel=1e-6, abs=1e-18)
    with pytest.raises(measure.MeasureError):
        spacing.pattern(errors[:, :7])


def test_read_edges_fails_on_a_garbled_table(tmp_path):
    names = ["time"] + [f"v({name})" for name in spacing.TAPS + spacing.PHASES] + ["i(vup)", "i(vdown)"]
    rows = [" ".join(names), " ".join(["0"] * len(names)), " ".join(["1e-12"] + ["0.7"] * (len(names) - 2)) + " x"]
    path = tmp_path / "spacing.txt"
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError):
        spacing.read_edges(path, 0.7)
    with pytest.raises(measure.MeasureError):
        spacing.read_edges(tmp_path / "missing.txt", 0.7)


def test_kept_band_is_the_slowest_passing_band_run():
    period = 500e-12
    assert spacing.kept_band({2: 414e-12, 5: 629e-12, 3: 484e-12, 4: 557e-12}, period) == 3
    assert spacing.kept_band({2: 283e-12, 5: 413e-12, 6: 457e-12, 7: 502e-12}, period) == 6
    assert spacing.kept_band({0: 391e-12, 1: 485e-12, 2: 588e-12, 5: math.inf}, period) == 1
    with pytest.raises(measure.MeasureError, match="band 0 fails"):
        spacing.kept_band({0: 520e-12, 1: 600e-12}, period)
    with pytest.raises(measure.MeasureError, match="does not rise"):
        spacing.kept_band({2: 414e-12, 3: 400e-12}, period)


def fake_staircase(delays, calls):
    def staircase(env, steps, name, folder, period=None, hold=None):
        calls.append((name, steps))
        found = np.array([delays[(round(v, 4), band)] for v, band in steps])
        nodes = np.array([[v - 0.2, v - 0.1] for v, _ in steps])
        return found, np.zeros(len(steps)), nodes, 1.0
    return staircase


@pytest.mark.parametrize("kept, second", [(1, (0, 1)), (3, (3, 4)), (6, (6, 7))])
def test_search_band_runs_two_staircases_that_bracket_the_band(monkeypatch, kept, second):
    period = 500e-12
    vpre = 0.48
    ladder = {(vpre, band): (450e-12 + 10e-12 * (band - kept)) * (1 if band <= kept else 1.2) for band in range(8)}
    calls = []
    monkeypatch.setattr(delay_line, "staircase", fake_staircase(ladder, calls))
    band, cpu = spacing.search_band({}, "unused", vpre, period)
    assert band == kept and cpu == 2.0
    assert [[b for _, b in steps] for _, steps in calls] == [[2, 5], list(second)]


def test_lock_searches_the_band_then_runs_the_lock_staircase(monkeypatch):
    period = 500e-12
    vpre = 0.48
    line = {(round(vpre - offset, 4), 3): delay for offset, delay in ((0.0, 484e-12), (0.08, 580e-12),
                                                                      (0.16, 764e-12))}
    line.update({(vpre, band): 484e-12 * 1.17 ** (band - 3) for band in range(8) if band != 3})
    calls = []
    monkeypatch.setattr(delay_line, "staircase", fake_staircase(line, calls))
    monkeypatch.setattr(delay_line, "preset", lambda env, folder: (vpre, 0.5))
    band, vctrl, start, cpu = spacing.lock({}, "unused", 1 / period)
    assert band == 3 and [name for name, _ in calls] == ["bands25", "bands34", "lock"] and cpu == 3.5
    rate = (1 / 580e-12 - 1 / 484e-12) / -0.08
    assert vctrl == pytest.approx(vpre + (1 / period - 1 / 484e-12) / rate, rel=1e-9, abs=1e-12)
    assert start == pytest.approx([vctrl - 0.2, vctrl - 0.1], rel=1e-9, abs=1e-12)


def waveform(text):
    pairs = re.findall(r"(\S+) (0|\{vdd\}|\{[0-9.]+\*vdd\})", text[len("pwl("):-1])
    return [(float(t), 1.0 if v == "{vdd}" else 0.0 if v == "0" else float(v[1:-5])) for t, v in pairs]


def test_reference_from_zero_is_the_delay_line_clock():
    period = 500e-12
    assert spacing.reference(period, 0.0, 2e-9) == delay_line.clock(period, 2.5e-9)


def test_reference_from_a_kept_state_is_the_same_wave_shifted():
    period = 500e-12
    whole = waveform(spacing.reference(period, 0.0, 4.5e-9))
    start = 2.335e-9
    later = waveform(spacing.reference(period, start, 1.2e-9))
    assert later[0] == (0.0, 0.0)
    assert later[1][0] == pytest.approx(2.55e-9 - start, abs=1e-16) and later[2] == pytest.approx(
        (2.565e-9 - start, 1.0), abs=1e-16)
    times, levels = np.array([t for t, _ in whole]), np.array([v for _, v in whole])
    for t, v in later[1:]:
        assert np.interp(t + start, times, levels) == pytest.approx(v, abs=1e-9)
    ramp = waveform(spacing.reference(period, 2.3075e-9, 1e-9))
    assert ramp[0] == pytest.approx((0.0, 0.5), abs=1e-6)


def test_settle_moment_is_after_a_fall_before_the_launch():
    period = 500e-12
    moment = spacing.settle_moment(period)
    fall = spacing.REFERENCE_DELAY + (spacing.SETTLE_CYCLES + 0.5) * period
    assert fall + delay_line.EDGE < moment < fall + period / 4


def write_state(path, rows):
    names = ["time", "vdd", "ck000", "n.xline.xc045.nn_s1#di"] + list(spacing.BIAS) + [
        n for n in spacing.TAPS + spacing.PHASES if n != "ck000"] + ["time", "vsupply#branch"]
    lines = [" ".join(names)] + [" ".join(row(len(names), k)) for k, row in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return names


def test_read_state_keeps_the_last_row_of_the_circuit_nodes(tmp_path):
    path = tmp_path / "state.txt"
    names = write_state(path, [lambda n, k: ["0.1"] * n, lambda n, k: [f"{0.01 * i:.2f}" for i in range(n)]])
    state = spacing.read_state(path)
    assert state["ck000"] == pytest.approx(0.02) and state["vbp"] == pytest.approx(0.04)
    assert "vdd" not in state and "time" not in state and not any("#" in name for name in state)
    assert len(state) == len(names) - 5


def test_read_state_refuses_a_garbled_or_missing_table(tmp_path):
    path = tmp_path / "state.txt"
    write_state(path, [lambda n, k: ["0.1"] * n, lambda n, k: ["0.1"] * (n - 1)])
    with pytest.raises(measure.MeasureError, match="fields"):
        spacing.read_state(path)
    write_state(path, [lambda n, k: ["0.1"] * n, lambda n, k: ["nan"] * n])
    with pytest.raises(measure.MeasureError):
        spacing.read_state(path)
    path.write_text("time vdd ck000\n0 0.7 0.1\n1e-12 0.7 0.2\n")
    with pytest.raises(measure.MeasureError, match="absent"):
        spacing.read_state(path)
    with pytest.raises(measure.MeasureError):
        spacing.read_state(tmp_path / "missing.txt")


def test_initial_writes_eight_nodes_a_line():
    values = {f"n{k}": 0.1 * k for k in range(10)}
    lines = spacing.initial(values)
    assert len(lines) == 2 and lines[0].startswith(".ic v(n0)=0 v(n1)=0.1") and lines[1].count("v(") == 2
    assert spacing.initial({"vbp": 0.3}, ".nodeset") == [".nodeset v(vbp)=0.3"]


def test_simulate_repeats_a_collapsed_run_at_the_safe_step(monkeypatch):
    steps = []

    def bench(env, deck, folder, parents=(), params=None, seed=None, extra=()):
        steps.append(params["step"])
        if params["step"] > spacing.SAFE_STEP:
            raise spice.SimulationError("seed3/spacing.sp failed: doAnalyses: TRAN:  Timestep too small; time = 3e-10")
        return "", 4.0

    monkeypatch.setattr(spice, "bench", bench)
    assert spacing.simulate({}, "seed3", {"stop": 1e-9}, 3) >= 4.0
    assert steps == [spacing.MAX_STEP, spacing.SAFE_STEP] and spacing.MAX_STEP > spacing.SAFE_STEP


def test_simulate_does_not_repeat_other_failures(monkeypatch):
    steps = []

    def bench(env, deck, folder, parents=(), params=None, seed=None, extra=()):
        steps.append(params["step"])
        raise spice.SimulationError("seed3/spacing.sp failed: singular matrix")

    monkeypatch.setattr(spice, "bench", bench)
    with pytest.raises(spice.SimulationError, match="singular"):
        spacing.simulate({}, "seed3", {"stop": 1e-9}, 3)
    assert steps == [spacing.MAX_STEP]


def write_run(path, period, launches):
    """A spacing table whose taps and phases rise on 2 ps ramps, crossing mid-rail 1 ps after each launch plus the
    known pass offsets."""
    taps, phases = one_pass()
    time = np.arange(0, launches[-1] + 2 * period, 1e-12)
    columns = {}
    for name, offset in zip(spacing.TAPS + spacing.PHASES, list(taps) + list(phases)):
        level = np.zeros_like(time)
        for launch in launches:
            rise = launch + offset
            level += np.clip((time - rise) / 2e-12, 0, 1) - np.clip((time - rise - period / 2) / 2e-12, 0, 1)
        columns[f"v({name})"] = 0.7 * level
    columns["i(vup)"] = columns["i(vdown)"] = np.full_like(time, 1e-3)
    names = ["time"] + list(columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                for row in zip(time, *[columns[name] for name in names[1:]])]
    path.write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("launch", [2, 4])
def test_seed_run_measures_the_chosen_launch_and_stops_after_it(monkeypatch, tmp_path, launch):
    period = 500e-12
    calls = []

    def simulate(env, run_folder, params, seed=None, extra=()):
        calls.append(params)
        Path(run_folder).mkdir(parents=True, exist_ok=True)
        write_run(Path(run_folder) / "spacing.txt", period, [50e-12 + k * period for k in range(launch)])
        return 1.0

    monkeypatch.setattr(spacing, "simulate", simulate)
    state = {name: 0.1 for name in spacing.BIAS}
    shift = {name: 0.01 for name in spacing.BIAS}
    taps, phases, stage, cpu, _ = spacing.seed_run({"vdd": 0.7}, tmp_path, 5, 3, 0.47, period, state, shift, launch)
    assert taps[0] == pytest.approx(51e-12 + (launch - 1) * period, abs=0.2e-12)
    assert np.allclose(phases - taps[1:], BUFFERS, atol=0.2e-12)
    assert calls[0]["armed"] == pytest.approx((launch + 0.1) * period, rel=1e-9)
    assert calls[0]["stop"] == pytest.approx((launch + 0.7) * period, rel=1e-9)
    assert stage == pytest.approx(1e-3, rel=1e-9) and cpu == 1.0
