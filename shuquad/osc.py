"""Figures of the osc bench from its raw file"""

import sys

import numpy as np

from . import post
from .measure import (edge_time, envelope, flatness, frequency, harmonics, lag_deg, mean_power,
                      peak_to_peak, require, settling, thd_pct)

STEADY_S = 1e-3
MIN_SWING_V = 0.3
MAX_SPREAD = 0.05
VECTORS = ("v(iout_i)", "v(iout_q)", "v(vcm)", "v(vdd)", "i(vsup)")


def figures(plot):
    """The osc bench's figures, and the reason startup_ms is withheld (None when it is given)."""
    require(plot, ("time", "v(en)") + VECTORS)
    time = plot["time"]
    supply = float(np.median(plot["v(vdd)"]))
    return steady_figures(plot, edge_time(time, plot["v(en)"], supply / 2))


def steady_figures(plot, started, steady_s=STEADY_S):
    """Figures of steady I and Q over the last steady_s, with start-up counted from started (s).

    Returns (values, the reason startup_ms is withheld or None).
    """
    require(plot, ("time",) + VECTORS)
    time = plot["time"]
    stop = float(time[-1])
    outputs = {"i": plot["v(iout_i)"] - plot["v(vcm)"], "q": plot["v(iout_q)"] - plot["v(vcm)"]}

    # Frequency and whole periods of the steady window
    f0 = frequency(time, outputs["i"], stop - steady_s, stop)
    periods = int(np.floor(steady_s * f0))
    spectra = {name: harmonics(time, signal, f0, stop, periods) for name, signal in outputs.items()}
    values = {
        "freq_khz": f0 / 1e3,
        "phase_deg": lag_deg(spectra["i"][1], spectra["q"][1]),
        "thd_i_pct": thd_pct(spectra["i"]),
        "thd_q_pct": thd_pct(spectra["q"]),
        "amp_i_mvpp": 1e3 * peak_to_peak(time, outputs["i"], f0, stop, periods),
        "amp_q_mvpp": 1e3 * peak_to_peak(time, outputs["q"], f0, stop, periods),
        "power_uw": 1e6 * mean_power(time, plot["v(vdd)"], -plot["i(vsup)"], stop - steady_s, stop),
    }

    # Start-up, given only for a steady oscillation of full swing
    withheld, latest = None, started
    for name, signal in outputs.items():
        times, peaks = envelope(time, signal, started, stop, f0)
        spread = flatness(times, peaks, stop - steady_s)
        swing = values[f"amp_{name}_mvpp"] / 1e3
        if swing < MIN_SWING_V or spread > MAX_SPREAD:
            withheld = (f"IOUT_{name.upper()} is not a steady oscillation of full swing: {1e3 * swing:.1f} mVpp, "
                        f"envelope spread {100 * spread:.1f} % over the last {1e3 * steady_s:g} ms")
            break
        _, reached = settling(times, peaks, stop - steady_s)
        latest = max(latest, reached)
    if withheld is None:
        values["startup_ms"] = 1e3 * (latest - started)
    return values, withheld and f"startup_ms withheld, {withheld}"


def main(argv=None):
    return post.run("osc", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
