import numpy as np
import pytest

from vibra import arbiter, measure

PS = 1e-12


@pytest.mark.parametrize("frequency, value", [(1.8e9, 3), (2.0e9, 1), (2.2e9, 0), (2.4e9, 0), (1.4e9, 3)])
def test_kcode_puts_one_stage_nearest_6_ps(frequency, value):
    assert arbiter.kcode(frequency) == value


def test_kcode_rejects_a_missing_frequency():
    with pytest.raises(measure.MeasureError):
        arbiter.kcode(0)


@pytest.mark.parametrize("flip, bits", [(13, 5), (20, 5), (38, 6), (1, 6)])
def test_search_keeps_the_largest_early_code(flip, bits):
    code, trials = arbiter.search(lambda value: value >= flip, bits)
    assert code == flip - 1
    assert len(trials) == bits
    assert trials[0][0] == 1 << (bits - 1)


def test_search_trials_follow_the_decisions():
    _, trials = arbiter.search(lambda value: value >= 13, 5)
    assert [trial for trial, _ in trials] == [16, 8, 12, 14, 13]
    assert [all(lates) for _, lates in trials] == [True, False, False, True, True]


def test_search_counts_a_tie_as_late():
    answers = iter([True, True, False, False] + [False] * 16)
    code, _ = arbiter.search(lambda value: next(answers), 5)
    assert code == 15


@pytest.mark.parametrize("flip, end", [(0, True), (32, True), (16, False)])
def test_search_end_is_reported(flip, end):
    code, _ = arbiter.search(lambda value: value >= flip, 5)
    assert arbiter.at_end(code, 5) is end


def test_decisions_extend_beyond_the_codes_run():
    decide = arbiter.decisions({10: False, 11: False, 12: True, 13: True})
    assert [decide(code) for code in (0, 10, 11, 12, 31)] == [False, False, False, True, True]


def test_decisions_refuse_a_side_that_was_not_run():
    decide = arbiter.decisions({10: True, 11: True})
    with pytest.raises(arbiter.OutOfRange) as below:
        decide(3)
    assert below.value.direction == -1
    decide = arbiter.decisions({10: False, 11: False})
    with pytest.raises(arbiter.OutOfRange) as above:
        decide(20)
    assert above.value.direction == 1


def test_decisions_absorb_one_stray_result_and_refuse_two():
    decide = arbiter.decisions({14: False, 15: False, 16: False, 17: True, 18: False, 19: True})
    assert [decide(code) for code in (16, 17, 18, 19)] == [False, True, True, True]
    with pytest.raises(measure.MeasureError, match="once"):
        arbiter.decisions({10: True, 11: False, 12: False, 13: True, 14: False})


@pytest.mark.parametrize("lates, index, errors", [([0, 0, 1, 1], 2, 0), ([0, 0, 0, 0, 0, 0, 1, 0], 6, 1),
                                                  ([0, 1, 0, 1, 1], 1, 1), ([1, 1], 0, 0), ([0, 0], 2, 0)])
def test_flip_fit(lates, index, errors):
    assert arbiter.flip_fit(lates) == (index, errors)


def test_threshold_known_answer_in_any_order():
    values = np.array([0.4, -0.2, 0.0, 0.2, 0.6]) * PS
    assert arbiter.threshold(values, values > 0.3 * PS) == pytest.approx(0.3 * PS, abs=1e-17)
    assert arbiter.threshold(values[::-1], (values > 0.3 * PS)[::-1]) == pytest.approx(0.3 * PS, abs=1e-17)


def test_threshold_keeps_the_sign():
    values = np.linspace(-7, -5, 9) * PS
    assert arbiter.threshold(values, values > -6.1 * PS) == pytest.approx(-6.125 * PS, abs=1e-16)


@pytest.mark.parametrize("late, direction", [(False, 1), (True, -1)])
def test_threshold_outside_the_values(late, direction):
    values = np.linspace(0, 1, 5) * PS
    with pytest.raises(arbiter.OutOfRange) as error:
        arbiter.threshold(values, np.full(5, late))
    assert error.value.direction == direction


def test_threshold_rejects_garbled_input():
    values = np.linspace(0, 1, 5) * PS
    with pytest.raises(measure.MeasureError):
        arbiter.threshold(values, values < 0.5 * PS)
    with pytest.raises(measure.MeasureError):
        arbiter.threshold(values, [0, 1, 1, 1, 1])
    with pytest.raises(measure.MeasureError):
        arbiter.threshold(values, np.array([True, False, False, True, False]))


def test_window_edges_in_both_orders():
    edges = [5.6 * PS, -6.9 * PS, 6.2 * PS]
    assert arbiter.window_edges(edges) == pytest.approx((5.6 * PS, 6.9 * PS))
    assert arbiter.window_edges(edges[::-1]) == pytest.approx((5.6 * PS, 6.9 * PS))
    with pytest.raises(measure.MeasureError):
        arbiter.window_edges([])


