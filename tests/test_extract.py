"""Model extraction known answers"""

from dataclasses import dataclass, fields

import numpy as np
import pytest

from measure.tables import BenchError, TableError
from model import extract
from model.balun import Balun, Device, Output

FREQUENCIES = np.array([1.0e9, 2.4e9])
TOLERANCE = 0.01
BOLTZMANN = 1.380649e-23
CG_PORTS = ("in", "cgdrain", "vbcg")


@dataclass(frozen=True)
class Transistor:
    """Small-signal transistor whose charges are not reciprocal.

    cgs and cgd move the source and drain currents with the gate voltage,
    gate_cgs and gate_cgd the gate current with the source and drain voltages.
    """

    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cds: float
    csd: float
    cdb: float
    csb: float
    gate_cgs: float
    gate_cgd: float


# Known network of the core, the coupling pair and the follower
BALUN_DEVICE = Transistor(
    gm=21e-3, gmb=2.4e-3, gds=1.2e-3, cgs=44e-15, cgd=39e-15, cds=-7e-15, csd=15e-15, cdb=18e-15, csb=30e-15, gate_cgs=52e-15, gate_cgd=35e-15
)
CG_DEVICE = Transistor(
    gm=25e-3, gmb=3.5e-3, gds=0.9e-3, cgs=60e-15, cgd=8e-15, cds=20e-15, csd=14e-15, cdb=10e-15, csb=40e-15, gate_cgs=60e-15, gate_cgd=8e-15
)
FOLLOWER_DEVICE = Transistor(
    gm=29e-3, gmb=4e-3, gds=1.0e-3, cgs=30e-15, cgd=5e-15, cds=3e-15, csd=3e-15, cdb=0.0, csb=12e-15, gate_cgs=30e-15, gate_cgd=5e-15
)
RD, RS, CC = 200.0, 220.0, 65e-15
RL, RBB, CB = 300.0, 20e3, 2e-12
G_SINK, C_SINK = 0.35e-3, 80e-15
FOLLOWER_SINK, FOLLOWER_WIRING = 0.5e-3, 7e-15
WIRING = {"drain": 9e-15, "source": 12e-15, "gate": 16e-15, "cgdrain": 30e-15, "out": 50e-15}
OUTPUT = Output(cac=2e-12, c_top=5e-15, c_bottom=25e-15, rreb=20e3, g_follower=-3e-5, c_follower=38e-15)
Z_INPUT = 3.0 - 5.0j

# Parameters that the extraction must give back
DEVICE = Device(**{name: getattr(BALUN_DEVICE, name) for name in ("gm", "gmb", "gds", "cgs", "cgd", "cds", "csd")})
BALUN = Balun(
    device=DEVICE,
    rd=RD,
    rs=RS,
    cc=CC,
    c_drain=BALUN_DEVICE.cdb + WIRING["drain"],
    c_source=BALUN_DEVICE.csb + WIRING["source"],
    output=OUTPUT,
)

# balun.gains drives the gate, so the balun's cgs and cgd are the ones that move
# the source and drain, and c_gate takes up the rest of the gate's capacitance.
# The CG drain coupling is read on the IN row, where gds_cg is.
CHAIN = {
    "gm_cg": CG_DEVICE.gm,
    "gmb_cg": CG_DEVICE.gmb,
    "gds_cg": CG_DEVICE.gds,
    "c_in": CG_DEVICE.cgs + CG_DEVICE.csb + C_SINK,
    "c_in_drain": CG_DEVICE.csd,
    "g_sink": G_SINK,
    "rl": RL,
    "c_cg_drain": CG_DEVICE.cgd + CG_DEVICE.cdb + WIRING["cgdrain"],
    "cb": CB,
    "rbb": RBB,
    "c_gate": WIRING["gate"] + BALUN_DEVICE.gate_cgs + BALUN_DEVICE.gate_cgd - BALUN_DEVICE.cgs - BALUN_DEVICE.cgd,
    "gm_follower": FOLLOWER_DEVICE.gm,
}


