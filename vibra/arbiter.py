import argparse
from concurrent import futures
import math
import os
import re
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
# the nominal chip's zero codes: the trim's ends and a span around code 16, where the reference side's cells put
# the flip
NOMINAL_ZERO = (0,) + tuple(range(10, 22)) + (31,)
# fine step codes either side of the predicted flip, every second code
FINE_SPAN = 8
# cycles at each step code of the nominal curves; a change of 2 codes leaves 1.2, 0.13 and 0.014 ps in the
# first three cycles, as the trimmed bias settles
SETTLE = 3
# cycles at each end of the step trim, from the operating point; its last two must agree
ENDS_SETTLE = 4
SETTLED = 0.05e-12
LEAD = 0.4e-9
CHANGE = 0.8
TIME_STEP = 1e-12
# the bias block's reference node stalls the step at ss and tt with 20 ps steps
MAX_STEP = 5e-12
FINE_STEP = 2e-12
TOLERANCE = 0.3e-12
# seeds run side by side, one ngspice thread each
WORKERS = 2
NORMAL, ZERO, CALIBRATE = 0, 1, 2
# trtol between the windows; the windows themselves run at 1
LOOSE = 20
# windows open this share of a period before a timed cycle's reference edge and close this long after its sampler
# clock; a calibrate cycle opens earlier, as its chain still carries the previous fall
BEFORE = 0.05
BEFORE_CALIBRATE = 0.1
AFTER = 0.1
# sampler clock after the reference tap, in periods, for the nominal runs, which measure it for the rest; a
# calibrate window keeps at least the generous end, since a slower step code than the trim's ends clocks later
GENEROUS = {NORMAL: 0.35, CALIBRATE: 0.85}
# offset of a cycle whose code the deck's own offset search sets; it takes each decision this share of a period
# after the cycle's reference edge, once late has resolved and before the next cycle's window
SEARCH = "search"
DECIDE = 0.75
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
    searched = [entry["offset"] == SEARCH for entry in cycles]
    if any(searched):
        # the deck's search drives the offset pins, from the first trial code
        if not all(searched):
            raise measure.MeasureError("a plan with an offset search sets no offset code of its own")
        first = 1 << (OFFSET_BITS - 1)
        lines += [f"vo{bit} o{bit} 0 dc {(first >> bit & 1) * vdd:.6g}" for bit in range(OFFSET_BITS)]
    else:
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
    threshold. skew is the measured feedback tap less the reference tap, which must follow the plan, and code the
    offset code on the pins at the reference tap's edge.
    """
    pins = [f"v(o{bit})" for bit in range(OFFSET_BITS)]
    table = measure.read_table(path, ["time", "v(tap_ref)", "v(tap_fb)", "v(tap_cell)", "v(xarb.sharp_ref)",
                                      "v(xarb.sharp_fb)", "v(late)"] + pins)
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
        levels = [np.interp(tap, time, table[pin]) for pin in pins]
        if any(0.2 * vdd < value < 0.8 * vdd for value in levels):
            raise measure.MeasureError(f"{path}: an offset pin is not a logic level in cycle {index}")
        code = sum(1 << bit for bit, value in enumerate(levels) if value > level)
        rows.append({"raw": edge - clock, "skew": skew, "late": bool(value > level), "clock": clock - tap,
                     "code": code})
    return rows


def _nearest(edges, at, within, what):
    if not len(edges):
        raise measure.MeasureError(f"{what}: no edges")
    found = edges[np.argmin(np.abs(edges - at))]
    if abs(found - at) > within:
        raise measure.MeasureError(f"{what}: none within {within * 1e12:.0f} ps of {at * 1e9:.4f} ns")
    return float(found)


def windows(cycles, period, timing):
    """Start and end times of the tight-tolerance windows around the timed cycles, overlapping ones merged.

    timing gives the sampler clock after the reference tap, in periods, for NORMAL (zero mode too) and CALIBRATE.
    """
    spans = []
    stop = LEAD + len(cycles) * period
    for index, entry in enumerate(cycles):
        if entry["role"] is None:
            continue
        calibrate = entry["mode"] == CALIBRATE
        start = LEAD + index * period
        on = start - (BEFORE_CALIBRATE if calibrate else BEFORE) * period
        off = min(start + (timing[CALIBRATE if calibrate else NORMAL] + AFTER) * period, stop - period / 100)
        if spans and on <= spans[-1][1]:
            spans[-1][1] = max(spans[-1][1], off)
        else:
            spans.append([on, off])
    return [tuple(span) for span in spans]


def decisions_at(cycles, period):
    """Times at which the deck's offset search reads late, one for each searched cycle that is timed."""
    return [LEAD + (index + DECIDE) * period for index, entry in enumerate(cycles)
            if entry["offset"] == SEARCH and entry["mode"] == ZERO and entry["role"] is not None]


