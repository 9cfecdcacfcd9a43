import re
import sys
import tempfile
from pathlib import Path

from . import spice

DEVICE = re.compile(r"^N\w*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+(.*)$", re.I)
PARENTS = {"delay_line", "dll"}
TOP = "dll"
DIFFUSION = re.compile(r"\b([ap][sd]ej)=\{(\d+)\*fin_(area|perimeter)\}")
DIFFUSION_PARTS = (("asej", "area"), ("adej", "area"), ("psej", "perimeter"), ("pdej", "perimeter"))


class NetlistError(ValueError):
    pass


def check(path):
    """Project rules for a leaf: one subcircuit named as its file, mismatch on every device, wire on every net."""
    path = Path(path)
    text = path.read_text()
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) < 1 or heads[0][1] != path.stem:
        raise NetlistError(f"{path}: the first subcircuit must be {path.stem}")
    ports = set(heads[0][2:])
    if not lines[-1].lower().startswith(".ends"):
        raise NetlistError(f"{path}: does not end with .ends")

    nets, wired, problems = set(), set(), []
    for number, line in enumerate(lines, 1):
        body = line.split(" $ ")[0]
        words = body.split()
        kind = words[0][0].lower()
        if kind == "n":
            match = DEVICE.match(body)
            if not match:
                problems.append(f"unreadable device: {line}")
                continue
            fins = re.search(r"nfin=(\d+)", match.group(6))
            spread = re.search(r"delvtrand=\{mismatch\*agauss\(0, 0\.015/sqrt\((\d+)\), 1\)\}", match.group(6))
            if not fins or not spread or fins.group(1) != spread.group(1):
                problems.append(f"{words[0]}: mismatch must follow its fin count")
            elif sorted(DIFFUSION.findall(match.group(6))) != sorted((name, fins.group(1), kind)
                                                                    for name, kind in DIFFUSION_PARTS):
                problems.append(f"{words[0]}: diffusion must follow its fin count")
            if " $ " not in line:
                problems.append(f"{words[0]}: no reason for its size")
            nets.update(match.group(index) for index in range(1, 5))
        elif kind == "x":
            if re.search(r"\bm\s*=", body, re.I):
                problems.append(f"{words[0]}: m= on a subcircuit")
            nets.update(word for word in words[1:-1] if "=" not in word)
        elif kind == "c":
            if words[0].lower().startswith("cw_") and words[3] == "{wire*cscale}":
                wired.add(words[1])
            elif not re.fullmatch(r"\{[\d.]+[a-z]*\*cscale\}", words[3]):
                problems.append(f"{words[0]}: capacitor not scaled by cscale")
            nets.update(words[1:3])
        elif kind == "r":
            if not re.fullmatch(r"\{[\d.]+[a-z]*\*rscale\}", words[3]):
                problems.append(f"{words[0]}: resistor not scaled by rscale")
            nets.update(words[1:3])
    internal = {net for net in nets - ports if net not in ("0", "vdd", "vss")}
    problems += [f"net {net} has no wire load" for net in sorted(internal - wired)]
    if problems:
        raise NetlistError(f"{path}: " + "; ".join(problems))


def device_counts(folder, top=TOP):
    """Transistors of every netlist in folder, each counted through its subcircuits, the top level last."""
    paths = sorted(Path(folder).resolve().glob("*.sp"))
    if top not in [path.stem for path in paths]:
        raise NetlistError(f"no top level {top}.sp in {folder}")
    paths.sort(key=lambda path: path.stem == top)
    ports = {}
    for path in paths:
        heads = [line.split() for line in spice._logical_lines(path) if line.lower().startswith(".subckt")]
        if not heads or heads[0][1] != path.stem:
            raise NetlistError(f"{path}: the first subcircuit must be {path.stem}")
        ports[path] = heads[0][2:]
    includes = "".join(f".include {path}\n" for path in paths)
    counts = {}
    with tempfile.TemporaryDirectory() as scratch:
        deck = Path(scratch) / "count.sp"
        for path in paths:
            deck.write_text(f"* {path.stem}\n{includes}x{path.stem} {' '.join(ports[path])} {path.stem}\n.end\n")
            try:
                counts[path.stem] = spice.device_count(deck)
            except spice.SimulationError as error:
                raise NetlistError(f"{path}: {error}") from None
    return counts


def main(folder):
    leaves = sorted(path for path in Path(folder).glob("*.sp") if path.stem not in PARENTS)
    if not leaves:
        raise NetlistError(f"no circuits in {folder}")
    for path in leaves:
        check(path)
    print(f"{len(leaves)} leaf netlists follow the project rules")
    counts = device_counts(folder)
    width = max(len(name) for name in counts)
    print(f"{'netlist':<{width}}  devices")
    for name, count in counts.items():
        print(f"{name:<{width}}  {count:>7}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except NetlistError as error:
        print(error, file=sys.stderr)
        sys.exit(1)
