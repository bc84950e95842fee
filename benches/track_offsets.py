import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["slice.spice", "cml2cmos.spice", "bias.spice", "ladder_top.spice"]

SLICES = 31
SAMPLES = 10
VRB = 1.2
VRT = 1.6
LSB = (VRT - VRB) / 32

# The sweep moves every slice's input together around its nominal tap. The 2 ohm
# reference sources pull the end taps about 5 mV towards the middle, so the range
# is wide enough for that and for several sigma of offset.
SWEEP_START = -0.015
SWEEP_STOP = 0.015
SWEEP_STEP = 1e-4

CORNERS = {
    "tt": dict(mos="mos_tt", hbt="hbt_typ", res="res_typ", cap="cap_typ",
               vdd=1.80, vdd_d=1.20, temp=27),
    "slow_cold": dict(mos="mos_ss", hbt="hbt_wcs", res="res_wcs", cap="cap_wcs",
                      vdd=1.71, vdd_d=1.08, temp=-20),
    "fast_hot": dict(mos="mos_ff", hbt="hbt_bcs", res="res_bcs", cap="cap_bcs",
                     vdd=1.89, vdd_d=1.32, temp=85),
}

BUDGET_MV = 1.1
SYSTEMATIC_LIMIT_MV = 0.3
SAME_SEED_TOLERANCE_MV = 1e-6
OTHER_SEED_MINIMUM_MV = 0.1

DOC_COMMAND = "python3 benches/track_offsets.py (make track-offsets)"


class MeasurementError(Exception):
    pass


# MEASUREMENT

def column_names():
    names = []
    for k in range(1, SLICES + 1):
        names.append(f"v(xs{k}.mp)-v(xs{k}.mn)")
        names.append(f"v(vin{k})-v(tap{k})")
    return names


def read_sweep(path):
    """Sweep table written by wrdata with one scale column and vector names."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no sweep table")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasurementError(f"{path}: empty sweep table")
    header = lines[0].split()
    expected = column_names()
    if header[1:] != expected:
        raise MeasurementError(f"{path}: header does not name the {SLICES} slices' vectors")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields where {len(header)} are expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not np.all(np.isfinite(row)):
            raise MeasurementError(f"{path}:{number}: value not finite")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two sweep points")
    table = np.array(rows)
    steps = np.diff(table[:, 0])
    if np.all(steps < 0):
        table = table[::-1]
    elif not np.all(steps > 0):
        raise MeasurementError(f"{path}: sweep is not monotonic")
    return table


def crossing(difference, value):
    """Value interpolated where difference passes through zero, which it must do once."""
    difference = np.asarray(difference, dtype=float)
    value = np.asarray(value, dtype=float)
    if difference.ndim != 1 or difference.shape != value.shape or difference.size < 2:
        raise MeasurementError("difference and value must be equal 1-d arrays of two or more points")
    if not (np.all(np.isfinite(difference)) and np.all(np.isfinite(value))):
        raise MeasurementError("difference or value not finite")
    sign = np.sign(difference)
    # exact zeros join the side they touch
    nonzero = np.flatnonzero(sign)
    if nonzero.size == 0:
        raise MeasurementError("difference is zero over the whole sweep")
    changes = np.flatnonzero(sign[nonzero][:-1] != sign[nonzero][1:])
    if changes.size == 0:
        raise MeasurementError("difference does not cross zero in the sweep")
    if changes.size > 1:
        raise MeasurementError(f"difference crosses zero {changes.size} times in the sweep")
    low = nonzero[changes[0]]
    high = nonzero[changes[0] + 1]
    if high - low > 1:
        # zero held on the points between, take their middle
        return float(np.mean(value[low + 1:high]))
    fraction = difference[low] / (difference[low] - difference[high])
    return float(value[low] + fraction * (value[high] - value[low]))


def slice_offsets(table):
    """Offset of each slice, input minus its tap where v(mp) = v(mn), in volts."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 1 + 2 * SLICES:
        raise MeasurementError(f"sweep table needs {1 + 2 * SLICES} columns")
    offsets = []
    for k in range(SLICES):
        try:
            offsets.append(crossing(table[:, 1 + 2 * k], table[:, 2 + 2 * k]))
        except MeasurementError as error:
            raise MeasurementError(f"slice {k + 1}: {error}") from None
    return np.array(offsets)


