import shutil
import tempfile
from pathlib import Path

import pytest

from flashadc.headroom import HeadroomError, flatten, group_members, main, measure, mirror_nodes, read_raw

SOURCES = Path(__file__).parent / "cases"

# KNOWN WAVEFORMS
# node voltages at 0, 2, 4, 5, 6, 7 and 8 ns, written as an ngspice ascii raw file below
TIME_NS = [0, 2, 4, 5, 6, 7, 8]
NODES = {
    "vcc": [1.8] * 7,
    "vdd_d": [1.2] * 7,
    "vbn": [0.8] * 7,
    "ibias": [0.15] * 7,
    "vin": [1.2, 1.5, 1.4, 1.5, 1.6, 1.3, 1.2],
    "vref": [1.4] * 7,
    "ck": [0, 1.2, 0.05, 1.2, 0, 1.2, 0.3],
    "ckb": [1.2, 0, 1.15, 0, 1.2, 0, 0.9],
    "xs1.c1": [1.8, 1.2, 1.7, 1.6, 1.45, 1.7, 1.8],
    "xs1.c2": [1.8, 1.7, 1.6, 1.6, 1.7, 1.55, 1.8],
    "xs1.e": [0.6, 0.7, 0.6, 0.7, 0.8, 0.5, 0.4],
    "xs1.t": [0.3, 0.4, 0.3, 0.35, 0.3, 0.3, 0.2],
    "xs1.o": [1.2, 1.2, 1.2, 1.3, 1.2, 0, 0],
    "xs1.x": [0, 0, 0, -0.1, 0, 1.2, 1.2],
    "xs2.c1": [1.8, 1.8, 1.7, 1.38, 1.7, 1.7, 1.8],
    "xs2.c2": [1.8, 1.7, 1.65, 1.7, 1.6, 1.81, 1.8],
    "xs2.e": [0.6, 0.1, 0.6, 0.62, 0.7, 0.25, 0.55],
    "xs2.t": [0.3, 0.35, 0.3, 0.3, 0.3, 0.15, 0.3],
    "xs2.o": [1.2, 1.25, 1.2, 1.2, 1.2, 0, 0],
    "xs2.x": [0, -0.1, 0, 0, 0, 1.2, 1.2],
    # reference and converter of the group case
    "iref": [0.7] * 7,
    "fp": [0.8] * 7,
    "fn": [0.75] * 7,
    "xref.master": [0.3, 0.05, 0.2, 0.12, 0.14, 0.2, 0.25],
    "xref.cascode": [1.05] * 7,
    "xref.step": [0.3, 0.3, 0.4, 0.35, 0.3, 0.24, 0.3],
    "xref.ptop": [1.0] * 7,
    "xref.line": [0.6, 0.6, 0.6, 0.06, 0.6, 0.6, 0.6],
    "xref.sink": [0.5, 0.5, 0.5, 0.5, 0.03, 0.5, 0.5],
    "xref.drive": [1.2] * 7,
    "xfront.xconv.nbias": [0.5] * 7,
    "xfront.xconv.ft": [0.3, 0.1, 0.33, 0.3, 0.27, 0.29, 0.35],
    "xfront.xconv.on": [0.9] * 7,
    "xfront.xconv.op": [0.85] * 7,
}


def raw_text():
    names = ["time", *NODES]
    lines = ["Title: headroom measurement case", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(TIME_NS)}", "Variables:"]
    lines += [f"\t{i}\t{'time' if name == 'time' else f'v({name})'}\t{'time' if name == 'time' else 'voltage'}"
              for i, name in enumerate(names)]
    lines.append("Values:")
    for point, time_ns in enumerate(TIME_NS):
        lines.append(f" {point}\t{time_ns * 1e-9:g}")
        lines += [f"\t{values[point]:g}" for values in NODES.values()]
    return "\n".join(lines) + "\n"


# The case folder holds the hand-written netlists and the waveforms built from the table above.
CASES = Path(tempfile.mkdtemp(prefix="headroom_case_"))
for source in SOURCES.glob("headroom_*"):
    shutil.copy(source, CASES / source.name)
