import numpy as np

from etalonlib.kit import KitError
from etalonlib.liberty.timing import TABLES, group_key
from etalonlib.measure.cell import arc_key
from etalonlib.measure.grid import BOUND, dense_axis, worst_between
from etalonlib.model import default_edge
from etalonlib.spice import state_label


# DEFAULT GROUP BETWEEN GRID POINTS
def default_tables(arc, tables):
    """The default group's tables from the state tables of ArcRunner.tables: at each point, the
    delay and the transition of the state with the slowest delay."""
    composite = {}
    for edge in ("rise", "fall"):
        states = []
        for state in arc["states"]:
            label = state_label(state["side"])
            states.append({"edges": {edge: {quantity: tables[f"{label}/{edge}/{quantity}"]
                                            for quantity in ("delay", "transition")}}})
        written = default_edge(states, edge)
        for quantity in ("delay", "transition"):
            composite[f"default/{edge}/{quantity}"] = written[quantity]
    return composite


def default_check(arc, runner, slews, loads):
    """The default group of a finished grid against the bound the grid was refined to, at every edge
    midpoint and cell centre, each point's reference being the slowest state there. Where the
    slowest state changes between grid points, the written transition jumps and no index can
    interpolate it, so no point is added for it."""
    tables = runner.tables(dense_axis(slews), dense_axis(loads))
    worst = worst_between(default_tables(arc, tables), slews, loads, BOUND["rel"], BOUND["abs_s"])
    return {"passed": not worst["miss"], "worst": worst}


def _edge_arrays(cell, arc, edge):
    shape = (len(arc["slews"]), len(arc["loads"]))
    states = []
    for state in arc["states"]:
        try:
            tables = state["edges"][edge]
            arrays = {name: np.asarray(tables[name], dtype=float) for name in ("delay", "transition")}
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{cell} {arc['related_pin']}->{arc['pin']}: state {state.get('side')} has no "
                           f"readable {edge} tables") from error
        for name, array in arrays.items():
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise KitError(f"{cell} {arc['related_pin']}->{arc['pin']}: {edge} {name} of state "
                               f"{state.get('side')} is not a finite {shape[0]} by {shape[1]} table")
        states.append({"side": state.get("side"), "edges": {edge: arrays}})
    return states


def transition_gaps(meas):
    """Per default group and output edge, how far the largest transition over the arc's states lies
    above the written one, which is the slowest state's own transition."""
    cell = meas["cell"]
    rows = []
    for arc in meas["arcs"]:
        if len(arc["states"]) < 2:
            continue
        for edge in ("rise", "fall"):
            states = _edge_arrays(cell, arc, edge)
            default = default_edge(states, edge)
            written = default["transition"]
            transitions = np.array([state["edges"][edge]["transition"] for state in states])
            gap = transitions.max(axis=0) - written

            # Ties keep the first point in slew-major order
            row, column = np.unravel_index(int(np.argmax(gap)), gap.shape)
            rows.append({
                "group": group_key(cell, arc["pin"], arc["related_pin"]),
                "table": TABLES[edge][1],
                "gap": float(gap[row, column]),
                "relative": float(gap[row, column] / written[row, column]),
                "written": float(written[row, column]),
                "slew": float(arc["slews"][row]),
                "load": float(arc["loads"][column]),
                "slowest": states[int(default["state"][row, column])]["side"],
                "largest": states[int(np.argmax(transitions[:, row, column]))]["side"],
                "points_above": int(np.count_nonzero(gap > 0)),
                "points": int(gap.size),
                "kept": (meas.get("grid_default") or {}).get(arc_key(arc), {}).get("passed"),
            })
    return rows


def _side(side):
    return " ".join(f"{pin}={value}" for pin, value in side.items()) or "-"


def report_markdown(rows, header_lines):
    lines = list(header_lines) + ["",
             "| Default group | Table | Largest gap (ps) | Of the written (%) | Slew (ps) | Load (fF) "
             "| Slowest state | Largest transition | Points above | In the library |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    kept = {True: "yes", False: "no, left out", None: "no check"}
    for row in rows:
        lines.append(f"| {row['group']} | {row['table']} | {row['gap'] * 1e12:.2f} "
                     f"| {100 * row['relative']:.1f} | {row['slew'] * 1e12:.1f} | {row['load'] * 1e15:.2f} "
                     f"| {_side(row['slowest'])} | {_side(row['largest'])} "
                     f"| {row['points_above']} of {row['points']} | {kept[row['kept']]} |")
    return "\n".join(lines) + "\n"
