"""Ring oscillator figures from edge times and measured frequencies: segment frequency, band overlap, fine steps at
the carries, temperature drift and fine reach."""

import numpy as np

from khatune.measure import MeasureError


def _vector(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < least:
        raise MeasureError(f"{name} needs {least} values at least, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds values that are not finite")
    return values


def segment_frequency(edges, start, stop, least_periods, multiple=1):
    """Frequency over whole periods from the first rising edge inside [start, stop], the count of periods rounded down
    to a multiple of multiple. A load that repeats every few cycles (a divider's first cell) then averages out."""
    edges = _vector(edges, "edges", 0)
    if not start < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    if multiple < 1 or least_periods < 1:
        raise MeasureError("the period count and its multiple must be positive")
    inside = edges[(edges >= start) & (edges <= stop)]
    periods = max(len(inside) - 1, 0) // multiple * multiple
    if periods < least_periods:
        raise MeasureError(f"{periods} whole periods between {start:g} and {stop:g} s, {least_periods} needed")
    return periods / (inside[periods] - inside[0])


def _whole_periods(edges, start, stop, multiple):
    edges = _vector(edges, "edges", 0)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    inside = edges[(edges >= start) & (edges <= stop)]
    periods = max(len(inside) - 1, 0) // multiple * multiple
    return periods, (inside[periods] - inside[0]) if periods else 0.0


def either_edge_frequency(rising, falling, start, stop, least_periods, multiple=1):
    """Frequency over whole periods inside [start, stop] from the rising or the falling edges, whichever give more
    periods (the rising ones on a tie). Counting from the first edge of either sign shortens the wait for a whole
    count by up to half a period."""
    if not start < stop:
        raise MeasureError(f"the window {start:g} to {stop:g} s is empty")
    if multiple < 1 or least_periods < 1:
        raise MeasureError("the period count and its multiple must be positive")
    counts = [_whole_periods(edges, start, stop, multiple) for edges in (rising, falling)]
    periods, span = max(counts, key=lambda count: count[0])
    if periods < least_periods:
        raise MeasureError(f"{periods} whole periods of either edge between {start:g} and {stop:g} s, "
                           f"{least_periods} needed")
    return periods / span


def either_edge_settle_ppm(rising, falling, start, stop, least_periods, multiple=1):
    """Frequency of the later half of the counted periods against the earlier half, in ppm, on the edges that
    either_edge_frequency counts; a settled segment reads near zero. Each half holds whole multiples."""
    if least_periods < 2 * multiple or least_periods % (2 * multiple):
        raise MeasureError(f"{least_periods} periods can't be split into two halves of whole multiples of {multiple}")
    counts = [_whole_periods(edges, start, stop, multiple) for edges in (rising, falling)]
    chosen = rising if counts[0][0] >= counts[1][0] else falling
    if max(counts[0][0], counts[1][0]) < least_periods:
        raise MeasureError(f"fewer than {least_periods} whole periods between {start:g} and {stop:g} s")
    inside = np.asarray(chosen, dtype=float)
    inside = inside[(inside >= start) & (inside <= stop)]
    half = least_periods // 2
    early = half / (inside[half] - inside[0])
    late = half / (inside[2 * half] - inside[half])
    return (late / early - 1) * 1e6


def settle_ppm(edges, start, stop, least_periods, multiple=1):
    """Frequency of the window's second half against its first half, in ppm; a settled segment reads near zero."""
    middle = (start + stop) / 2
    early = segment_frequency(edges, start, middle, least_periods, multiple)
    late = segment_frequency(edges, middle, stop, least_periods, multiple)
    return (late / early - 1) * 1e6


def overlap_pct(low, centre, high):
    """Overlap of each pair of neighbouring codes' ranges, as a percentage of the step between their centres.

    low, centre and high hold each code's frequency, in code order, at the lowest, middle and highest control voltage.
    A code whose frequency does not rise with the control voltage, or two codes with the same centre, raise.
    """
    low, centre, high = (_vector(values, name, 2) for values, name in ((low, "low"), (centre, "centre"), (high, "high")))
    if not len(low) == len(centre) == len(high):
        raise MeasureError(f"{len(low)}, {len(centre)} and {len(high)} codes at the three control voltages")
    if np.any(~((low < centre) & (centre < high))):
        bad = int(np.flatnonzero(~((low < centre) & (centre < high)))[0])
        raise MeasureError(f"code {bad} does not rise with the control voltage: {low[bad]:g}, {centre[bad]:g}, "
                           f"{high[bad]:g} Hz")
    step = np.abs(np.diff(centre))
    if np.any(step == 0):
        raise MeasureError("two neighbouring codes have the same centre frequency")
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return 100 * overlap / step


def fine_lsb_period(frequencies, first, last):
    """Mean period step of one fine code between codes first and last. The array must slow the ring as the code rises."""
    if first not in frequencies or last not in frequencies or not first < last:
        raise MeasureError(f"codes {first} and {last} are both needed, in that order")
    lsb = (1 / frequencies[last] - 1 / frequencies[first]) / (last - first)
    if not lsb > 0:
        raise MeasureError(f"the period does not grow from code {first} to code {last}")
    return lsb


def fine_steps(frequencies):
    """{code: frequency step from code - 1 to code, in Hz} for every measured pair of neighbouring codes."""
    if not frequencies:
        raise MeasureError("no fine codes measured")
    for code, value in frequencies.items():
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"fine code {code} has frequency {value}")
    steps = {code: frequencies[code - 1] - frequencies[code] for code in sorted(frequencies) if code - 1 in frequencies}
    if not steps:
        raise MeasureError("no two neighbouring fine codes measured")
    return steps


