"""ngspice runs of the project's decks, outside signoff: model header, start-up file and error scan."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "khatune.limits.toml"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
COMBINED = "sky130A/libs.tech/combined"

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
set norefvalue
set numdgt=10
set xtrtol=7
"""

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                   r"Too (few|many) parameters for subcircuit|could not find a valid modelname", re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!", re.M | re.I)


# benches that run many ngspice processes side by side start them at a lower priority, so that under sign-off the
# loop bench's chain of single runs keeps a whole core
SIDE_BY_SIDE = ["nice", "-n", "10"]


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, COMBINED).is_dir():
        raise SimulationError("PDK_ROOT does not hold sky130A's combined models")
    return Path(root)


# crossings of the corners' ranges: one corner's devices with some settings of another corner
CROSSINGS = {
    "ss_cold": ("ss", "ff", ("temp",)),
    "ff_hot_low": ("ff", "ss", ("vdd", "temp")),
    "ff_passives_high": ("ff", "ss", ("res", "cap")),
    "ss_passives_low": ("ss", "ff", ("res", "cap")),
    "tt_cold_high": ("tt", "ff", ("vdd", "temp")),
}


def corners():
    """The corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def crossings():
    """The crossings, each as a corner entry of its own."""
    found = corners()
    table = {}
    for name, (devices, other, taken) in CROSSINGS.items():
        entry = dict(found[devices], name=name)
        entry.update({key: found[other][key] for key in taken})
        table[name] = entry
    return table


def settings(name):
    """A corner of the locked limits or a crossing, by name."""
    table = corners() | crossings()
    if name not in table:
        raise SimulationError(f"no corner or crossing named {name}; known: {', '.join(table)}")
    return table[name]


def model_lines(process, res="typ", cap="typ"):
    """The kit's model section for a process, with its passives moved to the corner's."""
    path = pdk_root() / COMBINED / "sky130.lib.spice"
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not section:
        raise SimulationError(f"sky130.lib.spice has no section {process}")
    lines = []
    for line in section[1].split("\n"):
        line = line.strip()
        if line.startswith(".include "):
            name = line.split()[1].strip("\"'")
            if res != "typ":
                name = name.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
                name = name.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
            lines.append(f'.include "{path.parent / name}"')
        elif line.startswith(".param"):
            lines.append(line)
    return lines


def header(corner, temp=None, vdd=None):
    """Models, temperature and the supply parameter of a named corner."""
    entry = settings(corner)
    lines = model_lines(entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"))
    lines += [f".temp {entry['temp'] if temp is None else temp}", f".param vdd={entry['vdd'] if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


def kit_cells():
    return pdk_root() / KIT_CELLS


def expand(text):
    """Fill in $ROOT and $PDK_ROOT, as signoff does for $ROOT."""
    return text.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(pdk_root()))


def write_deck(deck, folder, corner, temp=None, vdd=None, cells=True, includes=()):
    """The deck with its title first, then the corner's header, the kit's cells and any netlists that its body
    instantiates without including them, then its body."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = expand(Path(deck).read_text())
    title, _, body = text.partition("\n")
    parts = [title, header(corner, temp, vdd)]
    if cells and "sky130_fd_sc_hd__" in body:
        parts.append(f'.include "{kit_cells()}"')
    parts += [f'.include "{Path(path).resolve()}"' for path in includes]
    parts.append(body)
    path = folder / Path(deck).name
    path.write_text("\n".join(parts))
    return path


def run(deck, folder, corner="tt", temp=None, vdd=None, minutes=30):
    """Run a deck at a corner in its own folder. Returns the log; any ngspice error raises."""
    path = write_deck(deck, folder, corner, temp, vdd)
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode or errors:
        raise SimulationError(f"{path}: exit code {done.returncode}; {errors[:3]}; see {log}")
    return text


def values(text):
    """{name: value} of the lines 'name = number' in a log. A failed measure raises."""
    if failed := FAILED_MEASURE.findall(text):
        raise SimulationError(f"measures failed: {', '.join(failed)}")
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", text):
        found[name.lower()] = float(number)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a deck at a corner of the specification")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out", help="run folder (default build/run/DECK-CORNER)")
    parser.add_argument("--minutes", type=float, default=30, help="time-out of the run (default 30)")
    arguments = parser.parse_args(argv)
    folder = arguments.out or ROOT / "build" / "run" / f"{Path(arguments.deck).stem}-{arguments.corner}"
    try:
        text = run(arguments.deck, folder, arguments.corner, arguments.temp, arguments.vdd, arguments.minutes)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values(text).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
