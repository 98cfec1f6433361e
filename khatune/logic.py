"""The control logic's register map and start-up sequence, as the package's data files hold them."""

import dataclasses
import tomllib
from importlib import resources


def _load(name):
    return tomllib.loads((resources.files("khatune") / "data" / name).read_text())


def registers():
    """The register map: {bus, width, reference_hz, register: [{name, offset, access, reset, field: [...]}]}."""
    return _load("registers.toml")


def startup():
    """The start-up sequence: {reference_hz, window_log2, wide_latency, acquire_limit, loss_window, loss_count,
    step: [{name, outputs, cycles, time_us, ...}]}."""
    return _load("startup.toml")


def field_mask(field):
    high, low = field["bits"]
    return ((1 << (high - low + 1)) - 1) << low


def step(sequence, name):
    found = [entry for entry in sequence["step"] if entry["name"] == name]
    if len(found) != 1:
        raise KeyError(f"the start-up sequence holds {len(found)} steps named {name}")
    return found[0]


def cycles_to_close(sequence, slow_search=False):
    """Reference cycles from the edge that takes the ctrl.enable write to the end of the loop close; slow_search
    when every trial of the mid search was slow, so the nearest-code check counts once more."""
    names = [entry["name"] for entry in sequence["step"]]
    total = 0
    for entry in sequence["step"][:names.index("close") + 1]:
        total += entry["cycles_slow"] if slow_search and "cycles_slow" in entry else entry["cycles"]
    return total


@dataclasses.dataclass
class Acquire:
    """outcome is locked, loss or time-out; cycle is the reference edge of the lock flag or of the acquire's end,
    counted from the edge that takes the ctrl.enable write."""
    outcome: str
    cycle: int
    wide_samples: int


def acquire(sequence, wide, slow_search=False):
    """The lock detector's reading of the loop's wide flags after the close. wide holds one flag a reference
    period, the first for the period that the loop-close edge starts, each as the edge that ends it samples it."""
    settle = step(sequence, "settle")["cycles"]
    needed = step(sequence, "acquire")["cycles"]
    latency = sequence["wide_latency"]
    window, most = sequence["loss_window"], sequence["loss_count"]
    close = cycles_to_close(sequence, slow_search)

    # the detector's first sample is the flag of the period that ends the settle, less the synchroniser's delay
    first = settle + 1 - latency
    last = first + sequence["acquire_limit"] - 1
    if len(wide) <= last:
        raise ValueError(f"the run gives {len(wide)} periods after the close, {last + 1} are needed")
    clean = 0
    history = []
    for index in range(first, last + 1):
        sample = bool(wide[index])
        history = (history + [sample])[-window:]
        if sum(history) >= most:
            return Acquire("loss", close + latency + index, sum(history))
        clean = 0 if sample else clean + 1
        if clean == needed:
            return Acquire("locked", close + latency + index, int(sum(map(bool, wide[first:index + 1]))))
    return Acquire("time-out", close + latency + last, int(sum(map(bool, wide[first:last + 1]))))
