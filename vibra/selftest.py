import argparse
import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

EDGE = 15e-12
LEAD = 100e-12
GUARD = 6e-12
SPARE = 0.05
FREQUENCIES = (1.8e9, 2.2e9)
DUTIES = (0.47, 0.53)
TAPS = ["ck045", "ck090", "ck135", "ck180", "ck225", "ck270", "ck315", "ck360"]
COLUMNS = ["v(ck000)"] + [f"v(xline.{tap})" for tap in TAPS[:-1]] + ["v(ck360)", "v(sclk)"]
WORD = [f"v(w{k})" for k in range(1, 9)]

TUNE_PERIOD = 320e-12
TUNE_FLUSH = 2
TUNE_STEP = 0.05
TUNE_POINTS = 7
BAND_SWITCH = 40e-12

CASE_CYCLES = 7
CASE_FLUSH = 1
LOCK_TOLERANCE = 3e-12
LOCK_STEPS = 3
LOCK_WINDOW = 5e-12

APERTURE_PERIOD = 320e-12
APERTURE_UNITS = 10
COARSE_STEP = 4e-12
APERTURE_TRIES = 3
FINE_STEP = 0.8e-12
FLIP_SPREAD = 1.5e-12


# stimulus

def points(times, values):
    return " ".join(f"{time:.6g} {value}" for time, value in zip(times, values))


def reference(cycles, start=LEAD, edge=EDGE):
    """Source points for the kit's inverter from (period, duty) per cycle, and the times the reference rises.

    The inverter turns the source over, so the source falls where the reference should rise.
    """
    times, values, rising = [0.0], ["{vdd}"], []
    moment = start
    for period, duty in cycles:
        rising.append(moment + edge / 2)
        high = moment + duty * period
        times += [moment, moment + edge, high, high + edge]
        values += ["{vdd}", "0", "0", "{vdd}"]
        moment += period
    return "pwl(" + points(times, values) + ")", np.array(rising), moment


def band_bits(bands, starts, edge=20e-12):
    """Sources vb0..vb2 holding bands[k] from starts[k] on."""
    sources = []
    for bit in range(3):
        levels = [f"{{{(band >> bit) & 1}*vdd}}" for band in bands]
        times, values = [0.0], [levels[0]]
        for k in range(1, len(bands)):
            times += [starts[k], starts[k] + edge]
            values += [levels[k - 1], levels[k]]
        sources.append(f"vb{bit} b{bit} 0 pwl(" + points(times, values) + ")")
    return sources


def bits(band):
    return {f"band{k}": (band >> k) & 1 for k in range(3)}


# tuning

def cell_delays(launches, starts, ends, period):
    """Delay of the first rising edge through the cell after each launch, nan where none passes in the cycle."""
    starts, ends = np.asarray(starts), np.asarray(ends)
    delays = np.full(len(launches), math.nan)
    for index, launch in enumerate(launches):
        entering = starts[(starts > launch) & (starts < launch + period)]
        if not len(entering):
            continue
        leaving = ends[(ends > entering[0]) & (ends < launch + period)]
        if len(leaving):
            delays[index] = leaving[0] - entering[0]
    return delays


def search_band(line_delays, period, guard=GUARD):
    """Band that the upward search keeps: the last one that reads early at vpre, None when band 0 is late."""
    kept = None
    for band, delay in enumerate(line_delays):
        if not delay < period - guard:
            break
        kept = band
    return kept


def lock_vctrl(vctrl, delays, period):
    """vctrl at which the line delay equals period, and the slope of the delay there.

    1/D is interpolated between the two points that bracket the period, vctrl descending from vpre. None when the
    line is already longer at the first point or stops passing a clock before it reaches the period.
    """
    vctrl, delays = np.asarray(vctrl, float), np.asarray(delays, float)
    for k in range(len(vctrl) - 1):
        short, long = delays[k], delays[k + 1]
        if not (np.isfinite(short) and np.isfinite(long)):
            return None
        if short <= period <= long:
            fraction = (1 / short - 1 / period) / (1 / short - 1 / long)
            slope = (long - short) / (vctrl[k + 1] - vctrl[k])
            return float(vctrl[k] + fraction * (vctrl[k + 1] - vctrl[k])), float(slope)
    return None


