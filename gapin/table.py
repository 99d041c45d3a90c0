# ---------------------------------------------------------------------------
# table.py: NLDM grids, interpolation and refinement
# ---------------------------------------------------------------------------

import math

import numpy


HOLDOUT_SEED     = 20261219
AXIS_LIMIT       = 16
HOLDOUT_LOW      = 0.2
HOLDOUT_HIGH     = 0.8


# --- Axes ------------------------------------------------------------------

def _axis(values, name):
    axis = numpy.array(values, dtype=float)
    if axis.ndim != 1 or axis.size < 2:
        raise ValueError(f"{name} must be a 1-D axis of at least 2 points")
    if not numpy.all(numpy.isfinite(axis)):
        raise ValueError(f"{name} holds a value that is not finite")
    if not numpy.all(numpy.diff(axis) > 0.0):
        raise ValueError(f"{name} is not strictly increasing")
    axis.setflags(write=False)
    return axis


def geometric_axis(first, last, count):
    if not (math.isfinite(first) and math.isfinite(last)):
        raise ValueError("axis ends must be finite")
    if first <= 0.0:
        raise ValueError(f"axis start {first} is not positive")
    if last <= first:
        raise ValueError(f"axis end {last} is not above start {first}")
    if count < 2:
        raise ValueError(f"axis needs at least 2 points, got {count}")

    axis = numpy.geomspace(first, last, int(count))
    axis[0] = first
    axis[-1] = last
    return axis


def midpoints(axis):
    axis = _axis(axis, "axis")
    if axis[0] <= 0.0:
        raise ValueError("geometric midpoints need a positive axis")
    return numpy.sqrt(axis[:-1] * axis[1:])


def _interval(axis, value):
    # Points off the axis take the edge interval, as OpenSTA's findValueIndex
    # does, so they extrapolate linearly.
    last = axis.size - 1
    if value <= axis[0]:
        return 0
    if value >= axis[last]:
        return last - 1
    return int(numpy.searchsorted(axis, value, side="right")) - 1


# --- Table -----------------------------------------------------------------

class Table:
    def __init__(self, index_1, index_2, values):
        self.index_1 = _axis(index_1, "index_1")
        self.index_2 = None if index_2 is None else _axis(index_2, "index_2")

        values = numpy.array(values, dtype=float)
        if self.index_2 is None:
            shape = (self.index_1.size,)
        else:
            shape = (self.index_1.size, self.index_2.size)
        if values.shape != shape:
            raise ValueError(f"values have shape {values.shape}, axes need {shape}")
        if not numpy.all(numpy.isfinite(values)):
            raise ValueError("values hold a number that is not finite")
        values.setflags(write=False)
        self.values = values

    def lookup(self, x, y=None):
        # OpenSTA keeps axes and values as 32-bit floats, so its result can
        # differ from this one in the seventh significant digit.
        if not math.isfinite(x):
            raise ValueError(f"lookup at a slew that is not finite: {x}")

        i = _interval(self.index_1, x)
        x_low, x_high = self.index_1[i], self.index_1[i + 1]
        dx1 = (x - x_low) / (x_high - x_low)

        if self.index_2 is None:
            if y is not None:
                raise ValueError("a one-axis table takes no load")
            return float((1.0 - dx1) * self.values[i] + dx1 * self.values[i + 1])

        if y is None or not math.isfinite(y):
            raise ValueError(f"lookup in a two-axis table needs a finite load, got {y}")

        j = _interval(self.index_2, y)
        y_low, y_high = self.index_2[j], self.index_2[j + 1]
        dx2 = (y - y_low) / (y_high - y_low)

        v00 = self.values[i, j]
        v10 = self.values[i + 1, j]
        v11 = self.values[i + 1, j + 1]
        v01 = self.values[i, j + 1]
        return float((1.0 - dx1) * (1.0 - dx2) * v00
                     + dx1 * (1.0 - dx2) * v10
                     + dx1 * dx2 * v11
                     + (1.0 - dx1) * dx2 * v01)


# --- Midpoint judgement ----------------------------------------------------

