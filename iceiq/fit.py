"""Parameters of the behavioural model iq_downconverter_model from block simulations."""

import math
from dataclasses import dataclass

import numpy as np

from . import LO_HZ, LOW_IF_HZ, MeasurementError
from .trim import MIN_POINTS

TOLERANCE = 0.05
ROUNDS = 30
SETTLED = 1e-12
GRID_POINTS = 1 << 16
MIN_CUBIC_POINTS = 9
MAX_LINE = 199
MODEL = "iq_downconverter_model"

PARAMETERS = ("flo", "lo_sharpness", "lo_quadrature_deg", "duty_i", "duty_q", "conversion",
              "rif", "a1", "w1", "g1_re", "g1_im", "a2", "w2", "g2_re", "g2_im", "cubic1",
              "cubic2", "cm_fraction", "rout", "rpin", "riref")


@dataclass(frozen=True)
class SectionFit:
    """One complex pole, H(s) = gain / (s - pole), with pole and gain in rad/s."""

    pole: complex
    gain: complex
    residual: float

    @property
    def image_side(self):
        """True when the section rotates the wrong way, its passband at negative frequency."""
        return self.pole.imag < 0

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return self.gain / (s - self.pole)


@dataclass(frozen=True)
class FilterFit:
    section1: SectionFit
    section2: SectionFit

    @property
    def sections(self):
        return self.section1, self.section2

    @property
    def residual(self):
        return max(self.section1.residual, self.section2.residual)


def _array(values, name, dtype):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-d array")
    return array


def check_sweep(frequency, *responses):
    """Frequency (either sign allowed) and complex responses of one sweep."""
    frequency = _array(frequency, "frequency", float)
    responses = [_array(response, "response", complex) for response in responses]
    if any(response.shape != frequency.shape for response in responses):
        raise MeasurementError("sweep frequency and response differ in shape")
    if frequency.size < MIN_POINTS:
        raise MeasurementError(f"sweep has {frequency.size} points, fewer than {MIN_POINTS}")
    if not all(np.all(np.isfinite(array)) for array in (frequency, *responses)):
        raise MeasurementError("sweep holds a non-finite value")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("sweep frequency is not strictly increasing")
    for response in responses:
        if not np.any(response != 0):
            raise MeasurementError("response is zero everywhere")
    return frequency, responses


def _section(frequency, response):
    s = 2j * np.pi * frequency
    peak = np.max(np.abs(response))

    # scale s and H to order one for the solve
    scale = np.max(np.abs(s))
    if scale == 0:
        raise MeasurementError("sweep holds only zero frequency")
    s_unit = s / scale
    h_unit = response / peak

    # H s = G + p H is linear in G and p, and each Sanathanan-Koerner round weights it
    # by 1/|s - p| of the round before so the error approaches that of H itself
    weight = np.ones(frequency.size)
    pole = None
    for _ in range(ROUNDS):
        basis = np.stack([np.ones_like(h_unit), h_unit], axis=1) * weight[:, None]
        solution, *_ = np.linalg.lstsq(basis, h_unit * s_unit * weight, rcond=None)
        gain_unit, new_pole = solution
        if not (np.isfinite(gain_unit) and np.isfinite(new_pole)):
            raise MeasurementError("one-pole fit gave a non-finite pole or gain")
        settled = pole is not None and abs(new_pole - pole) <= SETTLED * max(abs(new_pole), 1.0)
        pole = new_pole
        if settled:
            break
        distance = np.abs(s_unit - pole)
        if np.any(distance == 0):
            raise MeasurementError("fitted pole falls on a sweep point")
        weight = 1 / distance

    fitted = gain_unit / (s_unit - pole)
    residual = float(np.max(np.abs(fitted - h_unit)))
    return SectionFit(pole=complex(pole * scale), gain=complex(gain_unit * peak * scale),
                      residual=residual)


