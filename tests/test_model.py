"""The macro's admittance model on synthetic block runs with known answers"""

import cmath
import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from shuquad import blocks, model
from shuquad.model import Conveyor, Macro, ModelError, check_code, kick_figures, solve_amplitude

# the conveyor grid of the block deck (ac dec 60 15k 600k), and a finer one for the exact answers
DECK_GRID_HZ = np.geomspace(15e3, 600e3, 97)
FINE_GRID_HZ = np.geomspace(15e3, 600e3, 2000)
C_TANK = 20e-12
R_TANK = 159e3
R_UNIT = R_TANK / 48
# coarse settings: frequency x0.80, x1, x1.17, x1.36, so R2 and R3 divided by these
COARSE = (0.80, 1.0, 1.17, 1.36)
LOAD_OHM = 160e3
LIMITER_GAIN = 0.075  # G_L R2
KNEE_V = 0.13  # the clip's knee I_s / G_L
LEVELS = np.arange(-blocks.SWEEP_V, blocks.SWEEP_V + blocks.SWEEP_STEP_V / 2, blocks.SWEEP_STEP_V)


# ---- synthetic block runs ----

def ideal_terms():
    """beta = 1, Zx = 0, alpha = +1 on the ZP ports and -1 on ZN, nothing at Y or Z."""
    return {"beta": 1.0, "zx": 0.0, "yy": 0.0, "h": 0.0,
            "g": {port: 0.0 for port in blocks.Z_PORTS},
            "alpha": {"zp1": 1.0, "zp2": 1.0, "zp3": 1.0, "zn": -1.0},
            "yz": {port: 0.0 for port in blocks.Z_PORTS}}


def on_grid(value, omega):
    """A term as a complex array on the grid: a number, or a function of omega."""
    value = value(omega) if callable(value) else value
    return np.broadcast_to(np.asarray(value, dtype=complex), omega.shape).copy()


def conveyor_runs(name, terms, load, omega):
    """The three runs of conveyor name (Y, X, Z driven) that the conveyor deck writes, from its terms."""
    beta, zx, yy, h = (on_grid(terms[key], omega) for key in ("beta", "zx", "yy", "h"))
    g, alpha, yz = ({port: on_grid(terms[key][port], omega) for port in blocks.Z_PORTS} for key in ("g", "alpha", "yz"))
    plot = {}

    def store(drive, v_x, i_x, i_y, i_z):
        plot[f"v(x_{name}{drive})"] = v_x
        plot[f"i(vix_{name}{drive})"] = i_x
        # the ammeters read the current into their + node: minus the current into Y, plus the current out of Z
        plot[f"i(vy_{name}{drive})"] = -i_y
        for port in blocks.Z_PORTS:
            plot[f"i(v{port}_{name}{drive})"] = i_z[port]

    # drive Y at 1 V
    v_x = beta / (1 + zx * load)
    i_x = load * v_x
    store("y", v_x, i_x, yy + h * i_x, {port: g[port] + alpha[port] * i_x for port in blocks.Z_PORTS})
    # inject 1 uA into X's load
    i_x = -1e-6 / (1 + zx * load)
    store("x", -zx * i_x, i_x, h * i_x, {port: alpha[port] * i_x for port in blocks.Z_PORTS})
    # drive every Z port at 1 V
    zero = np.zeros_like(omega, dtype=complex)
    store("z", zero, zero, zero, {port: -yz[port] for port in blocks.Z_PORTS})
    return plot


def law_arrays(frequency, delta=lambda t1: (10 - t1) / 100, farad=0.0):
    """R2 and R3 on four coarse settings, R3 = 36 + T3 units plus the coarse tap's offset, R1 = (1 - delta) R2."""
    found = {}
    for t2, factor in enumerate(COARSE):
        r2 = R_TANK / factor
        found[f"r2_{t2}"] = r2
        for t1 in blocks.T1_CODES:
            found[f"r1_{t2}_{t1}"] = (1 - delta(t1)) * r2
        for t3 in blocks.T3_CODES:
            found[f"r3_{t2}_{t3}"] = (36 + t3) * R_UNIT + (1 / factor - 1) * 48 * R_UNIT
    return {name: (frequency, 1 / ohm + 2j * np.pi * frequency * farad) for name, ohm in found.items()}


