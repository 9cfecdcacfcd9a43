import argparse
import contextlib
import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import delay_line, measure, spice

SEEDS = tuple(range(1, 21))
FREF = 2.0e9
TAPS = ("ck000", "xline.ck045", "xline.ck090", "xline.ck135", "xline.ck180", "xline.ck225", "xline.ck270",
        "xline.ck315", "ck360")
PHASES = ("p045", "p090", "p135", "p180", "p225", "p270", "p315", "p360")
BIAS = ("vbp", "vbn", "pump_p", "pump_n", "xbias.ref", "xbias.ns", "mref")
DRIVEN = ("time", "vdd", "src", "vctrl", "b0", "b1", "b2", "up", "down")
SETTLE_CYCLES = 4
# 1.5 ps moves single phase edges by under 0.05 ps from a 1 ps run; at 2 ps the time step collapses at ff_cold
MAX_STEP = 1.5e-12
SAFE_STEP = 1e-12
AFTER_FALL = 20e-12
REFERENCE_DELAY = 50e-12
LOW_STEPS = (0.0, 0.08, 0.16, 0.22, 0.26, 0.29)
SEARCH_STEPS = (0.0, 0.08, 0.16)
# the 1.8 GHz band-0 lines run up to a third longer than a period, and one period from the nominal state leaves
# 0.6 ps of it in the worst of them where three leave 0.01 ps
SEARCH_LAUNCH = 2
LOW_LAUNCH = 4
FIRST_PROBES = (2, 5)
SECOND_PROBES = {0: (0, 1), 1: (3, 4), 2: (6, 7)}


def cycle(taps, phases, period, after=0.0):
    """Edge times of the pass of the line launched at the first ck000 edge after a given time.

    taps holds the rising edges of ck000, ck045 .. ck360 and phases those of p045 .. p360. Each tap edge of the
    pass is the first after the previous tap's and each phase edge the first after its tap's. A pass that the
    record cuts short fails, and so does a cell or buffer that is not faster than half a period, which means a
    lost edge or phases out of order.
    """
    if len(taps) != 9 or len(phases) != 8:
        raise measure.MeasureError(f"need 9 tap and 8 phase edge lists, got {len(taps)} and {len(phases)}")
    taps = [np.asarray(edges, dtype=float) for edges in taps]
    phases = [np.asarray(edges, dtype=float) for edges in phases]
    launches = taps[0][taps[0] >= after]
    if not len(launches):
        raise measure.MeasureError(f"no ck000 edge after {after * 1e12:.1f} ps")
    found = [launches[0]]
    for edges in taps[1:]:
        later = edges[edges > found[-1]]
        if not len(later):
            raise measure.MeasureError(f"the pass launched at {found[0] * 1e12:.1f} ps is not complete in the record")
        found.append(later[0])
    buffered = []
    for tap, edges in zip(found[1:], phases):
        later = edges[edges > tap]
        if not len(later):
            raise measure.MeasureError(f"the pass launched at {found[0] * 1e12:.1f} ps is not complete in the record")
        buffered.append(later[0])
    tap_times, phase_times = np.array(found), np.array(buffered)
    if np.any(np.diff(tap_times) >= period / 2) or np.any(phase_times - tap_times[1:] >= period / 2):
        raise measure.MeasureError("a cell or buffer is slower than half a period: lost edge or phase order")
    return tap_times, phase_times


