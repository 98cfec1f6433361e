#!/usr/bin/env python3
"""The drawn ring's drift and fine reach at one crossing of the corners, on its code nearest 1.0 GHz."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khatune import measure, raw, ringmeasure, scripts, spice  # noqa: E402


ringbench = scripts.ring_bench()

TARGET_HZ = 1.0e9
# the code the probes put nearest the target, and one either side, since the probes draw each band as a straight
# line in period between its end codes
NEIGHBOURS = 1
BLOCKS = ("bias", "divider", "outbuf")


class DriftError(RuntimeError):
    pass


def setup(crossing, folder, ring_netlist, jobs):
    """The ring bench's setting at a crossing, with the drawn ring's extraction in place of its schematic."""
    entry = spice.settings(crossing)
    if not Path(ring_netlist).is_file():
        raise DriftError(f"{ring_netlist} missing; run make ring-layout")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(crossing))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join([f'.include "{spice.kit_cells()}"']
                                 + [f'.include "{ROOT}/circuits/{name}.spice"' for name in BLOCKS]
                                 + [f'.include "{Path(ring_netlist).resolve()}"']) + "\n")
    return ringbench.Setup(folder, header, netlist, float(entry["vdd"]), crossing, float(entry["temp"]), jobs)


def candidates(probes, target=TARGET_HZ):
    """(band, mid codes) around the code whose frequency, drawn straight between its band's end codes, lies
    nearest the target over every band; probes holds each band's two end frequencies by band."""
    best = None
    for mim, probe in sorted(probes.items()):
        frequencies = 1 / ringbench.expected_periods(np.asarray(probe, dtype=float))
        if not np.all(np.isfinite(frequencies)) or not np.all(frequencies > 0):
            raise DriftError(f"band {mim}: the end codes read {probe}")
        mid = ringbench.nearest(frequencies, target)
        distance = abs(np.log(frequencies[mid] / target))
        if best is None or distance < best[0]:
            best = (distance, mim, mid)
    if best is None:
        raise DriftError("no band was probed")
    _, mim, mid = best
    low, high = max(mid - NEIGHBOURS, 0), min(mid + NEIGHBOURS, ringbench.MIDS - 1)
    return mim, list(range(low, high + 1))


def drift_job(run, mim, mids, periods):
    """The codes at fine mid, which every temperature runs, then at the crossing's temperature the fine reach codes
    of each, as the ring bench's fine runs take them."""
    segments, previous = [], mids[0]
    for mid in mids:
        period = periods[mid]
        settle = ringbench.RUN_START_S if not segments else ringbench.flip_settle(previous, mid)
        settle += ringbench.FINE_SETTLE_PERIODS * period * (1 + ringbench.DRIFT_SPREAD)
        segments.append(ringbench.Segment(mim, mid, ringbench.FINE_MID, 0, settle,
                                          ringbench.window(period, ringbench.DRIFT_PAIRS, ringbench.DRIFT_SPREAD),
                                          ("drift", mid), ringbench.DRIFT_PAIRS))
        previous = mid
    drift = len(segments)
    for mid in mids:
        period = periods[mid]
        for code in (ringbench.FINE_MID - ringbench.FINE_REACH, ringbench.FINE_MID + ringbench.FINE_REACH):
            spread = ringbench.FINE_SPREAD if code > ringbench.FINE_MID else 0.0
            segments.append(ringbench.Segment(mim, mid, code, 0,
                                              ringbench.flip_settle(previous, mid)
                                              + ringbench.FINE_SETTLE_PERIODS * period,
                                              ringbench.window(period, ringbench.FINE_PAIRS, spread),
                                              ("fine", mid, code), ringbench.FINE_PAIRS))
            previous = mid
    others = [temperature for temperature in ringbench.TEMPERATURES if temperature != run.temperature]
    runs = [ringbench.Run(None, len(segments))] + [ringbench.Run(temperature, drift, None,
                                                                 ringbench.run_name(temperature))
                                                   for temperature in others]
    fastest = 1 / min(periods[mid] for mid in mids)
    step = 1 / (ringbench.STEPS_PER_PERIOD * (1 + ringbench.DRIFT_SPREAD / 2) * fastest)
    return ringbench.Job(f"drift{mim}", segments, step, runs)


