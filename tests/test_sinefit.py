import json
from pathlib import Path

import numpy as np
import pytest

from flashadc.reorder import phase_order
from flashadc.sinefit import (
    check_codes,
    fit_sine,
    grid_offset,
    ideal_codes,
    ideal_sndr_db,
    measure,
    phase_extremes,
    read_codes,
    threshold_phases,
    worst_phase,
)

CASES = Path(__file__).parent / "cases"
CYCLES = 9
SAMPLES = 64
PERIOD = 2 * np.pi / SAMPLES
AMPLITUDE = 0.2 / 0.0125 * 10 ** (-0.5 / 20)  # -0.5 dBFS in LSB
CENTRE = 16.0
# The adc bench's LSB is 2.4% smaller, since its 2 ohm reference sources take part of the span.
BENCH_AMPLITUDE = 0.2 * 10 ** (-0.5 / 20) / (0.4 * 160 / 164 / 32)
OMEGA = 2 * np.pi * CYCLES / SAMPLES / 1e-9


# INDEPENDENT REFERENCE
def quantize(phase, amplitude=AMPLITUDE, centre=CENTRE):
    vin = 1.2 + 0.0125 * (centre + amplitude * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + phase))
    return np.clip(np.floor((vin - 1.2) / 0.0125), 0, 31).astype(int)


def dft_sndr_db(codes, cycles=CYCLES):
    spectrum = np.abs(np.fft.fft(np.asarray(codes) + 0.5)) ** 2
    signal = spectrum[cycles] + spectrum[len(codes) - cycles]
    rest = spectrum[1:].sum() - signal
    return 10 * np.log10(signal / rest)


def exact_extremes(amplitude=AMPLITUDE, centre=CENTRE):
    # Every sample crosses a threshold at a phase found by arcsin, and between two such
    # crossings the codes do not change.
    start = np.arange(SAMPLES) * 2 * np.pi / SAMPLES
    crossings = [0.0, PERIOD]
    for threshold in range(1, 32):
        ratio = (threshold - centre) / amplitude
        if abs(ratio) < 1:
            for angle in (np.arcsin(ratio), np.pi - np.arcsin(ratio)):
                crossings.extend((angle - start) % PERIOD)
    edges = np.unique(crossings)
    wide = np.diff(edges) > 1e-9
    middles = ((edges[:-1] + edges[1:]) / 2)[wide]
    values = [dft_sndr_db(quantize(phase, amplitude, centre)) for phase in middles]
    return min(values), max(values)


def random_scan(amplitude, centre=CENTRE, count=20000, seed=7):
    """SNDR of the ideal quantizer at random input phases, by DFT."""
    phases = np.random.default_rng(seed).uniform(0, PERIOD, count)
    angle = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    level = centre + amplitude * np.sin(angle[None, :] + phases[:, None])
    codes = np.clip(np.floor(level), 0, 31)
    spectrum = np.abs(np.fft.fft(codes + 0.5, axis=1)) ** 2
    signal = spectrum[:, CYCLES] + spectrum[:, SAMPLES - CYCLES]
    return phases, 10 * np.log10(signal / (spectrum[:, 1:].sum(axis=1) - signal))


def circular_distance(a, b, period=2 * np.pi):
    distance = abs(a - b) % period
    return min(distance, period - distance)


# IDEAL QUANTIZER
@pytest.mark.parametrize("phase", [0.001, 0.01, PERIOD / 2, 0.7, 2.0, 4.5, 6.2])
def test_ideal_sndr_agrees_with_dft(phase):
    assert list(ideal_codes(phase)) == list(quantize(phase))
    assert ideal_sndr_db(phase) == pytest.approx(dft_sndr_db(quantize(phase)), abs=0.01)


@pytest.mark.parametrize("amplitude, centre", [(AMPLITUDE / 2, 16.0), (10.3, 14.6)])
def test_ideal_sndr_agrees_with_dft_off_nominal(amplitude, centre):
    for phase in (0.02, 0.05, 0.09):
        expected = dft_sndr_db(quantize(phase, amplitude, centre))
        assert ideal_sndr_db(phase, amplitude, centre) == pytest.approx(expected, abs=0.01)


