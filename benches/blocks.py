"""Block measurements at one corner for the loop model, and its parameter file."""

import argparse
import concurrent.futures
import datetime
import math
import os
import re

import numpy

import deckcache
import loopmeasure
import spice

REF_HZ = 250e6
EDGE = 20e-12
KIT_INVERTER = "INVx1_ASAP7_75t_R"
KIT_DRIVER = "INVx2_ASAP7_75t_R"

# The pump decks' bias stops at ff with a timestep too small in its core (xbias.pcore_a_1)
# some 60 ns after a 30 ns ramp, and starts from 50 ns.
BIAS_RAMP = 50e-9
BIAS_SETTLED = 400e-9
BIAS_LEVEL_TIME = 150e-9
BIAS_STEP = 1e-9
BIAS_TOLERANCE = 1e-4
VPRE_LEVELS = 8
VPRE_CHECK = 20e-9
VPRE_TOLERANCE = 1e-4
BIAS_PORTS = ("nbias", "pbias", "nring", "vpre")
BIAS_HOLD = 1e-3

FILTER_CODES = range(16)
FILTER_BAND = (1e5, 1e9)
FILTER_FIT_TOP = 3e8
FILTER_BIAS_VOLTS = 0.325
FILTER_FIT_LIMIT = 0.08

BANDS = range(16)
# The curve bends most near the window ends, where the loop's gain after an in-band
# change is set, and is nearly straight between 0.25 and 0.40 V. Above the window the
# ring's slope falls to about a third by 0.60 V, and with no level between 0.45 and
# 0.60 V the model's monotone cubic bulged to 2.92 GHz/V at 0.435 V in band 6 at tt,
# over both neighbouring chords (2.79 and 2.62), so 0.475 V holds the knee.
VCTRL_LEVELS = (0.10, 0.20, 0.225, 0.25, 0.40, 0.425, 0.45, 0.475, 0.60)
VCTRL_ORDER = tuple(sorted(VCTRL_LEVELS, reverse=True))
LEVEL_STEP = 0.05
RING_RAMP = 100e-12
# The ring runs within 0.1% of its own frequency about 0.7 ns after its supply ramp
# (band 15 at tt), and one period after a vctrl step, whatever its size (0.02% at
# most in the first whole period at tt).
RING_FIRST_SETTLE = 1.0e-9
LEVEL_SETTLE = 0.2e-9
LONG_SETTLE = 0.3e-9
# Each level is read over two cycles of each sense, so the window must hold two periods
# of the slowest ring wherever its edges fall: band 15 runs at 2.18 GHz at 0.10 V at ss.
LEVEL_MEASURE = 1.1e-9
LEVEL_SLEW = 20e-12
RING_MAX_STEP = 2e-12
RING_SETTLE_LIMIT = 1e-3
CLOCK_LOAD = "20f"
# Input load of the divider's first cell, for the rings without the whole divider
FIRST_CELL_LOAD = "2f"
DIVIDER_P = 2
DELAY_BAND = 8
TWIN = "twin8"
RING_TIMING = (VCTRL_ORDER, RING_FIRST_SETTLE, LEVEL_SETTLE)
# The twin waits longer at each level, so that its divider (ratio 18) gives edges
# after the first settling time at every corner; at ff the first edge came after
# 4.7 ns. At ss its ring still drifted 0.115% across the first level after 1.2 ns.
TWIN_TIMING = ((0.60, 0.45, 0.25, 0.10), 1.6e-9, 0.65e-9)
TWIN_LIMIT = 5e-4

# Four decks at a time: the model and loop benches wait on these decks, and the
# loop bench's block decks lie on the sign-off's longest path. BLOCKS_WORKERS sets
# fewer on a machine with fewer cores.
WORKERS = int(os.environ.get("BLOCKS_WORKERS", "4"))

PUMP_CODES = (1, 8, 31)
PUMP_CODES_PER_DECK = 3
PUMP_STEP_AMPS = 2.5e-6
# The pumps' supply ramps once the bias has settled, and the preset probes start after
# that. Ramped together with the bias, the pumps stop the run at ff with a timestep too
# small in the bias core (xbias.pcore_a_1).
PUMP_SUPPLY_START = 250e-9
PUMP_PROBE_START = PUMP_SUPPLY_START + 60e-9
# Out holds at 0.30 V while the pumps power up. Their up loops start some 100 ns after their
# supply and pull nbias up by about 2.5 mV, and with eight pumps on the bias block nbias is
# back only some 350 ns after the supply ramp. Out then steps outward, to 0 V in one deck
# and to the supply in the other. Each deck ends at its rail, because at ff a run stops
# with a timestep too small in the bias core when the up side's loop comes back from the
# supply rail (its current overshoots to about twice its value). The levels next to
# a rail get longer holds. Out moves between levels in 30 ns ramps, because a 1 ns step
# of 0.45 V also stops the run in the bias core. Inside the window a line through the
# levels at 0.20, 0.30 and 0.45 V comes within 1.2% of the currents at 0.25, 0.35 and
# 0.40 V (ss), so each pass goes from 0.30 V straight to the window's end. Without those
# three levels the model's bandwidth moved by 0.6% at most (model bench at tt and ss,
# development runs).
PUMP_PASSES = (("down", ((0.30, 700e-9), (0.20, 100e-9), (0.15, 300e-9), (0.10, 200e-9),
                         (0.0, 450e-9))),
               ("up", ((0.30, 700e-9), (0.45, 100e-9), (0.50, 150e-9), (0.60, 300e-9),
                       (None, 150e-9))))
PUMP_LEVEL_EDGE = 30e-9
# At ff the bias block's start-up and the rise of the pump reference stopped the pump,
# force and law decks with a timestep too small (the law decks at 26.9 ns, the pump
# decks near 105 ns) once the ring reference took its hot and supply sinks, at 1 ns
# steps under trap and gear alike. A source that only places a corner every 1 ns from
# 10 to 170 ns keeps the steps short there, because ngspice steps a tenth of the gap
# after each corner; the decks then run at ff under either method.
STARTUP_GUARD = "Vstartup_guard startup_guard 0 PULSE(0 1 10n 1n 1n 1n 4n 40)"
PUMP_MAX_STEP = BIAS_STEP
PUMP_SAMPLE_BEFORE = 1e-9
PUMP_SETTLE_CHECK = 30e-9
PUMP_SETTLE_LIMIT = 2e-3
PUMP_WINDOW = (0.20, 0.45)
PUMP_TWIN_LIMIT = 2e-3
# Below the window the up current creeps for microseconds once its loop has railed (at
# 0 V still 1.2% in 30 ns after 450 ns), so there a level counts as settled at 2%.
PUMP_EDGE_SETTLE_LIMIT = 2e-2
PUMP_BIAS_HOLD = 2e-3
PRESET_PROBE = 1e-6
PUMP_HOLD_VOLTS = 0.35
PUMP_TOP_CODE = 31
SEQUENCER = os.path.join(spice.ROOT, "rtl/sequencer.sv")
# The RC calibration forces the up current at the burst code with the detector still
# running, so a deck of its own measures the current into out with force high, once
# with dn low and once with dn high. The burst stays inside the window. The same deck
# measures code 0 with force low, whose disabled slices leak into out through the
# switch that up or dn closes, for the calibration's hold and count. Its vpre sits at
# the burst level, as in the hold.
FORCE_SEQUENCE = ((0.30, 700e-9), (0.20, 100e-9), (0.45, 200e-9))
FORCE_CASES = (("force", None), ("force_dn", None), ("up", 0), ("dn", 0), ("idle", 0))
# A code-0 level counts as settled once it moves less than 2e-3 of 10 nA in 30 ns, which
# moves the held voltage by under 0.1 mV over the count
LEAK_FLOOR = 10e-9
# Pins up, dn and force of each held case
PUMP_HELD = {"up": (1, 0, 0), "dn": (0, 1, 0), "force": (0, 0, 1), "force_dn": (0, 1, 1),
             "idle": (0, 0, 0)}

PFD_PERIOD = 0.6e-9
PFD_LEAD = 150e-12
PFD_BIAS_HOLD = 10e-3
# At ff the bias core stops with a timestep too small at the first clock edge unless
# the steps are held to 1 ps.
PFD_MAX_STEP = 1e-12

# Detector and pump law
# The codes bracket the gain calibration's picks at every corner (7 to 27), and the
# offsets cover the modulator's phase swing on a fractional channel (about 450 ps).
# The model fits its line through the rows within 25 ps of zero, and the law bends
# there: without the 10 ps rows the fit's slope fell by 0.7% at tt (code 13). From 40 to
# 450 ps the charge lies within 1.1% of a line (every code at tt, ss and ff), so nothing
# is run in between. Without the 100 and 220 ps rows the model's bandwidth moved by 0.6%
# at most (model bench at tt and ss, development runs).
LAW_CODES = (7, 13, 27)
LAW_FINE_PS = (2, 5, 10, 20)
LAW_COARSE_PS = (40, 450)
LAW_PERIOD = 1 / REF_HZ
LAW_VSEL = 3
LAW_CTRIM = 8
LAW_FIRST_EDGE = 1.2e-6
LAW_WARMUP = 1
LAW_GUARD = (5e-12, 120e-12)
LAW_CORE_RAMP = 100e-12
LAW_FALL_GUARD = (10e-12, 30e-12)
# Both sources fall together, so that a cycle has one falling edge to guard, and
# the falling edges, which only re-arm the detector's flops, get steps twice as long.
LAW_FALL_EXTRA = 2e-12
# The fast process switches faster and needs finer steps at its edges.
LAW_PILOT_PERIODS = {"tt": 12e-12, "ss": 12e-12, "ff": 8e-12}
LAW_PILOT_GROWTH = 6
# The bias and the pumps' up loops power up at steps under 1 ns, as in the bias deck, and
# the filter's slow approach to vpre after that runs at whatever step it allows.
LAW_START_PERIOD = 8e-9
LAW_START_UNTIL = 400e-9
LAW_MAX_STEP = 20e-9
LAW_COUNTER = 1e-12
LAW_SPAN = 400e-12
# The model's law has no memory of the cycle before, and 2 ps is a third of the
# ten-cycle agreement's 6 ps.
LAW_MEMORY_LIMIT = 2e-12


class MeasureError(ValueError):
    pass


