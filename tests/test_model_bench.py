import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model  # noqa: E402
import spice  # noqa: E402


def relock_lines(values):
    """Model output with one relock figure for each band and direction, in the model's order."""
    lines = ["# relock: whole window of each band"]
    channels = {4.0: (5, "integer n 16", "n 16 K 180 M 1000", 90.0),
                4.5: (8, "n 17 K -390 M 1000", "n 18 K 150 M 1000", 605.0),
                5.0: (11, "n 19 K -100 M 1000", "integer n 20", 550.0)}
    for (ghz, direction), ns in zip([(g, d) for g in (4.0, 4.5, 5.0) for d in ("up", "down")], values):
        band, low, high, mhz = channels[ghz]
        start, end = (low, high) if direction == "up" else (high, low)
        change = mhz if direction == "up" else -mhz
        lines.append(f"# n 18 K 0 M 1000 (4.5000 GHz): band {band}, icp 11, ctrim 6, vctrl 0.300 V, lock 1 after 1.0 us")
        lines.append(f"# relock band {band} (picked for {ghz:.1f} GHz), {direction}, {start} to {end}, {change:.1f} MHz")
        lines.append(f"relock_ns = {ns:.1f}")
    return lines


def test_relock_figures_name_band_and_direction():
    figures = model.relock_figures(relock_lines([400, 410, 600, 620, 700, 690]))
    assert [(band, direction, ns) for band, _, direction, ns in figures] == [
        (5, "up", 400.0), (5, "down", 410.0), (8, "up", 600.0), (8, "down", 620.0),
        (11, "up", 700.0), (11, "down", 690.0)]


@pytest.mark.parametrize("values, slowest", [([400, 410, 600, 620, 700, 990], "990.0 ns, down in band 11"),
                                             ([990, 410, 600, 620, 700, 400], "990.0 ns, up in band 5")])
def test_relock_summary_takes_the_slowest_in_either_order(values, slowest):
    assert slowest in model.relock_summary(model.relock_figures(relock_lines(values)))


def test_relock_figure_without_its_name_fails():
    lines = relock_lines([400] * 6)
    del lines[-2]
    with pytest.raises(spice.SimulationError, match="no line naming"):
        model.relock_figures(lines)


def test_relock_figures_missing_a_band_fail():
    lines = relock_lines([400] * 6)[:-3]
    with pytest.raises(spice.SimulationError, match="expected"):
        model.relock_figures(lines)


def test_relock_up_that_lowers_the_frequency_fails():
    lines = relock_lines([400] * 6)
    lines[2] = lines[2].replace("90.0 MHz", "-90.0 MHz")
    with pytest.raises(spice.SimulationError, match="changes by"):
        model.relock_figures(lines)


def test_garbled_relock_name_fails():
    lines = relock_lines([400] * 6)
    lines[5] = lines[5].replace("picked for", "chosen for")
    with pytest.raises(spice.SimulationError, match="no line naming"):
        model.relock_figures(lines)
