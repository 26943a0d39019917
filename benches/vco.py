#!/usr/bin/env python3
"""Oscillator testbench: tuning of every band, band overlap, loaded divider counts and start-up."""

import argparse
import concurrent.futures
import csv
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from traces import MeasureError, check_trace, crossings  # noqa: E402

BANDS = range(16)
VCTRL = (0.20, 0.325, 0.45)
FILTER_OHMS = 6e3
FILTER_FARADS = 0.16e-12
CLOCK_LOAD = 20e-15
STAND_IN_LOAD = 2e-15
NRING_AMPS = 112e-6
SUPPLY_RAMP = 100e-12
# The bias block settles for hundreds of ns after its power-up (nring comes down
# from 25 mV high with a time constant of about 1 ns, then creeps), which a ring
# at 4 ps a step can't afford. So each die's bias powers up in a deck of its own
# at 1 ns steps, as in the block measurements, and its ring decks hold nring at
# the level that it settles to, ramped with the other supplies.
BIAS_RAMP = 50e-9
BIAS_STEP = 1e-9
BIAS_STOP = 400e-9
BIAS_CHECK = 150e-9
BIAS_TOLERANCE = 1e-4
# Under trap, seed 8's bias stopped at ff with "timestep too small" in its core
# 28 ns into the ramp. Gear carries it through and settles to the same nring
# (0.345888 V both ways at tt).
BIAS_METHOD = "gear maxord=2"
# A die's ring deck draws its offsets with a seed of its own. With the seed of its
# bias deck, each ring device would repeat the offset of the bias device at the
# same place in the netlist.
RING_SEED_OFFSET = 1000
# On a held nring the ring runs within 0.1% of its own frequency 0.7 ns after the
# ramp (band 15 at tt).
FIRST_SETTLE = 1.2e-9
SEGMENT_SETTLE = 0.5e-9
# A move of one or two codes settles within 0.03% after 0.3 ns (bands 0 to 14
# at tt).
BAND_SETTLE = 0.3e-9
VCTRL_SETTLE = 0.6e-9
EDGE = 20e-12
# Two cycles read within 0.02% of four once the ring has settled (4 ps steps,
# tt), and each window leaves 1.2 cycles of the low guess for the first edge and
# one more for the settling check.
CYCLES = 2
FIRST_CYCLE = 5
LAST_CYCLE = 15
# At the top of the window every band runs at least 1.2 times its low guess at
# every corner, with mismatch.
TOP_SPEEDUP = 1.15
# Band 0 at ff with 4 ps steps shows 0.3% between two-cycle windows that does not
# settle out, so the limit sits just above it.
DRIFT = 0.005
# A 3.5 ps step read band 0 0.14% low against 2 ps at tt; 4 ps saves another
# eighth of the run for a little more.
MAX_STEP = 4e-12
# The TSPC cell stops the run with "timestep too small" above 2 ps.
DIVIDER_MAX_STEP = 2e-12
# Each band at 0.20 V lies above BAND0_GHZ / (1 + BAND_STEP * band) at each
# corner, with room for mismatch (band 15 at ss runs at 2.29 GHz against 2.04),
# and segments are sized from them. A segment that gets too few edges fails the
# bench.
BAND0_GHZ = {"tt": 4.9, "ss": 3.7, "ff": 4.6}
BAND_STEP = 0.054
# This bench sizes its segments from a pilot deck instead, because a corner's
# name does not hold its temperature or supply: at ss and -40 C band 0 ran at
# 3.77 GHz at 0.20 V, under the 5.0 GHz that ss then had in the table. The pilot
# reads band 0 and band 15 at the bottom of the window on segments sized for
# PILOT_GHZ, and the walks take its figures PILOT_MARGIN low.
PILOT_GHZ = 1.0
PILOT_MARGIN = 1.15
RATIO = 16
# 19 (p = 0011) makes the first two cells swallow at band 0's top speed, where 20
# left the first cell idle
TOP_RATIO = 19
DIVIDER_CYCLES = 2
POWER_BAND = 8
STARTUP_LIMIT = 2e-9
# The divider counts once band 0 runs within about 1% of its top frequency (3.5 ns
# after the ramp at tt), and a later start of the ring leaves fewer whole cycles,
# which count as divider errors.
DIVIDER_SETTLE = 3.5e-9
TWIN_CYCLES = 20


# Measurement

