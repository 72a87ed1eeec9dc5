"""ngspice runs of a whole mapped netlist at transistor level, under one vector pair."""

import dataclasses
import re
from pathlib import Path

from novolt import wires
from novolt.kit import CORNERS, KitError
from novolt.paths import CONSTANT_SUPPLIES, CONSTANTS, PathError, one_header
from novolt.spice import direct
from novolt.spice.direct import SETTLE_PS, SETTLE_TAUS, SHUNT, SUPPLIES, DirectError
from novolt.spice.session import header as spice_header

TEMPLATE = Path(direct.__file__).resolve().parent / "decks" / "path_tran.sp"

# Stop of a path run. Each instance counts as one stage with the R C of a direct arc run: its slowest channel path
# times twice its own netlist capacitance plus what its outputs drive, where a driven instance counts with twice its
# whole netlist capacitance and a port with its load. The run stops SETTLE_TAUS times the sum of every instance's
# R C after the ramp, since no path is slower than all instances in series. That is safe but long: the adder stops
# at 4.3 ns for arrivals under 0.2 ns.
#
# The step is capped at 1 ps. The arc runs' cap of R C / 200 takes the least R C of any instance, an inverter at
# about 15 ps, and the adder's run with ci rising then took 72 s. With the 1 ps cap it took 6.2 s, and its
# arrivals at co, s[3] and s[0] moved by at most 0.015 ps and its slews by at most 0.12 ps (0.7%).
PATH_STEPS = direct.StepControl(most_ps=1.0)
# At some vectors the operating point of the adder warns of a singular matrix at a node inside an FAx1 in its first
# Newton steps, with the shunt and noopiter alike, and then converges by gmin stepping. With ci falling, a = 0000
# and b = 0111, every net then started at the rail of its logic level. So a path run lets that warning pass, while
# a failed gmin or source stepping still fails it, and the measurement asks that each net starts at a rail and
# ends at the other.
SINGULAR_START = re.compile(r"^stderr Warning: singular matrix:\s+check node \S+$")
# the deck's supply node of each constant
CONSTANT_NODES = {net: supply.lower() for net, supply in CONSTANT_SUPPLIES.items()}


@dataclasses.dataclass(frozen=True)
class PathBench(direct.Bench):
    """A bench of a whole design, with ngspice's node for each net."""

    nodes: dict = dataclasses.field(default_factory=dict)


def _safe(name):
    return re.sub(r"[^a-z0-9_]", "_", name.lower()).strip("_") or "net"


def spice_nodes(design):
    """A distinct ngspice node for each net of the design. ngspice folds case and reads brackets as syntax, so a net
    becomes w_ and its name in lower case with every other character an underscore, and a name that two nets would
    share takes the net's place in sorted order as well. A constant is no net here, since its pins join a supply."""
    nets = set(design.inputs) | set(design.outputs)
    nets |= {net for instance in design.instances for net in instance.pins.values()}
    nets -= set(CONSTANTS)
    names = {}
    for net in sorted(nets):
        names.setdefault(_safe(net), []).append(net)
    nodes = {}
    for index, net in enumerate(sorted(nets)):
        safe = _safe(net)
        nodes[net] = f"w_{safe}" if len(names[safe]) == 1 else f"w_{safe}_{index}"
    if len(set(nodes.values())) != len(nodes):
        raise DirectError(f"{design.top} has nets whose ngspice names still coincide after numbering")
    return nodes


def _instance_names(design):
    seen, found = set(), {}
    for index, instance in enumerate(design.instances):
        name = f"x_{_safe(instance.name)}"
        while name in seen:
            name = f"{name}_{index}"
        seen.add(name)
        found[instance.name] = name
    if len(found) != len(design.instances):
        raise DirectError(f"{design.top} names two instances alike")
    return found


def _header(kit, design):
    """The header facts of the design's first flavour, once the headers of all its flavours agree on the trip
    points, since one run measures every net by one set of thresholds."""
    try:
        return one_header(design, lambda flavour: direct._header(kit, flavour))
    except PathError as error:
        raise DirectError(str(error)) from None


