"""Core bench: the duty loop's phase margin by series voltage injection at duty_ctl, and its
settling from either rail.

python3 -m iceiq.bench.core_loop, started by signoff once per corner."""

import dataclasses
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import CLOCK_HZ, MeasurementError
from ..lo import cycle_duties
from ..loop import injected_loop_gain, series_injection, settling_time, unity_margin
from ..ngspice import ROOT, Run
from .core_deck import CLOCK_PERIOD, clock_from, core_deck, read_core
from .loop_supply import MOS_MODELS, size, subcircuit
from .stimulus import NOMINAL_DUTY_PCT

CONTROL = "duty_ctl"
DRIVEN = "duty_ctl_x"
LIMITS_CELL = ROOT / "cells" / "duty_limits.spice"

# settling from the rails, then one injected tone a start
# One tone a run, because the loop's own distortion of one tone landed on the other tones of
# a harmonic set and moved their phase by up to 4 deg.
FINAL_S = 50e-9
TOLERANCE_PCT = 0.1
RAIL_SHARE = 0.25
INJECT_S = 0.55e-6
RESETTLE_S = 0.15e-6
TONE_V = 3e-3
# whole periods of each tone hold whole clock and LO cycles, either side of the crossover
TONES = {True: (CLOCK_HZ / 80, 1), False: (CLOCK_HZ / 32, 1)}
NETS = ("ckp", "ckn", CONTROL, DRIVEN)


def device_size(fields):
    """Width and length of a MOS line, in um."""
    return size(fields, "w"), size(fields, "l")


def control_inputs(cell_text):
    """Width and length of each gate of the voltage-to-current stage on its control port,
    from the cell's own file."""
    lines = cell_text.splitlines()
    header = [line.split() for line in lines if line.lower().startswith(".subckt duty_limits")]
    if len(header) != 1 or CONTROL not in header[0][2:]:
        raise MeasurementError(f"{LIMITS_CELL}: no subcircuit duty_limits with port {CONTROL}")
    gates = [device_size(line.split()) for line in lines
             if len(line.split()) > 5 and line.split()[5] in MOS_MODELS and line.split()[2] == CONTROL]
    if not gates:
        raise MeasurementError(f"{LIMITS_CELL}: no device takes {CONTROL} at its gate")
    return gates


def same_gates(found, expected):
    """The same total width at each length, within 1 %, however the layout split the fingers."""
    def totals(gates):
        widths = {}
        for width, length in gates:
            widths[round(length, 3)] = widths.get(round(length, 3), 0.0) + width
        return widths
    found, expected = totals(found), totals(expected)
    return found.keys() == expected.keys() and all(
        abs(found[length] - expected[length]) <= 0.01 * expected[length] for length in expected)


def break_loop(text, expected_gates):
    """The netlist with the voltage-to-current side of duty_ctl moved to a net of its own.

    In the schematic that side is the instance of duty_limits; in Magic's flat extraction it is
    the devices whose gate is duty_ctl, which must be exactly as many as the cell has."""
    _, start, end, lines = subcircuit(text, "iq_core")
    if re.search(rf"\b{DRIVEN}\b", text):
        raise MeasurementError(f"netlist already has a net {DRIVEN}")
    body = range(start + 1, end)
    hierarchical = any(re.match(r"\.subckt\s+duty_limits\s", line, re.I) for line in lines)
    broken = []
    for number in body:
        fields = lines[number].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        if hierarchical:
            if fields[-1] == "duty_limits" and CONTROL in fields[1:-1]:
                if fields[1:-1].count(CONTROL) != 1:
                    raise MeasurementError(f"{fields[0]} takes {CONTROL} more than once")
                fields[fields.index(CONTROL)] = DRIVEN
                broken.append(number)
        elif len(fields) > 5 and fields[5] in MOS_MODELS and fields[2] == CONTROL:
            fields[2] = DRIVEN
            broken.append(number)
        if broken and broken[-1] == number:
            lines[number] = " ".join(fields)
    if hierarchical and len(broken) != 1:
        raise MeasurementError(f"found {len(broken)} instances of duty_limits inside iq_core, "
                               "expected one")
    if not hierarchical:
        found = [device_size(lines[number].split()) for number in broken]
        if not broken or not same_gates(found, expected_gates):
            raise MeasurementError(f"gates on {CONTROL} inside iq_core are {found}, expected "
                                   f"{expected_gates} (w, l in um)")
    others = [number for number in body if number not in broken
              and re.search(rf"(^|\s){CONTROL}(\s|$)", lines[number])]
    if not others:
        raise MeasurementError(f"nothing is left on the integrator's side of {CONTROL}")
    return lines, end


