import json

import pytest

from khatune import ringcheck


def record(scale=1.0, figures=None):
    centre = [1.0e9 - 5e6 * mid for mid in range(4)]
    band = {"centre": centre, "low": [value * 0.99 for value in centre], "high": [value * 1.01 for value in centre]}
    return {"vctrl_span": 0.45,
            "bands": {"0": {key: [value * scale for value in values] for key, values in band.items()},
                      "1": band},
            "fine": [{"mim": 0, "mid": 3, "fine": code, "dither": 0, "hz": 1e9 - code * 1e5} for code in (1, 2)],
            "drift": [{"mim": 0, "mid": 3, "hz": {"-40": 1.0e9, "27": 1.01e9, "125": 1.02e9}}],
            "figures": figures or {"f_low_ghz": 0.985, "overlap_min_pct": 300.0}}


def test_comparison_gives_each_difference_and_its_sign():
    lines, largest = ringcheck.compare(record(), record(1.0002, {"f_low_ghz": 0.984, "overlap_min_pct": 310.0}))
    assert largest["f_low_ghz"] == pytest.approx(-0.001)
    assert largest["overlap_min_pct"] == pytest.approx(10.0)
    assert largest["centre_ppm"] == pytest.approx(200, rel=1e-6)
    assert largest["overlap_points"] == pytest.approx(0.0, abs=1e-6)
    _, backward = ringcheck.compare(record(1.0002), record())
    assert backward["centre_ppm"] == pytest.approx(-200, rel=1e-3)
    assert any("band 0" in line for line in lines)


def test_comparison_sees_a_changed_overlap():
    changed = record()
    changed["bands"]["1"]["high"][2] *= 1.001
    _, largest = ringcheck.compare(record(), changed)
    assert largest["high_ppm"] == pytest.approx(1000, rel=1e-6)
    # the step is 0.5 % of the frequency, so 0.1 % moves the overlap by about 20 points
    assert abs(largest["overlap_points"]) == pytest.approx(100 * 0.001 * 0.99e9 * 1.01 / 5e6, rel=1e-6)


def test_comparison_fails_on_missing_or_unequal_runs(tmp_path):
    with pytest.raises(ringcheck.CheckError):
        ringcheck.load(tmp_path)
    (tmp_path / "ring.json").write_text("{")
    with pytest.raises(ringcheck.CheckError):
        ringcheck.load(tmp_path)
    bare = record()
    del bare["figures"]
    (tmp_path / "ring.json").write_text(json.dumps(bare))
    with pytest.raises(ringcheck.CheckError):
        ringcheck.load(tmp_path)
    (tmp_path / "figures.txt").write_text("f_low_ghz = 0.622\n")
    assert ringcheck.load(tmp_path)["figures"] == {"f_low_ghz": 0.622}
    short = record()
    short["bands"]["0"]["centre"] = short["bands"]["0"]["centre"][:-1]
    with pytest.raises(ringcheck.CheckError):
        ringcheck.compare(record(), short)
    apart = record()
    apart["fine"] = [dict(row, mid=9) for row in apart["fine"]]
    with pytest.raises(ringcheck.CheckError):
        ringcheck.compare(record(), apart)
