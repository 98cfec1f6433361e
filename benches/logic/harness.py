import copy
import json
import math
import os
from pathlib import Path

import numpy as np
from cocotb.triggers import RisingEdge

import khatune
from khatune.model import Analog, Params, kernel, load_params
from khatune.model.analog import Cycle

# an installed copy of the package elsewhere would hide this tree's model
if "KHATUNE_ROOT" in os.environ and Path(os.environ["KHATUNE_ROOT"]) not in Path(khatune.__file__).resolve().parents:
    raise ImportError(f"the model comes from {khatune.__file__}, outside {os.environ['KHATUNE_ROOT']}")

REFERENCE_HZ = 100e6
PERIOD_S = 1 / REFERENCE_HZ
SLOTS = 4

CTRL, RATIO, MODE, FINE, CAL, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14

STATES = ["idle", "gate", "wait", "search", "close", "settle", "detect", "reopen", "locked", "failed"]

# low bit first, as packed into the testbench's outputs vector
FIELDS = [("oen", 1), ("en", 1), ("hold", 1), ("rst_pfd", 1), ("rst_div", 1), ("p", 3), ("dith", 3), ("fine", 8),
          ("mid", 6), ("mim", 2), ("word", 16), ("locked", 1), ("cal_fail", 1), ("retried", 1), ("busy", 1),
          ("state", 4), ("wide_count", 8)]


class Outputs:
    __slots__ = [name for name, _ in FIELDS] + ["cycle"]

    def __init__(self, vector, cycle):
        self.cycle = cycle
        for name, width in FIELDS:
            setattr(self, name, vector & ((1 << width) - 1))
            vector >>= width

    @property
    def coarse(self):
        return self.mim, self.mid

    @property
    def state_name(self):
        return STATES[self.state] if self.state < len(STATES) else str(self.state)


def slowed(params, factor):
    """A copy of the parameters with every ring period scaled by factor, so every code runs factor times slower."""
    other = Params(copy.deepcopy(params))
    ring = other["ring"]
    for key in ("period_base_s", "mid_weight_s", "fine_weight_s", "dither_weight_s", "period_centre_s"):
        ring[key] = (np.asarray(ring[key], dtype=float) * factor).tolist()
    for key in ("period_curvature_per_s", "fine_curvature_per_s", "fine_mid_coupling_per_s"):
        ring[key] = (np.asarray(ring[key], dtype=float) / factor).tolist()
    ring["fine_cubic_per_s2"] = (np.asarray(ring["fine_cubic_per_s2"], dtype=float) / factor ** 2).tolist()
    return other


def ratio_word(ratio):
    return round(ratio * 65536)


def params_path():
    return Path(os.environ.get("KHATUNE_PARAMS", "khatune/model/params_tt.json"))


def record(name, value):
    """A figure for the bench's printout, kept beside the cocotb results."""
    path = os.environ.get("KHATUNE_LOGIC_FIGURES")
    if path:
        with open(path, "a") as out:
            out.write(json.dumps({"name": name, "value": value}) + "\n")


