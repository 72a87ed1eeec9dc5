"""The slowest arrival per net and edge through a mapped netlist, searched depth-first with ELogic over the stages of
its cells, with case analysis."""

import dataclasses
import itertools
import json
import math
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from novolt import wires
from novolt.elogic.arc import engine_stage, settle
from novolt.elogic.engine import ELogicError, Engine
from novolt.elogic.waveform import Waveform
from novolt.netlist import logic
from novolt.netlist import stages as tracing
from novolt.netlist.reader import Circuit, Device, NetlistError, read_cell

PS, FF = 1e-12, 1e-15
VDD = 0.7
DEFAULT_SLEW_PS = 20.0
DEFAULT_LOAD_FF = 1.44
LIBRARY = "build/lib/tt/novolt_{flavour}_tt.lib"
FLAVOURS = ("R", "L", "SL")
SUPPLY_NETS = ("VDD", "VSS")
# A pin that Yosys ties to a constant sits on one of these nets, named as Verilog writes the constant, and the flat
# circuit ties it to the supply of its level.
CONSTANTS = {"1'b0": 0, "1'b1": 1}
CONSTANT_SUPPLIES = {"1'b0": "VSS", "1'b1": "VDD"}
# Vector pairs are found by trying every level of the other primary inputs, which stops being cheap past this.
MOST_FREE_INPUTS = 16
YOSYS_SECONDS = 120


class PathError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclasses.dataclass(frozen=True)
class Design:
    top: str
    inputs: tuple
    outputs: tuple
    instances: tuple

    @property
    def flavours(self):
        """The flavours of the design's cells, in the order R, L, SL."""
        found = {flavour_of(instance.cell) for instance in self.instances}
        return tuple(flavour for flavour in FLAVOURS if flavour in found)

    @property
    def constants(self):
        """The constant nets that pins are tied to."""
        return sorted({net for instance in self.instances for net in instance.pins.values() if net in CONSTANTS})


def flavour_of(cell):
    flavour = cell.rsplit("_", 1)[-1]
    if flavour not in FLAVOURS:
        raise PathError(f"{cell} is of no flavour {', '.join(FLAVOURS)}")
    return flavour


# netlist

def _yosys_json(path, top, libraries):
    if shutil.which("yosys") is None:
        raise PathError("Yosys (yosys) must be on PATH to read Verilog")
    with tempfile.TemporaryDirectory() as folder:
        target = Path(folder) / "design.json"
        commands = [f"read_liberty -lib {library}" for library in libraries]
        commands += [f"read_verilog {path}", f"hierarchy -check -top {top}", f"write_json {target}"]
        run = subprocess.run(["yosys", "-q", "-p", "; ".join(commands)], capture_output=True, text=True,
                             timeout=YOSYS_SECONDS)
        if run.returncode != 0:
            lines = (run.stderr + run.stdout).strip().splitlines()
            said = next((line for line in lines if line.startswith("ERROR")), lines[-1] if lines else "no output")
            raise PathError(f"Yosys could not read {path}: {said}")
        return json.loads(target.read_text())


def _bit_names(module):
    """A name for every bit: its port bit, else a netname Yosys does not hide, else n<bit>."""
    names = {}
    for name, port in module.get("ports", {}).items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            names.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")
    for hidden in (False, True):
        for name, net in sorted(module.get("netnames", {}).items()):
            if bool(net.get("hide_name", 0)) != hidden:
                continue
            bits = net["bits"]
            for index, bit in enumerate(bits):
                if isinstance(bit, int) and not hidden:
                    names.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")
    return names


def design_from_json(data, top, source="the netlist"):
    try:
        module = data["modules"][top]
    except (KeyError, TypeError):
        raise PathError(f"{source} has no module {top}") from None
    names = _bit_names(module)

    def net(bit, where, constant=False):
        if isinstance(bit, int):
            return names.get(bit, f"n{bit}")
        if constant and bit in ("0", "1"):
            return f"1'b{bit}"
        if bit in ("0", "1"):
            raise PathError(f"{where} is tied to the constant {bit}, so no path starts or ends there")
        raise PathError(f"{where} is tied to {bit!r}, which is no level")

    inputs, outputs = [], []
    for name, port in module.get("ports", {}).items():
        direction = port.get("direction")
        if direction not in ("input", "output"):
            raise PathError(f"port {name} of {top} is {direction!r}; only input and output ports are timed")
        for bit in port["bits"]:
            (inputs if direction == "input" else outputs).append(net(bit, f"port {name}"))
    instances = []
    for name, cell in module.get("cells", {}).items():
        pins = {}
        for pin, bits in cell.get("connections", {}).items():
            if len(bits) != 1:
                raise PathError(f"pin {pin} of {name} has {len(bits)} bits")
            pins[pin] = net(bits[0], f"pin {pin} of {name}", constant=True)
        instances.append(Instance(name, cell["type"], pins))
    return Design(top, tuple(inputs), tuple(outputs), tuple(instances))


def read_design(path, top, libraries=None):
    """The design from Yosys JSON, or from structural Verilog read through Yosys with the written library."""
    path = Path(path)
    if not path.is_file():
        raise PathError(f"{path} does not exist")
    if path.suffix == ".json":
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise PathError(f"{path} is no JSON: {error}") from None
    else:
        data = _yosys_json(path, top, libraries or written_libraries())
    return design_from_json(data, top, str(path))