def noise_sources(temperature):
    """Channel and sink current noise (A^2/Hz) of each noisy part."""
    thermal = 4 * BOLTZMANN * temperature
    return {
        "noise_cg": thermal * 1.9 * CG_DEVICE.gm,
        "noise_sink": 2e-22,
        "noise_balun": thermal * 1.2 * BALUN_DEVICE.gm,
        "noise_follower": 3e-22,
    }


def port_noise(temperature):
    """Noise into each held port: every source that meets it, resistors included."""
    thermal = 4 * BOLTZMANN * temperature
    source = noise_sources(temperature)
    return {
        "drain": source["noise_balun"] + thermal / RD,
        "in": source["noise_cg"] + source["noise_sink"],
        "cgdrain": source["noise_cg"] + thermal / RL,
        "follower": source["noise_follower"],
    }


class Nodal:
    """Admittance between held ports at one frequency, every other node at AC ground."""

    def __init__(self, ports, omega):
        self.ports = tuple(ports)
        self.s = 1j * omega
        self.matrix = np.zeros((len(ports), len(ports)), dtype=complex)

    def add(self, row, column, value):
        if row in self.ports and column in self.ports:
            self.matrix[self.ports.index(row), self.ports.index(column)] += value

    def one_way(self, node, other, value):
        """Current value * (v(node) - v(other)) leaving node, none at other."""
        self.add(node, node, value)
        self.add(node, other, -value)

    def branch(self, a, b, conductance=0.0, capacitance=0.0):
        value = conductance + self.s * capacitance
        self.one_way(a, b, value)
        self.one_way(b, a, value)

    def transconductance(self, out_p, out_n, control_p, control_n, value):
        """Current value * (v(control_p) - v(control_n)) from out_p through the source to out_n."""
        for out, sign in ((out_p, 1.0), (out_n, -1.0)):
            self.add(out, control_p, sign * value)
            self.add(out, control_n, -sign * value)

    def transistor(self, device, drain, gate, source, bulk):
        self.transconductance(drain, source, gate, source, device.gm)
        self.transconductance(drain, source, bulk, source, device.gmb)
        self.branch(drain, source, conductance=device.gds)
        self.branch(drain, bulk, capacitance=device.cdb)
        self.branch(source, bulk, capacitance=device.csb)

        # Charges that are not reciprocal
        self.one_way(source, gate, self.s * device.cgs)
        self.one_way(gate, source, self.s * device.gate_cgs)
        self.one_way(drain, gate, self.s * device.cgd)
        self.one_way(gate, drain, self.s * device.gate_cgd)
        self.one_way(drain, source, self.s * device.cds)
        self.one_way(source, drain, self.s * device.csd)


def core(omega, ports=extract.CORE_PORTS):
    nodal = Nodal(ports, omega)

    # Balun device, RD to VDD, RS and Cc to VSS
    nodal.transistor(BALUN_DEVICE, "drain", "gate", "source", "bulk")
    nodal.branch("drain", "vdd", conductance=1 / RD)
    nodal.branch("source", "bulk", conductance=1 / RS, capacitance=CC)

    # Gate feed from the CG drain
    nodal.branch("cgdrain", "gate", capacitance=CB)
    nodal.branch("gate", "vbb", conductance=1 / RBB)

    # CG device, RL and the sink
    nodal.transistor(CG_DEVICE, "cgdrain", "vbcg", "in", "bulk")
    nodal.branch("cgdrain", "vdd", conductance=1 / RL)
    nodal.branch("in", "bulk", conductance=G_SINK, capacitance=C_SINK)

    # Wiring to VSS
    for node in ("drain", "source", "gate", "cgdrain"):
        nodal.branch(node, "bulk", capacitance=WIRING[node])
    return nodal.matrix


def couple(omega, ports=extract.COUPLE_PORTS):
    nodal = Nodal(ports, omega)
    nodal.branch("ind", "gp0", capacitance=OUTPUT.cac)
    nodal.branch("ind", "vss", capacitance=OUTPUT.c_top)
    nodal.branch("gp0", "vss", capacitance=OUTPUT.c_bottom)
    nodal.branch("gp0", "vbf", conductance=1 / OUTPUT.rreb)
    return nodal.matrix


