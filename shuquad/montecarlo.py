"""Monte Carlo on the model: parts drawn from the kit's spread, each trimmed as at the tester"""

import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model, spice, trim

# the specification's rows that a part must meet (target, start-up and swing are the trim's own)
TOLERANCE_PCT = 1.0
MAX_THD_PCT = 1.0

# process spread of the passives: the kit's res and cap corners taken as +-3 sigma
# (res_high_po +13.8 % / -14.8 %, cap_mim_m3_1 +11.5 % / -11 %)
PROCESS_SIGMA = {"r_global": (0.138 + 0.148) / 6, "c_global": (0.115 + 0.11) / 6}
# the typical corner at the tester's conditions: the centre of the process spread
CENTRE = ("tt", 27.0, 1.8)
# CI's short run inside the trim bench, and the longer record (make yield)
SHORT_SAMPLES, SHORT_PARTS = 4, 1000
LONG_SAMPLES, LONG_PARTS = 8, 10000
SEED = 1
# the conveyor ports that act in the macro: conveyor 1 drives A, B and IOUT_I; conveyor 2 drives A and IOUT_Q
PORTS = {1: ("zp1", "zp2", "zp3"), 2: ("zn", "zp3")}


def deviations(nominal, sample):
    """Relative deviation of each drawn parameter of a mismatch sample from the nominal macro."""
    omega0, _, _ = nominal.crossing(model.T2_DEFAULT, model.T3_DEFAULT, model.T1_DEFAULT)

    def at(values):
        return complex(np.interp(omega0, nominal.omega, values.real) + 1j * np.interp(omega0, nominal.omega, values.imag))

    found = {}
    # arrays: resistance ratio at the default code
    for kind, name in (("r1", f"r1_{model.T2_DEFAULT}_{model.T1_DEFAULT}"), ("r2", f"r2_{model.T2_DEFAULT}"),
                       ("r3", f"r3_{model.T2_DEFAULT}_{model.T3_DEFAULT}")):
        found[kind] = sample.r_ohm(name) / nominal.r_ohm(name) - 1
    # tank capacitances at A and B
    for net, key in (("A", "c_a"), ("B", "c_b")):
        found[key] = at(sample.top[net]).imag / at(nominal.top[net]).imag - 1
    # conveyors: follower gain and each acting copy
    for number in (1, 2):
        found[f"beta_{number}"] = abs(at(getattr(sample, f"c{number}").beta)) / abs(at(getattr(nominal, f"c{number}").beta)) - 1
        for port in PORTS[number]:
            found[f"alpha_{number}_{port}"] = (abs(at(getattr(sample, f"c{number}").alpha[port]))
                                               / abs(at(getattr(nominal, f"c{number}").alpha[port])) - 1)
    # limiter: saturation current, and the knee as that current over the small-signal conductance
    t2 = model.T2_DEFAULT
    current = np.ptp(sample.lim_i[t2]) / np.ptp(nominal.lim_i[t2])
    slope = sample.limiter_conductance(t2, 1e-3) / nominal.limiter_conductance(t2, 1e-3)
    found["lim_current"] = current - 1
    found["lim_knee"] = current / slope - 1
    found["v_kick"] = sample.v_kick / nominal.v_kick - 1
    return found


def sigmas(nominal, samples):
    """RMS deviation of each parameter over the mismatch samples (their nominal is the mismatch-free macro),
    with the passives' process spread added."""
    if len(samples) < 2:
        raise ValueError(f"{len(samples)} mismatch samples: at least 2 are needed for a spread")
    rows = [deviations(nominal, sample) for sample in samples]
    spread = {name: math.sqrt(sum(row[name] ** 2 for row in rows) / len(rows)) for name in rows[0]}
    spread.update(PROCESS_SIGMA)
    return spread