def statistics(offsets):
    """Sigma (one degree of freedom removed), mean and worst magnitude of a set of offsets."""
    offsets = np.asarray(offsets, dtype=float).ravel()
    if offsets.size < 2:
        raise MeasurementError("sigma needs two or more offsets")
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("offset not finite")
    return {
        "sigma": float(np.std(offsets, ddof=1)),
        "mean": float(np.mean(offsets)),
        "worst": float(offsets[np.argmax(np.abs(offsets))]),
    }


# DECK

def deck(corner, seed, reverse=False):
    settings = CORNERS[corner]
    mismatch = "" if seed is None else "_mismatch"
    lines = [f"track offsets of {SLICES} slices, {corner}, "
             + ("no mismatch" if seed is None else f"seed {seed}")]
    lines.append(f".lib cornerMOSlv.lib {settings['mos']}{mismatch}")
    lines.append(f".lib cornerMOShv.lib {settings['mos']}{mismatch}")
    lines.append(f".lib cornerHBT.lib {settings['hbt']}{mismatch}")
    lines.append(f".lib cornerRES.lib {settings['res']}{mismatch}")
    lines.append(f".lib cornerCAP.lib {settings['cap']}{mismatch}")
    options = "method=gear reltol=1e-4 klu rshunt=1e12"
    if seed is not None:
        options = f"seed={seed} " + options
    lines.append(f".option {options}")
    lines.append(f".temp {settings['temp']}")
    for cell in CELLS:
        lines.append(f".include {ROOT / 'cells' / cell}")
    lines += [
        "",
        "* SUPPLIES AND BIAS",
        f"vcc vcc 0 {settings['vdd']}",
        f"vdd vdd_d 0 {settings['vdd_d']}",
        "ibias 0 ibias 50u",
        "xbias ibias vbn0 vbn1 vbn2 vbn3 vbn_clock vcc 0 bias",
        "",
        "* TRACK MODE",
        "vck ck 0 0",
        f"vckb ckb 0 {settings['vdd_d']}",
        "",
        "* LADDER",
        f"vrb vrb 0 {VRB}",
        "rbot vrb tap0 2",
        f"vrt vrt 0 {VRT}",
        "rtop top vrt 2",
        f"xtop tap{SLICES} top 0 ladder_top",
        "",
        "* SLICES",
        "* each slice has its own 25 ohm input at its nominal tap plus the common shift",
        "vshift shift 0 0",
    ]
    for k in range(1, SLICES + 1):
        lines.append(f"vnom{k} nom{k} shift {VRB + k * LSB:.6f}")
        lines.append(f"rsrc{k} nom{k} vin{k} 25")
        lines.append(f"xs{k} vin{k} tap{k - 1} tap{k} ck ckb vbn{group(k)} vcc vdd_d 0 q{k} slice")
    saved = " ".join(f"vin{k} tap{k} xs{k}.mp xs{k}.mn" for k in range(1, SLICES + 1))
    vectors = " ".join(column_names())
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        (f"dc vshift {SWEEP_STOP} {SWEEP_START} {-SWEEP_STEP}" if reverse
         else f"dc vshift {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}"),
        f"wrdata sweep.txt {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def group(slice_number):
    """Bias group of a slice, eight slices a group as in the core."""
    return (slice_number - 1) // 8


def expected_points():
    return int(round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP)) + 1


