#!/usr/bin/env python3
"""The ring's time step at one crossing of the fine array's major carry and at one dither cell toggle."""

import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khatune import spice  # noqa: E402

DECK = ROOT / "benches" / "ring_carry.sp"
CASES = ("fine127", "fine128", "crossing", "cell_held", "cell_toggled")
CASE_LINE = re.compile(r"(?m)^let c = 0$")
SWITCH_PERIOD_S = 10e-9
# the slowest beat beside the carry rises and falls once every 64 reference cycles
BEAT_HZ = 100e6 / 64
MINUTES = 60


class BenchError(RuntimeError):
    pass


def setup(arguments):
    """Header, netlist and folder from signoff's environment, or written here for a corner."""
    if "SIGNOFF_DIR" in os.environ:
        return (Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    folder = Path(arguments.out or ROOT / "build" / "run" / f"ring_carry-{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(arguments.corner))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join([f'.include "{spice.kit_cells()}"']
                                 + [f'.include "{ROOT}/circuits/{name}.spice"' for name in ("bias", "ring")]) + "\n")
    return folder, header, netlist


def case_deck(header, netlist, case):
    """The deck with the corner's header and cells in place of its own circuit includes, set to one case."""
    title, _, body = spice.expand(DECK.read_text()).partition("\n")
    if len(CASE_LINE.findall(body)) != 1:
        raise BenchError(f"{DECK} must hold exactly one line 'let c = 0'")
    own = re.compile(rf'(?m)^\.include "?{re.escape(str(ROOT))}/circuits/\w+\.spice"?$')
    if len(own.findall(body)) != 2:
        raise BenchError(f"{DECK} must include exactly the ring and bias circuits")
    body = CASE_LINE.sub(f"let c = {case}", own.sub("", body))
    return "\n".join([f"{title}, case {CASES[case]}", f'.include "{header}"', f'.include "{netlist}"', body])


def run_case(folder, header, netlist, case):
    path = folder / CASES[case]
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(spice.SPICEINIT)
    (path / "ring_carry.sp").write_text(case_deck(header, netlist, case))
    try:
        done = subprocess.run([*spice.SIDE_BY_SIDE, "ngspice", "-b", "ring_carry.sp"], cwd=path, capture_output=True,
                              text=True, timeout=MINUTES * 60)
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"case {CASES[case]} had not finished after {MINUTES} minutes") from None
    text = done.stdout + done.stderr
    (path / "ring_carry.log").write_text(text)
    errors = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
    if done.returncode or errors:
        raise BenchError(f"ngspice failed on case {CASES[case]}: exit code {done.returncode}, {errors[:3]}; "
                         f"see {path / 'ring_carry.log'}")
    found = spice.values(text)
    if "f_case" not in found or not found["f_case"] > 0:
        raise BenchError(f"case {CASES[case]} printed no frequency; see {path / 'ring_carry.log'}")
    return found["f_case"]


def figures(frequency):
    """A switching every 10 ns moves the ring's time by the step each time, so the switched run's frequency falls
    short of the mean of its two held codes by step / 10 ns. A step above zero slows the ring."""
    f127, f128, crossed = frequency["fine127"], frequency["fine128"], frequency["crossing"]
    mean = (f127 + f128) / 2
    carry_error = SWITCH_PERIOD_S * (mean - crossed) / mean
    # narrow-band fm: fundamental of a triangle of deviation at 4/pi^2 of its swing, one sideband
    deviation = mean * abs(carry_error) / SWITCH_PERIOD_S * 4 / math.pi ** 2
    held, toggled = frequency["cell_held"], frequency["cell_toggled"]
    cell_mean = (f127 + held) / 2
    return {
        "f_ghz_fine127": f127 / 1e9,
        "f_ghz_fine128": f128 / 1e9,
        "f_ghz_crossing": crossed / 1e9,
        "carry_step_ps": 1e12 * (1 / f128 - 1 / f127),
        "carry_error_ps": 1e12 * carry_error,
        "carry_spur_estimate_dbc": 20 * math.log10(deviation / (2 * BEAT_HZ)),
        "dither_cell_ps": 1e12 * (1 / held - 1 / f127),
        "dither_step_ps": 1e12 * SWITCH_PERIOD_S * (cell_mean - toggled) / cell_mean,
    }


def main():
    parser = argparse.ArgumentParser(description="ring time step at the major carry and at a dither cell")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    arguments = parser.parse_args()
    began = time.time()
    try:
        folder, header, netlist = setup(arguments)
        with concurrent.futures.ThreadPoolExecutor(len(CASES)) as pool:
            jobs = {name: pool.submit(run_case, folder, header, netlist, case) for case, name in enumerate(CASES)}
            frequency = {name: job.result() for name, job in jobs.items()}
    except (BenchError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures(frequency).items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"bench_wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
