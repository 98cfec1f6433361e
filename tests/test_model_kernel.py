import numpy as np
import pytest

from khatune.model import figures, kernel, mash
from khatune.model.analog import Analog, filter_matrix
from model_params import synthetic

CODES = dict(mim=1, mid=32, fine=127, dith=1)


def open_loop(analog, cycles, p=2, **flags):
    return [analog.cycle(**CODES, p=p, pfd_enable=False, **flags) for _ in range(cycles)]


def test_centre_code_runs_at_one_gigahertz():
    analog = Analog(synthetic())
    result = open_loop(analog, 3)[-1]
    assert result.frequency_hz == pytest.approx(1e9, rel=1e-9)
    analog.set_voltages(1.0, 1.0)
    assert open_loop(analog, 1)[-1].frequency_hz == pytest.approx(1e9 * (1 + 0.1 * 0.025), rel=1e-9)


def test_one_more_cell_lowers_the_frequency_by_one_fine_step():
    analog = Analog(synthetic())
    low = analog.code_frequency(1, 32, 127, 1)
    high = analog.code_frequency(1, 32, 127, 2)
    assert 1 / high - 1 / low == pytest.approx(0.7e-12, rel=1e-9)


@pytest.mark.parametrize("p", [2, 3, 5])
def test_divider_counts_its_modulus(p):
    analog = Analog(synthetic())
    edges = []
    for index, result in enumerate(open_loop(analog, 60, p=p)):
        edges += [index * 10e-9 + edge for edge in result.divider_edges]
    spacing = np.diff(edges[3:])
    assert spacing == pytest.approx((8 + p) * 1e-9, rel=1e-9)


def test_divider_takes_p_at_the_falling_edge():
    analog = Analog(synthetic())
    open_loop(analog, 5, p=2)
    edges = []
    for index, p in enumerate([3] * 8):
        result = analog.cycle(**CODES, p=p, pfd_enable=False)
        edges += [(index, edge) for edge in result.divider_edges]
    times = np.array([index * 10e-9 + edge for index, edge in edges])
    assert np.diff(times)[-3:] == pytest.approx(11e-9, rel=1e-9)


def test_divider_reset_holds_and_releases_after_six_ring_edges():
    analog = Analog(synthetic())
    held = open_loop(analog, 3, divider_reset=True)
    assert all(result.divider_edges == () for result in held)
    first = open_loop(analog, 1)[0].divider_edges[0]
    assert 5e-9 + 0.3e-9 < first <= 6e-9 + 0.3e-9 + 1e-15


@pytest.mark.parametrize("error, sign", [(2e-9, 1), (-2e-9, -1), (0.5e-9, 1), (-0.5e-9, -1)])
def test_pump_acts_against_the_error(error, sign):
    params = synthetic()
    trajectory = figures.phase_step_response(params, 10.0, [10] * 400, error)
    assert trajectory[0] == pytest.approx(error, abs=1e-12)
    assert sign * trajectory[1] < sign * trajectory[0]
    assert abs(trajectory[-1]) < 5e-12
    assert np.all(np.isfinite(trajectory))


def test_phase_step_response_scales_with_the_step():
    params = synthetic()
    small = figures.phase_step_response(params, 10.0, [10] * 30, 1e-9)
    large = figures.phase_step_response(params, 10.0, [10] * 30, 2e-9)
    assert large[5] / small[5] == pytest.approx(2.0, rel=0.05)


def test_sequence_run_follows_the_given_modulators():
    params = synthetic()
    codes = figures.Codes(1, 32, 128 << 8 | 37)
    moduli = mash.divider_moduli(10, 512, 120) + 8
    fine, dith = mash.fine_dither(codes.fine_word, 121)
    stepped = figures.step_run(params, 10 + 512 / 65536, moduli, 1e-9, codes)
    given = figures.sequence_run(params, codes, np.concatenate([[moduli[0]], moduli]), fine, dith, 1e-9)
    assert np.array_equal(given, stepped)
    late = figures.sequence_run(params, codes, np.concatenate([[moduli[0]] * 2, moduli[:-1]]), fine, dith, 1e-9)
    assert np.max(np.abs(late[:, kernel.OUT_PHASE_ERROR] - stepped[:, kernel.OUT_PHASE_ERROR])) > 0.3e-9


