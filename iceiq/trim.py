"""Production trim: centre of each code's complex response and the code closest to target."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import LOW_IF_HZ, MeasurementError
from .table import read_table

CODES = range(8)
DEFAULT_CODE = 3
MAX_STEP_HZ = 5e3
MIN_POINTS = 20
LIMIT_PCT = 4.0


def check_sweep(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise MeasurementError("sweep frequency and response differ in shape")
    if frequency.size < MIN_POINTS:
        raise MeasurementError(f"sweep has {frequency.size} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasurementError("sweep holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("sweep frequency is not strictly increasing")
    if np.any(frequency <= 0):
        raise MeasurementError("sweep must lie at positive frequencies")
    return frequency, np.abs(response)


def _crossing(frequency, magnitude, level, inside, outside):
    step = frequency[outside] - frequency[inside]
    if abs(step) > MAX_STEP_HZ:
        raise MeasurementError(
            f"sweep step {abs(step):.0f} Hz at the band edge near {frequency[inside]:.0f} Hz "
            f"is coarser than {MAX_STEP_HZ:.0f} Hz")
    fraction = (magnitude[inside] - level) / (magnitude[inside] - magnitude[outside])
    return frequency[inside] + fraction * step


def centre_frequency(frequency, response):
    """Midpoint of the two -3 dB frequencies of abs(H)."""
    frequency, magnitude = check_sweep(frequency, response)
    peak = int(np.argmax(magnitude))
    if magnitude[peak] <= 0:
        raise MeasurementError("response is zero everywhere")
    level = magnitude[peak] / math.sqrt(2)

    below = np.nonzero(magnitude[:peak] < level)[0]
    if below.size == 0:
        raise MeasurementError("lower -3 dB edge lies outside the sweep")
    low = _crossing(frequency, magnitude, level, below[-1] + 1, below[-1])

    above = np.nonzero(magnitude[peak:] < level)[0]
    if above.size == 0:
        raise MeasurementError("upper -3 dB edge lies outside the sweep")
    high = _crossing(frequency, magnitude, level, peak + above[0] - 1, peak + above[0])
    return 0.5 * (low + high)


def error_pct(centre, target=LOW_IF_HZ):
    return 100.0 * (centre - target) / target


@dataclass
class TrimResult:
    code: int
    centres: dict = field(repr=False)
    target: float = LOW_IF_HZ

    @property
    def error_pct(self):
        return error_pct(self.centres[self.code], self.target)

    @property
    def untrimmed_error_pct(self):
        return error_pct(self.centres[DEFAULT_CODE], self.target)

    @property
    def miss(self):
        return abs(self.error_pct) > LIMIT_PCT


def pick_code(centres, target=LOW_IF_HZ):
    """The code whose centre lies closest to target; a tie goes to the lower code."""
    missing = [code for code in CODES if code not in centres]
    if missing:
        raise MeasurementError(f"no sweep for codes {missing}")
    for code, centre in centres.items():
        if not (isinstance(centre, (int, float, np.floating)) and np.isfinite(centre)):
            raise MeasurementError(f"centre of code {code} is not a finite number")
    best = min(CODES, key=lambda code: (abs(centres[code] - target), code))
    return TrimResult(code=best, centres={code: float(centres[code]) for code in CODES},
                      target=target)


def trim_from_sweeps(sweeps, target=LOW_IF_HZ):
    """sweeps maps each code to (frequency, complex response)."""
    centres = {}
    for code in CODES:
        if code not in sweeps:
            raise MeasurementError(f"no sweep for code {code}")
        frequency, response = sweeps[code]
        try:
            centres[code] = centre_frequency(frequency, response)
        except MeasurementError as error:
            raise MeasurementError(f"code {code}: {error}") from None
    return pick_code(centres, target)


def read_sweep(path):
    """Positive-frequency response from an ngspice wrdata file of I and Q outputs."""
    table = read_table(path, columns=("frequency", "i_out", "q_out"))
    response = 0.5 * (table["i_out"] + 1j * table["q_out"])
    return table["frequency"].real, response


def worst_held_error_pct(trim_centres, use_centres, target=LOW_IF_HZ, points=4001):
    """Worst centre error at the use temperature over parts spread anywhere in the trim range.

    A process spread scales every code's centre by one factor. Each part is trimmed on its
    centres at test temperature and keeps that code, and its error at the use temperature is
    read from the same factor and the simulated drift of that code."""
    for centres in (trim_centres, use_centres):
        pick_code(centres, target)
    lowest = target / max(trim_centres.values())
    highest = target / min(trim_centres.values())
    worst = 0.0
    for factor in np.linspace(lowest, highest, points):
        code = pick_code({code: factor * trim_centres[code] for code in CODES}, target).code
        error = error_pct(factor * use_centres[code], target)
        worst = max(worst, abs(error))
    return worst
