"""The block decks that feed the model, and the reading of their runs"""

import re
from pathlib import Path

import numpy as np
import pytest

from shuquad import blocks, spice
from shuquad.blocks import BlockError
from shuquad.model import Macro, kick_figures
from test_model import oscillator_plots

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "header_tt.spice"
CELLS = Path(__file__).resolve().parent.parent / "cells"
PASSIVE_HZ = np.array([40e3, 50e3, 60e3])
R_UNIT = 3312.5
# coarse taps of R3: impedance added to the fine segments on each T2
TAP_OHM = {0: 12 * R_UNIT, 1: 0.0, 2: -7 * R_UNIT, 3: -12.7 * R_UNIT}


def header_copy(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def changed_lines(before, after):
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(one, other) for one, other in zip(old, new) if one != other]


def written(deck, name):
    """The vectors that a deck writes to name.raw."""
    lines = [line.split()[2:] for line in deck.splitlines() if line.startswith(f"write {name}.raw ")]
    assert lines, f"the deck writes no {name}.raw"
    assert all(line == lines[0] for line in lines)
    return lines[0]


# ---- the header at another condition ----

def test_header_unchanged_without_a_condition():
    assert blocks.condition_header(HEADER) == HEADER.read_text()


def test_header_moved_in_temperature():
    text = blocks.condition_header(HEADER, temp=-40)
    assert changed_lines(HEADER.read_text(), text) == [(".temp 27", ".temp -40")]


def test_header_moved_in_supply():
    text = blocks.condition_header(HEADER, vdd=1.6)
    assert changed_lines(HEADER.read_text(), text) == [(".param vdd=1.8", ".param vdd=1.6")]
    assert blocks.text_value(text, "vdd") == 1.6


def test_header_drawing_a_mismatch_sample():
    text = blocks.condition_header(HEADER, temp=85, vdd=2.0, seed=7)
    assert changed_lines(HEADER.read_text(), text) == [
        (".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"),
        (".option seed=1 reltol=1e-4", ".option seed=7 reltol=1e-4"),
        (".temp 27", ".temp 85"),
        (".param vdd=1.8", ".param vdd=2")]


@pytest.mark.parametrize("missing, condition", [
    (".temp 27\n", {"temp": 85}),
    (".param vdd=1.8\n", {"vdd": 1.6}),
    (".param MC_MM_SWITCH=0\n", {"seed": 2}),
    (".option seed=1 reltol=1e-4\n", {"seed": 2}),
])
def test_header_without_the_line_fails(tmp_path, missing, condition):
    text = HEADER.read_text()
    assert missing in text
    path = header_copy(tmp_path, text.replace(missing, ""))
    with pytest.raises(BlockError):
        blocks.condition_header(path, **condition)
    # a condition not asked for needs no line
    assert blocks.condition_header(path) == path.read_text()


@pytest.mark.parametrize("twice, condition", [(".temp 27\n", {"temp": 85}), (".param vdd=1.8\n", {"vdd": 1.6}),
                                              (".option seed=1 reltol=1e-4\n", {"seed": 2})])
def test_header_with_the_line_twice_fails(tmp_path, twice, condition):
    path = header_copy(tmp_path, HEADER.read_text() + twice)
    with pytest.raises(BlockError):
        blocks.condition_header(path, **condition)


def test_header_values():
    assert blocks.header_value(HEADER, "vdd") == 1.8
    assert blocks.header_value(HEADER, "temp") == 27
    assert blocks.text_value(".temp -40\n.param vdd=1.6\n", "temp") == -40
    with pytest.raises(BlockError):
        blocks.text_value(".param vddio=3.3\n", "vdd")


def test_trim_pins_most_significant_first():
    assert blocks.bits(12, 5) == "0 vdd vdd 0 0"
    assert blocks.bits(1, 2) == "0 vdd"
    assert blocks.bits(5, 3) == "vdd 0 vdd"


# ---- the top's own devices ----

