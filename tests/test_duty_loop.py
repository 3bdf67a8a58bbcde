import numpy as np
import pytest

from iceiq import MeasurementError
from iceiq.lo import cycle_duties, transition_times, window_mean
from iceiq.loop import injected_loop_gain, tone_phasor, unity_margin

F0 = 2e6
# uneven steps, as the solver writes them
TIME = np.cumsum(np.concatenate(([0.0], np.tile([1e-9, 3e-9, 2e-9], 1000))))


def integrator_loop(frequency, crossover=3e6, pole=12e6):
    s = 2j * np.pi * np.asarray(frequency)
    return 2 * np.pi * crossover / s / (1 + s / (2 * np.pi * pole))


def test_tone_phasor_reads_amplitude_and_phase():
    value = 0.4 + 3e-3 * np.cos(2 * np.pi * F0 * TIME + 0.7) + 1e-3 * np.cos(2 * np.pi * 2 * F0 * TIME)
    phasor = tone_phasor(TIME, value, F0, 1e-6, 2e-6)
    assert abs(phasor) == pytest.approx(3e-3, rel=2e-3)
    assert np.angle(phasor) == pytest.approx(0.7, abs=3e-3)
    assert abs(tone_phasor(TIME, value, 2 * F0, 1e-6, 2e-6)) == pytest.approx(1e-3, rel=5e-3)


def test_tone_phasor_fails_on_bad_windows_and_data():
    value = np.cos(2 * np.pi * F0 * TIME)
    with pytest.raises(MeasurementError):
        tone_phasor(TIME, value, F0, 1e-6, 1.7e-6)
    with pytest.raises(MeasurementError):
        tone_phasor(TIME, value, F0, 5e-6, 6e-6)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(MeasurementError):
        tone_phasor(TIME, broken, F0, 1e-6, 2e-6)


def test_loop_gain_from_injected_tones():
    # the loop returns -T times what it is driven with, one tone each
    frequencies = np.array([1, 2, 3]) * F0
    expected = integrator_loop(frequencies)
    driven = sum(2e-3 * np.cos(2 * np.pi * f * TIME) for f in frequencies)
    returned = sum(-2e-3 * abs(t) * np.cos(2 * np.pi * f * TIME + np.angle(t))
                   for f, t in zip(frequencies, expected))
    gains = injected_loop_gain(TIME, driven, returned, frequencies, 1e-6, 2e-6)
    assert np.allclose(gains, expected, rtol=5e-3)


def test_unity_margin_of_an_integrator_and_one_pole():
    frequencies = np.array([1.625, 3.25, 4.875]) * 1e6
    margin, crossover = unity_margin(frequencies, integrator_loop(frequencies))
    # exact: unity where 3e6 / (f sqrt(1 + (f/12e6)^2)) = 1
    exact = 12e6 * np.sqrt((np.sqrt(1 + 4 * (3e6 / 12e6) ** 2) - 1) / 2)
    assert crossover == pytest.approx(exact, rel=0.03)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(exact / 12e6)), abs=1.0)
    low, _ = unity_margin(frequencies, integrator_loop(frequencies, pole=6e6))
    high, _ = unity_margin(frequencies, integrator_loop(frequencies, pole=24e6))
    assert low < 70 < 80 < high


def test_unity_margin_fails_on_a_wrong_sign_or_no_bracket():
    frequencies = np.array([1.625, 3.25, 4.875]) * 1e6
    loop = integrator_loop(frequencies)
    with pytest.raises(MeasurementError):
        unity_margin(frequencies, -loop)
    with pytest.raises(MeasurementError):
        unity_margin(frequencies, loop * 10)
    with pytest.raises(MeasurementError):
        unity_margin(frequencies, loop / 10)
    with pytest.raises(MeasurementError):
        unity_margin(frequencies[::-1], loop[::-1])


def square(time, duty, period=1 / 143e6, edge=50e-12):
    phase = (time / period) % 1
    high = duty / 100
    return np.clip(np.minimum(phase, high - phase) / (edge / period) + 0.5, 0, 1) * 1.2


def test_cycle_duties_of_a_known_square():
    time = np.arange(0, 100e-9, 2e-12)
    ends, duties = cycle_duties(time, square(time, 40), 0.6, 0, 100e-9)
    assert np.allclose(duties, 40, atol=0.05)
    assert len(ends) >= 12
    with pytest.raises(MeasurementError):
        cycle_duties(time, np.full_like(time, 0.3), 0.6, 0, 100e-9)


def test_window_mean_of_a_ramp():
    assert window_mean(TIME, 2 * TIME, 1e-6, 3e-6) == pytest.approx(4e-6, rel=1e-9)
    with pytest.raises(MeasurementError):
        window_mean(TIME, 2 * TIME, 1e-6, 30e-6)


def trapezoid(time, rise, fall):
    return np.interp(time, [0, 1e-9, 1e-9 + rise, 3e-9, 3e-9 + fall, 5e-9],
                     [0, 0, 1.2, 1.2, 0, 0])


def test_transition_times_take_the_slowest_edge():
    time = np.arange(0, 5e-9, 1e-12)
    rise, fall = transition_times(time, trapezoid(time, 100e-12, 50e-12), 0.12, 1.08, 0, 5e-9)
    assert rise == pytest.approx(80e-12, rel=0.02)
    assert fall == pytest.approx(40e-12, rel=0.03)
    # two pulses, the slow edge first and then last
    both = np.concatenate((trapezoid(time, 100e-12, 50e-12), trapezoid(time, 200e-12, 20e-12)))
    twice = np.concatenate((time, time + 5e-9))
    assert transition_times(twice, both, 0.12, 1.08, 0, 10e-9) == pytest.approx((160e-12, 40e-12), rel=0.03)
    both = np.concatenate((trapezoid(time, 200e-12, 20e-12), trapezoid(time, 100e-12, 50e-12)))
    assert transition_times(twice, both, 0.12, 1.08, 0, 10e-9) == pytest.approx((160e-12, 40e-12), rel=0.03)
    with pytest.raises(MeasurementError):
        transition_times(time, np.zeros_like(time), 0.12, 1.08, 0, 5e-9)
