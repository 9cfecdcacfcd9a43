import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import arbiter, measure, model, spice

CORNERS = ("tt", "ss_hot", "ff_cold")
# the full forms: the cell runs' first edge and largest step, and the detector and pump's idle cycles, comparisons
# and the comparison of the vctrl step
FULL_EDGE = 150e-12
FULL_STEP = 1e-12
FULL_CHARGE = {"idle": 3, "comparisons": 20, "motion_at": 10}
# how far the bench's figures may lie from the full runs'. An arbiter decision can sit within a few hundredths of
# a ps of a grid point, where the cycle before it moves the sampler's timing by about 0.02 ps, so a threshold may
# land one grid point away; the settled gain at ss_hot still rises by about 0.1% from comparison 12 to 20
TOLERANCE = {"arbiter": model.ARBITER_STEP, "cell_pct": 0.1, "gain": 0.2, "offset": 0.05, "overlap": 0.1,
             "motion": 1.0, "factors": 0.002}


class MethodError(RuntimeError):
    pass


def corner_env(folder):
    """The corner of a model run folder, from the header and netlist that signoff wrote there."""
    folder = Path(folder).resolve()
    header, netlist = folder / "header.spice", folder / "cells.spice"
    if not header.is_file() or not netlist.is_file():
        raise MethodError(f"{folder} holds no header.spice and cells.spice of a model run")
    text = header.read_text()
    values = {}
    for name in ("vdd", "cscale", "rscale", "wire"):
        found = re.findall(rf"(?m)^\.param {name}=(\S+)\s*$", text)
        if len(found) != 1:
            raise MethodError(f"{header}: no single .param {name}")
        values[name] = float(found[0])
    temp = re.findall(r"(?m)^\.temp (\S+)\s*$", text)
    if len(temp) != 1:
        raise MethodError(f"{header}: no single .temp")
    return {"corner": folder.name, "vdd": values["vdd"], "temp": float(temp[0]), "cscale": values["cscale"],
            "rscale": values["rscale"], "wire": values["wire"], "header": str(header), "netlist": str(netlist),
            "dir": str(folder)}


def ramp_thresholds(env, folder, vlock, band, ramp):
    """Thresholds of the three settings from one ramp over the whole grid of each, as the bench took them before
    its coarse and fine runs."""
    point = {"band": band, "frequency": model.ARBITER_FREQUENCY, "vctrl": round(vlock, 4), "ramp": ramp}
    kvalue = arbiter.kcode(model.ARBITER_FREQUENCY)
    centres = dict(zip(arbiter.WSEL, model.ARBITER_NOMINAL))
    found, cpu = {}, 0.0
    for attempt in range(model.ARBITER_RETRIES + 1):
        missing = {name: centre + model.ARBITER_GRID for name, centre in centres.items()
                   if name not in found}
        if not missing:
            break
        runs, seconds = model._arbiter_pass(env, Path(folder) / f"ramps{attempt}", point, missing, kvalue)
        cpu += seconds
        for name, pairs in runs.items():
            try:
                found[name] = model._threshold(pairs)
            except arbiter.OutOfRange as error:
                if attempt == model.ARBITER_RETRIES:
                    raise measure.MeasureError(f"arbiter {name}: {error}") from None
                centres[name] += error.direction * 2 * model.ARBITER_SPAN
    return tuple(found[name] for name in arbiter.WSEL), cpu


def bench_delays(folder, points):
    """Cell delay of every band at every point as the bench's own runs in folder measured it."""
    delays = np.full((model.BANDS, len(points)), math.inf)
    for index in range(len(points)):
        edges = model.cell_timing(index)[0]
        for band in range(model.BANDS):
            table = measure.read_table(Path(folder) / "cell" / f"point{index + 1}" / f"band{band}" / "model_cell.txt")
            delays[band, index] = model.band_delay(table, edges[-1], table["time"][-1])[0]
    return delays


def run_cpu(folder, pattern):
    """CPU seconds that the ngspice logs under folder matching pattern report."""
    total = 0.0
    for log in sorted(Path(folder).glob(pattern)):
        found = re.findall(r"(?m)^Total (?:elapsed|CPU) time \(seconds\) = (\S+)", log.read_text(errors="replace"))
        if not found:
            raise MethodError(f"{log} reports no time")
        total += float(found[-1])
    return total


