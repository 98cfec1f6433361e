import json
import math

import numpy as np
import pytest

from khatune import period

CODES = ([(0, 0, 0), (0, 0, 255)] + [(0, mid, 127) for mid in (0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63)]
         + [(1, 63, 127), (3, 63, 127), (3, 0, 127), (2, 0, 127)])
TRUTH = {
    "tt": (420.0, 0.27, [150.0, 300.0, 4.1, 8.3, 16.2, 33.0, 65.0, 131.0, 40.0]),
    "ss": (560.0, 0.45, [200.0, 410.0, 5.0, 10.4, 20.1, 41.0, 82.0, 166.0, 55.0]),
    "ff": (330.0, 0.16, [110.0, 230.0, 3.0, 6.1, 12.2, 24.0, 49.0, 97.0, 31.0]),
}
SLOPES = [-0.02, -0.03, -1e-4, 2e-4, -3e-4, -5e-4, -1e-3, -2e-3, 0.05]


def synthetic(corners=("tt", "ss", "ff"), source="schematic", wires=(0.0, 600.0, 1200.0)):
    records = []
    for corner in corners:
        t0, k, tiers = TRUTH[corner]
        for wire in wires:
            for mim, mid, fine in CODES:
                switched = np.array(tiers) + np.array(SLOPES) * wire
                value = t0 + k * wire + float(np.dot(period.terms(mim, mid, fine), switched))
                records.append({"corner": corner, "source": source, "mim": mim, "mid": mid, "fine": fine,
                                "wire_ff": wire, "period_ps": value})
    return records


def test_fit_recovers_t0_k_and_tiers():
    fits = period.fit_corners(synthetic(), "schematic")
    for corner, (t0, k, tiers) in TRUTH.items():
        found = fits[corner]
        assert found.t0_ps == pytest.approx(t0, abs=1e-6)
        assert found.k_ps_per_ff == pytest.approx(k, abs=1e-9)
        assert [found.tiers_ps[tier] for tier in period.TIERS] == pytest.approx(tiers, abs=1e-6)
        assert [found.slopes_ps_per_ff[tier] for tier in period.TIERS] == pytest.approx(SLOPES, abs=1e-9)
        assert found.worst_ps < 1e-6


def test_fit_keeps_sources_apart():
    records = synthetic() + [dict(record, source="extracted", period_ps=2 * record["period_ps"])
                             for record in synthetic()]
    assert period.fit(records, "ss", "extracted").k_ps_per_ff == pytest.approx(0.9)
    assert period.fit(records, "ss", "schematic").k_ps_per_ff == pytest.approx(0.45)


def test_period_ratio_and_slope():
    records = synthetic()
    fit = period.fit(records, "tt", "schematic")
    fastest = 420 + 0.27 * 454 + (40 + 0.05 * 454) * 127 / 255
    assert fit.period_ps(0, 0, 127, 454) == pytest.approx(fastest)
    switched = np.array([150, 300, 4.1, 8.3, 16.2, 33, 65, 131]) + np.array(SLOPES[:8]) * 454
    assert fit.ratio(454) == pytest.approx((fastest + switched.sum()) / fastest)
    assert period.slope(records, "ff", "schematic", (0, 0, 0)) == pytest.approx(0.16)
    assert period.slope(records, "ff", "schematic", (3, 63, 127)) == pytest.approx(
        0.16 + sum(SLOPES[:8]) + SLOPES[8] * 127 / 255)


def test_missing_corner_fails():
    with pytest.raises(period.ModelError, match="ff"):
        period.fit_corners(synthetic(corners=("tt", "ss")), "schematic")


def test_one_wire_load_fails():
    with pytest.raises(period.ModelError, match="one wire load"):
        period.fit(synthetic(wires=(454.0,)), "tt", "schematic")


def test_tier_never_switched_alone_fails():
    records = [record for record in synthetic() if record["mim"] in (0, 3)]
    with pytest.raises(period.ModelError, match="every tier"):
        period.fit(records, "tt", "schematic")


@pytest.mark.parametrize("change", [
    {"period_ps": "812"}, {"period_ps": math.nan}, {"period_ps": -5.0}, {"mid": 64}, {"mim": 1.0},
    {"corner": "nokit"}, {"source": "drawn"}, {"wire_ff": None},
])
def test_garbled_record_fails(tmp_path, change):
    records = synthetic()
    records[5] = dict(records[5], **change)
    path = tmp_path / "periods.json"
    path.write_text(json.dumps({"records": records}))
    with pytest.raises(period.ModelError):
        period.read([path])


def test_missing_field_or_file_fails(tmp_path):
    records = synthetic()
    del records[3]["period_ps"]
    path = tmp_path / "periods.json"
    path.write_text(json.dumps({"records": records}))
    with pytest.raises(period.ModelError, match="period_ps"):
        period.read([path])
    path.write_text('{"records": [')
    with pytest.raises(period.ModelError):
        period.read([path])
    with pytest.raises(period.ModelError):
        period.read([tmp_path / "absent.json"])
    path.write_text(json.dumps({"records": []}))
    with pytest.raises(period.ModelError, match="no records"):
        period.read([path])


