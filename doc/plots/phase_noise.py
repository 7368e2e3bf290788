#!/usr/bin/env python3
"""Draws the phase_noise.txt that `goujon-model figures` writes into its --out
folder. Needs matplotlib, which the project itself does not use:

    phase_noise.py RUN/model/phase_noise.txt doc/phase_noise.png --title "..."
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

STYLES = {
    "total": dict(color="black", linewidth=2.0),
    "quantisation": dict(color="0.55", linewidth=1.2, linestyle="--"),
}


def read(path):
    names, rows = None, []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "#":
                if len(words) > 1 and words[1] == "offset_hz":
                    names = words[1:]
                continue
            if names is None or len(words) != len(names):
                sys.exit(f"{path}:{number}: expected {len(names or [])} columns after the column line")
            rows.append([float(word) for word in words])
    if not rows:
        sys.exit(f"{path}: no rows")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="phase noise of the loop model, by source")
    parser.add_argument("table")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="the run that made the table")
    arguments = parser.parse_args()

    columns = read(arguments.table)
    offsets = columns.pop("offset_hz")
    columns.pop("bins", None)

    figure, axes = plt.subplots(figsize=(7.0, 4.2), dpi=90)
    for name, level in columns.items():
        axes.semilogx(offsets, level, label=name.replace("_", " "), **STYLES.get(name, dict(linewidth=1.0)))
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.text(0.01, 0.01, "estimate, drawn by doc/plots/phase_noise.py", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
