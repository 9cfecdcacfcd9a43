import argparse
import dataclasses
import json
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import measure, spice

BANDS = 8
CODES = 16
SKEW_SETTINGS = 3
BAND_TEST_WSEL = 2
BANDWIDTH_LOW = 30e6
BANDWIDTH_HIGH = 60e6
TRIM_FREQUENCIES = (1.8e9, 2.0e9, 2.2e9)
SWEEP = np.round(np.arange(1.8e9, 2.2e9 + 1e6, 10e6))
TRIM_PATH = spice.ROOT / "rtl" / "trim.svh"


class ModelError(ValueError):
    pass


# monotone cubic interpolation

def _pchip_slopes(x, y):
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    if len(x) == 2:
        slopes[:] = delta[0]
        return slopes
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] > 0:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    for end, (d0, d1, h0, h1) in ((0, (delta[0], delta[1], h[0], h[1])), (-1, (delta[-1], delta[-2], h[-1], h[-2]))):
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if np.sign(slope) != np.sign(d0):
            slope = 0.0
        elif np.sign(d0) != np.sign(d1) and abs(slope) > 3 * abs(d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


class Curve:
    """Monotone cubic through (x, y), held flat beyond its last point and undefined below its first."""

    def __init__(self, x, y):
        self.x, self.y = np.asarray(x, float), np.asarray(y, float)
        self.slopes = _pchip_slopes(self.x, self.y)

    def _segment(self, value):
        k = int(np.clip(np.searchsorted(self.x, value) - 1, 0, len(self.x) - 2))
        h = self.x[k + 1] - self.x[k]
        return k, h, (value - self.x[k]) / h

    def __call__(self, value):
        if value < self.x[0]:
            return math.inf
        if value >= self.x[-1]:
            return float(self.y[-1])
        k, h, s = self._segment(value)
        return float((2 * s ** 3 - 3 * s ** 2 + 1) * self.y[k] + (s ** 3 - 2 * s ** 2 + s) * h * self.slopes[k]
                     + (-2 * s ** 3 + 3 * s ** 2) * self.y[k + 1] + (s ** 3 - s ** 2) * h * self.slopes[k + 1])

    def slope(self, value):
        if value < self.x[0] or value > self.x[-1]:
            raise ModelError(f"slope asked at {value:.4f} V, outside {self.x[0]:.4f} to {self.x[-1]:.4f} V")
        k, h, s = self._segment(value)
        return float(((6 * s ** 2 - 6 * s) * self.y[k] + (3 * s ** 2 - 4 * s + 1) * h * self.slopes[k]
                      + (-6 * s ** 2 + 6 * s) * self.y[k + 1] + (3 * s ** 2 - 2 * s) * h * self.slopes[k + 1]) / h)


# block fits

@dataclasses.dataclass
class Fit:
    corner: str
    vdd: float
    c_loop: float
    vctrl: np.ndarray
    cell_delay: np.ndarray
    pump_up: np.ndarray
    pump_dn: np.ndarray
    leak: float
    overlap: float
    offset: float
    skew: tuple
    sampling: float
    vpre: float
    vbottom: float
    window_top: float
    run: str = ""
    offset_vctrl: float = math.nan
    offset_icode: int = 7

    def __post_init__(self):
        try:
            self.vctrl = np.asarray(self.vctrl, dtype=float)
            self.cell_delay = np.asarray([[math.inf if v is None else v for v in row] for row in self.cell_delay],
                                         dtype=float)
            self.pump_up = np.asarray(self.pump_up, dtype=float)
            self.pump_dn = np.asarray(self.pump_dn, dtype=float)
            self.skew = tuple(float(s) for s in self.skew)
            for name in ("vdd", "c_loop", "leak", "overlap", "offset", "sampling", "vpre", "vbottom", "window_top",
                         "offset_vctrl"):
                setattr(self, name, float(getattr(self, name)))
            self.offset_icode = int(self.offset_icode)
        except (TypeError, ValueError) as error:
            raise ModelError(f"fit {self.corner!r}: unreadable field ({error})") from None
        self._check()
        self._curves = [self._band_curve(band) for band in range(BANDS)]

    def _check(self):
        points = len(self.vctrl)
        if self.vctrl.ndim != 1 or points < 3 or np.any(np.diff(self.vctrl) <= 0) or not np.all(np.isfinite(self.vctrl)):
            raise ModelError("vctrl must be an ascending grid of at least 3 finite points")
        for name, shape in (("cell_delay", (BANDS, points)), ("pump_up", (CODES, points)), ("pump_dn", (CODES, points))):
            if getattr(self, name).shape != shape:
                raise ModelError(f"{name} has shape {getattr(self, name).shape}, expected {shape}")
        for name in ("pump_up", "pump_dn"):
            values = getattr(self, name)
            if not np.all(np.isfinite(values)) or np.any(values < 0):
                raise ModelError(f"{name} must be finite and not negative")
        if np.any(np.isnan(self.cell_delay)) or np.any(self.cell_delay <= 0):
            raise ModelError("cell_delay must be positive (inf where no clock passes)")
        if len(self.skew) != SKEW_SETTINGS:
            raise ModelError(f"skew needs {SKEW_SETTINGS} thresholds, got {len(self.skew)}")
        finite = [self.vdd, self.c_loop, self.leak, self.overlap, self.offset, self.sampling, self.vpre,
                  self.vbottom, self.window_top, *self.skew]
        if not all(math.isfinite(value) for value in finite):
            raise ModelError("scalar fields must be finite")
        if self.vdd <= 0 or self.c_loop <= 0 or self.overlap < 0:
            raise ModelError("vdd and c_loop must be positive, overlap not negative")
        if not self.vbottom < self.window_top <= self.vdd:
            raise ModelError(f"window {self.vbottom:.3f} to {self.window_top:.3f} V is empty or above vdd")
        if not self.vctrl[0] <= self.vpre <= self.vctrl[-1]:
            raise ModelError(f"vpre {self.vpre:.3f} V is off the vctrl grid")

    def _band_curve(self, band):
        row = self.cell_delay[band]
        passing = np.isfinite(row)
        first = int(np.argmax(passing)) if passing.any() else len(row)
        if not passing[first:].all() or len(row) - first < 2:
            raise ModelError(f"band {band}: delay must be finite from its lowest passing vctrl to the top, "
                             f"on at least 2 points")
        if np.any(np.diff(row[first:]) >= 0):
            raise ModelError(f"band {band}: delay does not fall as vctrl rises")
        return Curve(self.vctrl[first:], 8 * row[first:])

    def line_delay(self, vctrl, band):
        return self._curves[band](vctrl)

    def gain(self, vctrl, band):
        """K_d = -dD/dvctrl of the line, s/V."""
        return -self._curves[band].slope(vctrl)

    def lowest(self, band):
        return float(self._curves[band].x[0])

    def pump(self, vctrl, icode):
        if not 0 <= icode < CODES:
            raise ModelError(f"icode {icode} outside 0 to {CODES - 1}")
        return (float(np.interp(vctrl, self.vctrl, self.pump_up[icode])),
                float(np.interp(vctrl, self.vctrl, self.pump_dn[icode])))

    def width_skew(self):
        """Extra up width that, with the fitted currents, reproduces the measured offset at its own point.

        The measured offset holds the current mismatch over the overlap as well, so only the rest goes in as
        a width.
        """
        if not math.isfinite(self.offset_vctrl):
            return -self.offset
        up, dn = self.pump(self.offset_vctrl, self.offset_icode)
        return (dn - up) * self.overlap / up - self.offset

    def lock_vctrl(self, period, band):
        """vctrl at which the line delay equals period, or None if the band cannot reach it."""
        curve = self._curves[band]
        if not curve.y[-1] <= period < curve.y[0]:
            return None
        low, high = curve.x[0], curve.x[-1]
        for _ in range(60):
            middle = (low + high) / 2
            if curve(middle) > period:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def to_dict(self):
        data = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        data["vctrl"] = self.vctrl.tolist()
        data["cell_delay"] = [[None if math.isinf(v) else v for v in row] for row in self.cell_delay.tolist()]
        data["pump_up"] = self.pump_up.tolist()
        data["pump_dn"] = self.pump_dn.tolist()
        data["skew"] = list(self.skew)
        data["offset_vctrl"] = None if math.isnan(self.offset_vctrl) else self.offset_vctrl
        return data

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except OSError as error:
            raise ModelError(f"{path}: cannot read ({error.strerror})") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise ModelError(f"{path}: not a fit")
        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING}
        missing, unknown = sorted(required - set(data)), sorted(set(data) - names)
        if missing or unknown:
            raise ModelError(f"{path}: missing fields {missing}, unknown fields {unknown}")
        if data.get("offset_vctrl") is None:
            data["offset_vctrl"] = math.nan
        try:
            return cls(**data)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None


