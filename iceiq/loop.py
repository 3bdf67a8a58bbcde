"""Phase margin from loop-gain data and settling time from a waveform."""

import numpy as np

from . import MeasurementError
from .spectrum import window_average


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
    return _margin_at(frequency, magnitude, phase, below[0])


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


def tone_phasor(time, value, frequency, start, stop):
    """Complex amplitude of the tone at frequency in value over [start, stop], which must hold
    whole cycles: a cos(2 pi f t + p) reads a exp(j p), with t the waveform's own time."""
    time, value = _checked(time, value, "time")
    if frequency <= 0:
        raise MeasurementError("frequency must be positive")
    return 2 * window_average(time, value, frequency, start, stop)


def series_injection(returned, driven, frequencies, amplitudes, start):
    """Voltage sources in series from the returned node up to the driven one, one tone each
    from start on, for a loop gain by series voltage injection."""
    if len(frequencies) != len(amplitudes) or not len(frequencies):
        raise MeasurementError("one amplitude for each injected frequency")
    nodes = [returned] + [f"{driven}_inject{k}" for k in range(1, len(frequencies))] + [driven]
    return [f"vinject{k} {nodes[k + 1]} {nodes[k]} dc 0 sin(0 {amplitude:g} {frequency:.6e} "
            f"{start:.6e})"
            for k, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes))]


def injected_loop_gain(time, driven, returned, frequencies, start, stop):
    """Loop gain -returned/driven at each injected frequency, from a series voltage source that
    sits between the side that returns the signal and the side that the loop is driven from."""
    driven = _detrended(time, driven, start, stop)
    returned = _detrended(time, returned, start, stop)
    gains = []
    for frequency in frequencies:
        drive = tone_phasor(time, driven, frequency, start, stop)
        if abs(drive) == 0:
            raise MeasurementError(f"no injected tone at {frequency:g} Hz")
        gains.append(-tone_phasor(time, returned, frequency, start, stop) / drive)
    return np.array(gains)


def _detrended(time, value, start, stop):
    """value less the straight line through its values at start and stop. Whole periods of
    every tone end where they began, so the line holds only the drift that the loop has left,
    which would otherwise leak into every bin."""
    time, value = _checked(time, value, "time")
    ends = np.interp([start, stop], time, value)
    return value - ends[0] - (ends[1] - ends[0]) * (time - start) / (stop - start)


def unity_margin(frequency, loop_gain):
    """Phase margin (deg) and crossover (Hz) of a loop gain known at a few frequencies that
    bracket its one unity crossing, interpolated in log frequency.

    The loop must be negative feedback with its lag between 0 and 180 deg at the lowest
    frequency, as a loop with an integrator is near its crossover."""
    frequency, loop_gain = _checked(frequency, loop_gain, "frequency")
    if np.any(frequency <= 0):
        raise MeasurementError("frequency must be positive")
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if not -180 < phase[0] < 0:
        raise MeasurementError(f"loop gain starts at {phase[0]:.0f} deg, not between -180 and 0: "
                               "wrong sign or no integrator")
    above = magnitude > 1
    if not above[0] or above[-1]:
        raise MeasurementError("the frequencies do not bracket the unity crossing")
    if np.count_nonzero(above[1:] != above[:-1]) != 1:
        raise MeasurementError("the loop gain crosses unity more than once")

    return _margin_at(frequency, magnitude, phase, int(np.argmin(above)))


def _margin_at(frequency, magnitude, phase, upper):
    """Phase margin (deg) and crossover (Hz) between the points upper - 1 and upper, which
    bracket the unity crossing, interpolated in log frequency."""
    lower = upper - 1
    log_f = np.log(frequency[[lower, upper]])
    log_m = np.log(magnitude[[lower, upper]])
    fraction = -log_m[0] / (log_m[1] - log_m[0])
    crossover = float(np.exp(log_f[0] + fraction * (log_f[1] - log_f[0])))
    crossing_phase = phase[lower] + fraction * (phase[upper] - phase[lower])
    return 180.0 + float(crossing_phase), crossover