def follower(omega, ports=extract.FOLLOWER_PORTS):
    nodal = Nodal(ports, omega)
    nodal.transistor(FOLLOWER_DEVICE, "vdd", "in", "out", "vss")
    nodal.branch("in", "vss", capacitance=FOLLOWER_WIRING)
    nodal.branch("out", "vss", conductance=FOLLOWER_SINK, capacitance=WIRING["out"])
    return nodal.matrix


def follower_input(omega):
    """Follower gate admittance as the circuit loads it."""
    return OUTPUT.g_follower + 1j * omega * OUTPUT.c_follower


def sweep(block, ports):
    return np.array([block(2 * np.pi * frequency, ports) for frequency in FREQUENCIES])


def close(value):
    """Within TOLERANCE of value, with no absolute floor.

    pytest.approx passes anything within 1e-12 of the answer by default, which
    would accept every capacitance here, so the floor is set to zero.
    """
    return pytest.approx(value, rel=TOLERANCE, abs=0.0)


def assert_fields(found, expected):
    for field in fields(expected):
        value = getattr(expected, field.name)
        if isinstance(value, (Device, Output)):
            assert_fields(getattr(found, field.name), value)
        else:
            assert getattr(found, field.name) == close(value), field.name


# Tables as ngspice writes them
def tables(admittance, ports, copy, order=None, frequencies=FREQUENCIES):
    """Port currents for 1 V on each drive, with the port columns in the order given."""
    order = ports if order is None else order
    written = {}
    for drive_index, drive in enumerate(ports):
        columns = {"frequency": np.array(frequencies, dtype=float)}
        for port in order:
            columns[f"i(v.{copy}{drive}.v{port})"] = -admittance[:, ports.index(port), drive_index]
        written[drive] = columns
    return written


def write_tables(folder, block, written):
    for drive, columns in written.items():
        header, values = [], []
        for name, value in columns.items():
            if np.iscomplexobj(value):
                header += [name, name]
                values += [value.real, value.imag]
            else:
                header.append(name)
                values.append(value)
        lines = [" ".join(f"{name:<24s}" for name in header)]
        lines += [" ".join(f"{number: .9e}" for number in row) for row in np.column_stack(values)]
        (folder / f"{block}_{drive}.txt").write_text("\n".join(lines) + "\n")


def reorder(admittance, ports, order):
    """Rows and columns of admittance, taken in ports, rearranged into order."""
    index = [ports.index(port) for port in order]
    return admittance[:, index][:, :, index]


def extract_all(core_admittance, couple_admittance, follower_admittance, temperature):
    """Balun and chain at every frequency of the sweep."""
    found = []
    for row, frequency in enumerate(FREQUENCIES):
        omega = 2 * np.pi * frequency
        part = extract.balun(core_admittance[row], couple_admittance[row], follower_input(omega), CC, omega)
        chain = extract.chain(part, core_admittance[row], follower_admittance[row], port_noise(temperature), Z_INPUT, temperature, omega)
        found.append((part, chain))
    return found


def assert_chain(chain, temperature):
    for name, value in CHAIN.items():
        assert getattr(chain, name) == close(value), name
    for name, value in noise_sources(temperature).items():
        assert getattr(chain, name) == close(value), name
    assert chain.z_input == Z_INPUT
    assert chain.temperature == temperature


# Parameters from the analytic admittances
@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_device_comes_back(frequency):
    print(f"balun device at {frequency / 1e9:g} GHz")
    omega = 2 * np.pi * frequency
    assert_fields(extract.device(core(omega), omega), DEVICE)


@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_output_comes_back(frequency):
    print(f"coupling pair and follower input at {frequency / 1e9:g} GHz")
    omega = 2 * np.pi * frequency
    assert_fields(extract.output(couple(omega), follower_input(omega), omega), OUTPUT)


@pytest.mark.parametrize("frequency", FREQUENCIES)
def test_balun_comes_back(frequency):
    print(f"balun at {frequency / 1e9:g} GHz")
    omega = 2 * np.pi * frequency
    part = extract.balun(core(omega), couple(omega), follower_input(omega), CC, omega)
    assert_fields(part, BALUN)