def frequency(rises, first=FIRST_CYCLE, last=LAST_CYCLE):
    """Mean frequency from rising edge `first` to rising edge `last`."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise MeasureError("edge times must be a 1-D list of numbers")
    if not 0 <= first < last:
        raise MeasureError("cycle window is empty")
    if len(rises) <= last:
        raise MeasureError(f"{len(rises)} rising edges, {last + 1} needed")
    gaps = np.diff(rises[first:last + 1])
    if np.any(gaps <= 0):
        raise MeasureError("edges are not in order")
    period = float(np.median(gaps))
    if np.max(gaps) > 1.25 * period or np.min(gaps) < 0.8 * period:
        raise MeasureError("edges are not regular over the measured cycles")
    return (last - first) / (rises[last] - rises[first])


def overlap_pct(band_a, band_b):
    """Overlap of two tuning ranges (low, high) in % of the narrower one; negative for a gap."""
    ranges = []
    for band in (band_a, band_b):
        if len(band) != 2:
            raise MeasureError(f"tuning range {band} is not a low-high pair")
        low, high = (float(x) for x in band)
        if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
            raise MeasureError(f"tuning range {band} is not a low-high pair")
        ranges.append((low, high))
    (low_a, high_a), (low_b, high_b) = ranges
    shared = min(high_a, high_b) - max(low_a, low_b)
    return 100 * shared / min(high_a - low_a, high_b - low_b)


def smallest_overlap(ranges):
    """Smallest overlap of code neighbours and the faster code of that pair."""
    codes = sorted(ranges)
    if len(codes) < 2 or codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError("band codes must be two or more in a row")
    pairs = [(overlap_pct(ranges[code], ranges[code + 1]), code) for code in codes[:-1]]
    return min(pairs)


def tuning_span(table):
    """Lowest and highest frequency over a {band: [f at each vctrl]} table."""
    values = [f for row in table.values() for f in row]
    if not values:
        raise MeasureError("no frequencies in the table")
    if not all(isinstance(f, (int, float)) and math.isfinite(f) and f > 0 for f in values):
        raise MeasureError("frequencies must be positive numbers")
    return min(values), max(values)


def _edge_lists(clk_rises, out_rises):
    """Both edge lists as 1-D arrays of finite times."""
    clk_rises = np.asarray(clk_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    if clk_rises.ndim != 1 or out_rises.ndim != 1:
        raise MeasureError("edge times must be 1-D lists")
    if not (np.all(np.isfinite(clk_rises)) and np.all(np.isfinite(out_rises))):
        raise MeasureError("edge times hold NaN or inf")
    return clk_rises, out_rises


def count_cycles(clk_rises, out_rises):
    """Clock rising edges in each divider cycle, one count for each pair of output edges.

    An output edge can land on a clock edge when the divider's delay is close to a
    whole clock period, and a plain count over (out[k], out[k+1]] then flips by one.
    Each cycle is therefore shifted as a whole so that it starts in the middle of the
    clock gap that holds out[k]."""
    clk_rises, out_rises = _edge_lists(clk_rises, out_rises)
    if len(clk_rises) < 3:
        raise MeasureError("clock has fewer than three rising edges")
    if len(out_rises) < 2:
        raise MeasureError("divider output has fewer than two rising edges")
    if np.any(np.diff(clk_rises) <= 0) or np.any(np.diff(out_rises) <= 0):
        raise MeasureError("edges are not in order")
    if clk_rises[0] > out_rises[0]:
        raise MeasureError("divider output moves before the clock runs")
    counts = []
    for start, stop in zip(out_rises[:-1], out_rises[1:]):
        after = np.searchsorted(clk_rises, start, side="right")
        if after >= len(clk_rises):
            break
        shift = start - (clk_rises[after - 1] + clk_rises[after]) / 2
        if stop - shift > clk_rises[-1]:
            break
        inside = (clk_rises > start - shift) & (clk_rises <= stop - shift)
        counts.append(int(np.sum(inside)))
    if not counts:
        raise MeasureError("clock edges do not cover a whole divider cycle")
    return np.array(counts)


def divider_edges(clk_rises, out_rises, begin):
    """Divider output edges after begin, and the clock edges from the last one
    before begin on, so that an output edge just after begin still has the clock
    edge before it that count_cycles needs."""
    clk_rises, out_rises = _edge_lists(clk_rises, out_rises)
    before = np.searchsorted(clk_rises, begin, side="right") - 1
    if before < 0:
        raise MeasureError(f"the clock has no edge before {begin * 1e9:.3f} ns")
    return clk_rises[before:], out_rises[out_rises > begin]


def startup_time(t, clock, ring, vdd, share=0.8):
    """Time from which clock toggles rail to rail every cycle with the ring at full swing.

    Full swing is a ring amplitude (|outp - outn| peak in each half cycle) of at least
    `share` of the amplitude over the last three cycles. Returns inf if the
    oscillation never gets there."""
    t, clock = check_trace(t, clock)
    _, ring = check_trace(t, ring)
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    ups = crossings(t, clock, 0.9 * vdd)
    downs = crossings(t, clock, 0.1 * vdd, rising=False)
    if len(ups) < 5 or len(downs) < 5:
        return math.inf
    period = float(np.median(np.diff(ups[-4:])))
    if period <= 0:
        return math.inf
    edges = np.sort(np.concatenate([ups, downs]))
    kinds = np.concatenate([np.ones(len(ups)), np.zeros(len(downs))])[
        np.argsort(np.concatenate([ups, downs]))]
    # The ring's half cycles, as the spans between sign changes of outp - outn.
    flips = np.concatenate([crossings(t, ring, 0.0), crossings(t, ring, 0.0, rising=False)])
    flips = np.sort(flips)
    if len(flips) < 7:
        return math.inf
    peaks = np.array([np.max(np.abs(ring[(t >= a) & (t <= b)]), initial=0.0)
                      for a, b in zip(flips[:-1], flips[1:])])
    full = np.mean(peaks[-6:])
    start = t[-1] - 3 * period
    # Walk back from the end while the clock alternates and its edges stay regular.
    good = len(edges) - 1
    while good > 0:
        gap = edges[good] - edges[good - 1]
        if kinds[good] == kinds[good - 1] or not 0.3 * period < gap < 0.7 * period:
            break
        good -= 1
    clock_start = edges[good]
    late = np.nonzero(peaks < share * full)[0]
    ring_start = flips[late[-1] + 1] if len(late) else flips[0]
    since = max(clock_start, ring_start)
    return since if since < start else math.inf


def window_periods(cycles=CYCLES):
    """Periods that steady_frequency reads: the window and its shifted copy."""
    return cycles + cycles // 2


def steady_frequency(rises, start, cycles=CYCLES, drift=DRIFT):
    """Mean frequency over `cycles` periods from the first rising edge after start.

    The same window moved on by half its length must agree within `drift`, so a
    ring that is still settling fails instead of giving a figure. Both windows
    hold an even number of periods, because at 4 ps steps a fast ring's period
    alternates from one cycle to the next with the step grid (by 0.7% in band 1
    at ff)."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise MeasureError("edge times must be a 1-D list of numbers")
    if cycles < 2 or cycles % 2:
        raise MeasureError("the window needs an even number of cycles")
    rises = rises[rises >= start]
    half = cycles // 2
    whole = frequency(rises, 0, cycles)
    later = frequency(rises, half, half + cycles)
    if abs(later / whole - 1) > drift:
        raise MeasureError(f"frequency moves by {100 * (later / whole - 1):.2f}% "
                           f"over {half} cycles")
    return whole


