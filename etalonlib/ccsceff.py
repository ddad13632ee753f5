import math
import os
import re
from pathlib import Path

from etalonlib import mapping
from etalonlib.dcalc import NOTICE
from etalonlib.interp import lookup
from etalonlib.liberty import LibertyError, parse_file, write_file
from etalonlib.liberty.tree import read_table, write_table
from etalonlib.liberty.units import library_unit
from etalonlib.mapping import MappingError, _exit_text, _require_file, _run

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "ccsceff.tcl"

BOUND = 0.05  # relative, against NLDM at C1 + C2
FLOOR = 0.002  # ns, the least bound
SCALE = 2.0  # factor on every current of the chosen group in the scaled copy
SHARE = 20  # R * C2 is at most the NLDM transition at C1 + C2 over this
DIGITS = 4  # significant digits of the written slew, capacitances and resistance
MATCH = 1e-5  # relative, OpenSTA's pi model and net capacitance against the SPEF

EDGES = ("rise", "fall")
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
AXES = ("input_net_transition", "total_output_net_capacitance")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
INSTANCE = "u1"

NUMBER = r"(-?[0-9.]+(?:[eE][-+]?\d+)?)"
EDGE_LINE = re.compile(r"== edge (\S+) -> (\S+) disabled (\d+)")
ARC_LINE = re.compile(r"== arc (rise|fall) (rise|fall)")
RESULT_LINE = re.compile(rf"== (rise|fall) delay {NUMBER} slew {NUMBER}")
PI_LINE = re.compile(rf"== (rise|fall) pi {NUMBER} {NUMBER} {NUMBER}")
NET_LINE = re.compile(rf"== net capacitance {NUMBER}")


class CcsCeffError(MappingError):
    pass


def _parse(liberty):
    try:
        return parse_file(liberty)
    except LibertyError as error:
        raise CcsCeffError(str(error)) from error


def _significant(value, rounding=round):
    """value to DIGITS significant digits, rounded by rounding (round or math.floor)."""
    exponent = math.floor(math.log10(abs(value))) - DIGITS + 1
    return rounding(value / 10 ** exponent) * 10 ** exponent


# LIBRARY

def library_units(library):
    """Scale of the library's time and capacitance units to ns and pF. A slew derate other than 1
    is refused, because ccs_ceff reports the driver slew as the time between the slew thresholds
    and the NLDM transition is that time over the derate."""
    try:
        time = library_unit(library, "time_unit") / 1e-9
        capacitance = library_unit(library, "capacitive_load_unit") / 1e-12
    except LibertyError as error:
        raise CcsCeffError(f"library {library.name}: {error}") from error
    try:
        derate = float(library.get("slew_derate_from_library", "1"))
    except ValueError:
        raise CcsCeffError(f"library {library.name}: slew_derate_from_library is not a number") from None
    if derate != 1.0:
        raise CcsCeffError(f"library {library.name}: slew_derate_from_library is {derate:g}, and the "
                           "check compares slews only at a derate of 1")
    supplies = [attribute.args[0] for attribute in library.attributes("voltage_map") if attribute.args]
    if "VDD" not in supplies:
        raise CcsCeffError(f"library {library.name}: no voltage_map (VDD, ...), without which OpenSTA's "
                           "ccs_ceff stops with 'VDD not defined in library'")
    return {"time": time, "capacitance": capacitance}


def chosen_group(cell):
    """Output pin, related pin and timing group of the arc checked for a cell: the first output pin
    in the cell, and its first combinational timing group without when."""
    if cell.groups("bus") or cell.groups("bundle"):
        raise CcsCeffError(f"cell {cell.name}: bus and bundle pins are not handled")
    outputs = [pin for pin in cell.groups("pin") if pin.get("direction") == "output"]
    if not outputs:
        raise CcsCeffError(f"cell {cell.name} has no output pin")
    pin = outputs[0]
    for position, timing in enumerate(pin.groups("timing")):
        related = (timing.get("related_pin") or "").split()
        if timing.get("when") is None and timing.get("timing_type", "combinational") == "combinational" and related:
            return pin.args[0], related[0], position, timing
    raise CcsCeffError(f"cell {cell.name} pin {pin.args[0]}: no combinational timing group without when")


def _vectors(timing, where):
    for edge in EDGES:
        current = timing.group(f"output_current_{edge}")
        if current is None or not current.groups("vector"):
            raise CcsCeffError(f"{where}: no vector in output_current_{edge}")


