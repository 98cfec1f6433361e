import numpy as np
import pytest

from khatune import measure
from khatune.measure import MeasureError

VDD = 1.8


def square(edges_up, edges_down, stop, ramp=20e-12, step=5e-12):
    """A trapezoid wave whose mid-rail crossings are exactly the given times."""
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for up, down in zip(edges_up, edges_down):
        value += np.clip((time - up) / ramp + 0.5, 0, 1) - np.clip((time - down) / ramp + 0.5, 0, 1)
    return time, value * VDD


def clock(period, stop, delay=0.0, duty=0.5):
    ups = np.arange(delay + period, stop - period, period)
    return ups, square(ups, ups + duty * period, stop)


def edges(wave):
    return measure.rising_edges(*wave, 0.3 * VDD, 0.7 * VDD)


def test_edges_are_the_rising_crossings():
    ups, wave = clock(1e-9, 40e-9, delay=0.123e-9)
    found = edges(wave)
    assert len(found) == len(ups)
    assert np.max(np.abs(found - ups)) < 1e-15


def test_frequency_counts_rising_edges_only():
    _, wave = clock(1e-9, 100e-9)
    assert measure.frequency(edges(wave)) == pytest.approx(1e9, rel=1e-9)


def test_ripple_inside_the_band_is_no_edge():
    time = np.linspace(0, 10e-9, 5001)
    value = 0.9 + 0.2 * np.sin(2 * np.pi * 1e9 * time)
    assert len(measure.rising_edges(time, value, 0.3 * VDD, 0.7 * VDD)) == 0


def test_garbled_waveforms_fail():
    time, value = clock(1e-9, 20e-9)[1]
    with pytest.raises(MeasureError):
        measure.rising_edges(time[::-1], value, 0.5, 1.3)
    with pytest.raises(MeasureError):
        measure.rising_edges(time, value[:-3], 0.5, 1.3)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        measure.rising_edges(time, broken, 0.5, 1.3)
    with pytest.raises(MeasureError):
        measure.frequency(np.array([3e-9, 2e-9, 4e-9]))


def test_phase_error_sign_and_size():
    reference = np.arange(1, 300) * 10e-9
    late = measure.lock(reference, reference + 300e-12, 0.5e-6, 2.9e-6, 3e-6)
    early = measure.lock(reference + 300e-12, reference, 0.5e-6, 2.9e-6, 3e-6)
    assert late.locked and early.locked
    assert late.static_phase_error == pytest.approx(300e-12, abs=1e-15)
    assert early.static_phase_error == pytest.approx(-300e-12, abs=1e-15)


def test_frequency_error_decides_lock():
    reference = np.arange(1, 300) * 10e-9
    index = np.arange(1, 300)
    near = reference[0] + (index - 1) * 10e-9 * (1 + 50e-6)
    far = reference[0] + (index - 1) * 10e-9 * (1 + 200e-6)
    assert measure.lock(reference, near, 1.9e-6, 2.9e-6, 3e-6).locked
    result = measure.lock(reference, far, 1.9e-6, 2.9e-6, 3e-6)
    assert not result.locked
    assert result.period_error_ppm == pytest.approx(200, rel=1e-6)


def test_a_missing_divider_edge_is_a_slip():
    reference = np.arange(1, 300) * 10e-9
    divider = np.delete(reference + 100e-12, 250)
    result = measure.lock(reference, divider, 1.9e-6, 2.9e-6, 3e-6)
    assert result.slips == 1 and not result.locked


def test_an_extra_divider_edge_is_a_slip():
    reference = np.arange(1, 300) * 10e-9
    divider = np.sort(np.append(reference + 100e-12, reference[240] + 3e-9))
    result = measure.lock(reference, divider, 1.9e-6, 2.9e-6, 3e-6)
    assert result.slips == 1 and not result.locked


