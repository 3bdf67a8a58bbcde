"""Complex DFT of one sampled window, conversion gain and image rejection."""

import numpy as np

from . import LOW_IF_BIN, WINDOW_SAMPLES, MeasurementError


def _finite_array(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name}: expected a non-empty 1-d array")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name}: non-finite value")
    return array


def window_spectrum(in_phase, quadrature, samples=WINDOW_SAMPLES):
    """Complex DFT of z = I + jQ, normalised so a tone of amplitude A reads A in its bin."""
    i_samples = _finite_array(in_phase, "I samples")
    q_samples = _finite_array(quadrature, "Q samples")
    if i_samples.size != samples or q_samples.size != samples:
        raise MeasurementError(
            f"expected {samples} samples of I and Q, got {i_samples.size} and {q_samples.size}")
    return np.fft.fft(i_samples + 1j * q_samples) / samples


def bin_pair(in_phase, quadrature, bin_index=LOW_IF_BIN, samples=WINDOW_SAMPLES):
    """Z(+f) and Z(-f) of one window."""
    spectrum = window_spectrum(in_phase, quadrature, samples)
    return spectrum[bin_index], spectrum[-bin_index]


def window_average(time, value, frequency, start, stop):
    """Mean of value exp(-j 2 pi f t) over [start, stop], which must hold whole cycles, by the
    trapezoid rule on the solver's own steps, with t the waveform's own time."""
    time = _finite_array(time, "time")
    value = _finite_array(value, "value", dtype=complex)
    if time.size != value.size:
        raise MeasurementError("time and value differ in length")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g}..{stop:g} s is not inside the waveform")
    cycles = (stop - start) * frequency
    if abs(cycles - round(cycles)) > 1e-3:
        raise MeasurementError(f"window holds {cycles:.4f} cycles, not a whole number")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    ends = np.interp([start, stop], time, value.real) + 1j * np.interp([start, stop], time, value.imag)
    samples = np.concatenate(([ends[0]], value[inside], [ends[1]]))
    integrand = samples * np.exp(-2j * np.pi * frequency * grid)
    return complex(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)) / (stop - start))


def complex_amplitude(time, value, frequency, start, stop):
    """Amplitude of the exp(j 2 pi f t) part of value over [start, stop], which must hold whole cycles."""
    return abs(window_average(time, value, frequency, start, stop))


def tone_amplitude(time, value, frequency, start, stop):
    """Peak amplitude of a real tone over [start, stop], which must hold whole cycles."""
    value = _finite_array(value, "value")
    return 2 * complex_amplitude(time, value, frequency, start, stop)


def conversion_gain_db(wanted_plus, input_amplitude):
    """20 log10(abs(Zw(+f)) / A)."""
    if not (np.isfinite(input_amplitude) and input_amplitude > 0):
        raise MeasurementError("input amplitude must be positive and finite")
    if not np.isfinite(wanted_plus) or wanted_plus == 0:
        raise MeasurementError("wanted output is zero or non-finite")
    return 20 * np.log10(abs(wanted_plus) / input_amplitude)


def image_rejection_db(wanted_plus, wanted_amplitude, image_plus, image_minus, image_amplitude):
    """Wanted gain over the image's gain, counting its leak into +f and its rest at -f."""
    for name, amplitude in (("wanted", wanted_amplitude), ("image", image_amplitude)):
        if not (np.isfinite(amplitude) and amplitude > 0):
            raise MeasurementError(f"{name} input amplitude must be positive and finite")
    values = (wanted_plus, image_plus, image_minus)
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("non-finite output bin")
    wanted_gain = abs(wanted_plus) / wanted_amplitude
    image_gain = np.hypot(abs(image_plus), abs(image_minus)) / image_amplitude
    if wanted_gain == 0 or image_gain == 0:
        raise MeasurementError("zero output bin")
    return 20 * np.log10(wanted_gain / image_gain)
