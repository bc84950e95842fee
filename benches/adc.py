import json
import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from flashadc import sinefit  # noqa: E402
from flashadc.headroom import logical_lines  # noqa: E402
from flashadc.parallel import fold  # noqa: E402
from flashadc.waves import crossings  # noqa: E402

# STIMULUS
CLOCK_PERIOD = 1e-9
SAMPLES = 64
CYCLES = 9
INPUT_FREQUENCY = CYCLES / SAMPLES / CLOCK_PERIOD
VRB = 1.2
VRT = 1.6
VCM = 1.4
REFERENCE_SOURCE = 2.0
LADDER = 32 * 5.0
AMPLITUDE = 0.2 * 10 ** (-0.5 / 20)
RESET_END = 4e-9
MAX_STEP = 20e-12
DIGITAL_SETTLE = 0.5e-9

# A 1 GHz sine through 50 ohm, as a lab generator gives it, with rising ckin crossings at
# 1.5 ns + k ns. The ngspice sine holds its start value until its delay, so ckin starts low.
CLOCK_FREQUENCY = 1e9
CLOCK_LEVEL = 1.45
CLOCK_SWING = 0.1
CLOCK_DELAY = 1.25e-9
CLOCK_PHASE = -90

# RECORD
# Each chunk is its own ngspice run from its own settling run, continuing the same sine.
CHUNKS = 2
FIRST_CAPTURE = 1
ENCODER_LATENCY = 4

# START
# Each chunk starts from the state that a settling run reaches: every source ramps from zero to
# its value at the start of the record in 2 ns and is held there for 40 ns, with the clock still
# and the encoder out. The transient then runs with KLU from the circuit nodes of that state,
# given as .ic, so that its own operating point solves only the device-internal nodes. A DC
# operating point of the whole converter failed at some input levels at every corner
# (doc/failures/whole_circuit_start.md, doc/failures/folded_operating_point.md).
SETTLE_RAMP = 2e-9
SETTLE_TIME = 40e-9
SETTLE_STEP = 0.1e-9
# thermal, substrate and resistor-body nodes that wrnodev writes
INTERNAL_NODES = {"t", "s1", "dt"}

# The 2 ohm reference sources take 2.4% of the span, so the ladder's LSB is smaller than 12.5 mV.
LSB = (VRT - VRB) * LADDER / (LADDER + 2 * REFERENCE_SOURCE) / 32
AMPLITUDE_LSB = AMPLITUDE / LSB
CENTRE_LSB = 16.0

TAP_NODES = tuple(f"v(xcore.tap{k})" for k in (8, 16, 24))
THERM_NODES = tuple(f"v(t{k})" for k in range(1, 32))
CODE_NODES = tuple(f"v({word}_{b})" for word in ("c0", "c1") for b in range(5))
SOURCES = ("vvcc", "vvdd", "vvrt", "vvrb", "vvcm", "vckin", "vckinb", "vsig")
BIAS_CURRENT = 50e-6
# power is counted at the pins, so the bench's own source resistors are left out
VOLTS = ("v(vcc)", "v(vdd_d)", "v(vrt)", "v(vrb)", "v(vcm)", "v(ckin)", "v(ckinb)", "v(vin)")


FAILED_RUN = re.compile(r"^\s*(Error|ERROR|Fatal)\b|aborted|Timestep too small|interrupted due to error|"
                        r"Too (few|many) parameters", re.MULTILINE)


def environment_value(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"adc: {name} is not set; run this bench through signoff")
    return value


def chunk_samples(chunks):
    if chunks not in (1, 2, 4) or SAMPLES % (2 * chunks):
        raise SystemExit(f"adc: {chunks} chunks do not split {SAMPLES} samples into whole capture pairs")
    return SAMPLES // chunks


def stop_time(samples):
    # reset, then the clk_half periods up to the one whose words are read last; the first
    # capture comes about 0.9 ns after reset and the words are read 0.5 ns after their edge
    pairs = FIRST_CAPTURE + samples // 2 + ENCODER_LATENCY
    return RESET_END + pairs * 2 * CLOCK_PERIOD


def ramp(value):
    return f"pwl(0 0 {SETTLE_RAMP} {value})"


def waveform(level, amplitude, frequency, delay, phase_degrees, settle):
    """A sine source, or in a settling run a ramp to the value the sine starts from."""
    if settle:
        return ramp(f"{level + amplitude * math.sin(math.radians(phase_degrees)):.9g}")
    return f"sin({level} {amplitude} {frequency} {delay} 0 {phase_degrees})"


