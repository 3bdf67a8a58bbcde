"""Measurement, trim and bench drivers of the iceiqdownconverter IP."""

LOW_IF_HZ = 1.625e6
CLOCK_HZ = 143e6
LO_HZ = CLOCK_HZ / 2
WANTED_HZ = 73.125e6
IMAGE_HZ = 69.875e6
SAMPLE_HZ = CLOCK_HZ / 11
WINDOW_SAMPLES = 32
WINDOW_S = WINDOW_SAMPLES / SAMPLE_HZ
LOW_IF_BIN = 4


class MeasurementError(ValueError):
    """Input that a measurement cannot be made from."""
