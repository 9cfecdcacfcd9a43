import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

SEEDS = tuple(range(1, 21))
BANDS = ((0, 2.2e9), (7, 1.8e9))
SETTINGS = (0.0, 6e-12, -6e-12)
ANSWERS = (-10e-12, -3e-12, 0.0, 3e-12, 10e-12)
STEP = 0.5e-12
NOMINAL_POINTS = 9
SEED_POINTS = 5
FOLLOW_POINTS = 4
SETTLE = 0
ORDER = (0, 2, 1)
RETRIES = 2
# the midrail reference settles from the power-up within the lead, so the first cycle can be a guard
POWER_UP = 1.25e-9
TIME_STEP = 2e-12
MAX_STEP = 20e-12
STAIRCASE = 8
HOLD = 3
VSTEP = 0.07
WINDOW = 0.15
TOLERANCE = 0.3e-12
GUARD = 2e-12

# the sampler leans about 0.35 ps towards its last decision, so a first ramp is centred that far out
HYSTERESIS = 0.35e-12


class OutOfRange(measure.MeasureError):
    """The flip lies outside the stepped skews; direction is +1 above them, -1 below."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


# threshold finding

def threshold(skews, lates):
    """Skew at which late turns on, the midpoint of the last early and first late step.

    The skews must rise step by step and late must go from low to high exactly once.
    """
    skews = measure._vector(skews, "skews")
    lates = np.asarray(lates)
    if lates.dtype != bool or lates.shape != skews.shape:
        raise measure.MeasureError(f"late must be {len(skews)} booleans, got {lates!r}")
    if len(skews) < 2 or np.any(np.diff(skews) <= 0):
        raise measure.MeasureError("skews must hold at least 2 strictly rising steps")
    if not lates.any():
        raise OutOfRange(f"early up to {skews[-1] * 1e12:.2f} ps", +1)
    if lates.all():
        raise OutOfRange(f"late from {skews[0] * 1e12:.2f} ps", -1)
    changes = np.nonzero(lates[1:] != lates[:-1])[0]
    if len(changes) != 1 or lates[0]:
        pattern = "".join("1" if late else "0" for late in lates)
        raise measure.MeasureError(f"late does not turn on once as the skew grows: {pattern}")
    index = changes[0]
    return float((skews[index] + skews[index + 1]) / 2)


def worst_offset(offsets):
    offsets = measure._vector(offsets, "offsets")
    if not len(offsets):
        raise measure.MeasureError("no offsets")
    return float(np.max(np.abs(offsets)))


def window_edges(edges):
    """Least and largest magnitude of the window edges (thresholds at wsel0 and wsel1)."""
    edges = measure._vector(edges, "edges")
    if not len(edges):
        raise measure.MeasureError("no window edges")
    return float(np.min(np.abs(edges))), float(np.max(np.abs(edges)))


def truth_errors(table):
    """Wrong entries of the known-answer table, late = [e > s] for each (s, e, late).

    A tie e = s has no known answer, since the offset may put its threshold on either side.
    """
    if not table:
        raise measure.MeasureError("empty known-answer table")
    return sum(1 for skew, error, late in table if error != skew and late != (error > skew))


# cycle plan, the same one the deck's control block builds

def plan(centres, points, table, ramps=(True, True, True)):
    """Source skew and setting of each reference cycle, and its role, as the deck's control block builds them.

    Ramps run in the order none, wsel1, wsel0 for the settings flagged in ramps, rising except the wsel1 ramp.
    A ramp that starts on the side where the one before it ended follows it directly; any other comes after
    a guard cycle on its starting side. role is 'settle', 'guard', the setting index for a ramp step, or
    ('answer', setting).
    """
    chosen = [setting for setting in ORDER if ramps[setting]]
    if not chosen:
        raise measure.MeasureError("no setting to ramp")
    senses = {setting: -1 if setting == 2 else 1 for setting in chosen}
    first = chosen[0]
    settle = centres[first] - senses[first] * ((points - 1) / 2 * STEP + GUARD)
    cycles = [(settle, first, "settle")] * SETTLE
    side = 0
    for setting in chosen:
        sense = senses[setting]
        start = centres[setting] - sense * (points - 1) / 2 * STEP
        if side != sense:
            cycles.append((start - sense * GUARD, setting, "guard"))
        cycles += [(start + sense * step * STEP, setting, setting) for step in range(points)]
        side = -sense
    if table:
        for setting in range(3):
            cycles += [(answer, setting, ("answer", setting)) for answer in ANSWERS]
    return cycles


def decisions(path, cycles, period, lead, vdd):
    """Measured skew at the arbiter's pins and late for every cycle of a run.

    The pin skew is the planned source skew plus the run's own path offset (the median difference), which
    keeps the interpolation error of the written time points out of the steps.
    """
    table = measure.read_table(path, ["time", "v(lb000)", "v(lb360)", "v(late)", "v(w0)", "v(w1)"])
    time = table["time"]
    level = vdd / 2
    ref = measure.crossings(time, table["v(lb000)"], level)
    feedback = measure.crossings(time, table["v(lb360)"], level)
    ref = ref[ref > lead]
    if len(ref) < len(cycles):
        raise measure.MeasureError(f"{path}: {len(ref)} reference edges, the plan has {len(cycles)} cycles")
    measured, lates = [], []
    for index, (skew, setting, _) in enumerate(cycles):
        edge = ref[index]
        if not lead + index * period < edge < lead + (index + 0.5) * period:
            raise measure.MeasureError(f"{path}: reference edge {index} at {edge:.4g} s is out of its cycle")
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        measured.append(nearest - edge)
        code = int(np.interp(edge, time, table["v(w0)"]) > level) + 2 * int(np.interp(edge, time, table["v(w1)"]) > level)
        if code != setting:
            raise measure.MeasureError(f"{path}: cycle {index} runs setting {code}, the plan has {setting}")
        value = np.interp(edge + 0.75 * period, time, table["v(late)"])
        if 0.2 * vdd < value < 0.8 * vdd:
            raise measure.MeasureError(f"{path}: late at {value:.3f} V in cycle {index}, not a logic level")
        lates.append(value > level)
    planned = np.array([skew for skew, _, _ in cycles])
    difference = np.array(measured) - planned
    offset = float(np.median(difference))
    if np.max(np.abs(difference - offset)) > TOLERANCE:
        raise measure.MeasureError(f"{path}: pin skew strays {np.max(np.abs(difference - offset)) * 1e12:.2f} ps from the plan")
    return planned + offset, np.array(lates), offset


def thresholds(skews, lates, cycles):
    return [threshold(*ramp_of(skews, lates, cycles, setting)) for setting in range(3)]


def ramp_of(skews, lates, cycles, setting):
    """Skews and decisions of one setting's ramp, in rising skew."""
    pick = [index for index, (_, _, role) in enumerate(cycles) if role == setting]
    order = np.argsort(skews[pick])
    return skews[pick][order], lates[pick][order]


