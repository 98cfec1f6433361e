"""The typical jitter estimate's noise sources ahead of the loop, kept with the package, and the jitter that the
model's loop makes of them at any channel."""

import argparse
import json
import sys
from importlib import resources
from pathlib import Path

import numpy as np

from khatune.model import figures, jitter
from khatune.model.params import load_params

GENERATOR = "python3 -m khatune.model.noise (do not edit)"
AGREEMENT = 1e-6


class NoiseError(ValueError):
    pass


def jitter_at(params, ratio, sources):
    """(total s, {source: s}, lock point) of the integrated jitter on ratio: the stored sources shaped by the
    model's linear loop at ratio with params, and both modulators from their twins on that channel."""
    frequency = np.asarray(sources["frequency_hz"], dtype=float)
    loop = figures.linear_loop(params, ratio, frequency)
    lock = jitter.lock_point(params, ratio)
    transfer = jitter.paths(loop, lock.frequency)
    densities = jitter.shaped(sources["source_inputs"], transfer)
    densities |= jitter.modulator_densities(loop, lock, params.reference_hz)
    found = {source: jitter.integrated_s(frequency, densities[source]) for source in jitter.SOURCES}
    return float(np.sqrt(sum(value ** 2 for value in found.values()))), found, lock


def from_run(folder, run):
    """The sources of a model bench run folder's jitter.json, checked by shaping them again with the run's own
    parameters, which must give the run's figures. The run's parameters are kept with them, so that the check can
    be made again from the stored file."""
    folder = Path(folder)
    estimate = json.loads((folder / "jitter.json").read_text())
    if "source_inputs" not in estimate:
        raise NoiseError(f"{folder / 'jitter.json'} holds no source_inputs; it predates them")
    params = load_params(folder / "params_tt.json")
    sources = {"frequency_hz": estimate["frequency_hz"], "source_inputs": estimate["source_inputs"]}
    total, found, lock = jitter_at(params, jitter.RATIO, sources)
    expected = estimate["source_s"] | {"all": estimate["jitter_s"]}
    for source, seconds in (found | {"all": total}).items():
        if not abs(seconds - expected[source]) <= AGREEMENT * expected[source]:
            raise NoiseError(f"{source}: {1e12 * seconds:.4f} ps shaped again, {1e12 * expected[source]:.4f} ps in "
                             "the run")
    return {
        "generator": GENERATOR,
        "run": run,
        "corner": "tt",
        "ratio": jitter.RATIO,
        "lock": estimate["lock"],
        "jitter_s": estimate["jitter_s"],
        "source_s": estimate["source_s"],
        "frequency_hz": estimate["frequency_hz"],
        "source_inputs": estimate["source_inputs"],
        "params": json.loads((folder / "params_tt.json").read_text()),
    }


def load_sources(corner="tt"):
    """The stored sources of a corner, or None when the package holds none."""
    path = resources.files("khatune.model") / f"noise_{corner}.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description="store a model bench run's jitter sources ahead of the loop")
    parser.add_argument("--folder", required=True, help="model bench run folder at tt, holding jitter.json")
    parser.add_argument("--run", required=True, help="how the run was made, for the file's run entry")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    try:
        stored = from_run(arguments.folder, arguments.run)
    except (OSError, KeyError, ValueError, jitter.JitterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(json.dumps(stored, indent=1) + "\n")
    print(f"{arguments.out}: {1e12 * stored['jitter_s']:.3f} ps at {stored['ratio']:g}, sources "
          + ", ".join(stored["source_inputs"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
