import itertools
import math
import os
import re
import time
from pathlib import Path

from etalonlib import mapping
from etalonlib.arcs import parse_function
from etalonlib.ccsceff import CcsCeffError, spef_header, spef_net
from etalonlib.ccsceff import _table as ccs_table
from etalonlib.liberty import LibertyError, parse_file
from etalonlib.liberty.units import library_unit
from etalonlib.mapping import MappingError, _exit_text, _require_file, _run

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "sta" / "ceff.tcl"

REQUIRED = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "ccs_ceff", "prima")
REDUCED = ("dmp_ceff_elmore", "ccs_ceff")  # calculators that must report a pi model
UNLOADED = ("unit",)  # calculators that time without the net, whose net capacitance reads 0
THRESHOLDS = {"slew_lower_threshold_pct_rise": 20.0, "slew_lower_threshold_pct_fall": 20.0,
              "slew_upper_threshold_pct_rise": 80.0, "slew_upper_threshold_pct_fall": 80.0}
DIGITS = 7  # significant digits of the SPEF capacitances and resistances
MATCH = 1e-5  # relative, OpenSTA's input slew, pi model and net capacitance against ours
END = 1e-9  # relative, the index ends
EDGES = ("rise", "fall")
FIGURES = ("far_delay", "far_slew", "driver_delay", "driver_slew")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NOTICE = re.compile(r"\b(Warning|Error)\b")

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
CALCULATORS_LINE = re.compile(r"== calculators (.*)")
EDGE_LINE = re.compile(r"== edge (\S+) cond \{([^{}]*)\} disabled (\d+)")
CASE_LINE = re.compile(rf"== case (\S+) (rise|fall) input_slew {NUMBER} driver_delay {NUMBER} "
                       rf"driver_slew {NUMBER} far_delay {NUMBER} far_slew {NUMBER}")
NET_LINE = re.compile(rf"== net (\S+) {NUMBER}")
PI_LINE = re.compile(rf"== pi (\S+) {NUMBER} {NUMBER} {NUMBER}")


class CeffStaError(MappingError):
    pass


# CALCULATORS

def calculators():
    """Names of the delay calculators of the installed OpenSTA. The script prints
    sta::delay_calc_names (OpenSTA dcalc/DelayCalc.i, delay_calc_names, which returns
    delayCalcNames), the list that dcalc/DelayCalc.tcl gives set_delay_calculator as its arguments."""
    _require_file(SCRIPT, "OpenSTA script")
    env = dict(os.environ, CEFF_STEP="calculators")
    code, output = _run(mapping.STA + [str(SCRIPT)], "OpenSTA delay calculator names", env=env)
    notices = [line.strip() for line in output.splitlines() if NOTICE.search(line)]
    if code != 0 or notices:
        raise CeffStaError(f"OpenSTA delay calculator names failed ({_exit_text(code)}): "
                           + (" | ".join(notices or output.splitlines()[-5:]) or "no output"))
    lines = [CALCULATORS_LINE.fullmatch(line) for line in output.splitlines()]
    if len(lines) != 1 or lines[0] is None:
        raise CeffStaError(f"OpenSTA delay calculator names: cannot read {output!r}")
    names = lines[0].group(1).split()
    missing = [name for name in REQUIRED if name not in names]
    if missing:
        raise CeffStaError(f"OpenSTA offers the delay calculators {', '.join(names) or 'none'}, "
                           f"without {', '.join(missing)}")
    return names


# LIBRARY

def library_header(library):
    """Time and capacitance units (s, F). A slew derate other than 1 or slew thresholds other than
    20 and 80 % are refused, because the slews given and read back are 20-80 times."""
    where = f"library {library.name}"
    try:
        units = {"time": library_unit(library, "time_unit"),
                 "capacitance": library_unit(library, "capacitive_load_unit")}
    except LibertyError as error:
        raise CeffStaError(str(error)) from error
    for name, expected in {"slew_derate_from_library": 1.0, **THRESHOLDS}.items():
        text = library.get(name)
        if text is None:
            raise CeffStaError(f"{where}: no {name}")
        try:
            value = float(text)
        except ValueError:
            raise CeffStaError(f"{where}: {name} {text!r} is not a number") from None
        if value != expected:
            raise CeffStaError(f"{where}: {name} is {value:g}, and the slews are timed only at {expected:g}")
    return units


