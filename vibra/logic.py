import json
import math
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
from cocotb_tools.runner import get_runner

from . import spice
from .model import Fit

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
CASES = ROOT / "tests" / "cases"
BENCH = ROOT / "tests" / "logic"
MODULE = "controller_cases"
CORNERS = ("tt", "ss_hot", "ff_cold")
TRIM_LINE = re.compile(r"localparam\s+logic\s*\[3:0\]\s*TRIM_RESET\s*\[0:7\]\s*=\s*'\{([^}]*)\}\s*;")

# first loop, measured: vdd, cscale, band 0 line delay at the window top, K_d at the 2 GHz lock, pump unit, overlap
FIRST_LOOP = {
    "tt": (0.70, 1.0, 282e-12, 1.41e-9, 6.6e-6, 43e-12),
    "ss_hot": (0.665, 1.2, 438.6e-12, 1.08e-9, 4.6e-6, 62e-12),
    "ff_cold": (0.735, 0.8, 183e-12, 2.19e-9, 9.0e-6, 31e-12),
}
BAND_STEP = 1.157
FIRST_LOOP_BOTTOM = 0.30


class LogicError(RuntimeError):
    pass


def trim_reset(path=RTL / "trim.svh"):
    """Reset values of the trim table, band 0 first."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"{path} is missing")
    found = TRIM_LINE.findall(path.read_text())
    if len(found) != 1:
        raise LogicError(f"{path} holds no single TRIM_RESET table")
    values = [re.fullmatch(r"4'd(\d+)", item.strip()) for item in found[0].split(",")]
    if len(values) != 8 or not all(values) or any(int(v.group(1)) > 15 for v in values):
        raise LogicError(f"{path}: TRIM_RESET needs eight 4-bit entries, got {found[0]!r}")
    return [int(v.group(1)) for v in values]


def icarus_include(folder):
    """trim.svh for Icarus, which has no array parameters: the same table as nets driven by constants."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["wire [3:0] TRIM_RESET [0:7];"]
    lines += [f"assign TRIM_RESET[{band}] = 4'd{value};" for band, value in enumerate(trim_reset())]
    (folder / "trim.svh").write_text("\n".join(lines) + "\n")
    return folder


def first_loop_fit(corner):
    """A Fit from the first loop's measured figures, for use until the model writes the corner's fit file.

    The line delay grows exponentially below the window top, at the rate that gives the measured K_d at 500 ps,
    and each band is BAND_STEP longer than the one below. Pump currents are flat over vctrl.
    """
    vdd, cscale, top, kd, unit, overlap = FIRST_LOOP[corner]
    window_top = vdd - 0.15
    vctrl = np.linspace(FIRST_LOOP_BOTTOM, vdd, 45)
    rate = kd / 500e-12
    cell = np.array([top * BAND_STEP ** band * np.exp(rate * (window_top - vctrl)) / 8 for band in range(8)])
    pump = np.array([np.full(vctrl.size, (5 + icode) * unit) for icode in range(16)])
    return Fit(corner=corner, vdd=vdd, c_loop=1e-12 * cscale, vctrl=vctrl, cell_delay=cell, pump_up=pump,
               pump_dn=pump.copy(), leak=0.0, overlap=overlap, offset=0.0, skew=(0.0, 6e-12, -6e-12),
               sampling=0.0, vpre=window_top - 0.05, vbottom=FIRST_LOOP_BOTTOM, window_top=window_top)


def corner_fits(folder):
    """Fit file and its source for each corner: tests/cases/fit_CORNER.json, else the first loop's figures."""
    fits = {}
    for corner in CORNERS:
        path = CASES / f"fit_{corner}.json"
        if path.exists():
            fit = Fit.load(path)
            if fit.corner != corner:
                raise LogicError(f"{path} holds the fit of corner {fit.corner}")
            source = str(path.relative_to(ROOT)) + (f", from {fit.run}" if fit.run else "")
            fits[corner] = (str(path), source)
        else:
            path = Path(folder) / f"first_loop_{corner}.json"
            first_loop_fit(corner).save(path)
            fits[corner] = (str(path), "first loop figures")
    return fits


