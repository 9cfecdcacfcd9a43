import sys
from pathlib import Path

import numpy as np

from . import measure, spice

FIRST = 50e-12
EDGE = 15e-12
STOPPED = 10.5e-9
AFTER = 2e-9
CLEAR_FIRST = (1.2e-9, 1.6e-9)
CLEAR_AFTER = (1e-9, 1.4e-9)
RATIO = 4
FLOPS = ("word1", "word2", "word3", "word4", "word5", "word6", "word7", "word8", "late")
CAPTURES = 7
STEP = 2e-12
SWEEP_LOW = -80e-12
SETTLE_CYCLES = 8
FAR = 60e-12
PUSH_OUT = 1.1
LOCK_GHZ = (1.8, 2.0, 2.2, 2.4)
DUTIES = (0.47, 0.53)
SUPPLY_RAMP = 200e-12
COLUMNS = ["time", "v(line)", "v(dummy_line)", "v(dclk)", "v(clk4)", "v(clear)", "v(missing)"]
COLUMNS += ["v(xmon.ramp_low)", "v(xmon.ramp_high)"]
COLUMNS += [f"v({flop})" for flop in FLOPS] + [f"v({flop}_r)" for flop in FLOPS]

# frequency, duty, level the reference stops at (None: it runs to the end); the last case sets the sweep
CASES = (
    ("run50", 1.6e9, 0.50, 0),
    ("run45", 1.6e9, 0.45, 1),
    ("run55", 1.6e9, 0.55, None),
    ("fast", 2.4e9, 0.50, None),
)
RUN_CYCLES = 16


# edges and trips

