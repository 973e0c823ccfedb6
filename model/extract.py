"""Model parameters from the port admittances of the blocks"""

import numpy as np

from measure.tables import increasing
from measure.tables import TableError, column, read_table
from model.balun import Balun, Device, Output
from model.noise import BOLTZMANN, Chain

CORE_PORTS = ("gate", "drain", "source", "bulk", "in", "cgdrain", "vbcg")
FOLLOWER_PORTS = ("in", "out")
COUPLE_PORTS = ("ind", "gp0")


def port_admittances(folder, block, copy, ports):
    """Frequency and Y[f, j, k]: current into port j for 1 V on port k, every other port held."""
    frequency = None
    admittance = None
    for k, drive in enumerate(ports):
        path = folder / f"{block}_{drive}.txt"
        table = read_table(path)
        scale = increasing(table, "frequency")
        if frequency is None:
            frequency = scale
            admittance = np.zeros((len(frequency), len(ports), len(ports)), dtype=complex)
        elif len(scale) != len(frequency) or not np.allclose(scale, frequency):
            raise TableError(f"{path}: frequencies differ from the other tables of {block}")
        for j, port in enumerate(ports):
            admittance[:, j, k] = -column(table, f"i(v.{copy}{drive}.v{port})", path)
    return frequency, admittance


def cg_transconductances(y, ports=CORE_PORTS):
    """gm and gm + gmb of the CG device from the core's IN, CG drain and VBCG ports."""
    index = {port: ports.index(port) for port in ("in", "cgdrain", "vbcg")}
    through = -y[index["cgdrain"], index["in"]].real
    gds = -y[index["in"], index["cgdrain"]].real
    gm = y[index["cgdrain"], index["vbcg"]].real
    return gm, through - gds


def device(y, omega):
    """Balun device from the core's gate, drain, source and bulk ports."""
    gate, drain, source, bulk = (CORE_PORTS.index(port) for port in ("gate", "drain", "source", "bulk"))
    gds = -y[source, drain].real
    return Device(
        gm=y[drain, gate].real,
        gmb=y[drain, bulk].real,
        gds=gds,
        cgs=-y[source, gate].imag / omega,
        cgd=-y[drain, gate].imag / omega,
        cds=-y[drain, source].imag / omega,
        csd=-y[source, drain].imag / omega,
    )


def output(y_couple, y_follower_in, omega):
    """Coupling capacitor, rebias resistor and follower input of one output."""
    top, bottom = 0, 1
    shunt = y_couple[bottom, bottom] + y_couple[bottom, top]
    return Output(
        cac=-y_couple[bottom, top].imag / omega,
        c_top=(y_couple[top, top] + y_couple[top, bottom]).imag / omega,
        c_bottom=shunt.imag / omega,
        rreb=1 / shunt.real,
        g_follower=y_follower_in.real,
        c_follower=y_follower_in.imag / omega,
    )


def balun(y_core, y_couple, y_follower_in, cc, omega, g_cc=0.0):
    """Balun from the core, the coupling pair and the follower input at one frequency, Cc with its loss g_cc."""
    drain, source = CORE_PORTS.index("drain"), CORE_PORTS.index("source")
    part = device(y_core, omega)
    return Balun(
        device=part,
        rd=1 / (y_core[drain, drain].real - part.gds),
        rs=1 / (y_core[source, source].real - part.gm - part.gmb - part.gds - g_cc),
        cc=cc,
        c_drain=y_core[drain, drain].imag / omega - part.cgd - part.cds,
        c_source=y_core[source, source].imag / omega - part.cgs - part.csd - cc,
        output=output(y_couple, y_follower_in, omega),
        g_cc=g_cc,
    )


def chain(model, y_core, y_follower, port_noise, z_input, temperature, omega):
    """CG stage, gate feed and followers around a balun, at one frequency.

    port_noise holds the current noise densities into the core's drain, in and
    cgdrain ports and the follower's out port, each with every port held.
    A resistor's share is taken out of the port that it meets.
    """
    index = {port: CORE_PORTS.index(port) for port in CORE_PORTS}
    y = lambda a, b: y_core[index[a], index[b]]
    gm_cg, gms_cg = cg_transconductances(y_core)
    gds_cg = -y("in", "cgdrain").real
    cb = -y("cgdrain", "gate").imag / omega
    device = model.device
    follower_in, follower_out = FOLLOWER_PORTS.index("in"), FOLLOWER_PORTS.index("out")
    rl = 1 / (y("cgdrain", "cgdrain").real - gds_cg)
    thermal = 4 * BOLTZMANN * temperature
    noise_cg = port_noise["cgdrain"] - thermal / rl
    return Chain(
        balun=model,
        z_input=z_input,
        gm_cg=gm_cg,
        gmb_cg=gms_cg - gm_cg,
        gds_cg=gds_cg,
        c_in=(y("in", "in") + y("in", "cgdrain")).imag / omega,
        c_in_drain=-y("in", "cgdrain").imag / omega,
        g_sink=y("in", "in").real - gms_cg - gds_cg,
        rl=rl,
        c_cg_drain=(y("cgdrain", "cgdrain") + y("cgdrain", "in")).imag / omega - cb,
        cb=cb,
        rbb=1 / y("gate", "gate").real,
        c_gate=y("gate", "gate").imag / omega - cb - device.cgs - device.cgd,
        gm_follower=-y_follower[follower_out, follower_in].real,
        noise_cg=noise_cg,
        noise_sink=port_noise["in"] - noise_cg,
        noise_balun=port_noise["drain"] - thermal / model.rd,
        noise_follower=port_noise["follower"],
        temperature=temperature,
    )
