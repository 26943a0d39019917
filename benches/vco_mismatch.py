#!/usr/bin/env python3
"""Oscillator coverage with mismatch: band ends and the closest band pair, one die a seed."""

import argparse
import concurrent.futures
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import vco  # noqa: E402
from traces import MeasureError, sigma_pct as spread_pct  # noqa: E402

SEEDS = range(1, 21)
WORKERS = 2
LOW, HIGH = vco.VCTRL[0], vco.VCTRL[-1]
# Neighbours with the smallest overlap in the nominal vco bench, faster band first
CLOSEST_PAIR = {"tt": 1, "ss": 1, "ff": 1}
# vctrl steps once in the walk, so the bench drives it through the loop filter's
# last capacitor and a lower resistance than the filter's, which settles the step
# to 0.1 mV inside the wait.
DRIVE_OHMS = 300

CYCLES = vco.CYCLES
# After a jump of many codes nring and the leg mirror take about 0.4 ns to
# recover, and band 1 still reads 0.16% low 0.5 ns after band 15. The longer
# wait puts the middle of the two-cycle window where the four-cycle one had it.
FAR_SETTLE = 0.7e-9
NEAR_SETTLE = vco.BAND_SETTLE
# Two cycles centred 0.6 ns after the vctrl step still read 0.06% low, and
# 0.01% at 0.8 ns, so the step keeps the vco bench's full wait.
VCTRL_SETTLE = vco.VCTRL_SETTLE
TOP_SPEEDUP = vco.TOP_SPEEDUP
TIMING = {"far_settle": FAR_SETTLE}


def schedule(pair):
    """Band 15 low, the pair low and high, band 0 high, in an order with one vctrl step."""
    if not 0 <= pair < 15:
        raise MeasureError(f"band pair {pair} and {pair + 1} does not exist")
    steps = [(15, LOW), (pair, LOW), (pair + 1, LOW), (pair + 1, HIGH), (pair, HIGH), (0, HIGH)]
    return list(dict.fromkeys(steps))


def summarize(samples, pair):
    """Figures over {sample: {(band, vctrl): GHz}}: the highest low end of band 15,
    the lowest high end of band 0 and the smallest overlap of the pair, with the
    samples that set each."""
    if not samples:
        raise MeasureError("no samples")
    keys = [(15, LOW), (0, HIGH), (pair, LOW), (pair, HIGH), (pair + 1, LOW), (pair + 1, HIGH)]
    low_ends, high_ends, overlaps = {}, {}, {}
    for sample, table in samples.items():
        for key in keys:
            ghz = table.get(key)
            if ghz is None:
                raise MeasureError(f"sample {sample} has no figure for band {key[0]} at {key[1]} V")
            if isinstance(ghz, bool) or not isinstance(ghz, (int, float)) \
                    or not (math.isfinite(ghz) and ghz > 0):
                raise MeasureError(f"sample {sample} has a frequency of {ghz}")
        low_ends[sample] = table[(15, LOW)]
        high_ends[sample] = table[(0, HIGH)]
        overlaps[sample] = vco.overlap_pct((table[(pair, LOW)], table[(pair, HIGH)]),
                                           (table[(pair + 1, LOW)], table[(pair + 1, HIGH)]))
    low = max(low_ends, key=low_ends.get)
    high = min(high_ends, key=high_ends.get)
    narrow = min(overlaps, key=overlaps.get)
    return (low_ends[low], high_ends[high], overlaps[narrow]), (low, high, narrow)


def walk_times(steps, start, corner_name):
    """Start, first measured instant and end of each setting of the walk."""
    return vco.segment_times(steps, start, corner_name, **TIMING)


def run_seed(folder, corner_name, seed, steps):
    """One die: the frequency of each setting and the ring's fixed current, the
    mean over the first window."""
    results, currents = vco.run_walks(folder, corner_name, [steps], f"seed{seed:02d}",
                                      seed=seed, drive_ohms=DRIVE_OHMS, fixed_current=True,
                                      timing=TIMING)
    return dict(zip(steps, results[0])), currents[0]


def _folder(corner_name):
    if "SIGNOFF_DIR" in os.environ:
        return spice.workdir("vco_mismatch", corner_name)
    path = os.path.join(spice.ROOT, "build/dev/vco_mismatch", spice.corner(corner_name)["name"])
    os.makedirs(path, exist_ok=True)
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff (signoff sets it)")
    args = parser.parse_args()
    try:
        corner_name = spice.corner(args.corner)["name"]
        folder = _folder(args.corner)
        pair = CLOSEST_PAIR[corner_name]
        steps = schedule(pair)
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {seed: pool.submit(run_seed, folder, args.corner, seed, steps)
                       for seed in SEEDS}
            runs = {f"seed{seed}": future.result() for seed, future in futures.items()}
        samples = {sample: table for sample, (table, _) in runs.items()}
        currents = {sample: current for sample, (_, current) in runs.items()}
        (fmin, fmax, overlap), worst = summarize(samples, pair)
        fixed_sigma = spread_pct(currents.values())
    except (spice.SimulationError, MeasureError, OSError, ValueError, KeyError) as problem:
        print(f"# vco_mismatch bench failed: {problem}", file=sys.stderr)
        sys.exit(1)

    print(f"# corner {corner_name}, bands {pair} and {pair + 1} as the closest pair")
    for sample, table in samples.items():
        print(f"# {sample}: " + ", ".join(f"band {band} at {vctrl:.2f} V {ghz:.4f} GHz"
                                           for (band, vctrl), ghz in table.items()))
    print(f"# worst: low end {worst[0]}, high end {worst[1]}, overlap {worst[2]}")
    print("# fixed current (Nfixed) in uA: " + ", ".join(
        f"{sample} {current * 1e6:.2f}" for sample, current in currents.items()))
    print(f"fixed_sigma_pct = {fixed_sigma:.2f}")
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"samples = {len(samples)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
