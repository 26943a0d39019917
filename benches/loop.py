#!/usr/bin/env python3
"""Closed-loop bench: settling run and ten transistor cycles at one corner."""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import loopmeasure  # noqa: E402
import spice  # noqa: E402
from behavioural import modulator  # noqa: E402

# The default channel is n = 18, K = 77, M = 1000 (ratio 18.5385). Its bit stream
# does not repeat within the run, so the drift windows hold no whole period of the
# dither.
N = 18
K = 77
M = 1000
REF_PERIOD = 4e-9
EDGE = 20e-12

# Settling run sources
# The divider's two oscillator cycles high leave time for a new p.
SOURCE_EDGE = 60e-12
REF_HIGH = 250e-12
DIVIDER_HIGH = 2
VSEL_CODE = 1
WINDOW = (0.20, 0.45)

# step windows about the reference source's edges
# The rising one takes in the kit pair and the detector's reset.
REF_WINDOWS = ((-50e-12, 130e-12), (REF_HIGH - 50e-12, REF_HIGH + 70e-12))

START_LATE = 120e-12
DRIFT_WINDOW = 32
DRIFT_MARGIN = 0.25
SETTLING_MIN_CYCLES = 3 * DRIFT_WINDOW
SETTLING_MAX_CYCLES = 300
MODEL_AVERAGE = 4

TRANSISTOR_CYCLES = 10
STEP_AFTER = 2
PHASE_STEP = 30e-12
ERROR_THRESHOLD = 5e-12
OFFSET_WINDOW = 1e-9

# Power-up. From a 30 ns ramp the bias block's pump side settles within 150 to
# 200 ns at every corner, and the pump's up side within 550 ns more, so the
# power-up deck runs to 1.2 us, where the pfdcp bench's first edge comes. A loop
# started at 250 ns ran on an up current that rose from 6 to 23 uA over ten
# cycles. Bench sources hold the filter at the lock voltage meanwhile. The rings
# and the divider stay at 0 V too, so the start-up runs at coarse steps only.
# Both closed-loop runs start from the node voltages at its end.
SUPPLY_RAMP = 30e-9
POWERUP_END = 1.2e-6
POWERUP_TAIL = 1e-9
LOOP_START = 0.5e-9
RING_START = LOOP_START
RING_RAMP = 1e-9
RING_RECOVERY = 2e-9
HOLD_SIEMENS = 1e-3
HOLD_RELEASE = 50e-12
DIVIDER_RAMP = 50e-12

# Step control
# ngspice takes one maximum step for the whole run, so the power-up and
# settling decks carry a pilot, sines whose period shrinks near the detector
# and divider edges. Their truncation error sets the step inside those windows
# and lets it grow to MAX_STEP between them. The power-up pilot is one sine,
# which at trtol 7 gives steps near 0.14 of its period. ngspice cuts trtol to 1
# in a deck with XSPICE devices (the modulator), where one sine swings the step
# between 0.07 and 0.12 of its period. The settling run's pilot holds it flat
# at the same largest step: 2.2 to 2.5 ps in the detector's windows (each
# rising edge and the reset after it, DETECTOR_STEP) in the development run at
# tt, and 6 to 7 ps in the windows of the falling edges and of the new p at
# the divider's kit inverters (INPUT_STEP).
# Coarser steps stopped the run with "timestep too small". With one sine,
# 1.6 ps in the detector's windows, with the pilot period growing three
# times faster than the distance, stopped it after 48 cycles at ss (in the
# coarse steps before a reference edge), 2 ps there after 91 cycles at tt,
# and trtol held at 7 at the first reference edges.
# The power-up runs under gear with trtol 7, where the 2 ps pilot gives steps
# of about 1.4 ps. The ten transistor cycles run under gear with trtol 7 and a
# maximum step of TRANSISTOR_MAX_STEP, 10% under the TSPC divider's 2 ps limit,
# in place of a pilot. They stopped under trap at 2 ps, and under gear with a
# 2.8 ps pilot.
DETECTOR_STEP = 3e-12
INPUT_STEP = 8e-12
TRANSISTOR_STEP = 2e-12
TRANSISTOR_MAX_STEP = 1.8e-12
INTEGRATION = ".option method=gear maxord=2 noinit norefvalue rshunt=1e10"
SETTLING_INTEGRATION = ".option method=trap noinit norefvalue rshunt=1e10"
PILOT_STEP_RATIO = 0.136
PILOT_SLOPE = 1.0
PILOT_SCALE = 0.71
PILOT_OFFSET = 10
MAX_STEP = 200e-12
RAMP_STEP = 20e-12

KIT_PAIR_DELAY = 20e-12
PRIMING_LAG = 100e-12
SEEN_LATENCY = 2e-12

FINISH_MARGIN = 200e-12

TABLE_OFFSETS = (-0.02, -0.01, 0.0, 0.01, 0.02)
CYCLE_SETTLED = 1e-9

FILTER_PORTS = ["in", "out", "ctrim0", "ctrim1", "ctrim2", "ctrim3", "vdd", "vss"]
STANDIN_NAMES = {"pfd": "pfd", "pump": "chargepump", "filter": "loopfilter", "bias": "bias"}

STANDINS = os.path.join(spice.ROOT, "benches/behavioural/standins.sp")
OSCILLATOR_DIVIDER = os.path.join(spice.ROOT, "benches/behavioural/oscillator_divider.sp")
KIT_INVERTER = "INVx1_ASAP7_75t_R"
KIT_DRIVER = "INVx2_ASAP7_75t_R"


def set_channel(text):
    """Take another legal fractional channel, N:K:M, for the closed-loop runs."""
    global N, K, M
    try:
        n, k, m = (int(word) for word in text.split(":"))
    except ValueError as problem:
        raise SystemExit(f"loop: channel {text!r} is not N:K:M") from problem
    if not (16 <= n <= 19 and m >= 3 and k != 0 and 5 * abs(k) <= 2 * m):
        raise SystemExit(f"loop: {text} is not a legal fractional channel")
    N, K, M = n, k, m


def mean_ratio():
    return modulator.mean_ratio(N, K, M)


def modulator_build():
    return os.path.join(spice.ROOT, "build/rtl", f"modulator_n{N}_k{K}_m{M}.vvp")


# deck pieces

def _ramp(start=0.0, ramp=SUPPLY_RAMP, level="{vdd}"):
    if start > 0:
        return f"PWL(0 0 {start:.6e} 0 {start + ramp:.6e} {level})"
    return f"PWL(0 0 {ramp:.6e} {level})"


def _supply(ramped):
    return _ramp() if ramped else "{vdd}"


def _code_sources(prefix, code, width, ramped=True):
    """Static code bits, which follow the supply as the logic's outputs do."""
    return "".join(f"V{prefix}{bit} {prefix}{bit} 0 {_supply(ramped) if (code >> bit) & 1 else 0}\n"
                   for bit in range(width))


