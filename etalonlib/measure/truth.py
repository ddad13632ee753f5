import itertools
import math

from etalonlib.arcs import parse_function
from etalonlib.kit import CORNERS, KitError
from etalonlib.netlist import cell_ports
from etalonlib.spice import Deck, fill, instance_line, port_mapping, run_batch

LEVEL_SHARE = 0.1             # a settled output lies within 10 % of a rail


def input_vectors(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def level_name(pin, index):
    return f"out_{pin.lower()}_{index}"


def vector_label(vector):
    return " ".join(f"{pin}={value}" for pin, value in vector.items()) or "no inputs"


def is_level(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def truth_deck(cell, netlist_text, netlist_path, inputs, outputs, vdd, corner="typ"):
    ports = cell_ports(netlist_text, cell)
    instances, prints, expect = [], [], []
    for index, vector in enumerate(input_vectors(inputs)):
        instances.append(instance_line(ports, cell, port_mapping({}, vector, outputs, index), index))
        for pin in outputs:
            name = level_name(pin, index)
            prints.append(f"let {name} = v({pin.lower()}_{index})")
            prints.append(f"print {name}")
            expect.append(name)
    spec = CORNERS[corner]
    text = fill("truth.sp", cell=cell, section=spec["section"], netlist=netlist_path,
                temp=spec["temp"], vdd=vdd, instances="\n".join(instances),
                prints="\n".join(prints))
    return Deck(name="truth", text=text, expect=expect)


def judge_levels(cell, inputs, functions, values, vdd, where):
    if not (is_level(vdd) and vdd > 0):
        raise KitError(f"{cell}: supply {vdd!r} V is not a positive number")
    expressions = {pin: parse_function(text) for pin, text in functions.items()}
    limit = LEVEL_SHARE * vdd
    table = []
    for index, vector in enumerate(input_vectors(inputs)):
        row = {"inputs": vector, "outputs": {}}
        for pin, expression in expressions.items():
            name = level_name(pin, index)
            level = values.get(name)
            if not is_level(level):
                raise KitError(f"{cell}: {pin} at {vector_label(vector)} has no readable level "
                               f"({name} = {level!r}, run folder {where})")
            expected = expression.evaluate(vector)
            rail = vdd if expected else 0.0
            if abs(level - rail) > limit:
                raise KitError(f"{cell}: {pin} = {level:.4g} V at {vector_label(vector)}, more than "
                               f"{limit:.3g} V from the {rail:g} V rail of logic {expected} that "
                               f"'{functions[pin]}' gives (run folder {where})")
            row["outputs"][pin] = {"volts": level, "logic": expected}
        table.append(row)
    return table


def check_truth(cell, netlist_text, netlist_path, inputs, functions, vdd, base):
    deck = truth_deck(cell, netlist_text, netlist_path, inputs, list(functions), vdd)
    values = run_batch([deck], base, jobs=1)[0]
    return judge_levels(cell, inputs, functions, values, vdd, base / deck.name)
