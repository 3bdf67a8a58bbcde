import numpy as np
import pytest

from iceiq import MeasurementError
from iceiq.bench import core_hold, core_loop, loop_supply
from iceiq.bench.core_deck import CLOCK_PERIOD, clock_from
from iceiq.loop import series_injection

LIMITS = """.subckt duty_limits duty_ctl ibias ngate_p pgate_p ngate_n pgate_n vdd vss
xinc pgate_n duty_ctl tailc vss sg13_lv_nmos w=4u l=2u ng=1
xinr pgate_p ref tailr vss sg13_lv_nmos w=4u l=2u ng=1
.ends duty_limits
"""

HIERARCHICAL = LIMITS + """.subckt iq_core clkp clkn vdd vss
xsense ckp ckn duty_ctl ibias vdd vss duty_sense
xlimits duty_ctl ibias ngate_p pgate_p ngate_n pgate_n vdd vss duty_limits
.ends iq_core
"""

FLAT = """.subckt iq_core clkp clkn vdd vss
X1 duty_ctl xsense_casc xsense_foldn vss sg13_lv_nmos w=4u l=1u
X2 xlimits_pgate_n duty_ctl xlimits_tailc vss sg13_lv_nmos w=4u l=2u
X3 xlimits_pgate_p xlimits_ref xlimits_tailr vss sg13_lv_nmos w=4u l=2u
C1 duty_ctl vss 1.5f
.ends
"""


def test_control_inputs_of_the_cell_file():
    assert core_loop.control_inputs(core_loop.LIMITS_CELL.read_text()) == [(4.0, 2.0)]
    assert core_loop.control_inputs(LIMITS) == [(4.0, 2.0)]
    with pytest.raises(MeasurementError):
        core_loop.control_inputs(LIMITS.replace("duty_ctl", "ctl"))


def test_break_in_the_schematic():
    lines, end = core_loop.break_loop(HIERARCHICAL, [(4.0, 2.0)])
    assert "xlimits duty_ctl_x ibias" in "\n".join(lines)
    assert "xsense ckp ckn duty_ctl ibias" in "\n".join(lines)
    assert lines[end].startswith(".ends iq_core")


def test_break_in_the_flat_extraction():
    lines, _ = core_loop.break_loop(FLAT, [(4.0, 2.0)])
    text = "\n".join(lines)
    assert "X2 xlimits_pgate_n duty_ctl_x xlimits_tailc" in text
    assert "X1 duty_ctl xsense_casc" in text
    assert "C1 duty_ctl vss" in text


def test_break_takes_a_gate_drawn_as_two_fingers():
    split = FLAT.replace("X2 xlimits_pgate_n duty_ctl xlimits_tailc vss sg13_lv_nmos w=4u l=2u",
                         "X2 xlimits_pgate_n duty_ctl xlimits_tailc vss sg13_lv_nmos w=2u l=2u\n"
                         "X4 xlimits_pgate_n duty_ctl xlimits_tailc vss sg13_lv_nmos w=2u l=2u")
    text = "\n".join(core_loop.break_loop(split, [(4.0, 2.0)])[0])
    assert text.count("duty_ctl_x") == 2


def test_break_fails_unless_it_is_exactly_as_expected():
    with pytest.raises(MeasurementError):
        core_loop.break_loop(FLAT, [(4.0, 2.0), (4.0, 2.0)])
    with pytest.raises(MeasurementError):
        core_loop.break_loop(FLAT.replace("X3 xlimits_pgate_p xlimits_ref", "X3 xlimits_pgate_p duty_ctl"),
                             [(4.0, 2.0)])
    with pytest.raises(MeasurementError):
        core_loop.break_loop(FLAT.replace("X1 duty_ctl", "X1 other").replace("C1 duty_ctl", "C1 other"),
                             [(4.0, 2.0)])
    with pytest.raises(MeasurementError):
        core_loop.break_loop(HIERARCHICAL.replace("duty_limits\n.ends iq_core", "other\n.ends iq_core"),
                             [(4.0, 2.0)])
    with pytest.raises(MeasurementError):
        core_loop.break_loop(FLAT + FLAT, [(4.0, 2.0)])
    with pytest.raises(MeasurementError):
        core_loop.break_loop(FLAT.replace("C1 duty_ctl vss", "C1 duty_ctl_x vss"), [(4.0, 2.0)])


