"""Edge times, frequency, phase error, power and the lock decision, from simulated waveforms.

Phase error is t_div - t_ref: positive when the divider lags the reference, which the detector answers with up pulses.
"""

import dataclasses

import numpy as np

LOCK_PPM = 100
SETTLE_S = 50e-12
LEAST_CYCLES = 50


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if len(time) < 2:
        raise MeasureError("a waveform needs two points at least")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not rise from point to point")
    return time, value


def rising_edges(time, value, low, high):
    """Times at which value rises through (low + high) / 2, having been at or below low before and reaching high after."""
    time, value = _checked(time, value)
    if not low < high:
        raise MeasureError(f"the low threshold {low} is not below the high one {high}")
    middle = (low + high) / 2
    state = np.where(value >= high, 1, np.where(value <= low, -1, 0))
    marked = np.flatnonzero(state)
    if len(marked) == 0:
        return np.array([])
    held = state[marked]
    turns = np.flatnonzero((held[:-1] == -1) & (held[1:] == 1))
    edges = []
    for turn in turns:
        start, stop = marked[turn], marked[turn + 1]
        span = value[start:stop + 1]
        below = np.flatnonzero(span < middle)
        k = start + below[-1]
        t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
        edges.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def frequency(edges):
    """Mean frequency of a run of rising edges."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("a frequency needs two edges at least")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def mean_period(edges):
    """Least-squares slope of edge time against edge count."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise MeasureError("a mean period needs three edges at least")
    return np.polyfit(np.arange(len(edges)), edges, 1)[0]


@dataclasses.dataclass
class Pairing:
    reference: np.ndarray
    divider: np.ndarray
    slips: int

    @property
    def errors(self):
        return self.divider - self.reference


def pair(reference, divider, period, start, stop, end):
    """Each reference edge in [start, stop] with the one divider edge within half a period of it.

    A reference edge with no divider edge or with two, and a divider edge that no reference edge claims, count as slips.
    end is the time of the waveforms' last sample.
    """
    reference, divider = np.asarray(reference, dtype=float), np.asarray(divider, dtype=float)
    if period <= 0:
        raise MeasureError("the period must be positive")
    if stop > end:
        raise MeasureError(f"the window ends at {stop:g} s, after the waveform, which ends at {end:g} s")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(divider) <= 0):
        raise MeasureError("edges are not in time order")
    chosen = reference[(reference >= start + period / 2) & (reference <= stop - period / 2)]
    if len(chosen) < 2:
        raise MeasureError("fewer than two reference edges lie in the window")
    lower, upper = chosen - period / 2, chosen + period / 2
    first = np.searchsorted(divider, lower, side="left")
    last = np.searchsorted(divider, upper, side="left")
    count = last - first
    good = count == 1
    inside = divider[(divider >= lower[0]) & (divider < upper[-1])]
    slips = int(np.sum(~good)) + max(0, len(inside) - int(np.sum(count)))
    return Pairing(chosen[good], divider[first[good]], slips)


def pattern_means(reference, errors, period, cycles):
    """(centres, means) of the phase error over every run of cycles consecutive paired reference edges.

    reference and errors are a pairing's edges and phase errors, and the centre is the middle of each run's edges.
    Over a whole fraction pattern the modulator's sawtooth averages out. A run that misses an edge fails, and so does
    a waveform shorter than one run.
    """
    reference, errors = np.asarray(reference, dtype=float), np.asarray(errors, dtype=float)
    if reference.ndim != 1 or reference.shape != errors.shape:
        raise MeasureError(f"edges and errors differ in shape: {reference.shape} and {errors.shape}")
    if not (period > 0 and cycles >= 1):
        raise MeasureError("the period and the cycle count must be positive")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(errors))):
        raise MeasureError("the edges or errors hold values that are not finite")
    if len(reference) < cycles:
        raise MeasureError(f"{len(reference)} paired edges, fewer than one run of {cycles}")
    if np.any(np.abs(np.diff(reference) - period) > period / 4):
        raise MeasureError("a reference cycle has no paired edge, or the edges are out of order")
    sums = np.concatenate([[0.0], np.cumsum(errors)])
    means = (sums[cycles:] - sums[:-cycles]) / cycles
    centres = (reference[cycles - 1:] + reference[:len(reference) - cycles + 1]) / 2
    return centres, means


@dataclasses.dataclass
class Lock:
    locked: bool
    static_phase_error: float
    period_error_ppm: float
    settle_change: float
    slips: int
    cycles: int

    def reasons(self):
        found = []
        if self.slips:
            found.append(f"{self.slips} cycle slips")
        if self.cycles < LEAST_CYCLES:
            found.append(f"only {self.cycles} paired cycles")
        if not abs(self.period_error_ppm) <= LOCK_PPM:
            found.append(f"mean divider period {self.period_error_ppm:+.1f} ppm from the reference")
        if not abs(self.settle_change) <= SETTLE_S:
            found.append(f"mean phase error moved {self.settle_change * 1e12:+.1f} ps between the window's halves")
        return found


