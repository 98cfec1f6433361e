"""The edge-by-edge loop, one reference period a step, compiled with numba."""

import math

import numpy as np
from numba import njit

# state
PHI, VIN, VC1, VCTRL = 0, 1, 2, 3
UP, UP_START, UP_END, UP_WIDE_DONE = 4, 5, 6, 7
DN, DN_START, DN_END, DN_WIDE_DONE = 8, 9, 10, 11
WIDE, DIV_ACTIVE, DIV_TARGET, PEND1, PEND2 = 12, 13, 14, 15, 16
HI, LO, PREV_FINE, PREV_DITH, PREV_RESET = 17, 18, 19, 20, 21
LATE_EDGE, PHI_OFFSET, P_ACTIVE = 22, 23, 24
# vctrl through the ring's control pole, which sets the ring's frequency
VLAG = 25
STATE_SIZE = 26

# pfd_enable 2 releases the detector just after the cycle's reference edge
RELEASE_AFTER_REFERENCE = 2

# codes, one row a cycle
MIM, MID, FINE, DITH, P, HOLD, PFD_ENABLE, DIVIDER_RESET = range(8)

# outputs, one row a cycle
OUT_WIDE, OUT_HI, OUT_LO, OUT_VCTRL, OUT_VC1, OUT_FREQUENCY, OUT_PHASE_ERROR, OUT_VIN = range(8)
OUT_SIZE = 8
EDGE_SLOTS = 4

# scalars
(S_TREF, S_VMID, S_TEMP_FIT, S_CARRY_STEP, S_DITHER_STEP, S_DIV_DELAY, S_FIRST_COUNT,
 S_UP_OVERLAP, S_DN_OVERLAP, S_WIDE_UP, S_WIDE_DN, S_C2, S_C1, S_C3, S_RH1, S_RH3,
 S_WIN_HI, S_WIN_LO, S_HYSTERESIS, S_STEP_PUMP, S_STEP_IDLE, S_VCTRL_SPAN) = range(22)
SCALAR_SIZE = 22

INF = np.inf


def initial_state(vmid):
    state = np.zeros(STATE_SIZE)
    state[VIN] = state[VC1] = state[VCTRL] = state[VLAG] = vmid
    for slot in (UP_END, DN_END, PEND1, PEND2):
        state[slot] = INF
    state[DIV_ACTIVE] = 1.0
    state[DIV_TARGET] = -1.0
    state[PREV_FINE] = state[PREV_DITH] = -1.0
    state[LATE_EDGE] = np.nan
    state[P_ACTIVE] = -1.0
    return state


@njit(cache=True)
def _phi(rate, h):
    x = rate * h
    if abs(x) < 1e-6:
        return h * (1.0 + x / 2.0 + x * x / 6.0)
    return math.expm1(x) / rate


@njit(cache=True)
def _psi(rate, h):
    x = rate * h
    if abs(x) < 1e-4:
        return h * h * (0.5 + x / 6.0 + x * x / 24.0)
    return (math.expm1(x) - x) / (rate * rate)


@njit(cache=True)
def _filter_step(state, h, current, hold, rates, vectors, inverses, scalars):
    """Advance vin, vc1, vctrl and the ring's lagged vctrl exactly over h at a constant pump current; returns them with
    the integral of the lagged vctrl. Without a control pole (three states) the lagged vctrl is vctrl itself."""
    size = rates.shape[1]
    vmid = scalars[S_VMID]
    b = np.zeros(size)
    b[0] = current / scalars[S_C2]
    b[1] = hold * vmid / (scalars[S_RH1] * scalars[S_C1])
    b[2] = hold * vmid / (scalars[S_RH3] * scalars[S_C3])
    x = np.empty(size)
    x[0] = state[VIN]
    x[1] = state[VC1]
    x[2] = state[VCTRL]
    if size == 4:
        x[3] = state[VLAG]
    y = np.empty(size)
    area = np.empty(size)
    for i in range(size):
        y0 = 0.0
        c = 0.0
        for j in range(size):
            y0 += inverses[hold, i, j] * x[j]
            c += inverses[hold, i, j] * b[j]
        rate = rates[hold, i]
        p = _phi(rate, h)
        y[i] = math.exp(rate * h) * y0 + p * c
        area[i] = p * y0 + _psi(rate, h) * c
    new = np.zeros(size)
    integral = 0.0
    for i in range(size):
        for j in range(size):
            new[i] += vectors[hold, i, j] * y[j]
        integral += vectors[hold, size - 1, i] * area[i]
    return new[0], new[1], new[2], new[size - 1], integral


