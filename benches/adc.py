import json
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flashadc import sinefit  # noqa: E402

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
CLOCK_START = 1.5e-9
PHASE_RUN_END = 4.5e-9
FIRST_CAPTURE = 1
STOP = 80e-9
MAX_STEP = 20e-12
DIGITAL_SETTLE = 0.5e-9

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


def environment_value(name):
    value = os.environ.get(name)
    if value is None:
        raise SystemExit(f"adc: {name} is not set; run this bench through signoff")
    return value


def deck(header, netlist, vdd, vdd_d, phase_degrees, stop, control):
    taps = " ".join(f"t{k}" for k in range(1, 32))
    codes = " ".join(f"c0_{b}" for b in range(5)) + " " + " ".join(f"c1_{b}" for b in range(5))
    half = CLOCK_PERIOD / 2

    return f"""adc whole circuit at {os.environ.get('SIGNOFF_CORNER', 'unknown')}
.include {header}
.include {netlist}
.include {ROOT}/cells/adc_core.spice
.include {ROOT}/benches/encoder_cosim.inc
.model encoder_rtl d_cosim simulation="ivlng" sim_args=["./encoder.vvp"] delay=1e-12

* SUPPLIES AND REFERENCES
vvcc vcc 0 {vdd}
vvdd vdd_d 0 {vdd_d}
vvrt vrt_source 0 {VRT}
rvrt vrt_source vrt {REFERENCE_SOURCE}
vvrb vrb_source 0 {VRB}
rvrb vrb_source vrb {REFERENCE_SOURCE}
vvcm vcm_source 0 {VCM}
rvcm vcm_source vcm 2
iibias 0 ibias {BIAS_CURRENT}

* INPUT
* The 50 ohm source sees the 50 ohm termination, so its open-circuit swing is twice the pin's.
vsig sig 0 sin({VCM} {2 * AMPLITUDE} {INPUT_FREQUENCY} 0 0 {phase_degrees})
rsig sig vin 50

* CLOCK
vckin ckin_source 0 pulse(1.35 1.55 {CLOCK_START - 15e-12} 30p 30p {half - 30e-12} {CLOCK_PERIOD})
vckinb ckinb_source 0 pulse(1.55 1.35 {CLOCK_START - 15e-12} 30p 30p {half - 30e-12} {CLOCK_PERIOD})
rckin ckin_source ckin 50
rckinb ckinb_source ckinb 50
vrst reset_source 0 pwl(0 0 {RESET_END} 0 {RESET_END + 30e-12} {vdd_d})
rrst reset_source rst_n 100

* CONVERTER
xcore vin vcm vrt vrb ckin ckinb ibias rst_n vcc vdd_d 0 {taps} clk_half adc_core
xencoder clk_half rst_n {taps} {codes} vdd_d 0 encoder_cosim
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
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(name + ".log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = Path(name + ".log").read_text(errors="replace")
    if done.returncode != 0 or "aborted" in text or "Error" in text:
        raise SystemExit(f"adc: ngspice failed in {name}, see {Path(name + '.log').resolve()}")
    return cpu


def read_waveforms(path):
    with open(path) as handle:
        names = handle.readline().split()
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


def crossings(time, values, level, rising=True):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def any_crossings(time, values, level):
    return np.sort(np.concatenate([crossings(time, values, level, True), crossings(time, values, level, False)]))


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


def sample_instants(waves, vdd_d):
    return crossings(waves["time"], waves["v(xcore.ck1)"], vdd_d / 2, rising=True)


def fitted_input_lag(waves):
    time = waves["time"]
    keep = time > 1e-9
    omega = 2 * math.pi * INPUT_FREQUENCY
    basis = np.column_stack([np.sin(omega * time[keep]), np.cos(omega * time[keep]), np.ones(keep.sum())])
    lags = []
    for node in ("v(sig)", "v(xcore.vin16)"):
        sine, cosine, _ = np.linalg.lstsq(basis, waves[node][keep], rcond=None)[0]
        lags.append(math.atan2(cosine, sine))
    return (lags[0] - lags[1]) / omega


def main():
    folder = Path(environment_value("SIGNOFF_DIR"))
    header = environment_value("SIGNOFF_HEADER")
    netlist = environment_value("SIGNOFF_NETLIST")
    vdd = float(environment_value("SIGNOFF_VDD"))
    vdd_d = float(environment_value("SIGNOFF_VDD_D"))
    os.chdir(folder)

    # ENCODER BUILD
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("encoder*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", "encoder.vvp", str(ROOT / "benches/encoder_cosim.sv"), *rtl], check=True)

    # SAMPLING INSTANT
    # The first nanoseconds are the same with any input phase, so a short run finds the clock
    # edge at the middle slice and the input network's lag before the phase is chosen.
    probes = ["v(xcore.ck1)", "v(sig)", "v(xcore.vin16)"]
    control = f"save {' '.join(probes)}\ntran {MAX_STEP} {PHASE_RUN_END}\nwrdata phase.dat {' '.join(probes)}"
    cpu = run_ngspice(deck(header, netlist, vdd, vdd_d, 0.0, PHASE_RUN_END, control), "phase")
    settled = read_waveforms("phase.dat")
    edges = sample_instants(settled, vdd_d)
    edges = edges[edges > CLOCK_START + 1e-9]
    if len(edges) == 0:
        raise SystemExit("adc: no clock edge reached the slices in the short run")
    lag = fitted_input_lag(settled)
    worst, worst_sndr, best_sndr = sinefit.worst_phase(AMPLITUDE_LSB, CENTRE_LSB, CYCLES, SAMPLES)
    omega = 2 * math.pi * INPUT_FREQUENCY
    phase = worst - omega * (edges[0] - lag)
    phase_degrees = math.degrees(phase % (2 * math.pi))
    start = {"phase_rad": phase, "lag_s": lag, "worst_sndr_db": worst_sndr, "best_sndr_db": best_sndr}
    Path("start.json").write_text(json.dumps(start, indent=1) + "\n")

    # WHOLE RUN
    supplies = [f"i({name})" for name in SOURCES]
    saves = ["v(xcore.ck1)", "v(clk_half)", "v(rst_n)", "v(ibias)", *TAP_NODES, *THERM_NODES, *CODE_NODES,
             *supplies, *VOLTS]
    control = f"save {' '.join(saves)}\ntran {MAX_STEP} {STOP}\nwrdata adc.dat {' '.join(saves)}"
    cpu += run_ngspice(deck(header, netlist, vdd, vdd_d, phase_degrees, STOP, control), "adc")
    analyse(vdd_d, cpu)


def analyse(vdd_d, cpu):
    start = json.loads(Path("start.json").read_text())
    phase, lag = start["phase_rad"], start["lag_s"]
    omega = 2 * math.pi * INPUT_FREQUENCY
    waves = read_waveforms("adc.dat")
    time = waves["time"]

    # CODES
    half = vdd_d / 2
    captures = crossings(time, waves["v(clk_half)"], half, rising=True)
    captures = captures[captures > RESET_END]
    needed = FIRST_CAPTURE + SAMPLES // 2 + 4
    if len(captures) < needed:
        raise SystemExit(f"adc: {len(captures)} clk_half edges after reset, {needed} needed")
    instants = sample_instants(waves, vdd_d)
    values = []
    times = []
    for j in range(FIRST_CAPTURE, FIRST_CAPTURE + SAMPLES // 2):
        # outputs of capture j appear after rising edge j + 4
        at = np.searchsorted(time, captures[j + 4] + DIGITAL_SETTLE)
        for word in ("c0", "c1"):
            bits = [waves[f"v({word}_{b})"][at] > half for b in range(5)]
            values.append(sum(int(bit) << b for b, bit in enumerate(bits)))
        earlier = instants[instants < captures[j] - 0.15e-9]
        times += [earlier[-1], earlier[-1] + CLOCK_PERIOD]
    result = sinefit.measure(values, CYCLES, SAMPLES)
    record = {"cycles": CYCLES, "samples": SAMPLES, "codes": values,
              "corner": os.environ.get("SIGNOFF_CORNER", ""), "sample_times_ns": [t * 1e9 for t in times]}
    Path("codes.json").write_text(json.dumps(record, indent=1) + "\n")

    # SAMPLING PHASE
    expected = (omega * (times[0] - lag) + phase) % (2 * math.pi)
    grid = 2 * math.pi / SAMPLES
    fitted = result["phase_rad"] % (2 * math.pi)
    aperture = (((fitted - expected + math.pi) % (2 * math.pi)) - math.pi) / omega
    ideal_at_fit = sinefit.ideal_sndr_db(fitted, AMPLITUDE_LSB, CENTRE_LSB, CYCLES, SAMPLES)

    # POWER
    window = (time >= times[0]) & (time <= times[0] + SAMPLES * CLOCK_PERIOD)
    power = 0.0
    for name, node in zip(SOURCES, VOLTS):
        power -= np.trapezoid(waves[node][window] * waves[f"i({name})"][window], time[window])
    power /= time[window][-1] - time[window][0]
    power += BIAS_CURRENT * np.mean(waves["v(ibias)"][window])

    # TAPS
    movement = max(np.max(np.abs(waves[node][window] - np.mean(waves[node][window]))) for node in TAP_NODES)

    # ENCODER PORT
    edges_half = any_crossings(time, waves["v(clk_half)"], half)
    edges_half = edges_half[(edges_half > captures[FIRST_CAPTURE] - 0.1e-9) & (edges_half < captures[FIRST_CAPTURE + SAMPLES // 2])]
    changes = np.sort(np.concatenate([any_crossings(time, waves[node], half) for node in THERM_NODES]))
    setup, hold = port_margins(edges_half, changes)

    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"max_error_lsb = {result['max_error_lsb']:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"sampling_phase_ps = {(fitted % grid) / omega * 1e12:.1f}")
    print(f"ideal_sndr_db = {ideal_at_fit:.3f}")
    print(f"ideal_worst_sndr_db = {start['worst_sndr_db']:.3f}")
    print(f"ideal_best_sndr_db = {start['best_sndr_db']:.3f}")
    print(f"aperture_ps = {aperture * 1e12:.1f}")
    print(f"input_lag_ps = {lag * 1e12:.1f}")
    print(f"tap_movement_mv = {movement * 1e3:.3f}")
    print(f"port_setup_ns = {setup * 1e9:.3f}")
    print(f"port_hold_ns = {hold * 1e9:.3f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    # With a run folder given, only the analysis is repeated on that folder's waveforms.
    if len(sys.argv) == 3:
        os.chdir(sys.argv[1])
        analyse(float(sys.argv[2]), 0.0)
    else:
        main()
