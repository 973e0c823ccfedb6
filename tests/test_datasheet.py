"""Results tables and Touchstone files of the datasheet"""

import csv
import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASE / "balun.toml"
NEW_ROWS = ["s11_margin", "package_s11", "package_phase_balance", "package_amplitude_balance",
            "supply_rejection", "cg_gm_min", "cg_gm_max"]

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "balun"
    shutil.copytree(CASE / "run", folder)
    return folder


def results(folder):
    text, substitutions = datasheet.table("a test run", [(CONFIG, folder)], CASE / "pending")
    return text, substitutions


def drop_figure(path, figure):
    """Remove the line that prints figure from a bench's log."""
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith(f"{figure} ")))


def line_of(text, row):
    found = [line for line in text.splitlines() if line.startswith(f"| `{row}`")]
    assert len(found) == 1, f"{row} is on {len(found)} lines"
    return found[0]


# Rows come from the configuration and the report
def test_new_project_rows_are_in_the_readme_table(run_folder):
    print("building the README table of the test configuration")
    text, substitutions = results(run_folder)
    report = json.loads((run_folder / "report.json").read_text())
    texts = {item["name"]: item["text"] for item in report["checks"]["spec"]["items"]}
    for row in NEW_ROWS:
        line = line_of(text, row)
        assert texts[row] in line
        assert f".. |row_{row}| replace::" in substitutions
    assert "at most -11 dB" in line_of(text, "s11_margin")
    assert "at least 25 dB" in line_of(text, "supply_rejection")
    assert line_of(text, "cg_gm_max").endswith("| met |")


def test_pending_stretch_and_out_of_reach_are_marked(run_folder):
    text, _ = results(run_folder)
    assert line_of(text, "package_s11").endswith("| missed, pending |")
    noise = line_of(text, "noise_figure")
    assert "missed, pending, out of reach (`doc/notes/noise-figure-1.md`" in noise
    assert "7.3 dB (at most 7)" in noise
    assert "(stretch)" in line_of(text, "noise_figure_stretch")


def test_new_project_rows_are_in_the_datasheet_table(run_folder):
    text = datasheet.datasheet_table("a test run", [(CONFIG, run_folder)])
    for row in NEW_ROWS:
        line_of(text, row)
    assert line_of(text, "package_s11").startswith("| `package_s11` | at most -10 dB | -12 | -12 | -9.5 | dB |")

    # A row of the routed register names its source
    assert line_of(text, "setup_slack_ns") == "| `setup_slack_ns` | at least 0 ns | 7.77 | 7.77 | 7.77 | ns | routed block |"

    # Two supplies at tt leave no single typical figure
    assert line_of(text, "supply_rejection").startswith("| `supply_rejection` | at least 25 dB | 25.8 |  | 27.5 |")


# What must fail
def test_a_row_missing_from_the_report_fails(run_folder):
    path = run_folder / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [item for item in report["checks"]["spec"]["items"] if item["name"] != "cg_gm_min"]
    path.write_text(json.dumps(report))
    with pytest.raises(SystemExit, match="cg_gm_min"):
        results(run_folder)


def test_a_reported_row_outside_the_configuration_fails(run_folder):
    path = run_folder / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"].append({"name": "decap_area", "status": "pass", "text": "1 um2"})
    path.write_text(json.dumps(report))
    with pytest.raises(SystemExit, match="decap_area"):
        results(run_folder)


def test_a_row_without_figures_fails(run_folder):
    path = run_folder / "spec" / "values.csv"
    with path.open() as handle:
        entries = [entry for entry in csv.DictReader(handle) if entry["row"] != "supply_rejection"]
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerows(entries)
    with pytest.raises(SystemExit, match="supply_rejection"):
        datasheet.datasheet_table("a test run", [(CONFIG, run_folder)])


def test_a_report_without_its_spec_check_fails(run_folder):
    path = run_folder / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    with pytest.raises(SystemExit, match="no spec check"):
        results(run_folder)


def add_corner_check(folder, status):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"].append({"name": "corners", "status": status, "text": "tt, ss_hot, ff_cold"})
    path.write_text(json.dumps(report))


def test_the_corner_check_of_an_analog_report_is_no_row(run_folder):
    add_corner_check(run_folder, "pass")
    text, substitutions = results(run_folder)
    assert not [line for line in text.splitlines() if line.startswith("| `corners`")]
    assert not [line for line in substitutions if "|row_corners|" in line]


def test_a_failed_corner_check_fails(run_folder):
    add_corner_check(run_folder, "fail")
    with pytest.raises(SystemExit, match="corner check"):
        results(run_folder)


def test_an_unread_status_is_printed_as_it_is(run_folder):
    path = run_folder / "report.json"
    report = json.loads(path.read_text())
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "cg_gm_max":
            item.update(status="error", text="2 of 2 runs gave no value")
    path.write_text(json.dumps(report))
    text, _ = results(run_folder)
    assert line_of(text, "cg_gm_max").endswith("| error |")


