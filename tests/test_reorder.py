import numpy as np
import pytest

from flashadc.reorder import check_numbers, phase_numbers, phase_order, pickup_step, reorder


# THESIS EXAMPLES
def test_three_cycles_in_sixteen_samples():
    # Characterization and Analysis Methods of Analog-to-Digital Converters, section 3.1
    assert pickup_step(3, 16) == (11, -2)
    assert list(phase_numbers(3, 16)) == [0, 3, 6, 9, 12, 15, 2, 5, 8, 11, 14, 1, 4, 7, 10, 13]


def test_cyclic_pickup_matches_table_3_2():
    # Lines printed by the reordering script of table 3.2 for 16 input lines 0..15
    order = phase_order(3, 16)
    assert list(order) == [0, 11, 6, 1, 12, 7, 2, 13, 8, 3, 14, 9, 4, 15, 10, 5]
    assert list(reorder(np.arange(16), 3, 16)) == list(order)


def test_sampling_rectangle_of_table_3_1():
    assert pickup_step(3, 14) == (5, -1)
    rows = phase_numbers(3, 14)
    assert list(rows[0:5]) == [0, 3, 6, 9, 12]
    assert list(rows[5:10]) == [1, 4, 7, 10, 13]
    assert list(rows[10:14]) == [2, 5, 8, 11]


@pytest.mark.parametrize("cycles, samples", [(9, 64), (3, 16), (1, 3), (2, 3), (63, 64), (127, 1024), (21, 55)])
def test_pickup_step_solves_the_diophantine_equation(cycles, samples):
    u, v = pickup_step(cycles, samples)
    assert 0 <= u < samples
    assert u * cycles + v * samples == 1
    assert sorted(phase_order(cycles, samples)) == list(range(samples))
    assert list(phase_numbers(cycles, samples)[phase_order(cycles, samples)]) == list(range(samples))


# PHASE ORDER
def test_reordered_phase_rises_by_one_step():
    cycles, samples = 9, 64
    phase = (cycles * np.arange(samples) / samples + 0.3 / samples) % 1
    reordered = reorder(phase, cycles, samples)
    assert np.all(np.diff(reordered) > 0)
    np.testing.assert_allclose(np.diff(reordered), 1 / samples, atol=1e-12)


def test_reordered_sine_is_one_period():
    cycles, samples = 9, 64
    start = 0.7
    sine = np.sin(2 * np.pi * cycles * np.arange(samples) / samples + start)
    reordered = reorder(sine, cycles, samples)
    np.testing.assert_allclose(reordered, np.sin(2 * np.pi * np.arange(samples) / samples + start), atol=1e-12)


def test_time_reversed_record_reorders_backwards():
    cycles, samples = 9, 64
    ramp = np.arange(samples)
    forward = reorder(ramp, cycles, samples)
    backward = reorder(ramp, samples - cycles, samples)
    assert list(backward) == [forward[0]] + list(forward[:0:-1])


# BAD INPUT
@pytest.mark.parametrize(
    "cycles, samples, message",
    [
        (8, 64, "not coprime"),
        (6, 9, "not coprime"),
        (1, 2, "at least 3"),
        (0, 64, "1..63"),
        (-9, 64, "1..63"),
        (64, 64, "1..63"),
        (73, 64, "1..63"),
        (9.0, 64, "integer"),
        (9, "64", "integer"),
        (True, 64, "integer"),
    ],
)
def test_bad_numbers_fail(cycles, samples, message):
    with pytest.raises(ValueError, match=message):
        check_numbers(cycles, samples)
    with pytest.raises(ValueError, match=message):
        pickup_step(cycles, samples)


@pytest.mark.parametrize("length", [0, 63, 65])
def test_wrong_length_fails(length):
    with pytest.raises(ValueError, match="must hold 64 samples"):
        reorder(np.zeros(length), 9, 64)


def test_non_coprime_sequence_fails():
    with pytest.raises(ValueError, match="not coprime"):
        reorder(np.zeros(64), 8, 64)