@pytest.mark.parametrize("ports", [extract.CORE_PORTS, CG_PORTS, ("vbcg", "in", "cgdrain")])
def test_cg_transconductances_come_back(ports):
    print(f"CG gm and gm + gmb from ports {', '.join(ports)}")
    for frequency in FREQUENCIES:
        gm, gms = extract.cg_transconductances(core(2 * np.pi * frequency, ports), ports)
        assert gm == close(CG_DEVICE.gm)
        assert gms == close(CG_DEVICE.gm + CG_DEVICE.gmb)


@pytest.mark.parametrize("frequency", FREQUENCIES)
@pytest.mark.parametrize("temperature", [300.0, 358.0])
def test_chain_comes_back(frequency, temperature):
    print(f"chain at {frequency / 1e9:g} GHz and {temperature:g} K")
    omega = 2 * np.pi * frequency
    chain = extract.chain(BALUN, core(omega), follower(omega), port_noise(temperature), Z_INPUT, temperature, omega)
    assert chain.balun is BALUN
    assert_chain(chain, temperature)


# Noise split
@pytest.mark.parametrize("part", ["noise_cg", "noise_sink", "noise_balun", "noise_follower"])
def test_each_noise_source_lands_in_its_own_term(part):
    print(f"{part} alone, resistors noiseless")
    omega = 2 * np.pi * FREQUENCIES[0]
    density = 4e-22
    alone = {name: density if name == part else 0.0 for name in noise_sources(300.0)}
    ports = {
        "drain": alone["noise_balun"],
        "in": alone["noise_cg"] + alone["noise_sink"],
        "cgdrain": alone["noise_cg"],
        "follower": alone["noise_follower"],
    }

    # Resistors at 0 K make no noise, so every term but this one is zero
    chain = extract.chain(BALUN, core(omega), follower(omega), ports, Z_INPUT, 0.0, omega)
    for name, value in alone.items():
        assert getattr(chain, name) == pytest.approx(value, rel=TOLERANCE, abs=1e-30), name


def test_resistor_noise_is_taken_out_of_its_port():
    print("RD and RL thermal noise alone at 300 K")
    omega = 2 * np.pi * FREQUENCIES[0]
    thermal = 4 * BOLTZMANN * 300.0
    ports = {"drain": thermal / RD, "in": 0.0, "cgdrain": thermal / RL, "follower": 0.0}
    chain = extract.chain(BALUN, core(omega), follower(omega), ports, Z_INPUT, 300.0, omega)
    for name in ("noise_cg", "noise_sink", "noise_balun", "noise_follower"):
        assert getattr(chain, name) == pytest.approx(0.0, abs=1e-3 * thermal / RD), name


# Parameters through the tables
def test_port_admittances_read_the_tables(tmp_path):
    print("core, coupling and follower tables in the bench's port order")
    for block, copy, ports, network in (
        ("core", "x", extract.CORE_PORTS, core),
        ("couple", "xc", extract.COUPLE_PORTS, couple),
        ("follower", "xf", extract.FOLLOWER_PORTS, follower),
    ):
        expected = sweep(network, ports)
        write_tables(tmp_path, block, tables(expected, ports, copy))
        frequency, admittance = extract.port_admittances(tmp_path, block, copy, ports)
        assert np.allclose(frequency, FREQUENCIES, rtol=1e-12, atol=0.0)
        assert np.allclose(admittance, expected, rtol=1e-7, atol=1e-12), block


def test_parameters_come_back_through_the_tables(tmp_path):
    print("every parameter from tables in the bench's port order")
    write_tables(tmp_path, "core", tables(sweep(core, extract.CORE_PORTS), extract.CORE_PORTS, "x"))
    write_tables(tmp_path, "couple", tables(sweep(couple, extract.COUPLE_PORTS), extract.COUPLE_PORTS, "xc"))
    write_tables(tmp_path, "follower", tables(sweep(follower, extract.FOLLOWER_PORTS), extract.FOLLOWER_PORTS, "xf"))
    _, y_core = extract.port_admittances(tmp_path, "core", "x", extract.CORE_PORTS)
    _, y_couple = extract.port_admittances(tmp_path, "couple", "xc", extract.COUPLE_PORTS)
    _, y_follower = extract.port_admittances(tmp_path, "follower", "xf", extract.FOLLOWER_PORTS)
    for part, chain in extract_all(y_core, y_couple, y_follower, 300.0):
        assert_fields(part, BALUN)
        assert_chain(chain, 300.0)


