import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

FORMAT = "etalonlib csm cases 1"
KINDS = ("rc_line", "two_slope")
EDGES = ("rise", "fall")
FAST = ("first", "last")

HEADER_KEYS = {"format", "generator", "cell", "vdd", "cases"}
HEADER_OPTIONAL = {"read"}
CASE_KEYS = {"name", "cell", "related_pin", "pin", "side", "timing_group", "input_edge", "drive", "load"}
CASE_OPTIONAL = {"full_swing_s", "shielding"}
DRIVE_KEYS = {"rc_line": {"kind", "source", "line"}, "two_slope": {"kind", "source"}}
DRIVE_OPTIONAL = {"rc_line": {"slew_s"}, "two_slope": {"slew_s", "break_share", "slope_ratio", "fast"}}
LINE_KEYS = {"r_ohm", "c_f", "sections"}
LOAD_KEYS = {"c1_f", "r_ohm", "c2_f"}


class CaseError(ValueError):
    def __init__(self, path, case, field_name, message):
        self.path, self.case, self.field = str(path), case, field_name
        where = f"{path}: case {case}" if case is not None else f"{path}"
        super().__init__(f"{where}: {field_name}: {message}")


@dataclass(frozen=True)
class Line:
    r: float  # ohm, whole line
    c: float  # F, whole line
    sections: int


@dataclass(frozen=True)
class Case:
    name: str
    cell: str
    related_pin: str
    pin: str
    side: dict
    timing_group: str
    input_edge: str
    kind: str
    source: tuple  # ((t_s, v), ...)
    line: Line | None
    c1: float
    r: float
    c2: float
    full_swing: float | None = None
    shielding: float | None = None
    slew: float | None = None
    break_share: float | None = None
    slope_ratio: float | None = None
    fast: str | None = None


# FIELD CHECKS
class _Fields:
    def __init__(self, path, case=None):
        self.path, self.case = path, case

    def fail(self, name, message):
        raise CaseError(self.path, self.case, name, message)

    def object(self, value, name, required, optional=frozenset()):
        if not isinstance(value, dict):
            self.fail(name, f"must be a JSON object, not {type(value).__name__}")
        prefix = f"{name}." if name else ""
        missing = sorted(set(required) - set(value))
        if missing:
            self.fail(prefix + missing[0], "missing")
        unknown = sorted(set(value) - set(required) - set(optional))
        if unknown:
            self.fail(prefix + unknown[0], "unknown key")
        return value

    def text(self, value, name):
        if not isinstance(value, str):
            self.fail(name, f"must be text, not {type(value).__name__}")
        return value

    def name(self, value, name):
        if not self.text(value, name).strip():
            self.fail(name, "is empty")
        return value

    def number(self, value, name):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(name, f"must be a number, not {type(value).__name__}")
        if not math.isfinite(value):
            self.fail(name, f"{value!r} is not finite")
        return float(value)

    def positive(self, value, name):
        number = self.number(value, name)
        if number <= 0:
            self.fail(name, f"{number!r} is not positive")
        return number

    def choice(self, value, name, choices):
        if self.text(value, name) not in choices:
            self.fail(name, f"{value!r} is not one of {', '.join(choices)}")
        return value

    def pwl(self, value, name):
        if not isinstance(value, list):
            self.fail(name, f"must be a list of [t, v] points, not {type(value).__name__}")
        if len(value) < 2:
            self.fail(name, f"has {len(value)} point(s), at least 2 are needed")
        points = []
        for position, point in enumerate(value):
            where = f"{name}[{position}]"
            if not isinstance(point, list) or len(point) != 2:
                self.fail(where, "must be a [t, v] pair")
            points.append((self.number(point[0], where + " time"), self.number(point[1], where + " voltage")))
        if points[0][0] != 0:
            self.fail(name, f"starts at {points[0][0]!r} s, not at 0")
        for position in range(1, len(points)):
            if points[position][0] <= points[position - 1][0]:
                self.fail(f"{name}[{position}]", "times are not strictly increasing")
        return tuple(points)


