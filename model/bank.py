"""Switched Cc bank across RS"""

import re
from dataclasses import dataclass

from model import netlist
from model.package import ROOT, spice_number

CELL = "balun_core"
TOP = "OUTS"
GROUND = "VSS"
BITS = 5
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
SWITCH = "sky130_fd_pr__nfet_01v8"
RESISTOR = "sky130_fd_pr__res_high_po"

HARNESS = ROOT / "benches" / "fixture" / "harness.spice"

# The benches feed each code port through this resistor, so the off switch's gate is not a hard ground
GATE_FEED = 10e3


class BankError(ValueError):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    rest: str

    def line(self, mapping):
        """The instance line with its nodes renamed, nodes not in mapping kept."""
        nodes = [mapping.get(node.lower(), node) for node in self.nodes]
        return " ".join([self.name, *nodes, self.rest])


@dataclass(frozen=True)
class Wire:
    """Extracted wiring capacitance."""

    nodes: tuple
    value: float


def instances(path, cell=CELL):
    """Device instances and wiring capacitors of a cell."""
    _, body = netlist.subcircuit(path, cell)
    devices, wires = [], []
    for line in body:
        fields = line.split()
        if not fields:
            continue
        kind = fields[0][0].lower()
        if kind == "x":
            match = re.search(r"\s(sky130_fd_pr__\S+)", line)
            if not match:
                continue
            nodes = tuple(line[: match.start()].split()[1:])
            devices.append(Instance(fields[0], nodes, match.group(1), line[match.start(1) :]))
        elif kind == "c" and len(fields) >= 4:
            wires.append(Wire((fields[1].lower(), fields[2].lower()), spice_number(fields[3])))
    return devices, wires


@dataclass(frozen=True)
class GroupLayout:
    """One bit's units, switch fingers and pull-downs as the netlist holds them.

    A series group reaches its bottom plate from OUTS through a middle node,
    with units_below units from the middle node down.
    """

    bit: int
    bottom: str
    middle: str
    units: tuple
    units_below: tuple
    switches: tuple
    pulldown: tuple
    middle_pulldown: tuple
    c_bottom: float
    c_middle: float
    c_across: float
    c_across_below: float


@dataclass(frozen=True)
class Layout:
    fixed: tuple
    unit: Instance
    groups: tuple
    wires: tuple


def parameters(device):
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", device.rest)}


def size(device):
    """Width and length of a single device, refused with a multiplier."""
    values = parameters(device)
    if any(values.get(key, "1") != "1" for key in ("m", "mf", "mult")):
        raise BankError(f"{device.name} carries a multiplier; draw each unit as its own instance")
    return spice_number(values.get("w", "0")), spice_number(values.get("l", "0"))


def is_capacitor(device):
    return device.model == CAPACITOR


def is_resistor(device):
    return device.model.startswith(RESISTOR)


def pulldown_chain(node, devices, bank_nodes):
    """Resistors from node to VSS through nodes that only resistors touch."""
    node_users = {}
    for device in devices:
        for other in set(n.lower() for n in device.nodes):
            node_users.setdefault(other, []).append(device)
    chain, reached, frontier = [], {node}, [node]
    ground = GROUND.lower()
    while frontier:
        current = frontier.pop()
        for device in node_users.get(current, []):
            if not is_resistor(device) or device in chain:
                continue
            ends = [n.lower() for n in device.nodes[:2]]
            if current not in ends:
                continue
            chain.append(device)
            other = ends[1] if ends[0] == current else ends[0]
            if other == ground or other in reached:
                continue
            if other in bank_nodes or not all(is_resistor(user) for user in node_users[other]):
                raise BankError(f"the pull-down of {node} reaches {other}, which is not VSS")
            reached.add(other)
            frontier.append(other)
    if not chain:
        raise BankError(f"no pull-down resistor from {node} to VSS")
    return tuple(chain)


def wiring(node, wires, across):
    """Wiring capacitance from node to OUTS, and from node to everything else."""
    to_top = sum(wire.value for wire in wires if node in wire.nodes and across in wire.nodes)
    elsewhere = sum(wire.value for wire in wires if node in wire.nodes and across not in wire.nodes)
    return to_top, elsewhere