# Touchstone files of every corner
def write_sparam_tables(folder, corners):
    frequency = np.linspace(0.4e9, 2.4e9, 401)
    for corner in corners:
        table = folder / "spec" / "sparam" / corner / "sparam.txt"
        table.parent.mkdir(parents=True)
        lines = ["frequency v(RFIN) v(RFIN)"] + [f"{hertz:.9e} 0.5 0.0" for hertz in frequency]
        table.write_text("\n".join(lines) + "\n")


def test_one_touchstone_file_per_corner(run_folder, tmp_path):
    print("writing the Touchstone files of the test configuration")
    write_sparam_tables(run_folder, ["tt", "ss_hot"])
    written = datasheet.touchstone_files("a test run", CONFIG, run_folder, tmp_path / "touchstone")
    assert sorted(path.name for path in written) == ["balun_ss_hot.s1p", "balun_tt.s1p"]
    text = (tmp_path / "touchstone" / "balun_ss_hot.s1p").read_text()
    assert "! Run: a test run" in text
    assert "VDD 1.62 V, 85 C" in text
    assert text.splitlines()[-1].split() == ["2400000000", "0.000000000e+00", "0.000000000e+00"]


def test_a_corner_without_its_sparam_table_fails(run_folder, tmp_path):
    write_sparam_tables(run_folder, ["tt"])
    with pytest.raises(SystemExit, match="ss_hot"):
        datasheet.touchstone_files("a test run", CONFIG, run_folder, tmp_path / "touchstone")
    assert not (tmp_path / "touchstone").exists()


# Package figures at every corner
def test_package_figures_of_each_corner(run_folder):
    print("writing the package figures of the test configuration")
    text = datasheet.package_figures("a test run", CONFIG, run_folder)
    lines = text.splitlines()
    assert lines[0].startswith("From `signoff run tests/cases/datasheet/balun.toml`, a test run.")
    assert "| Figure | Unit | tt | ss_hot |" in lines
    assert "| Die VSS bounce per volt of board ripple | V/V | 0.081 at 2.4 GHz | 0.128 at 1.95 GHz |" in lines
    assert "| Rejection of board ripple | dB | 21.4 at 2.4 GHz | 18.6 at 0.4 GHz |" in lines


@pytest.mark.parametrize("figure", ["vss_bounce", "vss_bounce_worst_ghz", "board_rejection_db", "board_rejection_worst_ghz"])
def test_a_missing_package_figure_fails(run_folder, figure):
    drop_figure(run_folder / "spec" / "package" / "ss_hot" / "post.log", figure)
    with pytest.raises(SystemExit, match=figure):
        datasheet.package_figures("a test run", CONFIG, run_folder)


def test_a_corner_without_its_package_log_fails(run_folder):
    shutil.rmtree(run_folder / "spec" / "package" / "tt")
    with pytest.raises(SystemExit, match="tt"):
        datasheet.package_figures("a test run", CONFIG, run_folder)


def test_a_package_figure_that_is_no_number_fails(run_folder):
    path = run_folder / "spec" / "package" / "tt" / "post.log"
    path.write_text(path.read_text().replace("board_rejection_db = 21.37", "board_rejection_db = nan"))
    with pytest.raises(SystemExit, match="board_rejection_db"):
        datasheet.package_figures("a test run", CONFIG, run_folder)


def test_package_substitutions_give_the_range_over_the_corners(run_folder):
    print("writing the package substitutions of the test configuration")
    lines = datasheet.package_substitutions(CONFIG, run_folder).splitlines()
    assert lines == [
        ".. |package_vss_bounce| replace:: 0.081 V/V at tt to 0.128 V/V at ss_hot over 2 corners "
        "(``signoff run tests/cases/datasheet/balun.toml``, package bench)",
        ".. |package_board_rejection_db| replace:: 18.6 dB at ss_hot to 21.4 dB at tt over 2 corners "
        "(``signoff run tests/cases/datasheet/balun.toml``, package bench)",
    ]


def test_package_substitutions_refuse_a_missing_corner(run_folder):
    shutil.rmtree(run_folder / "spec" / "package" / "ss_hot")
    with pytest.raises(SystemExit, match="ss_hot"):
        datasheet.package_substitutions(CONFIG, run_folder)


