"""Receiver figures at IF"""

import numpy as np
import pytest

from measure import mixer, rf

RF = mixer.RF_TONE
LO = mixer.LO_TONE
IF = mixer.IF_TONE


def write_table(path, columns):
    """A wrdata table; a complex column is written twice, real then imaginary."""
    header, values = [], []
    for name, value in columns.items():
        value = np.asarray(value)
        if np.iscomplexobj(value):
            header += [name, name]
            values += [value.real, value.imag]
        else:
            header.append(name)
            values.append(value)
    rows = np.column_stack(values)
    lines = [" ".join(header)] + [" ".join(f"{number:.12e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def figures(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def run(folder, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return mixer.main(["mixer", bench])


def record(start, stop, step=15e-12, seed=3):
    """Time points of a transient, uneven as ngspice's are, step apart on average."""
    count = int((stop - start) / step)
    inside = np.sort(np.random.default_rng(seed).uniform(start, stop, count - 2))
    return np.concatenate([[start], inside, [stop]])


def lo_columns(time, amplitude=0.3, common=0.9):
    return {
        "v(lop)": common + amplitude * np.sin(2 * np.pi * LO * time),
        "v(lon)": common - amplitude * np.sin(2 * np.pi * LO * time),
    }


def mixer_record(time, gain, pin=0.01, settling=0.0):
    """Pin tone, IF at the given gain with RF, LO and sum feedthrough, and the LO at the pins."""
    envelope = 1 - settling * np.exp(-time / 60e-9)
    if_wave = gain * pin * envelope * np.cos(2 * np.pi * IF * time + 0.4)
    feedthrough = 0.02 * np.cos(2 * np.pi * LO * time) + 0.01 * np.cos(2 * np.pi * (RF + LO) * time) + 0.003 * np.cos(2 * np.pi * RF * time)
    columns = {
        "time": time,
        "v(rfin)": pin * np.cos(2 * np.pi * RF * time + 1.1),
        "v(ifp)": 1.2 + if_wave / 2 + feedthrough,
        "v(ifn)": 1.2 - if_wave / 2 + feedthrough,
    }
    columns.update(lo_columns(time))
    return columns


# Conversion gain
def test_conversion_gain_of_a_known_tone(tmp_path, monkeypatch, capsys):
    print("IF at 7 times the pin amplitude, with feedthrough on both outputs")
    write_table(tmp_path / "gain.txt", mixer_record(record(19.9e-9, 220e-9, 8e-12), 7.0))
    assert run(tmp_path, monkeypatch, "gain") == 0
    result = figures(capsys)
    assert result["conversion_gain_db"] == pytest.approx(20 * np.log10(7.0), abs=0.02)
    assert result["gain_drift_db"] == pytest.approx(0, abs=0.005)
    assert result["if_amplitude_mv"] == pytest.approx(70, rel=1e-3)
    assert result["lo_pin_amplitude_v"] == pytest.approx(0.3, rel=3e-3)
    assert result["lo_pin_common_mode_v"] == pytest.approx(0.9, abs=1e-3)


def test_conversion_gain_in_both_orders(tmp_path, monkeypatch, capsys):
    print("IFP and IFN swapped, and the columns in another order")
    columns = mixer_record(record(19.9e-9, 220e-9, 8e-12), 7.0)
    swapped = {"time": columns["time"], "v(lon)": columns["v(lon)"], "v(ifn)": columns["v(ifp)"], "v(rfin)": columns["v(rfin)"], "v(ifp)": columns["v(ifn)"], "v(lop)": columns["v(lop)"]}
    write_table(tmp_path / "gain.txt", swapped)
    assert run(tmp_path, monkeypatch, "gain") == 0
    assert figures(capsys)["conversion_gain_db"] == pytest.approx(20 * np.log10(7.0), abs=0.02)


def test_an_unsettled_gain_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "gain.txt", mixer_record(record(19.9e-9, 220e-9), 7.0, settling=0.5))
    assert run(tmp_path, monkeypatch, "gain") == 1


def test_a_short_gain_record_fails(tmp_path, monkeypatch, capsys):
    print("a record of 1.5 IF periods")
    write_table(tmp_path / "gain.txt", mixer_record(record(70e-9, 220e-9), 7.0))
    assert run(tmp_path, monkeypatch, "gain") == 1


def test_a_garbled_gain_table_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "gain.txt", mixer_record(record(19.9e-9, 220e-9, 8e-12), 7.0))
    lines = (tmp_path / "gain.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "gain.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path, monkeypatch, "gain") == 1


