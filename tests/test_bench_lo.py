import numpy as np
import pytest

from iceiq import LO_HZ, WINDOW_S, MeasurementError
from iceiq.bench import core_quadrature
from iceiq.bench.downconvert import check_lo

PERIOD = 1 / LO_HZ
TIME = np.arange(0, WINDOW_S + 10 * PERIOD, PERIOD / 200)


def square(lead_deg, time=TIME):
    phase = 2 * np.pi * (time * LO_HZ + lead_deg / 360.0)
    return 0.6 + 0.6 * np.tanh(4 * np.cos(phase))


def wave(ib_lead=180, qb_lead=270):
    return {"time": TIME, "lo_i": square(0), "lo_ib": square(ib_lead), "lo_q": square(90),
            "lo_qb": square(qb_lead)}


def test_downconvert_sees_a_complementary_skew():
    # qb 4 deg late moves the Q pair 2 deg later, so Q leads I by 2 deg less
    error, duty_i, duty_q = check_lo(wave(qb_lead=266), 5 * PERIOD)
    assert error == pytest.approx(-2.0, abs=0.3)
    assert abs(duty_i) < 0.1 and abs(duty_q) < 0.1


def test_downconvert_fails_on_a_swapped_pair():
    with pytest.raises(MeasurementError):
        check_lo(wave(ib_lead=0) | {"lo_i": square(180)}, 5 * PERIOD)


class FakeRun:
    vdd = 1.2

    def __init__(self, folder, text):
        self.folder = folder
        self.text = text

    def simulate(self, name, body, parents=()):
        for gate in core_quadrature.GATES:
            assert f"v(xcore.{gate})" in body
        (self.folder / "gates.txt").write_text(self.text)
        return ""


def divider_text(ib_lead, late_ib_lead=None):
    """Gates, clkout and supply current; the ib lead moves to late_ib_lead halfway through
    the window."""
    time = np.linspace(0, core_quadrature.STOP_S + 2e-9, 20001)
    middle = core_quadrature.SETTLED_S + core_quadrature.WINDOW_S / 2
    lead = np.where(time < middle, ib_lead, ib_lead if late_ib_lead is None else late_ib_lead)
    columns = [time, square(0, time), square(lead, time), square(90, time), square(270, time),
               square(0, time), np.full_like(time, -0.3e-3)]
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns))
    return ("time v(xcore.lo_i) v(xcore.lo_ib) v(xcore.lo_q) v(xcore.lo_qb) v(clkout) i(vdd)\n"
            + rows + "\n")


def test_core_bench_takes_the_differential_pairs(tmp_path):
    # ib 3 deg early moves the I pair 1.5 deg earlier
    error, duty_i, duty_q = core_quadrature.gate_errors(FakeRun(tmp_path, divider_text(183)))
    assert error == pytest.approx(-1.5, abs=0.3)
    assert abs(duty_i) < 0.1 and abs(duty_q) < 0.1


def test_core_bench_reads_the_supply_current(tmp_path):
    run = FakeRun(tmp_path, divider_text(180))
    wave = core_quadrature.gate_run(run)
    assert np.allclose(wave["supply"], 0.3e-3)


def test_core_bench_fails_on_an_unsettled_loop(tmp_path):
    # the I pair moves by 0.5 deg inside the window
    with pytest.raises(MeasurementError):
        core_quadrature.gate_errors(FakeRun(tmp_path, divider_text(180, 181)))
    with pytest.raises(MeasurementError):
        core_quadrature.gate_errors(FakeRun(tmp_path, divider_text(181, 180)))


def test_core_bench_fails_on_a_garbled_table(tmp_path):
    text = divider_text(180).replace("e-", "x-", 1)
    with pytest.raises(MeasurementError):
        core_quadrature.gate_errors(FakeRun(tmp_path, text))
