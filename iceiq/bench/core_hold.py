"""Core bench: lo_hold raised once the duty loop has settled, then released.

python3 -m iceiq.bench.core_hold, started by signoff once per corner."""

import sys

import numpy as np

from .. import MeasurementError
from ..lo import crossings, differential_quadrature, window_mean
from ..ngspice import Run
from .core_deck import GATES, LO_PERIOD, SETTLED_S, core_deck, read_core
from .stimulus import chosen_clock, core_surroundings

HOLD_S = SETTLED_S
HELD_S = 80e-9
RELEASE_S = HOLD_S + HELD_S
EDGE_S = 100e-12
LOGIC_OHM = 1e3
HELD_SHARE = 0.9
# supply current is taken once the gates are held, to the release
SUPPLY_FROM_S = 30e-9
BACK_S = 50e-9
WINDOW_S = 10 * LO_PERIOD
STOP_S = RELEASE_S + BACK_S + WINDOW_S
NETS = GATES + ("lo_hold",)
LOW_SOURCE = "vhold lo_hold 0 0"


def surroundings():
    """The core's surroundings with lo_hold from the logic, raised at HOLD_S and dropped at
    RELEASE_S."""
    fixed = core_surroundings()
    if fixed.count(LOW_SOURCE) != 1:
        raise MeasurementError("the core's surroundings no longer tie lo_hold low")
    pulse = (f"vhold hold_source 0 pwl(0 0 {HOLD_S:.6e} 0 {HOLD_S + EDGE_S:.6e} {{vdd}} "
             f"{RELEASE_S:.6e} {{vdd}} {RELEASE_S + EDGE_S:.6e} 0)\n"
             f"rhold hold_source lo_hold {LOGIC_OHM:g}")
    return fixed.replace(LOW_SOURCE, pulse)


def hold_time(wave, vdd):
    """From lo_hold's rising mid-swing crossing until every gate stays above HELD_SHARE of vdd
    up to the release."""
    rising, _ = crossings(wave["time"], wave["lo_hold"], vdd / 2)
    rising = rising[(rising > HOLD_S - 1e-9) & (rising < RELEASE_S)]
    if rising.size != 1:
        raise MeasurementError(f"lo_hold rose {rising.size} times around its hold")
    start = rising[0]
    held = (wave["time"] >= start) & (wave["time"] <= RELEASE_S)
    latest = start
    for gate in GATES:
        low = np.nonzero(held & (wave[gate] < HELD_SHARE * vdd))[0]
        if low.size:
            if wave["time"][low[-1] + 1] >= RELEASE_S:
                raise MeasurementError(f"{gate} never stays above {HELD_SHARE:.0%} of vdd while held")
            latest = max(latest, wave["time"][low[-1] + 1])
    return latest - start


def release_errors(wave, vdd):
    """Quadrature and duty errors from BACK_S after lo_hold's falling mid-swing crossing."""
    _, falling = crossings(wave["time"], wave["lo_hold"], vdd / 2)
    falling = falling[falling > RELEASE_S - 1e-9]
    if falling.size != 1:
        raise MeasurementError(f"lo_hold fell {falling.size} times at its release")
    start = falling[0] + BACK_S
    return differential_quadrature(wave["time"], *(wave[gate] for gate in GATES), start,
                                   start + WINDOW_S)


def main():
    try:
        run = Run.from_environment()
        run.simulate("core_hold", core_deck(STOP_S, chosen_clock(run.vdd, STOP_S), NETS,
                                            "hold.txt", surroundings()))
        wave = read_core(run.folder / "hold.txt", NETS)
        held = hold_time(wave, run.vdd)
        supply = window_mean(wave["time"], wave["supply"], HOLD_S + SUPPLY_FROM_S, RELEASE_S)
        error, duty_i, duty_q = release_errors(wave, run.vdd)
    except MeasurementError as error:
        print(f"core hold bench failed: {error}", file=sys.stderr)
        return 1

    print(f"{run.netlist_kind()}, lo_hold raised at {HOLD_S * 1e6:.2f} us for {HELD_S * 1e9:.0f} ns")
    print(f"hold_ns = {held * 1e9:.3f}")
    print(f"hold_supply_ma = {supply * 1e3:.4f}")
    print(f"back in quadrature {BACK_S * 1e9:.0f} ns after the release, "
          f"duty errors {duty_i:+.3f} % (I pair) and {duty_q:+.3f} % (Q pair)")
    print(f"release_error_deg = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
