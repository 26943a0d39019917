#!/usr/bin/env python3
"""Pump and loop filter noise from .noise: pump current noise at lock, filter noise at vctrl."""

import argparse
import functools
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

DECKS = os.path.join(spice.ROOT, "benches/noise")
REF_HZ = 250e6
BAND = (1e4, 1e8)
POINTS_PER_DECADE = 10
TOP_CODE = 31
TRIM_CODES = 16
BOLTZMANN = 1.380649e-23

# Power-up and operating point
# The noise deck's 1 GOhm shunts move the bias block's resistor string by up to
# 0.2 mV (ss) and nbias by 0.04 mV (tt) from the power-up state, which a wrong
# state (a bias at zero current, a railed pump loop) would miss by hundreds of mV.
SETTLED_V = 1e-5
OP_TOLERANCE_V = 1e-3
HELD_NODES = {"time", "vdd", "vdd_bias", "high", "icp0", "icp1", "icp2", "icp3", "icp4",
              "out_on", "out_off"}
# The stack nodes of a disabled slice float between off devices and are still
# charging through leakage at the end of the power-up (0.7 V from their DC
# values at ff, code 7), so the operating point is compared on every other node.
STACK_NODE = re.compile(r"xpump_o(?:n|ff)\.(?:sink|source)(\d)_\d")

# Checks of the run
DOUBLING_TOLERANCE = 0.10
FILTER_TOLERANCE = 0.05
FILTER_VECTORS = ("onoise_spectrum", "onoise_r.xfilter.r1", "onoise_r.xfilter.r3")

# Ideal filter of the trim law in analog/loopfilter.sp
R1_OHMS = 10e3
R3_OHMS = 6e3
C1_FARADS = 16e-12
C2_FARADS = 0.32e-12
C3_FARADS = 0.16e-12
TRIM_BASE = 0.38
TRIM_STEP = 0.06


# reading ngspice output