def figures(temperature, points, reach, target=TARGET_HZ):
    """The figures of the code nearest the target at the crossing's temperature. points holds each mid code's
    frequency at fine mid by temperature, reach its frequencies at the fine reach codes (faster, slower) at the
    crossing's temperature."""
    if not points:
        raise DriftError("no code was measured")
    for mid, found in points.items():
        if temperature not in found:
            raise DriftError(f"mid {mid}: no frequency at the crossing's {temperature:g} C")
        if sorted(found) != sorted(ringbench.TEMPERATURES):
            raise DriftError(f"mid {mid}: frequencies at {sorted(found)} C, not at {list(ringbench.TEMPERATURES)} C")
    mid = min(points, key=lambda code: abs(np.log(points[code][temperature] / target)))
    found = points[mid]
    centre = found[temperature]
    faster, slower = reach[mid]
    up, down = ringmeasure.fine_reach(centre, faster, slower)
    spread = ringmeasure.drift_pct(list(found), list(found.values()), ringbench.TEMPERATURES[0],
                                   ringbench.TEMPERATURES[-1])
    values = {"drift_mid": mid, "code_ghz": centre / 1e9}
    values |= {f"f_{ringbench.run_name(temp)[1:]}_ghz": value / 1e9 for temp, value in sorted(found.items())}
    values |= {"drift_pct": spread, "fine_reach_up_pct": up, "fine_reach_down_pct": down,
               "fine_reach_pct": min(up, down), "fine_reach_over_drift": min(up, down) / spread}
    return values


def measure_drift(run, simulate=ringbench.run_jobs):
    probes = [ringbench.probe_job(run, mim) for mim in range(ringbench.BANDS)]
    ringbench.stage(run, "end codes", probes, simulate)
    ends = {job.segments[0].mim: ringbench.probe_frequencies(run, job) for job in probes}
    mim, mids = candidates(ends)
    periods = ringbench.expected_periods(ends[mim])

    job = drift_job(run, mim, mids, periods)
    ringbench.stage(run, f"drift at band {mim}, mid {mids[0]} to {mids[-1]}", [job], simulate)
    points, reach = {}, {}
    for item in job.runs:
        found, _ = ringbench.frequencies(run, job, item)
        temperature = run.temperature if item.temperature is None else item.temperature
        for segment, frequency in zip(job.segments, found):
            if segment.label[0] == "drift":
                points.setdefault(segment.mid, {})[temperature] = float(frequency)
            else:
                reach.setdefault(segment.mid, {})[segment.fine] = float(frequency)
    faster, slower = ringbench.FINE_MID - ringbench.FINE_REACH, ringbench.FINE_MID + ringbench.FINE_REACH
    values = {"drift_band": mim}
    values |= figures(run.temperature, points, {mid: (codes[faster], codes[slower]) for mid, codes in reach.items()})
    values["vdd_v"] = run.vdd
    values["temp_c"] = run.temperature
    return values


def main():
    parser = argparse.ArgumentParser(description="drift and fine reach of the drawn ring at one crossing")
    parser.add_argument("--crossing", required=True)
    parser.add_argument("--ring", required=True, help="the drawn ring's extraction at the crossing's capacitance")
    parser.add_argument("--out", required=True, help="run folder")
    arguments = parser.parse_args()
    try:
        run = setup(arguments.crossing, arguments.out, arguments.ring,
                    int(os.environ.get("KHATUNE_RING_JOBS", os.cpu_count() or 1)))
        values = measure_drift(run)
    except (DriftError, ringbench.BenchError, spice.SimulationError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    values["bench_cpu_s"] = ringbench.cpu_seconds()
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
