"""Block measurements for the model: the decks, their runs and the figures read back from them."""

import concurrent.futures
import dataclasses
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from khatune import measure, raw, spice

ROOT = Path(__file__).resolve().parent.parent.parent
REFERENCE_HZ = 100e6
BLOCKS = ["bias", "ring", "divider", "pfd", "cp", "lpf", "wincomp", "outbuf"]
KIT_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
# the five block decks run at once, so a fault run of the model takes one deck's time
PARALLEL = 5
EDGE_S = 100e-12
MAX_STEP_S = 15e-12
RING_START_S = 60e-9
RESET_S = 10e-9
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


def setup(corner, folder=None):
    """Under signoff the header, netlist and folder come from its environment; otherwise they are written here."""
    if "SIGNOFF_DIR" in os.environ:
        return Setup(Path(os.environ["SIGNOFF_DIR"]).resolve(), Path(os.environ["SIGNOFF_HEADER"]),
                     Path(os.environ["SIGNOFF_NETLIST"]), float(os.environ["SIGNOFF_VDD"]),
                     os.environ.get("SIGNOFF_CORNER", corner), float(os.environ.get("SIGNOFF_TEMP", "nan")))
    folder = Path(folder or ROOT / "build" / "run" / f"model-{corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.SPICEINIT)
    header = folder / "header.spice"
    header.write_text(spice.header(corner))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join([f'.include "{spice.kit_cells()}"']
                                 + [f'.include "{ROOT}/circuits/{name}.spice"' for name in BLOCKS]) + "\n")
    entry = spice.corners()[corner]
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

@dataclasses.dataclass
class Segment:
    mid: int
    fine: int
    dith: int
    vctrl: float
    settle: float
    span: float
    label: str


# band 0 is the fastest; each span holds five periods of its band's slowest code at ss
RING_SPAN_S = (6e-9, 8e-9, 10e-9, 12e-9)


def ring_segments(vmid, dither, span=10e-9):
    """Codes and vctrl held in turn inside one transient of one MIM band. Every code is taken between two
    holds of the centre code, so that the ring's slow settling cancels in the difference."""
    settle, slow = 3e-9, 25e-9
    centre = Segment(32, 128, 1, vmid, settle, span, "centre")
    segments = [dataclasses.replace(centre, settle=3 * settle)]

    def around(segment):
        segments.extend([segment, centre])

    # the two smallest bits set the per-code step, so they are held longer
    for fine in (129, 130, 132, 136, 144, 160, 192, 127, 0, 255):
        around(Segment(32, fine, 1, vmid, settle, 2 * span if fine < 131 else span, f"fine{fine}"))
    for mid in (33, 34, 36, 40, 48, 31, 0, 63):
        around(Segment(mid, 128, 1, vmid, settle, span, f"mid{mid}"))

    # one cell against the centre, held longer and taken twice
    step = Segment(32, 128, 2, vmid, settle, 2 * span, "step") if dither else \
        Segment(32, 129, 1, vmid, settle, 2 * span, "step")
    base = dataclasses.replace(centre, span=2 * span, label="step_base")
    segments.extend([base, step, step, base])

    # vctrl settles through slow bias nodes, so it is stepped in one direction with long holds
    for offset in (-0.45, -0.225, 0.0, 0.225, 0.45):
        segments.append(Segment(32, 128, 1, vmid + offset, slow, span, f"vctrl{offset:+.3f}"))
    return segments


def segment_times(segments):
    times, start = [], RING_START_S
    for segment in segments:
        times.append((start, start + segment.settle, start + segment.settle + segment.span))
        start += segment.settle + segment.span
    return times


def pwl(points):
    return "pwl(" + " ".join(f"{time:.15g} {value:.6g}" for time, value in points) + ")"


def stepped(levels, starts, initial):
    """A PWL that holds each level from its start time, with 100 ps edges."""
    points, previous = [(0, initial)], initial
    for level, start in zip(levels, starts):
        if level != previous:
            points += [(start, previous), (start + EDGE_S, level)]
            previous = level
    return pwl(points)


