"""Fit the model's parameters to block measurements at one corner."""

import argparse
import copy
import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from khatune import measure, raw, spice
from khatune.model import decks
from khatune.model.analog import Analog
from khatune.model.params import Params, check, save_params

BANDS = range(4)
STEP_RATIO = 10 + 1 / 128
CHANNELS = np.linspace(9.0, 12.0, 61)

WINDOW_SOURCE = "levels from the bias ladder at this corner; hysteresis from the wincomp_ramp sizing bench at tt"
HYSTERESIS_V = 10.4e-3
HOLD_SOURCE = ("estimate: the bias ladder's 30 kohm source resistance at vmid plus the hold switch's on "
               "resistance (about 2.5 kohm on C1, 12 kohm on vctrl)")
HOLD_R1_OHM = 32.5e3
HOLD_R3_OHM = 42e3
FIRST_COUNT = 6
FIRST_COUNT_SOURCE = "divider subcircuit: div first rises on the sixth clk rising edge after rst falls"
# the settled period must hold within this over the settling run's last two divider counts; at tt band 3 still
# moves by about 1000 ppm there, so its last count may be some 0.05% short of the settled ring
SETTLED_PPM = 1500


class FitError(RuntimeError):
    pass


# ring

def linear_load(change, curvature, cubic=0.0):
    """The linear load y whose change of period is y + curvature y² + cubic y³."""
    y = change if curvature == 0 else 2 * change / (1 + np.sqrt(1 + 4 * curvature * change))
    for _ in range(4):
        y -= (y + curvature * y ** 2 + cubic * y ** 3 - change) / (1 + 2 * curvature * y + 3 * cubic * y ** 2)
    return y


def end_curvature(changes, linear, other=0.0):
    """Least-squares curvature q of changes = y + (q + other) y² over the linear loads y."""
    y = np.array(linear)
    excess = np.array(changes) - y - other * y ** 2
    return float(np.sum(excess * y ** 2) / np.sum(y ** 4))


def end_terms(changes, linear, other=0.0):
    """Curvature q and cubic r with changes = y + (q + other) y² + r y³ exactly at two linear loads y of either
    sign."""
    y = np.array(linear, dtype=float)
    if y.shape != (2,) or not y[0] * y[1] < 0:
        raise FitError(f"the fine range's ends {y} do not lie on both sides of its centre")
    excess = np.array(changes) - y - other * y ** 2
    curvature, cubic = np.linalg.solve(np.column_stack([y ** 2, y ** 3]), excess)
    return float(curvature), float(cubic)


