import os
import re
import sys
from pathlib import Path

from . import spice

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
LIBRARY = KIT / "netlist" / "asap7sc7p5t_28_R.sp"
MODELS = KIT / "models" / "ngspice" / "7nm_TT.pm"
CELLS = ("INVx2_ASAP7_75t_R", "INVx8_ASAP7_75t_R")
LOADS = (1.44e-15, 5.76e-15)
VDD = 0.7
TEMP = 25
WIRE = 0.0
VERSIONS = ("extracted", "schematic", "bare")
DEVICE = re.compile(r"^M(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+([np]mos_\w+)\s+L=(\S+)\s+W=(\S+)\s+nfin=(\d+)$")
VALUE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fa]?)$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18}
DIFFUSION = "asej={{{n}*fin_area}} adej={{{n}*fin_area}} psej={{{n}*fin_perimeter}} pdej={{{n}*fin_perimeter}}"


class DiffusionError(ValueError):
    pass


def logical_lines(text):
    """Lines of a kit netlist with continuations joined, comments and $ annotations dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("*") or not raw.strip():
            continue
        if raw.startswith("+"):
            if not lines:
                raise DiffusionError(f"continuation with nothing before it: {raw}")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return [re.sub(r"\s*\$.*", "", line).strip() for line in lines]


def subcircuits(text):
    """Subcircuits of a netlist by name, each as (ports, body lines)."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise DiffusionError(f"subcircuit {words[1]} opens inside {name}")
            if len(words) < 3 or words[1] in found:
                raise DiffusionError(f"cannot read the subcircuit line: {line}")
            name = words[1]
            found[name] = (words[2:], [])
        elif keyword == ".ends":
            if name is None:
                raise DiffusionError(".ends outside a subcircuit")
            name = None
        elif name is not None:
            found[name][1].append(words)
        elif not keyword.startswith("."):
            raise DiffusionError(f"element outside a subcircuit: {line}")
    if name is not None:
        raise DiffusionError(f"subcircuit {name} has no .ends")
    return found