# READER
def _side(fields, value, related_pin):
    if not isinstance(value, dict):
        fields.fail("side", f"must be a JSON object, not {type(value).__name__}")
    side = {}
    for pin, level in value.items():
        fields.name(pin, "side")
        if pin == related_pin:
            fields.fail(f"side.{pin}", "is the related pin")
        if isinstance(level, bool) or not isinstance(level, int) or level not in (0, 1):
            fields.fail(f"side.{pin}", f"{level!r} is not 0 or 1")
        side[pin] = level
    return side


def _drive(fields, value):
    fields.object(value, "drive", ("kind",), set().union(*DRIVE_KEYS.values(), *DRIVE_OPTIONAL.values()))
    kind = fields.choice(value["kind"], "drive.kind", KINDS)
    if kind == "two_slope" and "line" in value:
        fields.fail("drive.line", "given for a two_slope drive, whose source is at the pin")
    if kind == "rc_line" and "line" not in value:
        fields.fail("drive.line", "missing for an rc_line drive")
    fields.object(value, "drive", DRIVE_KEYS[kind], DRIVE_OPTIONAL[kind])
    found = {"kind": kind, "source": fields.pwl(value["source"], "drive.source"), "line": None}

    if kind == "rc_line":
        line = fields.object(value["line"], "drive.line", LINE_KEYS)
        sections = line["sections"]
        if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
            fields.fail("drive.line.sections", f"{sections!r} is not a whole number from 1 up")
        found["line"] = Line(fields.positive(line["r_ohm"], "drive.line.r_ohm"),
                             fields.positive(line["c_f"], "drive.line.c_f"), sections)

    if "slew_s" in value:
        found["slew"] = fields.positive(value["slew_s"], "drive.slew_s")
    if "break_share" in value:
        share = fields.number(value["break_share"], "drive.break_share")
        if not 0 < share < 1:
            fields.fail("drive.break_share", f"{share!r} is not between 0 and 1")
        found["break_share"] = share
    if "slope_ratio" in value:
        found["slope_ratio"] = fields.positive(value["slope_ratio"], "drive.slope_ratio")
    if "fast" in value:
        found["fast"] = fields.choice(value["fast"], "drive.fast", FAST)
    return found


def _case(path, value, cell):
    if not isinstance(value, dict):
        raise CaseError(path, None, "cases", f"a case must be a JSON object, not {type(value).__name__}")
    name = value.get("name")
    fields = _Fields(path, name if isinstance(name, str) else None)
    fields.object(value, "", CASE_KEYS, CASE_OPTIONAL)
    fields.name(name, "name")

    if fields.name(value["cell"], "cell") != cell:
        fields.fail("cell", f"{value['cell']!r} differs from the file's cell {cell!r}")
    related_pin = fields.name(value["related_pin"], "related_pin")
    pin = fields.name(value["pin"], "pin")
    side = _side(fields, value["side"], related_pin)
    timing_group = fields.text(value["timing_group"], "timing_group")
    input_edge = fields.choice(value["input_edge"], "input_edge", EDGES)
    drive = _drive(fields, value["drive"])

    load = fields.object(value["load"], "load", LOAD_KEYS)
    optional = {}
    if "full_swing_s" in value:
        optional["full_swing"] = fields.positive(value["full_swing_s"], "full_swing_s")
    if "shielding" in value:
        optional["shielding"] = fields.positive(value["shielding"], "shielding")
    return Case(name=name, cell=cell, related_pin=related_pin, pin=pin, side=side, timing_group=timing_group,
                input_edge=input_edge, kind=drive.pop("kind"), source=drive.pop("source"),
                line=drive.pop("line"), c1=fields.positive(load["c1_f"], "load.c1_f"),
                r=fields.positive(load["r_ohm"], "load.r_ohm"), c2=fields.positive(load["c2_f"], "load.c2_f"),
                **drive, **optional)


