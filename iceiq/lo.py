"""Check that the LO toggles in quadrature through a window."""

import numpy as np

from . import LO_HZ, MeasurementError
from .spectrum import window_average

PHASE_TOLERANCE_DEG = 20.0


def crossings(time, value, threshold):
    """Interpolated rising and falling threshold crossings."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    moments = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    return moments[rising], moments[~rising]


def pulses(time, value, threshold, start, stop):
    """Rising crossings inside the window, and each whole high pulse as (rise, fall)."""
    rising, falling = crossings(np.asarray(time, dtype=float), np.asarray(value, dtype=float),
                                threshold)
    rising = rising[(rising >= start) & (rising <= stop)]
    pairs = []
    for moment in rising:
        later = falling[falling > moment]
        if later.size and later[0] <= stop:
            pairs.append((moment, later[0]))
    return rising, np.array(pairs, dtype=float).reshape(-1, 2)


def pulse_centres(time, value, threshold, start, stop):
    rising, pairs = pulses(time, value, threshold, start, stop)
    return rising, pairs.mean(axis=1)


def quadrature_error(time, lo_i, lo_q, start, stop, threshold, frequency=LO_HZ):
    """Q's lead over I less 90 deg, from the centres of the high pulses.

    Fails if either phase misses a toggle or if the lead is far from 90 deg."""
    time = np.asarray(time, dtype=float)
    lo_i = np.asarray(lo_i, dtype=float)
    lo_q = np.asarray(lo_q, dtype=float)
    if not (time.shape == lo_i.shape == lo_q.shape) or time.size < 4:
        raise MeasurementError("LO waveforms differ in length or are empty")
    if not (np.all(np.isfinite(lo_i)) and np.all(np.isfinite(lo_q))):
        raise MeasurementError("LO waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError("LO window lies outside the waveform")

    period = 1.0 / frequency
    cycles = (stop - start) / period
    centres = {}
    for name, wave in (("I", lo_i), ("Q", lo_q)):
        rising, centres[name] = pulse_centres(time, wave, threshold, start, stop)
        if rising.size < int(cycles) - 1:
            raise MeasurementError(f"LO {name} rose {rising.size} times in {cycles:.0f} cycles")
        gaps = np.diff(np.concatenate(([start], rising, [stop])))
        if gaps.max() > 1.5 * period:
            raise MeasurementError(f"LO {name} stopped toggling for {gaps.max() * 1e9:.2f} ns")

    leads = []
    for moment in centres["I"]:
        before = centres["Q"][centres["Q"] < moment]
        if before.size:
            leads.append(((moment - before[-1]) % period) / period * 360.0)
    if not leads:
        raise MeasurementError("no LO cycle with both phases inside the window")
    # circular mean, because an in-phase LO gives leads near both 0 and 360 deg
    phasors = np.exp(1j * np.radians(leads))
    lead = float(np.degrees(np.angle(np.mean(phasors)))) % 360.0
    error = lead - 90.0
    spread = np.degrees(np.abs(np.angle(phasors * np.exp(-1j * np.radians(lead)))))
    if abs(error) > PHASE_TOLERANCE_DEG or spread.max() > PHASE_TOLERANCE_DEG:
        raise MeasurementError(f"LO Q leads I by {lead:.1f} deg, not 90")
    return error


def duty_error(time, value, threshold, start, stop, frequency=LO_HZ):
    """Mean high time as a share of the period, less 50 %, in percent."""
    _, pairs = pulses(time, value, threshold, start, stop)
    if not len(pairs):
        raise MeasurementError("no whole LO pulse inside the window")
    return float(np.mean(pairs[:, 1] - pairs[:, 0])) * frequency * 100.0 - 50.0


def differential_quadrature(time, lo_i, lo_ib, lo_q, lo_qb, start, stop, frequency=LO_HZ):
    """Quadrature error and duty errors of LO_I - LO_IB against LO_Q - LO_QB.

    A double-balanced quad switches on the difference of its two gates, so a skew of a
    complementary phase shows here and not in the single-ended pulse centres."""
    arrays = [np.asarray(wave, dtype=float) for wave in (lo_i, lo_ib, lo_q, lo_qb)]
    if any(wave.shape != arrays[0].shape for wave in arrays):
        raise MeasurementError("LO waveforms differ in length")
    pair_i = arrays[0] - arrays[1]
    pair_q = arrays[2] - arrays[3]
    error = quadrature_error(time, pair_i, pair_q, start, stop, 0.0, frequency)
    return (error, duty_error(time, pair_i, 0.0, start, stop, frequency),
            duty_error(time, pair_q, 0.0, start, stop, frequency))



def settled_quadrature(time, lo_i, lo_ib, lo_q, lo_qb, start, stop, tolerance_deg, frequency=LO_HZ):
    """differential_quadrature over [start, stop], once the quadrature errors of the window's
    two halves agree within tolerance_deg; a duty loop still moving fails."""
    middle = (start + stop) / 2
    gates = (lo_i, lo_ib, lo_q, lo_qb)
    first = differential_quadrature(time, *gates, start, middle, frequency)[0]
    second = differential_quadrature(time, *gates, middle, stop, frequency)[0]
    if abs(second - first) > tolerance_deg:
        raise MeasurementError(f"LO quadrature error moved from {first:+.3f} to {second:+.3f} deg "
                               "across the window: the duty loop has not settled")
    return differential_quadrature(time, *gates, start, stop, frequency)

def cycle_duties(time, value, threshold, start, stop):
    """Each whole cycle inside the window, rise to next rise, as its end time and its high time
    in percent of its own period."""
    rising, falling = crossings(np.asarray(time, dtype=float), np.asarray(value, dtype=float),
                                threshold)
    rising = rising[(rising >= start) & (rising <= stop)]
    ends, duties = [], []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if fall.size != 1:
            raise MeasurementError(f"cycle at {first * 1e9:.2f} ns has {fall.size} falling edges")
        ends.append(second)
        duties.append((fall[0] - first) / (second - first) * 100.0)
    if len(duties) < 2:
        raise MeasurementError("fewer than two whole cycles inside the window")
    return np.array(ends), np.array(duties)


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule on the solver's own steps."""
    return window_average(time, np.asarray(value, dtype=float), 0.0, start, stop).real


def transition_times(time, value, low, high, start, stop):
    """Longest rise from low to high and longest fall from high to low inside the window."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not low < high:
        raise MeasurementError("the low level must lie below the high level")
    low_rise, low_fall = crossings(time, value, low)
    high_rise, high_fall = crossings(time, value, high)
    rises = [end - low_rise[low_rise < end][-1] for end in high_rise
             if start <= end <= stop and np.any(low_rise < end)]
    falls = [end - high_fall[high_fall < end][-1] for end in low_fall
             if start <= end <= stop and np.any(high_fall < end)]
    if not rises or not falls:
        raise MeasurementError("no whole rising and falling edge inside the window")
    return float(max(rises)), float(max(falls))
