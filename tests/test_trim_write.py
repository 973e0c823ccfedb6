"""Phase estimate and figures of the trim_write bench"""

import numpy as np
import pytest

from measure import post, rf, timedomain, trim_write

TONE = 2e9
SUPPLY = 1.8
COMMIT = 300e-9
READ_RISING = 360e-9 + 40e-9 * np.arange(16)


def tone_pair(time, error_deg, offset=0.0):
    """Pair gates at the tone, v_p leading the opposite of v_n by error_deg, with drift and a harmonic."""
    angle = 2 * np.pi * TONE * time + 0.3
    v_n = 0.029 * np.cos(angle) + 0.9 - 2e4 * time + 0.002 * np.cos(2 * angle)
    v_p = 0.032 * np.cos(angle + np.pi + np.radians(error_deg)) + 0.8 + offset + 3e4 * time
    return v_p, v_n


def levels(time, points):
    """Piecewise-linear logic level from (time, level) corners."""
    corners, values = zip(*points)
    return SUPPLY * np.interp(time, corners, values)


def bit(code, index):
    return (code >> index) & 1


def write_table(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, before=0.8, after=8.4, ac_reset=0.78, ac_written=8.37, written=24, committed=None, readback=24, end=1020e-9, swap=False):
    """Tables of a trim_write run: code 7, then the committed code, and the reads on SDO."""
    committed = written if committed is None else committed
    time = np.arange(0, end, 25e-12)
    error = np.where(time < COMMIT, before, after)
    v_p, v_n = tone_pair(time, error)
    if swap:
        v_p, v_n = v_n, v_p

    rstn = levels(time, [(0, 1), (5e-9, 1), (6e-9, 0), (15e-9, 0), (16e-9, 1), (end, 1)])
    csn = levels(time, [(0, 1), (40e-9, 1), (41e-9, 0), (320e-9, 0), (321e-9, 1), (340e-9, 1), (341e-9, 0), (1000e-9, 0), (1001e-9, 1), (end, 1)])
    sclk = np.zeros_like(time)
    for edge in READ_RISING:
        sclk = np.maximum(sclk, levels(time, [(0, 0), (edge - 0.5e-9, 0), (edge + 0.5e-9, 1), (edge + 19.5e-9, 1), (edge + 20.5e-9, 0), (end, 0)]))
    sdo = np.zeros_like(time)
    for index, edge in enumerate(READ_RISING[8:]):
        if bit(readback, 7 - index):
            sdo = np.maximum(sdo, levels(time, [(0, 0), (edge - 20e-9, 0), (edge - 19.5e-9, 1), (edge + 19.5e-9, 1), (edge + 20e-9, 0), (end, 0)]))
    pins = [levels(time, [(0, 0), (7e-9, 0), (7.5e-9, bit(7, index)), (COMMIT, bit(7, index)), (COMMIT + 0.5e-9, bit(committed, index)), (end, bit(committed, index))]) for index in range(5)]

    header = ["time", "v(xdut.gp)", "v(xdut.gn)", "v(rstn)", "v(csn)", "v(sclk)", "v(sdo)"] + [f"v(ccp{index})" for index in range(5)]
    write_table(folder / "trim_write_tran.txt", header, np.column_stack([time, v_p, v_n, rstn, csn, sclk, sdo] + pins))

    # AC and pin tables as the AC deck writes them
    for name, code, phase in (("reset", 7, ac_reset), ("written", written, ac_written)):
        gate_n = 0.9 * np.exp(0.4j)
        gate_p = -1.1 * np.exp(0.4j + 1j * np.radians(phase))
        write_table(folder / f"trim_write_ac_{name}.txt", ["frequency", "v(xdut.gp)", "v(xdut.gp)", "v(xdut.gn)", "v(xdut.gn)"], [[TONE, gate_p.real, gate_p.imag, gate_n.real, gate_n.imag]])
        write_table(folder / f"trim_write_pins_{name}.txt", ["xdut.gp"] + [f"v(ccp{index})" for index in range(5)], [[1.09] + [SUPPLY * bit(code, index) for index in range(5)]])


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines() if "=" in line)}


# Least-squares phase over whole cycles
def test_known_phase_error_is_recovered():
    time = np.sort(np.random.default_rng(3).uniform(0, 60e-9, 40000))
    v_p, v_n = tone_pair(time, 3.25, offset=0.1)
    phase = rf.phase_error_deg(timedomain.tone_phasor(time, v_p, TONE, 10e-9, 40), timedomain.tone_phasor(time, v_n, TONE, 10e-9, 40))
    assert phase == pytest.approx(3.25, abs=2e-3)


def test_swapped_gates_flip_the_sign():
    time = np.arange(0, 60e-9, 20e-12)
    v_p, v_n = tone_pair(time, -1.5)
    phasor_p = timedomain.tone_phasor(time, v_p, TONE, 10e-9, 40)
    phasor_n = timedomain.tone_phasor(time, v_n, TONE, 10e-9, 40)
    assert rf.phase_error_deg(phasor_p, phasor_n) == pytest.approx(-1.5, abs=2e-3)
    assert rf.phase_error_deg(phasor_n, phasor_p) == pytest.approx(1.5, abs=2e-3)


