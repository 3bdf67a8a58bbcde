"""Block simulations that the behavioural model is fitted from, at one corner and temperature."""

from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from .. import LO_HZ, LOW_IF_HZ, WANTED_HZ, MeasurementError
from .. import fit
from ..lo import settled_quadrature
from ..spectrum import tone_amplitude
from ..table import read_table
from .filter_ac import control, negative_frequency, netlist, set_code
from .stimulus import (MAX_STEP, TRAN_OPTIONS, chosen_clock, clock_input, core_surroundings,
                       if_input, tone_source)

# whole periods of the IF, the LO and 1.625 MHz
QUAD_WINDOW_S = 1 / LOW_IF_HZ
# The duty loop starts from a rail and settles within about 0.5 us, so the window starts
# three times later, and the LO check fails a window whose halves still disagree.
QUAD_SETTLE_S = 1.5e-6
QUAD_TAIL_S = 5e-9
SETTLED_DEG = 0.1
FIT_SWEEP = "ac lin 281 0.6e6 3.4e6"
GATES = ("lo_i", "lo_ib", "lo_q", "lo_qb")

# section resistors at code 011, as in cb_network
RIN1, RD1, RX1 = 1.5e3, 8.232e3, 1.067e3
RIN2, RD2, RX2 = 23e3, 33.25e3, 5.558e3
RHO = 1.065

# ota sweeps: each section's output to about 0.15 V differential
# The output stage leaves saturation near 0.27 V at slow_cold and 0.44 V at tt, and a fit
# that reaches that knee turns the cubic's sign, so the sweep stays in the small-signal part.
SECTION_SWEEPS = {
    1: dict(rin=RIN1, rfeedback=RD1, rload=1 / (1 / RX1 + 1 / RIN2), span=0.028,
            cc="cc_section1", rz="rz_section1"),
    2: dict(rin=RIN2, rfeedback=RD2, rload=RX2, span=0.105, cc="cc_section2", rz="rz_section2"),
}


@dataclass
class QuadFit:
    thevenin_ratio: float
    source_ohms: float
    input_ohms: float
    lo_error_deg: float
    duty_i_pct: float
    duty_q_pct: float


def input_resistance(code):
    """Nominal section 1 input resistance at a code, the load the quads see."""
    return RIN1 * RHO ** (3 - code)


def quad_deck(run, load_ohms, stop, label):
    nodes = " ".join(f"v(xcore.{gate})" for gate in GATES)
    currents = " ".join(f"i(vl{name})" for name in ("ip", "in", "qp", "qn"))
    loads = "\n".join(f"rl{name} {name} sl{name} {load_ohms:.6g}\nvl{name} sl{name} vcm 0"
                      for name in ("ip", "in", "qp", "qn"))
    wires = "\n".join(f"xw{name} {name} 0 cparasitic c=60f" for name in ("ip", "in", "qp", "qn"))
    return f"""
vdd vdd 0 {{vdd}}
vcm vcm 0 {{vdd/4}}
xcore clk_p clk_n if_p if_n ip in qp qn ibias lo_hold clkout vdd 0 iq_core
{core_surroundings()}

* clock and IF as in the downconvert bench
{clock_input(chosen_clock(run.vdd, stop))}
{if_input(tone_source(WANTED_HZ))}

* routing to the filter
{wires}

* filter input resistors into ideal virtual grounds
{loads}

.option {TRAN_OPTIONS}
.save v(if_p) v(if_n) i(vsp) i(vsn) {currents} {nodes}
.tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {label}.txt v(if_p) v(if_n) i(vsp) i(vsn) {currents} {nodes}
.endc
"""


def quad_run(run, load_ohms, label, header):
    start = QUAD_SETTLE_S
    stop = start + QUAD_WINDOW_S
    run.simulate(label, quad_deck(run, load_ohms, stop + QUAD_TAIL_S, label), header=header)
    columns = ("time", "if_p", "if_n", "source_p", "source_n", "ip", "in", "qp", "qn") + GATES
    table = read_table(run.folder / f"{label}.txt", columns)
    wave = {name: values.real for name, values in table.items()}

    time = wave["time"]
    pin = tone_amplitude(time, wave["if_p"] - wave["if_n"], WANTED_HZ, start, stop)
    source = tone_amplitude(time, (wave["source_n"] - wave["source_p"]) / 2, WANTED_HZ, start, stop)
    currents = [tone_amplitude(time, (wave[p] - wave[n]) / 2, LOW_IF_HZ, start, stop) / pin
                for p, n in (("ip", "in"), ("qp", "qn"))]
    lo = settled_quadrature(time, *(wave[gate] for gate in GATES), start, stop, SETTLED_DEG, LO_HZ)
    return dict(currents=currents, input_ohms=pin / source, lo=lo)


