"""The analog side of the loop around the logic, one reference period a call."""

import dataclasses

import numpy as np

from khatune.model import kernel


@dataclasses.dataclass
class Cycle:
    divider_edges: tuple
    wide: bool
    hi: bool
    lo: bool
    vctrl: float
    vc1: float
    frequency_hz: float
    phase_error_s: float


def filter_matrix(section, hold, control_tau=0.0):
    """State matrix of (vin, vc1, vctrl) for the filter, hold switches on or off, and with a control pole of
    control_tau the ring's lagged vctrl as a fourth state."""
    r1, c1, c2, r3, c3 = (section[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"))
    g1, g3 = hold / section["hold_r1_ohm"], hold / section["hold_r3_ohm"]
    matrix = np.array([[-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)],
                       [1 / (r1 * c1), -(1 / r1 + g1) / c1, 0.0],
                       [1 / (r3 * c3), 0.0, -(1 / r3 + g3) / c3]])
    if not control_tau > 0:
        return matrix
    lagged = np.zeros((4, 4))
    lagged[:3, :3] = matrix
    lagged[3, 2], lagged[3, 3] = 1 / control_tau, -1 / control_tau
    return lagged


def eigen(matrix):
    rates, vectors = np.linalg.eig(matrix)
    if np.max(np.abs(rates.imag)) > 1e-9 * np.max(np.abs(rates.real)):
        raise ValueError("the filter's state matrix has complex eigenvalues")
    rates, vectors = rates.real, vectors.real
    # a control pole on a filter pole leaves the matrix without a full set of eigenvectors
    if np.linalg.cond(vectors) > 1e8:
        raise ValueError("the control pole coincides with a pole of the filter")
    return rates, vectors, np.linalg.inv(vectors)


class Analog:
    """The ring, divider, detector, pump, filter and window comparator, advanced edge by edge."""

    def __init__(self, params, temp_c=None, samples_per_cycle=0):
        self.params = params
        self.temp_c = float(params["ring"]["temp_fit_c"] if temp_c is None else temp_c)
        self.samples_per_cycle = samples_per_cycle
        ring, pfd, filt, window = params["ring"], params["pfd"], params["filter"], params["window"]
        self.period = 1 / params.reference_hz
        self.vmid = float(ring["vmid_v"])

        scalars = np.zeros(kernel.SCALAR_SIZE)
        scalars[kernel.S_TREF] = self.period
        scalars[kernel.S_VMID] = self.vmid
        scalars[kernel.S_TEMP_FIT] = ring["temp_fit_c"]
        scalars[kernel.S_CARRY_STEP] = ring["carry_step_s"]
        scalars[kernel.S_DITHER_STEP] = ring["dither_toggle_step_s"]
        scalars[kernel.S_DIV_DELAY] = params["divider"]["delay_s"]
        scalars[kernel.S_FIRST_COUNT] = params["divider"]["first_count"]
        scalars[kernel.S_UP_OVERLAP] = pfd["up_overlap_s"]
        scalars[kernel.S_DN_OVERLAP] = pfd["dn_overlap_s"]
        scalars[kernel.S_WIDE_UP] = pfd["wide_up_s"]
        scalars[kernel.S_WIDE_DN] = pfd["wide_dn_s"]
        scalars[kernel.S_C1] = filt["c1_f"]
        scalars[kernel.S_C2] = filt["c2_f"]
        scalars[kernel.S_C3] = filt["c3_f"]
        scalars[kernel.S_RH1] = filt["hold_r1_ohm"]
        scalars[kernel.S_RH3] = filt["hold_r3_ohm"]
        scalars[kernel.S_WIN_HI] = window["hi_v"]
        scalars[kernel.S_WIN_LO] = window["lo_v"]
        scalars[kernel.S_HYSTERESIS] = window["hysteresis_v"]
        scalars[kernel.S_STEP_PUMP] = 0.25e-9
        scalars[kernel.S_STEP_IDLE] = 1e-9
        scalars[kernel.S_VCTRL_SPAN] = ring.get("vctrl_span_v", 0.45)
        self.scalars = scalars

        self.base = np.asarray(ring["period_base_s"], dtype=float)
        self.mid_weight = np.asarray(ring["mid_weight_s"], dtype=float)
        self.fine_weight = np.asarray(ring["fine_weight_s"], dtype=float)
        self.dith_weight = np.asarray(ring["dither_weight_s"], dtype=float)
        self.vctrl_gain = np.asarray(ring["vctrl_gain"], dtype=float)
        # a band without a measured curve keeps zeros, and run refuses it away from the fit temperature
        curve = np.array([[np.nan, np.nan] if row is None else row for row in ring["drift_curve"]], dtype=float)
        self.drifting = np.all(np.isfinite(curve), axis=1)
        self.drift = np.where(np.isfinite(curve), curve, 0.0)
        self.centre = np.asarray(ring["period_centre_s"], dtype=float)
        self.curvature = np.asarray(ring["period_curvature_per_s"], dtype=float)
        self.fine_curvature = np.asarray(ring["fine_curvature_per_s"], dtype=float)
        self.fine_cubic = np.asarray(ring["fine_cubic_per_s2"], dtype=float)
        self.coupling = np.asarray(ring["fine_mid_coupling_per_s"], dtype=float)
        pump = params["pump"]
        self.pump_v = np.asarray(pump["v"], dtype=float)
        self.pump_up = np.asarray(pump["up_a"], dtype=float)
        self.pump_dn = np.asarray(pump["dn_a"], dtype=float)

        self.control_tau = float(ring["control_tau_s"])
        rates, vectors, inverses = zip(*(eigen(filter_matrix(filt, hold, self.control_tau)) for hold in (0, 1)))
        self.rates, self.vectors, self.inverses = np.array(rates), np.array(vectors), np.array(inverses)
        self.state = kernel.initial_state(self.vmid)

    def code_frequency(self, mim, mid, fine, dith=1):
        """Ring frequency at vctrl = vmid and the fit temperature."""
        return kernel.code_frequency(mim, mid, fine, dith, self.base, self.mid_weight, self.fine_weight,
                                     self.dith_weight, self.centre, self.curvature, self.fine_curvature,
                                     self.fine_cubic, self.coupling)

    def code_drift(self, mim, mid):
        """(linear, quadratic) drift of a coarse code: linear in the mid code between the codes of its band held in
        the drift round, the nearest held code's beyond them, and the band's curve when none was held."""
        held = []
        for key, curve in self.params["ring"].get("drift_code_curves", {}).items():
            band, code = (int(part) for part in key.removeprefix("band").split("_mid"))
            if band == mim:
                held.append((code, curve))
        if not held:
            return self.drift[mim].copy()
        held.sort()
        mids = [code for code, _ in held]
        return np.array([np.interp(mid, mids, [curve[term] for _, curve in held]) for term in range(2)])

    def drift_ratio(self, mim, temp_c, mid=None):
        """Ring frequency at temp_c against the fit temperature's, on band mim (at mid, when given)."""
        self.check_drift([mim], [temp_c])
        drift = self.drift.copy()
        if mid is not None:
            drift[mim] = self.code_drift(mim, mid)
        return kernel.drift_ratio(drift, int(mim), float(temp_c) - self.scalars[kernel.S_TEMP_FIT])

    def check_drift(self, bands, temps):
        away = np.asarray(temps, dtype=float) != self.scalars[kernel.S_TEMP_FIT]
        if np.any(away):
            missing = sorted({int(band) for band in np.asarray(bands)[away] if not self.drifting[int(band)]})
            if missing:
                raise ValueError(f"band {missing[0]} has no drift curve, so it cannot run away from "
                                 f"{self.scalars[kernel.S_TEMP_FIT]:g} C")

    def set_voltages(self, vctrl, vc1, vin=None):
        """Filter voltages, the ring settled on vctrl."""
        self.state[kernel.VCTRL] = vctrl
        self.state[kernel.VLAG] = vctrl
        self.state[kernel.VC1] = vc1
        self.state[kernel.VIN] = vctrl if vin is None else vin

    def run(self, codes, temps=None):
        """Advance one reference period for each row of codes (mim, mid, fine, dith, p, hold, pfd_enable,
        divider_reset). Returns divider edges, outputs and phase samples, one row a cycle."""
        codes = np.ascontiguousarray(codes, dtype=np.int64)
        if codes.ndim != 2 or codes.shape[1] != 8:
            raise ValueError("codes need eight columns")
        count = len(codes)
        temps = np.full(count, self.temp_c) if temps is None else np.asarray(temps, dtype=float)
        if temps.shape != (count,) or not np.all(np.isfinite(temps)):
            raise ValueError("temps need one finite temperature a cycle")
        self.check_drift(codes[:, kernel.MIM], temps)
        edges = np.full((count, kernel.EDGE_SLOTS), np.nan)
        out = np.zeros((count, kernel.OUT_SIZE))
        samples = np.zeros((count, self.samples_per_cycle))
        kernel.run_cycles(self.state, codes, temps, self.drift, self.scalars, self.base, self.mid_weight, self.fine_weight,
                          self.dith_weight, self.centre, self.curvature, self.fine_curvature, self.fine_cubic,
                          self.coupling,
                          self.vctrl_gain,
                          self.pump_v, self.pump_up, self.pump_dn, self.rates, self.vectors, self.inverses, edges, out,
                          samples)
        return edges, out, samples

    def cycle(self, mim, mid, fine, dith, p, hold=False, pfd_enable=True, divider_reset=False):
        for name, value, top in (("mim", mim, 3), ("mid", mid, 63), ("fine", fine, 255), ("dith", dith, 3),
                                 ("p", p, 7)):
            if not 0 <= int(value) <= top:
                raise ValueError(f"{name} = {value} is outside 0 to {top}")
        row = [[mim, mid, fine, dith, p, int(bool(hold)), int(bool(pfd_enable)), int(bool(divider_reset))]]
        edges, out, _ = self.run(row)
        edges, out = edges[0], out[0]
        return Cycle(tuple(float(edge) for edge in edges if edge == edge), bool(out[kernel.OUT_WIDE]),
                     bool(out[kernel.OUT_HI]), bool(out[kernel.OUT_LO]), float(out[kernel.OUT_VCTRL]),
                     float(out[kernel.OUT_VC1]), float(out[kernel.OUT_FREQUENCY]),
                     float(out[kernel.OUT_PHASE_ERROR]))
