import math
import sys
from pathlib import Path

import numpy as np

from . import delay_line, measure, spice

PERIOD = 500e-12
CYCLES = 100
LAST = 32
EARLY = 25e-12
DELAY = 50e-12
ICODE = 7
PHASES = ("p045", "p090", "p135", "p180", "p225", "p270", "p315", "p360")
WORD = [f"word{k}_r" for k in range(1, 9)]


def preset(env, folder):
    """Band the search would keep at vtop, and the vctrl where ck360 comes EARLY before ck000."""
    vtop = env["vdd"] - 0.15
    tops, cpu = delay_line.staircase(env, [(vtop, band) for band in delay_line.BANDS], "preset_bands", folder)
    inside = [band for band, delay in enumerate(tops) if delay < 8 * PERIOD / 9]
    if not inside:
        raise measure.MeasureError(f"no band is under 8/9 of the period at vtop: {tops}")
    band = max(inside)

    points = np.round(vtop - 0.025 * np.arange(9), 4)
    delays, seconds = delay_line.staircase(env, [(value, band) for value in points], "preset_vctrl", folder)
    cpu += seconds
    inside = np.isfinite(delays)
    target = PERIOD - EARLY
    if not inside.any() or delays[inside].max() < target:
        raise measure.MeasureError(f"band {band} does not reach {target * 1e12:.0f} ps below vtop: {delays}")
    vctrl = float(np.interp(target, delays[inside], points[inside]))
    return band, vctrl, cpu


def analog_state(env, vctrl, folder):
    """Node voltages of the bias and pump at the preset vctrl, from an operating point of those blocks alone."""
    icode = [(ICODE >> k) & 1 for k in range(3)]
    deck = f"""bias and pump at the preset
{spice.includes(env)}
vsupply vdd 0 {{vdd}}
vc vctrl 0 {vctrl:.4f}
vt vt 0 {vctrl:.4f}
vready ready 0 {{vdd}}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
{chr(10).join(f"vi{k} i{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(icode))}
xbias vctrl vbp vbn pump_p pump_n vdd 0 bias
xcp up upb dn dnb i0 i1 i2 ready vctrl vt pump_p pump_n vdd 0 charge_pump
.control
op
print all
echo DONE
.endc
.end
"""
    text, cpu = spice.run(deck, "preset_state", folder)
    state = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and "#" not in words[0]:
            name = words[0]
            if name in ("vbp", "vbn", "pump_p", "pump_n") or name.startswith(("xbias.", "xcp.")):
                state[name] = float(words[2])
    if "vbp" not in state or not any(name.startswith("xcp.") for name in state):
        raise spice.SimulationError(f"{folder}/preset_state.sp gave no bias or pump voltages")
    return state, cpu


def deck(env, band, vctrl, stop, name, state):
    bits = [(band >> k) & 1 for k in range(3)]
    icode = [(ICODE >> k) & 1 for k in range(3)]
    loads = "\n".join(f"Cs{p} {p} 0 {{10f*cscale}}" for p in PHASES)
    return f"""closed loop on transistors
{spice.includes(env, 'delay_line', 'dll')}
vsupply vdd 0 {{vdd}}
{chr(10).join(f"vb{k} b{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(bits))}
{chr(10).join(f"vi{k} i{k} 0 {{{bit}*vdd}}" for k, bit in enumerate(icode))}
vws0 ws0 0 0
vws1 ws1 0 0
vbt bt 0 0
vstart start 0 {{vdd}}
vsrc src 0 {delay_line.clock(PERIOD, stop, DELAY)}
vdrive drive 0 {{vdd}}
xdrive 0 drive src ref INVx2_ASAP7_75t_R
xdll ref start b0 b1 b2 i0 i1 i2 ws0 ws1 bt {' '.join(PHASES)} clk4 {' '.join(WORD)} late_r ready vctrl vdd 0 dll
{loads}
* the run powers up without an operating point, with the bias and pump at their preset state. ready is held
* low until the first reference edge, and vtop starts at the preset vctrl so the preset switch moves nothing
.ic v(vctrl)={vctrl:.4f} v(xdll.vt)={vctrl:.4f} v(xdll.xpfd.start_qb)={{vdd}} v(xdll.xpfd.start_y)={{vdd}}
{chr(10).join(f".ic v(xdll.{node})={value:.6g}" for node, value in sorted(state.items()))}
.options method=trap reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
tran 0.5p {stop:.4g} 0 1p uic
rusage all
wrdata {name}.txt v(xdll.ck000) v(xdll.ck360) v(xdll.sclk) v(vctrl) v(ready) v(clk4) {' '.join(f'v({w})' for w in WORD)} v(late_r) i(vsupply)
echo DONE
.endc
.end
"""