def clip(gain, knee=KNEE_V):
    """A saturating negative conductance on each T2: gain / R2 up to the knee, then flat."""
    conductance = {t2: gain * COARSE[t2] / R_TANK for t2 in blocks.T2_CODES}
    return conductance, {t2: -np.clip(value * LEVELS, -value * knee, value * knee) for t2, value in conductance.items()}


def kick_plot(hold_s=50e-6, v_kick=0.12, vdd=1.8, vcm=1.08, falls=1, rises=1):
    """EN rising at 10.1 us, HOLD falling hold_s later, VKICK v_kick above VCM."""
    time = np.arange(0, 300e-6 + 5e-8, 1e-7)
    en = np.where(time >= 10.1e-6, vdd, 0.0)
    if rises == 2:
        en = np.where((time >= 150e-6) & (time < 160e-6), 0.0, en)
    hold = np.where(time < 10.1e-6 + hold_s, vdd, 0.0) if falls else np.full_like(time, vdd)
    return {"time": time, "v(en)": en, "v(hold)": hold, "v(vcm)": np.full_like(time, vcm),
            "v(vkick)": np.full_like(time, vcm + v_kick)}


def oscillator_plots(grid_hz=FINE_GRID_HZ, c1=C_TANK, c2=C_TANK, terms=(None, None), load_ohm=LOAD_OHM,
                     arrays=None, limiter=None, kick=None):
    """Every plot Macro reads, for conveyors of the given terms (ideal if None) in a tank of c1, c2."""
    frequency = np.asarray(grid_hz, dtype=float)
    omega = 2 * np.pi * frequency
    arrays = law_arrays(frequency) if arrays is None else arrays
    conductance, currents = clip(LIMITER_GAIN) if limiter is None else limiter
    loads = {1: arrays[f"r2_{blocks.T2_DEFAULT}"][1], 2: arrays[f"r3_{blocks.T2_DEFAULT}_{blocks.T3_DEFAULT}"][1]}
    conveyors = {"frequency": frequency.astype(complex)}
    for number, given in zip((1, 2), terms):
        conveyors.update(conveyor_runs(f"c{number}", given or ideal_terms(), loads[number], omega))
    top = {"A": 1j * omega * c1, "B": 1j * omega * c2, "X1": 0 * omega, "X2": 0 * omega,
           "IOUT_I": np.full_like(omega, 1 / load_ohm), "IOUT_Q": np.full_like(omega, 1 / load_ohm)}
    for net, admittance in top.items():
        conveyors[f"i(vt_{net.lower()})"] = -np.asarray(admittance, dtype=complex)
    return {"conveyors": conveyors, "arrays": arrays,
            "limiter_ac": {f"i(vml_{t2})": np.full_like(omega, -value, dtype=complex)
                           for t2, value in conductance.items()},
            "limiter_curve": (LEVELS, currents), "kick": kick_plot() if kick is None else kick}


def synthetic_macro(**given):
    return Macro(oscillator_plots(**given), "test")


def r_array(name):
    return 1 / law_arrays(np.array([50e3]))[name][1][0].real


def ideal_hz(t2, t3, c1=C_TANK, c2=C_TANK):
    return 1 / (2 * math.pi * math.sqrt(c1 * c2 * r_array(f"r2_{t2}") * r_array(f"r3_{t2}_{t3}")))


# ---- textbook answers ----

def clip_function(x):
    """(2 / pi)(asin x + x sqrt(1 - x^2)): the fundamental of a unit sine clipped at x, over 1."""
    return 2 / math.pi * (math.asin(x) + x * math.sqrt(1 - x * x))


def clip_conductance(gain_siemens, knee, amplitude):
    """G(A) of i = -clip(G v, -G knee, G knee)."""
    if amplitude <= knee:
        return -gain_siemens
    return -gain_siemens * clip_function(knee / amplitude)


def clip_harmonic(order, x):
    """Sine coefficient of harmonic order (odd) of a unit sine clipped at x."""
    angle = math.asin(x)
    if order == 1:
        return clip_function(x)
    # quarter-wave symmetry: (4 / pi) times the integral over 0..pi/2
    rising = 0.5 * (math.sin((order - 1) * angle) / (order - 1) - math.sin((order + 1) * angle) / (order + 1))
    flat = x * math.cos(order * angle) / order
    return 4 / math.pi * (rising + flat)


