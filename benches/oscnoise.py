#!/usr/bin/env python3
"""Oscillator phase noise from the ring's impulse sensitivity and frozen .noise decks."""
# The impulse sensitivity function and its use follow Hajimiri and Lee, "A general
# theory of phase noise in electrical oscillators".

import argparse
import csv
import math
import os
import re
import string
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
import traces  # noqa: E402
import vco  # noqa: E402

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "noise")
MODEL = os.path.join(spice.ROOT, "build/model/pllmodel")

# Node roles in the vco cell
RING_NODES = ("ring1p", "ring1n", "ring2p", "ring2n", "ring3p", "ring3n", "outp", "outn")
STAGE_PAIRS = (("ring1p", "ring1n"), ("ring2p", "ring2n"), ("ring3p", "ring3n"),
               ("outp", "outn"))
RAIL_NODES = ("top", "bottom")
MIRROR_NODES = ("pmirror", "degen", "nmirror")
KICKED = ("ring2p", "top", "bottom")
REFERENCE_PAIR = 1
CELL_PORTS = ("vctrl", "band0", "band1", "band2", "band3", "nring", "outp", "outn", "vdd", "vss")

# Ring transient
SUPPLY_RAMP = vco.SUPPLY_RAMP
MAX_STEP = 3e-12
SETTLE = 3e-9
REFERENCE_CYCLES = 8
SETTLE_LIMIT = 2e-4

# DC injection: each level holds for its settling time, then is measured
INJECTION_AMPS = {"ring2p": 20e-6, "top": 8e-6, "bottom": 8e-6}
INJECTION_SETTLE = 0.6e-9
INJECTION_CYCLES = 16
INJECTION_EDGE = 20e-12

# Kicks
KICK_SHARES = (0.05, 0.03)
# Pairs of the first size at this many phases a node, and of the second size at
# every so many of them. The stage output's ISF turns sharply at its edges, so it
# gets the most phases that fit in 50 kicks; the rails' ISF is nearly flat.
KICK_PHASES = {"ring2p": 20, "top": 8, "bottom": 8}
SMALL_EVERY = {"ring2p": 4, "top": 2, "bottom": 2}
KICK_WIDTH = 4e-12
KICK_STEP = 1e-12
KICK_SPACING = {"ring2p": 6, "top": 6, "bottom": 6}
KICK_SETTLE_CYCLES = 3.0
SETTLE_CHECK_CYCLES = 1.5
KICK_LEAD_CYCLES = 3
KICK_GUARD = KICK_WIDTH / 2 + MAX_STEP
PROPORTION_LIMIT = 0.05
# Charge into the header's rail speeds the ring up, and charge into the footer's slows it.
RAIL_SIGNS = {"top": 1, "bottom": -1}
DC_AGREEMENT = 0.20
HARMONICS = 9
DISTINCT_PHASE = 0.05

# Frozen decks
PHASES = 16
CURRENT_LIMIT = 0.01
MIRROR_HENRIES = 1e3
NOISE_OUTPUTS = ("ring", "top", "bottom", "both")
NOISE_SWEEP = "dec 10 1e4 1e8"
CAPACITANCE_HZ = 1e9

# Phase noise
OFFSETS = np.logspace(4, 8, 41)
FOM_OFFSET = 1e6


class MeasureError(spice.SimulationError):
    pass


# Netlist

def cell_text(netlist):
    """The vco subcircuit's lines, from .subckt vco to its .ends."""
    lines, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not inside and len(words) >= 2 and words[0].lower() == ".subckt" \
                and words[1].lower() == "vco":
            inside = True
        if inside:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                return lines
    raise MeasureError("no complete .subckt vco in the netlist")


def open_cell(lines):
    """The vco cell as vco_open, with its internal nodes as ports after its own,
    and its devices as {name: (kind, nodes)}; nodes are drain, gate, source, bulk
    for a transistor and the two ends for a resistor or capacitor."""
    header = lines[0].split()
    ports = [word.lower() for word in header[2:]]
    if tuple(ports) != CELL_PORTS:
        raise MeasureError(f"vco ports {' '.join(ports)} are not {' '.join(CELL_PORTS)}")
    devices, inner = {}, []
    for line in lines[1:-1]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            raise MeasureError("vco has a continued line, which this reader does not join")
        name = words[0].lower()
        kind = name[0]
        if kind == "n":
            nodes = words[1:5]
        elif kind in "rc":
            nodes = words[1:3]
        else:
            raise MeasureError(f"vco line '{line.strip()}' is not a transistor, resistor "
                               "or capacitor")
        nodes = tuple(node.lower() for node in nodes)
        devices[name] = (kind, nodes)
        inner += [node for node in nodes if node not in ports and node not in inner]
    for node in RING_NODES + RAIL_NODES + MIRROR_NODES:
        if node not in ports and node not in inner:
            raise MeasureError(f"vco has no node {node}")
    body = [f".subckt vco_open {' '.join(ports)} {' '.join(inner)}"] + lines[1:]
    return "\n".join(body) + "\n", devices, inner


def read_cell(folder, corner_name):
    """Preamble with vco_open added, the devices and the internal nodes."""
    preamble = spice.preamble(folder, corner_name)
    netlist = os.environ.get("SIGNOFF_NETLIST") or os.path.join(folder, "cells.local.spice")
    with open(netlist) as text:
        cell, devices, inner = open_cell(cell_text(text.read()))
    path = os.path.join(folder, "vco_open.spice")
    with open(path, "w") as out:
        out.write(cell)
    return preamble + f".include {path}\n", devices, inner


# Edges and phase

def differential_crossings(t, waves, pairs=STAGE_PAIRS):
    """Rising and falling zero crossings of each stage's differential output, as
    a list of arrays, rising then falling for each pair in turn."""
    sets = []
    for plus, minus in pairs:
        difference = np.asarray(waves[plus]) - np.asarray(waves[minus])
        times, difference = traces.check_trace(t, difference)
        for rising in (True, False):
            sets.append(traces.crossings(times, difference, 0.0, rising))
    return sets


