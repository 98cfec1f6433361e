#!/usr/bin/env python3
"""Periods of the ring at its end codes and each tier's bits, with lumped wire on the stage nodes, at one corner: the
data of the period model."""

import argparse
import json
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khatune import measure, period, raw, scripts, spice  # noqa: E402
from khatune import wiring as khatune_wiring  # noqa: E402


ringbench = scripts.ring_bench()

EXTRACTED = ROOT / "build" / "extracted"
# each corner's own extraction, from make ring-layout
CORNERS = ("tt", "ss", "ff")
STAGE_NODES = ("s1", "s2", "s3")

# lumped wire on each stage node, fF
SCHEMATIC_WIRE_FF = (0.0, 200.0, 400.0)
EXTRACTED_WIRE_FF = (0.0, 100.0)

# rough periods at vmid with no wire, fine at mid, and wire's pull on them, to size the steps and windows
FASTEST_GUESS_S = {"tt": 500e-12, "ss": 620e-12, "ff": 390e-12}
EXTRACTED_GUESS_S = {"tt": 700e-12, "ss": 960e-12, "ff": 530e-12}
WIRE_GUESS_S_PER_F = {"tt": 0.60e-12 / 1e-15, "ss": 0.85e-12 / 1e-15, "ff": 0.40e-12 / 1e-15}
SLOW_SHARES = {"mid": 0.75, "mim": 0.65, "fine": 0.12}
STEPS_PER_PERIOD = 45
PAIRS = 2
WINDOW_SPARE = 1.35
START_S = 35e-9
MIM_SETTLE_S = 5e-9
FINE_SETTLE_S = 3e-9
# the bias nodes pull the ring back by about 1.5 % of a step in frequency with a 9 ns time constant; 1e-3 of the
# period is left after this wait
SETTLE_LIMIT = 1e-3

# codes read at both ends of the control voltage's range, after the same start
REACH_CODES = [(0, 0, 127), (0, 63, 127), (3, 0, 127), (3, 63, 127)]
# (mim, mid, fine) in the order run: the fine array's ends, the mid bank's carries at mim 0, then the MIM bits at
# both ends of the mid bank
CODES = ([(0, 0, 0), (0, 0, 255)]
         + [(0, mid, 127) for mid in (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)]
         + [(1, 63, 127), (3, 63, 127), (3, 0, 127), (2, 0, 127)])


class PeriodError(RuntimeError):
    pass


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def guess_share(code):
    mim, mid, fine = code
    return (1 + SLOW_SHARES["mid"] * mid / 63 + SLOW_SHARES["mim"] * mim / 3
            + SLOW_SHARES["fine"] * (fine - 127) / 128)


def segments(fastest, codes=CODES):
    """The codes as the ring bench's segments, timed for a fastest period."""
    found, previous = [], None
    for code in codes:
        mim, mid, fine = code
        share = guess_share(code)
        if previous is None:
            settle = START_S
        else:
            step = abs(share / guess_share(previous) - 1)
            settle = max(ringbench.flip_settle(previous[1], mid) if previous[1] != mid else 0.0,
                         MIM_SETTLE_S if previous[0] != mim else 0.0,
                         FINE_SETTLE_S if previous[2] != fine else 0.0,
                         ringbench.SLOW_TAU_S * max(0.0, np.log(ringbench.SLOW_SHARE * step / SETTLE_LIMIT)))
        count = (2 * PAIRS + 0.5) * fastest * share * WINDOW_SPARE
        found.append(ringbench.Segment(mim, mid, fine, 0, settle, count, code, PAIRS))
        previous = code
    return found


def wired(text, name):
    """The ring's own subcircuit with a lumped capacitor from each stage node to vss, set by the parameter cwire."""
    match = re.search(r"(?im)^\.subckt\s+ring\s.*?^\.ends\b", text, re.S)
    if not match:
        raise PeriodError(f"{name} holds no subcircuit ring")
    body = match[0]
    for node in STAGE_NODES:
        if not re.search(rf"\s{node}(\s|$)", body):
            raise PeriodError(f"{name}: the ring has no node {node}")
    loads = "".join(f"cwire{node} {node} vss {{cwire}}\n" for node in STAGE_NODES)
    cut = body.rfind("\n") + 1
    return text[:match.start()] + body[:cut] + loads + body[cut:] + text[match.end():]


def scaled(value, factor):
    return f"{{{factor}*{value:.15g}}}"


