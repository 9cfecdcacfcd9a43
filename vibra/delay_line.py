import csv
import math
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

BANDS = range(8)
VBOT = 0.30
STEP = 0.05
HOLD = 3e-9
SETTLE = 0.6e-9
INPUT_PERIOD = 1e-9
EDGE = 15e-12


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


def deck(env, steps, name):
    """One run that holds each (vctrl, band) of steps for HOLD while a 1 GHz clock runs through the line.

    The run starts from zero on every node, without an operating point, and the first step is held once more
    before it is measured, so the bias has settled.
    """
    steps = [steps[0]] + list(steps)
    vctrl = [f"{value:.4f}" for value, _ in steps]
    bits = [[f"{{{(band >> k) & 1}*vdd}}" for _, band in steps] for k in range(3)]
    stop = len(steps) * HOLD
    return f"""delay line tuning
{spice.includes(env, 'delay_line')}
vsupply vdd 0 {{vdd}}
vc vctrl 0 {pwl(vctrl, HOLD)}
{chr(10).join(f"vb{k} b{k} 0 {pwl(bits[k], HOLD)}" for k in range(3))}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xmid mref vdd 0 midrail
vsrc src 0 {clock(INPUT_PERIOD, stop)}
xdrive 0 vdd src ref INVx2_ASAP7_75t_R
xpre ref line twin vdd 0 preamp
xline line ck000 ck360 ck405 p045 p090 p135 p180 p225 p270 p315 p360 lb000 lb180 lb360 lb405 sclk mref w1 w2 w3 w4 w5 w6 w7 w8 vbp vbn b0 b1 b2 vdd 0 delay_line
xtwin twin tw000 vbp vbn b0 b1 b2 vdd 0 delay_cell
xhalf tw000 sclk vbp vbn b0 b1 b2 vdd 0 half_cell
{chr(10).join(f"Cs{p} {p} 0 {{10f*cscale}}" for p in ('p045','p090','p135','p180','p225','p270','p315','p360'))}
* the kit's devices rarely reach an operating point for the whole line at ff_cold, so the run powers up.
* at the default reltol the step collapses on the first edge into a starved line at ff_cold
.options method=trap reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
tran 1p {stop:.4g} 0 1p uic
wrdata {name}.txt v(ck000) v(ck360)
echo DONE
.endc
.end
"""


def step_delays(starts, ends, count):
    """Line delay at each of count steps from the rising edges at ck000 (starts) and ck360 (ends).

    The first held step is skipped. In the first measured step the arrival is the next ck360 edge, so the line
    must be shorter than a period there (the top of the window). Later arrivals are the ck360 edge nearest to
    the launch plus the last delay. A step with no such edge inside it is inf, and so is every later one.
    """
    starts, ends = np.asarray(starts), np.asarray(ends)
    delays = np.full(count, math.inf)
    previous = None
    for index in range(count):
        begin, finish = (index + 1) * HOLD + SETTLE, (index + 2) * HOLD
        launches = starts[(starts >= begin) & (starts < finish)]
        if not len(launches):
            break
        launch = launches[0]
        later = ends[ends > launch]
        if not len(later):
            break
        if previous is None:
            arrival = later[0]
        else:
            arrival = later[np.argmin(np.abs(later - launch - previous))]
            if abs(arrival - launch - previous) > INPUT_PERIOD / 2:
                break
        if arrival >= finish:
            break
        delays[index] = previous = arrival - launch
    return delays


def staircase(env, steps, name, folder):
    """Line delay D = t(ck360) - t(ck000) at each (vctrl, band) of steps, from one run."""
    text = deck(env, steps, name)
    Path(folder, f"{name}.sp").write_text(text)
    spice.device_count(Path(folder, f"{name}.sp"))
    text, cpu = spice.run(text, name, folder)
    table = measure.read_table(Path(folder) / f"{name}.txt", ["time", "v(ck000)", "v(ck360)"])
    level = env["vdd"] / 2
    starts = measure.crossings(table["time"], table["v(ck000)"], level)
    ends = measure.crossings(table["time"], table["v(ck360)"], level)
    return step_delays(starts, ends, len(steps)), cpu


def sweep(env, folder, bands=BANDS):
    vtop = env["vdd"] - 0.15
    points = np.round(np.arange(vtop, VBOT - 1e-9, -STEP), 4)
    delays = np.full((len(bands), len(points)), math.inf)
    cpu = 0.0
    for row, band in enumerate(bands):
        delays[row], seconds = staircase(env, [(value, band) for value in points], f"band{band}", folder)
        cpu += seconds
    return points[::-1], delays[:, ::-1], vtop, cpu


def lock_point(vctrl, delays, period, vtop):
    """Band and vctrl the search would reach: the slowest band whose delay at vtop is under 8/9 of the period."""
    top = [np.interp(vtop, vctrl, row) for row in delays]
    bands = [band for band, delay in enumerate(top) if delay < 8 * period / 9]
    if not bands:
        raise measure.MeasureError(f"no band is shorter than 8/9 of {period * 1e12:.0f} ps at vtop")
    band = max(bands)
    row = delays[band]
    inside = np.isfinite(row)
    lock = np.interp(period, row[inside][::-1], vctrl[inside][::-1])
    kd = -measure.slope_at(vctrl[inside], row[inside], lock)
    return band, lock, kd


def write_curves(path, vctrl, delays):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v"] + [f"band{band}_ps" for band in range(len(delays))])
        for column, value in enumerate(vctrl):
            writer.writerow([f"{value:.3f}"] + [f"{row[column] * 1e12:.2f}" for row in delays])


def main():
    env = spice.corner()
    folder = Path(env["dir"])
    vctrl, delays, vtop, cpu = sweep(env, folder)
    write_curves(folder / "tuning.csv", vctrl, delays)

    usable = np.all(np.isfinite(delays), axis=0)
    if not usable.any():
        raise measure.MeasureError("no control voltage passes an edge through every band")
    bottom = vctrl[np.argmax(usable)]
    ranges = measure.band_ranges(vctrl[usable], delays[:, usable], bottom, vtop)
    band, lock, kd = lock_point(vctrl, delays, 500e-12, vtop)

    print(f"fref_low_ghz = {ranges['fref_low'] / 1e9:.4f}")
    print(f"fref_high_ghz = {ranges['fref_high'] / 1e9:.4f}")
    print(f"overlap_pct = {ranges['overlap_pct']:.2f}")
    print(f"sweep_bottom_v = {bottom:.3f}")
    print(f"band0_top_delay_ps = {np.interp(vtop, vctrl, delays[0]) * 1e12:.2f}")
    print(f"band7_top_delay_ps = {np.interp(vtop, vctrl, delays[7]) * 1e12:.2f}")
    print(f"lock_band_2ghz = {band}")
    print(f"lock_vctrl_2ghz_v = {lock:.4f}")
    print(f"kd_ns_per_v = {kd * 1e9:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"delay_line: {error}", file=sys.stderr)
        sys.exit(1)
