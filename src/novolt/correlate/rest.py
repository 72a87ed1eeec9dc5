"""ELogic's rest states against ngspice's operating point of the kit netlist, node by node."""

import dataclasses
import itertools
import math
from pathlib import Path

from novolt.netlist import logic
from novolt.netlist import stages as tracing
from novolt.netlist.reader import read_cell
from novolt.spice import direct

LIMIT_V = 5e-3


class RestError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Node:
    """One merged node in one vector. ngspice is the kit node merged into it that lies farthest from ours, and spread
    is how far apart its kit nodes lie in ngspice."""

    cell: str
    vector: str
    node: str
    driven: bool
    ours: float
    ngspice: float
    spread: float

    @property
    def difference(self):
        return self.ours - self.ngspice

    @property
    def past(self):
        return abs(self.difference) > LIMIT_V

    @property
    def miss(self):
        return self.driven and self.past


def kit_nodes(merged, flat):
    """The kit nodes of flat (every resistor kept) that the reader merged into each node of merged."""
    neighbours = {name: [] for name in flat.nodes}
    for first, second, _ in flat.resistors:
        neighbours[first].append(second)
        neighbours[second].append(first)
    names = set(merged.nodes)
    found, seen = {}, set()
    for start in flat.nodes:
        if start in seen:
            continue
        group, stack = [start], [start]
        seen.add(start)
        while stack:
            for other in neighbours[stack.pop()]:
                if other not in seen:
                    seen.add(other)
                    group.append(other)
                    stack.append(other)
        named = [name for name in group if name in names]
        if len(named) != 1:
            raise RestError(f"{merged.name}: the kit nodes {', '.join(group[:6])} merge into {len(named)} reader "
                            "nodes, not one")
        found[named[0]] = tuple(group)
    missing = sorted(names - set(found))
    if missing:
        raise RestError(f"{merged.name}: no kit node merges into {', '.join(missing)}")
    return found


def stage_drive(circuit, stage, values):
    """Each node of the stage, True where switch-level evaluation through the stage's own inputs gives it 0 or 1."""
    own = tracing.stage_circuit(circuit, stage)
    vector = {}
    for name in own.inputs:
        if values.get(name) not in (0, 1):
            raise RestError(f"{circuit.name}: the stage input {name} is {values.get(name)!r}, not 0 or 1")
        vector[name] = values[name]
    found = logic.node_values(own, vector)
    return {node: found[node] in (0, 1) for node in stage.nodes}


def compare(cell, vector, ours, theirs, members, drive):
    """One row for each node of drive (True where driven), from our rest volts and ngspice's volts by kit node."""
    rows = []
    for node, driven in drive.items():
        if node not in ours or not isinstance(ours[node], (int, float)) or not math.isfinite(ours[node]):
            raise RestError(f"{cell} at {vector}: the rest gives {node} as {ours.get(node)!r}, not a finite volt")
        if node not in members:
            raise RestError(f"{cell}: {node} has no kit nodes")
        missing = [name for name in members[node] if name not in theirs]
        if missing:
            raise RestError(f"{cell} at {vector}: ngspice reported no value for {', '.join(missing)} of {node}")
        volts = [theirs[name] for name in members[node]]
        farthest = max(volts, key=lambda value: abs(ours[node] - value))
        rows.append(Node(cell, vector, node, driven, ours[node], farthest, max(volts) - min(volts)))
    return rows


def worst(rows, measure=lambda row: abs(row.difference)):
    """The row with the greatest measure, or None when there are no rows."""
    return max(rows, key=measure, default=None)


def _text(levels, forced):
    words = [f"{name}={level}" for name, level in levels.items()]
    words += [f"{name}={level} forced" for name, level in forced.items()]
    return " ".join(words)


