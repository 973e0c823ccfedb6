"""Measurement code of the benches"""

import numpy as np
import pytest

from measure import post, rf, tables, timedomain
from measure.tables import TableError, read_table


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Fundamental by DFT
def test_fundamental_amplitude_and_phase():
    time = np.sort(np.random.default_rng(1).uniform(0, 30e-9, 20000))
    value = 0.3 * np.cos(2 * np.pi * 1e9 * time + np.radians(40)) + 0.05 * np.cos(2 * np.pi * 3e9 * time) + 0.7
    phasor = timedomain.fundamental(time, value, 1e9, 10e-9, 10)
    assert abs(phasor) == pytest.approx(0.3, rel=0.01)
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


def write_tran(path, sign, offset=0.0):
    time = np.linspace(4.0e-6, 4.03e-6, 6001)
    phase = 2 * np.pi * 1e9 * time + offset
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


@pytest.mark.parametrize("offset", [1.0, 2.5])
def test_mixer_polarity_is_taken_against_the_pin(tmp_path, monkeypatch, capsys, offset):
    # Every signal starts at another phase: the sign is the same, since it compares the current with the pin
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_tran(tmp_path / "tran.txt", 1, offset)
    assert post.main(["post", "tran"]) == 0
    assert figures_of(capsys)["mix_polarity"] == pytest.approx(1, abs=0.01)


PD_LINES = ["v(vdd_bias)", "v(vbcs)", "v(vbcg)", "v(vbb)", "v(vbf)", "v(vbm)", "v(vbn)", "v(vbt)", "v(vlo)", "v(xbias.vbp)", "v(xbias.vbq)", "v(xbias.ncg)", "v(xbias.nlo)"]
PD_LEVELS = [1.8, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.8, 1.8, 0.0, 0.0]


def write_startup(folder, scale, tau):
    names = ["v(vdd_core)", "v(xcore.cg_drain)", "v(outs)", "v(vbcg)", "v(vlo)", "i(vbias)", "i(vcore)", "i(vfollowp)", "i(vfollown)", "i(vmixp)", "i(vmixn)"]
    final = np.array([1.8, 1.2, 0.4, 1.35, 1.3, 1.4e-3, 4.0e-3, 2.0e-3, 2.0e-3, -0.5e-3, -0.5e-3]) * np.array([1, 1, 1, 1, 1] + [scale] * 6)
    write_table(folder / "startup_op.txt", ["time"] + names, [[0.0] + list(final)])
    write_table(folder / "startup_pd.txt", ["rfsrc"] + PD_LINES, [[0.0] + PD_LEVELS])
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
        # The pair's drain currents follow the pin linearly, so their compression point is a bound
        current = 0.003 * rf.emf_amplitude(power) * np.cos(2 * np.pi * 1e9 * time)
        rows = np.column_stack([time, 0.5 * rf.emf_amplitude(power) * np.cos(2 * np.pi * 1e9 * time), 1 + out / 2, 1 - out / 2,
                                -0.7e-3 - current, -0.7e-3 + current, np.full(time.shape, power)])
        write_table(tmp_path / f"p1db_{index}.txt", ["time", "v(rfin)", "v(xdut.gp)", "v(xdut.gn)", "i(vmixp)", "i(vmixn)", "pin_dbm"], rows)
    assert post.main(["post", "p1db"]) == 0
    figures = figures_of(capsys)
    assert figures["p1db_dbm"] == pytest.approx(-18.0, abs=0.05)
    assert figures["small_signal_gain_db"] == pytest.approx(10.0, abs=0.02)
    assert figures["mix_p1db_dbm"] == pytest.approx(-5.0)


# Tables of known figures for the benches
def write_columns(path, columns):
    header, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            header += [name, name]
            data += [values.real, values.imag]
        else:
            header.append(name)
            data.append(values)
    write_table(path, header, np.column_stack(data))


