import numpy as np
import pytest

from khatune import measure, ringmeasure
from khatune.measure import MeasureError


def square(frequency, stop, step=1e-12, delay=0.0):
    time = np.arange(0, stop, step)
    value = np.where(np.sin(2 * np.pi * frequency * (time - delay)) > 0, 1.8, 0.0)
    return time, value


# segment frequency

def test_segment_frequency_of_a_square_wave():
    time, value = square(1.0e9, 40e-9)
    edges = measure.rising_edges(time, value, 0.54, 1.26)
    assert ringmeasure.segment_frequency(edges, 5e-9, 35e-9, 10) == pytest.approx(1.0e9, rel=1e-4)


def test_segment_frequency_uses_whole_periods_only():
    edges = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 4.5]) * 1e-9
    # five periods in the window, rounded down to four when counted in pairs
    assert ringmeasure.segment_frequency(edges, 0, 5e-9, 2, multiple=2) == pytest.approx(1e9)
    assert ringmeasure.segment_frequency(edges, 0, 5e-9, 2) == pytest.approx(5 / 4.5e-9)


def test_segment_frequency_averages_a_load_that_alternates():
    periods = np.tile([1.002e-9, 0.998e-9], 10)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    odd = edges[:20]
    assert ringmeasure.segment_frequency(odd, 0, 1, 4, multiple=2) == pytest.approx(1e9, rel=1e-12)
    assert ringmeasure.segment_frequency(odd, 0, 1, 4) != pytest.approx(1e9, rel=1e-5)


def test_segment_frequency_fails_on_a_short_window():
    edges = np.array([0.0, 1.0, 2.0]) * 1e-9
    with pytest.raises(MeasureError):
        ringmeasure.segment_frequency(edges, 0, 3e-9, 4)


def test_segment_frequency_fails_on_garbled_edges():
    with pytest.raises(MeasureError):
        ringmeasure.segment_frequency(np.array([0.0, 2e-9, 1e-9, 3e-9]), 0, 4e-9, 1)
    with pytest.raises(MeasureError):
        ringmeasure.segment_frequency(np.array([0.0, np.nan, 3e-9]), 0, 4e-9, 1)
    with pytest.raises(MeasureError):
        ringmeasure.segment_frequency(np.arange(10) * 1e-9, 5e-9, 5e-9, 1)


def test_truncated_waveform_gives_too_few_periods():
    time, value = square(1.0e9, 40e-9)
    cut = time < 12e-9
    edges = measure.rising_edges(time[cut], value[cut], 0.54, 1.26)
    with pytest.raises(MeasureError):
        ringmeasure.segment_frequency(edges, 5e-9, 35e-9, 10)


def test_settle_sees_a_frequency_that_moves_and_its_sign():
    periods = np.concatenate([np.full(20, 1.001e-9), np.full(20, 1.0e-9)])
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    rising = ringmeasure.settle_ppm(edges, 0, edges[-1], 4)
    assert rising == pytest.approx(1000, rel=0.01)
    falling = ringmeasure.settle_ppm(edges[-1] - edges[::-1], 0, edges[-1], 4)
    assert falling == pytest.approx(-1000, rel=0.01)


# band overlap

def test_overlap_of_two_codes():
    # codes 1.000 and 0.990 GHz at vmid, each spanning 0.02 GHz: overlap 0.010 GHz, step 0.010 GHz
    low, centre, high = [0.990e9, 0.980e9], [1.000e9, 0.990e9], [1.010e9, 1.000e9]
    assert ringmeasure.overlap_pct(low, centre, high) == pytest.approx([100.0])


def test_overlap_picks_each_pair_and_is_order_free():
    low = np.array([0.995e9, 0.985e9, 0.980e9])
    centre = np.array([1.000e9, 0.990e9, 0.984e9])
    high = np.array([1.005e9, 0.995e9, 0.988e9])
    forward = ringmeasure.overlap_pct(low, centre, high)
    assert forward == pytest.approx([0.0, 100 * (0.988 - 0.985) / 0.006])
    backward = ringmeasure.overlap_pct(low[::-1], centre[::-1], high[::-1])
    assert backward == pytest.approx(forward[::-1])
    assert min(forward) == min(backward) == pytest.approx(0.0, abs=1e-9)


