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