def test_parameters_come_back_from_permuted_tables(tmp_path):
    print("every parameter from tables with shuffled columns, read in a shuffled port order")
    blocks = {
        "core": ("x", extract.CORE_PORTS, ("vbcg", "source", "in", "gate", "bulk", "cgdrain", "drain"), core),
        "couple": ("xc", extract.COUPLE_PORTS, ("gp0", "ind"), couple),
        "follower": ("xf", extract.FOLLOWER_PORTS, ("out", "in"), follower),
    }
    found = {}
    for block, (copy, ports, shuffled, network) in blocks.items():
        write_tables(tmp_path, block, tables(sweep(network, shuffled), shuffled, copy, order=tuple(reversed(ports))))

        frequency, admittance = extract.port_admittances(tmp_path, block, copy, shuffled)
        assert np.allclose(frequency, FREQUENCIES, rtol=1e-12, atol=0.0)
        assert np.allclose(admittance, sweep(network, shuffled), rtol=1e-7, atol=1e-12), block
        found[block] = reorder(admittance, shuffled, ports)

    # CG transconductances in the order read
    _, y_shuffled = extract.port_admittances(tmp_path, "core", "x", blocks["core"][2])
    for row in range(len(FREQUENCIES)):
        gm, gms = extract.cg_transconductances(y_shuffled[row], blocks["core"][2])
        assert gm == close(CG_DEVICE.gm)
        assert gms == close(CG_DEVICE.gm + CG_DEVICE.gmb)

    for part, chain in extract_all(found["core"], found["couple"], found["follower"], 300.0):
        assert_fields(part, BALUN)
        assert_chain(chain, 300.0)


def test_cg_bench_tables(tmp_path):
    print("CG transconductances from the CG bench's three tables")
    write_tables(tmp_path, "core", tables(sweep(core, CG_PORTS), CG_PORTS, "x", order=("vbcg", "in", "cgdrain")))
    _, admittance = extract.port_admittances(tmp_path, "core", "x", CG_PORTS)
    gm, gms = extract.cg_transconductances(admittance[0], CG_PORTS)
    assert gm == close(CG_DEVICE.gm)
    assert gms == close(CG_DEVICE.gm + CG_DEVICE.gmb)


# Garbled tables
def drop_column(written):
    del written["source"]["i(v.xsource.vbulk)"]


def drop_table(written):
    del written["bulk"]


def reverse_rows(written):
    for name, values in written["drain"].items():
        written["drain"][name] = values[::-1]


def repeat_frequency(written):
    for columns in written.values():
        columns["frequency"] = np.full(len(FREQUENCIES), FREQUENCIES[0])


def shift_frequency(written):
    written["drain"]["frequency"] = FREQUENCIES * np.array([1.0, 1.01])


def extra_row(written):
    for name, values in written["in"].items():
        written["in"][name] = np.append(values, 2 * values[-1])


def missing_row(written):
    for name, values in written["vbcg"].items():
        written["vbcg"][name] = values[:-1]


@pytest.mark.parametrize(
    "garble, error",
    [
        (drop_column, TableError),
        (drop_table, TableError),
        (reverse_rows, BenchError),
        (repeat_frequency, BenchError),
        (shift_frequency, TableError),
        (extra_row, TableError),
        (missing_row, TableError),
    ],
)
def test_garbled_core_tables_are_refused(tmp_path, garble, error):
    print(f"core tables garbled by {garble.__name__}")
    written = tables(sweep(core, extract.CORE_PORTS), extract.CORE_PORTS, "x")
    garble(written)
    write_tables(tmp_path, "core", written)
    with pytest.raises(error):
        extract.port_admittances(tmp_path, "core", "x", extract.CORE_PORTS)