def ring_band(periods, scale=1.0):
    """Period base, bank weights, curvatures and vctrl gain of one MIM band from its holds' periods, each code against
    the centre hold of its own kind. scale takes every period from the holds' edges to the settled ring.

    The period follows the linear load P of the set bits and cells as P + c (P - P_centre)² + k (L - L_centre)²
    + h (L - L_centre)³ + g (L - L_centre)(M - M_centre), L being the load of the array and the cells alone and M
    that of the mid bits. Each weight is taken from its change on that law (bit 6 from the 63/64 carry, bit 7 from
    the 127/128 carry), c from the ends of the mid range and k and h from both ends of the fine range, three times
    over, and g from the array's ends at both ends of the mid range.
    """
    periods = {label: value * scale for label, value in periods.items()}
    precise = {hold.label for hold in decks.fit_holds(0.0) if hold.precise}

    def change(label):
        centre = periods["centre"] if label in precise else periods["centre_coarse"]
        return float(periods[label] - centre)

    curvature = fine_curvature = fine_cubic = 0.0
    fine = None
    for _ in range(3):
        load = curvature + fine_curvature
        # bit 6 from its own carry, whose two codes sit on the curved law about L_centre - 38 ps at tt
        spread = 0.0 if fine is None else sum(fine[:7]) - 2 * fine[7]
        bits = [linear_load(change(f"fine{128 + (1 << bit)}"), load, fine_cubic) for bit in range(6)]
        bits.append(sum(bits) + (change("fine64") - change("fine63"))
                    / (1 + load * spread + 0.75 * fine_cubic * spread ** 2))
        fine = bits + [sum(bits) - linear_load(change("fine127"), load, fine_cubic)]
        cell = linear_load(change("cell"), load, fine_cubic)
        mid = [linear_load(change(f"mid{32 + (1 << bit)}"), curvature) for bit in range(5)]
        mid.append(sum(mid) - linear_load(change("mid31"), curvature))
        ends = {"mid0": -mid[5], "mid63": sum(mid[:5]), "fine0": -fine[7], "fine255": sum(fine[:7])}
        curvature = end_curvature([change("mid0"), change("mid63")], [ends["mid0"], ends["mid63"]])
        fine_curvature, fine_cubic = end_terms([change("fine0"), change("fine255")],
                                               [ends["fine0"], ends["fine255"]], curvature)
    centre_period = float(periods["centre"])
    base = centre_period - mid[5] - fine[7] - cell

    # the array's span at the ends of the mid range gives the coupling of the two loads
    crossed = {"mid0_fine0": (-fine[7], -mid[5]), "mid63_fine255": (sum(fine[:7]), sum(mid[:5]))}

    def uncoupled(label):
        load, mid_load = crossed[label]
        return (load + mid_load + curvature * (load + mid_load) ** 2 + fine_curvature * load ** 2
                + fine_cubic * load ** 3)

    products = np.array([load * mid_load for load, mid_load in crossed.values()])
    excess = np.array([change(label) - uncoupled(label) for label in crossed])
    coupling = float(np.sum(excess * products) / np.sum(products ** 2))

    # frequency against vctrl, a quadratic through both ends and vmid, applied on the frequency
    low, high = decks.VCTRL_ENDS
    ratios = [periods["centre_coarse"] / periods[f"vctrl{offset:+.3f}"] - 1 for offset in (low, high)]
    gain1 = (ratios[1] * low ** 2 - ratios[0] * high ** 2) / (low * high * (low - high))
    gain2 = (ratios[1] * low - ratios[0] * high) / (low * high * (high - low))

    def model(label):
        y = ends[label]
        if label.startswith("fine"):
            return y + (curvature + fine_curvature) * y ** 2 + fine_cubic * y ** 3
        return y + curvature * y ** 2

    checks = {f"{label}_error_pct": 100 * (model(label) / change(label) - 1) for label in ends}
    checks |= {f"{label}_error_pct": 100 * ((uncoupled(label) + coupling * np.prod(crossed[label])) / change(label) - 1)
               for label in crossed}
    checks["step_centres_ppm"] = 1e6 * (periods["centre_coarse"] / periods["centre"] - 1)
    return {"base": base, "mid": mid, "fine": fine, "cell": cell, "gain": [float(gain1), float(gain2)],
            "curvature": curvature, "fine_curvature": fine_curvature, "fine_cubic": fine_cubic,
            "coupling": coupling,
            "centre_period": centre_period,
            "checks": checks, "centre_hz": 1 / centre_period}


def settle_scale(early, late, before):
    """Settled period over the holds' period, the settling run's last two divider counts agreeing."""
    if abs(late / before - 1) > SETTLED_PPM * 1e-6:
        raise FitError(f"the ring has not settled by the end of its settling run: {1e6 * (late / before - 1):.0f} ppm "
                       "between its last two divider counts")
    return late / early


def search_band(analog, frequency):
    """The MIM band that the band search leaves for a target: the band whose centre (mid 32, array code 128) lies
    nearest in ratio, moved one band when the target lies beyond the nearer end of that band's mid codes."""
    centres = np.array([analog.code_frequency(mim, 32, 128, 1) for mim in BANDS])
    mim = int(np.argmin(np.abs(np.log(centres / frequency))))
    if frequency > analog.code_frequency(mim, 0, 127, 1) and mim > 0:
        mim -= 1
    elif frequency < analog.code_frequency(mim, 63, 127, 1) and mim < BANDS[-1]:
        mim += 1
    return mim


def bands_in_use(params):
    """MIM bands that the band search takes for some channel from 9.0 to 12.0, fastest first."""
    analog = Analog(params)
    return sorted({search_band(analog, ratio * params.reference_hz) for ratio in CHANNELS})


