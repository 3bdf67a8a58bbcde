"""Startup bench: settling time after the supply ramp, from zero and from OTA outputs at VDD.

python3 -m iceiq.bench.startup, started by signoff once per corner."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import CLOCK_HZ, LO_HZ, MeasurementError
from ..lo import quadrature_error
from ..loop import settling_time
from ..ngspice import Run
from ..table import read_table
from .stimulus import (RAMP_MAX_STEP, RAMP_TRAN_OPTIONS, chosen_clock, clock_input, holds, if_input,
                       quiet_source)

RAMP_END_S = 1e-6
LIMIT_S = 5e-6
CONFIRM_S = 1e-6
FULL_STOP_S = RAMP_END_S + LIMIT_S + CONFIRM_S
STRETCH_STOP_S = RAMP_END_S + 2e-6
CM_TOLERANCE = 5e-3
CM_SHARE = 0.25
CM_WINDOW = 0.08
FINAL_S = 100e-9
DRIFT_SHARE = 0.2
STARTS = ("zero", "preset")
CLOCK_TAIL_CYCLES = 10
OUTPUTS = ("s1i", "s1q", "s2i", "s2q")
COLUMNS = ("time", "lo_i", "lo_q") + OUTPUTS
FILTER_OUTPUTS = ("s1ip", "s1in", "s1qp", "s1qn")
HOLD_OUTPUTS = ("oip", "oin", "oqp", "oqn")


def lo_start(time, lo_i, lo_q, vdd):
    """Earliest moment after which the LO runs in quadrature to the end."""
    period = 1 / LO_HZ
    for moment in np.arange(RAMP_END_S - 0.5e-6, time[-1] - 20 * period, period):
        try:
            quadrature_error(time, lo_i, lo_q, max(moment, time[0]), time[-1], vdd / 2)
        except MeasurementError:
            continue
        return moment
    raise MeasurementError("LO never runs in quadrature")


def drift(time, value):
    """Change that the slope over the last CONFIRM_S adds by the row's limit, or over
    CONFIRM_S where the waveform already reaches past that limit."""
    window = time >= time[-1] - CONFIRM_S
    if np.count_nonzero(window) < 10 or time[-1] - CONFIRM_S < RAMP_END_S:
        raise MeasurementError("waveform too short to judge its final window")
    slope = np.polyfit(time[window] - time[-1], value[window], 1)[0]
    return abs(slope) * max(RAMP_END_S + LIMIT_S - time[-1], CONFIRM_S)


def settle(table, vdd, tolerance=CM_TOLERANCE):
    """Settling moments after the ramp, against the values at the end of the waveform."""
    time = table["time"]
    lo_moment = lo_start(time, table["lo_i"], table["lo_q"], vdd)
    moments = {"lo": max(0.0, lo_moment - RAMP_END_S)}
    tail = time >= time[-1] - FINAL_S
    for output in OUTPUTS:
        common = table[output]
        final = float(np.mean(common[tail]))
        if np.ptp(common[tail]) > CM_TOLERANCE:
            raise MeasurementError(f"{output}: common mode still moving at the end")
        creep = drift(time, common)
        if creep > DRIFT_SHARE * CM_TOLERANCE:
            raise MeasurementError(f"{output}: common mode still creeping at the end, "
                                   f"{creep * 1e3:.1f} mV by the next check")
        if abs(final - CM_SHARE * vdd) > CM_WINDOW:
            raise MeasurementError(f"{output}: common mode ends at {final:.3f} V, "
                                   f"not within {CM_WINDOW:g} V of {CM_SHARE * vdd:.3f} V")
        moments[output] = settling_time(time, common, final, tolerance, RAMP_END_S)
    return moments


def settled_early(table, vdd):
    """Moments from a short transient, or None where only the full length can tell.

    Every output must have settled at least CONFIRM_S before the end, and its slope over
    that window may move it by no more than a fifth of the tolerance up to the row's limit.
    The moments are taken against the tolerance less that drift, so they never fall short
    of what the full length would give."""
    time = table["time"]
    margin = CM_TOLERANCE - max(drift(time, table[output]) for output in OUTPUTS)
    try:
        moments = settle(table, vdd, margin)
    except MeasurementError:
        return None
    if max(moments.values()) > time[-1] - CONFIRM_S - RAMP_END_S:
        return None
    return moments


def start_deck(start, stop, label, vdd):
    # the clock runs on past the end, as a free-running source would
    clock = chosen_clock(vdd, stop + CLOCK_TAIL_CYCLES / CLOCK_HZ)
    body = f"""
