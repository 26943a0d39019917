#!/usr/bin/env python3
"""Output phase noise by source, from the CSV that `pllmodel noise` writes."""

import argparse
import csv
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = ("oscillator", "pump", "resistors", "reference", "modulator", "total")
LOWEST_DBC = -200


def read_columns(path):
    with open(path, newline="") as text:
        rows = list(csv.DictReader(text))
    if not rows:
        raise ValueError(f"{path}: no rows")
    missing = [name for name in ("offset_hz", *SOURCES) if name not in rows[0]]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in ("offset_hz", *SOURCES)}
    for number, row in enumerate(rows, start=2):
        for name in columns:
            try:
                value = float(row[name])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: '{row[name]}' in {name} is not a number") from None
            if math.isnan(value):
                raise ValueError(f"{path}:{number}: {name} is nan")
            columns[name].append(max(value, LOWEST_DBC) if name != "offset_hz" else value)
    return columns


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="Output phase noise by source")
    args = parser.parse_args()
    try:
        columns = read_columns(args.csv)
    except (OSError, ValueError) as problem:
        print(f"plot_phase_noise: {problem}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name in SOURCES:
        width = 1.4 if name == "total" else 0.8
        colour = "black" if name == "total" else None
        axes.semilogx(columns["offset_hz"], columns[name], label=name, linewidth=width, color=colour)
    axes.set_xlabel("Offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-180, -40)
    axes.set_xlim(columns["offset_hz"][0], columns["offset_hz"][-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