def test_read_round_trip(tmp_path):
    path = tmp_path / "periods.json"
    path.write_text(json.dumps({"records": synthetic()}))
    assert period.fit_corners(period.read([path]), "schematic")["ss"].t0_ps == pytest.approx(560)


def test_mid_steps_even_and_uneven():
    records = synthetic()
    fit = period.fit(records, "tt", "schematic")
    fit.tiers_ps.update({f"mid{bit}": 5.0 * 2 ** bit for bit in range(6)})
    fit.slopes_ps_per_ff.update({f"mid{bit}": 0.0 for bit in range(6)})
    assert fit.mid_steps_ps() == pytest.approx([5.0] * 63)
    assert fit.mid_spread() == pytest.approx(0.0, abs=1e-12)
    # a short top bit makes the 31 to 32 step the smallest, a long one the largest
    for top, step in ((150.0, -5.0), (170.0, 15.0)):
        fit.tiers_ps["mid5"] = top
        steps = fit.mid_steps_ps()
        assert steps[31] == pytest.approx(step)
        assert fit.mid_spread() == pytest.approx(abs(step / np.mean(steps) - 1))


def test_residual_bound_and_largest_ratio():
    assert period.largest_mid_share(0.0099) == pytest.approx(2 * (0.7 * 0.0099 - 0.003))
    assert period.largest_mid_share(0.004) < 0
    assert period.largest_ratio(0.004) == 1.0
    step = period.largest_mid_share(0.0113)
    assert period.largest_ratio(0.0113) == pytest.approx(1 + 63 * step * 2.5 + 3 * 0.0113)
    assert period.largest_ratio(0.0113, 0.2) < period.largest_ratio(0.0113)
    assert period.largest_ratio(0.0125) > period.largest_ratio(0.0099)


def test_needed_ratio():
    assert period.needed_ratio(1.26e9, 2.0e9) == pytest.approx(2.0 / 0.86)
    assert period.needed_ratio(1.0e9, 2.0e9) > period.needed_ratio(1.26e9, 2.0e9)


def test_resized():
    text = open(period.__file__.replace("khatune/period.py", "circuits/ring.spice")).read()
    sizes = period.tier_sizes(text)
    assert sizes == {"stage": 1.0, "mid_length": 2.0, "mim_side": 7.4, "fine_length": 1.5}
    bigger = period.resized(text, {"stage": 1.2, "mid_length": 2.6, "mim_side": 8.0, "fine_length": 1.2})
    assert "xpstarve vp pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.4 l=0.35 nf=1 m=246 " in bigger
    assert " w=86.4 " in bigger and " w=18.36 " in bigger
    assert period.tier_sizes(bigger) | {"stage": 1.0} == {"stage": 1.0, "mid_length": 2.6, "mim_side": 8.0,
                                                          "fine_length": 1.2}
    lengths = period.resized(text, {"mid_lengths": [2.0, 2.0, 2.0, 2.0, 2.0, 1.9]})
    assert lengths.count("lcap=1.9") == 6 and lengths.count("lcap=2\n") == 28
    assert "xrdegen vfol vrefs vss sky130_fd_pr__res_high_po w=0.35 l=110 m=4" in period.resized(
        text, {"degeneration_length": 110})
    with pytest.raises(period.ModelError):
        period.resized(text, {"starve": 2})
    with pytest.raises(period.ModelError):
        period.resized(text, {"mid_lengths": [2.0] * 5})


def test_local_fit_at_one_wire_load():
    records = synthetic(wires=(454.0,))
    found = period.local(records, "ss", "schematic")
    assert found.t0_ps == pytest.approx(560.0 + 0.45 * 454)
    assert found.tiers_ps["mid5"] == pytest.approx(166.0 - 2e-3 * 454)
    assert found.period_ps(3, 63, 127, 0.0) == pytest.approx(period.fit(synthetic(), "ss", "schematic").period_ps(
        3, 63, 127, 454.0))
    with pytest.raises(period.ModelError, match="not one"):
        period.local(synthetic(), "ss", "schematic")


def test_scaled():
    found = period.fit(synthetic(), "tt", "schematic")
    stronger = period.scaled(found, stage=2.0, mid=1.5, mim=1.0, fine=0.5, fixed_share=0.5)
    assert stronger.k_ps_per_ff == pytest.approx(0.135)
    assert stronger.slopes_ps_per_ff["mid5"] == pytest.approx(-2e-3 * 1.5 / 4)
    assert stronger.tiers_ps["mid5"] == pytest.approx(131.0 * 0.75)
    assert stronger.tiers_ps["mim1"] == pytest.approx(150.0)
    assert stronger.tiers_ps["fine"] == pytest.approx(10.0)
    assert stronger.t0_ps == pytest.approx(420.0 * 0.75)
