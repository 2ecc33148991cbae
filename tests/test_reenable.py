import numpy as np
import pytest

from shuquad import reenable
from shuquad.measure import MeasureError
from signals import grid, growing


def plot_of(second_start_shift=0.0, edges=(10e-6, 1.4e-3)):
    time = grid(2.6e-3)
    enable = np.zeros_like(time)
    signal = np.zeros_like(time)
    for number, edge in enumerate(edges):
        end = edges[number + 1] - 0.2e-3 if number + 1 < len(edges) else time[-1]
        on = (time >= edge) & (time < end)
        ramp = np.clip((time - edge) / 100e-9, 0, 1) * np.clip((end - time) / 100e-9, 0, 1)
        enable = np.maximum(enable, 1.8 * ramp)
        start = edge + 50e-9 + 50e-6 + (second_start_shift if number else 0.0)
        wave = growing(time - start, 50e3, 0.25, 0.0, 5000.0)
        signal[on] = wave[on]
    return {"time": time, "v(iout_i)": 1.08 + signal, "v(iout_q)": 1.08 + 0.5 * signal,
            "v(vcm)": np.full_like(time, 1.08), "v(en)": enable}


def test_repeated_start_up_matches():
    values = reenable.figures(plot_of())
    assert values["restart_diff_mv"] < 1.0
    assert values["first_peak_mv"] == pytest.approx(250, rel=0.05)


def test_late_second_start_up_shows():
    values = reenable.figures(plot_of(second_start_shift=5e-6))
    assert values["restart_diff_mv"] > 100


def test_one_edge_fails():
    with pytest.raises(MeasureError):
        reenable.figures(plot_of(edges=(10e-6,)))
