import argparse
import csv
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/vibra.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")


class StudyError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    corner: str
    at: dict = field(default_factory=dict)
    defines: dict = field(default_factory=dict)
    about: str = ""
    benches: tuple = ()


WIRE2_BENCHES = ("delay_line", "spacing", "arbiter", "selftest", "pump", "edge_monitor", "model", "loop")
BLOCK_BENCHES = ("delay_line", "selftest", "pump", "arbiter", "edge_monitor", "model")

STUDIES = {
    "wire2": [Case(corner, corner, {"wire": "3e-16"}, about=f"{corner} with wire = 0.3 fF", benches=WIRE2_BENCHES)
              for corner in CORNERS],
    "crossings": [
        Case("ss_cold", "ss_hot", {"temp": "-40"}, about="ss, 0.665 V, -40 C, passives x1.2",
             benches=BLOCK_BENCHES),
        Case("ff_hot_low", "ff_cold", {"temp": "125", "vdd": "0.665"}, about="ff, 0.665 V, 125 C, passives x0.8",
             benches=BLOCK_BENCHES),
        Case("ss_hot_fast_passives", "ss_hot", {"cscale": "0.8", "rscale": "0.8"},
             about="ss, 0.665 V, 125 C, passives x0.8", benches=BLOCK_BENCHES),
        Case("ff_cold_slow_passives", "ff_cold", {"cscale": "1.2", "rscale": "1.2"},
             about="ff, 0.735 V, -40 C, passives x1.2", benches=BLOCK_BENCHES),
    ] + [Case(f"{corner}_duty", corner, {}, {"duties": "0.45,0.55"}, about=f"{corner}, reference at 45 and 55% duty",
              benches=("selftest",)) for corner in CORNERS],
}


def command(case, bench, out):
    words = ["signoff", "sim", CONFIG, bench, "--corner", case.corner, "--out", str(out)]
    for name, value in case.at.items():
        words += ["--at", f"{name}={value}"]
    for name, value in case.defines.items():
        words += ["-D", f"{name}={value}"]
    return words


def run_one(study, case, bench, build):
    out = build / study / case.name / bench
    words = command(case, bench, out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out.parent / f"{bench}.out", "w") as handle:
        handle.write(" ".join(words) + "\n")
        handle.flush()
        result = subprocess.run(words, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
        handle.write(f"exit {result.returncode}\n")
    return case.name, bench, result.returncode


def read_run(folder, corner, bench):
    """Figures a bench printed in one study run and the rows signoff judged there.

    signoff names the run's folder after the corner and any --at settings (ff_cold_temp_125.0_vdd_0.665).
    """
    logs = sorted((folder / "spec" / bench).glob(f"{corner}*/command.log"))
    if len(logs) != 1:
        raise StudyError(f"{len(logs)} command logs for {bench} at {corner} under {folder}")
    log = logs[0]
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise StudyError(f"{log}: unparsed figure line '{line}'") from None
    values = folder / "spec" / "values.csv"
    rows = []
    if values.is_file():
        with open(values) as handle:
            rows = [(row["row"], float(row["value"])) for row in csv.DictReader(handle)]
    return figures, rows


def collect(study, build):
    """Every run of a study: its figures, rows and error, by case and bench; a missing run is an error entry."""
    results = {}
    for case in STUDIES[study]:
        for bench in case.benches:
            folder = build / study / case.name / bench
            out = folder.parent / f"{bench}.out"
            entry = {"case": case.name, "bench": bench, "corner": case.corner, "at": case.at,
                     "defines": case.defines, "about": case.about}
            if not out.is_file():
                entry["error"] = "not run"
            else:
                text = out.read_text(errors="replace")
                entry["command"] = text.splitlines()[0]
                try:
                    entry["figures"], entry["rows"] = read_run(folder, case.corner, bench)
                except StudyError as error:
                    entry["error"] = str(error)
                failed = [line for line in text.splitlines()
                          if re.search(r"exited with|not measured|Traceback", line)]
                if failed and "error" not in entry:
                    entry["error"] = failed[0].strip()[:400]
                entry["missed"] = [line.strip() for line in text.splitlines() if line.startswith("row ")]
            results[f"{case.name}/{bench}"] = entry
    return results


def render(study, results, title):
    """A reference table per bench of every figure a study printed, by case, with failures and missed rows."""
    cases = {case.name: case for case in STUDIES[study]}
    lines = [title, "=" * len(title), "",
             f"Generated by ``python3 -m vibra.study {study} --write`` from the runs under build/{study}. Each run is "
             f"one bench at one case, ``signoff sim signoff/vibra.toml BENCH --corner CORNER`` with the case's "
             f"settings, on the schematic. Every ngspice run of a bench prints the wire load its deck simulated, and "
             f"the bench fails when it differs from the setting.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - case", "     - corner", "     - settings",
             "     - conditions"]
    for case in cases.values():
        settings = ", ".join([f"{name} = {value}" for name, value in case.at.items()] +
                             [f"{name} = {value}" for name, value in case.defines.items()])
        lines += [f"   * - {case.name}", f"     - {case.corner}", f"     - {settings}", f"     - {case.about}"]
    lines.append("")
    benches = []
    for entry in results.values():
        if entry["bench"] not in benches:
            benches.append(entry["bench"])
    for bench in benches:
        entries = [entry for entry in results.values() if entry["bench"] == bench]
        lines += [bench, "-" * len(bench), ""]
        names = []
        for entry in entries:
            names += [name for name in entry.get("figures", {}) if name not in names]
        if names:
            lines += [".. list-table::", "   :header-rows: 1", "", "   * - figure"]
            lines += [f"     - {entry['case']}" for entry in entries]
            for name in names:
                lines.append(f"   * - {name}")
                lines += [f"     - {entry.get('figures', {}).get(name, '')}" for entry in entries]
            lines.append("")
        for entry in entries:
            about = cases[entry["case"]].about
            if "error" in entry:
                lines.append(f"* {entry['case']} ({about}): failed, {entry['error']}")
            for missed in entry.get("missed", []):
                lines.append(f"* {entry['case']} ({about}): {missed}")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(prog="python3 -m vibra.study")
    parser.add_argument("study", choices=sorted(STUDIES))
    parser.add_argument("--bench", action="append", help="only these benches")
    parser.add_argument("--case", action="append", help="only these cases")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--build", default="build")
    parser.add_argument("--collect", action="store_true", help="only gather the runs into results.json")
    parser.add_argument("--write", help="also write the tables of every run to this file")
    parser.add_argument("--title", default="Study runs")
    args = parser.parse_args()
    build = ROOT / args.build

    if not args.collect:
        work = [(case, bench) for case in STUDIES[args.study] for bench in case.benches
                if (not args.bench or bench in args.bench) and (not args.case or case.name in args.case)]
        if not work:
            sys.exit("nothing to run")
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for name, bench, code in pool.map(lambda item: run_one(args.study, *item, build), work):
                print(f"{name} {bench}: exit {code}", flush=True)

    results = collect(args.study, build)
    path = build / args.study / "results.json"
    path.write_text(json.dumps(results, indent=1))
    errors = [key for key, entry in results.items() if "error" in entry]
    print(f"{len(results) - len(errors)} of {len(results)} runs with figures; {path}")
    for key in errors:
        print(f"{key}: {results[key]['error']}")
    if args.write:
        Path(args.write).write_text(render(args.study, results, args.title))
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
