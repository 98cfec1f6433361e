"""Temperature ramps of the locked loop, with the drift tracker and lock detector as twins of their RTL."""

import dataclasses

import numpy as np
from numba import njit

from khatune.model import figures, kernel, mash
from khatune.model.analog import Analog

RATIO = 10 + 1 / 128
CHANNELS = np.linspace(9.0, 12.0, 61)
LOW_C = -40.0
HIGH_C = 125.0
EACH_WAY_S = 5e-3
FAST_EACH_WAY_S = 2e-3

# register and parameter values of the logic as reset leaves them
PARK = 0x8000
INTERVAL_LOG2 = 2
LOCK_CYCLES = 512
WINDOW = 16
LOSS_COUNT = 4
DETECT_AFTER = 400

SETTLE_CYCLES = 30000
TRACE_STEP = 20

# track.sv
T_HI, T_LO, T_TICKS, T_WORD, T_LIMIT, T_DOWN, T_UP = range(7)
LOWEST = 0x0100
HIGHEST = 0xFDFF

# lockdet.sv
L_HISTORY, L_CLEAN, L_LOCKED, L_LOSS, L_LOST, L_WIDE_COUNT = range(6)


class RampError(RuntimeError):
    pass


def track_state():
    state = np.zeros(7, dtype=np.int64)
    state[T_WORD] = 0x8000
    return state


def lockdet_state():
    return np.zeros(6, dtype=np.int64)


@njit(cache=True)
def _majority(samples):
    return (samples & 1) + (samples >> 1 & 1) + (samples >> 2 & 1) + (samples >> 3 & 1) >= 3


@njit(cache=True)
def track_step(state, load, park, enable, freeze, interval_log2, hi, lo):
    """One rising edge of track.sv."""
    hi_window = ((state[T_HI] << 1) | hi) & 0xF
    lo_window = ((state[T_LO] << 1) | lo) & 0xF
    step_down = state[T_DOWN]
    step_up = state[T_UP]
    state[T_DOWN] = 1 if _majority(hi_window) and not _majority(lo_window) else 0
    state[T_UP] = 1 if _majority(lo_window) and not _majority(hi_window) else 0
    state[T_HI] = hi_window
    state[T_LO] = lo_window
    state[T_LIMIT] = 0

    # the interval's last count is taken in 12 bits, as the RTL's compare is
    last = (((1 << interval_log2) & 0xFFF) - 1) & 0xFFF
    if load:
        state[T_WORD] = min(max(park, LOWEST), HIGHEST)
        state[T_TICKS] = 0
    elif not enable or freeze:
        state[T_TICKS] = 0
    elif state[T_TICKS] < last:
        state[T_TICKS] += 1
    else:
        state[T_TICKS] = 0
        if step_down:
            if state[T_WORD] == LOWEST:
                state[T_LIMIT] = 1
            else:
                state[T_WORD] -= 1
        elif step_up:
            if state[T_WORD] == HIGHEST:
                state[T_LIMIT] = 1
            else:
                state[T_WORD] += 1


@njit(cache=True)
def lockdet_step(state, enable, clear, wide, lock_cycles, window, loss_count):
    """One rising edge of lockdet.sv."""
    if not enable:
        state[L_HISTORY] = 0
        state[L_CLEAN] = 0
        state[L_LOCKED] = 0
        state[L_LOSS] = 0
        state[L_LOST] = 0
        if clear:
            state[L_WIDE_COUNT] = 0
        return
    history = ((state[L_HISTORY] << 1) | wide) & ((1 << window) - 1)
    ones = 0
    for bit in range(window):
        ones += (history >> bit) & 1
    too_many = ones >= loss_count
    clean = state[L_CLEAN]
    state[L_HISTORY] = history
    state[L_LOSS] = 1 if too_many else 0
    state[L_LOST] = 1 if state[L_LOCKED] == 1 and too_many else 0
    if wide:
        state[L_CLEAN] = 0
    elif clean != lock_cycles:
        state[L_CLEAN] = clean + 1
    if too_many:
        state[L_LOCKED] = 0
    elif not wide and clean == lock_cycles - 1:
        state[L_LOCKED] = 1
    if wide and state[L_WIDE_COUNT] != 255:
        state[L_WIDE_COUNT] += 1