def carry_errors(frequencies, first, last):
    """{code: period step from code - 1 to code less one mean step, in mean steps (LSB)}.

    The mean step is taken in period, since a fine unit adds a nearly fixed delay while its frequency step grows as f².
    """
    lsb = fine_lsb_period(frequencies, first, last)
    fine_steps(frequencies)
    return {code: (1 / frequencies[code] - 1 / frequencies[code - 1]) / lsb - 1
            for code in sorted(frequencies) if code - 1 in frequencies}


def quadratic_spread(temperatures, values, low, high):
    """Maximum less minimum over [low, high] of the quadratic through three (temperature, value) points."""
    temperatures = _vector(temperatures, "temperatures", 3)
    values = _vector(values, "values", 3)
    if len(temperatures) != 3 or len(values) != 3:
        raise MeasureError(f"three points are needed, got {len(temperatures)} and {len(values)}")
    if len(set(temperatures.tolist())) != 3:
        raise MeasureError("the three temperatures must differ")
    if not low < high:
        raise MeasureError(f"the range {low} to {high} is empty")
    curve = np.polyfit(temperatures, values, 2)
    points = [low, high]
    if curve[0] != 0:
        vertex = -curve[1] / (2 * curve[0])
        if low < vertex < high:
            points.append(vertex)
    fitted = np.polyval(curve, points)
    return float(fitted.max() - fitted.min()), float(fitted.min())


def drift_pct(temperatures, frequencies, low=-40.0, high=125.0):
    """Spread of the frequency over [low, high] as a percentage of its lowest value on the fitted curve."""
    spread, lowest = quadratic_spread(temperatures, frequencies, low, high)
    if not lowest > 0:
        raise MeasureError(f"the fitted frequency falls to {lowest:g} Hz inside the range")
    return 100 * spread / lowest


def fine_reach(centre, faster, slower):
    """Reach in % from the mid code towards the fast end (faster) and the slow end (slower) of the array."""
    for name, value in (("centre", centre), ("faster", faster), ("slower", slower)):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"the {name} frequency is {value}")
    up = 100 * (faster / centre - 1)
    down = 100 * (1 - slower / centre)
    if not (up > 0 and down > 0):
        raise MeasureError(f"the fine array does not move the ring both ways from its mid code: +{up:g} %, -{down:g} %")
    return up, down


