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


def test_either_edge_takes_the_sign_with_more_whole_periods():
    # 1 GHz with its rising edges on whole ns and its falling edges between them
    rising = np.arange(0, 10) * 1e-9
    falling = rising + 0.5e-9
    # from 0.3 ns the falling edges give two periods by 2.5 ns, the rising ones only one
    assert ringmeasure.either_edge_frequency(rising, falling, 0.3e-9, 2.6e-9, 2) == pytest.approx(1e9)
    assert ringmeasure.either_edge_frequency(falling, rising, 0.3e-9, 2.6e-9, 2) == pytest.approx(1e9)
    with pytest.raises(MeasureError):
        ringmeasure.segment_frequency(rising, 0.3e-9, 2.6e-9, 2)


def test_either_edge_keeps_a_count_in_pairs_and_picks_the_right_sign():
    # the falling edges run at 1.25 GHz: they win only where they hold more whole pairs
    rising = np.arange(0, 10) * 1e-9
    falling = 0.1e-9 + np.arange(0, 12) * 0.8e-9
    assert ringmeasure.either_edge_frequency(rising, falling, 0.05e-9, 4.2e-9, 4, multiple=2) == pytest.approx(1.25e9)
    assert ringmeasure.either_edge_frequency(falling, rising, 0.05e-9, 4.2e-9, 4, multiple=2) == pytest.approx(1.25e9)
    assert ringmeasure.either_edge_frequency(rising, falling, 0.0, 2.05e-9, 2, multiple=2) == pytest.approx(1e9)


def test_either_edge_fails_on_short_or_garbled_edges():
    rising = np.arange(0, 3) * 1e-9
    with pytest.raises(MeasureError):
        ringmeasure.either_edge_frequency(rising, rising + 0.5e-9, 0.2e-9, 2.2e-9, 2)
    with pytest.raises(MeasureError):
        ringmeasure.either_edge_frequency(rising, np.array([2e-9, 1e-9, 3e-9]), 0, 3e-9, 1)
    with pytest.raises(MeasureError):
        ringmeasure.either_edge_frequency(rising, np.array([0.5e-9, np.nan]), 0, 3e-9, 1)
    with pytest.raises(MeasureError):
        ringmeasure.either_edge_frequency(rising, rising + 0.5e-9, 3e-9, 3e-9, 1)
    with pytest.raises(MeasureError):
        ringmeasure.either_edge_frequency([], [], 0, 3e-9, 1)


def test_either_edge_settle_compares_the_halves_of_the_count():
    # four periods of 1.0 ns, then four of 0.998 ns, on the falling edges; the rising ones hold too few
    periods = np.concatenate([np.full(4, 1.0e-9), np.full(4, 0.998e-9)])
    falling = np.concatenate([[0.1e-9], 0.1e-9 + np.cumsum(periods)])
    rising = falling[::3] + 0.5e-9
    faster = ringmeasure.either_edge_settle_ppm(rising, falling, 0, 9e-9, 8, multiple=2)
    assert faster == pytest.approx(1e6 * (1.0 / 0.998 - 1), rel=1e-6)
    slower = ringmeasure.either_edge_settle_ppm(falling, rising, 0, 9e-9, 8, multiple=2)
    assert slower == pytest.approx(faster)
    reversed_edges = falling[-1] + 0.1e-9 - falling[::-1]
    assert ringmeasure.either_edge_settle_ppm(reversed_edges, rising, 0, 9e-9, 8, 2) == pytest.approx(
        1e6 * (0.998 / 1.0 - 1), rel=1e-6)


def test_either_edge_settle_fails_on_a_short_or_odd_count():
    edges = np.arange(0, 6) * 1e-9
    with pytest.raises(MeasureError):
        ringmeasure.either_edge_settle_ppm(edges, edges + 0.5e-9, 0, 5.2e-9, 8, 2)
    with pytest.raises(MeasureError):
        ringmeasure.either_edge_settle_ppm(edges, edges + 0.5e-9, 0, 5.2e-9, 6, 2)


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


# band cover

def band(slowest, fastest, codes=65, span=0.02):
    """A band whose codes run from fastest down to slowest at vmid, each reaching span either way with vctrl."""
    centre = np.linspace(fastest, slowest, codes)
    return centre * (1 - span), centre, centre * (1 + span)


def test_code_ranges_follow_either_sign_of_the_control_voltage():
    low, centre, high = band(0.9e9, 1.1e9, codes=3)
    rising = ringmeasure.code_ranges(low, centre, high)
    falling = ringmeasure.code_ranges(high, centre, low)
    assert rising == pytest.approx(falling)
    assert rising[0] == pytest.approx([1.1e9 * 0.98, 1.1e9 * 1.02])


