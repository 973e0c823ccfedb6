"""Cc bank, package and trim search"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.tables import BenchError, TableError
from model import bank, package, trim

CASES = Path(__file__).resolve().parent / "cases" / "trim"
OMEGA = 2 * np.pi * 2.4e9
UNIT = 9.3e-15
OFF = bank.Switch(r_on=40.0, c_on=3e-15, g_off=0.0, c_off=6e-15)


def group(units, units_below=0, switch=OFF, **wiring):
    values = dict(g_pulldown=0.0, g_middle_pulldown=0.0, c_bottom=0.0, c_middle=0.0, c_across=0.0, c_across_below=0.0)
    values.update(wiring)
    return bank.Group(units=units, units_below=units_below, switch=switch, **values)


def binary_bank(switch=OFF, fixed=20e-15):
    groups = (group(1, 1, switch),) + tuple(group(units, 0, switch) for units in (1, 2, 4, 8))
    return bank.Bank(c_fixed=fixed, c_unit=UNIT, groups=groups)


def series_capacitance(*values):
    return 1 / sum(1 / value for value in values)


# Bank against hand arithmetic
def test_all_off_bank_is_each_group_in_series_with_its_off_switch():
    print("all bits off")
    expected = 20e-15 + series_capacitance(UNIT, UNIT, 6e-15)
    expected += sum(series_capacitance(units * UNIT, 6e-15) for units in (1, 2, 4, 8))
    assert bank.capacitance(binary_bank(), 0, OMEGA) == pytest.approx(expected, rel=1e-12)
    assert abs(bank.admittance(binary_bank(), 0, OMEGA).real) < 1e-15


def test_all_on_bank_puts_each_group_in_series_with_its_on_resistance():
    print("all bits on")
    expected = 1j * OMEGA * 20e-15
    on_bottom = 1 / 40.0 + 1j * OMEGA * 3e-15
    for units in (1, 2, 4, 8):
        expected += 1 / (1 / (1j * OMEGA * units * UNIT) + 1 / on_bottom)
    expected += 1 / (2 / (1j * OMEGA * UNIT) + 1 / on_bottom)
    assert bank.admittance(binary_bank(), 31, OMEGA) == pytest.approx(expected, rel=1e-12)


def test_ideal_switches_give_the_drawn_binary_steps():
    print("ideal switches, code by code")
    ideal = bank.Switch(r_on=1e-9, c_on=0.0, g_off=0.0, c_off=1e-30)
    part = binary_bank(ideal)
    for code in range(32):
        assert bank.capacitance(part, code, OMEGA) == pytest.approx(20e-15 + code * UNIT / 2, rel=1e-9)


def test_series_lsb_with_its_middle_pull_down():
    print("LSB alone, middle node loaded")
    switch = bank.Switch(r_on=50.0, c_on=0.0, g_off=0.0, c_off=5e-15)
    lsb = group(1, 1, switch, g_pulldown=1e-5, g_middle_pulldown=1e-5, c_middle=0.3e-15, c_bottom=1.2e-15)
    s = 1j * OMEGA
    for on, switch_admittance in ((True, 1 / 50.0), (False, s * 5e-15)):
        bottom = switch_admittance + 1e-5 + s * 1.2e-15
        middle = 1 / (1 / (s * UNIT) + 1 / bottom) + 1e-5 + s * 0.3e-15
        expected = 1 / (1 / (s * UNIT) + 1 / middle)
        assert bank.group_admittance(lsb, UNIT, on, OMEGA) == pytest.approx(expected, rel=1e-12)


def test_codes_outside_the_bank_are_refused():
    for code in (-1, 32):
        with pytest.raises(bank.BankError):
            bank.code_bits(code)


# Bank as the netlist holds it
def test_layout_of_the_case_netlist():
    print("reading the bank of core.spice")
    layout = bank.read_layout(CASES / "core.spice")
    assert [len(group.units) for group in layout.groups] == [1, 1, 2, 4, 8]
    assert [len(group.units_below) for group in layout.groups] == [1, 0, 0, 0, 0]
    assert layout.groups[0].middle == "lsb_middle"
    assert all(len(group.switches) == 2 and len(group.pulldown) == 2 for group in layout.groups)
    assert [device.name for device in layout.fixed] == ["X3"]
    assert layout.groups[0].c_bottom == pytest.approx(1.2e-15)
    assert layout.groups[0].c_middle == pytest.approx(0.3e-15)
    assert layout.groups[4].c_across == pytest.approx(0.5e-15)


def test_drawn_bank_holds_every_bank_device_once():
    layout = bank.read_layout(CASES / "core.spice")
    text = bank.drawn_subcircuit(layout, 5)
    names = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert len(names) == len(set(names)) == 1 + 17 + 10 + 11
    assert "vdrive0 drive0 b dc {vdd*1}" in text and "vdrive1 drive1 b dc {vdd*0}" in text
    assert "X0 " not in text and "X1 " not in text


def test_bank_without_a_fixed_mim():
    print("bank drawn without its fixed MIM")
    layout = bank.read_layout(CASES / "no_fixed.spice")
    assert layout.fixed == ()
    assert ".subckt bank_fixed a b\n.ends bank_fixed" in bank.element_subcircuits(layout)
    names = ["fixed", "unit", "pulldownm"] + [f"{kind}{bit}" for bit in range(5) for kind in ("pulldown", "on", "off")]
    table = {f"i(v{name})": np.array([-1e-5 - 1e-4j]) for name in names}
    assert bank.from_elements(layout, table, OMEGA).c_fixed == 0.0


def test_missing_switch_is_refused():
    with pytest.raises(bank.BankError, match="CC2"):
        bank.read_layout(CASES / "no_switch.spice")


# Package
def test_package_fixture_is_read():
    wires = package.read_package()
    assert (wires.l_rfin, wires.l_vdd, wires.l_vss) == pytest.approx((1e-9, 1e-9, 0.3e-9))
    assert (wires.r_rfin, wires.r_vdd, wires.r_vss) == pytest.approx((0.1, 0.1, 0.1))
    assert package.spice_number("100k") == 100e3 and package.spice_number("0.3n") == pytest.approx(0.3e-9)
    with pytest.raises(package.PackageError):
        package.spice_number("1..2n")


def simple_die():
    """Conductances from each port to VSS, gates reading RFIN and minus OUTS."""
    admittance = np.diag([2e-2, 0.0, 1e-3]).astype(complex)[None]
    transfer = np.array([[1.0, 0.0, 0.0], [0.0, 0.0, -1.0]], dtype=complex)[None]
    return package.Die(frequency=np.array([2.4e9]), admittance=admittance, transfer=transfer, code=0)


def test_bare_die_against_hand_arithmetic():
    v_p, v_n = package.pair_gates(simple_die(), 0, 0.0)
    assert v_p == pytest.approx((1 / 50) / (1 / 50 + 2e-2))
    assert v_n == pytest.approx(0.0)


def test_ground_bounce_through_the_vss_wire():
    print("die behind the VSS downbond alone")
    wires = package.Package(l_rfin=0.0, r_rfin=0.0, l_vdd=1e-9, r_vdd=0.1, l_vss=0.3e-9, r_vss=0.1)
    current = 1 / (50 + 1 / 2e-2 + wires.wire("vss", OMEGA))
    v_p, _ = package.pair_gates(simple_die(), 0, 0.0, wires)
    assert v_p == pytest.approx(current / 2e-2, rel=1e-9)


def test_die_ports_from_excitations():
    rng = np.random.default_rng(7)
    admittance = rng.normal(size=(3, 3)) + 1j * rng.normal(size=(3, 3))
    transfer = rng.normal(size=(2, 3)) + 1j * rng.normal(size=(2, 3))
    voltages = rng.normal(size=(3, 3)) + 1j * rng.normal(size=(3, 3))
    die = package.die_from_excitations([1e9], (voltages)[None], (admittance @ voltages)[None], (transfer @ voltages)[None], 3)
    assert die.admittance[0] == pytest.approx(admittance)
    assert die.transfer[0] == pytest.approx(transfer)


# Search
def evaluator(errors, log):
    def evaluate(codes):
        log.append(list(codes))
        return {code: errors(code) for code in codes}

    return evaluate


@pytest.mark.parametrize("best", [9, 11])
def test_search_keeps_the_better_neighbour_and_steps_on_one_code(best):
    print(f"model code 10, least error at {best}")
    log = []
    code, errors = trim.search(10, evaluator(lambda code: abs(code - best) * 0.6 + 0.1, log))
    assert code == best
    assert log == [[9, 10, 11], [best + (best - 10)]]
    assert len(errors) == 4


def test_search_stops_at_its_start_when_it_is_best():
    log = []
    code, _ = trim.search(10, evaluator(lambda code: abs(code - 10) + 0.2, log))
    assert code == 10 and log == [[9, 10, 11]]


def test_search_steps_past_the_end_of_the_three():
    print("model code 10, least error at 14")
    log = []
    code, _ = trim.search(10, evaluator(lambda code: abs(code - 14) * 0.7 + 0.05, log))
    assert code == 14
    assert log == [[9, 10, 11], [12], [13], [14], [15]]


@pytest.mark.parametrize("start, best, end, steps", [(1, -3, 0, [[0, 1, 2]]), (30, 40, 31, [[29, 30, 31]])])
def test_search_that_reaches_an_end_of_the_codes_keeps_the_end(start, best, end, steps):
    log = []
    code, errors = trim.search(start, evaluator(lambda code: abs(code - best), log))
    assert code == end
    assert log == steps
    assert errors[end] == min(errors.values())


# Tables
def test_band_worst_of_the_good_table():
    assert trim.band_worst(CASES / "good" / "package.txt") == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("case, error", [("missing", TableError), ("garbled", TableError), ("short", BenchError)])
def test_missing_garbled_or_short_table_fails(case, error):
    with pytest.raises(error):
        trim.band_worst(CASES / case / "package.txt")


@pytest.mark.parametrize("case", ["missing", "garbled"])
def test_monotonic_bench_exits_non_zero_on_a_bad_table(case, tmp_path, monkeypatch, capsys):
    print(f"monotonic bench with a {case} table")
    source = CASES / case / "package.txt"
    for code in range(32):
        if source.exists():
            shutil.copy(source, tmp_path / f"monotonic_{code}.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim, "simulate", lambda *args, **kwargs: None)
    monkeypatch.setattr(trim, "write_deck", lambda *args, **kwargs: None)
    assert trim.main(["trim", "monotonic"]) == 1
    assert "error: trim" in capsys.readouterr().err
