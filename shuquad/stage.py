"""Figures of conveyor 1's class-AB output stage from the stage bench's raw file"""

import sys

import numpy as np

from . import post
from .measure import MeasureError, envelope, flatness, frequency, require, resample

VECTORS = ("time", "v(hold)", "i(id_no)", "i(id_po)", "i(id_noc)", "i(id_poc)")
QUIET_S = 10e-6
STEADY_S = 0.5e-3
MAX_SPREAD = 0.05


def release_time(time, hold):
    """The last time HOLD falls through half its high level."""
    level = 0.5 * float(np.max(hold))
    above = hold >= level
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if level <= 0 or falls.size == 0:
        raise MeasureError("HOLD never falls: the tank is not released")
    index = falls[-1]
    fraction = (hold[index] - level) / (hold[index] - hold[index + 1])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def currents(plot):
    """(NMOS, PMOS, out of X) in A, each positive in its normal direction.

    ngspice's BSIM4 gives id positive for a conducting device of either type, so the PMOS cascode's id flows
    into X and the NMOS cascode's out of it.
    """
    nmos = np.asarray(plot["i(id_no)"], float)
    pmos = np.asarray(plot["i(id_po)"], float)
    out_of_x = np.asarray(plot["i(id_poc)"], float) - np.asarray(plot["i(id_noc)"], float)
    return nmos, pmos, out_of_x


def figures(plot):
    """Quiescent current under HOLD, and the peaks and PMOS share of the swing in steady oscillation."""
    require(plot, VECTORS)
    time = np.asarray(plot["time"], float)
    nmos, pmos, out_of_x = currents(plot)
    stop = float(time[-1])

    # Quiescent current over the last QUIET_S before the release
    released = release_time(time, np.asarray(plot["v(hold)"], float))
    if released - QUIET_S < time[0] or released > stop - 2 * STEADY_S:
        raise MeasureError(f"HOLD falls at {1e6 * released:.1f} us, outside the run's quiet and steady windows")
    quiescent_n, quiescent_p = (float(np.mean(resample(time, current, released - QUIET_S, released, 200)[1]))
                                for current in (nmos, pmos))
    if quiescent_n <= 0 or quiescent_p <= 0:
        raise MeasureError(f"the output pair's quiescent currents read {1e6 * quiescent_n:.3g} uA (NMOS) and "
                           f"{1e6 * quiescent_p:.3g} uA (PMOS): a swapped sign or a pair that is off")

    # Steady window of whole periods of the X current
    f0 = frequency(time, out_of_x, stop - STEADY_S, stop)
    periods = int(np.floor(STEADY_S * f0))
    start = stop - periods / f0
    times, peaks = envelope(time, out_of_x, released, stop, f0)
    spread = flatness(times, peaks, start)
    if spread > MAX_SPREAD:
        raise MeasureError(f"the X current is no steady oscillation: envelope spread {100 * spread:.1f} % "
                           f"over the last {1e3 * STEADY_S:g} ms")
    points = periods * 512
    nmos_steady, pmos_steady, x_steady = (resample(time, current, start, stop, points)[1]
                                          for current in (nmos, pmos, out_of_x))
    swing_n, swing_p = float(np.ptp(nmos_steady)), float(np.ptp(pmos_steady))

    return {
        "hold_us": 1e6 * released,
        "iq_n_ua": 1e6 * quiescent_n,
        "iq_p_ua": 1e6 * quiescent_p,
        "freq_khz": f0 / 1e3,
        "ix_peak_ua": 1e6 * float(np.max(np.abs(x_steady))),
        "in_peak_ua": 1e6 * float(np.max(nmos_steady)),
        "ip_peak_ua": 1e6 * float(np.max(pmos_steady)),
        "in_min_ua": 1e6 * float(np.min(nmos_steady)),
        "ip_min_ua": 1e6 * float(np.min(pmos_steady)),
        "in_mean_ua": 1e6 * float(np.mean(nmos_steady)),
        "ip_mean_ua": 1e6 * float(np.mean(pmos_steady)),
        "share_p_pct": 100 * swing_p / (swing_p + swing_n),
    }, None


def main(argv=None):
    return post.run("stage", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
