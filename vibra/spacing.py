import argparse
import contextlib
import sys
from pathlib import Path

import numpy as np

from . import delay_line, measure, spice

SEEDS = tuple(range(1, 21))
FREF = 2.0e9
TAPS = ("ck000", "xline.ck045", "xline.ck090", "xline.ck135", "xline.ck180", "xline.ck225", "xline.ck270",
        "xline.ck315", "ck360")
PHASES = ("p045", "p090", "p135", "p180", "p225", "p270", "p315", "p360")
SETTLE_CYCLES = 2
LOW_STEPS = (0.0, 0.08, 0.16, 0.22, 0.26, 0.29)
SEARCH_STEPS = (0.0, 0.08, 0.16)


def cycle(taps, phases, period):
    """Edge times of one pass of the line, the eight taps after ck000 and their phase-buffer outputs.

    taps holds the rising edges of ck000, ck045 .. ck360 and phases those of p045 .. p360. The pass starts at the
    last ck000 edge whose whole pass, to the p360 edge, lies in the record; each tap edge is the first after the
    previous tap's and each phase edge the first after its tap's. A cell or buffer that is not faster than half a
    period means a lost edge or phases out of order, which fails.
    """
    if len(taps) != 9 or len(phases) != 8:
        raise measure.MeasureError(f"need 9 tap and 8 phase edge lists, got {len(taps)} and {len(phases)}")
    taps = [np.asarray(edges, dtype=float) for edges in taps]
    phases = [np.asarray(edges, dtype=float) for edges in phases]
    for start in taps[0][::-1]:
        found, previous = [start], start
        for edges in taps[1:]:
            later = edges[edges > previous]
            if not len(later):
                break
            previous = later[0]
            found.append(previous)
        if len(found) < 9:
            continue
        buffered = []
        for tap, edges in zip(found[1:], phases):
            later = edges[edges > tap]
            if not len(later):
                break
            buffered.append(later[0])
        if len(buffered) == 8:
            tap_times, phase_times = np.array(found), np.array(buffered)
            cells = np.diff(tap_times)
            buffers = phase_times - tap_times[1:]
            if np.any(cells >= period / 2) or np.any(buffers >= period / 2):
                raise measure.MeasureError("a cell or buffer is slower than half a period: lost edge or phase order")
            return tap_times, phase_times
    raise measure.MeasureError("no complete pass of the line in the record")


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


def lock(env, folder, fref, band=None, offsets=SEARCH_STEPS):
    """Band that the search keeps at fref and the vctrl where one loaded cell gives a line of one period."""
    period = 1 / fref
    vpre, cpu = delay_line.preset(env, folder)
    if band is None:
        delays, _, _, seconds = delay_line.staircase(env, [(vpre, b) for b in delay_line.BANDS], "bands", folder)
        cpu += seconds
        band = delay_line.search(delays, period)
    steps = [(vpre - offset, band) for offset in offsets]
    delays, _, nodes, seconds = delay_line.staircase(env, steps, "lock", folder)
    cpu += seconds
    inside = np.isfinite(delays)
    voltages = np.array([v for v, _ in steps])
    vctrl, _ = delay_line.lock_point(voltages[inside], delays[inside], period)
    order = np.argsort(voltages)
    start = [float(np.interp(vctrl, voltages[order], nodes[order, k])) for k in range(2)]
    return band, vctrl, start, cpu


def read_edges(path, vdd):
    """Rising edges of the taps and phases, and the lesser stage current over the second half of the run."""
    columns = ["time"] + [f"v({name})" for name in TAPS + PHASES] + ["i(vup)", "i(vdown)"]
    table = measure.read_table(path, columns)
    taps = [measure.crossings(table["time"], table[f"v({name})"], vdd / 2) for name in TAPS]
    phases = [measure.crossings(table["time"], table[f"v({name})"], vdd / 2) for name in PHASES]
    half = table["time"] > table["time"][-1] / 2
    stage = min(np.mean(np.abs(table["i(vup)"][half])), np.mean(np.abs(table["i(vdown)"][half])))
    return taps, phases, float(stage)


def seed_run(env, folder, seed, band, vctrl, start, period):
    stop = (SETTLE_CYCLES + 2) * period
    source = f"vsrc src 0 {delay_line.clock(period, stop + period)}"
    initial = f".ic v(vdd)={env['vdd']:.4f} v(vbp)={start[0]:.4f} v(vbn)={start[1]:.4f}"
    params = {"vlock": vctrl, "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
              "stop": stop, "mismatch": 1}
    run_folder = Path(folder) / f"seed{seed}"
    _, cpu = spice.bench(env, "spacing.sp", run_folder, parents=("delay_line",), params=params, seed=seed,
                            extra=[source, initial])
    taps, phases, stage = read_edges(run_folder / "spacing.txt", env["vdd"])
    tap_times, phase_times = cycle(taps, phases, period)
    return tap_times, phase_times, stage, cpu, run_folder


def measure_case(env, folder, fref, band=None, offsets=SEARCH_STEPS):
    folder = Path(folder)
    band, vctrl, start, cpu = lock(env, folder, fref, band, offsets)
    period = 1 / fref
    errors, cells, buffers, stages = [], [], [], []
    for seed in SEEDS:
        tap_times, phase_times, stage, seconds, run_folder = seed_run(env, folder, seed, band, vctrl, start, period)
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
        low = measure_case(env, folder / "band0_1g8", 1.8e9, band=0, offsets=LOW_STEPS)
        print(f"band0_1g8_vctrl_v = {low['vctrl']:.4f}")
        print(f"band0_1g8_worst_error_ps = {low['worst'] * 1e12:.3f}")
        print(f"band0_1g8_sigma_cell_ps = {low['cell'] * 1e12:.3f}")
        print(f"band0_1g8_stage_current_ua = {low['stage'] * 1e6:.1f}")
        cpu += low["cpu"]
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"spacing: {error}", file=sys.stderr)
        sys.exit(1)
