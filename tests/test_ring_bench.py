import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ring)


def gated_by(block, net):
    _, body = ring.subcircuit(ROOT / "circuits" / f"{block}.spice", block)
    return {line.split()[0] for line in body if line[:1].lower() == "x" and line.split()[2] == net}


@pytest.mark.parametrize("block, net, titles, ties", [
    ("divider", "clk", ["first cell"], list(ring.DIVIDER_TIES)),
    ("outbuf", "osc", ["osc delay line"], []),
])
def test_first_stage_keeps_every_gate_on_the_input(block, net, titles, ties):
    name, _, text = ring.first_stage(block, net, titles, ties)
    kept = {line.split()[0] for line in text.split("\n") if line[:1].lower() == "x"}
    assert gated_by(block, net) <= kept
    assert text.startswith(f".subckt {name} vdd vss {net}")


def test_first_stage_fails_on_a_missing_section():
    with pytest.raises(ring.BenchError):
        ring.first_stage("divider", "clk", ["no such section"], [])


def test_first_stage_fails_on_an_undriven_net():
    with pytest.raises(ring.BenchError):
        ring.first_stage("divider", "clk", ["first cell"], ["rst"])


def test_ring_ports_are_those_that_the_bench_drives():
    ports = ring.ring_ports()
    assert all(port in ports for port in ring.REQUIRED_PORTS)
    assert all(re.fullmatch(r"dith\d", port) for port in ports if port not in ring.REQUIRED_PORTS)


def test_code_lines_follow_the_segments():
    segment = ring.Segment(2, 37, 200, 2, 1e-9, 1e-9)
    levels = ring.line_levels(segment, ["dith0", "dith1", "dith2"])
    assert (levels["mim1"], levels["mim0"]) == (1, 0)
    assert [levels[f"mid{bit}"] for bit in reversed(range(6))] == [1, 0, 0, 1, 0, 1]
    assert [levels[f"fine{bit}"] for bit in reversed(range(8))] == [1, 1, 0, 0, 1, 0, 0, 0]
    assert [levels[line] for line in ("dith0", "dith1", "dith2")] == [1, 1, 0]


def test_band_codes_in_use():
    import numpy as np
    band = ring.Band(1, np.linspace(1.3e9, 0.8e9, 64), None, None)
    fast, slow = band.codes()
    assert abs(band.centre[fast] - 1.2e9) < 5e6 and abs(band.centre[slow] - 0.9e9) < 5e6
    assert band.in_use
    assert not ring.Band(0, np.linspace(1.8e9, 1.25e9, 64), None, None).in_use


def test_settle_follows_the_units_that_switch_and_their_direction():
    assert ring.flip_settle(0, 1) == ring.SETTLE_ON_S[1]
    assert ring.flip_settle(1, 0) == ring.SETTLE_OFF_S[1]
    # the major carry turns 32 units on and 31 off; back down it turns 31 on and 32 off
    assert ring.flip_settle(31, 32) == ring.SETTLE_ON_S[6]
    assert ring.flip_settle(32, 31) == ring.SETTLE_ON_S[5]
    assert ring.flip_settle(31, 32) > ring.flip_settle(32, 31) > ring.flip_settle(32, 0)
    assert ring.flip_settle(5, 5) == 0.0


def test_window_holds_its_pairs_from_an_edge_of_either_sign():
    assert ring.window(1e-9, 1) == pytest.approx(2.5e-9 * (1 + ring.WINDOW_MARGIN))
    assert ring.window(1e-9, 2, 0.1) == pytest.approx(4.5e-9 * 1.1 * (1 + ring.WINDOW_MARGIN))


def test_sides_follow_the_ratio_between_measured_codes():
    import numpy as np
    centre = np.linspace(1.8e9, 1.1e9, 64)
    ratio = 1.01 + 0.002 * np.arange(64) / 63
    codes = [0, 16, 32, 48, 63]
    found = ring.sides(ratio[codes], centre, codes)
    assert found == pytest.approx(centre * ratio, rel=1e-12)
    assert found[0] == pytest.approx(1.8e9 * 1.01)
    # a ratio that bends near mid 0 is followed between the codes without overshoot
    bent = 1.01 - 0.003 * np.exp(-np.arange(64) / 12)
    found = ring.sides(bent[codes], centre, codes) / centre
    straight = np.interp(np.arange(64), codes, bent[codes])
    assert np.max(np.abs(found - bent)) < 0.4 * np.max(np.abs(straight - bent))
    assert np.max(np.abs(found - bent)) < 1.5e-4
    assert np.all(np.diff(found) > 0)


def test_side_codes_span_the_band():
    assert ring.side_codes(False) == [0, 16, 32, 48, 63]
    assert ring.side_codes(True) == list(range(64))


def make_run(full=False):
    return ring.Setup(ROOT, ROOT / "header.spice", ROOT / "cells.spice", 1.8, "tt", 27.0, 1, full)


