#!/usr/bin/env python3
"""Closed-loop bench: settling run and ten transistor cycles at one corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import loopmeasure  # noqa: E402
import spice  # noqa: E402
from behavioural import modulator  # noqa: E402

# The channel is n = 18, K = 77, M = 1000 (ratio 18.5385). Its bit stream does not
# repeat within the run, so the drift windows hold no whole period of the dither.
N = 18
K = 77
M = 1000
REF_PERIOD = 4e-9
EDGE = 20e-12
VSEL_CODE = 1
WINDOW = (0.20, 0.45)

# Loop targets of the gain and RC calibrations
CROSSOVER = 5.3e6
PUMP_STEP_VOLTS = 2.5e-6 * 10e3
TRIM_LOW = 0.6
TRIM_STEP = 1.1 / 15
TRIM_RESET = 8

START_LATE = 150e-12
DRIFT_WINDOW = 32
DRIFT_MARGIN = 0.25
SETTLING_MIN_CYCLES = 3 * DRIFT_WINDOW
SETTLING_MAX_CYCLES = 300
MODEL_AVERAGE = 4

TRANSISTOR_CYCLES = 10
STEP_AFTER = 2
PHASE_STEP = 30e-12
ERROR_THRESHOLD = 5e-12

# Power-up. The bias block fails to start from a 10 ns supply ramp at ff. From a
# 30 ns ramp its pump side is within 0.1% by about 300 ns at ff, 380 ns at tt
# and 440 ns at ss, and nring by about 90 ns.
SUPPLY_RAMP = 30e-9
BIAS_SETTLED = 500e-9
RING_START = 150e-9
RING_RAMP = 1e-9
DIVIDER_RAMP = 50e-12

# Step control
# ngspice takes one maximum step for the whole run, so each deck carries a pilot
# node, a sine whose period shrinks near the detector and divider edges. Its
# truncation error holds the step near 0.14 of the period inside those windows
# and lets it grow to MAX_STEP between them.
DETECTOR_STEP = 2e-12
TRANSISTOR_STEP = 1e-12
PILOT_STEP_RATIO = 0.136
PILOT_SLOPE = 0.5
MAX_STEP = 200e-12

PUMP_ENABLE = 0.5e-9
KIT_PAIR_DELAY = 20e-12
SEEN_LATENCY = 2e-12

COARSE_BANDS = (3, 8, 13)
FIT_OFFSETS = (-0.04, 0.0, 0.04)
OSCILLATOR_RUN = 4.0e-9
OSCILLATOR_SETTLE = 1.5e-9
FIT_RUN = 4.5e-9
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

def _ramp(start=0.0, ramp=SUPPLY_RAMP, level="{vdd}"):
    if start > 0:
        return f"PWL(0 0 {start:.6e} 0 {start + ramp:.6e} {level})"
    return f"PWL(0 0 {ramp:.6e} {level})"


def _code_sources(prefix, code, width):
    """Static code bits, which follow the supply as the logic's outputs do."""
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {_ramp() if (code >> bit) & 1 else 0}\n"
                   for bit in range(width))


def _controls(codes, pump=True):
    """Code inputs of the analog top; with pump False the caller drives icp."""
    lines = _code_sources("icp", codes["icp"], 5) if pump else ""
    lines += _code_sources("ctrim", codes["ctrim"], 4)
    lines += _code_sources("vsel", codes["vsel"], 3) + "Vpreset preset 0 0\nVforce force 0 0\n"
    if codes.get("band") is not None:
        lines += _code_sources("band", codes["band"], 4)
    return lines


