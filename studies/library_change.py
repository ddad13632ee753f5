"""Table entries that moved between two builds, against a fixed 0.2 ps step.

Compares every delay and transition table of two written libraries entry by entry. Each entry that
moved by more than 0.2 % is simulated again with the method's window and a fixed 0.2 ps step, and
both builds are compared with that run. Run from the project root after `make lib`:

    .venv/bin/python studies/library_change.py --old OLD.lib --old-label "the build of COMMIT" \\
        --new build/lib/etalonlib_typ.lib --report doc/reports/library_change.md
"""
import argparse
from pathlib import Path

import numpy as np

from etalonlib.arcs import load_arcs
from etalonlib.cli import commit_label, write_report
from etalonlib.kit import CORNERS, kit_table, load_header, unit_value
from etalonlib.liberty import parse_file
from etalonlib.liberty.timing import TABLE_NAMES, TABLES, group_key
from etalonlib.liberty.tree import table_arrays
from etalonlib.measure.cell import arc_key, state_edges
from etalonlib.measure.nldm import Thresholds, delay_deck, read_delay_values
from etalonlib.spice import run_batch

FIXED_STEP = 0.2e-12
MOVED = 0.002
QUANTITY = {name: ("delay" if index == 0 else "transition")
            for pair in TABLES.values() for index, name in enumerate(pair)}
EDGE = {name: edge for edge, pair in TABLES.items() for name in pair}


def library_tables(path):
    """(group, table) -> (slews, loads, values) in seconds and farads."""
    library = parse_file(path)
    time_scale = unit_value(library.get("time_unit") or "")
    load_scale = unit_value(" ".join(library.complex("capacitive_load_unit") or ["", ""]))
    tables = {}
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                key = group_key(cell.name, pin.name, timing.get("related_pin"), timing.get("when"))
                for table in timing.groups():
                    if table.type in TABLE_NAMES:
                        slews, loads, values = table_arrays(table)
                        tables[(key, table.type)] = (slews * time_scale, loads * load_scale,
                                                     values * time_scale)
    return tables


def moved_entries(old, new, share=MOVED):
    if set(old) != set(new):
        raise ValueError(f"the two libraries hold different tables: {sorted(set(old) ^ set(new))[:4]}")
    moved = []
    for name in sorted(old):
        (slews, loads, before), (new_slews, new_loads, after) = old[name], new[name]
        if not (np.array_equal(slews, new_slews) and np.array_equal(loads, new_loads)):
            raise ValueError(f"{name[0]} {name[1]}: the two libraries index it differently")
        for (row, column), value in np.ndenumerate(before):
            change = (after[row, column] - value) / value
            if abs(change) > share:
                moved.append({"group": name[0], "table": name[1], "slew": float(slews[row]),
                              "load": float(loads[column]), "old": float(value),
                              "new": float(after[row, column]), "change": float(change)})
    return moved


def main():
    options = argparse.ArgumentParser()
    options.add_argument("--old", required=True)
    options.add_argument("--old-label", help="how the report names the old build")
    options.add_argument("--new", required=True)
    options.add_argument("--build", default="build")
    options.add_argument("--report", required=True)
    args = options.parse_args()

    build = Path(args.build)
    header = load_header(build / "kit" / "header.json")
    thresholds = Thresholds.from_header(header, CORNERS["typ"]["vdd"])
    new = library_tables(args.new)
    moved = moved_entries(library_tables(args.old), new)

    # ONE FIXED-STEP DECK PER GROUP, EDGE AND SLEW
    decks = {}
    for entry in moved:
        cell = entry["group"].split("/")[0]
        record = load_arcs(build / "arcs" / f"{cell}.json")
        for arc in record["arcs"]:
            for _, state, output_edge, input_edge in state_edges(arc):
                when = state["when"] if len(arc["states"]) > 1 else None
                if (group_key(cell, arc["pin"], arc["related_pin"], when) != entry["group"]
                        or output_edge != EDGE[entry["table"]]):
                    continue
                key = (entry["group"], output_edge, entry["slew"])
                if key not in decks:
                    netlist = (build / "netlists" / f"{cell}.sp").resolve()
                    loads = new[(entry["group"], entry["table"])][1]
                    decks[key] = delay_deck(
                        cell=cell, netlist_text=netlist.read_text(), netlist_path=str(netlist),
                        related_pin=arc["related_pin"], pin=arc["pin"], outputs=record["outputs"],
                        side=state["side"], input_edge=input_edge, output_edge=output_edge,
                        slew=entry["slew"], loads=[float(load) for load in loads],
                        thresholds=thresholds, fixed_step=FIXED_STEP,
                        kit_table=kit_table(header, cell, arc_key(arc), output_edge))
                entry["deck"] = key
        if "deck" not in entry:
            raise ValueError(f"{entry['group']}: no arc of the build writes this group")
    keys = list(decks)
    values = run_batch([decks[key] for key in keys], build / "runs" / "study_library_change")
    fixed = {}
    for key, deck_values in zip(keys, values):
        read = read_delay_values(decks[key], deck_values, thresholds, decks[key].name)
        if read is None:
            raise RuntimeError(f"{decks[key].name}: output not settled in the method's window")
        fixed[key] = dict(zip(decks[key].meta["loads"], read))

    # BOTH BUILDS AGAINST THE FIXED STEP
    lines = [f"Generated by studies/library_change.py at commit {commit_label()}; do not edit.",
             "",
             f"Old build: {args.old_label or args.old}. New build: {args.new}. "
             f"{len(moved)} table entries moved by more than {MOVED * 100:g} %. Their {len(decks)} decks "
             f"were run again with the method's window and a fixed {FIXED_STEP * 1e12:g} ps step. "
             "Errors are against that run, in ps.",
             "",
             "| Group | Table | Slew (ps) | Load (fF) | Old (ps) | New (ps) | Fixed step (ps) "
             "| Old error | New error |",
             "|---|---|---|---|---|---|---|---|---|"]
    worst = {"old": 0.0, "new": 0.0}
    closer = 0
    for entry in moved:
        reference = fixed[entry["deck"]][entry["load"]][QUANTITY[entry["table"]]]
        errors = {build_name: entry[build_name] - reference for build_name in worst}
        for build_name, error in errors.items():
            worst[build_name] = max(worst[build_name], abs(error))
        closer += abs(errors["new"]) < abs(errors["old"])
        lines.append(f"| {entry['group']} | {entry['table']} | {entry['slew'] * 1e12:.1f} "
                     f"| {entry['load'] * 1e15:.3g} | {entry['old'] * 1e12:.3f} | {entry['new'] * 1e12:.3f} "
                     f"| {reference * 1e12:.3f} | {errors['old'] * 1e12:+.3f} | {errors['new'] * 1e12:+.3f} |")
    lines[2:2] = [f"Largest error of the old build {worst['old'] * 1e12:.3f} ps, of the new build "
                  f"{worst['new'] * 1e12:.3f} ps; the new build is closer at {closer} of {len(moved)} entries.",
                  ""]
    write_report(args.report, "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