def test_a_phase_step_inside_the_window_is_not_settled():
    reference = np.arange(1, 300) * 10e-9
    divider = reference + np.where(reference > 2.4e-6, 200e-12, 0.0)
    result = measure.lock(reference, divider, 1.9e-6, 2.9e-6, 3e-6)
    assert not result.locked
    assert result.settle_change == pytest.approx(200e-12, rel=0.05)


def mash11(fraction, cycles, bits=16):
    first = second = 0
    last_carry = 0
    out = []
    for _ in range(cycles):
        first += fraction
        carry1, first = divmod(first, 1 << bits)
        second += first
        carry2, second = divmod(second, 1 << bits)
        out.append(carry1 + carry2 - last_carry)
        last_carry = carry2
    return np.array(out)


def test_fractional_divider_in_lock_reads_locked():
    """Divider edges of an ideal fractional-N lock carry the modulator's bounded phase error, which must not fail the decision."""
    fraction = 512
    ratio = 10 + fraction / 65536
    oscillator = 10e-9 / ratio
    modulus = 10 + mash11(fraction, 400)
    divider = 10e-9 + np.cumsum(modulus) * oscillator
    divider -= np.mean(divider - (np.arange(1, 401) + 1) * 10e-9)
    reference = (np.arange(1, 401) + 1) * 10e-9
    result = measure.lock(reference, divider, 3e-6, 4e-6, 4.1e-6)
    assert result.locked, result.reasons()
    assert abs(result.period_error_ppm) < 100
    assert abs(result.static_phase_error) < 1e-9


def test_window_past_the_waveform_fails():
    reference = np.arange(1, 300) * 10e-9
    with pytest.raises(MeasureError):
        measure.lock(reference, reference, 1.9e-6, 3.2e-6, 3e-6)


def test_power_of_a_known_supply():
    time = np.linspace(0, 1e-6, 100001)
    amps = 1e-3 + 0.5e-3 * np.sin(2 * np.pi * 10e6 * time)
    volts = np.full_like(time, 1.8)
    assert measure.power(time, volts, amps, 0, 1e-6) == pytest.approx(1.8e-3, rel=1e-6)
    assert measure.power(time, volts, 2 * amps, 0.1e-6, 0.9e-6) == pytest.approx(3.6e-3, rel=1e-6)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        measure.power(time, np.ones_like(time), np.ones_like(time), 0.5e-6, 1.5e-6)
    with pytest.raises(MeasureError):
        measure.power(time, np.ones_like(time), np.ones(1000), 0, 1e-6)


def test_sample_interpolates_and_refuses_outside():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 1.0, 3.0])
    assert measure.sample(time, value, 1.5e-9) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.sample(time, value, 2.5e-9)
    with pytest.raises(MeasureError):
        measure.sample(time[:1], value[:1], 0.0)


def test_code_reads_the_most_significant_line_first():
    time = np.array([0.0, 1e-9])
    high, low = np.full(2, VDD), np.zeros(2)
    assert measure.code_at(time, [high, low, low], 0.5e-9, VDD) == 4
    assert measure.code_at(time, [low, low, high], 0.5e-9, VDD) == 1
    with pytest.raises(MeasureError):
        measure.code_at(time, [np.full(2, VDD / 2)], 0.5e-9, VDD)


def test_counts_between_divider_edges():
    oscillator = np.arange(0, 60) * 1e-9 + 0.3e-9
    divider = np.array([1.35e-9, 11.35e-9, 20.35e-9, 32.35e-9])
    assert measure.counts_between(divider, oscillator) == [10, 9, 12]
    with pytest.raises(MeasureError):
        measure.counts_between(divider[::-1], oscillator)
    with pytest.raises(MeasureError):
        measure.counts_between(divider, oscillator[:20])


