"""Python twins of the modulator RTL (mash11, divider_modulus, fine_dither), cycle for cycle."""

import numpy as np

SEED = 0x5AB3


def mash11(fraction, width, cycles):
    """Output of mash11 at each falling reference edge after reset, the first value being the one registered
    at the first edge."""
    mask = (1 << width) - 1
    lfsr, stage1, stage2, carry2_last = SEED, 0, 0, 0
    out = np.zeros(cycles, dtype=np.int64)
    for cycle in range(cycles):
        dither = lfsr & 1
        if fraction:
            sum1 = stage1 + fraction + dither
            sum2 = stage2 + (sum1 & mask)
            carry1, carry2 = sum1 >> width, sum2 >> width
            out[cycle] = carry1 + carry2 - carry2_last
            stage1, stage2, carry2_last = sum1 & mask, sum2 & mask, carry2
        else:
            stage1 = stage2 = carry2_last = 0
            out[cycle] = 0
        lfsr = ((lfsr << 1) & 0x7FFF) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)
    return out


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