def _supplies():
    return f"Vdd vdd 0 {_ramp()}\nVdd_bench vdd_bench 0 {_ramp()}\n"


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
    lines = [f"Vrelease release 0 PWL(0 0 {release:.6e} 0 {release + EDGE:.6e} {{vdd}})",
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


def _reference_pulse(first_edge):
    """Reference source whose buffered rising edges start at first_edge."""
    # the kit pair keeps the sense, so the source rises with the reference
    start = first_edge - EDGE / 2
    return (f"Vref_source ref_source 0 PULSE(0 {{vdd}} {start:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})\n")


def _periodic_distance(centre, half_width):
    """Time from t to the nearest window centre + k*REF_PERIOD +- half_width, as a B expression."""
    scale = REF_PERIOD / (2 * math.pi)
    return (f"max({scale:.6e}*acos(cos({2 * math.pi / REF_PERIOD:.6e}*(time - {centre:.6e})))"
            f" - {half_width:.3e}, 0)")


def _pilot(distance, step):
    """Step-control pilot: steps near PILOT_STEP_RATIO of its period, which grows with distance."""
    period = step / PILOT_STEP_RATIO
    return (f"Bstep_distance step_distance 0 V={distance}\n"
            f"Bstep_phase 0 step_phase I={{1p/({period:.4e} + {PILOT_SLOPE}*v(step_distance))}}\n"
            "Cstep_phase step_phase 0 1p\n"
            "Bstep_pilot step_pilot 0 V={sin(6.2831853*v(step_phase))}\n"
            "Cstep_pilot step_pilot 0 1p\n")


def _ramp_distance(step):
    """Pilot distance that holds the step near step through the supply ramp."""
    # With large steps the kit models lose convergence while the supply is
    # still rising ("timestep too small").
    offset = 2 * (step - DETECTOR_STEP) / PILOT_STEP_RATIO
    return f"({offset:.4e} + 1000*max(time - {SUPPLY_RAMP + 2e-9:.6e}, 0))"


def _stop_time(stop):
    # a stop time off the 10 ps grid has ended runs with "timestep too small" on the last step
    return math.ceil(stop / 10e-12) * 10e-12


# settling run

def fit_polynomial(volts, hertz, around):
    """Cubic (or lower) least-squares fit of frequency against vctrl about a point."""
    volts = numpy.asarray(volts, dtype=float)
    hertz = numpy.asarray(hertz, dtype=float)
    degree = min(3, len(volts) - 1)
    coefficients = numpy.polyfit(volts - around, hertz, degree)[::-1]
    return list(coefficients) + [0.0] * (4 - len(coefficients))


def settling_deck(folder, corner_name, table, codes, cycles, standins=()):
    """Transistor detector, pump, filter and bias around the fitted oscillator and divider."""
    lock_volts = table["lock_volts"]
    f0, k1, k2, k3 = fit_polynomial(table["volts"], table["hertz"], lock_volts)
    lead = table["delay"] * f0
    first_threshold = 4.5

    # The oscillator is held until the bias block has settled. Both sources go
    # through the same kit pair, so their delays cancel.
    start = BIAS_SETTLED
    first_div = start + (first_threshold + lead) / f0
    release = start + (first_div - start) / 2
    first_ref = first_div + START_LATE
    enable = first_ref + PUMP_ENABLE
    stop = _stop_time(first_ref + (cycles + 0.5) * REF_PERIOD)

    cells = {name: (f"{name}_standin" if name in standins else name)
             for name in ("pfd", "chargepump", "loopfilter", "bias")}
    deck = [f"* loop settling run, {corner_name}", spice.preamble(folder, corner_name),
            f".include {OSCILLATOR_DIVIDER}"]
    if standins:
        deck.append(f".include {STANDINS}")
    deck.append(_supplies() + _controls(codes, pump=False))
    # the logic closes the loop by applying the pump code after the first reference edge
    deck.append("".join(f"Vicp{bit} icp{bit} 0 {_ramp(enable, EDGE) if (codes['icp'] >> bit) & 1 else 0}\n"
                        for bit in range(5)))
    deck.append(_reference_pulse(first_ref) + _buffered("ref", "ref_source", "ref"))
    trim = f" trim={codes['ctrim']}" if "loopfilter" in standins else ""
    deck.append(f"""Xpfd ref div up upb dn dnb vdd 0 {cells['pfd']}
Xpump up upb dn dnb preset force icp0 icp1 icp2 icp3 icp4 nbias pbias vpre cpout vdd 0 {cells['chargepump']}
Xfilter cpout vctrl ctrim0 ctrim1 ctrim2 ctrim3 0 {cells['loopfilter']}{trim}
Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd 0 {cells['bias']}
Xoscillator vctrl p0 p1 p2 p3 div_source vdd 0 oscillator_divider
+ f0={f0:.9e} v0={lock_volts:.6f} k1={k1:.6e} k2={k2:.6e} k3={k3:.6e} lead={lead:.6f} start={start:.6e}
""")
    deck.append("".join(f"Cp{bit}_load p{bit} 0 1f\n" for bit in range(4)))
    deck.append(_buffered("div", "div_source", "div"))
    deck.append(_modulator("div", modulator_build(), release))

    # Fine steps around the rising reference edges and the divider's own edges.
    # The falling reference edges come with the source's breakpoints.
    rising = _periodic_distance(first_ref + 75e-12, 125e-12)
    distance = (f"min(min({rising} + max({first_ref - 200e-12:.6e} - time, 0), "
                f"v(xoscillator.distance) + max({start:.6e} - time, 0)), {_ramp_distance(10e-12)})")
    deck.append(_pilot(distance, DETECTOR_STEP))

    deck.append(f""".ic v(vctrl)={lock_volts:.6f} v(cpout)={lock_volts:.6f} v(xfilter.c1top)={lock_volts:.6f}
+ v(xoscillator.phase)=0 v(xoscillator.sigma)={first_threshold} v(xoscillator.mu)={first_threshold}
+ v(xoscillator.out)=0
.option method=trap noinit norefvalue rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ref) v(div) v(vctrl) v(xoscillator.phase) v(nbias)
tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic
wrdata settling.txt v(ref) v(div) v(vctrl) v(xoscillator.phase) v(nbias)
eprvcd b_d modulator_clock > settling.vcd
rusage all
echo settling_done = 1
.endc
.end
""")
    return "\n".join(deck), {"first_ref": first_ref, "stop": stop, "f0": f0, "lead": lead,
                             "start": start}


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
    return {"errors": errors, "corrected": corrected, "counts": counts, "bits": bits,
            "ref_edges": ref_edges,
            "vctrl_start": float(numpy.interp(plan["first_ref"], times, wave["v(vctrl)"]))}


def _is_run_of(bits, expected):
    """True when bits appear in the model stream, starting within its first few clocks."""
    size = len(bits)
    return any(list(expected[start:start + size]) == list(bits)
               for start in range(len(expected) - size + 1))


# oscillator characterisation

def oscillator_deck(folder, corner_name, points, stop, name, divider=True):
    """Oscillator, both buffers and the divider (ratio n) for each (band, vctrl) point."""
    # The rings, buffers and dividers get their own supply, which ramps once the
    # bias block has settled. The table is then taken at the settled nring, and the
    # bias block's start costs little because no ring runs during it.
    deck = [f"* loop oscillator points, {corner_name}", spice.preamble(folder, corner_name),
            _supplies() + f"Vdd_ring vdd_ring 0 {_ramp(RING_START, RING_RAMP)}\n"
            + _controls({"icp": 0, "ctrim": TRIM_RESET, "vsel": VSEL_CODE})]
    divider_on = RING_START + RING_RAMP
    if divider:
        deck.append(f"Vdd_div vdd_div 0 {_ramp(divider_on, DIVIDER_RAMP)}\n")
        deck.append("".join(f"Vp{bit} p{bit} 0 "
                            f"{_ramp(divider_on, DIVIDER_RAMP) if ((N - 16) >> bit) & 1 else 0}\n"
                            for bit in range(4)))
    deck.append("Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd 0 bias\n")
    for band in sorted({band for band, _ in points}):
        deck.append("".join(f"Vband{band}_{bit} band{band}_{bit} 0 "
                            f"{_ramp() if (band >> bit) & 1 else 0}\n" for bit in range(4)))
    saves = []
    for index, (band, volts) in enumerate(points):
        bits = " ".join(f"band{band}_{bit}" for bit in range(4))
        deck.append(f"""Vvctrl{index} vctrl{index} 0 {_ramp(level=f"{volts:.6f}")}
Xvco{index} vctrl{index} {bits} nring outp{index} outn{index} vdd_ring 0 vco
Xbuffer_out{index} outp{index} outn{index} clk_out{index} vdd_ring 0 outbuf
Cclk_out{index} clk_out{index} 0 20f
Xbuffer_div{index} outp{index} outn{index} divclk{index} vdd_ring 0 outbuf
""")
        saves.append(f"v(clk_out{index})")
        if divider:
            deck.append(f"""Xdivider{index} divclk{index} p0 p1 p2 p3 div{index} vdd_div 0 divider
Xdiv_load{index} 0 vdd_div div{index} div_load{index} {KIT_INVERTER}
Cdiv_load{index} div_load{index} 0 1f
""")
            saves += [f"v(divclk{index})", f"v(div{index})"]
            saves += [f"v(xdivider{index}.clk{cell})" for cell in range(1, 5)]
        else:
            # the divider sits behind its own buffer, so a kit inverter stands for its input
            deck.append(f"Xdivider_input{index} 0 vdd_ring divclk{index} divclk_b{index} {KIT_INVERTER}\n")
    # The rings' start pulls on the bias block, which then fails to converge at a
    # 2 ps step, so the fine step holds from the ring supply ramp to the end.
    deck.append(_pilot(f"max({RING_START - 200e-12:.6e} - time, 0)", TRANSISTOR_STEP))
    deck.append(f""".option method=trap noinit norefvalue rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {' '.join(saves)}
tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e} uic
wrdata {name}.txt {' '.join(saves)}
rusage all
echo {name}_done = 1
.endc
.end
""")
    return "\n".join(deck), ["time"] + saves


def measure_points(folder, corner_name, points, name, run, settle, cpu, fit=False):
    """Frequency after settle and divider delay of each (band, vctrl) point."""
    vdd = spice.corner(corner_name)["vdd"]
    powered = RING_START + RING_RAMP
    stop = _stop_time(powered + run)
    deck, columns = oscillator_deck(folder, corner_name, points, stop, name, fit)
    cpu.run(folder, name, deck, [f"{name}_done"])
    wave = loopmeasure.read_table(os.path.join(folder, f"{name}.txt"), columns)
    times = wave["time"]
    if times[-1] < stop * 0.999:
        raise spice.SimulationError(f"{folder}: {name} ended at {times[-1]}")

    def edges(column, rising=True):
        values = wave[column] if rising else vdd - wave[column]
        return loopmeasure.rising_edges(times, values, vdd / 2, vdd / 4)

    results = []
    for index in range(len(points)):
        result = {"hertz": loopmeasure.settled_frequency(edges(f"v(clk_out{index})"),
                                                          powered + settle)}
        if not fit:
            results.append(result)
            continue
        out = edges(f"v(div{index})")
        # the divider gives one edge in about 4 ns, so any edge after its start will do
        out = out[out >= powered + 0.5e-9]
        if len(out):
            stages = []
            for cell in range(1, 5):
                column = f"v(xdivider{index}.clk{cell})"
                stages.append(numpy.sort(numpy.concatenate((edges(column), edges(column, False)))))
            result["delay"] = loopmeasure.ripple_delay(out[-1], stages,
                                                       edges(f"v(divclk{index})"))
        results.append(result)
    return results


def characterise(folder, corner_name, log, cpu):
    """Pick the band for the channel and fit the oscillator about its lock point."""
    target = mean_ratio() / REF_PERIOD

    coarse = measure_points(folder, corner_name,
                            [(band, sum(WINDOW) / 2) for band in COARSE_BANDS], "coarse",
                            OSCILLATOR_RUN, OSCILLATOR_SETTLE, cpu)
    middle = numpy.array([result["hertz"] for result in coarse])
    if not numpy.all(numpy.diff(middle) < 0):
        raise loopmeasure.MeasureError("band frequencies do not fall with the band code")
    guess = numpy.interp(-numpy.log(target), -numpy.log(middle), COARSE_BANDS)
    candidates = sorted({min(15, max(0, int(numpy.floor(guess)) + step)) for step in (0, 1)})

    window_volts = (WINDOW[0], sum(WINDOW) / 2, WINDOW[1])
    points = [(band, volts) for band in candidates for volts in window_volts]
    window = measure_points(folder, corner_name, points, "window", OSCILLATOR_RUN,
                            OSCILLATOR_SETTLE, cpu)
    measured = {band: (list(window_volts),
                       [window[candidates.index(band) * 3 + k]["hertz"] for k in range(3)])
                for band in candidates}
    band, lock_volts, margin = loopmeasure.choose_band(measured, target, WINDOW)
    for candidate in candidates:
        low, _, high = measured[candidate][1]
        log(f"# band {candidate}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the window")
    log(f"# band {band} chosen, lock vctrl {lock_volts:.4f} V, margin {margin * 1e3:.0f} mV")

    # After its supply ramp the ring recovers over several ns with nring, so every
    # frequency is the settled value of an exponential fit to its periods.
    fit_volts = [lock_volts + offset for offset in FIT_OFFSETS]
    fit = measure_points(folder, corner_name, [(band, volts) for volts in fit_volts], "fit",
                         FIT_RUN, FIT_SETTLE, cpu, fit=True)
    table = {"band": band, "volts": fit_volts, "hertz": [result["hertz"] for result in fit]}
    table["lock_volts"] = loopmeasure.fitted_lock(table["volts"], table["hertz"], target)
    table["kvco"] = loopmeasure.local_slope(table["volts"], table["hertz"], table["lock_volts"])
    if any("delay" not in result for result in fit):
        raise loopmeasure.MeasureError("a fitted point gave no divider edge")
    table["delay"] = float(numpy.median([result["delay"] for result in fit]))
    log("# fitted oscillator: " + ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz"
                                            for v, f in zip(table["volts"], table["hertz"])))
    log(f"# divider delay {table['delay'] * 1e12:.1f} ps, lock vctrl {table['lock_volts']:.4f} V, "
        f"Kvco {table['kvco'] / 1e9:.3f} GHz/V at lock")
    return table


