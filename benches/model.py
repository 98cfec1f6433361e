#!/usr/bin/env python3
"""The edge-by-edge model at one corner: block measurements, fit, then the model's figures."""

import argparse
import json
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from khatune import measure, raw, spice  # noqa: E402
from khatune.model import decks, figures, fit, jitter, ramp  # noqa: E402
from khatune.model.params import save_params  # noqa: E402

LOCK_FIGURES = ("lock_time_us_", "gap_lock_time_us_", "retry_lock_time_us", "time_out_lock_time_us")
LOCK_CHANNELS = ("9p", "10p00781", "10p5", "11p99", "12p")
# the logic bench gives a start up to 20000 reference cycles
LOCK_RUN_LIMIT_US = 200.0


def fine_step_errors(params):
    """{case: error in %} of the model's array and cell steps against the steps measured at codes the fit did not
    use."""
    errors = {}
    for case, found in params["checks"]["steps"].items():
        if case.endswith("_frequency"):
            continue
        if not found["measured_hz"] > 0:
            raise ValueError(f"the measured step {case} does not slow the ring: {found['measured_hz']:g} Hz")
        errors[case] = 100 * (found["model_hz"] / found["measured_hz"] - 1)
    if not errors:
        raise ValueError("no measured step to judge the model's against")
    return errors