def test_injection_chain_runs_from_the_control_to_the_driven_side():
    lines = series_injection("duty_ctl", "duty_ctl_x", [1e6, 2e6, 3e6], [1e-3, 1e-3, 2e-3], 5e-7)
    assert lines[0].split()[1:3] == ["duty_ctl_x_inject1", "duty_ctl"]
    assert lines[-1].split()[1:3] == ["duty_ctl_x", "duty_ctl_x_inject2"]
    assert "sin(0 0.002 3.000000e+06 5.000000e-07)" in lines[-1]
    with pytest.raises(MeasurementError):
        series_injection("a", "b", [1e6], [1e-3, 1e-3], 0)


def test_clock_starts_high_or_low_with_its_duty():
    high = clock_from(1.2, 100e-9, 45, 0.0, True).splitlines()
    low = clock_from(1.2, 100e-9, 45, 0.0, False).splitlines()
    assert high[0].startswith("vclkp cp 0 pulse(1.2 0") and high[1].startswith("vclkn cn 0 pulse(0 1.2")
    assert low[0].startswith("vclkp cp 0 pulse(0 1.2") and low[1].startswith("vclkn cn 0 pulse(1.2 0")
    # CLK_P high for its 45 % at the start, so it falls after 0.45 of a period
    fall = float(high[0].split()[5])
    assert fall == pytest.approx(0.45 * CLOCK_PERIOD, rel=1e-6)


def clock_wave(settle_s, stop=0.6e-6, step=5e-12):
    """Internal clocks whose duty starts at 60 % and jumps to 50 % at settle_s."""
    time = np.arange(0, stop, step)
    phase = (time / CLOCK_PERIOD) % 1
    duty = np.where(time < settle_s, 0.6, 0.5)
    ckp = np.where(phase < duty, 1.2, 0.0)
    return {"time": time, "ckp": ckp, "ckn": 1.2 - ckp, "duty_ctl": np.full_like(time, 0.6)}


def test_settling_of_the_internal_duty():
    time, final = core_loop.settle(clock_wave(0.2e-6), 0.6e-6)
    assert final == pytest.approx(50, abs=0.05)
    # counted in whole LO periods, from the end of the first one wholly at the new duty
    assert 0.2e-6 <= time <= 0.2e-6 + 3 * CLOCK_PERIOD


def test_duty_still_moving_at_the_end_fails():
    with pytest.raises(MeasurementError):
        core_loop.settle(clock_wave(0.58e-6), 0.6e-6)


def test_rails_must_be_opposite():
    wave = lambda value: {"duty_ctl": np.array([value, value])}
    core_loop.check_rails({True: wave(0.02), False: wave(1.15)}, 1.2)
    with pytest.raises(MeasurementError):
        core_loop.check_rails({True: wave(1.15), False: wave(0.02)}, 1.2)
    with pytest.raises(MeasurementError):
        core_loop.check_rails({True: wave(0.6), False: wave(1.15)}, 1.2)


def held_wave(delays, stop=core_hold.STOP_S):
    """lo_hold at its times; each gate rises delays[k] after the hold and stays high."""
    time = np.arange(0.5e-6, stop, 10e-12)
    hold = np.interp(time, [core_hold.HOLD_S, core_hold.HOLD_S + 100e-12, core_hold.RELEASE_S,
                            core_hold.RELEASE_S + 100e-12], [0, 1.2, 1.2, 0])
    wave = {"time": time, "lo_hold": hold}
    middle = core_hold.HOLD_S + 50e-12
    for gate, delay in zip(core_hold.GATES, delays):
        rise = middle + delay
        wave[gate] = np.where((time > rise) & (time < core_hold.RELEASE_S), 1.2, 0.0)
    return wave


def test_hold_time_is_the_last_gate_up():
    assert core_hold.hold_time(held_wave([0.3e-9, 2e-9, 0.5e-9, 1e-9]), 1.2) == pytest.approx(2e-9, abs=2e-11)
    assert core_hold.hold_time(held_wave([2e-9, 0.3e-9, 1e-9, 0.5e-9]), 1.2) == pytest.approx(2e-9, abs=2e-11)