def _groups(pin, related_pin):
    return [group for group in pin.groups("timing")
            if related_pin in (group.get("related_pin") or "").split()
            and group.get("timing_type", "combinational") == "combinational"]


def _timing(cell, case, where):
    """The Liberty timing group of a case."""
    pin = cell.pin(case.pin)
    if pin is None or pin.get("direction") != "output":
        raise CeffStaError(f"{where}: {case.pin} is not an output pin of the cell")
    groups = _groups(pin, case.related_pin)
    if case.timing_group == "":
        if len(groups) != 1 or groups[0].get("when") is not None:
            raise CeffStaError(f"{where}: timing group \"\" needs one group without when, and the arc has "
                               f"{len(groups)}")
        return pin, groups[0]
    if case.timing_group == "default":
        found = [group for group in groups if group.get("when") is None]
        if len(groups) < 2 or len(found) != 1:
            raise CeffStaError(f"{where}: no single default group among {len(groups)} groups")
        return pin, found[0]
    found = [group for group in groups if group.get("when") == case.timing_group]
    if len(found) != 1:
        raise CeffStaError(f"{where}: {len(found)} timing groups with when {case.timing_group!r}")
    return pin, found[0]


def _table(library, timing, name, units, where):
    """Index_1 (s), index_2 (F) and values (s) of one table of a timing group."""
    try:
        return ccs_table(library, timing, name, units, where)
    except CcsCeffError as error:
        raise CeffStaError(str(error)) from error


def _outside(value, index, what, unit, scale):
    """Text of a value outside an index, or None."""
    if value < index[0] * (1 - END):
        return f"{what} {value / scale:.4g} {unit} below the index's {index[0] / scale:.4g} {unit}"
    if value > index[-1] * (1 + END):
        return f"{what} {value / scale:.4g} {unit} above the index's {index[-1] / scale:.4g} {unit}"
    return None


def _vectors_outside(timing, output_edge, slew, case, units):
    """Text of a case that ccs_ceff times without the current vectors, or None. OpenSTA
    dcalc/CcsCeffDelayCalc.cc, CcsCeffDelayCalc::gateDelay, uses them only when the slew lies in
    their slew axis and both the near capacitance and the whole load lie in their load axis, and
    otherwise hands the arc to dmp_ceff_elmore without a message."""
    current = timing.group(f"output_current_{output_edge}")
    vectors = current.groups("vector") if current is not None else []
    if not vectors:
        return f"no output_current_{output_edge} vectors, where ccs_ceff falls back to dmp_ceff_elmore"
    try:
        slews = sorted({float(vector.complex("index_1")[0]) * units["time"] for vector in vectors})
        loads = sorted({float(vector.complex("index_2")[0]) * units["capacitance"] for vector in vectors})
    except (TypeError, IndexError, ValueError):
        raise CeffStaError(f"case {case_key(case)}: unreadable index of an output_current_{output_edge} "
                           "vector") from None
    text = (_outside(slew, slews, "slew", "ns", 1e-9) or _outside(case.c1, loads, "C1", "pF", 1e-12)
            or _outside(case.c1 + case.c2, loads, "load", "pF", 1e-12))
    return f"{text} of the current vectors, where ccs_ceff falls back to dmp_ceff_elmore" if text else None


def _truth(expression, inputs):
    expr = parse_function(expression)
    return tuple(expr.evaluate(dict(zip(inputs, values))) for values in itertools.product((0, 1), repeat=len(inputs)))


def cond_text(when):
    """The when text as the timing script compares it with OpenSTA's cond: without blanks and
    without one pair of parentheses around the whole."""
    text = re.sub(r"\s+", "", when)
    if text.startswith("(") and text.endswith(")"):
        depth = 0
        for position, character in enumerate(text):
            depth += {"(": 1, ")": -1}.get(character, 0)
            if depth == 0 and position < len(text) - 1:
                return text
        return text[1:-1]
    return text