def test_worst_takes_the_magnitude():
    assert arbiter.worst([0.3 * PS, -0.8 * PS]) == pytest.approx(0.8 * PS)
    assert arbiter.worst([-0.8 * PS, 0.3 * PS]) == pytest.approx(0.8 * PS)


def curves():
    zero = {code: (-2 * PS + 0.2 * PS * code, -2 * PS + 0.2 * PS * code > 0.5 * PS) for code in range(32)}
    step = {code: -10 * PS + 0.3 * PS * code for code in range(0, 64, 8)}
    return zero, step


def test_calibrate_known_answer():
    zero, step = curves()
    chip = arbiter.calibrate(zero, step, 16)
    assert chip["offset"] == 12
    assert chip["sampler"] == pytest.approx(0.5 * PS, abs=1e-17)
    # the offset trim moves the calibrate-mode timing by -0.8 ps, so late from 37.67 on
    assert chip["step"] == 37


def test_calibrate_follows_the_sampler_threshold():
    zero, step = curves()
    moved = {code: (raw, raw > 1.3 * PS) for code, (raw, _) in zero.items()}
    chip = arbiter.calibrate(moved, step, 16)
    assert chip["offset"] == 16
    assert chip["step"] == 37


def test_calibrate_rejects_a_falling_step_curve():
    zero, step = curves()
    with pytest.raises(measure.MeasureError, match="once"):
        arbiter.calibrate(zero, {code: -value for code, value in step.items()}, 16)


def test_calibrate_takes_a_flat_end_of_the_step_curve():
    zero, step = curves()
    step[56] = step[48]
    step[63] = step[48] - 0.1 * PS
    assert arbiter.calibrate(zero, step, 16)["step"] == 37


def test_calibrate_reports_a_step_flip_beyond_the_limits():
    zero, step = curves()
    with pytest.raises(arbiter.OutOfRange) as error:
        arbiter.calibrate(zero, step, 16, limits=(8, 24))
    assert error.value.direction == 1


def test_edges_from_pin_timing():
    rows = {"wsel0": {"raw": -5.5 * PS, "skew": 0.0}, "wsel1": {"raw": 6.5 * PS, "skew": 0.0},
            "none": {"raw": 1.2 * PS, "skew": 1.0 * PS}}
    edges = arbiter.edges_from(rows, 0.5 * PS)
    assert edges["wsel0"] == pytest.approx(6.0 * PS)
    assert edges["wsel1"] == pytest.approx(-6.0 * PS)
    assert edges["none"] == pytest.approx(0.3 * PS)


def plan():
    return [arbiter.cycle(), arbiter.cycle(skew=3 * PS, step=33), arbiter.cycle(arbiter.CALIBRATE, step=40)]


def crossing(points, level, rising=True):
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    return measure.crossings(times, values, level, "rise" if rising else "fall")


def parse(lines):
    sources, current = {}, None
    for line in lines:
        if line.startswith("+"):
            words = line[1:].replace(")", " ").split()
            sources[current] += [float(word) for word in words]
        else:
            current = line.split()[0]
            sources[current] = []
    return {name: list(zip(values[::2], values[1::2])) for name, values in sources.items()}


def test_sources_place_the_edges_and_pins():
    period = 500 * PS
    found = parse(arbiter.sources(plan(), period, 20 * PS, 0.7))
    ref = crossing(found["vtap_ref"], 0.35)
    fb = crossing(found["vtap_fb"], 0.35)
    cell = crossing(found["vtap_cell"], 0.35)
    assert ref == pytest.approx(arbiter.LEAD + period * np.arange(3), abs=1e-15)
    assert fb - ref == pytest.approx([0, 3 * PS, 0], abs=1e-15)
    assert cell - ref == pytest.approx([period / 8] * 3, abs=1e-15)
    # step bit 0 rises for cycle 1 at CHANGE into cycle 0 and mode bit 1 for cycle 2
    assert crossing(found["vs0"], 0.35)[0] == pytest.approx(arbiter.LEAD + arbiter.CHANGE * period + 5 * PS)
    assert crossing(found["vm1"], 0.35)[0] == pytest.approx(arbiter.LEAD + (1 + arbiter.CHANGE) * period + 5 * PS)
    assert crossing(found["vm0"], 0.35).size == 0