@dataclass
class Reading:
    """A model part at one code as the trim reads a transistor run (the interface of trim.Check)."""
    code: tuple
    frequency_hz: float
    steady: object  # model.Steady of the part at this code

    @property
    def error_pct(self):
        return trim.error_pct(self.frequency_hz)

    @property
    def swing_vpp(self):
        return self.steady.amp_i_vpp, self.steady.amp_q_vpp

    @property
    def passes(self):
        return (self.steady.startup_s <= trim.STARTUP_S
                and min(self.swing_vpp) >= trim.MIN_SWING_VPP)

    @property
    def text(self):
        return f"{self.frequency_hz / 1e3:.4f} kHz on the model, {'passes' if self.passes else 'fails'}"


@dataclass
class Part:
    """One drawn part after its trim: its worst start-up, smaller swing and larger THD over the conditions."""
    code: tuple
    error_pct: float
    startup_s: float
    amp_vpp: float
    thd_pct: float
    reason: str = ""

    @property
    def trims(self):
        return self.error_pct <= TOLERANCE_PCT

    @property
    def starts(self):
        return self.startup_s <= trim.STARTUP_S

    @property
    def swings(self):
        return self.amp_vpp >= trim.MIN_SWING_VPP

    @property
    def clean(self):
        return self.thd_pct <= MAX_THD_PCT


class Tester:
    """The production trim with the model's parts standing in for the transistors.

    It follows trim.trim step for step: the timed default code (the counter's +-1 count drawn on every reading),
    the search on the scaled nominal model, T1 from the model over the range, three checks and the walk onward
    in frequency, T1 raised until the part's swing carried over the range holds and stepped down while it still
    does, at most trim.MAX_RUNS readings. A part the trim would stop on is a reject, with its reason.
    """

    def __init__(self, macros, generator=None, lsb_pct=None, thd_scale=(1.0, 1.0)):
        self.macros = macros
        self.nominal = macros["corner"]
        self.default_hz = self.nominal.frequency_hz(*trim.DEFAULT_CODE)
        self.generator = np.random.default_rng(SEED) if generator is None else generator
        self.lsb, self.thd_scale = (trim.LSB_PCT if lsb_pct is None else lsb_pct) / 100, thd_scale
        self._t1 = {}

    def model_t1(self, t2, t3):
        """T1 that the trim picks on the model: the same for every part at a code (scaling moves frequency only)."""
        if (t2, t3) not in self._t1:
            self._t1[t2, t3] = trim.smallest_t1(trim.start_ok(self.macros, t2, t3, quiet=True))
        return self._t1[t2, t3]

    def part(self, draw):
        """Trim one part; a part the trim would stop on comes back as a reject (Part.reason)."""
        try:
            return self._trim(draw)
        except (trim.TrimError, model.ModelError) as error:
            return Part((-1, -1, -1), math.inf, math.inf, 0.0, math.inf, reason=str(error))

    def _trim(self, draw):
        part = {name: macro.perturbed(draw) for name, macro in self.macros.items()}
        readings = []

        def check(codes):
            """The part at each code as a transistor run would read it: the counter's +-1 count drawn."""
            for code in codes:
                if len(readings) == trim.MAX_RUNS:
                    raise trim.TrimError(f"the trim needs more than {trim.MAX_RUNS} transistor runs")
                steady = part["corner"].steady(*code)
                readings.append(Reading(code, steady.frequency_hz * (1 + self.lsb * self.generator.uniform(-1, 1)),
                                        steady))
            return readings[-len(codes):]

        timed = check([trim.DEFAULT_CODE])[0].frequency_hz
        scaled = self.nominal.scaled(timed / self.default_hz)
        found = trim.search(lambda t2, t3: scaled.frequency_hz(t2, t3, trim.DEFAULT_CODE[2]))
        kept = trim.settle(check, lambda: len(readings), self.macros, found, self.model_t1(found.t2, found.t3),
                           lambda line: None).code

        # the part as built, at the tester's corner and over temperature and supply
        error = trim.error_pct(part["corner"].frequency_hz(*kept))
        startup, swing, thd = 0.0, math.inf, 0.0
        for macro in part.values():
            steady = macro.steady(*kept)
            startup = max(startup, steady.startup_s)
            swing = min(swing, steady.amp_i_vpp, steady.amp_q_vpp)
            thd = (max(thd, steady.thd_i_pct * self.thd_scale[0], steady.thd_q_pct * self.thd_scale[1])
                   if swing > 0 else math.inf)
        return Part(kept, error, startup, swing, thd)


