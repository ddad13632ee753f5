import os
import re
from decimal import Decimal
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


# NETLISTS
def subckt_text(spice_text, cell):
    lines = spice_text.splitlines()
    start = None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            start = number
            break
    if start is None:
        raise KitError(f"no subcircuit {cell} in the kit netlist")
    for end in range(start + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[start:end + 1]) + "\n"
        if words and words[0].lower() == ".subckt":
            break
    raise KitError(f"subcircuit {cell} has no .ends")


def join_continuations(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subckt_ports(text):
    for line in join_continuations(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[2:]
    raise KitError("no .subckt line")


def cell_ports(netlist_text, cell):
    return subckt_ports(subckt_text(netlist_text, cell))


def cut_netlist(spice_path, cell):
    body = subckt_text(Path(spice_path).read_text(), cell)
    return f"* {cell} cut from the kit's sg13g2_stdcell.spice by etalonlib netlist\n" + body


def write_netlist(spice_path, cell, path):
    """Cut one cell, compare it device by device with the kit, and write it when it changed."""
    text = cut_netlist(spice_path, cell)
    compare_cut(text, Path(spice_path).read_text(), cell)

    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return True


# SPICE NUMBERS
SPICE_SCALE = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6",
               "n": "1e-9", "p": "1e-12", "f": "1e-15"}


# Decimal rather than float, so that 1480n and 1.48u compare equal with no tolerance.
def spice_decimal(text):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?",
                         text.lower())
    if not match:
        raise KitError(f"unreadable SPICE number '{text}'")
    return Decimal(match.group(1)) * Decimal(SPICE_SCALE.get(match.group(2), "1"))


def spice_number(text):
    return float(spice_decimal(text))


# NETLIST COMPARISON
# The comparison reads both sides with its own line reader, not with subckt_text or
# join_continuations, so that a fault in the cutter cannot hide itself.
def spice_statements(text, origin):
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise KitError(f"{origin} line {number}: continuation line with no line before it")
            statements[-1][1].extend(stripped[1:].split())
        else:
            statements.append((number, stripped.split()))
    return statements


def read_device(words, where):
    positional, parameters = [], {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            if not key or not value:
                raise KitError(f"{where}: garbled parameter '{word}'")
            if key.lower() in parameters:
                raise KitError(f"{where}: parameter {key} given twice")
            try:
                parameters[key.lower()] = (value, spice_decimal(value))
            except KitError as error:
                raise KitError(f"{where}: {error}") from None
        elif parameters:
            raise KitError(f"{where}: '{word}' follows the parameters of {words[0]}")
        else:
            positional.append(word)
    if len(positional) < 2:
        raise KitError(f"{where}: device {words[0]} lacks nodes or a model")
    return positional[:-1], positional[-1], parameters


def read_subckt(text, cell, origin, alone=False):
    """Ports and devices of one subcircuit; alone forbids any other statement in the text."""
    ports, devices, current = None, {}, None
    for number, words in spice_statements(text, origin):
        keyword = words[0].lower()
        where = f"{origin} line {number}"
        if keyword == ".subckt":
            if current is not None:
                raise KitError(f"{where}: .subckt inside subcircuit {current}")
            if len(words) < 2:
                raise KitError(f"{where}: .subckt without a name")
            current = words[1]
            if current == cell:
                if ports is not None:
                    raise KitError(f"{where}: second subcircuit {cell}")
                ports = words[2:]
            elif alone:
                raise KitError(f"{where}: subcircuit {current} besides {cell}")
        elif keyword == ".ends":
            if current is None:
                raise KitError(f"{where}: .ends outside a subcircuit")
            current = None
        elif current == cell:
            if keyword.startswith("."):
                raise KitError(f"{where}: control line {words[0]} inside {cell} cannot be compared")
            if words[0] in devices:
                raise KitError(f"{where}: device {words[0]} appears twice in {cell}")
            devices[words[0]] = read_device(words, where)
        elif alone:
            raise KitError(f"{where}: statement outside subcircuit {cell}")
    if current is not None:
        raise KitError(f"{origin}: subcircuit {current} has no .ends")
    if ports is None:
        raise KitError(f"{origin}: no subcircuit {cell}")
    return ports, devices


def compare_cut(cut_text, spice_text, cell):
    cut_ports, cut_devices = read_subckt(cut_text, cell, f"cut netlist of {cell}", alone=True)
    kit_ports, kit_devices = read_subckt(spice_text, cell, "kit netlist")
    if not kit_devices:
        raise KitError(f"kit subcircuit {cell} holds no devices")

    differences = []
    if cut_ports != kit_ports:
        differences.append(f"ports are {' '.join(cut_ports)} in the cut, "
                           f"{' '.join(kit_ports)} in the kit")
    for name in kit_devices:
        if name not in cut_devices:
            differences.append(f"device {name} of the kit is missing from the cut")
    for name, (nodes, model, parameters) in cut_devices.items():
        if name not in kit_devices:
            differences.append(f"device {name} of the cut is not in the kit")
            continue
        kit_nodes, kit_model, kit_parameters = kit_devices[name]
        if nodes != kit_nodes:
            differences.append(f"device {name}: nodes are {' '.join(nodes)} in the cut, "
                               f"{' '.join(kit_nodes)} in the kit")
        if model != kit_model:
            differences.append(f"device {name}: model is {model} in the cut, {kit_model} in the kit")
        for key in kit_parameters:
            if key not in parameters:
                differences.append(f"device {name}: parameter {key} is missing from the cut")
        for key, (value_text, value) in parameters.items():
            if key not in kit_parameters:
                differences.append(f"device {name}: parameter {key} of the cut is not in the kit")
            elif value != kit_parameters[key][1]:
                differences.append(f"device {name}: {key} is {value_text} in the cut, "
                                   f"{kit_parameters[key][0]} in the kit")
    if differences:
        raise KitError(f"{cell}: the cut netlist differs from the kit: " + "; ".join(differences))
