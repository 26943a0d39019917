"""Known answers and broken inputs for the divider bench's measurements."""

import os
import sys

import numpy as np
import pytest

import waves

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import divider  # noqa: E402

VDD = 0.7
PERIOD = 200e-12
RAMP = 20e-12
STEP = 1e-12


def square(t, rises, falls):
    return waves.square(t, rises, falls, RAMP, VDD)


def clock(cycles, period=PERIOD, start=50e-12):
    return waves.clock(cycles, 0.5, period, start)


def divided(clk_rises, ratios, delay, high_periods, period=PERIOD):
    """Output rising `delay` after every ratio-th input edge, high for a given number of periods."""
    index = np.cumsum([0] + list(ratios))
    rises = clk_rises[index] + delay
    falls = rises + np.resize(high_periods, len(rises)) * period
    return rises, falls


@pytest.fixture
def ratio_18():
    rises, falls = clock(120)
    t = np.arange(0, rises[-1] + PERIOD, STEP)
    out_rises, out_falls = divided(rises, [18] * 5, 120e-12, 3)
    return t, square(t, rises, falls), square(t, out_rises, out_falls)


def test_counts_exact_ratio(ratio_18):
    t, clk, out = ratio_18
    counts = divider.count_cycles(divider.crossings(t, clk, VDD / 2),
                                  divider.crossings(t, out, VDD / 2))
    assert counts.tolist() == [18, 18, 18, 18, 18]


def test_counts_follow_each_cycle():
    rises, falls = clock(120)
    t = np.arange(0, rises[-1] + PERIOD, STEP)
    pattern = [18, 19, 17, 20, 16]
    out_rises, out_falls = divided(rises, pattern, 60e-12, 2)
    counts = divider.count_cycles(divider.crossings(t, square(t, rises, falls), VDD / 2),
                                  divider.crossings(t, square(t, out_rises, out_falls), VDD / 2))
    assert counts.tolist() == pattern


def test_counts_ignore_output_falling_edges():
    # Unequal high times make the falling-edge intervals 16 and 20 against rising 18 and 18.
    rises, falls = clock(120)
    t = np.arange(0, rises[-1] + PERIOD, STEP)
    out_rises, out_falls = divided(rises, [18] * 4, 60e-12, [2, 4])
    out = square(t, out_rises, out_falls)
    counts = divider.count_cycles(divider.crossings(t, square(t, rises, falls), VDD / 2),
                                  divider.crossings(t, out, VDD / 2))
    assert counts.tolist() == [18, 18, 18, 18]


def test_delay_from_rising_input_edge(ratio_18):
    t, clk, out = ratio_18
    delay = divider.edge_delay(divider.crossings(t, clk, VDD / 2),
                               divider.crossings(t, out, VDD / 2))
    assert delay == pytest.approx(np.full(6, 120e-12), abs=0.3e-12)


def test_delay_longer_than_one_period():
    rises, falls = clock(120)
    t = np.arange(0, rises[-1] + PERIOD, STEP)
    out_rises, out_falls = divided(rises, [18] * 5, 250e-12, 3)
    clk_edges = divider.crossings(t, square(t, rises, falls), VDD / 2)
    out_edges = divider.crossings(t, square(t, out_rises, out_falls), VDD / 2)
    assert divider.edge_delay(clk_edges, out_edges) == pytest.approx(np.full(6, 50e-12), abs=0.3e-12)
    assert divider.edge_delay(clk_edges, out_edges, near=230e-12) == \
        pytest.approx(np.full(6, 250e-12), abs=0.3e-12)


def test_average_power_of_known_current():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where((t % 1e-9) < 0.25e-9, 400e-6, 0.0)
    assert divider.average_power(t, current, VDD, 2e-9, 6e-9) == pytest.approx(70e-6, rel=0.02)


def test_switched_capacitance_of_known_charge():
    # 1.4 fF charged to 0.7 V by a 20 ps square of current on every rising edge
    t = np.arange(0, 4e-9, 0.5e-12)
    charge = 1.4e-15 * VDD
    current = np.where((t % PERIOD) < 20e-12, charge / 20e-12, -0.5 * charge / 20e-12)
    capacitance = divider.switched_capacitance(t, current, VDD, 0.4e-9, 3.4e-9, 15)
    assert capacitance == pytest.approx(1.4e-15, rel=0.02)


def test_ratio_from_p_pins():
    t = np.linspace(0, 1e-9, 101)
    high, low = np.full_like(t, VDD), np.zeros_like(t)
    step = np.where(t < 0.5e-9, 0.0, VDD)
    ratios = divider.ratio_at(t, [step, high, low, low], [0.2e-9, 0.8e-9], VDD)
    assert ratios.tolist() == [18, 19]
    assert divider.ratio_at(t, [low, low, high, low], [0.3e-9], VDD).tolist() == [20]


def test_missing_output_raises(ratio_18):
    t, clk, _ = ratio_18
    clk_edges = divider.crossings(t, clk, VDD / 2)
    flat = divider.crossings(t, np.zeros_like(t), VDD / 2)
    with pytest.raises(divider.MeasureError):
        divider.count_cycles(clk_edges, flat)
    with pytest.raises(divider.MeasureError):
        divider.edge_delay(clk_edges, flat)


def test_missing_input_edge_raises(ratio_18):
    t, clk, out = ratio_18
    clk_edges = divider.crossings(t, clk, VDD / 2)
    out_edges = divider.crossings(t, out, VDD / 2)
    with pytest.raises(divider.MeasureError):
        divider.count_cycles(np.delete(clk_edges, 40), out_edges)
    with pytest.raises(divider.MeasureError):
        divider.count_cycles(clk_edges[:60], out_edges)
    with pytest.raises(divider.MeasureError):
        divider.count_cycles([], out_edges)


def test_p_pin_between_levels_raises():
    t = np.linspace(0, 1e-9, 101)
    half = np.full_like(t, VDD / 2)
    low = np.zeros_like(t)
    with pytest.raises(divider.MeasureError):
        divider.ratio_at(t, [half, low, low, low], [0.5e-9], VDD)


def test_window_outside_trace_raises():
    t = np.linspace(0, 1e-9, 101)
    current = np.ones_like(t)
    with pytest.raises(divider.MeasureError):
        divider.average_power(t, current, VDD, 0.5e-9, 2e-9)
    with pytest.raises(divider.MeasureError):
        divider.switched_capacitance(t, current, VDD, 0.2e-9, 0.8e-9, 0)
