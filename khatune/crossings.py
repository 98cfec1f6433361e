"""Each block's shortest bench at the crossings of the corners' ranges, and the table of its figures."""

import argparse
import concurrent.futures
import dataclasses
import datetime
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from khatune import spice

ROOT = spice.ROOT
# the drawn ring's extraction whose capacitance style matches the crossing's passives (make ring-layout)
RING_NETLISTS = {"typ": ROOT / "build" / "extracted" / "tt" / "ring.spice",
                 "high": ROOT / "build" / "extracted" / "ss" / "ring.spice",
                 "low": ROOT / "build" / "extracted" / "ff" / "ring.spice"}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
JOBS = 2


@dataclasses.dataclass
class Check:
    figure: str
    held_by: str
    low: object = None
    high: object = None
    unit: str = ""

    def limit(self, bound, crossing, found):
        return bound(crossing, found) if callable(bound) else bound


@dataclasses.dataclass
class Block:
    name: str
    deck: str
    reason: str
    checks: list
    source: str = "schematic"
    ring: bool = False

    def includes(self, crossing):
        return (ring_netlist(crossing),) if self.ring else ()


def ring_netlist(crossing):
    """the ring extracted with the style of the crossing's capacitors: high at ss, low at ff, nominal at tt"""
    passives = spice.settings(crossing).get("cap", "typ")
    if passives not in RING_NETLISTS:
        raise spice.SimulationError(f"{crossing}: no extraction of the ring for {passives} capacitors")
    return RING_NETLISTS[passives]


def half_supply(crossing, found):
    return crossing["vdd"] / 2


def ring_top(crossing, found):
    values = found.get("ring", {}).get("f_high_ghz")
    return values[0] if values else None


BLOCKS = [
    Block("bias", "bias_startup.sp",
          "It starts the bias block from a 1 us and a 100 us supply ramp and from en, at the crossing's own "
          "temperature. No DC sweep shows the start-up, and bias_grid sets temperatures of its own.",
          [Check("ramp_start_us", "starts on the 1 us ramp (read)", unit="us"),
           Check("slow_ramp_start_us", "starts on the 100 us ramp (read)", unit="us"),
           Check("en_start_ns", "plan: the sequencer's 5 us bias wait", high=5000, unit="ns"),
           Check("ring_en_start_ns", "plan: the sequencer's 5 us bias wait", high=5000, unit="ns"),
           Check("own_power_mw", "plan: at most 0.4 mW", high=0.4, unit="mW")]),
    Block("ring", "ring_top.sp",
          "It holds the drawn ring's signed row ring_top.",
          [Check("f_high_ghz", "row ring_top", low=1.2, unit="GHz")],
          source="extracted at the crossing's capacitance", ring=True),
    Block("divider", "divider_fmax.sp",
          "It gives the highest clock at which the divider counts every modulus, judged against the drawn ring's top "
          "at the same crossing. divider_count counts at 1 and 1.75 GHz only.",
          [Check("fmax_ghz", "plan: divides the ring's fastest code (ring_top at this crossing)", low=ring_top,
                 unit="GHz")]),
    Block("pfd", "pfd_wide.sp",
          "It holds the detector's signed row wide_flag and the 2 ns errors that must not set wide.",
          [Check("wide_held", "row wide_flag", low=1),
           Check("wide_seen_m2", "plan: no wide below about 3 ns", high=0),
           Check("wide_seen_p2", "plan: no wide below about 3 ns", high=0)]),
    Block("cp", "pump.sp",
          "It holds the pump's signed rows and takes the pump current from its own bias block, so the spread of that "
          "current reaches the match.",
          [Check("mismatch_low_pct", "row pump_match", low=-3, high=3, unit="%"),
           Check("mismatch_mid_pct", "row pump_match_mid", low=-1, high=1, unit="%"),
           Check("mismatch_high_pct", "row pump_match", low=-3, high=3, unit="%"),
           Check("icp_ua", "shown, the bias block's pump current", unit="uA")]),
    Block("lpf", "lpf_hold.sp",
          "It charges C1 and vctrl to vmid from the bias ladder through the hold switches, with the comparator on vc1. "
          "The values that lpf_ac reads depend on the passives alone, which the crossings share with the corners.",
          [Check("hold_vc1_us", "plan: at vmid after the sequencer's 5 us wait", high=5, unit="us"),
           Check("hold_vctrl_us", "plan: at vmid after the sequencer's 5 us wait", high=5, unit="us"),
           Check("hi_held_v", "plan: vc1 held inside the window", high=half_supply, unit="V"),
           Check("lo_held_v", "plan: vc1 held inside the window", high=half_supply, unit="V")]),
    Block("wincomp", "wincomp_step.sp",
          "Both flags must trip on a 20 mV overdrive within the plan's 100 ns. wincomp_ramp reads the offset and "
          "hysteresis in about the same time.",
          [Check(f"delay_{side}_{edge}_ns", "plan: at most 100 ns", high=100, unit="ns")
           for side in ("hi", "lo") for edge in ("rise", "fall")]),
    Block("outbuf", "outbuf_enable.sp",
          "It is the block's only deck. It gives the duty cycle over the channels and counts runt pulses as en "
          "toggles at every phase.",
          [Check("duty_900mhz_pct", "plan: 45 to 55 %", low=45, high=55, unit="%"),
           Check("duty_1000mhz_pct", "plan: 45 to 55 %", low=45, high=55, unit="%"),
           Check("duty_1200mhz_pct", "plan: 45 to 55 %", low=45, high=55, unit="%"),
           Check("runts", "plan: glitch-free gate", high=0)]),
]