def check(folder, runs):
    """The bench's economical runs at the corner of a model run folder against the full runs they stand for."""
    folder = Path(folder).resolve()
    env = corner_env(folder)
    fit = model.Fit.load(folder / f"fit_{env['corner']}.json")
    method = folder / "method"

    # the point that the bench's fits took, from the line with the nominal thresholds
    line = dataclasses.replace(fit, skew=model.ARBITER_NOMINAL)
    band = model.search(line, 2e9)
    vlock = line.lock_vctrl(1 / 2e9, band)
    _, ramp, _ = runs.simulate(model.sampling_run, env, method, vlock, band).result()
    arbiter_job = runs.simulate(ramp_thresholds, env, method / "arbiter", vlock, band, ramp)
    charge_job = runs.start(model.charge_run, env, method, fit, vlock, fit.motion_code, runs, FULL_CHARGE["idle"],
                            FULL_CHARGE["comparisons"], FULL_CHARGE["motion_at"])

    # every band at every point with the whole tail, the first edge where the first runs had it and 1 ps steps
    points = model.cell_points(env["vdd"], fit.vpre)
    text = (folder / "cell" / "bias" / "model_bias.log").read_text()
    jobs = {(index, band): runs.simulate(model.band_run, env, method / "cell" / f"point{index + 1}" / f"band{band}",
                                         text, value, index, band, None, FULL_EDGE, FULL_STEP)
            for index, value in enumerate(points) for band in range(model.BANDS)}
    full = np.full((model.BANDS, len(points)), math.inf)
    cell_cpu = 0.0
    for (index, band), job in jobs.items():
        (full[band, index], _), seconds = job.result()
        cell_cpu += seconds
    bench = bench_delays(folder, points)
    if not np.array_equal(np.isfinite(full), np.isfinite(bench)):
        changed = np.nonzero(np.isfinite(full) != np.isfinite(bench))
        differ = [(int(index) + 1, int(band)) for band, index in zip(*changed)]
        raise MethodError(f"{env['corner']}: the bench's cell runs pass a clock where the full runs do not, or the "
                          f"other way round, at (point, band) {differ}")
    passing = np.isfinite(full)
    change = (bench[passing] - full[passing]) / full[passing] * 100
    thresholds, arbiter_cpu = arbiter_job.result()
    charge, charge_cpu = charge_job.result()
    kept = len(fit.charge_factor)

    return {"corner": env["corner"], "run": str(model._relative(folder)),
            "arbiter": (fit.skew, thresholds), "arbiter_cpu": (run_cpu(folder, "arbiter/*/arbiter.log"), arbiter_cpu),
            "cell": (float(change[np.argmax(np.abs(change))]), int(passing.sum())),
            "cell_cpu": (run_cpu(folder, "cell/point*/band*/model_cell.log"), cell_cpu),
            "gain": (fit.charge_gain, charge["gain"]), "offset": (fit.offset, charge["offset"]),
            "overlap": (fit.overlap, charge["overlap"]), "motion": (sum(fit.motion), sum(charge["motion"])),
            "factors": float(np.max(np.abs(np.asarray(fit.charge_factor) - charge["factors"][:kept]))),
            "charge_cpu": (run_cpu(folder, "charge/*/model_charge.log"), charge_cpu)}


def misses(result):
    """What of a corner's check lies outside its tolerance."""
    found = []
    bench, full = result["arbiter"]
    moved = max(abs(a - b) for a, b in zip(bench, full))
    if moved > TOLERANCE["arbiter"] + 1e-15:
        found.append(f"an arbiter threshold moves by {moved * 1e12:.2f} ps")
    if abs(result["cell"][0]) > TOLERANCE["cell_pct"]:
        found.append(f"a cell delay changes by {result['cell'][0]:+.4f}%")
    for name, scale, unit in (("gain", 100, "%"), ("offset", 1e12, "ps"), ("overlap", 1e12, "ps"),
                              ("motion", 100, "%")):
        bench, full = result[name]
        moved = (bench - full) / full * scale if unit == "%" else (bench - full) * scale
        if abs(moved) > TOLERANCE[name]:
            found.append(f"the pump's {name} moves by {moved:+.4f} {unit}")
    if result["factors"] > TOLERANCE["factors"]:
        found.append(f"a comparison's charge factor moves by {result['factors']:.4f}")
    return [f"{result['corner']}: {text}" for text in found]


