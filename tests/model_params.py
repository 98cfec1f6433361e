from khatune.model.params import Params, check

PERIOD_S = 1e-9
MID_STEP_S = 5.7e-12
FINE_STEP_S = 0.7e-12
KVCO_PER_V = 0.025


def synthetic(**changes):
    """A ring of exact binary banks at 1.0 GHz in band 1 with mid 32 and array code 127 plus one cell, an ideal
    pump of 100 uA and the planned filter."""
    bases = [PERIOD_S * scale - 32 * MID_STEP_S - 128 * FINE_STEP_S for scale in (1.3, 1.0, 0.8, 0.65)]
    params = Params({
        "generator": "tests/model_params.py",
        "reference_hz": 100e6,
        "ring": {"vmid_v": 0.9, "period_base_s": bases,
                 "mid_weight_s": [[MID_STEP_S * 2 ** bit for bit in range(6)]] * 4,
                 "fine_weight_s": [[FINE_STEP_S * 2 ** bit for bit in range(8)]] * 4,
                 "dither_weight_s": [FINE_STEP_S] * 4, "period_centre_s": [PERIOD_S * scale for scale in (1.3, 1.0, 0.8, 0.65)],
                 "period_curvature_per_s": [0.0] * 4, "fine_curvature_per_s": [0.0] * 4,
                 "fine_cubic_per_s2": [0.0] * 4,
                 "fine_mid_coupling_per_s": [0.0] * 4, "vctrl_gain": [[KVCO_PER_V, 0.0]] * 4, "vctrl_span_v": 0.45,
                 "dither_port": False, "temp_fit_c": 27.0, "drift_curve": [[0.0, 0.0]] * 4, "carry_step_s": 0.0,
                 "dither_toggle_step_s": 0.0, "control_tau_s": 0.0},
        "divider": {"delay_s": 300e-12, "first_count": 6},
        "pfd": {"up_overlap_s": 270e-12, "dn_overlap_s": 270e-12, "wide_up_s": 3.3e-9, "wide_dn_s": 3.3e-9},
        "pump": {"v": [0.0, 0.1, 1.7, 1.8], "up_a": [100e-6, 100e-6, 100e-6, 0.0], "dn_a": [0.0, 100e-6, 100e-6, 100e-6]},
        "filter": {"r1_ohm": 40e3, "c1_f": 25e-12, "c2_f": 0.4e-12, "r3_ohm": 5e3, "c3_f": 0.6e-12,
                   "hold_r1_ohm": 32.5e3, "hold_r3_ohm": 42e3},
        "window": {"hi_v": 0.96, "lo_v": 0.84, "hysteresis_v": 0.0104},
    })
    for path, value in changes.items():
        section, key = path.split("__")
        params[section][key] = value
    return check(params)