def fit_section(frequency, response):
    """One complex pole fitted to H over a sweep that may reach negative frequency.

    The residual is the largest error of the fit over the sweep as a share of the largest
    abs(H). The sign of the pole's imaginary part is kept as found."""
    frequency, (response,) = check_sweep(frequency, response)
    return _section(frequency, response)


def fit_filter(frequency, section1, total, tolerance=TOLERANCE):
    """Both sections of the filter from section 1's response and the whole filter's.

    The default tolerance of 5 % allows for the active-RC sections, whose OTAs add poles
    far above the band that a one-pole fit cannot follow."""
    frequency, (section1, total) = check_sweep(frequency, section1, total)
    if np.any(section1 == 0):
        raise MeasurementError("section 1 response is zero at some frequency")
    fits = FilterFit(_section(frequency, section1), _section(frequency, total / section1))

    for number, fit in ((1, fits.section1), (2, fits.section2)):
        if fit.residual > tolerance:
            raise MeasurementError(
                f"section {number} is not one complex pole: the fit misses by "
                f"{100 * fit.residual:.2f} %, more than {100 * tolerance:.2f} %")
        if fit.pole.real >= 0:
            raise MeasurementError(f"section {number} pole {fit.pole:.4g} rad/s is not damped")
    return fits


def response(fit, frequency):
    """Fitted H of the whole filter."""
    return fit.section1.response(frequency) * fit.section2.response(frequency)


def image_rejection_db(fit, offset=LOW_IF_HZ):
    """abs(H) at +offset against -offset, in dB, for the filter alone."""
    wanted, image = np.abs(response(fit, [offset, -offset]))
    if image == 0:
        raise MeasurementError("fitted filter has no response at the image")
    return float(20 * np.log10(wanted / image))


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be positive and finite, not {value}")
    return value


def thevenin(load_a, current_a, load_b, current_b):
    """Source voltage and resistance of the quad from its current into two loads.

    Each current amplitude obeys I = V / (Rs + R)."""
    load_a = _positive(load_a, "load a")
    load_b = _positive(load_b, "load b")
    current_a = _positive(current_a, "current a")
    current_b = _positive(current_b, "current b")
    if abs(current_a - current_b) <= 1e-12 * max(current_a, current_b):
        raise MeasurementError("equal currents into both loads give no source resistance")

    source = (current_b * load_b - current_a * load_a) / (current_a - current_b)
    if not source > 0:
        raise MeasurementError(f"source resistance comes out at {source:.4g} ohm")
    return current_a * (source + load_a), source


def lo_fundamental(sharpness):
    """c1(A), the fundamental amplitude of tanh(A sin(theta))."""
    sharpness = _positive(sharpness, "LO sharpness")
    # uniform grid over one period, where the rectangle rule is spectrally accurate
    theta = 2 * np.pi * np.arange(GRID_POINTS) / GRID_POINTS
    return float(2 * np.mean(np.tanh(sharpness * np.sin(theta)) * np.sin(theta)))


def lo_parameters(quadrature_error_deg, duty_error_i_pct, duty_error_q_pct):
    """Model LO parameters from the measured quadrature error and duty errors.

    Duty errors are the high time share of each differential LO less 50 %, in percent."""
    values = {}
    for name, value in (("quadrature error", quadrature_error_deg),
                        ("I duty error", duty_error_i_pct), ("Q duty error", duty_error_q_pct)):
        try:
            values[name] = float(value)
        except (TypeError, ValueError):
            raise MeasurementError(f"{name}: not a number") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{name} is not finite")
    if abs(values["quadrature error"]) >= 90:
        raise MeasurementError(f"quadrature error {values['quadrature error']:.1f} deg is not an LO")
    for name in ("I duty error", "Q duty error"):
        if abs(values[name]) >= 50:
            raise MeasurementError(f"{name} {values[name]:.1f} % leaves no LO pulse")
    return {"lo_quadrature_deg": values["quadrature error"],
            "duty_i": 0.5 + values["I duty error"] / 100,
            "duty_q": 0.5 + values["Q duty error"] / 100}


