"""Wiring capacitance on a cell's nodes, read from the netlist that a bench includes."""

import re
from pathlib import Path

UNITS = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpn]?)")
INCLUDE = re.compile(r"""(?i)^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""")


class WiringError(ValueError):
    pass


def value(text):
    """farads of a SPICE number such as 3.79e-17, 0.53963p or 1.698f"""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * UNITS[match.group(2)]


def lines_of(path, seen=None):
    """the file's lines with continuations joined, and those of every file that it includes, in order"""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    joined = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    for line in joined:
        match = INCLUDE.match(line)
        if match:
            included = Path(match.group(1))
            yield from lines_of(included if included.is_absolute() else path.parent / included, seen)
        else:
            yield line


def body(path, cell):
    """the lines of the one definition of cell that the netlist holds"""
    found, inside = [], None
    for line in lines_of(path):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = [] if len(words) > 1 and words[1] == cell else None
            if inside is not None:
                found.append(inside)
        elif words[0].lower() == ".ends":
            inside = None
        elif inside is not None:
            inside.append(line)
    if len(found) != 1:
        raise WiringError(f"{path} holds {len(found)} definitions of {cell}, not one")
    return found[0]


def capacitors(lines):
    """(net, net, farads) of each capacitor line"""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        if len(words) != 4:
            raise WiringError(f"garbled capacitor '{line}'")
        try:
            farads = value(words[3])
        except ValueError:
            raise WiringError(f"garbled capacitor '{line}'") from None
        if farads < 0:
            raise WiringError(f"negative capacitor '{line}'")
        found.append((words[1], words[2], farads))
    return found


def holds_wiring(path, cell="ring"):
    """whether the cell's definition holds any capacitor line, as an extraction does and a schematic does not"""
    return bool(capacitors(body(path, cell)))


def node_capacitance(path, nodes, cell="ring"):
    """farads of every capacitor on each node, to any other net; a node that no capacitor touches fails"""
    total = {node: 0.0 for node in nodes}
    touched = set()
    for first, second, farads in capacitors(body(path, cell)):
        for node in {first, second} & set(nodes):
            total[node] += farads
            touched.add(node)
    missing = [node for node in nodes if node not in touched]
    if missing:
        raise WiringError(f"no capacitor of {cell} in {path} touches {', '.join(missing)}")
    return total
