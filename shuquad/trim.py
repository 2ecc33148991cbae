"""Production trim: time the default code, search the model, check the code and its neighbours on transistors"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import blocks, counter, model, montecarlo, osc, raw, spice
from .measure import MeasureError, edge_time, frequency, require

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 50e3

# trim codes: T2 coarse, T3 fine with frequency falling as it rises, T1 start margin
T2_CODES = blocks.T2_CODES
T3_CODES = len(blocks.T3_CODES)
T1_CODES = blocks.T1_CODES
T3_EQUAL = blocks.T3_DEFAULT  # R3 = R2 at T3 = 01100 on every T2
DEFAULT_CODE = (blocks.T2_DEFAULT, blocks.T3_DEFAULT, blocks.T1_DEFAULT)
# lowest T3 on each T2 that keeps R3 at least 36 Ru
T3_LOWEST = {0: 0, 1: 0, 2: 7, 3: 13}

# bench clock: a sine, since a pulse's breakpoints would triple a run; under 1 fF its charge stays below
# ngspice's truncation floor, so it adds no time steps
CLOCK_HZ = 1.25e6
CLOCK_OHM = 1e3
CLOCK_FARAD = 1e-15
LSB_PCT = 0.1

# runs from the EN edge at 10 us
EN_EDGE_S = 10e-6
TIMING_S = 1.1e-3
CHECK_S = 1.3e-3
STEADY_S = 0.5e-3
MAX_STEP_S = 200e-9  # a quarter clock period: every clock edge shows on the saved grid
MAX_RUNS = 8
CORES = 2

# what a kept code must show
STARTUP_S = 2e-3
MIN_SWING_VPP = 0.3
CONDITIONS = ((-40, 1.6), (-40, 2.0), (85, 1.6), (85, 2.0))

TIMING_VECTORS = ("v(iout_i)", "v(vcm)", "v(clock)")
CHECK_VECTORS = ("v(iout_i)", "v(iout_q)", "v(vcm)", "v(en)", "v(vdd)", "i(vsup)", "v(clock)")


class TrimError(ValueError):
    """A trim that cannot go on: a code out of range, a model that cannot be searched, no passing code."""


# ---- codes ----

def check_code(t2, t3, t1=None):
    """Fail unless the code lies in the trim's range."""
    if t2 not in T2_CODES:
        raise TrimError(f"T2 = {t2} is outside 0..{T2_CODES[-1]}")
    if not T3_LOWEST[t2] <= t3 < T3_CODES:
        raise TrimError(f"T3 = {t3} is outside {T3_LOWEST[t2]}..{T3_CODES - 1} on T2 = {t2}")
    if t1 is not None and t1 not in T1_CODES:
        raise TrimError(f"T1 = {t1} is outside 0..{T1_CODES[-1]}")


def neighbours(t2, t3):
    """The code and its T3 neighbours within the trim's range, lowest T3 first."""
    check_code(t2, t3)
    return [(t2, code) for code in (t3 - 1, t3, t3 + 1) if T3_LOWEST[t2] <= code < T3_CODES]


def smallest_t1(ok):
    """The smallest T1 for which ok(t1) holds."""
    for t1 in T1_CODES:
        if ok(t1):
            return t1
    raise TrimError(f"no T1 in 0..{T1_CODES[-1]} meets start-up and swing")


# ---- search on the model ----

@dataclass
class Candidate:
    t2: int
    t3: int
    frequency_hz: float
    step_hz: float
    reached: bool


@dataclass
class Search:
    t2: int
    t3: int
    frequency_hz: float
    reached: bool
    candidates: dict
    evaluations: int
    steps: list = field(default_factory=list)


