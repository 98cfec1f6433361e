"""The stage of the ring that each of its devices feeds, found from the nets of the ring's netlist, so that the
schematic and the extraction (whose devices are named X0, X1 ...) are mapped alike."""

import collections
import dataclasses
import re
from pathlib import Path

RING = "ring"
RAILS = {"vdd", "vss", "0", "gnd"}
STAGE_NETS = ("s1", "s2", "s3")
BIAS_NETS = {"nbias", "pbias", "iring", "vctrl", "vref", "vrefs", "vfol"}
OUTPUT_NETS = {"osc", "oscb"}
# the code pins and the fine and dither lines behind their drivers
LINE_NET = re.compile(r"(?:mim|mid|fine|dith)\d|l[fd]\d")
KIT_DEVICE = re.compile(r"sky130_fd_pr__(?:(?P<fet>[np]fet)|(?P<res>res)|(?P<cap>cap))_\w+")
TERMINALS = {"fet": 4, "res": 3, "cap": 2}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*")
SHARED = "shared"
OUTPUT = "output"
CLASSES = ("stage1", "stage2", "stage3", SHARED, OUTPUT)


class StageError(ValueError):
    pass


@dataclasses.dataclass
class Device:
    path: tuple
    kind: str
    nets: tuple

    @property
    def name(self):
        return ".".join(self.path)


def read_lines(path, seen=()):
    """(file, line number, line) of a netlist with its .include files read in, continuation lines joined and
    comments dropped."""
    path = Path(path)
    if path.resolve() in seen:
        raise StageError(f"{path} includes itself")
    lines = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = re.sub(r"\s\$.*$|;.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StageError(f"{path}:{number}: a continuation with nothing to continue")
            lines[-1] = (*lines[-1][:2], lines[-1][2] + " " + line[1:].strip())
            continue
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) != 2:
                raise StageError(f"{path}:{number}: unreadable include '{line}'")
            name = Path(words[1].strip("\"'"))
            lines += read_lines(name if name.is_absolute() else path.parent / name, (*seen, path.resolve()))
            continue
        lines.append((path, number, line))
    return lines


def subcircuits(lines):
    """{name: (ports, [(file, line number, instance, nodes, model)])}, the first definition of each name kept, as
    ngspice keeps it."""
    found, current = {}, None
    for path, number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise StageError(f"{path}:{number}: a .subckt with no name")
            name = words[1].lower()
            current = None if name in found else ([word.lower() for word in words[2:] if "=" not in word], [])
            if current:
                found[name] = current
        elif head.startswith(".ends"):
            current = None
        elif current and not head.startswith("."):
            fields = [word.lower() for word in words[1:] if "=" not in word]
            current[1].append((path, number, head, fields[:-1], fields[-1] if fields else ""))
    return found


def flatten(parts, name=RING):
    """Every device of a subcircuit, the levels below it that the netlist defines read through, with each net
    named as it is at the top."""
    if name not in parts:
        raise StageError(f"the netlist holds no subcircuit {name}")
    devices = []

    def visit(part, path, nets):
        ports, elements = parts[part]
        for file, number, instance, nodes, model in elements:
            where = f"{file}:{number}: {instance}"
            letter = instance[0]
            if letter == "c" and len(nodes) == 2 and NUMBER.fullmatch(model):
                continue
            here = [nets.get(node, node if node in RAILS or not path else ".".join((*path, node))) for node in nodes]
            if letter == "x" and model in parts:
                inner = parts[model][0]
                if len(inner) != len(nodes):
                    raise StageError(f"{where}: {len(nodes)} nodes for the {len(inner)} ports of {model}")
                visit(model, (*path, instance), dict(zip(inner, here)))
                continue
            kit = KIT_DEVICE.fullmatch(model) if letter in "xm" else None
            kind = next((kind for kind, value in kit.groupdict().items() if value), None) if kit else None
            if kind is None or len(nodes) != TERMINALS[kind]:
                raise StageError(f"{where}: not a kit transistor, resistor or capacitor with its terminals")
            devices.append(Device((*path, instance), kind, tuple(here)))

    visit(name, (), {port: port for port in parts[name][0]})
    if not devices:
        raise StageError(f"subcircuit {name} holds no device")
    return devices


