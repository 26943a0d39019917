#!/usr/bin/env python3
"""Detector and pump bench: pump currents, reset pulse, charge per cycle and static phase."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
HOLD_VOLTS = 0.325
OUT_VOLTS = [0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
COMPLIANCE = (0.2, 0.45)
CODES = [1, 8, 16, 31]
OFFSETS_PS = [-20, -5, 0, 5, 20]
SWEEP_OFFSETS_PS = [-40, -20, -5, 0, 5, 20, 40]
SEED_OFFSETS_PS = [-40, 0, 40]
WARMUP_CYCLES = 1
DELAY_OFFSET_PS = 40


# measurement

def read_table(path, columns):
    """Columns of an ngspice wrdata file (wr_vecnames, wr_singlescale) by name."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: missing")
    with open(path) as table:
        rows = [line.split() for line in table if line.strip()]
    if len(rows) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in rows[0]]
    data = {}
    for name in columns:
        if name.lower() not in header:
            raise ValueError(f"{path}: no column {name}")
        index = header.index(name.lower())
        try:
            data[name] = [float(row[index]) for row in rows[1:]]
        except (IndexError, ValueError) as problem:
            raise ValueError(f"{path}: garbled column {name}") from problem
    return data


def _check_samples(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise ValueError("times and values must be equal lists of two or more")
    if any(math.isnan(value) or math.isinf(value) for value in values):
        raise ValueError("non-finite sample")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("times must increase")


def _value_at(times, values, when):
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            share = (when - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise ValueError(f"{when} lies outside the samples")


def integrate(times, values, start, stop):
    """Trapezoid integral of values over [start, stop], interpolating at both ends."""
    _check_samples(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start}..{stop} not inside {times[0]}..{times[-1]}")
    points = [(start, _value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, _value_at(times, values, stop)))
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def crossing(times, values, level, rising, start, stop):
    """First time in [start, stop] at which values cross level in the given sense."""
    _check_samples(times, values)
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < start or t0 > stop:
            continue
        v0, v1 = values[index - 1], values[index]
        hit = v0 < level <= v1 if rising else v0 > level >= v1
        if hit:
            when = t0 + (level - v0) / (v1 - v0) * (t1 - t0)
            if start <= when <= stop:
                return when
    raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level} "
                     f"in {start}..{stop}")


def overlap(times, first, second, level, start, stop):
    """Time in [start, stop] during which both waveforms are above level."""
    _check_samples(times, first)
    _check_samples(times, second)
    both = [min(a, b) - level for a, b in zip(first, second)]
    total = 0.0
    for index in range(1, len(times)):
        t0, t1 = max(times[index - 1], start), min(times[index], stop)
        if t1 <= t0:
            continue
        v0 = _value_at(times, both, t0)
        v1 = _value_at(times, both, t1)
        if v0 >= 0 and v1 >= 0:
            total += t1 - t0
        elif v0 >= 0 or v1 >= 0:
            edge = t0 + v0 / (v0 - v1) * (t1 - t0)
            total += edge - t0 if v0 >= 0 else t1 - edge
    return total


def zero_crossing(offsets, charges):
    """Offset at which the charge per cycle is zero, linear between the bracketing pair.

    The charge must rise with the offset and change sign exactly once."""
    if len(offsets) != len(charges) or len(offsets) < 2:
        raise ValueError("need two or more offsets with a charge each")
    if any(math.isnan(charge) for charge in charges):
        raise ValueError("non-finite charge")
    pairs = sorted(zip(offsets, charges))
    if not is_monotonic([charge for _, charge in pairs]):
        raise ValueError("charge does not rise with the offset")
    for (x0, q0), (x1, q1) in zip(pairs, pairs[1:]):
        if q0 == 0:
            return x0
        if q0 < 0 < q1 or q1 == 0:
            return x0 + (0 - q0) / (q1 - q0) * (x1 - x0)
    raise ValueError("charge does not change sign over the offsets")


def is_monotonic(values):
    """True when every value is larger than the one before."""
    return all(later > earlier for earlier, later in zip(values, values[1:]))


def mismatch_pct(up, down):
    """Largest |up - down| over their mean, in percent, over paired points."""
    if len(up) != len(down) or not up:
        raise ValueError("need paired up and down currents")
    worst = None
    for a, b in zip(up, down):
        mean = (abs(a) + abs(b)) / 2
        if mean <= 0 or math.isnan(mean):
            raise ValueError("zero or non-finite pump current")
        share = 100 * abs(abs(a) - abs(b)) / mean
        worst = share if worst is None else max(worst, share)
    return worst


