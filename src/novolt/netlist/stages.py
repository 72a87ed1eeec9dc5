"""Stages traced the way Crystal traces them, and completed as the ELogic delay modeler needs them."""

import dataclasses

from novolt.netlist import logic
from novolt.netlist.reader import Circuit, NetlistError

# A cell this size has a few dozen chains; a netlist that gives far more is not a cell.
MOST_CHAINS = 10_000


@dataclasses.dataclass(frozen=True)
class Chain:
    """A raw stage: devices in order from a signal source, over source and drain, to a gate or an output."""

    source: str
    devices: tuple
    nodes: tuple

    @property
    def end(self):
        return self.nodes[-1]


@dataclasses.dataclass(frozen=True)
class Stage:
    """A completed stage: every device channel-connected to a chain's nodes."""

    devices: tuple
    nodes: tuple
    inputs: tuple
    outputs: tuple


def _sources(circuit):
    """Supplies, and inputs that reach a channel (a pass-gate input drives its stage like a supply)."""
    channel = {node for device in circuit.devices for node in device.channel}
    return (*circuit.supplies, *(name for name in circuit.inputs if name in channel))


def _channels(circuit):
    """Neighbours over device channels and kept resistors, each edge named by its element."""
    joined = {}
    for device in circuit.devices:
        if device.drain == device.source:
            continue
        joined.setdefault(device.drain, []).append((device.name, device.source))
        joined.setdefault(device.source, []).append((device.name, device.drain))
    for number, (first, second, _) in enumerate(circuit.resistors):
        name = f"resistor {number}"
        joined.setdefault(first, []).append((name, second))
        joined.setdefault(second, []).append((name, first))
    return joined


def _sinks(circuit):
    """Nodes where a signal is used: device gates and output ports."""
    return {device.gate for device in circuit.devices} | set(circuit.outputs)


def chains(circuit, trigger=None):
    """Every raw stage of the circuit. With trigger, only the chains through a device whose gate it is, which are
    the stages a change at that node sets off."""
    sources = set(_sources(circuit))
    joined, sinks = _channels(circuit), _sinks(circuit)
    gates = {device.name: device.gate for device in circuit.devices}
    found = []

    def extend(source, devices, nodes):
        if len(found) > MOST_CHAINS:
            raise NetlistError(f"{circuit.name} gives more than {MOST_CHAINS} chains")
        here = nodes[-1]
        if len(devices) and here in sinks:
            found.append(Chain(source, tuple(devices), tuple(nodes)))
        for element, other in joined.get(here, ()):
            if other in sources or other in nodes:
                continue
            extend(source, [*devices, element], [*nodes, other])

    for source in _sources(circuit):
        extend(source, [], [source])
    if trigger is None:
        return found
    if trigger not in circuit.nodes:
        raise NetlistError(f"{circuit.name} has no node {trigger}")
    return [chain for chain in found if any(gates.get(device) == trigger for device in chain.devices)]


def complete(circuit, chain):
    """The chain with every device that is channel-connected to its nodes and missing from it (StageSetup)."""
    sources = set(_sources(circuit))
    joined = _channels(circuit)
    nodes = [node for node in chain.nodes if node not in sources]
    if not nodes:
        raise NetlistError(f"{circuit.name}: the chain {'-'.join(chain.devices)} has no node that is not a source")
    seen, elements, frontier = set(nodes), set(), list(nodes)
    while frontier:
        for element, other in joined.get(frontier.pop(), ()):
            elements.add(element)
            if other not in sources and other not in seen:
                seen.add(other)
                frontier.append(other)
    devices = tuple(device.name for device in circuit.devices if device.name in elements)
    return _stage(circuit, devices, seen)


def _stage(circuit, devices, nodes):
    named = {device.name: device for device in circuit.devices}
    order = [node for node in circuit.nodes if node in nodes]
    inside = set(devices)
    inputs = [node for node in circuit.nodes
              if node not in nodes and node not in circuit.supplies
              and any(named[name].gate == node for name in devices)]
    outputs = [node for node in order
               if node in circuit.outputs or any(device.gate == node and device.name not in inside
                                                 for device in circuit.devices)]
    return Stage(devices, tuple(order), tuple(inputs), tuple(outputs))


def stages(circuit):
    """The distinct completed stages of a cell, each after every stage that drives one of its gates."""
    found = {}
    for chain in chains(circuit):
        stage = complete(circuit, chain)
        found.setdefault(stage.devices, stage)
    driven = {node: stage for stage in found.values() for node in stage.nodes}
    covered = {name for stage in found.values() for name in stage.devices}
    left = [device.name for device in circuit.devices if device.name not in covered and device.drain != device.source]
    if left:
        raise NetlistError(f"{circuit.name}: no chain from a source reaches {', '.join(left)}")

    # drivers first
    ordered, placed = [], set()
    waiting = list(found.values())
    while waiting:
        ready = [stage for stage in waiting
                 if all(driven[node].devices in placed or driven[node] is stage for node in stage.inputs if node in driven)]
        if not ready:
            names = ", ".join("-".join(stage.devices) for stage in waiting)
            raise NetlistError(f"{circuit.name}: the stages {names} drive each other's gates")
        for stage in ready:
            ordered.append(stage)
            placed.add(stage.devices)
            waiting.remove(stage)
    return ordered


def stage_circuit(circuit, stage):
    """One completed stage as a circuit of its own, with its inputs as input ports."""
    named = set(stage.devices)
    devices = tuple(device for device in circuit.devices if device.name in named)
    inside = set(stage.nodes)
    resistors = tuple(resistor for resistor in circuit.resistors if resistor[0] in inside or resistor[1] in inside)
    ports = (*circuit.supplies, *stage.inputs, *stage.outputs)
    return Circuit(f"{circuit.name} stage {'-'.join(stage.devices)}", ports, devices, {}, {}, resistors)


def driven_arcs(circuit):
    """Arcs from a stage input that another stage drives and that is itself an output of the cell (FAx1 CON to
    SN), each with the edge of that input in each side state: the one that ends at the value the cell gives it
    there, since the other edge never happens."""
    table = logic.truth_table(circuit)
    found = []
    for stage in stages(circuit):
        driven = [node for node in stage.inputs if node in circuit.outputs]
        for arc in logic.arcs(stage_circuit(circuit, stage)) if driven else ():
            if arc.related in driven:
                rising = tuple(bool(table[tuple(state.values[name] for name in circuit.inputs)][arc.related])
                               for state in arc.side_states)
                found.append((arc, rising))
    return found