def iterations(text):
    found = [line for line in text.splitlines() if line.strip().startswith("Total iterations")]
    return float(found[-1].split("=")[-1]) if found else math.nan


def load_seconds(text):
    found = [line for line in text.splitlines() if line.strip().startswith("Transient load time")]
    return float(found[-1].split("=")[-1]) if found else math.nan


def main():
    env = spice.corner()
    folder = Path(env["dir"])
    band, vctrl, preset_cpu = preset(env, folder)
    state, seconds = analog_state(env, vctrl, folder)
    preset_cpu += seconds

    name = "loop"
    stop = DELAY + CYCLES * PERIOD
    text = deck(env, band, vctrl, stop, name, state)
    (folder / f"{name}.sp").write_text(text)
    devices = spice.device_count(folder / f"{name}.sp")
    text, cpu = spice.run(text, name, folder)
    evaluation = load_seconds(text) / (iterations(text) * devices)

    columns = ["time", "v(xdll.ck000)", "v(xdll.ck360)", "v(xdll.sclk)", "v(vctrl)", "v(ready)", "v(clk4)"]
    columns += [f"v({w})" for w in WORD] + ["v(late_r)", "i(vsupply)"]
    table = measure.read_table(folder / f"{name}.txt", columns)
    t, vdd = table["time"], env["vdd"]
    level = vdd / 2
    ref_edges = measure.crossings(t, table["v(xdll.ck000)"], level)
    fb_edges = measure.crossings(t, table["v(xdll.ck360)"], level)
    times, errors = measure.error_track(ref_edges, fb_edges, PERIOD)

    clocks = measure.crossings(t, table["v(clk4)"], level)
    clocks = clocks[clocks > times[-LAST]]
    if len(clocks) < 2:
        raise measure.MeasureError("clk4 has too few edges in the last cycles")
    words = [measure.decode_word([measure.value_at(t, table[f"v({w})"], edge) for w in WORD], vdd) for edge in clocks]
    lates = [measure.value_at(t, table["v(late_r)"], edge) > level for edge in clocks]
    word = words[-1]
    locked = measure.is_locked(errors, word, LAST) and all(w == word for w in words)
    start, end = times[-LAST], times[-1]
    samples = measure.crossings(t, table["v(xdll.sclk)"], level)
    late_by = [sample - edge for edge in ref_edges[-LAST:] for sample in samples[(samples > edge) & (samples < edge + PERIOD / 2)][:1]]
    if len(late_by) < LAST // 2:
        raise measure.MeasureError("the sampling clock has too few edges after ck000 in the last cycles")
    cell = (PERIOD + measure.mean_error(errors, LAST)) / 8
    current = -measure.average(t, table["i(vsupply)"], start, end)

    print(f"locked = {int(locked)}")
    print(f"static_error_ps = {measure.static_error(errors, LAST) * 1e12:.3f}")
    print(f"mean_error_ps = {measure.mean_error(errors, LAST) * 1e12:.3f}")
    print(f"ripple_ps = {np.ptp(errors[-LAST:]) * 1e12:.3f}")
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"power_mw = {current * vdd * 1e3:.4f}")
    print(f"word_code = {int(word, 2)}")
    print(f"word_changes = {sum(w != word for w in words)}")
    print(f"late = {int(lates[-1])}")
    print(f"sampling_after_half_cell_ps = {(np.mean(late_by) - cell / 2) * 1e12:.2f}")
    print(f"late_high_share = {np.mean(lates):.3f}")
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"lock_vctrl_v = {table['v(vctrl)'][-1]:.4f}")
    print(f"loop_cpu_s = {cpu:.1f}")
    print(f"preset_cpu_s = {preset_cpu:.1f}")
    print(f"devices = {devices}")
    print(f"device_evaluation_us = {evaluation * 1e6:.3f}")
    np.savetxt(folder / "errors.txt", np.column_stack([times, errors]), header="t_ref_s error_s")
    print(f"loop: word {word}, errors written to {folder / 'errors.txt'}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