def answers(skews, lates, cycles):
    table = []
    for index, (_, _, role) in enumerate(cycles):
        if isinstance(role, tuple):
            table.append((SETTINGS[role[1]], cycles[index][0], bool(lates[index])))
    return table


# runs

def bits(band):
    return {f"band{bit}": (band >> bit) & 1 for bit in range(3)}


def cell_delays(path, hold, count, vdd):
    """Delay of the loaded cell in the last period of each held vctrl step (inf where no edge passes)."""
    table = measure.read_table(path, ["time", "v(tap_in)", "v(tap_out)"])
    starts = measure.crossings(table["time"], table["v(tap_in)"], vdd / 2)
    ends = measure.crossings(table["time"], table["v(tap_out)"], vdd / 2)
    delays = np.full(count, math.inf)
    for index in range(count):
        launches = starts[(starts > index * hold + hold / 2) & (starts < (index + 1) * hold)]
        if not len(launches):
            break
        arrivals = ends[(ends > launches[-1]) & (ends < (index + 1) * hold + hold / 2)]
        if not len(arrivals):
            break
        delays[index] = arrivals[0] - launches[-1]
    return delays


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


def operating_point(env, band, frequency, folder, slowest=False):
    """vctrl where one loaded cell is T/8, and the reference used.

    The slowest band is tried at its reference first; where its cell is still longer than T/8 at the window
    top, it is taken at the highest reference it serves, with vctrl at the window top.
    """
    period = 1 / frequency
    hold = HOLD * period
    high = env["vdd"]
    params = {"period": period, "hold": hold, "vhigh": high, "vstep": VSTEP, "tstep": TIME_STEP,
              "tmax": MAX_STEP, **bits(band)}
    _, cpu = spice.bench(env, "arbiter_bias.sp", folder, params=params)
    delays = cell_delays(Path(folder) / "arbiter_bias.txt", hold, STAIRCASE, env["vdd"])
    steps = high - VSTEP * np.arange(STAIRCASE)
    top = env["vdd"] - WINDOW
    inside = np.isfinite(delays)
    if slowest and inside.sum() >= 2:
        at_top = 1 / np.interp(top, steps[inside][::-1], 1 / delays[inside][::-1])
        if at_top > period / 8:
            return top, 1 / (8 * at_top), cpu
    return lock_vctrl(steps, delays, period / 8), frequency, cpu


def ramp(env, folder, vctrl, band, frequency, centres, points, table, seed=None, ramps=(True, True, True)):
    period = 1 / frequency
    lead = POWER_UP
    cycles = plan(centres, points, table, ramps)
    params = {"vctrl": vctrl, "period": period, "lead": lead, "settle": SETTLE, "points": points, "dstep": STEP,
              "centre0": centres[0], "centre1": centres[1], "centre2": centres[2],
              **{f"ramp{setting}": int(ramps[setting]) for setting in range(3)}, "table": int(table),
              "tstep": TIME_STEP, "tmax": MAX_STEP, "mismatch": 0 if seed is None else 1, **bits(band)}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        _, cpu = spice.bench(env, "arbiter.sp", folder, params=params, seed=seed)
    except spice.SimulationError as error:
        # the bias block's reference node can stall the step; the run is repeated with steps of at most 1 ps
        if "timestep too small" not in str(error).lower():
            raise
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        lost = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
        params["tstep"] = params["tmax"] = TIME_STEP / 2
        folder = Path(folder) / "fine"
        _, cpu = spice.bench(env, "arbiter.sp", folder, params=params, seed=seed)
        cpu += lost
    skews, lates, offset = decisions(Path(folder) / "arbiter.txt", cycles, period, lead, env["vdd"])
    return skews, lates, cycles, cpu


