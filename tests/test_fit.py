import math
from pathlib import Path

import numpy as np
import pytest

from iceiq import LO_HZ, MeasurementError
from iceiq.fit import (PARAMETERS, fit_cubic, fit_filter, fit_section, image_rejection_db,
                       lo_fundamental, lo_parameters, model_line, model_parameters, response,
                       thevenin)
from iceiq.trim import read_sweep

CASES = Path(__file__).parent / "cases"
POLE_1 = -1.5e6 + 1.17e7j
POLE_2 = -1.5e6 + 9.0e6j
GAIN_1 = 1.2e6 * np.exp(0.4j)
GAIN_2 = 0.9e6 * np.exp(-1.1j)
FREQUENCY = np.concatenate([np.arange(-3.4e6, -0.6e6 + 1, 20e3),
                            np.arange(0.6e6, 3.4e6 + 1, 20e3)])


def one_pole(pole, gain, frequency=FREQUENCY):
    return gain / (2j * np.pi * frequency - pole)


def sections(pole_1=POLE_1, pole_2=POLE_2):
    first = one_pole(pole_1, GAIN_1)
    return first, first * one_pole(pole_2, GAIN_2)


def noisy(values, generator, level=0.01):
    noise = generator.standard_normal(values.size) + 1j * generator.standard_normal(values.size)
    return values * (1 + level * noise / math.sqrt(2))


def test_known_sections_are_recovered():
    fit = fit_filter(FREQUENCY, *sections())
    assert abs(fit.section1.pole / POLE_1 - 1) < 1e-6
    assert abs(fit.section2.pole / POLE_2 - 1) < 1e-6
    assert abs(fit.section1.gain / GAIN_1 - 1) < 1e-6
    assert abs(fit.section2.gain / GAIN_2 - 1) < 1e-6
    assert fit.residual < 1e-6
    assert not fit.section1.image_side and not fit.section2.image_side
    assert fit.sections == (fit.section1, fit.section2)
    assert np.allclose(response(fit, FREQUENCY), sections()[1], rtol=1e-6)
    assert image_rejection_db(fit) > 35


def test_noisy_sections_are_recovered():
    generator = np.random.default_rng(7)
    first, total = sections()
    fit = fit_filter(FREQUENCY, noisy(first, generator), noisy(total, generator))
    assert abs(fit.section1.pole / POLE_1 - 1) < 2e-3
    assert abs(fit.section2.pole / POLE_2 - 1) < 2e-3
    assert abs(fit.section1.gain / GAIN_1 - 1) < 5e-3
    assert abs(fit.section2.gain / GAIN_2 - 1) < 5e-3


def test_wrong_way_section_keeps_its_sign():
    swapped = POLE_2.conjugate()
    fit = fit_filter(FREQUENCY, *sections(pole_2=swapped))
    assert abs(fit.section2.pole / swapped - 1) < 1e-6
    assert fit.section2.pole.imag < 0
    assert fit.section2.image_side and not fit.section1.image_side
    # one section the wrong way leaves the filter with almost no image rejection
    assert abs(image_rejection_db(fit)) < 1.0


def test_wrong_way_filter_passes_the_image():
    correct = image_rejection_db(fit_filter(FREQUENCY, *sections()))
    first_swapped = fit_filter(FREQUENCY, *sections(pole_1=POLE_1.conjugate()))
    assert first_swapped.section1.image_side
    assert image_rejection_db(first_swapped) < 0

    both = fit_filter(FREQUENCY, *sections(POLE_1.conjugate(), POLE_2.conjugate()))
    assert both.section1.image_side and both.section2.image_side
    assert image_rejection_db(both) == pytest.approx(-correct, rel=1e-6)


def test_far_ota_pole_fits_within_the_default_tolerance():
    ota = 1 / (1 + 2j * np.pi * FREQUENCY / (2 * np.pi * 200e6))
    first, total = sections()
    fit = fit_filter(FREQUENCY, first * ota, total * ota * ota)
    assert 0 < fit.residual < 0.05
    assert abs(fit.section1.pole / POLE_1 - 1) < 0.01


def test_response_that_is_not_two_poles_fails():
    first, _ = sections()
    flat = np.ones(FREQUENCY.size, dtype=complex)
    with pytest.raises(MeasurementError, match="section 2"):
        fit_filter(FREQUENCY, first, flat)
    with pytest.raises(MeasurementError, match="section 1"):
        fit_filter(FREQUENCY, flat, flat)
    assert fit_section(FREQUENCY, flat).residual > 0.5


def test_growing_section_fails():
    with pytest.raises(MeasurementError, match="damped"):
        fit_filter(FREQUENCY, *sections(pole_2=-POLE_2.conjugate()))


def test_tight_tolerance_fails():
    generator = np.random.default_rng(3)
    first, total = sections()
    with pytest.raises(MeasurementError, match="misses"):
        fit_filter(FREQUENCY, noisy(first, generator), noisy(total, generator), tolerance=1e-3)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_short.txt", "sweep_nan.txt",
                                  "sweep_columns.txt", "sweep_empty.txt", "no_such_sweep.txt"])
def test_bad_sweep_files_fail(name):
    with pytest.raises(MeasurementError):
        frequency, values = read_sweep(CASES / name)
        fit_filter(frequency, values, values * values)


