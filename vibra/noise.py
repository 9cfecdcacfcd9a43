import argparse
import contextlib
import math
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

CELLS = 8
BOTTOM = 10e3
TOP = 1e9
KICKS = 10
KICKED = ("a", "b", "c", "d")
KICK_NODE = {"a": "mid", "b": "out", "c": "mid", "d": "out"}
NODES = ("n0", "n1", "n2", "n3", "n4", "n5")
PAIRS = {"a": ("n0", "n1"), "b": ("n1", "n2"), "c": ("n3", "n4"), "d": ("n4", "n5")}
PARITY = {"a": 0, "b": 1, "c": 0, "d": 1}
CHARGE = 0.5e-15
KICK_WIDTH = 1e-12
# the runs power up from nothing: the quiet run's last cycle places the kicks to well within a ps, and the kick run
# holds its kicks until the cell delays move less than SETTLED_DRIFT from one cycle to the next
QUIET_CYCLES = 4
LEAD_CYCLES = 8
SETTLED_DRIFT = 0.002e-12
SOURCE_FALL = 50e-12
RAIL = 0.03
WINDOW_LEAD = 0.3
MARGIN = 0.15
STEP = 5e-3
STEP_CYCLES = (LEAD_CYCLES + 2 * KICKS + 1, LEAD_CYCLES + 2 * KICKS + 3)
STEP_CLEAR = (0.5, 1.5)
STEP_RISE = 10e-12
EDGE_SHARE = 0.1
SEED = 11
POINTS_PER_DECADE = 200
SOURCES = ("cells", "bias", "pump")
FLICKER_SCALES = (1, 10, 100, 1000)
C_LOOP = 1e-12
KD_AGREEMENT = 1.5


# loop shaping

def loop_response(frequency, a, fref):
    """H(z) = a z^-1 / (1 - (1 - a) z^-1) on the unit circle, and z^-1 itself."""
    z_inverse = np.exp(-2j * np.pi * np.asarray(frequency, float) / fref)
    return a * z_inverse / (1 - (1 - a) * z_inverse), z_inverse


def transfers(frequency, a, fref):
    """Error at ck360 per unit of line-cell delay noise, of front-cell delay noise and of pump time noise.

    The line's noise is high-passed by 1 - H. The front cell moves ck000 and every tap with it, so its
    noise reaches ck360 as z^-1 + H (1 - z^-1), close to one at every frequency. Pump charge q per cycle
    reaches the error as H q / I_cp.
    """
    response, z_inverse = loop_response(frequency, a, fref)
    return 1 - response, z_inverse + response * (1 - z_inverse), response


# integration

def grid(bottom, top, per_decade=POINTS_PER_DECADE):
    count = int(math.ceil(math.log10(top / bottom) * per_decade)) + 1
    return np.logspace(math.log10(bottom), math.log10(top), count)


def integrate(frequency, density, bottom=BOTTOM, top=TOP):
    """rms of a one-sided density (unit^2/Hz) from bottom to top, trapezoids in log frequency."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.shape != density.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise measure.MeasureError("frequency and density must be 1-D arrays of one length")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise measure.MeasureError("density must be finite and not negative")
    if np.any(np.diff(frequency) <= 0):
        raise measure.MeasureError("frequency must ascend")
    if not frequency[0] <= bottom * (1 + 1e-9) or not frequency[-1] >= top * (1 - 1e-9):
        raise measure.MeasureError(f"density covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                                   f"not {bottom:.3g} to {top:.3g} Hz")
    inside = (frequency >= bottom * (1 - 1e-9)) & (frequency <= top * (1 + 1e-9))
    f, s = frequency[inside], density[inside]
    return math.sqrt(float(np.sum(np.diff(np.log(f)) * (f[1:] * s[1:] + f[:-1] * s[:-1]) / 2)))


def interpolate(frequency, table_frequency, table_density):
    """Density at frequency, log-log between the table's points; fails outside the table."""
    frequency = np.asarray(frequency, float)
    if frequency.min() < table_frequency[0] * (1 - 1e-9) or frequency.max() > table_frequency[-1] * (1 + 1e-9):
        raise measure.MeasureError(f"noise table covers {table_frequency[0]:.3g} to {table_frequency[-1]:.3g} Hz, "
                                   f"{frequency.min():.3g} to {frequency.max():.3g} Hz needed")
    floor = np.maximum(table_density, 1e-300)
    return np.exp(np.interp(np.log(frequency), np.log(table_frequency), np.log(floor)))