WAVES = CASES / "headroom_waves.raw"
WAVES.write_text(raw_text())
EXPECTED = {
    "vce_max_v": (1.56, "xs2.xq2", 7.0),
    "vbc_max_v": (0.15, "xs1.xq1", 6.0),
    "lv_off_vgs_max_v": (-0.15, "xs2.xmsw", 7.0),
    "lv_terminal_max_v": (1.40, "xs1.xout.xmp", 5.0),
    "lv_over_supply_max_v": (0.20, "xs1.xout.xmp", 5.0),
    "hv_tail_vds_min_v": (0.15, "xs2.xmtail", 7.0),
}


def run(capsys, netlist="headroom_run.sp", waves="headroom_waves.raw", folder=CASES):
    status = main(["--dir", str(folder), "--netlist", netlist, "--waves", waves, "--clocks", "ck,ckb"])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures_of(text):
    values = {}
    for line in text.splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


# NETLIST
def test_hierarchy_and_terminals():
    devices = {device.name: device for device in flatten(CASES / "headroom_run.sp")}
    assert sorted(devices) == sorted([
        "xs1.xq1", "xs1.xq2", "xs1.xmsw", "xs1.xmdummy", "xs1.xmtail", "xs1.xout.xmp", "xs1.xout.xmn",
        "xs2.xq1", "xs2.xq2", "xs2.xmsw", "xs2.xmdummy", "xs2.xmtail", "xs2.xout.xmp", "xs2.xout.xmn",
        "xbias.xmdio"])
    assert devices["xs1.xq1"].nets == {"c": "xs1.c1", "b": "vin", "e": "xs1.e"}
    assert devices["xs2.xmsw"].nets == {"d": "xs2.e", "g": "ckb", "s": "xs2.t", "b": "0"}
    assert devices["xs1.xout.xmp"].nets == {"d": "xs1.x", "g": "xs1.o", "s": "vdd_d", "b": "vdd_d"}
    assert devices["xs2.xout.xmn"].nets == {"d": "xs2.x", "g": "vdd_d", "s": "0", "b": "0"}


def test_deck_level_devices_are_left_out():
    assert all(device.name != "xload" for device in flatten(CASES / "headroom_run.sp"))


# KNOWN ANSWERS
@pytest.mark.parametrize("netlist", ["headroom_run.sp", "headroom_run_reversed.sp"])
def test_figures_and_worst_devices(capsys, netlist):
    status, out, err = run(capsys, netlist)
    assert status == 0, err
    values = figures_of(out)
    assert set(values) == set(EXPECTED)
    for name, (value, device, time_ns) in EXPECTED.items():
        assert values[name] == pytest.approx(value, abs=1e-9)
        assert f"# {name} worst {device}" in out
        assert f"at {time_ns:.3f} ns" in out.split(f"# {name} worst {device}")[1].splitlines()[0]


def test_worst_pair_is_gate_to_drain(capsys):
    status, out, _ = run(capsys)
    assert status == 0
    assert "# lv_terminal_max_v worst xs1.xout.xmp dg at 5.000 ns" in out


def test_start_up_is_left_out_of_every_figure():
    devices = flatten(CASES / "headroom_run.sp")
    waves = read_raw(WAVES)
    with_start = {figure.name: figure for figure in measure(devices, waves, 0, ["ck", "ckb"])}
    # at 2 ns xs2.xq1 has 1.7 V across it, xs1.xq1 0.3 V forward on its base and xs2.xmsw
    # an off VGS of -0.1 V
    assert with_start["vce_max_v"].value == pytest.approx(1.7)
    assert with_start["vbc_max_v"].value == pytest.approx(0.3)
    assert with_start["lv_off_vgs_max_v"].value == pytest.approx(-0.1)
    assert with_start["lv_off_vgs_max_v"].time == pytest.approx(2e-9)


def test_gate_low_level():
    devices = flatten(CASES / "headroom_run.sp")
    waves = read_raw(WAVES)
    waves["vdd_d"] = waves["vdd_d"] * 3
    # with the low level at 0.36 V, ck at 0.3 V and 8 ns counts as low and xs1.xmsw sees +0.1 V
    figures = {figure.name: figure for figure in measure(devices, waves, 4e-9, ["ck", "ckb"])}
    assert figures["lv_off_vgs_max_v"].value == pytest.approx(0.1)
    assert figures["lv_off_vgs_max_v"].device == "xs1.xmsw"


