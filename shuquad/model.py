"""The macro as an admittance model at nodes A and B, with its parameters from block decks at the corner"""

import copy
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import arrays, blocks, noise, spice, trim

HARMONICS = range(2, 11)
T2_DEFAULT, T3_DEFAULT, T1_DEFAULT = blocks.T2_DEFAULT, blocks.T3_DEFAULT, blocks.T1_DEFAULT


class ModelError(ValueError):
    """A block run that failed, or parameters the model can't use."""


@dataclass
class Conveyor:
    """One conveyor on the frequency grid, each term complex.

    X:  V_X = beta V_Y - Zx I_X            (I_X out of X into its load)
    Y:  I_Y = yy V_Y + h I_X               (into Y)
    Z:  I_Z = g V_Y + alpha I_X - Yz V_Z   (out of Z into its net), for ZP1, ZP2, ZP3, ZN
    """
    beta: np.ndarray
    zx: np.ndarray
    yy: np.ndarray
    h: np.ndarray
    g: dict
    alpha: dict
    yz: dict

    @classmethod
    def from_runs(cls, plot, name):
        """Solve the three runs (Y driven, X driven, Z driven) of one conveyor for its terms."""
        def x_run(drive):
            return plot[f"v(x_{name}{drive})"], plot[f"i(vix_{name}{drive})"]
        vx_y, ix_y = x_run("y")
        vx_x, ix_x = x_run("x")
        _, ix_z = x_run("z")
        zx = -vx_x / ix_x
        beta = vx_y + zx * ix_y
        h = -plot[f"i(vy_{name}x)"] / ix_x
        yy = -plot[f"i(vy_{name}y)"] - h * ix_y
        g, alpha, yz = {}, {}, {}
        for z in blocks.Z_PORTS:
            alpha[z] = plot[f"i(v{z}_{name}x)"] / ix_x
            g[z] = plot[f"i(v{z}_{name}y)"] - alpha[z] * ix_y
            yz[z] = alpha[z] * ix_z - plot[f"i(v{z}_{name}z)"]
        return cls(beta, zx, yy, h, g, alpha, yz)

    def transfer(self, load):
        """I_X / V_Y with load (admittance at X) on the grid: beta Y / (1 + Zx Y)."""
        return self.beta * load / (1 + self.zx * load)


@dataclass
class Steady:
    """The model's steady oscillation at one code."""
    frequency_hz: float
    excess_pct: float
    growth_per_s: float
    startup_s: float
    amp_a_vpeak: float
    amp_i_vpp: float
    amp_q_vpp: float
    thd_i_pct: float
    thd_q_pct: float


