import itertools

from etalonlib.arcs import parse_function
from etalonlib.kit import CORNERS, KitError, cell_ports
from etalonlib.spice import Deck, fill, instance_line, run_batch

LEVEL_SHARE = 0.1             # a settled output lies within 10 % of a rail


def input_vectors(inputs):
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def truth_deck(cell, netlist_text, netlist_path, inputs, outputs, vdd, corner="typ"):
    ports = cell_ports(netlist_text, cell)
    instances, prints, expect = [], [], []
    for index, vector in enumerate(input_vectors(inputs)):
        mapping = {"VDD": "vdd", "VSS": "vss"}
        mapping.update({pin: ("vdd" if value else "vss") for pin, value in vector.items()})
        mapping.update({pin: f"{pin.lower()}_{index}" for pin in outputs})
        instances.append(instance_line(ports, cell, mapping, index))
        for pin in outputs:
            name = f"out_{pin.lower()}_{index}"
            prints.append(f"let {name} = v({pin.lower()}_{index})")
            prints.append(f"print {name}")
            expect.append(name)
    spec = CORNERS[corner]
    text = fill("truth.sp", cell=cell, section=spec["section"], netlist=netlist_path,
                temp=spec["temp"], vdd=vdd, instances="\n".join(instances),
                prints="\n".join(prints))
    return Deck(name="truth", text=text, expect=expect)


def check_truth(cell, netlist_text, netlist_path, inputs, functions, vdd, base):
    """DC levels of every input vector against the Liberty function; a disagreement stops the cell."""
    outputs = list(functions)
    deck = truth_deck(cell, netlist_text, netlist_path, inputs, outputs, vdd)
    values = run_batch([deck], base, jobs=1)[0]
    expressions = {pin: parse_function(text) for pin, text in functions.items()}
    table = []
    for index, vector in enumerate(input_vectors(inputs)):
        row = {"inputs": vector, "outputs": {}}
        for pin in outputs:
            level = values[f"out_{pin.lower()}_{index}"]
            expected = expressions[pin].evaluate(vector)
            rail = vdd if expected else 0.0
            if abs(level - rail) > LEVEL_SHARE * vdd:
                raise KitError(f"{cell}: {pin} = {level:.4g} V at {vector}, function "
                               f"'{functions[pin]}' gives {expected} (run folder {base / 'truth'})")
            row["outputs"][pin] = {"volts": level, "logic": expected}
        table.append(row)
    return table