def reach_over_drift(centre, faster, slower, drift):
    """The smaller reach of the two directions over the drift, both in %."""
    up, down = fine_reach(centre, faster, slower)
    if not drift > 0:
        raise MeasureError(f"a drift of {drift} % can't be divided into")
    return min(up, down) / drift


def held_period(edges, skip, periods):
    """Mean period over periods whole periods (an even count) from the edge skip edges after the first. A hold
    started from its operating point is taken over the same edges as every other hold, so the ring's start cancels
    in their differences."""
    edges = _vector(edges, "edges", 0)
    if periods < 2 or periods % 2 or skip < 0:
        raise MeasureError(f"{periods} periods after {skip} edges: an even count of two or more is needed")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    if len(edges) < skip + periods + 1:
        raise MeasureError(f"{len(edges)} edges, {skip + periods + 1} needed")
    return (edges[skip + periods] - edges[skip]) / periods


def switch_steps(edges, switches, start, stop, skip, least=2, drift_order=3):
    """Time step of the ring at each switch of its code, in s, above zero when the ring lost time.

    The code alternates between two states at the switches, the first slot in the first state. The edges of every
    slot, from skip after its switch on (from start for the first slot, up to stop for the last), are fitted at once
    with an offset of their own for each slot, a period for each state, a term that alternates each cycle (the
    divider's first cell loads alternate cycles differently) and a slow drift of the period common to the run, a
    polynomial in edge count of degree drift_order - 1. The step at a switch is the difference of the two
    neighbouring slots' lines there, in time.
    """
    edges = _vector(edges, "edges", 0)
    switches = _vector(switches, "switches", 1)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(switches) <= 0):
        raise MeasureError("edges or switches are not in time order")
    if not (start < switches[0] and switches[-1] + skip < stop):
        raise MeasureError("the switches must lie between start and stop, with skip to spare after the last")
    if len(edges) < 3 or edges[-1] < stop - 2 * np.median(np.diff(edges)):
        raise MeasureError(f"the edges end before the last slot ends at {stop:g} s")
    bounds = [start] + [switch + skip for switch in switches]
    ends = list(switches) + [stop]
    slots = len(bounds)
    inside = [np.flatnonzero((edges >= begin) & (edges <= end)) for begin, end in zip(bounds, ends)]
    for index, begin, end in zip(inside, bounds, ends):
        if len(index) < least:
            raise MeasureError(f"{len(index)} edges between {begin:g} and {end:g} s, {least} needed")
    first, last = inside[0][0], inside[-1][-1]
    middle, half = (first + last) / 2, max((last - first) / 2, 1)
    powers = np.arange(2, drift_order + 1)

    def drift_terms(k):
        return ((np.asarray(k, dtype=float)[..., None] - middle) / half) ** powers

    rows, times = [], []
    for slot, index in enumerate(inside):
        block = np.zeros((len(index), slots + 3 + len(powers)))
        block[:, slot] = 1.0
        block[:, slots + slot % 2] = index
        block[:, slots + 2] = (-1.0) ** index
        block[:, slots + 3:] = drift_terms(index)
        rows.append(block)
        times.append(edges[index])
    solution, *_ = np.linalg.lstsq(np.vstack(rows), np.concatenate(times), rcond=None)
    offsets, periods, drift = solution[:slots], solution[slots:slots + 2], solution[slots + 3:]

    def count(slot, when):
        """Edge count at a time on one slot's line, found by Newton's method from the straight line."""
        k = (when - offsets[slot]) / periods[slot % 2]
        for _ in range(4):
            k -= (offsets[slot] + periods[slot % 2] * k + drift_terms(k) @ drift - when) / periods[slot % 2]
        return k

    steps = []
    for slot, switch in enumerate(switches):
        steps.append((count(slot, switch) - count(slot + 1, switch)) * (periods[0] + periods[1]) / 2)
    return np.array(steps)


