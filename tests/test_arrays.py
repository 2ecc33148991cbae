import pytest

from shuquad import arrays


def ideal(unit=3300.0, fixed=36):
    return [(fixed + code) * unit for code in range(32)]


def test_planned_r3_reach_and_step():
    figures = arrays.r3_figures(ideal())
    assert figures["r3_up_pct"] == pytest.approx(100 * ((48 / 36) ** 0.5 - 1), rel=1e-9)
    assert figures["r3_down_pct"] == pytest.approx(100 * (1 - (48 / 67) ** 0.5), rel=1e-9)
    assert figures["r3_step_pct"] == pytest.approx(100 * (1 - (36 / 37) ** 0.5), rel=1e-9)


def test_a_short_fixed_part_misses_the_step():
    assert arrays.r3_figures(ideal(fixed=32))["r3_step_pct"] > 1.4


def test_reach_directions_are_not_swapped():
    figures = arrays.r3_figures(ideal(fixed=40))
    assert figures["r3_up_pct"] == pytest.approx(100 * ((52 / 40) ** 0.5 - 1), rel=1e-9)
    assert figures["r3_down_pct"] == pytest.approx(100 * (1 - (52 / 71) ** 0.5), rel=1e-9)


def test_non_monotonic_array_fails():
    ohms = ideal()
    ohms[8], ohms[7] = ohms[7], ohms[8]
    with pytest.raises(ValueError):
        arrays.r3_figures(ohms)


def test_wrong_count_fails():
    with pytest.raises(ValueError):
        arrays.r3_figures(ideal()[:31])


def test_deck_ties_each_code():
    deck = arrays.r3_deck("h.spice", "n.spice")
    assert "Xr3_12 a12 vcm 0 vdd vdd 0 0 0 vdd vdd 0 r3_array" in deck
    assert "Xr3_31 a31 vcm vdd vdd vdd vdd vdd 0 vdd vdd 0 r3_array" in deck


def test_deck_ties_the_coarse_setting():
    deck = arrays.r3_deck("h.spice", "n.spice", t2code=0b10)
    assert "Xr3_0 a0 vcm 0 0 0 0 0 vdd 0 vdd 0 r3_array" in deck
