import argparse
from concurrent import futures
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

SEEDS = tuple(range(1, 21))
# the band that the delay-line bench's search keeps at each reference (lock_band_1g8, _2g0, _2g2 in the sign-off
# run of a clean clone of d23e3e5)
BANDS = {"tt": {1.8e9: 3, 2.0e9: 2, 2.2e9: 2},
         "ss_hot": {1.8e9: 1, 2.0e9: 0, 2.2e9: 0},
         "ff_cold": {1.8e9: 7, 2.0e9: 6, 2.2e9: 5}}
WINDOW = 6e-12
OFFSET_BITS = 5
STEP_BITS = 6
RESULTS = 4
OFFSET_RESET = 16
STEP_RESET = 32
# zero-mode codes a seed runs around the nominal flip
ZERO_SPAN = (-3, 4)
LEAD = 0.4e-9
CHANGE = 0.8
TIME_STEP = 1e-12
# the bias block's reference node stalls the step at ss and tt with 20 ps steps
MAX_STEP = 5e-12
FINE_STEP = 2e-12
TOLERANCE = 0.3e-12
RETRIES = 6
# seeds run side by side, one ngspice thread each
WORKERS = 2
# validation ramps at the nominal codes, either side of the edge that the pin timing predicts
RAMP = (-0.5e-12, -0.25e-12, 0.0, 0.25e-12, 0.5e-12)
NORMAL, ZERO, CALIBRATE = 0, 1, 2
WSEL = {"none": 0, "wsel0": 1, "wsel1": 2}
HOLD = 3
STAIRCASE = 8
VSTEP = 0.07
WINDOW_TOP = 0.15


class OutOfRange(measure.MeasureError):
    """A flip that lies outside the codes run; direction is +1 above them, -1 below."""

    def __init__(self, message, direction, trim=None):
        super().__init__(message)
        self.direction = direction
        self.trim = trim


# controller searches

def kcode(frequency):
    """kcode from the reference-frequency register: K = 9 + kcode stages nearest one cell, T/8, at 6 ps each."""
    if not frequency > 0:
        raise measure.MeasureError(f"reference frequency {frequency!r} is not positive")
    stages = round(1 / frequency / 8 / WINDOW)
    return min(max(stages, 9), 12) - 9


def search(decide, bits, results=RESULTS):
    """Successive approximation from the top bit: a trial bit stays set when most of its results are early.

    decide(code) returns True for late. A tie counts as late. Returns the code and the trials as
    (code, lates) pairs.
    """
    code, trials = 0, []
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        lates = [bool(decide(trial)) for _ in range(results)]
        trials.append((trial, lates))
        if 2 * sum(lates) < results:
            code = trial
    return code, trials


def at_end(code, bits):
    """Whether a search ended at either end of its trim, which the controller reports as calib_fail."""
    return code in (0, (1 << bits) - 1)


def flip_fit(lates):
    """Index of the first late in the single flip that disagrees least with lates, and the disagreements.

    A tie goes to the flip whose first entry is itself late. More than one disagreement is not a flip.
    """
    lates = [bool(late) for late in lates]
    best = None
    for index in range(len(lates) + 1):
        errors = sum(late != (position >= index) for position, late in enumerate(lates))
        key = (errors, 0 if index < len(lates) and lates[index] else 1, index)
        if best is None or key < best[0]:
            best = (key, index, errors)
    _, index, errors = best
    if errors > 1:
        pattern = "".join("1" if late else "0" for late in lates)
        raise measure.MeasureError(f"late does not turn on once as the value rises: {pattern}")
    return index, errors


def decisions(points):
    """decide(code) from late measured at some codes, extended beyond them by monotonicity.

    points maps code to late; late must turn on once as the code rises. A code beyond the measured ones takes the
    value of the nearest end only where that end agrees with the flip's side; otherwise OutOfRange.
    """
    if not points:
        raise measure.MeasureError("no decisions")
    codes = sorted(points)
    index, _ = flip_fit([points[code] for code in codes])
    fitted = {code: position >= index for position, code in enumerate(codes)}
    lates = [fitted[code] for code in codes]
    points = fitted

    def decide(code):
        if code in points:
            return bool(points[code])
        if code < codes[0]:
            if lates[0]:
                raise OutOfRange(f"late from code {codes[0]}, code {code} unknown", -1)
            return False
        if code > codes[-1]:
            if not lates[-1]:
                raise OutOfRange(f"early up to code {codes[-1]}, code {code} unknown", +1)
            return True
        below = max(value for value in codes if value < code)
        above = min(value for value in codes if value > code)
        if points[below] != points[above]:
            raise OutOfRange(f"code {code} lies inside the flip between {below} and {above}", 0)
        return bool(points[below])

    return decide


