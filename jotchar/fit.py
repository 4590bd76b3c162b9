import numpy

from .interpolate import increasing_axis, number_table, number_vector


# INPUT CHECKS

def _index(index, name):
    axis = increasing_axis(index, name)
    if axis[0] <= 0:
        raise ValueError(f"{name} must be positive to be fitted in log slew, starts at {axis[0]!r}")
    return axis


# MONOTONE CUBIC

def _end_slope(step, next_step, delta, next_delta):
    slope = ((2 * step + next_step) * delta - step * next_delta) / (step + next_step)
    if numpy.sign(slope) != numpy.sign(delta):
        return 0.0
    if numpy.sign(delta) != numpy.sign(next_delta) and abs(slope) > 3 * abs(delta):
        return 3 * delta
    return slope


def _slopes(x, y):
    steps = numpy.diff(x)
    deltas = numpy.diff(y) / steps
    if x.size == 2:
        return numpy.array([deltas[0], deltas[0]])

    # weighted harmonic mean, zero at a local extremum
    left, right = deltas[:-1], deltas[1:]
    weight_left = 2 * steps[1:] + steps[:-1]
    weight_right = steps[1:] + 2 * steps[:-1]
    agree = numpy.sign(left) * numpy.sign(right) > 0
    slopes = numpy.zeros_like(y)
    with numpy.errstate(divide="ignore", invalid="ignore"):
        mean = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    slopes[1:-1] = numpy.where(agree, mean, 0.0)

    slopes[0] = _end_slope(steps[0], steps[1], deltas[0], deltas[1])
    slopes[-1] = _end_slope(steps[-1], steps[-2], deltas[-1], deltas[-2])
    return slopes


def pchip(x, y, x_new):
    x = increasing_axis(x, "x")
    y = number_vector(y, "y")
    if y.size != x.size:
        raise ValueError(f"x has {x.size} entries and y has {y.size}")
    scalar = numpy.ndim(x_new) == 0
    try:
        points = numpy.atleast_1d(numpy.asarray(x_new, dtype=float))
    except (TypeError, ValueError) as error:
        raise ValueError(f"x_new is not a number or list of numbers: {error}") from None
    if points.ndim != 1 or not numpy.all(numpy.isfinite(points)):
        raise ValueError(f"x_new must be finite numbers, got {x_new!r}")
    # Refuse extrapolation, because a fitted value must lie between simulated points.
    if points.size and (points.min() < x[0] or points.max() > x[-1]):
        raise ValueError(f"x_new runs outside {x[0]!r} to {x[-1]!r}: {points.tolist()}")

    slopes = _slopes(x, y)
    lower = numpy.clip(numpy.searchsorted(x, points, side="right") - 1, 0, x.size - 2)
    step = x[lower + 1] - x[lower]
    t = (points - x[lower]) / step
    result = (
        (2 * t**3 - 3 * t**2 + 1) * y[lower]
        + (t**3 - 2 * t**2 + t) * step * slopes[lower]
        + (-2 * t**3 + 3 * t**2) * y[lower + 1]
        + (t**3 - t**2) * step * slopes[lower + 1]
    )
    return float(result[0]) if scalar else result


# WRITTEN TABLE

def written_table(searched_1, searched_2, values, written_1, written_2):
    """The table on the written index, and the (i1, i2) positions of its fitted entries.

    Searched entries are kept as they are. Added rows are PCHIP in log slew down each searched column, and added
    columns, crossings included, are PCHIP in log slew along each row."""
    axis_1 = _index(searched_1, "searched index_1")
    axis_2 = _index(searched_2, "searched index_2")
    table = number_table(values, (axis_1.size, axis_2.size), "values")
    rows = _index(written_1, "written index_1")
    columns = _index(written_2, "written index_2")
    for axis, written, name in ((axis_1, rows, "index_1"), (axis_2, columns, "index_2")):
        missing = sorted(set(axis.tolist()) - set(written.tolist()))
        if missing:
            raise ValueError(f"the written {name} lacks the searched values {missing}")
    searched_rows = numpy.isin(rows, axis_1)
    searched_columns = numpy.isin(columns, axis_2)

    # added rows, down each searched column
    partial = numpy.empty((rows.size, axis_2.size))
    for column in range(axis_2.size):
        partial[:, column] = pchip(numpy.log(axis_1), table[:, column], numpy.log(rows))
    partial[searched_rows] = table

    # added columns and crossings, along each row
    full = numpy.empty((rows.size, columns.size))
    for row in range(rows.size):
        full[row] = pchip(numpy.log(axis_2), partial[row], numpy.log(columns))
    full[:, searched_columns] = partial

    fitted = [(i1, i2) for i1 in range(rows.size) for i2 in range(columns.size)
              if not (searched_rows[i1] and searched_columns[i2])]
    return full.tolist(), fitted
