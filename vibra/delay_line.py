import contextlib
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

BANDS = range(8)
CELLS = 8
HOLD = 1.6e-9
SETTLE = 0.6e-9
PERIOD = 0.5e-9
EDGE = 15e-12
SKEW = 6e-12
SPARE = 0.05
WINDOW_BOTTOM = 0.15
TOP_STEPS = (0.0, 0.04, 0.09, 0.15)
BOTTOM_GRID = tuple(np.round(np.arange(0.36, 0.09, -0.02), 3))
REFERENCES = (1.8e9, 2.0e9, 2.2e9)
BOTTOM_PERIOD = 1e-9


def pwl(values, hold, edge=20e-12):
    points = [f"0 {values[0]}"]
    for index in range(1, len(values)):
        start = index * hold
        points += [f"{start:.4g} {values[index - 1]}", f"{start + edge:.4g} {values[index]}"]
    points.append(f"{len(values) * hold:.4g} {values[-1]}")
    return "pwl(" + " ".join(points) + ")"


def clock(period, stop, delay=50e-12, edge=EDGE):
    """A reference as explicit points: ngspice's periodic pulse collapses its time step after about 16 periods."""
    points, start = ["0 0"], delay
    while start < stop:
        points += [f"{start:.6g} 0", f"{start + edge:.6g} {{vdd}}", f"{start + period / 2:.6g} {{vdd}}",
                   f"{start + period / 2 + edge:.6g} 0"]
        start += period
    return "pwl(" + " ".join(points) + ")"


def sources(steps, period=PERIOD, hold=HOLD):
    """vctrl, band and reference sources for (vctrl, band) steps, the first one held twice to power up.

    The run goes on for half a hold after the last step, so the last launches can arrive.
    """
    steps = [steps[0]] + list(steps)
    stop = (len(steps) + 0.5) * hold
    lines = [f"vc vctrl 0 {pwl([f'{value:.4f}' for value, _ in steps], hold)}"]
    for bit in range(3):
        levels = [f"{{{(band >> bit) & 1}*vdd}}" for _, band in steps]
        lines.append(f"vb{bit} b{bit} 0 {pwl(levels, hold)}")
    lines.append(f"vsrc src 0 {clock(period, stop)}")
    return lines, stop


def step_delays(ck0, ck1, ck2, count, period=PERIOD, hold=HOLD):
    """Cell delay in each held step from the rising edges at the front dummy (ck0) and the two measured cells.

    Step k is held from (k + 1) * hold, after the first step's extra hold, and measured after SETTLE. Every launch
    at ck0 in the first half of that window must give exactly one edge at ck1 within a reference period and then
    exactly one at ck2; otherwise the step passes no clock and is inf. The delay is the mean of the two cells.
    """
    ck0, ck1, ck2 = (np.asarray(edges, dtype=float) for edges in (ck0, ck1, ck2))
    delays = np.full(count, math.inf)
    for index in range(count):
        begin, finish = (index + 1) * hold + SETTLE, (index + 2) * hold
        launches = ck0[(ck0 >= begin) & (ck0 < (begin + finish) / 2)]
        cells = []
        for launch in launches:
            first = ck1[(ck1 > launch) & (ck1 <= launch + period)]
            second = ck2[(ck2 > first[0]) & (ck2 <= first[0] + period)] if len(first) == 1 else []
            if len(second) != 1:
                break
            cells.append((second[0] - launch) / 2)
        if len(launches) and len(cells) == len(launches):
            delays[index] = float(np.mean(cells))
    return delays


def preset(env, folder):
    """vpre, the output of vtop at the corner, from an operating point."""
    text, cpu = spice.bench(env, "vtop.sp", Path(folder) / "vtop")
    found = re.search(r"^v\(vpre\)\s*=\s*(\S+)", text, re.M)
    if not found:
        raise measure.MeasureError(f"{folder}/vtop: no v(vpre) in the log")
    vpre = float(found.group(1))
    if not 0 < vpre < env["vdd"]:
        raise measure.MeasureError(f"vpre {vpre:g} V lies outside the supply")
    return vpre, cpu


def staircase(env, steps, name, folder, period=PERIOD, hold=HOLD):
    """Line delay (eight times one loaded cell), bias current and (vbp, vbn) for each (vctrl, band) of steps."""
    lines, stop = sources(steps, period, hold)
    run_folder = Path(folder) / name
    text, cpu = spice.bench(env, "delay_line.sp", run_folder, params={"stop": stop}, extra=lines)
    with contextlib.chdir(run_folder):
        spice.device_count("delay_line.sp")
    table = measure.read_table(run_folder / "delay_line.txt")
    current = [key for key in table if key.startswith("@r.xbias.rdeg")]
    if len(current) != 1:
        raise measure.MeasureError(f"{run_folder}: no bias current column in {sorted(table)}")
    time, level = table["time"], env["vdd"] / 2
    edges = [measure.crossings(time, table[f"v(ck{k})"], level) for k in range(3)]
    cells = step_delays(*edges, len(steps), period, hold)
    windows = [((k + 1) * hold + SETTLE, min((k + 2) * hold, time[-1])) for k in range(len(steps))]
    bias = np.array([measure.average(time, np.abs(table[current[0]]), *window) for window in windows])
    nodes = np.array([[measure.average(time, table[f"v({name})"], *window) for name in ("vbp", "vbn")]
                      for window in windows])
    return cells * CELLS, bias, nodes, cpu


