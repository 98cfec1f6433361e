"""Integrated jitter at tt, estimated from the ring's impulse sensitivity and the blocks' .noise."""

import dataclasses

import numpy as np
from scipy import signal

from khatune import measure, raw, ringmeasure, spice
from khatune.model import decks, figures, mash, stages
from khatune.model.analog import Analog

RATIO = 10 + 1 / 128
LOWEST_HZ = 10e3
HIGHEST_HZ = 50e6
NODES = ("s1", "s2", "s3")
SOURCES = ("ring", "pump", "filter", "bias", "reference", "mash", "dither")

# kicks: fourteen phases a node, then eight of twice the charge spread over the three nodes
KICK_PHASES = 14
KICK_DOUBLES = 8
KICK_CHARGE_C = 8e-15
KICK_EDGE_S = 10e-12
KICK_FLAT_S = 10e-12
KICK_SLOT_PERIODS = 3
KICK_START_S = 15e-9
KICK_FIT_S = 10e-9
KICK_SKIP_PERIODS = 1.2
# 100 points a period, not the 200 usual for jitter: a run without charge reads about 50 fs rms against shifts of
# about 1.6 ps rms at 8 fC, and this transient is most of the estimate's CPU
ISF_POINTS = 100
LINEARITY_LIMIT = 0.15
# the ring drifts by some 10 ps over the kicks as its bias settles, which a polynomial of degree 9 in edge count
# follows to about 50 fs (a run without charge), against a degree 2 left at several ps
KICK_DRIFT_ORDER = 10

NOISE_PHASES = 16
NOISE_SWEEP = "dec 4 1e4 1e8 1"
REFERENCE_SWEEP = "dec 5 1e4 3e10 1"
MODULATOR_CYCLES = 1 << 18
MODULATOR_SEGMENT = 1 << 15
GRID_POINTS = 400


class JitterError(RuntimeError):
    pass


# operating point

@dataclasses.dataclass
class Lock:
    mim: int
    mid: int
    fine_word: int
    array: int
    vctrl: float
    frequency: float
    kvco: float
    cell_step_hz: float


def lock_point(params, ratio=RATIO):
    """The channel's codes from the model's code search, the array code held with one cell, and the vctrl at which
    that code runs on the channel."""
    analog = Analog(params)
    target = ratio * params.reference_hz
    codes = figures.channel_codes(analog, target)
    array = (codes.fine_word >> 8) - 1
    held = analog.code_frequency(codes.mim, codes.mid, array, 1)
    gain1, gain2 = analog.vctrl_gain[codes.mim]
    # target / held = 1 + k1 dv + k2 dv², the root nearer zero
    excess = target / held - 1
    dv = excess / gain1 if gain2 == 0 else 2 * excess / (gain1 + np.sqrt(gain1 ** 2 + 4 * gain2 * excess))
    if not abs(dv) < 0.45:
        raise JitterError(f"the held code needs vctrl {dv:+.3f} V from vmid to reach the channel")
    cell = held - analog.code_frequency(codes.mim, codes.mid, array, 2)
    return Lock(codes.mim, codes.mid, codes.fine_word, array, analog.vmid + dv, target,
                held * (gain1 + 2 * gain2 * dv), cell)


def _code_lines(lock, vdd):
    return decks.alter_code(decks.code_levels(lock.mim, lock.mid, lock.array, 1), vdd)


def _ring_lines(run, title, lock, transient):
    """The model bench's ring netlist at the lock codes and vctrl; the noise runs drop KLU, which breaks .noise."""
    lines = []
    for line in decks.netlist(run, title):
        if line.startswith(".option"):
            line = ".option method=trap klu" if transient else ".option method=trap"
        elif line.startswith(".save") or line.startswith(".ic"):
            continue
        elif line.startswith("vvctrl "):
            line = f"vvctrl vsource vss dc {lock.vctrl:.6g} ac 1"
        lines.append(line)
    return lines


# kicks