def _cells(kit, design, folder):
    """Pins and netlist text of each cell the design uses."""
    cells = {}
    for instance in design.instances:
        if instance.cell in cells:
            continue
        try:
            pins = direct.cell_pins(kit, instance.cell, folder)
            text = kit.cell_netlist(instance.cell, folder).read_text()
        except KitError as error:
            raise DirectError(f"{design.top}: instance {instance.name} is of cell {instance.cell}, which the kit "
                              f"lacks ({error})") from None
        cells[instance.cell] = (pins, text)
    return cells


def _check_design(design, cells, start, levels, loads):
    inputs, outputs = set(design.inputs), set(design.outputs)
    ports = sorted((inputs | outputs) & set(CONSTANTS))
    if ports:
        raise DirectError(f"{design.top} has a port named {', '.join(ports)}, which names a constant")

    # pins of each instance, drivers of each net
    driven = {net: "a primary input" for net in inputs}
    driven.update({net: "a constant" for net in CONSTANTS})
    for instance in design.instances:
        pins = cells[instance.cell][0]
        unknown = sorted(set(instance.pins) - set(pins.inputs) - set(pins.outputs))
        if unknown:
            raise DirectError(f"{instance.name} ({instance.cell}) has no pin {', '.join(unknown)}")
        open_inputs = [pin for pin in pins.inputs if pin not in instance.pins]
        if open_inputs:
            raise DirectError(f"input {', '.join(open_inputs)} of {instance.name} ({instance.cell}) is not connected")
        for pin in pins.outputs:
            net = instance.pins.get(pin)
            if net is None:
                continue
            if net in CONSTANTS:
                raise DirectError(f"output {pin} of {instance.name} is tied to the constant {net}")
            if net in driven:
                raise DirectError(f"{net} is driven by {driven[net]} and by {instance.name} {pin}")
            driven[net] = f"{instance.name} {pin}"
    for instance in design.instances:
        for pin in cells[instance.cell][0].inputs:
            if instance.pins[pin] not in driven:
                raise DirectError(f"{instance.pins[pin]} at {instance.name} {pin} has no driver")
    undriven = sorted(outputs - set(driven))
    if undriven:
        raise DirectError(f"output {', '.join(undriven)} of {design.top} has no driver")

    # start, levels and loads
    if start not in inputs:
        raise DirectError(f"{start} is no primary input of {design.top}")
    if not isinstance(levels, dict) or not isinstance(loads, dict):
        raise DirectError("levels and loads must be dicts keyed by net")
    if start in levels:
        raise DirectError(f"{start} is the switching input and cannot hold a level")
    constants = sorted(set(levels) & set(CONSTANTS))
    if constants:
        raise DirectError(f"{', '.join(constants)} is a constant, whose pins join a supply, so it takes no level")
    strange = sorted(set(levels) - inputs)
    if strange:
        raise DirectError(f"{', '.join(strange)} is no primary input of {design.top}, so it takes no level")
    missing = sorted(inputs - set(levels) - {start})
    if missing:
        raise DirectError(f"no level is given for input {', '.join(missing)} of {design.top}")
    for net, level in levels.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise DirectError(f"level {level!r} of {net} is neither 0 nor 1")
    strange = sorted(set(loads) - outputs)
    if strange:
        raise DirectError(f"{', '.join(strange)} is no primary output of {design.top}, so it takes no load")
    missing = sorted(outputs - set(loads))
    if missing:
        raise DirectError(f"no load is given for output {', '.join(missing)} of {design.top}")
    for net, load_ff in loads.items():
        if isinstance(load_ff, bool) or not isinstance(load_ff, (int, float)) or not load_ff >= 0:
            raise DirectError(f"the load on {net} must be a number of fF, not negative, not {load_ff!r}")


def far_nodes(design, branches):
    """The ngspice node at the far end of each branch, by load: f_ with the instance and pin, or p_ with the port.
    The prefixes keep them apart from the w_ nets and the x_ instances. The wire of a net that drives nothing has
    no far end."""
    names = _instance_names(design)
    nodes = spice_nodes(design)
    found = {}
    for net in sorted(branches):
        for branch in branches[net]:
            if branch.load is None:
                continue
            instance, pin = branch.load
            if instance is None:
                name = "p" + nodes[pin][1:]
            else:
                name = "f" + names[instance][1:] + "_" + _safe(pin)
            # x_a_b pin c and x_a pin b_c would share a node
            while name in found.values():
                name = f"{name}_{len(found)}"
            found[branch.load] = name
    return found