def _controls(codes, pump=True, ramped=True):
    """Code inputs of the analog top; with pump False the caller drives icp."""
    lines = _code_sources("icp", codes["icp"], 5, ramped) if pump else ""
    lines += _code_sources("ctrim", codes["ctrim"], 4, ramped)
    lines += (_code_sources("vsel", codes["vsel"], 3, ramped)
              + "Vpreset preset 0 0\nVforce force 0 0\nVpfd_hold pfd_hold 0 0\n")
    if codes.get("band") is not None:
        lines += _code_sources("band", codes["band"], 4, ramped)
    return lines


def _filter_hold(prefix, volts, until):
    """Sources that hold the filter's nodes at volts until the loop starts."""
    release = f"0.5*(1 - tanh((time - {until:.6e})/{HOLD_RELEASE:.1e}))"
    return "".join(f"Bhold_{node.replace('.', '_')} {prefix}{node} 0 "
                   f"I={{{HOLD_SIEMENS:.1e}*(v({prefix}{node}) - {volts:.6f})*{release}}}\n"
                   for node in ("vctrl", "cpout", "xfilter.c1top"))


def _supplies(ramped=True):
    return f"Vdd vdd 0 {_supply(ramped)}\nVdd_bench vdd_bench 0 {_supply(ramped)}\n"


def _buffered(name, source, node, driver=KIT_DRIVER):
    """A bench source into a block input through 1 kOhm, 5 fF and two kit inverters."""
    return (f"R{name}_source {source} {name}_a 1k\n"
            f"C{name}_source {name}_a 0 5f\n"
            f"X{name}_inverter 0 vdd_bench {name}_a {name}_b {KIT_INVERTER}\n"
            f"X{name}_driver 0 vdd_bench {name}_b {node} {driver}\n")


def _modulator(clock, vvp, release):
    """Modulator by d_cosim, clocked by the divider output, p through kit inverters.

    release is a time, or a source line that drives the node release."""
    if not os.path.exists(vvp):
        raise spice.SimulationError(f"{vvp} is missing: build the modulator first")
    if not isinstance(release, str):
        release = f"Vrelease release 0 PWL(0 0 {release:.6e} 0 {release + EDGE:.6e} {{vdd}})"
    lines = [release,
             f"Amodulator_in [{clock} release] [modulator_clock modulator_reset_n] logic_in",
             "Amodulator [modulator_clock modulator_reset_n] [b_d p3_d p2_d p1_d p0_d] modulator",
             "Ap_out [p3_d p2_d p1_d p0_d] [p3_source p2_source p1_source p0_source] logic_out",
             f".model modulator d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=100p",
             ".model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             f".model logic_out dac_bridge out_low=0 out_high={{vdd}} t_rise={SOURCE_EDGE:.3e} "
             f"t_fall={SOURCE_EDGE:.3e}"]
    text = "\n".join(lines) + "\n"
    for bit in range(4):
        text += _buffered(f"p{bit}", f"p{bit}_source", f"p{bit}", KIT_INVERTER)
    return text


def _reference_pulse(first_edge):
    """Reference source whose buffered rising edges start at first_edge."""
    # the kit pair keeps the sense, so the source rises with the reference
    start = first_edge - SOURCE_EDGE / 2
    return (f"Vref_source ref_source 0 PULSE(0 {{vdd}} {start:.6e} {SOURCE_EDGE:.3e} "
            f"{SOURCE_EDGE:.3e} {REF_HIGH - SOURCE_EDGE:.6e} {REF_PERIOD:.6e})\n")


def _periodic_distance(centre, half_width):
    """Time from t to the nearest window centre + k*REF_PERIOD +- half_width, as a B expression."""
    scale = REF_PERIOD / (2 * math.pi)
    return (f"max({scale:.6e}*acos(cos({2 * math.pi / REF_PERIOD:.6e}*(time - {centre:.6e})))"
            f" - {half_width:.3e}, 0)")


def _pilot(distance, step, sines=1, scale=1.0, offset=0):
    """Step-control pilot: sines whose period grows with distance. One sine steps
    near PILOT_STEP_RATIO of its period at trtol 7; several, spread over a sixth of
    a turn each on an offset, hold the step flat at trtol 1, and scale sets their
    period so that the largest step stays at step."""
    period = scale * step / PILOT_STEP_RATIO
    lines = [f"Bstep_distance step_distance 0 V={distance}",
             f"Bstep_phase 0 step_phase I={{1p/({period:.4e} + {scale * PILOT_SLOPE}*v(step_distance))}}",
             "Cstep_phase step_phase 0 1p"]
    if sines == 1:
        lines += ["Bstep_pilot step_pilot 0 V={sin(6.2831853*v(step_phase))}", "Cstep_pilot step_pilot 0 1p"]
    else:
        for phase in range(sines):
            lines += [f"Bstep_pilot{phase} step_pilot{phase} 0 "
                      f"V={{{offset} + sin(6.2831853*(v(step_phase) + {phase}/6))}}",
                      f"Cstep_pilot{phase} step_pilot{phase} 0 1p"]
    return "\n".join(lines) + "\n"


def settling_pilot(distance, step):
    """Pilot for the settling run: the same largest step as _pilot, held nearly flat."""
    # In a deck of the pilot alone at trtol 1, a lone sine swings the step
    # between about 0.07 and 0.12 of its period, and the truncation test
    # rejects 26 to 29% of the points. Three sines 60 degrees apart on a large
    # offset hold it within 8% of 0.15 of the period with no rejection while
    # the period is steady.
    return _pilot(distance, step, sines=3, scale=PILOT_SCALE, offset=PILOT_OFFSET)


def _step_distance(step, base):
    """Pilot distance at which a pilot whose finest step is base takes step."""
    return (step - base) / (PILOT_STEP_RATIO * PILOT_SLOPE)


def _ramp_distance(step, base):
    """Pilot distance that holds the step near step through the supply ramp, for a
    pilot whose finest step is base."""
    # With large steps the kit models lose convergence while the supply is
    # still rising ("timestep too small").
    offset = _step_distance(step, base)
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


def fitted_hertz(table, volts):
    """Frequency of the fitted oscillator of the settling run at vctrl volts."""
    coefficients = fit_polynomial(table["volts"], table["hertz"], table["lock_volts"])
    offset = volts - table["lock_volts"]
    return float(sum(value * offset ** power for power, value in enumerate(coefficients)))