def clip_amplitude(loss, gain_siemens, knee):
    """The amplitude at which the clip's G(A) cancels the loss."""
    x = brentq(lambda x: clip_function(x) - loss / gain_siemens, 1e-9, 1 - 1e-12)
    return knee / x


# ---- the conveyor's terms ----

def test_conveyor_terms_come_back_from_its_three_runs():
    omega = 2 * np.pi * FINE_GRID_HZ
    rng = np.random.default_rng(3)

    def term(size):
        return complex(rng.normal(0, size), rng.normal(0, size))

    terms = {"beta": 0.98 + term(0.01), "zx": 900 + term(100), "yy": lambda omega: 1j * omega * 40e-15 + 1e-9,
             "h": term(1e-3), "g": {port: term(1e-7) for port in blocks.Z_PORTS},
             "alpha": {port: (-1 if port == "zn" else 1) + term(0.01) for port in blocks.Z_PORTS},
             "yz": {port: 1j * omega * 30e-15 + 2e-8 for port in blocks.Z_PORTS}}
    load = 1 / R_TANK + 1j * omega * 200e-15
    found = Conveyor.from_runs(conveyor_runs("c1", terms, load, omega), "c1")
    for key in ("beta", "zx", "yy", "h"):
        assert np.allclose(found.__dict__[key], on_grid(terms[key], omega), rtol=1e-9, atol=0), key
    for key in ("g", "alpha", "yz"):
        for port in blocks.Z_PORTS:
            expected = on_grid(terms[key][port], omega)
            assert np.allclose(found.__dict__[key][port], expected, rtol=1e-9, atol=0), (key, port)
    # the transfer into R2 is beta / (R2 + Zx)
    assert np.allclose(found.transfer(np.full_like(omega, 1 / R_TANK)), found.beta / (R_TANK + found.zx), rtol=1e-12)


# ---- the ideal oscillator ----

def test_input_admittance_of_the_ideal_tank():
    c2 = 25e-12
    oscillator = synthetic_macro(c2=c2)
    omega = oscillator.omega
    r1, r2, r3 = r_array("r1_1_5"), r_array("r2_1"), r_array("r3_1_12")
    gain = LIMITER_GAIN / R_TANK
    expected = 1j * omega * C_TANK + 1 / r1 - gain - 1 / r2 + 1 / (1j * omega * c2 * r2 * r3)
    assert np.allclose(oscillator.input_admittance(1, 12, 5), expected, rtol=1e-9, atol=1e-15)


@pytest.mark.parametrize("code", [(1, 12, 5), (0, 0, 0), (2, 7, 3), (3, 31, 7), (3, 13, 5)])
def test_ideal_frequency(code):
    c2 = 25e-12
    assert synthetic_macro(c2=c2).frequency_hz(*code) == pytest.approx(ideal_hz(*code[:2], c2=c2), rel=2e-5)


def test_ideal_frequency_on_the_deck_grid():
    assert synthetic_macro(grid_hz=DECK_GRID_HZ).frequency_hz(1, 12, 5) == pytest.approx(ideal_hz(1, 12), rel=5e-4)


def test_frequency_falls_as_t3_rises():
    oscillator = synthetic_macro()
    frequencies = [oscillator.frequency_hz(1, t3, 5) for t3 in blocks.T3_CODES]
    assert all(np.diff(frequencies) < 0)
    assert frequencies[0] / frequencies[12] == pytest.approx(math.sqrt(48 / 36), rel=1e-4)


@pytest.mark.parametrize("t1", [0, 5, 7])
def test_ideal_excess_and_growth(t1):
    c1 = 22e-12
    steady = synthetic_macro(c1=c1).steady(1, 12, t1)
    r1, r2 = r_array(f"r1_1_{t1}"), r_array("r2_1")
    gain = LIMITER_GAIN / R_TANK
    excess = 100 * r2 * (1 / r2 + gain - 1 / r1)
    assert steady.excess_pct == pytest.approx(excess, rel=1e-6, abs=1e-9)
    # dA/dt = -Re(Y_A) A / (dIm(Y_A)/domega), and dIm/domega = 2 C1 at omega0
    assert steady.growth_per_s == pytest.approx(excess / 100 / r2 / (2 * c1), rel=2e-3)


