import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import delay_line, measure, model, spice

LAST = 32
PRESET_CYCLES = 6
SETTLED = 0.5e-12
MARGIN_CYCLES = 8
MOST_CYCLES = 110
DISTURBED = 8
GUARD = 0.03

# each window setting is held WINDOW_CYCLES; a new setting reaches late_r within RETIMED_CYCLES, one clk4
# period for the retiming edge that may just miss the arbiter's decision and two more to the sampling edge
WINDOW_CYCLES = 12
RETIMED_CYCLES = 6
DELAY = 50e-12
WORD = [f"w{k}" for k in range(1, 9)]
COLUMNS = (["time", "v(xdll.ck000)", "v(xdll.ck360)", "v(vctrl)", "v(ready)", "v(clk4)"]
           + [f"v({w})" for w in WORD] + ["v(late_r)", "v(missing)", "i(vsupply)"])


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def plan(fit, fref, band, icode):
    """Cycles to run: the model's settling from release to within SETTLED of its final error, then LAST more and a
    margin, at most MOST_CYCLES."""
    loop = model.Loop(fit, fref)
    errors = []
    for cycle in range(MOST_CYCLES):
        loop.cycle(cycle >= PRESET_CYCLES, band, icode, 0)
        if cycle >= PRESET_CYCLES:
            errors.append(loop.error)
    errors = np.array(errors)
    outside = np.nonzero(np.abs(errors - errors[-1]) > SETTLED)[0]
    settle = int(outside[-1]) + 1 if len(outside) else 0
    return min(PRESET_CYCLES + settle + LAST + MARGIN_CYCLES, MOST_CYCLES), settle


def agreement(fit, fref, band, icode, errors):
    """Largest per-cycle difference between the transistors and the model, as a share of the starting error.

    The model starts from the largest error of the first DISTURBED comparisons, where the power-up has passed.
    """
    first = int(np.argmax(np.abs(errors[:DISTURBED])))
    track = model.track(fit, fref, band, icode, errors[first:first + 1], len(errors) - first)
    return float(np.max(np.abs(errors[first:] - track)) / abs(errors[first])), first, track


def preset_band(fit, fref):
    """Band the search keeps, or the one below it when the model clears the band test by less than GUARD.

    The model's line is one loaded cell times eight, and the whole line on transistors started 2 to 3% longer at
    vpre (tt and ff_cold at 2 GHz), so a band that only just passes in the model can start the transistor line
    above the period, where the detector would first shorten it.
    """
    band = model.search(fit, fref)
    if band is None:
        raise measure.MeasureError(f"band 0 is late at vpre for {fref / 1e9:.3f} GHz: the search fails")
    clearance = 1 / fref + fit.skew[2] - fit.line_delay(fit.vpre, band)
    if clearance < GUARD / fref and band > 0:
        band -= 1
    return band


def preset_state(env, fit, icode, folder):
    """Bias and pump nodes at vpre, from an operating point of those blocks alone."""
    params = {"vpre": float(fit.vpre)} | {f"icode{k}": bit for k, bit in enumerate(bits(icode, 4))}
    text, cpu = spice.bench(env, "loop_state.sp", folder, params=params)
    state = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
            if words[0] in ("vbp", "vbn", "pump_p", "pump_n") or words[0].startswith(("xbias.", "xcp.")):
                state[words[0]] = float(words[2])
    if "vbp" not in state or not any(name.startswith("xcp.") for name in state):
        raise spice.SimulationError(f"{folder}/loop_state.sp gave no bias or pump voltages")
    return state, cpu


