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
CELLS = "sky130_fd_sc_hd"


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


def synthesize(build):
    """Map the RTL to the typical library and return the netlist with the kit's cell models."""
    yosys = tool("yosys")
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.ref" / CELLS
    liberty = library / "lib" / f"{CELLS}__tt_025C_1v80.lib"
    models = [library / "verilog" / "primitives.v", library / "verilog" / f"{CELLS}.v"]
    for path in (liberty, *models):
        if not path.is_file():
            raise RunError(f"missing kit file {path}")

    # Keep out the lpflow cells, which are made for power gating
    netlist = Path(build) / "trim_reg_gates.v"
    script = [
        f"read_liberty -lib {liberty}",
        f"read_slang {RTL} --top trim_reg",
        "synth -top trim_reg -flatten",
        f"dfflibmap -liberty {liberty} -dont_use *lpflow*",
        f"abc -liberty {liberty} -dont_use *lpflow*",
        f"hilomap -singleton -hicell {CELLS}__conb_1 HI -locell {CELLS}__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr {netlist}",
    ]
    print(f"synthesizing trim_reg to {CELLS}", flush=True)
    log = Path(build) / "yosys.log"
    result = subprocess.run([yosys, "-q", "-l", str(log), "-p", "; ".join(script)], capture_output=True, text=True)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"yosys exited with {result.returncode}, see {log}")
    cells = re.search(r"^\s+(\d+)\s+\S+\s+cells$", log.read_text(), re.MULTILINE)
    print(f"netlist of {cells.group(1) if cells else 'an unknown number of'} cells in {netlist}", flush=True)
    return [netlist, *models]


def simulate(mode, design, build, defines=()):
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
    command = [iverilog, "-g2012", *(f"-D{define}" for define in defines), "-s", bench.top, "-o", str(image),
               *map(str, design), str(bench.source)]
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
    choice = parser.add_mutually_exclusive_group()
    choice.add_argument("--design", action="append", type=Path, help="design file in place of rtl/trim_reg.sv")
    choice.add_argument("--gates", action="store_true", help="simulate a netlist synthesized from the RTL")
    options = parser.parse_args(argv)

    def build_and_run(build):
        if not options.gates:
            return simulate(options.mode, options.design or [RTL], build)

        # The kit's models need FUNCTIONAL; a unit delay in each register keeps shift chains free of races
        return simulate(options.mode, synthesize(build), build, defines=("FUNCTIONAL", "UNIT_DELAY=#1"))

    try:
        if os.environ.get("SIGNOFF_DIR"):
            lines = build_and_run(os.environ["SIGNOFF_DIR"])
        else:
            with tempfile.TemporaryDirectory(prefix="trim_reg_") as build:
                lines = build_and_run(build)
        figures = parse(options.mode, lines)
    except (RunError, OSError) as error:
        print(f"run.py {options.mode}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
