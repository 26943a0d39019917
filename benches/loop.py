#!/usr/bin/env python3
"""Closed-loop bench: settling run and ten transistor cycles at one corner."""

import argparse
import json
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure  # noqa: E402
import spice  # noqa: E402
from behavioural import modulator  # noqa: E402

# The channel is n = 18, K = 125, M = 1000 (ratio 18.5625). Its bit stream repeats every
# 32 cycles from the third, so each drift window holds whole periods of the dither and
# the part of it that the loop tracks cancels. With K = 77 that part moves 32-cycle
# means by 2 to 3 ps rms.
N = 18
K = 125
M = 1000
REF_PERIOD = 4e-9
EDGE = 20e-12
ICP_CODE = 16
CTRIM_CODE = 3
VSEL_CODE = 1
WINDOW = (0.20, 0.45)

SETTLING_CYCLES = 300
START_LATE = 150e-12
DRIFT_WINDOW = 32

TRANSISTOR_CYCLES = 10
STEP_AFTER = 2
PHASE_STEP = 30e-12
ERROR_THRESHOLD = 5e-12

MAX_STEP_SETTLING = 2e-12
MAX_STEP_TRANSISTOR = 1e-12
FIRST_EDGE_STOP = 5.5e-9
RELEASE_TRANSISTOR = 0.2e-9
DIVIDER_RAMP = 50e-12
PUMP_ENABLE = 0.5e-9
KIT_PAIR_DELAY = 20e-12

COARSE_BANDS = (3, 8, 13)
FIT_OFFSETS = (-0.06, -0.025, 0.0, 0.025, 0.06)
OSCILLATOR_STOP = 1.8e-9
OSCILLATOR_SETTLE = 0.6e-9
FIT_STOP = 4.5e-9
FIT_SETTLE = 1.5e-9
CYCLE_SETTLED = 1e-9

FILTER_PORTS = ["in", "out", "ctrim0", "ctrim1", "ctrim2", "ctrim3", "vss"]
STANDIN_NAMES = {"pfd": "pfd", "pump": "chargepump", "filter": "loopfilter", "bias": "bias"}

STANDINS = os.path.join(spice.ROOT, "benches/behavioural/standins.sp")
OSCILLATOR_DIVIDER = os.path.join(spice.ROOT, "benches/behavioural/oscillator_divider.sp")
KIT_INVERTER = "INVx1_ASAP7_75t_R"
KIT_DRIVER = "INVx2_ASAP7_75t_R"


def mean_ratio():
    return modulator.mean_ratio(N, K, M)


def modulator_build():
    return os.path.join(spice.ROOT, "build/rtl", f"modulator_n{N}_k{K}_m{M}.vvp")


# deck pieces

def _code_sources(prefix, code, width):
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {{vdd*{(code >> bit) & 1}}}\n"
                   for bit in range(width))


def _controls(band, enable=0.0):
    """Static codes; the pump code steps from 0 at enable, as when the loop is closed."""
    if enable:
        step = f"PWL(0 0 {enable:.6e} 0 {enable + EDGE:.6e} {{vdd}})"
        lines = "".join(f"Vicp{bit} icp{bit} 0 {step if (ICP_CODE >> bit) & 1 else 0}\n"
                        for bit in range(5))
    else:
        lines = _code_sources("icp", ICP_CODE, 5)
    lines += _code_sources("ctrim", CTRIM_CODE, 4)
    lines += _code_sources("vsel", VSEL_CODE, 3) + "Vpreset preset 0 0\nVforce force 0 0\n"
    if band is not None:
        lines += _code_sources("band", band, 4)
    return lines


def _buffered(name, source, node, driver=KIT_DRIVER):
    """A bench source into a block input through 1 kOhm, 5 fF and two kit inverters."""
    return (f"R{name}_source {source} {name}_a 1k\n"
            f"C{name}_source {name}_a 0 5f\n"
            f"X{name}_inverter 0 vdd_bench {name}_a {name}_b {KIT_INVERTER}\n"
            f"X{name}_driver 0 vdd_bench {name}_b {node} {driver}\n")


