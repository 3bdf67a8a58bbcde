"""Model bench: image rejection of the behavioural model on the filter's fitted poles alone.

python3 -m iceiq.bench.model_irr, started by signoff once per corner."""

import sys

from .. import IMAGE_HZ, WANTED_HZ, MeasurementError
from .. import fit
from ..ngspice import Run
from .blocks import filter_sweeps
from .downconvert import tone_figures, transient
from .filter_ac import SOURCE_OHMS, production_trim

IDEAL_LO = dict(lo_quadrature_deg=0.0, duty_i=0.5, duty_q=0.5)


def fitted_filter(run, code, header=None, label="filter_fit"):
    frequency, section1, total = filter_sweeps(run, code, SOURCE_OHMS, header, label)
    return fit.fit_filter(frequency, section1, total)


def ideal_model(filter_fit):
    """Model parameters with an ideal LO and quads, so only the filter sets the image."""
    return fit.model_parameters(filter_fit, 1.0, IDEAL_LO, 0.0, 0.0)


def main():
    try:
        run = Run.from_environment()
        trimmed = production_trim(run)
        filter_fit = fitted_filter(run, trimmed.code)
        parameters = ideal_model(filter_fit)
        waves = {label: transient(run, trimmed.code, frequency, f"model_{label}", model=parameters)
                 for label, frequency in (("wanted", WANTED_HZ), ("image", IMAGE_HZ))}
        result = tone_figures(waves, "model")
    except MeasurementError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    print(f"code {trimmed.code:03b} chosen at 27 C, held at {run.temp:g} C")
    for number, section in enumerate(filter_fit.sections, start=1):
        side = "image side" if section.pole.imag < 0 else "wanted side"
        print(f"section {number}: pole {section.pole.real:+.4e} {section.pole.imag:+.4e}j rad/s "
              f"({side}), residual {section.residual * 100:.2f} %")
    print(f"filter alone, from the fit: image rejection {fit.image_rejection_db(filter_fit):.2f} dB")
    print("irr_db: the behavioural model with an ideal LO, filter fitted on the schematic")
    print(f"irr_db = {result['irr']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
