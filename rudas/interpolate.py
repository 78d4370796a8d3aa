"""NLDM table lookup the way OpenSTA does it, extrapolating from the edge intervals."""

import math


class TableError(ValueError):
    pass


def _check_index(index, axis):
    index = [float(value) for value in index]
    if not index:
        raise TableError(f"{axis} is empty")
    if not all(math.isfinite(value) for value in index):
        raise TableError(f"{axis} holds a value that is not finite: {index}")
    if any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise TableError(f"{axis} does not increase: {index}")
    return index


def _check_row(row, length, name):
    row = [float(value) for value in row]
    if len(row) != length:
        raise TableError(f"{name} has {len(row)} values for an index of {length}")
    if not all(math.isfinite(value) for value in row):
        raise TableError(f"{name} holds a value that is not finite: {row}")
    return row


def _interval(index, value):
    """Lower point of the interval used for value and its fraction across it."""
    if len(index) == 1:
        return 0, 0.0
    lower = 0
    while lower < len(index) - 2 and value >= index[lower + 1]:
        lower += 1
    return lower, (value - index[lower]) / (index[lower + 1] - index[lower])


def _check_point(value, axis):
    value = float(value)
    if not math.isfinite(value):
        raise TableError(f"lookup at {value} on {axis}")
    return value


def linear(index, values, x):
    index = _check_index(index, "index_1")
    values = _check_row(values, len(index), "values")
    i, fraction = _interval(index, _check_point(x, "index_1"))
    if len(index) == 1:
        return values[0]
    return (1 - fraction) * values[i] + fraction * values[i + 1]


def bilinear(index_1, index_2, values, x, y):
    """values[i][j] sits at (index_1[i], index_2[j])."""
    index_1 = _check_index(index_1, "index_1")
    index_2 = _check_index(index_2, "index_2")
    if len(values) != len(index_1):
        raise TableError(f"values has {len(values)} rows for an index_1 of {len(index_1)}")
    rows = [_check_row(row, len(index_2), f"row {number}") for number, row in enumerate(values)]

    i, fraction_1 = _interval(index_1, _check_point(x, "index_1"))
    j, fraction_2 = _interval(index_2, _check_point(y, "index_2"))
    next_i = min(i + 1, len(index_1) - 1)
    next_j = min(j + 1, len(index_2) - 1)
    return ((1 - fraction_1) * (1 - fraction_2) * rows[i][j]
            + fraction_1 * (1 - fraction_2) * rows[next_i][j]
            + (1 - fraction_1) * fraction_2 * rows[i][next_j]
            + fraction_1 * fraction_2 * rows[next_i][next_j])


def edge_bubble(index_1, index_2, values, centre, x, y):
    """The bilinear surface through the four corners of a 2 x 2 table plus a correction that
    vanishes on the table's edges and meets centre = (x, y, value) inside it."""
    index_1 = _check_index(index_1, "index_1")
    index_2 = _check_index(index_2, "index_2")
    if len(index_1) != 2 or len(index_2) != 2:
        raise TableError(f"the corner table is {len(index_1)} x {len(index_2)}, not 2 x 2")
    centre_x, centre_y, centre_value = (_check_point(value, "centre") for value in centre)
    x, y = _check_point(x, "index_1"), _check_point(y, "index_2")
    for value, index, axis in ((centre_x, index_1, "index_1"), (centre_y, index_2, "index_2")):
        if not index[0] < value < index[1]:
            raise TableError(f"the centre {value} is not inside {axis} {index}")
    for value, index, axis in ((x, index_1, "index_1"), (y, index_2, "index_2")):
        if not index[0] <= value <= index[1]:
            raise TableError(f"{value} is outside {axis} {index}; the surface does not extrapolate")

    def bubble(u, v):
        return (u - index_1[0]) * (index_1[1] - u) * (v - index_2[0]) * (index_2[1] - v)

    plane = bilinear(index_1, index_2, values, x, y)
    residual = centre_value - bilinear(index_1, index_2, values, centre_x, centre_y)
    return plane + residual * bubble(x, y) / bubble(centre_x, centre_y)
