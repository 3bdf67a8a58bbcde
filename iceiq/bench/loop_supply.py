"""The core's netlist with the clock receivers and the duty loop on a supply of their own,
vdd_loop, so that a bench can take their current apart from the divider's and drivers'.

In the schematic those are the instances of clock_receiver, duty_sense and duty_limits inside
iq_core. In Magic's flat extraction they are the devices with a channel or resistor end on vdd
and another terminal on a net of those instances: one that carries an instance's prefix
(xsense_tail) or that only they share in iq_core (duty_ctl, ngate_p). The widths and lengths
found must add up to those of the cells' own files."""

import re

from .. import MeasurementError
from ..ngspice import ROOT

CELLS = ROOT / "cells"
LOOP_CELLS = ("clock_receiver", "duty_sense", "duty_limits")
SUPPLY = "vdd"
LOOP_SUPPLY = "vdd_loop"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rppd",)
TOLERANCE = 0.01


def size(fields, key):
    """A size in um from key=value fields."""
    for field in fields:
        if field.lower().startswith(f"{key}="):
            text = field.split("=", 1)[1].lower()
            scale = {"u": 1.0, "m": 1e3, "n": 1e-3}.get(text[-1:], None)
            try:
                return float(text[:-1]) * scale if scale else float(text) * 1e6
            except ValueError:
                break
    raise MeasurementError(f"{fields[0]}: no {key} in um")


def subcircuit(text, name):
    """Port names and body lines of one subcircuit."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{name}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise MeasurementError(f"found {len(starts)} subcircuits {name}, not one")
    ends = [n for n in range(starts[0] + 1, len(lines)) if re.match(r"\.ends\b", lines[n], re.I)]
    if not ends:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return lines[starts[0]].split()[2:], starts[0], ends[0], lines


def supplied_devices(body):
    """(kind, length in um, width or length in um) of each device with a channel or resistor
    end on the supply, kind 'mos' or 'res'."""
    found = []
    for line in body:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5] in MOS_MODELS:
            if SUPPLY in (fields[1], fields[3]):
                found.append(("mos", round(size(fields, "l"), 3), size(fields, "w")))
        elif len(fields) > 4 and fields[0][0] in "xX" and fields[4] in RESISTOR_MODELS:
            if SUPPLY in fields[1:3]:
                found.append(("res", round(size(fields, "w"), 3), size(fields, "l")))
    return found


def totals(devices):
    summed = {}
    for kind, key, amount in devices:
        summed[(kind, key)] = summed.get((kind, key), 0.0) + amount
    return summed


def loop_instances(core_text):
    """Instance lines of the loop's cells inside iq_core, and the nets only they share there."""
    _, start, end, lines = subcircuit(core_text, "iq_core")
    instances, others = [], []
    for line in lines[start + 1:end]:
        fields = line.split()
        if fields and fields[0][0] in "xX":
            (instances if fields[-1] in LOOP_CELLS else others).append(fields)
    if not instances:
        raise MeasurementError("iq_core holds no clock receiver or duty loop")
    shared = {net for fields in others for net in fields[1:-1]}
    nets = {net for fields in instances for net in fields[1:-1]} - shared - {SUPPLY}
    return instances, nets


def expected_devices(instances):
    """Supplied devices of every loop instance, from the cells' own files."""
    expected = []
    for fields in instances:
        cell = fields[-1]
        ports, start, end, lines = subcircuit((CELLS / f"{cell}.spice").read_text(), cell)
        if ports.count(SUPPLY) != 1:
            raise MeasurementError(f"{cell} has no single port {SUPPLY}")
        expected += supplied_devices(lines[start + 1:end])
    return expected


def same_totals(found, expected):
    found, expected = totals(found), totals(expected)
    return found.keys() == expected.keys() and all(
        abs(found[key] - expected[key]) <= TOLERANCE * expected[key] for key in expected)


def split_supply(text, core_text):
    """The netlist text with the loop's supply on a new last port of iq_core, vdd_loop."""
    ports, start, end, lines = subcircuit(text, "iq_core")
    if LOOP_SUPPLY in text:
        raise MeasurementError(f"netlist already has a net {LOOP_SUPPLY}")
    if SUPPLY not in ports:
        raise MeasurementError(f"iq_core has no port {SUPPLY}")
    instances, nets = loop_instances(core_text)
    names = {fields[0].lower() for fields in instances}
    prefixes = tuple(f"{name}_" for name in names)
    hierarchical = any(line.split()[-1] in LOOP_CELLS
                       for line in lines[start + 1:end] if line.split())
    moved = []
    for number in range(start + 1, end):
        fields = lines[number].split()
        if not fields or fields[0][0] not in "xX":
            continue
        if hierarchical:
            if fields[0].lower() in names:
                if fields[1:-1].count(SUPPLY) != 1:
                    raise MeasurementError(f"{fields[0]} takes {SUPPLY} other than once")
                fields[fields.index(SUPPLY)] = LOOP_SUPPLY
                moved.append(fields[0].lower())
                lines[number] = " ".join(fields)
            continue
        mos = len(fields) > 5 and fields[5] in MOS_MODELS
        resistor = len(fields) > 4 and fields[4] in RESISTOR_MODELS
        if not (mos or resistor):
            continue
        terminals = [1, 2, 3] if mos else [1, 2]
        ends = [1, 3] if mos else [1, 2]
        if not any(fields[k] == SUPPLY for k in ends):
            continue
        others = [fields[k] for k in terminals if fields[k] != SUPPLY]
        if any(net in nets or net.lower().startswith(prefixes) for net in others):
            for k in ends:
                if fields[k] == SUPPLY:
                    fields[k] = LOOP_SUPPLY
            kind = "mos" if mos else "res"
            moved.append((kind, round(size(fields, "l" if mos else "w"), 3),
                          size(fields, "w" if mos else "l")))
            lines[number] = " ".join(fields)
    if hierarchical:
        if sorted(moved) != sorted(names):
            raise MeasurementError(f"moved {sorted(moved)} to {LOOP_SUPPLY}, expected {sorted(names)}")
    elif not same_totals(moved, expected_devices(instances)):
        raise MeasurementError(f"devices moved to {LOOP_SUPPLY} are {totals(moved)}, the cells "
                               f"have {totals(expected_devices(instances))} (um)")
    lines[start] = f"{lines[start]} {LOOP_SUPPLY}"
    return "\n".join(lines) + "\n"


def core_text():
    return (CELLS / "iq_core.spice").read_text()