def search(model_hz, target_hz=TARGET_HZ):
    """Binary search of T3 on each T2 of model_hz(t2, t3), a frequency falling as T3 rises.

    Among the T2 settings whose nearest code reaches the target (within half that code's local step), the one
    with T3 nearest the code where R3 equals R2; if none reaches, the code nearest the target.
    """
    values, steps = {}, []

    def evaluate(t2, t3):
        if (t2, t3) not in values:
            value = float(model_hz(t2, t3))
            if not math.isfinite(value) or value <= 0:
                raise TrimError(f"the model gives {value:g} Hz at T2 = {t2}, T3 = {t3}")
            values[t2, t3] = value
            steps.append(f"search: T2 {t2}, T3 {t3:2d} gives {value / 1e3:.4f} kHz")
        return values[t2, t3]

    candidates = {}
    for t2 in T2_CODES:
        low, high = T3_LOWEST[t2], T3_CODES - 1
        frequency_at = lambda code, t2=t2: evaluate(t2, code)
        if frequency_at(low) <= frequency_at(high):
            raise TrimError(f"the model's frequency does not fall with T3 on T2 = {t2}: "
                            f"{frequency_at(low):g} Hz at {low}, {frequency_at(high):g} Hz at {high}")
        t3 = nearest_t3(frequency_at, low, high, target_hz)

        # Local step: towards the target, or inwards at the ends
        towards = t3 + 1 if frequency_at(t3) > target_hz else t3 - 1
        other = towards if low <= towards <= high else 2 * t3 - towards
        step = abs(frequency_at(t3) - frequency_at(other))
        error = abs(frequency_at(t3) - target_hz)
        candidates[t2] = Candidate(t2, t3, frequency_at(t3), step, error <= step / 2)
        steps.append(f"search: T2 {t2} nearest at T3 {t3}, {frequency_at(t3) / 1e3:.4f} kHz, step "
                     f"{step / 1e3:.4f} kHz, {'reaches' if error <= step / 2 else 'misses'} the target")

    reaching = [one for one in candidates.values() if one.reached]
    if reaching:
        best = min(reaching, key=lambda one: (abs(one.t3 - T3_EQUAL), abs(one.frequency_hz - target_hz), one.t2))
    else:
        best = min(candidates.values(), key=lambda one: (abs(one.frequency_hz - target_hz), one.t2))
    steps.append(f"search: T2 {best.t2}, T3 {best.t3} after {len(values)} model evaluations"
                 + ("" if best.reached else ", nearest but outside half a step"))
    return Search(best.t2, best.t3, best.frequency_hz, best.reached, candidates, len(values), steps)


def nearest_t3(frequency_at, low, high, target_hz):
    """The code in low..high nearest target_hz, by bisection of a frequency falling as the code rises."""
    if frequency_at(low) <= target_hz:
        return low
    if frequency_at(high) >= target_hz:
        return high
    above, below = low, high
    while below - above > 1:
        middle = (above + below) // 2
        if frequency_at(middle) >= target_hz:
            above = middle
        else:
            below = middle
    return min((above, below), key=lambda code: abs(frequency_at(code) - target_hz))


# ---- transistor runs ----

def deck(header, netlist, code, stop_s, vectors, name):
    """The macro at a code with the bench clock, from the EN edge at 10 us, writing name.raw."""
    t2, t3, t1 = code
    check_code(t2, t3, t1)
    saved = " ".join(vectors)
    return "\n".join([
        f"* shuquad trim: T2 = {t2}, T3 = {t3}, T1 = {t1} with the bench clock",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells" / "shuquad.spice"}"',
        f".param en0=0 ten={EN_EDGE_S:g}",
        f'.include "{ROOT / "benches" / "macro.spice"}"',
        f".param t2code={t2} t3code={t3} t1code={t1}",
        "",
        "* bench clock through its source resistance into a small capacitance",
        f"Vclock clocksrc 0 sin({{vdd/2}} {{vdd/2}} {CLOCK_HZ:g})",
        f"Rclock clocksrc clock {CLOCK_OHM:g}",
        f"Cclock clock 0 {CLOCK_FARAD:g}",
        "",
        ".control",
        "set num_threads=1",
        f"save {saved}",
        f"tran {MAX_STEP_S:g} {stop_s:g} 0 {MAX_STEP_S:g}",
        f"write {name}.raw {saved}",
        ".endc",
        ".end",
        "",
    ])


def simulate(folder, name, text):
    """Run a deck in its own sub-folder and return the last plot of its raw file."""
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    spice.run(where, name, text, ())
    return raw.last_plot(where / f"{name}.raw")


def timed(plot):
    """Counter reading of IOUT_I with a gate of LSB_PCT closing as late as the run allows."""
    require(plot, ("time", "v(iout_i)", "v(vcm)", "v(clock)"))
    time = plot["time"]
    stop = float(time[-1])
    output = plot["v(iout_i)"] - plot["v(vcm)"]
    rough = frequency(time, output, stop / 2, stop)
    periods = counter.periods_for(rough, CLOCK_HZ, LSB_PCT)
    start = stop - (periods + 1.5) / rough
    if start < EN_EDGE_S:
        raise counter.CounterError(f"a gate of {periods} periods at {rough / 1e3:.3f} kHz does not fit the run")
    return counter.count(time, plot["v(clock)"], output, CLOCK_HZ, periods, start)


