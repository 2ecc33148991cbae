"""The oscillator's noise: an estimate from .noise at the pinned operating point, not a measurement"""

import math
from pathlib import Path

import numpy as np

from . import raw, spice

ROOT = Path(__file__).resolve().parent.parent
NODE = "xbench.xdut.a"
BOLTZMANN = 1.380649e-23
# sinusoidal impulse sensitivity function
GAMMA_RMS_SQUARED = 0.5
# the corners give 36 to 70 kHz
SEARCH_HZ = (20e3, 100e3)
# generators must add up to the total within this
SUM_TOLERANCE = 0.02
BLOCKS = {"xc1": "conveyor 1", "xc2": "conveyor 2", "xr1": "R1", "xr2": "R2", "xr3": "R3", "xlim": "limiter",
          "xbias": "bias", "xvb": "mid-rail buffer", "xseq": "sequencer"}
CONVEYORS = ("conveyor 1", "conveyor 2")
TRIM_RESISTORS = ("R1", "R2", "R3")
CODES = {"t2": 4, "t3": 32, "t1": 8}


def measurement(f0_hz=None):
    """Test current into A, the small-signal frequency, then .noise at f0 with every generator, into noise.raw."""
    # take f0 from the run when none is given
    frequency = "$&f_small" if f0_hz is None else f"{float(f0_hz):.9g}"
    return [
        "* a test current into node A",
        f"Iinj 0 {NODE} dc 0 ac 1",
        "* KLU breaks .noise",
        ".options sparse",
        "",
        ".control",
        "set num_threads=1",
        "* find where A's susceptance crosses zero",
        f"save v({NODE})",
        f"ac lin 801 {SEARCH_HZ[0]:.6g} {SEARCH_HZ[1]:.6g}",
        f"let y = 1 / v({NODE})",
        "let b = imag(y)",
        "let g = real(y)",
        "meas ac f_small when b=0 cross=1",
        "meas ac g_small find g at=f_small",
        "let f_small_khz = f_small / 1e3",
        "let g_small_ns = g_small * 1e9",
        "print f_small_khz g_small_ns",
        "* drop the save: .noise keeps nothing under it",
        "delete all",
        "* noise at one frequency, every generator",
        f"noise v({NODE}) iinj lin 1 {frequency} {frequency} 1",
        "setplot noise1",
        "write noise.raw",
        ".endc",
        ".end",
        "",
    ]


def deck(header, netlist, t2=1, t3=12, t1=5, f0_hz=None, root=ROOT):
    """The macro at a code, its tank pinned to VCM at DC only, with the noise measurement at node A."""
    for name, code in (("t2", t2), ("t3", t3), ("t1", t1)):
        if int(code) != code or not 0 <= code < CODES[name]:
            raise ValueError(f"{name} = {code!r} is not a code from 0 to {CODES[name] - 1}")
    root = Path(root).resolve()
    return "\n".join([
        "* shuquad noise: equivalent noise current at node A, loop closed, tank pinned to VCM at DC",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root / "cells" / "shuquad.spice"}"',
        ".param en0={vdd} ten=1",
        f'.include "{root / "benches" / "pinned.spice"}"',
        f".param t2code={int(t2)} t3code={int(t3)} t1code={int(t1)}",
        "",
    ] + measurement(f0_hz))


def generators(plot):
    """Each generator's output noise density (V/rtHz), its parts (_thermal, .1overf, .id ...) left out."""
    # resistors come as onoise_r.<path>, MOSFETs as onoise.m.<path>
    names = {name[len("onoise") + 1:]: name for name in plot
             if name[:len("onoise") + 1] in ("onoise_", "onoise.") and name not in ("onoise_spectrum", "onoise_total")}

    def is_part(name):
        return any(name[:cut] in names for cut in range(len(name)) if name[cut] in "_.")

    return {name: float(np.real(plot[vector][0])) for name, vector in names.items() if not is_part(name)}


def flicker(plot, total):
    """Share of the total that is 1/f noise, from the generators' 1overf parts."""
    parts = [float(np.real(plot[name][0])) for name in plot
             if name.startswith("onoise") and name[-7:] in ("_1overf", ".1overf")]
    return sum(value ** 2 for value in parts) / total ** 2


def block(name):
    """The macro's block a generator sits in, or the fixture around it."""
    parts = name.split(".")
    if "xdut" not in parts:
        return "fixture"
    inner = parts[parts.index("xdut") + 1:]
    return BLOCKS.get(inner[0], "top") if len(inner) > 1 else "top"


def kind(name):
    """MOSFET, resistor or other, from ngspice's device letter."""
    return {"m": "MOSFET", "r": "resistor"}.get(name[0], "other")


