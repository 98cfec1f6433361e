#!/usr/bin/env python3
"""The logic bench: cocotb cases on Icarus, with the loops closed around the model."""

import argparse
import json
import os
import resource
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches" / "logic"
# the runner hands this process's path to the simulator's Python, so the cases take the model from this tree
sys.path[:0] = [str(ROOT), str(CASES)]
RTL = ["clock_gate", "synchroniser", "edge_counter", "mash11", "divider_modulus", "fine_dither", "lockdet", "track", "regs", "band",
       "seq", "khatune_logic"]
EXPECTED = ["reset_values", "cold_start_channel", "band_gaps", "retry_after_failed_band", "retry_after_time_out",
            "calibration_fails", "freeze_and_release", "ratio_change_after_lock", "cal_write_during_search",
            "restart_at_search_end", "tracker_interval_write", "chattering_window", "wide_from_up_error",
            "illegal_ratio"]


class BenchError(Exception):
    pass


def results(path):
    """Name, passed and message of every case in a cocotb results file."""
    if not path.exists():
        raise BenchError(f"cocotb wrote no results ({path})")
    cases = []
    for case in ElementTree.parse(path).getroot().iter("testcase"):
        faults = case.findall("failure") + case.findall("error")
        message = "; ".join((fault.get("message") or fault.text or "").strip() for fault in faults)
        cases.append((case.get("name"), not faults, message))
    return cases


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/run/logic"))
    parser.add_argument("--params", default=str(ROOT / "khatune" / "model" / "params_tt.json"))
    parser.add_argument("--case", help="run the cases whose names match this regular expression")
    arguments = parser.parse_args()

    from cocotb_tools.runner import get_runner

    began = time.time()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    figures_path = out / "figures.jsonl"
    figures_path.unlink(missing_ok=True)
    results_path = out / "results.xml"
    results_path.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / f"{name}.sv" for name in RTL] + [CASES / "tb_logic.sv"],
                 hdl_toplevel="tb_logic", build_dir=out / "sim_build", build_args=["-g2012"],
                 timescale=("1ns", "1ps"), always=True, log_file=out / "build.log")
    environment = {"KHATUNE_PARAMS": str(Path(arguments.params).resolve()), "KHATUNE_LOGIC_FIGURES": str(figures_path),
                   "KHATUNE_ROOT": str(ROOT)}
    runner.test(test_module="cases", hdl_toplevel="tb_logic", build_dir=out / "sim_build", test_dir=CASES,
                results_xml=str(results_path), extra_env=environment, seed=1, test_filter=arguments.case,
                log_file=out / "cases.log")

    cases = results(results_path)
    failures = sum(not passed for _, passed, _ in cases)
    if arguments.case is None:
        seen = {name.split("/")[0] for name, _, _ in cases}
        missing = [name for name in EXPECTED if not any(case.startswith(name) for case in seen)]
        if missing:
            raise BenchError(f"cases missing from the results: {', '.join(missing)}")

    for name, passed, message in cases:
        print(f"case {name}: {'pass' if passed else 'MISS ' + message}")
    if figures_path.exists():
        for line in figures_path.read_text().splitlines():
            figure = json.loads(line)
            if isinstance(figure["value"], (int, float)):
                print(f"{figure['name']} = {figure['value']:g}")
            else:
                print(f"{figure['name']}: {figure['value']}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
