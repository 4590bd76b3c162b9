import math

import numpy


def number_vector(data, name):
    try:
        vector = numpy.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a list of numbers: {error}") from None
    if vector.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {vector.shape}")
    if not numpy.all(numpy.isfinite(vector)):
        raise ValueError(f"{name} holds NaN or inf: {vector.tolist()}")
    return vector


def increasing_axis(index, name):
    axis = number_vector(index, name)
    if axis.size < 2:
        raise ValueError(f"{name} needs at least 2 entries, got {axis.size}")
    steps = numpy.diff(axis)
    if not numpy.all(steps > 0):
        position = int(numpy.argmin(steps > 0))
        raise ValueError(
            f"{name} is not strictly increasing at entries {position} and "
            f"{position + 1}: {axis[position]!r} then {axis[position + 1]!r}"
        )
    return axis


def number_table(values, shape, name):
    try:
        table = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a table of numbers: {error}") from None
    if table.shape != shape:
        raise ValueError(f"{name} has shape {table.shape}, the index needs {shape}")
    if not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{name} holds NaN or inf")
    return table


def _query(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is NaN or inf: {value!r}")
    return number


def _interval(axis, x):
    # last interval beyond edges
    lower = int(numpy.searchsorted(axis, x, side="right")) - 1
    lower = min(max(lower, 0), axis.size - 2)
    low = float(axis[lower])
    high = float(axis[lower + 1])
    return lower, (x - low) / (high - low)


def lookup(index_1, index_2, values, x1, x2):
    axis_1 = increasing_axis(index_1, "index_1")
    axis_2 = increasing_axis(index_2, "index_2")
    table = number_table(values, (axis_1.size, axis_2.size), "values")
    x1 = _query(x1, "x1")
    x2 = _query(x2, "x2")
    row, weight_1 = _interval(axis_1, x1)
    column, weight_2 = _interval(axis_2, x2)
    corner_00 = float(table[row, column])
    corner_01 = float(table[row, column + 1])
    corner_10 = float(table[row + 1, column])
    corner_11 = float(table[row + 1, column + 1])
    return (
        (1 - weight_1) * (1 - weight_2) * corner_00
        + weight_1 * (1 - weight_2) * corner_10
        + weight_1 * weight_2 * corner_11
        + (1 - weight_1) * weight_2 * corner_01
    )


def lookup_1d(index, values, x):
    axis = increasing_axis(index, "index")
    table = number_table(values, (axis.size,), "values")
    x = _query(x, "x")
    lower, weight = _interval(axis, x)
    return (1 - weight) * float(table[lower]) + weight * float(table[lower + 1])
