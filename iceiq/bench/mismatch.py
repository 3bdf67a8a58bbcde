"""Mismatch bench: image rejection of one sample from the filter's AC and the LO quadrature.

python3 -m iceiq.bench.mismatch, started by signoff once per mismatch sample."""

import math
import sys

import numpy as np

from .. import CLOCK_HZ, LOW_IF_HZ, MeasurementError
from ..lo import quadrature_error
from ..ngspice import Run
from ..table import read_table
from .downconvert import LO_NODES
from .filter_ac import NETLIST, control, negative_frequency, production_trim, set_code

DIVIDER_STOP_S = 0.3e-6
DIVIDER_WINDOW_S = 0.15e-6
CORE_LO_NODES = tuple(node.replace("xdut.", "", 1) for node in LO_NODES)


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


def divider_error(run):
    period = 1 / CLOCK_HZ
    high = period / 2 - 100e-12
    nodes = " ".join(f"v({node})" for node in CORE_LO_NODES)
    body = f"""
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/4}}
xcore clk_p clk_n if_p if_n ip in qp qn vdd 0 iq_core
vclkp cp 0 pulse(0 {{vdd}} 0 100p 100p {high:.6e} {period:.6e})
vclkn cn 0 pulse({{vdd}} 0 0 100p 100p {high:.6e} {period:.6e})
rclkp cp clk_p 50
rclkn cn clk_n 50
rsp if_p vcm 50
rsn if_n vcm 50
* filter input resistors into virtual grounds
rip ip vcm 1.5k
rin in vcm 1.5k
rqp qp vcm 1.5k
rqn qn vcm 1.5k
.option method=gear reltol=1e-4
.save {nodes}
.tran 10p {DIVIDER_STOP_S:.6e} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata divider.txt {nodes}
.endc
"""
    run.simulate("divider", body, parents=("iq_core",))
    wave = read_table(run.folder / "divider.txt", ("time", "lo_i", "lo_q"))
    return quadrature_error(wave["time"].real, wave["lo_i"].real, wave["lo_q"].real,
                            DIVIDER_STOP_S - DIVIDER_WINDOW_S, DIVIDER_STOP_S, run.vdd / 2)


def main():
    try:
        run = Run.from_environment()
        trimmed = production_trim(run)
        wanted, image = image_response(run, trimmed.code)
        error_deg = divider_error(run)
    except MeasurementError as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        return 1

    leak = math.tan(math.radians(abs(error_deg)) / 2)
    irr = 20 * np.log10(wanted / math.hypot(image, leak * wanted))
    print(f"code {trimmed.code:03b} chosen at 27 C, residue {trimmed.error_pct:+.2f} %")
    print(f"filter image rejection {20 * np.log10(wanted / image):.2f} dB, "
          f"LO quadrature error {error_deg:+.3f} deg")
    print(f"irr_db = {irr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
