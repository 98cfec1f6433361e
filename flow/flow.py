#!/usr/bin/env python3
"""The logic's stock OpenROAD flow on sky130hd, routed once and timed at the slow and fast libraries."""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "khatune_logic"
PLATFORM = "sky130hd"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RCX = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# library and RC rules of each timing run; the slow and fast libraries bound the specification's corners
CORNERS = {
    "slow": ("ss_100C_1v60", "max"),
    "fast": ("ff_n40C_1v95", "min"),
    "typical": ("tt_025C_1v80", "nom"),
}
TIMING_FIGURES = ["setup_slack_ns", "hold_slack_ns", "derate_pct", "antenna_violations"]
# the lines into the ring's fine array, whose arrivals the slow run reports
LINES = [f"fine_{bit}" for bit in range(8)] + [f"dith_{bit}" for bit in range(3)]
ARRIVAL_FIGURES = [f"{edge}_{line}_ns" for line in LINES for edge in ("late", "early")]
POWER_FIGURES = ["power_mw"]


class FlowError(Exception):
    pass


def read_figures(path, names):
    """The named 'name = value' figures of a report; any missing or unreadable one is an error."""
    if not path.exists():
        raise FlowError(f"no report {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise FlowError(f"unreadable line in {path}: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{name} in {path} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{name} in {path} is {text}")
        # OpenSTA gives 1e30 where no path is timed
        if name.endswith("slack_ns") and abs(value) >= 1e6:
            raise FlowError(f"{name} in {path} is {text}: no constrained path")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name] for name in names}


def arrival_spread(found):
    """Latest late arrival less earliest early arrival over the array and dither lines, in ns."""
    missing = [name for name in ARRIVAL_FIGURES if name not in found]
    if missing:
        raise FlowError(f"no arrival for {', '.join(missing)}")
    for line in LINES:
        if found[f"early_{line}_ns"] > found[f"late_{line}_ns"]:
            raise FlowError(f"{line} arrives early at {found[f'early_{line}_ns']:g} ns, after its late arrival")
    return max(found[f"late_{line}_ns"] for line in LINES) - min(found[f"early_{line}_ns"] for line in LINES)


def route_violations(log):
    """The detailed router's violation count after its last iteration."""
    if not log.exists():
        raise FlowError(f"no router log {log}")
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log.read_text(), re.MULTILINE)
    if not counts:
        raise FlowError(f"no violation count in {log}")
    if "Design has unrouted nets" in log.read_text():
        raise FlowError(f"{log} reports unrouted nets")
    return int(counts[-1])


def run(command, log, environment, cwd):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=cwd)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command))} ended with {result.returncode}, see {log}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    arguments = parser.parse_args()

    began = time.time()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    for name in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    pdk = Path(os.environ["PDK_ROOT"])
    flow_home = Path(os.environ["FLOW_HOME"])
    sdc = FLOW / f"{DESIGN}.sdc"

    # the port budgets use signoff's own helpers, which lie beside its command
    command = shutil.which("signoff")
    helpers = Path(command).resolve().parent.parent / "sdc.tcl" if command else None
    if helpers is None or not helpers.is_file():
        raise FlowError("signoff's sdc.tcl is not found beside the signoff command")

    environment = dict(os.environ, KHATUNE_ROOT=str(ROOT), KHATUNE_SDC=str(sdc), KHATUNE_SDC_HELPERS=str(helpers),
                       FLOW_HOME=str(flow_home), PDK_ROOT=str(pdk), NUM_CORES=str(min(os.cpu_count() or 1, 2)),
                       TMPDIR="/tmp")

    # synthesis to detailed route, in the run folder
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(out / folder, ignore_errors=True)
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={out}",
         "route"], out / "make.log", environment, out)
    results = out / "results" / PLATFORM / DESIGN / "base"
    logs = out / "logs" / PLATFORM / DESIGN / "base"
    odb = results / "5_route.odb"
    if not odb.exists():
        raise FlowError(f"the flow left no {odb}")

    # each corner's library alone, as sign-off times it
    figures = {"route_violations": route_violations(logs / "5_2_route.log")}
    for corner, (library, rules) in CORNERS.items():
        check = "power" if corner == "typical" else "timing"
        report = out / f"{corner}.figures"
        report.unlink(missing_ok=True)
        run(["openroad", "-exit", "-no_init", "-no_splash", str(FLOW / "timing.tcl")], out / f"{corner}.log",
            dict(environment, KHATUNE_LIBERTY=str(pdk / LIBERTY.format(library)), KHATUNE_ODB=str(odb),
                 KHATUNE_RCX=str(pdk / RCX.format(rules)), KHATUNE_SPEF=str(out / f"{corner}.spef"),
                 KHATUNE_FIGURES=str(report), KHATUNE_CHECK=check), out)
        if check == "power":
            figures.update(read_figures(report, POWER_FIGURES))
            continue
        found = read_figures(report, TIMING_FIGURES + ARRIVAL_FIGURES)
        if corner == "slow":
            figures["fine_spread_ns"] = round(arrival_spread(found), 4)
        figures[f"setup_slack_{corner}_ns"] = found["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = found["hold_slack_ns"]
        figures["derate_pct"] = min(found["derate_pct"], figures.get("derate_pct", math.inf))
        figures["antenna_violations"] = int(found["antenna_violations"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 1)
    figures["wall_s"] = round(time.time() - began, 1)
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