# per-cycle loop

def _level(time, delay, period, duty):
    """Level of a clock whose rising edges come delay after each reference edge, at time after a reference edge."""
    return (time - delay) % period < duty * period


class Loop:
    """Per-reference-cycle model of the loop, the detector taken edge by edge.

    ck000 rises at n*T and the ck360 edge it launches arrives D later, with D from the vctrl left by the
    comparison at that same ck000 edge. The detector pairs edges as the flops do, so a line longer than a period
    slips cycles as the circuit would.
    """

    def __init__(self, fit, fref, duty=0.5, vctrl=None):
        if not fref > 0 or not 0 < duty < 1:
            raise ModelError(f"reference {fref} Hz at duty {duty} is not a clock")
        self.fit, self.period, self.duty = fit, 1 / fref, duty
        self.vctrl = fit.vpre if vctrl is None else float(vctrl)
        self.ready = False
        self.cycles = 0
        self.flags = []
        self.band = 0
        self.delay = fit.line_delay(self.vctrl, self.band)
        self.error = self.delay - self.period
        self.word = "00000000"
        self.late = True
        self._arrivals = []
        self._up = self._dn = None
        self._blank = -math.inf
        self._charge = 0.0
        self._width = fit.width_skew()

    @property
    def start_above_period(self):
        return bool(self.flags)

    def _observe(self, wsel):
        period, delay = self.period, self.delay
        self.error = delay - period
        if not math.isfinite(delay):
            self.word, self.late = "00000000", True
            return
        sample = delay / 16 + self.fit.sampling
        self.word = "".join("1" if _level(sample, k * delay / 8, period, self.duty) else "0" for k in range(1, 9))
        self.late = not _level(self.fit.skew[wsel], delay, period, self.duty)

    def _edge(self, time, which, currents):
        if time < self._blank:
            return
        if which == "ref" and self._up is None:
            self._up = time
        elif which == "fb" and self._dn is None:
            self._dn = time
        if self._up is not None and self._dn is not None:
            reset = max(self._up, self._dn) + self.fit.overlap
            up, dn = currents
            self._charge += up * (reset - self._up + self._width) - dn * (reset - self._dn)
            # the flops stay in reset about one more overlap, and an edge in that time is lost
            self._blank = reset + self.fit.overlap
            self._up = self._dn = None

    def _run_until(self, horizon, events, currents):
        for time, which in sorted(events):
            if time <= horizon:
                self._edge(time, which, currents)
        up, dn = currents
        if self._up is not None and self._up < horizon:
            self._charge += up * (horizon - self._up)
            self._up = horizon
        if self._dn is not None and self._dn < horizon:
            self._charge -= dn * (horizon - self._dn)
            self._dn = horizon

    def cycle(self, start, band, icode, wsel):
        if wsel not in range(SKEW_SETTINGS) or band not in range(BANDS) or icode not in range(CODES):
            raise ModelError(f"band {band}, icode {icode} or wsel {wsel} out of range")
        fit, period = self.fit, self.period
        self.cycles += 1
        now = self.cycles * period
        horizon = now + period / 2
        self._observe(wsel)

        hidden = False
        if not start:
            self.ready = False
        elif not self.ready:
            self.ready = hidden = True
            if not fit.line_delay(fit.vpre, band) < period:
                self.flags.append(f"cycle {self.cycles}: start in band {band} with the line at vpre "
                                  f"{fit.line_delay(fit.vpre, band) * 1e12:.1f} ps, not below the period "
                                  f"{period * 1e12:.1f} ps")

        due = [time for time in self._arrivals if time <= horizon and not (hidden and time < now)]
        self._arrivals = [time for time in self._arrivals if time > horizon]
        if self.ready:
            currents = fit.pump(self.vctrl, icode)
            events = [(time, "fb") for time in due]
            if not hidden:
                events.append((now, "ref"))
            self._run_until(horizon, events, currents)
            self.vctrl += (self._charge + fit.leak * period) / fit.c_loop
            self.vctrl = min(max(self.vctrl, 0.0), fit.vdd)
        else:
            self.vctrl = fit.vpre
            self._up = self._dn = None
            self._blank = -math.inf
        self._charge = 0.0

        self.band = band
        self.delay = fit.line_delay(self.vctrl, band)
        if math.isfinite(self.delay):
            arrival = now + self.delay
            if arrival <= horizon:
                if self.ready:
                    self._run_until(horizon, [(arrival, "fb")], fit.pump(self.vctrl, icode))
            else:
                self._arrivals.append(arrival)


