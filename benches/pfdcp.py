#!/usr/bin/env python3
"""Detector and pump bench: pump currents, force, static phase and reference spur with mismatch."""

import argparse
import concurrent.futures
import math
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import spice  # noqa: E402
import vco  # noqa: E402

PERIOD = 4e-9
EDGE = 20e-12
TOP_CODE = 31
COMPLIANCE = (0.2, 0.45)
IV_STEP = 0.05
OFFSETS_PS = [-100, 0, 100]
VSEL_CODE = 3
CTRIM_CODE = 8
SEQUENCER = os.path.join(spice.ROOT, "rtl/sequencer.sv")

# Lowest and highest pump code of the gain calibration, by corner
# These are the picks that the model bench prints over its channel set (its
# "calibration pick" lines), from development runs of that bench on the gain
# calibration over the whole tuning curve. They must follow the logic.
CODES = {"tt": (11, 13), "ss": (11, 16), "ff": (8, 9)}

# Times in the runs
# Every supply, the bias block's included, ramps from 0 V over RAMP, as on the
# chip. The pump reference then starts between 70 and 150 ns (sample 1 at tt,
# sample 15 at ss), and the pump's pctl slews from near the supply at about
# 1.3 V/us, for up to 470 ns after the reference is up (sample 4 at ss, which
# settled at 620 ns).
# Each die deck checks that pctl moved by under SETTLED_MV over the last
# SETTLED_SPAN before the first clock edge. The sweep of the pump currents
# starts at 2.2 us because the up current below 0.2 V recovers slowly from 0 V.
RAMP = 30e-9
SETTLE = 0.9e-6
SETTLED_SPAN = 100e-9
SETTLED_MV = 0.3
SWEEP_START = 2.2e-6
SWEEP = 3e-6
CODE_SETTLE_CYCLES = 2
FORCE_TIME = 5e-9
FORCE_WINDOW = (2.5e-9, 4.5e-9)

# Spans of a die's time points in the log
STARTED = 150e-9
SPAN_NAMES = (f"to {STARTED * 1e9:g} ns", "to the first edge", "in the measured cycles",
              "in the force and idle", "in the lock blocks")

# Solver attempts
# Each deck runs under the first attempt that does not stop with "timestep too
# small": integration, the step pilot's stages through the power-up, and the
# widest period before the first clock edge. A stage is a period and the time at
# which it ends, or a period with the window in which it holds. After the last
# stage the period widens. Plain trap (xmu 0.5) stops the bias start-up of a few
# mismatch samples, and a little backward Euler damps the ringing behind it.
# With every supply on one ramp, trap at 10 ns stopped every die at tt in the
# ramp, and trap at 1.5 ns stops dies 12 and 19 there (14.3 and 12.9 ns), which
# 0.3 ns carries. Under gear they read 1.0 to 1.2 ps and up to 2.8% away, so they
# stay on trap. Trap widened at 40 ns stopped sample 1 at tt at 105 ns, in the
# pump reference's start. From 40 to 150 ns a 12 ns period stopped 15 of the 20
# tt dies, and 6 ns carried every tt and ss die to 250 ns with a third fewer
# points than 3 ns (development runs t1, t3 and s1).
# At ff only gear carries a die through the ramp, and it needs a 0.3 ns period
# from 10 to 25 ns: at 1.5 ns throughout it stopped 9 of 18 dies at 14.1 to
# 16.6 ns. Gear stopped 60 to 80 ns after the step grew to 5 ns, and a 3 ns period
# from 25 to 150 ns stopped 3 of 20 dies at 93 to 96 ns, so 1.5 ns holds until
# 150 ns. A few dies then stop at 195 to 226 ns, after the step widened, at a
# node of the idle ref inverter or at the pilot (die 15 in development run r3,
# dies 11, 13 and 15 under the earlier 0.3 ns ramp), and holding 1.5 ns to 400 ns
# carries them. The windowed ramp took a third fewer points to 450 ns than 0.3 ns
# to 40 ns.
# The figures of a die move with anything that changes the steps before its
# first edge, by up to 1.6 ps and 2.7% at ff and 0.6 ps and 1.3% at tt, though
# every node there agrees within 22 uV (die 7 at tt). The pilot's phase at the
# edges, integrated through the power-up, differs by a cycle or more between
# attempts, and an eighth of a cycle added to it alone moved die 7 by 0.86 ps and
# 1.3%. A phase restarted 100 ns before the first edge still left die 7 0.4 ps
# apart under two attempts.
TRAP = "method=trap xmu=0.45"
GEAR = "method=gear maxord=2"
RAMP_WINDOW = (10e-9, 25e-9)
ATTEMPTS = [(TRAP, ((1.5e-9, 40e-9), (6e-9, 150e-9)), None),
            (TRAP, ((0.3e-9, 40e-9), (6e-9, 150e-9)), None),
            (TRAP, ((1.5e-9, 40e-9), (3e-9, 150e-9)), None),
            (TRAP, ((0.3e-9, 40e-9), (3e-9, 150e-9)), None),
            (GEAR, ((1.5e-9, 150e-9), (0.3e-9, *RAMP_WINDOW)), 10e-9),
            (GEAR, ((1.5e-9, 400e-9), (0.3e-9, *RAMP_WINDOW)), 10e-9),
            (GEAR, ((0.3e-9, 40e-9), (1.5e-9, 400e-9)), 10e-9),
            (GEAR, ((0.3e-9, 400e-9),), 10e-9)]
