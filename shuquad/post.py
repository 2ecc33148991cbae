"""Command line of a bench's post-processing: read the raw file, print name = value lines"""

import sys
from pathlib import Path

from . import raw
from .measure import MeasureError


def run(bench, figures, argv=None, every_plot=False):
    """figures(plot) gives (values, failure); a failure, a bad raw file or a missing vector exits 1.

    With every_plot, figures gets the list of every plot in the raw file instead of the last one.
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print(f"usage: python3 -m shuquad.{bench} RAWFILE", file=sys.stderr)
        return 2
    print(f"{bench}: reading {argv[0]}")
    try:
        path = Path(argv[0])
        values, failure = figures(raw.read(path) if every_plot else raw.last_plot(path))
    except (raw.RawError, MeasureError) as error:
        print(f"{bench}: failed: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"{bench}: failed: {failure}")
        return 1
    return 0