def build(folder):
    """Compile the controller for Icarus once; the runner and its build folder serve every later run."""
    folder = Path(folder).resolve()
    runner = get_runner("icarus")
    runner.build(sources=[RTL / "controller.sv"], includes=[icarus_include(folder / "include")],
                 hdl_toplevel="controller", build_dir=folder / "sim_build", always=True,
                 timescale=("1ns", "1ps"), log_file=folder / "build.log")
    return runner


def simulate(runner, folder, plan, pattern, name):
    """Run the cocotb cases whose names match pattern; returns {case: passed} and the records they wrote."""
    folder = Path(folder).resolve()
    records = folder / f"{name}.jsonl"
    results = folder / f"{name}.xml"
    for path in (records, results):
        path.unlink(missing_ok=True)
    plan = dict(plan, records=str(records))
    (folder / f"{name}.json").write_text(json.dumps(plan, indent=1))

    # the runner hands the simulator this process's sys.path as PYTHONPATH, and runs it in tests/logic
    if str(ROOT) not in sys.path:
        sys.path.append(str(ROOT))
    runner.test(test_module=MODULE, hdl_toplevel="controller", test_dir=BENCH, build_dir=folder / "sim_build",
                test_filter=pattern, results_xml=str(results), log_file=folder / f"{name}.log",
                extra_env={"LOGIC_PLAN": str(folder / f"{name}.json")})
    if not results.is_file():
        raise LogicError(f"{results} was not written; see {folder / name}.log")
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = any(child.tag in ("failure", "error", "skipped") for child in case)
        outcome[case.get("name")] = not failed
    lines = records.read_text().splitlines() if records.is_file() else []
    return outcome, [json.loads(line) for line in lines]


def sweep(fit_path, frequencies, duty=0.5, folder=None):
    """Lock from reset at each reference frequency, RTL around the model, compiled once and run in one process.

    Each result holds fref, lock_ns (None when lock never rose), band, icode, locked (still locked 32 cycles
    later), calib_fail, final_error_s, lock_vctrl (when lock rose), final_vctrl and harmonic (locked with the
    line nearer 2T or more than T).
    """
    Fit.load(fit_path)
    if folder is None:
        base = os.environ.get("SIGNOFF_DIR")
        folder = tempfile.mkdtemp(prefix="logic_sweep_", dir=base)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = build(folder)
    plan = {"fit": str(Path(fit_path).resolve()), "frequencies": [float(f) for f in frequencies],
            "duty": float(duty)}
    outcome, records = simulate(runner, folder, plan, r"\.sweep$", "sweep")
    if outcome != {"sweep": True} or len(records) != len(plan["frequencies"]):
        raise LogicError(f"the sweep did not finish for every frequency; see {folder / 'sweep.log'}")
    return records


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "run") / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    fits = corner_fits(folder)
    for corner, (path, source) in fits.items():
        print(f"fit {corner}: {source}", file=sys.stderr)
    runner = build(folder)
    plan = {"fits": {corner: path for corner, (path, source) in fits.items()}, "trim": trim_reset()}
    outcome, records = simulate(runner, folder, plan, r"\.reset_unknowns$", "reset")
    more, records_more = simulate(runner, folder, plan, r"\.case_", "cases")
    outcome.update(more)
    records += records_more
    failed = sorted(case for case, passed in outcome.items() if not passed)
    for record in records:
        if record.get("lock_ns") is not None:
            print(f"lock_ns {record['case']} = {record['lock_ns']:.1f}", file=sys.stderr)
        if record.get("detail"):
            print(f"{record['case']}: {record['detail']}", file=sys.stderr)
    for case in failed:
        print(f"failed: {case}", file=sys.stderr)
    unknown = [record["unknown_outputs"] for record in records if "unknown_outputs" in record]
    print(f"failures = {len(failed)}")
    print(f"cases = {len(outcome)}")
    print(f"unknown_outputs = {unknown[0] if len(unknown) == 1 else math.nan}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 1 if not outcome or len(unknown) != 1 else 0


if __name__ == "__main__":
    sys.exit(main())