def test_sequence_run_refuses_sequences_of_unequal_length():
    with pytest.raises(ValueError):
        figures.sequence_run(synthetic(), figures.Codes(1, 32, 128 << 8), [10] * 10, [127] * 9, [1] * 10, 1e-9)


def test_phase_step_response_refuses_a_bad_start():
    with pytest.raises(ValueError):
        figures.phase_step_response(synthetic(), 10.0, [10] * 10, 6e-9)
    with pytest.raises(ValueError):
        figures.phase_step_response(synthetic(), 10.0, [7] * 10, 1e-9)


@pytest.mark.parametrize("error, wide", [(4e-9, True), (-4e-9, True), (2.5e-9, False), (-2.5e-9, False)])
def test_wide_follows_the_pulse_length(error, wide):
    out = figures.step_run(synthetic(), 10.0, [10] * 2, error)
    assert out[0, kernel.OUT_PHASE_ERROR] == pytest.approx(error, abs=1e-12)
    assert bool(out[0, kernel.OUT_WIDE]) is wide


def test_hold_pulls_the_filter_to_vmid():
    analog = Analog(synthetic())
    analog.set_voltages(1.2, 1.2)
    result = open_loop(analog, 1, hold=True)[0]
    assert result.hi is True
    for _ in range(1000):
        result = analog.cycle(**CODES, p=2, pfd_enable=False, hold=True)
    assert result.vc1 == pytest.approx(0.9, abs=1e-3)
    assert result.vctrl == pytest.approx(0.9, abs=1e-3)
    assert (result.hi, result.lo) == (False, False)


def test_window_comparator_has_hysteresis():
    analog = Analog(synthetic())

    def at(level):
        analog.set_voltages(level, level)
        return open_loop(analog, 1)[0]

    assert (at(0.963).hi, at(0.967).hi, at(0.958).hi, at(0.950).hi) == (False, True, True, False)
    assert (at(0.837).lo, at(0.833).lo, at(0.842).lo, at(0.850).lo) == (False, True, True, False)


def test_filter_holds_its_charge_without_current():
    analog = Analog(synthetic())
    analog.set_voltages(1.0, 0.8, 1.1)
    for _ in range(2000):
        result = open_loop(analog, 1)[0]
    total = 0.4e-12 * 1.1 + 25e-12 * 0.8 + 0.6e-12 * 1.0
    assert result.vc1 == pytest.approx(total / 26e-12, abs=1e-4)


def test_filter_matrix_keeps_charge():
    matrix = filter_matrix(synthetic()["filter"], 0)
    capacitance = np.array([0.4e-12, 25e-12, 0.6e-12])
    assert capacitance @ matrix == pytest.approx(np.zeros(3), abs=1e-6)


@pytest.mark.parametrize("name, value", [("fine", 256), ("mim", 4), ("dith", -1), ("p", 8)])
def test_codes_out_of_range_fail(name, value):
    codes = dict(CODES, p=2)
    codes[name] = value
    with pytest.raises(ValueError):
        Analog(synthetic()).cycle(**codes)


def test_phase_error_sign_follows_the_divider():
    params = synthetic()
    late = figures.phase_step_response(params, 10.0, [10] * 3, 1e-9)
    early = figures.phase_step_response(params, 10.0, [10] * 3, -1e-9)
    assert late[0] > 0 > early[0]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_either_order(order):
    corners = dict(list({9.0: (2.4e6, 0.9), 10.0: (1.3e6, 2.1), 12.0: (4.0e6, 1.2)}.items())[::order])
    assert figures.worst_bandwidth(corners)[0] == 10.0
    assert figures.worst_peaking(corners)[0] == 10.0
    wide = dict(list({9.0: (2.4e6, 0.9), 10.0: (1.3e6, 2.1), 12.0: (5.5e6, 1.2)}.items())[::order])
    assert figures.worst_bandwidth(wide)[0] == 12.0
    errors = dict(list({0: 0.5, 1: -1.5, 2: 1.2}.items())[::order])
    assert figures.worst_magnitude(errors) == (1, -1.5)


def test_bandwidth_of_the_planned_loop():
    corners, unreached = figures.loop_corners(synthetic(), channels=(10.0,))
    bandwidth, peaking = corners[10.0]
    assert unreached == []
    assert 2.0e6 < bandwidth < 2.8e6
    assert 0.5 < peaking < 1.5


