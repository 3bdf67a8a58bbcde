"""Deck pieces shared by the benches of iq_core alone: the core, its clock, loads and solver."""

from .. import CLOCK_HZ, LO_HZ, MeasurementError
from ..table import read_table
from .stimulus import clock_input, core_surroundings, running_clock

GATES = ("lo_i", "lo_ib", "lo_q", "lo_qb")
FILTER_INPUT_OHM = 1.5e3
ROUTE = "60f"
IF_SOURCE_OHM = 50
TRAN_OPTIONS = "method=gear reltol=3e-4 klu"
MAX_STEP = "100p"
# the loop settles from either rail within 0.5 us; figures are taken from here on
SETTLED_S = 0.55e-6
# runs end a little after their last window, so that the window lies inside the written steps
TAIL_S = 2e-9
LO_PERIOD = 1 / LO_HZ
CLOCK_PERIOD = 1 / CLOCK_HZ


# nets of the bench itself rather than inside the core
BENCH_NETS = ("clkout", "lo_hold")


def probe(net):
    return f"v({net})" if net in BENCH_NETS else f"v(xcore.{net})"


def clock_from(vdd, stop, duty, skew_ps, high_at_start):
    """The running clock at nodes cp and cn, CLK_P high or low at t = 0 and so in the
    operating point.

    A clock that starts high is the complement of one with the opposite duty that starts
    low, with the pins exchanged."""
    if not high_at_start:
        return running_clock(vdd, stop, duty, skew_ps, first_high=False)
    lines = running_clock(vdd, stop, 100 - duty, -skew_ps, first_high=False).splitlines()
    if len(lines) != 2 or not lines[0].startswith("vclkp cp ") or not lines[1].startswith("vclkn cn "):
        raise MeasurementError("unexpected clock source lines")
    return (lines[1].replace("vclkn cn ", "vclkp cp ", 1) + "\n"
            + lines[0].replace("vclkp cp ", "vclkn cn ", 1))


def core_deck(stop, clock, nets, table, surroundings=None, step=MAX_STEP, loop_supply=False):
    """iq_core from 50 ohm clock sources with 100 ps edges, an idle IF source, and each quad
    output on section 1's input resistor at code 011 with its routing. The supply current is
    written after the nets, as i(vdd), and with loop_supply the current of the receivers and
    the duty loop after it, as i(vloop), for a netlist from loop_supply.split_supply."""
    currents = "i(vdd) i(vloop)" if loop_supply else "i(vdd)"
    saved = " ".join(probe(net) for net in nets) + " " + currents
    loads = "\n".join(f"r{name} {name} vcm {FILTER_INPUT_OHM:g}\nxw{name} {name} 0 cparasitic c={ROUTE}"
                      for name in ("ip", "in", "qp", "qn"))
    return f"""
vdd vdd 0 {{vdd}}
{"vloop vdd_loop 0 {vdd}" if loop_supply else ""}
vcm vcm 0 {{vdd/4}}
xcore clkp clkn ifp ifn ip in qp qn ibias lo_hold clkout vdd 0{" vdd_loop" if loop_supply else ""} iq_core
{surroundings or core_surroundings()}

* clock from 50 ohm, 100 ps edges
{clock_input(clock, "clkp", "clkn")}

* idle 100 ohm differential IF source
rifp ifp vcm {IF_SOURCE_OHM}
rifn ifn vcm {IF_SOURCE_OHM}

* section 1 input resistors and routing
{loads}

.option {TRAN_OPTIONS}
.save {saved}
.tran 10p {stop + TAIL_S:.6e} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {table} {saved}
.endc
"""


def read_core(path, nets, loop_supply=False):
    """The written nets by name, with time and the supply current drawn from vdd (positive),
    and with loop_supply that of the receivers and the duty loop as loop_supply."""
    currents = ("supply", "loop_supply") if loop_supply else ("supply",)
    wave = read_table(path, ("time",) + tuple(nets) + currents)
    wave = {name: values.real for name, values in wave.items()}
    for name in currents:
        wave[name] = -wave[name]
    return wave
