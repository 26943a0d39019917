#!/usr/bin/env python3
"""Detector and pump bench: pump currents against out, dummy buffer, force, static phase with mismatch."""

import argparse
import math
import os
import resource
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
LOW_CODE = 7
HIGH_CODE = 17
BURST_CODE = 4
TOP_CODE = 31
COMPLIANCE = (0.2, 0.45)
IV_STEP = 0.05
OFFSETS_PS = [-100, 0, 100]
VSEL_CODE = 3
CTRIM_CODE = 8

# Times in the runs
RAMP = 1e-6
SETTLE = 2.2e-6
SWEEP = 3e-6
CODE_SETTLE_CYCLES = 2
FORCE_TIME = 6e-9
FORCE_WINDOW = (3e-9, 5e-9)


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


def drop_repeats(table, key="time"):
    """The table without rows whose key repeats the one before (ngspice writes a
    breakpoint twice); the later row is kept."""
    keys = table[key]
    keep = [index for index in range(len(keys))
            if index + 1 == len(keys) or keys[index + 1] != keys[index]]
    return {name: [column[index] for index in keep] for name, column in table.items()}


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


def sigma_pct(values):
    """Standard deviation over the mean, in percent, of two or more samples."""
    if len(values) < 2 or any(math.isnan(value) for value in values):
        raise ValueError("need two or more finite samples")
    mean = statistics.mean(values)
    if mean <= 0:
        raise ValueError("samples must have a positive mean")
    return 100 * statistics.stdev(values) / mean


def slope_currents(offsets_ps, charges_fc):
    """Up and down currents in uA from the charge steps either side of offset 0.

    A late divider edge lengthens only the up pulse, an early one only the down
    pulse, so each side's slope is that side's current."""
    pairs = dict(zip(offsets_ps, charges_fc))
    if len(pairs) != len(offsets_ps) or 0 not in pairs:
        raise ValueError("offsets must be distinct and include 0")
    late = [offset for offset in pairs if offset > 0]
    early = [offset for offset in pairs if offset < 0]
    if not late or not early:
        raise ValueError("need offsets on both sides of 0")
    step_up, step_dn = min(late), max(early)
    up = (pairs[step_up] - pairs[0]) / step_up * 1e3
    down = (pairs[0] - pairs[step_dn]) / -step_dn * 1e3
    if up <= 0 or down <= 0:
        raise ValueError("charge does not rise with the offset")
    return up, down


def sample_sweep(times, volts, values, levels):
    """Values at the times where a rising sweep of volts passes each level."""
    _check_samples(times, volts)
    _check_samples(times, values)
    points = []
    for level in levels:
        when = crossing(times, volts, level, True, times[0], times[-1]) \
            if volts[0] < level else times[0]
        points.append(_value_at(times, values, when))
    return points


def iv_levels(vdd):
    """Output voltages of the sweep table: every 50 mV from 0 V, then 1 mV below the supply."""
    count = int(math.ceil((vdd - 0.001) / IV_STEP)) - 1
    return [round(index * IV_STEP, 4) for index in range(count + 1)] + [round(vdd - 0.001, 4)]


# decks

def _bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def _ramp():
    return f"pwl(0 0 {RAMP:.6e} {{vdd}})"


def _level(high):
    return _ramp() if high else "0"


