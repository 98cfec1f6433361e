"""Python twins of the modulator RTL (mash11, divider_modulus, fine_dither), cycle for cycle."""

import numpy as np
from numba import njit

SEED = 0x5AB3


@njit(cache=True)
def mash11_step(state, fraction, width):
    """One rising edge of mash11 on state (lfsr, stage1, stage2, carry2_last); returns the registered output."""
    mask = (1 << width) - 1
    lfsr = state[0]
    if fraction:
        sum1 = state[1] + fraction + (lfsr & 1)
        sum2 = state[2] + (sum1 & mask)
        carry2 = sum2 >> width
        out = (sum1 >> width) + carry2 - state[3]
        state[1], state[2], state[3] = sum1 & mask, sum2 & mask, carry2
    else:
        state[1] = state[2] = state[3] = 0
        out = 0
    state[0] = ((lfsr << 1) & 0x7FFF) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)
    return out


def mash11_state():
    return np.array([SEED, 0, 0, 0], dtype=np.int64)


@njit(cache=True)
def _mash11(state, fraction, width, cycles):
    out = np.zeros(cycles, dtype=np.int64)
    for cycle in range(cycles):
        out[cycle] = mash11_step(state, fraction, width)
    return out


def mash11(fraction, width, cycles):
    """Output of mash11 at each falling reference edge after reset, the first value being the one registered
    at the first edge."""
    return _mash11(mash11_state(), int(fraction), int(width), int(cycles))


def divider_moduli(n_int, fraction, cycles):
    """p from divider_modulus at each falling edge after start: registered from the mash output of the
    same edge's previous value, so the first p after start is n_int - 8."""
    mash = mash11(fraction, 16, cycles)
    modulus = n_int + np.concatenate([[0], mash[:-1]])
    return np.clip(modulus, 8, 15) - 8


def fine_dither(word, cycles):
    """(fine, dith) from fine_dither at each falling edge after start, dith as the count of cells on."""
    code = word >> 8
    fine = np.full(cycles, 0 if code == 0 else code - 1, dtype=np.int64)
    mash = mash11(word & 0xFF, 8, cycles)
    cells = np.concatenate([[0], mash[:-1]]) + 1
    return fine, cells