def _modulator(clock, vvp, release):
    """Modulator by d_cosim, clocked by the divider output, p through kit inverters."""
    if not os.path.exists(vvp):
        raise spice.SimulationError(f"{vvp} is missing: build the modulator first")
    lines = [f"Vrelease release 0 PWL(0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}})",
             f"Amodulator_in [{clock} release] [modulator_clock modulator_reset_n] logic_in",
             "Amodulator [modulator_clock modulator_reset_n] [b_d p3_d p2_d p1_d p0_d] modulator",
             "Ap_out [p3_d p2_d p1_d p0_d] [p3_source p2_source p1_source p0_source] logic_out",
             f".model modulator d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=100p",
             ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             ".model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p"]
    text = "\n".join(lines) + "\n"
    for bit in range(4):
        text += _buffered(f"p{bit}", f"p{bit}_source", f"p{bit}", KIT_INVERTER)
    return text


def _divider_supply(node):
    """Divider supply that rises only after the operating point."""
    # The divider's dynamic and bistable nodes defeat the operating point.
    return f"Vdd_div {node} 0 PWL(0 0 {DIVIDER_RAMP:.3e} {{vdd}})\n"


def _reference_pulse(first_edge):
    """Reference source whose buffered rising edges start at first_edge."""
    # the kit pair keeps the sense, so the source rises with the reference
    start = first_edge - EDGE / 2
    return (f"Vref_source ref_source 0 PULSE(0 {{vdd}} {start:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})\n")


def _reference_pwl(edges):
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, "{vdd}"),
                   (edge + REF_PERIOD / 2 - EDGE / 2, "{vdd}"),
                   (edge + REF_PERIOD / 2 + EDGE / 2, 0.0)]
    body = " ".join(f"{t:.6e} {v}" for t, v in points)
    return f"Vref_source ref_source 0 PWL({body})\n"


# settling run

def fit_polynomial(volts, hertz, around):
    """Cubic (or lower) least-squares fit of frequency against vctrl about a point."""
    volts = numpy.asarray(volts, dtype=float)
    hertz = numpy.asarray(hertz, dtype=float)
    degree = min(3, len(volts) - 1)
    coefficients = numpy.polyfit(volts - around, hertz, degree)[::-1]
    return list(coefficients) + [0.0] * (4 - len(coefficients))


def settling_deck(folder, corner_name, table, divider_delay, standins=()):
    """Transistor detector, pump, filter and bias around the fitted oscillator and divider."""
    lock_volts = table["lock_volts"]
    f0, k1, k2, k3 = fit_polynomial(table["volts"], table["hertz"], lock_volts)
    lead = divider_delay * f0
    first_threshold = 4.5
    # both sources go through the same kit pair, so their delays cancel
    first_div = (first_threshold + lead) / f0
    release = first_div / 2
    first_ref = first_div + START_LATE
    stop = first_ref + (SETTLING_CYCLES + 0.5) * REF_PERIOD

    cells = {name: (f"{name}_standin" if name in standins else name)
             for name in ("pfd", "chargepump", "loopfilter", "bias")}
    deck = [f"* loop settling run, {corner_name}", spice.preamble(folder, corner_name),
            f".include {OSCILLATOR_DIVIDER}"]
    if standins:
        deck.append(f".include {STANDINS}")
    deck.append("Vdd vdd 0 {vdd}\nVdd_bench vdd_bench 0 {vdd}\n" + _controls(None))
    deck.append(_reference_pulse(first_ref) + _buffered("ref", "ref_source", "ref"))
    deck.append(f"""Xpfd ref div up upb dn dnb vdd 0 {cells['pfd']}
Xpump up upb dn dnb preset force icp0 icp1 icp2 icp3 icp4 nbias pbias vpre cpout vdd 0 {cells['chargepump']}
Xfilter cpout vctrl ctrim0 ctrim1 ctrim2 ctrim3 0 {cells['loopfilter']}
Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd 0 {cells['bias']}
Xoscillator vctrl p0 p1 p2 p3 div_source vdd 0 oscillator_divider
+ f0={f0:.9e} v0={lock_volts:.6f} k1={k1:.6e} k2={k2:.6e} k3={k3:.6e} lead={lead:.6f}
""")
    deck.append("".join(f"Cp{bit}_load p{bit} 0 1f\n" for bit in range(4)))
    deck.append(_buffered("div", "div_source", "div"))
    deck.append(_modulator("div", modulator_build(), release))
    deck.append(f""".ic v(vctrl)={lock_volts:.6f} v(cpout)={lock_volts:.6f}
+ v(xoscillator.phase)=0 v(xoscillator.sigma)={first_threshold} v(xoscillator.mu)={first_threshold}
+ v(xoscillator.out)=0
.nodeset v(up)=0 v(upb)={{vdd}} v(dn)=0 v(dnb)={{vdd}}
.option method=trap noinit norefvalue
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ref) v(div) v(vctrl) v(xoscillator.phase)
tran 1p {stop:.6e} 0 {MAX_STEP_SETTLING:.3e}
wrdata settling.txt v(ref) v(div) v(vctrl) v(xoscillator.phase)
eprvcd b_d modulator_clock > settling.vcd
rusage all
echo settling_done = 1
.endc
.end
""")
    return "\n".join(deck), {"first_ref": first_ref, "stop": stop, "f0": f0, "lead": lead}