# codes of the closed-loop runs

def loop_codes(spec, table, log):
    """Band, pump code, filter trim and preset level that the closed-loop runs use.

    The model's calibration is not wired in yet, so the codes follow the
    architecture's rules from this bench's own measurements: the band found
    above, the pump code that puts Icp*R1*Kvco/(2 pi N) at CROSSOVER, and the
    trim that brings R1*C1 back to nominal for the corner's passives."""
    ratio = mean_ratio()
    icp = pump_code(table["kvco"], ratio)
    ctrim = trim_code(spec["params"]["res_scale"], spec["params"]["cap_scale"])
    codes = {"band": table["band"], "icp": icp, "ctrim": ctrim, "vsel": VSEL_CODE,
             "source": "the bench's own rule (measured Kvco and the corner's passives), "
                       "not the model's calibration"}
    log(f"# codes band {codes['band']}, icp {icp}, ctrim {ctrim}, vsel {VSEL_CODE} "
        f"from {codes['source']}")
    return codes


def pump_code(kvco, ratio):
    """Pump code whose Icp*R1*Kvco/(2 pi N) is nearest CROSSOVER, within 1 to 31."""
    if not (kvco > 0 and ratio > 0 and math.isfinite(kvco)):
        raise loopmeasure.MeasureError(f"no pump code for Kvco {kvco} and ratio {ratio}")
    code = round(2 * math.pi * CROSSOVER * ratio / (PUMP_STEP_VOLTS * kvco))
    return min(31, max(1, code))