def test_overlap_is_negative_for_a_gap():
    low, centre, high = [0.999e9, 0.980e9], [1.000e9, 0.981e9], [1.001e9, 0.982e9]
    assert ringmeasure.overlap_pct(low, centre, high)[0] == pytest.approx(-100 * 0.017 / 0.019)


def test_overlap_fails_on_a_swapped_control_voltage():
    low, centre, high = [1.010e9, 1.000e9], [1.000e9, 0.990e9], [0.990e9, 0.980e9]
    with pytest.raises(MeasureError):
        ringmeasure.overlap_pct(low, centre, high)


def test_overlap_fails_on_missing_or_equal_codes():
    with pytest.raises(MeasureError):
        ringmeasure.overlap_pct([0.99e9], [1.0e9], [1.01e9])
    with pytest.raises(MeasureError):
        ringmeasure.overlap_pct([0.99e9, 0.98e9], [1.0e9, 0.99e9], [1.01e9])
    with pytest.raises(MeasureError):
        ringmeasure.overlap_pct([0.99e9, 0.99e9], [1.0e9, 1.0e9], [1.01e9, 1.01e9])


# fine steps and carries

def ideal_array(codes, base_period=1.0e-9, lsb=0.75e-12, carry=None, carry_error=0.0):
    """Frequencies of an array whose codes add lsb of period each, with one carry off by carry_error LSB."""
    periods = {code: base_period + code * lsb + (carry_error * lsb if carry is not None and code >= carry else 0)
               for code in codes}
    return {code: 1 / period for code, period in periods.items()}


def test_fine_steps_of_an_ideal_array():
    frequencies = ideal_array([0, 1, 2, 127, 128, 252, 253])
    steps = ringmeasure.fine_steps(frequencies)
    assert set(steps) == {1, 2, 128, 253}
    assert steps[1] == pytest.approx(1e9 - 1 / 1.00075e-9, rel=1e-9)
    assert steps[1] == pytest.approx(0.749e6, rel=2e-3)
    # the frequency step shrinks as f squared towards the slow end
    assert steps[253] < steps[1]


def test_fine_steps_fail_without_neighbours():
    with pytest.raises(MeasureError):
        ringmeasure.fine_steps({0: 1e9, 2: 0.99e9})
    with pytest.raises(MeasureError):
        ringmeasure.fine_steps({})
    with pytest.raises(MeasureError):
        ringmeasure.fine_steps({0: 1e9, 1: float("nan")})


def test_carry_error_of_a_known_carry_and_its_sign():
    codes = [1, 2, 127, 128, 253]
    slow = ringmeasure.carry_errors(ideal_array(codes, carry=128, carry_error=0.5), 1, 253)
    # the mean step includes the carry's extra half LSB
    lsb = (252 + 0.5) / 252
    assert slow[128] == pytest.approx(1.5 / lsb - 1, rel=1e-6)
    assert slow[2] == pytest.approx(1 / lsb - 1, rel=1e-6)
    fast = ringmeasure.carry_errors(ideal_array(codes, carry=128, carry_error=-0.5), 1, 253)
    assert fast[128] < 0 < slow[128]


def test_carry_error_is_zero_for_an_ideal_array():
    errors = ringmeasure.carry_errors(ideal_array([1, 2, 63, 64, 127, 128, 253]), 1, 253)
    assert max(abs(error) for error in errors.values()) < 1e-6


def test_carry_error_fails_on_an_array_that_runs_backwards_or_lacks_an_end():
    backwards = {code: 1 / (1e-9 - code * 0.75e-12) for code in (1, 2, 253)}
    with pytest.raises(MeasureError):
        ringmeasure.carry_errors(backwards, 1, 253)
    with pytest.raises(MeasureError):
        ringmeasure.carry_errors(ideal_array([1, 2, 127]), 1, 253)


def test_fine_lsb_period():
    assert ringmeasure.fine_lsb_period(ideal_array([1, 253]), 1, 253) == pytest.approx(0.75e-12, rel=1e-9)


# drift and reach

def test_spread_of_a_straight_line_is_its_end_difference():
    spread, lowest = ringmeasure.quadratic_spread([-40, 27, 125], [1.0, 1.67, 2.65], -40, 125)
    assert spread == pytest.approx(1.65)
    assert lowest == pytest.approx(1.0)