def read_spectra(path, names=("onoise_spectrum",)):
    """Frequencies and one-sided PSDs (the squares of the named noise vectors) of a
    wrdata file, whose columns must be frequency and the names in that order."""
    if not os.path.exists(path):
        raise spice.SimulationError(f"{path}: missing")
    with open(path) as table:
        rows = [line.split() for line in table if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != ["frequency", *names]:
        raise spice.SimulationError(f"{path}: columns are not frequency, {', '.join(names)}")
    hertz, densities = [], {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        try:
            if len(row) != len(names) + 1:
                raise ValueError(f"{len(row)} columns")
            values = [float(word) for word in row]
        except ValueError as problem:
            raise spice.SimulationError(f"{path}:{number}: {problem}") from problem
        if not all(math.isfinite(value) for value in values) or min(values[1:]) < 0:
            raise spice.SimulationError(f"{path}:{number}: bad value {row}")
        hertz.append(values[0])
        for name, value in zip(names, values[1:]):
            densities[name].append(value * value)
    check_band(hertz, path)
    return hertz, densities


def read_spectrum(path):
    """Frequencies and one-sided PSD (the square of onoise_spectrum) of a wrdata file."""
    hertz, densities = read_spectra(path)
    return hertz, densities["onoise_spectrum"]


def check_band(hertz, what):
    """The frequencies must rise, span BAND and hold POINTS_PER_DECADE in each decade."""
    if len(hertz) < 2 or any(later <= earlier for earlier, later in zip(hertz, hertz[1:])):
        raise spice.SimulationError(f"{what}: frequencies must rise over two or more points")
    low, high = BAND
    ends = (hertz[0], low), (hertz[-1], high)
    if not all(math.isclose(found, wanted, rel_tol=1e-6) for found, wanted in ends):
        raise spice.SimulationError(f"{what}: spans {hertz[0]:.4g} to {hertz[-1]:.4g} Hz, "
                                    f"not {low:g} to {high:g}")
    decades = math.log10(high / low)
    if len(hertz) - 1 < POINTS_PER_DECADE * decades - 1e-9:
        raise spice.SimulationError(f"{what}: {len(hertz)} points, under "
                                    f"{POINTS_PER_DECADE} a decade")
    widest = max(math.log10(later / earlier) for earlier, later in zip(hertz, hertz[1:]))
    if widest > 1 / POINTS_PER_DECADE + 1e-9:
        raise spice.SimulationError(f"{what}: a gap of {widest:.3f} decades")


def read_state(path):
    """Node voltages in the last row of a wrdata file (wr_vecnames, wr_singlescale)."""
    if not os.path.exists(path):
        raise spice.SimulationError(f"{path}: missing")
    with open(path) as table:
        rows = [line.split() for line in table if line.strip()]
    if len(rows) < 2:
        raise spice.SimulationError(f"{path}: no data rows")
    header, last = rows[0], rows[-1]
    if len(last) != len(header):
        raise spice.SimulationError(f"{path}: last row has {len(last)} of {len(header)} columns")
    state = {}
    for name, word in zip(header, last):
        name = name.lower()
        # OSDI internal nodes and branch currents can't take a nodeset
        if "#" in name or name.startswith("i(") or name in state:
            continue
        try:
            value = float(word)
        except ValueError as problem:
            raise spice.SimulationError(f"{path}: {name}: {problem}") from problem
        if not math.isfinite(value):
            raise spice.SimulationError(f"{path}: {name} is {word}")
        state[name] = value
    return state


def nodeset(state):
    """.nodeset lines for every free node of a state."""
    words = [f"v({node})={volts:.9f}" for node, volts in sorted(state.items())
             if node not in HELD_NODES]
    if not words:
        raise spice.SimulationError("no free nodes in the power-up state")
    lines = []
    for start in range(0, len(words), 6):
        lines.append((".nodeset " if start == 0 else "+ ") + " ".join(words[start:start + 6]))
    return "\n".join(lines) + "\n"


def floating(node, code):
    """True for a stack node of a pump slice that the code leaves off."""
    match = STACK_NODE.fullmatch(node)
    return bool(match) and not code >> int(match.group(1)) & 1


def state_error(reference, state, code):
    """Largest |difference| over the free nodes of the reference, and its node."""
    worst, where = 0.0, None
    for node, volts in reference.items():
        if node in HELD_NODES or floating(node, code):
            continue
        if node not in state:
            raise spice.SimulationError(f"operating point has no node {node}")
        difference = abs(state[node] - volts)
        if where is None or difference > worst:
            worst, where = difference, node
    if where is None:
        raise spice.SimulationError("no free nodes to compare")
    return worst, where


# arithmetic

def duty(on_time_s, ref_hz=REF_HZ):
    """Share of the reference period in which both switches conduct."""
    share = on_time_s * ref_hz
    if not (math.isfinite(share) and 0 < share < 1):
        raise spice.SimulationError(f"on-time {on_time_s:.4g} s is not inside one reference period")
    return share


def average_noise(on_psd, off_psd, on_time_s, ref_hz=REF_HZ):
    """Time-averaged PSD of a pump that is on for on_time_s of every period and off otherwise."""
    if len(on_psd) != len(off_psd) or not on_psd:
        raise spice.SimulationError("on and off spectra must have the same points")
    share = duty(on_time_s, ref_hz)
    return [share * on + (1 - share) * off for on, off in zip(on_psd, off_psd)]


def doubling_ratio(on_psd, off_psd, on_time_s):
    """Smallest and largest ratio over frequency of the average noise at twice the
    on-time to that at the on-time."""
    single = average_noise(on_psd, off_psd, on_time_s)
    double = average_noise(on_psd, off_psd, 2 * on_time_s)
    ratios = [two / one for one, two in zip(single, double) if one > 0]
    if len(ratios) != len(single):
        raise spice.SimulationError("zero pump noise")
    return min(ratios), max(ratios)


def trim_ratio(ctrim):
    if not 0 <= ctrim < TRIM_CODES:
        raise spice.SimulationError(f"ctrim {ctrim} outside 0..{TRIM_CODES - 1}")
    return TRIM_BASE + TRIM_STEP * ctrim


def ideal_network(spec, ctrim):
    """R1, C1, C2, R3, C3 of the trim law at a corner's passive spread."""
    params = spec["params"]
    ohms, farads = params["res_scale"], params["cap_scale"] * trim_ratio(ctrim)
    return (R1_OHMS * ohms, C1_FARADS * farads, C2_FARADS * farads, R3_OHMS * ohms,
            C3_FARADS * farads)


def network_noise(hertz, r1, c1, c2, r3, c3, kelvin):
    """4kTR noise of R1 and R3 at out of the ideal network with in open, V^2/Hz."""
    # Each resistor's noise current flows between its nodes, so its share at out is
    # the difference of two transfer impedances to out.
    densities = []
    for frequency in hertz:
        s = 2j * math.pi * frequency
        # nodes: in, c1top, out
        admittance = numpy.array([[s * c2 + 1 / r1 + 1 / r3, -1 / r1, -1 / r3],
                                  [-1 / r1, 1 / r1 + s * c1, 0],
                                  [-1 / r3, 0, 1 / r3 + s * c3]])
        impedance = numpy.linalg.inv(admittance)
        share1 = abs(impedance[2, 0] - impedance[2, 1]) ** 2
        share3 = abs(impedance[2, 0] - impedance[2, 2]) ** 2
        densities.append(4 * BOLTZMANN * kelvin * (share1 / r1 + share3 / r3))
    return densities


def write_csv(path, column, hertz, values):
    with open(path, "w") as table:
        table.write(f"offset_hz,{column}\n")
        for frequency, value in zip(hertz, values):
            table.write(f"{frequency:.6e},{value:.6e}\n")
    return path


# runs

def _settings(folder, name, values, bits):
    """A settings file with the given parameters and the bits of values[bits]."""
    lines = [".param " + " ".join(f"{key}={value}" for key, value in values.items())]
    lines += [f".param bit{bit}={{floor({bits}/{2 ** bit}) - 2*floor({bits}/{2 ** (bit + 1)})}}"
              for bit in range(5 if bits == "code" else 4)]
    with open(os.path.join(folder, name), "w") as out:
        out.write("\n".join(lines) + "\n")


def _deck(name):
    with open(os.path.join(DECKS, name + ".sp")) as source:
        return source.read()


def _run(folder, name, expect, log):
    """Run one deck of benches/noise in folder; returns its figures and CPU seconds."""
    figures, _, seconds = spice.run_counted(folder, name, _deck(name), expect)
    log(f"# {name} deck: {seconds:.1f} s of CPU")
    return figures, seconds


def _preamble(folder, spec):
    with open(os.path.join(folder, "preamble.spice"), "w") as out:
        out.write(spice.preamble(folder, spec["name"], parents=False))


def _failing_as_simulation(function):
    """Any failure of a run reaches the caller as spice.SimulationError."""
    @functools.wraps(function)
    def run(*args, **keywords):
        try:
            return function(*args, **keywords)
        except spice.SimulationError:
            raise
        except (OSError, ValueError, KeyError, ArithmeticError,
                numpy.linalg.LinAlgError) as problem:
            raise spice.SimulationError(f"{function.__name__}: {problem}") from problem
    return run


@_failing_as_simulation
def pump_noise(folder, spec, code, vctrl, on_time_s, log=print):
    """Average output current noise of the pump at lock, A^2/Hz over BAND, one-sided.

    Both switches on and both off, each pump with its own bias block, out held at
    vctrl. The average takes the on-state for on_time_s of every reference period."""
    if not 1 <= code <= TOP_CODE:
        raise spice.SimulationError(f"pump code {code} outside 1..{TOP_CODE}")
    if not 0 < vctrl < spec["vdd"]:
        raise spice.SimulationError(f"vctrl {vctrl} V outside the supply")
    duty(on_time_s)
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    _preamble(folder, spec)
    _settings(folder, "pump_settings.spice", {"code": code, "vctrl": vctrl}, "code")

    # power-up
    moved = ["pctl_on_moved_v", "nbias_on_moved_v", "pctl_off_moved_v", "nbias_off_moved_v"]
    figures, powerup_cpu = _run(folder, "pump_powerup", moved + ["pump_powerup_done"], log)
    for name in moved:
        if not figures[name] < SETTLED_V:
            raise spice.SimulationError(f"pump power-up: {name} = {figures[name]:.3g} V in its "
                                        f"last 100 ns, not settled under {SETTLED_V:g} V")
    state = read_state(os.path.join(folder, "powerup.txt"))
    with open(os.path.join(folder, "pump_nodeset.spice"), "w") as out:
        out.write(nodeset(state))

    # noise at the power-up state
    _, noise_cpu = _run(folder, "pump", ["pump_noise_done"], log)
    error, node = state_error(state, read_state(os.path.join(folder, "pump_op.txt")), code)
    log(f"# pump operating point within {error * 1e3:.4f} mV of the power-up state ({node})")
    if error > OP_TOLERANCE_V:
        raise spice.SimulationError(f"pump operating point is {error * 1e3:.3f} mV from the "
                                    f"power-up state at {node}")
    hertz, on_psd = read_spectrum(os.path.join(folder, "pump_on_noise.txt"))
    off_hertz, off_psd = read_spectrum(os.path.join(folder, "pump_off_noise.txt"))
    if off_hertz != hertz:
        raise spice.SimulationError("on and off spectra have different frequencies")
    average = average_noise(on_psd, off_psd, on_time_s)

    # Twice the on-time must give twice the noise, or the off state matters.
    low, high = doubling_ratio(on_psd, off_psd, on_time_s)
    passed = abs(low / 2 - 1) <= DOUBLING_TOLERANCE and abs(high / 2 - 1) <= DOUBLING_TOLERANCE
    log(f"# check: twice the on-time gives {low:.4f} to {high:.4f} times the pump noise "
        f"(2 within {DOUBLING_TOLERANCE:.0%}): {'pass' if passed else 'FAIL'}")
    if not passed:
        raise spice.SimulationError(f"pump noise at twice the on-time is {low:.3f} to "
                                    f"{high:.3f} times that at the on-time")

    csv = write_csv(os.path.join(folder, "pump_noise.csv"), "a2_per_hz", hertz, average)
    return {"offset_hz": hertz, "a2_per_hz": average, "on_a2_per_hz": on_psd,
            "off_a2_per_hz": off_psd, "duty": duty(on_time_s), "doubling": (low, high),
            "cpu_s": powerup_cpu + noise_cpu, "csv": csv}


@_failing_as_simulation
def filter_noise(folder, spec, ctrim, vctrl, log=print):
    """Noise voltage of the loop filter at vctrl with in open, V^2/Hz over BAND."""
    network = ideal_network(spec, ctrim)
    if not 0 < vctrl < spec["vdd"]:
        raise spice.SimulationError(f"vctrl {vctrl} V outside the supply")
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    _preamble(folder, spec)
    _settings(folder, "filter_settings.spice", {"ctrim": ctrim, "vctrl": vctrl}, "ctrim")
    _, cpu = _run(folder, "filter", ["filter_noise_done"], log)
    hertz, densities = read_spectra(os.path.join(folder, "filter_noise.txt"), FILTER_VECTORS)
    psd = densities["onoise_spectrum"]
    resistors = [one + three for one, three in zip(densities["onoise_r.xfilter.r1"],
                                                  densities["onoise_r.xfilter.r3"])]

    # R1 and R3 against the ideal network, at both ends of the band
    ends = [0, len(hertz) - 1]
    analytic = network_noise([hertz[end] for end in ends], *network, spec["temp"] + 273.15)
    ratios = [resistors[end] / ideal for end, ideal in zip(ends, analytic)]
    passed = all(abs(ratio - 1) <= FILTER_TOLERANCE for ratio in ratios)
    log(f"# check: R1 and R3 give {ratios[0]:.4f} times the ideal network's 4kTR noise at "
        f"{hertz[0]:.3g} Hz and {ratios[1]:.4f} times at {hertz[-1]:.3g} Hz "
        f"(1 within {FILTER_TOLERANCE:.0%}): {'pass' if passed else 'FAIL'}")
    if not passed:
        raise spice.SimulationError(f"R1 and R3 noise is {ratios[0]:.3f} and {ratios[1]:.3f} "
                                    "times the ideal network's")
    shares = [1 - resistors[end] / psd[end] for end in ends]
    log(f"# the trim devices add {shares[0]:.1%} of the filter noise at {hertz[0]:.3g} Hz "
        f"and {shares[1]:.1%} at {hertz[-1]:.3g} Hz")

    csv = write_csv(os.path.join(folder, "filter_noise.csv"), "v2_per_hz", hertz, psd)
    return {"offset_hz": hertz, "v2_per_hz": psd, "resistors_v2_per_hz": resistors,
            "analytic_ratio": tuple(ratios),
            "cpu_s": cpu, "csv": csv}


# designer's run

def on_time_from(path):
    """The detector's reset pulse from a parameter file of benches/blocks.py."""
    import blocks
    try:
        return blocks.read_parameters(path)["pfd_reset_s"]
    except blocks.MeasureError as problem:
        raise spice.SimulationError(str(problem)) from problem


def default_parameters(corner_name):
    """The model bench's own parameter file when it has run, else the checked-in case."""
    made = os.path.join(spice.ROOT, "build/bench/model", corner_name, "params.txt")
    if os.path.exists(made):
        return made
    return os.path.join(spice.ROOT, "tests/cases/model", f"params_{corner_name}.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--code", type=int, required=True, help="pump code")
    parser.add_argument("--ctrim", type=int, required=True, help="filter trim code")
    parser.add_argument("--vctrl", type=float, required=True, help="lock voltage, V")
    parser.add_argument("--params", help="parameter file for the reset pulse "
                        "(default: the model bench's, else tests/cases/model)")
    parser.add_argument("--dir", help="run folder (default: the bench folder of spice.py)")
    args = parser.parse_args(argv)

    spec = spice.corner(args.corner)
    folder = os.path.abspath(args.dir or spice.workdir("pumpnoise", args.corner))
    params = args.params or default_parameters(spec["name"])
    on_time = on_time_from(params)
    print(f"# pump and filter noise at {spec['name']}, schematic, code {args.code}, "
          f"ctrim {args.ctrim}, vctrl {args.vctrl} V")
    print(f"# on-time {on_time * 1e12:.2f} ps, the detector reset pulse of {params}")

    pump = pump_noise(folder, spec, args.code, args.vctrl, on_time)
    filtered = filter_noise(folder, spec, args.ctrim, args.vctrl)
    print("# offset_hz pump_on_a2_per_hz pump_a2_per_hz filter_v2_per_hz")
    for index, frequency in enumerate(pump["offset_hz"]):
        if index % 20 == 0:
            print(f"# {frequency:.3e} {pump['on_a2_per_hz'][index]:.4e} "
                  f"{pump['a2_per_hz'][index]:.4e} {filtered['v2_per_hz'][index]:.4e}")
    print(f"# written {pump['csv']} and {filtered['csv']}")
    print(f"cpu_s = {pump['cpu_s'] + filtered['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, OSError) as error:
        print(f"pumpnoise: {error}", file=sys.stderr)
        sys.exit(1)
