import threading
from pathlib import Path

import numpy as np
import pytest

from vibra import loop, measure, model, spice

PERIOD = 500e-12
VDD = 0.7
CYCLES = 48
HOLD = 6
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


def run_table(errors, late_changes=None, word="00001111", word_change=None, current=None, arbiter=None):
    """A loop run's table: ck360 errors per ck000 edge, clk4, word, late_r, missing and supply currents."""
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
    table["v(ws0)"] = level(t, [plus, minus])
    table["v(ws1)"] = level(t, [minus])
    table["i(vsupply)"] = -np.full_like(t, 4e-3) if current is None else current(t)
    for group in loop.ARBITER_GROUPS:
        table[f"i(varbiter_{group})"] = -np.full_like(t, (arbiter or {}).get(group, 0.0))
    return table, plus, minus


def figures(table):
    release = loop.DELAY + HOLD * PERIOD
    return loop.lock_figures(table, VDD, PERIOD, release)


def settled(error, count=CYCLES - 2):
    return error + 0.05e-12 * (-1) ** np.arange(count)


def test_lock_figures_of_a_locked_run():
    table, plus, minus = run_table(settled(-2e-12))
    times, errors, held = figures(table)
    assert measure.static_error(errors, loop.LAST) == pytest.approx(2e-12, abs=0.01e-12)
    assert measure.mean_error(errors, loop.LAST) == pytest.approx(-2e-12, abs=0.01e-12)
    assert held["locked"] and held["inside"] and not held["missing"]
    assert held["word"] == "00001111" and held["word_changes"] == 0
    assert held["power"] == pytest.approx(4e-3 * VDD, rel=1e-6)
    assert times[0] > loop.DELAY + HOLD * PERIOD


def test_late_feedback_reads_as_positive_error():
    table, plus, minus = run_table(settled(3e-12))
    _, errors, held = figures(table)
    assert measure.mean_error(errors, loop.LAST) == pytest.approx(3e-12, abs=0.01e-12)
    assert held["locked"]


