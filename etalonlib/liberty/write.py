import os

from .tree import Attribute, Define, Group, quote

INDENT = "  "


def write_text(group):
    lines = []
    _group(group, 0, lines)
    return "\n".join(lines) + "\n"


def write_file(group, path):
    text = write_text(group)
    with open(os.fspath(path), "w", encoding="utf-8", newline="\n") as handle:
        handle.write(text)


def _args(args, quoted, separator):
    return separator.join(quote(arg) if is_quoted else arg for arg, is_quoted in zip(args, quoted))


def _group(group, depth, lines):
    indent = INDENT * depth
    lines.append(f"{indent}{group.type} ({_args(group.args, group.args_quoted, group.separator)}) {{")
    for child in group.children:
        if isinstance(child, Group):
            _group(child, depth + 1, lines)
        elif isinstance(child, Attribute):
            _attribute(child, depth + 1, lines)
        elif isinstance(child, Define):
            lines.append(f"{indent}{INDENT}define ({_args(child.args, child.args_quoted, child.separator)});")
        else:
            raise TypeError(f"cannot write {type(child).__name__} in a Liberty group")
    lines.append(f"{indent}}}")


def _attribute(attribute, depth, lines):
    indent = INDENT * depth
    if attribute.kind == "simple":
        value = quote(attribute.value) if attribute.quoted else attribute.value
        lines.append(f"{indent}{attribute.name} : {value};")
        return

    # A table of more than one row is written one row per line, as the PDK's libraries are
    if attribute.args and (attribute.multiline or attribute.name == "values" and len(attribute.args) > 1):
        lines.append(f"{indent}{attribute.name} ( \\")
        rows = [quote(arg) if is_quoted else arg for arg, is_quoted in zip(attribute.args, attribute.args_quoted)]
        for row in rows[:-1]:
            lines.append(f"{indent}{INDENT}{row}, \\")
        lines.append(f"{indent}{INDENT}{rows[-1]} \\")
        lines.append(f"{indent});")
        return
    lines.append(f"{indent}{attribute.name} ({_args(attribute.args, attribute.args_quoted, attribute.separator)});")