def deck(header, netlist, vdd, vdd_d, phase_degrees, control, start="", options="", settle=False):
    """The converter on the bench. A settling run ramps every source to its value at the start of
    the record and holds it there, keeps the reset low and leaves the encoder out."""
    taps = " ".join(f"t{k}" for k in range(1, 32))
    codes = " ".join(f"c0_{b}" for b in range(5)) + " " + " ".join(f"c1_{b}" for b in range(5))

    def level(value):
        return ramp(value) if settle else value

    signal = waveform(VCM, 2 * AMPLITUDE, INPUT_FREQUENCY, 0, phase_degrees, settle)
    clock = waveform(CLOCK_LEVEL, CLOCK_SWING, CLOCK_FREQUENCY, CLOCK_DELAY, CLOCK_PHASE, settle)
    clock_bar = waveform(CLOCK_LEVEL, -CLOCK_SWING, CLOCK_FREQUENCY, CLOCK_DELAY, CLOCK_PHASE, settle)
    reset = "0" if settle else f"pwl(0 0 {RESET_END} 0 {RESET_END + 30e-12} {vdd_d})"
    encoder = "" if settle else f"xencoder clk_half rst_n {taps} {codes} vdd_d 0 encoder_cosim"

    return f"""adc whole circuit at {os.environ.get('SIGNOFF_CORNER', 'unknown')}
.include {header}
.include {netlist}
.include {ROOT}/cells/adc_core.spice
.include {ROOT}/benches/encoder_cosim.inc
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["./encoder.vvp"] delay=1e-12
{options}
{start}

* SUPPLIES AND REFERENCES
vvcc vcc 0 {level(vdd)}
vvdd vdd_d 0 {level(vdd_d)}
vvrt vrt_source 0 {level(VRT)}
rvrt vrt_source vrt {REFERENCE_SOURCE}
vvrb vrb_source 0 {level(VRB)}
rvrb vrb_source vrb {REFERENCE_SOURCE}
vvcm vcm_source 0 {level(VCM)}
rvcm vcm_source vcm 2
iibias 0 ibias {level(BIAS_CURRENT)}

* INPUT
* The 50 ohm source sees the 50 ohm termination, so its open-circuit swing is twice the pin's.
vsig sig 0 {signal}
rsig sig vin 50

* CLOCK AND RESET
vckin ckin_source 0 {clock}
vckinb ckinb_source 0 {clock_bar}
rckin ckin_source ckin 50
rckinb ckinb_source ckinb 50
vrst reset_source 0 {reset}
rrst reset_source rst_n 100

* CONVERTER
xcore vin vcm vrt vrb ckin ckinb ibias rst_n vcc vdd_d 0 {taps} clk_half adc_core
{encoder}
* encoder input pins and wiring
{chr(10).join(f"ct{k} t{k} 0 20f" for k in range(1, 32))}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def run_ngspice(deck_text, name):
    path = Path(name + ".sp")
    path.write_text(deck_text)
    with open(name + ".log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=log, stderr=subprocess.STDOUT)
    text = Path(name + ".log").read_text(errors="replace")
    if done.returncode != 0 or FAILED_RUN.search(text):
        raise SystemExit(f"adc: ngspice failed in {name}, see {Path(name + '.log').resolve()}")


def mismatch_header(header, seed, name):
    lines = []
    changed = 0
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if (len(words) == 3 and words[0].lower() == ".lib" and not words[2].endswith("_mismatch")
                and words[2].split("_")[0] in ("mos", "res", "cap", "hbt")):
            line = f"{words[0]} {words[1]} {words[2]}_mismatch"
            changed += 1
        elif words and words[0].lower() == ".option":
            line = " ".join(f"seed={seed}" if word.startswith("seed=") else word for word in words)
            if "seed=" not in line:
                line += f" seed={seed}"
        lines.append(line)
    if changed == 0:
        raise SystemExit(f"adc: {header} names no model section to draw mismatch from")
    Path(name).write_text("\n".join(lines) + "\n")
    return str(Path(name).resolve())


def circuit_values(ic_file, name):
    """The node voltages of a settled state as .ic, without device-internal nodes.

    ngspice clears the matrix row of every such node against every other node in each
    iteration it clamps, so the 5,000 thermal, substrate and resistor-body nodes of the
    converter made one iteration take seconds. Those nodes follow the circuit nodes anyway."""
    text = Path(ic_file).read_text()
    lines = []
    for line in text.splitlines():
        if not line.startswith(".ic "):
            continue
        node = line[len(".ic "):].split("=")[0].strip()
        if node.rstrip(")").rsplit(".", 1)[-1] in INTERNAL_NODES:
            continue
        lines.append(line)
    if len(lines) < 100:
        raise SystemExit(f"adc: {ic_file} holds {len(lines)} node voltages, too few for a starting point")
    Path(name).write_text("\n".join(lines) + "\n")
    return f".include {Path(name).resolve()}"


def folded_netlist(netlist, name):
    """The netlist with the slice's parallel copies folded into one instance each, which cuts the
    converter from about 27,000 equations to 9,000 and each iteration's CPU by more than half
    (doc/failures/whole_circuit_time.md). Only a run without mismatch may use it."""
    text, removed = fold(logical_lines(netlist))
    if removed == 0:
        raise SystemExit(f"adc: {netlist} has no parallel copies to fold")
    Path(name).write_text(text)
    print(f"folded_instances = {removed}")
    return str(Path(name).resolve())


def run_chunk(index, header, netlist, vdd, vdd_d, phase_degrees, stop, saves):
    tag = f"chunk{index}"
    control = f"tran {SETTLE_STEP} {SETTLE_TIME} uic\nwrnodev {tag}_settle.ic"
    run_ngspice(deck(header, netlist, vdd, vdd_d, phase_degrees, control, settle=True), f"{tag}_settle")
    start = circuit_values(f"{tag}_settle.ic", f"{tag}_start.spice")

    control = (f"save {' '.join(saves)}\ntran {MAX_STEP} {stop}\nrusage all\n"
               f"wrdata {tag}.dat {' '.join(saves)}")
    run_ngspice(deck(header, netlist, vdd, vdd_d, phase_degrees, control, start=start, options=".options klu"), tag)


def main():
    folder = Path(environment_value("SIGNOFF_DIR"))
    header = str(Path(environment_value("SIGNOFF_HEADER")).resolve())
    netlist = str(Path(environment_value("SIGNOFF_NETLIST")).resolve())
    vdd = float(environment_value("SIGNOFF_VDD"))
    vdd_d = float(environment_value("SIGNOFF_VDD_D"))
    # ADC_CHUNKS=1 runs the record in one piece, to check the stitched record against it, and
    # ADC_MISMATCH_SEED draws one die's mismatch; neither is set in sign-off.
    chunks = int(os.environ.get("ADC_CHUNKS", CHUNKS))
    samples = chunk_samples(chunks)
    os.chdir(folder)
    seed = os.environ.get("ADC_MISMATCH_SEED")
    if seed is not None:
        header = mismatch_header(header, int(seed), "mismatch_header.spice")
    else:
        # the kit draws mismatch once an instance, so a mismatch run keeps every copy
        netlist = folded_netlist(netlist, "folded_cells.spice")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ENCODER BUILD
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("encoder*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", "encoder.vvp", str(ROOT / "benches/encoder_cosim.sv"), *rtl], check=True)

    # SAMPLING INSTANT
    import sampling_instant

    instant = sampling_instant.measure(header, netlist, vdd, vdd_d, str(folder))
    edges = np.asarray(instant["edges_s"], dtype=float)
    if edges.size == 0:
        raise SystemExit("adc: the sampling deck found no settled ck1 edge")
    worst, worst_sndr, best_sndr = sinefit.worst_phase(AMPLITUDE_LSB, CENTRE_LSB, CYCLES, SAMPLES)
    omega = 2 * math.pi * INPUT_FREQUENCY
    effective = edges[0] + instant["aperture_s"] - instant["lag_s"]
    phase = worst - omega * effective
    start = {"phase_rad": phase, "lag_s": instant["lag_s"], "aperture_s": instant["aperture_s"],
             "worst_phase_rad": worst, "worst_sndr_db": worst_sndr, "best_sndr_db": best_sndr, "chunks": chunks}
    Path("start.json").write_text(json.dumps(start, indent=1) + "\n")

    # CHUNKS
    # Chunk c starts c * samples later in the same sine, so its phase moves by omega times that.
    supplies = [f"i({name})" for name in SOURCES]
    saves = ["v(xcore.ck1)", "v(clk_half)", "v(rst_n)", "v(ibias)", "v(sig)", "v(xcore.vin16)", *TAP_NODES,
             *THERM_NODES, *CODE_NODES, *supplies, *VOLTS]
    stop = stop_time(samples)
    with ThreadPoolExecutor(max_workers=chunks) as pool:
        jobs = []
        for index in range(chunks):
            chunk_phase = phase + omega * index * samples * CLOCK_PERIOD
            degrees = math.degrees(chunk_phase % (2 * math.pi))
            jobs.append(pool.submit(run_chunk, index, header, netlist, vdd, vdd_d, degrees, stop, saves))
        for job in jobs:
            job.result()

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    analyse(vdd_d, cpu, chunks)


# CAPTURE MAPPING
def any_crossings(time, values, level):
    return np.sort(np.concatenate([crossings(time, values, level, True), crossings(time, values, level, False)]))


def record_codes(waves, vdd_d, samples):
    """Codes in sample order, and the ck1 edge that took each sample.

    The demux takes sample n on the rising clk_half edge and sample n + 1 on the falling one,
    and both words leave the encoder after ENCODER_LATENCY more rising edges."""
    time = waves["time"]
    half = vdd_d / 2
    captures = crossings(time, waves["v(clk_half)"], half, rising=True)
    captures = captures[captures > RESET_END]
    needed = FIRST_CAPTURE + samples // 2 + ENCODER_LATENCY
    if len(captures) < needed:
        raise SystemExit(f"adc: {len(captures)} clk_half edges after reset, {needed} needed")
    instants = crossings(time, waves["v(xcore.ck1)"], half, rising=True)
    values = []
    times = []
    for j in range(FIRST_CAPTURE, FIRST_CAPTURE + samples // 2):
        at = np.searchsorted(time, captures[j + ENCODER_LATENCY] + DIGITAL_SETTLE)
        if at >= len(time):
            raise SystemExit(f"adc: the run ends before the words of capture {j} leave the encoder")
        for word in ("c0", "c1"):
            bits = [waves[f"v({word}_{b})"][at] > half for b in range(5)]
            values.append(sum(int(bit) << b for b, bit in enumerate(bits)))
        earlier = instants[instants < captures[j] - 0.15e-9]
        if earlier.size == 0:
            raise SystemExit(f"adc: no ck1 edge before capture {j}")
        times += [earlier[-1], earlier[-1] + CLOCK_PERIOD]
    return values, times


def average_power(waves, start, stop):
    """Power delivered by the bench's sources into the converter's pins, in W."""
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise SystemExit("adc: no waveform points in the power window")
    energy = 0.0
    for name, node in zip(SOURCES, VOLTS):
        # ngspice gives a source's current flowing in at its positive terminal, so a source
        # that delivers power has a negative current
        energy -= np.trapezoid(waves[node][window] * waves[f"i({name})"][window], time[window])
    power = energy / (time[window][-1] - time[window][0])
    return power + BIAS_CURRENT * float(np.mean(waves["v(ibias)"][window]))


def port_margins(edges, changes):
    """Smallest time from a data change to the next clock edge, and from an edge to the next change."""
    edges = np.asarray(edges, dtype=float)
    changes = np.sort(np.asarray(changes, dtype=float))
    if edges.size == 0 or changes.size == 0:
        raise SystemExit("adc: no clock edge or no data change to time at the encoder port")
    before = np.searchsorted(changes, edges, side="left") - 1
    after = np.searchsorted(changes, edges, side="right")
    if before.min() < 0 or after.max() >= changes.size:
        raise SystemExit("adc: a clock edge at the encoder port has no data change on one side")
    return float(np.min(edges - changes[before])), float(np.min(changes[after] - edges))


def fitted_lag(time, source, line):
    keep = time > 1e-9
    omega = 2 * math.pi * INPUT_FREQUENCY
    basis = np.column_stack([np.sin(omega * time[keep]), np.cos(omega * time[keep]), np.ones(keep.sum())])
    angles = []
    for values in (source, line):
        sine, cosine, _ = np.linalg.lstsq(basis, values[keep], rcond=None)[0]
        angles.append(math.atan2(cosine, sine))
    return (((angles[0] - angles[1]) + math.pi) % (2 * math.pi) - math.pi) / omega


def read_waveforms(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
    except OSError:
        raise SystemExit(f"adc: no waveforms in {path}") from None
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise SystemExit(f"adc: {path} holds no usable waveforms")
    waves = {}
    for i, name in enumerate(names):
        name = name.lower()
        if name.endswith("#branch"):
            name = f"i({name[:-len('#branch')]})"
        waves[name] = data[:, i]
    return waves


def analyse(vdd_d, cpu, chunks):
    start = json.loads(Path("start.json").read_text())
    samples = chunk_samples(chunks)
    omega = 2 * math.pi * INPUT_FREQUENCY
    half = vdd_d / 2

    values, times = [], []
    powers, movements, setups, holds, lags, sampled = [], [], [], [], [], []
    for index in range(chunks):
        waves = read_waveforms(f"chunk{index}.dat")
        time = waves["time"]
        chunk_values, chunk_times = record_codes(waves, vdd_d, samples)
        values += chunk_values
        times.append(chunk_times)
        window_start, window_stop = chunk_times[0], chunk_times[0] + samples * CLOCK_PERIOD
        powers.append(average_power(waves, window_start, window_stop))
        window = (time >= window_start) & (time <= window_stop)
        movements.append(max(np.max(np.abs(waves[n][window] - np.mean(waves[n][window]))) for n in TAP_NODES))
        # what the comparators see of that movement at their effective sampling instants
        instants = np.asarray(chunk_times) + start["aperture_s"]
        sampled.append(max(np.max(np.abs(np.interp(instants, time, waves[n]) - np.mean(waves[n][window])))
                           for n in TAP_NODES))
        lags.append(fitted_lag(time, waves["v(sig)"], waves["v(xcore.vin16)"]))

        # ENCODER PORT
        edges = any_crossings(time, waves["v(clk_half)"], half)
        edges = edges[(edges > window_start + 0.5e-9) & (edges < window_stop)]
        changes = np.sort(np.concatenate([any_crossings(time, waves[n], half) for n in THERM_NODES]))
        setup, hold = port_margins(edges, changes)
        setups.append(setup)
        holds.append(hold)

    result = sinefit.measure(values, CYCLES, SAMPLES)
    sample_times = [t for chunk in times for t in chunk]
    record = {"cycles": CYCLES, "samples": SAMPLES, "codes": values, "chunks": chunks,
              "corner": os.environ.get("SIGNOFF_CORNER", ""), "sample_times_ns": [t * 1e9 for t in sample_times]}
    Path("codes.json").write_text(json.dumps(record, indent=1) + "\n")

    # SAMPLING PHASE
    # where the ck1 edge of the first sample, less the measured lag, puts the input
    expected = omega * (times[0][0] - lags[0]) + start["phase_rad"]
    fitted = result["phase_rad"]
    aperture = (((fitted - expected + math.pi) % (2 * math.pi)) - math.pi) / omega
    ideal_at_fit = sinefit.ideal_sndr_db(fitted, AMPLITUDE_LSB, CENTRE_LSB, CYCLES, SAMPLES)
    on_worst = abs(ideal_at_fit - start["worst_sndr_db"]) < 1e-6

    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"max_error_lsb = {result['max_error_lsb']:.3f}")
    print(f"power_mw = {np.mean(powers) * 1e3:.3f}")
    print(f"sampling_phase_ps = {sinefit.grid_offset(fitted, start['worst_phase_rad'], SAMPLES) / omega * 1e12:.1f}")
    print(f"on_worst_plateau = {int(on_worst)}")
    print(f"ideal_sndr_db = {ideal_at_fit:.3f}")
    print(f"ideal_worst_sndr_db = {start['worst_sndr_db']:.3f}")
    print(f"ideal_best_sndr_db = {start['best_sndr_db']:.3f}")
    print(f"aperture_ps = {aperture * 1e12:.1f}")
    print(f"aperture_placed_ps = {start['aperture_s'] * 1e12:.1f}")
    print(f"input_lag_ps = {lags[0] * 1e12:.1f}")
    print(f"input_lag_placed_ps = {start['lag_s'] * 1e12:.1f}")
    print(f"tap_movement_mv = {max(movements) * 1e3:.3f}")
    print(f"tap_movement_sampled_mv = {max(sampled) * 1e3:.3f}")
    print(f"port_setup_ns = {min(setups) * 1e9:.3f}")
    print(f"port_hold_ns = {min(holds) * 1e9:.3f}")
    print(f"chunks = {chunks}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    # With a run folder given, only the analysis is repeated on that folder's waveforms.
    if len(sys.argv) == 3:
        os.chdir(sys.argv[1])
        recorded = json.loads(Path("start.json").read_text())
        analyse(float(sys.argv[2]), 0.0, recorded["chunks"])
    else:
        main()
