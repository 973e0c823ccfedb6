"""The die in its package, from the die's own port admittances"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import netlist
from model.noise import SOURCE_RESISTANCE, Nodal

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture" / "package.spice"

PORTS = ("rfin", "vdd", "outs")
NODES = ("rfin", "vdd", "outs", "vss")

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PackageError(ValueError):
    pass


def spice_number(text):
    """A SPICE value such as 0.3n or 100k, refused unless it is a plain number with a suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise PackageError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


@dataclass(frozen=True)
class Package:
    """Bond wires between the board and the die's RFIN, VDD and VSS pads."""

    l_rfin: float
    r_rfin: float
    l_vdd: float
    r_vdd: float
    l_vss: float
    r_vss: float

    def wire(self, pin, omega):
        """Series impedance of one pin's bond wire."""
        return getattr(self, f"r_{pin}") + 1j * omega * getattr(self, f"l_{pin}")


def read_package(path=FIXTURE):
    """Bond wires of the balun_package subcircuit, by element name."""
    _, body = netlist.subcircuit(path, "balun_package")
    values = {}
    for line in body:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0].lower() in "lr":
            values[fields[0].lower()] = spice_number(fields[3])
    names = [f"{kind}{pin}" for pin in ("rfin", "vdd", "vss") for kind in "lr"]
    missing = [name for name in names if name not in values]
    if missing:
        raise PackageError(f"{path}: balun_package has no {', '.join(missing)}")
    return Package(**{f"{name[0]}_{name[1:]}": values[name] for name in names})


@dataclass(frozen=True)
class Die:
    """Linear die at its pins, every voltage against its own VSS.

    admittance[f] is the current into RFIN, VDD and OUTS for 1 V on each,
    transfer[f] the pair gates' voltages for 1 V on each, both with the bank
    at the code it was measured at.
    """

    frequency: np.ndarray
    admittance: np.ndarray
    transfer: np.ndarray
    code: int


def die_from_excitations(frequency, voltages, currents, outputs, code):
    """Die ports from independent excitations of one circuit.

    voltages[f, port, run] and currents[f, port, run] are the port voltages and the
    currents into the die, outputs[f, gate, run] the pair gates, all against VSS.
    """
    inverse = np.linalg.inv(voltages)
    return Die(frequency=np.asarray(frequency), admittance=currents @ inverse, transfer=outputs @ inverse, code=code)


def pair_gates(die, index, bank_change, package=None):
    """Pair gate voltages against the die's VSS for 1 V of source emf.

    bank_change is the admittance added between OUTS and VSS. Without a package
    the die's VDD and VSS are the board's.
    """
    omega = 2 * np.pi * die.frequency[index]
    y = die.admittance[index]
    nodal = Nodal(NODES)

    # Stamp the die's ports against its own VSS
    for row, port in enumerate(PORTS):
        for column, other in enumerate(PORTS):
            nodal.transconductance(port, "vss", other, "vss", y[row, column])
    nodal.admittance("outs", "vss", bank_change)

    # Add the source and the bond wires
    source = SOURCE_RESISTANCE
    if package is not None:
        source += package.wire("rfin", omega)
        nodal.admittance("vdd", None, 1 / package.wire("vdd", omega))
        nodal.admittance("vss", None, 1 / package.wire("vss", omega))
    nodal.admittance("rfin", None, 1 / source)
    drive = np.zeros(len(NODES), dtype=complex)
    drive[NODES.index("rfin")] = 1 / source

    # Hold VDD and VSS at the board's ground for a bare die
    free = list(range(len(NODES))) if package is not None else [NODES.index("rfin"), NODES.index("outs")]
    voltages = np.zeros(len(NODES), dtype=complex)
    voltages[free] = np.linalg.solve(nodal.matrix[np.ix_(free, free)], drive[free])
    ports = voltages[: len(PORTS)] - voltages[NODES.index("vss")]
    v_p, v_n = die.transfer[index] @ ports
    return complex(v_p), complex(v_n)
