from pathlib import Path

from etalonlib.kit import CORNERS, kit_paths, unit_value
from etalonlib.liberty import parse_file, table_arrays
from etalonlib.measure.cell import arc_key
from etalonlib.measure.nldm import Thresholds, run_delay_points
from etalonlib.model import TABLES
from etalonlib.unseen import draw_heldout


def group_key(cell, pin, related_pin, when=None):
    key = f"{cell}/{pin}/{related_pin}"
    return f"{key} when {when}" if when else key


def library_lookup(path):
    """lookup(group, table) over a written library, in seconds and farads."""
    library = parse_file(path)
    time_scale = unit_value(library.get("time_unit") or "")
    load_unit = library.complex("capacitive_load_unit") or ["", ""]
    load_scale = unit_value(" ".join(load_unit))
    tables = {}
    cells = []
    for cell in library.groups("cell"):
        cells.append(cell.name)
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                key = group_key(cell.name, pin.name, timing.get("related_pin"), timing.get("when"))
                for table in timing.groups():
                    if table.type in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        index_1, index_2, values = table_arrays(table)
                        tables[(key, table.type)] = (index_1 * time_scale, index_2 * load_scale,
                                                     values * time_scale)

    def lookup(group, table):
        if (group, table) not in tables:
            raise ValueError(f"{path}: no table {table} in timing group {group}")
        return tables[(group, table)]

    return lookup, cells


def heldout_points(cell, record, grid, header, base, corner="typ", jobs=None):
    """Direct runs of the kit's own netlist at eight held-out points per state-edge."""
    spice = kit_paths()["spice"]
    thresholds = Thresholds.from_header(header, CORNERS[corner]["vdd"])
    netlist_text = Path(spice).read_text()
    requests, labels = [], []
    for arc in record["arcs"]:
        index = grid["arcs"][arc_key(arc)]
        for edge in ("rise", "fall"):
            points = draw_heldout(index["slews"], index["loads"], f"{cell}/{arc_key(arc)}/{edge}")
            for state in arc["states"]:
                input_edge = next(item["input_edge"] for item in state["edges"]
                                  if item["output_edge"] == edge)
                for point in points:
                    requests.append(dict(
                        cell=cell, netlist_text=netlist_text, netlist_path=str(spice),
                        related_pin=arc["related_pin"], pin=arc["pin"], outputs=record["outputs"],
                        side=state["side"], input_edge=input_edge, output_edge=edge,
                        slew=float(point["slew"]), loads=[float(point["load"])]))
                    labels.append((arc, state, edge, point))
    results, decks_run = run_delay_points(requests, Path(base) / cell, thresholds, jobs=jobs)

    measured = []
    for (arc, state, edge, point), values in zip(labels, results):
        delay_table, transition_table = TABLES[edge]
        for table, quantity in ((delay_table, "delay"), (transition_table, "transition")):
            # A single-state arc is written as one group without when.
            when = state["when"] if len(arc["states"]) > 1 else None
            measured.append({"group": group_key(cell, arc["pin"], arc["related_pin"], when),
                             "table": table, "slew": point["slew"], "load": point["load"],
                             "kind": point["kind"], "spice": values[0][quantity],
                             "arc": arc_key(arc), "side": state["side"], "edge": edge})
    return measured, decks_run


def default_group_points(measured, record, cell):
    """Points of each default group: the slowest state's delay and its transition at each point."""
    extra = []
    for arc in record["arcs"]:
        if len(arc["states"]) < 2:
            continue
        key = group_key(cell, arc["pin"], arc["related_pin"])
        for edge in ("rise", "fall"):
            delay_table, transition_table = TABLES[edge]
            at = {}
            for point in measured:
                if point["arc"] != arc_key(arc) or point["edge"] != edge:
                    continue
                at.setdefault((point["slew"], point["load"], point["kind"]), {}).setdefault(
                    str(point["side"]), {})[point["table"]] = point["spice"]
            for (slew, load, kind), by_state in at.items():
                slowest = max(by_state.values(), key=lambda tables: tables[delay_table])
                for table in (delay_table, transition_table):
                    extra.append({"group": key, "table": table, "slew": slew, "load": load,
                                  "kind": kind, "spice": slowest[table], "arc": arc_key(arc),
                                  "side": None, "edge": edge})
    return extra

