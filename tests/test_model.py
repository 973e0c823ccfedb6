"""Balun model"""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from measure.tables import TableError
from model import balun, extract, noise

CASES = Path(__file__).resolve().parent / "cases" / "model"
OMEGA = 2 * np.pi * 2e9

DEVICE = balun.Device(gm=21e-3, gmb=2.4e-3, gds=1.2e-3, cgs=44e-15, cgd=39e-15, cds=-7e-15, csd=15e-15)
OUTPUT = balun.Output(cac=2e-12, c_top=5e-15, c_bottom=25e-15, rreb=20e3, g_follower=-3e-5, c_follower=38e-15)
BALUN = balun.Balun(device=DEVICE, rd=200.0, rs=200.0, cc=65e-15, c_drain=27e-15, c_source=27e-15, output=OUTPUT)


def bare(part):
    """Device and resistors alone: every capacitance and the outputs' loads at zero."""
    device = replace(part.device, cgs=0.0, cgd=0.0, cds=0.0, csd=0.0)
    output = replace(part.output, cac=0.0, c_top=0.0, c_bottom=0.0, c_follower=0.0, g_follower=0.0)
    return replace(part, device=device, cc=0.0, c_drain=0.0, c_source=0.0, output=output)


# Gains without Cgd and Cc
def test_exact_cs_and_cd_gains_with_body_effect():
    part = bare(replace(BALUN, device=replace(DEVICE, gds=0.0)))
    gm, gmb, rd, rs = DEVICE.gm, DEVICE.gmb, part.rd, part.rs
    v_drain, v_source = balun.gains(part, OMEGA)
    assert v_drain == pytest.approx(-gm * rd / (1 + (gm + gmb) * rs), rel=1e-12)
    assert v_source == pytest.approx(gm * rs / (1 + (gm + gmb) * rs), rel=1e-12)
    assert balun.cs_gain(gm, gmb, 0.0, rd, rs) == pytest.approx(-gm * rd / (1 + (gm + gmb) * rs), rel=1e-12)
    assert balun.cd_gain(gm, gmb, 0.0, rd, rs) == pytest.approx(gm * rs / (1 + (gm + gmb) * rs), rel=1e-12)


def test_exact_gains_with_output_conductance():
    part = bare(BALUN)
    v_drain, v_source = balun.gains(part, OMEGA)
    assert v_drain == pytest.approx(balun.cs_gain(DEVICE.gm, DEVICE.gmb, DEVICE.gds, part.rd, part.rs), rel=1e-12)
    assert v_source == pytest.approx(balun.cd_gain(DEVICE.gm, DEVICE.gmb, DEVICE.gds, part.rd, part.rs), rel=1e-12)


def test_gains_reach_the_exact_ones_at_low_frequency():
    part = replace(BALUN, device=replace(DEVICE, cgd=0.0), cc=0.0, output=replace(OUTPUT, cac=0.0))
    v_drain, v_source = balun.gains(part, 2 * np.pi * 1e3)
    assert v_drain == pytest.approx(balun.cs_gain(DEVICE.gm, DEVICE.gmb, DEVICE.gds, part.rd, part.rs), rel=1e-6)
    assert v_source == pytest.approx(balun.cd_gain(DEVICE.gm, DEVICE.gmb, DEVICE.gds, part.rd, part.rs), rel=1e-6)


# Imbalance
def test_swapping_the_outputs_flips_both_imbalances():
    part = replace(BALUN, cc=0.0, rs=220.0)
    v_drain, v_source = balun.gains(part, 2 * np.pi * 2.4e9)
    phase, amplitude = balun.imbalance(v_drain, v_source)
    swapped_phase, swapped_amplitude = balun.imbalance(v_source, v_drain)
    assert abs(phase) > 1.0 and abs(amplitude) > 0.1
    assert swapped_phase == pytest.approx(-phase, abs=1e-9)
    assert swapped_amplitude == pytest.approx(-amplitude, abs=1e-9)


def test_synthetic_pair_is_measured_back():
    v_source = 0.4 * np.exp(1j * np.radians(-35.0))
    v_drain = -v_source * 10 ** (3.0 / 20) * np.exp(1j * np.radians(10.0))
    phase, amplitude = balun.imbalance(v_drain, v_source)
    assert phase == pytest.approx(10.0, abs=0.5)
    assert amplitude == pytest.approx(3.0, abs=0.1)


# Cc sweep
def test_balance_point_zeroes_the_phase_error():
    top = 2 * np.pi * 2.4e9
    sweep = balun.cc_sweep(BALUN, top, np.array([0.0, 400e-15]))
    assert sweep[0] < 0 < sweep[1]
    balance = balun.balance_cc(BALUN, top)
    assert balance is not None and 0 < balance < 400e-15
    assert balun.phase_error(replace(BALUN, cc=balance), top) == pytest.approx(0.0, abs=1e-4)


def test_miller_split_of_cgd_matches_its_current():
    v_drain, _ = balun.gains(BALUN, OMEGA)
    gate, drain = balun.miller_split(DEVICE.cgd, v_drain, OMEGA)
    current = 1j * OMEGA * DEVICE.cgd * (1.0 - v_drain)
    assert 1.0 / gate == pytest.approx(current, rel=1e-12)
    assert v_drain / drain == pytest.approx(-current, rel=1e-12)


# Tables
def test_port_admittances_from_good_tables():
    frequency, y = extract.port_admittances(CASES / "good", "couple", "xc", extract.COUPLE_PORTS)
    assert list(frequency) == [1e9, 2e9]
    series = 2j * np.pi * frequency * 2e-12
    assert y[:, 1, 0] == pytest.approx(-series)
    assert y[:, 1, 1] == pytest.approx(series + 1 / 20e3)
    output = extract.output(y[1], 0.0, 2 * np.pi * 2e9)
    assert output.cac == pytest.approx(2e-12, rel=1e-6)
    assert output.rreb == pytest.approx(20e3)


@pytest.mark.parametrize("case", ["missing", "garbled", "short"])
def test_missing_or_garbled_table_fails(case):
    with pytest.raises(TableError):
        extract.port_admittances(CASES / case, "couple", "xc", extract.COUPLE_PORTS)


# Noise budget
def test_noise_budget_of_resistors_follows_temperature():
    chain = noise.Chain(
        balun=BALUN, z_input=-5j, gm_cg=25e-3, gmb_cg=3.5e-3, gds_cg=0.9e-3, c_in=180e-15, c_in_drain=2e-15,
        g_sink=0.35e-3, rl=300.0, c_cg_drain=110e-15, cb=2e-12, rbb=20e3, c_gate=16e-15, gm_follower=29e-3,
        noise_cg=4 * noise.BOLTZMANN * 300 * 1.9 * 25e-3, noise_sink=2e-22, noise_balun=3e-22, noise_follower=3e-22,
        temperature=300.0,
    )
    shares = noise.budget(chain, 2 * np.pi * 1e9)
    hot = noise.budget(replace(chain, temperature=358.0), 2 * np.pi * 1e9)
    for name in ("rl", "rd", "rs", "rbb", "rreb"):
        assert hot[name] == pytest.approx(shares[name] * 358.0 / 300.0, rel=1e-9)
    assert hot["cg_device"] == pytest.approx(shares["cg_device"], rel=1e-9)
    assert noise.noise_figure_db(shares) == pytest.approx(10 * np.log10(1 + sum(shares.values())))
