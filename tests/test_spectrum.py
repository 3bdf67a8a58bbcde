import numpy as np
import pytest

from iceiq import LOW_IF_HZ, SAMPLE_HZ, WANTED_HZ, WINDOW_S, MeasurementError
from iceiq.spectrum import (bin_pair, conversion_gain_db, image_rejection_db,
                            tone_amplitude, window_spectrum)

SAMPLE_TIMES = np.arange(32) / SAMPLE_HZ


def complex_tone(amplitude, frequency, phase=0.0):
    z = amplitude * np.exp(1j * (2 * np.pi * frequency * SAMPLE_TIMES + phase))
    return z.real, z.imag


def test_positive_tone_lands_in_bin_plus_four():
    in_phase, quadrature = complex_tone(0.037, LOW_IF_HZ, 0.4)
    spectrum = window_spectrum(in_phase, quadrature)
    assert abs(spectrum[4]) == pytest.approx(0.037, rel=1e-9)
    assert abs(spectrum[-4]) < 1e-12
    assert np.angle(spectrum[4]) == pytest.approx(0.4)


def test_swapped_quadrature_sign_moves_tone_to_bin_minus_four():
    in_phase, quadrature = complex_tone(0.037, LOW_IF_HZ)
    plus, minus = bin_pair(in_phase, -quadrature)
    assert abs(plus) < 1e-12
    assert abs(minus) == pytest.approx(0.037, rel=1e-9)


def test_amplitude_factor_of_two_is_seen():
    in_phase, quadrature = complex_tone(0.02, LOW_IF_HZ)
    plus, _ = bin_pair(2 * in_phase, 2 * quadrature)
    assert abs(plus) == pytest.approx(0.04, rel=1e-9)
    assert conversion_gain_db(plus, 0.01) == pytest.approx(12.0412, abs=1e-3)
    assert conversion_gain_db(plus, 0.02) == pytest.approx(6.0206, abs=1e-3)


@pytest.mark.parametrize("count", [31, 33])
def test_wrong_sample_count_fails(count):
    with pytest.raises(MeasurementError):
        window_spectrum(np.zeros(count), np.zeros(count))


def test_non_finite_or_garbled_samples_fail():
    in_phase, quadrature = complex_tone(0.01, LOW_IF_HZ)
    in_phase[5] = np.nan
    with pytest.raises(MeasurementError):
        window_spectrum(in_phase, quadrature)
    with pytest.raises(MeasurementError):
        window_spectrum(["0.1"] * 31 + ["x"], np.zeros(32))


def test_tone_amplitude_of_the_if_pins():
    time = np.linspace(0, WINDOW_S + 1e-7, 40001)
    value = 0.01 * np.cos(2 * np.pi * WANTED_HZ * time + 1.0) + 0.3
    assert tone_amplitude(time, value, WANTED_HZ, 1e-7, 1e-7 + WINDOW_S) == pytest.approx(0.01, rel=2e-3)
    assert tone_amplitude(time, 2 * value, WANTED_HZ, 0, WINDOW_S) == pytest.approx(0.02, rel=2e-3)


def test_tone_amplitude_rejects_a_broken_window():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, np.zeros_like(time), WANTED_HZ, 0, 0.99e-6 + 3e-9)
    with pytest.raises(MeasurementError):
        tone_amplitude(time, np.zeros_like(time), WANTED_HZ, 0, 2e-6)


def test_gain_definition():
    assert conversion_gain_db(0.03, 0.01) == pytest.approx(9.5424, abs=1e-4)
    with pytest.raises(MeasurementError):
        conversion_gain_db(0.03, 0.0)
    with pytest.raises(MeasurementError):
        conversion_gain_db(float("nan"), 0.01)


@pytest.mark.parametrize("leak_plus, rest_minus", [(3e-4, 4e-4), (4e-4, 3e-4)])
def test_image_rejection_counts_both_leaks(leak_plus, rest_minus):
    irr = image_rejection_db(0.03, 0.01, leak_plus, rest_minus, 0.01)
    assert irr == pytest.approx(20 * np.log10(0.03 / 5e-4), abs=1e-9)
    assert irr == pytest.approx(35.563, abs=1e-3)


def test_image_rejection_scales_with_each_input_amplitude():
    base = image_rejection_db(0.03, 0.01, 3e-4, 4e-4, 0.01)
    assert image_rejection_db(0.03, 0.02, 3e-4, 4e-4, 0.01) == pytest.approx(base - 6.0206, abs=1e-3)
    assert image_rejection_db(0.03, 0.01, 3e-4, 4e-4, 0.02) == pytest.approx(base + 6.0206, abs=1e-3)


def test_image_rejection_from_samples_with_a_quadrature_leak():
    wanted = complex_tone(0.03, LOW_IF_HZ)
    image_main = complex_tone(4e-4, -LOW_IF_HZ)
    image_leak = complex_tone(3e-4, LOW_IF_HZ, 1.1)
    image = (image_main[0] + image_leak[0], image_main[1] + image_leak[1])
    wanted_plus, _ = bin_pair(*wanted)
    image_plus, image_minus = bin_pair(*image)
    irr = image_rejection_db(wanted_plus, 0.01, image_plus, image_minus, 0.01)
    assert irr == pytest.approx(35.563, abs=1e-3)