def test_over_supply_follows_the_supply():
    devices = flatten(CASES / "headroom_run.sp")
    waves = read_raw(WAVES)
    # With vdd_d at 1.3 V at 5 ns the largest pair, 1.4 V there, is only 0.1 V over. At 4 ns
    # vdd_d drops to 1.05 V while xs2's output gate sits at 1.25 V, which is 0.2 V over.
    waves["vdd_d"] = waves["vdd_d"].copy()
    waves["vdd_d"][TIME_NS.index(5)] = 1.3
    waves["vdd_d"][TIME_NS.index(4)] = 1.05
    waves["xs2.o"] = waves["xs2.o"].copy()
    waves["xs2.o"][TIME_NS.index(4)] = 1.25
    figures = {figure.name: figure for figure in measure(devices, waves, 4e-9, ["ck", "ckb"])}
    assert figures["lv_terminal_max_v"].value == pytest.approx(1.4)
    assert figures["lv_terminal_max_v"].device == "xs1.xout.xmp"
    over = figures["lv_over_supply_max_v"]
    assert over.value == pytest.approx(0.2)
    assert (over.device, over.detail, over.time) == ("xs2.xout.xmp", "dg", pytest.approx(4e-9))


def test_lv_pairs_reach_into_start_up():
    devices = flatten(CASES / "headroom_run.sp")
    waves = read_raw(WAVES)
    # xs1's output inverter sees 1.5 V from gate to drain at 2 ns, inside the start-up
    waves["xs1.x"] = waves["xs1.x"].copy()
    waves["xs1.x"][TIME_NS.index(2)] = -0.3
    settled = {figure.name: figure for figure in measure(devices, waves, 4e-9, ["ck", "ckb"])}
    assert settled["lv_terminal_max_v"].value == pytest.approx(1.4)
    early = {figure.name: figure for figure in measure(devices, waves, 4e-9, ["ck", "ckb"], lv_skip_s=1e-9)}
    assert early["lv_terminal_max_v"].value == pytest.approx(1.5)
    assert early["lv_terminal_max_v"].time == pytest.approx(2e-9)
    assert early["lv_over_supply_max_v"].value == pytest.approx(0.3)
    # the other figures keep their own start
    assert early["vce_max_v"].value == pytest.approx(settled["vce_max_v"].value)
    assert early["hv_tail_vds_min_v"].value == pytest.approx(settled["hv_tail_vds_min_v"].value)


def test_lv_start_on_the_command_line(capsys):
    status = main(["--dir", str(CASES), "--netlist", "headroom_run.sp", "--waves", "headroom_waves.raw",
                   "--clocks", "ck,ckb", "--skip-ns", "4", "--lv-skip-ns", "0"])
    out = capsys.readouterr().out
    assert status == 0
    # from 0 ns, xs2's inverter has 1.35 V from gate to drain at 2 ns, below the 1.4 V at 5 ns
    assert figures_of(out)["lv_terminal_max_v"] == pytest.approx(1.4)
    assert figures_of(out)["vce_max_v"] == pytest.approx(1.56)


def test_several_bias_nets():
    devices = flatten(CASES / "headroom_run.sp")
    waves = read_raw(WAVES)
    waves["ibias"] = waves["ibias"] * 0.8
    one = {figure.name: figure for figure in measure(devices, waves, 4e-9, ["ck", "ckb"], ["vbn"])}
    both = {figure.name: figure for figure in measure(devices, waves, 4e-9, ["ck", "ckb"], ["vbn", "ibias"])}
    assert (one["hv_tail_vds_min_v"].value, one["hv_tail_vds_min_v"].device) == (pytest.approx(0.15), "xs2.xmtail")
    assert (both["hv_tail_vds_min_v"].value, both["hv_tail_vds_min_v"].device) == (pytest.approx(0.12), "xbias.xmdio")
    reversed_order = measure(devices, waves, 4e-9, ["ck", "ckb"], ["ibias", "vbn"])
    assert [figure.device for figure in reversed_order if figure.name == "hv_tail_vds_min_v"] == ["xbias.xmdio"]


def test_bias_net_with_no_tail_fails(capsys):
    status = main(["--dir", str(CASES), "--netlist", "headroom_run.sp", "--waves", "headroom_waves.raw",
                   "--clocks", "ck,ckb", "--bias", "vbn,vbn_missing"])
    assert status == 1
    assert "no sg13_hv NMOS has its gate on vbn_missing" in capsys.readouterr().err


