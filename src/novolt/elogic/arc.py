"""One timing arc of a cell, simulated with ELogic stage by stage and measured at the Liberty thresholds and at V_inv."""

import math

from novolt.elogic.engine import Device, ELogicError, Engine, Stage
from novolt.elogic.waveform import Waveform
from novolt.netlist import logic
from novolt.netlist import stages as tracing

PS, FF = 1e-12, 1e-15
# A stage is first run with the nodes of the stages it drives held at rest, which drops the Miller charge of a
# strong output stage on its driver (BUFx4 Y slew 20% fast). Later passes run each stage again with the waveforms
# the previous pass gave those nodes, until no crossing between stages lies more than SETTLED_PS from where the
# pass before put it. BUFx4 at slew 320 ps and 0.72 fF swings for ten passes before it settles at 0.05 ps.
# SETTLED_PS is a tenth of the 2 ps floor of the unseen-point gate, chosen as the README says.
SETTLED_PS = 0.1 * 2.0
MOST_PASSES = 24


def engine_stage(circuit, tables, devices, nodes, outputs):
    """An engine stage of the named devices with nodes free. Every other device whose gate is one of those nodes
    joins it too, so the node carries the gate charge of the stages it drives, and every kept resistor with an end
    among them joins as a conductance. The device terminals, coupling ends and resistor ends outside nodes are its
    sources. tables maps a polarity to its table, or is a function from a device to its table where the devices
    of one circuit differ in flavour."""
    nodes = list(nodes)
    free = set(nodes)
    named = set(devices)
    chosen = [device for device in circuit.devices if device.name in named or device.gate in free]
    table_of = tables if callable(tables) else lambda device: tables.get(device.polarity)
    found = []
    for device in chosen:
        table = table_of(device)
        if table is None:
            raise ELogicError(f"no table for the {device.polarity}mos of {device.name}")
        found.append(Device(device.drain, device.gate, device.source, table, device.nfin))

    # capacitors on free nodes
    grounded = {node: farads for node, farads in circuit.grounded.items() if node in free}
    couplings = {}
    for (first, second), farads in circuit.couplings.items():
        if first in free or second in free:
            couplings[first, second] = couplings.get((first, second), 0.0) + farads

    # resistors on free nodes
    conductances = {}
    for first, second, ohms in circuit.resistors:
        if (first in free or second in free) and first != second:
            if not ohms > 0:
                raise ELogicError(f"{circuit.name}: a resistor of {ohms} ohm from {first} to {second}")
            pair = (first, second)
            conductances[pair] = conductances.get(pair, 0.0) + 1 / ohms

    # supplies, then inputs, then the rest in netlist order
    touched = {terminal for device in found for terminal in (device.drain, device.gate, device.source)}
    touched |= {end for pair in couplings for end in pair}
    touched |= {end for pair in conductances for end in pair}
    touched -= free
    sources = [*circuit.supplies, *(name for name in circuit.inputs if name in touched)]
    sources += [node for node in circuit.nodes if node in touched and node not in sources]
    reached = {*circuit.supplies, *(terminal for device in circuit.devices for terminal in (device.drain, device.gate, device.source))}
    reached |= {end for first, second, _ in circuit.resistors for end in (first, second)}
    unknown = touched - reached
    if unknown:
        raise ELogicError(f"{circuit.name}: a coupling capacitor reaches {', '.join(sorted(unknown))}, which is no "
                          "device terminal or supply")
    return Stage(nodes, sources, found, grounded, couplings, tuple(outputs), conductances)


def cell_stage(circuit, tables):
    """The whole cell as one stage: every node that is no supply and no input is free."""
    sources = {*circuit.supplies, *circuit.inputs}
    used = {terminal for device in circuit.devices for terminal in (device.drain, device.gate, device.source)}
    nodes = [node for node in circuit.nodes if node not in sources and node in used]
    return engine_stage(circuit, tables, [device.name for device in circuit.devices], nodes, circuit.outputs)


def _crossings(waveform, end, vdd):
    rising = end > waveform.volts[0]
    return [waveform.last_crossing(share * vdd, rising) for share in (0.1, 0.5, 0.9)]


def _same(found, earlier):
    return all(abs(now - then) <= SETTLED_PS * PS or now == then
               for new, old in zip(found, earlier) for now, then in zip(new, old))