def settling_figures(folder, plan, vdd):
    wave = loopmeasure.read_table(os.path.join(folder, "settling.txt"),
                                  ["time", "v(ref)", "v(div)", "v(vctrl)", "v(xoscillator.phase)"])
    times = wave["time"]
    if times[-1] < plan["stop"] * 0.999:
        raise spice.SimulationError(f"{folder}: settling run ended at {times[-1]}")
    events = loopmeasure.read_vcd(os.path.join(folder, "settling.vcd"), ["b_d", "modulator_clock"])

    ref_edges = loopmeasure.rising_edges(times, wave["v(ref)"], vdd / 2, vdd / 4)
    div_edges = loopmeasure.rising_edges(times, wave["v(div)"], vdd / 2, vdd / 4)
    errors, partners = loopmeasure.phase_errors(ref_edges, div_edges, REF_PERIOD)
    paired = div_edges[partners]

    # oscillator cycles in each divider cycle, from the phase at its edges
    phase = numpy.interp(paired, times, wave["v(xoscillator.phase)"])
    counts = numpy.rint(numpy.diff(phase)).astype(int)
    if numpy.max(numpy.abs(numpy.diff(phase) - counts)) > 0.05:
        raise loopmeasure.MeasureError("the divider phase is not a whole count of cycles")
    bits = [loopmeasure.level_at(*events["b_d"], edge + CYCLE_SETTLED) for edge in paired[:-1]]
    commanded = [N + bit for bit in bits]
    mismatched = loopmeasure.count_errors(counts, commanded)
    if mismatched:
        raise loopmeasure.MeasureError(f"{mismatched} settling cycles miss their commanded count")
    expected = modulator.bits(K, M, len(bits) + 8)
    if not _is_run_of(bits, expected):
        raise loopmeasure.MeasureError("modulator bits differ from the bit-exact model")

    quantization = loopmeasure.quantization_phase(counts, mean_ratio(), REF_PERIOD / mean_ratio())
    corrected = errors - quantization
    return {"errors": errors, "corrected": corrected, "counts": counts, "times": times,
            "vctrl": wave["v(vctrl)"], "ref_edges": ref_edges}


def _is_run_of(bits, expected):
    """True when bits appear in the model stream, starting within its first few clocks."""
    size = len(bits)
    return any(list(expected[start:start + size]) == list(bits)
               for start in range(len(expected) - size + 1))


def analysis_seconds(log):
    match = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", log)
    if not match:
        raise spice.SimulationError("ngspice printed no analysis time")
    return float(match[-1])


