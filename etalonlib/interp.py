import math

import numpy as np

END_TOLERANCE = 1e-9  # relative, at the first and last index value


class OutOfIndex(ValueError):
    pass


def _index(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D list of values")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite: {array.tolist()}")
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing: {array.tolist()}")
    return array


def _locate(index, x, name):
    """Interval and fraction of x along one axis, with OpenSTA's choice of
    interval (index[i] <= x < index[i + 1], the last interval at the end)."""
    if not math.isfinite(x):
        raise ValueError(f"{name} query {x!r} is not finite")
    first, last = index[0], index[-1]
    if x < first - END_TOLERANCE * abs(first) or x > last + END_TOLERANCE * abs(last):
        raise OutOfIndex(f"{name} {x:.6g} lies outside the index {first:.6g} .. {last:.6g}")
    if index.size == 1:
        return 0, 0.0

    x = min(max(x, first), last)
    lower = int(np.searchsorted(index, x, side="right")) - 1
    lower = min(max(lower, 0), index.size - 2)
    fraction = (x - index[lower]) / (index[lower + 1] - index[lower])
    return lower, fraction


def lookup(index_1, index_2, values, x1, x2):
    axis_1 = _index(index_1, "index_1")
    axis_2 = _index(index_2, "index_2")
    table = np.asarray(values, dtype=float)
    if table.shape != (axis_1.size, axis_2.size):
        raise ValueError(f"values have shape {table.shape}, index lengths give "
                         f"({axis_1.size}, {axis_2.size})")
    if not np.all(np.isfinite(table)):
        raise ValueError("values hold a value that is not finite")

    i, dx1 = _locate(axis_1, x1, "index_1")
    j, dx2 = _locate(axis_2, x2, "index_2")

    # One-point axes are constant along that axis
    i_next = i + 1 if axis_1.size > 1 else i
    j_next = j + 1 if axis_2.size > 1 else j
    y00 = table[i, j]
    y10 = table[i_next, j]
    y01 = table[i, j_next]
    y11 = table[i_next, j_next]
    return float((1 - dx1) * (1 - dx2) * y00 + dx1 * (1 - dx2) * y10
                 + dx1 * dx2 * y11 + (1 - dx1) * dx2 * y01)


def lookup_1d(index, values, x):
    axis = _index(index, "index_1")
    table = np.asarray(values, dtype=float)
    if table.shape != (axis.size,):
        raise ValueError(f"values have shape {table.shape}, index length gives ({axis.size},)")
    if not np.all(np.isfinite(table)):
        raise ValueError("values hold a value that is not finite")

    i, dx = _locate(axis, x, "index_1")
    if axis.size == 1:
        return float(table[0])
    return float((1 - dx) * table[i] + dx * table[i + 1])
