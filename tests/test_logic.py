"""Logic benches of trim_reg"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"
RUNNER = ROOT / "benches" / "logic" / "run.py"

loader = importlib.util.spec_from_file_location("logic_run", RUNNER)
run = importlib.util.module_from_spec(loader)
loader.loader.exec_module(run)


def case_lines(name):
    return (CASES / name).read_text().splitlines(keepends=True)


def runner(*arguments, **environment):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    env.update(environment)
    return subprocess.run([sys.executable, str(RUNNER), *arguments], capture_output=True, text=True, cwd=ROOT, env=env)


# Summaries with known answers
def test_clean_summary_gives_zero_failures():
    assert run.parse("bench", case_lines("good.log")) == {"logic_failures": 0}


def test_failing_summary_gives_its_count():
    assert run.parse("bench", case_lines("failing.log")) == {"logic_failures": 3}


def test_reset_summary_gives_both_counts():
    figures = run.parse("reset", case_lines("reset_unknown.log"))
    assert figures == {"reset_unknown_outputs": 1, "reset_wrong_outputs": 0}


# Output that must not give a figure
@pytest.mark.parametrize("case", ["garbled.log", "missing.log", "unparsed.log", "undercounted.log", "no_checks.log"])
def test_bad_bench_output_is_refused(case):
    print(f"parsing {case}")
    with pytest.raises(run.RunError):
        run.parse("bench", case_lines(case))


def test_garbled_reset_summary_is_refused():
    with pytest.raises(run.RunError):
        run.parse("reset", case_lines("reset_garbled.log"))


def test_summary_of_the_other_bench_is_refused():
    with pytest.raises(run.RunError):
        run.parse("reset", case_lines("good.log"))


# Whole runs in Icarus Verilog
def test_register_passes_the_logic_bench():
    print("running the logic bench on rtl/trim_reg.sv")
    result = runner("bench")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "logic_failures = 0"


def test_register_passes_the_reset_test(tmp_path):
    print("running the reset test on rtl/trim_reg.sv")
    result = runner("reset", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-2:] == ["reset_unknown_outputs = 0", "reset_wrong_outputs = 0"]
    assert (tmp_path / "reset_tb.vvp").is_file()


@pytest.mark.parametrize("design", ["broken.sv", "silent.sv", "fatal.sv"])
def test_failed_compile_or_run_gives_no_figure(design):
    print(f"running the reset test on {design}")
    result = runner("reset", "--design", str(CASES / design))
    assert result.returncode != 0
    assert "reset_unknown_outputs" not in result.stdout


def test_missing_simulator_gives_no_figure(tmp_path):
    result = runner("bench", PATH=str(tmp_path))
    assert result.returncode != 0
    assert "iverilog is not on the PATH" in result.stderr
    assert "logic_failures" not in result.stdout


def test_synthesized_netlist_passes_the_logic_bench(tmp_path):
    print("synthesizing rtl/trim_reg.sv and running the logic bench on the netlist")
    result = runner("bench", "--gates", SIGNOFF_DIR=str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "logic_failures = 0"
    assert "sky130_fd_sc_hd__dfrtp_1" in (tmp_path / "trim_reg_gates.v").read_text()
