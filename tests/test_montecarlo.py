"""Monte Carlo on the model: the spread from mismatch samples, and parts trimmed as at the tester"""

import csv
import math

import pytest

from shuquad import montecarlo, spice, trim
from shuquad.montecarlo import Part, at_centre, deviations, sigmas
from test_model import synthetic_macro

DRAWN = ("r1", "r2", "r3", "c_a", "c_b", "beta_1", "beta_2", "alpha_1_zp1", "alpha_1_zp2", "alpha_1_zp3",
         "alpha_2_zn", "alpha_2_zp3", "lim_current", "lim_knee", "v_kick")


@pytest.fixture(scope="module")
def nominal():
    return synthetic_macro()


def draw(size, sign=1):
    """Every drawn parameter moved by size, alternating in sign."""
    return {name: sign * size * (1 if index % 2 else -1) * (1 + index / 10) for index, name in enumerate(DRAWN)}


def zero_spread():
    return {name: 0.0 for name in DRAWN + ("r_global", "c_global")}


# ---- the spread ----

def test_deviations_of_a_drawn_part(nominal):
    moved = draw(0.02)
    found = deviations(nominal, nominal.perturbed(moved))
    assert sorted(found) == sorted(DRAWN)
    for name in DRAWN:
        assert found[name] == pytest.approx(moved[name], rel=1e-6, abs=1e-9), name


def test_deviations_of_the_nominal_are_nil(nominal):
    assert all(value == pytest.approx(0, abs=1e-12) for value in deviations(nominal, nominal).values())


def test_sigmas_are_the_rms_deviation(nominal):
    sizes = (0.01, 0.03, 0.02)
    samples = [nominal.perturbed(draw(size)) for size in sizes]
    spread = sigmas(nominal, samples)
    rms = math.sqrt(sum(size ** 2 for size in sizes) / len(sizes))
    for index, name in enumerate(DRAWN):
        assert spread[name] == pytest.approx(rms * (1 + index / 10), rel=1e-5), name
    # the passives' process spread: the kit's corners taken as +-3 sigma
    assert spread["r_global"] == pytest.approx((0.138 + 0.148) / 6)
    assert spread["c_global"] == pytest.approx((0.115 + 0.11) / 6)


@pytest.mark.parametrize("count", [0, 1])
def test_sigmas_need_two_samples(nominal, count):
    with pytest.raises(ValueError):
        sigmas(nominal, [nominal.perturbed(draw(0.01))] * count)


# ---- one part ----

def test_part_limits():
    good = Part((1, 12, 5), 1.0, 2e-3, 0.3, 1.0)
    assert good.trims and good.starts and good.swings and good.clean
    assert not Part((1, 12, 5), 1.2, 1e-3, 0.4, 0.5).trims
    assert not Part((1, 12, 5), 0.5, 2.1e-3, 0.4, 0.5).starts
    assert not Part((1, 12, 5), 0.5, math.inf, 0.4, 0.5).starts
    assert not Part((1, 12, 5), 0.5, 1e-3, 0.29, 0.5).swings
    assert not Part((1, 12, 5), 0.5, 1e-3, 0.4, 1.01).clean


def test_the_nominal_part_keeps_the_default_code(nominal):
    tester = montecarlo.Tester({"corner": nominal})
    part = tester.part({})
    steady = nominal.steady(*part.code)
    assert part.code[:2] == (1, 12)
    assert part.error_pct == pytest.approx(100 * abs(nominal.frequency_hz(1, 12, 5) / 50e3 - 1), rel=1e-9)
    assert part.error_pct < 0.2
    assert part.startup_s == pytest.approx(steady.startup_s, rel=1e-12) and part.startup_s < 2e-3
    assert part.amp_vpp == pytest.approx(min(steady.amp_i_vpp, steady.amp_q_vpp), rel=1e-12)
    # T1 is the smallest that starts within 2 ms with full swing
    below = nominal.steady(1, 12, part.code[2] - 1)
    assert below.startup_s > 2e-3 or min(below.amp_i_vpp, below.amp_q_vpp) < 0.3


