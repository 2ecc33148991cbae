import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from shuquad import spice, trim
from shuquad.trim import TrimError, neighbours, search, smallest_t1
from signals import osc_plot

CASES = Path(__file__).parent / "cases"
COARSE = (0.80, 1.0, 1.17, 1.36)


def law(base_hz):
    """f = base x coarse(T2) x sqrt(48 / (36 + T3)): R3 of 36 + T3 units, equal to R2 at T3 = 12."""
    return lambda t2, t3: base_hz * COARSE[t2] * math.sqrt(48 / (36 + t3))


def counted(model_hz):
    calls = []

    def wrapped(t2, t3):
        calls.append((t2, t3))
        return model_hz(t2, t3)

    return wrapped, calls


def scan(model_hz, target=50e3):
    """Every allowed code, for the answer a search must give."""
    nearest = {}
    for t2 in trim.T2_CODES:
        codes = range(trim.T3_LOWEST[t2], trim.T3_CODES)
        t3 = min(codes, key=lambda code: abs(model_hz(t2, code) - target))
        towards = t3 + 1 if model_hz(t2, t3) > target else t3 - 1
        other = towards if towards in codes else 2 * t3 - towards
        reached = abs(model_hz(t2, t3) - target) <= abs(model_hz(t2, t3) - model_hz(t2, other)) / 2
        nearest[t2] = (t3, reached)
    reaching = [t2 for t2, (t3, reached) in nearest.items() if reached]
    if reaching:
        t2 = min(reaching, key=lambda t2: (abs(nearest[t2][0] - 12), abs(model_hz(t2, nearest[t2][0]) - target), t2))
    else:
        t2 = min(nearest, key=lambda t2: (abs(model_hz(t2, nearest[t2][0]) - target), t2))
    return t2, nearest[t2][0]


# ---- search ----

def test_nominal_part_keeps_the_default_code():
    model_hz, calls = counted(law(50e3))
    found = search(model_hz)
    assert (found.t2, found.t3) == (1, 12)
    assert found.reached and found.frequency_hz == pytest.approx(50e3)
    assert found.candidates[2].reached and found.candidates[2].t3 == 30
    assert not found.candidates[0].reached and not found.candidates[3].reached
    assert found.evaluations == len(set(calls)) <= 4 * 10


def test_of_two_reaching_settings_the_one_with_t3_nearest_twelve():
    found = search(law(45e3))
    assert found.candidates[1].reached and found.candidates[1].t3 == 3
    assert found.candidates[2].reached and found.candidates[2].t3 == 17
    assert (found.t2, found.t3) == (2, 17)


def test_slow_part_takes_the_lowest_allowed_code_of_the_fastest_setting():
    found = search(law(25e3))
    assert not found.reached
    assert (found.t2, found.t3) == (3, 13)


def test_fast_part_takes_the_top_code_of_the_slowest_setting():
    found = search(law(90e3))
    assert not found.reached
    assert (found.t2, found.t3) == (0, 31)


def test_random_monotonic_models_match_a_scan_and_stay_allowed():
    generator = np.random.default_rng(7)
    for _ in range(200):
        steps = generator.uniform(0.002, 0.03, size=(4, trim.T3_CODES))
        tops = generator.uniform(30e3, 90e3) * np.array(COARSE)
        table = tops[:, None] * np.cumprod(1 - steps, axis=1)
        model_hz, calls = counted(lambda t2, t3: float(table[t2, t3]))
        found = search(model_hz)
        assert (found.t2, found.t3) == scan(lambda t2, t3: float(table[t2, t3]))
        assert found.t3 >= trim.T3_LOWEST[found.t2]
        assert all(t3 >= trim.T3_LOWEST[t2] for t2, t3 in calls)
        for t2 in trim.T2_CODES:
            assert len({t3 for one, t3 in calls if one == t2}) <= 2 * 5


def test_rising_model_is_refused():
    with pytest.raises(TrimError, match="does not fall"):
        search(lambda t2, t3: 40e3 + 1e3 * t3)


def test_nan_model_is_refused():
    with pytest.raises(TrimError, match="nan"):
        search(lambda t2, t3: math.nan)


# ---- codes ----

