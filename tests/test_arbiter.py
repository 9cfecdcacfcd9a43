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


def write_table(path, period, clocks, data, lates, skews=(0.0, 3 * PS, 0.0), vdd=0.7, code=16):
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
    columns += [np.full_like(time, vdd * (code >> bit & 1)) for bit in range(5)]
    names = ["time", "v(tap_ref)", "v(tap_fb)", "v(tap_cell)", "v(xarb.sharp_ref)", "v(xarb.sharp_fb)", "v(late)"]
    names += [f"v(o{bit})" for bit in range(5)]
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
    assert [row["clock"] for row in rows] == pytest.approx([40 * PS, 40 * PS, 300 * PS], abs=0.05 * PS)
    assert [row["code"] for row in rows] == [16, 16, 16]
    write_table(tmp_path / "coded.txt", period, clocks, data, [0, 1, 1], code=21)
    assert [row["code"] for row in arbiter.read(tmp_path / "coded.txt", plan(), period, 0.7)] == [21, 21, 21]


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


def synthetic_run(theta=3.0 * PS, offset_slope=0.22 * PS, spread=0.0, seed_shift=0.0):
    """A chip whose pin timing follows the codes linearly, for running the bench's flow without ngspice; a seeded
    chip's pin timing sits seed_shift early."""

    def excess(step):
        return 190 * PS / (16 + step)

    def run(env, folder, point, cycles, seed=None, timing=None):
        assert timing, "the bench times every run in windows"
        shift = spread * ((seed or 0) % 5 - 2) - (seed_shift if seed else 0.0)
        period = 1 / point["frequency"]
        # the deck's offset search, as benches/arbiter.sp runs it
        code, bit = 0, 1 << (arbiter.OFFSET_BITS - 1)
        rows = []
        for entry in cycles:
            searched = entry["offset"] == arbiter.SEARCH
            offset = (code + bit if bit >= 1 else code) if searched else entry["offset"]
            base = -2 * PS + offset_slope * offset + shift
            stages = 9 + entry["kcode"]
            clock = 0.2 * period
            if entry["mode"] == arbiter.ZERO:
                raw = base
            elif entry["mode"] == arbiter.CALIBRATE:
                raw = base + period / 8 - stages * excess(entry["step"])
                clock = 0.6 * period
            else:
                raw = base + 0.3 * PS + entry["skew"]
                raw += {1: -excess(entry["step"]), 2: excess(entry["step"])}.get(entry["wsel"], 0.0)
            row = {"raw": raw, "skew": entry["skew"], "late": raw > theta, "clock": clock}
            if searched:
                row["offset"] = offset
                if entry["mode"] == arbiter.ZERO and entry["role"] is not None:
                    code, bit = (offset if not row["late"] else code), bit // 2
            rows.append(row)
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
    without_ngspice(monkeypatch, tmp_path)
    # the seeds' pin timing sits 2.5 ps early, so their zero flips lie past code 31
    monkeypatch.setattr(arbiter, "run", synthetic_run(theta=3.0 * PS, seed_shift=2.5 * PS))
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


def timed_plan():
    return [arbiter.cycle(), arbiter.cycle(role=("found", "none")), arbiter.cycle(arbiter.CALIBRATE, role=("step", 32)),
            arbiter.cycle(), arbiter.cycle(arbiter.ZERO, role=("zero", 3))]


def test_windows_open_before_the_edge_and_close_after_the_clock():
    period = 500 * PS
    timing = {arbiter.NORMAL: 0.2, arbiter.CALIBRATE: 0.6}
    spans = arbiter.windows(timed_plan(), period, timing)
    lead = arbiter.LEAD
    # cycle 3 is not timed
    expected = [(1 - arbiter.BEFORE, 1.2 + arbiter.AFTER), (2 - arbiter.BEFORE_CALIBRATE, 2.6 + arbiter.AFTER),
                (4 - arbiter.BEFORE, 4.2 + arbiter.AFTER)]
    assert np.array(spans) == pytest.approx(lead + np.array(expected) * period, abs=1e-18)


def test_windows_merge_where_they_overlap():
    period = 500 * PS
    plan = [arbiter.cycle(arbiter.CALIBRATE, role=("step", 32)) for _ in range(3)]
    spans = arbiter.windows(plan, period, {arbiter.NORMAL: 0.2, arbiter.CALIBRATE: 0.85})
    assert len(spans) == 1
    assert spans[0][0] == pytest.approx(arbiter.LEAD - arbiter.BEFORE_CALIBRATE * period, abs=1e-18)


