"""Compression figures of the p1db bench"""

import numpy as np
import pytest

from measure import post, rf

HEADER = ["time", "v(rfin)", "v(xdut.gp)", "v(xdut.gn)", "i(vmixp)", "i(vmixn)", "pin_dbm"]


def soft_limit(power_dbm, gain, p1db_dbm):
    """Output amplitude of a tone through a smooth limiter that loses 1 dB at p1db_dbm."""
    linear = gain * rf.emf_amplitude(power_dbm)

    # Limiter of order 2, scaled so its 1 dB point falls at p1db_dbm
    knee = 10 ** (4 / 20) - 1
    saturation = gain * rf.emf_amplitude(p1db_dbm) / knee**0.25
    return linear / (1 + (linear / saturation) ** 4) ** 0.25


def write_steps(folder, gate_p1db, mixer_p1db, header=HEADER, powers=range(-30, -4)):
    time = np.linspace(9e-9, 20e-9, 1101)
    phase = 2 * np.pi * 1e9 * time
    for index, power in enumerate(powers):
        gate = soft_limit(power, 3.0, gate_p1db)
        mixer = soft_limit(power, 0.006, mixer_p1db)
        columns = {
            "time": time,
            "v(rfin)": 0.5 * rf.emf_amplitude(power) * np.cos(phase),
            "v(xdut.gp)": 1.1 - 0.5 * gate * np.cos(phase),
            "v(xdut.gn)": 1.1 + 0.5 * gate * np.cos(phase),
            # ammeters read the current out of MIXP and MIXN, and the pair draws less from MIXP as RFIN rises
            "i(vmixp)": -(0.6e-3 - 0.5 * mixer * np.cos(phase)),
            "i(vmixn)": -(0.6e-3 + 0.5 * mixer * np.cos(phase)),
            "pin_dbm": np.full(time.shape, float(power)),
        }
        rows = np.column_stack([columns[name] for name in header])
        lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        (folder / f"p1db_{index}.txt").write_text("\n".join(lines) + "\n")


def figures(capsys):
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def run_post(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return post.main(["post", "p1db"])


# Known compression curve
def test_known_curve_gives_both_points(tmp_path, monkeypatch, capsys):
    print("known curve, both points at -15 dBm")
    write_steps(tmp_path, -15, -15)
    assert run_post(tmp_path, monkeypatch) == 0
    result = figures(capsys)
    assert result["p1db_dbm"] == pytest.approx(-15, abs=0.3)
    assert result["mix_p1db_dbm"] == pytest.approx(-15, abs=0.3)
    assert result["mix_gain_db"] == pytest.approx(20 * np.log10(0.006), abs=0.01)
    assert result["mix_compression_16dbm_db"] == pytest.approx(0.69, abs=0.03)


# Unequal points, both orders
@pytest.mark.parametrize("gate_p1db, mixer_p1db", [(-12, -21), (-21, -12)])
def test_unequal_points_stay_apart(tmp_path, monkeypatch, capsys, gate_p1db, mixer_p1db):
    print(f"gate voltage at {gate_p1db} dBm, mixer current at {mixer_p1db} dBm")
    write_steps(tmp_path, gate_p1db, mixer_p1db)
    assert run_post(tmp_path, monkeypatch) == 0
    result = figures(capsys)
    assert result["p1db_dbm"] == pytest.approx(gate_p1db, abs=0.3)
    assert result["mix_p1db_dbm"] == pytest.approx(mixer_p1db, abs=0.3)


def test_mixer_current_without_compression_is_a_printed_bound(tmp_path, monkeypatch, capsys):
    print("mixer current that never compresses")
    write_steps(tmp_path, -12, 20)
    assert run_post(tmp_path, monkeypatch) == 0
    out = capsys.readouterr().out
    assert "note: no 1 dB compression of the mixer current up to -5 dBm" in out
    assert "mix_p1db_dbm = -5\n" in out


# Tables that must fail
def test_missing_mixer_column_fails(tmp_path, monkeypatch):
    print("table without i(vmixn)")
    write_steps(tmp_path, -12, -18, header=[name for name in HEADER if name != "i(vmixn)"])
    assert run_post(tmp_path, monkeypatch) == 1


def test_garbled_table_fails(tmp_path, monkeypatch):
    print("table with a garbled row")
    write_steps(tmp_path, -12, -18)
    path = tmp_path / "p1db_3.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert run_post(tmp_path, monkeypatch) == 1


def test_dead_pair_fails(tmp_path, monkeypatch):
    print("pair with no signal current")
    write_steps(tmp_path, -12, -18)
    for path in tmp_path.glob("p1db_*.txt"):
        lines = path.read_text().splitlines()
        rows = [line.split() for line in lines[1:]]
        for row in rows:
            row[4] = row[5] = "-6.000000000e-04"
        path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert run_post(tmp_path, monkeypatch) == 1