def test_filter_charge_sign_and_size():
    time = np.array([0.0, 10e-9, 20e-9])
    voltages = {"a": np.array([0.9, 0.91, 0.92]), "b": np.array([0.9, 0.85, 0.8])}
    charge = measure.filter_charge(time, voltages, {"a": 25e-12, "b": 1e-12}, 0.0, 20e-9)
    assert charge == pytest.approx(25e-12 * 0.02 - 1e-12 * 0.1)
    assert measure.filter_charge(time, voltages, {"a": 25e-12}, 20e-9, 0.0) < 0
    with pytest.raises(MeasureError):
        measure.filter_charge(time, voltages, {"c": 1e-12}, 0.0, 20e-9)


# phase step against the model

STEP = 1e-9


def ringing(count, start=STEP):
    """A damped phase step, one error a reference cycle, the first equal to start."""
    cycle = np.arange(count)
    return start * np.exp(-cycle / 40) * np.cos(2 * np.pi * cycle / 90)


def step_edges(errors, first=20e-9, extra=30):
    reference = first + np.arange(len(errors) + extra) * 10e-9
    divider = reference[:len(errors)] + errors
    return reference, divider, reference[-1] + 5e-9


def test_agreement_of_equal_trajectories_is_zero():
    errors = ringing(201)
    reference, divider, end = step_edges(errors)
    found = measure.step_agreement(reference, divider, errors, 20e-9, 10e-9, 2e-6, STEP, end)
    assert found.worst_pct == pytest.approx(0, abs=1e-9)
    assert len(found.run) == 201
    assert found.at(1e-6) == pytest.approx((errors[100], errors[100]), abs=1e-18)


def test_agreement_is_the_largest_difference_relative_to_the_step():
    errors = ringing(201)
    reference, divider, end = step_edges(errors)
    model = errors + np.where(np.arange(201) == 150, 73e-12, 0.0)
    found = measure.step_agreement(reference, divider, model, 20e-9, 10e-9, 2e-6, STEP, end)
    assert found.worst_pct == pytest.approx(7.3, rel=1e-6)
    shrunk = measure.step_agreement(reference, divider, 0.9 * errors, 20e-9, 10e-9, 2e-6, STEP, end)
    assert shrunk.worst_pct == pytest.approx(10, rel=1e-6)


def test_a_doubled_step_or_a_sign_disagrees():
    errors = ringing(201)
    reference, divider, end = step_edges(errors)
    assert measure.step_agreement(reference, divider, 2 * errors, 20e-9, 10e-9, 2e-6, STEP, end).worst_pct == \
        pytest.approx(100, rel=1e-6)
    assert measure.step_agreement(reference, divider, -errors, 20e-9, 10e-9, 2e-6, STEP, end).worst_pct == \
        pytest.approx(200, rel=1e-6)


def test_swapped_edges_read_the_opposite_sign():
    errors = ringing(201, start=0.8e-9)
    reference, divider, end = step_edges(errors)
    # the divider's edges taken as the reference: each error changes sign, and the window no longer starts
    # on a regular reference
    with pytest.raises(MeasureError):
        measure.step_agreement(divider, reference, errors, 20e-9, 10e-9, 2e-6, STEP, end)
    lagging = measure.step_agreement(reference, divider, errors, 20e-9, 10e-9, 2e-6, STEP, end)
    assert lagging.run[0] == pytest.approx(0.8e-9, abs=1e-18)
    assert measure.step_agreement(reference, divider, errors[::-1], 20e-9, 10e-9, 2e-6, STEP, end).worst_pct > 50


def test_agreement_from_waveforms():
    errors = ringing(201)
    reference, divider, end = step_edges(errors)
    reference_wave = square(reference, reference + 5e-9, end)
    divider_wave = square(divider, divider + 5e-9, end)
    found = measure.step_agreement(edges(reference_wave), edges(divider_wave), errors, 20e-9, 10e-9, 2e-6, STEP, end)
    assert found.worst_pct < 1e-3


