"""Fit the model's parameters to block measurements at one corner."""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from khatune import measure, raw, spice
from khatune.model import decks
from khatune.model.params import Params, save_params

BANDS = range(4)

# carry and dither time steps come from the ring_carry bench, which this fit does not run
CARRY_STEP_S = {"tt": -0.91e-12, "ss": -2.51e-12, "ff": -0.017e-12}
DITHER_STEP_S = {"tt": -0.110e-12, "ss": -0.084e-12, "ff": -0.089e-12}
CARRY_SOURCE = ("ring_carry bench with the ring's own bias block and its ring current generator, run at each corner "
                "on 2026-12-21 (schematic): time step of one 127/128 crossing")
DITHER_SOURCE = "the same ring_carry runs: time step of one dither cell toggled at the reference rate"
WINDOW_SOURCE = "levels from the bias ladder at this corner; hysteresis from the wincomp_ramp sizing bench at tt"
HYSTERESIS_V = 10.4e-3
HOLD_SOURCE = ("estimate: the bias ladder's 30 kohm source resistance at vmid plus the hold switch's on "
               "resistance (about 2.5 kohm on C1, 12 kohm on vctrl)")
HOLD_R1_OHM = 32.5e3
HOLD_R3_OHM = 42e3
FIRST_COUNT = 6
FIRST_COUNT_SOURCE = "divider subcircuit: div first rises on the sixth clk rising edge after rst falls"


class FitError(RuntimeError):
    pass


# ring

def ring_band(segments, frequency, dither):
    """Period base, bank weights and vctrl gain of one MIM band, each code against the centre holds on
    either side of it."""
    period = 1 / np.asarray(frequency)
    labels = [segment.label for segment in segments]
    centres = [index for index, label in enumerate(labels) if label == "centre"]
    centre_period = float(np.mean(period[centres]))

    def change(label):
        index = labels.index(label)
        return float(period[index] - (period[index - 1] + period[index + 1]) / 2)

    # the top bits come from the carries, where the per-code step matters, not from code 0
    fine = [change(f"fine{128 + (1 << bit)}") for bit in range(7)]
    mid = [change(f"mid{32 + (1 << bit)}") for bit in range(5)]
    mid.append(sum(mid) - change("mid31"))
    base_periods = [period[index] for index, label in enumerate(labels) if label == "step_base"]
    step_periods = [period[index] for index, label in enumerate(labels) if label == "step"]
    cell = float(np.mean(step_periods) - np.mean(base_periods))
    if not dither:
        # without dither cells the pair is the array's own bit 0, held longer and in both orders
        checks_bit0 = 100 * (fine[0] / cell - 1)
        fine[0] = cell
    fine.append(sum(fine) - change("fine127"))
    cells_on = 1 if dither else 0
    base = centre_period - mid[5] - fine[7] - cells_on * cell

    # a large change of load moves the period by a little more than its bits add up to
    linear = {"fine0": -fine[7], "fine255": sum(fine[:7]), "mid0": -mid[5], "mid63": sum(mid[:5])}
    measured = {label: change(label) for label in linear}
    squares = np.array([linear[label] ** 2 for label in linear])
    excess = np.array([measured[label] - linear[label] for label in linear])
    curvature = float(np.sum(excess * squares) / np.sum(squares ** 2))

    # each end of the control range against the vmid holds on either side, so that the ring's slow drift cancels
    low, high = decks.VCTRL_ENDS
    ends = []
    for offset in (low, high):
        index = labels.index(f"vctrl{offset:+.3f}")
        ends.append(frequency[index] / ((frequency[index - 1] + frequency[index + 1]) / 2) - 1)
    gain1 = (ends[1] * low ** 2 - ends[0] * high ** 2) / (low * high * (low - high))
    gain2 = (ends[1] * low - ends[0] * high) / (low * high * (high - low))

    def corrected(label):
        return linear[label] + curvature * linear[label] ** 2

    checks = {f"{label}_error_pct": 100 * (corrected(label) / measured[label] - 1) for label in linear}
    if not dither:
        checks["bit0_short_hold_error_pct"] = checks_bit0
    checks |= {
        "centre_spread_ppm": 1e6 * float(np.ptp(period[centres]) / centre_period),
        "step_measured_hz": float(1 / np.mean(base_periods) - 1 / np.mean(step_periods)),
    }
    return {"base": base, "mid": mid, "fine": fine, "cell": cell, "gain": [float(gain1), float(gain2)],
            "curvature": curvature, "centre_period": centre_period, "checks": checks, "centre_hz": 1 / centre_period}


# detector