def control(spans, vdd, decide=()):
    """Lines of include.sp that hand the deck its events, the supply and the offset search's first trial code.

    spans are the tight-tolerance windows and decide the times of the offset search's decisions. Without spans
    ngspice's trtol of 7 holds throughout.
    """
    events = sorted([(on, 1) for on, _ in spans] + [(off, 2) for _, off in spans] + [(at, 3) for at in decide])
    first = 1 << (OFFSET_BITS - 1)
    lines = [".control", f"let events = {len(events)}", f"let loose = {LOOSE if spans else 7}",
             f"let supply = {vdd:.6g}", "let code = 0", f"let bit = {first}", f"let trial = {first}"]
    if events:
        lines += [f"let event_time = vector({len(events)})", f"let event_kind = vector({len(events)})"]
    for index, (at, kind) in enumerate(events):
        lines += [f"let event_time[{index}] = {at:.6e}", f"let event_kind[{index}] = {kind}"]
    return lines + [".endc"]


def searched_codes(log, cycles, rows, vdd):
    """Trial codes of the deck's offset search from its log, checked against the decisions read from the waves."""
    found = re.findall(r"(?m)^zero search: code (\d+) late (\S+)\s*$", log)
    timed = [index for index, entry in enumerate(cycles)
             if entry["offset"] == SEARCH and entry["mode"] == ZERO and entry["role"] is not None]
    if len(found) != len(timed):
        raise measure.MeasureError(f"the offset search logged {len(found)} decisions for {len(timed)} cycles")
    codes = {}
    for index, (code, level) in zip(timed, found):
        late = float(level) > vdd / 2
        if late != rows[index]["late"]:
            raise measure.MeasureError(f"cycle {index}: the offset search read late {late}, the waves "
                                       f"{rows[index]['late']}")
        codes[index] = int(code)
    return codes


def clock_timing(cycles, rows, period, mode):
    """Latest sampler clock after the reference tap, in periods, of the timed cycles in mode (CALIBRATE, or NORMAL
    for normal and zero mode)."""
    found = [row["clock"] / period for entry, row in zip(cycles, rows)
             if entry["role"] is not None and (entry["mode"] == CALIBRATE) == (mode == CALIBRATE)]
    if not found:
        raise measure.MeasureError("the clock timing needs a timed cycle in that mode")
    return float(max(found))


def check_windows(cycles, rows, period, spans):
    """Each timed cycle's sampler clock lies inside a window, at least half the margin before its end."""
    for index, (entry, row) in enumerate(zip(cycles, rows)):
        if entry["role"] is None:
            continue
        clock = LEAD + index * period + row["clock"]
        if not any(on < clock and clock + AFTER * period / 2 <= off for on, off in spans):
            raise measure.MeasureError(f"cycle {index}: the sampler clock at {clock * 1e9:.4f} ns lies outside its "
                                       "tight-tolerance window")