# aperture

def flip(deltas, caught, spread=FLIP_SPREAD):
    """Data-minus-clock time at which a sampler stops catching an edge, between the last caught and first missed.

    Close to the flip a decision can go either way, so the two may overlap by up to spread. Fails when the tests
    do not bracket the flip or the overlap is wider.
    """
    deltas = np.asarray(deltas, float)
    caught = np.asarray(caught, bool)
    if not caught.any() or caught.all():
        raise measure.MeasureError(f"the tests from {deltas.min() * 1e12:.2f} to {deltas.max() * 1e12:.2f} ps "
                                   "do not bracket the sampling edge")
    last_caught, first_missed = deltas[caught].max(), deltas[~caught].min()
    if first_missed < last_caught - spread:
        raise measure.MeasureError(f"missed at {first_missed * 1e12:.2f} ps before caught at "
                                   f"{last_caught * 1e12:.2f} ps: the sampler is not monotonic there")
    return float((last_caught + first_missed) / 2)


def aperture_tests(t, clock, taps, outputs, vdd):
    """(polarity, sampler, data minus clock, caught) for every clock edge with a tap edge within 40 ps."""
    level = vdd / 2
    samples = measure.crossings(t, clock, level)
    tests = []
    for unit, (tap, output) in enumerate(zip(taps, outputs)):
        for polarity in ("rise", "fall"):
            edges = measure.crossings(t, tap, level, polarity)
            for sample in samples:
                near = edges[np.abs(edges - sample) < 40e-12]
                if len(near) != 1 or sample + 150e-12 > t[-1]:
                    continue
                high = measure.value_at(t, output, sample + 150e-12) > level
                tests.append((polarity, unit, float(near[0] - sample), high == (polarity == "rise")))
    return tests


def aperture(tests):
    found = {}
    for polarity in ("rise", "fall"):
        chosen = [(delta, caught) for kind, _, delta, caught in tests if kind == polarity]
        if not chosen:
            raise measure.MeasureError(f"no {polarity} test reached a sampler")
        try:
            found[polarity] = flip(*zip(*chosen))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{polarity}: {error}") from None
    return found


# words and margins

def tap_edges(t, table, vdd):
    level = vdd / 2
    return [(measure.crossings(t, table[column], level, "rise"), measure.crossings(t, table[column], level, "fall"))
            for column in COLUMNS[1:-1]]


def check_order(launch, rising, cell):
    """Tap rising edges after a ck000 edge must follow in order, a cell apart."""
    previous = launch
    for index, edges in enumerate(rising):
        later = edges[edges > previous]
        if not len(later) or not 0.5 * cell < later[0] - previous < 1.5 * cell:
            raise measure.MeasureError(f"{TAPS[index]} does not follow {TAPS[index - 1] if index else 'ck000'} "
                                       f"by about a cell ({cell * 1e12:.1f} ps) after {launch * 1e9:.3f} ns")
        previous = later[0]


def margin(sample, edges, apertures):
    """Least time from the sampling edge to any tap edge, and that tap.

    A rising tap edge is held against the clock edge plus the rise aperture, a falling one against the fall aperture.
    """
    least, where = math.inf, None
    for index, (rising, falling) in enumerate(edges):
        for times, shift in ((rising, apertures["rise"]), (falling, apertures["fall"])):
            if len(times):
                gap = float(np.min(np.abs(times - (sample + shift))))
                if gap < least:
                    least, where = gap, TAPS[index]
    if where is None:
        raise measure.MeasureError("no tap edge to measure a margin against")
    return least, where


def truth(t, table, sample, apertures, vdd):
    """Word the taps hold at the sampling edge, ck045 first."""
    moment = sample + (apertures["rise"] + apertures["fall"]) / 2
    return measure.decode_word([measure.value_at(t, table[column], moment) for column in COLUMNS[1:-1]], vdd)


class OutOfLock(measure.MeasureError):
    """No cycle of a case came within LOCK_WINDOW; error is the median line error after the flush."""

    def __init__(self, message, error):
        super().__init__(message)
        self.error = error
        self.cpu = 0.0


