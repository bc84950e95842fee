import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

BENCH = Path(__file__).parent.parent / "benches" / "sampling_instant.py"
spec = importlib.util.spec_from_file_location("sampling_instant", BENCH)
instant = importlib.util.module_from_spec(spec)
spec.loader.exec_module(instant)

OMEGA = 2 * math.pi * instant.INPUT_FREQUENCY


# ADC CORE
def test_the_core_gives_31_slices_its_line_and_clock_wires():
    core = instant.parse_core(instant.CORE.read_text())
    assert sorted(core["slices"]) == list(range(1, 32))
    assert core["slices"][16]["vin"] == "vin16"
    assert core["slices"][16]["rhi"] == "tap16"
    assert core["slices"][16]["ck"] == "ck1"
    assert core["input"] == "vin"
    assert sum(instant.branch_counts(core).values()) == 31
    assert len(instant.clock_wires(core)) == 8


def core_text(slices):
    lines = [".subckt adc_core vin vcm gnd", "xterm vin vcm gnd vin_term"]
    for k in slices:
        lines.append(f"xs{k} vin{k} tap{k - 1} tap{k} ck1 ckb1 vbn1 vcc vdd_d gnd t{k} slice")
    return "\n".join(lines + [".ends adc_core"])


def test_a_core_without_all_slices_fails():
    with pytest.raises(SystemExit, match="not 1 to 31"):
        instant.parse_core(core_text(range(1, 31)))


def test_a_slice_with_a_missing_port_fails():
    text = core_text(range(1, 32)).replace("xs7 vin7 tap6 tap7 ck1", "xs7 vin7 tap6 ck1")
    with pytest.raises(SystemExit, match="xs7"):
        instant.parse_core(text)


def test_a_core_without_its_end_fails():
    with pytest.raises(SystemExit, match="no complete subcircuit"):
        instant.parse_core(core_text(range(1, 32)).replace(".ends adc_core", ""))


@pytest.mark.parametrize("text, value", [("40f", 40e-15), ("0.2", 0.2), ("1.5meg", 1.5e6), ("3e-3", 3e-3)])
def test_spice_numbers(text, value):
    assert instant.spice_number(text) == pytest.approx(value)


def test_a_garbled_number_fails():
    with pytest.raises(SystemExit, match="cannot read"):
        instant.spice_number("4x0f")


# FILES
def test_node_values_are_read_and_garbled_lines_fail(tmp_path):
    good = tmp_path / "good.nodes"
    good.write_text("* Intermediate Transient Solution\n.ic v(ck1) = 0.25\n.ic v(xs.mp) = 1.7\n")
    assert instant.read_node_values(good) == {"ck1": 0.25, "xs.mp": 1.7}
    bad = tmp_path / "bad.nodes"
    bad.write_text(".ic v(ck1) = 0.25\nck1 0.3\n")
    with pytest.raises(SystemExit, match="unreadable line"):
        instant.read_node_values(bad)
    nan = tmp_path / "nan.nodes"
    nan.write_text(".ic v(ck1) = nan\n")
    with pytest.raises(SystemExit, match="value nan"):
        instant.read_node_values(nan)
    with pytest.raises(SystemExit, match="was not written"):
        instant.read_node_values(tmp_path / "missing.nodes")


def test_a_table_is_read_and_a_missing_column_or_garbled_line_fails(tmp_path):
    path = tmp_path / "table.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n")
    assert instant.read_table(path, ["time", "v(a)"])["v(a)"] == pytest.approx([1, 2])
    with pytest.raises(SystemExit, match="lacks v\\(b\\)"):
        instant.read_table(path, ["v(b)"])
    path.write_text(" time v(a)\n 0 1\n 1e-9 two\n")
    with pytest.raises(SystemExit, match="not numbers"):
        instant.read_table(path, ["time"])