def test_spread_includes_a_vertex_inside_the_range():
    # 1 + ((t - 42.5) / 82.5)^2 is 2 at both ends and 1 at 42.5 C: the ends alone give zero
    curve = lambda t: 1 + ((t - 42.5) / 82.5) ** 2  # noqa: E731
    temperatures = [-40, 27, 125]
    spread, lowest = ringmeasure.quadratic_spread(temperatures, [curve(t) for t in temperatures], -40, 125)
    assert spread == pytest.approx(1.0)
    assert lowest == pytest.approx(1.0)
    inverted, _ = ringmeasure.quadratic_spread(temperatures, [-curve(t) for t in temperatures], -40, 125)
    assert inverted == pytest.approx(1.0)


def test_spread_does_not_depend_on_point_order():
    forward = ringmeasure.quadratic_spread([-40, 27, 125], [1.0, 1.2, 1.1], -40, 125)
    backward = ringmeasure.quadratic_spread([125, 27, -40], [1.1, 1.2, 1.0], -40, 125)
    assert forward == pytest.approx(backward)


def test_spread_fails_on_bad_points():
    with pytest.raises(MeasureError):
        ringmeasure.quadratic_spread([-40, 27], [1.0, 1.1], -40, 125)
    with pytest.raises(MeasureError):
        ringmeasure.quadratic_spread([-40, 27, 27], [1.0, 1.1, 1.2], -40, 125)
    with pytest.raises(MeasureError):
        ringmeasure.quadratic_spread([-40, 27, 125], [1.0, float("nan"), 1.2], -40, 125)


def test_drift_pct_of_a_five_percent_ramp():
    temperatures = [-40, 27, 125]
    frequencies = [1.05e9 - 0.05e9 * (t + 40) / 165 for t in temperatures]
    assert ringmeasure.drift_pct(temperatures, frequencies) == pytest.approx(5.0)


def test_reach_and_its_sign():
    up, down = ringmeasure.fine_reach(1.0e9, 1.1e9, 0.95e9)
    assert up == pytest.approx(10.0)
    assert down == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        ringmeasure.fine_reach(1.0e9, 0.95e9, 1.1e9)


def test_reach_over_drift_takes_the_smaller_direction_either_way():
    assert ringmeasure.reach_over_drift(1.0e9, 1.1e9, 0.95e9, 2.5) == pytest.approx(2.0)
    assert ringmeasure.reach_over_drift(1.0e9, 1.05e9, 0.9e9, 2.5) == pytest.approx(2.0)
    assert ringmeasure.reach_over_drift(1.0e9, 1.05e9, 0.9e9, 5.0) == pytest.approx(1.0)


def test_reach_over_drift_fails_on_no_drift():
    with pytest.raises(MeasureError):
        ringmeasure.reach_over_drift(1.0e9, 1.05e9, 0.9e9, 0.0)


# held periods and time steps at switches

def test_held_period_takes_whole_pairs_after_the_skip():
    periods = np.concatenate([[2e-9, 1.5e-9], np.tile([1.002e-9, 0.998e-9], 4)])
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    assert ringmeasure.held_period(edges, 2, 4) == pytest.approx(1e-9, rel=1e-12)
    assert ringmeasure.held_period(edges, 0, 4) > 1.2e-9


def test_held_period_fails_on_too_few_edges_or_an_odd_count():
    edges = np.arange(6) * 1e-9
    with pytest.raises(MeasureError):
        ringmeasure.held_period(edges, 2, 4)
    with pytest.raises(MeasureError):
        ringmeasure.held_period(np.arange(20) * 1e-9, 2, 3)
    with pytest.raises(MeasureError):
        ringmeasure.held_period(np.array([0.0, 2e-9, 1e-9, 3e-9, 4e-9]), 0, 2)


def switched_edges(switches, step, stop, periods=(1.0e-9, 1.0006e-9), alternate=1e-12, jitter=0.0, drift=0.0):
    """Rising edges of a ring whose period toggles at each switch between two values and whose time jumps by step
    there, with a load that lengthens and shortens alternate cycles by alternate. The period grows by drift a
    second."""
    rng = np.random.default_rng(7)
    edges, phase, now, state = [], 0.0, 0.0, 0
    bounds = list(switches) + [stop]
    for bound in bounds:
        while True:
            period = periods[state] * (1 + drift * now)
            following = (len(edges) - phase) * period + now
            if following > bound:
                break
            edges.append(following)
            phase, now = len(edges) - 1.0, following
        phase += (bound - now) / (periods[state] * (1 + drift * now))
        now = bound
        if bound < stop:
            phase -= step / periods[1 - state]
            state = 1 - state
    edges = np.array(edges)
    edges += alternate * (-1.0) ** np.arange(len(edges)) + jitter * rng.standard_normal(len(edges))
    return edges