@dataclasses.dataclass
class Run:
    block: str
    crossing: str
    folder: Path
    values: dict = dataclasses.field(default_factory=dict)
    error: str = ""
    cpu: float = 0.0


def parse(text):
    """Every value printed as 'name = number', by name, and the measures that failed."""
    values = {}
    for name, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?=\s|$)", text):
        values.setdefault(name.lower(), []).append(float(number))
    failed = [name.lower() for name in spice.FAILED_MEASURE.findall(text)]
    return values, failed


def simulate(block, crossing, folder, minutes):
    """One deck at one crossing in its own folder, with the CPU time of its ngspice process."""
    run = Run(block.name, crossing, folder)
    try:
        path = spice.write_deck(ROOT / "benches" / block.deck, folder, crossing, includes=block.includes(crossing))
    except (spice.SimulationError, OSError) as error:
        run.error = str(error)
        return run
    log = path.with_suffix(".log")
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        deadline = time.monotonic() + minutes * 60
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                pid, status, usage = os.wait4(process.pid, 0)
                run.error = f"not finished after {minutes} minutes"
                break
            time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    run.cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    run.values, failed = parse(text)
    errors = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
    if not run.error and (process.returncode or errors):
        run.error = f"exit code {process.returncode}; {'; '.join(errors[:2])}"
    if failed:
        run.error = (run.error + "; " if run.error else "") + f"failed measures: {', '.join(failed)}"
    return run


def judge(check, values, crossing, found):
    """(shown value, verdict) of one check; every value printed under the figure is judged, the worst is shown."""
    low = check.limit(check.low, crossing, found)
    high = check.limit(check.high, crossing, found)
    if not values:
        return "not read", "miss"
    if low is not None and high is not None:
        worst = max(values, key=lambda value: abs(value - (low + high) / 2))
    elif high is not None:
        worst = max(values)
    else:
        worst = min(values)
    shown = f"{worst:.4g}" if len(values) == 1 else f"{worst:.4g} (worst of {len(values)})"
    if (check.low is not None and low is None) or (check.high is not None and high is None):
        return shown, "miss (no limit read)"
    if check.low is None and check.high is None:
        return shown, "read"
    if any((low is not None and value < low) or (high is not None and value > high) for value in values):
        return shown, "miss"
    return shown, "pass"


def limit_text(check, crossing, found):
    low = check.limit(check.low, crossing, found)
    high = check.limit(check.high, crossing, found)
    if check.low is None and check.high is None:
        return "read"
    parts = []
    if check.low is not None:
        parts.append(f">= {low:.4g}" if low is not None else ">= (not read)")
    if check.high is not None:
        parts.append(f"<= {high:.4g}" if high is not None else "<= (not read)")
    return " and ".join(parts)


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return head + (" with uncommitted changes" if git("status", "--porcelain", "--untracked-files=no") else "")