def test_top_devices_on_the_model_nets():
    lines = blocks.top_lines()
    allowed = {"vdd", "0", "vcm"} | {f"t_{net.lower()}" for net in blocks.TOP_NETS}
    devices = [line.split() for line in lines if not line.startswith("Vt_")]
    by_name = {words[0]: words for words in devices}
    for words in devices:
        assert words[0].endswith("_top")
        models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
        end = 3 if words[0][0].upper() == "C" else models[0]
        assert set(words[1:end]) <= allowed, words
    # the tank's MIM units: as many at A as at B, each top plate on its node, the other plate on VCM
    mims = [words for words in devices if "sky130_fd_pr__cap_mim_m3_1" in words]
    on_a = [words for words in mims if words[1:3] == ["t_a", "vcm"]]
    on_b = [words for words in mims if words[1:3] == ["t_b", "vcm"]]
    assert len(on_a) == len(on_b) >= 1 and len(on_a) + len(on_b) == len(mims)
    # HOLD switches off: gates on 0 (HOLD) and vdd (HOLDB), VKICK at its DC level VCM
    assert by_name["XHBN_top"][1:5] == ["t_b", "0", "vcm", "0"]
    assert by_name["XHBP_top"][1:5] == ["t_b", "vdd", "vcm", "vcm"]
    # the fixture's output loads, and neither project cells nor the fixture's DUT
    assert by_name["XRLI_top"][1:3] == ["t_iout_i", "vcm"] and by_name["CLQ_top"][1:4] == ["t_iout_q", "vcm", "2p"]
    names = {name.upper() for name in by_name}
    assert not names & {"XC1_TOP", "XC2_TOP", "XSEQ_TOP", "XR2_TOP", "XLIM_TOP", "XDUT_TOP"}
    sources = [line for line in lines if line.startswith("Vt_")]
    assert sources == [f"Vt_{net.lower()} t_{net.lower()} vcm dc 0 ac 1" for net in blocks.TOP_NETS]


def fake_top(tmp_path, monkeypatch, top, fixture="* fixture\n"):
    (tmp_path / "top.spice").write_text(top)
    (tmp_path / "fixture.spice").write_text(fixture)
    monkeypatch.setattr(blocks, "TOP", tmp_path / "top.spice")
    monkeypatch.setattr(blocks, "FIXTURE", tmp_path / "fixture.spice")


def test_top_device_on_an_unknown_net_fails(tmp_path, monkeypatch):
    fake_top(tmp_path, monkeypatch, "* top\n.subckt shuquad A B VCM\nCwA A VSS 30f\nCwN NODE9 VSS 10f\n.ends\n")
    with pytest.raises(BlockError, match="NODE9"):
        blocks.top_lines()


def test_top_without_devices_fails(tmp_path, monkeypatch):
    fake_top(tmp_path, monkeypatch, "* top\n.subckt shuquad A B VCM\nXC1 VDD VSS IB1 A ccii\n.ends\n")
    with pytest.raises(BlockError):
        blocks.top_lines()


def test_top_device_on_a_continued_line_is_kept(tmp_path, monkeypatch):
    fake_top(tmp_path, monkeypatch, "* top\n.subckt shuquad A B VCM\nCwA A VSS 30f\n"
                                    "XCA1 A VCM\n+ sky130_fd_pr__cap_mim_m3_1 W=50 L=50\n.ends\n")
    lines = blocks.top_lines()
    assert any(line.startswith("XCA1_top t_a vcm sky130_fd_pr__cap_mim_m3_1") for line in lines)


def test_top_device_between_two_model_nets_fails(tmp_path, monkeypatch):
    fake_top(tmp_path, monkeypatch, "* top\n.subckt shuquad A B VCM\nCwAX A X1 5f\n.ends\n")
    with pytest.raises(BlockError, match="joins two"):
        blocks.top_lines()


# ---- the decks against the cells' ports ----

def ports():
    found = {}
    for path in CELLS.glob("*.spice"):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                found[words[1]] = len(words) - 2
    return found


@pytest.mark.parametrize("name", ["conveyor", "array", "limiter", "kick"])
def test_deck_instances_match_the_cells(name):
    text = HEADER.read_text()
    deck = {"conveyor": lambda: blocks.conveyor_deck(text, "net.spice", 1, 12),
            "array": lambda: blocks.array_deck(text, "net.spice"),
            "limiter": lambda: blocks.limiter_deck(text, "net.spice"),
            "kick": lambda: blocks.kick_deck(text, "net.spice")}[name]()
    known = ports()
    instances = 0
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] == "X" and words[-1] in known:
            instances += 1
            assert len(words) - 2 == known[words[-1]], line
    assert instances > 0
    assert text in deck and '.include "net.spice"' in deck


