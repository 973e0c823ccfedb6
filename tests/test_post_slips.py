"""Known answers that one-line slips in the post-processors would miss"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure import post, tables

TESTS = Path(__file__).resolve().parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


package_cases = load("package_cases", TESTS / "cases" / "package" / "write_cases.py")
bench_cases = load("measure_cases", TESTS / "test_measure.py")


def run(folder, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", bench])
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return status, {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def scaled_ripple(columns, ripple):
    """The same ripple run driven by another complex ripple voltage, so every node scales with it."""
    return {name: values if name == "frequency" else values * ripple for name, values in columns.items()}


# Ripple of other than 1 V
@pytest.mark.parametrize("ripple", [0.5 * np.exp(0.7j), 2.0 * np.exp(-1.1j)])
def test_package_figures_are_per_volt_of_ripple(tmp_path, monkeypatch, capsys, ripple):
    print(f"package tables with {abs(ripple):g} V of board ripple")
    written = package_cases.good_package()
    written["package_ripple.txt"] = scaled_ripple(written["package_ripple.txt"], ripple)
    package_cases.write_tables(tmp_path, written)
    status, figures = run(tmp_path, monkeypatch, capsys, "package")
    assert status == 0
    assert figures["vss_bounce"] == pytest.approx(0.08, abs=1e-8)
    assert figures["vss_bounce_worst_ghz"] == pytest.approx(2.4)
    assert figures["board_rejection_db"] == pytest.approx(22.0, abs=1e-6)


@pytest.mark.parametrize("ripple", [0.5 * np.exp(0.7j), 2.0 * np.exp(-1.1j)])
def test_supply_rejection_is_per_volt_of_ripple(tmp_path, monkeypatch, capsys, ripple):
    written = package_cases.good_supply()
    written["supply_ripple.txt"] = scaled_ripple(written["supply_ripple.txt"], ripple)
    package_cases.write_tables(tmp_path, written)
    status, figures = run(tmp_path, monkeypatch, capsys, "supply")
    assert status == 0
    assert figures["rejection_db"] == pytest.approx(27.0, abs=1e-6)


# Power-down lines beyond their off rail
def startup_with(tmp_path, levels):
    written = bench_cases.startup_tables({}, {})
    for line, level in levels.items():
        written["startup_pd.txt"][line] = np.array([level])
    bench_cases.write_bench(tmp_path, "startup", **written)


@pytest.mark.parametrize("line, level", [("v(vbcs)", -0.08), ("v(xbias.ncg)", -0.2), ("v(xbias.vbp)", 1.88), ("v(xbias.vbq)", 2.1)])
def test_a_line_beyond_its_off_rail_fails(tmp_path, monkeypatch, capsys, line, level):
    print(f"{line} at {level} V in power-down, supply at 1.8 V")
    startup_with(tmp_path, {line: level})
    status, _ = run(tmp_path, monkeypatch, capsys, "startup")
    assert status == 1


@pytest.mark.parametrize("levels, offset_mv", [
    ({"v(vbt)": -0.03, "v(xbias.vbp)": 1.81}, 30.0),
    ({"v(vbt)": -0.02, "v(xbias.vbp)": 1.835}, 35.0),
])
def test_the_offset_beyond_a_rail_is_its_distance(tmp_path, monkeypatch, capsys, levels, offset_mv):
    startup_with(tmp_path, levels)
    status, figures = run(tmp_path, monkeypatch, capsys, "startup")
    assert status == 0
    assert figures["pd_line_offset_mv"] == pytest.approx(offset_mv, rel=1e-6)


# Complex to real
def test_a_complex_scale_is_read_by_its_real_part():
    frequency = np.linspace(0.4e9, 2.4e9, 5)
    table = {"frequency": frequency + 0j}
    assert np.array_equal(tables.increasing(table, "frequency"), frequency)

    # An imaginary part that falls would be refused if it were read
    table = {"frequency": frequency - 1j * frequency}
    assert np.array_equal(tables.increasing(table, "frequency"), frequency)


def test_cc_steps_are_named_by_the_real_part(tmp_path, monkeypatch, capsys):
    frequency = bench_cases.band_sweep()
    for index, cc_ff in enumerate((0.0, 30.0, 60.0)):
        columns = bench_cases.ac_columns(frequency, np.full(frequency.shape, 1.0 + index), np.zeros(frequency.shape))
        del columns["v(rfin)"]

        # ngspice writes the step as a complex vector with no imaginary part
        columns["cc_ff"] = np.full(frequency.shape, cc_ff) + 0j
        bench_cases.write_columns(tmp_path / f"cc_{index}.txt", columns)
    status, figures = run(tmp_path, monkeypatch, capsys, "cc_sweep")
    assert status == 0
    assert figures["phase_2g4_cc000_deg"] == pytest.approx(1.0, abs=1e-4)
    assert figures["phase_2g4_cc030_deg"] == pytest.approx(2.0, abs=1e-4)
    assert figures["phase_2g4_cc060_deg"] == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("lag_deg", [120.0, 240.0])
def test_mixer_polarity_is_the_real_part_of_the_unit_phasor(tmp_path, monkeypatch, capsys, lag_deg):
    # The current's phasor sits 120 deg from the pin on either side, so the polarity is 0.5 both times
    columns = bench_cases.tran_columns(0.03, 180, 0.03, 0)
    phase = 2 * np.pi * 1e9 * columns["time"]
    swing = 75e-6 * np.cos(phase + np.radians(lag_deg))
    columns["i(vmixp)"] = -(0.5e-3 + swing)
    columns["i(vmixn)"] = -(0.5e-3 - swing)
    bench_cases.write_bench(tmp_path, "tran", **{"tran.txt": columns})
    status, figures = run(tmp_path, monkeypatch, capsys, "tran")
    assert status == 0
    assert figures["mix_polarity"] == pytest.approx(0.5, abs=0.01)
    assert figures["mix_current_ua"] == pytest.approx(150, rel=0.01)