def test_start_condition_flips_with_the_excess():
    weak = clip(0.03)  # G_L R2 below the loss of R1 at T1 = 5 (5.3 %)
    dying = synthetic_macro(limiter=weak).steady(1, 12, 5)
    assert dying.excess_pct < 0 and dying.growth_per_s < 0
    assert dying.startup_s == math.inf and dying.amp_a_vpeak == 0 and dying.amp_i_vpp == 0
    growing = synthetic_macro().steady(1, 12, 5)
    assert growing.excess_pct > 0 and growing.growth_per_s > 0
    assert growing.startup_s < math.inf and growing.amp_a_vpeak > 0


def test_a_linear_negative_conductance_never_settles():
    linear = ({t2: LIMITER_GAIN * COARSE[t2] / R_TANK for t2 in blocks.T2_CODES},
              {t2: -LIMITER_GAIN * COARSE[t2] / R_TANK * LEVELS for t2 in blocks.T2_CODES})
    steady = synthetic_macro(limiter=linear).steady(1, 12, 5)
    assert steady.excess_pct > 0
    assert steady.amp_a_vpeak == 0 and steady.startup_s == math.inf


def test_q_lags_i_by_90_degrees():
    c2 = 25e-12
    oscillator = synthetic_macro(c2=c2)
    omega0, _, _ = oscillator.crossing(1, 12, 5)
    (_, _, m21, m22), _ = oscillator.matrix(1, 12, 5)
    b_per_a = -m21 / m22
    at = complex(np.interp(omega0, oscillator.omega, b_per_a.real), np.interp(omega0, oscillator.omega, b_per_a.imag))
    assert math.degrees(cmath.phase(at)) == pytest.approx(-90, abs=1e-6)


def test_output_amplitudes_of_the_ideal_macro():
    c2 = 25e-12
    steady = synthetic_macro(c2=c2).steady(1, 12, 5)
    r2, r3 = r_array("r2_1"), r_array("r3_1_12")
    # IOUT_I = V_A / R2 into the load, and IOUT_I / IOUT_Q = sqrt(C2 R3 / (C1 R2))
    assert steady.amp_i_vpp == pytest.approx(2 * steady.amp_a_vpeak * LOAD_OHM / r2, rel=1e-6)
    assert steady.amp_i_vpp / steady.amp_q_vpp == pytest.approx(math.sqrt(c2 * r3 / (C_TANK * r2)), rel=1e-4)


def test_amplitude_of_a_clipping_limiter():
    steady = synthetic_macro().steady(1, 12, 5)
    r1, r2 = r_array("r1_1_5"), r_array("r2_1")
    expected = clip_amplitude(1 / r1 - 1 / r2, LIMITER_GAIN / r2, KNEE_V)
    assert 0.15 < expected < 0.3
    assert steady.amp_a_vpeak == pytest.approx(expected, rel=5e-3)


def test_startup_from_the_kick():
    hold_s, v_kick = 40e-6, 0.09
    c1, c2 = C_TANK, 1.5 * C_TANK
    steady = synthetic_macro(c2=c2, kick=kick_plot(hold_s=hold_s, v_kick=v_kick)).steady(1, 12, 5)
    r1, r2 = r_array("r1_1_5"), r_array("r2_1")
    gain, loss = LIMITER_GAIN / r2, 1 / r1 - 1 / r2
    final = clip_amplitude(loss, gain, KNEE_V)
    # B held at V_kick: A starts at V_kick |V_A / V_B| = V_kick omega0 C2 R2
    start = v_kick * 2 * math.pi * ideal_hz(1, 12, c2=c2) * c2 * r2
    assert start == pytest.approx(v_kick * math.sqrt(1.5))
    growth, _ = quad(lambda level: 2 * c1 / (-(loss + clip_conductance(gain, KNEE_V, level)) * level),
                     start, 0.9 * final, points=[KNEE_V])
    assert steady.startup_s == pytest.approx(hold_s + growth, rel=0.02)
    assert growth > 2 * hold_s


def test_a_kick_above_the_final_amplitude_starts_at_once():
    steady = synthetic_macro(kick=kick_plot(hold_s=40e-6, v_kick=0.3)).steady(1, 12, 5)
    assert steady.startup_s == pytest.approx(40e-6, abs=1e-7)