def read_layout(path, cell=CELL):
    """The bank between OUTS and VSS: fixed MIM, and per bit its units, switch and pull-downs."""
    devices, wires = instances(path, cell)
    top, ground = TOP.lower(), GROUND.lower()

    def ends(device):
        return {node.lower() for node in device.nodes[:2]}

    capacitors = [device for device in devices if is_capacitor(device)]
    # The drawn bank has no fixed MIM, so an empty one is allowed
    fixed = tuple(device for device in capacitors if ends(device) == {top, ground})

    groups = []
    for bit in range(BITS):
        gate = f"cc{bit}"
        switches = tuple(device for device in devices if device.model == SWITCH and device.nodes[1].lower() == gate)
        if not switches:
            raise BankError(f"{path}: no switch on CC{bit} in {cell}")
        channel = {node.lower() for device in switches for node in (device.nodes[0], device.nodes[2])}
        grounded = all(ground in {device.nodes[0].lower(), device.nodes[2].lower()} and device.nodes[3].lower() == ground for device in switches)
        if len(channel - {ground}) != 1 or not grounded:
            raise BankError(f"{path}: the switch fingers of CC{bit} do not join one bottom plate to VSS")
        bottom = (channel - {ground}).pop()

        # Find the units, straight from OUTS or through a middle node
        on_bottom = tuple(device for device in capacitors if bottom in ends(device))
        others = {node for device in on_bottom for node in ends(device)} - {bottom}
        if others == {top}:
            middle, units, units_below = "", on_bottom, ()
        elif len(others) == 1 and others != {ground}:
            middle = others.pop()
            units = tuple(device for device in capacitors if ends(device) == {middle, top})
            units_below = on_bottom
            if not units:
                raise BankError(f"{path}: no unit from the middle node of CC{bit} to OUTS")
        else:
            raise BankError(f"{path}: the units of CC{bit} reach neither OUTS alone nor one middle node")
        groups.append((bit, bottom, middle, units, units_below, switches))

    # Check that every unit is single and the same size, so one unit's capacitance serves all
    all_units = [device for group in groups for device in group[3] + group[4]]
    if len({size(device) for device in all_units}) != 1:
        raise BankError(f"{path}: the bank's units are not all the same size")

    bank_nodes = {group[1] for group in groups} | {group[2] for group in groups if group[2]}
    layouts = []
    for bit, bottom, middle, units, units_below, switches in groups:
        across_below, c_bottom = wiring(bottom, wires, middle or top)
        across, c_middle, middle_pulldown = 0.0, 0.0, ()
        if middle:
            across, c_middle = wiring(middle, wires, top)
            c_middle -= across_below
            middle_pulldown = pulldown_chain(middle, devices, bank_nodes)
        else:
            across, across_below = across_below, 0.0
        layouts.append(
            GroupLayout(
                bit=bit,
                bottom=bottom,
                middle=middle,
                units=units,
                units_below=units_below,
                switches=switches,
                pulldown=pulldown_chain(bottom, devices, bank_nodes),
                middle_pulldown=middle_pulldown,
                c_bottom=c_bottom,
                c_middle=c_middle,
                c_across=across,
                c_across_below=across_below,
            )
        )
    return Layout(fixed=fixed, unit=all_units[0], groups=tuple(layouts), wires=tuple(wires))


