"""Tones and spurs from sampled phase, and the closed-loop response's corner figures."""

import numpy as np
from scipy.special import jv


class SpectrumError(ValueError):
    pass


def _checked(times, values, least=8):
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise SpectrumError(f"times and values differ in shape: {times.shape} and {values.shape}")
    if len(times) < least:
        raise SpectrumError(f"{len(times)} samples, {least} at least are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise SpectrumError("the samples hold values that are not finite")
    if np.any(np.diff(times) <= 0):
        raise SpectrumError("times do not rise from sample to sample")
    return times, values


def tone(times, values, frequency):
    """Peak amplitude of the sinusoid at frequency in values, fitted by least squares beside an offset and a
    straight line. The samples must cover two periods of the tone at least."""
    times, values = _checked(times, values)
    if frequency <= 0 or (times[-1] - times[0]) * frequency < 2:
        raise SpectrumError("the samples cover less than two periods of the tone")
    centred = times - times.mean()
    angle = 2 * np.pi * frequency * centred
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(centred), centred / np.ptp(centred)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(np.hypot(coefficients[0], coefficients[1]))


def sideband_dbc(times, phase_cycles, frequency):
    """Level of one sideband at frequency from the carrier, for phase in cycles sampled at times."""
    amplitude = 2 * np.pi * tone(times, phase_cycles, frequency)
    return float(20 * np.log10(jv(1, amplitude) / jv(0, amplitude)))


def fm_sideband_dbc(step_hz, toggle_hz):
    """Expected sideband of a frequency toggled by step_hz as a square wave at toggle_hz."""
    return float(20 * np.log10(step_hz / (np.pi * toggle_hz)))


FLATTOP = np.array([0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368])


def phase_spectrum(phase_cycles, sample_hz):
    """(offset frequencies, sideband level in dBc) of excess phase sampled evenly; a straight line is taken
    out first, and a flat-top window keeps a tone's level between bins."""
    phase = np.asarray(phase_cycles, dtype=float)
    if phase.ndim != 1 or len(phase) < 64:
        raise SpectrumError("a spectrum needs 64 samples at least")
    if not np.all(np.isfinite(phase)):
        raise SpectrumError("the phase holds values that are not finite")
    if not sample_hz > 0:
        raise SpectrumError("the sample rate must be positive")
    index = np.arange(len(phase))
    radians = 2 * np.pi * (phase - np.polyval(np.polyfit(index, phase, 1), index))
    angle = 2 * np.pi * index / len(phase)
    window = sum(((-1) ** order) * weight * np.cos(order * angle) for order, weight in enumerate(FLATTOP))
    spectrum = np.fft.rfft(radians * window)
    amplitude = 2 * np.abs(spectrum) / np.sum(window)
    frequency = np.fft.rfftfreq(len(phase), 1 / sample_hz)
    with np.errstate(divide="ignore"):
        level = 20 * np.log10(amplitude[1:] / 2)
    return frequency[1:], level


def largest_spur(frequency, level, lowest_hz, highest_hz=np.inf):
    """(offset, dBc) of the largest line between lowest_hz and highest_hz."""
    frequency, level = np.asarray(frequency, dtype=float), np.asarray(level, dtype=float)
    if frequency.shape != level.shape or frequency.ndim != 1:
        raise SpectrumError("frequency and level differ in shape")
    inside = np.flatnonzero((frequency >= lowest_hz) & (frequency <= highest_hz))
    if len(inside) == 0:
        raise SpectrumError(f"no line lies between {lowest_hz:g} and {highest_hz:g} Hz")
    best = inside[np.argmax(level[inside])]
    return float(frequency[best]), float(level[best])


def largest_line(frequency, level, lowest_hz, highest_hz=np.inf, prominence_db=6.0, span=64):
    """(offset, dBc, True) of the largest line between lowest_hz and highest_hz: a local maximum that stands
    prominence_db over the median of the span bins either side of it. With no such line the largest bin is
    returned, flagged False, so that a noise floor is never taken for less than it is."""
    frequency, level = np.asarray(frequency, dtype=float), np.asarray(level, dtype=float)
    if frequency.shape != level.shape or frequency.ndim != 1:
        raise SpectrumError("frequency and level differ in shape")
    inside = np.flatnonzero((frequency >= lowest_hz) & (frequency <= highest_hz))
    if len(inside) == 0:
        raise SpectrumError(f"no line lies between {lowest_hz:g} and {highest_hz:g} Hz")
    lines = []
    for index in inside:
        left, right = max(index - span, 0), min(index + span + 1, len(level))
        if level[index] < np.max(level[max(index - 3, 0):index + 4]):
            continue
        around = np.concatenate([level[left:max(index - 6, left)], level[min(index + 7, right):right]])
        if len(around) and level[index] - np.median(around) >= prominence_db:
            lines.append(index)
    if not lines:
        best = inside[np.argmax(level[inside])]
        return float(frequency[best]), float(level[best]), False
    best = max(lines, key=lambda index: level[index])
    return float(frequency[best]), float(level[best]), True


def response_corners(frequency, magnitude_db):
    """(-3 dB bandwidth, peaking) of a closed-loop magnitude that starts flat at 0 dB."""
    frequency, magnitude_db = np.asarray(frequency, dtype=float), np.asarray(magnitude_db, dtype=float)
    if frequency.shape != magnitude_db.shape or len(frequency) < 3 or np.any(np.diff(frequency) <= 0):
        raise SpectrumError("the response needs rising frequencies, matching its magnitudes")
    if not np.all(np.isfinite(magnitude_db)):
        raise SpectrumError("the response holds values that are not finite")
    if abs(magnitude_db[0]) > 0.1:
        raise SpectrumError(f"the response starts at {magnitude_db[0]:.2f} dB, not flat at 0 dB")
    below = np.flatnonzero(magnitude_db < -3)
    if len(below) == 0 or below[0] == 0:
        raise SpectrumError("the response never falls through -3 dB")
    k = below[0]
    # log-frequency interpolation across the crossing
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = magnitude_db[k - 1], magnitude_db[k]
    bandwidth = float(np.exp(x0 + (-3 - y0) * (x1 - x0) / (y1 - y0)))
    return bandwidth, float(max(0.0, np.max(magnitude_db)))