def trim_code(res_scale, cap_scale):
    """Trim code that brings R1*C1 nearest its nominal value, within 0 to 15."""
    if not (res_scale > 0 and cap_scale > 0):
        raise loopmeasure.MeasureError(f"no trim for res_scale {res_scale}, cap_scale {cap_scale}")
    code = round((1 / (res_scale * cap_scale) - TRIM_LOW) / TRIM_STEP)
    return min(15, max(0, code))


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


def transistor_deck(folder, corner_name, table, codes, capacitors, release, stop):
    """The whole analog top on transistors from a supply ramp, modulator by d_cosim."""
    lock_volts = table["lock_volts"]
    deck = [f"* loop transistor cycles, {corner_name}", spice.preamble(folder, corner_name)]
    deck.append(_supplies() + _controls(codes, pump=False))
    # the divider's dynamic and bistable nodes are brought up after the bias block
    deck.append(f"Vdd_div vdd_div 0 {_ramp(release - 2e-9, DIVIDER_RAMP)}\n")

    # Reference started from the first divider edge after the release
    # The run must start in lock, and the first divider edge after power-up can't
    # be known ahead, so bench nodes latch the time of the first rising edge after
    # the release (armed on div low, then seen, stamp in ns), and the reference
    # source, a smooth square wave through the kit pair, starts one period later.
    # The pump code is applied PUMP_ENABLE after the first reference edge, as the
    # logic does when it closes the loop.
    since = f"(time - {release:.6e} - v(stamp)*1e-9)"
    lead = REF_PERIOD - KIT_PAIR_DELAY - SEEN_LATENCY
    shift = (f"{PHASE_STEP:.3e}*0.5*(1 + tanh(({since} - {lead + (STEP_AFTER + 0.5) * REF_PERIOD:.6e})"
             f"/20p))")
    sharpness = 2 * math.pi * EDGE / (2.2 * REF_PERIOD)
    gate = f"0.5*(1 + tanh(({since} - {0.75 * REF_PERIOD:.6e})/10p))"
    enable = f"0.5*(1 + tanh(({since} - {lead + PUMP_ENABLE:.6e})/10p))"
    deck.append(f"""Barmed 0 armed I={{1p/2p*(1 - v(armed))*0.5*(1 + tanh(({{vdd/4}} - v(div))/0.01))
+ *0.5*(1 + tanh((time - {release:.6e})/5p))}}
Carmed armed 0 1p
Bseen 0 seen I={{1p/2p*(1 - v(seen))*v(armed)*0.5*(1 + tanh((v(div) - {{vdd/2}})/0.01))}}
Cseen seen 0 1p
Bstamp 0 stamp I={{1p*1e9*(1 - v(seen))*0.5*(1 + tanh((time - {release:.6e})/5p))}}
Cstamp stamp 0 1p
Bref_source ref_source 0 V={{vdd*0.5*(1 + tanh(sin({2 * math.pi / REF_PERIOD:.6e}*({since} - {lead:.6e}
+ - {shift}))/{sharpness:.4f}))*{gate}}}
""")
    deck.append("".join(f"Bicp{bit} icp{bit} 0 V={{vdd*{enable}}}\n" if (codes["icp"] >> bit) & 1
                        else f"Vicp{bit} icp{bit} 0 0\n" for bit in range(5)))
    deck.append(_buffered("ref", "ref_source", "ref"))
    deck.append("""Xpll ref p0 p1 p2 p3 band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4
+ ctrim0 ctrim1 ctrim2 ctrim3 vsel0 vsel1 vsel2 preset force div clk_out vdd vdd_div 0 pll_core
Cclk_out clk_out 0 20f
""")
    # the logic takes the divider output through a kit inverter of its own
    deck.append(f"Xlogic_clock 0 vdd_bench div div_logic {KIT_INVERTER}\n"
                "Clogic_clock div_logic 0 1f\n")
    deck.append(_modulator("div", modulator_build(), release))
    # the whole top needs the fine step through the supply ramp as well
    deck.append(_pilot(f"min(max({release - 3e-9:.6e} - time, 0), "
                       f"1000*max(time - {SUPPLY_RAMP + 10e-9:.6e}, 0))", TRANSISTOR_STEP))
    nodes = sorted({node for a, b, _ in capacitors for node in (a, b) if node != "0"})
    saves = ["v(ref)", "v(div)", "v(xpll.divclk)", "v(xpll.vctrl)", "i(vdd)", "i(vdd_div)"]
    saves += [f"v({node})" for node in nodes if f"v({node})" not in saves]
    deck.append(f""".ic v(xpll.vctrl)={lock_volts:.6f} v(xpll.cpout)={lock_volts:.6f}
+ v(xpll.xfilter.c1top)={lock_volts:.6f}
.option method=trap noinit norefvalue rshunt=1e10
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save {' '.join(saves)}
tran 0.5p {stop:.6e} 0 {MAX_STEP:.3e} uic
wrdata transistor.txt {' '.join(saves)}
eprvcd b_d modulator_clock > transistor.vcd
rusage all
echo transistor_done = 1
.endc
.end
""")
    return "\n".join(deck), ["time"] + saves