def threshold(values, lates):
    """Value at which late turns on, the midpoint of the last early and the first late value.

    The values need not be in order; sorted, late must go from low to high exactly once.
    """
    values = measure._vector(values, "values")
    lates = np.asarray(lates)
    if lates.dtype != bool or lates.shape != values.shape:
        raise measure.MeasureError(f"late must be {len(values)} booleans, got {lates!r}")
    if len(values) < 2:
        raise measure.MeasureError("a threshold needs at least 2 points")
    order = np.argsort(values)
    values, lates = values[order], lates[order]
    index, _ = flip_fit(lates)
    if index == len(lates):
        raise OutOfRange(f"early up to {values[-1] * 1e12:.3f} ps", +1)
    if index == 0:
        raise OutOfRange(f"late from {values[0] * 1e12:.3f} ps", -1)
    return float((values[index - 1] + values[index]) / 2)


def window_edges(edges):
    """Least and largest magnitude of the window edges."""
    edges = measure._vector(edges, "edges")
    if not len(edges):
        raise measure.MeasureError("no window edges")
    return float(np.min(np.abs(edges))), float(np.max(np.abs(edges)))


def worst(values):
    values = measure._vector(values, "values")
    if not len(values):
        raise measure.MeasureError("no values")
    return float(np.max(np.abs(values)))


# plan and sources

def cycle(mode=NORMAL, wsel="none", step=STEP_RESET, offset=OFFSET_RESET, skew=0.0, kcode_value=1, role=None):
    return {"mode": mode, "wsel": WSEL[wsel], "step": step, "offset": offset, "skew": skew, "kcode": kcode_value,
            "role": role}


def _pwl(name, node, points):
    pairs = [f"{time:.6e} {value:.6g}" for time, value in points]
    lines = [f"{name} {node} 0 pwl("]
    for start in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[start:start + 6]))
    lines.append("+ )")
    return lines


def sources(cycles, period, ramp, vdd):
    """pwl lines for the three taps and the control pins, one reference cycle per entry of cycles.

    Cycle n's reference edge crosses half supply at LEAD + n T; the feedback tap follows it by the cycle's skew
    and the cell tap by T/8. The pins take cycle n's values at CHANGE T into cycle n - 1, well after that cycle's
    decision and early enough for the trimmed bias to settle.
    """
    lines = []
    for name, node, offset in (("vtap_ref", "tap_ref", lambda c: 0.0), ("vtap_fb", "tap_fb", lambda c: c["skew"]),
                               ("vtap_cell", "tap_cell", lambda c: period / 8)):
        points = [(0.0, 0.0)]
        for index, entry in enumerate(cycles):
            start = LEAD + index * period + offset(entry) - ramp / 2
            points += [(start, 0.0), (start + ramp, vdd), (start + period / 2, vdd),
                       (start + period / 2 + ramp, 0.0)]
        lines += _pwl(name, node, points)
    pins = {"m0": lambda c: c["mode"] & 1, "m1": lambda c: c["mode"] >> 1 & 1,
            "w0": lambda c: c["wsel"] & 1, "w1": lambda c: c["wsel"] >> 1 & 1,
            "k0": lambda c: c["kcode"] & 1, "k1": lambda c: c["kcode"] >> 1 & 1}
    pins.update({f"s{bit}": (lambda c, bit=bit: c["step"] >> bit & 1) for bit in range(STEP_BITS)})
    pins.update({f"o{bit}": (lambda c, bit=bit: c["offset"] >> bit & 1) for bit in range(OFFSET_BITS)})
    for node, value in pins.items():
        points = [(0.0, value(cycles[0]) * vdd)]
        for index in range(1, len(cycles)):
            if value(cycles[index]) != value(cycles[index - 1]):
                at = LEAD + (index - 1 + CHANGE) * period
                points += [(at, value(cycles[index - 1]) * vdd), (at + 10e-12, value(cycles[index]) * vdd)]
        points.append((LEAD + (len(cycles) + 1) * period, value(cycles[-1]) * vdd))
        lines += _pwl(f"v{node}", node, points)
    return lines