SWITCHES = 20.37e-9 + 10e-9 * np.arange(6) + 1e-9 * np.array([0, 0, 0.618, 0.618, 0.236, 0.236])


@pytest.mark.parametrize("step", [0.0, 0.9e-12, -0.9e-12, 2e-12])
def test_switch_steps_recover_a_known_step_and_its_sign(step):
    edges = switched_edges(SWITCHES, step, 90e-9)
    found = ringmeasure.switch_steps(edges, SWITCHES, 12e-9, 90e-9, 2e-9)
    assert found == pytest.approx(np.full(6, step), abs=0.01e-12)


def test_switch_steps_follow_short_slots_on_a_drifting_ring():
    switches = 15.37e-9 + 5e-9 * np.arange(16) + np.arange(16) * 1e-9 / 16
    for step in (0.0, 0.9e-12, -1.8e-12):
        edges = switched_edges(switches, step, 100e-9, drift=2e3)
        found = ringmeasure.switch_steps(edges, switches, 8e-9, 100e-9, 1.5e-9, least=3)
        assert found == pytest.approx(np.full(16, step), abs=0.005e-12)


def test_switch_steps_average_edge_noise_over_pairs():
    edges = switched_edges(SWITCHES, 0.5e-12, 90e-9, jitter=0.02e-12)
    assert np.mean(ringmeasure.switch_steps(edges, SWITCHES, 12e-9, 90e-9, 2e-9)) == pytest.approx(
        0.5e-12, abs=0.05e-12)


def test_switch_steps_fail_on_a_truncated_run():
    edges = switched_edges(SWITCHES, 0.5e-12, 90e-9)
    with pytest.raises(MeasureError):
        ringmeasure.switch_steps(edges[edges < 82e-9], SWITCHES, 12e-9, 90e-9, 2e-9)
    with pytest.raises(MeasureError):
        ringmeasure.switch_steps(edges[edges < 60e-9], SWITCHES, 12e-9, 90e-9, 2e-9)


def test_switch_steps_fail_on_garbled_input():
    edges = switched_edges(SWITCHES, 0.5e-12, 90e-9)
    with pytest.raises(MeasureError):
        ringmeasure.switch_steps(edges[::-1], SWITCHES, 12e-9, 90e-9, 2e-9)
    with pytest.raises(MeasureError):
        ringmeasure.switch_steps(edges, SWITCHES[::-1], 12e-9, 90e-9, 2e-9)
    with pytest.raises(MeasureError):
        ringmeasure.switch_steps(edges, SWITCHES, 30e-9, 90e-9, 2e-9)


def test_phase_mean_weighs_the_cycle_evenly():
    phases = np.array([0.0, 0.05, 0.1, 0.15, 0.5, 0.75])
    steps = np.where(phases < 0.3, -4e-12, 2e-12)
    found = ringmeasure.phase_mean(steps, phases)
    # the step is -4 ps over about a third of the cycle and 2 ps over the rest
    assert -1.5e-12 < found < 0.5e-12
    assert np.mean(steps) < -1.9e-12
    assert ringmeasure.phase_mean(steps[::-1], phases[::-1]) == pytest.approx(found)
    cosine = 1e-12 + 3e-12 * np.cos(2 * np.pi * np.arange(8) / 8)
    assert ringmeasure.phase_mean(cosine, np.arange(8) / 8) == pytest.approx(1e-12, rel=1e-9)


def test_phase_mean_fails_on_a_bare_half_cycle_or_bad_phases():
    with pytest.raises(MeasureError):
        ringmeasure.phase_mean([1e-12, 2e-12, 3e-12], [0.0, 0.1, 0.2])
    with pytest.raises(MeasureError):
        ringmeasure.phase_mean([1e-12, 2e-12], [0.0, 1.5])
    with pytest.raises(MeasureError):
        ringmeasure.phase_mean([1e-12, 2e-12], [0.0])


def test_switch_phases_of_a_known_train():
    edges = np.arange(20) * 1e-9
    assert ringmeasure.switch_phases(edges, [2.25e-9, 7.9e-9]) == pytest.approx([0.25, 0.9])
    with pytest.raises(MeasureError):
        ringmeasure.switch_phases(edges, [25e-9])