def settle(engines, parts, supplies, vdd, waveforms, initial, loads, ending, name, options=None):
    """Run the stages in order from the given source waveforms, in passes until the waveforms between them settle:
    (node waveforms, final volts, events, ELogic-2 calls, passes). A stage none of whose sources moves stays at rest,
    and so does the stage of a node that has a given waveform. ending holds the rest volts after the edge, and a
    stage's run ends once its outputs are there."""
    options = options or {}
    known = dict(waveforms)
    final = {node: initial[node] for node in initial}
    events = calls = passes = 0
    boundary = [node for part in parts for node in part.nodes if any(node in other.sources for other in parts)]
    before = []
    for _ in range(MOST_PASSES):
        ran = []
        for engine, part in zip(engines, parts):
            sources = [source for source in part.sources if source not in supplies]
            held = {source: known.get(source) or Waveform([0.0], [initial[source]]) for source in sources}
            if any(node in waveforms for node in part.nodes):
                continue
            if not any(len(waveform.times) > 1 for waveform in held.values()):
                continue
            result = engine.simulate(held, supplies, {node: initial[node] for node in part.nodes},
                                     {node: farads for node, farads in loads.items() if node in part.nodes},
                                     until={node: ending[node] for node in part.outputs}, **options)
            for node in part.nodes:
                known[node] = result.waveform(node)
                final[node] = result.final[node]
            events += result.events
            calls += result.elogic2
            ran.append(part)
        passes += 1

        # One pass is all where no stage that ran feeds another that ran (FAx1 SN with the ramp on CON).
        if not any(node in other.sources for part in ran for other in ran if other is not part for node in part.nodes):
            return known, final, events, calls, passes
        found = [_crossings(known[node], final[node], vdd) for node in boundary if node in known]
        if before and _same(found, before[-1]):
            return known, final, events, calls, passes

        # A node that steps to and fro between two states can make the passes alternate for good, and then the
        # later pass counts. It takes two passes in a row, each back at the pass two before, since passes that are
        # still converging meet an older pass once by chance: BUFx4_L at 240 ps and 0.045 fF met pass 4 at pass 6,
        # stopped there 9.5 ps late against ngspice, and settles at pass 13 within 0.02 ps of it.
        if len(before) >= 3 and _same(found, before[-2]) and _same(before[-1], before[-3]):
            return known, final, events, calls, passes
        before.append(found)
    raise ELogicError(f"{name}: the waveforms between its stages still move by more than {SETTLED_PS} ps after "
                      f"{MOST_PASSES} passes")


