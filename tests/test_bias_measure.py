"""Known answers and broken inputs for the preset-level check of benches/bias.py."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import bias  # noqa: E402


def test_equal_steps():
    levels = [0.21 + 0.0343 * code for code in range(8)]
    smallest, largest = bias.step_spread_mv(levels)
    assert smallest == pytest.approx(34.3)
    assert largest == pytest.approx(34.3)


@pytest.mark.parametrize("where", [0, 3, 6])
def test_one_short_step_is_found_anywhere(where):
    steps = [34.0] * 7
    steps[where] = 17.0
    levels = [0.21]
    for step in steps:
        levels.append(levels[-1] + step / 1e3)
    assert bias.step_spread_mv(levels) == pytest.approx((17.0, 34.0))


@pytest.mark.parametrize("levels", [
    [0.21, 0.25, 0.25, 0.30],
    [0.45, 0.41, 0.38],
    [0.21],
    [],
    [0.21, float("nan"), 0.28],
])
def test_levels_that_do_not_rise_fail(levels):
    with pytest.raises(ValueError):
        bias.step_spread_mv(levels)


def test_sigma_known_answer():
    # standard deviation 14.142 over a mean of 100
    assert bias.sigma_pct([90.0, 110.0]) == pytest.approx(14.1421, rel=1e-4)


def test_sigma_follows_the_spread_not_the_scale():
    wide = bias.sigma_pct([98.0, 100.0, 102.0])
    assert bias.sigma_pct([99.0, 100.0, 101.0]) == pytest.approx(wide / 2)
    assert bias.sigma_pct([196.0, 200.0, 204.0]) == pytest.approx(wide)


@pytest.mark.parametrize("values", [[], [100.0], [100.0, float("nan")], [100.0, -100.0],
                                    [100.0, float("inf")], [0.0, 0.0]])
def test_sigma_of_bad_samples_fails(values):
    with pytest.raises(ValueError):
        bias.sigma_pct(values)