# loop figures

def loop_gain(fit, fref, band, icode):
    """a = I_cp K_d / C_loop at the lock point, with I_cp the mean of up and down."""
    period = 1 / fref
    vctrl = fit.lock_vctrl(period, band)
    if vctrl is None:
        raise ModelError(f"band {band} cannot reach {period * 1e12:.1f} ps at {fit.corner}")
    up, dn = fit.pump(vctrl, icode)
    return (up + dn) / 2 * fit.gain(vctrl, band) / fit.c_loop


def bandwidth(a, fref):
    """-3 dB frequency of H(z) = a z^-1 / (1 - (1 - a) z^-1) on the unit circle; inf if it never falls 3 dB."""
    if not 0 < a < 2:
        raise ModelError(f"loop gain a = {a:.4f} is not stable")
    if a >= 1:
        cosine = -2.0
    else:
        cosine = (1 + (1 - a) ** 2 - 2 * a ** 2) / (2 * (1 - a))
    if cosine < -1:
        return math.inf
    return math.acos(min(cosine, 1.0)) / (2 * math.pi) * fref


def band_test(fit, fref, band, duty=0.5, cycles=4):
    """Early or not at vpre with s = -6 ps, as the controller reads it: late with a word of zeros is early."""
    loop = Loop(fit, fref, duty)
    for _ in range(cycles):
        loop.cycle(False, band, 0, BAND_TEST_WSEL)
    return not loop.late or loop.word == "00000000"


