#!/usr/bin/env python3
"""The ring oscillator with its own bias at one corner: coarse range, band overlap, fine steps and drift."""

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

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khatune import measure, raw, ringmeasure, spice  # noqa: E402

BANDS = 4
MIDS = 64
FINE_MID = 127
FINE_REACH = 125
FINE_FIRST = 1
FINE_LAST = 253
CHANNEL_LOW_HZ = 0.9e9
CHANNEL_HIGH_HZ = 1.2e9
VCTRL_SPAN = 0.45
TEMPERATURES = (-40.0, 27.0, 125.0)

# fine codes on the array: both ends, the bit carries and every multiple of 16
FINE_ENDS = (0, 1, 2, 3, 252, 253, 254, 255)
FINE_CARRIES = sorted({2 ** bit for bit in range(1, 8)} | set(range(16, 256, 16)))

CODE_EDGE_S = 100e-12
START_SETTLE_S = 40e-9
VCTRL_SETTLE_S = 20e-9
SWEEP_SETTLE_S = 1.5e-9
# a mid carry of four bits or more switches heavily loaded lines from kit buffers, and the ring's period moves for
# about 2.5 ns after it
CARRY_SETTLE_S = 4e-9
# 3 periods of the slowest code (0.48 GHz at ss) fit in the window, so it always holds one whole pair
SWEEP_COUNT_S = 7e-9
# the sides take their windows from the code's frequency at vmid, which they never fall below by more than 3 %
SIDE_PERIODS = 3.3
SWEEP_STEP_S = 20e-12
LEAST_SWEEP_PERIODS = 2
FINE_SETTLE_PERIODS = 4
FINE_COUNT_PERIODS = 10
# the divider's first cell loads the ring differently on alternate cycles (about 2.5 ps at 1 GHz), so periods are
# counted in pairs
PERIOD_MULTIPLE = 2
STEPS_PER_PERIOD = 50
SOURCE_OHMS = 1000
OPTIONS = ".option method=trap klu"
REPEAT_LIMIT = 2e-3
# the divider's first cell held out of reset, dividing by two with no swallow
DIVIDER_TIES = {"rst": "vss", "mod2b": "vdd", "pheld0": "vss"}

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


