"""Device sweeps, and the Norton and charge tables of one fin that ELogic looks up."""

import math

import numpy as np
from numba import njit

from novolt.kit import DEVICE_MODELS
from novolt.spice.session import header

SWEEP_START, SWEEP_STOP, SWEEP_STEP = -1.0, 1.0, 0.005
QUANTITIES = ("ids", "qg", "qd", "qs")
# layers of a table's grid
LAYERS = ("ids", "gds", "gm", "qg", "qd", "qs")
MODELS = ("small-signal", "origin")


class TableError(Exception):
    pass


def device_deck(kit, flavour, polarity, corner="tt", temperature=25.0, nfin=1, body=0.0):
    model = f"{'n' if polarity == 'n' else 'p'}mos_{DEVICE_MODELS[flavour]}"
    return header(kit, corner, temperature) + (
        f"vds d 0 0\nvgs g 0 0\nvbs b 0 {body:g}\n"
        f"n1 d g 0 b {model} l=2e-08 nfin={nfin}\n"
    )


def sweep(session, kit, flavour, polarity, cache=None, corner="tt", temperature=25.0):
    """One 2-D DC sweep of a single one-fin device over Vgs and Vds, with its current and terminal charges."""
    deck = device_deck(kit, flavour, polarity, corner, temperature)
    points = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
    commands = [f"dc vds {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g} vgs {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}"]
    # Take the drain current from the Vds source, since the model's own ids is the channel current in its forward
    # orientation whatever the sign of Vds. The terminal charges are the physical ones.
    save = ["i(vds)", "@n1[qg]", "@n1[qd]", "@n1[qs]"]
    vectors = cache.run(session, deck, commands, save) if cache else session.run(deck, commands, save)
    arrays = {}
    for name, vector in zip(QUANTITIES, save):
        values = np.asarray(vectors[vector], dtype=np.float64)
        if values.size != points * points:
            raise TableError(f"the {flavour} {polarity}mos sweep gave {values.size} points of {name}, not {points * points}")
        # rows are Vgs, columns Vds
        arrays[name] = values.reshape(points, points)
    arrays["ids"] = -arrays["ids"]
    return DeviceTable(flavour, polarity, arrays)


class DeviceTable:
    """Current and terminal charges of one fin on the 5 mV grid, indexed [Vgs, Vds]."""

    def __init__(self, flavour, polarity, arrays):
        self.flavour, self.polarity = flavour, polarity
        self.points = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
        for name in QUANTITIES:
            if arrays[name].shape != (self.points, self.points) or not np.isfinite(arrays[name]).all():
                raise TableError(f"the {name} table of {flavour} {polarity}mos is damaged")

        # One grid holds every layer that a lookup reads, and the arrays are views of it.
        self.grid = np.empty((len(LAYERS), self.points, self.points))
        for name in QUANTITIES:
            self.grid[LAYERS.index(name)] = arrays[name]
        self.grid[LAYERS.index("gds")] = np.gradient(self.grid[0], SWEEP_STEP, axis=1)
        self.grid[LAYERS.index("gm")] = np.gradient(self.grid[0], SWEEP_STEP, axis=0)
        self.arrays = {name: self.grid[LAYERS.index(name)] for name in QUANTITIES}
        self.conductance = self.grid[LAYERS.index("gds")]
        self.transconductance = self.grid[LAYERS.index("gm")]

    def outside(self, vgs, vds):
        return TableError(
            f"{self.flavour} {self.polarity}mos looked up at Vgs {vgs:.4f} V, Vds {vds:.4f} V, "
            f"outside the swept {SWEEP_START:g} to {SWEEP_STOP:g} V")


@njit(cache=True, inline="always")
def corner(grid, vgs, vds):
    """(inside, i, j, u, w): the lower corner of the grid cell that holds the point and the weights in it; inside
    is False off the sweep."""
    last = grid.shape[1] - 1
    x = (vgs - SWEEP_START) / SWEEP_STEP
    y = (vds - SWEEP_START) / SWEEP_STEP
    if not (-1e-6 <= x <= last + 1e-6 and -1e-6 <= y <= last + 1e-6):
        return False, 0, 0, 0.0, 0.0
    i = max(min(int(math.floor(x + 1e-9)), last - 1), 0)
    j = max(min(int(math.floor(y + 1e-9)), last - 1), 0)
    u, w = x - i, y - j
    if abs(u) < 1e-6:
        u = 0.0
    if abs(w) < 1e-6:
        w = 0.0
    return True, i, j, u, w