# Trap stopped every die of the CI run of b1990af at ff in the ramp (13.5 to
# 16.6 ns, and one at 192 ns), so the dies there start under gear.
GEAR_FIRST = {"ff"}
# The code and force changes go unguarded, so a die that stops there under every
# attempt runs once more with the pilot's small steps on them too. Die 13 at ff
# stopped 160 ps after force rose under each of the gear attempts (CI run of
# 1efeec8), and with both force edges guarded it ran through. The other dies keep
# their steps, and with them their figures.
SWITCHES_GUARDED = (GEAR, ((1.5e-9, 400e-9), (0.3e-9, *RAMP_WINDOW)), 10e-9, "switches")
MAX_STEP = "5n"
# The iv deck holds out and then sweeps it at 0.25 V/us, so its step is set by
# the power-up and this ceiling alone. The up current at ss still recovers at
# 0.2 V, and the mismatch there read 0.08 points high at 20 ns and 0.02 at 10 ns
# against 5 ns (development runs iv3 and iv5). The tt and ff figures did not move.
IV_MAX_STEP = "10n"
WORKERS = 2

# Step pilot
PILOT_BEFORE = 120e-12
PILOT_AFTER = 120e-12
PILOT_PERIOD = 15e-12
PILOT_TAPER = 2

# Charge counter
COUNTER_FARADS = 1e-12

# Reference spur
# After the forced burst the low code runs two blocks of cycles with the divider
# edge LOCK_OFFSETS_PS from the reference, one on either side of every die's
# static offset, and the vctrl ripple at lock is interpolated between them to
# zero net charge a cycle. Each block is read over its last LOCK_MEASURED cycles,
# after LOCK_SETTLE cycles. In development runs of die 1 the ripple read from
# the first, second and third cycle of each block was 4.7, 3.5 and 4.3 uV at
# tt and 13.3, 2.8 and 4.4 uV at ff, so one cycle settles it to about 1 uV,
# a few dB at a level near -90 dBc. A lock cycle costs as much as a measured one
# (about 2.5 s at tt and 5 s at ff).
# The blocks come last because cycles put in before the measured ones moved the
# ff static offsets by up to 0.6 ps and the currents by up to 1.6% through the
# step history alone. LOCK_IDLE lets the burst's 0.1 V on the pump output decay
# to microvolts (about 12 time constants of R1 with C2 and C3 at ss) first.
LOCK_OFFSETS_PS = (-15, 15)
LOCK_SETTLE = 1
LOCK_MEASURED = 1
LOCK_IDLE = 100e-9
REFERENCE_HZ = 1 / PERIOD

# Lock point of the ring deck, by corner
# The integer channel n = 16 with its band and lock vctrl, from the same model
# bench picks as CODES: its calibration pick is the lowest code of the corner
# (code 11 at tt, 11 at ss after an in-band change and 8 at ff), so the ripple
# at that code and the ring's gain at that band and vctrl belong to one channel.
LOCK_POINTS = {"tt": (16, 9, 0.288), "ss": (16, 4, 0.335), "ff": (16, 12, 0.343)}
KVCO_SPAN = 0.025
KVCO_CYCLES = 4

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


def counted_charge(times, volts, start, stop):
    """Charge into a counter capacitor of COUNTER_FARADS between start and stop,
    from its voltage; the counter node is positive for charge into the filter."""
    _check_samples(times, volts)
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start}..{stop} not inside {times[0]}..{times[-1]}")
    return COUNTER_FARADS * (_value_at(times, volts, stop) - _value_at(times, volts, start))


def swing(times, values, start, stop):
    """Largest minus smallest value between start and stop, both ends interpolated."""
    _check_samples(times, values)
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start}..{stop} not inside {times[0]}..{times[-1]}")
    inside = [_value_at(times, values, start), _value_at(times, values, stop)]
    inside += [value for when, value in zip(times, values) if start < when < stop]
    return max(inside) - min(inside)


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


def points_by_span(times, bounds):
    """Time points in each span between successive bounds, a point on a bound
    going to the span after it and the last bound closing the last span."""
    if len(bounds) < 2 or not is_monotonic(bounds):
        raise ValueError("bounds must be two or more rising times")
    if not times or times[0] < bounds[0] or times[0] >= bounds[1] \
            or times[-1] < bounds[-1] * 0.999:
        raise ValueError("points do not cover the spans")
    counts = [0] * (len(bounds) - 1)
    for when in times:
        for index in range(len(counts)):
            if bounds[index] <= when < bounds[index + 1] or \
                    (index == len(counts) - 1 and when >= bounds[-1]):
                counts[index] += 1
                break
    return counts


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


