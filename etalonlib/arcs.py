import re
from dataclasses import dataclass, field

from etalonlib.records import read_json

EDGES = ("rise", "fall")


# EXPRESSION TREE

class Expr:
    def evaluate(self, assignment):
        raise NotImplementedError

    def variables(self):
        raise NotImplementedError


@dataclass(frozen=True)
class Const(Expr):
    value: int

    def evaluate(self, assignment):
        return self.value

    def variables(self):
        return set()


@dataclass(frozen=True)
class Var(Expr):
    name: str

    def evaluate(self, assignment):
        if self.name not in assignment:
            raise ValueError(f"no value given for pin {self.name}")
        value = assignment[self.name]
        if value not in (0, 1):
            raise ValueError(f"pin {self.name} has value {value!r}, expected 0 or 1")
        return int(value)

    def variables(self):
        return {self.name}


@dataclass(frozen=True)
class Not(Expr):
    operand: Expr

    def evaluate(self, assignment):
        return 1 - self.operand.evaluate(assignment)

    def variables(self):
        return self.operand.variables()


@dataclass(frozen=True)
class Binary(Expr):
    op: str  # "and", "or" or "xor"
    left: Expr
    right: Expr

    def evaluate(self, assignment):
        a = self.left.evaluate(assignment)
        b = self.right.evaluate(assignment)
        if self.op == "and":
            return a & b
        if self.op == "or":
            return a | b
        return a ^ b

    def variables(self):
        return self.left.variables() | self.right.variables()


# FUNCTION PARSER

_TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)|([0-9]+)|(\S)")


def _tokenize(text):
    tokens = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            break
        match = _TOKEN.match(text, position)
        if match.group(1):
            tokens.append(("name", match.group(1), position))
        elif match.group(2):
            if match.group(2) not in ("0", "1"):
                raise _error(text, position, f"bad constant {match.group(2)!r}")
            tokens.append(("const", match.group(2), position))
        else:
            symbol = match.group(3)
            if symbol not in "!'*&+|^()":
                raise _error(text, position, f"unexpected character {symbol!r}")
            tokens.append(("op", symbol, position))
        position = match.end()
    tokens.append(("end", "", len(text)))
    return tokens


def _error(text, position, message):
    return ValueError(f"bad function {text!r} at position {position}: {message}")


class _Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = _tokenize(text)
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def take(self):
        token = self.tokens[self.index]
        self.index += 1
        return token

    def starts_operand(self, token):
        return token[0] in ("name", "const") or token[1] in ("!", "(")

    def parse(self):
        expr = self.parse_or()
        kind, value, position = self.peek()
        if kind != "end":
            raise _error(self.text, position, f"unexpected {value!r}")
        return expr

    # Precedence from loosest: OR, XOR, AND, NOT
    def parse_or(self):
        expr = self.parse_xor()
        while self.peek()[1] in ("+", "|") and self.peek()[0] == "op":
            self.take()
            expr = Binary("or", expr, self.parse_xor())
        return expr

    def parse_xor(self):
        expr = self.parse_and()
        while self.peek()[1] == "^" and self.peek()[0] == "op":
            self.take()
            expr = Binary("xor", expr, self.parse_and())
        return expr

    def parse_and(self):
        expr = self.parse_not()
        while True:
            token = self.peek()
            if token[0] == "op" and token[1] in ("*", "&"):
                self.take()
            elif not self.starts_operand(token):
                return expr
            expr = Binary("and", expr, self.parse_not())

    def parse_not(self):
        kind, value, position = self.peek()
        if kind == "op" and value == "!":
            self.take()
            return Not(self.parse_not())
        expr = self.parse_primary()
        while self.peek()[0] == "op" and self.peek()[1] == "'":
            self.take()
            expr = Not(expr)
        return expr

    def parse_primary(self):
        kind, value, position = self.take()
        if kind == "name":
            return Var(value)
        if kind == "const":
            return Const(int(value))
        if kind == "op" and value == "(":
            expr = self.parse_or()
            kind, value, position = self.take()
            if value != ")" or kind != "op":
                raise _error(self.text, position, "missing ')'")
            return expr
        if kind == "end":
            raise _error(self.text, position, "unexpected end of function")
        raise _error(self.text, position, f"unexpected {value!r}")


def parse_function(text):
    if not isinstance(text, str) or not text.strip():
        raise ValueError(f"bad function {text!r} at position 0: empty function")
    return _Parser(text).parse()


