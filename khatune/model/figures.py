"""The model's figures: channel codes, fine sideband, spurs, closed-loop response and the phase-step run."""

import dataclasses

import numpy as np

from khatune.model import kernel, mash, spectrum
from khatune.model.analog import Analog

FRACTION_BITS = 16
SPUR_CHANNELS = (9.0, 10 + 1 / 256, 10 + 1 / 128, 10.02, 10.5, 12.0)
SPUR_MISMATCH = 0.02
SPUR_SETTLE_CYCLES = 1500
SPUR_CYCLES = 16384
SPUR_SAMPLES = 16
SPUR_LOWEST_HZ = 200e3
TOGGLE_HZ = 25e6
TOGGLE_CYCLES = 400
TOGGLE_SKIP = 20
TOGGLE_SAMPLES = 32
BANDWIDTH_CHANNELS = (9.0, 10.0, 10.5, 12.0)
BANDWIDTH_LIMITS_HZ = (1.2e6, 5e6)


@dataclasses.dataclass
class Codes:
    mim: int
    mid: int
    fine_word: int


def split_ratio(ratio):
    """(integer part, 16-bit fraction) of a divider ratio."""
    n_int = int(np.floor(ratio))
    fraction = int(round((ratio - n_int) * (1 << FRACTION_BITS)))
    if fraction == 1 << FRACTION_BITS:
        n_int, fraction = n_int + 1, 0
    return n_int, fraction


def effective_periods(analog, temp_c=None):
    """Ring period at vmid for every (mim, mid, effective fine code 1 to 253): array code - 1 and one cell, at
    temp_c (default the fit temperature)."""
    codes = np.arange(1, 254)
    periods = np.empty((4, 64, len(codes)))
    for mim in range(4):
        for mid in range(64):
            periods[mim, mid] = [1 / analog.code_frequency(mim, mid, code - 1, 1) for code in codes]
    if temp_c is not None and temp_c != analog.params["ring"]["temp_fit_c"]:
        for mim in analog.params["ring"].get("bands", range(4)):
            for mid in range(64):
                periods[mim, mid] /= analog.drift_ratio(mim, temp_c, mid)
    return codes, periods


class OutOfReach(ValueError):
    pass


def channel_codes(analog, frequency_hz, temp_c=None):
    """The coarse code and fine word that put the ring on frequency_hz with vctrl at vmid, the fine code
    nearest the middle of its range, as calibration and tracking would leave them; temp_c (default the fit
    temperature) is the ring's temperature."""
    codes, periods = effective_periods(analog, temp_c)
    target = 1 / frequency_hz
    best = None
    for mim in range(4):
        for mid in range(64):
            row = periods[mim, mid]
            if not row[0] <= target <= row[-1]:
                continue
            k = int(np.searchsorted(row, target)) - 1
            k = min(max(k, 0), len(row) - 2)
            code = codes[k] + (target - row[k]) / (row[k + 1] - row[k])
            if best is None or abs(code - 128) < abs(best[2] - 128):
                best = (mim, mid, code)
    if best is None:
        raise OutOfReach(f"no code of the ring reaches {frequency_hz / 1e9:.4f} GHz at vmid")
    mim, mid, code = best
    word = int(round(code * 256))
    return Codes(mim, mid, min(max(word, 256), 253 * 256 + 255))


def _rows(codes, fine, dith, moduli, pfd_enable=None):
    count = len(moduli)
    rows = np.zeros((count, 8), dtype=np.int64)
    rows[:, kernel.MIM] = codes.mim
    rows[:, kernel.MID] = codes.mid
    rows[:, kernel.FINE] = fine
    rows[:, kernel.DITH] = dith
    rows[:, kernel.P] = np.asarray(moduli) - 8
    rows[:, kernel.PFD_ENABLE] = 1 if pfd_enable is None else pfd_enable
    return rows


def step_run(params, ratio, moduli, start_error_s, codes=None, vctrl=None, vc1=None, temp_c=None):
    """The model's outputs, one row a reference cycle (kernel.OUT_*), started on the channel ratio with the given
    codes and filter voltages (default: the channel's codes with vctrl and vc1 at vmid), the divider moduli of
    moduli (one a reference cycle, 8 to 15) and a first divider edge start_error_s from the first reference edge.
    The fine word is dithered by the fine modulator's twin from its reset."""
    moduli = np.asarray(moduli, dtype=np.int64)
    if moduli.ndim != 1 or len(moduli) < 1:
        raise ValueError("moduli must be a sequence of divider moduli, 8 to 15")
    analog = Analog(params, temp_c=params["ring"]["temp_fit_c"] if temp_c is None else temp_c)
    codes = codes or channel_codes(analog, ratio * params.reference_hz)
    fine, dith = mash.fine_dither(codes.fine_word, len(moduli) + 1)
    return _started(analog, codes, np.concatenate([[moduli[0]], moduli]), fine, dith, start_error_s, vctrl, vc1)