def transistor_run(folder, corner_name, table, codes, cpu):
    """Ten reference cycles on transistors, started in lock, with a phase step."""
    vdd = spice.corner(corner_name)["vdd"]
    spice.preamble(folder, corner_name)
    capacitors = filter_capacitors(folder, corner_name)
    release = BIAS_SETTLED
    # the first divider edge comes within one cycle of the release
    stop = _stop_time(release + (TRANSISTOR_CYCLES + 2.6) * REF_PERIOD + PHASE_STEP)
    deck, columns = transistor_deck(folder, corner_name, table, codes, capacitors, release, stop)
    cpu.run(folder, "transistor", deck, ["transistor_done"])
    result = transistor_figures(folder, columns, capacitors, table["delay"], release, stop, vdd)
    result["per_cycle"] = cpu.seconds["transistor"] / (TRANSISTOR_CYCLES + 2.6)
    return result


def transistor_figures(folder, columns, capacitors, delay, release, stop, vdd):
    wave = loopmeasure.read_table(os.path.join(folder, "transistor.txt"), columns)
    times = wave["time"]
    if times[-1] < stop * 0.999:
        raise spice.SimulationError(f"{folder}: transistor run ended at {times[-1]}")
    events = loopmeasure.read_vcd(os.path.join(folder, "transistor.vcd"), ["b_d"])

    # edges before the first reference edge are left out
    ref = loopmeasure.rising_edges(times, wave["v(ref)"], vdd / 2, vdd / 4)
    ref = ref[ref > release]
    if len(ref) < TRANSISTOR_CYCLES + 1:
        raise loopmeasure.MeasureError(f"{len(ref)} reference edges in the transistor run")
    ref = ref[:TRANSISTOR_CYCLES + 1]
    div = loopmeasure.rising_edges(times, wave["v(div)"], vdd / 2, vdd / 4)
    div = div[div > ref[0] - REF_PERIOD / 2]
    errors, partners = loopmeasure.phase_errors(ref, div, REF_PERIOD)
    paired = div[partners]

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
    # oscillator frequency over the cycles before the step
    frequency = sum(counts[:STEP_AFTER + 1]) / (paired[STEP_AFTER + 1] - paired[0])
    return {"errors": errors, "counts": counts, "commanded": commanded, "charges": charges,
            "count_errors": count_errors, "correction_sign": share, "power": power,
            "first": ref[0], "bits": bits, "frequency": frequency,
            "vctrl": float(numpy.interp(ref[0], times, wave["v(xpll.vctrl)"]))}


