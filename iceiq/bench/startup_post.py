"""Settling time after the supply ramp, from the startup deck's waveforms.

python3 -m iceiq.bench.startup_post, run by signoff after the startup deck."""

import os
import sys
from pathlib import Path

import numpy as np

from .. import LO_HZ, MeasurementError
from ..lo import quadrature_error
from ..loop import settling_time
from ..table import read_table

RAMP_END_S = 1e-6
CM_TOLERANCE = 5e-3
CM_SHARE = 0.25
CM_WINDOW = 0.08
FINAL_S = 100e-9
STARTS = ("zero", "preset")
OUTPUTS = ("s1i", "s1q", "s2i", "s2q")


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


def settle(table, prefix, vdd):
    time = table["time"]
    lo_moment = lo_start(time, table[f"{prefix}_lo_i"], table[f"{prefix}_lo_q"], vdd)
    moments = {"lo": max(0.0, lo_moment - RAMP_END_S)}
    tail = time >= time[-1] - FINAL_S
    for output in OUTPUTS:
        common = table[f"{prefix}_{output}"]
        final = float(np.mean(common[tail]))
        if np.ptp(common[tail]) > CM_TOLERANCE:
            raise MeasurementError(f"{prefix} {output}: common mode still moving at the end")
        if abs(final - CM_SHARE * vdd) > CM_WINDOW:
            raise MeasurementError(f"{prefix} {output}: common mode ends at {final:.3f} V, "
                                   f"not within {CM_WINDOW:g} V of {CM_SHARE * vdd:.3f} V")
        moments[output] = settling_time(time, common, final, CM_TOLERANCE, RAMP_END_S)
    return moments


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    columns = ["time"]
    for prefix in STARTS:
        columns += [f"{prefix}_lo_i", f"{prefix}_lo_q"] + [f"{prefix}_{name}" for name in OUTPUTS]
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        table = {name: values.real for name, values in
                 read_table(folder / "startup.txt", columns).items()}
        worst = 0.0
        for prefix in STARTS:
            moments = settle(table, prefix, vdd)
            detail = ", ".join(f"{name} {value * 1e6:.2f}" for name, value in moments.items())
            print(f"start from {prefix}: settled after the ramp (us): {detail}")
            worst = max(worst, max(moments.values()))
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"startup post failed: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {worst * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