# per-cycle records
R_TEMP, R_VCTRL, R_WORD, R_PHASE_ERROR, R_PHASE, R_LOCKED, R_LOST, R_LIMIT = range(8)
RECORD_SIZE = 8


@njit(cache=True)
def _loop(state, mim, mid, moduli, temps, freeze_from, track, detector, dither, flags, word_falling, cells,
          edge_count, drift, scalars, base, mid_weight, fine_weight, dith_weight, centre, curvature, fine_curvature,
          fine_cubic, coupling, vctrl_gain, pump_v, pump_up, pump_dn, rates, vectors, inverses, record):
    """The closed loop, one reference cycle a step from the edge that closes it: the kernel, the flag
    synchroniser, lockdet, track and the fine dither's modulator, with tracking enabled once locked (as the
    sequencer does) and frozen from cycle freeze_from on. Returns the divider edges counted."""
    period = scalars[kernel.S_TREF]
    row = np.zeros((1, 8), dtype=np.int64)
    row[0, kernel.MIM] = mim
    row[0, kernel.MID] = mid
    temp = np.zeros(1)
    edges = np.zeros((1, kernel.EDGE_SLOTS))
    out = np.zeros((1, kernel.OUT_SIZE))
    samples = np.zeros((1, 0))
    phase = np.nan
    tracking = 0
    for cycle in range(len(moduli)):
        # the falling edge: the word's copy, its modulator on the copy's last value, and the cells
        mash_out = mash.mash11_step(dither, word_falling & 0xFF, 8)
        cell_count = cells + 1
        cells = mash_out
        word_falling = track[T_WORD]
        code = word_falling >> 8
        row[0, kernel.FINE] = 0 if code == 0 else code - 1
        row[0, kernel.DITH] = cell_count
        row[0, kernel.P] = moduli[cycle] - 8
        row[0, kernel.PFD_ENABLE] = kernel.RELEASE_AFTER_REFERENCE if cycle == 0 and edge_count == 0 else 1
        temp[0] = temps[cycle]
        kernel.run_cycles(state, row, temp, drift, scalars, base, mid_weight, fine_weight, dith_weight, centre,
                          curvature, fine_curvature, fine_cubic, coupling, vctrl_gain, pump_v, pump_up, pump_dn,
                          rates, vectors, inverses, edges, out, samples)

        # divider edges against reference edges, in reference periods, unwrapped by counting
        for slot in range(kernel.EDGE_SLOTS):
            edge = edges[0, slot]
            if edge == edge:
                phase = (cycle * period + edge) / period - edge_count
                edge_count += 1

        # the rising edge that ends the cycle: every flop takes the values from before it
        wide_sync, hi_sync, lo_sync = flags[3], flags[4], flags[5]
        locked = detector[L_LOCKED]
        lockdet_step(detector, 1 if cycle >= DETECT_AFTER else 0, 0, wide_sync, LOCK_CYCLES, WINDOW, LOSS_COUNT)
        track_step(track, 0, PARK, tracking, 1 if cycle >= freeze_from else 0, INTERVAL_LOG2, hi_sync, lo_sync)
        if locked:
            tracking = 1
        flags[3], flags[4], flags[5] = flags[0], flags[1], flags[2]
        flags[0] = int(out[0, kernel.OUT_WIDE])
        flags[1] = int(out[0, kernel.OUT_HI])
        flags[2] = int(out[0, kernel.OUT_LO])

        record[cycle, R_TEMP] = temps[cycle]
        record[cycle, R_VCTRL] = out[0, kernel.OUT_VCTRL]
        record[cycle, R_WORD] = track[T_WORD]
        record[cycle, R_PHASE_ERROR] = out[0, kernel.OUT_PHASE_ERROR]
        record[cycle, R_PHASE] = phase
        record[cycle, R_LOCKED] = detector[L_LOCKED]
        record[cycle, R_LOST] = detector[L_LOST]
        record[cycle, R_LIMIT] = track[T_LIMIT]
    return edge_count, word_falling, cells