def _node(wave, node):
    if node == "0":
        return 0.0
    return wave[f"v({node})"]


# figures

class CpuLedger:
    """CPU seconds of every ngspice run, taken from the children's rusage."""

    def __init__(self, log):
        self.log = log
        self.seconds = {}

    def run(self, folder, name, deck, expect):
        before = os.times()
        try:
            _, text = spice.run(folder, name, deck, expect=expect)
        finally:
            after = os.times()
            used = (after.children_user - before.children_user
                    + after.children_system - before.children_system)
            self.seconds[name] = self.seconds.get(name, 0.0) + used
            self.log(f"# cpu_{name}_s = {used:.1f}")
        return text

    def total(self):
        return sum(self.seconds.values())


def settling_cycles(table, codes, spec):
    """Reference cycles that the settling run needs from its start error.

    A linear model of the loop, from the measured Kvco and the codes in use, gives
    the phase-error response to the START_LATE step. The run lasts until the change
    between two successive DRIFT_WINDOW means has fallen below DRIFT_MARGIN of the
    drift limit for good, plus those two windows."""
    params = spec["params"]
    scale = TRIM_LOW + TRIM_STEP * codes["ctrim"]
    response = loopmeasure.step_response(
        kvco=table["kvco"], current=2.5e-6 * codes["icp"] / params["res_scale"],
        ratio=mean_ratio(), r1=10e3 * params["res_scale"],
        c1=16e-12 * params["cap_scale"] * scale, c2=0.32e-12 * params["cap_scale"] * scale,
        r3=6e3 * params["res_scale"], c3=0.16e-12 * params["cap_scale"] * scale,
        step=START_LATE, period=REF_PERIOD, cycles=SETTLING_MAX_CYCLES)
    needed = loopmeasure.settled_length(response, DRIFT_WINDOW, DRIFT_MARGIN * 2e-12)
    return max(SETTLING_MIN_CYCLES, min(SETTLING_MAX_CYCLES, needed))


