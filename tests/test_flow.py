"""Report parsing of the trim_reg flow script"""

from pathlib import Path

import pytest

from flow import run

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def read(name):
    return (CASES / name).read_text()


def test_checks_known_answer():
    figures, ports, warnings = run.parse_checks(read("checks.rpt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(7.9671)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1795)
    assert figures["cell_area_um2"] == pytest.approx(1659.09)
    assert figures["die_area_um2"] == pytest.approx(2751.53)
    assert ports["CSN"] == (56, 0)
    assert ports["SCLK"] is None
    assert warnings == []
    assert run.constraint_problems(figures, ports, warnings) == []


def test_untimed_paths_are_problems():
    figures, ports, warnings = run.parse_checks(read("checks_untimed.rpt"))
    assert figures["armed_setup_slack_slow_ns"] is None
    assert len(warnings) == 4
    problems = "\n".join(run.constraint_problems(figures, ports, warnings))
    assert "no timed path leaves the armed flop" in problems
    assert "port SDO has no timed path" in problems
    assert "port SDO has 2 unconstrained paths" in problems
    assert "unclocked register" in problems


def test_garbled_number_fails():
    with pytest.raises(run.FlowError, match="not a number"):
        run.parse_checks(read("checks_garbled.rpt"))


def test_unknown_line_fails():
    with pytest.raises(run.FlowError, match="line 2 not understood"):
        run.parse_checks("setup_slack_slow_ns = 1.0\nslack is fine\n")


def test_missing_figure_fails():
    text = read("checks.rpt").replace("hold_slack_fast_ns = 0.1795\n", "")
    with pytest.raises(run.FlowError, match="lacks hold_slack_fast_ns"):
        run.parse_checks(text)


def test_route_counts():
    assert run.count_drc_report(read("route_drc.rpt")) == 2
    assert run.count_drc_report("") == 0
    assert run.route_drc_from_log(read("route.log")) == 2
    assert run.antenna_from_log(read("route.log")) == 1


def test_garbled_drc_report_fails():
    text = read("route_drc.rpt") + "violations: many\n"
    with pytest.raises(run.FlowError, match="line 7 not understood"):
        run.count_drc_report(text)


def test_log_without_counts_fails():
    with pytest.raises(run.FlowError, match="no antenna count"):
        run.antenna_from_log("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(run.FlowError, match="no DRC count"):
        run.route_drc_from_log("")


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing report"):
        run.read_report(tmp_path / "5_route_drc.rpt")