def switch_phases(edges, switches):
    """Phase of the ring at each switch, 0 to 1 from its last rising edge, in its local period."""
    edges = _vector(edges, "edges", 3)
    switches = _vector(switches, "switches", 1)
    index = np.searchsorted(edges, switches)
    if np.any(index < 1) or np.any(index >= len(edges)):
        raise MeasureError("a switch lies outside the edges")
    return (switches - edges[index - 1]) / (edges[index] - edges[index - 1])


def phase_mean(steps, phases):
    """Mean of the steps over the ring's cycle, the trapezoid through them around the circle of phases, so that
    switches that bunch in phase do not weigh more."""
    steps = _vector(steps, "steps", 2)
    phases = _vector(phases, "phases", 2)
    if len(steps) != len(phases) or np.any((phases < 0) | (phases > 1)):
        raise MeasureError("each step needs a phase from 0 to 1")
    order = np.argsort(phases)
    phases, steps = phases[order], steps[order]
    widths = np.diff(np.concatenate([phases, [phases[0] + 1]]))
    if widths.max() > 0.5:
        raise MeasureError(f"the switches leave {widths.max():.2f} of the cycle without a step")
    following = np.roll(steps, -1)
    return float(np.sum(widths * (steps + following) / 2))


def code_ranges(low, centre, high):
    """(slowest, fastest) frequency of each code over the control range, from its frequencies at the two ends and at
    vmid. Every code must move the same way with the control voltage, and the middle must lie between the ends."""
    low, centre, high = (_vector(values, name) for values, name in ((low, "low"), (centre, "centre"), (high, "high")))
    if not len(low) == len(centre) == len(high):
        raise MeasureError(f"{len(low)}, {len(centre)} and {len(high)} codes at the three control voltages")
    if np.any(np.minimum(low, high) <= 0):
        raise MeasureError("a frequency is not positive")
    rising = (low < centre) & (centre < high)
    falling = (low > centre) & (centre > high)
    if not (np.all(rising) or np.all(falling)):
        bad = int(np.flatnonzero(~rising if np.any(rising) else ~falling)[0])
        raise MeasureError(f"code {bad} does not move with the control voltage like the others: {low[bad]:g}, "
                           f"{centre[bad]:g}, {high[bad]:g} Hz")
    return np.stack([np.minimum(low, high), np.maximum(low, high)], axis=1)


def _union(ranges):
    merged = []
    for start, stop in sorted(map(tuple, ranges)):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return merged


def _gaps(ranges, start, stop):
    """Parts of [start, stop] that none of the ranges holds, each of some width."""
    gaps, edge = [], start
    for low, high in _union(ranges):
        if low > edge:
            gaps.append((edge, min(low, stop)))
        edge = max(edge, high)
        if edge >= stop:
            break
    if edge < stop:
        gaps.append((edge, stop))
    return [(low, high) for low, high in gaps if high > low]


def _widest_pct(gaps):
    """The widest gap as a percentage of the frequency at its own centre, zero for none."""
    return max((200 * (high - low) / (high + low) for low, high in gaps), default=0.0)


def _band_ranges(bands):
    if len(bands) < 1:
        raise MeasureError("no bands given")
    return [code_ranges(*band) for band in bands]


def _channel(start, stop):
    if not (np.isfinite(start) and np.isfinite(stop) and 0 < start < stop):
        raise MeasureError(f"the range {start:g} to {stop:g} Hz is empty")


def cover_gap_pct(bands, start, stop):
    """Widest part of [start, stop] that no code of any band reaches, in % of the frequency at its centre.

    bands holds (low, centre, high) for each band, each a frequency per code at the low end of the control range, at
    vmid and at the high end.
    """
    _channel(start, stop)
    ranges = np.concatenate(_band_ranges(bands))
    return _widest_pct(_gaps(ranges, start, stop))


