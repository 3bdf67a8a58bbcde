"""Complex AC response of the filter with I and Q driven in quadrature, per trim code."""

from ..trim import CODES, read_sweep, trim_from_sweeps

SWEEP = "ac lin 701 0.6e6 3.4e6"
SOURCE_OHMS = 150


def netlist(source_ohms=SOURCE_OHMS):
    return f"""
vdd vdd 0 {{vdd}}
iref vdd iref dc 20u
rref vdd iref 1meg
xbias iref ib1 ib2 ib3 ib4 vdd vcm vdd 0 bias_tree

xfilter fip fin fqp fqn oip oin oqp oqn t2 t1 t0 ib1 ib2 ib3 ib4 vcm vdd 0 cb_filter
vt2 t2 0 0
vt1 t1 0 {{vdd}}
vt0 t0 0 {{vdd}}

* quadrature drive from the mixer's impedance, at the common mode
evcm drive 0 vcm 0 1
vip sip drive dc 0 ac 0.5
vin sin drive dc 0 ac 0.5 180
vqp sqp drive dc 0 ac 0.5 -90
vqn sqn drive dc 0 ac 0.5 90
rip sip fip {source_ohms:.6g}
rin sin fin {source_ohms:.6g}
rqp sqp fqp {source_ohms:.6g}
rqn sqn fqn {source_ohms:.6g}

xcip oip 0 cap_cmim w=25.8u l=25.8u
xcin oin 0 cap_cmim w=25.8u l=25.8u
xcqp oqp 0 cap_cmim w=25.8u l=25.8u
xcqn oqn 0 cap_cmim w=25.8u l=25.8u
"""


NETLIST = netlist()


def set_code(code, vdd):
    bits = [(code >> position) & 1 for position in (2, 1, 0)]
    return "\n".join(f"alter vt{position} dc = {bit * vdd:g}"
                     for position, bit in zip((2, 1, 0), bits))


def sweep_commands(code, vdd, name):
    return f"""{set_code(code, vdd)}
{SWEEP}
wrdata {name} v(oip,oin) v(oqp,oqn)
"""


def negative_frequency():
    return "alter vqp acphase = 90\nalter vqn acphase = -90\n"


def control(commands):
    return f".control\nset wr_singlescale\nset wr_vecnames\n{commands}.endc\n"


def code_sweeps(run, header, label):
    """All eight codes at one header; returns {code: (frequency, response)}."""
    commands = "".join(sweep_commands(code, run.vdd, f"{label}_{code}.txt") for code in CODES)
    run.simulate(label, NETLIST + control(commands), parents=("cb_filter",), header=header)
    return {code: read_sweep(run.folder / f"{label}_{code}.txt") for code in CODES}


def production_trim(run, temp=27.0):
    """Code chosen at test temperature, as a production part is trimmed once and keeps it."""
    header = run.header_at(temp)
    return trim_from_sweeps(code_sweeps(run, header, f"trim_{temp:g}C"))