def run(env, folder, point, cycles, seed=None, timing=None):
    """Run a plan at the operating point; returns the rows of read() and the CPU seconds.

    With timing, the timed cycles run at trtol 1 in windows placed by it, and the rest at LOOSE. Each row carries
    the offset code on the pins: for a searched cycle the code that the deck's search tried, and after the search
    the code found.
    """
    period = 1 / point["frequency"]
    stop = LEAD + len(cycles) * period
    params = {"vctrl": point["vctrl"], "stop": stop, "tstep": TIME_STEP, "tmax": MAX_STEP,
              "mismatch": 0 if seed is None else 1}
    spans = windows(cycles, period, timing) if timing else []
    extra = sources(cycles, period, point["ramp"], env["vdd"])
    extra += control(spans, env["vdd"], decisions_at(cycles, period))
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
    rows = read(Path(folder) / "arbiter.txt", cycles, period, env["vdd"])
    if spans:
        check_windows(cycles, rows, period, spans)
    if any(entry["offset"] == SEARCH for entry in cycles):
        codes = searched_codes((Path(folder) / "arbiter.log").read_text(errors="replace"), cycles, rows, env["vdd"])
        early = [code for index, code in codes.items() if not rows[index]["late"]]
        found = max(early, default=0)
        # guards ahead of the search hold its first trial, and every cycle after it the code found
        expected = [codes.get(index, codes[min(codes)] if index < min(codes) else found)
                    for index in range(len(cycles))]
    else:
        expected = [entry["offset"] for entry in cycles]
    for index, (row, code) in enumerate(zip(rows, expected)):
        if row["code"] != code:
            raise measure.MeasureError(f"{folder}: cycle {index} ran at offset code {row['code']}, not {code}")
        row["offset"] = code
    return rows, cpu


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

def zero_plan(codes, step, kvalue, guarded=False):
    """Zero-mode cycles at codes; guarded puts an untimed cycle ahead of any code more than one from the last."""
    plan, last = [], None
    for code in codes:
        if guarded and (last is None or abs(code - last) > 1):
            plan.append(cycle(ZERO, step=step, offset=code, kcode_value=kvalue))
        plan.append(cycle(ZERO, step=step, offset=code, kcode_value=kvalue, role=("zero", code)))
        last = code
    return plan


def calibrate_plan(codes, offset, kvalue, cycles=2, timed=1):
    """cycles a code, the last timed of them: a new step code leaves the trimmed bias settling for a few cycles, and
    at ss_hot the edge takes most of a period through the chain, so a code change always meets an edge in flight."""
    plan = []
    for code in codes:
        plan += [cycle(CALIBRATE, step=code, offset=offset, kcode_value=kvalue,
                       role=("step", code) if index >= cycles - timed else None) for index in range(cycles)]
    return plan


def normal_plan(offset, step, kvalue, tag, skews=None):
    """The three settings, each at the skew where its edge is expected, wsel1 after wsel0 as the controller
    alternates them."""
    skews = skews or {"none": 0.0, "wsel0": 0.0, "wsel1": 0.0}
    return [cycle(NORMAL, wsel=name, step=step, offset=offset, skew=skews[name], kcode_value=kvalue, role=(tag, name))
            for name in ("none", "wsel0", "wsel1")]


def expected_edges(frequency, stages):
    """Skew of each setting's edge after the step calibration, where the bench times it."""
    target = 1 / frequency / 8 / stages
    return {"none": 0.0, "wsel0": target, "wsel1": -target}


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


def beyond_trim(env, folder, point, seed, kvalue, nominal, end, zero, curve):
    """Codes and sampler threshold of a chip whose offset search ends at the trim's end code end.

    A zero-mode cycle at end is run first where the search did not try it, and a flip between it and its neighbour
    is an ordinary one; otherwise the threshold comes from a skew ramp in normal mode at end.
    """
    step = nominal["step"]
    skews = [value * 1e-12 for value in np.arange(-3.0, 3.01, 0.25)]
    plan = []
    if end not in zero:
        plan = [cycle(ZERO, offset=end, step=step, kcode_value=kvalue, role=role) for role in (None, ("zero", end))]
    plan += [cycle(offset=end, step=step, kcode_value=kvalue, skew=skews[0])]
    plan += [cycle(offset=end, step=step, kcode_value=kvalue, skew=skew, role=("beyond", "none")) for skew in skews]
    rows, cpu = run(env, folder, point, plan, seed=seed, timing=nominal["timing"])
    found = rows_by_role(plan, rows)
    if ("zero", end) in found:
        zero = zero | {end: (found[("zero", end)][0]["raw"], found[("zero", end)][0]["late"])}
        try:
            return {**calibrate(zero, curve, end), "cpu": cpu}
        except OutOfRange:
            pass
    ramp = found[("beyond", "none")]
    edge = threshold([row["skew"] for row in ramp], [row["late"] for row in ramp])
    nearest = min(ramp, key=lambda row: abs(row["skew"] - edge))
    sampler = edge + nearest["raw"] - nearest["skew"]
    chip = calibrate(zero, curve, end, sampler=sampler, offset=end)
    return {**chip, "cpu": cpu}


