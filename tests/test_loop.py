import numpy as np
import pytest

from iceiq import MeasurementError
from iceiq.loop import phase_margin, settling_time


def two_pole_loop(frequency, dc_gain=1000.0, first=1e5, second=100e6):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 10, 1401)
    margin, crossover = phase_margin(frequency, two_pole_loop(frequency))
    # unity gain where 1000 / (f/1e5 * sqrt(1 + (f/1e8)^2)) = 1
    expected_crossover = 1e8 * np.sqrt((np.sqrt(5) - 1) / 2)
    expected_margin = 180 - 90 - np.degrees(np.arctan(expected_crossover / 1e8))
    assert crossover == pytest.approx(expected_crossover, rel=5e-3)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_phase_margin_sees_a_lower_second_pole():
    frequency = np.logspace(3, 10, 1401)
    low, _ = phase_margin(frequency, two_pole_loop(frequency, second=50e6))
    high, _ = phase_margin(frequency, two_pole_loop(frequency, second=200e6))
    assert low < 40 < 65 < high


def test_phase_margin_rejects_bad_loop_data():
    frequency = np.logspace(3, 10, 201)
    loop = two_pole_loop(frequency)
    with pytest.raises(MeasurementError):
        phase_margin(frequency, -loop)
    with pytest.raises(MeasurementError):
        phase_margin(frequency[:100], loop[:100] * 0 + 10)
    broken = loop.copy()
    broken[50] = np.nan
    with pytest.raises(MeasurementError):
        phase_margin(frequency, broken)
    with pytest.raises(MeasurementError):
        phase_margin(frequency[::-1], loop[::-1])


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 100001)
    value = 0.3 + 0.9 * np.exp(-time / 1e-6)
    # 0.9 exp(-t/tau) = 0.009 at t = tau ln(100)
    assert settling_time(time, value, 0.3, 0.009, 0.0) == pytest.approx(4.6052e-6, rel=1e-3)
    assert settling_time(time, value, 0.3, 0.009, 1e-6) == pytest.approx(3.6052e-6, rel=1e-3)


def test_settling_time_fails_on_a_waveform_that_never_settles():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasurementError):
        settling_time(time, 0.3 + 0.1 * np.sin(2e6 * time), 0.3, 0.01, 0.0)
    with pytest.raises(MeasurementError):
        settling_time(time, np.full_like(time, 0.5), 0.3, 0.01, 0.0)
    with pytest.raises(MeasurementError):
        settling_time(time, np.full_like(time, 0.3), 0.3, 0.01, 20e-6)