def test_a_gain_bench_without_its_lo_fails(tmp_path, monkeypatch, capsys):
    columns = mixer_record(record(19.9e-9, 220e-9, 8e-12), 7.0)
    columns.update(lo_columns(columns["time"], amplitude=0.0))
    write_table(tmp_path / "gain.txt", columns)
    assert run(tmp_path, monkeypatch, "gain") == 1


# Compression at IF
def soft_limit(power_dbm, gain, p1db_dbm):
    """Output amplitude through a smooth limiter that loses 1 dB at p1db_dbm."""
    linear = gain * rf.emf_amplitude(power_dbm)
    knee = 10 ** (4 / 20) - 1
    saturation = gain * rf.emf_amplitude(p1db_dbm) / knee**0.25
    return linear / (1 + (linear / saturation) ** 4) ** 0.25


def write_compression(folder, powers, p1db_dbm, gain=3.0):
    time = record(9.9e-9, 110e-9)
    for index, power in enumerate(powers):
        amplitude = soft_limit(power, gain, p1db_dbm)
        columns = {
            "time": time,
            "v(rfin)": 0.5 * rf.emf_amplitude(power) * np.cos(2 * np.pi * RF * time),
            "v(ifp)": 1.2 + amplitude / 2 * np.cos(2 * np.pi * IF * time),
            "v(ifn)": 1.2 - amplitude / 2 * np.cos(2 * np.pi * IF * time),
            "pin_dbm": np.full(time.shape, float(power)),
        }
        write_table(folder / f"compression_{index}.txt", columns)


STEPS = [-30, -20, -18, -16, -15, -14, -13, -12, -11, -10, -8, -6]


@pytest.mark.parametrize("powers", [STEPS, STEPS[::-1]], ids=["rising", "falling"])
def test_if_compression_of_a_known_curve(tmp_path, monkeypatch, capsys, powers):
    print(f"limiter at -12 dBm, steps from {powers[0]} to {powers[-1]} dBm")
    write_compression(tmp_path, powers, -12.0)
    assert run(tmp_path, monkeypatch, "p1db") == 0
    result = figures(capsys)
    assert result["if_p1db_dbm"] == pytest.approx(-12.0, abs=0.3)
    assert result["if_small_signal_gain_db"] == pytest.approx(20 * np.log10(3.0), abs=0.01)


def test_a_single_compression_step_fails(tmp_path, monkeypatch, capsys):
    write_compression(tmp_path, [-30], -12.0)
    assert run(tmp_path, monkeypatch, "p1db") == 1


def test_a_garbled_compression_step_fails(tmp_path, monkeypatch, capsys):
    write_compression(tmp_path, STEPS, -12.0)
    path = tmp_path / "compression_4.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100] + " 1.0"] + lines[101:]) + "\n")
    assert run(tmp_path, monkeypatch, "p1db") == 1


def test_a_short_compression_step_fails(tmp_path, monkeypatch, capsys):
    write_compression(tmp_path, STEPS, -12.0)
    path = tmp_path / "compression_2.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert run(tmp_path, monkeypatch, "p1db") == 1


