import argparse
import os
import re
import sys
from concurrent import futures
from pathlib import Path

from . import arbiter, measure, report, spice

FREQUENCY = 2e9
# decision ramps at the nominal codes, either side of the edge that the pin timing predicts
RAMP = (-0.5e-12, -0.25e-12, 0.0, 0.25e-12, 0.5e-12)
# the reference that the bench's windows are held against, and the setting the bench had before them
OPTIONS = ".options method=trap reltol=1e-3 abstol=1e-10 chgtol=1e-16"
REFERENCE = ".options method=trap reltol=1e-4 abstol=1e-10 chgtol=1e-16"
SEED = 1
REPEATS = 4
FIGURES = [
    ("ramp_agreement_ps", "edges from pin timing against decision ramps, nominal chip at its codes, largest of none, "
                          "wsel0 and wsel1"),
    ("skew_ps", "edges timed at the calibration's target skew against timed at the edge itself, nominal chip"),
    ("window_error_ps", "bench's tolerance windows against trtol 1 and reltol 1e-4 throughout, seed 1's curve and "
                        "edge runs, largest over the timed cycles in normal and zero mode"),
    ("window_calibrate_error_ps", "the same in calibrate mode"),
    ("loose_error_ps", "trtol 7 throughout, as the bench ran before its windows, against the same reference, normal "
                       "and zero mode"),
    ("loose_calibrate_error_ps", "the same in calibrate mode"),
    ("zero_first_ps", "first zero-mode cycle after a normal one against the settled cycle"),
    ("zero_second_ps", "second zero-mode cycle after a normal one against the settled cycle"),
    ("zero_after_start_ps", "first zero-mode cycle after the operating point against the settled cycle"),
    ("none_after_start_ps", "first normal cycle after the operating point against the settled cycle"),
    ("offset_jump_ps", "first zero-mode cycle after the offset code moves by 8, as the search's second trial does, "
                       "against the settled cycle"),
    ("calibrate_first_ps", "first calibrate cycle after zero mode against the settled cycle"),
    ("calibrate_second_ps", "second calibrate cycle after zero mode, the one the seeds time, against the settled cycle"),
    ("step_second_ps", "second cycle after a change of 2 step codes against the settled cycle"),
    ("step_third_ps", "third cycle after a change of 2 step codes, the one the nominal step curve times, against the "
                      "settled cycle"),
]


def corner_env(run, corner, folder):
    """Corner values from the header that a signoff run of the arbiter bench wrote in its folder."""
    bench = Path(run) / "spec" / "arbiter" / corner
    header = bench / "header.spice"
    netlist = bench / "cells.spice"
    for path in (header, netlist):
        if not path.is_file():
            raise measure.MeasureError(f"{path} is missing; run the arbiter bench at {corner} into {run} first")
    text = header.read_text()
    values = {}
    for name in ("vdd", "cscale", "rscale", "wire"):
        found = re.findall(rf"(?m)^\.param {name}=(\S+)\s*$", text)
        if len(found) != 1:
            raise measure.MeasureError(f"{header} sets {name} {len(found)} times")
        values[name] = float(found[0])
    found = re.findall(r"(?m)^\.temp (\S+)\s*$", text)
    if len(found) != 1:
        raise measure.MeasureError(f"{header} sets the temperature {len(found)} times")
    os.environ["SIGNOFF_WIRE"] = str(values["wire"])
    return {"corner": corner, "header": str(header.resolve()), "netlist": str(netlist.resolve()),
            "dir": str(folder), "temp": float(found[0]), **values}


def deck_with(options):
    """A copy of the bench's deck whose options line is options."""
    text = (spice.ROOT / "benches" / "arbiter.sp").read_text()
    if text.count(OPTIONS) != 1:
        raise measure.MeasureError(f"the arbiter deck no longer holds the line {OPTIONS!r}")
    return text.replace(OPTIONS, options)