def test_sweep_job_runs_the_side_codes_three_times_and_every_code_down():
    import numpy as np
    periods = np.linspace(0.55e-9, 0.9e-9, 64)
    job = ring.sweep_job(make_run(), 1, periods)
    labels = [segment.label for segment in job.segments]
    assert labels[:5] == [("side", mid) for mid in (0, 16, 32, 48, 63)]
    assert labels[5:] == [("centre", mid) for mid in reversed(range(64))]
    assert [(item.name, item.segments, item.vctrl) for item in job.runs] == [
        ("corner", 69, None), ("low", 5, pytest.approx(0.45)), ("high", 5, pytest.approx(1.35))]
    assert job.segments[0].settle >= ring.SWEEP_START_S
    assert all(segment.settle >= ring.SIDE_SETTLE_S for segment in job.segments[1:5])
    # from 32 down to 31 turns 31 units on and 32 off
    assert job.segments[5 + 63 - 31].settle == ring.SETTLE_ON_S[5]
    assert job.segments[5 + 63 - 30].settle == ring.SETTLE_OFF_S[1]
    assert job.step == pytest.approx(0.55e-9 / ring.STEPS_PER_PERIOD)
    assert all(segment.mim == 1 for segment in job.segments)


def test_fine_job_runs_the_drift_codes_first_at_every_temperature():
    import numpy as np
    band = ring.Band(2, np.linspace(1.3e9, 0.8e9, 64), None, None)
    job = ring.fine_job(make_run(), band, True, 3)
    drift = [segment for segment in job.segments if segment.label[0] == "drift"]
    assert job.segments[:len(drift)] == drift and [segment.mid for segment in drift] == band.codes()
    assert [(item.temperature, item.name) for item in job.runs] == [(None, "corner"), (-40.0, "tm40"), (125.0, "tp125")]
    assert job.runs[0].segments == len(job.segments) and job.runs[1].segments == job.runs[2].segments == len(drift)
    fast = band.codes()[0]
    dithers = [segment.dither for segment in job.segments if segment.label[:3] == ("fine", fast, ring.FINE_MID)]
    assert dithers == [0, 1, 2, 3, 2, 1, 0]
    carry = [segment.fine for segment in job.segments if segment.label[:2] == ("fine", fast)]
    assert carry[-12:] == [128, 127, 127, 127, 127, 127, 127, 127, 128, 252, 253, 252]
    slow = [segment.fine for segment in job.segments if segment.label[:2] == ("fine", band.codes()[1])]
    assert slow == [2, 252]


def test_deck_runs_each_temperature_to_its_own_stop():
    import numpy as np
    band = ring.Band(2, np.linspace(1.3e9, 0.8e9, 64), None, None)
    job = ring.fine_job(make_run(), band, False, 3)
    text = ring.deck(make_run(), job)
    temperatures = re.findall(r"(?m)^option temp=(\S+)$", text)
    stops = [float(value) for value in re.findall(r"(?m)^tran \S+ (\S+) 0 \S+$", text)]
    writes = re.findall(r"(?m)^write (\S+) v\(osc\)$", text)
    assert temperatures == ["27", "-40", "125"]
    windows = ring.timeline(job.segments)
    assert stops == pytest.approx([windows[-1][1], windows[1][1], windows[1][1]])
    assert writes == ["corner.raw", "tm40.raw", "tp125.raw"]
    assert re.findall(r"(?m)^alter vcontrol dc = (\S+)$", text) == ["0.9", "0.9", "0.9"]


def test_palindromes_hold_every_step_with_its_mean_at_the_middle():
    for group in ring.fine_groups(True, False, 3):
        positions = {}
        for index, entry in enumerate(group):
            positions.setdefault(entry, []).append(index)
        middle = (len(group) - 1) / 2
        assert all(sum(places) / len(places) == pytest.approx(middle) for places in positions.values())
    codes = {code for group in ring.fine_groups(True, False, 3) for code, _ in group}
    assert all(carry - 1 in codes and carry in codes for carry in ring.FINE_CARRIES)
    assert set(ring.FINE_ENDS) <= codes
    assert ring.fine_groups(False, False, 3) == [[(2, 0)], [(252, 0)]]


def test_slow_settle_grows_with_the_jump():
    assert ring.slow_settle(0.0) == 0.0
    assert ring.slow_settle(0.001) == 0.0
    assert ring.slow_settle(0.08) > ring.slow_settle(0.04) > ring.slow_settle(0.01) > 0
    assert ring.slow_settle(0.08) == pytest.approx(ring.SLOW_TAU_S * np.log(ring.SLOW_SHARE * 0.08 / ring.SLOW_LIMIT))


def write_raw(path, time, value):
    rows = "".join(f"{index}\t{when:.15e}\n\t{level:.6e}\n" for index, (when, level) in enumerate(zip(time, value)))
    path.write_text(f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: {len(time)}\n"
                    f"Variables:\n\t0\ttime\ttime\n\t1\tv(osc)\tvoltage\nValues:\n{rows}")


