import dataclasses
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

from vibra.model import Fit, Loop

PLAN = json.loads(Path(os.environ["LOGIC_PLAN"]).read_text())
LOCKED = "00001111"
TWO_PERIODS = "00110011"
SHORT = "00000000"
OUTPUTS = ("clear_missing", "start", "band", "icode", "wsel", "lock", "lost", "calib_fail", "rdata")
MINUS = 2
WINDOW = 6e-12
LOCK_LIMIT_NS = 1000.0
SEQUENCE_CYCLES = 4 + 8 * 8 + 1 + 256
STATUS, CONTROL, BAND, ICODE, WORD, TRIM = 3, 0, 1, 2, 4, 5


def record(case, **figures):
    with open(PLAN["records"], "a") as handle:
        handle.write(json.dumps(dict(case=case, **figures)) + "\n")


def fit_of(corner):
    return Fit.load(PLAN["fits"][corner])


def expected_band(fit, fref):
    """Band that the search must keep: the one below the first that reads late at vpre and -6 ps."""
    period = 1 / fref
    for band in range(8):
        delay = fit.line_delay(fit.vpre, band)
        if delay >= period / 2 and delay - period > fit.skew[MINUS]:
            return band - 1
    return 7


class ScriptedLine:
    """Self-test inputs from a fixed error and word, for rules that the model can't reach on its own.

    During preset the band test reads early below first_late and late from it on; short bands read late with
    word 00000000, as a line shorter than half a period does.
    """

    def __init__(self, first_late=3, short=(), error=0.0, word=LOCKED, skew=(0.0, WINDOW, -WINDOW)):
        self.first_late, self.short, self.error, self.word_locked, self.skew = first_late, short, error, word, skew
        self.ready, self.vctrl, self.word, self.late = False, 0.0, SHORT, False

    def cycle(self, start, band, icode, wsel):
        self.ready = bool(start)
        if not self.ready and band in self.short:
            self.word, self.late = SHORT, True
        elif not self.ready:
            self.word, self.late = "00011111", band >= self.first_late
        else:
            self.word, self.late = self.word_locked, self.error > self.skew[wsel]


