"""Measurement code of the benches"""

import numpy as np
import pytest

from measure import post, rf, timedomain
from measure.tables import TableError, read_table


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Fundamental by DFT
def test_fundamental_amplitude_and_phase():
    time = np.sort(np.random.default_rng(1).uniform(0, 30e-9, 20000))
    value = 0.3 * np.cos(2 * np.pi * 1e9 * time + np.radians(40)) + 0.05 * np.cos(2 * np.pi * 3e9 * time) + 0.7
    phasor = timedomain.fundamental(time, value, 1e9, 10e-9, 10)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(40, abs=0.2)


def test_fundamental_refuses_short_record():
    time = np.linspace(0, 5e-9, 1000)
    with pytest.raises(ValueError):
        timedomain.fundamental(time, np.cos(2e9 * np.pi * time), 1e9, 0, 10)


# Balance
def test_balance_signs_flip_with_order():
    v_n = np.array([1.0 + 0j])
    v_p = -2.0 * np.exp(1j * np.radians(10)) * v_n
    assert rf.phase_error_deg(v_p, v_n)[0] == pytest.approx(10)
    assert rf.phase_error_deg(v_n, v_p)[0] == pytest.approx(-10)
    assert rf.amplitude_error_db(v_p, v_n)[0] == pytest.approx(6.0206, abs=1e-3)
    assert rf.amplitude_error_db(v_n, v_p)[0] == pytest.approx(-6.0206, abs=1e-3)


def test_balanced_pair_has_no_error():
    v_p = np.array([0.5 - 0.2j])
    assert rf.phase_error_deg(v_p, -v_p)[0] == pytest.approx(0, abs=1e-9)
    assert rf.amplitude_error_db(v_p, -v_p)[0] == pytest.approx(0, abs=1e-9)


def test_worst_takes_largest_magnitude_in_both_orders():
    assert rf.worst([1.0, -3.0, 2.0]) == (3.0, 1)
    assert rf.worst([-4.0, 3.0, 1.0]) == (4.0, 0)
    assert rf.worst([1.0, 3.0, -4.0]) == (4.0, 2)


# Match, gain, noise
def test_s11_of_known_loads():
    assert rf.s11_db(np.array([2 / 3]))[0] == pytest.approx(20 * np.log10(1 / 3))
    assert rf.s11_db(np.array([1.0]))[0] == pytest.approx(0)


def test_gain_interpolates_inside_the_sweep_only():
    frequency = np.array([0.5e9, 1.5e9])
    gain = rf.gain_db_at(frequency, np.array([2.0, 4.0]), np.array([1.0, 1.0]), 1e9)
    assert gain == pytest.approx((20 * np.log10(2) + 20 * np.log10(4)) / 2)
    with pytest.raises(ValueError):
        rf.gain_db_at(frequency, np.array([2.0, 4.0]), np.array([1.0, 1.0]), 2e9)


def test_noise_figure_of_a_noiseless_and_a_3db_stage():
    source = np.sqrt(4 * rf.BOLTZMANN * rf.T0 * 50)
    assert rf.noise_figure_db(source) == pytest.approx(0, abs=1e-9)
    assert rf.noise_figure_db(source * np.sqrt(2)) == pytest.approx(3.0103, abs=1e-3)


def test_available_power_round_trip():
    assert rf.emf_amplitude(-30) == pytest.approx(0.02)
    assert rf.available_power_dbm(0.1) == pytest.approx(-16.0206, abs=1e-3)


# Compression
def test_compression_point_of_a_known_curve():
    power = np.arange(-30, -4, 1.0)
    gain = np.where(power < -20, 10.0, 10.0 - 0.5 * (power + 20))
    assert timedomain.compression_point(power, gain) == pytest.approx((-18.0, True))
    assert timedomain.compression_point(power[::-1], gain[::-1]) == pytest.approx((-18.0, True))


def test_compression_point_without_compression_is_a_bound():
    power = np.arange(-30, -4, 1.0)
    assert timedomain.compression_point(power, np.full(power.shape, 10.0)) == (-5.0, False)


# Settling
def test_settle_time_of_an_exponential():
    time = np.linspace(0, 20e-6, 200001)
    value = 1 - np.exp(-time / 1e-6)
    assert timedomain.settle_time(time, value, 1.0, 0.01) == pytest.approx(np.log(100) * 1e-6, rel=1e-3)
    assert timedomain.settle_time(time + 5e-6, value, 1.0, 0.01, start=5e-6) == pytest.approx(np.log(100) * 1e-6, rel=1e-3)


def test_settle_time_is_none_when_never_settled():
    time = np.linspace(0, 20e-6, 2001)
    assert timedomain.settle_time(time, 0.5 * np.ones_like(time), 1.0) is None
    with pytest.raises(ValueError):
        timedomain.settle_time(time, np.ones_like(time), 0.0)


# Tables
def test_table_pairs_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    write_table(path, ["frequency", "v(a)", "v(a)", "v(B)"], [[1e9, 0.5, -0.25, 2.0]])
    table = read_table(path)
    assert table["v(a)"][0] == pytest.approx(0.5 - 0.25j)
    assert table["v(b)"][0] == pytest.approx(2.0)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("frequency v(a)\n1e9 0.5\n2e9 nan\n")
    with pytest.raises(TableError):
        read_table(garbled)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text("frequency v(a)\n1e9 0.5 0.1\n")
    with pytest.raises(TableError):
        read_table(ragged)
    header_only = tmp_path / "empty.txt"
    header_only.write_text("frequency v(a)\n")
    with pytest.raises(TableError):
        read_table(header_only)