def test_ideal_sndr_range_over_phase():
    phase, worst, best = worst_phase()
    exact_worst, exact_best = exact_extremes()

    assert 0 <= phase < PERIOD
    assert 30.2 < worst < 30.4
    assert 31.6 < best < 31.75
    assert worst == pytest.approx(exact_worst, abs=0.01)
    assert best == pytest.approx(exact_best, abs=0.01)
    assert dft_sndr_db(quantize(phase)) == pytest.approx(worst, abs=0.01)


def test_worst_phase_sits_inside_its_interval():
    phase, worst, _ = worst_phase()
    for shift in (-1e-5, 1e-5):
        assert dft_sndr_db(quantize(phase + shift)) == pytest.approx(worst, abs=1e-6)


def test_half_amplitude_loses_six_db():
    _, worst, best = worst_phase(amplitude=AMPLITUDE / 2)
    exact_worst, exact_best = exact_extremes(AMPLITUDE / 2)
    assert worst == pytest.approx(exact_worst, abs=0.01)
    assert best == pytest.approx(exact_best, abs=0.01)
    assert best < 27


# Phase 0 puts two samples on threshold 16, where floor gives codes that no real phase gives
# (31.379 dB at the bench's amplitude), so a grid point there must not count.
@pytest.mark.parametrize("amplitude, expected", [(BENCH_AMPLITUDE, 31.392), (9.0, 26.502)])
def test_worst_phase_against_random_phases(amplitude, expected):
    phase, worst, best = worst_phase(amplitude, CENTRE, CYCLES, SAMPLES)
    _, scanned = random_scan(amplitude)

    assert 0 <= phase < PERIOD
    assert worst == pytest.approx(expected, abs=1e-3)
    assert worst == pytest.approx(scanned.min(), abs=1e-9)
    assert best == pytest.approx(scanned.max(), abs=1e-9)
    assert dft_sndr_db(quantize(phase, amplitude)) == pytest.approx(worst, abs=1e-9)
    for shift in (-1e-5, 1e-5):
        assert dft_sndr_db(quantize(phase + shift, amplitude)) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("amplitude, points", [(9.0, 8), (BENCH_AMPLITUDE, 16)])
def test_worst_plateau_narrower_than_a_grid_step(amplitude, points):
    _, scanned = random_scan(amplitude)
    on_worst = np.abs(scanned - scanned.min()) < 1e-9
    # the worst phases cover less than one step of the coarse grid
    assert on_worst.mean() * PERIOD < PERIOD / points / 1.5

    phase, worst, _ = worst_phase(amplitude, CENTRE, CYCLES, SAMPLES, points=points)
    assert worst == pytest.approx(scanned.min(), abs=1e-9)
    for shift in (-1e-5, 0.0, 1e-5):
        assert dft_sndr_db(quantize(phase + shift, amplitude)) == pytest.approx(worst, abs=1e-9)


def test_threshold_phases_change_the_codes():
    edges = threshold_phases(BENCH_AMPLITUDE, CENTRE, SAMPLES)
    assert np.all((edges >= 0) & (edges < PERIOD))
    # Thresholds k and 32 - k share their phases, and threshold 16 sits at phase 0.
    assert len(edges) == 31
    assert edges[0] == pytest.approx(0, abs=1e-12)
    for edge in edges[1:]:
        assert list(quantize(edge - 1e-7, BENCH_AMPLITUDE)) != list(quantize(edge + 1e-7, BENCH_AMPLITUDE))
    middles = (edges + np.append(edges[1:], PERIOD)) / 2
    for middle, width in zip(middles, np.diff(np.append(edges, PERIOD))):
        shift = 0.4 * width
        assert list(quantize(middle - shift, BENCH_AMPLITUDE)) == list(quantize(middle + shift, BENCH_AMPLITUDE))


