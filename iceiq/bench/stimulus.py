"""Stimulus shared by the transient benches: clock, IF tone, sampler and transient options."""

import os

import numpy as np

from .. import CLOCK_HZ, SAMPLE_HZ, WINDOW_SAMPLES, MeasurementError

# A step of up to 1 ns that landed on the clock receivers' slow internal edge stopped whole-chain
# runs with 'timestep too small', so the largest step is 0.2 ns, with a little of backward
# Euler's damping in the trapezoidal rule (xmu 0.45 against 0.5).
TRAN_OPTIONS = "method=trap xmu=0.45 reltol=1e-3 klu"
MAX_STEP = "0.2n"
RAMP_TRAN_OPTIONS = "method=gear reltol=1e-3"
RAMP_MAX_STEP = "1n"
SOURCE_PEAK = 10e-3
SOURCE_OHMS = 50
COUPLING = "100p"
HOLD_CAPACITOR = "cap_cmim w=25.8u l=25.8u"
OUTPUTS = ("ip", "in", "qp", "qn")
CLOCK_PERIOD = 1 / CLOCK_HZ
CLOCK_EDGE_S = 100e-12
SAMPLE_PERIOD = 1 / SAMPLE_HZ
NOMINAL_DUTY_PCT = 50.0
DUTY_RANGE_PCT = (40.0, 60.0)
SKEW_RANGE_PS = (-200.0, 200.0)


def setting(name, default, bounds):
    """A clock setting that a row or a sweep passes as SIGNOFF_<NAME>, else its default."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_{name.upper()}={text!r} is not a number") from None
    low, high = bounds
    if not low <= value <= high:
        raise MeasurementError(f"clock {name} {value:g} lies outside {low:g} to {high:g}")
    return value


def clock_duty():
    """CLK_P's duty in percent."""
    return setting("duty", NOMINAL_DUTY_PCT, DUTY_RANGE_PCT)


def clock_skew():
    """Delay of CLK_N against the exact complement of CLK_P, in ps."""
    return setting("skew", 0.0, SKEW_RANGE_PS)


def running_clock(vdd, stop, duty=NOMINAL_DUTY_PCT, skew_ps=0.0, first_high=True):
    """CLK_P and its complement at nodes cp and cn, for whole clock cycles up to stop.

    The duty is the high time of cp at half supply as a share of the period, so the pulse
    width is that time less one edge. cn is cp's exact complement delayed by skew_ps.
    first_high=False starts cp low, a low time later."""
    cycles = int(round(stop / CLOCK_PERIOD))
    width = duty / 100 * CLOCK_PERIOD - CLOCK_EDGE_S
    delay = 0.0 if first_high else CLOCK_PERIOD - duty / 100 * CLOCK_PERIOD
    # an early cn starts a period late, so only the first cycle lacks it
    late = (delay + skew_ps * 1e-12) % CLOCK_PERIOD if skew_ps < 0 else delay + skew_ps * 1e-12
    edges = f"{CLOCK_EDGE_S:.3e} {CLOCK_EDGE_S:.3e} {width:.6e} {CLOCK_PERIOD:.6e} {cycles}"
    return (f"vclkp cp 0 pulse(0 {vdd:g} {delay:.6e} {edges})\n"
            f"vclkn cn 0 pulse({vdd:g} 0 {late:.6e} {edges})")


def chosen_clock(vdd, stop, first_high=True):
    """The running clock at the duty and skew that the run sets."""
    return running_clock(vdd, stop, clock_duty(), clock_skew(), first_high)


def held_clock(vdd):
    """CLK_P high and CLK_N low, so the LO and the quads stay in one phase."""
    return f"vclkp cp 0 dc {vdd:g}\nvclkn cn 0 dc 0"


def clock_input(clock, plus="clk_p", minus="clk_n"):
    return f"{clock}\nrclkp cp {plus} {SOURCE_OHMS}\nrclkn cn {minus} {SOURCE_OHMS}"


def tone_source(frequency):
    half = SOURCE_PEAK / 2
    return (f"vsp sp 0 dc 0 sin(0 {half:g} {frequency:.6e})\n"
            f"vsn sn 0 dc 0 sin(0 {-half:g} {frequency:.6e})")


def two_tone_source(level, first, second):
    """Two equal tones, each of level peak, in place of one tone source."""
    half = level / 2
    return (f"vsp sp spb dc 0 sin(0 {half:g} {first:.6e})\n"
            f"vspb spb 0 dc 0 sin(0 {half:g} {second:.6e})\n"
            f"vsn sn snb dc 0 sin(0 {-half:g} {first:.6e})\n"
            f"vsnb snb 0 dc 0 sin(0 {-half:g} {second:.6e})")


def quiet_source():
    return "vsp sp 0 dc 0\nvsn sn 0 dc 0"


def ac_source():
    """Unit differential AC drive for .noise and AC runs."""
    return "vsp sp 0 dc 0 ac 0.5\nvsn sn 0 dc 0 ac 0.5 180"


def if_input(source, plus="if_p", minus="if_n"):
    """A 100 ohm differential source, AC-coupled to the IF pins."""
    return (f"{source}\nrsp sp ap {SOURCE_OHMS}\nrsn sn an {SOURCE_OHMS}\n"
            f"cacp ap {plus} {COUPLING}\ncacn an {minus} {COUPLING}")


def sample_times(start):
    return start + SAMPLE_PERIOD * np.arange(WINDOW_SAMPLES)


def sampler(vdd, first_open):
    """13 MHz sampling switches and 1 pF holds on every output, the first hold opening at first_open."""
    track = SAMPLE_PERIOD / 2 - 100e-12
    delay = (first_open - track - 150e-12) % SAMPLE_PERIOD
    lines = [f"vsample sample 0 pulse(0 {vdd:g} {delay:.6e} 100p 100p {track:.6e} {SAMPLE_PERIOD:.6e})"]
    for name in OUTPUTS:
        lines.append(f"xs{name} out_{name} sample hold_{name} 0 sg13_lv_nmos w=2u l=0.13u ng=1 "
                     "as=0.68p ad=0.68p ps=4.68u pd=4.68u")
        lines.append(f"xh{name} hold_{name} 0 {HOLD_CAPACITOR}")
    return "\n".join(lines)


def holds(prefix):
    """The samplers' 1 pF holds straight on the outputs prefix + ip and so on, with no switch."""
    return "\n".join(f"xh{name} {prefix}{name} 0 {HOLD_CAPACITOR}" for name in OUTPUTS)


def code_sources(code, vdd):
    return "\n".join(f"vt{bit} t{bit} 0 {((code >> bit) & 1) * vdd:g}" for bit in (2, 1, 0))


def core_surroundings():
    """What the rest of the chip gives iq_core: an ideal 10 uA sink in place of the bias tree's
    output, lo_hold low, and the logic's clock input with its wire."""
    return ("iib ibias 0 dc 10u\nrib ibias 0 1meg\n"
            "vhold lo_hold 0 0\n"
            "xwclk clkout 0 cparasitic c=50f")
