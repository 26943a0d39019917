#!/usr/bin/env python3
"""Noise bench at tt: oscillator, pump and filter noise decks, then the loop model with the exact bits."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

MODEL = os.path.join(spice.ROOT, "build/model/pllmodel")
PARAMS = os.path.join(spice.ROOT, "tests/cases/model/params_tt.txt")
MODEL_TIMEOUT = 600
CORNER = "tt"

MODULUS = 1000
N = 18
JITTER_KS = (400, -400)
SHORT_SWEEP = (0, 1, -1, 199, -199, 200, -200, 201, -201, 399, -399, 400, -400)
FULL_GRID_STEP = 25
NEAR_KS = (1, -1, 199, -199, 201, -201, 399, -399)
TABLES = {"oscillator": ("osc_noise.csv", "dbc_per_hz"), "pump": ("pump_noise.csv", "a2_per_hz"),
          "resistors": ("filter_noise.csv", "v2_per_hz")}
VCTRL_TOLERANCE = 1e-3
PICK = re.compile(r"^# ((?:integer )?n \d+(?: K -?\d+ M \d+)?) \(([0-9.]+) GHz\): band (\d+), icp (\d+), "
                  r"ctrim (\d+), vctrl ([-0-9.]+) V, lock ([01])")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def channel_text(k):
    return str(N) if k is None else f"{N}:{k}"


def channel_name(k):
    return f"n{N}_int" if k is None else f"n{N}_k{k}_m{MODULUS}"


def model_figures(lines):
    """Figures of one model run, each printed exactly once."""
    figures = {}
    for line in lines:
        match = spice.FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise spice.SimulationError(f"pllmodel printed {name} twice")
        figures[name] = value
    return figures


def require(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise spice.SimulationError(f"{what}: pllmodel printed no {', '.join(missing)}")


def run_model(params, k, tables=None, out=None, extra=()):
    """One `pllmodel noise` run: its figures, its lines and its CPU. Any failure raises."""
    if not os.access(MODEL, os.X_OK):
        raise spice.SimulationError(f"{MODEL} is missing: build the model first (make model)")
    command = [MODEL, "noise", params, "--channel", channel_text(k), "--modulus", str(MODULUS), *extra]
    if tables:
        for source in TABLES:
            command += [f"--{source}", tables[source]]
    if out:
        command += ["--out", out]
    before = cpu_seconds()
    result = subprocess.run(command, capture_output=True, text=True, timeout=MODEL_TIMEOUT)
    seconds = cpu_seconds() - before
    if result.returncode != 0:
        raise spice.SimulationError(f"pllmodel noise on {channel_text(k)} exit {result.returncode}: "
                                    + result.stderr.strip()[-2000:])
    lines = result.stdout.splitlines()
    figures = model_figures(lines)
    require(figures, ("band", "icp", "ctrim", "vctrl_v", "pump_on_time_ps", "quantization_jitter_ps"),
            channel_text(k))
    if tables:
        require(figures, ("jitter_ps", "periodic_jitter_ps", "oscillator_jitter_ps", "pump_jitter_ps",
                          "resistors_jitter_ps", "reference_jitter_ps"), channel_text(k))
    return {"k": k, "figures": figures, "lines": lines, "cpu_s": seconds}


def codes_of(run):
    figures = run["figures"]
    return tuple(int(figures[name]) for name in ("band", "icp", "ctrim")), figures["vctrl_v"]


def source_tables(folder):
    """The three source tables of a folder, each of which must exist."""
    tables = {}
    for source, (name, _) in TABLES.items():
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise spice.SimulationError(f"{path} is missing: no {source} noise for the model")
        tables[source] = path
    return tables


def deck_sources(folder, spec, quiet, log):
    """Runs the noise decks for each channel's codes and lock point: the oscillator once a band, at the
    mean lock voltage of that band's channels, the pump and the filter at each channel's own."""
    try:
        from oscnoise import oscillator_noise
        from pumpnoise import filter_noise, pump_noise
    except ImportError as error:
        raise spice.SimulationError(f"noise decks are missing: {error}") from None

    bands = {}
    for run in quiet.values():
        (band, _, _), vctrl = codes_of(run)
        bands.setdefault(band, []).append(vctrl)
    oscillator = {}
    for band, volts in sorted(bands.items()):
        vctrl = sum(volts) / len(volts)
        result = oscillator_noise(os.path.join(folder, f"osc_band{band}"), spec, band, vctrl)
        log(f"# oscillator decks (schematic, {spec['name']}): band {band} at {vctrl:.4f} V, "
            f"{result['f0_hz'] * 1e-9:.4f} GHz, 1/f^3 corner {result['corner_hz'] * 1e-3:.1f} kHz, "
            f"FoM {result['fom_db']:.1f} dB, {result['cpu_s']:.1f} s of CPU, {result['csv']}")
        oscillator[band] = result["csv"]

    tables = {}
    for k, run in quiet.items():
        (band, icp, ctrim), vctrl = codes_of(run)
        on_time = run["figures"]["pump_on_time_ps"] * 1e-12
        name = channel_name(k)
        pump = pump_noise(os.path.join(folder, f"pump_{name}"), spec, icp, vctrl, on_time)
        log(f"# pump decks (schematic, {spec['name']}): {name}, code {icp} at {vctrl:.4f} V, on-time "
            f"{on_time * 1e12:.2f} ps from the model's record, {pump['cpu_s']:.1f} s of CPU, {pump['csv']}")
        resistors = filter_noise(os.path.join(folder, f"filter_{name}"), spec, ctrim, vctrl)
        log(f"# filter decks (schematic, {spec['name']}): {name}, ctrim {ctrim} at {vctrl:.4f} V, "
            f"{resistors['cpu_s']:.1f} s of CPU, {resistors['csv']}")
        tables[k] = {"oscillator": oscillator[band], "pump": pump["csv"], "resistors": resistors["csv"]}
        for path in tables[k].values():
            if not os.path.isfile(path):
                raise spice.SimulationError(f"{path} is missing after its deck")
    return tables


def worst_spur(runs):
    """(dBc, MHz, K) of the largest line over the runs; a sweep without any line fails."""
    spurs = [(run["figures"]["spur_dbc"], run["figures"]["spur_mhz"], run["k"])
             for run in runs if "spur_dbc" in run["figures"]]
    if not spurs:
        raise spice.SimulationError("no line in any run of the fraction sweep")
    return max(spurs)


def worst_jitter(runs):
    """The run with the most jitter."""
    if not runs:
        raise spice.SimulationError("no jitter run")
    return max(runs, key=lambda run: run["figures"]["jitter_ps"])


def full_sweep():
    """Every accepted K of the coarse grid over -400 to 400 at M = 1000, and the near values."""
    grid = set(range(-400, 401, FULL_GRID_STEP)) | set(NEAR_KS)
    return sorted(k for k in grid if 5 * abs(k) <= 2 * MODULUS)


def sweep_table(path, params, ks, log):
    """Spur and quantization of every K in ks, written one row a channel, failures included."""
    rows = ["# K GHz band icp ctrim spur_dbc spur_mhz quantization_jitter_ps status"]
    worst = None
    for k in ks:
        try:
            run = run_model(params, k)
        except (spice.SimulationError, subprocess.TimeoutExpired) as problem:
            rows.append(f"{k} - - - - - - - failed: {str(problem).splitlines()[0][:200]}")
            log(rows[-1])
            continue
        figures = run["figures"]
        ghz = (N + 0.5 + k / (2 * MODULUS)) * 0.25
        spur = (f"{figures['spur_dbc']:.2f} {figures['spur_mhz']:.4f}" if "spur_dbc" in figures
                else "none -")
        rows.append(f"{k} {ghz:.6f} {int(figures['band'])} {int(figures['icp'])} {int(figures['ctrim'])} {spur} "
                    f"{figures['quantization_jitter_ps']:.3f} ok, {run['cpu_s']:.1f} s")
        log(rows[-1])
        if "spur_dbc" in figures and (worst is None or figures["spur_dbc"] > worst[0]):
            worst = (figures["spur_dbc"], figures["spur_mhz"], k)
    with open(path, "w") as out:
        out.write("\n".join(rows) + "\n")
    return worst, rows


LEVERS = (
    ("calibrated codes", ()),
    ("dither 2 bits", ("--dither", "2")),
    ("dither 4 bits", ("--dither", "4")),
    ("dither 6 bits", ("--dither", "6")),
    ("dither 8 bits", ("--dither", "8")),
    ("C3 x2", ("--c3-scale", "2")),
    ("C3 x3", ("--c3-scale", "3")),
    ("dither 8 bits, C3 x2", ("--dither", "8", "--c3-scale", "2")),
    ("dither 8 bits, C3 x3", ("--dither", "8", "--c3-scale", "3")),
    ("icp 8, ctrim 11", ("--icp", "8", "--ctrim", "11")),
    ("icp 6, ctrim 15", ("--icp", "6", "--ctrim", "15")),
    ("icp 8, ctrim 11, dither 8 bits, C3 x3", ("--icp", "8", "--ctrim", "11", "--dither", "8", "--c3-scale", "3")),
)


def relock_figures(params, extra):
    """Relock up and down and the worse peaking after the change, from `pllmodel relock` at the same levers."""
    lever_options = [option for option in extra if option != "--logic" and option != "standin"]
    result = subprocess.run([MODEL, "relock", params, *lever_options], capture_output=True, text=True,
                            timeout=MODEL_TIMEOUT)
    if result.returncode != 0:
        raise spice.SimulationError(f"pllmodel relock exit {result.returncode}: " + result.stderr.strip()[-500:])
    values = {}
    for line in result.stdout.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    require(values, ("relock_up_ns", "relock_down_ns", "peaking_db"), "pllmodel relock")
    return values["relock_up_ns"][0], values["relock_down_ns"][0], max(values["peaking_db"])


def lever_table(path, params, tables, log):
    """Each lever of the stand-in over the short sweep: worst line, jitter on K = +-400 and relock."""
    rows = ["# lever | worst line dBc (K, MHz) | jitter K=400, K=-400 ps | quantization K=400, K=-400 ps | "
            "relock up, down ns | peaking dB"]
    for name, options in LEVERS:
        extra = ("--logic", "standin", *options)
        try:
            runs = [run_model(params, k, tables if k in JITTER_KS else None, extra=extra) for k in SHORT_SWEEP]
            dbc, mhz, k = worst_spur(runs)
            jitter = {run["k"]: run["figures"] for run in runs if run["k"] in JITTER_KS}
            up, down, peaking = relock_figures(params, extra)
        except (spice.SimulationError, subprocess.TimeoutExpired) as problem:
            rows.append(f"{name} | failed: {str(problem).splitlines()[0][:200]}")
            log(rows[-1])
            continue
        rows.append(f"{name} | {dbc:.2f} (K = {k}, {mhz:.3f} MHz) | {jitter[400]['jitter_ps']:.3f}, "
                    f"{jitter[-400]['jitter_ps']:.3f} | {jitter[400]['quantization_jitter_ps']:.3f}, "
                    f"{jitter[-400]['quantization_jitter_ps']:.3f} | {up:.1f}, {down:.1f} | {peaking:.3f}")
        log(rows[-1])
    with open(path, "w") as out:
        out.write("\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt outside signoff")
    parser.add_argument("--folder", help="run folder (default: the bench folder of the corner)")
    parser.add_argument("--params", default=PARAMS, help="model parameter file")
    parser.add_argument("--tables", help="folder of source tables in place of the decks, for development only")
    parser.add_argument("--spur-sweep", metavar="TABLE", help="only the full fraction sweep, into TABLE")
    parser.add_argument("--levers", metavar="TABLE", help="only the levers on the stand-in, into TABLE (needs --tables)")
    args = parser.parse_args()
    spec = spice.corner(args.corner)
    if spec["name"] != CORNER:
        print(f"# the noise rows are judged at {CORNER} only, so the bench runs nothing at {spec['name']}")
        return
    params = os.path.abspath(args.params)
    if not os.path.isfile(params):
        raise spice.SimulationError(f"{params} is missing")
    tables = source_tables(os.path.abspath(args.tables)) if args.tables else None
    folder = os.path.abspath(args.folder or spice.workdir("noise", args.corner))
    os.makedirs(folder, exist_ok=True)
    start = cpu_seconds()

    def log(line):
        print(line, flush=True)

    def log_run(run):
        for line in run["lines"]:
            log("#   " + line)
        log(f"# model run {channel_name(run['k'])}: {run['cpu_s']:.1f} s of CPU")

    if params == PARAMS:
        log("# model parameters: tests/cases/model/params_tt.txt, the committed file that the model bench's "
            "block decks made at tt (the logic bench uses the same files)")
    else:
        log(f"# model parameters: {params}")

    if args.spur_sweep:
        ks = full_sweep()
        log(f"# fraction sweep: n {N}, M {MODULUS}, K every {FULL_GRID_STEP} from -400 to 400 and "
            f"{', '.join(map(str, NEAR_KS))}: {len(ks)} channels, model only")
        worst, _ = sweep_table(os.path.abspath(args.spur_sweep), params, ks, log)
        if worst is None:
            raise spice.SimulationError("no line in any run of the fraction sweep")
        log(f"# worst line {worst[0]:.2f} dBc at {worst[1]:.4f} MHz on K = {worst[2]}; table in {args.spur_sweep}")
        log(f"cpu_s = {cpu_seconds() - start:.1f}")
        return

    if args.levers:
        if not tables:
            raise spice.SimulationError("--levers takes its source tables from --tables")
        log(f"# levers on the stand-in logic at the calibrated codes, each over K = {', '.join(map(str, SHORT_SWEEP))}, "
            f"jitter with the tables of {args.tables} (not rescaled for a new pump code), relock with "
            "`pllmodel relock` at the same levers in the band nearest 4.5 GHz")
        lever_table(os.path.abspath(args.levers), params, tables, log)
        log(f"cpu_s = {cpu_seconds() - start:.1f}")
        return

    # Noiseless runs: codes, lock point and pump on-time of each jitter channel
    quiet = {}
    for k in (*JITTER_KS, None):
        quiet[k] = run_model(params, k)
        log_run(quiet[k])

    # Noise of the blocks at those points
    if tables:
        log(f"# source tables from {args.tables} in place of the decks: a development run, so these figures "
            "are not estimates of this design")
        sources = {k: tables for k in quiet}
    else:
        before = cpu_seconds()
        sources = deck_sources(folder, spec, quiet, log)
        log(f"# noise decks: {cpu_seconds() - before:.1f} s of CPU")

    # The loop with the sources, on the same runs again
    noisy = {}
    for k in quiet:
        out = os.path.join(folder, f"phase_noise_{channel_name(k)}.csv")
        noisy[k] = run_model(params, k, sources[k], out)
        log_run(noisy[k])
        if codes_of(noisy[k])[0] != codes_of(quiet[k])[0] or \
                abs(codes_of(noisy[k])[1] - codes_of(quiet[k])[1]) > VCTRL_TOLERANCE:
            raise spice.SimulationError(f"{channel_name(k)}: the noise run locked at {codes_of(noisy[k])}, the "
                                        f"decks ran at {codes_of(quiet[k])}")

    # Short fraction sweep, model only
    sweep = [quiet[k] for k in JITTER_KS]
    for k in SHORT_SWEEP:
        if k not in JITTER_KS:
            sweep.append(run_model(params, k))
            log_run(sweep[-1])

    # Figures
    worst = worst_jitter([noisy[k] for k in JITTER_KS])
    shutil.copyfile(os.path.join(folder, f"phase_noise_{channel_name(worst['k'])}.csv"),
                    os.path.join(folder, "phase_noise.csv"))
    spur_dbc, spur_mhz, spur_k = worst_spur(sweep)
    integer = noisy[None]["figures"]
    log("# jitter: 10 kHz to 100 MHz, lines included, from the loop model with the exact modulator bits and the "
        "simulated oscillator, pump and resistor noise; random jitter is an estimate from simulated "
        "sensitivities and device noise")
    for k in JITTER_KS:
        figures = noisy[k]["figures"]
        log(f"# {channel_name(k)}: {figures['jitter_ps']:.3f} ps, periodic {figures['periodic_jitter_ps']:.3f} ps "
            f"(quantization {figures['quantization_jitter_ps']:.3f}, oscillator {figures['oscillator_jitter_ps']:.3f}, "
            f"pump {figures['pump_jitter_ps']:.3f}, resistors {figures['resistors_jitter_ps']:.3f}, reference "
            f"{figures['reference_jitter_ps']:.3f}; estimates)")
    log(f"# the worse sign is K = {worst['k']}; its spectrum by source is {folder}/phase_noise.csv")
    log(f"jitter_ps = {worst['figures']['jitter_ps']:.3f}")
    log(f"# integer channel n {N}: oscillator {integer['oscillator_jitter_ps']:.3f}, pump "
        f"{integer['pump_jitter_ps']:.3f}, resistors {integer['resistors_jitter_ps']:.3f}, reference "
        f"{integer['reference_jitter_ps']:.3f} ps, periodic {integer['periodic_jitter_ps']:.3f} ps; estimate")
    log(f"jitter_integer_ps = {integer['jitter_ps']:.3f}")
    log(f"# fractional spurs: n {N}, M {MODULUS}, K = {', '.join(map(str, SHORT_SWEEP))}, model only, the largest "
        f"line 10 kHz to half the reference of each run; the worst is on K = {spur_k} at {spur_mhz:.4f} MHz")
    log(f"frac_spur_dbc = {spur_dbc:.2f}")
    log(f"cpu_s = {cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"noise: {problem}", file=sys.stderr)
        sys.exit(1)