def cpu_by_kind(seconds):
    """CPU seconds of the decks summed by kind, the deck name without its code or band."""
    kinds = {}
    for name, cpu in seconds.items():
        kind = re.sub(r"(_\w+|\d+)$", "", name)
        kinds[kind] = kinds.get(kind, 0.0) + cpu
    return kinds


def _bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def _level(bit, high="vdd_bench"):
    return high if bit else "0"


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {value}" for time, value in points) + ")"


def _buffered(name, source, node):
    """Bench source into a block input through 1 kOhm, 5 fF and two kit inverters."""
    return (f"R{name}_source {source} {name}_a 1k\n"
            f"C{name}_source {name}_a 0 5f\n"
            f"X{name}_inverter 0 vdd_bench {name}_a {name}_b {KIT_INVERTER}\n"
            f"X{name}_driver 0 vdd_bench {name}_b {node} {KIT_DRIVER}\n")


def _control(body, saves=""):
    save = f"save {saves}\n" if saves else ""
    return (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"
            f"{save}{body}\nrusage all\necho blocks_done = 1\n.endc\n.end\n")


def _crossings(times, values, level, rising):
    times = numpy.asarray(times, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("need matching times and values")
    if not numpy.all(numpy.isfinite(values)) or not numpy.all(numpy.diff(times) > 0):
        raise MeasureError("samples must be finite with rising times")
    if rising:
        index = numpy.nonzero((values[:-1] < level) & (values[1:] >= level))[0]
    else:
        index = numpy.nonzero((values[:-1] > level) & (values[1:] <= level))[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def _first_in(edges, start, stop, what):
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) == 0:
        raise MeasureError(f"no {what} between {start:.4e} and {stop:.4e} s")
    return float(inside[0])


# bias start-up and preset levels

def bias_deck(preamble):
    """One bias block from a supply ramp, then vsel through every level."""
    steps = [BIAS_SETTLED + (level - 1) * BIAS_LEVEL_TIME for level in range(1, VPRE_LEVELS)]
    sources = []
    for bit in range(3):
        points = [(0.0, 0)]
        state = 0
        for level, when in enumerate(steps, start=1):
            value = (level >> bit) & 1
            if value != state:
                points += [(when, f"{{vdd*{state}}}"), (when + EDGE, f"{{vdd*{value}}}")]
                state = value
        sources.append(f"Vvsel{bit} vsel{bit} 0 {_pwl(points)}")
    stop = BIAS_SETTLED + (VPRE_LEVELS - 1) * BIAS_LEVEL_TIME
    deck = ["* blocks bias start-up and preset levels", preamble,
            f"Vdd vdd 0 PWL(0 0 {BIAS_RAMP:.3e} {{vdd}})", *sources,
            "Xbias vsel0 vsel1 vsel2 nbias pbias nring vpre vdd 0 bias",
            ".option method=trap",
            _control(f"tran 1n {stop:.6e} 0 {BIAS_STEP:.3e} uic\n"
                     "wrdata bias.txt all", "all")]
    return "\n".join(deck), stop


def bias_state(folder, stop):
    """Node voltages of the bias at BIAS_SETTLED, and vpre at the end of each level."""
    path = os.path.join(folder, "bias.txt")
    try:
        with open(path) as table:
            header = table.readline().split()
    except OSError as problem:
        raise MeasureError(f"{path}: {problem}") from problem
    wave = loopmeasure.read_table(path, header)
    times = wave["time"]
    if times[-1] < stop * 0.999:
        raise spice.SimulationError(f"{path}: bias run ended at {times[-1]:.4e} s")
    state = {}
    for name in header:
        match = re.fullmatch(r"(?:v\()?((?:n\.)?xbias\.[\w.#]+|nbias|pbias|nring|vpre|vdd)\)?",
                             name.lower())
        if match:
            values = wave[name]
            now = float(numpy.interp(BIAS_SETTLED, times, values))
            before = float(numpy.interp(BIAS_SETTLED - BIAS_LEVEL_TIME, times, values))
            state[match.group(1)] = (now, before)
    missing = [port for port in BIAS_PORTS + ("vdd",) if port not in state]
    if missing:
        raise MeasureError(f"{path}: no bias output {', '.join(missing)}")
    for port in ("nbias", "pbias", "nring"):
        now, before = state[port]
        if abs(now - before) > BIAS_TOLERANCE * max(abs(now), 0.1):
            raise MeasureError(f"bias {port} still moves {abs(now - before) * 1e3:.3f} mV "
                               f"in the {BIAS_LEVEL_TIME * 1e9:.0f} ns before {BIAS_SETTLED:.1e} s")
    vpre = wave["vpre"] if "vpre" in wave else wave["v(vpre)"]
    levels = []
    for level in range(VPRE_LEVELS):
        sample = BIAS_SETTLED + level * BIAS_LEVEL_TIME - BIAS_STEP
        now, before = numpy.interp([sample, sample - VPRE_CHECK], times, vpre)
        if abs(now - before) > VPRE_TOLERANCE:
            raise MeasureError(f"vpre level {level} still moves {abs(now - before) * 1e3:.3f} mV")
        levels.append(float(now))
    return {node: values[0] for node, values in state.items()}, levels


def bias_nodeset(state):
    """.nodeset lines that put the bias where its own power-up left it."""
    # The later decks power their blocks from 0 V, but the bias starts from the
    # operating point next to the state of its own power-up run. Its core takes 100 to
    # 300 ns to settle, which a ring deck at 2 ps a step could not afford, and a uic
    # start from that state fails because .ic can't reach the devices' internal nodes.
    words = [f"v({node})={volts:.9f}" for node, volts in sorted(state.items())
             if "#" not in node]
    lines = []
    for start in range(0, len(words), 6):
        lines.append(("" if start == 0 else "+ ") + " ".join(words[start:start + 6]))
    return ".nodeset " + "\n".join(lines) + "\n"


def check_bias(times, waves, state, what, since, limit=BIAS_HOLD, ports=BIAS_PORTS):
    """The bias outputs of a deck must be back at the state of the power-up run by since.

    The blocks' own power-up kicks nring by about 12 mV for a nanosecond, which is left out."""
    times = numpy.asarray(times)
    for port in ports:
        values = numpy.asarray(waves[f"v({port})"])[times >= since]
        if len(values) == 0:
            raise MeasureError(f"{what}: no {port} samples after {since:.3e} s")
        worst = float(numpy.max(numpy.abs(values - state[port])))
        if worst > limit:
            raise MeasureError(f"{what}: {port} moves {worst * 1e3:.2f} mV from the "
                               f"{state[port]:.4f} V of the bias power-up")


BIAS_SAVES = " ".join(f"v({port})" for port in BIAS_PORTS)


# loop filter

def filter_deck(preamble, folder):
    """AC current into in of every ctrim code; out is left open."""
    lines = ["* blocks loop filter response", preamble, ".option rshunt=1e10",
             "Vhigh high 0 {vdd}", f"Vfilter_bias filter_bias 0 {FILTER_BIAS_VOLTS}"]
    vectors = []
    for code in FILTER_CODES:
        select = " ".join("high" if bit else "0" for bit in _bits(code, 4))
        lines += [f"Iin{code} 0 in{code} dc 0 ac 1",
                  f"Rfeed{code} in{code} filter_bias 1g",
                  f"Xfilter{code} in{code} out{code} {select} high 0 loopfilter"]
        vectors += [f"v(in{code})", f"v(out{code})"]
    low, high = FILTER_BAND
    lines.append(_control(f"ac dec 20 {low:g} {high:g}\n"
                          f"wrdata {os.path.join(folder, 'filter.txt')} {' '.join(vectors)}"))
    return "\n".join(lines)


def read_filter(path):
    """Frequencies, input impedances and transfers of every code from the AC table."""
    try:
        with open(path) as table:
            header = table.readline().split()
            rows = [line.split() for line in table if line.strip()]
        data = numpy.array(rows, dtype=float)
    except (OSError, ValueError) as problem:
        raise MeasureError(f"{path}: {problem}") from problem
    width = 1 + 4 * len(FILTER_CODES)
    if data.ndim != 2 or data.shape[1] != width or len(data) < 10:
        raise MeasureError(f"{path}: expected {width} columns and ten or more rows")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    hertz = data[:, 0]
    impedances, transfers = [], []
    for index in range(len(FILTER_CODES)):
        base = 1 + 4 * index
        voltage_in = data[:, base] + 1j * data[:, base + 1]
        voltage_out = data[:, base + 2] + 1j * data[:, base + 3]
        impedances.append(voltage_in)
        transfers.append(voltage_out / voltage_in)
    return hertz, impedances, transfers


def network(hertz, r1, c1, c2, r3, c3):
    """Input impedance and transfer to out of the ideal third-order network."""
    s = 2j * math.pi * numpy.asarray(hertz, dtype=float)
    shunt = 1 / (r3 + 1 / (s * c3))
    admittance = s * c2 + 1 / (r1 + 1 / (s * c1)) + shunt
    impedance = 1 / admittance
    return impedance, 1 / (1 + s * r3 * c3)


def fit_filter(hertz, impedance, transfer):
    """R1, C1, C2, R3 and C3 that best match a measured impedance and transfer.

    A linear solve gives the start, and Gauss-Newton on the logarithms of the five
    values then fits both curves to equal relative error."""
    hertz = numpy.asarray(hertz, dtype=float)
    impedance = numpy.asarray(impedance, dtype=complex)
    transfer = numpy.asarray(transfer, dtype=complex)
    if not (len(hertz) == len(impedance) == len(transfer)) or len(hertz) < 10:
        raise MeasureError("need ten or more points of impedance and transfer")
    if not (numpy.all(numpy.isfinite(impedance)) and numpy.all(numpy.isfinite(transfer))):
        raise MeasureError("non-finite filter response")
    s = 2j * math.pi * hertz

    # R3 C3 from the transfer
    excess = 1 / transfer - 1
    tau3 = float(numpy.real(numpy.sum(numpy.conj(s) * excess)) / numpy.sum(numpy.abs(s) ** 2))

    # Y (1 + s t1) = s (C1 + C2) + s^2 t1 C2 + s C3 T (1 + s t1), and s^2 T = (s - s T) / t3,
    # so four unknowns: t1, C1 + C2 + C3 t1 / t3, t1 C2 and C3 (1 - t1 / t3).
    admittance = 1 / impedance
    columns = [-s * admittance, s, s ** 2, s * transfer]
    weight = 1 / numpy.abs(admittance)
    matrix = numpy.stack(columns, axis=1) * weight[:, None]
    target = admittance * weight
    scale = numpy.max(numpy.abs(matrix), axis=0)
    solution, *_ = numpy.linalg.lstsq(
        numpy.vstack([(matrix / scale).real, (matrix / scale).imag]),
        numpy.concatenate([target.real, target.imag]), rcond=None)
    tau1, total, product, share = solution / scale
    if not (tau1 > 0 and tau3 > 0 and abs(tau1 / tau3 - 1) > 0.05):
        raise MeasureError(f"filter time constants {tau1:.3e} and {tau3:.3e} s do not fit")
    c2 = product / tau1
    c3 = share / (1 - tau1 / tau3)
    c1 = total - c2 - c3 * tau1 / tau3
    start = numpy.array([tau1 / c1, c1, c2, tau3 / c3, c3])
    if not numpy.all(start > 0):
        # a rough start from the lowest frequency: the capacitance split 50 : 1 : 1/2
        lowest = float(admittance[0].imag / (2 * math.pi * hertz[0]))
        c1, c2, c3 = lowest / 1.03, lowest / 51.5, lowest / 103
        start = numpy.array([tau1 / c1, c1, c2, tau3 / c3, c3])
    if not numpy.all(start > 0):
        raise MeasureError(f"filter response does not fit the network (start {start})")

    def residual(logs):
        model_impedance, model_transfer = network(hertz, *numpy.exp(logs))
        errors = numpy.concatenate([model_impedance / impedance - 1,
                                    model_transfer / transfer - 1])
        return numpy.concatenate([errors.real, errors.imag])

    def cost(logs):
        with numpy.errstate(all="ignore"):
            total = float(numpy.sum(residual(logs) ** 2))
        return total if math.isfinite(total) else math.inf

    logs = numpy.log(start)
    damping = 1e-3
    try:
        for _ in range(80):
            errors = residual(logs)
            jacobian = numpy.empty((len(errors), 5))
            for index in range(5):
                shifted = logs.copy()
                shifted[index] += 1e-6
                jacobian[:, index] = (residual(shifted) - errors) / 1e-6
            normal = jacobian.T @ jacobian
            gradient = jacobian.T @ errors
            step = numpy.linalg.solve(normal + damping * numpy.diag(numpy.diag(normal)),
                                      -gradient)
            # steps are held to a factor of e a value, so a poor start can't run off
            step = numpy.clip(step, -1, 1)
            if cost(logs + step) < cost(logs):
                logs = logs + step
                damping = max(damping / 3, 1e-9)
                if numpy.max(numpy.abs(step)) < 1e-9:
                    break
            else:
                damping *= 10
    except numpy.linalg.LinAlgError as problem:
        raise MeasureError(f"filter fit: {problem}") from problem
    values = numpy.exp(logs)
    worst = float(numpy.max(numpy.abs(residual(logs))))
    if worst > FILTER_FIT_LIMIT:
        raise MeasureError(f"filter fit error {worst * 100:.2f}% (ports swapped or not "
                           "a third-order network)")
    return tuple(float(value) for value in values), worst


# oscillator and divider

def ring_schedule(timing=RING_TIMING):
    """(start of measurement, end) of each vctrl level, and the PWL of vctrl, for a timing
    of (levels in their order, first settling time, settling time after a step of up
    to LEVEL_STEP).

    The ring powers up at the top level, where its bias leg carries the most current
    and settles fastest, and larger steps wait LONG_SETTLE."""
    order, first, settle = timing
    windows = []
    points = [(0.0, order[0])]
    start = first
    for index, volts in enumerate(order):
        if index:
            previous = order[index - 1]
            points += [(start, previous), (start + LEVEL_SLEW, volts)]
            large = abs(volts - previous) > LEVEL_STEP * (1 + 1e-9)
            begin = start + (max(settle, LONG_SETTLE) if large else settle)
        else:
            begin = start
        windows.append((begin, begin + LEVEL_MEASURE))
        start = begin + LEVEL_MEASURE
    return windows, points, start


def oscillator_deck(preamble, state, rings, bias=False, timing=RING_TIMING):
    """Rings listed as (name, band, whole divider), on nring held at the bias state, or on
    a bias block of their own.

    A ring without the whole divider drives the input load of the divider's first cell.
    The cells cost more than the ring and sit behind a buffer, and the twin of band 8
    shows what they move."""
    windows, points, stop = ring_schedule(timing)
    ramp = f"PWL(0 0 {RING_RAMP:.3e} {{vdd}})"
    lines = [f"* blocks oscillator, rings {', '.join(name for name, _, _ in rings)}", preamble,
             "Vdd vdd 0 {vdd}", "Vdd_bench vdd_bench 0 {vdd}", f"Vdd_ring vdd_ring 0 {ramp}",
             f"Vvctrl vctrl 0 {_pwl([(t, f'{v:.4f}') for t, v in points])}"]
    if bias:
        lines.append("Xbias 0 0 0 nbias pbias nring vpre vdd 0 bias")
    else:
        # nring only drives gates, and inside the measurement windows the bias block's
        # own output stays within a few uV of its state (band 8 runs on both to show
        # it). It ramps with the ring's supply.
        lines.append(f"Vnring nring 0 PWL(0 0 {RING_RAMP:.3e} {state['nring']:.9f})")
    lines += [f"Vp{bit} p{bit} 0 {ramp if bit_on else 0}"
              for bit, bit_on in enumerate(_bits(DIVIDER_P, 4))]
    saves = []
    for name, band, whole in rings:
        select = " ".join(_level(bit, "vdd_ring") for bit in _bits(band, 4))
        # A short pull on outp breaks the symmetry of the start from 0 V.
        lines.append(f"""Xvco{name} vctrl {select} nring outp{name} outn{name} vdd_ring 0 vco
Ikick{name} outp{name} 0 PULSE(0 50u 50p 10p 10p 50p 1)
Xclock{name} outp{name} outn{name} clk_out{name} vdd_ring 0 outbuf
Cclock{name} clk_out{name} 0 {CLOCK_LOAD}
Xdivclock{name} outp{name} outn{name} divclk{name} vdd_ring 0 outbuf""")
        saves.append(f"v(clk_out{name})")
        if whole:
            lines.append(f"""Xdivider{name} divclk{name} p0 p1 p2 p3 div{name} vdd_ring 0 divider
Xdiv_load{name} 0 vdd_ring div{name} div_load{name} {KIT_INVERTER}
Cdiv_load{name} div_load{name} 0 1f""")
            saves += [f"v(divclk{name})", f"v(div{name})", f"v(outp{name})", f"v(outn{name})"]
            saves += [f"v(xdivider{name}.clk{cell})" for cell in range(1, 5)]
        else:
            lines.append(f"Cfirst{name} divclk{name} 0 {FIRST_CELL_LOAD}")
    if bias:
        lines.append(bias_nodeset(state))
    lines.append(".option method=trap")
    deck_name = f"ring_{rings[0][0]}"
    saves += [f"v({port})" for port in BIAS_PORTS] if bias else ["v(nring)"]
    lines.append(_control(f"tran 0.5p {stop:.6e} 0 {RING_MAX_STEP:.3e}\n"
                          f"wrdata {deck_name}.txt {' '.join(saves)}", " ".join(saves)))
    return "\n".join(lines), deck_name, saves, stop


def ring_groups():
    """One ring a deck, because rings side by side force every deck onto the edges of all.

    Every band runs on the first cell's load with nring held at the bias state. The
    twin of band 8 runs on the whole divider and its own bias block, at TWIN_TIMING."""
    groups = [[(str(band), band, False)] for band in BANDS]
    return groups + [[(TWIN, DELAY_BAND, True)]]


def level_frequency(rising, falling, begin, end):
    """Frequency from the clock edges in [begin, end], and how much the period grew across it.

    Rising and falling edges share one period and keep their own offsets, so a window
    of two cycles is enough."""
    series = []
    for edges in (rising, falling):
        edges = numpy.asarray(edges, dtype=float)
        inside = edges[(edges >= begin) & (edges <= end)]
        if len(inside) < 2:
            raise MeasureError(f"only {len(inside)} edges of one sense between "
                               f"{begin:.4e} and {end:.4e} s")
        gaps = numpy.diff(inside)
        if numpy.max(gaps) > 1.2 * numpy.min(gaps):
            raise MeasureError(f"irregular edges between {begin:.4e} and {end:.4e} s")
        series.append(inside)
    if len(series[0]) + len(series[1]) < 4:
        raise MeasureError(f"fewer than four edges between {begin:.4e} and {end:.4e} s")
    counts = [numpy.arange(len(edges)) for edges in series]
    matrix = numpy.zeros((sum(len(edges) for edges in series), 3))
    matrix[:len(series[0]), 0] = counts[0]
    matrix[len(series[0]):, 0] = counts[1]
    matrix[:len(series[0]), 1] = 1
    matrix[len(series[0]):, 2] = 1
    (period, _, _), *_ = numpy.linalg.lstsq(matrix, numpy.concatenate(series), rcond=None)
    if not period > 0:
        raise MeasureError("edges do not advance")
    growth = [(edges[-1] - edges[-2]) - (edges[1] - edges[0]) for edges in series
              if len(edges) >= 3]
    drift = float(numpy.mean(growth) / period) if growth else 0.0
    return 1 / period, drift


def oscillator_table(times, waves, names, vdd, timing=RING_TIMING):
    """{name: [(vctrl, hertz)]} and the largest period change within a level."""
    windows, _, _ = ring_schedule(timing)
    order = timing[0]
    table = {}
    worst = 0.0
    for name in names:
        wave = waves[f"v(clk_out{name})"]
        rising = _crossings(times, wave, vdd / 2, True)
        falling = _crossings(times, wave, vdd / 2, False)
        rows = []
        for volts, (begin, end) in zip(order, windows):
            hertz, drift = level_frequency(rising, falling, begin, end)
            rows.append((volts, hertz))
            worst = max(worst, abs(drift))
        table[name] = sorted(rows)
    return table, worst


def divider_delay(times, waves, band, vdd, settled=TWIN_TIMING[1]):
    """Delay from the ring edge that completes a count to div rising, both buffers' worth included.

    The ring edge is the rising crossing of outp and outn before the divider clock edge
    that starts the ripple."""
    def edges(name, rising=True):
        return loopmeasure.rising_edges(times, waves[name] if rising else vdd - waves[name],
                                        vdd / 2, vdd / 4)

    out = edges(f"v(div{band})")
    out = out[out > settled]
    if len(out) == 0:
        raise MeasureError(f"no divider edge after the ring of band {band} settled")
    stages = []
    for cell in range(1, 5):
        name = f"v(xdivider{band}.clk{cell})"
        stages.append(numpy.sort(numpy.concatenate((edges(name), edges(name, False)))))
    clock = edges(f"v(divclk{band})")
    ring = _crossings(times, waves[f"v(outp{band})"] - waves[f"v(outn{band})"], 0.0, True)
    delays = []
    for edge in out:
        start = edge - loopmeasure.ripple_delay(edge, stages, clock)
        before = ring[ring < start]
        if len(before) == 0:
            raise MeasureError(f"no ring edge before the clock edge at {start:.4e} s")
        delays.append(edge - before[-1])
    return float(numpy.median(delays))


# charge pump and preset switch

def pump_levels(vdd, sequence):
    """(out, end of the level) in the order they are run; None in a sequence is vdd."""
    levels, end = [], 0.0
    for volts, hold in sequence:
        end += hold
        levels.append((vdd if volts is None else volts, end))
    return levels


def pump_groups():
    """Codes of each pump deck; every deck has its own bias block."""
    codes = list(PUMP_CODES)
    return [codes[start:start + PUMP_CODES_PER_DECK]
            for start in range(0, len(codes), PUMP_CODES_PER_DECK)]


def pump_deck(preamble, codes, vdd, sequence, name, probes=False, helds=("up", "dn"),
              cases=None, vsel=0):
    """Each code with each held case (up alone and dn alone unless told) while out steps
    through the sequence; cases, where given, are the (held case, code) pairs instead. The
    bias block's vpre sits at level vsel."""
    levels = pump_levels(vdd, sequence)
    supply_up = PUMP_SUPPLY_START + BIAS_RAMP
    points = [(0.0, 0.0), (PUMP_SUPPLY_START, 0.0), (supply_up, levels[0][0])]
    for (before, when), (volts, _) in zip(levels, levels[1:]):
        points += [(when, before), (when + PUMP_LEVEL_EDGE, volts)]
    stop = levels[-1][1]
    points.append((stop, levels[-1][0]))
    # The pumps power up with their own bias block here: an operating point with the
    # pumps in it does not converge, and uic can't carry the bias over from its own run.
    # The 10 GOhm shunt keeps the run going at ff while the pumps' supply ramps.
    lines = [f"* blocks pump currents, codes {', '.join(str(code) for code in codes)}, "
             f"out {name}", preamble, ".option rshunt=1e10",
             f"Vdd vdd 0 PWL(0 0 {BIAS_RAMP:.3e} {{vdd}})", STARTUP_GUARD,
             f"Vdd_pump vdd_pump 0 PWL(0 0 {PUMP_SUPPLY_START:.3e} 0 {supply_up:.3e} {{vdd}})",
             f"Vout out 0 {_pwl([(time, f'{volts:.6f}') for time, volts in points])}",
             f"Xbias {' '.join('vdd' if bit else '0' for bit in _bits(vsel, 3))} "
             "nbias pbias nring vpre vdd 0 bias"]
    saves = ["v(out)"]
    if cases is None:
        cases = [(held, code) for held in helds for code in codes]
    for held, code in cases:
        up, dn, force = PUMP_HELD[held]
        label = f"{held}{code}"
        icp = " ".join("vdd_pump" if bit else "0" for bit in _bits(code, 5))
        lines += [f"Vsense_{label} out out_{label} 0",
                  f"Xpump_{label} {_level(up, 'vdd_pump')} {_level(1 - up, 'vdd_pump')} "
                  f"{_level(dn, 'vdd_pump')} {_level(1 - dn, 'vdd_pump')} 0 "
                  f"{_level(force, 'vdd_pump')} {icp} "
                  f"nbias pbias vpre out_{label} vdd_pump 0 chargepump"]
        saves.append(f"i(vsense_{label})")
    if probes:
        # two preset probes with opposite currents, so vpre carries none
        for sign, label in ((1, "plus"), (-1, "minus")):
            probe = _pwl([(0.0, 0), (PUMP_PROBE_START, 0),
                          (PUMP_PROBE_START + 10e-9, f"{sign * PRESET_PROBE:.3e}")])
            lines += [f"Iprobe_{label} 0 preset_{label} {probe}",
                      f"Xpreset_{label} 0 vdd_pump 0 vdd_pump vdd_pump 0 0 0 0 0 0 nbias pbias "
                      f"vpre preset_{label} vdd_pump 0 chargepump"]
        saves += ["v(preset_plus)", "v(preset_minus)"]
    lines.append(".option method=trap")
    saves += [f"v({port})" for port in BIAS_PORTS]
    deck_name = f"pump_{name}"
    lines.append(_control(f"tran 10p {stop:.6e} 0 {PUMP_MAX_STEP:.3e} uic\n"
                          f"wrdata {deck_name}.txt {' '.join(saves)}", " ".join(saves)))
    return "\n".join(lines), deck_name, saves, stop


def held_table(times, waves, codes, vdd, sequence, helds, floor=None):
    """{code: [(vout, amps of each held case)]} from the end of every out level, sorted by out.

    i(Vsense) is the current from the out source into the pump's out, and each held case
    comes with the sign that makes its own current positive. A level whose current still
    moves over its last PUMP_SETTLE_CHECK, against the larger of its current and the floor
    (a code step's current at the code unless given), fails the table."""
    levels = pump_levels(vdd, sequence)
    if times[-1] < levels[-1][1] * 0.999:
        raise MeasureError(f"pump run ended at {times[-1]:.4e} s")
    volts = numpy.array([level for level, _ in levels])
    samples = numpy.array([end for _, end in levels]) - PUMP_SAMPLE_BEFORE
    order = numpy.argsort(volts)
    inside = (volts >= PUMP_WINDOW[0] - 1e-9) & (volts <= PUMP_WINDOW[1] + 1e-9)
    limits = numpy.where(inside, PUMP_SETTLE_LIMIT, PUMP_EDGE_SETTLE_LIMIT)
    table = {}
    for code in codes:
        least = code * PUMP_STEP_AMPS if floor is None else floor
        rows = []
        for held, sign in helds:
            current = sign * numpy.asarray(waves[f"i(vsense_{held}{code})"])
            late = numpy.interp(samples, times, current)
            early = numpy.interp(samples - PUMP_SETTLE_CHECK, times, current)
            moving = numpy.abs(late - early) / numpy.maximum(numpy.abs(late), least)
            moving = moving / limits
            if numpy.max(moving) > 1:
                where = int(numpy.argmax(moving))
                raise MeasureError(f"pump {held} code {code} still settling at "
                                   f"{volts[where]:.3f} V: "
                                   f"{moving[where] * limits[where] * 100:.3f}% in "
                                   f"{PUMP_SETTLE_CHECK * 1e9:.0f} ns")
            rows.append(late[order])
        table[code] = [tuple(float(value) for value in row) for row in zip(volts[order], *rows)]
    return table


def pump_table(times, waves, codes, vdd, sequence):
    """{code: [(vout, up amps, down amps)]}."""
    return held_table(times, waves, codes, vdd, sequence, (("up", -1), ("dn", 1)))


def force_table(times, waves, code, vdd, sequence=FORCE_SEQUENCE):
    """{code: [(vout, amps with dn low, amps with dn high)]}, both sourced into out.

    Force must source inside the window with dn low; with dn high the current may fall
    (the sink taking its share) but not turn to sinking more than the pump sources."""
    table = held_table(times, waves, (code,), vdd, sequence, (("force", -1), ("force_dn", -1)))
    for volts, amps, amps_dn in table[code]:
        if not amps > 0:
            raise MeasureError(f"force at code {code} does not source at {volts:.3f} V")
        if amps_dn < -amps:
            raise MeasureError(f"force with dn high at code {code} sinks {-amps_dn:.3e} A at "
                               f"{volts:.3f} V")
    return table


def leak_table(times, waves, vdd, sequence=FORCE_SEQUENCE):
    """[(vout, amps with up high, with dn high, with both low)] at code 0 with force low, each
    into out. Leakage of a code step or more means a slice is not off and fails."""
    table = held_table(times, waves, (0,), vdd, sequence, (("up", -1), ("dn", -1), ("idle", -1)),
                       LEAK_FLOOR)
    for row in table[0]:
        if max(abs(amps) for amps in row[1:]) >= PUMP_STEP_AMPS:
            raise MeasureError(f"code 0 carries {max(row[1:], key=abs):.3e} A at {row[0]:.3f} V")
    return table[0]


def sequencer_parameter(text, name):
    """The integer value of one localparam of the sequencer's source, in any base."""
    found = re.findall(rf"\b{name}\s*=\s*(?:\d*'([bdh]))?([0-9a-fA-F_]+)\s*;", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} definitions of {name} in the sequencer, expected one")
    base, digits = found[0]
    return int(digits.replace("_", ""), {"b": 2, "h": 16}.get(base, 10))


def read_sequencer_setting(name, lowest, highest, path=SEQUENCER):
    """One localparam of the sequencer, which must lie from lowest to highest."""
    if not os.path.exists(path):
        raise ValueError(f"{path}: missing")
    with open(path) as source:
        try:
            value = sequencer_parameter(source.read(), name)
        except ValueError as problem:
            raise ValueError(f"{path}: {problem}") from problem
    if not lowest <= value <= highest:
        raise ValueError(f"{path}: {name} {value} outside {lowest}..{highest}")
    return value


def read_burst_code(path=SEQUENCER):
    """The RC calibration's burst code, from the BURST_CODE parameter of the sequencer."""
    return read_sequencer_setting("BURST_CODE", 1, PUMP_TOP_CODE, path)


def read_burst_level(path=SEQUENCER):
    """The vpre level that the RC calibration's burst starts from and its hold stays at."""
    return read_sequencer_setting("BURST_LEVEL", 0, VPRE_LEVELS - 1, path)


def merge_pump_tables(tables):
    """One table from the pump decks; a level that two decks measure must agree, and the
    first deck's value is kept."""
    merged = {}
    for table in tables:
        for code, rows in table.items():
            known = {row[0]: row for row in merged.get(code, [])}
            for row in rows:
                if row[0] in known:
                    floor = code * PUMP_STEP_AMPS
                    for first, second in zip(known[row[0]][1:], row[1:]):
                        if abs(first - second) > PUMP_TWIN_LIMIT * max(abs(first), floor):
                            raise MeasureError(f"pump code {code} at {row[0]:.3f} V: "
                                               f"{first:.4e} A in one deck, {second:.4e} A "
                                               "in another")
                else:
                    known[row[0]] = row
            merged[code] = sorted(known.values())
    return merged


def preset_ohms(times, waves, vdd, sequence):
    """Resistance of the preset gate from the two probes at the end of the first level."""
    sample = pump_levels(vdd, sequence)[0][1] - PUMP_SAMPLE_BEFORE
    plus, minus = (float(numpy.interp(sample, times, waves[f"v(preset_{label})"]))
                   for label in ("plus", "minus"))
    ohms = (plus - minus) / (2 * PRESET_PROBE)
    if not ohms > 0:
        raise MeasureError(f"preset probes give {ohms:.4g} Ohm")
    return ohms


def check_pump(table, vdd):
    """The pump must source with up and sink with dn inside the window, rising with the code."""
    middle = []
    for code, rows in sorted(table.items()):
        inside = [(up, down) for volts, up, down in rows
                  if PUMP_WINDOW[0] <= volts <= PUMP_WINDOW[1]]
        if not inside or min(min(pair) for pair in inside) <= 0:
            raise MeasureError(f"pump code {code} does not source and sink inside the window")
        middle.append(numpy.mean([pair[0] for pair in inside]))
    if not all(later > earlier for earlier, later in zip(middle, middle[1:])):
        raise MeasureError("pump up current does not rise with the code")


# detector

def pfd_schedule():
    """Reference and divider edges: warm-up, ref leading, div leading, aligned."""
    starts = [PFD_PERIOD * (index + 0.5) for index in range(4)]
    ref = [starts[0], starts[1], starts[2] + PFD_LEAD, starts[3]]
    div = [starts[0], starts[1] + PFD_LEAD, starts[2], starts[3]]
    return ref, div, starts


def _clock_pwl(edges):
    points = [(0.0, 0)]
    for edge in edges:
        points += [(edge - EDGE / 2, 0), (edge + EDGE / 2, "{vdd}"),
                   (edge + PFD_PERIOD / 2 - EDGE / 2, "{vdd}"),
                   (edge + PFD_PERIOD / 2 + EDGE / 2, 0)]
    return _pwl(points)


def pfd_deck(preamble, state):
    """Detector driven through kit inverters into the pump, bias from its power-up state."""
    ref, div, starts = pfd_schedule()
    # the kit pair delays both clocks alike; edges are read at the detector pins
    stop = starts[-1] + PFD_PERIOD * 0.75
    # With the pump in it, the operating point from the bias nodeset fails at ff unless
    # every node has 1 GOhm to ground, which takes under 1 nA. A power-up start instead
    # stops with a timestep too small in the bias core at the first clock edge.
    lines = ["* blocks detector delays and reset", preamble, ".option rshunt=1e9",
             "Vdd vdd 0 {vdd}", "Vdd_bench vdd_bench 0 {vdd}",
             "Vdd_core vdd_core 0 PWL(0 0 100p {vdd})",
             "Xbias 0 0 0 nbias pbias nring vpre vdd 0 bias",
             f"Vref_source ref_source 0 {_clock_pwl(ref)}",
             f"Vdiv_source div_source 0 {_clock_pwl(div)}",
             _buffered("ref", "ref_source", "ref"), _buffered("div", "div_source", "div"),
             "Xpfd ref div 0 up upb dn dnb vdd_core 0 pfd",
             "Xpump up upb dn dnb 0 0 vdd_bench 0 0 vdd_bench 0 nbias pbias vpre out vdd_core 0 "
             "chargepump",
             f"Vout out 0 {PUMP_HOLD_VOLTS}", bias_nodeset(state), ".option method=trap"]
    saves = ["v(ref)", "v(div)", "v(up)", "v(dn)"] + [f"v({port})" for port in BIAS_PORTS]
    lines.append(_control(f"tran 0.5p {stop:.6e} 0 {PFD_MAX_STEP:.3e}\n"
                          f"wrdata pfd.txt {' '.join(saves)}", " ".join(saves)))
    return "\n".join(lines), saves, stop


def _overlap(times, first, second, level, start, stop):
    both = numpy.minimum(first, second)
    grid = numpy.linspace(start, stop, 20001)
    above = numpy.interp(grid, times, both) >= level
    return float(numpy.sum(above) * (grid[1] - grid[0]))


def pfd_figures(times, waves, vdd):
    """Reset pulse (both outputs high), ref-to-up and div-to-dn delays."""
    _, _, starts = pfd_schedule()
    half = vdd / 2
    edges = {name: _crossings(times, waves[f"v({name})"], half, True)
             for name in ("ref", "div", "up", "dn")}
    window = PFD_PERIOD / 2

    def delay(cause, effect, start):
        begin = _first_in(edges[cause], start - window / 2, start + window, cause + " edge")
        return _first_in(edges[effect], begin, begin + window, effect + " edge") - begin

    up_delay = delay("ref", "up", starts[1])
    dn_delay = delay("div", "dn", starts[2])
    aligned = starts[3]
    reset = _overlap(times, waves["v(up)"], waves["v(dn)"], half,
                     aligned - window / 2, aligned + window)
    if reset <= 0:
        raise MeasureError("up and dn are never high together on aligned edges")
    for figure in (up_delay, dn_delay, reset):
        if not 0 < figure < window:
            raise MeasureError(f"detector time {figure:.3e} s outside (0, {window:.1e})")
    return {"pfd_reset_s": reset, "pfd_up_delay_s": up_delay, "pfd_dn_delay_s": dn_delay}


# detector and pump law

def law_offsets():
    """Divider-minus-reference offsets of the measured cycles, in the order they run.

    Signs alternate so that the filter stays near its preset level. Offset 0 comes
    first and again after each of the two largest offsets, which shows any memory of
    the pump from one cycle to the next."""
    offsets = [0]
    for picoseconds in LAW_FINE_PS + LAW_COARSE_PS[:-1]:
        offsets += [picoseconds, -picoseconds]
    largest = LAW_COARSE_PS[-1]
    offsets += [largest, 0, -largest, 0]
    return [picoseconds * 1e-12 for picoseconds in offsets]


def law_schedule():
    """Source edges of the warm-up and measured cycles, the preset release and the stop
    time. Both sources fall half a period after the reference edge."""
    offsets = law_offsets()
    edges = [LAW_FIRST_EDGE + cycle * LAW_PERIOD for cycle in range(LAW_WARMUP + len(offsets))]
    div = edges[:LAW_WARMUP] + [edge + offset for edge, offset in zip(edges[LAW_WARMUP:], offsets)]
    falls = [edge + LAW_PERIOD / 2 for edge in edges]
    return {"ref": edges, "div": div,
            "falls": {"ref": falls, "div": falls},
            "measured": edges[LAW_WARMUP:], "offsets": offsets,
            "release": edges[LAW_WARMUP - 1] + LAW_PERIOD / 4,
            "stop": edges[-1] + 3 * LAW_PERIOD / 4}


def _driven(node, source):
    """Two kit inverters from a bench source to a detector input."""
    return (f"X{node}_inverter 0 vdd {source} {node}_b {KIT_INVERTER}\n"
            f"X{node}_driver 0 vdd {node}_b {node} {KIT_DRIVER}")


def _law_clock(edges, falls):
    points = [(0.0, 0)]
    for edge, fall in zip(edges, falls):
        points += [(edge - EDGE / 2, 0), (edge + EDGE / 2, "{vdd}"),
                   (fall - EDGE / 2, "{vdd}"), (fall + EDGE / 2, 0)]
    return _pwl(points)


def step_windows(windows):
    """The (start, stop) windows merged where they overlap, in time order."""
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], stop)
        else:
            merged.append([start, stop])
    return [tuple(window) for window in merged]


