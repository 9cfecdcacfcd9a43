import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")


class MarginError(RuntimeError):
    pass


def binding_rows(*configs):
    """Rows that gate the sign-off, from the locked limits and the project's own rows, stretch rows left out."""
    rows = []
    for config in configs:
        data = tomllib.loads(Path(config).read_text())
        for row in data.get("spec", []):
            if row.get("stretch"):
                continue
            rows.append({"name": row["name"], "figure": row["figure"], "min": row.get("min"), "max": row.get("max"),
                         "unit": row.get("unit", ""), "corners": tuple(row.get("corners", CORNERS))})
    if not rows:
        raise MarginError("no binding rows in " + ", ".join(str(config) for config in configs))
    return rows


def margin(values, low=None, high=None):
    """Least distance of the values inside the limits, negative outside; the worst value decides."""
    if not values:
        raise MarginError("no value to judge")
    if low is None and high is None:
        raise MarginError("a row needs a limit")
    found = []
    for value in values:
        if low is not None:
            found.append(value - low)
        if high is not None:
            found.append(high - value)
    return min(found)


def read_values(path):
    """Values of a signoff values.csv by row and corner (where), in the order printed."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing")
    values = defaultdict(list)
    with open(path) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise MarginError(f"{path} has no row, where and value columns")
        for line in reader:
            try:
                values[(line["row"], line["where"])].append(float(line["value"]))
            except (TypeError, ValueError):
                raise MarginError(f"{path}: unparsed value in {line}") from None
    return values


def study_values(folder):
    """Values of every run of a study (folder/CASE/BENCH/spec/values.csv), by row and case."""
    values = defaultdict(list)
    files = sorted(Path(folder).glob("*/*/spec/values.csv"))
    if not files:
        raise MarginError(f"no values.csv under {folder}")
    for path in files:
        case = path.parent.parent.parent.name
        for (row, _), found in read_values(path).items():
            values[(row, case)] += found
    return values


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"≥ {row['min']:g}")
    if row["max"] is not None:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def cell(row, found):
    if not found:
        return "no figure", "fails"
    shown = f"{min(found):g}" if len(set(found)) == 1 else f"{min(found):g} to {max(found):g}"
    return shown, f"{margin(found, row['min'], row['max']):+.3g}"


def table(rows, base, doubled, studied=None):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - row", "     - limit", "     - corner", "     - 0.15 fF", "     - margin", "     - 0.3 fF",
             "     - margin", "     - bench"]
    for row in rows:
        for corner in row["corners"]:
            first = cell(row, base.get((row["name"], corner), []))
            second = cell(row, doubled.get((row["name"], corner), []))
            if studied is not None and row["figure"].split(".")[0] not in studied:
                second = ("not run, no wire load", "")
            lines += [f"   * - {row['name']}", f"     - {limit_text(row)}", f"     - {corner}",
                      f"     - {first[0]}", f"     - {first[1]}", f"     - {second[0]}", f"     - {second[1]}",
                      f"     - {row['figure'].split('.')[0]}"]
    return "\n".join(lines) + "\n"


def study_table(rows, values, cases, ran):
    """Every binding row a study judged, by case: the figure and its margin, "no figure" where the row's bench ran
    and failed, and a dash where the case does not run that bench."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - row", "     - limit"]
    lines += [f"     - {case}" for case in cases]
    for row in rows:
        found = [values.get((row["name"], case), []) for case in cases]
        if not any(found):
            continue
        bench = row["figure"].split(".")[0]
        lines += [f"   * - {row['name']}", f"     - {limit_text(row)}"]
        for case, figures in zip(cases, found):
            if figures:
                shown, left = cell(row, figures)
                lines.append(f"     - {shown} ({left})")
            else:
                lines.append("     - no figure" if (case, bench) in ran else "     - -")
    return "\n".join(lines) + "\n"


def crossings_main(argv):
    from . import study
    parser = argparse.ArgumentParser(prog="python3 -m vibra.margins crossings")
    parser.add_argument("study", help="folder of the crossings study (build/crossings)")
    args = parser.parse_args(argv)
    rows = binding_rows(ROOT / "signoff/vibra.limits.toml", ROOT / "signoff/vibra.toml")
    values = study_values(args.study)
    cases = [case.name for case in study.STUDIES["crossings"]]
    ran = {(case.name, bench) for case in study.STUDIES["crossings"] for bench in case.benches
           if (Path(args.study) / case.name / bench).is_dir()}
    print(f"Generated by python3 -m vibra.margins crossings from make crossings (the runs in {args.study}), on the "
          f"schematic. Each cell is the figure and, in brackets, its margin to the limit, negative when missed.\n")
    print(study_table(rows, values, cases, ran))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vibra.margins")
    parser.add_argument("signoff_run", help="folder of a whole signoff run at 0.15 fF (build/signoff/vibra)")
    parser.add_argument("study", help="folder of the wire2 study at 0.3 fF (build/wire2)")
    parser.add_argument("--base-name", required=True, help="name of the 0.15 fF run for the text")
    parser.add_argument("--study-name", required=True, help="name of the 0.3 fF runs for the text")
    args = parser.parse_args(argv)
    rows = binding_rows(ROOT / "signoff/vibra.limits.toml", ROOT / "signoff/vibra.toml")
    base = read_values(Path(args.signoff_run) / "spec" / "values.csv")
    doubled = study_values(args.study)
    print(f"Generated by python3 -m vibra.margins from {args.base_name} (wire = 0.15 fF) and {args.study_name} "
          f"(wire = 0.3 fF), both on the schematic. The margin is the least distance inside the limit, in the row's "
          f"unit, negative outside it; a row printed twice (least and largest) takes its worse end.\n")
    from . import study
    print(table(rows, base, doubled, set(study.WIRE2_BENCHES)))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["crossings"]:
            crossings_main(sys.argv[2:])
        else:
            main()
    except MarginError as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
