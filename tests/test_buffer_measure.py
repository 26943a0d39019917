"""Known answers and broken inputs for the output buffer bench's measurements."""

import math
import os
import sys

import numpy as np
import pytest

import waves
from waves import irregular_times

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import buffer  # noqa: E402

VDD = 0.7
PERIOD = 200e-12
RAMP = 16e-12
START = 30e-12


def square(t, rises, falls):
    return waves.square(t, rises, falls, RAMP, VDD)


def clock(cycles, duty, period=PERIOD):
    return waves.clock(cycles, duty, period, START)


# crossings


# duty cycle

@pytest.mark.parametrize("duty", [0.4, 0.5, 0.6])
def test_duty_known_answer_on_irregular_samples(duty):
    rises, falls = clock(15, duty)
    t = irregular_times(rises[-1] + PERIOD)
    measured = buffer.duty_cycle(t, square(t, rises, falls), VDD / 2, 0.8e-9)
    assert measured == pytest.approx(100 * duty, abs=0.02)


def test_duty_is_high_time_not_low_time():
    # A 40/60 wave must read 40, not 60 (edges swapped) or 80 or 20 (period halved or doubled).
    rises, falls = clock(15, 0.4)
    t = irregular_times(rises[-1] + PERIOD)
    measured = buffer.duty_cycle(t, square(t, rises, falls), VDD / 2, 0.8e-9)
    assert abs(measured - 40) < 0.05
    assert buffer.duty_cycle(t, VDD - square(t, rises, falls), VDD / 2, 0.8e-9) == \
        pytest.approx(60, abs=0.05)


def test_duty_ignores_the_cycles_before_start():
    # The first cycles run at 20 % and must not reach the result.
    rises = START + PERIOD * np.arange(15)
    falls = rises + np.where(np.arange(15) < 5, 0.2, 0.45) * PERIOD
    assert buffer.duty_from_edges(rises, falls, rises[5]) == pytest.approx(45)
    assert buffer.duty_from_edges(rises, falls, rises[0]) < 45


def test_duty_averages_cycles_by_time():
    rises = START + PERIOD * np.arange(7)
    falls = rises[:-1] + np.array([0.4, 0.6, 0.4, 0.6, 0.4, 0.6]) * PERIOD
    assert buffer.duty_from_edges(rises, falls, 0.0) == pytest.approx(50)


def test_frequency_known_answer():
    rises, falls = clock(15, 0.5)
    assert buffer.frequency_from_edges(rises, falls, 0.0) == pytest.approx(5e9)
    rises, falls = clock(15, 0.5, period=2 * PERIOD)
    assert buffer.frequency_from_edges(rises, falls, 0.0) == pytest.approx(2.5e9)


def test_duty_rejects_a_swapped_edge():
    rises, falls = clock(12, 0.4)
    swapped = falls.copy()
    swapped[6] = rises[6] - 0.1 * PERIOD
    with pytest.raises(buffer.MeasureError):
        buffer.duty_from_edges(rises, swapped, 0.0)


def test_duty_rejects_missing_and_extra_edges():
    rises, falls = clock(12, 0.4)
    with pytest.raises(buffer.MeasureError):
        buffer.duty_from_edges(rises, np.delete(falls, 5), 0.0)
    with pytest.raises(buffer.MeasureError):
        buffer.duty_from_edges(np.delete(rises, 5), falls, 0.0)
    with pytest.raises(buffer.MeasureError):
        buffer.duty_from_edges(rises, np.sort(np.append(falls, falls[5] + 1e-12)), 0.0)


def test_duty_rejects_too_few_cycles():
    rises, falls = clock(buffer.MIN_CYCLES, 0.5)
    with pytest.raises(buffer.MeasureError):
        buffer.duty_from_edges(rises, falls, 0.0)
    rises, falls = clock(buffer.MIN_CYCLES + 1, 0.5)
    assert buffer.duty_from_edges(rises, falls, 0.0) == pytest.approx(50)
    with pytest.raises(buffer.MeasureError):
        buffer.duty_from_edges([], [], 0.0)


def test_duty_rejects_garbled_edges():
    rises, falls = clock(12, 0.4)
    bad = rises.copy()
    bad[3] = np.nan
    with pytest.raises(buffer.MeasureError):
        buffer.duty_from_edges(bad, falls, 0.0)
    with pytest.raises(buffer.MeasureError):
        buffer.duty_from_edges(np.vstack([rises, rises]), falls, 0.0)


def test_duty_rejects_a_flat_trace():
    t = np.linspace(0, 2e-9, 2001)
    with pytest.raises(buffer.MeasureError):
        buffer.duty_cycle(t, np.full_like(t, VDD), VDD / 2, 0.8e-9)


def test_duty_rejects_an_irregular_clock():
    rises = START + np.cumsum([0] + [PERIOD] * 5 + [2 * PERIOD] + [PERIOD] * 5)
    falls = rises[:-1] + PERIOD / 2
    with pytest.raises(buffer.MeasureError):
        buffer.duty_from_edges(rises, falls, 0.0)


# worst over samples

