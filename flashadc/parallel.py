import re
from collections import OrderedDict

FOLDED = ("npn13g2",)
MULTIPLIER = re.compile(r"^m\s*=")


def fold_key(line):
    """(nodes, model, parameters) of a foldable instance, or None."""
    words = line.split()
    if len(words) < 2 or not words[0].startswith("x"):
        return None
    position = next((i for i, word in enumerate(words) if word in FOLDED), None)
    if position is None or position < 2:
        return None
    parameters = words[position + 1:]
    if any("=" not in word for word in parameters) or any(MULTIPLIER.match(word) for word in parameters):
        return None
    return tuple(words[1:position]), words[position], tuple(sorted(parameters))


def fold(lines):
    """The netlist with each group of identical parallel instances in a subcircuit folded into one
    with m set to their count, and the number of instances removed. It takes the joined,
    lowercased lines that flashadc.headroom.logical_lines reads.

    The slice draws its preamp, track and cross-coupled pairs as separate npn13G2 instances, since
    the kit's mismatch library draws one area per instance and copies made with m share it. Without
    mismatch the copies carry the same currents, so the folded netlist is the same circuit with far
    fewer equations. A run that draws mismatch must not use it."""
    output = []
    groups = None
    removed = 0
    for line in lines:
        keyword = line.split()[0]
        if keyword == ".subckt":
            if groups is not None:
                raise ValueError(f"a subcircuit opens inside another: {line}")
            groups = OrderedDict()
            output.append(line)
        elif keyword == ".ends":
            if groups is None:
                raise ValueError(f".ends without .subckt: {line}")
            for (nodes, model, parameters), names in groups.items():
                folded = [names[0], *nodes, model, *parameters] + ([f"m={len(names)}"] if len(names) > 1 else [])
                output.append(" ".join(folded))
                removed += len(names) - 1
            groups = None
            output.append(line)
        elif groups is not None and fold_key(line) is not None:
            groups.setdefault(fold_key(line), []).append(keyword)
        else:
            output.append(line)
    if groups is not None:
        raise ValueError("the netlist ends inside a subcircuit")
    return "\n".join(output) + "\n", removed