def setup(arguments):
    """Under signoff the header, netlist and folder come from its environment; otherwise they are made here."""
    jobs = int(os.environ.get("KHATUNE_RING_JOBS", os.cpu_count() or 1))
    if "SIGNOFF_DIR" in os.environ:
        return Setup(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                     os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_TEMP"]), jobs)
    folder = Path(arguments.out or ROOT / "build" / "run" / f"ring-{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(arguments.corner))
    netlist = folder / "cells.spice"
    blocks = ["bias", "ring", "divider", "outbuf"]
    netlist.write_text("\n".join([f'.include "{spice.kit_cells()}"']
                                 + [f'.include "{ROOT}/circuits/{name}.spice"' for name in blocks]) + "\n")
    entry = spice.corners()[arguments.corner]
    return Setup(folder, header, netlist, entry["vdd"], arguments.corner, float(entry["temp"]), jobs)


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


@dataclasses.dataclass
class Segment:
    mim: int
    mid: int
    fine: int
    dither: int
    vctrl: float
    settle: float
    count: float
    label: tuple = ()


def line_levels(segment, lines):
    levels = {f"mim{bit}": (segment.mim >> bit) & 1 for bit in range(2)}
    levels |= {f"mid{bit}": (segment.mid >> bit) & 1 for bit in range(6)}
    levels |= {f"fine{bit}": (segment.fine >> bit) & 1 for bit in range(8)}
    levels |= {line: int(index < segment.dither) for index, line in enumerate(lines)}
    return levels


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


def job_header(run, folder, temperature):
    """The corner's header with its temperature replaced, since a later .option temp does not override its .temp."""
    if temperature is None:
        return run.header
    text = run.header.read_text()
    kept = [line for line in text.split("\n") if not re.match(r"(?i)\s*\.temp\b", line)]
    if any(re.search(r"(?i)\btemp\s*=", line) for line in kept):
        raise BenchError(f"{run.header} sets the temperature in a way that this bench can't replace")
    if len(kept) == len(text.split("\n")):
        raise BenchError(f"{run.header} has no .temp line to replace")
    path = folder / "header.spice"
    path.write_text("\n".join(kept + [f".temp {temperature:g}"]) + "\n")
    return path


def deck(run, segments, step, title, header):
    ports = ring_ports()
    dithers = dither_lines(ports)
    windows = timeline(segments)
    divider, divider_ties, divider_text = first_stage("divider", "clk", ["first cell"], list(DIVIDER_TIES))
    outbuf, _, outbuf_text = first_stage("outbuf", "osc", ["osc delay line", "second latch enable"], [])
    lines = [title, f'.include "{header}"', f'.include "{run.netlist}"']
    lines += [divider_text, outbuf_text]
    lines += ["* supply and enable", f"vsupply vdd 0 {run.vdd:.6g}", "vground vss 0 0", f"ven en vss {run.vdd:.6g}"]
    lines += ["* bias and ring", "xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias",
              f"xring {' '.join(ports)} ring"]
    lines += ["* first stages of the divider and output buffer",
              f"xdivider vdd vss osc {' '.join(DIVIDER_TIES[net] for net in divider_ties)} {divider}",
              f"xoutbuf vdd vss osc {outbuf}"]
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

    lines += ["* control voltage through 1 kohm"]
    points = [(0.0, segments[0].vctrl)]
    for index in range(1, len(segments)):
        if segments[index].vctrl != segments[index - 1].vctrl:
            points += [(starts[index], segments[index - 1].vctrl), (starts[index] + CODE_EDGE_S, segments[index].vctrl)]
    lines += [f"vcontrol vcontrol vss {pwl(points)}", f"rcontrol vcontrol vctrl {SOURCE_OHMS}"]

    stop = windows[-1][1]
    # only osc is kept, since sign-off runs many such jobs at once and each would hold every node of its sweep
    lines += [OPTIONS, ".save v(osc)", ".control", f"tran {step / 2:.6g} {stop:.12g} 0 {step:.6g}", "write ring.raw v(osc)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", windows


@dataclasses.dataclass
class Job:
    name: str
    segments: list
    step: float
    temperature: float = None
    process: subprocess.Popen = None
    slot: object = None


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
    header = job_header(run, folder, job.temperature)
    text, _ = deck(run, job.segments, job.step, f"ring bench {job.name} at {run.corner}", header)
    (folder / "ring.sp").write_text(text)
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
        time.sleep(0.5)
        for job in [job for job in running if job.process.poll() is not None]:
            running.remove(job)
            if job.slot is not True:
                job.slot.close()
            text = (run.folder / job.name / "ring.log").read_text()
            errors = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
            if job.process.returncode or errors:
                raise BenchError(f"ngspice failed on {job.name}: exit code {job.process.returncode}, {errors[:3]}; "
                                 f"see {run.folder / job.name / 'ring.log'}")


def frequencies(run, job, least_periods, settling=False):
    """Frequency of each segment from the job's waveform and, for long windows, the worst settling in ppm."""
    vectors = raw.read(run.folder / job.name / "ring.raw")
    if "v(osc)" not in vectors:
        raise BenchError(f"{job.name}: the waveform holds no v(osc)")
    windows = timeline(job.segments)
    stop = windows[-1][1]
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise BenchError(f"{job.name}: the run ends at {vectors['time'][-1]:g} s, before {stop:g} s")
    edges = measure.rising_edges(vectors["time"], vectors["v(osc)"], 0.3 * run.vdd, 0.7 * run.vdd)
    found, settle = [], 0.0
    for segment, (begin, end) in zip(job.segments, windows):
        try:
            found.append(ringmeasure.segment_frequency(edges, begin, end, least_periods, PERIOD_MULTIPLE))
            if settling:
                half = max(PERIOD_MULTIPLE, least_periods // 2 - PERIOD_MULTIPLE)
                settle = max(settle, abs(ringmeasure.settle_ppm(edges, begin, end, half, PERIOD_MULTIPLE)))
        except measure.MeasureError as error:
            raise BenchError(f"{job.name}, segment {segment}: {error}") from None
    return np.array(found), settle


def sweep_job(run, mim):
    """Every mid code at vmid, fine word at mid."""
    segments = []
    for mid in range(MIDS):
        settle = SWEEP_SETTLE_S + (CARRY_SETTLE_S if mid % 8 == 0 else 0) + (START_SETTLE_S if mid == 0 else 0)
        segments.append(Segment(mim, mid, FINE_MID, 0, run.vdd / 2, settle, SWEEP_COUNT_S, (run.vdd / 2, mid)))
    return Job(f"band{mim}", segments, SWEEP_STEP_S)


def side_job(run, mim, centre):
    """Every mid code at the low and then the high end of the control range, each counted over a few of its
    periods at vmid."""
    segments = []
    for vctrl in (run.vdd / 2 - VCTRL_SPAN, run.vdd / 2 + VCTRL_SPAN):
        for mid in range(MIDS):
            settle = SWEEP_SETTLE_S + (CARRY_SETTLE_S if mid % 8 == 0 else 0)
            if mid == 0:
                settle += START_SETTLE_S if not segments else VCTRL_SETTLE_S
            segments.append(Segment(mim, mid, FINE_MID, 0, vctrl, settle, SIDE_PERIODS / centre[mid], (vctrl, mid)))
    return Job(f"side{mim}", segments, SWEEP_STEP_S)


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


def fine_segments(band, mid, frequency, carries, dithers):
    """Mid code and reach codes, or, with carries, every end and carry pair in rising order.

    Each carry pair and each dither step is measured in neighbouring segments, so the ring's slow settling after the
    operating point cancels in the step. The dither cells are stepped down to none just before the 127/128 pair.
    """
    period = 1 / frequency
    settle, count = FINE_SETTLE_PERIODS * period, FINE_COUNT_PERIODS * period
    reach = [FINE_MID, FINE_MID - FINE_REACH, FINE_MID + FINE_REACH]
    codes = reach
    if carries:
        codes = sorted(set(FINE_ENDS) | {code for carry in FINE_CARRIES for code in (carry - 1, carry)} | set(reach))
    segments = []
    for code in codes:
        levels = [0]
        if carries and code == FINE_MID:
            levels = list(range(dithers, -1, -1))
        for level in levels:
            segments.append(Segment(band.mim, mid, code, level, None, settle, count, ("fine", mid, code, level)))
    return segments


def fine_job(run, band, carries, dithers):
    """Reach at both of the band's codes in use; ends, carries and dither cells at the faster, where steps are largest."""
    segments = []
    fastest = max(band.centre[mid] for mid in band.codes())
    for mid in band.codes():
        frequency = band.centre[mid]
        segments += fine_segments(band, mid, frequency, carries and frequency == fastest, dithers)
    for segment in segments:
        segment.vctrl = run.vdd / 2
    segments[0].settle += START_SETTLE_S
    return Job(f"fine{band.mim}", segments, 1 / (STEPS_PER_PERIOD * fastest))


def drift_job(run, band, temperature):
    """The band's codes in use at fine mid and vmid. A band is never switched inside a run, since the off MIM
    bottoms settle for hundreds of ns after a change."""
    segments = []
    for mid in band.codes():
        period = 1 / band.centre[mid]
        segments.append(Segment(band.mim, mid, FINE_MID, 0, run.vdd / 2, FINE_SETTLE_PERIODS * period,
                                FINE_COUNT_PERIODS * period, ("drift", band.mim, mid)))
    segments[0].settle += START_SETTLE_S
    name = f"drift{band.mim}_{temperature:+.0f}".replace("+", "p").replace("-", "m")
    return Job(name, segments, 1 / (STEPS_PER_PERIOD * 1.2 * band.centre[band.codes()].max()), temperature)


def stop(signal_number, frame):
    raise BenchError(f"stopped by signal {signal_number}")


def main():
    signal.signal(signal.SIGTERM, stop)
    parser = argparse.ArgumentParser(description="ring oscillator bench at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    arguments = parser.parse_args()
    began = time.time()
    try:
        run = setup(arguments)
        values = bench(run)
    except (BenchError, spice.SimulationError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    values["bench_cpu_s"] = usage.ru_utime + usage.ru_stime
    values["bench_wall_s"] = time.time() - began
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench(run, simulate=run_jobs):
    values = {}
    dithers = len(dither_lines(ring_ports()))

    sweeps = [sweep_job(run, mim) for mim in range(BANDS)]
    simulate(run, sweeps)
    centres = {job.segments[0].mim: frequencies(run, job, LEAST_SWEEP_PERIODS)[0] for job in sweeps}
    sides = [side_job(run, mim, centre) for mim, centre in centres.items()]
    partial = [Band(mim, centre, None, None) for mim, centre in centres.items()]
    used = [band for band in partial if band.in_use]
    if not used:
        raise BenchError("no MIM band reaches 0.9 to 1.2 GHz at vmid")
    edge_bands = {used[0].mim, used[-1].mim}
    fines = [fine_job(run, band, band.mim in edge_bands, dithers) for band in used]
    drifts = [drift_job(run, band, temperature) for band in used for temperature in TEMPERATURES]
    simulate(run, sides + fines + drifts)

    bands, settle = [], 0.0
    for job in sides:
        found, _ = frequencies(run, job, LEAST_SWEEP_PERIODS)
        mim = job.segments[0].mim
        bands.append(Band(mim, centres[mim], found[:MIDS], found[MIDS:]))

    values["f_low_ghz"] = min(band.centre.min() for band in bands) / 1e9
    values["f_high_ghz"] = max(band.centre.max() for band in bands) / 1e9
    overlaps = [ringmeasure.overlap_pct(band.low, band.centre, band.high) for band in bands]
    values["overlap_min_pct"] = min(float(overlap.min()) for overlap in overlaps)
    for band in bands:
        values[f"band{band.mim}_top_ghz"] = band.centre.max() / 1e9
        values[f"band{band.mim}_bottom_ghz"] = band.centre.min() / 1e9
        values[f"band{band.mim}_kvco_pct_per_v"] = float(np.median((band.high - band.low) / band.centre)) * 100 / (2 * VCTRL_SPAN)
    values["bands_in_use"] = len(used)

    record = {"corner": run.corner, "vdd": run.vdd, "temperature": run.temperature, "vctrl_span": VCTRL_SPAN,
              "bands": {band.mim: {"centre": band.centre.tolist(), "low": band.low.tolist(), "high": band.high.tolist()}
                        for band in bands},
              "fine": [], "drift": []}
    steps, carries, dither_errors, reach, ratios = [], [], [], [], []
    measured = {}
    for job in fines:
        found, worst = frequencies(run, job, FINE_COUNT_PERIODS // 2, settling=True)
        settle = max(settle, worst)
        for segment, frequency in zip(job.segments, found):
            measured[(segment.mim,) + segment.label[1:]] = frequency
    drift = {}
    for job in drifts:
        found, worst = frequencies(run, job, FINE_COUNT_PERIODS // 2, settling=True)
        settle = max(settle, worst)
        for segment, frequency in zip(job.segments, found):
            drift.setdefault(segment.label[1:], {})[job.temperature] = frequency
    record["fine"] = [{"mim": key[0], "mid": key[1], "fine": key[2], "dither": key[3], "hz": value}
                      for key, value in sorted(measured.items())]
    record["drift"] = [{"mim": key[0], "mid": key[1], "hz": {f"{temp:g}": value for temp, value in points.items()}}
                       for key, points in sorted(drift.items())]
    (run.folder / "ring.json").write_text(json.dumps(record, indent=1) + "\n")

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
            carries += [abs(errors[code]) for code in FINE_CARRIES]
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

    # the run at the corner's own temperature repeats the fine runs' mid codes, so the two must agree
    own = [points[run.temperature] for points in drift.values() if run.temperature in points]
    if len(own) != len(drift):
        raise BenchError(f"the corner's temperature {run.temperature:g} C is not one of the drift runs")
    for (mim, mid), points in drift.items():
        fine = measured[(mim, mid, FINE_MID, 0)]
        if abs(points[run.temperature] / fine - 1) > REPEAT_LIMIT:
            raise BenchError(f"band {mim} mid {mid}: the drift run at {run.temperature:g} C gives "
                             f"{points[run.temperature]:.6g} Hz against {fine:.6g} Hz in the fine run")
    return values


if __name__ == "__main__":
    sys.exit(main())