def count_slips(phase):
    """Whole reference periods gained or lost in a phase record (divider edges against reference edges, in
    periods): each time the phase moves a whole period from the level of the last slip, one slip."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or len(phase) < 2 or not np.all(np.isfinite(phase)):
        raise RampError("a phase record needs two finite values at least")
    return _slips(phase)


@njit(cache=True)
def _slips(phase):
    level = phase[0]
    slips = 0
    for value in phase:
        while value - level >= 1.0:
            level += 1.0
            slips += 1
        while level - value >= 1.0:
            level -= 1.0
            slips += 1
    return slips


def events(flags):
    """Rising edges of a 0/1 record."""
    flags = np.asarray(flags) > 0.5
    return int(np.count_nonzero(flags[1:] & ~flags[:-1]) + int(flags[0]))


def fine_reach(analog, mim, mid):
    """Frequency span of the fine word over the fit temperature's frequency at its middle (effective codes 1 to
    253, one cell on)."""
    return ((analog.code_frequency(mim, mid, 0, 1) - analog.code_frequency(mim, mid, 252, 1))
            / analog.code_frequency(mim, mid, 127, 1))


def codes_at(analog, ratio, temp_c):
    """The model's code search for a channel at temp_c: the band search's coarse code, as figures.channel_codes
    takes it on the ring at that temperature."""
    return figures.channel_codes(analog, ratio * analog.params.reference_hz, temp_c)


def channels(params, temp_c=LOW_C):
    """The ramp's channels: 10 + 1/128 and the channel of 9.0 to 12.0 whose coarse code at temp_c has the least
    fine reach (the first of equals, among the channels that some code reaches), each with its codes there and
    that reach."""
    return reachable_channels(params, temp_c)[0]


@dataclasses.dataclass
class Result:
    ratio: float
    mim: int
    mid: int
    slips: int
    lock_losses: int
    locked_at_start: bool
    word_low: int
    word_high: int
    at_limit: bool
    record: np.ndarray
    start: int
    word_far: int = None
    word_end: int = None
    start_c: float = LOW_C

    def traces(self, step=TRACE_STEP):
        """Every step-th cycle from the ramp's start: time (s), temperature, vctrl, word, and the lowest and
        highest phase error (s) of the step cycles that follow."""
        ramp = self.record[self.start:]
        count = len(ramp) // step
        rows = ramp[:count * step:step]
        # a fractional channel's pattern can repeat every step cycles, so a plain subsample of the phase error
        # would alias
        errors = ramp[:count * step, R_PHASE_ERROR].reshape(count, step)
        return {"time_s": np.arange(count) * step / 100e6, "temp_c": rows[:, R_TEMP], "vctrl_v": rows[:, R_VCTRL],
                "word": rows[:, R_WORD], "phase_error_low_s": np.nanmin(errors, axis=1),
                "phase_error_high_s": np.nanmax(errors, axis=1)}


def closed_loop(params, ratio, codes, temps, freeze_from=None):
    """The loop closed at cycle 0 on codes with vctrl and vc1 at vmid and the word parked, run over temps
    (one a reference cycle). Returns the per-cycle record (R_*)."""
    analog = Analog(params)
    temps = np.asarray(temps, dtype=float)
    analog.check_drift(np.full(len(temps), codes.mim), temps)
    n_int, fraction = figures.split_ratio(ratio)
    moduli = mash.divider_moduli(n_int, fraction, len(temps)) + 8
    record = np.zeros((len(temps), RECORD_SIZE))

    # the code runs on its own curve, as the code search placed it
    drift = analog.drift.copy()
    drift[codes.mim] = analog.code_drift(codes.mim, codes.mid)
    track = track_state()
    track_step(track, 1, PARK, 0, 0, INTERVAL_LOG2, 0, 0)
    _loop(analog.state, codes.mim, codes.mid, moduli, temps, len(temps) if freeze_from is None else freeze_from,
          track, lockdet_state(), mash.mash11_state(), np.zeros(6, dtype=np.int64), PARK, 0, 0, drift,
          analog.scalars, analog.base, analog.mid_weight, analog.fine_weight, analog.dith_weight, analog.centre,
          analog.curvature, analog.fine_curvature, analog.fine_cubic, analog.coupling, analog.vctrl_gain,
          analog.pump_v, analog.pump_up, analog.pump_dn, analog.rates, analog.vectors, analog.inverses, record)
    if not np.all(np.isfinite(record[SETTLE_CYCLES // 2:, R_PHASE])):
        raise RampError(f"N = {ratio:g}: the divider gave no edge in some cycle's record")
    return record


def run(params, ratio, each_way_s=EACH_WAY_S, low_c=LOW_C, high_c=HIGH_C, codes=None, hot=False):
    """The loop locked at low_c (at high_c when hot) on the codes of the code search there, the word parked,
    settled, then ramped linearly to the other end in each_way_s and back in each_way_s with tracking on. Slips and
    lock losses are counted over the ramp."""
    analog = Analog(params)
    start_c, far_c = (high_c, low_c) if hot else (low_c, high_c)
    codes = codes or codes_at(analog, ratio, start_c)
    ramp = int(round(each_way_s * params.reference_hz))
    out = np.linspace(start_c, far_c, ramp + 1)
    temps = np.concatenate([np.full(SETTLE_CYCLES, start_c), out[1:], out[::-1][1:]])
    record = closed_loop(params, ratio, codes, temps)
    return summary(ratio, codes, record, SETTLE_CYCLES, SETTLE_CYCLES + ramp - 1, start_c)


def summary(ratio, codes, record, start, far=None, start_c=LOW_C):
    """The ramp's counts from cycle start on; far is the cycle at the far end of the temperature range."""
    ramp = record[start:]
    words = ramp[:, R_WORD].astype(int)
    far = len(record) - 1 if far is None else far
    return Result(float(ratio), codes.mim, codes.mid, count_slips(record[start - 1:, R_PHASE]),
                  events(np.concatenate([[0], ramp[:, R_LOST]])), bool(record[start - 1, R_LOCKED]),
                  int(words.min()), int(words.max()), bool(np.any(ramp[:, R_LIMIT])), record, start,
                  int(record[far, R_WORD]), int(words[-1]), float(start_c))