def slope_spread(low, mid, high):
    """Largest deviation of the local tuning slope from its mean over the window, in %.

    The parabola through three equally spaced points has its steepest and
    flattest slope at the ends, each off the mean by the difference of the
    two half-window slopes."""
    values = [float(x) for x in (low, mid, high)]
    if not all(math.isfinite(x) and x > 0 for x in values):
        raise MeasureError("frequencies must be positive numbers")
    low, mid, high = values
    if high <= low:
        raise MeasureError("frequency does not rise over the window")
    first, second = mid - low, high - mid
    return 100 * abs(second - first) / (first + second) * 2


def deck_usage(log):
    """Analysis seconds and accepted and rejected time points from an ngspice
    log that ends with `rusage all`."""
    labels = {"seconds": "Total analysis time (seconds)", "accepted": "Accepted timepoints",
              "rejected": "Rejected timepoints"}
    usage = {}
    for key, label in labels.items():
        found = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\S+)\s*$", log, re.M)
        if not found:
            raise MeasureError(f"ngspice log has no '{label}'")
        try:
            usage[key] = float(found[-1])
        except ValueError as problem:
            raise MeasureError(f"ngspice log gives '{label}' as {found[-1]}") from problem
    if not (math.isfinite(usage["seconds"]) and usage["seconds"] >= 0
            and usage["accepted"] >= 1 and usage["rejected"] >= 0):
        raise MeasureError(f"ngspice usage {usage} is not possible")
    return usage


def describe_usage(usage):
    return (f"{usage['seconds']:.1f} s of analysis, {usage['accepted']:.0f} steps accepted, "
            f"{usage['rejected']:.0f} rejected")


# Decks

def _folder(corner_name):
    if "SIGNOFF_DIR" in os.environ:
        return spice.workdir("vco", corner_name)
    path = os.path.join(spice.ROOT, "build/dev/vco", spice.corner(corner_name)["name"])
    os.makedirs(path, exist_ok=True)
    return path


def _has_cell(cell):
    return os.path.exists(os.path.join(spice.ROOT, "analog", cell + ".sp"))


def _has_divider():
    return all(_has_cell(cell) for cell in ("div23_tspc", "div23", "divider"))