def search(fit, fref, duty=0.5):
    """Band the controller's upward search keeps, or None when band 0 is already late."""
    for band in range(BANDS):
        if not band_test(fit, fref, band, duty):
            return band - 1 if band else None
    return BANDS - 1


def track(fit, fref, band, icode, errors_start, cycles):
    """Model error per cycle from a measured start, the loop running with ready high from the first error."""
    start = float(np.atleast_1d(np.asarray(errors_start, dtype=float))[0])
    period = 1 / fref
    vctrl = fit.lock_vctrl(period + start, band)
    if vctrl is None:
        raise ModelError(f"band {band} cannot give an error of {start * 1e12:.1f} ps at {fref / 1e9:.3f} GHz")
    loop = Loop(fit, fref, vctrl=vctrl)
    loop.ready = True
    loop.band = band
    loop.delay = fit.line_delay(vctrl, band)
    loop._arrivals = [loop.delay]
    errors = []
    for _ in range(cycles):
        loop.cycle(True, band, icode, 0)
        errors.append(loop.error)
    return np.array(errors)


def settle(fit, fref, band, icode, duty=0.5, cycles=1024):
    """Start from preset in band and run; returns the loop after cycles."""
    loop = Loop(fit, fref, duty)
    for _ in range(4):
        loop.cycle(False, band, icode, 0)
    for _ in range(cycles):
        loop.cycle(True, band, icode, 0)
    return loop


# block runs

PUMP_START = 0.10
PUMP_STEP = 0.025
CELL_LOW = 0.25
CELL_POINTS = 5
# the history edge must settle before the measured one: band 7 below vpre at ss and -40 C needs the 800 ps
CELL_PERIOD = 800e-12
CELL_EDGE = 150e-12
CELL_STOP = 1.15e-9
SAMPLING_PERIOD = 500e-12
SAMPLING_EDGE = 300e-12
SAMPLING_STOP = 1.0e-9
DETECTOR_PERIOD = 500e-12
DETECTOR_CYCLES = 8
DETECTOR_LAST = 5
ARBITER_PERIOD = 500e-12
ARBITER_SWEEP = np.arange(-4, 4.5, 1.0) * 1e-12
ARBITER_NOMINAL = (0.0, 6e-12, -6e-12)
START = 100e-12
EDGE = 15e-12


def _bits(value, count):
    return [(value >> k) & 1 for k in range(count)]


