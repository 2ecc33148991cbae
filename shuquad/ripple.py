"""Figures of the ripple bench from its raw file"""

import sys

import numpy as np

from . import post
from .measure import MeasureError, aligned, frequency, require, worst_spur_dbc

WINDOW_S = 8.192e-3
NEEDED = ("time", "v(iout_i)", "v(iout_q)", "v(vcm)", "v(vdd)")


def figures(plots):
    """spur_i_dbc and spur_q_dbc: the worst line 10 to 200 kHz of each rippled output, against its carrier.

    The raw file holds two runs of one macro: the clean supply first, then the rippled one. The clean run is
    aligned onto the rippled carrier before the two are compared.
    """
    if len(plots) < 2:
        raise MeasureError(f"the raw file holds {len(plots)} run(s); the ripple bench writes a clean and a rippled run")
    clean, rippled = plots[-2], plots[-1]
    for plot in (clean, rippled):
        require(plot, NEEDED)
    if peak_to_peak_supply(clean) > 1e-3 or peak_to_peak_supply(rippled) < 15e-3:
        raise MeasureError("the first run must have the clean supply and the second the rippled one")
    time = rippled["time"]
    stop = min(float(time[-1]), float(clean["time"][-1]))
    start = stop - WINDOW_S
    values = {}
    for output in ("i", "q"):
        signal = rippled[f"v(iout_{output})"] - rippled["v(vcm)"]
        reference = aligned(time, signal, clean["time"], clean[f"v(iout_{output})"] - clean["v(vcm)"], start, stop)
        f0 = frequency(time, signal, start, stop)
        values[f"spur_{output}_dbc"] = worst_spur_dbc(time, reference, signal, start, stop, f0)
    return values


def peak_to_peak_supply(plot):
    """Supply swing after the first 0.5 ms."""
    late = plot["time"] > 0.5e-3
    return float(np.ptp(plot["v(vdd)"][late])) if np.any(late) else 0.0


def main(argv=None):
    return post.run("ripple", lambda plots: (figures(plots), None), argv, every_plot=True)


if __name__ == "__main__":
    sys.exit(main())