def pulses_of(time, value, vdd):
    rises = measure.rising_edges(time, value, 0.3 * vdd, 0.7 * vdd)
    falls = measure.rising_edges(time, vdd - value, 0.3 * vdd, 0.7 * vdd)
    pairs = []
    for rise in rises:
        after = falls[falls > rise]
        if len(after):
            pairs.append((rise, after[0]))
    return pairs


def pfd_fit(path, vdd):
    vectors = raw.read(path)
    time = vectors["time"]
    reference, divider = decks.pfd_edges()
    if time[-1] < reference[-1] + 5e-9:
        raise FitError(f"{path} ends at {time[-1]:.4g} s, before its last cycle")
    up = pulses_of(time, vectors["v(pup)"], vdd)
    dn = pulses_of(time, vectors["v(pdn)"], vdd)
    wide = measure.rising_edges(time, vectors["v(pwide)"], 0.3 * vdd, 0.7 * vdd)

    def owned(pairs, start):
        found = [pair for pair in pairs if abs(pair[0] - start) < 2e-9]
        if len(found) != 1:
            raise FitError(f"{len(found)} detector pulses near {start * 1e9:.2f} ns")
        return found[0]

    aligned_up, aligned_dn, widths = [], [], {}
    wide_delay = {}
    for index, (ref, div, offset) in enumerate(zip(reference, divider, decks.PFD_OFFSETS_NS)):
        if index < 2:
            continue
        up_pulse, dn_pulse = owned(up, ref), owned(dn, div)
        if offset == 0:
            aligned_up.append(up_pulse[1] - up_pulse[0])
            aligned_dn.append(dn_pulse[1] - dn_pulse[0])
        widths[offset] = (up_pulse[1] - up_pulse[0], dn_pulse[1] - dn_pulse[0])
        leading = up_pulse if offset > 0 else dn_pulse
        set_at = wide[(wide > leading[0]) & (wide < leading[1] + 1e-9)]
        if abs(offset) >= 5:
            if len(set_at) != 1:
                raise FitError(f"wide did not rise once in a {offset} ns error")
            wide_delay["up" if offset > 0 else "dn"] = set_at[0] - leading[0]
        elif abs(offset) >= 2 and len(set_at):
            raise FitError(f"wide rose in a {offset} ns error")
    checks = {"up_width_slope": (widths[1][0] - widths[0][0]) / 1e-9,
              "dn_width_slope": (widths[-1][1] - widths[0][1]) / 1e-9}
    for name, slope in checks.items():
        if not 0.9 < slope < 1.1:
            raise FitError(f"detector pulse width does not follow the error: {name} = {slope:.3f}")
    return {"up_overlap_s": float(np.mean(aligned_up)), "dn_overlap_s": float(np.mean(aligned_dn)),
            "wide_up_s": float(wide_delay["up"]), "wide_dn_s": float(wide_delay["dn"])}, checks


# filter

def filter_response(values, frequency):
    r1, c1, c2, r3, c3 = values
    s = 2j * np.pi * frequency
    zin = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))
    return zin, 1 / (1 + s * r3 * c3)


def filter_fit(columns):
    frequency = columns["freq"]
    zin = columns["zin_re"] + 1j * columns["zin_im"]
    transfer = columns["h_re"] + 1j * columns["h_im"]
    start = np.log([40e3, 25e-12, 0.4e-12, 5e3, 0.6e-12])

    def residual(logs):
        model_z, model_h = filter_response(np.exp(logs), frequency)
        return np.concatenate([np.abs(np.log(model_z / zin)), np.abs(np.log(model_h / transfer))])

    done = least_squares(residual, start, x_scale=1.0)
    worst = float(np.max(residual(done.x)))
    if worst > 0.05:
        raise FitError(f"the filter's five elements miss its AC response by {100 * worst:.1f}%")
    r1, c1, c2, r3, c3 = np.exp(done.x)
    return {"r1_ohm": r1, "c1_f": c1, "c2_f": c2, "r3_ohm": r3, "c3_f": c3}, {"filter_fit_worst_pct": 100 * worst}


# pump, detector, filter and levels

