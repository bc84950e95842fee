import pytest

from flashadc.headroom import logical_lines
from flashadc.parallel import fold

SLICE = """.subckt pair a b e gnd
* input pair
xq1 a in e gnd npn13G2 Nx=1
xq2 a in e gnd npn13G2
+ Nx=1
xq3 a in e gnd npn13G2 Nx=1 ; third copy
xq4 b ref e gnd npn13G2 Nx=1
xq5 b ref e gnd npn13G2 Nx=2
xm1 e bias gnd gnd sg13_hv_nmos w=20u l=0.5u
xm2 e bias gnd gnd sg13_hv_nmos w=20u l=0.5u
.ends pair
"""


def lines_of(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return logical_lines(path)


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_copies_on_the_same_nodes_become_one_instance_with_their_count(tmp_path):
    text, removed = fold(lines_of(tmp_path, SLICE))
    lines = instances(text)
    assert removed == 2
    assert ["xq1", "a", "in", "e", "gnd", "npn13g2", "nx=1", "m=3"] in lines
    assert ["xq4", "b", "ref", "e", "gnd", "npn13g2", "nx=1"] in lines


def test_another_size_or_another_device_kind_stays_apart(tmp_path):
    lines = instances(fold(lines_of(tmp_path, SLICE))[0])
    assert ["xq5", "b", "ref", "e", "gnd", "npn13g2", "nx=2"] in lines
    assert sum(line[0].startswith("xm") for line in lines) == 2


def test_the_subcircuit_frame_is_kept(tmp_path):
    text = fold(lines_of(tmp_path, SLICE))[0].splitlines()
    assert text[0] == ".subckt pair a b e gnd"
    assert text[-1] == ".ends pair"


def test_copies_in_different_subcircuits_are_not_merged(tmp_path):
    folded, removed = fold(lines_of(tmp_path, SLICE + SLICE.replace("pair", "other")))
    assert removed == 4
    assert sum(line[-1] == "m=3" for line in instances(folded)) == 2


def test_an_instance_with_its_own_multiplier_stays_as_written():
    lines = [".subckt s a b c gnd", "xq1 a b c gnd npn13g2 nx=1 m=2", "xq2 a b c gnd npn13g2 nx=1 m=2", ".ends s"]
    assert fold(lines) == ("\n".join(lines) + "\n", 0)


def test_top_level_copies_are_left_alone():
    lines = ["xq1 a b c 0 npn13g2 nx=1", "xq2 a b c 0 npn13g2 nx=1"]
    assert fold(lines) == ("\n".join(lines) + "\n", 0)


@pytest.mark.parametrize("lines", [[".subckt a x", ".subckt b y", ".ends b", ".ends a"], [".ends a"],
                                   [".subckt a x", "r1 x 0 1"]])
def test_a_broken_subcircuit_frame_is_refused(lines):
    with pytest.raises(ValueError):
        fold(lines)
