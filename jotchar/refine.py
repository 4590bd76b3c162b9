import math
from dataclasses import dataclass, field

RELATIVE_BOUND = 0.05
ABSOLUTE_BOUND = 2e-3  # ns
SHARE = 1 / 3  # of a row's bound; the other axis and the search, fit and simulator take the rest
ROUNDS = 3
ADDED = 6  # values an axis, over all rounds


class RefineError(Exception):
    pass


def bound(value):
    """The unseen-point bound at a value, in the table's unit (ns)."""
    return max(RELATIVE_BOUND * abs(value), ABSOLUTE_BOUND)


def log_centre(low, high):
    return math.sqrt(low * high)


def rounded(value):
    return float(f"{value:.3g}")


def divided(x, y):
    """The second divided difference f[x0, x1, x2]."""
    return ((y[2] - y[1]) / (x[2] - x[1]) - (y[1] - y[0]) / (x[1] - x[0])) / (x[2] - x[0])


def neighbour(index, values, interval):
    """The three points of an interval and its neighbour on the side with the larger second divided difference, as
    positions in index."""
    low, high = interval, interval + 1
    sides = []
    if low >= 1:
        sides.append((low - 1, low, high))
    if high + 1 < len(index):
        sides.append((low, high, high + 1))
    if not sides:
        raise RefineError(f"an axis of {len(index)} values has no second difference")
    return max(sides, key=lambda points: abs(divided([index[p] for p in points], [values[p] for p in points])))


@dataclass
class Estimate:
    """The estimated interpolation error of one interval on one row of the other axis, with its bound."""
    interval: int
    row: int
    error: float
    value: float

    @property
    def bound(self):
        return bound(self.value)

    @property
    def ratio(self):
        return self.error / self.bound

    @property
    def flagged(self):
        return self.ratio > SHARE


def axis_estimates(index, rows):
    """Estimates of every interval of an axis on every row, where rows[r][k] is the value at index[k]."""
    check_axis(index)
    found = []
    for row, values in enumerate(rows):
        if len(values) != len(index):
            raise RefineError(f"row {row} has {len(values)} values for an axis of {len(index)}")
        for interval in range(len(index) - 1):
            points = neighbour(index, values, interval)
            h = index[interval + 1] - index[interval]
            error = h * h / 4 * abs(divided([index[p] for p in points], [values[p] for p in points]))
            centre = log_centre(index[interval], index[interval + 1])
            share = (centre - index[interval]) / h
            value = values[interval] + share * (values[interval + 1] - values[interval])
            found.append(Estimate(interval, row, error, value))
    return found


def check_axis(index):
    if len(index) < 3:
        raise RefineError(f"an axis of {len(index)} values cannot be estimated; it needs 3 or more")
    if any(not (math.isfinite(low) and math.isfinite(high) and 0 < low < high) for low, high in zip(index, index[1:])):
        raise RefineError(f"axis {index} is not positive and strictly increasing")


def table_estimates(data, clock, values):
    """Estimates along the data axis (rows are clock values) and along the clock axis (rows are data values)."""
    if len(values) != len(data) or any(len(row) != len(clock) for row in values):
        raise RefineError(f"a table of {len(values)} rows does not fit a {len(data)} by {len(clock)} index")
    if any(value is None or not math.isfinite(value) for row in values for value in row):
        raise RefineError("a table with a hole or a non-finite value cannot be estimated")
    columns = [[values[i1][i2] for i1 in range(len(data))] for i2 in range(len(clock))]
    return {"data": axis_estimates(data, columns), "clock": axis_estimates(clock, values)}


def worst_by_interval(estimates):
    """The estimate of the largest ratio for each interval; on equal ratios the lower row."""
    worst = {}
    for one in estimates:
        if one.interval not in worst or one.ratio > worst[one.interval].ratio:
            worst[one.interval] = one
    return worst


def rank(index, interval, ratio):
    """A sort key, largest first: the ratio to two decimals, so that differences far below the search's resolution
    decide nothing, then the wider interval in log terms, then the lower slew."""
    return (round(ratio, 2), math.log(index[interval + 1] / index[interval]), -index[interval])


def flagged(index, estimates):
    """The intervals flagged on some row, largest ratio first. The first interval is among them, though it is
    never split, because its log-centre is the written index's fitted value."""
    worst = worst_by_interval(estimates)
    chosen = [one for one in worst.values() if one.flagged]
    return sorted(chosen, key=lambda one: rank(index, one.interval, one.ratio), reverse=True)


def allocation(index, estimates, room):
    """How many equal parts in log slew each interval past the first is cut into. The axis's room goes a value at a
    time to the interval whose ratio, divided by the square of its parts, is largest, because the estimate goes
    with the square of the width; it stops once none is above the share or the room is spent."""
    worst = worst_by_interval(estimates)
    parts = {interval: 1 for interval in worst if interval >= 1}
    for _ in range(max(room, 0)):
        if not parts:
            break
        interval = max(parts, key=lambda k: rank(index, k, worst[k].ratio / parts[k] ** 2))
        if worst[interval].ratio / parts[interval] ** 2 <= SHARE:
            break
        parts[interval] += 1
    return {interval: count for interval, count in parts.items() if count > 1}


def split_values(index, estimates, room):
    """The new values of an axis in index order: each cut interval's inner points, equal in log slew."""
    new = []
    for interval, count in allocation(index, estimates, room).items():
        low, high = index[interval], index[interval + 1]
        new += [rounded(low * (high / low) ** (step / count)) for step in range(1, count)]
    new.sort()
    for value in new:
        if any(math.isclose(value, old, rel_tol=1e-9) for old in index) or new.count(value) > 1:
            raise RefineError(f"the split at {value:g} ns falls on an index value; the axis {index} is too dense")
    return new


@dataclass
class Step:
    """What the rule asks of a table after a round: the new values of each axis, none when it is done."""
    data: list = field(default_factory=list)
    clock: list = field(default_factory=list)

    @property
    def done(self):
        return not self.data and not self.clock


def next_step(base, data, clock, values, rounds_done):
    """The values that the next round adds, after rounds_done rounds beyond the base grid."""
    if rounds_done >= ROUNDS:
        return Step()
    estimates = table_estimates(data, clock, values)
    room = {axis: ADDED - sum(1 for value in index if not any(math.isclose(value, one) for one in base))
            for axis, index in (("data", data), ("clock", clock))}
    return Step(split_values(data, estimates["data"], room["data"]), split_values(clock, estimates["clock"], room["clock"]))


def at_cap(data, clock, values):
    """The intervals of each axis that the rule still flags once it has stopped, as estimates."""
    estimates = table_estimates(data, clock, values)
    return {"data": flagged(data, estimates["data"]), "clock": flagged(clock, estimates["clock"])}


def around(index, interval):
    """The positions of the points that predict a value inside an interval: both its ends and a neighbour on each
    side where the axis has them (a cubic), else the one neighbour there is (a quadratic)."""
    low, high = interval, interval + 1
    if len(index) < 3:
        raise RefineError(f"an axis of {len(index)} values cannot predict")
    return tuple(range(max(low - 1, 0), min(high + 1, len(index) - 1) + 1))


def weights(index, positions, x):
    """Weights of the values at positions that give the polynomial through them at x (Lagrange form)."""
    points = [index[p] for p in positions]
    found = []
    for k, xk in enumerate(points):
        weight = 1.0
        for m, xm in enumerate(points):
            if m != k:
                weight *= (x - xm) / (xk - xm)
        found.append(weight)
    return found