@dataclasses.dataclass
class Kicks:
    period: float
    charge: float = KICK_CHARGE_C

    def plan(self):
        """(node index, charge) of every kick in time order."""
        single = [(index % 3, self.charge) for index in range(3 * KICK_PHASES)]
        return single + [(index % 3, 2 * self.charge) for index in range(KICK_DOUBLES)]

    def times(self):
        """Centre of every kick: a whole number of periods apart plus a phase that walks each node's kicks over
        the cycle, single kicks in fourteenths, doubles in eighths."""
        phases = [(index // 3) / KICK_PHASES for index in range(3 * KICK_PHASES)]
        phases += [(index + 0.25) / KICK_DOUBLES for index in range(KICK_DOUBLES)]
        return np.array([KICK_START_S + (slot * KICK_SLOT_PERIODS + phase) * self.period
                         for slot, phase in enumerate(phases)])

    @property
    def stop(self):
        return self.times()[-1] + (KICK_SLOT_PERIODS + 0.5) * self.period

    def sources(self):
        """One PWL current source into each stage node."""
        half = KICK_EDGE_S + KICK_FLAT_S / 2
        points = {node: [(0.0, 0.0)] for node in range(3)}
        for (node, charge), centre in zip(self.plan(), self.times()):
            height = charge / (KICK_EDGE_S + KICK_FLAT_S)
            points[node] += [(centre - half, 0.0), (centre - KICK_FLAT_S / 2, height),
                             (centre + KICK_FLAT_S / 2, height), (centre + half, 0.0)]
        return [f"ikick{node + 1} vss xring.{NODES[node]} {decks.pwl(points[node])}" for node in range(3)]


def isf_deck(run, lock, kicks):
    lines = _ring_lines(run, "ring kicked at the lock codes for its impulse sensitivity", lock, True)
    lines += ["", "* charge kicks into the stage nodes", *kicks.sources(), ".ic v(xring.s1)=0"]
    step = kicks.period / ISF_POINTS
    lines += [".control", *_code_lines(lock, run.vdd),
              f"tran {step / 2:.6g} {kicks.stop:.12g} 0 {step:.6g}",
              "write isf.raw v(osc) v(xring.s1) v(xring.s2) v(xring.s3) v(iring) v(vmid)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_shifts(edges, kicks, skip, start, stop, pattern=8 + decks.DIVIDER_P, drift_order=KICK_DRIFT_ORDER):
    """Shift of the ring's edges at each kick in s, above zero when they came later.

    The edges from start to stop, less those within skip after a kick, are fitted at once with an offset of their
    own between kicks, one period, a pattern of the edge count modulo pattern (the divider's cells load the ring
    in a pattern of one whole count, about ±1.3 ps at tt) and a slow drift of the period, a polynomial in edge
    count of degree drift_order - 1. The shift at a kick is the step of the offset there.
    """
    edges, kicks = np.asarray(edges, dtype=float), np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or len(kicks) < 1:
        raise JitterError("edges and kicks must be sequences of times")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))):
        raise JitterError("edges or kicks are not finite")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise JitterError("edges or kicks are not in time order")
    if not (start < kicks[0] and kicks[-1] + skip < stop):
        raise JitterError("the kicks must lie between start and stop, with skip to spare after the last")
    if len(edges) < 3 or edges[-1] < stop - 2 * np.median(np.diff(edges)):
        raise JitterError(f"the edges end before {stop:g} s")
    count = np.arange(len(edges))
    slot = np.searchsorted(kicks, edges)
    since = edges - np.concatenate([[start], kicks])[slot]
    used = (edges >= start) & (edges <= stop) & ((slot == 0) | (since >= skip))
    slots = len(kicks) + 1
    present = np.bincount(slot[used], minlength=slots)
    if np.any(present < 1):
        raise JitterError(f"slot {int(np.argmin(present))} between kicks holds no edge to fit")
    first, last = count[used][0], count[used][-1]
    middle, half = (first + last) / 2, max((last - first) / 2, 1)
    powers = np.arange(2, drift_order + 1)
    columns = [np.eye(slots)[slot[used]], count[used, None].astype(float)]
    if pattern > 1:
        columns.append(np.eye(pattern)[count[used] % pattern][:, 1:] - 1 / pattern)
    columns.append(((count[used, None] - middle) / half) ** powers)
    solution, *_ = np.linalg.lstsq(np.hstack(columns), edges[used], rcond=None)
    return np.diff(solution[:slots])


def kick_phases(edges, kicks):
    """Phase of the ring at each kick, 0 to 1 from its last rising edge, in its local period."""
    try:
        return ringmeasure.switch_phases(edges, kicks)
    except measure.MeasureError as error:
        raise JitterError(f"kicks: {error}") from None


def periodic_interp(phases, values, at):
    """Linear interpolation around the cycle through values at phases (0 to 1)."""
    phases, values = np.asarray(phases, dtype=float), np.asarray(values, dtype=float)
    if phases.shape != values.shape or len(phases) < 3:
        raise JitterError("an interpolation around the cycle needs three points at least")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise JitterError("phases or values are not finite")
    order = np.argsort(phases % 1)
    phases, values = phases[order] % 1, values[order]
    return np.interp(np.asarray(at, dtype=float) % 1, np.concatenate([phases - 1, phases, phases + 1]),
                     np.tile(values, 3))


@dataclasses.dataclass
class Sensitivity:
    """Edge shift per unit charge (s/C) of each node at the phases of its single kicks."""
    phases: list
    values: list
    linearity: float

    def at(self, node, phase):
        return periodic_interp(self.phases[node], self.values[node], phase)


