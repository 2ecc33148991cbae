import math

import pytest

from shuquad import noise, raw, spice

KT4 = 4 * 1.380649e-23 * 300.15
# a 1 uA flicker source in the fixture, about a third of the total at 50 kHz
KF = 5e-18


def tank(r1=100e3, r2=300e3):
    """A parallel RLC at 50 kHz as the inner node A, named as in the macro's bench, and 1 uA through 1 MOhm into it."""
    return "\n".join([
        "* linear tank for the noise reader",
        f".model flick r kf={KF:g} af=2 ef=1",
        ".subckt arm a b r=1",
        "R0 a b {r}",
        ".ends arm",
        ".subckt tank",
        f"Xr1 a 0 arm r={r1:g}",
        f"Xr2 a 0 arm r={r2:g}",
        "C0 a 0 20p",
        "L0 a 0 0.5066",
        ".ends tank",
        ".subckt fixture",
        "Xdut tank",
        ".ends fixture",
        "Xbench fixture",
        "Vbias s 0 dc 1",
        "Rbias s xbench.xdut.a 1meg flick",
        "",
    ])


def expected_square(r1, r2, f0_hz):
    return KT4 * (1 / r1 + 1 / r2 + 1 / 1e6), KF * 1e-12 / f0_hz


def run_tank(folder, r1=100e3, r2=300e3, f0_hz=None):
    deck = tank(r1, r2) + "\n".join(noise.measurement(f0_hz))
    return spice.run(folder, "noise", deck, ["f_small_khz", "g_small_ns"])


