"""Fundamentals, compression and settling from transients"""

import numpy as np


def fundamental(time, value, frequency, start, cycles, points_per_cycle=200):
    """Complex amplitude of one tone by DFT over whole cycles from start.

    The result is A exp(j phi) for value = A cos(2 pi f t + phi).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the record")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")

    # Resample on a uniform grid, last point excluded
    count = int(cycles * points_per_cycle)
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def compression_point(power_dbm, gain_db, drop_db=1.0):
    """Input power where the gain first falls drop_db below its small-signal value.

    The small-signal gain is the gain at the lowest power. Returns (power, True)
    on a crossing, or (highest power, False) when the gain never dropped that far.
    """
    power = np.asarray(power_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    order = np.argsort(power)
    power, gain = power[order], gain[order]
    if len(power) < 2:
        raise ValueError("a compression sweep needs two points or more")

    target = gain[0] - drop_db
    for index in range(1, len(power)):
        if gain[index] <= target:
            fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
            return power[index - 1] + fraction * (power[index] - power[index - 1]), True
    return power[-1], False


def settle_time(time, value, reference, tolerance=0.01, start=0.0):
    """Time after start from which value stays within tolerance of reference.

    Returns None when the last sample is still outside.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if reference == 0:
        raise ValueError("a zero reference has no relative band")
    outside = np.abs(value - reference) > tolerance * abs(reference)
    outside &= time >= start
    if not np.any(time >= start):
        raise ValueError("the record ends before the start")
    if outside[-1]:
        return None
    last = np.nonzero(outside)[0]
    if len(last) == 0:
        return 0.0
    return float(time[last[-1] + 1] - start)
