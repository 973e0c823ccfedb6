#!/usr/bin/env python3
# Stock ORFS flow on trim_reg

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "trim_reg" / "config.mk"
NETLIST_COPY = ROOT / "build" / "flow" / "trim_reg.v"
PLATFORM = "sky130hd"
DESIGN = "trim_reg"
VARIANT = "base"
CORES = 2

CHECK_FIGURES = (
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
    "csn_registers",
    "armed_setup_slack_slow_ns",
    "armed_hold_slack_fast_ns",
    "armed_paths",
    "untimed_paths",
    "check_setup_warnings",
    "cell_area_um2",
    "die_area_um2",
    "die_width_um",
    "die_height_um",
)


class FlowError(Exception):
    pass


def parse_checks(text):
    """Read the report of final_checks.tcl into figures, ports and check_setup lines."""
    figures = {}
    ports = {}
    warnings = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if line.startswith("check_setup: "):
            warnings.append(line[len("check_setup: "):])
            continue
        match = re.fullmatch(r"port (\S+) timed = (\d+) untimed = (\d+)", line)
        if match:
            ports[match[1]] = (int(match[2]), int(match[3]))
            continue
        match = re.fullmatch(r"port (\S+) clock", line)
        if match:
            ports[match[1]] = None
            continue
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            name, value = match.groups()
            if name in figures:
                raise FlowError(f"checks line {number}: {name} is given twice")
            if value == "none":
                figures[name] = None
                continue
            try:
                figures[name] = float(value)
            except ValueError:
                raise FlowError(f"checks line {number}: {value!r} is not a number") from None
            continue
        raise FlowError(f"checks line {number} not understood: {line!r}")

    missing = [name for name in CHECK_FIGURES if name not in figures]
    if missing:
        raise FlowError("checks report lacks " + ", ".join(missing))
    if not ports:
        raise FlowError("checks report lists no ports")
    return figures, ports, warnings


def constraint_problems(figures, ports, warnings):
    """List every path or port that the SDC leaves untimed."""
    problems = []
    for name, value in figures.items():
        if value is None:
            problems.append(f"{name}: no constrained path")
    if figures["csn_registers"] != 1:
        problems.append(f"{figures['csn_registers']:g} registers on the CSN clock, expected the armed flop alone")
    if not figures["armed_paths"]:
        problems.append("no timed path leaves the armed flop")
    if figures["untimed_paths"]:
        problems.append(f"{figures['untimed_paths']:g} unconstrained paths at the ports")
    if figures["check_setup_warnings"] or warnings:
        problems.append(f"check_setup warns: {' | '.join(warnings) or 'see its log'}")
    for port, counts in ports.items():
        if counts is None:
            continue
        timed, untimed = counts
        if not timed:
            problems.append(f"port {port} has no timed path")
        if untimed:
            problems.append(f"port {port} has {untimed} unconstrained paths")
    return problems


def count_drc_report(text):
    """Count the violations in a detailed-routing DRC report."""
    violations = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            violations += 1
        elif violations and stripped.startswith(("srcs:", "bbox", "comment:")):
            continue
        else:
            raise FlowError(f"DRC report line {number} not understood: {line!r}")
    return violations


def last_count(pattern, text, what):
    counts = re.findall(pattern, text, flags=re.MULTILINE)
    if not counts:
        raise FlowError(f"route log gives no {what}")
    return int(counts[-1])


def route_drc_from_log(text):
    return last_count(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, "DRC count")


def antenna_from_log(text):
    return last_count(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", text, "antenna count")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def run_make(flow_home, work, log_path, env):
    command = [
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={CORES}",
    ]
    print("flow: " + " ".join(command), flush=True)
    start = time.monotonic()
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=work, env=env, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"flow: {time.monotonic() - start:5.0f} s  {line.strip()}", flush=True)
        status = process.wait()
    return status, time.monotonic() - start


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        print("flow: FLOW_HOME does not hold the ORFS Makefile", file=sys.stderr)
        return 1

    # Keep every output outside the repository and outside ORFS
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    out = Path(signoff_dir).resolve() if signoff_dir else ROOT / "build" / "flow"
    work = out / "orfs"
    if work.resolve().is_relative_to(flow_home.resolve()):
        print(f"flow: {work} lies inside FLOW_HOME", file=sys.stderr)
        return 1
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Give the tools a HOME they can write
    env = dict(os.environ)
    home = env.get("HOME", "")
    if not home or not os.path.isdir(home) or not os.access(home, os.W_OK):
        env["HOME"] = str(out / "home")
        Path(env["HOME"]).mkdir(parents=True, exist_ok=True)

    log_path = out / "flow.log"
    status, seconds = run_make(flow_home, work, log_path, env)
    print(f"flow: make finished with status {status} after {seconds:.0f} s, log in {log_path}", flush=True)
    if status:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        return 1

    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    try:
        figures, ports, warnings = parse_checks(read_report(reports / "trim_reg_checks.rpt"))
        route_log = read_report(logs / "5_2_route.log")
        drc = count_drc_report(read_report(reports / "5_route_drc.rpt"))
        drc_logged = route_drc_from_log(route_log)
        if drc != drc_logged:
            raise FlowError(f"DRC report lists {drc} violations and the route log {drc_logged}")
        read_report(reports / "drt_antennas.log")
        antenna = antenna_from_log(route_log)
        netlist = results / "6_final.v"
        read_report(netlist)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the port checks, then the figures that were read
    for port, counts in ports.items():
        state = "clock" if counts is None else f"{counts[0]} timed, {counts[1]} unconstrained paths"
        print(f"flow: port {port}: {state}")
    printed = (
        ("setup_slack_ns", "setup_slack_slow_ns", "{:.4f}"),
        ("hold_slack_ns", "hold_slack_fast_ns", "{:.4f}"),
        ("setup_slack_fast_ns", "setup_slack_fast_ns", "{:.4f}"),
        ("hold_slack_slow_ns", "hold_slack_slow_ns", "{:.4f}"),
        ("armed_setup_slack_ns", "armed_setup_slack_slow_ns", "{:.4f}"),
        ("armed_hold_slack_ns", "armed_hold_slack_fast_ns", "{:.4f}"),
    )
    for name, source, form in printed:
        if figures[source] is not None:
            print(f"{name} = {form.format(figures[source])}")
    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    for name in ("cell_area_um2", "die_area_um2"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.2f}")
    print(f"flow_time_s = {seconds:.0f}")

    NETLIST_COPY.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, NETLIST_COPY)
    print(f"flow: final netlist 6_final.v copied to {NETLIST_COPY}")

    problems = constraint_problems(figures, ports, warnings)
    for problem in problems:
        print(f"flow: unconstrained: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
