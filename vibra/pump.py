import contextlib
import csv
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

PERIOD = 500e-12
FIRST = 0.85e-9
VBOT = 0.30
CODES = (0, 7, 15)
SPREAD_CODES = (0, 15)
UNITS = 5
SEEDS = range(1, 21)
SETTLE = 2
COUNTED = 2
SEED_COUNTED = 1
COLUMNS = ["time", "i(vctrl)", "v(up)", "v(dn)", "v(ready)", "v(lb000)"]


def bits(code):
    return {f"icode{k}": (code >> k) & 1 for k in range(4)}


def window(vtop):
    """Test voltages from the lowest working vctrl up to the preset voltage."""
    if not VBOT < vtop < 1:
        raise measure.MeasureError(f"preset voltage {vtop:g} V is not above the window bottom {VBOT} V")
    return [VBOT, 0.35, 0.40, 0.45, round(vtop, 4)] if vtop > 0.47 else [VBOT, 0.35, 0.40, round(vtop, 4)]


def cycle_charges(t, current, edges, period=PERIOD):
    """Net charge into vctrl in one reference cycle around each edge, from half a period before to half after."""
    t, current = measure._curve(t, current)
    edges = measure._vector(edges, "edges")
    charges = []
    for edge in edges:
        start, stop = edge - period / 2, edge + period / 2
        if start < t[0] or stop > t[-1]:
            continue
        inside = (t > start) & (t < stop)
        times = np.concatenate(([start], t[inside], [stop]))
        values = np.interp(times, t, current)
        charges.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))))
    return np.array(charges)


def offset(charge, current):
    """Static error the loop settles at for a net charge per cycle at zero skew.

    Feedback late by e adds I*e of up charge, so the loop rests where e = -charge/current.
    """
    charge = measure._scalar(charge, "charge")
    current = measure._scalar(current, "current")
    if current <= 0:
        raise measure.MeasureError(f"pump current must be positive, got {current:g}")
    return -charge / current


def pulses(t, up, dn, level, after):
    """Overlap and widths of each up/dn pair after time after, paired by their rising edges."""
    up_rise = measure.crossings(t, up, level)
    up_fall = measure.crossings(t, up, level, "fall")
    dn_rise = measure.crossings(t, dn, level)
    dn_fall = measure.crossings(t, dn, level, "fall")
    rows = []
    for rise in up_rise[up_rise > after]:
        partner = dn_rise[np.abs(dn_rise - rise) < PERIOD / 4]
        up_end = up_fall[up_fall > rise]
        if not len(partner) or not len(up_end):
            raise measure.MeasureError(f"up pulse at {rise * 1e12:.1f} ps has no dn pulse beside it: a dead zone")
        dn_end = dn_fall[dn_fall > partner[0]]
        if not len(dn_end):
            raise measure.MeasureError(f"dn pulse at {partner[0] * 1e12:.1f} ps never ends")
        overlap = min(up_end[0], dn_end[0]) - max(rise, partner[0])
        rows.append((overlap, up_end[0] - rise, dn_end[0] - partner[0]))
    if not rows:
        raise measure.MeasureError(f"no up pulse after {after * 1e12:.0f} ps")
    return np.array(rows)


def hidden(t, up, dn, level, ready, first):
    """No up or dn pulse before the first comparison: none while ready is low, none on the edge that sets it."""
    for name, wave in (("up", up), ("dn", dn)):
        rises = measure.crossings(t, wave, level)
        early = rises[rises < first]
        if len(early):
            when = "while ready is low" if early[0] < ready else "on the edge that sets ready"
            raise measure.MeasureError(f"{name} pulse at {early[0] * 1e12:.1f} ps, {when}")


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = measure._vector(values, "values")
    if not len(values):
        raise measure.MeasureError("no values to pick from")
    return float(values[np.argmax(np.abs(values))])


def dc_currents(down, off):
    """vctrl, I_dn and leakage from the held-switch sweeps of dn alone and of both dumping."""
    if down["v-sweep"][0] > down["v-sweep"][-1]:
        down = {name: values[::-1] for name, values in down.items()}
    vctrl = down["v-sweep"]
    if vctrl[0] > VBOT:
        raise measure.MeasureError(f"held-switch sweeps start at {vctrl[0]:g} V, above the window bottom")
    if len(off["v-sweep"]) != len(vctrl) or np.any(np.abs(off["v-sweep"] - vctrl) > 1e-9):
        raise measure.MeasureError("held-switch sweeps do not share their vctrl points")
    current_down = -down["i(vctrl)"]
    if np.any(current_down <= 0):
        raise measure.MeasureError("dn does not sink current from vctrl over the whole sweep")
    return vctrl, current_down, off["i(vctrl)"]