def fourier_component(times, values, start, stop, frequency):
    """Complex amplitude at frequency of a piecewise-linear trace over [start, stop].

    The window must hold a whole number of periods. The straight line through the
    trace's values at the two ends is taken out first, so a steady ramp adds
    nothing while a periodic trace is left as it is. A sine of amplitude A reads
    A in magnitude."""
    _check_samples(times, values)
    if not (frequency > 0 and stop > start):
        raise ValueError("need a positive frequency and a window")
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"window of {periods:.6g} periods, not a whole number")
    if not times[0] <= start or not stop <= times[-1]:
        raise ValueError(f"window {start}..{stop} not inside {times[0]}..{times[-1]}")
    inside = [(t, v) for t, v in zip(times, values) if start < t < stop]
    if len(inside) < 8 * round(periods):
        raise ValueError(f"{len(inside)} samples in {round(periods)} periods, too few")
    first, last = _value_at(times, values, start), _value_at(times, values, stop)
    points = [(start, first)] + inside + [(stop, last)]
    slope = (last - first) / (stop - start)
    omega = 2 * math.pi * frequency
    total = 0j
    # Each linear piece a + b*t is integrated against exp(-j*omega*t) exactly.
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        v0 -= first + slope * (t0 - start)
        v1 -= first + slope * (t1 - start)
        b = (v1 - v0) / (t1 - t0)
        e0, e1 = complex(math.cos(omega * t0), -math.sin(omega * t0)), \
            complex(math.cos(omega * t1), -math.sin(omega * t1))
        jw = 1j * omega
        total += (v1 * e1 - v0 * e0) / -jw - b * (e1 - e0) / (jw * jw)
    return 2 * total / (stop - start)


def ripple_at_lock(blocks):
    """vctrl ripple at lock from (net charge a cycle, complex amplitude) of two
    blocks, linear in the charge to where it is zero. The blocks must lie on
    either side of lock."""
    if len(blocks) != 2:
        raise ValueError("need two blocks")
    (charge_a, ripple_a), (charge_b, ripple_b) = blocks
    if any(math.isnan(abs(value)) for value in (charge_a, charge_b, ripple_a, ripple_b)):
        raise ValueError("non-finite block")
    if not charge_a * charge_b < 0:
        raise ValueError(f"net charges {charge_a:.4g} and {charge_b:.4g} do not straddle lock")
    share = -charge_a / (charge_b - charge_a)
    return ripple_a + share * (ripple_b - ripple_a)


def spur_dbc(kvco_hz_per_v, ripple_v, reference_hz=REFERENCE_HZ):
    """Sideband of a sine ripple on vctrl as narrowband FM: 20 log10(beta / 2)."""
    if not (kvco_hz_per_v > 0 and ripple_v > 0 and reference_hz > 0):
        raise ValueError("gain, ripple and reference must be positive")
    beta = kvco_hz_per_v * ripple_v / reference_hz
    if beta > 0.2:
        raise ValueError(f"modulation index {beta:.3g} is not narrowband")
    return 20 * math.log10(beta / 2)


def local_gain(levels, frequencies):
    """Oscillator gain in Hz/V at the middle of three equally spaced vctrl levels,
    from the two outer points."""
    if len(levels) != 3 or len(frequencies) != 3:
        raise ValueError("need three levels with a frequency each")
    if any(not math.isfinite(f) or f <= 0 for f in frequencies):
        raise ValueError("frequencies must be positive numbers")
    low, middle, high = levels
    if not low < middle < high or abs((high - middle) - (middle - low)) > 1e-9:
        raise ValueError("levels must rise in equal steps")
    gain = (frequencies[2] - frequencies[0]) / (high - low)
    if gain <= 0:
        raise ValueError("frequency does not rise with vctrl")
    return gain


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


def pick_codes(corner_name, text=None):
    """Lowest and highest pump code: from 'LOW,HIGH' when given, else the corner's table row."""
    if text is None:
        if corner_name not in CODES:
            raise ValueError(f"no pump codes for corner {corner_name}")
        low, high = CODES[corner_name]
    else:
        parts = text.split(",")
        if len(parts) != 2:
            raise ValueError(f"bad codes {text}")
        low, high = (int(part) for part in parts)
    if not 1 <= low <= high <= TOP_CODE:
        raise ValueError(f"bad codes {low} and {high}")
    return low, high


# decks

def _bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def _powered(level="{vdd}"):
    """PWL points that bring a supply or a control level up from 0 V over RAMP."""
    return ["0 0", f"{RAMP:.6e} {level}"]


def _ramp():
    return f"pwl({' '.join(_powered())})"


def _level(high):
    return _ramp() if high else "0"