def test_thd_of_a_clipping_limiter():
    steady = synthetic_macro().steady(1, 12, 5)
    amplitude = steady.amp_a_vpeak
    r1, r2, r3 = r_array("r1_1_5"), r_array("r2_1"), r_array("r3_1_12")
    gain = LIMITER_GAIN / r2
    omega0 = 2 * math.pi * ideal_hz(1, 12)
    x = KNEE_V / amplitude
    sums_i = sums_q = 0.0
    for order in range(3, 11, 2):
        current = gain * amplitude * clip_harmonic(order, x)
        omega = order * omega0
        # the network at A without the limiter, whose whole current is the source
        network = 1j * omega * C_TANK + 1 / r1 - 1 / r2 + 1 / (1j * omega * C_TANK * r2 * r3)
        v_a = current / abs(network)
        sums_i += v_a ** 2
        sums_q += (v_a / order) ** 2  # IOUT_Q = IOUT_I / (s C2 R3)
    assert steady.thd_i_pct == pytest.approx(100 * math.sqrt(sums_i) / amplitude, rel=0.02)
    assert steady.thd_q_pct == pytest.approx(100 * math.sqrt(sums_q) / amplitude, rel=0.02)
    assert 0.1 < steady.thd_i_pct < 1


# ---- non-ideal conveyors ----

def test_follower_resistance_adds_to_r2_and_r3():
    rx = 3e3
    terms = dict(ideal_terms(), zx=rx)
    oscillator = synthetic_macro(terms=(terms, terms))
    r1, r2, r3 = r_array("r1_1_5"), r_array("r2_1"), r_array("r3_1_12")
    expected = 1 / (2 * math.pi * C_TANK * math.sqrt((r2 + rx) * (r3 + rx)))
    assert oscillator.frequency_hz(1, 12, 5) == pytest.approx(expected, rel=2e-5)
    # start needs R2 + Rx below R1: the excess is in units of 1 / R2
    excess = 100 * r2 * (1 / (r2 + rx) + LIMITER_GAIN / r2 - 1 / r1)
    assert oscillator.steady(1, 12, 5).excess_pct == pytest.approx(excess, rel=1e-6)


def test_conveyor_capacitances_load_the_tank():
    c_y, c_z = 0.5e-12, 0.3e-12
    terms = dict(ideal_terms(), yy=lambda omega: 1j * omega * c_y,
                 yz={port: (lambda omega: 1j * omega * c_z) for port in blocks.Z_PORTS})
    oscillator = synthetic_macro(terms=(terms, terms))
    # node A: C1 + Cy + Cz of ZP1 and of ZN; node B: C2 + Cy + Cz of ZP2
    c_a, c_b = C_TANK + c_y + 2 * c_z, C_TANK + c_y + c_z
    expected = 1 / (2 * math.pi * math.sqrt(c_a * c_b * r_array("r2_1") * r_array("r3_1_12")))
    assert oscillator.frequency_hz(1, 12, 5) == pytest.approx(expected, rel=2e-5)


# ---- scaling and parts ----

def test_scaled_multiplies_frequency_only():
    oscillator = synthetic_macro()
    base = oscillator.steady(1, 12, 5)
    scaled = oscillator.scaled(1.07)
    assert scaled.frequency_hz(2, 20, 5) == pytest.approx(1.07 * oscillator.frequency_hz(2, 20, 5), rel=1e-12)
    moved = scaled.scaled(0.5).steady(1, 12, 5)
    assert moved.frequency_hz == pytest.approx(0.535 * base.frequency_hz, rel=1e-12)
    assert moved.excess_pct == pytest.approx(base.excess_pct, rel=1e-12)
    assert oscillator.frequency_hz(1, 12, 5) == pytest.approx(base.frequency_hz, rel=1e-12)


def test_global_resistance_moves_frequency_not_margin():
    oscillator = synthetic_macro()
    base = oscillator.steady(1, 12, 5)
    part = oscillator.perturbed({"r_global": 0.1}).steady(1, 12, 5)
    assert part.frequency_hz == pytest.approx(base.frequency_hz / 1.1, rel=1e-4)
    # G_L R2 is a resistor ratio and the knee a current times a poly resistor
    assert part.excess_pct == pytest.approx(base.excess_pct, rel=1e-6)
    assert part.amp_a_vpeak == pytest.approx(1.1 * base.amp_a_vpeak, rel=5e-3)
    assert part.amp_i_vpp == pytest.approx(1.1 * base.amp_i_vpp, rel=5e-3)
    # the nominal macro is left as it was
    assert oscillator.steady(1, 12, 5).frequency_hz == pytest.approx(base.frequency_hz, rel=1e-12)