# Trim table and its mismatch spread
def test_trim_section_of_each_corner_and_the_samples(run_folder):
    print("writing the trim section of the test configuration")
    lines = datasheet.trim_section("a test run", CONFIG, run_folder).splitlines()
    assert lines[0].startswith("From the `trim` bench of `signoff run tests/cases/datasheet/balun.toml`, a test run.")
    assert "| Figure | Unit | tt | ss_hot |" in lines
    assert "| Code kept by the search |  | 11 | 7 |" in lines
    assert "| Code predicted by the model |  | 11 | 8 |" in lines
    assert "| Phase error in the package at 27 C, kept code | deg | 0.31 | 0.44 |" in lines
    assert "| Phase error in the package at the corner's temperature, kept code | deg | 0.52 | 0.95 |" in lines
    assert lines[-1] == ("Over 2 fixed-seed mismatch samples at tt, each trimmed on its own, the kept code runs from 9 to 12, "
                         "the phase error in the package at 27 C from 0.85 to 1.60 deg at the reset code and from 0.25 to "
                         "0.62 deg at the kept code, and the model's code differs from the kept one in 1 of them.")


@pytest.mark.parametrize("figure", ["code", "phase_error_deg", "spare_codes"])
def test_a_missing_trim_figure_fails(run_folder, figure):
    drop_figure(run_folder / "spec" / "trim" / "ss_hot" / "command.log", figure)
    with pytest.raises(SystemExit, match=figure):
        datasheet.trim_section("a test run", CONFIG, run_folder)


def test_a_trim_sample_with_a_garbled_figure_fails(run_folder):
    path = run_folder / "spec" / "trim" / "tt_sample_2" / "command.log"
    path.write_text(path.read_text().replace("phase_error_test_deg = 0.62", "phase_error_test_deg = nan"))
    with pytest.raises(SystemExit, match="phase_error_test_deg"):
        datasheet.trim_section("a test run", CONFIG, run_folder)


def test_trim_without_samples_fails(run_folder):
    for name in ("tt_sample_1", "tt_sample_2"):
        shutil.rmtree(run_folder / "spec" / "trim" / name)
    with pytest.raises(SystemExit, match="no mismatch samples"):
        datasheet.trim_section("a test run", CONFIG, run_folder)


def test_trim_plot_refuses_a_missing_band_table(run_folder):
    (run_folder / "spec" / "trim" / "ss_hot" / "trim_band.txt").unlink()
    with pytest.raises(SystemExit, match="trim_band"):
        datasheet.plot_trim(run_folder, ["tt", "ss_hot"])


# Trim register figures
def test_register_section_of_the_logic_flow_and_corners(run_folder):
    print("writing the register section of the test configuration")
    lines = datasheet.register_section("a test run", CONFIG, run_folder).splitlines()
    assert lines[0].startswith("From the `logic`, `reset`, `flow` and whole-circuit benches of "
                               "`signoff run tests/cases/datasheet/balun.toml`, a test run.")
    assert "| Output bits at a wrong level in and after reset |  | 1 |" in lines
    assert "| Setup slack, ss, 1.60 V, -40 C | ns | 7.77 |" in lines
    assert "| Hold slack, ff, 1.95 V, -40 C | ns | 0.18 |" in lines
    assert "| Antenna violations |  | 2 |" in lines
    assert "| Die area | um2 | 2,752 |" in lines
    assert "| Figure | Unit | tt | ss_hot |" in lines
    assert "| Register's supply current with PD asserted | uA | 0.002 | 0.009 |" in lines
    assert "| Supply current of the IP with PD asserted | uA | 0.019 | 2.500 |" in lines
    assert "| Code on the bank's pins after the write |  | 24 | 24 |" in lines
    assert "| Phase error at 2 GHz after the write, transient | deg | 8.38 | 11.32 |" in lines
    assert "| Transient after the write against AC | deg | 0.010 | 0.008 |" in lines


@pytest.mark.parametrize("bench, log, figure", [
    ("flow", "tt/command.log", "hold_slack_ns"),
    ("logic", "tt/command.log", "logic_failures"),
    ("power", "ss_hot/post.log", "pd_register_ua"),
    ("trim_write", "ss_hot/command.log", "write_error_deg"),
])
def test_a_missing_register_figure_fails(run_folder, bench, log, figure):
    drop_figure(run_folder / "spec" / bench / log, figure)
    with pytest.raises(SystemExit, match=figure):
        datasheet.register_section("a test run", CONFIG, run_folder)


def test_a_register_area_without_the_flow_log_fails(run_folder):
    shutil.rmtree(run_folder / "spec" / "flow")
    with pytest.raises(SystemExit, match="command.log is missing"):
        datasheet.register_area(run_folder)


def test_the_register_area_is_the_flow_die(run_folder):
    assert datasheet.register_area(run_folder) == {"trim_reg": (1, 2751.53, "`die_area_um2` of the `flow` bench")}


def test_a_row_without_bounds_says_so():
    assert datasheet.limit({"figure": "noise.nf_dsb_estimate_db", "stretch": True, "unit": "dB"}) == "no limit"
    assert datasheet.limit({"max": 7, "unit": "dB", "stretch": True}) == "at most 7 dB (stretch)"
