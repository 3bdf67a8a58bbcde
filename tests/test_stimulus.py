import ast
import re
from pathlib import Path

import numpy as np
import pytest

from iceiq import CLOCK_HZ, LO_HZ, MeasurementError
from iceiq.bench import blocks
from iceiq.bench.stimulus import (CLOCK_EDGE_S, chosen_clock, clock_duty, clock_skew,
                                  running_clock)
from iceiq.lo import crossings, settled_quadrature

VDD = 1.2
PERIOD = 1 / CLOCK_HZ
STOP = 40 * PERIOD
TIME = np.arange(0, STOP, 2e-12)


def pulse_wave(line, time=TIME):
    """An ngspice pulse(v1 v2 td tr tf pw per np) source, evaluated at the given times."""
    words = re.search(r"pulse\(([^)]*)\)", line).group(1).split()
    low, high, delay, rise, fall, width, period, count = map(float, words)
    phase = time - delay
    cycle = np.floor(phase / period)
    inside = phase - cycle * period
    wave = np.interp(inside, [0, rise, rise + width, rise + width + fall, period],
                     [low, high, high, low, low])
    return np.where((phase < 0) | (cycle >= count), low, wave)


def sources(text):
    lines = dict(line.split(" ", 1) for line in text.splitlines())
    assert set(lines) == {"vclkp", "vclkn"}
    assert lines["vclkp"].startswith("cp 0 ") and lines["vclkn"].startswith("cn 0 ")
    return pulse_wave(lines["vclkp"]), pulse_wave(lines["vclkn"])


def edges(wave):
    return crossings(TIME, wave, VDD / 2)


# settings from the environment

