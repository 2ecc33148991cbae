"""Block decks that give the model its parameters at one corner"""

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import raw, spice

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "shuquad.spice"
FIXTURE = ROOT / "benches" / "fixture.spice"
PROJECT_CELLS = ("ccii", "bias", "vcm_buf", "r3_array", "r2_array", "r1_array", "lim", "seq", "shuquad")

# conveyor grid: the fundamental of every code and corner, and its harmonics 2 to 10 for THD
GRID = "ac dec 60 15k 1.2meg"
# arrays and plain passives are G + jwC over the band: three points fit them
PASSIVE_GRID = "ac lin 3 40k 60k"
T2_CODES = range(4)
T3_CODES = range(32)
T1_CODES = range(8)
# the default code: T2 = 01, T3 = 01100, T1 = 101
T2_DEFAULT, T3_DEFAULT, T1_DEFAULT = 1, 12, 5
# R3 on another T2 from its tap's offset must match a simulated code within this share
SERIES_TOLERANCE = 1e-3
# the conveyors' Z ports and the nets that each drives in the macro
Z_PORTS = ("zp1", "zp2", "zp3", "zn")
# top nets of the model, and the names the top's own devices give them
TOP_NETS = ("A", "B", "X1", "X2", "IOUT_I", "IOUT_Q")
# the limiter's large-signal curve: input swing about VCM
SWEEP_V = 0.45
SWEEP_STEP_V = 0.005
# a ramp slow enough that the limiter's capacitance draws under 1 nA
RAMP_START_S = 10e-6
RAMP_S = 100e-6
RAMP_STEP_S = 0.4e-6


class BlockError(RuntimeError):
    """A block deck that failed or gave what the model can't use."""


