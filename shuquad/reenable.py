"""Figures of the reenable bench: a second enable must repeat the first start-up"""

import sys
from pathlib import Path

import numpy as np

from . import raw
from .measure import MeasureError, rising_crossings

SPAN_S = 1e-3
HOLD_S = 1e-4


def figures(plot, span=SPAN_S, hold=HOLD_S):
    """restart_diff_mv: the largest difference between the outputs after the first and the second EN edge.

    The comparison starts once the hold time has ended at every corner, so that it covers the tank's start from
    the kick; the supplies' wake-up before that depends on how long the macro was off.
    """
    for name in ("time", "v(iout_i)", "v(iout_q)", "v(vcm)", "v(en)"):
        if name not in plot:
            raise MeasureError(f"the raw file has no vector {name}")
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
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m shuquad.reenable RAWFILE", file=sys.stderr)
        return 2
    print(f"reenable: reading {argv[0]}")
    try:
        values = figures(raw.last_plot(Path(argv[0])))
    except (raw.RawError, MeasureError) as error:
        print(f"reenable: failed: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
