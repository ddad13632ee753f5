import math
from dataclasses import dataclass, field

import numpy as np

from etalonlib.interp import lookup, lookup_1d

AXES = ("slew", "load")

# Refinement bound: half of the 5 % or 2 ps gate at every edge midpoint and cell centre of a new
# interval, at most 6 added points per axis
BOUND = {"rel": 0.025, "abs_s": 1e-12, "max_added": 6, "checks": "edge midpoints and cell centres"}


def seed_loads(kit_loads):
    loads = _axis(kit_loads, "kit loads")
    smallest = loads[0]
    if smallest <= 0:
        raise ValueError(f"kit loads must be positive, got {loads}")

    # Delay bends most below five times the smallest load
    extra = [smallest * 5 ** (1 / 3), smallest * 5 ** (2 / 3)]
    return sorted(set(loads) | set(extra))


def _axis(values, name):
    try:
        points = [float(value) for value in values]
    except (TypeError, ValueError) as exc:
        raise ValueError(f"{name} must be a list of numbers: {exc}") from exc
    if not points:
        raise ValueError(f"{name} is empty")
    if not all(math.isfinite(value) for value in points):
        raise ValueError(f"{name} holds a value that is not finite: {points}")
    return sorted(set(points))


def _intervals(points):
    return [(points[k], points[k + 1]) for k in range(len(points) - 1)]


@dataclass
class Refinement:
    slews: list
    loads: list
    added: dict
    rounds: int
    converged: bool
    open_miss: dict | None  # worst midpoint left out at the cap
    log: list = field(default_factory=list)

    def record(self):
        return {
            "slews": self.slews,
            "loads": self.loads,
            "added": dict(self.added),
            "rounds": self.rounds,
            "converged": self.converged,
            "open_miss": self.open_miss,
            "log": compact_log(self.log),
        }


def compact_log(log):
    """Per round, the count of each kind of check, every miss and the worst point that passed."""
    rounds = []
    for entry in log:
        tried = entry["tried"]
        passed = [point for point in tried if not point["miss"]]
        rounds.append({
            "round": entry["round"],
            "checks": {kind: sum(1 for point in tried if point.get("check", "edge") == kind)
                       for kind in ("edge", "centre")},
            "misses": [point for point in tried if point["miss"]],
            "worst_pass": max(passed, key=lambda point: point["ratio"]) if passed else None,
        })
    return rounds


def _simulate(simulate, slews, loads):
    tables = simulate(list(slews), list(loads))
    if not isinstance(tables, dict) or not tables:
        raise ValueError("simulate returned no tables")

    checked = {}
    for name, values in tables.items():
        array = np.asarray(values, dtype=float)
        if array.shape != (len(slews), len(loads)):
            raise ValueError(f"table {name} has shape {array.shape}, "
                             f"grid is ({len(slews)}, {len(loads)})")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"table {name} holds a value that is not finite")
        checked[name] = array
    return checked


def _check_midpoint(axis, interval, tables, grid_slews, grid_loads, across, rel, abs_s):
    """Worst comparison of one midpoint against the line between its
    neighbours, taken at every current point of the other axis."""
    low, high = interval
    middle = (low + high) / 2
    grid = grid_slews if axis == "slew" else grid_loads
    other_grid = grid_loads if axis == "slew" else grid_slews
    rows = [grid.index(low), grid.index(middle), grid.index(high)]

    worst = None
    for name, array in tables.items():
        for value in across:
            column = other_grid.index(value)
            if axis == "slew":
                y_low, y_mid, y_high = (array[row, column] for row in rows)
            else:
                y_low, y_mid, y_high = (array[column, row] for row in rows)

            predicted = lookup_1d([low, high], [y_low, y_high], middle)
            error = predicted - y_mid
            allowed = max(rel * abs(y_mid), abs_s)
            ratio = abs(error) / allowed
            if worst is None or ratio > worst["ratio"]:
                worst = {
                    "axis": axis,
                    "interval": [low, high],
                    "midpoint": middle,
                    "table": name,
                    "at": value,
                    "seconds": float(error),
                    "relative": float(error / y_mid) if y_mid != 0 else math.inf,
                    "ratio": float(ratio),
                }
    worst["miss"] = worst["ratio"] > 1
    return worst


