#!/usr/bin/env python3
"""Bias generator bench: reference currents, preset levels, power and start-up."""

import argparse
import math
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from traces import sigma_pct  # noqa: E402

CODES = range(8)
FIGURES = ["nbias_ua", "pbias_ua", "nring_ua", "power_uw"] + [f"vpre{code}_v" for code in CODES]
EXTRA = ["vpre_rout_kohm", "vref_v", "nbias_v", "pbias_v", "nring_v", "startup_us", "settle_ppm"]

# Times in the run
RAMP = 1e-6
SAMPLE = 6.9e-6
EARLIER = 5.9e-6
STEP = 7e-6
STOP = 8.9e-6
TEST_CURRENT = 1e-6
# The start-up releases within a few ns. Single blocks on ramps of 0.8 to 1.3 us
# stopped with "timestep too small" during start-up in 1 and 2 of 60 power-ups
# (the first cut and the block with the hot and supply sinks) at 5 ns steps
# under trap, and in none of 60 at 1 ns.
MAX_STEP = "1n"

# ASAP7 under OSDI has no voltage limiting, and the first Newton steps of an
# operating point can go singular or NaN (more often at -40 C and with
# mismatch). The bench therefore ramps the supply from zero with uic and reads
# the settled values, which also shows that the references start unaided.
# The 10 GOhm shunt on every node keeps the floating nodes of the ramp
# solvable and moves no current by more than 70 pA.
SHUNT = ".option rshunt=1e10"

# Mismatch deck
# Twenty blocks on one 100 ns ramp stopped at 147 ns at tt with "timestep too
# small" at 5 ns steps, and one block alone stops at 31.9 ns at ff; 1 ns steps
# carry both.
SAMPLES = 20
MISMATCH_RAMP = 100e-9
MISMATCH_MAX_STEP = "1n"
MISMATCH_EARLIER = 1.5e-6
MISMATCH_STOP = 2e-6
LOAD_VOLTS = 0.35


def step_spread_mv(levels):
    """Smallest and largest step between successive preset levels, in mV.

    The levels must rise with the code."""
    if len(levels) < 2 or any(math.isnan(level) for level in levels):
        raise ValueError("need two or more finite levels")
    steps = [(high - low) * 1e3 for low, high in zip(levels, levels[1:])]
    if min(steps) <= 0:
        raise ValueError("preset levels do not rise with the code")
    return min(steps), max(steps)


