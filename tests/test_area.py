"""Leaf areas from the netlists and the datasheet's area table"""

import importlib.util
import json
import shutil
from pathlib import Path

import pytest

from measure import area

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "area"
NETLISTS = CASE / "netlist"
TOP = CASE / "top.spice"

spec = importlib.util.spec_from_file_location("area_cases", CASE / "write_cases.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def areas(name):
    return {device.name: device.area for device in area.read_leaf(NETLISTS / f"{name}.spice", name).devices}


# Each device kind against hand arithmetic
def test_mos_counts_channel_and_diffusions():
    print("reading the MOS of bias_leaf")
    found = areas("bias_leaf")

    # Two fingers of 5 um: channel 10 x 0.5, three diffusions of 5 x 0.29
    assert found["XM1"] == pytest.approx(5.0 + 4.35, abs=1e-9)

    # One finger of 4 um, two diffusions of 4 x 0.29, and m=2
    assert found["XM2"] == pytest.approx(2 * (4.0 + 2.32), abs=1e-9)

    # Ten fingers of 10 um at L 0.15: eleven diffusions of 10 x 0.29
    assert areas("amp_leaf")["XM1"] == pytest.approx(15.0 + 31.9, abs=1e-9)


def test_resistor_counts_its_body():
    found = areas("bias_leaf")
    assert found["XR1"] == pytest.approx(1.41 * 20, abs=1e-9)
    assert found["XR2"] == pytest.approx(0.35 * 99.5, abs=1e-9)


def test_mim_counts_its_plate_and_multiplier():
    assert areas("bias_leaf")["XC1"] == pytest.approx(400.0, abs=1e-9)
    assert areas("input_leaf")["XC1"] == pytest.approx(2 * 30 * 20, abs=1e-9)


def test_diode_counts_its_junction_area():
    found = areas("input_leaf")
    assert found["XD2"] == pytest.approx(50.0, abs=1e-9)
    assert found["XD1"] == pytest.approx(12.5, abs=1e-9)


def test_named_estimates_have_no_area():
    found = areas("bias_leaf")
    assert found["Cwire_vb"] == 0.0
    assert found["Rgate"] == 0.0


# Gate area, W x L with its copies and without the diffusions, for naming a leaf's largest devices
def test_gate_area_of_named_mos():
    bias = area.read_leaf(NETLISTS / "bias_leaf.spice", "bias_leaf")
    assert area.gates(bias, ["XM1"]) == pytest.approx(10 * 0.5, abs=1e-9)
    assert area.gates(bias, ["XM2"]) == pytest.approx(2 * 4 * 1.0, abs=1e-9)
    assert area.gates(bias, ["XM2", "XM1"]) == pytest.approx(13.0, abs=1e-9)


@pytest.mark.parametrize("names", [["XM9"], ["XR1"], ["XM1", "XC1"]])
def test_gate_area_of_no_mos_fails(names):
    bias = area.read_leaf(NETLISTS / "bias_leaf.spice", "bias_leaf")
    with pytest.raises(area.AreaError):
        area.gates(bias, names)


# The leaf takes the larger of its MIM and its other devices
def test_leaf_estimate_takes_the_larger_part():
    bias = area.read_leaf(NETLISTS / "bias_leaf.spice", "bias_leaf")
    assert bias.mim == pytest.approx(400.0)
    assert bias.other == pytest.approx(9.35 + 12.64 + 28.2 + 34.825)
    assert bias.estimate == pytest.approx(400.0)

    # Here the devices outweigh the MIM
    amp = area.read_leaf(NETLISTS / "amp_leaf.spice", "amp_leaf")
    assert amp.mim == pytest.approx(20.0)
    assert amp.estimate == pytest.approx(46.9)

    # Here the diodes are under the MIM
    assert area.read_leaf(NETLISTS / "input_leaf.spice", "input_leaf").estimate == pytest.approx(1200.0)


def test_instances_of_the_top_level():
    assert area.instances(TOP) == {"bias_leaf": 1, "input_leaf": 1, "amp_leaf": 2, "cap_leaf": 1}


def test_table_with_a_drawn_leaf():
    print("building the area table of the test top level")
    text, total = area.table(NETLISTS, TOP, {"cap_leaf": (500.0, "`cap_leaf.area_um2`")})
    assert total == pytest.approx(400.0 + 1200.0 + 2 * 46.9 + 500.0)
    lines = text.splitlines()
    assert "| `amp_leaf` | 2 | 20 | 47 | 47 | estimate |" in lines
    assert "| `cap_leaf` | 1 | 100 | 0 | 500 | drawn, `cap_leaf.area_um2` |" in lines
    assert lines[-1] == "| IP total | | | | 2,194 | sum over the instances |"


def test_table_without_drawn_leaves_estimates_every_leaf():
    text, total = area.table(NETLISTS, TOP, {})
    assert total == pytest.approx(400.0 + 1200.0 + 2 * 46.9 + 100.0)
    assert "| `cap_leaf` | 1 | 100 | 0 | 100 | estimate |" in text.splitlines()


def test_table_adds_a_placed_block_to_the_total():
    text, total = area.table(NETLISTS, TOP, {}, {"logic_block": (1, 250.0, "`flow.die_area_um2`")})
    assert total == pytest.approx(400.0 + 1200.0 + 2 * 46.9 + 100.0 + 250.0)
    lines = text.splitlines()
    assert lines[-2] == "| `logic_block` | 1 | | | 250 | placed and routed, `flow.die_area_um2` |"


@pytest.mark.parametrize("placed", [(1, 0.0), (1, float("nan")), (0, 250.0)])
def test_a_placed_block_without_area_fails(placed):
    count, value = placed
    with pytest.raises(area.AreaError, match="logic_block"):
        area.table(NETLISTS, TOP, {}, {"logic_block": (count, value, "`flow.die_area_um2`")})


def test_instances_of_a_top_level_of_two_levels():
    assert area.instances(CASE / "levels" / "outer_top.spice") == {
        "bias_leaf": 1, "input_leaf": 1, "amp_leaf": 2, "cap_leaf": 2, "logic_block": 1}


def test_table_of_two_levels_with_a_placed_block():
    text, total = area.table(NETLISTS, CASE / "levels" / "outer_top.spice", {},
                             {"logic_block": (1, 250.0, "`flow.die_area_um2`")})
    assert total == pytest.approx(400.0 + 1200.0 + 2 * 46.9 + 2 * 100.0 + 250.0)
    assert "| `cap_leaf` | 2 | 100 | 0 | 100 | estimate |" in text.splitlines()


# What must fail
def test_committed_garbled_netlists_match_their_generator(tmp_path):
    cases.write(tmp_path)
    for path in sorted(tmp_path.iterdir()):
        assert path.read_text() == (CASE / "garbled" / path.name).read_text(), path.name
    assert sorted(path.name for path in (CASE / "garbled").iterdir()) == sorted(path.name for path in tmp_path.iterdir())


@pytest.mark.parametrize("slip", sorted(cases.SLIPS))
def test_a_garbled_line_fails(slip):
    with pytest.raises(area.AreaError):
        area.read_leaf(CASE / "garbled" / f"{slip}.spice", "bias_leaf")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no netlist"):
        area.read_leaf(tmp_path / "bias_leaf.spice", "bias_leaf")

    # A leaf of the top level without its netlist
    for path in NETLISTS.iterdir():
        if path.name != "amp_leaf.spice":
            shutil.copy(path, tmp_path / path.name)
    with pytest.raises(area.AreaError, match="amp_leaf"):
        area.table(tmp_path, TOP, {})


def test_a_missing_top_level_fails(tmp_path):
    with pytest.raises(area.AreaError, match="no top level"):
        area.instances(tmp_path / "top.spice")


def test_a_drawn_area_of_no_leaf_fails():
    with pytest.raises(area.AreaError, match="ghost_leaf"):
        area.table(NETLISTS, TOP, {"ghost_leaf": (10.0, "`ghost_leaf.area_um2`")})


# The datasheet's section
@pytest.fixture
def run_folder(tmp_path):
    folder = tmp_path / "drawn"
    shutil.copytree(CASE / "run", folder)
    return folder


TEST_GROUPS = [("bias_leaf", ("XM1", "XM2"), "the test mirror")]


def test_datasheet_section_takes_the_drawn_area_from_the_report(run_folder):
    text = datasheet.area_section("a test run", [(CASE / "drawn.toml", run_folder)], NETLISTS, TOP, TEST_GROUPS)
    assert area.RULE in text
    assert "Of `bias_leaf`'s other devices, the test mirror (XM1, XM2) holds 13 um2 of gate" in text
    assert "`cap_leaf.area_um2` of `signoff run tests/cases/area/drawn.toml`, a test run." in text
    assert "| `cap_leaf` | 1 | 100 | 0 | 500 | drawn, `cap_leaf.area_um2` |" in text.splitlines()


def test_datasheet_section_with_a_group_of_no_mos_fails(run_folder):
    groups = [("bias_leaf", ("XM1", "XM7"), "a mirror that the leaf lacks")]
    with pytest.raises(SystemExit, match="XM7"):
        datasheet.area_section("a test run", [(CASE / "drawn.toml", run_folder)], NETLISTS, TOP, groups)


def test_datasheet_section_without_the_drawn_area_fails(run_folder):
    path = run_folder / "report.json"
    report = json.loads(path.read_text())
    del report["figures"]["cap_leaf.area_um2"]
    path.write_text(json.dumps(report))
    with pytest.raises(SystemExit, match="cap_leaf"):
        datasheet.area_section("a test run", [(CASE / "drawn.toml", run_folder)], NETLISTS, TOP, TEST_GROUPS)


def test_datasheet_section_with_a_garbled_netlist_fails(run_folder, tmp_path):
    netlists = tmp_path / "netlist"
    shutil.copytree(NETLISTS, netlists)
    shutil.copy(CASE / "garbled" / "inductor.spice", netlists / "bias_leaf.spice")
    with pytest.raises(SystemExit, match="L1"):
        datasheet.area_section("a test run", [(CASE / "drawn.toml", run_folder)], netlists, TOP, TEST_GROUPS)