def net_class(net):
    if net in RAILS:
        return "rail"
    if net in STAGE_NETS:
        return "stage"
    if net in BIAS_NETS:
        return "bias"
    if net in OUTPUT_NETS:
        return "output"
    if LINE_NET.fullmatch(net):
        return "line"
    return "local"


def touched_stages(device):
    """Stage nodes on the device's terminals; a transistor's gate counts only while neither its drain nor its source
    sits on a stage node, since an inverter belongs to the node it drives."""
    nets = list(device.nets)
    if device.kind == "fet" and (nets[0] in STAGE_NETS or nets[2] in STAGE_NETS):
        nets.pop(1)
    return {STAGE_NETS.index(net) for net in nets if net in STAGE_NETS}


def classify(devices):
    """{device name: stage1, stage2, stage3, shared or output}.

    Devices joined by their local nets (all but the rails, stage nodes, bias nets, code and fine lines and the output)
    form a group, which belongs to the one stage node that its devices touch. A group on no stage node belongs to
    the shared bias path if it touches a bias net, to the stage of the bank units on its lines if it drives or
    loads lines (line drivers and dummies), or to the output if it touches the output alone. Anything else fails.
    """
    parent = list(range(len(devices)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    owner = {}
    for index, device in enumerate(devices):
        for net in device.nets:
            if net_class(net) == "local":
                if net in owner:
                    parent[root(index)] = root(owner[net])
                else:
                    owner[net] = index
    groups = collections.defaultdict(list)
    for index in range(len(devices)):
        groups[root(index)].append(devices[index])

    found = {}
    for key, members in groups.items():
        touched = sorted(set().union(*(touched_stages(device) for device in members)))
        classes = {net_class(net) for device in members for net in device.nets}
        if len(touched) > 1:
            raise StageError(f"{members[0].name} and its group touch "
                             f"{', '.join(STAGE_NETS[node] for node in touched)}")
        if touched:
            found[key] = f"stage{touched[0] + 1}"
        elif "bias" in classes:
            found[key] = SHARED
        elif "line" in classes:
            found[key] = None
        elif classes <= {"rail", "output"} and "output" in classes:
            found[key] = OUTPUT
        else:
            raise StageError(f"{members[0].name} touches no stage node, bias net, line or output ("
                             f"{' '.join(members[0].nets)})")

    # a line takes the stage of the bank units on it, and a driver or dummy group the stage of its lines
    line_stages = collections.defaultdict(set)
    for key, members in groups.items():
        if found[key] and found[key].startswith("stage"):
            for device in members:
                for net in device.nets:
                    if net_class(net) == "line":
                        line_stages[net].add(found[key])
    for key, members in groups.items():
        if found[key] is None:
            lines = {net for device in members for net in device.nets if net_class(net) == "line"}
            reached = set().union(*(line_stages.get(net, set()) for net in lines))
            if len(reached) != 1:
                raise StageError(f"{members[0].name} sits on the lines {' '.join(sorted(lines))}, which reach "
                                 f"{', '.join(sorted(reached)) or 'no bank unit'}")
            found[key] = reached.pop()
    return {device.name: found[key] for key, members in groups.items() for device in members}


@dataclasses.dataclass
class StageMap:
    classes: dict

    def counts(self):
        counted = collections.Counter(self.classes.values())
        return {name: counted.get(name, 0) for name in CLASSES}

    def device_class(self, noise_name, instance="xring"):
        """Class of a device of the noise run from the name of its noise vector (m.xring.x12.msky130_fd_pr__..),
        None for a device outside the ring. A ring device that the netlist does not hold fails."""
        parts = noise_name.lower().split(".")
        if parts[1:2] != [instance]:
            return None
        path = parts[2:]
        for length in range(len(path), 0, -1):
            found = self.classes.get(".".join(path[:length]))
            if found is not None:
                return found
        raise StageError(f"{noise_name} is no device of the ring's netlist")

    def node(self, noise_name):
        """Stage node index (0 to 2) that a device feeds alone, None for one shared by all stages: the ring's bias
        path, its output buffer and the devices outside the ring."""
        found = self.device_class(noise_name)
        return int(found[-1]) - 1 if found and found.startswith("stage") else None


def ring_map(netlist, name=RING):
    return StageMap(classify(flatten(subcircuits(read_lines(netlist)), name)))