class CellTimer:
    """A cell's arcs from ELogic on its completed stages in order (chain), or on the whole cell as one stage. A
    stage's output waveforms are the input waveforms of the stages it drives."""

    def __init__(self, circuit, tables, states, header, vdd=0.7, vinv=None, most_events=None, *, rule, scheme,
                 chain=True):
        self.circuit, self.vdd, self.vinv, self.chain = circuit, vdd, vinv, chain
        if chain:
            self.stages = tracing.stages(circuit)
            self.parts = [engine_stage(circuit, tables, stage.devices, stage.nodes, stage.outputs) for stage in self.stages]
            self.switching = [tracing.stage_circuit(circuit, stage) for stage in self.stages]
        else:
            self.parts = [cell_stage(circuit, tables)]
            self.switching = [circuit]
        self.engines = [Engine(part, states, vdd, rule=rule, scheme=scheme) for part in self.parts]
        self.header = header
        self.trip = header.trip_points
        self.most_events = most_events
        self.supplies = {circuit.vdd: vdd, circuit.vss: 0.0}
        self.rested = {}
        self.passes = 0

    @property
    def engine(self):
        return self.engines[-1]

    def driven(self):
        """Stage inputs that a stage of the cell drives (FAx1 CON), with the stage they feed."""
        found = {}
        if self.chain:
            own = {node for part in self.parts for node in part.nodes}
            for stage in self.stages:
                for node in stage.inputs:
                    if node in own:
                        found.setdefault(node, []).append(stage)
        return found

    def rest(self, levels, forced=None):
        """Node volts with the inputs held at levels, stage by stage, solved on the tables from the values that
        switch-level evaluation gives the stage's nodes. A forced node (a stage input that an arc drives
        directly) is held at its level for the stages after its own."""
        forced = forced or {}
        key = (tuple(sorted(levels.items())), tuple(sorted(forced.items())))
        if key in self.rested:
            return self.rested[key]
        values = {name: self.vdd * level for name, level in levels.items()}
        for engine, part, switching in zip(self.engines, self.parts, self.switching):
            held = {name: values.get(name, self.vdd / 2) for name in part.sources if name not in self.supplies}
            guess = self._logic_values(switching, part, values)
            values.update(engine.operating_point(held, self.supplies, [guess[node] for node in part.nodes]))
            for name, level in forced.items():
                if name in part.nodes:
                    values[name] = self.vdd * level
        self.rested[key] = {name: volts for name, volts in values.items() if name not in levels}
        return self.rested[key]

    def forget(self):
        """Drop the rests found so far, so that the next arc solves its own."""
        self.rested.clear()

    def _logic_values(self, switching, part, values):
        """The volts that switch-level evaluation gives each node of a stage with its inputs at values, and half
        VDD where it gives none (a node driven both ways, or floating)."""
        vector = {name: int(values[name] > self.vdd / 2) for name in switching.inputs}
        found = logic.node_values(switching, vector)
        return {node: self.vdd * found[node] if found.get(node) in (0, 1) else self.vdd / 2 for node in part.nodes}

    def run(self, waveforms, initial, loads, ending):
        """Each stage in order from the given source waveforms, in passes until the waveforms between stages settle:
        (node waveforms, final volts, events, ELogic-2 calls). ending holds the rest volts after the edge, and a
        stage's run ends once its outputs are there. A stage none of whose sources moves stays at rest, and so does
        the stage of a node that has a given waveform."""
        options = {"most_events": self.most_events} if self.most_events else {}
        known, final, events, calls, self.passes = settle(self.engines, self.parts, self.supplies, self.vdd, waveforms,
                                                          initial, loads, ending, self.circuit.name, options)
        return known, final, events, calls

    def arc(self, related, pin, rising_input, slew_ps, load_ff, side):
        """Liberty's names for the output edge, in ps, and the delay at V_inv. related is an input of the cell, or a
        stage input that a stage drives (FAx1 CON), which is then driven by the ramp in place of its stage."""
        start_level = 0 if rising_input else 1
        driven = self.driven()
        if related in driven:
            levels, forced = dict(side), {related: start_level}
        else:
            levels, forced = {**side, related: start_level}, {}
        if set(levels) != set(self.circuit.inputs):
            raise ELogicError(f"the arc needs a level on every input of {self.circuit.name}: {sorted(self.circuit.inputs)}")
        initial = self.rest(levels, forced)
        if related in driven:
            ending = self.rest(levels, {related: 1 - start_level})
        else:
            ending = self.rest({**levels, related: 1 - start_level})

        # input ramp at the header's trip points
        trip, vdd = self.trip, self.vdd
        input_edge = "rise" if rising_input else "fall"
        t50 = 2 * slew_ps * PS + 5 * PS
        ramp = Waveform.ramp(slew_ps * trip.derate * PS, rising_input, t50, vdd, trip.lower[input_edge], trip.upper[input_edge])
        inputs = {name: Waveform([0.0], [vdd * level]) for name, level in side.items()}
        inputs[related] = ramp
        known, final, events, calls = self.run(inputs, {**initial, **{name: vdd * level for name, level in levels.items()}},
                                               {pin: load_ff * FF}, ending)
        if pin not in known:
            raise ELogicError(f"{self.circuit.name}: {pin} does not move when {related} {input_edge}s")

        # output crossings
        output = known[pin]
        start, end = output.volts[0], final[pin]
        rising_output = end > start
        edge = "rise" if rising_output else "fall"
        input_middle = ramp.crossings(trip.input[input_edge] * vdd, rising_input)[0]
        crossed = output.last_crossing(trip.output[edge] * vdd, rising_output)
        first = output.last_crossing(trip.lower[edge] * vdd, rising_output)
        second = output.last_crossing(trip.upper[edge] * vdd, rising_output)
        transition = abs(second - first) / PS / trip.derate if math.isfinite(first) and math.isfinite(second) else math.inf
        found = {
            "edge": edge,
            f"cell_{edge}": (crossed - input_middle) / PS,
            f"{edge}_transition": transition,
            "output_start": float(start),
            "output_end": float(end),
            "events": events,
            "elogic2_calls": calls,
        }

        # delay at V_inv
        if self.vinv is not None:
            found["vinv_delay"] = (output.last_crossing(self.vinv, rising_output) - ramp.crossings(self.vinv, rising_input)[0]) / PS
        return found
