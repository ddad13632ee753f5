import math
from pathlib import Path

import numpy as np

from etalonlib.csm.stage import read_devices, stage_axes
from etalonlib.kit import CORNERS, KitError
from etalonlib.netlist import cell_ports, subckt_text
from etalonlib.spice import (RAWFILE, Deck, DeckPool, SpiceError, fill, instance_line, port_mapping,
                             side_comments, state_label)

MARGIN = 0.2                  # table range beyond each rail, volts
STEP = 0.05                   # DC table step, volts
BIAS_STEP = 0.1               # small-signal bias grid, volts
FREQUENCY = 1e8               # one frequency for the capacitances, hertz
LEAST_POINTS = 4              # table2d with 3 points an axis crashes ngspice
NODE_NAMES = {"in": "in", "out": "out", "node": "nd"}


# GRIDS
def axis_values(vdd, step, margin=MARGIN):
    count = round((vdd + 2 * margin) / step) + 1
    values = np.round(np.linspace(-margin, vdd + margin, count), 9)
    if count < LEAST_POINTS or not math.isclose(values[1] - values[0], step, rel_tol=1e-9):
        raise KitError(f"a table axis from {-margin} V to {vdd + margin} V does not hold whole {step} V steps")
    return values


def volts(value):
    return f"{value:.4f}"


# NETLIST WITH THE STACK NODE AS A PORT
def variant_name(cell, node, merged=()):
    return f"{cell}_{node}" + ("_lumped" if merged else "")


def node_netlist(netlist_text, cell, node, merged=()):
    """The cut subcircuit with its stack node added as the last port, under a name of its own.
    With merged nodes, those nodes are joined to the stack node, which then carries the whole
    stack's internal capacitance."""
    body = subckt_text(netlist_text, cell)
    lines = body.splitlines()
    header = lines[0].split()
    if node in header[2:]:
        raise KitError(f"{cell}: {node} is a port already")
    devices = [line.split() for line in lines[1:-1] if line.split() and line.split()[0][0] in "xXmM"]
    if not any(node in (words[1], words[3]) for words in devices):
        raise KitError(f"{cell}: no device reaches node {node}")
    name = variant_name(cell, node, merged)
    lines[0] = " ".join([header[0], name] + header[2:] + [node])
    for index in range(1, len(lines) - 1):
        words = lines[index].split()
        if words and words[0][0] in "xXmM":
            lines[index] = " ".join([words[0]] + [node if word in merged else word for word in words[1:5]] + words[5:])
    lines[-1] = f".ends {name}"
    title = f"with {', '.join(merged)} joined to it " if merged else ""
    return f"* {cell} with stack node {node} as a port {title}(from the cut netlist)\n" + "\n".join(lines) + "\n"


def group_instance(netlist_text, cell, related_pin, pin, side, node, merged=()):
    ports = cell_ports(netlist_text, cell)
    outputs = [port for port in ports if port not in side and port not in (related_pin, pin, "VDD", "VSS")]
    mapping = port_mapping({related_pin: "in", pin: "out"}, side, outputs, "free")
    if node is None:
        return instance_line(ports, cell, mapping, "cell")
    mapping[node] = "nd"
    return instance_line(ports + [node], variant_name(cell, node, merged), mapping, "cell")


# DECKS
def group_label(related_pin, pin, side, node):
    return f"{related_pin}_{pin}_{state_label(side)}" + (f"_{node}" if node else "")


