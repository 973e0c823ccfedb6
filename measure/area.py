"""Leaf area from netlisted devices"""

import ast
import math
import re
import shlex
from dataclasses import dataclass
from pathlib import Path

# Area rule, quoted in the datasheet
RULE = (
    "Each device counts its own footprint without routing, spacing, wells, guard rings or contact heads: "
    "a MOS its channel W x L plus the source and drain diffusions that the netlist gives as ad and as, "
    "a `res_high_po` its body W x L, a `cap_mim_m3_1` its plate W x L, and an ESD diode its junction area. "
    "The MIM lies between metal 3 and metal 4 and is counted as placed over the other devices, "
    "so a leaf's estimate is the larger of its MIM area and the area of its other devices."
)

MOS_MODELS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_lvt",
}
RESISTOR_MODELS = {"sky130_fd_pr__res_high_po"}
MIM_MODELS = {"sky130_fd_pr__cap_mim_m3_1"}
DIODE_MODELS = {"sky130_fd_pr__diode_pd2nw_05v5", "sky130_fd_pr__diode_pw2nd_05v5_nvt"}

# Terminal count of each kind, before the model name
TERMINALS = {"mos": 4, "resistor": 3, "mim": 2, "diode": 2}


class AreaError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    area: float
    gate: float = 0.0


@dataclass
class Leaf:
    name: str
    devices: list

    def total(self, kinds):
        return sum(device.area for device in self.devices if device.kind in kinds)

    @property
    def mim(self):
        return self.total({"mim"})

    @property
    def other(self):
        return self.total({"mos", "resistor", "diode"})

    @property
    def estimate(self):
        return max(self.mim, self.other)


def kind_of(model):
    if model in MOS_MODELS:
        return "mos"
    if model in RESISTOR_MODELS:
        return "resistor"
    if model in MIM_MODELS:
        return "mim"
    if model in DIODE_MODELS:
        return "diode"
    return None


