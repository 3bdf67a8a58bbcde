"""Mismatch bench: image rejection of one sample from the filter's AC and the LO quadrature,
with the core's duty loop in the LO path.

python3 -m iceiq.bench.mismatch, started by signoff once per mismatch sample."""

import math
import sys

import numpy as np

from .. import LOW_IF_HZ, MeasurementError
from ..ngspice import Run
from ..table import read_table
from .core_quadrature import gate_errors
from .filter_ac import NETLIST, control, negative_frequency, production_trim, set_code


def image_response(run, code):
    """H(+f) with the quadrature drive and H(-f) with Q's phase reversed, at 1.625 MHz."""
    point = f"ac lin 1 {LOW_IF_HZ:.6e} {LOW_IF_HZ:.6e}"
    commands = (f"{set_code(code, run.vdd)}\n{point}\nwrdata plus.txt v(oip,oin) v(oqp,oqn)\n"
                f"{negative_frequency()}{point}\nwrdata minus.txt v(oip,oin) v(oqp,oqn)\n")
    run.simulate("image_ac", NETLIST + control(commands), parents=("cb_filter",))
    columns = ("frequency", "i_out", "q_out")
    plus = read_table(run.folder / "plus.txt", columns)
    minus = read_table(run.folder / "minus.txt", columns)
    wanted = abs(plus["i_out"][0] + 1j * plus["q_out"][0]) / 2
    image = abs(minus["i_out"][0] - 1j * minus["q_out"][0]) / 2
    return wanted, image


def main():
    try:
        run = Run.from_environment()
        trimmed = production_trim(run)
        wanted, image = image_response(run, trimmed.code)
        error_deg, duty_i, duty_q = gate_errors(run)
    except MeasurementError as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    leak = math.tan(math.radians(abs(error_deg)) / 2)
    irr = 20 * np.log10(wanted / math.hypot(image, leak * wanted))
    print(f"code {trimmed.code:03b} chosen at 27 C, residue {trimmed.error_pct:+.2f} %")
    print(f"filter image rejection {20 * np.log10(wanted / image):.2f} dB, "
          f"LO quadrature error {error_deg:+.3f} deg, duty error {duty_i:+.3f} % (I pair) "
          f"and {duty_q:+.3f} % (Q pair)")
    print("the LO errors come from the core's gate transient with its duty loop included, "
          "taken once the loop has settled")
    print(f"lo_error_deg = {error_deg:.4f}")
    print(f"duty_i_pct = {duty_i:.4f}")
    print(f"duty_q_pct = {duty_q:.4f}")
    print(f"irr_db = {irr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