def worst_abs(values):
    """Largest magnitude of a list."""
    if not values or any(math.isnan(value) for value in values):
        raise ValueError("need finite values")
    return max(abs(value) for value in values)


def parse_seeds(text):
    """Seeds from '1-20', '3' or '1,4,7'."""
    seeds = []
    for part in text.split(","):
        part = part.strip()
        if "-" in part:
            first, last = (int(number) for number in part.split("-"))
            if last < first:
                raise ValueError(f"empty seed range {part}")
            seeds += list(range(first, last + 1))
        else:
            seeds.append(int(part))
    if not seeds or min(seeds) < 1:
        raise ValueError(f"bad seeds {text}")
    return seeds


def offset_name(offset_ps):
    return f"m{-offset_ps:g}" if offset_ps < 0 else f"{offset_ps:g}"


# decks

def _bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def _bias_lines():
    # Stand-in for the bias block: the diodes of its interface at their currents.
    return """Vdd_bias vdd_bias 0 {vdd}
Inbias vdd_bias nbias {10u/res_scale}
Nnbias nbias nbias 0 0 nmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)}
Ipbias pbias 0 {10u/res_scale}
Npbias pbias pbias vdd_bias vdd_bias pmos_rvt nfin=4 l=40n delvtrand={mismatch*agauss(0,sigma_vt/sqrt(4),1)}
Vvpre vpre 0 0.32
Vpreset preset 0 0
"""


def _nodeset_lines():
    # Starting guesses for the two loops of the pump: without them some mismatch
    # seeds reach the operating point only by source stepping.
    return (f".nodeset v(xpump.pctl)={{vdd-0.41}} v(xpump.dummy)={HOLD_VOLTS} "
            f"v(xpump.replica)={HOLD_VOLTS}\n")


def iv_deck(folder, spec):
    vdd = spec["vdd"]
    step = OUT_VOLTS[1] - OUT_VOLTS[0]
    lines = [f"* pfdcp pump currents, {spec['name']}", spice.preamble(folder, spec["name"]),
             _bias_lines(), _nodeset_lines()]
    lines.append(f"""Vdd vdd 0 {{vdd}}
Vup up 0 0
Vupb upb 0 {{vdd}}
Vdn dn 0 0
Vdnb dnb 0 {{vdd}}
Vicp0 icp0 0 0
Vicp1 icp1 0 0
Vicp2 icp2 0 0
Vicp3 icp3 0 0
Vicp4 icp4 0 {{vdd}}
Vout out 0 {HOLD_VOLTS}
Xpump up upb dn dnb preset 0 icp0 icp1 icp2 icp3 icp4 nbias pbias vpre out vdd 0 chargepump
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let quiescent_ua = -i(Vdd) * 1e6
print quiescent_ua""")

    def sweep(code, held, name):
        for bit, level in enumerate(_bits(code)):
            lines.append(f"alter Vicp{bit} dc={level * vdd}")
        for source in ("up", "dn"):
            on = source == held
            lines.append(f"alter V{source} dc={vdd if on else 0}")
            lines.append(f"alter V{source}b dc={0 if on else vdd}")
        lines.append(f"dc Vout {OUT_VOLTS[0]} {OUT_VOLTS[-1] + step / 2:.4f} {step:.4f}")
        lines.append("let iout = i(Vout)")
        lines.append(f"wrdata {name} iout")

    for code in CODES:
        for held in ("up", "dn"):
            sweep(code, held, f"iv_{held}_{code}.txt")
    sweep(16, None, "iv_off_16.txt")
    lines.append("echo pfdcp_iv_done = 1")
    lines.append(".endc\n.end\n")
    return "\n".join(lines)


def _clock_source(name, node, edges):
    # Smooth tanh edges (20 ps from 10% to 90%) instead of PWL corners: breakpoints a few
    # ps apart on ref and div made ngspice stop with "timestep too small".
    tau = EDGE / (2 * math.atanh(0.8))
    pulses = [f"tanh((time-{edge:.6e})/{tau:.4e}) - tanh((time-{edge + PERIOD / 2:.6e})/{tau:.4e})"
              for edge in edges]
    body = "\n+ + ".join(pulses)
    # The kit inverter after the source turns its falling edge into the clock's rising one.
    return f"B{name} {node} 0 V = {{vdd}} * (1 - 0.5 * (\n+ {body}))"


