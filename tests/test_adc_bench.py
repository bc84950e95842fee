import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).parent.parent / "benches" / "adc.py"
spec = importlib.util.spec_from_file_location("adc_bench", BENCH)
adc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(adc)


# CROSSINGS
def test_rising_and_falling_crossings_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.5, 0.0, 1.0])
    # rising through 0.25 at 0.25 and 3.25, falling at 2.5
    assert adc.crossings(time, values, 0.25, rising=True) == pytest.approx([0.25, 3.25])
    assert adc.crossings(time, values, 0.25, rising=False) == pytest.approx([2.5])
    assert adc.any_crossings(time, values, 0.25) == pytest.approx([0.25, 2.5, 3.25])


def test_a_level_never_reached_gives_no_crossing():
    time = np.linspace(0, 1, 5)
    assert adc.crossings(time, np.zeros(5), 0.5).size == 0


# ENCODER PORT
def test_port_margins_known_answer():
    # edges at 1.0 and 3.0; changes at 0.6, 1.3, 2.9, 3.5
    setup, hold = adc.port_margins([1.0, 3.0], [0.6, 1.3, 2.9, 3.5])
    assert setup == pytest.approx(0.1)
    assert hold == pytest.approx(0.3)


@pytest.mark.parametrize("changes", [[0.2, 1.4, 2.7, 3.9], [3.9, 2.7, 1.4, 0.2]])
def test_port_margins_take_the_worst_edge_in_any_order(changes):
    # the second edge has the worse setup (0.3), the first the worse hold (0.4)
    setup, hold = adc.port_margins([1.0, 3.0], changes)
    assert setup == pytest.approx(0.3)
    assert hold == pytest.approx(0.4)


def test_port_margins_without_changes_on_both_sides_fail():
    with pytest.raises(SystemExit, match="no data change on one side"):
        adc.port_margins([1.0], [1.5, 2.0])
    with pytest.raises(SystemExit, match="no clock edge or no data change"):
        adc.port_margins([], [1.0])


# INPUT LAG
@pytest.mark.parametrize("lag", [40e-12, -15e-12])
def test_fitted_input_lag_recovers_a_known_delay(lag):
    time = np.linspace(0, 4e-9, 801)
    omega = 2 * math.pi * adc.INPUT_FREQUENCY
    waves = {"time": time,
             "v(sig)": 1.4 + 0.3 * np.sin(omega * time + 0.7),
             "v(xcore.vin16)": 1.4 + 0.15 * np.sin(omega * (time - lag) + 0.7)}
    assert adc.fitted_input_lag(waves) == pytest.approx(lag, abs=0.2e-12)


# FILES
def test_waveform_text_maps_branch_currents(tmp_path):
    path = tmp_path / "adc.dat"
    rows = "\n".join(f" {t:e} {0.5 * t:e} {-1e-3:e}" for t in np.linspace(0, 1e-9, 12))
    path.write_text(" time v(vcc) vvcc#branch\n" + rows + "\n")
    waves = adc.read_waveforms(path)
    assert set(waves) == {"time", "v(vcc)", "i(vvcc)"}
    assert waves["i(vvcc)"][3] == pytest.approx(-1e-3)


def test_garbled_waveform_text_fails(tmp_path):
    path = tmp_path / "adc.dat"
    path.write_text(" time v(vcc)\n 0 1.8\n 1e-12 1.8x\n")
    with pytest.raises(ValueError):
        adc.read_waveforms(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        adc.read_waveforms(tmp_path / "absent.dat")