def _source(name, node, edges, period, stop, level="{vdd}"):
    """A clock as explicit points, rising at each of edges and falling half a period later."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6g} 0", f"{edge + EDGE:.6g} {level}", f"{edge + period / 2:.6g} {level}",
                   f"{edge + period / 2 + EDGE:.6g} 0"]
    if stop > edges[-1] + period / 2 + EDGE:
        points.append(f"{stop:.6g} 0")
    return f"{name} {node} 0 pwl({' '.join(points)})"


def _checked(env, deck, folder, params, extra=()):
    """Run a deck of benches/ and fail unless every block in it is transistors."""
    folder = Path(folder)
    text, cpu = spice.bench(env, deck, folder, params=params, extra=extra)
    spice.device_count(folder / deck)
    return text, cpu


def pump_run(env, folder):
    """Bias voltages, vtop and pump currents over vctrl at every code, and the idle current, from one DC run."""
    folder = Path(folder) / "pump"
    _, cpu = _checked(env, "model_pump.sp", folder, {"vstart": PUMP_START, "vstep": PUMP_STEP})
    table = measure.read_table(folder / "model_pump.txt")
    vctrl = table["v-sweep"]
    # up alone starves the pump's dump node, where its own loop matches up to down, so up reads wrong in dc.
    # up is taken equal to down, and what remains shows in the offset of the detector run
    dn = np.array([table[f"vd{code}#branch"] for code in range(CODES)])
    up = dn.copy()
    idle = -table["vidle#branch"]
    return {"vctrl": vctrl, "vbp": table["v(vbp)"], "vbn": table["v(vbn)"], "vtop": float(np.mean(table["v(vt)"])),
            "up": np.clip(up, 0, None), "dn": np.clip(dn, 0, None), "idle": idle}, cpu


def cell_points(vdd, vpre):
    """CELL_POINTS vctrl points from CELL_LOW up to vpre, where the band test and every lock lie."""
    points = np.linspace(CELL_LOW, vpre, CELL_POINTS)
    return [round(float(value), 4) for value in points]


def initial_conditions(text, vdd, points, prefix="", midrail=True):
    """.ic lines holding the supply, the midrail and the bias at each of points, from the log of the bias run.

    prefix names the instance that holds the bias in the deck that takes the lines, as in "x." for x.xbias.
    """
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            try:
                values[words[0].lower()] = float(words[2])
            except ValueError:
                continue
    if "mref" not in values:
        raise spice.SimulationError("the bias run printed no midrail voltage")
    lines = []
    for index, value in enumerate(points, 1):
        ports = {port: values.get(f"{port}{index}") for port in ("vbp", "vbn", "pump_p", "pump_n")}
        if None in ports.values():
            raise spice.SimulationError(f"the bias run printed no bias state at point {index}")
        nodes = [f"v(vdd)={vdd:.6g}", f"v(vctrl)={value:.6g}"]
        nodes += [f"v(mref)={values['mref']:.6g}"] if midrail else []
        nodes += [f"v({prefix}{port})={voltage:.6g}" for port, voltage in ports.items()]
        nodes += [f"v({prefix}xbias.{name.split('.', 1)[1]})={voltage:.6g}" for name, voltage in sorted(values.items())
                  if name.startswith(f"x{index}.")]
        lines.append(".ic " + " ".join(nodes))
    return lines


def bias_state(env, folder, points, prefix="", midrail=True):
    """Initial conditions for runs at up to five points, from an operating point of the biases alone."""
    filled = list(points) + [points[-1]] * (CELL_POINTS - len(points))
    text, cpu = _checked(env, "model_bias.sp", folder, {f"v{index + 1}": value for index, value in enumerate(filled)})
    try:
        return initial_conditions(text, env["vdd"], points, prefix, midrail), cpu
    except spice.SimulationError as error:
        raise spice.SimulationError(f"{folder}/model_bias.log: {error}") from None


def point_delays(table, stop=CELL_STOP):
    """Delay of the measured cell in each band from its rising edges.

    A band passes the clock when the warm-up fall brought its input and output near ground before the measured
    rise and the output then reaches near vdd; otherwise its delay is inf.
    """
    time = table["time"]
    vdd = float(np.max(table["v(i0)"]))
    delays = np.full(BANDS, math.inf)
    for band in range(BANDS):
        signal_in, signal_out = table[f"v(i{band})"], table[f"v(o{band})"]
        rises = measure.crossings(time, signal_in, vdd / 2)
        rises = rises[rises > CELL_EDGE + CELL_PERIOD / 2]
        if not len(rises):
            continue
        outs = measure.crossings(time, signal_out, vdd / 2)
        outs = outs[outs > rises[0]]
        if not len(outs) or outs[0] >= stop:
            continue
        before = (time > CELL_EDGE) & (time < rises[0])
        after = time > outs[0]
        if max(signal_in[before].min(), signal_out[before].min()) > 0.1 * vdd or signal_out[after].max() < 0.9 * vdd:
            continue
        delays[band] = outs[0] - rises[0]
    return delays


def cell_run(env, folder, pump):
    """Cell delay in every band at each vctrl point, one run a point."""
    folder = Path(folder) / "cell"
    points = cell_points(env["vdd"], pump["vtop"])
    state, cpu = bias_state(env, folder / "bias", points)
    delays = np.full((BANDS, len(points)), math.inf)
    for index, value in enumerate(points):
        run = folder / f"point{index + 1}"
        params = {"vctrl": value, "period": CELL_PERIOD, "edge": CELL_EDGE, "stop": CELL_STOP}
        _, seconds = _checked(env, "model_cell.sp", run, params, [state[index]])
        cpu += seconds
        delays[:, index] = point_delays(measure.read_table(run / "model_cell.txt"))
    return np.array(points), delays, cpu


def sampling_run(env, folder, vlock, band):
    """Sampling edge after ck000 minus half a cell, from the front end and twin path at vlock in band."""
    folder = Path(folder) / "sampling"
    params = {"vlock": round(vlock, 4), "period": SAMPLING_PERIOD, "edge": SAMPLING_EDGE, "stop": SAMPLING_STOP}
    params |= {f"band{k}": bit for k, bit in enumerate(_bits(band, 3))}
    # held at the operating point, the midrail fails the first time step at ss_hot
    state, cpu = bias_state(env, folder / "bias", [params["vlock"]], prefix="x.", midrail=False)
    _, seconds = _checked(env, "model_sampling.sp", folder, params, state)
    cpu += seconds
    table = measure.read_table(folder / "model_sampling.txt")
    level = float(np.max(table["v(ck000)"])) / 2
    after = SAMPLING_EDGE + SAMPLING_PERIOD / 2
    edges = {}
    for name in ("ck000", "ck045", "sclk"):
        found = measure.crossings(table["time"], table[f"v({name})"], level)
        found = found[found > after]
        if not len(found):
            raise measure.MeasureError(f"{folder}: no rising {name} edge after {after * 1e12:.0f} ps")
        edges[name] = found[0]
    cell = edges["ck045"] - edges["ck000"]
    sampling = edges["sclk"] - edges["ck000"] - cell / 2
    return sampling, cpu


def detector_run(env, folder, vlock, icode):
    """Overlap of up and dn and the offset charge at zero skew, vctrl held at vlock."""
    folder = Path(folder) / "detector"
    period = DETECTOR_PERIOD
    stop = START + (DETECTOR_CYCLES + 0.5) * period
    edges = START + period * np.arange(DETECTOR_CYCLES + 1)
    params = {"vlock": round(vlock, 4), "stop": stop} | {f"icode{k}": bit for k, bit in enumerate(_bits(icode, 4))}
    state, cpu = bias_state(env, folder / "bias", [params["vlock"]], midrail=False)
    _, seconds = _checked(env, "model_detector.sp", folder, params, [_source("vsrc", "src", edges, period, stop)] + state)
    cpu += seconds
    table = measure.read_table(folder / "model_detector.txt")
    time = table["time"]
    level = env["vdd"] / 2
    begin = START + (DETECTOR_CYCLES - DETECTOR_LAST) * period - period / 4
    end = begin + DETECTOR_LAST * period
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(time, table[name], level)
        falls = measure.crossings(time, table[name], level, "fall")
        for rise in rises[(rises > begin) & (rises < end)]:
            later = falls[falls > rise]
            if len(later):
                widths.append(later[0] - rise)
    if len(widths) < DETECTOR_LAST:
        raise measure.MeasureError(f"{folder}: {len(widths)} up and dn pulses in the last {DETECTOR_LAST} cycles")
    charge = measure.average(time, table["i(vc)"], begin, end) * period
    return float(np.mean(widths)), charge, cpu


def arbiter_run(env, folder, vlock, band):
    """late threshold of each wsel setting, from a skew swept by 1 ps a cycle around its nominal step."""
    folder = Path(folder) / "arbiter"
    period = ARBITER_PERIOD
    cycles = len(ARBITER_SWEEP) + 1
    stop = START + (cycles + 0.5) * period
    edges = START + period * np.arange(cycles + 1)
    sources = [_source("vref", "ref", edges, period, stop)]
    for setting, nominal in enumerate(ARBITER_NOMINAL):
        skews = np.concatenate(([nominal + ARBITER_SWEEP[0]], nominal + ARBITER_SWEEP, [nominal]))
        sources.append(_source(f"vfb{setting}", f"fb{setting}", edges + skews[:len(edges)], period, stop))
    params = {"vlock": round(vlock, 4), "stop": stop} | {f"band{k}": bit for k, bit in enumerate(_bits(band, 3))}
    state, cpu = bias_state(env, folder / "bias", [params["vlock"]], midrail=False)
    _, seconds = _checked(env, "model_arbiter.sp", folder, params, sources + state)
    cpu += seconds
    table = measure.read_table(folder / "model_arbiter.txt")
    thresholds = []
    for setting, nominal in enumerate(ARBITER_NOMINAL):
        lates = [measure.value_at(table["time"], table[f"v(late{setting})"], edges[k] + 0.9 * period)
                 > env["vdd"] / 2 for k in range(1, len(ARBITER_SWEEP) + 1)]
        skews = nominal + ARBITER_SWEEP
        thresholds.append(threshold(skews, lates, f"wsel code {setting}"))
    return tuple(thresholds), cpu


def threshold(skews, lates, name):
    """Skew halfway between the last early and the first late sample of a rising sweep."""
    lates = [bool(late) for late in lates]
    if not any(lates) or all(lates):
        raise measure.MeasureError(f"{name}: late is {int(lates[0])} over the whole sweep "
                                   f"{skews[0] * 1e12:+.1f} to {skews[-1] * 1e12:+.1f} ps")
    first = lates.index(True)
    if not all(lates[first:]) or first == 0:
        raise measure.MeasureError(f"{name}: late is not monotonic in the skew: {''.join(map(str, map(int, lates)))}")
    return float((skews[first - 1] + skews[first]) / 2)


def loop_capacitor(env, path=spice.ROOT / "circuits" / "dll.sp"):
    """C_loop as the top netlist writes it, scaled to the corner."""
    scales = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    found = re.findall(r"(?im)^Cloop\s+vctrl\s+\S+\s+\{([\d.]+)([fpn]?)\*cscale\}", Path(path).read_text())
    if len(found) != 1:
        raise ModelError(f"{path} holds no single Cloop on vctrl written as {{value*cscale}}")
    value, unit = found[0]
    return float(value) * scales[unit] * env["cscale"]


def fit_corner(env, folder):
    """Fit of every block at the corner of env, from its own runs; returns the fit and the ngspice CPU seconds."""
    folder = Path(folder)
    pump, cpu = pump_run(env, folder)
    points, delays, seconds = cell_run(env, folder, pump)
    cpu += seconds

    vctrl = pump["vctrl"]
    cell = np.full((BANDS, len(vctrl)), math.inf)
    for band in range(BANDS):
        passing = np.isfinite(delays[band])
        if passing.sum() < 2 or not passing[np.argmax(passing):].all():
            raise measure.MeasureError(f"band {band} passes a clock at {passing.sum()} of {len(points)} points")
        speed = Curve(points[passing], 1 / delays[band][passing])
        # above vpre the speed goes on along its last slope
        inside = vctrl >= points[passing][0]
        cell[band, inside] = [1 / speed(value) if value <= points[-1] else
                              1 / (speed(points[-1]) + speed.slope(points[-1]) * (value - points[-1]))
                              for value in vctrl[inside]]
    vbottom = float(min(points[np.isfinite(delays[band])][0] for band in range(BANDS)))

    fit = Fit(corner=env["corner"], vdd=env["vdd"], c_loop=loop_capacitor(env), vctrl=vctrl, cell_delay=cell,
              pump_up=pump["up"], pump_dn=pump["dn"], leak=0.0, overlap=0.0, offset=0.0,
              skew=ARBITER_NOMINAL, sampling=0.0, vpre=pump["vtop"], vbottom=vbottom,
              window_top=env["vdd"] - 0.15)
    period = 1 / 2e9
    band = search(fit, 2e9)
    if band is None:
        raise measure.MeasureError(f"band 0 is late at vpre for 2 GHz at {env['corner']}")
    vlock = fit.lock_vctrl(period, band)
    if vlock is None:
        raise measure.MeasureError(f"band {band} cannot delay 500 ps at {env['corner']}")

    icode = 7
    overlap, charge, seconds = detector_run(env, folder, vlock, icode)
    cpu += seconds
    skew, seconds = arbiter_run(env, folder, vlock, band)
    cpu += seconds
    sampling, seconds = sampling_run(env, folder, vlock, band)
    cpu += seconds
    up, dn = fit.pump(vlock, icode)
    inside = (vctrl >= vbottom) & (vctrl <= fit.window_top)
    leak = pump["idle"][inside][np.argmax(np.abs(pump["idle"][inside]))]

    fit = dataclasses.replace(fit, leak=float(leak), overlap=overlap, offset=-charge / ((up + dn) / 2),
                              skew=skew, sampling=sampling, offset_vctrl=vlock, offset_icode=icode,
                              run=f"model bench at {env['corner']} in {_relative(folder)}")
    return fit, cpu


def _relative(folder):
    where = Path(folder).resolve()
    return where.relative_to(spice.ROOT) if where.is_relative_to(spice.ROOT) else where


# trim table

def served(fit, frequencies=SWEEP):
    """Frequencies of the sweep that the search gives each band at this corner."""
    bands = {band: [] for band in range(BANDS)}
    for frequency in frequencies:
        band = search(fit, frequency)
        if band is not None:
            bands[band].append(float(frequency))
    return bands


def bandwidths(fits, band, icode, frequencies=SWEEP):
    """Bandwidth at every corner and frequency that band serves, with icode."""
    found = []
    for fit in fits:
        for frequency in served(fit, frequencies)[band]:
            try:
                found.append(bandwidth(loop_gain(fit, frequency, band, icode), frequency))
            except ModelError:
                found.append(math.inf)
    return found


def score(values):
    """How far inside 30 to 60 MHz the worst of values sits: 1 on an edge, above 1 inside, below 1 outside."""
    if not values:
        return math.nan
    low, high = min(values), max(values)
    if not low > 0 or math.isinf(high):
        return 0.0
    return min(low / BANDWIDTH_LOW, BANDWIDTH_HIGH / high)


def choose_trim(fits, frequencies=SWEEP):
    """icode for each band and its score; a band that serves nothing takes the code of the nearest band that does."""
    codes, scores = [None] * BANDS, [math.nan] * BANDS
    for band in range(BANDS):
        results = [(score(bandwidths(fits, band, icode, frequencies)), icode) for icode in range(CODES)]
        best, icode = max(results, key=lambda item: (item[0], -abs(item[1] - 7)))
        if not math.isnan(best):
            codes[band], scores[band] = icode, best
    served_bands = [band for band in range(BANDS) if codes[band] is not None]
    if not served_bands:
        raise ModelError("no band serves any frequency of the sweep at any corner")
    for band in range(BANDS):
        if codes[band] is None:
            nearest = min(served_bands, key=lambda other: (abs(other - band), other))
            codes[band] = codes[nearest]
    return codes, scores


def write_trim(codes, runs, path=TRIM_PATH):
    table = ", ".join(f"4'd{code}" for code in codes)
    Path(path).write_text(f"// generated by python3 -m vibra.model --trim from the fits of {runs}; do not edit\n"
                          f"localparam logic [3:0] TRIM_RESET [0:{BANDS - 1}] = '{{{table}}};\n")


def read_trim(path=TRIM_PATH):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    found = re.findall(r"TRIM_RESET\s*\[0:7\]\s*=\s*'\{([^}]*)\}", path.read_text())
    values = [re.fullmatch(r"\s*4'd(\d+)\s*", item) for item in found[0].split(",")] if len(found) == 1 else []
    if len(values) != BANDS or not all(values) or any(int(value.group(1)) >= CODES for value in values):
        raise ModelError(f"{path} holds no table of eight 4-bit codes")
    return [int(value.group(1)) for value in values]


def trim_main(paths):
    fits = [Fit.load(path) for path in paths]
    corners = [fit.corner for fit in fits]
    if len(set(corners)) != len(corners):
        raise ModelError(f"the fits repeat a corner: {corners}")
    missing = sorted({"tt", "ss_hot", "ff_cold"} - set(corners))
    if missing:
        print(f"no fit for {', '.join(missing)}: the table holds only at {', '.join(corners)}", file=sys.stderr)
    codes, scores = choose_trim(fits)
    for band, (code, value) in enumerate(zip(codes, scores)):
        found = bandwidths(fits, band, code)
        if not found:
            print(f"band {band}: serves no frequency, icode {code} from its neighbour", file=sys.stderr)
            continue
        verdict = "inside" if value >= 1 else "CONFLICT: no single code holds every corner"
        print(f"band {band}: icode {code}, {min(found) / 1e6:.1f} to {max(found) / 1e6:.1f} MHz over "
              f"{len(found)} corner frequencies, {verdict}", file=sys.stderr)
    write_trim(codes, "; ".join(fit.run or fit.corner for fit in fits))
    print(f"wrote {TRIM_PATH}", file=sys.stderr)


# bench

def window_margin(fit, band, vctrl):
    """Distance of a lock at vctrl from the window, whose bottom is the lowest vctrl at which band passes a clock."""
    return min(vctrl - max(fit.vbottom, fit.lowest(band)), fit.window_top - vctrl)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibra.model")
    parser.add_argument("--save-fit", metavar="PATH", help="also write the corner's fit to PATH")
    parser.add_argument("--trim", nargs="+", metavar="FIT", help="write the trim table from the corner fits")
    args = parser.parse_args(argv)
    if args.trim:
        trim_main(args.trim)
        return

    # both import this module, so they are imported here
    from . import logic, noise

    env = spice.corner()
    folder = Path(env["dir"]).resolve()
    fit, cpu = fit_corner(env, folder)
    fit_path = folder / f"fit_{env['corner']}.json"
    fit.save(fit_path)
    if args.save_fit:
        fit.save(args.save_fit)
    trim = read_trim()

    found = []
    for frequency in TRIM_FREQUENCIES:
        band = search(fit, frequency)
        if band is None:
            raise ModelError(f"band 0 is late at vpre for {frequency / 1e9:.2f} GHz")
        a = loop_gain(fit, frequency, band, trim[band])
        found.append(bandwidth(a, frequency))
        print(f"{frequency / 1e9:.2f} GHz: band {band}, icode {trim[band]}, a {a:.4f}, "
              f"bandwidth {found[-1] / 1e6:.2f} MHz", file=sys.stderr)
    print(f"bandwidth_mhz = {min(found) / 1e6:.3f}")
    print(f"bandwidth_mhz = {max(found) / 1e6:.3f}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    records = logic.sweep(fit_path, SWEEP, folder=folder / "logic")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    rtl = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    cpu += rtl
    print(f"controller sweep: {rtl:.1f} s of simulator CPU", file=sys.stderr)
    for record in records:
        print(f"{record['fref'] / 1e9:.2f} GHz: band {record['band']}, icode {record['icode']}, "
              f"lock {record['lock_ns']} ns, lock vctrl {record['lock_vctrl']}", file=sys.stderr)
    failed = [record["fref"] for record in records if record["lock_ns"] is None]
    if failed:
        print(f"no lock at {', '.join(f'{value / 1e9:.2f}' for value in failed)} GHz; lock_ns and "
              f"vctrl_margin_mv not printed", file=sys.stderr)
    else:
        print(f"lock_ns = {max(record['lock_ns'] for record in records):.1f}")
        margins = [window_margin(fit, record["band"], record["lock_vctrl"]) for record in records]
        print(f"vctrl_margin_mv = {min(margins) * 1e3:.1f}")
    print(f"harmonic_locks = {sum(bool(record['harmonic']) for record in records)}")

    band = search(fit, 2e9)
    a = loop_gain(fit, 2e9, band, trim[band])
    result = noise.jitter(env, folder / "noise", fit, 2e9, a, band)
    noise.write_spectra(folder / "noise" / "jitter_spectra.csv", result["spectra"])
    cpu += result["cpu_s"]
    print(f"jitter_ps = {result['total_s'] * 1e12:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
