"""One timing arc of a cell, simulated with ELogic and measured at the Liberty thresholds and at V_inv."""

import math

from novolt.elogic.engine import Device, ELogicError, Engine, Stage
from novolt.elogic.waveform import Waveform

PS, FF = 1e-12, 1e-15


def cell_stage(circuit, tables):
    """The whole cell as one stage: every node that is no supply and no input is free."""
    sources = [*circuit.supplies, *circuit.inputs]
    nodes = [node for node in circuit.nodes if node not in sources and node != circuit.vss]
    devices = []
    for device in circuit.devices:
        if device.polarity not in tables:
            raise ELogicError(f"no table for the {device.polarity}mos of {device.name}")
        devices.append(Device(device.drain, device.gate, device.source, tables[device.polarity], device.nfin))

    # nodes that reach a device
    used = {terminal for device in devices for terminal in (device.drain, device.gate, device.source)}
    nodes = [node for node in nodes if node in used]

    # capacitors on free nodes
    grounded = {node: farads for node, farads in circuit.grounded.items() if node in nodes}
    couplings = {}
    for (first, second), farads in circuit.couplings.items():
        if first in nodes or second in nodes:
            for end in (first, second):
                if end not in nodes and end not in sources:
                    raise ELogicError(f"coupling capacitor to {end}, which is neither a node nor a source")
            couplings[first, second] = couplings.get((first, second), 0.0) + farads
    return Stage(nodes, sources, devices, grounded, couplings, tuple(circuit.outputs))


class CellTimer:
    def __init__(self, circuit, tables, states, header, vdd=0.7, vinv=None, most_events=None, *, rule, scheme):
        self.circuit, self.vdd, self.vinv = circuit, vdd, vinv
        self.stage = cell_stage(circuit, tables)
        self.engine = Engine(self.stage, states, vdd, rule=rule, scheme=scheme)
        self.header = header
        self.trip = header.trip_points
        self.most_events = most_events
        self.supplies = {circuit.vdd: vdd, circuit.vss: 0.0}
        self.rested = {}

    def rest(self, levels):
        """Node volts with the inputs held at levels: ELogic settles from half VDD, then a Newton solve finishes."""
        key = tuple(sorted(levels.items()))
        if key not in self.rested:
            inputs = {pin: Waveform([0.0], [self.vdd * level]) for pin, level in levels.items()}
            start = {node: self.vdd / 2 for node in self.stage.nodes}
            settled = self._simulate(inputs, start, {}).final
            guess = [settled[node] for node in self.stage.nodes]
            volts = {pin: self.vdd * level for pin, level in levels.items()}
            self.rested[key] = self.engine.operating_point(volts, self.supplies, guess)
        return self.rested[key]

    def _simulate(self, inputs, initial, loads):
        options = {"most_events": self.most_events} if self.most_events else {}
        return self.engine.simulate(inputs, self.supplies, initial, loads, **options)

    def arc(self, related, pin, rising_input, slew_ps, load_ff, side):
        """Liberty's names for the output edge, in ps, and the delay at V_inv."""
        levels = {**side, related: 0 if rising_input else 1}
        if set(levels) != set(self.circuit.inputs):
            raise ELogicError(f"the arc needs a level on every input of {self.circuit.name}: {sorted(self.circuit.inputs)}")
        initial = self.rest(levels)

        # input ramp at the header's trip points
        trip, vdd = self.trip, self.vdd
        input_edge = "rise" if rising_input else "fall"
        t50 = 2 * slew_ps * PS + 5 * PS
        ramp = Waveform.ramp(slew_ps * trip.derate * PS, rising_input, t50, vdd, trip.lower[input_edge], trip.upper[input_edge])
        inputs = {name: Waveform([0.0], [vdd * level]) for name, level in side.items()}
        inputs[related] = ramp
        result = self._simulate(inputs, initial, {pin: load_ff * FF})

        # output crossings
        output = result.waveform(pin)
        start, end = output.volts[0], result.final[pin]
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
            "events": result.events,
            "elogic2_calls": result.elogic2,
        }

        # delay at V_inv
        if self.vinv is not None:
            found["vinv_delay"] = (output.last_crossing(self.vinv, rising_output) - ramp.crossings(self.vinv, rising_input)[0]) / PS
        return found