@dataclass
class Check:
    code: tuple
    count: counter.Count
    values: dict
    withheld: str

    @property
    def passes(self):
        """Started within the run (and so within STARTUP_S) with both outputs of full swing.

        The run is CHECK_S long and its figures come from its last STEADY_S, so a part must settle by about
        0.8 ms here: stricter than the specification's 2 ms, which the model's choice of T1 applies.
        """
        if self.withheld is not None:
            return False
        swing = min(self.values["amp_i_mvpp"], self.values["amp_q_mvpp"]) / 1e3
        return swing >= MIN_SWING_VPP and self.values["startup_ms"] <= 1e3 * STARTUP_S

    @property
    def frequency_hz(self):
        return None if self.count is None else self.count.frequency_hz

    @property
    def swing_vpp(self):
        """(IOUT_I, IOUT_Q) peak to peak in V."""
        return self.values["amp_i_mvpp"] / 1e3, self.values["amp_q_mvpp"] / 1e3

    @property
    def error_pct(self):
        return error_pct(self.frequency_hz)

    @property
    def text(self):
        state = "passes" if self.passes else f"fails ({self.withheld or 'swing below 300 mVpp'})"
        return f"{self.count if self.count is not None else 'no counter reading'}, {state}"


def error_pct(frequency_hz):
    """|f - 50 kHz| in %; a run the counter did not read is infinitely far."""
    return math.inf if frequency_hz is None else 100 * abs(frequency_hz - TARGET_HZ) / TARGET_HZ


def checked(code, plot):
    """Counter frequency, start-up, swing and THD of a check run."""
    require(plot, ("time",) + CHECK_VECTORS)
    time = plot["time"]
    started = edge_time(time, plot["v(en)"], float(plot["v(vdd)"][-1]) / 2)
    try:
        values, withheld = osc.steady_figures(plot, started, steady_s=STEADY_S)
    except MeasureError as error:
        return Check(code, None, {}, f"no steady oscillation: {error}")
    try:
        count = timed(plot)
    except counter.CounterError as error:
        count, withheld = None, f"the counter did not read it: {error}"
    return Check(code, count, values, withheld)


class Bench:
    """Transistor runs of the macro in one folder, two at a time, at most MAX_RUNS."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.runs = 0

    def _claim(self, count):
        if self.runs + count > MAX_RUNS:
            raise TrimError(f"the trim needs more than {MAX_RUNS} transistor runs")
        self.runs += count

    def timing(self, code):
        self._claim(1)
        name = "timing_" + label(code)
        print(f"trim: timing {describe(code)} on transistors, {1e3 * TIMING_S:g} ms", flush=True)
        plot = simulate(self.folder, name, deck(self.header, self.netlist, code, TIMING_S, TIMING_VECTORS, name))
        return timed(plot)

    def check(self, codes):
        self._claim(len(codes))

        def one(code):
            name = "check_" + label(code)
            # one write a line: two threads print here
            print(f"trim: checking {describe(code)} on transistors, {1e3 * CHECK_S:g} ms\n", end="", flush=True)
            plot = simulate(self.folder, name, deck(self.header, self.netlist, code, CHECK_S, CHECK_VECTORS, name))
            return checked(code, plot)

        with ThreadPoolExecutor(CORES) as pool:
            return list(pool.map(one, codes))


def label(code):
    return "t2code{}_t3code{}_t1code{}".format(*code)


def describe(code):
    return "T2 {}, T3 {}, T1 {}".format(*code)


# ---- the trim ----

def start_code():
    """The fixture's default code, unless the corner sets t2code, t3code or t1code."""
    code = []
    for name, default in zip(("T2CODE", "T3CODE", "T1CODE"), DEFAULT_CODE):
        text = os.environ.get(f"SIGNOFF_{name}", "").strip()
        if text and not re.fullmatch(r"-?\d+(\.0*)?", text):
            raise TrimError(f"SIGNOFF_{name} = {text!r} is not a code")
        code.append(int(float(text)) if text else default)
    check_code(*code)
    return tuple(code)


def build(folder, header, netlist, temp, vdd):
    """The model at the corner, or at its process moved to temp and vdd, in its own sub-folder."""
    where = Path(folder) / ("model" if temp is None else f"model_{temp:+d}c_{vdd:g}v")
    where.mkdir(parents=True, exist_ok=True)
    print(f"trim: model at {'the corner' if temp is None else f'{temp:+d} C, {vdd:g} V'}", flush=True)
    return model.build(where, header, netlist, temp=temp, vdd=vdd)