def test_code_ranges_fail_on_mixed_signs_or_garbled_codes():
    low, centre, high = band(0.9e9, 1.1e9, codes=3)
    low[1], high[1] = high[1], low[1]
    with pytest.raises(MeasureError):
        ringmeasure.code_ranges(low, centre, high)
    with pytest.raises(MeasureError):
        ringmeasure.code_ranges([0.98e9, np.nan], [1.0e9, 0.99e9], [1.02e9, 1.01e9])
    with pytest.raises(MeasureError):
        ringmeasure.code_ranges([0.98e9], [1.0e9, 0.99e9], [1.02e9, 1.01e9])
    with pytest.raises(MeasureError):
        ringmeasure.code_ranges([], [], [])


def test_cover_gap_of_bands_that_overlap_is_zero():
    bands = [band(1.05e9, 1.4e9), band(0.85e9, 1.1e9)]
    assert ringmeasure.cover_gap_pct(bands, 0.9e9, 1.2e9) == 0.0


def test_cover_gap_of_a_known_gap():
    # the slow band tops out at 1.0 * 1.02 GHz and the fast one starts at 1.1 * 0.98 GHz
    bands = [band(1.1e9, 1.4e9), band(0.8e9, 1.0e9)]
    low, high = 1.0e9 * 1.02, 1.1e9 * 0.98
    assert ringmeasure.cover_gap_pct(bands, 0.9e9, 1.2e9) == pytest.approx(200 * (high - low) / (high + low))
    assert ringmeasure.cover_gap_pct(bands, 0.9e9, 1.2e9) == pytest.approx(5.53, abs=0.01)


def test_cover_gap_counts_the_channel_ends():
    # nothing reaches below 0.95 * 0.98 GHz, so 0.9 to 0.931 GHz is a gap
    bands = [band(0.95e9, 1.3e9)]
    assert ringmeasure.cover_gap_pct(bands, 0.9e9, 1.2e9) == pytest.approx(200 * 0.031 / 1.831, rel=1e-6)
    assert ringmeasure.cover_gap_pct(bands, 0.94e9, 1.2e9) == 0.0


def test_cover_gap_takes_the_wider_of_two_gaps_in_either_order():
    narrow = [band(1.12e9, 1.4e9), band(0.8e9, 1.06e9)]
    wide = [band(1.12e9, 1.4e9), band(0.8e9, 0.95e9)]
    three = [band(1.12e9, 1.4e9), band(0.98e9, 1.06e9, codes=4), band(0.8e9, 0.9e9)]
    upper = 200 * (1.12e9 * 0.98 - 1.06e9 * 1.02) / (1.12e9 * 0.98 + 1.06e9 * 1.02)
    lower = 200 * (0.98e9 * 0.98 - 0.9e9 * 1.02) / (0.98e9 * 0.98 + 0.9e9 * 1.02)
    assert ringmeasure.cover_gap_pct(three, 0.8e9, 1.3e9) == pytest.approx(max(upper, lower))
    assert ringmeasure.cover_gap_pct(three[::-1], 0.8e9, 1.3e9) == pytest.approx(max(upper, lower))
    assert ringmeasure.cover_gap_pct(wide, 0.9e9, 1.2e9) > ringmeasure.cover_gap_pct(narrow, 0.9e9, 1.2e9) > 0


def test_cover_gap_sees_a_gap_inside_a_band():
    low, centre, high = band(0.9e9, 1.2e9, codes=4, span=0.01)
    assert ringmeasure.cover_gap_pct([(low, centre, high)], 0.9e9, 1.2e9) > 5


def test_cover_gap_fails_on_garbled_input():
    with pytest.raises(MeasureError):
        ringmeasure.cover_gap_pct([], 0.9e9, 1.2e9)
    with pytest.raises(MeasureError):
        ringmeasure.cover_gap_pct([band(0.9e9, 1.2e9)], 1.2e9, 0.9e9)
    low, centre, high = band(0.9e9, 1.2e9)
    with pytest.raises(MeasureError):
        ringmeasure.cover_gap_pct([(low, centre, high[:-1])], 0.9e9, 1.2e9)
    with pytest.raises(MeasureError):
        ringmeasure.cover_gap_pct([(low, centre, np.full_like(high, np.inf))], 0.9e9, 1.2e9)


# retry between neighbouring bands

def test_retry_gap_of_bands_that_reach_past_each_other_is_zero():
    fast, slow = band(0.95e9, 1.3e9), band(0.85e9, 1.15e9)
    # centres (code 32) at 1.125 and 1.0 GHz; each band reaches over the span between them
    assert ringmeasure.retry_gap_pct([fast, slow], 0.9e9, 1.2e9, 32) == 0.0