@pytest.mark.parametrize(
    "amplitude, centre, message",
    [
        (-5.0, CENTRE, "must be positive"),
        (0.0, CENTRE, "must be positive"),
        (40.0, CENTRE, "outside the codes 0..31"),
        (16.5, CENTRE, "outside the codes 0..31"),
        (10.0, 5.0, "outside the codes 0..31"),
        (10.0, 27.0, "outside the codes 0..31"),
        (np.nan, CENTRE, "amplitude must be a finite number"),
        (np.inf, CENTRE, "amplitude must be a finite number"),
        ("9", CENTRE, "amplitude must be a finite number"),
        (9.0, np.nan, "offset must be a finite number"),
    ],
)
def test_worst_phase_refuses_a_bad_sine(amplitude, centre, message):
    with pytest.raises(ValueError, match=message):
        worst_phase(amplitude, centre, CYCLES, SAMPLES)


def test_worst_phase_takes_a_sine_touching_both_ends():
    _, worst, _ = worst_phase(16.0, CENTRE, CYCLES, SAMPLES, points=50)
    _, scanned = random_scan(16.0)
    assert worst == pytest.approx(scanned.min(), abs=1e-9)


# GRID OFFSET
@pytest.mark.parametrize(
    "phase, reference, expected",
    [
        (0.31, 0.30, 0.01),
        (0.29, 0.30, -0.01),
        (PERIOD - 0.002, 0.001, -0.003),
        (0.002, PERIOD - 0.001, 0.003),
        (0.31 + 5 * PERIOD + 2 * np.pi, 0.30, 0.01),
        (0.29 - 3 * PERIOD - 4 * np.pi, 0.30, -0.01),
        (PERIOD / 2, 0.0, -PERIOD / 2),
        (-PERIOD / 2, 0.0, -PERIOD / 2),
    ],
)
def test_grid_offset_known_answers(phase, reference, expected):
    assert grid_offset(phase, reference, SAMPLES) == pytest.approx(expected, abs=1e-12)


def test_grid_offset_of_an_early_sample():
    # Wrapped into [0, grid) instead, a sample 2 ps early shows as 109 ps late.
    reference = 0.0975
    early = reference - OMEGA * 2e-12
    assert grid_offset(early, reference) / OMEGA == pytest.approx(-2e-12, abs=1e-15)
    assert grid_offset(reference + OMEGA * 2e-12, reference) / OMEGA == pytest.approx(2e-12, abs=1e-15)
    assert (early % PERIOD - reference % PERIOD) % PERIOD / OMEGA == pytest.approx(109.1e-12, abs=0.1e-12)


def test_grid_offset_uses_the_record_length():
    assert grid_offset(0.0, 0.5, samples=8) == pytest.approx(2 * np.pi / 8 - 0.5, abs=1e-12)
    assert grid_offset(0.0, 0.5, samples=4) == pytest.approx(-0.5, abs=1e-12)


def test_grid_offset_stays_in_its_interval():
    for difference in (-1e-18, 1e-18, -PERIOD / 2, PERIOD / 2 - 1e-15):
        offset = grid_offset(difference, 0.0)
        assert -PERIOD / 2 <= offset < PERIOD / 2


@pytest.mark.parametrize(
    "phase, reference, samples",
    [(np.nan, 0.0, 64), (0.0, np.inf, 64), ("0.1", 0.0, 64), (None, 0.0, 64), (0.1, 0.0, 0), (0.1, 0.0, 2.5)],
)
def test_grid_offset_refuses_garbled_input(phase, reference, samples):
    with pytest.raises(ValueError):
        grid_offset(phase, reference, samples)


# PHASE SEARCH
def steps(phase, period=1.0):
    fraction = phase / period
    if 0.20 <= fraction < 0.30:
        return -2.0
    if 0.60 <= fraction < 0.70:
        return -1.0
    if 0.45 <= fraction < 0.50:
        return 3.0
    if 0.80 <= fraction < 0.85:
        return 1.0
    return 0.0


def test_phase_search_in_both_orders():
    worst_at, worst, best_at, best = phase_extremes(steps, 1.0, points=400)
    assert (worst, best) == (-2.0, 3.0)
    assert worst_at == pytest.approx(0.25, abs=1e-6)
    assert best_at == pytest.approx(0.475, abs=1e-6)

    worst_at, worst, best_at, best = phase_extremes(lambda phase: steps(1.0 - phase), 1.0, points=400)
    assert (worst, best) == (-2.0, 3.0)
    assert worst_at == pytest.approx(0.75, abs=1e-6)
    assert best_at == pytest.approx(0.525, abs=1e-6)

    worst_at, worst, best_at, best = phase_extremes(lambda phase: -steps(phase), 1.0, points=400)
    assert (worst, best) == (-3.0, 2.0)
    assert worst_at == pytest.approx(0.475, abs=1e-6)
    assert best_at == pytest.approx(0.25, abs=1e-6)


