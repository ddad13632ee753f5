import re
from decimal import Decimal
from pathlib import Path

from etalonlib.kit import KitError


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