def frozen_span(params, ratio, each_way_s=EACH_WAY_S, low_c=LOW_C, high_c=HIGH_C):
    """Tracking frozen at lock at the fit temperature, the temperatures at which lock is lost ramping down to low_c
    and up to high_c at the ramp's rate, each None when lock holds to that end. The codes are the code search's at
    the fit temperature."""
    analog = Analog(params)
    fit_c = float(params["ring"]["temp_fit_c"])
    codes = codes_at(analog, ratio, fit_c)
    rate = (high_c - low_c) / (each_way_s * params.reference_hz)
    found = []
    for end in (low_c, high_c):
        if end == fit_c:
            found.append(None)
            continue
        steps = int(np.ceil(abs(end - fit_c) / rate))
        temps = np.concatenate([np.full(SETTLE_CYCLES, fit_c), np.linspace(fit_c, end, steps + 1)[1:]])
        record = closed_loop(params, ratio, codes, temps, freeze_from=0)
        if not record[SETTLE_CYCLES - 1, R_LOCKED]:
            raise RampError(f"N = {ratio:g}: no lock at {fit_c:g} C before the frozen ramp")
        lost = np.flatnonzero(record[SETTLE_CYCLES:, R_LOST] > 0.5)
        found.append(float(record[SETTLE_CYCLES + lost[0], R_TEMP]) if len(lost) else None)
    return codes, found[0], found[1]


def label(ratio):
    return f"n{ratio:.6g}".replace(".", "p")


