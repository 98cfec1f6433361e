"""Block measurements for the model: the decks, their runs and the figures read back from them."""

import concurrent.futures
import dataclasses
import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from khatune import measure, raw, ringmeasure, spice

ROOT = Path(__file__).resolve().parent.parent.parent
REFERENCE_HZ = 100e6
BLOCKS = ["bias", "ring", "divider", "pfd", "cp", "lpf", "wincomp", "outbuf"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
EDGE_S = 100e-12
RESET_S = 4e-9
DIVIDER_P = 2
PUMP_SWEEP = (0.1, 1.7, 0.05)
PFD_OFFSETS_NS = [0, 0, 0, 0, 1, 0, -1, 0, 5, 0, 0, -5, 0, 0, 2, 0, 0, -2, 0, 0]


class DeckError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    temp: float


def setup(corner, folder=None, write=True):
    """Under signoff the header, netlist and folder come from its environment; otherwise they are written here,
    unless write is false (a folder read again keeps the files of the run that made it)."""
    if "SIGNOFF_DIR" in os.environ:
        return Setup(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                     os.environ.get("SIGNOFF_CORNER", corner), float(os.environ.get("SIGNOFF_TEMP", "nan")))
    folder = Path(folder or ROOT / "build" / "run" / f"model-{corner}").resolve()
    entry = spice.corners()[corner]
    if not write:
        return Setup(folder, folder / "header.spice", folder / "cells.spice", float(entry["vdd"]), corner,
                     float(entry["temp"]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join([f'.include "{spice.kit_cells()}"']
                                 + [f'.include "{ROOT}/circuits/{name}.spice"' for name in BLOCKS]) + "\n")
    return Setup(folder, header, netlist, float(entry["vdd"]), corner, float(entry["temp"]))


def subckt_ports(path, name):
    """Ports of a subcircuit, continuation lines joined."""
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt\s+{name}\s+(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not found:
        raise DeckError(f"{path} holds no subcircuit {name}")
    return (found[1] + " " + found[2].replace("\n+", " ")).split()


def ring_has_dither():
    return "dith0" in subckt_ports(ROOT / "circuits" / "ring.spice", "ring")


# ring

CODE_LINES = (["mim1", "mim0"] + [f"mid{bit}" for bit in range(5, -1, -1)] + [f"fine{bit}" for bit in range(7, -1, -1)]
              + ["dith2", "dith1", "dith0"])
# every hold of a kind is counted over the same edges from its own operating point; the fine bits and the cell sum
# to the carries' steps, so they take four times the time points of the rest. At 80 points a period single edges
# still scatter by about 20 fs between codes, some 3% of one array step, while at 160 they agree within 2 fs.
HOLD_SKIP = 2
PRECISE_PERIODS = 2
PRECISE_POINTS = 160
COARSE_PERIODS = 2
COARSE_POINTS = 40
SWITCH_POINTS = 40
# four whole divider counts and more of each band at ss, where band 3 runs at about 0.51 GHz
SETTLE_RUN_S = (42e-9, 56e-9, 70e-9, 86e-9)
# about 30 time points a period of each band's centre at ff
SETTLE_STEP_S = (18e-12, 24e-12, 30e-12, 36e-12)
# a switch disturbs the ring for about one period, so each slot is fitted from 1.5 ns after its switch with three
# edges at least; the ring still drifts slowly when the first switch comes, which the fit follows
SWITCH_FIT_S = 12e-9
SWITCH_START_S = 20e-9
SWITCH_SLOT_S = 6e-9
SWITCH_SKIP_S = 1.5e-9
SWITCH_LEAST = 3
SWITCH_CARRIES = 16
SWITCH_TOGGLES = 8
VCTRL_ENDS = (-0.45, 0.45)


@dataclasses.dataclass
class Hold:
    mid: int
    fine: int
    dith: int
    vctrl: float
    label: str
    precise: bool = False
    # longest period expected, against the centre's
    slower: float = 1.05
    # time step against the kind's own, for a repeated hold on a shifted grid
    step_scale: float = 1.0


def code_levels(mim, mid, fine, dith):
    levels = {"mim1": mim >> 1 & 1, "mim0": mim & 1}
    levels |= {f"mid{bit}": mid >> bit & 1 for bit in range(6)}
    levels |= {f"fine{bit}": fine >> bit & 1 for bit in range(8)}
    levels |= {f"dith{cell}": int(dith > cell) for cell in range(3)}
    return levels


def fit_holds(vmid):
    """The codes of one MIM band that the fit takes, each against the centre hold of its own kind."""
    precise = [Hold(32, 128, 1, vmid, "centre", True)]
    precise += [Hold(32, 128 + (1 << bit), 1, vmid, f"fine{128 + (1 << bit)}", True) for bit in range(6)]
    precise += [Hold(32, code, 1, vmid, f"fine{code}", True) for code in (63, 64, 127)]
    precise += [Hold(32, 128, 2, vmid, "cell", True)]
    coarse = [Hold(32, 128, 1, vmid, "centre_coarse")]
    coarse += [Hold(32 + (1 << bit), 128, 1, vmid, f"mid{32 + (1 << bit)}", slower=1.05 + 0.025 * (1 << bit) / 4)
               for bit in range(5)]
    coarse += [Hold(31, 128, 1, vmid, "mid31"), Hold(0, 128, 1, vmid, "mid0"),
               Hold(63, 128, 1, vmid, "mid63", slower=1.3)]
    coarse += [Hold(32, 0, 1, vmid, "fine0"), Hold(32, 255, 1, vmid, "fine255", slower=1.15)]
    coarse += [Hold(0, 0, 1, vmid, "mid0_fine0"), Hold(63, 255, 1, vmid, "mid63_fine255", slower=1.4)]
    coarse += [Hold(32, 128, 1, vmid + offset, f"vctrl{offset:+.3f}", slower=1.1) for offset in VCTRL_ENDS]
    return precise + coarse


# the array's step at code c is taken between codes c - 1 and c
CHECK_CODES = (1, 32, 64, 128, 253)
# the code 1 pair is held again on a grid 0.07% finer, whose step shows the checks' own scatter
REPEAT_STEP_SCALE = 1 / 1.0007


def check_holds(mid, vmid):
    """Array steps at both ends and at three carries, and one cell, at one mid code; none of them is a fit code."""
    codes = sorted({code - 1 for code in CHECK_CODES} | set(CHECK_CODES))
    holds = [Hold(mid, code, 1, vmid, f"fine{code}", True, 1.15 if code > 200 else 1.05) for code in codes]
    holds += [Hold(mid, code, 1, vmid, f"fine{code}_repeat", True, step_scale=REPEAT_STEP_SCALE) for code in (0, 1)]
    return holds + [Hold(mid, 128, 2, vmid, "cell", True, 1.05)]


def netlist(run, title, vctrl_source=None):
    """The ring with its bias block, loaded by the divider and output buffer, its code lines from kit buffers and
    vctrl through the filter's output branch. Every code line is a PWL source that the control section rewrites.
    vctrl_source replaces the source's dc value at vdd/2."""
    vdd = run.vdd
    lines = [title, f'.include "{run.header}"', f'.include "{run.netlist}"',
             "vdd vdd 0 {vdd}", "vss vss 0 0", "ven en vss {vdd}",
             "xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias",
             f"xring vdd vss vctrl iring {' '.join(CODE_LINES)} osc ring",
             "xdivider vdd vss osc p2 p1 p0 rst div divider",
             "xoutbuf vdd vss osc en clk_out outbuf",
             "cload clk_out vss 100f",
             "xloaddiv div vss vss vdd vdd div_load sky130_fd_sc_hd__inv_1",
             "cw_osc osc vss 10f", "cw_div div vss 5f", "cw_iring iring vss 5f", "cw_vmid vmid vss 5f",
             "", "* vctrl through the filter's output branch",
             f"vvctrl vsource vss {vctrl_source or f'dc {vdd / 2:.6g}'}", "rvctrl vsource vctrl 5k", "cvctrl vctrl vss 0.6p",
             "cw_vctrl vctrl vss 10f", "", "* logic drivers"]
    lines += [f"v{name} {name}_logic vss {{vdd*{DIVIDER_P >> bit & 1}}}"
              for name, bit in (("p2", 2), ("p1", 1), ("p0", 0))]
    lines.append("vrst rst_logic vss pwl(0 0)")
    lines += [f"v{name} {name}_logic vss pwl(0 0)" for name in CODE_LINES]
    lines += [f"xbuf{name} {name}_logic vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1"
              for name in ["p2", "p1", "p0", "rst", *CODE_LINES]]
    # the ring starts from its operating point with one stage pulled low
    lines += [".option method=trap klu", ".ic v(xring.s1)=0", ".save v(osc) v(div) v(vmid)"]
    return lines


def alter_code(levels, vdd, previous=None):
    return [f"alter @v{name}[pwl] = [ 0 {vdd * level:.6g} ]" for name, level in levels.items()
            if previous is None or previous[name] != level]


def run_lines(step, stop, raw_name):
    return [f"tran {step / 2:.6g} {stop:.12g} 0 {step:.6g}", f"write {raw_name} v(osc) v(div) v(vmid)", "destroy all"]


def settle_deck(run, mim, name):
    """The centre code held long, for the ring's drift after its start and the period that sets the holds' steps."""
    lines = netlist(run, f"ring band {mim} settling for the model") + [".control"]
    lines += alter_code(code_levels(mim, 32, 128, 1), run.vdd)
    lines += run_lines(SETTLE_STEP_S[mim], SETTLE_RUN_S[mim], f"{name}.raw")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def hold_count(hold):
    return PRECISE_PERIODS if hold.precise else COARSE_PERIODS


def hold_stop(hold, period):
    return (HOLD_SKIP + hold_count(hold) + 1.5) * period * hold.slower


def hold_deck(run, mim, holds, period, name):
    """Each hold from its own operating point, one short transient a code."""
    lines = netlist(run, f"ring band {mim} holds for the model") + [".control"]
    previous = None
    for index, hold in enumerate(holds):
        levels = code_levels(mim, hold.mid, hold.fine, hold.dith)
        lines += alter_code(levels, run.vdd, previous) + [f"alter vvctrl dc = {hold.vctrl:.6g}"]
        step = period / (PRECISE_POINTS if hold.precise else COARSE_POINTS) * hold.step_scale
        lines += run_lines(step, hold_stop(hold, period), f"{name}_{index:02d}.raw")
        previous = levels
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# the ring's drift, each code held from its own operating point with the whole deck at each temperature
DRIFT_TEMPS_C = (-40.0, 27.0, 125.0)
DRIFT_FINE = 127


def drift_holds(codes, vmid):
    """One hold a temperature for each (mim, mid) of codes, at array code 127 and one cell (the parked word)."""
    holds = []
    for mim, mid in codes:
        for temp in DRIFT_TEMPS_C:
            hold = Hold(mid, DRIFT_FINE, 1, vmid, f"band{mim}_mid{mid}_{temp:+.0f}c", slower=1.2)
            holds.append((mim, temp, hold))
    return holds


def drift_deck(run, holds, periods, name):
    """The drift holds, periods giving each code's period at the fit temperature by (mim, mid)."""
    lines = netlist(run, "ring drift against temperature for the model") + [".control"]
    previous = None
    for index, (mim, temp, hold) in enumerate(holds):
        levels = code_levels(mim, hold.mid, hold.fine, hold.dith)
        lines += [f"option temp={temp:g}"] + alter_code(levels, run.vdd, previous)
        lines.append(f"alter vvctrl dc = {hold.vctrl:.6g}")
        period = periods[mim, hold.mid]
        lines += run_lines(period / COARSE_POINTS, hold_stop(hold, period), f"{name}_{index:02d}.raw")
        previous = levels
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def drift_periods(folder, name, holds, periods, vdd):
    """{(mim, mid): {temperature: period}} of the drift holds."""
    found = {}
    for index, (mim, temp, hold) in enumerate(holds):
        path = Path(folder) / f"{name}_{index:02d}.raw"
        osc, _, _ = ring_edges(path, vdd, hold_stop(hold, periods[mim, hold.mid]))
        try:
            found.setdefault((mim, hold.mid), {})[temp] = ringmeasure.held_period(osc, HOLD_SKIP, hold_count(hold))
        except measure.MeasureError as error:
            raise DeckError(f"{path}: {error}") from None
    return found


@dataclasses.dataclass
class Switching:
    """Switch times of the array's 127/128 carry, then of the second dither cell at array code 127. Each switch
    comes a whole number of ring periods and count / 2 - 1 times 1/count of a period after the last, count being
    the number of switches of its kind (a multiple of four), so they meet the ring at phases spread evenly over its
    cycle, each way at every other phase, in an order that does not follow the ring's slow drift."""
    period: float
    carries: int = SWITCH_CARRIES
    toggles: int = SWITCH_TOGGLES

    def slot(self, count):
        if count % 4:
            raise DeckError(f"{count} switches of one kind: a multiple of four is needed")
        return (max(1, round(SWITCH_SLOT_S / self.period)) + (count // 2 - 1) / count) * self.period

    def carry(self):
        return SWITCH_START_S + self.slot(self.carries) * np.arange(self.carries)

    def dither(self):
        return self.carry()[-1] + self.slot(self.carries) + self.slot(self.toggles) * np.arange(self.toggles)

    def times(self):
        return np.concatenate([self.carry(), self.dither()])

    @property
    def stop(self):
        return self.dither()[-1] + self.slot(self.toggles)

    def windows(self):
        """Start of the first slot's fit and end of the last one's, for the carry and for the cell."""
        return (SWITCH_FIT_S, self.dither()[0]), (self.carry()[-1] + SWITCH_SKIP_S, self.stop)


def switch_sources(switching, mid, mim, vdd):
    """PWL tables of every code line: array 127 and one cell, the carry crossed at each carry switch, then the
    second cell toggled at each dither switch."""
    states = [(127, 1)]
    for index in range(switching.carries):
        states.append((128 if index % 2 == 0 else 127, 1))
    for index in range(switching.toggles):
        states.append((127, 2 if index % 2 == 0 else 1))
    levels = [code_levels(mim, mid, fine, dith) for fine, dith in states]
    times = switching.times()
    tables = {}
    for name in CODE_LINES:
        points = [(0.0, vdd * levels[0][name])]
        for index, when in enumerate(times):
            before, after = levels[index][name], levels[index + 1][name]
            if before != after:
                points += [(when, vdd * before), (when + EDGE_S, vdd * after)]
        tables[name] = points
    return tables


def check_deck(run, mim, mid, holds, period, switching, name):
    """The check holds at one mid code, then one transient with the carry and a dither cell switched."""
    lines = netlist(run, f"ring band {mim} mid {mid} checks and time steps for the model") + [".control"]
    previous = None
    for index, hold in enumerate(holds):
        levels = code_levels(mim, hold.mid, hold.fine, hold.dith)
        lines += alter_code(levels, run.vdd, previous) + [f"alter vvctrl dc = {hold.vctrl:.6g}"]
        lines += run_lines(period / PRECISE_POINTS * hold.step_scale, hold_stop(hold, period),
                           f"{name}_{index:02d}.raw")
        previous = levels
    # the divider is reset while the ring starts, so that it counts from a known state
    lines += [f"alter vvctrl dc = {run.vdd / 2:.6g}",
              f"alter @vrst[pwl] = [ 0 {run.vdd:.6g} {RESET_S:.6g} {run.vdd:.6g} {RESET_S + EDGE_S:.6g} 0 ]"]
    for line, points in switch_sources(switching, mid, mim, run.vdd).items():
        lines.append(f"alter @v{line}[pwl] = [ {' '.join(f'{when:.12g} {value:.6g}' for when, value in points)} ]")
    lines += run_lines(period / SWITCH_POINTS, switching.stop, f"{name}_switch.raw")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# control path: vctrl stepped by CONTROL_STEP_V through the filter's output branch, up then down, with the divider
# held in reset so that its load does not move the ring from cycle to cycle; the ring's start from its operating
# point still drifts for some 30 ns, and the fit's slope takes what is left. The drawn ring's control path settles
# with about 9 ns at tt, so each step is followed for 90 ns, five time constants of up to 18 ns.
CONTROL_STEP_V = 0.1
CONTROL_UP_S = 40e-9
CONTROL_DOWN_S = 130e-9
CONTROL_STOP_S = 220e-9
CONTROL_LEAD_S = 10e-9
CONTROL_POINTS = 50


def control_deck(run, mim, mid, period, name):
    """The ring at one code with vctrl stepped up by CONTROL_STEP_V about vdd/2 and back, through the filter's output
    branch, for the control path's time constant."""
    low, high = run.vdd / 2 - CONTROL_STEP_V / 2, run.vdd / 2 + CONTROL_STEP_V / 2
    points = [(0.0, low), (CONTROL_UP_S, low), (CONTROL_UP_S + EDGE_S, high), (CONTROL_DOWN_S, high),
              (CONTROL_DOWN_S + EDGE_S, low)]
    lines = netlist(run, f"ring band {mim} mid {mid} control path for the model", pwl(points))
    lines.remove(".save v(osc) v(div) v(vmid)")
    lines.append(".save v(osc) v(vctrl) v(vmid)")
    lines += [".control", f"alter @vrst[pwl] = [ 0 {run.vdd:.6g} ]"]
    lines += alter_code(code_levels(mim, mid, 127, 1), run.vdd)
    step = period / CONTROL_POINTS
    lines += [f"tran {step / 2:.6g} {CONTROL_STOP_S:.12g} 0 {step:.6g}", f"write {name}.raw v(osc) v(vctrl) v(vmid)",
              "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


@dataclasses.dataclass
class Control:
    tau_up: float
    tau_down: float
    gain_up: float
    gain_down: float
    residual_up: float
    residual_down: float
    frequency: float

    @property
    def tau(self):
        return (self.tau_up + self.tau_down) / 2


def run_vectors(path, names, stop):
    """The vectors of one transient; a missing vector or a run that ends before stop fails."""
    vectors = raw.read(path)
    missing = [name for name in ("time", *names) if name not in vectors]
    if missing:
        raise DeckError(f"{path} holds no {', '.join(missing)}")
    if vectors["time"][-1] < stop * (1 - 1e-6):
        raise DeckError(f"{path} ends at {vectors['time'][-1]:.4g} s, before {stop:.4g} s")
    return vectors


def control_read(path, vdd):
    """The control path's time constant from the up and the down step of one control_deck run."""
    vectors = run_vectors(path, ("v(osc)", "v(vctrl)"), CONTROL_STOP_S)
    time = vectors["time"]
    edges = refined_edges(time, vectors["v(osc)"], 0.3 * vdd, 0.7 * vdd)
    found = []
    try:
        for start, stop in ((CONTROL_UP_S - CONTROL_LEAD_S, CONTROL_DOWN_S),
                            (CONTROL_DOWN_S - CONTROL_LEAD_S, CONTROL_STOP_S)):
            found.append(ringmeasure.control_tau(time, vectors["v(vctrl)"], edges, start, stop))
    except measure.MeasureError as error:
        raise DeckError(f"{path}: {error}") from None
    (up, up_gain, up_residual), (down, down_gain, down_residual) = found
    frequency = measure.frequency(edges[(edges > CONTROL_UP_S - CONTROL_LEAD_S) & (edges < CONTROL_UP_S)])
    return Control(up, down, up_gain, down_gain, up_residual, down_residual, float(frequency))


def control_run(run, mim, mid, period, name="control"):
    """decks.Control of one control_deck run in the run folder."""
    ngspice(run, name, control_deck(run, mim, mid, period, name))
    return control_read(run.folder / f"{name}.raw", run.vdd)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.15g} {value:.6g}" for time, value in points) + ")"


def refined_edges(time, value, low, high):
    """Rising edges through (low + high) / 2, each refined by a cubic through the four samples around it."""
    edges = measure.rising_edges(time, value, low, high)
    middle = (low + high) / 2
    refined = []
    for edge in edges:
        k = int(np.searchsorted(time, edge)) - 1
        if k < 1 or k + 2 >= len(time):
            refined.append(edge)
            continue
        span = slice(k - 1, k + 3)
        origin, scale = time[k], time[k + 1] - time[k]
        coefficients = np.polyfit((time[span] - origin) / scale, value[span] - middle, 3)
        roots = np.roots(coefficients)
        roots = roots[np.isreal(roots)].real
        roots = roots[(roots >= -0.01) & (roots <= 1.01)]
        refined.append(origin + scale * roots[0] if len(roots) == 1 else edge)
    return np.array(refined)


def ring_edges(path, vdd, stop):
    """Refined osc edges, the div edges and vmid at the start of one transient; a run that ends early fails."""
    vectors = run_vectors(path, ("v(osc)", "v(div)", "v(vmid)"), stop)
    time = vectors["time"]
    osc = refined_edges(time, vectors["v(osc)"], 0.3 * vdd, 0.7 * vdd)
    div = measure.rising_edges(time, vectors["v(div)"], 0.3 * vdd, 0.7 * vdd)
    return osc, div, float(vectors["v(vmid)"][0])


def hold_periods(folder, name, holds, period, vdd):
    """{label: period} of a deck's holds, each over the same edges."""
    found = {}
    for index, hold in enumerate(holds):
        path = Path(folder) / f"{name}_{index:02d}.raw"
        osc, _, _ = ring_edges(path, vdd, hold_stop(hold, period))
        try:
            found[hold.label] = ringmeasure.held_period(osc, HOLD_SKIP, hold_count(hold))
        except measure.MeasureError as error:
            raise DeckError(f"{path}: {error}") from None
    return found


def settle_read(path, vdd, mim):
    """(period over the holds' edges, period over the last divider count of the settling run and over the count
    before it, vmid)."""
    osc, _, vmid = ring_edges(path, vdd, SETTLE_RUN_S[mim])
    # the divider's later cells load the ring in a pattern of one whole count, which shows at ff
    count = 8 + DIVIDER_P
    try:
        early = ringmeasure.held_period(osc, HOLD_SKIP, PRECISE_PERIODS)
        last = len(osc) - 1 - count
        last -= (last - HOLD_SKIP) % 2
        late = ringmeasure.held_period(osc, last, count)
        before = ringmeasure.held_period(osc, last - count, count)
    except measure.MeasureError as error:
        raise DeckError(f"{path}: {error}") from None
    return early, late, before, vmid


@dataclasses.dataclass
class Steps:
    carry: list
    dither: list
    carry_phases: list
    dither_phases: list
    carry_mean: float
    dither_mean: float
    divider_delay: float
    divider_counts: tuple
    vmid: float


def switch_read(path, switching, vdd):
    """Time steps of each carry and cell switch, and the divider's delay from the ring edge that ends its count."""
    osc, div, vmid = ring_edges(path, vdd, switching.stop)
    (carry_start, carry_stop), (dither_start, dither_stop) = switching.windows()
    try:
        carry = ringmeasure.switch_steps(osc[osc <= carry_stop + SWITCH_SKIP_S], switching.carry(), carry_start,
                                         carry_stop, SWITCH_SKIP_S, SWITCH_LEAST)
        dither = ringmeasure.switch_steps(osc, switching.dither(), dither_start, dither_stop, SWITCH_SKIP_S,
                                          SWITCH_LEAST)
        carry_phases = ringmeasure.switch_phases(osc, switching.carry())
        dither_phases = ringmeasure.switch_phases(osc, switching.dither())
        carry_mean = ringmeasure.phase_mean(carry, carry_phases)
        dither_mean = ringmeasure.phase_mean(dither, dither_phases)
    except measure.MeasureError as error:
        raise DeckError(f"{path}: {error}") from None
    div = div[div > SWITCH_FIT_S]
    if len(div) < 10:
        raise DeckError(f"{path}: {len(div)} divider edges after the ring settled")
    before = np.searchsorted(osc, div) - 1
    delays = div - osc[before]
    counts = (int(before[-1] - before[0]), len(div) - 1)
    return Steps(carry.tolist(), dither.tolist(), carry_phases.tolist(), dither_phases.tolist(), carry_mean,
                 dither_mean, float(np.median(delays)), counts, vmid)


# pump, detector, filter and the bias levels

def pfd_edges():
    period = 1 / REFERENCE_HZ
    reference = [5e-9 + k * period for k in range(len(PFD_OFFSETS_NS))]
    divider = [edge + offset * 1e-9 for edge, offset in zip(reference, PFD_OFFSETS_NS)]
    return reference, divider


def pulses(edges, high, width=2e-9):
    points = [(0, 0)]
    for edge in edges:
        points += [(edge - EDGE_S / 2, 0), (edge + EDGE_S / 2, high), (edge + width, high), (edge + width + EDGE_S, 0)]
    return pwl(points)


def blocks_deck(run):
    reference, divider = pfd_edges()
    stop = reference[-1] + 8e-9
    low, high, step = PUMP_SWEEP
    lines = ["pump, detector and filter for the model", f'.include "{run.header}"', f'.include "{run.netlist}"',
             "vdd vdd 0 {vdd}", "vss vss 0 0", "ven en vss {vdd}",
             "xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias",
             "cw_icp icp_ref vss 5f",
             "", "* pump, steered by kit drivers",
             "vcu cu vss {vdd}", "vcd cd vss 0",
             "xupp cu vss vss vdd vdd up sky130_fd_sc_hd__buf_1",
             "xupn cu vss vss vdd vdd upb sky130_fd_sc_hd__inv_1",
             "xdnp cd vss vss vdd vdd dn sky130_fd_sc_hd__buf_1",
             "xdnn cd vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1",
             "xcp vdd vss up upb dn dnb icp_ref en out cp",
             "vout out vss 0.9",
             "", "* detector with its pump as load",
             f"vref_source ref_source vss {pulses(reference, run.vdd)}",
             "rref ref_source ref_pad 50", "xbufref ref_pad vss vss vdd vdd pref sky130_fd_sc_hd__buf_2",
             f"vdiv_source div_source vss {pulses(divider, run.vdd)}",
             "rdiv div_source div_pad 50", "xbufdiv div_pad vss vss vdd vdd pdiv sky130_fd_sc_hd__buf_2",
             "vprst prst vss 0",
             "xpfd vdd vss pref pdiv prst pup pupb pdn pdnb pwide pfd",
             "iref2 icp_ref2 vss 10u",
             "xcp2 vdd vss pup pupb pdn pdnb icp_ref2 en pout cp",
             "vpout pout vss 0.9",
             "xloadwide pwide vss vss vdd vdd wide_load sky130_fd_sc_hd__inv_1",
             "", "* filter alone, a current into its input and a high resistance for its operating point",
             "vlmid lmid vss 0.9", "vlhold lhold vss 0",
             "xlpf vss lin lhold lmid lvctrl lvc1 lpf",
             "iac vss lin dc 0 ac 1", "rdc lin lmid 1g",
             ".option method=trap", ".control", "set wr_singlescale", "set wr_vecnames",
             "op",
             "let vmid_v = v(vmid)", "let vwin_lo_v = v(vwin_lo)", "let vwin_hi_v = v(vwin_hi)",
             'echo "vmid_v = $&vmid_v"', 'echo "vwin_lo_v = $&vwin_lo_v"', 'echo "vwin_hi_v = $&vwin_hi_v"',
             f"dc vout {low} {high} {step}", "let iup = i(vout)",
             "alter vcu dc = 0", "alter vcd dc = {vdd}",
             f"dc vout {low} {high} {step}", "let idn = -i(vout)",
             "let vsweep = dc1.v(out)", "let iup = dc1.iup",
             "wrdata pump.txt vsweep iup idn",
             "ac dec 10 1k 1g",
             "let freq = real(frequency)", "let zin_re = real(v(lin))", "let zin_im = imag(v(lin))",
             "let h_re = real(v(lvctrl)/v(lin))", "let h_im = imag(v(lvctrl)/v(lin))",
             "wrdata lpf.txt freq zin_re zin_im h_re h_im",
             f"tran 10p {stop:.6g} 0 20p",
             "write pfd.raw v(pref) v(pdiv) v(pup) v(pdn) v(pwide)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def table(path, names):
    """Named columns of a wrdata file; a later column of the same name wins."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise DeckError(f"{path}: {error}") from None
    header = lines[0].split() if lines else []
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(header) for row in rows) or len(rows) < 3:
        raise DeckError(f"{path}: rows do not match the {len(header)} named columns, or too few rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise DeckError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise DeckError(f"{path}: holds values that are not finite")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise DeckError(f"{path}: no column {', '.join(missing)}")
    return {name: columns[name] for name in names}


# runs

# a ring deck takes about a minute of one core, and under sign-off it shares the machine with every other bench
DECK_MINUTES = 30


def ngspice(run, name, text):
    """(log, CPU seconds) of one deck run in the run folder."""
    deck = run.folder / f"{name}.sp"
    deck.write_text(text)
    if not (run.folder / ".spiceinit").exists():
        (run.folder / ".spiceinit").write_text(spice.SPICEINIT)
    log = run.folder / f"{name}.log"
    began = time.monotonic()
    try:
        with open(log, "w") as output:
            process = subprocess.Popen([*spice.SIDE_BY_SIDE, "ngspice", "-b", deck.name], cwd=run.folder,
                                       stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        if time.monotonic() - began > DECK_MINUTES * 60:
            process.kill()
            process.wait()
            raise DeckError(f"{deck} had not finished after {DECK_MINUTES} minutes")
        time.sleep(0.2)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    errors = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
    if process.returncode or errors:
        raise DeckError(f"ngspice failed on {deck}: exit code {process.returncode}, {errors[:3]}")
    return text, usage.ru_utime + usage.ru_stime


def jobs():
    """Decks run side by side: KHATUNE_MODEL_JOBS, or one a core."""
    value = os.environ.get("KHATUNE_MODEL_JOBS") or os.cpu_count() or 1
    try:
        count = int(value)
    except ValueError:
        raise DeckError(f"KHATUNE_MODEL_JOBS is {value!r}, not a count") from None
    if count < 1:
        raise DeckError(f"KHATUNE_MODEL_JOBS is {count}, not a positive count")
    return count


def run_all(run, decks, cpu=None):
    """{name: log text} of decks run side by side, at most jobs() at once; the first failure raises. Each deck's
    CPU seconds go into cpu."""
    with concurrent.futures.ThreadPoolExecutor(jobs()) as pool:
        futures = {name: pool.submit(ngspice, run, name, text) for name, text in decks.items()}
        found = {name: future.result() for name, future in futures.items()}
    if cpu is not None:
        cpu.update({name: seconds for name, (_, seconds) in found.items()})
    return {name: text for name, (text, _) in found.items()}
