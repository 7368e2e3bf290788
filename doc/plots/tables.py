#!/usr/bin/env python3
"""Writes the datasheet's tables of figures into doc/tables/ from the folder of
a sign-off run (signoff run signoff/goujon.toml --out RUN), reading
spec/values.csv, spec/model/CORNER/model_figures.txt and
spec/loop/CORNER/command.log there, and the rows of signoff/goujon.toml and
the limits it includes:

    tables.py RUN --name "sign-off run of commit ..." [--power RUN --power-name "..."]
              [--flow RUN --flow-name "..."]

The power by block is taken from the loop bench's log at tt in RUN, or in the
--power folder, which may be a ``signoff sim ... loop --corner tt`` run alone.
The logic's figures are taken from the flow bench's log, spec/flow/tt/command.log,
in RUN or in the --flow folder, which may be a ``signoff sim ... flow`` run
alone; with neither, they are "not yet measured".
"""

import argparse
import csv
import math
import os
import sys
import tomllib

CORNERS = ("tt", "ss", "ff")
BLOCKS = ("refbuf", "tdc", "dco", "dco_buffer", "prescaler45", "counters")
SOURCES = (("dco_white", "DCO white FM"), ("dco_flicker", "DCO flicker FM"), ("reference", "reference buffer"),
           ("tdc", "TDC"), ("divider", "divider"))
PHASES = ("settle", "search", "acquire", "calibrate", "track")
MISSING = "not yet measured"

# the plan's budgets (goujon architecture, "Budgets"), beside the measured figures
POWER_BUDGET = {"refbuf": "0.4 with tdc", "tdc": "", "dco": "6.0", "dco_buffer": "0.6 with prescaler45 and counters",
                "prescaler45": "", "counters": "", "logic": "1.0", "total": "8.0"}
JITTER_BUDGET = {"quantisation": "2.9 (TDC) and 1.7 (fine code), and 1.0 of limit cycles and spurs",
                 "dco_white": "2.0 with flicker FM", "dco_flicker": "",
                 "reference": "1.0 with the TDC and divider", "tdc": "", "divider": "", "total": "4.2"}
LOCK_BUDGET_CYCLES = {"settle": 16, "search": 576, "acquire": 250, "calibrate": 128, "track": 64}
REFERENCE_PERIOD_US = 0.004
# the specification's stretch row, which the limits print without a bound
STRETCH_MW = 16

MADE_BY = {
    "dco": "dco bench, schematic",
    "prescaler": "prescaler bench, schematic, at -40, 25 and 125 C",
    "dco_mismatch": "dco_mismatch bench, schematic, 25 fixed seeds",
    "tdc": "tdc bench, schematic",
    "tdc_mismatch": "tdc_mismatch bench, schematic, 25 fixed seeds",
    "model": "model bench, the loop model on tables from the schematic",
    "loop": "loop bench, transistor loop on the schematic",
    "logic.failures": "logic bench, the Verilated logic in the loop model",
    "logic.reset_unknowns": "logic bench, RTL in Icarus",
    "flow": "flow bench, routed layout",
}
# the kit's cell corners at which the flow times the logic (design notes, "Logic flow")
FLOW_CORNERS = "slow is the kit's SS cells at 0.63 V and 100 C and fast its FF cells at 0.77 V and 0 C"
FLOW_LINE = "flow: setup slack "
NOTES = {"prescaler_reach": "25 % is the top of the bench's sweep"}


def fail(message):
    sys.exit(f"tables: {message}")