class Macro:
    """The linearised macro at one corner: node admittances from the block decks, codes as arguments."""

    def __init__(self, plots, tag):
        self.tag = tag
        self.scale = 1.0
        conveyors = plots["conveyors"]
        self.omega = 2 * np.pi * blocks.frequency_axis(conveyors)
        self.c1 = Conveyor.from_runs(conveyors, "c1")
        self.c2 = Conveyor.from_runs(conveyors, "c2")
        # top's own devices at each net (tank capacitors, HOLD switches, wires, output loads)
        self.top = {net: -conveyors[f"i(vt_{net.lower()})"] for net in blocks.TOP_NETS}
        # arrays: G + jwC a code
        self.arrays = {}
        for name, (frequency, admittance) in plots["arrays"].items():
            conductance = float(np.mean(admittance.real))
            capacitance = float(np.mean(admittance.imag / (2 * np.pi * frequency)))
            if conductance <= 0:
                raise ModelError(f"{tag}: array {name} has conductance {conductance:g} S")
            self.arrays[name] = (conductance, capacitance)
        # limiter: small-signal admittance on the grid, large-signal current against the swing of A
        self.lim_ac = {t2: plots["limiter_ac"][f"i(vml_{t2})"] for t2 in blocks.T2_CODES}
        self.lim_v, self.lim_i = plots["limiter_curve"]
        self._lim_table, self._lim_factors = {}, (1.0, 1.0)
        # kick and hold time
        kick = plots["kick"]
        self.t_hold, self.v_kick = kick_figures(kick)

    # ---- the arrays at a code ----
    def array(self, name):
        conductance, capacitance = self.arrays[name]
        return conductance + 1j * self.omega * capacitance

    def r_ohm(self, name):
        return 1 / self.arrays[name][0]

    # ---- the node equations ----
    def matrix(self, t2, t3, t1):
        """M (2 x 2 on the grid) with M [V_A, V_B] = 0, and the conveyors' transfers I_X / V_Y."""
        check_code(t2, t3, t1)
        first, second = self.c1, self.c2
        transfer_1 = first.transfer(self.array(f"r2_{t2}") + self.top["X1"])
        transfer_2 = second.transfer(self.array(f"r3_{t2}_{t3}") + self.top["X2"])
        m11 = (self.top["A"] + self.array(f"r1_{t2}_{t1}") + self.lim_ac[t2] + first.yy + first.h * transfer_1
               - first.g["zp1"] - first.alpha["zp1"] * transfer_1 + first.yz["zp1"] + second.yz["zn"])
        m12 = -(second.g["zn"] + second.alpha["zn"] * transfer_2)
        m21 = -(first.g["zp2"] + first.alpha["zp2"] * transfer_1)
        m22 = self.top["B"] + second.yy + second.h * transfer_2 + first.yz["zp2"]
        return (m11, m12, m21, m22), (transfer_1, transfer_2)

    def input_admittance(self, t2, t3, t1):
        """Y at node A with node B's branch folded in: Y_A = M11 - M12 M21 / M22."""
        (m11, m12, m21, m22), _ = self.matrix(t2, t3, t1)
        return m11 - m12 * m21 / m22

    def crossing(self, t2, t3, t1):
        """Where Im(Y_A) crosses zero upwards: (omega0, Y_A(omega0), dIm(Y_A)/domega there)."""
        admittance = self.input_admittance(t2, t3, t1)
        susceptance = admittance.imag
        rising = np.nonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))[0]
        if len(rising) != 1:
            raise ModelError(f"{self.tag}: Im(Y_A) crosses zero {len(rising)} times at T2={t2} T3={t3} T1={t1}")
        k = rising[0]
        share = -susceptance[k] / (susceptance[k + 1] - susceptance[k])
        omega0 = self.omega[k] + share * (self.omega[k + 1] - self.omega[k])
        value = admittance[k] + share * (admittance[k + 1] - admittance[k])
        slope = (susceptance[k + 1] - susceptance[k]) / (self.omega[k + 1] - self.omega[k])
        return omega0, value, slope

    def frequency_hz(self, t2, t3, t1):
        """The steady oscillation's frequency: the limiter's compression moves only Re(Y_A)."""
        omega0, _, _ = self.crossing(t2, t3, t1)
        return self.scale * omega0 / (2 * np.pi)

    def scaled(self, factor):
        """The same macro with every frequency times factor (the tester's scaling to a timed code)."""
        other = copy.copy(self)
        other.scale = self.scale * factor
        return other

    def perturbed(self, draw):
        """A part: this macro with relative deviations (draw: name -> deviation) on its parameters.

        r_global, c_global: every poly resistor (arrays, limiter knee, kick, output loads) and the tank capacitors
        (process; the bench's output capacitors are ideal and stay); r1, r2, r3: one array
        each; c_a, c_b: the tank capacitors; beta_1, beta_2; alpha_<conveyor>_<port>; lim_current and lim_knee:
        the limiter's current scale and knee voltage; v_kick.
        """
        part = copy.copy(self)
        part.c1, part.c2 = copy.copy(self.c1), copy.copy(self.c2)
        r_global = 1 + draw.get("r_global", 0)
        part.arrays = {}
        for name, (conductance, capacitance) in self.arrays.items():
            local = 1 + draw.get(name.split("_")[0], 0)
            part.arrays[name] = (conductance / (r_global * local), capacitance)
        c_global = 1 + draw.get("c_global", 0)
        part.top = dict(self.top)
        for net, key in (("A", "c_a"), ("B", "c_b")):
            part.top[net] = self.top[net].real + 1j * self.top[net].imag * c_global * (1 + draw.get(key, 0))
        for net in ("IOUT_I", "IOUT_Q"):
            part.top[net] = self.top[net].real / r_global + 1j * self.top[net].imag
        for number, conveyor in ((1, part.c1), (2, part.c2)):
            conveyor.beta = conveyor.beta * (1 + draw.get(f"beta_{number}", 0))
            conveyor.alpha = {port: value * (1 + draw.get(f"alpha_{number}_{port}", 0))
                              for port, value in conveyor.alpha.items()}
        # the limiter's knee and the kick are currents times poly resistors: both follow r_global
        current, knee = 1 + draw.get("lim_current", 0), (1 + draw.get("lim_knee", 0)) * r_global
        part.lim_v = self.lim_v * knee
        part.lim_i = {t2: values * current for t2, values in self.lim_i.items()}
        part.lim_ac = {t2: values * current / knee for t2, values in self.lim_ac.items()}
        # the table of G(A) is shared with this macro and scaled
        part._lim_factors = (self._lim_factors[0] * current, self._lim_factors[1] * knee)
        part.v_kick = self.v_kick * (1 + draw.get("v_kick", 0)) * r_global
        return part

    # ---- the limiter's describing function ----
    def limiter_harmonics(self, t2, amplitude, count=10):
        """Complex Fourier currents (into the limiter) of harmonics 1..count at a sine of amplitude at A."""
        if amplitude > self.lim_v[-1] or amplitude > -self.lim_v[0]:
            raise ModelError(f"{self.tag}: amplitude {amplitude:.3f} V beyond the limiter's sweep")
        theta = np.linspace(0, 2 * np.pi, 512, endpoint=False)
        current = np.interp(amplitude * np.sin(theta), self.lim_v, self.lim_i[t2])
        spectrum = np.fft.rfft(current) / (len(theta) / 2)
        # sin phase reference: a_k sin + b_k cos -> complex phasor with sin as the real axis
        return [complex(-spectrum[k].imag, spectrum[k].real) for k in range(1, count + 1)]

    def limiter_conductance(self, t2, amplitude):
        """G(A) = I_1 / A of the limiter, from a table over the sweep; small amplitude gives its slope.

        A part with its current scaled by c and its knee by k has G(A) = (c / k) G_0(A / k) of the table.
        """
        if amplitude <= 0:
            raise ModelError("amplitude must be positive")
        current, knee = self._lim_factors
        if t2 not in self._lim_table:
            base_v, base_i = self.lim_v / knee, {key: value / current for key, value in self.lim_i.items()}
            levels = np.geomspace(1e-3, 0.98 * min(base_v[-1], -base_v[0]), 160)
            theta = np.linspace(0, 2 * np.pi, 512, endpoint=False)
            table = [2 * np.mean(np.interp(level * np.sin(theta), base_v, base_i[t2]) * np.sin(theta)) / level
                     for level in levels]
            self._lim_table[t2] = (np.log(levels), np.array(table))
        log_levels, values = self._lim_table[t2]
        level = math.log(amplitude / knee)
        if level > log_levels[-1]:
            raise ModelError(f"{self.tag}: amplitude {amplitude:.3f} V beyond the limiter's sweep")
        return current / knee * float(np.interp(level, log_levels, values))

    def steady(self, t2, t3, t1):
        """Frequency, start margin, growth, start-up time, amplitude and THD at one code."""
        omega0, admittance, slope = self.crossing(t2, t3, t1)
        r2 = self.r_ohm(f"r2_{t2}")
        excess = -admittance.real * r2
        growth = -admittance.real / slope
        small = self.limiter_conductance(t2, 1e-3)

        def net(amplitude):
            return admittance.real + self.limiter_conductance(t2, amplitude) - small

        startup, amplitude = math.inf, 0.0
        if excess > 0:
            amplitude = solve_amplitude(net, 0.97 * min(self.lim_v[-1], -self.lim_v[0]))
            if amplitude is not None:
                startup = self.startup(net, slope, amplitude, t2, t3, t1)
        if not amplitude:
            return Steady(self.scale * omega0 / (2 * np.pi), 100 * excess, growth, math.inf, 0.0, 0.0, 0.0,
                          math.nan, math.nan)
        amp_i, amp_q, thd_i, thd_q = self.outputs(t2, t3, t1, omega0, amplitude)
        return Steady(self.scale * omega0 / (2 * np.pi), 100 * excess, growth, startup, amplitude, amp_i, amp_q,
                      thd_i, thd_q)

    def startup(self, net, slope, final, t2, t3, t1):
        """Hold time plus the envelope's growth dA/dt = -G(A) A / (dB/domega) from the kick to 90 % of final."""
        # the kick holds B at V_kick and A at VCM: A starts at V_kick over the ratio |V_B / V_A|
        (_, _, m21, m22), _ = self.matrix(t2, t3, t1)
        ratio = float(np.interp(self.crossing(t2, t3, t1)[0], self.omega, np.abs(m21 / m22)))
        start = self.v_kick / ratio
        if start >= 0.9 * final:
            return self.t_hold
        levels = np.geomspace(start, 0.9 * final, 200)
        rates = np.array([-net(level) / slope for level in levels])
        if np.any(rates <= 0):
            return math.inf
        # t = integral of dA / (rate A) over log A
        log_levels = np.log(levels)
        return self.t_hold + float(np.trapezoid(1 / rates, log_levels))

    def outputs(self, t2, t3, t1, omega0, amplitude):
        """Peak-to-peak output voltages into their loads, and THD of both from the limiter's harmonics."""
        def at(values, omega):
            return np.interp(omega, self.omega, values.real) + 1j * np.interp(omega, self.omega, values.imag)

        (_, _, m21, m22), (transfer_1, transfer_2) = self.matrix(t2, t3, t1)
        y_a = self.input_admittance(t2, t3, t1)
        first, second = self.c1, self.c2
        to_i = (first.g["zp3"] + first.alpha["zp3"] * transfer_1) / (self.top["IOUT_I"] + first.yz["zp3"])
        b_per_a = -m21 / m22
        to_q = b_per_a * (second.g["zp3"] + second.alpha["zp3"] * transfer_2) / (self.top["IOUT_Q"] + second.yz["zp3"])
        amp_i = 2 * amplitude * abs(at(to_i, omega0))
        amp_q = 2 * amplitude * abs(at(to_q, omega0))
        currents = self.limiter_harmonics(t2, amplitude)
        sums = [0.0, 0.0]
        for k in HARMONICS:
            omega = k * omega0
            if omega > self.omega[-1]:
                break
            v_a = -currents[k - 1] / at(y_a, omega)
            sums[0] += abs(v_a * at(to_i, omega)) ** 2
            sums[1] += abs(v_a * at(to_q, omega)) ** 2
        return (amp_i, amp_q, 100 * math.sqrt(sums[0]) / (amp_i / 2), 100 * math.sqrt(sums[1]) / (amp_q / 2))