def midpoint_errors(table, mid_values, tolerance_pct, tolerance_abs):
    """Signed error of the table against simulation at every midpoint.

    Errors are in percent of the simulated value. A point is missed only
    when it is off by more than both bounds.
    """
    simulated = numpy.array(mid_values, dtype=float)
    mid_1 = midpoints(table.index_1)
    if table.index_2 is None:
        shape = (mid_1.size,)
        looked_up = numpy.array([table.lookup(x) for x in mid_1])
    else:
        mid_2 = midpoints(table.index_2)
        shape = (mid_1.size, mid_2.size)
        looked_up = numpy.array([[table.lookup(x, y) for y in mid_2] for x in mid_1])
    if simulated.shape != shape:
        raise ValueError(f"midpoint values have shape {simulated.shape}, table needs {shape}")

    # A NaN compares false against any bound and would pass as a hit, so
    # a failed measurement is refused here.
    if not numpy.all(numpy.isfinite(simulated)):
        raise ValueError("a midpoint value is not finite")

    difference = looked_up - simulated
    magnitude = numpy.abs(simulated)
    bound = numpy.maximum(tolerance_pct * magnitude / 100.0, tolerance_abs)
    missed = numpy.abs(difference) > bound

    with numpy.errstate(divide="ignore", invalid="ignore"):
        errors = 100.0 * difference / magnitude
    errors[difference == 0.0] = 0.0
    return errors, missed


# --- Refinement ------------------------------------------------------------

def _insertions(axis, counts, limit):
    room = limit - axis.size
    if room < 0:
        raise ValueError(f"axis of {axis.size} points is past the limit of {limit}")

    wanted = [index for index in range(counts.size) if counts[index] > 0]
    wanted.sort(key=lambda index: (-counts[index], index))
    chosen = sorted(wanted[:room])

    inserted = numpy.sqrt(axis[chosen] * axis[[index + 1 for index in chosen]])
    return numpy.sort(numpy.concatenate([axis, inserted])), inserted


def refine(index_1, index_2, missed, limit=AXIS_LIMIT):
    axis_1 = _axis(index_1, "index_1")
    missed = numpy.array(missed, dtype=bool)

    if index_2 is None:
        if missed.shape != (axis_1.size - 1,):
            raise ValueError(f"missed has shape {missed.shape}, axis needs {(axis_1.size - 1,)}")
        new_1, inserted_1 = _insertions(axis_1, missed.astype(int), limit)
        return new_1, None, inserted_1, numpy.empty(0)

    axis_2 = _axis(index_2, "index_2")
    shape = (axis_1.size - 1, axis_2.size - 1)
    if missed.shape != shape:
        raise ValueError(f"missed has shape {missed.shape}, axes need {shape}")

    new_1, inserted_1 = _insertions(axis_1, missed.sum(axis=1), limit)
    new_2, inserted_2 = _insertions(axis_2, missed.sum(axis=0), limit)
    return new_1, new_2, inserted_1, inserted_2


# --- Hold-out points -------------------------------------------------------

def _inside(axis, intervals, fractions):
    low = axis[intervals]
    high = axis[intervals + 1]
    return low * (high / low) ** fractions


def holdout_points(index_1, index_2, count, seed=HOLDOUT_SEED):
    axis_1 = _axis(index_1, "index_1")
    axis_2 = None if index_2 is None else _axis(index_2, "index_2")
    if axis_1[0] <= 0.0 or (axis_2 is not None and axis_2[0] <= 0.0):
        raise ValueError("hold-out points need positive axes")
    if count < 1:
        raise ValueError(f"hold-out count must be at least 1, got {count}")

    # draw order is fixed so a seed always gives the same points
    generator = numpy.random.default_rng(seed)
    intervals_1 = generator.integers(0, axis_1.size - 1, size=count)
    intervals_2 = generator.integers(0, 1 if axis_2 is None else axis_2.size - 1, size=count)
    fractions = generator.uniform(HOLDOUT_LOW, HOLDOUT_HIGH, size=(count, 2))

    # first point in the last interval
    intervals_1[0] = axis_1.size - 2
    xs = _inside(axis_1, intervals_1, fractions[:, 0])
    if axis_2 is None:
        return [(float(x), None) for x in xs]

    intervals_2[0] = axis_2.size - 2
    ys = _inside(axis_2, intervals_2, fractions[:, 1])
    return [(float(x), float(y)) for x, y in zip(xs, ys)]


# --- Ranges ----------------------------------------------------------------

def range_of(values):
    values = [float(value) for value in values]
    if not values:
        raise ValueError("range of an empty list")
    if any(math.isnan(value) for value in values):
        raise ValueError("range over a NaN")
    return min(values), max(values)