def read_figures(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    figures = {}
    with open(path) as log:
        for line in log:
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                figures[words[0]] = words[2]
    return figures


def need(figures, name, path):
    if name not in figures:
        fail(f"{path} has no {name}")
    return figures[name]


def read_flow(run):
    """The flow bench's figures, with the slack at each corner in ns, or None without a flow run."""
    path = os.path.join(run, "spec/flow/tt/command.log")
    if not os.path.isfile(path):
        return None
    figures = read_figures(path)
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "logic_power_mw", "cell_area_um2",
                 "cell_count"):
        need(figures, name, path)
    with open(path) as log:
        lines = [line for line in log if line.startswith(FLOW_LINE)]
    # flow: setup slack SLOW / FAST ps and hold slack SLOW / FAST ps at the slow / fast corner
    words = lines[0].split() if len(lines) == 1 else []
    if len(words) != 20 or words[4] != "/" or words[11] != "/":
        fail(f"{path} has no single line of the slack at each corner")
    slack = {"setup": (float(words[3]), float(words[5])), "hold": (float(words[10]), float(words[12]))}
    for kind, (slow, fast) in slack.items():
        if abs(min(slow, fast) / 1e3 - number(figures[f"{kind}_slack_ns"])) > 0.00006:
            fail(f"{path}: {kind}_slack_ns is not the worse of {slow} and {fast} ps")
        figures[f"{kind}_slow_ns"], figures[f"{kind}_fast_ns"] = f"{slow / 1e3:.4f}", f"{fast / 1e3:.4f}"
    return figures


def number(text):
    return float(text)


def shown(text):
    value = float(text)
    return str(int(value)) if value == int(value) and "." in text and text.endswith(".0") else text


def decimals(text):
    return len(text.split(".")[1]) if "." in text else 0