def ring_deck(run, mim, segments, dither):
    times = segment_times(segments)
    starts = [start for start, _, _ in times]
    stop = times[-1][2] + 1e-9
    vdd = run.vdd
    ports = " ".join(["mim1 mim0", " ".join(f"mid{bit}" for bit in range(5, -1, -1)),
                      " ".join(f"fine{bit}" for bit in range(7, -1, -1)), "dith2 dith1 dith0" if dither else ""])
    lines = [f"ring band {mim} for the model", f'.include "{run.header}"', f'.include "{run.netlist}"',
             "vdd vdd 0 {vdd}", "vss vss 0 0", "ven en vss {vdd}",
             "xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias",
             f"xring vdd vss vctrl iring {ports} osc ring",
             "xdivider vdd vss osc p2 p1 p0 rst div divider",
             "xoutbuf vdd vss osc en clk_out outbuf",
             "cload clk_out vss 100f",
             "xloaddiv div vss vss vdd vdd div_load sky130_fd_sc_hd__inv_1",
             "cw_osc osc vss 10f", "cw_div div vss 5f", "cw_iring iring vss 5f", "cw_vmid vmid vss 5f",
             "", "* vctrl through the filter's output branch",
             f"vvctrl vsource vss {stepped([s.vctrl for s in segments], starts, segments[0].vctrl)}",
             "rvctrl vsource vctrl 5k", "cvctrl vctrl vss 0.6p", "cw_vctrl vctrl vss 10f",
             "", "* logic drivers"]
    lines += [f"v{name} {name}_logic vss {{vdd*{level}}}" for name, level in
              (("mim1", mim >> 1 & 1), ("mim0", mim & 1), ("p2", DIVIDER_P >> 2 & 1), ("p1", DIVIDER_P >> 1 & 1),
               ("p0", DIVIDER_P & 1))]
    lines.append(f"vrst rst_logic vss {pwl([(0, vdd), (RESET_S, vdd), (RESET_S + EDGE_S, 0)])}")
    coded = [(f"mid{bit}", [vdd * (s.mid >> bit & 1) for s in segments]) for bit in range(6)]
    coded += [(f"fine{bit}", [vdd * (s.fine >> bit & 1) for s in segments]) for bit in range(8)]
    if dither:
        coded += [(f"dith{cell}", [vdd * (s.dith > cell) for s in segments]) for cell in range(3)]
    lines += [f"v{name} {name}_logic vss {stepped(levels, starts, levels[0])}" for name, levels in coded]
    names = ["mim1", "mim0", "p2", "p1", "p0", "rst"] + [name for name, _ in coded]
    lines += [f"xbuf{name} {name}_logic vss vss vdd vdd {name} sky130_fd_sc_hd__buf_1" for name in names]
    lines += [".option method=trap", ".ic v(xring.s1)=0", ".save v(osc) v(div) v(vmid)", ".control",
              f"tran 5p {stop:.6g} 0 {MAX_STEP_S:.6g}", f"write ring{mim}.raw v(osc) v(div) v(vmid)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class RingBand:
    frequency: list
    divider_delay: float
    divider_counts: list
    vmid: float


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


def ring_read(path, segments, vdd):
    vectors = raw.read(path)
    time = vectors["time"]
    osc = refined_edges(time, vectors["v(osc)"], 0.3 * vdd, 0.7 * vdd)
    div = measure.rising_edges(time, vectors["v(div)"], 0.3 * vdd, 0.7 * vdd)
    times = segment_times(segments)
    if time[-1] < times[-1][2]:
        raise DeckError(f"{path} ends at {time[-1]:.4g} s, before its last segment")
    frequency = []
    for segment, (_, begin, end) in zip(segments, times):
        inside = osc[(osc >= begin) & (osc <= end)]
        if len(inside) < 5:
            raise DeckError(f"{path}: {len(inside)} ring edges in segment {segment.label}")
        frequency.append(1 / measure.mean_period(inside))

    # divider delay from the ring edge that ends each count
    div = div[div > RING_START_S]
    if len(div) < 10:
        raise DeckError(f"{path}: {len(div)} divider edges after the reset")
    before = np.searchsorted(osc, div) - 1
    if np.any(before < 0):
        raise DeckError(f"{path}: a divider edge comes before any ring edge")
    delays = div - osc[before]
    counts = [int(before[-1] - before[0]), len(div) - 1]
    vmid = float(vectors["v(vmid)"][0])
    return RingBand(frequency, float(np.median(delays)), counts, vmid)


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
             f"tran 2p {stop:.6g} 0 5p",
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

# a ring deck takes about 12 minutes of one core, and under sign-off it shares the machine with every other bench
DECK_MINUTES = 100


def ngspice(run, name, text):
    deck = run.folder / f"{name}.sp"
    deck.write_text(text)
    if not (run.folder / ".spiceinit").exists():
        (run.folder / ".spiceinit").write_text(spice.SPICEINIT)
    began = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=run.folder, capture_output=True, text=True,
                              timeout=DECK_MINUTES * 60)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise DeckError(f"{deck} had not finished after {DECK_MINUTES} minutes") from None
    text = done.stdout + done.stderr
    (run.folder / f"{name}.log").write_text(text)
    errors = [line.strip() for line in text.split("\n") if spice.ERROR.search(line)]
    if done.returncode or errors:
        raise DeckError(f"ngspice failed on {deck}: exit code {done.returncode}, {errors[:3]}")
    return text, resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - began


def run_all(run, decks):
    """{name: log text} of decks run side by side, at most PARALLEL at once; the first failure raises."""
    with concurrent.futures.ThreadPoolExecutor(PARALLEL) as pool:
        futures = {name: pool.submit(ngspice, run, name, text) for name, text in decks.items()}
        return {name: future.result()[0] for name, future in futures.items()}
