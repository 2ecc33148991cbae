"""Datasheet plots from a bench's raw file"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import raw  # noqa: E402


def osc_figure(raw_path, png_path, title):
    """Start-up from the EN edge, and the last 60 us of steady I and Q."""
    plot = raw.last_plot(raw_path)
    time = plot["time"]
    outputs = {"IOUT_I": plot["v(iout_i)"] - plot["v(vcm)"], "IOUT_Q": plot["v(iout_q)"] - plot["v(vcm)"]}
    figure, (whole, steady) = plt.subplots(2, 1, figsize=(7, 5.5))
    for name, signal in outputs.items():
        whole.plot(1e3 * time, 1e3 * signal, linewidth=0.5, label=name)
    whole.plot(1e3 * time, 100 * plot["v(en)"] / max(plot["v(en)"]), color="grey", linewidth=0.8, label="EN (scaled)")
    whole.set(xlabel="time (ms)", ylabel="V(out) - V(VCM) (mV)", title=title)
    whole.legend(loc="lower right", fontsize=8)
    tail = time >= time[-1] - 60e-6
    for name, signal in outputs.items():
        steady.plot(1e6 * (time[tail] - time[-1]), 1e3 * signal[tail], label=name)
    steady.set(xlabel="time before the end of the run (us)", ylabel="V(out) - V(VCM) (mV)")
    steady.legend(loc="lower right", fontsize=8)
    for axes in (whole, steady):
        axes.grid(alpha=0.3)
    figure.tight_layout()
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png_path, dpi=72)
    print(f"plots: wrote {png_path}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3 or argv[0] != "osc":
        print("usage: python3 -m shuquad.plots osc RAWFILE PNGFILE", file=sys.stderr)
        return 2
    try:
        osc_figure(argv[1], argv[2], "osc bench, tt, conveyors extracted")
    except (raw.RawError, KeyError) as error:
        print(f"plots: failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