@njit(cache=True)
def _interp(x, xs, ys):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    k = np.searchsorted(xs, x) - 1
    return ys[k] + (ys[k + 1] - ys[k]) * (x - xs[k]) / (xs[k + 1] - xs[k])


@njit(cache=True)
def code_frequency(mim, mid, fine, dith, base, mid_weight, fine_weight, dith_weight, centre, curvature,
                   fine_curvature, fine_cubic, coupling):
    # the array and the cells load one stage, and their step shrinks as that load grows and as the mid load falls
    load = dith * dith_weight[mim]
    for bit in range(8):
        if (fine >> bit) & 1:
            load += fine_weight[mim, bit]
    mid_load = 0.0
    for bit in range(6):
        if (mid >> bit) & 1:
            mid_load += mid_weight[mim, bit]
    period = base[mim] + load + mid_load
    away = period - centre[mim]
    load_away = load - fine_weight[mim, 7] - dith_weight[mim]
    mid_away = mid_load - mid_weight[mim, 5]
    return 1.0 / (period + curvature[mim] * away * away + fine_curvature[mim] * load_away * load_away
                  + fine_cubic[mim] * load_away * load_away * load_away + coupling[mim] * load_away * mid_away)


@njit(cache=True)
def drift_ratio(drift, mim, away):
    """Ring frequency against its own at the fit temperature, away degrees from it: the band's quadratic."""
    return 1.0 + drift[mim, 0] * away + drift[mim, 1] * away * away


@njit(cache=True)
def _add_pending(state, time):
    if state[PEND1] == INF:
        state[PEND1] = time
    elif state[PEND2] == INF:
        state[PEND2] = time
    else:
        # a third edge in flight means the ring is far beyond the divider's range; keep the latest two
        state[PEND1] = state[PEND2]
        state[PEND2] = time


@njit(cache=True)
def _reference_edge(state, scalars):
    if state[UP] == 0.0:
        state[UP] = 1.0
        state[UP_START] = 0.0
        state[UP_WIDE_DONE] = 0.0
        if state[DN] == 1.0 and state[DN_END] == INF:
            state[UP_END] = scalars[S_UP_OVERLAP]
            state[DN_END] = scalars[S_DN_OVERLAP]


@njit(cache=True)
def _divider_edge(state, time, scalars):
    if state[DN] == 0.0:
        state[DN] = 1.0
        state[DN_START] = time
        state[DN_WIDE_DONE] = 0.0
        if state[UP] == 1.0 and state[UP_END] == INF:
            state[UP_END] = time + scalars[S_UP_OVERLAP]
            state[DN_END] = time + scalars[S_DN_OVERLAP]