def schedule(offsets_ps):
    """Reference edges and the matching divider edges: warm-up cycles, then one per offset."""
    plan = [0.0] * WARMUP_CYCLES + [offset * 1e-12 for offset in offsets_ps]
    first = PERIOD / 2
    ref_edges = [first + index * PERIOD for index in range(len(plan))]
    div_edges = [edge + offset for edge, offset in zip(ref_edges, plan)]
    return ref_edges, div_edges


def lock_deck(folder, spec, offsets_ps, code, seed, max_step):
    ref_edges, div_edges = schedule(offsets_ps)
    stop = ref_edges[-1] + PERIOD * 0.75 + 20e-12
    lines = [f"* pfdcp detector and pump at lock, {spec['name']}",
             spice.preamble(folder, spec["name"], seed=seed), _bias_lines(),
             _nodeset_lines()]
    levels = "\n".join(f"Vicp{bit} icp{bit} 0 {{vdd*{level}}}"
                       for bit, level in enumerate(_bits(code)))
    lines.append(f"""Vdd vdd 0 {{vdd}}
Vdd_kit vdd_kit 0 {{vdd}}
{levels}
{_clock_source("ref_source", "ref_source", ref_edges)}
{_clock_source("div_source", "div_source", div_edges)}
Xref_inverter 0 vdd_kit ref_source ref INVx1_ASAP7_75t_R
Xdiv_inverter 0 vdd_kit div_source div INVx1_ASAP7_75t_R
Xpfd ref div up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb preset 0 icp0 icp1 icp2 icp3 icp4 nbias pbias vpre out vdd 0 chargepump
Vsense out hold 0
Chold hold 0 100p
.ic v(hold)={HOLD_VOLTS}
* A 1 TOhm shunt on every node: without it the operating point fails at ff and on some
* mismatch seeds, where the detector's dynamic nodes float. It adds under 1 pA to out.
.option method=trap rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1p {stop * 1e9:.4f}n 0 {max_step * 1e12:g}p
let iout = i(Vsense)
let isupply = -i(Vdd)
wrdata lock.txt v(ref) v(div) v(up) v(dn) v(upb) v(dnb) iout isupply
echo pfdcp_lock_done = 1
.endc
.end
""")
    return "\n".join(lines), ref_edges, stop


# runs

def measure_lock(folder, spec, offsets_ps, seed=None, code=16, max_step=2e-12):
    deck, ref_edges, stop = lock_deck(folder, spec, offsets_ps, code, seed, max_step)
    name = "lock" if seed is None else f"lock_seed{seed}"
    spice.run(folder, name, deck, expect=["pfdcp_lock_done"])
    columns = ["time", "v(ref)", "v(div)", "v(up)", "v(dn)", "v(upb)", "v(dnb)",
               "iout", "isupply"]
    wave = read_table(os.path.join(folder, "lock.txt"), columns)
    times = wave["time"]
    if times[-1] < stop * 0.999:
        raise spice.SimulationError(f"{folder}: transient ended at {times[-1]}")
    charges = {}
    for index, offset in enumerate(offsets_ps):
        edge = ref_edges[WARMUP_CYCLES + index]
        window = (edge - PERIOD / 4, edge + 3 * PERIOD / 4)
        charges[offset] = integrate(times, wave["iout"], *window) * 1e15
    return wave, ref_edges, charges


def _read_sweep(folder, name):
    table = read_table(os.path.join(folder, name), ["v-sweep", "iout"])
    if len(table["iout"]) != len(OUT_VOLTS):
        raise ValueError(f"{name}: {len(table['iout'])} points, {len(OUT_VOLTS)} expected")
    return [value * 1e6 for value in table["iout"]]


def pump_currents(folder, spec):
    figures, _ = spice.run(folder, "iv", iv_deck(folder, spec),
                           expect=["quiescent_ua", "pfdcp_iv_done"])
    # i(Vout) is positive when the pump pushes current into out.
    currents = {("off", 16): _read_sweep(folder, "iv_off_16.txt")}
    for code in CODES:
        currents["up", code] = _read_sweep(folder, f"iv_up_{code}.txt")
        currents["dn", code] = [-value for value in _read_sweep(folder, f"iv_dn_{code}.txt")]
    return currents, figures["quiescent_ua"]


