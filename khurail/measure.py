"""Edges, logic levels and the eye opening shared by the chain, comparator and model measurements."""

import numpy as np

READ_AHEAD = 0.1e-9  # data is read this long before the next rising clock edge
LOGIC_LOW = 0.3  # of vdd
LOGIC_HIGH = 0.7


class MeasureError(ValueError):
    """A measurement that cannot be decided from its input."""


def crossings(time, signal, level, rising=True):
    """Instants where `signal` passes through `level` in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal differ in length, or hold fewer than two samples")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_levels(values, vdd):
    """1 above 70% of vdd, 0 below 30%, -1 (undecided) between."""
    values = np.asarray(values, dtype=float)
    levels = np.full(values.shape, -1, dtype=int)
    levels[values > LOGIC_HIGH * vdd] = 1
    levels[values < LOGIC_LOW * vdd] = 0
    return levels


def eye_opening(samples, bits):
    """Lowest lit sample less the highest dark sample (negative when closed)."""
    samples = np.asarray(samples, dtype=float)
    bits = np.asarray(bits)
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise MeasureError("the eye needs both lit and dark bits")
    return float(ones.min() - zeros.max())
