from pathlib import Path

import numpy as np
import pytest

from vibra import edge_monitor, measure

VDD = 0.7
LEVEL = VDD / 2
CASES = Path(__file__).parent / "cases"


def wave(t, changes, start=0, edge=10e-12):
    """A logic waveform on grid t that starts at level start and ramps to each (time, level) of changes."""
    times, levels, level = [t[0]], [start], start
    for time, new in sorted(changes):
        times += [time - edge / 2, time + edge / 2]
        levels += [level, new]
        level = new
    times.append(t[-1])
    levels.append(level)
    return VDD * np.interp(t, times, levels)


def clock_edges(period, count, start=0.0):
    return start + period / 2 * np.arange(2 * count)


# trip time

def test_trip_time_counts_from_the_last_edge():
    clock = clock_edges(625e-12, 20, 50e-12)
    last = clock[-1]
    rises = np.array([last + 4.2e-9])
    assert edge_monitor.trip_time(clock, rises, last + 300e-12, last + 11e-9) == pytest.approx(4.2e-9, rel=1e-9)


@pytest.mark.parametrize("stop_high", [0, 1])
def test_trip_time_from_waveforms_counts_either_last_edge(stop_high):
    t = np.arange(0, 20e-9, 1e-12)
    period, cycles = 625e-12, 8
    changes = [(50e-12 + (n + shift) * period, level) for n in range(cycles) for shift, level in ((0, 1), (0.5, 0))]
    if stop_high:
        changes.append((50e-12 + cycles * period, 1))
    last = changes[-1][0]
    clock = wave(t, changes)
    missing = wave(t, [(last + 4.2e-9, 1)])
    found = edge_monitor.trip_time(edge_monitor.edges(t, clock, LEVEL), measure.crossings(t, missing, LEVEL, "rise"),
                                   50e-12 + cycles * period, 50e-12 + cycles * period + 11e-9)
    assert found == pytest.approx(4.2e-9, abs=1e-12)


def test_trip_time_skips_a_rise_while_running():
    clock = clock_edges(625e-12, 20, 50e-12)
    last = clock[-1]
    rises = np.array([clock[5] + 100e-12, last + 6.5e-9])
    assert edge_monitor.trip_time(clock, rises, last + 300e-12, last + 11e-9) == pytest.approx(6.5e-9, rel=1e-9)


def test_trip_time_fails_without_a_trip():
    clock = clock_edges(625e-12, 20, 50e-12)
    last = clock[-1]
    with pytest.raises(measure.MeasureError):
        edge_monitor.trip_time(clock, np.array([last + 12e-9]), last + 300e-12, last + 11e-9)


def test_false_trips_and_holds_from_waveforms():
    t = np.arange(0, 30e-9, 1e-12)
    missing = wave(t, [(1.4e-9, 0), (8e-9, 1), (8.3e-9, 0), (16e-9, 1), (27.3e-9, 0)], start=1)
    assert edge_monitor.false_trips(t, missing, LEVEL, 1.8e-9, 12e-9) == 1
    assert edge_monitor.false_trips(t, missing, LEVEL, 1.0e-9, 12e-9) == 2
    assert edge_monitor.holds(t, missing, LEVEL, 16e-9, 27e-9, 27.4e-9) == 1
    assert edge_monitor.holds(t, missing, LEVEL, 16e-9, 28e-9, 28.4e-9) == 0


def test_holds_is_zero_when_missing_drops_before_the_clear():
    t = np.arange(0, 30e-9, 1e-12)
    missing = wave(t, [(16e-9, 1), (20e-9, 0)])
    assert edge_monitor.holds(t, missing, LEVEL, 16e-9, 27e-9, 27.4e-9) == 0


# divider ratio

def test_ratio_of_a_clean_divide_by_four():
    reference = 100e-12 + 416.7e-12 * np.arange(40)
    divided = reference[2::4] + 30e-12
    assert set(edge_monitor.ratios(reference, divided)) == {4}


