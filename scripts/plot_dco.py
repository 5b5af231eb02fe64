#!/usr/bin/env python3
"""DCO tuning curves"""

import argparse
import csv
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_table(path):
    # collect code and frequency points for each band
    curves = defaultdict(list)
    with open(path) as table:
        for row in csv.DictReader(table):
            curves[int(row["band"])].append((int(row["code"]), float(row["f_mhz"])))
    if not curves:
        raise SystemExit(f"{path}: empty band table")
    return {band: sorted(points) for band, points in curves.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="dco_table.csv of the tt run")
    parser.add_argument("--corner", nargs=2, action="append", default=[], metavar=("NAME", "TABLE"),
                        help="another corner, drawn for bands 0 and 15")
    parser.add_argument("-o", "--output", default="doc/img/dco_tuning.png")
    args = parser.parse_args()

    # draw every band at tt, then the outer bands of the other corners
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    axes.axhspan(600, 800, color="0.9", zorder=0, label="output range")
    for band, points in read_table(args.table).items():
        codes, freqs = zip(*points)
        axes.plot(codes, freqs, color=plt.cm.viridis(band / 15), marker=".", lw=1)
        axes.annotate(str(band), (codes[-1], freqs[-1]), fontsize=6, xytext=(3, -2), textcoords="offset points")
    for (name, path), style in zip(args.corner, ("--", ":")):
        curves = read_table(path)
        for band in (0, 15):
            codes, freqs = zip(*curves[band])
            axes.plot(codes, freqs, "k" + style, lw=1, label=f"{name}, bands 0 and 15" if band == 0 else None)
    axes.set_xlabel("DAC code")
    axes.set_ylabel("frequency (MHz)")
    axes.set_xlim(0, 1150)
    axes.set_title("Every band at tt, bands 0 and 15 at slow and fast", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