def case(t, table, rising, duties, period, apertures, vdd, flush=CASE_FLUSH):
    """Samples of one case in lock: (duty, word read, word the taps hold, margin, tap, offset, line error).

    The sample at a ck000 edge reads ck360 and the falling edges launched a cycle before, so it carries that
    cycle's duty and line error. Samples whose line error is outside LOCK_WINDOW belong to the start and are left out.
    """
    level = vdd / 2
    launches = measure.crossings(t, table["v(ck000)"], level)
    ends = measure.crossings(t, table["v(ck360)"], level)
    clocks = measure.crossings(t, table["v(sclk)"], level)
    edges = tap_edges(t, table, vdd)
    found, errors = [], []
    for index in range(len(rising)):
        after = launches[(launches > rising[index]) & (launches < rising[index] + period)]
        if not len(after):
            raise measure.MeasureError(f"no ck000 edge in cycle {index}")
        found.append(after[0])
        arrival = ends[(ends > after[0] + period / 2) & (ends < after[0] + 3 * period / 2)]
        errors.append(arrival[0] - after[0] - period if len(arrival) else math.nan)
    rows = []
    for index in range(max(flush, 1), len(rising)):
        launch, error = found[index], errors[index - 1]
        if not abs(error) <= LOCK_WINDOW:
            continue
        cell = (period + error) / 8
        check_order(launch, [rise for rise, _ in edges], cell)
        sample = clocks[(clocks > launch) & (clocks < launch + period / 2)]
        if not len(sample):
            raise measure.MeasureError(f"no sampling edge after ck000 in cycle {index}")
        sample = sample[0]
        read = sample + period / 2
        if read > t[-1]:
            break
        word = measure.decode_word([measure.value_at(t, table[column], read) for column in WORD], vdd)
        gap, tap = margin(sample, edges, apertures)
        held = truth(t, table, sample, apertures, vdd)
        offset = sample + (apertures["rise"] + apertures["fall"]) / 2 - launch - cell / 2
        rows.append((duties[index - 1], word, held, gap, tap, offset, error))
    for duty in sorted(set(duties)):
        if not any(row[0] == duty for row in rows):
            settled = [error for error in errors[max(flush, 1) - 1:] if not math.isnan(error)]
            # the median leaves out the start, whose first cycle can miss by a cell
            error = float(np.median(settled)) if settled else math.nan
            raise OutOfLock(f"no sample in lock at {duty:.0%} duty, line error {error * 1e12:+.1f} ps", error)
    return rows


def summary(rows):
    """word_errors, least margin and where, mean sampling offset and the largest line error over the rows."""
    errors = sum(word != measure.LOCK_WORD for _, word, _, _, _, _, _ in rows)
    least = min(rows, key=lambda row: row[3])
    return {
        "word_errors": errors,
        "margin": least[3],
        "where": least[4],
        "offset": float(np.mean([row[5] for row in rows])),
        "line_error": float(max(abs(row[6]) for row in rows)),
    }


# runs

def tune(env, folder, offset, bands):
    """Cell delay in each of bands at vpre + offset; returns the vctrl used and the delays."""
    sequence = [bands[0]] * TUNE_FLUSH + list(bands)
    source, rising, stop = reference([(TUNE_PERIOD, 0.5)] * len(sequence))
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = [f"vsrc src 0 {source}"] + band_bits(sequence, rising - BAND_SWITCH)
    (folder / "stimulus.sp").write_text("\n".join(stimulus) + "\n")
    text, cpu = spice.bench(env, "selftest_tune.sp", folder, parents=("delay_line",),
                            params={"offset": float(offset), "stop": float(stop + 50e-12)})
    values = dict(line.split(" = ") for line in text.splitlines() if line.startswith(("vpre = ", "vctrl = ")))
    table = measure.read_table(folder / "tune.txt", ["time", "v(ck000)", "v(ck045)"])
    level = env["vdd"] / 2
    starts = measure.crossings(table["time"], table["v(ck000)"], level)
    ends = measure.crossings(table["time"], table["v(ck045)"], level)
    delays = cell_delays(rising, starts, ends, TUNE_PERIOD)[TUNE_FLUSH:]
    return float(values["vpre"]), float(values["vctrl"]), dict(zip(bands, delays)), cpu