def blocks_fit(folder, log, vdd):
    """The sections that a run of decks.blocks_deck in folder gives, with their checks; log is its ngspice log."""
    folder = Path(folder)
    levels = spice.values(log)
    missing = [name for name in ("vmid_v", "vwin_lo_v", "vwin_hi_v") if name not in levels]
    if missing:
        raise FitError(f"the blocks run printed no {', '.join(missing)}")
    pump = decks.table(folder / "pump.txt", ["vsweep", "iup", "idn"])
    pfd, pfd_checks = pfd_fit(folder / "pfd.raw", vdd)
    filt, filter_checks = filter_fit(decks.table(folder / "lpf.txt", ["freq", "zin_re", "zin_im", "h_re", "h_im"]))
    return {
        "vmid_v": levels["vmid_v"],
        "pfd": pfd,
        "pump": {"v": [0.0, *pump["vsweep"].tolist(), vdd], "up_a": [pump["iup"][0], *pump["iup"].tolist(), 0.0],
                 "dn_a": [0.0, *pump["idn"].tolist(), pump["idn"][-1]],
                 "source": "dc sweep of the pump at this corner; each current taken to zero at the rail it "
                           "cannot source beyond"},
        "filter": filt | {"hold_r1_ohm": HOLD_R1_OHM, "hold_r3_ohm": HOLD_R3_OHM, "hold_source": HOLD_SOURCE},
        "window": {"hi_v": levels["vwin_hi_v"], "lo_v": levels["vwin_lo_v"], "hysteresis_v": HYSTERESIS_V,
                   "source": WINDOW_SOURCE},
        "checks": {"pfd": pfd_checks, "filter": filter_checks},
    }


def unfitted_ring(corner, temp):
    """Ring inputs that the fit does not measure: the control range, the drift and the ring_carry deck's steps."""
    if corner not in CARRY_STEP_S or corner not in DITHER_STEP_S:
        raise FitError(f"no carry step is recorded for corner {corner}")
    return {"vctrl_span_v": 0.45, "temp_fit_c": temp, "drift_per_c": 0.0,
            "drift_source": "not fitted: ring drift against temperature needs the ring at -40, 27 and 125 C",
            "carry_step_s": CARRY_STEP_S[corner], "carry_source": CARRY_SOURCE,
            "dither_toggle_step_s": DITHER_STEP_S[corner], "dither_toggle_source": DITHER_SOURCE}


# one band

def band_params(corner, vdd, temp, blocks, band, divider_delay_s, generator):
    """Parameters for the band in use alone, from blocks_fit's sections and a local fit of the ring.

    band holds the coarse code (mim, mid), the array code and cells on of the fit point (array, cells), the vctrl
    that the fit is taken about (vctrl_v), the frequency there (frequency_hz), its first and second derivatives
    in vctrl (slope_hz_per_v, curve_hz_per_v2), and the steps of one array code and one cell (array_step_hz,
    cell_step_hz). The other bands are left unset, so a run on them fails.
    """
    mim = int(band["mim"])
    if mim not in BANDS:
        raise FitError(f"MIM band {mim} does not exist")
    vmid = blocks["vmid_v"]

    # the fit taken again about the model's vmid, exactly for a quadratic
    away = vmid - band["vctrl_v"]
    frequency = band["frequency_hz"] + band["slope_hz_per_v"] * away + band["curve_hz_per_v2"] * away ** 2
    slope = band["slope_hz_per_v"] + 2 * band["curve_hz_per_v2"] * away
    if not (frequency > 0 and band["array_step_hz"] < 0 and band["cell_step_hz"] < 0):
        raise FitError(f"the ring fit of band {mim} has no positive frequency or a step that does not slow it")

    # the base holds the mid code in use, so the mid weights are zero
    period = 1 / frequency
    fine_step = -band["array_step_hz"] / frequency ** 2
    cell = -band["cell_step_hz"] / frequency ** 2
    base = period - band["array"] * fine_step - band["cells"] * cell

    def one(value):
        unset = [None] * len(value) if isinstance(value, list) else None
        return [value if index == mim else unset for index in BANDS]

    return Params({
        "generator": generator,
        "corner": corner,
        "vdd_v": vdd,
        "temp_c": temp,
        "reference_hz": decks.REFERENCE_HZ,
        "ring": {
            "bands": [mim],
            "mid_code": int(band["mid"]),
            "vmid_v": vmid,
            "dither_port": True,
            "dither_source": "one cell from the ring fit's step between one and three cells on",
            "period_base_s": one(base),
            "mid_weight_s": one([0.0] * 6),
            "fine_weight_s": one([fine_step * (1 << bit) for bit in range(8)]),
            "dither_weight_s": one(cell),
            "vctrl_gain": one([slope / frequency, band["curve_hz_per_v2"] / frequency]),
            "period_centre_s": one(period),
            "period_curvature_per_s": one(0.0),
            "source": f"band {mim} alone, fitted at mid {int(band['mid'])} around array code {int(band['array'])}; "
                      "the base holds that mid code, so no other mid code is fitted",
            **unfitted_ring(corner, temp),
        },
        "divider": {"delay_s": float(divider_delay_s), "first_count": FIRST_COUNT,
                    "first_count_source": FIRST_COUNT_SOURCE},
        **{section: blocks[section] for section in ("pfd", "pump", "filter", "window")},
        "checks": blocks["checks"],
    })


