import numpy as np
import pytest

from iceiq import LO_HZ, MeasurementError
from iceiq.lo import quadrature_error

PERIOD = 1 / LO_HZ
TIME = np.arange(0, 60 * PERIOD, PERIOD / 200)


def square(delay_deg, time=TIME):
    phase = 2 * np.pi * (time * LO_HZ + delay_deg / 360.0)
    return 0.6 + 0.6 * np.tanh(4 * np.cos(phase))


def test_quadrature_lead_is_measured():
    error = quadrature_error(TIME, square(0), square(91.5), 5 * PERIOD, 55 * PERIOD, 0.6)
    assert error == pytest.approx(1.5, abs=0.3)


def test_swapped_phases_fail():
    with pytest.raises(MeasurementError):
        quadrature_error(TIME, square(91.5), square(0), 5 * PERIOD, 55 * PERIOD, 0.6)


def test_stuck_lo_fails():
    stuck = square(90)
    stuck[TIME > 30 * PERIOD] = 0.6
    with pytest.raises(MeasurementError):
        quadrature_error(TIME, square(0), stuck, 5 * PERIOD, 55 * PERIOD, 0.6)


def test_in_phase_lo_fails():
    with pytest.raises(MeasurementError):
        quadrature_error(TIME, square(0), square(0), 5 * PERIOD, 55 * PERIOD, 0.6)