def step_codes(params):
    """{mim: mid} at which the time steps and the array's steps are checked: on the fastest and slowest bands in use,
    the mid code that puts array code 127 nearest the channel 10 + 1/128."""
    analog = Analog(params)
    used = bands_in_use(params)
    target = STEP_RATIO * params.reference_hz
    return {mim: int(np.argmin([abs(analog.code_frequency(mim, mid, 127, 1) - target) for mid in range(64)]))
            for mim in sorted({used[0], used[-1]})}


# the control path is measured on the ring near the middle of the channels
CONTROL_HZ = 1.0e9


def control_code(params, frequency_hz=CONTROL_HZ):
    """(mim, mid) that the band search takes for frequency_hz, the mid code putting array code 127 nearest it."""
    analog = Analog(params)
    mim = search_band(analog, frequency_hz)
    mid = int(np.argmin([abs(analog.code_frequency(mim, mid, 127, 1) - frequency_hz) for mid in range(64)]))
    return mim, mid


def control_source(found, where):
    return (f"{where}: mean of the up and the down step of vctrl by {decks.CONTROL_STEP_V:g} V about vdd/2 through "
            f"the filter's output branch, ring at {found.frequency / 1e9:.4f} GHz; first-order lag from vctrl to the "
            f"ring's frequency, {1e9 * found.tau_up:.3f} ns up and {1e9 * found.tau_down:.3f} ns down")


def step_checks(params, mim, mid, periods, scale):
    """Measured array and cell steps at codes the fit did not use, in Hz, with the model's."""
    analog = Analog(params)
    frequency = {label: 1 / (value * scale) for label, value in periods.items()}
    found = {}
    for code in decks.CHECK_CODES:
        measured = frequency[f"fine{code - 1}"] - frequency[f"fine{code}"]
        model = analog.code_frequency(mim, mid, code - 1, 1) - analog.code_frequency(mim, mid, code, 1)
        found[f"band{mim}_code{code}"] = {"mid": mid, "measured_hz": measured, "model_hz": model}
    measured = frequency["fine128"] - frequency["cell"]
    model = analog.code_frequency(mim, mid, 128, 1) - analog.code_frequency(mim, mid, 128, 2)
    found[f"band{mim}_cell"] = {"mid": mid, "measured_hz": measured, "model_hz": model}
    found[f"band{mim}_frequency"] = {"mid": mid, "measured_hz": frequency["fine128"],
                                    "model_hz": analog.code_frequency(mim, mid, 128, 1)}
    return found


def step_repeat(periods):
    """The code 1 step held again on a shifted grid, against the first, in %."""
    first = 1 / periods["fine0"] - 1 / periods["fine1"]
    again = 1 / periods["fine0_repeat"] - 1 / periods["fine1_repeat"]
    if not (first > 0 and again > 0):
        raise FitError(f"a code 1 step does not slow the ring: {first:g} and {again:g} Hz")
    return 100 * (again / first - 1)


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


def unfitted_ring(temp, carry_step_s, carry_source, dither_step_s, dither_source, control_tau_s=0.0,
                  control_source="not measured"):
    """Ring inputs that the holds do not give: the control range, the drift, the time steps at switches and the
    control path's time constant."""
    return {"vctrl_span_v": 0.45, "temp_fit_c": temp, "drift_curve": [None] * 4,
            "drift_source": "not measured",
            "carry_step_s": carry_step_s, "carry_source": carry_source,
            "dither_toggle_step_s": dither_step_s, "dither_toggle_source": dither_source,
            "control_tau_s": control_tau_s, "control_source": control_source}


# drift

# drift decks at most, the first included
DRIFT_ROUNDS = 3

def drift_ratios(periods, temp_fit):
    """{temperature: ring frequency over its frequency at the fit temperature, less one} from held periods."""
    if temp_fit not in periods:
        raise FitError(f"no drift hold at the fit temperature {temp_fit:g} C")
    return {temp: periods[temp_fit] / period - 1 for temp, period in periods.items()}