def test_windows_open_earlier_for_calibrate_and_end_before_the_stop():
    period = 500 * PS
    plan = [arbiter.cycle(), arbiter.cycle(), arbiter.cycle(arbiter.CALIBRATE, role=("step", 32))]
    spans = arbiter.windows(plan, period, {arbiter.NORMAL: 0.2, arbiter.CALIBRATE: 0.95})
    assert spans[0][0] == pytest.approx(arbiter.LEAD + (2 - arbiter.BEFORE_CALIBRATE) * period, abs=1e-18)
    assert spans[0][1] < arbiter.LEAD + 3 * period


def test_control_lists_the_events_in_time_order():
    lines = arbiter.control([(1.0e-9, 1.2e-9), (2.0e-9, 2.5e-9)], 0.7, decide=[1.3e-9])
    assert lines[0] == ".control" and lines[-1] == ".endc"
    assert "let events = 5" in lines and f"let loose = {arbiter.LOOSE}" in lines
    times = [float(line.split("= ")[1]) for line in lines if line.startswith("let event_time[")]
    kinds = [int(line.split("= ")[1]) for line in lines if line.startswith("let event_kind[")]
    assert times == pytest.approx([1.0e-9, 1.2e-9, 1.3e-9, 2.0e-9, 2.5e-9])
    assert kinds == [1, 2, 3, 1, 2]
    assert "let trial = 16" in lines and "let bit = 16" in lines and "let code = 0" in lines


def test_control_keeps_trtol_without_windows():
    lines = arbiter.control([], 0.665)
    assert "let events = 0" in lines and "let loose = 7" in lines and "let supply = 0.665" in lines
    assert not any(line.startswith("let event_time") for line in lines)


def test_decisions_come_after_each_searched_zero_cycle():
    period = 500 * PS
    plan = [arbiter.cycle(arbiter.ZERO, offset=arbiter.SEARCH, role=("zero", index)) for index in range(2)]
    plan += [arbiter.cycle(arbiter.CALIBRATE, offset=arbiter.SEARCH),
             arbiter.cycle(arbiter.CALIBRATE, offset=arbiter.SEARCH, role=("step", 32))]
    assert arbiter.decisions_at(plan, period) == pytest.approx(
        [arbiter.LEAD + arbiter.DECIDE * period, arbiter.LEAD + (1 + arbiter.DECIDE) * period])
    assert arbiter.decisions_at(timed_plan(), period) == []


def test_sources_leave_a_searched_offset_to_the_deck():
    plan = [arbiter.cycle(arbiter.ZERO, offset=arbiter.SEARCH, role=("zero", 0)),
            arbiter.cycle(arbiter.CALIBRATE, offset=arbiter.SEARCH, step=40)]
    lines = arbiter.sources(plan, 500 * PS, 20 * PS, 0.7)
    assert "vo4 o4 0 dc 0.7" in lines and "vo0 o0 0 dc 0" in lines
    assert not any(line.startswith("vo3 o3 0 pwl") for line in lines)
    found = parse([line for line in lines if not line.startswith("vo")])
    assert crossing(found["vm1"], 0.35)[0] == pytest.approx(arbiter.LEAD + arbiter.CHANGE * 500 * PS + 5 * PS)
    with pytest.raises(measure.MeasureError):
        arbiter.sources(plan + [arbiter.cycle(offset=12)], 500 * PS, 20 * PS, 0.7)


def test_searched_codes_follow_the_log_and_agree_with_the_waves():
    plan = [arbiter.cycle(arbiter.ZERO, offset=arbiter.SEARCH, role=("zero", index)) for index in range(3)]
    rows = [{"late": True}, {"late": False}, {"late": False}]
    log = "noise\nzero search: code 16 late 0.69\nzero search: code 8 late 1.2e-05\nzero search: code 12 late 0.0\n"
    assert arbiter.searched_codes(log, plan, rows, 0.7) == {0: 16, 1: 8, 2: 12}
    with pytest.raises(measure.MeasureError, match="cycle 2"):
        arbiter.searched_codes(log.replace("late 0.0", "late 0.65"), plan, rows, 0.7)
    with pytest.raises(measure.MeasureError, match="2 decisions"):
        arbiter.searched_codes("zero search: code 16 late 0.7\nzero search: code 8 late 0\n", plan, rows, 0.7)


