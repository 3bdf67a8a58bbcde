import numpy as np
import pytest

from iceiq import LO_HZ, MeasurementError
from iceiq.lo import differential_quadrature, duty_error, quadrature_error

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


def test_differential_pairs_show_a_complementary_skew():
    # ib 3 deg early moves the I pair 1.5 deg earlier, so Q leads by 1.5 deg less
    error, duty_i, duty_q = differential_quadrature(
        TIME, square(0), square(183), square(90), square(270), 5 * PERIOD, 55 * PERIOD)
    assert error == pytest.approx(-1.5, abs=0.3)
    assert abs(duty_q) < 0.1
    assert abs(duty_i) < 0.1
    single = quadrature_error(TIME, square(0), square(90), 5 * PERIOD, 55 * PERIOD, 0.6)
    assert abs(single) < 0.3


def test_duty_error_of_a_long_pulse():
    # a threshold below the middle lengthens every high pulse of the tanh square
    wide = 0.6 + 0.6 * np.tanh(4 * np.cos(2 * np.pi * TIME * LO_HZ)) + 0.3
    assert duty_error(TIME, wide, 0.6, 5 * PERIOD, 55 * PERIOD) > 2
    narrow = wide - 0.6
    assert duty_error(TIME, narrow, 0.6, 5 * PERIOD, 55 * PERIOD) < -2


def test_swapped_pair_fails():
    with pytest.raises(MeasurementError):
        differential_quadrature(TIME, square(180), square(0), square(90), square(270),
                                5 * PERIOD, 55 * PERIOD)


def test_unequal_lengths_fail():
    with pytest.raises(MeasurementError):
        differential_quadrature(TIME, square(0), square(180)[:-1], square(90), square(270),
                                5 * PERIOD, 55 * PERIOD)


def test_in_phase_lo_with_jitter_fails():
    # Q a hair early on some cycles and late on others: leads near 0 and near 360 deg
    jitter = 0.4 * np.sign(np.sin(2 * np.pi * TIME * LO_HZ / 3.1))
    with pytest.raises(MeasurementError):
        quadrature_error(TIME, square(0), square(jitter), 5 * PERIOD, 55 * PERIOD, 0.6)