def run_bench(folder, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.main(["post", bench])


def band_sweep(start_mhz=400, stop_mhz=2400, step_mhz=5):
    return np.arange(start_mhz, stop_mhz + step_mhz / 2, step_mhz) * 1e6


def s11_columns(frequency, magnitude):
    gamma = magnitude * np.exp(-2j * np.pi * frequency * 50e-12)
    return {"frequency": frequency, "v(rfin)": (1 + gamma) / 2}


def ac_columns(frequency, phase_deg, amplitude_db):
    v_n = 0.8 * np.exp(-2j * np.pi * frequency * 100e-12)
    v_p = -v_n * 10 ** (amplitude_db / 20) * np.exp(1j * np.radians(phase_deg))
    v_pin = 0.45 + 0.05j * frequency / 1e9
    return {"frequency": frequency, "v(rfin)": v_pin, "v(xdut.gp)": v_p, "v(xdut.gn)": v_n}


def noise_columns(input_factor=np.sqrt(2), source_temperature=290.0, frequency=1e9):
    source = np.sqrt(4 * rf.BOLTZMANN * source_temperature * 50)
    reference = np.sqrt(4 * rf.BOLTZMANN * rf.T0 * 50)
    gain = 3.0
    return {
        "frequency": np.array([frequency]),
        "inoise_spectrum": np.array([reference * input_factor]),
        "onoise_spectrum": np.array([reference * input_factor * gain]),
        "onoise_rsrc": np.array([source * gain]),
    }


def power_columns():
    """Start-up, 5 mA on, PD settling, 2 uA off, with levels that change between the windows."""
    time = np.arange(10001) * 1e-9
    stage = np.select([time < 1.9995e-6, time < 4.0005e-6, time < 7.9995e-6], [0, 1, 2], 3)
    supply = np.array([20e-3, 5e-3, 50e-6, 2e-6])[stage]
    into_mixp = np.array([2e-3, 0.6e-3, 20e-6, 0.2e-6])[stage]
    into_mixn = np.array([1e-3, 0.4e-3, 10e-6, 0.1e-6])[stage]
    into_register = np.array([1e-6, 0.2e-6, 0.1e-6, 0.05e-6])[stage]
    return {"time": time, "v(vdd)": np.full(time.shape, 1.8), "i(vsup)": -supply, "i(vmixp)": -into_mixp, "i(vmixn)": -into_mixn, "i(vreg)": into_register}


def tran_columns(amplitude_p, phase_p_deg, amplitude_n, phase_n_deg):
    time = np.linspace(4.0e-6, 4.03e-6, 6001)
    phase = 2 * np.pi * 1e9 * time
    into_mixp = 0.5e-3 - 150e-6 * np.cos(phase)
    into_mixn = 0.5e-3 + 150e-6 * np.cos(phase)
    return {
        "time": time,
        "v(rfin)": 0.01 * np.cos(phase),
        "v(xdut.gp)": 1.0 + amplitude_p * np.cos(phase + np.radians(phase_p_deg)),
        "v(xdut.gn)": 1.0 + amplitude_n * np.cos(phase + np.radians(phase_n_deg)),
        "i(vmixp)": -into_mixp,
        "i(vmixn)": -into_mixn,
    }


def startup_tables(fast_taus, slow_taus):
    """Op point and both ramps; each signal settles as 1 - exp(-t / tau) from the ramp's end."""
    names = ["v(vdd_core)", "v(xcore.cg_drain)", "v(outs)", "v(vbcg)", "v(vlo)", "i(vbias)", "i(vcore)", "i(vfollowp)", "i(vfollown)", "i(vmixp)", "i(vmixn)"]
    final = dict(zip(names, [1.8, 1.2, 0.4, 1.35, 1.3, 1.4e-3, 4.0e-3, 2.0e-3, 2.0e-3, -0.5e-3, -0.5e-3]))
    # The operating point's table leads with an unused scale, as ngspice writes it
    tables = {"startup_op.txt": {"vdd_core": np.array([1.8]), **{name: np.array([value]) for name, value in final.items()}}}
    for ramp, end, taus in (("fast", 1e-6, fast_taus), ("slow", 10e-3, slow_taus)):
        time = end + np.linspace(-1e-6, 30e-6, 3101)

        def growth(signal):
            return np.where(time > end, 1 - np.exp(-(time - end) / taus.get(signal, 0.5e-6)), 0.0)

        columns = {"time": time, "v(vdd_core)": np.full(time.shape, final["v(vdd_core)"])}
        columns["v(xcore.cg_drain)"] = final["v(vdd_core)"] - (final["v(vdd_core)"] - final["v(xcore.cg_drain)"]) * growth("cg_drop")
        for name in names[2:9]:
            columns[name] = final[name] * growth(name)
        columns["i(vmixp)"] = final["i(vmixp)"] * growth("tail")
        columns["i(vmixn)"] = final["i(vmixn)"] * growth("tail")
        tables[f"startup_{ramp}.txt"] = columns
    tables["startup_pd.txt"] = {"rfsrc": np.array([0.0]), **{name: np.array([level]) for name, level in zip(PD_LINES, PD_LEVELS)}}
    return tables


def bench_tables(bench):
    """Tables of a bench with known figures, by file name."""
    return {
        "sparam": {"sparam.txt": s11_columns(band_sweep(), np.full(401, 0.2))},
        "ac": {"ac.txt": ac_columns(band_sweep(), np.full(401, 1.0), np.full(401, 0.2))},
        "noise": {"noise.txt": noise_columns()},
        "power": {"power.txt": power_columns()},
        "tran": {"tran.txt": tran_columns(0.03, 180, 0.03, 0)},
        "startup": startup_tables({}, {}),
    }[bench]


def write_bench(folder, bench, **changes):
    """Write the tables of a bench, with whole tables replaced by changes."""
    tables = bench_tables(bench)
    tables.update(changes)
    for name, columns in tables.items():
        write_columns(folder / name, columns)
    return tables


# Input match
def test_sparam_takes_the_band_worst_at_either_edge(tmp_path, monkeypatch, capsys):
    frequency = band_sweep()
    rising = 0.2 + 0.1 * (frequency - 0.4e9) / 2e9
    for magnitude, worst_ghz in ((rising, 2.4), (rising[::-1], 0.4)):
        write_bench(tmp_path, "sparam", **{"sparam.txt": s11_columns(frequency, magnitude)})
        assert run_bench(tmp_path, monkeypatch, "sparam") == 0
        figures = figures_of(capsys)
        assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.3), abs=1e-4)
        assert figures["s11_worst_ghz"] == pytest.approx(worst_ghz, abs=1e-6)


