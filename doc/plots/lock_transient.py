#!/usr/bin/env python3
"""Draws a cold start of the loop model from its trace, the file that
`goujon-model cold-start --tables DIR --trace FILE` writes, with DIR the model
bench's run folder at one corner (spec/model/CORNER of a sign-off run), and
the summary the same command prints:

    lock_transient.py TRACE SUMMARY doc/lock_transient.png --title "..."
"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PHASES = ("SETTLE", "SEARCH", "ACQUIRE", "CALIBRATE", "TRACK")
SHADES = {"SETTLE": "0.93", "SEARCH": "#e4ecf7", "ACQUIRE": "#f7ece0", "CALIBRATE": "#e6f2e4", "TRACK": "0.93"}
STATES = PHASES + ("IDLE", "OVERRIDE")


def read_trace(path):
    cycles = []
    with open(path) as trace:
        for number, line in enumerate(trace, 1):
            words = line.split()
            if not words:
                continue
            try:
                if len(words) != 11 or words[2] not in STATES:
                    raise ValueError
                cycles.append(dict(time=float(words[1]), state=words[2], band=int(words[3]), fine=int(words[4]),
                                   error=int(words[5]), locked=int(words[9])))
            except ValueError:
                sys.exit(f"{path}:{number}: expected the 11 fields of a trace line")
    if not cycles:
        sys.exit(f"{path}: no cycles")
    return cycles


def read_summary(path):
    values = {}
    with open(path) as summary:
        for line in summary:
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                values[words[0]] = words[2]
    for name in ("locked", "lock_time_us"):
        if name not in values:
            sys.exit(f"{path}: no {name}")
    if values["locked"] != "1":
        sys.exit(f"{path}: the cold start did not lock")
    return values


def main():
    parser = argparse.ArgumentParser(description="cold start of the loop model")
    parser.add_argument("trace")
    parser.add_argument("summary")
    parser.add_argument("png")
    parser.add_argument("--title", required=True, help="the run that made the tables, the ratio and the phase")
    arguments = parser.parse_args()

    cycles = read_trace(arguments.trace)
    summary = read_summary(arguments.summary)
    time = [c["time"] * 1e6 for c in cycles]

    figure, axes = plt.subplots(3, 1, figsize=(8.0, 5.4), dpi=90, sharex=True)
    for axis, name, label in zip(axes, ("band", "fine", "error"), ("band code", "fine code", "TDC error e")):
        axis.step(time, [c[name] for c in cycles], where="post", color="black", linewidth=0.9)
        axis.set_ylabel(label)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylim(-1, 32)
    axes[1].set_ylim(-2, 65)
    axes[2].set_ylim(-9, 9)

    # the sequencer's phases, shaded and named along the top
    start = 0
    for k in range(1, len(cycles) + 1):
        if k == len(cycles) or cycles[k]["state"] != cycles[start]["state"]:
            state = cycles[start]["state"]
            end = time[k] if k < len(cycles) else time[-1]
            if state in SHADES:
                for axis in axes:
                    axis.axvspan(time[start], end, color=SHADES[state], zorder=0)
                axes[0].text((time[start] + end) / 2, 33, state.lower(), ha="center", va="bottom", fontsize=7,
                             rotation=90 if end - time[start] < 0.3 else 0)
            start = k

    lock = float(summary["lock_time_us"])
    for axis in axes:
        axis.axvline(lock, color="tab:red", linewidth=0.9)
    axes[2].text(lock, -8.5, f" locked at {lock:g} us", color="tab:red", fontsize=7, ha="right", va="bottom")
    axes[2].set_xlabel("time from reset (us)")
    axes[2].set_xlim(0, time[-1] + 0.05)
    figure.suptitle(arguments.title, fontsize=9)
    figure.text(0.01, 0.01, "model, one point a reference cycle. Drawn by doc/plots/lock_transient.py", fontsize=6,
                color="0.4")
    figure.subplots_adjust(left=0.09, right=0.98, bottom=0.1, top=0.84, hspace=0.12)
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()
