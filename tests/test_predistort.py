import math

import numpy as np
import pytest

from iceiq import MeasurementError
from iceiq.predistort import filter_values, fit_poles, with_values


def two_pole(frequency, poles, gain=3.0e13):
    s = 2j * math.pi * frequency
    return gain / ((s - poles[0]) * (s - poles[1]))


def test_poles_of_a_known_response():
    poles = (complex(-2 * math.pi * 0.25e6, 2 * math.pi * 1.9e6),
             complex(-2 * math.pi * 0.18e6, 2 * math.pi * 1.35e6))
    frequency = np.linspace(0.6e6, 3.4e6, 701)
    found = fit_poles(frequency, two_pole(frequency, poles))
    for pole, expected in zip(found, poles):
        assert pole == pytest.approx(expected, rel=1e-6)


def test_pole_order_follows_frequency_not_input_order():
    poles = (complex(-1e6, 2 * math.pi * 1.3e6), complex(-1.4e6, 2 * math.pi * 1.8e6))
    frequency = np.linspace(0.6e6, 3.4e6, 701)
    found = fit_poles(frequency, two_pole(frequency, poles))
    assert found[0].imag > found[1].imag
    assert found[0] == pytest.approx(poles[1], rel=1e-6)


def test_fit_needs_points_in_band():
    frequency = np.linspace(2.5e6, 3.4e6, 50)
    with pytest.raises(MeasurementError):
        fit_poles(frequency, np.ones(50, dtype=complex))


def test_fit_rejects_nan():
    frequency = np.linspace(0.6e6, 3.4e6, 701)
    response = two_pole(frequency, (complex(-1e6, 1e7), complex(-1e6, 9e6)))
    response[300] = np.nan
    with pytest.raises(MeasurementError):
        fit_poles(frequency, response)


def test_values_round_trip():
    text = ".param rin1=1.5k rd1=7.49k rx1=1.061k\n.param rin2=23k rd2=28.2k rx2=5.443k\n"
    values = filter_values(text)
    assert values == {"rd1": 7490.0, "rx1": 1061.0, "rd2": 28200.0, "rx2": 5443.0}
    changed = with_values(text, {**values, "rd2": 30000.0})
    assert "rd2=30k" in changed and "rin2=23k" in changed and "rd1=7.49k" in changed


def test_missing_value_fails():
    with pytest.raises(MeasurementError):
        filter_values(".param rin1=1.5k rd1=7.49k\n")