def bottom(vctrl, delays, window_bottom=WINDOW_BOTTOM):
    """Lowest vctrl of a descending grid down to which every step passes a clock.

    A line that still passes at the foot of the grid returns the foot when it lies below the window's fixed bottom,
    since the window then starts at that bottom whatever the line does lower down (ff at 125 C and 0.665 V).
    """
    passing = np.isfinite(np.asarray(delays, dtype=float))
    if not passing[0]:
        raise measure.MeasureError(f"no clock passes at the top of the bottom search, {vctrl[0]:.3f} V")
    last = len(passing) if passing.all() else int(np.argmin(passing))
    if last == len(passing):
        if vctrl[-1] < window_bottom:
            return float(vctrl[-1])
        raise measure.MeasureError(f"the line still passes a clock at {vctrl[-1]:.3f} V, below the search")
    return float(vctrl[last - 1])


def band_limits(top, floor, skew=SKEW):
    """Range that the band search can lock, from each band's line delay at vpre (top) and at the lock floor.

    Band b passes the band test while the period exceeds top[b] + skew and locks down to a period of floor[b], so
    it serves 1/floor[b] to 1/(top[b] + skew). The search keeps the slowest band that passes, so the range is
    continuous while each floor[b] reaches top[b + 1] + skew. overlap_pct is the least shared range of adjacent
    bands as a share of the narrower one, negative for a gap.
    """
    top = np.asarray(top, dtype=float)
    floor = np.asarray(floor, dtype=float)
    if top.ndim != 1 or top.shape != floor.shape or len(top) < 2:
        raise measure.MeasureError("top and floor must be equal lists of at least 2 band delays")
    if not np.all(np.isfinite(top)) or not np.all(np.isfinite(floor)) or np.any(top <= 0):
        raise measure.MeasureError("band delays must be finite and positive")
    if np.any(np.diff(top) <= 0):
        raise measure.MeasureError("band delays at vpre must rise from band 0 to band 7")
    if np.any(floor <= top + skew):
        raise measure.MeasureError("a band does not lengthen from vpre to the lock floor")
    ranges = [(1 / low, 1 / (high + skew)) for high, low in zip(top, floor)]
    overlaps, reach = [], 1 / floor[-1]
    for band, ((low_a, high_a), (low_b, high_b)) in enumerate(zip(ranges, ranges[1:])):
        shared = min(high_a, high_b) - max(low_a, low_b)
        overlaps.append(100 * shared / min(high_a - low_a, high_b - low_b))
        if shared < 0 and reach == 1 / floor[-1]:
            reach = low_a
    steps = top[1:] / top[:-1]
    stretch = floor[:-1] / top[:-1] / steps - 1
    return {
        "fref_high": float(1 / (top[0] + skew)),
        "fref_low": float(reach),
        "overlap_pct": float(min(overlaps)),
        "step_max": float(steps.max()),
        "stretch_pct": float(100 * stretch.min()),
        "ranges": ranges,
    }


def search(top, period, skew=SKEW):
    """Band that the search keeps: the slowest band whose delay at vpre is under the period less the skew."""
    passing = [band for band, delay in enumerate(top) if delay < period - skew]
    if not passing:
        raise measure.MeasureError(f"band 0 fails the band test at {1e-9 / period:.3f} GHz")
    return max(passing)


