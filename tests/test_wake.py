"""Wake-up from power-down"""

import numpy as np
import pytest

from measure import post

RELEASE = 2.0005e-6
STEP = 10e-9

# Operating point with PD low, as the deck writes it
OPERATING_POINT = {
    "v(vdd_core)": 1.8,
    "v(xcore.cg_drain)": 1.2,
    "v(outs)": 0.43,
    "v(vbcs)": 1.18,
    "v(vbcg)": 1.55,
    "v(vbb)": 1.40,
    "v(vbf)": 1.34,
    "v(vbm)": 1.14,
    "v(vbn)": 0.98,
    "v(vbt)": 0.76,
    "v(vlo)": 1.30,
    "v(xbias.vbp)": 1.37,
    "v(xbias.vbq)": 1.41,
    "v(xbias.ncg)": 1.55,
    "i(vbias)": 1.4e-3,
    "i(vcore)": 4.9e-3,
    "i(vfollowp)": 2.5e-3,
    "i(vfollown)": 2.5e-3,
    "i(vmixp)": -0.74e-3,
    "i(vmixn)": -0.74e-3,
}
SIGNALS = [name for name in OPERATING_POINT if name not in ("v(vdd_core)", "v(xcore.cg_drain)", "v(outs)")]
TO_VDD = ("v(xbias.vbp)", "v(xbias.vbq)")


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def release_record(taus, reverse=False, changes=None):
    """PD asserted, released at RELEASE with a 1 ns edge; each signal settles as exp(-t / tau)."""
    time = np.union1d(np.arange(0, 31e-6, STEP), [2e-6, 2.001e-6])
    after = np.maximum(time - RELEASE, 0)
    columns = {"time": time, "v(pdsrc)": np.interp(time, [0, 2e-6, 2.001e-6, 31e-6], [1.8, 1.8, 0, 0])}
    names = SIGNALS[::-1] if reverse else SIGNALS
    for name in names:
        final = OPERATING_POINT[name]
        off = 1.8 if name in TO_VDD else 0.0
        columns[name] = final + (off - final) * np.exp(-after / taus.get(name, 0.1e-6))
    columns.update(changes or {})
    return columns


def write_bench(folder, taus, reverse=False, operating_point=None, changes=None):
    point = dict(OPERATING_POINT, **(operating_point or {}))
    write_table(folder / "wake_op.txt", {"pdsrc": 0.0, **point})
    write_table(folder / "wake.txt", release_record(taus, reverse, changes))


