import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from flashadc import metastability  # noqa: E402

DECK = ROOT / "benches" / "metastability.sp"
SIDES = {"rise": "1", "fall": "-1"}
SIDE_LOOP = "foreach side 1 -1"
# Small overdrives at fast_hot leave the master under 60 mV when the clock falls, and the deck
# leaves that time out.
MAY_FAIL = {"master_at"}
FAILED_RUN = re.compile(r"^[ \t]*(Error|ERROR|Fatal)\b|aborted|Timestep too small|interrupted due to error|"
                        r"Too (few|many) parameters", re.MULTILINE)
FAILED_MEASURE = re.compile(r"^[ \t]*Error: measure[ \t]+(\S+)", re.MULTILINE)


class BenchError(Exception):
    pass


def environment_value(name):
    value = os.environ.get(name)
    if value is None:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# DECKS
def side_deck(text, side, header, netlist):
    """The bench deck for one side, with the kit and cells that signoff gives a command bench."""
    if text.count(SIDE_LOOP) != 1:
        raise BenchError(f"the deck does not hold the line '{SIDE_LOOP}' once")
    title, body = text.split("\n", 1)
    body = body.replace(SIDE_LOOP, f"foreach side {side}").replace("$ROOT", str(ROOT))
    return f"{title} ({side})\n.include {header}\n.include {netlist}\n{body}"


def check_log(text, name):
    """Refuses a run log with an ngspice error, other than a measure that the deck may leave out."""
    for match in FAILED_RUN.finditer(text):
        line = text[match.start():text.find("\n", match.start())].strip()
        measure = FAILED_MEASURE.match(line)
        if measure and measure.group(1) in MAY_FAIL:
            continue
        raise BenchError(f"{name}: ngspice failed: {line}")


def run_side(direction, side, header, netlist):
    deck = Path(f"{direction}.sp")
    deck.write_text(side_deck(DECK.read_text(), side, header, netlist))
    with open(f"{direction}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=log, stderr=subprocess.STDOUT)
    text = Path(f"{direction}.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{direction}.log: ngspice exited with {done.returncode}")
    check_log(text, f"{direction}.log")
    return text


def main():
    try:
        folder = Path(environment_value("SIGNOFF_DIR"))
        header = Path(environment_value("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment_value("SIGNOFF_NETLIST")).resolve()
        os.chdir(folder)
        with ThreadPoolExecutor(len(SIDES)) as pool:
            texts = list(pool.map(lambda item: run_side(*item, header, netlist), SIDES.items()))
    except BenchError as error:
        print(f"metastability: error: {error}", file=sys.stderr)
        return 1
    # The post script reads one log with both sides, as the deck run alone writes it.
    Path("run.log").write_text("".join(texts))
    for text in texts:
        for line in text.splitlines():
            if line.startswith(metastability.OWN_PREFIXES):
                print(line.strip())
    sys.stdout.flush()
    return metastability.main(["--dir", str(folder)])


if __name__ == "__main__":
    sys.exit(main())
