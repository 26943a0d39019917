#!/usr/bin/env python3
"""Oscillator testbench: tuning of every band, band overlap, loaded divider counts and start-up."""

import argparse
import csv
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

BANDS = range(16)
VCTRL = (0.20, 0.325, 0.45)
FILTER_OHMS = 6e3
FILTER_FARADS = 0.16e-12
CLOCK_LOAD = 20e-15
STAND_IN_LOAD = 2e-15
NRING_AMPS = 20e-6
FIRST_CYCLE = 5
LAST_CYCLE = 15
READY = 0.2e-9
# 2 ps moves the band 0 frequency by 0.07% against 1 ps and halves the run time.
MAX_STEP = 2e-12
RATIO = 16
TOP_RATIO = 20
POWER_BAND = 8
STARTUP_BAND = 8
STARTUP_VCTRL = 0.32
STARTUP_RAMP = 100e-12
STARTUP_LIMIT = 5e-9
STARTUP_STOP = 6.5e-9
GUESS_GHZ = 6.0
DIVIDER_RAMP = 50e-12


class MeasureError(ValueError):
    pass


# Measurement

def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and signal must be 1-D arrays of equal length")
    if len(t) < 3:
        raise MeasureError("trace has fewer than three points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def crossings(t, v, level, rising=True):
    """Times where v crosses level, rising or falling, by linear interpolation."""
    t, v = _check_trace(t, v)
    if rising:
        index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    else:
        index = np.nonzero((v[:-1] > level) & (v[1:] <= level))[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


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


def count_cycles(clk_rises, out_rises):
    """Clock rising edges in each divider cycle, one count for each pair of output edges.

    An output edge can land on a clock edge when the divider's delay is close to a
    whole clock period, and a plain count over (out[k], out[k+1]] then flips by one.
    Each cycle is therefore shifted as a whole so that it starts in the middle of the
    clock gap that holds out[k]."""
    clk_rises = np.asarray(clk_rises, dtype=float)
    out_rises = np.asarray(out_rises, dtype=float)
    if clk_rises.ndim != 1 or out_rises.ndim != 1:
        raise MeasureError("edge times must be 1-D lists")
    if not (np.all(np.isfinite(clk_rises)) and np.all(np.isfinite(out_rises))):
        raise MeasureError("edge times hold NaN or inf")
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


def startup_time(t, clock, ring, vdd, share=0.8):
    """Time from which clock toggles rail to rail every cycle with the ring at full swing.

    Full swing is a ring amplitude (|outp - outn| peak in each half cycle) of at least
    `share` of the amplitude over the last three cycles. Returns inf if the
    oscillation never gets there."""
    t, clock = _check_trace(t, clock)
    _, ring = _check_trace(t, ring)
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


def _reference(bench_diode):
    if _has_cell("bias") and not bench_diode:
        return ("Vbias vdd_bias 0 {vdd}\n"
                "Xbias vss vss vss nbias pbias nring vpre vdd_bias vss bias\n")
    return (f"Iring vdd nring {NRING_AMPS}\n"
            "Nring nring nring vss vss nmos_rvt nfin=4 l=40n\n")


def _circuit(band, vctrl, ratio, bench_diode):
    """Oscillator, both buffers and the divider (or its stand-in) at one point."""
    lines = ["Vss vss 0 0", "Vdd vdd 0 {vdd}", "Vbuffer vdd_buffer 0 {vdd}",
             f"Vset vset 0 {vctrl}",
             f"Rfilter vset vctrl {{{FILTER_OHMS:g}*res_scale}}",
             f"Cfilter vctrl vss {{{FILTER_FARADS:g}*cap_scale}}"]
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {'{vdd}' if (band >> bit) & 1 else 0}")
    lines.append(_reference(bench_diode).rstrip())
    lines += ["Xvco vctrl band0 band1 band2 band3 nring outp outn vdd vss vco",
              "Xclock outp outn clk_out vdd_buffer vss outbuf",
              f"Cclock clk_out vss {CLOCK_LOAD:g}",
              "Xdivclock outp outn clk vdd_buffer vss outbuf"]
    if _has_divider():
        # The divider's dynamic and bistable nodes defeat the operating point, so
        # its supply and its p pins start from zero and ramp up after it.
        ramp = f"pwl(0 0 {DIVIDER_RAMP:g} {{vdd}})"
        p = ratio - RATIO
        for bit in range(4):
            lines.append(f"Vp{bit} p{bit} 0 {ramp if (p >> bit) & 1 else 0}")
        lines += [f"Vdivider vdd_divider 0 {ramp}",
                  "Xdivider clk p0 p1 p2 p3 divided vdd_divider vss divider",
                  "Xdetector_load vss vdd_divider divided divided_b INVx1_ASAP7_75t_R"]
    else:
        lines.append(f"Cdivider clk vss {STAND_IN_LOAD:g}")
    return "\n".join(lines) + "\n"


def _vectors():
    names = ["v(clk_out)", "v(outp)", "v(outn)", "i(Vdd)", "i(Vbuffer)"]
    if _has_divider():
        names += ["v(clk)", "v(divided)"]
    return names


def _simulate(folder, corner_name, name, circuit, tstop, initial="", uic=False):
    # A stop time off the 10 ps grid has ended runs with "timestep too small" on the last step.
    tstop = math.ceil(tstop / 10e-12) * 10e-12
    vectors = _vectors()
    deck = (f"* {name}\n" + spice.preamble(folder, corner_name) + circuit + initial
            + ".options method=trap\n.control\n"
            + f"tran 0.5p {tstop:.6e} 0 {MAX_STEP:g}{' uic' if uic else ''}\n"
            + "set wr_singlescale\n"
            + f"wrdata {name}.txt {' '.join(vectors)}\n"
            + "let tend = time[length(time)-1]\nprint tend\n.endc\n.end\n")
    figures, _ = spice.run(folder, name, deck, expect=["tend"])
    if figures["tend"] < tstop * (1 - 1e-5):
        raise spice.SimulationError(f"{name}: stopped at {figures['tend']:.4e} s")
    data = np.loadtxt(os.path.join(folder, name + ".txt"), ndmin=2)
    if data.shape[1] != 1 + len(vectors):
        raise MeasureError(f"{name}: {data.shape[1]} columns for {len(vectors)} vectors")
    return data[:, 0], {vec: data[:, n + 1] for n, vec in enumerate(vectors)}


def _mean_power(t, current, vdd, start):
    inside = t >= start
    return -vdd * np.trapezoid(current[inside], t[inside]) / (t[-1] - t[inside][0])


def _stop_time(guess_ghz, ratio):
    """Long enough for the frequency window and one divider cycle at the guessed frequency."""
    return READY + max(LAST_CYCLE + 3, ratio + 5) / (guess_ghz * 1e9)


def run_point(folder, corner_name, band, vctrl, guess_ghz, ratio=RATIO, bench_diode=False):
    """One band at one vctrl: frequency, whether the divider counted wrong, supply powers."""
    vdd = spice.corner(corner_name)["vdd"]
    divider = _has_divider()
    tstop = _stop_time(guess_ghz, ratio)
    name = f"band{band}_{vctrl:.3f}_r{ratio}".replace(".", "p")
    # Start the ring from a differential state, so it settles in a few cycles.
    initial = f".ic v(xvco.ring1p)={vdd} v(xvco.ring1n)=0\n"
    circuit = _circuit(band, vctrl, ratio, bench_diode)
    for attempt in range(3):
        t, wave = _simulate(folder, corner_name, name, circuit, tstop, initial)
        rises = crossings(t, wave["v(clk_out)"], vdd / 2)
        rises = rises[rises > READY]
        period = (t[-1] - READY) / max(len(rises), 1)
        missing = max(0, LAST_CYCLE + 1 - len(rises))
        if divider:
            clk = crossings(t, wave["v(clk)"], vdd / 2)
            out = crossings(t, wave["v(divided)"], vdd / 2)
            out = out[out > READY]
            if len(out) < 2:
                missing = max(missing, ratio)
            elif clk[-1] < out[1] + period:
                missing = max(missing, 2)
        if not missing or attempt == 2:
            break
        tstop = t[-1] + (missing + 2) * period
    ghz = frequency(rises) / 1e9
    wrong = None
    if divider:
        counts = count_cycles(clk, out)
        wrong = int(np.any(counts != ratio))
        print(f"# band {band} vctrl {vctrl:.3f} ratio {ratio}: counts {counts.tolist()}")
    vco_mw = _mean_power(t, wave["i(Vdd)"], vdd, READY) * 1e3
    buffer_mw = _mean_power(t, wave["i(Vbuffer)"], vdd, READY) * 1e3
    print(f"# band {band} vctrl {vctrl:.3f}: {ghz:.4f} GHz, vco {vco_mw:.3f} mW, "
          f"buffers {buffer_mw:.3f} mW")
    return ghz, wrong, vco_mw, buffer_mw


def run_startup(folder, corner_name):
    """Supply ramp with equal outputs on every stage; returns the time to full swing."""
    vdd = spice.corner(corner_name)["vdd"]
    high, low = f"{vdd}", "0"
    levels = {"ring1": high, "ring2": low, "ring3": high}
    initial = ".ic " + " ".join(f"v(xvco.{stage}{side})={level}"
                                for stage, level in levels.items() for side in "pn")
    initial += f" v(outp)={low} v(outn)={low} v(vctrl)={STARTUP_VCTRL}\n"
    # The bias generator takes microseconds to start, which its own bench covers,
    # so this run feeds nring from the bench diode to see the ring's own start.
    circuit = _circuit(STARTUP_BAND, STARTUP_VCTRL, RATIO, True)
    ramp = f"pwl(0 0 {STARTUP_RAMP:g} {{vdd}})"
    for source in ("Vdd vdd 0 {vdd}", "Vbuffer vdd_buffer 0 {vdd}"):
        circuit = circuit.replace(source, source.replace("{vdd}", ramp))
    circuit = circuit.replace(f"pwl(0 0 {DIVIDER_RAMP:g} {{vdd}})", ramp)
    t, wave = _simulate(folder, corner_name, "startup", circuit, STARTUP_STOP, initial, uic=True)
    ring = wave["v(outp)"] - wave["v(outn)"]
    return startup_time(t, wave["v(clk_out)"], ring, vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (signoff sets it)")
    parser.add_argument("--bench-diode", action="store_true",
                        help="feed nring from a bench diode and 20 uA, not from the bias generator")
    args = parser.parse_args()
    corner_name = spice.corner(args.corner)["name"]
    folder = _folder(args.corner)

    table, errors, powers = {}, 0, {}
    guess = GUESS_GHZ
    for band in BANDS:
        row = []
        for vctrl in VCTRL:
            ghz, wrong, vco_mw, buffer_mw = run_point(folder, args.corner, band, vctrl, guess,
                                                      bench_diode=args.bench_diode)
            row.append(float(ghz))
            errors += wrong or 0
            powers[(band, vctrl)] = (vco_mw, buffer_mw)
            guess = ghz
        table[band] = row
        guess = 0.9 * row[0]
    if _has_divider():
        _, wrong, _, _ = run_point(folder, args.corner, 0, VCTRL[-1], table[0][-1] * 0.95,
                                   ratio=TOP_RATIO, bench_diode=args.bench_diode)
        errors += wrong

    start = run_startup(folder, corner_name)
    started = start <= STARTUP_LIMIT
    errors += 0 if started else 1

    with open(os.path.join(folder, "vco_points.csv"), "w", newline="") as points:
        writer = csv.writer(points)
        writer.writerow(["band", "vctrl", "f_ghz"])
        for band in BANDS:
            for vctrl, ghz in zip(VCTRL, table[band]):
                writer.writerow([band, f"{vctrl:.3f}", f"{ghz:.5f}"])

    ranges = {band: (table[band][0], table[band][-1]) for band in BANDS}
    overlap, pair = smallest_overlap(ranges)
    print(f"# smallest overlap between bands {pair} and {pair + 1}")
    fmin, fmax = tuning_span(table)
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    if _has_divider():
        print(f"divider_errors = {errors}")
    else:
        print("# divider cells missing: divider_errors not measured")
    print(f"startup_ok = {int(started)}")
    print(f"startup_ns = {start * 1e9:.3f}")
    # The end-to-end slope is also the mid-window slope of a parabola through the three points.
    for band in BANDS:
        low, mid, high = table[band]
        print(f"f_b{band}_lo = {low:.4f}")
        print(f"f_b{band}_mid = {mid:.4f}")
        print(f"f_b{band}_hi = {high:.4f}")
        print(f"kvco_b{band} = {(high - low) / (VCTRL[-1] - VCTRL[0]):.4f}")
    vco_mw, buffer_mw = powers[(POWER_BAND, VCTRL[1])]
    print(f"vco_power_mw = {vco_mw:.4f}")
    print(f"buffer_power_mw = {buffer_mw:.4f}")


if __name__ == "__main__":
    main()
