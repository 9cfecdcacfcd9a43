import os
import re
import subprocess
import sys
from pathlib import Path

from vibra import spice
from vibra.report import table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = "asap7/controller/base"
PERIODS = {"550": 1818, "600": 1667}
THREADS = 4
CORNERS = ("slow", "fast")
POWER = ("total", "sequential", "combinational", "clock")
REPORT = re.compile(r"^vibra (\w+)(?: (\w+))? (\S+)$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?\s*$")


class FlowError(RuntimeError):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if value != value or abs(value) == float("inf"):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def read_report(path):
    """The figures that flow/report.tcl printed, by name and corner; any other vibra line fails."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        if not line.startswith("vibra"):
            continue
        match = REPORT.match(line.strip())
        if not match:
            raise FlowError(f"{path}: unparsed line {line!r}")
        name, corner, text = match.groups()
        key = (name, corner)
        if key in figures:
            raise FlowError(f"{path}: {name} {corner or ''} printed twice")
        figures[key] = number(text, path)
    needed = [(name, corner) for name in ("setup_slack_ps", "hold_slack_ps") for corner in CORNERS]
    needed += [("period_ps", None), ("cells", None), ("cell_area_um2", None), ("die_area_um2", None)]
    needed += [("slew_violations", None), ("capacitance_violations", None)]
    needed += [("power_uw", group) for group in POWER]
    missing = [f"{name} {corner or ''}".strip() for name, corner in needed if (name, corner) not in figures]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return figures


def worst(figures, name):
    """The least slack over the slow and fast corners, with its corner."""
    corner = min(CORNERS, key=lambda corner: figures[(name, corner)])
    return figures[(name, corner)], corner


def route_violations(path):
    """The detailed router's count after its last iteration."""
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    counts = [int(match.group(1)) for line in path.read_text().splitlines()
              if (match := VIOLATIONS.search(line))]
    if not counts:
        raise FlowError(f"{path} gives no count of violations")
    return counts[-1]


def figures(work):
    logs = work / "logs" / DESIGN
    result = {}
    for mhz, period in PERIODS.items():
        report = read_report(logs / f"report_{period}.log")
        if report[("period_ps", None)] != period:
            raise FlowError(f"report_{period}.log timed a clock of {report[('period_ps', None)]} ps")
        for name in ("setup_slack_ps", "hold_slack_ps"):
            # OpenSTA gives an untimed check a slack of about 1e30 s, so a slack past the period means no path
            untimed = [each for each in CORNERS if abs(report[(name, each)]) > period]
            if untimed:
                raise FlowError(f"report_{period}.log: {name} at {', '.join(untimed)} is past the period, so "
                                "nothing was timed there")
            value, corner = worst(report, name)
            suffix = "" if mhz == "550" else f"_{mhz}"
            result[f"{name}{suffix}"] = (value, corner)
            for each in CORNERS:
                result[f"{name}{suffix}_{each}"] = (report[(name, each)], each)
        for name in ("slew_violations", "capacitance_violations"):
            count = report[(name, None)]
            if count < 0 or count != int(count):
                raise FlowError(f"report_{period}.log: {name} {count} is not a count")
            result[name] = (max(count, result.get(name, (0, None))[0]), None)
        if mhz == "550":
            for name in ("cells", "cell_area_um2", "die_area_um2"):
                result[name] = (report[(name, None)], None)
            result["power_uw"] = (report[("power_uw", "total")], None)
            result["power_clock_uw"] = (report[("power_uw", "clock")], None)
    result["route_violations"] = (route_violations(logs / "5_2_route.log"), None)
    return result


def datasheet(work, name):
    """The routed controller's table for the datasheet, from a finished flow folder."""
    result = figures(work)
    rows = []
    for label, key in (("setup slack, slow corner (ps)", "setup_slack_ps{}_slow"),
                       ("setup slack, fast corner (ps)", "setup_slack_ps{}_fast"),
                       ("hold slack, slow corner (ps)", "hold_slack_ps{}_slow"),
                       ("hold slack, fast corner (ps)", "hold_slack_ps{}_fast")):
        rows.append([label] + [f"{result[key.format(suffix)][0]:.1f}" for suffix in ("", "_600")])
    for label, key, form in (("route violations", "route_violations", "{:.0f}"),
                             ("nets over the slew limit, either clock", "slew_violations", "{:.0f}"),
                             ("nets over the capacitance limit, either clock", "capacitance_violations", "{:.0f}"),
                             ("cells, without fill, tap, tie and decap cells", "cells", "{:.0f}"),
                             ("cell area (um2)", "cell_area_um2", "{:.1f}"),
                             ("die area (um2)", "die_area_um2", "{:.1f}"),
                             ("power at typical, all groups (uW)", "power_uw", "{:.0f}"),
                             ("power at typical, clock tree (uW)", "power_clock_uw", "{:.0f}")):
        rows.append([label, form.format(result[key][0]), ""])
    lines = [f"Routed controller from the flow bench, {name}, layout (routed, RC extracted by the flow). "
             "Slack is timed with a 5% derate (early 0.95, late 1.05) at the slow and fast corners of the cell "
             "libraries; the 600 MHz column times the same layout with a 1667 ps clock. Power is OpenSTA's "
             "vectorless estimate at the typical libraries and 550 MHz, with every input toggling on a tenth "
             "of the clock cycles and the registers propagating. This table is generated by "
             "``python3 -m vibra.flow --datasheet``.", "",
             table(["figure", "550 MHz", "600 MHz"], rows)]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "--datasheet":
        try:
            print(datasheet(Path(argv[1]), argv[2]))
        except FlowError as error:
            sys.exit(f"flow: {error}")
        return 0
    if argv:
        sys.exit("usage: python3 -m vibra.flow [--datasheet WORK RUN_NAME]")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow" / "run") / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    with open(work / "run.log", "w") as log:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, NUM_CORES=str(THREADS), TMPDIR="/tmp"))
    if done.returncode != 0:
        print(f"the flow stopped with code {done.returncode}; see {work / 'run.log'}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return 1
    try:
        result = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return 1
    for name in ("setup_slack_ps", "hold_slack_ps", "setup_slack_ps_600", "hold_slack_ps_600"):
        print(f"{name} worst at the {result[name][1]} corner", file=sys.stderr)
    for name, (value, corner) in result.items():
        print(f"{name} = {value:g}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
