#!/usr/bin/env python3
"""Wall time of each bench run of a sign-off, from the first to the last file written in its run folder."""

import sys
from pathlib import Path


def span(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return (min(times), max(times)) if times else None


def main(report):
    root = Path(report)
    runs = []
    for group in ("spec", "faults"):
        for folder in sorted((root / group).glob("*/*")):
            if folder.is_dir() and (found := span(folder)):
                runs.append((f"{group}/{folder.parent.name}/{folder.name}", *found))
    if not runs:
        print(f"no bench run folders under {root}", file=sys.stderr)
        return 1
    began = min(start for _, start, _ in runs)
    print(f"{'run':40} {'start':>7} {'wall':>7}")
    for name, start, end in sorted(runs, key=lambda run: run[2] - run[1], reverse=True):
        print(f"{name:40} {start - began:6.0f}s {end - start:6.0f}s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/khatune"))
