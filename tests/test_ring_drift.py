import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from khatune import measure

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ring_drift_bench", ROOT / "benches" / "ring_drift.py")
bench = importlib.util.module_from_spec(spec)
sys.modules["ring_drift_bench"] = bench
spec.loader.exec_module(bench)


def line(slope_per_k, centre=1.0e9):
    return {temperature: centre * (1 + slope_per_k * (temperature - 27.0)) for temperature in (-40.0, 27.0, 125.0)}


def test_code_nearest_the_target_from_the_end_codes():
    # periods 0.769 to 1.25 ns over 64 codes put 1.0 GHz at mid 30.2 on band 1
    probes = {0: [1.8e9, 1.2e9], 1: [1.3e9, 0.8e9], 2: [0.95e9, 0.6e9]}
    assert bench.candidates(probes) == (1, [29, 30, 31])
    assert bench.candidates(dict(reversed(list(probes.items())))) == (1, [29, 30, 31])


def test_nearer_band_wins_in_either_order():
    # band 2 holds a code within 0.1 % of 1.0 GHz, band 1's nearest is 0.5 % off
    near = 1 / (1 / 1.2e9 + (1 / 0.8e9 - 1 / 1.2e9) * 25 / 63)
    probes = {1: [1.2e9, 0.8e9], 2: [1.2e9 * 1e9 / near, 0.8e9 * 1e9 / near]}
    first = bench.candidates(probes)
    assert first == bench.candidates(dict(reversed(list(probes.items()))))
    assert first[0] == 2 and 25 in first[1]


def test_end_codes_clamp_the_neighbours():
    assert bench.candidates({3: [1.0e9, 0.5e9]}) == (3, [0, 1])
    assert bench.candidates({3: [2.0e9, 1.0e9]}) == (3, [62, 63])


@pytest.mark.parametrize("probe", [[float("nan"), 1e9], [-1e9, 1e9]])
def test_garbled_end_codes_fail(probe):
    with pytest.raises(bench.DriftError):
        bench.candidates({0: probe})


def test_no_band_fails():
    with pytest.raises(bench.DriftError):
        bench.candidates({})


def test_known_drift_and_reach():
    # falling 400 ppm/K from 27 C: 1.0268 GHz at -40 C, 0.9608 GHz at 125 C, a spread of 6.6 % of 1 GHz over the
    # lowest value
    points = {30: line(-4e-4)}
    reach = {30: (1.04e9, 0.95e9)}
    found = bench.figures(27.0, points, reach)
    assert found["drift_mid"] == 30
    assert found["drift_pct"] == pytest.approx(100 * 0.066 / 0.9608, rel=1e-9)
    assert found["f_m40_ghz"] == pytest.approx(1.0268) and found["f_p125_ghz"] == pytest.approx(0.9608)
    assert (found["fine_reach_up_pct"], found["fine_reach_down_pct"]) == pytest.approx((4.0, 5.0))
    assert found["fine_reach_pct"] == pytest.approx(4.0)
    assert found["fine_reach_over_drift"] == pytest.approx(4.0 / (100 * 0.066 / 0.9608))


def test_drift_is_a_spread_either_way():
    rising = bench.figures(27.0, {30: line(4e-4)}, {30: (1.04e9, 0.95e9)})
    falling = bench.figures(27.0, {30: line(-4e-4)}, {30: (1.04e9, 0.95e9)})
    assert rising["drift_pct"] > 0 and falling["drift_pct"] > 0
    assert rising["drift_pct"] == pytest.approx(100 * 0.066 / 0.9732)


def test_code_nearest_the_target_at_the_crossing_temperature():
    # at 125 C mid 31 sits nearest 1.0 GHz, at 27 C mid 30 would
    points = {30: line(-4e-4, 1.0e9), 31: line(-4e-4, 1.035e9), 32: line(-4e-4, 1.07e9)}
    reach = {mid: (1.04e9, 0.95e9) for mid in points}
    assert bench.figures(125.0, points, reach)["drift_mid"] == 31
    assert bench.figures(27.0, points, reach)["drift_mid"] == 30
    assert bench.figures(125.0, dict(reversed(list(points.items()))), reach)["drift_mid"] == 31
    assert bench.figures(125.0, points, reach)["code_ghz"] == pytest.approx(1.035 * 0.9608)


def test_swapped_reach_codes_fail():
    with pytest.raises(measure.MeasureError):
        bench.figures(27.0, {30: line(-4e-4)}, {30: (0.95e9, 1.04e9)})


@pytest.mark.parametrize("points", [{}, {30: {-40.0: 1.02e9, 125.0: 0.96e9}},
                                    {30: {-40.0: 1.02e9, 27.0: 1.0e9, 85.0: 0.98e9}}])
def test_missing_temperature_fails(points):
    with pytest.raises(bench.DriftError):
        bench.figures(27.0, points, {30: (1.04e9, 0.95e9)})


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(bench.DriftError):
        bench.setup("ff_hot_low", tmp_path / "run", tmp_path / "nokit.spice", 1)


def test_drift_job_runs_every_temperature_and_reach_at_the_crossing(tmp_path):
    ring = tmp_path / "ring.spice"
    ring.write_text("* stand-in\n")
    run = bench.setup("ff_hot_low", tmp_path / "run", ring, 1)
    assert (run.vdd, run.temperature) == (1.71, 125.0)
    assert str(ring) in (tmp_path / "run" / "cells.spice").read_text()
    periods = np.linspace(0.8e-9, 1.2e-9, 64)
    job = bench.drift_job(run, 2, [29, 30, 31], periods)
    labels = [segment.label for segment in job.segments]
    assert labels[:3] == [("drift", 29), ("drift", 30), ("drift", 31)]
    assert sorted(label[2] for label in labels[3:]) == [2, 2, 2, 252, 252, 252]
    assert [item.temperature for item in job.runs] == [None, -40.0, 27.0]
    assert [item.segments for item in job.runs] == [9, 3, 3]
