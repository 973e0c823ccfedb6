"""Fundamentals, compression and settling from transients"""

import numpy as np


def uniform_samples(time, value, frequency, start, cycles, points_per_cycle=200):
    """The record resampled on a uniform grid over whole cycles from start, last point excluded."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + cycles / frequency
    if len(time) < 2 or time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise ValueError(f"window {start:g} to {stop:g} s is not inside the record")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    count = int(cycles * points_per_cycle)
    grid = start + np.arange(count) * (stop - start) / count
    return grid, np.interp(grid, time, value)


def fundamental(time, value, frequency, start, cycles, points_per_cycle=200):
    """Complex amplitude of one tone by DFT over whole cycles from start.

    The result is A exp(j phi) for value = A cos(2 pi f t + phi).
    """
    grid, samples = uniform_samples(time, value, frequency, start, cycles, points_per_cycle)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def tone_phasor(time, value, frequency, start, cycles, points_per_cycle=200):
    """Complex amplitude of one tone, fitted by least squares over whole cycles from start.

    An offset and a linear trend are fitted with the tone, so a slow drift of the
    operating point does not leak into it. The result is A exp(j phi) for
    value = A cos(2 pi f t + phi).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if cycles != int(cycles) or cycles < 1:
        raise ValueError(f"{cycles} is not a whole number of cycles")
    if len(time) != len(value):
        raise ValueError("time and value differ in length")
    stop = start + cycles / frequency
    grid, samples = uniform_samples(time, value, frequency, start, cycles, points_per_cycle)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8 * cycles:
        raise ValueError(f"fewer than 8 samples a cycle from {start:g} to {stop:g} s")

    # Fit offset, trend and tone together
    angle = 2 * np.pi * frequency * grid
    ramp = (grid - grid.mean()) / (stop - start)
    basis = np.column_stack([np.ones(len(grid)), ramp, np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return coefficients[2] - 1j * coefficients[3]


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