def _ramp(level="{vdd}"):
    return f"pwl(0 0 {SUPPLY_RAMP:.4e} {level})"


def settled_level(times, values, stop, check=BIAS_CHECK, tolerance=BIAS_TOLERANCE):
    """Value of a trace at stop, which must lie within tolerance (relative) of its
    value a check time earlier."""
    times, values = check_trace(times, values)
    if not times[0] <= stop - check < stop <= times[-1] * (1 + 1e-9):
        raise MeasureError(f"trace of {times[0]:.3e} to {times[-1]:.3e} s does not hold "
                           f"{stop - check:.3e} to {stop:.3e} s")
    now, before = np.interp([stop, stop - check], times, values)
    if abs(now - before) > tolerance * max(abs(now), 0.1):
        raise MeasureError(f"still moves {1e3 * (now - before):+.3f} mV in the "
                           f"{check * 1e9:.0f} ns before {stop * 1e9:.0f} ns")
    return float(now)


def settled_nring(folder, corner_name, name, seed=None, select=("vss", "vss", "vss")):
    """nring of one die's bias block after its own power-up, with vsel tied as given."""
    lines = [f"Vbias_b vdd_bias_b 0 pwl(0 0 {BIAS_RAMP:.4e} {{vdd}})",
             f"Xbias_b {' '.join(select)} nbias_b pbias_b nring_b vpre_b vdd_bias_b vss bias"]
    t, wave = _simulate(folder, corner_name, name, lines, ["v(nring_b)"], BIAS_STOP, "", seed,
                        max_step=BIAS_STEP, method=BIAS_METHOD)
    try:
        return settled_level(t, wave["v(nring_b)"], BIAS_STOP)
    except MeasureError as problem:
        raise MeasureError(f"{name}: nring {problem}") from problem


def ring_seed(seed):
    """Mismatch seed of the ring deck of the die whose bias deck has seed."""
    return None if seed is None else int(seed) + RING_SEED_OFFSET


def _held_bias(tag, nring):
    """nring held at its settled level, or a bench diode when there is no level."""
    if nring is None:
        return _reference(tag, bench_diode=True)
    return [f"Vnring_{tag} nring_{tag} 0 {_ramp(f'{nring:.9f}')}"]


def _reference(tag, bench_diode=False):
    """The oscillator's own bias block on a supply that ramps from t = 0."""
    lines = [f"Vbias_{tag} vdd_bias_{tag} 0 {_ramp()}"]
    if _has_cell("bias") and not bench_diode:
        lines.append(f"Xbias_{tag} vss vss vss nbias_{tag} pbias_{tag} nring_{tag} vpre_{tag} "
                     f"vdd_bias_{tag} vss bias")
    else:
        lines += [f"Iring_{tag} vdd_bias_{tag} nring_{tag} {NRING_AMPS}",
                  f"Nring_{tag} nring_{tag} nring_{tag} vss vss nmos_rvt nfin=768 l=320n"]
    return lines


def _oscillator(tag, band, vctrl, divider_ratio=None):
    """One oscillator with both buffers, its own supplies and its own vctrl source."""
    lines = [f"Vdd_{tag} vdd_{tag} 0 {_ramp()}",
             f"Vbuffer_{tag} vbuf_{tag} 0 {_ramp()}",
             f"Vset_{tag} vset_{tag} 0 {vctrl}",
             f"Rfilter_{tag} vset_{tag} vctrl_{tag} {{{FILTER_OHMS:g}*res_scale}}",
             f"Cfilter_{tag} vctrl_{tag} vss {{{FILTER_FARADS:g}*cap_scale}}"]
    pins = [f"band_{tag}" if (band >> bit) & 1 else "vss" for bit in range(4)]
    lines.append(f"Vband_{tag} band_{tag} 0 {_ramp()}")
    lines += [f"Xvco_{tag} vctrl_{tag} {' '.join(pins)} nring_{tag} outp_{tag} outn_{tag} "
              f"vdd_{tag} vss vco",
              f"Xclock_{tag} outp_{tag} outn_{tag} clk_out_{tag} vbuf_{tag} vss outbuf",
              f"Cclock_{tag} clk_out_{tag} vss {CLOCK_LOAD:g}",
              f"Xdivclock_{tag} outp_{tag} outn_{tag} clk_{tag} vbuf_{tag} vss outbuf"]
    if divider_ratio is None:
        lines.append(f"Cdivider_{tag} clk_{tag} vss {STAND_IN_LOAD:g}")
    else:
        p = divider_ratio - RATIO
        for bit in range(4):
            level = _ramp() if (p >> bit) & 1 else "0"
            lines.append(f"Vp{bit}_{tag} p{bit}_{tag} 0 {level}")
        lines += [f"Vdivider_{tag} vdiv_{tag} 0 {_ramp()}",
                  f"Xdivider_{tag} clk_{tag} p0_{tag} p1_{tag} p2_{tag} p3_{tag} divided_{tag} "
                  f"vdiv_{tag} vss divider",
                  f"Xdetector_load_{tag} vss vdiv_{tag} divided_{tag} divided_b_{tag} "
                  "INVx1_ASAP7_75t_R"]
    return lines