def test_bandwidth_follows_the_pump_current():
    low = figures.loop_corners(synthetic(pump__up_a=[50e-6, 50e-6, 50e-6, 0.0],
                                         pump__dn_a=[0.0, 50e-6, 50e-6, 50e-6]), channels=(10.0,))[0][10.0][0]
    high = figures.loop_corners(synthetic(), channels=(10.0,))[0][10.0][0]
    assert 1.5 < high / low < 2.5


def test_channel_out_of_reach_is_listed():
    corners, unreached = figures.loop_corners(synthetic(), channels=(10.0, 40.0))
    assert list(corners) == [10.0]
    assert unreached == [40.0]
    with pytest.raises(figures.OutOfReach):
        figures.worst_spur(synthetic(), channels=(40.0,))


def test_sideband_of_the_model_matches_fm():
    error, measured, expected, step = figures.fine_sideband(synthetic())
    assert abs(error) < 0.1
    assert step == pytest.approx(1e9 ** 2 * 0.7e-12, rel=0.01)
    assert expected == pytest.approx(20 * np.log10(step / (np.pi * 25e6)))


def test_spur_grows_with_pump_mismatch():
    params = synthetic()
    clean = figures.channel_spur(params, 10 + 1 / 128, settle=800, cycles=4096)[1]
    skewed = figures.channel_spur(params.with_pump_mismatch(0.08), 10 + 1 / 128, settle=800, cycles=4096)[1]
    assert skewed > clean + 3


# control pole

def test_control_pole_lags_the_ring_behind_vctrl():
    tau = 20e-9
    analog = Analog(synthetic(ring__control_tau_s=tau))
    analog.set_voltages(1.0, 1.0)
    analog.state[kernel.VLAG] = 0.9
    found = [result.frequency_hz for result in open_loop(analog, 3)]
    lag = 0.1 * (1 - np.exp(-10e-9 * np.arange(1, 4) / tau))
    assert found == pytest.approx(1e9 * (1 + 0.025 * lag), rel=1e-9)


def test_control_pole_delays_the_ring_phase():
    # the phase lost over a step is the lag's area, kvco * dv * tau (1 - exp(-t / tau)) cycles
    tau = 20e-9
    rows = np.zeros((5, 8), dtype=np.int64)
    rows[:] = [CODES["mim"], CODES["mid"], CODES["fine"], CODES["dith"], 2, 0, 0, 0]
    phase = {}
    for name, value in (("lagged", tau), ("direct", 0.0)):
        analog = Analog(synthetic(ring__control_tau_s=value), samples_per_cycle=1)
        analog.set_voltages(1.0, 1.0)
        analog.state[kernel.VLAG] = 0.9
        _, _, samples = analog.run(rows)
        phase[name] = samples[4, 0] - samples[0, 0]
    lost = 1e9 * 0.025 * 0.1 * tau * (1 - np.exp(-40e-9 / tau))
    # each end of count shortens its step on the rate at the step's start, a few fs off while the ring's rate moves
    assert phase["direct"] - phase["lagged"] == pytest.approx(lost, rel=1e-4)


def test_control_pole_in_the_linear_loop():
    tau = 30e-9
    frequency = np.logspace(5, 8, 301)
    direct = figures.linear_loop(synthetic(), 10.0, frequency)
    lagged = figures.linear_loop(synthetic(ring__control_tau_s=tau), 10.0, frequency)
    assert lagged.open_loop == pytest.approx(direct.open_loop / (1 + 2j * np.pi * frequency * tau), rel=1e-9)
    _, magnitude = figures.closed_loop(synthetic(ring__control_tau_s=tau), 10.0, frequency)
    expected = lagged.open_loop / (1 + lagged.open_loop)
    assert magnitude == pytest.approx(20 * np.log10(np.abs(expected)), abs=1e-9)
    # a pole near the bandwidth takes phase margin, so the peaking grows
    assert spectrum_peak(synthetic(ring__control_tau_s=tau)) > spectrum_peak(synthetic()) + 0.3


def spectrum_peak(params):
    return figures.spectrum.response_corners(*figures.closed_loop(params, 10.0))[1]


def test_a_control_pole_on_a_filter_pole_is_refused():
    params = synthetic()
    rates = np.linalg.eigvals(filter_matrix(params["filter"], 0))
    with pytest.raises(ValueError, match="coincides"):
        Analog(synthetic(ring__control_tau_s=float(-1 / rates.real.min())))