def quad_fit(run, code, header=None):
    """Thevenin source of each quad from two loads, and the LO errors at its gates."""
    load_a = input_resistance(code)
    load_b = load_a / 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(quad_run, run, load, f"quad_{index}", header)
                for index, load in enumerate((load_a, load_b))]
        first, second = (job.result() for job in jobs)

    ratios, sources = [], []
    for channel in range(2):
        # per side of the differential pair, so the filter bench's source resistors match
        half_ratio, source = fit.thevenin(load_a, first["currents"][channel],
                                          load_b, second["currents"][channel])
        ratios.append(2 * half_ratio)
        sources.append(source)
    error, duty_i, duty_q = first["lo"]
    return QuadFit(thevenin_ratio=float(np.mean(ratios)), source_ohms=float(np.mean(sources)),
                   input_ohms=first["input_ohms"], lo_error_deg=error,
                   duty_i_pct=duty_i, duty_q_pct=duty_q)


def filter_sweeps(run, code, source_ohms, header=None, label="filter_fit"):
    """Complex response of section 1 and of the whole filter over both signs of frequency."""
    vectors = "v(oip,oin) v(oqp,oqn) v(xfilter.s1ip,xfilter.s1in) v(xfilter.s1qp,xfilter.s1qn)"
    commands = (f"{set_code(code, run.vdd)}\n{FIT_SWEEP}\nwrdata {label}_plus.txt {vectors}\n"
                f"{negative_frequency()}{FIT_SWEEP}\nwrdata {label}_minus.txt {vectors}\n")
    run.simulate(label, netlist(source_ohms) + control(commands), parents=("cb_filter",),
                 header=header)
    columns = ("frequency", "i_out", "q_out", "i_s1", "q_s1")
    plus = read_table(run.folder / f"{label}_plus.txt", columns)
    minus = read_table(run.folder / f"{label}_minus.txt", columns)

    # positive and negative sequence of the I and Q phasors
    def positive(table, i, q):
        return 0.5 * (table[i] + 1j * table[q])

    def negative(table, i, q):
        return np.conj(0.5 * (table[i] - 1j * table[q]))

    frequency = plus["frequency"].real
    if not np.allclose(frequency, minus["frequency"].real):
        raise MeasurementError(f"{label}: the two sweeps differ in frequency")
    both = np.concatenate((-frequency[::-1], frequency))
    total = np.concatenate((negative(minus, "i_out", "q_out")[::-1], positive(plus, "i_out", "q_out")))
    section1 = np.concatenate((negative(minus, "i_s1", "q_s1")[::-1], positive(plus, "i_s1", "q_s1")))
    return both, section1, total


def section_deck(section):
    sweep = SECTION_SWEEPS[section]
    span = sweep["span"]
    return f"""
vdd vdd 0 {{vdd}}
iref vdd iref dc 20u
rref vdd iref 1meg
xbias iref ib1 ib2 ib3 ib4 vdd vcm vdd 0 bias_tree
xota vp vn outp outn vcm ib1 vdd 0 ota cc={{{sweep['cc']}}} rz={{{sweep['rz']}}}

* differential input about the common mode
vx xp vcm dc 0
ex xn vcm xp vcm -1

* section resistors at code 011
rinp xp vn {sweep['rin']:g}
rinn xn vp {sweep['rin']:g}
rfp outp vn {sweep['rfeedback']:g}
rfn outn vp {sweep['rfeedback']:g}
rlp outp vcm {sweep['rload']:.6g}
rln outn vcm {sweep['rload']:.6g}

.control
set wr_singlescale
set wr_vecnames
dc vx {-span / 2:g} {span / 2:g} {span / 80:g}
wrdata section{section}.txt v(xp,xn) v(outp,outn)
.endc
"""


def section_cubic(run, section, header=None):
    """Output-referred cubic term of one section's OTA in its closed loop at DC."""
    run.simulate(f"section{section}", section_deck(section), parents=("cb_filter",), header=header)
    table = read_table(run.folder / f"section{section}.txt", ("sweep", "input", "output"))
    return fit.fit_cubic(table["input"].real, table["output"].real)


@dataclass
class ModelFit:
    parameters: dict
    quad: QuadFit
    filter: object
    cubics: tuple


def fit_model(run, code, header=None):
    """Every block simulation of the model at one corner, and the parameters they give."""
    quad = quad_fit(run, code, header)
    frequency, section1, total = filter_sweeps(run, code, quad.source_ohms, header)
    filter_fit = fit.fit_filter(frequency, section1, total)
    cubics = tuple(section_cubic(run, section, header) for section in (1, 2))
    lo = fit.lo_parameters(quad.lo_error_deg, quad.duty_i_pct, quad.duty_q_pct)
    parameters = fit.model_parameters(filter_fit, quad.thevenin_ratio, lo,
                                      cubics[0].cubic, cubics[1].cubic)
    parameters["rif"] = quad.input_ohms
    return ModelFit(parameters=parameters, quad=quad, filter=filter_fit, cubics=cubics)
