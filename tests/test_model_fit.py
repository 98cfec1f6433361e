import copy

import numpy as np
import pytest

from khatune import ringmeasure
from khatune.model import decks, figures, fit
from khatune.model.analog import Analog
from khatune.model.params import Params, ParamsError, check, load_params, save_params
from khatune.raw import RawError
from model_params import synthetic

VDD = 1.8


def write_raw(path, vectors, points=None):
    names = list(vectors)
    table = np.column_stack([vectors[name] for name in names])
    header = (f"Title: test\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names)}\n"
              f"No. Points: {points or len(table)}\nVariables:\n"
              + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
    path.write_bytes(header.encode() + np.asarray(table, "<f8").tobytes())


def square(time, edges_up, edges_down):
    """A 0 to VDD logic wave, high from each rising edge to the next falling edge, 20 ps ramps."""
    value = np.zeros_like(time)
    for rise, fall in zip(edges_up, edges_down):
        value += np.clip((time - rise) / 20e-12 + 0.5, 0, 1) - np.clip((time - fall) / 20e-12 + 0.5, 0, 1)
    return VDD * np.clip(value, 0, 1)


# ring

def hold_periods(holds, base, mid, fine, cell, gain, curvature=0.0, coarse_offset=0.0, fine_curvature=0.0,
                 coupling=0.0, fine_cubic=0.0):
    """Periods of the holds for exact banks on the model's law, the vctrl gain applied on the frequency; the coarse
    holds read coarse_offset longer, as a coarser time step would."""
    centre = base + cell + mid[5] + fine[7]
    found = {}
    for hold in holds:
        load = cell * hold.dith + sum(weight for bit, weight in enumerate(fine) if hold.fine >> bit & 1)
        mid_load = sum(weight for bit, weight in enumerate(mid) if hold.mid >> bit & 1)
        period = base + load + mid_load
        period += curvature * (period - centre) ** 2 + fine_curvature * (load - fine[7] - cell) ** 2
        period += coupling * (load - fine[7] - cell) * (mid_load - mid[5]) + fine_cubic * (load - fine[7] - cell) ** 3
        dv = hold.vctrl - 0.9
        found[hold.label] = period / (1 + gain[0] * dv + gain[1] * dv * dv) + (0 if hold.precise else coarse_offset)
    return found


MID = [5.7e-12 * 2 ** bit * (1 + 0.01 * bit) for bit in range(6)]
FINE = [0.7e-12 * 2 ** bit * (1 - 0.004 * bit) for bit in range(8)]


def test_ring_band_recovers_the_banks():
    periods = hold_periods(decks.fit_holds(0.9), 0.55e-9, MID, FINE, 0.68e-12, [0.0243, -0.004], coarse_offset=1e-12)
    band = fit.ring_band(periods)
    assert band["mid"] == pytest.approx(MID, rel=1e-6)
    assert band["fine"] == pytest.approx(FINE, rel=1e-6)
    assert band["cell"] == pytest.approx(0.68e-12, rel=1e-6)
    assert band["gain"] == pytest.approx([0.0243, -0.004], rel=1e-2)
    assert band["base"] == pytest.approx(0.55e-9, rel=1e-9)
    assert band["curvature"] == pytest.approx(0, abs=1e5)


def test_ring_band_scales_every_period_to_the_settled_ring():
    periods = hold_periods(decks.fit_holds(0.9), 0.55e-9, MID, FINE, 0.68e-12, [0.0243, -0.004])
    band = fit.ring_band(periods, 1.006)
    assert band["fine"] == pytest.approx([1.006 * weight for weight in FINE], rel=1e-6)
    assert band["base"] == pytest.approx(1.006 * 0.55e-9, rel=1e-9)
    assert band["gain"] == pytest.approx([0.0243, -0.004], rel=1e-2)


def test_ring_band_recovers_the_curvature():
    mid = [5.7e-12 * 2 ** bit for bit in range(6)]
    periods = hold_periods(decks.fit_holds(0.9), 0.55e-9, mid, FINE, 0.7e-12, [0.025, 0], curvature=4e8)
    band = fit.ring_band(periods)
    assert band["curvature"] == pytest.approx(4e8, rel=0.05)
    assert max(abs(value) for key, value in band["checks"].items() if key.endswith("error_pct")) < 3


def test_ring_band_recovers_both_curvatures_and_the_carries_under_them():
    mid = [5.7e-12 * 2 ** bit for bit in range(6)]
    fine = [0.7e-12 * 2 ** bit for bit in range(8)]
    periods = hold_periods(decks.fit_holds(0.9), 0.55e-9, mid, fine, 0.7e-12, [0.025, 0], curvature=-1.2e8,
                           fine_curvature=-8e8, coupling=5e8)
    band = fit.ring_band(periods)
    assert band["curvature"] == pytest.approx(-1.2e8, rel=0.01)
    assert band["fine_curvature"] == pytest.approx(-8e8, rel=0.01)
    assert band["coupling"] == pytest.approx(5e8, rel=0.01)
    assert band["fine"] == pytest.approx(fine, rel=1e-4)
    assert band["cell"] == pytest.approx(0.7e-12, rel=1e-4)
    linear = fit.ring_band(hold_periods(decks.fit_holds(0.9), 0.55e-9, mid, fine, 0.7e-12, [0.025, 0]))
    assert linear["fine_curvature"] == pytest.approx(0, abs=1e6)
    assert linear["coupling"] == pytest.approx(0, abs=1e6)
    assert linear["fine_cubic"] == pytest.approx(0, abs=1e14)


def test_ring_band_recovers_the_fine_cubic_and_its_steps_at_the_ends():
    mid = [5.7e-12 * 2 ** bit for bit in range(6)]
    fine = [0.7e-12 * 2 ** bit for bit in range(8)]
    periods = hold_periods(decks.fit_holds(0.9), 0.55e-9, mid, fine, 0.7e-12, [0.025, 0], curvature=-1.2e8,
                           fine_curvature=-8e8, coupling=5e8, fine_cubic=1e18)
    band = fit.ring_band(periods)
    assert band["fine_cubic"] == pytest.approx(1e18, rel=0.01)
    assert band["fine_curvature"] == pytest.approx(-8e8, rel=0.01)
    assert band["fine"] == pytest.approx(fine, rel=1e-4)
    flipped = fit.ring_band(hold_periods(decks.fit_holds(0.9), 0.55e-9, mid, fine, 0.7e-12, [0.025, 0],
                                         fine_curvature=-8e8, fine_cubic=-1e18))
    assert flipped["fine_cubic"] == pytest.approx(-1e18, rel=0.01)


def test_end_terms_need_ends_on_both_sides():
    assert fit.end_terms([-1.02e-10, 1.0e-10], [-1e-10, 1e-10]) == pytest.approx((-1e8, 1e18), rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.end_terms([1e-10, 2e-10], [1e-10, 2e-10])


def test_ring_band_sees_a_doubled_step_and_a_swapped_vctrl():
    periods = hold_periods(decks.fit_holds(0.9), 0.55e-9, MID, FINE, 0.7e-12, [0.025, 0])
    periods["fine129"] += FINE[0]
    assert fit.ring_band(periods)["fine"][0] == pytest.approx(2 * FINE[0], rel=1e-6)
    periods["vctrl-0.450"], periods["vctrl+0.450"] = periods["vctrl+0.450"], periods["vctrl-0.450"]
    assert fit.ring_band(periods)["gain"][0] == pytest.approx(-0.025, rel=1e-2)


def test_settle_scale_refuses_a_ring_still_moving():
    assert fit.settle_scale(0.945e-9, 0.951e-9, 0.9505e-9) == pytest.approx(0.951 / 0.945)
    with pytest.raises(fit.FitError):
        fit.settle_scale(0.945e-9, 0.951e-9, 0.949e-9)


def ring_raw(path, period, stop, alternate=0.0):
    time = np.arange(0, stop, 5e-12)
    phase = time / period
    osc = VDD / 2 * (1 + np.sin(2 * np.pi * phase + alternate * np.sin(np.pi * phase)))
    count = np.floor(phase - 0.3)
    div = VDD * ((count % 10) < 5)
    write_raw(path, {"time": time, "v(osc)": osc, "v(div)": div, "v(vmid)": np.full_like(time, 0.9)})


def test_hold_periods_read_each_hold(tmp_path):
    holds = decks.fit_holds(0.9)[:3]
    for index, period in enumerate((1.0e-9, 1.001e-9, 0.998e-9)):
        ring_raw(tmp_path / f"holds1_{index:02d}.raw", period, decks.hold_stop(holds[index], 1e-9))
    found = decks.hold_periods(tmp_path, "holds1", holds, 1e-9, VDD)
    assert [found[hold.label] for hold in holds] == pytest.approx([1.0e-9, 1.001e-9, 0.998e-9], rel=1e-5)


def test_a_truncated_or_missing_hold_fails(tmp_path):
    holds = decks.fit_holds(0.9)[:2]
    ring_raw(tmp_path / "holds1_00.raw", 1e-9, decks.hold_stop(holds[0], 1e-9))
    ring_raw(tmp_path / "holds1_01.raw", 1e-9, 3e-9)
    with pytest.raises(decks.DeckError):
        decks.hold_periods(tmp_path, "holds1", holds, 1e-9, VDD)
    with pytest.raises((decks.DeckError, OSError, RawError)):
        decks.hold_periods(tmp_path, "holds2", holds, 1e-9, VDD)


def test_switch_sources_cross_the_carry_then_toggle_a_cell():
    switching = decks.Switching(1e-9, carries=4, toggles=4)
    tables = decks.switch_sources(switching, 40, 1, VDD)
    times = switching.times()
    assert len(times) == 8 and np.diff(times) == pytest.approx(np.full(7, 6.25e-9))
    phases = (times / 1e-9) % 1
    assert sorted(np.round(phases[:4] - phases[0], 6) % 1) == pytest.approx([0, 0.25, 0.5, 0.75])

    def level(line, when):
        points = tables[line]
        return [value for moment, value in points if moment <= when][-1]

    carry, dither = switching.carry(), switching.dither()
    assert level("fine7", carry[0] - 1e-9) == 0 and level("fine6", carry[0] - 1e-9) == VDD
    assert level("fine7", carry[0] + 1e-9) == VDD and level("fine0", carry[0] + 1e-9) == 0
    assert level("fine7", carry[1] + 1e-9) == 0
    assert level("dith1", dither[0] - 1e-9) == 0 and level("dith1", dither[0] + 1e-9) == VDD
    assert level("dith1", dither[1] + 1e-9) == 0 and level("dith0", dither[1] + 1e-9) == VDD
    assert level("fine7", dither[0] + 1e-9) == 0 and level("mim0", 0) == VDD and level("mid3", 0) == VDD


def test_step_checks_compare_the_model_with_the_measured_steps():
    params = synthetic()
    analog = Analog(params)
    periods = {f"fine{code}": 1 / analog.code_frequency(1, 40, code, 1)
               for code in sorted({code - 1 for code in decks.CHECK_CODES} | set(decks.CHECK_CODES))}
    periods["cell"] = 1 / analog.code_frequency(1, 40, 128, 2)
    found = fit.step_checks(params, 1, 40, periods, 1.0)
    for case in ("band1_code1", "band1_code128", "band1_code253", "band1_cell"):
        assert found[case]["model_hz"] == pytest.approx(found[case]["measured_hz"], rel=1e-9)
    periods["fine127"] -= 0.7e-12
    found = fit.step_checks(params, 1, 40, periods, 1.0)
    assert found["band1_code128"]["measured_hz"] == pytest.approx(2 * found["band1_code128"]["model_hz"], rel=0.01)


# detector

def pfd_raw(path, up_overlap=270e-12, dn_overlap=280e-12, wide_up=3.3e-9, wide_dn=3.4e-9, swap=False, stop=None):
    reference, divider = decks.pfd_edges()
    time = np.arange(0, reference[-1] + 8e-9 if stop is None else stop, 5e-12)
    up_rise, up_fall, dn_rise, dn_fall, wide_rise, wide_fall = [], [], [], [], [], []
    for ref, div in zip(reference, divider):
        later = max(ref, div)
        up_rise.append(ref)
        up_fall.append(later + up_overlap)
        dn_rise.append(div)
        dn_fall.append(later + dn_overlap)
        if ref - div > wide_dn:
            wide_rise.append(div + wide_dn)
            wide_fall.append(ref + 10e-9 + 1e-9)
        if div - ref > wide_up:
            wide_rise.append(ref + wide_up)
            wide_fall.append(ref + 10e-9 + 1e-9)
    vectors = {"time": time, "v(pref)": square(time, reference, np.array(reference) + 2e-9),
               "v(pdiv)": square(time, divider, np.array(divider) + 2e-9),
               "v(pup)": square(time, up_rise, up_fall), "v(pdn)": square(time, dn_rise, dn_fall),
               "v(pwide)": square(time, wide_rise, wide_fall)}
    if swap:
        vectors["v(pup)"], vectors["v(pdn)"] = vectors["v(pdn)"], vectors["v(pup)"]
    write_raw(path, vectors)


def test_pfd_fit_reads_overlap_and_wide_delay(tmp_path):
    pfd_raw(tmp_path / "pfd.raw")
    found, checks = fit.pfd_fit(tmp_path / "pfd.raw", VDD)
    assert found["up_overlap_s"] == pytest.approx(270e-12, abs=2e-12)
    assert found["dn_overlap_s"] == pytest.approx(280e-12, abs=2e-12)
    assert found["wide_up_s"] == pytest.approx(3.3e-9, abs=5e-12)
    assert found["wide_dn_s"] == pytest.approx(3.4e-9, abs=5e-12)
    assert checks["up_width_slope"] == pytest.approx(1.0, abs=0.01)


def test_pfd_fit_refuses_swapped_pulses(tmp_path):
    pfd_raw(tmp_path / "pfd.raw", swap=True)
    with pytest.raises(fit.FitError):
        fit.pfd_fit(tmp_path / "pfd.raw", VDD)


def test_pfd_fit_refuses_a_wide_flag_on_short_errors(tmp_path):
    pfd_raw(tmp_path / "pfd.raw", wide_up=1.5e-9)
    with pytest.raises(fit.FitError):
        fit.pfd_fit(tmp_path / "pfd.raw", VDD)


def test_truncated_pfd_run_fails(tmp_path):
    pfd_raw(tmp_path / "pfd.raw", stop=100e-9)
    with pytest.raises(fit.FitError):
        fit.pfd_fit(tmp_path / "pfd.raw", VDD)


# filter

def filter_columns(values, scale_half=1.0):
    frequency = np.logspace(3, 9, 61)
    zin, transfer = fit.filter_response(values, frequency)
    zin[::2] *= scale_half
    return {"freq": frequency, "zin_re": zin.real, "zin_im": zin.imag, "h_re": transfer.real, "h_im": transfer.imag}


def test_filter_fit_recovers_the_elements():
    values = [41e3, 24e-12, 0.42e-12, 5.2e3, 0.58e-12]
    found, checks = fit.filter_fit(filter_columns(values))
    assert [found[key] for key in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")] == pytest.approx(values, rel=1e-3)
    assert checks["filter_fit_worst_pct"] < 0.1


def test_filter_fit_refuses_a_garbled_response():
    with pytest.raises(fit.FitError):
        fit.filter_fit(filter_columns([40e3, 25e-12, 0.4e-12, 5e3, 0.6e-12], scale_half=2.0))


# wrdata tables

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "pump.txt"
    path.write_text(" v-sweep vsweep iup idn\n 0.1 0.1 1e-4 9e-5\n 0.2 0.2 1e-4 9.5e-5\n 0.3 0.3 1e-4 9.9e-5\n")
    columns = decks.table(path, ["vsweep", "idn"])
    assert columns["idn"] == pytest.approx([9e-5, 9.5e-5, 9.9e-5])


@pytest.mark.parametrize("text", [" vsweep iup idn\n 0.1 1e-4\n 0.2 1e-4 2\n 0.3 1 1\n",
                                  " vsweep iup idn\n 0.1 1e-4 x\n 0.2 1e-4 2\n 0.3 1 1\n",
                                  " vsweep iup idn\n 0.1 1e-4 1\n", ""])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "pump.txt"
    path.write_text(text)
    with pytest.raises(decks.DeckError):
        decks.table(path, ["vsweep", "iup", "idn"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(decks.DeckError):
        decks.table(tmp_path / "none.txt", ["vsweep"])


# one band from the loop bench's ring fit

BAND = {"mim": 1, "mid": 40, "array": 130, "cells": 1, "vctrl_v": 0.9, "frequency_hz": 1.0008e9,
        "slope_hz_per_v": 2.5e7, "curve_hz_per_v2": -2e6, "array_step_hz": -21e3, "cell_step_hz": -20e3}


def blocks_sections(vmid=0.9):
    params = synthetic()
    return {"vmid_v": vmid, **{section: params[section] for section in ("pfd", "pump", "filter", "window")},
            "checks": {}}


def fitted(vctrl, array, cells, band=BAND):
    swing = vctrl - band["vctrl_v"]
    return (band["frequency_hz"] + band["slope_hz_per_v"] * swing + band["curve_hz_per_v2"] * swing ** 2
            + band["array_step_hz"] * (array - band["array"]) + band["cell_step_hz"] * (cells - band["cells"]))


def model_frequency(params, vctrl, array, cells):
    analog = Analog(params)
    analog.set_voltages(vctrl, vctrl)
    return analog.cycle(1, 40, array, cells, 2, pfd_enable=False).frequency_hz


@pytest.mark.parametrize("vmid", [0.9, 0.894])
def test_one_band_params_follow_the_ring_fit(vmid):
    params = check(fit.band_params("tt", 1.8, 27.0, blocks_sections(vmid), BAND, 120e-12, "test"))
    assert params["ring"]["bands"] == [1]
    for vctrl in (vmid - 0.2, vmid, vmid + 0.2):
        assert model_frequency(params, vctrl, 130, 1) == pytest.approx(fitted(vctrl, 130, 1), rel=1e-9)
    assert model_frequency(params, vmid, 133, 1) == pytest.approx(fitted(vmid, 133, 1), rel=1e-8)
    assert model_frequency(params, vmid, 130, 3) == pytest.approx(fitted(vmid, 130, 3), rel=1e-8)
    assert params["divider"]["delay_s"] == 120e-12


def test_one_band_params_leave_the_other_bands_unset():
    params = check(fit.band_params("tt", 1.8, 27.0, blocks_sections(), BAND, 120e-12, "test"))
    analog = Analog(params)
    assert not np.isfinite(analog.code_frequency(0, 40, 130, 1))
    assert figures.channel_codes(analog, 1.0008e9).mim == 1
    with pytest.raises(ValueError):
        figures.sequence_run(params, figures.Codes(2, 40, 131 << 8), [10] * 5, [130] * 5, [1] * 5, 1e-9)


def test_one_band_params_refuse_a_ring_that_does_not_slow_with_the_code():
    with pytest.raises(fit.FitError):
        fit.band_params("tt", 1.8, 27.0, blocks_sections(), BAND | {"array_step_hz": 21e3}, 120e-12, "test")


def test_one_band_params_carry_the_time_steps_given():
    params = fit.band_params("tt", 1.8, 27.0, blocks_sections(), BAND, 120e-12, "test", -0.9e-12, -0.1e-12)
    assert params["ring"]["carry_step_s"] == -0.9e-12
    assert params["ring"]["dither_toggle_step_s"] == -0.1e-12


def test_check_holds_every_band_of_a_whole_fit():
    params = synthetic()
    params["ring"]["period_base_s"] = [None, *params["ring"]["period_base_s"][1:]]
    with pytest.raises(ParamsError):
        check(params)


def test_check_refuses_values_on_a_band_that_is_not_named():
    params = fit.band_params("tt", 1.8, 27.0, blocks_sections(), BAND, 120e-12, "test")
    for bands in ([0], [1, 1], [4], []):
        changed = Params(copy.deepcopy(params))
        changed["ring"]["bands"] = bands
        with pytest.raises(ParamsError):
            check(changed)
    changed = Params(copy.deepcopy(params))
    changed["ring"]["dither_weight_s"][3] = 1e-14
    with pytest.raises(ParamsError):
        check(changed)


def test_one_band_params_survive_the_file(tmp_path):
    params = fit.band_params("tt", 1.8, 27.0, blocks_sections(), BAND, 120e-12, "test")
    save_params(params, tmp_path / "band.json")
    again = load_params(tmp_path / "band.json")
    assert model_frequency(again, 0.9, 130, 1) == pytest.approx(BAND["frequency_hz"], rel=1e-9)


def test_step_repeat_gives_the_second_step_against_the_first():
    base = 1e-9
    periods = {"fine0": base, "fine1": base + 0.7e-12, "fine0_repeat": base + 1e-15,
               "fine1_repeat": base + 1e-15 + 0.714e-12}
    assert fit.step_repeat(periods) == pytest.approx(2.0, abs=0.02)
    periods["fine0"], periods["fine1"] = periods["fine0_repeat"], periods["fine1_repeat"]
    periods["fine0_repeat"], periods["fine1_repeat"] = base, base + 0.7e-12
    assert fit.step_repeat(periods) == pytest.approx(-1.96, abs=0.02)
    periods["fine1_repeat"] = base - 0.7e-12
    with pytest.raises(fit.FitError):
        fit.step_repeat(periods)
    del periods["fine1_repeat"]
    with pytest.raises(KeyError):
        fit.step_repeat(periods)


# control path

def control_raw(path, tau, stop=decks.CONTROL_STOP_S, vdd=1.8):
    """A control deck's record: vctrl stepped as the deck steps its source, through 5 kohm and 0.6 pF, and a ring at
    1 GHz whose frequency lags vctrl by tau at 27 MHz/V."""
    time = np.arange(0, stop, 10e-12)
    low, high = vdd / 2 - decks.CONTROL_STEP_V / 2, vdd / 2 + decks.CONTROL_STEP_V / 2
    source = np.interp(time, [0, decks.CONTROL_UP_S, decks.CONTROL_UP_S + decks.EDGE_S, decks.CONTROL_DOWN_S,
                              decks.CONTROL_DOWN_S + decks.EDGE_S, 1], [low, low, high, high, low, low])
    vctrl = ringmeasure.first_order(time, source, 3e-9)
    frequency = 1e9 + 27e6 * (ringmeasure.first_order(time, vctrl, tau) - low)
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    table = np.column_stack([time, vdd / 2 * (1 + np.sin(2 * np.pi * phase)), vctrl, np.full_like(time, vdd / 2)])
    header = (f"Title: control\nDate: today\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\n"
              f"No. Points: {len(time)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(osc)\tvoltage\n\t2\tv(vctrl)\tvoltage\n"
              "\t3\tv(vmid)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + table.astype("<f8").tobytes())
    return path


def test_control_read_of_a_known_lag(tmp_path):
    found = decks.control_read(control_raw(tmp_path / "control.raw", 9e-9), 1.8)
    assert found.tau_up == pytest.approx(9e-9, rel=0.02) and found.tau_down == pytest.approx(9e-9, rel=0.02)
    assert found.gain_up == pytest.approx(27e6, rel=0.02)
    assert found.frequency == pytest.approx(1e9, rel=1e-4)


def test_control_read_of_a_short_record_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="ends at"):
        decks.control_read(control_raw(tmp_path / "control.raw", 3e-9, stop=150e-9), 1.8)


def test_control_read_of_a_slow_path_fails(tmp_path):
    # 30 ns outlasts the 90 ns after each step
    with pytest.raises(decks.DeckError, match="time constants"):
        decks.control_read(control_raw(tmp_path / "control.raw", 30e-9), 1.8)


def test_control_deck_steps_vctrl_and_holds_the_divider(tmp_path):
    run = decks.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 1.8, "tt", 27.0)
    text = decks.control_deck(run, 1, 16, 1e-9, "control")
    assert "vvctrl vsource vss pwl(0 0.85 4e-08 0.85 4.01e-08 0.95 1.3e-07 0.95 1.301e-07 0.85)" in text
    assert "alter @vrst[pwl] = [ 0 1.8 ]" in text and "tran 1e-11 2.2e-07 0 2e-11" in text