@pytest.mark.parametrize("draw, factor", [
    ({"c_global": 0.1}, 1 / 1.1),
    ({"c_global": -0.1}, 1 / 0.9),
    ({"c_a": 0.1}, 1 / math.sqrt(1.1)),
    ({"c_b": -0.1}, 1 / math.sqrt(0.9)),
    ({"r3": 0.1}, 1 / math.sqrt(1.1)),
    ({"r2": -0.05}, 1 / math.sqrt(0.95)),
    ({"r1": 0.02}, 1.0),
    ({"beta_1": 0.02}, math.sqrt(1.02)),
])
def test_part_frequency(draw, factor):
    oscillator = synthetic_macro()
    expected = factor * oscillator.frequency_hz(1, 12, 5)
    assert oscillator.perturbed(draw).frequency_hz(1, 12, 5) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("draw, change_pct", [
    ({"alpha_1_zp1": 0.01}, 1.0),
    ({"alpha_1_zp1": -0.01}, -1.0),
    ({"beta_1": 0.02}, 2.0),
    ({"alpha_1_zp2": 0.01}, 0.0),
    ({"alpha_2_zn": 0.01}, 0.0),
])
def test_part_excess(draw, change_pct):
    oscillator = synthetic_macro()
    base = oscillator.steady(1, 12, 5).excess_pct
    assert oscillator.perturbed(draw).steady(1, 12, 5).excess_pct == pytest.approx(base + change_pct, abs=1e-6)


def test_longer_r1_raises_the_excess():
    oscillator = synthetic_macro()
    r1, r2 = r_array("r1_1_5"), r_array("r2_1")
    expected = 100 * r2 * (1 / r2 + LIMITER_GAIN / r2 - 1 / (1.02 * r1))
    assert oscillator.perturbed({"r1": 0.02}).steady(1, 12, 5).excess_pct == pytest.approx(expected, rel=1e-6)


def test_limiter_current_and_knee_together_scale_the_amplitude():
    oscillator = synthetic_macro()
    base = oscillator.steady(1, 12, 5)
    part = oscillator.perturbed({"lim_current": 0.1, "lim_knee": 0.1}).steady(1, 12, 5)
    assert part.excess_pct == pytest.approx(base.excess_pct, rel=1e-6)
    assert part.amp_a_vpeak == pytest.approx(1.1 * base.amp_a_vpeak, rel=5e-3)


def test_kick_of_a_part():
    oscillator = synthetic_macro()
    assert oscillator.perturbed({"v_kick": 0.1}).v_kick == pytest.approx(1.1 * oscillator.v_kick, rel=1e-12)
    assert oscillator.perturbed({"r_global": 0.1}).v_kick == pytest.approx(1.1 * oscillator.v_kick, rel=1e-12)


# ---- the describing function ----

@pytest.mark.parametrize("amplitude", [1e-3, 0.01, 0.1, 0.3, 0.44])
def test_linear_limiter_has_its_conductance_at_every_amplitude(amplitude):
    gain = LIMITER_GAIN / R_TANK
    linear = ({t2: gain for t2 in blocks.T2_CODES}, {t2: -gain * LEVELS for t2 in blocks.T2_CODES})
    assert synthetic_macro(limiter=linear).limiter_conductance(1, amplitude) == pytest.approx(-gain, rel=1e-6)


@pytest.mark.parametrize("amplitude", [0.05, 0.14, 0.2, 0.3, 0.42])
def test_clip_describing_function(amplitude):
    gain = LIMITER_GAIN / R_TANK
    found = synthetic_macro().limiter_conductance(1, amplitude)
    assert found == pytest.approx(clip_conductance(gain, KNEE_V, amplitude), rel=5e-3)