def lock_figures(table, vdd, period, release, plus, minus):
    """Error track after release, and the figures of the last LAST comparisons and of the window pair."""
    t = table["time"]
    level = vdd / 2
    ref_edges = measure.crossings(t, table["v(xdll.ck000)"], level)
    fb_edges = measure.crossings(t, table["v(xdll.ck360)"], level)
    times, errors = measure.error_track(ref_edges, fb_edges, period)
    running = times > release + period / 2
    times, errors = times[running], errors[running]
    if len(errors) < LAST + 2:
        raise measure.MeasureError(f"{len(errors)} comparisons after release, need {LAST + 2}")

    clocks = measure.crossings(t, table["v(clk4)"], level)
    clocks = clocks[clocks > times[-LAST]]
    words = [measure.decode_word([measure.value_at(t, table[f"v({w})"], edge) for w in WORD], vdd) for edge in clocks]
    if len(words) < 2:
        raise measure.MeasureError("clk4 has too few edges in the last cycles")
    settled = RETIMED_CYCLES * period
    late_plus = [measure.value_at(t, table["v(late_r)"], edge) > level for edge in clocks if plus + settled < edge < minus]
    late_minus = [measure.value_at(t, table["v(late_r)"], edge) > level for edge in clocks if edge > minus + settled]
    if not late_plus or not late_minus:
        raise measure.MeasureError("no retimed arbiter result at one of the window settings")
    word = words[-1]
    missing = bool(np.any(table["v(missing)"][t > release] > level))

    # LAST whole cycles, a whole number of clk4 periods, so the divider's current averages out
    start = times[-LAST]
    current = -measure.average(t, table["i(vsupply)"], start, start + LAST * period)
    return times, errors, {
        "locked": measure.is_locked(errors, word, LAST) and all(w == word for w in words) and not missing,
        "word": word,
        "word_changes": sum(w != word for w in words),
        "inside": not any(late_plus) and all(late_minus),
        "missing": missing,
        "power": current * vdd,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibra.loop")
    parser.add_argument("--fref", type=float, default=2e9)
    args = parser.parse_args(argv)
    env = spice.corner()
    folder = Path(env["dir"])
    period = 1 / args.fref

    fit, fit_cpu = model.fit_corner(env, folder / "fit")
    fit.save(folder / "fit.json")
    band = preset_band(fit, args.fref)
    icode = model.read_trim()[band]
    cycles, settle = plan(fit, args.fref, band, icode)
    state, state_cpu = preset_state(env, fit, icode, folder / "state")

    release = DELAY + PRESET_CYCLES * period
    stop = DELAY + cycles * period
    plus = stop - 2 * WINDOW_CYCLES * period
    minus = stop - WINDOW_CYCLES * period
    params = {"stop": stop, "release": release, "plus": plus, "minus": minus}
    params |= {f"band{k}": bit for k, bit in enumerate(bits(band, 3))}
    params |= {f"icode{k}": bit for k, bit in enumerate(bits(icode, 4))}
    initial = [f".ic v(vctrl)={fit.vpre:.4f} v(xdll.vt)={fit.vpre:.4f}"]
    initial += [f".ic v(xdll.{node})={value:.6g}" for node, value in sorted(state.items())]
    source = f"vsrc src 0 {delay_line.clock(period, stop, DELAY)}"
    run_folder = folder / "loop"
    options = {"parents": ("delay_line", "dll"), "params": params, "extra": [source] + initial}
    devices = spice.device_count(spice.prepare(env, "loop.sp", run_folder, **options))
    text, cpu = spice.bench(env, "loop.sp", run_folder, **options)

    table = measure.read_table(run_folder / "loop.txt", COLUMNS)
    vdd = env["vdd"]
    times, errors, held = lock_figures(table, vdd, period, release, plus, minus)
    word = held["word"]

    share, first, track = agreement(fit, args.fref, band, icode, errors)

    print(f"locked = {int(held['locked'])}")
    print(f"static_error_ps = {measure.static_error(errors, LAST) * 1e12:.3f}")
    print(f"mean_error_ps = {measure.mean_error(errors, LAST) * 1e12:.3f}")
    print(f"ripple_ps = {np.ptp(errors[-LAST:]) * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"agreement_pct = {share * 100:.2f}")
    print(f"agreement_start_cycle = {first}")
    print(f"power_mw = {held['power'] * 1e3:.4f}")
    print(f"word_code = {int(word, 2)}")
    print(f"word_changes = {held['word_changes']}")
    print(f"window_inside = {int(held['inside'])}")
    print(f"missing = {int(held['missing'])}")
    print(f"band = {band}")
    print(f"icode = {icode}")
    print(f"cycles = {cycles}")
    print(f"model_settle_cycles = {settle}")
    print(f"lock_vctrl_v = {table['v(vctrl)'][-1]:.4f}")
    print(f"loop_cpu_s = {cpu:.1f}")
    print(f"preset_cpu_s = {fit_cpu + state_cpu:.1f}")
    print(f"devices = {devices}")
    modelled = np.concatenate([np.full(first, math.nan), track])
    np.savetxt(folder / "errors.txt", np.column_stack([times, errors, modelled]), header="t_ref_s error_s model_error_s")
    print(f"loop: {args.fref / 1e9:.3f} GHz, band {band}, icode {icode}, word {word}, "
          f"errors in {folder / 'errors.txt'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