def edges_from(rows, sampler):
    """Thresholds of the settings none, wsel0 and wsel1 in input skew, from pin timing and the sampler's threshold."""
    return {name: sampler - (row["raw"] - row["skew"]) for name, row in rows.items()}


def settled(rows, what):
    """The last of a code's timed cycles, once the last two agree within SETTLED."""
    if len(rows) < 2:
        raise measure.MeasureError(f"{what}: {len(rows)} timed cycles, the settling check needs 2")
    if abs(rows[-1]["raw"] - rows[-2]["raw"]) > SETTLED:
        raise measure.MeasureError(f"{what}: the last two cycles differ by "
                                   f"{abs(rows[-1]['raw'] - rows[-2]['raw']) * 1e12:.3f} ps, not settled")
    return rows[-1]


def zero_flip(zero):
    """Offset code that the controller's search reaches on the zero decisions, and the sampler's threshold."""
    try:
        offset, _ = search(decisions({code: late for code, (_, late) in zero.items()}), OFFSET_BITS)
        codes = sorted(zero)
        sampler = threshold([zero[code][0] for code in codes], [zero[code][1] for code in codes])
    except OutOfRange as error:
        raise OutOfRange(str(error), error.direction, "offset") from None
    return offset, sampler


def gap(zero):
    """Codes not run between the last early and the first late code run, where the flip lies."""
    codes = sorted(zero)
    index, _ = flip_fit([zero[code][1] for code in codes])
    if index in (0, len(codes)):
        raise OutOfRange("the zero flip lies outside the codes run", -1 if index == 0 else 1, "offset")
    return list(range(codes[index - 1] + 1, codes[index]))


def predict_flip(zero16, ends, threshold_at, stages, period):
    """Step code where the calibrate-mode timing meets threshold_at, from the trim's two ends.

    ends maps the step codes 16 and 63 to the timing at offset 16; a stage's excess over its fast copy is the
    timing's shortfall from a cell's delay over K stages, and its inverse, the stage current, is nearly linear in the
    code. threshold_at is the sampler's threshold moved back to offset 16.
    """
    stage = {code: (zero16 + period / 8 - raw) / stages for code, raw in ends.items()}
    needed = (zero16 + period / 8 - threshold_at) / stages
    if min(stage.values()) <= 0 or needed <= 0:
        raise measure.MeasureError(f"stage excess of {min(min(stage.values()), needed) * 1e12:.3f} ps is not positive")
    low, high = sorted(stage)
    slope = (1 / stage[high] - 1 / stage[low]) / (high - low)
    if slope <= 0:
        raise measure.MeasureError("the stage does not shorten from step code 16 to 63")
    return int(round(low + (1 / needed - 1 / stage[low]) / slope))


def fine_codes(centre):
    """Every second code within FINE_SPAN of centre, moved inside the trim."""
    low = min(max(centre - FINE_SPAN, 0), 63 - 2 * FINE_SPAN)
    return list(range(low, low + 2 * FINE_SPAN + 1, 2))


def trim_end(env, folder, point, kvalue, code):
    """Calibrate-mode timing of the nominal chip at one end of the step trim, once its last two cycles agree; a run
    that has not settled is repeated with twice the cycles."""
    cpu = 0.0
    for cycles in (ENDS_SETTLE, 2 * ENDS_SETTLE):
        plan = calibrate_plan([code], OFFSET_RESET, kvalue, cycles, 2)
        rows, seconds = run(env, Path(folder) / f"nominal_end{code}_{cycles}", point, plan, timing=GENEROUS)
        cpu += seconds
        timed = rows_by_role(plan, rows)[("step", code)]
        try:
            end = settled(timed, f"nominal step code {code}")
            return {"raw": end["raw"], "clock": clock_timing(plan, rows, 1 / point["frequency"], CALIBRATE),
                    "cpu": cpu}
        except measure.MeasureError:
            if cycles != ENDS_SETTLE:
                raise