def end_time(tstop, max_step):
    """A stop time at or after tstop, half a step off the max-step grid.

    A ring that runs at the max step lands on that grid one rounding error short
    of a stop time on it, and ngspice then fails on a last step of 5e-24 s
    (timestep too small at the stop time, tuning1 at ss and -40 C)."""
    if not (math.isfinite(tstop) and tstop > 0 and math.isfinite(max_step) and max_step > 0):
        raise MeasureError(f"stop time {tstop} or step {max_step} is not positive")
    return (math.ceil(tstop / max_step) + 0.5) * max_step


def _simulate(folder, corner_name, name, lines, vectors, tstop, initial, seed=None,
              max_step=MAX_STEP, method="trap"):
    # Decks run side by side, so each gets its own folder for the header and
    # cell files that the preamble rewrites.
    folder = os.path.join(folder, name)
    os.makedirs(folder, exist_ok=True)
    tstop = end_time(tstop, max_step)
    probes = [vector for vector in vectors if vector.startswith("@")]
    deck = (f"* {name}\n" + spice.preamble(folder, corner_name, seed=seed) + "Vss vss 0 0\n"
            + "\n".join(lines) + "\n" + initial
            + f".options method={method}\n.control\n"
            + (f"save all {' '.join(probes)}\n" if probes else "")
            + f"tran 0.5p {tstop:.6e} 0 {max_step:g} uic\n"
            + "set wr_singlescale\n"
            + f"wrdata {name}.txt {' '.join(vectors)}\n"
            + "let tend = time[length(time)-1]\nprint tend\nrusage all\n.endc\n.end\n")
    path = os.path.join(folder, name + ".txt")
    if os.path.exists(path):
        os.remove(path)
    figures, text = spice.run(folder, name, deck, expect=["tend"])
    if figures["tend"] < tstop * (1 - 1e-5):
        raise spice.SimulationError(f"{name}: stopped at {figures['tend']:.4e} s")
    print(f"# deck {name}: {tstop * 1e9:.1f} ns, " + describe_usage(deck_usage(text)), flush=True)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 1 + len(vectors):
        raise MeasureError(f"{name}: {data.shape[1]} columns for {len(vectors)} vectors")
    return data[:, 0], {vec: data[:, n + 1] for n, vec in enumerate(vectors)}


def _tag(band, vctrl):
    return f"b{band}v{round(vctrl * 1000)}"


def pilot_guess(band0_ghz, band15_ghz, margin=PILOT_MARGIN):
    """Band 0's low guess and the slowing of each code, from band 0 and band 15
    at the bottom of the window. Each code adds the same capacitance, so a band
    runs at band 0's speed over 1 + step * band."""
    values = [band0_ghz, band15_ghz, margin]
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)
               and x > 0 for x in values):
        raise MeasureError(f"pilot figures {values} must be positive numbers")
    if band15_ghz >= band0_ghz:
        raise MeasureError(f"band 15 ({band15_ghz:.4f} GHz) is not slower than band 0 "
                           f"({band0_ghz:.4f} GHz)")
    if margin < 1:
        raise MeasureError(f"a margin of {margin} would make the guess high")
    return band0_ghz / margin, (band0_ghz / band15_ghz - 1) / (BANDS[-1] - BANDS[0])


def estimate_ghz(band, corner_name, pilot=None):
    """A low guess of the frequency of a band at 0.20 V, which sizes its segment:
    from the pilot's (band 0 GHz, step) when it is given, else from the table."""
    if pilot is not None:
        band0_ghz, step = pilot
        return band0_ghz / (1 + step * band)
    return BAND0_GHZ.get(corner_name, min(BAND0_GHZ.values())) / (1 + BAND_STEP * band)


