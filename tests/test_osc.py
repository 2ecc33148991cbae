import numpy as np
import pytest

from shuquad import osc
from shuquad.measure import MeasureError
from signals import grid, growing, logistic_time, osc_plot, tone

F0 = 50e3


def test_steady_quadrature_figures():
    time = grid(4e-3)
    plot = osc_plot(tone(time, F0, 0.2), tone(time, F0, 0.19, -90), time)
    values, withheld = osc.figures(plot)
    assert withheld is None
    assert values["freq_khz"] == pytest.approx(50, rel=1e-4)
    assert values["phase_deg"] == pytest.approx(90, abs=0.05)
    assert values["amp_i_mvpp"] == pytest.approx(400, rel=2e-3)
    assert values["amp_q_mvpp"] == pytest.approx(380, rel=2e-3)
    assert values["thd_i_pct"] < 0.03
    assert values["power_uw"] == pytest.approx(108, rel=1e-3)


def test_swapped_outputs_print_minus_ninety():
    time = grid(4e-3)
    plot = osc_plot(tone(time, F0, 0.2, -90), tone(time, F0, 0.2), time)
    values, _ = osc.figures(plot)
    assert values["phase_deg"] == pytest.approx(-90, abs=0.05)


@pytest.mark.parametrize("slow", ["i", "q"])
def test_startup_is_the_later_output(slow):
    time = grid(4e-3)
    fast_rate, slow_rate, enable_at, release = 6000.0, 3000.0, 10e-6, 60e-6
    rates = {"i": fast_rate, "q": fast_rate, slow: slow_rate}
    i_signal = growing(time, F0, 0.2, release, rates["i"])
    q_signal = growing(time + 0.25 / F0, F0, 0.2, release, rates["q"])
    values, withheld = osc.figures(osc_plot(i_signal, q_signal, time, enable_at=enable_at))
    assert withheld is None
    expected = 1e3 * (release - enable_at + logistic_time(0.9, slow_rate))
    assert values["startup_ms"] == pytest.approx(expected, abs=0.03)


def test_decaying_oscillation_gives_no_startup():
    time = grid(4e-3)
    decay = np.exp(-790 * time)
    plot = osc_plot(0.35 * decay * np.sin(2 * np.pi * F0 * time), 0.35 * decay * np.sin(2 * np.pi * F0 * time - np.pi / 2), time)
    values, withheld = osc.figures(plot)
    assert "startup_ms" not in values
    assert "envelope spread" in withheld


def test_small_steady_oscillation_gives_no_startup():
    time = grid(4e-3)
    plot = osc_plot(tone(time, F0, 0.1), tone(time, F0, 0.1, -90), time)
    values, withheld = osc.figures(plot)
    assert "startup_ms" not in values
    assert "mVpp" in withheld


def test_missing_vector_fails():
    time = grid(4e-3)
    plot = osc_plot(tone(time, F0, 0.2), tone(time, F0, 0.2, -90), time)
    del plot["i(vsup)"]
    with pytest.raises(MeasureError):
        osc.figures(plot)


def test_main_fails_on_a_missing_raw_file(tmp_path, capsys):
    assert osc.main([str(tmp_path / "absent.raw")]) == 1
    assert "failed" in capsys.readouterr().out
