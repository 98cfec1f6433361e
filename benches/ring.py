#!/usr/bin/env python3
"""The ring oscillator with its own bias at one corner: coarse range, band overlap and cover, fine steps and drift."""

import argparse
import dataclasses
import fcntl
import json
import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy import interpolate

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khatune import measure, raw, ringmeasure, spice, wiring  # noqa: E402

BANDS = 4
MIDS = 64
CENTRE_MID = 32
FINE_MID = 127
FINE_REACH = 125
FINE_FIRST = 1
FINE_LAST = 253
CHANNEL_LOW_HZ = 0.9e9
CHANNEL_HIGH_HZ = 1.2e9
VCTRL_SPAN = 0.45
TEMPERATURES = (-40.0, 27.0, 125.0)

# fine codes on the fastest and slowest bands in use: codes 1 and 253 with their neighbours, and the binary carries
FINE_ENDS = (0, 1, 2, 3, 252, 253)
FINE_CARRIES = [2 ** bit for bit in range(1, 8)]
# the full characterisation adds both array ends and every multiple of 16
FULL_FINE_ENDS = (0, 1, 2, 3, 252, 253, 254, 255)
FULL_FINE_CARRIES = sorted(set(FINE_CARRIES) | set(range(16, 256, 16)))

CODE_EDGE_S = 100e-12
SOURCE_OHMS = 1000
OPTIONS = ".option method=trap klu"
# each run gives its fastest code 45 steps a period and the slower codes more. At 1.82 GHz a pair of periods then
# reads within about 4e-5 rms of its neighbours and 1e-3 slow of the converged frequency; at 40 steps the spread is
# 1e-4 rms, at 28 steps (20 ps) 2.3e-4 and 3.4e-3 slow.
STEPS_PER_PERIOD = 45
# the divider's first cell loads the ring differently on alternate cycles (about 2.5 ps at 1 GHz), so periods are
# counted in pairs
PERIOD_MULTIPLE = 2

# end codes of each band, counted loosely, to size the sweep's windows and time step
PROBE_MIDS = (0, MIDS - 1)
# the slowest band's ring takes about 10 ns to start from its operating point at tt, so each probe counts its last
# pair of periods
PROBE_START_S = 12e-9
PROBE_SETTLE_S = 5e-9
PROBE_COUNT_S = 9e-9
PROBE_STEP_S = 35e-12

# a run starts from its operating point, and the ring's frequency then settles with a time constant near 9 ns; on
# band 2 at tt it was still 2e-3 off after 22 ns. The three runs of the side codes start alike, so the start drops
# out of their ratios, and the codes at vmid follow them. The fine runs measure steps inside palindromes and drift
# from runs that all start alike.
SWEEP_START_S = 35e-9
RUN_START_S = 30e-9
# settling after a mid code change, by the units switched on and off, each indexed by the bit length of their count.
# The kit buffers drive the heavily loaded lines slowly, and a unit that turns on must pull its bottom down from
# vdd through its switch, so units that turn on take longest; after a carry of 16 units or more the ring's period
# still moves by 1e-4 for 3 to 5 ns.
SETTLE_ON_S = (0.0, 1.4e-9, 1.6e-9, 2.0e-9, 2.8e-9, 3.5e-9, 5.0e-9)
SETTLE_OFF_S = (0.0, 1.0e-9, 1.2e-9, 1.4e-9, 1.6e-9, 1.8e-9, 2.0e-9)
# a large step in frequency moves the bias nodes, which then pull the ring back by about 1.5 % of the step with a
# time constant near 9 ns
SLOW_SHARE = 0.015
SLOW_TAU_S = 9e-9
SLOW_LIMIT = 1e-4
SWEEP_PAIRS = 1
SIDE_STEP = 16
SIDE_SETTLE_S = 5e-9
# the ends of the control range never move a code's period by more than this from its value at vmid
SIDE_SPREAD = 0.03
WINDOW_MARGIN = 0.04
FINE_SETTLE_PERIODS = 3
FINE_PAIRS = 2
DRIFT_PAIRS = 1
# the fine reach and the drift never lengthen the period by more than these from its value in the sweep
FINE_SPREAD = 0.12
DRIFT_SPREAD = 0.15
# one fine code moves the ring by about this share, to size the settling after a jump between codes
FINE_LSB_SHARE = 5e-4
REPEAT_LIMIT = 2e-3
# the divider's first cell held out of reset, dividing by two with no swallow
DIVIDER_TIES = {"rst": "vss", "mod2b": "vdd", "pheld0": "vss"}

STAGE_NODES = ("s1", "s2", "s3")
# supply sensitivity: the ring's own vdd this far either side of the corner's, with its current fixed as in ring_top
# and vctrl held at vmid
SUPPLY_STEP = 0.05
RING_CURRENT = 20e-6
SUPPLY_TARGET_HZ = 1.0e9
SUPPLY_PERIODS = 8
# the runs at both supplies start alike, so their ratio is settled to 1e-3 after 12 ns, where each code's own
# frequency is still a few 1e-4 off
SUPPLY_START_S = 12e-9
# acquisition: one band-search count and a margin, in % of the frequency
SEARCH_COUNT_PCT = 0.2
ACQUIRE_MARGIN_PCT = 0.1

