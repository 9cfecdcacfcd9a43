import argparse
from concurrent import futures
import dataclasses
import heapq
import itertools
import json
import math
import os
import re
import resource
import sys
import threading
from pathlib import Path

import numpy as np

from . import arbiter, delay_line, measure, spice

BANDS = 8
CODES = 16
# units that the pump's fixed group and dump capacitor hold at every code; icode adds its own
PUMP_FIXED_UNITS = 5
SKEW_SETTINGS = 3
BAND_TEST_WSEL = 2
BANDWIDTH_LOW = 30e6
BANDWIDTH_HIGH = 60e6
SWEEP = np.round(np.arange(1.8e9, 2.2e9 + 1e6, 10e6))
WIDE = np.round(np.arange(1.4e9, 2.8e9 + 1e6, 10e6))
TRIM_PATH = spice.ROOT / "rtl" / "trim.svh"
# simulations side by side, one ngspice thread each; VIBRA_WORKERS sets another count on a shared machine
WORKERS = 4
THREADS = 32
# ranks of waiting simulations: the line and arbiter fits hold up the most, then the noise runs, then the other
# fits, then the delay-line bench's line
FIRST, NOISE, LATE, LAST = range(4)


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
    charge_factor: tuple = ()
    charge_gain: float = 1.0
    bias_lag: float = 0.0
    motion: tuple = ()
    motion_code: int = 7

    def __post_init__(self):
        try:
            self.vctrl = np.asarray(self.vctrl, dtype=float)
            self.cell_delay = np.asarray([[math.inf if v is None else v for v in row] for row in self.cell_delay],
                                         dtype=float)
            self.pump_up = np.asarray(self.pump_up, dtype=float)
            self.pump_dn = np.asarray(self.pump_dn, dtype=float)
            self.skew = tuple(float(s) for s in self.skew)
            self.charge_factor = tuple(float(f) for f in self.charge_factor)
            self.motion = tuple(float(m) for m in self.motion)
            for name in ("vdd", "c_loop", "leak", "overlap", "offset", "sampling", "vpre", "vbottom", "window_top",
                         "charge_gain", "bias_lag"):
                setattr(self, name, float(getattr(self, name)))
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
                  self.vbottom, self.window_top, *self.skew, *self.charge_factor, self.charge_gain, self.bias_lag,
                  *self.motion]
        if not all(math.isfinite(value) for value in finite):
            raise ModelError("scalar fields must be finite")
        if not all(factor > 0 for factor in (*self.charge_factor, self.charge_gain)) or self.bias_lag < 0:
            raise ModelError("charge factors and gain must be positive, the bias lag not negative")
        if self.vdd <= 0 or self.c_loop <= 0 or self.overlap < 0:
            raise ModelError("vdd and c_loop must be positive, overlap not negative")
        if self.motion_code not in range(CODES):
            raise ModelError(f"motion code {self.motion_code} outside 0 to {CODES - 1}")
        if self.motion and not (self.c_loop - self.motion[0] > 0 and self.c_eff(CODES - 1) > 0):
            raise ModelError(f"the pump's motion response {sum(self.motion_at(CODES - 1)) * 1e15:.1f} fF leaves no "
                             f"loop capacitance")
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

    def motion_at(self, icode):
        """Motion response at icode: the step's own share is the node's capacitance, and the later shares, from
        the dump capacitor that the matching loop moves, follow its units."""
        if not 0 <= icode < CODES:
            raise ModelError(f"icode {icode} outside 0 to {CODES - 1}")
        if not self.motion:
            return ()
        scale = (PUMP_FIXED_UNITS + icode) / (PUMP_FIXED_UNITS + self.motion_code)
        return (self.motion[0],) + tuple(share * scale for share in self.motion[1:])

    def c_eff(self, icode):
        """Loop capacitance at icode for a vctrl that moves slowly against the pump's motion response."""
        return self.c_loop - sum(self.motion_at(icode))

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

    def charge_scale(self, comparison):
        """Charge that the pump delivers at the comparison'th comparison after release, as a share of I*e."""
        if comparison < 1:
            raise ModelError(f"comparison {comparison} before release")
        if comparison <= len(self.charge_factor):
            return self.charge_factor[comparison - 1]
        return self.charge_gain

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
        data["charge_factor"] = list(self.charge_factor)
        data["motion"] = list(self.motion)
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
    comparison at that same ck000 edge, seen through the bias's lag. The detector pairs edges as the flops do, so
    a line longer than a period slips cycles as the circuit would. Each comparison delivers the pump's fitted
    share of I*(e - offset), which is small just after release and settles to charge_gain. A vctrl step draws
    charge from the pump at the comparisons that follow (motion[k] per volt, k comparisons on), as the matching
    loop moves the dump node after vctrl.
    """

    def __init__(self, fit, fref, duty=0.5, vctrl=None):
        if not fref > 0 or not 0 < duty < 1:
            raise ModelError(f"reference {fref} Hz at duty {duty} is not a clock")
        self.fit, self.period, self.duty = fit, 1 / fref, duty
        self.vctrl = fit.vpre if vctrl is None else float(vctrl)
        self.bias = self.vctrl
        self.ready = False
        self.cycles = 0
        self.comparisons = 0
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
        self._scale = fit.charge_gain
        self._moves = []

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
            self._charge += self._scale * (up * (reset - self._up) - dn * (reset - self._dn)
                                           - (up + dn) / 2 * self.fit.offset)
            # the flops stay in reset about one more overlap, and an edge in that time is lost
            self._blank = reset + self.fit.overlap
            self._up = self._dn = None

    def _run_until(self, horizon, events, currents):
        for time, which in sorted(events):
            if time <= horizon:
                self._edge(time, which, currents)
        up, dn = currents
        if self._up is not None and self._up < horizon:
            self._charge += self._scale * up * (horizon - self._up)
            self._up = horizon
        if self._dn is not None and self._dn < horizon:
            self._charge -= self._scale * dn * (horizon - self._dn)
            self._dn = horizon

    def _follow(self):
        """vctrl that the line's edge launched now sees, and the bias one period on, through a first-order lag.

        Cell k of the line passes the edge about (k + 1/2) T/8 after launch, so the line sees the mean of the
        bias over those instants.
        """
        lag = self.fit.bias_lag
        if lag == 0:
            self.bias = self.vctrl
            return self.vctrl
        cells = np.exp(-(np.arange(8) + 0.5) * self.period / 8 / lag).mean()
        seen = self.vctrl + (self.bias - self.vctrl) * cells
        self.bias = self.vctrl + (self.bias - self.vctrl) * math.exp(-self.period / lag)
        return float(seen)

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
            self.comparisons = 0
        elif not self.ready:
            self.ready = hidden = True
            self._scale = fit.charge_scale(1)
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
                self.comparisons += 1
                self._scale = fit.charge_scale(self.comparisons)
            self._run_until(horizon, events, currents)
            motion = fit.motion_at(icode) or (0.0,)
            follow = sum(share * move for share, move in zip(motion[1:], reversed(self._moves)))
            before = self.vctrl
            self.vctrl += (self._charge + fit.leak * period + follow) / (fit.c_loop - motion[0])
            self.vctrl = min(max(self.vctrl, 0.0), fit.vdd)
            self._moves = (self._moves + [self.vctrl - before])[-len(motion):]
        else:
            self.vctrl = fit.vpre
            self._moves = []
            self._up = self._dn = None
            self._blank = -math.inf
        self._charge = 0.0

        self.band = band
        self.delay = fit.line_delay(self._follow(), band)
        if math.isfinite(self.delay):
            arrival = now + self.delay
            if arrival <= horizon:
                if self.ready:
                    self._run_until(horizon, [(arrival, "fb")], fit.pump(self.vctrl, icode))
            else:
                self._arrivals.append(arrival)


# loop figures

def loop_gain(fit, fref, band, icode):
    """a = g I_cp K_d / C at the lock point, with I_cp the mean of up and down, g the pump's settled gain and C the
    loop capacitor less the pump's motion response."""
    period = 1 / fref
    vctrl = fit.lock_vctrl(period, band)
    if vctrl is None:
        raise ModelError(f"band {band} cannot reach {period * 1e12:.1f} ps at {fit.corner}")
    up, dn = fit.pump(vctrl, icode)
    return fit.charge_gain * (up + dn) / 2 * fit.gain(vctrl, band) / fit.c_eff(icode)


