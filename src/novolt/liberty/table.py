"""Table lookup as Liberty readers do it, and axis refinement where that lookup misses."""

import numpy as np

from novolt.liberty.model import LibertyError


def _axis(index, what):
    index = np.asarray(index, dtype=float)
    if index.ndim != 1 or index.size == 0:
        raise LibertyError(f"{what} must be a non-empty 1-D axis, got shape {index.shape}")
    if not np.all(np.isfinite(index)):
        raise LibertyError(f"{what} holds a value that is not finite: {index}")
    if np.any(np.diff(index) <= 0):
        raise LibertyError(f"{what} is not strictly increasing: {index}")
    return index


def _interval(index, x):
    """Lower and upper neighbour and the fraction between them, extrapolating from the end intervals."""
    if index.size == 1:
        zero = np.zeros(np.shape(x), dtype=int)
        return zero, zero, np.zeros(np.shape(x))
    lower = np.clip(np.searchsorted(index, x, side="right") - 1, 0, index.size - 2)
    fraction = (x - index[lower]) / (index[lower + 1] - index[lower])
    return lower, lower + 1, fraction


def bilinear(index_1, index_2, values, x, y):
    """Value of a 2-D table at (x, y): linear in each axis, extrapolated linearly past the ends."""
    index_1 = _axis(index_1, "index_1")
    index_2 = _axis(index_2, "index_2")
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise LibertyError(f"table of shape {values.shape} does not match its indices ({index_1.size}, {index_2.size})")
    if not np.all(np.isfinite(values)):
        raise LibertyError("table holds a value that is not finite")
    x, y = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(y, dtype=float))
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise LibertyError(f"lookup point ({x}, {y}) is not finite")

    low_1, high_1, t = _interval(index_1, x)
    low_2, high_2, u = _interval(index_2, y)
    result = ((1 - t) * (1 - u) * values[low_1, low_2] + t * (1 - u) * values[high_1, low_2]
              + (1 - t) * u * values[low_1, high_2] + t * u * values[high_1, high_2])
    return float(result) if result.ndim == 0 else result


def refine(index, values_at, bound, most):
    """The axis with a midpoint added wherever linear interpolation misses by more than bound, relative.

    values_at takes a list of axis values and returns an array whose first axis runs over them; every
    other entry (loads, arcs, edges) is judged, and the worst one decides. Raises if more than most
    points would be needed.
    """
    index = _axis(index, "axis to refine")
    if index.size < 2:
        raise LibertyError("an axis needs two points before it can be refined")
    if not bound > 0:
        raise LibertyError(f"bound must be positive, got {bound}")
    if int(most) != most or most < 0:
        raise LibertyError(f"most must be a count, got {most}")

    known = {}
    shape = []

    def evaluate(points):
        result = np.asarray(values_at(list(points)), dtype=float)
        if result.ndim == 0 or result.shape[0] != len(points):
            raise LibertyError(f"values_at returned shape {result.shape} for {len(points)} points")
        if shape and result.shape[1:] != shape[0]:
            raise LibertyError(f"values_at changed its shape from {shape[0]} to {result.shape[1:]}")
        shape[:] = [result.shape[1:]]
        if not np.all(np.isfinite(result)):
            bad = [points[row] for row in range(len(points)) if not np.all(np.isfinite(result[row]))]
            raise LibertyError(f"values_at returned a value that is not finite at {bad}")
        for point, row in zip(points, result):
            known[point] = row

    axis = [float(value) for value in index]
    pending = list(zip(axis[:-1], axis[1:]))
    evaluate(axis + [(low + high) / 2 for low, high in pending])
    added = 0
    while pending:
        missed = []
        for low, high in pending:
            middle = (low + high) / 2
            evaluated = known[middle]
            interpolated = (known[low] + known[high]) / 2
            if np.any(np.abs(interpolated - evaluated) > bound * np.abs(evaluated)):
                missed.append((low, middle, high))
        if added + len(missed) > most:
            raise LibertyError(
                f"axis {axis} needs more than {most} added points to interpolate within {bound:g}; "
                f"still missing in {[(low, high) for low, _, high in missed]}")
        added += len(missed)
        axis.extend(middle for _, middle, _ in missed)
        pending = [pair for low, middle, high in missed for pair in ((low, middle), (middle, high))]
        if pending:
            evaluate([(low + high) / 2 for low, high in pending])
    return np.array(sorted(axis))