def written_libraries(flavours=FLAVOURS):
    found = [LIBRARY.format(flavour=flavour) for flavour in flavours]
    missing = [path for path in found if not Path(path).is_file()]
    if missing:
        raise PathError(f"{', '.join(missing)} missing; novolt build writes the library")
    return found


def library_wire_load(design):
    """The default wire load of the written libraries of the design's flavours, as OpenSTA reads it. Each library
    writes the same group, and the timers take that of the first flavour in the order R, L, SL; libraries that
    disagree on it end the run."""
    found = {}
    for flavour in design.flavours:
        path = LIBRARY.format(flavour=flavour)
        try:
            found[path] = wires.read_wire_load(path)
        except wires.WireError as error:
            raise PathError(str(error)) from None
    if not found:
        raise PathError(f"{design.top} holds no instance, so no library gives it a wire load")
    (first, taken), *others = found.items()
    for path, wire_load in others:
        if wire_load != taken:
            raise PathError(f"the default wire loads of {first} and {path} differ, so the design's wires would "
                            "depend on which library OpenSTA reads first")
    return taken


def library_cells(paths):
    """Names of the cells in the written Liberty files."""
    found = set()
    for path in paths:
        if not Path(path).is_file():
            raise PathError(f"{path} is missing; novolt build writes it")
        found |= set(re.findall(r'(?m)^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', Path(path).read_text()))
    return found


# cells and the flat circuit

class Cells:
    """The kit circuit of each cell kind, merged as the build merges it, with its truth table and arcs."""

    def __init__(self, kit):
        self.kit = kit
        self.circuits, self.tables, self.arcs = {}, {}, {}

    def circuit(self, cell):
        if cell not in self.circuits:
            flavour = flavour_of(cell)
            try:
                circuit = read_cell(self.kit.netlist(flavour), cell)
                strange = sorted({device.name for device in circuit.devices if device.flavour != flavour})
            except NetlistError as error:
                raise PathError(f"the kit has no cell {cell}: {error}") from None
            if strange:
                raise PathError(f"{cell} holds the devices {', '.join(strange)} of another flavour than its own")
            self.circuits[cell] = circuit
            self.tables[cell] = logic.truth_table(self.circuits[cell])
            self.arcs[cell] = logic.arcs(self.circuits[cell])
        return self.circuits[cell]

    def outputs(self, instance, values):
        """Output levels of an instance whose inputs are all decided in values."""
        circuit = self.circuit(instance.cell)
        row = self.tables[instance.cell][tuple(values[instance.pins[pin]] for pin in circuit.inputs)]
        return {instance.pins[pin]: row[pin] for pin in circuit.outputs if pin in instance.pins}


def check_design(design, cells, known_cells):
    """Cells the library lacks, unconnected inputs, nets with two drivers or none, and loops end the search; the
    instances come back in an order where each follows its drivers."""
    for instance in design.instances:
        if instance.cell not in known_cells:
            raise PathError(f"{instance.name} is a {instance.cell}, which the written library lacks")
    drivers = {name: "the primary input" for name in design.inputs}
    drivers.update({name: "the constant" for name in CONSTANTS})
    for instance in design.instances:
        circuit = cells.circuit(instance.cell)
        unknown = sorted(set(instance.pins) - set(circuit.inputs) - set(circuit.outputs))
        if unknown:
            raise PathError(f"{instance.name} ({instance.cell}) has no pin {', '.join(unknown)}")
        for pin in circuit.inputs:
            if pin not in instance.pins:
                raise PathError(f"input {pin} of {instance.name} is not connected")
        for pin in circuit.outputs:
            net = instance.pins.get(pin)
            if net is None:
                continue
            if net in CONSTANTS:
                raise PathError(f"output {pin} of {instance.name} is tied to the constant {net}")
            if net in drivers:
                raise PathError(f"net {net} has two drivers, {drivers[net]} and {instance.name}/{pin}")
            drivers[net] = f"{instance.name}/{pin}"
    for instance in design.instances:
        for pin in cells.circuit(instance.cell).inputs:
            if instance.pins[pin] not in drivers:
                raise PathError(f"net {instance.pins[pin]} at {instance.name}/{pin} has no driver")
    for net in design.outputs:
        if net not in drivers:
            raise PathError(f"output {net} has no driver")

    # instances after their drivers
    ordered, ready, waiting = [], set(design.inputs) | set(CONSTANTS), list(design.instances)
    while waiting:
        placed = [instance for instance in waiting
                  if all(instance.pins[pin] in ready for pin in cells.circuit(instance.cell).inputs)]
        if not placed:
            raise PathError(f"the instances {', '.join(instance.name for instance in waiting)} form a "
                            "combinational loop")
        for instance in placed:
            ordered.append(instance)
            waiting.remove(instance)
            ready |= {instance.pins[pin] for pin in cells.circuit(instance.cell).outputs if pin in instance.pins}
    return ordered