def segment_times(steps, start, corner_name, far_settle=SEGMENT_SETTLE, cycles=CYCLES,
                  top_speedup=TOP_SPEEDUP, pilot=None):
    """Start, first measured instant and end of each segment of a walk through
    (band, vctrl) settings. The first segment also covers the ring's own start,
    a segment that moves vctrl waits for the drive to settle, and one that moves
    the band by one or two codes waits less than a longer move. A segment at the
    top of the window is sized from its low guess times top_speedup."""
    if not steps:
        raise MeasureError("a walk needs at least one setting")
    times, begin = [], start
    for k, (band, vctrl) in enumerate(steps):
        if k == 0:
            settle = FIRST_SETTLE
        elif vctrl != steps[k - 1][1]:
            settle = VCTRL_SETTLE
        elif abs(band - steps[k - 1][0]) <= 2:
            settle = BAND_SETTLE
        else:
            settle = far_settle
        guess = estimate_ghz(band, corner_name, pilot) * (top_speedup if vctrl == VCTRL[-1]
                                                          else 1)
        end = begin + settle + (window_periods(cycles) + 1.2) / (guess * 1e9)
        times.append((begin, begin + settle, end))
        begin = end
    return times


def _pwl(levels, times, first_level=None):
    """Source holding levels[k] over segment k, with EDGE-long steps between them."""
    points = [f"0 {levels[0] if first_level is None else first_level}"]
    if first_level is not None:
        points.append(f"{times[0][0]:.4e} {levels[0]}")
    for k in range(1, len(levels)):
        begin = times[k][0]
        points.append(f"{begin:.4e} {levels[k - 1]}")
        points.append(f"{begin + EDGE:.4e} {levels[k]}")
    return "pwl(" + " ".join(points) + ")"


def _walker(tag, steps, times, vdd, drive_ohms, nring=None):
    """One oscillator with both buffers on a held nring, taken through the settings in turn."""
    lines = _held_bias(tag, nring)
    lines += [f"Vdd_{tag} vdd_{tag} 0 {_ramp()}",
              f"Vbuffer_{tag} vbuf_{tag} 0 {_ramp()}",
              f"Vset_{tag} vset_{tag} 0 {_pwl([vctrl for _, vctrl in steps], times)}",
              f"Rfilter_{tag} vset_{tag} vctrl_{tag} {{{drive_ohms:g}*res_scale}}",
              f"Cfilter_{tag} vctrl_{tag} vss {{{FILTER_FARADS:g}*cap_scale}}"]
    pins = []
    for bit in range(4):
        levels = [vdd if (band >> bit) & 1 else 0 for band, _ in steps]
        lines.append(f"Vband{bit}_{tag} band{bit}_{tag} 0 {_pwl(levels, times, 0)}")
        pins.append(f"band{bit}_{tag}")
    lines += [f"Xvco_{tag} vctrl_{tag} {' '.join(pins)} nring_{tag} outp_{tag} outn_{tag} "
              f"vdd_{tag} vss vco",
              f"Xclock_{tag} outp_{tag} outn_{tag} clk_out_{tag} vbuf_{tag} vss outbuf",
              f"Cclock_{tag} clk_out_{tag} vss {CLOCK_LOAD:g}",
              f"Xdivclock_{tag} outp_{tag} outn_{tag} clk_{tag} vbuf_{tag} vss outbuf",
              f"Cdivider_{tag} clk_{tag} vss {STAND_IN_LOAD:g}"]
    # The filter capacitor starts charged, as the preset leaves it in the loop.
    return lines, f"v(vctrl_{tag})={steps[0][1]}"


def segment_frequencies(rises, times, cycles=CYCLES):
    """Frequency of each segment of a walk, from its edges after the settling time."""
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not np.all(np.isfinite(rises)):
        raise MeasureError("edge times must be a 1-D list of numbers")
    result = []
    for k, (_, measure, end) in enumerate(times):
        inside = rises[(rises >= measure) & (rises <= end)]
        try:
            result.append(steady_frequency(inside, measure, cycles))
        except MeasureError as problem:
            raise MeasureError(f"segment {k}: {problem}") from problem
    return result