REQUIRED_PORTS = (["vdd", "vss", "vctrl", "iring", "mim1", "mim0"] + [f"mid{bit}" for bit in reversed(range(6))]
                  + [f"fine{bit}" for bit in reversed(range(8))] + ["osc"])


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    temperature: float
    jobs: int
    full: bool = False


def setup(arguments):
    """Under signoff the header, netlist and folder come from its environment; otherwise they are made here."""
    jobs = int(os.environ.get("KHATUNE_RING_JOBS", os.cpu_count() or 1))
    if "SIGNOFF_DIR" in os.environ:
        return Setup(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                     os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_TEMP"]), jobs, arguments.full)
    folder = Path(arguments.out or ROOT / "build" / "run" / f"ring-{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(arguments.corner))
    netlist = folder / "cells.spice"
    blocks = ["bias", "ring", "divider", "outbuf"]
    netlist.write_text("\n".join([f'.include "{spice.kit_cells()}"']
                                 + [f'.include "{ROOT}/circuits/{name}.spice"' for name in blocks]) + "\n")
    entry = spice.corners()[arguments.corner]
    return Setup(folder, header, netlist, entry["vdd"], arguments.corner, float(entry["temp"]), jobs, arguments.full)


def subcircuit(path, name):
    """Ports and body lines of a subcircuit, continuation lines joined."""
    lines = []
    for line in Path(path).read_text().split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            end = next((stop for stop in range(index + 1, len(lines)) if lines[stop].lower().startswith(".ends")), None)
            if end is None:
                raise BenchError(f"{path}: subcircuit {name} has no .ends")
            return words[2:], lines[index + 1:end]
    raise BenchError(f"{path} holds no subcircuit {name}")


def ring_ports():
    ports, _ = subcircuit(ROOT / "circuits" / "ring.spice", "ring")
    missing = [port for port in REQUIRED_PORTS if port not in ports]
    unknown = [port for port in ports if port not in REQUIRED_PORTS and not re.fullmatch(r"dith\d", port)]
    if missing or unknown:
        raise BenchError(f"ring ports changed: missing {missing}, unknown {unknown}")
    return ports


def dither_lines(ports):
    return sorted((port for port in ports if port.startswith("dith")), key=lambda port: int(port[4:]))


def core_wires(nets):
    """The core's wire loads between blocks on the nets that this bench holds."""
    body = []
    for name in ("khatune_oscillator", "khatune_control"):
        body += subcircuit(ROOT / "circuits" / "core.spice", name)[1]
    wires = [line for line in body if re.match(r"(?i)cw_\w+\s", line)]
    kept = [line for line in wires if line.split()[1] in nets and line.split()[2] == "vss"]
    held = {line.split()[1] for line in kept}
    if not {"osc", "vctrl", "iring"} <= held:
        raise BenchError(f"the core gives no wire load on {sorted({'osc', 'vctrl', 'iring'} - held)}")
    return kept


def sections(body):
    """Groups of lines that start with a comment after a blank line, by their first comment."""
    groups, title = {}, ""
    previous = ""
    for line in body:
        if line.startswith("*") and not previous.strip():
            title = line.lstrip("* ").strip()
        groups.setdefault(title, []).append(line)
        previous = line
    return groups


def first_stage(block, input_net, titles, ties):
    """A subcircuit of the block's sections that load its input, with the nets left by the other sections tied.

    Every net of the kept devices must be a port, a tie, or a drain or source of a kept device, so a change to the
    block that moves its first stage fails here.
    """
    ports, body = subcircuit(ROOT / "circuits" / f"{block}.spice", block)
    groups = sections(body)
    lines = []
    for title in titles:
        found = [name for name in groups if name.startswith(title)]
        if len(found) != 1:
            raise BenchError(f"{block}: no single section starts with '{title}'")
        lines += groups[found[0]]
    devices = [line.split("$")[0].split() for line in lines if line and line[0].lower() == "x"]
    driven = {net for words in devices for net in (words[1], words[3])}
    used = {net for words in devices for net in words[1:5]}
    outer = {"vdd", "vss", input_net, *ties}
    loose = sorted(used - driven - outer)
    if loose:
        raise BenchError(f"{block}: the first stage leaves {loose} undriven")
    wires = [line for line in body if re.match(r"(?i)cw_\w+\s", line) and line.split()[1] in used]
    name = f"{block}_first_stage"
    tied = list(ties)
    text = [f".subckt {name} vdd vss {input_net} {' '.join(tied)}", *lines, *wires, f".ends {name}"]
    return name, tied, "\n".join(text)


def block_loads():
    """The divider's and output buffer's first stages on osc: their subcircuits, then their instances."""
    divider, divider_ties, divider_text = first_stage("divider", "clk", ["first cell"], list(DIVIDER_TIES))
    outbuf, _, outbuf_text = first_stage("outbuf", "osc", ["osc delay line"], [])
    instances = ["* first stages of the divider and output buffer",
                 f"xdivider vdd vss osc {' '.join(DIVIDER_TIES[net] for net in divider_ties)} {divider}",
                 f"xoutbuf vdd vss osc {outbuf}"]
    return [divider_text, outbuf_text], instances


@dataclasses.dataclass
class Segment:
    mim: int
    mid: int
    fine: int
    dither: int
    settle: float
    count: float
    label: tuple = ()
    pairs: int = 1


def line_levels(segment, lines):
    levels = {f"mim{bit}": (segment.mim >> bit) & 1 for bit in range(2)}
    levels |= {f"mid{bit}": (segment.mid >> bit) & 1 for bit in range(6)}
    levels |= {f"fine{bit}": (segment.fine >> bit) & 1 for bit in range(8)}
    levels |= {line: int(index < segment.dither) for index, line in enumerate(lines)}
    return levels


def flip_settle(previous, mid):
    """Settling after the mid code changes from previous to mid."""
    on, off = mid & ~previous, previous & ~mid
    return max(SETTLE_ON_S[on.bit_length()], SETTLE_OFF_S[off.bit_length()])


def slow_settle(step):
    """Settling for the bias nodes' slow pull after a step in frequency of this fraction, down to SLOW_LIMIT."""
    if step <= 0:
        return 0.0
    return SLOW_TAU_S * max(0.0, np.log(SLOW_SHARE * step / SLOW_LIMIT))


def window(period, pairs, spread=0.0):
    """A count window that holds pairs whole period pairs from the first edge of either sign inside it, for a period
    up to spread above the expected one."""
    return (2 * pairs + 0.5) * period * (1 + spread) * (1 + WINDOW_MARGIN)


def pwl(points):
    # times in full, because edges rounded to six digits met ngspice's breakpoints 1e-23 s apart
    return "pwl(" + " ".join(f"{when:.15g} {value:.6g}" for when, value in points) + ")"


def timeline(segments):
    """Start of each segment's count window and its end, one after the other from zero."""
    windows, now = [], 0.0
    for segment in segments:
        begin = now + segment.settle
        now = begin + segment.count
        windows.append((begin, now))
    return windows


@dataclasses.dataclass
class Run:
    """One transient of a job from its own operating point: its temperature and control voltage (None for the
    corner's own and vmid) and the number of segments it runs through."""
    temperature: float
    segments: int
    vctrl: float = None
    name: str = "corner"


@dataclasses.dataclass
class Job:
    name: str
    segments: list
    step: float
    runs: list = None
    process: subprocess.Popen = None
    slot: object = None
    supply: dict = None

    def __post_init__(self):
        if self.runs is None:
            self.runs = [Run(None, len(self.segments))]


def run_name(temperature):
    return f"t{temperature:+.0f}".replace("+", "p").replace("-", "m")


def deck(run, job):
    if job.supply:
        return supply_deck(run, job)
    ports = ring_ports()
    dithers = dither_lines(ports)
    segments = job.segments
    windows = timeline(segments)
    subcircuits, loads = block_loads()
    lines = [f"ring bench {job.name} at {run.corner}", f'.include "{run.header}"', f'.include "{run.netlist}"']
    lines += subcircuits
    lines += ["* supply and enable", f"vsupply vdd 0 {run.vdd:.6g}", "vground vss 0 0", f"ven en vss {run.vdd:.6g}"]
    lines += ["* bias and ring", "xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias",
              f"xring {' '.join(ports)} ring"]
    lines += loads
    lines += ["* wires between blocks", *core_wires({"osc", "vctrl", "iring", "vmid", "icp_ref", "icomp", "vwin_lo", "vwin_hi"})]

    lines += ["* code lines through kit buffers"]
    levels = [line_levels(segment, dithers) for segment in segments]
    starts = [0.0] + [end for _, end in windows[:-1]]
    for name in [port for port in ports if re.fullmatch(r"mim\d|mid\d|fine\d|dith\d", port)]:
        points = [(0.0, levels[0][name] * run.vdd)]
        for index in range(1, len(segments)):
            if levels[index][name] != levels[index - 1][name]:
                points += [(starts[index], levels[index - 1][name] * run.vdd),
                           (starts[index] + CODE_EDGE_S, levels[index][name] * run.vdd)]
        lines += [f"v{name} {name}_logic vss {pwl(points)}",
                  f"xdrive{name} {name}_logic vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1"]

    lines += ["* control voltage through 1 kohm", f"vcontrol vcontrol vss dc {run.vdd / 2:.6g}",
              f"rcontrol vcontrol vctrl {SOURCE_OHMS}"]

    # only osc is kept, since sign-off runs many such jobs at once and each would hold every node of its sweep
    control = [".control"]
    for item in job.runs:
        stop = windows[item.segments - 1][1]
        temperature = run.temperature if item.temperature is None else item.temperature
        vctrl = run.vdd / 2 if item.vctrl is None else item.vctrl
        # the stop time is written as the code edges are, since a shorter run ends on the next segment's edge
        control += [f"option temp={temperature:g}", f"alter vcontrol dc = {vctrl:.6g}",
                    f"tran {job.step / 2:.6g} {stop:.15g} 0 {job.step:.6g}",
                    f"write {item.name}.raw v(osc)"]
    lines += [OPTIONS, ".save v(osc)", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def take_slot(run):
    """A free one of run.jobs lock files in KHATUNE_RING_SLOTS, so that benches run side by side share one limit on
    ngspice runs. Without that folder every start is free."""
    shared = os.environ.get("KHATUNE_RING_SLOTS")
    if not shared:
        return True
    Path(shared).mkdir(parents=True, exist_ok=True)
    for index in range(run.jobs):
        handle = open(Path(shared) / f"slot{index}", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            return handle
        except BlockingIOError:
            handle.close()
    return None


def start(run, job):
    folder = run.folder / job.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    (folder / "ring.sp").write_text(deck(run, job))
    log = open(folder / "ring.log", "w")
    job.process = subprocess.Popen([*spice.SIDE_BY_SIDE, "ngspice", "-b", "ring.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
    log.close()


def run_jobs(run, jobs):
    """Every job as its own ngspice process, at most run.jobs at once. Any error stops the bench."""
    waiting, running = list(jobs), []
    try:
        supervise(run, waiting, running)
    finally:
        for job in running:
            if job.process.poll() is None:
                job.process.kill()
                job.process.wait()


def supervise(run, waiting, running):
    while waiting or running:
        while waiting and len(running) < run.jobs:
            slot = take_slot(run)
            if not slot:
                break
            job = waiting.pop(0)
            job.slot = slot
            start(run, job)
            running.append(job)
        time.sleep(0.2)
        for job in [job for job in running if job.process.poll() is not None]:
            running.remove(job)
            if job.slot is not True:
                job.slot.close()
            check_log(run, job)


def check_log(run, job):
    """No error in the log, and one analysis at each run's temperature, in order."""
    text = (run.folder / job.name / "ring.log").read_text()
    errors = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
    if job.process.returncode or errors:
        raise BenchError(f"ngspice failed on {job.name}: exit code {job.process.returncode}, {errors[:3]}; "
                         f"see {run.folder / job.name / 'ring.log'}")
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+\d.eE]+)", text)]
    wanted = [run.temperature if item.temperature is None else item.temperature for item in job.runs]
    if len(found) != len(wanted) or any(abs(got - want) > 1e-6 for got, want in zip(found, wanted)):
        raise BenchError(f"{job.name}: ngspice ran at {found} C, not at {wanted} C")


def frequencies(run, job, item, settling=False):
    """Frequency of each segment of one run from its waveform and, with settling, the worst settling in ppm over
    the segments that count two pairs or more."""
    path = run.folder / job.name / f"{item.name}.raw"
    vectors = raw.read(path)
    if "v(osc)" not in vectors:
        raise BenchError(f"{path}: the waveform holds no v(osc)")
    segments = job.segments[:item.segments]
    windows = timeline(segments)
    stop = windows[-1][1]
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{path}: the run ends at {vectors['time'][-1]:g} s, before {stop:g} s")
    rising = measure.rising_edges(vectors["time"], vectors["v(osc)"], 0.3 * run.vdd, 0.7 * run.vdd)
    falling = measure.rising_edges(vectors["time"], run.vdd - vectors["v(osc)"], 0.3 * run.vdd, 0.7 * run.vdd)
    found, settle = [], 0.0
    for segment, (begin, end) in zip(segments, windows):
        try:
            found.append(ringmeasure.either_edge_frequency(rising, falling, begin, end, 2 * segment.pairs,
                                                           PERIOD_MULTIPLE))
            if settling and segment.pairs >= 2:
                least = 4 * (segment.pairs // 2)
                settle = max(settle, abs(ringmeasure.either_edge_settle_ppm(rising, falling, begin, end, least,
                                                                             PERIOD_MULTIPLE)))
        except measure.MeasureError as error:
            raise BenchError(f"{job.name} {item.name}, segment {segment}: {error}") from None
    return np.array(found), settle


def probe_job(run, mim):
    """Both end codes of a band at vmid, counted loosely from a short start."""
    segments = []
    for index, mid in enumerate(PROBE_MIDS):
        settle = PROBE_START_S if index == 0 else PROBE_SETTLE_S
        segments.append(Segment(mim, mid, FINE_MID, 0, settle, PROBE_COUNT_S, ("probe", mid)))
    return Job(f"probe{mim}", segments, PROBE_STEP_S)


def probe_frequencies(run, job):
    """Each probe segment's frequency over the last pair of periods in its window."""
    path = run.folder / job.name / f"{job.runs[0].name}.raw"
    vectors = raw.read(path)
    if "v(osc)" not in vectors:
        raise BenchError(f"{path}: the waveform holds no v(osc)")
    windows = timeline(job.segments)
    if vectors["time"][-1] < windows[-1][1] * (1 - 1e-6):
        raise BenchError(f"{path}: the run ends at {vectors['time'][-1]:g} s, before {windows[-1][1]:g} s")
    edges = measure.rising_edges(vectors["time"], vectors["v(osc)"], 0.3 * run.vdd, 0.7 * run.vdd)
    found = []
    for segment, (begin, end) in zip(job.segments, windows):
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 3:
            raise BenchError(f"{path}: {len(inside)} rising edges in the window of {segment.label}, 3 needed")
        found.append(ringmeasure.segment_frequency(inside[-3:], begin, end, PERIOD_MULTIPLE, PERIOD_MULTIPLE))
    return np.array(found)


def expected_periods(probe):
    """Each mid code's period at vmid, straight between the band's end codes."""
    first, last = (1 / value for value in probe)
    return first + (last - first) * np.arange(MIDS) / (MIDS - 1)


def side_codes(full):
    if full:
        return list(range(MIDS))
    return sorted(set(range(0, MIDS, SIDE_STEP)) | {MIDS - 1})


def sweep_job(run, mim, periods):
    """The side codes and then every mid code, down, at vmid, fine word at mid; and the side codes alone at the low
    and the high end of the control range, each from its own operating point.

    The three runs of the side codes have the same schedule, so the ring's slow settling after its start and after
    each jump between side codes is nearly the same in all three and drops out of their ratio. The codes at vmid run
    down, since a code that turns units off settles faster than one that turns them on.
    """
    segments, previous = [], 0
    pairs = 3 * SWEEP_PAIRS if run.full else SWEEP_PAIRS
    sides = side_codes(run.full)
    for index, mid in enumerate(sides):
        settle = flip_settle(previous, mid)
        if index == 0:
            settle = SWEEP_START_S
        elif mid - previous > 1:
            settle = max(settle, SIDE_SETTLE_S)
        segments.append(Segment(mim, mid, FINE_MID, 0, settle, window(periods[mid], pairs, SIDE_SPREAD), ("side", mid),
                                pairs))
        previous = mid
    for mid in reversed(range(MIDS)):
        segments.append(Segment(mim, mid, FINE_MID, 0, flip_settle(previous, mid), window(periods[mid], pairs),
                                ("centre", mid), pairs))
        previous = mid
    runs = [Run(None, len(segments))] + [Run(None, len(sides), run.vdd / 2 + sign * VCTRL_SPAN, name)
                                          for sign, name in ((-1, "low"), (1, "high"))]
    return Job(f"band{mim}", segments, periods.min() / STEPS_PER_PERIOD, runs)


def nearest(curve, target):
    return int(np.argmin(np.abs(curve - target)))


@dataclasses.dataclass
class Band:
    mim: int
    centre: np.ndarray
    low: np.ndarray
    high: np.ndarray

    @property
    def in_use(self):
        return self.centre.min() <= CHANNEL_HIGH_HZ and self.centre.max() >= CHANNEL_LOW_HZ

    def codes(self):
        """Mid codes nearest the fastest and slowest frequencies of 0.9 to 1.2 GHz that the band reaches."""
        fast = nearest(self.centre, min(self.centre.max(), CHANNEL_HIGH_HZ))
        slow = nearest(self.centre, max(self.centre.min(), CHANNEL_LOW_HZ))
        return sorted({fast, slow})


def sides(ratios, centre, codes):
    """Each code's frequency at one end of the control range, from its ratio to vmid at the measured codes, joined
    by a monotone cubic, since the ratio bends most near mid 0, where a straight line between the codes cuts the
    bend off."""
    return centre * interpolate.PchipInterpolator(codes, ratios)(np.arange(len(centre)))


def fine_groups(carries, full, dithers):
    """(code, dither cells) of the fine segments at one mid code, in groups run one after the other: the reach codes
    alone, or with carries palindromes over both ends of the array and each carry pair, the 127/128 pair around the
    dither cells. Every entry of a palindrome has its mean at the group's middle, so a ring that drifts steadily
    through the group gives the steps inside it unchanged."""
    if not carries:
        return [[(FINE_MID - FINE_REACH, 0)], [(FINE_MID + FINE_REACH, 0)]]
    low, high = (FULL_FINE_ENDS, FULL_FINE_CARRIES) if full else (FINE_ENDS, FINE_CARRIES)
    first = sorted({code for code in low if code < FINE_MID} | {3, 4})
    last = sorted(code for code in low if code > FINE_MID)
    groups = [[(code, 0) for code in first + first[-2::-1]]]
    groups += [[(carry - 1, 0), (carry, 0), (carry - 1, 0)] for carry in high if first[-1] < carry != FINE_MID + 1]
    cells = [(FINE_MID, level) for level in range(dithers + 1)]
    groups.append([(FINE_MID + 1, 0)] + cells + cells[-2::-1] + [(FINE_MID + 1, 0)])
    groups.append([(code, 0) for code in last + last[-2::-1]])
    return sorted(groups, key=lambda group: group[0][0])


def fine_job(run, band, carries, dithers):
    """A band in use at its own operating point: its codes in use at fine mid, which every temperature runs, then at
    the corner's temperature the reach codes at both and the ends, carries and dither cells at the faster.

    A band is never switched inside a run, since the off MIM bottoms settle for tens of ns after a change. A group
    that starts with a jump in frequency waits for the bias nodes' slow pull to fall below SLOW_LIMIT.
    """
    mids = band.codes()
    fastest = max(band.centre[mid] for mid in mids)
    segments, previous = [], mids[0]
    for mid in mids:
        period = 1 / band.centre[mid]
        settle = RUN_START_S if not segments else flip_settle(previous, mid)
        settle += FINE_SETTLE_PERIODS * period * (1 + DRIFT_SPREAD)
        segments.append(Segment(band.mim, mid, FINE_MID, 0, settle, window(period, DRIFT_PAIRS, DRIFT_SPREAD),
                                ("drift", mid), DRIFT_PAIRS))
        previous = mid
    drift = len(segments)

    pairs = FINE_PAIRS + 1 if run.full else FINE_PAIRS
    frequency, code = band.centre[previous], FINE_MID
    for mid in sorted(mids, key=lambda mid: -band.centre[mid]):
        period = 1 / band.centre[mid]
        for group in fine_groups(carries and band.centre[mid] == fastest, run.full, dithers):
            jump = abs(band.centre[mid] / frequency - 1) + FINE_LSB_SHARE * abs(group[0][0] - code)
            for index, (code, level) in enumerate(group):
                settle = flip_settle(previous, mid) + FINE_SETTLE_PERIODS * period
                if index == 0 and len(group) > 1:
                    settle += slow_settle(jump)
                spread = FINE_SPREAD if code > FINE_MID else 0.0
                segments.append(Segment(band.mim, mid, code, level, settle, window(period, pairs, spread),
                                        ("fine", mid, code, level), pairs))
                previous = mid
            frequency = band.centre[mid]
    others = [temperature for temperature in TEMPERATURES if temperature != run.temperature]
    runs = [Run(None, len(segments))] + [Run(temperature, drift, None, run_name(temperature)) for temperature in others]
    step = 1 / (STEPS_PER_PERIOD * (1 + DRIFT_SPREAD / 2) * fastest)
    return Job(f"fine{band.mim}", segments, step, runs)


def supply_job(run, bands):
    """The fastest code and the code nearest 1.0 GHz, at vmid and fine mid, each with the ring's vdd below and above
    the corner's, every run from its own operating point."""
    fastest = max(bands, key=lambda band: band.centre.max())
    target = min(bands, key=lambda band: np.abs(band.centre - SUPPLY_TARGET_HZ).min())
    codes = {"fast": (fastest.mim, int(np.argmax(fastest.centre)), float(fastest.centre.max())),
             "1ghz": (target.mim, nearest(target.centre, SUPPLY_TARGET_HZ),
                      float(target.centre[nearest(target.centre, SUPPLY_TARGET_HZ)]))}
    volts = {"low": run.vdd - SUPPLY_STEP, "high": run.vdd + SUPPLY_STEP}
    distinct = sorted({code for code in codes.values()}, key=lambda code: -code[2])
    runs, supply = [], {"codes": codes, "volts": volts, "runs": {}}
    for mim, mid, frequency in distinct:
        for side, value in volts.items():
            name = f"b{mim}m{mid}_{side}"
            runs.append(Run(None, 1, None, name))
            step = 1 / (STEPS_PER_PERIOD * (1 + SIDE_SPREAD) * frequency)
            supply["runs"][name] = (mim, mid, value, step, (SUPPLY_PERIODS + 1) / frequency * (1 + SIDE_SPREAD))
    segment = Segment(fastest.mim, 0, FINE_MID, 0, SUPPLY_START_S, 0.0, ("supply",))
    return Job("supply", [segment], 1 / (STEPS_PER_PERIOD * distinct[0][2]), runs, supply=supply)


def supply_deck(run, job):
    ports = ring_ports()
    dithers = dither_lines(ports)
    subcircuits, loads = block_loads()
    lines = [f"ring bench supply sensitivity at {run.corner}", f'.include "{run.header}"', f'.include "{run.netlist}"']
    lines += subcircuits
    lines += ["* supplies of the ring and of the other blocks", f"vsupply vdd 0 {run.vdd:.6g}",
              f"vring vring 0 {run.vdd:.6g}", "vground vss 0 0"]
    # the ring current comes from the bias block's sink mirror fed by a fixed reference, as in ring_top, so that it
    # holds still while the ring's own supply moves
    lines += ["* fixed ring current", f"iref vdd nref dc {RING_CURRENT:.6g}",
              "xmref nref nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74",
              "xmsink iring nref vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74"]
    lines += ["* ring on its own supply", f"xring {' '.join('vring' if port == 'vdd' else port for port in ports)} ring"]
    lines += loads
    lines += ["* wires between blocks", *core_wires({"osc", "vctrl", "iring"})]
    code_lines = [port for port in ports if re.fullmatch(r"mim\d|mid\d|fine\d|dith\d", port)]
    lines += ["* code lines through kit buffers on the other blocks' supply"]
    for name in code_lines:
        lines += [f"v{name} {name}_logic vss dc 0",
                  f"xdrive{name} {name}_logic vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1"]
    lines += ["* control voltage at vmid through 1 kohm", f"vcontrol vcontrol vss dc {run.vdd / 2:.6g}",
              f"rcontrol vcontrol vctrl {SOURCE_OHMS}"]
    control = [".control"]
    for item in job.runs:
        mim, mid, volts, step, count = job.supply["runs"][item.name]
        levels = line_levels(Segment(mim, mid, FINE_MID, 0, 0.0, 0.0), dithers)
        control += [f"alter vring dc = {volts:.6g}"]
        control += [f"alter v{name} dc = {levels[name] * run.vdd:.6g}" for name in code_lines]
        control += [f"tran {step / 2:.6g} {SUPPLY_START_S + count:.15g} 0 {step:.6g}", f"write {item.name}.raw v(osc)"]
    lines += [OPTIONS, ".save v(osc)", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def supply_figures(run, job):
    """df/f per volt of the ring's vdd at each of the job's codes, and each run's frequency."""
    found = {}
    for item in job.runs:
        path = run.folder / job.name / f"{item.name}.raw"
        vectors = raw.read(path)
        if "v(osc)" not in vectors:
            raise BenchError(f"{path}: the waveform holds no v(osc)")
        stop = SUPPLY_START_S + job.supply["runs"][item.name][4]
        if vectors["time"][-1] < stop * (1 - 1e-6):
            raise BenchError(f"{path}: the run ends at {vectors['time'][-1]:g} s, before {stop:g} s")
        edges = measure.rising_edges(vectors["time"], vectors["v(osc)"], 0.3 * run.vdd, 0.7 * run.vdd)
        try:
            found[item.name] = ringmeasure.segment_frequency(edges, SUPPLY_START_S, stop, SUPPLY_PERIODS - 2,
                                                             PERIOD_MULTIPLE)
        except measure.MeasureError as error:
            raise BenchError(f"supply run {item.name}: {error}") from None
    values = {}
    volts = job.supply["volts"]
    for label, (mim, mid, _) in job.supply["codes"].items():
        low, high = found[f"b{mim}m{mid}_low"], found[f"b{mim}m{mid}_high"]
        values[f"supply_{label}_pct_per_v"] = ringmeasure.supply_sensitivity(volts["low"], low, volts["high"], high)
        values[f"supply_{label}_low_ghz"] = low / 1e9
        values[f"supply_{label}_high_ghz"] = high / 1e9
        values[f"supply_{label}_band"] = mim
        values[f"supply_{label}_mid"] = mid
    return values


def acquire_figures(bands):
    """The acquisition ratio of each band in use over its codes in 0.9 to 1.2 GHz and one code either side, and the
    worst band's."""
    worst = None
    for band in bands:
        inside = np.flatnonzero((band.centre >= CHANNEL_LOW_HZ) & (band.centre <= CHANNEL_HIGH_HZ))
        codes = band.codes() if not len(inside) else [int(inside.min()), int(inside.max())]
        first, last = max(min(codes) - 1, 0), min(max(codes) + 1, MIDS - 1)
        span = slice(first, last + 1)
        ratio, step, reach = ringmeasure.acquire_ratio(band.low[span], band.centre[span], band.high[span],
                                                        SEARCH_COUNT_PCT, ACQUIRE_MARGIN_PCT)
        if worst is None or ratio > worst[0]:
            worst = (ratio, step, reach, band.mim)
    if worst is None:
        raise BenchError("no band in use for the acquisition ratio")
    ratio, step, reach, mim = worst
    return {"acquire_ratio": ratio, "acquire_step_max_pct": step, "acquire_reach_pct": reach, "acquire_band": mim}


def stop(signal_number, frame):
    raise BenchError(f"stopped by signal {signal_number}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def stage(run, name, jobs, simulate):
    began = cpu_seconds()
    print(f"ring: {name}, {len(jobs)} runs, started at {began:.0f} s of CPU", file=sys.stderr, flush=True)
    simulate(run, jobs)
    print(f"ring: {name} done, {cpu_seconds() - began:.0f} s of CPU", file=sys.stderr, flush=True)


def main():
    signal.signal(signal.SIGTERM, stop)
    parser = argparse.ArgumentParser(description="ring oscillator bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--full", action="store_true",
                        help="both ends of the control range at every mid code, longer counts and every 16th fine code")
    arguments = parser.parse_args()
    began = time.time()
    try:
        run = setup(arguments)
        values = bench(run)
    except (BenchError, spice.SimulationError, measure.MeasureError, raw.RawError, wiring.WiringError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    values["bench_cpu_s"] = cpu_seconds()
    values["bench_wall_s"] = time.time() - began
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench(run, simulate=run_jobs):
    values = {}
    dithers = len(dither_lines(ring_ports()))
    if wiring.holds_wiring(run.netlist):
        loads = wiring.node_capacitance(run.netlist, STAGE_NODES)
        values |= {f"wire_{node}_ff": farads * 1e15 for node, farads in loads.items()}
    else:
        print(f"ring: the ring in {run.netlist} holds no capacitor, so it is the schematic and no wiring is printed",
              file=sys.stderr)

    probes = [probe_job(run, mim) for mim in range(BANDS)]
    stage(run, "end codes", probes, simulate)
    periods = {job.segments[0].mim: expected_periods(probe_frequencies(run, job)) for job in probes}

    sweeps = [sweep_job(run, mim, periods[mim]) for mim in range(BANDS)]
    stage(run, "sweeps", sweeps, simulate)
    bands, measured_sides = [], {}
    codes = side_codes(run.full)
    for job in sweeps:
        found = {item.name: frequencies(run, job, item)[0] for item in job.runs}
        main = dict(zip([segment.label for segment in job.segments], found["corner"]))
        centre = np.array([main[("centre", mid)] for mid in range(MIDS)])
        reference = np.array([main[("side", mid)] for mid in codes])
        mim = job.segments[0].mim
        bands.append(Band(mim, centre, sides(found["low"] / reference, centre, codes),
                          sides(found["high"] / reference, centre, codes)))
        measured_sides[mim] = {"vmid": reference.tolist(), "low": found["low"].tolist(), "high": found["high"].tolist()}

    used = [band for band in bands if band.in_use]
    if not used:
        raise BenchError("no MIM band reaches 0.9 to 1.2 GHz at vmid")
    edge_bands = {used[0].mim, used[-1].mim}
    fines = [fine_job(run, band, band.mim in edge_bands, dithers) for band in used]
    supply = supply_job(run, bands)
    stage(run, "fine codes, drift and supply", fines + [supply], simulate)

    values["f_low_ghz"] = min(band.centre.min() for band in bands) / 1e9
    values["f_high_ghz"] = max(band.centre.max() for band in bands) / 1e9
    overlaps = [ringmeasure.overlap_pct(band.low, band.centre, band.high) for band in bands]
    values["overlap_min_pct"] = min(float(overlap.min()) for overlap in overlaps)
    curves = [(band.low, band.centre, band.high) for band in bands]
    values["cover_gap_pct"] = ringmeasure.cover_gap_pct(curves, CHANNEL_LOW_HZ, CHANNEL_HIGH_HZ)
    values["retry_gap_pct"] = ringmeasure.retry_gap_pct(curves, CHANNEL_LOW_HZ, CHANNEL_HIGH_HZ, CENTRE_MID)
    for band in bands:
        values[f"band{band.mim}_top_ghz"] = band.centre.max() / 1e9
        values[f"band{band.mim}_bottom_ghz"] = band.centre.min() / 1e9
        values[f"band{band.mim}_kvco_pct_per_v"] = float(np.median((band.high - band.low) / band.centre)) * 100 / (2 * VCTRL_SPAN)
    values["bands_in_use"] = len(used)
    values |= acquire_figures(used)
    values |= supply_figures(run, supply)

    record = {"corner": run.corner, "vdd": run.vdd, "temperature": run.temperature, "vctrl_span": VCTRL_SPAN,
              "full": run.full, "side_codes": side_codes(run.full),
              "bands": {band.mim: {"centre": band.centre.tolist(), "low": band.low.tolist(), "high": band.high.tolist(),
                                   "overlap": overlap.tolist(), "sides": measured_sides[band.mim]}
                        for band, overlap in zip(bands, overlaps)},
              "fine": [], "drift": []}
    # a code that a palindrome measures more than once takes its mean there; the mid code's value at fine mid comes
    # from the drift segments only where no palindrome holds it
    settle = 0.0
    measured, repeats, drift = {}, {}, {}
    for job in fines:
        mim = job.segments[0].mim
        for item in job.runs:
            found, worst = frequencies(run, job, item, settling=item.temperature is None)
            temperature = run.temperature if item.temperature is None else item.temperature
            for segment, frequency in zip(job.segments, found):
                if segment.label[0] == "drift":
                    drift.setdefault((mim, segment.mid), {})[temperature] = frequency
                    if item.temperature is None:
                        measured[(mim, segment.mid, FINE_MID, 0)] = frequency
                elif item.temperature is None:
                    repeats.setdefault((mim,) + segment.label[1:], []).append(frequency)
            settle = max(settle, worst)
    measured |= {key: float(np.mean(values)) for key, values in repeats.items()}
    record["fine"] = [{"mim": key[0], "mid": key[1], "fine": key[2], "dither": key[3], "hz": value}
                      for key, value in sorted(measured.items())]
    record["drift"] = [{"mim": key[0], "mid": key[1], "hz": {f"{temp:g}": value for temp, value in sorted(points.items())}}
                       for key, points in sorted(drift.items())]
    (run.folder / "ring.json").write_text(json.dumps(record, indent=1) + "\n")

    steps, carries, dither_errors, reach, ratios = [], [], [], [], []
    for band in used:
        for mid in band.codes():
            array = {code: value for (mim, code_mid, code, level), value in measured.items()
                     if mim == band.mim and code_mid == mid and level == 0}
            up, down = ringmeasure.fine_reach(array[FINE_MID], array[FINE_MID - FINE_REACH], array[FINE_MID + FINE_REACH])
            points = drift[(band.mim, mid)]
            spread = ringmeasure.drift_pct(list(points), list(points.values()), TEMPERATURES[0], TEMPERATURES[-1])
            reach.append(min(up, down))
            ratios.append((min(up, down) / spread, spread))
            if band.mim not in edge_bands or len(array) <= 3:
                continue
            steps += [abs(step) for step in ringmeasure.fine_steps(array).values()]
            errors = ringmeasure.carry_errors(array, FINE_FIRST, FINE_LAST)
            carries += [abs(errors[code]) for code in (FULL_FINE_CARRIES if run.full else FINE_CARRIES)]
            if dithers:
                lsb = ringmeasure.fine_lsb_period(array, FINE_FIRST, FINE_LAST)
                previous = array[FINE_MID]
                for level in range(1, dithers + 1):
                    current = measured[(band.mim, mid, FINE_MID, level)]
                    dither_errors.append(100 * abs((1 / current - 1 / previous) / lsb - 1))
                    previous = current

    values["fine_step_mhz"] = max(steps) / 1e6
    values["carry_error_lsb_max"] = max(carries)
    if dithers:
        values["dither_match_pct"] = max(dither_errors)
    values["fine_reach_min_pct"] = min(reach)
    values["drift_pct"] = max(spread for _, spread in ratios)
    values["fine_reach_over_drift"] = min(ratio for ratio, _ in ratios)
    values["segment_settle_ppm_max"] = settle

    # the fine runs at the corner's temperature repeat the sweep's codes at vmid and fine mid, so the two must agree
    for (mim, mid), points in drift.items():
        swept = next(band.centre[mid] for band in bands if band.mim == mim)
        if abs(points[run.temperature] / swept - 1) > REPEAT_LIMIT:
            raise BenchError(f"band {mim} mid {mid}: the fine run at {run.temperature:g} C gives "
                             f"{points[run.temperature]:.6g} Hz against {swept:.6g} Hz in the sweep")
    record["figures"] = values
    (run.folder / "ring.json").write_text(json.dumps(record, indent=1) + "\n")
    return values


if __name__ == "__main__":
    sys.exit(main())
