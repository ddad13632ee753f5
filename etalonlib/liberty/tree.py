import re

import numpy as np

WORD_RE = re.compile(r"[A-Za-z0-9_.!$%&'+\-<=>?@^`|~#]++(?:\[[0-9:]*\])?")
_ESCAPE_RE = re.compile(r'\\(["\\])')
_QUOTE_RE = re.compile(r'\\(?=["\\]|\Z)|"')


class LibertyError(ValueError):
    def __init__(self, message, file=None, line=None, column=None):
        self.message = message
        self.file = file
        self.line = line
        self.column = column
        where = [str(part) for part in (file, line, column) if part is not None]
        super().__init__(":".join(where + [" " + message]) if where else message)


def unescape(text):
    """Contents of a quoted string, with \\" and \\\\ resolved."""
    return _ESCAPE_RE.sub(r"\1", text) if "\\" in text else text


def quote(text):
    return '"' + _QUOTE_RE.sub(lambda match: "\\" + match.group(0), text) + '"'


def needs_quotes(text):
    return WORD_RE.fullmatch(text) is None


def _text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, float):
        return repr(float(value))
    return str(value)


# NODES

class Node:
    """Source position of a parsed node. A node made in code has None throughout."""

    __slots__ = ("file", "line", "column", "start", "end")

    def __init__(self):
        self.file = None
        self.line = None
        self.column = None
        self.start = None  # offset of the first character in the source text
        self.end = None  # offset just past the last character

    def error(self, message):
        return LibertyError(message, self.file, self.line, self.column)

    def forget_source(self):
        self.start = self.end = None


class Attribute(Node):
    __slots__ = ("name", "kind", "value", "quoted", "raw", "args", "args_quoted", "args_raw",
                 "separator", "multiline", "semicolon")

    def __init__(self, name, value=None, quoted=False, args=None, args_quoted=None):
        super().__init__()
        self.name = name
        self.semicolon = True
        self.separator = ", "
        self.multiline = False  # arguments one per line, as the source had them
        if args is None:
            self.kind = "simple"
            self.value = value
            self.quoted = quoted
            self.raw = None  # source token text, quotes included
            self.args = self.args_quoted = self.args_raw = None
        else:
            self.kind = "complex"
            self.value = self.raw = None
            self.quoted = False
            self.args = list(args)
            self.args_quoted = (list(args_quoted) if args_quoted is not None
                                else [needs_quotes(arg) for arg in self.args])
            self.args_raw = None

    def __eq__(self, other):
        if not isinstance(other, Attribute):
            return NotImplemented
        return (self.name == other.name and self.kind == other.kind and self.value == other.value
                and self.quoted == other.quoted and self.args == other.args
                and self.args_quoted == other.args_quoted)

    __hash__ = None

    def __repr__(self):
        if self.kind == "simple":
            return f"Attribute({self.name!r}, {self.value!r})"
        return f"Attribute({self.name!r}, args={self.args!r})"


class Define(Node):
    __slots__ = ("args", "args_quoted", "args_raw", "separator", "multiline", "semicolon")

    def __init__(self, args, args_quoted=None):
        super().__init__()
        self.args = list(args)
        if len(self.args) != 3:
            raise LibertyError(f"define takes 3 arguments (name, group, type), got {len(self.args)}")
        self.args_quoted = list(args_quoted) if args_quoted is not None else [False] * 3
        self.args_raw = None
        self.separator = ", "
        self.multiline = False
        self.semicolon = True

    def __eq__(self, other):
        if not isinstance(other, Define):
            return NotImplemented
        return self.args == other.args and self.args_quoted == other.args_quoted

    __hash__ = None

    def __repr__(self):
        return f"Define({self.args!r})"


