"""Figures of the ripple bench from its raw file"""

import sys

from . import post
from .measure import frequency, require, worst_spur_dbc

WINDOW_S = 8.192e-3


def figures(plot):
    """spur_i_dbc and spur_q_dbc: the worst line 10 to 200 kHz of each rippled output, against its carrier."""
    needed = [f"v({name}_{copy})" for name in ("iout_i", "iout_q", "vcm") for copy in ("c", "r")]
    require(plot, ["time", *needed])
    time = plot["time"]
    stop = float(time[-1])
    start = stop - WINDOW_S
    values = {}
    for output in ("i", "q"):
        clean = plot[f"v(iout_{output}_c)"] - plot["v(vcm_c)"]
        rippled = plot[f"v(iout_{output}_r)"] - plot["v(vcm_r)"]
        f0 = frequency(time, rippled, start, stop)
        values[f"spur_{output}_dbc"] = worst_spur_dbc(time, clean, rippled, start, stop, f0)
    return values


def main(argv=None):
    return post.run("ripple", lambda plot: (figures(plot), None), argv)


if __name__ == "__main__":
    sys.exit(main())
