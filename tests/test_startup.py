import numpy as np
import pytest

from iceiq import LO_HZ, MeasurementError
from iceiq.bench import startup
from iceiq.bench.startup import (FULL_STOP_S, OUTPUTS, RAMP_END_S, STRETCH_STOP_S, read_start,
                                 settle, settled_early, worst)

VDD = 1.2
STEP_S = 0.5e-9


def lo(time, lead_deg, begin):
    phase = 2 * np.pi * (time * LO_HZ + lead_deg / 360.0)
    wave = VDD / 2 + VDD / 2 * np.tanh(4 * np.cos(phase))
    return np.where(time >= begin, wave, 0.0)


def start(stop, tau=0.1e-6, step=0.1, lo_begin=1.2e-6, creep=0.0, level=VDD / 4, q_lead=90,
          delay=0.0):
    """Common modes falling from level + step towards level, delay after the ramp."""
    time = np.arange(0, stop, STEP_S)
    after = np.clip(time - RAMP_END_S - delay, 0, None)
    common = level + step * np.exp(-after / tau) + creep * after
    table = {"time": time, "lo_i": lo(time, 0, lo_begin), "lo_q": lo(time, q_lead, lo_begin)}
    for output in OUTPUTS:
        table[output] = common.copy()
    return table


def test_known_settling_time_from_the_short_transient():
    # 0.1 V decaying with 0.1 us enters 5 mV after 0.1 us * ln(20)
    moments = settled_early(start(STRETCH_STOP_S), VDD)
    assert moments is not None
    assert max(moments[name] for name in OUTPUTS) == pytest.approx(0.1e-6 * np.log(20), abs=2e-9)
    assert moments["lo"] == pytest.approx(0.2e-6, abs=2 / LO_HZ)


def test_full_length_gives_the_same_answer():
    short = settled_early(start(STRETCH_STOP_S), VDD)
    full = settle(start(FULL_STOP_S), VDD)
    for name in OUTPUTS:
        assert short[name] == pytest.approx(full[name], abs=2e-9)


def test_late_start_is_not_confirmed():
    # enters 5 mV at 1.8 us after the ramp, inside the last microsecond of the short run
    table = start(STRETCH_STOP_S, tau=1.8e-6 / np.log(20))
    assert settled_early(table, VDD) is None
    assert max(settle(start(FULL_STOP_S, tau=1.8e-6 / np.log(20)), VDD).values()) \
        == pytest.approx(1.8e-6, abs=5e-9)


def test_late_start_inside_the_limit():
    # held for 4.8 us, then 30 ns to within 5 mV
    moments = settle(start(FULL_STOP_S, tau=30e-9, delay=4.8e-6), VDD)
    assert worst({"zero": (FULL_STOP_S, moments)}) == pytest.approx(4.8e-6 + 30e-9 * np.log(20),
                                                                     abs=2e-9)


@pytest.mark.parametrize("delay", [4.95e-6, 5.0e-6, 5.3e-6, 5.6e-6])
def test_start_settled_after_the_limit_never_passes(delay):
    assert settled_early(start(STRETCH_STOP_S, tau=30e-9, delay=delay), VDD) is None
    try:
        figure = worst({"zero": (FULL_STOP_S, settle(start(FULL_STOP_S, tau=30e-9, delay=delay),
                                                    VDD))})
    except MeasurementError:
        figure = np.inf
    assert figure > 5e-6


def test_creeping_start_fails():
    # 4 mV/us of creep stays inside 5 mV over the last 100 ns and over the last microsecond
    assert settled_early(start(STRETCH_STOP_S, creep=4e3), VDD) is None
    with pytest.raises(MeasurementError):
        settle(start(FULL_STOP_S, creep=4e3), VDD)


def test_slow_tail_fails():
    # still 35 mV from its end value at the last point, and within 5 mV over the last 0.7 us
    assert settled_early(start(STRETCH_STOP_S, tau=5e-6), VDD) is None
    with pytest.raises(MeasurementError):
        settle(start(FULL_STOP_S, tau=5e-6), VDD)


def test_common_mode_away_from_a_quarter_of_vdd_fails():
    assert settled_early(start(STRETCH_STOP_S, level=0.45), VDD) is None
    with pytest.raises(MeasurementError):
        settle(start(FULL_STOP_S, level=0.45), VDD)


@pytest.mark.parametrize("q_lead", [-90, 180])
def test_lo_out_of_quadrature_fails(q_lead):
    assert settled_early(start(STRETCH_STOP_S, q_lead=q_lead), VDD) is None
    with pytest.raises(MeasurementError):
        settle(start(FULL_STOP_S, q_lead=q_lead), VDD)


def test_worst_start_in_both_orders():
    slow = (STRETCH_STOP_S, {"lo": 0.1e-6, "s1i": 0.4e-6})
    fast = (STRETCH_STOP_S, {"lo": 0.2e-6, "s1i": 0.1e-6})
    assert worst({"zero": slow, "preset": fast}) == 0.4e-6
    assert worst({"zero": fast, "preset": slow}) == 0.4e-6


def test_full_length_only_where_needed(monkeypatch):
    class FakeRun:
        vdd = VDD

    lengths = []

    def fake_simulate(run, name, stop):
        lengths.append(stop)
        return start(stop, tau=tau)

    monkeypatch.setattr(startup, "simulate", fake_simulate)
    tau = 0.1e-6
    assert startup.run_start(FakeRun(), "zero")[0] == STRETCH_STOP_S
    assert lengths == [STRETCH_STOP_S]
    lengths.clear()
    tau = 1.8e-6 / np.log(20)
    assert startup.run_start(FakeRun(), "zero")[0] == FULL_STOP_S
    assert lengths == [STRETCH_STOP_S, FULL_STOP_S]


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_start(tmp_path / "zero.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time lo_i lo_q s1i s1q s2i s2q\n0 0 0 0.3 0.3 0.3 0.3\n1e-9 0 0 nan? 0 0 0\n")
    with pytest.raises(MeasurementError):
        read_start(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time lo_i lo_q s1i\n0 0 0 0.3\n")
    with pytest.raises(MeasurementError):
        read_start(short)
