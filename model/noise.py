"""Noise-figure budget of the balun chain"""

from dataclasses import dataclass

import numpy as np

from measure.rf import BOLTZMANN
from measure.rf import T0 as SOURCE_TEMPERATURE
from model.balun import Balun

SOURCE_RESISTANCE = 50.0

NODES = ("in", "cg_drain", "gate", "drain", "source", "follow_p", "follow_n")


@dataclass(frozen=True)
class Chain:
    """The CG stage, the balun and the followers' inputs, as seen by small signals.

    The noise_ fields are the current noise densities (A^2/Hz) of the CG device,
    the degenerated sink and the balun device between their terminals, and the
    follower's output current noise with its sink.
    """

    balun: Balun
    z_input: complex
    gm_cg: float
    gmb_cg: float
    gds_cg: float
    c_in: float
    c_in_drain: float
    g_sink: float
    rl: float
    c_cg_drain: float
    cb: float
    rbb: float
    c_gate: float
    gm_follower: float
    noise_cg: float
    noise_sink: float
    noise_balun: float
    noise_follower: float
    temperature: float


class Nodal:
    """Node admittance matrix with ground as None."""

    def __init__(self, nodes=NODES):
        self.nodes = tuple(nodes)
        self.matrix = np.zeros((len(self.nodes), len(self.nodes)), dtype=complex)

    def row(self, node, other, value):
        """Current value * (v(node) - v(other)) leaving node alone."""
        i = self.nodes.index(node)
        self.matrix[i, i] += value
        if other is not None:
            self.matrix[i, self.nodes.index(other)] -= value

    def admittance(self, a, b, value):
        for node, other in ((a, b), (b, a)):
            if node is not None:
                self.row(node, other, value)

    def transconductance(self, out_p, out_n, control_p, control_n, value):
        """Current value * (v(control_p) - v(control_n)) from out_p to out_n."""
        for out, sign in ((out_p, 1.0), (out_n, -1.0)):
            if out is None:
                continue
            for control, polarity in ((control_p, 1.0), (control_n, -1.0)):
                if control is not None:
                    self.matrix[self.nodes.index(out), self.nodes.index(control)] += sign * polarity * value


def chain_matrix(chain, omega):
    s = 1j * omega
    balun = chain.balun
    device = balun.device
    output = balun.output
    nodal = Nodal()

    # Source, CG device and sink
    nodal.admittance("in", None, 1 / (SOURCE_RESISTANCE + chain.z_input))
    nodal.admittance("in", None, chain.g_sink + s * chain.c_in)
    nodal.transconductance("cg_drain", "in", None, "in", chain.gm_cg + chain.gmb_cg)
    nodal.admittance("cg_drain", "in", chain.gds_cg + s * chain.c_in_drain)

    # RL, Cb and the gate feed
    nodal.admittance("cg_drain", None, 1 / chain.rl + s * chain.c_cg_drain)
    nodal.admittance("cg_drain", "gate", s * chain.cb)
    nodal.admittance("gate", None, 1 / chain.rbb + s * chain.c_gate)

    # Balun device
    nodal.transconductance("drain", "source", "gate", "source", device.gm)
    nodal.transconductance("drain", "source", None, "source", device.gmb)
    nodal.row("drain", "source", device.gds + s * device.cds)
    nodal.row("source", "drain", device.gds + s * device.csd)
    nodal.admittance("gate", "drain", s * device.cgd)
    nodal.admittance("gate", "source", s * device.cgs)

    # Output loads, RD and RS || Cc
    nodal.admittance("drain", None, 1 / balun.rd + s * (balun.c_drain + output.c_top))
    nodal.admittance("source", None, 1 / balun.rs + balun.g_cc + s * (balun.cc + balun.c_source + output.c_top))
    for node, follower in (("drain", "follow_p"), ("source", "follow_n")):
        nodal.admittance(node, follower, s * output.cac)
        nodal.admittance(follower, None, 1 / output.rreb + output.g_follower + s * (output.c_bottom + output.c_follower))
    return nodal.matrix


def budget(chain, omega):
    """Noise factor shares at the follower gates, each against a 290 K source."""
    inverse = np.linalg.inv(chain_matrix(chain, omega))
    out_p, out_n = NODES.index("follow_p"), NODES.index("follow_n")

    def to_output(a, b):
        """Differential output for 1 A drawn from node a and pushed into node b."""
        response = np.zeros(len(NODES), dtype=complex)
        for node, sign in ((a, -1.0), (b, 1.0)):
            if node is not None:
                response += sign * inverse[:, NODES.index(node)]
        return response[out_p] - response[out_n]

    # Source emf through RS and the input capacitor
    source_gain = to_output(None, "in") / (SOURCE_RESISTANCE + chain.z_input)
    source = abs(source_gain) ** 2 * 4 * BOLTZMANN * SOURCE_TEMPERATURE * SOURCE_RESISTANCE

    balun = chain.balun
    kt4 = 4 * BOLTZMANN * chain.temperature
    currents = {
        "cg_device": [("cg_drain", "in", chain.noise_cg)],
        "rl": [("cg_drain", None, kt4 / chain.rl)],
        "sink": [("in", None, chain.noise_sink)],
        "rbb": [("gate", None, kt4 / chain.rbb)],
        "balun_device": [("drain", "source", chain.noise_balun)],
        "rd": [("drain", None, kt4 / balun.rd)],
        "rs": [("source", None, kt4 / balun.rs)],
        "rreb": [("follow_p", None, kt4 / balun.output.rreb), ("follow_n", None, kt4 / balun.output.rreb)],
    }
    shares = {name: sum(abs(to_output(a, b)) ** 2 * density for a, b, density in terms) / source for name, terms in currents.items()}

    # Follower and its sink, referred to the follower gate, on both sides
    shares["followers"] = 2 * chain.noise_follower / chain.gm_follower**2 / source
    return shares


def noise_figure_db(shares):
    return 10 * np.log10(1 + sum(shares.values()))
