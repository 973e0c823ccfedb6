"""CG transconductance measurement"""

from pathlib import Path

import numpy as np
import pytest

from measure.post import BenchError
from measure.tables import TableError
from model import cg, extract

CASES = Path(__file__).resolve().parent / "cases" / "bias"
GM, GMB = 25e-3, 4e-3


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


# Known answer
def test_gm_and_gmb_of_a_known_device(capsys):
    cg.measure(CASES / "good")
    printed = figures(capsys.readouterr().out)
    assert printed["cg_gms_ms"] == pytest.approx((GM + GMB) * 1e3, rel=1e-6)
    assert printed["cg_gm_ms"] == pytest.approx(GM * 1e3, rel=1e-6)
    assert printed["cg_gmb_ms"] == pytest.approx(GMB * 1e3, rel=1e-6)


def test_sink_and_load_stay_out_of_gm():
    _, y = extract.port_admittances(CASES / "good", "core", "x", cg.PORTS)
    y[:, 0, 0] += 3e-3
    y[:, 1, 1] += 2e-3
    gm, gms = extract.cg_transconductances(y[0], cg.PORTS)
    assert gm == pytest.approx(GM, rel=1e-9)
    assert gms == pytest.approx(GM + GMB, rel=1e-9)


# Both orders
def test_port_order_does_not_matter():
    _, y = extract.port_admittances(CASES / "good", "core", "x", cg.PORTS)
    order = [2, 0, 1]
    ports = tuple(cg.PORTS[index] for index in order)
    shuffled = y[0][np.ix_(order, order)]
    assert extract.cg_transconductances(shuffled, ports) == pytest.approx(extract.cg_transconductances(y[0], cg.PORTS), rel=1e-12)


def test_drain_and_source_swapped_give_no_gm():
    _, y = extract.port_admittances(CASES / "good", "core", "x", cg.PORTS)
    swapped = ("cgdrain", "in", "vbcg")
    gm, gms = extract.cg_transconductances(y[0], swapped)
    assert gm < 0 and gms < 0


def test_rows_from_the_top_frequency_down_fail():
    with pytest.raises(BenchError):
        cg.measure(CASES / "reversed")


# Garbled and missing input
@pytest.mark.parametrize("case", ["garbled", "missing"])
def test_garbled_or_missing_table_fails(case):
    with pytest.raises(TableError):
        cg.measure(CASES / case)


def test_dead_device_fails():
    with pytest.raises(BenchError):
        cg.measure(CASES / "dead")
