import argparse
import math
import re
import sys
from pathlib import Path


class PoolError(Exception):
    pass


def sample_offsets(folder, corner):
    """offset_mv of every sample that the offset bench ran at a corner, by sample folder."""
    runs = Path(folder) / "spec" / "offset"
    folders = sorted(runs.glob(f"{corner}_sample_*"))
    if not folders:
        raise PoolError(f"{runs}: no samples at {corner}")
    values = {}
    for sample in folders:
        log = sample / "run.log"
        value = None
        if log.is_file():
            for line in log.read_text(errors="replace").splitlines():
                match = re.match(r"^offset_mv = (\S+)\s*$", line)
                if match:
                    try:
                        value = float(match.group(1))
                    except ValueError:
                        raise PoolError(f"{log}: unparsed offset {line.strip()!r}") from None
                    if not math.isfinite(value):
                        raise PoolError(f"{log}: offset {value} is not finite")
        values[sample.name] = value
    return values


def sigma(values):
    """Standard deviation with one degree of freedom taken by the mean."""
    if len(values) < 2:
        raise PoolError("a sigma needs at least two offsets")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/pooled_offset.py")
    parser.add_argument("corner")
    parser.add_argument("folders", nargs="+", help="output folders of signoff sim ... offset, one a draw")
    arguments = parser.parse_args(argv)

    pooled, total, missing = [], 0, []
    for folder in arguments.folders:
        values = sample_offsets(folder, arguments.corner)
        found = [value for value in values.values() if value is not None]
        missing += [f"{folder}:{name}" for name, value in values.items() if value is None]
        total += len(values)
        pooled += found
        print(f"draw {folder}: {len(found)} of {len(values)} samples, sigma {sigma(found):.3f} mV")
    print(f"pooled_samples = {len(pooled)} of {total}")
    print(f"pooled_sigma_mv = {sigma(pooled):.3f}")
    print(f"pooled_mean_mv = {sum(pooled) / len(pooled):+.3f}")
    if missing:
        print(f"pooled_offset: no offset in {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PoolError as error:
        print(f"pooled_offset: error: {error}", file=sys.stderr)
        sys.exit(1)