def dc_decks(cell, related_pin, pin, side, node, netlist_text, netlist_path, vdd, corner="typ"):
    spec = CORNERS[corner]
    values = axis_values(vdd, STEP)
    instance = group_instance(netlist_text, cell, related_pin, pin, side, node)
    label = group_label(related_pin, pin, side, node)
    common = dict(cell=cell, related_pin=related_pin, pin=pin, state=state_label(side),
                  section=spec["section"], netlist=netlist_path, temp=spec["temp"], vdd=vdd,
                  sides=side_comments(side), instance=instance, start=volts(values[0]),
                  stop=volts(values[-1]), step=volts(STEP), rawfile=RAWFILE)
    if node is None:
        text = fill("dc_iv.sp", node_title="", node_source="", vectors="v(in) v(out) i(vout)", **common)
        return [Deck(f"dc_{label}", text, [], meta={"node_volts": None, "vdd": vdd}, reader=read_sweep)]
    decks = []
    for index, value in enumerate(values):
        text = fill("dc_iv.sp", node_title=f"{node} at {volts(value)} V",
                    node_source=f"vnode nd 0 {volts(value)}", vectors="v(in) v(out) i(vout) i(vnode)", **common)
        decks.append(Deck(f"dc_{label}_{index:02d}", text, [], meta={"node_volts": float(value), "vdd": vdd}, reader=read_sweep))
    return decks


def read_sweep(path, deck, values, folder):
    """Cell currents into the held nodes over the nested sweep, as lists [out][in]."""
    from spicelib import RawRead

    names = ["v(in)", "v(out)", "i(vout)"] + (["i(vnode)"] if deck.meta["node_volts"] is not None else [])
    try:
        raw = RawRead(str(path), traces_to_read=names, dialect="ngspice", verbose=False)
        traces = {name: np.asarray(raw.get_trace(name).get_wave(), dtype=float) for name in names}
    except Exception as error:  # spicelib raises its own and plain errors on a garbled file
        raise SpiceError(f"{folder}: spicelib cannot read the sweep: {error}") from error
    grid = axis_values(float(deck.meta["vdd"]), STEP)
    count = grid.size
    for name, trace in traces.items():
        if trace.size != count * count or not np.all(np.isfinite(trace)):
            raise SpiceError(f"{folder}: {name} holds {trace.size} finite points, not {count} by {count}")
    expected_in = np.tile(grid, count)
    expected_out = np.repeat(grid, count)
    if (np.max(np.abs(traces["v(in)"] - expected_in)) > 1e-6
            or np.max(np.abs(traces["v(out)"] - expected_out)) > 1e-6):
        raise SpiceError(f"{folder}: the sweep does not follow the table grid, input inside")
    # The source current flows into its positive node from the circuit, which is the cell's
    # current into the held node.
    result = {"i_out": traces["i(vout)"].reshape(count, count).tolist()}
    if "i(vnode)" in traces:
        result["i_node"] = traces["i(vnode)"].reshape(count, count).tolist()
    return result


read_sweep.tag = "csm sweep 1"


def cap_decks(cell, related_pin, pin, side, node, netlist_text, netlist_path, vdd, corner="typ", merged=()):
    spec = CORNERS[corner]
    bias = axis_values(vdd, BIAS_STEP)
    instance = group_instance(netlist_text, cell, related_pin, pin, side, node, merged)
    label = group_label(related_pin, pin, side, node)
    held = ["in", "out"] + (["node"] if node else [])
    sources = [f"v{name} {NODE_NAMES[name]} 0 dc 0 ac 0" for name in held]
    names = [f"c_{current}_{driven}" for driven in held for current in held]
    setup = f"let sums = vector({len(names)}) * 0"

    # one drive of each held node at each bias point
    body = []
    for driven_index, driven in enumerate(held):
        body += [f"alter @v{name}[acmag] = {1 if name == driven else 0}" for name in held]
        body.append(f"ac lin 1 {FREQUENCY:.6e} {FREQUENCY:.6e}")
        for current_index, current in enumerate(held):
            slot = driven_index * len(held) + current_index
            body.append(f"let sums[{slot}] = sums[{slot}] - imag(i(v{current})) / w")
        body.append("destroy")
    body.append("let total = total + 1")
    loops = ["let i = 0", "while i < count", "alter vin dc = bias[i]", "let j = 0", "while j < count",
             "alter vout dc = bias[j]"] + body + ["let j = j + 1", "end", "let i = i + 1", "end"]
    results = []
    for slot, name in enumerate(names):
        results += [f"let {name} = sums[{slot}] / total", f"print {name}"]
    results.append("print total")

    common = dict(cell=cell, related_pin=related_pin, pin=pin, state=state_label(side),
                  section=spec["section"], netlist=netlist_path, temp=spec["temp"], vdd=vdd,
                  sides=side_comments(side), instance=instance, frequency=f"{FREQUENCY:.6e}",
                  start=volts(bias[0]), stop=volts(bias[-1]), bias_step=volts(BIAS_STEP),
                  setup=setup, loops="\n".join(loops), results="\n".join(results))
    if node is None:
        text = fill("csm_cap.sp", node_title="", sources="\n".join(sources), **common)
        return [Deck(f"cap_{label}", text, names + ["total"], meta={"node_volts": None})]
    decks = []
    for index, value in enumerate(bias):
        node_sources = [line.replace("nd 0 dc 0", f"nd 0 dc {volts(value)}") for line in sources]
        text = fill("csm_cap.sp", node_title=f"{node} at {volts(value)} V", sources="\n".join(node_sources), **common)
        decks.append(Deck(f"cap_{label}_{index:02d}", text, names + ["total"], meta={"node_volts": float(value)}))
    return decks