# whole fit

def run_fit(corner, folder=None, log=sys.stderr, reuse=False):
    """Block runs at the corner, then the fit. With reuse the runs already in the folder are read again."""
    began = time.time()
    run = decks.setup(corner, folder)
    dither = decks.ring_has_dither()
    segments = {mim: decks.ring_segments(run.vdd / 2, dither, decks.RING_SPAN_S[mim]) for mim in BANDS}
    parts = {f"ring{mim}{half}": (mim, part) for mim in BANDS
             for half, part in zip(("fine", "mid"), decks.ring_parts(segments[mim]))}
    texts = {name: decks.ring_deck(run, mim, part, dither, name) for name, (mim, part) in parts.items()}
    texts["blocks"] = decks.blocks_deck(run)
    if reuse:
        logs = {name: (run.folder / f"{name}.log").read_text() for name in texts}
    else:
        for name in texts:
            for suffix in (".raw", ".log"):
                (run.folder / f"{name}{suffix}").unlink(missing_ok=True)
        logs = decks.run_all(run, texts)
    print(f"block runs: {time.time() - began:.0f} s wall", file=log)

    bands, divider_delays, ring_checks = [], [], {}
    for mim in BANDS:
        held, frequency = [], []
        for name, (_, part) in [(name, entry) for name, entry in parts.items() if entry[0] == mim]:
            measured = decks.ring_read(run.folder / f"{name}.raw", part, run.vdd)
            if abs(measured.vmid - run.vdd / 2) > 0.01 * run.vdd:
                raise FitError(f"{name}: vmid is {measured.vmid:.4g} V at the operating point, not vdd/2")
            edges, periods = measured.divider_counts
            if edges != periods * (8 + decks.DIVIDER_P):
                raise FitError(f"{name}: the divider counted {edges} ring edges in {periods} periods, "
                               f"not {8 + decks.DIVIDER_P} each")
            held += part
            frequency += measured.frequency
            divider_delays.append(measured.divider_delay)
        band = ring_band(held, frequency, dither)
        bands.append(band)
        ring_checks[f"band{mim}"] = band["checks"] | {"centre_hz": band["centre_hz"]}

    blocks = blocks_fit(run.folder, logs["blocks"], run.vdd)

    params = Params({
        "generator": f"python3 -m khatune.model.fit --corner {run.corner} (do not edit)",
        "corner": run.corner,
        "vdd_v": run.vdd,
        "temp_c": run.temp,
        "reference_hz": decks.REFERENCE_HZ,
        "ring": {
            "vmid_v": blocks["vmid_v"],
            "dither_port": dither,
            "dither_source": "dither cell measured on its own port" if dither else
                             "the ring has no dither port, so one fine LSB (fine0 at code 128) stands in for a cell",
            "period_base_s": [band["base"] for band in bands],
            "mid_weight_s": [band["mid"] for band in bands],
            "fine_weight_s": [band["fine"] for band in bands],
            "dither_weight_s": [band["cell"] for band in bands],
            "vctrl_gain": [band["gain"] for band in bands],
            "period_centre_s": [band["centre_period"] for band in bands],
            "period_curvature_per_s": [band["curvature"] for band in bands],
            **unfitted_ring(run.corner, run.temp),
        },
        "divider": {"delay_s": float(np.median(divider_delays)), "first_count": FIRST_COUNT,
                    "first_count_source": FIRST_COUNT_SOURCE},
        **{section: blocks[section] for section in ("pfd", "pump", "filter", "window")},
        "checks": {"ring": ring_checks, **blocks["checks"], "divider_delay_spread_s": float(np.ptp(divider_delays))},
        "run": {"folder": os.path.relpath(run.folder, decks.ROOT), "wall_s": time.time() - began},
    })
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the model to block measurements at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--folder", help="run folder (default build/run/model-CORNER)")
    parser.add_argument("--reuse", action="store_true", help="fit again from the runs already in the folder")
    arguments = parser.parse_args(argv)
    try:
        params = run_fit(arguments.corner, arguments.folder, reuse=arguments.reuse)
    except (OSError, decks.DeckError, FitError, spice.SimulationError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    save_params(params, Path(arguments.out))
    print(f"wrote {arguments.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
