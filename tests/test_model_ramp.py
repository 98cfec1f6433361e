import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from khatune import raw
from khatune.model import decks, fit, ramp
from khatune.model.params import ParamsError, check

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_params import synthetic  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / name for name in ("track.sv", "lockdet.sv")]
BENCH = ROOT / "tests" / "model" / "tb_twins.sv"
CYCLES = 60000
SEED = 20261222
SEGMENT = 400


def stimuli(cycles=CYCLES, seed=SEED):
    """Rows of (reset_n, load, park, enable, freeze, interval_log2, hi, lo, detect, clear, wide): segments of
    random flag densities, loads of parks near and beyond both ends, and a reset at the start and halfway."""
    generator = np.random.default_rng(seed)
    rows = np.zeros((cycles, 11), dtype=np.int64)
    for start in range(0, cycles, SEGMENT):
        span = slice(start, start + SEGMENT)
        count = len(rows[span])
        densities = generator.choice([0.0, 0.02, 0.3, 0.7, 0.95, 1.0], size=3)
        rows[span, 0] = 1
        rows[span, 1] = generator.random(count) < 0.003
        rows[span, 2] = generator.choice([0x0000, 0x00FF, 0x0100, 0x0103, 0x8000, 0xFDFC, 0xFDFF, 0xFE00,
                                          0xFFFF, int(generator.integers(0, 1 << 16))])
        rows[span, 3] = generator.random() < 0.85
        rows[span, 4] = generator.random(count) < generator.choice([0.0, 0.0, 0.1, 1.0])
        rows[span, 5] = generator.choice([0, 0, 1, 2, 2, 3, 5, 11, 12, 15]) if generator.random() < 0.5 else 2
        rows[span, 6] = generator.random(count) < densities[0]
        rows[span, 7] = generator.random(count) < densities[1]
        rows[span, 8] = generator.random() < 0.9
        rows[span, 9] = generator.random(count) < 0.01
        rows[span, 10] = generator.random(count) < densities[2] * 0.1
    rows[:3, 0] = 0
    rows[cycles // 2, 0] = 0
    return rows


def packed(rows):
    reset_n, load, park, enable, freeze, interval, hi, lo, detect, clear, wide = rows.T
    return (reset_n << 29 | load << 28 | park << 12 | enable << 11 | freeze << 10 | interval << 6 | hi << 5
            | lo << 4 | detect << 3 | clear << 2 | wide << 1)


def twins(rows):
    """word, at_limit, locked, loss, lost, wide_count after each rising edge, from the twins."""
    track, detector = ramp.track_state(), ramp.lockdet_state()
    out = np.zeros((len(rows), 6), dtype=np.int64)
    for cycle, (reset_n, load, park, enable, freeze, interval, hi, lo, detect, clear, wide) in enumerate(rows):
        if not reset_n:
            track, detector = ramp.track_state(), ramp.lockdet_state()
        else:
            ramp.track_step(track, load, park, enable, freeze, interval, hi, lo)
            ramp.lockdet_step(detector, detect, clear, wide, ramp.LOCK_CYCLES, ramp.WINDOW, ramp.LOSS_COUNT)
        out[cycle] = (track[ramp.T_WORD], track[ramp.T_LIMIT], detector[ramp.L_LOCKED], detector[ramp.L_LOSS],
                      detector[ramp.L_LOST], detector[ramp.L_WIDE_COUNT])
    return out


def rtl(rows, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    image = folder / "tb_twins"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "tb_twins", "-o", str(image),
                           *map(str, SOURCES), str(BENCH)], capture_output=True, text=True, timeout=120)
    if done.returncode or done.stderr.strip():
        pytest.fail(f"iverilog exited {done.returncode}:\n{done.stdout}{done.stderr}")
    path = folder / "stimuli.hex"
    path.write_text("\n".join(f"{value:08x}" for value in packed(rows)) + "\n")
    done = subprocess.run(["vvp", "-N", str(image), f"+stimuli={path}", f"+cycles={len(rows)}"],
                          capture_output=True, text=True, timeout=600)
    table = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("cycle ")]
    if done.returncode or len(table) != len(rows):
        pytest.fail(f"vvp gave {len(table)} of {len(rows)} cycles:\n{done.stdout[-2000:]}{done.stderr}")
    return np.array(table, dtype=np.int64)


