import importlib.util
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "track_offsets.py"
spec = importlib.util.spec_from_file_location("track_offsets", BENCH)
track_offsets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(track_offsets)

MeasurementError = track_offsets.MeasurementError
SLICES = track_offsets.SLICES
SHIFT = np.round(np.arange(-0.015, 0.015 + 5e-5, 1e-4), 7)


def latch_difference(shift, threshold, gain=20.0, swing=0.08, sign=1):
    """Track-mode v(mp) - v(mn), a tanh through zero at the given shift."""
    return sign * swing * np.tanh(gain * (shift - threshold) / swing)


def sweep_table(offsets, tap_shifts):
    """Sweep table of 31 slices whose thresholds sit at tap + offset."""
    columns = [SHIFT]
    for offset, tap_shift in zip(offsets, tap_shifts):
        input_minus_tap = SHIFT - tap_shift
        columns.append(latch_difference(input_minus_tap, offset))
        columns.append(input_minus_tap)
    return np.column_stack(columns)


def write_table(path, table):
    header = "v-sweep " + " ".join(track_offsets.column_names())
    rows = [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join([header] + rows) + "\n")


def known_offsets():
    rng = np.random.default_rng(7)
    return rng.normal(0, 1e-3, SLICES), rng.uniform(-5e-3, 5e-3, SLICES)


# CROSSING
@pytest.mark.parametrize("sign", [1, -1])
def test_linear_crossing_is_exact(sign):
    x = np.linspace(-0.01, 0.01, 201)
    y = sign * 3.0 * (x - 1.234e-3)
    assert track_offsets.crossing(y, x) == pytest.approx(1.234e-3, abs=1e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_curved_crossing_within_a_fraction_of_the_step(sign):
    threshold = -2.37e-3
    y = latch_difference(SHIFT, threshold, sign=sign)
    assert track_offsets.crossing(y, SHIFT) == pytest.approx(threshold, abs=1e-6)


def test_crossing_interpolates_the_value_column():
    x = np.linspace(0, 1, 11)
    y = x - 0.43
    z = 2.0 * x + 1.0
    assert track_offsets.crossing(y, z) == pytest.approx(1.86, abs=1e-12)


def test_zero_on_a_sweep_point():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
    assert track_offsets.crossing(y, x) == pytest.approx(2.0, abs=1e-12)


@pytest.mark.parametrize("y", [np.linspace(0.1, 1.0, 20), np.linspace(-1.0, -0.1, 20)])
def test_no_crossing_fails(y):
    with pytest.raises(MeasurementError, match="does not cross"):
        track_offsets.crossing(y, np.arange(20.0))


def test_two_crossings_fail():
    x = np.linspace(-1, 1, 41)
    with pytest.raises(MeasurementError, match="2 times"):
        track_offsets.crossing(x * x - 0.25, x)


def test_not_finite_fails():
    y = np.linspace(-1, 1, 21)
    y[5] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        track_offsets.crossing(y, np.arange(21.0))


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError, match="equal"):
        track_offsets.crossing(np.linspace(-1, 1, 21), np.arange(20.0))


# SLICE OFFSETS
def test_offsets_of_31_slices_are_recovered(tmp_path):
    offsets, tap_shifts = known_offsets()
    path = tmp_path / "sweep.txt"
    write_table(path, sweep_table(offsets, tap_shifts))
    measured = track_offsets.slice_offsets(track_offsets.read_sweep(path))
    np.testing.assert_allclose(measured, offsets, atol=2e-6)


def test_a_slice_without_crossing_is_named():
    offsets, tap_shifts = known_offsets()
    offsets[12] = 0.05
    with pytest.raises(MeasurementError, match="slice 13"):
        track_offsets.slice_offsets(sweep_table(offsets, tap_shifts))


# STATISTICS
def test_sigma_mean_and_worst_known():
    result = track_offsets.statistics([1e-3, -1e-3, 3e-3, 1e-3])
    assert result["mean"] == pytest.approx(1e-3)
    assert result["sigma"] == pytest.approx(np.sqrt(8e-6 / 3))
    assert result["worst"] == pytest.approx(3e-3)


@pytest.mark.parametrize("values, worst", [
    ([3e-3, -5e-3], -5e-3),
    ([-5e-3, 3e-3], -5e-3),
    ([5e-3, -3e-3], 5e-3),
    ([-3e-3, 5e-3], 5e-3),
])
def test_worst_keeps_sign_in_both_orders(values, worst):
    assert track_offsets.statistics(values)["worst"] == pytest.approx(worst)


def test_sigma_over_all_samples():
    samples = np.array([[1e-3, -1e-3], [2e-3, -2e-3]])
    assert track_offsets.statistics(samples)["sigma"] == pytest.approx(np.sqrt(10e-6 / 3))


@pytest.mark.parametrize("values", [[1e-3], [1e-3, np.nan]])
def test_too_few_or_not_finite_fail(values):
    with pytest.raises(MeasurementError):
        track_offsets.statistics(values)


# SWEEP TABLE
def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no sweep table"):
        track_offsets.read_sweep(tmp_path / "sweep.txt")


def test_empty_table_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(MeasurementError, match="empty"):
        track_offsets.read_sweep(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_table(path, sweep_table(*known_offsets()))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=":41: unparsed"):
        track_offsets.read_sweep(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_table(path, sweep_table(*known_offsets()))
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:-3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="fields where"):
        track_offsets.read_sweep(path)


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    write_table(path, sweep_table(*known_offsets()))
    text = path.read_text().replace("v(xs2.mp)-v(xs2.mn)", "v(xs2.mn)-v(xs2.mp)", 1)
    path.write_text(text)
    with pytest.raises(MeasurementError, match="header"):
        track_offsets.read_sweep(path)


def test_nan_value_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    table = sweep_table(*known_offsets())
    table[10, 7] = np.nan
    write_table(path, table)
    with pytest.raises(MeasurementError, match="not finite"):
        track_offsets.read_sweep(path)


def test_downward_sweep_is_turned_round(tmp_path):
    offsets, tap_shifts = known_offsets()
    path = tmp_path / "sweep.txt"
    write_table(path, sweep_table(offsets, tap_shifts)[::-1])
    table = track_offsets.read_sweep(path)
    assert np.all(np.diff(table[:, 0]) > 0)
    np.testing.assert_allclose(track_offsets.slice_offsets(table), offsets, atol=2e-6)


def test_sweep_out_of_order_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    table = sweep_table(*known_offsets())
    table[[20, 21]] = table[[21, 20]]
    write_table(path, table)
    with pytest.raises(MeasurementError, match="not monotonic"):
        track_offsets.read_sweep(path)
