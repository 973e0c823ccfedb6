"""Write the CG transconductance test tables in this folder.

    python3 tests/cases/bias/write_cases.py

Each table is the port current of the balun core for 1 V on one of its IN,
CG drain and VBCG ports, in ngspice's wrdata form, at 1, 2 and 3 MHz. The CG
device has gm 25 mS, gmb 4 mS and gds 1 mS, RL is 300 ohm, the sink adds
0.5 mS at IN and 2 pF loads IN. The folder good holds the three tables,
reversed has the rows of one table from the top frequency down, garbled has a
token that is no number, missing lacks a table and dead has a device that
carries no current.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PORTS = ("in", "cgdrain", "vbcg")
FREQUENCY = np.array([1e6, 2e6, 3e6])
GM, GMB, GDS = 25e-3, 4e-3, 1e-3


def admittance(gm, gmb, gds):
    """Y[f, j, k], current into port j for 1 V on port k."""
    through = gm + gmb + gds
    real = np.array([
        [through + 0.5e-3, -gds, -gm],
        [-through, gds + 1 / 300, gm],
        [0.0, 0.0, 0.0],
    ])
    y = np.repeat(real[None].astype(complex), len(FREQUENCY), axis=0)
    y[:, 0, 0] += 2j * np.pi * FREQUENCY * 2e-12
    return y


def table(y, drive):
    k = PORTS.index(drive)
    header = ["frequency"] + [f"i(v.x{drive}.v{port})" for port in PORTS for _ in range(2)]
    lines = [" ".join(f"{name:<24s}" for name in header)]
    for index, frequency in enumerate(FREQUENCY):
        values = [frequency]
        for j in range(len(PORTS)):
            current = -y[index, j, k]
            values += [current.real, current.imag]
        lines.append(" ".join(f"{value: .9e}" for value in values))
    return lines


def write(folder, drive, lines):
    (HERE / folder).mkdir(exist_ok=True)
    (HERE / folder / f"core_{drive}.txt").write_text("\n".join(lines) + "\n")


def main():
    good = admittance(GM, GMB, GDS)
    for drive in PORTS:
        write("good", drive, table(good, drive))
        write("reversed", drive, table(good, drive))
        write("garbled", drive, table(good, drive))
        write("dead", drive, table(admittance(0.0, 0.0, 0.0), drive))
        if drive != "cgdrain":
            write("missing", drive, table(good, drive))

    # Reversed: the rows of the IN table from the top frequency down
    lines = table(good, "in")
    write("reversed", "in", lines[:1] + lines[:0:-1])

    # Garbled: ngspice's text for an undefined number in one field
    lines = table(good, "cgdrain")
    fields = lines[2].split()
    fields[3] = "nan(ind)"
    write("garbled", "cgdrain", lines[:2] + [" ".join(fields)] + lines[3:])
    print(f"wrote the CG transconductance test tables under {HERE}")


if __name__ == "__main__":
    main()