def test_duty_and_skew_default_when_unset(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DUTY", raising=False)
    monkeypatch.delenv("SIGNOFF_SKEW", raising=False)
    assert clock_duty() == 50.0
    assert clock_skew() == 0.0


def test_duty_and_skew_read_from_the_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DUTY", "45.0")
    monkeypatch.setenv("SIGNOFF_SKEW", "-50")
    assert clock_duty() == 45.0
    assert clock_skew() == -50.0


@pytest.mark.parametrize("name, text", [
    ("SIGNOFF_DUTY", "45 %"), ("SIGNOFF_DUTY", ""), ("SIGNOFF_DUTY", "fifty"),
    ("SIGNOFF_SKEW", "50ps"), ("SIGNOFF_SKEW", "nan"),
])
def test_garbled_setting_fails(monkeypatch, name, text):
    monkeypatch.setenv(name, text)
    reader = clock_duty if name == "SIGNOFF_DUTY" else clock_skew
    with pytest.raises(MeasurementError):
        reader()


@pytest.mark.parametrize("name, text", [
    ("SIGNOFF_DUTY", "39"), ("SIGNOFF_DUTY", "61"), ("SIGNOFF_DUTY", "0.45"),
    ("SIGNOFF_SKEW", "250"), ("SIGNOFF_SKEW", "-250"),
])
def test_setting_out_of_range_fails(monkeypatch, name, text):
    monkeypatch.setenv(name, text)
    reader = clock_duty if name == "SIGNOFF_DUTY" else clock_skew
    with pytest.raises(MeasurementError):
        reader()


# the clock sources

@pytest.mark.parametrize("duty", [45.0, 55.0])
def test_high_time_is_the_duty_at_half_supply(duty):
    plus, minus = sources(running_clock(VDD, STOP, duty))
    rising, falling = edges(plus)
    assert rising[0] == pytest.approx(CLOCK_EDGE_S / 2, abs=1e-12)
    high = falling[:10] - rising[:10]
    assert high == pytest.approx(np.full(10, duty / 100 * PERIOD), abs=4e-12)
    assert np.diff(rising) == pytest.approx(np.full(rising.size - 1, PERIOD), abs=4e-12)

    # cn is the exact complement
    minus_rising, minus_falling = edges(minus)
    assert minus_falling[:10] == pytest.approx(rising[:10], abs=4e-12)
    assert minus_rising[:10] == pytest.approx(falling[:10], abs=4e-12)


@pytest.mark.parametrize("skew_ps", [50.0, -50.0])
def test_skew_delays_cn(skew_ps):
    plus, minus = sources(running_clock(VDD, STOP, 45.0, skew_ps))
    rising, falling = edges(plus)
    minus_rising, minus_falling = edges(minus)
    # an early cn misses its first edges, so compare from the second cycle on
    later = rising[2:12]
    paired = np.array([minus_falling[np.argmin(abs(minus_falling - moment))] for moment in later])
    assert paired - later == pytest.approx(np.full(10, skew_ps * 1e-12), abs=4e-12)
    high = falling[:10] - rising[:10]
    assert high == pytest.approx(np.full(10, 0.45 * PERIOD), abs=4e-12)


def test_first_low_starts_cp_low():
    plus, minus = sources(running_clock(VDD, STOP, 45.0, first_high=False))
    assert plus[0] == 0.0 and minus[0] == VDD
    rising, falling = edges(plus)
    assert rising[0] == pytest.approx(0.55 * PERIOD + CLOCK_EDGE_S / 2, abs=4e-12)
    assert falling[0] > rising[0]
    assert (falling[:10] - rising[:10]) == pytest.approx(np.full(10, 0.45 * PERIOD), abs=4e-12)


def test_clock_runs_whole_cycles_to_the_stop():
    plus, _ = sources(running_clock(VDD, STOP))
    rising, _ = edges(plus)
    assert rising.size == 40


def test_chosen_clock_follows_the_setting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DUTY", "55")
    monkeypatch.setenv("SIGNOFF_SKEW", "20")
    assert chosen_clock(VDD, STOP) == running_clock(VDD, STOP, 55.0, 20.0)
    monkeypatch.delenv("SIGNOFF_DUTY")
    monkeypatch.delenv("SIGNOFF_SKEW")
    assert chosen_clock(VDD, STOP) == running_clock(VDD, STOP)


# the fit's lo check

def gates(time, drift_deg):
    """LO gate waveforms whose quadrature error moves linearly by drift_deg over the time."""
    lag = drift_deg * (time - time[0]) / (time[-1] - time[0])
    waves = []
    for lead in (0, 180, 90, 270):
        shift = lead + (lag if lead in (90, 270) else 0)
        phase = 2 * np.pi * (time * LO_HZ + shift / 360.0)
        waves.append(VDD / 2 + VDD / 2 * np.tanh(4 * np.cos(phase)))
    return waves


def test_settled_lo_gives_the_window_errors():
    time = np.arange(0, blocks.QUAD_WINDOW_S, 1e-11)
    waves = gates(time, 0.0)
    error, duty_i, duty_q = settled_quadrature(time, *waves, time[0], time[-1], blocks.SETTLED_DEG)
    assert error == pytest.approx(0.0, abs=0.02)
    assert abs(duty_i) < 0.05 and abs(duty_q) < 0.05


@pytest.mark.parametrize("drift_deg", [0.6, -0.6])
def test_settled_lo_fails_while_the_error_moves(drift_deg):
    time = np.arange(0, blocks.QUAD_WINDOW_S, 1e-11)
    with pytest.raises(MeasurementError, match="not settled"):
        settled_quadrature(time, *gates(time, drift_deg), time[0], time[-1], blocks.SETTLED_DEG)


# one stimulus for every bench

BENCHES = Path(blocks.__file__).parent
SOURCE_CARD = re.compile(r"\b(pulse|sin)\(", re.IGNORECASE)


@pytest.mark.parametrize("module", sorted(path.name for path in BENCHES.glob("*.py")
                                          if path.name not in ("stimulus.py", "__init__.py")))
def test_no_bench_writes_its_own_clock_or_tone(module):
    text = (BENCHES / module).read_text()
    assert SOURCE_CARD.search(text) is None, f"{module} writes its own clock or tone source"


def test_fit_imports_no_bench():
    tree = ast.parse((BENCHES / "blocks.py").read_text())
    imported = {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)}
    benches = {path.stem for path in BENCHES.glob("*.py")} - {"stimulus", "filter_ac", "__init__"}
    assert not imported & benches
