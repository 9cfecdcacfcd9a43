from pathlib import Path

import numpy as np
import pytest

from vibra import arbiter, measure

PS = 1e-12
CASES = Path(__file__).parent / "cases"


def steps(first, count):
    return first + arbiter.STEP * np.arange(count)


def test_threshold_known_answer():
    skews = steps(-2 * PS, 21)
    assert arbiter.threshold(skews, skews > 1.1 * PS) == pytest.approx(1.25 * PS, abs=1e-16)


def test_threshold_keeps_the_sign():
    skews = steps(-8 * PS, 13)
    assert arbiter.threshold(skews, skews > -6.4 * PS) == pytest.approx(-6.25 * PS, abs=1e-16)


def test_threshold_rejects_late_turning_off():
    skews = steps(0, 9)
    with pytest.raises(measure.MeasureError, match="once"):
        arbiter.threshold(skews, skews < 1 * PS)


def test_threshold_rejects_a_second_flip():
    skews = steps(0, 9)
    lates = skews > 0.6 * PS
    lates[6] = False
    with pytest.raises(measure.MeasureError, match="once"):
        arbiter.threshold(skews, lates)


@pytest.mark.parametrize("late, direction", [(False, 1), (True, -1)])
def test_threshold_outside_the_ramp_says_which_way(late, direction):
    skews = steps(0, 5)
    with pytest.raises(arbiter.OutOfRange) as caught:
        arbiter.threshold(skews, np.full(5, late))
    assert caught.value.direction == direction