def test_header_parameters_and_a_mismatched_supply_fail_before_any_run(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n.param vdd_d=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    assert instant.header_parameters(header) == {"vdd": 1.8, "vdd_d": 1.2}
    with pytest.raises(SystemExit, match="vdd_d = 1.2, the bench 1.08"):
        instant.measure(header, netlist, 1.8, 1.08, tmp_path / "run")
    with pytest.raises(SystemExit, match="does not exist"):
        instant.measure(tmp_path / "none.spice", netlist, 1.8, 1.2, tmp_path / "run")


# WAVEFORMS
def test_crossings_known_answers():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.5, 0.0, 1.0])
    assert instant.crossings(time, values, 0.25, rising=True) == pytest.approx([0.25, 3.25])
    assert instant.crossings(time, values, 0.25, rising=False) == pytest.approx([2.5])
    with pytest.raises(ValueError, match="fewer than two points"):
        instant.crossings([0.0], [1.0], 0.5)


def probe_waves(edge, pin, direction, decision):
    """ck1 rising through 0.6 V at edge, the pin passing its tap at pin with 0.17 V/ns, and the
    master's differential settling to decision volts after the edge."""
    time = np.arange(0.0, 3.5e-9, 1e-12)
    clock = 0.6 + 0.6 * np.tanh(10 * np.sin(2 * np.pi * (time - edge) / 1e-9))
    clock[time < edge - 1.25e-9] = 0.0
    waves = {"time": time, "v(ck1)": clock}
    for label, sign in instant.TESTS:
        tap = np.full_like(time, 1.4)
        vin = 1.4 + sign * 0.17e9 * (time - pin)
        master = np.where(time > edge, decision * (1 - np.exp(-(time - edge) / 50e-12)), 0.0)
        waves[f"v({label}_vin)"] = vin
        waves[f"v({label}_tap16)"] = tap
        waves[f"v(x{label}_s16.mp)"] = 1.7 + master / 2
        waves[f"v(x{label}_s16.mn)"] = 1.7 - master / 2
    return waves


@pytest.mark.parametrize("label, direction", instant.TESTS)
def test_a_probe_reads_the_second_edge_the_pin_and_a_signed_decision(label, direction):
    waves = probe_waves(edge=2.9e-9, pin=2.8e-9, direction=direction, decision=0.14)
    probe = instant.read_probe(waves, label, direction, 2.79e-9, 1.2)
    assert probe.edge == pytest.approx(2.9e-9, abs=0.1e-12)
    assert probe.pin_crossing == pytest.approx(2.8e-9, abs=0.1e-12)
    assert probe.slope == pytest.approx(direction * 0.17e9, rel=1e-3)
    # mp above mn is the high decision, which is new for the rising test only
    assert probe.new == (direction > 0)
    assert abs(probe.readings[-1]) == pytest.approx(0.14, rel=1e-3)


def test_a_probe_whose_input_never_passes_its_tap_fails():
    waves = probe_waves(edge=2.9e-9, pin=2.8e-9, direction=1, decision=0.14)
    waves["v(rise_vin)"] = np.full_like(waves["time"], 1.2)
    with pytest.raises(SystemExit, match="passes its tap 0 times"):
        instant.read_probe(waves, "rise", 1, 2.79e-9, 1.2)


# EDGES
def test_settled_edges_after_reset():
    edges = [1.9e-9, 2.9e-9, 3.9e-9, 4.9003e-9, 5.9004e-9, 6.9002e-9]
    assert instant.settled_edges(edges, 4.03e-9) == pytest.approx([4.9003e-9, 5.9004e-9, 6.9002e-9])


def test_unsettled_or_too_few_edges_fail():
    with pytest.raises(SystemExit, match="not settled"):
        instant.settled_edges([4.9e-9, 5.9e-9, 6.9015e-9], 4.03e-9)
    with pytest.raises(SystemExit, match="3 needed"):
        instant.settled_edges([3.9e-9, 4.9e-9, 5.9e-9], 4.03e-9)


