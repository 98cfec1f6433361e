import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import jv

from khatune.model import spectrum

TONE_HZ = 25e6


def phase_with_tone(amplitude_cycles, frequency=TONE_HZ, count=4000, rate=3.2e9, carrier=1e9):
    times = np.arange(count) / rate
    return times, carrier * times + amplitude_cycles * np.sin(2 * np.pi * frequency * times + 0.3)


def test_tone_of_known_size():
    times, phase = phase_with_tone(1e-3)
    assert spectrum.tone(times, phase, TONE_HZ) == pytest.approx(1e-3, rel=1e-6)
    level = 20 * np.log10(jv(1, 2 * np.pi * 1e-3) / jv(0, 2 * np.pi * 1e-3))
    assert spectrum.sideband_dbc(times, phase, TONE_HZ) == pytest.approx(level, abs=1e-6)


def test_twice_the_tone_is_6_db_more():
    small = spectrum.sideband_dbc(*phase_with_tone(1e-3), TONE_HZ)
    large = spectrum.sideband_dbc(*phase_with_tone(2e-3), TONE_HZ)
    assert large - small == pytest.approx(6.02, abs=0.01)


def test_tone_elsewhere_is_not_counted():
    times, phase = phase_with_tone(1e-3, frequency=31e6, count=64000)
    assert spectrum.tone(times, phase, TONE_HZ) < 3e-5


def test_square_wave_fm_gives_the_expected_sideband():
    step, rate = 700e3, 3.2e9
    times = np.arange(64000) / rate
    frequency = 1e9 + step * (np.floor(2 * TONE_HZ * times) % 2)
    phase = np.concatenate([[0], np.cumsum(frequency[:-1]) / rate])
    measured = spectrum.sideband_dbc(times, phase, TONE_HZ)
    assert measured == pytest.approx(spectrum.fm_sideband_dbc(step, TONE_HZ), abs=0.05)
    assert spectrum.fm_sideband_dbc(step, TONE_HZ) == pytest.approx(20 * np.log10(step / (np.pi * TONE_HZ)))


def test_sign_of_the_deviation_does_not_change_the_level():
    up = spectrum.sideband_dbc(*phase_with_tone(1e-3), TONE_HZ)
    down = spectrum.sideband_dbc(*phase_with_tone(-1e-3), TONE_HZ)
    assert up == pytest.approx(down)


@pytest.mark.parametrize("cut", [10, 60])
def test_truncated_record_fails(cut):
    times, phase = phase_with_tone(1e-3)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sideband_dbc(times[:cut], phase[:cut], TONE_HZ)


def test_garbled_record_fails():
    times, phase = phase_with_tone(1e-3)
    phase[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(times, phase, TONE_HZ)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(times[::-1], phase, TONE_HZ)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.tone(times, phase[:-1], TONE_HZ)


def test_spectrum_gives_a_tone_its_level_between_bins():
    rate, count = 1.6e9, 65536
    index = np.arange(count)
    for offset in (0.0, 0.5):
        frequency = (2000 + offset) * rate / count
        phase = 2e-3 * np.sin(2 * np.pi * frequency * index / rate) + 1e-9 * index
        found, level = spectrum.largest_spur(*spectrum.phase_spectrum(phase, rate), 1e5)
        assert found == pytest.approx(frequency, abs=rate / count)
        assert level == pytest.approx(20 * np.log10(np.pi * 2e-3), abs=0.05)


def test_phase_step_spreads_below_its_own_size():
    rate, count = 1.6e9, 16384
    phase = np.where(np.arange(count) < count // 2, 0.0, 1e-3)
    _, level = spectrum.phase_spectrum(phase, rate)
    assert np.max(level) < 20 * np.log10(np.pi * 1e-3)


def test_largest_spur_in_both_orders():
    frequency = np.array([1e5, 2e5, 3e5, 4e5])
    assert spectrum.largest_spur(frequency, np.array([-80, -40, -60, -50]), 1.5e5) == (2e5, -40)
    assert spectrum.largest_spur(frequency, np.array([-80, -60, -40, -50]), 1.5e5) == (3e5, -40)
    assert spectrum.largest_spur(frequency, np.array([-10, -60, -40, -50]), 1.5e5) == (3e5, -40)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.largest_spur(frequency, np.array([-80, -40, -60, -50]), 5e5)


def test_short_spectrum_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.phase_spectrum(np.zeros(10), 1e9)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.phase_spectrum(np.full(100, np.inf), 1e9)


def test_response_corners_of_known_loops():
    frequency = np.logspace(4, 8, 4001)
    first = -10 * np.log10(1 + (frequency / 2e6) ** 2)
    bandwidth, peaking = spectrum.response_corners(frequency, first)
    assert bandwidth == pytest.approx(2e6 * np.sqrt(10 ** 0.3 - 1), rel=1e-4)
    assert peaking == pytest.approx(0, abs=1e-9)

    # second order, damping 0.3: peak 1 / (2 zeta sqrt(1 - zeta^2))
    zeta, natural = 0.3, 1e6
    s = 1j * frequency / natural
    second = 20 * np.log10(np.abs(1 / (s ** 2 + 2 * zeta * s + 1)))
    bandwidth, peaking = spectrum.response_corners(frequency, second)
    assert peaking == pytest.approx(20 * np.log10(1 / (2 * zeta * np.sqrt(1 - zeta ** 2))), abs=0.01)
    expected = brentq(lambda f: 20 * np.log10(np.abs(1 / ((1j * f / natural) ** 2 + 2j * zeta * f / natural + 1))) + 3,
                      natural, 10 * natural)
    assert bandwidth == pytest.approx(expected, rel=1e-4)


def test_response_that_never_falls_fails():
    frequency = np.logspace(4, 6, 100)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.response_corners(frequency, np.zeros(100))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.response_corners(frequency[::-1], -frequency / 1e5)


def noisy_phase_with_tones(tones, count=65536, rate=1.6e9, noise=1e-5, seed=7):
    generator = np.random.default_rng(seed)
    index = np.arange(count)
    phase = noise * generator.standard_normal(count)
    for frequency, amplitude in tones:
        phase += amplitude * np.sin(2 * np.pi * frequency * index / rate)
    return phase, rate


def test_largest_line_stands_out_of_the_noise():
    bin_hz = 1.6e9 / 65536
    phase, rate = noisy_phase_with_tones([(1000 * bin_hz, 1e-4)])
    found, level, line = spectrum.largest_line(*spectrum.phase_spectrum(phase, rate), 1e5)
    assert line
    assert found == pytest.approx(1000 * bin_hz)
    assert level == pytest.approx(20 * np.log10(np.pi * 1e-4), abs=0.1)


@pytest.mark.parametrize("first, second", [(1e-4, 2e-4), (2e-4, 1e-4)])
def test_largest_line_in_both_orders(first, second):
    bin_hz = 1.6e9 / 65536
    phase, rate = noisy_phase_with_tones([(800 * bin_hz, first), (3000 * bin_hz, second)])
    found, level, _ = spectrum.largest_line(*spectrum.phase_spectrum(phase, rate), 1e5)
    assert found == pytest.approx((800 if first > second else 3000) * bin_hz)
    assert level == pytest.approx(20 * np.log10(np.pi * 2e-4), abs=0.1)


def test_noise_alone_is_returned_as_no_line():
    phase, rate = noisy_phase_with_tones([], noise=1e-4)
    frequency, level = spectrum.phase_spectrum(phase, rate)
    _, found, line = spectrum.largest_line(frequency, level, 1e5, prominence_db=20)
    assert not line
    assert found == pytest.approx(np.max(level[frequency >= 1e5]))