def cell_rows(session, timer, cell, folder, cache=None):
    """Rows for every stage node of the cell in every input vector, and for every vector with each stage input that
    a driven arc starts from (FAx1 CON) forced to 0 and to 1 on the stages it feeds."""
    kit = session.kit
    path = kit.netlist(cell.rsplit("_", 1)[-1])
    circuit = read_cell(path, cell)
    # Keep every resistor, so that each kit node keeps its own name.
    members = kit_nodes(circuit, read_cell(path, cell, keep_above_ohms=-math.inf))
    traced = tracing.stages(circuit)
    forced_nodes = sorted({arc.related for arc, _ in tracing.driven_arcs(circuit)})

    rows = []
    for vector in itertools.product((0, 1), repeat=len(circuit.inputs)):
        levels = dict(zip(circuit.inputs, vector))
        values = logic.node_values(circuit, levels)

        # plain vector, then each forced node at both levels
        cases = [({}, traced, ())]
        for name in forced_nodes:
            (own,) = [stage for stage in traced if name in stage.nodes]
            fed = [stage for stage in traced if name in stage.inputs]
            cases += [({name: level}, fed, own.devices) for level in (0, 1)]
        for forced, compared, removed in cases:
            ours = timer.rest(levels, forced)
            theirs = direct.operating_point(session, cell, levels, folder, cache, forced, removed)
            drive = {}
            for stage in compared:
                drive.update(stage_drive(circuit, stage, {**values, **forced}))
            rows += compare(cell, _text(levels, forced), ours, theirs, members, drive)
    return rows


def _millivolts(row):
    return "" if row is None else f"{row.difference / 1e-3:+.3f}"


def _listed(rows):
    lines = ["| Cell | Vector | Node | Ours (V) | ngspice (V) | Difference (mV) |", "|---|---|---|---|---|---|"]
    lines += [f"| {row.cell} | {row.vector} | {row.node} | {row.ours:.6f} | {row.ngspice:.6f} | {_millivolts(row)} |"
              for row in rows]
    return lines


def write_report(rows, path):
    """The count of nodes compared, a line per cell, and every node past LIMIT_V, driven and floating apart."""
    if not rows:
        raise RestError("no node was compared, so there is nothing to report")
    driven = [row for row in rows if row.driven]
    floating = [row for row in rows if not row.driven]
    limit_mv = LIMIT_V / 1e-3
    lines = [
        "# Rest states against ngspice",
        "",
        f"We compared {len(rows)} nodes of ELogic's rest states with ngspice's operating point of the kit netlist, "
        f"{len(driven)} driven and {len(floating)} floating, over every input vector of each cell and, where a "
        f"stage input starts an arc of its own (FAx1 CON), with it forced to 0 and 1 on the stages it feeds. A driven "
        f"node must lie within {limit_mv:g} mV of every kit node merged into it. A floating node is held only by "
        f"leakage and is listed when it lies further off. The spread is how far apart the kit nodes of one merged node "
        f"lie in ngspice.",
        "",
        "## Cells",
        "",
        f"| Cell | Nodes | Driven | Worst driven (mV) | Floating | Floating past {limit_mv:g} mV | Worst floating (mV) "
        "| Largest spread (uV) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for cell in dict.fromkeys(row.cell for row in rows):
        own = [row for row in rows if row.cell == cell]
        held = [row for row in own if row.driven]
        loose = [row for row in own if not row.driven]
        spread = worst(own, lambda row: row.spread).spread
        lines.append(f"| {cell} | {len(own)} | {len(held)} | {_millivolts(worst(held))} | {len(loose)} | "
                     f"{sum(row.past for row in loose)} | {_millivolts(worst(loose))} | {spread / 1e-6:.3f} |")
    lines += ["", f"## Driven nodes past {limit_mv:g} mV", ""]
    misses = [row for row in driven if row.past]
    lines += _listed(misses) if misses else ["None."]
    lines += ["", f"## Floating nodes past {limit_mv:g} mV", ""]
    past = [row for row in floating if row.past]
    lines += _listed(past) if past else ["None."]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