def run_walks(folder, corner_name, walks, name, seed=None, drive_ohms=FILTER_OHMS,
              bench_diode=False, power_step=None, fixed_current=False, timing=None,
              nring=None):
    """Walks of (band, vctrl) settings in one deck, one die each; returns the GHz of
    every setting of every walk, and the supply powers at power_step if it is given.

    nring is the die's settled bias level; without it the die's bias is powered up
    first (seed included), or a bench diode stands in with bench_diode. With
    fixed_current, the powers are replaced by the mean Nfixed current of each
    walk over its first measuring window. timing holds keyword arguments of
    segment_times, whose cycles the frequencies are then read over."""
    if nring is None and not bench_diode:
        nring = settled_nring(folder, corner_name, f"{name}_bias", seed)
    timing = timing or {}
    cycles = timing.get("cycles", CYCLES)
    vdd = spice.corner(corner_name)["vdd"]
    start = SUPPLY_RAMP
    lines, initial, vectors, plans = [], [], [], []
    for index, steps in enumerate(walks):
        tag = f"w{index}"
        times = segment_times(steps, start, corner_name, **timing)
        walk_lines, preset = _walker(tag, steps, times, vdd, drive_ohms, nring)
        lines += walk_lines
        initial.append(preset)
        vectors.append(f"v(clk_out_{tag})")
        plans.append((tag, steps, times))
        if power_step in steps:
            vectors += [f"i(Vdd_{tag})", f"i(Vbuffer_{tag})"]
        if fixed_current:
            vectors.append(f"@n.xvco_{tag}.nfixed[ids]")
    tstop = max(times[-1][2] for _, _, times in plans)
    t, wave = _simulate(folder, corner_name, name, lines, vectors, tstop,
                        ".ic " + " ".join(initial) + "\n", ring_seed(seed))
    results, powers = [], None
    for tag, steps, times in plans:
        rises = crossings(t, wave[f"v(clk_out_{tag})"], vdd / 2)
        try:
            ghz = [f / 1e9 for f in segment_frequencies(rises, times, cycles)]
        except MeasureError as problem:
            raise MeasureError(f"{name} walk {tag}: {problem}") from problem
        results.append(ghz)
        if power_step in steps:
            _, measure, end = times[steps.index(power_step)]
            inside = (t >= measure) & (t <= end)
            powers = tuple(-vdd * np.trapezoid(wave[f"i({source}_{tag})"][inside], t[inside])
                           / (t[inside][-1] - t[inside][0]) * 1e3
                           for source in ("Vdd", "Vbuffer"))
    if fixed_current:
        powers = []
        for tag, _, times in plans:
            _, measure, end = times[0]
            inside = (t >= measure) & (t <= end)
            powers.append(float(np.mean(wave[f"@n.xvco_{tag}.nfixed[ids]"][inside])))
    return results, powers


def run_divider(folder, corner_name, guess_ghz, bench_diode=False):
    """Band 0 at the top of the window into the divider at TOP_RATIO; returns the
    divider's cycle counts and the ring's start-up time from its supply ramp."""
    vdd = spice.corner(corner_name)["vdd"]
    tag = _tag(0, VCTRL[-1])
    lines = _reference(tag, bench_diode) + _oscillator(tag, 0, VCTRL[-1], TOP_RATIO)
    initial = f".ic v(vctrl_{tag})={VCTRL[-1]}\n"
    vectors = [f"v(clk_out_{tag})", f"v(outp_{tag})", f"v(outn_{tag})", f"v(clk_{tag})",
               f"v(divided_{tag})"]
    ring_on = SUPPLY_RAMP
    tstop = ring_on + DIVIDER_SETTLE + (DIVIDER_CYCLES + 1.3) * TOP_RATIO / (guess_ghz * 1e9)
    t, wave = _simulate(folder, corner_name, "divider", lines, vectors, tstop, initial,
                        max_step=DIVIDER_MAX_STEP)
    ring = wave[f"v(outp_{tag})"] - wave[f"v(outn_{tag})"]
    start = startup_time(t, wave[f"v(clk_out_{tag})"], ring, vdd) - ring_on
    clk = crossings(t, wave[f"v(clk_{tag})"], vdd / 2)
    out = crossings(t, wave[f"v(divided_{tag})"], vdd / 2)
    begin = ring_on + DIVIDER_SETTLE
    clk, out = divider_edges(clk, out, begin)
    counts = []
    if len(out) >= 2:
        counts = count_cycles(clk, out)
    print(f"# band 0 vctrl {VCTRL[-1]:.3f} ratio {TOP_RATIO}: counts {list(counts)}")
    try:
        ghz = steady_frequency(crossings(t, wave[f"v(clk_out_{tag})"], vdd / 2), begin,
                               TWIN_CYCLES) / 1e9
        print(f"# band 0 vctrl {VCTRL[-1]:.3f} on its own bias and the whole divider at "
              f"{DIVIDER_MAX_STEP * 1e12:.0f} ps steps: {ghz:.4f} GHz")
    except MeasureError as problem:
        print(f"# band 0 vctrl {VCTRL[-1]:.3f} on its own bias: no frequency ({problem})")
    return np.asarray(counts, dtype=int), start


def tuning_walks():
    """Every band in code order, one walk for each vctrl, the top of the window first."""
    return [[(band, vctrl) for band in BANDS] for vctrl in reversed(VCTRL)]


def run_pilot(folder, corner_name, nring, bench_diode=False):
    """The pilot guess (band 0 GHz, step) from band 0 and band 15 at the bottom of
    the window on the held nring."""
    steps = [(0, VCTRL[0]), (BANDS[-1], VCTRL[0])]
    results, _ = run_walks(folder, corner_name, [steps], "pilot", bench_diode=bench_diode,
                           nring=nring, timing={"pilot": (PILOT_GHZ, 0.0)})
    band0_ghz, band15_ghz = results[0]
    pilot = pilot_guess(band0_ghz, band15_ghz)
    print(f"# pilot at {VCTRL[0]:.2f} V: band 0 {band0_ghz:.4f} GHz, band 15 "
          f"{band15_ghz:.4f} GHz; segments sized for band 0 at {pilot[0]:.4f} GHz")
    return pilot