def choose(line_delays):
    """(band, frequency) pairs the search would use, and the ones of bands 0 and 7 left out with the reason."""
    pairs, left = [], []
    for frequency in FREQUENCIES:
        period = 1 / frequency
        kept = search_band(line_delays, period)
        required = 0 if frequency == max(FREQUENCIES) else 7
        for band in sorted({0, 7} | ({kept} if kept is not None else set())):
            if band not in (required, kept):
                reason = f"the search keeps band {kept}" if kept is not None else "band 0 reads late (calib_fail)"
                left.append((band, frequency, reason))
            elif line_delays[band] < period - GUARD:
                pairs.append((band, frequency))
            else:
                left.append((band, frequency, f"line delay {line_delays[band] * 1e12:.1f} ps at vpre fails the "
                             f"band test against {(period - GUARD) * 1e12:.1f} ps"))
    return pairs, left


def sweep(env, folder):
    """Band test at vpre, then vctrl steps down from vpre until every pair used has its lock point bracketed.

    Returns the pairs with their lock vctrl, the pairs left out, and the CPU time.
    """
    vpre, _, delays, cpu = tune(env, folder / "tune_0", 0.0, list(range(8)))
    line = [8 * delays[band] for band in range(8)]
    pairs, left = choose(line)
    grid = {band: ([vpre], [8 * delays[band]]) for band, _ in pairs}
    bottom = None
    for step in range(1, TUNE_POINTS):
        open_pairs = [(band, frequency) for band, frequency in pairs if not grid[band][1][-1] >= 1 / frequency]
        if not open_pairs:
            break
        bands = sorted({band for band, _ in open_pairs})
        _, vctrl, found, seconds = tune(env, folder / f"tune_{step}", -step * TUNE_STEP, bands)
        cpu += seconds
        for band in bands:
            grid[band][0].append(vctrl)
            grid[band][1].append(8 * found[band] if np.isfinite(found[band]) else math.inf)
            if not np.isfinite(found[band]) and bottom is None:
                bottom = vctrl
    locks = []
    for band, frequency in pairs:
        found = lock_vctrl(*grid[band], 1 / frequency)
        if found is None:
            left.append((band, frequency, f"no lock down to vctrl {grid[band][0][-1]:.3f} V"))
        elif bottom is not None and found[0] < bottom + SPARE:
            left.append((band, frequency, f"lock at {found[0]:.3f} V, within {SPARE * 1e3:.0f} mV of {bottom:.3f} V "
                         "where the line stops"))
        else:
            locks.append((band, frequency) + found)
    return vpre, locks, left, cpu


def aperture_run(env, folder, band, vctrl, centres, step):
    """One flush cycle, a cycle of rising tests and a cycle of falling tests on ten samplers.

    centres holds, per polarity, where the data edges are placed after the reference edge.
    """
    source, rising, _ = reference([(APERTURE_PERIOD, 0.5)] * 3)
    stimulus = [f"vsrc src 0 {source}"]
    for unit in range(APERTURE_UNITS):
        shift = (unit - (APERTURE_UNITS - 1) / 2) * step
        up = rising[1] + centres["rise"] + shift - EDGE / 2
        down = rising[2] + centres["fall"] + shift - EDGE / 2
        times = [0.0, up, up + EDGE, down, down + EDGE]
        stimulus.append(f"vd{unit} sd{unit} 0 pwl(" + points(times, ["{vdd}", "{vdd}", "0", "0", "{vdd}"]) + ")")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.sp").write_text("\n".join(stimulus) + "\n")
    params = {"vctrl": float(vctrl), "stop": float(rising[2] + APERTURE_PERIOD), **bits(band)}
    _, cpu = spice.bench(env, "saff_check.sp", folder, params=params)
    columns = ["time", "v(sclk)"] + [f"v(tap{k})" for k in range(APERTURE_UNITS)] + [f"v(q{k})" for k in range(APERTURE_UNITS)]
    table = measure.read_table(folder / "saff_check.txt", columns)
    t = table["time"]
    taps = [table[f"v(tap{k})"] for k in range(APERTURE_UNITS)]
    outputs = [table[f"v(q{k})"] for k in range(APERTURE_UNITS)]
    return aperture_tests(t, table["v(sclk)"], taps, outputs, env["vdd"]), cpu


