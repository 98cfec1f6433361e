#!/usr/bin/env python3
"""The loop at one corner in the specification's two-run form: code search and ring fit, settling run, transistor run."""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from khatune import measure, raw, spice  # noqa: E402
from khatune.model import decks, figures, kernel  # noqa: E402
from khatune.model import fit as model_fit  # noqa: E402
from khatune.model.params import ParamsError, save_params  # noqa: E402

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
N_INT = 10
FRACTION = 512
RATIO = N_INT + FRACTION / 65536
PATTERN_CYCLES = 65536 // math.gcd(65536, FRACTION)
START_ERROR_S = 1e-9
SETTLE_RUN_S = 5e-6
OFFSET_S = 150e-12
TEN = 10
REFERENCE_EDGE_S = 100e-12
OPTIONS = ".option method=trap klu reltol=2e-3 vntol=1e-5 abstol=1e-11"
KICK = "xring.s1"

# code search
START_SETTLE_S = 20e-9
CODE_SETTLE_S = 2e-9
VCTRL_SETTLE_S = 30e-9
SEARCH_CYCLES = N_INT
FIT_CYCLES = 2 * N_INT
SLOWEST_HZ = 0.45e9
BAND_RATIO = 0.6
MID_RATIO = 0.7
NEAR_RATIO = 0.85
SEARCH_STOP_S = 2e-6
FINE_SPAN = 4
FIT_SWING_V = 0.2

# settling run
CLOSE_S = 12e-9
FIRST_REFERENCE_S = 15e-9
RATE_UNIT_HZ = 1e8
DIVIDER_EDGE_S = 20e-12
DIVIDER_EVENT_DELAY_S = 1e-12
RATE_HOLD_S = 100e-12
LINE_DELAY_S = 1e-12
LINE_EDGE_S = 10e-12
# the step is free to grow between edges; trtol=1 keeps it short through the detector's and the buffers' edges,
# whose node charges are too small for the default truncation-error control
SETTLING_STEP_S = 20e-12
SETTLING_MAX_STEP_S = 200e-12

# phase-step comparison with the model
STEP_SPAN_S = 2e-6
STEP_MARKS_US = (0.5, 1, 2)
SAMPLE_LATE = 0.9

# transistor run
RELEASE_S = 30e-9
START_LEAD_S = 4e-9
FILTER_PRESET_S = 1e-9
# the filter's nominal capacitors, only for the sign of a charge difference
FILTER_CAPACITANCE = {"v(xcore.vc1)": 25e-12, "v(xcore.xcontrol.cpout)": 0.4e-12, "v(xcore.vctrl)": 0.6e-12}

CODE_LINES = (["mim1", "mim0"] + [f"mid{bit}" for bit in reversed(range(6))] + [f"fine{bit}" for bit in reversed(range(8))]
              + [f"dith{bit}" for bit in reversed(range(3))])
CODE_PORTS = " ".join(CODE_LINES)
CORE_PORTS = f"vdd vss ref rst_div rst_pfd hold en oen {CODE_PORTS} p2 p1 p0 clk_out div wide hi lo"
STATE = re.compile(r"^state (\d+) divider ((?:-?\d+ ){5}-?\d+) fine ((?:-?\d+ ){5}-?\d+)\s*$", re.M)
STATE_NAMES = ["stage1", "stage2", "carry", "mash", "lfsr"]
COSIM_SOURCES = ["tests/cosim/settling_cosim.sv", "tests/cosim/modulators_cosim.sv", "tests/cosim/divider_modulus_cosim.sv",
                 "tests/cosim/fine_dither_cosim.sv", "rtl/mash11.sv", "rtl/divider_modulus.sv", "rtl/fine_dither.sv"]


class BenchError(RuntimeError):
    pass


@dataclasses.dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    corner: str
    temp: float


