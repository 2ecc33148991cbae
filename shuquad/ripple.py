"""Figures of the ripple bench from its raw file"""

import sys
from pathlib import Path

from . import raw
from .measure import MeasureError, frequency, worst_spur_dbc

WINDOW_S = 8.192e-3


def figures(plot):
    """spur_i_dbc and spur_q_dbc: the worst line 10 to 200 kHz of each rippled output, against its carrier."""
    needed = [f"v({name}_{copy})" for name in ("iout_i", "iout_q", "vcm") for copy in ("c", "r")]
    for name in ["time", *needed]:
        if name not in plot:
            raise MeasureError(f"the raw file has no vector {name}")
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
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m shuquad.ripple RAWFILE", file=sys.stderr)
        return 2
    path = Path(argv[0])
    print(f"ripple: reading {path}")
    try:
        values = figures(raw.last_plot(path))
    except (raw.RawError, MeasureError) as error:
        print(f"ripple: failed: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
