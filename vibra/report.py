import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "vibra.toml"
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e-?\d+)?)$")
CORNERS = ("tt", "ss_hot", "ff_cold")
CPU = "cpu_s"
BUDGET = {"loop": 20, "delay_line": 10, "arbiter": 10, "model": 6, "interpolator": 6}
BUDGET_OTHER = 6
SPEC_CPU = 200
SPEC_WALL = 25
FAULTS_WALL = 8


def figures(run):
    """Figures printed by each bench at each corner of a signoff run: {(bench, corner): {name: value}}."""
    found = {}
    for log in sorted(Path(run, "spec").glob("*/*/command.log")):
        bench, corner = log.parent.parent.name, log.parent.name
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                values.setdefault(match.group(1), []).append(float(match.group(2)))
        found[bench, corner] = values
    if not found:
        raise SystemExit(f"no bench logs under {run}/spec")
    return found


def table(headers, rows):
    widths = [max(1, *(len(str(cell)) for cell in column)) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def configuration(path):
    """Corners, benches ({name: runs at every corner}) and faults ({name: (check, item)}) of a configuration."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
        for name in [config["include"]] if "include" in config else []:
            included = tomllib.loads((ROOT / name).read_text())
            for key, value in included.items():
                config[key] = config.get(key, []) + value if isinstance(value, list) else config.get(key, value)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"{path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    benches = {bench["name"]: "no_corners" not in bench for bench in config.get("bench", [])}
    faults = {}
    for fault in config.get("fault", []):
        name = re.sub(r"[^\w.-]", "_", fault.get("name") or Path(fault.get("patch", "")).stem)
        check, _, item = fault.get("fails", "").partition(":")
        faults[name] = (check, item)
    if not corners or not benches:
        raise SystemExit(f"{path} names no corner or no bench")
    return corners, benches, faults


def checks(run):
    """{check: {"seconds": wall time, "items": [...]}} from a signoff run's report.json, or None without one."""
    path = Path(run, "report.json")
    if not path.is_file():
        return None
    try:
        found = json.loads(path.read_text())["checks"]
        return {name: {"seconds": float(check["seconds"]), "items": check.get("items", [])} for name, check in found.items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise SystemExit(f"{path} gives no check times: {error!r}") from None


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def spec_rows(found, corners, benches):
    """Rows of the benches' table, their CPU seconds in all, and the runs that printed no CPU time."""
    unlisted = sorted({bench for bench, _ in found} - set(benches))
    if unlisted:
        raise SystemExit(f"the run holds benches that the configuration does not list: {', '.join(unlisted)}")
    rows, total, missing = [], 0.0, []
    for bench, every in benches.items():
        budget = BUDGET.get(bench, BUDGET_OTHER)
        ran = sorted((corner for name, corner in found if name == bench), key=order)
        if not every and len(ran) > 1:
            raise SystemExit(f"bench {bench} runs once, and the run holds it at {', '.join(ran)}")
        for corner in corners if every else ran or ["-"]:
            values = found.get((bench, corner), {})
            if CPU not in values:
                missing.append(f"{bench} at {corner}")
                note = "printed no cpu_s" if (bench, corner) in found else "no run"
                rows.append([bench, corner, note, str(budget), "no figure"])
                continue
            seconds = sum(values[CPU])
            total += seconds
            rows.append([bench, corner, minutes(seconds), str(budget), "over" if seconds > 60 * budget else ""])
    return rows, total, missing


def fault_rows(run, faults, caught):
    """Rows of the faults' table, their CPU seconds in all, and the faults whose CPU time is incomplete."""
    rows, total, missing = [], 0.0, []
    for name, (check, _) in faults.items():
        folder = Path(run, "faults", name)
        verdict = caught.get(name, "not judged")
        if not folder.is_dir():
            rows.append([name, "-", "-", "no run", "no run", "", verdict])
            missing.append(name)
            continue
        try:
            found = figures(folder / "run")
        except SystemExit:
            found = {}
            missing.append(name)
        spent = []
        for (bench, corner), values in sorted(found.items(), key=lambda pair: order(pair[0][1])):
            if CPU in values:
                spent.append(f"{corner} {minutes(sum(values[CPU]))}")
                total += sum(values[CPU])
            else:
                spent.append(f"{corner} printed no cpu_s")
                missing.append(name)
        benches = ", ".join(sorted({bench for bench, _ in found})) or "-"
        seconds, from_files = fault_wall(folder, check)
        wall = "not measured" if seconds is None else minutes(seconds) + " (file times)" * from_files
        over = "over" if seconds is not None and seconds > 60 * FAULTS_WALL else ""
        rows.append([name, benches, fault_cores(folder), ", ".join(spent) or "no run", wall, over, verdict])
    return rows, total, missing


def order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def fault_wall(folder, check):
    """A fault's wall time in seconds, its check's own time in the fault's run or else the span of the fault's files,
    and whether it came from the files."""
    measured = checks(folder / "run")
    if measured and check in measured:
        return measured[check]["seconds"], False
    start = next((path for path in (folder / "patch.log.cmd", folder / "build.log.cmd", folder / "run.log.cmd")
                  if path.is_file()), None)
    end = folder / "run.log"
    if start is None or not end.is_file():
        return None, False
    return end.stat().st_mtime - start.stat().st_mtime, True


def fault_cores(folder):
    """Cores that signoff gave a fault's run, from its command line."""
    path = folder / "run.log.cmd"
    found = re.search(r"(?:^|\s)-j\s+(\d+)(?:\s|$)", path.read_text()) if path.is_file() else None
    return found.group(1) if found else "-"


def verdicts(found):
    """{fault: caught or the reason it was not} from the faults check of report.json."""
    return {item["name"]: "caught" if item.get("status") == "pass" else f"not caught ({item.get('status')})"
            for item in found.get("faults", {}).get("items", [])}


def write(run, folder, label, config=CONFIG):
    corners, benches, faults = configuration(config)
    found = figures(run)
    names = sorted({bench for bench, _ in found})
    rows = []
    for bench in names:
        printed = sorted({name for (b, _), values in found.items() if b == bench for name in values})
        for name in printed:
            rows.append([bench, name] + [" / ".join(f"{value:g}" for value in found[bench, c][name])
                                         if name in found.get((bench, c), {}) else "not printed" for c in CORNERS])
    text = ["Bench figures", "=============", "",
            f"Every figure printed by the benches in {label}: on the schematic, except the model bench's (the loop",
            "model fitted from its own block runs), the logic bench's (the controller RTL in Icarus with the model) and",
            "the flow bench's (the routed controller). This file is generated by ``python3 -m vibra.report``.", "",
            table(["bench", "figure", *CORNERS], rows), ""]
    Path(folder, "results.rst").write_text("\n".join(text))

    measured = checks(run)
    if not measured or "spec" not in measured:
        raise SystemExit(f"{run}/report.json gives no time for the spec check")
    spec, spec_total, spec_missing = spec_rows(found, corners, benches)
    fault, fault_total, fault_missing = fault_rows(run, faults, verdicts(measured))

    spec_wall = measured["spec"]["seconds"] / 60
    totals = [["spec part, CPU", f"{spec_total / 60:.1f} core-minutes" + " or more" * bool(spec_missing),
               f"{SPEC_CPU} core-minutes", judged(spec_total / 60, SPEC_CPU, spec_missing)],
              ["spec part, wall time", f"{spec_wall:.1f} minutes", f"{SPEC_WALL} minutes", judged(spec_wall, SPEC_WALL)]]
    if "faults" in measured:
        faults_wall = measured["faults"]["seconds"] / 60
        totals.append(["faults, wall time", f"{faults_wall:.1f} minutes", f"{FAULTS_WALL} minutes",
                       judged(faults_wall, FAULTS_WALL)])
    else:
        totals.append(["faults, wall time", "not run", f"{FAULTS_WALL} minutes", "not measured"])
    totals.append(["faults, CPU", f"{fault_total / 60:.1f} core-minutes" + " or more" * bool(fault_missing), "none", ""])

    text = ["CPU time", "========", "",
            f"CPU and wall time of {label}, against the budgets of the architecture's Model and verification",
            "section. A bench's CPU time is the cpu_s that it prints at its end: the user and system time of its own",
            "process and of every process it started and waited for, ngspice, Icarus and Python alike (the flow's tools",
            "on up to four threads). The wall times are the ones that signoff measured for its spec check and its",
            "faults check. A fault's wall time is its check's time in the fault's own run, which leaves out the copy",
            "of the project and the patch; where that run left no time, the span from the patch to the end of the",
            "fault's run is read from the files' times and marked so. This file is generated by",
            "``python3 -m vibra.report``.", "",
            "Totals", "------", "",
            table(["item", "measured", "limit", ""], totals), "",
            "Benches", "-------", "",
            "Core-minutes of each bench at each corner, against its budget a corner.", "",
            table(["bench", "corner", "CPU minutes", "budget", ""], spec), "",
            "Faults", "------", "",
            "The faults run side by side, each in a copy of the project on its share of the cores, and each reruns its",
            "row's bench at the row's corners, as many at a time as it has cores.", "",
            table(["fault", "bench", "cores", "CPU minutes", "wall minutes", "", "verdict"], fault), ""]
    Path(folder, "cpu.rst").write_text("\n".join(text))


def judged(value, limit, missing=()):
    if missing:
        return "incomplete"
    return "over" if value > limit else "within"


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python3 -m vibra.report RUN FOLDER LABEL")
    write(sys.argv[1], sys.argv[2], sys.argv[3])
