import argparse
import math
import re
import sys
from concurrent import futures
from pathlib import Path

import numpy as np

from . import arbiter, delay_line, measure, model, spice

LAST = 32
# after the power-up the pump's up and down currents, both dumping, match within 1% from cycle 14 at tt and 30 at
# ss_hot (2 GHz), as the down reference's gate and the matching amplifier recover
HOLD_CYCLES = 32
SETTLE_COUNT = 12
SETTLE_SPREAD = 0.5e-12
TAIL_MARGIN = 2
MOST_CYCLES = 96
# the controller's first band vote: its 4-cycle preset and 4 cycles of band settling at clk4
VOTE_CYCLES = 32
DRAINED_CYCLES = VOTE_CYCLES + 2
RATE_GRID = 2000

# each window setting is held WINDOW_CYCLES; a new setting reaches late_r within RETIMED_CYCLES, one clk4
# period for the retiming edge that may just miss the arbiter's decision and two more to the sampling edge
WINDOW_CYCLES = 12
RETIMED_CYCLES = 6
DELAY = 50e-12
WORD = [f"w{k}" for k in range(1, 9)]
ARBITER_GROUPS = ("tap_buffers", "legs", "chains", "sampler", "bias")
COLUMNS = (["time", "v(xdll.ck000)", "v(xdll.ck360)", "v(vctrl)", "v(ready)", "v(clk4)"]
           + [f"v({w})" for w in WORD] + ["v(late_r)", "v(missing)", "v(ws0)", "v(ws1)", "i(vsupply)"]
           + [f"i(varbiter_{group})" for group in ARBITER_GROUPS])


def bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def preset_band(fit, fref):
    band = model.search(fit, fref)
    if band is None:
        raise measure.MeasureError(f"band 0 is late at vpre for {fref / 1e9:.3f} GHz: the search fails")
    return band


def preset_state(env, fit, icode, folder, vctrl=None):
    """Bias and pump nodes with vctrl held (at vpre unless given) and vt at vpre, from an operating point of
    those blocks alone."""
    held = fit.vpre if vctrl is None else vctrl
    params = {"vpre": float(fit.vpre), "vhold": float(held)}
    params |= {f"icode{k}": bit for k, bit in enumerate(bits(icode, 4))}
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


# error track

def edge_errors(table, vdd, period):
    """Comparison times (ck000 edges) and errors t(ck360) - t(ck000) - T of a run."""
    t = table["time"]
    ref_edges = measure.crossings(t, table["v(xdll.ck000)"], vdd / 2)
    fb_edges = measure.crossings(t, table["v(xdll.ck360)"], vdd / 2)
    return measure.error_track(ref_edges, fb_edges, period)