def with_open_outputs(design, cells):
    """The design with each output pin that no net takes on a net of its own, named INSTANCE/PIN, so that the
    stage behind it is traced and timed like any output that drives nothing."""
    instances = []
    for instance in design.instances:
        pins = dict(instance.pins)
        for pin in cells.circuit(instance.cell).outputs:
            pins.setdefault(pin, pin_node(instance.name, pin))
        instances.append(Instance(instance.name, instance.cell, pins))
    return Design(design.top, design.inputs, design.outputs, tuple(instances))


def driving_nothing(design, cells):
    """Nets that an instance output drives and that no input pin or output port reads, in netlist order."""
    return wires.unloaded(design, {instance.cell: cells.circuit(instance.cell).inputs for instance in design.instances})


def one_header(design, header_of):
    """The Liberty header of the design's first flavour, once every flavour's header gives the same thresholds,
    since one delay is measured by one set of them. header_of(flavour) reads a header."""
    headers = {flavour: header_of(flavour) for flavour in design.flavours}
    if not headers:
        raise PathError(f"{design.top} holds no instance, so no library header applies")
    (first, header), *others = headers.items()
    for flavour, other in others:
        if other.trip_points != header.trip_points:
            raise PathError(f"the thresholds of the {flavour} library differ from those of the {first} library, so "
                            "one delay would have two measures")
    return header


def pin_node(instance, pin):
    """The far end of the wire branch to an input pin."""
    return f"{instance}/{pin}"


def port_node(net):
    """The far end of the wire branch to an output port."""
    return f"{net}:port"


def branch_node(branch):
    instance, pin = branch.load
    return port_node(pin) if instance is None else pin_node(instance, pin)


def flat_circuit(design, cells, branches=None):
    """The design as one circuit: nets keep their names, and the nodes and devices inside an instance are named
    INSTANCE/NAME. A net with wire branches joins each load's far end, INSTANCE/PIN or NET:port, by a resistor,
    with the branch's capacitance at that end."""
    branches = branches or {}
    wired = {branch.load: branch_node(branch) for found in branches.values() for branch in found
             if branch.load is not None}
    devices, grounded, couplings, resistors = [], {}, {}, []
    for instance in design.instances:
        circuit = cells.circuit(instance.cell)
        supplies = {circuit.vdd: "VDD", circuit.vss: "VSS"}

        def rename(node, instance=instance, supplies=supplies):
            if node in supplies:
                return supplies[node]
            if node in instance.pins:
                net = instance.pins[node]
                return CONSTANT_SUPPLIES.get(net) or wired.get((instance.name, node), net)
            return f"{instance.name}/{node}"

        if circuit.resistors:
            raise PathError(f"{instance.cell} keeps a resistor, which the path search does not take")
        for device in circuit.devices:
            devices.append(Device(f"{instance.name}/{device.name}", rename(device.drain), rename(device.gate),
                                  rename(device.source), rename(device.bulk), device.model, device.nfin, device.length))
        for node, farads in circuit.grounded.items():
            grounded[rename(node)] = grounded.get(rename(node), 0.0) + farads
        for (first, second), farads in circuit.couplings.items():
            pair = tuple(sorted((rename(first), rename(second))))
            if pair[0] == pair[1]:
                continue
            if "VSS" in pair and "VDD" not in pair:
                other = pair[1] if pair[0] == "VSS" else pair[0]
                grounded[other] = grounded.get(other, 0.0) + farads
            else:
                couplings[pair] = couplings.get(pair, 0.0) + farads

    # wire branches, and the wire of a net that drives nothing at its driver
    for net, found in branches.items():
        for branch in found:
            if branch.load is None:
                grounded[net] = grounded.get(net, 0.0) + branch.farads
                continue
            far = branch_node(branch)
            resistors.append((net, far, branch.ohms))
            grounded[far] = grounded.get(far, 0.0) + branch.farads

    # A net that drives nothing is a port of the flat circuit, so that its stage is traced to it.
    outputs = [wired.get((None, net), net) for net in design.outputs if net not in design.inputs]
    outputs += [net for net in driving_nothing(design, cells) if net not in outputs]
    ports = (*SUPPLY_NETS, *design.inputs, *outputs)
    return Circuit(design.top, ports, tuple(devices), grounded, couplings, tuple(resistors))


# case analysis

def fixed_levels(design, cells, ordered, cases):
    """Levels that the case values fix, carried forward through each cell by the switch-level truth table of its
    kit netlist. A case that contradicts a level the other cases or a constant fix there is an error naming both."""
    nets = set(design.inputs) | {net for instance in design.instances for net in instance.pins.values()}
    fixed = {net: level for net, level in CONSTANTS.items() if net in nets}
    causes = {net: {f"the constant {net}"} for net in fixed}
    for net, level in cases.items():
        if net not in nets or net in CONSTANTS:
            raise PathError(f"--case names {net}, which is no net of {design.top}")
        if isinstance(level, bool) or level not in (0, 1):
            raise PathError(f"--case {net}={level!r}: a case value is 0 or 1")
        fixed[net] = level
        causes[net] = {f"{net}={level}"}
    for instance in ordered:
        circuit = cells.circuit(instance.cell)
        free = [pin for pin in circuit.inputs if instance.pins[pin] not in fixed]
        held = set().union(*(causes[instance.pins[pin]] for pin in circuit.inputs if instance.pins[pin] in fixed))
        seen = {}
        for levels in itertools.product((0, 1), repeat=len(free)):
            values = {**fixed, **{instance.pins[pin]: level for pin, level in zip(free, levels)}}
            for net, level in cells.outputs(instance, values).items():
                seen.setdefault(net, set()).add(level)
        for net, levels in seen.items():
            if len(levels) == 1:
                level, = levels
                if fixed.get(net, level) != level:
                    verb = "gives" if len(held) == 1 else "give"
                    raise PathError(f"--case {net}={fixed[net]} contradicts the level {level} that "
                                    f"{' and '.join(sorted(held))} {verb} it through {instance.name}")
                fixed[net] = level
                causes.setdefault(net, held)
    return fixed


