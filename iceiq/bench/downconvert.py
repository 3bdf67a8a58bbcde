"""Downconvert bench: trim, wanted and image transients of the whole circuit, noise estimate.

python3 -m iceiq.bench.downconvert, started by signoff once per corner."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import IMAGE_HZ, WANTED_HZ, WINDOW_S, MeasurementError
from ..fit import model_line
from ..lo import differential_quadrature
from ..ngspice import ROOT, Run
from ..spectrum import bin_pair, conversion_gain_db, image_rejection_db, tone_amplitude
from ..table import read_table
from .blocks import fit_model
from .filter_ac import production_trim
from .stimulus import (MAX_STEP, TRAN_OPTIONS, ac_source, chosen_clock, clock_duty, clock_input,
                       clock_skew, code_sources, held_clock, if_input, sample_times, sampler,
                       tone_source)

SETTLE_S = 5.0e-6
TAIL_S = 0.3e-6
LO_NODES = ("xdut.xcore.lo_i", "xdut.xcore.lo_ib", "xdut.xcore.lo_q", "xdut.xcore.lo_qb")
SETTLED_DB = 0.1
HOLD_READ_S = 25e-9
MODEL_OSDI = ROOT / "build" / "models" / "iq_downconverter.osdi"
MODEL_NAME = "iq_model"
PINS = "vdd 0 clk_p clk_n if_p if_n iref t2 t1 t0 out_ip out_in out_qp out_qn"


def dut(model=None):
    """The transistors, or the behavioural model with the given parameters."""
    if model is None:
        return f"xdut {PINS} iq_downconverter"
    return f"ndut {PINS} {MODEL_NAME}\n{model_line(MODEL_NAME, model)}"


def model_library():
    if not MODEL_OSDI.is_file():
        raise MeasurementError(f"{MODEL_OSDI}: missing, build it with make model")
    return f"pre_osdi {MODEL_OSDI}\n"


def circuit(code, vdd, clock, source, model=None):
    return f"""
vdd vdd 0 {{vdd}}
iref vdd iref dc 20u
rref vdd iref 1meg
{code_sources(code, vdd)}
{dut(model)}

* clock from 50 ohm, 100 ps edges
{clock_input(clock)}

* IF from a 100 ohm differential source, AC-coupled
{if_input(source)}

* 13 MHz sampling switches and 1 pF holds on every output
{sampler(vdd, SETTLE_S - WINDOW_S / 2)}
"""


def transient(run, code, frequency, label, model=None, header=None):
    """Wanted or image run of the transistors, or of the model with the same stimulus."""
    window_end = SETTLE_S + WINDOW_S
    stop = window_end + TAIL_S
    nodes = "" if model else " ".join(f"v({node})" for node in LO_NODES)
    body = circuit(code, run.vdd, chosen_clock(run.vdd, window_end), tone_source(frequency),
                   model)
    body += f"""
.option {TRAN_OPTIONS}
.save v(if_p) v(if_n) v(hold_ip) v(hold_in) v(hold_qp) v(hold_qn) {nodes} i(vdd)
.tran {MAX_STEP} {stop:.6e} 0 {MAX_STEP}
.control
{model_library() if model else ""}set wr_singlescale
set wr_vecnames
run
wrdata {label}.txt v(if_p) v(if_n) v(hold_ip) v(hold_in) v(hold_qp) v(hold_qn) {nodes} i(vdd)
.endc
"""
    parents = () if model else ("iq_downconverter", "cb_filter")
    run.simulate(label, body, parents=parents, header=header)
    return read_wave(run.folder / f"{label}.txt", lo=not model)


def read_wave(path, lo=True):
    columns = ("time", "if_p", "if_n", "hold_ip", "hold_in", "hold_qp", "hold_qn")
    columns += ("lo_i", "lo_ib", "lo_q", "lo_qb") if lo else ()
    columns += ("supply",)
    return {name: values.real for name, values in read_table(path, columns).items()}


def window_bins(wave, start):
    times = sample_times(start) + HOLD_READ_S
    in_phase = np.interp(times, wave["time"], wave["hold_ip"] - wave["hold_in"])
    quadrature = np.interp(times, wave["time"], wave["hold_qp"] - wave["hold_qn"])
    return bin_pair(in_phase, quadrature)


def pin_amplitude(wave, frequency, start):
    return tone_amplitude(wave["time"], wave["if_p"] - wave["if_n"], frequency, start, start + WINDOW_S)


def check_lo(wave, start):
    return differential_quadrature(wave["time"], wave["lo_i"], wave["lo_ib"], wave["lo_q"],
                                   wave["lo_qb"], start, start + WINDOW_S)


def noise_density(run, code):
    """Output noise at 1.625 MHz with the clock held, so the mixer stays in one phase."""
    body = circuit(code, run.vdd, held_clock(run.vdd), ac_source()) + """
