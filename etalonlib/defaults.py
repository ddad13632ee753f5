import numpy as np

from etalonlib.kit import KitError
from etalonlib.liberty.timing import TABLES, group_key
from etalonlib.model import default_state

QUANTITIES = {"delay": 0, "transition": 1}


def _edge_arrays(cell, arc, edge):
    shape = (len(arc["slews"]), len(arc["loads"]))
    arrays = {}
    for quantity in QUANTITIES:
        stack = []
        for state in arc["states"]:
            try:
                array = np.asarray(state["edges"][edge][quantity], dtype=float)
            except (KeyError, TypeError, ValueError) as error:
                raise KitError(f"{cell} {arc['related_pin']}->{arc['pin']}: state {state.get('side')} "
                               f"has no readable {edge} {quantity} table") from error
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise KitError(f"{cell} {arc['related_pin']}->{arc['pin']}: {edge} {quantity} of state "
                               f"{state.get('side')} is not a finite {shape[0]} by {shape[1]} table")
            stack.append(array)
        arrays[quantity] = np.array(stack)
    return arrays


def default_gaps(meas):
    """Per default group and table, how far the slowest state's delay, or the largest transition
    over the states, lies above the written value, which is the copied state's own."""
    cell = meas["cell"]
    rows = []
    for arc in meas["arcs"]:
        if len(arc["states"]) < 2:
            continue
        copied = default_state(arc)
        for edge in ("rise", "fall"):
            arrays = _edge_arrays(cell, arc, edge)
            for quantity, position in QUANTITIES.items():
                values = arrays[quantity]

                # The slowest state is judged by delay, and the transition by its own largest value
                above = arrays["delay"] if quantity == "delay" else values
                written = values[copied]
                gap = above.max(axis=0) - written

                # Ties keep the first point in slew-major order and the first state in the arc's order
                row, column = np.unravel_index(int(np.argmax(gap)), gap.shape)
                state = int(np.argmax(above[:, row, column]))
                rows.append({
                    "group": group_key(cell, arc["pin"], arc["related_pin"]),
                    "table": TABLES[edge][position],
                    "copied": arc["states"][copied]["side"],
                    "gap": float(gap[row, column]),
                    "relative": float(gap[row, column] / written[row, column]),
                    "written": float(written[row, column]),
                    "slew": float(arc["slews"][row]),
                    "load": float(arc["loads"][column]),
                    "state": arc["states"][state]["side"],
                    "points_above": int(np.count_nonzero(gap > 0)),
                    "points": int(gap.size),
                })
    return rows


def _side(side):
    return " ".join(f"{pin}={value}" for pin, value in side.items()) or "-"


def report_markdown(rows, header_lines):
    lines = list(header_lines) + ["",
             "| Default group | Table | Copied state | Largest gap (ps) | Of the written (%) | Slew (ps) "
             "| Load (fF) | State there | Points above |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['group']} | {row['table']} | {_side(row['copied'])} | {row['gap'] * 1e12:.2f} "
                     f"| {100 * row['relative']:.1f} | {row['slew'] * 1e12:.1f} | {row['load'] * 1e15:.2f} "
                     f"| {_side(row['state'])} | {row['points_above']} of {row['points']} |")
    return "\n".join(lines) + "\n"
