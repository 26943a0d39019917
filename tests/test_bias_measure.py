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