class Bench:
    """Closes the controller around an analog model: four reference cycles a clk4 cycle, outputs reach the loop
    one reference cycle after the rising edge, word and late are presented after the falling edge."""

    def __init__(self, dut, analog, fref):
        self.dut, self.analog, self.fref = dut, analog, fref
        self.half = round(2e12 / fref)
        self.applied = (0, 0, 0, 0)
        self.cycles = 0
        self.outputs = {}
        self.unknown = set()
        self.first = {}
        self.lock_state = None
        self.presented = (SHORT, False)

    def read(self):
        values = {}
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value)
            for bit, char in enumerate(text):
                if char not in "01":
                    self.unknown.add((name, bit))
            values[name] = int("".join(c if c in "01" else "0" for c in text), 2)
        return values

    def analog_cycle(self):
        start, band, icode, wsel = self.applied
        self.analog.cycle(bool(start), band, icode, wsel)

    async def rising(self):
        await Timer(1, "ps")
        self.dut.clk.value = 1
        await Timer(1, "ps")
        self.outputs = self.read()
        for name, value in self.outputs.items():
            if value and name not in self.first:
                self.first[name] = self.cycles
        if self.outputs["lock"] and self.lock_state is None:
            self.lock_state = (self.cycles, self.analog.vctrl)
        self.analog_cycle()
        out = self.outputs
        self.applied = (out["start"], out["band"], out["icode"], out["wsel"])
        self.analog_cycle()
        self.presented = (self.analog.word, self.analog.late)
        await Timer(self.half - 1, "ps")

    async def falling(self):
        self.dut.clk.value = 0
        await Timer(1, "ps")
        word, late = self.presented
        self.dut.word.value = int(word, 2)
        self.dut.late.value = int(late)
        self.analog_cycle()
        self.analog_cycle()
        await Timer(self.half - 2, "ps")

    async def step(self):
        await self.rising()
        await self.falling()
        self.cycles += 1

    async def reset(self):
        dut = self.dut
        for name in ("word", "late", "missing", "addr", "wdata", "write"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        dut.clk.value = 0
        await Timer(self.half, "ps")
        for _ in range(2):
            await self.step()
        dut.rst_n.value = 1
        self.cycles = 0
        self.first = {}
        self.lock_state = None

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            await self.step()
            if until is not None and until(self):
                return True
        return False

    async def write(self, addr, data):
        self.dut.addr.value = addr
        self.dut.wdata.value = data
        self.dut.write.value = 1
        await self.step()
        self.dut.write.value = 0

    async def read_register(self, addr):
        self.dut.addr.value = addr
        await Timer(1, "ps")
        return int(self.dut.rdata.value)

    def nanoseconds(self, cycles):
        return cycles * 4e9 / self.fref


def locked(bench):
    return bench.outputs.get("lock") == 1


def failed(bench):
    return bench.outputs.get("calib_fail") == 1


async def lock_from_reset(dut, fit, fref, duty=0.5):
    loop = Loop(fit, fref, duty)
    bench = Bench(dut, loop, fref)
    bench.released = []
    await bench.reset()

    def watch(b):
        if b.applied[0]:
            b.released.append(loop.error)
        return locked(b) or failed(b)

    await bench.run(SEQUENCE_CYCLES + 32, until=watch)
    lock_ns = bench.nanoseconds(bench.lock_state[0]) if bench.lock_state else None
    return bench, loop, lock_ns


def inside(fit, error):
    """Inside the window of the fitted arbiter, which is what lock can vouch for; the static error has rows of
    its own."""
    return fit.skew[MINUS] < error < fit.skew[1]


def why_not(bench, fit):
    """What kept lock low: a failed band test, or the error where the released loop stayed."""
    if not bench.released:
        return f"calib_fail in the band test at band {bench.outputs['band']}"
    settled = sum(bench.released[-8:]) / len(bench.released[-8:])
    return (f"released in band {bench.outputs['band']}, error stayed at {settled * 1e12:.2f} ps against "
            f"thresholds {fit.skew[1] * 1e12:+.2f} and {fit.skew[MINUS] * 1e12:+.2f} ps")


# lock from reset at each corner

@cocotb.test
@cocotb.parametrize(corner=("tt", "ss_hot", "ff_cold"), ghz=(1.8, 2.0, 2.2))
async def case_lock(dut, corner, ghz):
    fit, fref = fit_of(corner), ghz * 1e9
    bench, loop, lock_ns = await lock_from_reset(dut, fit, fref)
    band = bench.outputs["band"]
    held = await bench.run(32, until=lambda b: not locked(b))
    line = fit.line_delay(loop.vctrl, band) * fref
    record(f"lock {corner} {ghz} GHz", lock_ns=lock_ns, band=band, expected_band=expected_band(fit, fref),
           error_ps=loop.error * 1e12, line_periods=line, calib_fail=bench.outputs["calib_fail"],
           detail=f"band {band}, error {loop.error * 1e12:.2f} ps" if lock_ns else why_not(bench, fit))
    assert lock_ns is not None, why_not(bench, fit)
    assert lock_ns <= LOCK_LIMIT_NS, f"lock after {lock_ns:.0f} ns"
    assert band == expected_band(fit, fref), f"band {band}, expected {expected_band(fit, fref)}"
    assert not held, "lock fell within 32 cycles"
    assert inside(fit, loop.error) and line < 1.5, f"error {loop.error * 1e12:.2f} ps, line {line:.2f} T"


@cocotb.test
@cocotb.parametrize(duty=(0.47, 0.53))
async def case_lock_duty(dut, duty):
    fit, fref = fit_of("tt"), 2.2e9
    bench, loop, lock_ns = await lock_from_reset(dut, fit, fref, duty)
    record(f"lock tt 2.2 GHz duty {duty}", lock_ns=lock_ns, band=bench.outputs["band"],
           detail="" if lock_ns else why_not(bench, fit))
    assert lock_ns is not None, why_not(bench, fit)
    assert lock_ns <= LOCK_LIMIT_NS and inside(fit, loop.error)


# references outside the range

@cocotb.test
async def case_above_range(dut):
    fit = fit_of("tt")
    fref = 1.2 / fit.line_delay(fit.vpre, 0)
    bench, loop, lock_ns = await lock_from_reset(dut, fit, fref)
    fail_cycle = bench.first.get("calib_fail")
    record("above range", fref_ghz=fref / 1e9, calib_fail_cycle=fail_cycle, band=bench.outputs["band"],
           detail=f"calib_fail at band {bench.outputs['band']} after {fail_cycle} cycles at {fref / 1e9:.2f} GHz")
    assert fail_cycle is not None and lock_ns is None
    assert bench.outputs["band"] == 0 and "start" not in bench.first
    assert fail_cycle <= 4 + 8 + 2


@cocotb.test
async def case_below_range(dut):
    fit = fit_of("tt")
    longest = max(delay for delay in (fit.line_delay(v, 7) for v in fit.vctrl) if math.isfinite(delay))
    fref = 1 / (1.15 * longest)
    bench, loop, lock_ns = await lock_from_reset(dut, fit, fref)
    fail_cycle, start_cycle = bench.first.get("calib_fail"), bench.first.get("start")
    record("below range", fref_ghz=fref / 1e9, band=bench.outputs["band"], start_cycle=start_cycle,
           calib_fail_cycle=fail_cycle, detail=f"calib_fail at band {bench.outputs['band']} after {fail_cycle} "
           f"cycles, {None if start_cycle is None else fail_cycle - start_cycle} after release, at "
           f"{fref / 1e9:.3f} GHz")
    assert fail_cycle is not None and lock_ns is None
    assert bench.outputs["band"] == 7 and start_cycle is not None
    assert 255 <= fail_cycle - start_cycle <= 257


# band test rules

@cocotb.test
async def case_short_line(dut):
    fit, fref = fit_of("ff_cold"), 1.8e9
    short = fit.line_delay(fit.vpre, 0) < 0.5 / fref
    bench, loop, lock_ns = await lock_from_reset(dut, fit, fref)
    record("short line ff_cold 1.8 GHz", lock_ns=lock_ns, band=bench.outputs["band"],
           detail=f"band 0 at vpre is {fit.line_delay(fit.vpre, 0) * fref:.2f} T"
           f" ({'shorter' if short else 'not shorter'} than T/2)")
    assert not bench.first.get("calib_fail") and lock_ns is not None


@cocotb.test
async def case_short_word_reads_early(dut):
    line = ScriptedLine(first_late=3, short=(0, 1))
    bench = Bench(dut, line, 2e9)
    await bench.reset()
    await bench.run(SEQUENCE_CYCLES, until=lambda b: locked(b) or failed(b))
    assert bench.outputs["band"] == 2 and locked(bench), f"band {bench.outputs['band']}"


# lock rules

@cocotb.test
async def case_two_periods(dut):
    line = ScriptedLine(word=TWO_PERIODS)
    bench = Bench(dut, line, 2e9)
    await bench.reset()
    await bench.run(SEQUENCE_CYCLES + 8, until=failed)
    assert "lock" not in bench.first, f"a two-period line locked after {bench.first.get('lock')} cycles"
    assert failed(bench)


def natural_error(fit, fref, band, icode):
    loop = Loop(fit, fref)
    for _ in range(4):
        loop.cycle(False, band, icode, 0)
    errors = []
    for _ in range(512):
        loop.cycle(True, band, icode, 0)
        errors.append(loop.error)
    return sum(errors[-32:]) / 32


def with_error(fit, fref, error, arbiter_offset=0.0):
    """The fit with its offset moved until the model loop settles at error in the band of the search, and an
    arbiter of thresholds 0 and +-6 ps moved by arbiter_offset in place of the fitted one."""
    fit = dataclasses.replace(fit, skew=tuple(s + arbiter_offset for s in (0.0, WINDOW, -WINDOW)))
    band = expected_band(fit, fref)
    previous = None
    for _ in range(12):
        settled = natural_error(fit, fref, band, PLAN["trim"][band])
        if abs(settled - error) < 0.1e-12:
            break
        slope = 1.0
        if previous and settled != previous[1]:
            slope = max((settled - previous[1]) / (fit.offset - previous[0]), 0.2)
        previous = (fit.offset, settled)
        fit = dataclasses.replace(fit, offset=fit.offset + (error - settled) / slope)
    return fit


async def settled_error(dut, fit, fref):
    """Run from reset until lock or calib_fail; the mean error of the last 8 cycles with start high."""
    loop = Loop(fit, fref)
    bench = Bench(dut, loop, fref)
    await bench.reset()
    errors = []

    def watch(b):
        if b.applied[0]:
            errors.append(loop.error)
        return locked(b) or failed(b)

    await bench.run(SEQUENCE_CYCLES + 8, until=watch)
    settled = sum(errors[-8:]) / len(errors[-8:]) if errors else float("nan")
    return bench, settled


@cocotb.test
@cocotb.parametrize(error_ps=(10, -10))
async def case_error_outside(dut, error_ps):
    fit = with_error(fit_of("tt"), 2e9, error_ps * 1e-12)
    bench, settled = await settled_error(dut, fit, 2e9)
    record(f"error {error_ps} ps", settled_ps=settled * 1e12, detail=f"settled at {settled * 1e12:.2f} ps, "
           f"lock {'never rose' if 'lock' not in bench.first else 'rose'}")
    assert abs(settled * 1e12 - error_ps) < 0.5, "the loop did not settle at the intended error"
    assert "lock" not in bench.first and failed(bench)


@cocotb.test
@cocotb.parametrize(sign=(1, -1))
async def case_error_with_offset(dut, sign):
    offset = sign * 1.8e-12
    fit = with_error(fit_of("tt"), 2e9, sign * 4.5e-12, offset)
    bench, settled = await settled_error(dut, fit, 2e9)
    lock_ns = bench.nanoseconds(bench.lock_state[0]) if bench.lock_state else None
    record(f"error {sign * 4.5:+.1f} ps, arbiter thresholds moved {offset * 1e12:+.1f} ps", lock_ns=lock_ns,
           detail=f"settled at {settled * 1e12:.2f} ps, lock {'rose' if lock_ns else 'never rose'}")
    assert abs(settled - sign * 4.5e-12) < 0.5e-12, "the loop did not settle at the intended error"
    assert locked(bench)


# loss of lock

@cocotb.test
async def case_outside_after_lock(dut):
    line = ScriptedLine()
    bench = Bench(dut, line, 2e9)
    await bench.reset()
    await bench.write(CONTROL, 0b0001)
    await bench.run(SEQUENCE_CYCLES, until=locked)
    assert locked(bench)
    line.error = 10e-12
    turned = bench.cycles
    await bench.run(80, until=lambda b: b.outputs["lost"] == 1)
    after = bench.cycles - turned
    record("outside after lock", detail=f"lost {after} cycles after the error moved to +10 ps")
    assert bench.outputs["lost"] == 1 and 64 <= after <= 66, f"lost after {after} cycles"
    await bench.run(4)
    assert bench.outputs["start"] == 0 and not locked(bench)


@cocotb.test
async def case_wrong_word_after_lock(dut):
    line = ScriptedLine()
    bench = Bench(dut, line, 2e9)
    await bench.reset()
    await bench.run(SEQUENCE_CYCLES, until=locked)
    assert locked(bench)
    for wrong in (3, 4):
        line.word_locked = "00011111"
        await bench.run(wrong)
        line.word_locked = LOCKED
        await bench.run(4)
        if wrong == 3:
            assert bench.outputs["lost"] == 0 and locked(bench), "three wrong words set lost"
    assert bench.outputs["lost"] == 1, "four wrong words did not set lost"


@cocotb.test
async def case_stopped_reference(dut):
    fit, fref = fit_of("tt"), 2e9
    bench, loop, lock_ns = await lock_from_reset(dut, fit, fref)
    assert lock_ns is not None and bench.outputs["lost"] == 0
    await Timer(5, "ns")
    assert int(dut.lock.value) == 1
    dut.missing.value = 1
    await Timer(1, "ps")
    at_once = int(dut.lock.value) == 0
    await Timer(95, "ns")

    # the pump drained vctrl while the reference was away
    bench.analog = Loop(fit, fref, vctrl=fit.vbottom)
    loop = bench.analog
    cleared = lost_at = None
    relocked = False
    for cycle in range(SEQUENCE_CYCLES + 32):
        await bench.step()
        if bench.outputs["lost"] and lost_at is None:
            lost_at = cycle
        if bench.outputs["clear_missing"] and cleared is None:
            cleared = cycle
            dut.missing.value = 0
        if cleared is not None and locked(bench):
            relocked = True
            break
    relock_ns = bench.nanoseconds(cycle)
    lost_held = bench.outputs["lost"]
    await bench.write(STATUS, 0b0010)
    await bench.step()
    record("stopped reference", lock_ns=lock_ns, detail=f"lock fell at once: {at_once}, lost after {lost_at} "
           f"cycles, clear_missing after {cleared}, relock {relock_ns:.0f} ns after the restart")
    assert at_once, "lock stayed high with missing"
    assert lost_at is not None and cleared is not None and cleared > lost_at
    assert relocked and lost_held == 1 and inside(fit, loop.error)
    assert bench.outputs["lost"] == 0, "writing 1 did not clear lost"


RESTART, DISABLE, ENABLE = 0b10011, 0b00010, 0b00011
WRITES = {"restart": (RESTART,), "disable_enable": (DISABLE, ENABLE)}
EVENT_EDGE = 3


async def stop_reference(bench, fit, fref, writes, first_edge, limit=600):
    """Stop the reference of a locked loop, then clock it again with CONTROL writes from edge first_edge after
    missing rose on; missing falls with the first clear. Returns the edge of that clear and of the next lock, or
    None and the lock pin and status after limit edges when clear never came."""
    dut = bench.dut
    dut.missing.value = 1
    await Timer(95, "ns")
    bench.analog = Loop(fit, fref, vctrl=fit.vbottom)
    cleared = relocked = None
    for edge in range(1, limit + 1):
        data = writes[edge - first_edge] if 0 <= edge - first_edge < len(writes) else None
        dut.addr.value = CONTROL
        dut.wdata.value = data or 0
        dut.write.value = int(data is not None)
        await bench.step()
        if bench.outputs["clear_missing"] and cleared is None:
            cleared = edge
            dut.missing.value = 0
        if cleared is not None and locked(bench):
            relocked = edge
            break
    dut.write.value = 0
    if cleared is not None:
        return cleared, relocked
    stuck = int(dut.lock.value), await bench.read_register(STATUS)

    # clear the monitor by hand so that the next edge can be tried
    dut.missing.value = 0
    await bench.run(SEQUENCE_CYCLES + 32, until=locked)
    return None, stuck


@cocotb.test
@cocotb.parametrize(variant=tuple(WRITES))
async def case_write_on_missing(dut, variant):
    fit, fref = fit_of("tt"), 2e9
    bench, loop, lock_ns = await lock_from_reset(dut, fit, fref)
    assert lock_ns is not None
    await bench.write(CONTROL, RESTART)
    await bench.run(SEQUENCE_CYCLES + 32, until=locked)
    assert locked(bench), "no lock after the restart"

    misses, results = [], []
    for first_edge in range(1, 7):
        await bench.run(8)
        await Timer(5, "ns")
        cleared, after = await stop_reference(bench, fit, fref, WRITES[variant], first_edge)
        await bench.run(8)
        status = await bench.read_register(STATUS)
        lock_pin = int(dut.lock.value)
        lost_expected = int(first_edge >= EVENT_EDGE)
        results.append(f"edge {first_edge}: clear {cleared}, lock {after if cleared else None}, status {status:04b}")
        if cleared is None:
            misses.append(f"edge {first_edge}: clear_missing never pulsed in 600 cycles, lock pin {after[0]} "
                          f"and status {after[1]:04b} on a locked loop")
        elif cleared > EVENT_EDGE + len(WRITES[variant]) + 1:
            misses.append(f"edge {first_edge}: clear_missing at edge {cleared}")
        elif after is None or not lock_pin or status & 0b1101 != 0b0001:
            misses.append(f"edge {first_edge}: no lock after the reference returned (pin {lock_pin}, "
                          f"status {status:04b})")
        if status >> 1 & 1 != lost_expected:
            misses.append(f"edge {first_edge}: lost {status >> 1 & 1}, expected {lost_expected}")
        await bench.write(STATUS, 0b0010)
        await bench.run(SEQUENCE_CYCLES + 32, until=locked)

    record(f"missing with {variant} written", detail="; ".join(results))
    assert not misses, "; ".join(misses)


# registers

@cocotb.test
async def case_registers(dut):
    line = ScriptedLine()
    bench = Bench(dut, line, 2e9)
    await bench.reset()
    assert await bench.read_register(CONTROL) == 0b0011
    for band, value in enumerate(PLAN["trim"]):
        assert await bench.read_register(TRIM + band) == value, f"trim{band} reset value"
    for band in range(8):
        await bench.write(TRIM + band, 15 - band)
    for band in range(8):
        assert await bench.read_register(TRIM + band) == 15 - band
    for addr in (13, 14, 15):
        assert await bench.read_register(addr) == 0
    assert (await bench.read_register(STATUS)) >> 3 & 1, "busy is low during the sequence"

    # lost after lock, written back
    await bench.write(CONTROL, 0b0001)
    await bench.run(SEQUENCE_CYCLES, until=locked)
    assert await bench.read_register(STATUS) == 0b0001
    assert await bench.read_register(WORD) == int(LOCKED, 2)
    assert await bench.read_register(ICODE) >> 4 == 15 - bench.outputs["band"]
    line.word_locked = "01111000"
    await bench.run(6)
    assert await bench.read_register(WORD) == 0b01111000
    assert await bench.read_register(STATUS) == 0b0010
    await bench.write(STATUS, 0b0001)
    assert await bench.read_register(STATUS) == 0b0010, "lost cleared without its bit"
    await bench.write(STATUS, 0b0010)
    assert await bench.read_register(STATUS) == 0b0000
    line.word_locked = LOCKED

    # forced band, then forced icode
    await bench.write(BAND, 5)
    await bench.write(ICODE, 9)
    await bench.write(CONTROL, 0b10101)
    await bench.run(8)
    assert await bench.read_register(BAND) == (5 << 4) | 5
    assert await bench.read_register(ICODE) == (10 << 4) | 9
    await bench.write(CONTROL, 0b11101)
    await bench.run(8)
    assert await bench.read_register(ICODE) == (9 << 4) | 9
    assert bench.outputs["band"] == 5 and bench.outputs["icode"] == 9 and bench.outputs["start"] == 1
    assert await bench.read_register(CONTROL) == 0b1101

    # disable
    await bench.write(CONTROL, 0b0000)
    await bench.step()
    assert bench.outputs["start"] == 0 and bench.outputs["lock"] == 0
    assert await bench.read_register(STATUS) >> 3 & 1 == 0


# reset, alone in its own simulator run so that nothing before it has set a flop

@cocotb.test
async def reset_unknowns(dut):
    fit, fref = fit_of("tt"), 2e9
    bench = Bench(dut, Loop(fit, fref), fref)
    dut.rst_n.value = 0
    await Timer(1, "ps")
    bench.read()
    await bench.reset()
    for cycle in range(SEQUENCE_CYCLES):
        dut.addr.value = cycle % 16
        await bench.step()
    record("reset", unknown_outputs=len(bench.unknown),
           detail=f"unknown output bits {sorted(bench.unknown)}" if bench.unknown else "")
    assert not bench.unknown


# sweep for the model bench

@cocotb.test
async def sweep(dut):
    fit = Fit.load(PLAN["fit"])
    for fref in PLAN["frequencies"]:
        bench, loop, lock_ns = await lock_from_reset(dut, fit, fref, PLAN["duty"])
        band, icode = bench.outputs["band"], bench.outputs["icode"]
        lock_vctrl = bench.lock_state[1] if bench.lock_state else None
        if lock_ns is not None:
            await bench.run(32)
        line = fit.line_delay(loop.vctrl, band) * fref
        record("sweep", fref=fref, lock_ns=lock_ns, band=band, icode=icode, locked=bool(locked(bench)),
               calib_fail=bool(failed(bench)), final_error_s=loop.error, lock_vctrl=lock_vctrl,
               final_vctrl=loop.vctrl, harmonic=bool(locked(bench) and line > 1.5))
