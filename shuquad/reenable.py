"""Figures of the reenable bench: a second enable must repeat the first start-up"""

import sys

import numpy as np

from . import post
from .measure import MeasureError, require, rising_crossings

SPAN_S = 1e-3
HOLD_S = 1e-4


def figures(plot, span=SPAN_S, hold=HOLD_S):
    """restart_diff_mv: the largest difference between the outputs after the first and the second EN edge.

    The comparison starts once the hold time has ended at every corner, so that it covers the tank's start from
    the kick; the supplies' wake-up before that depends on how long the macro was off.
    """
    require(plot, ("time", "v(iout_i)", "v(iout_q)", "v(vcm)", "v(en)"))
    time = plot["time"]
    edges = rising_crossings(time, plot["v(en)"], np.max(plot["v(en)"]) / 2)
    if edges.size != 2:
        raise MeasureError(f"expected two EN edges, found {edges.size}")
    if edges[1] + span > time[-1]:
        raise MeasureError("the run ends before the second start-up has been compared")
    grid = np.arange(hold, span, 1e-7)
    worst, peak = 0.0, 0.0
    for name in ("v(iout_i)", "v(iout_q)"):
        signal = plot[name] - plot["v(vcm)"]
        first = np.interp(edges[0] + grid, time, signal)
        second = np.interp(edges[1] + grid, time, signal)
        worst = max(worst, float(np.max(np.abs(first - second))))
        peak = max(peak, float(np.max(np.abs(first))))
    return {"restart_diff_mv": 1e3 * worst, "first_peak_mv": 1e3 * peak}


def main(argv=None):
    return post.run("reenable", lambda plot: (figures(plot), None), argv)


if __name__ == "__main__":
    sys.exit(main())