def test_empty_bias_list_fails(capsys):
    status = main(["--dir", str(CASES), "--netlist", "headroom_run.sp", "--waves", "headroom_waves.raw",
                   "--clocks", "ck,ckb", "--bias", " , "])
    assert status == 1
    assert "no bias net given" in capsys.readouterr().err


# TAIL GROUPS
# least VDS after 4 ns, worst device and its time in the group case
GROUPS = {
    "stage": ("xmtail", 0.15, "xs2.xmtail", 7.0),
    "converter": ("xmconvert_tail", 0.27, "xfront.xconv.xmconvert_tail", 6.0),
    "reference": ("xref.*", 0.12, "xref.xmaster", 5.0),
}


def run_groups(capsys, groups, netlist="headroom_groups.sp", folder=CASES, extra=()):
    arguments = ["--dir", str(folder), "--netlist", netlist, "--waves", "headroom_waves.raw", "--clocks", "ck,ckb"]
    for group in groups:
        arguments += ["--group", group]
    status = main(arguments + list(extra))
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def worst_line(out, figure):
    return next(line for line in out.splitlines() if line.startswith(f"# {figure} worst "))


def test_group_tails():
    devices = flatten(CASES / "headroom_groups.sp")
    groups = [(name, [pattern]) for name, (pattern, *_) in GROUPS.items()]
    members = group_members(devices, groups, ["vbn"])
    assert list(members) == ["stage", "converter", "reference"]
    assert [device.name for device in members["stage"]] == ["xs1.xmtail", "xs2.xmtail"]
    assert [device.name for device in members["converter"]] == ["xfront.xconv.xmconvert_tail"]
    # the diode, the gate on vcc, the cascodes, the PMOS, the inverter and the dummy gate are left out
    assert [device.name for device in members["reference"]] == ["xref.xmaster", "xref.xstep"]


def test_mirror_nodes():
    nodes = mirror_nodes(flatten(CASES / "headroom_groups.sp"))
    assert nodes == {"ibias", "iref", "xref.line", "xfront.xconv.nbias"}


@pytest.mark.parametrize("netlist", ["headroom_groups.sp", "headroom_run.sp", "headroom_run_reversed.sp"])
def test_group_figures_and_worst_devices(capsys, netlist):
    groups = GROUPS if netlist == "headroom_groups.sp" else {"stage": GROUPS["stage"]}
    status, out, err = run_groups(capsys, [f"{name}={pattern}" for name, (pattern, *_) in groups.items()],
                                  netlist)
    assert status == 0, err
    values = figures_of(out)
    assert set(values) == set(EXPECTED) | {f"tail_vds_min_v_{name}" for name in groups}
    for name, (_, value, device, time_ns) in groups.items():
        figure = f"tail_vds_min_v_{name}"
        assert values[figure] == pytest.approx(value, abs=1e-9)
        assert worst_line(out, figure) == f"# {figure} worst {device} at {time_ns:.3f} ns"
    # the figures in the order the groups are given, after the other figures
    names = [line.split(" = ")[0] for line in out.splitlines() if not line.startswith("#")]
    assert names[-len(groups):] == [f"tail_vds_min_v_{name}" for name in groups]


def test_other_figures_keep_their_values_with_groups(capsys):
    status, out, err = run_groups(capsys, ["stage=xmtail"], "headroom_run.sp")
    assert status == 0, err
    values = figures_of(out)
    for name, (value, device, _) in EXPECTED.items():
        assert values[name] == pytest.approx(value, abs=1e-9)
        assert worst_line(out, name).startswith(f"# {name} worst {device} ")


@pytest.mark.parametrize("order", [["first=xs1.xmtail", "second=xs2.xmtail"],
                                   ["second=xs2.xmtail", "first=xs1.xmtail"]])
def test_two_groups_in_both_orders(capsys, order):
    status, out, err = run_groups(capsys, order)
    assert status == 0, err
    values = figures_of(out)
    assert values["tail_vds_min_v_first"] == pytest.approx(0.2, abs=1e-9)
    assert values["tail_vds_min_v_second"] == pytest.approx(0.15, abs=1e-9)
    assert worst_line(out, "tail_vds_min_v_first") == "# tail_vds_min_v_first worst xs1.xmtail at 8.000 ns"
    assert worst_line(out, "tail_vds_min_v_second") == "# tail_vds_min_v_second worst xs2.xmtail at 7.000 ns"


