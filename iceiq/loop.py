"""Phase margin from loop-gain data and settling time from a waveform."""

import numpy as np

from . import MeasurementError


def _checked(x, y, x_name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasurementError(f"{x_name} and values must be 1-d arrays of equal length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("non-finite value")
    if np.any(np.diff(x) <= 0):
        raise MeasurementError(f"{x_name} is not strictly increasing")
    return x, y


def phase_margin(frequency, loop_gain):
    """Phase margin (deg) and unity-gain frequency (Hz) of a negative-feedback loop gain.

    The loop gain must be positive and above one at the lowest frequency, as Tian's
    return ratio is."""
    frequency, loop_gain = _checked(frequency, loop_gain, "frequency")
    if np.any(frequency <= 0):
        raise MeasurementError("frequency must be positive")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise MeasurementError(f"loop gain starts at {phase[0]:.0f} deg, not near 0: wrong sign")
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls below one inside the sweep")
    upper = below[0]
    lower = upper - 1
    log_f = np.log(frequency[[lower, upper]])
    log_m = np.log(magnitude[[lower, upper]])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    crossover = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    return 180.0 + float(crossing_phase), crossover


def settling_time(time, value, final, tolerance, start):
    """Time after start at which value enters final +/- tolerance for good."""
    time, value = _checked(time, value, "time")
    if tolerance <= 0:
        raise MeasurementError("tolerance must be positive")
    if not (time[0] <= start < time[-1]):
        raise MeasurementError("start lies outside the waveform")
    outside = np.abs(value - final) > tolerance
    after = time >= start
    if outside[-1]:
        raise MeasurementError(f"not settled: ends at {value[-1]:.4g}, target {final:.4g}")
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    return float(time[late[-1] + 1] - start)
