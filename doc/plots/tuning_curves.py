#!/usr/bin/env python3
"""Draws the DCO's tuning curves from the dco_table.txt that the model bench
writes into its run folder at each corner (spec/model/CORNER/dco_table.txt of
a sign-off run):

    tuning_curves.py RUN/spec/model doc/tuning_curves.png --title "..."

Codes between those run follow the table's shape, as in the loop model: the
shape of the fine code is measured in a few bands, taken as linear between the
codes run, and weighted between those bands for the others.
"""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff")
BANDS = 32
TOP = 63


def read(path):
    rows, top_run = {}, None
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "#":
                found = re.search(r"fine 63 of bands other than ([0-9, and]+) is interpolated", line)
                if found:
                    top_run = {int(b) for b in re.findall(r"[0-9]+", found.group(1))}
                continue
            try:
                band, fine, frequency = int(words[0]), int(words[1]), float(words[2])
            except (ValueError, IndexError):
                sys.exit(f"{path}:{number}: expected band, fine code and frequency")
            if not (0 <= band < BANDS and 0 <= fine <= TOP and frequency > 0) or len(words) != 3:
                sys.exit(f"{path}:{number}: expected band, fine code and frequency")
            rows[band, fine] = frequency
    for band in range(BANDS):
        for fine in (0, TOP):
            if (band, fine) not in rows:
                sys.exit(f"{path}: no row for band {band} fine {fine}")
    if top_run is None:
        sys.exit(f"{path}: no line saying which bands' fine 63 was run")
    return rows, top_run


def shapes(rows):
    swept = {}
    for band in range(BANDS):
        codes = sorted(fine for b, fine in rows if b == band)
        if len(codes) <= 2:
            continue
        low, high = rows[band, 0], rows[band, TOP]
        shape = [0.0] * (TOP + 1)
        for c0, c1 in zip(codes, codes[1:]):
            f0, f1 = rows[band, c0], rows[band, c1]
            for c in range(c0, c1 + 1):
                shape[c] = (f0 + (f1 - f0) * (c - c0) / (c1 - c0) - low) / (high - low)
        swept[band] = shape
    if len(swept) < 3 or 0 not in swept or BANDS - 1 not in swept:
        sys.exit("the fine code must be swept in at least three bands, 0 and 31 among them")
    return swept


def shape_of(swept, band):
    if band in swept:
        return swept[band]
    below = max(b for b in swept if b < band)
    above = min(b for b in swept if b > band)
    weight = (band - below) / (above - below)
    return [s0 + (s1 - s0) * weight for s0, s1 in zip(swept[below], swept[above])]


def main():
    parser = argparse.ArgumentParser(description="DCO tuning curves at tt, ss and ff")
    parser.add_argument("folder", help="the model bench's folders, one a corner")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="the run that made the tables")
    arguments = parser.parse_args()

    figure, axes = plt.subplots(1, 3, figsize=(9.0, 3.9), dpi=90, sharey=True)
    colours = plt.get_cmap("viridis")
    for corner, axis in zip(CORNERS, axes):
        rows, top_run = read(os.path.join(arguments.folder, corner, "dco_table.txt"))
        swept = shapes(rows)
        for band in range(BANDS):
            low, high = rows[band, 0], rows[band, TOP]
            curve = [(low + (high - low) * s) / 1e9 for s in shape_of(swept, band)]
            axis.plot(range(TOP + 1), curve, color=colours(band / (BANDS - 1)), linewidth=0.8)
            run = [fine for b, fine in rows if b == band and (fine != TOP or band in top_run)]
            axis.plot(run, [curve[fine] for fine in run], ".", color="black", markersize=2.0)
        axis.axhspan(3.0, 4.0, color="0.85", zorder=0)
        axis.set_xlim(-2, TOP + 2)
        axis.set_xticks([0, 16, 32, 48, TOP])
        axis.set_xlabel("fine code")
        axis.set_title(corner, fontsize=9)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("clk_out (GHz)")
    figure.subplots_adjust(left=0.07, right=0.89, bottom=0.17, top=0.86, wspace=0.08)
    bar = figure.colorbar(plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(0, BANDS - 1)),
                          cax=figure.add_axes((0.91, 0.17, 0.015, 0.69)))
    bar.set_label("band code")
    figure.suptitle(arguments.title, fontsize=9)
    figure.text(0.01, 0.01, "dots: codes run; lines: the table's shape between them, and fine 63 of the other bands "
                "from the bench's interpolation; shaded: 3.0 to 4.0 GHz. Drawn by doc/plots/tuning_curves.py",
                fontsize=6, color="0.4")
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