def test_neighbours_inside_and_at_the_edges():
    assert neighbours(1, 12) == [(1, 11), (1, 12), (1, 13)]
    assert neighbours(0, 0) == [(0, 0), (0, 1)]
    assert neighbours(1, 31) == [(1, 30), (1, 31)]
    assert neighbours(2, 7) == [(2, 7), (2, 8)]
    assert neighbours(3, 13) == [(3, 13), (3, 14)]


@pytest.mark.parametrize("code", [(3, 12), (2, 6), (4, 0), (1, 32), (0, -1)])
def test_neighbours_of_a_code_out_of_range_raise(code):
    with pytest.raises(TrimError, match="outside"):
        neighbours(*code)


def test_smallest_t1():
    seen = []
    assert smallest_t1(lambda t1: seen.append(t1) or t1 >= 3) == 3
    assert seen == [0, 1, 2, 3]
    assert smallest_t1(lambda t1: True) == 0
    with pytest.raises(TrimError, match="no T1"):
        smallest_t1(lambda t1: False)


def test_deck_sets_the_code_after_the_fixture():
    text = trim.deck("/h.spice", "/n.spice", (2, 9, 4), 1e-3, trim.TIMING_VECTORS, "timing")
    assert text.index("macro.spice") < text.index(".param t2code=2 t3code=9 t1code=4")
    assert "set num_threads=1" in text and "write timing.raw v(iout_i) v(vcm) v(clock)" in text
    with pytest.raises(TrimError):
        trim.deck("/h.spice", "/n.spice", (3, 2, 4), 1e-3, trim.TIMING_VECTORS, "timing")


# ---- main, with a fake model and synthetic transistor runs ----

class FakeMacro:
    """The model's interface on law(base): start-up and swing grow with T1."""

    def __init__(self, base_hz, lowest_t1=2):
        self.base_hz, self.lowest_t1 = base_hz, lowest_t1

    def frequency_hz(self, t2, t3, t1):
        return law(self.base_hz)(t2, t3)

    def steady(self, t2, t3, t1):
        started = t1 >= self.lowest_t1
        return SimpleNamespace(frequency_hz=self.frequency_hz(t2, t3, t1),
                               startup_s=0.5e-3 if started else math.inf,
                               amp_i_vpp=0.35 + 0.02 * t1 if started else 0.0,
                               amp_q_vpp=0.36 + 0.02 * t1 if started else 0.0,
                               thd_i_pct=0.5, thd_q_pct=0.4)

    def scaled(self, factor):
        return FakeMacro(self.base_hz * factor, self.lowest_t1)


class FakeModel:
    class ModelError(ValueError):
        pass

    def __init__(self, base_hz=48e3, hot_lowest_t1=3, fail=False):
        self.base_hz, self.hot_lowest_t1, self.fail, self.builds = base_hz, hot_lowest_t1, fail, []

    def build(self, folder, header, netlist, temp=None, vdd=None):
        self.builds.append((temp, vdd))
        if self.fail:
            raise self.ModelError("r2_array: ngspice failed")
        return FakeMacro(self.base_hz, self.hot_lowest_t1 if temp == 85 else 2)


def synthetic_plot(frequency_hz, stop_s, swing_vpp=0.45, step=1e-7):
    time = np.arange(0, stop_s + step / 2, step)
    envelope = np.clip((time - 20e-6) / 0.2e-3, 0, 1) * swing_vpp / 2
    phase = 2 * np.pi * frequency_hz * time
    plot = osc_plot(envelope * np.sin(phase), envelope * np.sin(phase - np.pi / 2), time)
    plot["v(clock)"] = 0.9 * (1 + np.sin(2 * np.pi * trim.CLOCK_HZ * time))
    return plot


class FakeBench:
    """Transistors 3 % faster than the model's law at the default code, R3's unit slope times its steps."""

    def __init__(self, low_t1=0, slope=1.0):
        self.low_t1, self.slope, self.names = low_t1, slope, []

    def frequency_hz(self, t2, t3):
        return 1.03 * 50e3 * COARSE[t2] * math.sqrt(48 / (48 + self.slope * (t3 - 12)))

    def __call__(self, folder, name, text):
        self.names.append(name)
        code = tuple(int(piece.split("_")[0]) for piece in name.split("code")[1:])
        stop = trim.TIMING_S if name.startswith("timing") else trim.CHECK_S
        swing = 0.25 if code[2] < self.low_t1 else 0.45
        return synthetic_plot(self.frequency_hz(code[0], code[1]), stop, swing)


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    for name in ("SIGNOFF_T2CODE", "SIGNOFF_T3CODE", "SIGNOFF_T1CODE"):
        monkeypatch.delenv(name, raising=False)
    # a slow corner: the yield is drawn about the typical corner only
    for name, value in (("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_TEMP", "85"), ("SIGNOFF_VDD", "1.6")):
        monkeypatch.setenv(name, value)
    return tmp_path


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line
            and not line.startswith("trim:")}