def nominal_chip(env, folder, point, kvalue):
    """The chip without mismatch: its reset edges, zero curve, trim ends and step curve, and the codes that the
    controller's searches reach on them. Returns the figures, the curve every seed is fitted to and the CPU seconds.
    """
    frequency = point["frequency"]
    period = 1 / frequency
    stages = 9 + kvalue
    expected = expected_edges(frequency, stages)
    folder = Path(folder)
    cpu = 0.0

    # reset edges and zero curve at offset 16, and the step trim's ends in runs of their own that start at their
    # code, since at ss_hot a jump from code 32 to 16 is still moving by 0.4 ps a cycle after five cycles
    plan = [cycle(wsel="wsel1", skew=expected["wsel1"], kcode_value=kvalue),
            cycle(wsel="wsel0", skew=expected["wsel0"], kcode_value=kvalue, role=("reset", "wsel0")),
            cycle(wsel="wsel1", skew=expected["wsel1"], kcode_value=kvalue, role=("reset", "wsel1"))]
    plan += zero_plan(NOMINAL_ZERO, STEP_RESET, kvalue, guarded=True)
    with futures.ThreadPoolExecutor(WORKERS) as pool:
        job = pool.submit(run, env, folder / "nominal", point, plan, timing=GENEROUS)
        ends = dict(zip((16, 63), pool.map(lambda code: trim_end(env, folder, point, kvalue, code), (16, 63))))
        rows, seconds = job.result()
    cpu += seconds + sum(end["cpu"] for end in ends.values())
    timing = {NORMAL: clock_timing(plan, rows, period, NORMAL),
              CALIBRATE: max([GENEROUS[CALIBRATE]] + [end["clock"] for end in ends.values()])}
    ends = {code: end["raw"] for code, end in ends.items()}
    found = rows_by_role(plan, rows)
    zero = {code: (found[("zero", code)][0]["raw"], found[("zero", code)][0]["late"]) for code in NOMINAL_ZERO}

    # zero codes inside the flip's gap, after a guard
    missing = gap(zero)
    if missing:
        plan = zero_plan(missing, STEP_RESET, kvalue, guarded=True)
        rows, seconds = run(env, folder / "nominal_zero", point, plan, timing=timing)
        cpu += seconds
        found_gap = rows_by_role(plan, rows)
        zero.update({code: (found_gap[("zero", code)][0]["raw"], found_gap[("zero", code)][0]["late"])
                     for code in missing})
    offset, sampler = zero_flip(zero)
    reset = edges_from({name: found[("reset", name)][0] for name in ("wsel0", "wsel1")}, sampler)

    # step curve every second code around the predicted flip, at the nominal offset code
    shift = zero[offset][0] - zero[OFFSET_RESET][0]
    centre = predict_flip(zero[OFFSET_RESET][0], ends, sampler - shift, stages, period)
    for attempt in range(2):
        codes = fine_codes(centre)
        plan = calibrate_plan(codes, offset, kvalue, SETTLE)
        rows, seconds = run(env, folder / f"nominal_fine{attempt}", point, plan, timing=timing)
        cpu += seconds
        found = rows_by_role(plan, rows)
        fine = {code: found[("step", code)][0]["raw"] for code in codes}
        try:
            calibrate(zero, fine, offset, limits=(codes[0], codes[-1]), sampler=sampler, offset=offset)
            break
        except OutOfRange as error:
            if attempt == 1:
                raise measure.MeasureError(f"nominal step curve: {error}") from None
            centre += error.direction * 2 * FINE_SPAN
    merged = {code: raw + shift for code, raw in ends.items() if code not in fine}
    merged.update(fine)
    known = sorted(merged)
    curve = {code: float(value) for code, value in
             enumerate(np.interp(range(64), known, [merged[code] for code in known]))}
    chip = calibrate(zero, {code: curve[code] for code in range(codes[0], codes[-1] + 1)}, offset,
                     sampler=sampler, offset=offset)
    return {"offset": offset, "step": chip["step"], "sampler": sampler, "timing": timing, "reset": reset,
            "offset_step": (zero[31][0] - zero[0][0]) / 31,
            "stage_at": {code: (zero[OFFSET_RESET][0] + period / 8 - raw) / stages for code, raw in ends.items()},
            "curve": curve}, cpu


