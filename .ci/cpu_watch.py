#!/usr/bin/env python3
"""CPU time of every bench run of a sign-off, sampled from /proc while it runs.

Each process is charged to the run folder named by its SIGNOFF_DIR, or else by its working folder when that lies
under the sign-off folder, so a command bench's ngspice, Icarus and Python children all count to its run. A
process is read every half second, so one that lives less than that is missed; the exact CPU of the whole
sign-off comes from the shell that starts it.
"""

import json
import os
import signal
import sys
import time
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
INTERVAL_S = 0.5


def run_folder(path, root):
    """The run folder (GROUP/BENCH/RUN) that holds path, under root, or None."""
    try:
        parts = Path(path).resolve().relative_to(root).parts
    except ValueError:
        return None
    if len(parts) >= 3 and parts[0] in ("spec", "faults"):
        return "/".join(parts[:3])
    return None


def environment_dir(pid):
    try:
        text = Path(f"/proc/{pid}/environ").read_bytes()
    except OSError:
        return None
    for entry in text.split(b"\0"):
        if entry.startswith(b"SIGNOFF_DIR="):
            return entry[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return None


def cpu_ticks(pid):
    """(start time, own user plus system ticks) of a process, from its stat line."""
    text = Path(f"/proc/{pid}/stat").read_text()
    fields = text[text.rindex(")") + 2:].split()
    return int(fields[19]), int(fields[11]) + int(fields[12])


def sample(root, seen, keys):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        pid = int(entry.name)
        try:
            start, ticks = cpu_ticks(pid)
        except (OSError, ValueError, IndexError):
            continue
        identity = (pid, start)
        if identity not in keys:
            folder = environment_dir(pid)
            key = run_folder(folder, root) if folder else None
            if key is None:
                try:
                    key = run_folder(os.readlink(f"/proc/{pid}/cwd"), root)
                except OSError:
                    key = None
            keys[identity] = key
        if keys[identity] is not None:
            seen[identity] = ticks


def main(root, output):
    root = Path(root).resolve()
    seen, keys = {}, {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda number, frame: stopping.append(number))
    signal.signal(signal.SIGINT, lambda number, frame: stopping.append(number))
    while not stopping:
        sample(root, seen, keys)
        time.sleep(INTERVAL_S)
    totals = {}
    for identity, ticks in seen.items():
        totals[keys[identity]] = totals.get(keys[identity], 0.0) + ticks / TICK
    Path(output).write_text(json.dumps(totals, indent=1, sort_keys=True) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: cpu_watch.py SIGNOFF_FOLDER OUTPUT_JSON", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
