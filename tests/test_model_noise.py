import json

import numpy as np
import pytest

from khatune.model import jitter, noise
from khatune.model.params import Params, check


def stored():
    sources = noise.load_sources("tt")
    assert sources is not None, "the package holds no noise_tt.json"
    return sources


def test_stored_sources_name_their_run():
    sources = stored()
    assert sources["generator"] == noise.GENERATOR
    assert sources["corner"] == "tt" and sources["ratio"] == jitter.RATIO
    assert "model" in sources["run"] and "commit" in sources["run"]
    assert "schematic" in sources["run"] or "extraction" in sources["run"], "the run names no view"
    assert set(sources["source_inputs"]) == set(jitter.SOURCES) - {"mash", "dither"}
    for by_path in sources["source_inputs"].values():
        for path, density in by_path.items():
            assert path in jitter.Paths.__dataclass_fields__
            assert len(density) == len(sources["frequency_hz"])
            assert np.all(np.isfinite(density)) and min(density) >= 0


def test_stored_sources_give_the_run_again():
    sources = stored()
    total, found, lock = noise.jitter_at(check(Params(sources["params"])), sources["ratio"], sources)
    assert (lock.mim, lock.mid) == (sources["lock"]["mim"], sources["lock"]["mid"])
    for source, seconds in found.items():
        assert seconds == pytest.approx(sources["source_s"][source], rel=noise.AGREEMENT)
    assert total == pytest.approx(sources["jitter_s"], rel=noise.AGREEMENT)


def run_folder(path, sources):
    estimate = {key: sources[key] for key in ("jitter_s", "source_s", "frequency_hz", "source_inputs", "lock")}
    (path / "jitter.json").write_text(json.dumps(estimate))
    (path / "params_tt.json").write_text(json.dumps(sources["params"]))
    return estimate


def test_generator_checks_the_run(tmp_path):
    sources = stored()
    estimate = run_folder(tmp_path, sources)
    again = noise.from_run(tmp_path, sources["run"])
    assert again["source_inputs"] == sources["source_inputs"] and again["params"] == sources["params"]

    estimate["source_s"]["bias"] *= 1.001
    (tmp_path / "jitter.json").write_text(json.dumps(estimate))
    with pytest.raises(noise.NoiseError, match="bias"):
        noise.from_run(tmp_path, sources["run"])

    del estimate["source_inputs"]
    (tmp_path / "jitter.json").write_text(json.dumps(estimate))
    with pytest.raises(noise.NoiseError, match="no source_inputs"):
        noise.from_run(tmp_path, sources["run"])


def test_generator_command(tmp_path):
    run_folder(tmp_path, stored())
    out = tmp_path / "noise.json"
    assert noise.main(["--folder", str(tmp_path), "--run", "a run", "--out", str(out)]) == 0
    assert json.loads(out.read_text())["run"] == "a run"
    assert noise.main(["--folder", str(tmp_path / "none"), "--run", "a run", "--out", str(out)]) == 1