def nominal(folder, spec):
    vdd = spec["vdd"]
    figures = {}

    currents, quiescent = pump_currents(folder, spec)
    figures["quiescent_uw"] = quiescent * vdd
    for code in CODES:
        for direction in ("up", "dn"):
            for volts, value in zip(OUT_VOLTS, currents[direction, code]):
                suffix = "" if code == 16 else f"_code{code}"
                figures[f"i{direction}_ua_{volts:g}{suffix}"] = value
    inside = [index for index, volts in enumerate(OUT_VOLTS)
              if COMPLIANCE[0] - 1e-9 <= volts <= COMPLIANCE[1] + 1e-9]
    for code in CODES:
        up = [currents["up", code][index] for index in inside]
        down = [currents["dn", code][index] for index in inside]
        suffix = "" if code == 16 else f"_code{code}"
        figures[f"updn_mismatch_pct{suffix}"] = mismatch_pct(up, down)
    figures["leak_na"] = worst_abs([currents["off", 16][index] for index in inside]) * 1e3
    below, above = OUT_VOLTS.index(0.3), OUT_VOLTS.index(0.35)
    icp = (currents["up", 16][below] + currents["up", 16][above]) / 2
    figures["icp_ua"] = icp

    offsets = SWEEP_OFFSETS_PS
    wave, ref_edges, charges = measure_lock(folder, spec, offsets)
    times = wave["time"]
    for offset in OFFSETS_PS:
        figures[f"charge_fc_{offset_name(offset)}"] = charges[offset]
    ordered = [charges[offset] for offset in offsets]
    figures["charge_monotonic"] = 1 if is_monotonic(ordered) else 0
    figures["static_phase_ps"] = zero_crossing(offsets, ordered)
    figures["slope_ua"] = (charges[5] - charges[-5]) / 10 * 1e3

    half = vdd / 2
    aligned = ref_edges[WARMUP_CYCLES + offsets.index(0)]
    figures["reset_ps"] = overlap(times, wave["v(up)"], wave["v(dn)"], half,
                                  aligned - PERIOD / 4, aligned + PERIOD / 4) * 1e12

    lead = ref_edges[WARMUP_CYCLES + offsets.index(DELAY_OFFSET_PS)]
    window = (lead - PERIOD / 4, lead + PERIOD / 4)
    ref_time = crossing(times, wave["v(ref)"], half, True, *window)
    up_time = crossing(times, wave["v(up)"], half, True, *window)
    upb_time = crossing(times, wave["v(upb)"], half, False, *window)
    current_time = crossing(times, wave["iout"], icp * 0.5e-6, True, *window)
    figures["pfd_delay_ps"] = (up_time - ref_time) * 1e12
    figures["up_skew_ps"] = (upb_time - up_time) * 1e12
    figures["delay_ps"] = (current_time - ref_time) * 1e12

    first = ref_edges[WARMUP_CYCLES] - PERIOD / 4
    last = ref_edges[-1] + 3 * PERIOD / 4
    supply = integrate(times, wave["isupply"], first, last) / (last - first)
    figures["power_uw"] = supply * vdd * 1e6
    return figures


def seeds_run(folder, spec, seeds):
    figures = {}
    offsets = SEED_OFFSETS_PS
    for seed in seeds:
        _, _, charges = measure_lock(folder, spec, offsets, seed=seed)
        static = zero_crossing(offsets, [charges[offset] for offset in offsets])
        figures[f"static_phase_ps_seed{seed}"] = static
    statics = [figures[f"static_phase_ps_seed{seed}"] for seed in seeds]
    figures["phase_error_ps"] = worst_abs(statics)
    figures["samples"] = len(seeds)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--seeds", help="mismatch seeds, for example 1-20")
    parser.add_argument("--dir", help="run folder (default: the bench folder of spice.py)")
    args = parser.parse_args()

    spec = spice.corner(args.corner)
    folder = os.path.abspath(args.dir or spice.workdir("pfdcp", args.corner))
    os.makedirs(folder, exist_ok=True)
    if args.seeds:
        figures = seeds_run(folder, spec, parse_seeds(args.seeds))
    else:
        figures = nominal(folder, spec)
    print(f"# pfdcp at {spec['name']}, schematic")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
