"""Core bench: LO quadrature and duty at the quad gates of iq_core alone.

python3 -m iceiq.bench.core_quadrature, started by signoff once per corner."""

import sys

from .. import CLOCK_HZ, MeasurementError
from ..lo import differential_quadrature
from ..ngspice import Run
from ..table import read_table
from .stimulus import core_surroundings

STOP_S = 0.3e-6
WINDOW_S = 0.15e-6
EDGE_S = 100e-12
SOURCE_OHM = 50
FILTER_INPUT_OHM = 1.7e3
GATES = ("lo_i", "lo_ib", "lo_q", "lo_qb")


def deck():
    period = 1 / CLOCK_HZ
    high = period / 2 - EDGE_S
    nodes = " ".join(f"v(xcore.{gate})" for gate in GATES)
    return f"""
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/4}}
xcore clkp clkn ifp ifn ip in qp qn ibias lo_hold clkout vdd 0 iq_core
{core_surroundings()}

* clock from 50 ohm
vclkp clkp_source 0 pulse(0 {{vdd}} 0 {EDGE_S:.3e} {EDGE_S:.3e} {high:.6e} {period:.6e})
vclkn clkn_source 0 pulse({{vdd}} 0 0 {EDGE_S:.3e} {EDGE_S:.3e} {high:.6e} {period:.6e})
rclkp clkp_source clkp {SOURCE_OHM}
rclkn clkn_source clkn {SOURCE_OHM}

* idle 100 ohm differential IF source
rifp ifp vcm {SOURCE_OHM}
rifn ifn vcm {SOURCE_OHM}

* filter input resistors
rip ip vcm {FILTER_INPUT_OHM:g}
rin in vcm {FILTER_INPUT_OHM:g}
rqp qp vcm {FILTER_INPUT_OHM:g}
rqn qn vcm {FILTER_INPUT_OHM:g}

.option method=gear reltol=1e-4
.save {nodes}
.tran 10p {STOP_S:.6e} 0 20p
.control
set wr_singlescale
set wr_vecnames
run
wrdata gates.txt {nodes}
.endc
"""


def gate_errors(run):
    """Quadrature error and duty errors of both gate pairs, from one short transient."""
    run.simulate("core_quadrature", deck())
    wave = read_table(run.folder / "gates.txt", ("time",) + GATES)
    return differential_quadrature(wave["time"].real, *(wave[gate].real for gate in GATES),
                                   STOP_S - WINDOW_S, STOP_S)


def main():
    try:
        run = Run.from_environment()
        error, duty_i, duty_q = gate_errors(run)
    except MeasurementError as error:
        print(f"core quadrature bench failed: {error}", file=sys.stderr)
        return 1

    print(f"Q leads I by {90 + error:.3f} deg at the quad gates")
    print(f"quad_error_deg = {abs(error):.4f}")
    print(f"duty_i_pct = {duty_i:+.3f}")
    print(f"duty_q_pct = {duty_q:+.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
