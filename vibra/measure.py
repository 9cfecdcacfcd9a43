import math
import os

import numpy as np

LOCK_WORD = "00001111"


class MeasureError(ValueError):
    pass


def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: contains nan or inf")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name}: not finite: {value!r}")
    return number


def _curve(t, v):
    t = _vector(t, "t")
    v = _vector(v, "v")
    if len(t) != len(v):
        raise MeasureError(f"length mismatch: t has {len(t)} samples, v has {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"need at least 2 samples, got {len(t)}")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("t is not strictly increasing")
    return t, v


def _inside(t, time, name):
    if not t[0] <= time <= t[-1]:
        raise MeasureError(f"{name} {time:g} outside the table [{t[0]:g}, {t[-1]:g}]")


def _tail(errors, last):
    errors = _vector(errors, "errors")
    if isinstance(last, bool) or not isinstance(last, (int, np.integer)) or last < 1:
        raise MeasureError(f"last must be a positive integer, got {last!r}")
    if len(errors) < last:
        raise MeasureError(f"need the last {last} errors, only {len(errors)} exist")
    return errors[-last:]


# table reading

def read_table(path, columns=None):
    """Read an ngspice wrdata table written with wr_vecnames and wr_singlescale."""
    path = os.fspath(path)
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    names = lines[0].split()
    if not names:
        raise MeasureError(f"{path}: line 1: blank header")
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path}: line 1: no header of vector names")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: line 1: repeated names {repeated}, expected one scale (wr_singlescale)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number}: nan or inf in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, need at least 2")

    data = np.array(rows, dtype=float)
    table = {name: data[:, i].copy() for i, name in enumerate(names)}
    if "time" in table:
        steps = np.diff(table["time"])
        if np.any(steps <= 0):
            bad = int(np.argmax(steps <= 0)) + 3
            raise MeasureError(f"{path}: line {bad}: time not strictly increasing")

    if columns is None:
        return table
    if isinstance(columns, str):
        columns = [columns]
    missing = [name for name in columns if name not in table]
    if missing:
        raise MeasureError(f"{path}: columns {missing} absent, file has {names}")
    return {name: table[name] for name in columns}