def law_guards(plan):
    """(start, stop) from just before every rising source edge to the end of the pump's
    switching, and the same across every falling edge, where the kit inverters stop the
    run with a timestep too small after a long step."""
    rising = plan["ref"] + plan["div"]
    falling = plan["falls"]["ref"] + plan["falls"]["div"]
    return ([(edge - LAW_GUARD[0], edge + LAW_GUARD[1]) for edge in rising],
            [(edge - LAW_FALL_GUARD[0], edge + LAW_FALL_GUARD[1]) for edge in falling])


def _pilot(windows, period, start=None, coarse=(), extra=0.0):
    # ngspice takes one maximum step for the whole run, and the detector and pump
    # need steps near 1.2 ps at their edges (0.8 ps at ff), so a pilot sine sets the
    # step. Its period is 12 ps (8 ps) inside a window and grows by 6 ps for every ps
    # outside, and its truncation error holds the step near a tenth of the period. A
    # coarse window starts extra ps out, and start caps the period until a given time.
    # A 16 ps period stopped the run at a detector edge at tt with a timestep too
    # small, and 12 ps did at ff.
    terms = [f"max({begin:.6e}-time,time-{end:.6e})" for begin, end in windows]
    terms += [f"(max(max({begin:.6e}-time,time-{end:.6e}),0)+{extra:.4g})"
              for begin, end in coarse]
    while len(terms) > 1:
        terms = [f"min({a},{b})" if b else a
                 for a, b in zip(terms[::2], terms[1::2] + [None] * (len(terms) % 2))]
    grown = f"{period:.4g} + {LAW_PILOT_GROWTH}*v(pilot_distance)"
    cap = ""
    if start:
        longest, until = start
        grown = f"min({grown}, v(pilot_cap))"
        cap = (f"Vpilot_cap pilot_cap 0 PWL(0 {longest:.4g} {until:.6e} {longest:.4g} "
               f"{until + 1e-9:.6e} 1)\n")
    return (f"Bpilot_distance pilot_distance 0 V={{max({terms[0]},0)}}\n" + cap +
            f"Bpilot_phase 0 pilot_phase I={{1p/({grown})}}\n"
            "Cpilot_phase pilot_phase 0 1p\n"
            "Bpilot pilot 0 V={sin(6.2831853*v(pilot_phase))}\n"
            "Cpilot pilot 0 1p")


