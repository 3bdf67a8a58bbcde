import re
import subprocess

import numpy as np
import pytest

from iceiq import IMAGE_HZ, LO_HZ, LOW_IF_HZ, WANTED_HZ, MeasurementError
from iceiq.ngspice import ERROR_PATTERNS, ROOT
from iceiq.table import read_table

OSDI = ROOT / "build" / "models" / "iq_downconverter.osdi"
VDD = 1.2
PINS = "vdd 0 clk_p clk_n if_p if_n iref t2 t1 t0 out_ip out_in out_qp out_qn"
OUTPUTS = ("out_ip", "out_in", "out_qp", "out_qn")
DEFAULTS = {"flo": 71.5e6, "lo_sharpness": 4.0, "conversion": 1.0,
            "a1": 1.5e6, "w1": 1.17e7, "g1_re": 1e6, "g1_im": 0.0,
            "a2": 1.5e6, "w2": 9.0e6, "g2_re": 1e6, "g2_im": 0.0, "cm_fraction": 0.25}

# 16 periods of the low IF to settle, then one period of 615.38 ns, which holds 44 lo
# periods, 45 of the wanted IF and 43 of the image
PERIOD = 1 / LOW_IF_HZ
WINDOW_START = 16 * PERIOD
WINDOW_STOP = 17 * PERIOD
MAX_STEP = 1 / (40 * LO_HZ)
RESAMPLED = 4096
OPERATING_POINT_TROUBLE = re.compile(r"singular matrix|stepping failed", re.IGNORECASE)


@pytest.fixture(autouse=True)
def built_model():
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: build it with 'make model'")


def c1(sharpness, points=4096):
    theta = 2 * np.pi * np.arange(points) / points
    return 2 * np.mean(np.tanh(sharpness * np.sin(theta)) * np.sin(theta))


# complex baseband volts per volt of IF
MIXER_GAIN = DEFAULTS["conversion"] * c1(DEFAULTS["lo_sharpness"]) / 2


def section(frequency, parameters, number):
    p = DEFAULTS | parameters
    gain = p[f"g{number}_re"] + 1j * p[f"g{number}_im"]
    pole = -p[f"a{number}"] + 1j * p[f"w{number}"]
    return gain / (2j * np.pi * frequency - pole)


def response(frequency, parameters):
    return section(frequency, parameters, 1) * section(frequency, parameters, 2)


def model_card(parameters):
    values = " ".join(f"{name}={value:.12g}" for name, value in (DEFAULTS | parameters).items())
    return f".model behavioural iq_downconverter_model {values}"