# edges and phase error

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; a sample exactly on level counts once."""
    t, v = _curve(t, v)
    level = _scalar(level, "level")
    if edge == "rise":
        hits = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    elif edge == "fall":
        hits = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', got {edge!r}")
    fraction = (level - v[hits]) / (v[hits + 1] - v[hits])
    return t[hits] + fraction * (t[hits + 1] - t[hits])


def error_track(t_ref, t_fb, period):
    """Phase error e = t_fb - t_ref - period per reference edge; positive when feedback is late.

    Each reference edge pairs with the feedback edge nearest t_ref + period, if within half a period.
    """
    t_ref = _vector(t_ref, "t_ref")
    t_fb = _vector(t_fb, "t_fb")
    period = _scalar(period, "period")
    if period <= 0:
        raise MeasureError(f"period must be positive, got {period:g}")
    if np.any(np.diff(t_ref) <= 0) or np.any(np.diff(t_fb) <= 0):
        raise MeasureError("edge times must be strictly increasing")
    if len(t_ref) == 0 or len(t_fb) == 0:
        return np.empty(0), np.empty(0)

    target = t_ref + period
    after = np.clip(np.searchsorted(t_fb, target), 0, len(t_fb) - 1)
    before = np.clip(after - 1, 0, len(t_fb) - 1)
    nearest = np.where(np.abs(t_fb[before] - target) <= np.abs(t_fb[after] - target), before, after)
    errors = t_fb[nearest] - target
    keep = np.abs(errors) <= period / 2
    return t_ref[keep], errors[keep]


def mean_error(errors, last=32):
    return float(np.mean(_tail(errors, last)))


def static_error(errors, last=32):
    """Magnitude of the mean of the last errors; early and late by the same amount give the same figure."""
    return abs(mean_error(errors, last))


def _check_word(word):
    if not isinstance(word, str) or len(word) != 8 or set(word) - {"0", "1"}:
        raise MeasureError(f"word must be 8 characters of '0'/'1', got {word!r}")


def is_locked(errors, word, last=32, ripple=1e-12, window=6e-12):
    _check_word(word)
    tail = _tail(errors, last)
    mean = float(np.mean(tail))
    settled = bool(np.all(np.abs(tail - mean) <= ripple))
    return settled and abs(mean) <= window and word == LOCK_WORD


def decode_word(levels, vdd):
    """Word from 8 phase levels, word1 (ck045) first to word8 (ck360)."""
    levels = _vector(levels, "levels")
    vdd = _scalar(vdd, "vdd")
    if vdd <= 0:
        raise MeasureError(f"vdd must be positive, got {vdd:g}")
    if len(levels) != 8:
        raise MeasureError(f"need 8 levels, got {len(levels)}")
    unsettled = [i + 1 for i, level in enumerate(levels) if not -0.1 * vdd <= level <= 1.1 * vdd]
    if unsettled:
        raise MeasureError(f"word bits {unsettled} not at a logic level: {levels.tolist()}")
    return "".join("1" if level > vdd / 2 else "0" for level in levels)


# curves

def value_at(t, v, time):
    t, v = _curve(t, v)
    time = _scalar(time, "time")
    _inside(t, time, "time")
    return float(np.interp(time, t, v))


def slope_at(x, y, x0):
    """dy/dx at x0: central differences at the samples, linearly interpolated between them."""
    x, y = _curve(x, y)
    x0 = _scalar(x0, "x0")
    _inside(x, x0, "x0")
    return float(np.interp(x0, x, np.gradient(y, x)))


def average(t, v, t_start, t_stop):
    t, v = _curve(t, v)
    t_start = _scalar(t_start, "t_start")
    t_stop = _scalar(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasureError(f"empty interval [{t_start:g}, {t_stop:g}]")
    _inside(t, t_start, "t_start")
    _inside(t, t_stop, "t_stop")

    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inner], [np.interp(t_stop, t, v)]))
    area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(times))
    return float(area / (t_stop - t_start))


# delay-line bands

def band_ranges(vctrl, delays, vbot, vtop):
    """Reference range of each delay-line band over the control window [vbot, vtop].

    overlap_pct is the least overlap of bands b and b+1, as a share of the narrower one;
    negative for a gap, nan with a single band. covered is True when no adjacent pair leaves a gap.
    """
    vctrl = _vector(vctrl, "vctrl")
    if len(vctrl) < 2 or np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl must hold at least 2 strictly increasing points")
    try:
        delays = np.asarray(delays, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"delays: not a numeric [band][point] array ({error})") from None
    if delays.size == 0:
        raise MeasureError("need at least 1 band")
    if delays.ndim != 2 or delays.shape[1] != len(vctrl):
        raise MeasureError(f"delays must have shape (bands, {len(vctrl)}), got {delays.shape}")
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0):
        raise MeasureError("delays must be finite and positive")
    vbot = _scalar(vbot, "vbot")
    vtop = _scalar(vtop, "vtop")
    if vtop <= vbot:
        raise MeasureError(f"empty control window [{vbot:g}, {vtop:g}]")
    _inside(vctrl, vbot, "vbot")
    _inside(vctrl, vtop, "vtop")

    inner = (vctrl > vbot) & (vctrl < vtop)
    bands = []
    for b, delay in enumerate(delays):
        window = np.concatenate(([np.interp(vbot, vctrl, delay)], delay[inner], [np.interp(vtop, vctrl, delay)]))
        low, high = 1 / window.max(), 1 / window.min()
        if high <= low:
            raise MeasureError(f"band {b}: delay flat over the window, no range")
        bands.append((float(low), float(high)))

    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(bands, bands[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        overlaps.append(100 * shared / min(high_a - low_a, high_b - low_b))

    return {
        "fref_low": min(low for low, _ in bands),
        "fref_high": max(high for _, high in bands),
        "overlap_pct": min(overlaps) if overlaps else math.nan,
        "bands": bands,
        "covered": all(overlap >= 0 for overlap in overlaps),
    }