def corner_condition():
    """(temperature, supply) of the corner, from signoff's variables."""
    try:
        return float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise TrimError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def start_ok(macros, t2, t3, quiet=False):
    """ok(t1) of smallest_t1: start-up within STARTUP_S and both outputs of full swing under every condition."""

    def ok(t1):
        for condition, macro in macros.items():
            steady = macro.steady(t2, t3, t1)
            if not (steady.startup_s <= STARTUP_S and min(steady.amp_i_vpp, steady.amp_q_vpp) >= MIN_SWING_VPP):
                if not quiet:
                    print(f"trim: model at T1 {t1}, {condition}: start-up {1e3 * steady.startup_s:.3g} ms, "
                          f"{1e3 * steady.amp_i_vpp:.0f} / {1e3 * steady.amp_q_vpp:.0f} mVpp, not enough", flush=True)
                return False
        return True

    return ok


def worst_swing(measured_i, measured_q, macros, code):
    """The part's smaller output over the conditions: its measured swing times the model's ratio to the corner.

    The model carries the part from the tester's corner to the ends of temperature and supply; the part's own
    mismatch stays in the measured swing. Returns (swing in V, worst start-up in s, the condition).
    """
    at_corner = macros["corner"].steady(*code)
    if min(at_corner.amp_i_vpp, at_corner.amp_q_vpp) <= 0:
        return 0.0, math.inf, "corner"
    worst = (math.inf, 0.0, "corner")
    for condition, macro in macros.items():
        steady = macro.steady(*code)
        swing = min(measured_i * steady.amp_i_vpp / at_corner.amp_i_vpp,
                    measured_q * steady.amp_q_vpp / at_corner.amp_q_vpp)
        worst = (min(worst[0], swing), max(worst[1], steady.startup_s),
                 condition if swing < worst[0] else worst[2])
    return worst


def may_hold(measured_i, measured_q, macros, code, lower):
    """Whether T1 one lower can hold: this run's swing moved to lower by the model, then carried over the range."""
    here, there = macros["corner"].steady(*code), macros["corner"].steady(*lower)
    if min(there.amp_i_vpp, there.amp_q_vpp) <= 0:
        return False
    estimate_i = measured_i * there.amp_i_vpp / here.amp_i_vpp
    estimate_q = measured_q * there.amp_q_vpp / here.amp_q_vpp
    swing, startup, _ = worst_swing(estimate_i, estimate_q, macros, lower)
    return min(estimate_i, estimate_q) >= MIN_SWING_VPP and swing >= MIN_SWING_VPP and startup <= STARTUP_S


def holds_over_range(reading, macros, say):
    """A run's swing and start-up carried over temperature and supply by the model."""
    swing, startup, condition = worst_swing(*reading.swing_vpp, macros, reading.code)
    say(f"trim: {describe(reading.code)} carried by the model: {1e3 * swing:.0f} mVpp at worst ({condition}), "
        f"start-up within {1e3 * startup:.3g} ms")
    return swing >= MIN_SWING_VPP and startup <= STARTUP_S


def settle(check, runs, macros, found, t1, say):
    """From the model's code to the kept run: three checks, the walk onward, T1 up until the part holds here and
    over the range, then T1 down while the model lets a lower code hold and runs remain.

    check(codes) runs codes (on transistors, or on a model's part) and returns their readings, each with .code,
    .frequency_hz (None where the counter did not read it), .error_pct, .passes and .swing_vpp; runs() counts
    the runs so far. The production trim and the Monte Carlo's tester both go through here.
    """
    ran = set()

    def run(codes):
        readings = check(codes)
        for reading in readings:
            say(f"trim: {describe(reading.code)}: {reading.text}")
        ran.update(reading.code for reading in readings)
        return readings

    # Check the code and its neighbours; keep the nearest in frequency
    checks = run([(t2, t3, t1) for t2, t3 in neighbours(found.t2, found.t3)])
    kept = min(checks, key=lambda one: one.error_pct)
    if not math.isfinite(kept.error_pct):
        raise TrimError("no checked code oscillates: the counter never triggered")

    # Walk on while the kept code is the last checked towards the target and runs remain
    # The model is scaled at the default code only, so on another T2 it can be off by more than a step.
    while runs() < MAX_RUNS:
        t2, t3, t1 = kept.code
        onward = (t2, t3 - 1 if kept.frequency_hz < TARGET_HZ else t3 + 1, t1)
        if not T3_LOWEST[t2] <= onward[1] < T3_CODES or any(code[:2] == onward[:2] for code in ran):
            break
        reading = run([onward])[0]
        if not reading.error_pct < kept.error_pct:
            break
        kept = reading

    # Raise T1 at the kept code until it starts with full swing, here and, by the model, over the range
    while not (kept.passes and holds_over_range(kept, macros, say)):
        t2, t3, t1 = kept.code
        if t1 + 1 not in T1_CODES:
            raise TrimError(f"{describe(kept.code)} does not start with full swing and T1 is at its top")
        kept = run([(t2, t3, t1 + 1)])[0]

    # Step T1 down while the lower code still holds and runs remain: the smallest T1 on transistors; a code
    # that the model, carried from this run, already puts under 300 mVpp somewhere in the range is not run
    while runs() < MAX_RUNS and kept.code[2] > T1_CODES[0]:
        t2, t3, t1 = kept.code
        if (t2, t3, t1 - 1) in ran or not may_hold(*kept.swing_vpp, macros, kept.code, (t2, t3, t1 - 1)):
            break
        lower = run([(t2, t3, t1 - 1)])[0]
        if not (lower.passes and holds_over_range(lower, macros, say)):
            break
        kept = lower
    return kept