def write_raw(path, vectors, points=1):
    lines = ["Title: hand-written", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tdensity" for index, name in enumerate(vectors)]
    lines.append("Values:")
    for point in range(points):
        for index, values in enumerate(vectors.values()):
            lines.append(f" {point}\t{values[point]!r}" if index == 0 else f"\t{values[point]!r}")
    path.write_text("\n".join(lines) + "\n")
    return path


def macro_like(r3=1e-7, nmos=3e-6):
    """Generators named as ngspice names them for the macro: MOSFET parts after '.', resistor parts after '_'."""
    mosfet = "onoise.m.xbench.xdut.xc1.xmno.msky130_fd_pr__nfet_01v8"
    vectors = {"frequency": [5e4], "inoise_spectrum": [1e-12],
               mosfet: [nmos], mosfet + ".id": [nmos * 0.6], mosfet + ".1overf": [nmos * 0.8],
               "onoise_r.xbench.xdut.xr1.x0.rbody": [2e-6], "onoise_r.xbench.xdut.xr1.x0.rbody_thermal": [2e-6],
               "onoise_r.xbench.xdut.xr1.x0.rbody_1overf": [0.0],
               "onoise_r.xbench.xdut.xr2.x0.rbody": [1e-7], "onoise_r.xbench.xdut.xr3.x0.rbody": [r3],
               "onoise_ren": [1e-7], "onoise_ren_thermal": [1e-7]}
    total = math.sqrt(sum(value[0] ** 2 for name, value in vectors.items()
                          if name in (mosfet, "onoise_r.xbench.xdut.xr1.x0.rbody", "onoise_r.xbench.xdut.xr2.x0.rbody",
                                      "onoise_r.xbench.xdut.xr3.x0.rbody", "onoise_ren")))
    vectors["onoise_spectrum"] = [total]
    return vectors


def test_phase_noise_known_numbers():
    figures = noise.phase_noise(7e-12, 50e3, 20.5e-12, 0.17)
    assert figures["pn_1khz_dbc_est"] == pytest.approx(-75.926, abs=0.002)
    assert figures["pn_10khz_dbc_est"] == pytest.approx(-95.926, abs=0.002)
    assert figures["jitter_ps_est"] == pytest.approx(14296.5, rel=1e-4)
    assert figures["jitter_ppm_est"] == pytest.approx(714.83, rel=1e-4)


def test_phase_noise_scales_each_way():
    base = noise.phase_noise(7e-12, 50e3, 20.5e-12, 0.17)
    louder = noise.phase_noise(14e-12, 50e3, 20.5e-12, 0.17)
    larger = noise.phase_noise(7e-12, 50e3, 20.5e-12, 0.34)
    assert louder["pn_1khz_dbc_est"] - base["pn_1khz_dbc_est"] == pytest.approx(6.0206, abs=1e-3)
    assert larger["pn_1khz_dbc_est"] - base["pn_1khz_dbc_est"] == pytest.approx(-6.0206, abs=1e-3)
    assert larger["jitter_ps_est"] == pytest.approx(base["jitter_ps_est"] / 2, rel=1e-9)
    faster = noise.phase_noise(7e-12, 100e3, 20.5e-12, 0.17)
    assert faster["jitter_ps_est"] == pytest.approx(base["jitter_ps_est"] / 8 ** 0.5, rel=1e-9)


@pytest.mark.parametrize("bad", [0.0, -1e-12, float("nan"), float("inf"), None])
def test_phase_noise_refuses_bad_input(bad):
    with pytest.raises(ValueError):
        noise.phase_noise(bad, 50e3, 20.5e-12, 0.17)
    with pytest.raises(ValueError):
        noise.phase_noise(7e-12, 50e3, 20.5e-12, bad)


def test_linear_tank_known_noise_through_ngspice(tmp_path):
    values = run_tank(tmp_path)
    f0 = 1 / (2 * math.pi * math.sqrt(0.5066 * 20e-12))
    assert values["f_small_khz"] == pytest.approx(f0 / 1e3, rel=2e-3)
    assert values["g_small_ns"] == pytest.approx(1e9 * (1 / 100e3 + 1 / 300e3 + 1 / 1e6), rel=5e-3)
    frequency, i_n, shares, flicker_share = noise.read(tmp_path / "noise.raw", values["f_small_khz"] * 1e3)
    thermal, flicker = expected_square(100e3, 300e3, frequency)
    assert i_n == pytest.approx(math.sqrt(thermal + flicker), rel=5e-3)
    assert flicker_share == pytest.approx(flicker / (thermal + flicker), rel=1e-2)
    by_block = noise.groups(shares, noise.block)
    assert by_block["R1"] == pytest.approx(KT4 / 100e3 / (thermal + flicker), rel=1e-2)
    assert by_block["R2"] == pytest.approx(KT4 / 300e3 / (thermal + flicker), rel=1e-2)
    assert noise.groups(shares, noise.kind) == pytest.approx({"resistor": 1.0})
    lines = noise.contributors(tmp_path / "noise.raw", 27)
    assert "noise: R1 at A as 4kT/R of 100 kOhm" in lines
    assert "noise: R2 at A as 4kT/R of 300 kOhm" in lines
    assert "noise: R3 at A as 4kT/R of silent" in lines


def test_swapped_resistors_swap_their_shares(tmp_path):
    run_tank(tmp_path, r1=300e3, r2=100e3)
    _, _, shares, _ = noise.read(tmp_path / "noise.raw")
    by_block = noise.groups(shares, noise.block)
    assert by_block["R2"] == pytest.approx(3 * by_block["R1"], rel=1e-2)


def test_given_frequency_is_used_and_checked(tmp_path):
    run_tank(tmp_path, f0_hz=40e3)
    frequency, i_n, _, _ = noise.read(tmp_path / "noise.raw", 40e3)
    assert frequency == pytest.approx(40e3, rel=1e-9)
    thermal, flicker = expected_square(100e3, 300e3, 40e3)
    assert i_n == pytest.approx(math.sqrt(thermal + flicker), rel=5e-3)
    with pytest.raises(ValueError):
        noise.read(tmp_path / "noise.raw", 50e3)


def test_no_resonance_fails(tmp_path):
    deck = "* no tank\nXbench fixture\n.subckt fixture\nXdut rc\n.ends\n.subckt rc\nR0 a 0 100k\n.ends\n"
    with pytest.raises(spice.SimulationError):
        spice.run(tmp_path, "noise", deck + "\n".join(noise.measurement()), ["f_small_khz", "g_small_ns"])


def test_missing_raw_fails(tmp_path):
    with pytest.raises(raw.RawError):
        noise.read(tmp_path / "noise.raw")


def test_cut_raw_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", macro_like())
    path.write_text(path.read_text()[:-40])
    with pytest.raises(ValueError):
        noise.read(path)


def test_plot_without_spectrum_fails(tmp_path):
    vectors = macro_like()
    del vectors["inoise_spectrum"]
    with pytest.raises(ValueError, match="inoise_spectrum"):
        noise.read(write_raw(tmp_path / "noise.raw", vectors))


@pytest.mark.parametrize("value", [float("nan"), -1e-7])
def test_nan_or_negative_generator_fails(tmp_path, value):
    vectors = macro_like()
    vectors["onoise_r.xbench.xdut.xr2.x0.rbody"] = [value]
    with pytest.raises(ValueError, match="NaN or negative"):
        noise.read(write_raw(tmp_path / "noise.raw", vectors))


def test_generators_short_of_the_total_fail(tmp_path):
    vectors = macro_like()
    vectors["onoise_spectrum"] = [vectors["onoise_spectrum"][0] * 1.1]
    with pytest.raises(ValueError, match="add up"):
        noise.read(write_raw(tmp_path / "noise.raw", vectors))


def test_two_frequencies_fail(tmp_path):
    vectors = {name: values * 2 for name, values in macro_like().items()}
    vectors["frequency"] = [4e4, 5e4]
    with pytest.raises(ValueError, match="2 frequencies"):
        noise.read(write_raw(tmp_path / "noise.raw", vectors, points=2))


def test_generator_parts_are_left_out(tmp_path):
    _, _, shares, flicker_share = noise.read(write_raw(tmp_path / "noise.raw", macro_like()))
    assert len(shares) == 5
    total = macro_like()["onoise_spectrum"][0]
    assert noise.groups(shares, noise.block)["conveyor 1"] == pytest.approx((3e-6 / total) ** 2)
    assert noise.groups(shares, noise.block)["fixture"] == pytest.approx((1e-7 / total) ** 2)
    assert noise.groups(shares, noise.kind)["MOSFET"] == pytest.approx((3e-6 / total) ** 2)
    assert flicker_share == pytest.approx((2.4e-6 / total) ** 2)


def test_deck_overrides_the_code_after_the_bench():
    text = noise.deck("/h.spice", "/n.spice", t2=2, t3=31, t1=0, f0_hz=49e3, root="/p")
    lines = text.splitlines()
    order = [lines.index(line) for line in ('.include "/h.spice"', '.include "/n.spice"',
                                             '.include "/p/cells/shuquad.spice"', '.include "/p/benches/pinned.spice"',
                                             ".param t2code=2 t3code=31 t1code=0")]
    assert order == sorted(order)
    assert "noise v(xbench.xdut.a) iinj lin 1 49000 49000 1" in lines
    assert ".options sparse" in lines and "set num_threads=1" in lines
    assert not any(line.startswith(".param vdd") for line in lines)


@pytest.mark.parametrize("codes", [{"t2": 4}, {"t3": 32}, {"t1": -1}, {"t1": 2.5}])
def test_deck_refuses_a_code_out_of_range(codes):
    with pytest.raises(ValueError):
        noise.deck("/h.spice", "/n.spice", **codes)


def fake_run(vectors, f_small_khz=50.0):
    def run(folder, name, deck, expected):
        write_raw(folder / "noise.raw", vectors)
        return {"f_small_khz": f_small_khz, "g_small_ns": -200.0}
    return run


def test_estimate_names_its_figures_as_estimates(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(macro_like()))
    figures = noise.estimate(tmp_path, "/h.spice", "/n.spice", c_a_farad=20.5e-12, v_a_peak=0.17)
    assert figures["noise_in_pa_rthz_est"] == pytest.approx(1.0)
    assert figures["f_noise_khz"] == pytest.approx(50.0)
    assert figures["pn_1khz_dbc_est"] == pytest.approx(noise.phase_noise(1e-12, 5e4, 20.5e-12, 0.17)["pn_1khz_dbc_est"])
    assert all(name.endswith("_est") for name in figures if name not in ("f_noise_khz", "f_small_khz"))


def test_estimate_refuses_a_silent_trim_array(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(macro_like(r3=0.0)))
    with pytest.raises(ValueError, match="R3 makes no noise"):
        noise.estimate(tmp_path, "/h.spice", "/n.spice", c_a_farad=20.5e-12, v_a_peak=0.17)


def test_estimate_refuses_noise_away_from_f0(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_run(macro_like(), f_small_khz=49.0))
    with pytest.raises(ValueError, match="was asked"):
        noise.estimate(tmp_path, "/h.spice", "/n.spice", c_a_farad=20.5e-12, v_a_peak=0.17)