def render(results, build):
    lines = ["Model bench, shortened runs", "===========================", "",
             "Generated by ``python3 -m vibra.model_method`` (``make model-method``) from the model bench's runs "
             f"under {build}, on the schematic. At each corner the bench's own runs are set against the "
             "full runs that they stand for, made again at the same points. The arbiter's coarse and fine runs "
             "stand for one ramp over the whole 0.5 ps grid of each setting; a decision that lies within a few "
             "hundredths of a ps of a grid point can go either way, since the cycle before it moves the sampler's "
             "timing by about 0.02 ps, so the two agree to one point of the grid. Each band's cell run, cut soon after "
             "the settling time at the point below, with its first edge at 30 ps and steps of up to 2 ps below "
             "vpre, stands for a run with the whole tail, its first edge at 150 ps and steps of up to 1 ps. The "
             "detector and pump runs, with one idle cycle, 12 comparisons and the vctrl step in comparison 4, stand "
             "for runs with three idle cycles, 20 comparisons and the step in comparison 10. CPU is ngspice's own "
             "time.", "",
             "Arbiter", "-------", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - thresholds, bench (ps)", "     - thresholds, whole ramps (ps)",
             "     - CPU, bench and whole ramps (s)"]
    for result in results:
        bench, full = result["arbiter"]
        lines += [f"   * - {result['corner']}", "     - " + ", ".join(f"{value * 1e12:+.2f}" for value in bench),
                  "     - " + ", ".join(f"{value * 1e12:+.2f}" for value in full),
                  f"     - {result['arbiter_cpu'][0]:.0f} and {result['arbiter_cpu'][1]:.0f}"]
    lines += ["", "Cell runs", "---------", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - largest change of a cell delay (%)", "     - band points that pass a clock",
              "     - CPU, bench and full runs (s)"]
    for result in results:
        lines += [f"   * - {result['corner']}", f"     - {result['cell'][0]:+.4f}", f"     - {result['cell'][1]}",
                  f"     - {result['cell_cpu'][0]:.0f} and {result['cell_cpu'][1]:.0f}"]
    lines += ["", "Detector and pump runs", "----------------------", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - corner", "     - settled gain, bench and full", "     - offset, bench and full (ps)",
              "     - overlap, bench and full (ps)", "     - motion response, bench and full (fF)",
              "     - largest change of a kept factor", "     - CPU, bench and full runs (s)"]
    for result in results:
        lines += [f"   * - {result['corner']}", "     - {:.4f} and {:.4f}".format(*result["gain"]),
                  "     - {:+.3f} and {:+.3f}".format(*(value * 1e12 for value in result["offset"])),
                  "     - {:.2f} and {:.2f}".format(*(value * 1e12 for value in result["overlap"])),
                  "     - {:.1f} and {:.1f}".format(*(value * 1e15 for value in result["motion"])),
                  f"     - {result['factors']:.4f}",
                  f"     - {result['charge_cpu'][0]:.0f} and {result['charge_cpu'][1]:.0f}"]
    lines.append("")
    lines += [f"* {result['corner']}: the bench's run in {result['run']}." for result in results]
    missed = [text for result in results for text in misses(result)]
    lines += [""] + ([f"* Outside its tolerance: {text}." for text in missed] or
                     ["Every difference lies inside the tolerances of ``vibra/model_method.py``."])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibra.model_method")
    parser.add_argument("build", help="folder holding one model bench run for each corner, build/model_method")
    parser.add_argument("write", help="table to write, doc/model_method.rst")
    args = parser.parse_args(argv)
    folders = [Path(args.build) / corner / "spec" / "model" / corner for corner in CORNERS]
    missing = [str(folder) for folder in folders if not folder.is_dir()]
    if missing:
        raise MethodError(f"no model run in {', '.join(missing)}")
    with model.Runs() as runs:
        results = [check(folder, runs) for folder in folders]
    Path(args.write).write_text(render(results, args.build))
    print(f"wrote {args.write}", file=sys.stderr)
    missed = [text for result in results for text in misses(result)]
    for text in missed:
        print(text, file=sys.stderr)
    return 1 if missed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MethodError, measure.MeasureError, spice.SimulationError, model.ModelError) as error:
        print(f"model_method: {error}", file=sys.stderr)
        sys.exit(1)
