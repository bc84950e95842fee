import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flashadc.waves import crossings  # noqa: E402

CORE = ROOT / "cells" / "adc_core.spice"
PREFIX = "instant_"

# BENCH CONVENTIONS
# as in benches/adc.py
CLOCK_PERIOD = 1e-9
CLOCK_LEVEL = 1.45
CLOCK_AMPLITUDE = 0.1
CLOCK_DELAY = 1.25e-9
VRB = 1.2
VRT = 1.6
VCM = 1.4
REFERENCE_SOURCE = 2.0
VCM_SOURCE = 2.0
INPUT_SOURCE = 50.0
BIAS_CURRENT = 50e-6
RESET_END = 4e-9
RESET_RISE = 30e-12
RESET_SOURCE = 100.0
OUTPUT_LOAD = 20e-15
INPUT_FREQUENCY = 9 / 64 / CLOCK_PERIOD
AMPLITUDE = 0.2 * 10 ** (-0.5 / 20)
MAX_STEP = 20e-12

# TEST SLICE
TAP = 16
BRANCH = 1
SEGMENTS = 32
GROUPS = ("vbn0", "vbn1", "vbn2", "vbn3")
SLICES_PER_GROUP = 8
TESTS = (("rise", 1), ("fall", -1))

# BRANCH LOADS
# steering gates of a slice, sources and drains held near their levels in a running slice
CLOCK_GATES = (("ck", 4e-6), ("ck", 2e-6), ("ckb", 4e-6), ("ckb", 2e-6))
LOAD_SOURCE = 0.35
LOAD_DRAIN = 1.0

# DECISION
# The decision is taken at the second rising edge of ck1, after a full-scale opposite decision at
# the first. The master latch holds it until ck falls, so it is read 0.45 ns after the edge.
TEST_EDGE = 2
READ_AFTER = 0.45e-9
STOP_AFTER = 0.5e-9
READ_TIMES = np.arange(0.0, READ_AFTER + 1e-15, 5e-12)
EARLIEST_READ = 60e-12
LINEAR = 40e-3
METASTABLE = 5e-3

# EDGES
# The divider starts toggling when reset ends, which moves the edges by up to 2.5 ps at fast_hot,
# so the edges for the bench are taken after that, from an idle run long enough for three of them.
MINIMUM_EDGES = 3
SETTLED_PERIOD = 1e-12
EDGES_STOP = RESET_END + MINIMUM_EDGES * CLOCK_PERIOD + 0.9e-9
IDLE_CROSSING = 1.0

# SEARCH
RESOLUTION = 1e-12
FIRST_PAIR = (-150e-12, -50e-12)
WIDEN = 200e-12
FINE = 8e-12
EARLIEST_CROSSING = 0.4e-9
RUNS = 16

# INPUT ADMITTANCE
MODES = ("track", "latch")
TABLE_TAPS = (1, 6, 11, 16, 21, 26, 31)
RAMP_MARGIN = 1.2
RAMP_HOLD = 0.3e-9
RAMP_STEP = 25e-12
GRID_MARGIN = 1.1
GRID_POINTS = 221
ANGLES = 720


def fail(message):
    raise SystemExit(f"sampling_instant: {message}")


# ADC CORE
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?",
                         text.strip().lower())
    if match is None:
        fail(f"cannot read the number {text!r}")
    scale = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9}[match.group(2)]
    return float(match.group(1)) * scale