def run_tuning(folder, corner_name, bench_diode=False):
    """{(band, vctrl): GHz}, supply powers and the divider's counts and start-up
    time (None without the divider cells).

    One walk through every band for each vctrl, each in its own deck on the held
    nring of one bias power-up, two decks at a time, with segments sized by the
    pilot. The divider deck, with its own bias from power-up, follows once the top
    of the window has given band 0's frequency."""
    power_step = (POWER_BAND, VCTRL[1])
    walks = tuning_walks()
    nring = None if bench_diode else settled_nring(folder, corner_name, "bias")
    if nring is not None:
        print(f"# nring {nring:.5f} V after the bias power-up")
    timing = {"pilot": run_pilot(folder, corner_name, nring, bench_diode)}

    def tuning(index):
        results, power = run_walks(folder, corner_name, [walks[index]], f"tuning{index}",
                                   bench_diode=bench_diode, power_step=power_step,
                                   timing=timing, nring=nring)
        return dict(zip(walks[index], results[0])), power

    frequencies, powers, divider = {}, None, None
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(tuning, index) for index in range(len(walks))]
        for future in futures:
            table, power = future.result()
            frequencies.update(table)
            powers = power or powers
            if divider is None and (0, VCTRL[-1]) in table and _has_divider():
                divider = pool.submit(run_divider, folder, corner_name,
                                      table[(0, VCTRL[-1])], bench_diode)
        if divider is not None:
            divider = divider.result()
    return frequencies, powers, divider


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (signoff sets it)")
    parser.add_argument("--bench-diode", action="store_true",
                        help="feed nring from a bench diode, not from the bias generator")
    args = parser.parse_args()
    try:
        corner_name = spice.corner(args.corner)["name"]
        folder = _folder(args.corner)
        frequencies, powers, divider = run_tuning(folder, args.corner, args.bench_diode)
        table = {band: [frequencies[(band, vctrl)] for vctrl in VCTRL] for band in BANDS}

        errors = 0
        if divider is not None:
            counts, start = divider
            if len(counts) < DIVIDER_CYCLES:
                errors += DIVIDER_CYCLES
            errors += int(np.sum(counts != TOP_RATIO))
        else:
            start = math.inf
        started = start <= STARTUP_LIMIT

        ranges = {band: (table[band][0], table[band][-1]) for band in BANDS}
        overlap, pair = smallest_overlap(ranges)
        fmin, fmax = tuning_span(table)
        spreads = {band: slope_spread(*table[band]) for band in BANDS}
    except (spice.SimulationError, MeasureError, OSError, ValueError) as problem:
        print(f"# vco bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

    with open(os.path.join(folder, "vco_points.csv"), "w", newline="") as points_file:
        writer = csv.writer(points_file)
        writer.writerow(["band", "vctrl", "f_ghz"])
        for band in BANDS:
            for vctrl, ghz in zip(VCTRL, table[band]):
                writer.writerow([band, f"{vctrl:.3f}", f"{ghz:.5f}"])

    print(f"# corner {corner_name}, smallest overlap between bands {pair} and {pair + 1}")
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    if _has_divider():
        print(f"divider_errors = {errors}")
        print(f"startup_ok = {int(started)}")
        print(f"startup_ns = {start * 1e9:.3f}")
    else:
        print("# divider cells missing: divider_errors and start-up not measured")
    for band in BANDS:
        low, mid, high = table[band]
        print(f"f_b{band}_lo = {low:.4f}")
        print(f"f_b{band}_mid = {mid:.4f}")
        print(f"f_b{band}_hi = {high:.4f}")
        print(f"kvco_b{band} = {(high - low) / (VCTRL[-1] - VCTRL[0]):.4f}")
        print(f"tuning_b{band}_pct = {100 * (high - low) / mid:.2f}")
        print(f"slope_spread_b{band}_pct = {spreads[band]:.1f}")
    steps = [100 * (table[band][1] / table[band + 1][1] - 1) for band in BANDS[:-1]]
    print(f"largest_step_pct = {max(steps):.2f}")
    print(f"slope_spread_pct = {max(spreads.values()):.1f}")
    if powers:
        print(f"vco_power_mw = {powers[0]:.4f}")
        print(f"buffer_power_mw = {powers[1]:.4f}")
    print(f"# cpu_s = {spice.children_cpu():.1f}")


if __name__ == "__main__":
    main()
