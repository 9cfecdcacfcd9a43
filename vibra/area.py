import re
import sys
from pathlib import Path

from . import netlists, report, spice

# pitches from the kit's design rule manual: FIN.S.1, GATE.S.1 and ACTIVE.S.2A
FIN_PITCH_UM = 0.027
GATE_PITCH_UM = 0.054
DIFFUSION_BREAK_UM = 0.092
SPACING = 2.0
MOM_FF_PER_UM2 = 2.0

FIN_UM2 = FIN_PITCH_UM * (GATE_PITCH_UM + DIFFUSION_BREAK_UM) * SPACING
VALUE = re.compile(r"^\{?([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?(?:\*[cr]scale)?\}?$", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
METHOD = (f"Area estimated from the devices, since the analog part has no layout. Each transistor takes its fins "
          f"at the fin pitch ({FIN_PITCH_UM * 1e3:g} nm) by one gate pitch ({GATE_PITCH_UM * 1e3:g} nm) plus one "
          f"diffusion break ({DIFFUSION_BREAK_UM * 1e3:g} nm), times {SPACING:g} for guard rings, dummies and wells, "
          f"so {FIN_UM2:.6f} um2 a fin. Each designed capacitor takes {MOM_FF_PER_UM2:g} fF/um2, an assumed density "
          f"for a stack of fine-pitch metals, since the kit has no capacitor device. The wire-load capacitors "
          f"(Cw_*) are left out. Resistors are counted but given no area, since the kit has no resistor device. "
          f"Each row holds one subcircuit's own parts over all its instances.")


class AreaError(ValueError):
    pass


class Block:
    def __init__(self, name):
        self.name = name
        self.instances = 0
        self.transistors = 0
        self.fins = 0
        self.capacitance = 0.0
        self.resistors = 0
        self.resistance = 0.0
        self.wires = 0
        self.children = []

    def area(self):
        """Estimated area of one instance's own parts, um2.

        Each fin takes the fin pitch by one gate pitch plus one diffusion break, times the spacing factor for guard
        rings, dummies and wells; each designed capacitor takes its value at the assumed MOM density.
        """
        return self.fins * FIN_UM2 + self.capacitance * 1e15 / MOM_FF_PER_UM2


def value(word, where):
    match = VALUE.match(word)
    if not match:
        raise AreaError(f"{where}: cannot read the value {word}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def read(path, bodies):
    """Subcircuit bodies of one netlist file and of the files it includes; returns the first subcircuit's name."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path} is missing")
    first, stack = None, []
    for line in spice._logical_lines(path):
        words = line.split(" $ ")[0].split()
        keyword = words[0].lower()
        if keyword == ".include":
            name = path.parent / words[1].strip("'\"")
            if name.suffix != ".pm":
                read(name, bodies)
        elif keyword == ".subckt":
            stack.append(words[1].lower())
            bodies[stack[-1]] = (path, [])
            first = first or stack[-1]
        elif keyword == ".ends":
            if not stack:
                raise AreaError(f"{path}: .ends outside a subcircuit")
            stack.pop()
        elif keyword.startswith(".") or not stack:
            continue
        else:
            bodies[stack[-1]][1].append(words)
    if stack:
        raise AreaError(f"{path}: subcircuit {stack[-1]} has no .ends")
    return first


def parts(name, path, lines):
    """A subcircuit's own transistors, designed capacitors and resistors; instances are listed, not counted."""
    block = Block(name)
    for words in lines:
        line = " ".join(words)
        if re.search(r"(?i)(^|\s)m\s*=", line):
            raise AreaError(f"{path}: {words[0]} in {name} has m=; repeat the instance instead")
        kind = words[0][0].lower()
        if kind == "n":
            device = netlists.DEVICE.match(line)
            fins = re.search(r"(?i)\bnfin=(\d+)\b", line)
            if not device or not fins:
                raise AreaError(f"{path}: unreadable transistor in {name}: {line}")
            block.transistors += 1
            block.fins += int(fins.group(1))
        elif kind == "c" and len(words) >= 4:
            if words[0].lower().startswith("cw_"):
                block.wires += 1
            else:
                block.capacitance += value(words[3], f"{path}: {words[0]}")
        elif kind == "r" and len(words) >= 4:
            block.resistors += 1
            block.resistance += value(words[3], f"{path}: {words[0]}")
        elif kind == "x":
            block.children.append([word for word in words[1:] if "=" not in word][-1].lower())
        else:
            raise AreaError(f"{path}: {words[0]} in {name} is not a transistor, capacitor, resistor or instance")
    return block


def estimate(top):
    """Blocks under the first subcircuit of a top netlist, each with its instance count, in walking order.

    A subcircuit that the file and its includes don't define is read from NAME.sp beside the top file, as
    every leaf of the project is its own file.
    """
    top = Path(top)
    bodies = {}
    first = read(top, bodies)
    if first is None:
        raise AreaError(f"{top}: no subcircuit")
    blocks = {}

    def visit(name, above):
        if name in above:
            raise AreaError(f"subcircuit {name} holds itself")
        if name not in bodies:
            leaf = top.parent / f"{name}.sp"
            if not leaf.is_file() or read(leaf, bodies) is None or name not in bodies:
                raise AreaError(f"subcircuit {name} is not defined (looked in {leaf})")
        if name not in blocks:
            blocks[name] = parts(name, *bodies[name])
        blocks[name].instances += 1
        for child in blocks[name].children:
            visit(child, above + (name,))

    visit(first, ())
    return list(blocks.values())


def main(top):
    blocks = estimate(top)
    total = sum(block.area() * block.instances for block in blocks)
    if total <= 0:
        raise AreaError(f"{top}: no transistor or designed capacitor")
    rows = []
    for block in sorted(blocks, key=lambda item: -item.area() * item.instances):
        if not (block.transistors or block.capacitance or block.resistors):
            continue
        area = block.area() * block.instances
        rows.append([block.name, block.instances, block.transistors * block.instances, block.fins * block.instances,
                     f"{block.capacitance * block.instances * 1e15:.1f}", block.resistors * block.instances,
                     f"{area:.1f}", f"{100 * area / total:.1f}"])
    figures = {
        "transistors": sum(block.transistors * block.instances for block in blocks),
        "fins": sum(block.fins * block.instances for block in blocks),
        "capacitance_pf": sum(block.capacitance * block.instances for block in blocks) * 1e12,
        "resistors": sum(block.resistors * block.instances for block in blocks),
        "resistance_kohm": sum(block.resistance * block.instances for block in blocks) * 1e-3,
        "wire_capacitors_left_out": sum(block.wires * block.instances for block in blocks),
        "transistor_area_um2": sum(block.fins * block.instances for block in blocks) * FIN_UM2,
    }
    figures["capacitor_area_um2"] = figures["capacitance_pf"] * 1e3 / MOM_FF_PER_UM2
    figures["area_um2"] = total
    rows.append(["total", "", figures["transistors"], figures["fins"], f"{figures['capacitance_pf'] * 1e3:.1f}",
                 figures["resistors"], f"{total:.1f}", "100.0"])
    print(METHOD)
    print()
    print(report.table(["block", "instances", "transistors", "fins", "capacitance (fF)", "resistors",
                        "estimated area (um2)", "share (%)"], rows))
    print()
    for name, number in figures.items():
        print(f"{name} = {number:.6g}" if isinstance(number, float) else f"{name} = {number}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m vibra.area TOP.sp")
    try:
        main(sys.argv[1])
    except AreaError as error:
        sys.exit(f"area: {error}")