# SEARCH
class Slice:
    """A decision boundary at a known source crossing time; the master's differential grows from an
    imbalance proportional to the distance from it, read early with a wider linear part."""

    def __init__(self, boundaries):
        self.boundaries = boundaries
        self.runs = 0

    def probe(self, label, crossing):
        distance = self.boundaries[label] - crossing
        width = 40e-12 * np.exp(-instant.READ_TIMES / 60e-12) + 0.02e-12
        readings = 0.14 * np.tanh(distance / width)
        return instant.Probe(crossing, crossing + 6e-12, 2.9e-9, readings, 0.17e9)

    def evaluate(self, planned):
        self.runs += 1
        return {label: self.probe(label, crossing) for label, crossing in planned.items()}


@pytest.mark.parametrize("rising, falling", [(-100.3e-12, -97.8e-12), (-97.8e-12, -100.3e-12),
                                             (-60.4e-12, -60.1e-12), (-180.2e-12, -181.9e-12)])
def test_the_search_closes_each_bracket_on_its_own_boundary(rising, falling):
    reference = 2.9e-9
    model = Slice({"rise": reference + rising, "fall": reference + falling})
    found, runs = instant.search(model.evaluate, reference, reference - 0.6e-9, reference + 0.45e-9)
    assert runs == model.runs <= 11
    for label, expected in (("rise", rising), ("fall", falling)):
        new, old = found[label]
        assert new.crossing <= reference + expected <= old.crossing
        assert old.crossing - new.crossing <= instant.RESOLUTION * 1.001
        crossing, delay = instant.boundary(new, old)
        assert crossing - reference == pytest.approx(expected, abs=0.5e-12)
        assert delay == pytest.approx(6e-12)


def test_a_boundary_outside_the_window_fails():
    reference = 2.9e-9
    model = Slice({"rise": reference - 0.7e-9, "fall": reference - 0.7e-9})
    with pytest.raises(SystemExit, match="outside"):
        instant.search(model.evaluate, reference, reference - 0.6e-9, reference + 0.45e-9)


def test_decisions_against_the_order_of_their_crossings_fail():
    readings = np.full(instant.READ_TIMES.size, 0.1)
    new = instant.Probe(2.85e-9, 0, 0, readings, 0)
    old = instant.Probe(2.80e-9, 0, 0, -readings, 0)
    with pytest.raises(SystemExit, match="later than one with the old"):
        instant.bracket([new, old])
    assert instant.bracket([new, old], strict=False) == (new, old)


def test_the_estimate_is_the_interpolated_zero_of_the_differential():
    time = instant.READ_TIMES
    new = instant.Probe(2.80e-9, 0, 0, np.where(time > 0, 0.03, 0.0), 0)
    old = instant.Probe(2.84e-9, 0, 0, np.where(time > 0, -0.01, 0.0), 0)
    # +30 mV and -10 mV put the zero three quarters of the way
    assert instant.boundary_estimate(new, old) == pytest.approx(2.83e-9)
    saturated = instant.Probe(2.80e-9, 0, 0, np.full(time.size, 0.1), 0)
    assert instant.boundary_estimate(saturated, old) is None


def test_a_narrow_common_bracket_hands_each_test_to_bisection():
    readings = np.full(instant.READ_TIMES.size, 0.1)
    rise = [instant.Probe(2.800e-9, 0, 0, readings, 0), instant.Probe(2.806e-9, 0, 0, -readings, 0)]
    fall = [instant.Probe(2.803e-9, 0, 0, readings, 0)]
    everyone = rise + fall
    assert instant.plan(rise, everyone, 0, 5) == pytest.approx(2.803e-9)
    # the falling test has no probe with the old decision yet, so it steps past the common one
    assert instant.plan(fall, everyone, 1, 5) == pytest.approx(2.806e-9 + instant.FINE / 2)
    closed = [instant.Probe(2.8030e-9, 0, 0, readings, 0), instant.Probe(2.8038e-9, 0, 0, -readings, 0)]
    assert instant.plan(closed, everyone + closed, 0, 6) is None