def reachable_channels(params, temp_c=LOW_C):
    """channels() over the channels that some code reaches at temp_c, and the channels that none reaches."""
    analog = Analog(params)
    reaches, unreached = [], []
    for ratio in CHANNELS:
        try:
            codes = codes_at(analog, ratio, temp_c)
        except figures.OutOfReach:
            unreached.append(float(ratio))
            continue
        reaches.append((fine_reach(analog, codes.mim, codes.mid), float(ratio), codes))
    if not reaches:
        raise RampError(f"no channel of 9.0 to 12.0 is reached at {temp_c:g} C")
    least = min(reaches, key=lambda entry: entry[0])
    first = codes_at(analog, RATIO, temp_c)
    return [(RATIO, first, fine_reach(analog, first.mim, first.mid)), (least[1], least[2], least[0])], unreached


def corner_figures(params, speeds=(("", EACH_WAY_S), ("fast_", FAST_EACH_WAY_S))):
    """The ramp's figures at one corner as name: value, the traces of each run, and notes on what was not
    reached or held. A channel that is not locked before its ramp leaves that speed's summary rows out."""
    found, traces, notes = {}, {}, []
    selected, unreached = reachable_channels(params)
    if unreached:
        notes.append(f"{len(unreached)} channels of 9.0 to 12.0 are out of reach at {LOW_C:g} C and were not "
                     f"considered for the least fine reach ({unreached[0]:g} to {unreached[-1]:g})")
    found["ramp_least_reach_channel"] = selected[1][0]
    for ratio, codes, reach in selected:
        name = label(ratio)
        found[f"ramp_band_{name}"] = codes.mim
        found[f"ramp_mid_{name}"] = codes.mid
        found[f"ramp_fine_reach_pct_{name}"] = 100 * reach
    for prefix, each_way in speeds:
        worst = {"slips": 0, "lock_losses": 0}
        complete = True
        for ratio, codes, _ in selected:
            name = label(ratio)
            result = run(params, ratio, each_way, codes=codes)
            traces[f"{prefix}{name}"] = result.traces()
            found[f"ramp_{prefix}locked_at_start_{name}"] = int(result.locked_at_start)
            if not result.locked_at_start:
                complete = False
                notes.append(f"ramp_{prefix}slips and ramp_{prefix}lock_losses not printed: N = {ratio:g} is not "
                             f"locked at {LOW_C:g} C before its ramp")
            found[f"ramp_{prefix}slips_{name}"] = result.slips
            found[f"ramp_{prefix}lock_losses_{name}"] = result.lock_losses
            found[f"ramp_{prefix}word_low_{name}"] = result.word_low
            found[f"ramp_{prefix}word_high_{name}"] = result.word_high
            found[f"ramp_{prefix}word_at_limit_{name}"] = int(result.at_limit)
            worst["slips"] = max(worst["slips"], result.slips)
            worst["lock_losses"] = max(worst["lock_losses"], result.lock_losses)
        if complete:
            found[f"ramp_{prefix}slips"] = worst["slips"]
            found[f"ramp_{prefix}lock_losses"] = worst["lock_losses"]

    # the frozen span is the narrowest over the ramp's channels
    fit_c = float(params["ring"]["temp_fit_c"])
    found["frozen_at_c"] = fit_c
    lows, highs = [], []
    for ratio, _, _ in selected:
        name = label(ratio)
        try:
            codes, low, high = frozen_span(params, ratio)
        except figures.OutOfReach:
            notes.append(f"frozen span of N = {ratio:g} not run: no code reaches it at {fit_c:g} C")
            continue
        except RampError as error:
            notes.append(f"frozen span of N = {ratio:g} not printed: {error}")
            continue
        found[f"frozen_band_{name}"] = codes.mim
        found[f"frozen_mid_{name}"] = codes.mid
        lows.append(LOW_C if low is None else low)
        highs.append(HIGH_C if high is None else high)
        found[f"frozen_span_low_c_{name}"] = lows[-1]
        found[f"frozen_span_high_c_{name}"] = highs[-1]
        found[f"frozen_span_low_held_{name}"] = int(low is None)
        found[f"frozen_span_high_held_{name}"] = int(high is None)
    if lows:
        found["frozen_span_low_c"] = max(lows)
        found["frozen_span_high_c"] = min(highs)
    return found, traces, notes
