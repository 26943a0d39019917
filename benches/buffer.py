#!/usr/bin/env python3
"""Output buffer testbench: clk_out duty cycle at 5 GHz, nominal and over mismatch seeds."""

import argparse
import math
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import vco  # noqa: E402
from traces import MeasureError, crossings  # noqa: E402

TARGET_GHZ = 5.0
TOLERANCE = 0.02
VCTRL_LOW = 0.20
VCTRL_HIGH = 0.45
VCTRL_MIDDLE = 0.325
KVCO_GHZ_PER_V = 2.5
BAND_STEP = 1.05
SEARCH_RUNS = 6
START_POINT = {"tt": (5, 0.29), "ss": (4, 0.33), "ff": (6, 0.30)}

# Each die's bias powers up in a deck of its own, as in the oscillator bench, and
# its ring deck holds nring at the settled level, ramped with the supplies. Read
# 2.2 ns after a common power-up at ss, nring was still 5.6 mV high, the search
# ended on another vctrl and every seed read 0.3 points lower.
SUPPLY_RAMP = 100e-12
SETTLE = SUPPLY_RAMP + 1.2e-9
VSEL = ("vdd_bias_b", "vss", "vss")
# Two whole cycles fit down to 4.3 GHz; the seeds run at 4.75 to 5.15 GHz at ss.
TSTOP = SETTLE + 0.7e-9
# The search may start well off 5 GHz, so its runs go on for longer.
SEARCH_TSTOP = SETTLE + 1.2e-9
# 3 ps reads the duty of seed 4 at ss 0.006% below a 2 ps run, 4 ps 0.02% below,
# on 15 ps edges.
MAX_STEP = 4e-12
MIN_CYCLES = 2
FILTER_OHMS = 6e3
FILTER_FARADS = 0.16e-12
CLOCK_LOAD = 20e-15
DIVIDER_LOAD = 2e-15
DEFAULT_SEEDS = "1-20"


# Measurement

