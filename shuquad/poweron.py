"""Figures of the poweron bench: VDD ramps from 0 with EN tied to it"""

import sys

import numpy as np

from . import post
from .measure import MeasureError, edge_time, require
from .osc import STEADY_S, VECTORS, steady_figures

SETTLED_SHARE = 0.999
MAX_SUPPLY_SPREAD = 0.01


def ramp_end(time, vdd, stop):
    """The first time VDD comes within 0.1 % of its mean over the steady window ending at stop."""
    tail = time >= stop - STEADY_S
    final = float(np.mean(vdd[tail]))
    if final <= 0 or np.ptp(vdd[tail]) > MAX_SUPPLY_SPREAD * final:
        raise MeasureError(f"VDD has not settled over the last {1e3 * STEADY_S:g} ms")
    return edge_time(time, vdd, SETTLED_SHARE * final)


def figures(plot):
    """The osc bench's figures, with startup_ms counted from the end of the VDD ramp."""
    require(plot, ("time",) + VECTORS)
    time = plot["time"]
    return steady_figures(plot, ramp_end(time, plot["v(vdd)"], float(time[-1])))


def main(argv=None):
    return post.run("poweron", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
