"""The ripple bench's figures from a clean and a rippled run on their own time grids"""

import numpy as np
import pytest

from shuquad import measure, ripple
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


def test_carrier_pulled_by_the_ripple_is_no_spur():
    """A rippled carrier 80 ppm fast with the same harmonics reads no spur, while its 60 kHz line still reads."""
    clean, rippled = pair(spur_i_dbc=-56, spur_q_dbc=-62)
    time = rippled["time"]
    fast = F0 * (1 + 80e-6)
    line = 0.2 * 10 ** (-56 / 20) * np.sin(2 * np.pi * 60e3 * time)
    rippled["v(iout_i)"] = VCM + tone(time, fast, 0.2, harmonics=[(2, 0.01, 0), (3, 0.007, 30)]) + line
    clean["v(iout_i)"] = VCM + tone(clean["time"], F0, 0.2, harmonics=[(2, 0.01, 0), (3, 0.007, 30)])
    assert ripple.figures([clean, rippled])["spur_i_dbc"] == pytest.approx(-56, abs=1.0)


def test_aligned_reference_follows_the_signal():
    time = grid(4e-3, 1e-7)
    other = grid(4e-3, 1.7e-7)
    signal = tone(time, F0 * (1 + 1e-4), 0.2, 40)
    reference = tone(other, F0, 0.3, -70)
    moved = measure.aligned(time, signal, other, reference, 1e-3, 3.9e-3)
    inside = (time > 1.2e-3) & (time < 3.8e-3)
    assert np.max(np.abs(moved[inside] / 0.3 - signal[inside] / 0.2)) < 5e-3


def test_aligned_needs_a_carrier():
    time = grid(4e-3)
    with pytest.raises(MeasureError):
        measure.aligned(time, np.zeros_like(time), time, tone(time, F0, 0.2), 1e-3, 4e-3)