def write_table(path, period, clocks, data, lates, skews=(0.0, 3 * PS, 0.0), vdd=0.7):
    time = np.arange(0, arbiter.LEAD + 3 * period, 0.5 * PS)

    def pulses(edges, width):
        wave = np.zeros_like(time)
        for edge in edges:
            wave += vdd * np.clip((time - edge) / (4 * PS) + 0.5, 0, 1) * (time < edge + width)
        return np.clip(wave, 0, vdd)

    starts = arbiter.LEAD + period * np.arange(3)
    late = np.zeros_like(time)
    for index, value in enumerate(lates):
        late[(time > clocks[index] + 20 * PS)] = vdd * value
    columns = [time, pulses(starts, period / 2), pulses(starts + np.array(skews), period / 2),
               pulses(starts + period / 8, period / 2), pulses(clocks, 100 * PS), pulses(data, period / 2), late]
    names = ["time", "v(tap_ref)", "v(tap_fb)", "v(tap_cell)", "v(xarb.sharp_ref)", "v(xarb.sharp_fb)", "v(late)"]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.array(columns).T:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_read_known_answer(tmp_path):
    period = 500 * PS
    starts = arbiter.LEAD + period * np.arange(3)
    clocks = starts + np.array([40, 40, 300]) * PS
    data = clocks + np.array([-2.0, 4.5, 0.8]) * PS
    write_table(tmp_path / "arbiter.txt", period, clocks, data, [0, 1, 1])
    rows = arbiter.read(tmp_path / "arbiter.txt", plan(), period, 0.7)
    assert [row["raw"] for row in rows] == pytest.approx([-2.0 * PS, 4.5 * PS, 0.8 * PS], abs=0.05 * PS)
    assert [row["skew"] for row in rows] == pytest.approx([0, 3 * PS, 0], abs=0.05 * PS)
    assert [row["late"] for row in rows] == [False, True, True]


def test_read_rejects_a_skew_off_the_plan(tmp_path):
    period = 500 * PS
    starts = arbiter.LEAD + period * np.arange(3)
    clocks = starts + 40 * PS
    write_table(tmp_path / "arbiter.txt", period, clocks, clocks, [0, 0, 0], skews=(0.0, 1 * PS, 0.0))
    with pytest.raises(measure.MeasureError, match="skew"):
        arbiter.read(tmp_path / "arbiter.txt", plan(), period, 0.7)


def test_read_rejects_a_missing_clock(tmp_path):
    period = 500 * PS
    starts = arbiter.LEAD + period * np.arange(3)
    clocks = starts + np.array([40, 40, 540]) * PS
    write_table(tmp_path / "arbiter.txt", period, clocks, clocks, [0, 0, 0])
    with pytest.raises(measure.MeasureError, match="clock"):
        arbiter.read(tmp_path / "arbiter.txt", plan(), period, 0.7)


def test_read_rejects_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        arbiter.read(tmp_path / "none.txt", plan(), 500 * PS, 0.7)
    (tmp_path / "bad.txt").write_text("time v(tap_ref)\n0 x\n")
    with pytest.raises(measure.MeasureError):
        arbiter.read(tmp_path / "bad.txt", plan(), 500 * PS, 0.7)


def test_lock_vctrl_interpolates_in_rate():
    vctrl = np.array([0.5, 0.4, 0.3])
    delays = 1 / (1e10 * vctrl)
    assert arbiter.lock_vctrl(vctrl, delays, 1 / 4.5e9) == pytest.approx(0.45)
    with pytest.raises(measure.MeasureError, match="outside"):
        arbiter.lock_vctrl(vctrl, delays, 1 / 6e9)


def grid_run(build, corner, frequency, lines):
    folder = build / f"{corner}_{frequency}" / "spec" / "arbiter" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def test_grid_table_reads_each_run(tmp_path):
    from vibra import arbiter_grid
    grid_run(tmp_path, "tt", "1.8e9", ["band = 3", "stages = 12", "window_ps = 5.41", "window_ps = 6.02",
                                       "offset_code_min = 12", "offset_code_max = 17", "cpu_s = 600"])
    grid_run(tmp_path, "ss_hot", "2.2e9", ["arbiter: seed 4: early up to code 31"])
    rows = {(row[0], row[1]): row for row in arbiter_grid.rows(tmp_path)}
    headers = [title for _, title, _ in arbiter_grid.COLUMNS]
    tt = dict(zip(["corner", "fref"] + headers + ["cpu", "failure"], rows["tt", "1.8"]))
    assert tt["band"] == "3" and tt["K"] == "12"
    assert tt["window edges (ps)"] == "5.41 / 6.02"
    assert tt["offset codes"] == "12 to 17"
    assert tt["step codes"] == "-"
    assert tt["cpu"] == "10.0"
    assert rows["ss_hot", "2.2"][-1] == "seed 4: early up to code 31"
    assert rows["ff_cold", "1.8"][-1] == "no run"