def plan_case(library, case, slew, units):
    """What the timing script needs of one case, or the text of its slew or load outside the
    index."""
    where = f"case {case_key(case)}"
    cell = library.cell(case.cell)
    if cell is None:
        raise CeffStaError(f"{where}: no cell {case.cell} in the library")
    pin, timing = _timing(cell, case, where)
    inputs = [name for group in cell.groups("pin") if group.get("direction") == "input" for name in group.args]
    for name in [case.cell, case.pin, *inputs]:
        if not NAME.fullmatch(name):
            raise CeffStaError(f"{where}: {name} is not a plain Verilog name")
    if case.related_pin not in inputs:
        raise CeffStaError(f"{where}: related pin {case.related_pin} is not an input pin")
    others = sorted(set(inputs) - {case.related_pin})
    if sorted(case.side) != others:
        raise CeffStaError(f"{where}: the side pins {sorted(case.side)} are not the other inputs {others}")
    if not isinstance(slew, (int, float)) or isinstance(slew, bool) or not math.isfinite(slew) or slew <= 0:
        raise CeffStaError(f"{where}: slew {slew!r} is not a positive number of seconds")

    # Output edge from the function at the side values
    function = pin.get("function")
    if function is None:
        raise CeffStaError(f"{where}: pin {case.pin} has no function")
    try:
        expr = parse_function(function)
        levels = [expr.evaluate({**case.side, case.related_pin: value}) for value in (0, 1)]
        when = timing.get("when")
        if when is not None and parse_function(when).evaluate(dict(case.side)) != 1:
            raise CeffStaError(f"{where}: the side values do not meet when {when!r}")
    except ValueError as error:
        raise CeffStaError(f"{where}: {error}") from error
    if levels[0] == levels[1]:
        raise CeffStaError(f"{where}: the side values hold {case.pin} at {levels[0]}")
    same = levels[1] > levels[0]
    output_edge = case.input_edge if same else EDGES[1 - EDGES.index(case.input_edge)]
    sense = timing.get("timing_sense")
    if (sense == "positive_unate" and not same) or (sense == "negative_unate" and same):
        raise CeffStaError(f"{where}: the function gives {case.input_edge} to {output_edge}, "
                           f"against the group's {sense}")

    # Index ranges of the tables of the output edge
    load = case.c1 + case.c2
    for name in (f"cell_{output_edge}", f"{output_edge}_transition"):
        index_1, index_2, _ = _table(library, timing, name, units, f"{where} {name}")
        text = _outside(slew, index_1, "slew", "ns", 1e-9) or _outside(load, index_2, "load", "pF", 1e-12)
        if text:
            return {"outside_index": f"{text} ({name})"}

    groups = [group for group in pin.groups("timing") if group.get("timing_type", "combinational") == "combinational"]
    return {"case": case, "inputs": inputs, "output_edge": output_edge, "when": timing.get("when"),
            "cond": cond_text(timing.get("when") or ""), "slew": slew, "edges": len(groups),
            "vectors_outside": _vectors_outside(timing, output_edge, slew, case, units)}


# DESIGN FILES

def top_name(cell):
    return f"ceff_{cell}"


def ports(position, plan):
    case = plan["case"]
    return {"instance": f"u{position}", "input": f"a{position}", "output": f"y{position}",
            "side": {name: f"s{position}_{name}" for name in sorted(case.side)}}