@dataclass(frozen=True)
class CubicFit:
    a1: float
    a3: float
    a5: float

    @property
    def cubic(self):
        """a3 / a1^3, in 1/V^2, so y = z + cubic z^3 with z = a1 x to third order."""
        return self.a3 / self.a1 ** 3


def fit_cubic(x, y):
    """Odd polynomial a1 x + a3 x^3 + a5 x^5 fitted to a large-signal transfer.

    The output at x = 0 is taken off first. The quintic term only keeps the cubic honest
    over a wide sweep and is not carried into the model. Even-order terms drop out only
    when the sweep is symmetric about zero."""
    x = _array(x, "x", float)
    y = _array(y, "y", float)
    if x.shape != y.shape:
        raise MeasurementError("transfer x and y differ in shape")
    if x.size < MIN_CUBIC_POINTS:
        raise MeasurementError(f"transfer has {x.size} points, fewer than {MIN_CUBIC_POINTS}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("transfer holds a non-finite value")
    if not (x.min() < 0 < x.max()):
        raise MeasurementError("transfer sweep does not span both signs of x")

    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise MeasurementError("transfer holds a repeated x")
    y = y - np.interp(0.0, x, y)

    span = np.max(np.abs(x))
    unit = x / span
    basis = np.stack([unit, unit ** 3, unit ** 5], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    a1, a3, a5 = coefficients / np.array([span, span ** 3, span ** 5])
    if a1 == 0:
        raise MeasurementError("transfer has no linear gain")
    return CubicFit(a1=float(a1), a3=float(a3), a5=float(a5))


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name}: not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return value


def model_parameters(filter_fit, thevenin_ratio, lo, cubic1, cubic2, sharpness=4.0):
    """Parameters of iq_downconverter_model for one trim code.

    thevenin_ratio is the quad's baseband Thevenin amplitude per volt of IF amplitude, and
    lo is the dict from lo_parameters. Parameters left out keep the model's defaults."""
    thevenin_ratio = _positive(thevenin_ratio, "Thevenin ratio")
    missing = [name for name in ("lo_quadrature_deg", "duty_i", "duty_q") if name not in lo]
    if missing:
        raise MeasurementError(f"LO parameters lack {missing}")

    parameters = {
        "flo": LO_HZ,
        "lo_sharpness": _positive(sharpness, "LO sharpness"),
        "lo_quadrature_deg": _finite(lo["lo_quadrature_deg"], "lo_quadrature_deg"),
        "duty_i": _finite(lo["duty_i"], "duty_i"),
        "duty_q": _finite(lo["duty_q"], "duty_q"),
        "conversion": thevenin_ratio / (lo_fundamental(sharpness) / 2),
    }
    for number, section in ((1, filter_fit.section1), (2, filter_fit.section2)):
        parameters[f"a{number}"] = -section.pole.real
        parameters[f"w{number}"] = section.pole.imag
        parameters[f"g{number}_re"] = section.gain.real
        parameters[f"g{number}_im"] = section.gain.imag
    parameters["cubic1"] = _finite(cubic1, "cubic1")
    parameters["cubic2"] = _finite(cubic2, "cubic2")
    return parameters


def model_line(name, parameters):
    """ngspice .model card, folded into '+' lines shorter than 200 characters."""
    if not name or any(character.isspace() for character in name):
        raise MeasurementError(f"model name {name!r} is empty or holds a space")
    unknown = [key for key in parameters if key not in PARAMETERS]
    if unknown:
        raise MeasurementError(f"{MODEL} has no parameters {unknown}")

    lines = [f".model {name} {MODEL}"]
    for key, value in parameters.items():
        field = f"{key}={_finite(value, key):.9g}"
        if len(lines[-1]) + 1 + len(field) > MAX_LINE:
            lines.append("+")
        lines[-1] += " " + field
    return "\n".join(lines)