def lock(reference, divider, start, stop, end):
    """The lock decision over [start, stop] from reference and divider rising edges; end is the last sample's time.

    Locked means no slip, the divider's mean period (least squares over its edges) within LOCK_PPM of the reference's,
    and a mean phase error that moved by no more than SETTLE_S between the window's two halves.
    """
    reference = np.asarray(reference, dtype=float)
    inside = reference[(reference >= start) & (reference <= stop)]
    period = mean_period(inside)
    pairing = pair(reference, divider, period, start, stop, end)
    cycles = len(pairing.reference)
    if cycles < 3:
        return Lock(False, float("nan"), float("nan"), float("nan"), pairing.slips, cycles)
    index = np.rint((pairing.reference - pairing.reference[0]) / period)
    divider_period = np.polyfit(index, pairing.divider, 1)[0]
    reference_period = np.polyfit(index, pairing.reference, 1)[0]
    errors = pairing.errors
    middle = (pairing.reference[0] + pairing.reference[-1]) / 2
    early, late = errors[pairing.reference < middle], errors[pairing.reference >= middle]
    change = late.mean() - early.mean() if len(early) and len(late) else float("nan")
    result = Lock(False, float(errors.mean()), float((divider_period / reference_period - 1) * 1e6), float(change),
                  pairing.slips, cycles)
    result.locked = not result.reasons()
    return result


def power(time, volts, amps, start, stop):
    """Mean of volts * amps over [start, stop], with the ends interpolated. amps is the current that the supply delivers."""
    time, volts = _checked(time, volts)
    _, amps = _checked(time, amps)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s is not inside the run, {time[0]:g} to {time[-1]:g} s")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    watts = np.interp(grid, time, volts) * np.interp(grid, time, amps)
    return float(np.sum((watts[1:] + watts[:-1]) / 2 * np.diff(grid)) / (stop - start))


def sample(time, value, at):
    """value at one instant, linearly interpolated; an instant outside the run fails."""
    time, value = _checked(time, value)
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(at, time, value))


def code_at(time, bits, at, vdd):
    """Binary value of logic lines (most significant first) at one instant, each read against vdd/2."""
    code = 0
    for line in bits:
        level = sample(time, line, at)
        if 0.3 * vdd < level < 0.7 * vdd:
            raise MeasureError(f"a logic line is at {level:.3g} V at {at:g} s, between levels")
        code = 2 * code + int(level >= vdd / 2)
    return code


def counts_between(divider, oscillator):
    """Number of oscillator edges in each interval (d[k], d[k+1]] of the divider's edges."""
    divider, oscillator = np.asarray(divider, dtype=float), np.asarray(oscillator, dtype=float)
    if len(divider) < 2:
        raise MeasureError("counting needs two divider edges at least")
    if np.any(np.diff(divider) <= 0) or np.any(np.diff(oscillator) <= 0):
        raise MeasureError("edges are not in time order")
    if not len(oscillator) or oscillator[0] > divider[0] or oscillator[-1] < divider[-1]:
        raise MeasureError("the oscillator's edges do not span the divider's")
    return [int(count) for count in np.diff(np.searchsorted(oscillator, divider, side="right"))]


def filter_charge(time, voltages, capacitances, start, stop):
    """Charge taken up by a filter between two instants, the sum over its nodes of C times the change of voltage."""
    total = 0.0
    for node, capacitance in capacitances.items():
        if node not in voltages:
            raise MeasureError(f"no waveform of {node}")
        total += capacitance * (sample(time, voltages[node], stop) - sample(time, voltages[node], start))
    return total


@dataclasses.dataclass
class Agreement:
    reference: np.ndarray
    run: np.ndarray
    model: np.ndarray
    step: float

    @property
    def difference(self):
        return self.model - self.run

    @property
    def worst_pct(self):
        return float(100 * np.max(np.abs(self.difference)) / self.step)

    def at(self, offset):
        """(run, model) phase errors of the reference edge nearest offset after the first one."""
        index = int(np.argmin(np.abs(self.reference - self.reference[0] - offset)))
        return float(self.run[index]), float(self.model[index])


def step_agreement(reference, divider, model_errors, first, period, span, step, end):
    """A run's phase error at each reference edge from first to span after it, against the model's, relative to step.

    model_errors holds the model's phase error (t_div - t_ref) of one reference cycle each, the first for the reference
    edge at first. Every reference edge of the window must hold exactly one divider edge, and the model must give a
    finite error for each of them. end is the time of the waveforms' last sample.
    """
    reference, divider = np.asarray(reference, dtype=float), np.asarray(divider, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if not (period > 0 and step > 0 and span >= period):
        raise MeasureError("the period, the step and the window must be positive, the window a period at least")
    count = int(round(span / period)) + 1
    chosen = reference[reference >= first - period / 2][:count]
    if len(chosen) < count:
        raise MeasureError(f"{len(chosen)} reference edges follow {first:g} s, not the {count} of the window")
    if abs(chosen[0] - first) > period / 4 or np.any(np.abs(np.diff(chosen) - period) > 1e-3 * period):
        raise MeasureError("the reference edges of the window are not one period apart from the first")
    pairing = pair(reference, divider, period, chosen[0] - period / 2, chosen[-1] + period / 2, end)
    if pairing.slips or len(pairing.reference) != count:
        raise MeasureError(f"{pairing.slips} cycle slips in the window of {count} reference cycles")
    if model_errors.ndim != 1 or len(model_errors) < count:
        raise MeasureError(f"the model gives {model_errors.size} phase errors, not the {count} of the window")
    if not np.all(np.isfinite(model_errors[:count])):
        raise MeasureError("the model gives no divider edge near a reference edge of the window")
    return Agreement(pairing.reference, pairing.errors, model_errors[:count], step)