.control
noise v(out_ip,out_in) vsp lin 1 1.625e6 1.625e6
setplot noise1
let density = onoise_spectrum
echo "output noise density $&density V/rtHz"
.endc
"""
    log = run.simulate("noise", body, parents=("iq_downconverter", "cb_filter"))
    for line in log.splitlines():
        if line.startswith("output noise density"):
            value = float(line.split()[3])
            if not np.isfinite(value) or value <= 0:
                raise MeasurementError(f"noise density {value} is not positive")
            return value
    raise MeasurementError("noise run printed no density")


def tone_figures(waves, source):
    """Gain, image rejection and supply currents from the wanted and image transients."""
    early = SETTLE_S - WINDOW_S / 2
    results, lo = {}, {}
    for label, frequency in (("wanted", WANTED_HZ), ("image", IMAGE_HZ)):
        wave = waves[label]
        if "lo_i" in wave:
            lo[label] = check_lo(wave, SETTLE_S)
            error, duty_i, duty_q = lo[label]
            print(f"{source}, {label} run: LO in quadrature through the window, "
                  f"error {error:+.3f} deg, duty error {duty_i:+.3f} % (I pair) and "
                  f"{duty_q:+.3f} % (Q pair)")
        results[label] = dict(amplitude=pin_amplitude(wave, frequency, SETTLE_S),
                              bins=window_bins(wave, SETTLE_S),
                              early_amplitude=pin_amplitude(wave, frequency, early),
                              early_bins=window_bins(wave, early))

    wanted, image = results["wanted"], results["image"]
    gain = conversion_gain_db(wanted["bins"][0], wanted["amplitude"])
    early_gain = conversion_gain_db(wanted["early_bins"][0], wanted["early_amplitude"])
    if abs(gain - early_gain) > SETTLED_DB:
        raise MeasurementError(f"gain moved {gain - early_gain:+.3f} dB between windows: not settled")
    irr = image_rejection_db(wanted["bins"][0], wanted["amplitude"], *image["bins"],
                             image["amplitude"])
    early_irr = image_rejection_db(wanted["early_bins"][0], wanted["early_amplitude"],
                                   *image["early_bins"], image["early_amplitude"])
    print(f"{source}: gain {gain:.3f} dB, image rejection {irr:.2f} dB; previous window "
          f"{early_gain:.3f} dB and {early_irr:.2f} dB")
    print(f"{source}: IF pin amplitude {wanted['amplitude'] * 1e3:.3f} mV (wanted), "
          f"{image['amplitude'] * 1e3:.3f} mV (image)")

    wave = waves["wanted"]
    window = (wave["time"] >= SETTLE_S) & (wave["time"] <= SETTLE_S + WINDOW_S)
    tail = wave["time"] >= SETTLE_S + WINDOW_S + TAIL_S / 3
    supply = -np.trapezoid(wave["supply"][window], wave["time"][window]) / WINDOW_S
    held = -np.mean(wave["supply"][tail])
    if "lo_i" in wave:
        print(f"{source}: supply {supply * 1e3:.3f} mA with the clock running, "
              f"{held * 1e3:.3f} mA held")
    return dict(gain=gain, irr=irr, supply=supply, lo_current=supply - held,
                wanted_gain=abs(wanted["bins"][0]) / wanted["amplitude"], lo=lo.get("wanted"))


def model_tones(run, code):
    """The model fitted from block runs at this corner, through the same stimulus and sampling."""
    fitted = fit_model(run, code)
    describe_fit(fitted)
    waves = {label: transient(run, code, frequency, f"model_{label}", model=fitted.parameters)
             for label, frequency in (("wanted", WANTED_HZ), ("image", IMAGE_HZ))}
    return tone_figures(waves, "model")


def describe_fit(fitted):
    quad = fitted.quad
    print(f"model fit: quads {quad.thevenin_ratio:.4f} V/V behind {quad.source_ohms:.1f} ohm a side, "
          f"IF input {quad.input_ohms:.0f} ohm, LO error {quad.lo_error_deg:+.3f} deg, duty "
          f"{quad.duty_i_pct:+.3f} % and {quad.duty_q_pct:+.3f} %")
    for number, section in enumerate(fitted.filter.sections, start=1):
        pole = section.pole / (2 * np.pi)
        print(f"model fit: section {number} pole {pole.real / 1e6:+.4f} {pole.imag / 1e6:+.4f}j MHz, "
              f"residual {section.residual * 100:.2f} %, cubic {fitted.cubics[number - 1].cubic:+.4f} /V2")


def describe_clock(duty, skew):
    return (f"clock from 50 ohm with 0.1 ns edges, CLK_P high for {duty:g} % of the period at half "
            f"supply, CLK_N its complement delayed by {skew:g} ps")


def main():
    try:
        run = Run.from_environment()
        duty, skew = clock_duty(), clock_skew()
        kind = run.netlist_kind()
        source = f"{kind}, clock duty {duty:g} %"
        print(describe_clock(duty, skew))
        trimmed = production_trim(run)
        print(f"code {trimmed.code:03b} chosen at 27 C, residue there {trimmed.error_pct:+.2f} %")

        tones = {"wanted": WANTED_HZ, "image": IMAGE_HZ}
        with ThreadPoolExecutor(max_workers=len(tones) + 1) as pool:
            jobs = {label: pool.submit(transient, run, trimmed.code, frequency, label)
                    for label, frequency in tones.items()}
            model_job = pool.submit(model_tones, run, trimmed.code)
            waves = {label: job.result() for label, job in jobs.items()}
            model = model_job.result()
        result = tone_figures(waves, f"transistors ({source})")

        density = noise_density(run, trimmed.code)
        input_noise = density / result["wanted_gain"]
    except MeasurementError as error:
        print(f"downconvert bench failed: {error}", file=sys.stderr)
        return 1

    print(f"noise is an estimate from .noise with the mixer held in one phase ({kind})")
    print(f"gain_db, irr_db, power_mw, lo_current_ma, input_noise_nv and the LO's errors of the "
          f"wanted run: transistors ({source}); model_error_db: the model's gain less theirs, "
          "the model fitted on block runs at the same clock")
    print(f"clock_duty_pct = {duty:.3f}")
    print(f"clock_skew_ps = {skew:.3f}")
    print(f"gain_db = {result['gain']:.3f}")
    print(f"irr_db = {result['irr']:.3f}")
    print(f"power_mw = {result['supply'] * run.vdd * 1e3:.4f}")
    print(f"lo_current_ma = {result['lo_current'] * 1e3:.4f}")
    print(f"input_noise_nv = {input_noise * 1e9:.3f}")
    error, duty_i, duty_q = result["lo"]
    print(f"lo_error_deg = {error:.4f}")
    print(f"lo_duty_i_pct = {duty_i:.4f}")
    print(f"lo_duty_q_pct = {duty_q:.4f}")
    print(f"model_gain_db = {model['gain']:.3f}")
    print(f"model_irr_db = {model['irr']:.3f}")
    print(f"model_error_db = {model['gain'] - result['gain']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