def sensitivity(shifts, phases, plan):
    """Each node's sensitivity from its single kicks; the doubles, against twice the single kicks' sensitivity at
    their phases, give the linearity (1 for a linear ring)."""
    shifts, phases = np.asarray(shifts, dtype=float), np.asarray(phases, dtype=float)
    if not len(shifts) == len(phases) == len(plan):
        raise JitterError(f"{len(shifts)} shifts and {len(phases)} phases for {len(plan)} kicks")
    smallest = min(charge for _, charge in plan)
    single = [index for index, (_, charge) in enumerate(plan) if charge == smallest]
    double = [index for index, (_, charge) in enumerate(plan) if charge != smallest]
    found_phases, found_values = [], []
    for node in range(3):
        mine = [index for index in single if plan[index][0] == node]
        if len(mine) < 3:
            raise JitterError(f"node {NODES[node]} has {len(mine)} single kicks")
        found_phases.append(phases[mine].tolist())
        found_values.append((shifts[mine] / smallest).tolist())
    result = Sensitivity(found_phases, found_values, float("nan"))
    if double:
        predicted = np.array([result.at(plan[index][0], phases[index]) * plan[index][1] for index in double])
        measured = shifts[double]
        if not np.sum(predicted ** 2) > 0:
            raise JitterError("the single kicks give no sensitivity at the doubles' phases")
        result.linearity = float(np.sum(measured * predicted) / np.sum(predicted ** 2))
    return result


def isf_read(path, vdd, kicks):
    """Sensitivity, the stage voltages over the cycle before the first kick, the ring's frequency there and the
    iring pin's mean voltage."""
    vectors = raw.read(path)
    names = ["time", "v(osc)", *(f"v(xring.{node})" for node in NODES), "v(iring)"]
    missing = [name for name in names if name not in vectors]
    if missing:
        raise JitterError(f"{path} holds no {', '.join(missing)}")
    time = vectors["time"]
    if time[-1] < kicks.stop * (1 - 1e-6):
        raise JitterError(f"{path} ends at {time[-1]:.4g} s, before {kicks.stop:.4g} s")
    edges = decks.refined_edges(time, vectors["v(osc)"], 0.3 * vdd, 0.7 * vdd)
    times = kicks.times()
    shifts = kick_shifts(edges, times, KICK_SKIP_PERIODS * kicks.period, KICK_FIT_S, kicks.stop - 0.25 * kicks.period)
    phases = kick_phases(edges, times)
    found = sensitivity(shifts, phases, kicks.plan())
    before = edges[edges < kicks.times()[0] - 0.5 * kicks.period]
    if len(before) < 2 or before[-1] < KICK_FIT_S:
        raise JitterError(f"{path}: no whole cycle of the settled ring before the first kick")
    start, period = before[-2], before[-1] - before[-2]
    at = start + period * np.arange(NOISE_PHASES) / NOISE_PHASES
    voltages = np.array([np.interp(at, time, vectors[f"v(xring.{node})"]) for node in NODES]).T
    return found, shifts, phases, voltages, 1 / period, float(np.mean(vectors["v(iring)"][time > KICK_FIT_S]))


# noise at the cycle's bias points