def lag_filter(fref, lag):
    """(m, r) of the bias lag per cycle: the line sees vctrl + (bias - vctrl) m, and the bias keeps r of its gap."""
    if lag == 0:
        return 0.0, 0.0
    period = 1 / fref
    return float(np.exp(-(np.arange(8) + 0.5) * period / 8 / lag).mean()), math.exp(-period / lag)


def response(a, fref, lag, frequency):
    """|H| of the loop at frequency.

    H = a L z^-1 / (1 - z^-1 + a L z^-1), with the lag's L = (1 - m) + m (1 - r) z^-1 / (1 - r z^-1).
    """
    m, r = lag_filter(fref, lag)
    z = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / fref)
    follow = (1 - m) + m * (1 - r) * z / (1 - r * z)
    return np.abs(a * follow * z / (1 - z + a * follow * z))


def bandwidth(a, fref, lag=0.0):
    """-3 dB frequency of the loop's phase response, inf if it never falls 3 dB below Nyquist.

    With no lag H(z) = a z^-1 / (1 - (1 - a) z^-1) and the frequency has a closed form; with the bias's lag it is
    found on the unit circle.
    """
    if not 0 < a < 2:
        raise ModelError(f"loop gain a = {a:.4f} is not stable")
    if lag == 0:
        if a >= 1:
            cosine = -2.0
        else:
            cosine = (1 + (1 - a) ** 2 - 2 * a ** 2) / (2 * (1 - a))
        if cosine < -1:
            return math.inf
        return math.acos(min(cosine, 1.0)) / (2 * math.pi) * fref
    m, r = lag_filter(fref, lag)
    poles = np.roots([1, a * (1 - m) - (1 + r), r - a * (1 - m) * r + a * m * (1 - r)])
    if np.any(np.abs(poles) >= 1):
        raise ModelError(f"loop gain a = {a:.4f} with a bias lag of {lag * 1e9:.2f} ns is not stable")
    grid = np.linspace(0, fref / 2, 4001)
    below = np.nonzero(response(a, fref, lag, grid) < 1 / math.sqrt(2))[0]
    if not len(below):
        return math.inf
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(50):
        middle = (low + high) / 2
        if response(a, fref, lag, middle) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return float((low + high) / 2)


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
CELL_EDGE = 30e-12
# a band passes a clock when its measured edge settles within CELL_TAIL of its launch
CELL_TAIL = 600e-12
CELL_MARGIN = 20e-12
# the largest time step of the cell runs below vpre, which make model-method sets against 1 ps; the band test
# reads the line at vpre, where a tenth of a ps can move the band kept, so those runs keep 1 ps
CELL_STEP = 2e-12
VPRE_STEP = 1e-12
# vpre is taken in a running 2 GHz clock, as the delay-line bench takes it, from the last of CELL_RUNNING edges;
# the third edge is within 0.05% of the settled delay
CELL_RUNNING = 3
LINE_PERIOD = 500e-12
SAMPLING_PERIOD = 500e-12
SAMPLING_EDGE = 300e-12
SAMPLING_STOP = 1.0e-9
CHARGE_PERIOD = 500e-12
CHARGE_SKEWS = (-20e-12, -10e-12, 0.0)
# the pump starts idle from its operating point, so one idle cycle serves, and its comparisons have settled well
# before the last CHARGE_SETTLED of CHARGE_COMPARISONS; make model-method sets both against three idle cycles and
# twenty comparisons
CHARGE_IDLE = 1
CHARGE_COMPARISONS = 12
CHARGE_SETTLED = 6
# a fourth pump at zero skew sees its vctrl step by MOTION_STEP inside comparison MOTION_AT, the way the loop moves
# vctrl down from vpre; its matching loop has settled again within MOTION_CYCLES comparisons
MOTION_STEP = -0.01
MOTION_AT = 4
MOTION_CYCLES = 8
MOTION_EDGE = 0.4
LAG_PERIOD = 500e-12
LAG_STEP = 0.02
LAG_CYCLES = 3
LAG_HOLD = 2.4e-9
LAG_SETTLED = 1.6e-9
ARBITER_FREQUENCY = 2e9
ARBITER_NOMINAL = (0.0, 6e-12, -6e-12)
# at the reset codes the window edges lie between about 5 and 8 ps over the corners, so each ramp spans 4 ps
# either side of its setting's nominal edge
ARBITER_SPAN = 4e-12
ARBITER_STEP = 0.5e-12
ARBITER_GRID = np.arange(-ARBITER_SPAN, ARBITER_SPAN + ARBITER_STEP / 2, ARBITER_STEP)
ARBITER_COARSE_INDICES = np.arange(2, len(ARBITER_GRID), 4)
ARBITER_RETRIES = 2
START = 100e-12
EDGE = 15e-12