# SIDE STATES AND SENSES

def _check_inputs(expr, inputs, pin):
    if pin not in inputs:
        raise ValueError(f"pin {pin} is not among the inputs {inputs}")
    unknown = expr.variables() - set(inputs)
    if unknown:
        raise ValueError(f"function uses pins {sorted(unknown)} that are not inputs {inputs}")


def side_states(expr, inputs, pin):
    _check_inputs(expr, inputs, pin)
    others = [name for name in inputs if name != pin]
    states = []
    for number in range(2 ** len(others)):
        side = {name: (number >> (len(others) - 1 - bit)) & 1 for bit, name in enumerate(others)}
        if expr.evaluate({**side, pin: 0}) != expr.evaluate({**side, pin: 1}):
            states.append(side)
    return states


def sense_in_state(expr, pin, side):
    low = expr.evaluate({**side, pin: 0})
    high = expr.evaluate({**side, pin: 1})
    if low == high:
        raise ValueError(f"output does not depend on {pin} in state {side}")
    return "positive_unate" if high else "negative_unate"


@dataclass
class State:
    side: dict
    sense: str
    when: str | None = field(default=None, compare=False)
    sdf_cond: str | None = field(default=None, compare=False)


@dataclass
class Arc:
    pin: str
    related_pin: str
    states: list = field(default_factory=list)
    timing_sense: str = ""


def _timing_sense(states):
    senses = {state.sense for state in states}
    return senses.pop() if len(senses) == 1 else "non_unate"


def find_arcs(functions, inputs):
    arcs = []
    for output, text in functions.items():
        expr = parse_function(text)
        for pin in inputs:
            states = [State(side, sense_in_state(expr, pin, side))
                      for side in side_states(expr, inputs, pin)]
            if states:
                arcs.append(Arc(output, pin, states, _timing_sense(states)))
    return arcs


def output_edge(sense, input_edge):
    return _follow(sense, input_edge)


def input_edge(sense, output_edge):
    return _follow(sense, output_edge)