def _table(library, timing, name, units, where):
    table = timing.group(name)
    if table is None:
        raise CcsCeffError(f"{where}: no {name}")
    template = library.group("lu_table_template", table.args[0]) if table.args else None
    if template is not None:
        variables = (template.get("variable_1"), template.get("variable_2"))
        if variables != AXES:
            raise CcsCeffError(f"{where}: {name} has the variables {', '.join(map(str, variables))}, "
                               f"and the check reads only {', '.join(AXES)}")
    try:
        indices, values = read_table(table, template)
    except LibertyError as error:
        raise CcsCeffError(f"{where}: {error}") from error
    if len(indices) != 2:
        raise CcsCeffError(f"{where}: {name} has {len(indices)} indices, not 2")
    return indices[0] * units["time"], indices[1] * units["capacitance"], values * units["time"]


def _between(index, what, where, start, accept):
    """Geometric midpoint of the first interval from start on that accept takes, to DIGITS
    significant digits."""
    if len(index) < 2:
        raise CcsCeffError(f"{where}: the {what} index has fewer than two points")
    for position in range(start, len(index) - 1):
        value = _significant(math.sqrt(index[position] * index[position + 1]))
        if index[position] < value < index[position + 1] and accept(value):
            return value
    raise CcsCeffError(f"{where}: no {what} between the index points from {index[start]:g} on")


def _off_grid(value, index, what, where):
    if value < index[0] or value > index[-1]:
        raise CcsCeffError(f"{where}: the {what} {value:g} lies outside the index {index[0]:g} .. {index[-1]:g}")
    if any(math.isclose(value, point, rel_tol=1e-9) for point in index):
        raise CcsCeffError(f"{where}: the {what} {value:g} is an index point")


def make_case(library, cell, units):
    """Arc, conditions and NLDM figures of one cell. The input slew and the total C1 + C2 are the
    geometric midpoints of the middle intervals of the cell_rise indices, moved up to the first
    load interval whose half is at least the smallest load, because ccs_ceff falls back to NLDM
    when C1 lies outside the load index of the vectors. C1 and C2 are half the total each, and R
    makes R * C2 at most the smaller NLDM transition over SHARE."""
    pin, related, position, timing = chosen_group(cell)
    where = f"cell {cell.name} pin {pin} related pin {related}"
    _vectors(timing, where)
    tables = {name: _table(library, timing, name, units, where) for pair in TABLES.values() for name in pair}

    slews, loads, _ = tables["cell_rise"]
    slew = _between(slews, "slew", where, (len(slews) - 1) // 2, lambda value: True)
    total = _between(loads, "load", where, (len(loads) - 1) // 2,
                     lambda value: _significant(value / 2) >= loads[0])
    near = far = _significant(total / 2)
    total = near + far
    for name, (index_1, index_2, _) in tables.items():
        _off_grid(slew, index_1, "slew", f"{where} {name}")
        _off_grid(total, index_2, "load C1 + C2", f"{where} {name}")

    nldm = {}
    for edge, (delay_name, slew_name) in TABLES.items():
        nldm[edge] = {"delay": lookup(*tables[delay_name], slew, total),
                      "slew": lookup(*tables[slew_name], slew, total)}
    transition = min(nldm[edge]["slew"] for edge in EDGES)
    if transition <= 0:
        raise CcsCeffError(f"{where}: the NLDM transition at C1 + C2 is {transition:g} ns")
    resistance = _significant(transition / (SHARE * far), math.floor)  # kohm, ns / pF

    inputs = [name for group in cell.groups("pin") if group.get("direction") == "input" for name in group.args]
    for name in [cell.name, pin, *inputs]:
        if not NAME.fullmatch(name):
            raise CcsCeffError(f"{where}: {name} is not a plain Verilog name")
    if related not in inputs:
        raise CcsCeffError(f"{where}: related pin {related} is not an input pin of the cell")
    return {"cell": cell.name, "pin": pin, "related": related, "position": position, "inputs": inputs,
            "slew": slew, "near": near, "resistance": resistance, "far": far, "total": total,
            "transition": transition, "nldm": nldm}


def scaled_copy(liberty, cases, path, factor=SCALE):
    """The library with every current of each case's timing group multiplied by factor."""
    library = _parse(liberty)
    for case in cases:
        timing = library.cell(case["cell"]).pin(case["pin"]).groups("timing")[case["position"]]
        for edge in EDGES:
            for vector in timing.group(f"output_current_{edge}").groups("vector"):
                template = library.group("output_current_template", vector.args[0]) if vector.args else None
                indices, values = read_table(vector, template)
                write_table(vector, indices, values * factor, ".6g")
    write_file(library, path)
    return path


# DESIGN FILES

def top_name(case):
    return f"ccs_{case['cell']}"


def netlist_text(case):
    ports = [f"i_{name}" for name in case["inputs"]] + [f"o_{case['pin']}"]
    connections = [f".{name}(i_{name})" for name in case["inputs"]] + [f".{case['pin']}(o_{case['pin']})"]
    lines = [f"module {top_name(case)} ({', '.join(ports)});"]
    lines += [f"  input i_{name};" for name in case["inputs"]]
    lines += [f"  output o_{case['pin']};",
              f"  {case['cell']} {INSTANCE} ({', '.join(connections)});",
              "endmodule", ""]
    return "\n".join(lines)


def spef_header(design, program="etalonlib ccsceff"):
    """SPEF header lines in ns, pF and kohm."""
    return [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design}"',
        '*DATE ""',
        '*VENDOR "etalonlib"',
        f'*PROGRAM "{program}"',
        '*VERSION "1"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 PF",
        "*R_UNIT 1 KOHM",
        "*L_UNIT 1 HENRY",
    ]


