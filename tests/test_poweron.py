import numpy as np
import pytest

from shuquad import poweron
from shuquad.measure import MeasureError
from signals import grid, growing, logistic_time, osc_plot, tone

F0 = 50e3


def ramp_plot(i_signal, q_signal, time, ramp=1e-3, vdd=1.8):
    """An osc-like plot whose VDD rises from 0 to vdd over ramp, with no EN vector."""
    plot = osc_plot(i_signal, q_signal, time, vdd=vdd)
    del plot["v(en)"]
    plot["v(vdd)"] = vdd * np.clip(time / ramp, 0, 1)
    return plot


def test_startup_counts_from_the_end_of_the_ramp():
    time = grid(4.5e-3)
    release, rate = 1.6e-3, 4000.0
    i_signal = growing(time, F0, 0.25, release, rate)
    q_signal = growing(time - 0.25 / F0, F0, 0.25, release, rate)
    values, withheld = poweron.figures(ramp_plot(i_signal, q_signal, time))
    assert withheld is None
    expected = 1e3 * (release + 0.25 / F0 - 1e-3 + logistic_time(0.9, rate))
    assert values["startup_ms"] == pytest.approx(expected, abs=0.03)
    assert values["freq_khz"] == pytest.approx(50, rel=1e-4)
    assert values["phase_deg"] == pytest.approx(90, abs=0.05)
    assert values["amp_i_mvpp"] == pytest.approx(500, rel=5e-3)
    assert values["power_uw"] == pytest.approx(108, rel=1e-3)


def test_swapped_outputs_print_minus_ninety():
    time = grid(4.5e-3)
    values, _ = poweron.figures(ramp_plot(tone(time, F0, 0.2, -90), tone(time, F0, 0.2), time))
    assert values["phase_deg"] == pytest.approx(-90, abs=0.05)


def test_ramp_end_is_where_vdd_comes_within_a_thousandth():
    time = grid(4.5e-3)
    vdd = 1.6 * np.clip(time / 2e-3, 0, 1)
    assert poweron.ramp_end(time, vdd, time[-1]) == pytest.approx(0.999 * 2e-3, abs=0.2e-6)


def test_a_supply_still_rising_fails():
    time = grid(4.5e-3)
    plot = ramp_plot(tone(time, F0, 0.2), tone(time, F0, 0.2, -90), time, ramp=4.2e-3)
    with pytest.raises(MeasureError, match="VDD has not settled"):
        poweron.figures(plot)


@pytest.mark.parametrize("name", ["v(vdd)", "i(vsup)", "v(iout_q)"])
def test_missing_vector_fails(name):
    time = grid(4.5e-3)
    plot = ramp_plot(tone(time, F0, 0.2), tone(time, F0, 0.2, -90), time)
    del plot[name]
    with pytest.raises(MeasureError):
        poweron.figures(plot)


def test_main_fails_on_a_missing_raw_file(tmp_path, capsys):
    assert poweron.main([str(tmp_path / "absent.raw")]) == 1
    assert "failed" in capsys.readouterr().out
