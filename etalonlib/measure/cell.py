from pathlib import Path

import numpy as np

from etalonlib.kit import CORNERS, KitError
from etalonlib.measure.capacitance import measure_pins
from etalonlib.measure.grid import BOUND
from etalonlib.measure.nldm import Thresholds, run_delay_points
from etalonlib.records import read_json
from etalonlib.spice import state_label

QUANTITIES = ("delay", "transition", "trip_1090", "trip_3070")


def arc_key(arc):
    return f"{arc['related_pin']}->{arc['pin']}"


def state_edges(arc):
    for state_index, state in enumerate(arc["states"]):
        for edge in state["edges"]:
            yield state_index, state, edge["output_edge"], edge["input_edge"]


class ArcRunner:
    """Delay runs of one arc over any grid, each (state, edge, slew, load) simulated once."""

    def __init__(self, cell, record, arc, netlist_text, netlist_path, thresholds, base, jobs=None):
        self.cell = cell
        self.record = record
        self.arc = arc
        self.netlist_text = netlist_text
        self.netlist_path = str(netlist_path)
        self.thresholds = thresholds
        self.base = Path(base)
        self.jobs = jobs
        self.points = {}
        self.decks = 0

    def request(self, state, output_edge, input_edge, slew, loads):
        return dict(cell=self.cell, netlist_text=self.netlist_text, netlist_path=self.netlist_path,
                    related_pin=self.arc["related_pin"], pin=self.arc["pin"],
                    outputs=self.record["outputs"], side=state["side"], input_edge=input_edge,
                    output_edge=output_edge, slew=float(slew), loads=[float(c) for c in loads])

    def fill(self, slews, loads):
        requests, keys = [], []
        for state_index, state, output_edge, input_edge in state_edges(self.arc):
            for slew in slews:
                missing = [load for load in loads
                           if (state_index, output_edge, slew, load) not in self.points]
                if missing:
                    requests.append(self.request(state, output_edge, input_edge, slew, missing))
                    keys.append((state_index, output_edge, slew, missing))
        if not requests:
            return
        results, decks_run = run_delay_points(requests, self.base, self.thresholds, jobs=self.jobs)
        self.decks += decks_run
        for (state_index, output_edge, slew, missing), values in zip(keys, results):
            for load, value in zip(missing, values):
                self.points[(state_index, output_edge, slew, load)] = value

    def tables(self, slews, loads):
        """Named tables over the grid: STATE/EDGE/QUANTITY -> array (slews x loads)."""
        self.fill(slews, loads)
        tables = {}
        for state_index, state, output_edge, _ in state_edges(self.arc):
            for quantity in ("delay", "transition"):
                name = f"{state_label(state['side'])}/{output_edge}/{quantity}"
                tables[name] = np.array([[self.points[(state_index, output_edge, slew, load)][quantity]
                                          for load in loads] for slew in slews])
        return tables

    def edge_tables(self, state_index, output_edge, slews, loads):
        self.fill(slews, loads)
        return {quantity: [[self.points[(state_index, output_edge, slew, load)][quantity]
                            for load in loads] for slew in slews]
                for quantity in QUANTITIES}


def load_grid(path, cell):
    grid = read_json(path, "grid")
    if grid.get("cell") != cell or "arcs" not in grid:
        raise KitError(f"grid {path} is not a grid of {cell}")

    # A grid refined to any other bound or cap is not the method's grid
    bound = grid.get("bound")
    if not isinstance(bound, dict):
        raise KitError(f"grid {path} records no refinement bound")
    for name, value in BOUND.items():
        if name not in bound:
            raise KitError(f"grid {path} records no {name} in its bound")
        if isinstance(bound[name], bool) or bound[name] != value:
            raise KitError(f"grid {path} was refined with {name} = {bound[name]!r}, "
                           f"the method's is {value!r}; run make grids again")
    return grid


def measure_cell(cell, record, grid, header, netlist_path, base, corner="typ", jobs=None):
    vdd = CORNERS[corner]["vdd"]
    thresholds = Thresholds.from_header(header, vdd)
    netlist_text = Path(netlist_path).read_text()
    result = {"cell": cell, "corner": corner, "vdd": vdd, "thresholds": thresholds.__dict__,
              "arcs": [], "pins": {}, "decks": {"delay": 0, "pincap": 0}}
    for arc in record["arcs"]:
        key = arc_key(arc)
        if key not in grid["arcs"]:
            raise KitError(f"{cell}: grid has no index for arc {key}")
        slews = [float(value) for value in grid["arcs"][key]["slews"]]
        loads = [float(value) for value in grid["arcs"][key]["loads"]]
        runner = ArcRunner(cell, record, arc, netlist_text, netlist_path, thresholds,
                           Path(base) / key.replace("->", "_"), jobs=jobs)
        entry = {key_name: arc[key_name] for key_name in ("pin", "related_pin", "timing_sense")}
        entry.update({"slews": slews, "loads": loads, "states": []})
        for state_index, state in enumerate(arc["states"]):
            state_entry = {name: state[name] for name in ("side", "sense", "when", "sdf_cond")}
            state_entry["edges"] = {}
            for edge in state["edges"]:
                tables = runner.edge_tables(state_index, edge["output_edge"], slews, loads)
                state_entry["edges"][edge["output_edge"]] = {"input_edge": edge["input_edge"], **tables}
            entry["states"].append(state_entry)
        result["arcs"].append(entry)
        result["decks"]["delay"] += runner.decks

    pin_states = {}
    for arc in record["arcs"]:
        pin_states.setdefault(arc["related_pin"], [])
        for state in arc["states"]:
            if state["side"] not in pin_states[arc["related_pin"]]:
                pin_states[arc["related_pin"]].append(state["side"])
    result["pins"] = measure_pins(cell, netlist_text, str(netlist_path), pin_states,
                                  record["outputs"], vdd, Path(base) / "pincap", jobs=jobs)
    result["decks"]["pincap"] = 2 * sum(len(states) for states in pin_states.values())
    return result