def retry_gap_pct(bands, start, stop, centre_code):
    """Widest part of [start, stop] between the centres of two neighbouring bands that is not reached by both, in % of
    the frequency at its centre.

    bands are (low, centre, high) in band order, so that neighbours sit side by side, and a band's centre is its
    centre_code at vmid.
    """
    _channel(start, stop)
    ranges = _band_ranges(bands)
    if len(ranges) < 2:
        raise MeasureError("two bands at least are needed")
    widest = 0.0
    for index in range(len(bands) - 1):
        if not 0 <= centre_code < len(ranges[index]) or not 0 <= centre_code < len(ranges[index + 1]):
            raise MeasureError(f"code {centre_code} is not measured")
        centres = sorted(float(band[1][centre_code]) for band in bands[index:index + 2])
        if centres[0] == centres[1]:
            raise MeasureError(f"bands {index} and {index + 1} have the same centre")
        low, high = max(centres[0], start), min(centres[1], stop)
        if low >= high:
            continue
        missed = _union(_gaps(ranges[index], low, high) + _gaps(ranges[index + 1], low, high))
        widest = max(widest, _widest_pct(missed))
    return widest


# the control path's response is followed on a grid this fine against the ring's period
CONTROL_GRID = 40
# a record must run on this many time constants after the drive's step
CONTROL_RECORD_TAUS = 5
CONTROL_TAU_BOUNDS_S = (1e-12, 1e-7)


def first_order(time, drive, tau):
    """Response of a first-order lag of time constant tau to a drive taken as linear between its samples, starting
    settled on the first sample."""
    response = np.empty_like(drive)
    response[0] = drive[0]
    steps = np.diff(time)
    decay = np.exp(-steps / tau)
    lag = tau / steps * (1 - decay)
    for index in range(len(steps)):
        change = drive[index + 1] - drive[index]
        response[index + 1] = drive[index + 1] + decay[index] * (response[index] - drive[index]) - change * lag[index]
    return response


