import math
from dataclasses import dataclass, field

import numpy as np

from etalonlib.interp import lookup_1d

AXES = ("slew", "load")

# Refinement bound: half of the 5 % or 2 ps gate, at most 6 added points per axis
BOUND = {"rel": 0.025, "abs_s": 1e-12, "max_added": 6}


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
            "log": self.log,
        }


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


def refine(slews, loads, simulate, rel=BOUND["rel"], abs_s=BOUND["abs_s"], max_added=BOUND["max_added"]):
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
        middles = {axis: [(low + high) / 2 for low, high in to_check[axis]] for axis in AXES}
        grid_slews = sorted(points["slew"] + middles["slew"])
        grid_loads = sorted(points["load"] + middles["load"])
        tables = _simulate(simulate, grid_slews, grid_loads)

        # Compare every midpoint
        tried = []
        for axis in AXES:
            across = points["load"] if axis == "slew" else points["slew"]
            for interval in to_check[axis]:
                tried.append(_check_midpoint(axis, interval, tables, grid_slews, grid_loads,
                                             across, rel, abs_s))

        # Accept misses up to the cap
        left_out = []
        for axis in AXES:
            misses = [entry for entry in tried if entry["axis"] == axis and entry["miss"]]
            room = max_added - added[axis]
            if len(misses) > room:
                misses.sort(key=lambda entry: entry["ratio"], reverse=True)
                left_out += misses[room:]
                misses = misses[:room]
            for entry in misses:
                entry["accepted"] = True
            added[axis] += len(misses)
        for entry in tried:
            entry.setdefault("accepted", False)
        log.append({"round": rounds, "tried": tried})

        if left_out:
            worst = max(left_out, key=lambda entry: entry["ratio"])
            open_miss = {key: worst[key] for key in
                         ("axis", "interval", "midpoint", "table", "at", "relative", "seconds")}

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