def test_main_trims_a_fast_part(signoff_env, monkeypatch, capsys):
    fake, bench = FakeModel(), FakeBench()
    monkeypatch.setattr(trim, "model", fake)
    monkeypatch.setattr(trim, "simulate", bench)
    assert trim.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["freq_err_pct"] <= 1.0
    assert values["f_khz"] == pytest.approx(50, abs=0.5)
    assert values["model_scale"] == pytest.approx(1.03 * 50 / 48, rel=2e-3)
    assert (values["t2code"], values["t1code"]) == (1, 3)
    assert values["t3code"] in (14, 15)
    assert values["counter_lsb_pct"] <= 0.1
    assert values["amp_i_mvpp"] == pytest.approx(450, rel=0.02)
    # the corner is 85 C, 1.6 V: that condition is the corner's own model
    assert fake.builds == [(None, None), (-40, 1.6), (-40, 2.0), (85, 2.0)]
    # timing and three checks; T1 one lower is not run, as the model carries it under 300 mVpp
    assert bench.names[0] == "timing_t2code1_t3code12_t1code5" and len(bench.names) == 4


def test_main_walks_on_when_the_model_is_off_by_more_than_a_step(signoff_env, monkeypatch, capsys):
    bench = FakeBench(slope=2.0)
    monkeypatch.setattr(trim, "model", FakeModel())
    monkeypatch.setattr(trim, "simulate", bench)
    assert trim.main() == 0
    values = figures(capsys.readouterr().out)
    assert (values["t2code"], values["t3code"]) == (1, 13)
    assert values["f_khz"] == pytest.approx(bench.frequency_hz(1, 13) / 1e3, rel=1e-3)
    assert bench.names[-1] == "check_t2code1_t3code13_t1code3" and len(bench.names) == 5


def test_main_raises_t1_on_transistors(signoff_env, monkeypatch, capsys):
    bench = FakeBench(low_t1=5)
    monkeypatch.setattr(trim, "model", FakeModel())
    monkeypatch.setattr(trim, "simulate", bench)
    assert trim.main() == 0
    values = figures(capsys.readouterr().out)
    assert values["t1code"] == 5
    assert len(bench.names) == 6


def test_main_stops_at_eight_runs(signoff_env, monkeypatch, capsys):
    bench = FakeBench(low_t1=8)
    monkeypatch.setattr(trim, "model", FakeModel(hot_lowest_t1=2))
    monkeypatch.setattr(trim, "simulate", bench)
    assert trim.main() == 1
    assert "trim: failed: the trim needs more than 8 transistor runs" in capsys.readouterr().out
    assert len(bench.names) == 8


def test_main_stops_at_the_top_t1(signoff_env, monkeypatch, capsys):
    bench = FakeBench(low_t1=8)
    monkeypatch.setattr(trim, "model", FakeModel(hot_lowest_t1=6))
    monkeypatch.setattr(trim, "simulate", bench)
    assert trim.main() == 1
    assert "T1 is at its top" in capsys.readouterr().out
    assert bench.names[-1] == "check_t2code1_t3code15_t1code7" and len(bench.names) == 5


def test_main_without_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 1
    assert "trim: failed: SIGNOFF_DIR is not set" in capsys.readouterr().out


@pytest.mark.parametrize("name, value, message", [("SIGNOFF_T3CODE", "40", "T3 = 40 is outside"),
                                                   ("SIGNOFF_T2CODE", "3", "T3 = 12 is outside 13..31"),
                                                   ("SIGNOFF_T1CODE", "five", "not a code")])
def test_main_with_a_code_out_of_range(signoff_env, monkeypatch, capsys, name, value, message):
    monkeypatch.setattr(trim, "simulate", FakeBench())
    monkeypatch.setenv(name, value)
    assert trim.main() == 1
    assert "trim: failed: " in (out := capsys.readouterr().out) and message in out


