import re
from collections import OrderedDict

FOLDED = ("npn13g2",)
MULTIPLIER = re.compile(r"^m\s*=", re.IGNORECASE)


def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def fold_key(line):
    """(nodes, model, parameters) of a foldable instance, or None."""
    words = re.split(r"\s[;$]", line, maxsplit=1)[0].split()
    if len(words) < 2 or not words[0].lower().startswith("x"):
        return None
    position = next((i for i, word in enumerate(words) if word.lower() in FOLDED), None)
    if position is None or position < 2:
        return None
    parameters = words[position + 1:]
    if any("=" not in word for word in parameters) or any(MULTIPLIER.match(word) for word in parameters):
        return None
    return tuple(words[1:position]), words[position], tuple(sorted(parameters, key=str.lower))


def fold(text):
    """The netlist with each group of identical parallel instances in a subcircuit folded into one
    with m set to their count, and the number of instances removed.

    The slice draws its preamp, track and cross-coupled pairs as separate npn13G2 instances, since
    the kit's mismatch library draws one area per instance and copies made with m share it. Without
    mismatch the copies carry the same currents, so the folded netlist is the same circuit with far
    fewer equations. A run that draws mismatch must not use it."""
    output = []
    groups = None
    removed = 0

    def flush():
        nonlocal removed
        for (nodes, model, parameters), names in groups.items():
            line = " ".join([names[0], *nodes, model, *parameters])
            if len(names) > 1:
                line += f" m={len(names)}"
                removed += len(names) - 1
            output.append(line)

    for line in logical_lines(text):
        lowered = line.strip().lower()
        if lowered.startswith(".subckt"):
            if groups is not None:
                raise ValueError(f"a subcircuit opens inside another: {line.strip()}")
            groups = OrderedDict()
            output.append(line)
            continue
        if lowered.startswith(".ends"):
            if groups is None:
                raise ValueError(f".ends without .subckt: {line.strip()}")
            flush()
            groups = None
            output.append(line)
            continue
        key = fold_key(line) if groups is not None else None
        if key is None:
            output.append(line)
        else:
            groups.setdefault(key, []).append(line.split()[0])
    if groups is not None:
        raise ValueError("the netlist ends inside a subcircuit")
    return "\n".join(output) + "\n", removed