def settling(folder, corner_name, table, codes, cycles, standins, cpu):
    deck, plan = settling_deck(folder, corner_name, table, codes, cycles, standins)
    cpu.run(folder, "settling", deck, ["settling_done"])
    result = settling_figures(folder, plan, spice.corner(corner_name)["vdd"])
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


# model

MODEL = os.path.join(spice.ROOT, "build/model/pllmodel")


class ModelUnavailable(RuntimeError):
    pass


def model_trajectory(folder, parameters, name, codes, cycles, bits, options):
    """Phase error in seconds at each reference edge from `pllmodel trajectory`."""
    if not os.path.exists(MODEL):
        raise ModelUnavailable(f"{MODEL} is not built")
    if not parameters or not os.path.exists(parameters):
        raise ModelUnavailable(f"no model parameter file for this corner ({parameters})")
    bit_file = os.path.join(folder, f"{name}_bits.txt")
    with open(bit_file, "w") as out:
        # the model's divider runs one cycle past the last compared edge
        out.write("\n".join(str(bit) for bit in list(bits) + [bits[-1]] * 2) + "\n")
    output = os.path.join(folder, f"{name}_model.txt")
    command = [MODEL, "trajectory", parameters, "--channel", f"{N}:{K}", "--modulus", str(M),
               "--band", str(codes["band"]), "--icp", str(codes["icp"]),
               "--ctrim", str(codes["ctrim"]), "--cycles", str(cycles + 1), "--bits", bit_file,
               "--out", output]
    for key, value in options.items():
        command += [f"--{key}", f"{value:.9g}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise loopmeasure.MeasureError(f"pllmodel trajectory failed: {result.stderr.strip()}")
    rows = []
    with open(output) as table:
        for line in table:
            if line.startswith("#") or not line.strip():
                continue
            words = line.split()
            if len(words) != 4:
                raise loopmeasure.MeasureError(f"{output}: unreadable row {line.strip()}")
            rows.append(float(words[2]) * 1e-12)
    # the last reference edge of a model run has no divider edge after it
    if len(rows) < cycles + 1 or not numpy.all(numpy.isfinite(rows[:cycles])):
        raise loopmeasure.MeasureError(f"{output}: {len(rows)} rows for {cycles} cycles")
    return numpy.array(rows[:cycles])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff outside signoff")
    parser.add_argument("--plot", metavar="PNG",
                        help="write the lock transient of the settling run")
    parser.add_argument("--only", choices=("settling", "transistor"),
                        help="run one of the two closed-loop runs")
    parser.add_argument("--folder", help="run folder (default: the bench folder of the corner)")
    parser.add_argument("--model-parameters", metavar="FILE",
                        help="the corner's model parameter file (default: FOLDER/params.txt)")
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
    parameters = args.model_parameters or os.path.join(folder, "params.txt")

    def log(line):
        print(line, flush=True)

    cpu = CpuLedger(log)
    table = characterise(folder, args.corner, log, cpu)
    with open(os.path.join(folder, "oscillator.json"), "w") as record:
        json.dump(table, record, indent=1)
    log(f"# oscillator and divider measured on transistors in "
        f"{sum(cpu.seconds.values()):.0f} s of CPU, {name}")
    codes = loop_codes(spec, table, log)

    if args.only != "transistor":
        cycles = settling_cycles(table, codes, spec)
        log(f"# settling run of {cycles} reference cycles, from a linear model of the loop "
            f"at the codes in use")
        result = settling(folder, args.corner, table, codes, cycles, standins, cpu)
        blocks = "/".join(block for block in ("pfd", "pump", "filter", "bias")
                          if STANDIN_NAMES[block] not in standins)
        run = f"settling run (behavioural oscillator and divider, transistor {blocks}), {name}"
        if standins:
            run += ", behavioural " + "/".join(standins)
        log(f"# vctrl {result['vctrl_start']:.4f} V at the first reference edge, "
            f"{table['lock_volts']:.4f} V at lock")
        residual = result["corrected"]
        try:
            dither = model_trajectory(folder, parameters, "settling_dither", codes, len(residual),
                                      result["bits"], {"vctrl": table["lock_volts"]})
            residual = loopmeasure.lock_residual(result["corrected"], dither)
            log("# lock_drift_ps with the model's response to the same bits taken out")
        except ModelUnavailable as problem:
            log(f"# lock_drift_ps without the model's response to the dither taken out: {problem}")
        drift = abs(loopmeasure.window_drift(residual, DRIFT_WINDOW))
        log(f"# lock_drift_ps from {run}")
        log(f"lock_drift_ps = {drift * 1e12:.3f}")
        log(f"# start_error_ps from {run}")
        log(f"start_error_ps = {abs(result['errors'][0]) * 1e12:.2f}")
        try:
            model = model_trajectory(folder, parameters, "settling_step", codes, len(residual),
                                     result["bits"], {"vctrl": result["vctrl_start"],
                                                      "phase-error": result["errors"][0]})
            agreement = loopmeasure.model_error_pct(model, result["errors"], START_LATE,
                                                    MODEL_AVERAGE)
            log(f"# model_error_pct from the {run} against pllmodel trajectory")
            log(f"model_error_pct = {agreement:.2f}")
        except ModelUnavailable as problem:
            log(f"# model_error_pct of the settling run not measured: {problem}")
        log(f"# cpu_settling_s from {run}")
        log(f"cpu_settling_s = {cpu.seconds['settling']:.1f}")
        if args.plot:
            plot_lock(folder, args.plot, name)

    if args.only != "settling":
        result = transistor_run(folder, args.corner, table, codes, cpu)
        run = f"transistor run (every analog block on transistors, modulator by d_cosim), {name}"
        log(f"# first reference edge at {result['first'] * 1e9:.3f} ns; phase errors "
            + " ".join(f"{error * 1e12:.1f}" for error in result["errors"]) + " ps")
        log("# counts " + " ".join(str(count) for count in result["counts"])
            + ", commanded " + " ".join(str(count) for count in result["commanded"]))
        log(f"# oscillator {result['frequency'] / 1e9:.5f} GHz before the step, "
            f"vctrl {result['vctrl']:.4f} V")
        for figure in ("count_errors", "correction_sign", "power_mw"):
            log(f"# {figure} from {run}")
        log(f"count_errors = {result['count_errors']}")
        log(f"correction_sign = {result['correction_sign']:.3f}")
        log(f"power_mw = {result['power'] * 1e3:.3f}")
        try:
            model = model_trajectory(folder, parameters, "transistor_step", codes,
                                     len(result["errors"]), result["bits"],
                                     {"frequency": result["frequency"], "vctrl": result["vctrl"],
                                      "phase-error": result["errors"][0], "step": PHASE_STEP,
                                      "step-cycle": STEP_AFTER + 1})
            agreement = loopmeasure.model_error_pct(model, result["errors"], PHASE_STEP)
            log(f"# model_error_pct from the {run} against pllmodel trajectory")
            log(f"model_error_pct = {agreement:.2f}")
        except ModelUnavailable as problem:
            log(f"# model_error_pct of the transistor run not measured: {problem}")
        log(f"# cpu_transistor_s and cpu_ms_per_ref_cycle from {run}")
        log(f"cpu_transistor_s = {cpu.seconds['transistor']:.1f}")
        log(f"cpu_ms_per_ref_cycle = {result['per_cycle'] * 1e3:.0f}")

    log(f"# cpu_total_s over every ngspice run of the bench, {name}")
    log(f"cpu_total_s = {cpu.total():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loopmeasure.MeasureError, OSError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        sys.exit(1)
