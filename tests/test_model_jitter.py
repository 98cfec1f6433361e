from pathlib import Path

import numpy as np
import pytest

from khatune.model import figures, jitter, stages
from khatune.raw import RawError
from model_params import synthetic

PERIOD_S = 1e-9
ROOT = Path(__file__).resolve().parent.parent


# kicks

def kicked_edges(kicks, shifts, count=200, drift=0.0, pattern=None):
    """Rising edges of a ring of PERIOD_S whose edges move by each shift after its kick, with a slow quadratic
    drift and a pattern of ten edges."""
    index = np.arange(count)
    edges = 0.3e-9 + PERIOD_S * index + drift * ((index - count / 2) / count) ** 2
    if pattern is not None:
        edges = edges + np.asarray(pattern)[index % len(pattern)]
    for kick, shift in zip(kicks, shifts):
        edges = np.where(edges > kick, edges + shift, edges)
    return edges


KICKS = 10e-9 + PERIOD_S * (3 * np.arange(20) + np.arange(20) / 20)
SHIFTS = 1e-12 * np.sin(2 * np.pi * np.arange(20) / 7) + 0.2e-12


def shifts_of(edges, kicks=KICKS):
    return jitter.kick_shifts(edges, kicks, 1.2 * PERIOD_S, 5e-9, kicks[-1] + 3 * PERIOD_S)


def test_kick_shifts_recover_known_steps():
    pattern = 1e-12 * np.array([0, 1.3, -0.4, 1.2, -0.1, 1.4, 0.2, 1.1, 0.3, 1.3])
    found = shifts_of(kicked_edges(KICKS, SHIFTS, drift=20e-12, pattern=pattern))
    assert found == pytest.approx(SHIFTS, abs=2e-15)


def test_a_later_edge_is_a_positive_shift():
    found = shifts_of(kicked_edges(KICKS, np.full(20, 0.5e-12)))
    assert np.all(found > 0.49e-12)
    found = shifts_of(kicked_edges(KICKS, np.full(20, -0.5e-12)))
    assert np.all(found < -0.49e-12)


def test_twice_the_step_gives_twice_the_shift():
    single = shifts_of(kicked_edges(KICKS, SHIFTS))
    double = shifts_of(kicked_edges(KICKS, 2 * SHIFTS))
    assert double == pytest.approx(2 * single, abs=2e-15)


@pytest.mark.parametrize("case", ["truncated", "garbled", "unordered_kicks", "unordered_edges"])
def test_kick_shifts_refuse_bad_input(case):
    edges, kicks = kicked_edges(KICKS, SHIFTS), KICKS.copy()
    if case == "truncated":
        edges = edges[:40]
    elif case == "garbled":
        edges[50] = np.nan
    elif case == "unordered_kicks":
        kicks[[3, 4]] = kicks[[4, 3]]
    else:
        edges[[50, 51]] = edges[[51, 50]]
    with pytest.raises(jitter.JitterError):
        shifts_of(edges, kicks)


def test_kick_phases_from_the_last_rising_edge():
    edges = 0.3e-9 + PERIOD_S * np.arange(20)
    phases = jitter.kick_phases(edges, np.array([2.55e-9, 5.9e-9]))
    assert phases == pytest.approx([0.25, 0.6])


def test_kicks_walk_each_node_over_the_cycle():
    kicks = jitter.Kicks(PERIOD_S)
    plan, times = kicks.plan(), kicks.times()
    assert len(plan) == len(times) == 3 * jitter.KICK_PHASES + jitter.KICK_DOUBLES
    assert np.all(np.diff(times) > 2 * PERIOD_S)
    for node in range(3):
        single = [time for (kicked, charge), time in zip(plan, times) if kicked == node and charge == kicks.charge]
        phases = np.sort(((np.array(single) - jitter.KICK_START_S) / PERIOD_S) % 1)
        assert phases == pytest.approx(np.arange(jitter.KICK_PHASES) / jitter.KICK_PHASES, abs=1e-9)
    assert sum(charge for _, charge in plan if charge > kicks.charge) == pytest.approx(
        2 * kicks.charge * jitter.KICK_DOUBLES)


