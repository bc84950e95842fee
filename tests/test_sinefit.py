import json
from pathlib import Path

import numpy as np
import pytest

from flashadc.reorder import phase_order
from flashadc.sinefit import (
    check_codes,
    fit_sine,
    ideal_codes,
    ideal_sndr_db,
    measure,
    phase_extremes,
    read_codes,
    worst_phase,
)

CASES = Path(__file__).parent / "cases"
CYCLES = 9
SAMPLES = 64
PERIOD = 2 * np.pi / SAMPLES
AMPLITUDE = 0.2 / 0.0125 * 10 ** (-0.5 / 20)  # -0.5 dBFS in LSB
CENTRE = 16.0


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