def steady_period(sets, start, stop):
    """Period and the time of the reference pair's first rising crossing after start,
    from a straight line through every crossing of every set in [start, stop]."""
    rows, times, kinds = [], [], len(sets)
    for kind, edges in enumerate(sets):
        inside = edges[(edges >= start) & (edges <= stop)]
        if len(inside) < 3:
            raise MeasureError(f"{len(inside)} crossings of set {kind} between "
                               f"{start:.4e} and {stop:.4e} s")
        for count, edge in enumerate(inside):
            row = np.zeros(kinds + 1)
            row[kind] = 1
            row[-1] = count
            rows.append(row)
            times.append(edge)
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(times), rcond=None)
    period = float(solution[-1])
    if not period > 0:
        raise MeasureError("crossings do not advance")
    residual = np.array(times) - np.array(rows) @ solution
    return period, float(solution[2 * REFERENCE_PAIR]), float(np.max(np.abs(residual)))


def phase_steps(sets, kick_times, start, stop, period, settle_cycles=KICK_SETTLE_CYCLES):
    """Time shift of the ring at each kick, its phase, and the fit's worst residual.

    Every crossing in [start, stop] enters one least-squares line per crossing set,
    with a common period, a slow drift and one step at each kick, unless it lies in
    the settling span after a kick or so close before one that the kick, or the
    time step that holds it, reaches it. A positive step is a later ring. The phase
    of a kick is taken from the reference pair's rising crossings just before it,
    in radians."""
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.ndim != 1 or len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise MeasureError("kick times must be increasing")
    kinds = len(sets)
    unknowns = kinds + 2 + len(kick_times)
    rows, times = [], []
    span = settle_cycles * period
    for kind, edges in enumerate(sets):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < 3:
            raise MeasureError(f"set {kind} has {len(edges)} crossings in [{start:.4e}, "
                               f"{stop:.4e}] s")
        gaps = np.diff(edges)
        if np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period):
            raise MeasureError(f"set {kind} misses or doubles a crossing")
        for count, edge in enumerate(edges):
            before = kick_times[kick_times <= edge]
            if len(before) and edge - before[-1] < span:
                continue
            if np.any((kick_times > edge) & (kick_times - edge < KICK_GUARD)):
                continue
            row = np.zeros(unknowns)
            row[kind] = 1
            row[kinds] = count
            row[kinds + 1] = ((edge - start) / period) ** 2
            row[kinds + 2:kinds + 2 + len(before)] = 1
            rows.append(row)
            times.append(edge)
    matrix = np.array(rows)
    passed = np.sum(matrix[:, kinds + 2:], axis=1)
    for k in range(len(kick_times)):
        if np.count_nonzero(passed == k + 1) < kinds:
            raise MeasureError(f"kick {k} has too few settled crossings after it")
    solution, *_ = np.linalg.lstsq(matrix, np.array(times), rcond=None)
    residual = np.array(times) - matrix @ solution
    steps = solution[kinds + 2:]
    fitted_period = float(solution[kinds])
    origin = float(solution[2 * REFERENCE_PAIR])
    phases = []
    for k, when in enumerate(kick_times):
        drift = solution[kinds + 1] * ((when - start) / fitted_period) ** 2
        line = origin + drift + float(np.sum(steps[:k]))
        phases.append(2 * math.pi * (((when - line) / fitted_period) % 1.0))
    return np.array(steps), np.array(phases), fitted_period, float(np.max(np.abs(residual)))


# Impulse sensitivity

def pair_sensitivities(steps, phases, signs, charges, period):
    """Phase shift per charge (rad/C) and the mean phase of each + and - pair.

    steps are time shifts (later positive), signs alternate +1, -1 within a pair,
    and half the difference of the pair's phase shifts is the ring's response to
    the kick alone: a shift that both kicks share, such as the one that their own
    time steps make, drops out."""
    steps, phases = np.asarray(steps, float), np.asarray(phases, float)
    signs, charges = np.asarray(signs, float), np.asarray(charges, float)
    if not (len(steps) == len(phases) == len(signs) == len(charges)) or len(steps) % 2:
        raise MeasureError("kicks must come in whole pairs")
    if not (np.all(signs[0::2] == 1) and np.all(signs[1::2] == -1)):
        raise MeasureError("each pair must be a + kick followed by a - kick")
    if np.any(charges <= 0) or np.any(charges[0::2] != charges[1::2]):
        raise MeasureError("both kicks of a pair must have the same positive charge")
    advance = -2 * math.pi * steps / period
    sensitivity = (advance[0::2] - advance[1::2]) / (2 * charges[0::2])
    middle = np.angle(np.exp(1j * phases[0::2]) + np.exp(1j * phases[1::2])) % (2 * math.pi)
    apart = np.abs(np.angle(np.exp(1j * (phases[0::2] - phases[1::2]))))
    return sensitivity, middle, float(np.max(apart))


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients [a0, a1, b1, a2, b2, ...] of a least-squares Fourier series."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise MeasureError("phases and values must be 1-D and of one length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("phases and values must be finite")
    # pairs at one target phase count once
    ordered = np.sort(phases % (2 * math.pi))
    gaps = np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))
    distinct = max(int(np.count_nonzero(gaps > DISTINCT_PHASE)), 1)
    harmonics = min(harmonics, (distinct - 1) // 2)
    if harmonics < 1:
        raise MeasureError("a Fourier fit needs three or more distinct phases")
    matrix = fourier_basis(phases, harmonics)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.stack(columns, axis=1)


def fourier_value(coefficients, phases, shift=0.0):
    """The series at phases - shift."""
    phases = np.asarray(phases, float) - shift
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.atleast_1d(phases), harmonics) @ coefficients


def dc_and_rms(coefficients):
    """Mean and rms over a cycle of a Fourier series."""
    a0 = float(coefficients[0])
    return a0, math.sqrt(a0 ** 2 + float(np.sum(np.asarray(coefficients[1:]) ** 2)) / 2)


