import math
import re
from pathlib import Path

import numpy as np

from etalonlib.kit import CORNERS, kit_paths
from etalonlib.measure.ccs import read_traces
from etalonlib.netlist import cell_ports
from etalonlib.spice import RAWFILE, Deck, SpiceError, fill, instance_line, port_mapping, side_comments

MAX_STEP = 1e-12              # seconds
SEGMENT_SHARE = 50            # the step is also at most a fiftieth of the shortest drive segment
SETTLE_SHARE = 1e-3           # every drive and load node ends within this share of VDD of its rail
FIRST_MARGIN = 2e-9           # seconds after the drive ends, before the time constants are added
SWING_MARGIN = 0.2e-9         # the same, for a case that gives the driver's full-swing time
SWING_MULTIPLE = 3
TAU_MULTIPLE = 10
EXTENSIONS = 3                # each doubles the time after the drive
SHARES = {"lower": 0.2, "middle": 0.5, "upper": 0.8}
WARNING = re.compile(r"^.*\bwarning\b.*$", re.M | re.I)
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)", re.M)
VIEWS = ("reference", "csm")


def line_of(case):
    line = case.line
    if line is None:
        return None
    if isinstance(line, dict):
        return line["r_ohm"], line["c_f"], int(line["sections"])
    return line.r, line.c, int(line.sections)


# DRIVE
def drive_lines(case):
    pwl = " ".join(f"{time:.6e} {volts:.6f}" for time, volts in case.source)
    line = line_of(case)
    if line is None:
        return [f"vsrc pin 0 pwl({pwl})"]
    resistance, capacitance, sections = line
    lines = [f"vsrc src 0 pwl({pwl})"]
    previous = "src"
    for index in range(1, sections + 1):
        node = "pin" if index == sections else f"line{index}"
        lines.append(f"rline{index} {previous} {node} {resistance / sections:.6e}")
        lines.append(f"cline{index} {node} 0 {capacitance / sections:.6e}")
        previous = node
    return lines


def time_settings(case, extension=0):
    times = [point[0] for point in case.source]
    segments = [later - earlier for earlier, later in zip(times, times[1:])]
    t_max = min(MAX_STEP, min(segments) / SEGMENT_SHARE)
    line = line_of(case)
    tau = case.r * case.c2 + (line[0] * line[1] if line else 0.0)
    # An output settles to 0.1 % about 2.7 full-swing times after its 50 % point, so a case that
    # gives that time starts with a shorter run.
    swing = getattr(case, "full_swing", None)
    margin = SWING_MARGIN + SWING_MULTIPLE * swing if swing else FIRST_MARGIN
    after = (margin + TAU_MULTIPLE * tau) * 2 ** extension
    return t_max, times[-1] + after


# DECKS
def model_traces(model):
    """Traces of the table nodes in a model run and in the netlist run, in the same order: the pin
    and the output, then each internal node of the model."""
    from etalonlib.csm.model import table_nodes

    netlist = {subckt: node for node, subckt in model["nodes"].items()}
    pairs = [("v(pin)", "v(pin)"), ("v(out)", "v(out)")]
    for node in table_nodes(model):
        if node not in ("in", "out"):
            pairs.append((f"v(xcell.{node})", f"v(xcell.{netlist[node]})"))
    return pairs