def law_deck(preamble, vpre, process, codes=LAW_CODES):
    """Detector, pump and filter at each code, each with its own bias block and kit
    drivers, through the offsets of law_schedule; a counter per pump integrates its
    current into the filter."""
    plan = law_schedule()
    rising, falling = law_guards(plan)
    supply_up = PUMP_SUPPLY_START + LAW_CORE_RAMP
    late = f"PWL(0 0 {PUMP_SUPPLY_START:.3e} 0 {supply_up:.3e} {{vdd}})"
    preset = _pwl([(0.0, 0), (PUMP_SUPPLY_START, 0), (supply_up, "{vdd}"),
                   (plan["release"], "{vdd}"), (plan["release"] + EDGE, 0)])
    # Detector and pump come up after the bias, as in the pump decks, and preset
    # holds out at vpre until the warm-up edges have reset the detectors. The kit
    # drivers ramp with the bias, because at ff a run stops in them when they ramp
    # with the detector.
    lines = [f"* blocks detector and pump law, codes {', '.join(str(code) for code in codes)}",
             preamble, ".option rshunt=1e10",
             f"Vdd vdd 0 PWL(0 0 {BIAS_RAMP:.3e} {{vdd}})", STARTUP_GUARD,
             f"Vdd_core vdd_core 0 {late}",
             f"Vpreset preset 0 {preset}",
             f"Vref_source ref_source 0 {_law_clock(plan['ref'], plan['falls']['ref'])}",
             f"Vdiv_source div_source 0 {_law_clock(plan['div'], plan['falls']['div'])}",
             _pilot(step_windows(rising + [(PUMP_SUPPLY_START - LAW_GUARD[0],
                                            supply_up + LAW_GUARD[1])]),
                    LAW_PILOT_PERIODS[process], (LAW_START_PERIOD, LAW_START_UNTIL),
                    coarse=step_windows(falling), extra=LAW_FALL_EXTRA)]
    vsel = " ".join(_level(bit, "vdd") for bit in _bits(LAW_VSEL, 3))
    trim = " ".join(_level(bit, "vdd_core") for bit in _bits(LAW_CTRIM, 4))
    saves, ics = [], []
    for code in codes:
        icp = " ".join(_level(bit, "vdd_core") for bit in _bits(code, 5))
        label = f"c{code}"
        lines += [_driven(f"ref_{label}", "ref_source"), _driven(f"div_{label}", "div_source"),
                  f"Xbias_{label} {vsel} nbias_{label} pbias_{label} nring_{label} vpre_{label} "
                  "vdd 0 bias",
                  f"Xpfd_{label} ref_{label} div_{label} 0 up_{label} upb_{label} dn_{label} "
                  f"dnb_{label} vdd_core 0 pfd",
                  f"Xpump_{label} up_{label} upb_{label} dn_{label} dnb_{label} preset 0 {icp} "
                  f"nbias_{label} pbias_{label} vpre_{label} out_{label} vdd_core 0 chargepump",
                  f"Vsense_{label} out_{label} in_{label} 0",
                  f"Fcount_{label} 0 count_{label} Vsense_{label} 1",
                  f"Ccount_{label} count_{label} 0 {LAW_COUNTER:.4g}",
                  f"Xfilter_{label} in_{label} vctrl_{label} {trim} vdd_core 0 loopfilter"]
        saves += [f"v(ref_{label})", f"v(div_{label})", f"v(count_{label})", f"v(in_{label})",
                  f"v(nbias_{label})", f"v(pbias_{label})"]
        ics += [f"v({node})={vpre:.6f}" for node in
                (f"out_{label}", f"in_{label}", f"vctrl_{label}", f"xfilter_{label}.c1top")]
    # C1 would take microseconds to reach vpre through the preset gate, so the
    # filter starts there.
    lines.append(".ic " + " ".join(ics))
    # Trap stops at ff on the first measured edge, where gear runs through.
    lines.append(".option method=gear maxord=2")
    lines.append(_control(f"tran 1p {plan['stop']:.6e} 0 {LAW_MAX_STEP:.3e} uic\n"
                          f"wrdata law.txt {' '.join(saves)}", " ".join(saves)))
    return "\n".join(lines), saves, plan