def test_trend_does_not_leak_into_the_tone():
    time = np.arange(0, 60e-9, 20e-12)
    tone = 0.032 * np.cos(2 * np.pi * TONE * time + 1.1)
    plain = timedomain.tone_phasor(time, tone, TONE, 10e-9, 40)
    drifting = timedomain.tone_phasor(time, tone + 0.4 + 5e5 * time, TONE, 10e-9, 40)
    assert abs(drifting - plain) < 1e-6
    assert abs(plain) == pytest.approx(0.032, rel=0.01)
    assert np.angle(plain) == pytest.approx(1.1, abs=1e-4)


@pytest.mark.parametrize("start, cycles", [(50e-9, 40), (10e-9, 40.5), (-1e-9, 4)])
def test_window_outside_the_record_or_partial_cycles_is_refused(start, cycles):
    time = np.arange(0, 60e-9, 20e-12)
    v_p, _ = tone_pair(time, 0.0)
    with pytest.raises(ValueError):
        timedomain.tone_phasor(time, v_p, TONE, start, cycles)


def test_sparse_window_is_refused():
    time = np.arange(0, 60e-9, 0.2e-9)
    with pytest.raises(ValueError):
        timedomain.tone_phasor(time, np.cos(2 * np.pi * TONE * time), TONE, 10e-9, 40)


# Figures of a whole run
def test_run_prints_the_write_figures(tmp_path, capsys):
    write_run(tmp_path)
    post.trim_write(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["code_before"] == 7
    assert printed["code_after"] == 24
    assert printed["readback_code"] == 24
    assert printed["commit_ns"] == pytest.approx(300.25, abs=0.1)
    assert printed["phase_before_deg"] == pytest.approx(0.8, abs=2e-3)
    assert printed["phase_after_deg"] == pytest.approx(8.4, abs=2e-3)
    assert printed["ac_reset_deg"] == pytest.approx(0.78, abs=1e-6)
    assert printed["ac_written_deg"] == pytest.approx(8.37, abs=1e-6)
    assert printed["write_error_deg"] == pytest.approx(0.03, abs=2e-3)
    assert printed["step_ratio"] == pytest.approx(7.6 / 7.59, abs=1e-3)


def test_swapped_gates_fail_both_rows(tmp_path, capsys):
    write_run(tmp_path, swap=True)
    post.trim_write(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["write_error_deg"] > 0.5
    assert printed["step_ratio"] < 0.5


def test_write_that_does_nothing_fails_the_step(tmp_path, capsys):
    write_run(tmp_path, after=0.8)
    post.trim_write(tmp_path)
    printed = figures(capsys.readouterr().out)
    assert printed["step_ratio"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize(
    "change, message",
    [
        ({"committed": 7, "readback": 7}, "do not change"),
        ({"committed": 25, "readback": 25}, "the AC deck held"),
        ({"readback": 25}, "reads back"),
        ({"end": 380e-9}, "not closed"),
        ({"ac_written": 1.0}, "moves the AC phase error by only"),
    ],
)
def test_broken_run_is_refused(tmp_path, change, message):
    write_run(tmp_path, **change)
    with pytest.raises(post.BenchError, match=message):
        post.trim_write(tmp_path)


def test_garbled_table_exits_non_zero(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    path = tmp_path / "trim_write_tran.txt"
    lines = path.read_text().splitlines()
    lines[5000] = lines[5000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "trim_write"]) == 1
    assert "trim_write_tran.txt:5001" in capsys.readouterr().err


def test_short_table_exits_non_zero(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    path = tmp_path / "trim_write_tran.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:12000]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "trim_write"]) == 1
    assert "error: trim_write" in capsys.readouterr().err


def test_missing_ac_table_exits_non_zero(tmp_path, monkeypatch):
    write_run(tmp_path)
    (tmp_path / "trim_write_ac_written.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "trim_write"]) == 1


# Register's own reports in the ngspice log
@pytest.mark.parametrize(
    "line",
    [
        "/work/build/rtl/trim_reg.vvp: Unable to open input file.",
        "Instance: areg   Message: Warning: mismatched XSPICE/co-simulator input counts: 4/0.",
        "This VVP simulation has already run and can not be reused",
    ],
)
def test_cosim_reports_fail_the_run(tmp_path, line):
    (tmp_path / "run.log").write_text(f"Circuit: trim\n{line}\nNo. of Data Rows : 17428\n")
    with pytest.raises(post.BenchError):
        trim_write.refuse_cosim_messages(tmp_path, "run.log")


def test_clean_log_passes(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: trim\nReducing trtol to 1 for xspice 'A' devices\nNo. of Data Rows : 17428\n")
    trim_write.refuse_cosim_messages(tmp_path, "run.log")
