import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from flashadc.sinefit import measure, read_codes  # noqa: E402


def draw(result, path, title):
    phase_number = range(len(result["waveform_lsb"]))
    figure, (upper, lower) = plt.subplots(
        2, 1, figsize=(8, 5), dpi=100, sharex=True, height_ratios=(2, 1)
    )

    upper.step(phase_number, result["waveform_lsb"], where="mid", color="tab:blue", label="reordered codes")
    upper.plot(phase_number, result["fit_lsb"], color="tab:orange", label="fitted sine")
    upper.set_ylabel("code (LSB)")
    upper.legend(loc="upper right", fontsize="small")
    upper.set_title(title, fontsize="medium")

    lower.plot(phase_number, result["difference_lsb"], marker=".", color="tab:red")
    lower.axhline(0, color="gray", linewidth=0.5)
    lower.set_ylabel("difference (LSB)")
    lower.set_xlabel("phase number")

    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m flashadc.plot",
        description="Reordered waveform, fitted sine and difference wave of a codes file",
    )
    parser.add_argument("codes", help="codes file (JSON with cycles, samples and codes)")
    parser.add_argument("output", help="PNG file to write")
    parser.add_argument("--title", help="plot title")
    arguments = parser.parse_args(argv)

    try:
        record = read_codes(arguments.codes)
        result = measure(record["codes"], record["cycles"], record["samples"])
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    title = arguments.title or (
        f"{record['cycles']} cycles in {record['samples']} samples, "
        f"SNDR {result['sndr_db']:.2f} dB, max error {result['max_error_lsb']:.2f} LSB"
    )
    try:
        draw(result, arguments.output, title)
    except OSError as error:
        print(f"error: cannot write {arguments.output} ({error})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