@pytest.mark.parametrize("first, second", [(47.0, 51.0), (51.0, 47.0)])
def test_worst_error_picks_the_largest_distance_in_either_order(first, second):
    error, sample = buffer.worst_error({1: first, 2: second})
    assert error == pytest.approx(3.0)
    assert sample == (1 if first == 47 else 2)


@pytest.mark.parametrize("low, high", [(46.0, 53.5), (53.5, 46.0)])
def test_worst_error_counts_both_sides_of_fifty(low, high):
    error, sample = buffer.worst_error({"a": low, "b": high, "c": 50.0})
    assert error == pytest.approx(4.0)
    assert sample == ("a" if low == 46 else "b")


def test_worst_error_of_one_sample():
    assert buffer.worst_error({5: 52.5}) == (pytest.approx(2.5), 5)


@pytest.mark.parametrize("duties", [
    {}, {1: math.nan}, {1: 50.0, 2: math.inf}, {1: "50"}, {1: None}, {1: True},
    {1: 0.0}, {1: 100.0}, {1: -3.0},
])
def test_worst_error_rejects_missing_or_garbled_duties(duties):
    with pytest.raises(buffer.MeasureError):
        buffer.worst_error(duties)


# seeds

@pytest.mark.parametrize("text, seeds", [
    ("1-20", list(range(1, 21))), ("7", [7]), ("1,4,7-9", [1, 4, 7, 8, 9]), (" 2 - 3 ", [2, 3]),
])
def test_parse_seeds(text, seeds):
    assert buffer.parse_seeds(text) == seeds


@pytest.mark.parametrize("text", ["", "0", "0-3", "5-2", "1-", "a", "1,,2", "1-3,2", "1.5"])
def test_parse_seeds_rejects_garbled_ranges(text):
    with pytest.raises(buffer.MeasureError):
        buffer.parse_seeds(text)


# operating point search

def test_next_point_stops_inside_the_tolerance():
    assert buffer.next_point(5, 0.30, buffer.TARGET_GHZ * 1.015) is None
    assert buffer.next_point(5, 0.30, buffer.TARGET_GHZ * 0.985) is None


def test_next_point_moves_vctrl_the_right_way():
    band, vctrl = buffer.next_point(5, 0.30, 4.85)
    assert band == 5 and vctrl > 0.30
    band, vctrl = buffer.next_point(5, 0.30, 5.15)
    assert band == 5 and vctrl < 0.30


def test_next_point_uses_the_measured_slope():
    # 4 GHz/V measured, so 0.2 GHz short needs 50 mV.
    band, vctrl = buffer.next_point(5, 0.30, 4.8, previous=(5, 0.25, 4.6))
    assert band == 5 and vctrl == pytest.approx(0.35)


def test_next_point_changes_band_when_vctrl_runs_out():
    band, vctrl = buffer.next_point(5, 0.44, 4.6)
    assert band < 5 and vctrl == buffer.VCTRL_MIDDLE
    band, vctrl = buffer.next_point(5, 0.21, 5.4)
    assert band > 5 and vctrl == buffer.VCTRL_MIDDLE


def test_next_point_fails_beyond_the_last_band():
    with pytest.raises(buffer.MeasureError):
        buffer.next_point(0, 0.45, 4.0)
    with pytest.raises(buffer.MeasureError):
        buffer.next_point(15, 0.20, 6.0)
    with pytest.raises(buffer.MeasureError):
        buffer.next_point(5, 0.30, math.nan)


@pytest.mark.parametrize("phase", [0.0, 0.3, 0.7, 0.99])
def test_seed_window_reads_a_slow_clock_and_rejects_a_slower_one(phase):
    # Edges up to the end of the run, with the first one anywhere in a period
    # after the window opens.
    for ghz, fits in [(4.35, True), (2.8, False)]:
        period = 1 / (ghz * 1e9)
        rises = buffer.SETTLE + phase * period + period * np.arange(-3, 8)
        rises = rises[rises <= buffer.TSTOP]
        falls = rises[:-1] + 0.45 * period
        if fits:
            assert buffer.duty_from_edges(rises, falls, buffer.SETTLE) == pytest.approx(45)
            assert buffer.frequency_from_edges(rises, falls, buffer.SETTLE) \
                == pytest.approx(ghz * 1e9)
        else:
            with pytest.raises(buffer.MeasureError):
                buffer.duty_from_edges(rises, falls, buffer.SETTLE)
    assert buffer.SEARCH_TSTOP > buffer.TSTOP > buffer.SETTLE > buffer.SUPPLY_RAMP


@pytest.mark.parametrize("band", [0, 5, 15])
def test_every_supply_ramps_at_once_with_nring_held(band):
    sources = {line.split()[0]: line.split(None, 3)[3]
               for line in buffer._circuit(band, 0.33, 0.3371234).splitlines()
               if line.startswith("V")}
    ramp = f"pwl(0 0 {buffer.SUPPLY_RAMP:g} {{vdd}})"
    assert sources["Vdd"] == ramp
    assert sources["Vnring"] == f"pwl(0 0 {buffer.SUPPLY_RAMP:g} 0.337123400)"
    assert "Xbias" not in buffer._circuit(band, 0.33, 0.3371234)
    for bit in range(4):
        assert sources[f"Vband{bit}"] == (ramp if (band >> bit) & 1 else "0")