def run(folder, name, body, analysis, vectors):
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    table = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"
    deck.write_text(f"""{name}
{body.strip()}
.control
set wr_singlescale
set wr_vecnames
{analysis}
wrdata {table.name} {' '.join(vectors)}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=60)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problem = ERROR_PATTERNS.search(log) or OPERATING_POINT_TROUBLE.search(log)
    if result.returncode != 0 or problem:
        detail = problem.group(0) if problem else f"exit code {result.returncode}"
        raise MeasurementError(f"{deck}: ngspice failed ({detail})")
    values = read_table(table, ("scale",) + tuple(vectors))
    for vector, column in values.items():
        if not np.all(np.isfinite(column)):
            raise MeasurementError(f"{table}: non-finite {vector}")
    return values


def tone_deck(parameters, frequency, amplitude, offset=0.0):
    return f"""
vdd vdd 0 {VDD}
vt2 t2 0 0
vt1 t1 0 {VDD}
vt0 t0 0 {VDD}
vclkp clk_p 0 {VDD / 2}
vclkn clk_n 0 {VDD / 2}
vifp if_p 0 dc {offset / 2:.12g} sin({offset / 2:.12g} {amplitude / 2:.12g} {frequency:.12g})
vifn if_n 0 dc {-offset / 2:.12g} sin({-offset / 2:.12g} {-amplitude / 2:.12g} {frequency:.12g})
ndut {PINS} behavioural
{model_card(parameters)}
"""


def complex_output(folder, name, parameters, frequency, amplitude):
    """I + jQ over the window, resampled uniformly."""
    vectors = [f"v({output})" for output in OUTPUTS]
    analysis = (f"tran {MAX_STEP:.6e} {WINDOW_STOP + 2e-9:.6e} {WINDOW_START - 5e-9:.6e} "
                f"{MAX_STEP:.6e}")
    wave = run(folder, name, tone_deck(parameters, frequency, amplitude), analysis, vectors)
    time = WINDOW_START + (WINDOW_STOP - WINDOW_START) * np.arange(RESAMPLED) / RESAMPLED
    if wave["scale"][0] > time[0] or wave["scale"][-1] < time[-1]:
        raise MeasurementError(f"{name}: transient does not cover the window")
    in_phase = np.interp(time, wave["scale"], wave["v(out_ip)"] - wave["v(out_in)"])
    quadrature = np.interp(time, wave["scale"], wave["v(out_qp)"] - wave["v(out_qn)"])
    return time, in_phase + 1j * quadrature


def bin_at(time, signal, frequency):
    return np.mean(signal * np.exp(-2j * np.pi * frequency * (time - time[0])))


def i_amplitude(time, z):
    return 2 * abs(bin_at(time, z.real, LOW_IF_HZ))


def db(ratio):
    return 20 * np.log10(ratio)


def test_conversion_gain(tmp_path):
    amplitude = 0.2
    time, z = complex_output(tmp_path, "wanted", {}, WANTED_HZ, amplitude)
    expected = MIXER_GAIN * abs(response(LOW_IF_HZ, {})) * amplitude
    assert db(i_amplitude(time, z) / expected) == pytest.approx(0, abs=0.05)


@pytest.mark.parametrize("filter_change", [{}, {"w2": -9.0e6}, {"w1": -1.17e7, "w2": -9.0e6}],
                         ids=["forward", "section2_reversed", "both_reversed"])
def test_image_rejection(tmp_path, filter_change):
    amplitude = 0.2
    scale = MIXER_GAIN * amplitude
    time, wanted = complex_output(tmp_path, "wanted", filter_change, WANTED_HZ, amplitude)
    time, image = complex_output(tmp_path, "image", filter_change, IMAGE_HZ, amplitude)
    plus = abs(response(LOW_IF_HZ, filter_change))
    minus = abs(response(-LOW_IF_HZ, filter_change))

    assert db(i_amplitude(time, wanted) / (scale * plus)) == pytest.approx(0, abs=0.05)
    assert db(i_amplitude(time, image) / (scale * minus)) == pytest.approx(0, abs=0.05)
    measured = db(i_amplitude(time, wanted) / i_amplitude(time, image))
    assert measured == pytest.approx(db(plus / minus), abs=0.2)

    # the image lands at -1.625 MHz only
    assert abs(bin_at(time, image, LOW_IF_HZ)) < 1e-3 * abs(bin_at(time, image, -LOW_IF_HZ))


def test_lo_quadrature_error(tmp_path):
    # A quadrature error eps splits a tone into cos(eps/2) at its own frequency and
    # sin(eps/2) at the mirrored one, so the image leaks into the passband at tan(eps/2) of
    # the wanted whatever the filter rejects. With both sources starting as sines, the
    # leak's bin is -j tan(eps/2) exp(j eps) times the wanted one's.
    error_deg = 2.0
    eps = np.radians(error_deg)
    change = {"lo_quadrature_deg": error_deg}
    amplitude = 0.2
    time, wanted = complex_output(tmp_path, "wanted", change, WANTED_HZ, amplitude)
    time, image = complex_output(tmp_path, "image", change, IMAGE_HZ, amplitude)

    leak = bin_at(time, image, LOW_IF_HZ) / bin_at(time, wanted, LOW_IF_HZ)
    expected = -1j * np.tan(eps / 2) * np.exp(1j * eps)
    assert abs(leak - expected) < 0.1 * abs(expected)

    # the wanted leaks to -1.625 MHz through the stopband
    expected = MIXER_GAIN * amplitude * np.sin(eps / 2) * abs(response(-LOW_IF_HZ, {}))
    assert abs(bin_at(time, wanted, -LOW_IF_HZ)) == pytest.approx(expected, rel=0.1)


def test_section1_cubic(tmp_path):
    # Per component, a complex tone of radius r gives x^3 terms of 3/4 r^2 at the tone
    # and r^3/4 at minus three times its frequency, so the gain scales by 1 + 3/4 c r^2
    # and the I output carries a third harmonic through section 2 alone.
    cubic = -1.0
    amplitude = 1.5
    change = {"cubic1": cubic}
    time, z = complex_output(tmp_path, "compressed", change, WANTED_HZ, amplitude)

    drive = MIXER_GAIN * amplitude
    radius = drive * abs(section(LOW_IF_HZ, {}, 1))
    compression = 1 + 0.75 * cubic * radius ** 2
    expected = drive * abs(response(LOW_IF_HZ, {})) * compression
    assert db(i_amplitude(time, z) / expected) == pytest.approx(0, abs=0.05)

    harmonic = 2 * abs(bin_at(time, z.real, 3 * LOW_IF_HZ))
    expected = abs(cubic) * radius ** 3 / 4 * abs(section(-3 * LOW_IF_HZ, {}, 2))
    assert harmonic == pytest.approx(expected, rel=0.02)


def test_output_common_mode_at_rest(tmp_path):
    # the downconvert bench's sources, with the IF AC-coupled
    body = f"""
vdd vdd 0 {VDD}
iref vdd iref dc 20u
rref vdd iref 1meg
vt2 t2 0 0
vt1 t1 0 {VDD}
vt0 t0 0 {VDD}
vclkp cp 0 pulse(0 {VDD} 0 100p 100p 3.397n 6.993n)
vclkn cn 0 pulse({VDD} 0 0 100p 100p 3.397n 6.993n)
rclkp cp clk_p 50
rclkn cn clk_n 50
vsp sp 0 dc 0 sin(0 5m {WANTED_HZ:.6e})
vsn sn 0 dc 0 sin(0 -5m {WANTED_HZ:.6e})
rsp sp ap 50
rsn sn an 50
cacp ap if_p 100p
cacn an if_n 100p
ndut {PINS} behavioural
{model_card({"cm_fraction": 0.3})}
"""
    vectors = [f"v({output})" for output in OUTPUTS] + ["v(if_p)", "v(if_n)"]
    values = run(tmp_path, "rest", body, "op", vectors)
    level = {name: values[f"v({name})"][0] for name in OUTPUTS}
    vcm = 0.3 * VDD

    assert level["out_ip"] + level["out_in"] == pytest.approx(2 * vcm, abs=1e-9)
    assert level["out_qp"] + level["out_qn"] == pytest.approx(2 * vcm, abs=1e-9)
    assert level["out_ip"] - level["out_in"] == pytest.approx(0, abs=1e-9)
    assert level["out_qp"] - level["out_qn"] == pytest.approx(0, abs=1e-9)
    assert values["v(if_p)"][0] == pytest.approx(vcm, abs=1e-9)
    assert values["v(if_n)"][0] == pytest.approx(vcm, abs=1e-9)


def test_transient_starts_at_rest(tmp_path):
    # A dc offset on the IF pins would settle the states away from zero in the operating
    # point, were they not held there.
    body = tone_deck({}, WANTED_HZ, 0.1, offset=0.1)
    vectors = [f"v({output})" for output in OUTPUTS]
    wave = run(tmp_path, "start", body, f"tran {MAX_STEP:.6e} 20n 0 {MAX_STEP:.6e}", vectors)
    assert wave["v(out_ip)"][0] - wave["v(out_in)"][0] == pytest.approx(0, abs=1e-12)
    assert wave["v(out_qp)"][0] - wave["v(out_qn)"][0] == pytest.approx(0, abs=1e-12)
    assert wave["v(out_ip)"][0] + wave["v(out_in)"][0] == pytest.approx(2 * 0.25 * VDD, abs=1e-9)
