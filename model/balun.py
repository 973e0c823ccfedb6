"""Small-signal model of the CS/CD balun"""

from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from measure import rf

CC_RANGE = (0.0, 400e-15)


@dataclass(frozen=True)
class Device:
    """Balun transistor at its operating point, bulk at ground.

    The kit's charge model is not reciprocal: cds moves the drain current with
    the source voltage, csd the source current with the drain voltage.
    """

    gm: float
    gmb: float
    gds: float
    cgs: float
    cgd: float
    cds: float
    csd: float


@dataclass(frozen=True)
class Output:
    """What hangs on one balun output beyond the core.

    The coupling capacitor cac has c_top at the core side and c_bottom at the
    follower gate, where the rebias resistor and the follower input sit.
    """

    cac: float
    c_top: float
    c_bottom: float
    rreb: float
    g_follower: float
    c_follower: float


@dataclass(frozen=True)
class Balun:
    """Balun device with RD, RS, Cc, the junction and wiring capacitance of each output, and the loads.

    g_cc is the loss of the Cc bank through its switches and pull-downs, across RS.
    """

    device: Device
    rd: float
    rs: float
    cc: float
    c_drain: float
    c_source: float
    output: Output
    g_cc: float = 0.0


def low_frequency_determinant(gm, gmb, gds, rd, rs):
    return (gds + 1 / rd) * (gm + gmb + gds + 1 / rs) - gds * (gm + gmb + gds)


def cs_gain(gm, gmb, gds, rd, rs):
    """Drain gain at low frequency, K = -gm RD / (1 + (gm + gmb) RS) when gds is zero."""
    return -gm / rs / low_frequency_determinant(gm, gmb, gds, rd, rs)


def cd_gain(gm, gmb, gds, rd, rs):
    """Source gain at low frequency, gm RS / (1 + (gm + gmb) RS) when gds is zero."""
    return gm / rd / low_frequency_determinant(gm, gmb, gds, rd, rs)


def output_load(output, omega):
    """Admittance into the coupling capacitor, rebias resistor and follower."""
    s = 1j * omega
    gate = 1 / output.rreb + output.g_follower + s * (output.c_bottom + output.c_follower)
    series = s * output.cac
    return s * output.c_top + series * gate / (series + gate)


def drain_load(balun, omega):
    return 1 / balun.rd + 1j * omega * balun.c_drain + output_load(balun.output, omega)


def source_load(balun, omega):
    """RS in parallel with Cc and its loss, the source's junctions and the output load."""
    return 1 / balun.rs + balun.g_cc + 1j * omega * (balun.cc + balun.c_source) + output_load(balun.output, omega)


def gains(balun, omega):
    """Drain and source voltages for 1 V on the gate, from the nodal equations of both outputs."""
    device = balun.device
    s = 1j * omega
    through = device.gm + device.gmb + device.gds
    matrix = np.array(
        [
            [device.gds + s * (device.cgd + device.cds) + drain_load(balun, omega), -through - s * device.cds],
            [-device.gds - s * device.csd, through + s * (device.cgs + device.csd) + source_load(balun, omega)],
        ]
    )
    drive = np.array([-(device.gm - s * device.cgd), device.gm + s * device.cgs])
    v_drain, v_source = np.linalg.solve(matrix, drive)
    return complex(v_drain), complex(v_source)


def miller_split(capacitance, gain, omega):
    """Impedances of a capacitor across a gain, seen from its input and from its output."""
    s = 1j * omega * capacitance
    return 1 / (s * (1 - gain)), 1 / (s * (1 - 1 / gain))


def miller_impedances(balun, omega):
    """Cgd split at the gate and drain, Cgs split at the gate and source."""
    v_drain, v_source = gains(balun, omega)
    gate_cgd, drain_cgd = miller_split(balun.device.cgd, v_drain, omega)
    gate_cgs, source_cgs = miller_split(balun.device.cgs, v_source, omega)
    return {"gate_cgd": gate_cgd, "drain_cgd": drain_cgd, "gate_cgs": gate_cgs, "source_cgs": source_cgs}


def imbalance(v_drain, v_source):
    """Phase error from 180 degrees and amplitude error in dB, drain against source."""
    return float(rf.phase_error_deg(v_drain, v_source)), float(rf.amplitude_error_db(v_drain, v_source))


def phase_error(balun, omega):
    return imbalance(*gains(balun, omega))[0]


def cc_sweep(balun, omega, values):
    """Phase error at one frequency for each value of Cc."""
    return np.array([phase_error(replace(balun, cc=value), omega) for value in values])


def balance_cc(balun, omega, bounds=CC_RANGE):
    """Cc that brings the phase error to zero, or None when none in bounds does."""
    low, high = (phase_error(replace(balun, cc=value), omega) for value in bounds)
    if np.sign(low) == np.sign(high):
        return None
    return brentq(lambda value: phase_error(replace(balun, cc=value), omega), *bounds, xtol=1e-21)
