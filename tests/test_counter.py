import numpy as np
import pytest

from shuquad.counter import CounterError, clock_edges, count, periods_for

CLOCK_HZ = 2.5e6


def bench_clock(time, clock_hz=CLOCK_HZ, swing=1.8, phase=0.3):
    """Sine clock between 0 and swing."""
    return swing / 2 * (1 + np.sin(2 * np.pi * clock_hz * time + phase))


def grid(stop, step=1e-7):
    return np.arange(0, stop + step / 2, step)


@pytest.mark.parametrize("f0", [38.49e3, 50e3, 50.3e3, 65.84e3])
def test_known_frequency_within_its_quantisation(f0):
    time = grid(1e-3)
    output = 0.2 * np.sin(2 * np.pi * f0 * time + 1.0)
    result = count(time, bench_clock(time), output, CLOCK_HZ, periods_for(f0, CLOCK_HZ, 0.1), 0.45e-3)
    assert result.lsb_pct <= 0.1
    assert abs(result.frequency_hz / f0 - 1) <= result.lsb_pct / 100
    assert result.gate_open_s >= 0.45e-3
    assert result.count == pytest.approx(result.periods * CLOCK_HZ / f0, abs=1)


def test_gate_closes_exactly_periods_later():
    time = grid(1e-3)
    f0 = 50e3
    result = count(time, bench_clock(time), 0.2 * np.sin(2 * np.pi * f0 * time), CLOCK_HZ, 20, 0.2e-3)
    assert result.periods == 20
    assert result.gate_close_s - result.gate_open_s == pytest.approx(20 / f0, abs=1 / CLOCK_HZ)
    assert result.gate_open_s == pytest.approx(0.2e-3, abs=1 / CLOCK_HZ)


def test_half_frequency_is_not_read_as_the_full_one():
    time = grid(1.5e-3)
    result = count(time, bench_clock(time), 0.2 * np.sin(2 * np.pi * 25e3 * time), CLOCK_HZ, 20, 0.1e-3)
    assert result.frequency_hz == pytest.approx(25e3, rel=1e-3)


def test_wrong_nominal_clock_is_caught():
    time = grid(1e-3)
    output = 0.2 * np.sin(2 * np.pi * 50e3 * time)
    with pytest.raises(CounterError, match="period"):
        count(time, bench_clock(time, clock_hz=2 * CLOCK_HZ / 2.04), output, CLOCK_HZ, 20, 0.2e-3)
    with pytest.raises(CounterError, match="period"):
        count(time, bench_clock(time), output, CLOCK_HZ / 2, 20, 0.2e-3)


def test_clock_and_output_swapped_raise():
    time = grid(1e-3)
    output = 0.2 * np.sin(2 * np.pi * 50e3 * time)
    with pytest.raises(CounterError):
        count(time, output, bench_clock(time), CLOCK_HZ, 20, 0.2e-3)


def test_dead_clock_raises():
    time = grid(1e-3)
    with pytest.raises(CounterError, match="no clock edges"):
        count(time, np.full_like(time, 0.9), 0.2 * np.sin(2 * np.pi * 50e3 * time), CLOCK_HZ, 20, 0.2e-3)


def test_missed_clock_edge_raises():
    time = grid(1e-3)
    clock = bench_clock(time)
    low = (1250 - 0.25 - 0.3 / (2 * np.pi)) / CLOCK_HZ
    clock[(time > low) & (time < low + 1 / CLOCK_HZ)] = 0.0
    with pytest.raises(CounterError, match="half a period"):
        clock_edges(time, clock, CLOCK_HZ)


def test_dead_output_raises():
    time = grid(1e-3)
    wiggle = 1e-4 * np.sin(2 * np.pi * 50e3 * time)
    with pytest.raises(CounterError, match="never triggers"):
        count(time, bench_clock(time), wiggle, CLOCK_HZ, 20, 0.2e-3)


def test_too_short_run_raises():
    time = grid(1e-3)
    output = 0.2 * np.sin(2 * np.pi * 50e3 * time)
    with pytest.raises(CounterError, match="whole output periods"):
        count(time, bench_clock(time), output, CLOCK_HZ, 40, 0.3e-3)


def test_start_outside_the_run_raises():
    time = grid(1e-3)
    with pytest.raises(CounterError, match="outside the run"):
        count(time, bench_clock(time), 0.2 * np.sin(2 * np.pi * 50e3 * time), CLOCK_HZ, 20, 2e-3)


def test_periods_for_a_tenth_of_a_percent():
    assert periods_for(50e3, CLOCK_HZ, 0.1) == 21
    with pytest.raises(CounterError):
        periods_for(-50e3, CLOCK_HZ, 0.1)


@pytest.mark.parametrize("f0", [38.49e3, 50e3, 65.84e3])
def test_the_trim_bench_clock_on_its_run_grid(f0):
    from shuquad import trim
    # the trim's clock at a quarter of its period per saved point, over the check run's gate
    time = grid(trim.CHECK_S, trim.MAX_STEP_S)
    output = 0.2 * np.sin(2 * np.pi * f0 * time + 0.4)
    periods = periods_for(f0, trim.CLOCK_HZ, trim.LSB_PCT)
    result = count(time, bench_clock(time, trim.CLOCK_HZ), output, trim.CLOCK_HZ, periods,
                   trim.CHECK_S - (periods + 1.5) / f0)
    assert result.lsb_pct <= trim.LSB_PCT
    assert abs(result.frequency_hz / f0 - 1) <= result.lsb_pct / 100