class Group(Node):
    __slots__ = ("type", "args", "args_quoted", "args_raw", "separator", "multiline", "children", "source")

    def __init__(self, type, args=(), children=(), args_quoted=None):
        super().__init__()
        self.type = type
        self.args = list(args)
        self.args_quoted = (list(args_quoted) if args_quoted is not None
                            else [needs_quotes(arg) for arg in self.args])
        self.args_raw = None
        self.separator = ", "
        self.multiline = False
        self.children = list(children)
        self.source = None  # whole input text, kept on the root group only

    def __eq__(self, other):
        if not isinstance(other, Group):
            return NotImplemented
        return (self.type == other.type and self.args == other.args
                and self.args_quoted == other.args_quoted and self.children == other.children)

    __hash__ = None

    def __repr__(self):
        return f"Group({self.type!r}, {self.args!r}, {len(self.children)} children)"

    @property
    def name(self):
        return self.args[0] if self.args else None

    # LOOKUP

    def groups(self, type=None):
        return [child for child in self.children
                if isinstance(child, Group) and (type is None or child.type == type)]

    def group(self, type, name=None):
        for child in self.children:
            if (isinstance(child, Group) and child.type == type
                    and (name is None or (child.args and child.args[0] == name))):
                return child
        return None

    def find(self, path):
        """Descend by a path such as "cell(sg13g2_inv_2)/pin(Y)/timing"."""
        node = self
        for step in path.strip("/").split("/"):
            type, _, name = step.partition("(")
            node = node.group(type.strip(), name.rstrip(")").strip() if name else None)
            if node is None:
                return None
        return node

    def attributes(self):
        return [child for child in self.children if isinstance(child, Attribute)]

    def defines(self):
        return [child for child in self.children if isinstance(child, Define)]

    def attribute(self, name, kind=None):
        for child in self.children:
            if isinstance(child, Attribute) and child.name == name and (kind is None or child.kind == kind):
                return child
        return None

    def get(self, name, default=None):
        attribute = self.attribute(name, "simple")
        return default if attribute is None else attribute.value

    def get_float(self, name):
        attribute = self.attribute(name, "simple")
        if attribute is None:
            raise self.error(f"{self.type} ({', '.join(self.args)}) has no attribute {name}")
        try:
            return float(attribute.value)
        except ValueError:
            raise attribute.error(f"{name} is not a number: {attribute.value!r}") from None

    def complex(self, name):
        attribute = self.attribute(name, "complex")
        return None if attribute is None else list(attribute.args)

    def walk(self):
        for child in self.children:
            yield child
            if isinstance(child, Group):
                yield from child.walk()

    # EDITING

    def set(self, name, value, quoted=None):
        text = _text(value)
        attribute = self.attribute(name, "simple")
        if attribute is None:
            attribute = Attribute(name, text, needs_quotes(text) if quoted is None else quoted)
            self.children.append(attribute)
            return attribute
        attribute.value = text
        if quoted is not None:
            attribute.quoted = quoted
        attribute.raw = None
        attribute.forget_source()
        return attribute

    def set_complex(self, name, args, quoted=None):
        """Replace the arguments of a complex attribute, or append one.

        quoted is one flag for every argument or a list of flags. When it is left out, an
        attribute keeps its quoting if the argument count is unchanged.
        """
        args = [_text(arg) for arg in args]
        if isinstance(quoted, bool):
            quoted = [quoted] * len(args)
        attribute = self.attribute(name, "complex")
        if attribute is None:
            attribute = Attribute(name, args=args, args_quoted=quoted)
            self.children.append(attribute)
            return attribute
        if quoted is None:
            quoted = (attribute.args_quoted if len(attribute.args) == len(args)
                      else [needs_quotes(arg) for arg in args])
        attribute.args = args
        attribute.args_quoted = list(quoted)
        attribute.args_raw = None
        attribute.forget_source()
        return attribute

    def add(self, child, index=None):
        if not isinstance(child, (Group, Attribute, Define)):
            raise TypeError(f"cannot add {type(child).__name__} to a group")
        if index is None:
            self.children.append(child)
        else:
            self.children.insert(index, child)
        return child

    def remove(self, child):
        for index, existing in enumerate(self.children):
            if existing is child:
                del self.children[index]
                return
        raise ValueError(f"{child!r} is not a child of {self!r}")


# TABLES

def _numbers(node, name, args):
    items = ",".join(args).split(",")
    try:
        return [float(item) for item in items]
    except ValueError:
        raise node.error(f"{name} holds a value that is not a number: {', '.join(args)!r}") from None


def table_arrays(group):
    """(index_1, index_2, values) of a table group as float arrays; index_2 is None for 1-D."""
    label = f"{group.type} ({', '.join(group.args)})"
    index_1 = group.attribute("index_1", "complex")
    index_2 = group.attribute("index_2", "complex")
    values = group.attribute("values", "complex")
    if index_1 is None:
        raise group.error(f"{label} has no index_1 of its own")
    if values is None:
        raise group.error(f"{label} has no values")

    axis_1 = np.array(_numbers(index_1, "index_1", index_1.args))
    if index_2 is None:
        table = np.array(_numbers(values, "values", values.args))
        if table.shape != axis_1.shape:
            raise values.error(f"{label} has {table.size} values for {axis_1.size} index_1 points")
        return axis_1, None, table

    axis_2 = np.array(_numbers(index_2, "index_2", index_2.args))
    if len(values.args) != axis_1.size:
        raise values.error(f"{label} has {len(values.args)} rows for {axis_1.size} index_1 points")
    rows = []
    for row in values.args:
        numbers = _numbers(values, "values", [row])
        if len(numbers) != axis_2.size:
            raise values.error(f"{label} has a row of {len(numbers)} values for {axis_2.size} index_2 points")
        rows.append(numbers)
    return axis_1, axis_2, np.array(rows)


def set_table(group, index_1, index_2, values, fmt="g"):
    """Write a table back as quoted strings, one values row per string.

    fmt is a format spec ("g", ".6g") or a printf pattern ("%.6g").
    """
    def number(value):
        return fmt % value if "%" in fmt else format(value, fmt)

    def line(row):
        return ", ".join(number(float(value)) for value in row)

    axis_1 = np.asarray(index_1, dtype=float)
    table = np.asarray(values, dtype=float)
    if axis_1.ndim != 1:
        raise ValueError("index_1 must be one-dimensional")
    if index_2 is None:
        if table.shape != axis_1.shape:
            raise ValueError(f"values shape {table.shape} does not match index_1 ({axis_1.size})")
        rows = [line(table)]
    else:
        axis_2 = np.asarray(index_2, dtype=float)
        if axis_2.ndim != 1 or table.shape != (axis_1.size, axis_2.size):
            raise ValueError(f"values shape {table.shape} does not match the indexes "
                             f"({axis_1.size}, {axis_2.size})")
        rows = [line(row) for row in table]

    group.set_complex("index_1", [line(axis_1)], quoted=True)
    if index_2 is None:
        stale = group.attribute("index_2", "complex")
        if stale is not None:
            group.remove(stale)
    else:
        second = group.set_complex("index_2", [line(axis_2)], quoted=True)
        first = group.attribute("index_1", "complex")
        _keep_after(group, second, first)
    written = group.set_complex("values", rows, quoted=True)
    _keep_after(group, written, group.attribute("index_2", "complex") or group.attribute("index_1", "complex"))


def _keep_after(group, child, anchor):
    children = group.children
    position = next(index for index, node in enumerate(children) if node is child)
    anchor_position = next(index for index, node in enumerate(children) if node is anchor)
    if position < anchor_position:
        del children[position]
        children.insert(anchor_position, child)
