"""Table lookup as Liberty readers do it, and grid refinement where that lookup misses."""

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

    # weights along each axis
    low_1, high_1, t = _interval(index_1, x)
    low_2, high_2, u = _interval(index_2, y)
    result = ((1 - t) * (1 - u) * values[low_1, low_2] + t * (1 - u) * values[high_1, low_2]
              + (1 - t) * u * values[low_1, high_2] + t * u * values[high_1, high_2])
    return float(result) if result.ndim == 0 else result


def excess(interpolated, evaluated, share, floor):
    """The interpolation error as a fraction of what the grid may miss by, a share of the value or the floor."""
    error = np.abs(np.asarray(interpolated, dtype=float) - evaluated)
    allowed = np.maximum(share * np.abs(evaluated), floor)
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.where(error == 0, 0.0, error / allowed)


def _halfway(axis):
    return [(low + high) / 2 for low, high in zip(axis[:-1], axis[1:])]


def refine(index_1, index_2, values_at, share, floor, most):
    """Both axes, with halfway values added until the bilinear lookup meets every judged point.

    values_at(index_1 values, index_2 values) evaluates every pair of the two lists, and the last two axes
    of its array run over them. Every leading entry (arc, edge, quantity) is judged, at the halfway point of
    each interval along each axis at every value of the other axis and at the centre of each grid cell.
    """
    axes = [[float(value) for value in _axis(index, name)] for index, name in ((index_1, "index_1"), (index_2, "index_2"))]
    if min(len(axis) for axis in axes) < 2:
        raise LibertyError("each axis needs two points before the grid can be refined")
    if not share > 0 or not floor >= 0:
        raise LibertyError(f"share must be positive and floor not negative, got {share} and {floor}")
    if int(most) != most or most < 0:
        raise LibertyError(f"most must be a count, got {most}")

    known = {}
    leading = []

    def evaluate(rows, columns):
        if not rows or not columns:
            return
        result = np.asarray(values_at(list(rows), list(columns)), dtype=float)
        if result.ndim < 2 or result.shape[-2:] != (len(rows), len(columns)):
            raise LibertyError(f"values_at returned shape {result.shape} for {len(rows)} by {len(columns)} points")
        if leading and result.shape[:-2] != leading[0]:
            raise LibertyError(f"values_at changed its shape from {leading[0]} to {result.shape[:-2]}")
        leading[:] = [result.shape[:-2]]
        finite = np.all(np.isfinite(result), axis=tuple(range(result.ndim - 2)))
        if not np.all(finite):
            bad = [(rows[row], columns[column]) for row, column in zip(*np.nonzero(~finite))]
            raise LibertyError(f"values_at returned a value that is not finite at {bad}")
        for row, x in enumerate(rows):
            for column, y in enumerate(columns):
                known[x, y] = result[..., row, column]

    def worst(interpolated, point):
        return float(np.max(excess(interpolated, known[point], share, floor)))

    # rounds until nothing misses
    run_at = [[], []]
    added = 0
    while True:
        # run only the new pairs
        wanted = [sorted(axis + _halfway(axis)) for axis in axes]
        fresh = [[value for value in wanted[number] if value not in run_at[number]] for number in (0, 1)]
        evaluate(fresh[0], wanted[1])
        evaluate([value for value in wanted[0] if value not in fresh[0]], fresh[1])
        run_at = wanted

        # halfway points and centres
        middles = [_halfway(axis) for axis in axes]
        judged = ([(x, y, "along 1") for x in middles[0] for y in axes[1]]
                  + [(x, y, "along 2") for x in axes[0] for y in middles[1]]
                  + [(x, y, "centre") for x in middles[0] for y in middles[1]])
        grid = np.stack([np.stack([known[x, y] for y in axes[1]], axis=-1) for x in axes[0]], axis=-2)
        xs, ys = np.array([[x, y] for x, y, _ in judged]).T
        interpolated = np.stack([bilinear(axes[0], axes[1], table, xs, ys)
                                 for table in grid.reshape(-1, len(axes[0]), len(axes[1]))], axis=-1)
        shares = {(x, y): worst(interpolated[number].reshape(leading[0]), (x, y))
                  for number, (x, y, _) in enumerate(judged)}

        # halfway values that miss
        additions = [{x for x, y, kind in judged if kind == "along 1" and shares[x, y] > 1},
                     {y for x, y, kind in judged if kind == "along 2" and shares[x, y] > 1}]
        for x, y, kind in judged:
            if kind != "centre" or shares[x, y] <= 1 or x in additions[0] or y in additions[1]:
                continue
            # Add the halfway value that leaves the smaller miss, and judge the centre again on that line next
            # round. Either one makes the centre lookup the mean of two halfway points that are already evaluated.
            interval_1, interval_2 = middles[0].index(x), middles[1].index(y)
            along_1 = worst((known[x, axes[1][interval_2]] + known[x, axes[1][interval_2 + 1]]) / 2, (x, y))
            along_2 = worst((known[axes[0][interval_1], y] + known[axes[0][interval_1 + 1], y]) / 2, (x, y))
            if along_1 <= along_2:
                additions[0].add(x)
            else:
                additions[1].add(y)

        # done, capped or another round
        if not any(additions):
            return np.array(axes[0]), np.array(axes[1])
        if added + len(additions[0]) + len(additions[1]) > most:
            raise LibertyError(
                f"the grid needs more than {most} added points to interpolate within {share:g} or {floor:g}; "
                f"still missing at index_1 {sorted(additions[0])} and index_2 {sorted(additions[1])}")
        added += len(additions[0]) + len(additions[1])
        axes = [sorted(axis + sorted(addition)) for axis, addition in zip(axes, additions)]