def read(path, cycles, period, vdd):
    """Pin timing (feedback less reference at the sampler, less the input skew) and late of every cycle.

    raw is t(data) - t(clock) at the sampler's inputs; the cycle is late when raw exceeds the sampler's own
    threshold. skew is the measured feedback tap less the reference tap, which must follow the plan.
    """
    table = measure.read_table(path, ["time", "v(tap_ref)", "v(tap_fb)", "v(tap_cell)", "v(xarb.sharp_ref)",
                                      "v(xarb.sharp_fb)", "v(late)"])
    time = table["time"]
    level = vdd / 2
    taps = measure.crossings(time, table["v(tap_ref)"], level)
    feedback = measure.crossings(time, table["v(tap_fb)"], level)
    clocks = measure.crossings(time, table["v(xarb.sharp_ref)"], level)
    data = measure.crossings(time, table["v(xarb.sharp_fb)"], level)
    rows = []
    for index, entry in enumerate(cycles):
        planned = LEAD + index * period
        tap = _nearest(taps, planned, 0.1 * period, f"{path}: reference tap of cycle {index}")
        skew = _nearest(feedback, planned + entry["skew"], 0.1 * period, f"{path}: feedback tap of cycle {index}") - tap
        if abs(skew - entry["skew"]) > TOLERANCE:
            raise measure.MeasureError(f"{path}: cycle {index} skew {skew * 1e12:.2f} ps, the plan has "
                                       f"{entry['skew'] * 1e12:.2f} ps")
        inside = clocks[(clocks > tap) & (clocks < tap + period)]
        if len(inside) != 1:
            raise measure.MeasureError(f"{path}: {len(inside)} sampler clock edges in cycle {index}")
        clock = inside[0]
        edge = _nearest(data, clock, 0.4 * period, f"{path}: sampler data edge of cycle {index}")
        # a data edge within a few fs of the threshold leaves the latch slow to resolve, so it gets until just
        # before the next clock
        value = np.interp(clock + 0.5 * period, time, table["v(late)"])
        if 0.2 * vdd < value < 0.8 * vdd:
            value = np.interp(clock + 0.9 * period, time, table["v(late)"])
        if 0.2 * vdd < value < 0.8 * vdd:
            raise measure.MeasureError(f"{path}: late at {value:.3f} V in cycle {index}, not a logic level")
        rows.append({"raw": edge - clock, "skew": skew, "late": bool(value > level)})
    return rows


def _nearest(edges, at, within, what):
    if not len(edges):
        raise measure.MeasureError(f"{what}: no edges")
    found = edges[np.argmin(np.abs(edges - at))]
    if abs(found - at) > within:
        raise measure.MeasureError(f"{what}: none within {within * 1e12:.0f} ps of {at * 1e9:.4f} ns")
    return float(found)


def run(env, folder, point, cycles, seed=None):
    """Run a plan at the operating point; returns the rows of read() and the CPU seconds."""
    period = 1 / point["frequency"]
    stop = LEAD + len(cycles) * period
    params = {"vctrl": point["vctrl"], "stop": stop, "tstep": TIME_STEP, "tmax": MAX_STEP,
              "mismatch": 0 if seed is None else 1}
    extra = sources(cycles, period, point["ramp"], env["vdd"])
    try:
        _, cpu = spice.bench(env, "arbiter.sp", folder, params=params, seed=seed, extra=extra)
    except spice.SimulationError as error:
        # the bias block's nodes can stall the step; the run is repeated with steps of at most 2 ps
        if "timestep too small" not in str(error).lower():
            raise
        lost = getattr(error, "cpu", 0.0)
        folder = Path(folder) / "fine"
        _, cpu = spice.bench(env, "arbiter.sp", folder, params=params | {"tmax": FINE_STEP}, seed=seed, extra=extra)
        cpu += lost
    return read(Path(folder) / "arbiter.txt", cycles, period, env["vdd"]), cpu


# operating point

