"""Noise figure over temperature"""

import importlib.util
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("noise_temperature", ROOT / "scripts" / "noise_temperature.py")
noise_temperature = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_temperature)


def write_runs(out, corner, figures):
    """post.log of every temperature, as signoff sim leaves them."""
    for temp, text in figures.items():
        folder = out / "spec" / "noise" / f"{corner}_temp_{float(temp)}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)


def good_logs():
    return {temp: f"nf_db = {6 + temp / 100:.6g}\nsource_temp_k = 290\n" for temp in noise_temperature.TEMPERATURES}


# Configuration
def test_sets_are_tt_and_ss_on_both_supplies_with_the_signoff_ss_rc():
    print("checking the process and supply sets of the sweep configuration")
    sets = noise_temperature.process_sets(ROOT / noise_temperature.CONFIG)
    assert sorted((corner["process"], corner["vdd"]) for corner in sets) == [("ss", 1.62), ("ss", 1.8), ("tt", 1.62), ("tt", 1.8)]
    locked = tomllib.loads((ROOT / noise_temperature.LIMITS).read_text())["corner"]
    signoff_ss = {(corner.get("res"), corner.get("cap")) for corner in locked if corner["process"] == "ss"}
    for corner in sets:
        if corner["process"] == "ss":
            assert {(corner.get("res"), corner.get("cap"))} == signoff_ss


def test_temperatures_cover_the_range():
    temperatures = noise_temperature.TEMPERATURES
    assert min(temperatures) == -40 and max(temperatures) == 85
    assert {0, 27, 60} <= set(temperatures)


def test_limit_comes_from_the_locked_row(tmp_path):
    locked = tomllib.loads((ROOT / noise_temperature.LIMITS).read_text())
    row = next(row for row in locked["spec"] if row["name"] == "noise_figure")
    assert noise_temperature.noise_limit(ROOT / noise_temperature.LIMITS) == row["max"]
    empty = tmp_path / "limits.toml"
    empty.write_text('kind = "models"\n')
    with pytest.raises(noise_temperature.RunError):
        noise_temperature.noise_limit(empty)


def test_command_sweeps_every_temperature_on_two_cores():
    args = noise_temperature.command("tt_1v8", Path("out"))
    assert args[:4] == ["signoff", "sim", noise_temperature.CONFIG, "noise"]
    assert args[args.index("-j") + 1] == "2"
    assert args[args.index("--at") + 1] == "temp=-40,0,27,60,85"


# Reading the runs
def test_figures_of_every_temperature(tmp_path):
    write_runs(tmp_path, "tt_1v8", good_logs())
    figures = noise_temperature.corner_figures(tmp_path, "tt_1v8")
    assert figures[-40] == (pytest.approx(5.6), 290.0)
    assert figures[85] == (pytest.approx(6.85), 290.0)


def test_a_missing_temperature_fails(tmp_path):
    logs = good_logs()
    del logs[60]
    write_runs(tmp_path, "tt_1v8", logs)
    with pytest.raises(noise_temperature.RunError, match="temp_60.0"):
        noise_temperature.corner_figures(tmp_path, "tt_1v8")


@pytest.mark.parametrize("text", ["source_temp_k = 290\n", "nf_db = abc\nsource_temp_k = 290\n",
                                  "nf_db = nan\nsource_temp_k = 290\n", "nf_db = 6\nnf_db = 7\nsource_temp_k = 290\n", ""])
def test_a_garbled_log_fails(tmp_path, text):
    logs = good_logs()
    logs[27] = text
    write_runs(tmp_path, "ss_1v62", logs)
    with pytest.raises(noise_temperature.RunError):
        noise_temperature.corner_figures(tmp_path, "ss_1v62")


# Failed runs
def test_a_failed_run_is_recorded_and_fails(tmp_path, monkeypatch, capsys):
    print("running the script with a signoff sim that fails")
    monkeypatch.setattr(noise_temperature, "RECORD", tmp_path / "runs" / "noise_temperature.txt")
    monkeypatch.setattr(noise_temperature, "PLOT", tmp_path / "plots" / "noise_temperature.png")
    monkeypatch.setattr(noise_temperature, "OUT", tmp_path / "out")
    real_run = subprocess.run

    def fake_run(args, **options):
        if args[0] == "signoff":
            return subprocess.CompletedProcess(args, 1, stdout="noise tt_1v8: error\n", stderr="ngspice aborted\n")
        return real_run(args, **options)

    monkeypatch.setattr(noise_temperature.subprocess, "run", fake_run)
    assert noise_temperature.main() == 1
    record = (tmp_path / "runs" / "noise_temperature.txt").read_text()
    assert record.count("exit 1") == 4
    assert "ngspice aborted" in record
    assert "# 4 of 4 runs failed" in record
    assert "# failed: tt_1v8: signoff sim exited 1" in record
    assert not (tmp_path / "plots" / "noise_temperature.png").exists()


def test_runs_without_figures_fail_after_a_clean_exit(tmp_path, monkeypatch):
    monkeypatch.setattr(noise_temperature, "RECORD", tmp_path / "runs" / "noise_temperature.txt")
    monkeypatch.setattr(noise_temperature, "PLOT", tmp_path / "plots" / "noise_temperature.png")
    monkeypatch.setattr(noise_temperature, "OUT", tmp_path / "out")
    real_run = subprocess.run

    def fake_run(args, **options):
        if args[0] == "signoff":
            return subprocess.CompletedProcess(args, 0, stdout="", stderr="")
        return real_run(args, **options)

    monkeypatch.setattr(noise_temperature.subprocess, "run", fake_run)
    assert noise_temperature.main() == 1
    assert "post.log is missing" in (tmp_path / "runs" / "noise_temperature.txt").read_text()


def test_table_marks_figures_above_the_limit(tmp_path):
    sets = noise_temperature.process_sets(ROOT / noise_temperature.CONFIG)
    write_runs(tmp_path, "tt_1v8", good_logs())
    results = {"tt_1v8": noise_temperature.corner_figures(tmp_path, "tt_1v8")}
    lines = noise_temperature.table(sets, results, 6.5)
    assert len(lines) == 1 + len(sets)
    assert lines[1].endswith("6.85 dB at 85 C, above 6.5 dB")
    assert all(line.endswith("failed") for line in lines[2:])