def spef_net(driver, port, near, resistance, far, digits=DIGITS):
    """D_NET lines of one pi net: near (pF) at the driver pin, resistance (kohm) to the output port,
    and far (pF) at the port."""
    return [
        f"*D_NET {port} {near + far:.{digits + 1}g}",
        "*CONN",
        f"*I {driver} O",
        f"*P {port} O",
        "*CAP",
        f"1 {driver} {near:.{digits}g}",
        f"2 {port} {far:.{digits}g}",
        "*RES",
        f"1 {driver} {port} {resistance:.{digits}g}",
        "*END",
    ]


def spef_text(design, driver, port, near, resistance, far):
    """SPEF of one pi net (see spef_net)."""
    return "\n".join(spef_header(design) + [""] + spef_net(driver, port, near, resistance, far) + [""])


def write_design(case, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist, spef = folder / f"{top_name(case)}.v", folder / f"{top_name(case)}.spef"
    netlist.write_text(netlist_text(case))
    spef.write_text(spef_text(top_name(case), f"{INSTANCE}:{case['pin']}", f"o_{case['pin']}",
                              case["near"], case["resistance"], case["far"]))
    return netlist, spef


# OPENSTA

def read_output(text):
    """Figures that sta/ccsceff.tcl printed. Every line must be one of its own, in its order."""
    lines = text.splitlines()
    result = {"arcs": set(), "delay": {}, "slew": {}, "pi": {}}
    position = 0

    def fail(message):
        raise CcsCeffError(f"OpenSTA output line {position + 1}: {message}")

    def take(pattern, what):
        nonlocal position
        if position >= len(lines):
            raise CcsCeffError(f"OpenSTA output ends before the {what}")
        match = pattern.fullmatch(lines[position])
        if match is None:
            fail(f"cannot read {lines[position]!r} where the {what} belongs")
        position += 1
        return match.groups()

    def numbers(values, what):
        try:
            found = [float(value) for value in values]
        except ValueError:
            fail(f"the {what} is not a number")
        if not all(math.isfinite(value) for value in found):
            fail(f"the {what} is not finite")
        return found

    result["from"], result["to"], disabled = take(EDGE_LINE, "edge line")
    result["disabled"] = int(disabled)
    while position < len(lines) and lines[position].startswith("== arc "):
        result["arcs"].add(take(ARC_LINE, "arc line"))
    for edge in EDGES:
        name, *values = take(RESULT_LINE, f"{edge} delay line")
        if name != edge:
            fail(f"the {name} delay stands where the {edge} delay belongs")
        result["delay"][edge], result["slew"][edge] = numbers(values, f"{edge} delay or slew")
        name, *values = take(PI_LINE, f"{edge} pi model line")
        if name != edge:
            fail(f"the {name} pi model stands where the {edge} pi model belongs")
        result["pi"][edge] = numbers(values, f"{edge} pi model")
    result["capacitance"] = numbers(take(NET_LINE, "net capacitance line"), "net capacitance")[0]
    take(re.compile("== end"), "end line")
    if position != len(lines):
        fail(f"text after the end line: {lines[position]!r}")
    if {to for _, to in result["arcs"]} != set(EDGES):
        raise CcsCeffError(f"the edge's arcs reach the output edges {sorted({to for _, to in result['arcs']})}, "
                           "not both")
    return result


def run_sta(liberty, case, netlist, spef, log):
    _require_file(liberty, "Liberty file")
    _require_file(SCRIPT, "OpenSTA script")
    env = dict(os.environ, LIBERTY=str(Path(liberty).resolve()), NETLIST=str(Path(netlist).resolve()),
               TOP=top_name(case), SPEF=str(Path(spef).resolve()), INSTANCE=INSTANCE,
               FROM=case["related"], TO=case["pin"], SLEW=f"{case['slew']:.{DIGITS}g}")
    code, output = _run(mapping.STA + [str(SCRIPT)], f"{liberty}: OpenSTA ccs_ceff of {case['cell']}", env=env)
    Path(log).write_text(output)
    notices = [line.strip() for line in output.splitlines() if NOTICE.match(line)]
    if code != 0 or notices:
        raise CcsCeffError(f"{liberty}: OpenSTA ccs_ceff of {case['cell']} failed ({_exit_text(code)}, log {log}): "
                           + (" | ".join(notices or output.splitlines()[-5:]) or "no output"))
    return read_output(output)


def _match(found, expected, what, where):
    if not math.isclose(found, expected, rel_tol=MATCH):
        raise CcsCeffError(f"{where}: OpenSTA's {what} is {found:.6g}, and the SPEF gives {expected:.6g}")


def check_net(result, case, where):
    """OpenSTA's pi model of each edge must be the SPEF's net (C2 near, Rpi, C1 far in its own
    names) and the net capacitance C1 + C2, so that the NLDM comparison uses the load it timed."""
    for edge in EDGES:
        near, resistance, far = result["pi"][edge]
        _match(near * 1e12, case["near"], f"{edge} pi model near capacitance (pF)", where)
        _match(resistance / 1e3, case["resistance"], f"{edge} pi model resistance (kohm)", where)
        _match(far * 1e12, case["far"], f"{edge} pi model far capacitance (pF)", where)
    _match(result["capacitance"] * 1e12, case["total"], "net capacitance (pF)", where)


# COMPARISON

def bound(reference):
    return max(BOUND * abs(reference), FLOOR)


def within(value, reference):
    return abs(value - reference) <= bound(reference)


def moved(scaled, original):
    return abs(scaled - original) > bound(original)


def compare(case, original, scaled):
    """Rows of one case, one per output edge, with the problems found."""
    rows = []
    for edge in EDGES:
        row = {"edge": edge, "problems": []}
        for kind in ("delay", "slew"):
            row[kind] = original[kind][edge]
            row[f"nldm_{kind}"] = case["nldm"][edge][kind]
            row[f"scaled_{kind}"] = scaled[kind][edge]
            if not within(row[kind], row[f"nldm_{kind}"]):
                row["problems"].append(f"{edge} {kind} {row[kind]:.6f} ns misses NLDM {row[f'nldm_{kind}']:.6f} ns "
                                       f"by more than {bound(row[f'nldm_{kind}']) * 1e3:.2f} ps")
        if not moved(row["scaled_delay"], row["delay"]):
            row["problems"].append(f"{edge} delay moved by {(row['scaled_delay'] - row['delay']) * 1e3:+.3f} ps "
                                   f"with the currents times {SCALE:g}, not more than "
                                   f"{bound(row['delay']) * 1e3:.2f} ps, so OpenSTA did not use the vectors")
        rows.append(row)
    return rows


# WHOLE CHECK

def check(liberty, workdir):
    """Results per cell: the case and its rows, or the error that stopped it."""
    _require_file(liberty, "Liberty file")
    _require_file(SCRIPT, "OpenSTA script")
    library = _parse(liberty)
    units = library_units(library)
    cells = library.groups("cell")
    if not cells:
        raise CcsCeffError(f"{liberty}: no cell")

    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    results = []
    for cell in cells:
        try:
            results.append({"cell": cell.name, "case": make_case(library, cell, units)})
        except (MappingError, LibertyError, ValueError) as error:
            results.append({"cell": cell.name, "error": str(error)})
    cases = [result["case"] for result in results if "case" in result]
    scaled = workdir / "scaled.lib"
    scaled.unlink(missing_ok=True)
    if cases:
        scaled_copy(liberty, cases, scaled)

    for result in results:
        if "case" not in result:
            continue
        case = result["case"]
        folder = workdir / case["cell"]
        where = f"{liberty}: cell {case['cell']}"
        try:
            netlist, spef = write_design(case, folder)
            original = run_sta(liberty, case, netlist, spef, folder / "sta.log")
            check_net(original, case, where)
            copy = run_sta(scaled, case, netlist, spef, folder / "sta_scaled.log")
            check_net(copy, case, f"{scaled}: cell {case['cell']}")
            result["rows"] = compare(case, original, copy)
            problems = [problem for row in result["rows"] for problem in row["problems"]]
            if problems:
                result["error"] = f"{where}: " + "; ".join(problems)
        except MappingError as error:
            result["error"] = str(error)
    return results


# REPORT

def _ps(value):
    return f"{value * 1e3:+.2f} ps"


def _error(value, reference):
    return f"{_ps(value - reference)} ({(value - reference) / reference * 100:+.2f} %)"


def report_markdown(liberty, results, error, sta_version, commit=None):
    made = f" at commit {commit}" if commit else ""
    lines = [
        f"## {liberty}",
        "",
        f"Generated by `etalonlib ccsceff` (make ccsceff){made}; do not edit.",
        "",
        f"For each cell the check takes the first combinational timing group without when of the first "
        f"output pin and times it in OpenSTA {sta_version} with set_delay_calculator ccs_ceff into a pi "
        f"net read from SPEF: C1 at the driver pin, R to an output port, C2 at the port. The input slew "
        f"and C1 + C2 lie off the index points, C1 equals C2, and R * C2 is at most the NLDM transition "
        f"over {SHARE}. The driver pin's delay and slew must be within {BOUND * 100:g} % or "
        f"{FLOOR * 1e3:g} ps, whichever is larger, of the library's NLDM tables interpolated bilinearly "
        f"at C1 + C2. A copy of the library whose currents of that group are multiplied by {SCALE:g} is "
        "timed alike, and its delay must move by more than the same bound, because ccs_ceff falls back "
        "to NLDM without telling when it does not use the vectors.",
        "",
    ]
    if error:
        lines += [f"Result: FAILED. {error}", ""]
        return "\n".join(lines)

    lines += [
        "| Cell | Arc | Slew (ns) | C1, R, C2 (pF, kohm, pF) | Edge | Delay (ns) | NLDM delay (ns) | Error "
        f"| Slew (ns) | NLDM slew (ns) | Error | Delay, currents x{SCALE:g} (ns) | Moved | Pass |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        case = result.get("case")
        if "rows" not in result:
            text = result["error"].replace("|", "/")
            arc = f"{case['related']} -> {case['pin']}" if case else "-"
            lines.append(f"| {result['cell']} | {arc} | | | | | | | | | | | | FAILED: {text} |")
            continue
        for row in result["rows"]:
            lines.append(
                f"| {case['cell']} | {case['related']} -> {case['pin']} | {case['slew']:g} "
                f"| {case['near']:g}, {case['resistance']:g}, {case['far']:g} | {row['edge']} "
                f"| {row['delay']:.6f} | {row['nldm_delay']:.6f} | {_error(row['delay'], row['nldm_delay'])} "
                f"| {row['slew']:.6f} | {row['nldm_slew']:.6f} | {_error(row['slew'], row['nldm_slew'])} "
                f"| {row['scaled_delay']:.6f} | {_ps(row['scaled_delay'] - row['delay'])} "
                f"| {'no' if row['problems'] else 'yes'} |")
    failed = [result for result in results if result.get("error")]
    lines += ["", "Result: " + ("pass." if not failed else f"FAILED, {len(failed)} of {len(results)} cells."), ""]
    return "\n".join(lines)


def run(liberty, workdir, report=None, commit=None):
    # A report left from an earlier run must not stand for this one
    if report:
        Path(report).unlink(missing_ok=True)
    results, error, version = [], None, "(version not read)"
    try:
        version = mapping.tool_version([mapping.STA[0], "-version"])
        results = check(liberty, workdir)
    except (MappingError, LibertyError, OSError) as failure:
        error = str(failure)
    if report:
        text = report_markdown(liberty, results, error, version, commit)
        Path(report).parent.mkdir(parents=True, exist_ok=True)
        Path(report).write_text(text)

    failed = [result for result in results if result.get("error")]
    for result in results:
        if result.get("error"):
            print(f"{result['cell']}: FAILED: {result['error']}")
            continue
        for row in result["rows"]:
            print(f"{result['cell']} {row['edge']}: delay {row['delay']:.6f} ns against NLDM {row['nldm_delay']:.6f}, "
                  f"slew {row['slew']:.6f} ns against {row['nldm_slew']:.6f}, "
                  f"moved {_ps(row['scaled_delay'] - row['delay'])} with the currents times {SCALE:g}")
    if error or failed:
        if error:
            print(f"etalonlib ccsceff: error: {error}")
        print("ccsceff check FAILED")
        return 1
    print(f"ccsceff check passed: {len(results)} cells")
    return 0