def _time_constants(design, cells, loads, branches):
    """R C of each instance as a stage of a direct run, in ps."""
    charge = {instance.name: 2 * direct._netlist_capacitance(cells[instance.cell][1]) for instance in design.instances}
    readers = {}
    for instance in design.instances:
        for pin in cells[instance.cell][0].inputs:
            readers.setdefault(instance.pins[pin], []).append(instance.name)
    taus = []
    for instance in design.instances:
        pins = cells[instance.cell][0]
        farads = charge[instance.name]
        for pin in pins.outputs:
            net = instance.pins.get(pin)
            farads += loads.get(net, 0.0) * 1e-15
            farads += sum(branch.farads for branch in branches.get(net, ()))
            farads += sum(charge[name] for name in readers.get(net, ()))
        taus.append(pins.slowest_ohms * farads / 1e-12)
    return taus


def _nodeset(design, nodes, guesses, vdd):
    """The .nodeset line of the nets' guessed levels. Inputs are held by their sources, so they take none."""
    lines = []
    for net, level in sorted(guesses.items()):
        if net not in nodes:
            raise DirectError(f"{design.top} has no net {net} to guess a level for")
        if isinstance(level, bool) or level not in (0, 1):
            raise DirectError(f"the guessed level of {net} is {level!r}, not 0 or 1")
        if net not in design.inputs:
            lines.append(f"v({nodes[net]})={level * vdd:.9g}")
    return ".nodeset " + " ".join(lines) if lines else ""


def path_bench(kit, design, start, rising, slew_ps, levels, loads, folder, save=(), steps=PATH_STEPS,
               branches=None, guesses=None):
    """The bench of the design with a ramp of slew_ps on start, every other primary input held at its level (0 or 1)
    and each primary output loaded by its load in fF. A pin tied to a constant joins vss or vdd. save names the nets
    whose voltages the run keeps. branches (novolt.wires.branches) puts each load of a net on its own far node,
    joined to the net by the branch's resistor and grounded by its capacitor, and the wire of a net that drives
    nothing as one capacitor on the net. An output's load then sits at its port's far node, which save keeps in place
    of the net. guesses gives nets their logic level before the edge as a .nodeset, a starting point for the operating
    point and no constraint on it."""
    branches = branches or {}
    cells = _cells(kit, design, folder)
    _check_design(design, cells, start, levels, loads)
    try:
        wires.check_branches(design, branches, {cell: circuit.inputs for cell, (circuit, _) in cells.items()})
    except wires.WireError as error:
        raise DirectError(str(error)) from None
    facts = _header(kit, design)
    vdd = CORNERS["tt"]["vdd"]
    nodes = spice_nodes(design)
    unknown = sorted(set(save) - set(nodes))
    if unknown:
        raise DirectError(f"{design.top} has no net {', '.join(unknown)}")

    # ramp, stop and step
    edge = "rise" if rising else "fall"
    trip = facts.trip_points
    full = trip.full_swing(slew_ps, edge)
    points = direct.ramp(slew_ps * trip.derate, rising, SETTLE_PS + full / 2, vdd, 100 * trip.lower[edge],
                         100 * trip.upper[edge])
    taus = _time_constants(design, cells, loads, branches)
    stop_ps = points[-1][0] + SETTLE_TAUS * sum(taus)
    spacing_ps, most_ps = steps.limits_ps(slew_ps * trip.derate, min(taus), stop_ps)

    # sources, loads and instances
    wave = " ".join(f"{direct._seconds(time)} {volts:.9g}" for time, volts in direct._ramp_corners(points, spacing_ps))
    sources = [f"vin_{nodes[start]} {nodes[start]} 0 pwl({wave})"]
    sources += [f"vin_{nodes[net]} {nodes[net]} 0 {level * vdd:.9g}" for net, level in sorted(levels.items())]
    far = far_nodes(design, branches)
    ends = {net: far.get((None, net), nodes[net]) for net in nodes}
    capacitors = [f"cload_{nodes[net]} {ends[net]} 0 {load_ff * 1e-15:.9g}" for net, load_ff in sorted(loads.items())]
    branch_lines = []
    for net in sorted(branches):
        for branch in branches[net]:
            if branch.load is None:
                branch_lines.append(f"c{nodes[net]} {nodes[net]} 0 {branch.farads:.9g}")
                continue
            branch_lines.append(f"r{far[branch.load]} {nodes[net]} {far[branch.load]} {branch.ohms:.9g}")
            branch_lines.append(f"c{far[branch.load]} {far[branch.load]} 0 {branch.farads:.9g}")
    names = _instance_names(design)
    instances = []
    for instance in design.instances:
        ports = []
        for port in cells[instance.cell][0].ports:
            if port in SUPPLIES:
                ports.append(port.lower())
            elif (instance.name, port) in far:
                ports.append(far[instance.name, port])
            elif instance.pins.get(port) in CONSTANT_NODES:
                ports.append(CONSTANT_NODES[instance.pins[port]])
            elif port in instance.pins:
                ports.append(nodes[instance.pins[port]])
            else:
                ports.append(f"{names[instance.name]}_{direct.node(port)}")
        instances.append(f"{names[instance.name]} {' '.join(ports)} {instance.cell}")

    deck = TEMPLATE.read_text().format(
        top=design.top,
        title=f"{start} {edge} slew {slew_ps:g} ps",
        header=spice_header(kit).rstrip(),
        subcircuits="\n".join(text.rstrip() for _, text in cells.values()),
        reltol=f"{steps.reltol:g}",
        trtol=f"{steps.trtol:g}",
        options=SHUNT + "\n.option noopiter",
        vdd=f"{vdd:.9g}",
        sources="\n".join(sources),
        loads="\n".join(capacitors),
        wires="\n".join(branch_lines),
        instances="\n".join(instances),
        nodeset=_nodeset(design, nodes, guesses or {}, vdd),
    )
    vectors = tuple(f"v({ends[net]})" for net in save)
    if len(" ".join(vectors)) > direct.SAVE_CHARS:
        raise DirectError(f"{len(vectors)} saved nets overrun ngspice's command line; save fewer")
    return PathBench(deck=deck, save=vectors, stop_ps=stop_ps, max_step_ps=most_ps, vdd=vdd, points=tuple(points),
                     step_ps=spacing_ps, nodes=nodes)