def test_clock_timing_takes_the_latest_of_each_mode():
    period = 500 * PS
    plan = timed_plan()
    rows = [{"clock": value * period} for value in (0.9, 0.21, 0.58, 0.9, 0.19)]
    assert arbiter.clock_timing(plan, rows, period, arbiter.NORMAL) == pytest.approx(0.21)
    assert arbiter.clock_timing(plan, rows, period, arbiter.CALIBRATE) == pytest.approx(0.58)
    rows[1]["clock"], rows[4]["clock"] = 0.17 * period, 0.23 * period
    assert arbiter.clock_timing(plan, rows, period, arbiter.NORMAL) == pytest.approx(0.23)
    with pytest.raises(measure.MeasureError):
        arbiter.clock_timing(plan[:2], rows[:2], period, arbiter.CALIBRATE)


def test_check_windows_refuses_a_clock_past_its_window():
    period = 500 * PS
    plan = timed_plan()
    timing = {arbiter.NORMAL: 0.2, arbiter.CALIBRATE: 0.6}
    spans = arbiter.windows(plan, period, timing)
    rows = [{"clock": value * period} for value in (0.9, 0.2, 0.6, 0.9, 0.2)]
    arbiter.check_windows(plan, rows, period, spans)
    rows[4]["clock"] = 0.28 * period
    with pytest.raises(measure.MeasureError, match="cycle 4"):
        arbiter.check_windows(plan, rows, period, spans)


def test_settled_takes_the_last_cycle_once_two_agree():
    rows = [{"raw": 3.0 * PS}, {"raw": 3.02 * PS}]
    assert arbiter.settled(rows, "code 16") is rows[-1]
    with pytest.raises(measure.MeasureError, match="not settled"):
        arbiter.settled([{"raw": 3.0 * PS}, {"raw": 3.1 * PS}], "code 16")
    with pytest.raises(measure.MeasureError):
        arbiter.settled(rows[:1], "code 16")


def test_gap_lies_between_the_last_early_and_the_first_late_code():
    zero = {0: (0.0, False), 10: (1.0, False), 11: (1.1, True), 31: (3.0, True)}
    assert arbiter.gap(zero) == []
    zero = {0: (0.0, False), 10: (1.0, False), 14: (1.5, True), 31: (3.0, True)}
    assert arbiter.gap(zero) == [11, 12, 13]


@pytest.mark.parametrize("late, direction", [(False, 1), (True, -1)])
def test_gap_refuses_a_flip_beyond_the_codes(late, direction):
    with pytest.raises(arbiter.OutOfRange) as error:
        arbiter.gap({code: (0.1 * code, late) for code in (0, 10, 31)})
    assert error.value.direction == direction


def test_zero_flip_known_answer():
    zero = {code: (0.1 * PS * code, code >= 14) for code in range(10, 22)}
    offset, sampler = arbiter.zero_flip(zero)
    assert offset == 13
    assert sampler == pytest.approx(1.35 * PS, abs=1e-17)


def test_predict_flip_from_the_trim_ends():
    period, stages = 500 * PS, 10

    def timing(code):
        return -1 * PS + period / 8 - stages * 190 * PS / (13 + code)

    ends = {16: timing(16), 63: timing(63)}
    assert arbiter.predict_flip(-1 * PS, ends, timing(30), stages, period) == 30
    assert arbiter.predict_flip(-1 * PS, {63: ends[63], 16: ends[16]}, timing(44.4), stages, period) == 44
    with pytest.raises(measure.MeasureError):
        arbiter.predict_flip(-1 * PS, {16: ends[63], 63: ends[16]}, timing(30), stages, period)
    with pytest.raises(measure.MeasureError):
        arbiter.predict_flip(-1 * PS, ends, -1 * PS + period, stages, period)


@pytest.mark.parametrize("centre, first", [(30, 22), (3, 0), (61, 47)])
def test_fine_codes_stay_inside_the_trim(centre, first):
    codes = arbiter.fine_codes(centre)
    assert codes == list(range(first, first + 17, 2))


def test_zero_plan_guards_each_jump():
    plan = arbiter.zero_plan([0, 10, 11, 12, 31], 32, 1, guarded=True)
    assert [(entry["offset"], entry["role"] is not None) for entry in plan] == [
        (0, False), (0, True), (10, False), (10, True), (11, True), (12, True), (31, False), (31, True)]
    assert all(entry["mode"] == arbiter.ZERO and entry["step"] == 32 for entry in plan)
    assert len(arbiter.zero_plan([0, 10], 32, 1)) == 2