def test_phase_search_across_the_wrap():
    def dip(phase):
        return -1.0 if phase < 0.1 or phase >= 0.9 else 0.0

    worst_at, worst, _, _ = phase_extremes(dip, 1.0, points=400)
    assert worst == -1.0
    assert circular_distance(worst_at, 0.0, 1.0) < 1e-6


def narrow_dip(phase):
    if 0.40 <= phase < 0.41:
        return -1.0
    if 0.70 <= phase < 0.80:
        return -0.5
    return 0.0


def test_phase_search_finds_a_dip_between_grid_points_at_its_edges():
    worst_at, worst, _, _ = phase_extremes(narrow_dip, 1.0, points=10)
    assert worst == -0.5

    worst_at, worst, _, _ = phase_extremes(narrow_dip, 1.0, points=10, edges=(0.41, 0.40, 0.80, 0.70))
    assert worst == -1.0
    assert worst_at == pytest.approx(0.405, abs=1e-12)

    mirrored_edges = (0.59, 0.60, 0.20, 0.30)
    worst_at, worst, _, _ = phase_extremes(lambda phase: narrow_dip(1.0 - phase), 1.0, points=10, edges=mirrored_edges)
    assert worst == -1.0
    assert worst_at == pytest.approx(0.595, abs=1e-12)


@pytest.mark.parametrize("points", [0, -3, 2.5, True])
def test_phase_search_refuses_a_bad_grid(points):
    with pytest.raises(ValueError, match="points must be a positive integer"):
        phase_extremes(narrow_dip, 1.0, points=points)


def test_phase_search_stays_off_a_degenerate_phase():
    # two equal plateaus either side of a single phase with another value
    def split(phase):
        if abs(phase - 0.3) < 1e-12:
            return 0.0
        return -1.0 if 0.2 <= phase < 0.4 else 0.0

    worst_at, worst, _, _ = phase_extremes(split, 1.0, points=400)
    assert worst == -1.0 and split(worst_at) == -1.0

    worst_at, worst, _, _ = phase_extremes(split, 1.0, points=400, edges=(0.2, 0.3, 0.4))
    assert worst == -1.0
    assert min(abs(worst_at - 0.25), abs(worst_at - 0.35)) < 1e-12


# SINE FIT
def test_fit_recovers_an_exact_sine():
    angle = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    amplitude, phase, offset, fit = fit_sine(13.0 + 7.5 * np.sin(angle + 2.2), CYCLES)
    assert amplitude == pytest.approx(7.5, abs=1e-9)
    assert phase == pytest.approx(2.2, abs=1e-9)
    assert offset == pytest.approx(13.0, abs=1e-9)
    np.testing.assert_allclose(fit, 13.0 + 7.5 * np.sin(angle + 2.2), atol=1e-9)


@pytest.mark.parametrize("phase", [0.001, 0.7, 2.0, 3.5, 6.28])
def test_measure_ideal_codes(phase):
    result = measure(quantize(phase), CYCLES)
    assert result["amplitude_lsb"] == pytest.approx(AMPLITUDE, abs=0.1)
    assert result["offset_lsb"] == pytest.approx(CENTRE, abs=0.05)
    assert circular_distance(result["phase_rad"], phase) < 0.01
    assert 0.4 < result["max_error_lsb"] < 0.6
    assert result["sndr_db"] == pytest.approx(dft_sndr_db(quantize(phase)), abs=0.01)
    np.testing.assert_allclose(result["waveform_lsb"], quantize(phase)[phase_order(CYCLES, SAMPLES)] + 0.5)
    np.testing.assert_allclose(result["difference_lsb"], result["waveform_lsb"] - result["fit_lsb"])


def test_measure_reports_the_input_sign():
    upright = measure(quantize(0.7), CYCLES)
    inverted = measure(31 - quantize(0.7), CYCLES)
    assert circular_distance(inverted["phase_rad"], upright["phase_rad"] + np.pi) < 0.01


