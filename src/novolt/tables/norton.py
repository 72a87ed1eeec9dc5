"""Device sweeps, and the Norton and charge tables of one fin that ELogic looks up."""

import math

import numpy as np

from novolt.kit import DEVICE_MODELS
from novolt.spice.session import header

SWEEP_START, SWEEP_STOP, SWEEP_STEP = -1.0, 1.0, 0.005
QUANTITIES = ("ids", "qg", "qd", "qs")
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
    vectors = {**vectors, "@n1[ids]": -np.asarray(vectors["i(vds)"])}
    arrays = {}
    for name in QUANTITIES:
        values = np.asarray(vectors[f"@n1[{name}]"], dtype=np.float64)
        if values.size != points * points:
            raise TableError(f"the {flavour} {polarity}mos sweep gave {values.size} points of {name}, not {points * points}")
        # rows are Vgs, columns Vds
        arrays[name] = values.reshape(points, points)
    return DeviceTable(flavour, polarity, arrays)


class DeviceTable:
    """Current and terminal charges of one fin on the 5 mV grid, indexed [Vgs, Vds]."""

    def __init__(self, flavour, polarity, arrays):
        self.flavour, self.polarity = flavour, polarity
        self.points = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP) + 1
        for name in QUANTITIES:
            if arrays[name].shape != (self.points, self.points) or not np.isfinite(arrays[name]).all():
                raise TableError(f"the {name} table of {flavour} {polarity}mos is damaged")
        self.arrays = arrays
        self.conductance = np.gradient(arrays["ids"], SWEEP_STEP, axis=1)
        self.transconductance = np.gradient(arrays["ids"], SWEEP_STEP, axis=0)


class NortonTable:
    """Norton pairs and charges of a device of nfin fins, looked up at voltage differences."""

    def __init__(self, table, model="small-signal"):
        if model not in MODELS:
            raise TableError(f"model {model!r} is none of {', '.join(MODELS)}")
        self.table, self.model = table, model
        self.flat = {name: table.arrays[name].ravel().tolist() for name in QUANTITIES}
        self.flat["g"] = table.conductance.ravel().tolist()
        self.flat["gm"] = table.transconductance.ravel().tolist()
        self.points = table.points
        self.memory = {}

    def _interpolate(self, vgs, vds):
        """(ids, gds, gm, qg, qd, qs) per fin, bilinear on the 5 mV grid."""
        where = (round(vgs * 1e7), round(vds * 1e7))
        found = self.memory.get(where)
        if found is not None:
            return found
        x = (vgs - SWEEP_START) / SWEEP_STEP
        y = (vds - SWEEP_START) / SWEEP_STEP
        last = self.points - 1
        if not (-1e-6 <= x <= last + 1e-6 and -1e-6 <= y <= last + 1e-6):
            raise TableError(
                f"{self.table.flavour} {self.table.polarity}mos looked up at Vgs {vgs:.4f} V, Vds {vds:.4f} V, "
                f"outside the swept {SWEEP_START:g} to {SWEEP_STOP:g} V")

        # lower corner and weights
        i, j = min(int(math.floor(x + 1e-9)), last - 1), min(int(math.floor(y + 1e-9)), last - 1)
        i, j = max(i, 0), max(j, 0)
        u, w = x - i, y - j
        if abs(u) < 1e-6:
            u = 0.0
        if abs(w) < 1e-6:
            w = 0.0

        # bilinear in each quantity
        at = i * self.points + j
        values = []
        for name in ("ids", "g", "gm", "qg", "qd", "qs"):
            data = self.flat[name]
            if u == 0.0 and w == 0.0:
                values.append(data[at])
                continue
            low = data[at] + (data[at + 1] - data[at]) * w
            high = data[at + self.points] + (data[at + self.points + 1] - data[at + self.points]) * w
            values.append(low + (high - low) * u)
        found = tuple(values)
        if len(self.memory) > 200_000:
            self.memory.clear()
        self.memory[where] = found
        return found

    def current(self, vgs, vds, nfin=1):
        return nfin * self._interpolate(vgs, vds)[0]

    def norton(self, vgs, vds, nfin=1):
        """(G, I) of the drain-source port, so that the drain current is G * Vds + I."""
        return self.terminals(vgs, vds, nfin)[::2]

    def terminals(self, vgs, vds, nfin=1):
        """(G at the drain, G at the source, I), with I the Norton current of the drain-source port.

        In the small-signal model a source terminal moves Vgs and Vds together, so its conductance is
        gm + gds. The line through the origin has the one chord Id / Vds at both terminals.
        """
        ids, slope, transconductance = self._interpolate(vgs, vds)[:3]
        if self.model == "small-signal":
            return nfin * slope, nfin * (slope + transconductance), nfin * (ids - slope * vds)
        chord = slope if abs(vds) < 1e-9 else ids / vds
        return nfin * chord, nfin * chord, 0.0

    def charges(self, vgs, vds, nfin=1):
        _, _, _, qg, qd, qs = self._interpolate(vgs, vds)
        return nfin * qg, nfin * qd, nfin * qs


def load_tables(session, kit, flavour, cache=None, corner="tt"):
    """The n and p tables of a flavour; with a cache, each sweep runs once."""
    return {polarity: sweep(session, kit, flavour, polarity, cache, corner) for polarity in ("n", "p")}