def test_sparam_ignores_points_outside_the_band(tmp_path, monkeypatch, capsys):
    frequency = band_sweep(300, 3000)
    magnitude = np.where((frequency < 0.4e9) | (frequency > 2.4e9), 0.9, 0.25)
    write_bench(tmp_path, "sparam", **{"sparam.txt": s11_columns(frequency, magnitude)})
    assert run_bench(tmp_path, monkeypatch, "sparam") == 0
    assert figures_of(capsys)["s11_max_db"] == pytest.approx(20 * np.log10(0.25), abs=1e-4)


# Band coverage
BAND_SLIPS = {
    "ac_dec_grid": 0.4e9 * 10 ** (np.arange(78) / 100),
    "short_of_2g4": band_sweep(400, 2390),
    "late_start": band_sweep(410, 2400),
    "coarse": band_sweep(400, 2400, 40),
    "gap": np.delete(band_sweep(), np.arange(100, 110)),
}


@pytest.mark.parametrize("slip", BAND_SLIPS)
@pytest.mark.parametrize("bench", ["sparam", "ac", "cc_sweep"])
def test_a_sweep_that_misses_the_band_fails(tmp_path, monkeypatch, bench, slip):
    frequency = BAND_SLIPS[slip]
    if bench == "sparam":
        write_columns(tmp_path / "sparam.txt", s11_columns(frequency, np.full(frequency.shape, 0.2)))
    elif bench == "ac":
        write_columns(tmp_path / "ac.txt", ac_columns(frequency, np.ones(frequency.shape), np.zeros(frequency.shape)))
    else:
        for index in range(2):
            columns = ac_columns(frequency, np.ones(frequency.shape), np.zeros(frequency.shape))
            columns["cc_ff"] = np.full(frequency.shape, 10.0 * index) + 0j
            write_columns(tmp_path / f"cc_{index}.txt", columns)
    assert run_bench(tmp_path, monkeypatch, bench) == 1


def test_band_only_keeps_both_edges():
    frequency = band_sweep(300, 3000)
    band, values = tables.band_only(frequency, np.arange(len(frequency)))
    assert band[0] == 0.4e9 and band[-1] == 2.4e9
    assert len(band) == 401 and values[0] == 20


