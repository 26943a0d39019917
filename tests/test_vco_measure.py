"""Known answers and broken inputs for the oscillator bench's measurements."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import vco  # noqa: E402
import vco_mismatch  # noqa: E402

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


# steady frequency and slope spread

def test_steady_frequency_known_answer():
    rises = 3e-9 + 200e-12 * np.arange(12)
    assert vco.steady_frequency(rises, 3.1e-9, cycles=4) == pytest.approx(5e9, rel=1e-9)


@pytest.mark.parametrize("cycles, growth", [(8, 0.002), (8, -0.002), (2, 0.007), (2, -0.007)])
def test_steady_frequency_rejects_a_ring_still_settling(cycles, growth):
    periods = 200e-12 * (1 + growth * np.arange(16))
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    with pytest.raises(vco.MeasureError, match="moves"):
        vco.steady_frequency(rises, 0.0, cycles=cycles)


def test_steady_frequency_passes_a_period_alternating_with_the_step_grid():
    periods = 158e-12 * (1 + 0.0035 * (-1.0) ** np.arange(8))
    rises = np.concatenate([[0.0], np.cumsum(periods)])
    assert vco.steady_frequency(rises, 0.0, cycles=2) == pytest.approx(1 / 158e-12, rel=1e-9)
    assert vco.window_periods(2) == 3 and vco.window_periods(4) == 6


def test_steady_frequency_rejects_short_or_odd_windows():
    rises = 200e-12 * np.arange(6)
    with pytest.raises(vco.MeasureError):
        vco.steady_frequency(rises, 0.0, cycles=8)
    with pytest.raises(vco.MeasureError):
        vco.steady_frequency(rises, 0.0, cycles=3)
    with pytest.raises(vco.MeasureError):
        vco.steady_frequency([0.0, np.nan, 1e-10], 0.0, cycles=2)


def test_slope_spread_of_a_line_is_zero():
    assert vco.slope_spread(4.0, 4.25, 4.5) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("low, mid, high", [(4.0, 4.1, 4.4), (4.0, 4.3, 4.4)])
def test_slope_spread_known_answer_either_curvature(low, mid, high):
    # Half-window slopes 0.1 and 0.3 (either order) against a mean of 0.2: the ends
    # of the parabola sit 100% off, twice the 50% of the half windows.
    assert vco.slope_spread(low, mid, high) == pytest.approx(100.0)


def test_slope_spread_rejects_falling_or_garbled_tuning():
    with pytest.raises(vco.MeasureError):
        vco.slope_spread(4.5, 4.25, 4.0)
    with pytest.raises(vco.MeasureError):
        vco.slope_spread(4.0, float("nan"), 4.5)
    with pytest.raises(vco.MeasureError):
        vco.slope_spread(0.0, 4.25, 4.5)


# mismatch samples


def table(low_end, high_end, pair_ranges, pair=3):
    (a_low, a_high), (b_low, b_high) = pair_ranges
    return {(15, 0.20): low_end, (0, 0.45): high_end, (pair, 0.20): a_low,
            (pair, 0.45): a_high, (pair + 1, 0.20): b_low, (pair + 1, 0.45): b_high}


@pytest.mark.parametrize("order", [1, -1])
def test_summarize_picks_each_worst_sample_in_either_order(order):
    samples = {"a": table(3.4, 6.3, ((5.0, 5.6), (4.7, 5.3))),
               "b": table(3.6, 6.1, ((5.0, 5.6), (4.5, 5.1)))}
    samples = dict(list(samples.items())[::order])
    (fmin, fmax, overlap), worst = vco_mismatch.summarize(samples, 3)
    assert fmin == pytest.approx(3.6)
    assert fmax == pytest.approx(6.1)
    assert overlap == pytest.approx(100 * 0.1 / 0.6)
    assert worst == ("b", "b", "b")


def test_summarize_rejects_missing_or_garbled_samples():
    good = table(3.4, 6.3, ((5.0, 5.6), (4.7, 5.3)))
    with pytest.raises(vco.MeasureError):
        vco_mismatch.summarize({}, 3)
    broken = dict(good)
    del broken[(4, 0.45)]
    with pytest.raises(vco.MeasureError):
        vco_mismatch.summarize({"a": broken}, 3)
    broken = dict(good)
    broken[(15, 0.20)] = float("nan")
    with pytest.raises(vco.MeasureError):
        vco_mismatch.summarize({"a": broken}, 3)


def test_schedule_walks_the_pair_both_ways():
    steps = vco_mismatch.schedule(3)
    assert steps[0] == (15, 0.20) and steps[-1] == (0, 0.45)
    assert set(steps[1:5]) == {(3, 0.20), (4, 0.20), (3, 0.45), (4, 0.45)}
    assert len(vco_mismatch.schedule(0)) == 5
    with pytest.raises(vco.MeasureError):
        vco_mismatch.schedule(15)


def test_segment_frequencies_known_answer():
    times = vco.segment_times([(0, 0.2), (15, 0.2)], 0.0, "tt")
    first = 180e-12 * np.arange(1, 1 + int(times[0][2] / 180e-12))
    second = times[1][0] + 250e-12 * np.arange(1, 1 + int((times[1][2] - times[1][0]) / 250e-12))
    result = vco.segment_frequencies(np.concatenate([first, second]), times)
    assert result == pytest.approx([1 / 180e-12, 4e9], rel=1e-9)


def test_segment_frequencies_fail_on_a_dead_or_slow_segment():
    times = vco.segment_times([(0, 0.2), (15, 0.2)], 0.0, "tt")
    first = 180e-12 * np.arange(1, int(times[0][2] / 180e-12))
    with pytest.raises(vco.MeasureError):
        vco.segment_frequencies(first, times)
    slow = times[1][0] + 1e-9 * np.arange(1, 4)
    with pytest.raises(vco.MeasureError):
        vco.segment_frequencies(np.concatenate([first, slow]), times)


def test_segments_are_longer_for_slower_bands_and_vctrl_steps():
    times = vco.segment_times([(0, 0.2), (8, 0.2), (15, 0.2), (15, 0.45)], 1e-9, "ss")
    lengths = [end - begin for begin, _, end in times]
    waits = [measure - begin for begin, measure, _ in times]
    assert times[0][0] == 1e-9
    assert all(a[2] == b[0] for a, b in zip(times[:-1], times[1:]))
    assert lengths[2] > lengths[1]
    assert waits[0] == pytest.approx(vco.FIRST_SETTLE)
    assert waits[3] == pytest.approx(vco.VCTRL_SETTLE) and waits[3] > waits[2]
    with pytest.raises(vco.MeasureError):
        vco.segment_times([], 0.0, "tt")


def test_short_band_moves_wait_less_than_longer_moves():
    steps = [(0, 0.2), (1, 0.2), (3, 0.2), (6, 0.2), (4, 0.2), (4, 0.45)]
    waits = [measure - begin for begin, measure, _ in vco.segment_times(steps, 0.0, "tt")]
    assert vco.BAND_SETTLE < vco.SEGMENT_SETTLE
    assert waits[1] == pytest.approx(vco.BAND_SETTLE)
    assert waits[2] == pytest.approx(vco.BAND_SETTLE)
    assert waits[3] == pytest.approx(vco.SEGMENT_SETTLE)
    assert waits[4] == pytest.approx(vco.BAND_SETTLE)
    assert waits[5] == pytest.approx(vco.VCTRL_SETTLE)


def test_supplies_ramp_up_from_zero():
    points = vco._ramp()[len("pwl("):-1].split()
    assert points == ["0", "0", f"{vco.SUPPLY_RAMP:.4e}", "{vdd}"]
    assert vco._ramp("0.3").endswith(" 0.3)")


def test_spread_known_answer_and_broken_input():
    assert vco_mismatch.spread_pct([99.0, 101.0]) == pytest.approx(100 * math.sqrt(2) / 100)
    assert vco_mismatch.spread_pct([1.0, 1.0, 1.0]) == 0.0
    with pytest.raises(vco.MeasureError):
        vco_mismatch.spread_pct([1.0])
    with pytest.raises(vco.MeasureError):
        vco_mismatch.spread_pct([1.0, float("nan")])


def test_walk_waits_by_the_size_of_each_move():
    steps = [(15, 0.20), (1, 0.20), (2, 0.20), (2, 0.45), (1, 0.45), (0, 0.45)]
    times = vco_mismatch.walk_times(steps, 4.1e-9, "tt")
    waits = [measure - begin for begin, measure, _ in times]
    assert times[0][0] == 4.1e-9
    assert all(a[2] == b[0] for a, b in zip(times[:-1], times[1:]))
    assert waits == pytest.approx([vco.FIRST_SETTLE, vco_mismatch.FAR_SETTLE,
                                   vco_mismatch.NEAR_SETTLE, vco_mismatch.VCTRL_SETTLE,
                                   vco_mismatch.NEAR_SETTLE, vco_mismatch.NEAR_SETTLE])
    assert vco_mismatch.NEAR_SETTLE < vco_mismatch.FAR_SETTLE
    with pytest.raises(vco.MeasureError):
        vco_mismatch.walk_times([], 0.0, "tt")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_walk_windows_hold_two_cycles_of_a_slow_die(corner):
    steps = vco_mismatch.schedule(1)
    times = vco_mismatch.walk_times(steps, 0.0, corner)
    for (band, vctrl), (_, measure, end) in zip(steps, times):
        period = 1 / (vco.estimate_ghz(band, corner) * 1e9)
        if vctrl == vco_mismatch.HIGH:
            period /= 1.2
        # First edge up to one period late, then two whole periods.
        assert end - measure >= (vco.window_periods(vco_mismatch.CYCLES) + 1) * period
        assert end - measure < (vco.window_periods(vco_mismatch.CYCLES) + 1.5) * period


def walk_rises(times, periods, phase=0.3):
    rises = []
    for (begin, _, end), period in zip(times, periods):
        ticks = begin + period * (phase + np.arange(int((end - begin) / period) + 1))
        rises.append(ticks[ticks < end])
    return np.concatenate(rises)


@pytest.mark.parametrize("phase", [0.05, 0.5, 0.99])
def test_walk_windows_read_a_known_ring(phase):
    steps = vco_mismatch.schedule(1)
    times = vco_mismatch.walk_times(steps, 0.0, "tt")
    periods = [1 / (1.02 * vco.estimate_ghz(band, "tt") * 1e9) * (0.85 if v == 0.45 else 1)
               for band, v in steps]
    result = vco.segment_frequencies(walk_rises(times, periods, phase), times,
                                     vco_mismatch.CYCLES)
    assert result == pytest.approx([1 / p for p in periods], rel=1e-9)


def test_walk_windows_reject_a_slow_or_dead_segment():
    steps = vco_mismatch.schedule(1)
    times = vco_mismatch.walk_times(steps, 0.0, "tt")
    periods = [1 / (vco.estimate_ghz(band, "tt") * 1e9) / (vco_mismatch.TOP_SPEEDUP if v == 0.45
                                                         else 1) for band, v in steps]
    rises = walk_rises(times, periods, 0.99)
    assert len(vco.segment_frequencies(rises, times, vco_mismatch.CYCLES)) == len(steps)
    with pytest.raises(vco.MeasureError):
        vco.segment_frequencies(walk_rises(times, [2 * p for p in periods]), times,
                                vco_mismatch.CYCLES)
    with pytest.raises(vco.MeasureError):
        vco.segment_frequencies(rises[rises < times[-1][0]], times, vco_mismatch.CYCLES)


def supplies(lines):
    return {line.split()[0]: line.split(None, 3)[3] for line in lines
            if line.startswith("V") and "{vdd}" in line}


def test_die_powers_up_with_every_supply_at_once():
    steps = vco_mismatch.schedule(1)
    times = vco_mismatch.walk_times(steps, vco.SUPPLY_RAMP, "tt")
    lines, preset = vco._walker("w0", steps, times, VDD, vco_mismatch.DRIVE_OHMS, 0.345678912)
    ramps = supplies(lines)
    assert {"Vdd_w0", "Vbuffer_w0"} <= set(ramps)
    assert set(ramps.values()) == {vco._ramp()}
    held = [line for line in lines if line.startswith("Vnring_w0 ")]
    assert held == [f"Vnring_w0 nring_w0 0 {vco._ramp('0.345678912')}"]
    assert not any(line.startswith("Xbias") for line in lines)
    assert times[0][0] == pytest.approx(vco.SUPPLY_RAMP)
    assert preset == f"v(vctrl_w0)={steps[0][1]}"


def test_ring_deck_draws_apart_from_its_bias_deck():
    seeds = [vco.ring_seed(seed) for seed in range(1, 21)]
    assert vco.ring_seed(None) is None
    assert len(set(seeds)) == 20 and not set(seeds) & set(range(1, 21))


def test_settled_level_known_answer():
    times = np.linspace(0, 400e-9, 401)
    values = 0.346 + 0.025 * np.exp(-times / 20e-9)
    assert vco.settled_level(times, values, 400e-9) == pytest.approx(0.346, abs=1e-9)


@pytest.mark.parametrize("rate", [1e3, -1e3])
def test_settled_level_refuses_a_level_still_moving_either_way(rate):
    times = np.linspace(0, 400e-9, 401)
    values = 0.346 + rate * times
    with pytest.raises(vco.MeasureError, match="still moves"):
        vco.settled_level(times, values, 400e-9)


def test_settled_level_refuses_short_or_garbled_traces():
    times = np.linspace(0, 300e-9, 301)
    with pytest.raises(vco.MeasureError):
        vco.settled_level(times, np.full_like(times, 0.3), 400e-9)
    with pytest.raises(vco.MeasureError):
        vco.settled_level(times, np.full_like(times, 0.3), 100e-9)
    values = np.full_like(times, 0.3)
    values[5] = np.nan
    with pytest.raises(vco.MeasureError):
        vco.settled_level(times, values, 300e-9)


def test_divider_die_powers_up_with_every_supply_at_once():
    lines = vco._reference("d") + vco._oscillator("d", 0, 0.45, vco.TOP_RATIO)
    ramps = supplies(lines)
    assert {"Vbias_d", "Vdd_d", "Vbuffer_d", "Vdivider_d", "Vband_d", "Vp0_d", "Vp1_d"} <= set(ramps)
    assert set(ramps.values()) == {vco._ramp()}


def test_tuning_walks_cover_every_band_at_each_vctrl():
    walks = vco.tuning_walks()
    assert len(walks) == len(vco.VCTRL)
    for walk in walks:
        assert [band for band, _ in walk] == list(vco.BANDS)
        assert len({vctrl for _, vctrl in walk}) == 1
    assert sorted(walk[0][1] for walk in walks) == sorted(vco.VCTRL)


USAGE = """Total iterations = 4251
Transient timepoints = 2125
Accepted timepoints = 2125
Rejected timepoints = 31
Total analysis time (seconds) = 12.5
Transient analysis time = 12.4
"""


def test_deck_usage_known_answer():
    usage = vco.deck_usage("Note: no compatibility mode selected\n" + USAGE)
    assert usage == {"seconds": 12.5, "accepted": 2125, "rejected": 31}
    assert "2125 steps accepted, 31 rejected" in vco.describe_usage(usage)


@pytest.mark.parametrize("spoil", [
    lambda text: text.replace("Accepted timepoints = 2125\n", ""),
    lambda text: text.replace("Rejected timepoints = 31", "Rejected timepoints = many"),
    lambda text: text.replace("= 12.5", "= nan"),
    lambda text: text.replace("= 2125\nRejected", "= 0\nRejected"),
    lambda text: "",
])
def test_deck_usage_refuses_missing_or_garbled_logs(spoil):
    with pytest.raises(vco.MeasureError):
        vco.deck_usage(spoil(USAGE))


def test_mismatch_timing_is_the_vco_timing_with_its_own_knobs():
    steps = vco_mismatch.schedule(1)
    assert vco_mismatch.walk_times(steps, 0.0, "ss") == vco.segment_times(
        steps, 0.0, "ss", far_settle=vco_mismatch.FAR_SETTLE)
    assert vco.segment_times(steps, 0.0, "ss") != vco_mismatch.walk_times(steps, 0.0, "ss")


def test_bias_power_up_runs_under_gear_and_reads_the_settled_nring(monkeypatch):
    calls = []

    def fake(folder, corner_name, name, lines, vectors, tstop, initial, seed=None,
             max_step=None, method=None):
        calls.append((name, lines, tstop, seed, max_step, method))
        times = np.linspace(0, tstop, 401)
        return times, {vectors[0]: 0.35 + 0.02 * np.exp(-times / 10e-9)}

    monkeypatch.setattr(vco, "_simulate", fake)
    assert vco.settled_nring("folder", "ff", "seed08_bias", 8) == pytest.approx(0.35, abs=1e-9)
    name, lines, tstop, seed, max_step, method = calls[0]
    assert (name, tstop, seed, max_step) == ("seed08_bias", vco.BIAS_STOP, 8, vco.BIAS_STEP)
    assert method.startswith("gear")
    assert lines[0].startswith("Vbias_b vdd_bias_b 0 pwl(0 0 ")


def test_bias_power_up_refuses_a_bias_still_moving(monkeypatch):
    def fake(folder, corner_name, name, lines, vectors, tstop, initial, seed=None,
             max_step=None, method=None):
        times = np.linspace(0, tstop, 401)
        return times, {vectors[0]: 0.35 + 1e4 * times}

    monkeypatch.setattr(vco, "_simulate", fake)
    with pytest.raises(vco.MeasureError, match="seed03_bias: nring still moves"):
        vco.settled_nring("folder", "tt", "seed03_bias", 3)


def test_pilot_guess_known_answer():
    band0, step = vco.pilot_guess(6.0, 3.0, margin=1.2)
    assert band0 == pytest.approx(5.0)
    assert step == pytest.approx(1 / 15)
    assert vco.estimate_ghz(15, "tt", (band0, step)) == pytest.approx(2.5)
    assert vco.estimate_ghz(0, "tt", (band0, step)) == pytest.approx(5.0)


def test_pilot_guess_sizes_segments_for_a_slow_cold_die():
    # ss at -40 C on the first cut of the bias: band 0 at 3.77 GHz, band 15 at 1.79.
    pilot = vco.pilot_guess(3.77, 1.79)
    times = vco.segment_times([(0, 0.2), (15, 0.2)], 0.0, "ss", pilot=pilot)
    periods = [1 / 3.77e9, 1 / 1.79e9]
    rises = walk_rises(times, periods, 0.99)
    assert vco.segment_frequencies(rises, times) == pytest.approx([3.77e9, 1.79e9], rel=1e-9)
    # Segments sized for a die twice as fast get too few edges.
    short = vco.segment_times([(0, 0.2), (15, 0.2)], 0.0, "ss",
                              pilot=vco.pilot_guess(2 * 3.77, 2 * 1.79))
    with pytest.raises(vco.MeasureError):
        vco.segment_frequencies(walk_rises(short, periods, 0.99), short)


@pytest.mark.parametrize("band0, band15, margin", [
    (3.0, 6.0, 1.15), (5.0, 5.0, 1.15), (float("nan"), 3.0, 1.15), (5.0, -1.0, 1.15),
    (5.0, 3.0, 0.9), (True, 3.0, 1.15), ("5", 3.0, 1.15)])
def test_pilot_guess_refuses_swapped_or_garbled_figures(band0, band15, margin):
    with pytest.raises(vco.MeasureError):
        vco.pilot_guess(band0, band15, margin)


@pytest.mark.parametrize("tstop, step", [(37.66e-9, 4e-12), (37.67e-9, 4e-12), (400e-9, 1e-9),
                                         (13.4e-9, 2e-12)])
def test_end_time_lies_half_a_step_off_the_grid(tstop, step):
    end = vco.end_time(tstop, step)
    assert tstop <= end < tstop + 1.5 * step
    assert (end / step) % 1 == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("tstop, step", [(0.0, 4e-12), (-1e-9, 4e-12), (1e-9, 0.0),
                                         (float("nan"), 4e-12), (1e-9, float("inf"))])
def test_end_time_refuses_broken_times(tstop, step):
    with pytest.raises(vco.MeasureError):
        vco.end_time(tstop, step)


def test_divider_edges_keep_the_clock_edge_before_the_window():
    clk = 0.25e-9 * np.arange(80)
    out = np.array([3.62e-9, 8.37e-9, 13.12e-9])
    edges, outs = vco.divider_edges(clk, out, 3.6e-9)
    assert edges[0] == pytest.approx(3.5e-9) and edges[1] == pytest.approx(3.75e-9)
    assert list(outs) == list(out)
    assert list(vco.count_cycles(edges, outs)) == [19, 19]
    _, later = vco.divider_edges(clk, out, 5e-9)
    assert list(later) == list(out[1:])


def test_divider_edges_refuse_a_clock_that_starts_late_or_garbled_edges():
    with pytest.raises(vco.MeasureError):
        vco.divider_edges(4e-9 + 0.25e-9 * np.arange(10), [5e-9], 3.6e-9)
    with pytest.raises(vco.MeasureError):
        vco.divider_edges([0.0, float("nan")], [1e-9], 0.5e-9)
    with pytest.raises(vco.MeasureError):
        vco.divider_edges([[0.0, 1e-9]], [1e-9], 0.5e-9)