def run_with(env, folder, point, plan, seed, options, trtol):
    """A plan without windows, the deck's options line replaced and trtol held throughout."""
    folder = Path(folder)
    period = 1 / point["frequency"]
    stop = arbiter.LEAD + len(plan) * period
    params = {"vctrl": point["vctrl"], "stop": stop, "tstep": arbiter.TIME_STEP, "tmax": arbiter.MAX_STEP,
              "mismatch": 0 if seed is None else 1}
    extra = arbiter.sources(plan, period, point["ramp"], env["vdd"])
    extra += [line.replace("let loose = 7", f"let loose = {trtol}") for line in arbiter.control([], env["vdd"])]
    copy = spice.prepare(env, "arbiter.sp", folder, params=params, seed=seed, extra=extra)
    copy.write_text(deck_with(options))
    _, cpu = spice.run(copy.read_text(), copy.stem, folder)
    return arbiter.read(folder / "arbiter.txt", plan, period, env["vdd"]), cpu


def worst_difference(plan, rows, reference, calibrate):
    """Largest pin-timing difference between two runs of a plan over its timed cycles of one kind."""
    found = [abs(row["raw"] - other["raw"]) for entry, row, other in zip(plan, rows, reference)
             if entry["role"] is not None and (entry["mode"] == arbiter.CALIBRATE) == calibrate]
    if not found:
        raise measure.MeasureError("no timed cycles of that kind")
    return max(found)


def ramps(env, folder, point, kvalue, nominal):
    """Edges of the nominal chip at its codes from pin timing, at the target skew and at the edge, and from
    decision ramps that meet each edge as the controller does."""
    expected = arbiter.expected_edges(point["frequency"], 9 + kvalue)
    codes = {"offset": nominal["offset"], "step": nominal["step"], "kcode_value": kvalue}
    timing = nominal["timing"]
    plan = [arbiter.cycle(**codes)] + arbiter.normal_plan(nominal["offset"], nominal["step"], kvalue, "found",
                                                          expected)
    rows, cpu = arbiter.run(env, folder / "nominal_found", point, plan, timing=timing)
    found = arbiter.rows_by_role(plan, rows)
    predicted = arbiter.edges_from({name: found[("found", name)][0] for name in arbiter.WSEL}, nominal["sampler"])

    plan = [arbiter.cycle(**codes)] + arbiter.normal_plan(nominal["offset"], nominal["step"], kvalue, "found",
                                                          predicted)
    rows, seconds = arbiter.run(env, folder / "nominal_at_edges", point, plan, timing=timing)
    cpu += seconds
    found = arbiter.rows_by_role(plan, rows)
    at_edges = arbiter.edges_from({name: found[("found", name)][0] for name in arbiter.WSEL}, nominal["sampler"])

    # each edge as the controller meets it: the other setting at the same skew just before, late before the upper
    # edge and early before the lower one
    plan = [arbiter.cycle(wsel="wsel1", **codes)]
    for name, other in (("wsel0", "wsel1"), ("wsel1", "wsel0")):
        for delta in RAMP:
            for setting, role in ((other, None), (name, ("ramp", name))):
                plan.append(arbiter.cycle(wsel=setting, skew=predicted[name] + delta, role=role, **codes))
    plan += [arbiter.cycle(skew=predicted["none"] + delta, role=("ramp", "none"), **codes) for delta in RAMP]
    rows, seconds = arbiter.run(env, folder / "nominal_ramps", point, plan, timing=timing)
    cpu += seconds
    found = arbiter.rows_by_role(plan, rows)
    ramped = {name: arbiter.threshold([row["skew"] for row in found[("ramp", name)]],
                                      [row["late"] for row in found[("ramp", name)]]) for name in arbiter.WSEL}
    return {"ramp_agreement_ps": max(abs(ramped[name] - predicted[name]) for name in arbiter.WSEL),
            "skew_ps": max(abs(at_edges[name] - predicted[name]) for name in arbiter.WSEL),
            "predicted": predicted, "ramped": ramped}, cpu