# oscillator characterisation

def oscillator_deck(folder, corner_name, points, stop, name):
    """Oscillator, both buffers and the divider (ratio n) for each (band, vctrl) point."""
    deck = [f"* loop oscillator points, {corner_name}", spice.preamble(folder, corner_name),
            "Vdd vdd 0 {vdd}\nVdd_bench vdd_bench 0 {vdd}\n" + _controls(None)]
    deck.append(_code_sources("p", N - 16, 4) + _divider_supply("vdd_div"))
    deck.append("Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd 0 bias\n")
    for band in sorted({band for band, _ in points}):
        deck.append("".join(f"Vband{band}_{bit} band{band}_{bit} 0 {{vdd*{(band >> bit) & 1}}}\n"
                            for bit in range(4)))
    kicks = []
    saves = []
    for index, (band, volts) in enumerate(points):
        bits = " ".join(f"band{band}_{bit}" for bit in range(4))
        deck.append(f"""Vvctrl{index} vctrl{index} 0 {volts:.6f}
Xvco{index} vctrl{index} {bits} nring outp{index} outn{index} vdd 0 vco
Xbuffer_out{index} outp{index} outn{index} clk_out{index} vdd 0 outbuf
Cclk_out{index} clk_out{index} 0 20f
Xbuffer_div{index} outp{index} outn{index} divclk{index} vdd 0 outbuf
Xdivider{index} divclk{index} p0 p1 p2 p3 div{index} vdd_div 0 divider
Xdiv_load{index} 0 vdd_div div{index} div_load{index} {KIT_INVERTER}
Cdiv_load{index} div_load{index} 0 1f
""")
        kicks.append(f"v(xvco{index}.ring1p)={{vdd}} v(xvco{index}.ring1n)=0")
        saves += [f"v(clk_out{index})", f"v(divclk{index})", f"v(div{index})"]
        saves += [f"v(xdivider{index}.clk{cell})" for cell in range(1, 5)]
    deck.append(f""".ic {' '.join(kicks)}
.option method=trap noinit norefvalue
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {' '.join(saves)}
tran 0.5p {stop:.4e} 0 1p
wrdata {name}.txt {' '.join(saves)}
rusage all
echo {name}_done = 1
.endc
.end
""")
    return "\n".join(deck), ["time"] + saves


def measure_points(folder, corner_name, points, name, stop, settle):
    """Frequency after settle and divider delay of each (band, vctrl) point."""
    vdd = spice.corner(corner_name)["vdd"]
    deck, columns = oscillator_deck(folder, corner_name, points, stop, name)
    _, log = spice.run(folder, name, deck, expect=[f"{name}_done"])
    wave = loopmeasure.read_table(os.path.join(folder, f"{name}.txt"), columns)
    times = wave["time"]
    if times[-1] < stop * 0.999:
        raise spice.SimulationError(f"{folder}: {name} ended at {times[-1]}")

    def edges(column, rising=True):
        values = wave[column] if rising else vdd - wave[column]
        return loopmeasure.rising_edges(times, values, vdd / 2, vdd / 4)

    results = []
    for index in range(len(points)):
        result = {"hertz": loopmeasure.frequency(edges(f"v(clk_out{index})"), settle)}
        out = edges(f"v(div{index})")
        out = out[out >= OSCILLATOR_SETTLE]
        if len(out):
            stages = []
            for cell in range(1, 5):
                column = f"v(xdivider{index}.clk{cell})"
                stages.append(numpy.sort(numpy.concatenate((edges(column), edges(column, False)))))
            result["delay"] = loopmeasure.ripple_delay(out[-1], stages,
                                                       edges(f"v(divclk{index})"))
        results.append(result)
    return results, analysis_seconds(log)