def proportion(small, large):
    """Least-squares ratio of the sensitivities of small kicks to those of large
    kicks at the same phases; 1 for a ring that responds linearly."""
    small, large = np.asarray(small, float), np.asarray(large, float)
    if small.shape != large.shape or len(small) == 0 or not np.any(large):
        raise MeasureError("proportion needs matching, non-zero samples")
    return float(np.dot(small, large) / np.dot(large, large))


def injection_sensitivity(hertz_plus, hertz_minus, amps):
    """The ISF's mean per unit charge (rad/C) from the frequencies with +amps and
    -amps injected: a constant current moves the phase at the mean sensitivity."""
    if not amps > 0:
        raise MeasureError("injected current must be positive")
    return 2 * math.pi * (hertz_plus - hertz_minus) / (2 * amps)


def check_agreement(kicks, injection, limit=DC_AGREEMENT):
    """Relative difference of the kicks' DC term from the injection's; raises past limit."""
    if injection == 0 or not (math.isfinite(kicks) and math.isfinite(injection)):
        raise MeasureError("DC terms must be finite and the injection's non-zero")
    difference = (kicks - injection) / abs(injection)
    if abs(difference) > limit:
        raise MeasureError(f"DC term from kicks {kicks:.4e} against {injection:.4e} from "
                           f"DC injection ({100 * difference:+.1f}%)")
    return difference


# Phase noise

def circular_weights(phases):
    """Share of the cycle that each of a set of phases stands for."""
    phases = np.asarray(phases, float) % (2 * math.pi)
    order = np.argsort(phases)
    ordered = phases[order]
    after = np.roll(ordered, -1) - ordered
    after[-1] += 2 * math.pi
    before = np.roll(after, 1)
    weights = np.empty_like(phases)
    weights[order] = (after + before) / (4 * math.pi)
    if np.any(weights <= 0):
        raise MeasureError("phases repeat")
    return weights


def phase_noise(offsets, weights, thermal, flicker):
    """L(f) in dBc/Hz and its thermal and flicker parts.

    thermal[d, k, f] and flicker[d, k, f] are the phase-sensitive noise amplitudes
    of source d at phase k (rad/s per sqrt(Hz): sensitivity times noise current
    amplitude), one-sided. White noise reaches the phase through every harmonic
    of the effective ISF, so its power is averaged over the cycle; flicker noise
    reaches it through the DC term alone, so its amplitude is averaged first."""
    offsets = np.asarray(offsets, float)
    thermal, flicker = np.asarray(thermal, float), np.asarray(flicker, float)
    weights = np.asarray(weights, float)
    if thermal.shape != flicker.shape or thermal.ndim != 3 or thermal.shape[2] != len(offsets):
        raise MeasureError("noise arrays must be sources x phases x offsets")
    if thermal.shape[1] != len(weights) or abs(np.sum(weights) - 1) > 1e-9:
        raise MeasureError("phase weights must match the phases and sum to 1")
    omega2 = (2 * math.pi * offsets) ** 2
    white = np.einsum("k,dkf->f", weights, thermal ** 2) / (2 * omega2)
    slow = np.sum(np.einsum("k,dkf->df", weights, flicker) ** 2, axis=0) / (2 * omega2)
    total = white + slow
    if not np.all(np.isfinite(total)) or np.any(total <= 0):
        raise MeasureError("phase noise is not positive")
    return 10 * np.log10(total), white, slow


def corner_frequency(offsets, white, slow):
    """Offset where the flicker part equals the thermal part (log interpolation,
    or the 1/f extension of their ratio beyond the sweep)."""
    ratio = np.log(np.asarray(slow) / np.asarray(white))
    logs = np.log(np.asarray(offsets, float))
    slope, intercept = np.polyfit(logs, ratio, 1)
    if slope >= 0:
        raise MeasureError("flicker part does not fall faster than the thermal part")
    inside = np.nonzero(np.diff(np.sign(ratio)) != 0)[0]
    if len(inside):
        k = inside[0]
        return float(np.exp(logs[k] - ratio[k] * (logs[k + 1] - logs[k])
                            / (ratio[k + 1] - ratio[k])))
    return float(np.exp(-intercept / slope))


def figure_of_merit(dbc, offset, f0, watts):
    return dbc - 20 * math.log10(f0 / offset) + 10 * math.log10(watts / 1e-3)


# Decks

def _template(name):
    with open(os.path.join(DECKS, name)) as text:
        return string.Template(text.read())