def test_power_is_averaged_over_whole_clk4_periods():
    pulses = loop.DELAY + 150e-12 + 4 * PERIOD * np.arange(CYCLES // 4)

    def current(t):
        return -(2e-3 + square(t, pulses, PERIOD) / VDD * 4e-3)

    table, plus, minus = run_table(settled(-1e-12), current=current)
    held = figures(table)[2]
    assert held["power"] == pytest.approx((2e-3 + 4e-3 / 4) * VDD, rel=2e-3)


def test_arbiter_power_by_group_adds_to_the_whole():
    drawn = {"tap_buffers": 0.3e-3, "legs": 0.05e-3, "chains": 0.1e-3, "sampler": 0.02e-3, "bias": 0.7e-3}
    table, plus, minus = run_table(settled(-1e-12), arbiter=drawn)
    held = figures(table)[2]
    assert held["arbiter_power"] == pytest.approx({group: value * VDD for group, value in drawn.items()}, rel=1e-6)
    assert sum(held["arbiter_power"].values()) == pytest.approx(1.17e-3 * VDD, rel=1e-6)
    assert held["power"] == pytest.approx((4e-3 + 1.17e-3) * VDD, rel=1e-6)


def test_a_missing_arbiter_supply_fails(tmp_path):
    table, plus, minus = run_table(settled(-1e-12))
    names = [name for name in loop.COLUMNS if name != "i(varbiter_chains)"]
    rows = np.column_stack([table[name] for name in names])
    path = tmp_path / "loop.txt"
    np.savetxt(path, rows, header=" ".join(names), comments="")
    with pytest.raises(measure.MeasureError, match="varbiter_chains"):
        measure.read_table(path, loop.COLUMNS)


def test_window_read_the_wrong_way_round_is_outside():
    for changes in (lambda plus, minus: [plus + 2 * PERIOD],
                    lambda plus, minus: [],
                    lambda plus, minus: [plus + 2 * PERIOD, minus + 2 * PERIOD]):
        table, plus, minus = run_table(settled(-1e-12), late_changes=changes)
        assert not figures(table)[2]["inside"]


def test_a_word_change_in_the_window_pair_is_not_locked():
    table, plus, minus = run_table(settled(-1e-12))
    table_changed, _, _ = run_table(settled(-1e-12), word_change=plus + 5 * PERIOD)
    assert figures(table)[2]["locked"]
    held = figures(table_changed)[2]
    assert not held["locked"] and held["word_changes"] > 0


def test_missing_or_unsettled_run_is_not_locked():
    table, plus, minus = run_table(settled(-1e-12))
    table["v(missing)"] = level(table["time"], [plus])
    assert figures(table)[2]["missing"]
    assert not figures(table)[2]["locked"]
    cycling = -1e-12 + 1.5e-12 * (-1) ** np.arange(CYCLES - 2)
    table, plus, minus = run_table(cycling)
    assert not figures(table)[2]["locked"]


def test_a_short_or_garbled_run_fails():
    table, plus, minus = run_table(settled(-1e-12, count=HOLD + 2))
    with pytest.raises(measure.MeasureError, match="comparisons after release"):
        figures(table)
    table, plus, minus = run_table(settled(-1e-12))
    table["v(w3)"][table["time"] > plus] = 2 * VDD
    with pytest.raises(measure.MeasureError, match="not at a logic level"):
        figures(table)
    table, plus, minus = run_table(settled(-1e-12))
    table["v(clk4)"][table["time"] > plus - (loop.LAST - 2 * loop.WINDOW_CYCLES + 1) * PERIOD] = 0
    with pytest.raises(measure.MeasureError, match="too few edges"):
        figures(table)




def test_window_settings_are_read_from_the_run():
    table, plus, minus = run_table(settled(-1e-12))
    found = loop.window_times(table, VDD)
    assert found[0] == pytest.approx(plus + EDGE / 2, abs=1e-13)
    assert found[1] == pytest.approx(minus + EDGE / 2, abs=1e-13)
    table["v(ws1)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError, match="window settings"):
        figures(table)
    table, plus, minus = run_table(settled(-1e-12))
    table["v(ws0)"], table["v(ws1)"] = table["v(ws1)"], level(table["time"], [plus])
    with pytest.raises(measure.MeasureError, match="window settings"):
        loop.window_times(table, VDD)


def exponential(start, final, rate, count=80, ripple=0.0):
    cycles = np.arange(count)
    return final + (start - final) * (1 - rate) ** cycles + ripple * (-1) ** cycles


def test_settling_point_of_an_exponential_track():
    track = exponential(-20e-12, -0.5e-12, 0.15)
    # the window of 12 ending at n spreads by 19.5 ps * 0.85^(n-11) * (1 - 0.85^11)
    assert loop.settled_index(track) == 33
    assert loop.settled_index(track, count=12, spread=2e-12) == 24
    assert loop.settled_index(np.full(20, -1e-12)) == loop.SETTLE_COUNT - 1


def test_a_drifting_track_never_settles():
    drifting = -6e-12 + 0.05e-12 * np.arange(100)
    assert loop.settled_index(drifting) is None
    short = exponential(-20e-12, 0, 0.15, count=loop.SETTLE_COUNT - 1)
    assert loop.settled_index(short) is None
    with pytest.raises(measure.MeasureError):
        loop.settled_index(np.array([1e-12, np.nan] * 10))


def test_settled_run_needs_the_last_cycles_after_the_settling_point():
    track = exponential(-20e-12, -0.5e-12, 0.15, count=33 + loop.LAST + 1)
    assert loop.settled_run(track) == (33, True)
    assert loop.settled_run(track[:-1]) == (33, False)
    assert loop.settled_run(-6e-12 + 0.05e-12 * np.arange(100)) == (None, False)


def test_drift_is_the_fitted_change_over_the_last_cycles():
    ramp = -5e-12 + 0.05e-12 * np.arange(60) + 0.1e-12 * (-1) ** np.arange(60)
    assert loop.drift(ramp) == pytest.approx(0.05e-12 * loop.LAST, rel=0.05)
    assert loop.drift(-ramp) == pytest.approx(-0.05e-12 * loop.LAST, rel=0.05)
    assert loop.drift(np.full(40, -1e-12)) == pytest.approx(0, abs=1e-18)
    with pytest.raises(measure.MeasureError):
        loop.drift(np.zeros(loop.LAST - 1))


@pytest.mark.parametrize("rate", [0.08, 0.15, 0.3])
def test_settling_rate_of_a_known_track(rate):
    assert loop.settling_rate(exponential(-25e-12, -1e-12, rate)) == pytest.approx(rate, rel=1e-3)
    assert loop.settling_rate(exponential(30e-12, 2e-12, rate, ripple=0.1e-12)) == pytest.approx(rate, rel=0.03)


def test_settling_rate_refuses_a_flat_short_or_garbled_track():
    with pytest.raises(measure.MeasureError, match="too little"):
        loop.settling_rate(np.full(60, -1e-12))
    with pytest.raises(measure.MeasureError, match="need"):
        loop.settling_rate(exponential(-20e-12, 0, 0.15, count=loop.LAST + 1))
    garbled = exponential(-20e-12, 0, 0.15)
    garbled[10] = np.inf
    with pytest.raises(measure.MeasureError, match="finite"):
        loop.settling_rate(garbled)


def test_agreement_of_a_track_with_itself_is_zero():
    track = exponential(-20e-12, -1e-12, 0.15)
    parts = loop.agreement(track, track)
    assert parts["worst"] == pytest.approx(0, abs=1e-6)
    assert parts["rate_measured"] == parts["rate_modelled"] == pytest.approx(0.15, rel=1e-3)


@pytest.mark.parametrize("measured, modelled, share", [(0.15, 0.30, 1.0), (0.30, 0.15, 0.5), (0.15, 0.17, 2 / 15)])
def test_agreement_sees_a_rate_error(measured, modelled, share):
    parts = loop.agreement(exponential(-20e-12, -1e-12, measured), exponential(-20e-12, -1e-12, modelled))
    assert parts["rate"] == pytest.approx(share, rel=0.01)
    assert parts["worst"] >= parts["rate"]
    assert (parts["worst"] > 0.2) == (share > 0.2)


def test_agreement_judges_final_errors_against_the_initial_error():
    # 0.40 against 0.52 ps differ by 30%, but by 0.8% of a 15 ps start
    parts = loop.agreement(exponential(-15e-12, -0.40e-12, 0.15), exponential(-15e-12, -0.52e-12, 0.15))
    assert parts["final"] == pytest.approx(0.12 / 15, rel=0.01)
    assert parts["worst"] < 0.2
    parts = loop.agreement(exponential(-15e-12, -0.4e-12, 0.15), exponential(-15e-12, -4.4e-12, 0.15))
    assert parts["final"] == pytest.approx(4 / 15, rel=0.01)
    assert parts["worst"] > 0.2


def test_agreement_shows_a_swapped_sign():
    track = exponential(-20e-12, -1e-12, 0.15)
    parts = loop.agreement(track, -track)
    assert parts["track"] == pytest.approx(2, rel=1e-6)
    assert parts["final"] == pytest.approx(2 / 20, rel=0.01)


def test_agreement_takes_the_worst_part_in_either_order():
    slow = exponential(-20e-12, -1e-12, 0.10)
    fast = exponential(-20e-12, -1e-12, 0.20)
    shifted = exponential(-20e-12, -6e-12, 0.15)
    base = exponential(-20e-12, -1e-12, 0.15)
    for first, second in ((slow, fast), (fast, slow), (base, shifted), (shifted, base)):
        parts = loop.agreement(first, second)
        assert parts["worst"] == max(parts["rate"], parts["final"], parts["track"])
    assert loop.agreement(slow, fast)["worst"] == loop.agreement(slow, fast)["rate"]
    assert loop.agreement(base, shifted)["worst"] == loop.agreement(base, shifted)["track"]


def test_agreement_refuses_unpaired_or_garbled_tracks():
    track = exponential(-20e-12, -1e-12, 0.15)
    with pytest.raises(measure.MeasureError, match="pair"):
        loop.agreement(track, track[:-1])
    broken = track.copy()
    broken[5] = np.nan
    with pytest.raises(measure.MeasureError):
        loop.agreement(track, broken)
    with pytest.raises(measure.MeasureError):
        loop.agreement(broken, track)
    with pytest.raises(measure.MeasureError, match="initial"):
        loop.agreement(np.concatenate([[0.0], track[1:]]), track)


def test_agreement_with_the_model_from_the_same_start():
    fit = model.Fit.load("tests/cases/fit_tt.json")
    band = model.search(fit, 2e9)
    icode = model.read_trim()[band]
    track = model.track(fit, 2e9, band, icode, [-20e-12], 70)
    assert loop.agreement(track, track)["worst"] == pytest.approx(0, abs=1e-6)
    slower = track[-1] + (track - track[-1]) ** 2 / (track[0] - track[-1])
    assert loop.agreement(track, slower)["worst"] > 0.2


def test_preset_reads_the_line_at_the_hold_and_at_the_vote():
    times = loop.DELAY + PERIOD * np.arange(20) + 30e-12
    errors = -np.linspace(30e-12, 10e-12, 20)
    release = loop.DELAY + 12 * PERIOD
    assert loop.hold_error(times, errors, release, PERIOD) == pytest.approx(errors[11])
    vote = loop.DELAY + 16 * PERIOD
    assert loop.vote_error(times, errors, vote) == (pytest.approx(errors[16]), pytest.approx(times[16]))
    with pytest.raises(measure.MeasureError, match="band vote"):
        loop.vote_error(times[:15], errors[:15], vote)
    with pytest.raises(measure.MeasureError, match="preset hold"):
        loop.hold_error(times, errors, loop.DELAY + PERIOD, PERIOD)


def marks_log():
    # read as bytes, so the carriage returns of ngspice's progress lines stay in the text
    return Path("tests/cases/loop_marks.log").read_bytes().decode()


def test_cpu_marks_and_settling_time_are_read_from_the_log():
    log = marks_log()
    assert "\rcpu_mark release" in log
    assert loop.cpu_marks(log) == {"start": pytest.approx(1.532871004), "release": pytest.approx(452.950117220),
                                   "settled": pytest.approx(1098.190551904), "end": pytest.approx(1563.498000112)}
    assert loop.settled_time(log) == pytest.approx(38.55e-9)
    unsettled = "\n".join(line for line in log.splitlines() if "settled" not in line)
    assert loop.settled_time(unsettled) is None
    assert set(loop.cpu_marks(unsettled)) == {"start", "release", "end"}


def test_a_garbled_or_repeated_cpu_mark_fails():
    log = marks_log()
    with pytest.raises(measure.MeasureError, match="three schedstat counts"):
        loop.cpu_marks(log.replace("cpu_mark settled 1098190551904 3004112 12410", "cpu_mark settled"))
    with pytest.raises(measure.MeasureError, match="three schedstat counts"):
        loop.cpu_marks(log.replace("452950117220", "4.5295e11"))
    with pytest.raises(measure.MeasureError, match="three schedstat counts"):
        loop.cpu_marks(log.replace("cpu_mark end 1563498000112", "cpu_mark end cat: /proc/1/schedstat: no such file"))
    with pytest.raises(measure.MeasureError, match="twice"):
        loop.cpu_marks(log + "cpu_mark end 1600000000000 4411203 17733\n")
    with pytest.raises(measure.MeasureError, match="settled 2 times"):
        loop.settled_time(log + "settled_time = 4e-08\n")


def test_cycle_costs_known_answer():
    # 32.1 hold cycles at 10 s, 40 pull-in cycles at 12 s, 34 tail cycles at 11 s, after 2 s of set-up
    release, settled, end = 16.05e-9, 36.05e-9, 53.05e-9
    marks = {"start": 2.0, "release": 323.0, "settled": 323.0 + 40 * 12, "end": 323.0 + 40 * 12 + 34 * 11}
    costs = loop.cycle_costs(marks, release, settled, end, PERIOD)
    assert costs == {"hold": pytest.approx(10), "pull_in": pytest.approx(12), "tail": pytest.approx(11)}
    # a run that never settled pulls in to its end and has no tail
    marks = {"start": 2.0, "release": 323.0, "end": 323.0 + 74 * 12}
    assert loop.cycle_costs(marks, release, None, end, PERIOD) == {"hold": pytest.approx(10),
                                                                  "pull_in": pytest.approx(12)}


def test_cycle_costs_refuse_missing_or_disordered_marks():
    release, settled, end = 16.05e-9, 36.05e-9, 53.05e-9
    marks = {"start": 2.0, "release": 323.0, "settled": 803.0, "end": 1177.0}
    with pytest.raises(measure.MeasureError, match="no cpu mark at settled"):
        loop.cycle_costs({name: marks[name] for name in ("start", "release", "end")}, release, settled, end, PERIOD)
    with pytest.raises(measure.MeasureError, match="no cpu mark at start, release"):
        loop.cycle_costs({"end": 1177.0}, release, None, end, PERIOD)
    with pytest.raises(measure.MeasureError, match="grow"):
        loop.cycle_costs(marks | {"settled": 1200.0}, release, settled, end, PERIOD)
    with pytest.raises(measure.MeasureError, match="grow"):
        loop.cycle_costs(marks | {"start": 400.0}, release, settled, end, PERIOD)
    with pytest.raises(measure.MeasureError, match="out of order"):
        loop.cycle_costs(marks, settled, release, end, PERIOD)


def test_loop_deck_marks_each_phase_once():
    deck = Path("benches/loop.sp").read_text().splitlines()
    for name in ("start", "release", "settled", "end"):
        lines = [line.strip() for line in deck if line.strip().startswith(f"echo cpu_mark {name} ")]
        assert lines == [f"echo cpu_mark {name} `cat /proc/${{PPID}}/schedstat`"]


def test_preset_band_is_the_band_the_search_keeps():
    for corner in ("tt", "ss_hot", "ff_cold"):
        fit = model.Fit.load(f"tests/cases/fit_{corner}.json")
        for fref in (1.8e9, 2.0e9, 2.2e9):
            assert loop.preset_band(fit, fref) == model.search(fit, fref)
    with pytest.raises(measure.MeasureError, match="band 0 is late"):
        loop.preset_band(model.Fit.load("tests/cases/fit_tt.json"), 3.4e9)


def test_arbiter_pins_at_the_reset_state():
    pins = loop.arbiter_reset(2e9)
    assert [pins[f"step{k}"] for k in range(6)] == [0, 0, 0, 0, 0, 1]
    assert [pins[f"offset{k}"] for k in range(5)] == [0, 0, 0, 0, 1]
    assert (pins["mode0"], pins["mode1"]) == (0, 0)
    # K = 10 at 2.0 GHz and 12 at 1.8 GHz
    assert (pins["kcode0"], pins["kcode1"]) == (1, 0)
    assert (loop.arbiter_reset(1.8e9)["kcode0"], loop.arbiter_reset(1.8e9)["kcode1"]) == (1, 1)
    with pytest.raises(measure.MeasureError):
        loop.arbiter_reset(0.0)


def test_loop_deck_drives_every_dll_port():
    ports = Path("circuits/dll.sp").read_text().splitlines()[0].split()[2:]
    deck = Path("benches/loop.sp").read_text().replace("\n+", " ")
    nodes = next(line.split()[1:-1] for line in deck.splitlines() if line.startswith("xdll "))
    assert len(nodes) == len(ports)
    wired = dict(zip(ports, nodes))
    for port, prefix in (("mode", "m"), ("kcode", "k"), ("step", "s"), ("offset", "o")):
        for bit in range(len([name for name in ports if name.rstrip("0123456789") == port])):
            node = wired[f"{port}{bit}"]
            assert node == f"{prefix}{bit}"
            assert f"\nv{node} {node} 0 {{{port}{bit}*vdd}}\n" in deck
    assert set(loop.arbiter_reset(2e9)) == {name for name in ports if name.rstrip("0123456789") in
                                            ("mode", "kcode", "step", "offset")}


def test_loops_table_gives_each_run_its_figures_or_its_failure(tmp_path):
    from vibra import loops
    log = tmp_path / "tt_1.8e9" / "spec" / "loop" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("locked = 1\nsettled = 1\nstatic_error_ps = 1.234\ndrift_ps = -0.05\nagreement_pct = 12.5\n"
                   "settling_rate = 0.152\nsettling_bandwidth_mhz = 49.1\nband = 4\nicode = 7\ncycles = 71\n"
                   "preset_error_ps = 0.814\n"
                   "loop_cpu_s = 900\npreset_cpu_s = 300\ncpu_s = 1500\nloop: 1.800 GHz, band 4, icode 7, errors in x\n")
    log = tmp_path / "ss_hot_2.2e9" / "spec" / "loop" / "ss_hot" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("loop: 31 comparisons after release, need 34\n")
    target = tmp_path / "loops.rst"
    loops.write(tmp_path, target)
    text = target.read_text()
    assert "generated by ``python3 -m vibra.loops``" in text
    rows = {tuple(line.split()[:2]): line.split() for line in text.splitlines() if line.split()[:1] in (["tt"], ["ss_hot"])}
    assert rows["tt", "1.8"][2:] == ["4", "7", "0.152", "49.1", "1.23", "-0.05", "12.5", "0.81", "1", "71", "25.0"]
    assert rows["ss_hot", "2.2"][2:12] == ["-"] * 10
    assert "31 comparisons after release" in " ".join(rows["ss_hot", "2.2"])
    assert rows["tt", "2.2"][-3:] == ["-", "no", "run"]


class Stop(Exception):
    pass


def runs_without_ngspice(monkeypatch, tmp_path, bench):
    """The loop bench up to its runs, with its fits, preset states and runs stood in for."""
    fit = model.Fit.load("tests/cases/fit_tt.json")
    monkeypatch.setattr(loop.spice, "corner", lambda: {"dir": str(tmp_path), "corner": "tt", "vdd": 0.7})
    monkeypatch.setattr(loop.model, "fit_corner", lambda env, folder: (fit, 1.0))
    monkeypatch.setattr(loop, "preset_state", lambda env, fit, icode, folder, vctrl=None: ({}, 0.5))
    monkeypatch.setattr(loop.spice, "prepare", lambda env, deck, folder, **options: Path(folder) / deck)
    monkeypatch.setattr(loop.spice, "device_count", lambda deck: 1)
    monkeypatch.setattr(loop.spice, "bench", bench)

    def read_table(path, columns=None):
        raise Stop(path)

    monkeypatch.setattr(loop.measure, "read_table", read_table)


def test_main_and_drained_runs_go_side_by_side(monkeypatch, tmp_path):
    started = {"loop": threading.Event(), "drained": threading.Event()}
    overlapped = []

    def bench(env, deck, folder, **options):
        name = Path(folder).name
        started[name].set()
        other = "drained" if name == "loop" else "loop"
        overlapped.append(started[other].wait(timeout=10))
        return "", 1.0

    runs_without_ngspice(monkeypatch, tmp_path, bench)
    with pytest.raises(Stop):
        loop.main(["--fref", "2e9"])
    assert overlapped == [True, True]


def test_a_failed_drained_run_fails_the_bench(monkeypatch, tmp_path):
    def bench(env, deck, folder, **options):
        if Path(folder).name == "drained":
            raise spice.SimulationError(f"{folder}/loop.sp failed: timestep too small")
        return "", 1.0

    runs_without_ngspice(monkeypatch, tmp_path, bench)
    with pytest.raises(spice.SimulationError, match="drained"):
        loop.main(["--fref", "2e9"])