def path_run(session, design, start, rising, slew_ps, levels, loads, endpoints, folder, cache=None, nets=(),
             steps=PATH_STEPS, branches=None, guesses=None):
    """Arrival and slew at the Liberty thresholds of each endpoint, then of each of nets, from one transient:
    {net: {"edge", "arrival_ps", "slew_ps", "start_volts", "end_volts"}}, the arrival taken from the start's input
    threshold crossing, at the ramp's own node, to the net's last output threshold crossing. With branches, an
    endpoint is measured at its port's far node."""
    kit = session.kit
    endpoints, nets = tuple(endpoints), tuple(nets)
    if not endpoints:
        raise DirectError(f"no endpoint of {design.top} is asked for")
    strange = sorted(set(endpoints) - set(design.outputs))
    if strange:
        raise DirectError(f"{', '.join(strange)} is no primary output of {design.top}")
    wanted = tuple(dict.fromkeys((*endpoints, *nets)))
    bench = path_bench(kit, design, start, rising, slew_ps, levels, loads, folder, wanted, steps, branches, guesses)
    if cache is not None:
        vectors = cache.run(session, bench.deck, bench.commands(), list(bench.save))
    else:
        vectors = session.run(bench.deck, bench.commands(), list(bench.save), tolerated=SINGULAR_START)

    # crossings per net
    facts = _header(kit, design)
    found = {}
    for net, vector in zip(wanted, bench.save):
        try:
            measured = direct.measure_arc(bench, vectors["time"], vectors[vector], facts, rising)
        except DirectError as error:
            raise DirectError(f"{net} of {design.top}, {start} {'rising' if rising else 'falling'}: {error}") from None
        edge = measured["edge"]
        found[net] = {
            "edge": edge,
            "arrival_ps": measured[f"cell_{edge}"],
            "slew_ps": measured[f"{edge}_transition"],
            "start_volts": measured["output_start"],
            "end_volts": measured["output_end"],
        }
    return found