# INPUT ADMITTANCE
def ramp_waves(capacitance, current):
    """Currents into a load with known capacitance(v) and static current(v) on the ramps of both modes."""
    windows, stop = instant.ramp_windows()
    low, high, slope, _ = instant.ramp_levels()
    time = np.linspace(0, stop, 20001)
    level = np.full_like(time, low)
    load = np.zeros_like(time)
    for mode in instant.MODES:
        for (start, end), sign in zip(windows[mode], (1, -1)):
            inside = (time >= start) & (time <= end)
            elapsed = time[inside] - start
            level[inside] = low + slope * elapsed if sign > 0 else high - slope * elapsed
        up_end, down_start = windows[mode][0][1], windows[mode][1][0]
        level[(time > up_end) & (time < down_start)] = high
    for mode in instant.MODES:
        for (start, end), sign in zip(windows[mode], (1, -1)):
            inside = (time > start) & (time < end)
            load[inside] = current(level[inside]) + sign * slope * capacitance(level[inside])
    return {"time": time, "v(level)": level, "i(vload)": load}


def test_ramp_currents_give_back_capacitance_and_static_current():
    grid = np.linspace(1.25, 1.55, 31)
    waves = ramp_waves(lambda v: 100e-15 + 200e-15 * (v - 1.4), lambda v: 2e-6 * (v - 1.4))
    _, _, slope, _ = instant.ramp_levels()
    for mode in instant.MODES:
        capacitance, current = instant.charge_and_current(waves, "i(vload)", mode, slope, grid)
        assert capacitance == pytest.approx(100e-15 + 200e-15 * (grid - 1.4), rel=1e-3)
        assert current == pytest.approx(2e-6 * (grid - 1.4), abs=1e-10)


def test_a_grid_beyond_the_ramp_fails():
    waves = ramp_waves(lambda v: 100e-15 + 0 * v, lambda v: 0 * v)
    _, _, slope, _ = instant.ramp_levels()
    with pytest.raises(SystemExit, match="does not span"):
        instant.charge_and_current(waves, "i(vload)", "track", slope, np.linspace(1.0, 1.8, 5))


# INPUT NETWORK
LEVELS = np.linspace(1.1, 1.7, 601)
AMPLITUDE = 0.19


def test_a_constant_capacitance_is_its_own_effective_value():
    admittance = instant.fundamental_admittance(LEVELS, np.full_like(LEVELS, 100e-15), 0 * LEVELS, 1.4, AMPLITUDE)
    assert admittance.imag == pytest.approx(OMEGA * 100e-15, rel=1e-6)
    assert admittance.real == pytest.approx(0, abs=1e-12)


def test_a_capacitance_square_in_the_level_counts_a_quarter_of_its_peak():
    # c2 (v - 1.4)**2 along A sin(theta) with weight 2 cos**2 averages to c2 A**2 / 4
    capacitance = 1e-12 * (LEVELS - 1.4) ** 2
    admittance = instant.fundamental_admittance(LEVELS, capacitance, 0 * LEVELS, 1.4, AMPLITUDE)
    assert admittance.imag == pytest.approx(OMEGA * 1e-12 * AMPLITUDE ** 2 / 4, rel=1e-3)


def test_a_capacitance_odd_about_the_centre_adds_nothing():
    capacitance = 100e-15 + 300e-15 * (LEVELS - 1.4)
    admittance = instant.fundamental_admittance(LEVELS, capacitance, 0 * LEVELS, 1.4, AMPLITUDE)
    assert admittance.imag == pytest.approx(OMEGA * 100e-15, rel=1e-4)


def test_static_currents_give_their_fundamental_conductance():
    linear = instant.fundamental_admittance(LEVELS, 0 * LEVELS, 2e-3 * (LEVELS - 1.4), 1.4, AMPLITUDE)
    assert linear.real == pytest.approx(2e-3, rel=1e-4)
    # k (v - 1.4)**3 gives 3 k A**2 / 4
    cubic = instant.fundamental_admittance(LEVELS, 0 * LEVELS, 1e-2 * (LEVELS - 1.4) ** 3, 1.4, AMPLITUDE)
    assert cubic.real == pytest.approx(3e-2 * AMPLITUDE ** 2 / 4, rel=1e-3)