def test_ratio_catches_a_slipped_edge():
    reference = 100e-12 + 416.7e-12 * np.arange(40)
    divided = np.sort(np.concatenate((reference[2:20:4], reference[21::4]))) + 30e-12
    counts = edge_monitor.ratios(reference, divided)
    assert min(counts) == 3 and max(counts) == 4


def test_ratio_leaves_out_the_stop():
    reference = np.concatenate((100e-12 + 625e-12 * np.arange(20), 30e-9 + 625e-12 * np.arange(20)))
    divided = np.concatenate((reference[1:20:4], reference[22::4])) + 30e-12
    counts = edge_monitor.ratios(reference, divided, gaps=[(reference[19], 30e-9 + 625e-12)])
    assert set(counts) == {4}
    assert max(edge_monitor.ratios(reference, divided)) > 4


def test_ratio_fails_without_divided_edges():
    with pytest.raises(measure.MeasureError):
        edge_monitor.ratios(np.arange(10) * 1e-9, np.array([1e-9]))


# retiming

def flop(t, captures, data_changes, setup, hold, delay):
    """Output of a flop that takes the data level at each capture, except that an edge inside its aperture is taken
    as if it fell on the other side of the capture."""
    changes, output = [], 0
    for capture in captures:
        near = [time for time, _ in data_changes if capture - setup < time < capture + hold]
        seen = capture - 2 * (capture - near[0]) if near else capture
        value = [level for time, level in data_changes if time <= seen]
        current = value[-1] if value else 0
        if current != output:
            output = current
            changes.append((capture + delay, output))
    return wave(t, changes)


def test_capture_points_flag_the_aperture():
    t = np.arange(0, 12e-9, 0.5e-12)
    captures = 1e-9 + 1.6e-9 * np.arange(6)
    reads = captures + 0.8e-9
    offsets = [-50e-12, -8e-12, -30e-12, 3e-12, 40e-12, -2e-12]
    changes = [(capture + offset, (k + 1) % 2) for k, (capture, offset) in enumerate(zip(captures, offsets))]
    data = wave(t, changes)
    output = flop(t, captures, changes, setup=10e-12, hold=4e-12, delay=30e-12)
    points = edge_monitor.capture_points(t, data, output, captures, reads, LEVEL)
    assert [round(point[0] * 1e12) for point in points] == [-50, -8, -30, 3, 40, -2]
    assert [point[1] for point in points] == [True, False, True, False, True, False]
    assert points[0][2] == pytest.approx(30e-12, abs=1e-12)
    assert [point[3] for point in points] == [True, False, True, True, False, False]


def sweep(setup, hold, nominal=30e-12):
    """Points of a flop whose output rises in nominal and falls in two thirds of it, slower just inside setup."""
    points = []
    for k, offset in enumerate(np.arange(-70e-12, 50e-12, 2e-12)):
        value = bool(k % 2)
        right = not (-setup < offset < hold)
        delay = nominal * (1.0 if value else 2 / 3) * (1.3 if -setup - 6e-12 < offset <= -setup else 1.0)
        points.append((float(offset), right, delay, value))
    return points


def test_aperture_known_answer():
    setup, hold, nominal = edge_monitor.aperture(sweep(setup=11e-12, hold=5e-12))
    assert setup == pytest.approx(17e-12, abs=1.1e-12)
    assert hold == pytest.approx(5e-12, abs=1.1e-12)
    assert nominal == pytest.approx(30e-12, rel=1e-9)


def test_aperture_takes_each_value_against_its_own_delay():
    points = sweep(setup=11e-12, hold=5e-12)
    slowed = [(offset, right, delay * 1.2 if not value and abs(offset + 26e-12) < 1e-13 else delay, value)
              for offset, right, delay, value in points]
    setup, _, _ = edge_monitor.aperture(slowed)
    assert setup == pytest.approx(27e-12, abs=1.1e-12)


def test_aperture_follows_a_hold_on_the_wrong_side():
    setup, hold, _ = edge_monitor.aperture(sweep(setup=30e-12, hold=-12e-12))
    assert hold < -10e-12 and setup > 30e-12