def setup(arguments):
    """Under signoff the header, netlist and folder come from its environment; otherwise they are made here."""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        return Setup(folder, Path(os.environ["SIGNOFF_HEADER"]).resolve(), Path(os.environ["SIGNOFF_NETLIST"]).resolve(),
                     float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"),
                     float(os.environ["SIGNOFF_TEMP"]))
    folder = Path(arguments.out or ROOT / "build" / "run" / f"loop-{arguments.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header(arguments.corner))
    netlist = folder / "cells.spice"
    blocks = ["bias", "ring", "divider", "pfd", "cp", "lpf", "wincomp", "outbuf"]
    netlist.write_text("\n".join([f'.include "{spice.kit_cells()}"'] + [f'.include "{ROOT}/circuits/{name}.spice"' for name in blocks]) + "\n")
    entry = spice.corners()[arguments.corner]
    return Setup(folder, header, netlist, entry["vdd"], arguments.corner, float(entry["temp"]))


STEP_NAMES = {"search": "code search", "blocks": "blocks deck", "control": "control path deck",
              "settling": "settling run", "latency": "latency run", "lagging": "transistor run lagging",
              "leading": "transistor run leading", "loop": "whole loop"}


def progress(step, seconds=None):
    """A line to stderr as each step starts and ends, since the bench prints its figures only at the end."""
    stamp = time.strftime("%H:%M:%S")
    state = "started" if seconds is None else f"done, {seconds:.0f} s of CPU"
    sys.stderr.write(f"loop {stamp} {STEP_NAMES.get(step, step)} {state}\n")
    sys.stderr.flush()


def ngspice(folder, deck_text, name):
    """Run one deck in its own folder; any ngspice error stops the bench. Returns the log and the CPU seconds."""
    progress(name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    # the child's own usage, since two runs may go side by side
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
    if failed := spice.FAILED_MEASURE.findall(text):
        errors += [f"measure {name} failed" for name in failed]
    if process.returncode or errors:
        raise BenchError(f"ngspice failed on {deck}: exit code {process.returncode}, {errors[:3]}; see {log}")
    seconds = usage.ru_utime + usage.ru_stime
    progress(name, seconds)
    return text, seconds


def includes(run):
    return [f'.include "{run.header}"', f'.include "{run.netlist}"', f'.include "{ROOT}/circuits/core.spice"']


def check_operating_point(vectors, node, run, name):
    """vmid comes from a resistor ladder on vdd, so at the operating point it is vdd/2; anything else is a false one."""
    first = float(vectors[node][0])
    if abs(first - run.vdd / 2) > 0.01 * run.vdd:
        raise BenchError(f"{name}: {node} is {first:.4g} V at the operating point, not vdd/2 = {run.vdd / 2:.4g} V; "
                         "ngspice stopped on a state that is no solution")


def clock_load():
    return ["cload clk_out vss 100f", "vload vload 0 {vdd}",
            "xload clk_out vss vss vload vload load_out sky130_fd_sc_hd__clkbuf_16"]


# code search and ring fit


@dataclasses.dataclass
class Fit:
    """The ring near the channel: frequency against vctrl, array code and dither cells, measured at one corner."""
    mim: int
    mid: int
    array: int
    vmid: float
    frequency: float
    slope_v: float
    curve_v: float
    array_step: float
    cell_step: float
    word: int

    def at(self, vctrl, array, cells=1):
        swing = vctrl - self.vmid
        return (self.frequency + self.slope_v * swing + self.curve_v * swing ** 2
                + self.array_step * (array - self.array) + self.cell_step * (cells - 1))


class Search:
    """The control-language lines of the code search, written as one transient that stops for each trial.

    The ring runs on from trial to trial, so a trial needs only CODE_SETTLE_S after its code lines change; only the
    first trial waits for the ring to start. Each trial measures whole divider periods, since the divider's load
    pulls the ring's period by about a picosecond in a pattern that repeats every N_INT cycles. A trial's window is
    sized from the slowest frequency it can have, and a ring slower than that fails its measure.
    """

    def __init__(self, vdd):
        self.vdd = vdd
        self.lines = ["let now = 0"]
        self.started = False

    def set_line(self, name, level):
        self.lines.append(f"alter v{name} dc={self.vdd * level:.6g}")

    def trial(self, label, slowest, cycles=SEARCH_CYCLES, settle=CODE_SETTLE_S):
        """slowest is a control-language expression in Hz."""
        self.lines += [f"let begin = now + {settle:.6g}", f"let until = begin + {cycles + 1.5} / ({slowest})",
                       "delete all", "stop when time > $&until"]
        self.lines.append("resume" if self.started else f"tran 20p {SEARCH_STOP_S:.6g} 0 20p")
        self.started = True
        self.lines += ["let now = time[length(time) - 1]",
                       f"meas tran first when v(osc)={self.vdd / 2:.6g} rise=1 td=$&begin",
                       f"meas tran last when v(osc)={self.vdd / 2:.6g} rise={cycles + 1} td=$&begin",
                       f"let f = {cycles} / (last - first)",
                       f"echo trial {label} mim $&code_mim mid $&code_mid array $&code_array cells $&code_cells vctrl $&code_vctrl "
                       "frequency $&f"]

    def set_array(self, vector):
        """Array lines from a control-language vector, bit by bit."""
        self.lines.append(f"let rest = {vector}")
        for bit in reversed(range(8)):
            self.lines += [f"if rest ge {1 << bit}", f"alter vfine{bit} dc={self.vdd:.6g}", f"let rest = rest - {1 << bit}",
                           "else", f"alter vfine{bit} dc=0", "end"]
        self.lines.append(f"let code_array = {vector}")


def search_deck(run, target):
    """MIM band by the centre nearest the target, mid code by successive approximation, then the fine word and the fit."""
    vdd = run.vdd
    search = Search(vdd)
    lines = search.lines
    lines += [f"let target = {target:.9g}", "let code_mim = 0", "let code_mid = 32", "let code_array = 127", "let code_cells = 1",
              f"let code_vctrl = {vdd / 2:.6g}"]

    # mim band, from the fastest, each band slower than the last
    search.set_line("mid5", 1)
    for band in range(4):
        search.set_line("mim1", band >> 1)
        search.set_line("mim0", band & 1)
        lines.append(f"let code_mim = {band}")
        if band:
            search.trial(f"centre{band}", f"{BAND_RATIO} * f")
        else:
            search.trial("centre0", f"{SLOWEST_HZ:.6g}", settle=START_SETTLE_S)
        lines += [f"let centre{band} = f", f"let distance{band} = abs(log(f / target))"]
    lines += ["let code_mim = 0", "let best = distance0", "let centre = centre0"]
    for band in range(1, 4):
        lines += [f"if distance{band} lt best", f"let code_mim = {band}", f"let best = distance{band}",
                  f"let centre = centre{band}", "end"]
    for band in range(4):
        lines += [f"if code_mim eq {band}", f"alter vmim1 dc={vdd * (band >> 1):.6g}", f"alter vmim0 dc={vdd * (band & 1):.6g}",
                  "end"]

    # mid code, a larger code is slower; mid 32 is the band's centre, measured above
    lines += ["let f = centre",
              "echo trial mid5 mim $&code_mim mid $&code_mid array $&code_array cells $&code_cells vctrl $&code_vctrl "
              "frequency $&f",
              "if f lt target", f"alter vmid5 dc=0", "let code_mid = 0", "end"]
    for bit in reversed(range(5)):
        search.set_line(f"mid{bit}", 1)
        lines.append(f"let code_mid = code_mid + {1 << bit}")
        search.trial(f"mid{bit}", f"{MID_RATIO} * centre")
        lines += ["if f lt target", f"alter vmid{bit} dc=0", f"let code_mid = code_mid - {1 << bit}", "end"]

    # fine word, from two codes far apart, then two codes FINE_SPAN apart around the estimate
    near = f"{NEAR_RATIO} * target"
    for code in (96, 160):
        search.set_array(code - 1)
        search.trial(f"wide{code}", near)
        lines.append(f"let wide{code} = f")
    lines += ["let estimate = 96 + 64 * (wide96 - target) / (wide96 - wide160)",
              f"let low = floor(estimate + 0.5) - {FINE_SPAN // 2}",
              "if low lt 1", "let low = 1", "end", f"if low gt {253 - FINE_SPAN}", f"let low = {253 - FINE_SPAN}", "end"]
    search.set_array(f"low + {FINE_SPAN} - 1")
    search.trial("high", near, FIT_CYCLES)
    search.set_array("low - 1")
    search.trial("low", near, FIT_CYCLES)

    # dither cells, then the control voltage, at the low code
    search.set_line("dith2", 1)
    search.set_line("dith1", 1)
    lines.append("let code_cells = 3")
    search.trial("cells", near, FIT_CYCLES)
    search.set_line("dith2", 0)
    search.set_line("dith1", 0)
    lines.append("let code_cells = 1")
    for name, swing in (("minus", -FIT_SWING_V), ("plus", FIT_SWING_V)):
        lines += [f"alter vvctrl dc={vdd / 2 + swing:.6g}", f"let code_vctrl = {vdd / 2 + swing:.6g}"]
        search.trial(name, near, FIT_CYCLES, VCTRL_SETTLE_S)

    levels = {name: 0 for name in CODE_LINES}
    levels.update({"mid5": 1, "dith0": 1} | {f"fine{bit}": 1 for bit in range(7)})
    deck = ["code search and ring fit", *includes(run), "vip vdd 0 {vdd}", "vground vss 0 0", "ven en vss {vdd}",
            "voen oen vss {vdd}", "xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias", "cw_iring iring vss 5f",
            f"vvctrl vctrl vss {vdd / 2:.6g}", "* code lines, as the registers hold them"]
    deck += [f"v{name} {name} vss {vdd * level:.6g}" for name, level in levels.items()]
    deck += [f"vp{bit} p{bit} vss {vdd * ((N_INT - 8) >> bit & 1):.6g}" for bit in range(3)]
    deck += [f"vrst_div rst_div vss pwl(0 {{vdd}} 2n {{vdd}} 2.05n 0)",
             f"xoscillator vdd vss vctrl iring rst_div oen {CODE_PORTS} p2 p1 p0 osc div clk_out khatune_oscillator",
             *clock_load(), "xloaddiv div vss vss vdd vdd div_load sky130_fd_sc_hd__inv_1",
             OPTIONS, f".ic v(xoscillator.{KICK})=0", ".save v(osc)", ".control", *lines, ".endc", ".end"]
    return "\n".join(deck) + "\n"


TRIAL = re.compile(r"^trial (\w+) mim (\S+) mid (\S+) array (\S+) cells (\S+) vctrl (\S+) frequency (\S+)\s*$", re.M)


def parse_trials(text):
    trials = {}
    for label, *numbers in TRIAL.findall(text):
        values = [float(number) for number in numbers]
        if not all(math.isfinite(value) for value in values) or values[-1] <= 0:
            raise BenchError(f"trial {label} gave {numbers}")
        trials[label] = dict(zip(["mim", "mid", "array", "cells", "vctrl", "frequency"], values))
    return trials


def fit_from(trials, vdd, target):
    """The fine word for the target and the ring's local fit, from the search's last trials."""
    expected = ["centre0", "centre1", "centre2", "centre3", *[f"mid{bit}" for bit in range(6)], "wide96", "wide160",
                "high", "low", "minus", "plus", "cells"]
    if missing := [label for label in expected if label not in trials]:
        raise BenchError(f"the code search printed no trial {', '.join(missing)}")
    low, high = trials["low"], trials["high"]
    if not (low["mim"] == high["mim"] and low["mid"] == high["mid"] and high["array"] - low["array"] == FINE_SPAN):
        raise BenchError(f"the fine trials do not share a coarse code FINE_SPAN apart: {low} and {high}")
    array_step = (high["frequency"] - low["frequency"]) / FINE_SPAN
    if not array_step < 0:
        raise BenchError(f"fine codes {low['array']:g} and {high['array']:g} do not step the ring down")
    vmid = vdd / 2
    minus, plus = trials["minus"], trials["plus"]
    centre = low["frequency"]
    slope = (plus["frequency"] - minus["frequency"]) / (2 * FIT_SWING_V)
    curve = (plus["frequency"] + minus["frequency"] - 2 * centre) / (2 * FIT_SWING_V ** 2)
    if not slope > 0:
        raise BenchError(f"the ring does not speed up with vctrl: {minus['frequency']:.6g} and {plus['frequency']:.6g} Hz")
    cell_step = (trials["cells"]["frequency"] - centre) / 2
    effective = low["array"] + 1 + (target - centre) / array_step
    word = min(max(round(effective * 256), 1 << 8), (253 << 8) + 255)
    return Fit(int(low["mim"]), int(low["mid"]), int(low["array"]), vmid, centre, slope, curve, array_step, cell_step, word)


# settling run


def behavioural_ring(fit, vdd, phase, rate, control_tau):
    """Ring and divider as one phase integrator, counted in divider cycles, with its output edge through a kit buffer.
    The ring reads vctrl through its control pole, a first-order lag of control_tau.

    The divider's edges come from a d_osc on the same rate, so each edge is an event at its own time and the analog
    step can stay long between edges. v(phase) keeps the integral, whose whole crossings give the divider delay.
    """
    array = "+".join(f"{1 << bit}*v(array{bit})" for bit in range(8))
    cells = "+".join(f"v(cell{bit})" for bit in range(3))
    modulus = f"(8+(4*v(modulus2)+2*v(modulus1)+v(modulus0))/{vdd:.6g})"
    swing = f"(v(vlag)-{fit.vmid:.6g})"
    frequency = (f"({fit.frequency:.10g}+{fit.slope_v:.8g}*{swing}+{fit.curve_v:.8g}*{swing}*{swing}"
                 f"+{fit.array_step:.8g}*(({array})/{vdd:.6g}-{fit.array})+{fit.cell_step:.8g}*(({cells})/{vdd:.6g}-1))")
    # d_osc rises at a phase of one half, so its own phase leads v(phase) by a half cycle, and by the time to the
    # middle of the drive's edge, so that the buffer's input crosses mid-rail as v(phase) crosses a whole cycle
    lead = (DIVIDER_EDGE_S / 2 + DIVIDER_EVENT_DELAY_S) * rate
    start = 360 * ((phase + 0.5 + lead) % 1)
    # the rate is held at its start value through the operating point, where the modulators' lines are still
    # unknown: d_osc takes its first edge from the rate at the operating point and would place it 250 ps early
    return ["* behavioural ring and divider, fitted at this corner, behind the ring's control pole",
            "blag lag_drive vss v=v(vctrl)", "rlag lag_drive vlag 1k", f"clag vlag vss {control_tau / 1e3:.6g}",
            f"brate rate vss v=time<{RATE_HOLD_S:.6g} ? {rate / RATE_UNIT_HZ:.10g} : {frequency}/{modulus}/{RATE_UNIT_HZ:.6g}",
            "cphase phase vss 1n", "rphase phase vss 1e12", f"bphase vss phase i={1e-9 * RATE_UNIT_HZ:.6g}*v(rate)",
            "adivider rate divider_event divider_edges",
            f".model divider_edges d_osc cntl_array=[0 1] freq_array=[0 {RATE_UNIT_HZ:.6g}] duty_cycle=0.5 "
            f"init_phase={start:.9g} rise_delay={DIVIDER_EVENT_DELAY_S:.6g} fall_delay={DIVIDER_EVENT_DELAY_S:.6g}",
            "adivider_drive [divider_event] [divider_model] divider_drive",
            f".model divider_drive dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} "
            f"t_rise={DIVIDER_EDGE_S:.6g} t_fall={DIVIDER_EDGE_S:.6g}",
            "xbufdiv divider_model vss vss vdd vdd div sky130_fd_sc_hd__buf_2", "cw_div div vss 5f",
            "cw_vctrl vctrl vss 10f $ filter to the three ring stages",
            "cring_vctrl vctrl vss 30f $ the ring's follower gate",
            "xring_bias iring iring vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
            "$ the ring's input diode, so the bias sees its load"]


SETTLING_SAVED = ["v(ref)", "v(div)", "v(vctrl)", "v(vc1)", "v(xcontrol.cpout)", "v(xcontrol.vmid)", "v(phase)",
                  "v(modulus2)", "v(modulus1)", "v(modulus0)"]


def settling_deck(run, fit, stop, control_tau):
    """The reference runs a period ahead of the first compared edge, so the modulus register has seen a falling edge
    before the loop closes; without one, p is unknown at close and the behavioural divider counts by 11.5."""
    vdd = run.vdd
    rate = fit.at(fit.vmid, fit.array, 1) / N_INT
    # the model's second edge leads the loop by START_ERROR_S after the first reference edge
    phase = 2 - (FIRST_REFERENCE_S + START_ERROR_S) * rate
    lines = ["settling run", *includes(run), "vip vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vground vss 0 0",
             "ven en vss {vdd}",
             f"vrefsource refsource vss pulse(0 {{vdd}} {FIRST_REFERENCE_S - PERIOD:.6g} {REFERENCE_EDGE_S:.6g} "
             f"{REFERENCE_EDGE_S:.6g} {PERIOD / 2 - REFERENCE_EDGE_S:.6g} {PERIOD:.6g})",
             "rrefsource refsource refpad 50", "xbufref refpad vss vss vbench vbench ref sky130_fd_sc_hd__buf_2",
             "xcontrol vdd vss ref div rst_pfd hold en vctrl vc1 iring wide hi lo khatune_control",
             *[f"xload{name} {name} vss vss vdd vdd {name}_load sky130_fd_sc_hd__inv_1" for name in ("wide", "hi", "lo")],
             "* logic drivers",
             f"vrst_pfd rst_pfd_logic vss pwl(0 {{vdd}} {CLOSE_S:.6g} {{vdd}} {CLOSE_S + 50e-12:.6g} 0)",
             f"vhold hold_logic vss pwl(0 {{vdd}} {CLOSE_S:.6g} {{vdd}} {CLOSE_S + 50e-12:.6g} 0)",
             f"vstart start vss pwl(0 0 {CLOSE_S:.6g} 0 {CLOSE_S + 50e-12:.6g} {{vdd}})",
             *[f"xbuf{name} {name}_logic vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1" for name in ("rst_pfd", "hold")],
             *behavioural_ring(fit, vdd, phase, rate, control_tau),
             "* modulators and the divider's modulus latch",
             "abridge [ref start] [ref_event start_event] sense",
             ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             "amodulators [ref_event start_event divider_event] [modulus_event2 modulus_event1 modulus_event0 "
             + " ".join(f"array_event{bit}" for bit in reversed(range(8))) + " "
             + " ".join(f"cell_event{bit}" for bit in reversed(range(3))) + "] rtl",
             f'.model rtl d_cosim simulation="ivlng" delay={LINE_DELAY_S:.6g} sim_args=["settling.vvp" "+n_int={N_INT}" '
             f'"+fraction={FRACTION}" "+fine_word={fit.word}" "+dump_state"]',
             "adrive [modulus_event2 modulus_event1 modulus_event0 "
             + " ".join(f"array_event{bit}" for bit in reversed(range(8))) + " "
             + " ".join(f"cell_event{bit}" for bit in reversed(range(3))) + "] [modulus2 modulus1 modulus0 "
             + " ".join(f"array{bit}" for bit in reversed(range(8))) + " "
             + " ".join(f"cell{bit}" for bit in reversed(range(3))) + "] drive",
             f".model drive dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={LINE_EDGE_S:.6g} "
             f"t_fall={LINE_EDGE_S:.6g}",
             OPTIONS, ".option trtol=1", f".ic v(phase)={phase:.9g}", f".save {' '.join(SETTLING_SAVED)}", ".control",
             f"tran {SETTLING_STEP_S:.6g} {stop:.9g} 0 {SETTLING_MAX_STEP_S:.6g}",
             f"write settling.raw {' '.join(SETTLING_SAVED)}", "rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def compile_rtl(run):
    """The modulators' image, built from the RTL into the run folder (ngspice lowers the case of sim_args paths)."""
    for top, image in (("settling_cosim", "settling.vvp"), ("modulators_cosim", "modulators.vvp")):
        command = ["iverilog", "-g2012", "-o", str(run.folder / image), "-s", top,
                   *(str(ROOT / source) for source in COSIM_SOURCES)]
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode:
            raise BenchError(f"iverilog failed: {done.stdout + done.stderr}")


@dataclasses.dataclass
class Settled:
    locked: bool
    decision: measure.Lock
    reference: list
    divider: list
    states: list
    start_error: float
    first_reference: float
    values: dict


def parse_states(text):
    """Modulator states after each falling reference edge, in time order: (time, divider state, fine state)."""
    states = []
    for stamp, divider, fine in STATE.findall(text):
        states.append((int(stamp) * 1e-12, [int(number) for number in divider.split()], [int(number) for number in fine.split()]))
    if not states:
        raise BenchError("the settling run printed no modulator state")
    return states


def settled(run, text, stop):
    vectors = raw.read(run.folder / "settling" / "settling.raw")
    check_operating_point(vectors, "v(xcontrol.vmid)", run, "settling run")
    time_axis = vectors["time"]
    if time_axis[-1] < stop * (1 - 1e-12):
        raise BenchError(f"the settling run ends at {time_axis[-1]:g} s, before {stop:g} s")
    # ngspice's last point can fall a rounding error short of the stop that it was given
    stop = min(stop, time_axis[-1])
    low, high = 0.3 * run.vdd, 0.7 * run.vdd
    reference = measure.rising_edges(time_axis, vectors["v(ref)"], low, high)
    divider = measure.rising_edges(time_axis, vectors["v(div)"], low, high)
    window = 2 * PATTERN_CYCLES * PERIOD
    decision = measure.lock(reference, divider, stop - window, stop, time_axis[-1])
    early = FIRST_REFERENCE_S - PERIOD / 2 - 1e-9
    first = measure.pair(reference, divider, PERIOD, early, early + 3 * PERIOD, time_axis[-1])
    if not len(first.reference) or abs(first.reference[0] - FIRST_REFERENCE_S) > PERIOD / 2:
        raise BenchError(f"no compared reference edge and divider edge near {FIRST_REFERENCE_S:g} s")
    mask = (time_axis >= stop - window) & (time_axis <= stop)
    values = {
        "static_phase_error_ps": decision.static_phase_error * 1e12,
        "period_error_ppm": decision.period_error_ppm,
        "settle_change_ps": decision.settle_change * 1e12,
        "cycle_slips": decision.slips,
        "window_cycles": decision.cycles,
        "start_phase_error_ps": first.errors[0] * 1e12 if len(first.errors) else float("nan"),
        "vctrl_v": float(vectors["v(vctrl)"][mask].mean()),
    }
    return Settled(decision.locked, decision, reference, divider, parse_states(text), values["start_phase_error_ps"],
                   float(first.reference[0]), values), vectors


def moduli_after(states, index, count):
    """Moduli of the divider cycles that begin at the reference edges after state index, index + 1, ..."""
    return [8 + state[1][5] for state in states[index:index + count]]


def choose_start(settle, vectors, stop):
    """A state late in the settled window after which the ten cycles ask for two moduli at least."""
    window_start = stop - 2 * PATTERN_CYCLES * PERIOD
    candidates = [index for index, state in enumerate(settle.states)
                  if state[0] >= window_start and state[0] + (TEN + 1) * PERIOD < stop]
    for index in reversed(candidates):
        if len(set(moduli_after(settle.states, index, TEN))) >= 2:
            break
    else:
        raise BenchError("no point of the settled window asks for two moduli in ten cycles")
    stamp = settle.states[index][0]
    reference = settle.reference[(settle.reference > stamp) & (settle.reference < stamp + PERIOD)]
    if len(reference) != 1:
        raise BenchError(f"no single reference edge follows the falling edge at {stamp:g} s")
    preset = reference[0] - FILTER_PRESET_S
    time_axis = vectors["time"]
    filter_state = {name: float(measure.sample(time_axis, vectors[node], preset))
                    for name, node in (("vc1", "v(vc1)"), ("vctrl", "v(vctrl)"), ("cpout", "v(xcontrol.cpout)"))}
    return index, filter_state


# the model on the phase step


def band_params(run, fit, blocks, divider_delay, control):
    """The model at this corner from the blocks run, the search's fit of the band in use, a divider delay and the
    control path's decks.Control."""
    band = {"mim": fit.mim, "mid": fit.mid, "array": fit.array, "cells": 1, "vctrl_v": fit.vmid,
            "frequency_hz": fit.frequency, "slope_hz_per_v": fit.slope_v, "curve_hz_per_v2": fit.curve_v,
            "array_step_hz": fit.array_step, "cell_step_hz": fit.cell_step}
    try:
        return model_fit.band_params(run.corner, run.vdd, run.temp, blocks, band, divider_delay,
                                     f"benches/loop.py --corner {run.corner} (do not edit)", control_tau_s=control.tau,
                                     control_source=model_fit.control_source(
                                         control, f"loop bench at {run.corner}, deck control/control at band "
                                                   f"{fit.mim} mid {fit.mid}"))
    except (model_fit.FitError, ParamsError) as error:
        raise BenchError(f"the model's parameters: {error}") from None


def edge_delay(sources, divider, start, stop):
    """Median time from each divider edge in [start, stop] back to the last source edge before it."""
    divider = divider[(divider > start) & (divider < stop)]
    before = np.searchsorted(sources, divider) - 1
    if len(divider) < 10 or np.any(before < 0):
        raise BenchError(f"{len(divider)} divider edges in the window, or one with no source edge before it")
    delays = divider - sources[before]
    if not 0 < np.median(delays) < PERIOD / N_INT:
        raise BenchError(f"a median divider delay of {np.median(delays):g} s")
    return float(np.median(delays))


def whole_crossings(time_axis, phase):
    """Times at which a rising phase passes each whole number."""
    whole = np.floor(phase)
    steps = np.flatnonzero(np.diff(whole) > 0)
    level = whole[steps + 1]
    return time_axis[steps] + (level - phase[steps]) * (time_axis[steps + 1] - time_axis[steps]) / (
        phase[steps + 1] - phase[steps])


def settling_sequence(states, first, count):
    """(moduli, cells on) as the settling run's modulators give them, one a reference cycle from the cycle before
    the reference edge first: the values registered at each cycle's falling edge, with p at the integer modulus and
    one cell on until start."""
    moduli, cells = [], []
    for row in range(count + 1):
        begin = first + (row - 1) * PERIOD
        found = [state for state in states if begin < state[0] < begin + PERIOD]
        if len(found) != 1:
            raise BenchError(f"{len(found)} modulator states in the reference cycle from {begin:g} s")
        stamp, divider, fine = found[0]
        started = stamp > CLOSE_S
        moduli.append(8 + divider[5] if started else N_INT)
        cells.append(bin(fine[5]).count("1") if started else 1)
    return moduli, cells


def line_sequence(vectors, vdd, first, count):
    """(moduli, cells on) read from the logic lines late in each reference cycle from the one before first."""
    time_axis = vectors["time"]
    moduli, cells = [], []
    for row in range(count + 1):
        at = first + (row - 1 + SAMPLE_LATE) * PERIOD
        moduli.append(8 + measure.code_at(time_axis, [vectors[f"v(p{bit})"] for bit in (2, 1, 0)], at, vdd))
        cells.append(sum(measure.code_at(time_axis, [vectors[f"v(dith{bit})"]], at, vdd) for bit in range(3)))
    return moduli, cells


def model_step(params, fit, reference, divider, first, end, moduli, cells, voltages):
    """The model from the run's start, driven by its modulators, against the run's phase error per cycle.

    The model starts from the run's own first phase error, which differs from START_ERROR_S by the run's buffer
    delays, so the two trajectories share their first point, and the agreement is taken relative to that error.
    Nothing else is aligned: a difference of static phase error stays in the figure.
    """
    nearest = divider[np.argmin(np.abs(divider - first))]
    start_error = nearest - first
    if not abs(start_error) < PERIOD / 2:
        raise BenchError(f"no divider edge within half a period of the first compared reference edge at {first:g} s")
    code = fit.word >> 8
    fine = [max(code - 1, 0)] * len(moduli)
    try:
        out = figures.sequence_run(params, figures.Codes(fit.mim, fit.mid, fit.word), moduli, fine, cells, start_error,
                                   voltages["vctrl"], voltages["vc1"], voltages["vin"])
    except ValueError as error:
        raise BenchError(f"the model's phase-step run: {error}") from None
    return measure.step_agreement(reference, divider, out[:, kernel.OUT_PHASE_ERROR], first, PERIOD, STEP_SPAN_S,
                                  abs(start_error), end)


def step_figures(agreement, name):
    found = {"step_agreement_pct": agreement.worst_pct, "step_start_ps": agreement.run[0] * 1e12}
    for mark in STEP_MARKS_US:
        run_error, model_error = agreement.at(mark * 1e-6)
        label = f"{mark:g}".replace(".", "p")
        found[f"step_{name}_{label}us_ps"] = run_error * 1e12
        found[f"step_model_{label}us_ps"] = model_error * 1e12
    return found


def step_record(agreement):
    return {"reference_s": agreement.reference.tolist(), "run_s": agreement.run.tolist(),
            "model_s": agreement.model.tolist()}


def settling_step(run, fit, blocks, settle, vectors, control):
    """The settling run's phase step against the model with the ring of the search's fit and the divider delay of the
    settling run's behavioural divider."""
    time_axis = vectors["time"]
    low, high = 0.3 * run.vdd, 0.7 * run.vdd
    crossings = whole_crossings(time_axis, vectors["v(phase)"])
    delay = edge_delay(crossings, settle.divider, CLOSE_S, time_axis[-1])
    params = band_params(run, fit, blocks, delay, control)
    save_params(params, run.folder / "settling" / "model_params.json")
    first = settle.first_reference
    count = int(round(STEP_SPAN_S / PERIOD)) + 1
    moduli, cells = settling_sequence(settle.states, first, count)
    at = first - FILTER_PRESET_S
    voltages = {name: measure.sample(time_axis, vectors[node], at)
                for name, node in (("vctrl", "v(vctrl)"), ("vc1", "v(vc1)"), ("vin", "v(xcontrol.cpout)"))}
    reference = measure.rising_edges(time_axis, vectors["v(ref)"], low, high)
    return model_step(params, fit, reference, settle.divider, first, time_axis[-1], moduli, cells, voltages), delay


# transistor run


def transistor_deck(run, fit, reference_delay, close, stop, name, state=None, filter_state=None, hold=False):
    """The whole core on transistors. close releases the detector and starts the modulators; None keeps the loop open.

    With a state the modulators continue from it and the filter starts from filter_state with its hold switches off.
    With hold the filter is held at vmid until close, as after a band search.
    """
    vdd = run.vdd
    levels = {"mim1": fit.mim >> 1, "mim0": fit.mim & 1} | {f"mid{bit}": fit.mid >> bit & 1 for bit in range(6)}
    lines = [f"transistor run {name}", *includes(run), "vip vdd 0 {vdd}", "vbench vbench 0 {vdd}", "vground vss 0 0",
             "ven en vss {vdd}", "voen oen vss {vdd}",
             f"vrefsource refsource vss pulse(0 {{vdd}} {reference_delay:.6g} {REFERENCE_EDGE_S:.6g} {REFERENCE_EDGE_S:.6g} "
             f"{PERIOD / 2 - REFERENCE_EDGE_S:.6g} {PERIOD:.6g})",
             "rrefsource refsource refpad 50", "xbufref refpad vss vss vbench vbench ref sky130_fd_sc_hd__buf_2",
             f"xcore {CORE_PORTS} khatune_core", *clock_load(),
             *[f"xload{name} {name} vss vss vdd vdd {name}_load sky130_fd_sc_hd__inv_1" for name in ("wide", "hi", "lo")],
             "* coarse code, as the registers hold it"]
    lines += [f"v{line} {line} vss {vdd * level:.6g}" for line, level in levels.items()]
    released = f"pwl(0 {{vdd}} {close:.9g} {{vdd}} {close + 50e-12:.9g} 0)" if close is not None else "{vdd}"
    lines += ["* logic drivers", f"vhold hold_logic vss {released if hold else 0}",
              f"vrst_div rst_div_logic vss pwl(0 {{vdd}} {RELEASE_S:.9g} {{vdd}} {RELEASE_S + 50e-12:.9g} 0)",
              f"vrst_pfd rst_pfd_logic vss {released}"]
    if close is None:
        lines += ["vstart start vss 0"]
    else:
        lines += [f"vstart start vss pwl(0 0 {close:.9g} 0 {close + 50e-12:.9g} {{vdd}})"]
    logic = ["p2", "p1", "p0", *[f"fine{bit}" for bit in reversed(range(8))], *[f"dith{bit}" for bit in reversed(range(3))]]
    lines += [f"xbuf{line} {line}_logic vss vss vdd vdd {line} sky130_fd_sc_hd__buf_1"
              for line in logic + ["rst_div", "rst_pfd", "hold"]]
    loads = []
    if state is not None:
        loads += [f"+divider_{key}={value}" for key, value in zip(STATE_NAMES + ["modulated"], state[1])]
        loads += [f"+fine_{key}={value}" for key, value in zip(STATE_NAMES + ["cells"], state[2])]
    arguments = " ".join(f'"{argument}"' for argument in
                         ["modulators.vvp", f"+n_int={N_INT}", f"+fraction={FRACTION}", f"+fine_word={fit.word}", *loads])
    lines += ["* modulators in the logic, loaded with the settling run's state",
              "abridge [ref start] [ref_event start_event] sense",
              ".model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
              f"amodulators [ref_event start_event] [{' '.join(line + '_event' for line in logic)}] rtl",
              f".model rtl d_cosim simulation=\"ivlng\" delay=100p sim_args=[{arguments}]",
              f"adrive [{' '.join(line + '_event' for line in logic)}] [{' '.join(line + '_logic' for line in logic)}] drive",
              ".model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p"]
    step = 1 / (RATIO * REFERENCE_HZ) / 50
    saved = ["v(ref)", "v(refsource)", "v(div)", "v(xcore.osc)", "v(xcore.vctrl)", "v(xcore.vc1)", "v(xcore.xcontrol.cpout)",
             "v(xcore.xcontrol.vmid)", "v(vdd)", "i(vip)", "v(p0)", "v(p1)", "v(p2)", "v(dith0)", "v(dith1)", "v(dith2)"]
    preset = ""
    if filter_state is not None:
        preset = (f" v(xcore.vc1)={filter_state['vc1']:.9g} v(xcore.vctrl)={filter_state['vctrl']:.9g}"
                  f" v(xcore.xcontrol.cpout)={filter_state['cpout']:.9g}")
    lines += [OPTIONS, f".ic v(xcore.xoscillator.{KICK})=0{preset}", f".save {' '.join(saved)}",
              ".control", f"tran {step:.6g} {stop:.9g} 0 {step:.6g}", f"write {name}.raw {' '.join(saved)}", "rusage time",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_divider_edge(run, vectors):
    check_operating_point(vectors, "v(xcore.xcontrol.vmid)", run, "latency run")
    low, high = 0.3 * run.vdd, 0.7 * run.vdd
    time_axis = vectors["time"]
    divider = measure.rising_edges(time_axis, vectors["v(div)"], low, high)
    divider = divider[divider > RELEASE_S]
    source = measure.rising_edges(time_axis, vectors["v(refsource)"], low, high)
    buffered = measure.rising_edges(time_axis, vectors["v(ref)"], low, high)
    if not len(divider) or not len(source) or not len(buffered):
        raise BenchError("no divider edge after reset, or no reference edge, in the latency run")
    return float(divider[0]), float(buffered[0] - source[0])


def placed(first, buffer_delay, offset):
    """Reference delay and loop close for a run whose first compared edges are offset apart (t_div - t_ref)."""
    reference_edge = first - offset
    wanted = reference_edge - buffer_delay - REFERENCE_EDGE_S / 2
    delay = wanted - PERIOD * math.floor(wanted / PERIOD)
    return delay, reference_edge, reference_edge - START_LEAD_S


def ten_cycles(run, vectors, reference_edge, expected):
    """Counts, moduli and the filter's charge over the ten cycles after the first compared reference edge."""
    check_operating_point(vectors, "v(xcore.xcontrol.vmid)", run, "transistor run")
    time_axis = vectors["time"]
    low, high = 0.3 * run.vdd, 0.7 * run.vdd
    divider = measure.rising_edges(time_axis, vectors["v(div)"], low, high)
    oscillator = measure.rising_edges(time_axis, vectors["v(xcore.osc)"], low, high)
    divider = divider[divider > reference_edge - PERIOD / 2][:TEN + 1]
    if len(divider) < TEN + 1:
        raise BenchError(f"the transistor run holds {len(divider)} divider edges after loop close, not {TEN + 1}")
    counts = measure.counts_between(divider, oscillator)
    asked = [8 + measure.code_at(time_axis, [vectors["v(p2)"], vectors["v(p1)"], vectors["v(p0)"]], edge - 1e-9, run.vdd)
             for edge in divider[:-1]]
    start, stop = divider[0], divider[-1]
    charge = measure.filter_charge(time_axis, vectors, FILTER_CAPACITANCE, start, stop)
    watts = measure.power(time_axis, vectors["v(vdd)"], -vectors["i(vip)"], start, stop)
    return {"counts": counts, "asked": asked, "expected": expected, "charge": charge, "power": watts,
            "counts_right": counts == asked and asked == expected}


def full_loop(run, fit, blocks, cpu, control):
    """The whole loop on transistors from a 1 ns start error for SETTLE_RUN_S, filter held at vmid until close, and
    its phase step against the model with the ring of the search's fit and the transistor divider's delay."""
    folder = run.folder / "full"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "modulators.vvp").write_bytes((run.folder / "modulators.vvp").read_bytes())
    latency_stop = RELEASE_S + 2.5 * PERIOD
    _, cpu["latency"] = ngspice(folder, transistor_deck(run, fit, 0, None, latency_stop, "latency", hold=True), "latency")
    first, buffer_delay = first_divider_edge(run, raw.read(folder / "latency.raw"))
    delay, reference_edge, close = placed(first, buffer_delay, START_ERROR_S)
    # the deck's stop, as written, since its last time point is that and not the unrounded sum
    stop = float(f"{close + SETTLE_RUN_S:.9g}")
    _, cpu["loop"] = ngspice(folder, transistor_deck(run, fit, delay, close, stop, "loop", hold=True), "loop")
    return whole_loop_figures(run, fit, blocks, folder, reference_edge, close, stop, cpu, control)


def whole_loop_figures(run, fit, blocks, folder, reference_edge, close, stop, cpu, control):
    vectors = raw.read(folder / "loop.raw")
    check_operating_point(vectors, "v(xcore.xcontrol.vmid)", run, "whole loop")
    time_axis = vectors["time"]
    if time_axis[-1] < stop * (1 - 1e-12):
        raise BenchError(f"the whole loop ends at {time_axis[-1]:g} s, before {stop:g} s")
    stop = min(stop, time_axis[-1])
    low, high = 0.3 * run.vdd, 0.7 * run.vdd
    reference = measure.rising_edges(time_axis, vectors["v(ref)"], low, high)
    divider = measure.rising_edges(time_axis, vectors["v(div)"], low, high)
    window = 2 * PATTERN_CYCLES * PERIOD
    decision = measure.lock(reference, divider, stop - window, stop, time_axis[-1])
    start = measure.pair(reference, divider, PERIOD, reference_edge - PERIOD / 2 - 1e-9,
                         reference_edge + 2.5 * PERIOD, time_axis[-1])
    if not len(start.reference):
        raise BenchError(f"no compared reference edge and divider edge near {reference_edge:g} s")
    compared = float(start.reference[0])
    oscillator = measure.rising_edges(time_axis, vectors["v(xcore.osc)"], low, high)
    divider_delay = edge_delay(oscillator, divider, close, time_axis[-1])
    progress("model step")
    began_step = time.process_time()
    params = band_params(run, fit, blocks, divider_delay, control)
    save_params(params, folder / "model_params.json")
    count = int(round(STEP_SPAN_S / PERIOD)) + 1
    moduli, cells = line_sequence(vectors, run.vdd, compared, count)
    at = compared - FILTER_PRESET_S
    voltages = {name: measure.sample(time_axis, vectors[node], at) for name, node in
                (("vctrl", "v(xcore.vctrl)"), ("vc1", "v(xcore.vc1)"), ("vin", "v(xcore.xcontrol.cpout)"))}
    agreement = model_step(params, fit, reference, divider, compared, time_axis[-1], moduli, cells, voltages)
    cpu["model_step"] = time.process_time() - began_step
    progress("model step", cpu["model_step"])
    (folder / "step.json").write_text(json.dumps(step_record(agreement) | {"divider_delay_s": divider_delay}) + "\n")
    return decision, {
        "locked": int(decision.locked),
        "static_phase_error_ps": decision.static_phase_error * 1e12,
        "power_mw": measure.power(time_axis, vectors["v(vdd)"], -vectors["i(vip)"], stop - window, stop) * 1e3,
        "period_error_ppm": decision.period_error_ppm,
        "settle_change_ps": decision.settle_change * 1e12,
        "cycle_slips": decision.slips,
        "start_phase_error_ps": start.errors[0] * 1e12,
        "model_divider_delay_ps": divider_delay * 1e12,
        **step_figures(agreement, "transistor"),
    }


def main():
    parser = argparse.ArgumentParser(description="the loop in its two-run form at one corner")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--full", action="store_true", help="the whole loop on transistors in place of the two runs")
    arguments = parser.parse_args()
    run = setup(arguments)
    began = time.time()
    cpu = {}
    target = RATIO * REFERENCE_HZ
    try:
        compile_rtl(run)

        # the model's pump, detector, filter and levels come from their own run beside the search
        blocks_folder = run.folder / "blocks"
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            search_job = pool.submit(ngspice, run.folder / "search", search_deck(run, target), "search")
            blocks_job = pool.submit(ngspice, blocks_folder, decks.blocks_deck(run), "blocks")
            text, cpu["search"] = search_job.result()
            blocks_log, cpu["blocks"] = blocks_job.result()
        fit = fit_from(parse_trials(text), run.vdd, target)
        blocks = model_fit.blocks_fit(blocks_folder, blocks_log, run.vdd)

        # the control path's time constant at the code found, for the behavioural ring and the model
        control_folder = run.folder / "control"
        _, cpu["control"] = ngspice(control_folder, decks.control_deck(run, fit.mim, fit.mid, 1 / fit.frequency,
                                                                       "control"), "control")
        control = decks.control_read(control_folder / "control.raw", run.vdd)

        if arguments.full:
            decision, values = full_loop(run, fit, blocks, cpu, control)
            if not decision.locked:
                print(f"not locked: {'; '.join(decision.reasons())}", file=sys.stderr)
            (run.folder / "loop-full.json").write_text(json.dumps({"corner": run.corner, "fit": dataclasses.asdict(fit),
                                                                   **values, "cpu_s": cpu}, indent=1) + "\n")
            for name, value in values.items():
                print(f"{name} = {value:.6g}")
            for name, seconds in cpu.items():
                print(f"{name}_cpu_s = {seconds:.1f}")
            print(f"wall_s = {time.time() - began:.1f}")
            return 0

        stop = CLOSE_S + SETTLE_RUN_S
        (run.folder / "settling").mkdir(parents=True, exist_ok=True)
        (run.folder / "settling" / "settling.vvp").write_bytes((run.folder / "settling.vvp").read_bytes())
        text, cpu["settling"] = ngspice(run.folder / "settling", settling_deck(run, fit, stop, control.tau), "settling")
        settle, vectors = settled(run, text, stop)
        progress("model step")
        began_step = time.process_time()
        agreement, divider_delay = settling_step(run, fit, blocks, settle, vectors, control)
        cpu["model_step"] = time.process_time() - began_step
        progress("model step", cpu["model_step"])
        index, filter_state = choose_start(settle, vectors, stop)
        state = settle.states[index]
        expected = moduli_after(settle.states, index, TEN)

        open_folder = run.folder / "latency"
        open_folder.mkdir(parents=True, exist_ok=True)
        (open_folder / "modulators.vvp").write_bytes((run.folder / "modulators.vvp").read_bytes())
        latency_stop = RELEASE_S + 2.5 * PERIOD
        _, cpu["latency"] = ngspice(open_folder, transistor_deck(run, fit, 0, None, latency_stop, "latency", state,
                                                                 filter_state), "latency")
        first, buffer_delay = first_divider_edge(run, raw.read(open_folder / "latency.raw"))

        runs = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            for name, offset in (("lagging", OFFSET_S), ("leading", -OFFSET_S)):
                folder = run.folder / name
                folder.mkdir(parents=True, exist_ok=True)
                (folder / "modulators.vvp").write_bytes((run.folder / "modulators.vvp").read_bytes())
                delay, reference_edge, close = placed(first, buffer_delay, offset)
                deck = transistor_deck(run, fit, delay, close, reference_edge + TEN * PERIOD + 1.5e-9, name, state,
                                       filter_state)
                runs[name] = (pool.submit(ngspice, folder, deck, name), reference_edge)
            results = {}
            for name, (future, reference_edge) in runs.items():
                _, cpu[name] = future.result()
                results[name] = ten_cycles(run, raw.read(run.folder / name / f"{name}.raw"), reference_edge, expected)
    except (BenchError, spice.SimulationError, measure.MeasureError, raw.RawError, decks.DeckError,
            model_fit.FitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # the lagging run must pump more charge into the filter than the leading one
    charge_difference = results["lagging"]["charge"] - results["leading"]["charge"]
    counts_right = all(result["counts_right"] for result in results.values())
    locked = settle.locked and counts_right and charge_difference > 0
    reasons = settle.decision.reasons()
    if not counts_right:
        reasons.append("a divider period of the transistor run misses the modulus asked for")
    if not charge_difference > 0:
        reasons.append(f"the pump's net charge difference between the offsets is {charge_difference * 1e15:+.1f} fC")
    if reasons:
        print(f"not locked: {'; '.join(reasons)}", file=sys.stderr)

    summary = {"corner": run.corner, "vdd": run.vdd, "ratio": RATIO, "reference_period": PERIOD, "close": CLOSE_S,
               "pattern_cycles": PATTERN_CYCLES,
               "fit": dataclasses.asdict(fit), "control": dataclasses.asdict(control), "settling": settle.values,
               "start_state": index,
               "transistor": {name: {key: value for key, value in result.items()} for name, result in results.items()},
               "step": step_record(agreement) | {"divider_delay_s": divider_delay}, "cpu_s": cpu}
    (run.folder / "loop.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")

    print(f"channel_ratio = {RATIO:.7f}")
    print(f"code_mim = {fit.mim}")
    print(f"code_mid = {fit.mid}")
    print(f"code_fine_word = {fit.word}")
    print(f"fit_frequency_ghz = {fit.frequency / 1e9:.6f}")
    print(f"fit_kvco_pct_per_v = {fit.slope_v / fit.frequency * 100:.4g}")
    print(f"fit_fine_step_khz = {-fit.array_step / 1e3:.4g}")
    print(f"fit_cell_step_khz = {-fit.cell_step / 1e3:.4g}")
    print(f"control_tau_ns = {control.tau * 1e9:.4f}")
    print(f"control_tau_up_ns = {control.tau_up * 1e9:.4f}")
    print(f"control_tau_down_ns = {control.tau_down * 1e9:.4f}")
    print(f"locked = {int(locked)}")
    print(f"settling_locked = {int(settle.locked)}")
    for name, value in settle.values.items():
        print(f"{name} = {value:.6g}")
    print(f"transistor_counts_right = {int(counts_right)}")
    print(f"transistor_moduli = {''.join(str(modulus - 8) for modulus in expected)}")
    print(f"charge_lagging_fc = {results['lagging']['charge'] * 1e15:.6g}")
    print(f"charge_leading_fc = {results['leading']['charge'] * 1e15:.6g}")
    print(f"charge_difference_fc = {charge_difference * 1e15:.6g}")
    print(f"power_mw = {(results['lagging']['power'] + results['leading']['power']) / 2 * 1e3:.6g}")
    print(f"model_divider_delay_ps = {divider_delay * 1e12:.6g}")
    for name, value in step_figures(agreement, "settling").items():
        print(f"{name} = {value:.6g}")
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.1f}")
    print(f"wall_s = {time.time() - began:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
