import os
from pathlib import Path

import numpy as np

from etalonlib.liberty import parse_file
from etalonlib.liberty.timing import TABLES
from etalonlib.liberty.tree import table_arrays
from etalonlib.liberty.units import unit_value
from etalonlib.records import read_json

KIT = "ihp-sg13g2"
CORNERS = {
    "typ": {
        "lib": "sg13g2_stdcell_typ_1p20V_25C.lib",
        "section": "mos_tt",
        "vdd": 1.2,
        "temp": 25.0,
    },
}
SUPPLIES = ("VDD", "VSS")

# HEADER ATTRIBUTES
UNIT_ATTRIBUTES = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                   "pulling_resistance_unit")
NUMBER_ATTRIBUTES = (
    "nom_process", "nom_temperature", "nom_voltage", "slew_derate_from_library",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)


class KitError(RuntimeError):
    pass


def kit_root(kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit '{kit}': etalonlib characterises {KIT} only")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds " + KIT)
    root = Path(base) / kit
    if not root.is_dir():
        raise KitError(f"kit {kit} not found under PDK_ROOT ({root})")
    return root


def kit_paths(kit=KIT, corner="typ"):
    root = kit_root(kit)
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    paths = {
        "root": root,
        "lib": root / "libs.ref/sg13g2_stdcell/lib" / CORNERS[corner]["lib"],
        "spice": root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "spiceinit": root / "libs.tech/ngspice/.spiceinit",
        "models": root / "libs.tech/ngspice/models",
    }
    for name in ("lib", "spice", "spiceinit"):
        if not paths[name].is_file():
            raise KitError(f"kit file missing: {paths[name]}")
    return paths


def spice_env(kit=KIT):
    """Environment for ngspice: the machine default PDK names another kit."""
    root = kit_root(kit)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(root.parent)
    env["PDK"] = kit
    env["OMP_NUM_THREADS"] = "1"
    return env


def _floats(text):
    return [float(item) for item in text.replace(",", " ").split()]


# HEADER
def read_header(lib_path, cells, corner="typ"):
    library = parse_file(lib_path)
    header = {"library": library.name, "corner": corner, "source": Path(lib_path).name,
              "units": {}, "numbers": {}}
    for name in UNIT_ATTRIBUTES:
        text = library.get(name)
        if text is None:
            raise KitError(f"{lib_path}: header lacks {name}")
        header["units"][name] = text
    load_unit = library.complex("capacitive_load_unit")
    if not load_unit or len(load_unit) != 2:
        raise KitError(f"{lib_path}: header lacks capacitive_load_unit")
    header["units"]["capacitive_load_unit"] = load_unit
    header["scale"] = {
        "time": unit_value(header["units"]["time_unit"]),
        "capacitance": unit_value(" ".join(load_unit)),
        "voltage": unit_value(header["units"]["voltage_unit"]),
        "current": unit_value(header["units"]["current_unit"]),
    }
    for name in NUMBER_ATTRIBUTES:
        header["numbers"][name] = library.get_float(name)
    for name in ("delay_model", "default_operating_conditions"):
        header[name] = library.get(name)

    conditions = library.groups("operating_conditions")
    if not conditions:
        raise KitError(f"{lib_path}: header lacks operating_conditions")
    header["operating_conditions"] = {
        "name": conditions[0].name,
        "process": conditions[0].get_float("process"),
        "temperature": conditions[0].get_float("temperature"),
        "voltage": conditions[0].get_float("voltage"),
    }

    header["cells"] = {}
    for cell_name in cells:
        cell = library.group("cell", cell_name)
        if cell is None:
            raise KitError(f"{lib_path}: no cell {cell_name}")
        header["cells"][cell_name] = read_cell(cell, header["scale"])
    return header