def settled_index(errors, count=SETTLE_COUNT, spread=SETTLE_SPREAD):
    """Index of the error that closes the first run of count errors spreading by no more than spread, or None.

    The deck's control block makes the same test once a cycle to end the run.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("errors must be a finite 1-D track")
    for end in range(count - 1, len(errors)):
        window = errors[end - count + 1:end + 1]
        if window.max() - window.min() <= spread:
            return end
    return None


def drift(errors, last=LAST):
    """Change of the error over the last cycles, as the least-squares slope of those errors times last."""
    tail = measure._tail(errors, last)
    cycles = np.arange(last)
    return float(np.polyfit(cycles, tail, 1)[0] * last)


def settling_rate(errors):
    """Per-cycle rate a of the least-squares fit e(n) = e_end + A (1 - a)^n over the whole track.

    For each ratio 1 - a on a grid the fit is linear in e_end and A; the best ratio is then refined between its
    neighbours. A track whose best ratio lies on the end of the grid shows no settling to fit.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise measure.MeasureError("errors must be a finite 1-D track")
    if len(errors) < LAST + 2:
        raise measure.MeasureError(f"{len(errors)} errors, need {LAST + 2} to fit a settling rate")
    if abs(errors[0] - np.mean(errors[-LAST:])) < 4 * SETTLE_SPREAD:
        raise measure.MeasureError(f"the track moves by {abs(errors[0] - np.mean(errors[-LAST:])) * 1e12:.2f} ps, "
                                   f"too little to fit a settling rate")
    cycles = np.arange(len(errors))

    def residual(ratios):
        ratios = np.atleast_1d(ratios)
        basis = ratios[:, None] ** cycles[None, :]
        mean_b, mean_e = basis.mean(axis=1), errors.mean()
        spread_b = basis - mean_b[:, None]
        scale = np.sum(spread_b * (errors - mean_e)[None, :], axis=1) / np.maximum(np.sum(spread_b ** 2, axis=1), 1e-300)
        fitted = mean_e + scale[:, None] * spread_b
        return np.sum((errors[None, :] - fitted) ** 2, axis=1)

    grid = np.linspace(0, 1, RATE_GRID + 1)[1:-1]
    best = int(np.argmin(residual(grid)))
    if best in (0, len(grid) - 1):
        raise measure.MeasureError(f"no settling in the track: best ratio {grid[best]:.4f} is at the end of the grid")
    low, high = grid[best - 1], grid[best + 1]
    for _ in range(60):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if residual(first)[0] < residual(second)[0]:
            high = second
        else:
            low = first
    return float(1 - (low + high) / 2)


def agreement(measured, modelled, last=LAST):
    """Shares of the initial transistor error by which the model's track misses the transistors' track.

    rate: the model's fitted settling rate against the transistors', as a share of the transistors' rate.
    final: the difference of the mean errors of the last cycles, as a share of the initial error.
    track: the largest per-cycle difference, as a share of the initial error.
    worst: the largest of the three.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.ndim != 1:
        raise measure.MeasureError(f"tracks of {measured.shape} and {modelled.shape} errors do not pair up")
    if not np.all(np.isfinite(modelled)):
        raise measure.MeasureError("the model's track holds nan or inf")
    initial = abs(measured[0]) if len(measured) else 0.0
    if not initial > 0:
        raise measure.MeasureError("no initial error to share against")
    rate_measured, rate_modelled = settling_rate(measured), settling_rate(modelled)
    parts = {
        "rate": abs(rate_modelled - rate_measured) / rate_measured,
        "final": abs(measure.mean_error(modelled, last) - measure.mean_error(measured, last)) / initial,
        "track": float(np.max(np.abs(modelled - measured))) / initial,
        "rate_measured": rate_measured,
        "rate_modelled": rate_modelled,
    }
    parts["worst"] = max(parts["rate"], parts["final"], parts["track"])
    return parts


def window_times(table, vdd):
    """Times at which the +6 ps and then the -6 ps window setting start, from the ws0 and ws1 levels."""
    t = table["time"]
    plus = measure.crossings(t, table["v(ws0)"], vdd / 2)
    minus = measure.crossings(t, table["v(ws1)"], vdd / 2)
    if len(plus) != 1 or len(minus) != 1 or not plus[0] < minus[0]:
        raise measure.MeasureError(f"window settings rise {len(plus)} and {len(minus)} times, expected once each, "
                                   f"+6 ps first")
    return float(plus[0]), float(minus[0])


def lock_figures(table, vdd, period, release):
    """Error track after release, and the figures of the last LAST comparisons and of the window pair."""
    t = table["time"]
    level = vdd / 2
    times, errors = edge_errors(table, vdd, period)
    running = times > release + period / 2
    times, errors = times[running], errors[running]
    if len(errors) < LAST + 2:
        raise measure.MeasureError(f"{len(errors)} comparisons after release, need {LAST + 2}")
    plus, minus = window_times(table, vdd)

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
    arbiter_power = {group: -measure.average(t, table[f"i(varbiter_{group})"], start, start + LAST * period) * vdd
                     for group in ARBITER_GROUPS}
    return times, errors, {
        "locked": measure.is_locked(errors, word, LAST) and all(w == word for w in words) and not missing,
        "word": word,
        "word_changes": sum(w != word for w in words),
        "inside": not any(late_plus) and all(late_minus),
        "missing": missing,
        "power": current * vdd + sum(arbiter_power.values()),
        "arbiter_power": arbiter_power,
    }


def settled_run(errors):
    """Index of the settling point, and whether LAST comparisons follow it."""
    found = settled_index(errors)
    return found, found is not None and len(errors) - 1 - found >= LAST


def hold_error(times, errors, release, period):
    """Error of the last comparison of the preset hold, the line at vpre."""
    held = times < release - period / 2
    if held.sum() < 2:
        raise measure.MeasureError(f"{held.sum()} comparisons in the preset hold")
    return float(errors[held][-1])


def vote_error(times, errors, vote):
    """Error of the comparison at the first ck000 edge after the band vote's time."""
    later = np.nonzero(times >= vote)[0]
    if not len(later):
        raise measure.MeasureError(f"no comparison after the band vote at {vote * 1e9:.2f} ns")
    first = later[0]
    return float(errors[first]), float(times[first])


