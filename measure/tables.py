"""ngspice wrdata tables and the sweeps in them"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure import rf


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


BAND = (0.4e9, 2.4e9)
TONE = 1e9

# Band edges must be simulated points, and the sweep no coarser than 100 points a decade
EDGE_TOLERANCE = 1e-6
LARGEST_STEP = 10 ** (1 / 100)


class BenchError(RuntimeError):
    pass


def emit(name, value):
    if np.iscomplexobj(value):
        raise BenchError(f"{name} is complex: {value}")
    number = float(value)
    if not math.isfinite(number):
        raise BenchError(f"{name} is not finite: {number}")
    print(f"{name} = {number:.6g}")


def refuse_unsorted(values, name):
    """Refuse a scale that does not strictly increase."""
    if np.any(np.diff(values) <= 0):
        raise BenchError(f"{name} does not increase from row to row")


def increasing(table, name):
    """Scale column of a table, refused unless strictly increasing."""
    values = column(table, name)
    if np.iscomplexobj(values):
        values = values.real
    refuse_unsorted(values, name)
    return values


def pin_current(table, pin):
    """Current from the bench into a pin of the IP, through the ammeter vPIN."""
    return -column(table, f"i(v{pin})")


def band_only(frequency, *vectors):
    """Points from 0.4 to 2.4 GHz, refused unless both edges are points of the sweep."""
    low, high = BAND
    refuse_unsorted(frequency, "frequency")
    for edge in BAND:
        if not np.any(np.abs(frequency / edge - 1) <= EDGE_TOLERANCE):
            raise BenchError(
                f"the sweep from {frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz has no point at {edge / 1e9:g} GHz"
            )
    keep = (frequency >= low * (1 - EDGE_TOLERANCE)) & (frequency <= high * (1 + EDGE_TOLERANCE))
    if np.count_nonzero(keep) < 20:
        raise BenchError("fewer than 20 points in the band")
    band = frequency[keep]
    step = float(np.max(band[1:] / band[:-1]))
    if step > LARGEST_STEP * (1 + EDGE_TOLERANCE):
        raise BenchError(f"a step of {100 * (step - 1):.3g} % is coarser than 100 points a decade")
    return [band] + [vector[keep] for vector in vectors]


def at_tone(frequency, what, tone=TONE):
    """Index of the row at the tone, 1 GHz unless given."""
    match = np.nonzero(np.abs(frequency / tone - 1) <= EDGE_TOLERANCE)[0]
    if len(match) != 1:
        raise BenchError(f"the {what} table has no single row at {tone / 1e9:g} GHz")
    return int(match[0])


def band_balance(v_p, v_n):
    """Band worst phase error with its index, and band worst amplitude error."""
    phase, index = rf.worst(rf.phase_error_deg(v_p, v_n))
    amplitude, _ = rf.worst(rf.amplitude_error_db(v_p, v_n))
    return phase, index, amplitude


def stepped_tables(folder, prefix, what):
    """Tables PREFIX_0.txt, PREFIX_1.txt, ... of a stepped run, in step order."""
    tables = sorted(folder.glob(f"{prefix}_*.txt"), key=lambda path: int(path.stem.split("_")[1]))
    if len(tables) < 2:
        raise BenchError(f"fewer than two {what} steps were written")
    return tables


def same_sweep(frequency, other, what):
    """Refuse a second run whose band points differ from the first run's."""
    if len(other) != len(frequency) or np.any(np.abs(other / frequency - 1) > EDGE_TOLERANCE):
        raise BenchError(f"the {what} sweep has other points than the signal sweep")


def window_mean(time, value, start, stop):
    """Time average of value from start to stop, refused unless the record spans it."""
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"the record from {time[0]:g} to {time[-1]:g} s does not span {start:g} to {stop:g} s")
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise BenchError(f"fewer than 10 points from {start:g} to {stop:g} s")
    return np.trapezoid(value[keep], time[keep]) / np.ptp(time[keep])


def run_bench(benches, argv, module, announce=False):
    """Run the post-processor named on the command line in $SIGNOFF_DIR; 1 if it fails, 2 if unknown."""
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: python3 -m {module} {{{'|'.join(benches)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if announce:
        print(f"{argv[1]}: reading tables in {folder}")
    try:
        benches[argv[1]](folder)
    except (TableError, BenchError, ValueError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0