def table(runs, blocks, crossings, started, revision, cpu, wall):
    """The generated document."""
    found = {name: {run.block: run.values for run in runs if run.crossing == name} for name in crossings}
    by_key = {(run.block, run.crossing): run for run in runs}
    lines = ["<!-- generated by `make crossings` (khatune/crossings.py); edit the generator, not this file -->", "",
             "# Blocks at the crossings of the corners", "",
             f"Run on {started:%Y-%m-%d %H:%M} UTC at commit {revision}, by `make crossings`, in {cpu:.0f} s of CPU "
             f"({wall:.0f} s of wall time, two ngspice runs at once). The ring is simulated from its extraction "
             "at the crossing's capacitance (Magic's high style, build/extracted/ss/ring.spice, with high passives "
             "and its low style, build/extracted/ff/ring.spice, with low passives, from `make ring-layout`), "
             "every other block from its schematic.",
             "", "| Crossing | Devices | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name in crossings:
        entry = spice.settings(name)
        lines.append(f"| {name} | {entry['process']} | {entry['vdd']} V | {entry['temp']} C | "
                     f"{entry.get('res', 'typ')} |")
    misses = []
    for block in blocks:
        lines += ["", f"## {block.name}", "",
                  f"Deck benches/{block.deck}, {block.source}. {block.reason}", "",
                  "| Figure | Held by | " + " | ".join(crossings) + " |",
                  "|---|---|" + "---|" * len(crossings)]
        for check in block.checks:
            cells = []
            for name in crossings:
                run = by_key[(block.name, name)]
                values = run.values.get(check.figure, [])
                entry = spice.settings(name)
                shown, verdict = judge(check, values, entry, found[name])
                if run.error and verdict != "miss":
                    verdict = "miss (run failed)"
                unit = f" {check.unit}" if check.unit and values else ""
                cells.append(f"{shown}{unit}, {limit_text(check, entry, found[name])}: {verdict}")
                if verdict.startswith("miss"):
                    misses.append((block.name, name, check.figure, shown))
            lines.append(f"| {check.figure} | {check.held_by} | " + " | ".join(cells) + " |")
        failed = [run for run in (by_key[(block.name, name)] for name in crossings) if run.error]
        for run in failed:
            lines += ["", f"The run at {run.crossing} failed: {run.error}."]
        times = ", ".join(f"{by_key[(block.name, name)].cpu:.0f}" for name in crossings)
        lines += ["", f"CPU time a run, in the order of the columns: {times} s."]
    lines += ["", "## Misses", ""]
    if misses:
        lines += ["| Block | Crossing | Figure | Value |", "|---|---|---|---|"]
        lines += [f"| {block} | {name} | {figure} | {shown} |" for block, name, figure, shown in misses]
    else:
        lines.append("None.")
    return "\n".join(lines) + "\n", misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the crossings of the corners")
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"), help="folder of the runs")
    parser.add_argument("--table", default=str(ROOT / "doc" / "crossings.md"))
    parser.add_argument("--crossing", action="append", help="one crossing (default: all)")
    parser.add_argument("--block", action="append", help="one block (default: all)")
    parser.add_argument("--minutes", type=float, default=30, help="time-out of one run (default 30)")
    arguments = parser.parse_args(argv)

    crossings = arguments.crossing or list(spice.CROSSINGS)
    for name in crossings:
        spice.settings(name)
    blocks = [block for block in BLOCKS if not arguments.block or block.name in arguments.block]
    missing = sorted({str(path) for block in blocks for name in crossings for path in block.includes(name)
                      if not path.is_file()})
    if missing:
        print(f"error: {', '.join(missing)} missing; run make ring-layout", file=sys.stderr)
        return 1

    started = datetime.datetime.now(datetime.timezone.utc)
    revision = commit()
    clock = time.monotonic()
    jobs = [(block, name) for block in blocks for name in crossings]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        futures = [pool.submit(simulate, block, name, Path(arguments.out) / f"{block.name}-{name}", arguments.minutes)
                   for block, name in jobs]
        runs = [future.result() for future in futures]
    for run in runs:
        print(f"{run.block} at {run.crossing}: {run.cpu:.0f} s" + (f", {run.error}" if run.error else ""))

    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = sum(run.cpu for run in runs) + own.ru_utime + own.ru_stime
    wall = time.monotonic() - clock
    text, misses = table(runs, blocks, crossings, started, revision, cpu, wall)
    Path(arguments.table).write_text(text)
    print(f"{len(misses)} misses; {cpu:.0f} s of CPU; wrote {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