vdd vdd 0 pwl(0 0 {RAMP_END_S:.6e} {{vdd}})

xdut vdd 0 clk_p clk_n if_p if_n iref 0 vdd vdd oip oin oqp oqn iq_downconverter
{clock_input(clock)}
iref vdd iref dc 20u
rref vdd iref 1meg
{if_input(quiet_source())}

* sampling holds
{holds("o")}
"""
    if start == "preset":
        # An .ic on these nodes does not hold them once the supply ramp starts, so switches do.
        body += f"""
* every ota output at vdd through the ramp
vhold hold 0 pwl(0 1 {RAMP_END_S - 1e-9:.6e} 1 {RAMP_END_S:.6e} 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
"""
        nodes = [f"xdut.xfilter.{name}" for name in FILTER_OUTPUTS] + list(HOLD_OUTPUTS)
        body += "\n".join(f"shold{number} {node} vdd hold 0 hold_switch"
                          for number, node in enumerate(nodes)) + "\n"

    saved = (["v(xdut.xcore.lo_i)", "v(xdut.xcore.lo_q)"]
             + [f"v(xdut.xfilter.{name})" for name in FILTER_OUTPUTS]
             + [f"v({name})" for name in HOLD_OUTPUTS])
    body += f"""
.option {RAMP_TRAN_OPTIONS}
.save {" ".join(saved)}
.tran {RAMP_MAX_STEP} {stop:.6e} 0 {RAMP_MAX_STEP} uic
.control
set wr_singlescale
set wr_vecnames
run
let lo_i = v(xdut.xcore.lo_i)
let lo_q = v(xdut.xcore.lo_q)
let s1i = (v(xdut.xfilter.s1ip) + v(xdut.xfilter.s1in)) / 2
let s1q = (v(xdut.xfilter.s1qp) + v(xdut.xfilter.s1qn)) / 2
let s2i = (v(oip) + v(oin)) / 2
let s2q = (v(oqp) + v(oqn)) / 2
wrdata {label}.txt lo_i lo_q s1i s1q s2i s2q
.endc
"""
    return body


def read_start(path):
    return {name: values.real for name, values in read_table(path, COLUMNS).items()}


def simulate(run, start, stop):
    label = f"{start}_{stop * 1e6:.1f}us".replace(".", "p")
    run.simulate(label, start_deck(start, stop, label, run.vdd),
                 parents=("iq_downconverter", "cb_filter"))
    return read_start(run.folder / f"{label}.txt")


def run_start(run, start):
    """Short transient first, and the full length only where it cannot confirm the end."""
    table = simulate(run, start, STRETCH_STOP_S)
    moments = settled_early(table, run.vdd)
    if moments is not None:
        return STRETCH_STOP_S, moments
    table = simulate(run, start, FULL_STOP_S)
    return FULL_STOP_S, settle(table, run.vdd)


def worst(results):
    return max(max(moments.values()) for _, moments in results.values())


def main():
    try:
        run = Run.from_environment()
        with ThreadPoolExecutor(max_workers=len(STARTS)) as pool:
            jobs = {start: pool.submit(run_start, run, start) for start in STARTS}
            results = {start: job.result() for start, job in jobs.items()}
    except MeasurementError as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        return 1

    for start, (stop, moments) in results.items():
        detail = ", ".join(f"{name} {value * 1e6:.2f}" for name, value in moments.items())
        print(f"start from {start}, simulated to {stop * 1e6:.1f} us: "
              f"settled after the ramp (us): {detail}")
    print(f"settle_us = {worst(results) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