def _code_steps(bit, phases):
    """PWL for one code bit over (start time, code) phases, supply-following."""
    points = ["0 0", f"{RAMP:.6e} {{{(phases[0][1] >> bit & 1)}*vdd}}"]
    for (start, code), (_, before) in zip(phases[1:], phases):
        points.append(f"{start:.6e} {{{(before >> bit & 1)}*vdd}}")
        points.append(f"{start + EDGE:.6e} {{{(code >> bit & 1)}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def iv_cases(low, high):
    cases = []
    for code in sorted({BURST_CODE, low, high, TOP_CODE}):
        cases += [("up", code), ("dn", code)]
    cases.append(("force", BURST_CODE))
    return cases


def iv_deck(folder, spec, cases):
    """One bias block and a pump for each case, out swept from 0 V to the supply."""
    vdd = spec["vdd"]
    sweep_start = SETTLE
    lines = [f"* pfdcp pump currents against out, {spec['name']}",
             spice.preamble(folder, spec["name"]),
             f"Vdd vdd 0 {_ramp()}", f"Vhigh high 0 {_ramp()}",
             "Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd 0 bias"]
    lines += [f"Vvsel{bit} vsel{bit} 0 {_level(VSEL_CODE >> bit & 1)}" for bit in range(3)]
    lines.append(f"Vout out 0 pwl(0 0 {sweep_start:.6e} 0 {sweep_start + SWEEP:.6e} {vdd})")
    for index, (held, code) in enumerate(cases):
        up, dn, force = held == "up", held == "dn", held == "force"
        pins = ["high" if up else "0", "0" if up else "high",
                "high" if dn else "0", "0" if dn else "high", "0", "high" if force else "0"]
        pins += ["high" if bit else "0" for bit in _bits(code)]
        lines.append(f"Vsense{index} out out{index} 0")
        lines.append(f"Xpump{index} {' '.join(pins)} nbias pbias vpre out{index} vdd 0 chargepump")
    method, step, _ = solver(spec)
    lines += [f".option method={method} klu", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7",
              f"tran 1n {sweep_start + SWEEP:.6e} 0 {step} uic",
              f"meas tran quiescent_a find i(Vdd) at={sweep_start - 10e-9:.6e}",
              "let quiescent_ua = -quiescent_a * 1e6", "print quiescent_ua"]
    vectors = ["v(out)"] + [f"i(Vsense{index})" for index in range(len(cases))]
    vectors += [f"v(xpump{index}.dummy)" for index in range(len(cases))]
    lines.append("wrdata iv.txt " + " ".join(vectors))
    lines += ["echo pfdcp_iv_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(folder, spec, cases):
    """Currents into out (uA, down as positive sink) and |dummy - out| (mV) per case."""
    figures, _ = spice.run(folder, "iv", iv_deck(folder, spec, cases),
                           expect=["quiescent_ua", "pfdcp_iv_done"])
    columns = ["time", "v(out)"] + [f"i(vsense{index})" for index in range(len(cases))] \
        + [f"v(xpump{index}.dummy)" for index in range(len(cases))]
    wave = drop_repeats(read_table(os.path.join(folder, "iv.txt"), columns))
    times = wave["time"]
    if times[-1] < (SETTLE + SWEEP) * 0.999:
        raise spice.SimulationError(f"{folder}: sweep ended at {times[-1]}")
    start = next(index for index, t in enumerate(times) if t >= SETTLE)
    times, volts = times[start:], wave["v(out)"][start:]
    levels = iv_levels(spec["vdd"])
    currents, errors = {}, {}
    for index, (held, code) in enumerate(cases):
        # i(Vsense) runs from out into the pump, so a pushing pump reads negative.
        sign = 1 if held == "dn" else -1
        current = [sign * value * 1e6 for value in wave[f"i(vsense{index})"][start:]]
        currents[held, code] = sample_sweep(times, volts, current, levels)
        error = [abs(d - v) * 1e3 for d, v in zip(wave[f"v(xpump{index}.dummy)"][start:], volts)]
        errors[held, code] = sample_sweep(times, volts, error, levels)
    return levels, currents, errors, figures["quiescent_ua"]


def solver(spec):
    """Integration method, largest step and whether falling clock edges get small
    steps too, for a deck at this corner.

    Below 0 C (ff, -40 C) trap ends in "timestep too small" at the bias start-up and
    at the clock edges, with 5 ns and with 1 ns steps. Gear with 1 ns steps gets
    through once the falling edges are guarded as well, at about twice the CPU."""
    return ("gear", "1n", True) if spec["temp"] < 0 else ("trap", "5n", False)


def die_deck(folder, spec, samples, seed, low, high):
    """Detector, pump, bias and filter for each sample, at the low code, the high code,
    then the burst code with force."""
    vdd = spec["vdd"]
    first = SETTLE
    plan_low = [0.0] + OFFSETS_PS
    plan_high = OFFSETS_PS
    ref_edges, div_edges = [], []
    edge = first
    phases = [(0.0, low)]
    for offset in plan_low:
        ref_edges.append(edge)
        div_edges.append(edge + offset * 1e-12)
        edge += PERIOD
    phases.append((edge - PERIOD / 4, high))
    edge += CODE_SETTLE_CYCLES * PERIOD
    for offset in plan_high:
        ref_edges.append(edge)
        div_edges.append(edge + offset * 1e-12)
        edge += PERIOD
    burst_start = edge - PERIOD / 4
    phases.append((burst_start, BURST_CODE))
    force_on = burst_start + PERIOD / 2
    stop = force_on + FORCE_TIME
    # The detector powers up in any state, so the first pair of edges comes while
    # preset still holds out, and preset lets go a quarter period later.
    release = first + PERIOD / 4
    method, step, guard_falling = solver(spec)
    guarded = ref_edges + div_edges + [start for start, _ in phases[1:]] + [force_on]
    if guard_falling:
        guarded += [edge + PERIOD / 2 for edge in ref_edges + div_edges]
    lines = [f"* pfdcp detector and pump with mismatch, {spec['name']}",
             spice.preamble(folder, spec["name"], seed=seed),
             f"Vdd vdd 0 {_ramp()}", f"Vdd_kit vdd_kit 0 {_ramp()}", f"Vhigh high 0 {_ramp()}",
             _clock_source("ref_source", ref_edges), _clock_source("div_source", div_edges),
             _pilot(guarded),
             f"Vpreset preset 0 pwl(0 0 {RAMP:.6e} {{vdd}} {release:.6e} {{vdd}} "
             f"{release + EDGE:.6e} 0)",
             f"Vforce force 0 pwl(0 0 {force_on:.6e} 0 {force_on + EDGE:.6e} {{vdd}})"]
    lines += [f"Vicp{bit} icp{bit} 0 {_code_steps(bit, phases)}" for bit in range(5)]
    lines += [f"Vvsel{bit} vsel{bit} 0 {_level(VSEL_CODE >> bit & 1)}" for bit in range(3)]
    lines += [f"Vctrim{bit} ctrim{bit} 0 {_level(CTRIM_CODE >> bit & 1)}" for bit in range(4)]
    hold = 0.3 + VSEL_CODE * 0.049
    ics = []
    for k in range(samples):
        lines += [
            f"Xref_inverter{k} 0 vdd_kit ref_source ref{k} INVx1_ASAP7_75t_R",
            f"Xdiv_inverter{k} 0 vdd_kit div_source div{k} INVx1_ASAP7_75t_R",
            f"Xbias{k} vsel0 vsel1 vsel2 nbias{k} pbias{k} nring{k} vpre{k} vdd 0 bias",
            f"Xpfd{k} ref{k} div{k} up{k} upb{k} dn{k} dnb{k} vdd 0 pfd",
            f"Xpump{k} up{k} upb{k} dn{k} dnb{k} preset force icp0 icp1 icp2 icp3 icp4 "
            f"nbias{k} pbias{k} vpre{k} out{k} vdd 0 chargepump",
            f"Vsense{k} out{k} in{k} 0",
            f"Xfilter{k} in{k} vctrl{k} ctrim0 ctrim1 ctrim2 ctrim3 0 loopfilter"]
        ics.append(f"v(xfilter{k}.c1top)={{{hold:.4f}*vdd}}")
    # C1 (16 pF) would take microseconds to follow vpre through the preset gate,
    # so it starts at the preset level and the ramp only trims it.
    lines.append(".ic " + " ".join(ics))
    lines += [f".option method={method} klu", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7",
              f"tran 1n {stop:.6e} 0 {step} uic",
              "wrdata die.txt " + " ".join(f"i(Vsense{k})" for k in range(samples))
              + " " + " ".join(f"v(out{k})" for k in range(samples)),
              "echo pfdcp_die_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", ref_edges, (force_on, stop)


def _clock_source(name, edges):
    """A PWL source with 20 ps ramps, low at every clock edge (the kit inverter after
    it turns that into the rising edge), behind 1 kOhm and 5 fF."""
    points = ["0 {vdd}"]
    for edge in edges:
        for when, level in ((edge - EDGE / 2, "{vdd}"), (edge + EDGE / 2, "0"),
                            (edge + PERIOD / 2 - EDGE / 2, "0"), (edge + PERIOD / 2 + EDGE / 2, "{vdd}")):
            points.append(f"{when:.6e} {level}")
    return (f"V{name}_pwl {name}_pwl 0 pwl({' '.join(points)})\n"
            f"R{name} {name}_pwl {name} 1k\nC{name} {name} 0 5f")


def _nearest(edges):
    terms = [f"abs(time-{edge:.6e})" for edge in sorted(edges)]
    while len(terms) > 1:
        terms = [f"min({a},{b})" if b else a
                 for a, b in zip(terms[::2], terms[1::2] + [None] * (len(terms) % 2))]
    return terms[0]


def _pilot(edges):
    # ngspice takes one maximum step for the whole run. The pilot is a sine whose
    # period shrinks to 15 ps within 120 ps of a rising clock edge or a code change,
    # so its truncation error keeps the step near 2 ps there and lets it grow to the
    # deck's largest step through the power-up. Steps of 4 ps, or a 60 ps window,
    # end in "timestep too small" at the first edge or at the detector's reset.
    return (f"Bpilot_distance pilot_distance 0 V={{max({_nearest(edges)} - 120p, 0)}}\n"
            "Bpilot_phase 0 pilot_phase I={1p/(15p + 0.5*v(pilot_distance))}\n"
            "Cpilot_phase pilot_phase 0 1p\n"
            "Bpilot pilot 0 V={sin(6.2831853*v(pilot_phase))}\n"
            "Cpilot pilot 0 1p")


def schedule(offsets_ps):
    """Reference edges and the matching divider edges: one warm-up cycle, then one per offset."""
    plan = [0.0] + [offset * 1e-12 for offset in offsets_ps]
    ref_edges = [PERIOD / 2 + index * PERIOD for index in range(len(plan))]
    div_edges = [edge + offset for edge, offset in zip(ref_edges, plan)]
    return ref_edges, div_edges


# runs

def die_run(folder, spec, samples, seed, low, high):
    deck, ref_edges, (force_on, stop) = die_deck(folder, spec, samples, seed, low, high)
    spice.run(folder, "die", deck, expect=["pfdcp_die_done"])
    columns = ["time"] + [f"i(vsense{k})" for k in range(samples)]
    wave = drop_repeats(read_table(os.path.join(folder, "die.txt"), columns))
    times = wave["time"]
    if times[-1] < stop * 0.999:
        raise spice.SimulationError(f"{folder}: transient ended at {times[-1]}")
    cycles = len(OFFSETS_PS) + 1
    results = {"low": [], "high": [], "burst": []}
    for k in range(samples):
        # i(Vsense) is positive when the pump pushes charge into the filter.
        current = wave[f"i(vsense{k})"]
        for name, first in (("low", 1), ("high", cycles)):
            charges = []
            for index in range(len(OFFSETS_PS)):
                edge = ref_edges[first + index]
                charges.append(integrate(times, current, edge - PERIOD / 4,
                                         edge + 3 * PERIOD / 4) * 1e15)
            static = zero_crossing(OFFSETS_PS, charges)
            up, down = slope_currents(OFFSETS_PS, charges)
            results[name].append((static, up, down))
        window = (force_on + FORCE_WINDOW[0], force_on + FORCE_WINDOW[1])
        burst = integrate(times, current, *window) / (window[1] - window[0]) * 1e6
        results["burst"].append(burst)
    return results


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--seeds", default="1-20",
                        help="mismatch samples, one per seed, all in one deck seeded by the first")
    parser.add_argument("--codes", default=f"{LOW_CODE},{HIGH_CODE}",
                        help="lowest and highest pump code that the calibration picks")
    parser.add_argument("--dir", help="run folder (default: the bench folder of spice.py)")
    args = parser.parse_args()

    spec = spice.corner(args.corner)
    folder = os.path.abspath(args.dir or spice.workdir("pfdcp", args.corner))
    os.makedirs(folder, exist_ok=True)
    seeds = parse_seeds(args.seeds)
    low, high = (int(code) for code in args.codes.split(","))
    if not 1 <= low <= high <= TOP_CODE:
        raise ValueError(f"bad codes {args.codes}")
    print(f"# pfdcp at {spec['name']}, schematic, codes {low} and {high}, burst code {BURST_CODE}")

    cases = iv_cases(low, high)
    levels, currents, errors, quiescent = pump_currents(folder, spec, cases)
    print("# pump currents in uA against out, no mismatch (iv deck)")
    print("# out_v " + " ".join(f"{held}{code}" for held, code in cases))
    for index, volts in enumerate(levels):
        print(f"# {volts:.3f} " + " ".join(f"{currents[case][index]:.3f}" for case in cases))
    inside = [index for index, volts in enumerate(levels)
              if COMPLIANCE[0] - 1e-9 <= volts <= COMPLIANCE[1] + 1e-9]
    for code in sorted({BURST_CODE, low, high, TOP_CODE}):
        up = [currents["up", code][index] for index in inside]
        down = [currents["dn", code][index] for index in inside]
        print(f"updn_mismatch_pct_code{code} = {mismatch_pct(up, down):.4g}")
        middle = levels.index(0.3) if 0.3 in levels else inside[len(inside) // 2]
        print(f"icp_ua_code{code} = {currents['up', code][middle]:.4g}")
    # The buffer's error grows in proportion to the current it carries while it has
    # margin, and faster once a pair runs out of tail current.
    for code in sorted({BURST_CODE, low, high, TOP_CODE}):
        for held in ("up", "dn"):
            worst = max(errors[held, code][index] for index in inside)
            print(f"buffer_error_mv_{held}_code{code} = {worst:.4g}")
    force = [currents["force", BURST_CODE][index] for index in inside]
    burst = [currents["up", BURST_CODE][index] for index in inside]
    print(f"force_vs_up_pct = {mismatch_pct(force, burst):.4g}")
    print(f"quiescent_uw = {quiescent * spec['vdd']:.4g}")

    results = die_run(folder, spec, len(seeds), seeds[0], low, high)
    statics = []
    for name, code in (("low", low), ("high", high)):
        rows = results[name]
        for k, (static, up, down) in enumerate(rows):
            print(f"# sample {k + 1} code {code}: static {static:.3f} ps, up {up:.3f} uA, "
                  f"dn {down:.3f} uA")
        statics += [row[0] for row in rows]
        print(f"icp_up_sigma_pct_code{code} = {sigma_pct([row[1] for row in rows]):.4g}")
        print(f"icp_dn_sigma_pct_code{code} = {sigma_pct([row[2] for row in rows]):.4g}")
        print(f"phase_error_ps_code{code} = {worst_abs([row[0] for row in rows]):.4g}")
    print(f"icp_burst_ua_code{BURST_CODE} = {statistics.mean(results['burst']):.4g}")
    print(f"icp_burst_sigma_pct_code{BURST_CODE} = {sigma_pct(results['burst']):.4g}")
    print(f"phase_error_ps = {worst_abs(statics):.6g}")
    print(f"samples = {len(seeds)}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