def mismatch_deck(header, spec, samples):
    """Bias blocks with mismatch on one supply ramp, each nring loaded by a copy of
    the ring's fixed-current source with its own offset."""
    lines = [f"* bias generator with mismatch at {spec['name']}", header, SHUNT,
             f"vsupply vdd_bias 0 pwl(0 0 {MISMATCH_RAMP} {{vdd}})",
             f"vdrain drain 0 {LOAD_VOLTS}"]
    for k in range(samples):
        lines += [f"xbias{k} 0 0 0 nbias{k} pbias{k} nring{k} vpre{k} vdd_bias 0 bias",
                  f"vsense{k} drain drain{k} 0",
                  f"Nfixed{k} drain{k} nring{k} 0 0 nmos_rvt nfin=768 l=320n "
                  "delvtrand={mismatch*agauss(0,sigma_vt/sqrt(768),1)}"]
    lines += [".option method=trap", ".control",
              "save " + " ".join(f"i(vsense{k})" for k in range(samples))
              + " " + " ".join(f"@n.xbias{k}.nnnbias_1[ids]" for k in range(samples)),
              f"tran 2n {MISMATCH_STOP} 0 {MISMATCH_MAX_STEP} uic"]
    for k in range(samples):
        lines += [f"meas tran ring{k}_a find i(vsense{k}) at={MISMATCH_STOP}",
                  f"meas tran ring_early{k}_a find i(vsense{k}) at={MISMATCH_EARLIER}",
                  f"meas tran pump{k}_a find @n.xbias{k}.nnnbias_1[ids] at={MISMATCH_STOP}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_run(folder, spec, samples):
    """Fixed ring current and pump reference current of each sample, in uA."""
    header = spice.preamble(folder, spec["name"], seed=1)
    names = [f"{kind}{k}_a" for k in range(samples) for kind in ("ring", "ring_early", "pump")]
    figures, _ = spice.run(folder, "mismatch", mismatch_deck(header, spec, samples), expect=names)
    ring = [figures[f"ring{k}_a"] * 1e6 for k in range(samples)]
    early = [figures[f"ring_early{k}_a"] * 1e6 for k in range(samples)]
    pump = [figures[f"pump{k}_a"] * 1e6 for k in range(samples)]
    return ring, early, pump


def loads(code):
    """The pump's mirror gates and the oscillator's current sources."""
    return f"""
Nmirror_n{code} drain_n nbias{code} 0 0 nmos_rvt nfin=52 l=40n
Nmirror_p{code} drain_p pbias{code} vdd_load vdd_load pmos_rvt nfin=5 l=40n
Nring_src{code} drain_ring nring{code} 0 0 nmos_rvt nfin=100 l=40n
"""


def deck(header, spec):
    """One instance a select code, each with its own supply and loads."""
    vdd = spec["vdd"]
    lines = [f"* bias generator at {spec['name']}", header, SHUNT,
             "vload vdd_load 0 {vdd}", "vhigh high 0 {vdd}",
             "vmirror_n drain_n 0 0.35", "vmirror_p drain_p 0 0.35",
             "vring_src drain_ring 0 0.35"]
    for code in CODES:
        select = " ".join("high" if code >> bit & 1 else "0" for bit in range(3))
        outputs = " ".join(f"{net}{code}" for net in ("nbias", "pbias", "nring", "vpre"))
        lines += [f"vsupply{code} vdd_bias{code} 0 pwl(0 0 {RAMP} {{vdd}})",
                  f"xbias{code} {select} {outputs} vdd_bias{code} 0 bias",
                  loads(code)]
    lines += [f"itest vpre1 0 pwl(0 0 {STEP} 0 {STEP + 1e-8} {TEST_CURRENT})",
              ".option method=trap",
              ".control",
              "save all @n.xbias0.nnnbias_1[ids] @n.xbias0.nppbias[ids] @n.xbias0.nnring[ids]",
              f"tran 2n {STOP} 0 {MAX_STEP} uic",
              "let nbias_i = @n.xbias0.nnnbias_1[ids]",
              "let pbias_i = -@n.xbias0.nppbias[ids]",
              "let nring_i = @n.xbias0.nnring[ids]",
              f"meas tran nbias_a find nbias_i at={SAMPLE}",
              f"meas tran pbias_a find pbias_i at={SAMPLE}",
              f"meas tran nring_a find nring_i at={SAMPLE}",
              f"meas tran nring_early find nring_i at={EARLIER}",
              f"meas tran supply_a find i(vsupply0) at={SAMPLE}",
              f"meas tran vref_v find v(xbias0.vref) at={SAMPLE}",
              f"meas tran nbias_v find v(nbias0) at={SAMPLE}",
              f"meas tran pbias_v find v(pbias0) at={SAMPLE}",
              f"meas tran nring_v find v(nring0) at={SAMPLE}"]
    lines += [f"meas tran vpre{code}_v find v(vpre{code}) at={SAMPLE}" for code in CODES]
    lines += [f"meas tran vpre_loaded find v(vpre1) at={STOP}",
              "let target = 0.98 * nring_v",
              "meas tran startup_s when v(nring0)=$&target rise=1",
              "let nbias_ua = nbias_a * 1e6", "let pbias_ua = pbias_a * 1e6",
              "let nring_ua = nring_a * 1e6",
              f"let power_uw = -supply_a * {vdd} * 1e6",
              f"let vpre_rout_kohm = (vpre1_v - vpre_loaded) / {TEST_CURRENT} / 1e3",
              "let startup_us = startup_s * 1e6",
              "let settle_ppm = abs(nring_a - nring_early) / nring_a * 1e6",
              "print nbias_ua pbias_ua nring_ua power_uw",
              "print " + " ".join(f"vpre{code}_v" for code in CODES) + " vpre_rout_kohm",
              "print vref_v nbias_v pbias_v nring_v startup_us settle_ppm",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--only", choices=["mismatch"], default=None)
    args = parser.parse_args(argv)

    spec = spice.corner(args.corner)
    folder = spice.workdir("bias", args.corner)
    if args.only == "mismatch":
        ring, _, pump = mismatch_run(folder, spec, SAMPLES)
        print(f"ring_ua = {sum(ring) / len(ring):.4g}")
        print(f"ring_sigma_pct = {sigma_pct(ring):.3g}")
        print(f"pump_sigma_pct = {sigma_pct(pump):.3g}")
        print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
        return 0
    header = spice.preamble(folder, args.corner)
    figures, _ = spice.run(folder, "bias", deck(header, spec), expect=FIGURES + EXTRA)

    for name in FIGURES + EXTRA:
        print(f"{name} = {figures[name]:.4g}")
    smallest, largest = step_spread_mv([figures[f"vpre{code}_v"] for code in CODES])
    print(f"vpre_step_min_mv = {smallest:.4g}")
    print(f"vpre_step_max_mv = {largest:.4g}")

    ring, early, pump = mismatch_run(folder, spec, SAMPLES)
    print("# fixed ring current in uA, each die: " + " ".join(f"{value:.2f}" for value in ring))
    print("# pump reference in uA, each die: " + " ".join(f"{value:.3f}" for value in pump))
    print(f"ring_ua = {sum(ring) / len(ring):.4g}")
    print(f"ring_sigma_pct = {sigma_pct(ring):.3g}")
    print(f"pump_sigma_pct = {sigma_pct(pump):.3g}")
    drift = max(abs(a - b) / a * 1e6 for a, b in zip(ring, early))
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")

    # Values still moving before the sample mean the run has not settled
    if figures["settle_ppm"] > 1000 or drift > 1000:
        print(f"bias: nring still moving ({max(figures['settle_ppm'], drift):.0f} ppm)",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
