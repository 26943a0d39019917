#!/usr/bin/env python3
"""Divider testbench: cycle counts, top frequency, delay, power and p switching at one corner."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from traces import MeasureError, check_trace, crossings  # noqa: E402

HIGH_GHZ = {"tt": 7.3, "ss": 6.6, "ff": 8.0}
LOW_GHZ = 3.3
POWER_GHZ = 5.0
POWER_RATIO = 18
RATIOS = (16, 17, 18, 19, 20)
SWEEP_STEP = 1.25
CHECKED_CYCLES = 4
SWITCH_CYCLES = 14
FAST_LAG_PS = 150
SLOW_LAG_PS = 500
RING_SWING = (0.18, 0.52)
# Every supply and level starts from 0 V, and the clock's first edge comes after the ramp.
SUPPLY_RAMP = 40e-12


# Measurement

def _check_clock(clk_rises):
    clk_rises = np.asarray(clk_rises, dtype=float)
    if len(clk_rises) < 3:
        raise MeasureError("input clock has fewer than three rising edges")
    gaps = np.diff(clk_rises)
    period = float(np.median(gaps))
    if period <= 0 or np.max(gaps) > 1.5 * period or np.min(gaps) < 0.5 * period:
        raise MeasureError("input clock edges are not regular")
    return clk_rises, period


def count_cycles(clk_rises, out_rises):
    """Input rising edges in each interval (out[k], out[k+1]]."""
    clk_rises, period = _check_clock(clk_rises)
    out_rises = np.asarray(out_rises, dtype=float)
    if len(out_rises) < 2:
        raise MeasureError("output has fewer than two rising edges")
    if np.any(np.diff(out_rises) <= 0):
        raise MeasureError("output edges are not in order")
    if clk_rises[0] > out_rises[0] or clk_rises[-1] < out_rises[-1] - period:
        raise MeasureError("input clock does not cover the output edges")
    upto = np.searchsorted(clk_rises, out_rises, side="right")
    return np.diff(upto).astype(int)


def edge_delay(clk_rises, out_rises, near=None):
    """Delay from the last input rising edge to each output rising edge.

    With `near`, each delay is moved by whole input periods to lie closest to it,
    which resolves delays longer than one period."""
    clk_rises, period = _check_clock(clk_rises)
    out_rises = np.asarray(out_rises, dtype=float)
    if len(out_rises) < 1:
        raise MeasureError("output has no rising edge")
    index = np.searchsorted(clk_rises, out_rises, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("output edge before the first input edge")
    delay = out_rises - clk_rises[index]
    if near is not None:
        delay = delay + np.round((near - delay) / period) * period
    return delay


def average_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply between start and stop."""
    t, current = check_trace(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power window lies outside the trace")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, current)
    return vdd * np.trapezoid(values, times) / (stop - start)


def switched_capacitance(t, current, vdd, start, stop, edges):
    """Charge drawn into a node per rising edge, over vdd."""
    t, current = check_trace(t, current)
    if edges < 1:
        raise MeasureError("no edge to share the charge")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("charge window lies outside the trace")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.clip(np.interp(times, t, current), 0, None)
    return np.trapezoid(values, times) / (edges * vdd)


def ratio_at(t, bits, times, vdd):
    """16 + p, with p read from the p0..p3 pin voltages at the given times."""
    ratio = np.full(len(times), 16)
    for weight, v in zip((1, 2, 4, 8), bits):
        t, v = check_trace(t, v)
        level = np.interp(times, t, v)
        if np.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
            raise MeasureError("p pin between logic levels when read")
        ratio += weight * (level > 0.5 * vdd)
    return ratio


# Decks

def _folder(corner_name):
    if "SIGNOFF_DIR" in os.environ:
        return spice.workdir("divider", corner_name)
    path = os.path.join(spice.ROOT, "build/dev/divider", spice.corner(corner_name)["name"])
    os.makedirs(path, exist_ok=True)
    return path


def _has_cell(cell):
    return os.path.exists(os.path.join(spice.ROOT, "analog", cell + ".sp"))


def _ramp(level="{vdd}"):
    return f"pwl(0 0 {SUPPLY_RAMP:g} {level})"


def _clock(period):
    edge = 15e-12
    delay = SUPPLY_RAMP + period / 4
    return (f"Vclock source 0 pulse(0 {{vdd}} {delay:.4e} {edge} {edge} "
            f"{period / 2 - edge:.4e} {period:.4e})\n"
            f"Vclockb sourceb 0 pulse({{vdd}} 0 {delay:.4e} {edge} {edge} "
            f"{period / 2 - edge:.4e} {period:.4e})\n")


def _driver(k):
    """Kit inverters, or the output buffer once it exists, into divider k's clk."""
    if _has_cell("outbuf"):
        # The buffer expects the ring's swing, so its kit inverters run between those levels.
        return (f"Vring_low{k} ring_low{k} 0 {_ramp(RING_SWING[0])}\n"
                f"Vring_high{k} ring_high{k} 0 {_ramp(RING_SWING[1])}\n"
                f"Xdrive{k}a vss vkit source inp{k}a INVx1_ASAP7_75t_R\n"
                f"Xdrive{k}b ring_low{k} ring_high{k} inp{k}a inp{k} INVx2_ASAP7_75t_R\n"
                f"Xdrive{k}c vss vkit sourceb inn{k}a INVx1_ASAP7_75t_R\n"
                f"Xdrive{k}d ring_low{k} ring_high{k} inn{k}a inn{k} INVx2_ASAP7_75t_R\n"
                f"Xbuffer{k} inp{k} inn{k} drive{k} vkit vss outbuf\n"
                f"Vprobe{k} drive{k} clk{k} 0\n")
    return (f"Xdrive{k}a vss vkit source drive{k}a INVx1_ASAP7_75t_R\n"
            f"Xdrive{k}b vss vkit drive{k}a drive{k} INVx2_ASAP7_75t_R\n"
            f"Vprobe{k} drive{k} clk{k} 0\n")


def _load(k):
    """The detector's div input, or a kit inverter until the detector exists."""
    if _has_cell("pfd"):
        return f"Xload{k} vss out{k} vss up{k} upb{k} dn{k} dnb{k} vkit vss pfd\n"
    return f"Xload{k} vss vkit out{k} load{k} INVx2_ASAP7_75t_R\n"


def _divider(k, bits):
    pins = " ".join(bits)
    return (f"Vdd{k} vdd{k} 0 {_ramp()}\n" + _driver(k)
            + f"Xdivider{k} clk{k} {pins} out{k} vdd{k} vss divider\n" + _load(k))


def _static_bits(k, p):
    lines, pins = "", []
    for bit in range(4):
        level = _ramp() if (p >> bit) & 1 else "0"
        lines += f"Vp{k}_{bit} p{k}_{bit} 0 {level}\n"
        pins.append(f"p{k}_{bit}")
    return lines, pins


def _deck(folder, corner_name, title, body, vectors, tstop, tmax):
    # The TSPC and static latches leave floating and bistable nodes that defeat
    # the DC operating point, so every run starts from zero with uic.
    return (f"* {title}\n" + spice.preamble(folder, corner_name)
            + f"Vss vss 0 0\nVkit vkit 0 {_ramp()}\n" + body
            + ".options method=trap\n.control\n"
            + f"tran 0.5p {tstop:.6e} 0 {tmax} uic\n"
            + f"wrdata {title}.txt {' '.join(vectors)}\n"
            + "let tend = time[length(time)-1]\nprint tend\n.endc\n.end\n")


def _simulate(folder, name, deck, vectors, tstop):
    figures, _ = spice.run(folder, name, deck, expect=["tend"])
    if figures["tend"] < tstop * (1 - 1e-5):
        raise spice.SimulationError(f"{name}: stopped at {figures['tend']:.4e} s")
    data = np.loadtxt(os.path.join(folder, name + ".txt"), ndmin=2)
    if data.shape[1] != 2 * len(vectors):
        raise MeasureError(f"{name}: {data.shape[1]} columns for {len(vectors)} vectors")
    return data[:, 0], {vec: data[:, 2 * n + 1] for n, vec in enumerate(vectors)}


def _edges(t, wave, vdd, start):
    """Rising edges of clk0 and out0 after the start-up window, out0 from the first clk0 edge on."""
    clk = crossings(t, wave["v(clk0)"], vdd / 2)
    clk = clk[clk > start]
    out = crossings(t, wave["v(out0)"], vdd / 2)
    if len(clk):
        out = out[out > clk[0]]
    return clk, out


def run_counts(folder, corner_name, freq_ghz, ratio):
    """One ratio with static p; returns the counts of the checked cycles and the delays."""
    period = 1e-9 / freq_ghz
    lines, pins = _static_bits(0, ratio - 16)
    body = _clock(period) + lines + _divider(0, pins)
    vectors = ["v(clk0)", "v(out0)"]
    tstop = (ratio * (CHECKED_CYCLES + 2.5) + 4) * period
    name = f"counts_{freq_ghz:.2f}ghz_{ratio}".replace(".", "p")
    t, wave = _simulate(folder, name, _deck(folder, corner_name, name, body, vectors, tstop, "2p"),
                        vectors, tstop)
    clk, out = _edges(t, wave, spice.corner(corner_name)["vdd"], 2 * period)
    # The first cycle after start-up is left out.
    counts = count_cycles(clk, out)[1:]
    if len(counts) < CHECKED_CYCLES:
        raise MeasureError(f"{name}: {len(counts)} cycles, {CHECKED_CYCLES} needed")
    print(f"# {freq_ghz:.2f} GHz ratio {ratio}: counts {counts.tolist()}")
    return counts, edge_delay(clk, out[1:])


def count_errors(folder, corner_name, freq_ghz):
    """Wrong cycles over every ratio at one frequency, cycles checked, ratio-18 delays."""
    errors, checked, delays = 0, 0, None
    for ratio in RATIOS:
        counts, delay = run_counts(folder, corner_name, freq_ghz, ratio)
        errors += int(np.sum(counts != ratio))
        checked += len(counts)
        if ratio == POWER_RATIO:
            delays = delay
    return errors, checked, delays


def run_power(folder, corner_name, near):
    """Ratio 18 at 5 GHz: supply power, delay and the clk pin's switched capacitance."""
    period = 1e-9 / POWER_GHZ
    lines, pins = _static_bits(0, POWER_RATIO - 16)
    body = _clock(period) + lines + _divider(0, pins)
    vectors = ["v(clk0)", "v(out0)", "i(Vdd0)", "i(Vprobe0)"]
    tstop = (POWER_RATIO * (CHECKED_CYCLES + 2.5) + 4) * period
    name = "power"
    t, wave = _simulate(folder, name, _deck(folder, corner_name, name, body, vectors, tstop, "1p"),
                        vectors, tstop)
    vdd = spice.corner(corner_name)["vdd"]
    clk, out = _edges(t, wave, vdd, 2 * period)
    counts = count_cycles(clk, out)[1:]
    if len(counts) < CHECKED_CYCLES or np.any(counts != POWER_RATIO):
        raise MeasureError(f"power run counts {counts.tolist()}")
    start, stop = out[1], out[-1]
    power = -average_power(t, wave["i(Vdd0)"], vdd, start, stop)
    inside = int(np.sum((clk > start) & (clk <= stop)))
    capacitance = switched_capacitance(t, wave["i(Vprobe0)"], vdd, start, stop, inside)
    return power, edge_delay(clk, out[1:], near=near), capacitance


def _toggle(k, lag, vdd):
    """Bench stand-in for the modulator: a flop on out[k] that flips p after `lag`."""
    # adc_bridge, d_dff and dac_bridge delays are all set; the kit inverter adds about 10 ps.
    flop_delay = lag - 25e-12
    return (f"Aadc{k} [out{k}] [out{k}_d] adc{k}\n"
            f".model adc{k} adc_bridge(in_low={0.49 * vdd:.4f} in_high={0.51 * vdd:.4f} "
            "rise_delay=1e-12 fall_delay=1e-12)\n"
            f"Aflop{k} toggle{k}b out{k}_d NULL NULL toggle{k} toggle{k}b flop{k}\n"
            f".model flop{k} d_dff(clk_delay={flop_delay:.4e} set_delay=1e-12 reset_delay=1e-12 "
            "rise_delay=1e-12 fall_delay=1e-12 ic=0)\n"
            f"Adac{k} [toggle{k} toggle{k}b] [level{k} level{k}b] dac{k}\n"
            f".model dac{k} dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} "
            "t_rise=20e-12 t_fall=20e-12)\n"
            f"Xinv{k}a vss vkit level{k} bit{k} INVx1_ASAP7_75t_R\n"
            f"Xinv{k}b vss vkit level{k}b bit{k}b INVx1_ASAP7_75t_R\n")


SWITCH_PATTERNS = {
    # p0 flips 150 ps after out with p1 high: 18 and 19
    "fast": (FAST_LAG_PS, ["bit0", "{vdd}", "0", "0"]),
    # p0 and p1 against p2, 500 ps after out: 19 and 20
    "slow": (SLOW_LAG_PS, ["bit0", "bit0", "bit0b", "0"]),
}


def run_switch(folder, corner_name, freq_ghz, pattern):
    """p flips after every out rising edge; returns wrong cycles, cycles and the p lag."""
    vdd = spice.corner(corner_name)["vdd"]
    period = 1e-9 / freq_ghz
    lag, levels = SWITCH_PATTERNS[pattern]
    body = _clock(period) + _toggle(0, lag * 1e-12, vdd)
    pins = []
    for bit, level in enumerate(levels):
        if level.startswith("bit"):
            pins.append(level)
        else:
            body += f"Vp0_{bit} p0_{bit} 0 {_ramp() if level == '{vdd}' else level}\n"
            pins.append(f"p0_{bit}")
    body += _divider(0, pins)
    vectors = ["v(clk0)", "v(out0)"] + [f"v({pin})" for pin in dict.fromkeys(pins)]
    tstop = (max(RATIOS) * (SWITCH_CYCLES + 2.5) + 4) * period
    name = f"switch_{pattern}_{freq_ghz:.2f}ghz".replace(".", "p")
    t, wave = _simulate(folder, name, _deck(folder, corner_name, name, body, vectors, tstop, "2p"),
                        vectors, tstop)
    clk, out = _edges(t, wave, vdd, 2 * period)
    counts = count_cycles(clk, out)[1:]
    if len(counts) < SWITCH_CYCLES:
        raise MeasureError(f"{name}: {len(counts)} cycles, {SWITCH_CYCLES} needed")
    # The cycle from out[j] to out[j+1] runs at the p held just before out[j+1].
    expected = ratio_at(t, [wave[f"v({pin})"] for pin in pins], out[2:] - 20e-12, vdd)
    if len(set(expected.tolist())) != 2:
        raise MeasureError(f"{name}: p did not alternate")
    flips = np.sort(np.concatenate([crossings(t, wave["v(bit0)"], vdd / 2, rising)
                                    for rising in (True, False)]))
    index = np.searchsorted(flips, out[1:-1])
    measured_lag = float(np.median(flips[index] - out[1:-1]))
    print(f"# switch {pattern}: counts {counts.tolist()} expected {expected.tolist()}")
    return int(np.sum(counts != expected)), len(counts), measured_lag


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (signoff sets it)")
    parser.add_argument("--steps", type=int, default=3,
                        help="frequencies tried above the high one, 1.25x apart")
    args = parser.parse_args()
    corner_name = spice.corner(args.corner)["name"]
    folder = _folder(args.corner)
    high = HIGH_GHZ[corner_name]
    print(f"# corner {corner_name}, clk from {'outbuf' if _has_cell('outbuf') else 'kit inverters'}, "
          f"out into {'pfd' if _has_cell('pfd') else 'a kit inverter'}")

    low_errors, low_checked, low_delay = count_errors(folder, args.corner, LOW_GHZ)
    high_errors, high_checked, _ = count_errors(folder, args.corner, high)
    fmax = float("nan")
    if low_errors == 0:
        fmax = LOW_GHZ
        if high_errors == 0:
            fmax = high
            freq = high
            for _ in range(args.steps):
                freq = round(freq * SWEEP_STEP, 2)
                step_errors, _, _ = count_errors(folder, args.corner, freq)
                if step_errors:
                    print(f"fmax_fail_ghz = {freq}")
                    break
                fmax = freq

    power, delay, capacitance = run_power(folder, args.corner, float(np.median(low_delay)))
    switch = {pattern: run_switch(folder, args.corner, high, pattern)
              for pattern in SWITCH_PATTERNS}

    print(f"errors = {low_errors + high_errors}")
    print(f"cycles_checked = {low_checked + high_checked}")
    print(f"fmax_ok_ghz = {fmax}")
    print(f"delay_low_ps = {np.mean(low_delay) * 1e12:.2f}")
    print(f"delay_ps = {np.mean(delay) * 1e12:.2f}")
    print(f"delay_spread_ps = {np.ptp(delay) * 1e12:.2f}")
    print(f"power_uw = {power * 1e6:.2f}")
    print(f"clk_cap_ff = {capacitance * 1e15:.3f}")
    print(f"switch_errors = {sum(result[0] for result in switch.values())}")
    print(f"switch_cycles = {sum(result[1] for result in switch.values())}")
    for pattern, result in switch.items():
        print(f"p_lag_{pattern}_ps = {result[2] * 1e12:.1f}")


if __name__ == "__main__":
    main()
