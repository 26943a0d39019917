#!/usr/bin/env python3
"""Loop model bench: block measurements at one corner, then the model's figures."""

import argparse
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import spice  # noqa: E402

MODEL = os.path.join(spice.ROOT, "build/model/pllmodel")
MODEL_TIMEOUT = 600
RELOCK_TARGETS_GHZ = (4.0, 4.5, 5.0)
RELOCK_NAME = re.compile(r"^# relock band (\d+) \(picked for ([0-9.]+) GHz\), (up|down), (.+) to (.+), "
                         r"(-?[0-9.]+) MHz$")
PICK = re.compile(r"^# ((?:integer )?n \d+(?: K -?\d+ M \d+)?) \(([0-9.]+) GHz\): band (\d+), "
                  r"icp (\d+), ctrim (\d+), vctrl ([-0-9.]+) V, lock ([01])")


def check_model(model=MODEL):
    if not os.access(model, os.X_OK):
        raise spice.SimulationError(f"{model} is missing: build the model first")


def run_model(params, model=MODEL):
    """The model's figure and comment lines; any failure or a run without figures raises."""
    check_model(model)
    result = subprocess.run([model, "figures", params], capture_output=True, text=True,
                            timeout=MODEL_TIMEOUT)
    if result.returncode != 0:
        raise spice.SimulationError(f"pllmodel exit {result.returncode}: "
                                    + result.stderr.strip()[-2000:])
    lines = result.stdout.splitlines()
    if not any(spice.FIGURE.match(line) for line in lines):
        raise spice.SimulationError("pllmodel printed no figures")
    return [line for line in lines if spice.FIGURE.match(line) or line.startswith("#")]


def calibration_picks(lines):
    """(channel, GHz, band, pump code, ctrim) of every locked run the model reports, in order.

    A channel that the model calibrates twice (a cold start and a change inside the band)
    is listed each time it picks other codes."""
    picks = []
    for line in lines:
        match = PICK.match(line)
        if match and match.group(7) == "1":
            pick = (match.group(1), float(match.group(2)), *(int(match.group(index))
                                                            for index in (3, 4, 5)))
            if pick not in picks:
                picks.append(pick)
    if not picks:
        raise spice.SimulationError("pllmodel reported no calibrated channel")
    return picks


def pick_summary(picks):
    """Comment lines with the calibration's picks and the lowest and highest of each code."""
    lines = [f"# calibration pick: {channel} ({ghz:.4f} GHz) band {band}, pump code {icp}, "
             f"ctrim {ctrim}" for channel, ghz, band, icp, ctrim in picks]
    for index, what in ((2, "bands"), (3, "pump codes"), (4, "ctrim codes")):
        values = [pick[index] for pick in picks]
        lines.append(f"# calibration picks {what} {min(values)} to {max(values)}")
    return lines


def relock_figures(lines):
    """(band, GHz, direction, ns) of every relock_ns line, each named by the comment just above it.

    Every band picked for 4.0, 4.5 and 5.0 GHz must give one value up and one down, and an up
    change must raise the frequency."""
    figures = []
    for index, line in enumerate(lines):
        match = spice.FIGURE.match(line)
        if not match or match.group(1) != "relock_ns":
            continue
        name = RELOCK_NAME.match(lines[index - 1]) if index > 0 else None
        if not name:
            raise spice.SimulationError(f"relock_ns = {match.group(2)} has no line naming its band and "
                                        "direction above it")
        band, ghz, direction, mhz = int(name.group(1)), float(name.group(2)), name.group(3), float(name.group(6))
        if (mhz > 0) != (direction == "up"):
            raise spice.SimulationError(f"relock {direction} in band {band} changes by {mhz} MHz")
        figures.append((band, ghz, direction, float(match.group(2))))
    expected = sorted((ghz, direction) for ghz in RELOCK_TARGETS_GHZ for direction in ("down", "up"))
    found = sorted((ghz, direction) for _, ghz, direction, _ in figures)
    if found != expected:
        raise spice.SimulationError(f"relock figures for {found}, expected {expected}")
    return figures


def relock_summary(figures):
    """Comment line with the slowest relock and where it was measured."""
    band, ghz, direction, ns = max(figures, key=lambda figure: figure[3])
    return f"# slowest relock: {ns:.1f} ns, {direction} in band {band} (picked for {ghz:.1f} GHz)"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff outside signoff")
    parser.add_argument("--folder", help="run folder (default: the bench folder of the corner)")
    parser.add_argument("--params-only", action="store_true",
                        help="stop after writing the parameter file")
    args = parser.parse_args()
    spec = spice.corner(args.corner)
    if not args.params_only:
        check_model()
    folder = os.path.abspath(args.folder or spice.workdir("model", args.corner))
    os.makedirs(folder, exist_ok=True)

    def log(line):
        print(line, flush=True)

    start = spice.children_cpu()
    record, seconds = blocks.characterise(folder, args.corner, log)
    params = os.path.join(folder, "params.txt")
    blocks.write_parameters(params, record)
    blocks.read_parameters(params)
    measured = spice.children_cpu() - start
    log(f"# parameters of {spec['name']} written to {params}")
    log(f"# block decks (schematic, {spec['name']}): {measured:.1f} s of CPU, "
        + ", ".join(f"{name} {value:.1f}" for name, value in seconds.items()))
    if args.params_only:
        log(f"cpu_blocks_s = {measured:.1f}")
        return

    before = spice.children_cpu()
    lines = run_model(params)
    for line in lines:
        log(line)
    model_seconds = spice.children_cpu() - before
    for line in pick_summary(calibration_picks(lines)):
        log(line)
    log(relock_summary(relock_figures(lines)))
    log(f"# model run (pllmodel figures, {spec['name']}): {model_seconds:.1f} s of CPU")
    log(f"cpu_blocks_s = {measured:.1f}")
    log(f"cpu_model_s = {model_seconds:.1f}")
    log(f"cpu_total_s = {measured + model_seconds:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, blocks.MeasureError, OSError,
            subprocess.TimeoutExpired) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
