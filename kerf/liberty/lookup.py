# --------------------------------------------------------------------------
# lookup.py  table look-up, bilinear inside and linear outside
# --------------------------------------------------------------------------
import bisect


class TableError(Exception):
    pass


def _interval(axis, value, name):
    if len(axis) < 2:
        raise TableError(f"{name} has {len(axis)} values; a look-up needs two or more")
    if any(b <= a for a, b in zip(axis, axis[1:])):
        raise TableError(f"{name} does not rise: {axis}")
    # outside the index the first or last interval extrapolates
    return min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)


def lookup(index_1, index_2, values, x, y):
    """Value of a two-axis table at (x, y), as OpenSTA reads it."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise TableError(f"values are {len(values)} by {len(values[0]) if values else 0} "
                         f"for an index of {len(index_1)} by {len(index_2)}")
    i = _interval(index_1, x, "index_1")
    j = _interval(index_2, y, "index_2")
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])