def check_produced(design, cells, ordered, cases):
    """A compared case holds an internal net only together with input levels that give the net its level by
    switch-level evaluation, since ngspice needs a vector that sets the net. The held internal nets."""
    inputs = {net: level for net, level in cases.items() if net in design.inputs}
    given = fixed_levels(design, cells, ordered, inputs)
    held = {net: level for net, level in cases.items() if net not in design.inputs}
    for net, level in held.items():
        if given.get(net) != level:
            named = " ".join(f"{name}={value}" for name, value in sorted(inputs.items())) or "no input levels"
            found = "leave it free" if net not in given else f"give it {given[net]}"
            raise PathError(f"the case {net}={level} needs input levels that produce it, and {named} {found}")
    return held


def evaluate(design, cells, ordered, vector):
    """The level of every net for one vector of the primary inputs."""
    values = {**CONSTANTS, **vector}
    for instance in ordered:
        values.update(cells.outputs(instance, values))
    return values


# the search

@dataclasses.dataclass
class Arrival:
    """An arrival on a net and edge, in ps after the start input's crossing, with its waveform and path. node is
    where it was measured: the far end of one load's wire branch, or the net itself where it has no wire."""

    net: str
    edge: str
    time_ps: float
    slew_ps: float
    waveform: Waveform
    start: str
    start_edge: str
    path: tuple = ()
    levels: tuple = ()
    node: str = None

    def __post_init__(self):
        if self.node is None:
            self.node = self.net

    def dominated_by(self, other):
        """A stored arrival that is no earlier and no sharper makes this one redundant (finding P1)."""
        return other.time_ps >= self.time_ps and other.slew_ps >= self.slew_ps


def search(starts, fanout, step):
    """Depth-first search from each arrival in starts. fanout(node) gives the (instance, pin) pairs a node drives,
    and step(arrival, instance, pin) the arrivals that entering there gives. Returns every stored arrival, keyed
    by node and edge."""
    stored = {}

    def visit(arrival):
        kept = stored.setdefault((arrival.node, arrival.edge), [])
        if any(arrival.dominated_by(other) for other in kept):
            return
        kept[:] = [other for other in kept if not other.dominated_by(arrival)]
        kept.append(arrival)
        for instance, pin in fanout(arrival.node):
            for found in step(arrival, instance, pin):
                visit(found)

    for arrival in starts:
        visit(arrival)
    return stored