def drift_curve(temps, ratios, temp_fit):
    """(linear, quadratic) coefficients of the quadratic through three (temperature, relative frequency) points,
    in degrees from the fit temperature, which must be one of them."""
    try:
        temps = np.asarray(temps, dtype=float)
        ratios = np.asarray(ratios, dtype=float)
    except (TypeError, ValueError):
        raise FitError("drift points are not numbers") from None
    if temps.shape != (3,) or ratios.shape != (3,) or not np.all(np.isfinite(temps) & np.isfinite(ratios)):
        raise FitError(f"a drift curve needs three finite points, not {temps.tolist()} and {ratios.tolist()}")
    if len(set(temps.tolist())) != 3 or temp_fit not in temps.tolist():
        raise FitError(f"drift temperatures {temps.tolist()} are not three distinct ones with {temp_fit:g} C")
    away = temps - temp_fit
    constant, linear, quadratic = np.linalg.solve(np.vander(away, 3, increasing=True), ratios)
    if abs(constant) > 1e-9:
        raise FitError(f"the drift at the fit temperature is {constant:g}, not zero")
    return float(linear), float(quadratic)


def with_drift(params, curves):
    """A copy of params with the drift curves {mim: (linear, quadratic)}."""
    other = Params(copy.deepcopy(params))
    other["ring"]["drift_curve"] = [list(curves[mim]) if mim in curves else None for mim in BANDS]
    return other


def drift_fit(run, params, simulate):
    """Drift curves of every band. Deck drift1 holds each band at the code that one of the ramp's channels uses at
    the fit temperature (mid 32 on a band that none uses). Each later deck holds the codes that the ramp's channels
    take at its start on the curves so far, where none of them was held yet, and a band's curve then comes from the
    first such code on it in the channels' order. The rounds end when the channels' codes have all been held, or
    after DRIFT_ROUNDS decks. Every code's own curve is kept for the ramp."""
    from khatune.model import ramp

    temp_fit = float(params["ring"]["temp_fit_c"])
    if temp_fit not in decks.DRIFT_TEMPS_C:
        raise FitError(f"the fit temperature {temp_fit:g} C is not one of the drift temperatures")
    vmid = run.vdd / 2
    found, points = {}, {}

    def measure(codes, name):
        analog = Analog(params)
        periods = {(mim, mid): 1 / analog.code_frequency(mim, mid, decks.DRIFT_FINE, 1) for mim, mid in codes}
        holds = decks.drift_holds(codes, vmid)
        simulate({name: decks.drift_deck(run, holds, periods, name)})
        for code, held in decks.drift_periods(run.folder, name, holds, periods, run.vdd).items():
            ratios = drift_ratios(held, temp_fit)
            found[code] = drift_curve(list(ratios), list(ratios.values()), temp_fit)
            points[f"band{code[0]}_mid{code[1]}"] = {f"{temp:g}": ratio for temp, ratio in ratios.items()}

    def start_codes():
        trial = with_drift(params, {mim: found[mim, mid] for mim, mid in sources.items()})
        trial["ring"]["drift_code_curves"] = {f"band{mim}_mid{mid}": list(curve) for (mim, mid), curve in found.items()}
        return [(codes.mim, codes.mid) for _, codes, _ in ramp.channels(trial, ramp.LOW_C)]

    try:
        used = {codes.mim: codes.mid for _, codes, _ in ramp.channels(params, temp_fit)}
        sources = {mim: used.get(mim, 32) for mim in BANDS}
        measure(list(sources.items()), "drift1")
        start = start_codes()
        for round_ in range(2, DRIFT_ROUNDS + 2):
            moved = [code for index, code in enumerate(start) if code not in found and code not in start[:index]]
            if not moved or round_ > DRIFT_ROUNDS:
                break
            measure(moved, f"drift{round_}")
            for mim, mid in reversed(moved):
                sources[mim] = mid
            start = start_codes()
    except (ramp.RampError, ValueError) as error:
        raise FitError(f"drift: {error}") from None
    ring = params["ring"]
    ring["drift_curve"] = [list(found[mim, sources[mim]]) for mim in BANDS]
    ring["drift_codes"] = {f"band{mim}": f"band{mim}_mid{sources[mim]}" for mim in BANDS}
    ring["drift_code_curves"] = {f"band{mim}_mid{mid}": list(curve) for (mim, mid), curve in found.items()}
    ring["drift_points"] = points
    # the ramp's own codes, and whether each was held
    ring["drift_ramp_codes"] = {f"band{mim}_mid{mid}": (mim, mid) in found for mim, mid in start}
    ring["drift_source"] = (f"model bench at {run.corner}, decks drift1 on: each code held at array code "
                            f"{decks.DRIFT_FINE} and one cell with vctrl at vdd/2 at "
                            f"{', '.join(f'{temp:g}' for temp in decks.DRIFT_TEMPS_C)} C, the whole deck at each "
                            "temperature; a quadratic of relative frequency through the three, in degrees from the "
                            "fit temperature, taken for the whole band from the code in drift_codes and for a code "
                            "of drift_code_curves by the ramp")
    return params