def playback_deck(case, view, model, extension=0, corner="typ"):
    """A transistor-level reference run on the kit's whole netlist, or a run of the model."""
    from etalonlib.csm.model import subckt_name

    spec = CORNERS[corner]
    vdd = spec["vdd"]
    t_max, t_stop = time_settings(case, extension)
    paths = kit_paths()
    pairs = model_traces(model)
    if view == "reference":
        ports = cell_ports(paths["spice"].read_text(), case.cell)
        outputs = [port for port in ports if port not in case.side and port not in (case.related_pin, case.pin, "VDD", "VSS")]
        mapping = port_mapping({case.related_pin: "pin", case.pin: "out"}, case.side, outputs, "free")
        instance = instance_line(ports, case.cell, mapping, "cell")
        models = f".lib cornerMOSlv.lib {spec['section']}\n.include {paths['spice']}"
        internal = [theirs for _, theirs in pairs[2:]]
    elif view == "csm":
        instance = f"xcell pin out {subckt_name(model)}"
        models = f".include {(Path(model['folder']) / 'model.sp').resolve()}"
        internal = [mine for mine, _ in pairs[2:]]
    else:
        raise SpiceError(f"unknown playback view {view!r}")

    traces = ["v(pin)", "v(out)", "v(far)"] + (["v(src)"] if case.line is not None else []) + internal
    text = fill("playback.sp", case=case.name, view=view, models=models, temp=spec["temp"], vdd=vdd,
                sides=side_comments(case.side) if view == "reference" else "* side inputs inside the model",
                drive="\n".join(drive_lines(case)), instance=instance, c1=f"{case.c1:.6e}",
                r=f"{case.r:.6e}", c2=f"{case.c2:.6e}", t_max=f"{t_max:.6e}", t_stop=f"{t_stop:.6e}",
                saves=".save " + " ".join(traces), rawfile=RAWFILE)
    meta = {"view": view, "vdd": vdd, "input_edge": case.input_edge, "output_edge": model["output_edge"],
            "traces": traces, "t_stop": t_stop, "timed": True, "line": case.line is not None}
    name = f"{case.name}_{view}" + (f"_x{extension}" if extension else "")
    return Deck(name, text, [], meta=meta, reader=read_playback)


# MEASUREMENT
def last_crossing(time, volts, level, edge):
    """Time of the last crossing of level in the edge's direction, by straight lines between
    accepted points; None when there is none."""
    above = volts >= level
    if edge == "rise":
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    if hits.size == 0:
        return None
    index = int(hits[-1])
    v0, v1 = volts[index], volts[index + 1]
    return float(time[index] + (level - v0) * (time[index + 1] - time[index]) / (v1 - v0))


def edge_times(time, volts, edge, vdd):
    return {name: last_crossing(time, volts, share * vdd, edge) for name, share in SHARES.items()}


def read_playback(path, deck, values, folder):
    meta = deck.meta
    vdd = meta["vdd"]
    time, traces = read_traces(path, meta["traces"])
    if time[-1] < meta["t_stop"] * (1 - 1e-6):
        raise SpiceError(f"{folder}: the rawfile ends at {time[-1]:.6e} s, before the stop time {meta['t_stop']:.6e} s")
    log = (Path(folder) / "deck.log").read_text(errors="replace")
    analysis = ANALYSIS.search(log)
    if analysis is None:
        raise SpiceError(f"{folder}: the log gives no total analysis time")

    rails = {"rise": vdd, "fall": 0.0}
    targets = {"v(pin)": rails[meta["input_edge"]], "v(src)": rails[meta["input_edge"]],
               "v(out)": rails[meta["output_edge"]], "v(far)": rails[meta["output_edge"]]}
    unsettled = [name for name, target in targets.items()
                 if name in traces and abs(traces[name][-1] - target) > SETTLE_SHARE * vdd]

    result = {"unsettled": unsettled, "warnings": WARNING.findall(log)[:5],
              "analysis_s": float(analysis.group(1)),
              "pin": edge_times(time, traces["v(pin)"], meta["input_edge"], vdd),
              "far": edge_times(time, traces["v(far)"], meta["output_edge"], vdd),
              "start": {name: float(trace[0]) for name, trace in traces.items()},
              "lowest": {name: float(np.min(trace)) for name, trace in traces.items()},
              "highest": {name: float(np.max(trace)) for name, trace in traces.items()}}
    source = traces.get("v(src)", traces["v(pin)"])
    result["source"] = edge_times(time, source, meta["input_edge"], vdd)
    return result


read_playback.tag = "csm playback 2"


# FIGURES
def figures(run):
    """Pin delay from the source's 50 %, pin slew, far-end delay from the pin's 50 % and far-end
    slew of one run, in seconds."""
    pin, far, source = run["pin"], run["far"], run["source"]
    needed = [pin[name] for name in SHARES] + [far[name] for name in SHARES] + [source["middle"]]
    if any(value is None for value in needed):
        raise SpiceError("a 20, 50 or 80 % crossing of the pin, the far end or the source is missing")
    return {"pin_delay": pin["middle"] - source["middle"], "pin_slew": abs(pin["upper"] - pin["lower"]),
            "far_delay": far["middle"] - pin["middle"], "far_slew": abs(far["upper"] - far["lower"])}


FIGURES = ("far_delay", "far_slew", "pin_delay", "pin_slew")