def deck(corner, entry, ring_netlist, wires_ff, fastest, folder, reach=False):
    """One ngspice deck that runs every code once for each lumped wire load and, with reach, the reach codes at the
    first load at both ends of the control voltage's range. The code edges, windows and time step stretch by the
    parameter stretch, set for each load from its guessed pull."""
    ports = ringbench.ring_ports()
    dithers = ringbench.dither_lines(ports)
    # the reach runs take the plan's first codes from the same pwl sources, so they follow the same start
    plan = segments(fastest, REACH_CODES + CODES if reach else CODES)
    windows = ringbench.timeline(plan)
    subcircuits, loads = ringbench.block_loads()
    vdd = float(entry["vdd"])
    lines = [f"period fit at {corner}", f'.include "{folder / "header.spice"}"',
             f'.include "{spice.kit_cells()}"']
    lines += [f'.include "{ROOT / "circuits" / name}.spice"' for name in ("bias", "divider", "outbuf")]
    lines += [f'.include "{ring_netlist}"', ".param cwire=0 stretch=1", *subcircuits]
    lines += ["* supply and enable", f"vsupply vdd 0 {vdd:.6g}", "vground vss 0 0", f"ven en vss {vdd:.6g}"]
    lines += ["* bias and ring", "xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias",
              f"xring {' '.join(ports)} ring"]
    lines += loads
    lines += ["* wires between blocks",
              *ringbench.core_wires({"osc", "vctrl", "iring", "vmid", "icp_ref", "icomp", "vwin_lo", "vwin_hi"})]

    lines += ["* code lines through kit buffers"]
    levels = [ringbench.line_levels(segment, dithers) for segment in plan]
    starts = [0.0] + [end for _, end in windows[:-1]]
    for name in [port for port in ports if re.fullmatch(r"mim\d|mid\d|fine\d|dith\d", port)]:
        points = [f"0 {levels[0][name] * vdd:.6g}"]
        for index in range(1, len(plan)):
            if levels[index][name] != levels[index - 1][name]:
                points += [f"{scaled(starts[index], 'stretch')} {levels[index - 1][name] * vdd:.6g}",
                           f"{scaled(starts[index] + ringbench.CODE_EDGE_S, 'stretch')} {levels[index][name] * vdd:.6g}"]
        lines += [f"v{name} {name}_logic vss pwl({' '.join(points)})",
                  f"xdrive{name} {name}_logic vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1"]
    lines += ["* control voltage through 1 kohm", f"vcontrol vcontrol vss dc {vdd / 2:.6g}",
              f"rcontrol vcontrol vctrl {ringbench.SOURCE_OHMS}"]

    control = [".control", "set num_threads=1"]
    stretches = []
    for index, wire in enumerate(wires_ff):
        stretch = 1 + WIRE_GUESS_S_PER_F[corner] * 3 * wire * 1e-15 / fastest
        stretches.append(stretch)
        step = fastest * stretch / STEPS_PER_PERIOD
        stop = windows[-1][1] * stretch
        control += [f"alterparam cwire={wire * 1e-15:.6g}", f"alterparam stretch={stretch:.9g}", "reset",
                    f"tran {step / 2:.6g} {stop:.15g} 0 {step:.6g}", f"write wire{index}.raw v(osc) i(vsupply)"]
    if reach:
        stop = windows[len(REACH_CODES) - 1][1] * stretches[0]
        step = fastest * stretches[0] / STEPS_PER_PERIOD
        control += [f"alterparam cwire={wires_ff[0] * 1e-15:.6g}", f"alterparam stretch={stretches[0]:.9g}", "reset"]
        for side in (-1, 1):
            control += [f"alter vcontrol dc = {vdd / 2 + side * period.VCTRL_REACH_V:.6g}",
                        f"tran {step / 2:.6g} {stop:.15g} 0 {step:.6g}", f"write reach{side:+d}.raw v(osc) i(vsupply)"]
    lines += [ringbench.OPTIONS, ".save v(osc) i(vsupply)", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n", plan, windows, stretches


def periods(path, plan, windows, stretch, vdd):
    """Each segment's period and the supply's mean current over its window."""
    vectors = raw.read(path)
    if "v(osc)" not in vectors:
        raise PeriodError(f"{path}: the waveform holds no v(osc)")
    stop = windows[-1][1] * stretch
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise PeriodError(f"{path}: the run ends at {vectors['time'][-1]:g} s, before {stop:g} s")
    rising = measure.rising_edges(vectors["time"], vectors["v(osc)"], 0.3 * vdd, 0.7 * vdd)
    falling = measure.rising_edges(vectors["time"], vdd - vectors["v(osc)"], 0.3 * vdd, 0.7 * vdd)
    names = [name for name in vectors if "vsupply" in name]
    if len(names) != 1:
        raise PeriodError(f"{path}: the waveform holds no single supply current, only {sorted(vectors)}")
    supply = vectors[names[0]]
    found = []
    for segment, (begin, end) in zip(plan, windows):
        try:
            # a load heavier than its guess leaves fewer pairs in the window; one pair reads within about 1e-4
            frequency = ringbench.ringmeasure.either_edge_frequency(
                rising, falling, begin * stretch, end * stretch, ringbench.PERIOD_MULTIPLE, ringbench.PERIOD_MULTIPLE)
        except measure.MeasureError as error:
            raise PeriodError(f"{path}, code {segment.label}: {error}") from None
        inside = (vectors["time"] >= begin * stretch) & (vectors["time"] <= end * stretch)
        current = -np.trapezoid(supply[inside], vectors["time"][inside]) / (end - begin) / stretch
        found.append((1 / frequency, current))
    return found


def run_corner(corner, source, folder, sizes=None, wires_ff=None, reach=False):
    entry = spice.corners()[corner]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "header.spice").write_text(spice.header(corner))
    wiring = None
    if source == "extracted":
        netlist = EXTRACTED / corner / "ring.spice"
        text = netlist.read_text()
        wiring = {node: farads * 1e15 for node, farads in khatune_wiring.node_capacitance(netlist, STAGE_NODES).items()}
        fastest = EXTRACTED_GUESS_S[corner]
        wires_ff = EXTRACTED_WIRE_FF if wires_ff is None else wires_ff
        name = str(netlist)
    else:
        text = (ROOT / "circuits" / "ring.spice").read_text()
        if sizes:
            text = period.resized(text, sizes)
        fastest = FASTEST_GUESS_S[corner]
        wires_ff = SCHEMATIC_WIRE_FF if wires_ff is None else wires_ff
        name = "circuits/ring.spice"
    ring_netlist = folder / "ring_wired.spice"
    ring_netlist.write_text(wired(text, name))
    text, plan, windows, stretches = deck(corner, entry, ring_netlist, wires_ff, fastest, folder, reach)
    (folder / "period.sp").write_text(text)
    began = cpu_seconds()
    with open(folder / "period.log", "w") as log:
        process = subprocess.run(["nice", "-n", "5", "ngspice", "-b", "period.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, check=False)
    log_text = (folder / "period.log").read_text()
    errors = [line.strip() for line in log_text.split("\n") if spice.ERROR.search(line)]
    if process.returncode or errors:
        raise PeriodError(f"ngspice failed at {corner}: exit code {process.returncode}, {errors[:3]}; "
                          f"see {folder / 'period.log'}")
    vdd = float(entry["vdd"])
    own = sum(wiring.values()) if wiring else 0.0
    records, supply, reaches = [], [], []
    for index, (wire, stretch) in enumerate(zip(wires_ff, stretches)):
        found = periods(folder / f"wire{index}.raw", plan, windows, stretch, vdd)
        for number, (segment, (value, current)) in enumerate(zip(plan, found)):
            mim, mid, fine = segment.label
            if reach and number < len(REACH_CODES):
                if index == 0:
                    reaches.append({"code": [mim, mid, fine], "period_ps": {"0": value * 1e12}})
                continue
            records.append({"corner": corner, "source": source, "mim": mim, "mid": mid, "fine": fine,
                            "wire_ff": 3 * wire + own, "period_ps": value * 1e12})
            supply.append({"code": [mim, mid, fine], "wire_ff": 3 * wire + own, "supply_ua": current * 1e6})
    if reach:
        short, short_windows = plan[:len(REACH_CODES)], windows[:len(REACH_CODES)]
        for side in (-1, 1):
            found = periods(folder / f"reach{side:+d}.raw", short, short_windows, stretches[0], vdd)
            for entry_, (value, _) in zip(reaches, found):
                entry_["period_ps"][f"{side:+d}"] = value * 1e12
    return {"corner": corner, "source": source, "netlist": name, "sizes": sizes or {}, "supply": supply,
            "reach": reaches,
            "stage_wiring_ff": wiring, "cpu_s": cpu_seconds() - began, "records": records}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--source", default="schematic", choices=("schematic", "extracted"))
    parser.add_argument("--sizes", help="a candidate's sizes as JSON, schematic only")
    parser.add_argument("--wire", type=float, nargs="*", help="lumped wire on each stage node, fF")
    parser.add_argument("--reach", action="store_true",
                        help="the reach codes at both ends of the control voltage's range, at the first wire load")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    sizes = json.loads(args.sizes) if args.sizes else None
    if sizes and args.source != "schematic":
        parser.error("--sizes applies to the schematic only")
    began = time.time()
    try:
        result = run_corner(args.corner, args.source, args.out.resolve(), sizes, args.wire, args.reach)
    except (PeriodError, khatune_wiring.WiringError, measure.MeasureError, raw.RawError, spice.SimulationError,
            ringbench.BenchError, period.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    result["wall_s"] = time.time() - began
    (args.out / "periods.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"{args.corner} {args.source}: {len(result['records'])} periods, {result['cpu_s']:.0f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