# ---- the arrays ----

def fine_ohm(t3):
    """R3's fine part at code t3, with a little capacitance across the string."""
    resistance = (36 + t3) * R_UNIT
    return resistance / (1 + 2j * np.pi * PASSIVE_HZ * resistance * 0.05e-12)


def r3_ohm(t2, t3):
    return fine_ohm(t3) + TAP_OHM[t2]


def r1_ohm(t2, t1):
    return (0.9 + 0.01 * t1) * 159e3 / (0.8, 1.0, 1.17, 1.36)[t2]


def r2_ohm(t2):
    return 159e3 / (0.8, 1.0, 1.17, 1.36)[t2]


def array_plots(vectors=None):
    """Eight reruns: rerun k at T1 = k and T3 = 4k + j on four R3 instances; ammeters read minus the current in."""
    plots = []
    for k in range(8):
        plot = {"frequency": PASSIVE_HZ.astype(complex)}
        for j in range(4):
            plot[f"i(va_r3_{j})"] = -1 / r3_ohm(1, 4 * k + j)
        for t2 in blocks.T2_CODES:
            plot[f"i(va_r1_{t2})"] = -np.full(3, 1 / r1_ohm(t2, k), dtype=complex)
            plot[f"i(va_r2_{t2})"] = -np.full(3, 1 / r2_ohm(t2), dtype=complex)
            if t2 != blocks.T2_DEFAULT:
                plot[f"i(va_tap_{t2})"] = -1 / r3_ohm(t2, blocks.T3_DEFAULT)
                plot[f"i(va_end_{t2})"] = -np.full(3, 1 / r3_ohm(t2, blocks.T3_CODES[-1]), dtype=complex)
        if vectors is not None:
            plot = {name: value for name, value in plot.items() if name in vectors or name == "frequency"}
        plots.append(plot)
    return plots


def test_array_admittances_every_code():
    found = blocks.array_admittances(array_plots())
    assert len(found) == 4 * 32 + 4 * 8 + 4
    for name, (frequency, _) in found.items():
        assert np.array_equal(frequency, PASSIVE_HZ), name
    for t2 in blocks.T2_CODES:
        assert np.allclose(found[f"r2_{t2}"][1], 1 / r2_ohm(t2), rtol=1e-12)
        for t1 in blocks.T1_CODES:
            assert np.allclose(found[f"r1_{t2}_{t1}"][1], 1 / r1_ohm(t2, t1), rtol=1e-12), (t2, t1)
        # on another T2, R3 is R3 at T2 = 01 plus that tap's offset at T3 = 01100
        for t3 in blocks.T3_CODES:
            assert np.allclose(found[f"r3_{t2}_{t3}"][1], 1 / r3_ohm(t2, t3), rtol=1e-12), (t2, t3)


def test_array_runs_in_the_wrong_order_fail_the_series_check():
    with pytest.raises(BlockError, match="tap's offset"):
        blocks.array_admittances(array_plots()[::-1])


def test_a_tap_that_does_not_add_in_series_fails():
    plots = array_plots()
    plots[0]["i(va_end_3)"] = plots[0]["i(va_end_3)"] * 1.01
    with pytest.raises(BlockError, match="T2 = 3"):
        blocks.array_admittances(plots)


@pytest.mark.parametrize("count", [0, 7, 9])
def test_array_runs_other_than_eight_fail(count):
    plots = (array_plots() * 2)[:count]
    with pytest.raises(BlockError):
        blocks.array_admittances(plots)