def condition_header(header, temp=None, vdd=None, seed=None):
    """The corner's header text moved to another temperature or supply, or drawing mismatch sample seed."""
    text = Path(header).read_text()
    if seed is not None:
        text, switched = re.subn(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*\S+", ".param MC_MM_SWITCH=1", text)
        text, seeded = re.subn(r"(?mi)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
        if switched != 1 or seeded != 1:
            raise BlockError(f"{header}: no single mismatch switch and seed to draw sample {seed}")
    if temp is not None:
        text, count = re.subn(r"(?mi)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise BlockError(f"{header}: no single .temp line to move to {temp} C")
    if vdd is not None:
        text, count = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise BlockError(f"{header}: no single .param vdd line to move to {vdd} V")
    return text


def bits(code, width):
    """Trim pins, most significant first, tied to vdd or 0."""
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(width - 1, -1, -1))


def bias_lines(name, outputs):
    """One bias cell fed as in the fixture; outputs maps IB1.. to nets, the rest end in 100 kOhm."""
    nets = []
    lines = [f"Iref_{name} vdd iref_{name} 2u", f"Rref_{name} vdd iref_{name} 10meg"]
    for port in ("IB1", "IB2", "IBV", "IBL", "IBK", "IBS"):
        net = outputs.get(port)
        if net is None:
            net = f"{port.lower()}_{name}"
            lines.append(f"Rend_{port}_{name} {net} 0 100k")
        nets.append(net)
    lines.append(f"Xbias_{name} vdd 0 iref_{name} 0 vdd {' '.join(nets)} bias")
    return lines


def conveyor_lines(name, ib, load, drive):
    """One conveyor with Y, X and its Z ports on ammeters to VCM; drive is 'y', 'x' or 'z'."""
    ac_y = "ac 1" if drive == "y" else ""
    ac_z = "ac 1" if drive == "z" else ""
    lines = [f"Vy_{name} y_{name} vcm dc 0 {ac_y}",
             f"Xc_{name} vdd 0 {ib} 0 vdd y_{name} x_{name} " + " ".join(f"{z}_{name}" for z in Z_PORTS) + " ccii",
             f"Vix_{name} x_{name} xl_{name} 0",
             load.format(a=f"xl_{name}")]
    lines += [f"V{z}_{name} {z}_{name} vcm dc 0 {ac_z}" for z in Z_PORTS]
    if drive == "x":
        lines.append(f"Ix_{name} 0 xl_{name} dc 0 ac 1u")
    return lines


def top_devices():
    """The top's own device lines (tank capacitors, HOLD switches, wire loads) and the fixture's output loads."""
    lines = []
    for path in (TOP, FIXTURE):
        joined = []
        for line in path.read_text().splitlines():
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif not line.startswith("*"):
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0][0].upper() not in "XC" or words[0].upper() == "XDUT":
                continue
            if words[0][0].upper() == "X":
                model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_fd_pr__")), None)
                if model is None or any(word in PROJECT_CELLS for word in words[1:]):
                    continue
            lines.append(words)
    if not lines:
        raise BlockError(f"{TOP}: no device of the top's own found")
    return lines


def top_lines():
    """The top's own devices on driven copies of the model's nets; other nets to their DC level."""
    rename = {"VDD": "vdd", "VSS": "0", "0": "0", "VCM": "vcm", "HOLD": "0", "HOLDB": "vdd", "VKICK": "vcm"}
    rename.update({net: f"t_{net.lower()}" for net in TOP_NETS})
    lines = []
    for words in top_devices():
        name = words[0]
        if name[0].upper() == "C":
            nodes, other = words[1:3], words[3:]
        else:
            model = next(index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            nodes, other = words[1:model], words[model:]
        mapped = []
        for node in nodes:
            if node.upper() not in rename:
                raise BlockError(f"top device {name} on net {node}, which the model does not know")
            mapped.append(rename[node.upper()])
        # each net is driven alone to ground: a device between two of them would carry no current here
        if sum(node.startswith("t_") for node in mapped) > 1:
            raise BlockError(f"top device {name} joins two of the model's nets, which its deck cannot see")
        lines.append(" ".join([f"{name}_top"] + mapped + other))
    lines += [f"Vt_{net.lower()} t_{net.lower()} vcm dc 0 ac 1" for net in TOP_NETS]
    return lines


def conveyor_deck(header_text, netlist, t2, t3):
    """Both conveyors with their arrays as loads, driven at Y, X and Z, and the top's own devices."""
    loads = {1: "Xload_{{a}} {{a}} vcm {t2} vdd 0 r2_array".format(t2=bits(t2, 2)),
             2: "Xload_{{a}} {{a}} vcm {t3} {t2} vdd 0 r3_array".format(t3=bits(t3, 5), t2=bits(t2, 2))}
    lines = ["* conveyors and the top's own devices, small signal", header_text, f'.include "{netlist}"',
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {0.6*vdd}"]
    for conveyor in (1, 2):
        for drive in ("y", "x", "z"):
            name = f"c{conveyor}{drive}"
            lines += bias_lines(name, {f"IB{conveyor}": f"ib_{name}"})
            lines += conveyor_lines(name, f"ib_{name}", loads[conveyor], drive)
    lines += top_lines()
    vectors = []
    for conveyor in (1, 2):
        for drive in ("y", "x", "z"):
            name = f"c{conveyor}{drive}"
            vectors += [f"v(x_{name})", f"i(vix_{name})", f"i(vy_{name})"] + [f"i(v{z}_{name})" for z in Z_PORTS]
    vectors += [f"i(vt_{net.lower()})" for net in TOP_NETS]
    # KLU: a third less time on the operating point of six conveyors; no .noise here
    lines += [".options klu", ".control", "set num_threads=1", GRID, f"write conveyors.raw {' '.join(vectors)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def header_value(header, name):
    """The supply (vdd) or temperature (temp) that a header file sets."""
    return text_value(Path(header).read_text(), name)


def text_value(header_text, name):
    pattern = {"vdd": r"(?mi)^\.param\s+vdd\s*=\s*([-+0-9.eE]+)", "temp": r"(?mi)^\.temp\s+([-+0-9.eE]+)"}[name]
    match = re.search(pattern, header_text)
    if not match:
        raise BlockError(f"the header sets no {name}")
    return float(match[1])


def array_deck(header_text, netlist):
    """R1, R2 and R3 between a driven end and VCM, in eight reruns with three trim lines altered.

    Rerun k sets T1 = k on R1 of each T2, and T3 = 4k + j on four R3 instances (j tied) at T2 = 01. R2 and R3's
    other coarse taps (at T3 = 01100, and at 11111 to check the sum) are tied. R3's fine segments are the same
    on every tap, so R3 on another T2 is R3 at T2 = 01 plus that tap's difference at T3 = 01100
    (array_admittances).
    """
    supply = text_value(header_text, "vdd")
    lines = ["* trim arrays at every code, small signal", header_text, f'.include "{netlist}"',
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {0.6*vdd}"]
    lines += [f"Vk{bit} k{bit} 0 0" for bit in range(3)]
    stepped = "k2 k1 k0"
    for j in range(4):
        lines += [f"Va_r3_{j} a_r3_{j} vcm dc 0 ac 1",
                  f"Xr3_{j} a_r3_{j} vcm {stepped} {bits(j, 2)} {bits(T2_DEFAULT, 2)} vdd 0 r3_array"]
    for t2 in T2_CODES:
        lines += [f"Va_r1_{t2} a_r1_{t2} vcm dc 0 ac 1", f"Xr1_{t2} a_r1_{t2} vcm {bits(t2, 2)} {stepped} vdd 0 r1_array",
                  f"Va_r2_{t2} a_r2_{t2} vcm dc 0 ac 1", f"Xr2_{t2} a_r2_{t2} vcm {bits(t2, 2)} vdd 0 r2_array"]
        if t2 != T2_DEFAULT:
            lines += [f"Va_tap_{t2} a_tap_{t2} vcm dc 0 ac 1",
                      f"Xtap_{t2} a_tap_{t2} vcm {bits(T3_DEFAULT, 5)} {bits(t2, 2)} vdd 0 r3_array",
                      f"Va_end_{t2} a_end_{t2} vcm dc 0 ac 1",
                      f"Xend_{t2} a_end_{t2} vcm {bits(T3_CODES[-1], 5)} {bits(t2, 2)} vdd 0 r3_array"]
    currents = ([f"i(va_r3_{j})" for j in range(4)] + [f"i(va_r1_{t2})" for t2 in T2_CODES]
                + [f"i(va_r2_{t2})" for t2 in T2_CODES]
                + [f"i(va_{kind}_{t2})" for kind in ("tap", "end") for t2 in T2_CODES if t2 != T2_DEFAULT])
    lines += [".control", "set num_threads=1", "set appendwrite"]
    for k in range(8):
        lines += [f"alter vk{bit} dc = {supply if k >> bit & 1 else 0}" for bit in range(3)]
        lines += [PASSIVE_GRID, f"write arrays.raw {' '.join(currents)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def array_admittances(plots, check_series=True):
    """{name: (frequency, admittance)} of every array code from the eight reruns (one plot a rerun).

    A mismatch sample draws each instance apart, so there the series sum cannot be checked (check_series False).
    """
    if len(plots) != 8:
        raise BlockError(f"array runs: {len(plots)} plots, not 8")
    frequency = frequency_axis(plots[0])
    found = {}
    for k, plot in enumerate(plots):
        for j in range(4):
            found[f"r3_{T2_DEFAULT}_{4 * k + j}"] = -plot[f"i(va_r3_{j})"]
        for t2 in T2_CODES:
            found[f"r1_{t2}_{k}"] = -plot[f"i(va_r1_{t2})"]
    for t2 in T2_CODES:
        found[f"r2_{t2}"] = -plots[0][f"i(va_r2_{t2})"]
        if t2 != T2_DEFAULT:
            # same fine segments: add the tap's difference in impedance
            offset = -1 / plots[0][f"i(va_tap_{t2})"] - 1 / found[f"r3_{T2_DEFAULT}_{T3_DEFAULT}"]
            for t3 in T3_CODES:
                found[f"r3_{t2}_{t3}"] = 1 / (1 / found[f"r3_{T2_DEFAULT}_{t3}"] + offset)
            # check the series sum at the far end of the fine range, simulated on this tap
            end = -plots[0][f"i(va_end_{t2})"]
            derived = found[f"r3_{t2}_{T3_CODES[-1]}"]
            if check_series and np.max(np.abs(derived.real / end.real - 1)) > SERIES_TOLERANCE:
                raise BlockError(f"R3 on T2 = {t2} at T3 = {T3_CODES[-1]}: the tap's offset gives "
                                 f"{1 / derived.real[0]:.1f} Ohm, the array {1 / end.real[0]:.1f} Ohm")
    return {name: (frequency, admittance) for name, admittance in found.items()}


def limiter_deck(header_text, netlist):
    """The limiter on each T2 setting: admittance at A, then its current on a slow ramp of A across the swing."""
    lines = ["* limiter on each T2 setting", header_text, f'.include "{netlist}"',
             "Vdd vdd 0 {vdd}", "Vcm vcm 0 {0.6*vdd}",
             f"Vsw alim vcm dc 0 ac 1 pwl(0 0 {RAMP_START_S} 0 {2 * RAMP_START_S} {-SWEEP_V} "
             f"{2 * RAMP_START_S + RAMP_S} {SWEEP_V})"]
    for t2 in T2_CODES:
        name = f"l{t2}"
        lines += bias_lines(name, {"IBL": f"ibl_{name}"})
        lines += [f"Vml_{t2} alim al_{t2} 0", f"Xlim_{t2} vdd 0 ibl_{name} al_{t2} vcm {bits(t2, 2)} lim"]
    currents = " ".join(f"i(vml_{t2})" for t2 in T2_CODES)
    lines += [".control", "set num_threads=1", GRID, f"write limiter_ac.raw {currents}",
              f"tran {RAMP_STEP_S:g} {2 * RAMP_START_S + RAMP_S:g} 0 {RAMP_STEP_S:g}",
              f"write limiter_ramp.raw v(alim) v(vcm) {currents}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def limiter_curve(plot):
    """(swing of A about VCM, {T2: current into the limiter}) on the rising ramp, at the sweep's levels."""
    time = np.real(plot["time"])
    swing = np.real(plot["v(alim)"] - plot["v(vcm)"])
    rising = time >= 2 * RAMP_START_S
    levels = np.arange(-SWEEP_V, SWEEP_V + SWEEP_STEP_V / 2, SWEEP_STEP_V)
    if swing[rising].min() > levels[0] + 1e-3 or swing[rising].max() < levels[-1] - 1e-3:
        raise BlockError("limiter ramp does not cover the sweep")
    return levels, {t2: np.interp(levels, swing[rising], np.real(plot[f"i(vml_{t2})"])[rising]) for t2 in T2_CODES}


def kick_deck(header_text, netlist):
    """The kick and the HOLD delay: the buffer's VKICK above VCM, and HOLD's fall after EN."""
    lines = ["* kick level and hold time", header_text, f'.include "{netlist}"', "Vdd vdd 0 {vdd}",
             "Ven ensrc 0 pwl(0 0 10u 0 10.1u {vdd})", "Ren ensrc en 1k"]
    lines += bias_lines("k", {"IBV": "ibv", "IBK": "ibk", "IBS": "ibs"})
    lines += ["Xseq vdd 0 en ibs pd pdb hold holdb seq", "Xvb vdd 0 ibv ibk 0 vdd vcm vkick vcm_buf",
              "Cvcm vcm 0 20p", "Ckick vkick 0 2p",
              ".control", "set num_threads=1", "tran 100n 300u", "write kick.raw v(en) v(hold) v(vcm) v(vkick)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run_all(folder, header, netlist, temp=None, vdd=None, tag="corner", seed=None):
    """Run the block decks in folder/tag, two at a time; return their plots by name."""
    work = Path(folder) / tag
    work.mkdir(parents=True, exist_ok=True)
    text = condition_header(header, temp, vdd, seed)
    for stale in work.glob("*.raw"):
        stale.unlink()
    decks = {"conveyors": conveyor_deck(text, netlist, T2_DEFAULT, T3_DEFAULT), "arrays": array_deck(text, netlist),
             "limiter": limiter_deck(text, netlist), "kick": kick_deck(text, netlist)}
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(spice.run, work, name, deck, []) for name, deck in decks.items()}
        for name, job in jobs.items():
            try:
                job.result()
            except spice.SimulationError as error:
                raise BlockError(f"{tag}: {error}") from None
    try:
        plots = {"conveyors": raw.last_plot(work / "conveyors.raw"), "kick": raw.last_plot(work / "kick.raw"),
                 "arrays": array_admittances(raw.read(work / "arrays.raw"), seed is None)}
        plots["limiter_ac"] = raw.last_plot(work / "limiter_ac.raw")
        plots["limiter_curve"] = limiter_curve(raw.last_plot(work / "limiter_ramp.raw"))
    except raw.RawError as error:
        raise BlockError(f"{tag}: {error}") from None
    return plots


def frequency_axis(plot):
    """The real frequency axis of an AC plot."""
    return np.real(plot["frequency"])