def test_twins_equal_the_rtl(tmp_path):
    rows = stimuli()
    expected = rtl(rows, tmp_path)
    found = twins(rows)
    names = ["word", "at_limit", "locked", "loss", "lost", "wide_count"]
    for column, name in enumerate(names):
        differ = np.flatnonzero(found[:, column] != expected[:, column])
        assert not len(differ), (f"{name} differs from cycle {differ[0]}: twin {found[differ[0], column]}, "
                                 f"RTL {expected[differ[0], column]}")

    # the stimuli must reach what the twins model: both word limits, a lock, its loss and a frozen word
    assert expected[:, 1].any() and expected[:, 0].min() == ramp.LOWEST and expected[:, 0].max() == ramp.HIGHEST
    assert expected[:, 2].any() and expected[:, 4].any() and expected[:, 5].max() == 255


def test_stimuli_are_fixed():
    assert np.array_equal(stimuli(2000), stimuli(2000))


def test_drift_curve_known_quadratic():
    linear, quadratic = -4.2e-4, 1.3e-6
    temps = [-40.0, 27.0, 125.0]
    for temp_fit in temps:
        ratios = [linear * (temp - temp_fit) + quadratic * (temp - temp_fit) ** 2 for temp in temps]
        found = fit.drift_curve(temps, ratios, temp_fit)
        assert found == pytest.approx((linear, quadratic), rel=1e-9)


def test_drift_ratios_against_the_fit_temperature():
    ratios = fit.drift_ratios({-40.0: 0.9e-9, 27.0: 1.0e-9, 125.0: 1.2e-9}, 27.0)
    assert ratios == pytest.approx({-40.0: 1 / 0.9 - 1, 27.0: 0.0, 125.0: 1 / 1.2 - 1})


@pytest.mark.parametrize("temps, ratios, temp_fit", [
    ([-40.0, 27.0], [0.01, 0.0], 27.0),
    ([-40.0, 27.0, 125.0], [0.01, float("nan"), -0.01], 27.0),
    ([-40.0, 27.0, 125.0], [0.01, 0.0, -0.01], 85.0),
    ([-40.0, 27.0, 27.0], [0.01, 0.0, 0.0], 27.0),
    ([-40.0, 27.0, 125.0], [0.01, 0.002, -0.01], 27.0),
    ([-40.0, "warm", 125.0], [0.01, 0.0, -0.01], 27.0),
])
def test_drift_curve_refuses_bad_points(temps, ratios, temp_fit):
    with pytest.raises(fit.FitError):
        fit.drift_curve(temps, ratios, temp_fit)


def test_drift_ratios_need_the_fit_temperature():
    with pytest.raises(fit.FitError):
        fit.drift_ratios({-40.0: 0.9e-9, 125.0: 1.2e-9}, 27.0)


@pytest.mark.parametrize("garbled", [False, True])
def test_missing_or_garbled_drift_hold_fails(tmp_path, garbled):
    holds = decks.drift_holds([(1, 30)], 0.9)
    if garbled:
        for index in range(len(holds)):
            (tmp_path / f"drift1_{index:02d}.raw").write_text("Title: not a raw file\nNo. Variables: x\n")
    with pytest.raises((OSError, decks.DeckError, raw.RawError)):
        decks.drift_periods(tmp_path, "drift1", holds, {(1, 30): 1e-9}, 1.8)


