"""Known answers and broken inputs for the oscillator bench's measurements."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vco  # noqa: E402

VDD = 0.7
STEP = 1e-12
RAMP = 15e-12


def square(t, rises, falls):
    """Full-swing wave with linear ramps of RAMP centred on the given edge times."""
    v = np.zeros_like(t)
    for up, down in zip(rises, falls):
        v += np.clip((t - up) / RAMP + 0.5, 0, 1) - np.clip((t - down) / RAMP + 0.5, 0, 1)
    return VDD * v


def clock(freq, cycles, start=40e-12, duty=0.5):
    period = 1 / freq
    rises = start + period * np.arange(cycles)
    return rises, rises + duty * period


# crossings and frequency

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.2, 0.6, 0.2, 0.0])
    assert vco.crossings(t, v, 0.35) == pytest.approx([1.375])
    assert vco.crossings(t, v, 0.35, rising=False) == pytest.approx([2.625])


def test_crossings_keep_rising_and_falling_apart():
    rises, falls = clock(5e9, 6, duty=0.3)
    t = np.arange(0, 1.4e-9, STEP)
    wave = square(t, rises, falls)
    assert vco.crossings(t, wave, VDD / 2) == pytest.approx(rises, abs=0.1e-12)
    assert vco.crossings(t, wave, VDD / 2, rising=False) == pytest.approx(falls, abs=0.1e-12)


@pytest.mark.parametrize("freq", [3.3e9, 5e9, 6.6e9])
def test_frequency_known_answer(freq):
    rises, falls = clock(freq, 20)
    t = np.arange(0, rises[-1] + 0.5 / freq, STEP)
    edges = vco.crossings(t, square(t, rises, falls), VDD / 2)
    assert vco.frequency(edges) == pytest.approx(freq, rel=1e-4)


def test_frequency_sees_half_rate():
    rises, falls = clock(2.5e9, 20)
    t = np.arange(0, rises[-1] + 0.2e-9, STEP)
    edges = vco.crossings(t, square(t, rises, falls), VDD / 2)
    assert vco.frequency(edges) == pytest.approx(2.5e9, rel=1e-4)
    assert vco.frequency(edges) < 0.6 * 5e9


def test_frequency_skips_the_first_cycles():
    # A slow start (first five periods twice as long) must not reach the result.
    periods = [400e-12] * 5 + [200e-12] * 15
    rises = 50e-12 + np.concatenate([[0.0], np.cumsum(periods)])
    assert vco.frequency(rises) == pytest.approx(5e9, rel=1e-9)


def test_frequency_rejects_short_irregular_and_garbled_edges():
    rises = 1e-12 + 200e-12 * np.arange(20)
    with pytest.raises(vco.MeasureError):
        vco.frequency(rises[:12])
    missing = np.delete(rises, 9)
    with pytest.raises(vco.MeasureError):
        vco.frequency(missing)
    with pytest.raises(vco.MeasureError):
        vco.frequency(rises[::-1])
    garbled = rises.copy()
    garbled[7] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.frequency(garbled)
    with pytest.raises(vco.MeasureError):
        vco.frequency(rises, first=8, last=8)


def test_trace_checks():
    t = np.arange(0, 10e-12, STEP)
    with pytest.raises(vco.MeasureError):
        vco.crossings(t, np.zeros(len(t) - 1), 0.35)
    with pytest.raises(vco.MeasureError):
        vco.crossings(t[::-1], np.zeros(len(t)), 0.35)
    bad = np.zeros(len(t))
    bad[3] = np.inf
    with pytest.raises(vco.MeasureError):
        vco.crossings(t, bad, 0.35)


# overlap and span

def test_overlap_known_answer_either_order():
    assert vco.overlap_pct((4.0, 4.5), (4.3, 4.9)) == pytest.approx(40.0)
    assert vco.overlap_pct((4.3, 4.9), (4.0, 4.5)) == pytest.approx(40.0)


def test_overlap_uses_the_narrower_band_first_or_second():
    narrow, wide = (4.0, 4.4), (4.2, 5.0)
    assert vco.overlap_pct(narrow, wide) == pytest.approx(50.0)
    assert vco.overlap_pct(wide, narrow) == pytest.approx(50.0)


def test_overlap_gap_is_negative():
    assert vco.overlap_pct((4.0, 4.2), (4.3, 4.6)) == pytest.approx(-50.0)


def test_overlap_rejects_broken_ranges():
    with pytest.raises(vco.MeasureError):
        vco.overlap_pct((4.5, 4.0), (4.3, 4.9))
    with pytest.raises(vco.MeasureError):
        vco.overlap_pct((4.0, math.nan), (4.3, 4.9))
    with pytest.raises(vco.MeasureError):
        vco.overlap_pct((4.0,), (4.3, 4.9))


@pytest.mark.parametrize("worst_first", [True, False])
def test_smallest_overlap_picks_the_worst_pair(worst_first):
    # Overlaps 25% and 60%, the small one at the top pair or at the bottom pair.
    good = [(5.0, 6.0), (4.6, 5.6)]
    poor = [(5.0, 6.0), (4.25, 5.25)]
    pairs = [poor, good] if worst_first else [good, poor]
    ranges = {0: pairs[0][0], 1: pairs[0][1]}
    shift = pairs[0][1][0] / pairs[1][0][0]
    ranges[2] = tuple(f * shift for f in pairs[1][1])
    overlap, code = vco.smallest_overlap(ranges)
    assert overlap == pytest.approx(25.0)
    assert code == (0 if worst_first else 1)


def test_smallest_overlap_rejects_missing_codes():
    with pytest.raises(vco.MeasureError):
        vco.smallest_overlap({0: (5.0, 6.0)})
    with pytest.raises(vco.MeasureError):
        vco.smallest_overlap({0: (5.0, 6.0), 2: (4.0, 5.0)})


@pytest.mark.parametrize("order", [1, -1])
def test_tuning_span_either_order(order):
    table = {0: [6.0, 6.4, 6.9], 15: [3.2, 3.4, 3.7]}
    table = dict(list(table.items())[::order])
    assert vco.tuning_span(table) == (3.2, 6.9)


def test_tuning_span_rejects_broken_tables():
    with pytest.raises(vco.MeasureError):
        vco.tuning_span({})
    with pytest.raises(vco.MeasureError):
        vco.tuning_span({0: [6.0, math.nan, 6.9]})
    with pytest.raises(vco.MeasureError):
        vco.tuning_span({0: [6.0, None, 6.9]})


# divider counts

def divided(clk_rises, ratios, delay=90e-12):
    index = np.cumsum([2] + list(ratios))
    return clk_rises[index] + delay


def test_count_cycles_known_ratio():
    clk, _ = clock(6e9, 80)
    counts = vco.count_cycles(clk, divided(clk, [16, 16, 16]))
    assert counts.tolist() == [16, 16, 16]


def test_count_cycles_sees_one_edge_off_either_way():
    clk, _ = clock(6e9, 80)
    assert vco.count_cycles(clk, divided(clk, [16, 15, 17])).tolist() == [16, 15, 17]


def test_count_cycles_counts_rising_edges_only():
    # Falling edges of the clock, offered as rising, shift no count.
    clk, falls = clock(6e9, 60, duty=0.3)
    out = divided(clk, [20, 20])
    assert vco.count_cycles(clk, out).tolist() == [20, 20]
    assert vco.count_cycles(falls, out).tolist() == [20, 20]


def test_count_cycles_rejects_broken_edges():
    clk, _ = clock(6e9, 60)
    out = divided(clk, [16, 16])
    with pytest.raises(vco.MeasureError):
        vco.count_cycles(clk, out[:1])
    with pytest.raises(vco.MeasureError):
        vco.count_cycles(clk, out[::-1])
    with pytest.raises(vco.MeasureError):
        vco.count_cycles(clk[:2], out)
    with pytest.raises(vco.MeasureError):
        vco.count_cycles(clk[10:], out)


# start-up

def ring_and_clock(start, t, freq=4e9, grow=0.4e-9):
    """Ring difference that grows from zero at `start`, and its buffered clock."""
    amplitude = 0.34 * np.clip((t - start) / grow, 0, 1)
    ring = amplitude * np.sin(2 * np.pi * freq * (t - start))
    period = 1 / freq
    # The buffer only toggles once the ring is past half its swing.
    first = start + grow / 2
    rises = np.arange(start + 2 * period, t[-1], period)
    rises = rises[rises > first]
    return ring, square(t, rises - period / 4, rises + period / 4)


def test_startup_known_answer():
    t = np.arange(0, 6.5e-9, STEP)
    ring, clk = ring_and_clock(1.0e-9, t)
    start = vco.startup_time(t, clk, ring, VDD)
    assert 1.2e-9 < start < 1.7e-9


def test_startup_late_and_stuck():
    t = np.arange(0, 6.5e-9, STEP)
    ring, clk = ring_and_clock(5.2e-9, t)
    assert vco.startup_time(t, clk, ring, VDD) > 5e-9
    stuck = np.full(len(t), 0.5)
    assert vco.startup_time(t, stuck, np.zeros(len(t)), VDD) == math.inf


def test_startup_small_swing_is_not_full_swing():
    # The ring reaches only a fifth of its final swing before 5.5 ns.
    t = np.arange(0, 6.5e-9, STEP)
    ring, clk = ring_and_clock(0.5e-9, t)
    ring = np.where(t < 5.5e-9, 0.2 * ring, ring)
    assert vco.startup_time(t, clk, ring, VDD) > 5e-9


def test_startup_rejects_broken_traces():
    t = np.arange(0, 6.5e-9, STEP)
    ring, clk = ring_and_clock(1.0e-9, t)
    with pytest.raises(vco.MeasureError):
        vco.startup_time(t, clk[:-1], ring, VDD)
    bad = ring.copy()
    bad[100] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.startup_time(t, clk, bad, VDD)
    with pytest.raises(vco.MeasureError):
        vco.startup_time(t, clk, ring, 0.0)


def test_count_cycles_with_output_on_clock_edges():
    # A divider delay of one clock period puts every output edge on a clock edge,
    # a picosecond early at the first and a picosecond late at the next.
    clk, _ = clock(5.4e9, 80)
    out = divided(clk, [16, 16, 16], delay=0.0) + np.array([-1e-12, 1e-12, -1e-12, 1e-12])
    assert vco.count_cycles(clk, out).tolist() == [16, 16, 16]
    out = divided(clk, [17, 16], delay=0.0) + np.array([1e-12, -1e-12, 1e-12])
    assert vco.count_cycles(clk, out).tolist() == [17, 16]
