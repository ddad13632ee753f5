import hashlib
import math
from pathlib import Path

import numpy as np

from etalonlib import interp
from etalonlib.kit import CORNERS, kit_paths, kit_table
from etalonlib.liberty.timing import TABLE_NAMES, TABLES, group_key, state_group_key
from etalonlib.measure.cell import arc_key
from etalonlib.measure.nldm import Thresholds, run_delay_points
from etalonlib.records import read_json

FIELDS = ("group", "table", "slew", "load", "spice")
CORNER_INTERVALS = {
    "corner_first_first": ("first", "first"),
    "corner_first_last": ("first", "last"),
    "corner_last_first": ("last", "first"),
    "corner_last_last": ("last", "last"),
}


# HELD-OUT POINTS

def _draw_axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{name} needs at least two index values to draw between, got {values}")
    if not np.all(np.isfinite(axis)) or np.any(axis <= 0):
        raise ValueError(f"{name} must be finite and positive for a log-uniform draw: {values}")
    if np.any(np.diff(axis) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {values}")
    return axis


def _key_number(key):
    digest = hashlib.sha256(key.encode("utf-8")).digest()
    return int.from_bytes(digest[:8], "big")


def draw_heldout(slews, loads, key, seed=20261219):
    slew_axis = _draw_axis(slews, "slews")
    load_axis = _draw_axis(loads, "loads")
    rng = np.random.default_rng([seed, _key_number(key)])

    # Stay in the middle 80 % of the log interval to keep off index values
    def inside(axis, interval):
        low, high = math.log(axis[interval]), math.log(axis[interval + 1])
        return float(math.exp(low + rng.uniform(0.1, 0.9) * (high - low)))

    def interval(axis, which):
        if which == "first":
            return 0
        if which == "last":
            return axis.size - 2
        return int(rng.integers(axis.size - 1))

    def on_index(axis):
        return float(axis[rng.integers(axis.size)])

    points = []
    for kind, (slew_end, load_end) in CORNER_INTERVALS.items():
        points.append({"slew": inside(slew_axis, interval(slew_axis, slew_end)),
                       "load": inside(load_axis, interval(load_axis, load_end)),
                       "kind": kind})
    points.append({"slew": inside(slew_axis, interval(slew_axis, "any")),
                   "load": on_index(load_axis), "kind": "slew_only"})
    points.append({"slew": on_index(slew_axis),
                   "load": inside(load_axis, interval(load_axis, "any")), "kind": "load_only"})
    for _ in range(2):
        points.append({"slew": inside(slew_axis, interval(slew_axis, "any")),
                       "load": inside(load_axis, interval(load_axis, "any")),
                       "kind": "anywhere"})
    return points


# DIRECT RUNS OF THE KIT NETLIST
def heldout_points(cell, record, grid, header, base, corner="typ", jobs=None):
    """Direct runs of the kit's own netlist at eight held-out points per state-edge."""
    spice = kit_paths()["spice"]
    thresholds = Thresholds.from_header(header, CORNERS[corner]["vdd"])
    netlist_text = Path(spice).read_text()
    requests, labels = [], []
    for arc in record["arcs"]:
        index = grid["arcs"][arc_key(arc)]
        for edge in ("rise", "fall"):
            table = kit_table(header, cell, arc_key(arc), edge)
            points = draw_heldout(index["slews"], index["loads"], f"{cell}/{arc_key(arc)}/{edge}")
            for state in arc["states"]:
                input_edge = next(item["input_edge"] for item in state["edges"]
                                  if item["output_edge"] == edge)
                for point in points:
                    requests.append(dict(
                        cell=cell, netlist_text=netlist_text, netlist_path=str(spice),
                        related_pin=arc["related_pin"], pin=arc["pin"], outputs=record["outputs"],
                        side=state["side"], input_edge=input_edge, output_edge=edge,
                        slew=float(point["slew"]), loads=[float(point["load"])], kit_table=table))
                    labels.append((arc, state, edge, point))
    results, decks_run = run_delay_points(requests, Path(base) / cell, thresholds, jobs=jobs,
                                          label=f"etalonlib unseen {cell}")

    measured = []
    for (arc, state, edge, point), values in zip(labels, results):
        delay_table, transition_table = TABLES[edge]
        for table, quantity in ((delay_table, "delay"), (transition_table, "transition")):
            measured.append({"group": state_group_key(cell, arc, state),
                             "table": table, "slew": point["slew"], "load": point["load"],
                             "kind": point["kind"], "spice": values[0][quantity],
                             "arc": arc_key(arc), "side": state["side"], "edge": edge})
    return measured, decks_run, decks_run - len(requests)


def default_group_points(measured, record, cell, copied):
    """Points of each default group: the direct runs of the state whose whole group it copies, by
    arc key in copied, under the key of the group without when."""
    extra = []
    for arc in record["arcs"]:
        if len(arc["states"]) < 2:
            continue
        key = group_key(cell, arc["pin"], arc["related_pin"])
        index = copied.get(arc_key(arc))
        if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < len(arc["states"]):
            raise ValueError(f"{key}: copied state {index!r} is not a state of the arc")
        side = arc["states"][index]["side"]
        for edge in ("rise", "fall"):
            own = [point for point in measured
                   if point["arc"] == arc_key(arc) and point["edge"] == edge and point["side"] == side]
            if not own:
                raise ValueError(f"{key}: no {edge} points measured for its copied state {side}")
            tables = {}
            for point in own:
                tables.setdefault((point["slew"], point["load"], point["kind"]), set()).add(point["table"])
            for (slew, load, _), found in tables.items():
                missing = [table for table in TABLES[edge] if table not in found]
                if missing:
                    raise ValueError(f"{key} {edge} at slew {slew:.6g} s, load {load:.6g} F: copied "
                                     f"state {side} has no {' or '.join(missing)}")
            extra += [dict(point, group=key) for point in own]
    return extra


def unchecked_groups(groups, results):
    """Timing groups of a library that got no point, sorted."""
    return sorted(set(groups) - set(results))


# UNSEEN-POINT COMPARISON

def _check_point(point, number):
    if not isinstance(point, dict):
        raise ValueError(f"point {number} is not an object: {point!r}")
    missing = [name for name in FIELDS if name not in point]
    if missing:
        raise ValueError(f"point {number} lacks {', '.join(missing)}: {point!r}")
    for name in ("group", "table"):
        if not isinstance(point[name], str) or not point[name]:
            raise ValueError(f"point {number}: {name} must be a non-empty string, got {point[name]!r}")
    for name in ("slew", "load", "spice"):
        value = point[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"point {number}: {name} must be a number, got {value!r}")
    if point["table"] not in TABLE_NAMES:
        raise ValueError(f"point {number}: unknown table {point['table']!r}, expected one of {TABLE_NAMES}")

    # Relative error needs a positive measurement
    spice = point["spice"]
    if not math.isfinite(spice) or spice <= 0:
        raise ValueError(f"point {number}: spice value {spice!r} of {point['group']} "
                         f"{point['table']} is not a positive finite time")


def compare(points, lookup, rel=0.05, abs_s=2e-12):
    if not points:
        raise ValueError("no points to compare")
    if rel < 0 or abs_s < 0 or max(rel, abs_s) <= 0:
        raise ValueError(f"bound must be positive, got rel={rel} abs_s={abs_s}")

    results = {}
    for number, point in enumerate(points):
        _check_point(point, number)
        group, table = point["group"], point["table"]
        where = f"point {number} ({group} {table} at slew {point['slew']:.6g} s, load {point['load']:.6g} F)"

        try:
            arrays = lookup(group, table)
        except LookupError as exc:
            raise ValueError(f"{where}: no such table ({exc})") from exc
        if not isinstance(arrays, (tuple, list)) or len(arrays) != 3 or arrays[1] is None:
            raise ValueError(f"{where}: lookup gave no 2-D table")
        index_1, index_2, values = arrays
        try:
            value = interp.lookup(index_1, index_2, values, point["slew"], point["load"])
        except ValueError as exc:
            raise type(exc)(f"{where}: {exc}") from exc

        spice = point["spice"]
        error = value - spice
        allowed = max(rel * abs(spice), abs_s)
        entry = {**point, "value": value, "error": error, "relative": error / spice,
                 "allowed": allowed, "ratio": abs(error) / allowed}

        result = results.setdefault(group, {"group": group, "points": 0, "worst": None,
                                            "worst_relative": None, "worst_seconds": None,
                                            "passed": True})
        result["points"] += 1
        result["passed"] = result["passed"] and entry["ratio"] <= 1

        # Ties keep the first point
        if result["worst"] is None or entry["ratio"] > result["worst"]["ratio"]:
            result["worst"] = entry
        if result["worst_relative"] is None or abs(entry["relative"]) > abs(result["worst_relative"]):
            result["worst_relative"] = entry["relative"]
        if result["worst_seconds"] is None or abs(error) > abs(result["worst_seconds"]):
            result["worst_seconds"] = error
    return results


def load_points(path):
    data = read_json(path, "points file")
    if not isinstance(data.get("points"), list):
        raise ValueError(f"{path}: points file must hold an object with a list under 'points'")
    for number, point in enumerate(data["points"]):
        try:
            _check_point(point, number)
        except ValueError as exc:
            raise ValueError(f"{path}: {exc}") from exc
    return data["points"]


def report_markdown(results, header_lines):
    lines = list(header_lines)
    if lines:
        lines.append("")
    lines.append("| Group | Points | Worst error (%) | Worst error (ps) | Allowed (ps) | Pass |")
    lines.append("|---|---|---|---|---|---|")
    for result in results.values():
        worst = result["worst"]
        lines.append(f"| {result['group']} | {result['points']} | {100 * worst['relative']:+.2f} "
                     f"| {worst['error'] * 1e12:+.2f} | {worst['allowed'] * 1e12:.2f} "
                     f"| {'yes' if result['passed'] else 'no'} |")
    return "\n".join(lines) + "\n"