def test_array_deck_codes_and_vectors():
    deck = blocks.array_deck(HEADER.read_text(), "net.spice")
    vectors = written(deck, "arrays")
    assert len(re.findall(r"^write arrays\.raw", deck, re.M)) == 8
    assert "set appendwrite" in deck
    # the code each rerun ties on each instance
    alters = re.findall(r"^alter vk(\d) dc = (\S+)", deck, re.M)
    assert len(alters) == 24
    instances = {line.split()[0]: line.split() for line in deck.splitlines() if line.startswith("X")}
    for k in range(8):
        level = {f"k{bit}": value for bit, value in alters[3 * k:3 * k + 3]}
        level = {node: float(value) > 0 for node, value in level.items()}
        level.update({"vdd": True, "0": False})

        def code(pins):
            return int("".join("1" if level[pin] else "0" for pin in pins), 2)

        for j in range(4):
            words = instances[f"Xr3_{j}"]
            assert code(words[3:8]) == 4 * k + j and code(words[8:10]) == blocks.T2_DEFAULT
        for t2 in blocks.T2_CODES:
            words = instances[f"Xr1_{t2}"]
            assert code(words[3:5]) == t2 and code(words[5:8]) == k
    for t2 in (0, 2, 3):
        words = instances[f"Xtap_{t2}"]
        assert words[3:8] == blocks.bits(blocks.T3_DEFAULT, 5).split() and words[8:10] == blocks.bits(t2, 2).split()
        words = instances[f"Xend_{t2}"]
        assert words[3:8] == blocks.bits(31, 5).split() and words[8:10] == blocks.bits(t2, 2).split()
    # the reader needs only what the deck writes
    assert len(blocks.array_admittances(array_plots(set(vectors)))) == 164


# ---- the limiter ----

def ramp_plot(low=-blocks.SWEEP_V, high=blocks.SWEEP_V, vcm=1.08):
    """The deck's ramp: 0 until 10 us, down to low by 20 us, up to high by 120 us; falling currents offset."""
    start, span = blocks.RAMP_START_S, blocks.RAMP_S
    time = np.linspace(0, 2 * start + span, 24001)
    swing = np.interp(time, [0, start, 2 * start, 2 * start + span], [0, 0, low, high])
    plot = {"time": time, "v(alim)": vcm + swing, "v(vcm)": np.full_like(time, vcm)}
    for t2 in blocks.T2_CODES:
        current = limiter_current(t2, swing)
        # the falling ramp reads otherwise: only the rising ramp may be used
        plot[f"i(vml_{t2})"] = np.where(time < 2 * start, current + 1e-6, current)
    return plot


def limiter_current(t2, swing):
    return -(1 + t2) * 1e-6 * np.tanh(swing / 0.1)


def test_limiter_curve_on_the_rising_ramp():
    levels, currents = blocks.limiter_curve(ramp_plot())
    assert levels[0] == pytest.approx(-blocks.SWEEP_V) and levels[-1] == pytest.approx(blocks.SWEEP_V)
    assert np.allclose(np.diff(levels), blocks.SWEEP_STEP_V)
    assert sorted(currents) == list(blocks.T2_CODES)
    for t2, current in currents.items():
        assert np.allclose(current, limiter_current(t2, levels), rtol=0, atol=1e-11), t2


@pytest.mark.parametrize("low, high", [(-0.3, 0.45), (-0.45, 0.3), (-0.2, 0.2)])
def test_limiter_ramp_short_of_the_sweep_fails(low, high):
    with pytest.raises(BlockError):
        blocks.limiter_curve(ramp_plot(low, high))


def test_limiter_deck_ramp_and_vectors():
    deck = blocks.limiter_deck(HEADER.read_text(), "net.spice")
    corners = re.search(r"pwl\(([^)]*)\)", deck)[1].split()
    start, span, sweep = blocks.RAMP_START_S, blocks.RAMP_S, blocks.SWEEP_V
    expected = [0, 0, start, 0, 2 * start, -sweep, 2 * start + span, sweep]
    assert [float(word) for word in corners] == pytest.approx(expected)
    assert written(deck, "limiter_ramp") == ["v(alim)", "v(vcm)"] + [f"i(vml_{t2})" for t2 in blocks.T2_CODES]
    assert written(deck, "limiter_ac") == [f"i(vml_{t2})" for t2 in blocks.T2_CODES]
    stop = float(re.search(r"^tran \S+ (\S+)", deck, re.M)[1])
    assert stop == pytest.approx(2 * start + span)


# ---- the decks' vectors against what the model reads ----

