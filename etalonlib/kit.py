import os
import re
from pathlib import Path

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
UNIT_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
              "f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15,
              "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9, "pa": 1e-12,
              "v": 1.0, "mv": 1e-3, "w": 1.0, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12,
              "ohm": 1.0, "kohm": 1e3, "mohm": 1e6}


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


def unit_value(text):
    match = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", text)
    if not match or match.group(2).lower() not in UNIT_SCALE:
        raise KitError(f"unreadable unit '{text}'")
    return float(match.group(1)) * UNIT_SCALE[match.group(2).lower()]


def _floats(text):
    return [float(item) for item in text.replace(",", " ").split()]


# HEADER
def read_header(lib_path, cells, corner="typ"):
    from etalonlib.liberty import parse_file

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
              "pins": {}, "indices": {}}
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
                table = timing.group("cell_rise") or timing.group("cell_fall")
                if table is None:
                    continue
                slews = _floats(table.complex("index_1")[0])
                loads = _floats(table.complex("index_2")[0])
                key = f"{related}->{pin.name}"
                record["indices"].setdefault(key, {
                    "slews": [value * scale["time"] for value in slews],
                    "loads": [value * scale["capacitance"] for value in loads],
                })
        elif direction == "input":
            if pin.get("max_transition") is not None:
                entry["max_transition"] = pin.get_float("max_transition") * scale["time"]
        record["pins"][pin.name] = entry
    return record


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


def devices(text):
    """Device lines of one subcircuit as (name, nodes, model, parameters)."""
    result = []
    for line in join_continuations(text):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        parameters = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                parameters[key.lower()] = value
            else:
                positional.append(word)
        result.append((words[0], tuple(positional[:-1]), positional[-1], parameters))
    return result


def cut_netlist(spice_path, cell):
    body = subckt_text(Path(spice_path).read_text(), cell)
    return f"* {cell} cut from the kit's sg13g2_stdcell.spice by etalonlib kit\n" + body


def spice_number(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
                "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise KitError(f"unreadable SPICE number '{text}'")
    return float(match.group(1)) * suffixes.get(match.group(2) or "", 1.0)
