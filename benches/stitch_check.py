import json
import sys
from pathlib import Path


def read(path):
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"stitch_check: cannot read {path} ({error})") from None
    codes = record.get("codes")
    if not isinstance(codes, list) or not codes:
        raise SystemExit(f"stitch_check: {path} holds no codes")
    return record


def main(stitched_path, continuous_path):
    stitched = read(stitched_path)
    continuous = read(continuous_path)
    if len(stitched["codes"]) != len(continuous["codes"]):
        raise SystemExit("stitch_check: the two records differ in length")
    differing = [k for k, (a, b) in enumerate(zip(stitched["codes"], continuous["codes"])) if a != b]
    print(f"chunks = {stitched.get('chunks')} and {continuous.get('chunks')}")
    print(f"samples = {len(stitched['codes'])}")
    print(f"differing_samples = {len(differing)}")
    for k in differing:
        print(f"sample {k}: stitched {stitched['codes'][k]}, continuous {continuous['codes'][k]}")
    return 1 if differing else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: stitch_check.py STITCHED_CODES CONTINUOUS_CODES")
    sys.exit(main(sys.argv[1], sys.argv[2]))
