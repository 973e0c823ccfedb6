"""Logic benches of trim_reg in Icarus Verilog"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "trim_reg.sv"


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    top: str
    source: Path
    summary: re.Pattern
    figures: dict
    messages: tuple


BENCHES = {
    "bench": Bench(
        top="trim_reg_tb",
        source=ROOT / "benches" / "logic" / "trim_reg_tb.sv",
        summary=re.compile(r"SUMMARY trim_reg_tb frames=(?P<frames>\d+) checks=(?P<checks>\d+) failures=(?P<failures>\d+)"),
        figures={"logic_failures": "failures"},
        messages=("trim_reg_tb: ", "MISMATCH "),
    ),
    "reset": Bench(
        top="reset_tb",
        source=ROOT / "benches" / "logic" / "reset_tb.sv",
        summary=re.compile(r"SUMMARY reset_tb samples=(?P<samples>\d+) unknown=(?P<unknown>\d+) wrong=(?P<wrong>\d+)"),
        figures={"reset_unknown_outputs": "unknown", "reset_wrong_outputs": "wrong"},
        messages=("reset_tb: ", "MISMATCH "),
    ),
}


def parse(mode, lines):
    """Figures of one run from the simulator's output lines."""
    bench = BENCHES[mode]
    summary = None
    mismatches = 0
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if summary is not None:
            raise RunError(f"line {number} follows the summary: {line!r}")
        if line.startswith("SUMMARY"):
            match = bench.summary.fullmatch(line)
            if not match:
                raise RunError(f"garbled summary on line {number}: {line!r}")
            summary = {name: int(value) for name, value in match.groupdict().items()}
        elif line.startswith(bench.messages):
            mismatches += line.startswith("MISMATCH ")
        else:
            raise RunError(f"unparsed line {number}: {line!r}")
    if summary is None:
        raise RunError(f"no summary line from {bench.top}")

    # Refuse a run that checked nothing, or whose count misses a mismatch it printed
    for field, value in summary.items():
        if field not in bench.figures.values() and value == 0:
            raise RunError(f"{bench.top} reports no {field}")
    failed = sum(summary[field] for field in bench.figures.values())
    if mismatches > failed:
        raise RunError(f"{bench.top} printed {mismatches} mismatches but counts {failed}")
    return {figure: summary[field] for figure, field in bench.figures.items()}


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise RunError(f"{name} is not on the PATH")
    return path


def simulate(mode, design, build):
    """Compile one bench against the design files and run it, echoing its output."""
    bench = BENCHES[mode]
    iverilog = tool("iverilog")
    vvp = tool("vvp")
    for source in (*design, bench.source):
        if not Path(source).is_file():
            raise RunError(f"missing source {source}")

    # Compile
    version = subprocess.run([iverilog, "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"{version[0] if version else 'iverilog'} at {iverilog}", flush=True)
    image = Path(build) / f"{bench.top}.vvp"
    command = [iverilog, "-g2012", "-s", bench.top, "-o", str(image), *map(str, design), str(bench.source)]
    print(f"compiling {bench.top}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"iverilog exited with {result.returncode}")

    # Run, one line at a time
    print(f"running {bench.top}", flush=True)
    lines = []
    with subprocess.Popen([vvp, "-n", str(image)], stdout=subprocess.PIPE, text=True) as process:
        for line in process.stdout:
            print(f"  {line.rstrip()}", flush=True)
            lines.append(line)
    if process.returncode != 0:
        raise RunError(f"vvp exited with {process.returncode}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(BENCHES))
    parser.add_argument("--design", action="append", type=Path,
                        help="design file in place of rtl/trim_reg.sv, repeated for a netlist and its cell models")
    options = parser.parse_args(argv)
    design = options.design or [RTL]

    try:
        if os.environ.get("SIGNOFF_DIR"):
            lines = simulate(options.mode, design, os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory(prefix="trim_reg_") as build:
                lines = simulate(options.mode, design, build)
        figures = parse(options.mode, lines)
    except (RunError, OSError) as error:
        print(f"run.py {options.mode}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
