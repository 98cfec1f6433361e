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
WORD = r"0x[0-9a-fA-F]+"
SCRIPT_ERROR = re.compile(r"^[\w-]+: error: ")
JOBS = 2
MAKE_WORDS = ["--out", "build/crossings", "--table", "doc/crossings.md"]
# the crossings of the slow and fast corners' ranges, which every block runs; the drift runs where the band search's
# code can't tell process from supply and temperature
SPREAD = ("ss_cold", "ff_hot_low", "ff_passives_high", "ss_passives_low")
LOOKALIKES = ("ff_hot_low", "tt_cold_high")
RAMP_RATIO = "10.0078125"
RAMP_EACH_WAY_S = "5e-3"


@dataclasses.dataclass
class Check:
    figure: str
    held_by: str
    low: object = None
    high: object = None
    unit: str = ""
    word: bool = False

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
    at: tuple = SPREAD
    command: object = None
    exits: tuple = (0,)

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


def drift_command(crossing, folder):
    return [sys.executable, str(ROOT / "benches" / "ring_drift.py"), "--crossing", crossing, "--ring",
            str(ring_netlist(crossing)), "--out", str(folder)]


def ramp_command(crossing, folder):
    return [sys.executable, "-m", "khatune.cli", "--ratio", RAMP_RATIO, "--corner", spice.settings(crossing)["process"],
            "--ramp", RAMP_EACH_WAY_S, "--hot"]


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
    Block("outbuf_gate", "outbuf_gate.sp",
          "It holds the gate's rows at 1.2 GHz, with osc high for 52 % of the period as the drawn ring's and en "
          "toggled at 50 phases of osc.",
          [Check("shut_edges", "row gate_shut", high=0),
           Check("open_short", "row gate_open", high=0),
           Check("runts", "row gate_runts", high=0),
           Check("min_high_periods", "row gate_pulse_high", low=0.4),
           Check("min_low_periods", "row gate_pulse_low", low=0.4),
           Check("osc_high_pct", "shown, the high fraction at osc", unit="%")]),
    Block("drift", "benches/ring_drift.py",
          "The ring with its own bias block, supply held at the crossing's, vctrl at vmid, on the code of the four "
          "bands whose frequency at fine mid lies nearest 1.0 GHz at the crossing's temperature (the code that the "
          "band search's count puts nearest N = 10 there, found from each band's end codes and one code either side). "
          "Drift is the spread of the curve through -40, 27 and 125 C, and the fine reach runs from mid code 127 to "
          "codes 2 and 252 at the crossing's temperature, as in the ring bench.",
          [Check("drift_band", "shown, the band in use", unit=""),
           Check("drift_mid", "shown, the mid code in use"),
           Check("code_ghz", "shown, at the crossing's temperature", unit="GHz"),
           Check("f_m40_ghz", "shown, at -40 C", unit="GHz"),
           Check("f_p27_ghz", "shown, at 27 C", unit="GHz"),
           Check("f_p125_ghz", "shown, at 125 C", unit="GHz"),
           Check("drift_pct", "plan: at most 6 % at the crossings", high=6, unit="%"),
           Check("fine_reach_pct", "shown, the smaller way from mid code", unit="%"),
           Check("fine_reach_over_drift", "plan: at least 1.2 times the drift", low=1.2)],
          source="extracted at the crossing's capacitance", ring=True, at=LOOKALIKES, command=drift_command),
    Block("ramp", "khatune-model --ratio 10.0078125 --ramp 5e-3 --hot",
          "The model fitted at the crossing's devices (its parameters carry that corner's supply, since the model has "
          "no supply of its own), locked at 125 C on the codes of its code search there, the word parked, cooled to "
          "-40 C in 5 ms and warmed back in 5 ms with tracking on.",
          [Check("ramp_locked_at_start", "plan: locked before the ramp", low=1),
           Check("ramp_slips", "plan: no slip, as row ramp_slips", high=0),
           Check("ramp_lock_losses", "plan: no loss of lock, as row ramp_lock_losses", high=0),
           Check("ramp_word_low", "shown, the lowest fine word of the ramp", word=True),
           Check("ramp_word_high", "shown, the highest fine word of the ramp", word=True),
           Check("ramp_word_far", "shown, the fine word at -40 C", word=True),
           Check("ramp_word_end", "shown, the fine word back at 125 C", word=True),
           Check("ramp_word_at_limit", "plan: the fine reach covers the drift from either end", high=0)],
          source="model", at=("ff_hot_low",), command=ramp_command, exits=(0, 1)),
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
    """Every value printed as 'name = number' (a word in hex too), by name, and the measures that failed."""
    values = {}
    for name, number in re.findall(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*({WORD}|{NUMBER})(?=\s|$)", text):
        value = int(number, 16) if number.lower().startswith("0x") else float(number)
        values.setdefault(name.lower(), []).append(float(value))
    failed = [name.lower() for name in spice.FAILED_MEASURE.findall(text)]
    return values, failed


def stop(process, grace=30):
    """Ends a run that is out of time. A script is asked first, so that it stops the ngspice runs it started."""
    process.terminate()
    for _ in range(int(grace / 0.2)):
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            return pid, status, usage
        time.sleep(0.2)
    process.kill()
    return os.wait4(process.pid, 0)


def simulate(block, crossing, folder, minutes):
    """One deck or script at one crossing in its own folder, with the CPU time of its process and its children."""
    run = Run(block.name, crossing, folder)
    try:
        if block.command:
            folder.mkdir(parents=True, exist_ok=True)
            command, log = block.command(crossing, folder), folder / "run.log"
        else:
            path = spice.write_deck(ROOT / "benches" / block.deck, folder, crossing, includes=block.includes(crossing))
            command, log = ["ngspice", "-b", path.name], path.with_suffix(".log")
    except (spice.SimulationError, OSError) as error:
        run.error = str(error)
        return run
    # a script's own ngspice runs take one core, since two runs of this table go side by side
    environment = dict(os.environ, KHATUNE_RING_JOBS="1", PYTHONPATH=str(ROOT))
    with log.open("w") as output:
        process = subprocess.Popen(command, cwd=folder if not block.command else ROOT, stdout=output,
                                   stderr=subprocess.STDOUT, env=environment)
        deadline = time.monotonic() + minutes * 60
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                pid, status, usage = stop(process)
                run.error = f"not finished after {minutes} minutes"
                break
            time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    run.cpu = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    run.values, failed = parse(text)
    errors = [line.strip() for line in text.split("\n") if spice.ERROR.search(line) or SCRIPT_ERROR.search(line)]
    if not run.error and (process.returncode not in block.exits or errors):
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
    text = f"{int(worst):#06x}" if check.word else f"{worst:.4g}"
    shown = text if len(values) == 1 else f"{text} (worst of {len(values)})"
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


HEAD = ["<!-- generated by `make crossings` (khatune/crossings.py); edit the generator, not this file -->", "",
        "# Blocks at the crossings of the corners", "",
        "Each block runs its shortest bench at the crossings of the corners' ranges, and each section names the run "
        "that made its figures. A run of some blocks rewrites their sections and keeps the others. The present "
        "generator simulates the ring from its extraction at the crossing's capacitance (Magic's high style, "
        "build/extracted/ss/ring.spice, with high passives, its low style, build/extracted/ff/ring.spice, with low "
        "passives and its nominal style, build/extracted/tt/ring.spice, with typical passives, from "
        "`make ring-layout`), every other block from its schematic, and the temperature ramp from the model. A "
        "section kept from an earlier run says where its netlists came from."]
STAMP = re.compile(r"(?m)^Run on (\d{4}-\d\d-\d\d \d\d:\d\d) UTC at commit ([^,]+), by `([^`]+)`")
# the whole-run line of the documents made before each section named its run, and what it said of the netlists
WHOLE_RUN = re.compile(r"(?m)^Run on .*? of CPU(?: \([^)]*\))?\.(.*)$")


def section(block, columns, by_key, found, stamp):
    """A block's section and its misses as (block, crossing, figure, value)."""
    source = block.deck if block.command else f"benches/{block.deck}"
    lines = [f"## {block.name}", "", f"{'Run' if block.command else 'Deck'} {source}, {block.source}. {block.reason}",
             "", stamp, "", "| Figure | Held by | " + " | ".join(columns) + " |", "|---|---|" + "---|" * len(columns)]
    for check in block.checks:
        cells = []
        for name in columns:
            run = by_key[(block.name, name)]
            values = run.values.get(check.figure, [])
            entry = spice.settings(name)
            shown, verdict = judge(check, values, entry, found[name])
            if run.error and verdict != "miss":
                verdict = "miss (run failed)"
            unit = f" {check.unit}" if check.unit and values else ""
            cells.append(f"{shown}{unit}, {limit_text(check, entry, found[name])}: {verdict}")
        lines.append(f"| {check.figure} | {check.held_by} | " + " | ".join(cells) + " |")
    failed = [run for run in (by_key[(block.name, name)] for name in columns) if run.error]
    for run in failed:
        lines += ["", f"The run at {run.crossing} failed: {run.error}."]
    times = ", ".join(f"{by_key[(block.name, name)].cpu:.0f}" for name in columns)
    lines += ["", f"CPU time a run, in the order of the columns: {times} s."]
    return "\n".join(lines)


def kept_sections(text):
    """The block sections of an earlier document by name. A section of a document that gave one run for every
    block gets that run's line, so that it still names its run once the other sections move on."""
    head, *parts = re.split(r"(?m)^## ", text)
    whole = STAMP.search(head)
    found = {}
    for part in parts:
        name = part.split("\n", 1)[0].strip()
        if name == "Misses":
            continue
        body = "## " + part.strip("\n")
        if not STAMP.search(body):
            if not whole:
                raise ValueError(f"the section {name} of the earlier table names no run")
            paragraphs = body.split("\n\n")
            netlists = WHOLE_RUN.search(head)
            line = (f"Run on {whole[1]} UTC at commit {whole[2]}, by `{whole[3]}`, with every block."
                    + (netlists[1].rstrip() if netlists else ""))
            body = "\n\n".join(paragraphs[:2] + [line] + paragraphs[2:])
        found[name] = body
    return found


def section_misses(name, body):
    """(block, crossing, figure, value) of every cell of a section's table whose verdict is a miss."""
    rows = [line for line in body.split("\n") if line.startswith("| ")]
    if not rows:
        return []
    columns = [cell.strip() for cell in rows[0].strip("|").split("|")][2:]
    misses = []
    for row in rows[1:]:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        for crossing, cell in zip(columns, cells[2:]):
            if cell.rsplit(": ", 1)[-1].startswith("miss"):
                misses.append((name, crossing, cells[0], cell.split(", ", 1)[0]))
    return misses


def table(runs, blocks, crossings, started, revision, command="make crossings", previous=None):
    """The generated document: the sections of the blocks run here, in their order, and those of an earlier
    document (previous, its text) for the others, each with the run that made it."""
    found = {name: {run.block: run.values for run in runs if run.crossing == name} for name in crossings}
    by_key = {(run.block, run.crossing): run for run in runs}
    ran = {run.block for run in runs}
    kept = kept_sections(previous) if previous else {}
    sections = {}
    for block in BLOCKS:
        columns = [name for name in crossings if name in block.at and (block.name, name) in by_key]
        earlier = kept.pop(block.name, None)
        if block.name in ran and columns:
            cpu = sum(by_key[(block.name, name)].cpu for name in columns)
            stamp = (f"Run on {started:%Y-%m-%d %H:%M} UTC at commit {revision}, by `{command}`, in {cpu:.0f} s of "
                     "CPU.")
            sections[block.name] = section(block, columns, by_key, found, stamp)
        elif earlier:
            sections[block.name] = earlier
    sections |= kept

    lines = HEAD + ["", "| Crossing | Devices | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name in spice.CROSSINGS:
        entry = spice.settings(name)
        lines.append(f"| {name} | {entry['process']} | {entry['vdd']} V | {entry['temp']} C | "
                     f"{entry.get('res', 'typ')} |")
    misses = []
    for name, body in sections.items():
        lines += ["", body]
        misses += section_misses(name, body)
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
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"runs at once (default {JOBS})")
    arguments = parser.parse_args(argv)

    crossings = arguments.crossing or list(spice.CROSSINGS)
    for name in crossings:
        spice.settings(name)
    blocks = [block for block in BLOCKS if not arguments.block or block.name in arguments.block]
    unknown = sorted(set(arguments.block or ()) - {block.name for block in BLOCKS})
    if unknown:
        print(f"error: no block named {', '.join(unknown)}", file=sys.stderr)
        return 1
    jobs = [(block, name) for block in blocks for name in crossings if name in block.at]
    if not jobs:
        print("error: none of these blocks runs at these crossings", file=sys.stderr)
        return 1
    missing = sorted({str(path) for block, name in jobs for path in block.includes(name) if not path.is_file()})
    if missing:
        print(f"error: {', '.join(missing)} missing; run make ring-layout", file=sys.stderr)
        return 1

    # the earlier table is read before the runs, so that a table that can't be kept costs no simulation
    previous = Path(arguments.table).read_text() if Path(arguments.table).is_file() else None
    try:
        kept_sections(previous or "")
    except ValueError as error:
        print(f"error: {arguments.table}: {error}", file=sys.stderr)
        return 1

    started = datetime.datetime.now(datetime.timezone.utc)
    revision = commit()
    with concurrent.futures.ThreadPoolExecutor(max(arguments.jobs, 1)) as pool:
        futures = [pool.submit(simulate, block, name, Path(arguments.out) / f"{block.name}-{name}", arguments.minutes)
                   for block, name in jobs]
        runs = [future.result() for future in futures]
    for run in runs:
        print(f"{run.block} at {run.crossing}: {run.cpu:.0f} s" + (f", {run.error}" if run.error else ""))

    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = sum(run.cpu for run in runs) + own.ru_utime + own.ru_stime
    words = argv if argv is not None else sys.argv[1:]
    command = "make crossings" if words == MAKE_WORDS else "python3 -m khatune.crossings " + " ".join(words)
    text, misses = table(runs, blocks, crossings, started, revision, command, previous)
    Path(arguments.table).write_text(text)
    print(f"{len(misses)} misses; {cpu:.0f} s of CPU; wrote {arguments.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