def cell_delays(path, hold, count, vdd):
    """Delay and 20 to 80% rise time of the loaded cell in the last period of each held vctrl step."""
    table = measure.read_table(path, ["time", "v(tap_in)", "v(tap_out)"])
    time = table["time"]
    starts = measure.crossings(time, table["v(tap_in)"], vdd / 2)
    ends = measure.crossings(time, table["v(tap_out)"], vdd / 2)
    lows = measure.crossings(time, table["v(tap_out)"], 0.2 * vdd)
    highs = measure.crossings(time, table["v(tap_out)"], 0.8 * vdd)
    delays, rises = np.full(count, math.inf), np.full(count, math.nan)
    for index in range(count):
        launches = starts[(starts > index * hold + hold / 2) & (starts < (index + 1) * hold)]
        if not len(launches):
            break
        arrivals = ends[(ends > launches[-1]) & (ends < (index + 1) * hold + hold / 2)]
        if not len(arrivals):
            break
        delays[index] = arrivals[0] - launches[-1]
        low = lows[lows <= arrivals[0]]
        high = highs[highs >= arrivals[0]]
        if len(low) and len(high):
            rises[index] = high[0] - low[-1]
    return delays, rises


def lock_vctrl(vctrl, delays, target):
    """vctrl where the cell delay is target, interpolated in 1/delay, which is nearly linear in vctrl."""
    vctrl = measure._vector(vctrl, "vctrl")
    inside = np.isfinite(delays)
    if inside.sum() < 2:
        raise measure.MeasureError("fewer than 2 vctrl steps pass a clock")
    rate = 1 / np.asarray(delays)[inside]
    points = vctrl[inside]
    order = np.argsort(points)
    points, rate = points[order], rate[order]
    if np.any(np.diff(rate) <= 0):
        raise measure.MeasureError("cell delay does not fall as vctrl rises")
    if not rate[0] <= 1 / target <= rate[-1]:
        raise measure.MeasureError(f"cell delay {target * 1e12:.1f} ps lies outside "
                                   f"{1e12 / rate[-1]:.1f} to {1e12 / rate[0]:.1f} ps")
    return float(np.interp(1 / target, rate, points))


def operating_point(env, band, frequency, folder):
    """vctrl where one loaded cell of the band is T/8, and the tap's rise time there (a ramp of 0 to vdd)."""
    period = 1 / frequency
    hold = HOLD * period
    high = env["vdd"]
    bits = {f"band{bit}": (band >> bit) & 1 for bit in range(3)}
    params = {"period": period, "hold": hold, "vhigh": high, "vstep": VSTEP, "tstep": 2e-12, "tmax": 20e-12,
              **bits}
    _, cpu = spice.bench(env, "arbiter_bias.sp", folder, params=params)
    delays, rises = cell_delays(Path(folder) / "arbiter_bias.txt", hold, STAIRCASE, env["vdd"])
    steps = high - VSTEP * np.arange(STAIRCASE)
    vctrl = lock_vctrl(steps, delays, period / 8)
    if vctrl > env["vdd"] - WINDOW_TOP:
        raise measure.MeasureError(f"band {band} locks at {vctrl:.3f} V, above the window top")
    inside = np.isfinite(rises)
    rise = float(np.interp(vctrl, steps[inside][::-1], rises[inside][::-1]))
    return {"band": band, "frequency": frequency, "vctrl": vctrl, "ramp": rise / 0.6}, cpu


# calibration on the measured curves

def zero_plan(codes, step, kvalue):
    return [cycle(ZERO, step=step, offset=code, kcode_value=kvalue, role=("zero", code)) for code in codes]


def calibrate_plan(codes, offset, kvalue):
    """Two cycles a code, the first a guard: at ss_hot the edge takes most of a period through the chain, so a code
    change always meets an edge in flight."""
    plan = []
    for code in codes:
        plan += [cycle(CALIBRATE, step=code, offset=offset, kcode_value=kvalue),
                 cycle(CALIBRATE, step=code, offset=offset, kcode_value=kvalue, role=("step", code))]
    return plan


def normal_plan(offset, step, kvalue, tag, skews=None):
    """The three settings, each at the skew where its edge is expected.

    The two sides share the trimmed bias, so the pin timing moves about 6% less than the input skew; measured at the
    edge, the threshold that the timing gives stays within the decision ramps' 0.25 ps steps.
    """
    skews = skews or {"none": 0.0, "wsel0": 0.0, "wsel1": 0.0}
    return [cycle(NORMAL, wsel=name, step=step, offset=offset, skew=skews[name], kcode_value=kvalue, role=(tag, name))
            for name in ("none", "wsel0", "wsel1")]