def _code_steps(bit, phases):
    """PWL for one code bit over (start time, code) phases, supply-following."""
    points = _powered(f"{{{(phases[0][1] >> bit & 1)}*vdd}}")
    for (start, code), (_, before) in zip(phases[1:], phases):
        points.append(f"{start:.6e} {{{(before >> bit & 1)}*vdd}}")
        points.append(f"{start + EDGE:.6e} {{{(code >> bit & 1)}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def iv_cases(low, high, burst):
    cases = []
    for code in sorted({burst, low, high, TOP_CODE}):
        cases += [("up", code), ("dn", code)]
    cases.append(("force", burst))
    return cases


def iv_deck(folder, spec, cases, attempt=ATTEMPTS[0]):
    """One bias block and a pump for each case, out swept from 0 V to the supply."""
    vdd = spec["vdd"]
    lines = [f"* pfdcp pump currents against out, {spec['name']}",
             spice.preamble(folder, spec["name"]),
             f"Vdd_bias vdd_bias 0 {_ramp()}", f"Vdd vdd 0 {_ramp()}",
             f"Vhigh high 0 {_ramp()}", _pilot([], attempt[1]),
             "Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd_bias 0 bias"]
    lines += [f"Vvsel{bit} vsel{bit} 0 {_level(VSEL_CODE >> bit & 1)}"
              for bit in range(3)]
    # A corner at every level of the table puts a time point on it, so the 20 ns
    # steps read the knee near 0.2 V without interpolating across it.
    corners = " ".join(f"{SWEEP_START + level / vdd * SWEEP:.6e} {level:.4f}"
                       for level in iv_levels(vdd)[1:])
    lines.append(f"Vout out 0 pwl(0 0 {SWEEP_START:.6e} 0 {corners} "
                 f"{SWEEP_START + SWEEP:.6e} {vdd})")
    for index, (held, code) in enumerate(cases):
        up, dn, force = held == "up", held == "dn", held == "force"
        pins = ["high" if up else "0", "0" if up else "high",
                "high" if dn else "0", "0" if dn else "high", "0", "high" if force else "0"]
        pins += ["high" if bit else "0" for bit in _bits(code)]
        lines.append(f"Vsense{index} out out{index} 0")
        lines.append(f"Xpump{index} {' '.join(pins)} nbias pbias vpre out{index} vdd 0 chargepump")
    vectors = ["v(out)"] + [f"i(Vsense{index})" for index in range(len(cases))]
    vectors += [f"v(xpump{index}.dummy)" for index in range(len(cases))]
    lines += [f".option {attempt[0]} klu", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(vectors) + " vdd#branch vdd_bias#branch",
              f"tran 1n {SWEEP_START + SWEEP:.6e} 0 {IV_MAX_STEP} uic",
              "let supply_a = i(Vdd) + i(Vdd_bias)",
              f"meas tran quiescent_a find supply_a at={SWEEP_START - 10e-9:.6e}",
              "let quiescent_ua = -quiescent_a * 1e6", "print quiescent_ua",
              "wrdata iv.txt " + " ".join(vectors),
              "echo pfdcp_iv_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(folder, spec, cases):
    """Currents into out (uA, down as positive sink) and |dummy - out| (mV) per case."""
    figures, attempt, stops = run_either(
        folder, "iv", lambda attempt: iv_deck(folder, spec, cases, attempt),
        ["quiescent_ua", "pfdcp_iv_done"], ATTEMPTS)
    print(f"# iv deck: {attempt_text(attempt, stops)}")
    columns = ["time", "v(out)"] + [f"i(vsense{index})" for index in range(len(cases))] \
        + [f"v(xpump{index}.dummy)" for index in range(len(cases))]
    wave = drop_repeats(read_table(os.path.join(folder, "iv.txt"), columns))
    times = wave["time"]
    if times[-1] < (SWEEP_START + SWEEP) * 0.999:
        raise spice.SimulationError(f"{folder}: sweep ended at {times[-1]}")
    start = next(index for index, t in enumerate(times) if t >= SWEEP_START)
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


def die_schedule(low, high, burst):
    """Clock edges, code phases and force window of the die deck.

    A warm-up pair of edges comes while preset still holds out, then one cycle
    for each offset at the low code, the same at the high code after the code has
    settled, then the up current forced at the burst code, and last, back at the
    low code, the blocks of cycles for the ripple at lock."""
    ref_edges, div_edges, measured = [SETTLE], [SETTLE], {"low": [], "high": []}
    phases = [(0.0, low)]
    edge = SETTLE + PERIOD
    for name in ("low", "high"):
        if name == "high":
            phases.append((edge - PERIOD / 4, high))
            edge += CODE_SETTLE_CYCLES * PERIOD
        for offset in OFFSETS_PS:
            ref_edges.append(edge)
            div_edges.append(edge + offset * 1e-12)
            measured[name].append(edge)
            edge += PERIOD
    force_on = edge - PERIOD / 4
    if burst != high:
        phases.append((force_on, burst))

    force_off = force_on + FORCE_TIME
    if burst != low:
        phases.append((force_off, low))
    edge = force_off + LOCK_IDLE + PERIOD / 4
    lock = []
    for offset in LOCK_OFFSETS_PS:
        for _ in range(LOCK_SETTLE + LOCK_MEASURED):
            ref_edges.append(edge)
            div_edges.append(edge + offset * 1e-12)
            edge += PERIOD
        lock.append((edge - (LOCK_MEASURED + 0.5) * PERIOD, edge - PERIOD / 2))
    return {"ref": ref_edges, "div": div_edges, "phases": phases, "measured": measured,
            "lock": lock,
            "release": SETTLE + PERIOD / 4, "force_on": force_on, "force_off": force_off,
            "switches": sorted({when for when, _ in phases[1:]} | {force_on, force_off}),
            "settled": (SETTLE - SETTLED_SPAN - EDGE, SETTLE - EDGE),
            "burst_window": (force_on + FORCE_WINDOW[0], force_on + FORCE_WINDOW[1]),
            "spans": (0.0, STARTED, SETTLE - PILOT_BEFORE, force_on, force_off + LOCK_IDLE,
                      edge - PERIOD / 4),
            "stop": edge - PERIOD / 4}


def die_deck(folder, spec, samples, seed, plan, attempt=ATTEMPTS[0]):
    """Detector, pump, bias and filter for each sample, run through the plan of die_schedule."""
    release, force_on, force_off = plan["release"], plan["force_on"], plan["force_off"]
    # Every clock edge needs the pilot's small steps to get through. The code
    # changes and force come well before anything is read, so they go without.
    guarded = plan["ref"] + plan["div"]
    if attempt[3:] == ("switches",):
        guarded += plan["switches"]
    lines = [f"* pfdcp detector and pump with mismatch, {spec['name']}",
             spice.preamble(folder, spec["name"], seed=seed),
             f"Vdd_bias vdd_bias 0 {_ramp()}", f"Vdd vdd 0 {_ramp()}",
             f"Vdd_kit vdd_kit 0 {_ramp()}", f"Vhigh high 0 {_ramp()}",
             _clock_source("ref_source", plan["ref"]), _clock_source("div_source", plan["div"]),
             _pilot(guarded, attempt[1], attempt[2]),
             f"Vpreset preset 0 pwl({' '.join(_powered())} {release:.6e} {{vdd}} "
             f"{release + EDGE:.6e} 0)",
             f"Vforce force 0 pwl(0 0 {force_on:.6e} 0 {force_on + EDGE:.6e} {{vdd}} "
             f"{force_off:.6e} {{vdd}} {force_off + EDGE:.6e} 0)"]
    lines += [f"Vicp{bit} icp{bit} 0 {_code_steps(bit, plan['phases'])}" for bit in range(5)]
    lines += [f"Vvsel{bit} vsel{bit} 0 {_level(VSEL_CODE >> bit & 1)}"
              for bit in range(3)]
    lines += [f"Vctrim{bit} ctrim{bit} 0 {_level(CTRIM_CODE >> bit & 1)}" for bit in range(4)]
    # Each pump's charge is counted on an ideal capacitor in the deck. Summing
    # i(Vsense) afterwards missed the forced charge by up to 7%, because trap
    # leaves that current flipping sign from step to step.
    hold = 0.3 + VSEL_CODE * 0.049
    ics = []
    for k in range(samples):
        lines += [
            f"Xref_inverter{k} 0 vdd_kit ref_source ref{k} INVx1_ASAP7_75t_R",
            f"Xdiv_inverter{k} 0 vdd_kit div_source div{k} INVx1_ASAP7_75t_R",
            f"Xbias{k} vsel0 vsel1 vsel2 nbias{k} pbias{k} nring{k} vpre{k} vdd_bias 0 bias",
            f"Xpfd{k} ref{k} div{k} 0 up{k} upb{k} dn{k} dnb{k} vdd 0 pfd",
            f"Xpump{k} up{k} upb{k} dn{k} dnb{k} preset force icp0 icp1 icp2 icp3 icp4 "
            f"nbias{k} pbias{k} vpre{k} out{k} vdd 0 chargepump",
            f"Vsense{k} out{k} in{k} 0",
            f"Fcount{k} 0 count{k} Vsense{k} 1",
            f"Ccount{k} count{k} 0 {COUNTER_FARADS:.4g}",
            f"Xfilter{k} in{k} vctrl{k} ctrim0 ctrim1 ctrim2 ctrim3 vdd 0 loopfilter"]
        ics.append(f"v(xfilter{k}.c1top)={{{hold:.4f}*vdd}}")
    # C1 (16 pF) would take microseconds to follow vpre through the preset gate,
    # so it starts at the preset level and the ramp only trims it.
    lines.append(".ic " + " ".join(ics))
    vectors = [f"v(count{k})" for k in range(samples)] \
        + [f"v(xpump{k}.pctl)" for k in range(samples)] \
        + [f"v(vctrl{k})" for k in range(samples)]
    lines += [f".option {attempt[0]} klu", ".control", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=7",
              "save " + " ".join(vectors),
              f"tran 1n {plan['stop']:.6e} 0 {MAX_STEP} uic",
              "wrdata die.txt " + " ".join(vectors),
              "echo pfdcp_die_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _clock_source(name, edges):
    """A PWL source that follows the supply ramp, then has 20 ps ramps, low at every
    clock edge (the kit inverter after it turns that into the rising edge)."""
    # An RC of 5 ps behind the source made trap ring at its node and stop at an
    # edge now and then with "timestep too small".
    points = _powered()
    for edge in edges:
        for when, level in ((edge - EDGE / 2, "{vdd}"), (edge + EDGE / 2, "0"),
                            (edge + PERIOD / 2 - EDGE / 2, "0"),
                            (edge + PERIOD / 2 + EDGE / 2, "{vdd}")):
            points.append(f"{when:.6e} {level}")
    return f"V{name} {name} 0 pwl({' '.join(points)})"


def _outside(edges):
    """Expression for how far time lies outside the nearest guard window (0 inside),
    the windows running from PILOT_BEFORE ahead of each edge to PILOT_AFTER after it."""
    terms = [f"max({edge - PILOT_BEFORE:.6e}-time,time-{edge + PILOT_AFTER:.6e})"
             for edge in sorted(edges)]
    while len(terms) > 1:
        terms = [f"min({a},{b})" if b else a
                 for a, b in zip(terms[::2], terms[1::2] + [None] * (len(terms) % 2))]
    return f"max({terms[0]},0)"


def _pilot(edges, stages, settle_period=None):
    # ngspice takes one maximum step for the whole run. The pilot is a sine whose
    # period is 15 ps within 120 ps of a guarded edge and grows by 2 ps for every
    # ps outside, so its truncation error holds the step near 2 ps there. A 30 ps
    # period ends in "timestep too small" at an edge, and a 20 ps period or an
    # 80 ps window moves the down current by up to 1%. Through the power-up the
    # period stays under each stage's period until that stage ends (a windowed
    # stage holds only inside its window), and after the last stage it widens, to
    # settle_period at most where one is given.
    distance = _outside(edges) if edges else "1"
    ceilings = []
    for stage in stages:
        period, end = stage[0], stage[-1]
        ceiling = f"{period / PILOT_TAPER:.4g} + 1e3*max(time - {end:.6e}, 0)"
        if len(stage) == 3:
            ceiling += f" + 1e3*max({stage[1]:.6e} - time, 0)"
        ceilings.append(ceiling)
    if settle_period:
        ceilings.append(f"{settle_period / PILOT_TAPER:.4g}")
    ceiling = ceilings[0]
    for term in ceilings[1:]:
        ceiling = f"min({ceiling}, {term})"
    return (f"Bpilot_distance pilot_distance 0 V={{min({distance}, {ceiling})}}\n"
            f"Bpilot_phase 0 pilot_phase "
            f"I={{1p/({PILOT_PERIOD:.4g} + {PILOT_TAPER:.4g}*v(pilot_distance))}}\n"
            "Cpilot_phase pilot_phase 0 1p\n"
            "Bpilot pilot 0 V={sin(6.2831853*v(pilot_phase))}\n"
            "Cpilot pilot 0 1p")


# runs

def die_attempts(corner_name):
    """The solver attempts of a die deck at a corner, in order."""
    if corner_name in GEAR_FIRST:
        return [attempt for attempt in ATTEMPTS if attempt[0] != TRAP] + [SWITCHES_GUARDED]
    return ATTEMPTS + [SWITCHES_GUARDED]


def run_either(folder, name, make_deck, expect, attempts):
    """Run a deck under each attempt in turn until one does not stop with
    "timestep too small". Returns the figures, that attempt and, for every
    attempt made, the time at which it stopped (None for the last) and its CPU."""
    stops = []
    for attempt in attempts:
        launched = spice.launch(folder, name, make_deck(attempt))
        try:
            figures, _ = spice.collect(launched, expect=expect)
        except spice.SimulationError as problem:
            if "timestep too small" not in str(problem).lower():
                raise
            stops.append((stop_time(str(problem)), launched.seconds))
            continue
        return figures, attempt, stops + [(None, launched.seconds)]
    raise spice.SimulationError(f"{folder}: {name} stopped under every attempt, at "
                                + ", ".join(f"{time:.4g} s" for time, _ in stops))


def attempt_text(attempt, stops):
    """How a deck ran, for the log: its attempt, where the others stopped and the
    CPU of all of them."""
    method, stages = attempt[:2]
    parts = []
    for stage in stages:
        if len(stage) == 3:
            parts.append(f"{stage[0] * 1e9:g} ns period from {stage[1] * 1e9:g} "
                         f"to {stage[2] * 1e9:g} ns")
        else:
            parts.append(f"{stage[0] * 1e9:g} ns start period to {stage[1] * 1e9:g} ns")
    text = method.split()[0].split("=")[1] + ", " + ", then ".join(parts)
    if attempt[3:] == ("switches",):
        text += ", code and force edges guarded"
    stopped = [time for time, _ in stops if time is not None]
    if stopped:
        text += " (stopped at " + ", ".join(f"{time * 1e9:.1f} ns" for time in stopped) + " before)"
    text += f", {sum(seconds for _, seconds in stops):.1f} s of CPU"
    if stopped:
        text += " (" + " + ".join(f"{seconds:.1f}" for _, seconds in stops) + ")"
    return text


def die_run(folder, spec, seed, plan):
    """One die in its own folder. Returns the die's measurements, the attempt that
    carried it and the earlier stops."""
    folder = os.path.join(folder, f"die{seed:02d}")
    os.makedirs(folder, exist_ok=True)
    _, attempt, stops = run_either(
        folder, "die", lambda attempt: die_deck(folder, spec, 1, seed, plan, attempt),
        ["pfdcp_die_done"], die_attempts(spec["name"]))
    return die_measure(os.path.join(folder, "die.txt"), 1, plan), attempt, stops


def dies_run(folder, spec, seeds, plan):
    """Every die, WORKERS at a time. Returns the measurements of the dies that ran,
    in the order of the seeds, how each ran, and the dies that stopped under every
    attempt."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {seed: pool.submit(die_run, folder, spec, seed, plan) for seed in seeds}
        runs, stopped = {}, {}
        for seed, future in futures.items():
            try:
                runs[seed] = future.result()
            except spice.SimulationError as problem:
                stopped[seed] = str(problem)
    results = {"low": [], "high": [], "burst": [], "settle_mv": [], "lock": [], "points": []}
    for seed in runs:
        for name in results:
            results[name] += runs[seed][0][name]
    return results, {seed: run[1:] for seed, run in runs.items()}, stopped


def die_measure(path, samples, plan):
    """Static offset, up and down current per sample and code, the current forced
    at the burst code, and how far pctl moved just before the first clock edge."""
    columns = ["time"] + [f"v(count{k})" for k in range(samples)] \
        + [f"v(xpump{k}.pctl)" for k in range(samples)] \
        + [f"v(vctrl{k})" for k in range(samples)]
    wave = drop_repeats(read_table(path, columns))
    times = wave["time"]
    if times[-1] < plan["stop"] * 0.999:
        raise ValueError(f"{path}: transient ended at {times[-1]}")
    results = {"low": [], "high": [], "burst": [], "settle_mv": [], "lock": [],
               "points": [points_by_span(times, plan["spans"])]}
    for k in range(samples):
        start, stop = plan["settled"]
        results["settle_mv"].append(swing(times, wave[f"v(xpump{k}.pctl)"], start, stop) * 1e3)
        count = wave[f"v(count{k})"]
        for name in ("low", "high"):
            charges = [counted_charge(times, count, edge - PERIOD / 4, edge + 3 * PERIOD / 4) * 1e15
                       for edge in plan["measured"][name]]
            static = zero_crossing(OFFSETS_PS, charges)
            up, down = slope_currents(OFFSETS_PS, charges)
            results[name].append((static, up, down))
        start, stop = plan["burst_window"]
        results["burst"].append(counted_charge(times, count, start, stop) / (stop - start) * 1e6)
        results["lock"].append(lock_blocks(times, count, wave[f"v(vctrl{k})"], plan["lock"]))
    return results


def lock_blocks(times, count, vctrl, windows):
    """Net charge a cycle and vctrl's complex amplitude at the reference for each
    block of lock cycles, over its measured window and over the cycle before it."""
    measured, earlier = [], []
    for start, stop in windows:
        cycles = round((stop - start) / PERIOD)
        measured.append((counted_charge(times, count, start, stop) / cycles,
                         fourier_component(times, vctrl, start, stop, REFERENCE_HZ)))
        earlier.append((counted_charge(times, count, start - PERIOD, start),
                        fourier_component(times, vctrl, start - PERIOD, start, REFERENCE_HZ)))
    return measured, earlier


def ring_gain(folder, corner_name, band, level):
    """Kvco in Hz/V of the nominal ring in band at vctrl level, from a ring deck at
    three levels KVCO_SPAN apart, and the CPU of its decks."""
    levels = [level - KVCO_SPAN, level, level + KVCO_SPAN]
    before = spice.children_cpu()
    ghz, _ = vco.run_walks(folder, corner_name, [[(band, volts)] for volts in levels], "ring",
                           timing={"cycles": KVCO_CYCLES})
    frequencies = [row[0] * 1e9 for row in ghz]
    print("# ring deck: " + ", ".join(f"{volts:.3f} V {f / 1e9:.5f} GHz"
                                      for volts, f in zip(levels, frequencies)))
    return local_gain(levels, frequencies), spice.children_cpu() - before


def stop_time(message):
    """The simulated time at which ngspice reported "timestep too small"."""
    found = re.search(r"timestep too small; time = ([-+0-9.eE]+)", message, re.I)
    if not found:
        raise ValueError("no stop time in the message")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--seeds", default="1-20",
                        help="mismatch samples, one deck a seed")
    parser.add_argument("--codes", default=None,
                        help="LOW,HIGH pump codes in place of the corner's row of CODES")
    parser.add_argument("--dir", help="run folder (default: the bench folder of spice.py)")
    args = parser.parse_args()

    spec = spice.corner(args.corner)
    folder = os.path.abspath(args.dir or spice.workdir("pfdcp", args.corner))
    os.makedirs(folder, exist_ok=True)
    seeds = parse_seeds(args.seeds)
    low, high = pick_codes(spec["name"], args.codes)
    burst = blocks.read_burst_code(SEQUENCER)
    source = "command line" if args.codes else "bench table"
    print(f"# pfdcp at {spec['name']}, schematic, codes {low} and {high} ({source}), "
          f"burst code {burst} (sequencer)")

    cases = iv_cases(low, high, burst)
    levels, currents, errors, quiescent = pump_currents(folder, spec, cases)
    print("# pump currents in uA against out, no mismatch (iv deck)")
    print("# out_v " + " ".join(f"{held}{code}" for held, code in cases))
    for index, volts in enumerate(levels):
        print(f"# {volts:.3f} " + " ".join(f"{currents[case][index]:.3f}" for case in cases))
    inside = [index for index, volts in enumerate(levels)
              if COMPLIANCE[0] - 1e-9 <= volts <= COMPLIANCE[1] + 1e-9]
    codes = sorted({burst, low, high, TOP_CODE})
    for code in codes:
        up = [currents["up", code][index] for index in inside]
        down = [currents["dn", code][index] for index in inside]
        print(f"updn_mismatch_pct_code{code} = {mismatch_pct(up, down):.4g}")
        middle = levels.index(0.3) if 0.3 in levels else inside[len(inside) // 2]
        print(f"icp_ua_code{code} = {currents['up', code][middle]:.4g}")
    # The buffer's error grows in proportion to the current it carries while it has
    # margin, and faster once a pair runs out of tail current.
    for code in codes:
        for held in ("up", "dn"):
            worst = max(errors[held, code][index] for index in inside)
            print(f"buffer_error_mv_{held}_code{code} = {worst:.4g}")
    force = [currents["force", burst][index] for index in inside]
    pushed = [currents["up", burst][index] for index in inside]
    print(f"force_vs_up_pct = {mismatch_pct(force, pushed):.4g}")
    print(f"quiescent_uw = {quiescent * spec['vdd']:.4g}")

    plan = die_schedule(low, high, burst)
    results, methods, stopped = dies_run(folder, spec, seeds, plan)
    for seed, (attempt, stops) in methods.items():
        print(f"# die {seed}: {attempt_text(attempt, stops)}")
    ran = list(methods)
    for seed, counts in zip(ran, results["points"]):
        print(f"# die {seed}: time points " + ", ".join(
            f"{count} {name}" for count, name in zip(counts, SPAN_NAMES)))
    for seed, moved in zip(ran, results["settle_mv"]):
        print(f"# die {seed}: pctl moved {moved:.4f} mV in the {SETTLED_SPAN * 1e9:g} ns "
              f"before the first edge (settled under {SETTLED_MV:g} mV)")
    unsettled = [seed for seed, moved in zip(ran, results["settle_mv"]) if moved >= SETTLED_MV]
    statics = []
    for name, code in (("low", low), ("high", high)):
        rows = results[name]
        for seed, (static, up, down) in zip(ran, rows):
            print(f"# die {seed} code {code}: static {static:.3f} ps, up {up:.3f} uA, "
                  f"dn {down:.3f} uA")
        statics += [row[0] for row in rows]
        if stopped or unsettled:
            continue
        print(f"icp_up_sigma_pct_code{code} = {sigma_pct([row[1] for row in rows]):.4g}")
        print(f"icp_dn_sigma_pct_code{code} = {sigma_pct([row[2] for row in rows]):.4g}")
        print(f"phase_error_ps_code{code} = {worst_abs([row[0] for row in rows]):.4g}")
    print(f"# forced up current at burst code {burst}: "
          + " ".join(f"{value:.3f}" for value in results["burst"]))
    # A die that no attempt carries leaves the worst case unknown, so no figure is
    # printed for the rows and the bench fails.
    if stopped:
        for seed, problem in stopped.items():
            print(f"# die {seed} stopped: {problem}")
        print(f"cpu_s = {spice.children_cpu():.1f}")
        print(f"pfdcp: {len(stopped)} of {len(seeds)} dies stopped under every attempt",
              file=sys.stderr)
        sys.exit(1)
    # A die still settling at its first edge has no static offset to report.
    if unsettled:
        print(f"cpu_s = {spice.children_cpu():.1f}")
        print(f"pfdcp: dies {', '.join(str(seed) for seed in unsettled)} had not settled "
              f"at the first edge", file=sys.stderr)
        sys.exit(1)
    print(f"icp_burst_ua = {statistics.mean(results['burst']):.4g}")
    print(f"icp_sigma_burst_pct = {sigma_pct(results['burst']):.4g}")
    print(f"phase_error_ps = {worst_abs(statics):.6g}")
    print(f"samples = {len(seeds)}")

    ripples = {}
    for seed, (measured, earlier) in zip(ran, results["lock"]):
        ripples[seed] = abs(ripple_at_lock(measured))
        print(f"# die {seed} code {low} at lock: ripple {ripples[seed] * 1e6:.3f} uV "
              f"({abs(ripple_at_lock(earlier)) * 1e6:.3f} uV a cycle earlier); "
              + ", ".join(f"{charge * 1e15:+.4f} fC a cycle and {abs(ripple) * 1e6:.3f} uV "
                          f"at {offset} ps"
                          for offset, (charge, ripple) in zip(LOCK_OFFSETS_PS, measured)))
    worst = max(ripples, key=ripples.get)
    channel, band, level = LOCK_POINTS[spec["name"]]
    # The ring deck needs the vco and outbuf cells in the bench's netlist.
    try:
        gain, ring_cpu = ring_gain(folder, spec["name"], band, level)
    except (spice.SimulationError, vco.MeasureError, ValueError) as problem:
        print(f"cpu_s = {spice.children_cpu():.1f}")
        print(f"pfdcp: no oscillator gain for the reference spur: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"# ring deck: integer n {channel} band {band} at {level:.3f} V, "
          f"Kvco {gain / 1e9:.4f} GHz/V, {ring_cpu:.1f} s of CPU")
    print(f"# worst ripple at lock: die {worst} at code {low}, {ripples[worst] * 1e6:.3f} uV")
    print(f"ripple_uv = {ripples[worst] * 1e6:.4g}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4g}")
    print(f"ref_spur_dbc = {spur_dbc(gain, ripples[worst]):.2f}")
    print(f"cpu_s = {spice.children_cpu():.1f}")


if __name__ == "__main__":
    main()