def law_table(times, waves, codes, plan, vdd, log=print):
    """{code: [(offset, charge)]} sorted by offset, and the mean out voltage.

    The offset is the divider edge minus the reference edge at the detector pins, and
    the charge is what the counter took in from a quarter period before the reference
    source edge to three quarters after. Offset 0 is run three times; the first is kept
    and the others must agree with it."""
    times = numpy.asarray(times, dtype=float)
    if times[-1] < plan["stop"] * 0.999:
        raise MeasureError(f"law run ended at {times[-1]:.4e} s")
    half = vdd / 2
    period = LAW_PERIOD
    table, volts = {}, []
    for code in codes:
        label = f"c{code}"
        ref = _crossings(times, waves[f"v(ref_{label})"], half, True)
        div = _crossings(times, waves[f"v(div_{label})"], half, True)
        counter = numpy.asarray(waves[f"v(count_{label})"], dtype=float)
        rows, zeros = [], []
        for edge, offset in zip(plan["measured"], plan["offsets"]):
            ref_pin = _first_in(ref, edge - period / 4, edge + period / 4, f"code {code} ref edge")
            div_pin = _first_in(div, edge + offset - period / 4, edge + offset + period / 4,
                                f"code {code} div edge")
            begin, end = numpy.interp([edge - period / 4, edge + 3 * period / 4], times, counter)
            charge = (end - begin) * LAW_COUNTER
            volts.append(float(numpy.interp(edge - period / 4, times, waves[f"v(in_{label})"])))
            if offset == 0:
                zeros.append(charge)
                if len(zeros) > 1:
                    continue
            rows.append((float(div_pin - ref_pin), float(charge)))
        rows.sort()
        check_law(code, rows)
        slope = (rows[-1][1] - rows[0][1]) / (rows[-1][0] - rows[0][0])
        memory = (max(zeros) - min(zeros)) / slope
        log(f"# law code {code}: zero crossing {law_zero(rows) * 1e12:+.3f} ps, slope "
            f"{slope * 1e6:.3f} uA, offset 0 after the largest offsets moves {memory * 1e12:.3f} ps")
        if memory > LAW_MEMORY_LIMIT:
            raise MeasureError(f"law code {code}: the charge at offset 0 moves by the charge of "
                               f"{memory * 1e12:.2f} ps after a large offset")
        table[code] = rows
    # The previous cycle's charge on C2 is still decaying at a cycle's start, so out
    # differs from cycle to cycle by tens of mV, which the pump's tables carry.
    log(f"# law out {min(volts):.4f} to {max(volts):.4f} V at the cycle starts")
    if min(volts) < PUMP_WINDOW[0] or max(volts) > PUMP_WINDOW[1]:
        raise MeasureError(f"law out leaves the pump's window: {min(volts):.4f} to "
                           f"{max(volts):.4f} V")
    return table, float(numpy.mean(volts))