def characterise(folder, corner_name, log):
    """Pick the band for the channel and fit the oscillator about its lock point."""
    target = mean_ratio() / REF_PERIOD
    seconds = 0.0

    coarse, used = measure_points(folder, corner_name,
                                  [(band, sum(WINDOW) / 2) for band in COARSE_BANDS], "coarse",
                                  OSCILLATOR_STOP, OSCILLATOR_SETTLE)
    seconds += used
    middle = numpy.array([result["hertz"] for result in coarse])
    if not numpy.all(numpy.diff(middle) < 0):
        raise loopmeasure.MeasureError("band frequencies do not fall with the band code")
    guess = numpy.interp(-numpy.log(target), -numpy.log(middle), COARSE_BANDS)
    candidates = sorted({min(15, max(0, int(numpy.floor(guess)) + step)) for step in (0, 1)})

    window_volts = (WINDOW[0], sum(WINDOW) / 2, WINDOW[1])
    points = [(band, volts) for band in candidates for volts in window_volts]
    window, used = measure_points(folder, corner_name, points, "window", OSCILLATOR_STOP,
                                  OSCILLATOR_SETTLE)
    seconds += used
    measured = {band: (list(window_volts),
                       [window[candidates.index(band) * 3 + k]["hertz"] for k in range(3)])
                for band in candidates}
    band, lock_volts, margin = loopmeasure.choose_band(measured, target, WINDOW)
    for candidate in candidates:
        low, _, high = measured[candidate][1]
        log(f"# band {candidate}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the window")
    log(f"# band {band} chosen, lock vctrl {lock_volts:.4f} V, margin {margin * 1e3:.0f} mV")

    # The ring is still settling by 0.1% at 2 ns, so the table comes from one longer run.
    fit_volts = [lock_volts + offset for offset in FIT_OFFSETS]
    fit, used = measure_points(folder, corner_name, [(band, volts) for volts in fit_volts], "fit",
                               FIT_STOP, FIT_SETTLE)
    seconds += used
    table = {"band": band, "volts": fit_volts, "hertz": [result["hertz"] for result in fit]}
    table["lock_volts"] = loopmeasure.fitted_lock(table["volts"], table["hertz"], target)
    if any("delay" not in result for result in fit):
        raise loopmeasure.MeasureError("a fitted point gave no divider edge")
    table["delay"] = float(numpy.median([result["delay"] for result in fit]))
    log("# fitted oscillator: " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz"
                                            for v, f in zip(table["volts"], table["hertz"])))
    log(f"# divider delay {table['delay'] * 1e12:.1f} ps, lock vctrl {table['lock_volts']:.4f} V")
    return table, seconds


# ten cycles on transistors