def test_model_reads_only_what_the_decks_write():
    text = HEADER.read_text()
    plots = oscillator_plots()
    conveyors = set(written(blocks.conveyor_deck(text, "net.spice", 1, 12), "conveyors"))
    assert len(conveyors) == 2 * 3 * 7 + len(blocks.TOP_NETS)
    plots["conveyors"] = {name: value for name, value in plots["conveyors"].items()
                          if name in conveyors or name == "frequency"}
    limiter = set(written(blocks.limiter_deck(text, "net.spice"), "limiter_ac"))
    plots["limiter_ac"] = {name: value for name, value in plots["limiter_ac"].items() if name in limiter}
    kick = set(written(blocks.kick_deck(text, "net.spice"), "kick"))
    assert kick == {"v(en)", "v(hold)", "v(vcm)", "v(vkick)"}
    plots["kick"] = {name: value for name, value in plots["kick"].items() if name in kick or name == "time"}
    macro = Macro(plots, "decks")
    assert macro.frequency_hz(1, 12, 5) > 0
    assert kick_figures(plots["kick"])[0] > 0


def test_conveyor_deck_loads_at_the_code():
    deck = blocks.conveyor_deck(HEADER.read_text(), "net.spice", 2, 19)
    loads = [line.split() for line in deck.splitlines() if line.startswith("Xload_")]
    assert len(loads) == 6
    for words in loads:
        if words[-1] == "r2_array":
            assert words[3:5] == ["vdd", "0"]
        else:
            assert words[-1] == "r3_array" and words[3:10] == "vdd 0 0 vdd vdd vdd 0".split()
    assert re.search(r"^Vy_c1y y_c1y vcm dc 0 ac 1$", deck, re.M)
    assert re.search(r"^Vy_c1x y_c1x vcm dc 0\s*$", deck, re.M)
    assert re.search(r"^Ix_c2x 0 xl_c2x dc 0 ac 1u$", deck, re.M)
    assert len(re.findall(r"^Vz\w+_c1z \S+ vcm dc 0 ac 1$", deck, re.M)) == 4


# ---- running the decks ----

def test_run_all_maps_a_failed_deck_to_a_block_error(tmp_path, monkeypatch):
    def failing(folder, name, deck, expected):
        if name == "limiter":
            raise spice.SimulationError("limiter: ngspice failed (singular matrix)")
        return {}

    monkeypatch.setattr(blocks.spice, "run", failing)
    with pytest.raises(BlockError, match="corner"):
        blocks.run_all(tmp_path, HEADER, "net.spice")


def test_run_all_without_raw_files_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.spice, "run", lambda folder, name, deck, expected: {})
    with pytest.raises(BlockError):
        blocks.run_all(tmp_path, HEADER, "net.spice", tag="empty")


def test_run_all_reads_each_deck(tmp_path, monkeypatch):
    decks = {}
    plots = oscillator_plots()
    stale = tmp_path / "sample3"
    stale.mkdir()
    (stale / "arrays.raw").write_text("left from an earlier run")

    def run(folder, name, deck, expected):
        assert not (Path(folder) / "arrays.raw").exists()
        decks[name] = deck
        return {}

    by_file = {"conveyors.raw": plots["conveyors"], "kick.raw": plots["kick"], "limiter_ac.raw": plots["limiter_ac"],
               "limiter_ramp.raw": ramp_plot()}
    monkeypatch.setattr(blocks.spice, "run", run)
    monkeypatch.setattr(blocks.raw, "last_plot", lambda path: by_file[Path(path).name])
    monkeypatch.setattr(blocks.raw, "read", lambda path: {"arrays.raw": array_plots()}[Path(path).name])
    found = blocks.run_all(tmp_path, HEADER, "net.spice", temp=85, vdd=1.6, tag="sample3", seed=3)
    assert sorted(decks) == ["arrays", "conveyors", "kick", "limiter"]
    for deck in decks.values():
        assert ".temp 85" in deck and ".param vdd=1.6" in deck and ".option seed=3" in deck
    assert sorted(found) == ["arrays", "conveyors", "kick", "limiter_ac", "limiter_curve"]
    assert len(found["arrays"]) == 164 and found["limiter_curve"][0][0] == pytest.approx(-blocks.SWEEP_V)


def test_a_mismatch_sample_is_not_held_to_the_series_sum():
    plots = array_plots()
    plots[0]["i(va_end_3)"] = plots[0]["i(va_end_3)"] * 1.01
    found = blocks.array_admittances(plots, check_series=False)
    assert np.allclose(found["r3_3_31"][1], 1 / r3_ohm(3, 31), rtol=1e-12)
