"""Fitted parameters of the model, as the fit writes them."""

import copy
import json
from pathlib import Path

import numpy as np

REQUIRED = {
    "ring": ["vmid_v", "period_base_s", "mid_weight_s", "fine_weight_s", "dither_weight_s", "vctrl_gain",
             "period_centre_s", "period_curvature_per_s", "fine_curvature_per_s", "fine_cubic_per_s2",
             "fine_mid_coupling_per_s",
             "temp_fit_c", "drift_curve", "carry_step_s", "dither_toggle_step_s", "control_tau_s"],
    "divider": ["delay_s", "first_count"],
    "pfd": ["up_overlap_s", "dn_overlap_s", "wide_up_s", "wide_dn_s"],
    "pump": ["v", "up_a", "dn_a"],
    "filter": ["r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "hold_r1_ohm", "hold_r3_ohm"],
    "window": ["hi_v", "lo_v", "hysteresis_v"],
}


BANDS = range(4)


class ParamsError(ValueError):
    pass


class Params(dict):
    """The parameter tree; sections are plain dicts, lists of numbers stay lists until the model takes them."""

    @property
    def reference_hz(self):
        return float(self["reference_hz"])

    def with_pump_mismatch(self, fraction):
        """A copy with the dn current scaled so that up exceeds dn by fraction (of their mean) more than measured."""
        other = Params(copy.deepcopy(self))
        scale = (1 - fraction / 2) / (1 + fraction / 2)
        other["pump"]["dn_a"] = [value * scale for value in self["pump"]["dn_a"]]
        other["pump"]["mismatch_added"] = fraction
        return other


def check(params):
    if not isinstance(params.get("generator"), str):
        raise ParamsError("the parameters name no generator")
    for section, keys in REQUIRED.items():
        if section not in params:
            raise ParamsError(f"section {section} is missing")
        missing = [key for key in keys if key not in params[section]]
        if missing:
            raise ParamsError(f"{section} lacks {', '.join(missing)}")
    ring = params["ring"]

    # a fit of fewer bands names them, and leaves every other band's rows unset (null)
    bands = ring.get("bands", list(BANDS))
    if not (isinstance(bands, list) and bands and len(set(bands)) == len(bands)
            and all(isinstance(band, int) and band in BANDS for band in bands)):
        raise ParamsError(f"ring bands {bands} are not distinct MIM bands 0 to 3")
    unset = [band for band in BANDS if band not in bands]
    shapes = {"period_base_s": (4,), "mid_weight_s": (4, 6), "fine_weight_s": (4, 8), "dither_weight_s": (4,),
              "vctrl_gain": (4, 2), "period_centre_s": (4,), "period_curvature_per_s": (4,),
              "fine_curvature_per_s": (4,), "fine_cubic_per_s2": (4,), "fine_mid_coupling_per_s": (4,)}
    for key, shape in shapes.items():
        try:
            value = np.asarray(ring[key], dtype=float)
        except (TypeError, ValueError):
            raise ParamsError(f"ring {key} is not an array of numbers") from None
        if value.shape != shape or not np.all(np.isfinite(value[bands])):
            raise ParamsError(f"ring {key} is not an array of shape {shape}, finite on bands {bands}")
        if not np.all(np.isnan(value[unset])):
            raise ParamsError(f"ring {key} holds values for bands {unset}, which the fit does not name")
    # a band without a measured drift curve is null
    try:
        curve = np.asarray([[np.nan, np.nan] if row is None else row for row in ring["drift_curve"]], dtype=float)
    except (TypeError, ValueError):
        raise ParamsError("ring drift_curve is not an array of numbers") from None
    if curve.shape != (4, 2) or not np.all(np.isfinite(curve) == np.isfinite(curve[:, :1])):
        raise ParamsError("ring drift_curve is not four rows (linear, quadratic per degree), or null for a band")
    if not isinstance(ring["temp_fit_c"], (int, float)) or not np.isfinite(ring["temp_fit_c"]):
        raise ParamsError("ring temp_fit_c is not a temperature")
    tau = ring["control_tau_s"]
    if not (isinstance(tau, (int, float)) and np.isfinite(tau) and 0 <= tau < 1e-6):
        raise ParamsError(f"ring control_tau_s {tau!r} is not a time constant from 0 to 1 us")
    if not np.all(np.asarray(ring["period_base_s"], dtype=float)[bands] > 0):
        raise ParamsError("ring periods must be positive")
    pump = params["pump"]
    if not len(pump["v"]) == len(pump["up_a"]) == len(pump["dn_a"]) or len(pump["v"]) < 2:
        raise ParamsError("pump tables differ in length")
    if np.any(np.diff(pump["v"]) <= 0):
        raise ParamsError("pump voltages must rise")
    for key in REQUIRED["filter"]:
        if not params["filter"][key] > 0:
            raise ParamsError(f"filter {key} must be positive")
    return params


def load_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParamsError(f"{path}: {error}") from None
    return check(Params(params))


def save_params(params, path):
    check(params)
    Path(path).write_text(json.dumps(params, indent=1) + "\n")
