import argparse
import fnmatch
import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HBT_PREFIX = "npn13g2"
LV_PREFIX = "sg13_lv_"
HV_PREFIX = "sg13_hv_"
NMOS_MODELS = (LV_PREFIX + "nmos", HV_PREFIX + "nmos")
KIT_PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim"}
GROUND = {"0", "gnd"}

DEFAULT_CLOCKS = "ck0,ck1,ck2,ck3,ckb0,ckb1,ckb2,ckb3"
GATE_LOW_SHARE = 0.1


class HeadroomError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict

    @property
    def kind(self):
        if self.model.startswith(HBT_PREFIX):
            return "hbt"
        if self.model.startswith(LV_PREFIX):
            return "lv"
        return "hv"


def is_device(model):
    return model.startswith((HBT_PREFIX, LV_PREFIX, HV_PREFIX))


# NETLIST
def logical_lines(path, seen=None, title=False):
    """Lines of a SPICE file and its includes, continuations joined, comments and control blocks left out.

    Model libraries (.lib files and .lib sections) are skipped, since they hold the kit's
    devices and no cell of the design. The first line of a deck is its title."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    if not path.is_file():
        raise HeadroomError(f"missing netlist file {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise HeadroomError(f"netlist file {path} is empty")

    joined = []
    for raw in text.splitlines()[1 if title else 0:]:
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in (" ;", "\t;", " $ ", "\t$ "):
            if mark in line:
                line = line[: line.index(mark)].rstrip()
        if line.startswith(";"):
            continue
        if line.startswith("+"):
            if not joined:
                raise HeadroomError(f"{path}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    lines = []
    in_control = False
    in_section = False
    for line in joined:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control:
            continue
        elif keyword == ".endl":
            in_section = False
        elif in_section:
            continue
        elif keyword == ".lib":
            in_section = len(words) == 2
        elif keyword == ".include":
            target = Path(line.split(None, 1)[1].strip().strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if target.suffix.lower() != ".lib":
                lines.extend(logical_lines(target, seen))
        else:
            lines.append(line.lower())
    return lines


def read_netlist(path):
    """Top-level instances and subcircuit definitions of a deck as ngspice runs it."""
    top = []
    subcircuits = {}
    current = None
    for line in logical_lines(path, title=True):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise HeadroomError(f"{path}: .subckt {words[1]} opens inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise HeadroomError(f"{path}: .ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif words[0].startswith("x"):
            (top if current is None else current[2]).append(instance(words))
    if current is not None:
        raise HeadroomError(f"{path}: .subckt {current[0]} is never closed")
    return top, subcircuits


def instance(words):
    if "params:" in words:
        words = words[: words.index("params:")]
    words = [word for word in words if "=" not in word]
    if len(words) < 3:
        raise HeadroomError(f"instance line not understood: {' '.join(words)}")
    return words[0], words[1:-1], words[-1]


def flatten(path):
    """Every HBT, lv and hv device below the deck's instances, with hierarchical net names.

    Devices placed in the deck itself are its stimulus and loads, so they are left out."""
    top, subcircuits = read_netlist(path)
    devices = []

    def expand(prefix, model, nets):
        ports, body = subcircuits[model]
        if len(ports) != len(nets):
            raise HeadroomError(f"{prefix} connects {len(nets)} nets to {model}, which has {len(ports)} ports")
        mapping = dict(zip(ports, nets))

        def resolve(net):
            if net in mapping:
                return mapping[net]
            if net in GROUND:
                return "0"
            return f"{prefix}.{net}"

        for name, local_nets, child in body:
            child_nets = [resolve(net) for net in local_nets]
            if is_device(child):
                terminals = ("c", "b", "e") if child.startswith(HBT_PREFIX) else ("d", "g", "s", "b")
                if len(child_nets) < len(terminals):
                    raise HeadroomError(f"{prefix}.{name} has too few nodes for {child}")
                devices.append(Device(f"{prefix}.{name}", child, dict(zip(terminals, child_nets))))
            elif child in subcircuits:
                expand(f"{prefix}.{name}", child, child_nets)
            elif child not in KIT_PASSIVES:
                raise HeadroomError(f"{prefix}.{name} uses {child}, which is neither defined nor a kit device")

    for name, nets, model in top:
        if model in subcircuits:
            expand(name, model, ["0" if net in GROUND else net for net in nets])
        elif not is_device(model) and model not in KIT_PASSIVES:
            raise HeadroomError(f"{name} uses {model}, which is neither defined nor a kit device")
    if not devices:
        raise HeadroomError(f"no HBT, lv or hv device found below the instances of {path}")
    return devices


# WAVEFORMS
def read_raw(path):
    """Vectors of an ngspice ascii raw file, keyed by net name without v()."""
    path = Path(path)
    if not path.is_file():
        raise HeadroomError(f"missing waveform file {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise HeadroomError(f"waveform file {path} is empty")

    header, separator, body = text.partition("\nValues:\n")
    if not separator:
        raise HeadroomError(f"{path} is not an ngspice ascii raw file (no Values: section)")
    fields = {}
    names = []
    in_variables = False
    for line in header.splitlines():
        if in_variables:
            words = line.split()
            if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                raise HeadroomError(f"{path}: variable line not understood: {line!r}")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if "complex" in fields.get("Flags", ""):
        raise HeadroomError(f"{path} holds complex data, not a transient")
    try:
        variable_count = int(fields["No. Variables"])
        point_count = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise HeadroomError(f"{path}: header lacks the variable or point count") from None
    if variable_count != len(names) or variable_count < 2 or point_count < 2:
        raise HeadroomError(f"{path}: header gives {variable_count} variables and {point_count} points, "
                            f"{len(names)} variables are listed")
    if names[0] != "time":
        raise HeadroomError(f"{path}: the first vector is {names[0]}, not time")

    # The next plot, if any, starts with its own title.
    body = body.split("\nTitle:", 1)[0]
    try:
        numbers = np.array(body.split(), dtype=float)
    except ValueError:
        raise HeadroomError(f"{path}: a value is not a number") from None
    if numbers.size != point_count * (variable_count + 1):
        raise HeadroomError(f"{path}: {numbers.size} values, expected {point_count} points of "
                            f"{variable_count} vectors and an index")
    table = numbers.reshape(point_count, variable_count + 1)
    if not np.array_equal(table[:, 0], np.arange(point_count)):
        raise HeadroomError(f"{path}: point indices are out of order")
    if not np.all(np.isfinite(table[:, 1:])):
        raise HeadroomError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 1]) < 0):
        raise HeadroomError(f"{path}: time runs backwards")

    waves = {}
    for column, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        waves[name] = table[:, column + 1]
    return waves


def voltage(waves, net, device):
    if net == "0":
        return np.zeros_like(waves["time"])
    if net not in waves:
        raise HeadroomError(f"node {net} of {device.name} is missing from the waveforms")
    return waves[net]


# FIGURES
@dataclass
class Figure:
    name: str
    value: float
    device: str
    detail: str
    time: float


def worst(figures, largest=True):
    pick = max if largest else min
    return pick(figures, key=lambda figure: figure.value)


def extreme(values, time, largest=True):
    index = int(np.argmax(values) if largest else np.argmin(values))
    return float(values[index]), float(time[index])


def measure(devices, waves, skip_s=4e-9, clocks=DEFAULT_CLOCKS.split(","), bias=("vbn",), supply="vdd_d",
            lv_skip_s=None, groups=()):
    """Figures after skip_s, the lv terminal pairs after lv_skip_s, which may reach into the start-up.

    Each of groups, a (name, patterns) pair, adds the least VDS of its tails after skip_s."""
    time = waves["time"]
    figures = []
    if not bias:
        raise HeadroomError("no bias net given for the hv tails")
    lv_skip_s = skip_s if lv_skip_s is None else lv_skip_s

    # HBT
    hbts = [device for device in devices if device.kind == "hbt"]
    if not hbts:
        raise HeadroomError("no npn13G2 found")
    settled = time >= skip_s
    if not settled.any():
        raise HeadroomError(f"the waveforms end at {time[-1]:.3g} s, before the start-up of {skip_s:.3g} s")
    vce = []
    vbc = []
    for device in hbts:
        collector, base, emitter = (voltage(waves, device.nets[key], device)[settled] for key in "cbe")
        value, at = extreme(collector - emitter, time[settled])
        vce.append(Figure("vce_max_v", value, device.name, "", at))
        value, at = extreme(base - collector, time[settled])
        vbc.append(Figure("vbc_max_v", value, device.name, "", at))
    figures += [worst(vce), worst(vbc)]

    # LV CLOCK STEERING
    # A steering switch has its gate on a clock net and neither drain nor source on ground,
    # which leaves out the inverters and dummy gates that also load the clock lines.
    # The gate counts as low below a tenth of the digital supply, the settled low level.
    # VGS is taken from the lower of drain and source, since the device is symmetric.
    steering = [device for device in devices
                if device.model.startswith(LV_PREFIX + "nmos") and device.nets["g"] in clocks
                and "0" not in (device.nets["d"], device.nets["s"])]
    if not steering:
        raise HeadroomError(f"no lv NMOS steers a current from a clock net ({', '.join(clocks)})")
    if supply not in waves:
        raise HeadroomError(f"supply node {supply} is missing from the waveforms")
    low_level = GATE_LOW_SHARE * waves[supply]
    off_vgs = []
    for device in steering:
        drain, gate, source = (voltage(waves, device.nets[key], device)[settled] for key in "dgs")
        low = gate < low_level[settled]
        if not low.any():
            raise HeadroomError(f"the gate of {device.name} is never low")
        value, at = extreme((gate - np.minimum(drain, source))[low], time[settled][low])
        off_vgs.append(Figure("lv_off_vgs_max_v", value, device.name, "", at))
    figures.append(worst(off_vgs))

    # LV TERMINAL PAIRS
    # Each pair is also taken against the digital supply at the same instant, since the plan
    # keeps every lv pair near vdd_d and not only inside the rating.
    lv = [device for device in devices if device.kind == "lv"]
    if not lv:
        raise HeadroomError("no sg13_lv device found")
    window = time >= lv_skip_s
    if not window.any():
        raise HeadroomError(f"the waveforms end at {time[-1]:.3g} s, before the lv start of {lv_skip_s:.3g} s")
    pairs = []
    over = []
    for device in lv:
        levels = {key: voltage(waves, net, device)[window] for key, net in device.nets.items()}
        for first, second in itertools.combinations("dgsb", 2):
            across = np.abs(levels[first] - levels[second])
            value, at = extreme(across, time[window])
            pairs.append(Figure("lv_terminal_max_v", value, device.name, f"{first}{second}", at))
            value, at = extreme(across - waves[supply][window], time[window])
            over.append(Figure("lv_over_supply_max_v", value, device.name, f"{first}{second}", at))
    figures += [worst(pairs), worst(over)]

    # HV TAILS
    tails = [device for device in devices
             if device.model.startswith(HV_PREFIX + "nmos") and device.nets["g"] in bias]
    for net in bias:
        if not any(device.nets["g"] == net for device in tails):
            raise HeadroomError(f"no sg13_hv NMOS has its gate on {net}")
    vds = []
    for device in tails:
        drain, source = (voltage(waves, device.nets[key], device)[settled] for key in "ds")
        value, at = extreme(drain - source, time[settled], largest=False)
        vds.append(Figure("hv_tail_vds_min_v", value, device.name, "", at))
    figures.append(worst(vds, largest=False))

    # TAIL GROUPS
    for name, group_tails in group_members(devices, groups, bias).items():
        vds = []
        for device in group_tails:
            drain, source = (group_voltage(waves, device.nets[key], device, name)[settled] for key in "ds")
            value, at = extreme(drain - source, time[settled], largest=False)
            vds.append(Figure(f"tail_vds_min_v_{name}", value, device.name, "", at))
        figures.append(worst(vds, largest=False))
    return figures


def group_voltage(waves, net, device, group):
    try:
        return voltage(waves, net, device)
    except HeadroomError as error:
        raise HeadroomError(f"group {group}: {error}") from None


# TAIL GROUPS
GROUP_NAME = re.compile(r"[a-z][a-z0-9_]*")


def parse_group(text):
    """A --group argument, NAME=PATTERN[,PATTERN...], as (name, patterns)."""
    name, separator, patterns = text.lower().partition("=")
    name = name.strip()
    patterns = [pattern.strip() for pattern in patterns.split(",") if pattern.strip()]
    if not separator or not GROUP_NAME.fullmatch(name):
        raise HeadroomError(f"group {text!r} is not NAME=PATTERN[,PATTERN...] with a name of letters, digits and _")
    if not patterns:
        raise HeadroomError(f"group {name} has no pattern")
    return name, patterns


def matches(pattern, name):
    """A pattern with a dot is a glob on the whole flattened name, one without names the last path element."""
    if "." in pattern:
        return fnmatch.fnmatchcase(name, pattern)
    return fnmatch.fnmatchcase(name.rsplit(".", 1)[-1], pattern)


def mirror_nodes(devices):
    """Gates of NMOS diodes, tied to their drain directly or through one cascode."""
    nmos = [device for device in devices if device.model.startswith(NMOS_MODELS)]
    drains_by_source = {}
    for device in nmos:
        drains_by_source.setdefault(device.nets["s"], set()).add(device.nets["d"])
    nodes = set()
    for device in nmos:
        gate, drain = device.nets["g"], device.nets["d"]
        if device.nets["s"] != "0" or "0" in (gate, drain):
            continue
        if drain == gate or gate in drains_by_source.get(drain, ()):
            nodes.add(gate)
    return nodes


def group_members(devices, groups, bias):
    """The tails of each group, keyed by the group's name in the order given.

    A device of a group counts as a tail when it is an lv or hv NMOS with its source on ground
    and its gate on a bias net or a mirror node, and is neither a diode nor a gate with its drain
    on ground. In the clock tree this keeps the input, branch, follower and converter tails on
    the bias line and leaves out the inverters, dummy gates and divider devices on clock or
    logic nodes. In the bias block it keeps the master and the first step, whose gate is the
    cascoded diode's node ibias, and leaves out the group diodes, whose VDS is their own VGS,
    the cascodes and the PMOS feeds. Named devices such as the slice's tails are held to the
    same rule, so a name that points at a steering device or a diode fails.
    """
    mirrors = mirror_nodes(devices)
    members = {}
    for name, patterns in groups:
        if name in members:
            raise HeadroomError(f"group {name} is given twice")
        matched = []
        for pattern in patterns:
            found = [device for device in devices if matches(pattern, device.name)]
            if not found:
                raise HeadroomError(f"group {name}: no device matches {pattern}")
            matched += [device for device in found if device not in matched]
        tails = [device for device in matched
                 if device.model.startswith(NMOS_MODELS) and device.nets["s"] == "0"
                 and device.nets["d"] not in ("0", device.nets["g"])
                 and (device.nets["g"] in bias or device.nets["g"] in mirrors)]
        if not tails:
            raise HeadroomError(f"group {name}: none of its {len(matched)} devices is an NMOS tail with its "
                                f"source on ground and its gate on a bias net or a mirror node")
        members[name] = tails
    return members


def save_lines(devices, extra=()):
    nets = sorted({net for device in devices for net in device.nets.values() if net != "0"} | set(extra))
    return [".save " + " ".join(f"v({net})" for net in nets[start:start + 8]) for start in range(0, len(nets), 8)]


# COMMAND LINE
GROUP_HELP = """\
least VDS of a group of tails, printed as tail_vds_min_v_NAME. Give one option a group.
A PATTERN with a dot is a glob on the whole flattened device name (xclock.* is every
device below xclock, * reaching across dots). A PATTERN without a dot is a glob on the
last path element alone (xmpre is the preamp tail of every slice). Every pattern must
match a device. Of the matched devices, the tails are the lv and hv NMOS with their
source on ground and their gate on a --bias net or a mirror node (the gate of an NMOS
diode, direct or through one cascode), diodes left out. A group without a tail fails."""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m flashadc.headroom",
                                     formatter_class=argparse.RawDescriptionHelpFormatter,
                                     epilog="--group NAME=PATTERN[,PATTERN...]\n" + GROUP_HELP)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--netlist", default="run.sp")
    parser.add_argument("--waves", default="headroom.raw")
    parser.add_argument("--skip-ns", type=float, default=4.0, help="start-up left out of every figure")
    parser.add_argument("--lv-skip-ns", type=float, help="start-up left out of the lv pairs (default --skip-ns)")
    parser.add_argument("--clocks", default=DEFAULT_CLOCKS)
    parser.add_argument("--bias", default="vbn", help="bias nets of the hv tails, separated by commas")
    parser.add_argument("--supply", default="vdd_d")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=PATTERN[,PATTERN...]",
                        help="a group of tails, see below")
    parser.add_argument("--save-list", action="store_true", help="print the .save lines the figures need")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.dir:
            raise HeadroomError("no run folder: give --dir or set SIGNOFF_DIR")
        folder = Path(arguments.dir)
        groups = [parse_group(text) for text in arguments.group]
        clocks = [net.strip() for net in arguments.clocks.lower().split(",") if net.strip()]
        bias = [net.strip() for net in arguments.bias.lower().split(",") if net.strip()]
        devices = flatten(folder / arguments.netlist)
        if arguments.save_list:
            group_members(devices, groups, bias)
            print("\n".join(save_lines(devices, [arguments.supply])))
            return 0
        waves = read_raw(folder / arguments.waves)
        lv_skip_s = None if arguments.lv_skip_ns is None else arguments.lv_skip_ns * 1e-9
        figures = measure(devices, waves, arguments.skip_ns * 1e-9, clocks, bias, arguments.supply.lower(),
                          lv_skip_s, groups)
    except HeadroomError as error:
        print(f"headroom: error: {error}", file=sys.stderr)
        return 1

    counts = {kind: sum(device.kind == kind for device in devices) for kind in ("hbt", "lv", "hv")}
    print(f"# {counts['hbt']} HBT, {counts['lv']} lv and {counts['hv']} hv devices, {waves['time'].size} points")
    for figure in figures:
        pair = f" {figure.detail}" if figure.detail else ""
        print(f"# {figure.name} worst {figure.device}{pair} at {figure.time * 1e9:.3f} ns")
        print(f"{figure.name} = {figure.value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