def read_cell(cell, scale):
    record = {"area": cell.get_float("area"), "footprint": cell.get("cell_footprint"),
              "pins": {}, "indices": {}, "tables": {}, "conditions": {}}
    for pin in cell.groups("pin"):
        direction = pin.get("direction")
        entry = {"direction": direction}
        if direction == "output":
            function = pin.get("function")
            if function is None:
                raise KitError(f"{cell.name}/{pin.name}: output without function")
            entry["function"] = function
            entry["max_capacitance"] = pin.get_float("max_capacitance") * scale["capacitance"]
            for timing in pin.groups("timing"):
                related = timing.get("related_pin")

                # The kit's own spelling of each state, kept for the writer
                if timing.get("when") is not None:
                    record["conditions"].setdefault(f"{related}->{pin.name}", []).append(
                        {"when": timing.get("when"), "sdf_cond": timing.get("sdf_cond")})
                table = timing.group("cell_rise") or timing.group("cell_fall")
                if table is None:
                    lone_transition(timing, f"{cell.name} {related}->{pin.name}")
                    continue
                slews = _floats(table.complex("index_1")[0])
                loads = _floats(table.complex("index_2")[0])
                key = f"{related}->{pin.name}"
                record["indices"].setdefault(key, {
                    "slews": [value * scale["time"] for value in slews],
                    "loads": [value * scale["capacitance"] for value in loads],
                })
                add_kit_tables(record["tables"].setdefault(key, {}), timing, record["indices"][key],
                               scale, f"{cell.name} {key}")
        elif direction == "input":
            if pin.get("max_transition") is not None:
                entry["max_transition"] = pin.get_float("max_transition") * scale["time"]
        record["pins"][pin.name] = entry
    return record


# KIT TABLES FOR RUN WINDOWS
# Only the deck windows and time steps are taken from the kit's tables. Every state group of an
# arc is folded into the largest delay and transition at each point.
def add_kit_tables(tables, timing, index, scale, where):
    for edge, (delay_name, transition_name) in TABLES.items():
        delay, transition = timing.group(delay_name), timing.group(transition_name)
        if delay is None and transition is None:
            continue
        if delay is None or transition is None:
            present, absent = (delay_name, transition_name) if delay else (transition_name, delay_name)
            raise KitError(f"{where}: a kit timing group has {present} without {absent}")
        arrays = {}
        for quantity, group in (("delay", delay), ("transition", transition)):
            slews, loads, values = table_arrays(group)
            if (loads is None or slews.size != len(index["slews"]) or loads.size != len(index["loads"])
                    or not np.allclose(slews * scale["time"], index["slews"], rtol=1e-9, atol=0)
                    or not np.allclose(loads * scale["capacitance"], index["loads"], rtol=1e-9, atol=0)):
                raise KitError(f"{where}: kit {group.type} table is not on the arc's index")
            arrays[quantity] = values * scale["time"]
        if edge in tables:
            for quantity in ("delay", "transition"):
                arrays[quantity] = np.maximum(tables[edge][quantity], arrays[quantity])
        tables[edge] = {quantity: arrays[quantity].tolist() for quantity in ("delay", "transition")}


def lone_transition(timing, where):
    for delay_name, transition_name in TABLES.values():
        if timing.group(transition_name) is not None:
            raise KitError(f"{where}: a kit timing group has {transition_name} without {delay_name}")


def _numbers(values, depth):
    """True when values is a list (of lists, for depth 2) of numbers; JSON strings and booleans are not."""
    if not isinstance(values, list):
        return False
    if depth > 1:
        return all(_numbers(row, depth - 1) for row in values)
    return all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in values)


def kit_table(header, cell, key, edge):
    """The kit's delay and transition of one arc and output edge over its index, in seconds, or
    None where the kit has no table for that arc or edge."""
    record = header.get("cells", {}).get(cell)
    if not isinstance(record, dict) or not isinstance(record.get("tables"), dict):
        raise KitError(f"kit header holds no kit tables for {cell}; run the kit step again")
    entry = record["tables"].get(key)
    if entry is None or edge not in entry:
        return None
    index = record.get("indices", {}).get(key)
    if index is None:
        raise KitError(f"kit header has a table of {cell} {key} but no index")
    try:
        columns = [index["slews"], index["loads"], entry[edge]["delay"], entry[edge]["transition"]]
        if not all(_numbers(values, depth) for values, depth in zip(columns, (1, 1, 2, 2))):
            raise ValueError("a value is not a number")
        slews, loads, delay, transition = (np.array(values, dtype=float) for values in columns)
    except (KeyError, TypeError, ValueError) as error:
        raise KitError(f"kit table of {cell} {key} {edge} is garbled: {error}") from error
    for name, array in (("delay", delay), ("transition", transition)):
        if array.shape != (slews.size, loads.size) or not np.all(np.isfinite(array)):
            raise KitError(f"kit {name} table of {cell} {key} {edge} is garbled: shape {array.shape} "
                           f"on an index of {slews.size} by {loads.size}, or not finite")
    if not np.all(transition > 0):
        raise KitError(f"kit transition table of {cell} {key} {edge} holds a value that is not positive")
    return {"slews": slews, "loads": loads, "delay": delay, "transition": transition}


def load_header(path):
    return read_json(path, "kit header")