def test_truncated_or_garbled_step_runs_fail():
    errors = ringing(201)
    reference, divider, end = step_edges(errors)
    with pytest.raises(MeasureError):
        measure.step_agreement(reference, divider, errors, 20e-9, 10e-9, 2e-6, STEP, 1.5e-6)
    with pytest.raises(MeasureError):
        measure.step_agreement(reference[:150], divider[:150], errors, 20e-9, 10e-9, 2e-6, STEP, end)
    with pytest.raises(MeasureError):
        measure.step_agreement(reference, np.delete(divider, 120), errors, 20e-9, 10e-9, 2e-6, STEP, end)
    with pytest.raises(MeasureError):
        measure.step_agreement(reference, np.sort(np.append(divider, divider[60] + 4e-9)), errors, 20e-9, 10e-9,
                               2e-6, STEP, end)
    with pytest.raises(MeasureError):
        measure.step_agreement(reference, divider, errors[:200], 20e-9, 10e-9, 2e-6, STEP, end)
    broken = errors.copy()
    broken[30] = np.nan
    with pytest.raises(MeasureError):
        measure.step_agreement(reference, divider, broken, 20e-9, 10e-9, 2e-6, STEP, end)
    time, value = square(divider, divider + 5e-9, end)
    value[20000] = np.nan
    with pytest.raises(MeasureError):
        measure.rising_edges(time, value, 0.3 * VDD, 0.7 * VDD)
    with pytest.raises(MeasureError):
        measure.step_agreement(reference, divider, errors, 20e-9, 10e-9, 2e-6, 0.0, end)


def pattern_errors(count, cycles, base):
    """count reference edges 10 ns apart from 20 ns with a sawtooth of cycles edges around base."""
    reference = 20e-9 + np.arange(count) * 10e-9
    saw = (np.arange(count) % cycles - (cycles - 1) / 2) * 8e-12
    return reference, saw + base


def test_pattern_means_remove_the_sawtooth():
    reference, errors = pattern_errors(400, 128, 30e-12)
    centres, means = measure.pattern_means(reference, errors, 10e-9, 128)
    assert len(means) == 400 - 127
    assert means == pytest.approx(np.full(400 - 127, 30e-12), abs=1e-18)
    assert centres[0] == pytest.approx(20e-9 + 63.5 * 10e-9, abs=1e-15)
    # half the pattern leaves the sawtooth in
    _, halves = measure.pattern_means(reference, errors, 10e-9, 64)
    assert halves[0] == pytest.approx(30e-12 - 64 * 4e-12, abs=1e-18)
    assert np.ptp(halves) > 400e-12


def test_pattern_means_follow_a_settling_error_at_the_run_centre():
    reference = 20e-9 + np.arange(300) * 10e-9
    errors = 1e-12 * np.arange(300)
    centres, means = measure.pattern_means(reference, errors, 10e-9, 128)
    assert means[0] == pytest.approx(63.5e-12, abs=1e-18)
    assert means[-1] == pytest.approx(235.5e-12, abs=1e-18)
    assert centres == pytest.approx(20e-9 + (np.arange(len(means)) + 63.5) * 10e-9, abs=1e-15)
    falling = measure.pattern_means(reference, errors[::-1], 10e-9, 128)[1]
    assert falling[0] == pytest.approx(235.5e-12, abs=1e-18)


def test_pattern_means_fail_on_bad_input():
    reference, errors = pattern_errors(300, 128, 0.0)
    with pytest.raises(MeasureError):
        measure.pattern_means(np.delete(reference, 60), np.delete(errors, 60), 10e-9, 128)
    with pytest.raises(MeasureError):
        measure.pattern_means(reference[:100], errors[:100], 10e-9, 128)
    with pytest.raises(MeasureError):
        measure.pattern_means(reference, errors[:-1], 10e-9, 128)
    broken = errors.copy()
    broken[7] = np.nan
    with pytest.raises(MeasureError):
        measure.pattern_means(reference, broken, 10e-9, 128)
    with pytest.raises(MeasureError):
        measure.pattern_means(reference[::-1], errors, 10e-9, 128)
