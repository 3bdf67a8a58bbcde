"""Records of the behavioural model: image rejection over codes and temperature, in-band two-tone.

python3 -m iceiq.bench.records irr|twotone, started by signoff once per corner."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import IMAGE_HZ, LO_HZ, WANTED_HZ, MeasurementError
from .. import fit
from ..ngspice import Run
from ..spectrum import complex_amplitude, tone_amplitude
from ..table import read_table
from ..trim import CODES
from .blocks import filter_sweeps, fit_model, quad_fit
from .downconvert import circuit, model_library, tone_figures, transient
from .filter_ac import production_trim
from .stimulus import MAX_STEP, TRAN_OPTIONS, chosen_clock, two_tone_source

TEMPS = (-40.0, 27.0, 85.0)

# two tones 100 kHz apart about 1.625 MHz, on a 25 kHz grid that the window holds whole
TONE_OFFSETS_HZ = (1.575e6, 1.675e6)
PRODUCT_OFFSETS_HZ = (1.475e6, 1.775e6)
TWOTONE_WINDOW_S = 40e-6
TWOTONE_LEVELS = (5e-3, 10e-3, 20e-3, 40e-3, 80e-3)
# twenty time constants of the filter, so its start leaves no skirt under the products
TWOTONE_SETTLE_S = 15e-6


def temperature_label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def fitted_codes(run, temp):
    """Quads and LO at one temperature, and the filter fitted at every code there."""
    header = run.header_at(temp)
    quad = quad_fit(run, 3, header)
    lo = fit.lo_parameters(quad.lo_error_deg, quad.duty_i_pct, quad.duty_q_pct)
    parameters = {}
    for code in CODES:
        frequency, section1, total = filter_sweeps(run, code, quad.source_ohms, header,
                                                   f"fit_{temperature_label(temp)}_{code}")
        filter_fit = fit.fit_filter(frequency, section1, total)
        parameters[code] = fit.model_parameters(filter_fit, quad.thevenin_ratio, lo, 0.0, 0.0)
        parameters[code]["rif"] = quad.input_ohms
    return header, quad, parameters


def model_irr(run, code, parameters, header, label):
    waves = {tone: transient(run, code, frequency, f"{label}_{tone}", model=parameters,
                             header=header)
             for tone, frequency in (("wanted", WANTED_HZ), ("image", IMAGE_HZ))}
    return tone_figures(waves, f"model, {label}")["irr"]


def record_irr(run):
    for temp in TEMPS:
        header, quad, parameters = fitted_codes(run, temp)
        print(f"{temp:g} C: LO error {quad.lo_error_deg:+.3f} deg, duty {quad.duty_i_pct:+.3f} % "
              f"and {quad.duty_q_pct:+.3f} %, quads {quad.thevenin_ratio:.4f} V/V behind "
              f"{quad.source_ohms:.1f} ohm")
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {code: pool.submit(model_irr, run, code, parameters[code], header,
                                      f"irr_{temperature_label(temp)}_{code}")
                    for code in CODES}
            results = {code: job.result() for code, job in jobs.items()}
        for code in CODES:
            print(f"irr_{temperature_label(temp)}_c{code} = {results[code]:.3f}")


def twotone_run(run, code, parameters, level, label):
    start = TWOTONE_SETTLE_S
    stop = start + TWOTONE_WINDOW_S
    tones = two_tone_source(level, *(LO_HZ + offset for offset in TONE_OFFSETS_HZ))
    body = circuit(code, run.vdd, chosen_clock(run.vdd, stop), tones, parameters)
    body += f"""
.option {TRAN_OPTIONS}
.save v(if_p) v(if_n) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.tran {MAX_STEP} {stop + 5e-9:.6e} 0 {MAX_STEP}
.control
{model_library()}set wr_singlescale
set wr_vecnames
run
wrdata {label}.txt v(if_p) v(if_n) v(out_ip) v(out_in) v(out_qp) v(out_qn)
.endc
"""
    run.simulate(label, body)
    table = read_table(run.folder / f"{label}.txt",
                       ("time", "if_p", "if_n", "out_ip", "out_in", "out_qp", "out_qn"))
    time = table["time"].real
    pins = (table["if_p"] - table["if_n"]).real
    z = (table["out_ip"] - table["out_in"]).real + 1j * (table["out_qp"] - table["out_qn"]).real
    tones = [tone_amplitude(time, pins, LO_HZ + offset, start, stop) for offset in TONE_OFFSETS_HZ]
    outputs = [complex_amplitude(time, z, offset, start, stop) for offset in TONE_OFFSETS_HZ]
    products = [complex_amplitude(time, z, offset, start, stop) for offset in PRODUCT_OFFSETS_HZ]
    np.savetxt(run.folder / f"{label}_spectrum.txt", spectrum(time, z, start, stop),
               header="frequency_hz amplitude_v")
    return tones, outputs, products


def spectrum(time, z, start, stop, points=8192):
    """Spectrum of z on the window's own bins, 25 kHz apart.

    The window holds whole periods of every tone and product, so a plain rectangular window
    puts each of them in one bin with no leakage into the others."""
    grid = np.linspace(start, stop, points, endpoint=False)
    values = np.interp(grid, time, z.real) + 1j * np.interp(grid, time, z.imag)
    amplitude = np.abs(np.fft.fftshift(np.fft.fft(values))) / points
    frequency = np.fft.fftshift(np.fft.fftfreq(points, (stop - start) / points))
    band = np.abs(frequency) <= 4e6
    return np.column_stack((frequency[band], amplitude[band]))


def record_twotone(run):
    trimmed = production_trim(run)
    code = trimmed.code
    fitted = fit_model(run, code)
    parameters = fitted.parameters
    print(f"code {code:03b}, cubic terms {parameters['cubic1']:+.4f} and "
          f"{parameters['cubic2']:+.4f} /V2")

    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {level: pool.submit(twotone_run, run, code, parameters, level,
                                   f"twotone_{level * 1e3:g}mV")
                for level in TWOTONE_LEVELS}
        results = {level: job.result() for level, job in jobs.items()}

    for level in TWOTONE_LEVELS:
        tones, outputs, products = results[level]
        tone = float(np.mean(tones))
        output = float(np.mean(outputs))
        product = float(max(products))
        intercept = tone * np.sqrt(output / product)
        name = f"{level * 1e3:g}".replace(".", "p")
        print(f"{level * 1e3:g} mV per tone: pins {tone * 1e3:.3f} mV, outputs "
              f"{outputs[0] * 1e3:.3f} and {outputs[1] * 1e3:.3f} mV, products "
              f"{products[0] * 1e6:.3f} and {products[1] * 1e6:.3f} uV")
        print(f"im3_dbc_{name}mv = {20 * np.log10(product / output):.2f}")
        print(f"iip3_mv_{name}mv = {intercept * 1e3:.2f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("irr", "twotone"):
        print("usage: python3 -m iceiq.bench.records irr|twotone", file=sys.stderr)
        return 2
    try:
        run = Run.from_environment()
        print(f"model records at {run.corner} (process and supply of the corner); "
              "every figure is from the behavioural model fitted on block runs of the "
              f"{run.netlist_kind()}")
        (record_irr if sys.argv[1] == "irr" else record_twotone)(run)
    except MeasurementError as error:
        print(f"record failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
