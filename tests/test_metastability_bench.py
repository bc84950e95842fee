import importlib.util
from pathlib import Path

import pytest

BENCH = Path(__file__).parent.parent / "benches" / "metastability.py"
spec = importlib.util.spec_from_file_location("metastability_bench", BENCH)
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

DECK = "slice metastability\n.include $ROOT/benches/slice_drive.inc\n.control\nforeach side 1 -1\n  echo $side\nend\n.endc\n"


# DECKS
@pytest.mark.parametrize("side", ["1", "-1"])
def test_each_side_keeps_its_own_value(side):
    text = bench.side_deck(DECK, side, "/h/header.spice", "/h/cells.spice")
    assert f"foreach side {side}\n" in text
    assert "foreach side 1 -1" not in text
    lines = text.splitlines()
    assert lines[0] == f"slice metastability ({side})"
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert f".include {bench.ROOT}/benches/slice_drive.inc" in text


def test_the_real_deck_holds_the_loop_once():
    text = bench.side_deck(bench.DECK.read_text(), "-1", "h", "n")
    assert text.count("foreach side -1\n") == 1


@pytest.mark.parametrize("deck", [DECK.replace("foreach side 1 -1", "foreach side 1"),
                                  DECK + "foreach side 1 -1\n"])
def test_a_deck_without_one_side_loop_is_refused(deck):
    with pytest.raises(bench.BenchError, match="once"):
        bench.side_deck(deck, "1", "h", "n")


# RUN LOGS
GOOD_LOG = "resolve_rise_3mv_ns = 0.403\n"
MASTER_MISSED = ("\nError: measure  master_at  when(WHEN) : out of interval\n"
                 " meas tran master_at when master=60m cross=1 from=23.3n to=24n failed!\n")


def test_a_clean_log_passes():
    bench.check_log(GOOD_LOG, "rise.log")


def test_the_master_time_may_be_missing():
    bench.check_log(GOOD_LOG + MASTER_MISSED, "rise.log")


@pytest.mark.parametrize("failure", [
    "\nError: measure  q_at  when(WHEN) : out of interval\n",
    "\nError: RHS \"1e9*(q_at - edge_at)\" invalid\n",
    "\ndoAnalyses: TRAN:  Timestep too small; time = 2.3e-08\n",
    "\nsimulation aborted\n",
])
def test_an_ngspice_error_is_refused_after_a_missed_master_too(failure):
    for text in (GOOD_LOG + failure, GOOD_LOG + MASTER_MISSED + failure, GOOD_LOG + failure + MASTER_MISSED):
        with pytest.raises(bench.BenchError, match="rise.log: ngspice failed: .+"):
            bench.check_log(text, "rise.log")


def test_the_bench_needs_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