def subcircuit(text, name):
    """Ports and element lines of one subcircuit, continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    ports = None
    body = []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = words[2:]
        elif words[0].lower() == ".ends" and ports is not None:
            return ports, body
        elif ports is not None:
            body.append(words)
    fail(f"no complete subcircuit {name} in the core netlist")


def parse_core(text):
    """Slices, input line and clock wires of adc_core."""
    ports, body = subcircuit(text, "adc_core")
    slices = {}
    resistors = []
    capacitors = []
    termination = None
    for words in body:
        name = words[0].lower()
        if name.startswith("x") and words[-1] == "slice":
            match = re.fullmatch(r"xs(\d+)", name)
            if len(words) != 12 or match is None:
                fail(f"slice instance {words[0]} is not xs<k> with the ports vin rlo rhi ck ckb vbn vcc vdd_d gnd q")
            vin, rlo, rhi, ck, ckb = words[1:6]
            slices[int(match.group(1))] = {"vin": vin, "rlo": rlo, "rhi": rhi, "ck": ck, "ckb": ckb}
        elif name.startswith("x") and words[-1] == "vin_term":
            termination = words[1:3]
        elif name.startswith("r") and len(words) >= 4:
            resistors.append((words[1], words[2], spice_number(words[3])))
        elif name.startswith("c") and len(words) >= 4:
            capacitors.append((words[1], words[2], spice_number(words[3])))
    if sorted(slices) != list(range(1, SEGMENTS)):
        fail(f"the core holds slices {sorted(slices)}, not 1 to {SEGMENTS - 1}")
    if termination is None or termination[0] not in ports:
        fail("the core has no vin_term on an input port")
    return {"slices": slices, "resistors": resistors, "capacitors": capacitors,
            "input": termination[0], "vcm": termination[1]}


def clock_wires(core):
    wires = [(a, value) for a, b, value in core["capacitors"] if re.fullmatch(r"ckb?\d", a) and b == "gnd"]
    if len(wires) != 8:
        fail(f"found {len(wires)} clock wire capacitors in the core, not 8")
    return wires


def branch_counts(core):
    counts = {}
    for slice_ in core["slices"].values():
        counts[slice_["ck"]] = counts.get(slice_["ck"], 0) + 1
    return counts


# NGSPICE
def run_ngspice(text, name, folder):
    folder = Path(folder)
    deck = folder / f"{PREFIX}{name}.sp"
    log = folder / f"{PREFIX}{name}.log"
    deck.write_text(text)
    # Each run's own CPU, since the ramp runs beside the probes.
    with open(log, "w") as handle:
        child = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(folder / f"{PREFIX}cpu.log", "a") as ledger:
        ledger.write(f"{name} {cpu:.2f}\n")
    # A failed stepping method is followed by the next one, so only ngspice's final verdicts count.
    output = log.read_text(errors="replace")
    problems = [line for line in output.splitlines()
                if re.search(r"\berror\b|aborted|could not be simulated|timestep too small", line, re.IGNORECASE)]
    if child.returncode != 0 or problems:
        shown = problems[0].strip() if problems else f"exit status {child.returncode}"
        fail(f"ngspice failed in {deck} ({shown}), see {log}")
    return cpu


def read_table(path, names):
    path = Path(path)
    if not path.is_file():
        fail(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"{path} holds a line that is not numbers ({error})")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        fail(f"{path} holds no usable table")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds a value that is not finite")
    columns = {name.lower(): data[:, i] for i, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    return columns


def read_node_values(path):
    """Node voltages from wrnodev, which writes '.ic v(node) = value' lines."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^)]+)\) = (\S+)", line.strip())
        if match is None:
            fail(f"{path} holds the unreadable line {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            fail(f"{path} gives node {match.group(1)} the value {match.group(2)}")
        values[match.group(1).lower()] = value
    if not values:
        fail(f"{path} holds no node voltages")
    return values


def header_parameters(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
        if match:
            values[match.group(1).lower()] = spice_number(match.group(2))
    return values


# WAVEFORMS
def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        fail(f"{instant * 1e9:.3f} ns lies outside the run")
    return float(np.interp(instant, time, values))


# DECKS
def heading(title, header, netlist, nodeset=None):
    text = f"{title}\n.include {header}\n.include {netlist}\n"
    return text + (f".include {nodeset}\n" if nodeset else "")


def supplies():
    return f"""
* SUPPLIES AND BIAS
vvcc vcc 0 {{vdd}}
vvdd vdd_d 0 {{vdd_d}}
iibias 0 ibias {BIAS_CURRENT}
xbias ibias {' '.join(GROUPS)} vbn_clock vcc 0 bias
"""


def clock(core, real_slices):
    lines = [f"""
* CLOCK
vckin ckin_source 0 sin({CLOCK_LEVEL} {CLOCK_AMPLITUDE} {1 / CLOCK_PERIOD:.6g} {CLOCK_DELAY} 0 -90)
vckinb ckinb_source 0 sin({CLOCK_LEVEL} {-CLOCK_AMPLITUDE} {1 / CLOCK_PERIOD:.6g} {CLOCK_DELAY} 0 -90)
rckin ckin_source ckin 50
rckinb ckinb_source ckinb 50
xclock ckin ckinb ck0 ck1 ck2 ck3 ckb0 ckb1 ckb2 ckb3 ckd vbn_clock vcc vdd_d 0 clock_tree
vrst reset_source 0 pwl(0 0 {RESET_END} 0 {RESET_END + RESET_RISE} {{vdd_d}})
rrst reset_source rst_n {RESET_SOURCE}
xdivider ckd rst_n vdd_d 0 clk_half divider

* CLOCK WIRES
* as in adc_core"""]
    for node, value in clock_wires(core):
        lines.append(f"cw{node} {node} 0 {value:.4g}")
    lines.append("\n* BRANCH LOADS")
    lines.append(f"vload_source load_source 0 {LOAD_SOURCE}")
    lines.append(f"vload_drain load_drain 0 {LOAD_DRAIN}")
    for branch, count in sorted(branch_counts(core).items()):
        count -= real_slices if branch == f"ck{BRANCH}" else 0
        if count < 0:
            fail(f"branch {branch} has fewer slices than the deck simulates")
        for k, (phase, width) in enumerate(CLOCK_GATES if count else ()):
            gate = branch.replace("ck", phase)
            lines.append(f"xgate_{branch}_{k} load_drain {gate} load_source 0 sg13_lv_nmos "
                         f"w={width * 1e6:g}u l=0.13u m={count}   ; {count} slices")
    return "\n".join(lines) + "\n"


def group_of(tap):
    return GROUPS[(tap - 1) // SLICES_PER_GROUP]


def ladder(label, slices, clock_nodes):
    """A whole ladder from the 2 ohm references, with real slices at the taps that slices maps to their
    input nodes and ladder_top segments, the slice's own rppd segment, at the others."""
    ck, ckb = clock_nodes
    lines = [f"vvrb_{label} {label}_vrb_source 0 {VRB}",
             f"rvrb_{label} {label}_vrb_source {label}_tap0 {REFERENCE_SOURCE}"]
    for k in range(1, SEGMENTS):
        lower, upper = f"{label}_tap{k - 1}", f"{label}_tap{k}"
        if k in slices:
            lines.append(f"x{label}_s{k} {slices[k]} {lower} {upper} {ck} {ckb} {group_of(k)} vcc vdd_d 0 "
                         f"{label}_q{k} slice")
            lines.append(f"c{label}_q{k} {label}_q{k} 0 {OUTPUT_LOAD}   ; encoder pin and wiring")
        else:
            lines.append(f"x{label}_segment{k} {lower} {upper} 0 ladder_top")
    lines.append(f"x{label}_top {label}_tap{SEGMENTS - 1} {label}_vrt 0 ladder_top")
    lines.append(f"rvrt_{label} {label}_vrt {label}_vrt_source {REFERENCE_SOURCE}")
    lines.append(f"vvrt_{label} {label}_vrt_source 0 {VRT}")
    return "\n".join(lines) + "\n"


def test_slice(label, direction, crossing):
    """The slice at the middle tap on its own ladder, behind its own termination and 50 ohm source.
    The source is the test sine held at its peaks, so the pin passes the tap at the sine's largest
    slope at the crossing time and sat at the opposite full scale before."""
    omega = 2 * math.pi * INPUT_FREQUENCY
    return f"""
* {label.upper()} TEST
{ladder(label, {TAP: f"{label}_vin"}, (f"ck{BRANCH}", f"ckb{BRANCH}"))}vvcm_{label} {label}_vcm_source 0 {VCM}
rvcm_{label} {label}_vcm_source {label}_vcm {VCM_SOURCE}
x{label}_term {label}_vin {label}_vcm 0 vin_term
rsig_{label} {label}_sig {label}_vin {INPUT_SOURCE}
bsig_{label} {label}_sig 0 v = {VCM} {"+" if direction > 0 else "-"} {2 * AMPLITUDE:.6g}*sin(min(max({omega:.9g}*(time - {crossing:.6e}), {-math.pi / 2:.9f}), {math.pi / 2:.9f}))
"""


def probe_deck(header, netlist, core, planned, stop, nodeset, data):
    text = heading("sampling instant, clock tree and one slice a direction", header, netlist, nodeset)
    text += supplies() + clock(core, len(TESTS))
    for label, direction in TESTS:
        text += test_slice(label, direction, planned[label])
    names = " ".join(probe_vectors())
    return text + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
save {names}
tran {MAX_STEP} {stop:.6e}
wrdata {data} {names}
.endc
.end
"""


def starting_guess(header, netlist, core, folder):
    """The probe deck's operating point does not converge from scratch at slow_cold, so the clock part
    and the slice part are solved apart and their node voltages handed to it as a starting guess."""
    folder = Path(folder)
    clock_part = heading("sampling instant, clock part", header, netlist) + supplies() + clock(core, len(TESTS))
    clock_part += f"\n.control\nset num_threads=1\nop\nwrnodev {PREFIX}clock.nodes\n.endc\n.end\n"
    cpu = run_ngspice(clock_part, "clock_op", folder)
    clock_nodes = read_node_values(folder / f"{PREFIX}clock.nodes")
    levels = [clock_nodes.get(f"{name}{BRANCH}") for name in ("ck", "ckb")]
    if None in levels:
        fail(f"the clock part's operating point has no ck{BRANCH} or ckb{BRANCH}")
    slice_part = heading("sampling instant, slice part", header, netlist) + supplies()
    slice_part += f"""
* CLOCK LEVELS
* where the clock part's operating point puts them
vck_hold ck{BRANCH} 0 {levels[0]:.6f}
vckb_hold ckb{BRANCH} 0 {levels[1]:.6f}
"""
    for label, direction in TESTS:
        slice_part += test_slice(label, direction, IDLE_CROSSING)
    slice_part += f"\n.control\nset num_threads=1\nop\nwrnodev {PREFIX}slice.nodes\n.endc\n.end\n"
    cpu += run_ngspice(slice_part, "slice_op", folder)
    guess = dict(clock_nodes)
    for node, value in read_node_values(folder / f"{PREFIX}slice.nodes").items():
        guess.setdefault(node, value)
    path = folder / f"{PREFIX}nodeset.inc"
    path.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in guess.items()))
    return path, guess, cpu


# PROBES
class Probe:
    """One test slice's decision at the test edge. readings holds the master latch's differential at
    READ_TIMES after the edge, signed so that the new decision is positive."""

    def __init__(self, crossing, pin_crossing, edge, readings, slope):
        self.crossing = crossing
        self.pin_crossing = pin_crossing
        self.edge = edge
        self.readings = np.asarray(readings, dtype=float)
        self.slope = slope

    @property
    def new(self):
        return self.readings[-1] > 0

    @property
    def metastable(self):
        return abs(self.readings[-1]) < METASTABLE


def probe_names(label):
    return [f"v({label}_vin)", f"v({label}_tap{TAP})", f"v(x{label}_s{TAP}.mp)", f"v(x{label}_s{TAP}.mn)"]


def probe_vectors():
    return [f"v(ck{BRANCH})"] + [name for label, _ in TESTS for name in probe_names(label)]


def read_probe(waves, label, direction, crossing, vdd_d):
    time = waves["time"]
    edges = crossings(time, waves[f"v(ck{BRANCH})"], vdd_d / 2, rising=True)
    if len(edges) < TEST_EDGE:
        fail(f"the probe run has {len(edges)} rising ck{BRANCH} edges, the test needs {TEST_EDGE}")
    edge = edges[TEST_EDGE - 1]
    vin, tap, master_p, master_n = (waves[name] for name in probe_names(label))
    difference = vin - tap
    passes = crossings(time, difference, 0.0, rising=direction > 0)
    if len(passes) != 1:
        fail(f"the {label} test input passes its tap {len(passes)} times, not once")
    pin = passes[0]
    slope = (value_at(time, difference, pin + 20e-12) - value_at(time, difference, pin - 20e-12)) / 40e-12
    master = master_p - master_n
    readings = [direction * value_at(time, master, edge + delay) for delay in READ_TIMES]
    return Probe(crossing, pin, edge, readings, slope)


# SEARCH
# Both slices search together while their brackets are wide, one probe each side of a common
# estimate, since the rising and the falling boundary lie within a few ps of each other, and each
# alone once their common bracket is narrow. The common estimates interpolate the master's
# differential, which saves about three runs of bisection.
def boundary_estimate(new, old, linear=LINEAR):
    """Crossing time at which the master's differential would be zero, interpolated at the latest read
    time at which both probes are still on its linear part. Read late, the differential has its zero
    at the decision boundary but a narrow linear part; read early, a wide one but an offset zero."""
    start = np.searchsorted(READ_TIMES, EARLIEST_READ)
    usable = [j for j in range(start, len(READ_TIMES))
              if 0 < new.readings[j] < linear and -linear < old.readings[j] < 0]
    if not usable:
        return None
    j = usable[-1]
    share = new.readings[j] / (new.readings[j] - old.readings[j])
    return new.crossing + share * (old.crossing - new.crossing)


def boundary(new, old):
    """Source crossing time at the decision boundary and the pin's delay behind the source there."""
    for probe in (new, old):
        if probe.metastable:
            return probe.crossing, probe.pin_crossing - probe.crossing
    if old.crossing <= new.crossing:
        estimate = (new.crossing + old.crossing) / 2
        return estimate, (new.pin_crossing + old.pin_crossing) / 2 - estimate
    estimate = boundary_estimate(new, old)
    if estimate is None or not new.crossing <= estimate <= old.crossing:
        estimate = (new.crossing + old.crossing) / 2
    share = (estimate - new.crossing) / (old.crossing - new.crossing)
    delay = (1 - share) * (new.pin_crossing - new.crossing) + share * (old.pin_crossing - old.crossing)
    return estimate, delay


def bracket(probes, strict=True):
    """The latest probe with the new decision and the earliest with the old. One slice's decisions must
    follow the order of their crossings but for noise within the resolution; the two slices' together
    need not, since hysteresis parts their boundaries."""
    new = [probe for probe in probes if probe.new]
    old = [probe for probe in probes if not probe.new]
    latest = max(new, key=lambda probe: probe.crossing) if new else None
    earliest = min(old, key=lambda probe: probe.crossing) if old else None
    if strict and latest is not None and earliest is not None and latest.crossing - earliest.crossing > 2 * RESOLUTION:
        fail(f"a probe {(latest.crossing - earliest.crossing) * 1e12:.2f} ps later than one with the old "
             "decision gave the new one")
    return latest, earliest


def common_pair(probes, run):
    """Two crossing times about the estimate of the boundary that both directions share."""
    new, old = bracket(probes, strict=False)
    if new is None:
        pair = (old.crossing - WIDEN, old.crossing - WIDEN / 2)
    elif old is None:
        pair = (new.crossing + WIDEN / 2, new.crossing + WIDEN)
    elif new.crossing >= old.crossing:
        middle = (new.crossing + old.crossing) / 2
        pair = (middle - RESOLUTION, middle + RESOLUTION)
    else:
        width = old.crossing - new.crossing
        estimate = boundary_estimate(new, old)
        if estimate is None:
            estimate = new.crossing + width / 2
        estimate = min(max(estimate, new.crossing + width / 10), old.crossing - width / 10)
        spread = min(max(RESOLUTION / 2, width / 8), estimate - new.crossing, old.crossing - estimate)
        pair = (estimate - spread, estimate + spread)
    # swap sides each run, so each slice gets probes on both
    return pair if run % 2 else pair[::-1]


def plan(own, everyone, slot, run):
    """Next crossing time for one test, None when its bracket is closed. The common pair serves until
    the two slices' bracket is narrow. Each test then bisects its own bracket, since hysteresis parts
    the two boundaries, and the master's differential read before it has regenerated fully puts its
    zero 1 to 2 ps from the decision boundary at fast_hot, too far to interpolate within 1 ps."""
    new, old = bracket(own)
    shared_new, shared_old = bracket(everyone, strict=False)
    if shared_new is None or shared_old is None or shared_old.crossing - shared_new.crossing > FINE:
        return common_pair(everyone, run)[slot]
    if new is None:
        return min(old.crossing, shared_new.crossing) - FINE / 2
    if old is None:
        return max(new.crossing, shared_old.crossing) + FINE / 2
    if old.crossing - new.crossing <= RESOLUTION * (1 + 1e-6) or new.metastable or old.metastable:
        return None
    return (new.crossing + old.crossing) / 2


def search(evaluate, reference, earliest, latest):
    """Brackets of the decision boundary of each test and the number of runs. evaluate takes the
    planned source crossing time of each test and returns each test's probe."""
    probes = {label: [] for label, _ in TESTS}
    planned = {label: reference + offset for (label, _), offset in zip(TESTS, FIRST_PAIR)}
    for run in range(1, RUNS + 1):
        for label, crossing in planned.items():
            if not earliest <= crossing <= latest:
                fail(f"the {label} test's boundary lies outside {(earliest - reference) * 1e12:.0f} to "
                     f"{(latest - reference) * 1e12:.0f} ps of the edge")
        results = evaluate(planned)
        for label, _ in TESTS:
            probes[label].append(results[label])
        everyone = [probe for label in probes for probe in probes[label]]
        done = True
        for slot, (label, _) in enumerate(TESTS):
            crossing = plan(probes[label], everyone, slot, run)
            if crossing is None:
                # A closed test stays at its boundary, so that ck1 keeps the load it had.
                crossing = boundary(*bracket(probes[label]))[0]
            else:
                done = False
            planned[label] = crossing
        if done:
            return {label: bracket(probes[label]) for label in probes}, run
    fail(f"no decision boundary within {RUNS} probe runs")


def settled_edges(edges, after):
    """Edges after a time, if each period among them is the clock's within SETTLED_PERIOD."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges > after]
    if len(edges) < MINIMUM_EDGES:
        fail(f"{len(edges)} ck{BRANCH} edges after {after * 1e9:.2f} ns, {MINIMUM_EDGES} needed")
    worst = np.max(np.abs(np.diff(edges) - CLOCK_PERIOD))
    if worst > SETTLED_PERIOD:
        fail(f"the clock has not settled: a period differs from {CLOCK_PERIOD * 1e9:g} ns by {worst * 1e12:.2f} ps")
    return edges


def find_instants(header, netlist, core, vdd_d, folder, nodeset):
    folder = Path(folder)
    runs = []

    def simulate(planned, stop, name):
        runs.append(run_ngspice(probe_deck(header, netlist, core, planned, stop, nodeset, f"{PREFIX}{name}.dat"),
                                name, folder))
        return read_table(folder / f"{PREFIX}{name}.dat", ["time"] + probe_vectors())

    # EDGES
    waves = simulate({label: IDLE_CROSSING for label, _ in TESTS}, EDGES_STOP, "edges")
    idle = crossings(waves["time"], waves[f"v(ck{BRANCH})"], vdd_d / 2)
    if len(idle) < TEST_EDGE or idle[TEST_EDGE - 1] > RESET_END:
        fail("the test edge does not come before the end of reset")
    reference = idle[TEST_EDGE - 1]
    edges = settled_edges(idle, RESET_END + RESET_RISE)

    # PROBES
    def evaluate(planned):
        waves = simulate(planned, reference + STOP_AFTER, f"probe{len(runs)}")
        return {label: read_probe(waves, label, direction, planned[label], vdd_d) for label, direction in TESTS}

    found, count = search(evaluate, reference, reference - CLOCK_PERIOD + EARLIEST_CROSSING, reference + READ_AFTER)
    return found, edges, reference, count + 1, sum(runs)


# INPUT ADMITTANCE
# The slices' inputs are ramped up and back down over the sine's range at its largest slope with
# the clock lines held in one phase, then in the other, in place of small-signal analyses at a few
# offsets: the operating point of several slices with the distributed bias converges only with
# every input below its tap, and then takes up to two minutes at each level. At the sine's slope
# the ramp also sees the preamp's Miller charge as the sine does. Each slice keeps the level it has
# in the core, since a slice at the top tap meets a given offset at another input level than one at
# the bottom.
def ramp_levels():
    low = VCM - RAMP_MARGIN * AMPLITUDE
    high = VCM + RAMP_MARGIN * AMPLITUDE
    slope = AMPLITUDE * 2 * math.pi * INPUT_FREQUENCY
    return low, high, slope, (high - low) / slope


def ramp_windows():
    """Start and end of the rising and the falling ramp in each mode, and the end of the run. The clock
    lines change phase in the middle of the hold between the modes, with every input below its tap,
    so the master latches the decision that its input gives."""
    _, _, _, rise = ramp_levels()
    windows = {}
    start = RAMP_HOLD
    for mode in MODES:
        windows[mode] = ((start, start + rise), (start + rise + RAMP_HOLD, start + 2 * rise + RAMP_HOLD))
        start += 2 * rise + 2 * RAMP_HOLD
    return windows, start - RAMP_HOLD


def ramp_deck(header, netlist, vdd_d, guess):
    """Slices at a few taps of one ladder, their inputs driven from one ramp through their own 0 V
    sources, which measure their currents, and one termination alone. The run starts with every input
    below its tap, where the operating point converges from the bias's starting guess."""
    bias = [f".nodeset v({node})={value:.6g}" for node, value in guess.items()
            if node.startswith("xbias.") or node in GROUPS or node in ("vbn_clock", "ibias")]
    if not bias:
        fail("the starting guess holds no bias node")
    low, high, _, _ = ramp_levels()
    windows, stop = ramp_windows()
    points = [(0.0, low)]
    for (up_start, up_end), (down_start, down_end) in windows.values():
        points += [(up_start, low), (up_end, high), (down_start, high), (down_end, low)]
    ramp = " ".join(f"{time:.6e} {level:.6f}" for time, level in points)
    switch = windows[MODES[1]][0][0] - RAMP_HOLD / 2
    names = ["v(level)", "i(vterm)"] + [f"i(vvin{k})" for k in TABLE_TAPS]
    text = heading("sampling instant, input ramps in track and in latch mode", header, netlist)
    text += "\n".join(bias) + "\n" + supplies()
    text += f"""
* CLOCK LEVELS
vck_hold table_ck 0 pwl(0 0 {switch:.6e} 0 {switch + 30e-12:.6e} {vdd_d})
vckb_hold table_ckb 0 pwl(0 {vdd_d} {switch:.6e} {vdd_d} {switch + 30e-12:.6e} 0)

* SLICES
{ladder("table", {k: f"table_vin{k}" for k in TABLE_TAPS}, ("table_ck", "table_ckb"))}vlevel level 0 pwl({ramp})
"""
    text += "".join(f"vvin{k} level table_vin{k} 0   ; current into slice {k}\n" for k in TABLE_TAPS)
    return text + f"""
* TERMINATION
vterm level term_in 0
vterm_cm term_cm 0 {VCM}
xterm_alone term_in term_cm 0 vin_term

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit
tran {RAMP_STEP} {stop:.6e}
wrdata {PREFIX}ramp.dat {' '.join(names)}
.endc
.end
"""


def charge_and_current(waves, name, mode, slope, grid):
    """Capacitance and static current at the grid levels from the current into a load on the rising
    and on the falling ramp of one mode: their difference is twice the capacitance times the slope,
    their mean the static current."""
    windows, _ = ramp_windows()
    time, level, current = waves["time"], waves["v(level)"], waves[name]
    branches = []
    for start, end in windows[mode]:
        inside = (time > start) & (time < end)
        if inside.sum() < 10:
            fail(f"the {mode} ramp holds too few points")
        if grid.min() < level[inside].min() or grid.max() > level[inside].max():
            fail("the ramp does not span the sine's range")
        order = np.argsort(level[inside])
        branches.append(np.interp(grid, level[inside][order], current[inside][order]))
    rising, falling = branches
    return (rising - falling) / (2 * slope), (rising + falling) / 2


# INPUT NETWORK
def fundamental_admittance(levels, capacitance, current, centre, amplitude, frequency=INPUT_FREQUENCY):
    """Admittance that the fundamental of centre + amplitude sin(theta) sees in a load that draws
    current(v) + capacitance(v) dv/dt. The cosine part of the fundamental current is omega amplitude
    times the mean of 2 capacitance cos(theta)**2 over a period and the sine part the mean of
    2 current sin(theta), so the phase it gives is right to first order in omega R C."""
    levels, capacitance, current = (np.asarray(values, dtype=float) for values in (levels, capacitance, current))
    if not levels.shape == capacitance.shape == current.shape or levels.ndim != 1 or levels.size < 2:
        fail("the capacitance and current tables differ in length or hold under two levels")
    if not all(np.all(np.isfinite(values)) for values in (levels, capacitance, current)):
        fail("a capacitance or current table holds a value that is not finite")
    if np.any(np.diff(levels) <= 0):
        fail("the table levels do not rise")
    if not (math.isfinite(amplitude) and amplitude > 0 and math.isfinite(centre)):
        fail(f"the sine's amplitude {amplitude} or centre {centre} is not usable")
    if centre - amplitude < levels[0] - 1e-9 or centre + amplitude > levels[-1] + 1e-9:
        fail("the table does not span the sine's range")
    theta = (np.arange(ANGLES) + 0.5) * 2 * np.pi / ANGLES
    path = centre + amplitude * np.sin(theta)
    effective = 2 * np.mean(np.interp(path, levels, capacitance) * np.cos(theta) ** 2)
    conductance = 2 * np.mean(np.interp(path, levels, current) * np.sin(theta)) / amplitude
    return complex(conductance, 2 * math.pi * frequency * effective)


def interpolate_taps(measured, taps):
    """Admittance of every slice, linear in the tap index between the slices measured."""
    known = sorted(measured)
    if len(known) < 2:
        fail("at least two measured taps are needed")
    if min(taps) < known[0] or max(taps) > known[-1]:
        fail(f"taps {min(taps)} to {max(taps)} reach beyond the measured {known[0]} to {known[-1]}")
    values = np.array([measured[k] for k in known], dtype=complex)
    if not np.all(np.isfinite(values)):
        fail("a measured admittance is not finite")
    return {k: complex(np.interp(k, known, values.real), np.interp(k, known, values.imag)) for k in taps}


def node_voltages(nodes, branches, source_node, source_admittance):
    """Linear network driven by a 1 V source through source_admittance into source_node. branches holds
    (a, b, admittance), b None for ground."""
    index = {node: i for i, node in enumerate(nodes)}
    if source_node not in index:
        fail(f"the source node {source_node} is not in the network")
    matrix = np.zeros((len(nodes), len(nodes)), dtype=complex)
    for a, b, admittance in branches:
        if a not in index or (b is not None and b not in index):
            fail(f"the branch from {a} to {b} leaves the network")
        i = index[a]
        matrix[i, i] += admittance
        if b is not None:
            j = index[b]
            matrix[j, j] += admittance
            matrix[i, j] -= admittance
            matrix[j, i] -= admittance
    current = np.zeros(len(nodes), dtype=complex)
    matrix[index[source_node], index[source_node]] += source_admittance
    current[index[source_node]] = source_admittance
    try:
        solution = np.linalg.solve(matrix, current)
    except np.linalg.LinAlgError:
        fail("the input network is singular")
    return {node: solution[index[node]] for node in nodes}


def input_network(core, slice_admittance, termination, frequency=INPUT_FREQUENCY):
    """Nodes and branches of the core's input: its line of resistors and capacitors, each slice's
    admittance at its own pin, the termination to vcm and vcm's 2 ohm source."""
    omega = 2 * math.pi * frequency
    port, vcm = core["input"], core["vcm"]
    pins = {index: slice_["vin"] for index, slice_ in core["slices"].items()}
    line = {port, *pins.values()}
    branches = []
    for a, b, value in core["resistors"]:
        if a in line and b in line:
            if not value > 0:
                fail(f"the line resistor from {a} to {b} is {value} ohm")
            branches.append((a, b, 1 / value))
    for a, b, value in core["capacitors"]:
        if a in line and b == "gnd":
            branches.append((a, None, 1j * omega * value))
    missing = sorted(set(pins) - set(slice_admittance))
    if missing:
        fail(f"no admittance for slices {missing}")
    branches += [(pin, None, slice_admittance[index]) for index, pin in pins.items()]
    branches += [(port, vcm, termination), (vcm, None, 1 / VCM_SOURCE)]
    nodes = sorted(line) + [vcm]
    reached = {port}
    grown = True
    while grown:
        grown = False
        for a, b, _ in branches:
            if b is not None and (a in reached) != (b in reached):
                reached |= {a, b}
                grown = True
    if set(nodes) - reached:
        fail(f"the input line does not reach {sorted(set(nodes) - reached)}")
    return nodes, branches


def line_lag(core, slice_admittance, termination, probe, frequency=INPUT_FREQUENCY):
    """Delay at frequency of the probe node behind the source voltage, and the input port's amplitude
    for a 1 V source."""
    nodes, branches = input_network(core, slice_admittance, termination, frequency)
    voltages = node_voltages(nodes, branches, core["input"], 1 / INPUT_SOURCE)
    if probe not in voltages:
        fail(f"the input network has no node {probe}")
    return -np.angle(voltages[probe]) / (2 * math.pi * frequency), abs(voltages[core["input"]])


def measure_lag(header, netlist, core, vdd_d, folder, guess):
    folder = Path(folder)
    _, _, slope, _ = ramp_levels()
    grid = np.linspace(VCM - GRID_MARGIN * AMPLITUDE, VCM + GRID_MARGIN * AMPLITUDE, GRID_POINTS)
    loads = ["vterm"] + [f"vvin{k}" for k in TABLE_TAPS]
    cpu = run_ngspice(ramp_deck(header, netlist, vdd_d, guess), "ramp", folder)
    waves = read_table(folder / f"{PREFIX}ramp.dat", ["time", "v(level)"] + [f"i({load})" for load in loads])
    # The 0 V sources sit between the ramp and their loads, so their current flows into the load.
    tables = {(mode, load): charge_and_current(waves, f"i({load})", mode, slope, grid)
              for mode in MODES for load in loads}
    probe = core["slices"][TAP]["vin"]
    omega = 2 * math.pi * INPUT_FREQUENCY

    figures = {}
    for name, modes in (("lag", MODES), ("lag_track", MODES[:1]), ("lag_latch", MODES[1:])):
        def admittance(load, amplitude):
            capacitance = np.mean([tables[mode, load][0] for mode in modes], axis=0)
            current = np.mean([tables[mode, load][1] for mode in modes], axis=0)
            return fundamental_admittance(grid, capacitance, current, VCM, amplitude)

        # The slices see the pin's amplitude, which the termination at this corner sets.
        amplitude = AMPLITUDE
        for _ in range(2):
            measured = {k: admittance(f"vvin{k}", amplitude) for k in TABLE_TAPS}
            slices = interpolate_taps(measured, core["slices"])
            termination = admittance("vterm", amplitude)
            lag, gain = line_lag(core, slices, termination, probe)
            amplitude = 2 * AMPLITUDE * gain
        figures[f"{name}_s"] = lag
        if name == "lag":
            figures["slice_capacitance_f"] = sum(value.imag for value in slices.values()) / omega
            figures["termination_ohm"] = 1 / termination.real
            figures["pin_amplitude_v"] = amplitude
    return figures, cpu


# MEASUREMENT
def measure(header, netlist, vdd, vdd_d, folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for path in (header, netlist):
        if not Path(path).is_file():
            fail(f"{path} does not exist")
    parameters = header_parameters(header)
    for name, value in (("vdd", vdd), ("vdd_d", vdd_d)):
        if name not in parameters:
            fail(f"the header {header} sets no parameter {name}")
        if abs(parameters[name] - float(value)) > 1e-9:
            fail(f"the header sets {name} = {parameters[name]:g}, the bench {value}")
    header, netlist = (Path(path).resolve() for path in (header, netlist))
    core = parse_core(CORE.read_text())
    (folder / f"{PREFIX}cpu.log").write_text("")

    nodeset, guess, cpu = starting_guess(header, netlist, core, folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        lag_job = pool.submit(measure_lag, header, netlist, core, vdd_d, folder, guess)
        found, edges, reference, runs, probe_cpu = find_instants(header, netlist, core, vdd_d, folder, nodeset)
        lag, lag_cpu = lag_job.result()
    apertures = {}
    shifts = []
    slopes = []
    for label, _ in TESTS:
        new, old = found[label]
        crossing, delay = boundary(new, old)
        apertures[label] = crossing + delay - reference
        shifts += [new.edge - reference, old.edge - reference]
        slopes += [abs(new.slope), abs(old.slope)]

    result = {
        "edges_s": [float(edge) for edge in edges],
        "aperture_s": float(np.mean(list(apertures.values()))),
        "aperture_rising_s": float(apertures["rise"]),
        "aperture_falling_s": float(apertures["fall"]),
        "aperture_difference_s": float(apertures["rise"] - apertures["fall"]),
        "test_edge_s": float(reference),
        "test_edge_shift_s": float(np.mean(shifts)),
        "pin_slope_v_per_s": float(np.mean(slopes)),
        **{name: float(value) for name, value in lag.items()},
        "probe_runs": runs,
        "cpu_s": float(cpu + probe_cpu + lag_cpu),
        "lag_cpu_s": float(lag_cpu),
    }
    (folder / f"{PREFIX}result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result