def law_result(folder, saves, plan, state, vdd, codes, log=print):
    """The law and its out voltage from a finished law run, with its bias checked."""
    wave = loopmeasure.read_table(os.path.join(folder, "law.txt"), ["time"] + saves)
    samples = [edge - LAW_PERIOD / 4 for edge in plan["measured"]]
    for code in codes:
        sampled = {f"v({port})": numpy.interp(samples, wave["time"], wave[f"v({port}_c{code})"])
                   for port in ("nbias", "pbias")}
        check_bias(samples, sampled, state, f"law deck code {code}", samples[0],
                   PUMP_BIAS_HOLD, ("nbias", "pbias"))
    return law_table(wave["time"], wave, codes, plan, vdd, log)


def merge_laws(parts):
    """One law from the (law, out voltage) of each deck, out taken as their mean."""
    parts = list(parts)
    if not parts:
        raise MeasureError("no law decks")
    law = {}
    for part, _ in parts:
        law.update(part)
    return dict(sorted(law.items())), float(numpy.mean([volts for _, volts in parts]))


def check_law(code, rows):
    """A law spans both ends of the modulator's swing, rises with the offset and crosses zero."""
    if not (isinstance(code, int) and 1 <= code <= 31):
        raise MeasureError(f"law code {code!r} outside 1 to 31")
    if len(rows) < 3 or any(len(row) != 2 or not all(math.isfinite(value) for value in row)
                            for row in rows):
        raise MeasureError(f"law code {code}: rows {rows!r}")
    offsets = [row[0] for row in rows]
    charges = [row[1] for row in rows]
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise MeasureError(f"law code {code} rows are not sorted by offset")
    if offsets[0] > -LAW_SPAN or offsets[-1] < LAW_SPAN:
        raise MeasureError(f"law code {code} spans {offsets[0] * 1e12:.1f} to "
                           f"{offsets[-1] * 1e12:.1f} ps, short of +-{LAW_SPAN * 1e12:.0f} ps")
    if any(later <= earlier for earlier, later in zip(charges, charges[1:])):
        raise MeasureError(f"law code {code}: charge does not rise with the offset")
    if not charges[0] < 0 < charges[-1]:
        raise MeasureError(f"law code {code}: charge does not change sign")


def law_zero(rows):
    """Offset at which a checked law's charge crosses zero, linear between rows."""
    for (x0, q0), (x1, q1) in zip(rows, rows[1:]):
        if q0 <= 0 < q1:
            return x0 - q0 * (x1 - x0) / (q1 - q0)
    raise MeasureError("law does not cross zero")


# parameter file

SCALARS = ("preset_ohms", "pfd_reset_s", "pfd_up_delay_s", "pfd_dn_delay_s", "divider_delay_s")


