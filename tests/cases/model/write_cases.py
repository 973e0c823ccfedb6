"""Write the model's test tables in this folder.

    python3 tests/cases/model/write_cases.py

Each table is the port current of the coupling block in ngspice's wrdata form,
for 1 V on one port: 2 pF in series and 20 kohm of rebias, at 1 and 2 GHz. The
folder good holds both tables, missing lacks one, garbled has a token that is
no number and short has a row with a field missing.
"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PORTS = ("ind", "gp0")
FREQUENCY = np.array([1e9, 2e9])


def admittance(port, drive):
    series = 2j * np.pi * FREQUENCY * 2e-12
    if port != drive:
        return -series
    return series + (1 / 20e3 if port == "gp0" else 0.0)


def table(drive):
    header = ["frequency"] + [f"i(v.xc{drive}.v{port})" for port in PORTS for _ in range(2)]
    lines = [" ".join(f"{name:<24s}" for name in header)]
    for index, frequency in enumerate(FREQUENCY):
        values = [frequency]
        for port in PORTS:
            current = -admittance(port, drive)[index]
            values += [current.real, current.imag]
        lines.append(" ".join(f"{value: .9e}" for value in values))
    return lines


def write(folder, name, lines):
    (HERE / folder).mkdir(exist_ok=True)
    (HERE / folder / name).write_text("\n".join(lines) + "\n")


def main():
    for drive in PORTS:
        write("good", f"couple_{drive}.txt", table(drive))
    write("missing", "couple_ind.txt", table("ind"))

    # Garbled: ngspice's text for an undefined number in one field
    lines = table("gp0")
    fields = lines[2].split()
    fields[3] = "nan(ind)"
    write("garbled", "couple_ind.txt", table("ind"))
    write("garbled", "couple_gp0.txt", lines[:2] + [" ".join(fields)])

    # Short: the last field of the last row cut off
    lines = table("gp0")
    write("short", "couple_ind.txt", table("ind"))
    write("short", "couple_gp0.txt", lines[:2] + [lines[2].rsplit(" ", 1)[0]])
    print(f"wrote the model's test tables under {HERE}")


if __name__ == "__main__":
    main()
