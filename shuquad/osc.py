"""Figures of the osc bench from its raw file"""

import sys
from pathlib import Path

import numpy as np

from . import raw
from .measure import (MeasureError, edge_time, envelope, flatness, frequency, harmonics, lag_deg, mean_power,
                      peak_to_peak, settling, thd_pct)

STEADY_S = 1e-3
MIN_SWING_V = 0.3
MAX_SPREAD = 0.05


def figures(plot):
    """The osc bench's figures, and the reason startup_ms is withheld (None when it is given)."""
    for name in ("time", "v(iout_i)", "v(iout_q)", "v(vcm)", "v(en)", "v(vdd)", "i(vsup)"):
        if name not in plot:
            raise MeasureError(f"the raw file has no vector {name}")
    time = plot["time"]
    stop = float(time[-1])
    supply = float(np.median(plot["v(vdd)"]))
    enabled = edge_time(time, plot["v(en)"], supply / 2)
    outputs = {"i": plot["v(iout_i)"] - plot["v(vcm)"], "q": plot["v(iout_q)"] - plot["v(vcm)"]}

    # Frequency and whole periods of the steady window
    f0 = frequency(time, outputs["i"], stop - STEADY_S, stop)
    periods = int(np.floor(STEADY_S * f0))
    spectra = {name: harmonics(time, signal, f0, stop, periods) for name, signal in outputs.items()}
    values = {
        "freq_khz": f0 / 1e3,
        "phase_deg": lag_deg(spectra["i"][1], spectra["q"][1]),
        "thd_i_pct": thd_pct(spectra["i"]),
        "thd_q_pct": thd_pct(spectra["q"]),
        "amp_i_mvpp": 1e3 * peak_to_peak(time, outputs["i"], f0, stop, periods),
        "amp_q_mvpp": 1e3 * peak_to_peak(time, outputs["q"], f0, stop, periods),
        "power_uw": 1e6 * mean_power(time, plot["v(vdd)"], -plot["i(vsup)"], stop - STEADY_S, stop),
    }

    # Start-up from the EN edge, given only for a steady oscillation of full swing
    withheld, latest = None, enabled
    for name, signal in outputs.items():
        times, peaks = envelope(time, signal, enabled, stop, f0)
        spread = flatness(times, peaks, stop - STEADY_S)
        swing = values[f"amp_{name}_mvpp"] / 1e3
        if swing < MIN_SWING_V or spread > MAX_SPREAD:
            withheld = (f"IOUT_{name.upper()} is not a steady oscillation of full swing: {1e3 * swing:.1f} mVpp, "
                        f"envelope spread {100 * spread:.1f} % over the last {1e3 * STEADY_S:g} ms")
            break
        _, reached = settling(times, peaks, stop - STEADY_S)
        latest = max(latest, reached)
    if withheld is None:
        values["startup_ms"] = 1e3 * (latest - enabled)
    return values, withheld


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m shuquad.osc RAWFILE", file=sys.stderr)
        return 2
    path = Path(argv[0])
    print(f"osc: reading {path}")
    try:
        values, withheld = figures(raw.last_plot(path))
    except (raw.RawError, MeasureError) as error:
        print(f"osc: failed: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    if withheld:
        print(f"osc: failed: startup_ms withheld, {withheld}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
