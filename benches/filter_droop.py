#!/usr/bin/env python3
"""Loop filter droop: vctrl against the ideal filter after whole-window moves."""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402

DECK = os.path.join(spice.ROOT, "benches/filter_droop.sp")
CODES = (0, 8, 15)
WINDOW = (0.205, 0.445)
LEVEL_TOLERANCE = 1e-3

NUMBER = r"([-+0-9.eE]+|nan|inf)"
RESULT = re.compile(rf"^droop code (\d+) down_mv {NUMBER} up_mv {NUMBER} "
                    rf"ideal_low_v {NUMBER} ideal_high_v {NUMBER}\s*$")
LOOP = re.compile(r"^\s*foreach\s+code\s+(.*?)\s*$", re.M)


class MeasureError(RuntimeError):
    pass


def deck_codes(text):
    """Trim codes that the deck's control loop runs, in its order."""
    loops = LOOP.findall(text)
    if len(loops) != 1:
        raise MeasureError(f"expected one code loop in the deck, found {len(loops)}")
    try:
        return tuple(int(word) for word in loops[0].split())
    except ValueError as problem:
        raise MeasureError(f"code loop {loops[0]!r}: {problem}") from problem


def read_droop(text, codes=CODES):
    """Largest |vctrl - ideal| in mV of each code, after the move down and after the move up."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("droop code"):
            continue
        match = RESULT.match(line)
        if not match:
            raise MeasureError(f"unreadable result: {line.strip()}")
        code = int(match.group(1))
        if code in found:
            raise MeasureError(f"code {code} reported twice")
        try:
            down, up, low, high = (float(value) for value in match.groups()[1:])
        except ValueError as problem:
            raise MeasureError(f"code {code}: {problem}") from problem
        if not all(math.isfinite(value) for value in (down, up, low, high)):
            raise MeasureError(f"code {code}: non-finite result in {line.strip()}")
        if down < 0 or up < 0:
            raise MeasureError(f"code {code}: negative magnitude in {line.strip()}")
        # the ideal filter must have crossed the whole window, or the moves were wrong
        if abs(low - WINDOW[0]) > LEVEL_TOLERANCE or abs(high - WINDOW[1]) > LEVEL_TOLERANCE:
            raise MeasureError(f"code {code}: ideal filter moved between {low} and {high} V, "
                               f"not across {WINDOW[0]} to {WINDOW[1]} V")
        found[code] = (down, up)
    if sorted(found) != sorted(codes):
        raise MeasureError(f"results for codes {sorted(found)}, expected {sorted(codes)}")
    return found


def worst(droops):
    """Largest droop over codes and moves."""
    if not droops:
        raise MeasureError("no droop results")
    return max(max(moves) for moves in droops.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)

    spec = spice.corner(args.corner)
    folder = spice.workdir("loopfilter", args.corner)
    with open(DECK) as source:
        deck = source.read()
    if deck_codes(deck) != CODES:
        raise MeasureError(f"{DECK} loops over {deck_codes(deck)}, not {CODES}")
    with open(os.path.join(folder, "preamble.spice"), "w") as preamble:
        preamble.write(spice.preamble(folder, args.corner, parents=False))

    _, log = spice.run(folder, "filter_droop", deck)
    droops = read_droop(log)

    for code, (down, up) in droops.items():
        print(f"# code {code}: {down:.4f} mV after the move down, {up:.4f} mV after the move up "
              f"(schematic, {spec['name']})")
    print(f"droop_mv = {worst(droops):.4g}")
    print(f"cpu_s = {spice.children_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, spice.SimulationError, OSError) as error:
        print(f"filter_droop: {error}", file=sys.stderr)
        sys.exit(1)