def say(line):
    """One write a line: the checks run on two threads."""
    print(line + "\n", end="", flush=True)


def trim():
    """The whole trim at the corner; returns the figures to print."""
    folder, header, netlist = spice.signoff_files()
    code = start_code()
    bench = Bench(folder, header, netlist)

    # Time the default code and scale the model to it
    timing = bench.timing(code)
    print(f"trim: {describe(code)} times {timing}", flush=True)
    corner = build(folder, header, netlist, None, None)
    modelled = corner.frequency_hz(*code)
    if not math.isfinite(modelled) or modelled <= 0:
        raise TrimError(f"the model gives {modelled:g} Hz at {describe(code)}")
    scale = timing.frequency_hz / modelled
    corner = corner.scaled(scale)
    print(f"trim: model scaled by {scale:.5f} to the timed frequency", flush=True)

    # Search T2 and T3, then T1 on the model over temperature and supply
    found = search(lambda t2, t3: corner.frequency_hz(t2, t3, code[2]))
    for line in found.steps:
        print(f"trim: {line}", flush=True)
    macros = {"corner": corner}
    for temp, vdd in CONDITIONS:
        # a condition that is the corner itself is the corner's model
        if (temp, vdd) == corner_condition():
            continue
        macros[f"{temp:+d} C, {vdd:g} V"] = build(folder, header, netlist, temp, vdd).scaled(scale)
    t1 = smallest_t1(start_ok(macros, found.t2, found.t3))
    print(f"trim: model picks T1 {t1} at T2 {found.t2}, T3 {found.t3}", flush=True)

    # Check on transistors, two at a time, and settle on a code and T1
    kept = settle(bench.check, lambda: bench.runs, macros, found, t1, say)

    values = {
        "freq_err_pct": kept.error_pct,
        "t2code": kept.code[0],
        "t3code": kept.code[1],
        "t1code": kept.code[2],
        "f_khz": kept.count.frequency_hz / 1e3,
        "counter_lsb_pct": kept.count.lsb_pct,
        "model_scale": scale,
        "startup_ms": kept.values["startup_ms"],
        "amp_i_mvpp": kept.values["amp_i_mvpp"],
        "amp_q_mvpp": kept.values["amp_q_mvpp"],
        "thd_i_pct": kept.values["thd_i_pct"],
        "thd_q_pct": kept.values["thd_q_pct"],
    }
    print(f"trim: kept {describe(kept.code)} after {bench.runs} transistor runs", flush=True)

    # Yield on the model, about the typical corner only: the centre of the process spread
    if montecarlo.at_centre():
        spread = montecarlo.sigmas(macros["corner"], montecarlo.samples(folder / "samples", header, netlist,
                                                                         montecarlo.SHORT_SAMPLES))
        # the model's THD is the limiter's alone: scale it to what the kept part measured on transistors
        modelled = macros["corner"].steady(*kept.code)
        if not (modelled.thd_i_pct > 0 and modelled.thd_q_pct > 0):
            raise TrimError(f"the model gives no THD at {describe(kept.code)} to scale the yield's THD by")
        thd_scale = (kept.values["thd_i_pct"] / modelled.thd_i_pct, kept.values["thd_q_pct"] / modelled.thd_q_pct)
        print(f"trim: yield's THD scaled by {thd_scale[0]:.3g} (I) and {thd_scale[1]:.3g} (Q) to the kept part",
              flush=True)
        values.update(montecarlo.run(macros, spread, montecarlo.SHORT_PARTS, record=folder / "parts.csv",
                                     thd_scale=thd_scale))
    else:
        print("trim: yield is drawn about the typical corner only", flush=True)
    return values


def main():
    return spice.command("trim", trim)


if __name__ == "__main__":
    sys.exit(main())