def chip_run(env, folder, point, seed, kvalue, nominal):
    """Offset code of one chip from the deck's own search, its step code from its calibrate-mode timing on the
    nominal curve, then its edges from one run at those codes."""
    step = nominal["step"]
    timing = nominal["timing"]
    folder = Path(folder) / f"seed{seed}"

    # the controller's offset search after a guard, since the sampler's first decision from the operating point
    # can go against a pin timing 0.2 ps past its threshold; then the calibrate-mode timing at the code found
    plan = [cycle(ZERO, step=step, offset=SEARCH, kcode_value=kvalue)]
    plan += [cycle(ZERO, step=step, offset=SEARCH, kcode_value=kvalue, role=("zero", index))
             for index in range(OFFSET_BITS)]
    plan += calibrate_plan([step], SEARCH, kvalue)
    rows, cpu = run(env, folder / "curves", point, plan, seed=seed, timing=timing)
    trials = [row["offset"] for entry, row in zip(plan, rows) if entry["mode"] == ZERO and entry["role"]]
    zero = {row["offset"]: (row["raw"], row["late"]) for entry, row in zip(plan, rows)
            if entry["mode"] == ZERO and entry["role"]}
    measured = rows_by_role(plan, rows)[("step", step)][0]
    offset = measured["offset"]
    # the seed's step curve is the nominal one moved to its own point; its flip lies within a few codes of the
    # nominal's, where the slope differs from chip to chip by a few per cent
    moved = measured["raw"] - nominal["curve"][step]
    curve = {code: nominal["curve"][code] + moved for code in range(64)}
    # between the trim's ends the search has tried both codes either side of the flip
    if at_end(offset, OFFSET_BITS):
        chip = beyond_trim(env, folder / "beyond", point, seed, kvalue, nominal, offset, zero, curve)
        cpu += chip.pop("cpu")
    else:
        try:
            chip = calibrate(zero, curve, offset)
        except OutOfRange as error:
            raise measure.MeasureError(f"seed {seed}: {error}") from None
        if chip["offset"] != offset:
            raise measure.MeasureError(f"seed {seed}: the decisions give offset code {chip['offset']}, the deck's "
                                       f"search {offset}")

    # untrimmed offset at the reset offset code, then the three settings at the codes found
    expected = expected_edges(point["frequency"], 9 + kvalue)
    plan = [cycle(kcode_value=kvalue, step=step, role=("untrimmed", "none"))]
    plan += normal_plan(chip["offset"], chip["step"], kvalue, "found", expected)
    rows, seconds = run(env, folder / "found", point, plan, seed=seed, timing=timing)
    cpu += seconds
    found = rows_by_role(plan, rows)
    untrimmed = edges_from({"none": found[("untrimmed", "none")][0]}, chip["sampler"])["none"]
    edges = edges_from({name: found[("found", name)][0] for name in WSEL}, chip["sampler"])
    print(f"seed {seed}: offset {untrimmed * 1e12:+.3f} ps untrimmed, {edges['none'] * 1e12:+.3f} ps at code "
          f"{chip['offset']}; step code {chip['step']}; edges {edges['wsel0'] * 1e12:+.3f} / "
          f"{edges['wsel1'] * 1e12:+.3f} ps", file=sys.stderr)
    return {"seed": seed, "untrimmed": untrimmed, "edges": edges, "trials": trials, **chip, "cpu": cpu}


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

        nominal, seconds = nominal_chip(env, folder, point, kvalue)
        cpu += seconds
        transistors(folder / "nominal" / "arbiter.sp")
        print(f"nominal: offset code {nominal['offset']}, step code {nominal['step']}, sampler threshold "
              f"{nominal['sampler'] * 1e12:+.3f} ps; sampler clock {nominal['timing'][NORMAL]:.3f} and "
              f"{nominal['timing'][CALIBRATE]:.3f} of a period after the tap in normal and calibrate mode",
              file=sys.stderr)

        # seeds, two side by side, each in its own folders
        with futures.ThreadPoolExecutor(WORKERS) as pool:
            results = list(pool.map(lambda seed: chip_run(env, folder, point, seed, kvalue, nominal), SEEDS))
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
    stage_before = [(nominal["reset"]["wsel0"] - nominal["reset"]["wsel1"]) / 2]
    stage_after = [(result["edges"]["wsel0"] - result["edges"]["wsel1"]) / 2 for result in results]
    offset_step = nominal["offset_step"]
    stage_at = nominal["stage_at"]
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
