"""Predistortion of the filter's damping and cross-coupling resistors for the in-place OTAs.

python3 -m iceiq.predistort fits the two complex poles of the filter's AC response at code 011
at the typical corner and scales R_d and R_x of each section until the poles sit on the
prototype. It prints the values to be typed into cells/cb_filter.spice."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .bench import filter_ac
from .ngspice import ERROR_PATTERNS, ROOT, spiceinit_text
from .trim import DEFAULT_CODE, read_sweep

# prototype poles -a + j w1 (section 1) and -a + j w2 (section 2)
DAMPING = 2 * math.pi * 0.2121e6
SECTION_1 = 2 * math.pi * 1.8371e6
SECTION_2 = 2 * math.pi * 1.4129e6
FIT_BAND_HZ = (0.9e6, 2.4e6)
ROUNDS = 4
LEAF_CELLS = ("ota", "rtrim", "bias_tree")
TT_HEADER = """.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
"""


def fit_poles(frequency, response, band=FIT_BAND_HZ):
    """Poles of K / ((s - p1)(s - p2)) fitted to a complex response, highest frequency first."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 10:
        raise MeasurementError("fewer than 10 points in the fitting band")
    if not np.all(np.isfinite(response[inside])) or np.any(response[inside] == 0):
        raise MeasurementError("response is not finite and non-zero in the fitting band")

    # 1/H is a quadratic in s, so the fit is linear; s is scaled to MHz for conditioning
    s = 1j * frequency[inside] / 1e6
    basis = np.stack([s * s, s, np.ones_like(s)], axis=1)
    coefficients, *_ = np.linalg.lstsq(basis, 1 / response[inside], rcond=None)
    poles = np.roots(coefficients) * 2 * math.pi * 1e6
    return sorted(poles, key=lambda pole: -pole.imag)


def filter_values(text):
    values = {}
    for name in ("rd1", "rx1", "rd2", "rx2"):
        found = re.search(rf"\b{name}=([0-9.]+)k\b", text)
        if not found:
            raise MeasurementError(f"cb_filter: no value for {name} in kohm")
        values[name] = float(found.group(1)) * 1e3
    return values


def with_values(text, values):
    for name, value in values.items():
        text = re.sub(rf"\b{name}=[0-9.]+k\b", f"{name}={value / 1e3:.4g}k", text)
    return text


def simulate(folder, filter_text, round_index):
    (folder / f"cb_filter_{round_index}.spice").write_text(filter_text)
    sweep = f"sweep_{round_index}.txt"
    deck = (f"predistortion round {round_index}\n.include header.spice\n.include cells.spice\n"
            f".include cb_filter_{round_index}.spice\n" + filter_ac.NETLIST +
            filter_ac.control(filter_ac.sweep_commands(DEFAULT_CODE, 1.2, sweep)) + ".end\n")
    name = f"round_{round_index}"
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or ERROR_PATTERNS.search(text):
        raise MeasurementError(f"{name}.sp: ngspice failed; see {folder / name}.log")
    return read_sweep(folder / sweep)


def main():
    folder = ROOT / "build" / "predistort"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
        (folder / ".spiceinit").write_text(spiceinit_text())
        (folder / "header.spice").write_text(TT_HEADER.format(models=models))
        (folder / "cells.spice").write_text(
            "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in LEAF_CELLS))
        text = (ROOT / "cells" / "cb_filter.spice").read_text()
        values = filter_values(text)
        for round_index in range(ROUNDS):
            poles = fit_poles(*simulate(folder, with_values(text, values), round_index))
            for pole, (section, target) in zip(poles, (("1", SECTION_1), ("2", SECTION_2))):
                print(f"round {round_index} section {section}: damping {-pole.real / DAMPING:.4f}, "
                      f"frequency {pole.imag / target:.4f} of the prototype")
                values[f"rd{section}"] *= -pole.real / DAMPING
                values[f"rx{section}"] *= pole.imag / target
    except MeasurementError as error:
        print(f"predistortion failed: {error}", file=sys.stderr)
        return 1
    print(" ".join(f"{name}={value / 1e3:.4g}k" for name, value in values.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