def noise_deck(run, lock, voltages, weights):
    """.noise and two AC runs at each phase, the stage nodes held at their transient voltages. The output is the
    weighted sum of the currents into the held nodes, each weight being that node's sensitivity at the phase, so
    each device's density is that of the rate at which it moves the ring's edges."""
    lines = _ring_lines(run, "ring held over its cycle for .noise", lock, False)
    lines += ["", "* stage nodes held, their currents summed by their sensitivities"]
    for index, node in enumerate(NODES):
        lines += [f"vhold{index + 1} xring.{node} vss dc {voltages[0][index]:.6g}",
                  f"hsense{index + 1} sense{index + 1} vss vhold{index + 1} 1"]
    lines += ["eweight1 sum1 vss sense1 vss 1", "eweight2 sum2 sum1 sense2 vss 1", "eweight3 rate sum2 sense3 vss 1",
              "iinject vss iring dc 0 ac 0", ".control", *_code_lines(lock, run.vdd)]
    for phase, (held, weight) in enumerate(zip(voltages, weights)):
        lines += [f"alter vhold{index + 1} dc = {held[index]:.6g}" for index in range(3)]
        lines += [f"alter eweight{index + 1} gain = {weight[index]:.6g}" for index in range(3)]
        lines += [f"noise v(rate) vvctrl {NOISE_SWEEP}", "setplot noise1", f"write noise{phase:02d}.raw",
                  "ac lin 1 1k 1k", "let gain_real = real(v(rate))", f'echo "vctrl_rate_{phase:02d} = $&gain_real"',
                  "alter @vvctrl[acmag] = 0", "alter @iinject[acmag] = 1",
                  "ac lin 1 1k 1k", "let gain_real = real(v(rate))", f'echo "iring_rate_{phase:02d} = $&gain_real"',
                  "alter @vvctrl[acmag] = 1", "alter @iinject[acmag] = 0", "destroy all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def device_densities(vectors):
    """{device: (white density, flicker density)} in the output's units per root hertz at each frequency, from a
    noise1 plot. A device's own vector (onoise.m.NAME for a transistor, onoise_r.NAME or onoise_d.NAME for a
    resistor or diode) is the root sum of its mechanisms, of which 1overf is the flicker."""
    if "frequency" not in vectors:
        raise JitterError("the noise plot holds no frequency")
    names = {name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        if any(parent != name and parent in names for parent in (name.rsplit(".", 1)[0], name.rsplit("_", 1)[0])):
            continue
        total = vectors[name]
        flicker = vectors.get(name + ".1overf", vectors.get(name + "_1overf", np.zeros_like(total)))
        devices[name[len("onoise."):]] = (np.sqrt(np.maximum(total ** 2 - flicker ** 2, 0.0)), flicker)
    if not devices:
        raise JitterError("the noise plot holds no device's density")
    return vectors["frequency"], devices


def bias_names(netlist):
    """Each transistor and resistor of the bias block as its noise vectors name it (xbias.xmoring); its capacitors
    are silent."""
    devices = stages.flatten(stages.subcircuits(stages.read_lines(netlist)), "bias")
    return sorted(".".join(("xbias", *device.path)) for device in devices if device.kind != "cap")


def check_bias_devices(names, densities):
    """Fails unless every device in names has a density in densities (keyed m.xbias.xmoring.m.. as device_densities
    gives them) and every density of the bias block belongs to one of them."""
    owned = set()
    for vector in densities:
        path = vector.split(".", 1)[-1]
        owner = next((name for name in names if path.startswith(name + ".")), None)
        if owner is None and path.startswith("xbias."):
            raise JitterError(f"{vector} is no device of the bias block's netlist")
        owned.add(owner)
    missing = [name for name in names if name not in owned]
    if missing:
        raise JitterError(f"the bias block's noise run holds no density of {', '.join(missing)}")


# combining

def ring_rates(folder, weights, log, phases=NOISE_PHASES):
    """(frequency, {device: (white by phase and frequency, flicker by phase and frequency)}, rate per volt of vctrl
    and per ampere into the iring pin at each phase) of a noise deck's run. The bias block's own devices are left
    out, since its ring current is counted from its own block."""
    found = spice.values(log)
    frequency, devices = None, {}
    for phase in range(phases):
        swept, densities = device_densities(raw.read(f"{folder}/noise{phase:02d}.raw"))
        if frequency is None:
            frequency = swept
        elif len(swept) != len(frequency) or not np.allclose(swept, frequency):
            raise JitterError(f"noise{phase:02d}.raw is swept over other frequencies")
        for name, (white, flicker) in densities.items():
            if ".xbias." in "." + name:
                continue
            entry = devices.setdefault(name, (np.zeros((phases, len(frequency))), np.zeros((phases, len(frequency)))))
            entry[0][phase], entry[1][phase] = white, flicker
    names = [f"{kind}_rate_{phase:02d}" for kind in ("vctrl", "iring") for phase in range(phases)]
    missing = [name for name in names if name not in found]
    if missing:
        raise JitterError(f"the noise deck printed no {', '.join(missing[:3])}")
    vctrl = np.array([found[f"vctrl_rate_{phase:02d}"] for phase in range(phases)])
    iring = np.array([found[f"iring_rate_{phase:02d}"] for phase in range(phases)])
    return frequency, devices, vctrl, iring


def device_signs(devices, weights, stage_map):
    """Sign of each device's flicker at each phase: that of the sensitivity of the node it feeds alone, or + for a
    device shared by all stages, which speeds both edges of every stage alike."""
    weights = np.asarray(weights, dtype=float)
    signs = {}
    for name in devices:
        node = stage_map.node(name)
        signs[name] = np.ones(len(weights)) if node is None else np.sign(weights[:, node])
    return signs


def cyclostationary_rate(devices, signs):
    """(white, flicker) power densities of the rate at which the noise moves the ring's edges (1/Hz), from each
    device's density at each phase of an even grid over the cycle (rows) and each frequency (columns). White
    powers average over the cycle. Each device's flicker is one slow process scaled by its density at the phase
    and signed as the node it feeds, so its signed mean over the cycle counts (Γ_dc in Hajimiri and Lee)."""
    white = flicker = 0.0
    for name, (white_by_phase, flicker_by_phase) in devices.items():
        white_by_phase, flicker_by_phase = np.asarray(white_by_phase), np.asarray(flicker_by_phase)
        sign = np.asarray(signs[name], dtype=float)
        if white_by_phase.ndim != 2 or flicker_by_phase.shape != white_by_phase.shape or len(sign) != len(
                white_by_phase):
            raise JitterError(f"{name}: densities and signs do not share their phases")
        white = white + np.mean(white_by_phase ** 2, axis=0)
        flicker = flicker + np.mean(sign[:, None] * flicker_by_phase, axis=0) ** 2
    return white, flicker


def block_densities(path, groups):
    """(frequency, {group: (white power, flicker power)}) of a block's noise run, each device counted under the
    first group whose name part its name holds, the rest under the last group."""
    frequency, devices = device_densities(raw.read(path))
    found = {group: (np.zeros(len(frequency)), np.zeros(len(frequency))) for group, _ in groups}
    for name, (white, flicker) in devices.items():
        group = next((group for group, part in groups if part is None or part in "." + name + "."), groups[-1][0])
        found[group][0][:] += white ** 2
        found[group][1][:] += flicker ** 2
    return frequency, found


# the other blocks' decks

def _block_head(run, title):
    return [title, f'.include "{run.header}"', f'.include "{run.netlist}"',
            "vdd vdd 0 dc {vdd} ac 1", "vss vss 0 0", "ven en vss {vdd}",
            "xbias vdd vss en icp_ref iring icomp vmid vwin_lo vwin_hi bias", "cw_icp icp_ref vss 5f"]


def _pump_lines(up, dn):
    return ["* pump, steered by kit drivers", f"vcu cu vss {'{vdd}' if up else 0}", f"vcd cd vss {'{vdd}' if dn else 0}",
            "xupp cu vss vss vdd vdd up sky130_fd_sc_hd__buf_1", "xupn cu vss vss vdd vdd upb sky130_fd_sc_hd__inv_1",
            "xdnp cd vss vss vdd vdd dn sky130_fd_sc_hd__buf_1", "xdnn cd vss vss vdd vdd dnb sky130_fd_sc_hd__inv_1",
            "xcp vdd vss up upb dn dnb icp_ref en out cp"]


def _noise_run(output, source, sweep, raw_name):
    return [f"noise {output} {source} {sweep}", "setplot noise1", f"write {raw_name}"]


def pump_deck(run, lock):
    """The pump with both switches on, as in the reset overlap of each locked cycle, its output held at the lock
    vctrl; the current into the hold is the output."""
    lines = _block_head(run, "pump on, both ways, for .noise") + _pump_lines(True, True)
    lines += ["xcomp vdd vss vmid vwin_lo vwin_hi icomp hi lo wincomp",
              f"vhold out vss dc {lock.vctrl:.6g}", "hsense rate vss vhold 1",
              ".option method=trap", ".control", *_noise_run("v(rate)", "vdd", NOISE_SWEEP, "pump_noise.raw"),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(run, lock):
    """The filter fed by the pump with both switches off and its hold switches open, a high resistance to the lock
    vctrl for its operating point, and vctrl loaded by its wire to the ring."""
    lines = _block_head(run, "filter with the pump off for .noise") + _pump_lines(False, False)
    lines += ["xcomp vdd vss vc1 vwin_lo vwin_hi icomp hi lo wincomp",
              "vhold hold vss 0", "xlpf vss out hold vmid vctrl vc1 lpf", "cw_vctrl vctrl vss 10f",
              f"vlock lock vss dc {lock.vctrl:.6g} ac 1", "rlock out lock 1g noisy=0",
              ".option method=trap", ".control", *_noise_run("v(vctrl)", "vlock", NOISE_SWEEP, "filter_noise.raw"),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_deck(run, lock, iring_v):
    """The bias block with its pump and comparator as loads and its ring current held at the ring pin's mean
    voltage; the current into the hold is the output."""
    lines = _block_head(run, "bias block's ring current for .noise") + _pump_lines(False, False)
    lines += ["xcomp vdd vss vmid vwin_lo vwin_hi icomp hi lo wincomp",
              f"vout out vss dc {lock.vctrl:.6g}", f"vhold iring vss dc {iring_v:.6g}", "hsense rate vss vhold 1",
              ".option method=trap", ".control", *_noise_run("v(rate)", "vdd", NOISE_SWEEP, "bias_noise.raw"),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


REFERENCE_EDGE_AT_S = 1e-9


def reference_deck(run):
    """The reference pad buffer from a 50 ohm source, loaded by the detector: its output at the switching threshold
    for .noise, then one rising edge for its slew."""
    vdd = run.vdd
    edge = decks.pwl([(0, 0), (REFERENCE_EDGE_AT_S, 0), (REFERENCE_EDGE_AT_S + decks.EDGE_S, vdd)])
    lines = [ "reference buffer for .noise", f'.include "{run.header}"', f'.include "{run.netlist}"',
             "vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vsource source vss dc 0 ac 1 {edge}", "rsource source pad 50",
             "xbufref pad vss vss vdd vdd ref sky130_fd_sc_hd__buf_2",
             "vdiv div vss 0", "vrst rst vss 0",
             "xpfd vdd vss ref div rst up upb dn dnb wide pfd",
             ".option method=trap", ".control",
             f"dc vsource 0 {vdd:.6g} 10m", f"meas dc coarse when v(ref)={vdd / 2:.6g} cross=1",
             "let low = coarse - 0.01", "let high = coarse + 0.01",
             "dc vsource $&low $&high 0.1m", f"meas dc threshold when v(ref)={vdd / 2:.6g} cross=1",
             'echo "threshold_v = $&threshold"', "alter vsource dc = $&threshold", "destroy all",
             *_noise_run("v(ref)", "vsource", REFERENCE_SWEEP, "reference_noise.raw"),
             f"tran 2p {REFERENCE_EDGE_AT_S + 1e-9:.6g} 0 2p", "write reference_edge.raw v(ref) v(pad)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_slew(time, value, vdd):
    """Slope in V/s of the first rising crossing of vdd / 2, from the samples either side of it."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 4 or np.any(np.diff(time) <= 0):
        raise JitterError("an edge needs rising times and matching values")
    above = np.flatnonzero((value[:-1] < vdd / 2) & (value[1:] >= vdd / 2))
    if len(above) == 0:
        raise JitterError("the edge never rises through vdd / 2")
    k = above[0]
    if k < 1 or k + 2 >= len(time):
        raise JitterError("the crossing lies at the end of the samples")
    return float((value[k + 2] - value[k - 1]) / (time[k + 2] - time[k - 1]))


# modulators

def modulator_density(sequence, rate, segment=MODULATOR_SEGMENT):
    """(frequency, one-sided power density per Hz) of a sequence sampled at rate, Welch's mean over Hann windows
    of segment samples, its mean taken out."""
    sequence = np.asarray(sequence, dtype=float)
    if sequence.ndim != 1 or len(sequence) < 2 * segment:
        raise JitterError(f"{len(sequence)} samples, {2 * segment} at least are needed")
    if not np.all(np.isfinite(sequence)):
        raise JitterError("the sequence holds values that are not finite")
    frequency, density = signal.welch(sequence - np.mean(sequence), fs=rate, window="hann", nperseg=segment,
                                      detrend="constant")
    return frequency[1:], density[1:]


def divider_error(ratio, cycles=MODULATOR_CYCLES):
    """The divider's accumulated error in ring periods at each reference edge, from the divider modulator's twin."""
    n_int, fraction = figures.split_ratio(ratio)
    moduli = mash.divider_moduli(n_int, fraction, cycles) + 8
    return np.cumsum(moduli - np.mean(moduli))


def dither_frequency(lock, cycles=MODULATOR_CYCLES):
    """The ring's frequency offset in Hz in each reference period from the dither cells on, one cell step a cell."""
    _, cells = mash.fine_dither(lock.fine_word, cycles)
    return -lock.cell_step_hz * (cells - np.mean(cells))


def held_to_phase(frequency, density, reference_hz):
    """Density of the phase in cycles of a frequency offset held for each reference period, from the offset's
    sequence density: a zero-order hold, then integration."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(density) * np.sinc(frequency / reference_hz) ** 2 / (2 * np.pi * frequency) ** 2


# the loop

def log_interp(frequency, density, at):
    """Density at the frequencies at, interpolated on log scales; a frequency outside the sweep fails."""
    frequency, density, at = (np.asarray(value, dtype=float) for value in (frequency, density, at))
    if at.min() < frequency.min() * (1 - 1e-9) or at.max() > frequency.max() * (1 + 1e-9):
        raise JitterError(f"{at.min():g} to {at.max():g} Hz lies outside the sweep's {frequency.min():g} to "
                          f"{frequency.max():g} Hz")
    floor = np.max(density) * 1e-30 + 1e-300
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, floor))))


def integrated_s(frequency, time_density, lowest=LOWEST_HZ, highest=HIGHEST_HZ):
    """RMS time error in s of a one-sided time density (s²/Hz) from lowest to highest, by the trapezoid rule on
    the points given, which must cover both ends."""
    frequency, time_density = np.asarray(frequency, dtype=float), np.asarray(time_density, dtype=float)
    if frequency.shape != time_density.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise JitterError("a density needs rising frequencies, matching its values")
    if not np.all(np.isfinite(time_density)) or np.any(time_density < 0):
        raise JitterError("a density holds values that are negative or not finite")
    if frequency[0] > lowest * (1 + 1e-9) or frequency[-1] < highest * (1 - 1e-9):
        raise JitterError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {lowest:g} to "
                          f"{highest:g} Hz")
    inside = (frequency >= lowest * (1 - 1e-9)) & (frequency <= highest * (1 + 1e-9))
    return float(np.sqrt(np.trapezoid(time_density[inside], frequency[inside])))


def phase_noise_dbc(time_density, carrier_hz):
    """L(f) in dBc/Hz of a one-sided time density in s²/Hz on a carrier."""
    return 10 * np.log10((2 * np.pi * carrier_hz) ** 2 * np.asarray(time_density, dtype=float) / 2)


def reference_time_density(path, edge_path, vdd, reference_hz, frequency):
    """Time density (s²/Hz) of the reference edge at the frequencies: the buffer's noise referred to its input
    over the input's slew at the threshold for slow noise, and its white output noise over the output's slew,
    sampled once a reference period, for the fast part."""
    vectors = raw.read(path)
    if "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise JitterError(f"{path} holds no output or input noise spectrum")
    swept, devices = device_densities(vectors)
    gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    white = sum(pair[0] ** 2 for pair in devices.values())
    flicker = sum(pair[1] ** 2 for pair in devices.values())
    edge = raw.read(edge_path)
    if not {"time", "v(ref)", "v(pad)"} <= set(edge):
        raise JitterError(f"{edge_path} holds no time, v(ref) or v(pad)")
    slew_in = edge_slew(edge["time"], edge["v(pad)"], vdd)
    slew_out = edge_slew(edge["time"], edge["v(ref)"], vdd)
    slow = log_interp(swept, (white + flicker) / gain ** 2, frequency) / slew_in ** 2
    each_edge = np.trapezoid(white, swept) / slew_out ** 2
    return slow + 2 * each_edge / reference_hz


def grid():
    return np.logspace(np.log10(LOWEST_HZ), np.log10(HIGHEST_HZ), GRID_POINTS)


def gated(white, flicker, duty):
    """Power density of a noise current that flows for a share duty of each reference period: white noise keeps
    that share of its power, a slow flicker that share of its amplitude."""
    return duty * np.asarray(white) + duty ** 2 * np.asarray(flicker)


@dataclasses.dataclass
class Paths:
    """The transfers from each kind of noise to the output's time, in s²/Hz per unit density, on the loop's
    frequencies: a rate that moves the ring's edges (1/Hz), a current into the filter's input (A²/Hz), a vctrl
    voltage with the loop open, through the ring's control pole (V²/Hz), a time error at the detector (s²/Hz),
    and a ring phase in cycles."""
    rate: np.ndarray
    pump: np.ndarray
    vctrl: np.ndarray
    detector: np.ndarray
    ring_cycles: np.ndarray


def paths(loop, carrier):
    gain = loop.open_loop
    omega = 2 * np.pi * loop.frequency
    low_pass = np.abs(gain / (1 + gain)) ** 2
    high_pass = 1 / np.abs(1 + gain) ** 2
    return Paths(rate=high_pass / omega ** 2, pump=(loop.ratio / loop.icp / carrier) ** 2 * low_pass,
                 vctrl=(loop.kvco / carrier) ** 2 * np.abs(loop.control) ** 2 * high_pass / omega ** 2,
                 detector=low_pass,
                 ring_cycles=high_pass / carrier ** 2)


def shaped(inputs, transfer):
    """{source: time density at the output} from each source's densities on the paths of transfer, as
    {source: {path: density}} with the paths named as in Paths."""
    return {source: sum(np.asarray(density, dtype=float) * getattr(transfer, path) for path, density in by_path.items())
            for source, by_path in inputs.items()}


def modulator_densities(loop, lock, reference_hz):
    """{mash, dither: time density at the output} from the modulators' twins: the divider's accumulated error in
    ring periods acts at the detector; the dither cells' frequency offset, held a reference period, acts on the
    ring."""
    transfer = paths(loop, lock.frequency)
    frequency, density = modulator_density(divider_error(loop.ratio), reference_hz)
    found = {"mash": log_interp(frequency, density, loop.frequency) / lock.frequency ** 2 * transfer.detector}
    frequency, density = modulator_density(dither_frequency(lock), reference_hz)
    phase = held_to_phase(frequency, density, reference_hz)
    found["dither"] = log_interp(frequency, phase, loop.frequency) * transfer.ring_cycles
    return found


# the whole estimate

def largest(shares, count=8):
    """The count largest entries, largest first."""
    return dict(sorted(shares.items(), key=lambda item: item[1], reverse=True)[:count])


NOTE = ("jitter_ps is an estimate, not a periodic noise analysis: the ring's impulse sensitivity from charge kicks "
        "in one transient, each device's noise from .noise at the cycle's bias points and the other blocks' "
        "from .noise at their lock points, shaped by the model's linear loop")


def estimate(params, run, cpu):
    """{figures, densities and checks} of the jitter on the channel 10 + 1/128 at the run's corner; every deck's
    CPU seconds go into cpu."""
    folder = run.folder / "jitter"
    folder.mkdir(parents=True, exist_ok=True)
    run = dataclasses.replace(run, folder=folder)
    stage_map = stages.ring_map(run.netlist)
    bias_devices_named = bias_names(run.netlist)
    lock = lock_point(params)
    kicks = Kicks(1 / lock.frequency)
    decks.run_all(run, {"isf": isf_deck(run, lock, kicks), "pump_noise": pump_deck(run, lock),
                        "filter_noise": filter_deck(run, lock), "reference_noise": reference_deck(run)}, cpu)
    found, shifts, phases, voltages, ring_hz, iring_v = isf_read(folder / "isf.raw", run.vdd, kicks)
    if not abs(found.linearity - 1) <= LINEARITY_LIMIT:
        raise JitterError(f"twice the kick's charge moves the ring {found.linearity:.3f} times as far as the "
                          "single kicks predict, not about once")
    weights = np.array([[float(found.at(node, phase / NOISE_PHASES)) for node in range(3)]
                        for phase in range(NOISE_PHASES)])
    logs = decks.run_all(run, {"noise": noise_deck(run, lock, voltages, weights),
                               "bias_noise": bias_deck(run, lock, iring_v)}, cpu)

    frequency = grid()
    loop = figures.linear_loop(params, RATIO, frequency)
    transfer = paths(loop, lock.frequency)
    duty = (params["pfd"]["up_overlap_s"] + params["pfd"]["dn_overlap_s"]) / 2 * params.reference_hz

    # the held nodes' currents give a vctrl gain that differs from the fit's, and the shared bias devices and the
    # bias block act on the ring through its bias lines as vctrl does, so their path is scaled to the fit's gain
    swept, devices, vctrl_rates, iring_rates = ring_rates(folder, weights, logs["noise"])
    held_kvco = float(-lock.frequency * np.mean(vctrl_rates))
    if not held_kvco > 0:
        raise JitterError(f"the held ring's vctrl gain is {held_kvco:g} Hz/V, not above zero")
    scale = lock.kvco / held_kvco
    devices = {name: (pair if stage_map.node(name) is not None else (scale * pair[0], scale * pair[1]))
               for name, pair in devices.items()}
    signs = device_signs(devices, weights, stage_map)
    white, flicker = cyclostationary_rate(devices, signs)
    ring_rate = log_interp(swept, white + flicker, frequency)
    bias_rate = scale * float(np.mean(iring_rates))
    ring_devices = {}
    for name, pair in devices.items():
        own = sum(cyclostationary_rate({name: pair}, {name: signs[name]}))
        ring_devices[name] = integrated_s(frequency, log_interp(swept, own, frequency) * transfer.rate)
    by_class = {}
    for name, seconds in ring_devices.items():
        group = stage_map.device_class(name) or "outside"
        by_class[group] = by_class.get(group, 0.0) + seconds ** 2
    above = np.flatnonzero(white >= flicker)
    corner = float(swept[above[0]]) if len(above) else float("nan")

    def block(name, groups):
        swept, found = block_densities(folder / f"{name}_noise.raw", groups)
        return {group: log_interp(swept, white + flicker, frequency)
                if name == "filter" else (log_interp(swept, white, frequency),
                                          log_interp(swept, flicker, frequency))
                for group, (white, flicker) in found.items()}

    pump = block("pump", [("bias", ".xbias."), ("pump", None)])
    filt = block("filter", [("bias", ".xbias."), ("pump", ".xcp."), ("filter", None)])
    bias = block("bias", [("bias", None)])
    swept_bias, bias_devices = device_densities(raw.read(folder / "bias_noise.raw"))
    check_bias_devices(bias_devices_named, bias_devices)
    bias_devices = {name: integrated_s(frequency, bias_rate ** 2 * log_interp(swept_bias, white ** 2 + flicker ** 2,
                                                                             frequency) * transfer.rate)
                    for name, (white, flicker) in bias_devices.items()}
    inputs = {
        "ring": {"rate": ring_rate},
        "pump": {"pump": gated(*pump["pump"], duty), "vctrl": filt["pump"]},
        "filter": {"vctrl": filt["filter"]},
        "bias": {"rate": bias_rate ** 2 * sum(bias["bias"]), "pump": gated(*pump["bias"], duty),
                 "vctrl": filt["bias"]},
        "reference": {"detector": reference_time_density(folder / "reference_noise.raw", folder / "reference_edge.raw",
                                                         run.vdd, params.reference_hz, frequency)},
    }
    densities = shaped(inputs, transfer)
    densities |= modulator_densities(loop, lock, params.reference_hz)
    jitter = {source: integrated_s(frequency, densities[source]) for source in SOURCES}
    total = float(np.sqrt(sum(value ** 2 for value in jitter.values())))
    free = ring_rate / (2 * np.pi * frequency) ** 2
    return {
        "jitter_s": total, "source_s": jitter,
        "frequency_hz": frequency.tolist(), "carrier_hz": lock.frequency,
        "phase_noise_dbc": {source: phase_noise_dbc(densities[source], lock.frequency).tolist()
                            for source in SOURCES},
        "source_inputs": {source: {path: np.asarray(density, dtype=float).tolist() for path, density in by_path.items()}
                          for source, by_path in inputs.items()},
        "free_ring_dbc": phase_noise_dbc(free, lock.frequency).tolist(),
        "lock": dataclasses.asdict(lock) | {"vctrl": float(lock.vctrl), "kvco": float(lock.kvco)},
        "isf": {"phases": found.phases, "s_per_c": found.values, "linearity": found.linearity,
                "kick_charge_c": kicks.charge, "ring_hz": ring_hz},
        "held_kvco_hz_per_v": held_kvco,
        "ring_devices_s": largest(ring_devices), "bias_devices_s": largest(bias_devices),
        "ring_device_classes": {name: stage_map.device_class(name) or "outside" for name in largest(ring_devices)},
        "ring_device_counts": stage_map.counts(),
        "ring_class_s": {group: float(np.sqrt(by_class.get(group, 0.0))) for group in (*stages.CLASSES, "outside")},
        "ring_flicker_corner_hz": corner,
        "isf_dc_over_rms": [float(np.mean(values) / np.sqrt(np.mean(values ** 2)))
                            for values in (found.at(node, np.arange(256) / 256) for node in range(3))],
        "bias_rate_per_a": bias_rate, "pump_duty": duty,
        "loop": {"kvco_hz_per_v": loop.kvco, "icp_a": loop.icp},
    }