def _follow(sense, edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, got {edge!r}")
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    raise ValueError(f"edge needs a unate sense, got {sense!r}")


# WHEN AND SDF_COND TEXT

def _literals(side, inputs):
    unknown = set(side) - set(inputs)
    if unknown:
        raise ValueError(f"side state names pins {sorted(unknown)} that are not inputs {inputs}")
    names = [name for name in inputs if name in side]
    if not names:
        raise ValueError("side state is empty, so it has no condition text")
    for name in names:
        if side[name] not in (0, 1):
            raise ValueError(f"pin {name} has value {side[name]!r}, expected 0 or 1")
    return names


def when_text(side, inputs):
    names = _literals(side, inputs)
    literals = [name if side[name] else f"!{name}" for name in names]
    if len(literals) == 1:
        return literals[0]
    return "(" + " * ".join(literals) + ")"


def sdf_cond_text(side, inputs):
    names = _literals(side, inputs)
    return " && ".join(f"{name} == 1'b{side[name]}" for name in names)


# TIMING GROUPS

def groups_for(arc):
    """Timing groups for one arc. A per-state group lists its own state index, and a default group
    lists every state it may copy."""
    # Side keys are already in the cell's input order
    if len(arc.states) == 1:
        return [{"kind": "single", "when": None, "sdf_cond": None,
                 "timing_sense": arc.states[0].sense, "states": [0]}]

    groups = []
    for index, state in enumerate(arc.states):
        groups.append({"kind": "state",
                       "when": state.when or when_text(state.side, list(state.side)),
                       "sdf_cond": state.sdf_cond or sdf_cond_text(state.side, list(state.side)),
                       "timing_sense": state.sense,
                       "states": [index]})
    groups.append({"kind": "default", "when": None, "sdf_cond": None,
                   "timing_sense": arc.timing_sense,
                   "states": list(range(len(arc.states)))})
    return groups


# KIT SPELLING
def kit_condition(conditions, pin, side, inputs):
    """The kit's when and sdf_cond of the state group that holds exactly this side state, or None.

    A kit when matches when, over the side pins, it is true in this state alone and does not
    depend on the related pin."""
    others = [name for name in inputs if name != pin]
    found = []
    for condition in conditions:
        text = condition.get("when") if isinstance(condition, dict) else None
        if not isinstance(text, str):
            raise ValueError(f"kit condition {condition!r} of related pin {pin} has no when text")
        try:
            expr = parse_function(text)
            _check_inputs(expr, inputs, pin)
        except ValueError as exc:
            raise ValueError(f"kit when {text!r} of related pin {pin}: {exc}") from exc
        if pin in expr.variables():
            continue
        holds = []
        for number in range(2 ** len(others)):
            assignment = {name: (number >> (len(others) - 1 - bit)) & 1 for bit, name in enumerate(others)}
            if expr.evaluate({**assignment, pin: 0}):
                holds.append(assignment)
        if holds == [side]:
            found.append(condition)
    if len(found) > 1:
        raise ValueError(f"the kit has {len(found)} timing groups of related pin {pin} for state {side}")
    if not found:
        return None
    sdf_cond = found[0].get("sdf_cond")
    if sdf_cond is not None and not isinstance(sdf_cond, str):
        raise ValueError(f"kit sdf_cond {sdf_cond!r} of related pin {pin} is not text")
    return {"when": found[0]["when"], "sdf_cond": sdf_cond}


# ARCS RECORD

def _state_record(state, inputs, kit=None):
    has_side = bool(state.side)
    kit = kit or {}
    return {
        "side": dict(state.side),
        "sense": state.sense,
        "when": (kit.get("when") or when_text(state.side, inputs)) if has_side else None,
        "sdf_cond": (kit.get("sdf_cond") or sdf_cond_text(state.side, inputs)) if has_side else None,
        "spelling": ("kit" if kit.get("when") else "etalonlib") if has_side else None,
        "edges": [{"output_edge": edge, "input_edge": input_edge(state.sense, edge)}
                  for edge in EDGES],
    }


def arcs_record(cell, inputs, outputs, functions, kit_conditions=None):
    """Arcs of a cell from its functions. kit_conditions maps RELATED->PIN to the kit's timing
    groups with when, whose spelling is kept for the state each one selects."""
    missing = [name for name in outputs if name not in functions]
    if missing:
        raise ValueError(f"{cell}: no function for outputs {missing}")
    extra = [name for name in functions if name not in outputs]
    if extra:
        raise ValueError(f"{cell}: functions given for pins {extra} that are not outputs")
    kit_conditions = kit_conditions or {}
    if not isinstance(kit_conditions, dict):
        raise ValueError(f"{cell}: kit conditions must map arcs to lists, got {kit_conditions!r}")

    ordered = {name: functions[name] for name in outputs}
    arcs = find_arcs(ordered, list(inputs))
    entries = []
    for arc in arcs:
        conditions = kit_conditions.get(f"{arc.related_pin}->{arc.pin}", [])
        if not isinstance(conditions, list):
            raise ValueError(f"{cell}: kit conditions of {arc.related_pin}->{arc.pin} are not a list")
        states = []
        for state in arc.states:
            kit = None
            if len(arc.states) > 1:
                try:
                    kit = kit_condition(conditions, arc.related_pin, state.side, list(inputs))
                except ValueError as exc:
                    raise ValueError(f"{cell}: {exc}") from exc
            states.append(_state_record(state, inputs, kit))
        entries.append({"pin": arc.pin, "related_pin": arc.related_pin,
                        "timing_sense": arc.timing_sense, "states": states})
    record = {
        "cell": cell,
        "inputs": list(inputs),
        "outputs": list(outputs),
        "functions": ordered,
        "arcs": entries,
    }
    if kit_conditions:
        record["kit_conditions"] = kit_conditions
    return record


def record_arcs(record):
    return [Arc(entry["pin"], entry["related_pin"],
                [State(dict(state["side"]), state["sense"], state.get("when"), state.get("sdf_cond"))
                 for state in entry["states"]],
                entry["timing_sense"])
            for entry in record["arcs"]]


def load_arcs(path):
    record = read_json(path, "arcs file")
    for key in ("cell", "inputs", "outputs", "functions", "arcs"):
        if key not in record:
            raise ValueError(f"{path}: arcs file lacks {key!r}")

    # A record that disagrees with its own functions is refused, because the
    # writer takes when, sdf_cond and senses from the stored states.
    try:
        expected = arcs_record(record["cell"], record["inputs"], record["outputs"], record["functions"],
                               record.get("kit_conditions"))
    except (ValueError, TypeError, AttributeError) as exc:
        raise ValueError(f"{path}: arcs file is inconsistent: {exc}") from exc
    if expected != record:
        raise ValueError(f"{path}: stored arcs of {record['cell']} do not match its functions")
    return record
