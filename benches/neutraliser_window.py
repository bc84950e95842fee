import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "flash_adc.toml"
SLICE = ROOT / "cells" / "slice.spice"
SLICE_ENTRY = 'schematic = ["cells/slice.spice", "cells/cml2cmos.spice"]'

CORNERS = ["tt", "slow_cold", "fast_hot"]
FIGURES = ["hysteresis_signed_mv", "hysteresis_far_signed_mv"]

# Each variant adds wiring coupling between the master and slave nodes of the slice. The
# symmetric pair moves the neutraliser by 1 fF either way; the one-sided lines are wiring
# that couples one master node to one slave collector only. A negative capacitor stands for
# a neutraliser drawn 1 fF short.
VARIANTS = {
    "nominal": [],
    "neutraliser_minus_1ff": ["cwindow_p mp sp -1f", "cwindow_n mn sn -1f"],
    "neutraliser_plus_1ff": ["cwindow_p mp sp 1f", "cwindow_n mn sn 1f"],
    "one_sided_mp_sn_2ff": ["cwindow mp sn 2f"],
    "one_sided_mp_sp_2ff": ["cwindow mp sp 2f"],
}


class WindowError(Exception):
    pass


def variant_slice(text, lines):
    """The slice netlist with the variant's capacitors placed before the end of the slice subcircuit."""
    end = re.search(r"^\.ends slice\s*$", text, re.M)
    if end is None:
        raise WindowError("the slice netlist has no .ends slice line")
    added = "".join(f"{line}\n" for line in lines)
    return text[:end.start()] + added + text[end.start():]


def variant_config(text, slice_path):
    if text.count(SLICE_ENTRY) != 1:
        raise WindowError(f"the configuration does not name the slice's schematic as {SLICE_ENTRY}")
    return text.replace(SLICE_ENTRY, f'schematic = ["{slice_path}", "cells/cml2cmos.spice"]')


def read_figures(path):
    """The hysteresis figures that one run of the bench printed."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"{path}: no run log")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in FIGURES:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise WindowError(f"{path}: unparsed figure {line.strip()!r}") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise WindowError(f"{path}: no {', '.join(missing)}")
    return values


def run(folder, variant, corner):
    out = folder / variant / corner
    command = ["signoff", "sim", str(folder / f"{variant}.toml"), "hysteresis", "--corner", corner, "--out", str(out)]
    with open(folder / f"{variant}.{corner}.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return read_figures(out / "spec" / "hysteresis" / corner / "run.log")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/neutraliser_window.py")
    parser.add_argument("--out", default="build/neutraliser_window")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--variants", default=",".join(VARIANTS))
    arguments = parser.parse_args(argv)

    folder = (ROOT / arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corners = arguments.corners.split(",")
    variants = arguments.variants.split(",")
    unknown = [name for name in variants if name not in VARIANTS]
    if unknown:
        parser.error(f"unknown variant {', '.join(unknown)}")

    slice_text = SLICE.read_text()
    config_text = CONFIG.read_text()
    for variant in variants:
        slice_path = folder / f"{variant}.slice.spice"
        slice_path.write_text(variant_slice(slice_text, VARIANTS[variant]))
        (folder / f"{variant}.toml").write_text(variant_config(config_text, slice_path.relative_to(ROOT)))

    cases = [(variant, corner) for variant in variants for corner in corners]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {case: pool.submit(run, folder, *case) for case in cases}
    failed = False
    print(f"{'variant':24s} {'corner':10s} {'held mV':>8s} {'far mV':>8s}")
    for case, future in futures.items():
        try:
            values = future.result()
        except WindowError as error:
            print(f"{case[0]:24s} {case[1]:10s} no figure: {error}")
            failed = True
            continue
        print(f"{case[0]:24s} {case[1]:10s} {values['hysteresis_signed_mv']:+8.2f} "
              f"{values['hysteresis_far_signed_mv']:+8.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