# cost of a cycle

def cpu_marks(log):
    """CPU seconds of a run at each of its deck's marks, {mark: seconds}.

    A mark is "cpu_mark NAME RUN WAIT SLICES", the three counts from the process's schedstat with its run time in
    ns first. ngspice's progress lines end in a carriage return, so a mark may follow one on the same line.
    """
    marks = {}
    for line in re.split(r"[\r\n]+", log):
        found = re.search(r"cpu_mark (.*)", line)
        if not found:
            continue
        words = found.group(1).split()
        if len(words) != 4 or not all(word.isdigit() for word in words[1:]):
            raise measure.MeasureError(f"cpu mark {found.group(1).strip()!r} is not a name and three schedstat counts")
        if words[0] in marks:
            raise measure.MeasureError(f"cpu mark {words[0]} appears twice")
        marks[words[0]] = int(words[1]) / 1e9
    return marks


def settled_time(log):
    """Time at which the deck found the error settled, or None when it never did."""
    found = re.findall(r"(?m)^settled_time = (\S+)\s*$", log)
    if len(found) > 1:
        raise measure.MeasureError(f"the deck settled {len(found)} times")
    return measure._scalar(found[0], "settled_time") if found else None


def cycle_costs(marks, release, settled, end, period):
    """CPU seconds a reference cycle in the hold (start to release), the pull-in (release to the settling point,
    or to the end of a run that never settled) and the tail (settling point to the end)."""
    names = ["start", "release", "end"] + (["settled"] if settled is not None else [])
    missing = [name for name in names if name not in marks]
    if missing:
        raise measure.MeasureError(f"no cpu mark at {', '.join(missing)}")
    pulled = end if settled is None else settled
    if not 0 < release < pulled <= end:
        raise measure.MeasureError(f"release {release:g}, settling {pulled:g} and end {end:g} are out of order")
    reached = marks.get("settled", marks["end"])
    if not marks["start"] <= marks["release"] <= reached <= marks["end"]:
        raise measure.MeasureError(f"cpu marks {marks} do not grow with time")
    costs = {"hold": (marks["release"] - marks["start"]) / (release / period),
             "pull_in": (reached - marks["release"]) / ((pulled - release) / period)}
    if settled is not None and end > settled:
        costs["tail"] = (marks["end"] - marks["settled"]) / ((end - settled) / period)
    return costs


# runs

