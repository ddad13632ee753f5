import hashlib
import json
import math
from pathlib import Path

import numpy as np

from etalonlib.kit import KitError
from etalonlib.records import read_json, write_json

SHUNT_OHM = 1e9
FORMAT = "etalonlib csm model 1"
TABLE_ORDER = 2               # ENO order of the table derivatives; values are interpolated linearly


# TABLE FILES
def _row(values):
    return " ".join(f"{value:.9e}" for value in values)


def table_text(axes, values, title):
    """An XSPICE table2d or table3d file. axes are (in, out) or (in, out, node) and values is
    indexed [out][in] or [node][out][in], so that x is the input, y the output and z the node."""
    values = np.asarray(values, dtype=float)
    shape = tuple(len(axis) for axis in reversed(axes))
    if values.shape != shape:
        raise KitError(f"{title}: table shape {values.shape} does not match its axes {shape}")
    if not np.all(np.isfinite(values)):
        raise KitError(f"{title}: the table holds a value that is not finite")
    if any(len(axis) < 4 for axis in axes):
        raise KitError(f"{title}: an axis has fewer than 4 points")
    lines = [f"* {title}"]
    lines += [str(len(axis)) for axis in axes]
    lines += [" ".join(f"{value:.6g}" for value in axis) for axis in axes]
    if len(axes) == 2:
        lines += [_row(row) for row in values]
    else:
        for plane in values:
            lines.append("*table")
            lines += [_row(row) for row in plane]
    return "\n".join(lines) + "\n"


def read_table_text(text):
    """Axes and values of a table file written by table_text, for tests and checks."""
    numbers = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    dimensions = 3 if len(numbers) > 4 and len(numbers[2].split()) == 1 else 2
    sizes = [int(numbers[index]) for index in range(dimensions)]
    axes = [np.array([float(word) for word in numbers[dimensions + index].split()]) for index in range(dimensions)]
    rows = [[float(word) for word in line.split()] for line in numbers[2 * dimensions:]]
    values = np.array(rows)
    if [axis.size for axis in axes] != sizes:
        raise KitError("table axes do not match their declared sizes")
    return axes, values.reshape(tuple(reversed(sizes)))


# SUBCIRCUIT
def subckt_name(model):
    side = "_".join(f"{pin}{level}" for pin, level in model["side"].items()) or "nostate"
    return f"csm_{model['cell']}_{model['related_pin']}_{model['pin']}_{side}_{model['input_edge']}"


def subckt_text(model, folder):
    """Playback subcircuit with ports (input, output). Each table current is injected with gain -1,
    because a positive table2d output pulls current out of its node. Each table node has a 1 Gohm
    shunt back to its operating-point voltage, which keeps the matrix regular where a table holds
    its edge value and carries no current at rest."""
    folder = Path(folder)
    name = subckt_name(model)
    node = model["node"]
    inputs = "%vd(in 0) %vd(out 0)" + (" %vd(nd 0)" if node else "")
    kind = "table3d" if node else "table2d"
    caps = model["capacitances"]
    op = model["operating_point"]

    lines = [f"* {model['cell']} {model['related_pin']} to {model['pin']}, input {model['input_edge']}, "
             f"side {model['side'] or 'none'}; written by etalonlib csm build",
             f".subckt {name} in out"]
    currents = [("out", "out")] + ([("node", "nd")] if node else [])
    for label, terminal in currents:
        path = (folder / model["tables"][label]).resolve()
        digest = hashlib.sha256(path.read_bytes()).hexdigest()[:16]
        lines.append(f"* {path.name} sha256 {digest}")
        lines.append(f"a_{label} {inputs} %id({terminal} 0) m_{label}")
        lines.append(f".model m_{label} {kind} (offset=0 gain=-1 order={TABLE_ORDER} file=\"{path}\")")

    lines.append(f"ci in 0 {caps['ci']:.6e}")
    lines.append(f"cm in out {caps['cm']:.6e}")
    lines.append(f"co out 0 {caps['co']:.6e}")
    if node:
        lines.append(f"cmn in nd {caps['cmn']:.6e}")
        lines.append(f"cn nd 0 {caps['cn']:.6e}")

    shunts = [("in", "in"), ("out", "out")] + ([("node", "nd")] if node else [])
    for label, terminal in shunts:
        lines.append(f"rshunt_{label} {terminal} shunt_{label} {SHUNT_OHM:.0e}")
        lines.append(f"vshunt_{label} shunt_{label} 0 {op[label]:.6f}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# MODEL RECORD
def check_model(model, where):
    for key in ("cell", "related_pin", "pin", "side", "input_edge", "output_edge", "node", "capacitances",
                "operating_point", "tables", "vdd", "range"):
        if key not in model:
            raise KitError(f"{where}: model has no {key}")
    for name, value in model["capacitances"].items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise KitError(f"{where}: capacitance {name} = {value!r} is not positive")
    return model


def read_model(path):
    model = read_json(path, "current-source model")
    if model.get("format") != FORMAT:
        raise KitError(f"{path}: not an {FORMAT} record")
    return check_model(model, path)


def write_model(folder, model, tables):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for label, text in tables.items():
        (folder / model["tables"][label]).write_text(text)
    write_json(folder / "model.json", {"format": FORMAT, **model})
    (folder / "model.sp").write_text(subckt_text(model, folder))


def model_key(cell, related_pin, pin, side, input_edge):
    return json.dumps([cell, related_pin, pin, sorted(side.items()), input_edge])