# LO leakage
def amplitude_of(power_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


@pytest.mark.parametrize("first, second", [(-70.0, -65.0), (-62.0, -80.0)])
def test_leakage_takes_the_larger_tone(tmp_path, monkeypatch, capsys, first, second):
    print(f"{first} dBm at the LO and {second} dBm at twice it")
    time = record(9.9e-9, 30.3e-9, 5e-12)
    columns = {"time": time, "v(rfin)": amplitude_of(first) * np.cos(2 * np.pi * LO * time + 0.3) + amplitude_of(second) * np.sin(4 * np.pi * LO * time)}
    columns.update(lo_columns(time))
    write_table(tmp_path / "leakage.txt", columns)
    assert run(tmp_path, monkeypatch, "leakage") == 0
    result = figures(capsys)
    assert result["lo_leakage_dbm"] == pytest.approx(first, abs=0.05)
    assert result["lo2_leakage_dbm"] == pytest.approx(second, abs=0.05)
    assert result["leakage_dbm"] == pytest.approx(max(first, second), abs=0.05)


def test_leakage_without_lo_or_record_fails(tmp_path, monkeypatch, capsys):
    time = record(9.9e-9, 30.3e-9)
    columns = {"time": time, "v(rfin)": 1e-4 * np.cos(2 * np.pi * LO * time)}
    columns.update(lo_columns(time, amplitude=0.0))
    write_table(tmp_path / "leakage.txt", columns)
    assert run(tmp_path, monkeypatch, "leakage") == 1

    print("a record of 10 LO cycles")
    time = record(20.2e-9, 30.3e-9)
    columns = {"time": time, "v(rfin)": 1e-4 * np.cos(2 * np.pi * LO * time)}
    columns.update(lo_columns(time))
    write_table(tmp_path / "leakage.txt", columns)
    assert run(tmp_path, monkeypatch, "leakage") == 1


# Noise estimate from held states
SOURCE_DENSITY = 4 * rf.BOLTZMANN * rf.T0 * 50


def write_noise(folder, if_density, gate_excess=0.0, source_gain=3.0, gate_over_pin=5.0, held_peak=2.0, swap=False, states=8):
    """Held states with a gain of held_peak cos(theta) from the gates to IF, so the conversion gain is held_peak / 2."""
    write_table(folder / "noise_lo.txt", {
        "frequency": np.array([LO]),
        "v(lop)": np.array([0.3 + 0j]),
        "v(lon)": np.array([-0.3 + 0j]),
        "v(xquad.glop)": np.array([0.28 + 0.01j]),
        "v(xquad.glon)": np.array([-0.28 - 0.01j]),
    })
    gate_density = SOURCE_DENSITY * source_gain**2 * (1 + gate_excess)
    for state in range(states):
        theta = np.pi * (state + 0.5) / 8
        gate = np.array([0.02 - 0.01j])
        output = held_peak * np.cos(theta) * gate * np.exp(0.05j)
        held = {"frequency": np.array([IF]), "v(xbalun.xpair.g1)": gate / 2, "v(xbalun.xpair.g2)": -gate / 2}
        held.update({"v(ifp)": output / 2, "v(ifn)": -output / 2} if not swap else {"v(ifp)": -output / 2, "v(ifn)": output / 2})
        write_table(folder / f"noise_held_{state}.txt", held)
        write_table(folder / f"noise_if_{state}.txt", {"frequency": np.array([IF]), "onoise_spectrum": np.array([np.sqrt(if_density)])})
        write_table(folder / f"noise_rf_{state}.txt", {
            "frequency": np.array([RF]),
            "inoise_spectrum": np.array([np.sqrt(gate_density) / source_gain]),
            "onoise_spectrum": np.array([np.sqrt(gate_density)]),
        })
        pin = np.array([0.4 + 0.1j])
        write_table(folder / f"noise_pin_{state}.txt", {
            "frequency": np.array([RF]),
            "v(rfin)": pin,
            "v(xbalun.xpair.g1)": gate_over_pin * pin * np.exp(0.3j) / 2,
            "v(xbalun.xpair.g2)": -gate_over_pin * pin * np.exp(0.3j) / 2,
        })


@pytest.mark.parametrize("swap", [False, True], ids=["ifp_first", "ifn_first"])
def test_a_noiseless_receiver_has_a_0db_estimate(tmp_path, monkeypatch, capsys, swap):
    print("gate noise from the source alone and no IF noise")
    write_noise(tmp_path, if_density=0.0, swap=swap)
    assert run(tmp_path, monkeypatch, "noise") == 0
    result = figures(capsys)
    assert result["nf_dsb_estimate_db"] == pytest.approx(0, abs=1e-6)
    assert result["held_conversion_gain_db"] == pytest.approx(20 * np.log10(5.0), abs=1e-6)
    assert result["lo_pin_amplitude_v"] == pytest.approx(0.3)
    assert result["lo_gate_amplitude_v"] == pytest.approx(abs(0.28 + 0.01j), rel=1e-5)


def test_if_noise_equal_to_both_sidebands_adds_3db(tmp_path, monkeypatch, capsys):
    # Conversion gain 1 from the gates, so both sidebands of the source bring 2 x 9 x 4kTR to IF
    write_noise(tmp_path, if_density=2 * 9.0 * SOURCE_DENSITY)
    assert run(tmp_path, monkeypatch, "noise") == 0
    result = figures(capsys)
    assert result["nf_dsb_estimate_db"] == pytest.approx(10 * np.log10(2), abs=1e-6)
    assert result["gate_nf_db"] == pytest.approx(0, abs=1e-6)
    assert result["if_noise_share"] == pytest.approx(0.5, abs=1e-9)


def test_a_noisy_balun_shows_in_the_gate_figure(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, if_density=0.0, gate_excess=1.0)
    assert run(tmp_path, monkeypatch, "noise") == 0
    assert figures(capsys)["gate_nf_db"] == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_a_missing_held_state_fails(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, if_density=0.0, states=7)
    assert run(tmp_path, monkeypatch, "noise") == 1


def test_a_garbled_noise_table_fails(tmp_path, monkeypatch, capsys):
    write_noise(tmp_path, if_density=0.0)
    (tmp_path / "noise_if_3.txt").write_text("frequency onoise_spectrum\n1e7 nan\n")
    assert run(tmp_path, monkeypatch, "noise") == 1


def test_every_bench_without_its_tables_fails(tmp_path, monkeypatch, capsys):
    for bench in mixer.BENCHES:
        assert run(tmp_path, monkeypatch, bench) == 1


# Top level in reset
def write_top(folder, levels):
    time = np.linspace(0, 50e-9, 501)
    columns = {"time": time, "v(vdd)": np.full(time.shape, 1.8), "v(ifp)": np.full(time.shape, 1.3), "v(ifn)": np.full(time.shape, 1.298), "v(sdo)": np.zeros(time.shape)}
    for bit, level in enumerate(levels):
        columns[f"v(xdut.cc{bit})"] = np.full(time.shape, level)
    columns["i(vsup)"] = np.full(time.shape, -12e-3)
    columns["i(vif)"] = np.full(time.shape, -1.1e-3)
    write_table(folder / "top.txt", columns)


def test_top_reads_the_code_on_the_pins(tmp_path, monkeypatch, capsys):
    print("CC0 to CC2 high, CC3 and CC4 low")
    write_top(tmp_path, [1.79, 1.8, 1.78, 0.01, 0.0])
    assert run(tmp_path, monkeypatch, "top") == 0
    result = figures(capsys)
    assert result["reset_code"] == 7
    assert result["if_offset_mv"] == pytest.approx(2.0)
    assert result["vdd_current_ma"] == pytest.approx(12.0)
    assert result["vddif_current_ma"] == pytest.approx(1.1)


def test_top_with_a_pin_between_the_rails_fails(tmp_path, monkeypatch, capsys):
    write_top(tmp_path, [1.79, 0.9, 1.78, 0.01, 0.0])
    assert run(tmp_path, monkeypatch, "top") == 1