def logic_run(params_path, folder):
    """Every case of the logic bench around the model with these parameters: lock times, the names that were not
    found, and the cases that missed. A start that set no lock flag counts as the run's limit."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--out", str(folder / "logic"),
                           "--params", str(params_path)], capture_output=True, text=True, timeout=3600)
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    found = {name: float(value) for name, value in
             re.findall(r"(?m)^(\w+) = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)$", done.stdout)}
    cases = re.findall(r"(?m)^case (\S+): (pass|MISS.*)$", done.stdout)
    if done.returncode or not cases or "failures" not in found or found["failures"] != sum(
            verdict != "pass" for _, verdict in cases):
        raise RuntimeError(f"the logic bench did not finish its cases (exit {done.returncode}); see "
                           f"{folder / 'logic.log'}")
    times = {name: value for name, value in found.items() if name.startswith(LOCK_FIGURES)}
    expected = [f"lock_time_us_{channel}" for channel in LOCK_CHANNELS]
    expected += ["retry_lock_time_us", "time_out_lock_time_us"]
    missing = [name for name in expected if name not in times]
    if not any(name.startswith("gap_lock_time_us_") for name in times):
        missing.append("gap_lock_time_us_*")
    for name in missing:
        times[name] = LOCK_RUN_LIMIT_US
    return times, missing, [(name, verdict) for name, verdict in cases if verdict != "pass"], found.get("cpu_s")


def main():
    parser = argparse.ArgumentParser(description="the model at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder outside signoff (default build/run/model-CORNER)")
    parser.add_argument("--reuse", action="store_true", help="fit again from the block runs already in the folder")
    arguments = parser.parse_args()
    began = time.time()

    try:
        params = fit.run_fit(arguments.corner, arguments.out, reuse=arguments.reuse)
    except (OSError, decks.DeckError, fit.FitError, spice.SimulationError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    folder = Path(params["run"]["folder"])
    save_params(params, folder / f"params_{params['corner']}.json")
    spice_cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    model_began = resource.getrusage(resource.RUSAGE_SELF).ru_utime

    try:
        steps = fine_step_errors(params)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    worst_step = fit.worst(steps.values())
    sideband_error, sideband, expected, step = figures.fine_sideband(params)

    # a channel that no code reaches leaves the figures over its channel set unprinted, so their rows fail
    try:
        spur_found = figures.worst_spur(params)
    except figures.OutOfReach as error:
        spur_found = None
        print(f"spur_dbc not printed: {error}", file=sys.stderr)
    corners, unreached = figures.loop_corners(params)
    for ratio in unreached:
        print(f"bandwidth_mhz and peaking_db not printed: no code of the ring reaches N = {ratio:g} at vmid",
              file=sys.stderr)

    try:
        times, missing, misses, logic_cpu = logic_run(folder / f"params_{params['corner']}.json", folder)
    except (OSError, RuntimeError, subprocess.TimeoutExpired) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in missing:
        print(f"no lock flag in {name[:-3] if name.endswith('_us') else name}: counted as {LOCK_RUN_LIMIT_US:g} us",
              file=sys.stderr)
    for name, verdict in misses:
        print(f"logic case {name}: {verdict}", file=sys.stderr)

    # the jitter row is held at tt alone, so the other corners spend nothing on it
    estimate = None
    if params["corner"] == "tt":
        jitter_began = resource.getrusage(resource.RUSAGE_SELF)
        jitter_decks = {}
        try:
            estimate = jitter.estimate(params, decks.setup(params["corner"], ROOT / folder), jitter_decks)
        except (OSError, decks.DeckError, jitter.JitterError, spice.SimulationError, measure.MeasureError,
                raw.RawError, ValueError) as error:
            print(f"error: jitter: {error}", file=sys.stderr)
            return 1
        jitter_ended = resource.getrusage(resource.RUSAGE_SELF)
        estimate["cpu_s"] = (sum(jitter_decks.values()) + jitter_ended.ru_utime + jitter_ended.ru_stime
                             - jitter_began.ru_utime - jitter_began.ru_stime)
        estimate["deck_cpu_s"] = jitter_decks
        (ROOT / folder / "jitter.json").write_text(json.dumps(estimate, indent=1) + "\n")
        print(jitter.NOTE, file=sys.stderr)
        largest = list(estimate["ring_devices_s"].items())[:3]
        classes = estimate["ring_device_classes"]
        print("largest ring sources: " + ", ".join(f"{name} ({classes[name]}) {1e12 * seconds:.2f} ps"
                                                    for name, seconds in largest), file=sys.stderr)

    # the ramp's rows are held at ss and ff; at tt its drift curve is fitted all the same
    ramp_found = None
    if params["corner"] != "tt":
        ramp_began = resource.getrusage(resource.RUSAGE_SELF)
        try:
            ramp_found, traces, notes = ramp.corner_figures(params)
        except (ramp.RampError, figures.OutOfReach, ValueError) as error:
            print(f"ramp rows not printed: {error}", file=sys.stderr)
        else:
            for note in notes:
                print(note, file=sys.stderr)
            np.savez_compressed(ROOT / folder / "ramp.npz", corner=params["corner"],
                                **{f"{run}__{key}": value for run, trace in traces.items()
                                   for key, value in trace.items()})
            ramp_ended = resource.getrusage(resource.RUSAGE_SELF)
            ramp_found["ramp_cpu_s"] = (ramp_ended.ru_utime + ramp_ended.ru_stime - ramp_began.ru_utime
                                        - ramp_began.ru_stime)

    for case, error in steps.items():
        found = params["checks"]["steps"][case]
        print(f"fine_step_error_pct_{case}_mid{found['mid']} = {error:.4f}")
    print(f"fine_step_error_pct = {worst_step:.4f}")
    repeats = params["checks"]["step_repeats"]
    for mim, found in repeats.items():
        print(f"fine_step_repeat_pct_band{mim}_mid{found['mid']} = {found['error_pct']:.4f}")
    print(f"fine_step_repeat_pct = {fit.worst([found['error_pct'] for found in repeats.values()]):.4f}")
    for case, found in params["checks"]["steps"].items():
        if case.endswith("_frequency"):
            print(f"model_frequency_error_pct_{case[:-10]}_mid{found['mid']} = "
                  f"{100 * (found['model_hz'] / found['measured_hz'] - 1):.4f}")
    time_steps = params["checks"]["time_steps"]
    worst_phase = []
    for mim, found in time_steps.items():
        print(f"carry_error_ps_band{mim}_mid{found['mid']} = {1e12 * found['carry_s']:.4f}")
        order = np.argsort(found["carry_phases"])
        for index, crossing in enumerate(order):
            print(f"carry_step_ps_band{mim}_crossing{index}_phase{found['carry_phases'][crossing]:.3f} = "
                  f"{1e12 * found['carry_each_s'][crossing]:.4f}")
        worst = fit.worst(found["carry_each_s"])
        worst_phase.append(worst)
        print(f"carry_worst_phase_ps_band{mim} = {1e12 * worst:.4f}")
        print(f"carry_spread_ps_band{mim} = {1e12 * np.ptp(found['carry_each_s']):.4f}")
        print(f"dither_step_ps_band{mim}_mid{found['mid']} = {1e12 * found['dither_s']:.4f}")
        print(f"dither_spread_ps_band{mim} = {1e12 * np.ptp(found['dither_each_s']):.4f}")
    print(f"carry_error_ps = {1e12 * params['ring']['carry_step_s']:.4f}")
    control = params["checks"]["control"]
    print(f"control_tau_ns = {1e9 * params['ring']['control_tau_s']:.4f}")
    print(f"control_tau_up_ns = {1e9 * control['tau_up']:.4f}")
    print(f"control_tau_down_ns = {1e9 * control['tau_down']:.4f}")
    print(f"control_band = {control['mim']}")
    print(f"control_mid = {control['mid']}")
    print(f"control_frequency_ghz = {control['frequency'] / 1e9:.5f}")
    print(f"control_kvco_mhz_per_v = {(control['gain_up'] + control['gain_down']) / 2e6:.4f}")
    print(f"dither_step_ps = {1e12 * params['ring']['dither_toggle_step_s']:.4f}")
    if worst_phase:
        print(f"carry_worst_phase_ps = {1e12 * fit.worst(worst_phase):.4f}")
    print(f"sideband_dbc = {sideband:.3f}")
    print(f"sideband_expected_dbc = {expected:.3f}")
    print(f"sideband_step_hz = {step:.1f}")
    print(f"sideband_error_db = {sideband_error:.4f}")
    if spur_found is not None:
        spur, spur_ratio, spur_offset, spur_mismatch, spur_line = spur_found
        print(f"spur_dbc = {spur:.2f}")
        print(f"spur_channel = {spur_ratio:.6f}")
        print(f"spur_offset_hz = {spur_offset:.0f}")
        print(f"spur_mismatch_pct = {100 * spur_mismatch:+.1f}")
        print(f"spur_is_line = {int(spur_line)}")
    for ratio, (band, peak) in corners.items():
        print(f"bandwidth_mhz_n{ratio:g} = {band / 1e6:.4f}")
        print(f"peaking_db_n{ratio:g} = {peak:.4f}")
    print(f"channels_out_of_reach = {len(unreached)}")
    if not unreached:
        bandwidth_ratio, (bandwidth, _) = figures.worst_bandwidth(corners)
        peaking_ratio, (_, peaking) = figures.worst_peaking(corners)
        print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
        print(f"bandwidth_channel = {bandwidth_ratio:g}")
        print(f"peaking_db = {peaking:.4f}")
        print(f"peaking_channel = {peaking_ratio:g}")
    for name, value in sorted(times.items()):
        print(f"{name} = {value:.3f}")
    print(f"lock_time_us = {max(times.values()):.3f}")
    print(f"logic_misses = {len(misses)}")
    if estimate is not None:
        print(f"jitter_ps = {1e12 * estimate['jitter_s']:.3f}")
        for source, seconds in estimate["source_s"].items():
            print(f"jitter_{source}_ps = {1e12 * seconds:.3f}")
        for group, count in estimate["ring_device_counts"].items():
            print(f"jitter_devices_{group} = {count}")
        for group, seconds in estimate["ring_class_s"].items():
            print(f"jitter_ring_{group}_ps = {1e12 * seconds:.3f}")
        print(f"jitter_kick_linearity = {estimate['isf']['linearity']:.4f}")
        print(f"jitter_held_kvco_ratio = {estimate['held_kvco_hz_per_v'] / estimate['lock']['kvco']:.4f}")
        print(f"jitter_cpu_s = {estimate['cpu_s']:.1f}")
    for key, points in params["ring"]["drift_points"].items():
        for temp, ratio in points.items():
            print(f"ring_drift_pct_{key}_{temp.replace('-', 'm')}c = {100 * ratio:.4f}")
    for mim, curve in enumerate(params["ring"]["drift_curve"]):
        if curve is not None:
            print(f"ring_drift_linear_ppm_per_c_band{mim} = {1e6 * curve[0]:.3f}")
            print(f"ring_drift_quadratic_ppm_per_c2_band{mim} = {1e6 * curve[1]:.5f}")
    if ramp_found is not None:
        for name, value in ramp_found.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if logic_cpu is not None:
        print(f"logic_cpu_s = {logic_cpu:.1f}")
    for name, seconds in params["run"]["deck_cpu_s"].items():
        print(f"deck_cpu_s_{name} = {seconds:.1f}")
    print(f"fit_wall_s = {params['run']['wall_s']:.1f}")
    print(f"spice_cpu_s = {spice_cpu:.1f}")
    print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime - model_began:.1f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"bench_cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