def simulate(folder, corner, seed, reverse):
    stem = "reverse" if reverse else "forward"
    (folder / f"{stem}.sp").write_text(deck(corner, seed, reverse))
    (folder / "sweep.txt").unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / f"{stem}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{stem}.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        return f"ngspice exited with {result.returncode}"
    text = (folder / f"{stem}.log").read_text(errors="replace")
    for marker in ("Error", "error:", "simulation(s) aborted", "Timestep too small"):
        if marker in text:
            return f"{stem}.log holds {marker!r}"
    return None


def run(run_dir, corner, seed, name):
    """Offsets of one sample, and whether its sweep had to run downwards."""
    folder = Path(run_dir) / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    # At -20 C a sweep point can fail to converge in the HBT self-heating after the
    # first point has solved, so we repeat such a sweep from the other end.
    reverse = False
    failure = simulate(folder, corner, seed, reverse)
    if failure is not None:
        reverse = True
        second = simulate(folder, corner, seed, reverse)
        if second is not None:
            raise MeasurementError(f"{folder}: {failure}, then {second}")
    table = read_sweep(folder / "sweep.txt")
    if table.shape[0] != expected_points():
        raise MeasurementError(
            f"{folder}: {table.shape[0]} sweep points where {expected_points()} are expected")
    return slice_offsets(table), reverse


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasurementError("PDK_ROOT is not set")
    root = Path(pdk_root) / "ihp-sg13g2"
    if not (root / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise MeasurementError(f"{root}: no ngspice setup of the kit")
    return root


# REPORT

def millivolts(value):
    return f"{1e3 * value:+.3f}"


def note(results, checks, reversed_runs):
    lines = [
        f"<!-- Generated by benches/track_offsets.py with {DOC_COMMAND}. Do not edit. -->",
        "# Track-mode offsets of 31 slices",
        "",
        "We take the comparator offsets of the converter model from a DC sweep of 31 separately "
        "drawn slices held in track mode (ck = 0, ckb = vdd_d), from the schematic. Each slice has "
        "its own ladder segment between vrb = 1.2 V and vrt = 1.6 V, both through 2 ohm, the bias "
        "block feeds the slices in groups of eight as in the core, and each slice's input comes "
        "from a 25 ohm source at its nominal tap. "
        "A shift common to all inputs is swept from -15 mV to +15 mV in 0.1 mV steps.",
        "",
        "The threshold of a slice is the input at which v(mp) = v(mn) in its master latch, "
        "interpolated linearly between the two sweep points around the zero. Its offset is that "
        "threshold minus the voltage of its tap rhi at the same point. The kit's mismatch "
        f"sections draw every device, with `.option seed=N` for N = 1 to {SAMPLES} at each corner.",
        "",
        "## Results",
        "",
        "Sigma, mean and worst magnitude are over all 310 offsets of a corner (31 slices in "
        "10 samples, sigma with one degree of freedom removed). The systematic offset is the "
        "worst of the 31 offsets without mismatch.",
        "",
        "| Corner | Samples | Sigma (mV) | Mean (mV) | Worst (mV) | Systematic (mV) |",
        "|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        result = results[corner]
        lines.append(
            f"| {corner} | {SAMPLES} | {1e3 * result['sigma']:.3f} | {millivolts(result['mean'])} "
            f"| {millivolts(result['worst'])} | {millivolts(result['systematic_worst'])} |")
    fast_hot = 1e3 * results["fast_hot"]["sigma"]
    verdict = "inside" if fast_hot <= BUDGET_MV else "outside"
    lines += [
        "",
        f"The offset budget of the plan is {BUDGET_MV} mV one sigma at 85 C. The track-mode sigma "
        f"at fast_hot is {fast_hot:.3f} mV, {verdict} it before the cross-coupled pair is added.",
        "",
        "## Checks",
        "",
        f"- The same seed gives the same offsets. Seed 1 at tt run twice differs by at most "
        f"{checks['same_seed_mv']:.2e} mV.",
        f"- Two seeds give different offsets. Seeds 1 and 2 at tt differ by up to "
        f"{checks['other_seed_mv']:.2f} mV.",
        f"- Without mismatch every offset stays within {SYSTEMATIC_LIMIT_MV} mV at every corner.",
        "",
        "## Limits of this bench",
        "",
        "- The cross-coupled pair's mismatch is not seen in track mode. The steering device cuts "
        "its tail off, so the pair carries no current. The clocked offset bench and the model "
        "must add it.",
        "- Offsets are static. Hysteresis, kickback and the clocked preamp settling are the "
        "clocked bench's.",
        "- A seed draws the same mismatch at every corner, so the three corners show the same "
        "slices moved by the corner, not independent samples.",
    ]
    if reversed_runs:
        names = ", ".join(name.replace("_", " ") for name in reversed_runs)
        lines.append(
            "- Some sweeps stopped at a point that did not converge after the first point had "
            f"solved. We ran them again from +15 mV downwards ({names}).")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Track-mode offsets of 31 slices at each corner")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "track_offsets")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "track_offsets.md")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    arguments = parser.parse_args(argv)

    if shutil.which("ngspice") is None:
        raise MeasurementError("ngspice is not on the path")
    kit_root()

    jobs = []
    for corner in CORNERS:
        jobs.append((corner, None, f"{corner}_nominal"))
        for seed in range(1, SAMPLES + 1):
            jobs.append((corner, seed, f"{corner}_seed{seed}"))
    jobs.append(("tt", 1, "tt_seed1_repeat"))

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {name: pool.submit(run, arguments.run_dir, corner, seed, name)
                   for corner, seed, name in jobs}
        offsets = {}
        reversed_runs = []
        for name, future in futures.items():
            offsets[name], reverse = future.result()
            if reverse:
                reversed_runs.append(name)
            print(f"{name}: " + " ".join(f"{1e3 * value:+.3f}" for value in offsets[name]),
                  flush=True)

    results = {}
    for corner in CORNERS:
        samples = np.array([offsets[f"{corner}_seed{seed}"] for seed in range(1, SAMPLES + 1)])
        result = statistics(samples)
        systematic = offsets[f"{corner}_nominal"]
        result["systematic_worst"] = statistics(systematic)["worst"]
        results[corner] = result
        print(f"{corner}: sigma {1e3 * result['sigma']:.3f} mV, mean {1e3 * result['mean']:+.3f} mV, "
              f"worst {1e3 * result['worst']:+.3f} mV, systematic {1e3 * result['systematic_worst']:+.3f} mV")

    checks = {
        "same_seed_mv": 1e3 * float(np.max(np.abs(offsets["tt_seed1"] - offsets["tt_seed1_repeat"]))),
        "other_seed_mv": 1e3 * float(np.max(np.abs(offsets["tt_seed1"] - offsets["tt_seed2"]))),
    }
    failures = []
    if checks["same_seed_mv"] > SAME_SEED_TOLERANCE_MV:
        failures.append(f"seed 1 repeated differs by {checks['same_seed_mv']:.3g} mV")
    if checks["other_seed_mv"] < OTHER_SEED_MINIMUM_MV:
        failures.append(f"seeds 1 and 2 differ by only {checks['other_seed_mv']:.3g} mV")
    for corner, result in results.items():
        if abs(1e3 * result["systematic_worst"]) > SYSTEMATIC_LIMIT_MV:
            failures.append(f"{corner}: systematic offset {1e3 * result['systematic_worst']:+.3f} mV")
    if failures:
        raise MeasurementError("; ".join(failures))

    arguments.doc.parent.mkdir(parents=True, exist_ok=True)
    arguments.doc.write_text(note(results, checks, reversed_runs))
    print(f"wrote {arguments.doc}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"track_offsets: {error}", file=sys.stderr)
        sys.exit(1)
