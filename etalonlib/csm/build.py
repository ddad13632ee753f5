import time
from pathlib import Path

from etalonlib.csm import tables
from etalonlib.csm.model import model_key, subckt_name, table_text, write_model
from etalonlib.kit import CORNERS, KitError
from etalonlib.records import read_json, write_json
from etalonlib.spice import DeckPool, Progress


def state_edges(record):
    """(arc, state, input edge, output edge) of every state and edge of a cell's arcs."""
    for arc in record["arcs"]:
        for state in arc["states"]:
            for edge in state["edges"]:
                yield arc, state, edge["input_edge"], edge["output_edge"]


def plan_cell(record, netlist_text, netlist_path, folder, corner="typ"):
    """Every model of a cell with the decks it needs; a deck shared by two models runs once."""
    cell = record["cell"]
    vdd = CORNERS[corner]["vdd"]
    models, decks = [], {}
    for arc, state, input_edge, output_edge in state_edges(record):
        related_pin, pin, side = arc["related_pin"], arc["pin"], state["side"]
        axes = tables.group_axes(netlist_text, cell, related_pin, pin, side, input_edge)
        node = axes.node
        path = tables.netlist_for(axes, cell, netlist_text, netlist_path, Path(folder) / "netlists")
        dc = tables.dc_decks(cell, related_pin, pin, side, node, netlist_text, path, vdd, corner)
        caps = tables.cap_decks(cell, related_pin, pin, side, node, netlist_text, path, vdd, corner, axes.stack)
        op = tables.op_deck(cell, related_pin, pin, side, node, input_edge, netlist_text, path, vdd, corner)
        for deck in dc + caps + [op]:
            if deck.name in decks and decks[deck.name].text != deck.text:
                raise KitError(f"{cell}: two decks named {deck.name} differ")
            decks[deck.name] = deck
        models.append({"arc": arc, "state": state, "input_edge": input_edge, "output_edge": output_edge,
                       "axes": axes, "dc": [deck.name for deck in dc], "caps": [deck.name for deck in caps],
                       "op": op.name})
    return models, decks


def build_cell(arcs_path, netlist_path, folder, corner="typ", jobs=None, label=None):
    record = read_json(arcs_path, "arc record")
    netlist_text = Path(netlist_path).read_text()
    folder = Path(folder)
    runs = folder / "runs"
    vdd = CORNERS[corner]["vdd"]
    models, decks = plan_cell(record, netlist_text, netlist_path, folder, corner)

    started = time.monotonic()
    progress = Progress(label or f"csm {record['cell']}", len(decks))
    values = {}
    with DeckPool(jobs) as pool:
        futures = {name: pool.submit(deck, runs / name) for name, deck in decks.items()}
        for name, future in futures.items():
            values[name] = future.result()
            progress.step(0)

    grid = tables.axis_values(vdd, tables.STEP)
    index = []
    for entry in models:
        arc, state, axes = entry["arc"], entry["state"], entry["axes"]
        node = axes.node
        currents = tables.assemble_currents([values[name]["rawfile"] for name in entry["dc"]], node)
        caps = tables.capacitances([values[name] for name in entry["caps"]], node)
        op_values = values[entry["op"]]
        operating_point = {"in": 0.0 if entry["input_edge"] == "rise" else vdd, "out": op_values["op_out"]}
        if node:
            operating_point["node"] = op_values["op_node"]
        model = {
            "cell": record["cell"], "related_pin": arc["related_pin"], "pin": arc["pin"],
            "side": state["side"], "when": state.get("when") or "", "input_edge": entry["input_edge"],
            "output_edge": entry["output_edge"], "node": node, "axes_reason": axes.reason,
            "lumped": list(axes.stack),
            "capacitances": caps, "operating_point": operating_point, "vdd": vdd,
            "range": [float(grid[0]), float(grid[-1])], "step": tables.STEP, "bias_step": tables.BIAS_STEP,
            "frequency": tables.FREQUENCY,
            "tables": {"out": "i_out.tbl", **({"node": "i_node.tbl"} if node else {})},
            "decks": {"dc": entry["dc"], "capacitance": entry["caps"], "operating_point": entry["op"]},
        }
        axes_values = [grid, grid] + ([grid] if node else [])
        texts = {"out": table_text(axes_values, currents["i_out"],
                                   f"{subckt_name(model)} output current, A, into {arc['pin']}")}
        if node:
            texts["node"] = table_text(axes_values, currents["i_node"],
                                       f"{subckt_name(model)} current, A, into stack node {node}")
        name = f"{tables.group_label(arc['related_pin'], arc['pin'], state['side'], None)}_{entry['input_edge']}"
        write_model(folder / name, model, texts)
        index.append({"key": model_key(record["cell"], arc["related_pin"], arc["pin"], state["side"],
                                       entry["input_edge"]), "folder": name, "node": node})

    write_json(folder / "models.json", {
        "cell": record["cell"], "corner": corner, "decks": len(decks),
        "seconds": round(time.monotonic() - started, 1), "models": index})
    print(f"csm {record['cell']}: {len(index)} models from {len(decks)} decks", flush=True)
    return index, len(decks)