def netlist_text(cell, plans):
    names = [ports(position, plan) for position, plan in enumerate(plans)]
    inputs = [port for name in names for port in [name["input"], *name["side"].values()]]
    outputs = [name["output"] for name in names]
    lines = [f"module {top_name(cell)} ({', '.join(inputs + outputs)});"]
    lines += [f"  input {port};" for port in inputs]
    lines += [f"  output {port};" for port in outputs]
    for plan, name in zip(plans, names):
        case = plan["case"]
        connections = {case.related_pin: name["input"], **name["side"], case.pin: name["output"]}
        text = ", ".join(f".{pin}({net})" for pin, net in connections.items())
        lines.append(f"  {cell} {name['instance']} ({text});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def spef_text(cell, plans):
    """One pi net per case in ns, pF and kohm: C1 at the driver pin, R to the output port, C2 at the port."""
    lines = spef_header(top_name(cell), "etalonlib ceffsta")
    for position, plan in enumerate(plans):
        case, name = plan["case"], ports(position, plan)
        lines += [""] + spef_net(f"{name['instance']}:{case.pin}", name["output"], case.c1 * 1e12, case.r / 1e3,
                                 case.c2 * 1e12, DIGITS)
    return "\n".join(lines + [""])


def cases_text(plans, units):
    lines = []
    for position, plan in enumerate(plans):
        case, name = plan["case"], ports(position, plan)
        lines.append(f"{name['instance']} {name['input']} {name['output']} {case.related_pin} {case.pin} "
                     f"{case.input_edge} {plan['output_edge']} {plan['slew'] / units['time']:.9g} "
                     f"{{{plan['cond']}}}")
    return "\n".join(lines + [""])


def write_design(cell, plans, units, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {"netlist": folder / f"{top_name(cell)}.v", "spef": folder / f"{top_name(cell)}.spef",
             "cases": folder / "cases.txt"}
    paths["netlist"].write_text(netlist_text(cell, plans))
    paths["spef"].write_text(spef_text(cell, plans))
    paths["cases"].write_text(cases_text(plans, units))
    return paths


# OPENSTA OUTPUT

def _equivalent(found, when, inputs):
    if when is None:
        return found == ""
    if found == "":
        return False
    try:
        return _truth(found, inputs) == _truth(when, inputs)
    except ValueError:
        return False


def _close(found, expected):
    return math.isclose(found, expected, rel_tol=MATCH)


def read_output(text, plans, calculator):
    """Figures (s) per case key from the timing script's output, after every check on the
    edge, the input slew and the net."""
    instances = {ports(position, plan)["instance"]: plan for position, plan in enumerate(plans)}
    found = {"edge": {}, "case": {}, "net": {}, "pi": {}}
    ended = False
    offered = None

    def fail(number, line, message):
        raise CeffStaError(f"{calculator}: OpenSTA output line {number}: {message}: {line!r}")

    for number, line in enumerate(text.splitlines(), 1):
        if ended:
            fail(number, line, "text after the end line")
        if line == "== end":
            ended = True
            continue
        match = CALCULATORS_LINE.fullmatch(line)
        if match and offered is None:
            offered = match.group(1).split()
            continue
        for kind, pattern in (("edge", EDGE_LINE), ("case", CASE_LINE), ("net", NET_LINE), ("pi", PI_LINE)):
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            fail(number, line, "cannot read")
        instance, *values = match.groups()
        if instance not in instances:
            fail(number, line, f"unknown instance {instance}")
        if instance in found[kind]:
            fail(number, line, f"a second {kind} line of {instance}")
        if kind != "edge":
            numbers = [float(value) for value in (values[1:] if kind == "case" else values)]
            if not all(math.isfinite(value) for value in numbers):
                fail(number, line, "a number that is not finite")
            values = values[:1] + numbers if kind == "case" else numbers
        found[kind][instance] = values

    if offered is None:
        raise CeffStaError(f"{calculator}: OpenSTA output has no calculators line")
    if calculator not in offered:
        raise CeffStaError(f"{calculator}: not among OpenSTA's delay calculators {', '.join(offered)}")
    if not ended:
        raise CeffStaError(f"{calculator}: OpenSTA output ends before the end line")

    results = {}
    for instance, plan in instances.items():
        case = plan["case"]
        where = f"{calculator}: case {case_key(case)} ({instance})"
        for kind in ("edge", "case", "net") + (("pi",) if calculator in REDUCED else ()):
            if instance not in found[kind]:
                raise CeffStaError(f"{where}: no {kind} line")

        cond, disabled = found["edge"][instance]
        if not _equivalent(cond, plan["when"], plan["inputs"]):
            raise CeffStaError(f"{where}: OpenSTA kept the edge with cond {cond!r}, not when {plan['when']!r}")
        if int(disabled) != plan["edges"] - 1:
            raise CeffStaError(f"{where}: {disabled} edges disabled, not {plan['edges'] - 1}")

        edge, input_slew, driver_delay, driver_slew, far_delay, far_slew = found["case"][instance]
        if edge != plan["output_edge"]:
            raise CeffStaError(f"{where}: the {edge} edge was read, not the {plan['output_edge']} edge")
        if not _close(input_slew, plan["slew"]):
            raise CeffStaError(f"{where}: OpenSTA's input slew is {input_slew:.6g} s, not {plan['slew']:.6g} s")
        (capacitance,) = found["net"][instance]
        if calculator in UNLOADED:
            if capacitance != 0:
                raise CeffStaError(f"{where}: OpenSTA's net capacitance is {capacitance:.6g} F, not 0")
        elif not _close(capacitance, case.c1 + case.c2):
            raise CeffStaError(f"{where}: OpenSTA's net capacitance is {capacitance:.6g} F, "
                               f"not C1 + C2 = {case.c1 + case.c2:.6g} F")
        if instance in found["pi"]:
            for what, value, expected in zip(("near capacitance", "resistance", "far capacitance"),
                                             found["pi"][instance], (case.c1, case.r, case.c2)):
                if not _close(value, expected):
                    raise CeffStaError(f"{where}: OpenSTA's pi model {what} is {value:.6g}, "
                                       f"and the SPEF gives {expected:.6g}")
        results[case_key(case)] = {"far_delay": far_delay, "far_slew": far_slew,
                              "driver_delay": driver_delay, "driver_slew": driver_slew}
    return results


def run_sta(liberty, cell, paths, calculator, log, plans):
    env = dict(os.environ, CEFF_STEP="time", LIBERTY=str(Path(liberty).resolve()),
               NETLIST=str(paths["netlist"].resolve()), TOP=top_name(cell), SPEF=str(paths["spef"].resolve()),
               CASES=str(paths["cases"].resolve()), CALCULATOR=calculator)
    what = f"{liberty}: OpenSTA {calculator} of {cell}"
    code, output = _run(mapping.STA + [str(SCRIPT)], what, env=env)
    Path(log).write_text(output)
    notices = [line.strip() for line in output.splitlines() if NOTICE.search(line)]
    if notices:
        raise CeffStaError(f"{what} (log {log}): {' | '.join(notices)}")
    if code != 0:
        raise CeffStaError(f"{what} failed ({_exit_text(code)}, log {log}): "
                           + (" | ".join(output.splitlines()[-5:]) or "no output"))
    return read_output(output, plans, calculator)


# WHOLE SET

def case_key(case):
    """Key of a case in the slews and the results. Case names repeat across cells, so the key is
    CELL/NAME."""
    return f"{case.cell}/{case.name}"


def time_cases(library, cases, slews, work, calculators, seconds=None):
    """{calculator: {case key: figures (s) or {"outside_index": text}}} over every case, slews
    given as {case key: s}. Under ccs_ceff a case outside the axes of its current vectors is
    outside_index too. seconds, when given, receives the wall time of each run as
    {calculator: {cell: s}}."""
    _require_file(library, "Liberty file")
    _require_file(SCRIPT, "OpenSTA script")
    if not calculators:
        raise CeffStaError("no delay calculator given")
    try:
        parsed = parse_file(library)
    except LibertyError as error:
        raise CeffStaError(str(error)) from error
    units = library_header(parsed)

    keys = [case_key(case) for case in cases]
    if len(set(keys)) != len(keys):
        raise CeffStaError("two cases of the same cell and name")
    outside, plans = {}, {}
    for case in cases:
        if case_key(case) not in slews:
            raise CeffStaError(f"case {case_key(case)}: no slew given")
        plan = plan_case(parsed, case, slews[case_key(case)], units)
        if "outside_index" in plan:
            outside[case_key(case)] = plan
        else:
            plans.setdefault(case.cell, []).append(plan)

    results = {calculator: dict(outside) for calculator in calculators}
    for cell, cell_plans in plans.items():
        folder = Path(work) / cell
        paths = write_design(cell, cell_plans, units, folder)
        for calculator in calculators:
            started = time.monotonic()
            figures = run_sta(library, cell, paths, calculator, folder / f"{calculator}.log", cell_plans)
            if calculator == "ccs_ceff":
                for plan in cell_plans:
                    if plan["vectors_outside"]:
                        figures[case_key(plan["case"])] = {"outside_index": plan["vectors_outside"]}
            results[calculator].update(figures)
            if seconds is not None:
                seconds.setdefault(calculator, {})[cell] = time.monotonic() - started
    return results