@pytest.mark.parametrize("skews, lates", [
    ([0, 2 * PS, 1 * PS], [False, True, True]),
    ([0, float("nan"), 1 * PS], [False, True, True]),
    ([0, 1 * PS, 2 * PS], [0, 1, 1]),
    ([0, 1 * PS, 2 * PS], [False, True]),
])
def test_threshold_rejects_garbled_input(skews, lates):
    with pytest.raises(measure.MeasureError):
        arbiter.threshold(skews, np.asarray(lates))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_offset_in_both_orders(order):
    assert arbiter.worst_offset([0.3 * PS, -1.2 * PS, 0.5 * PS][::order]) == pytest.approx(1.2 * PS, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_window_edges_in_both_orders(order):
    least, largest = arbiter.window_edges([5.2 * PS, -6.8 * PS, 6.1 * PS, -5.1 * PS][::order])
    assert least == pytest.approx(5.1 * PS, rel=1e-9) and largest == pytest.approx(6.8 * PS, rel=1e-9)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        arbiter.worst_offset([])
    with pytest.raises(measure.MeasureError):
        arbiter.window_edges([])


def truth():
    return [(skew, error, error > skew) for skew in arbiter.SETTINGS for error in arbiter.ANSWERS]


def test_truth_errors_counts_wrong_entries():
    table = truth()
    assert arbiter.truth_errors(table) == 0
    skew, error, late = table[7]
    table[7] = (skew, error, not late)
    assert arbiter.truth_errors(table) == 1


def test_truth_table_tie_has_no_known_answer():
    assert arbiter.truth_errors([(0.0, 0.0, True), (0.0, 0.0, False)]) == 0
    assert arbiter.truth_errors([(0.0, 0.0, True), (0.0, 3 * PS, False)]) == 1


def test_empty_truth_table_fails():
    with pytest.raises(measure.MeasureError):
        arbiter.truth_errors([])


CENTRES = [0.3 * PS, 5.8 * PS, -5.1 * PS]


@pytest.mark.parametrize("ramps, guards", [
    ((True, True, True), 1),
    ((True, True, False), 2),
    ((False, True, True), 1),
    ((True, False, True), 1),
    ((False, False, True), 1),
])
def test_plan_guards_only_a_ramp_that_starts_on_the_other_side(ramps, guards):
    for points, table in ((5, False), (9, True)):
        cycles = arbiter.plan(CENTRES, points, table, ramps)
        roles = [role for _, _, role in cycles]
        assert roles.count("settle") == arbiter.SETTLE and roles.count("guard") == guards
        assert len(cycles) == arbiter.SETTLE + guards + sum(ramps) * points + 15 * table


@pytest.mark.parametrize("ramps", [(True, True, True), (True, True, False), (False, True, True), (True, False, False)])
def test_plan_approaches_each_threshold_from_its_side(ramps):
    """An ideal arbiter with its thresholds at the centres: wsel1 is met from late, the others from early."""
    cycles = arbiter.plan(CENTRES, 5, False, ramps)
    lates = [skew > CENTRES[setting] for skew, setting, _ in cycles]
    for setting in range(3):
        steps = [index for index, (_, _, role) in enumerate(cycles) if role == setting]
        assert bool(steps) == ramps[setting]
        if steps:
            assert lates[steps[0] - 1] == (setting == 2)


def test_plan_without_a_ramp_fails():
    with pytest.raises(measure.MeasureError):
        arbiter.plan(CENTRES, 5, False, (False, False, False))


def ideal(truth, calls):
    """A stand-in for one bench run: an arbiter that is late exactly above the true thresholds."""
    def run(env, folder, vctrl, band, frequency, centres, points, table, seed=None, ramps=(True, True, True)):
        calls.append((list(centres), ramps, table))
        cycles = arbiter.plan(centres, points, table, ramps)
        skews = np.array([skew for skew, _, _ in cycles])
        limits = [truth[setting] for _, setting, _ in cycles]
        return skews, skews > np.array(limits), cycles, 1.0
    return run


def test_find_runs_again_only_the_ramp_that_missed(monkeypatch):
    truth = [0.6 * PS, 9.4 * PS, -5.9 * PS]
    calls = []
    monkeypatch.setattr(arbiter, "ramp", ideal(truth, calls))
    found, entries, cpu = arbiter.find(None, "unused", 0.4, 0, 2e9, [0.5 * PS, 6.1 * PS, -6.0 * PS], 5, table=True)
    assert [ramps for _, ramps, _ in calls] == [(True, True, True), (False, True, False), (False, True, False)]
    assert [table for _, _, table in calls] == [True, False, False]
    for value, expected in zip(found, truth):
        assert abs(value - expected) <= arbiter.STEP / 2 + 1e-16
    assert len(entries) == 15 and cpu == 3.0


def test_find_gives_up_after_its_moves(monkeypatch):
    monkeypatch.setattr(arbiter, "ramp", ideal([0.0, 30 * PS, -6 * PS], []))
    with pytest.raises(measure.MeasureError, match="outside"):
        arbiter.find(None, "unused", 0.4, 0, 2e9, [0.0, 6 * PS, -6 * PS], 5)


def waveform(path, cycles, period, lead, threshold_of, path_offset=0.4 * PS, vdd=0.7):
    """A written run: pin edges at the planned skews plus a path offset, late from the given thresholds."""
    time = np.arange(0, lead + (len(cycles) + 0.5) * period, 1 * PS)
    columns = {name: np.zeros_like(time) for name in ("ref", "fb", "late", "w0", "w1")}
    for index, (skew, setting, _) in enumerate(cycles):
        start = lead + index * period
        edge = start + 30 * PS
        arrival = edge + skew + path_offset
        inside = (time >= start) & (time < start + period)
        high = inside & (time < start + period / 2)
        columns["ref"][high] = np.clip((time[high] - edge) / (4 * PS) + 0.5, 0, 1) * vdd
        columns["fb"][high] = np.clip((time[high] - arrival) / (4 * PS) + 0.5, 0, 1) * vdd
        columns["w0"][inside] = vdd * (setting == 1)
        columns["w1"][inside] = vdd * (setting == 2)
        columns["late"][inside & (time > edge + 20 * PS)] = vdd * (skew + path_offset > threshold_of[setting])
    lines = ["time v(lb000) v(lb360) v(late) v(w0) v(w1)"]
    for row in zip(time, *columns.values()):
        lines.append(" ".join(f"{value:.9e}" for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def test_decisions_and_thresholds_known_answer(tmp_path):
    period, lead = 500 * PS, 1000 * PS
    truth_values = [0.6 * PS, 5.9 * PS, -5.3 * PS]
    cycles = arbiter.plan([0.5 * PS, 6 * PS, -5.5 * PS], 9, False)
    waveform(tmp_path / "run.txt", cycles, period, lead, truth_values)
    skews, lates, offset = arbiter.decisions(tmp_path / "run.txt", cycles, period, lead, 0.7)
    assert offset == pytest.approx(0.4 * PS, abs=0.02 * PS)
    found = arbiter.thresholds(skews, lates, cycles)
    for value, expected in zip(found, truth_values):
        assert abs(value - expected) <= arbiter.STEP / 2 + 1e-16


def test_decisions_catch_a_wrong_setting(tmp_path):
    period, lead = 500 * PS, 1000 * PS
    cycles = arbiter.plan([0.5 * PS, 6 * PS, -5.5 * PS], 5, False)
    waveform(tmp_path / "run.txt", cycles, period, lead, [0.6 * PS, 5.9 * PS, -5.3 * PS])
    swapped = [(skew, {1: 2, 2: 1}.get(setting, setting), role) for skew, setting, role in cycles]
    with pytest.raises(measure.MeasureError, match="setting"):
        arbiter.decisions(tmp_path / "run.txt", swapped, period, lead, 0.7)


def test_decisions_fail_on_a_missing_or_garbled_table(tmp_path):
    cycles = arbiter.plan([0.0, 6 * PS, -6 * PS], 5, False)
    with pytest.raises(measure.MeasureError):
        arbiter.decisions(tmp_path / "absent.txt", cycles, 500 * PS, 1000 * PS, 0.7)
    with pytest.raises(measure.MeasureError):
        arbiter.decisions(CASES / "measure_garbled.txt", cycles, 500 * PS, 1000 * PS, 0.7)


def test_lock_vctrl_known_answer():
    vctrl = np.array([0.70, 0.63, 0.56, 0.49, 0.42])
    delays = 20e-12 / (vctrl - 0.2)
    assert arbiter.lock_vctrl(vctrl, delays, 50e-12) == pytest.approx(0.6, abs=1e-6)
    assert arbiter.lock_vctrl(vctrl[::-1], delays[::-1], 50e-12) == pytest.approx(0.6, abs=1e-6)


def test_lock_vctrl_outside_the_steps_fails():
    vctrl = np.array([0.70, 0.63, 0.56])
    with pytest.raises(measure.MeasureError, match="outside"):
        arbiter.lock_vctrl(vctrl, 20e-12 / (vctrl - 0.2), 200e-12)