def bracket(env, folder, band, vctrl, centres, step):
    """Runs ten samplers at step apart until both flips are bracketed, moving a missed polarity by the span.

    Returns the flips (data minus clock) and where a data edge must be placed to land on each of them.
    """
    span = APERTURE_UNITS * step
    centres, flips, places, cpu = dict(centres), {}, {}, 0.0
    earlier = {"rise": [], "fall": []}
    for attempt in range(APERTURE_TRIES):
        tests, seconds = aperture_run(env, folder / f"run_{attempt}", band, vctrl, centres, step)
        cpu += seconds
        for polarity in ("rise", "fall"):
            if polarity in flips:
                continue
            chosen = [(unit, delta, caught) for kind, unit, delta, caught in tests if kind == polarity]
            # the flip can fall between two runs, so the tests of earlier runs count too
            pooled = earlier[polarity] + [(delta, caught) for _, delta, caught in chosen]
            earlier[polarity] = pooled
            caught = [entry[1] for entry in pooled]
            if chosen and all(caught):
                centres[polarity] += span
            elif chosen and not any(caught):
                centres[polarity] -= span
            elif chosen:
                flips[polarity] = flip([entry[0] for entry in pooled], caught)
                # the placement of a data edge less its measured distance to the clock edge is the path skew
                skew = np.mean([centres[polarity] + (unit - (APERTURE_UNITS - 1) / 2) * step - delta
                                for unit, delta, _ in chosen])
                places[polarity] = flips[polarity] + float(skew)
        if len(flips) == 2:
            return flips, places, cpu
    raise measure.MeasureError(f"the sampling edge was not bracketed in {APERTURE_TRIES} runs at {step * 1e12:.1f} ps")


def sampler_aperture(env, folder, band, vctrl, cell):
    """Rise and fall apertures (data edge minus clock edge at the flip): coarse runs, then fine runs on them."""
    guess = {"rise": cell / 2 - 12e-12, "fall": cell / 2 - 16e-12}
    _, places, cpu = bracket(env, folder / "coarse", band, vctrl, guess, COARSE_STEP)
    flips, _, seconds = bracket(env, folder / "fine", band, vctrl, places, FINE_STEP)
    return flips, cpu + seconds


