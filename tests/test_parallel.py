import pytest

from flashadc.parallel import fold

SLICE = """.subckt pair a b e gnd
* input pair
xq1 a in e gnd npn13G2 Nx=1
xq2 a in e gnd npn13G2 Nx=1
+ 
xq3 a in e gnd npn13G2 Nx=1 ; third copy
xq4 b ref e gnd npn13G2 Nx=1
xq5 b ref e gnd npn13G2 Nx=2
xm1 e bias gnd gnd sg13_hv_nmos w=20u l=0.5u
xm2 e bias gnd gnd sg13_hv_nmos w=20u l=0.5u
.ends pair
"""


def instances(text):
    return [line.split() for line in text.splitlines() if line.startswith("x")]


def test_copies_on_the_same_nodes_become_one_instance_with_their_count():
    text, removed = fold(SLICE)
    lines = instances(text)
    assert removed == 2
    assert ["xq1", "a", "in", "e", "gnd", "npn13G2", "Nx=1", "m=3"] in lines
    assert ["xq4", "b", "ref", "e", "gnd", "npn13G2", "Nx=1"] in lines


def test_another_size_or_another_device_kind_stays_apart():
    lines = instances(fold(SLICE)[0])
    assert ["xq5", "b", "ref", "e", "gnd", "npn13G2", "Nx=2"] in lines
    assert sum(line[0].startswith("xm") for line in lines) == 2


def test_comments_and_the_subcircuit_frame_are_kept():
    text = fold(SLICE)[0]
    assert text.splitlines()[0] == ".subckt pair a b e gnd"
    assert "* input pair" in text
    assert text.splitlines()[-1] == ".ends pair"


def test_copies_in_different_subcircuits_are_not_merged():
    text = SLICE + SLICE.replace("pair", "other")
    folded, removed = fold(text)
    assert removed == 4
    assert sum(line[-1] == "m=3" for line in instances(folded)) == 2


def test_an_instance_with_its_own_multiplier_stays_as_written():
    text = ".subckt s a b c gnd\nxq1 a b c gnd npn13G2 Nx=1 m=2\nxq2 a b c gnd npn13G2 Nx=1 m=2\n.ends s\n"
    assert fold(text) == (text, 0)


def test_top_level_copies_are_left_alone():
    text = "xq1 a b c 0 npn13G2 Nx=1\nxq2 a b c 0 npn13G2 Nx=1\n"
    assert fold(text) == (text, 0)


@pytest.mark.parametrize("text", [".subckt a x\n.subckt b y\n.ends b\n.ends a\n", ".ends a\n", ".subckt a x\nr1 x 0 1\n"])
def test_a_broken_subcircuit_frame_is_refused(text):
    with pytest.raises(ValueError):
        fold(text)