def arbiter_reset(frequency):
    """Arbiter pins at the controller's reset state: normal mode, kcode from the reference, step and offset codes
    at mid trim."""
    params = {f"mode{k}": bit for k, bit in enumerate(bits(arbiter.NORMAL, 2))}
    params |= {f"kcode{k}": bit for k, bit in enumerate(bits(arbiter.kcode(frequency), 2))}
    params |= {f"step{k}": bit for k, bit in enumerate(bits(arbiter.STEP_RESET, arbiter.STEP_BITS))}
    params |= {f"offset{k}": bit for k, bit in enumerate(bits(arbiter.OFFSET_RESET, arbiter.OFFSET_BITS))}
    return params


def deck_options(fit, period, band, icode, release, cap, vctrl, state):
    params = {"period": period, "release": release, "cap": cap, "settle_count": SETTLE_COUNT,
              "settle_spread": SETTLE_SPREAD, "tail_count": LAST + TAIL_MARGIN, "pair": WINDOW_CYCLES}
    params |= {f"band{k}": bit for k, bit in enumerate(bits(band, 3))}
    params |= {f"icode{k}": bit for k, bit in enumerate(bits(icode, 4))}
    params |= arbiter_reset(1 / period)
    initial = [f".ic v(vctrl)={vctrl:.4f} v(xdll.vt)={fit.vpre:.4f}"]
    initial += [f".ic v(xdll.{node})={value:.6g}" for node, value in sorted(state.items())]
    source = f"vsrc src 0 {delay_line.clock(period, cap, DELAY)}"
    return {"parents": ("delay_line", "dll"), "params": params, "extra": [source] + initial}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibra.loop")
    parser.add_argument("--fref", type=float, default=2e9)
    args = parser.parse_args(argv)
    env = spice.corner()
    folder = Path(env["dir"])
    period = 1 / args.fref
    vdd = env["vdd"]

    fit, fit_cpu = model.fit_corner(env, folder / "fit")
    fit.save(folder / "fit.json")
    band = preset_band(fit, args.fref)
    icode = model.read_trim()[band]
    state, state_cpu = preset_state(env, fit, icode, folder / "state")
    drained_state, cpu = preset_state(env, fit, icode, folder / "drained_state", vctrl=0.0)
    state_cpu += cpu

    # main run: held at the preset until the pump's matching loop has settled, then closed until the error has
    # settled and LAST more cycles, at most MOST_CYCLES after release
    release = DELAY + HOLD_CYCLES * period
    cap = release + MOST_CYCLES * period
    main_options = deck_options(fit, period, band, icode, release, cap, fit.vpre, state)
    run_folder = folder / "loop"
    devices = spice.device_count(spice.prepare(env, "loop.sp", run_folder, **main_options))

    # drained run: vctrl at 0 V, ready low, to the first band vote after the controller's preset
    stop = DELAY + DRAINED_CYCLES * period
    drained_options = deck_options(fit, period, band, icode, stop + period, stop, 0.0, drained_state)

    # the two runs share only the fits, so they go side by side, each in its own folder on one thread
    with futures.ThreadPoolExecutor(2) as pool:
        main_run = pool.submit(spice.bench, env, "loop.sp", run_folder, **main_options)
        drained_run = pool.submit(spice.bench, env, "loop.sp", folder / "drained", **drained_options)
    loop_log, loop_cpu = main_run.result()
    _, drained_cpu = drained_run.result()
    preset_cpu = fit_cpu + state_cpu + drained_cpu

    table = measure.read_table(run_folder / "loop.txt", COLUMNS)
    all_times, all_errors = edge_errors(table, vdd, period)
    vpre_error = hold_error(all_times, all_errors, release, period)
    times, errors, held = lock_figures(table, vdd, period, release)
    settle, settled = settled_run(errors)
    marks = cpu_marks(loop_log)
    costs = cycle_costs(marks, release, settled_time(loop_log), float(table["time"][-1]), period)

    drained = measure.read_table(folder / "drained" / "loop.txt", COLUMNS)
    drained_times, drained_errors = edge_errors(drained, vdd, period)
    vote, vote_time = vote_error(drained_times, drained_errors, DELAY + VOTE_CYCLES * period)
    vote_vctrl = measure.value_at(drained["time"], drained["v(vctrl)"], vote_time)

    word = held["word"]
    print(f"locked = {int(held['locked'] and settled)}")
    print(f"settled = {int(settled)}")
    track = np.full(len(errors), math.nan)
    if settled:
        print(f"static_error_ps = {measure.static_error(errors, LAST) * 1e12:.3f}")
        print(f"drift_ps = {drift(errors) * 1e12:.3f}")
        print(f"mean_error_ps = {measure.mean_error(errors, LAST) * 1e12:.3f}")
        print(f"ripple_ps = {np.ptp(errors[-LAST:]) * 1e12:.3f}")
        print(f"power_mw = {held['power'] * 1e3:.4f}")
        print(f"arbiter_power_mw = {sum(held['arbiter_power'].values()) * 1e3:.4f}")
        for group, power in held["arbiter_power"].items():
            print(f"arbiter_{group}_mw = {power * 1e3:.4f}")
        try:
            track = model.track(fit, args.fref, band, icode, errors[:1], len(errors))
            parts = agreement(errors, track)
        except (measure.MeasureError, model.ModelError) as error:
            print(f"loop: no agreement figure: {error}", file=sys.stderr)
        else:
            print(f"agreement_pct = {parts['worst'] * 100:.2f}")
            print(f"rate_agreement_pct = {parts['rate'] * 100:.2f}")
            print(f"final_agreement_pct = {parts['final'] * 100:.2f}")
            print(f"track_agreement_pct = {parts['track'] * 100:.2f}")
            print(f"settling_rate = {parts['rate_measured']:.4f}")
            print(f"model_settling_rate = {parts['rate_modelled']:.4f}")
            print(f"settling_bandwidth_mhz = {model.bandwidth(parts['rate_measured'], args.fref) / 1e6:.2f}")
    else:
        where = "never settled" if settle is None else f"settled at comparison {settle + 1}"
        print(f"loop: {where}, under {LAST} comparisons before the cap of {MOST_CYCLES} cycles after release; "
              f"static error, drift, agreement and power not given", file=sys.stderr)
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"preset_error_ps = {abs(vote - vpre_error) * 1e12:.3f}")
    print(f"preset_vctrl_v = {vote_vctrl:.4f}")
    print(f"vpre_v = {fit.vpre:.4f}")
    print(f"word_code = {int(word, 2)}")
    print(f"word_changes = {held['word_changes']}")
    print(f"window_inside = {int(held['inside'])}")
    print(f"missing = {int(held['missing'])}")
    print(f"band = {band}")
    print(f"icode = {icode}")
    print(f"hold_cycles = {HOLD_CYCLES}")
    print(f"settle_cycles = {-1 if settle is None else settle + 1}")
    print(f"cycles = {round((table['time'][-1] - DELAY) / period)}")
    print(f"drained_cycles = {DRAINED_CYCLES}")
    print(f"lock_vctrl_v = {table['v(vctrl)'][-1]:.4f}")
    print(f"loop_cpu_s = {loop_cpu:.1f}")
    print(f"drained_cpu_s = {drained_cpu:.1f}")
    print(f"preset_cpu_s = {preset_cpu:.1f}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    for phase, seconds in costs.items():
        print(f"{phase}_cycle_cpu_s = {seconds:.2f}")
    print(f"devices = {devices}")
    np.savetxt(folder / "errors.txt", np.column_stack([times, errors, track]), header="t_ref_s error_s model_error_s")
    print(f"loop: {args.fref / 1e9:.3f} GHz, band {band}, icode {icode}, word {word}, line at vpre "
          f"{(vpre_error + period) * 1e12:.2f} ps, at the band vote from 0 V {(vote + period) * 1e12:.2f} ps, "
          f"errors in {folder / 'errors.txt'}", file=sys.stderr)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, model.ModelError) as error:
        print(f"loop: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