def edges(t, v, level):
    """Every crossing of level, rising and falling, in time order."""
    return np.sort(np.concatenate((measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall"))))


def trip_time(clock_edges, missing_rises, stop_at, restart_at):
    """Time from the last clock edge before the stop to the first rise of missing while the reference is stopped."""
    last = clock_edges[clock_edges < restart_at]
    if not len(last) or last[-1] < stop_at - 2e-9:
        raise measure.MeasureError("no clock edge just before the stop")
    rises = missing_rises[(missing_rises > last[-1]) & (missing_rises < restart_at)]
    if not len(rises):
        waited = (restart_at - last[-1]) * 1e9
        raise measure.MeasureError(f"missing did not rise within {waited:.2f} ns of the last edge")
    return float(rises[0] - last[-1])


def false_trips(t, missing, level, start, stop):
    """Rises of missing in [start, stop], counting a missing already high at start as one."""
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise measure.MeasureError(f"no samples in the running window [{start:g}, {stop:g}]")
    window_t, window_v = t[inside], missing[inside]
    return int(window_v[0] > level) + len(measure.crossings(window_t, window_v, level, "rise"))


def holds(t, missing, level, trip_at, clear_rise, clear_fall):
    """1 when missing stays high from the trip until clear rises, then falls while clear is high and stays low."""
    before = (t > trip_at + 50e-12) & (t < clear_rise)
    after = t > clear_fall + 100e-12
    if before.sum() < 2 or after.sum() < 2:
        raise measure.MeasureError("no samples between the trip and the clear, or after the clear")
    held = bool(np.all(missing[before] > level))
    falls = measure.crossings(t, missing, level, "fall")
    cleared = bool(np.any((falls > clear_rise) & (falls < clear_fall + 100e-12)))
    stays = bool(np.all(missing[after] < level))
    return int(held and cleared and stays)


def ratios(reference_rises, divided_rises, gaps=()):
    """Reference rises within each period of the divided clock, leaving out periods that hold a stop."""
    reference_rises = np.asarray(reference_rises, dtype=float)
    divided_rises = np.asarray(divided_rises, dtype=float)
    if len(divided_rises) < 2:
        raise measure.MeasureError(f"{len(divided_rises)} divided edges, need at least 2")
    counts = []
    for start, end in zip(divided_rises[:-1], divided_rises[1:]):
        if any(start < gap_end and end > gap_start for gap_start, gap_end in gaps):
            continue
        counts.append(int(np.count_nonzero((reference_rises > start) & (reference_rises <= end))))
    if not counts:
        raise measure.MeasureError("no divided period inside a running stretch")
    return counts


def capture_delay(line_rises, line_falls, captures):
    """Median delay from each capture edge back to the latest line edge before it, and whether that edge falls."""
    line_edges = np.concatenate((np.asarray(line_rises, dtype=float), np.asarray(line_falls, dtype=float)))
    falling = np.concatenate((np.zeros(len(line_rises), dtype=bool), np.ones(len(line_falls), dtype=bool)))
    delays, kinds = [], []
    for capture in captures:
        before = np.nonzero(line_edges < capture)[0]
        if len(before):
            latest = before[np.argmax(line_edges[before])]
            delays.append(capture - line_edges[latest])
            kinds.append(bool(falling[latest]))
    if not delays:
        raise measure.MeasureError("no line edge before any capture edge")
    if len(set(kinds)) != 1:
        raise measure.MeasureError("clk4 falls after rising line edges in some cycles and falling ones in others")
    return float(np.median(delays)), kinds[0]


def cell_delay(inputs, outputs):
    """Median delay from each input edge to the first output edge after it."""
    outputs = np.asarray(outputs, dtype=float)
    delays = [outputs[outputs > edge][0] - edge for edge in inputs if np.any(outputs > edge)]
    if not delays:
        raise measure.MeasureError("no output edge after an input edge")
    return float(np.median(delays))


# retiming aperture

def capture_points(t, data, output, captures, reads, level):
    """Offset of the nearest data edge from each capture edge, whether the flop took the right value, its delay
    and the right value.

    The right value is the data level on the far side of its nearest edge: after it when the edge leads the capture,
    before it when the edge lags. The output is read at the next rising edge of clk4, where the controller takes it.
    """
    crossings = edges(t, data, level)
    if len(crossings) < 2:
        raise measure.MeasureError("data never toggles")
    points = []
    for capture, read in zip(captures, reads):
        nearest = crossings[np.argmin(np.abs(crossings - capture))]
        offset = nearest - capture
        spacing = np.min(np.abs(np.diff(crossings)))
        before = np.interp(nearest - spacing / 2, t, data) > level
        after = np.interp(nearest + spacing / 2, t, data) > level
        right = after if offset < 0 else before
        took = np.interp(read, t, output) > level
        window = (t > capture) & (t < read)
        flips = measure.crossings(t[window], output[window], level, "rise").tolist() + \
            measure.crossings(t[window], output[window], level, "fall").tolist() if window.sum() > 1 else []
        held = np.interp(capture, t, output) > level
        delay = min(flips) - capture if flips else np.nan
        clean = len(flips) == int(took != held)
        points.append((offset, bool(took == right and clean), delay, bool(right)))
    return points


def aperture(points, far=FAR, push_out=PUSH_OUT):
    """Setup and hold times of a flop from (offset, right, delay, value) points, offset = data edge - capture edge.

    A point fails when the value is wrong or the output is more than push_out times slower than it is for the same
    value far from any data edge. Setup is the earliest failing lead, hold the latest failing lag, each met by the
    half step beside it.
    """
    if not points:
        raise measure.MeasureError("no capture points")
    offsets = np.array([point[0] for point in points], dtype=float)
    right = np.array([point[1] for point in points], dtype=bool)
    delays = np.array([point[2] for point in points], dtype=float)
    values = np.array([point[3] for point in points], dtype=bool)
    slow = np.zeros(len(points), dtype=bool)
    nominals = []
    for value in (False, True):
        distant = np.isfinite(delays) & (np.abs(offsets) >= far) & right & (values == value)
        if not distant.any():
            raise measure.MeasureError(f"no right capture of {int(value)} with the data edge {far * 1e12:.0f} ps away")
        nominal = float(np.median(delays[distant]))
        slow |= (values == value) & np.isfinite(delays) & (delays > push_out * nominal)
        nominals.append(nominal)
    failing = offsets[~right | slow]
    if not len(failing):
        raise measure.MeasureError("no capture point fails, so the sweep does not reach the aperture")
    earliest, latest = failing.min(), failing.max()
    leads, lags = offsets[offsets < earliest], offsets[offsets > latest]
    if not len(leads) or not len(lags):
        raise measure.MeasureError("the failing points reach an end of the sweep")
    setup = -(earliest + leads.max()) / 2
    hold = (latest + lags.min()) / 2
    return setup, hold, max(nominals)


def margins(capture, after_fall, skew, setup, hold, shortest, lock=False, frequencies=LOCK_GHZ, duties=DUTIES):
    """Least setup and hold margins of the retiming flops against the samplers' output change.

    The samplers change their outputs at the sampling edge, half a cell after ck000, which is one cell after the
    line edge. The cell runs from the shortest one to 1.5 periods over eight (the first band that the search
    finds too long), or is an eighth of the period at lock. A capture that follows the line's falling edge moves
    with the duty cycle; skew is the line's high time less duty times the period.
    """
    setups, holds = [], []
    for ghz in frequencies:
        period = 1e-9 / ghz
        cells = [period / 8] if lock else np.linspace(shortest, 1.5 * period / 8, 41)
        for duty in duties:
            instant = capture + (duty * period + skew if after_fall else 0.0)
            for cell in cells:
                change = (1.5 * cell - instant) % period
                holds.append(change - hold)
                setups.append(period - change - setup)
    return min(setups), min(holds)


# figures

def figures(results):
    """Printed figures from the cases, each the least and largest or the worst over them."""
    cases = list(results.values())
    trips = [case["trip"] for case in cases if "trip" in case]
    if not trips:
        raise measure.MeasureError("no case stopped the reference")
    counts = [count for case in cases for count in case["counts"]]
    setup, hold, _ = next(case["aperture"] for case in cases if "aperture" in case)
    shortest = min(case["cell"] for case in cases)
    found = {"whole": [], "lock": []}
    for case in cases:
        for name, lock in (("whole", False), ("lock", True)):
            found[name].append(margins(case["capture"], case["after_fall"], case["skew"], setup, hold, shortest, lock))
    captures = [case["capture"] for case in cases]
    return [
        ("trip_ns", f"{min(trips) * 1e9:.3f}"),
        ("trip_ns", f"{max(trips) * 1e9:.3f}"),
        ("false_trips", f"{sum(case['false'] for case in cases)}"),
        ("ramp_peak_pct", f"{max(case['ramp_pct'] for case in cases if 'ramp_pct' in case):.2f}"),
        ("holds", f"{min(case['holds'] for case in cases if 'holds' in case)}"),
        ("clk4_ratio", f"{min(counts)}"),
        ("clk4_ratio", f"{max(counts)}"),
        ("capture_delay_ps", f"{min(captures) * 1e12:.2f}"),
        ("capture_delay_ps", f"{max(captures) * 1e12:.2f}"),
        ("shortest_cell_ps", f"{shortest * 1e12:.2f}"),
        ("retime_aperture_setup_ps", f"{setup * 1e12:.2f}"),
        ("retime_aperture_hold_ps", f"{hold * 1e12:.2f}"),
        ("retime_setup_ps", f"{min(pair[0] for pair in found['whole']) * 1e12:.2f}"),
        ("retime_hold_ps", f"{min(pair[1] for pair in found['whole']) * 1e12:.2f}"),
        ("retime_lock_setup_ps", f"{min(pair[0] for pair in found['lock']) * 1e12:.2f}"),
        ("retime_lock_hold_ps", f"{min(pair[1] for pair in found['lock']) * 1e12:.2f}"),
    ]


# runs

def lag(times, start, period, after=2e-9):
    """Median delay of edges from a schedule of source edges every period from start (mid-edge)."""
    times = np.asarray(times, dtype=float)
    times = times[times > after]
    if not len(times):
        raise measure.MeasureError(f"no edge after {after * 1e9:g} ns")
    return float(np.median((times - start - EDGE / 2) % period))


def capture_phase(line_rises, captures, period):
    """Reference cycle (0 to 3) of the line edge that each clk4 fall follows, which must be the same for all."""
    line_rises = np.asarray(line_rises, dtype=float)
    phases = set()
    for capture in captures:
        before = np.nonzero(line_rises < capture)[0]
        if len(before):
            phases.add(int(round((line_rises[before[-1]] - FIRST) / period)) % RATIO)
    if len(phases) != 1:
        raise measure.MeasureError(f"clk4 falls after line edges of phases {sorted(phases)}, not one phase")
    return phases.pop()


def sweep_toggles(period, phase, line_delay, data_delay, capture):
    """Data edge times (source mid-edge less EDGE/2) for each flop, one a clk4 period, at planned offsets.

    Flop i meets capture k with its edge SWEEP_LOW + (i*CAPTURES + k)*STEP from the clk4 fall. The captures are
    those after SETTLE_CYCLES that follow a line edge of the given phase.
    """
    cycles = [n for n in range(SETTLE_CYCLES, SETTLE_CYCLES + RATIO * CAPTURES + RATIO) if n % RATIO == phase]
    toggles = []
    for index in range(len(FLOPS)):
        times = []
        for k, n in enumerate(cycles[:CAPTURES]):
            offset = SWEEP_LOW + (index * CAPTURES + k) * STEP
            times.append(FIRST + n * period + line_delay + capture + offset - data_delay - EDGE / 2)
        toggles.append(times)
    return toggles


def pwl(name, node, changes, finish, start=0):
    """A source from level start (0 or 1, in units of vdd) through each (time, level) of changes, EDGE long."""
    volts = ("0", "{vdd}")
    points, level = [f"0 {volts[start]}"], start
    for time, new in changes:
        if time >= finish:
            break
        if new != level:
            points += [f"{time:.6g} {volts[level]}", f"{time + EDGE:.6g} {volts[new]}"]
            level = new
    return f"{name} {node} 0 pwl({' '.join(points)})"


def reference(period, duty, stop_high, cycles, restart):
    """(time, level) of the reference: cycles periods from FIRST, stopped low or high, running again from restart."""
    changes = []
    for n in range(cycles):
        changes += [(FIRST + n * period, 1), (FIRST + (n + duty) * period, 0)]
    if stop_high:
        changes.append((FIRST + cycles * period, 1))
    for n in range(int(AFTER / period) + 2):
        changes += [(restart + n * period, 1), (restart + (n + duty) * period, 0)]
    return changes


def sources(period, duty, stop_high, cycles, toggles, restarts=True):
    stop_at = FIRST + cycles * period
    restart = stop_at + STOPPED
    finish = restart + AFTER if restarts else stop_at + 1e-9
    lines = [pwl("vsrc", "src", [(time, 1 - level) for time, level in reference(period, duty, stop_high, cycles,
                                                                                    restart)], finish, start=1)]
    clear = [(CLEAR_FIRST[0], 0), (CLEAR_FIRST[1], 1), (restart + CLEAR_AFTER[0], 0), (restart + CLEAR_AFTER[1], 1)]
    lines.append(pwl("vclear", "clear_src", clear, finish, start=1))
    for index, times in enumerate(toggles):
        lines.append(pwl(f"vd{index + 1}", f"d{index + 1}", [(time, (k + 1) % 2) for k, time in enumerate(times)],
                         finish))
    return lines, stop_at, restart, finish


def run_case(env, folder, name, frequency, duty, stop, toggles=None):
    """One run of the deck, stopped and restarted unless stop is None. Without toggles the data toggles every
    two periods a third of a period off the reference edges."""
    period = 1 / frequency
    if toggles is None:
        cycles = RUN_CYCLES
        toggles = [list(FIRST + period / 3 + 2 * period * np.arange(int(40e-9 / period)))] * len(FLOPS)
    else:
        cycles = SETTLE_CYCLES + RATIO * (CAPTURES + 1)
    lines, stop_at, restart, finish = sources(period, duty, stop or 0, cycles, toggles, stop is not None)
    case = Path(folder) / name
    params = {"period": period, "duty": duty, "finish": finish}
    _, cpu = spice.bench(env, "edge_monitor.sp", case, params=params, extra=lines)
    spice.device_count(case / "edge_monitor.sp")
    table = measure.read_table(case / "edge_monitor.txt", COLUMNS)
    return table, stop_at, restart, cpu


def study(table, vdd, stop_at, restart_at, period, duty, stops=True):
    """Figures of one run; a run that does not stop gives no trip, hold or ramp share."""
    level = vdd / 2
    t = table["time"]
    clock = edges(t, table["v(dclk)"], level)
    last = clock[clock < restart_at][-1]
    falses = false_trips(t, table["v(missing)"], level, CLEAR_FIRST[1] + 200e-12, last)
    found = {"false": falses}
    if stops:
        missing_rises = measure.crossings(t, table["v(missing)"], level, "rise")
        trip = trip_time(clock, missing_rises, stop_at, restart_at)
        found["trip"] = trip
        found["holds"] = holds(t, table["v(missing)"], level, last + trip, restart_at + CLEAR_AFTER[0],
                               restart_at + CLEAR_AFTER[1])
        running = (t > CLEAR_FIRST[1]) & (t < last)
        ramp = max(table["v(xmon.ramp_low)"][running].max(), table["v(xmon.ramp_high)"][running].max())
        at_trip = (t > last) & (t <= last + trip)
        sensed = max(table["v(xmon.ramp_low)"][at_trip].max(), table["v(xmon.ramp_high)"][at_trip].max())
        found["ramp_pct"] = 100 * ramp / sensed

    dclk_rises = measure.crossings(t, table["v(dclk)"], level, "rise")
    clk4_rises = measure.crossings(t, table["v(clk4)"], level, "rise")
    counts = ratios(dclk_rises, clk4_rises[clk4_rises > SUPPLY_RAMP], gaps=[(last, restart_at + period)])

    captures = measure.crossings(t, table["v(clk4)"], level, "fall")
    captures = captures[(captures > 2e-9) & (captures < last)]
    line_rises = measure.crossings(t, table["v(line)"], level, "rise")
    line_falls = measure.crossings(t, table["v(line)"], level, "fall")
    delay, after_fall = capture_delay(line_rises, line_falls, captures)
    steady = line_rises[(line_rises > 2e-9) & (line_rises < last)]
    skew = cell_delay(steady, line_falls) - duty * period
    cell = min(cell_delay(steady, measure.crossings(t, table["v(dummy_line)"], level, "rise")),
               cell_delay(line_falls[(line_falls > 2e-9) & (line_falls < last)],
                          measure.crossings(t, table["v(dummy_line)"], level, "fall")))
    found.update({"counts": counts, "capture": delay, "after_fall": after_fall, "skew": skew, "cell": cell,
                  "line_rises": line_rises, "captures": captures})
    return found


def retiming(table, vdd, last):
    level = vdd / 2
    t = table["time"]
    captures = measure.crossings(t, table["v(clk4)"], level, "fall")
    rises = measure.crossings(t, table["v(clk4)"], level, "rise")
    captures = captures[(captures > 2e-9) & (captures < last)]
    reads = [rises[rises > capture][0] for capture in captures if np.any(rises > capture)]
    captures = captures[:len(reads)]
    points = []
    for flop in FLOPS:
        points += capture_points(t, table[f"v({flop})"], table[f"v({flop}_r)"], captures, reads, level)
    return aperture(points)


def main():
    env = spice.corner()
    folder = Path(env["dir"])
    level = env["vdd"] / 2
    results, cpu = {}, 0.0
    for name, frequency, duty, stop in CASES:
        table, stop_at, restart, seconds = run_case(env, folder, name, frequency, duty, stop)
        cpu += seconds
        end = restart if stop is not None else table["time"][-1]
        results[name] = study(table, env["vdd"], stop_at, end, 1 / frequency, duty, stop is not None)
        results[name]["data_delay"] = lag(edges(table["time"], table["v(word1)"], level), FIRST + 1 / (3 * frequency),
                                          2 / frequency)

    # the sweep run powers up as the fast case did, so its divider takes the same phase
    fast = results["fast"]
    period = 1 / CASES[-1][1]
    line_delay = lag(fast["line_rises"], FIRST, period)
    phase = capture_phase(fast["line_rises"], fast["captures"], period)
    capture = fast["capture"] + (CASES[-1][2] * period + fast["skew"] if fast["after_fall"] else 0.0)
    toggles = sweep_toggles(period, phase, line_delay, fast["data_delay"], capture)
    table, stop_at, _, seconds = run_case(env, folder, "sweep", CASES[-1][1], CASES[-1][2], None, toggles)
    cpu += seconds
    t = table["time"]
    line_rises = measure.crossings(t, table["v(line)"], level, "rise")
    captures = measure.crossings(t, table["v(clk4)"], level, "fall")
    captures = captures[(captures > 2e-9) & (captures < stop_at)]
    if capture_phase(line_rises, captures, period) != phase:
        raise measure.MeasureError("the divider of the sweep run powered up in another phase than the fast case")
    results["fast"]["aperture"] = retiming(table, env["vdd"], stop_at)

    for name, value in figures(results):
        print(f"{name} = {value}")
    print(f"simulator_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"edge_monitor: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