def settling(env, folder, point, kvalue, nominal):
    """Pin timing of the first cycles after a mode change, a step change and the operating point, against the
    settled cycle, on the nominal chip at its codes."""
    offset, step, timing = nominal["offset"], nominal["step"], nominal["timing"]

    def repeated(mode, code, tag):
        return [arbiter.cycle(mode, step=code, offset=offset, kcode_value=kvalue, role=(tag, index))
                for index in range(REPEATS)]

    plan = (repeated(arbiter.NORMAL, step, "none") + repeated(arbiter.ZERO, step, "zero")
            + repeated(arbiter.CALIBRATE, step, "calibrate") + repeated(arbiter.CALIBRATE, step + 2, "step"))
    rows, cpu = arbiter.run(env, folder / "settling", point, plan, timing=timing)
    found = arbiter.rows_by_role(plan, rows)
    plan = repeated(arbiter.ZERO, step, "start")
    plan += [arbiter.cycle(arbiter.ZERO, step=step, offset=min(offset + 8, 31), kcode_value=kvalue, role=("jump", index))
             for index in range(REPEATS)]
    rows, seconds = arbiter.run(env, folder / "settling_start", point, plan, timing=timing)
    cpu += seconds
    found.update(arbiter.rows_by_role(plan, rows))

    def after(tag, index):
        return abs(found[(tag, index)][0]["raw"] - found[(tag, REPEATS - 1)][0]["raw"])

    return {"zero_first_ps": after("zero", 0), "zero_second_ps": after("zero", 1),
            "zero_after_start_ps": after("start", 0), "none_after_start_ps": after("none", 0),
            "offset_jump_ps": after("jump", 0),
            "calibrate_first_ps": after("calibrate", 0), "calibrate_second_ps": after("calibrate", 1),
            "step_second_ps": after("step", 1), "step_third_ps": after("step", 2)}, cpu


def tolerance(env, folder, point, kvalue, nominal):
    """Seed 1's curve and edge runs with the bench's windows, with trtol 7 throughout and with the tight reference.

    The curve run is replayed with the offset codes that the seed's own search tried, so that every setting times
    the same cycles.
    """
    chip = arbiter.chip_run(env, folder / "bench", point, SEED, kvalue, nominal)
    cpu = chip.pop("cpu")
    step = nominal["step"]
    expected = arbiter.expected_edges(point["frequency"], 9 + kvalue)
    plans = {"curves": arbiter.zero_plan(chip["trials"], step, kvalue)
             + arbiter.calibrate_plan([step], chip["offset"], kvalue),
             "found": [arbiter.cycle(kcode_value=kvalue, step=step, role=("untrimmed", "none"))]
             + arbiter.normal_plan(chip["offset"], chip["step"], kvalue, "found", expected)}
    figures = {"window_error_ps": 0.0, "window_calibrate_error_ps": 0.0, "loose_error_ps": 0.0,
               "loose_calibrate_error_ps": 0.0}
    for name, plan in plans.items():
        runs = {}
        runs["windows"], seconds = arbiter.run(env, folder / f"{name}_windows", point, plan, seed=SEED,
                                               timing=nominal["timing"])
        cpu += seconds
        for label, options, trtol in (("loose", OPTIONS, 7), ("reference", REFERENCE, 1)):
            runs[label], seconds = run_with(env, folder / f"{name}_{label}", point, plan, SEED, options, trtol)
            cpu += seconds
        for label in ("windows", "loose"):
            for calibrate, suffix in ((False, ""), (True, "_calibrate")):
                if not any(entry["role"] is not None and (entry["mode"] == arbiter.CALIBRATE) == calibrate
                           for entry in plan):
                    continue
                key = f"{'window' if label == 'windows' else 'loose'}{suffix}_error_ps"
                figures[key] = max(figures[key], worst_difference(plan, runs[label], runs["reference"], calibrate))
    return figures, cpu


