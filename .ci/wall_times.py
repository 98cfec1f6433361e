#!/usr/bin/env python3
"""Wall and CPU time of each bench run of a sign-off.

The wall time runs from the first to the last file written in the run folder, and the CPU time is the sampled
figure of cpu_watch.py for the same folder.
"""

import json
import sys
from pathlib import Path


def span(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return (min(times), max(times)) if times else None


def main(report, cpu_file=None):
    root = Path(report)
    cpu = json.loads(Path(cpu_file).read_text()) if cpu_file else {}
    runs = []
    for group in ("spec", "faults"):
        for folder in sorted((root / group).glob("*/*")):
            if folder.is_dir() and (found := span(folder)):
                name = f"{group}/{folder.parent.name}/{folder.name}"
                runs.append((name, *found, cpu.get(name)))
    if not runs:
        print(f"no bench run folders under {root}", file=sys.stderr)
        return 1
    began = min(start for _, start, _, _ in runs)
    print(f"{'run':40} {'start':>7} {'wall':>7} {'cpu':>7}")
    for name, start, end, seconds in sorted(runs, key=lambda run: run[2] - run[1], reverse=True):
        shown = f"{seconds:6.0f}s" if seconds is not None else "      -"
        print(f"{name:40} {start - began:6.0f}s {end - start:6.0f}s {shown}")
    unmatched = sorted(set(cpu) - {name for name, *_ in runs})
    for name in unmatched:
        print(f"{name:40} {'':>7} {'':>7} {cpu[name]:6.0f}s")
    total = sum(cpu.values())
    if cpu:
        print(f"{'sampled CPU of all bench runs':56} {total:6.0f}s ({total / 60:.1f} CPU-minutes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