def fold(frequency, table_frequency, table_density, fref):
    """Density of a continuous noise read once a reference cycle: its images at |f + k fref| added in.

    Images beyond the table's top are left out, so the table must reach well past the reference.
    """
    frequency = np.asarray(frequency, float)
    total = interpolate(frequency, table_frequency, table_density)
    top = table_frequency[-1]
    for k in range(1, int(top // fref) + 2):
        for image in (k * fref - frequency, k * fref + frequency):
            usable = (image >= table_frequency[0]) & (image <= top)
            if usable.any():
                total[usable] += interpolate(image[usable], table_frequency, table_density)
    return total


# kicks

def kick_plan(inputs, windows, period, kicks=KICKS, seed=SEED):
    """Kick times for each measured cell, from its input edge in cycle 0 of a quiet run.

    After the lead cycles, cells a and c are kicked in every other cycle and b and d in the cycles between,
    so each kicked cycle of a cell sits between two quiet ones. Each node's window (start and stop after
    the input edge) is cut into equal slots, one kick a slot at a seeded place inside it, and the slots are
    dealt to the two cells in a seeded order.
    """
    rng = np.random.default_rng(seed)
    offsets = {}
    for node in ("mid", "out"):
        cells = [cell for cell in KICKED if KICK_NODE[cell] == node]
        start, stop = windows[node]
        slots = len(cells) * kicks
        places = start + (np.arange(slots) + rng.uniform(0.1, 0.9, slots)) * (stop - start) / slots
        places = places[rng.permutation(slots)]
        for index, cell in enumerate(cells):
            offsets[cell] = places[index * kicks:(index + 1) * kicks]
    params, plan = {}, []
    for cell in KICKED:
        for index in range(kicks):
            cycle = LEAD_CYCLES + 2 * index + PARITY[cell]
            time = round(float(inputs[cell] + cycle * period + offsets[cell][index]), 15)
            params[f"k{cell}{index + 1}"] = time
            plan.append((cell, cycle, time))
    return params, plan


def quiet_plan(stop, period, kicks=KICKS):
    """Kick times past the end of a run, for the run that finds the edges."""
    return {f"k{cell}{index + 1}": stop + (index + 1) * period for cell in KICKED for index in range(kicks)}


def cell_delays(inputs, outputs):
    """Delay of each input rising edge to the first output rising edge after it."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    later = np.searchsorted(outputs, inputs, side="right")
    if np.any(later >= len(outputs)):
        raise measure.MeasureError("an input edge has no output edge after it")
    return outputs[later] - inputs


def impulse_sensitivity(inputs, outputs, kicks, charge):
    """Delay shift per injected charge, s/C, against the kick time after the cell's input edge.

    inputs and outputs are the cell's rising edges; kicks are the kick times. A kicked cycle is compared
    with the mean of the cycles before and after it, which must be quiet, so a slow drift of the bias cancels.
    Returns the kick times after the input edge, the shifts and the undisturbed delay of each kicked cycle,
    ordered by kick time.
    """
    if charge == 0:
        raise measure.MeasureError("kick charge is zero")
    inputs = np.asarray(inputs, float)
    delays = cell_delays(inputs, np.asarray(outputs, float))
    taus, shifts, baselines, used = [], [], [], set()
    for time in sorted(kicks):
        cycle = int(np.argmin(np.abs(inputs - time)))
        if cycle < 1 or cycle + 1 >= len(inputs):
            raise measure.MeasureError(f"kick at {time:.4g} s has no quiet cycle on each side")
        if used & {cycle - 1, cycle, cycle + 1}:
            raise measure.MeasureError(f"kick at {time:.4g} s is next to another kicked cycle")
        used.add(cycle)
        baseline = (delays[cycle - 1] + delays[cycle + 1]) / 2
        taus.append(time - inputs[cycle])
        shifts.append((delays[cycle] - baseline) / charge)
        baselines.append(baseline)
    order = np.argsort(taus)
    return np.asarray(taus)[order], np.asarray(shifts)[order], np.asarray(baselines)[order]


def bias_sensitivity(shifts, vbn, vbp):
    """Least-squares dD/dvbn and dD/dvbp from delay shifts and the gate voltage shifts that caused them.

    Returns both sensitivities (s/V) and the rms of what they leave unexplained (s).
    """
    shifts, vbn, vbp = (np.asarray(values, float) for values in (shifts, vbn, vbp))
    if not len(shifts) == len(vbn) == len(vbp) or len(shifts) < 3:
        raise measure.MeasureError("need at least three delay shifts, each with its vbn and vbp shift")
    matrix = np.column_stack([vbn, vbp])
    if np.linalg.matrix_rank(matrix, tol=1e-6 * np.max(np.abs(matrix))) < 2:
        raise measure.MeasureError("the vbn and vbp shifts do not move independently")
    (sense_n, sense_p), *_ = np.linalg.lstsq(matrix, shifts, rcond=None)
    residual = float(np.sqrt(np.mean((shifts - matrix @ [sense_n, sense_p]) ** 2)))
    return float(sense_n), float(sense_p), residual


def sensitivity_integrals(taus, shifts, delays, edge_share=EDGE_SHARE):
    """Integral of h and of h^2 from the first kick to the cell's own delay.

    A kick after the output crossing cannot move it, so h drops to zero there; delays holds the undisturbed
    delay of each kick's cycle, and the last kick before the crossing holds its value up to it. Fails unless
    h is small at the first kick and at every kick after the crossing.
    """
    taus, shifts, delays = (np.asarray(values, float) for values in (taus, shifts, delays))
    if not len(taus) == len(shifts) == len(delays):
        raise measure.MeasureError("kick times, shifts and delays differ in length")
    if len(taus) < 8:
        raise measure.MeasureError(f"{len(taus)} kicks, need at least 8")
    if np.any(np.diff(taus) <= 0):
        raise measure.MeasureError("kick times must ascend and differ")
    peak = np.max(np.abs(shifts))
    if peak == 0:
        raise measure.MeasureError("no kick moved the edge")
    # a kick that straddles the crossing moves it by part of its charge, so the kicks within two kick
    # widths after it are left out
    before, after = taus < delays, taus >= delays + 2 * KICK_WIDTH
    if not after.any() or before.sum() < 2:
        raise measure.MeasureError("the kicks must reach past the cell's own delay")
    if abs(shifts[0]) > edge_share * peak or np.any(np.abs(shifts[after]) > edge_share * peak):
        worst = max(abs(shifts[0]), np.max(np.abs(shifts[after])))
        raise measure.MeasureError(f"the kick window misses part of the sensitivity: {worst / peak:.2f} of the "
                                   f"peak at its ends")
    end = float(np.median(delays))
    tau = np.append(taus[before], max(end, taus[before][-1]))
    h = np.append(shifts[before], shifts[before][-1])
    steps = np.diff(tau)
    first = float(np.sum(steps * (h[1:] + h[:-1]) / 2))
    second = float(np.sum(steps * (h[1:] ** 2 + h[:-1] ** 2) / 2))
    return first, second


# noise tables

def read_noise(path):
    """ngspice noise1 vectors written by wrdata: each name's first column, densities in unit/sqrt(Hz)."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if len(lines) < 3:
        raise measure.MeasureError(f"{path}: no noise table")
    names = lines[0].split()
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise measure.MeasureError(f"{path}: line 1: no frequency and onoise_spectrum columns")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise measure.MeasureError(f"{path}: line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise measure.MeasureError(f"{path}: line {number}: non-numeric field") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: nan or inf in the table")
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    if np.any(np.diff(table["frequency"]) <= 0):
        raise measure.MeasureError(f"{path}: frequency does not ascend")
    return table


def device_groups(table, instances):
    """White and flicker density (unit^2/Hz) of the devices under each instance name, and of all others.

    A device is a vector onoise_<device> that has an onoise_<device>_1overf part; its white part is the
    rest of its power.
    """
    devices = [name[len("onoise_"):-len("_1overf")] for name in table
               if name.startswith("onoise_") and name.endswith("_1overf")]
    devices = [name for name in devices if "onoise_" + name in table]
    if not devices:
        raise measure.MeasureError("the noise table lists no device contributions")
    groups = {name: [0.0, 0.0] for name in list(instances) + ["other"]}
    for device in devices:
        path = device.split(".")[1:-1]
        group = next((name for name in instances if name in path), "other")
        total = table["onoise_" + device] ** 2
        flicker = np.minimum(table["onoise_" + device + "_1overf"] ** 2, total)
        groups[group][0] = groups[group][0] + (total - flicker)
        groups[group][1] = groups[group][1] + flicker
    spectrum = table["onoise_spectrum"] ** 2
    found = sum(np.asarray(white) + np.asarray(flicker) for white, flicker in groups.values())
    if np.any(np.abs(found - spectrum) > 0.02 * spectrum):
        raise measure.MeasureError("device contributions do not add up to the output noise")
    return {name: (np.broadcast_to(white, spectrum.shape).copy(), np.broadcast_to(flicker, spectrum.shape).copy())
            for name, (white, flicker) in groups.items()}


# combination

def cell_density(white_first, white_second, flicker, sensitivity, period):
    """Density of one cell's delay read once a cycle, s^2/Hz.

    white_first and white_second are the white current densities (A^2/Hz, one-sided) into the two stage
    nodes and sensitivity holds the integrals of h and h^2 for each. White noise is gated by the
    sensitivity itself, so a cycle sees a variance of white/2 times the integral of h^2, spread evenly up
    to fref/2. flicker is the slow part, already a delay density.
    """
    white = white_first * sensitivity["mid"][1] + white_second * sensitivity["out"][1]
    return period * white + np.asarray(flicker)


def pump_density(white, flicker, on_time, period, current):
    """Density of the error-equivalent pump time q/I_cp, s^2/Hz, for a current noise on only on_time a cycle.

    White noise is new in every short pulse, so its charge variance grows with the on time; flicker is
    slow and moves each pulse's charge by its whole on time.
    """
    if current <= 0:
        raise measure.MeasureError(f"pump current {current:g} A is not positive")
    share = on_time / period
    return period ** 2 * (share * np.asarray(white) + share ** 2 * np.asarray(flicker)) / current ** 2


def phase_noise_dbc(density, fref):
    """Single-sideband phase noise of the clock from an edge-time density, dBc/Hz."""
    return 10 * np.log10(np.maximum((2 * np.pi * fref) ** 2 * np.asarray(density) / 2, 1e-300))


def combine(frequency, fref, a, cell, bias, pump):
    """Error densities at ck360 of each source: cell and bias are per-cell delay densities, pump is q/I_cp.

    The eight line cells are independent of each other and of the front cell; the bias moves all nine
    together.
    """
    line, front, response = transfers(frequency, a, fref)
    return {
        "cells": (CELLS * np.abs(line) ** 2 + np.abs(front) ** 2) * cell,
        "bias": np.abs(CELLS * line + front) ** 2 * bias,
        "pump": np.abs(response) ** 2 * pump,
    }


def estimate(frequency, fref, white, flicker, scales=FLICKER_SCALES):
    """Jitter of each source and in all from their white and flicker error densities at ck360 (s^2/Hz).

    flicker_s holds the total again with every flicker density multiplied by each of scales; at a scale of 1
    it is total_s exactly.
    """
    frequency = np.asarray(frequency, float)
    for label, parts in (("white", white), ("flicker", flicker)):
        missing = [name for name in SOURCES if name not in parts]
        if missing:
            raise measure.MeasureError(f"no {label} density for {', '.join(missing)}")
        for name in SOURCES:
            if np.shape(parts[name]) != frequency.shape:
                raise measure.MeasureError(f"the {label} density of {name} does not match the frequency grid")
    if not scales or min(scales) <= 0:
        raise measure.MeasureError("flicker scales must be positive")

    densities = {name: np.asarray(white[name], float) + np.asarray(flicker[name], float) for name in SOURCES}
    densities["total"] = sum(densities[name] for name in SOURCES)
    top = frequency[-1]
    result = {f"{name}_s": integrate(frequency, densities[name], BOTTOM, top) for name in SOURCES}
    result["total_s"] = integrate(frequency, densities["total"], BOTTOM, top)
    result["flicker_s"] = {}
    for scale in scales:
        scaled = sum(np.asarray(white[name], float) + scale * np.asarray(flicker[name], float) for name in SOURCES)
        result["flicker_s"][scale] = integrate(frequency, scaled, BOTTOM, top)
    result["spectra"] = {"frequency": frequency} | {name: phase_noise_dbc(value, fref)
                                                    for name, value in densities.items()}
    result["density"] = densities
    result["parts"] = {"white": white, "flicker": flicker}
    return result


# runs

def _bits(value, count):
    return {k: (value >> k) & 1 for k in range(count)}


def _number(value):
    return f"{value:.12g}"


def _devices(folder, deck):
    """Transistor count of a run's deck; fails on a behavioural element in a block.

    The deck reads include.sp by a relative name, so the count runs in the deck's folder.
    """
    with contextlib.chdir(folder):
        count = spice.device_count(deck)
    if count == 0:
        raise measure.MeasureError(f"{folder / deck} simulates no transistors")
    return count


def _printed(text, names):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            try:
                values[words[0]] = float(words[2])
            except ValueError:
                raise measure.MeasureError(f"unreadable value in {line!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise measure.MeasureError(f"the noise run printed no {', '.join(missing)}")
    return values


def _edges(folder, vdd):
    columns = ["time"] + [f"v({node})" for node in NODES] + ["v(xa.mid)", "v(vbn_line)", "v(vbp_line)"]
    table = measure.read_table(Path(folder) / "noise_kick.txt", columns)
    edges = {node: measure.crossings(table["time"], table[f"v({node})"], vdd / 2) for node in NODES}
    return table, edges


def _quiet_times(stop, period):
    return {"nstart": stop, "nstop": stop + period, "pstart": stop + 2 * period, "pstop": stop + 3 * period}


def _cycle_delay(inputs, outputs, expected):
    """Input edge nearest to expected and the delay to the next output edge."""
    index = int(np.argmin(np.abs(inputs - expected)))
    later = outputs[outputs > inputs[index]]
    if not len(later):
        raise measure.MeasureError(f"no output edge after the input edge at {inputs[index]:.4g} s")
    return inputs[index], later[0] - inputs[index]


def settling(inputs, outputs, first, period, lead=LEAD_CYCLES):
    """Change of a cell's delay over the last cycle before the kicks, from its input edge in cycle 0 at first."""
    return (_cycle_delay(inputs, outputs, first + (lead - 1) * period)[1]
            - _cycle_delay(inputs, outputs, first + (lead - 2) * period)[1])


def kick_run(env, folder, vlock, band, period):
    """Impulse sensitivity of the first-stage node and of the output node of a loaded cell at vlock, and the
    cell delay's sensitivity to its own vbn and vbp.

    Cycle c is the one launched by the reference's falling edge c, which the kit inverter and the preamp
    turn into a rising edge into the front cell.
    """
    vdd = env["vdd"]
    base = {"vlock": vlock, "period": _number(period), "width": KICK_WIDTH, "rise": STEP_RISE}
    base |= {f"band{k}": bit for k, bit in _bits(band, 3).items()}

    quiet_stop = (QUIET_CYCLES + 1) * period
    params = base | {"stop": _number(quiet_stop), "charge": 0.0, "step": 0.0}
    params |= {name: _number(value) for name, value in (quiet_plan(quiet_stop, period)
                                                          | _quiet_times(quiet_stop, period)).items()}
    _, quiet_cpu = spice.bench(env, "noise_kick.sp", Path(folder) / "edges", params=params)
    devices = _devices(Path(folder) / "edges", "noise_kick.sp")
    table, edges = _edges(Path(folder) / "edges", vdd)
    reference = QUIET_CYCLES - 1
    first, after = {}, SOURCE_FALL + period / 2 + reference * period
    for node in NODES:
        later = edges[node][edges[node] > after]
        if not len(later):
            raise measure.MeasureError(f"the quiet run's cycle {reference} did not reach {node}")
        first[node] = after = later[0]
    launch = first["n0"]
    cell_delay = first["n1"] - first["n0"]

    # a node's charge counts from the moment its pull-up starts to let go: the input leaving ground for
    # the first stage, the first stage leaving vdd for the output
    leaves = {"mid": measure.crossings(table["time"], table["v(n0)"], RAIL * vdd),
              "out": measure.crossings(table["time"], table["v(xa.mid)"], (1 - RAIL) * vdd, "fall")}
    windows = {}
    for node, times in leaves.items():
        times = times[(times > launch - 2 * cell_delay) & (times < first["n1"])]
        if not len(times):
            raise measure.MeasureError(f"the quiet run shows no {node} edge of cell a")
        windows[node] = (times[0] - launch - WINDOW_LEAD * cell_delay, (1 + MARGIN) * cell_delay)
    inputs = {cell: first[PAIRS[cell][0]] - reference * period for cell in KICKED}
    kicks, plan = kick_plan(inputs, windows, period)

    # each bias step rises between the last cell's edge of one cycle and the front cell's of the next
    steps = {}
    for name, cycle in (("n", STEP_CYCLES[0]), ("p", STEP_CYCLES[1])):
        gap = (first["n5"] + (cycle - 1 - reference) * period + STEP_CLEAR[0] * cell_delay,
               first["n0"] + (cycle - reference) * period - STEP_CLEAR[1] * cell_delay)
        if gap[1] - gap[0] < 2 * STEP_RISE:
            raise measure.MeasureError(f"no quiet gap for the bias step between cycles of a {cell_delay * 1e12:.1f} ps "
                                       f"cell at {1 / period / 1e9:.2f} GHz")
        steps[f"{name}start"] = (gap[0] + gap[1]) / 2 - STEP_RISE / 2
        steps[f"{name}stop"] = steps[f"{name}start"] + period
    last = STEP_CYCLES[1] + 1
    stop = first["n5"] + (last - reference) * period + cell_delay

    params = base | {"stop": _number(stop), "charge": CHARGE, "step": STEP}
    params |= {name: _number(value) for name, value in (kicks | steps).items()}
    _, kick_cpu = spice.bench(env, "noise_kick.sp", Path(folder) / "kicks", params=params)
    table, edges = _edges(Path(folder) / "kicks", vdd)

    result = {"cell_delay": cell_delay, "windows": windows, "cpu": quiet_cpu + kick_cpu, "devices": devices}
    for cell in KICKED:
        source, sink = PAIRS[cell]
        drift = settling(edges[source], edges[sink], inputs[cell], period)
        if abs(drift) > SETTLED_DRIFT:
            raise measure.MeasureError(f"cell {cell} still moves {drift * 1e15:+.1f} fs a cycle before the first kick")
    samples = {"mid": [], "out": []}
    for cell in KICKED:
        times = [time for name, _, time in plan if name == cell]
        source, sink = PAIRS[cell]
        samples[KICK_NODE[cell]].append(impulse_sensitivity(edges[source], edges[sink], times, CHARGE))
    for node, parts in samples.items():
        taus, shifts, delays = (np.concatenate(values) for values in zip(*parts))
        order = np.argsort(taus)
        taus, shifts, delays = taus[order], shifts[order], delays[order]
        result[node] = (taus, shifts) + sensitivity_integrals(taus, shifts, delays)

    shifts, gates = [], {"vbn": [], "vbp": []}
    for cell in KICKED:
        source, sink = PAIRS[cell]
        quiet = _cycle_delay(edges[source], edges[sink], inputs[cell] + (STEP_CYCLES[0] - 1) * period)
        for cycle in range(STEP_CYCLES[0], last + 1):
            moved = _cycle_delay(edges[source], edges[sink], inputs[cell] + cycle * period)
            shifts.append(moved[1] - quiet[1])
            for gate in gates:
                level = [measure.value_at(table["time"], table[f"v({gate}_line)"], start + delay / 2)
                         for start, delay in (moved, quiet)]
                gates[gate].append(level[0] - level[1])
    result["vbn"], result["vbp"], result["bias_residual"] = bias_sensitivity(shifts, gates["vbn"], gates["vbp"])
    return result


def cell_noise(env, folder, vlock, band, vbn_sense, vbp_sense):
    """Noise of each stage referred to its starving gate, and the delay noise that the bias puts on a cell."""
    params = {"vlock": vlock, "vbn_sense": vbn_sense, "vbp_sense": vbp_sense}
    params |= {f"band{k}": bit for k, bit in _bits(band, 3).items()}
    run_folder = Path(folder) / "cell"
    text, cpu = spice.bench(env, "noise_cell.sp", run_folder, params=params)
    devices = _devices(run_folder, "noise_cell.sp")
    held = _printed(text, ("i(vfirst)", "i(vsecond)"))
    if min(abs(held["i(vfirst)"]), abs(held["i(vsecond)"])) < 1e-6:
        raise measure.MeasureError("a held cell node carries no current: the stage nodes of delay_cell moved")
    stages = {}
    for name in ("first", "second"):
        table = read_noise(run_folder / f"noise_{name}.txt")
        white, flicker = device_groups(table, ("x" + name,))["x" + name]
        gain = table["onoise_spectrum"] / np.maximum(table["inoise_spectrum"], 1e-300)
        stages[name] = (table["frequency"], white, flicker, gain)
    table = read_noise(run_folder / "noise_bias.txt")
    white, flicker = device_groups(table, ("xfirst", "xsecond"))["other"]
    gain = float(table["onoise_spectrum"][0] / table["inoise_spectrum"][0])
    return {"stages": stages, "bias": (table["frequency"], white, flicker), "gain": gain, "cpu": cpu,
            "devices": devices}


def pump_noise(env, folder, vlock, icode):
    """Current density into vctrl with up and down both on, split into white and flicker parts."""
    params = {"vlock": vlock} | {f"icode{k}": bit for k, bit in _bits(icode, 4).items()}
    run_folder = Path(folder) / "pump"
    _, cpu = spice.bench(env, "noise_pump.sp", run_folder, params=params)
    devices = _devices(run_folder, "noise_pump.sp")
    table = read_noise(run_folder / "noise_pump.txt")
    white, flicker = device_groups(table, ())["other"]
    return {"frequency": table["frequency"], "white": white, "flicker": flicker, "cpu": cpu, "devices": devices}


def line_noise(env, folder, vlock, band, period):
    """The kick run and then the cell noise run that takes its bias sensitivities."""
    kicks = kick_run(env, folder, vlock, band, period)
    return kicks, cell_noise(env, folder, vlock, band, kicks["vbn"], kicks["vbp"])


def noise_runs(env, folder, vlock, band, icode, period, runs=None, rank=0):
    """The kick, cell and pump noise runs at a lock point; given runs, a model.Runs, the pump's run goes beside the
    other two, at rank among the simulations that wait."""
    if runs is None:
        kicks, cell = line_noise(env, folder, vlock, band, period)
        return {"kicks": kicks, "cell": cell, "pump": pump_noise(env, folder, vlock, icode)}
    pump = runs.simulate(pump_noise, env, folder, vlock, icode, rank=rank)
    kicks, cell = runs.simulate(line_noise, env, folder, vlock, band, period, rank=rank).result()
    return {"kicks": kicks, "cell": cell, "pump": pump.result()}


def budget(env, folder, fref, a, vlock, band, kd, c_loop, overlap, icode, measured=None):
    """Random jitter at ck360 from 10 kHz to 1 GHz, an estimate from simulated sensitivities and .noise.

    kd is the line's K_d (s/V) at vlock, c_loop the loop capacitance that a uses, overlap the time up and down
    are both on in lock, icode the pump code that gives a. measured holds the noise runs at that lock point, made
    here when it is None. A stage's white noise is taken at its held mid-rail point over the whole of its
    sensitivity, which bounds it from above. The kit's model cards set no noise parameters, so flicker comes from
    the BSIM-CMG defaults, and flicker_s gives the total with every flicker density scaled by 10, 100 and 1000 as
    well.
    """
    period = 1 / fref
    if not 0 < a < 2:
        raise measure.MeasureError(f"loop gain a = {a:.4f} is not stable")
    if kd <= 0:
        raise measure.MeasureError(f"K_d = {kd:g} s/V is not positive")
    current = a * c_loop / kd

    if measured is None:
        measured = noise_runs(env, folder, vlock, band, icode, period)
    kicks, cell, pump = measured["kicks"], measured["cell"], measured["pump"]

    frequency = grid(BOTTOM, min(TOP, fref / 2))
    white_current, flicker = {}, np.zeros_like(frequency)
    for name, gate in (("first", "vbn"), ("second", "vbp")):
        table_frequency, white, slow, gain = cell["stages"][name]
        white_current[name] = float(np.median(white))
        gate_flicker = interpolate(frequency, table_frequency, slow / gain ** 2)
        flicker = flicker + kicks[gate] ** 2 * gate_flicker
    sensitivity = {node: kicks[node][2:] for node in ("mid", "out")}
    quiet = np.zeros_like(frequency)

    # white and flicker go through the loop apart, so the flicker can be scaled afterwards
    bias_frequency, bias_white, bias_flicker = cell["bias"]
    pump_flicker = interpolate(frequency, pump["frequency"], pump["flicker"])
    white = combine(frequency, fref, a,
                    cell_density(white_current["first"], white_current["second"], quiet, sensitivity, period),
                    fold(frequency, bias_frequency, bias_white, fref),
                    pump_density(float(np.median(pump["white"])), quiet, overlap, period, current))
    slow = combine(frequency, fref, a, flicker,
                   fold(frequency, bias_frequency, bias_flicker, fref),
                   pump_density(0.0, pump_flicker, overlap, period, current))

    result = estimate(frequency, fref, white, slow)
    result["cpu_s"] = kicks["cpu"] + cell["cpu"] + pump["cpu"]
    # the line's K_d through the bias and the measured vbn and vbp sensitivities must match the fitted one,
    # or the bias and cell terms rest on wrong sensitivities
    result["kd_ratio"] = CELLS * abs(cell["gain"]) / kd
    if not 1 / KD_AGREEMENT < result["kd_ratio"] < KD_AGREEMENT:
        raise measure.MeasureError(f"K_d through the bias is {result['kd_ratio']:.2f} times the fitted one")
    result["pump_current"] = current
    result["kicks"] = kicks
    result["devices"] = kicks["devices"] + cell["devices"] + pump["devices"]
    return result


# lock point from the model's fit

def search(fit, period):
    """Band the controller's upward search keeps: the last band early at vpre against the -6 ps setting.

    A line shorter than half a period reads late with a word of zeros, which the controller takes as early.
    """
    kept = None
    for band in range(len(fit.cell_delay)):
        error = fit.line_delay(fit.vpre, band) - period
        if error > fit.skew[2] and error > -period / 2:
            break
        kept = band
    if kept is None:
        raise measure.MeasureError(f"band 0 is late at vpre for {1e-9 / period:.3f} GHz")
    return kept


def lock_point(fit, period, band, count=60):
    """vctrl where the band's line delay is one period, and K_d there (s/V)."""
    passing = np.isfinite(fit.cell_delay[band])
    if passing.sum() < 2:
        raise measure.MeasureError(f"band {band} passes a clock at fewer than two vctrl points")
    low, high = float(fit.vctrl[passing][0]), float(fit.vctrl[-1])
    if not fit.line_delay(high, band) <= period <= fit.line_delay(low, band):
        raise measure.MeasureError(f"band {band} cannot delay one period of {period * 1e12:.1f} ps")
    for _ in range(count):
        middle = (low + high) / 2
        low, high = (middle, high) if fit.line_delay(middle, band) > period else (low, middle)
    vlock = (low + high) / 2
    step = min(5e-3, vlock - float(fit.vctrl[passing][0]), float(fit.vctrl[-1]) - vlock)
    if step <= 0:
        raise measure.MeasureError(f"lock at {vlock:.3f} V sits on the end of the fitted range")
    kd = (fit.line_delay(vlock - step, band) - fit.line_delay(vlock + step, band)) / (2 * step)
    return vlock, kd


def pump_code(fit, vlock, current):
    """icode whose mean of up and down current at vlock is nearest current."""
    means = [(np.interp(vlock, fit.vctrl, up) + np.interp(vlock, fit.vctrl, dn)) / 2
             for up, dn in zip(fit.pump_up, fit.pump_dn)]
    return int(np.argmin(np.abs(np.asarray(means) - current)))


def jitter(env, folder, fit, fref, a, band=None, icode=None, measured=None):
    """Random jitter at ck360 for the corner of env, an estimate; see budget for the returned figures.

    icode is the pump code that gives a; without it, the code whose current gives a on the loop capacitor alone.
    measured holds noise runs already made at the lock point of band and icode.
    """
    period = 1 / fref
    if band is None:
        band = search(fit, period)
    vlock, kd = lock_point(fit, period, band)
    if icode is None:
        icode = pump_code(fit, vlock, a * fit.c_loop / kd)
    capacitance = fit.c_eff(icode)
    result = budget(env, folder, fref, a, vlock, band, kd, capacitance, fit.overlap, icode, measured)
    result |= {"band": band, "vlock": vlock, "kd": kd, "icode": icode}
    return result


def write_spectra(path, spectra):
    names = [name for name in spectra if name != "frequency"]
    rows = ["frequency_hz," + ",".join(f"{name}_dbc_hz" for name in names)]
    for index, frequency in enumerate(spectra["frequency"]):
        rows.append(f"{frequency:.6g}," + ",".join(f"{spectra[name][index]:.2f}" for name in names))
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibra.noise",
                                     description="random jitter at ck360, an estimate from sensitivities and .noise")
    parser.add_argument("--fref", type=float, default=2e9)
    parser.add_argument("--a", type=float, required=True, help="per-cycle loop gain")
    parser.add_argument("--fit", help="the corner's fit saved by the model")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vlock", type=float, help="without a fit: lock vctrl, V")
    parser.add_argument("--kd", type=float, help="without a fit: line K_d, s/V")
    parser.add_argument("--overlap", type=float, default=20e-12, help="without a fit: up and down overlap, s")
    parser.add_argument("--icode", type=int, default=7, help="without a fit: pump code")
    args = parser.parse_args(argv)
    env = spice.corner()
    folder = Path(env["dir"]) / "noise"
    if args.fit:
        from . import model
        result = jitter(env, folder, model.Fit.load(args.fit), args.fref, args.a, args.band)
    else:
        if args.vlock is None or args.kd is None or args.band is None:
            parser.error("give --fit, or --vlock, --kd and --band")
        result = budget(env, folder, args.fref, args.a, args.vlock, args.band, args.kd, C_LOOP * env["cscale"],
                        args.overlap, args.icode)
    write_spectra(folder / "jitter_spectra.csv", result["spectra"])
    print(f"jitter_estimate_ps = {result['total_s'] * 1e12:.4f}")
    for name in SOURCES:
        print(f"jitter_{name}_estimate_ps = {result[name + '_s'] * 1e12:.4f}")
    for scale in FLICKER_SCALES[1:]:
        print(f"jitter_flicker{scale}_estimate_ps = {result['flicker_s'][scale] * 1e12:.4f}")
    print(f"kd_ratio = {result['kd_ratio']:.4f}")
    print(f"devices = {result['devices']}")
    print(f"simulator_cpu_s = {result['cpu_s']:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    print(f"noise: random jitter estimated from kick sensitivities and .noise at the lock point; spectra in "
          f"{folder / 'jitter_spectra.csv'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