def test_worst_of_a_group_in_both_device_orders():
    devices = flatten(CASES / "headroom_groups.sp")
    waves = read_raw(WAVES)
    groups = [("stage", ["xmtail"]), ("reference", ["xref.*"])]
    for order in (devices, devices[::-1]):
        figures = {figure.name: figure for figure in measure(order, waves, 4e-9, ["ck", "ckb"], groups=groups)}
        assert (figures["tail_vds_min_v_stage"].device, figures["tail_vds_min_v_stage"].value) == \
            ("xs2.xmtail", pytest.approx(0.15))
        assert (figures["tail_vds_min_v_reference"].device, figures["tail_vds_min_v_reference"].value) == \
            ("xref.xmaster", pytest.approx(0.12))


def test_groups_share_the_start_up_of_the_hv_tails():
    devices = flatten(CASES / "headroom_groups.sp")
    waves = read_raw(WAVES)
    groups = [("converter", ["xmconvert_tail"]), ("reference", ["xref.*"])]
    figures = {figure.name: figure for figure in measure(devices, waves, 0, ["ck", "ckb"], groups=groups)}
    # at 2 ns the converter's tail has 0.1 V and the reference's master 0.05 V
    assert figures["tail_vds_min_v_converter"].value == pytest.approx(0.1)
    assert figures["tail_vds_min_v_converter"].time == pytest.approx(2e-9)
    assert figures["tail_vds_min_v_reference"].value == pytest.approx(0.05)
    assert figures["tail_vds_min_v_reference"].time == pytest.approx(2e-9)


def test_pattern_without_dot_covers_the_last_element(capsys):
    status, out, err = run_groups(capsys, ["tails=xm*tail", "converter=*convert*"])
    assert status == 0, err
    assert figures_of(out)["tail_vds_min_v_tails"] == pytest.approx(0.15, abs=1e-9)
    assert worst_line(out, "tail_vds_min_v_tails").startswith("# tail_vds_min_v_tails worst xs2.xmtail ")
    assert figures_of(out)["tail_vds_min_v_converter"] == pytest.approx(0.27, abs=1e-9)


def test_dotted_pattern_covers_the_whole_name(capsys):
    status, out, err = run_groups(capsys, ["converter=xfront.*.xmconvert_tail", "whole=xfront.*"])
    assert status == 0, err
    assert figures_of(out)["tail_vds_min_v_converter"] == pytest.approx(0.27, abs=1e-9)
    assert figures_of(out)["tail_vds_min_v_whole"] == pytest.approx(0.27, abs=1e-9)
    # xconv is not at the top, so a glob starting there matches nothing
    status, _, err = run_groups(capsys, ["converter=xconv.*"])
    assert status == 1
    assert "group converter: no device matches xconv.*" in err


@pytest.mark.parametrize("group, message", [
    ("missing=xmnothing", "group missing: no device matches xmnothing"),
    ("stage=xmtail,xmtial", "group stage: no device matches xmtial"),
    ("partial=tail", "group partial: no device matches tail"),
    ("steering=xmsw", "group steering: none of its 2 devices is an NMOS tail"),
    ("diode=xdiode", "group diode: none of its 1 devices is an NMOS tail"),
    ("dummy=xdummy", "group dummy: none of its 1 devices is an NMOS tail"),
])
def test_group_without_tails_fails(capsys, group, message):
    status, out, err = run_groups(capsys, [group])
    assert status == 1
    assert message in err
    assert out == ""


@pytest.mark.parametrize("groups, message", [
    (["stage"], "is not NAME=PATTERN"),
    (["=xmtail"], "is not NAME=PATTERN"),
    (["stage tail=xmtail"], "is not NAME=PATTERN"),
    (["stage= , "], "group stage has no pattern"),
    (["stage=xmtail", "stage=xref.*"], "group stage is given twice"),
])
def test_garbled_group_fails(capsys, groups, message):
    status, _, err = run_groups(capsys, groups)
    assert status == 1
    assert message in err


