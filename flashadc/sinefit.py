import json
import math
import numbers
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
GRID_OFFSET = (math.sqrt(5) - 1) / 2  # of a grid step
REFINE_STEPS = 40
EDGE_TOLERANCE = 1e-9  # rad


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


def check_sine(amplitude, offset):
    for name, value in (("amplitude", amplitude), ("offset", offset)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    if amplitude <= 0:
        raise ValueError(f"amplitude must be positive, got {amplitude} LSB")
    if offset - amplitude < 0 or offset + amplitude > CODE_COUNT:
        raise ValueError(
            f"a sine of {amplitude} LSB about {offset} LSB spans {offset - amplitude:g} to "
            f"{offset + amplitude:g} LSB, outside the codes 0..{CODE_COUNT - 1}"
        )


def threshold_phases(amplitude, offset, samples):
    """Input phases in [0, 2 pi / samples) where a sample sits exactly on a threshold.

    The codes only change at these phases. Every sample's angle is the input phase plus a whole
    number of 2 pi / samples, so all samples cross a threshold at the same phases modulo that period."""
    period = 2 * np.pi / samples
    ratio = (np.arange(1, CODE_COUNT) - offset) / amplitude
    ratio = ratio[np.abs(ratio) <= 1]
    angles = np.concatenate([np.arcsin(ratio), np.pi - np.arcsin(ratio)])
    return _distinct(angles % period, period)


def _distinct(phases, period):
    # Merge edges closer than EDGE_TOLERANCE, since they are one phase split by rounding
    # (with an integer offset and an even record every edge is two samples at once).
    phases = np.sort(np.asarray(phases, dtype=float) % period)
    if phases.size == 0:
        return phases
    keep = np.append(True, np.diff(phases) > EDGE_TOLERANCE)
    phases = phases[keep]
    if phases.size > 1 and phases[0] + period - phases[-1] <= EDGE_TOLERANCE:
        phases = phases[:-1]
    return phases


def _edge_between(edges, start, stop, period):
    # the known edge strictly between two neighbouring candidates, which are less than a period apart
    shift = math.floor(start / period) * period
    extended = np.concatenate([edges, edges + period]) + shift
    inside = extended[(extended > start) & (extended < stop)]
    return float(inside[0]) if inside.size else None


# PHASE SEARCH
def phase_extremes(function, period, points=PHASE_GRID_POINTS, edges=()):
    """Lowest and highest value of a periodic function that is constant between steps.

    The grid is searched, and with the phases where the function may step (edges) also the
    middle of every plateau between them, so a plateau narrower than one grid step is found.
    Returns (worst phase, worst value, best phase, best value), each phase in [0, period)."""
    if isinstance(points, bool) or not isinstance(points, numbers.Integral) or points < 1:
        raise ValueError(f"points must be a positive integer, got {points!r}")
    edges = _distinct(edges, period)

    # The grid starts an irrational fraction of a step from zero, because phases such as 0
    # and half a period put samples exactly on thresholds when the sine is symmetric.
    grid = (np.arange(points) + GRID_OFFSET) * period / points
    if edges.size:
        distance = np.abs(grid[:, None] - edges[None, :]) % period
        grid = grid[np.minimum(distance, period - distance).min(axis=1) > EDGE_TOLERANCE]
        following = np.append(edges[1:], edges[0] + period)
        grid = np.concatenate([grid, ((edges + following) / 2) % period])
    phases = np.sort(grid)

    values = np.array([function(phase) for phase in phases])
    worst = _plateau_middle(function, phases, values, int(np.argmin(values)), period, edges)
    best = _plateau_middle(function, phases, values, int(np.argmax(values)), period, edges)
    return worst[0], worst[1], best[0], best[1]


def _plateau_middle(function, phases, values, index, period, edges):
    # The ideal quantizer's SNDR only changes where a sample crosses a threshold, so we find
    # both edges of the plateau around the pick, at a known edge or by bisection, and take its middle.
    points = len(phases)
    level = values[index]

    def same(value):
        return abs(value - level) < 1e-9

    def position(step):
        # phase of the candidate step places from the pick, unwrapped
        turns, place = divmod(index + step, points)
        return phases[place] + turns * period

    def joined(near, far):
        start, stop = sorted((position(near), position(far)))
        return same(values[(index + far) % points]) and _edge_between(edges, start, stop, period) is None

    low = high = 0
    while high - low < points - 1 and joined(low, low - 1):
        low -= 1
    while high - low < points - 1 and joined(high, high + 1):
        high += 1
    if high - low == points - 1:
        return float(phases[index]), float(level)

    left = _plateau_edge(function, position(low), position(low - 1), period, edges, same)
    right = _plateau_edge(function, position(high), position(high + 1), period, edges, same)
    middle = ((left + right) / 2) % period
    # Keep the pick when the middle is off the level, since then a step hid between two equal
    # candidates (two equal plateaus either side of a degenerate phase, when no edges are given).
    if not same(function(middle)):
        return float(phases[index]), float(level)
    return middle, float(level)


def _plateau_edge(function, inside, outside, period, edges, same):
    known = _edge_between(edges, *sorted((inside, outside)), period)
    if known is not None:
        return known
    for _ in range(REFINE_STEPS):
        middle = (inside + outside) / 2
        if same(function(middle % period)):
            inside = middle
        else:
            outside = middle
    return inside


def worst_phase(amplitude=AMPLITUDE_LSB, offset=CENTRE_LSB, cycles=CYCLES, samples=SAMPLES,
                points=PHASE_GRID_POINTS):
    """Input phase in [0, 2 pi / samples) where the ideal quantizer's SNDR is lowest.

    Returns (phase, worst SNDR, best SNDR) in radians and dB."""
    check_numbers(cycles, samples)
    check_sine(amplitude, offset)
    phase, worst, _, best = phase_extremes(
        lambda phase: ideal_sndr_db(phase, amplitude, offset, cycles, samples),
        2 * np.pi / samples,
        points,
        threshold_phases(amplitude, offset, samples),
    )
    return phase, worst, best


def grid_offset(phase, reference, samples=SAMPLES):
    """Signed distance of phase from reference on the grid of 2 pi / samples, in [-pi / samples, pi / samples)."""
    if isinstance(samples, bool) or not isinstance(samples, numbers.Integral) or samples < 1:
        raise ValueError(f"samples must be a positive integer, got {samples!r}")
    for name, value in (("phase", phase), ("reference", reference)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number, got {value!r}")
    grid = 2 * math.pi / samples
    offset = (phase - reference + grid / 2) % grid - grid / 2
    # a tiny negative difference rounds up to a whole grid step
    if offset >= grid / 2:
        offset -= grid
    return offset
