#!/usr/bin/env python3
"""Extracts the drawn ring's wiring with one of Magic's corner styles, in the net names of signoff's extraction."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khatune import wiring  # noqa: E402
from layout import merge  # noqa: E402

# signoff's nominal extraction: its flattened GDS and Magic's netlist of it, and the netlist with its net names
SIGNOFF = ROOT / "build" / "signoff" / "ring.extract" / "cells" / "ring"
NOMINAL = ROOT / "build" / "extracted" / "ring.spice"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
STYLES = ("hrhc", "lrlc")
STAGES = ("s1", "s2", "s3")


class ExtractError(RuntimeError):
    pass


def script(gds, style):
    """signoff's own extraction commands, capacitance only, with the corner style loaded first"""
    return "\n".join([
        "crashbackups stop",
        "if {[catch {",
        "drc off",
        f'gds read "{gds}"',
        'if {[cellname list exists "flat"] eq 0} { error {the cell was not read} }',
        'load "flat"',
        "select top cell",
        "expand",
        f"extract style ngspice({style})",
        "extract do local",
        "ext2spice lvs",
        "ext2spice hierarchy off",
        "ext2spice subcircuit top on",
        "ext2spice cthresh 0",
        "extract no resistance",
        "extract do aliases",
        "extract all",
        "ext2spice -o flat.spice",
        '} problem]} { puts "Error: $problem" } else { puts "\\nSCRIPT FINISHED" }',
        "quit -noprompt",
    ]) + "\n"


def run_magic(gds, style, folder):
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, MAGICRC).is_file():
        raise ExtractError(f"PDK_ROOT holds no {MAGICRC}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "flat.spice").unlink(missing_ok=True)
    (folder / "extract.tcl").write_text(script(gds.resolve(), style))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(Path(root, MAGICRC)), "extract.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode or "SCRIPT FINISHED" not in result.stdout or "Error:" in result.stdout:
        raise ExtractError(f"Magic failed with style ngspice({style}); see {folder / 'extract.log'}")
    if f"style ngspice({style})" not in (folder / "flat.ext").read_text(errors="replace")[:2000]:
        raise ExtractError(f"{folder / 'flat.ext'} does not name the style ngspice({style})")
    return (folder / "flat.spice").read_text()


def magic_netlist(text):
    """devices as word lists and capacitors as (net, net, farads) of Magic's flat netlist"""
    devices, capacitors = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        # Magic marks a net that no device drives with a trailing comment
        words = line.split("$")[0].split()
        if not words or line.startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        if words[0][0] in "Xx":
            devices.append(words[1:])
        elif words[0][0] in "Cc" and len(words) == 4:
            try:
                capacitors.append((words[1], words[2], wiring.value(words[3])))
            except ValueError:
                raise ExtractError(f"line {number}: garbled capacitor '{line}'") from None
        else:
            raise ExtractError(f"line {number}: unexpected line '{line}'")
    if not devices:
        raise ExtractError("Magic's netlist holds no devices")
    return devices, capacitors


def net_names(magic_devices, named_devices):
    """Magic's net names against signoff's, taken device by device from the same extraction"""
    if len(magic_devices) != len(named_devices):
        raise ExtractError(f"{len(magic_devices)} devices from Magic against {len(named_devices)} in signoff's netlist")
    names = {}
    for magic, named in zip(magic_devices, named_devices):
        count = len(magic) - len([word for word in magic if "=" in word]) - 1
        if magic[count:] != named[count:]:
            raise ExtractError(f"device '{' '.join(magic)}' against '{' '.join(named)}'")
        for ours, theirs in zip(magic[:count], named[:count]):
            if names.setdefault(ours, theirs) != theirs:
                raise ExtractError(f"Magic's net {ours} is both {names[ours]} and {theirs}")
    return names


def corner_netlist(style, corner_text, magic_text, named_text):
    """signoff's netlist with its capacitors taken from the corner style's extraction"""
    corner_devices, corner_capacitors = magic_netlist(corner_text)
    magic_devices, _ = magic_netlist(magic_text)
    if corner_devices != magic_devices:
        raise ExtractError(f"the style ngspice({style}) gives other devices than signoff's extraction")
    header, subckt, named_devices, _ = merge.parse(named_text)
    named = [line.split()[1:] for line in named_text.splitlines() if line[:1] in "Xx"]
    names = net_names(magic_devices, named)
    summed = {}
    for first, second, farads in corner_capacitors:
        if first not in names or second not in names:
            raise ExtractError(f"capacitor on a net that no device holds: {first} {second}")
        pair = tuple(sorted((names[first], names[second])))
        summed[pair] = summed.get(pair, 0.0) + farads
    kept = sorted((pair, farads) for pair, farads in summed.items() if farads > 0 and pair[0] != pair[1])
    lines = [f"* ring, extracted by Magic with style ngspice({style})", subckt]
    lines += [line for line in named_text.splitlines() if line[:1] in "Xx"]
    lines += [f"Cw{index} {first} {second} {farads:.6g}" for index, ((first, second), farads) in enumerate(kept)]
    lines.append(".ends ring")
    return "\n".join(lines) + "\n"


def extract(style, out):
    if style not in STYLES:
        raise ExtractError(f"unknown style {style}; known: {', '.join(STYLES)}")
    for path in (SIGNOFF / "flat.gds", SIGNOFF / "flat.spice", NOMINAL):
        if not path.is_file():
            raise ExtractError(f"{path} is missing; run signoff extract signoff/ring.toml")
    corner_text = run_magic(SIGNOFF / "flat.gds", style, out.parent / f"magic-{style}")
    text = corner_netlist(style, corner_text, (SIGNOFF / "flat.spice").read_text(), NOMINAL.read_text())
    out.write_text(text)
    print(f"{out}: signoff's devices with the capacitors of style ngspice({style})")


def check(typical, slow, fast):
    """The same devices at every corner, and more wiring on every stage node at ss and less at ff"""
    netlists = {"tt": typical, "ss": slow, "ff": fast}
    devices = {corner: sorted(" ".join(line.split()[1:]) for line in path.read_text().splitlines() if line[:1] in "Xx")
               for corner, path in netlists.items()}
    for corner in ("ss", "ff"):
        if devices[corner] != devices["tt"]:
            raise ExtractError(f"{netlists[corner]} holds other devices than {typical}")
    loads = {corner: wiring.node_capacitance(path, STAGES) for corner, path in netlists.items()}
    for node in STAGES:
        if not loads["ff"][node] < loads["tt"][node] < loads["ss"][node]:
            raise ExtractError(f"wiring on {node} does not rise from ff to tt to ss: "
                               + ", ".join(f"{corner} {loads[corner][node] * 1e15:.1f} fF" for corner in loads))
    for corner in netlists:
        print(f"{corner}: {len(devices[corner])} device lines, wiring "
              + ", ".join(f"{node} {loads[corner][node] * 1e15:.1f} fF" for node in STAGES))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="extract at a corner style")
    run.add_argument("style", choices=STYLES)
    run.add_argument("out", type=Path)
    compare = commands.add_parser("check", help="compare the merged netlists of tt, ss and ff")
    compare.add_argument("netlists", type=Path, nargs=3)
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            args.out.parent.mkdir(parents=True, exist_ok=True)
            extract(args.style, args.out)
        else:
            check(*args.netlists)
    except (ExtractError, merge.NetlistError, wiring.WiringError, OSError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