def test_gate_never_held_fails():
    with pytest.raises(MeasurementError):
        core_hold.hold_time(held_wave([0.3e-9, 1e-6, 0.5e-9, 1e-9]), 1.2)


def test_hold_source_replaces_the_tie_low():
    text = core_hold.surroundings()
    assert "vhold lo_hold 0 0" not in text
    assert "rhold hold_source lo_hold" in text


# a core of one receiver and the loop, and the divider beside them
SPLIT_CORE = """.subckt iq_core clkp clkn vdd vss
xreceiverp clkp ckp ngate_p pgate_p vdd vss clock_receiver
xsense ckp ckn duty_ctl ibias vdd vss duty_sense
xlimits duty_ctl ibias ngate_p pgate_p ngate_n pgate_n vdd vss duty_limits
xdivider ckp ckn i ib q qb vdd vss lo_divider
.ends iq_core
"""


def flat_extraction():
    """Magic's flat netlist of SPLIT_CORE, written out from the cells' own files, each device
    on the supply drawn as two halves."""
    lines = [".subckt iq_core clkp clkn vdd vss"]
    for fields in (line.split() for line in SPLIT_CORE.splitlines()[1:4]):
        name, cell = fields[0], fields[-1]
        ports, start, end, body = loop_supply.subcircuit(
            (loop_supply.CELLS / f"{cell}.spice").read_text(), cell)
        nets = dict(zip(ports, fields[1:-1]))
        for line in body[start + 1:end]:
            device = line.split()
            if not device or device[0][0] not in "xX":
                continue
            count = 4 if device[5 if len(device) > 5 else 4] in loop_supply.MOS_MODELS else 3
            device[1:count + 1] = [nets.get(net, f"{name}_{net}") for net in device[1:count + 1]]
            halves = [device]
            if "vdd" in device[1:count + 1] and count == 4:
                key = next(n for n, field in enumerate(device) if field.startswith("w="))
                width = float(device[key][2:-1]) / 2
                device[key] = f"w={width:g}u"
                halves = [device, device]
            lines += [" ".join(half) for half in halves]
    lines += ["X900 vdd ckp xdivider_xi vdd sg13_lv_pmos w=1u l=0.13u", ".ends"]
    return "\n".join(lines) + "\n"


def test_split_supply_of_the_schematic():
    text = loop_supply.split_supply(SPLIT_CORE, SPLIT_CORE)
    assert "xsense ckp ckn duty_ctl ibias vdd_loop vss duty_sense" in text
    assert "xdivider ckp ckn i ib q qb vdd vss lo_divider" in text
    assert text.splitlines()[0].endswith(" vdd vss vdd_loop")


def test_split_supply_of_the_flat_extraction():
    text = loop_supply.split_supply(flat_extraction(), SPLIT_CORE)
    assert "X900 vdd ckp xdivider_xi" in text
    moved = [line.split() for line in text.splitlines() if "vdd_loop" in line.split()[1:4]]
    assert len(moved) == len([line for line in flat_extraction().splitlines()
                              if "vdd" in line.split()[1:4] and "X900" not in line])
    assert all(fields[0] != "X900" for fields in moved)
    assert not [line for line in text.splitlines()
                if "vdd" in line.split()[1:4] and "xsense_" in line]


def test_split_supply_fails_on_a_device_too_few_or_too_many():
    flat = flat_extraction()
    first = next(line for line in flat.splitlines() if line.split()[0] == "xswitchp")
    with pytest.raises(MeasurementError):
        loop_supply.split_supply(flat.replace(first + "\n", "", 1), SPLIT_CORE)
    with pytest.raises(MeasurementError):
        loop_supply.split_supply(flat.replace(".ends", first + "\n.ends"), SPLIT_CORE)
    with pytest.raises(MeasurementError):
        loop_supply.split_supply(flat.replace("vdd vss", "vdd vss vdd_loop", 1), SPLIT_CORE)
    divider_only = "\n".join(line for line in SPLIT_CORE.splitlines()
                              if not line.startswith(("xreceiverp", "xsense", "xlimits")))
    with pytest.raises(MeasurementError):
        loop_supply.split_supply(SPLIT_CORE, divider_only)