def _cycles(rises, falls, start):
    """Rise, fall and next rise of every whole cycle that begins at or after start."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.ndim != 1 or falls.ndim != 1:
        raise MeasureError("edge times must be 1-D lists")
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise MeasureError("edge times hold NaN or inf")
    rises = rises[rises >= start]
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} rising edges after {start:.3e} s")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(falls) != len(rises) - 1:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges do not pair up")
    if np.any(falls <= rises[:-1]) or np.any(falls >= rises[1:]):
        raise MeasureError("rising and falling edges do not alternate")
    if len(falls) < MIN_CYCLES:
        raise MeasureError(f"{len(falls)} whole cycles, {MIN_CYCLES} needed")
    periods = np.diff(rises)
    middle = float(np.median(periods))
    if np.max(periods) > 1.25 * middle or np.min(periods) < 0.8 * middle:
        raise MeasureError("clock period is irregular over the measured cycles")
    return rises, falls


def duty_from_edges(rises, falls, start):
    """High time over period in %, summed over the whole cycles after start."""
    rises, falls = _cycles(rises, falls, start)
    return 100 * float(np.sum(falls - rises[:-1])) / float(rises[-1] - rises[0])


def frequency_from_edges(rises, falls, start):
    rises, _ = _cycles(rises, falls, start)
    return (len(rises) - 1) / float(rises[-1] - rises[0])


def duty_cycle(t, v, level, start):
    """Duty cycle in % of a trace, from its crossings of level after start."""
    return duty_from_edges(crossings(t, v, level), crossings(t, v, level, rising=False), start)


def worst_error(duties):
    """Largest |duty - 50| in % over a {sample: duty} map, and the sample that has it."""
    if not duties:
        raise MeasureError("no duty cycles to judge")
    worst = None
    for sample, duty in duties.items():
        if isinstance(duty, bool) or not isinstance(duty, (int, float)):
            raise MeasureError(f"duty of {sample} is not a number")
        if not (math.isfinite(duty) and 0 < duty < 100):
            raise MeasureError(f"duty of {sample} is {duty}")
        error = abs(duty - 50)
        if worst is None or error > worst[0]:
            worst = (error, sample)
    return worst


def parse_seeds(text):
    """Seed list from a form such as 1-20 or 1,4,7-9."""
    seeds = []
    for part in str(text).split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            raise MeasureError(f"seed range {part!r} is not N or N-M")
        first = int(match.group(1))
        last = int(match.group(2)) if match.group(2) else first
        if first < 1 or last < first:
            raise MeasureError(f"seed range {part!r} is empty or starts below 1")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        raise MeasureError("a seed is listed twice")
    return seeds


def next_point(band, vctrl, ghz, previous=None):
    """Next (band, vctrl) towards TARGET_GHZ, or None when ghz is close enough.

    previous is an earlier (band, vctrl, ghz) whose slope is used when it lies in
    the same band."""
    if not (math.isfinite(ghz) and ghz > 0):
        raise MeasureError(f"frequency {ghz} GHz")
    if abs(ghz / TARGET_GHZ - 1) <= TOLERANCE:
        return None
    slope = KVCO_GHZ_PER_V
    if previous is not None and previous[0] == band and previous[1] != vctrl:
        measured = (ghz - previous[2]) / (vctrl - previous[1])
        if measured > 0:
            slope = measured
    target = vctrl + (TARGET_GHZ - ghz) / slope
    if VCTRL_LOW <= target <= VCTRL_HIGH:
        return band, round(target, 4)

    # Band 0 is the fastest, so a high frequency moves to a higher code.
    steps = max(1, round(abs(math.log(ghz / TARGET_GHZ)) / math.log(BAND_STEP)))
    moved = min(15, band + steps) if ghz > TARGET_GHZ else max(0, band - steps)
    if moved == band:
        raise MeasureError(f"{TARGET_GHZ} GHz is out of reach from band {band} ({ghz:.3f} GHz)")
    return moved, VCTRL_MIDDLE


# Decks

def _folder(corner_name):
    if "SIGNOFF_DIR" in os.environ:
        return spice.workdir("buffer", corner_name)
    path = os.path.join(spice.ROOT, "build/dev/buffer", spice.corner(corner_name)["name"])
    os.makedirs(path, exist_ok=True)
    return path


def _circuit(band, vctrl, nring):
    """Oscillator at one band and vctrl with both buffers and their loads, on a held nring."""
    ramp = f"pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})"
    lines = ["Vss vss 0 0", f"Vnring nring 0 pwl(0 0 {SUPPLY_RAMP:g} {nring:.9f})",
             f"Vdd vdd 0 {ramp}",
             f"Vset vset 0 {vctrl}",
             f"Rfilter vset vctrl {{{FILTER_OHMS:g}*res_scale}}",
             f"Cfilter vctrl vss {{{FILTER_FARADS:g}*cap_scale}}"]
    for bit in range(4):
        lines.append(f"Vband{bit} band{bit} 0 {ramp if (band >> bit) & 1 else 0}")
    lines += ["Xvco vctrl band0 band1 band2 band3 nring outp outn vdd vss vco",
              "Xclock outp outn clk_out vdd vss outbuf",
              f"Cclock clk_out vss {CLOCK_LOAD:g}",
              "Xdivclock outp outn clk vdd vss outbuf",
              # The divider doubles the run time and leaves the clk_out duty unchanged
              # (to 0.001 % at tt), so its first cell is stood in for by its input load.
              f"Cdivider clk vss {DIVIDER_LOAD:g}"]
    return "\n".join(lines) + "\n"


def bias_level(folder, corner_name, seed=None):
    """Settled nring of the nominal die or of one seed's die."""
    name = "bias_nominal" if seed is None else f"bias{seed:02d}"
    return vco.settled_nring(folder, corner_name, name, seed, VSEL)