@pytest.mark.parametrize("r_global", [-0.12, 0.1, 0.25])
def test_a_slow_or_fast_part_trims_within_half_a_step(nominal, r_global):
    part = montecarlo.Tester({"corner": nominal}).part({"r_global": r_global})
    assert part.code[:2] != (1, 12)
    # frequency as 1 / sqrt(R3): the largest step of 1.36 % at 36 units
    assert part.error_pct < 0.7
    moved = nominal.perturbed({"r_global": r_global})
    assert part.error_pct == pytest.approx(100 * abs(moved.frequency_hz(*part.code) / 50e3 - 1), rel=1e-9)


# ---- the run ----

@pytest.fixture(scope="module")
def macros(nominal):
    return {"corner": nominal, "+85 C, 1.6 V": nominal.perturbed({"r_global": 0.04, "lim_current": -0.05})}


def test_run_without_spread_is_the_nominal_part(macros):
    values = montecarlo.run(macros, zero_spread(), 3)
    error = 100 * abs(macros["corner"].frequency_hz(1, 12, 5) / 50e3 - 1)
    assert values["yield_parts"] == 3
    assert values["yield_worst_error_pct"] == pytest.approx(error, rel=1e-9)
    for name in ("yield_trim_pct", "yield_start_pct", "yield_amp_pct", "yield_thd_pct", "yield_pct"):
        assert values[name] == 100, name


def test_run_is_repeatable_with_its_seed(macros, tmp_path):
    spread = dict(zero_spread(), r_global=montecarlo.PROCESS_SIGMA["r_global"],
                  c_global=montecarlo.PROCESS_SIGMA["c_global"], r1=0.01, lim_current=0.02)
    record = tmp_path / "parts.csv"
    first = montecarlo.run(macros, spread, 5, seed=4, record=record)
    assert montecarlo.run(macros, spread, 5, seed=4) == first
    assert montecarlo.run(macros, spread, 5, seed=5) != first
    shares = [value for name, value in first.items()
              if name.endswith("_pct") and "error" not in name and "rejected" not in name]
    assert len(shares) == 5 and all(0 <= value <= 100 for value in shares)
    assert 0 <= first["yield_rejected_pct"] <= 100
    assert first["yield_pct"] <= min(shares)
    # a process spread that the trim covers: every part within half a step
    assert first["yield_trim_pct"] == 100 and 0 < first["yield_worst_error_pct"] < 0.7
    with open(record, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0][:8] == ["t2code", "t3code", "t1code", "error_pct", "startup_ms", "amp_mvpp", "thd_pct", "reject"]
    assert rows[0][8:] == sorted(spread) and len(rows) == 6
    assert max(float(row[3]) for row in rows[1:]) == pytest.approx(first["yield_worst_error_pct"], abs=1e-4)


def test_run_without_parts_fails(macros):
    with pytest.raises(ValueError):
        montecarlo.run(macros, zero_spread(), 0)


def test_tester_t1_is_shared_by_codes(macros):
    tester = montecarlo.Tester(macros)
    t1 = tester.model_t1(1, 12)
    assert t1 == trim.smallest_t1(trim.start_ok(macros, 1, 12, quiet=True))
    assert tester.model_t1(1, 12) == t1 and list(tester._t1) == [(1, 12)]


# ---- the corner ----

@pytest.mark.parametrize("process, temp, vdd, centre", [
    ("tt", "27", "1.8", True), ("tt", "27.0", "1.80", True), ("ss", "27", "1.8", False),
    ("tt", "85", "1.8", False), ("tt", "27", "1.6", False)])
def test_at_centre(monkeypatch, process, temp, vdd, centre):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    assert at_centre() is centre


@pytest.mark.parametrize("missing", ["SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_at_centre_outside_signoff_fails(monkeypatch, missing):
    for name, value in (("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_TEMP", "27"), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv(missing)
    with pytest.raises(spice.SimulationError, match=missing):
        at_centre()


# ---- the runs behind it ----

def test_samples_are_the_fixed_seeds(monkeypatch, nominal):
    asked = []

    def build(folder, header, netlist, seed=None):
        asked.append(seed)
        return nominal

    monkeypatch.setattr(montecarlo.model, "build", build)
    assert len(montecarlo.samples("folder", "h", "n", 4)) == 4
    assert asked == [1, 2, 3, 4]


def test_yield_record_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert montecarlo.main() == 1
    assert "yield: failed" in capsys.readouterr().out


def test_a_part_the_trim_stops_on_is_a_reject(macros):
    part = montecarlo.Tester(macros).part({"lim_current": -0.99})
    assert part.reason and not part.trims and not part.swings
