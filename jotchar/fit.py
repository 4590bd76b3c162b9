import math
from dataclasses import dataclass

import numpy

from .interpolate import increasing_axis, number_table, number_vector

BUDGET = 0.00075  # ns, half of the 1.5 ps interpolation share, per axis
LOO_LIMIT = 0.001  # ns
LEVELS = 2


@dataclass
class Fitted:
    axis: int
    value: float  # the added index value, ns
    low: float
    high: float
    level: int  # 1 halves a simulated interval, 2 halves a half
    difference: float  # largest PCHIP less linear at the centre, ns


@dataclass
class Condemned:
    axis: int
    low: float
    high: float
    error: float  # worst leave-one-out error at either end, ns
    difference: float  # what the fit would have given as PCHIP less linear at the centre, ns

    @property
    def centre(self):
        return centre(self.low, self.high)


@dataclass
class AxisRefinement:
    index: list
    fitted: list
    condemned: list


@dataclass
class Refinement:
    index_1: list
    index_2: list
    values: list  # rows belong to index_1
    fitted: list
    condemned: list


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


def centre(low, high):
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise ValueError(f"an interval needs 0 < low < high, got {low!r} and {high!r}")
    return math.sqrt(low * high)


# LEAVE ONE OUT

def leave_one_out(index, values):
    axis = _index(index, "index")
    line = number_vector(values, "values")
    if line.size != axis.size:
        raise ValueError(f"index has {axis.size} entries and values has {line.size}")
    logs = numpy.log(axis)
    errors = []
    for position in range(1, axis.size - 1):
        keep = numpy.arange(axis.size) != position
        predicted = pchip(logs[keep], line[keep], logs[position])
        errors.append((position, predicted - float(line[position])))
    return errors


# REFINEMENT

def _bend(logs, lines, low, high):
    """Largest gap over the lines between PCHIP and the straight line in slew, at the centre of low..high."""
    middle = centre(low, high)
    weight = (middle - low) / (high - low)
    where = numpy.log([low, middle, high])
    worst = 0.0
    for line in lines:
        at_low, fitted, at_high = pchip(logs, line, where)
        worst = max(worst, abs(fitted - (at_low + weight * (at_high - at_low))))
    return float(worst)


def refine_axis(index, lines, axis=1, budget=BUDGET, loo_limit=LOO_LIMIT, levels=LEVELS):
    """Fitted centre points of one axis; every row of lines is a curve along it."""
    name = f"index_{axis}"
    simulated = _index(index, name)
    count = len(lines) if numpy.ndim(lines) == 2 else 0
    if count < 1:
        raise ValueError(f"lines along {name} must be a non-empty 2-D table")
    lines = number_table(lines, (count, simulated.size), f"lines along {name}")
    logs = numpy.log(simulated)

    # intervals next to a bad prediction
    worst = {}
    for line in lines:
        for position, error in leave_one_out(simulated, line):
            if abs(error) <= loo_limit:
                continue
            for lower in (position - 1, position):
                if lower not in worst or abs(error) > abs(worst[lower]):
                    worst[lower] = error
    condemned = []
    for lower in sorted(worst):
        low, high = float(simulated[lower]), float(simulated[lower + 1])
        condemned.append(Condemned(axis, low, high, worst[lower], _bend(logs, lines, low, high)))

    # halving
    fitted = []
    intervals = [(float(simulated[lower]), float(simulated[lower + 1]))
                 for lower in range(simulated.size - 1) if lower not in worst]
    for level in range(1, levels + 1):
        halves = []
        for low, high in intervals:
            difference = _bend(logs, lines, low, high)
            if difference > budget:
                middle = centre(low, high)
                fitted.append(Fitted(axis, middle, low, high, level, difference))
                halves += [(low, middle), (middle, high)]
        intervals = halves

    refined = sorted(simulated.tolist() + [entry.value for entry in fitted])
    return AxisRefinement(refined, fitted, condemned)


def refine_table(index_1, index_2, values, budget=BUDGET, loo_limit=LOO_LIMIT):
    axis_1 = _index(index_1, "index_1")
    axis_2 = _index(index_2, "index_2")
    table = number_table(values, (axis_1.size, axis_2.size), "values")
    first = refine_axis(axis_1, table.T, 1, budget, loo_limit)
    second = refine_axis(axis_2, table, 2, budget, loo_limit)
    rows = numpy.array(first.index)
    columns = numpy.array(second.index)
    simulated_rows = numpy.isin(rows, axis_1)
    simulated_columns = numpy.isin(columns, axis_2)

    # new rows along axis 1
    partial = numpy.empty((rows.size, axis_2.size))
    for column in range(axis_2.size):
        partial[:, column] = pchip(numpy.log(axis_1), table[:, column], numpy.log(rows))
    partial[simulated_rows] = table

    # new columns and crossings along axis 2
    full = numpy.empty((rows.size, columns.size))
    for row in range(rows.size):
        full[row] = pchip(numpy.log(axis_2), partial[row], numpy.log(columns))
    full[:, simulated_columns] = partial

    return Refinement(first.index, second.index, full.tolist(), first.fitted + second.fitted,
                      first.condemned + second.condemned)
