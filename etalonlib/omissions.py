import math
import re
from pathlib import Path

from etalonlib.measure.cell import arc_key
from etalonlib.records import read_json, read_text

PREFIX = "omitted:arc:"
AXES = ("slew", "load")


# ROW TEXT
def error_text(relative):
    return f"{100 * relative:+.1f} %"


def omittable(arcs):
    """Keys that an omission may name: every arc of the cell."""
    return {arc_key(arc) for arc in arcs}


def pending_row(cell, arc, relative):
    return f"{PREFIX}{cell}/{arc}    grid misses by {error_text(relative)} at its cap"


def carries(reason, error):
    # The sign and the digits must stand alone, so that "-3.1 %" is not found inside "-13.1 %"
    return re.search(r"(?<![\w.])" + re.escape(error) + r"(?!\w)", reason) is not None


def _number(value, allow_infinite=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        return False
    return allow_infinite or math.isfinite(value)


# ARCS LEFT OUT OF A CELL
def omission(cell, arc, miss):
    where = f"{cell} {arc}"
    if not isinstance(miss, dict):
        raise ValueError(f"{where}: the grid did not converge but records no open miss")
    if miss.get("axis") not in AXES:
        raise ValueError(f"{where}: open miss has axis {miss.get('axis')!r}, expected slew or load")
    if not isinstance(miss.get("table"), str) or not miss["table"]:
        raise ValueError(f"{where}: open miss names no table")
    centre = miss.get("check") == "centre"
    for name in ("midpoint", "seconds") if centre else ("midpoint", "at", "seconds"):
        if not _number(miss.get(name)):
            raise ValueError(f"{where}: open miss has {name} {miss.get(name)!r}, not a finite number")
    if centre:
        cell_box = miss.get("cell")
        if (not isinstance(cell_box, list) or len(cell_box) != 2
                or not all(isinstance(side, list) and len(side) == 2 and all(_number(value) for value in side)
                           for side in cell_box)):
            raise ValueError(f"{where}: open miss at a cell centre has cell {cell_box!r}, not two intervals")

    # A midpoint whose table value is zero has an infinite relative error, which is still a miss
    if not _number(miss.get("relative"), allow_infinite=True):
        raise ValueError(f"{where}: open miss has relative error {miss.get('relative')!r}")

    if centre:
        point = {"slew": sum(miss["cell"][0]) / 2, "load": sum(miss["cell"][1]) / 2}
    elif miss["axis"] == "slew":
        point = {"slew": float(miss["midpoint"]), "load": float(miss["at"])}
    else:
        point = {"slew": float(miss["at"]), "load": float(miss["midpoint"])}
    return {"arc": arc, "table": miss["table"], "axis": miss["axis"], "point": point,
            "relative": float(miss["relative"]), "seconds": float(miss["seconds"]),
            "row": pending_row(cell, arc, miss["relative"])}


def open_arcs(cell, meas):
    converged = meas.get("grid_converged")
    misses = meas.get("grid_open_miss")
    if not isinstance(converged, dict) or not isinstance(misses, dict):
        raise ValueError(f"measurements of {cell} lack grid_converged or grid_open_miss")

    entries = []
    for arc in meas["arcs"]:
        key = arc_key(arc)
        if key not in converged:
            raise ValueError(f"measurements of {cell} do not say whether the grid of {key} converged")
        if converged[key] is not True and converged[key] is not False:
            raise ValueError(f"measurements of {cell}: grid_converged of {key} is {converged[key]!r}")
        if converged[key] is False:
            entries.append(omission(cell, key, misses.get(key)))
    return entries


def omission_record(cell, corner, entries):
    return {"cell": cell, "corner": corner, "arcs": entries}


# RECORD READER
def _check_entry(path, cell, number, entry):
    where = f"{path}: arc entry {number}"
    if not isinstance(entry, dict):
        raise ValueError(f"{where} is not an object")
    arc = entry.get("arc")
    if not isinstance(arc, str) or not re.fullmatch(r"[^\s/>-]+->[^\s/>-]+", arc):
        raise ValueError(f"{where}: arc {arc!r} is not of the form PIN->PIN")
    if not isinstance(entry.get("table"), str) or not entry["table"]:
        raise ValueError(f"{where} ({arc}) names no table")
    if entry.get("axis") not in AXES:
        raise ValueError(f"{where} ({arc}): axis {entry.get('axis')!r} is not slew or load")
    point = entry.get("point")
    if not isinstance(point, dict) or not all(_number(point.get(name)) for name in AXES):
        raise ValueError(f"{where} ({arc}): point {point!r} lacks a slew and a load")
    if not _number(entry.get("seconds")):
        raise ValueError(f"{where} ({arc}): absolute error {entry.get('seconds')!r} is not a number")
    if not _number(entry.get("relative"), allow_infinite=True):
        raise ValueError(f"{where} ({arc}): relative error {entry.get('relative')!r} is not a number")

    row = entry.get("row")
    key = f"{PREFIX}{cell}/{arc}"
    words = row.split(None, 1) if isinstance(row, str) else []
    if len(words) != 2 or words[0] != key:
        raise ValueError(f"{where} ({arc}): row {row!r} does not begin with {key} and a reason")
    if not carries(words[1], error_text(entry["relative"])):
        raise ValueError(f"{where} ({arc}): row {row!r} does not carry the measured error "
                         f"{error_text(entry['relative'])}")


def read_omissions(path, cell, corner):
    record = read_json(path, "omission record")
    if record.get("cell") != cell or record.get("corner") != corner:
        raise ValueError(f"{path}: omission record is of {record.get('cell')!r} at "
                         f"{record.get('corner')!r}, expected {cell} at {corner}")
    arcs = record.get("arcs")
    if not isinstance(arcs, list) or not arcs:
        raise ValueError(f"{path}: omission record lists no arc")
    seen = set()
    for number, entry in enumerate(arcs):
        _check_entry(path, cell, number, entry)
        if entry["arc"] in seen:
            raise ValueError(f"{path}: arc {entry['arc']} is listed twice")
        seen.add(entry["arc"])
    return record


def cell_omissions(folder, cells, corner):
    """Omission records of the cells that have one, by cell."""
    records = {}
    for cell in cells:
        path = Path(folder) / f"{cell}.omitted"
        if path.exists():
            records[cell] = read_omissions(path, cell, corner)
    return records


# PENDING LIST
def read_pending(path):
    """Rows of a pending list by key, each with its line number and reason."""
    path = Path(path)
    text = read_text(path, "the pending list")

    rows = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        words = stripped.split(None, 1)
        if len(words) != 2:
            raise ValueError(f"{path} line {number}: row {words[0]!r} has no reason")
        key, reason = words
        if key in rows:
            raise ValueError(f"{path} line {number}: {key} already stands on line {rows[key][0]}")
        rows[key] = (number, reason)
    return rows


# CHECK
def check_omissions(records, rows):
    """Omissions with the line of the row that names each, and the problems found."""
    found, problems = [], []
    named = set()
    for cell, record in records.items():
        for entry in record["arcs"]:
            name = f"{cell}/{entry['arc']}"
            key = PREFIX + name
            error = error_text(entry["relative"])
            named.add(name)
            if key not in rows:
                problems.append(f"{name} is left out of the library and no pending row {key} "
                                f"names it; the record asks for: {entry['row']}")
                continue
            number, reason = rows[key]
            if not carries(reason, error):
                problems.append(f"pending row {key} (line {number}) does not carry the measured "
                                f"error {error}; the record asks for: {entry['row']}")
                continue
            found.append((name, entry, number))

    # A wildcard row names no arc, so it neither covers a record nor goes stale
    for key, (number, reason) in rows.items():
        if not key.startswith(PREFIX) or "*" in key:
            continue
        if key[len(PREFIX):] not in named:
            problems.append(f"pending row {key} (line {number}) names no arc that an omission "
                            "record leaves out")
    return found, problems


def left_out_lines(records):
    """Report lines that list every arc left out, or none when no arc is."""
    if not records:
        return []
    lines = ["", "Arcs left out of the library, so not compared:", "",
             "| Arc | Pending row |", "|---|---|"]
    for cell, record in records.items():
        for entry in record["arcs"]:
            lines.append(f"| {cell}/{entry['arc']} | `{entry['row']}` |")
    return lines