def control_tau(time, drive, edges, start, stop):
    """(time constant in s, gain in Hz per unit of drive, rms residual in Hz) of the ring's frequency against a
    stepped drive (vctrl) inside [start, stop].

    Each period's frequency is set against the mean, over that period, of a first-order lag of the drive plus an
    offset and a slope, which follows what is left of the ring's start. The time constant is the one whose lag fits
    best, so the drive's own edge is not counted in it. A record that ends within CONTROL_RECORD_TAUS time constants
    of the step, a drive that does not step or a ring that does not follow it fails."""
    from scipy.optimize import minimize_scalar

    time, drive = np.asarray(time, dtype=float), np.asarray(drive, dtype=float)
    if time.ndim != 1 or time.shape != drive.shape or len(time) < 4:
        raise MeasureError(f"time and drive differ in shape or are too short: {time.shape} and {drive.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(drive))) or np.any(np.diff(time) <= 0):
        raise MeasureError("the drive's time does not rise, or it holds values that are not finite")
    edges = _vector(edges, "edges", 2)
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges are not in time order")
    if not (start < stop and time[0] <= start and stop <= time[-1] * (1 + 1e-9)):
        raise MeasureError(f"the window {start:g} to {stop:g} s does not lie inside the drive's record")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 8:
        raise MeasureError(f"{len(inside)} ring edges between {start:g} and {stop:g} s")
    period = float(np.median(np.diff(inside)))

    grid = np.arange(start, stop + period / CONTROL_GRID, period / CONTROL_GRID)
    level = np.interp(grid, time, drive)
    lead = level[grid < start + 2 * period]
    tail = level[grid > stop - 2 * period]
    change = float(np.mean(tail) - np.mean(lead))
    if not abs(change) > 1e-3 * max(np.ptp(level), 1e-12) or abs(change) < 1e-6:
        raise MeasureError(f"the drive moves by {change:g} between {start:g} and {stop:g} s, which is no step")
    middle = float(grid[np.argmax((level - lead.mean()) / change >= 0.5)])
    before = np.count_nonzero(inside < middle)
    if before < 4:
        raise MeasureError(f"{before} ring edges before the drive's step at {middle:g} s, 4 needed")

    frequency = 1 / np.diff(inside)
    centres = (inside[1:] + inside[:-1]) / 2
    widths = np.diff(inside)

    def design(tau):
        lagged = first_order(grid, level, tau) - level[0]
        area = np.concatenate([[0.0], np.cumsum((lagged[1:] + lagged[:-1]) / 2 * np.diff(grid))])
        mean = np.diff(np.interp(inside, grid, area)) / widths
        return np.column_stack([np.ones_like(mean), (centres - middle) / (stop - start), mean])

    def residual(log_tau):
        matrix = design(np.exp(log_tau))
        coefficients, *_ = np.linalg.lstsq(matrix, frequency, rcond=None)
        return float(np.sum((matrix @ coefficients - frequency) ** 2)), coefficients

    low, high = np.log(CONTROL_TAU_BOUNDS_S)
    trials = np.linspace(low, high, 81)
    costs = [residual(value)[0] for value in trials]
    best = int(np.argmin(costs))
    bracket = (trials[max(best - 1, 0)], trials[min(best + 1, len(trials) - 1)])
    found = minimize_scalar(lambda value: residual(value)[0], bounds=bracket, method="bounded",
                            options={"xatol": 1e-4})
    tau = float(np.exp(found.x))
    cost, coefficients = residual(found.x)
    gain = float(coefficients[2])
    rms = float(np.sqrt(cost / len(frequency)))
    if not abs(gain * change) > max(5 * rms, 1e-6 * np.mean(frequency)):
        raise MeasureError(f"the ring's frequency moves by {gain * change:.4g} Hz with the drive, against "
                           f"{rms:.4g} Hz rms of residual")
    if best == len(trials) - 1 or tau > 0.99 * CONTROL_TAU_BOUNDS_S[1]:
        raise MeasureError(f"the ring's response has no time constant below {CONTROL_TAU_BOUNDS_S[1]:g} s")
    if stop - middle < CONTROL_RECORD_TAUS * tau:
        raise MeasureError(f"the record ends {stop - middle:.3g} s after the step, within {CONTROL_RECORD_TAUS} time "
                           f"constants of {tau:.3g} s")
    return tau, gain, rms


def supply_sensitivity(low_volts, low_hz, high_volts, high_hz):
    """Relative change of frequency per volt of supply, in %/V of the mean frequency of the two points."""
    for name, value in (("low_hz", low_hz), ("high_hz", high_hz)):
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"the frequency {name} is {value}")
    if not (np.isfinite(low_volts) and np.isfinite(high_volts)) or high_volts == low_volts:
        raise MeasureError(f"supplies of {low_volts} and {high_volts} V give no slope")
    return 100 * (high_hz - low_hz) / ((high_hz + low_hz) / 2) / (high_volts - low_volts)


def acquire_ratio(low, centre, high, count_pct=0.2, margin_pct=0.1):
    """(half the largest step between neighbouring codes + one count + the margin) over the least control reach of
    the codes, every term in % of the frequency (a step's of the mean of its two codes); the reach of a code is the
    nearer of its two ends.

    Returns the ratio, the largest step and the least reach, both in %.
    """
    low, centre, high = (_vector(values, name, 2) for values, name in ((low, "low"), (centre, "centre"), (high, "high")))
    if not len(low) == len(centre) == len(high):
        raise MeasureError(f"{len(low)}, {len(centre)} and {len(high)} codes at the three control voltages")
    if np.any(centre <= 0):
        raise MeasureError("a centre frequency is not positive")
    reach = 100 * np.minimum(high / centre - 1, 1 - low / centre)
    if np.any(reach <= 0):
        bad = int(np.flatnonzero(reach <= 0)[0])
        raise MeasureError(f"code {bad} does not rise with the control voltage: {low[bad]:g}, {centre[bad]:g}, "
                           f"{high[bad]:g} Hz")
    step = 100 * np.max(np.abs(np.diff(centre)) / ((centre[1:] + centre[:-1]) / 2))
    least = float(reach.min())
    return (step / 2 + count_pct + margin_pct) / least, float(step), least
