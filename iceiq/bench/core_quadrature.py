"""Core bench: LO quadrature and duty at the quad gates of iq_core alone, once its duty loop
has settled, with the core's supply current and the swing of its logic clock.

python3 -m iceiq.bench.core_quadrature, started by signoff once per corner."""

import dataclasses
import sys

import numpy as np

from .. import MeasurementError
from ..lo import settled_quadrature, transition_times, window_mean
from ..ngspice import Run
from .core_deck import GATES, LO_PERIOD, SETTLED_S, core_deck, read_core
from .loop_supply import core_text, split_supply
from .stimulus import chosen_clock

WINDOW_S = 10 * LO_PERIOD
STOP_S = SETTLED_S + WINDOW_S
NETS = GATES + ("clkout",)
# the two halves of the window must agree this well, or the loop was still moving
SETTLED_DEG = 0.1


def gate_run(run, loop_supply=False):
    run.simulate("core_quadrature", core_deck(STOP_S, chosen_clock(run.vdd, STOP_S), NETS,
                                              "gates.txt", loop_supply=loop_supply))
    return read_core(run.folder / "gates.txt", NETS, loop_supply)


def loop_supply_run(run):
    """A copy of the netlist with the receivers and the duty loop on vdd_loop."""
    path = run.folder / "iq_core_loop_supply.spice"
    path.write_text(split_supply(run.netlist.read_text(), core_text()))
    return dataclasses.replace(run, netlist=path)


def settled_errors(wave):
    """Quadrature and duty errors over the window, after checking that both halves agree."""
    return settled_quadrature(wave["time"], *(wave[gate] for gate in GATES), SETTLED_S, STOP_S,
                              SETTLED_DEG)


def gate_errors(run):
    """Quadrature error and duty errors of both gate pairs, once the duty loop has settled."""
    return settled_errors(gate_run(run))


def main():
    try:
        run = Run.from_environment()
        wave = gate_run(loop_supply_run(run), loop_supply=True)
        error, duty_i, duty_q = settled_errors(wave)
        loop = window_mean(wave["time"], wave["loop_supply"], SETTLED_S, STOP_S)
        supply = window_mean(wave["time"], wave["supply"], SETTLED_S, STOP_S) + loop
        window = (wave["time"] >= SETTLED_S) & (wave["time"] <= STOP_S)
        swing = np.ptp(wave["clkout"][window]) / run.vdd * 100
        edge = max(max(transition_times(wave["time"], wave[gate], 0.1 * run.vdd, 0.9 * run.vdd,
                                        SETTLED_S, STOP_S)) for gate in GATES)
    except MeasurementError as error:
        print(f"core quadrature bench failed: {error}", file=sys.stderr)
        return 1

    print(f"{run.netlist_kind()}, figures from {SETTLED_S * 1e6:.2f} to {STOP_S * 1e6:.3f} us")
    print(f"Q leads I by {90 + error:.3f} deg at the quad gates")
    print(f"quad_error_deg = {abs(error):.4f}")
    print(f"duty_i_pct = {duty_i:+.3f}")
    print(f"duty_q_pct = {duty_q:+.3f}")
    print(f"supply_ma = {supply * 1e3:.4f}")
    print("of which the clock receivers and the duty loop, on a supply of their own:")
    print(f"loop_supply_ma = {loop * 1e3:.4f}")
    print(f"clkout_swing_pct = {swing:.2f}")
    print(f"gate_edge_ps = {edge * 1e12:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