class Loop:
    """The logic's loops closed around the model: one model call per reference cycle."""

    def __init__(self, dut):
        self.dut = dut
        self.params = load_params(params_path())
        self.analog = None
        self.cycle = 0
        self.now = None
        self.result = None
        self.history = []
        self.keep_history = False
        self.toggle = 0
        self.last_state = None
        self.detector_reset = True
        # each is None or a function of the loop that replaces the model's flag
        self.wide = None
        self.hi = None
        self.lo = None
        self._outputs = dut.outputs
        self._analog = dut.analog
        self._sample = dut.sample

    def fresh_model(self):
        # the ring at the fit's own temperature, the corner's
        return Analog(self.params)

    def detector_enable(self, rst_pfd):
        """The model's pfd_enable for the cycle that starts at this reference edge."""
        # rst_pfd comes from a flop on this edge and clears the detector's flops asynchronously, so the edge on
        # which it falls still finds them in reset and the first comparison is the divider's edge
        if rst_pfd:
            enable = 0
        elif self.detector_reset:
            enable = kernel.RELEASE_AFTER_REFERENCE
        else:
            enable = 1
        self.detector_reset = bool(rst_pfd)
        return enable

    def advance(self, now):
        row = np.array([[now.mim, now.mid, now.fine, bin(now.dith).count("1"), now.p, now.hold,
                         self.detector_enable(now.rst_pfd), now.rst_div]], dtype=np.int64)
        edges, out, _ = self.analog.run(row)
        edges, out = edges[0], out[0]
        return Cycle(tuple(float(edge) for edge in edges if edge == edge), bool(out[kernel.OUT_WIDE]),
                     bool(out[kernel.OUT_HI]), bool(out[kernel.OUT_LO]), float(out[kernel.OUT_VCTRL]),
                     float(out[kernel.OUT_VC1]), float(out[kernel.OUT_FREQUENCY]),
                     float(out[kernel.OUT_PHASE_ERROR]))

    async def reset(self, cycles=4):
        self.analog = self.fresh_model()
        self.detector_reset = True
        self.dut.psel.value = 0
        self.dut.penable.value = 0
        self.dut.pwrite.value = 0
        self.dut.presetn.value = 0
        for _ in range(cycles):
            await self.step()
        self.dut.presetn.value = 1
        self.cycle = 0
        self.history = []

    async def step(self):
        await RisingEdge(self._sample)
        now = Outputs(int(self._outputs.value), self.cycle)
        result = self.advance(now)
        self.now, self.result = now, result
        wide = result.wide if self.wide is None else self.wide(self)
        hi = result.hi if self.hi is None else self.hi(self)
        lo = result.lo if self.lo is None else self.lo(self)

        edges = result.divider_edges
        if len(edges) > SLOTS:
            raise RuntimeError(f"{len(edges)} divider edges in one reference cycle, the testbench plays {SLOTS}")
        vector = 0
        for slot, time in enumerate(edges):
            if not 0 <= time < PERIOD_S:
                raise RuntimeError(f"divider edge at {time} s lies outside its reference cycle")
            vector |= min(round(time * 1e12), 9999) << (16 * slot)
        self.toggle ^= 1
        vector |= (len(edges) | int(lo) << 3 | int(hi) << 4 | int(wide) << 5 | self.toggle << 6) << (16 * SLOTS)
        self._analog.value = vector

        if self.now is not None and now.state != self.last_state:
            self.dut._log.debug("cycle %d: %s, mim %d mid %d word %#06x, ring %.6f GHz, vctrl %.3f V", now.cycle,
                                now.state_name, now.mim, now.mid, now.word, result.frequency_hz / 1e9, result.vctrl)
        self.last_state = now.state
        if self.keep_history:
            self.history.append((now, result.frequency_hz))
        self.cycle += 1
        return now

    async def run(self, cycles, until=None):
        """Steps up to cycles cycles; returns the outputs at which until first held, else None."""
        for _ in range(cycles):
            now = await self.step()
            if until is not None and until(now):
                return now
        return None

    async def transfer(self, address, data=None):
        dut = self.dut
        dut.paddr.value = address
        dut.pwrite.value = int(data is not None)
        dut.pwdata.value = data or 0
        dut.psel.value = 1
        dut.penable.value = 0
        await self.step()
        dut.penable.value = 1
        await self.step()
        error = int(dut.pslverr.value)
        value = int(dut.prdata.value)
        dut.psel.value = 0
        dut.penable.value = 0
        return value, error

    async def write(self, address, data):
        _, error = await self.transfer(address, data)
        return error

    async def read(self, address):
        return await self.transfer(address)

    async def start(self, ratio, fractional=True):
        """Reset, then the channel and mode, then enable: a cold start."""
        await self.reset()
        errors = await self.write(RATIO, ratio_word(ratio))
        errors += await self.write(MODE, int(fractional))
        errors += await self.write(CTRL, 1)
        return errors

    async def lock(self, limit_cycles):
        return await self.run(limit_cycles, until=lambda now: now.locked or now.cal_fail)

    def band_centres(self):
        """Ring frequency of each MIM band at mid 32 and the parked fine code, vctrl held at vmid."""
        centres = []
        for mim in range(4):
            analog = self.fresh_model()
            for _ in range(20):
                result = analog.cycle(mim=mim, mid=32, fine=127, dith=1, p=2, hold=True, pfd_enable=False,
                                      divider_reset=False)
            centres.append(result.frequency_hz)
        return centres

    async def in_lock(self, cycles):
        """Mean ring frequency, divider edges and largest phase error over some cycles."""
        total = 0.0
        edges = 0
        worst = 0.0
        for _ in range(cycles):
            await self.step()
            total += self.result.frequency_hz
            edges += len(self.result.divider_edges)
            error = self.result.phase_error_s
            worst = max(worst, abs(error) if math.isfinite(error) else math.inf)
        return total / cycles, edges, worst


class Checks:
    """Collects every miss of a case, so that one failed check does not hide the rest."""

    def __init__(self, log):
        self.log = log
        self.misses = []

    def __call__(self, ok, what):
        self.log.info("%s %s", "ok  " if ok else "MISS", what)
        if not ok:
            self.misses.append(what)
        return ok

    def done(self):
        assert not self.misses, "; ".join(self.misses)


def microseconds(cycles):
    return cycles * PERIOD_S * 1e6


def is_close(value, target, relative):
    return math.isfinite(value) and abs(value / target - 1) <= relative
