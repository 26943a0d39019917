#!/usr/bin/env python3
"""RC calibration burst: held step with the detector running, against the step with no divider edges."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import spice  # noqa: E402

DECK = os.path.join(spice.ROOT, "benches/burst.sp")
SEQUENCER = os.path.join(spice.ROOT, "rtl/sequencer.sv")

# The deck's burst, as the sequencer sets it
SETTINGS = {"BURST_CODE": 4, "BURST_CYCLES": 6, "BURST_LEVEL": 2, "NOMINAL_TRIM": 6}

# Settling limits
# The hold drift is the move of vctrl across the 30 ns window, as a share of the
# step, and pctl is read over the 100 ns before the burst.
DRIFT_SHARE = 0.005
PCTL_MV = 0.3

NUMBER = r"([-+0-9.eE]+|nan|inf)"
FIELDS = ("step_low_mv", "step_ahead_mv", "drift_low_mv", "drift_ahead_mv",
          "pctl_low_mv", "pctl_ahead_mv")
RESULT = re.compile(r"^burst " + " ".join(rf"{name} {NUMBER}" for name in FIELDS) + r"\s*$")


class MeasureError(RuntimeError):
    pass


def sequencer_settings(text):
    """BURST_CODE, BURST_CYCLES, BURST_LEVEL and NOMINAL_TRIM from the sequencer's source."""
    try:
        return {name: blocks.sequencer_parameter(text, name) for name in SETTINGS}
    except ValueError as problem:
        raise MeasureError(str(problem)) from problem


def read_result(text):
    """The deck's result line as a dict of floats, checked for a finished, settled run."""
    lines = [line for line in text.splitlines() if line.startswith("burst ")]
    if len(lines) != 1:
        raise MeasureError(f"expected one result line, found {len(lines)}")
    match = RESULT.match(lines[0])
    if not match:
        raise MeasureError(f"unreadable result: {lines[0].strip()}")
    try:
        values = dict(zip(FIELDS, (float(value) for value in match.groups())))
    except ValueError as problem:
        raise MeasureError(f"{problem} in {lines[0].strip()}") from problem
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"non-finite result in {lines[0].strip()}")
    if values["step_low_mv"] <= 0:
        raise MeasureError(f"the burst did not raise vctrl: {values['step_low_mv']} mV")
    for copy in ("low", "ahead"):
        step, drift = values[f"step_{copy}_mv"], values[f"drift_{copy}_mv"]
        if abs(drift) > DRIFT_SHARE * abs(step):
            raise MeasureError(f"vctrl of the {copy} copy moved {drift} mV in the hold window, "
                               f"more than {DRIFT_SHARE:.1%} of its {step} mV step")
        if values[f"pctl_{copy}_mv"] > PCTL_MV:
            raise MeasureError(f"pctl of the {copy} copy moved {values[f'pctl_{copy}_mv']} mV "
                               f"before the burst, not settled")
    return values


def step_error_pct(low, ahead):
    """Held step with the divider edge ahead against the step with no divider edges, in %."""
    if not low > 0:
        raise MeasureError(f"no step to compare with: {low} mV")
    return 100 * (ahead / low - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)

    with open(SEQUENCER) as source:
        found = sequencer_settings(source.read())
    if found != SETTINGS:
        raise MeasureError(f"the sequencer's burst {found} is not the deck's {SETTINGS}")

    spec = spice.corner(args.corner)
    folder = spice.workdir("burst", args.corner)
    with open(DECK) as source:
        deck = source.read()
    with open(os.path.join(folder, "preamble.spice"), "w") as preamble:
        preamble.write(spice.preamble(folder, args.corner, parents=False))

    _, log = spice.run(folder, "burst", deck)
    values = read_result(log)

    print(f"# held step {values['step_low_mv']:.4f} mV with div held low and "
          f"{values['step_ahead_mv']:.4f} mV with div 1 ns ahead (schematic, {spec['name']})")
    print(f"# vctrl moved {values['drift_low_mv']:.4f} and {values['drift_ahead_mv']:.4f} mV "
          f"in the hold window, pctl {values['pctl_low_mv']:.4f} and "
          f"{values['pctl_ahead_mv']:.4f} mV before the burst")
    print(f"step_low_mv = {values['step_low_mv']:.5g}")
    print(f"step_ahead_mv = {values['step_ahead_mv']:.5g}")
    print(f"step_error_pct = {step_error_pct(values['step_low_mv'], values['step_ahead_mv']):.4g}")
    print(f"cpu_s = {spice.children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, spice.SimulationError, OSError) as error:
        print(f"burst: {error}", file=sys.stderr)
        sys.exit(1)