def test_aperture_fails_when_the_sweep_misses_it():
    points = [point for point in sweep(setup=11e-12, hold=5e-12) if point[0] > 10e-12]
    with pytest.raises(measure.MeasureError):
        edge_monitor.aperture(points)
    with pytest.raises(measure.MeasureError):
        edge_monitor.aperture([(offset, True, 30e-12, value) for offset, _, _, value in sweep(11e-12, 5e-12)])


def test_margins_at_lock_known_answer():
    period = 1e-9 / 2.4
    setup, hold = edge_monitor.margins(40e-12, False, 0.0, 10e-12, 5e-12, 20e-12, lock=True, frequencies=(2.4,))
    change = 1.5 * period / 8 - 40e-12
    assert hold == pytest.approx(change - 5e-12, rel=1e-9)
    assert setup == pytest.approx(period - change - 10e-12, rel=1e-9)


def test_margins_take_the_shortest_cell_for_hold():
    period = 1e-9 / 2.4
    setup, hold = edge_monitor.margins(10e-12, False, 0.0, 10e-12, 5e-12, 20e-12, frequencies=(2.4,))
    assert hold == pytest.approx(1.5 * 20e-12 - 10e-12 - 5e-12, rel=1e-9)
    assert setup == pytest.approx(period - (1.5 * 1.5 * period / 8 - 10e-12) - 10e-12, rel=1e-9)


def test_margins_wrap_when_capture_trails_the_samplers():
    period = 1e-9 / 2.4
    setup, hold = edge_monitor.margins(100e-12, False, 0.0, 10e-12, 5e-12, 20e-12, lock=True, frequencies=(2.4,))
    change = 1.5 * period / 8 - 100e-12 + period
    assert hold == pytest.approx(change - 5e-12, rel=1e-9)
    assert setup == pytest.approx(period - change - 10e-12, rel=1e-9) and setup < 20e-12


def test_margins_after_a_falling_edge_follow_the_duty_cycle():
    period = 1e-9 / 2.4
    setup, hold = edge_monitor.margins(50e-12, True, 2e-12, 10e-12, 5e-12, 20e-12, lock=True, frequencies=(2.4,),
                                       duties=(0.47, 0.53))
    late = 0.53 * period + 2e-12 + 50e-12
    early = 0.47 * period + 2e-12 + 50e-12
    assert hold == pytest.approx((1.5 * period / 8 - late) % period - 5e-12, rel=1e-9)
    assert setup == pytest.approx(period - (1.5 * period / 8 - early) % period - 10e-12, rel=1e-9)


def results(trip, capture, count, cell):
    return {"trip": trip, "false": 0, "holds": 1, "ramp_pct": 10.0, "counts": [4, count, 4], "capture": capture,
            "after_fall": False, "skew": 0.0, "cell": cell}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_worst_in_either_order(order):
    cases = [("slow", results(6.1e-9, 80e-12, 4, 30e-12)), ("quick", results(3.2e-9, 40e-12, 3, 60e-12))][::order]
    cases = dict(cases)
    next(iter(cases.values()))["aperture"] = (12e-12, 4e-12, 30e-12)
    found = edge_monitor.figures(cases)
    assert found[0] == ("trip_ns", "3.200") and found[1] == ("trip_ns", "6.100")
    assert ("clk4_ratio", "3") in found and ("clk4_ratio", "4") in found
    assert dict(found)["shortest_cell_ps"] == "30.00"
    hold = edge_monitor.margins(80e-12, False, 0.0, 12e-12, 4e-12, 30e-12, lock=True)[1]
    assert dict(found)["retime_lock_hold_ps"] == f"{hold * 1e12:.2f}"
    hold = edge_monitor.margins(80e-12, False, 0.0, 12e-12, 4e-12, 30e-12)[1]
    assert dict(found)["retime_hold_ps"] == f"{hold * 1e12:.2f}"