@njit(cache=True, inline="always")
def bilinear(grid, layer, i, j, u, w):
    low = grid[layer, i, j] + (grid[layer, i, j + 1] - grid[layer, i, j]) * w
    high = grid[layer, i + 1, j] + (grid[layer, i + 1, j + 1] - grid[layer, i + 1, j]) * w
    return low + (high - low) * u


@njit(cache=True, inline="always")
def interpolate(grid, vgs, vds):
    """(inside, ids, gds, gm, qg, qd, qs) per fin, bilinear on the 5 mV grid."""
    inside, i, j, u, w = corner(grid, vgs, vds)
    return (inside, bilinear(grid, 0, i, j, u, w), bilinear(grid, 1, i, j, u, w), bilinear(grid, 2, i, j, u, w),
            bilinear(grid, 3, i, j, u, w), bilinear(grid, 4, i, j, u, w), bilinear(grid, 5, i, j, u, w))


@njit(cache=True, inline="always")
def charges(grid, vgs, vds):
    """(inside, qg, qd, qs) per fin."""
    inside, i, j, u, w = corner(grid, vgs, vds)
    return inside, bilinear(grid, 3, i, j, u, w), bilinear(grid, 4, i, j, u, w), bilinear(grid, 5, i, j, u, w)


@njit(cache=True, inline="always")
def terminals(grid, model, vgs, vds, nfin):
    """(inside, G at the drain, G at the source, I), with I the Norton current of the drain-source port.

    In the small-signal model (model 0) a source terminal moves Vgs and Vds together, so its conductance is
    gm + gds. The line through the origin (model 1) has the one chord Id / Vds at both terminals.
    """
    inside, i, j, u, w = corner(grid, vgs, vds)
    ids, slope = bilinear(grid, 0, i, j, u, w), bilinear(grid, 1, i, j, u, w)
    if model == 0:
        return inside, nfin * slope, nfin * (slope + bilinear(grid, 2, i, j, u, w)), nfin * (ids - slope * vds)
    chord = slope if abs(vds) < 1e-9 else ids / vds
    return inside, nfin * chord, nfin * chord, 0.0


class NortonTable:
    """Norton pairs and charges of a device of nfin fins, looked up at voltage differences."""

    def __init__(self, table, model="small-signal"):
        if model not in MODELS:
            raise TableError(f"model {model!r} is none of {', '.join(MODELS)}")
        self.table, self.model = table, model
        self.code = MODELS.index(model)
        self.grid = table.grid
        self.points = table.points

    def _interpolate(self, vgs, vds):
        inside, *found = interpolate(self.grid, float(vgs), float(vds))
        if not inside:
            raise self.table.outside(vgs, vds)
        return found

    def current(self, vgs, vds, nfin=1):
        return nfin * self._interpolate(vgs, vds)[0]

    def norton(self, vgs, vds, nfin=1):
        """(G, I) of the drain-source port, so that the drain current is G * Vds + I."""
        return self.terminals(vgs, vds, nfin)[::2]

    def terminals(self, vgs, vds, nfin=1):
        """(G at the drain, G at the source, I), with I the Norton current of the drain-source port."""
        inside, *found = terminals(self.grid, self.code, float(vgs), float(vds), float(nfin))
        if not inside:
            raise self.table.outside(vgs, vds)
        return tuple(found)

    def charges(self, vgs, vds, nfin=1):
        _, _, _, qg, qd, qs = self._interpolate(vgs, vds)
        return nfin * qg, nfin * qd, nfin * qs


def load_tables(session, kit, flavour, cache=None, corner="tt"):
    """The n and p tables of a flavour; with a cache, each sweep runs once."""
    return {polarity: sweep(session, kit, flavour, polarity, cache, corner) for polarity in ("n", "p")}