def spacing_errors(taps, phases):
    """Adjacent spacing errors at the phase-buffer outputs with the common scaling removed.

    taps are the edge times of ck000 .. ck360 in one pass and phases those of p045 .. p360. The spacings are
    p090 - p045 .. p360 - p315 and the wrap from p360 to the next p045, taken as it is in lock, where ck360 falls on
    the next ck000: (p045 - ck000) - (p360 - ck360). They add up to the line delay, so each minus their mean is the
    error that remains once the loop has set the line to one period.
    """
    taps = np.asarray(taps, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if taps.shape != (9,) or phases.shape != (8,):
        raise measure.MeasureError(f"need 9 tap and 8 phase times, got {taps.shape} and {phases.shape}")
    if not np.all(np.isfinite(taps)) or not np.all(np.isfinite(phases)):
        raise measure.MeasureError("edge times must be finite")
    if np.any(np.diff(taps) <= 0) or np.any(np.diff(phases) <= 0) or np.any(phases <= taps[1:]):
        raise measure.MeasureError("edges out of order: taps and phases must follow the line")
    wrap = (phases[0] - taps[0]) - (phases[-1] - taps[-1])
    spacings = np.concatenate(([wrap], np.diff(phases)))
    return spacings - spacings.mean()


def worst(errors):
    """Largest absolute spacing error over all seeds, with the seed and spacing where it falls."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != 8 or not len(errors):
        raise measure.MeasureError(f"need a (seeds, 8) array of spacing errors, got shape {errors.shape}")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError("spacing errors must be finite")
    seed, spacing = np.unravel_index(int(np.argmax(np.abs(errors))), errors.shape)
    return float(abs(errors[seed, spacing])), int(seed), int(spacing)


def spread(values):
    """Random sigma of a set of equal stages from (seeds, stages) values.

    Each seed's mean and each position's mean over the seeds are removed, so a pattern that the line repeats in
    every seed (coupling between the edges in flight) is not counted as mismatch.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] < 2 or values.shape[0] < 2:
        raise measure.MeasureError(f"need at least 2 seeds of at least 2 stages, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("stage values must be finite")
    residual = values - values.mean(axis=1, keepdims=True) - values.mean(axis=0, keepdims=True) + values.mean()
    seeds, stages = values.shape
    return float(np.sqrt(np.sum(residual ** 2) / ((seeds - 1) * (stages - 1))))


def pattern(errors):
    """Largest mean spacing error of one position over the seeds, the part that repeats in every seed."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != 8 or not len(errors) or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"need a finite (seeds, 8) array of spacing errors, got shape {errors.shape}")
    return float(np.max(np.abs(errors.mean(axis=0))))


def kept_band(delays, period, skew=delay_line.SKEW):
    """Band that the search keeps from the line delays at vpre of some bands, {band: delay}.

    The delay rises with the band, so the slowest band that passes among those run is the one that a run over all
    eight keeps, as long as the bands run bracket it, as the two staircases of search_band do.
    """
    bands = sorted(delays)
    for low, high in zip(bands, bands[1:]):
        if not (delays[low] < delays[high] or math.isinf(delays[high])):
            raise measure.MeasureError(f"line delay at vpre does not rise from band {low} to band {high}")
    passing = [band for band in bands if delays[band] < period - skew]
    if not passing:
        raise measure.MeasureError(f"band {bands[0]} fails the band test at {1e-9 / period:.3f} GHz")
    return max(passing)


def search_band(env, folder, vpre, period):
    """Band that the search keeps, from two staircases of two bands each rather than one over all eight.

    Bands 2 and 5 leave three candidates, and the second staircase runs the upper two of them, or bands 0 and 1
    when band 2 fails, so that band 0 is still tested.
    """
    delays, cpu = {}, 0.0
    for _ in range(2):
        if delays:
            passing = sum(delays[band] < period - delay_line.SKEW for band in FIRST_PROBES)
            probes = SECOND_PROBES[passing]
        else:
            probes = FIRST_PROBES
        found, _, _, seconds = delay_line.staircase(env, [(vpre, band) for band in probes],
                                                    "bands" + "".join(map(str, probes)), folder)
        cpu += seconds
        delays.update(zip(probes, found))
    return kept_band(delays, period), cpu


def lock(env, folder, fref, band=None, offsets=SEARCH_STEPS):
    """Band that the search keeps at fref and the vctrl where one loaded cell gives a line of one period."""
    period = 1 / fref
    vpre, cpu = delay_line.preset(env, folder)
    if band is None:
        band, seconds = search_band(env, folder, vpre, period)
        cpu += seconds
    steps = [(vpre - offset, band) for offset in offsets]
    delays, _, nodes, seconds = delay_line.staircase(env, steps, "lock", folder)
    cpu += seconds
    inside = np.isfinite(delays)
    voltages = np.array([v for v, _ in steps])
    vctrl, _ = delay_line.lock_point(voltages[inside], delays[inside], period)
    order = np.argsort(voltages)
    start = [float(np.interp(vctrl, voltages[order], nodes[order, k])) for k in range(2)]
    return band, vctrl, start, cpu


def reference(period, start, stop, delay=REFERENCE_DELAY, edge=delay_line.EDGE):
    """The reference wave from start on, as explicit points: ngspice's periodic pulse collapses its time step.

    It rises at delay plus whole periods and falls half a period later, with edge-long ramps, so a run that starts
    from a kept state at start sees the wave of the run that kept it.
    """
    corners = [(0.0, 0.0)]
    for k in range(int((start + stop) / period) + 2):
        rise = delay + k * period
        corners += [(rise, 0.0), (rise + edge, 1.0), (rise + period / 2, 1.0), (rise + period / 2 + edge, 0.0)]
    times = np.array([t for t, _ in corners])
    levels = np.array([v for _, v in corners])
    points = [(0.0, float(np.interp(start, times, levels)))]
    points += [(t - start, v) for t, v in corners if start < t <= start + stop + period]

    def level(value):
        return "0" if value == 0 else "{vdd}" if value == 1 else f"{{{value:.4f}*vdd}}"

    return "pwl(" + " ".join(f"{t:.6g} {level(v)}" for t, v in points) + ")"


def read_state(path):
    """Node voltages at the end of a settle run, from its table of every vector (wrdata all).

    The internal nodes of the device models and the branch currents (names with #), the nodes that sources drive
    and the scale, which the table repeats, are left out.
    """
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 2:
        raise measure.MeasureError(f"{path}: no data rows")
    names, last = lines[0], lines[-1]
    if len(last) != len(names):
        raise measure.MeasureError(f"{path}: last row has {len(last)} fields, header has {len(names)}")
    try:
        values = [float(field) for field in last]
    except ValueError:
        raise measure.MeasureError(f"{path}: non-numeric field in the last row") from None
    if not all(math.isfinite(value) for value in values):
        raise measure.MeasureError(f"{path}: nan or inf in the last row")
    state = {name: value for name, value in zip(names, values) if "#" not in name and name not in DRIVEN}
    missing = [name for name in BIAS + TAPS + PHASES if name not in state]
    if missing:
        raise measure.MeasureError(f"{path}: nodes {missing} absent")
    return state


def initial(values, keyword=".ic"):
    """Initial-condition lines, eight nodes a line."""
    items = [f"v({name})={value:.6g}" for name, value in values.items()]
    return [f"{keyword} " + " ".join(items[k:k + 8]) for k in range(0, len(items), 8)]


def settle_moment(period):
    """Time in the nominal run from which the seeds start, SETTLE_CYCLES periods in and just after a reference fall."""
    return REFERENCE_DELAY + (SETTLE_CYCLES + 0.5) * period + delay_line.EDGE + AFTER_FALL


def line_params(band, vctrl, stop, settle, mismatch, armed=None):
    return {"vlock": vctrl, "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
            "stop": stop, "settle": settle, "mismatch": mismatch, "armed": stop if armed is None else armed}


def simulate(env, run_folder, params, seed=None, extra=()):
    """Run the deck at MAX_STEP, and once more at SAFE_STEP when the time step collapses; CPU seconds of both."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        _, cpu = spice.bench(env, "spacing.sp", run_folder, parents=("delay_line",),
                             params={**params, "step": MAX_STEP}, seed=seed, extra=extra)
        return cpu
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    lost = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    _, cpu = spice.bench(env, "spacing.sp", run_folder, parents=("delay_line",),
                         params={**params, "step": SAFE_STEP}, seed=seed, extra=extra)
    return lost + cpu


def settle(env, folder, band, vctrl, start, period):
    """Every node of the nominal line in lock, powered up from zero with the bias preset and run to settle_moment."""
    moment = settle_moment(period)
    source = f"vsrc src 0 {reference(period, 0.0, moment)}"
    preset = f".ic v(vdd)={env['vdd']:.4f} v(vbp)={start[0]:.4f} v(vbn)={start[1]:.4f}"
    run_folder = Path(folder) / "settle"
    cpu = simulate(env, run_folder, line_params(band, vctrl, moment, 1, 0), extra=[source, preset])
    return read_state(run_folder / "state.txt"), cpu


def bias_point(env, folder, band, vctrl, period, state, seed=None):
    """Bias and midrail nodes of a seed (or of the nominal line for None) with the rest held at the settled state.

    These nodes have no path to the line but gate charge, so the operating point with the line held gives each
    seed's own bias; the settled values, given as nodesets, only speed it up.
    """
    held = {name: value for name, value in state.items() if name not in BIAS}
    guess = {name: state[name] for name in BIAS}
    stop = 2e-12
    run_folder = Path(folder) / ("bias" if seed is None else f"bias{seed}")
    extra = [f"vsrc src 0 {reference(period, settle_moment(period), stop)}"]
    extra += initial(held) + initial(guess, ".nodeset")
    cpu = simulate(env, run_folder, line_params(band, vctrl, stop, 0, 0 if seed is None else 1), seed, extra)
    table = measure.read_table(run_folder / "spacing.txt", [f"v({name})" for name in BIAS])
    return {name: float(table[f"v({name})"][0]) for name in BIAS}, cpu


def read_edges(path, vdd):
    """Rising edges of the taps and phases, and the lesser stage current over the second half of the run."""
    columns = ["time"] + [f"v({name})" for name in TAPS + PHASES] + ["i(vup)", "i(vdown)"]
    table = measure.read_table(path, columns)
    taps = [measure.crossings(table["time"], table[f"v({name})"], vdd / 2) for name in TAPS]
    phases = [measure.crossings(table["time"], table[f"v({name})"], vdd / 2) for name in PHASES]
    half = table["time"] > table["time"][-1] / 2
    stage = min(np.mean(np.abs(table["i(vup)"][half])), np.mean(np.abs(table["i(vdown)"][half])))
    return taps, phases, float(stage)


def seed_run(env, folder, seed, band, vctrl, period, state, shift, launch=SEARCH_LAUNCH):
    """One seed from the settled nominal state, measured on the pass it launches at its launch-th ck000 edge.

    The bias and midrail nodes start at their settled values moved by the seed's offset from the nominal bias
    point, which keeps the ripple they carry in the kept state. The periods before the measured launch let the
    line forget the nominal edges it starts with. The run ends launch + 0.1 periods in if p360 is high then, or
    where it next rises: for a line of 0.5 to 1.45 periods p360 is then high from the measured pass or low between
    it and the one before, so the record holds the measured pass whole.
    """
    stop = (launch + 0.7) * period
    start = dict(state)
    for name in BIAS:
        start[name] += shift[name]
    extra = [f"vsrc src 0 {reference(period, settle_moment(period), stop)}"] + initial(start)
    run_folder = Path(folder) / f"seed{seed}"
    cpu = simulate(env, run_folder, line_params(band, vctrl, stop, 0, 1, (launch + 0.1) * period), seed, extra)
    taps, phases, stage = read_edges(run_folder / "spacing.txt", env["vdd"])
    tap_times, phase_times = cycle(taps, phases, period, after=(launch - 1.5) * period)
    return tap_times, phase_times, stage, cpu, run_folder


def measure_case(env, folder, fref, band=None, offsets=SEARCH_STEPS, launch=SEARCH_LAUNCH):
    folder = Path(folder)
    period = 1 / fref
    band, vctrl, start, cpu = lock(env, folder, fref, band, offsets)
    state, seconds = settle(env, folder, band, vctrl, start, period)
    cpu += seconds
    nominal, seconds = bias_point(env, folder, band, vctrl, period, state)
    cpu += seconds
    errors, cells, buffers, stages = [], [], [], []
    for seed in SEEDS:
        own, seconds = bias_point(env, folder, band, vctrl, period, state, seed)
        cpu += seconds
        shift = {name: own[name] - nominal[name] for name in BIAS}
        tap_times, phase_times, stage, seconds, run_folder = seed_run(env, folder, seed, band, vctrl, period, state,
                                                                      shift, launch)
        if seed == SEEDS[0]:
            with contextlib.chdir(run_folder):
                spice.device_count("spacing.sp")
        cpu += seconds
        errors.append(spacing_errors(tap_times, phase_times))
        cells.append(np.diff(tap_times))
        buffers.append(phase_times - tap_times[1:])
        stages.append(stage)
    largest, seed, spacing = worst(errors)
    return {"band": band, "vctrl": vctrl, "worst": largest, "worst_seed": SEEDS[seed], "worst_spacing": spacing,
            "cell": spread(cells), "buffer": spread(buffers), "pattern": pattern(errors), "stage": min(stages),
            "cpu": cpu}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibra.spacing")
    parser.add_argument("--low-case", action="store_true", help="also run 1.8 GHz in band 0")
    args = parser.parse_args(argv)
    env = spice.corner()
    folder = Path(env["dir"])

    found = measure_case(env, folder / "lock_2g0", FREF)
    print(f"lock_band = {found['band']}")
    print(f"lock_vctrl_v = {found['vctrl']:.4f}")
    print(f"worst_error_ps = {found['worst'] * 1e12:.3f}")
    print(f"worst_seed = {found['worst_seed']}")
    print(f"sigma_cell_ps = {found['cell'] * 1e12:.3f}")
    print(f"sigma_buffer_ps = {found['buffer'] * 1e12:.3f}")
    print(f"pattern_error_ps = {found['pattern'] * 1e12:.3f}")
    print(f"stage_current_ua = {found['stage'] * 1e6:.1f}")
    cpu = found["cpu"]
    if args.low_case:
        low = measure_case(env, folder / "band0_1g8", 1.8e9, band=0, offsets=LOW_STEPS, launch=LOW_LAUNCH)
        print(f"band0_1g8_vctrl_v = {low['vctrl']:.4f}")
        print(f"band0_1g8_worst_error_ps = {low['worst'] * 1e12:.3f}")
        print(f"band0_1g8_sigma_cell_ps = {low['cell'] * 1e12:.3f}")
        print(f"band0_1g8_stage_current_ua = {low['stage'] * 1e6:.1f}")
        cpu += low["cpu"]
    print(f"simulator_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