def settling_deck(folder, corner_name, table, codes, cycles, state, standins=()):
    """Transistor detector, pump, filter and bias around the fitted oscillator and divider,
    from the power-up state."""
    lock_volts = table["lock_volts"]
    f0, k1, k2, k3 = fit_polynomial(table["volts"], table["hertz"], lock_volts)
    lead = table["delay"] * f0
    first_threshold = 4.5

    # The oscillator is held until the pump has settled. Both sources go
    # through the same kit pair, so their delays cancel.
    start = LOOP_START
    first_div = start + (first_threshold + lead) / f0
    release = start + (first_div - start) / 2
    first_ref = first_div + START_LATE
    stop = _stop_time(first_ref + (cycles + 0.5) * REF_PERIOD)

    cells = {name: (f"{name}_standin" if name in standins else name)
             for name in ("pfd", "chargepump", "loopfilter", "bias")}
    deck = [f"* loop settling run, {corner_name}", spice.preamble(folder, corner_name),
            f".include {OSCILLATOR_DIVIDER}"]
    if standins:
        deck.append(f".include {STANDINS}")
    # The pump code is on from the supply ramp, as the logic holds it once its
    # calibration has ended. Applied at the first reference edge instead, it
    # turned the slices on over about ten cycles (1.5 to 23 uA a cycle at tt).
    deck.append(_supplies(False) + _controls(codes, ramped=False))
    deck.append(_reference_pulse(first_ref) + _buffered("ref", "ref_source", "ref"))
    trim = f" trim={codes['ctrim']}" if "loopfilter" in standins else ""
    deck.append(f"""Xpfd ref div pfd_hold up upb dn dnb vdd 0 {cells['pfd']}
Xpump up upb dn dnb preset force icp0 icp1 icp2 icp3 icp4 nbias pbias vpre cpout vdd 0 {cells['chargepump']}
Xfilter cpout vctrl ctrim0 ctrim1 ctrim2 ctrim3 vdd 0 {cells['loopfilter']}{trim}
Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd 0 {cells['bias']}
Xoscillator vctrl p0 p1 p2 p3 div_source vdd 0 oscillator_divider
+ f0={f0:.9e} v0={lock_volts:.6f} k1={k1:.6e} k2={k2:.6e} k3={k3:.6e} lead={lead:.6f}
+ high={DIVIDER_HIGH} start={start:.6e}
""")
    deck.append("".join(f"Cp{bit}_load p{bit} 0 1f\n" for bit in range(4)))
    deck.append(_buffered("div", "div_source", "div"))
    deck.append(_modulator("div", modulator_build(), release))

    # detector steps at the rising edges, input steps at the falling ones and the new p
    rising, falling = [_periodic_distance(first_ref + (early + late) / 2, (late - early) / 2)
                       for early, late in REF_WINDOWS]
    coarse = _step_distance(INPUT_STEP, DETECTOR_STEP)
    distance = (f"min(min({rising}, {falling} + {coarse:.4e}) + max({first_ref - 200e-12:.6e} - time, 0), "
                f"min(v(xoscillator.distance), v(xoscillator.late) + {coarse:.4e}) "
                f"+ max({start:.6e} - time, 0))")
    deck.append(settling_pilot(distance, DETECTOR_STEP))
    deck.append(_filter_hold("", lock_volts, start))

    if not standins:
        deck.append(initial_conditions(settling_state(state), lock_volts, ""))
    deck.append(f""".ic v(vctrl)={lock_volts:.6f} v(cpout)={lock_volts:.6f} v(xfilter.c1top)={lock_volts:.6f}
+ v(xoscillator.phase)=0 v(xoscillator.sigma)={first_threshold} v(xoscillator.mu)={first_threshold}
+ v(xoscillator.out)=0
{SETTLING_INTEGRATION}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(ref) v(div) v(vctrl) v(cpout) v(xfilter.c1top) v(xoscillator.phase) v(nbias)
tran 1p {stop:.6e} 0 {MAX_STEP:.3e} uic
wrdata settling.txt v(ref) v(div) v(vctrl) v(cpout) v(xfilter.c1top) v(xoscillator.phase) v(nbias)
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
                                  ["time", "v(ref)", "v(div)", "v(vctrl)", "v(cpout)",
                                   "v(xfilter.c1top)", "v(xoscillator.phase)"])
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
    state = filter_state(times, wave, ref_edges[:len(errors)] - MODEL_LEAD, "")
    return {"errors": errors, "corrected": corrected, "counts": counts, "bits": bits,
            "ref_edges": ref_edges, "state": state,
            "vctrl_start": float(numpy.interp(plan["first_ref"], times, wave["v(vctrl)"]))}


def filter_state(times, wave, edges, prefix):
    """vctrl, the pump node and the top of C1 at each of the times edges, as the model takes them."""
    return {option: numpy.interp(edges, times, wave[f"v({prefix}{node})"])
            for option, node in (("vctrl", "vctrl"), ("vin", "cpout"), ("vc1", "xfilter.c1top"))}


def _is_run_of(bits, expected):
    """True when bits appear in the model stream, starting within its first few clocks."""
    size = len(bits)
    return any(list(expected[start:start + size]) == list(bits)
               for start in range(len(expected) - size + 1))


# oscillator of the closed-loop runs

def oscillator_table(record, band, predicted, log):
    """The model's oscillator about the lock point that the model predicts.

    Points of the model's own curve (the ring decks of this corner, held nring)
    near the lock give the settling run's behavioural oscillator, so both sides
    of the model comparison run one oscillator, and the divider delay is the
    block decks' too."""
    rows = sorted(record["vco"][band])
    curve = loopmeasure.monotone_curve([v for v, _ in rows], [f for _, f in rows])
    volts = [predicted + offset for offset in TABLE_OFFSETS]
    table = {"band": band, "volts": volts, "hertz": [curve(v) for v in volts],
             "delay": record["divider_delay_s"]}
    table["lock_volts"] = loopmeasure.fitted_lock(table["volts"], table["hertz"],
                                                  mean_ratio() / REF_PERIOD)
    table["kvco"] = loopmeasure.local_slope(table["volts"], table["hertz"], table["lock_volts"])
    log(f"# oscillator from the model's band {band} table: lock vctrl {table['lock_volts']:.4f} V "
        f"(model {predicted:.4f} V), Kvco {table['kvco'] / 1e9:.3f} GHz/V, divider delay "
        f"{table['delay'] * 1e12:.1f} ps")
    if not WINDOW[0] <= table["lock_volts"] <= WINDOW[1]:
        raise loopmeasure.MeasureError(f"lock vctrl {table['lock_volts']:.4f} V lies outside "
                                       f"the window {WINDOW[0]} to {WINDOW[1]} V in band {band}")
    return table


# codes of the closed-loop runs

CODES_LINE = re.compile(r"band (\d+), icp (\d+), ctrim (\d+)\s*$")


def parse_model_codes(stdout, rows):
    """Band, pump code and trim from the run line of `pllmodel trajectory`, and the
    lock vctrl that the model predicts from its first row."""
    found = [CODES_LINE.search(line) for line in stdout.splitlines()
             if line.startswith("# model run: pllmodel trajectory")]
    if len(found) != 1 or found[0] is None:
        raise loopmeasure.MeasureError("pllmodel trajectory printed no codes")
    band, icp, ctrim = (int(value) for value in found[0].groups())
    first = [line.split() for line in rows.splitlines() if line.strip() and not line.startswith("#")]
    if not first or len(first[0]) != 4:
        raise loopmeasure.MeasureError("pllmodel trajectory wrote no first row")
    try:
        volts = float(first[0][3])
    except ValueError as problem:
        raise loopmeasure.MeasureError(f"unreadable model row {first[0]}") from problem
    if not (0 <= band <= 15 and 1 <= icp <= 31 and 0 <= ctrim <= 15 and math.isfinite(volts)):
        raise loopmeasure.MeasureError(f"model codes band {band}, icp {icp}, ctrim {ctrim}, "
                                       f"vctrl {volts}")
    return {"band": band, "icp": icp, "ctrim": ctrim, "vsel": VSEL_CODE, "predicted": volts}


def cold_start_codes(stdout):
    """Band, pump code and trim that `pllmodel codes` prints after its cold start."""
    figures = {}
    for line in stdout.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            figures[match.group(1)] = match.group(2)
    try:
        return {name: int(figures[name]) for name in ("band", "icp", "ctrim")}
    except (KeyError, ValueError) as problem:
        raise loopmeasure.MeasureError(f"pllmodel codes printed no {problem}") from problem


def model_codes(folder, parameters, log):
    """The codes that the Verilated logic picks in the model on a cold start at this corner."""
    _check_model(parameters)
    channel = ["--channel", f"{N}:{K}", "--modulus", str(M)]
    result = subprocess.run([MODEL, "codes", parameters, *channel], capture_output=True, text=True)
    if result.returncode != 0:
        raise loopmeasure.MeasureError(f"pllmodel codes failed: {result.stderr.strip()}")
    picked = cold_start_codes(result.stdout)
    output = os.path.join(folder, "codes_model.txt")
    result = subprocess.run([MODEL, "trajectory", parameters, *channel, "--cycles", "2",
                             "--band", str(picked["band"]), "--icp", str(picked["icp"]),
                             "--ctrim", str(picked["ctrim"]), "--out", output],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise loopmeasure.MeasureError(f"pllmodel trajectory failed: {result.stderr.strip()}")
    with open(output) as rows:
        codes = parse_model_codes(result.stdout, rows.read())
    log(f"# codes band {codes['band']}, icp {codes['icp']}, ctrim {codes['ctrim']}, "
        f"vsel {codes['vsel']} from a cold start of the Verilated logic in the model on the "
        f"parameter tables ({parameters}), lock vctrl {codes['predicted']:.4f} V in the model")
    return codes


# ten cycles on transistors

RING_CELLS = ("vco", "outbuf")


def loop_top(path=os.path.join(spice.ROOT, "analog/pll_core.sp")):
    """The analog top as drawn, with the ring and its buffers on a supply pin of their own.

    They stay off while the bias block starts, so the start runs at coarse steps."""
    try:
        with open(path) as netlist:
            text = netlist.read()
    except OSError as problem:
        raise loopmeasure.MeasureError(f"{path}: {problem}") from problem
    found = re.search(r"^\.subckt\s+pll_core\b.*?^\.ends", text, re.I | re.M | re.S)
    if not found:
        raise loopmeasure.MeasureError(f"{path}: no pll_core subcircuit")
    lines = []
    for line in found.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    header = lines[0].split()
    if header[-3:] != ["vdd", "vdd_div", "vss"]:
        raise loopmeasure.MeasureError(f"{path}: pll_core ends in {header[-3:]}")
    body = [" ".join(header[:2]).replace("pll_core", "loop_top") + " "
            + " ".join(header[2:-3] + ["vdd", "vdd_ring", "vdd_div", "vss"])]
    moved = 0
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0].lower() == "x" and words[-1].lower() in RING_CELLS:
            if words[-3] != "vdd":
                raise loopmeasure.MeasureError(f"{path}: {words[0]} has no vdd pin before vss")
            words[-3] = "vdd_ring"
            moved += 1
        body.append(" ".join(words))
    if moved != 3:
        raise loopmeasure.MeasureError(f"{path}: {moved} ring cells instead of the ring and two buffers")
    return "\n".join(body + [".ends loop_top"]) + "\n"

def filter_capacitors(folder, corner_name):
    """Capacitors of the loop filter as (node, node, farads), nodes as seen from the top."""
    params = dict(spice.corner(corner_name)["params"])
    ports = {"in": "xpll.cpout", "out": "xpll.vctrl", "vdd": "vdd", "vss": "0",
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


def reference_centre(cycles=TRANSISTOR_CYCLES):
    """Offset of the reference from the divider edge that starts the run, in seconds.

    Divider edge j after that edge lies q_j oscillator periods from the mean rate,
    q_j the running sum of n + b - ratio over the cycles before it, with b the
    modulator's bits from its release. Placing the reference on the mean of q over
    the compared edges starts the run with its phase error centred on the dither,
    as a loop long in lock holds it."""
    stream = modulator.bits(K, M, cycles + 2)
    quantization = loopmeasure.quantization_phase([N + bit for bit in stream[:cycles + 1]],
                                                  mean_ratio(), REF_PERIOD / mean_ratio())
    return float(numpy.mean(quantization[1:cycles + 1])), stream


TOP = """Xpll ref p0 p1 p2 p3 band0 band1 band2 band3 icp0 icp1 icp2 icp3 icp4
+ ctrim0 ctrim1 ctrim2 ctrim3 vsel0 vsel1 vsel2 preset force pfd_hold div clk_out vdd vdd_ring vdd_div 0 loop_top
Cclk_out clk_out 0 20f
"""

# nodes of the settling run that the power-up deck shares, named as in the top
SHARED_BLOCKS = ("xpfd.", "xpump.", "xfilter.", "xbias.")
SHARED_NETS = {"up", "upb", "dn", "dnb", "nbias", "pbias", "vpre", "cpout", "vctrl", "nring"}
SHARED_BENCH = ("ref", "ref_a", "ref_b", "xref_inverter.", "xref_driver.", "vdd", "vdd_bench",
                "icp", "ctrim", "vsel", "preset", "force", "pfd_hold")


def powerup_deck(folder, corner_name, table, codes):
    """The analog top from a supply ramp with the ring and divider unpowered.

    The filter is held at the lock voltage throughout. The node voltages of the
    last nanosecond go to a raw file for the closed-loop runs."""
    lock_volts = table["lock_volts"]
    deck = [f"* loop power-up, {corner_name}", spice.preamble(folder, corner_name)]
    # The pump code is on from the supply ramp, as the logic holds it once its
    # calibration has ended; applied at the first reference edge, it turned the
    # slices on over about ten cycles.
    deck.append(_supplies() + _controls(codes))
    deck.append("Vdd_ring vdd_ring 0 0\nVdd_div vdd_div 0 0\n")
    deck.append(loop_top())
    deck.append("Vref_source ref_source 0 0\n" + _buffered("ref", "ref_source", "ref"))
    deck.append(TOP)
    deck.append(f"Xlogic_clock 0 vdd_bench div div_logic {KIT_INVERTER}\n"
                "Clogic_clock div_logic 0 1f\n")
    deck.append("".join(f"Vp{bit}_source p{bit}_source 0 0\n"
                        + _buffered(f"p{bit}", f"p{bit}_source", f"p{bit}", KIT_INVERTER)
                        for bit in range(4)))
    deck.append(_pilot(_ramp_distance(RAMP_STEP, TRANSISTOR_STEP), TRANSISTOR_STEP))
    deck.append(_filter_hold("xpll.", lock_volts, 2 * POWERUP_END))
    deck.append(f""".ic v(xpll.vctrl)={lock_volts:.6f} v(xpll.cpout)={lock_volts:.6f}
+ v(xpll.xfilter.c1top)={lock_volts:.6f}
{INTEGRATION}
.control
set filetype=ascii
tran 0.5p {POWERUP_END:.6e} {POWERUP_END - POWERUP_TAIL:.6e} {MAX_STEP:.3e} uic
write powerup.raw
rusage all
echo powerup_done = 1
.endc
.end
""")
    return "\n".join(deck)


def powerup(folder, corner_name, table, codes, cpu):
    """Node voltages of the analog top at the end of its power-up."""
    cpu.run(folder, "powerup", powerup_deck(folder, corner_name, table, codes), ["powerup_done"])
    end, state = loopmeasure.read_state(os.path.join(folder, "powerup.raw"))
    if abs(end - POWERUP_END) > 1e-12:
        raise spice.SimulationError(f"{folder}: power-up ended at {end} s")
    return state


def initial_conditions(state, lock_volts, prefix):
    """.ic lines for a state, with the filter at the lock voltage.

    ngspice takes no .ic on the internal nodes of the OSDI transistors (n.x1.n0#di),
    so the states leave them out and the first step solves them."""
    state = dict(state)
    for node in ("vctrl", "cpout", "xfilter.c1top"):
        state[prefix + node] = lock_volts
    return "".join(f".ic v({node})={volts:.9g}\n" for node, volts in sorted(state.items()))


def transistor_state(state):
    """The power-up state without the step-control nodes, which each deck sets itself."""
    return {node: volts for node, volts in state.items()
            if not node.startswith("step_") and "#" not in node}


def settling_state(state):
    """The power-up state of the blocks that the settling run shares, renamed to its nodes."""
    shared = {}
    for node, volts in transistor_state(state).items():
        if node.startswith("xpll."):
            inner = node[len("xpll."):]
            if inner.startswith(SHARED_BLOCKS) or inner in SHARED_NETS:
                shared[inner] = volts
        elif node.startswith(SHARED_BENCH):
            shared[node] = volts
    if not any(node.startswith("xbias.") for node in shared):
        raise loopmeasure.MeasureError("the power-up state holds no node of the bias block")
    return shared


def reference_lead(centre):
    """First compared reference edge of the ten cycles, as a time after the latched divider edge."""
    return REF_PERIOD - KIT_PAIR_DELAY - SEEN_LATENCY + centre


def finish_after(centre):
    """End of the ten cycles after the latched divider edge: half a period past the last
    compared reference edge, which comes PHASE_STEP late."""
    return (reference_lead(centre) + (TRANSISTOR_CYCLES + 0.5) * REF_PERIOD + PHASE_STEP
            + FINISH_MARGIN)


def transistor_deck(folder, corner_name, table, codes, capacitors, release, stop, state,
                    centre=0.0):
    """The whole analog top on transistors from its power-up state, modulator by d_cosim."""
    lock_volts = table["lock_volts"]
    deck = [f"* loop transistor cycles, {corner_name}", spice.preamble(folder, corner_name)]
    deck.append(_supplies(False) + _controls(codes, ramped=False))
    # the ring, its buffers and the divider are brought up after the bias block
    deck.append(f"Vdd_ring vdd_ring 0 {_ramp(RING_START, RING_RAMP)}\n"
                f"Vdd_div vdd_div 0 {_ramp(release - 2e-9, DIVIDER_RAMP)}\n")
    deck.append(loop_top())

    # Reference started from the first divider edge after the release
    # The run must start in lock, and the first divider edge after power-up can't
    # be known ahead, so bench nodes latch the time of the first rising edge after
    # the release (armed on div low, then seen, stamp in ns). Until three quarters
    # of a period after that edge the reference source follows the divider output,
    # so every divider edge, the first ones after the divider's power-up too, is
    # answered by a reference edge one kit pair later and the detector stays reset
    # with the pump on. Then a smooth square wave takes over, whose edges fall one
    # period after the latched edge and its successors, moved by the centre of the
    # dither's phase.
    since = f"(time - {release:.6e} - v(stamp)*1e-9)"
    lead = reference_lead(centre)
    shift = (f"{PHASE_STEP:.3e}*0.5*(1 + tanh(({since} - {lead + (STEP_AFTER + 0.5) * REF_PERIOD:.6e})"
             f"/20p))")
    sharpness = 2 * math.pi * EDGE / (2.2 * REF_PERIOD)
    gate = f"0.5*(1 + tanh(({since} - {0.75 * REF_PERIOD:.6e})/10p))"
    deck.append(f"""Barmed 0 armed I={{1p/2p*(1 - v(armed))*0.5*(1 + tanh(({{vdd/4}} - v(div))/0.01))
+ *0.5*(1 + tanh((time - {release:.6e})/5p))}}
Carmed armed 0 1p
Bseen 0 seen I={{1p/2p*(1 - v(seen))*v(armed)*0.5*(1 + tanh((v(div) - {{vdd/2}})/0.01))}}
Cseen seen 0 1p
Bstamp 0 stamp I={{1p*1e9*(1 - v(seen))*0.5*(1 + tanh((time - {release:.6e})/5p))}}
Cstamp stamp 0 1p
Bref_source ref_source 0 V={{(1 - {gate})*v(div) + vdd*0.5*(1 + tanh(sin({2 * math.pi / REF_PERIOD:.6e}*({since} - {lead:.6e}
+ - {shift}))/{sharpness:.4f}))*{gate}}}
""")

    # The run ends half a period after the last compared reference edge, whose
    # time follows from the latched edge, so the stop time is only a bound.
    deck.append(f"Bfinished finished 0 V={{{since} > {finish_after(centre):.6e} ? 1 : 0}}\n")
    deck.append(_buffered("ref", "ref_source", "ref"))
    deck.append(TOP)
    # the logic takes the divider output through a kit inverter of its own
    deck.append(f"Xlogic_clock 0 vdd_bench div div_logic {KIT_INVERTER}\n"
                "Clogic_clock div_logic 0 1f\n")
    deck.append(_modulator("div", modulator_build(), release))
    deck.append(_filter_hold("xpll.", lock_volts, release))
    deck.append(initial_conditions(transistor_state(state), lock_volts, "xpll."))
    nodes = sorted({node for a, b, _ in capacitors for node in (a, b) if node != "0"})
    saves = ["v(ref)", "v(div)", "v(xpll.divclk)", "v(xpll.vctrl)", "i(vdd)", "i(vdd_ring)",
             "i(vdd_div)"]
    saves += [f"v({node})" for node in nodes if f"v({node})" not in saves]
    deck.append(f"""{INTEGRATION}
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
set xtrtol=7
save {' '.join(saves)} v(finished)
stop when v(finished) > 0.5
tran 0.5p {stop:.6e} 0 {TRANSISTOR_MAX_STEP:.3e} uic
wrdata transistor.txt {' '.join(saves)}
eprvcd b_d modulator_clock > transistor.vcd
rusage all
echo transistor_done = 1
.endc
.end
""")
    return "\n".join(deck), ["time"] + saves


def transistor_setup(folder, corner_name, table, codes, state):
    """Deck of the ten reference cycles on transistors, started in lock, with a phase step."""
    spice.preamble(folder, corner_name)
    capacitors = filter_capacitors(folder, corner_name)
    release = RING_START + RING_RAMP + RING_RECOVERY
    # the first divider edge comes within one cycle of the release
    stop = _stop_time(release + (TRANSISTOR_CYCLES + 2.6) * REF_PERIOD + PHASE_STEP)
    centre, stream = reference_centre()
    if abs(centre) > 0.2 * REF_PERIOD:
        raise loopmeasure.MeasureError(f"dither centre {centre * 1e12:.1f} ps is too far from the edge")
    deck, columns = transistor_deck(folder, corner_name, table, codes, capacitors, release, stop,
                                    state, centre)
    return deck, {"columns": columns, "capacitors": capacitors, "release": release, "stop": stop,
                  "centre": centre, "stream": stream}


def transistor_result(folder, corner_name, table, plan, seconds):
    vdd = spice.corner(corner_name)["vdd"]
    result = transistor_figures(folder, plan["columns"], plan["capacitors"], table,
                                plan["release"], vdd)
    # The centre assumes that the cycle after the latched edge runs on the
    # modulator's second bit; other bits would leave the run off its centre.
    stream = plan["stream"]
    if list(result["bits"]) != list(stream[1:1 + len(result["bits"])]):
        raise loopmeasure.MeasureError("the transistor run's bits are not the modulator's from its "
                                       "second clock, so the reference was centred on other bits")
    result["centre"] = plan["centre"]
    result["per_cycle"] = seconds / ((result["end"] - plan["release"]) / REF_PERIOD)
    return result


def transistor_figures(folder, columns, capacitors, table, release, vdd):
    wave = loopmeasure.read_table(os.path.join(folder, "transistor.txt"), columns)
    times = wave["time"]
    events = loopmeasure.read_vcd(os.path.join(folder, "transistor.vcd"), ["b_d"])

    # The first reference edge after the release answers the latched divider
    # edge, so the run starts at the one after it.
    ref = loopmeasure.rising_edges(times, wave["v(ref)"], vdd / 2, vdd / 4)
    ref = ref[ref > release]
    div = loopmeasure.rising_edges(times, wave["v(div)"], vdd / 2, vdd / 4)
    if not len(ref) or not numpy.any(numpy.abs(div - ref[0] + PRIMING_LAG / 2) < PRIMING_LAG / 2):
        raise loopmeasure.MeasureError("no reference edge answers the first divider edge "
                                       "after the release")
    ref = ref[1:]
    if len(ref) < TRANSISTOR_CYCLES + 1:
        raise loopmeasure.MeasureError(f"{len(ref)} reference edges in the transistor run")
    ref = ref[:TRANSISTOR_CYCLES + 1]
    div = div[div > ref[0] - REF_PERIOD / 2]
    errors, partners = loopmeasure.phase_errors(ref, div, REF_PERIOD)
    paired = div[partners]

    # oscillator edges counted on the buffered clock, one interval for each cycle
    clock = loopmeasure.rising_edges(times, wave["v(xpll.divclk)"], vdd / 2, vdd / 4)
    period = REF_PERIOD / mean_ratio()
    counts = loopmeasure.edge_counts(clock, paired - table["delay"] + period / 2)
    bits = [loopmeasure.level_at(*events["b_d"], edge + CYCLE_SETTLED) for edge in paired[:-1]]
    commanded = [N + bit for bit in bits]
    count_errors = loopmeasure.count_errors(counts, commanded)

    # net charge into the filter between the quiet points halfway between reference edges
    stored = numpy.zeros(len(times))
    for first_node, second_node, farads in capacitors:
        stored += farads * (_node(wave, first_node) - _node(wave, second_node))
    bounds = [edge - REF_PERIOD / 2 for edge in ref] + [ref[-1] + REF_PERIOD / 2]
    if times[-1] < bounds[-1]:
        raise spice.SimulationError(f"{folder}: transistor run ended at {times[-1]}, before "
                                    f"{bounds[-1]}")
    charges = numpy.diff(numpy.interp(bounds, times, stored))
    share = loopmeasure.correction_share(errors, charges, ERROR_THRESHOLD)

    power = sum(loopmeasure.average_power(times, wave[f"i({source})"], vdd, ref[0], ref[-1])
                for source in ("vdd", "vdd_ring", "vdd_div"))
    # The ring against the model's curve before the step. The loop swings vctrl
    # by millivolts within a cycle, so the offset is taken at vctrl in short
    # windows; a count over whole cycles read 0.1% high at tt.
    offset = loopmeasure.oscillator_offset(clock, times, wave["v(xpll.vctrl)"],
                                           lambda volts: fitted_hertz(table, volts),
                                           ref[0], paired[STEP_AFTER + 1], OFFSET_WINDOW)
    return {"errors": errors, "counts": counts, "commanded": commanded, "charges": charges,
            "count_errors": count_errors, "correction_sign": share, "power": power,
            "first": ref[0], "bits": bits, "offset": offset, "end": times[-1],
            "state": filter_state(times, wave, ref - MODEL_LEAD, "xpll."),
            "vctrl": float(numpy.interp(ref[0], times, wave["v(xpll.vctrl)"]))}


def _node(wave, node):
    if node == "0":
        return 0.0
    return wave[f"v({node})"]


# figures

class CpuLedger:
    """CPU seconds of every ngspice run, each from the rusage of its own process."""

    def __init__(self, log):
        self.log = log
        self.seconds = {}
        self.returncodes = {}

    def run(self, folder, name, deck, expect):
        texts, failures = self.side_by_side(folder, [(name, deck, expect)])
        if failures:
            raise failures[name]
        return texts[name]

    def side_by_side(self, folder, runs):
        """Run decks (name, deck, expected figures) at once, one process each.

        Every run goes to its end, so a run that fails leaves the others their
        figures; returns the logs of those that ran through and the errors of
        the others. Each run is bounded by its stop time and step, so no clock limit."""
        launched = [spice.launch(folder, name, deck) for name, deck, _ in runs]
        expects = {name: expect for name, _, expect in runs}
        texts, failures = {}, {}
        try:
            while len(texts) + len(failures) < len(launched):
                waiting = [run for run in launched
                           if run.name not in texts and run.name not in failures]
                done = [run for run in waiting if spice.ended(run)]
                if not done:
                    time.sleep(1)
                    continue
                for run in done:
                    self._book(run)
                    try:
                        _, texts[run.name] = spice.collect(run, expects[run.name])
                    except spice.SimulationError as problem:
                        failures[run.name] = problem
                        self.log(f"# {run.name} run failed: {problem}")
        finally:
            for run in launched:
                if run.name not in self.seconds:
                    spice.cancel(run)
                    self._book(run)
                    self.log(f"# {run.name} run ended by the bench before its end")
        for run in launched:
            if run.name in texts:
                counts = loopmeasure.run_counts(texts[run.name])
                self.log(f"# {run.name} run: {counts['points']} time points "
                         f"({counts['rejected']} rejected), {counts['iterations']} iterations")
        return texts, failures

    def again_if_killed(self, folder, runs, failures):
        """Run once more, the same decks, the failed runs that a signal ended, and
        return the failures left. A numerical stop repeats exactly, so it is not rerun."""
        again = [run for run in runs if run[0] in failures and self.returncodes[run[0]] < 0]
        if not again:
            return failures
        self.log("# run again once, the same decks, after a signal ended them: "
                 + ", ".join(name for name, _, _ in again))
        first = dict(self.seconds)
        _, repeated = self.side_by_side(folder, again)
        for name, _, _ in again:
            self.seconds[name] += first[name]
        left = {name: problem for name, problem in failures.items()
                if name not in {run[0] for run in again}}
        left.update(repeated)
        return left

    def _book(self, run):
        self.seconds[run.name] = run.seconds
        self.returncodes[run.name] = run.process.returncode
        self.log(f"# cpu_{run.name}_s = {run.seconds:.1f}")

    def total(self):
        return sum(self.seconds.values())


def settling_cycles(table, codes, record):
    """Reference cycles that the settling run needs from its start error.

    A linear model of the loop, from the fitted Kvco, the pump code and the filter
    of the parameter file at the trim in use, gives the phase-error response to the
    START_LATE step. The run lasts until the change between two successive
    DRIFT_WINDOW means has fallen below DRIFT_MARGIN of the drift limit for good,
    plus those two windows."""
    r1, c1, c2, r3, c3 = record["filter"][codes["ctrim"]]
    response = loopmeasure.step_response(
        kvco=table["kvco"], current=2.5e-6 * codes["icp"] * 10e3 / r1, ratio=mean_ratio(),
        r1=r1, c1=c1, c2=c2, r3=r3, c3=c3, step=START_LATE, period=REF_PERIOD,
        cycles=SETTLING_MAX_CYCLES)
    needed = loopmeasure.settled_length(response, DRIFT_WINDOW, DRIFT_MARGIN * 2e-12)
    return max(SETTLING_MIN_CYCLES, min(SETTLING_MAX_CYCLES, needed))


def settling_result(folder, corner_name, plan):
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

# pllmodel trajectory sets its filter state half a period before its first
# reference edge, so the simulated state is taken at that time too.
MODEL_LEAD = REF_PERIOD / 2


def _check_model(parameters):
    if not os.access(MODEL, os.X_OK):
        raise spice.SimulationError(f"{MODEL} is missing: build the model first")
    if not parameters or not os.path.exists(parameters):
        raise loopmeasure.MeasureError(f"no model parameter file for this corner ({parameters})")


def model_parameters(folder, corner_name, given, log):
    """The corner's parameter file: given, or from the block decks run here."""
    if given:
        _check_model(given)
        log(f"# model parameters from {given}, made before this run (development only)")
        return given
    before = spice.children_cpu()
    record, seconds = blocks.characterise(os.path.join(folder, "blocks"), corner_name, log)
    path = os.path.join(folder, "params.txt")
    blocks.write_parameters(path, record)
    blocks.read_parameters(path)
    log(f"# model parameters from the block decks of this run: {spice.children_cpu() - before:.1f} s "
        "of CPU, " + ", ".join(f"{name} {value:.1f}" for name, value in seconds.items()))
    _check_model(path)
    return path


def comparison_start(bits, last):
    """First cycle, at most last, from which the model can follow the simulated bits.

    The model's first divider cycle always runs at n, and each later cycle takes
    the next bit of its file, so the comparison starts at a cycle with b = 0."""
    for cycle, bit in enumerate(bits[:last + 1]):
        if bit == 0:
            return cycle
    raise loopmeasure.MeasureError(f"no cycle with b = 0 among the first {last + 1}")


def model_trajectory(folder, parameters, name, codes, cycles, bits, options):
    """Phase error in seconds at each reference edge from `pllmodel trajectory`.

    bits are those of the model's cycles 1 onwards; the last compared edge needs
    those up to cycle cycles - 2."""
    _check_model(parameters)
    if len(bits) < cycles - 2 or not len(bits):
        raise loopmeasure.MeasureError(f"{len(bits)} bits for {cycles} model cycles")
    bit_file = os.path.join(folder, f"{name}_bits.txt")
    with open(bit_file, "w") as out:
        # the model's divider runs one cycle past the last compared edge
        out.write("\n".join(str(bit) for bit in list(bits) + [bits[-1]] * 3) + "\n")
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
            if not rows and abs(float(words[1]) - MODEL_LEAD) > 1e-15:
                raise loopmeasure.MeasureError(f"{output}: first reference edge at {words[1]} s, "
                                               f"not {MODEL_LEAD} s after the state")
            rows.append(float(words[2]) * 1e-12)
    # the last reference edge of a model run has no divider edge after it
    if len(rows) < cycles + 1 or not numpy.all(numpy.isfinite(rows[:cycles])):
        raise loopmeasure.MeasureError(f"{output}: {len(rows)} rows for {cycles} cycles")
    return numpy.array(rows[:cycles])


def model_from(folder, parameters, name, codes, result, start, extra):
    """The model's trajectory from the simulated state at reference edge start."""
    errors = result["errors"][start:]
    options = {key: float(values[start]) for key, values in result["state"].items()}
    options["phase-error"] = float(errors[0])
    options.update(extra)
    return model_trajectory(folder, parameters, name, codes, len(errors), result["bits"][start + 1:],
                            options), errors


def settling_report(folder, parameters, codes, table, result, run, log):
    """lock_drift_ps, start_error_ps and model_error_pct of a settling run."""
    log(f"# vctrl {result['vctrl_start']:.4f} V at the first reference edge, "
        f"{table['lock_volts']:.4f} V at lock")

    # the model follows the simulated bits from the first cycle with b = 0
    start = comparison_start(result["bits"], 4)
    quantization = loopmeasure.quantization_phase(result["counts"][start:], mean_ratio(),
                                                  REF_PERIOD / mean_ratio())
    lock = table["lock_volts"]
    dither, _ = model_from(folder, parameters, "settling_dither", codes, result, start,
                           {"vctrl": lock, "vin": lock, "vc1": lock, "phase-error": 0.0,
                            "frequency": fitted_hertz(table, lock)})
    residual = loopmeasure.lock_residual(result["corrected"][start:], dither - quantization)
    drift = abs(loopmeasure.window_drift(residual, DRIFT_WINDOW))
    log(f"# lock_drift_ps from the {run}: quantization phase added back, and the model's "
        f"response to the same bits from lock taken out, cycles {start} to {len(residual) + start - 1}")
    log(f"lock_drift_ps = {drift * 1e12:.3f}")
    log(f"# start_error_ps from the {run}")
    log(f"start_error_ps = {abs(result['errors'][0]) * 1e12:.2f}")
    # the model's oscillator is matched to the fitted one where the comparison starts
    hertz = fitted_hertz(table, result["state"]["vctrl"][start])
    model, simulated = model_from(folder, parameters, "settling_step", codes, result, start,
                                  {"frequency": hertz})
    agreement = loopmeasure.model_error_pct(model, simulated, START_LATE, MODEL_AVERAGE)
    log(f"# model_error_pct from the {run} against pllmodel trajectory from the state at "
        f"cycle {start}, in 4-cycle means, as a share of the {START_LATE * 1e12:.0f} ps start step")
    log(f"model_error_pct = {agreement:.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff outside signoff")
    parser.add_argument("--plot", metavar="PNG",
                        help="write the lock transient of the settling run")
    parser.add_argument("--only", choices=("settling", "transistor"),
                        help="run one of the two closed-loop runs")
    parser.add_argument("--folder", help="run folder (default: the bench folder of the corner)")
    parser.add_argument("--model-parameters", metavar="FILE",
                        help="a parameter file of this corner made earlier, for development; "
                             "by default the block decks run here")
    parser.add_argument("--channel", metavar="N:K:M", default=f"{N}:{K}:{M}",
                        help="fractional channel of the closed-loop runs")
    parser.add_argument("--standins", default="",
                        help="blocks of the settling run to replace by behavioural stand-ins, "
                             "from pfd, chargepump, loopfilter and bias")
    parser.add_argument("--corners", metavar="LIST",
                        help="corners, comma-separated, at which the closed-loop runs are made; "
                             "at any other the bench stops with an error and no figure")
    args = parser.parse_args()
    set_channel(args.channel)
    standins = tuple(block for block in args.standins.split(",") if block)
    if not set(standins) <= set(STANDIN_NAMES.values()):
        parser.error(f"unknown stand-in among {args.standins}")
    if args.plot and args.only == "transistor":
        parser.error("--plot needs the settling run")
    spec = spice.corner(args.corner)
    name = spec["name"]
    if args.corners and name not in args.corners.split(","):
        raise SystemExit(f"loop: no closed-loop run at {name} in this sign-off; the runs take over "
                         "30 minutes of CPU a corner, so only the corners "
                         f"{args.corners} are run (signoff/pending lists the rest)")
    folder = os.path.abspath(args.folder or spice.workdir("loop", args.corner))
    os.makedirs(folder, exist_ok=True)

    def log(line):
        print(line, flush=True)

    # model parameters, codes and the oscillator fit
    cpu = CpuLedger(log)
    parameters = model_parameters(folder, args.corner, args.model_parameters, log)
    record = blocks.read_parameters(parameters)
    codes = model_codes(folder, parameters, log)
    table = oscillator_table(record, codes["band"], codes["predicted"], log)
    with open(os.path.join(folder, "oscillator.json"), "w") as out:
        json.dump(table, out, indent=1)

    state = powerup(folder, args.corner, table, codes, cpu)
    log(f"# power-up state of {len(state)} nodes at {POWERUP_END * 1e6:.1f} us, "
        f"nbias {state['xpll.nbias']:.4f} V")

    # both closed-loop runs from the power-up state, side by side
    runs = []
    if args.only != "transistor":
        cycles = settling_cycles(table, codes, record)
        log(f"# settling run of {cycles} reference cycles, from a linear model of the loop "
            f"at the codes in use")
        deck, settling_plan = settling_deck(folder, args.corner, table, codes, cycles, state,
                                            standins)
        runs.append(("settling", deck, ["settling_done"]))
    if args.only != "settling":
        deck, transistor_plan = transistor_setup(folder, args.corner, table, codes, state)
        runs.append(("transistor", deck, ["transistor_done"]))
    began = time.monotonic()
    _, failures = cpu.side_by_side(folder, runs)
    log(f"# closed-loop runs side by side ({', '.join(name for name, _, _ in runs)}): "
        f"{time.monotonic() - began:.0f} s of wall time")

    failures = cpu.again_if_killed(folder, runs, failures)
    problems = list(failures.values())

    if args.only != "transistor" and "settling" not in failures:
        result = settling_result(folder, args.corner, settling_plan)
        transistor = "/".join(block for block in ("pfd", "pump", "filter", "bias")
                              if STANDIN_NAMES[block] not in standins)
        run = f"settling run (behavioural oscillator and divider, transistor {transistor}), {name}"
        if standins:
            run += ", behavioural " + "/".join(standins)
        settling_report(folder, parameters, codes, table, result, run, log)
        log(f"# cpu_settling_s from the {run}")
        log(f"cpu_settling_s = {cpu.seconds['settling']:.1f}")
        if args.plot:
            plot_lock(folder, args.plot, name)

    if args.only != "settling" and "transistor" not in failures:
        result = transistor_result(folder, args.corner, table, transistor_plan,
                                   cpu.seconds["transistor"])
        run = (f"transistor run (every analog block on transistors, modulator by d_cosim, "
               f"started in lock), {name}")
        log(f"# reference centred {result['centre'] * 1e12:.1f} ps after the dither-free edge "
            "(mean quantization phase of the compared edges)")
        log(f"# first reference edge at {result['first'] * 1e9:.3f} ns; phase errors "
            + " ".join(f"{error * 1e12:.1f}" for error in result["errors"]) + " ps")
        log("# counts " + " ".join(str(count) for count in result["counts"])
            + ", commanded " + " ".join(str(count) for count in result["commanded"]))
        log(f"# oscillator {result['offset'] / 1e6:+.3f} MHz from the model's curve before the step, "
            f"vctrl {result['vctrl']:.4f} V")
        for figure in ("count_errors", "correction_sign", "power_mw"):
            log(f"# {figure} from the {run}")
        log(f"count_errors = {result['count_errors']}")
        log(f"correction_sign = {result['correction_sign']:.3f}")
        log(f"power_mw = {result['power'] * 1e3:.3f}")
        start = comparison_start(result["bits"], STEP_AFTER)
        hertz = fitted_hertz(table, result["state"]["vctrl"][start]) + result["offset"]
        model, simulated = model_from(folder, parameters, "transistor_step", codes, result, start,
                                      {"frequency": hertz, "step": PHASE_STEP,
                                       "step-cycle": STEP_AFTER + 1 - start})
        agreement = loopmeasure.model_error_pct(model, simulated, PHASE_STEP)
        log(f"# model_error_pct from the {run} against pllmodel trajectory from the state at "
            f"cycle {start}, at the oscillator frequency before the step, as a share of the "
            f"{PHASE_STEP * 1e12:.0f} ps step")
        log(f"model_error_pct = {agreement:.2f}")
        log(f"# cpu_transistor_s and cpu_ms_per_ref_cycle from the {run}")
        log(f"cpu_transistor_s = {cpu.seconds['transistor']:.1f}")
        log(f"cpu_ms_per_ref_cycle = {result['per_cycle'] * 1e3:.0f}")

    log(f"# cpu_s over every child process of the bench (block decks, model and the "
        f"closed-loop runs), {name}")
    log(f"cpu_s = {spice.children_cpu():.1f}")
    if problems:
        raise problems[0]


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loopmeasure.MeasureError, blocks.MeasureError,
            OSError) as problem:
        print(f"loop: {problem}", file=sys.stderr)
        sys.exit(1)