def square_between(edges, stop, step=2e-12):
    """A 1.8 V wave that rises at each of the given times and falls halfway to the next."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for rise, following in zip(edges[:-1], edges[1:]):
        value[(time >= rise) & (time < (rise + following) / 2)] = 1.8
    return time, value


def test_end_codes_count_their_last_pair_after_a_slow_start(tmp_path):
    run = ring.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, "tt", 27.0, 1)
    job = ring.probe_job(run, 2)
    windows = ring.timeline(job.segments)
    # 1.2 GHz until the first window ends, with its periods 10 % long until 2 ns into it, then 0.8 GHz
    start = list(np.arange(3e-9, 14e-9, 1.1 / 1.2e9)) + list(np.arange(14e-9, windows[0][1] + 1e-12, 1 / 1.2e9))
    edges = np.array(start + list(np.arange(start[-1] + 1 / 0.8e9, windows[1][1] + 2e-9, 1 / 0.8e9)))
    (tmp_path / job.name).mkdir()
    write_raw(tmp_path / job.name / "corner.raw", *square_between(edges, windows[1][1] + 1e-9))
    assert ring.probe_frequencies(run, job) == pytest.approx([1.2e9, 0.8e9], rel=1e-3)


def test_end_codes_fail_on_a_short_run(tmp_path):
    run = ring.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, "tt", 27.0, 1)
    job = ring.probe_job(run, 0)
    (tmp_path / job.name).mkdir()
    write_raw(tmp_path / job.name / "corner.raw", *square_between(np.arange(0, 20e-9, 1e-9), 20e-9))
    with pytest.raises(ring.BenchError):
        ring.probe_frequencies(run, job)


def test_expected_periods_run_straight_between_the_end_codes():
    periods = ring.expected_periods([2e9, 1e9])
    assert periods[0] == pytest.approx(0.5e-9) and periods[-1] == pytest.approx(1e-9)
    assert periods[21] == pytest.approx(0.5e-9 + 0.5e-9 * 21 / 63)


def supply_bands():
    fast = ring.Band(0, np.linspace(1.6e9, 1.1e9, 64), None, None)
    slow = ring.Band(1, np.linspace(1.25e9, 0.97e9, 64), None, None)
    return fast, slow


@pytest.mark.parametrize("flip", [False, True])
def test_supply_job_runs_the_fastest_code_and_the_code_nearest_1ghz_at_both_supplies(flip):
    bands = list(supply_bands())
    job = ring.supply_job(make_run(), bands[::-1] if flip else bands)
    mid = int(np.argmin(np.abs(bands[1].centre - 1e9)))
    assert job.supply["codes"]["fast"][:2] == (0, 0)
    assert job.supply["codes"]["1ghz"][:2] == (1, mid)
    assert job.supply["volts"] == {"low": pytest.approx(1.75), "high": pytest.approx(1.85)}
    assert [item.name for item in job.runs] == ["b0m0_low", "b0m0_high", f"b1m{mid}_low", f"b1m{mid}_high"]
    text = ring.deck(make_run(), job)
    assert re.findall(r"(?m)^alter vring dc = (\S+)$", text) == ["1.75", "1.85", "1.75", "1.85"]
    # each run's stop is written in full, since the reader wants the whole count window
    stops = [float(value) for value in re.findall(r"(?m)^tran \S+ (\S+) 0 \S+$", text)]
    wanted = [ring.SUPPLY_START_S + job.supply["runs"][item.name][4] for item in job.runs]
    assert stops == pytest.approx(wanted, rel=1e-12, abs=0)
    assert re.search(r"(?m)^xring vring vss vctrl iring ", text)
    assert "vcontrol vcontrol vss dc 0.9" in text and "rcontrol vcontrol vctrl 1000" in text
    assert re.search(r"(?m)^iref vdd nref dc 2e-05$", text)
    # mid code of the 1 GHz run, bit 0 first
    levels = re.findall(r"(?m)^alter vmid(\d) dc = (\S+)$", text)[-6:]
    assert {int(bit): float(value) > 0 for bit, value in levels} == {bit: bool(mid >> bit & 1) for bit in range(6)}


def test_supply_job_at_one_code_runs_it_once():
    band = ring.Band(0, np.linspace(0.99e9, 0.7e9, 64), None, None)
    job = ring.supply_job(make_run(), [band])
    assert job.supply["codes"]["fast"] == job.supply["codes"]["1ghz"]
    assert [item.name for item in job.runs] == ["b0m0_low", "b0m0_high"]


@pytest.mark.parametrize("flip", [False, True])
def test_acquire_figures_take_the_worst_band(flip):
    centre = np.linspace(1.25e9, 0.95e9, 64)
    wide = ring.Band(0, centre, centre * 0.98, centre * 1.02)
    narrow = ring.Band(1, centre, centre * 0.99, centre * 1.01)
    found = ring.acquire_figures([narrow, wide] if flip else [wide, narrow])
    assert found["acquire_band"] == 1
    assert found["acquire_reach_pct"] == pytest.approx(1.0, rel=1e-6)
    assert found["acquire_step_max_pct"] == pytest.approx(100 * (centre[-2] - centre[-1]) / ((centre[-2] + centre[-1]) / 2), rel=1e-6)
    assert found["acquire_ratio"] == pytest.approx(found["acquire_step_max_pct"] / 2 + 0.3, rel=1e-6)