def sequence_run(params, codes, moduli, fine, dith, start_error_s, vctrl=None, vc1=None, vin=None, temp_c=None):
    """step_run driven by a recorded run's modulators: moduli, array codes and dither cells on, one a reference
    cycle from the cycle before the first compared reference edge (whose p the divider takes at that edge's end
    of count), and the filter's three voltages at the start (default vmid, vin at vctrl)."""
    analog = Analog(params, temp_c=params["ring"]["temp_fit_c"] if temp_c is None else temp_c)
    if not len(moduli) == len(fine) == len(dith) or len(moduli) < 2:
        raise ValueError("moduli, fine and dith must give one value each for two reference cycles at least")
    return _started(analog, codes, np.asarray(moduli), np.asarray(fine), np.asarray(dith), start_error_s, vctrl,
                    vc1, vin)


def _started(analog, codes, moduli, fine, dith, start_error_s, vctrl, vc1, vin=None):
    """Outputs from the second cycle of the rows on, the first divider edge placed start_error_s after the second
    reference edge."""
    params = analog.params
    moduli = np.asarray(moduli, dtype=np.int64)
    if moduli.ndim != 1 or np.any((moduli < 8) | (moduli > 15)):
        raise ValueError("moduli must be a sequence of divider moduli, 8 to 15")
    if not -analog.period / 2 < start_error_s < analog.period / 2:
        raise ValueError(f"a start error of {start_error_s:g} s is not within half a reference period")
    vctrl = analog.vmid if vctrl is None else vctrl
    analog.set_voltages(vctrl, analog.vmid if vc1 is None else vc1, vctrl if vin is None else vin)
    rows = _rows(codes, fine, dith, moduli)
    rows[0, kernel.PFD_ENABLE] = kernel.RELEASE_AFTER_REFERENCE

    # the divider's next end of count is placed so that its edge lands start_error_s from the second reference
    # edge, with the detector released just after the first; the pump moves the ring before that edge when the
    # divider lags, so the place is corrected on trial runs
    state = analog.state
    state[kernel.PHI] = 0.0
    state[kernel.DIV_ACTIVE] = 1.0
    state[kernel.PREV_FINE] = fine[0]
    state[kernel.PREV_DITH] = dith[0]
    frequency = analog.code_frequency(codes.mim, codes.mid, fine[0], dith[0])
    target = frequency * (analog.period + start_error_s - params["divider"]["delay_s"])
    if not target > 0:
        raise ValueError("the start error leaves no room for the divider's delay")
    start = state.copy()
    for _ in range(4):
        analog.state = start.copy()
        analog.state[kernel.DIV_TARGET] = target
        _, out, _ = analog.run(rows[:2])
        miss = out[1, kernel.OUT_PHASE_ERROR] - start_error_s
        if not np.isfinite(miss):
            raise ValueError("the first divider edge could not be placed")
        target -= frequency * miss
    analog.state = start.copy()
    analog.state[kernel.DIV_TARGET] = target
    _, out, _ = analog.run(rows)
    return out[1:]


def phase_step_response(params, ratio, moduli, start_error_s, codes=None, vctrl=None, vc1=None, temp_c=None):
    """Phase error (divider minus reference edge, seconds) per reference cycle of step_run."""
    return step_run(params, ratio, moduli, start_error_s, codes, vctrl, vc1, temp_c)[:, kernel.OUT_PHASE_ERROR]


