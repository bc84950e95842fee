import numpy as np
import pytest

from flashadc.histogram import MINIMUM_MEAN_HITS, code_counts, linearity

STEPS_PER_LSB = 100


def ramp(transitions, overdrive=2):
    """Codes of a ramp in steps of 1/100 LSB for transition levels given in LSB."""
    level = np.arange(-overdrive * STEPS_PER_LSB, (32 + overdrive) * STEPS_PER_LSB)
    thresholds = np.round(np.asarray(transitions) * STEPS_PER_LSB)
    return np.searchsorted(thresholds, level, side="right")


def ideal_transitions():
    return np.arange(1, 32, dtype=float)


# KNOWN ANSWERS
def test_ideal_ramp_is_linear():
    result = linearity(ramp(ideal_transitions()))
    assert list(result["counts"][1:31]) == [STEPS_PER_LSB] * 30
    np.testing.assert_allclose(result["transition_levels_lsb"], np.arange(1, 32), atol=1e-12)
    np.testing.assert_allclose(result["dnl_lsb"], 0, atol=1e-12)
    np.testing.assert_allclose(result["inl_lsb"], 0, atol=1e-12)
    assert result["lsb_samples"] == STEPS_PER_LSB


@pytest.mark.parametrize("sign", [1, -1])
def test_one_wide_bin(sign):
    transitions = ideal_transitions()
    transitions[10] += sign * 0.5  # transition 11, so bin 10 is 1 + sign / 2 LSB wide
    result = linearity(ramp(transitions))

    expected_dnl = np.zeros(30)
    expected_dnl[9] = sign * 0.5  # code 10
    expected_dnl[10] = -sign * 0.5  # code 11
    expected_inl = np.zeros(31)
    expected_inl[10] = sign * 0.5  # transition 11

    np.testing.assert_allclose(result["dnl_lsb"], expected_dnl, atol=1e-12)
    np.testing.assert_allclose(result["inl_lsb"], expected_inl, atol=1e-12)
    assert result["transition_levels_lsb"][10] == pytest.approx(11 + sign * 0.5)
    assert result["worst_inl_lsb"] == pytest.approx(0.5)
    assert result["worst_inl_transition"] == 11


def test_dnl_is_the_step_of_inl():
    transitions = ideal_transitions() + 0.3 * np.sin(np.arange(31))
    result = linearity(ramp(transitions))
    np.testing.assert_allclose(np.diff(result["inl_lsb"]), result["dnl_lsb"], atol=1e-12)
    assert result["inl_lsb"][0] == 0 and result["inl_lsb"][-1] == pytest.approx(0, abs=1e-12)


def test_end_point_line_ignores_gain_and_offset():
    # Transitions at 0.9 LSB steps from 3.2 LSB, with code 31 still overdriven.
    transitions = 3.2 + 0.9 * np.arange(31)
    result = linearity(ramp(transitions, overdrive=4))
    np.testing.assert_allclose(result["dnl_lsb"], 0, atol=0.02)
    np.testing.assert_allclose(result["inl_lsb"], 0, atol=0.02)
    assert result["lsb_samples"] == pytest.approx(90, abs=0.5)


def test_bend_gives_known_inl():
    # Transitions bent by 0.4 LSB at the middle against the end-point line
    index = np.arange(31)
    transitions = ideal_transitions() + 0.4 * (1 - abs(index - 15) / 15)
    result = linearity(ramp(transitions))
    assert result["worst_inl_lsb"] == pytest.approx(0.4, abs=0.01)
    assert result["worst_inl_transition"] == 16
    assert result["inl_lsb"][15] > 0


def test_missing_code_gives_minus_one():
    transitions = ideal_transitions()
    transitions[19:21] = 20.5  # code 20 never occurs, codes 19 and 21 are 1.5 LSB wide
    result = linearity(ramp(transitions))
    assert result["counts"][20] == 0
    np.testing.assert_allclose(result["dnl_lsb"][17:22], [0, 0.5, -1, 0.5, 0], atol=1e-12)
    assert result["worst_dnl_lsb"] == pytest.approx(1)
    assert result["worst_dnl_code"] == 20


def test_sampled_ramp_is_linear():
    # a continuous ramp from -1.37 to 33.6 LSB, sampled at 1/200 LSB off the threshold grid
    level = -1.37 + np.arange(35 * 200) / 200.0
    codes = np.clip(np.floor(level), 0, 31).astype(int)
    result = linearity(codes)
    np.testing.assert_allclose(result["dnl_lsb"], 0, atol=0.01)
    np.testing.assert_allclose(result["inl_lsb"], 0, atol=0.01)
    assert result["lsb_samples"] == pytest.approx(200, abs=0.1)


def codes_from_counts(counts):
    return np.repeat(np.arange(32), counts)


@pytest.mark.parametrize("wide, narrow", [(10, 11), (11, 10)])
def test_one_wide_code_by_counts(wide, narrow):
    counts = np.full(32, 100)
    counts[[0, 31]] = 300
    counts[wide] = 150
    counts[narrow] = 50
    result = linearity(codes_from_counts(counts)[::-1])

    expected_dnl = np.zeros(30)
    expected_dnl[wide - 1] = 0.5
    expected_dnl[narrow - 1] = -0.5
    np.testing.assert_allclose(result["dnl_lsb"], expected_dnl, atol=1e-12)
    # Transition 11 sits between codes 10 and 11, so it moves up when code 10 is the wide one.
    expected_inl = np.zeros(31)
    expected_inl[10] = 0.5 if wide == 10 else -0.5
    np.testing.assert_allclose(result["inl_lsb"], expected_inl, atol=1e-12)
    assert result["worst_inl_transition"] == 11


