"""The ELogic event engine: nodes step between adjacent voltage states in the time their Norton current takes."""

import dataclasses
from collections.abc import Mapping

import numpy as np

from novolt.elogic import kernel
from novolt.elogic.kernel import (  # noqa: F401
    BOUNCES, COUPLED_SHARE, EQUILIBRIUM_TOLERANCE, HYSTERESIS, LONGEST_STEP, MALFORMED, REACHED, UNCONVERGED,
    UNREACHED, _first_reach, joint_system, system_size)
from novolt.elogic.waveform import Waveform
from novolt.tables import states as state_sets

MOST_EVENTS = 200_000
# The direct runs put 1e12 ohm from every node to ground (rshunt). The rest takes the same shunt so that its DC model
# is the direct runs' one, and for no other reason.
SHUNT_SIEMENS = 1e-12
MOST_REST_STEPS = 400
RULES = ("first-order", "exponential")
SCHEMES = ("elogic1", "mixed")


class ELogicError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    drain: str
    gate: str
    source: str
    table: object
    nfin: int


@dataclasses.dataclass
class Stage:
    """Free nodes, the sources that drive them, devices, capacitors, and wire conductances in siemens by node
    pair."""

    nodes: list
    sources: list
    devices: list
    grounded: dict
    couplings: dict
    outputs: tuple = ()
    conductances: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Result:
    waveforms: dict
    events: int
    final: dict
    elogic2: int = 0

    def waveform(self, node):
        return self.waveforms[node]


def _offsets(groups):
    """CSR offsets and the flat list of per-node groups."""
    starts = np.zeros(len(groups) + 1, dtype=np.int64)
    starts[1:] = np.cumsum([len(group) for group in groups])
    return starts, [item for group in groups for item in group]


# Stacked grids by the identity of their tables. A stage holds one n and one p table, and the tables of a flavour
# are shared by every engine of a process, so the stack is made once rather than once per cell.
_GRIDS = {}


def _stacked(tables):
    key = tuple(id(table.grid) for table in tables)
    if key not in _GRIDS:
        if len(_GRIDS) >= 8:
            _GRIDS.pop(next(iter(_GRIDS)))
        _GRIDS[key] = (tables, np.ascontiguousarray(np.stack([table.grid for table in tables])))
    return _GRIDS[key][1]