def value(word, where):
    match = VALUE.match(word)
    if not match:
        raise DiffusionError(f"{where}: cannot read the value {word}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


class Cell:
    """An extracted inverter of the kit: its devices, its parasitic networks and its coupling capacitors."""

    def __init__(self, name, library):
        if name not in library:
            raise DiffusionError(f"{name} is not in the library")
        ports, body = library[name]
        if [port.upper() for port in ports] != ["VSS", "VDD", "A", "Y"]:
            raise DiffusionError(f"{name}: ports {' '.join(ports)} are not VSS VDD A Y")
        self.name = name
        self.ports = ports
        self.devices, self.networks, self.couplings = [], {}, []
        for words in body:
            line = " ".join(words)
            kind = words[0][0].lower()
            if kind == "m":
                match = DEVICE.match(line)
                if not match:
                    raise DiffusionError(f"{name}: cannot read the device {line}")
                self.devices.append(match.groups())
            elif kind == "x":
                child = words[-1]
                pin = child.rpartition("%")[2]
                if child not in library or pin not in ("A", "Y") or pin in self.networks:
                    raise DiffusionError(f"{name}: unexpected instance {line}")
                self.networks[pin] = (child, words[1:-1], words[0])
            elif kind == "c" and len(words) == 4:
                self.couplings.append((words, value(words[3], name)))
            else:
                raise DiffusionError(f"{name}: cannot read {line}")
        if not self.devices or set(self.networks) != {"A", "Y"}:
            raise DiffusionError(f"{name}: needs devices and the A and Y networks")

        self.children = {}
        for child, nodes, _ in self.networks.values():
            child_ports, child_body = library[child]
            if len(child_ports) != len(nodes):
                raise DiffusionError(f"{child}: {len(nodes)} nodes on {len(child_ports)} ports")
            for words in child_body:
                if words[0][0].lower() not in "cr" or len(words) != 4:
                    raise DiffusionError(f"{child}: cannot read {' '.join(words)}")
                value(words[3], child)
            self.children[child] = (child_ports, child_body)

        # every device must be an inverter leg, drain on the Y network and gate on the A network
        for device in self.devices:
            label, drain, gate, source, bulk, model = device[:6]
            rail = "VSS" if model.startswith("nmos") else "VDD"
            if source.upper() != rail or bulk.upper() != rail:
                raise DiffusionError(f"{name}: M{label} is not tied to {rail}")
            if drain not in self.networks["Y"][1] or gate not in self.networks["A"][1]:
                raise DiffusionError(f"{name}: M{label} is not driven from A onto Y")

    def fins(self):
        return sum(int(device[8]) for device in self.devices)

    def output_load(self):
        """Extracted capacitance of the Y network, (to ground, to other nets) in farads."""
        child, nodes, _ = self.networks["Y"]
        ground = sum(value(words[3], child) for words in self.children[child][1] if words[0][0].lower() == "c")
        inside = {node for node in nodes if node.lower() != "vss"}
        coupling = sum(farads for words, farads in self.couplings if (words[1] in inside) != (words[2] in inside))
        return ground, coupling

    def extracted(self):
        """The cell as extracted, with devices named for OSDI and W dropped (BSIM-CMG takes nfin)."""
        lines = []
        for child, (ports, body) in self.children.items():
            lines += [f".subckt {child} {' '.join(ports)}"] + [" ".join(words) for words in body] + [".ends", ""]
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        for label, drain, gate, source, bulk, model, length, _, fins in self.devices:
            lines.append(f"NM{label} {drain} {gate} {source} {bulk} {model} L={length} nfin={fins}")
        for child, nodes, instance in self.networks.values():
            lines.append(f"{instance} {' '.join(nodes)} {child}")
        lines += [" ".join(words) for words, _ in self.couplings]
        return "\n".join(lines + [".ends", ""])

    def schematic(self, diffusion=True):
        """The same devices with drains on Y and gates on A, with or without the per-fin diffusion."""
        suffix = "schematic" if diffusion else "bare"
        lines = [f".subckt {self.name}_{suffix} {' '.join(self.ports)}"]
        for label, _, _, source, bulk, model, length, _, fins in self.devices:
            line = f"NM{label} {self.ports[3]} {self.ports[2]} {source} {bulk} {model} L={length} nfin={fins}"
            lines.append(line + (" " + DIFFUSION.format(n=fins) if diffusion else ""))
        return "\n".join(lines + [".ends", ""])


def delays(log, cells=CELLS, loads=LOADS):
    """Average of the falling and rising delay (s) of every cell, version and load, from the deck's .meas lines."""
    found = {}
    for name, text in re.findall(r"(?m)^((?:fall|rise)_\w+)\s*=\s*(\S+)", log):
        try:
            found[name.lower()] = float(text)
        except ValueError:
            raise DiffusionError(f"{name} = {text} is not a number") from None
    result = {}
    for cell in cells:
        for load in range(1, len(loads) + 1):
            for version in VERSIONS:
                tag = f"{tag_of(cell)}_{version}_{load}"
                pair = [found.get(f"{edge}_{tag}") for edge in ("fall", "rise")]
                if None in pair:
                    raise DiffusionError(f"no fall and rise delay for {tag}")
                if not all(0 < delay < 100e-12 for delay in pair):
                    raise DiffusionError(f"{tag}: delays {pair} out of range")
                result[cell, loads[load - 1], version] = sum(pair) / 2
    return result


def tag_of(cell):
    match = re.match(r"INVx(\d+)_", cell)
    if not match:
        raise DiffusionError(f"{cell} is not an inverter")
    return "x" + match.group(1)


def write(folder, library_path=LIBRARY, cells=CELLS):
    """Cells file and include.sp of the bench in folder; returns the parsed cells."""
    if not Path(library_path).is_file():
        raise DiffusionError(f"{library_path} is missing")
    if not MODELS.is_file():
        raise DiffusionError(f"{MODELS} is missing")
    library = subcircuits(Path(library_path).read_text(errors="replace"))
    parsed = [Cell(name, library) for name in cells]

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = ["* written by python3 -m vibra.diffusion from the kit's extracted cells", ""]
    for cell in parsed:
        text += [cell.extracted(), cell.schematic(), cell.schematic(diffusion=False)]
    (folder / "cells.sp").write_text("\n".join(text))
    # no wire on the outputs, since each load capacitor stands for the whole load the cell drives
    include = [f".include {MODELS}", f".temp {TEMP}", f".param vdd={VDD} cscale=1 wire={WIRE:g}",
               f".include {spice.ROOT / 'circuits' / 'diffusion.inc'}", ".include cells.sp"]
    include += [f".param load{number}={load:.6g}" for number, load in enumerate(LOADS, 1)]
    (folder / "include.sp").write_text("\n".join(include) + "\n")
    return parsed


def table(found, cells=CELLS, loads=LOADS):
    """Rows of cell, load, extracted, schematic and bare delay, and the schematic's difference in percent."""
    rows = []
    for cell in cells:
        for load in loads:
            extracted, schematic, bare = (found[cell, load, version] for version in VERSIONS)
            rows.append((cell, load, extracted, schematic, bare, 100 * (schematic - extracted) / extracted))
    return rows


def main(folder):
    cells = write(folder)
    deck = (spice.ROOT / "benches" / "diffusion.sp").read_text()
    log, _ = spice.run(deck, "diffusion", folder)
    found = delays(log)

    print(f"{'cell':<18}  {'fins':>4}  {'y_ground_ff':>11}  {'y_coupling_ff':>13}")
    for cell in cells:
        ground, coupling = cell.output_load()
        print(f"{cell.name:<18}  {cell.fins():>4}  {ground * 1e15:>11.3f}  {coupling * 1e15:>13.3f}")
    print()
    print(f"{'cell':<18}  {'load_ff':>7}  {'extracted_ps':>12}  {'schematic_ps':>12}  {'bare_ps':>7}  "
          f"{'difference_pct':>14}")
    for cell, load, extracted, schematic, bare, difference in table(found):
        print(f"{cell:<18}  {load * 1e15:>7.2f}  {extracted * 1e12:>12.3f}  {schematic * 1e12:>12.3f}  "
              f"{bare * 1e12:>7.3f}  {difference:>+14.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m vibra.diffusion FOLDER")
    try:
        main(sys.argv[1])
    except (DiffusionError, spice.SimulationError) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