def test_retry_gap_of_a_known_case_at_the_channel_top():
    # as at ff: the faster band's slowest code sits above 1.2 GHz, so 1.2 GHz lies in the slower band alone
    fast, slow = band(1.25e9, 1.8e9), band(0.9e9, 1.24e9)
    slow_centre = slow[1][32]
    assert slow_centre == pytest.approx(1.07e9)
    expected = 200 * (1.2e9 - slow_centre) / (1.2e9 + slow_centre)
    assert ringmeasure.retry_gap_pct([fast, slow], 0.9e9, 1.2e9, 32) == pytest.approx(expected)
    assert ringmeasure.retry_gap_pct([slow, fast], 0.9e9, 1.2e9, 32) == pytest.approx(expected)
    # the cover alone sees no gap there
    assert ringmeasure.cover_gap_pct([fast, slow], 0.9e9, 1.2e9) == 0.0


def test_retry_gap_takes_the_wider_part_that_one_band_misses():
    # centres 1.15 and 0.95 GHz; the fast band misses 0.95 to 1.029 GHz and the slow band 1.071 to 1.15 GHz
    fast, slow = band(1.05e9, 1.25e9), band(0.85e9, 1.05e9)
    expected = 200 * (1.029e9 - 0.95e9) / (1.029e9 + 0.95e9)
    assert ringmeasure.retry_gap_pct([fast, slow], 0.9e9, 1.2e9, 32) == pytest.approx(expected)
    assert ringmeasure.retry_gap_pct([slow, fast], 0.9e9, 1.2e9, 32) == pytest.approx(expected)


def test_retry_gap_joins_the_parts_that_each_band_misses():
    # centres 1.175 and 0.925 GHz; the fast band misses up to 1.078 GHz and the slow band from 1.02 GHz
    fast, slow = band(1.1e9, 1.25e9), band(0.85e9, 1.0e9)
    low, high = 0.925e9, 1.175e9
    assert ringmeasure.retry_gap_pct([fast, slow], 0.9e9, 1.2e9, 32) == pytest.approx(200 * (high - low) / (high + low))
    assert ringmeasure.cover_gap_pct([fast, slow], 0.9e9, 1.2e9) == pytest.approx(200 * 0.058 / 2.098)


def test_retry_gap_takes_the_wider_pair_in_either_order():
    bands = [band(1.2e9, 1.6e9), band(1.0e9, 1.3e9), band(0.8e9, 1.02e9)]
    # centres 1.4, 1.15 and 0.91 GHz; the upper pair misses 1.15 to 1.176 GHz, the lower 1.0404 to 1.15 GHz
    upper = 200 * (1.2e9 * 0.98 - 1.15e9) / (1.2e9 * 0.98 + 1.15e9)
    lower = 200 * (1.15e9 - 1.02e9 * 1.02) / (1.15e9 + 1.02e9 * 1.02)
    assert lower > upper > 0
    assert ringmeasure.retry_gap_pct(bands, 0.9e9, 1.2e9, 32) == pytest.approx(lower)
    assert ringmeasure.retry_gap_pct(bands[::-1], 0.9e9, 1.2e9, 32) == pytest.approx(lower)
    assert ringmeasure.retry_gap_pct(bands[:2], 0.9e9, 1.2e9, 32) == pytest.approx(upper)
    assert ringmeasure.retry_gap_pct(bands[1:], 0.9e9, 1.2e9, 32) == pytest.approx(lower)


def test_retry_gap_outside_the_channels_is_zero():
    fast, slow = band(1.4e9, 1.8e9), band(1.25e9, 1.45e9)
    assert ringmeasure.retry_gap_pct([fast, slow], 0.9e9, 1.2e9, 32) == 0.0


def test_retry_gap_fails_on_garbled_input():
    fast, slow = band(0.95e9, 1.3e9), band(0.85e9, 1.15e9)
    with pytest.raises(MeasureError):
        ringmeasure.retry_gap_pct([fast], 0.9e9, 1.2e9, 32)
    with pytest.raises(MeasureError):
        ringmeasure.retry_gap_pct([fast, slow], 0.9e9, 1.2e9, 65)
    with pytest.raises(MeasureError):
        ringmeasure.retry_gap_pct([fast, fast], 0.9e9, 1.2e9, 32)
    with pytest.raises(MeasureError):
        ringmeasure.retry_gap_pct([fast, (slow[0], slow[1], slow[2] * np.nan)], 0.9e9, 1.2e9, 32)
    with pytest.raises(MeasureError):
        ringmeasure.retry_gap_pct([fast, (slow[0][:-1], slow[1][:-1], slow[2][:-1])], 0.9e9, 1.2e9, 64)


# control path