def lock_point(vctrl, delays, period):
    """vctrl where the line delay equals the period, and K_d = -dD/dvctrl there.

    The reciprocal of the delay is close to linear in vctrl, so the curve is interpolated in 1/D; K_d is the
    slope of that segment times D squared.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    delays = np.asarray(delays, dtype=float)
    order = np.argsort(vctrl)
    vctrl, delays = vctrl[order], delays[order]
    if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0) or not np.all(np.isfinite(delays)):
        raise measure.MeasureError("need at least 2 distinct vctrl points with finite delays")
    rate = 1 / delays
    if np.any(np.diff(rate) <= 0):
        raise measure.MeasureError("line delay does not fall as vctrl rises")
    target = 1 / period
    if not rate[0] <= target <= rate[-1]:
        raise measure.MeasureError(f"a period of {period * 1e12:.1f} ps lies outside "
                                   f"{delays[-1] * 1e12:.1f} to {delays[0] * 1e12:.1f} ps")
    segment = min(int(np.searchsorted(rate, target)), len(rate) - 1)
    segment = max(segment, 1)
    slope = (rate[segment] - rate[segment - 1]) / (vctrl[segment] - vctrl[segment - 1])
    lock = vctrl[segment - 1] + (target - rate[segment - 1]) / slope
    return float(lock), float(period ** 2 * slope)


def write_curves(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v"] + [f"band{band}_ps" for band in BANDS])
        for value in sorted(rows):
            writer.writerow([f"{value:.3f}"] + [f"{rows[value][band] * 1e12:.2f}" if band in rows[value] else ""
                                                for band in BANDS])


def main():
    env = spice.corner()
    folder = Path(env["dir"])

    # vpre, and the lowest working vctrl in the slowest band
    # the bottom and the floor are run with a 1 GHz reference: at 2 GHz the slow bands stop passing edges where
    # their line is near three periods long, far below any lock, and that would cut every band's range
    vpre, cpu = preset(env, folder)
    grid = np.array(BOTTOM_GRID)
    slow = SETTLE + 2 * BOTTOM_PERIOD
    lows, _, _, seconds = staircase(env, [(value, 7) for value in grid], "bottom", folder, BOTTOM_PERIOD, slow)
    cpu += seconds
    vbottom = bottom(grid, lows)
    floor = round(max(vbottom, WINDOW_BOTTOM) + SPARE, 4)
    window_top = env["vdd"] - 0.15

    # every band at the lock floor
    low, floor_bias, _, seconds = staircase(env, [(floor, band) for band in BANDS], "floor", folder,
                                            BOTTOM_PERIOD, slow)
    cpu += seconds
    if not np.all(np.isfinite(low)):
        raise measure.MeasureError(f"a band passes no clock at the lock floor, {floor:.3f} V")

    # every band from vpre down, alternate bands upward so no step is large
    points = [round(vpre - offset, 4) for offset in TOP_STEPS if vpre - offset > floor + 0.02]
    steps = []
    for band in BANDS:
        steps += [(value, band) for value in (points if band % 2 == 0 else points[::-1])]
    delays, bias, _, seconds = staircase(env, steps, "bands", folder)
    cpu += seconds
    voltages, curves, currents = {}, {}, {}
    for band in BANDS:
        chosen = sorted((k for k, (_, b) in enumerate(steps) if b == band), key=lambda k: -steps[k][0])
        voltages[band] = np.array([steps[k][0] for k in chosen] + [floor])
        curves[band] = np.array([delays[k] for k in chosen] + [low[band]])
        currents[band] = np.array([bias[k] for k in chosen] + [floor_bias[band]])
        if not np.all(np.isfinite(curves[band])):
            raise measure.MeasureError(f"band {band} passes no clock somewhere between vpre and the lock floor")

    rows = {}
    for band in BANDS:
        for value, delay in zip(voltages[band], curves[band]):
            rows.setdefault(value, {})[band] = delay
    for value, delay in zip(grid, lows):
        if math.isfinite(delay) and value < floor - 1e-6:
            rows.setdefault(value, {})[7] = delay
    write_curves(folder / "tuning.csv", rows)

    top = np.array([curves[band][0] for band in BANDS])
    limits = band_limits(top, low)

    print(f"fref_low_ghz = {limits['fref_low'] / 1e9:.4f}")
    print(f"fref_high_ghz = {limits['fref_high'] / 1e9:.4f}")
    print(f"overlap_pct = {limits['overlap_pct']:.2f}")
    print(f"band_step_max = {limits['step_max']:.3f}")
    print(f"stretch_margin_pct = {limits['stretch_pct']:.2f}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"vpre_below_window_top_mv = {(window_top - vpre) * 1e3:.1f}")
    print(f"vbottom_v = {vbottom:.3f}")
    print(f"lock_floor_v = {floor:.3f}")
    for band in BANDS:
        print(f"band{band}_vpre_delay_ps = {top[band] * 1e12:.2f}")
        print(f"band{band}_floor_delay_ps = {low[band] * 1e12:.2f}")
    for fref in REFERENCES:
        tag = f"{fref / 1e9:.1f}".replace(".", "g")
        period = 1 / fref
        try:
            band = search(top, period)
            lock, kd = lock_point(voltages[band], curves[band], period)
        except measure.MeasureError as error:
            print(f"delay_line: no lock at {fref / 1e9:.1f} GHz: {error}", file=sys.stderr)
            continue
        order = np.argsort(voltages[band])
        current = float(np.interp(lock, voltages[band][order], currents[band][order]))
        print(f"lock_band_{tag} = {band}")
        print(f"lock_vctrl_{tag}_v = {lock:.4f}")
        print(f"kd_{tag}_ns_per_v = {kd * 1e9:.3f}")
        print(f"bias_{tag}_ua = {current * 1e6:.2f}")
        print(f"kd_bias_{tag}_ff = {kd * current * 1e15:.2f}")
    print(f"simulator_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"delay_line: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