# one band

def band_params(corner, vdd, temp, blocks, band, divider_delay_s, generator, carry_step_s=0.0, dither_step_s=0.0,
                control_tau_s=0.0, control_source="given by the caller (none when it gives zero)"):
    """Parameters for the band in use alone, from blocks_fit's sections and a local fit of the ring.

    band holds the coarse code (mim, mid), the array code and cells on of the fit point (array, cells), the vctrl
    that the fit is taken about (vctrl_v), the frequency there (frequency_hz), its first and second derivatives
    in vctrl (slope_hz_per_v, curve_hz_per_v2), and the steps of one array code and one cell (array_step_hz,
    cell_step_hz). The other bands are left unset, so a run on them fails. The time steps at a carry and a cell
    switch are the model bench's measurements; a caller that has none gives the model none, and likewise the
    control path's time constant.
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
            "fine_curvature_per_s": one(0.0),
            "fine_cubic_per_s2": one(0.0),
            "fine_mid_coupling_per_s": one(0.0),
            "source": f"band {mim} alone, fitted at mid {int(band['mid'])} around array code {int(band['array'])}; "
                      "the base holds that mid code, so no other mid code is fitted",
            **unfitted_ring(temp, carry_step_s, "given by the caller (none when it gives zero)", dither_step_s,
                            "given by the caller (none when it gives zero)", control_tau_s, control_source),
        },
        "divider": {"delay_s": float(divider_delay_s), "first_count": FIRST_COUNT,
                    "first_count_source": FIRST_COUNT_SOURCE},
        **{section: blocks[section] for section in ("pfd", "pump", "filter", "window")},
        "checks": blocks["checks"],
    })


# whole fit

def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def ring_params(run, bands, blocks, divider_delay, steps, source, control=None):
    """The parameter tree from the fitted bands, the blocks' sections, the time steps and the control path's
    decks.Control with the source line that names its run."""
    carry = worst([found["carry_s"] for found in steps.values()]) if steps else 0.0
    dither = worst([found["dither_s"] for found in steps.values()]) if steps else 0.0
    return Params({
        "generator": f"python3 -m khatune.model.fit --corner {run.corner} (do not edit)",
        "corner": run.corner,
        "vdd_v": run.vdd,
        "temp_c": run.temp,
        "reference_hz": decks.REFERENCE_HZ,
        "ring": {
            "vmid_v": blocks["vmid_v"],
            "dither_port": True,
            "dither_source": "dither cell measured on its own port",
            "period_base_s": [band["base"] for band in bands],
            "mid_weight_s": [band["mid"] for band in bands],
            "fine_weight_s": [band["fine"] for band in bands],
            "dither_weight_s": [band["cell"] for band in bands],
            "vctrl_gain": [band["gain"] for band in bands],
            "period_centre_s": [band["centre_period"] for band in bands],
            "period_curvature_per_s": [band["curvature"] for band in bands],
            "fine_curvature_per_s": [band["fine_curvature"] for band in bands],
            "fine_cubic_per_s2": [band["fine_cubic"] for band in bands],
            "fine_mid_coupling_per_s": [band["coupling"] for band in bands],
            **unfitted_ring(run.temp, carry, f"{source}: worst time step of one 127/128 crossing over the codes "
                            "checked", dither, f"{source}: worst time step of one dither cell toggled, over the codes "
                            "checked", *((control[0].tau, control[1]) if control else ())),
        },
        "divider": {"delay_s": float(divider_delay), "first_count": FIRST_COUNT,
                    "first_count_source": FIRST_COUNT_SOURCE},
        **{section: blocks[section] for section in ("pfd", "pump", "filter", "window")},
    })


def run_fit(corner, folder=None, log=sys.stderr, reuse=False):
    """Block runs at the corner, then the fit. With reuse the runs already in the folder are read again.

    Three rounds of decks: each band's centre held long, with the blocks deck; each band's holds, with time steps
    from the centre's period; then the checks and time steps at the codes in use that the first fit gives.
    """
    began = time.time()
    run = decks.setup(corner, folder, write=not reuse)
    if not decks.ring_has_dither():
        raise FitError("the ring has no dither port")
    vmid = run.vdd / 2
    cpu = {}

    def simulate(texts):
        if reuse:
            return {name: (run.folder / f"{name}.log").read_text() for name in texts}
        for name in texts:
            for path in run.folder.glob(f"{name}_*.raw"):
                path.unlink()
            for path in (run.folder / f"{name}.raw", run.folder / f"{name}.log"):
                path.unlink(missing_ok=True)
        return decks.run_all(run, texts, cpu)

    texts = {f"settle{mim}": decks.settle_deck(run, mim, f"settle{mim}") for mim in BANDS}
    texts["blocks"] = decks.blocks_deck(run)
    logs = simulate(texts)
    settled, ring_checks = {}, {}
    for mim in BANDS:
        early, late, before, vmid_found = decks.settle_read(run.folder / f"settle{mim}.raw", run.vdd, mim)
        if abs(vmid_found - vmid) > 0.01 * run.vdd:
            raise FitError(f"settle{mim}: vmid is {vmid_found:.4g} V at the operating point, not vdd/2")
        try:
            settled[mim] = (early, settle_scale(early, late, before))
        except FitError as error:
            raise FitError(f"settle{mim}: {error}") from None
        ring_checks[f"band{mim}"] = {"settle_scale": settled[mim][1], "settled_hz": 1 / late}
    blocks = blocks_fit(run.folder, logs["blocks"], run.vdd)
    print(f"first round: {time.time() - began:.0f} s wall", file=log)

    holds = decks.fit_holds(vmid)
    simulate({f"holds{mim}": decks.hold_deck(run, mim, holds, settled[mim][0], f"holds{mim}") for mim in BANDS})
    bands = []
    for mim in BANDS:
        periods = decks.hold_periods(run.folder, f"holds{mim}", holds, settled[mim][0], run.vdd)
        band = ring_band(periods, settled[mim][1])
        bands.append(band)
        ring_checks[f"band{mim}"] |= band["checks"] | {"centre_hz": band["centre_hz"]}
    print(f"second round: {time.time() - began:.0f} s wall", file=log)

    # the codes in use and the checks there come from this first fit, which has no time steps yet
    first = ring_params(run, bands, blocks, 0.0, {}, "none")
    analog = Analog(first)
    codes = step_codes(first)
    texts = {}
    for mim, mid in codes.items():
        holds = decks.check_holds(mid, vmid)
        period = settled[mim][0] * analog.code_frequency(mim, 32, 128, 1) / analog.code_frequency(mim, mid, 128, 1)
        # the switches' phases step by a sixteenth of the settled period, which the first fit gives
        switching = decks.Switching(1 / analog.code_frequency(mim, mid, 127, 1))
        texts[f"checks{mim}"] = (holds, period, switching,
                                 decks.check_deck(run, mim, mid, holds, period, switching, f"checks{mim}"))
    control_mim, control_mid = control_code(first)
    control_period = 1 / analog.code_frequency(control_mim, control_mid, 127, 1)
    texts["control"] = (decks.control_deck(run, control_mim, control_mid, control_period, "control"),)
    simulate({name: entry[-1] for name, entry in texts.items()})
    held = decks.control_read(run.folder / "control.raw", run.vdd)
    control = (held, control_source(held, f"model bench at {run.corner}, deck control at band {control_mim} mid "
                                            f"{control_mid}"))
    steps, step_figures, repeats, delays = {}, {}, {}, []
    for mim, mid in codes.items():
        holds, period, switching, _ = texts[f"checks{mim}"]
        periods = decks.hold_periods(run.folder, f"checks{mim}", holds, period, run.vdd)
        step_figures |= step_checks(first, mim, mid, periods, settled[mim][1])
        repeats[mim] = {"mid": mid, "error_pct": step_repeat(periods)}
        found = decks.switch_read(run.folder / f"checks{mim}_switch.raw", switching, run.vdd)
        edges, counts = found.divider_counts
        if edges != counts * (8 + decks.DIVIDER_P):
            raise FitError(f"checks{mim}: the divider counted {edges} ring edges in {counts} periods, "
                           f"not {8 + decks.DIVIDER_P} each")
        steps[mim] = {"mid": mid, "carry_s": found.carry_mean, "dither_s": found.dither_mean,
                      "carry_each_s": found.carry, "carry_phases": found.carry_phases,
                      "dither_each_s": found.dither, "dither_phases": found.dither_phases}
        delays.append(found.divider_delay)
    print(f"third round: {time.time() - began:.0f} s wall", file=log)

    source = f"model bench at {run.corner}, checks{'/'.join(str(mim) for mim in codes)}"
    params = ring_params(run, bands, blocks, float(np.median(delays)), steps, source, control)
    params["checks"] = {"ring": ring_checks, **blocks["checks"], "steps": step_figures,
                        "step_repeats": repeats, "time_steps": steps,
                        "divider_delay_spread_s": float(np.ptp(delays)),
                        "control": {"mim": control_mim, "mid": control_mid, **dataclasses.asdict(held)}}
    drift_fit(run, params, simulate)
    print(f"drift round: {time.time() - began:.0f} s wall", file=log)
    if reuse:
        params["generator"] = (f"python3 -m khatune.model.fit --corner {run.corner} --folder "
                               f"{os.path.relpath(run.folder, decks.ROOT)} --reuse (do not edit), from the block runs "
                               "already in that folder")
    params["run"] = {"folder": os.path.relpath(run.folder, decks.ROOT), "wall_s": time.time() - began,
                     "deck_cpu_s": cpu}
    return params


def control_fit(corner, path, folder=None, ring=None):
    """The parameter file at path with the control path measured again at the corner, at the code that its own ring
    puts nearest CONTROL_HZ; ring names a ring netlist (an extraction) in place of the schematic."""
    try:
        params = Params(json.loads(Path(path).read_text()))
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"{path}: {error}") from None
    if params.get("corner") != corner:
        raise FitError(f"{path} holds the corner {params.get('corner')!r}, not {corner}")
    # a file written before the control path was measured has no time constant yet, which the code choice ignores
    params["ring"].setdefault("control_tau_s", 0.0)
    check(params)
    run = decks.setup(corner, folder or decks.ROOT / "build" / "run" / f"control-{corner}")
    if ring is not None:
        text = run.netlist.read_text().replace(f'"{decks.ROOT}/circuits/ring.spice"', f'"{Path(ring).resolve()}"')
        if str(Path(ring).resolve()) not in text:
            raise FitError(f"{run.netlist} includes no schematic ring to replace with {ring}")
        run.netlist.write_text(text)
    mim, mid = control_code(params)
    held = decks.control_run(run, mim, mid, 1 / Analog(params).code_frequency(mim, mid, 127, 1))
    command = f"python3 -m khatune.model.fit --corner {corner} --control" + (f" --ring {ring}" if ring else "")
    params["ring"]["control_tau_s"] = held.tau
    params["ring"]["control_source"] = control_source(
        held, f"{command}, run folder {os.path.relpath(run.folder, decks.ROOT)}, band {mim} mid {mid}, "
              f"{'the ring ' + ring if ring else 'the schematic ring'}")
    params.setdefault("checks", {})["control"] = {"mim": mim, "mid": mid, **dataclasses.asdict(held)}
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit the model to block measurements at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--folder", help="run folder (default build/run/model-CORNER)")
    parser.add_argument("--reuse", action="store_true", help="fit again from the runs already in the folder")
    parser.add_argument("--control", action="store_true",
                        help="measure the control path alone and write its time constant into the file at --out")
    parser.add_argument("--ring", help="with --control, a ring netlist in place of the schematic")
    arguments = parser.parse_args(argv)
    if arguments.ring and not arguments.control:
        parser.error("--ring goes with --control")
    try:
        if arguments.control:
            params = control_fit(arguments.corner, arguments.out, arguments.folder, arguments.ring)
        else:
            params = run_fit(arguments.corner, arguments.folder, reuse=arguments.reuse)
    except (OSError, decks.DeckError, FitError, spice.SimulationError, measure.MeasureError, raw.RawError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    save_params(params, Path(arguments.out))
    print(f"wrote {arguments.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
