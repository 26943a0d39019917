#!/usr/bin/env python3
"""Tuning curves of every band from the vco bench's point table."""

import argparse
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_points(path):
    bands = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            band = int(row["band"])
            bands.setdefault(band, []).append((float(row["vctrl"]), float(row["f_ghz"])))
    if not bands:
        sys.exit(f"plot_tuning: no points in {path}")
    return bands


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("points")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    bands = read_points(args.points)
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band in sorted(bands):
        points = sorted(bands[band])
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".",
                  linewidth=1, label=str(band))
    axes.axhspan(4.0, 5.0, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(args.title, fontsize=9)
    axes.legend(title="band", fontsize=6, title_fontsize=7, ncol=2,
                loc="center left", bbox_to_anchor=(1.0, 0.5))
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