def test_save_list_checks_the_groups(capsys):
    status, out, err = run_groups(capsys, ["stage=xmtail"], extra=["--save-list"])
    assert status == 0, err
    saved = " ".join(out.splitlines())
    assert all(f"v({node})" in saved for node in ("xs1.t", "xs2.t", "xref.master", "xfront.xconv.ft"))
    status, out, err = run_groups(capsys, ["stage=xmtial"], extra=["--save-list"])
    assert status == 1
    assert "group stage: no device matches xmtial" in err
    assert out == ""


def test_group_with_missing_waveform_fails(capsys, tmp_path):
    for name in ("headroom_groups.sp", "headroom_cells.spice", "headroom_group_cells.spice"):
        (tmp_path / name).write_text((CASES / name).read_text())
    (tmp_path / "headroom_waves.raw").write_text(WAVES.read_text().replace("v(xref.master)", "v(xref.mast)"))
    status, out, err = run_groups(capsys, ["stage=xmtail", "reference=xref.*"], folder=tmp_path)
    assert status == 1
    assert "group reference: node xref.master of xref.xmaster is missing from the waveforms" in err
    assert out == ""


# BAD INPUTS
def copy_case(tmp_path, waves_text=None, netlist_text=None):
    for name in ("headroom_run.sp", "headroom_cells.spice", "headroom_waves.raw"):
        (tmp_path / name).write_text((CASES / name).read_text())
    if waves_text is not None:
        (tmp_path / "headroom_waves.raw").write_text(waves_text)
    if netlist_text is not None:
        (tmp_path / "headroom_run.sp").write_text(netlist_text)
    return tmp_path


def test_missing_waveform_file_fails(capsys):
    status, _, err = run(capsys, waves="absent.raw")
    assert status == 1
    assert "missing waveform file" in err


def test_missing_netlist_fails(capsys):
    status, _, err = run(capsys, netlist="absent.sp")
    assert status == 1
    assert "missing netlist file" in err


def test_missing_include_fails(capsys, tmp_path):
    copy_case(tmp_path)
    (tmp_path / "headroom_cells.spice").unlink()
    status, _, err = run(capsys, folder=tmp_path)
    assert status == 1
    assert "headroom_cells.spice" in err


def test_empty_waveform_file_fails(capsys, tmp_path):
    copy_case(tmp_path, waves_text="")
    status, _, err = run(capsys, folder=tmp_path)
    assert status == 1
    assert "empty" in err


def test_garbled_value_fails(capsys, tmp_path):
    copy_case(tmp_path, waves_text=WAVES.read_text().replace("\t1.81\n", "\t1.8l\n"))
    status, _, err = run(capsys, folder=tmp_path)
    assert status == 1
    assert "not a number" in err


def test_truncated_waveform_fails(capsys, tmp_path):
    lines = WAVES.read_text().splitlines()
    copy_case(tmp_path, waves_text="\n".join(lines[:-3]) + "\n")
    status, _, err = run(capsys, folder=tmp_path)
    assert status == 1
    assert "values, expected 7 points" in err


def test_missing_node_fails(capsys, tmp_path):
    text = WAVES.read_text().replace("v(xs2.t)", "v(xs2.tail)")
    copy_case(tmp_path, waves_text=text)
    status, _, err = run(capsys, folder=tmp_path)
    assert status == 1
    assert "node xs2.t of xs2.x" in err


def test_no_device_fails(capsys):
    status, _, err = run(capsys, netlist="headroom_no_devices.sp")
    assert status == 1
    assert "no HBT, lv or hv device found" in err


def test_no_clock_steering_device_fails(capsys):
    status = main(["--dir", str(CASES), "--netlist", "headroom_run.sp", "--waves", "headroom_waves.raw",
                   "--clocks", "ck0,ckb0"])
    assert status == 1
    assert "no lv NMOS steers a current from a clock net" in capsys.readouterr().err


def test_unknown_cell_fails(capsys, tmp_path):
    netlist = (CASES / "headroom_run.sp").read_text().replace("0 bias\n", "0 bias_cell\n")
    copy_case(tmp_path, netlist_text=netlist)
    status, _, err = run(capsys, folder=tmp_path)
    assert status == 1
    assert "bias_cell, which is neither defined nor a kit device" in err


def test_no_run_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "no run folder" in capsys.readouterr().err
