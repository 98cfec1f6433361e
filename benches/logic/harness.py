import json
import math
import os
from pathlib import Path

from cocotb.triggers import RisingEdge

from khatune.model import Analog, load_params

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
        # each is None or a function of the loop that replaces the model's flag
        self.wide = None
        self.hi = None
        self.lo = None
        self._outputs = dut.outputs
        self._analog = dut.analog
        self._sample = dut.sample

    def fresh_model(self):
        return Analog(self.params, temp_c=27.0)

    async def reset(self, cycles=4):
        self.analog = self.fresh_model()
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
        result = self.analog.cycle(mim=now.mim, mid=now.mid, fine=now.fine, dith=bin(now.dith).count("1"), p=now.p,
                                   hold=bool(now.hold), pfd_enable=not now.rst_pfd,
                                   divider_reset=bool(now.rst_div))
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