def evaluate(text, names, where):
    """Value of a netlist expression of numbers, names, + - * / and int()."""
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise AreaError(f"{where}: cannot read {text!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = walk(node.left), walk(node.right)
            if isinstance(node.op, ast.Add):
                return left + right
            if isinstance(node.op, ast.Sub):
                return left - right
            if isinstance(node.op, ast.Mult):
                return left * right
            return left / right
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "int" and len(node.args) == 1:
            return float(int(walk(node.args[0])))
        raise AreaError(f"{where}: cannot read {text!r}")

    value = walk(tree)
    if not math.isfinite(value):
        raise AreaError(f"{where}: {text!r} is not finite")
    return value


def parameters(fields, where):
    found = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise AreaError(f"{where}: {field!r} is no parameter")
        found[name.lower()] = value
    return found


def number(found, name, where):
    if name not in found:
        raise AreaError(f"{where}: no {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise AreaError(f"{where}: {name}={found[name]} is not a number in um") from None
    if not math.isfinite(value) or value <= 0:
        raise AreaError(f"{where}: {name}={found[name]} is not a positive size")
    return value


def copies(found, where, *names):
    count = 1.0
    for name in names:
        if name in found:
            count *= number(found, name, where)
    return count


def device_area(kind, found, where):
    if kind == "mos":
        width, length, fingers = number(found, "w", where), number(found, "l", where), number(found, "nf", where)
        if fingers != int(fingers):
            raise AreaError(f"{where}: nf={found['nf']} is not a whole number")
        names = {"W": width, "L": length, "nf": fingers}
        for name in ("ad", "as"):
            if name not in found:
                raise AreaError(f"{where}: no {name}, so its diffusion is unknown")
        diffusion = evaluate(found["ad"], names, where) + evaluate(found["as"], names, where)
        return gate_area(kind, found, where) + diffusion * copies(found, where, "mult", "m")
    if kind == "resistor":
        return number(found, "w", where) * number(found, "l", where) * copies(found, where, "mult", "m")
    if kind == "mim":
        return number(found, "w", where) * number(found, "l", where) * copies(found, where, "mf", "m")
    return number(found, "area", where) * copies(found, where, "m")


def gate_area(kind, found, where):
    """Channel W x L of a MOS, times its copies; other devices have no gate."""
    if kind != "mos":
        return 0.0
    return number(found, "w", where) * number(found, "l", where) * copies(found, where, "mult", "m")


def gates(leaf, names):
    """Summed gate area of the named MOS of a leaf; a name that is not a MOS of the leaf fails."""
    devices = {device.name: device for device in leaf.devices}
    missing = [name for name in names if name not in devices or devices[name].kind != "mos"]
    if missing:
        raise AreaError(f"{leaf.name} has no MOS {', '.join(missing)}")
    return sum(devices[name].gate for name in names)


def logical_lines(path):
    """Lines of a netlist with continuations joined, each with its first line number."""
    joined = []
    for number_, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+"):
            if not joined:
                raise AreaError(f"{path}:{number_}: continuation with nothing before it")
            joined[-1][1] += " " + line[1:].strip()
        else:
            joined.append([number_, line.strip()])
    return joined


def read_leaf(path, name):
    """Devices of one leaf's subcircuit; any line that is not understood fails."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no netlist of {name}")
    devices, inside, closed = [], False, False
    for line_number, line in logical_lines(path):
        where = f"{path}:{line_number}"
        if not line or line.startswith("*"):
            continue
        try:
            fields = shlex.split(line)
        except ValueError as error:
            raise AreaError(f"{where}: {error}") from None
        card = fields[0].lower()
        if card == ".subckt":
            if inside or closed or len(fields) < 2 or fields[1] != name:
                raise AreaError(f"{where}: expected one .subckt {name}")
            inside = True
            continue
        if card == ".ends":
            if not inside:
                raise AreaError(f"{where}: .ends outside the subcircuit")
            inside, closed = False, True
            continue
        if not inside:
            raise AreaError(f"{where}: {fields[0]} outside the subcircuit")

        # Plain R and C are named estimates of wiring, wells and gate resistance, with no area of their own
        letter = card[0]
        if letter in "rc":
            if len(fields) < 4 or "=" in fields[3]:
                raise AreaError(f"{where}: {fields[0]} has no value")
            devices.append(Device(fields[0], "estimate", 0.0))
            continue
        if letter != "x":
            raise AreaError(f"{where}: {fields[0]} is no device that the area rule counts")
        models = [index for index, field in enumerate(fields) if kind_of(field)]
        if len(models) != 1:
            raise AreaError(f"{where}: {fields[0]} has no model that the area rule counts")
        index = models[0]
        kind = kind_of(fields[index])
        if index != TERMINALS[kind] + 1:
            raise AreaError(f"{where}: {fields[0]} has {index - 1} terminals, expected {TERMINALS[kind]}")
        found = parameters(fields[index + 1:], where)
        devices.append(Device(fields[0], kind, device_area(kind, found, where), gate_area(kind, found, where)))
    if not closed:
        raise AreaError(f"{path}: no complete .subckt {name}")
    if not devices:
        raise AreaError(f"{path}: {name} holds no devices")
    return Leaf(name, devices)


def instances(top, depth=0):
    """Count of each leaf's instances in the top level, in the order of first use. A cell whose
    hand-written netlist lies beside the top level's is a level of its own, and its leaves are counted."""
    top = Path(top)
    if not top.is_file():
        raise AreaError(f"{top}: no top level")
    if depth > 8:
        raise AreaError(f"{top}: levels nested too deep")
    counts = {}
    for line_number, line in logical_lines(top):
        if line.lower().startswith("x"):
            fields = line.split()
            cell = fields[-1]
            if len(fields) < 3 or "=" in cell or not re.fullmatch(r"\w+", cell):
                raise AreaError(f"{top}:{line_number}: cannot read the cell of {fields[0]}")
            level = top.parent / f"{cell}.spice"
            inner = instances(level, depth + 1) if level.is_file() and level != top else {cell: 1}
            for name, count in inner.items():
                counts[name] = counts.get(name, 0) + count
    if not counts:
        raise AreaError(f"{top}: no instances")
    return counts


def leaves(netlists, top, skip=()):
    """Each leaf of the top level with its instance count, but for the blocks named in skip."""
    return [(read_leaf(Path(netlists) / f"{name}.spice", name), count)
            for name, count in instances(top).items() if name not in skip]


def table(netlists, top, drawn, placed=None):
    """Markdown table of every leaf, with drawn areas given as {leaf: (um2, source)}, and the blocks
    outside the analog top level that a flow placed and routed as {block: (instances, um2, source)}."""
    lines = [
        "| Leaf | Instances | MIM (um2) | Other devices (um2) | Area each (um2) | Basis |",
        "|---|---|---|---|---|---|",
    ]
    total = 0.0
    placed = placed or {}
    found = leaves(netlists, top, skip=set(placed))
    unknown = sorted(set(drawn) - {leaf.name for leaf, _ in found})
    if unknown:
        raise AreaError(f"drawn areas of {', '.join(unknown)}, which the top level does not use")
    for leaf, count in found:
        if leaf.name in drawn:
            area, source = drawn[leaf.name]
            if not math.isfinite(area) or area <= 0:
                raise AreaError(f"drawn area of {leaf.name} is {area}")
            basis = f"drawn, {source}"
        else:
            area, basis = leaf.estimate, "estimate"
        total += count * area
        lines.append(f"| `{leaf.name}` | {count} | {leaf.mim:,.0f} | {leaf.other:,.0f} | {area:,.0f} | {basis} |")
    for name, (count, area, source) in placed.items():
        if not math.isfinite(area) or area <= 0 or count < 1:
            raise AreaError(f"placed area of {name} is {area} for {count} instances")
        total += count * area
        lines.append(f"| `{name}` | {count} | | | {area:,.0f} | placed and routed, {source} |")
    lines.append(f"| IP total | | | | {total:,.0f} | sum over the instances |")
    return "\n".join(lines), total