def run(macros, spread, parts, seed=SEED, record=None, thd_scale=(1.0, 1.0)):
    """Draw parts with a fixed seed, trim each; return the shares in % (and write each part to record, a CSV).

    thd_scale multiplies the model's THD of I and Q (the limiter's harmonics alone), so that the part at the
    nominal draw reads the THD measured on transistors at its trimmed code.
    """
    if parts < 1:
        raise ValueError(f"{parts} parts: at least one is needed")
    generator = np.random.default_rng(seed)
    names = sorted(spread)
    tester = Tester(macros, generator, thd_scale=thd_scale)
    results = []
    for _ in range(parts):
        draw = {name: float(generator.normal(0, spread[name])) for name in names}
        results.append((draw, tester.part(draw)))
    if record is not None:
        with open(record, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["t2code", "t3code", "t1code", "error_pct", "startup_ms", "amp_mvpp", "thd_pct", "reject"]
                            + names)
            for draw, part in results:
                writer.writerow(list(part.code) + [f"{part.error_pct:.4f}", f"{1e3 * part.startup_s:.4f}",
                                                   f"{1e3 * part.amp_vpp:.2f}", f"{part.thd_pct:.4f}", part.reason]
                                + [f"{draw[name]:.5f}" for name in names])
    checked = [part for _, part in results]
    rejects = [part.reason for part in checked if part.reason]
    for reason in sorted(set(rejects)):
        print(f"yield: {rejects.count(reason)} parts rejected by the trim: {reason}", flush=True)

    def share(test):
        return 100 * sum(map(test, checked)) / len(checked)

    return {
        "yield_parts": len(checked),
        "yield_rejected_pct": 100 * len(rejects) / len(checked),
        "yield_trim_pct": share(lambda part: part.trims),
        "yield_start_pct": share(lambda part: part.starts),
        "yield_amp_pct": share(lambda part: part.swings),
        "yield_thd_pct": share(lambda part: part.clean),
        "yield_pct": share(lambda part: part.trims and part.starts and part.swings and part.clean),
        "yield_worst_error_pct": max(part.error_pct for part in checked if not part.reason) if len(rejects) < len(checked)
        else math.inf,
    }


def samples(folder, header, netlist, count):
    """The model at mismatch samples 1..count of the corner (fixed seeds)."""
    return [model.build(Path(folder), header, netlist, seed=seed) for seed in range(1, count + 1)]


def at_centre():
    """True at the typical process, 27 C and 1.8 V (signoff's corner variables)."""
    try:
        return (os.environ["SIGNOFF_PROCESS"], float(os.environ["SIGNOFF_TEMP"]),
                float(os.environ["SIGNOFF_VDD"])) == CENTRE
    except KeyError as missing:
        raise spice.SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None


def long_record():
    """The longer record: the model at the corner and over temperature and supply, LONG_SAMPLES mismatch
    samples, LONG_PARTS parts; the parts in parts.csv."""
    folder, header, netlist = spice.signoff_files()
    macros = {"corner": model.build(folder / "model", header, netlist)}
    for temp, vdd in trim.CONDITIONS:
        macros[f"{temp:+d} C, {vdd:g} V"] = model.build(folder / "model", header, netlist, temp=temp, vdd=vdd)
    spread = sigmas(macros["corner"], samples(folder / "samples", header, netlist, LONG_SAMPLES))
    for name, value in sorted(spread.items()):
        print(f"yield: sigma of {name} {100 * value:.3f} %", flush=True)
    print("yield: THD here is the model's, the limiter's harmonics alone (no transistor run to scale it to)",
          flush=True)
    values = run(macros, spread, LONG_PARTS, record=folder / "parts.csv")
    return values


def main():
    return spice.command("yield", long_record)


if __name__ == "__main__":
    sys.exit(main())