class Engine:
    """ELogic on one stage: ELogic-1 with the paper's first-order step or the exact relaxation of the band's RC
    network, and under the mixed scheme ELogic-2 where ELogic-1 cannot make a step that must happen."""

    def __init__(self, stage, states, vdd=0.7, *, rule, scheme):
        if rule not in RULES:
            raise ELogicError(f"step rule {rule!r} is none of {', '.join(RULES)}")
        if scheme not in SCHEMES:
            raise ELogicError(f"scheme {scheme!r} is none of {', '.join(SCHEMES)}")
        self.stage, self.vdd, self.rule, self.scheme = stage, vdd, rule, scheme
        self.states = state_sets.checked(states, vdd)
        self.middles = (self.states[1:] + self.states[:-1]) / 2

        # free nodes first, then sources
        names = list(stage.nodes) + list(stage.sources)
        if len(set(names)) != len(names):
            raise ELogicError("a node is also named as a source")
        self.names, self.index = names, {name: at for at, name in enumerate(names)}
        self.free = len(stage.nodes)
        self.devices = []
        for device in stage.devices:
            for terminal in (device.drain, device.gate, device.source):
                if terminal not in self.index:
                    raise ELogicError(f"device terminal {terminal} is neither a node nor a source")
            self.devices.append((self.index[device.drain], self.index[device.gate], self.index[device.source],
                                 device.table, device.nfin))

        # devices at each node
        channel = [[] for _ in names]
        charged = [[] for _ in names]
        for number, (drain, gate, source, _, _) in enumerate(self.devices):
            if drain != source:
                channel[drain].append((number, True))
                channel[source].append((number, False))
            for terminal in sorted({drain, gate, source}):
                charged[terminal].append(number)

        # coupling capacitors both ways
        coupled_to = [[] for _ in names]
        for (first, second), farads in stage.couplings.items():
            a, b = self.index[first], self.index[second]
            if a != b:
                coupled_to[a].append((b, farads))
                coupled_to[b].append((a, farads))

        # wire conductances both ways
        linked = [[] for _ in names]
        for (first, second), siemens in stage.conductances.items():
            for terminal in (first, second):
                if terminal not in self.index:
                    raise ELogicError(f"wire end {terminal} is neither a node nor a source")
            if not siemens > 0:
                raise ELogicError(f"the wire from {first} to {second} has a conductance of {siemens} S")
            a, b = self.index[first], self.index[second]
            if a != b:
                linked[a].append((b, siemens))
                linked[b].append((a, siemens))

        # free neighbours of each node
        neighbours = [set() for _ in names]
        for drain, gate, source, _, _ in self.devices:
            for terminal in (drain, gate, source):
                neighbours[terminal] |= {drain, gate, source}
        for at, pairs in enumerate(coupled_to):
            neighbours[at] |= {other for other, _ in pairs}
        for at, pairs in enumerate(linked):
            neighbours[at] |= {other for other, _ in pairs}
        neighbours = [sorted(other for other in group if other < self.free and other != at)
                      for at, group in enumerate(neighbours)]

        # candidates for strong coupling
        partners = [set() for _ in names]
        for drain, _, source, _, _ in self.devices:
            partners[drain].add(source)
            partners[source].add(drain)
        for at, pairs in enumerate(coupled_to):
            partners[at] |= {other for other, _ in pairs}
        for at, pairs in enumerate(linked):
            partners[at] |= {other for other, _ in pairs}
        partners = [sorted(other for other in group if other < self.free and other != at)
                    for at, group in enumerate(partners)]
        gates = {gate for _, gate, _, _, _ in self.devices}
        outputs = {self.index[name] for name in stage.outputs if name in self.index}
        self.internal = [at < self.free and at not in gates and at not in outputs for at in range(len(names))]

        # tables in order of first use
        self.tables = []
        for device in stage.devices:
            if not any(device.table is table for table in self.tables):
                self.tables.append(device.table)
        table_of = [next(at for at, table in enumerate(self.tables) if device.table is table) for device in stage.devices]

        # flat arrays for the kernel
        channel_start, channel_flat = _offsets(channel)
        charged_start, charged_flat = _offsets(charged)
        coupled_start, coupled_flat = _offsets(coupled_to)
        neighbour_start, neighbour_flat = _offsets(neighbours)
        partner_start, partner_flat = _offsets(partners)
        linked_start, linked_flat = _offsets(linked)
        whole = lambda values, kind=np.int64: np.array(values, dtype=kind)  # noqa: E731
        grids = _stacked(self.tables) if self.tables else np.zeros((1, 6, 2, 2))
        self.packed = kernel.packed(
            drain=whole([device[0] for device in self.devices]),
            gate=whole([device[1] for device in self.devices]),
            source=whole([device[2] for device in self.devices]),
            table=whole(table_of),
            nfin=whole([device[4] for device in self.devices], np.float64),
            grids=grids,
            models=whole([table.code for table in self.tables] or [0]),
            channel_start=channel_start,
            channel_device=whole([number for number, _ in channel_flat]),
            channel_drain=whole([is_drain for _, is_drain in channel_flat], np.bool_),
            charged_start=charged_start,
            charged_device=whole(charged_flat),
            coupled_start=coupled_start,
            coupled_node=whole([other for other, _ in coupled_flat]),
            coupled_farads=whole([farads for _, farads in coupled_flat], np.float64),
            neighbour_start=neighbour_start,
            neighbour_node=whole(neighbour_flat),
            partner_start=partner_start,
            partner_node=whole(partner_flat),
            linked_start=linked_start,
            linked_node=whole([other for other, _ in linked_flat]),
            linked_siemens=whole([siemens for _, siemens in linked_flat], np.float64),
        )
        self._buffers = self._structure = None

    # faults of the kernel

    def _raise(self, fault, most_events=None):
        code = int(fault[0])
        if code == kernel.TABLE_RANGE:
            raise self.tables[int(fault[1])].table.outside(fault[2], fault[3])
        if code == kernel.NOT_RISING:
            raise ELogicError(f"node {self.names[int(fault[1])]} has a charge that does not rise with its voltage at "
                              f"{fault[2]:.3f} V")
        if code == kernel.TOO_MANY_EVENTS:
            raise ELogicError(f"more than {most_events} events; the stage does not settle")
        if code == kernel.NO_CONVERGENCE:
            raise ELogicError(f"the ELogic-2 step search of node {self.names[int(fault[1])]} did not converge in "
                              f"{kernel.MOST_ITERATIONS} iterations")
        if code == kernel.NO_ROOM:
            raise ELogicError(f"the ELogic-2 system of node {self.names[int(fault[1])]} has no room for its solve")
        if code:
            raise ELogicError(f"the kernel stopped with fault {code}")

    def _node(self, node):
        if not 0 <= node < len(self.names):
            raise ELogicError(f"node {node} is not one of the {len(self.names)} nodes and sources of the stage")
        return node

    def _volts(self, volts):
        volts = np.array(volts, dtype=np.float64)
        if volts.shape != (len(self.names),):
            raise ELogicError(f"{len(volts)} node volts for a stage of {len(self.names)} nodes and sources")
        return volts

    # node equations

    def norton(self, node, volts):
        """(G_N, I_N) of a node, with every other node held at its present state."""
        fault = np.zeros(4)
        found = kernel.norton(self.packed, self._node(node), self._volts(volts), fault)
        self._raise(fault)
        return found

    def node_current(self, node, volts):
        """(G_N, I_N - V_N G_N): the node's conductance and the current into it at its state."""
        fault = np.zeros(4)
        found = kernel.node_current(self.packed, self._node(node), self._volts(volts), fault)
        self._raise(fault)
        return found

    def coupled(self, node, volts, conductance, capacitance, internal):
        """The free nodes strongly coupled to node. conductance is the node's G_N and internal flags the stack
        nodes."""
        fault = np.zeros(4)
        found = np.empty(len(self.names), dtype=np.int64)
        internal = np.array(internal, dtype=np.bool_)
        if internal.shape != (self.free,):
            raise ELogicError(f"{len(internal)} stack-node flags for a stage of {self.free} free nodes")
        count = kernel.coupled(self.packed, self._node(node), self._volts(volts), float(conductance), float(capacitance),
                               internal, found, fault)
        self._raise(fault)
        return found[:count].tolist()

    def jacobian(self, members, volts, first=None):
        """Minus G and the mutual conductances among members, and the current into each at its state.
        first, where given, is the first member's (G_N, current), already known."""
        fault = np.zeros(4)
        count = len(members)
        matrix, flows = np.empty((count, count)), np.empty(count)
        given = np.array([first if first is not None else (0.0, 0.0)], dtype=np.float64)
        members = np.array([self._node(member) for member in members], dtype=np.int64)
        kernel.jacobian(self.packed, members, count, self._volts(volts), int(first is not None), given, matrix, flows,
                        fault)
        self._raise(fault)
        return matrix, flows

    def kirchhoff(self, node, volts):
        """The current that the devices and wires drive into a node, summed from the table currents."""
        fault = np.zeros(4)
        found = kernel.kirchhoff(self.packed, self._node(node), self._volts(volts), fault)
        self._raise(fault)
        return found

    def charge(self, node, volts, level, grounded):
        """The node's charge with it at level and every other node at its present state."""
        fault = np.zeros(4)
        found = kernel.charge(self.packed, self._node(node), self._volts(volts), float(level), float(grounded), fault)
        self._raise(fault)
        return found

    def operating_point(self, levels, supplies, guess, most_steps=MOST_REST_STEPS):
        """Node volts where every node current is nothing, with the sources held, found on the tables from the
        guess."""
        volts = np.zeros(len(self.names))
        for name, value in {**supplies, **levels}.items():
            volts[self.index[name]] = float(value)
        low, high = state_sets.LOWEST + 0.01, state_sets.HIGHEST - 0.01
        guess = np.array(guess, dtype=float)
        if guess.shape != (self.free,) or not np.isfinite(guess).all():
            raise ELogicError(f"a guess of {guess.size} volts for a stage of {self.free} free nodes")
        volts[:self.free] = np.clip(guess, low, high)
        fault = np.zeros(4)
        steps = kernel.dc_rest(self.packed, volts, self.free, SHUNT_SIEMENS, low, high, most_steps, fault)
        self._raise(fault)
        if steps < 0:
            raise ELogicError(f"no DC operating point within {most_steps} steps with the sources at {levels}")
        return {name: float(volts[at]) for at, name in enumerate(self.names[:self.free])}

    # event simulation

    def simulate(self, inputs, supplies, initial, loads=None, most_events=MOST_EVENTS, until=None):
        """Run from the initial node volts until every node rests. inputs are Waveforms, supplies fixed volts.

        until maps nodes to the volts they end at. The run then ends sooner, once the inputs are done and each of
        those nodes sits at the state of its volts. A floating stack pair held only by leakage otherwise crawls on
        for microseconds in tens of thousands of events after the output has switched (FAx1 SN stage, N_M5_d and
        N_M6_d).
        """
        loads = loads or {}
        names, free, states = self.names, self.free, self.states
        buffers, run = self._run()
        volts, level = buffers["volts"], buffers["level"]
        volts[:], level[:] = 0.0, 0
        buffers["grounded"][:] = [self.stage.grounded.get(name, 0.0) + loads.get(name, 0.0) for name in names[:free]]
        buffers["internal"][:] = [self.internal[at] and not loads.get(names[at]) for at in range(free)]
        for name in self.stage.sources:
            if name in supplies:
                volts[self.index[name]] = float(supplies[name])
            elif name not in inputs:
                raise ELogicError(f"source {name} has neither a waveform nor a supply")

        # input events, numbered in the order they come
        times, nodes, entered = [], [], []
        for name, waveform in inputs.items():
            at = self.index[name]
            start, moments, indices = waveform.event_arrays(states)
            level[at], volts[at] = start, states[start]
            times.append(moments)
            nodes.append(np.full(len(moments), at, dtype=np.int64))
            entered.append(indices)
        times = np.concatenate(times) if times else np.empty(0)
        nodes = np.concatenate(nodes) if nodes else np.empty(0, dtype=np.int64)
        entered = np.concatenate(entered) if entered else np.empty(0, dtype=np.int64)
        order = np.arange(1, len(times) + 1, dtype=np.int64)
        sort = np.argsort(times, kind="stable")

        # initial node states
        for name in self.stage.nodes:
            at = self.index[name]
            if name not in initial:
                raise ELogicError(f"node {name} has no initial voltage")
            level[at] = state_sets.nearest(states, initial[name])
            volts[at] = states[level[at]]
        start_volts = volts[:free].copy()

        until = until or {}
        watched = np.array([self.index[name] for name in until], dtype=np.int64)
        targets = np.array([state_sets.nearest(states, volts) for volts in until.values()], dtype=np.int64)
        events, crossed_node, crossed_time, crossed_volts = kernel.simulate(
            self.packed, run, free, times[sort], order[sort], nodes[sort], entered[sort], self.rule == "exponential",
            self.scheme == "mixed", most_events, watched, targets)
        self._raise(buffers["fault"], most_events)
        start_time = times[sort[0]] if len(times) else 0.0
        waveforms = _Waveforms(names[:free], crossed_node, crossed_time, crossed_volts, start_time, start_volts)
        final = {name: float(volts[at]) for at, name in enumerate(names[:free])}
        counters = buffers["counters"]
        return Result(waveforms, events, final, int(counters[kernel.CALLS]))

    def _run(self):
        """The arrays of a run and their structure, made once per engine and reset by the kernel."""
        if self._buffers is None:
            free, count = self.free, len(self.names)
            self._buffers = dict(
                states=self.states, middles=self.middles, grounded=np.zeros(free),
                internal=np.zeros(free, dtype=np.bool_), level=np.zeros(count, dtype=np.int64), volts=np.zeros(count),
                charge=np.zeros(free), updated=np.zeros(free), version=np.zeros(free, dtype=np.int64),
                last_time=np.zeros(free), last_direction=np.zeros(free, dtype=np.int64),
                bounces=np.zeros(free, dtype=np.int64), motion=np.zeros(free, dtype=np.int64),
                first=np.zeros((free, 6)), joint=np.zeros((free, system_size(free))),
                joint_start=np.zeros((free, 2)), pending=np.zeros(free, dtype=np.bool_), pending_time=np.zeros(free),
                pending_order=np.zeros(free, dtype=np.int64), pending_target=np.zeros(free, dtype=np.int64),
                counters=np.zeros(3, dtype=np.int64), members=np.zeros(free, dtype=np.int64),
                matrix=np.zeros((free, free)), flows=np.zeros(free), scratch=np.zeros(free * free + 2 * free),
                bands=np.zeros((free, 5)),
                fault=np.zeros(4), given=np.zeros((free, 2)), current_epoch=np.zeros(free, dtype=np.int64),
                current_cache=np.zeros((free, 2)), line_epoch=np.zeros(free, dtype=np.int64),
                line_cache=np.zeros((free, 3)),
            )
            self._structure = kernel.run_state(**self._buffers)
        return self._buffers, self._structure


class _Waveforms(Mapping):
    """The stored waveform of each free node, made from its midpoint crossings when it is first asked for."""

    def __init__(self, names, crossed_node, crossed_time, crossed_volts, start_time, start_volts):
        self.names, self.start_time, self.start_volts = names, start_time, start_volts
        self.where = {name: at for at, name in enumerate(names)}
        self.order = np.argsort(crossed_node, kind="stable")
        self.bounds = np.searchsorted(crossed_node[self.order], np.arange(len(names) + 1))
        self.crossed_time, self.crossed_volts = crossed_time, crossed_volts
        self.made = {}

    def __getitem__(self, name):
        if name not in self.made:
            at = self.where[name]
            mine = self.order[self.bounds[at]:self.bounds[at + 1]]
            moments = self.crossed_time[mine]
            first = min(self.start_time, moments.min()) if len(moments) else self.start_time
            self.made[name] = Waveform(np.concatenate(([first], moments)),
                                       np.concatenate(([self.start_volts[at]], self.crossed_volts[mine])))
        return self.made[name]

    def __iter__(self):
        return iter(self.names)

    def __len__(self):
        return len(self.names)