def find(env, folder, vctrl, band, frequency, centres, points, table=False, seed=None):
    """Thresholds of the three settings; a ramp whose flip falls outside is moved and run again on its own.

    Returns the thresholds, the known-answer entries of the first run and the CPU time of all runs.
    """
    centres, cpu = list(centres), 0.0
    found, entries, pending = [None] * 3, None, [True] * 3
    for attempt in range(RETRIES + 1):
        skews, lates, cycles, seconds = ramp(env, Path(folder) / f"try{attempt}", vctrl, band, frequency, centres,
                                             points, table and entries is None, seed, tuple(pending))
        cpu += seconds
        if entries is None:
            entries = answers(skews, lates, cycles)
        for setting in range(3):
            if not pending[setting]:
                continue
            try:
                found[setting] = threshold(*ramp_of(skews, lates, cycles, setting))
                pending[setting] = False
            except OutOfRange as error:
                centres[setting] += error.direction * (points - 1) * STEP
        if not any(pending):
            return found, entries, cpu
    raise measure.MeasureError(f"{folder}: a threshold stays outside the ramp after {RETRIES} moves")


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


def main():
    env = spice.corner()
    folder = Path(env["dir"])
    cpu = 0.0
    try:
        nominal, offsets, edges, table, sigmas, shifts = {}, [], [], [], [], {}
        for band, frequency in BANDS:
            where = folder / f"band{band}"
            vctrl, frequency, seconds = operating_point(env, band, frequency, where / "bias",
                                                        slowest=band == BANDS[-1][0])
            cpu += seconds
            spent = [seconds]
            if band == BANDS[0][0]:
                transistors(where / "bias" / "arbiter_bias.sp")
            cell = 1 / frequency / 8
            guess = [skew * cell / 62.5e-12 + math.copysign(HYSTERESIS, skew) for skew in SETTINGS]
            found, entries, seconds = find(env, where / "nominal", vctrl, band, frequency, guess, NOMINAL_POINTS,
                                           table=True)
            cpu += seconds
            spent.append(seconds)
            transistors(where / "nominal" / "try0" / "arbiter.sp")
            table += [(band, *entry) for entry in entries]
            nominal[band] = (vctrl, frequency, found)
            seeds = []
            for seed in SEEDS:
                # a seed moves its thresholds by nearly the same amount in every band, so after the first band
                # its ramps start from that shift and are shorter
                if seed in shifts:
                    centres, points = [value + shift for value, shift in zip(found, shifts[seed])], FOLLOW_POINTS
                else:
                    centres, points = found, SEED_POINTS
                values, _, seconds = find(env, where / f"seed{seed}", vctrl, band, frequency, centres, points,
                                          seed=seed)
                cpu += seconds
                spent.append(seconds)
                shifts.setdefault(seed, [value - centre for value, centre in zip(values, found)])
                seeds.append(values)
                print(f"band {band} seed {seed}: " + " ".join(f"{value * 1e12:+.3f}" for value in values),
                      file=sys.stderr)
            print(f"band {band} cpu: bias {spent[0]:.1f} s, nominal {spent[1]:.1f} s, seeds {sum(spent[2:]):.1f} s",
                  file=sys.stderr)
            seeds = np.array(seeds)
            offsets += list(seeds[:, 0])
            edges += list(seeds[:, 1]) + list(seeds[:, 2])
            sigmas.append(float(np.std(seeds[:, 0], ddof=1)))
        least, largest = window_edges(edges)
        errors = truth_errors([(skew, error, late) for _, skew, error, late in table])
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"arbiter: {error}", file=sys.stderr)
        return 1

    print("known answers, late at each skew e (ps) for each setting s", file=sys.stderr)
    for band, skew, error, late in table:
        verdict = "  tie" if error == skew else "" if late == (error > skew) else "  wrong"
        print(f"  band {band} s={skew * 1e12:+.0f} e={error * 1e12:+.0f}: {'late' if late else 'early'}{verdict}",
              file=sys.stderr)
    print(f"offset_ps = {worst_offset(offsets) * 1e12:.3f}")
    print(f"window_ps = {least * 1e12:.3f}")
    print(f"window_ps = {largest * 1e12:.3f}")
    print(f"sigma_offset_ps = {max(sigmas) * 1e12:.3f}")
    print(f"truth_errors = {errors}")
    for band, (vctrl, frequency, found) in nominal.items():
        print(f"reference_band{band}_ghz = {frequency * 1e-9:.4f}")
        print(f"vctrl_band{band}_v = {vctrl:.4f}")
        for name, value in zip(("none", "wsel0", "wsel1"), found):
            print(f"threshold_band{band}_{name}_ps = {value * 1e12:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