@pytest.mark.parametrize("levels, capacitance, amplitude, message", [
    (LEVELS[:100], np.full(100, 1e-13), AMPLITUDE, "does not span"),
    (LEVELS, np.full(600, 1e-13), AMPLITUDE, "differ in length"),
    (LEVELS, np.where(LEVELS > 1.5, np.nan, 1e-13), AMPLITUDE, "not finite"),
    (LEVELS, np.full(601, 1e-13), -0.1, "not usable"),
    (LEVELS[::-1], np.full(601, 1e-13), AMPLITUDE, "do not rise"),
])
def test_unusable_tables_fail(levels, capacitance, amplitude, message):
    with pytest.raises(SystemExit, match=message):
        instant.fundamental_admittance(levels, capacitance, np.zeros(len(levels)), 1.4, amplitude)


def test_taps_are_interpolated_linearly_and_not_beyond():
    values = instant.interpolate_taps({1: 1 + 2j, 11: 3 + 12j}, range(1, 12))
    assert values[6] == pytest.approx(2 + 7j)
    with pytest.raises(SystemExit, match="reach beyond"):
        instant.interpolate_taps({1: 1j, 11: 2j}, range(1, 13))


def single_pin_core(line_resistance):
    return {"input": "vin", "vcm": "vcm", "slices": {16: {"vin": "vin16"}},
            "resistors": [("vin", "vin16", line_resistance)], "capacitors": [("vin16", "gnd", 8e-15)]}


def test_the_lag_of_a_single_pole_is_its_phase_delay():
    # 50 ohm source, 50 ohm termination to a 2 ohm vcm source and 3 pF at the pin
    capacitance = 3e-12
    core = single_pin_core(1e-6)
    lag, gain = instant.line_lag(core, {16: 1j * OMEGA * (capacitance - 8e-15)}, 1 / 50, "vin16")
    resistance = 50 * 52 / 102
    assert lag == pytest.approx(math.atan(OMEGA * resistance * capacitance) / OMEGA, rel=1e-4)
    assert lag == pytest.approx(76.36e-12, abs=0.05e-12)
    assert gain == pytest.approx(52 / 102 / math.hypot(1, OMEGA * resistance * capacitance), rel=1e-4)


def test_more_capacitance_gives_more_lag_and_a_line_resistor_adds_its_own():
    core = single_pin_core(1e-6)
    small, _ = instant.line_lag(core, {16: 1j * OMEGA * 1e-12}, 1 / 50, "vin16")
    large, _ = instant.line_lag(core, {16: 1j * OMEGA * 2e-12}, 1 / 50, "vin16")
    assert large == pytest.approx(2 * small, rel=0.01)
    longer, _ = instant.line_lag(single_pin_core(10.0), {16: 1j * OMEGA * 1e-12}, 1 / 50, "vin16")
    assert longer - small == pytest.approx(10.0 * 1e-12, rel=0.02)


def test_the_core_line_reaches_every_slice_and_a_missing_one_fails():
    core = instant.parse_core(instant.CORE.read_text())
    slices = {k: 1j * OMEGA * 100e-15 for k in range(1, 32)}
    lag, _ = instant.line_lag(core, slices, 1 / 50, "vin16")
    # 31 x 108 fF behind about 25.5 ohm
    assert lag == pytest.approx(25.5 * 31 * 108e-15, rel=0.05)
    del slices[7]
    with pytest.raises(SystemExit, match=r"no admittance for slices \[7\]"):
        instant.line_lag(core, slices, 1 / 50, "vin16")
    broken = dict(core, resistors=[r for r in core["resistors"] if r[:2] != ("vin30", "vin31")])
    with pytest.raises(SystemExit, match="does not reach"):
        instant.line_lag(broken, {k: 1j * OMEGA * 100e-15 for k in range(1, 32)}, 1 / 50, "vin16")
