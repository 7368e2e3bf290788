#!/usr/bin/env python3
"""Estimates the area of the analog blocks from the fins of their netlists,
analog/*.sp, and prints it as a reStructuredText table:

    area.py analog

Each FinFET is taken as one run of the kit's 7.5-track library rows: a gate
pitch (CPP) of 0.054 um and a row of 0.270 um, half of it for each polarity,
three fins a finger, and two more gate pitches of diffusion break and edge, as
the library's inverters are (INVx1 is 3 CPP wide at three fins, INVx13 15 CPP
at 39). A gate longer than 20 nm is drawn as that many 20 nm gates in series,
rounded up. Capacitors and resistors are ideal in the netlists and are not in
the estimate, nor are routing, wells, taps, guard rings or pins.
"""

import glob
import math
import os
import re
import sys

CPP = 0.054
ROW = 0.270
FINS_A_FINGER = 3
EDGE_PITCHES = 2
GATE = 20e-9
WIRE_LOAD = re.compile(r"^Cw", re.IGNORECASE)

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def value(text, path, number):
    text = text.strip("{}")
    text = re.sub(r"\*\s*(passive_scale|wire_scale)", "", text)
    found = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        sys.exit(f"{path}:{number}: can't read the value {text}")
    return float(found.group(1)) * SCALES.get(found.group(2) or "", 1.0)


def lines(path):
    joined = []
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            line = line.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not joined:
                    sys.exit(f"{path}:{number}: a continuation with nothing before it")
                joined[-1][1] += " " + line[1:]
            else:
                joined.append([number, line])
    return [(number, line.split()) for number, line in joined]


def read(folder):
    cells = {}
    paths = sorted(glob.glob(os.path.join(folder, "*.sp")))
    if not paths:
        sys.exit(f"{folder}: no netlists")
    for path in paths:
        cell = None
        for number, words in lines(path):
            head = words[0].lower()
            if head == ".subckt":
                cell = words[1]
                cells[cell] = dict(devices=[], instances=[], capacitors=[], resistors=0, path=path)
            elif head == ".ends":
                cell = None
            elif cell is None:
                sys.exit(f"{path}:{number}: an element outside a subcircuit")
            elif head[0] == "n":
                parameters = dict(word.split("=", 1) for word in words[5:] if "=" in word)
                if "nfin" not in parameters or "l" not in parameters:
                    sys.exit(f"{path}:{number}: a FinFET without nfin and l")
                cells[cell]["devices"].append((int(parameters["nfin"]), value(parameters["l"], path, number)))
            elif head[0] == "x":
                cells[cell]["instances"].append((words[-1], path, number))
            elif head[0] == "c":
                if not WIRE_LOAD.match(words[0]):
                    cells[cell]["capacitors"].append(value(words[3], path, number))
            elif head[0] == "r":
                cells[cell]["resistors"] += 1
            else:
                sys.exit(f"{path}:{number}: an element the estimate can't take ({words[0]})")
    return cells


def flatten(cells, name, seen=()):
    if name not in cells:
        sys.exit(f"no subcircuit {name} in the netlists")
    if name in seen:
        sys.exit(f"subcircuit {name} contains itself")
    cell = cells[name]
    devices, capacitors, resistors = list(cell["devices"]), list(cell["capacitors"]), cell["resistors"]
    for child, path, number in cell["instances"]:
        if child not in cells:
            sys.exit(f"{path}:{number}: no subcircuit {child} in the netlists")
        more = flatten(cells, child, seen + (name,))
        devices += more[0]
        capacitors += more[1]
        resistors += more[2]
    return devices, capacitors, resistors


def pitches(fins, length):
    return math.ceil(fins / FINS_A_FINGER) * math.ceil(length / GATE - 1e-6) + EDGE_PITCHES


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "analog"
    cells = read(folder)
    if "goujon_analog" not in cells:
        sys.exit(f"{folder}: no goujon_analog, the top that names the blocks")
    blocks = [child for child, _, _ in cells["goujon_analog"]["instances"]]

    rows, totals = [], [0, 0, 0, 0.0, 0.0, 0]
    for block in blocks:
        devices, capacitors, resistors = flatten(cells, block)
        fins = sum(nfin for nfin, _ in devices)
        gate_pitches = sum(pitches(nfin, length) for nfin, length in devices)
        area = gate_pitches * CPP * ROW / 2
        row = [len(devices), fins, gate_pitches, area, sum(capacitors) * 1e15, resistors]
        totals = [a + b for a, b in zip(totals, row)]
        rows.append([block] + row)
    rows.append(["total"] + totals)

    print(".. generated by doc/plots/area.py from the netlists in analog/;")
    print("   change the script, not this file")
    print()
    print(".. list-table:: Estimated area of the analog blocks, the devices alone")
    print("   :header-rows: 1")
    print()
    header = ["Block", "FinFETs", "Fins", "Gate pitches (half rows)", "Estimated area (um2)",
              "Ideal capacitors, not counted (fF)", "Ideal resistors, not counted"]
    for k, cell in enumerate(header):
        print(("   * - " if k == 0 else "     - ") + cell)
    for block, count, fins, gate_pitches, area, capacitance, resistors in rows:
        for k, cell in enumerate([block, str(count), str(fins), str(gate_pitches), f"{area:.2f}",
                                  f"{capacitance:.1f}", str(resistors)]):
            print(("   * - " if k == 0 else "     - ") + cell)


if __name__ == "__main__":
    main()