def test_main_with_a_garbled_raw_file(signoff_env, monkeypatch, capsys):
    def garbling(folder, name, text, expected, minutes=20):
        shutil.copy(CASES / "garbled_header.txt", Path(folder) / f"{name}.raw")
        return {}

    monkeypatch.setattr(spice, "run", garbling)
    assert trim.main() == 1
    assert "trim: failed: " in capsys.readouterr().out


def test_main_with_a_missing_raw_file(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda folder, name, text, expected, minutes=20: {})
    assert trim.main() == 1
    assert "no such raw file" in capsys.readouterr().out


def test_main_with_a_failed_ngspice_run(signoff_env, monkeypatch, capsys):
    def failing(folder, name, text, expected, minutes=20):
        raise spice.SimulationError(f"{name}: ngspice failed (timestep too small)")

    monkeypatch.setattr(spice, "run", failing)
    assert trim.main() == 1
    assert "trim: failed: timing_t2code1_t3code12_t1code5: ngspice failed" in capsys.readouterr().out


def test_main_with_a_dead_output(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(trim, "simulate", lambda folder, name, text: synthetic_plot(50e3, trim.TIMING_S, 0.0))
    assert trim.main() == 1
    assert "trim: failed: " in capsys.readouterr().out


def test_main_with_an_output_that_never_triggers(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(trim, "simulate", lambda folder, name, text: synthetic_plot(50e3, trim.TIMING_S, 0.004))
    assert trim.main() == 1
    assert "never triggers" in capsys.readouterr().out


def test_main_with_a_model_error(signoff_env, monkeypatch, capsys):
    monkeypatch.setattr(trim, "model", FakeModel(fail=True))
    monkeypatch.setattr(trim, "simulate", FakeBench())
    assert trim.main() == 1
    assert "trim: failed: r2_array: ngspice failed" in capsys.readouterr().out


def test_main_draws_the_yield_at_the_typical_corner(signoff_env, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    drawn = {}
    monkeypatch.setattr(trim, "model", FakeModel())
    monkeypatch.setattr(trim, "simulate", FakeBench())
    monkeypatch.setattr(trim.montecarlo, "samples", lambda folder, header, netlist, count: drawn.setdefault("count", count))
    monkeypatch.setattr(trim.montecarlo, "sigmas", lambda nominal, samples: {"r_global": 0.05})
    monkeypatch.setattr(trim.montecarlo, "run",
                        lambda macros, spread, parts, record, thd_scale: drawn.update(scale=thd_scale) or {"yield_pct": 99.5})
    assert trim.main() == 0
    assert drawn["count"] == trim.montecarlo.SHORT_SAMPLES
    assert all(scale > 0 for scale in drawn["scale"])
    assert figures(capsys.readouterr().out)["yield_pct"] == 99.5


class Swing:
    """A stand-in model whose swing is the same at every condition and scales with T1."""

    def __init__(self, per_t1=0.05):
        self.per_t1 = per_t1

    def steady(self, t2, t3, t1):
        swing = self.per_t1 * t1
        return type("Steady", (), {"amp_i_vpp": swing, "amp_q_vpp": swing, "startup_s": 0.3e-3})()


def test_a_lower_t1_is_run_only_where_the_model_carries_it_over_300_mvpp():
    macros = {"corner": Swing(), "-40 C, 2 V": Swing()}
    # 0.45 V measured at T1 = 3 moves to 0.30 V at T1 = 2: it may hold; 0.40 V moves to 0.27 V: it cannot
    assert trim.may_hold(0.45, 0.45, macros, (1, 12, 3), (1, 12, 2))
    assert not trim.may_hold(0.40, 0.45, macros, (1, 12, 3), (1, 12, 2))
    assert not trim.may_hold(0.45, 0.45, macros, (1, 12, 1), (1, 12, 0))


def test_a_command_bench_prints_its_figures_or_fails_with_its_reason(capsys):
    from shuquad import spice
    assert spice.command("bench", lambda: {"freq_err_pct": 0.25}) == 0
    assert "freq_err_pct = 0.25" in capsys.readouterr().out

    def broken():
        raise trim.TrimError("no checked code oscillates")
    assert spice.command("bench", broken) == 1
    assert "bench: failed: no checked code oscillates" in capsys.readouterr().out