def _check_centre(slew_interval, load_interval, tables, grid_slews, grid_loads, rel, abs_s):
    """Worst comparison of one grid cell's centre against the bilinear value of its four corners.

    The miss is put on the axis whose straight line through the centre misses more: the line
    between the slew edges at the middle load, or the line between the load edges at the middle
    slew. A tie goes to the slew axis."""
    slews = [slew_interval[0], (slew_interval[0] + slew_interval[1]) / 2, slew_interval[1]]
    loads = [load_interval[0], (load_interval[0] + load_interval[1]) / 2, load_interval[1]]
    rows = [grid_slews.index(value) for value in slews]
    columns = [grid_loads.index(value) for value in loads]

    worst = None
    for name, array in tables.items():
        block = array[np.ix_(rows, columns)]
        centre = block[1, 1]
        corners = block[np.ix_([0, 2], [0, 2])]
        predicted = lookup([slews[0], slews[2]], [loads[0], loads[2]], corners, slews[1], loads[1])
        error = predicted - centre
        allowed = max(rel * abs(centre), abs_s)
        ratio = abs(error) / allowed
        if worst is None or ratio > worst["ratio"]:
            along_slew = (block[0, 1] + block[2, 1]) / 2 - centre
            along_load = (block[1, 0] + block[1, 2]) / 2 - centre
            axis = "slew" if abs(along_slew) >= abs(along_load) else "load"
            interval = slew_interval if axis == "slew" else load_interval
            worst = {
                "axis": axis,
                "check": "centre",
                "interval": list(interval),
                "midpoint": (interval[0] + interval[1]) / 2,
                "cell": [list(slew_interval), list(load_interval)],
                "table": name,
                "seconds": float(error),
                "relative": float(error / centre) if centre != 0 else math.inf,
                "ratio": float(ratio),
                "along_slew": float(along_slew),
                "along_load": float(along_load),
            }
    worst["miss"] = worst["ratio"] > 1
    return worst


def refine(slews, loads, simulate, rel=BOUND["rel"], abs_s=BOUND["abs_s"], max_added=BOUND["max_added"]):
    """Add index points until every edge midpoint and every grid cell centre of each new interval
    lies within the bound of the straight or bilinear value between its neighbours."""
    if rel < 0 or abs_s < 0 or max(rel, abs_s) <= 0:
        raise ValueError(f"bound must be positive, got rel={rel} abs_s={abs_s}")
    if max_added < 0:
        raise ValueError(f"max_added must not be negative, got {max_added}")

    points = {"slew": _axis(slews, "slews"), "load": _axis(loads, "loads")}
    to_check = {axis: _intervals(points[axis]) for axis in AXES}
    added = {axis: 0 for axis in AXES}
    log = []
    open_miss = None
    rounds = 0

    while to_check["slew"] or to_check["load"]:
        rounds += 1
        # The centres of a new interval's cells need the midpoints of every interval across it
        middles = {}
        for axis in AXES:
            other = "load" if axis == "slew" else "slew"
            intervals = _intervals(points[axis]) if to_check[other] else to_check[axis]
            middles[axis] = sorted({(low + high) / 2 for low, high in intervals + to_check[axis]})
        grid_slews = sorted(set(points["slew"] + middles["slew"]))
        grid_loads = sorted(set(points["load"] + middles["load"]))
        tables = _simulate(simulate, grid_slews, grid_loads)

        # Compare every edge midpoint and every cell centre of the intervals to check
        tried = []
        for axis in AXES:
            across = points["load"] if axis == "slew" else points["slew"]
            for interval in to_check[axis]:
                entry = _check_midpoint(axis, interval, tables, grid_slews, grid_loads,
                                        across, rel, abs_s)
                entry["check"] = "edge"
                tried.append(entry)
        cells = [(interval, other) for interval in to_check["slew"]
                 for other in _intervals(points["load"])]
        cells += [(other, interval) for interval in to_check["load"]
                  for other in _intervals(points["slew"]) if other not in to_check["slew"]]
        for slew_interval, load_interval in cells:
            tried.append(_check_centre(slew_interval, load_interval, tables, grid_slews, grid_loads,
                                       rel, abs_s))

        # Each interval that misses anywhere is split once; the cap keeps the worst
        left_out = []
        for entry in tried:
            entry["accepted"] = False
        for axis in AXES:
            worst = {}
            for entry in tried:
                if entry["axis"] == axis and entry["miss"]:
                    key = tuple(entry["interval"])
                    if key not in worst or entry["ratio"] > worst[key]["ratio"]:
                        worst[key] = entry
            misses = sorted(worst.values(), key=lambda entry: entry["ratio"], reverse=True)
            room = max_added - added[axis]
            left_out += misses[room:]
            for entry in misses[:room]:
                entry["accepted"] = True
            added[axis] += len(misses[:room])
        log.append({"round": rounds, "tried": tried})

        if left_out:
            worst = max(left_out, key=lambda entry: entry["ratio"])
            open_miss = {key: worst.get(key) for key in
                         ("axis", "check", "interval", "midpoint", "table", "at", "cell", "relative",
                          "seconds")}

        # Only the halves of accepted intervals are checked again
        for axis in AXES:
            accepted = [entry for entry in tried if entry["axis"] == axis and entry["accepted"]]
            points[axis] = sorted(points[axis] + [entry["midpoint"] for entry in accepted])
            to_check[axis] = [half for entry in accepted for half in
                              ((entry["interval"][0], entry["midpoint"]),
                               (entry["midpoint"], entry["interval"][1]))]
        # A miss left out at the cap fails the arc, so no further round is run
        if open_miss is not None:
            break

    return Refinement(points["slew"], points["load"], added, rounds, open_miss is None,
                      open_miss, log)

