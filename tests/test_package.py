"""Package, balance against the die's VSS, and supply rejection"""

import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import post

GOOD = Path(__file__).resolve().parent / "cases" / "package" / "good"
spec = importlib.util.spec_from_file_location("package_cases", GOOD.parent / "write_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

TABLES = {
    "package": ["package_rf.txt", "package_ripple.txt"],
    "supply": ["supply_rf.txt", "supply_ripple.txt"],
}


def run(folder, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", bench])
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return status, {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def copy_good(folder, bench):
    for name in TABLES[bench]:
        shutil.copy(GOOD / name, folder / name)


# Committed tables against their generator
def test_committed_tables_match_their_generator(tmp_path):
    print("regenerating the committed tables")
    cases.write_tables(tmp_path, {**cases.good_package(), **cases.good_supply()})
    for name in TABLES["package"] + TABLES["supply"]:
        assert (tmp_path / name).read_text() == (GOOD / name).read_text(), name


# Known answers
def test_package_figures_of_the_committed_tables(tmp_path, monkeypatch, capsys):
    copy_good(tmp_path, "package")
    status, figures = run(tmp_path, monkeypatch, capsys, "package")
    assert status == 0
    assert figures["s11_max_db"] == pytest.approx(-12.0, abs=1e-6)
    assert figures["s11_worst_ghz"] == pytest.approx(2.4)
    assert figures["phase_error_deg"] == pytest.approx(3.0, abs=1e-6)
    assert figures["phase_worst_ghz"] == pytest.approx(2.4)
    assert figures["amplitude_error_db"] == pytest.approx(0.9, abs=1e-6)
    assert figures["vss_bounce"] == pytest.approx(0.08, abs=1e-8)
    assert figures["vss_bounce_worst_ghz"] == pytest.approx(2.4)
    assert figures["board_rejection_db"] == pytest.approx(22.0, abs=1e-6)
    assert figures["board_rejection_worst_ghz"] == pytest.approx(2.4)


def test_supply_figures_of_the_committed_tables(tmp_path, monkeypatch, capsys):
    copy_good(tmp_path, "supply")
    status, figures = run(tmp_path, monkeypatch, capsys, "supply")
    assert status == 0
    assert figures["rejection_db"] == pytest.approx(27.0, abs=1e-6)
    assert figures["rejection_worst_ghz"] == pytest.approx(2.4)
    assert figures["rejection_2g4_db"] == pytest.approx(27.0, abs=1e-6)


def test_balance_is_read_against_the_die_vss(tmp_path, monkeypatch, capsys):
    # A pair balanced against the die's VSS, whose VSS moves: against the board's ground it would not be
    frequency = cases.FREQUENCY
    flat = np.zeros_like(frequency)
    tables = cases.package_tables(flat - 15, flat, flat, flat + 0.05, flat + 25)
    cases.write_tables(tmp_path, tables)
    status, figures = run(tmp_path, monkeypatch, capsys, "package")
    assert status == 0
    assert figures["phase_error_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["amplitude_error_db"] == pytest.approx(0.0, abs=1e-6)
    rf_table = tables["package_rf.txt"]
    assert abs(20 * np.log10(abs(rf_table["v(xdut.gp)"][0] / rf_table["v(xdut.gn)"][0]))) > 0.5


# Worst picked in both orders, with unequal values at the two ends
@pytest.mark.parametrize("reverse", [False, True])
def test_package_worst_in_both_orders(tmp_path, monkeypatch, capsys, reverse):
    def profile(start, stop):
        values = cases.ramp(start, stop)
        return values[::-1] if reverse else values

    tables = cases.package_tables(profile(-18, -11), profile(0.5, -4.5), profile(-1.2, 0.4), profile(0.03, 0.09), profile(28, 19))
    cases.write_tables(tmp_path, tables)
    status, figures = run(tmp_path, monkeypatch, capsys, "package")
    worst_ghz = 0.4 if reverse else 2.4
    assert status == 0
    assert figures["s11_max_db"] == pytest.approx(-11.0, abs=1e-6)
    assert figures["s11_worst_ghz"] == pytest.approx(worst_ghz)
    assert figures["phase_error_deg"] == pytest.approx(4.5, abs=1e-6)
    assert figures["phase_worst_ghz"] == pytest.approx(worst_ghz)
    assert figures["amplitude_error_db"] == pytest.approx(1.2, abs=1e-6)
    assert figures["vss_bounce"] == pytest.approx(0.09, abs=1e-8)
    assert figures["vss_bounce_worst_ghz"] == pytest.approx(worst_ghz)
    assert figures["board_rejection_db"] == pytest.approx(19.0, abs=1e-6)
    assert figures["board_rejection_worst_ghz"] == pytest.approx(worst_ghz)


@pytest.mark.parametrize("reverse", [False, True])
def test_supply_worst_in_both_orders(tmp_path, monkeypatch, capsys, reverse):
    rejection = cases.ramp(33, 26.5)
    if reverse:
        rejection = rejection[::-1]
    cases.write_tables(tmp_path, cases.supply_tables(rejection))
    status, figures = run(tmp_path, monkeypatch, capsys, "supply")
    assert status == 0
    assert figures["rejection_db"] == pytest.approx(26.5, abs=1e-6)
    assert figures["rejection_worst_ghz"] == pytest.approx(0.4 if reverse else 2.4)
    assert figures["rejection_2g4_db"] == pytest.approx(33.0 if reverse else 26.5, abs=1e-6)


def test_supply_minimum_inside_the_band(tmp_path, monkeypatch, capsys):
    frequency = cases.FREQUENCY
    rejection = 30 + 4 * ((frequency - 1.3e9) / 1e9) ** 2
    cases.write_tables(tmp_path, cases.supply_tables(rejection))
    status, figures = run(tmp_path, monkeypatch, capsys, "supply")
    assert status == 0
    assert figures["rejection_db"] == pytest.approx(30.0, abs=1e-6)
    assert figures["rejection_worst_ghz"] == pytest.approx(1.3)


# Garbled inputs must fail
def every_column():
    for bench, names in TABLES.items():
        for name in names:
            with open(GOOD / name) as table:
                for column in dict.fromkeys(table.readline().split()):
                    yield bench, name, column


@pytest.mark.parametrize("bench, table, missing", list(every_column()))
def test_a_missing_column_fails(tmp_path, monkeypatch, capsys, bench, table, missing):
    copy_good(tmp_path, bench)
    tables = cases.good_package() if bench == "package" else cases.good_supply()
    columns = dict(tables[table])
    del columns[missing]
    cases.write_table(tmp_path / table, columns)
    assert run(tmp_path, monkeypatch, capsys, bench)[0] == 1


@pytest.mark.parametrize("bench", TABLES)
@pytest.mark.parametrize("table_index", [0, 1])
def test_a_missing_table_fails(tmp_path, monkeypatch, capsys, bench, table_index):
    copy_good(tmp_path, bench)
    (tmp_path / TABLES[bench][table_index]).unlink()
    assert run(tmp_path, monkeypatch, capsys, bench)[0] == 1


SHORT_BANDS = {
    "short_of_2g4": np.arange(400, 2390.5, 5) * 1e6,
    "late_start": np.arange(410, 2400.5, 5) * 1e6,
    "ac_dec_grid": 0.4e9 * 10 ** (np.arange(78) / 100),
}


@pytest.mark.parametrize("band", SHORT_BANDS)
@pytest.mark.parametrize("bench", TABLES)
def test_a_short_band_fails(tmp_path, monkeypatch, capsys, bench, band):
    frequency = SHORT_BANDS[band]
    flat = np.zeros_like(frequency)
    if bench == "package":
        tables = cases.package_tables(flat - 15, flat + 1, flat + 0.2, flat + 0.05, flat + 25, frequency)
    else:
        tables = cases.supply_tables(flat + 30, frequency)
    cases.write_tables(tmp_path, tables)
    assert run(tmp_path, monkeypatch, capsys, bench)[0] == 1


@pytest.mark.parametrize("bench", TABLES)
def test_a_ripple_run_on_other_points_fails(tmp_path, monkeypatch, capsys, bench):
    # The ripple run has both edges but half the points of the signal run
    copy_good(tmp_path, bench)
    coarse = np.arange(400, 2400.5, 10) * 1e6
    flat = np.zeros_like(coarse)
    if bench == "package":
        ripple = cases.package_tables(flat - 15, flat + 1, flat + 0.2, flat + 0.05, flat + 25, coarse)["package_ripple.txt"]
    else:
        ripple = cases.supply_tables(flat + 30, coarse)["supply_ripple.txt"]
    cases.write_table(tmp_path / TABLES[bench][1], ripple)
    assert run(tmp_path, monkeypatch, capsys, bench)[0] == 1


@pytest.mark.parametrize("bench", TABLES)
@pytest.mark.parametrize("table_index", [0, 1])
@pytest.mark.parametrize("token", ["undefined", "nan", "1.0e+00j"])
def test_a_text_token_fails(tmp_path, monkeypatch, capsys, bench, table_index, token):
    copy_good(tmp_path, bench)
    path = tmp_path / TABLES[bench][table_index]
    lines = path.read_text().splitlines()
    fields = lines[200].split()
    fields[3] = token
    lines[200] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path, monkeypatch, capsys, bench)[0] == 1
