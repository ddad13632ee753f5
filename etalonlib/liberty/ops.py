import numpy as np

from etalonlib.liberty.tree import Group, LibertyError, table_arrays

TEMPLATE_TYPES = ("lu_table_template", "power_lut_template", "output_current_template")


def _header_children(library):
    return [child for child in library.children
            if not (isinstance(child, Group) and (child.type == "cell" or child.type in TEMPLATE_TYPES))]


def _first_difference(left, right, path):
    """Path and description of the first place where two nodes differ, or None."""
    if isinstance(left, Group) and isinstance(right, Group):
        if left.type != right.type or left.args != right.args:
            return f"{path}: {left.type} ({', '.join(left.args)}) against {right.type} ({', '.join(right.args)})"
        if "values" in [getattr(child, "name", None) for child in left.children]:
            try:
                axes_left = table_arrays(left)
                axes_right = table_arrays(right)
            except LibertyError:
                axes_left = axes_right = None
            if axes_left is not None:
                here = f"{path}/{left.type}"
                for label, a, b in zip(("index_1", "index_2", "values"), axes_left, axes_right):
                    if (a is None) != (b is None) or (a is not None and a.shape != b.shape):
                        return f"{here}: {label} sizes differ"
                    if a is not None and not np.array_equal(a, b):
                        where = np.argwhere(a != b)[0]
                        return f"{here}: {label} differs at index {tuple(int(i) for i in where)}"
        if len(left.children) != len(right.children):
            return f"{path}/{left.type} ({', '.join(left.args)}): {len(left.children)} children against {len(right.children)}"
        for position, (a, b) in enumerate(zip(left.children, right.children)):
            found = _first_difference(a, b, f"{path}/{left.type}({', '.join(left.args)})")
            if found:
                return found
        return None
    if left != right:
        return f"{path}: {left!r} against {right!r}"
    return None


def merge(libraries, name=None):
    """One header, the templates and cells of every library; identical duplicates collapse."""
    if not libraries:
        raise LibertyError("nothing to merge")
    first = libraries[0]
    merged = Group("library", [name or first.name])
    for child in _header_children(first):
        merged.add(child)
    templates, cells = {}, {}
    for library in libraries[1:]:
        if _header_children(library) != _header_children(first):
            raise LibertyError(f"library {library.name} has another header than {first.name}")
    for library in libraries:
        for child in library.children:
            if not isinstance(child, Group):
                continue
            if child.type in TEMPLATE_TYPES:
                table, kind = templates, "template"
            elif child.type == "cell":
                table, kind = cells, "cell"
            else:
                continue
            key = (child.type, child.name)
            if key in table:
                difference = _first_difference(table[key], child, library.name)
                if difference:
                    raise LibertyError(f"duplicate {kind} {child.name} differs: {difference}")
                continue
            table[key] = child
    for child in templates.values():
        merged.add(child)
    for child in cells.values():
        merged.add(child)
    return merged
