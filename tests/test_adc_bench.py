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
def test_fitted_lag_recovers_a_known_delay(lag):
    time = np.linspace(0, 4e-9, 801)
    omega = 2 * math.pi * adc.INPUT_FREQUENCY
    source = 1.4 + 0.3 * np.sin(omega * time + 0.7)
    line = 1.4 + 0.15 * np.sin(omega * (time - lag) + 0.7)
    assert adc.fitted_lag(time, source, line) == pytest.approx(lag, abs=0.2e-12)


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
    with pytest.raises(SystemExit, match="no waveforms"):
        adc.read_waveforms(tmp_path / "absent.dat")


# RECORD
def test_stop_time_covers_the_record_and_the_encoder_latency():
    # 4 ns of reset, then (1 + 16 + 4) clk_half periods of 2 ns
    assert adc.stop_time(32) == pytest.approx(46e-9)
    assert adc.stop_time(64) == pytest.approx(78e-9)


def test_chunks_that_split_a_capture_pair_are_refused():
    assert adc.chunk_samples(2) == 32
    with pytest.raises(SystemExit, match="whole capture pairs"):
        adc.chunk_samples(3)


def synthetic_record(codes, vdd_d=1.2, step=5e-12):
    """clk_half rising at 4.9 ns + 2k ns, ck1 rising at 1.6 ns + k ns, and each capture's two
    words driven onto the code pins after ENCODER_LATENCY further rising clk_half edges."""
    time = np.arange(0, 60e-9, step)
    clk_half = np.where(((time - 4.9e-9) % 2e-9 < 1e-9) & (time > 4.9e-9), vdd_d, 0.0)
    ck1 = np.where(((time - 1.6e-9) % 1e-9 < 0.5e-9) & (time > 1.6e-9), vdd_d, 0.0)
    waves = {"time": time, "v(clk_half)": clk_half, "v(xcore.ck1)": ck1}
    for word in ("c0", "c1"):
        for b in range(5):
            waves[f"v({word}_{b})"] = np.zeros_like(time)
    for pair in range(len(codes) // 2):
        capture = 4.9e-9 + 2e-9 * (adc.FIRST_CAPTURE + pair)
        out = (time > capture + 2e-9 * adc.ENCODER_LATENCY + 0.1e-9) & (time < capture + 2e-9 * (adc.ENCODER_LATENCY + 1) + 0.1e-9)
        for word, code in (("c0", codes[2 * pair]), ("c1", codes[2 * pair + 1])):
            for b in range(5):
                if code >> b & 1:
                    waves[f"v({word}_{b})"][out] = vdd_d
    return waves


def test_record_codes_keep_the_demux_order_and_the_sampling_edges():
    codes = [3, 17, 30, 1, 9, 22]
    values, times = adc.record_codes(synthetic_record(codes), 1.2, len(codes))
    assert values == codes
    # capture 1 is at 6.9 ns, so its even sample is the ck1 edge at 6.6 ns and its odd one 7.6 ns
    assert times[0] == pytest.approx(6.6e-9, abs=10e-12)
    assert times[1] == pytest.approx(7.6e-9, abs=10e-12)
    assert times[2] == pytest.approx(8.6e-9, abs=10e-12)


def test_record_codes_with_the_words_swapped_read_back_swapped():
    codes = [5, 26, 26, 5]
    values, _ = adc.record_codes(synthetic_record(codes), 1.2, len(codes))
    assert values == [5, 26, 26, 5]
    assert values != [26, 5, 5, 26]


def test_a_run_too_short_for_the_encoder_latency_fails():
    waves = synthetic_record([1, 2])
    keep = waves["time"] < 14e-9
    short = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(SystemExit, match="clk_half edges after reset"):
        adc.record_codes(short, 1.2, 2)


# POWER
def power_waves(current_vcc, current_vdd):
    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time, "v(ibias)": np.full_like(time, 0.8)}
    for name, node in zip(adc.SOURCES, adc.VOLTS):
        waves[node] = np.full_like(time, 1.0)
        waves[f"i({name})"] = np.zeros_like(time)
    waves["v(vcc)"][:] = 1.8
    waves["v(vdd_d)"][:] = 1.2
    waves["i(vvcc)"][:] = current_vcc
    waves["i(vvdd)"][:] = current_vdd
    return waves


def test_power_counts_delivered_current_as_positive():
    # 20 mA from vcc and 5 mA from vdd_d, which ngspice reports as negative source currents
    power = adc.average_power(power_waves(-20e-3, -5e-3), 0, 10e-9)
    assert power == pytest.approx(1.8 * 20e-3 + 1.2 * 5e-3 + 50e-6 * 0.8, rel=1e-9)


def test_power_returned_to_a_source_subtracts():
    power = adc.average_power(power_waves(-20e-3, 5e-3), 0, 10e-9)
    assert power == pytest.approx(1.8 * 20e-3 - 1.2 * 5e-3 + 50e-6 * 0.8, rel=1e-9)