def table(rows, header, out, run):
    lines = [".. generated by doc/plots/tables.py (make datasheet-tables);", "   change the script, not this file", "",
             f".. list-table:: {run[0].upper() + run[1:]}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for k, cell in enumerate(row):
            lines.append(("   * - " if k == 0 else "     - ") + (cell if cell else " "))
    with open(out, "w") as file:
        file.write("\n".join(lines) + "\n")


def spec_rows(project):
    with open(os.path.join(project, "signoff/goujon.toml"), "rb") as file:
        configuration = tomllib.load(file)
    with open(os.path.join(project, configuration["include"]), "rb") as file:
        limits = tomllib.load(file)
    return limits.get("spec", []), configuration.get("spec", []), limits.get("goal", [])


def read_values(run):
    path = os.path.join(run, "spec/values.csv")
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    values = {}
    with open(path) as file:
        for line, row in enumerate(csv.DictReader(file), 2):
            if set(row) != {"row", "where", "value", "unit", "netlist"} or not row["where"]:
                fail(f"{path}:{line}: expected row, where, value, unit and netlist")
            corner, _, at = row["where"].partition(" ")
            values.setdefault(row["row"], {}).setdefault(corner, []).append((at, row["value"]))
    return values


def corner_cell(entries):
    if len({value for _, value in entries}) == 1 and len(entries) > 1:
        temperatures = ", ".join(at.replace("temp=", "") for at, _ in entries)
        return f"{shown(entries[0][1])} at {temperatures} C"
    if len(entries) > 1:
        return ", ".join(f"{shown(value)} ({at})" for at, value in entries)
    return shown(entries[0][1])


def limit_of(spec):
    """A row's bound ("max" or "min"), its limit and the limit in words, without the unit."""
    bound = "max" if "max" in spec else "min"
    return bound, spec[bound], f"{'at most' if bound == 'max' else 'at least'} {spec[bound]:g}"


def distance(spec, value):
    """How far a figure lies inside the row's limit; negative where it misses."""
    bound, limit, _ = limit_of(spec)
    return (limit - number(value)) if bound == "max" else (number(value) - limit)


def flow_cells(figure, flow):
    """The three corner cells of a flow row and its figures as (where, value)."""
    if figure in ("setup_slack_ns", "hold_slack_ns"):
        kind = figure.split("_")[0]
        slow, fast = flow[f"{kind}_slow_ns"], flow[f"{kind}_fast_ns"]
        return ["slow and fast only", f"{slow} (slow)", f"{fast} (fast)"], [("slow", slow), ("fast", fast)]
    if figure == "route_violations":
        return [flow[figure], "one layout", "one layout"], [("the layout", flow[figure])]
    return [flow[figure], "tt only", "tt only"], [("tt", flow[figure])]


def flow_made_by(flow_name, figure):
    made_by = f"{flow_name}, routed layout" if flow_name else MADE_BY["flow"]
    if figure in ("setup_slack_ns", "hold_slack_ns"):
        made_by += f"; {FLOW_CORNERS}, with a 5 % derate"
    return made_by


def spec_table(specs, values, two_run_corners, flow, flow_name, out, run_name):
    rows = []
    for spec in specs:
        name, unit = spec["name"], spec.get("unit", "")
        bench, figure = spec["figure"].split(".")
        corners = spec.get("corners", list(CORNERS))
        _, limit, words = limit_of(spec)
        limit_text = f"{words} {unit}".strip()
        measured = []  # (where, value)
        if bench == "flow" and flow is not None:
            cells, measured = flow_cells(figure, flow)
        else:
            cells = []
            for corner in CORNERS:
                if corner not in corners:
                    cells.append(f"{'tt' if corners == ['tt'] else ', '.join(corners)} only")
                    continue
                entries = values.get(name, {}).get(corner)
                if not entries:
                    cells.append(MISSING)
                    continue
                cells.append(corner_cell(entries))
                measured += [(corner + (" " + at if at else ""), value) for at, value in entries]
        distances = [distance(spec, value) for _, value in measured]
        if not measured:
            margin = ""
        else:
            k = distances.index(min(distances))
            worst, (where, value) = distances[k], measured[k]
            if worst == 0:
                margin = "0"
            else:
                places = max(decimals(value), decimals(f"{limit:g}"))
                if len(set(distances)) == 1 and len(distances) > 1:
                    where = "every corner"
                margin = shown(f"{worst:.{places}f}") + f" {'dB' if unit == 'dBc' else unit}".rstrip() + f" ({where})"
                missed = [where for (where, _), distance in zip(measured, distances) if distance < 0]
                if missed:
                    margin += ", missed" + (f" at {' and '.join(missed)}" if len(missed) > 1 else "")
        if bench == "flow":
            made_by = flow_made_by(flow_name, figure)
        else:
            made_by = MADE_BY.get(spec["figure"], MADE_BY.get(bench, bench))
        two_run = [corner for corner in two_run_corners if corner in corners]
        if bench == "loop" and two_run:
            run = "the eight-cycle transistor run" if spec["figure"].endswith("analog_power_mw") else \
                "the settling run (oscillator and divider behavioural)"
            made_by += "; at " + ", ".join(two_run) + " " + run
        if name in NOTES:
            made_by += "; " + NOTES[name]
        rows.append([f"``{name}``, {spec['about']}", limit_text] + cells + [margin, made_by])
    table(rows, ["Row", "Limit", "tt", "ss", "ff", "Margin at the worst corner", "Made by"], out, run_name)


def row_spec(specs, name):
    for spec in specs:
        if spec["name"] == name:
            return spec
    fail(f"no row {name} in the limits")


def tt_value(name, specs, values, flow):
    """A row's figure at tt, from the run's values or from the flow, or None."""
    spec = row_spec(specs, name)
    bench, figure = spec["figure"].split(".")
    if bench == "flow":
        return flow[figure] if flow is not None else None
    entries = values.get(name, {}).get("tt")
    if entries and len(entries) > 1:
        fail(f"{name} has more than one figure at tt")
    return entries[0][1] if entries else None


def goal_table(goals, specs, values, flow, flow_name, out, run_name):
    rows = []
    for goal in goals:
        limit = f"at most {goal['max']:g} mW" if "max" in goal else f"{STRETCH_MW:g} mW, printed only (stretch)"
        terms = [term.strip() for term in goal["value"].split("+")]
        if not all(term.startswith("spec.") for term in terms):
            fail(f"goal {goal['figure']}: {goal['value']} is not a sum of rows")
        parts = [(term[5:], tt_value(term[5:], specs, values, flow)) for term in terms]
        if any(value is None for _, value in parts):
            cell, note = MISSING, "needs " + " and ".join(name for name, value in parts if value is None)
        else:
            total = sum(number(value) for _, value in parts)
            cell = f"{total:.{min(decimals(value) for _, value in parts)}f}"
            note = " + ".join(f"{value} ({name})" for name, value in parts)
            if "max" in goal:
                note += f", {goal['max'] - number(cell):g} mW under the limit"
            else:
                note += f", {STRETCH_MW - number(cell):g} mW under the stretch"
        rows.append([f"``{goal['figure']}``, {goal['value'].replace('spec.', '')}", limit, cell, note])
    caption = run_name + (f"; power_logic from the {flow_name}" if flow_name else "")
    table(rows, ["Goal", "Limit", "tt", "Note"], out, caption)


def power_table(run, name, flow, flow_name, out):
    path = os.path.join(run, "spec/loop/tt/command.log")
    figures = read_figures(path)
    rows = []
    total = 0.0
    for block in BLOCKS:
        value = need(figures, f"power_{block}_mw", path)
        total += number(value)
        rows.append([block, value, POWER_BUDGET[block]])
    analog = need(figures, "analog_power_mw", path)
    if abs(total - number(analog)) > 0.0005 + 0.00005 * len(BLOCKS):
        fail(f"{path}: the blocks add up to {total:.4f} mW against analog_power_mw {analog}")
    rows.append(["analog blocks, the sum (row power_analog, at most 32)", analog, "7.0"])
    if flow is None:
        logic, whole = MISSING, MISSING
    else:
        logic = flow["logic_power_mw"]
        whole = f"{number(analog) + number(logic):.{decimals(analog)}f}"
    source = f", {flow_name}" if flow_name else ""
    rows.append([f"logic, OpenSTA at tt{source} (row power_logic)", logic, POWER_BUDGET["logic"]])
    rows.append(["total, against 32 mW and the 16 mW stretch", whole, POWER_BUDGET["total"]])
    table(rows, ["Block", "Power in lock at tt (mW)", "Budget of the plan (mW)"], out, name)


def logic_table(specs, flow, flow_name, out, run_name):
    def judged(name, values):
        """The row, its limit and, with a flow run, where it is missed."""
        spec = row_spec(specs, name)
        text = f"{name}, {limit_of(spec)[2]}"
        if flow is None:
            return text
        missed = [where for where, value in values if distance(spec, value) < 0]
        return f"{text}: " + (f"missed at {' and '.join(missed)}" if missed else "met")

    def figure(name):
        return flow[name] if flow is not None else MISSING

    rows = [["cells, fill, decap and tap cells aside (flow.cell_count)", figure("cell_count"), ""],
            ["cell area, um2 (flow.cell_area_um2)", figure("cell_area_um2"), ""]]
    for kind, row in (("setup", "logic_setup"), ("hold", "logic_hold")):
        corners = [] if flow is None else [("slow", flow[kind + "_slow_ns"]), ("fast", flow[kind + "_fast_ns"])]
        value = " / ".join(value for _, value in corners) or MISSING
        rows.append([f"worst {kind} slack at the slow / fast corner with a 5 % derate, ns "
                     f"(flow.{kind}_slack_ns, the worse)", value, judged(row, corners)])
    for name, row, about in (("route_violations", "logic_route", "routing violations"),
                             ("logic_power_mw", "power_logic", "power at tt from OpenSTA, mW")):
        values = [] if flow is None else [("tt", flow[name])]
        rows.append([f"{about} (flow.{name})", figure(name), judged(row, values)])
    table(rows, ["Figure of the routed logic", "Value", "Row and limit"], out, flow_name or run_name)


def jitter_table(run, out, run_name):
    columns = {}
    for corner in CORNERS:
        path = os.path.join(run, f"spec/model/{corner}/model_figures.txt")
        figures = read_figures(path)
        ratio = need(figures, "rj_worst_ratio", path)
        quiet = number(need(figures, f"quantisation_jitter_n{ratio}_ps", path))
        cells = {"ratio": ratio, "quantisation": f"{quiet:.3f}"}
        for source, _ in SOURCES:
            alone = number(need(figures, f"rj_{source}_ps", path))
            cells[source] = f"{alone:.3f} ({math.sqrt(alone ** 2 - quiet ** 2):.2f})" if alone > quiet \
                else f"{alone:.3f} (not resolved)"
        total = number(need(figures, "rj_ps", path))
        cells["total"] = f"{total:.3f} ({math.sqrt(max(total ** 2 - quiet ** 2, 0)):.2f})"
        columns[corner] = cells
    rows = [["worst ratio N, where every run below is made"] + [columns[c]["ratio"] for c in CORNERS] + [""],
            ["quantisation of the TDC and the fine code, noiseless run (not random)"] +
            [columns[c]["quantisation"] for c in CORNERS] + [JITTER_BUDGET["quantisation"]]]
    for source, label in SOURCES:
        rows.append([f"{label} alone"] + [columns[c][source] for c in CORNERS] + [JITTER_BUDGET[source]])
    rows.append(["every source (row jitter)"] + [columns[c]["total"] for c in CORNERS] + [JITTER_BUDGET["total"]])
    table(rows, ["Run of the model, 10 kHz to 100 MHz", "tt (ps)", "ss (ps)", "ff (ps)", "Budget of the plan at ss (ps)"],
          out, run_name)


def lock_table(run, out, run_name):
    rows = []
    for corner in CORNERS:
        path = os.path.join(run, f"spec/model/{corner}/model_figures.txt")
        figures = read_figures(path)
        phases = [number(need(figures, f"lock_time_worst_{phase}_us", path)) for phase in PHASES]
        total = number(need(figures, "lock_time_us", path))
        rows.append([corner, need(figures, "lock_time_worst_ratio", path),
                     need(figures, "lock_time_worst_phase_ns", path), f"{total - sum(phases):.3f}"] +
                    [f"{phase:g}" for phase in phases] + [f"{total:g}"])
    budget = [LOCK_BUDGET_CYCLES[phase] * REFERENCE_PERIOD_US for phase in PHASES]
    rows.append(["budget of the plan at ss", "", "", ""] + [f"{value:.3f}" for value in budget] +
                [f"{sum(budget):.3f}"])
    table(rows, ["Corner", "Worst N", "Reference phase (ns)", "idle", "settle", "search", "acquire", "calibrate", "track",
                 "Lock (us)"], out, run_name)


def modes_table(run, out, run_name):
    columns = {}
    for corner in CORNERS:
        path = os.path.join(run, f"spec/model/{corner}/model_figures.txt")
        figures = read_figures(path)
        stored = max(number(need(figures, f"stored_lock_time_n{n}_us", path)) for n in range(12, 17))
        drift = (f"{need(figures, 'drift_up_band_changes', path)} up, {need(figures, 'drift_down_band_changes', path)} "
                 f"down; {need(figures, 'drift_lock_losses', path)} lost")
        columns[corner] = [need(figures, "lock_time_us", path), f"{stored:g}", need(figures, "warm_lock_time_us", path),
                           need(figures, "stale_lock_time_us", path), need(figures, "ratio_change_lock_time_us", path),
                           drift]
    labels = ["cold start, worst of N = 12 to 16 and 32 reference phases (us)",
              "warm start from the codes and gain read back, after 16 cycles powered down, worst N (us)",
              "warm start from the stored codes at 8 random phases a ratio (us)",
              "warm start with the fine code 8 off or the band 1 off (us)",
              "ratio change while locked, 12 to 16, 16 to 12, 14 to 15 and 15 to 13 (us)",
              "drift by one fine range in 40 us at N = 14, both ways: band steps, locks lost"]
    rows = [[label] + [columns[c][k] for c in CORNERS] for k, label in enumerate(labels)]
    table(rows, ["Start or event, loop model", "tt", "ss", "ff"], out, run_name)


def sideband_table(run, two_runs, out, run_name):
    columns = {}
    for corner in CORNERS:
        path = os.path.join(run, f"spec/loop/{corner}/command.log")
        figures = read_figures(path)
        columns[corner] = [need(figures, name, path) for name in ("spur_dbc", "spur_125mhz_dbc", "spur_62p5mhz_dbc")]
    rows = [[offset] + [columns[c][k] for c in CORNERS]
            for k, offset in enumerate(("250 MHz (row spur)", "125 MHz", "62.5 MHz"))]
    header = [f"{corner} (dBc{', settling run' if corner in two_runs else ''})" for corner in CORNERS]
    table(rows, ["Offset from the carrier"] + header, out, run_name)


def two_run_corners(run):
    corners = []
    for corner in CORNERS:
        path = os.path.join(run, f"spec/loop/{corner}/command.log")
        if not os.path.isfile(path):
            fail(f"{path} is missing")
        with open(path) as log:
            if any(line.startswith("pll: settling:") for line in log):
                corners.append(corner)
    return corners


def main():
    parser = argparse.ArgumentParser(description="the datasheet's tables of figures")
    parser.add_argument("run", help="the folder of a sign-off run")
    parser.add_argument("--name", required=True, help="the run, as the tables name it")
    parser.add_argument("--power", help="a loop run at tt with the power by block, if RUN has none")
    parser.add_argument("--power-name", help="that run, as the tables name it")
    parser.add_argument("--flow", help="a flow bench run, if RUN has none")
    parser.add_argument("--flow-name", help="that run, as the tables name it")
    parser.add_argument("--out", default="doc/tables")
    arguments = parser.parse_args()
    if bool(arguments.power) != bool(arguments.power_name):
        fail("--power and --power-name go together")
    if bool(arguments.flow) != bool(arguments.flow_name):
        fail("--flow and --flow-name go together")

    project = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    specs, targets, goals = spec_rows(project)
    values = read_values(arguments.run)
    two_runs = two_run_corners(arguments.run)
    os.makedirs(arguments.out, exist_ok=True)
    run_name = arguments.name
    if arguments.flow:
        flow = read_flow(arguments.flow)
        if flow is None:
            fail(f"{arguments.flow} holds no flow bench run")
    else:
        flow = read_flow(arguments.run)
    flow_name = arguments.flow_name
    spec_table(specs, values, two_runs, flow, flow_name, os.path.join(arguments.out, "rows.rst"), run_name)
    spec_table(targets, values, two_runs, flow, flow_name, os.path.join(arguments.out, "targets.rst"), run_name)
    goal_table(goals, specs, values, flow, flow_name, os.path.join(arguments.out, "goals.rst"), run_name)
    power_table(arguments.power or arguments.run, arguments.power_name or arguments.name, flow, flow_name,
                os.path.join(arguments.out, "power.rst"))
    logic_table(specs, flow, flow_name, os.path.join(arguments.out, "logic.rst"), run_name)
    jitter_table(arguments.run, os.path.join(arguments.out, "jitter.rst"), run_name)
    lock_table(arguments.run, os.path.join(arguments.out, "lock_time.rst"), run_name)
    modes_table(arguments.run, os.path.join(arguments.out, "modes.rst"), run_name)
    sideband_table(arguments.run, two_runs, os.path.join(arguments.out, "sidebands.rst"), run_name)


if __name__ == "__main__":
    main()