class Runs:
    """Simulations side by side, at most workers at once, each on one ngspice thread in a folder of its own.

    simulate starts a function whose simulations run one after another, and start a function that waits on
    simulations of its own; the latter takes no place while it waits. A waiting simulation of a lower rank goes
    first, so the runs that later ones wait on are not held up behind runs that nothing waits on.
    """

    def __init__(self, workers=None):
        self.workers = workers or int(os.environ.get("VIBRA_WORKERS", WORKERS))
        if self.workers < 1:
            raise ModelError(f"{self.workers} workers")
        self._free = self.workers
        self._queue = []
        self._order = itertools.count()
        self._changed = threading.Condition()
        self._threads = futures.ThreadPoolExecutor(max_workers=THREADS)

    def _take(self, rank):
        with self._changed:
            ticket = (rank, next(self._order))
            heapq.heappush(self._queue, ticket)
            self._changed.wait_for(lambda: self._free and self._queue[0] == ticket)
            heapq.heappop(self._queue)
            self._free -= 1
            self._changed.notify_all()

    def _give(self):
        with self._changed:
            self._free += 1
            self._changed.notify_all()

    def simulate(self, function, *args, rank=FIRST):
        def job():
            self._take(rank)
            try:
                return function(*args)
            finally:
                self._give()
        return self._threads.submit(job)

    def start(self, function, *args):
        return self._threads.submit(function, *args)

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self._threads.shutdown(wait=True, cancel_futures=True)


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


