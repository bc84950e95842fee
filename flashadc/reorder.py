import math
import numbers

import numpy as np


def check_numbers(cycles, samples):
    for name, value in (("cycles", cycles), ("samples", samples)):
        if isinstance(value, bool) or not isinstance(value, numbers.Integral):
            raise ValueError(f"{name} must be an integer, got {value!r}")
    if samples < 3:
        raise ValueError(f"samples must be at least 3, got {samples}")
    if not 1 <= cycles < samples:
        raise ValueError(f"cycles must lie in 1..{samples - 1}, got {cycles}")
    divisor = math.gcd(cycles, samples)
    if divisor != 1:
        raise ValueError(
            f"cycles {cycles} and samples {samples} are not coprime (common divisor {divisor}), "
            f"so only {samples // divisor} different phases are sampled"
        )


def pickup_step(cycles, samples):
    """Solve u * cycles + v * samples = 1 with 0 <= u < samples.

    Taking every u-th sample cyclically puts the record in phase order (Characterization and
    Analysis Methods of Analog-to-Digital Converters, section 3.1, theorems 2 and 3)."""
    check_numbers(cycles, samples)

    # extended Euclidean algorithm
    u, remainder = 1, cycles
    next_u, next_remainder = 0, samples
    while next_remainder != 0:
        quotient = remainder // next_remainder
        u, next_u = next_u, u - quotient * next_u
        remainder, next_remainder = next_remainder, remainder - quotient * next_remainder

    u %= samples
    v = (1 - u * cycles) // samples
    return u, v


def phase_numbers(cycles, samples):
    check_numbers(cycles, samples)
    return (np.arange(samples) * cycles) % samples


def phase_order(cycles, samples):
    u, _ = pickup_step(cycles, samples)
    return (np.arange(samples) * u) % samples


def reorder(sequence, cycles, samples):
    values = np.asarray(sequence)
    if values.ndim != 1 or len(values) != samples:
        raise ValueError(f"sequence must hold {samples} samples, got shape {values.shape}")
    return values[phase_order(cycles, samples)]