def fine_sideband(params, ratio=10.0):
    """(sideband error in dB, measured dBc, expected dBc, step in Hz): the array code toggled by one step at
    TOGGLE_HZ, open loop with vctrl at vmid, against 20 log(step / (pi f_t))."""
    analog = Analog(params, temp_c=params["ring"]["temp_fit_c"], samples_per_cycle=TOGGLE_SAMPLES)
    codes = channel_codes(analog, ratio * params.reference_hz)
    low = (codes.fine_word >> 8) - 1
    step = analog.code_frequency(codes.mim, codes.mid, low, 1) - analog.code_frequency(codes.mim, codes.mid, low + 1, 1)
    half = int(round(params.reference_hz / TOGGLE_HZ / 2))
    fine = low + (np.arange(TOGGLE_CYCLES) // half) % 2
    rows = _rows(codes, fine, 1, np.full(TOGGLE_CYCLES, 10), pfd_enable=0)
    _, _, samples = analog.run(rows)
    times = (np.arange(TOGGLE_CYCLES)[:, None] + np.arange(TOGGLE_SAMPLES)[None, :] / TOGGLE_SAMPLES) * analog.period
    times, phase = times[TOGGLE_SKIP:].ravel(), samples[TOGGLE_SKIP:].ravel()
    measured = spectrum.sideband_dbc(times, phase - phase[0], TOGGLE_HZ)
    expected = spectrum.fm_sideband_dbc(step, TOGGLE_HZ)
    return measured - expected, measured, expected, step


def channel_spur(params, ratio, settle=SPUR_SETTLE_CYCLES, cycles=SPUR_CYCLES):
    """(offset, dBc, is a line) of the largest line in the ring's phase spectrum, in lock on ratio with both
    modulators."""
    analog = Analog(params, temp_c=params["ring"]["temp_fit_c"], samples_per_cycle=SPUR_SAMPLES)
    codes = channel_codes(analog, ratio * params.reference_hz)
    n_int, fraction = split_ratio(ratio)
    count = settle + cycles + 1
    fine, dith = mash.fine_dither(codes.fine_word, count)
    moduli = mash.divider_moduli(n_int, fraction, count) + 8
    analog.set_voltages(analog.vmid, analog.vmid)
    state = analog.state
    state[kernel.PHI] = 0.0
    state[kernel.DIV_TARGET] = analog.code_frequency(codes.mim, codes.mid, fine[0], dith[0]) * (
        analog.period - params["divider"]["delay_s"])
    state[kernel.PREV_FINE] = fine[0]
    state[kernel.PREV_DITH] = dith[0]
    rows = _rows(codes, fine, dith, moduli)
    rows[0, kernel.PFD_ENABLE] = kernel.RELEASE_AFTER_REFERENCE
    _, out, samples = analog.run(rows)
    errors = out[1 + settle:, kernel.OUT_PHASE_ERROR]
    if np.any(~np.isfinite(errors)) or np.max(np.abs(errors)) > analog.period / 4:
        raise ValueError(f"the model is not in lock on {ratio:.6f} after {settle} cycles")
    phase = samples[1 + settle:].ravel()
    frequency, level = spectrum.phase_spectrum(phase - phase[0], params.reference_hz * SPUR_SAMPLES)
    return spectrum.largest_line(frequency, level, SPUR_LOWEST_HZ)


def worst_spur(params, channels=SPUR_CHANNELS, mismatch=SPUR_MISMATCH):
    """(dBc, ratio, offset, mismatch, is a line) of the largest spur over the channels and both signs of the
    mismatch."""
    found = []
    for sign in (1, -1):
        varied = params.with_pump_mismatch(sign * mismatch)
        for ratio in channels:
            offset, level, line = channel_spur(varied, ratio)
            found.append((level, ratio, offset, sign * mismatch, line))
    return max(found)


@dataclasses.dataclass
class Loop:
    """The linear loop at a channel: open-loop gain, ring gain (Hz/V), pump current, the filter's transimpedance
    from its input to vctrl and the ring's control pole from vctrl to its frequency, at each frequency."""
    frequency: np.ndarray
    open_loop: np.ndarray
    kvco: float
    icp: float
    transimpedance: np.ndarray
    ratio: float
    control: np.ndarray


def linear_loop(params, ratio, frequency=None):
    """The loop at ratio: pump current at vmid, filter transimpedance, ring gain at the channel's codes behind the
    ring's control pole, the detector's half-period delay."""
    analog = Analog(params)
    codes = channel_codes(analog, ratio * params.reference_hz)
    fine, dith = (codes.fine_word >> 8) - 1, 1
    kvco = analog.code_frequency(codes.mim, codes.mid, fine, dith) * analog.vctrl_gain[codes.mim, 0]
    pump = params["pump"]
    icp = (np.interp(analog.vmid, pump["v"], pump["up_a"]) + np.interp(analog.vmid, pump["v"], pump["dn_a"])) / 2
    filt = params["filter"]
    frequency = np.logspace(4, 8, 2001) if frequency is None else np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    zin = 1 / (s * filt["c2_f"] + 1 / (filt["r1_ohm"] + 1 / (s * filt["c1_f"])) + 1 / (filt["r3_ohm"] + 1 / (s * filt["c3_f"])))
    transimpedance = zin / (1 + s * filt["r3_ohm"] * filt["c3_f"])
    control = 1 / (1 + s * analog.control_tau)
    open_loop = icp * transimpedance * control * kvco / (s * ratio) * np.exp(-s * analog.period / 2)
    return Loop(frequency, open_loop, float(kvco), float(icp), transimpedance, ratio, control)


def closed_loop(params, ratio, frequency=None):
    """(frequency, closed-loop magnitude in dB) of the linear loop at ratio."""
    loop = linear_loop(params, ratio, frequency)
    closed = loop.open_loop / (1 + loop.open_loop)
    return loop.frequency, 20 * np.log10(np.abs(closed))


def worst_bandwidth(corners, limits_hz=BANDWIDTH_LIMITS_HZ):
    """(ratio, (bandwidth, peaking)) of the channel whose bandwidth lies furthest from the middle of the limits,
    on a log scale."""
    middle = np.sqrt(limits_hz[0] * limits_hz[1])
    return max(corners.items(), key=lambda item: abs(np.log(item[1][0] / middle)))


def worst_peaking(corners):
    return max(corners.items(), key=lambda item: item[1][1])


def worst_magnitude(values):
    """(key, value) of the value furthest from zero."""
    return max(values.items(), key=lambda item: abs(item[1]))


def loop_corners(params, channels=BANDWIDTH_CHANNELS):
    """({ratio: (bandwidth Hz, peaking dB)}, [ratios that no code reaches]) over the channels."""
    corners, unreached = {}, []
    for ratio in channels:
        try:
            corners[ratio] = spectrum.response_corners(*closed_loop(params, ratio))
        except OutOfReach:
            unreached.append(ratio)
    return corners, unreached