# Bench figures end to end
def test_ac_figures_from_a_known_table(tmp_path, monkeypatch, capsys):
    frequency = np.geomspace(0.4e9, 2.4e9, 79)
    error = np.radians(3.0 * frequency / 2.4e9)
    v_n = 2.0 * np.ones_like(frequency)
    v_p = -2.4 * np.exp(1j * error)
    rows = [[f, 0.5, 0.0, p.real, p.imag, n.real, n.imag] for f, p, n in zip(frequency, v_p, v_n)]
    write_table(tmp_path / "ac.txt", ["frequency", "v(rfin)", "v(rfin)", "v(xdut.gp)", "v(xdut.gp)", "v(xdut.gn)", "v(xdut.gn)"], rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "ac"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["phase_error_deg"]) == pytest.approx(3.0, abs=1e-3)
    assert float(figures["amplitude_error_db"]) == pytest.approx(20 * np.log10(1.2), abs=1e-3)
    assert float(figures["gain_db"]) == pytest.approx(20 * np.log10(4.4 / 0.5), abs=0.01)


def test_a_bench_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.BENCHES:
        assert post.main(["post", bench]) == 1


def write_tran(path, sign):
    time = np.linspace(4.0e-6, 4.03e-6, 6001)
    phase = 2 * np.pi * 1e9 * time
    rfin = 0.01 * np.cos(phase)
    gp = 1.0 - 0.03 * np.cos(phase)
    gn = 1.0 + 0.03 * np.cos(phase)
    into_mixp = 0.5e-3 - sign * 150e-6 * np.cos(phase)
    into_mixn = 0.5e-3 + sign * 150e-6 * np.cos(phase)
    rows = np.column_stack([time, rfin, gp, gn, -into_mixp, -into_mixn])
    write_table(path, ["time", "v(rfin)", "v(xdut.gp)", "v(xdut.gn)", "i(vmixp)", "i(vmixn)"], rows)


def figures_of(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_tran_gain_and_mixer_polarity(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_tran(tmp_path / "tran.txt", 1)
    assert post.main(["post", "tran"]) == 0
    figures = figures_of(capsys)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(6.0), abs=0.01)
    assert figures["phase_error_deg"] == pytest.approx(0, abs=0.05)
    assert figures["mix_current_ua"] == pytest.approx(300, rel=0.01)
    assert figures["mix_polarity"] == pytest.approx(1, abs=0.01)

    # A pair that draws more from MIXP as RFIN rises has the wrong sign
    write_tran(tmp_path / "tran.txt", -1)
    assert post.main(["post", "tran"]) == 0
    assert figures_of(capsys)["mix_polarity"] == pytest.approx(-1, abs=0.01)


def write_startup(folder, scale, tau):
    names = ["v(vdd_core)", "v(xcore.cg_drain)", "v(outs)", "i(vbias)", "i(vcore)", "i(vfollowp)", "i(vfollown)", "i(vmixp)", "i(vmixn)"]
    final = np.array([1.8, 1.2, 0.4, 0.55e-3, 4.0e-3, 2.0e-3, 2.0e-3, -0.5e-3, -0.5e-3]) * np.array([1, 1, 1] + [scale] * 6)
    write_table(folder / "startup_op.txt", ["time"] + names, [[0.0] + list(final)])
    for ramp, end in (("fast", 1e-6), ("slow", 10e-3)):
        time = end + np.linspace(-1e-6, 30e-6, 3101)
        growth = np.where(time > end, 1 - np.exp(-(time - end) / tau), 0.0)
        values = [np.full(time.shape, final[0]), final[0] - (final[0] - final[1]) * growth]
        values += [value * growth for value in final[2:]]
        write_table(folder / f"startup_{ramp}.txt", ["time"] + names, np.column_stack([time] + values))


def test_startup_settle_time_and_dead_bias(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_startup(tmp_path, 1.0, 1e-6)
    assert post.main(["post", "startup"]) == 0
    assert figures_of(capsys)["settle_us"] == pytest.approx(np.log(100), rel=0.01)

    # An operating point at a tenth of the currents is out of range
    write_startup(tmp_path, 0.1, 1e-6)
    assert post.main(["post", "startup"]) == 1


def test_p1db_from_stepped_tones(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    time = np.linspace(9e-9, 20e-9, 2201)
    for index, power in enumerate(range(-30, -4)):
        gain_db = 10.0 if power < -20 else 10.0 - 0.5 * (power + 20)
        out = rf.emf_amplitude(power) * 10 ** (gain_db / 20) * np.cos(2 * np.pi * 1e9 * time)
        rows = np.column_stack([time, 0.5 * rf.emf_amplitude(power) * np.cos(2 * np.pi * 1e9 * time), 1 + out / 2, 1 - out / 2, np.full(time.shape, power)])
        write_table(tmp_path / f"p1db_{index}.txt", ["time", "v(rfin)", "v(xdut.gp)", "v(xdut.gn)", "pin_dbm"], rows)
    assert post.main(["post", "p1db"]) == 0
    figures = figures_of(capsys)
    assert figures["p1db_dbm"] == pytest.approx(-18.0, abs=0.05)
    assert figures["small_signal_gain_db"] == pytest.approx(10.0, abs=0.02)
