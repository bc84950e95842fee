import json
import math
from pathlib import Path

import numpy as np

from flashadc.reorder import check_numbers, phase_order

# CONVERTER
CODE_COUNT = 32
LSB_V = 0.0125
CYCLES = 9
SAMPLES = 64
AMPLITUDE_LSB = 0.2 / LSB_V * 10 ** (-0.5 / 20)
CENTRE_LSB = 16.0

MINIMUM_SAMPLES = 4  # one more than the fitted parameters
PHASE_GRID_POINTS = 2000
REFINE_STEPS = 40


# CODES
def check_codes(codes, samples=None, minimum=MINIMUM_SAMPLES):
    if codes is None:
        raise ValueError("no codes given")
    values = np.asarray(codes)
    if values.dtype.kind not in "iuf":
        raise ValueError(f"codes must be numbers, got array of type {values.dtype}")
    if values.ndim != 1:
        raise ValueError(f"codes must be a flat sequence, got shape {values.shape}")
    if len(values) < minimum:
        raise ValueError(f"too few samples: {len(values)}, at least {minimum} are needed")
    if samples is not None and len(values) != samples:
        raise ValueError(f"{len(values)} codes given where the record holds {samples} samples")

    bad = np.flatnonzero(~np.isfinite(values))
    if bad.size:
        raise ValueError(f"code {bad[0]} is not a finite number ({values[bad[0]]})")
    bad = np.flatnonzero(values != np.round(values))
    if bad.size:
        raise ValueError(f"code {bad[0]} is not an integer ({values[bad[0]]})")
    bad = np.flatnonzero((values < 0) | (values > CODE_COUNT - 1))
    if bad.size:
        raise ValueError(f"code {bad[0]} is {values[bad[0]]}, outside 0..{CODE_COUNT - 1}")

    return values.astype(int)


def read_codes(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such codes file") from None
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(record, dict):
        raise ValueError(f"{path}: expected a JSON object with cycles, samples and codes")

    missing = [key for key in ("cycles", "samples", "codes") if key not in record]
    if missing:
        raise ValueError(f"{path}: missing key {', '.join(missing)}")
    if not isinstance(record["codes"], list):
        raise ValueError(f"{path}: codes must be a list")

    try:
        check_numbers(record["cycles"], record["samples"])
        record["codes"] = check_codes(record["codes"], record["samples"])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    return record


# SINE FIT
def fit_sine(values, cycles):
    """Fit offset + amplitude * sin(2 pi cycles k / N + phase) to values in time order."""
    values = np.asarray(values, dtype=float)
    angle = 2 * np.pi * cycles * np.arange(len(values)) / len(values)
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)

    amplitude = math.hypot(sine, cosine)
    phase = math.atan2(cosine, sine) % (2 * np.pi)
    return amplitude, phase, offset, basis @ (sine, cosine, offset)


def sndr_db(amplitude, difference):
    mean_square = np.mean(np.square(difference))
    if mean_square < 1e-12:
        raise ValueError("the codes fit a sine exactly, so SNDR is undefined")
    return 10 * math.log10(amplitude**2 / 2 / mean_square)


def measure(codes, cycles, samples=None):
    codes = check_codes(codes, samples)
    samples = len(codes)
    check_numbers(cycles, samples)
    if np.all(codes == codes[0]):
        raise ValueError(f"every code is {codes[0]}, there is no sine to fit")

    # bin centres
    waveform = codes + 0.5
    amplitude, phase, offset, fit = fit_sine(waveform, cycles)
    difference = waveform - fit

    order = phase_order(cycles, samples)
    worst = int(np.argmax(np.abs(difference[order])))
    return {
        "sndr_db": sndr_db(amplitude, difference),
        "max_error_lsb": float(abs(difference[order][worst])),
        "max_error_phase_number": worst,
        "amplitude_lsb": amplitude,
        "offset_lsb": float(offset),
        "phase_rad": phase,
        "phase_order": order,
        "waveform_lsb": waveform[order],
        "fit_lsb": fit[order],
        "difference_lsb": difference[order],
    }


# IDEAL QUANTIZER
def ideal_codes(phase, amplitude=AMPLITUDE_LSB, offset=CENTRE_LSB, cycles=CYCLES, samples=SAMPLES):
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + phase
    level = offset + amplitude * np.sin(angle)
    return np.clip(np.floor(level), 0, CODE_COUNT - 1).astype(int)


def ideal_sndr_db(phase, amplitude=AMPLITUDE_LSB, offset=CENTRE_LSB, cycles=CYCLES, samples=SAMPLES):
    codes = ideal_codes(phase, amplitude, offset, cycles, samples)
    return measure(codes, cycles, samples)["sndr_db"]


def phase_extremes(function, period, points=PHASE_GRID_POINTS):
    """Lowest and highest value of a periodic function that is constant between steps.

    Returns (worst phase, worst value, best phase, best value), each phase in [0, period)."""
    grid = np.arange(points) * period / points
    values = np.array([function(phase) for phase in grid])
    worst = _plateau_middle(function, grid, values, int(np.argmin(values)), period)
    best = _plateau_middle(function, grid, values, int(np.argmax(values)), period)
    return worst[0], worst[1], best[0], best[1]


def _plateau_middle(function, grid, values, index, period):
    # The ideal quantizer's SNDR only changes where a sample crosses a threshold, so we
    # refine by locating both edges of the plateau around the grid pick and take its middle.
    points = len(grid)
    step = period / points
    level = values[index]

    def same(value):
        return abs(value - level) < 1e-9

    low = high = index
    while index - low < points - 1 and same(values[(low - 1) % points]):
        low -= 1
    while high - low < points - 1 and same(values[(high + 1) % points]):
        high += 1
    if high - low == points - 1:
        return period / 2, float(level)

    left = _edge(function, low * step, (low - 1) * step, period, same)
    right = _edge(function, high * step, (high + 1) * step, period, same)
    return ((left + right) / 2) % period, float(level)


def _edge(function, inside, outside, period, same):
    for _ in range(REFINE_STEPS):
        middle = (inside + outside) / 2
        if same(function(middle % period)):
            inside = middle
        else:
            outside = middle
    return inside


def worst_phase(amplitude=AMPLITUDE_LSB, offset=CENTRE_LSB, cycles=CYCLES, samples=SAMPLES):
    """Input phase in [0, 2 pi / samples) where the ideal quantizer's SNDR is lowest.

    Returns (phase, worst SNDR, best SNDR) in radians and dB."""
    check_numbers(cycles, samples)
    phase, worst, _, best = phase_extremes(
        lambda phase: ideal_sndr_db(phase, amplitude, offset, cycles, samples),
        2 * np.pi / samples,
    )
    return phase, worst, best