# sensitivity

def kick_set(function, doubles_scale=2.0):
    plan = jitter.Kicks(PERIOD_S, 1e-15).plan()
    phases = np.array([(index // 3) / jitter.KICK_PHASES + 0.01 * (index % 3) for index in range(len(plan))])
    phases[3 * jitter.KICK_PHASES:] = (np.arange(jitter.KICK_DOUBLES) + 0.25) / jitter.KICK_DOUBLES
    shifts = np.array([function(node, phase) * 1e-15 * (doubles_scale if charge > 1e-15 else 1.0)
                       for (node, charge), phase in zip(plan, phases)])
    return shifts, phases, plan


def sine_isf(node, phase):
    return 300.0 * np.sin(2 * np.pi * (phase - node / 3)) + 20.0


def test_sensitivity_of_each_node_and_a_linear_ring():
    found = jitter.sensitivity(*kick_set(sine_isf))
    for node in range(3):
        assert found.at(node, 0.25 + node / 3) == pytest.approx(320.0, rel=0.03)
        assert found.at(node, 0.75 + node / 3) == pytest.approx(-280.0, rel=0.03)
    assert found.linearity == pytest.approx(1.0, abs=0.03)


def test_a_double_that_moves_once_shows_half_linearity():
    found = jitter.sensitivity(*kick_set(sine_isf, doubles_scale=1.0))
    assert found.linearity == pytest.approx(0.5, abs=0.02)


def test_sensitivity_needs_matching_lengths():
    shifts, phases, plan = kick_set(sine_isf)
    with pytest.raises(jitter.JitterError):
        jitter.sensitivity(shifts[:-1], phases, plan)


def test_periodic_interp_wraps_around_the_cycle():
    assert jitter.periodic_interp([0.1, 0.4, 0.9], [1.0, 4.0, 9.0], [0.0, 1.0, 0.25]) == pytest.approx(
        [5.0, 5.0, 2.5])
    with pytest.raises(jitter.JitterError):
        jitter.periodic_interp([0.1, 0.4, np.nan], [1.0, 4.0, 9.0], 0.2)


# device noise and phase noise

def test_device_densities_split_flicker_from_white():
    frequency = np.array([1e4, 1e5])
    vectors = {"frequency": frequency, "onoise_spectrum": np.ones(2), "inoise_spectrum": np.ones(2),
               "onoise.m.xring.xstage1.xninv.mn": np.array([5.0, 13.0]),
               "onoise.m.xring.xstage1.xninv.mn.1overf": np.array([4.0, 12.0]),
               "onoise.m.xring.xstage1.xninv.mn.id": np.array([3.0, 5.0]),
               "onoise_r.xring.xrdegen.rbody": np.array([2.0, 2.0]),
               "onoise_r.xring.xrdegen.rbody_thermal": np.array([2.0, 2.0])}
    _, devices = jitter.device_densities(vectors)
    assert set(devices) == {"m.xring.xstage1.xninv.mn", "r.xring.xrdegen.rbody"}
    white, flicker = devices["m.xring.xstage1.xninv.mn"]
    assert white == pytest.approx([3.0, 5.0])
    assert flicker == pytest.approx([4.0, 12.0])
    assert devices["r.xring.xrdegen.rbody"][1] == pytest.approx([0.0, 0.0])


def test_device_densities_refuse_a_plot_without_devices():
    with pytest.raises(jitter.JitterError):
        jitter.device_densities({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})
    with pytest.raises(jitter.JitterError):
        jitter.device_densities({"onoise.m.x": np.ones(2)})


SCHEMATIC = stages.ring_map(ROOT / "circuits" / "ring.spice")


def test_device_node_of_the_schematic():
    assert SCHEMATIC.node("m.xring.xstage2.xninv.msky130_fd_pr__nfet_01v8_lvt") == 1
    assert SCHEMATIC.node("m.xring.xmid5s3.xcap.msky130_fd_pr__nfet_01v8_lvt") == 2
    assert SCHEMATIC.node("r.xring.xmim1s1.xhold.x0.rbody") == 0
    assert SCHEMATIC.node("m.xring.xfine7.xswitch.msky130_fd_pr__nfet_01v8") == 0
    assert SCHEMATIC.node("m.xring.xndiode.msky130_fd_pr__nfet_01v8") is None
    assert SCHEMATIC.node("m.xdivider.xn1.msky130_fd_pr__nfet_01v8") is None


def hajimiri(offset, isf, charge_max, white, flicker):
    """L(offset) of Hajimiri and Lee: Γ_rms² i²/(2 q² Δω²) for white noise, with c0 = 2 Γ_dc,
    (c0²/q²) i²/(8 Δω²) for flicker whose density is given at the offset."""
    omega = 2 * np.pi * offset
    return 10 * np.log10((np.mean(isf ** 2) * white + (2 * np.mean(isf)) ** 2 / 4 * flicker)
                         / (2 * charge_max ** 2 * omega ** 2))


@pytest.mark.parametrize("dc", [0.0, 0.25])
def test_known_isf_and_noise_give_hajimiri_and_lee(dc):
    carrier, charge_max, white, flicker = 1e9, 300e-15, 4e-22, 9e-20
    phases = np.arange(16) / 16
    isf = np.sin(2 * np.pi * phases) + dc
    # edge shift per coulomb, and a device on node s1 whose density at each phase is |h| sqrt(S)
    sensitivity = isf / charge_max / (2 * np.pi * carrier)
    device = (np.abs(sensitivity)[:, None] * np.sqrt(white), np.abs(sensitivity)[:, None] * np.sqrt(flicker))
    name = "m.xring.xstage1.xninv.mn"
    signs = jitter.device_signs({name: device}, np.column_stack([sensitivity, sensitivity, sensitivity]),
                                 SCHEMATIC)
    rate_white, rate_flicker = jitter.cyclostationary_rate({name: device}, signs)
    offset = 1e6
    level = jitter.phase_noise_dbc((rate_white + rate_flicker) / (2 * np.pi * offset) ** 2, carrier)
    assert level[0] == pytest.approx(hajimiri(offset, isf, charge_max, white, flicker), abs=0.01)
    if dc == 0.0:
        assert rate_flicker[0] < 1e-6 * rate_white[0]


def test_a_shared_device_speeds_both_edges_alike():
    phases = np.arange(16) / 16
    sensitivity = np.column_stack([np.sin(2 * np.pi * (phases - node / 3)) for node in range(3)])
    density = np.abs(sensitivity[:, :1]) * np.ones((1, 2))
    devices = {"m.xring.xndiode.mn": (0 * density, density), "m.xring.xstage1.xpinv.mp": (0 * density, density)}
    _, flicker = jitter.cyclostationary_rate(devices, jitter.device_signs(devices, sensitivity, SCHEMATIC))
    shared = np.mean(np.abs(sensitivity[:, 0])) ** 2
    assert flicker == pytest.approx([shared, shared], rel=1e-6)


def test_cyclostationary_rate_needs_matching_phases():
    devices = {"m.xring.xndiode.mn": (np.ones((16, 2)), np.ones((16, 2)))}
    with pytest.raises(jitter.JitterError):
        jitter.cyclostationary_rate(devices, {"m.xring.xndiode.mn": np.ones(8)})


# integration and the loop

def test_integrated_jitter_of_a_flat_density():
    frequency = np.logspace(3, 9, 2000)
    assert jitter.integrated_s(frequency, np.full_like(frequency, 1e-30)) == pytest.approx(
        np.sqrt(1e-30 * (50e6 - 10e3)), rel=2e-3)
    # a density four times as high gives twice the jitter
    assert jitter.integrated_s(frequency, np.full_like(frequency, 4e-30)) == pytest.approx(
        2 * np.sqrt(1e-30 * (50e6 - 10e3)), rel=2e-3)


@pytest.mark.parametrize("case", ["short", "negative", "nan", "falling"])
def test_integrated_jitter_refuses_bad_densities(case):
    frequency = np.logspace(4, np.log10(5e7), 100)
    density = np.full_like(frequency, 1e-30)
    if case == "short":
        frequency = frequency[:50]
        density = density[:50]
    elif case == "negative":
        density[10] = -1e-30
    elif case == "nan":
        density[10] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(jitter.JitterError):
        jitter.integrated_s(frequency, density)


def test_phase_noise_of_a_known_time_density():
    # 1 ps²/Hz... of time on 1 GHz is (2π 1e9 · 1e-12)² / 2 rad²/Hz
    assert jitter.phase_noise_dbc(1e-24, 1e9) == pytest.approx(10 * np.log10((2 * np.pi * 1e-3) ** 2 / 2))


def test_modulator_density_of_a_tone_of_known_size():
    rate, amplitude = 100e6, 3.0
    time = np.arange(1 << 17) / rate
    frequency, density = jitter.modulator_density(amplitude * np.sin(2 * np.pi * 781.25e3 * time), rate, 1 << 13)
    power = np.trapezoid(density, frequency)
    assert power == pytest.approx(amplitude ** 2 / 2, rel=0.02)
    assert frequency[np.argmax(density)] == pytest.approx(781.25e3, abs=rate / (1 << 13))
    with pytest.raises(jitter.JitterError):
        jitter.modulator_density(np.ones(100), rate, 1 << 13)
    with pytest.raises(jitter.JitterError):
        jitter.modulator_density(np.concatenate([np.ones(1 << 14), [np.nan]]), rate, 1 << 13)


def test_held_frequency_becomes_phase():
    # a slow tone of frequency, peak d, is a phase tone of peak d / (2π f) cycles
    rate, deviation, tone = 100e6, 1e5, 390.625e3
    time = np.arange(1 << 17) / rate
    frequency, density = jitter.modulator_density(deviation * np.cos(2 * np.pi * tone * time), rate, 1 << 13)
    phase = jitter.held_to_phase(frequency, density, rate)
    around = np.abs(frequency - tone) < 5 * rate / (1 << 13)
    assert np.trapezoid(phase[around], frequency[around]) == pytest.approx(
        (deviation / (2 * np.pi * tone)) ** 2 / 2, rel=0.03)


def test_divider_error_is_the_accumulated_modulus_error():
    error = jitter.divider_error(10 + 1 / 128, 4096)
    assert np.ptp(error) < 4
    assert abs(np.mean(np.diff(error))) < 1e-3


def test_edge_slew_of_a_known_ramp():
    time = np.linspace(0, 1e-9, 101)
    ramp = np.clip((time - 0.3e-9) * 18e9, 0, 1.8)
    assert jitter.edge_slew(time, ramp, 1.8) == pytest.approx(18e9, rel=1e-6)
    with pytest.raises(jitter.JitterError):
        jitter.edge_slew(time, 1.8 - ramp, 1.8)
    with pytest.raises(jitter.JitterError):
        jitter.edge_slew(time[:3], ramp[:3], 1.8)


def test_log_interp_refuses_frequencies_outside_the_sweep():
    assert jitter.log_interp([1e4, 1e6], [1e-10, 1e-14], [1e5]) == pytest.approx([1e-12])
    with pytest.raises(jitter.JitterError):
        jitter.log_interp([1e4, 1e6], [1e-10, 1e-14], [1e7])


def test_paths_follow_the_loop():
    params = synthetic()
    frequency = jitter.grid()
    loop = figures.linear_loop(params, 10.0, frequency)
    transfer = jitter.paths(loop, 1e9)
    # inside the loop a pump current error of one ampere moves the output by N / Icp reference... ring periods
    assert np.sqrt(transfer.pump[0]) == pytest.approx(10.0 / loop.icp / 1e9, rel=0.02)
    assert transfer.detector[0] == pytest.approx(1.0, rel=0.01)
    # far outside it the ring runs free
    assert transfer.rate[-1] * (2 * np.pi * frequency[-1]) ** 2 == pytest.approx(1.0, rel=0.05)


def test_lock_point_puts_the_held_code_on_the_channel():
    params = synthetic()
    lock = jitter.lock_point(params)
    analog = jitter.Analog(params)
    gain1, gain2 = analog.vctrl_gain[lock.mim]
    dv = lock.vctrl - analog.vmid
    held = analog.code_frequency(lock.mim, lock.mid, lock.array, 1)
    assert held * (1 + gain1 * dv + gain2 * dv ** 2) == pytest.approx(jitter.RATIO * 100e6, rel=1e-9)
    assert lock.cell_step_hz > 0


def test_phase_noise_plot_is_small(tmp_path):
    import json

    from khatune import plot

    frequency = jitter.grid()
    estimate = {"frequency_hz": frequency.tolist(), "carrier_hz": 1.0008e9, "jitter_s": 20e-12,
                "source_s": {source: 5e-12 for source in jitter.SOURCES},
                "phase_noise_dbc": {source: (-100 - 10 * np.log10(frequency / 1e4)).tolist()
                                    for source in jitter.SOURCES},
                "free_ring_dbc": (-60 - 30 * np.log10(frequency / 1e4)).tolist()}
    (tmp_path / "jitter.json").write_text(json.dumps(estimate))
    output = plot.phase_noise(tmp_path, tmp_path / "phase_noise.png", "test run")
    assert 0 < output.stat().st_size < 200e3


# reading the decks' runs

def write_raw(path, vectors, plot="Transient Analysis"):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    header = (f"Title: test\nDate: today\nPlotname: {plot}\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {len(table)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.asarray(table, "<f8").tobytes())


def ring_run(path, kicks, isf, stop=None):
    """A ring of PERIOD_S whose rising edges move by isf(node, phase) times the charge at each kick, as a clipped
    sine with ramps of about 30 ps, and its stage nodes as sines."""
    edges = 0.2e-9 + PERIOD_S * np.arange(int(kicks.stop / PERIOD_S) + 3)
    for (node, charge), when in zip(kicks.plan(), kicks.times()):
        last = edges[edges <= when][-1]
        edges = np.where(edges > when, edges + isf(node, (when - last) / PERIOD_S) * charge, edges)
    time = np.arange(0, stop or kicks.stop + 1e-9, 4e-12)
    phase = np.interp(time, edges, np.arange(len(edges)))
    osc = 0.9 + 0.9 * np.clip(np.sin(2 * np.pi * phase) / 0.1, -1, 1)
    vectors = {"time": time, "v(osc)": osc}
    for node in range(3):
        vectors[f"v(xring.s{node + 1})"] = 0.9 + 0.8 * np.sin(2 * np.pi * (phase - node / 3))
    vectors["v(iring)"] = np.full_like(time, 1.0)
    write_raw(path, vectors)
    return edges


def test_isf_read_recovers_a_known_sensitivity(tmp_path):
    kicks = jitter.Kicks(PERIOD_S, 8e-15)
    ring_run(tmp_path / "isf.raw", kicks, sine_isf)
    found, shifts, phases, voltages, frequency, iring = jitter.isf_read(tmp_path / "isf.raw", 1.8, kicks)
    for node in range(3):
        for phase in (0.1, 0.35, 0.6, 0.85):
            assert found.at(node, phase) == pytest.approx(sine_isf(node, phase), abs=15.0)
    assert found.linearity == pytest.approx(1.0, abs=0.03)
    assert frequency == pytest.approx(1 / PERIOD_S, rel=1e-3)
    assert voltages.shape == (jitter.NOISE_PHASES, 3)
    assert iring == pytest.approx(1.0)


def test_isf_read_refuses_a_short_run(tmp_path):
    kicks = jitter.Kicks(PERIOD_S, 8e-15)
    ring_run(tmp_path / "isf.raw", kicks, sine_isf, stop=kicks.stop / 2)
    with pytest.raises(jitter.JitterError):
        jitter.isf_read(tmp_path / "isf.raw", 1.8, kicks)


def noise_vectors(frequency, devices, gain=None):
    vectors = {"frequency": frequency}
    total = np.zeros_like(frequency)
    for name, (white, flicker) in devices.items():
        prefix, rest = name.split(".", 1)
        key = f"onoise.{name}" if prefix == "m" else f"onoise_{prefix}.{rest}"
        vectors[key] = np.sqrt(white ** 2 + flicker ** 2)
        vectors[key + (".1overf" if prefix == "m" else "_1overf")] = flicker
        total += white ** 2 + flicker ** 2
    vectors["onoise_spectrum"] = np.sqrt(total)
    vectors["inoise_spectrum"] = np.sqrt(total) / (1.0 if gain is None else gain)
    return vectors


FREQUENCY = np.logspace(4, 8, 17)


def test_ring_rates_read_every_phase_and_leave_the_bias_block_out(tmp_path):
    log = []
    for phase in range(4):
        devices = {"m.xring.xstage1.xninv.mn": (np.full(17, 1e-8 * (phase + 1)), 1e-6 / np.sqrt(FREQUENCY)),
                   "m.xbias.xmoring.mn": (np.full(17, 1.0), np.full(17, 1.0))}
        write_raw(tmp_path / f"noise{phase:02d}.raw", noise_vectors(FREQUENCY, devices), "Noise Spectral Density")
        log += [f"vctrl_rate_{phase:02d} = {-0.04 - 0.01 * phase}", f"iring_rate_{phase:02d} = {2e4}"]
    frequency, devices, vctrl, iring = jitter.ring_rates(tmp_path, None, "\n".join(log), phases=4)
    assert list(devices) == ["m.xring.xstage1.xninv.mn"]
    white, flicker = devices["m.xring.xstage1.xninv.mn"]
    assert white[:, 0] == pytest.approx([1e-8, 2e-8, 3e-8, 4e-8])
    assert flicker[0] == pytest.approx(1e-6 / np.sqrt(FREQUENCY))
    assert vctrl == pytest.approx([-0.04, -0.05, -0.06, -0.07])
    with pytest.raises(jitter.JitterError):
        jitter.ring_rates(tmp_path, None, "\n".join(log[:-1]), phases=4)
    (tmp_path / "noise03.raw").write_bytes((tmp_path / "noise03.raw").read_bytes()[:-100])
    with pytest.raises(RawError):
        jitter.ring_rates(tmp_path, None, "\n".join(log), phases=4)


def test_block_densities_group_devices(tmp_path):
    devices = {"m.xcp.xmn_ref.mn": (np.full(17, 3.0), np.full(17, 4.0)),
               "m.xbias.xmnd.mn": (np.full(17, 1.0), np.zeros(17)),
               "r.xlpf.xr1.rbody": (np.full(17, 2.0), np.zeros(17))}
    write_raw(tmp_path / "block.raw", noise_vectors(FREQUENCY, devices), "Noise Spectral Density")
    _, found = jitter.block_densities(tmp_path / "block.raw", [("bias", ".xbias."), ("pump", ".xcp."), ("rest", None)])
    assert found["pump"][0] == pytest.approx(np.full(17, 9.0))
    assert found["pump"][1] == pytest.approx(np.full(17, 16.0))
    assert found["bias"][0] == pytest.approx(np.full(17, 1.0))
    assert found["rest"][0] == pytest.approx(np.full(17, 4.0))


BIAS_NAMES = jitter.bias_names(ROOT / "circuits" / "bias.spice")


def bias_densities(names):
    """One transistor or resistor vector for each device, as device_densities keys them."""
    return {("r." if name.split(".")[1].startswith("xr") else "m.") + name + ".m": (np.ones(3), np.zeros(3))
            for name in names}


def test_bias_names_hold_the_filter_and_leave_its_capacitor_out():
    assert {"xbias.xmoring", "xbias.xmnring", "xbias.xrfilt", "xbias.xrring", "xbias.xmngoff"} <= set(BIAS_NAMES)
    assert "xbias.xcfilt" not in BIAS_NAMES
    assert not any(name.startswith("xbias.cw_") for name in BIAS_NAMES)


def test_every_bias_device_needs_its_density():
    densities = bias_densities(BIAS_NAMES) | {"m.xcp.xmn_ref.m": (np.ones(3), np.zeros(3))}
    jitter.check_bias_devices(BIAS_NAMES, densities)
    del densities["r.xbias.xrfilt.m"]
    with pytest.raises(jitter.JitterError, match="xbias.xrfilt"):
        jitter.check_bias_devices(BIAS_NAMES, densities)


def test_a_bias_density_of_no_known_device_fails():
    densities = bias_densities(BIAS_NAMES) | {"m.xbias.xmnringx.m": (np.ones(3), np.zeros(3))}
    with pytest.raises(jitter.JitterError, match="xmnringx"):
        jitter.check_bias_devices(BIAS_NAMES, densities)


def test_a_netlist_without_the_bias_block_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((ROOT / "circuits" / "bias.spice").read_text().replace(".subckt bias ", ".subckt biasx "))
    with pytest.raises(stages.StageError, match="no subcircuit bias"):
        jitter.bias_names(path)


def test_reference_time_density_from_input_noise_and_slews(tmp_path):
    frequency = np.logspace(4, 10, 31)
    devices = {"m.xbufref.x5.mn": (np.full(31, 1e-8), 1e-5 / np.sqrt(frequency))}
    write_raw(tmp_path / "reference_noise.raw", noise_vectors(frequency, devices, gain=10.0), "Noise Spectral Density")
    time = np.linspace(0, 2e-9, 2001)
    write_raw(tmp_path / "reference_edge.raw", {"time": time, "v(pad)": np.clip((time - 1e-9) * 18e9 + 0.9, 0, 1.8),
                                                "v(ref)": np.clip((time - 1.05e-9) * 36e9 + 0.9, 0, 1.8)})
    at = np.array([1e4, 1e6])
    found = jitter.reference_time_density(tmp_path / "reference_noise.raw", tmp_path / "reference_edge.raw", 1.8,
                                          100e6, at)
    slow = (1e-16 + 1e-10 / at) / 100 / 18e9 ** 2
    fast = 2 * np.trapezoid(np.full(31, 1e-16), frequency) / 36e9 ** 2 / 100e6
    assert found == pytest.approx(slow + fast, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_keeps_the_largest_in_either_order(order):
    shares = dict(list({"a": 1e-12, "b": 5e-12, "c": 3e-12}.items())[::order])
    assert list(jitter.largest(shares, 2)) == ["b", "c"]


def test_estimate_stops_on_an_unmapped_ring_device_before_its_decks(tmp_path):
    from khatune.model import decks

    netlist = tmp_path / "cells.spice"
    text = (ROOT / "tests" / "cases" / "ring_extracted.spice").read_text()
    netlist.write_text(text.replace("C0 s1", "X40 net_1_2_3_4 net_5_6_7_8 vss vss sky130_fd_pr__nfet_01v8\nC0 s1"))
    run = decks.Setup(tmp_path, tmp_path / "header.spice", netlist, 1.8, "tt", 25.0)
    cpu = {}
    with pytest.raises(stages.StageError, match="x40"):
        jitter.estimate(synthetic(), run, cpu)
    assert cpu == {}
    assert not any((tmp_path / "jitter").iterdir())