# Balance and gain
def test_ac_takes_the_band_worst_in_both_orders(tmp_path, monkeypatch, capsys):
    frequency = band_sweep()
    share = (frequency - 0.4e9) / 2e9
    cases = [
        # phase rising to 3 deg at 2.4 GHz, amplitude falling from 0.8 dB at 0.4 GHz
        (3.0 * frequency / 2.4e9, 0.8 - 0.6 * share, 3.0, 2.4, 0.8, 3.0),
        # phase from -4.5 deg at 0.4 GHz to -0.5 deg, amplitude from -0.3 dB to -1.1 dB at 2.4 GHz
        (-0.5 - 4.0 * (1 - share), -0.3 - 0.8 * share, 4.5, 0.4, 1.1, -0.5),
    ]
    for phase, amplitude, phase_worst, worst_ghz, amplitude_worst, phase_2g4 in cases:
        columns = ac_columns(frequency, phase, amplitude)
        write_bench(tmp_path, "ac", **{"ac.txt": columns})
        assert run_bench(tmp_path, monkeypatch, "ac") == 0
        figures = figures_of(capsys)
        assert figures["phase_error_deg"] == pytest.approx(phase_worst, abs=1e-4)
        assert figures["phase_worst_ghz"] == pytest.approx(worst_ghz, abs=1e-6)
        assert figures["amplitude_error_db"] == pytest.approx(amplitude_worst, abs=1e-4)
        assert figures["phase_error_2g4_deg"] == pytest.approx(phase_2g4, abs=1e-4)
        at_1g = np.argmin(np.abs(frequency - 1e9))
        differential = columns["v(xdut.gp)"][at_1g] - columns["v(xdut.gn)"][at_1g]
        assert figures["gain_db"] == pytest.approx(20 * np.log10(abs(differential / columns["v(rfin)"][at_1g])), abs=1e-4)


def test_tran_balance_in_both_orders(tmp_path, monkeypatch, capsys):
    for columns in (tran_columns(0.03, 185, 0.02, 0), tran_columns(0.02, 0, 0.03, 185)):
        write_bench(tmp_path, "tran", **{"tran.txt": columns})
        assert run_bench(tmp_path, monkeypatch, "tran") == 0
        figures = figures_of(capsys)
        assert figures["phase_error_deg"] == pytest.approx(5.0, abs=0.02)
        assert figures["amplitude_error_db"] == pytest.approx(20 * np.log10(1.5), abs=0.005)
        differential = abs(0.03 * np.exp(1j * np.radians(185)) - 0.02)
        assert figures["gain_db"] == pytest.approx(20 * np.log10(differential / 0.01), abs=0.01)


# Noise and its source
def test_noise_figure_and_source_temperature(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, "noise")
    assert run_bench(tmp_path, monkeypatch, "noise") == 0
    figures = figures_of(capsys)
    assert figures["nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)
    assert figures["source_temp_k"] == pytest.approx(290.0, abs=1e-3)

    # ngspice without the offset on instance temp would leave the source at 263.15 K
    write_bench(tmp_path, "noise", **{"noise.txt": noise_columns(source_temperature=263.15)})
    assert run_bench(tmp_path, monkeypatch, "noise") == 0
    assert figures_of(capsys)["source_temp_k"] == pytest.approx(263.15, abs=1e-3)


def test_source_temperature_of_known_terms():
    source = np.sqrt(4 * rf.BOLTZMANN * 317.0 * 50)
    assert rf.source_temperature_k(source * 4.0, 8e-9, 2e-9) == pytest.approx(317.0)
    assert rf.source_temperature_k(source, 1e-9, 1e-9, resistance=100.0) == pytest.approx(158.5)


def test_noise_off_the_tone_fails(tmp_path, monkeypatch):
    write_bench(tmp_path, "noise", **{"noise.txt": noise_columns(frequency=2e9)})
    assert run_bench(tmp_path, monkeypatch, "noise") == 1


# Power
def test_power_figures_from_a_known_table(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, "power")
    assert run_bench(tmp_path, monkeypatch, "power") == 0
    figures = figures_of(capsys)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-5)
    assert figures["tail_ma"] == pytest.approx(1.0, rel=1e-5)
    assert figures["pd_current_ua"] == pytest.approx(2.0, rel=1e-5)
    assert figures["pd_tail_ua"] == pytest.approx(0.3, rel=1e-5)
    assert figures["pd_register_ua"] == pytest.approx(0.05, rel=1e-5)


