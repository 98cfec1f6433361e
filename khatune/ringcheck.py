"""The ring bench's figures and per-code frequencies in one run folder against those of a reference run."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_min_pct", "cover_gap_pct", "retry_gap_pct", "fine_step_mhz",
           "carry_error_lsb_max", "dither_match_pct", "fine_reach_min_pct", "drift_pct", "fine_reach_over_drift")


class CheckError(ValueError):
    pass


def load(folder):
    """ring.json of a run folder, with its figures from the file or from figures.txt beside it."""
    path = Path(folder) / "ring.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: {error}") from None
    if "figures" not in record:
        text = (Path(folder) / "figures.txt")
        if not text.is_file():
            raise CheckError(f"{folder} holds no figures, in ring.json or figures.txt")
        record["figures"] = {name: float(value) for name, value in
                             re.findall(r"(?m)^(\w+) = ([-+\d.eE]+|nan|inf)$", text.read_text())}
    for key in ("bands", "fine", "drift", "figures", "vctrl_span"):
        if key not in record:
            raise CheckError(f"{path} has no {key}")
    return record


def overlaps(band):
    low, centre, high = (np.array(band[key]) for key in ("low", "centre", "high"))
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return 100 * overlap / np.abs(np.diff(centre))


def worst(pairs):
    """(largest difference, its key) over {key: (reference, value)}, relative in ppm."""
    if not pairs:
        raise CheckError("nothing in common to compare")
    key = max(pairs, key=lambda key: abs(pairs[key][1] / pairs[key][0] - 1))
    return (pairs[key][1] / pairs[key][0] - 1) * 1e6, key


def compare(reference, short):
    """Lines of the comparison, and the largest differences by name."""
    lines, largest = [], {}
    if reference["vctrl_span"] != short["vctrl_span"]:
        raise CheckError("the two runs span different control ranges")
    lines.append(f"{'figure':24} {'reference':>12} {'short':>12} {'difference':>12}")
    for name in FIGURES:
        if name not in reference["figures"] and name not in short["figures"]:
            continue
        if name not in reference["figures"] or name not in short["figures"]:
            shown = [f"{figures[name]:12.6g}" if name in figures else f"{'-':>12}"
                     for figures in (reference["figures"], short["figures"])]
            lines.append(f"{name:24} {shown[0]} {shown[1]}")
            continue
        old, new = reference["figures"][name], short["figures"][name]
        largest[name] = new - old
        lines.append(f"{name:24} {old:12.6g} {new:12.6g} {new - old:+12.4g}")

    bands = sorted(set(reference["bands"]) & set(short["bands"]), key=int)
    if len(bands) != len(reference["bands"]) or len(bands) != len(short["bands"]):
        raise CheckError(f"the runs hold bands {sorted(reference['bands'])} and {sorted(short['bands'])}")
    for kind in ("centre", "low", "high"):
        pairs = {}
        for mim in bands:
            old, new = reference["bands"][mim][kind], short["bands"][mim][kind]
            if len(old) != len(new):
                raise CheckError(f"band {mim} holds {len(old)} and {len(new)} codes")
            pairs |= {(int(mim), mid): (a, b) for mid, (a, b) in enumerate(zip(old, new))}
        ppm, (mim, mid) = worst(pairs)
        largest[f"{kind}_ppm"] = ppm
        lines.append(f"largest {kind} frequency difference {ppm:+.0f} ppm, band {mim} mid {mid}")
    gaps = {}
    for mim in bands:
        old, new = overlaps(reference["bands"][mim]), overlaps(short["bands"][mim])
        band = {(int(mim), mid): b - a for mid, (a, b) in enumerate(zip(old, new))}
        key = max(band, key=lambda key: abs(band[key]))
        lines.append(f"band {mim}: least overlap {old.min():.2f} and {new.min():.2f} %, largest difference "
                     f"{band[key]:+.2f} points at mids {key[1]}/{key[1] + 1}")
        gaps |= band
    key = max(gaps, key=lambda key: abs(gaps[key]))
    largest["overlap_points"] = gaps[key]
    lines.append(f"largest overlap difference {gaps[key]:+.2f} points of the step, band {key[0]} "
                 f"mids {key[1]}/{key[1] + 1}")

    old = {(row["mim"], row["mid"], row["fine"], row["dither"]): row["hz"] for row in reference["fine"]}
    new = {(row["mim"], row["mid"], row["fine"], row["dither"]): row["hz"] for row in short["fine"]}
    common = {key: (old[key], new[key]) for key in old.keys() & new.keys()}
    ppm, key = worst(common)
    largest["fine_ppm"] = ppm
    lines.append(f"largest fine code difference {ppm:+.0f} ppm at band {key[0]} mid {key[1]} fine {key[2]} dither "
                 f"{key[3]}, {len(common)} codes in common, {len(old.keys() - new.keys())} in the reference alone")
    old = {(row["mim"], row["mid"], temp): value for row in reference["drift"] for temp, value in row["hz"].items()}
    new = {(row["mim"], row["mid"], temp): value for row in short["drift"] for temp, value in row["hz"].items()}
    common = {key: (old[key], new[key]) for key in old.keys() & new.keys()}
    ppm, key = worst(common)
    largest["drift_ppm"] = ppm
    lines.append(f"largest drift point difference {ppm:+.0f} ppm at band {key[0]} mid {key[1]} {key[2]} C, "
                 f"{len(common)} points in common of {len(old)}")
    return lines, largest


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare a ring bench run with a reference run")
    parser.add_argument("reference")
    parser.add_argument("short")
    arguments = parser.parse_args(argv)
    try:
        lines, _ = compare(load(arguments.reference), load(arguments.short))
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