def control_record(tau, change=0.1, stop=45e-9, step_at=10e-9, source_tau=3e-9, gain=2.5e7, drift=2e12):
    """Edges of a 1 GHz ring whose frequency lags a drive by tau; the drive is a step through an RC of source_tau."""
    time = np.linspace(0, stop, 20001)
    source = np.where(time < step_at, 0.0, np.minimum((time - step_at) / 100e-12, 1.0)) * change
    drive = ringmeasure.first_order(time, source, source_tau)
    frequency = 1e9 + gain * ringmeasure.first_order(time, drive, tau) + drift * time
    phase = np.concatenate([[0.0], np.cumsum((frequency[1:] + frequency[:-1]) / 2 * np.diff(time))])
    edges = np.interp(np.arange(1, int(phase[-1])), phase, time)
    return time, drive, edges


@pytest.mark.parametrize("tau", [1e-9, 3e-9, 6e-9])
def test_control_tau_of_a_known_lag(tau):
    time, drive, edges = control_record(tau)
    found, gain, _ = ringmeasure.control_tau(time, drive, edges, 0, 45e-9)
    # the drive's own rc of 3 ns is not counted
    assert found == pytest.approx(tau, rel=0.02)
    assert gain == pytest.approx(2.5e7, rel=0.01)


def test_control_tau_of_a_step_down():
    time, drive, edges = control_record(3e-9, change=-0.1)
    found, gain, _ = ringmeasure.control_tau(time, drive, edges, 0, 45e-9)
    assert found == pytest.approx(3e-9, rel=0.02)
    assert gain == pytest.approx(2.5e7, rel=0.01)


def test_control_tau_of_a_truncated_record_fails():
    time, drive, edges = control_record(3e-9, stop=16e-9)
    with pytest.raises(MeasureError, match="time constants"):
        ringmeasure.control_tau(time, drive, edges, 0, 16e-9)


def test_control_tau_without_a_step_fails():
    time, drive, edges = control_record(3e-9, change=0.0)
    with pytest.raises(MeasureError, match="no step"):
        ringmeasure.control_tau(time, drive, edges, 0, 45e-9)


def test_control_tau_of_a_ring_that_does_not_follow_fails():
    time, drive, edges = control_record(3e-9, gain=0.0)
    with pytest.raises(MeasureError, match="residual"):
        ringmeasure.control_tau(time, drive, edges, 0, 45e-9)


def test_control_tau_of_garbled_edges_fails():
    time, drive, edges = control_record(3e-9)
    with pytest.raises(MeasureError):
        ringmeasure.control_tau(time, drive, edges[::-1], 0, 45e-9)
    with pytest.raises(MeasureError):
        ringmeasure.control_tau(time, drive[:-1], edges, 0, 45e-9)


def test_supply_sensitivity_of_the_drawn_ring_at_tt():
    # the drawn ring at tt, every code off, vctrl 0.9 V and a fixed 20 uA
    assert ringmeasure.supply_sensitivity(1.75, 1.4539e9, 1.85, 1.5826e9) == pytest.approx(84.77, abs=0.01)
    assert ringmeasure.supply_sensitivity(1.85, 1.5826e9, 1.75, 1.4539e9) == pytest.approx(84.77, abs=0.01)
    assert ringmeasure.supply_sensitivity(1.75, 1.5826e9, 1.85, 1.4539e9) == pytest.approx(-84.77, abs=0.01)


@pytest.mark.parametrize("arguments", [(1.8, 1e9, 1.8, 1.1e9), (1.75, 0.0, 1.85, 1e9), (1.75, float("nan"), 1.85, 1e9),
                                       (1.75, 1e9, float("nan"), 1e9)])
def test_supply_sensitivity_without_a_slope_fails(arguments):
    with pytest.raises(MeasureError):
        ringmeasure.supply_sensitivity(*arguments)


def test_acquire_ratio_takes_the_largest_step_and_the_least_reach():
    centre = np.array([1.00e9, 1.02e9, 1.03e9])
    low = centre * np.array([0.99, 0.98, 0.98])
    high = centre * np.array([1.02, 1.02, 1.005])
    ratio, step, reach = ringmeasure.acquire_ratio(low, centre, high)
    assert step == pytest.approx(100 * 0.02 / 1.01)
    assert reach == pytest.approx(0.5)
    assert ratio == pytest.approx((step / 2 + 0.2 + 0.1) / 0.5)
    assert ringmeasure.acquire_ratio(low[::-1], centre[::-1], high[::-1]) == pytest.approx((ratio, step, reach))


@pytest.mark.parametrize("low, centre, high", [
    ([0.99e9], [1e9], [1.01e9]),
    ([0.99e9, 1.0e9], [1e9, 1.01e9], [1.01e9]),
    ([0.99e9, 1.02e9], [1e9, 1.01e9], [1.01e9, 1.02e9]),
    ([0.99e9, float("nan")], [1e9, 1.01e9], [1.01e9, 1.02e9]),
])
def test_acquire_ratio_with_missing_or_garbled_codes_fails(low, centre, high):
    with pytest.raises(MeasureError):
        ringmeasure.acquire_ratio(low, centre, high)
