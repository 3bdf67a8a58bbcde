"""Synthetic complex bandpass responses with known centres."""

import numpy as np

from iceiq import LOW_IF_HZ

EDGE_HZ = 0.2121e6
UPPER_POLE_HZ = 1.8371e6
LOWER_POLE_HZ = 1.4129e6


def bandpass(frequency, centre=LOW_IF_HZ, damping_imbalance=0.0, gain=4.4):
    """Shifted second-order Butterworth; the first pole's real part scaled by 1 + imbalance."""
    scale = centre / LOW_IF_HZ
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    first = 2 * np.pi * scale * (-EDGE_HZ * (1 + damping_imbalance) + 1j * UPPER_POLE_HZ)
    second = 2 * np.pi * scale * (-EDGE_HZ + 1j * LOWER_POLE_HZ)
    peak_norm = abs((2j * np.pi * centre - first) * (2j * np.pi * centre - second))
    return gain * peak_norm / ((s - first) * (s - second))


def grid(low=0.5e6, high=3.5e6, step=5e3):
    return np.arange(low, high + step / 2, step)