def test_even_odd_swap_ruins_sndr():
    codes = quantize(0.7)
    swapped = codes.copy()
    swapped[0::2], swapped[1::2] = codes[1::2], codes[0::2]

    good = measure(codes, CYCLES)["sndr_db"]
    bad = measure(swapped, CYCLES)["sndr_db"]
    assert bad == pytest.approx(dft_sndr_db(swapped), abs=0.01)
    assert bad < good - 20


@pytest.mark.parametrize("first, second", [(4, -8), (-8, 4), (8, -4), (-4, 8)])
def test_largest_error_in_both_orders(first, second):
    codes = quantize(0.7)
    early, late = 3, 10  # codes 12 and 14, away from both ends
    codes[early] += first
    codes[late] += second
    result = measure(codes, CYCLES)

    order = list(phase_order(CYCLES, SAMPLES))
    expected_at = order.index(early) if abs(first) > abs(second) else order.index(late)
    assert 7.0 < result["max_error_lsb"] < 9.0
    assert result["max_error_phase_number"] == expected_at
    assert result["sndr_db"] == pytest.approx(dft_sndr_db(codes), abs=0.01)


# BAD CODES
@pytest.mark.parametrize(
    "change, message",
    [
        ((5, -1), "outside 0..31"),
        ((5, 32), "outside 0..31"),
        ((5, 16.5), "not an integer"),
        ((5, np.nan), "not a finite number"),
        ((5, np.inf), "not a finite number"),
    ],
)
def test_bad_code_fails(change, message):
    codes = quantize(0.7).astype(float)
    codes[change[0]] = change[1]
    with pytest.raises(ValueError, match=message):
        measure(codes, CYCLES)


def test_too_few_samples_fail():
    with pytest.raises(ValueError, match="too few samples"):
        measure([10, 20, 15], 1)


def test_length_disagreeing_with_record_fails():
    with pytest.raises(ValueError, match="63 codes given where the record holds 64"):
        measure(quantize(0.7)[:63], CYCLES, SAMPLES)


def test_non_coprime_record_fails():
    with pytest.raises(ValueError, match="not coprime"):
        measure(quantize(0.7), 8)


@pytest.mark.parametrize("codes", [None, ["16"] * 64, [[16] * 8] * 8, [16, None] * 32])
def test_garbled_codes_fail(codes):
    with pytest.raises(ValueError):
        check_codes(codes, SAMPLES)


def test_constant_codes_fail():
    with pytest.raises(ValueError, match="no sine to fit"):
        measure([16] * 64, CYCLES)


# CODES FILE
def write(path, record):
    path.write_text(json.dumps(record))
    return path


def test_read_codes(tmp_path):
    codes = [int(code) for code in quantize(0.7)]
    path = write(tmp_path / "codes.json", {"cycles": 9, "samples": 64, "codes": codes, "corner": "tt"})
    record = read_codes(path)
    assert record["cycles"] == 9 and record["samples"] == 64 and record["corner"] == "tt"
    assert list(record["codes"]) == codes


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such codes file"):
        read_codes(tmp_path / "absent.json")


def test_bad_json_fails():
    with pytest.raises(ValueError, match="not valid JSON"):
        read_codes(CASES / "codes_truncated.json")


def test_missing_key_fails():
    with pytest.raises(ValueError, match="missing key cycles"):
        read_codes(CASES / "codes_missing_cycles.json")


@pytest.mark.parametrize(
    "record, message",
    [
        ({"cycles": 9, "samples": 64, "codes": list(range(32)) * 2 + [0]}, "65 codes given where the record holds 64"),
        ({"cycles": 8, "samples": 64, "codes": list(range(32)) * 2}, "not coprime"),
        ({"cycles": 9, "samples": 64, "codes": "16 17 18"}, "codes must be a list"),
        ({"cycles": 9, "samples": 64, "codes": list(range(31)) + [40] + list(range(32))}, "outside 0..31"),
        ([9, 64], "expected a JSON object"),
    ],
)
def test_garbled_file_fails(tmp_path, record, message):
    path = write(tmp_path / "codes.json", record)
    with pytest.raises(ValueError, match=message):
        read_codes(path)
