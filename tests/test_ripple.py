"""The ripple bench's figures from a clean and a rippled run on their own time grids"""

import numpy as np
import pytest

from shuquad import ripple
from shuquad.measure import MeasureError
from signals import grid, tone

F0 = 50.2e3
VCM = 1.08


def run_plot(time, i_signal, q_signal, supply):
    return {"time": time, "v(iout_i)": VCM + i_signal, "v(iout_q)": VCM + q_signal,
            "v(vcm)": np.full_like(time, VCM), "v(vdd)": supply}


def square(time, vpp=0.02, period=50e-6):
    return 1.8 + vpp / 2 * np.where((time % period) < period / 2, 1.0, -1.0)


def pair(spur_i_dbc=-45, spur_q_dbc=-62, line=60e3):
    """A clean run on one grid and a rippled run on a coarser one, with one line on each rippled output."""
    clean_time = grid(8.8e-3, 1e-7)
    ripple_time = grid(8.8e-3, 1.3e-7)
    clean = run_plot(clean_time, tone(clean_time, F0, 0.2, harmonics=[(2, 0.01, 0)]),
                     tone(clean_time, F0, 0.2, -90), np.full_like(clean_time, 1.8))
    i_line = 0.2 * 10 ** (spur_i_dbc / 20) * np.sin(2 * np.pi * line * ripple_time)
    q_line = 0.2 * 10 ** (spur_q_dbc / 20) * np.sin(2 * np.pi * line * ripple_time)
    rippled = run_plot(ripple_time, tone(ripple_time, F0, 0.2, harmonics=[(2, 0.01, 0)]) + i_line,
                       tone(ripple_time, F0, 0.2, -90) + q_line, square(ripple_time))
    return clean, rippled


def test_lines_on_each_output_are_found():
    values = ripple.figures(list(pair()))
    assert values["spur_i_dbc"] == pytest.approx(-45, abs=1.0)
    assert values["spur_q_dbc"] == pytest.approx(-62, abs=1.0)


def test_outputs_in_both_orders():
    values = ripple.figures(list(pair(spur_i_dbc=-62, spur_q_dbc=-45)))
    assert values["spur_i_dbc"] == pytest.approx(-62, abs=1.0)
    assert values["spur_q_dbc"] == pytest.approx(-45, abs=1.0)


def test_one_run_fails():
    _, rippled = pair()
    with pytest.raises(MeasureError):
        ripple.figures([rippled])


def test_runs_in_the_wrong_order_fail():
    clean, rippled = pair()
    with pytest.raises(MeasureError):
        ripple.figures([rippled, clean])


def test_missing_vector_fails():
    clean, rippled = pair()
    del rippled["v(vcm)"]
    with pytest.raises(MeasureError):
        ripple.figures([clean, rippled])
