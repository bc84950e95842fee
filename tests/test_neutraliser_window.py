import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "benches" / "neutraliser_window.py"
spec = importlib.util.spec_from_file_location("neutraliser_window", SCRIPT)
window = importlib.util.module_from_spec(spec)
spec.loader.exec_module(window)

SLICE = """.subckt slice vin rlo rhi ck ckb vbn vcc vdd_d gnd q
xcnp mp sp cap_cmim w=1.14u l=1.14u
.ends slice
.subckt other a b
.ends other
"""


def test_capacitors_go_inside_the_slice():
    text = window.variant_slice(SLICE, ["cwindow mp sn 2f"])
    lines = text.splitlines()
    assert lines.index("cwindow mp sn 2f") == lines.index(".ends slice") - 1
    assert lines.index(".ends other") > lines.index(".ends slice")


def test_nominal_variant_leaves_the_slice_as_it_is():
    assert window.variant_slice(SLICE, []) == SLICE


def test_slice_without_its_end_fails():
    with pytest.raises(window.WindowError, match="no .ends slice"):
        window.variant_slice(SLICE.replace(".ends slice", ".ends"), ["c1 mp sn 2f"])


def test_configuration_names_the_copy():
    text = f'[[cell]]\nname = "slice"\n{window.SLICE_ENTRY}\n'
    changed = window.variant_config(text, "build/window/one.slice.spice")
    assert 'schematic = ["build/window/one.slice.spice", "cells/cml2cmos.spice"]' in changed
    assert "cells/slice.spice" not in changed


def test_configuration_without_the_slice_entry_fails():
    with pytest.raises(window.WindowError, match="does not name"):
        window.variant_config('[[cell]]\nname = "slice"\n', "x.spice")


def test_variants_pair_the_master_and_slave_nodes():
    assert window.VARIANTS["nominal"] == []
    assert window.VARIANTS["one_sided_mp_sn_2ff"] == ["cwindow mp sn 2f"]
    assert window.VARIANTS["one_sided_mp_sp_2ff"] == ["cwindow mp sp 2f"]
    assert sorted(window.VARIANTS["neutraliser_plus_1ff"]) == ["cwindow_n mn sn 1f", "cwindow_p mp sp 1f"]
    assert sorted(window.VARIANTS["neutraliser_minus_1ff"]) == ["cwindow_n mn sn -1f", "cwindow_p mp sp -1f"]


def test_figures_are_read_with_their_sign(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("threshold_after_low_mv = 0.25\nhysteresis_signed_mv = -0.4\n"
                   "hysteresis_mv = 0.4\nhysteresis_far_signed_mv = 1.3\n")
    assert window.read_figures(log) == {"hysteresis_signed_mv": -0.4, "hysteresis_far_signed_mv": 1.3}


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("hysteresis_signed_mv = 0.2\nhysteresis_mv = 0.2\n")
    with pytest.raises(window.WindowError, match="no hysteresis_far_signed_mv"):
        window.read_figures(log)


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("hysteresis_signed_mv = nanx3\nhysteresis_far_signed_mv = 0.1\n")
    with pytest.raises(window.WindowError, match="unparsed"):
        window.read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(window.WindowError, match="no run log"):
        window.read_figures(tmp_path / "absent.log")