def read_cases(path):
    """Header (every key but the cases) and the cases of one case file. Every refusal is a CaseError
    that names the file, the case and the field."""
    path = Path(path)
    fields = _Fields(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        fields.fail("file", f"cannot read ({error.strerror or error})")
    except UnicodeDecodeError:
        fields.fail("file", "is not UTF-8 text")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        fields.fail("file", f"garbled JSON, line {error.lineno} column {error.colno}: {error.msg}")

    if not isinstance(data, dict):
        fields.fail("file", f"must hold a JSON object, not {type(data).__name__}")
    fields.object(data, "", HEADER_KEYS, HEADER_OPTIONAL)
    if data["format"] != FORMAT:
        fields.fail("format", f"{data['format']!r} is not {FORMAT!r}")
    fields.text(data["generator"], "generator")
    cell = fields.name(data["cell"], "cell")
    fields.positive(data["vdd"], "vdd")
    if "read" in data:
        if not isinstance(data["read"], dict):
            fields.fail("read", f"must be a JSON object, not {type(data['read']).__name__}")
        for key, text in data["read"].items():
            fields.text(text, f"read.{key}")
    if not isinstance(data["cases"], list):
        fields.fail("cases", f"must be a list, not {type(data['cases']).__name__}")

    cases, names = [], set()
    for value in data["cases"]:
        case = _case(path, value, cell)
        if case.name in names:
            raise CaseError(path, case.name, "name", "duplicate case name")
        names.add(case.name)
        cases.append(case)
    header = {key: value for key, value in data.items() if key != "cases"}
    header["vdd"] = float(header["vdd"])
    return header, cases


# WRITER
def case_record(case):
    drive = {"kind": case.kind, "source": [list(point) for point in case.source]}
    if case.line is not None:
        drive["line"] = {"r_ohm": case.line.r, "c_f": case.line.c, "sections": case.line.sections}
    for key, value in (("slew_s", case.slew), ("break_share", case.break_share),
                       ("slope_ratio", case.slope_ratio), ("fast", case.fast)):
        if value is not None:
            drive[key] = value
    record = {"name": case.name, "cell": case.cell, "related_pin": case.related_pin, "pin": case.pin,
              "side": dict(case.side), "timing_group": case.timing_group, "input_edge": case.input_edge,
              "drive": drive, "load": {"c1_f": case.c1, "r_ohm": case.r, "c2_f": case.c2}}
    if case.full_swing is not None:
        record["full_swing_s"] = case.full_swing
    if case.shielding is not None:
        record["shielding"] = case.shielding
    return record


def cases_text(header, cases):
    """JSON text of a case file, one level of indent, each list of numbers on one line."""
    data = {"format": FORMAT, **{key: value for key, value in header.items() if key != "format"},
            "cases": [case_record(case) for case in cases]}
    text = json.dumps(data, indent=1)
    number = r"-?[0-9][0-9.eE+-]*"
    return re.sub(rf"\[\s*({number}(?:,\s*{number})*)\s*\]",
                  lambda match: "[" + ", ".join(re.split(r",\s*", match.group(1))) + "]", text) + "\n"


def write_cases(path, header, cases):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cases_text(header, cases))


# EDGE HELPERS
def pwl_crossing(points, share=0.5):
    """Time at which a PWL edge first reaches share of its swing from its first level to its last."""
    if not 0 < share < 1:
        raise ValueError(f"share {share!r} is not between 0 and 1")
    if len(points) < 2:
        raise ValueError("a PWL edge needs at least 2 points")
    first, last = points[0][1], points[-1][1]
    if first == last:
        raise ValueError(f"PWL edge starts and ends at {first!r} V, so it has no swing")
    direction = 1.0 if last > first else -1.0
    level = first + share * (last - first)
    previous = points[0]
    for point in points[1:]:
        below = direction * (previous[1] - level)
        above = direction * (point[1] - level)
        if above >= 0:
            return previous[0] + (point[0] - previous[0]) * (-below) / (above - below)
        previous = point
    raise ValueError(f"PWL edge never reaches {level!r} V")


def pwl_slew(points, lower=0.2, upper=0.8):
    """Time from the lower to the upper share of a PWL edge's swing (the 20-80 slew by default)."""
    if not lower < upper:
        raise ValueError(f"lower share {lower!r} is not below upper share {upper!r}")
    return pwl_crossing(points, upper) - pwl_crossing(points, lower)