def check_parameters(record):
    """Raise MeasureError unless the record holds everything the model reads."""
    def positive(value, what):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{what} is {value!r}, not a positive number")

    for key in ("corner", "vdd", "ref_hz", "filter", "vco", "pump", "force", "leak", "law",
                "law_vout", "vpre") + SCALARS:
        if key not in record:
            raise MeasureError(f"no {key} in the parameters")
    if not re.fullmatch(r"\w+", str(record["corner"])):
        raise MeasureError(f"corner name {record['corner']!r}")
    positive(record["vdd"], "vdd")
    positive(record["ref_hz"], "ref_hz")
    for key in SCALARS:
        positive(record[key], key)
    if sorted(record["filter"]) != list(FILTER_CODES):
        raise MeasureError("filter rows must cover ctrim codes 0 to 15")
    for code, values in record["filter"].items():
        if len(values) != 5:
            raise MeasureError(f"filter code {code} needs R1 C1 C2 R3 C3")
        for value in values:
            positive(value, f"filter code {code}")
    if sorted(record["vco"]) != list(BANDS):
        raise MeasureError("vco rows must cover bands 0 to 15")
    for band, rows in record["vco"].items():
        if len(rows) < 2:
            raise MeasureError(f"band {band} has fewer than two rows")
        volts = [row[0] for row in rows]
        if any(later <= earlier for earlier, later in zip(volts, volts[1:])):
            raise MeasureError(f"band {band} rows are not sorted by vctrl")
        for volts_value, hertz in rows:
            if not math.isfinite(volts_value):
                raise MeasureError(f"band {band}: vctrl {volts_value!r}")
            positive(hertz, f"band {band} frequency")
        hertz = [row[1] for row in rows]
        if any(later <= earlier for earlier, later in zip(hertz, hertz[1:])):
            raise MeasureError(f"band {band} frequency does not rise with vctrl")
    for kind in ("pump", "force"):
        if not record[kind]:
            raise MeasureError(f"no {kind} rows")
        for code, rows in record[kind].items():
            if not (isinstance(code, int) and 1 <= code <= PUMP_TOP_CODE):
                raise MeasureError(f"{kind} code {code!r} outside 1 to {PUMP_TOP_CODE}")
            volts = [row[0] for row in rows]
            if len(rows) < 2 or any(later <= earlier for earlier, later in zip(volts, volts[1:])):
                raise MeasureError(f"{kind} code {code} rows are not sorted by vout")
            # The pump table must reach both rails, because a relock drives out there
            if kind == "pump" and (volts[0] > 1e-9 or volts[-1] < record["vdd"] - 1e-6):
                raise MeasureError(f"pump code {code} does not span 0 V to vdd")
            for row in rows:
                if len(row) != 3 or not all(math.isfinite(value) for value in row):
                    raise MeasureError(f"{kind} code {code}: row {row!r}")
    leak = record["leak"]
    volts = [row[0] for row in leak]
    if len(leak) < 2 or any(later <= earlier for earlier, later in zip(volts, volts[1:])):
        raise MeasureError("leak rows are fewer than two or not sorted by vout")
    for row in leak:
        if len(row) != 4 or not all(math.isfinite(value) for value in row):
            raise MeasureError(f"leak row {row!r}")
    if not record["law"]:
        raise MeasureError("no law rows")
    positive(record["law_vout"], "law_vout")
    for code, rows in record["law"].items():
        check_law(code, [tuple(row) for row in rows])
    if len(record["vpre"]) != VPRE_LEVELS:
        raise MeasureError(f"vpre needs {VPRE_LEVELS} levels")
    for level, volts in enumerate(record["vpre"]):
        positive(volts, f"vpre level {level}")


def format_parameters(record):
    check_parameters(record)
    lines = [f"corner {record['corner']}", f"vdd {record['vdd']:.6g}",
             f"ref_hz {record['ref_hz']:.6g}", "# ctrim code, R1, C1, C2, R3, C3"]
    for code in FILTER_CODES:
        lines.append(f"filter {code} " + " ".join(f"{value:.6e}" for value in record["filter"][code]))
    lines.append("# band, vctrl, frequency")
    for band in BANDS:
        lines += [f"vco {band} {volts:.4f} {hertz:.7e}" for volts, hertz in record["vco"][band]]
    lines.append("# pump code, out, up current, down current")
    for code in sorted(record["pump"]):
        lines += [f"pump {code} {volts:.4f} {up:.6e} {down:.6e}"
                  for volts, up, down in record["pump"][code]]
    lines.append("# pump code, out, current with force high and dn low, the same with dn high")
    for code in sorted(record["force"]):
        lines += [f"force {code} {volts:.4f} {amps:.6e} {amps_dn:.6e}"
                  for volts, amps, amps_dn in record["force"][code]]
    lines.append("# out, current into out at code 0 with force low: up high, dn high, both low")
    lines += [f"leak {volts:.4f} {up:.6e} {dn:.6e} {idle:.6e}"
              for volts, up, dn, idle in record["leak"]]
    lines += format_law(record["law"], record["law_vout"])
    lines += [f"vpre {level} {volts:.5f}" for level, volts in enumerate(record["vpre"])]
    lines += [f"{key} {record[key]:.6e}" for key in SCALARS]
    return "\n".join(lines) + "\n"


def format_law(law, vout):
    lines = [f"law_vout {vout:.5f}",
             "# pump code, divider minus reference edge, net charge of the cycle"]
    for code in sorted(law):
        lines += [f"law {code} {offset:.6e} {charge:.6e}" for offset, charge in law[code]]
    return lines


def write_parameters(path, record):
    text = format_parameters(record)
    with open(path, "w") as out:
        out.write(text)