def both_on(text):
    """(vctrl, I_up - I_dn) pairs from the log lines 'both <vctrl> <net>' of the held-switch deck."""
    points = []
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["both"]:
            continue
        if len(words) != 3:
            raise measure.MeasureError(f"unreadable line {line.strip()!r}")
        try:
            points.append((float(words[1]), float(words[2])))
        except ValueError:
            raise measure.MeasureError(f"unreadable line {line.strip()!r}") from None
    if len(points) < 2:
        raise measure.MeasureError(f"{len(points)} both-on points in the log, need at least 2")
    points = np.array(points)
    if np.any(np.diff(points[:, 0]) <= 0) or not np.all(np.isfinite(points)):
        raise measure.MeasureError("both-on points are not in rising vctrl order")
    return points[:, 0], points[:, 1]


def held(env, folder, code, seed=None):
    """Preset voltage, the dn, net and leakage currents of one code, with the switches held."""
    params = bits(code) | {"mismatch": 1 if seed is not None else 0, "start": 0.40, "low": 0.28, "step": 1e-12}
    try:
        text, cpu = spice.bench(env, "pump_current.sp", folder, params=params, seed=seed,
                                extra=[".options rshunt=1e9"])
    except spice.SimulationError as error:
        # ngspice now and then meets a singular pivot in the bias reference while it steps to a solution,
        # and recovers; the log is refused all the same, so the run is repeated once on another path
        if "singular matrix" not in str(error):
            raise
        params |= {"start": 0.42, "step": 0.9e-12}
        text, cpu = spice.bench(env, "pump_current.sp", folder, params=params, seed=seed,
                                extra=[".options rshunt=3e9"])
    tables = [measure.read_table(Path(folder) / f"pump_{name}.txt", ["v-sweep", "i(vctrl)"])
              for name in ("down", "off")]
    vtop = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "v(vt)" and words[1] == "=":
            vtop = float(words[2])
    if vtop is None:
        raise measure.MeasureError(f"{folder}: no v(vt) in the log")
    vctrl, down, leak = dc_currents(*tables)
    points, net = both_on(text)
    return Held(vtop, vctrl, down, leak, points, net), cpu


class Held:
    def __init__(self, vtop, vctrl, down, leak, points, net):
        self.vtop, self.vctrl, self.down, self.leak, self.points, self.net = vtop, vctrl, down, leak, points, net

    def current(self, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.down))

    def spread(self, vctrl):
        """(I_up - I_dn)/I_dn with both switched to vctrl."""
        return float(np.interp(vctrl, self.points, self.net)) / self.current(vctrl)


def zero_skew(env, folder, code, vctrl, counted, seed=None):
    """Charges per cycle, overlaps and widths at zero skew with vctrl held."""
    stop = FIRST + (SETTLE + counted - 1) * PERIOD + 0.6 * PERIOD
    params = bits(code) | {"vc": float(vctrl), "stop": float(stop), "mismatch": 1 if seed is not None else 0}
    _, cpu = spice.bench(env, "pump.sp", folder, params=params, seed=seed)
    table = measure.read_table(Path(folder) / "pump.txt", COLUMNS)
    t = table["time"]
    level = env["vdd"] / 2
    ready = measure.crossings(t, table["v(ready)"], level)
    if not len(ready):
        raise measure.MeasureError(f"{folder}: ready never rises")
    edges = measure.crossings(t, table["v(lb000)"], level)
    compared = edges[edges > ready[0]]
    if len(compared) < SETTLE + counted:
        raise measure.MeasureError(f"{folder}: {len(compared)} comparisons after ready, need {SETTLE + counted}")
    charges = cycle_charges(t, table["i(vctrl)"], compared[SETTLE:SETTLE + counted])
    if len(charges) < counted:
        raise measure.MeasureError(f"{folder}: the run ends before the last counted cycle")
    shape = pulses(t, table["v(up)"], table["v(dn)"], level, compared[SETTLE] - PERIOD / 4)
    hidden(t, table["v(up)"], table["v(dn)"], level, ready[0], compared[0])
    return float(np.mean(charges)), shape, cpu