class PathTimer:
    """ELogic over the stages of a mapped design, with the search, case analysis and vector pairs."""

    def __init__(self, design, context, cases=None, loads=None, libraries=None, slew_ps=DEFAULT_SLEW_PS,
                 wire_load=None, lengths=None):
        self.context = context
        self.kit = context.kit
        if not design.instances:
            raise PathError(f"{design.top} holds no instance, so no path runs through it")
        libraries = libraries or written_libraries(design.flavours)
        self.cells = Cells(self.kit)
        ordered = check_design(design, self.cells, library_cells(libraries))
        given = design
        design = self.design = with_open_outputs(design, self.cells)
        named = {instance.name: instance for instance in design.instances}
        self.ordered = [named[instance.name] for instance in ordered]
        self.fixed = fixed_levels(design, self.cells, self.ordered, dict(cases or {}))
        self.fixed_inputs = {net: level for net, level in self.fixed.items() if net in design.inputs}
        self.cases = dict(cases or {})
        if not (math.isfinite(slew_ps) and slew_ps > 0):
            raise PathError(f"the slew must be a positive number of ps, not {slew_ps}")
        self.slew_ps = slew_ps
        self.loads = {net: DEFAULT_LOAD_FF for net in design.outputs}
        for net, farads in (loads or {}).items():
            if net not in design.outputs:
                raise PathError(f"--load names {net}, which is no output of {design.top}")
            if not (math.isfinite(farads) and farads >= 0):
                raise PathError(f"the load on {net} must be at least 0 fF, not {farads}")
            self.loads[net] = farads

        # wires and the nodes of each net
        if lengths is not None and wire_load is None:
            raise PathError("wire lengths need the wire load that gives their resistance and capacitance per micron")
        # Wires follow the design as given, where an open output pin has no net and so no wire, as in OpenSTA.
        inputs = {instance.cell: self.cells.circuit(instance.cell).inputs for instance in design.instances}
        try:
            self.branches = wires.branches(given, wire_load, inputs, lengths) if wire_load else {}
        except wires.WireError as error:
            raise PathError(str(error)) from None
        if self.branches and context.scheme != "mixed":
            raise PathError(f"wires need the mixed scheme, since ELogic-1 alone cannot step a node tied by a wire "
                            f"(finding R2), not {context.scheme}")
        self.wire_load, self.lengths = wire_load, lengths
        self.pin_nodes, self.far_nets, self.nodes = {}, {}, {}
        for net, found in self.branches.items():
            for branch in found:
                if branch.load is None:
                    continue
                far = branch_node(branch)
                self.pin_nodes[branch.load], self.far_nets[far] = far, net
                self.nodes.setdefault(net, []).append(far)

        # stages of the flat circuit
        self.flat = flat_circuit(design, self.cells, self.branches)
        self.vdd = VDD
        self.supplies = {"VDD": VDD, "VSS": 0.0}
        self.endpoints = (*design.outputs, *(net for net in driving_nothing(design, self.cells)
                                             if net not in design.outputs))

        # Each device takes the tables of its own cell's flavour, which Cells has checked its model against.
        def tables(device):
            return context.norton(device.flavour).get(device.polarity)

        self.header = one_header(design, self.kit.header)
        self.trip = self.header.trip_points
        try:
            self.stages = tracing.stages(self.flat)
        except NetlistError as error:
            raise PathError(str(error)) from None
        self.parts = [engine_stage(self.flat, tables, stage.devices, stage.nodes, stage.outputs) for stage in self.stages]
        self.engines = [Engine(part, context.states, self.vdd, rule=context.rule, scheme=context.scheme)
                        for part in self.parts]
        self.owner = [stage.devices[0].split("/", 1)[0] for stage in self.stages]
        self.named = {instance.name: instance for instance in design.instances}
        self.fanouts, self.node_fanouts = {}, {}
        for instance in design.instances:
            for pin in self.cells.circuit(instance.cell).inputs:
                self.fanouts.setdefault(instance.pins[pin], []).append((instance, pin))
                self.node_fanouts.setdefault(self.node(instance, pin), []).append((instance, pin))

        # A primary input's wire branches form a stage of their own, driven by the ramp on the net.
        self.input_stages = {}
        for net in design.inputs:
            if net in self.branches:
                far = tuple(self.nodes[net])
                part = engine_stage(self.flat, tables, (), far, far)
                self.input_stages[net] = (Engine(part, context.states, self.vdd, rule=context.rule,
                                                 scheme=context.scheme), part)
        self.stage_rests = {}
        self.results = {}
        self.starts_found = {}
        self.steps = self.reused = 0
        self.reference = None
        self._ramp("rise")

    def node(self, instance, pin):
        """The node an input pin sits on: the far end of its wire branch, or its net."""
        return self.pin_nodes.get((instance.name, pin), instance.pins[pin])

    def port(self, net):
        """The node an output port sits on."""
        return self.pin_nodes.get((None, net), net)

    def net_nodes(self, net):
        return [net, *self.nodes.get(net, ())]

    # rests

    def rest(self, levels):
        """Volts of every node with the given nets held at their levels, stage by stage in order. An input that
        no level names sits low."""
        levels = {**{net: 0 for net in self.design.inputs}, **levels}
        levels = {node: level for net, level in levels.items() for node in self.net_nodes(net)}
        values = {**self.supplies, **{node: self.vdd * level for node, level in levels.items()}}
        for index, (engine, part, stage) in enumerate(zip(self.engines, self.parts, self.stages)):
            held = {name: values.get(name, self.vdd / 2) for name in part.sources if name not in self.supplies}
            key = (index, tuple(round(held.get(name, 0.0), 9) for name in stage.inputs))
            if key not in self.stage_rests:
                switching = tracing.stage_circuit(self.flat, stage)
                vector = {name: int(held[name] > self.vdd / 2) for name in switching.inputs}
                found = logic.node_values(switching, vector)
                guess = [self.vdd * found[node] if found.get(node) in (0, 1) else self.vdd / 2 for node in part.nodes]
                self.stage_rests[key] = engine.operating_point(held, self.supplies, guess)
            for node, volts in self.stage_rests[key].items():
                if node not in levels:
                    values[node] = volts
        return values

    # one step

    def side_states(self, instance, pin, edge):
        """Levels of the other input pins under which entering on pin with edge switches some output, less those
        that a fixed net contradicts. An output that a case value holds must sit at its level before and after the
        edge, so a state that would move it is not run, and a single-output cell whose output is held runs none."""
        circuit = self.cells.circuit(instance.cell)
        table = self.cells.tables[instance.cell]
        others = [name for name in circuit.inputs if name != pin]
        held = {name: self.fixed[instance.pins[name]] for name in circuit.outputs
                if instance.pins.get(name) in self.fixed}
        start = 0 if edge == "rise" else 1
        found = []
        for side in itertools.product((0, 1), repeat=len(others)):
            levels = dict(zip(others, side))
            if any(self.fixed.get(instance.pins[name], level) != level for name, level in levels.items()):
                continue
            before = table[tuple(levels.get(name, start) for name in circuit.inputs)]
            after = table[tuple(levels.get(name, 1 - start) for name in circuit.inputs)]
            if any(before[name] != level or after[name] != level for name, level in held.items()):
                continue
            switched = {name: after[name] for name in circuit.outputs
                        if before[name] != after[name] and instance.pins.get(name) is not None}
            if switched:
                found.append((levels, switched))
        return found

    def _held_fanout(self, instance, known):
        """Levels for the other inputs of each instance that instance drives: the levels the path already has,
        else the first side state of that instance's own arc that lets it switch, so that it gives its driver
        the Miller charge of its switching output."""
        held = {}
        outputs = {instance.pins[name] for name in self.cells.circuit(instance.cell).outputs if name in instance.pins}
        for net in outputs:
            for other, pin in self.fanouts.get(net, ()):
                if other is instance:
                    continue
                for levels, _ in self.side_states(other, pin, "rise"):
                    nets = {other.pins[name]: level for name, level in levels.items()}
                    if all({**known, **held}.get(net_, level) == level for net_, level in nets.items()
                           if net_ not in outputs):
                        held.update({net_: level for net_, level in nets.items()
                                     if net_ not in outputs and net_ not in known})
                        break
        return held

    def _region(self, instance):
        """Stages of the instance and of the instances it drives."""
        outputs = {instance.pins[name] for name in self.cells.circuit(instance.cell).outputs if name in instance.pins}
        members = {instance.name} | {other.name for net in outputs for other, _ in self.fanouts.get(net, ())}
        return [index for index, owner in enumerate(self.owner) if owner in members]

    def _signature(self, instance, depth=2):
        """What an instance's outputs see: the cells and pins they drive, their port loads, and the same of the
        driven instances one level down."""
        circuit = self.cells.circuit(instance.cell)
        found = []
        for name in circuit.outputs:
            net = instance.pins.get(name)
            driven = sorted((other.cell, pin, self._signature(other, depth - 1) if depth > 1 else ())
                            for other, pin in self.fanouts.get(net, ()))
            found.append((name, net in self.design.outputs and self.loads[net], tuple(driven)))
        return tuple(found)

    def step(self, arrival, instance, pin):
        """The arrivals on the outputs of instance, entered on pin by arrival, under each side state."""
        found = []
        known = dict(arrival.levels)
        for levels, switched in self.side_states(instance, pin, arrival.edge):
            nets = {instance.pins[name]: level for name, level in levels.items()}
            if any(self.fixed.get(net, level) != level for net, level in nets.items()):
                continue
            found += self._timed(arrival, instance, pin, levels, switched, {**known, **nets})
        return found

    def _timed(self, arrival, instance, pin, levels, switched, known):
        net = instance.pins[pin]
        start = 0 if arrival.edge == "rise" else 1
        held = self._held_fanout(instance, {**self.fixed, **known, net: start})
        outputs = {instance.pins[name] for name in self.cells.circuit(instance.cell).outputs if name in instance.pins}
        context = {key: value for key, value in {**self.fixed, **known, **held}.items() if key not in outputs}

        # A step repeats where the instance, its input waveform and the rests of its region before and after the
        # edge repeat, whatever levels far from it the path holds (finding P5).
        before = self.rest({**context, net: start})
        after = self.rest({**context, net: 1 - start})
        region = self._region(instance)
        sources = sorted({name for index in region for name in self.parts[index].sources} - set(self.supplies))
        key = (instance.name, pin, _waveform_key(arrival.waveform),
               tuple(round(before[name], 6) for name in sources), tuple(round(after[name], 6) for name in sources))
        if key not in self.results:
            self.results[key] = self._run(instance, pin, arrival, region, before, after)
        else:
            self.reused += 1
        known_waves, final, passes = self.results[key]

        # arrivals on the switched outputs
        found = []
        path_levels = tuple(sorted({**dict(arrival.levels), **{instance.pins[name]: level
                                                                for name, level in levels.items()}}.items()))
        held_levels = tuple(sorted(held.items()))
        for name, level in switched.items():
            out = instance.pins[name]
            edge = "rise" if level else "fall"
            for node in self.nodes.get(out, [out]):
                waveform = known_waves.get(node)
                if waveform is None or (final[node] > self.vdd / 2) != bool(level):
                    ends = f"{final[node]:.3f} V" if node in final else "where it was"
                    raise PathError(f"{instance.name}/{name} does not {edge} at {node} when {pin} {arrival.edge}s "
                                    f"with {logic.when(levels) or 'no side inputs'}; it ends at {ends}")
                at, slew = self._measure(waveform, edge)
                stages = self._stages(instance, arrival.node, arrival, node, known_waves, final)
                entry = {"instance": instance.name, "cell": instance.cell, "pin": pin, "edge": arrival.edge,
                         "to": name, "to_edge": edge, "side_state": dict(levels), "held": dict(held),
                         "passes": passes, "stages": stages, "delay_ps": at - arrival.time_ps, "slew_ps": slew}
                found.append(Arrival(out, edge, at, slew, waveform, arrival.start, arrival.start_edge,
                                     arrival.path + (entry,), path_levels + held_levels, node))
        return found

    def _run(self, instance, pin, arrival, region, before, after):
        self.steps += 1
        engines = [self.engines[index] for index in region]
        parts = [self.parts[index] for index in region]
        # A held net keeps its level, so the stage that drives it is not run.
        waveforms = {node: Waveform([0.0], [self.vdd * level]) for net, level in self.fixed.items()
                     if net not in self.design.inputs and net not in CONSTANTS for node in self.net_nodes(net)}
        waveforms[arrival.node] = arrival.waveform
        loads = {self.port(net): farads * FF for net, farads in self.loads.items()}

        try:
            known, final, _, _, passes = settle(engines, parts, self.supplies, self.vdd, waveforms, before, loads, after,
                                                f"{self.design.top} around {instance.name}")
        except ELogicError as error:
            raise PathError(f"{instance.name} entered on {pin}: {error}") from None
        return known, final, passes

    def _measure(self, waveform, edge):
        rising = edge == "rise"
        trip, vdd = self.trip, self.vdd
        at = waveform.last_crossing(trip.output[edge] * vdd, rising)
        first = waveform.last_crossing(trip.lower[edge] * vdd, rising)
        second = waveform.last_crossing(trip.upper[edge] * vdd, rising)
        if not all(math.isfinite(value) for value in (at, first, second)):
            raise PathError(f"a {edge} edge that does not cross its thresholds")
        return (at - self.reference) / PS, abs(second - first) / PS / trip.derate

    def _stages(self, instance, net, arrival, out, known, final):
        """The stages of the instance on the way from net to out, each from its latest switching input."""
        found = []
        node = out
        own = {index for index, owner in enumerate(self.owner) if owner == instance.name}
        while node != net:
            index = next((index for index in own if node in self.stages[index].nodes), None)
            if index is None:
                break
            stage = self.stages[index]
            edge = "rise" if final[node] > known[node].volts[0] else "fall"
            at, slew = self._measure(known[node], edge)
            moving = []
            for name in stage.inputs:
                waveform = arrival.waveform if name == net else known.get(name)
                if waveform is None or len(waveform.times) < 2 or name == node:
                    continue
                end = waveform.volts[-1]
                if abs(end - waveform.volts[0]) < self.vdd / 2:
                    continue
                name_edge = "rise" if end > waveform.volts[0] else "fall"
                moving.append((self._measure(waveform, name_edge)[0], name, name_edge))
            if not moving:
                break
            input_at, name, name_edge = max(moving)
            def local(text):
                text = self.far_nets.get(text, text)
                return text.split("/", 1)[1] if text.startswith(instance.name + "/") else text

            found.append({"stage": local(stage.outputs[0]) if stage.outputs else local(node),
                          "from": local(name), "from_edge": name_edge, "to": local(node), "to_edge": edge,
                          "delay_ps": at - input_at, "slew_ps": slew})
            node = name
        return list(reversed(found))

    # the whole search

    def starts(self, start=None, edge=None):
        if start is not None and start not in self.design.inputs:
            raise PathError(f"--from names {start}, which is no input of {self.design.top}")
        if start is not None and start in self.fixed:
            raise PathError(f"--from names {start}, which the case values hold at {self.fixed[start]}")
        found = []
        for net in self.design.inputs:
            if (start is not None and net != start) or net in self.fixed:
                continue
            for this in ("rise", "fall"):
                if edge is not None and this != edge:
                    continue
                found += self.start_arrivals(net, this)
        return found

    def _ramp(self, edge):
        trip, rising = self.trip, edge == "rise"
        t50 = 2 * self.slew_ps * PS + 5 * PS
        ramp = Waveform.ramp(self.slew_ps * trip.derate * PS, rising, t50, self.vdd, trip.lower[edge], trip.upper[edge])
        reference = ramp.crossings(trip.input[edge] * self.vdd, rising)[0]
        if self.reference is not None and abs(reference - self.reference) > 1e-6 * PS:
            raise PathError("the rise and fall input thresholds differ, so arrivals would have two origins")
        self.reference = reference
        return ramp

    def start_arrivals(self, net, edge):
        """The ramp on an input net, and at the far end of each of its wire branches, where it has them."""
        key = (net, edge)
        if key in self.starts_found:
            return self.starts_found[key]
        ramp = self._ramp(edge)
        levels = tuple(sorted(self.fixed.items()))
        if net not in self.input_stages:
            found = [Arrival(net, edge, 0.0, self.slew_ps, ramp, net, edge, (), levels)]
        else:
            engine, part = self.input_stages[net]
            begin = 0 if edge == "rise" else 1
            before = self.rest({**self.fixed, net: begin})
            after = self.rest({**self.fixed, net: 1 - begin})
            try:
                known, final, _, _, _ = settle([engine], [part], self.supplies, self.vdd, {net: ramp}, before,
                                               {}, after, f"{self.design.top} wires of {net}")
            except ELogicError as error:
                raise PathError(f"the wires of input {net}: {error}") from None
            found = []
            for node in self.nodes[net]:
                if node not in known or (final[node] > self.vdd / 2) != (edge == "rise"):
                    raise PathError(f"the wire of input {net} to {node} does not {edge} with it")
                at, slew = self._measure(known[node], edge)
                found.append(Arrival(net, edge, at, slew, known[node], net, edge, (), levels, node))
        self.starts_found[key] = found
        return found

    def run(self, start=None, edge=None):
        """The slowest arrival per endpoint and edge: each primary output, and each net that drives nothing."""
        begun = time.perf_counter()
        stored = search(self.starts(start, edge), lambda node: self.node_fanouts.get(node, ()), self.step)
        slowest = {}
        for net in self.endpoints:
            for this in ("rise", "fall"):
                kept = stored.get((self.port(net), this), [])
                if kept:
                    slowest[net, this] = max(kept, key=lambda arrival: (arrival.time_ps, arrival.slew_ps))
        return slowest, time.perf_counter() - begun

    def retime(self, arrival):
        """ELogic along one reported path alone, with its passes and side states and nothing reused."""
        self.results.clear()
        self.stage_rests.clear()
        self.starts_found.clear()
        entries = arrival.path
        if not entries:
            raise PathError(f"the arrival on {arrival.net} has no path to retime")
        first = self.named[entries[0]["instance"]]
        current, = [each for each in self.start_arrivals(arrival.start, arrival.start_edge)
                    if each.node == self.node(first, entries[0]["pin"])]
        for number, entry in enumerate(entries):
            instance = self.named[entry["instance"]]
            circuit = self.cells.circuit(instance.cell)
            levels = entry["side_state"]
            table = self.cells.tables[instance.cell]
            begin = 0 if entry["edge"] == "rise" else 1
            before = table[tuple(levels.get(name, begin) for name in circuit.inputs)]
            after = table[tuple(levels.get(name, 1 - begin) for name in circuit.inputs)]
            switched = {name: after[name] for name in circuit.outputs if before[name] != after[name]}
            known = {**dict(current.levels), **{instance.pins[name]: level for name, level in levels.items()}}
            found = self._timed(current, instance, entry["pin"], levels, switched, known)
            if number + 1 < len(entries):
                following = entries[number + 1]
                node = self.node(self.named[following["instance"]], following["pin"])
            else:
                node = self.port(instance.pins[entry["to"]])
            current, = [each for each in found if each.node == node]
        return current

    # vector pairs

    def level_pairs(self, start, start_edge):
        """Each vector of the free inputs other than start, in counting order, with the level of every net before
        and after start's edge, the fixed inputs at their levels."""
        free = [net for net in self.design.inputs if net != start and net not in self.fixed]
        if len(free) > MOST_FREE_INPUTS:
            raise PathError(f"{len(free)} free inputs; vector pairs are found by trying each, up to {MOST_FREE_INPUTS}")
        begin = 0 if start_edge == "rise" else 1
        for levels in itertools.product((0, 1), repeat=len(free)):
            vector = dict(zip(free, levels))
            before = evaluate(self.design, self.cells, self.ordered, {**self.fixed_inputs, **vector, start: begin})
            after = evaluate(self.design, self.cells, self.ordered, {**self.fixed_inputs, **vector, start: 1 - begin})
            yield vector, before, after

    def vector_pair(self, arrival, prefer=True):
        """The levels of the other primary inputs under which the path switches as it was timed, or None when no
        levels do (a false path). With prefer, a vector that also gives the held fanout levels comes first."""
        required, edges = {}, {arrival.start: arrival.start_edge}
        preferred = {}
        for entry in arrival.path:
            instance = self.named[entry["instance"]]
            required.update({instance.pins[name]: level for name, level in entry["side_state"].items()})
            edges[instance.pins[entry["to"]]] = entry["to_edge"]
            preferred.update(entry["held"])
        best, best_count = None, -1
        for free, first, second in self.level_pairs(arrival.start, arrival.start_edge):
            vector = {**self.fixed_inputs, **free}
            if any(first[net] != level or second[net] != level for net, level in required.items()):
                continue
            if any(first[net] != (edge == "fall") or second[net] != (edge == "rise") for net, edge in edges.items()):
                continue
            if any(first[net] != level or second[net] != level for net, level in self.fixed.items()):
                continue
            count = sum(first[net] == level and second[net] == level for net, level in preferred.items())
            if count > best_count:
                best, best_count = dict(vector), count
            if not prefer or count == len(preferred):
                break
        return best


def _waveform_key(waveform):
    return (tuple(round(value / PS, 6) for value in waveform.times.tolist()),
            tuple(round(value, 6) for value in waveform.volts.tolist()))


def report(slowest, seconds, timer):
    rows = []
    for (net, edge), arrival in sorted(slowest.items()):
        rows.append({"to": net, "edge": edge, "arrival_ps": round(arrival.time_ps, 4),
                     "slew_ps": round(arrival.slew_ps, 4), "from": arrival.start, "from_edge": arrival.start_edge,
                     "path": [_rounded(entry) for entry in arrival.path]})
    return {"top": timer.design.top, "slew_ps": timer.slew_ps, "loads_ff": timer.loads, "case": timer.cases,
            "wire_load": timer.wire_load.name if timer.wire_load else None,
            "arrivals": rows, "seconds": round(seconds, 4), "steps": timer.steps, "reused": timer.reused}


def _rounded(entry):
    found = {}
    for name, value in entry.items():
        if isinstance(value, float):
            value = round(value, 4)
        elif name == "stages":
            value = [{key: round(item, 4) if isinstance(item, float) else item for key, item in stage.items()}
                     for stage in value]
        found[name] = value
    return found