def tone_window(high_at_start):
    frequency, periods = TONES[high_at_start]
    start = INJECT_S + RESETTLE_S
    return frequency, start, start + periods / frequency


def broken_netlist(run, high_at_start):
    """A copy of the netlist broken at duty_ctl, with the start's tone from INJECT_S on."""
    lines, end = break_loop(run.netlist.read_text(), control_inputs(LIMITS_CELL.read_text()))
    frequency = TONES[high_at_start][0]
    sources = series_injection(CONTROL, DRIVEN, [frequency], [TONE_V], INJECT_S)
    lines[end:end] = ["* loop broken at duty_ctl for the loop-gain bench"] + sources
    path = run.folder / f"iq_core_broken_{frequency / 1e6:.3f}MHz.spice"
    path.write_text("\n".join(lines) + "\n")
    return dataclasses.replace(run, netlist=path)


def simulate(run, high_at_start):
    """One start from a rail, loop broken and a tone injected once it has settled."""
    label = "start_high" if high_at_start else "start_low"
    stop = tone_window(high_at_start)[2]
    clock = clock_from(run.vdd, stop, NOMINAL_DUTY_PCT, 0.0, high_at_start)
    broken = broken_netlist(run, high_at_start)
    broken.simulate(label, core_deck(stop, clock, NETS, f"{label}.txt"))
    return read_core(run.folder / f"{label}.txt", NETS)


def loop_gain(wave, high_at_start):
    frequency, start, stop = tone_window(high_at_start)
    return injected_loop_gain(wave["time"], wave[DRIVEN], wave[CONTROL], [frequency], start, stop)[0]


def internal_duty(wave, stop):
    """Duty of the differential internal clock, averaged over each LO period."""
    ends, duties = cycle_duties(wave["time"], wave["ckp"] - wave["ckn"], 0.0, 0.0, stop)
    pairs = len(duties) // 2 * 2
    return ends[1:pairs:2], duties[:pairs].reshape(-1, 2).mean(axis=1)


def settle(wave, stop):
    """Settling time of the internal duty, against its mean over the last FINAL_S before stop."""
    ends, duties = internal_duty(wave, stop)
    final = float(np.mean(duties[ends > stop - FINAL_S]))
    if np.ptp(duties[ends > stop - FINAL_S]) > TOLERANCE_PCT:
        raise MeasurementError(f"internal duty still moves by more than {TOLERANCE_PCT} % "
                               f"in the last {FINAL_S * 1e9:.0f} ns")
    # the run starts at t = 0, before the first whole cycle
    time = np.concatenate(([0.0], ends))
    return settling_time(time, np.concatenate((duties[:1], duties)), final, TOLERANCE_PCT, 0.0), final


def check_rails(starts, vdd):
    """CLK_P high at the operating point must leave duty_ctl at the low rail, low at the high."""
    high = starts[True][CONTROL][0]
    low = starts[False][CONTROL][0]
    if not (high < RAIL_SHARE * vdd and low > (1 - RAIL_SHARE) * vdd):
        raise MeasurementError(f"duty_ctl starts at {high:.3f} V with CLK_P high and {low:.3f} V "
                               "with it low, not at opposite rails")


def main():
    try:
        run = Run.from_environment()
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {high: pool.submit(simulate, run, high) for high in (True, False)}
            starts = {high: job.result() for high, job in jobs.items()}
        check_rails(starts, run.vdd)
        settled = {high: settle(starts[high], INJECT_S) for high in (True, False)}
        frequencies = np.array([TONES[True][0], TONES[False][0]])
        gains = np.array([loop_gain(starts[True], True), loop_gain(starts[False], False)])
        margin, crossover = unity_margin(frequencies, gains)
    except MeasurementError as error:
        print(f"core loop bench failed: {error}", file=sys.stderr)
        return 1

    print(f"{run.netlist_kind()}, loop broken at {CONTROL} on the voltage-to-current side")
    for frequency, gain in zip(frequencies, gains):
        print(f"loop gain at {frequency / 1e6:.3f} MHz: {abs(gain):.3f} at "
              f"{np.degrees(np.angle(gain)):.1f} deg")
    print(f"pm_deg = {margin:.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    for high in (True, False):
        time, final = settled[high]
        print(f"start with CLK_P {'high' if high else 'low'}: duty_ctl from "
              f"{starts[high][CONTROL][0]:.3f} V, internal duty settles to {final:.3f} % "
              f"within {TOLERANCE_PCT} %")
        print(f"settle_us = {time * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