def test_capture_delay_names_the_edge():
    period = 1e-9 / 2.4
    rises = 20e-12 + period * np.arange(20)
    falls = rises + 0.5 * period
    delay, after_fall = edge_monitor.capture_delay(rises, falls, falls[3::4] + 55e-12)
    assert delay == pytest.approx(55e-12, rel=1e-9) and after_fall
    delay, after_fall = edge_monitor.capture_delay(rises, falls, rises[3::4] + 35e-12)
    assert delay == pytest.approx(35e-12, rel=1e-9) and not after_fall
    with pytest.raises(measure.MeasureError):
        edge_monitor.capture_delay(rises, falls, np.sort(np.concatenate((rises[3:9:4], falls[11::4]))) + 35e-12)


# tables

def test_garbled_table_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / "edge_monitor_garbled.txt", edge_monitor.COLUMNS)


def test_table_without_a_column_fails(tmp_path):
    path = tmp_path / "edge_monitor.txt"
    names = [name for name in edge_monitor.COLUMNS if name != "v(missing)"]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(["1e-12"] * len(names)).replace("1e-12", f"{k}e-12", 1)
                                                      for k in range(1, 4)) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, edge_monitor.COLUMNS)


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "edge_monitor.txt", edge_monitor.COLUMNS)


# sweep placement

def test_capture_phase_known_answer():
    period = 1e-9 / 2.4
    line = edge_monitor.FIRST + 20e-12 + period * np.arange(40)
    captures = line[2::4][3:] + 45e-12
    assert edge_monitor.capture_phase(line, captures, period) == 2
    assert edge_monitor.capture_phase(line, line[1::4][3:] + 45e-12, period) == 1


def test_capture_phase_fails_on_a_slip():
    period = 1e-9 / 2.4
    line = edge_monitor.FIRST + 20e-12 + period * np.arange(40)
    captures = np.sort(np.concatenate((line[2:20:4], line[23::4]))) + 45e-12
    with pytest.raises(measure.MeasureError):
        edge_monitor.capture_phase(line, captures, period)


def test_sweep_toggles_land_at_the_planned_offsets():
    period = 1e-9 / 2.4
    line_delay, data_delay, capture = 20e-12, 6e-12, 45e-12
    toggles = edge_monitor.sweep_toggles(period, 3, line_delay, data_delay, capture)
    assert len(toggles) == len(edge_monitor.FLOPS)
    line = edge_monitor.FIRST + line_delay + period * np.arange(200)
    captures = line[3::4] + capture
    for index, times in enumerate(toggles):
        crossings = np.array(times) + edge_monitor.EDGE / 2 + data_delay
        nearest = [captures[np.argmin(np.abs(captures - time))] for time in crossings]
        offsets = (crossings - nearest) * 1e12
        expected = (edge_monitor.SWEEP_LOW + (index * edge_monitor.CAPTURES + np.arange(len(times)))
                    * edge_monitor.STEP) * 1e12
        assert np.allclose(offsets, expected, atol=1e-3)
        assert len(times) == edge_monitor.CAPTURES and np.all(np.diff(times) > 3 * period)


# stimulus

@pytest.mark.parametrize("stop_high", [0, 1])
def test_reference_stops_at_the_level_asked_and_restarts_in_step(stop_high):
    period, duty, cycles, restart = 625e-12, 0.45, 4, 20e-9
    changes = edge_monitor.reference(period, duty, stop_high, cycles, restart)
    stopped = [level for time, level in changes if time < restart]
    assert stopped[-1] == stop_high
    rises = [time for time, level in changes if level == 1 and time >= restart]
    falls = [time for time, level in changes if level == 0 and time >= restart]
    assert rises[0] == pytest.approx(restart, rel=1e-9) and np.allclose(np.diff(rises), period)
    assert falls[0] - rises[0] == pytest.approx(duty * period, rel=1e-9)


def test_pwl_writes_each_change_once():
    line = edge_monitor.pwl("vd1", "d1", [(1e-9, 1), (2e-9, 1), (3e-9, 0), (9e-9, 1)], 5e-9)
    assert line == "vd1 d1 0 pwl(0 0 1e-09 0 1.015e-09 {vdd} 3e-09 {vdd} 3.015e-09 0)"