def test_power_window_without_points_fails():
    with pytest.raises(SystemExit, match="no waveform points"):
        adc.average_power(power_waves(-1e-3, 0), 20e-9, 30e-9)


# SETTLING RUN
def source_line(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


def test_the_settling_run_ramps_each_source_to_its_starting_value():
    text = adc.deck("h.spice", "n.spice", 1.71, 1.08, 30.0, "tran 0.1n 40n uic", settle=True)
    assert source_line(text, "vvcc").endswith("pwl(0 0 2e-09 1.71)")
    assert source_line(text, "vvdd").endswith("pwl(0 0 2e-09 1.08)")
    assert source_line(text, "iibias").endswith("pwl(0 0 2e-09 5e-05)")
    # the sine at 30 degrees starts half its amplitude above its level
    start = float(source_line(text, "vsig").split()[-1].rstrip(")"))
    assert start == pytest.approx(adc.VCM + adc.AMPLITUDE, rel=1e-8)
    # the clock starts low, ckin 0.1 V below its level and ckinb as far above
    assert source_line(text, "vckin").endswith("pwl(0 0 2e-09 1.35)")
    assert source_line(text, "vckinb").endswith("pwl(0 0 2e-09 1.55)")
    assert source_line(text, "vrst").split()[-1] == "0"
    assert "xencoder" not in text


def test_the_record_keeps_its_sines_reset_and_encoder():
    text = adc.deck("h.spice", "n.spice", 1.8, 1.2, -30.0, "tran 20p 46n")
    assert source_line(text, "vvcc").split()[-1] == "1.8"
    assert source_line(text, "vsig").endswith(f"sin({adc.VCM} {2 * adc.AMPLITUDE} {adc.INPUT_FREQUENCY} 0 0 -30.0)")
    assert source_line(text, "vckin").endswith("sin(1.45 0.1 1000000000.0 1.25e-09 0 -90)")
    assert source_line(text, "vckinb").endswith("sin(1.45 -0.1 1000000000.0 1.25e-09 0 -90)")
    assert "pwl(0 0 4e-09 0 4.03e-09 1.2)" in source_line(text, "vrst")
    assert "xencoder clk_half rst_n" in text



def test_circuit_values_keep_the_circuit_nodes(tmp_path):
    source = tmp_path / "op.ic"
    internal = ".ic v(xcore.xs1.xqa1.t) = 0.09\n.ic v(xcore.xs1.xqa1.s1) = 1e-9\n.ic v(xcore.xs1.xrseg.dt) = 0\n"
    source.write_text("* header\n" + internal + "".join(f".ic v(xcore.xs{k}.pe) = {k * 0.01}\n" for k in range(150)))
    line = adc.circuit_values(source, tmp_path / "guess.spice")
    text = (tmp_path / "guess.spice").read_text().splitlines()
    assert line.startswith(".include ")
    assert text[0] == ".ic v(xcore.xs0.pe) = 0.0" and len(text) == 150
    assert text[-1] == ".ic v(xcore.xs149.pe) = 1.49"
    assert not any(".t)" in row or ".s1)" in row or ".dt)" in row for row in text)


def test_circuit_values_from_a_stub_file_fail(tmp_path):
    source = tmp_path / "op.ic"
    source.write_text("* Intermediate Transient Solution\n.ic v(vcc) = 1.8\n")
    with pytest.raises(SystemExit, match="too few"):
        adc.circuit_values(source, tmp_path / "guess.spice")


def test_mismatch_header_draws_from_the_mismatch_sections_with_its_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerHBT.lib hbt_typ\n"
                      ".lib /kit/cornerDIO.lib dio_tt\n.option seed=1 method=gear\n")
    text = Path(adc.mismatch_header(header, 7, tmp_path / "mismatch.spice")).read_text()
    assert "mos_tt_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert "seed=7" in text and "seed=1" not in text


def test_mismatch_header_without_model_sections_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    with pytest.raises(SystemExit, match="no model section"):
        adc.mismatch_header(header, 1, tmp_path / "mismatch.spice")


# RUN LOGS
@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 2.36577e-09, timestep = 2.5e-23",
    "tran simulation(s) aborted",
    "Error: incomplete or empty netlist",
    "Too many parameters for subcircuit type \"bias\" (instance: xxcore.xbias)",
])
def test_a_failed_run_is_recognised(line):
    log = "Circuit: adc whole circuit at tt\nTotal iterations = 25\n" + line + "\n"
    assert adc.FAILED_RUN.search(log)


def test_a_clean_run_is_not_taken_for_a_failure():
    log = ("Circuit: adc whole circuit at tt\nWarning: singular matrix:  check node q.xcore.xs8.xqy4\n"
           "Total iterations = 4063\nTransient iterations = 4051\nMatrix factor time = 6.38871\n")
    assert not adc.FAILED_RUN.search(log)
