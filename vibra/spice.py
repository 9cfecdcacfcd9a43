import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAILURES = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix|no such vector|"
                      r"could not find|unknown|fatal|not converge).*$")


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    """User and system CPU time of this process, its threads and every child process it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def corner():
    """Corner values from the environment that signoff sets for a command bench."""
    names = ("CORNER", "VDD", "TEMP", "CSCALE", "RSCALE", "WIRE", "HEADER", "NETLIST", "DIR")
    values = {}
    for name in names:
        value = os.environ.get("SIGNOFF_" + name)
        if not value:
            raise SimulationError(f"SIGNOFF_{name} is not set; run this bench through signoff")
        values[name.lower()] = value
    for name in ("vdd", "temp", "cscale", "rscale", "wire"):
        values[name] = float(values[name])
    return values


def includes(env, *parents):
    lines = [f".include {env['header']}", f".include {env['netlist']}"]
    lines += [f".include {ROOT / 'circuits' / (name + '.sp')}" for name in parents]
    return "\n".join(lines)


def run(deck, name, folder):
    """Run one deck in batch mode, one thread, and fail on any error in its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.is_file():
        raise SimulationError(f"{osdi} is missing")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {osdi}\n")
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    # the child's own rusage, so runs side by side in threads each count only their own time
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    found = failures(text)
    if process.returncode != 0 or found or "DONE" not in text:
        detail = "; ".join(found[:3]) or f"exit {process.returncode}"
        error = SimulationError(f"{folder / name}.sp failed: {detail}")
        error.cpu = cpu
        raise error
    check_wire(text, f"{folder / name}.sp")
    return text, cpu


def failures(log):
    """Error lines of an ngspice log.

    A singular matrix met in the operating point and cured by a dynamic gmin or source stepping that ngspice
    reports completed (the warning comes just before the stepping starts, or inside it) is left out; one anywhere
    else, or before a stepping that fails or never ends, is an error.
    """
    found, held, stepping = [], [], False
    for line in log.splitlines():
        text = line.strip()
        if not text:
            continue
        if re.fullmatch(r"(?i)warning: singular matrix:\s+check nodes? .+", text):
            held.append(text)
        elif re.search(r"Starting (dynamic gmin|source) stepping", text):
            stepping = True
        elif stepping and re.search(r"(Dynamic gmin|Source) stepping completed", text):
            stepping, held = False, []
        elif stepping and re.search(r"(Dynamic gmin|Source) stepping failed", text):
            stepping, found, held = False, found + held, []
        else:
            if not stepping:
                found, held = found + held, []
            found += [match.group(0) for match in FAILURES.finditer(line)]
    return found + held


def check_wire(log, name):
    """Fail a run whose deck did not simulate the wire load that signoff set (wire_used, from .csparam)."""
    setting = os.environ.get("SIGNOFF_WIRE")
    if setting is None:
        return
    found = re.findall(r"(?m)^wire_used = (\S+)\s*$", log)
    if not found:
        raise SimulationError(f"{name} printed no wire_used")
    for text in found:
        try:
            used = float(text)
        except ValueError:
            raise SimulationError(f"{name} printed wire_used = {text}") from None
        if abs(used - float(setting)) > 1e-6 * abs(float(setting)):
            raise SimulationError(f"{name} simulated wire = {used:g} where signoff set {setting}")


def prepare(env, deck, folder, parents=(), params=None, seed=None, extra=()):
    """Copy a plain deck of benches/ into folder beside an include.sp that it reads, and return the copy's path.

    include.sp holds the corner's header and netlist, the parents, the parameters and any further lines (sources
    too long for a parameter, initial conditions), so a designer can rerun the copy in the folder by hand. A seed
    line goes above the header, since ngspice keeps the first seed it reads.
    """
    source = ROOT / "benches" / deck
    if not source.is_file():
        raise SimulationError(f"{source} is missing")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f".option seed={int(seed)}"] if seed is not None else []
    lines.append(includes(env, *parents))
    lines += [f".param {name}={value:.6g}" if isinstance(value, float) else f".param {name}={value}"
              for name, value in (params or {}).items()]
    lines += list(extra)
    (folder / "include.sp").write_text("\n".join(lines) + "\n")
    copy = folder / source.name
    copy.write_text(source.read_text())
    return copy


def bench(env, deck, folder, parents=(), params=None, seed=None, extra=()):
    """Run a plain deck of benches/ in folder, as prepare leaves it."""
    copy = prepare(env, deck, folder, parents, params, seed, extra)
    return run(copy.read_text(), copy.stem, folder)


def _logical_lines(path):
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.split("$ ")[0].rstrip() if raw[:1].lower() == "n" else raw.rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def device_count(deck):
    """Transistors in a deck, through its included netlists and subcircuits (model files skipped).

    Fails on a subcircuit that holds anything but transistors, capacitors, resistors and instances, so a
    behavioural stand-in can't reach a transistor bench.
    """
    bodies, top, stack, files = {}, [], [], [Path(deck)]
    while files:
        path = files.pop()
        for line in _logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".include":
                name = path.parent / words[1].strip("'\"")
                if not name.suffix == ".pm":
                    files.append(name)
            elif keyword == ".subckt":
                stack.append(words[1].lower())
                bodies[stack[-1]] = []
            elif keyword == ".ends":
                stack.pop()
            elif keyword.startswith("."):
                continue
            else:
                if stack and keyword[0] not in "ncrx":
                    raise SimulationError(f"{path}: {words[0]} in {stack[-1]} is not a transistor-level element")
                (bodies[stack[-1]] if stack else top).append(words)

    def count(lines, seen=()):
        total = 0
        for words in lines:
            kind = words[0][0].lower()
            if kind == "n":
                total += 1
            elif kind == "x":
                name = [word for word in words[1:] if "=" not in word][-1].lower()
                if name not in bodies or name in seen:
                    raise SimulationError(f"subcircuit {name} is not defined")
                total += count(bodies[name], seen + (name,))
        return total

    return count(top)
