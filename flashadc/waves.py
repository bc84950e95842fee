import numpy as np


def crossings(time, values, level, rising=True):
    """Times at which values pass level in one direction, interpolated between points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("a waveform has fewer than two points or a time axis of another length")
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])