@njit(cache=True)
def run_cycles(state, codes, temps, drift, scalars, base, mid_weight, fine_weight, dith_weight, centre, curvature,
               fine_curvature, fine_cubic, coupling, vctrl_gain,
               pump_v, pump_up, pump_dn, rates, vectors, inverses, edges_out, out, samples_out):
    """Advance the state by one reference period for each row of codes, filling edges_out, out and samples_out."""
    period = scalars[S_TREF]
    vmid = scalars[S_VMID]
    count = codes.shape[0]
    per_cycle = samples_out.shape[1]
    for cycle in range(count):
        mim = codes[cycle, MIM]
        mid = codes[cycle, MID]
        fine = codes[cycle, FINE]
        dith = codes[cycle, DITH]
        if state[P_ACTIVE] < 0.0:
            state[P_ACTIVE] = codes[cycle, P]
        hold = codes[cycle, HOLD]
        enabled = codes[cycle, PFD_ENABLE] != 0
        falling = False
        divider_reset = codes[cycle, DIVIDER_RESET] != 0
        away = temps[cycle] - scalars[S_TEMP_FIT]
        code_f = code_frequency(mim, mid, fine, dith, base, mid_weight, fine_weight, dith_weight, centre,
                                curvature, fine_curvature, fine_cubic, coupling) * drift_ratio(drift, mim, away)
        gain1 = vctrl_gain[mim, 0]
        gain2 = vctrl_gain[mim, 1]

        # time steps of switched fine units: each crossing moves the ring's edges by the measured step
        span = scalars[S_VCTRL_SPAN]
        dv0 = min(max(state[VLAG] - vmid, -span), span)
        f_now = code_f * (1.0 + gain1 * dv0 + gain2 * dv0 * dv0)
        if state[PREV_FINE] >= 0.0:
            changed = int(state[PREV_FINE]) ^ fine
            units = 0
            for bit in range(8):
                if (changed >> bit) & 1:
                    units += 1 << bit
            cells = abs(dith - int(state[PREV_DITH]))
            shift = scalars[S_CARRY_STEP] * units / 255.0 + scalars[S_DITHER_STEP] * cells
            state[PHI] -= shift * f_now
        state[PREV_FINE] = fine
        state[PREV_DITH] = dith

        # divider reset and release
        if divider_reset:
            state[DIV_ACTIVE] = 0.0
            state[PEND1] = INF
            state[PEND2] = INF
        elif state[DIV_ACTIVE] == 0.0 or state[DIV_TARGET] < 0.0:
            state[DIV_ACTIVE] = 1.0
            state[DIV_TARGET] = math.ceil(state[PHI]) + scalars[S_FIRST_COUNT] - 1.0
        state[PREV_RESET] = 1.0 if divider_reset else 0.0

        # detector held in reset
        if codes[cycle, PFD_ENABLE] != 1:
            state[UP] = 0.0
            state[DN] = 0.0
            state[UP_END] = INF
            state[DN_END] = INF
        else:
            _reference_edge(state, scalars)

        for slot in range(EDGE_SLOTS):
            edges_out[cycle, slot] = np.nan
        edge_count = 0
        sample = 0
        t = 0.0
        while t < period:
            pumping = state[UP] == 1.0 or state[DN] == 1.0
            step = scalars[S_STEP_PUMP] if pumping else scalars[S_STEP_IDLE]
            t_next = min(period, t + step, state[UP_END], state[DN_END], state[PEND1], state[PEND2])
            if not falling:
                t_next = min(t_next, period / 2)
            if state[UP] == 1.0 and state[UP_WIDE_DONE] == 0.0:
                t_next = min(t_next, state[UP_START] + scalars[S_WIDE_UP])
            if state[DN] == 1.0 and state[DN_WIDE_DONE] == 0.0:
                t_next = min(t_next, state[DN_START] + scalars[S_WIDE_DN])
            if sample < per_cycle:
                t_sample = sample * period / per_cycle
                if t_sample <= t:
                    samples_out[cycle, sample] = state[PHI] + state[PHI_OFFSET]
                    sample += 1
                    continue
                t_next = min(t_next, t_sample)
            t_next = max(t_next, t)
            h = t_next - t

            current = 0.0
            if state[UP] == 1.0:
                current += _interp(state[VIN], pump_v, pump_up)
            if state[DN] == 1.0:
                current -= _interp(state[VIN], pump_v, pump_dn)

            if h > 0.0:
                vin, vc1, vctrl, lag, area = _filter_step(state, h, current, hold, rates, vectors, inverses, scalars)
                mean = min(max(area / h - vmid, -span), span)
                dphi = code_f * (h + gain1 * mean * h + gain2 * mean * mean * h)
                if state[DIV_ACTIVE] == 1.0 and state[PHI] + dphi >= state[DIV_TARGET]:
                    # end of count inside this step: redo the step up to it
                    h = h * (state[DIV_TARGET] - state[PHI]) / dphi
                    vin, vc1, vctrl, lag, area = _filter_step(state, h, current, hold, rates, vectors, inverses,
                                                              scalars)
                    t = t + h
                    state[PHI] = state[DIV_TARGET]
                    state[VIN] = vin
                    state[VC1] = vc1
                    state[VCTRL] = vctrl
                    state[VLAG] = lag
                    _add_pending(state, t + scalars[S_DIV_DELAY])
                    state[DIV_TARGET] += 8 + state[P_ACTIVE]
                    continue
                state[PHI] += dphi
                state[VIN] = vin
                state[VC1] = vc1
                state[VCTRL] = vctrl
                state[VLAG] = lag
            t = t_next

            # events due at t; p changes at the falling reference edge, as the modulus register does
            if not falling and t >= period / 2:
                falling = True
                state[P_ACTIVE] = codes[cycle, P]
            if state[UP_END] <= t:
                state[UP] = 0.0
                state[UP_END] = INF
            if state[DN_END] <= t:
                state[DN] = 0.0
                state[DN_END] = INF
            if state[UP] == 1.0 and state[UP_WIDE_DONE] == 0.0 and t >= state[UP_START] + scalars[S_WIDE_UP]:
                state[WIDE] = 1.0
                state[UP_WIDE_DONE] = 1.0
            if state[DN] == 1.0 and state[DN_WIDE_DONE] == 0.0 and t >= state[DN_START] + scalars[S_WIDE_DN]:
                state[WIDE] = 1.0
                state[DN_WIDE_DONE] = 1.0
            while state[PEND1] <= t and state[PEND1] < period:
                edge = state[PEND1]
                state[PEND1] = state[PEND2]
                state[PEND2] = INF
                if edge_count < EDGE_SLOTS:
                    edges_out[cycle, edge_count] = edge
                edge_count += 1
                if enabled:
                    _divider_edge(state, edge, scalars)

        while sample < per_cycle:
            samples_out[cycle, sample] = state[PHI] + state[PHI_OFFSET]
            sample += 1

        # phase error: the divider edge within half a period of this cycle's reference edge
        error = state[LATE_EDGE]
        first = edges_out[cycle, 0]
        if first == first and first < period / 2:
            if not (error == error) or abs(first) < abs(error):
                error = first
        state[LATE_EDGE] = np.nan
        for slot in range(EDGE_SLOTS):
            edge = edges_out[cycle, slot]
            if edge == edge and edge >= period / 2:
                state[LATE_EDGE] = edge - period

        # window comparator on vc1
        half = scalars[S_HYSTERESIS] / 2.0
        vc1 = state[VC1]
        if state[HI] == 0.0 and vc1 > scalars[S_WIN_HI] + half:
            state[HI] = 1.0
        elif state[HI] == 1.0 and vc1 < scalars[S_WIN_HI] - half:
            state[HI] = 0.0
        if state[LO] == 0.0 and vc1 < scalars[S_WIN_LO] - half:
            state[LO] = 1.0
        elif state[LO] == 1.0 and vc1 > scalars[S_WIN_LO] + half:
            state[LO] = 0.0

        dv = min(max(state[VLAG] - vmid, -span), span)
        out[cycle, OUT_WIDE] = state[WIDE]
        out[cycle, OUT_HI] = state[HI]
        out[cycle, OUT_LO] = state[LO]
        out[cycle, OUT_VCTRL] = state[VCTRL]
        out[cycle, OUT_VC1] = vc1
        out[cycle, OUT_FREQUENCY] = code_f * (1.0 + gain1 * dv + gain2 * dv * dv)
        out[cycle, OUT_PHASE_ERROR] = error
        out[cycle, OUT_VIN] = state[VIN]

        # the reference edge that ends the cycle samples and clears wide
        state[WIDE] = 0.0

        # next cycle's time origin
        for slot in (UP_START, UP_END, DN_START, DN_END, PEND1, PEND2):
            state[slot] -= period
        whole = math.floor(state[PHI])
        state[PHI] -= whole
        state[DIV_TARGET] -= whole
        state[PHI_OFFSET] += whole