# WORST PICK
def transitions_from_widths(widths):
    return np.concatenate([[1.0], 1 + np.cumsum(widths)])


@pytest.mark.parametrize("small_at, large_at", [(5, 20), (20, 5)])
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_in_both_orders(small_at, large_at, sign):
    # DNL of +0.3, -0.1, -0.2 and of -0.45, +0.2, +0.25, with INL peaks of 0.3 and 0.45
    widths = np.ones(30)
    widths[small_at - 1 : small_at + 2] = 1 + sign * np.array([0.3, -0.1, -0.2])
    widths[large_at - 1 : large_at + 2] = 1 + sign * np.array([-0.45, 0.2, 0.25])
    result = linearity(ramp(transitions_from_widths(widths)))

    assert result["dnl_lsb"][small_at - 1] == pytest.approx(sign * 0.3)
    assert result["worst_dnl_lsb"] == pytest.approx(0.45)
    assert result["worst_dnl_code"] == large_at
    assert result["inl_lsb"][small_at] == pytest.approx(sign * 0.3)
    assert result["worst_inl_lsb"] == pytest.approx(0.45)
    assert result["worst_inl_transition"] == large_at + 1


# BAD RAMPS
def test_no_ramp_fails():
    with pytest.raises(ValueError, match="no ramp codes given"):
        linearity(None)


def test_empty_histogram_fails():
    with pytest.raises(ValueError, match="histogram is empty"):
        linearity([])


@pytest.mark.parametrize("bad, message", [(32, "outside 0..31"), (-1, "outside 0..31"), (7.5, "not an integer")])
def test_code_out_of_range_fails(bad, message):
    codes = ramp(ideal_transitions()).astype(float)
    codes[500] = bad
    with pytest.raises(ValueError, match=message):
        linearity(codes)


def test_ramp_not_reaching_the_low_end_fails():
    codes = ramp(ideal_transitions())
    with pytest.raises(ValueError, match="low end"):
        linearity(codes[codes > 0])


def test_ramp_not_reaching_the_high_end_fails():
    codes = ramp(ideal_transitions())
    with pytest.raises(ValueError, match="high end"):
        code_counts(codes[codes < 31])


def test_ramp_without_inner_codes_fails():
    with pytest.raises(ValueError, match="no code between 1 and 30"):
        linearity([0] * 50 + [31] * 50)


@pytest.mark.parametrize("hits", [1, MINIMUM_MEAN_HITS - 1])
def test_too_few_hits_fail(hits):
    counts = np.full(32, hits)
    with pytest.raises(ValueError, match="hits on average"):
        linearity(codes_from_counts(counts))


def test_fewest_hits_pass():
    counts = np.full(32, MINIMUM_MEAN_HITS)
    result = linearity(codes_from_counts(counts))
    np.testing.assert_allclose(result["dnl_lsb"], 0, atol=1e-12)


def test_missing_codes_count_towards_the_mean():
    # 15 missing codes and 15 codes with 32 hits still average 16 hits, and DNL reports them
    counts = np.full(32, 32)
    counts[1:31:2] = 0
    result = linearity(codes_from_counts(counts))
    assert result["worst_dnl_lsb"] == pytest.approx(1)


def sine_codes(amplitude, centre=16.0, samples=4096, cycles=1021):
    angle = 2 * np.pi * cycles * np.arange(samples) / samples + 0.1
    return np.clip(np.floor(centre + amplitude * np.sin(angle)), 0, 31).astype(int)


# -0.5 dBFS on the adc bench, just over full scale, and 1.25 times full scale
@pytest.mark.parametrize("amplitude, centre", [(15.4826, 16.0), (16.8, 16.0), (20.0, 16.0), (18.0, 14.5)])
def test_sine_histogram_fails(amplitude, centre):
    with pytest.raises(ValueError, match="looks like a sine"):
        linearity(sine_codes(amplitude, centre))


def bowed_transitions(swing):
    # INL of +swing at transition 8 and -swing at transition 24, straight in between
    inl = np.interp(np.arange(1, 32), [1, 8, 24, 31], [0, swing, -swing, 0])
    return ideal_transitions() + inl


# A sine only widens the outer codes, so a bow the other way passes beyond the limit too.
@pytest.mark.parametrize("swing", [0.45, -0.45, -0.55])
def test_bow_passes(swing):
    result = linearity(ramp(bowed_transitions(swing)))
    assert result["inl_lsb"][7] == pytest.approx(swing, abs=1e-12)
    assert result["inl_lsb"][23] == pytest.approx(-swing, abs=1e-12)


def test_bow_beyond_the_inl_limit_fails():
    with pytest.raises(ValueError, match="looks like a sine"):
        linearity(ramp(bowed_transitions(0.55)))


@pytest.mark.parametrize(
    "codes, message",
    [
        (["5"] * 3200, "must be numbers"),
        (list(range(32)) * 100 + [np.nan], "not a finite number"),
        (list(range(32)) * 100 + [np.inf], "not a finite number"),
        (list(range(32)) * 100 + [33], "outside 0..31"),
        ([list(range(32))] * 100, "flat sequence"),
        ([True, False] * 1600, "must be numbers"),
        (list(range(32)) * 100 + [None], "must be numbers"),
    ],
)
def test_garbled_ramp_fails(codes, message):
    with pytest.raises(ValueError, match=message):
        linearity(codes)