def run(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", "wake"])
    output = capsys.readouterr().out
    figures = {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}
    return status, figures, output


# Known answer
def test_one_slow_line_sets_the_figure(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, {"v(vbcs)": 1e-6})
    status, figures, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_us"] == pytest.approx(np.log(100), abs=0.02)
    assert "slowest v(vbcs)" in output


def test_time_is_counted_from_the_release(tmp_path, monkeypatch, capsys):
    # Held in power-down before the release, every line is far outside its band
    write_bench(tmp_path, {"i(vcore)": 0.5e-6})
    status, figures, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_us"] == pytest.approx(0.5 * np.log(100), abs=0.02)


def test_release_is_the_middle_of_the_falling_edge():
    record = release_record({})
    assert post.release_time(record["time"], record["v(pdsrc)"]) == pytest.approx(RELEASE, abs=1e-12)


def test_tail_is_the_sum_of_both_pins(tmp_path, monkeypatch, capsys):
    # Opposite steps on MIXP and MIXN cancel in the tail, so the tail settles with its fast part
    time = release_record({})["time"]
    wobble = 0.3e-3 * np.exp(-np.maximum(time - RELEASE, 0) / 2e-6) * (time > RELEASE)
    record = release_record({})
    changes = {"i(vmixp)": record["i(vmixp)"] + wobble, "i(vmixn)": record["i(vmixn)"] - wobble}
    write_bench(tmp_path, {"v(vbb)": 0.3e-6}, changes=changes)
    status, figures, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_us"] == pytest.approx(0.3 * np.log(100), abs=0.02)


# Worst of unequal settle times
@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("slow, fast", [("v(vbcs)", "tail"), ("tail", "v(vbcs)"), ("i(vbias)", "v(xbias.ncg)"), ("v(xbias.ncg)", "i(vbias)")])
def test_the_slowest_signal_is_picked_in_either_order(tmp_path, monkeypatch, capsys, reverse, slow, fast):
    names = {"tail": ("i(vmixp)", "i(vmixn)")}
    taus = {}
    for signal, tau in ((slow, 1.5e-6), (fast, 0.7e-6)):
        for name in names.get(signal, (signal,)):
            taus[name] = tau
    write_bench(tmp_path, taus, reverse)
    status, figures, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_us"] == pytest.approx(1.5 * np.log(100), abs=0.02)
    assert f"slowest {slow} " in output


# A signal that leaves its band again
def test_a_late_excursion_counts_to_its_end(tmp_path, monkeypatch, capsys):
    record = release_record({})
    time = record["time"]
    bump = np.where((time > RELEASE + 6e-6) & (time < RELEASE + 7e-6), 0.02 * OPERATING_POINT["v(vbt)"], 0.0)
    write_bench(tmp_path, {}, changes={"v(vbt)": record["v(vbt)"] + bump})
    status, figures, output = run(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["wake_us"] == pytest.approx(7.0, abs=0.02)
    assert "slowest v(vbt)" in output


def test_a_signal_outside_its_band_at_the_end_fails(tmp_path, monkeypatch, capsys):
    record = release_record({})
    write_bench(tmp_path, {}, changes={"i(vbias)": record["i(vbias)"] * 1.05})
    status, _, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1


# Dead or runaway bias
@pytest.mark.parametrize("point", [{"i(vbias)": 0.14e-3}, {"i(vcore)": 49e-3}, {"i(vmixp)": -1e-9, "i(vmixn)": -1e-9}])
def test_a_bias_out_of_range_fails(tmp_path, monkeypatch, capsys, point):
    write_bench(tmp_path, {}, operating_point=point)
    status, figures, _ = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "wake_us" not in figures


# The release edge
def test_pd_never_released_fails(tmp_path, monkeypatch, capsys):
    record = release_record({})
    write_bench(tmp_path, {}, changes={"v(pdsrc)": np.full(record["time"].shape, 1.8)})
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_pd_asserted_instead_of_released_fails(tmp_path, monkeypatch, capsys):
    record = release_record({})
    write_bench(tmp_path, {}, changes={"v(pdsrc)": 1.8 - record["v(pdsrc)"]})
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_pd_released_twice_fails(tmp_path, monkeypatch, capsys):
    record = release_record({})
    time = record["time"]
    pulse = np.where((time > 10e-6) & (time < 11e-6), 1.8, 0.0)
    write_bench(tmp_path, {}, changes={"v(pdsrc)": record["v(pdsrc)"] + pulse})
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


# Missing and garbled tables
@pytest.mark.parametrize("table", ["wake.txt", "wake_op.txt"])
def test_a_missing_table_fails(tmp_path, monkeypatch, capsys, table):
    write_bench(tmp_path, {})
    (tmp_path / table).unlink()
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_a_missing_column_fails(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, {})
    path = tmp_path / "wake.txt"
    path.write_text(path.read_text().replace("v(vbcs)", "v(vbcx)", 1))
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


@pytest.mark.parametrize("garble", ["nan(ind)", "1.2.3", ""])
def test_a_garbled_table_fails(tmp_path, monkeypatch, capsys, garble):
    write_bench(tmp_path, {})
    path = tmp_path / "wake.txt"
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[3] = garble
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path, monkeypatch, capsys)[0] == 1


def test_rows_out_of_time_order_fail(tmp_path, monkeypatch, capsys):
    write_bench(tmp_path, {})
    path = tmp_path / "wake.txt"
    lines = path.read_text().splitlines()
    lines[400], lines[401] = lines[401], lines[400]
    path.write_text("\n".join(lines) + "\n")
    assert run(tmp_path, monkeypatch, capsys)[0] == 1