def rows_by_role(cycles, rows):
    found = {}
    for entry, row in zip(cycles, rows):
        if entry["role"] is not None:
            found.setdefault(entry["role"], []).append(row)
    return found


def calibrate(zero, step_raw, offset_run, limits=None, sampler=None, offset=None):
    """Offset and step codes that the controller's searches reach on a chip's measured curves.

    zero maps offset code to (raw, late) in zero mode; step_raw maps step code to raw in calibrate mode at the
    offset code offset_run. The sampler's threshold is the raw value at the zero flip. A calibrate decision is late
    when its raw, moved by the offset trim from offset_run to the code found, exceeds that threshold; raw between
    the step codes run is interpolated, and limits (least and largest step code) bound where it may be used.
    Returns the codes, the threshold and both searches' trials.
    """
    offset_trials = []
    if offset is None:
        decide_zero = decisions({code: late for code, (_, late) in zero.items()})
        try:
            offset, offset_trials = search(decide_zero, OFFSET_BITS)
        except OutOfRange as error:
            raise OutOfRange(str(error), error.direction, "offset") from None
    if sampler is None:
        codes = sorted(zero)
        try:
            sampler = threshold([zero[code][0] for code in codes], [zero[code][1] for code in codes])
        except OutOfRange as error:
            raise OutOfRange(str(error), error.direction, "offset") from None
    if offset not in zero or offset_run not in zero:
        raise OutOfRange(f"offset code {offset} or {offset_run} was not run in zero mode", 0)
    shift = zero[offset][0] - zero[offset_run][0]
    steps = np.array(sorted(step_raw), dtype=float)
    values = np.array([step_raw[int(code)] for code in steps]) + shift
    above = values > sampler
    if len(steps) < 2 or np.count_nonzero(above[1:] != above[:-1]) > 1 or (above[0] and not above.all()):
        raise measure.MeasureError("calibrate-mode timing must cross the sampler's threshold once, rising with the "
                                   "step code, at 2 codes or more")
    low, high = limits if limits else (steps[0], steps[-1])

    def decide_step(code):
        if code < low:
            if np.interp(low, steps, values) > sampler:
                raise OutOfRange(f"late from step code {low}", -1)
            return False
        if code > high:
            if np.interp(high, steps, values) <= sampler:
                raise OutOfRange(f"early up to step code {high}", +1)
            return True
        return bool(np.interp(code, steps, values) > sampler)

    step, step_trials = search(decide_step, STEP_BITS)
    return {"offset": offset, "step": step, "sampler": sampler, "offset_trials": offset_trials,
            "step_trials": step_trials}


def beyond_trim(env, folder, point, seed, kvalue, nominal, end, zero, curve, run_offset):
    """Codes and sampler threshold of a chip whose zero-mode flip lies beyond the offset trim."""
    skews = [value * 1e-12 for value in np.arange(-3.0, 3.01, 0.25)]
    plan = [cycle(offset=end, step=nominal["step"], kcode_value=kvalue, skew=skews[0])]
    plan += [cycle(offset=end, step=nominal["step"], kcode_value=kvalue, skew=skew, role=("beyond", "none"))
             for skew in skews]
    rows, cpu = run(env, folder, point, plan, seed=seed)
    found = rows_by_role(plan, rows)[("beyond", "none")]
    edge = threshold([row["skew"] for row in found], [row["late"] for row in found])
    nearest = min(found, key=lambda row: abs(row["skew"] - edge))
    sampler = edge + nearest["raw"] - nearest["skew"]
    if end not in zero:
        raise measure.MeasureError(f"seed {seed}: offset code {end} was not run in zero mode")
    chip = calibrate(zero, curve, run_offset, sampler=sampler, offset=end)
    return {**chip, "cpu": cpu}


def edges_from(rows, sampler):
    """Thresholds of the settings none, wsel0 and wsel1 in input skew, from pin timing and the sampler's threshold."""
    return {name: sampler - (row["raw"] - row["skew"]) for name, row in rows.items()}