def initial_conditions(text, vdd, points, prefix="", midrail=True, index=1):
    """.ic lines holding the supply, the midrail and the bias at each of points, from the log of the bias run.

    prefix names the instance that holds the bias in the deck that takes the lines, as in "x." for x.xbias; the
    first point is the bias run's point index.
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
    for index, value in enumerate(points, index):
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


def band_delay(table, fall, stop):
    """Delay of the measured cell from its first input rise after fall, and the time at which its output then
    reaches 0.9 vdd.

    The band passes the clock when the fall before brought its input and output near ground before the measured
    rise and the output then reaches near vdd before stop; otherwise its delay is inf and the time None.
    """
    time, signal_in, signal_out = table["time"], table["v(in)"], table["v(out)"]
    vdd = float(np.max(signal_in))
    rises = measure.crossings(time, signal_in, vdd / 2)
    rises = rises[rises > fall]
    if not len(rises):
        return math.inf, None
    outs = measure.crossings(time, signal_out, vdd / 2)
    outs = outs[outs > rises[0]]
    if not len(outs) or outs[0] >= stop:
        return math.inf, None
    before = (time > fall) & (time < rises[0])
    if max(signal_in[before].min(), signal_out[before].min()) > 0.1 * vdd:
        return math.inf, None
    highs = measure.crossings(time, signal_out, 0.9 * vdd)
    highs = highs[highs > outs[0]]
    if not len(highs) or highs[0] >= stop:
        return math.inf, None
    return float(outs[0] - rises[0]), float(highs[0])


def cell_timing(index, settled=None, edge=CELL_EDGE):
    """Reference edges, period, launch of the measured edge and stop of the run at point index, the first edge at
    edge.

    settled is the time that the band's edge took to settle from its launch at the point below, where the cell is
    slower, so the run stops CELL_MARGIN after that; without it the run has CELL_TAIL after the launch.
    """
    if index == CELL_POINTS - 1:
        edges, period = edge + LINE_PERIOD * np.arange(CELL_RUNNING), LINE_PERIOD
    else:
        edges, period = np.array([edge]), CELL_PERIOD
    launch = float(edges[-1] + period / 2)
    tail = CELL_TAIL if settled is None else min(CELL_TAIL, settled + CELL_MARGIN)
    return edges, period, launch, launch + tail


def band_run(env, folder, text, value, index, band, settled=None, edge=CELL_EDGE, step=None):
    """Delay of the loaded cell in band at point index of the bias run's log, and the time its edge took to settle.

    A run cut short by settled that shows no settled edge is run again with the whole tail.
    """
    if step is None:
        step = VPRE_STEP if index == CELL_POINTS - 1 else CELL_STEP
    edges, period, launch, stop = cell_timing(index, settled, edge)
    params = {"vctrl": value, "stop": stop, "tmax": step}
    params |= {f"band{k}": bit for k, bit in enumerate(_bits(band, 3))}
    state = initial_conditions(text, env["vdd"], [value], prefix="x.", index=index + 1)
    source = _source("vsrc", "src", edges, period, stop)
    _, cpu = _checked(env, "model_cell.sp", folder, params, [source] + state)
    delay, high = band_delay(measure.read_table(Path(folder) / "model_cell.txt"), edges[-1], stop)
    if high is None and stop < launch + CELL_TAIL:
        (delay, took), seconds = band_run(env, folder, text, value, index, band, edge=edge, step=step)
        return (delay, took), cpu + seconds
    return (delay, None if high is None else high - launch), cpu


def cell_run(env, folder, pump, runs):
    """Cell delay in every band at each vctrl point, each band's chain on its own bias in a run of its own.

    The points run from the lowest vctrl up, the bands of a point side by side, and each band's run stops soon
    after its edge would have settled at the point below.
    """
    folder = Path(folder) / "cell"
    points = cell_points(env["vdd"], pump["vtop"])
    text, cpu = runs.simulate(_checked, env, "model_bias.sp", folder / "bias",
                              {f"v{index + 1}": value for index, value in enumerate(points)}).result()
    delays = np.full((BANDS, len(points)), math.inf)
    settled = [None] * BANDS
    for index, value in enumerate(points):
        jobs = [runs.simulate(band_run, env, folder / f"point{index + 1}" / f"band{band}", text, value, index, band,
                              settled[band]) for band in range(BANDS)]
        for band, job in enumerate(jobs):
            (delays[band, index], settled[band]), seconds = job.result()
            cpu += seconds
    return np.array(points), delays, cpu


def edge_rise(time, voltage, edge, vdd):
    """20 to 80% rise time of the rising edge that crosses half supply at edge."""
    lows = measure.crossings(time, voltage, 0.2 * vdd)
    highs = measure.crossings(time, voltage, 0.8 * vdd)
    lows, highs = lows[lows <= edge], highs[highs >= edge]
    if not len(lows) or not len(highs):
        raise measure.MeasureError(f"the edge at {edge * 1e12:.1f} ps does not pass 20 and 80% of the supply")
    return float(highs[0] - lows[-1])


def sampling_run(env, folder, vlock, band):
    """Sampling edge after ck000 minus half a cell, from the front end and twin path at vlock in band, and the
    ramp (0 to vdd) of a line tap, from the 20 to 80% rise of ck045."""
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
    ramp = edge_rise(table["time"], table["v(ck045)"], edges["ck045"], env["vdd"]) / 0.6
    return sampling, ramp, cpu


def comparison_charges(time, current, edges, period):
    """Charge into vctrl in each comparison window, from a quarter period before each reference edge."""
    return np.array([measure.average(time, current, edge - period / 4, edge + 3 * period / 4) * period
                     for edge in edges])


def charge_fit(skews, charges, currents, settled=CHARGE_SETTLED):
    """Per-comparison factor, settled gain and offset from the charge of each comparison at each skew.

    charges[s][k] is the charge of comparison k at skew s (fb after ref positive) and currents[s][k] the pump
    current there. A straight line through the skews gives each comparison's charge per second of skew as a share
    of the current; the gain is the mean share over the last settled comparisons and the offset is the skew that
    nulls their mean charge.
    """
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    currents = np.broadcast_to(np.asarray(currents, dtype=float), charges.shape) if charges.ndim == 2 else currents
    if skews.ndim != 1 or len(skews) < 2 or len(set(skews.tolist())) != len(skews):
        raise measure.MeasureError("the charge fit needs at least 2 distinct skews")
    if charges.ndim != 2 or charges.shape[0] != len(skews) or charges.shape[1] <= settled:
        raise measure.MeasureError(f"charges must be {len(skews)} rows of more than {settled} comparisons")
    if not np.all(np.isfinite(charges)) or not np.all(currents > 0):
        raise measure.MeasureError("charges must be finite and the currents positive")
    slopes, intercepts = np.polyfit(skews, charges / currents, 1)
    if np.any(slopes <= 0):
        first = int(np.argmax(slopes <= 0)) + 1
        raise measure.MeasureError(f"comparison {first} delivers no charge of the skew's sign")
    gain = float(np.mean(slopes[-settled:]))
    offset = float(-np.mean(intercepts[-settled:]) / gain)
    return slopes, gain, offset


def motion_response(held, stepped, first, count, step):
    """Charge into vctrl per volt of a vctrl step at each of count comparisons from first, the one the step falls
    in, as the difference of a stepped pump from a held one at the same skew."""
    held, stepped = np.asarray(held, dtype=float), np.asarray(stepped, dtype=float)
    if held.ndim != 1 or held.shape != stepped.shape or not np.all(np.isfinite(held)) or \
            not np.all(np.isfinite(stepped)):
        raise measure.MeasureError("the held and stepped charges must be finite tracks of one length")
    if not step or first < 1 or first + count > len(held):
        raise measure.MeasureError(f"a step of {step} V in comparison {first} leaves no {count} comparisons "
                                   f"of {len(held)}")
    before = np.max(np.abs(stepped[:first] - held[:first]))
    if before > 0.05 * np.max(np.abs(stepped[first:first + count] - held[first:first + count])):
        raise measure.MeasureError(f"the two pumps differ by {before * 1e18:.1f} aC before the step")
    return tuple(float(value) for value in (stepped[first:first + count] - held[first:first + count]) / step)


def _table(env, deck, folder, params, extra, name):
    """Run a deck of benches/ that writes the table name, and read it."""
    _, cpu = _checked(env, deck, folder, params, extra)
    return measure.read_table(Path(folder) / name), cpu


def charge_run(env, folder, fit, vlock, icode, runs, idle=CHARGE_IDLE, comparisons=CHARGE_COMPARISONS,
               motion_at=MOTION_AT):
    """Pump charge per comparison from release at CHARGE_SKEWS, the overlap of up and dn at zero skew, and the
    charge that a vctrl step draws at the comparisons after it.

    Detector and pump run with the matching loop closed and vctrl held at vlock, where the current is the pump's
    fitted current; start rises between reference edges after idle cycles, the next edge is hidden and sets ready,
    and the edges after it compare. Each skew, and a pump at zero skew whose vctrl steps in comparison motion_at, is
    a run of its own. The drivers invert, so the sources fall at the edges.
    """
    folder = Path(folder) / "charge"
    period = CHARGE_PERIOD
    cycles = idle + 1 + comparisons
    edges = START + period / 2 + period * np.arange(cycles)
    stop = edges[-1] + period
    release = edges[idle] - period / 2
    vlock = round(vlock, 4)
    params = {"vlock": vlock, "release": release, "stop": stop}
    params |= {f"icode{k}": bit for k, bit in enumerate(_bits(icode, 4))}
    compared = edges[idle + 1:]
    step = compared[motion_at] + MOTION_EDGE * period
    held = f"vc c 0 {vlock}"
    stepped = f"vc c 0 pwl(0 {vlock} {step:.6g} {vlock} {step + EDGE:.6g} {vlock + MOTION_STEP:.4f})"
    text, cpu = runs.simulate(_checked, env, "model_bias.sp", folder / "bias",
                              {f"v{index}": vlock for index in range(1, 6)}, rank=LATE).result()
    state = initial_conditions(text, env["vdd"], [vlock], prefix="x.", midrail=False)[0]
    state = state.replace(f"v(vctrl)={vlock:.6g}", f"v(c)={vlock:.6g}")

    names = [f"skew{index}" for index in range(len(CHARGE_SKEWS))] + ["step"]
    plan = [(skew, held) for skew in CHARGE_SKEWS] + [(0.0, stepped)]
    jobs = [runs.simulate(_table, env, "model_charge.sp", folder / name, params,
                          [_source("vsrc", "src", edges - period / 2, period, stop),
                           _source("vfb", "fb", edges + skew - period / 2, period, stop), vctrl, state],
                          "model_charge.txt", rank=LATE)
            for name, (skew, vctrl) in zip(names, plan)]
    tables = []
    for name, job in zip(names, jobs):
        table, seconds = job.result()
        cpu += seconds
        readies = measure.crossings(table["time"], table["v(ready)"], env["vdd"] / 2)
        if len(readies) != 1 or not edges[idle] < readies[0] < edges[idle] + period / 2:
            raise measure.MeasureError(f"{folder / name}: ready rises at {readies * 1e12} ps, not once after the "
                                       f"edge at {edges[idle] * 1e12:.0f} ps")
        tables.append(table)

    current = sum(fit.pump(vlock, icode)) / 2
    charges = [comparison_charges(table["time"], table["i(vc)"], compared, period) for table in tables]
    moved = len(CHARGE_SKEWS)
    factors, gain, offset = charge_fit(CHARGE_SKEWS, charges[:moved], current)
    zero = CHARGE_SKEWS.index(0.0)
    motion = motion_response(charges[zero], charges[moved], motion_at, MOTION_CYCLES, MOTION_STEP)

    begin, end = compared[-CHARGE_SETTLED] - period / 4, compared[-1] + 3 * period / 4
    table, level = tables[zero], env["vdd"] / 2
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(table["time"], table[name], level)
        falls = measure.crossings(table["time"], table[name], level, "fall")
        for rise in rises[(rises > begin) & (rises < end)]:
            later = falls[falls > rise]
            if len(later):
                widths.append(later[0] - rise)
    if len(widths) < CHARGE_SETTLED:
        raise measure.MeasureError(f"{folder / names[zero]}: {len(widths)} up and dn pulses in the last "
                                   f"{CHARGE_SETTLED} comparisons")
    return {"factors": factors, "gain": gain, "offset": offset, "overlap": float(np.mean(widths)),
            "charges": np.array(charges[:moved]), "current": current, "motion": motion}, cpu


def cell_samples(time, inputs, outputs, level):
    """(time, delay) of each rising edge through a cell: the delay to the next output rise, at its midpoint."""
    rises = measure.crossings(time, inputs, level)
    outs = measure.crossings(time, outputs, level)
    samples = []
    for rise in rises:
        later = outs[outs > rise]
        if len(later):
            samples.append(((rise + later[0]) / 2, later[0] - rise))
    return samples


def lag_fit(times, delays, step, settled=LAG_SETTLED):
    """Time constant of a first-order lag from cell delays sampled around a vctrl step at time step.

    The samples before the step set the first level; the lag and the final level are those whose exponential best
    fits every sample after it, the level by least squares for each lag and the lag by golden section. Samples
    must reach settled past the step.
    """
    times, delays = np.asarray(times, dtype=float), np.asarray(delays, dtype=float)
    before = delays[times < step]
    after = times > step
    late = int(np.sum(times > step + settled))
    if len(before) < 2 or late < 2 or after.sum() - late < 2:
        raise measure.MeasureError(f"the lag fit needs 2 samples before the step, 2 settled and 2 between, "
                                   f"got {len(before)}, {late} and {after.sum() - late}")
    first = float(np.mean(before))
    elapsed, moved = times[after] - step, delays[after] - first
    spread = max(float(np.std(before)), float(np.std(delays[times > step + settled])), 1e-15)
    if abs(np.mean(moved[elapsed > settled])) < 10 * spread:
        raise measure.MeasureError(f"the step moves the delay by {np.mean(moved[elapsed > settled]) * 1e12:.3f} ps, "
                                   f"inside its spread")

    def level(lag):
        rise = 1 - np.exp(-elapsed / lag)
        return float(np.sum(moved * rise) / np.sum(rise ** 2)), rise

    def error(lag):
        change, rise = level(lag)
        return float(np.sum((moved - change * rise) ** 2))

    low, high = 1e-12, settled
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        inner_low, inner_high = high - ratio * (high - low), low + ratio * (high - low)
        if error(inner_low) < error(inner_high):
            high = inner_high
        else:
            low = inner_low
    lag = (low + high) / 2
    if lag > 0.9 * settled:
        raise measure.MeasureError(f"the delay has not settled {settled * 1e9:.1f} ns after the step")
    return lag, first, first + level(lag)[0]


def lag_run(env, folder, vlock, band):
    """Lag of the cell delay behind a vctrl step of LAG_STEP down through vlock, two chains half a period apart."""
    folder = Path(folder) / "lag"
    period = LAG_PERIOD
    step = START + (LAG_CYCLES + 0.2) * period
    stop = step + LAG_HOLD
    high, low = round(vlock + LAG_STEP / 2, 4), round(vlock - LAG_STEP / 2, 4)
    edges = START + period * np.arange(int((stop - START) / period) + 1)
    sources = [f"vc vctrl 0 pwl(0 {high} {step - EDGE / 2:.6g} {high} {step + EDGE / 2:.6g} {low})"]
    sources += [_source(f"vsrc{index}", f"src{index}", edges + index * period / 2, period, stop) for index in range(2)]
    text, cpu = _checked(env, "model_bias.sp", folder / "bias", {f"v{index}": high for index in range(1, 6)})
    nodes = {}
    for index in range(2):
        line = initial_conditions(text, env["vdd"], [high], prefix=f"x{index}.", midrail=index == 0)[0]
        nodes |= dict(item.split("=", 1) for item in line.split()[1:])
    sources.append(".ic " + " ".join(f"{node}={voltage}" for node, voltage in nodes.items()))
    params = {"stop": stop} | {f"band{k}": bit for k, bit in enumerate(_bits(band, 3))}
    _, seconds = _checked(env, "model_lag.sp", folder, params, sources)
    cpu += seconds
    table = measure.read_table(folder / "model_lag.txt")
    # each chain's first edge comes out of the operating point a few tenths of a ps early, so it is left out
    samples = []
    for index in range(2):
        samples += cell_samples(table["time"], table[f"v(i{index})"], table[f"v(o{index})"], env["vdd"] / 2)[1:]
    samples = sorted(samples)
    times, delays = zip(*samples)
    lag, first, last = lag_fit(times, delays, step)
    return {"lag": lag, "before": first, "after": last}, cpu


def arbiter_plan(skews, kvalue):
    """Guard cycle, then a rising run of skews for each setting in skews (name to skews), at the reset codes."""
    plan = [arbiter.cycle(kcode_value=kvalue)]
    for name, values in skews.items():
        plan += [arbiter.cycle(wsel=name, skew=float(value), kcode_value=kvalue, role=name) for value in values]
    return plan


def _arbiter_pass(env, folder, point, skews, kvalue):
    """late at each skew of each setting in skews from one run; returns name to (skew, late) pairs and CPU."""
    plan = arbiter_plan(skews, kvalue)
    rows, cpu = arbiter.run(env, folder, point, plan)
    arbiter.transistors(Path(folder) / "arbiter.sp")
    found = {name: [(row["skew"], row["late"]) for row in settings]
             for name, settings in arbiter.rows_by_role(plan, rows).items()}
    return found, cpu


def _threshold(pairs):
    skews, lates = zip(*sorted(pairs))
    return arbiter.threshold(skews, lates)


def arbiter_fine(index):
    """Indices of the grid that a fine run takes when the coarse run first reads late at its index'th skew, or
    never when index is past its last."""
    coarse = ARBITER_COARSE_INDICES
    low = coarse[index - 1] + 1 if index > 0 else 0
    high = coarse[index] if index < len(coarse) else len(ARBITER_GRID)
    return np.arange(low, high)


def arbiter_run(env, folder, vlock, band, ramp):
    """late threshold in tap skew of the settings none, wsel0 and wsel1, at the reset codes, vlock and band.

    Each threshold lies on ARBITER_GRID about its setting's nominal edge. A coarse run takes every fourth point of
    the grid, from the third, and must flip once, and a fine run takes the grid between the coarse skews around the
    flip, or beyond the outer one to the end of the grid, so the threshold is the one that a ramp over the whole
    grid gives. A setting whose flip lies beyond the grid is run again, moved by the grid's width towards the flip.
    """
    folder = Path(folder) / "arbiter"
    point = {"band": band, "frequency": ARBITER_FREQUENCY, "vctrl": round(vlock, 4), "ramp": ramp}
    kvalue = arbiter.kcode(ARBITER_FREQUENCY)
    centres = dict(zip(arbiter.WSEL, ARBITER_NOMINAL))
    found, cpu = {}, 0.0
    for attempt in range(ARBITER_RETRIES + 1):
        pending = {name: centre for name, centre in centres.items() if name not in found}
        if not pending:
            break
        coarse, seconds = _arbiter_pass(env, folder / f"coarse{attempt}", point,
                                        {name: centre + ARBITER_GRID[ARBITER_COARSE_INDICES]
                                         for name, centre in pending.items()}, kvalue)
        cpu += seconds
        skews = {}
        for name, pairs in coarse.items():
            lates = [late for _, late in sorted(pairs)]
            index, errors = arbiter.flip_fit(lates)
            if errors:
                raise measure.MeasureError(f"arbiter {name}: late does not turn on once as the skew rises: "
                                           f"{''.join('1' if late else '0' for late in lates)}")
            skews[name] = pending[name] + ARBITER_GRID[arbiter_fine(index)]
        fine, seconds = _arbiter_pass(env, folder / f"fine{attempt}", point, skews, kvalue)
        cpu += seconds
        for name in pending:
            try:
                found[name] = _threshold(coarse[name] + fine[name])
            except arbiter.OutOfRange as error:
                if attempt == ARBITER_RETRIES:
                    raise measure.MeasureError(f"arbiter {name}: {error}") from None
                centres[name] += error.direction * 2 * ARBITER_SPAN
    return tuple(found[name] for name in arbiter.WSEL), cpu


def loop_capacitor(env, path=spice.ROOT / "circuits" / "dll.sp"):
    """C_loop as the top netlist writes it, scaled to the corner."""
    scales = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
    found = re.findall(r"(?im)^Cloop\s+vctrl\s+\S+\s+\{([\d.]+)([fpn]?)\*cscale\}", Path(path).read_text())
    if len(found) != 1:
        raise ModelError(f"{path} holds no single Cloop on vctrl written as {{value*cscale}}")
    value, unit = found[0]
    return float(value) * scales[unit] * env["cscale"]


def fit_line(env, folder, pump, runs):
    """Fit of the line at the corner of env from its cell runs, with the pump's currents and the arbiter's nominal
    thresholds; returns the fit and the ngspice CPU seconds."""
    points, delays, cpu = cell_run(env, folder, pump, runs)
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
    return fit, cpu


def fit_blocks(env, folder, fit, pump, runs):
    """The fit of the line completed with the detector and pump, sampling, arbiter and bias runs at the 2 GHz lock,
    side by side; returns the fit and the ngspice CPU seconds."""
    folder = Path(folder)
    band = search(fit, 2e9)
    if band is None:
        raise measure.MeasureError(f"band 0 is late at vpre for 2 GHz at {env['corner']}")
    vlock = fit.lock_vctrl(1 / 2e9, band)
    if vlock is None:
        raise measure.MeasureError(f"band {band} cannot delay 500 ps at {env['corner']}")

    icode = 7
    charge_job = runs.start(charge_run, env, folder, fit, vlock, icode, runs)
    lag_job = runs.simulate(lag_run, env, folder, vlock, band, rank=LATE)
    sampling, ramp, cpu = runs.simulate(sampling_run, env, folder, vlock, band).result()
    skew, seconds = runs.simulate(arbiter_run, env, folder, vlock, band, ramp).result()
    cpu += seconds
    charge, seconds = charge_job.result()
    cpu += seconds
    lag, seconds = lag_job.result()
    cpu += seconds

    vctrl = pump["vctrl"]
    inside = (vctrl >= fit.vbottom) & (vctrl <= fit.window_top)
    leak = pump["idle"][inside][np.argmax(np.abs(pump["idle"][inside]))]
    fit = dataclasses.replace(fit, leak=float(leak), overlap=charge["overlap"], offset=charge["offset"],
                              skew=skew, sampling=sampling,
                              charge_factor=tuple(charge["factors"][:-CHARGE_SETTLED]), charge_gain=charge["gain"],
                              bias_lag=lag["lag"], motion=charge["motion"], motion_code=icode,
                              run=f"model bench at {env['corner']} in {_relative(folder)}")
    return fit, cpu


def fit_corner(env, folder, workers=None):
    """Fit of every block at the corner of env, from its own runs, workers of them side by side (WORKERS when
    None); returns the fit and the ngspice CPU seconds."""
    folder = Path(folder)
    with Runs(workers) as runs:
        pump, cpu = pump_run(env, folder)
        fit, seconds = fit_line(env, folder, pump, runs)
        cpu += seconds
        fit, seconds = fit_blocks(env, folder, fit, pump, runs)
    return fit, cpu + seconds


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
                found.append(bandwidth(loop_gain(fit, frequency, band, icode), frequency, fit.bias_lag))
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


def trim_frequencies(fits, band, frequencies=SWEEP, wide=WIDE):
    """Frequencies that judge band's code: the sweep, or the wide sweep when the band serves none of the sweep at any
    corner, since the controller can still keep it off the specified range."""
    if any(served(fit, frequencies)[band] for fit in fits):
        return frequencies
    return wide


def choose_trim(fits, frequencies=SWEEP, wide=WIDE):
    """icode for each band and its score; a band that serves nothing, even over the wide sweep, takes the code of
    the nearest band that does."""
    codes, scores = [None] * BANDS, [math.nan] * BANDS
    for band in range(BANDS):
        judged = trim_frequencies(fits, band, frequencies, wide)
        results = [(score(bandwidths(fits, band, icode, judged)), icode) for icode in range(CODES)]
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
        judged = trim_frequencies(fits, band)
        found = bandwidths(fits, band, code, judged)
        if not found:
            print(f"band {band}: serves no frequency from {WIDE[0] / 1e9:.1f} to {WIDE[-1] / 1e9:.1f} GHz at any "
                  f"corner, icode {code} from its neighbour", file=sys.stderr)
            continue
        where = "" if judged is SWEEP else (f" (serves nothing from 1.8 to 2.2 GHz, judged from "
                                            f"{WIDE[0] / 1e9:.1f} to {WIDE[-1] / 1e9:.1f} GHz)")
        verdict = "inside" if value >= 1 else "CONFLICT: no single code holds every corner"
        print(f"band {band}: icode {code}, {min(found) / 1e6:.1f} to {max(found) / 1e6:.1f} MHz over "
              f"{len(found)} corner frequencies{where}, {verdict}", file=sys.stderr)
    write_trim(codes, "; ".join(fit.run or fit.corner for fit in fits))
    print(f"wrote {TRIM_PATH}", file=sys.stderr)


# bench

def line_errors(fit, line):
    """Model line against the delay-line bench's line at vpre in each band, in percent of the bench's."""
    line = np.asarray(line, dtype=float)
    if line.shape != (BANDS,) or not np.all(np.isfinite(line)) or np.any(line <= 0):
        raise ModelError(f"the delay-line bench gave no line at vpre in every band: {line}")
    vpre = round(fit.vpre, 4)
    return np.array([(fit.line_delay(vpre, band) - delay) / delay * 100 for band, delay in enumerate(line)])


def disagreements(fit, line, frequencies=SWEEP, skew=None):
    """(frequency, model band, bench band) wherever the model's search keeps another band than the band test on
    the delay-line bench's line at vpre; None where band 0 already fails.

    The band test takes the arbiter's own threshold for the -6 ps setting, as the model's search does, so a
    difference is one of the lines; skew sets another threshold for the bench's test alone.
    """
    skew = -fit.skew[2] if skew is None else skew
    found = []
    for frequency in frequencies:
        try:
            tested = delay_line.search(line, 1 / frequency, skew)
        except measure.MeasureError:
            tested = None
        kept = search(fit, frequency)
        if kept != tested:
            found.append((float(frequency), kept, tested))
    return found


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
    trim = read_trim()
    with Runs() as runs:
        pump, cpu = pump_run(env, folder)
        vpre = round(pump["vtop"], 4)
        line_job = runs.simulate(delay_line.staircase, env, [(vpre, band) for band in range(BANDS)], "line", folder,
                                 rank=LAST)
        fit, seconds = fit_line(env, folder, pump, runs)
        cpu += seconds

        # the noise runs need only the line, so they start in the band that the nominal thresholds keep at 2 GHz,
        # and run again in the rare case that the arbiter's own thresholds keep another
        period = 1 / 2e9
        started = search(fit, 2e9)
        if started is None:
            raise measure.MeasureError(f"band 0 is late at vpre for 2 GHz at {env['corner']}")
        noise_job = runs.start(noise.noise_runs, env, folder / "noise", noise.lock_point(fit, period, started)[0],
                               started, trim[started], period, runs, NOISE)
        fit, seconds = fit_blocks(env, folder, fit, pump, runs)
        cpu += seconds
        measured = noise_job.result()
        cpu += sum(part["cpu"] for part in measured.values())
        noise_band = search(fit, 2e9)
        if noise_band is None:
            raise measure.MeasureError(f"band 0 is late at vpre for 2 GHz at {env['corner']}")
        if noise_band != started:
            print(f"the arbiter's thresholds keep band {noise_band} at 2 GHz, not {started}: the noise runs again",
                  file=sys.stderr)
            measured = noise.noise_runs(env, folder / "noise", noise.lock_point(fit, period, noise_band)[0],
                                        noise_band, trim[noise_band], period, runs, NOISE)
            cpu += sum(part["cpu"] for part in measured.values())
        line, _, _, seconds = line_job.result()
        cpu += seconds
    print(f"{runs.workers} simulations side by side", file=sys.stderr)

    fit_path = folder / f"fit_{env['corner']}.json"
    fit.save(fit_path)
    if args.save_fit:
        fit.save(args.save_fit)
    shares = ", ".join(f"{factor:.2f}" for factor in fit.charge_factor[:6])
    print(f"pump: first comparisons after release deliver {shares} of I*e, settled {fit.charge_gain:.3f}, "
          f"offset {fit.offset * 1e12:+.2f} ps, overlap {fit.overlap * 1e12:.1f} ps", file=sys.stderr)
    print(f"bias: lag {fit.bias_lag * 1e9:.3f} ns, 10 to 90% in {fit.bias_lag * math.log(9) * 1e9:.3f} ns",
          file=sys.stderr)
    print(f"pump: a vctrl step draws {', '.join(f'{share * 1e15:.1f}' for share in fit.motion)} fF at code "
          f"{fit.motion_code} at the comparisons from its own, {sum(fit.motion) * 1e15:.1f} fF in all against the "
          f"loop's {fit.c_loop * 1e15:.0f} fF", file=sys.stderr)
    print(f"arbiter at the reset codes: late from {fit.skew[0] * 1e12:+.2f} ps (none), {fit.skew[1] * 1e12:+.2f} ps "
          f"(wsel0), {fit.skew[2] * 1e12:+.2f} ps (wsel1)", file=sys.stderr)
    print(f"motion_ff = {sum(fit.motion) * 1e15:.2f}")
    print(f"pump_gain = {fit.charge_gain:.4f}")
    print(f"bias_lag_ns = {fit.bias_lag * 1e9:.4f}")

    # the delay-line bench's own measurement at vpre in every band
    errors = line_errors(fit, line)
    for band, (delay, error) in enumerate(zip(line, errors)):
        print(f"band {band} at vpre: model {fit.line_delay(round(fit.vpre, 4), band) * 1e12:.2f} ps, "
              f"delay-line bench {delay * 1e12:.2f} ps, {error:+.2f}%", file=sys.stderr)
    print(f"line_error_pct = {np.max(np.abs(errors)):.3f}")
    differ = disagreements(fit, line)
    nominal = disagreements(dataclasses.replace(fit, skew=(*fit.skew[:2], -delay_line.SKEW)), line)
    moved = disagreements(fit, line, skew=delay_line.SKEW)
    for frequency, kept, tested in differ:
        print(f"{frequency / 1e9:.2f} GHz: the model keeps band {kept}, the band test {tested}", file=sys.stderr)
    print(f"band test threshold: arbiter {fit.skew[2] * 1e12:+.2f} ps against the nominal "
          f"{-delay_line.SKEW * 1e12:+.2f} ps; both lines at the nominal threshold differ at {len(nominal)} points, "
          f"the model at the arbiter's against the bench at the nominal at {len(moved)}", file=sys.stderr)
    print(f"band_disagreements = {len(differ)}")
    print(f"band_disagreements_nominal = {len(nominal)}")
    print(f"band_threshold_moves = {len(moved)}")

    # bandwidth in the band that the search keeps, every 10 MHz
    # a point that no band serves can't lock, and the lock rows fail there
    found, unserved = [], []
    for frequency in SWEEP:
        band = search(fit, frequency)
        if band is None:
            unserved.append(frequency)
            continue
        a = loop_gain(fit, frequency, band, trim[band])
        found.append((bandwidth(a, frequency, fit.bias_lag), frequency, band, trim[band], a))
    if unserved:
        print(f"band 0 is late at vpre from {min(unserved) / 1e9:.2f} to {max(unserved) / 1e9:.2f} GHz "
              f"({len(unserved)} points): no bandwidth there", file=sys.stderr)
    if not found:
        raise ModelError("no band serves any point from 1.8 to 2.2 GHz")
    for name, (value, frequency, band, icode, a) in (("lowest", min(found)), ("highest", max(found))):
        print(f"bandwidth {name}: {value / 1e6:.2f} MHz at {frequency / 1e9:.2f} GHz, band {band}, icode {icode}, "
              f"a {a:.4f}", file=sys.stderr)
    print(f"bandwidth_mhz = {min(found)[0] / 1e6:.3f}")
    print(f"bandwidth_mhz = {max(found)[0] / 1e6:.3f}")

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

    a = loop_gain(fit, 2e9, noise_band, trim[noise_band])
    result = noise.jitter(env, folder / "noise", fit, 2e9, a, noise_band, trim[noise_band], measured)
    noise.write_spectra(folder / "noise" / "jitter_spectra.csv", result["spectra"])
    print(f"jitter_ps = {result['total_s'] * 1e12:.3f}")
    for scale in noise.FLICKER_SCALES[1:]:
        print(f"jitter_flicker{scale}_ps = {result['flicker_s'][scale] * 1e12:.3f}")
    print(f"simulator_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, measure.MeasureError, RuntimeError) as error:
        print(f"model: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        sys.exit(1)