def read(path, f0_hz=None):
    """Frequency, i_n at node A (A/rtHz), each generator's share of i_n^2 and the 1/f share, from noise.raw."""
    plot = raw.last_plot(path)
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in plot:
            raise ValueError(f"{path}: no {name}: not a noise spectrum")
    if len(plot["frequency"]) != 1:
        raise ValueError(f"{path}: {len(plot['frequency'])} frequencies where one was asked")
    frequency = float(np.real(plot["frequency"][0]))
    if f0_hz is not None and not math.isclose(frequency, f0_hz, rel_tol=1e-6):
        raise ValueError(f"{path}: noise at {frequency:.6g} Hz where {f0_hz:.6g} Hz was asked")
    i_n, total = float(np.real(plot["inoise_spectrum"][0])), float(np.real(plot["onoise_spectrum"][0]))
    if not (math.isfinite(i_n) and i_n > 0 and math.isfinite(total) and total > 0):
        raise ValueError(f"{path}: noise density {i_n!r} A/rtHz, {total!r} V/rtHz")
    contributions = generators(plot)
    values = np.array(list(contributions.values()))
    # refuse NaN or negative generators (a kit trap)
    if not contributions or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError(f"{path}: a generator's noise is missing, NaN or negative")
    shares = {name: (value / total) ** 2 for name, value in contributions.items()}
    if abs(sum(shares.values()) - 1) > SUM_TOLERANCE:
        raise ValueError(f"{path}: the generators add up to {100 * sum(shares.values()):.1f} % of the total")
    return frequency, i_n, shares, flicker(plot, total)


def groups(shares, key):
    """Shares summed by key(name), largest first."""
    summed = {}
    for name, share in shares.items():
        summed[key(name)] = summed.get(key(name), 0.0) + share
    return dict(sorted(summed.items(), key=lambda item: -item[1]))


def phase_noise(i_n, f0_hz, c_a_farad, v_a_peak):
    """Phase noise and period jitter from node A's equivalent noise current, Hajimiri-Lee, sinusoidal ISF."""
    for name, value in (("i_n", i_n), ("f0_hz", f0_hz), ("c_a_farad", c_a_farad), ("v_a_peak", v_a_peak)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    # charge swing at node A
    q_max = c_a_farad * v_a_peak

    def single_sideband(offset_hz):
        # L(df) = i_n^2 Gamma_rms^2 / (2 q_max^2 (2 pi df)^2)
        return i_n ** 2 * GAMMA_RMS_SQUARED / (2 * q_max ** 2 * (2 * math.pi * offset_hz) ** 2)

    # phase diffusion: L(df) = c f0^2 / df^2
    c = single_sideband(1e3) * 1e3 ** 2 / f0_hz ** 2
    # period jitter: sigma_T = sqrt(c / f0)
    sigma_t = math.sqrt(c / f0_hz)
    return {
        "pn_1khz_dbc_est": 10 * math.log10(single_sideband(1e3)),
        "pn_10khz_dbc_est": 10 * math.log10(single_sideband(1e4)),
        "jitter_ps_est": sigma_t * 1e12,
        "jitter_ppm_est": sigma_t * f0_hz * 1e6,
    }


def estimate(folder, header, netlist, t2=1, t3=12, t1=5, *, f0_hz=None, c_a_farad, v_a_peak):
    """Run .noise on the macro at a code and return its noise figures, every one an estimate.

    f0_hz None takes the small-signal frequency of the same run. Raises spice.SimulationError on a failed run
    and ValueError on a missing or implausible value.
    """
    values = spice.run(folder, "noise", deck(header, netlist, t2, t3, t1, f0_hz), ["f_small_khz", "g_small_ns"])
    if f0_hz is None:
        f0_hz = values["f_small_khz"] * 1e3
    frequency, i_n, shares, flicker_share = read(Path(folder) / "noise.raw", f0_hz)
    by_block = groups(shares, block)
    # refuse silent poly resistors
    for name in TRIM_RESISTORS:
        if by_block.get(name, 0.0) <= 0:
            raise ValueError(f"{name} makes no noise in .noise")
    figures = {"f_noise_khz": frequency / 1e3, "f_small_khz": values["f_small_khz"],
               "noise_in_pa_rthz_est": i_n * 1e12,
               "noise_conveyor_pct_est": 100 * sum(by_block.get(name, 0.0) for name in CONVEYORS),
               "noise_trim_resistor_pct_est": 100 * sum(by_block.get(name, 0.0) for name in TRIM_RESISTORS),
               "noise_flicker_pct_est": 100 * flicker_share}
    figures.update(phase_noise(i_n, f0_hz, c_a_farad, v_a_peak))
    return figures


def contributors(path, temperature_c, largest=6):
    """Lines on who makes the noise: blocks, kinds, the largest generators, and each trim array as 4kT/R."""
    _, i_n, shares, _ = read(path)
    by_block = groups(shares, block)
    lines = ["noise: share of i_n^2 by block: " + ", ".join(
        f"{name} {100 * share:.1f} %" for name, share in by_block.items() if share >= 0.001)]
    lines.append("noise: by device: " + ", ".join(
        f"{name} {100 * share:.1f} %" for name, share in groups(shares, kind).items()))
    top = sorted(shares.items(), key=lambda item: -item[1])[:largest]
    lines += [f"noise:   {100 * share:5.1f} %  {name}" for name, share in top]
    # show each array's noise as the resistance whose 4kT/R it equals
    thermal = 4 * BOLTZMANN * (temperature_c + 273.15)
    for name in TRIM_RESISTORS:
        part = i_n ** 2 * by_block.get(name, 0.0)
        equivalent = f"{thermal / part / 1e3:.0f} kOhm" if part > 0 else "silent"
        lines.append(f"noise: {name} at A as 4kT/R of {equivalent}")
    return lines