def _pwl(points, per_line=4):
    words = [f"{when:.10e} {value:.6e}" for when, value in points]
    lines = [" ".join(words[k:k + per_line]) for k in range(0, len(words), per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


def _band_pins(band):
    return " ".join("band" if (band >> bit) & 1 else "vss" for bit in range(4))


def ring_deck(name, purpose, preamble, inner, band, vctrl, nring, injection, saves, stop):
    return _template("ring.sp").substitute(
        name=name, purpose=purpose, preamble=preamble.rstrip(), band=band, vctrl=f"{vctrl:.6f}",
        ramp=f"{SUPPLY_RAMP:.4e}", nring=f"{nring:.9f}", filter_ohms=f"{vco.FILTER_OHMS:g}",
        filter_farads=f"{vco.FILTER_FARADS:g}", band_pins=_band_pins(band),
        inner_nodes=" ".join(inner), clock_load=f"{vco.CLOCK_LOAD:g}",
        divider_load=f"{vco.STAND_IN_LOAD:g}", injection="\n".join(injection),
        saves=" ".join(saves), stop=f"{stop:.6e}", max_step=f"{MAX_STEP:g}")


def injection_plan(start, period):
    """(node, amps, measure from, measure to) for each DC level, + then - on each node,
    and the end of the last level."""
    plan, begin = [], start
    for node in KICKED:
        for sign in (1, -1):
            measure = begin + INJECTION_EDGE + INJECTION_SETTLE
            end = measure + (INJECTION_CYCLES + 1.5) * period
            plan.append((node, sign * INJECTION_AMPS[node], measure, end))
            begin = end
    return plan, begin


def injection_sources(plan):
    lines = []
    for node in KICKED:
        points, level = [(0.0, 0.0)], 0.0
        for other, amps, measure, end in plan:
            begin = measure - INJECTION_SETTLE - INJECTION_EDGE
            value = amps if other == node else 0.0
            if value != level:
                points += [(begin, level), (begin + INJECTION_EDGE, value)]
                level = value
        points.append((plan[-1][3], level))
        lines.append(f"Iinject_{node} vss {node} {_pwl(points)}")
    return lines


def kick_plan(origin, period, start_cycle, q_max):
    """Kicks as (node, centre time, sign, charge), + and - pairs at phases spread
    over the cycle: every phase gets a pair of the first size, and some phases one
    of the second. Times are set from the unkicked ring's crossings, and each
    kick lands at least its node's spacing after the one before."""
    kicks, earliest = [], float(start_cycle)
    for node in KICKED:
        for index in range(KICK_PHASES[node]):
            phase = (index + 0.5) / KICK_PHASES[node]
            shares = KICK_SHARES if index % SMALL_EVERY[node] == 0 else KICK_SHARES[:1]
            for share in shares:
                for sign in (1, -1):
                    cycle = math.ceil(earliest - phase) + phase
                    kicks.append((node, origin + cycle * period, sign, share * q_max))
                    earliest = cycle + KICK_SPACING[node]
    return kicks, origin + (earliest + KICK_LEAD_CYCLES) * period


def kick_sources(kicks):
    """One PWL current source a kicked node: triangles KICK_WIDTH wide with corners
    every KICK_STEP, and a zero corner one step outside each, so every time step
    across a kick is at most KICK_STEP."""
    lines = []
    corners = int(round(KICK_WIDTH / KICK_STEP))
    for node in KICKED:
        points = [(0.0, 0.0)]
        for other, centre, sign, charge in kicks:
            if other != node:
                continue
            peak = sign * 2 * charge / KICK_WIDTH
            begin = centre - KICK_WIDTH / 2
            points.append((begin - KICK_STEP, 0.0))
            for corner in range(corners + 1):
                shape = 1 - abs(2 * corner / corners - 1)
                points.append((begin + corner * KICK_STEP, peak * shape))
            points.append((begin + KICK_WIDTH + KICK_STEP, 0.0))
        lines.append(f"Ikick_{node} vss {node} {_pwl(points)}")
    return lines


def kick_windows(kicks):
    """Spans over which each kick's current is not zero."""
    return [(centre - KICK_WIDTH / 2, centre + KICK_WIDTH / 2) for _, centre, _, _ in kicks]


def largest_step(t, windows):
    """Largest time step that overlaps any of the windows."""
    t = np.asarray(t, float)
    worst = 0.0
    for begin, end in windows:
        first = max(int(np.searchsorted(t, begin, side="right")) - 1, 0)
        last = min(int(np.searchsorted(t, end, side="left")), len(t) - 1)
        if last <= first:
            raise MeasureError(f"no time points around {begin:.4e} s")
        worst = max(worst, float(np.max(np.diff(t[first:last + 1]))))
    return worst


def frozen_deck(preamble, inner, band, vdd, state, when, phase, noisy):
    """One deck for the ring held at a transient state; returns it and the output names."""
    held = [node for node in RING_NODES + tuple(inner) if node not in MIRROR_NODES]
    held = list(dict.fromkeys(held))
    holds = [f"Vhold_{node} {node} 0 {state[node]:.9f}" for node in held]
    mirror = []
    for node in MIRROR_NODES:
        mirror += [f"Vhold_{node} {node}_held 0 {state[node]:.9f}",
                   f"Lhold_{node} {node}_held {node} {MIRROR_HENRIES:g}"]
    senses = []
    previous = "0"
    for index, node in enumerate(RING_NODES):
        out = "sense_ring" if index == len(RING_NODES) - 1 else f"sense_ring_{index}"
        senses.append(f"Hring_{index} {out} {previous} Vhold_{node} 1")
        previous = out
    senses += ["Htop sense_top 0 Vhold_top 1", "Hbottom sense_bottom 0 Vhold_bottom 1",
               "Hboth_top sense_both_top 0 Vhold_top 1",
               "Hboth_bottom sense_both sense_both_top Vhold_bottom 1"]
    vectors = []
    for name, (kind, _) in noisy.items():
        vectors += [f"onoise_{kind}.xvco.{name}", f"onoise_{kind}.xvco.{name}_1overf"]
    analyses = []
    for output in NOISE_OUTPUTS:
        analyses += [f"noise v(sense_{output}) Vinput {NOISE_SWEEP} 1", "setplot previous",
                     f"wrdata frozen_{output}.txt {' '.join(vectors)}"]
    currents = [f"@n.xvco.{name}[ids]" for name, (kind, _) in noisy.items() if kind == "n"]
    deck = _template("frozen.sp").substitute(
        time=f"{when:.6e}", phase=f"{phase / (2 * math.pi):.4f}", preamble=preamble.rstrip(),
        vdd_volts=f"{vdd:.6f}", nring=f"{state['nring']:.9f}", vctrl=f"{state['vctrl']:.9f}",
        holds="\n".join(holds), mirror_holds="\n".join(mirror), band_pins=_band_pins(band),
        inner_nodes=" ".join(inner), senses="\n".join(senses), currents=" ".join(currents),
        analyses="\n".join(analyses), capacitance_source=f"vhold_{KICKED[0]}",
        capacitance_hz=f"{CAPACITANCE_HZ:g}")
    return deck, vectors


# Runs

def run_deck(folder, name, deck, expect=()):
    """Run one deck; its figures, log text and CPU seconds."""
    figures, text, seconds = spice.run_counted(folder, name, deck, expect)
    print(f"# deck {name}: {seconds:.2f} s of CPU", flush=True)
    return figures, text, seconds


def read_table(path, names, scale_rows=None):
    """Columns of a wrdata file with one scale column, as {name: array}."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise MeasureError(f"{path}: {problem}") from problem
    if data.shape[1] != 1 + len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows "
                           f"for {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values are not finite")
    if scale_rows is not None and (data.shape[0] != len(scale_rows)
                                   or np.any(np.abs(data[:, 0] / scale_rows - 1) > 1e-6)):
        raise MeasureError(f"{path}: scale is not the expected sweep")
    table = {"scale": data[:, 0]}
    table.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return table


def _ring_saves(inner, devices, full):
    saves = [f"v({node})" for node in RING_NODES]
    if full:
        saves += [f"v({node})" for node in inner if node not in RING_NODES]
        saves += ["v(vctrl)", "i(vdd)"]
        saves += [f"@n.xvco.{name}[ids]" for name, (kind, _) in devices.items() if kind == "n"]
    return saves


def _finished(figures, stop, name):
    if figures["tend"] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: stopped at {figures['tend']:.4e} s of {stop:.4e} s")


def _usage(text):
    usage = vco.deck_usage(text)
    return f"{usage['accepted']:.0f} steps accepted, {usage['rejected']:.0f} rejected"


def unkicked_ring(folder, setup, band, vctrl, nring, vdd, guess_period):
    """The ring's settled cycles and its frozen states at PHASES phases."""
    preamble, devices, inner = setup
    window = (SUPPLY_RAMP + SETTLE, SUPPLY_RAMP + SETTLE + (REFERENCE_CYCLES + 1.5) * guess_period)
    stop = window[1]
    saves = _ring_saves(inner, devices, full=True)
    deck = ring_deck("ring", "settled cycles", preamble, inner, band, vctrl, nring, [], saves,
                     stop)
    figures, text, seconds = run_deck(folder, "ring", deck, ["tend"])
    _finished(figures, stop, "ring")
    print(f"# ring transient: {stop * 1e9:.2f} ns at {MAX_STEP * 1e12:g} ps steps, {_usage(text)}")
    table = read_table(os.path.join(folder, "ring.txt"), saves)
    t = table["scale"]
    waves = {name[2:-1]: values for name, values in table.items() if name.startswith("v(")}
    sets = differential_crossings(t, waves)

    period, origin, residual = steady_period(sets, *window)
    middle = 0.5 * (window[0] + window[1])
    early, _, _ = steady_period(sets, window[0], middle)
    late, _, _ = steady_period(sets, middle, window[1])
    if abs(late / early - 1) > SETTLE_LIMIT:
        raise MeasureError(f"ring period moves {100 * (late / early - 1):+.3f}% over its "
                           "reference cycles: not settled")
    print(f"# unkicked ring: {1e-9 / period:.5f} GHz over {REFERENCE_CYCLES} cycles, "
          f"crossings within {residual * 1e12:.3f} ps of a line")

    # one cycle of frozen states, at time points of the run itself
    first = origin + period * math.ceil((middle - origin) / period - 1)
    targets = first + period * np.arange(PHASES) / PHASES
    indices = [int(np.argmin(np.abs(t - target))) for target in targets]
    frozen = []
    for index in indices:
        state = {node: float(values[index]) for node, values in waves.items()}
        state["nring"] = nring
        currents = {name: float(table[f"@n.xvco.{name}[ids]"][index])
                    for name, (kind, _) in devices.items() if kind == "n"}
        phase = 2 * math.pi * (((t[index] - origin) / period) % 1.0)
        frozen.append((float(t[index]), phase, state, currents))

    cycle = (t >= first) & (t <= first + period)
    swing = float(np.max(waves[KICKED[0]][cycle]) - np.min(waves[KICKED[0]][cycle]))
    whole = (t >= first) & (t <= first + 2 * period)
    span = t[whole][-1] - t[whole][0]
    watts = -vdd * float(np.trapezoid(table["i(vdd)"][whole], t[whole])) / span
    delays = {}
    for node in RING_NODES:
        values = waves[node][whole]
        rises = traces.crossings(t[whole], values, 0.5 * (np.max(values) + np.min(values)))
        if len(rises) == 0:
            raise MeasureError(f"{node} does not rise in the reference cycles")
        delays[node] = 2 * math.pi * (((rises[0] - origin) / period) % 1.0)

    return {"period": period, "origin": origin, "window": window, "frozen": frozen,
            "swing": swing, "vdd": vdd, "watts": watts, "delays": delays,
            "cpu": seconds}


def frozen_noise(folder, setup, band, ring, noisy):
    """Noise amplitudes of every noisy device into each output at every frozen phase,
    the node capacitance of the kicked stage output, and the CPU."""
    preamble, devices, inner = setup
    results, farads, cpu, worst = [], [], 0.0, 0.0
    for index, (when, phase, state, currents) in enumerate(ring["frozen"]):
        name = f"frozen{index:02d}"
        sub = os.path.join(folder, name)
        os.makedirs(sub, exist_ok=True)
        deck, vectors = frozen_deck(preamble, inner, band, ring["vdd"], state, when, phase, noisy)
        figures, text, seconds = run_deck(sub, name, deck, ["node_farads"])
        cpu += seconds
        worst = max(worst, check_currents(parse_currents(text), currents, name))
        farads.append(figures["node_farads"])
        spectra = {}
        for output in NOISE_OUTPUTS:
            table = read_table(os.path.join(sub, f"frozen_{output}.txt"), vectors, OFFSETS)
            spectra[output] = {device: (table[f"onoise_{kind}.xvco.{device}"] ** 2,
                                        table[f"onoise_{kind}.xvco.{device}_1overf"] ** 2)
                               for device, (kind, _) in noisy.items()}
        results.append(spectra)
    print(f"# frozen decks: device currents within {100 * worst:.3f}% of the transient's "
          f"(limit {100 * CURRENT_LIMIT:g}%)")
    return results, float(np.mean(farads)), cpu


CURRENT = re.compile(r"^\s*@n\.xvco\.(\w+)\[ids\]\s*=\s*(\S+)", re.M)


def parse_currents(text):
    currents = {}
    for name, value in CURRENT.findall(text):
        try:
            currents[name] = float(value)
        except ValueError as problem:
            raise MeasureError(f"device current of {name} reads '{value}'") from problem
    return currents


def check_currents(frozen, transient, name, limit=CURRENT_LIMIT):
    """Largest relative difference of the frozen deck's device currents from the
    transient's; raises past limit. Devices that carry under a millionth of the
    largest current are held to that millionth instead."""
    if set(frozen) != set(transient):
        missing = sorted(set(transient) ^ set(frozen))
        raise MeasureError(f"{name}: device currents missing or extra: {', '.join(missing[:5])}")
    floor = 1e-6 * max(abs(value) for value in transient.values())
    worst, device = 0.0, None
    for key, value in transient.items():
        error = abs(frozen[key] - value) / max(abs(value), floor)
        if error > worst:
            worst, device = error, key
    if worst > limit:
        raise MeasureError(f"{name}: {device} carries {frozen[device]:.4e} A frozen against "
                           f"{transient[device]:.4e} A in the transient")
    return worst


def kicked_ring(folder, setup, band, vctrl, nring, ring, q_max):
    """Phase shift per charge of every kick pair on each kicked node, then the
    frequency at each DC injection level, from one transient."""
    preamble, devices, inner = setup
    period, origin = ring["period"], ring["origin"]
    start_cycle = math.ceil((ring["window"][1] - origin) / period) + 1
    kicks, kicked_until = kick_plan(origin, period, start_cycle, q_max)
    plan, stop = injection_plan(kicked_until, period)
    saves = _ring_saves(inner, devices, full=False)
    deck = ring_deck("kicks", f"{len(kicks)} charge kicks, then DC injection", preamble, inner,
                     band, vctrl, nring, kick_sources(kicks) + injection_sources(plan), saves,
                     stop)
    figures, text, seconds = run_deck(folder, "kicks", deck, ["tend"])
    _finished(figures, stop, "kicks")
    print(f"# kicked ring transient: {stop * 1e9:.2f} ns at {MAX_STEP * 1e12:g} ps steps and "
          f"{KICK_STEP * 1e12:g} ps across each kick, {_usage(text)}")
    table = read_table(os.path.join(folder, "kicks.txt"), saves)
    t = table["scale"]
    worst = largest_step(t, kick_windows(kicks))
    if worst > KICK_STEP * (1 + 1e-6):
        raise MeasureError(f"a step of {worst * 1e12:.3f} ps crosses a kick")
    waves = {name[2:-1]: values for name, values in table.items() if name.startswith("v(")}
    sets = differential_crossings(t, waves)
    centres = [centre for _, centre, _, _ in kicks]
    steps, phases, fitted, residual = phase_steps(sets, centres, ring["window"][0],
                                                  kicked_until, period)
    longer, _, _, _ = phase_steps(sets, centres, ring["window"][0], kicked_until, period,
                                  KICK_SETTLE_CYCLES + SETTLE_CHECK_CYCLES)
    moved = float(np.max(np.abs(longer - steps)) / np.max(np.abs(steps)))
    print(f"# kick fit: crossings within {residual * 1e12:.3f} ps, period {fitted * 1e12:.4f} ps "
          f"against {period * 1e12:.4f} ps unkicked; steps move {100 * moved:.2f}% of the "
          f"largest when {KICK_SETTLE_CYCLES + SETTLE_CHECK_CYCLES:g} cycles are left to settle")
    result = {}
    for node in KICKED:
        mine = [k for k, kick in enumerate(kicks) if kick[0] == node]
        signs = [kicks[k][2] for k in mine]
        charges = [kicks[k][3] for k in mine]
        sensitivity, middle, apart = pair_sensitivities(steps[mine], phases[mine], signs,
                                                        charges, fitted)
        shares = np.array(charges[0::2]) / q_max
        result[node] = {"sensitivity": sensitivity, "phase": middle, "share": shares,
                        "apart": apart, "kicks": len(mine)}

    injected = {}
    for node, amps, begin, end in plan:
        level_period, _, _ = steady_period(sets, begin, end)
        halves = [steady_period(sets, *span)[0] for span in
                  ((begin, 0.5 * (begin + end)), (0.5 * (begin + end), end))]
        if abs(halves[1] / halves[0] - 1) > SETTLE_LIMIT:
            raise MeasureError(f"{amps * 1e6:+g} uA into {node}: period moves "
                               f"{100 * (halves[1] / halves[0] - 1):+.3f}% over the level")
        injected[(node, amps > 0)] = 1 / level_period
    return result, injected, seconds


def isf_summary(kicked, q_max):
    """Fourier fit of the sensitivity (rad/C) of each kicked node, with the check of
    the two kick sizes."""
    fits = {}
    for node, data in kicked.items():
        big = np.isclose(data["share"], KICK_SHARES[0])
        small = np.isclose(data["share"], KICK_SHARES[1])
        coefficients = fourier_fit(data["phase"], data["sensitivity"])
        # each small pair has a large pair at the same target phase just before it
        large_at = np.nonzero(big)[0]
        partner = [large_at[large_at < k][-1] for k in np.nonzero(small)[0]
                   if np.any(large_at < k)]
        if len(partner) != np.count_nonzero(small) or not np.any(small):
            raise MeasureError(f"{node}: every small pair needs a large pair before it")
        ratio = proportion(data["sensitivity"][small], data["sensitivity"][partner])
        dc, rms = dc_and_rms(coefficients * q_max)
        fits[node] = {"coefficients": coefficients, "ratio": ratio, "dc": dc, "rms": rms}
        print(f"# ISF of {node}: DC {dc:+.4f}, rms {rms:.4f} (q_max {q_max * 1e15:.2f} fC), "
              f"{data['kicks']} kicks, pairs within "
              f"{data['apart'] * 180 / math.pi:.2f} deg, {100 * KICK_SHARES[1]:g}% kicks "
              f"{ratio:.4f} of {100 * KICK_SHARES[0]:g}%")
    return fits


# Combination

def device_role(kind, nodes):
    """Which frozen-deck output carries a device's noise, and the two nodes between
    which its noise current flows (drain and source, or a resistor's ends)."""
    ends = (nodes[0], nodes[2]) if kind == "n" else tuple(nodes)
    if any(node in MIRROR_NODES for node in ends):
        return "mirror", ends
    for role, members in (("ring", RING_NODES), ("top", ("top",)), ("bottom", ("bottom",))):
        if any(node in members for node in ends):
            return role, ends
    return None, ends


def node_sensitivities(fits, delays, phase):
    """Sensitivity (rad/C) of every ring and rail node at one phase of the reference
    stage; the ring nodes take the kicked stage output's ISF at their own delay."""
    kind = KICKED[0]
    values = {node: float(fourier_value(fits[kind]["coefficients"], phase,
                                        delays[node] - delays[kind])[0]) for node in RING_NODES}
    for node in RAIL_NODES:
        values[node] = float(fourier_value(fits[node]["coefficients"], phase)[0])
    return values


def source_amplitudes(spectra, device, role, ends, sensitivity):
    """Thermal and flicker phase amplitudes (rad/s per sqrt(Hz)) of one device at one phase."""
    if role in ("ring", "top", "bottom"):
        total, slow = spectra[role][device]
        weight = sensitivity.get(ends[0], 0.0) - sensitivity.get(ends[1], 0.0)
        return weight * np.sqrt(np.clip(total - slow, 0, None)), weight * np.sqrt(slow)
    (top, top_slow), (bottom, bottom_slow), (both, both_slow) = (
        spectra[output][device] for output in ("top", "bottom", "both"))
    white_top, white_bottom = top - top_slow, bottom - bottom_slow
    white_cross = 0.5 * ((both - both_slow) - white_top - white_bottom)
    upper, lower = sensitivity["top"], sensitivity["bottom"]
    power = upper ** 2 * white_top + lower ** 2 * white_bottom + 2 * upper * lower * white_cross
    cross = 0.5 * (both_slow - top_slow - bottom_slow)
    slow = upper * np.sqrt(top_slow) + lower * np.sign(cross) * np.sqrt(bottom_slow)
    return np.sqrt(np.clip(power, 0, None)), slow


def mirror_correlation(spectra, noisy):
    """Smallest |correlation| of a mirror device's noise into the two rails, over the
    devices whose noise reaches both rails; 1 for a single source seen twice."""
    smallest = 1.0
    for device, (kind, nodes) in noisy.items():
        if device_role(kind, nodes)[0] != "mirror":
            continue
        top, bottom, both = (spectra[output][device][0] for output in ("top", "bottom", "both"))
        if np.min(top) <= 0 or np.min(bottom) <= 0:
            continue
        if np.max(np.minimum(top, bottom)) < 1e-3 * np.max(both + top):
            continue
        smallest = min(smallest, float(np.min(np.abs(0.5 * (both - top - bottom)
                                                     / np.sqrt(top * bottom)))))
    return smallest


def combine(spectra, noisy, fits, delays, phases):
    thermal, flicker, names = [], [], []
    for device, (kind, nodes) in noisy.items():
        role, ends = device_role(kind, nodes)
        if role is None:
            continue
        rows = [source_amplitudes(spectra[k], device, role, ends,
                                  node_sensitivities(fits, delays, phase))
                for k, phase in enumerate(phases)]
        thermal.append([row[0] for row in rows])
        flicker.append([row[1] for row in rows])
        names.append(device)
    return np.array(thermal), np.array(flicker), names


def describe_shares(names, values, weights, coherent=False, count=5):
    """The largest sources' shares of a phase-noise part, as text."""
    if coherent:
        power = (values @ weights) ** 2
    else:
        power = values @ weights
    order = np.argsort(-power)[:count]
    return ", ".join(f"{names[d]} {100 * power[d] / np.sum(power):.1f}%" for d in order)


def write_curve(path, offsets, dbc):
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["offset_hz", "dbc_per_hz"])
        for offset, value in zip(offsets, dbc):
            writer.writerow([f"{offset:.6e}", f"{value:.3f}"])


def write_isf(path, fits, q_max, points=64):
    phases = 2 * math.pi * np.arange(points) / points
    with open(path, "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["phase_rad"] + [f"isf_{node}" for node in fits])
        columns = [fourier_value(fits[node]["coefficients"], phases) * q_max for node in fits]
        for k, phase in enumerate(phases):
            writer.writerow([f"{phase:.5f}"] + [f"{column[k]:.5f}" for column in columns])


def oscillator_noise(folder, spec, band, vctrl):
    """Phase noise of the ring at one band and vctrl, at the corner of spec."""
    try:
        return _oscillator_noise(folder, spec, int(band), float(vctrl))
    except (traces.MeasureError, ValueError, OSError) as problem:
        raise MeasureError(f"oscillator noise: {problem}") from problem


def _oscillator_noise(folder, spec, band, vctrl):
    # CPU is counted deck by deck and for this thread alone, so that a bench running
    # other work beside this one is not charged to it.
    start = time.thread_time()
    corner_name = spec["name"]
    # The decks get a folder of their own, so that the header and cell files that
    # the preamble writes never replace those of a bench that calls this one.
    run_folder = os.path.abspath(folder)
    folder = os.path.join(run_folder, "oscnoise")
    os.makedirs(folder, exist_ok=True)
    setup = read_cell(folder, corner_name)
    _, devices, _ = setup
    noisy = {name: device for name, device in devices.items() if device[0] in "nr"}

    nring = vco.settled_nring(folder, corner_name, "bias")
    with open(os.path.join(folder, "bias", "bias.log")) as log:
        bias_cpu = vco.deck_usage(log.read())["seconds"]
    print(f"# bias: nring {nring:.6f} V after its power-up")
    guess = 1 / (vco.estimate_ghz(band, corner_name) * 1e9)
    ring = unkicked_ring(folder, setup, band, vctrl, nring, spec["vdd"], guess)
    spectra, farads, frozen_cpu = frozen_noise(folder, setup, band, ring, noisy)
    print(f"# frozen decks: {frozen_cpu:.2f} s of CPU for {PHASES}")
    correlation = mirror_correlation(spectra[0], noisy)
    print(f"# mirror noise into the two rails correlated at |rho| >= {correlation:.4f}")
    q_max = farads * ring["swing"]
    print(f"# {KICKED[0]}: {farads * 1e15:.2f} fF held, swing {ring['swing']:.4f} V, "
          f"q_max {q_max * 1e15:.2f} fC")

    kicked, injected_hertz, kick_cpu = kicked_ring(folder, setup, band, vctrl, nring, ring,
                                                   q_max)
    fits = isf_summary(kicked, q_max)
    for node, fit in fits.items():
        if abs(fit["ratio"] - 1) > PROPORTION_LIMIT:
            raise MeasureError(f"{node}: {100 * KICK_SHARES[1]:g}% kicks give {fit['ratio']:.4f} "
                               f"of the {100 * KICK_SHARES[0]:g}% kicks' shift per charge")
        amps = INJECTION_AMPS[node]
        injected = injection_sensitivity(injected_hertz[(node, True)],
                                         injected_hertz[(node, False)], amps)
        if node in RAIL_SIGNS and injected * RAIL_SIGNS[node] <= 0:
            raise MeasureError(f"current into {node} moves the ring the wrong way: an injection "
                               "or kick source is reversed")
        difference = check_agreement(float(fit["coefficients"][0]), injected)
        print(f"# {node}: DC term {fit['dc']:+.4f} from kicks, {injected * q_max:+.4f} from "
              f"{amps * 1e6:g} uA injected ({100 * difference:+.1f}%)")

    phases = [phase for _, phase, _, _ in ring["frozen"]]
    weights = circular_weights(phases)
    thermal, flicker, names = combine(spectra, noisy, fits, ring["delays"], phases)
    dbc, white, slow = phase_noise(OFFSETS, weights, thermal, flicker)
    corner = corner_frequency(OFFSETS, white, slow)
    at = int(np.argmin(np.abs(OFFSETS - FOM_OFFSET)))
    f0 = 1 / ring["period"]
    fom = figure_of_merit(float(dbc[at]), FOM_OFFSET, f0, ring["watts"])
    print(f"# thermal part at 1 MHz: {describe_shares(names, thermal[:, :, at] ** 2, weights)}")
    print(f"# flicker part at 1 MHz: {describe_shares(names, flicker[:, :, at], weights, True)}")

    path = os.path.join(run_folder, "osc_noise.csv")
    write_curve(path, OFFSETS, dbc)
    write_isf(os.path.join(run_folder, "isf.csv"), fits, q_max)
    python_cpu = time.thread_time() - start
    cpu = bias_cpu + ring["cpu"] + frozen_cpu + kick_cpu + python_cpu
    print(f"# oscillator noise at {corner_name}, band {band}, vctrl {vctrl:.4f} V: "
          f"{f0 / 1e9:.4f} GHz, {ring['watts'] * 1e3:.4f} mW, L(1 MHz) {dbc[at]:.2f} dBc/Hz, "
          f"1/f3 corner {corner / 1e3:.1f} kHz, FoM {fom:.2f} dB; CPU {cpu:.1f} s (bias "
          f"{bias_cpu:.1f}, ring {ring['cpu']:.1f}, frozen {frozen_cpu:.1f}, kicks {kick_cpu:.1f}, "
          f"Python {python_cpu:.1f})")
    return {"offset_hz": [float(x) for x in OFFSETS], "dbc_per_hz": [float(x) for x in dbc],
            "corner_hz": corner, "fom_db": fom, "f0_hz": f0, "power_w": ring["watts"],
            "cpu_s": cpu, "csv": path,
            "isf": {node: {"dc": fit["dc"], "rms": fit["rms"]} for node, fit in fits.items()}}


# Standalone

def lock_point(corner_name, channel=18, model=MODEL):
    """Band and lock vctrl of a channel from the model's cold start on the committed
    parameter file of the corner."""
    params = os.path.join(spice.ROOT, "tests/cases/model", f"params_{corner_name}.txt")
    if not os.access(model, os.X_OK):
        raise spice.SimulationError(f"{model} is missing: build the model first")
    result = subprocess.run([model, "codes", params, "--channel", str(channel)],
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise spice.SimulationError(f"pllmodel codes exit {result.returncode}: "
                                    + result.stderr.strip()[-500:])
    values = {}
    for line in result.stdout.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "band" not in values or "vctrl_v" not in values:
        raise spice.SimulationError("pllmodel codes printed no band or vctrl_v")
    return int(values["band"]), values["vctrl_v"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="tt, ss or ff")
    parser.add_argument("--band", type=int, default=None)
    parser.add_argument("--vctrl", type=float, default=None)
    parser.add_argument("--folder", default=None)
    args = parser.parse_args()
    try:
        spec = spice.corner(args.corner)
        band, vctrl = args.band, args.vctrl
        if band is None or vctrl is None:
            band, vctrl = lock_point(spec["name"])
            print(f"# band {band}, vctrl {vctrl:.6f} V: lock of n = 18 after the model's cold "
                  f"start on tests/cases/model/params_{spec['name']}.txt")
        folder = args.folder or os.path.join(spice.ROOT, "build/bench/oscnoise", spec["name"])
        result = oscillator_noise(folder, spec, band, vctrl)
    except spice.SimulationError as problem:
        print(f"# oscillator noise failed: {problem}", file=sys.stderr)
        sys.exit(1)
    at = result["offset_hz"].index(min(result["offset_hz"], key=lambda x: abs(x - FOM_OFFSET)))
    print(f"osc_corner_hz = {result['corner_hz']:.4e}")
    print(f"osc_l1mhz_dbc = {result['dbc_per_hz'][at]:.2f}")
    print(f"osc_fom_db = {result['fom_db']:.2f}")
    print(f"# {result['csv']}; cpu_s {result['cpu_s']:.1f}")


if __name__ == "__main__":
    main()