def simulate(folder, corner_name, band, vctrl, nring, seed=None, tstop=TSTOP):
    """One transient from a power-up on a held nring; returns the clk_out duty in %,
    its frequency in GHz and nring."""
    vdd = spice.corner(corner_name)["vdd"]
    if seed is None:
        name = f"nominal_b{band}_{vctrl:.4f}".replace(".", "p")
    else:
        name = f"seed{seed:02d}"
    # The filter capacitor starts charged, as the preset leaves it in the loop.
    initial = f".ic v(vctrl)={vctrl}\n"
    deck = (f"* buffer {name}\n" + spice.preamble(folder, corner_name, seed=vco.ring_seed(seed))
            + _circuit(band, vctrl, nring) + initial
            + ".options method=trap\n.control\n"
            + f"tran 0.5p {tstop:g} 0 {MAX_STEP:g} uic\n"
            + "set wr_singlescale\n"
            + f"wrdata {name}.txt v(clk_out) v(nring)\n"
            + "let tend = time[length(time)-1]\nprint tend\nrusage all\n.endc\n.end\n")
    path = os.path.join(folder, name + ".txt")
    if os.path.exists(path):
        os.remove(path)
    figures, log = spice.run(folder, name, deck, expect=["tend"])
    if figures["tend"] < tstop * (1 - 1e-5):
        raise spice.SimulationError(f"{name}: stopped at {figures['tend']:.4e} s")
    print(f"# deck {name}: {tstop * 1e9:.2f} ns, " + vco.describe_usage(vco.deck_usage(log)),
          flush=True)
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise MeasureError(f"{name}: {data.shape[1]} columns for 2 vectors")
    t, clock, nring = data[:, 0], data[:, 1], data[:, 2]
    rises = crossings(t, clock, vdd / 2)
    falls = crossings(t, clock, vdd / 2, rising=False)
    duty = duty_from_edges(rises, falls, SETTLE)
    ghz = frequency_from_edges(rises, falls, SETTLE) / 1e9
    return duty, ghz, float(nring[-1])


def find_point(folder, corner_name, start):
    """Band and vctrl near TARGET_GHZ, with the nominal duty and frequency there."""
    band, vctrl = start
    previous = None
    level = bias_level(folder, corner_name)
    for _ in range(SEARCH_RUNS):
        duty, ghz, nring = simulate(folder, corner_name, band, vctrl, level, tstop=SEARCH_TSTOP)
        print(f"# nominal band {band} vctrl {vctrl:.4f}: {ghz:.4f} GHz, duty {duty:.3f} %, "
              f"nring {nring:.4f} V")
        step = next_point(band, vctrl, ghz, previous)
        if step is None:
            return band, vctrl, duty, ghz
        previous = (band, vctrl, ghz)
        band, vctrl = step
    raise MeasureError(f"no point within {TOLERANCE:.0%} of {TARGET_GHZ} GHz "
                       f"after {SEARCH_RUNS} runs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (signoff sets it)")
    parser.add_argument("--seeds", default=DEFAULT_SEEDS, help="mismatch seeds, e.g. 1-20")
    args = parser.parse_args()
    try:
        seeds = parse_seeds(args.seeds)
        corner_name = spice.corner(args.corner)["name"]
        folder = _folder(args.corner)

        start = START_POINT.get(corner_name, START_POINT["tt"])
        band, vctrl, nominal, ghz = find_point(folder, args.corner, start)
        # Mismatch moves the ring by up to a quarter, which the loop would pull back.
        # The seeds still run at the nominal point because the duty moves by only
        # 0.02 % over 4.6 to 5.2 GHz, and retuning would triple the run time.
        duties = {}
        for seed in seeds:
            level = bias_level(folder, args.corner, seed)
            duties[seed], seed_ghz, nring = simulate(folder, args.corner, band, vctrl, level,
                                                     seed)
            print(f"# seed {seed}: {seed_ghz:.4f} GHz, duty {duties[seed]:.3f} %, "
                  f"nring {nring:.4f} V")
        error, worst = worst_error(duties)
    except (spice.SimulationError, MeasureError, OSError, ValueError) as problem:
        print(f"# buffer bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

    print(f"# corner {corner_name}, band {band}, vctrl {vctrl:.4f} V, worst seed {worst}")
    print(f"freq_ghz = {ghz:.4f}")
    print(f"duty_nominal_pct = {nominal:.3f}")
    for seed, duty in duties.items():
        print(f"duty_seed{seed}_pct = {duty:.3f}")
    print(f"duty_error_pct = {error:.3f}")
    print(f"samples = {len(duties)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