def read_parameters(path):
    """The record of a parameter file; any unknown, short or garbled line fails."""
    record = {"filter": {}, "vco": {}, "pump": {}, "force": {}, "leak": [], "law": {}, "vpre": {}}
    try:
        with open(path) as text:
            lines = text.read().splitlines()
    except OSError as problem:
        raise MeasureError(f"{path}: {problem}") from problem
    for number, line in enumerate(lines, start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        key, values = words[0], words[1:]
        where = f"{path}:{number}"
        try:
            if key == "corner" and len(values) == 1:
                record["corner"] = values[0]
            elif key in ("vdd", "ref_hz", "law_vout") + SCALARS and len(values) == 1:
                record[key] = float(values[0])
            elif key == "filter" and len(values) == 6:
                record["filter"][int(values[0])] = tuple(float(value) for value in values[1:])
            elif key == "vco" and len(values) == 3:
                record["vco"].setdefault(int(values[0]), []).append(
                    (float(values[1]), float(values[2])))
            elif key in ("pump", "force") and len(values) == 4:
                record[key].setdefault(int(values[0]), []).append(
                    tuple(float(value) for value in values[1:]))
            elif key == "leak" and len(values) == 4:
                record["leak"].append(tuple(float(value) for value in values))
            elif key == "law" and len(values) == 3:
                record["law"].setdefault(int(values[0]), []).append(
                    (float(values[1]), float(values[2])))
            elif key == "vpre" and len(values) == 2:
                record["vpre"][int(values[0])] = float(values[1])
            else:
                raise MeasureError(f"{where}: unreadable line {line.strip()!r}")
        except ValueError as problem:
            raise MeasureError(f"{where}: {problem}") from problem
    levels = record["vpre"]
    if sorted(levels) != list(range(VPRE_LEVELS)):
        raise MeasureError(f"{path}: vpre levels {sorted(levels)}")
    record["vpre"] = [levels[level] for level in range(VPRE_LEVELS)]
    check_parameters(record)
    return record


# one corner

def characterise(folder, corner_name=None, log=print):
    """Every block measurement at one corner; returns the record and CPU seconds by stage.

    A block that fails is reported and the others are still measured; any failure
    raises at the end, so no parameter file is written from a partial record."""
    spec = spice.corner(corner_name)
    vdd = spec["vdd"]
    preamble = spice.preamble(folder, corner_name)
    seconds = {}
    deck_seconds = {}
    failures = []
    record = {"corner": spec["name"], "vdd": vdd, "ref_hz": REF_HZ}

    def run(name, deck, subfolder=folder):
        os.makedirs(subfolder, exist_ok=True)
        _, text, deck_seconds[name], key = deckcache.run(subfolder, name, deck, ["blocks_done"],
                                                         (folder,))
        analysis = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", text)
        took = f"{float(analysis[-1]) if analysis else float('nan'):.1f} s of ngspice analysis"
        if deck_seconds[name]:
            log(f"# deck {name}: {deck_seconds[name]:.1f} s of CPU, {took}")
        else:
            log(f"# deck {name}: kept result of the same deck on the same cells, run earlier in "
                f"this build ({took} there, key {key[:12]})")
        return text

    def stage(name, tasks):
        """Run the tasks two at a time; a failing task is logged and kept."""
        def guarded(task):
            try:
                task()
            except (spice.SimulationError, MeasureError, OSError, ValueError,
                    ArithmeticError, numpy.linalg.LinAlgError) as problem:
                failures.append(problem)
                log(f"# failed: {problem}")

        before = spice.children_cpu()
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(guarded, tasks))
        seconds[name] = spice.children_cpu() - before
        log(f"# {name}: {seconds[name]:.1f} s of CPU")

    # bias power-up and preset levels
    deck, stop = bias_deck(preamble)
    stage("bias deck", [lambda: run("bias", deck)])
    if failures:
        raise failures[0]
    state, levels = bias_state(folder, stop)
    record["vpre"] = levels
    log("# vpre levels " + " ".join(f"{volts:.4f}" for volts in levels) + " V")

    # oscillator, one ring a deck
    waves = {}

    def ring_task(index, rings):
        def task():
            subfolder = os.path.join(folder, f"ring{index}")
            whole = any(whole for _, _, whole in rings)
            timing = TWIN_TIMING if whole else RING_TIMING
            deck, name, saves, stop = oscillator_deck(preamble, state, rings, whole, timing)
            run(name, deck, subfolder)
            wave = loopmeasure.read_table(os.path.join(subfolder, f"{name}.txt"),
                                          ["time"] + saves)
            if wave["time"][-1] < stop * 0.999:
                raise spice.SimulationError(f"{name} ended at {wave['time'][-1]:.4e} s")
            if whole:
                check_bias(wave["time"], wave, state, name, timing[1])
            waves[index] = (wave, rings, timing)
        return task

    # filter, pump and detector
    def filter_task():
        run("filter", filter_deck(preamble, folder))
        hertz, impedances, transfers = read_filter(os.path.join(folder, "filter.txt"))
        # The switch resistances of the banks bend the response above a few hundred MHz.
        band = hertz <= FILTER_FIT_TOP
        fitted, worst = {}, 0.0
        for code in FILTER_CODES:
            values, error = fit_filter(hertz[band], impedances[code][band], transfers[code][band])
            fitted[code] = values
            worst = max(worst, error)
        log(f"# largest filter fit deviation {worst * 100:.3f}%")
        record["filter"] = fitted

    pump_tables = {}

    def pump_run(subfolder, codes, name, sequence, probes=False, helds=("up", "dn"), cases=None,
                 vsel=0):
        deck, deck_name, saves, stop = pump_deck(preamble, codes, vdd, sequence, name, probes,
                                                 helds, cases, vsel)
        run(deck_name, deck, subfolder)
        wave = loopmeasure.read_table(os.path.join(subfolder, f"{deck_name}.txt"),
                                      ["time"] + saves)
        if wave["time"][-1] < stop * 0.999:
            raise spice.SimulationError(f"{deck_name} ended at {wave['time'][-1]:.4e} s")
        # Several pumps on one bias block pull nbias by a few mV while their loops
        # recover from a rail, so the bias is checked where the currents are sampled.
        samples = [end - PUMP_SAMPLE_BEFORE for _, end in pump_levels(vdd, sequence)]
        sampled = {f"v({port})": numpy.interp(samples, wave["time"], wave[f"v({port})"])
                   for port in ("nbias", "pbias")}
        check_bias(samples, sampled, state, deck_name, samples[0], PUMP_BIAS_HOLD,
                   ("nbias", "pbias"))
        return wave

    def pump_task(index, codes, name, sequence):
        def task():
            wave = pump_run(os.path.join(folder, f"pump{index}"), codes, name, sequence,
                            probes=index == 0)
            pump_tables[index] = pump_table(wave["time"], wave, codes, vdd, sequence)
            if index == 0:
                record["preset_ohms"] = preset_ohms(wave["time"], wave, vdd, sequence)
                log(f"# preset gate {record['preset_ohms']:.1f} Ohm")
        return task

    def force_task():
        code = read_burst_code()
        cases = [(held, code if at is None else at) for held, at in FORCE_CASES]
        wave = pump_run(os.path.join(folder, "force"), [code], "force", FORCE_SEQUENCE,
                        cases=cases, vsel=read_burst_level())
        record["force"] = force_table(wave["time"], wave, code, vdd)
        log(f"# forced current at code {code}: " + ", ".join(
            f"{volts:.2f} V {amps * 1e6:.3f} uA, with dn high {amps_dn * 1e6:.3f} uA"
            for volts, amps, amps_dn in record["force"][code]))
        record["leak"] = leak_table(wave["time"], wave, vdd)
        log("# code 0 into out, up high, dn high, both low: " + ", ".join(
            f"{volts:.2f} V {up * 1e9:.2f} {dn * 1e9:.2f} {idle * 1e9:.2f} nA"
            for volts, up, dn, idle in record["leak"]))

    # One deck a code: at ff a deck with three codes stopped at a detector edge with a
    # timestep too small, where a code alone runs through.
    law_parts = {}

    def law_task(code):
        def task():
            subfolder = os.path.join(folder, f"law{code}")
            os.makedirs(subfolder, exist_ok=True)
            deck, saves, plan = law_deck(spice.preamble(subfolder, corner_name),
                                         record["vpre"][LAW_VSEL], spec["process"], (code,))
            run(f"law{code}", deck, subfolder)
            law_parts[code] = law_result(subfolder, saves, plan, state, vdd, (code,), log)
        return task

    def pfd_task():
        deck, saves, stop = pfd_deck(preamble, state)
        run("pfd", deck)
        wave = loopmeasure.read_table(os.path.join(folder, "pfd.txt"), ["time"] + saves)
        if wave["time"][-1] < stop * 0.999:
            raise spice.SimulationError(f"pfd ended at {wave['time'][-1]:.4e} s")
        check_bias(wave["time"], wave, state, "pfd deck", PFD_PERIOD / 2, PFD_BIAS_HOLD,
                   ("nbias", "pbias", "nring"))
        record.update(pfd_figures(wave["time"], wave, vdd))

    # the law and pump decks are the longest, so they start first
    groups = ring_groups()
    rings = [ring_task(index, group) for index, group in enumerate(groups)]
    pump_runs = [(codes, name, sequence) for codes in pump_groups()
                 for name, sequence in PUMP_PASSES]
    pumps = [pump_task(index, *settings) for index, settings in enumerate(pump_runs)]
    stage(f"pump, force, law, filter, detector and {len(groups)} ring decks",
          [law_task(code) for code in LAW_CODES] + pumps + [force_task, filter_task, pfd_task] + rings)
    if len(law_parts) == len(LAW_CODES):
        record["law"], record["law_vout"] = merge_laws(law_parts[code] for code in LAW_CODES)
    if len(pump_tables) == len(pump_runs):
        try:
            pump_rows = merge_pump_tables(pump_tables[index] for index in sorted(pump_tables))
            check_pump(pump_rows, vdd)
            record["pump"] = dict(sorted(pump_rows.items()))
        except MeasureError as problem:
            failures.append(problem)
            log(f"# failed: {problem}")
    if len(waves) == len(groups):
        try:
            record.update(oscillator_record(waves, vdd, log))
        except MeasureError as problem:
            failures.append(problem)
            log(f"# failed: {problem}")

    log("# deck CPU by kind: " + ", ".join(f"{kind} {cpu:.1f} s"
                                           for kind, cpu in cpu_by_kind(deck_seconds).items()))

    if failures:
        raise MeasureError(f"{len(failures)} measurement(s) failed, first: {failures[0]}")
    check_parameters(record)
    return record, seconds


def oscillator_record(waves, vdd, log):
    """The vco table and divider delay from the ring runs, with their settling checks."""
    table, result = {}, {}
    worst = 0.0
    for _, (wave, rings, timing) in sorted(waves.items()):
        found, drift = oscillator_table(wave["time"], wave, [name for name, _, _ in rings], vdd,
                                        timing)
        table.update(found)
        worst = max(worst, drift)
        for name, _, whole in rings:
            if whole:
                result["divider_delay_s"] = divider_delay(wave["time"], wave, name, vdd,
                                                          timing[1])
    log(f"# largest period change within a vctrl level {worst * 100:.3f}%")
    if worst > RING_SETTLE_LIMIT:
        raise MeasureError(f"oscillator still settling: {worst * 100:.3f}% within a level")
    single = dict(table[str(DELAY_BAND)])
    missing = [volts for volts, _ in table[TWIN] if volts not in single]
    if missing:
        raise MeasureError(f"band {DELAY_BAND} has no level at {missing[0]:.3f} V for its twin")
    twin = max(abs(hertz / single[volts] - 1) for volts, hertz in table[TWIN])
    log(f"# band {DELAY_BAND} on the first cell's load and held nring against the whole "
        "divider and its own bias: "
        f"{twin * 100:.4f}% at most")
    if twin > TWIN_LIMIT:
        raise MeasureError(f"band {DELAY_BAND} differs by {twin * 100:.3f}% from its twin")
    result["vco"] = {band: table[str(band)] for band in BANDS}
    return result


def write_case(path, record):
    """A parameter file for the model's test cases, with a first line that names its origin."""
    text = format_parameters(record)
    day = datetime.date.today().isoformat()
    with open(path, "w") as out:
        out.write(f"# Generated by benches/blocks.py at {record['corner']} (schematic) from the "
                  f"analog netlists of {day}.\n" + text)


def replace_law(path, law, vout, corner_name):
    """Put new law rows into a parameter file in place of any it has, then read it back."""
    try:
        with open(path) as text:
            lines = text.read().splitlines()
    except OSError as problem:
        raise MeasureError(f"{path}: {problem}") from problem
    kept = [line for line in lines if not re.match(r"\s*(law|law_vout)\s", line)
            and not line.startswith("# law rows ")
            and not line.startswith("# pump code, divider minus reference")]
    first = next((index for index, line in enumerate(kept) if line.startswith("vpre ")), None)
    if first is None:
        raise MeasureError(f"{path}: no vpre rows to put the law before")
    day = datetime.date.today().isoformat()
    block = [f"# law rows generated by the law deck of benches/blocks.py at {corner_name} "
             f"(schematic) from the analog netlists of {day}"] + format_law(law, vout)
    with open(path, "w") as out:
        out.write("\n".join(kept[:first] + block + kept[first:]) + "\n")
    return read_parameters(path)


def law_only(corner_name, output, log=print):
    """Bias and law decks alone at a corner, their law put into a case file."""
    spec = spice.corner(corner_name)
    folder = spice.workdir("law", corner_name)
    start = spice.children_cpu()
    deck, stop = bias_deck(spice.preamble(folder, corner_name))
    spice.run(folder, "bias", deck, expect=["blocks_done"])
    state, levels = bias_state(folder, stop)
    parts = []
    for code in LAW_CODES:
        subfolder = os.path.join(folder, f"law{code}")
        os.makedirs(subfolder, exist_ok=True)
        deck, saves, plan = law_deck(spice.preamble(subfolder, corner_name), levels[LAW_VSEL],
                                     spec["process"], (code,))
        spice.run(subfolder, f"law{code}", deck, expect=["blocks_done"])
        parts.append(law_result(subfolder, saves, plan, state, spec["vdd"], (code,), log))
    law, vout = merge_laws(parts)
    replace_law(output, law, vout, spec["name"])
    log(f"# bias and law decks (schematic, {spec['name']}): {spice.children_cpu() - start:.1f} s of CPU")


def main():
    parser = argparse.ArgumentParser(
        description="Copy the model bench's parameter file of a corner into the test cases.")
    parser.add_argument("corner")
    parser.add_argument("--source", help="parameter file (default: the model bench's own)")
    parser.add_argument("--output", help="case file (default: tests/cases/model/params_CORNER.txt)")
    parser.add_argument("--law", action="store_true",
                        help="measure only the detector and pump law and put it into the case file")
    args = parser.parse_args()
    source = args.source or os.path.join(spice.ROOT, "build/bench/model", args.corner, "params.txt")
    output = args.output or os.path.join(spice.ROOT, "tests/cases/model",
                                         f"params_{args.corner}.txt")
    if args.law:
        law_only(args.corner, output)
        print(f"{output}: law rows replaced")
        return
    record = read_parameters(source)
    if record["corner"] != args.corner:
        raise MeasureError(f"{source} holds corner {record['corner']}, not {args.corner}")
    write_case(output, record)
    print(f"{output} written from {source}")


if __name__ == "__main__":
    main()