def test_describing_function_of_a_part():
    """Current scaled by c and knee by k: G(A) = (c / k) G_0(A / k)."""
    oscillator = synthetic_macro()
    gain = LIMITER_GAIN / R_TANK
    part = oscillator.perturbed({"lim_current": 0.2, "lim_knee": -0.1})
    for amplitude in (0.05, 0.2, 0.35):
        expected = 1.2 / 0.9 * clip_conductance(gain, KNEE_V, amplitude / 0.9)
        assert part.limiter_conductance(1, amplitude) == pytest.approx(expected, rel=5e-3)
    # the shared table leaves the nominal macro's G(A) as it was
    assert oscillator.limiter_conductance(1, 0.2) == pytest.approx(clip_conductance(gain, KNEE_V, 0.2), rel=5e-3)


def test_clip_harmonics():
    gain = LIMITER_GAIN / R_TANK
    amplitude = 0.25
    x = KNEE_V / amplitude
    currents = synthetic_macro().limiter_harmonics(1, amplitude)
    # a sine reference: the odd harmonics of an odd clip are real, the even ones nil
    assert currents[0].real == pytest.approx(-gain * amplitude * clip_function(x), rel=2e-3)
    assert currents[2].real == pytest.approx(-gain * amplitude * clip_harmonic(3, x), rel=0.02)
    assert currents[4].real == pytest.approx(-gain * amplitude * clip_harmonic(5, x), rel=0.05)
    for order in (1, 3, 5):
        assert abs(currents[order - 1].imag) < 1e-3 * abs(currents[0])
    for order in (2, 4, 6):
        assert abs(currents[order - 1]) < 1e-3 * abs(currents[0])


@pytest.mark.parametrize("amplitude", [0.0, -0.1])
def test_non_positive_amplitude_fails(amplitude):
    with pytest.raises(ModelError):
        synthetic_macro().limiter_conductance(1, amplitude)


def test_amplitude_beyond_the_sweep_fails():
    oscillator = synthetic_macro()
    with pytest.raises(ModelError):
        oscillator.limiter_conductance(1, 0.46)
    with pytest.raises(ModelError):
        oscillator.limiter_harmonics(1, 0.46)


# ---- solve_amplitude ----

def test_solve_amplitude_finds_the_zero():
    assert solve_amplitude(lambda level: level - 0.237, 0.43) == pytest.approx(0.237, abs=1e-9)
    assert solve_amplitude(lambda level: math.log(level / 0.05), 0.43) == pytest.approx(0.05, rel=1e-9)


@pytest.mark.parametrize("net", [lambda level: level - 1.0, lambda level: level + 1.0, lambda level: -level])
def test_solve_amplitude_without_a_crossing(net):
    assert solve_amplitude(net, 0.43) is None


# ---- codes ----

@pytest.mark.parametrize("code", [(4, 12, 5), (-1, 12, 5), (1, 32, 5), (1, -1, 5), (1, 12, 8), (1, 12, -1),
                                  (1.0, 12, 5), (1, 12.0, 5), (1, "12", 5), (1, 12, None)])
def test_bad_codes_fail(code):
    with pytest.raises(ModelError):
        check_code(*code)
    with pytest.raises(ModelError):
        synthetic_macro(grid_hz=DECK_GRID_HZ).frequency_hz(*code)


def test_extreme_codes_pass():
    check_code(0, 0, 0)
    check_code(3, 31, 7)
    check_code(np.int64(2), np.int32(5), np.int16(3))


# ---- failures of the block runs ----

def test_no_crossing_on_the_grid_fails():
    with pytest.raises(ModelError):
        synthetic_macro(grid_hz=np.geomspace(100e3, 600e3, 200)).frequency_hz(1, 12, 5)


def test_array_without_conductance_fails():
    arrays = law_arrays(FINE_GRID_HZ)
    frequency, _ = arrays["r1_2_3"]
    arrays["r1_2_3"] = (frequency, 2j * np.pi * frequency * 1e-15)
    with pytest.raises(ModelError):
        synthetic_macro(arrays=arrays)


def test_missing_run_vector_fails():
    plots = oscillator_plots()
    del plots["conveyors"]["i(vzn_c2x)"]
    with pytest.raises(KeyError):
        Macro(plots, "test")


# ---- the kick ----