def test_bad_arrays_fail():
    first, total = sections()
    with pytest.raises(MeasurementError, match="shape"):
        fit_filter(FREQUENCY, first[:-1], total)
    with pytest.raises(MeasurementError, match="fewer"):
        fit_filter(FREQUENCY[:19], first[:19], total[:19])
    broken = total.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        fit_filter(FREQUENCY, first, broken)
    with pytest.raises(MeasurementError, match="non-finite"):
        fit_filter(np.where(FREQUENCY > 3e6, np.inf, FREQUENCY), first, total)
    with pytest.raises(MeasurementError, match="increasing"):
        fit_filter(FREQUENCY[::-1], first, total)
    repeated = FREQUENCY.copy()
    repeated[10] = repeated[9]
    with pytest.raises(MeasurementError, match="increasing"):
        fit_filter(repeated, first, total)
    with pytest.raises(MeasurementError, match="zero everywhere"):
        fit_filter(FREQUENCY, first, np.zeros(FREQUENCY.size))
    with pytest.raises(MeasurementError):
        fit_filter(FREQUENCY, ["a"] * FREQUENCY.size, total)


def test_thevenin_source_is_recovered():
    voltage, source = 0.6, 180.0
    loads = (1.5e3, 750.0)
    currents = [voltage / (source + load) for load in loads]
    found_voltage, found_source = thevenin(loads[0], currents[0], loads[1], currents[1])
    assert found_voltage == pytest.approx(voltage, rel=1e-9)
    assert found_source == pytest.approx(source, rel=1e-9)


def test_thevenin_rejects_impossible_currents():
    with pytest.raises(MeasurementError, match="equal"):
        thevenin(1.5e3, 1e-3, 750.0, 1e-3)
    with pytest.raises(MeasurementError, match="source resistance"):
        thevenin(1.5e3, 0.6 / 1000, 750.0, 0.6 / 1500)
    with pytest.raises(MeasurementError):
        thevenin(1.5e3, float("nan"), 750.0, 1e-3)


def test_lo_fundamental_limits():
    assert lo_fundamental(1e4) == pytest.approx(4 / math.pi, rel=1e-6)
    assert lo_fundamental(1e-3) == pytest.approx(1e-3, rel=1e-6)
    assert lo_fundamental(1e-3) < 1e-3
    assert 1.0 < lo_fundamental(4.0) < 4 / math.pi
    with pytest.raises(MeasurementError):
        lo_fundamental(0.0)


def test_lo_parameters():
    lo = lo_parameters(1.5, -2.0, 0.5)
    assert lo == pytest.approx({"lo_quadrature_deg": 1.5, "duty_i": 0.48, "duty_q": 0.505})
    with pytest.raises(MeasurementError):
        lo_parameters(float("nan"), 0.0, 0.0)
    with pytest.raises(MeasurementError):
        lo_parameters(0.0, 50.0, 0.0)


def test_known_cubic_is_recovered():
    x = np.linspace(-0.4, 0.4, 41)
    y = 0.02 + 3.2 * x - 1.1 * x ** 3 + 0.3 * x ** 5
    fit = fit_cubic(x[::-1], y[::-1])
    assert fit.a1 == pytest.approx(3.2, rel=1e-9)
    assert fit.a3 == pytest.approx(-1.1, rel=1e-9)
    assert fit.cubic == pytest.approx(-1.1 / 3.2 ** 3, rel=1e-9)


def test_bad_transfers_fail():
    x = np.linspace(0.0, 0.4, 21)
    with pytest.raises(MeasurementError, match="both signs"):
        fit_cubic(x, 3.2 * x)
    with pytest.raises(MeasurementError, match="fewer"):
        fit_cubic(np.linspace(-1, 1, 8), np.linspace(-1, 1, 8))
    y = np.linspace(-1, 1, 21)
    y[3] = np.inf
    with pytest.raises(MeasurementError, match="non-finite"):
        fit_cubic(np.linspace(-1, 1, 21), y)


def parse_model(text):
    tokens = " ".join(line.lstrip("+") for line in text.splitlines()).split()
    return tokens[:3], {key: float(value) for key, value in
                        (token.split("=") for token in tokens[3:])}


def test_model_card_round_trip():
    fit = fit_filter(FREQUENCY, *sections())
    parameters = model_parameters(fit, 0.31, lo_parameters(1.5, -2.0, 0.5), -0.034, 0.012)
    assert set(parameters) <= set(PARAMETERS)
    for name in ("flo", "lo_sharpness", "lo_quadrature_deg", "duty_i", "duty_q", "conversion",
                 "a1", "w1", "g1_re", "g1_im", "a2", "w2", "g2_re", "g2_im", "cubic1", "cubic2"):
        assert name in parameters
    assert parameters["flo"] == LO_HZ
    assert parameters["a1"] == pytest.approx(1.5e6)
    assert parameters["w2"] == pytest.approx(9.0e6)
    assert complex(parameters["g2_re"], parameters["g2_im"]) == pytest.approx(GAIN_2)
    assert parameters["conversion"] * lo_fundamental(4.0) / 2 == pytest.approx(0.31)

    text = model_line("iq_tt", parameters)
    lines = text.splitlines()
    assert len(lines) > 1
    assert all(len(line) < 200 for line in lines)
    assert all(line.startswith("+ ") for line in lines[1:])
    head, values = parse_model(text)
    assert head == [".model", "iq_tt", "iq_downconverter_model"]
    assert values.keys() == parameters.keys()
    for name, value in parameters.items():
        assert values[name] == pytest.approx(value, rel=1e-8)


def test_model_card_rejects_bad_values():
    with pytest.raises(MeasurementError):
        model_line("iq_tt", {"a1": float("nan")})
    with pytest.raises(MeasurementError):
        model_line("iq_tt", {"alpha": 1.0})
    with pytest.raises(MeasurementError):
        model_line("iq tt", {"a1": 1.0})