def chip_run(env, folder, point, seed, kvalue, nominal, nominal_curve, ramped):
    """Offset and step codes of one chip from its curves, then its edges from one run at those codes."""
    cpu = 0.0
    centre = nominal["offset"]
    for attempt in range(RETRIES + 1):
        codes = [code for code in range(centre + ZERO_SPAN[0], centre + ZERO_SPAN[1] + 1) if 0 <= code < 32]
        run_offset = min(max(centre, codes[0]), codes[-1])
        plan = ([cycle(kcode_value=kvalue)]
                + [cycle(kcode_value=kvalue, step=nominal["step"], role=("untrimmed", "none"))]
                + zero_plan(codes, nominal["step"], kvalue)
                + calibrate_plan([nominal["step"]], run_offset, kvalue))
        rows, seconds = run(env, folder / f"seed{seed}" / f"curves{attempt}", point, plan, seed=seed)
        cpu += seconds
        found = rows_by_role(plan, rows)
        zero = {code: (found[("zero", code)][0]["raw"], found[("zero", code)][0]["late"]) for code in codes}
        try:
            # the seed's step curve is the nominal one moved to its own point; its flip lies within a few
            # codes of the nominal's, where the slope differs from chip to chip by a few per cent
            moved = found[("step", nominal["step"])][0]["raw"] - nominal_curve[nominal["step"]]
            curve = {code: nominal_curve[code] + moved for code in range(64)}
            chip = calibrate(zero, curve, run_offset)
            break
        except OutOfRange as error:
            if attempt == RETRIES or error.direction == 0 or error.trim != "offset":
                raise measure.MeasureError(f"seed {seed}: {error}") from None
            centre += error.direction * (ZERO_SPAN[1] - ZERO_SPAN[0] - 2)
            if not 0 <= centre < 32:
                # the search ends at the trim's end, which the controller reports; the sampler's threshold
                # then comes from a skew ramp in normal mode at that code
                end = 31 if error.direction > 0 else 0
                chip = beyond_trim(env, folder / f"seed{seed}" / "beyond", point, seed, kvalue, nominal,
                                   end, zero, curve, run_offset)
                cpu += chip.pop("cpu")
                break
    untrimmed = edges_from({"none": found[("untrimmed", "none")][0]}, chip["sampler"])["none"]
    plan = [cycle(kcode_value=kvalue)] + normal_plan(chip["offset"], chip["step"], kvalue, "found", ramped)
    rows, seconds = run(env, folder / f"seed{seed}" / "found", point, plan, seed=seed)
    cpu += seconds
    found = rows_by_role(plan, rows)
    edges = edges_from({name: found[("found", name)][0] for name in WSEL}, chip["sampler"])
    print(f"seed {seed}: offset {untrimmed * 1e12:+.3f} ps untrimmed, {edges['none'] * 1e12:+.3f} ps at code "
          f"{chip['offset']}; step code {chip['step']}; edges {edges['wsel0'] * 1e12:+.3f} / "
          f"{edges['wsel1'] * 1e12:+.3f} ps", file=sys.stderr)
    return {"seed": seed, "untrimmed": untrimmed, "edges": edges, **chip, "cpu": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibra.arbiter")
    parser.add_argument("--fref", type=float, default=2e9)
    args = parser.parse_args(argv)
    env = spice.corner()
    folder = Path(env["dir"])
    frequency = args.fref
    kvalue = kcode(frequency)
    stages = 9 + kvalue
    cpu = 0.0
    try:
        if env["corner"] not in BANDS or frequency not in BANDS[env["corner"]]:
            raise measure.MeasureError(f"no kept band for {env['corner']} at {frequency:g} Hz")
        point, seconds = operating_point(env, BANDS[env["corner"]][frequency], frequency, folder / "bias")
        cpu += seconds
        transistors(folder / "bias" / "arbiter_bias.sp")

        # nominal chip: whole zero curve, step curve, then ramps at its codes
        # at ss_hot the slowest codes take the edge through the chain in more than a period, so the sweep starts at
        # 16 and goes lower only where the flip lies below it
        steps_run = list(range(16, 64, 8)) + [63]
        plan = ([cycle(kcode_value=kvalue)] + normal_plan(OFFSET_RESET, STEP_RESET, kvalue, "reset")
                + zero_plan(range(32), STEP_RESET, kvalue)
                + calibrate_plan(steps_run, OFFSET_RESET, kvalue))
        rows, seconds = run(env, folder / "nominal", point, plan)
        cpu += seconds
        transistors(folder / "nominal" / "arbiter.sp")
        found = rows_by_role(plan, rows)
        zero = {code: (found[("zero", code)][0]["raw"], found[("zero", code)][0]["late"]) for code in range(32)}
        step_raw = {code: found[("step", code)][0]["raw"] for code in steps_run}
        reset = edges_from({name: found[("reset", name)][0] for name in WSEL}, threshold(
            [zero[code][0] for code in range(32)], [zero[code][1] for code in range(32)]))
        try:
            coarse = calibrate(zero, step_raw, OFFSET_RESET)
        except OutOfRange as error:
            if error.direction != -1:
                raise
            low_codes = [0, 4, 8, 12]
            plan = [cycle(CALIBRATE, step=low_codes[0], kcode_value=kvalue)]
            plan += calibrate_plan(low_codes, OFFSET_RESET, kvalue)
            rows, seconds = run(env, folder / "nominal_low", point, plan)
            cpu += seconds
            found = rows_by_role(plan, rows)
            step_raw.update({code: found[("step", code)][0]["raw"] for code in low_codes})
            steps_run = sorted(step_raw)
            coarse = calibrate(zero, step_raw, OFFSET_RESET)

        # nominal chip: step curve every second code around the coarse flip, at its own offset code
        fine_codes = [code for code in range(coarse["step"] - 8, coarse["step"] + 9, 2) if 0 <= code < 64]
        plan = [cycle(CALIBRATE, step=fine_codes[0], offset=coarse["offset"], kcode_value=kvalue)]
        plan += calibrate_plan(fine_codes, coarse["offset"], kvalue)
        rows, seconds = run(env, folder / "nominal_fine", point, plan)
        cpu += seconds
        found = rows_by_role(plan, rows)
        shift = zero[coarse["offset"]][0] - zero[OFFSET_RESET][0]
        merged = {code: value + shift for code, value in step_raw.items() if code not in fine_codes}
        merged.update({code: found[("step", code)][0]["raw"] for code in fine_codes})
        codes = sorted(merged)
        nominal_curve = {code: float(value) for code, value in
                         enumerate(np.interp(range(64), codes, [merged[code] for code in codes]))}
        nominal = calibrate(zero, {code: nominal_curve[code] for code in range(fine_codes[0], fine_codes[-1] + 1)},
                            coarse["offset"])
        offset_step = (zero[31][0] - zero[0][0]) / 31
        # one stage's excess at a step code, from the calibrate-mode timing at offset 16 against zero mode there
        stage_at = {code: (zero[OFFSET_RESET][0] + 1 / frequency / 8 - step_raw[code]) / stages
                    for code in (16, 63)}

        # nominal chip at its codes: edges from timing, and the same edges from decision ramps
        target = 1 / frequency / 8 / stages
        expected = {"none": 0.0, "wsel0": target, "wsel1": -target}
        plan = [cycle(kcode_value=kvalue)] + normal_plan(nominal["offset"], nominal["step"], kvalue, "found", expected)
        rows, seconds = run(env, folder / "nominal_found", point, plan)
        cpu += seconds
        found = rows_by_role(plan, rows)
        predicted = edges_from({name: found[("found", name)][0] for name in WSEL}, nominal["sampler"])
        # each edge as the controller meets it: the other setting at the same skew just before, late before the
        # upper edge and early before the lower one
        ramps = []
        for name, other in (("wsel0", "wsel1"), ("wsel1", "wsel0")):
            for delta in RAMP:
                for setting, role in ((other, None), (name, ("ramp", name))):
                    ramps.append(cycle(wsel=setting, step=nominal["step"], offset=nominal["offset"],
                                       skew=predicted[name] + delta, kcode_value=kvalue, role=role))
        ramps += [cycle(step=nominal["step"], offset=nominal["offset"], skew=predicted["none"] + delta,
                        kcode_value=kvalue, role=("ramp", "none")) for delta in RAMP]
        plan = [cycle(wsel="wsel1", step=nominal["step"], offset=nominal["offset"], kcode_value=kvalue)] + ramps
        rows, seconds = run(env, folder / "nominal_ramps", point, plan)
        cpu += seconds
        found = rows_by_role(plan, rows)
        ramped = {name: threshold([row["skew"] for row in found[("ramp", name)]],
                                  [row["late"] for row in found[("ramp", name)]]) for name in WSEL}
        agreement = max(abs(ramped[name] - predicted[name]) for name in WSEL)
        print(f"nominal: offset code {nominal['offset']}, step code {nominal['step']}, sampler threshold "
              f"{nominal['sampler'] * 1e12:+.3f} ps; edges from timing "
              + " ".join(f"{name} {predicted[name] * 1e12:+.3f}" for name in WSEL) + ", from ramps "
              + " ".join(f"{name} {ramped[name] * 1e12:+.3f}" for name in WSEL) + " ps", file=sys.stderr)

        # seeds, two side by side, each in its own folders
        with futures.ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda seed: chip_run(env, folder, point, seed, kvalue, nominal, nominal_curve,
                                                          ramped), SEEDS))
        cpu += sum(result.pop("cpu") for result in results)
        untrimmed = [result["untrimmed"] for result in results]
        trimmed = [result["edges"]["none"] for result in results]
        window = [result["edges"]["wsel0"] for result in results] + [result["edges"]["wsel1"] for result in results]
        least, largest = window_edges(window)
        failed = sum(1 for result in results
                     if at_end(result["offset"], OFFSET_BITS) or at_end(result["step"], STEP_BITS))
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"arbiter: {error}", file=sys.stderr)
        return 1

    cell = 1 / frequency / 8
    stage_before = [(reset["wsel0"] - reset["wsel1"]) / 2]
    stage_after = [(result["edges"]["wsel0"] - result["edges"]["wsel1"]) / 2 for result in results]
    print(f"offset_ps = {worst(untrimmed) * 1e12:.3f}")
    print(f"window_ps = {least * 1e12:.3f}")
    print(f"window_ps = {largest * 1e12:.3f}")
    print(f"sigma_offset_ps = {np.std(untrimmed, ddof=1) * 1e12:.3f}")
    print(f"sigma_trimmed_offset_ps = {np.std(trimmed, ddof=1) * 1e12:.3f}")
    print(f"trimmed_offset_ps = {worst(trimmed) * 1e12:.3f}")
    print(f"target_stage_ps = {cell / stages * 1e12:.3f}")
    print(f"stages = {stages}")
    print(f"stage_reset_ps = {stage_before[0] * 1e12:.3f}")
    print(f"stage_after_min_ps = {min(stage_after) * 1e12:.3f}")
    print(f"stage_after_max_ps = {max(stage_after) * 1e12:.3f}")
    print(f"offset_code_min = {min(r['offset'] for r in results)}")
    print(f"offset_code_max = {max(r['offset'] for r in results)}")
    print(f"step_code_min = {min(r['step'] for r in results)}")
    print(f"step_code_max = {max(r['step'] for r in results)}")
    print(f"nominal_offset_code = {nominal['offset']}")
    print(f"nominal_step_code = {nominal['step']}")
    print(f"offset_step_ps = {offset_step * 1e12:.4f}")
    print(f"offset_range_ps = {offset_step * 31 * 1e12:.3f}")
    print(f"stage_code16_ps = {stage_at[16] * 1e12:.3f}")
    print(f"stage_code63_ps = {stage_at[63] * 1e12:.3f}")
    print(f"stage_span = {stage_at[16] / stage_at[63]:.3f}")
    print(f"search_ends = {failed}")
    print(f"ramp_agreement_ps = {agreement * 1e12:.3f}")
    print(f"band = {point['band']}")
    print(f"vctrl_v = {point['vctrl']:.4f}")
    print(f"tap_ramp_ps = {point['ramp'] * 1e12:.2f}")
    print(f"simulator_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


def transistors(deck):
    """Device count of a run's deck, which fails on any behavioural element; its include is read from its folder."""
    here = os.getcwd()
    os.chdir(Path(deck).parent)
    try:
        count = spice.device_count(Path(deck).name)
    finally:
        os.chdir(here)
    if count < 1:
        raise measure.MeasureError(f"{deck}: no transistors")
    return count


if __name__ == "__main__":
    code = main()
    if code:
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
    sys.exit(code)
