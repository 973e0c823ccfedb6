"""CG device transconductance bench"""

import sys
from pathlib import Path

import numpy as np

from measure.tables import BenchError, emit
from measure.tables import TableError
from model import extract
from model.bench import SPICEINIT, environment, operating_point, simulate

PORTS = ("in", "cgdrain", "vbcg")


def measure(folder):
    """gm and gm + gmb of the CG device, from the lowest frequency of the probe tables."""
    _, admittance = extract.port_admittances(folder, "core", "x", PORTS)
    gm, gms = extract.cg_transconductances(admittance[0], PORTS)
    if not gms > 0 or not gm > 0:
        raise BenchError(f"the CG device conducts nothing: gm {gm:.4g} S, gm + gmb {gms:.4g} S")
    emit("cg_gms_ms", gms * 1e3)
    emit("cg_gm_ms", gm * 1e3)
    emit("cg_gmb_ms", (gms - gm) * 1e3)


def run(folder):
    (folder / ".spiceinit").write_text(SPICEINIT)

    # Operating point of the whole circuit, then the core held there
    print("simulating the operating point", flush=True)
    simulate("cg_op.sp", folder)
    operating_point(folder, "xdut")
    print("simulating the core at its ports", flush=True)
    simulate("cg_probe.sp", folder)
    measure(folder)


def main():
    try:
        run(Path(environment("SIGNOFF_DIR")))
    except (BenchError, TableError, ValueError) as error:
        print(f"error: cg: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