@pytest.mark.parametrize("curve", [None, [[0.0]] * 4, [[0.0, 0.0]] * 3, [[0.0, "cold"]] * 4, [[0.0, None]] * 4])
def test_garbled_drift_curve_fails(curve):
    params = synthetic()
    if curve is None:
        del params["ring"]["drift_curve"]
    else:
        params["ring"]["drift_curve"] = curve
    with pytest.raises(ParamsError):
        check(params)


def test_unmeasured_band_refuses_another_temperature():
    params = synthetic(ring__drift_curve=[None, None, [0.0, 0.0], None])
    with pytest.raises(ValueError):
        ramp.run(params, ramp.RATIO, 0.1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_slip_of_one_period(sign):
    phase = np.concatenate([np.full(100, 0.02), np.full(100, 0.02 + sign)])
    phase += 0.01 * np.sin(np.arange(200))
    assert ramp.count_slips(phase) == 1


def test_no_slip_within_a_period():
    phase = 0.9 * np.sin(np.linspace(0, 20, 500))
    assert ramp.count_slips(phase) == 0


def test_slips_both_ways_count():
    phase = np.concatenate([np.zeros(10), np.ones(10), np.zeros(10), -np.ones(10), np.full(10, 2.0)])
    assert ramp.count_slips(phase) == 6


@pytest.mark.parametrize("phase", [[0.0], [0.0, float("nan"), 1.0], [[0.0, 1.0], [1.0, 2.0]]])
def test_garbled_phase_record_fails(phase):
    with pytest.raises(ramp.RampError):
        ramp.count_slips(phase)


def test_ramp_holds_a_small_drift():
    params = synthetic(ring__drift_curve=[[-2e-4, 0.0]] * 4)
    result = ramp.run(params, ramp.RATIO, 1e-3)
    assert result.locked_at_start
    assert (result.slips, result.lock_losses) == (0, 0)
    assert result.word_low < ramp.PARK


def test_ramp_without_tracking_range_slips():
    params = synthetic(ring__drift_curve=[[-2e-3, 0.0]] * 4)
    result = ramp.run(params, ramp.RATIO, 1e-3)
    assert result.slips > 0 and result.lock_losses > 0 and result.at_limit


def test_ramp_started_hot_moves_the_word_the_other_way():
    params = synthetic(ring__drift_curve=[[-2e-4, 0.0]] * 4)
    cold = ramp.run(params, ramp.RATIO, 1e-3)
    hot = ramp.run(params, ramp.RATIO, 1e-3, hot=True)
    assert (cold.start_c, hot.start_c) == (ramp.LOW_C, ramp.HIGH_C)
    assert hot.locked_at_start and (hot.slips, hot.lock_losses) == (0, 0) and not hot.at_limit
    assert hot.record[hot.start, ramp.R_TEMP] < ramp.HIGH_C
    assert hot.record[hot.start + 100000 - 1, ramp.R_TEMP] == ramp.LOW_C
    assert hot.record[-1, ramp.R_TEMP] == ramp.HIGH_C
    # cooling a ring that slows as it warms asks for the opposite word, by about as much as warming
    assert cold.word_far < ramp.PARK < hot.word_far
    # the tracker lags the ramp, so the word's extreme comes just after the turn
    assert hot.word_high - hot.word_far < 0.02 * (hot.word_high - ramp.PARK)
    assert cold.word_far - cold.word_low < 0.02 * (ramp.PARK - cold.word_low)
    assert hot.word_far - ramp.PARK == pytest.approx(ramp.PARK - cold.word_far, rel=0.25)
    assert abs(hot.word_end - ramp.PARK) < 0.2 * (hot.word_far - ramp.PARK)


def test_ramp_started_hot_without_tracking_range_slips():
    params = synthetic(ring__drift_curve=[[-2e-3, 0.0]] * 4)
    result = ramp.run(params, ramp.RATIO, 1e-3, hot=True)
    assert result.slips > 0 and result.lock_losses > 0 and result.at_limit
    assert result.word_high == ramp.HIGHEST
