#!/usr/bin/env python3
"""The edge-by-edge model at one corner: block measurements, fit, then the model's figures."""

import argparse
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
from khatune.model import decks, figures, fit, kernel  # noqa: E402
from khatune.model.analog import Analog  # noqa: E402
from khatune.model.params import save_params  # noqa: E402

STEP_CYCLES = 200
LOCK_CASES = "cold_start_channel|band_gaps|retry_after_failed_band|retry_after_time_out"
LOCK_FIGURES = ("lock_time_us_", "gap_lock_time_us_", "retry_lock_time_us", "time_out_lock_time_us")
LOCK_CHANNELS = ("9p", "10p00781", "10p5", "11p99", "12p")
# the logic bench gives a start up to 20000 reference cycles
LOCK_RUN_LIMIT_US = 200.0


def model_step(params, mim):
    """Frequency step of the model's ring between the codes of the measured step, from its own phase."""
    analog = Analog(params, samples_per_cycle=1)
    if params["ring"]["dither_port"]:
        codes = [(128, 1), (128, 2)]
    else:
        codes = [(128, 1), (129, 1)]
    found = []
    for fine, dith in codes:
        analog.state = kernel.initial_state(analog.vmid)
        rows = np.zeros((STEP_CYCLES, 8), dtype=np.int64)
        rows[:, kernel.MIM], rows[:, kernel.MID], rows[:, kernel.FINE], rows[:, kernel.DITH] = mim, 32, fine, dith
        rows[:, kernel.P] = 2
        _, _, samples = analog.run(rows)
        found.append((samples[-1, 0] - samples[1, 0]) / ((STEP_CYCLES - 2) * analog.period))
    return found[0] - found[1]


def fine_step_error(params):
    """(worst error in %, per band) of the model's step against the measured one."""
    errors = {}
    for mim in range(4):
        measured = params["checks"]["ring"][f"band{mim}"]["step_measured_hz"]
        errors[mim] = 100 * (model_step(params, mim) / measured - 1)
    return figures.worst_magnitude(errors)[1], errors


def lock_times(params_path, folder):
    """Cold-start times from the logic bench's cases around the model with these parameters: every channel, the
    gap targets and the two forced retries. A start that set no lock flag counts as the run's limit."""
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--out", str(folder / "logic"),
                           "--params", str(params_path), "--case", LOCK_CASES],
                          capture_output=True, text=True, timeout=3600)
    (folder / "logic.log").write_text(done.stdout + done.stderr)
    found = {name: float(value) for name, value in
             re.findall(r"(?m)^(\w+) = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)$", done.stdout)}
    cases = re.findall(r"(?m)^case (\S+): (pass|MISS.*)$", done.stdout)
    if not cases:
        raise RuntimeError(f"the logic bench ran no case (exit {done.returncode}); see {folder / 'logic.log'}")
    times = {name: value for name, value in found.items() if name.startswith(LOCK_FIGURES)}
    expected = [f"lock_time_us_{channel}" for channel in LOCK_CHANNELS] + ["retry_lock_time_us", "time_out_lock_time_us"]
    missing = [name for name in expected if name not in times]
    if not any(name.startswith("gap_lock_time_us_") for name in times):
        missing.append("gap_lock_time_us_*")
    for name in missing:
        times[name] = LOCK_RUN_LIMIT_US
    return times, missing, [(name, verdict) for name, verdict in cases if verdict != "pass"]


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

    worst_step, steps = fine_step_error(params)
    sideband_error, sideband, expected, step = figures.fine_sideband(params)
    spur, spur_ratio, spur_offset, spur_mismatch, spur_line = figures.worst_spur(params)
    corners = figures.loop_corners(params)
    bandwidth_ratio, (bandwidth, _) = figures.worst_bandwidth(corners)
    peaking_ratio, (_, peaking) = figures.worst_peaking(corners)

    times, missing, misses = lock_times(folder / f"params_{params['corner']}.json", folder)
    for name in missing:
        print(f"no lock flag in {name[:-3] if name.endswith('_us') else name}: counted as {LOCK_RUN_LIMIT_US:g} us",
              file=sys.stderr)
    for name, verdict in misses:
        print(f"logic case {name}: {verdict}", file=sys.stderr)

    for mim, error in steps.items():
        print(f"fine_step_error_pct_band{mim} = {error:.4f}")
    print(f"fine_step_error_pct = {worst_step:.4f}")
    print(f"sideband_dbc = {sideband:.3f}")
    print(f"sideband_expected_dbc = {expected:.3f}")
    print(f"sideband_step_hz = {step:.1f}")
    print(f"sideband_error_db = {sideband_error:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"spur_channel = {spur_ratio:.6f}")
    print(f"spur_offset_hz = {spur_offset:.0f}")
    print(f"spur_mismatch_pct = {100 * spur_mismatch:+.1f}")
    print(f"spur_is_line = {int(spur_line)}")
    for ratio, (band, peak) in corners.items():
        print(f"bandwidth_mhz_n{ratio:g} = {band / 1e6:.4f}")
        print(f"peaking_db_n{ratio:g} = {peak:.4f}")
    print(f"bandwidth_mhz = {bandwidth / 1e6:.4f}")
    print(f"bandwidth_channel = {bandwidth_ratio:g}")
    print(f"peaking_db = {peaking:.4f}")
    print(f"peaking_channel = {peaking_ratio:g}")
    for name, value in sorted(times.items()):
        print(f"{name} = {value:.3f}")
    print(f"lock_time_us = {max(times.values()):.3f}")
    print(f"fit_wall_s = {params['run']['wall_s']:.1f}")
    print(f"spice_cpu_s = {spice_cpu:.1f}")
    print(f"model_cpu_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime - model_began:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
