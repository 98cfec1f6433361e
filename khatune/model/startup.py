"""The loop from its close on a channel, with the codes that the start-up sequence leaves, for the lock time."""

import dataclasses

import numpy as np

from khatune.model import figures, fit, kernel, mash
from khatune.model.analog import Analog


@dataclasses.dataclass
class Close:
    mim: int
    mid: int
    fine_word: int
    slow_search: bool
    wide: np.ndarray
    phase_error_s: np.ndarray
    vctrl: np.ndarray


def search_codes(analog, frequency, word):
    """(mim, mid, every trial slow) for a target: the band of fit.search_band and the mid code on it whose ring, at
    vmid with the array at the word's code less one and one cell on, lies nearest the target. Every trial of the
    mid search is slow when mid code 1 is still slower than the target."""
    mim = fit.search_band(analog, frequency)
    array = max((word >> 8) - 1, 0)
    rates = np.array([analog.code_frequency(mim, mid, array, 1) for mid in range(64)])
    mid = int(np.argmin(np.abs(rates - frequency)))
    return mim, mid, bool(rates[1] < frequency)


def close_run(params, ratio, word, cycles):
    """The model from the loop-close edge for cycles reference periods. The period before it holds the loop open
    with the detector and divider in reset; from the close the modulators run from their reset, the detector is
    released just after the close edge and the divider restarts."""
    analog = Analog(params, temp_c=params["ring"]["temp_fit_c"])
    mim, mid, slow = search_codes(analog, ratio * params.reference_hz, word)
    n_int, fraction = figures.split_ratio(ratio)
    fine, dith = mash.fine_dither(word, cycles)

    rows = np.zeros((cycles + 1, 8), dtype=np.int64)
    rows[:, kernel.MIM] = mim
    rows[:, kernel.MID] = mid
    rows[0, [kernel.FINE, kernel.DITH, kernel.P, kernel.HOLD, kernel.PFD_ENABLE, kernel.DIVIDER_RESET]] = [
        max((word >> 8) - 1, 0), 1, n_int - 8, 1, 0, 1]
    rows[1:, kernel.FINE] = fine
    rows[1:, kernel.DITH] = dith
    rows[1:, kernel.P] = mash.divider_moduli(n_int, fraction, cycles)
    rows[1:, kernel.PFD_ENABLE] = 1
    rows[1, kernel.PFD_ENABLE] = kernel.RELEASE_AFTER_REFERENCE
    _, out, _ = analog.run(rows)
    out = out[1:]
    return Close(mim, mid, word, slow, out[:, kernel.OUT_WIDE].astype(bool), out[:, kernel.OUT_PHASE_ERROR],
                 out[:, kernel.OUT_VCTRL])