def synthetic_run(theta=3.0 * PS, offset_slope=0.22 * PS, spread=0.0):
    """A chip whose pin timing follows the codes linearly, for running the bench's flow without ngspice."""

    def excess(step):
        return 190 * PS / (16 + step)

    def run(env, folder, point, cycles, seed=None):
        shift = spread * ((seed or 0) % 5 - 2)
        rows = []
        for entry in cycles:
            base = -2 * PS + offset_slope * entry["offset"] + shift
            stages = 9 + entry["kcode"]
            if entry["mode"] == arbiter.ZERO:
                raw = base
            elif entry["mode"] == arbiter.CALIBRATE:
                raw = base + 1 / point["frequency"] / 8 - stages * excess(entry["step"])
            else:
                raw = base + 0.3 * PS + entry["skew"]
                raw += {1: -excess(entry["step"]), 2: excess(entry["step"])}.get(entry["wsel"], 0.0)
            rows.append({"raw": raw, "skew": entry["skew"], "late": raw > theta})
        return rows, 1.0

    return run


def without_ngspice(monkeypatch, tmp_path):
    monkeypatch.setattr(arbiter, "operating_point",
                        lambda env, band, frequency, folder: ({"band": band, "frequency": frequency, "vctrl": 0.4,
                                                               "ramp": 70 * PS}, 1.0))
    monkeypatch.setattr(arbiter, "transistors", lambda deck: 1)
    monkeypatch.setattr(arbiter.spice, "corner", lambda: {"dir": str(tmp_path), "corner": "tt", "vdd": 0.7})


def test_bench_flow_on_a_synthetic_chip(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(arbiter, "run", synthetic_run(spread=0.3 * PS))
    without_ngspice(monkeypatch, tmp_path)
    assert arbiter.main(["--fref", "2e9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # K = 10 stages of 62.5 ps / 10; the search stops within one code of it
    assert printed["stages"] == "10"
    assert float(printed["target_stage_ps"]) == pytest.approx(6.25, abs=0.01)
    assert 5.9 < float(printed["stage_after_min_ps"]) <= float(printed["stage_after_max_ps"]) < 6.6
    # untrimmed: the threshold less the pin timing at code 16, 3 - (-2 + 3.52 + 0.3) ps, moved up to 0.6 ps by the
    # chip spread; trimmed: the 0.3 ps that zero mode does not see, less up to one 0.22 ps offset step
    assert float(printed["offset_ps"]) == pytest.approx(1.78, abs=0.02)
    assert 0.07 < float(printed["trimmed_offset_ps"]) <= 0.31
    assert printed["search_ends"] == "0"


def test_bench_flow_when_the_zero_flip_lies_beyond_the_trim(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(arbiter, "run", synthetic_run(theta=3.0 * PS))
    without_ngspice(monkeypatch, tmp_path)
    nominal_run = arbiter.run
    # the seeds' pin timing sits 2.5 ps early, so their zero flips lie past code 31
    monkeypatch.setattr(arbiter, "run", lambda env, folder, point, cycles, seed=None: (
        [row | {"raw": row["raw"] - (2.5 * PS if seed else 0.0), "late": row["raw"] - (2.5 * PS if seed else 0.0) > 3.0 * PS}
         for row in nominal_run(env, folder, point, cycles, seed)[0]], 1.0))
    assert arbiter.main(["--fref", "2e9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["search_ends"] == "20"
    assert printed["offset_code_max"] == "31"
    # at code 31 the pin timing is -2 + 6.82 + 0.3 - 2.5 ps, so late from 3 - 2.62 = 0.38 ps of skew
    assert float(printed["trimmed_offset_ps"]) == pytest.approx(0.38, abs=0.13)


def test_read_waits_for_a_slow_decision_and_refuses_one_that_never_comes(tmp_path):
    period = 500 * PS
    starts = arbiter.LEAD + period * np.arange(3)
    clocks = starts + 40 * PS
    write_table(tmp_path / "arbiter.txt", period, clocks, clocks, [0, 0, 1])
    text = (tmp_path / "arbiter.txt").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    # the second cycle's late sits at mid rail until 0.7 T after its clock, then goes high
    for row in rows:
        time = float(row[0])
        if clocks[1] + 20 * PS < time < clocks[1] + 0.7 * period:
            row[6] = "0.35"
        elif clocks[1] + 0.7 * period <= time < clocks[2] + 20 * PS:
            row[6] = "0.7"
    (tmp_path / "slow.txt").write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    found = arbiter.read(tmp_path / "slow.txt", plan(), period, 0.7)
    assert [row["late"] for row in found] == [False, True, True]
    for row in rows:
        time = float(row[0])
        if clocks[1] + 20 * PS < time < clocks[2] + 20 * PS:
            row[6] = "0.35"
    (tmp_path / "stuck.txt").write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows) + "\n")
    with pytest.raises(measure.MeasureError, match="logic level"):
        arbiter.read(tmp_path / "stuck.txt", plan(), period, 0.7)
