"""ngspice wrdata tables"""

import math
from pathlib import Path

import numpy as np


class TableError(ValueError):
    pass


def read_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    A name that appears twice is a complex vector (real, then imaginary).
    """
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"{path}: no data rows")

    header = [name.lower() for name in lines[0]]
    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise TableError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value not finite")
        rows.append(values)
    data = np.array(rows)

    # Pair complex columns
    columns = {header[0]: data[:, 0]}
    index = 1
    while index < width:
        name = header[index]
        if index + 1 < width and header[index + 1] == name:
            columns[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            columns[name] = data[:, index]
            index += 1
    return columns


def column(table, name, path="table"):
    if name not in table:
        raise TableError(f"{path}: no column {name}")
    return table[name]