def test_power_record_short_of_its_windows_fails(tmp_path, monkeypatch):
    columns = power_columns()
    short = {name: values[:9501] for name, values in columns.items()}
    write_bench(tmp_path, "power", **{"power.txt": short})
    assert run_bench(tmp_path, monkeypatch, "power") == 1


# Start-up
def test_startup_takes_the_slowest_signal_and_worse_ramp(tmp_path, monkeypatch, capsys):
    cases = [
        ({"i(vbias)": 2e-6}, {"tail": 1e-6}, 2e-6, 1e-6),
        ({"tail": 1e-6}, {"i(vbias)": 3e-6, "cg_drop": 2e-6}, 1e-6, 3e-6),
        ({"v(vlo)": 4e-6}, {}, 4e-6, 0.5e-6),
    ]
    for fast, slow, fast_tau, slow_tau in cases:
        write_bench(tmp_path, "startup", **startup_tables(fast, slow))
        assert run_bench(tmp_path, monkeypatch, "startup") == 0
        figures = figures_of(capsys)
        assert figures["settle_fast_us"] == pytest.approx(np.log(100) * fast_tau * 1e6, rel=0.01)
        assert figures["settle_slow_us"] == pytest.approx(np.log(100) * slow_tau * 1e6, rel=0.01)
        assert figures["settle_us"] == pytest.approx(np.log(100) * max(fast_tau, slow_tau) * 1e6, rel=0.01)


@pytest.mark.parametrize("line, level", [("v(vbcg)", 0.08), ("v(xbias.vbq)", 1.7), ("v(xbias.ncg)", 1.2), ("v(vlo)", 1.1), ("v(xbias.nlo)", 0.3)])
def test_a_line_off_its_rail_in_power_down_fails(tmp_path, monkeypatch, line, level):
    tables = startup_tables({}, {})
    pd = tables["startup_pd.txt"]
    pd[line] = np.array([level])
    write_bench(tmp_path, "startup", **tables)
    assert run_bench(tmp_path, monkeypatch, "startup") == 1


def test_startup_reports_the_line_farthest_from_its_rail(tmp_path, monkeypatch, capsys):
    tables = startup_tables({}, {})
    tables["startup_pd.txt"]["v(xbias.vbp)"] = np.array([1.78])
    tables["startup_pd.txt"]["v(vbt)"] = np.array([0.01])
    write_bench(tmp_path, "startup", **tables)
    assert run_bench(tmp_path, monkeypatch, "startup") == 0
    assert figures_of(capsys)["pd_line_offset_mv"] == pytest.approx(20, rel=1e-6)


def test_startup_that_never_settles_fails(tmp_path, monkeypatch):
    write_bench(tmp_path, "startup", **startup_tables({}, {"i(vfollown)": 20e-6}))
    assert run_bench(tmp_path, monkeypatch, "startup") == 1


# Missing and garbled inputs
BENCH_TABLES = {
    "sparam": ["sparam.txt"],
    "ac": ["ac.txt"],
    "noise": ["noise.txt"],
    "power": ["power.txt"],
    "tran": ["tran.txt"],
    "startup": ["startup_op.txt", "startup_pd.txt", "startup_fast.txt", "startup_slow.txt"],
}


def every_column():
    for bench, names in BENCH_TABLES.items():
        for name in names:
            for column_name in bench_tables(bench)[name]:
                if column_name not in ("vdd_core", "rfsrc"):
                    yield bench, name, column_name


@pytest.mark.parametrize("bench, table, missing", list(every_column()))
def test_a_missing_column_fails(tmp_path, monkeypatch, bench, table, missing):
    tables = write_bench(tmp_path, bench)
    columns = dict(tables[table])
    del columns[missing]
    write_columns(tmp_path / table, columns)
    assert run_bench(tmp_path, monkeypatch, bench) == 1


