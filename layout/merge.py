#!/usr/bin/env python3
"""Merges identical devices on identical nets of Magic's flat extraction of the ring into one line with m."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOS = re.compile(r"sky130_fd_pr__[np]fet_")
# junction parameters of a mos, summed over the merged fingers and divided by m, so the m copies carry the
# fingers' total junction area and perimeter
SHARED = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parse(text):
    """header lines, the subckt line, devices as (nets, model, params) and capacitor lines"""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one .subckt ... .ends")
    devices, capacitors = [], []
    for number, line in enumerate(lines[starts[0] + 1:ends[0]], start=starts[0] + 2):
        if not line.strip() or line.startswith("*"):
            continue
        words = line.split()
        if words[0][0] in "Xx":
            fields = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if len(fields) < 2 or not fields[-1].startswith("sky130_fd_pr__"):
                raise NetlistError(f"line {number}: no kit model in '{line}'")
            for key, value in params.items():
                try:
                    float(value)
                except ValueError:
                    raise NetlistError(f"line {number}: parameter {key}={value} is not a number") from None
            devices.append((tuple(fields[:-1]), fields[-1], params))
        elif words[0][0] in "Cc":
            if len(words) != 4 or not re.fullmatch(r"[0-9.eE+-]+[fF]?", words[3]):
                raise NetlistError(f"line {number}: unexpected capacitor '{line}'")
            capacitors.append(line)
        else:
            raise NetlistError(f"line {number}: unexpected element '{line}'")
    if not devices:
        raise NetlistError("no devices")
    return lines[:starts[0]], lines[starts[0]], devices, capacitors


def key(nets, model, params):
    """drain and source of a mos are interchangeable, so they are sorted, and their junctions go with them"""
    params = dict(params)
    if MOS.match(model) and nets[2] < nets[0]:
        nets = (nets[2], nets[1], nets[0]) + nets[3:]
        params["ad"], params["as"] = params.get("as"), params.get("ad")
        params["pd"], params["ps"] = params.get("ps"), params.get("pd")
    size = tuple(sorted((name, value) for name, value in params.items() if name not in SHARED))
    return (nets, model, size), params


def merge(devices):
    groups = {}
    for nets, model, params in devices:
        group, params = key(nets, model, params)
        groups.setdefault(group, []).append(params)
    merged = []
    for (nets, model, size), members in groups.items():
        count = len(members)
        params = dict(size)
        for name in SHARED:
            values = [member[name] for member in members if member.get(name) is not None]
            if values:
                params[name] = f"{sum(float(value) for value in values) / count:.6g}"
        if "m" in params:
            raise NetlistError(f"{model} on {nets} already has m")
        if count > 1:
            params["m"] = str(count)
        merged.append((nets, model, params))
    return merged


def write(header, subckt, devices, capacitors):
    out = list(header) + ["* identical devices on identical nets merged with m"] + [subckt]
    for number, (nets, model, params) in enumerate(devices):
        out.append(f"X{number} {' '.join(nets)} {model} " + " ".join(f"{name}={value}" for name, value in params.items()))
    out += capacitors
    out.append(".ends")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    header, subckt, devices, capacitors = parse(args.source.read_text())
    merged = merge(devices)
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(write(header, subckt, merged, capacitors))
    print(f"{args.target}: {len(devices)} devices merged into {len(merged)} lines, {len(capacitors)} capacitors kept")


if __name__ == "__main__":
    sys.exit(main())