def main():
    env = spice.corner()
    folder = Path(env["dir"])
    cpu = 0.0

    held_codes = {}
    for code in CODES:
        held_codes[code], seconds = held(env, folder / f"held_code{code}", code)
        cpu += seconds
    with contextlib.chdir(folder / "held_code0"):
        spice.device_count("pump_current.sp")
    vtop = held_codes[0].vtop
    points = window(vtop)
    middle = round((VBOT + vtop) / 2, 4)
    write_currents(folder / "currents.csv", held_codes)

    offsets, overlaps, skews = [], [], []
    for code in CODES:
        for vctrl in (points if code == 7 else (points[0], points[-1])):
            where = folder / f"code{code}_{vctrl:.3f}"
            charge, shape, seconds = zero_skew(env, where, code, vctrl, COUNTED)
            cpu += seconds
            with contextlib.chdir(where):
                devices = spice.device_count("pump.sp")
            current = held_codes[code].current(vctrl)
            value = offset(charge, current)
            offsets.append(value)
            overlaps += list(shape[:, 0])
            skews += list(shape[:, 1] - shape[:, 2])
            print(f"code {code:2d} vctrl {vctrl:.3f} V: I_cp {current * 1e6:.1f} uA, "
                  f"charge {charge * 1e15:+.3f} fC a cycle, offset {value * 1e12:+.2f} ps, "
                  f"overlap {np.mean(shape[:, 0]) * 1e12:.1f} ps", file=sys.stderr)

    mismatch_offsets, spreads = [], {code: [] for code in SPREAD_CODES}
    for seed in SEEDS:
        for code in SPREAD_CODES:
            result, seconds = held(env, folder / f"seed{seed}" / f"held_code{code}", code, seed)
            cpu += seconds
            spreads[code].append(result.spread(middle))
        charge, _, seconds = zero_skew(env, folder / f"seed{seed}" / "zero_skew", 7, middle, SEED_COUNTED, seed)
        cpu += seconds
        mismatch_offsets.append(offset(charge, held_codes[7].current(middle)))

    nominal = held_codes[7]
    inside = (nominal.vctrl >= VBOT - 1e-9) & (nominal.vctrl <= vtop + 1e-9)
    leak = np.abs(nominal.leak[inside])
    sigma = {code: 100 * float(np.std(spreads[code], ddof=1)) for code in SPREAD_CODES}

    print(f"devices = {devices}")
    print(f"vtop_v = {vtop:.4f}")
    print(f"offset_ps = {abs(worst(offsets)) * 1e12:.3f}")
    print(f"offset_signed_ps = {worst(offsets) * 1e12:.3f}")
    print(f"mismatch_offset_ps = {abs(worst(mismatch_offsets)) * 1e12:.3f}")
    print(f"mismatch_offset_sigma_ps = {float(np.std(mismatch_offsets, ddof=1)) * 1e12:.3f}")
    print(f"overlap_ps = {min(overlaps) * 1e12:.2f}")
    print(f"overlap_ps = {max(overlaps) * 1e12:.2f}")
    print(f"width_skew_ps = {abs(worst(skews)) * 1e12:.3f}")
    for code in SPREAD_CODES:
        print(f"sigma_code{code}_pct = {sigma[code]:.3f}")
    print(f"sigma_pct = {max(sigma.values()):.3f}")
    print(f"unit_ua = {nominal.current(middle) / (UNITS + 7) * 1e6:.3f}")
    for code in CODES:
        print(f"total_code{code}_ua = {held_codes[code].current(middle) * 1e6:.2f}")
    print(f"leak_na = {float(leak.max()) * 1e9:.3f}")
    print(f"leak_share = {float(np.max(leak / nominal.down[inside])):.2e}")
    print(f"simulator_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


def write_currents(path, held_codes):
    """I_dn of every code over the sweep, and I_up where both-on points were taken."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl_v"] + [f"{side}{code}_ua" for code in held_codes for side in ("up", "dn")])
        for value in held_codes[0].points:
            row = [f"{value:.3f}"]
            for code in held_codes:
                down = held_codes[code].current(value)
                row += [f"{down * (1 + held_codes[code].spread(value)) * 1e6:.3f}", f"{down * 1e6:.3f}"]
            writer.writerow(row)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError) as error:
        print(f"pump: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