def op_deck(cell, related_pin, pin, side, node, input_edge, netlist_text, netlist_path, vdd, corner="typ"):
    spec = CORNERS[corner]
    v_input = 0.0 if input_edge == "rise" else vdd
    instance = group_instance(netlist_text, cell, related_pin, pin, side, node)
    prints = ["let op_out = v(out)", "print op_out"]
    expect = ["op_out"]
    if node:
        prints += ["let op_node = v(nd)", "print op_node"]
        expect.append("op_node")
    text = fill("csm_op.sp", cell=cell, related_pin=related_pin, pin=pin, state=state_label(side),
                v_input=volts(v_input), section=spec["section"], netlist=netlist_path, temp=spec["temp"],
                vdd=vdd, sides=side_comments(side), instance=instance, prints="\n".join(prints))
    label = group_label(related_pin, pin, side, node)
    return Deck(f"op_{label}_{input_edge}", text, expect, meta={"v_input": v_input})


# REDUCTION
def capacitances(cap_values, node):
    """Ci, Cm, Co (and Cn, Cmn) from the mean small-signal matrix over the bias grid. Each
    coupling from the switching input (to the output, and to the stack node) is the mean of its
    two transcapacitances and stands between the two nodes; each diagonal less the couplings
    it holds goes to ground."""
    def mean(name):
        values = [float(entry[name]) for entry in cap_values]
        return sum(values) / len(values)

    miller = -(mean("c_in_out") + mean("c_out_in")) / 2
    result = {"ci": mean("c_in_in") - miller, "cm": miller, "co": mean("c_out_out") - miller}
    if node:
        gate_drain = -(mean("c_in_node") + mean("c_node_in")) / 2
        result["cmn"] = gate_drain
        result["ci"] -= gate_drain
        result["cn"] = mean("c_node_node") - gate_drain
    for name, value in result.items():
        if not (math.isfinite(value) and value > 0):
            raise SpiceError(f"capacitance {name} = {value!r} F is not positive")
    return result


def assemble_currents(dc_values, node):
    """The output (and node) current tables, indexed [node][out][in] for a stack node."""
    if node is None:
        return {"i_out": np.asarray(dc_values[0]["i_out"])}
    return {"i_out": np.stack([np.asarray(entry["i_out"]) for entry in dc_values]),
            "i_node": np.stack([np.asarray(entry["i_node"]) for entry in dc_values])}


def group_axes(netlist_text, cell, related_pin, pin, side, input_edge):
    return stage_axes(read_devices(subckt_text(netlist_text, cell)), related_pin, pin, side, input_edge)


def netlist_for(axes, cell, netlist_text, netlist_path, folder):
    """Path of the netlist the decks include: the cut one, or a copy that adds the variants with
    the stack node as a port."""
    node = axes.node
    if node is None:
        return Path(netlist_path).resolve()
    path = Path(folder) / f"{variant_name(cell, node, axes.stack)}.sp"
    text = netlist_text + node_netlist(netlist_text, cell, node)
    if axes.stack:
        text += node_netlist(netlist_text, cell, node, axes.stack)
    if not path.is_file() or path.read_text() != text:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return path.resolve()