def element_subcircuits(layout):
    """Subcircuits of the bank's elements for their own Y-parameter runs."""
    top, ground = TOP.lower(), GROUND.lower()
    blocks = []

    def block(name, ports, lines):
        blocks.append("\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]))

    block("bank_fixed", ("a", "b"), [device.line({top: "a", ground: "b"}) for device in layout.fixed])
    unit = layout.unit
    block("bank_unit", ("a", "b"), [unit.line(dict(zip((n.lower() for n in unit.nodes[:2]), ("a", "b"))))])
    for group in layout.groups:
        gate = f"cc{group.bit}"
        for state, level in (("on", "{vdd}"), ("off", "0")):
            lines = [device.line({group.bottom: "d", gate: "g", ground: "0"}) for device in group.switches]
            lines += [f"rfeed g drive {GATE_FEED:g}", f"vdrive drive 0 dc {level}"]
            block(f"bank_switch_{state}_{group.bit}", ("d",), lines)
        block(f"bank_pulldown_{group.bit}", ("a", "b"), [device.line({group.bottom: "a", ground: "b"}) for device in group.pulldown])
    middles = [group for group in layout.groups if group.middle]
    if len(middles) != 1:
        raise BankError(f"the bank has {len(middles)} series groups; its element bench probes exactly one middle node")
    group = middles[0]
    block("bank_pulldown_middle", ("a", "b"), [device.line({group.middle: "a", ground: "b"}) for device in group.middle_pulldown])
    return "\n\n".join(blocks) + "\n"


def reset_code(path=HARNESS):
    """The code that the benches hold, from the harness's cc_code parameter."""
    for line in netlist.logical_lines(path):
        match = re.match(r"\.param\b.*\bcc_code\s*=\s*(\d+)\b", line, re.IGNORECASE)
        if match:
            return int(match.group(1))
    raise BankError(f"{path}: no cc_code parameter")


def code_bits(code):
    if not 0 <= code < 2**BITS:
        raise BankError(f"code {code} is outside 0 to {2**BITS - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def drawn_subcircuit(layout, code, name="cc_drawn"):
    """The whole bank as a two-terminal subcircuit, its gates fed at one code as the benches feed them."""
    top, ground = TOP.lower(), GROUND.lower()
    mapping = {top: "a", ground: "b"}
    lines = [f".subckt {name} a b"]
    lines += [device.line(mapping) for device in layout.fixed]
    for group, bit in zip(layout.groups, code_bits(code)):
        gate = f"cc{group.bit}"
        mapping[gate] = f"gate{group.bit}"
        devices = group.units + group.units_below + group.switches + group.pulldown + group.middle_pulldown
        lines += [device.line(mapping) for device in devices]
        lines.append(f"rfeed{group.bit} gate{group.bit} drive{group.bit} {GATE_FEED:g}")
        lines.append(f"vdrive{group.bit} drive{group.bit} b dc {{vdd*{bit}}}")

    # Add the wiring on the bank's own nodes, every other net taken as VSS
    inner = {group.bottom for group in layout.groups} | {group.middle for group in layout.groups if group.middle}
    for index, wire in enumerate(layout.wires):
        if set(wire.nodes) & inner:
            nodes = [node if node in inner else mapping.get(node, "b") for node in wire.nodes]
            lines.append(f"cbank{index} {nodes[0]} {nodes[1]} {wire.value:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Switch:
    """A bit's switch between its bottom plate and VSS, gate fed as in the benches."""

    r_on: float
    c_on: float
    g_off: float
    c_off: float

    def admittance(self, on, omega):
        if on:
            return 1 / self.r_on + 1j * omega * self.c_on
        return self.g_off + 1j * omega * self.c_off


@dataclass(frozen=True)
class Group:
    """One bit: units from OUTS to its bottom plate, or two strings of units through a middle node."""

    units: int
    units_below: int
    switch: Switch
    g_pulldown: float
    g_middle_pulldown: float
    c_bottom: float
    c_middle: float
    c_across: float
    c_across_below: float


@dataclass(frozen=True)
class Bank:
    c_fixed: float
    c_unit: float
    groups: tuple


def series(a, b):
    return a * b / (a + b)


def group_admittance(group, c_unit, on, omega):
    """OUTS to VSS through one bit's units and its bottom plate."""
    s = 1j * omega
    bottom = group.switch.admittance(on, omega) + group.g_pulldown + s * group.c_bottom
    if not group.units_below:
        return series(s * (group.units * c_unit + group.c_across), bottom)
    middle = series(s * (group.units_below * c_unit + group.c_across_below), bottom) + group.g_middle_pulldown + s * group.c_middle
    return series(s * (group.units * c_unit + group.c_across), middle)


def admittance(bank, code, omega):
    """OUTS to VSS through the fixed MIM and every bit at a code."""
    total = 1j * omega * bank.c_fixed
    for group, bit in zip(bank.groups, code_bits(code)):
        total = total + group_admittance(group, bank.c_unit, bool(bit), omega)
    return total


def capacitance(bank, code, omega):
    """The bank's admittance at a code as a capacitance."""
    return admittance(bank, code, omega).imag / omega


def from_elements(layout, table, omega):
    """Bank constants from the admittances of its elements, one row of the element bench."""

    def admittance(name):
        return -complex(table[f"i(v{name})"][0])

    def switch(bit):
        on, off = admittance(f"on{bit}"), admittance(f"off{bit}")
        return Switch(r_on=1 / on.real, c_on=on.imag / omega, g_off=off.real, c_off=off.imag / omega)

    middle = admittance("pulldownm")
    groups = []
    for group in layout.groups:
        pulldown = admittance(f"pulldown{group.bit}")
        groups.append(
            Group(
                units=len(group.units),
                units_below=len(group.units_below),
                switch=switch(group.bit),
                g_pulldown=pulldown.real,
                g_middle_pulldown=middle.real if group.middle else 0.0,
                c_bottom=group.c_bottom + pulldown.imag / omega,
                c_middle=group.c_middle + middle.imag / omega if group.middle else 0.0,
                c_across=group.c_across,
                c_across_below=group.c_across_below,
            )
        )
    c_fixed = admittance("fixed").imag / omega if layout.fixed else 0.0
    return Bank(c_fixed=c_fixed, c_unit=admittance("unit").imag / omega, groups=tuple(groups))
