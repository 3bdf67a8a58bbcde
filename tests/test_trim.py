import numpy as np
import pytest

from iceiq import LOW_IF_HZ, MeasurementError
from iceiq.trim import (centre_frequency, pick_code, read_sweep, trim_from_sweeps,
                        worst_held_error_pct)

from synthetic import bandpass, grid

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_centre_of_a_known_response():
    frequency = grid()
    for centre in (1.40e6, 1.625e6, 1.93e6):
        found = centre_frequency(frequency, bandpass(frequency, centre))
        assert found == pytest.approx(centre, rel=2e-4)


def test_centre_between_sweep_points():
    frequency = grid()
    centre = 1.6273e6
    assert not np.any(np.isclose(frequency, centre, rtol=0, atol=100))
    found = centre_frequency(frequency, bandpass(frequency, centre))
    assert found == pytest.approx(centre, rel=2e-4)


def test_flat_top_with_damping_imbalance():
    frequency = grid(step=1e3)
    response = bandpass(frequency, LOW_IF_HZ, damping_imbalance=0.005)
    found = centre_frequency(frequency, response)
    assert found == pytest.approx(LOW_IF_HZ, rel=2e-3)
    peak = frequency[np.argmax(np.abs(response))]
    assert abs(peak / LOW_IF_HZ - 1) > 0.01


def centres_with_errors(errors_pct):
    return {code: LOW_IF_HZ * (1 + error / 100) for code, error in enumerate(errors_pct)}


@pytest.mark.parametrize("errors, code", [
    ([-20, -15, -9, -3.1, 2.4, 8, 14, 20], 4),
    ([-20, -15, -9, -2.4, 3.1, 8, 14, 20], 3),
])
def test_unequal_candidates_in_both_orders(errors, code):
    result = pick_code(centres_with_errors(errors))
    assert result.code == code
    reversed_input = dict(reversed(list(centres_with_errors(errors).items())))
    assert pick_code(reversed_input).code == code


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_lower_code(order):
    centres = {code: LOW_IF_HZ * (1 + 0.06 * (code - 3.5)) for code in range(8)}
    centres = dict(list(centres.items())[::order])
    assert pick_code(centres).code == 3


def test_errors_before_and_after_trim():
    result = pick_code(centres_with_errors([10.3, 4.1, -1.5, -7.2, -12, -17, -21, -25]))
    assert result.code == 2
    assert result.error_pct == pytest.approx(-1.5)
    assert result.untrimmed_error_pct == pytest.approx(-7.2)
    assert not result.miss


def test_best_code_over_the_limit_is_a_miss():
    result = pick_code(centres_with_errors([30, 26, 22, 18, 14, 11, 8, 5]))
    assert result.code == 7
    assert result.miss


def test_whole_trim_from_synthetic_sweeps():
    frequency = grid()
    factors = 1.06 ** (np.arange(8) - 3)
    sweeps = {code: (frequency, bandpass(frequency, 0.93 * LOW_IF_HZ * factor))
              for code, factor in enumerate(factors)}
    result = trim_from_sweeps(sweeps)
    assert result.code == 4
    assert result.error_pct == pytest.approx(100 * (0.93 * 1.06 - 1), abs=0.05)


def test_band_edge_outside_the_sweep_fails():
    frequency = grid(1.5e6, 3.5e6)
    with pytest.raises(MeasurementError, match="lower"):
        centre_frequency(frequency, bandpass(frequency))
    frequency = grid(0.5e6, 1.8e6)
    with pytest.raises(MeasurementError, match="upper"):
        centre_frequency(frequency, bandpass(frequency))


def test_coarse_sweep_fails():
    frequency = grid(step=20e3)
    with pytest.raises(MeasurementError, match="coarser"):
        centre_frequency(frequency, bandpass(frequency))


def test_non_finite_and_missing_sweeps_fail():
    frequency = grid()
    response = bandpass(frequency)
    response[300] = np.nan
    with pytest.raises(MeasurementError):
        centre_frequency(frequency, response)
    sweeps = {code: (frequency, bandpass(frequency)) for code in range(7)}
    with pytest.raises(MeasurementError, match="code 7"):
        trim_from_sweeps(sweeps)
    with pytest.raises(MeasurementError):
        pick_code({code: LOW_IF_HZ for code in range(8)} | {5: float("inf")})


def test_sweep_file_round_trip(tmp_path):
    frequency = grid()
    response = bandpass(frequency)
    in_phase, quadrature = response, -1j * response
    path = tmp_path / "sweep.txt"
    rows = ["frequency v(i) v(i) v(q) v(q)"]
    for f, i, q in zip(frequency, in_phase, quadrature):
        rows.append(f"{f:.8e} {i.real:.8e} {i.imag:.8e} {q.real:.8e} {q.imag:.8e}")
    path.write_text("\n".join(rows) + "\n")
    read_frequency, read_response = read_sweep(path)
    assert np.allclose(read_frequency, frequency)
    assert np.allclose(read_response, response, rtol=1e-6)


@pytest.mark.parametrize("name", ["sweep_garbled.txt", "sweep_short.txt", "sweep_nan.txt",
                                  "sweep_columns.txt", "sweep_empty.txt", "no_such_sweep.txt"])
def test_bad_sweep_files_fail(name):
    with pytest.raises(MeasurementError):
        frequency, response = read_sweep(CASES / name)
        centre_frequency(frequency, response)


def test_held_worst_adds_half_step_and_drift():
    step = 1.06
    trim_centres = {code: LOW_IF_HZ * step ** (code - 3) for code in range(8)}
    use_centres = {code: 1.015 * centre for code, centre in trim_centres.items()}
    worst = worst_held_error_pct(trim_centres, use_centres)
    # the worst part sits midway between two codes at test temperature
    expected = 100 * (1.015 * 2 * step / (1 + step) - 1)
    assert worst == pytest.approx(expected, abs=0.01)


def test_held_worst_without_drift_is_half_step():
    trim_centres = {code: LOW_IF_HZ * 1.06 ** (code - 3) for code in range(8)}
    worst = worst_held_error_pct(trim_centres, dict(trim_centres))
    assert worst == pytest.approx(100 * 0.06 / 2.06, abs=0.01)
    assert worst < 3.0


def test_held_worst_sees_a_drift_down():
    trim_centres = {code: LOW_IF_HZ * 1.06 ** (code - 3) for code in range(8)}
    use_centres = {code: 0.98 * centre for code, centre in trim_centres.items()}
    assert worst_held_error_pct(trim_centres, use_centres) > 4.5


def test_held_worst_needs_every_code():
    trim_centres = {code: LOW_IF_HZ for code in range(7)}
    with pytest.raises(MeasurementError):
        worst_held_error_pct(trim_centres, trim_centres)