def check_code(t2, t3, t1):
    """A code out of range is an error, not a clipped code."""
    for name, value, top in (("T2", t2, 3), ("T3", t3, 31), ("T1", t1, 7)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= top:
            raise ModelError(f"{name} = {value!r} is not a code 0..{top}")


def solve_amplitude(net, highest):
    """The amplitude at which the net conductance at A is zero (bisection on a compressing limiter)."""
    low, high = 1e-3, highest
    if net(low) >= 0 or net(high) < 0:
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if net(middle) < 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def kick_figures(plot):
    """HOLD's fall after the EN edge, and VKICK above VCM once settled."""
    time = np.real(plot["time"])
    supply = float(np.max(np.real(plot["v(en)"])))
    en = np.real(plot["v(en)"])
    hold = np.real(plot["v(hold)"])
    edge = np.nonzero((en[:-1] < supply / 2) & (en[1:] >= supply / 2))[0]
    fall = np.nonzero((hold[:-1] >= supply / 2) & (hold[1:] < supply / 2))[0]
    if len(edge) != 1 or len(fall) != 1:
        raise ModelError(f"kick deck: EN rose {len(edge)} and HOLD fell {len(fall)} times")
    t_hold = float(time[fall[0]] - time[edge[0]])
    v_kick = float(np.real(plot["v(vkick)"])[-1] - np.real(plot["v(vcm)"])[-1])
    if not 0 < v_kick < 0.5:
        raise ModelError(f"kick deck: VKICK sits {v_kick:.3f} V above VCM")
    return t_hold, v_kick


def build(folder, header, netlist, temp=None, vdd=None, tag=None, seed=None):
    """The model at the corner of header, optionally moved to another temperature and supply, or at mismatch
    sample seed."""
    if tag is None:
        tag = "corner" if temp is None and vdd is None else f"temp{temp}_vdd{vdd}"
        tag += "" if seed is None else f"_sample{seed}"
    try:
        plots = blocks.run_all(folder, header, netlist, temp, vdd, tag, seed)
        return Macro(plots, tag)
    except (blocks.BlockError, spice.SimulationError) as error:
        raise ModelError(str(error)) from None
    except KeyError as missing:
        raise ModelError(f"{tag}: a block run wrote no vector {missing.args[0]}") from None


# ---- the model bench ----

def r3_lines(macro):
    """R3's reach and largest step on each T2 from its simulated resistance (f as 1 / sqrt(R3))."""
    figures = {}
    for t2 in blocks.T2_CODES:
        ohms = [macro.r_ohm(f"r3_{t2}_{t3}") for t3 in blocks.T3_CODES]
        for name, value in arrays.r3_figures(ohms).items():
            figures[name if t2 == T2_DEFAULT else f"{name}_t2_{t2}"] = value
    return figures


def steady_lines(steady):
    """The model's figures at the default code."""
    return {"f_model_khz": steady.frequency_hz / 1e3, "excess_pct": steady.excess_pct,
            "growth_per_ms": steady.growth_per_s / 1e3, "startup_ms": 1e3 * steady.startup_s,
            "amp_a_mvpeak": 1e3 * steady.amp_a_vpeak, "amp_i_mvpp": 1e3 * steady.amp_i_vpp,
            "amp_q_mvpp": 1e3 * steady.amp_q_vpp, "thd_i_pct": steady.thd_i_pct, "thd_q_pct": steady.thd_q_pct}


def write_codes(path, macro):
    """The model's frequency at every T2 and T3 code, T1 at its default (for the datasheet's plot)."""
    with open(path, "w") as handle:
        handle.write("t2code,t3code,t1code,f_model_hz\n")
        for t2 in blocks.T2_CODES:
            for t3 in blocks.T3_CODES:
                handle.write(f"{t2},{t3},{T1_DEFAULT},{macro.frequency_hz(t2, t3, T1_DEFAULT):.2f}\n")


def tempdrift(folder, header, netlist, macro, supply):
    """One trim at 27 C on the model, then the frequency at -40 and 85 C with that code: worst change in %."""
    found = trim.search(lambda t2, t3: macro.frequency_hz(t2, t3, T1_DEFAULT))
    code = (found.t2, found.t3, T1_DEFAULT)
    trimmed = macro.frequency_hz(*code)
    print(f"model: trimmed at 27 C to T2 {code[0]}, T3 {code[1]}: {trimmed / 1e3:.4f} kHz", flush=True)
    worst = 0.0
    for temp in (-40, 85):
        moved = build(folder, header, netlist, temp=temp, vdd=supply)
        frequency = moved.frequency_hz(*code)
        print(f"model: {temp:+d} C: {frequency / 1e3:.4f} kHz", flush=True)
        worst = max(worst, abs(frequency / trimmed - 1))
    return 100 * worst


def bench_figures():
    """The model bench's figures at the corner."""
    folder, header, netlist = spice.signoff_files()
    print(f"model: block decks at the corner in {folder}", flush=True)
    macro = build(folder, header, netlist)
    figures = r3_lines(macro)
    write_codes(folder / "codes.csv", macro)
    steady = macro.steady(T2_DEFAULT, T3_DEFAULT, T1_DEFAULT)
    figures.update(steady_lines(steady))

    # the transistors at the same code, timed by the tester's counter
    timing = trim.Bench(folder, header, netlist).timing((T2_DEFAULT, T3_DEFAULT, T1_DEFAULT))
    print(f"model: transistors time {timing}", flush=True)
    figures["f_transistor_khz"] = timing.frequency_hz / 1e3
    figures["agree_pct"] = 100 * abs(steady.frequency_hz / timing.frequency_hz - 1)

    # the stretch row: one trim at the tester's 27 C, then the ends of the temperature range
    temperature = float(blocks.header_value(header, "temp"))
    if temperature == 27:
        figures["tempdrift_pct"] = tempdrift(folder, header, netlist, macro,
                                             float(blocks.header_value(header, "vdd")))
    else:
        print(f"model: tempdrift_pct is taken at 27 C only; this corner is at {temperature:g} C", flush=True)

    # noise at the default code: an estimate from .noise
    _, _, slope = macro.crossing(T2_DEFAULT, T3_DEFAULT, T1_DEFAULT)
    figures.update(noise.estimate(folder, header, netlist, T2_DEFAULT, T3_DEFAULT, T1_DEFAULT,
                                  c_a_farad=slope / 2, v_a_peak=steady.amp_a_vpeak))
    return figures


def main():
    return spice.command("model", bench_figures)


if __name__ == "__main__":
    sys.exit(main())