def filter_capacitors(folder, corner_name):
    """Capacitors of the loop filter as (node, node, farads), nodes as seen from the top."""
    params = dict(spice.corner(corner_name)["params"])
    ports = {"in": "xpll.cpout", "out": "xpll.vctrl", "vss": "0",
             "ctrim0": "ctrim0", "ctrim1": "ctrim1", "ctrim2": "ctrim2", "ctrim3": "ctrim3"}
    path = os.environ.get("SIGNOFF_NETLIST") or os.path.join(folder, "cells.local.spice")
    with open(path) as netlist:
        text = netlist.read()
    found = re.search(r"^\.subckt\s+loopfilter\s+(.*?)^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise loopmeasure.MeasureError(f"{path}: no loopfilter subcircuit")
    header, _, body = found.group(1).partition("\n")
    if [word.lower() for word in header.split()] != FILTER_PORTS:
        raise loopmeasure.MeasureError(f"{path}: loopfilter ports are {header.split()}")
    capacitors = []
    for line in body.splitlines():
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise loopmeasure.MeasureError(f"{path}: unreadable capacitor {line.strip()}")
        value = loopmeasure.capacitor_value(" ".join(words[3:]).split("$")[0], params)
        nodes = [ports.get(node.lower(), f"xpll.xfilter.{node.lower()}") for node in words[1:3]]
        capacitors.append((nodes[0], nodes[1], value))
    if not capacitors:
        raise loopmeasure.MeasureError(f"{path}: loopfilter has no capacitors")
    return capacitors


def transistor_deck(folder, corner_name, table, ref_edges, stop, name, capacitors, enable):
    """The whole analog top on transistors, modulator by d_cosim, started at the lock vctrl."""
    lock_volts = table["lock_volts"]
    deck = [f"* loop transistor cycles, {corner_name}", spice.preamble(folder, corner_name)]
    deck.append("Vdd vdd 0 {vdd}\nVdd_bench vdd_bench 0 {vdd}\n"
                + _controls(table["band"], enable))
    deck.append(_divider_supply("vdd_div"))
    if ref_edges:
        deck.append(_reference_pwl(ref_edges))
    else:
        deck.append("Vref_source ref_source 0 0\n")
    deck.append(_buffered("ref", "ref_source", "ref"))
    deck.append("""Xpll ref p0 p1 p2 p3 band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4
+ ctrim0 ctrim1 ctrim2 ctrim3 vsel0 vsel1 vsel2 preset force div clk_out vdd vdd_div 0 pll_core
Cclk_out clk_out 0 20f
""")
    # the logic takes the divider output through a kit inverter of its own
    deck.append(f"Xlogic_clock 0 vdd_bench div div_logic {KIT_INVERTER}\n"
                "Clogic_clock div_logic 0 1f\n")
    deck.append(_modulator("div", modulator_build(), RELEASE_TRANSISTOR))
    nodes = sorted({node for a, b, _ in capacitors for node in (a, b) if node != "0"})
    saves = ["v(ref)", "v(div)", "v(xpll.divclk)", "v(xpll.vctrl)", "i(vdd)", "i(vdd_div)"]
    saves += [f"v({node})" for node in nodes if f"v({node})" not in saves]
    deck.append(f""".ic v(xpll.vctrl)={lock_volts:.6f} v(xpll.cpout)={lock_volts:.6f}
+ v(xpll.xvco.ring1p)={{vdd}} v(xpll.xvco.ring1n)=0
.nodeset v(xpll.up)=0 v(xpll.upb)={{vdd}} v(xpll.dn)=0 v(xpll.dnb)={{vdd}}
.option method=trap noinit norefvalue
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {' '.join(saves)}
tran 0.5p {stop:.6e} 0 {MAX_STEP_TRANSISTOR:.3e}
wrdata {name}.txt {' '.join(saves)}
eprvcd b_d modulator_clock > {name}.vcd
rusage all
echo {name}_done = 1
.endc
.end
""")
    return "\n".join(deck), ["time"] + saves


def transistor_run(folder, corner_name, table):
    """Ten reference cycles on transistors, started in lock, with a phase step."""
    vdd = spice.corner(corner_name)["vdd"]

    # First divider edge, with the reference held low. The divider can give an edge
    # while its supply comes up, which leaves the detector pumping down until the first
    # reference edge, so the pump code stays 0 until just after it, as the logic keeps
    # it until the loop is closed.
    deck, columns = transistor_deck(folder, corner_name, table, [], FIRST_EDGE_STOP,
                                    "first_edge", [], 2 * FIRST_EDGE_STOP)
    _, first_log = spice.run(folder, "first_edge", deck, expect=["first_edge_done"])
    wave = loopmeasure.read_table(os.path.join(folder, "first_edge.txt"), columns)
    edges = loopmeasure.rising_edges(wave["time"], wave["v(div)"], vdd / 2, vdd / 4)
    edges = edges[edges > RELEASE_TRANSISTOR + 2 * EDGE]
    if len(edges) == 0:
        raise loopmeasure.MeasureError("the divider gave no edge in the first run")
    first = edges[0]
    seconds = analysis_seconds(first_log)

    capacitors = filter_capacitors(folder, corner_name)
    ref_edges = [first - KIT_PAIR_DELAY + k * REF_PERIOD + (PHASE_STEP if k > STEP_AFTER else 0)
                 for k in range(TRANSISTOR_CYCLES + 1)]
    stop = first + (TRANSISTOR_CYCLES + 0.6) * REF_PERIOD + PHASE_STEP
    deck, columns = transistor_deck(folder, corner_name, table, ref_edges, stop, "transistor",
                                    capacitors, first + PUMP_ENABLE)
    _, main_log = spice.run(folder, "transistor", deck, expect=["transistor_done"])
    main_seconds = analysis_seconds(main_log)
    result = transistor_figures(folder, columns, capacitors, table["delay"], first, stop, vdd)
    result["seconds"] = seconds + main_seconds
    result["per_cycle"] = main_seconds / (stop / REF_PERIOD)
    return result


def transistor_figures(folder, columns, capacitors, delay, first, stop, vdd):
    wave = loopmeasure.read_table(os.path.join(folder, "transistor.txt"), columns)
    times = wave["time"]
    if times[-1] < stop * 0.999:
        raise spice.SimulationError(f"{folder}: transistor run ended at {times[-1]}")
    events = loopmeasure.read_vcd(os.path.join(folder, "transistor.vcd"), ["b_d"])

    # edges while the divider supply comes up are left out
    ref = loopmeasure.rising_edges(times, wave["v(ref)"], vdd / 2, vdd / 4)
    div = loopmeasure.rising_edges(times, wave["v(div)"], vdd / 2, vdd / 4)
    div = div[div > first - 2 * EDGE]
    errors, partners = loopmeasure.phase_errors(ref, div, REF_PERIOD)
    paired = div[partners]
    if len(paired) != TRANSISTOR_CYCLES + 1:
        raise loopmeasure.MeasureError(f"{len(paired)} edge pairs in the transistor run")

    # oscillator edges counted on the buffered clock, one interval for each cycle
    clock = loopmeasure.rising_edges(times, wave["v(xpll.divclk)"], vdd / 2, vdd / 4)
    period = REF_PERIOD / mean_ratio()
    counts = loopmeasure.edge_counts(clock, paired - delay + period / 2)
    bits = [loopmeasure.level_at(*events["b_d"], edge + CYCLE_SETTLED) for edge in paired[:-1]]
    commanded = [N + bit for bit in bits]
    count_errors = loopmeasure.count_errors(counts, commanded)

    # net charge into the filter between the quiet points halfway between reference edges
    stored = numpy.zeros(len(times))
    for first_node, second_node, farads in capacitors:
        stored += farads * (_node(wave, first_node) - _node(wave, second_node))
    bounds = [edge - REF_PERIOD / 2 for edge in ref] + [ref[-1] + REF_PERIOD / 2]
    charges = numpy.diff(numpy.interp(bounds, times, stored))
    share = loopmeasure.correction_share(errors, charges, ERROR_THRESHOLD)

    power = (loopmeasure.average_power(times, wave["i(vdd)"], vdd, ref[0], ref[-1])
             + loopmeasure.average_power(times, wave["i(vdd_div)"], vdd, ref[0], ref[-1]))
    return {"errors": errors, "counts": counts, "commanded": commanded, "charges": charges,
            "count_errors": count_errors, "correction_sign": share, "power": power,
            "first": first}


def _node(wave, node):
    if node == "0":
        return 0.0
    return wave[f"v({node})"]


# figures

def settling(folder, corner_name, table, standins):
    deck, plan = settling_deck(folder, corner_name, table, table["delay"], standins)
    _, text = spice.run(folder, "settling", deck, expect=["settling_done"])
    result = settling_figures(folder, plan, spice.corner(corner_name)["vdd"])
    result["seconds"] = analysis_seconds(text)
    numpy.savetxt(os.path.join(folder, "settling_phase.csv"),
                  numpy.column_stack((result["errors"], result["corrected"])) * 1e12,
                  delimiter=",", header="raw_ps,corrected_ps", comments="")
    return result


def plot_lock(folder, path, corner_name):
    """Phase error of the settling run against reference cycle, raw and corrected."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    data = numpy.loadtxt(os.path.join(folder, "settling_phase.csv"), delimiter=",", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise loopmeasure.MeasureError("settling_phase.csv holds no phase series")
    cycles = numpy.arange(len(data))
    raw, corrected = data[:, 0], data[:, 1]
    # The running sum of the dither has its own mean, so the corrected curve is
    # moved onto the mean of the raw one over the second half of the run.
    half = len(data) // 2
    corrected = corrected + numpy.mean(raw[half:] - corrected[half:])
    figure, axes = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(cycles, raw, color="0.7", linewidth=0.8, label="raw")
    axes.plot(cycles, corrected, color="C0", linewidth=1.2,
              label="quantization phase taken out, on the raw mean")
    axes.set_xlabel("reference cycle")
    axes.set_ylabel("phase error (ps)")
    axes.set_title(f"Settling run, {corner_name}", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff outside signoff")
    parser.add_argument("--plot", metavar="PNG",
                        help="write the lock transient of the settling run")
    parser.add_argument("--only", choices=("settling", "transistor"),
                        help="run one of the two closed-loop runs")
    parser.add_argument("--folder", help="run folder (default: the bench folder of the corner)")
    parser.add_argument("--standins", default="",
                        help="blocks of the settling run to replace by behavioural stand-ins, "
                             "from pfd, chargepump, loopfilter and bias")
    args = parser.parse_args()
    standins = tuple(block for block in args.standins.split(",") if block)
    if not set(standins) <= set(STANDIN_NAMES.values()):
        parser.error(f"unknown stand-in among {args.standins}")
    if args.plot and args.only == "transistor":
        parser.error("--plot needs the settling run")
    spec = spice.corner(args.corner)
    name = spec["name"]
    folder = os.path.abspath(args.folder or spice.workdir("loop", args.corner))
    os.makedirs(folder, exist_ok=True)

    def log(line):
        print(line, flush=True)

    table, seconds = characterise(folder, args.corner, log)
    with open(os.path.join(folder, "oscillator.json"), "w") as record:
        json.dump(table, record, indent=1)
    log(f"# oscillator and divider measured on transistors in {seconds:.0f} s of CPU, {name}")

    if args.only != "transistor":
        result = settling(folder, args.corner, table, standins)
        drift = abs(loopmeasure.window_drift(result["corrected"], DRIFT_WINDOW))
        blocks = "/".join(block for block in ("pfd", "pump", "filter", "bias")
                          if STANDIN_NAMES[block] not in standins)
        run = f"settling run (behavioural oscillator and divider, transistor {blocks}), {name}"
        if standins:
            run += ", behavioural " + "/".join(standins)
        log(f"# lock_drift_ps from {run}")
        log(f"lock_drift_ps = {drift * 1e12:.3f}")
        log(f"# start_error_ps from {run}")
        log(f"start_error_ps = {abs(result['errors'][0]) * 1e12:.2f}")
        log(f"# cpu_settling_s from {run}")
        log(f"cpu_settling_s = {result['seconds']:.1f}")
        if args.plot:
            plot_lock(folder, args.plot, name)

    if args.only != "settling":
        result = transistor_run(folder, args.corner, table)
        run = f"transistor run (every analog block on transistors, modulator by d_cosim), {name}"
        log(f"# first divider edge at {result['first'] * 1e9:.3f} ns; phase errors "
            + " ".join(f"{error * 1e12:.1f}" for error in result["errors"]) + " ps")
        log("# counts " + " ".join(str(count) for count in result["counts"])
            + ", commanded " + " ".join(str(count) for count in result["commanded"]))
        for figure in ("count_errors", "correction_sign", "power_mw"):
            log(f"# {figure} from {run}")
        log(f"count_errors = {result['count_errors']}")
        log(f"correction_sign = {result['correction_sign']:.3f}")
        log(f"power_mw = {result['power'] * 1e3:.3f}")
        log(f"# cpu_transistor_s and cpu_ms_per_ref_cycle from {run}")
        log(f"cpu_transistor_s = {result['seconds']:.1f}")
        log(f"cpu_ms_per_ref_cycle = {result['per_cycle'] * 1e3:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loopmeasure.MeasureError, OSError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        sys.exit(1)
