import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

# Names and values of the overdrives that benches/metastability.sp steps through, largest first
OVERDRIVES = {
    "3mv": 3e-3,
    "1mv": 1e-3,
    "300uv": 300e-6,
    "100uv": 100e-6,
    "30uv": 30e-6,
    "10uv": 10e-6,
    "3uv": 3e-6,
    "1uv": 1e-6,
    "300nv": 300e-9,
}
DIRECTIONS = ("rise", "fall")
LSB_V = 0.4 / 32  # 1.2 V to 1.6 V full scale
SAMPLE_RATE_HZ = 1e9
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
# The deck's own figures, and not the measures that ngspice prints on the way
OWN_PREFIXES = tuple(f"{kind}_{direction}_" for kind in ("resolve", "master", "balance") for direction in DIRECTIONS)


class MetastabilityError(Exception):
    pass


# RUN LOG
def read_figures(text):
    """Every name = number line of a run log.

    A line that starts like a figure of this bench but does not hold a finite number is refused,
    so a failed measure never turns into a missing point or a zero."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            if line.strip().startswith(OWN_PREFIXES):
                raise MetastabilityError(f"figure line not understood: {line.strip()}")
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MetastabilityError(f"{name} is not a number: {value}") from None
        if not math.isfinite(number):
            raise MetastabilityError(f"{name} is not finite: {value}")
        figures[name] = number
    return figures


def curve(figures, kind, direction, tail_may_lack=False):
    """Overdrives (V, largest first) and the times (ns) that the bench printed for them.

    With tail_may_lack, the smallest overdrives may lack a time, as the master's do where it
    has not decided when the clock falls. A gap with times on both sides is still refused."""
    names = [f"{kind}_{direction}_{label}_ns" for label in OVERDRIVES]
    present = [name in figures for name in names]
    if tail_may_lack:
        count = next((k for k, found in enumerate(present) if not found), len(names))
        if any(present[count:]):
            raise MetastabilityError(f"the run log lacks {names[count]} but holds smaller overdrives")
    else:
        missing = [name for name, found in zip(names, present) if not found]
        if missing:
            raise MetastabilityError(f"the run log lacks {', '.join(missing)}")
        count = len(names)
    return np.array(list(OVERDRIVES.values()))[:count], np.array([figures[name] for name in names[:count]])


# FIT
def straight_part(overdrives, times, largest_v):
    chosen = overdrives <= largest_v * (1 + 1e-9)
    if chosen.sum() < 3:
        raise MetastabilityError(f"only {chosen.sum()} overdrives at or below {largest_v * 1e6:g} uV to fit")
    return overdrives[chosen], times[chosen]


def fit_tau(overdrives, times):
    """Least-squares line time = intercept + tau * ln(1 / overdrive).

    Returns tau and the intercept in the unit of the times, and the largest residual."""
    overdrives = np.asarray(overdrives, dtype=float)
    times = np.asarray(times, dtype=float)
    if overdrives.size != times.size:
        raise MetastabilityError("overdrives and times differ in length")
    if overdrives.size < 2:
        raise MetastabilityError("a line needs at least two points")
    if np.any(overdrives <= 0):
        raise MetastabilityError("overdrives must be positive")
    log_inverse = np.log(1 / overdrives)
    if np.ptp(log_inverse) == 0:
        raise MetastabilityError("the overdrives are all equal")
    tau, intercept = np.polyfit(log_inverse, times, 1)
    if tau <= 0:
        raise MetastabilityError(f"resolve time falls as the overdrive falls (slope {tau:.4g})")
    residual = np.max(np.abs(times - (intercept + tau * log_inverse)))
    return tau, intercept, residual


# CAPTURE
def window(overdrives, times, capture, tau):
    """Overdrive at which the resolve time equals the capture instant.

    Inside the sweep the curve is interpolated linearly in ln(overdrive). Past its slowest point
    it is carried on with tau. A capture earlier than the largest overdrive's time is refused,
    since the sweep says nothing there."""
    order = np.argsort(overdrives)[::-1]
    overdrives = np.asarray(overdrives, dtype=float)[order]
    times = np.asarray(times, dtype=float)[order]
    if np.any(np.diff(times) <= 0):
        raise MetastabilityError("resolve time does not grow as the overdrive falls")
    if tau <= 0:
        raise MetastabilityError("tau must be positive")
    if capture < times[0]:
        raise MetastabilityError(
            f"capture at {capture:.3f} ns comes before the {overdrives[0] * 1e3:g} mV decision at {times[0]:.3f} ns"
        )
    if capture >= times[-1]:
        return overdrives[-1] * math.exp(-(capture - times[-1]) / tau)
    return math.exp(np.interp(capture, times, np.log(overdrives)))


def undecided_rate(window_v, lsb_v=LSB_V, sample_rate_hz=SAMPLE_RATE_HZ):
    """Comparisons a second still undecided at capture, for an input spread evenly over an LSB.

    The input lies within the window on either side of one slice's balance point with a chance
    of twice the window over the LSB."""
    if window_v < 0:
        raise MetastabilityError("a window cannot be negative")
    return 2 * window_v / lsb_v * sample_rate_hz


# REPORT
def report(figures, port_margin_ns, captures_ns, fit_from_v):
    lines = []
    curves = {}
    for direction in DIRECTIONS:
        # The deck leaves out a balance whose bisection ended on an end of its bracket.
        for check in ("", "_reltol", "_2ps"):
            if f"balance_{direction}{check}_mv" not in figures:
                raise MetastabilityError(f"the run log lacks balance_{direction}{check}_mv")
        resolve = curve(figures, "resolve", direction)
        master = curve(figures, "master", direction, tail_may_lack=True)
        tau, intercept, residual = fit_tau(*straight_part(*resolve, fit_from_v))
        master_tau, _, master_residual = fit_tau(*straight_part(*master, fit_from_v))
        curves[direction] = (resolve, tau)
        lines.append(f"# {direction}: resolve time = {intercept:.4f} ns + tau ln(1/overdrive), "
                     f"worst residual {residual * 1e3:.1f} ps, master worst residual {master_residual * 1e3:.1f} ps")
        if master[0].size < len(OVERDRIVES):
            lines.append(f"# {direction}: the master has not decided when the clock falls "
                         f"below {master[0][-1] * 1e6:g} uV, so its fit stops there")
        lines.append(f"tau_{direction}_ps = {tau * 1e3:.2f}")
        lines.append(f"tau_master_{direction}_ps = {master_tau * 1e3:.2f}")

    slowest_3mv = max(curves[direction][0][1][0] for direction in DIRECTIONS)
    port = slowest_3mv + port_margin_ns
    lines.append(f"# port capture: the slower 3 mV decision plus the {port_margin_ns:.2f} ns port margin")
    lines.append(f"capture_port_ns = {port:.4f}")
    for name, capture in [("port", port)] + [(f"{round(c * 1000)}ps", c) for c in captures_ns]:
        windows = {}
        for direction in DIRECTIONS:
            (overdrives, times), tau = curves[direction]
            windows[direction] = window(overdrives, times, capture, tau)
            if capture >= times.max():
                lines.append(f"# window_{direction}_{name}_uv carried past {overdrives.min() * 1e9:g} nV with tau")
            lines.append(f"window_{direction}_{name}_uv = {windows[direction] * 1e6:.4g}")
        rate = undecided_rate(max(windows.values()))
        lines.append(f"undecided_{name}_per_s = {rate:.4g}")
        lines.append(f"between_undecided_{name}_us = {1e6 / rate:.4g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flashadc.metastability")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--port-margin-ns", type=float, default=0.31)
    parser.add_argument("--captures-ns", default="0.6,0.7,0.8", help="capture instants after the edge")
    parser.add_argument("--fit-from-uv", type=float, default=30.0, help="largest overdrive of the straight part")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise MetastabilityError("no run folder: give --dir or set SIGNOFF_DIR")
        log = Path(arguments.dir) / arguments.log
        if not log.is_file():
            raise MetastabilityError(f"missing run log {log}")
        captures = [float(value) for value in arguments.captures_ns.split(",") if value.strip()]
        lines = report(read_figures(log.read_text(errors="replace")), arguments.port_margin_ns, captures,
                       arguments.fit_from_uv * 1e-6)
    except (MetastabilityError, ValueError) as error:
        print(f"metastability: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
