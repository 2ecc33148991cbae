import numpy as np
import pytest

from shuquad import measure
from signals import grid, tone

F0 = 50.3e3


def steady(stop=2e-3):
    return grid(stop)


def test_frequency_of_a_known_sine():
    time = steady()
    found = measure.frequency(time, tone(time, F0, 0.2), 1e-3, 2e-3)
    assert found == pytest.approx(F0, rel=1e-5)


def test_frequency_needs_oscillation():
    time = steady()
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, 0.01 * time, 1e-3, 2e-3)


def test_lag_of_q_behind_i_in_both_orders():
    time = steady()
    leading, lagging = tone(time, F0, 0.2), tone(time, F0, 0.2, phase_deg=-90)
    first = measure.harmonics(time, leading, F0, 2e-3, 50)[1]
    second = measure.harmonics(time, lagging, F0, 2e-3, 50)[1]
    assert measure.lag_deg(first, second) == pytest.approx(90, abs=0.01)
    assert measure.lag_deg(second, first) == pytest.approx(-90, abs=0.01)


def test_lag_other_than_quadrature():
    time = steady()
    first = measure.harmonics(time, tone(time, F0, 0.2, 30), F0, 2e-3, 50)[1]
    second = measure.harmonics(time, tone(time, F0, 0.1, -15.5), F0, 2e-3, 50)[1]
    assert measure.lag_deg(first, second) == pytest.approx(45.5, abs=0.01)


def test_thd_floor_of_a_pure_sine():
    time = steady()
    values = measure.harmonics(time, tone(time, F0, 0.2), F0, 2e-3, 50)
    assert measure.thd_pct(values) < 0.03


def test_thd_of_known_harmonics():
    time = steady()
    signal = tone(time, F0, 0.2, harmonics=[(3, 0.01, 20), (2, 0.005, 0), (10, 0.002, 0)])
    values = measure.harmonics(time, signal, F0, 2e-3, 50)
    assert measure.thd_pct(values) == pytest.approx(100 * np.sqrt(0.01 ** 2 + 0.005 ** 2 + 0.002 ** 2), rel=0.01)
    assert abs(values[1]) == pytest.approx(0.2, rel=1e-3)


def test_peak_to_peak():
    time = steady()
    assert measure.peak_to_peak(time, tone(time, F0, 0.2), F0, 2e-3, 50) == pytest.approx(0.4, rel=1e-3)


def test_mean_power():
    time = steady()
    volts = np.full_like(time, 1.8)
    amps = np.where(time > 1e-3, 100e-6, 0.0)
    assert measure.mean_power(time, volts, amps, 1e-3, 2e-3) == pytest.approx(180e-6, rel=1e-3)


def test_window_outside_the_run_fails():
    time = steady()
    with pytest.raises(measure.MeasureError):
        measure.frequency(time, tone(time, F0, 0.2), 1e-3, 3e-3)


def spur_case(f0=50.35e3, stop=10e-3, spur_at=100e3, spur_dbc=-60, in_difference=True):
    """A carrier with a -40 dBc second harmonic in both copies; the rippled copy adds one line."""
    time = grid(stop)
    clean = tone(time, f0, 0.2, harmonics=[(2, 0.01, 0)])
    line = 0.2 * 10 ** (spur_dbc / 20) * np.sin(2 * np.pi * spur_at * time)
    rippled = clean + line
    return time, clean, rippled, f0


def test_spur_beside_the_second_harmonic_is_found_in_the_difference():
    time, clean, rippled, f0 = spur_case(spur_at=2 * 50.35e3 - 500)
    found = measure.worst_spur_dbc(time, clean, rippled, 1.5e-3, 10e-3, f0)
    assert found == pytest.approx(-60, abs=1.0)


def test_carrier_harmonics_alone_are_no_spur():
    time, clean, _, f0 = spur_case()
    found = measure.worst_spur_dbc(time, clean, clean.copy(), 1.5e-3, 10e-3, f0)
    assert found < -100


def test_spur_away_from_harmonics_in_both_searches():
    time, clean, rippled, f0 = spur_case(spur_at=20e3, spur_dbc=-45)
    assert measure.worst_spur_dbc(time, clean, rippled, 1.5e-3, 10e-3, f0) == pytest.approx(-45, abs=1.0)


def test_spur_window_must_be_long_enough():
    time, clean, rippled, f0 = spur_case()
    with pytest.raises(measure.MeasureError):
        measure.worst_spur_dbc(time, clean, rippled, 5e-3, 10e-3, f0)


def test_worst_of_two_spurs_in_both_orders():
    time, clean, _, f0 = spur_case()
    low = 0.2 * 10 ** (-70 / 20) * np.sin(2 * np.pi * 30e3 * time)
    high = 0.2 * 10 ** (-55 / 20) * np.sin(2 * np.pi * 150e3 * time)
    for first, second in ((low, high), (high, low)):
        rippled = clean + first + 0.999 * second
        assert measure.worst_spur_dbc(time, clean, rippled, 1.5e-3, 10e-3, f0) == pytest.approx(-55, abs=1.0)