def check_corner(run, corner, build):
    """Every method figure at one corner, from its own runs in build/corner."""
    folder = Path(build) / corner
    env = corner_env(run, corner, folder)
    kvalue = arbiter.kcode(FREQUENCY)
    point, cpu = arbiter.operating_point(env, arbiter.BANDS[corner][FREQUENCY], FREQUENCY, folder / "bias")
    nominal, seconds = arbiter.nominal_chip(env, folder, point, kvalue)
    cpu += seconds
    figures = {"nominal_offset_code": nominal["offset"], "nominal_step_code": nominal["step"]}
    with futures.ThreadPoolExecutor(arbiter.WORKERS) as pool:
        jobs = [pool.submit(check, env, folder, point, kvalue, nominal) for check in (ramps, settling, tolerance)]
        for job in jobs:
            found, seconds = job.result()
            figures.update({name: value for name, value in found.items() if name.endswith("_ps")})
            cpu += seconds
    figures["cpu_s"] = cpu
    return figures


def write(target, results, runs):
    corners = [corner for corner in report.CORNERS if corner in results]
    headers = ["figure"] + corners + ["what it checks"]
    rows = [["nominal codes"] + [f"{results[corner]['nominal_offset_code']} / {results[corner]['nominal_step_code']}"
                                 if "cpu_s" in results[corner] else "-" for corner in corners] + [
                "offset and step codes the nominal chip's searches reach"]]
    for name, about in FIGURES:
        rows.append([name] + [f"{results[corner][name] * 1e12:.3f}" if name in results[corner] else "-"
                              for corner in corners] + [about])
    rows.append(["CPU (min)"] + [f"{results[corner]['cpu_s'] / 60:.1f}" if "cpu_s" in results[corner] else "-"
                                 for corner in corners] + ["ngspice, one thread a run"])
    failures = [f"The checks at {corner} failed: {results[corner]['failure']}" for corner in corners
                if "failure" in results[corner]]
    text = ["Arbiter bench method", "====================", "",
            "The arbiter bench in CI runs only what its figures need. The run that finds the operating point, the "
            "nominal chip's run",
            "of its reset edges, zero curve and trim ends, its step curve around the flip, and for each of the 20 "
            "seeds one run of",
            "the offset search with the calibrate-mode timing at the code found and one run at the codes found give "
            "every figure",
            "it prints. The runs below check how the bench measures and give no row. ``make arbiter-method`` runs them "
            "outside CI",
            "on the schematic at 2.0 GHz in the band the search keeps, from the header and netlist of an arbiter bench "
            "run at each",
            "corner, and finds the nominal chip's codes again in its own runs. Figures are in ps.",
            "",
            "The bench times each cycle it reads at trtol 1, in a window from just before its reference edge to just "
            "after the",
            "sampler's clock, and runs at trtol 20 between the windows. It puts a guard cycle after each change of "
            "mode, ahead of",
            "the offset search, whose first decision from the operating point can go against the pin timing, and "
            "ahead of each",
            "jump of the nominal zero curve. It reads each step code of the nominal curve on its third cycle and each "
            "end of the",
            "step trim once its last two cycles agree.",
            "",
            f"This file is generated by ``python3 -m vibra.arbiter_method`` from {', '.join(str(run) for run in runs)}.",
            "", report.table(headers, rows), ""]
    text += failures + ([""] if failures else [])
    Path(target).write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibra.arbiter_method")
    parser.add_argument("build", help="folder for the method runs")
    parser.add_argument("target", help="rst file to write")
    parser.add_argument("runs", nargs="+", help="signoff --out folders of the arbiter bench, one a corner")
    args = parser.parse_args(argv)
    results = {}
    for run in args.runs:
        corners = [path.name for path in Path(run, "spec", "arbiter").glob("*") if path.is_dir()]
        if len(corners) != 1 or corners[0] not in report.CORNERS:
            raise SystemExit(f"{run}: expected one arbiter run at a corner, found {corners}")
        corner = corners[0]
        try:
            results[corner] = check_corner(run, corner, args.build)
        except (measure.MeasureError, spice.SimulationError) as error:
            print(f"arbiter_method: {corner}: {error}", file=sys.stderr)
            results[corner] = {"failure": re.sub(r"\s+", " ", str(error))[:200]}
        for name, value in results[corner].items():
            print(f"{corner} {name} = {value}", file=sys.stderr)
    write(args.target, results, args.runs)
    print(f"wrote {args.target}", file=sys.stderr)
    return 1 if any("failure" in result for result in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