def line_case(env, folder, band, frequency, vctrl, apertures, limits=DUTIES):
    period = 1 / frequency
    duties = [limits[0]] * (CASE_CYCLES // 2 + 1) + [limits[1]] * (CASE_CYCLES - CASE_CYCLES // 2 - 1)
    source, rising, stop = reference([(period, duty) for duty in duties])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.sp").write_text(f"vsrc src 0 {source}\n")
    params = {"vctrl": float(vctrl), "stop": float(stop + period / 2), **bits(band)}
    _, cpu = spice.bench(env, "selftest.sp", folder, parents=("delay_line",), params=params)
    table = measure.read_table(folder / "selftest.txt", ["time"] + COLUMNS + WORD)
    try:
        rows = case(table["time"], table, rising, duties, period, apertures, env["vdd"])
    except OutOfLock as miss:
        miss.cpu = cpu
        raise
    return rows, cpu


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parse_duties(text):
    try:
        low, high = (float(value) for value in text.split(","))
    except ValueError:
        raise measure.MeasureError(f"duties '{text}' is not two numbers") from None
    if not 0.3 < low < high < 0.7:
        raise measure.MeasureError(f"duties '{text}' must rise from one to the other inside 30 to 70%")
    return low, high


def main():
    parser = argparse.ArgumentParser(prog="python3 -m vibra.selftest")
    parser.add_argument("--duties", default=",".join(str(duty) for duty in DUTIES),
                        help="the reference's two duty cycles, low first")
    duties = parse_duties(parser.parse_args().duties)
    env = spice.corner()
    folder = Path(env["dir"])
    # every block in the decks must be transistors
    (folder / "include.sp").write_text(spice.includes(env, "delay_line") + "\n")
    for deck in ("selftest.sp", "saff_check.sp", "selftest_tune.sp"):
        text = (spice.ROOT / "benches" / deck).read_text()
        text = text.replace(".include include.sp", f".include {folder / 'include.sp'}").replace(".include stimulus.sp", "")
        (folder / f"check_{deck}").write_text(text)
        spice.device_count(folder / f"check_{deck}")

    vpre, locks, left, cpu = sweep(env, folder)
    for band, frequency, reason in left:
        print(f"selftest: band {band} at {frequency / 1e9:.1f} GHz left out: {reason}", file=sys.stderr)
    if not locks:
        raise measure.MeasureError("no band holds a lock at 1.8 or 2.2 GHz")

    apertures, unmeasured = {}, False
    for frequency in sorted({frequency for _, frequency, _, _ in locks}):
        band, _, vctrl, _ = next(lock for lock in sorted(locks, key=lambda lock: lock[0],
                                                         reverse=frequency < max(FREQUENCIES))
                                 if lock[1] == frequency)
        before = children_cpu()
        try:
            found, seconds = sampler_aperture(env, folder / f"aperture_{frequency / 1e9:.1f}", band, vctrl,
                                              1 / frequency / 8)
        except measure.MeasureError as error:
            # the words are still read and judged; the margin, which needs the aperture, is left unprinted
            print(f"selftest: no aperture at {frequency / 1e9:.1f} GHz, margin not measured: {error}", file=sys.stderr)
            found, seconds, unmeasured = {"rise": 0.0, "fall": 0.0}, children_cpu() - before, True
        cpu += seconds
        apertures[frequency] = found
        print(f"selftest: aperture at {frequency / 1e9:.1f} GHz in band {band}: rise {found['rise'] * 1e12:+.2f} ps, "
              f"fall {found['fall'] * 1e12:+.2f} ps", file=sys.stderr)

    rows = []
    for band, frequency, vctrl, slope in locks:
        # the one-cell fit misses the whole line by a little, so steps along its slope close the lock
        name = f"case_b{band}_{frequency / 1e9:.1f}"
        for attempt in range(LOCK_STEPS):
            run = folder / (name if attempt == 0 else f"{name}_again{attempt}")
            try:
                found, seconds = line_case(env, run, band, frequency, vctrl, apertures[frequency], duties)
                error = float(np.mean([row[6] for row in found]))
            except OutOfLock as miss:
                if attempt == LOCK_STEPS - 1 or math.isnan(miss.error):
                    raise
                found, seconds, error = None, miss.cpu, miss.error
            cpu += seconds
            if found is not None and (abs(error) <= LOCK_TOLERANCE or attempt == LOCK_STEPS - 1):
                break
            vctrl -= error / slope
        result = summary(found)
        print(f"selftest: band {band} at {frequency / 1e9:.1f} GHz, vctrl {vctrl:.4f} V: line error "
              f"{result['line_error'] * 1e12:.2f} ps, margin {result['margin'] * 1e12:.2f} ps at {result['where']}, "
              f"offset {result['offset'] * 1e12:+.2f} ps, words {' '.join(sorted({row[1] for row in found}))}",
              file=sys.stderr)
        rows += found

    result = summary(rows)
    words = [row[1] for row in rows]
    common = max(set(words), key=words.count)
    print(f"cases = {len(locks) * len(duties)}")
    print(f"duty_low_pct = {duties[0] * 100:.1f}")
    print(f"duty_high_pct = {duties[1] * 100:.1f}")
    print(f"word_errors = {result['word_errors']}")
    if not unmeasured:
        print(f"sample_margin_ps = {result['margin'] * 1e12:.3f}")
        print(f"sampling_offset_ps = {result['offset'] * 1e12:.3f}")
    print(f"word_code = {int(common, 2)}")
    print(f"line_error_ps = {result['line_error'] * 1e12:.3f}")
    print(f"vpre_v = {vpre:.4f}")
    print(f"simulator_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"selftest: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