@pytest.mark.parametrize("bench", BENCH_TABLES)
def test_a_text_token_fails(tmp_path, monkeypatch, bench):
    write_bench(tmp_path, bench)
    path = tmp_path / BENCH_TABLES[bench][-1]
    lines = path.read_text().splitlines()
    row = min(len(lines) // 2 + 1, len(lines) - 1)
    fields = lines[row].split()
    fields[-1] = "undefined"
    lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run_bench(tmp_path, monkeypatch, bench) == 1


@pytest.mark.parametrize("bench", ["sparam", "ac", "power", "tran", "startup"])
def test_a_scale_running_backwards_fails(tmp_path, monkeypatch, bench):
    write_bench(tmp_path, bench)
    path = tmp_path / BENCH_TABLES[bench][-1]
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle], lines[middle + 1] = lines[middle + 1], lines[middle]
    path.write_text("\n".join(lines) + "\n")
    assert run_bench(tmp_path, monkeypatch, bench) == 1


def test_text_token_in_a_table_fails(tmp_path):
    path = tmp_path / "token.txt"
    path.write_text("frequency v(a)\n1e9 0.5\n2e9 abc\n")
    with pytest.raises(TableError):
        read_table(path)


# Figures
@pytest.mark.parametrize("value", [np.nan, np.inf, -np.inf, 1 + 1j])
def test_emit_refuses_what_is_no_finite_real(value, capsys):
    with pytest.raises(tables.BenchError):
        tables.emit("figure", value)
    assert capsys.readouterr().out == ""


@pytest.mark.filterwarnings("ignore:divide by zero")
def test_a_non_finite_figure_fails_the_bench(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, "noise", **{"noise.txt": noise_columns(input_factor=0.0)})
    assert run_bench(tmp_path, monkeypatch, "noise") == 1
    assert "nf_db" not in capsys.readouterr().out


def test_band_only_refuses_a_sweep_out_of_order():
    frequency = band_sweep()
    frequency[[100, 101]] = frequency[[101, 100]]
    with pytest.raises(tables.BenchError):
        tables.band_only(frequency)
    with pytest.raises(tables.BenchError):
        tables.band_only(np.repeat(band_sweep(), 2))


@pytest.mark.parametrize("bench", ["power", "tran", "startup"])
def test_a_repeated_time_fails(tmp_path, monkeypatch, bench):
    write_bench(tmp_path, bench)
    path = tmp_path / BENCH_TABLES[bench][-1]
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines.insert(middle, lines[middle])
    path.write_text("\n".join(lines) + "\n")
    assert run_bench(tmp_path, monkeypatch, bench) == 1


def test_settle_time_is_the_first_sample_after_the_last_one_outside():
    time = np.arange(0, 10.01, 0.5) * 1e-6
    value = np.where(time < 2e-6, 0.5, 1.0)
    assert timedomain.settle_time(time, value, 1.0, 0.01) == pytest.approx(2e-6)
    assert timedomain.settle_time(time, value, 1.0, 0.01, start=1e-6) == pytest.approx(1e-6)


def test_cc_sweep_figures_of_each_step(tmp_path, monkeypatch, capsys):
    frequency = band_sweep()
    share = (frequency - 0.4e9) / 2e9
    steps = [(0.0, -6.0 * share, 0.3 - 0.2 * share), (60.0, 1.0 - 2.5 * share, -0.1 - 0.05 * share)]
    for index, (cc_ff, phase, amplitude) in enumerate(steps):
        columns = ac_columns(frequency, phase, amplitude)
        del columns["v(rfin)"]
        columns["cc_ff"] = np.full(frequency.shape, cc_ff) + 0j
        write_columns(tmp_path / f"cc_{index}.txt", columns)
    assert run_bench(tmp_path, monkeypatch, "cc_sweep") == 0
    figures = figures_of(capsys)
    assert figures["phase_2g4_cc000_deg"] == pytest.approx(-6.0, abs=1e-4)
    assert figures["phase_error_cc000_deg"] == pytest.approx(6.0, abs=1e-4)
    assert figures["amplitude_error_cc000_db"] == pytest.approx(0.3, abs=1e-4)
    assert figures["phase_2g4_cc060_deg"] == pytest.approx(-1.5, abs=1e-4)
    assert figures["phase_error_cc060_deg"] == pytest.approx(1.5, abs=1e-4)
    assert figures["amplitude_error_cc060_db"] == pytest.approx(0.15, abs=1e-4)