def test_kick_figures():
    t_hold, v_kick = kick_figures(kick_plot(hold_s=50e-6, v_kick=0.12))
    # HOLD's fall after the EN edge, within one 100 ns step
    assert t_hold == pytest.approx(50e-6, abs=1.5e-7)
    assert v_kick == pytest.approx(0.12, abs=1e-9)


def test_kick_without_hold_fall_fails():
    with pytest.raises(ModelError):
        kick_figures(kick_plot(falls=0))


def test_kick_with_two_enable_edges_fails():
    with pytest.raises(ModelError):
        kick_figures(kick_plot(rises=2))


@pytest.mark.parametrize("v_kick", [-0.05, 0.0, 0.6])
def test_kick_out_of_range_fails(v_kick):
    with pytest.raises(ModelError):
        kick_figures(kick_plot(v_kick=v_kick))


def test_default_code_agrees_with_the_block_decks():
    assert (model.T2_DEFAULT, model.T3_DEFAULT, model.T1_DEFAULT) == (1, 12, 5)
    assert (blocks.T2_DEFAULT, blocks.T3_DEFAULT) == (1, 12)


# ---- the model bench's figures ----

def test_r3_lines_on_every_coarse_setting():
    figures = model.r3_lines(synthetic_macro(grid_hz=DECK_GRID_HZ))
    assert figures["r3_up_pct"] == pytest.approx(100 * (math.sqrt(48 / 36) - 1), rel=1e-9)
    assert figures["r3_down_pct"] == pytest.approx(100 * (1 - math.sqrt(48 / 67)), rel=1e-9)
    assert figures["r3_step_pct"] == pytest.approx(100 * (1 - math.sqrt(36 / 37)), rel=1e-9)
    # on T2 = 00 the coarse tap adds 12 units: 48 + 12 units at the default code
    assert figures["r3_up_pct_t2_0"] == pytest.approx(100 * (math.sqrt(60 / 48) - 1), rel=1e-6)
    assert sorted(figures) == sorted(f"{name}{end}" for name in ("r3_down_pct", "r3_up_pct", "r3_step_pct")
                                     for end in ("", "_t2_0", "_t2_2", "_t2_3"))


def test_steady_lines_units():
    steady = model.Steady(50e3, 2.5, 3500.0, 4e-4, 0.2, 0.4, 0.45, 0.3, 0.1)
    assert model.steady_lines(steady) == {
        "f_model_khz": 50.0, "excess_pct": 2.5, "growth_per_ms": 3.5, "startup_ms": 0.4, "amp_a_mvpeak": 200.0,
        "amp_i_mvpp": 400.0, "amp_q_mvpp": 450.0, "thd_i_pct": 0.3, "thd_q_pct": 0.1}


def test_write_codes(tmp_path):
    oscillator = synthetic_macro(grid_hz=DECK_GRID_HZ)
    model.write_codes(tmp_path / "codes.csv", oscillator)
    lines = (tmp_path / "codes.csv").read_text().splitlines()
    assert lines[0] == "t2code,t3code,t1code,f_model_hz" and len(lines) == 1 + 4 * 32
    rows = {tuple(map(int, line.split(",")[:3])): float(line.split(",")[3]) for line in lines[1:]}
    assert rows[1, 12, 5] == pytest.approx(ideal_hz(1, 12), rel=5e-4)
    assert rows[3, 31, 5] == pytest.approx(ideal_hz(3, 31), rel=5e-4)


def test_build_names_its_runs_and_maps_their_failure(tmp_path, monkeypatch):
    asked = []

    def run_all(folder, header, netlist, temp, vdd, tag, seed):
        asked.append(tag)
        if seed == 9:
            raise blocks.BlockError(f"{tag}: ngspice failed")
        return oscillator_plots(grid_hz=DECK_GRID_HZ)

    monkeypatch.setattr(model.blocks, "run_all", run_all)
    assert model.build(tmp_path, "h", "n").tag == "corner"
    assert model.build(tmp_path, "h", "n", temp=85, vdd=1.6).tag == "temp85_vdd1.6"
    assert model.build(tmp_path, "h", "n", seed=3).tag == "corner_sample3"
    with pytest.raises(ModelError, match="sample9"):
        model.build(tmp_path, "h", "n", seed=9)
    assert asked == ["corner", "temp85_vdd1.6", "corner_sample3", "corner_sample9"]


def test_model_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 1
    assert "model: failed" in capsys.readouterr().out
