"""The ELogic event engine: nodes step between adjacent voltage states in the time their Norton current takes."""

import dataclasses
import heapq
import math

import numpy as np

from scipy.optimize import brentq

from novolt.elogic.waveform import Waveform
from novolt.tables import states as state_sets

MOST_EVENTS = 200_000
EQUILIBRIUM_TOLERANCE = 1e-6
HYSTERESIS = 0.01
BOUNCES = 6
RULES = ("first-order", "exponential")
SCHEMES = ("elogic1", "mixed")
# A coupling capacitor counts as strong when it is more than this share of the node's own capacitance.
COUPLED_SHARE = 0.25
# ELogic-2 searches for a step time up to this long before it calls the node stalled.
LONGEST_STEP = 1e-6
JOINT = "joint"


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
    """Free nodes, the sources that drive them, devices and capacitors."""

    nodes: list
    sources: list
    devices: list
    grounded: dict
    couplings: dict
    outputs: tuple = ()


@dataclasses.dataclass
class Result:
    waveforms: dict
    events: int
    final: dict
    elogic2: int = 0

    def waveform(self, node):
        return self.waveforms[node]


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
        self.state_list = self.states.tolist()
        self.middles = ((self.states[1:] + self.states[:-1]) / 2).tolist()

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
        self.channel = [[] for _ in names]
        self.charged = [[] for _ in names]
        for number, (drain, gate, source, _, _) in enumerate(self.devices):
            if drain != source:
                self.channel[drain].append((number, True))
                self.channel[source].append((number, False))
            for terminal in {drain, gate, source}:
                self.charged[terminal].append(number)

        # coupling capacitors both ways
        self.coupled_to = [[] for _ in names]
        for (first, second), farads in stage.couplings.items():
            a, b = self.index[first], self.index[second]
            if a != b:
                self.coupled_to[a].append((b, farads))
                self.coupled_to[b].append((a, farads))

        # free neighbours of each node
        self.neighbours = [set() for _ in names]
        for drain, gate, source, _, _ in self.devices:
            for terminal in (drain, gate, source):
                self.neighbours[terminal] |= {drain, gate, source}
        for at, pairs in enumerate(self.coupled_to):
            self.neighbours[at] |= {other for other, _ in pairs}
        self.neighbours = [sorted(other for other in group if other < self.free and other != at)
                           for at, group in enumerate(self.neighbours)]

        # candidates for strong coupling
        self.partners = [set() for _ in names]
        for drain, _, source, _, _ in self.devices:
            self.partners[drain].add(source)
            self.partners[source].add(drain)
        for at, pairs in enumerate(self.coupled_to):
            self.partners[at] |= {other for other, _ in pairs}
        self.partners = [sorted(other for other in group if other < self.free and other != at)
                         for at, group in enumerate(self.partners)]
        gates = {gate for _, gate, _, _, _ in self.devices}
        outputs = {self.index[name] for name in stage.outputs if name in self.index}
        self.internal = [at < self.free and at not in gates and at not in outputs for at in range(len(names))]

    # node equations

    def norton(self, node, volts):
        """(G_N, I_N) of a node, with every other node held at its present state."""
        conductance = current = 0.0
        devices = self.devices
        for number, is_drain in self.channel[node]:
            drain, gate, source, table, nfin = devices[number]
            vs = volts[source]
            vds = volts[drain] - vs
            at_drain, at_source, i = table.terminals(volts[gate] - vs, vds, nfin)
            if is_drain:
                conductance += at_drain
                current += at_drain * vs - i
            else:
                conductance += at_source
                current += at_drain * vds + i + at_source * vs
        return conductance, current

    def node_current(self, node, volts):
        """(G_N, I_N - V_N G_N): the node's conductance and the current into it at its state.

        Both step rules and the decision whether a node moves take the current from here.
        """
        conductance, current = self.norton(node, volts)
        return conductance, current - volts[node] * conductance

    def coupled(self, node, volts, conductance, capacitance, internal):
        """The free nodes strongly coupled to node: internal stack nodes on its channels, nodes behind a coupling
        capacitor above COUPLED_SHARE of its capacitance, and nodes joined to it by more conductance than the rest
        of its devices give it. conductance is the node's G_N and internal flags the stack nodes."""
        found = []
        for other in self.partners[node]:
            if internal[other]:
                found.append(other)
                continue
            farads = sum(value for partner, value in self.coupled_to[node] if partner == other)
            joined = own = 0.0
            for number, is_drain in self.channel[node]:
                drain, gate, source, table, nfin = self.devices[number]
                if (source if is_drain else drain) != other:
                    continue
                at_drain, at_source, _ = table.terminals(volts[gate] - volts[source], volts[drain] - volts[source], nfin)
                joined += at_source if is_drain else at_drain
                own += at_drain if is_drain else at_source
            if farads > COUPLED_SHARE * capacitance or joined > conductance - own:
                found.append(other)
        return found

    def jacobian(self, members, volts, first=None):
        """Minus G and the mutual conductances among members, and the current into each at its state.

        Row a, column b is the slope of the current into a against the voltage of b, with every node outside
        members held at its state. Only channels join two members, so the slopes come from the drain and source
        conductances of the Norton pairs. first, where given, is the first member's (G_N, current), already known.
        """
        where = {node: row for row, node in enumerate(members)}
        matrix = [[0.0] * len(members) for _ in members]
        flows = []
        devices = self.devices
        for row, node in enumerate(members):
            conductance, flow = first if row == 0 and first is not None else self.node_current(node, volts)
            matrix[row][row] = -conductance
            flows.append(flow)
            for number, is_drain in self.channel[node]:
                drain, gate, source, table, nfin = devices[number]
                other = where.get(source if is_drain else drain)
                if other is None or other == row:
                    continue
                at_drain, at_source, _ = table.terminals(volts[gate] - volts[source], volts[drain] - volts[source], nfin)
                matrix[row][other] += at_source if is_drain else at_drain
        return matrix, flows

    def kirchhoff(self, node, volts):
        """The current that the devices drive into a node, summed from the table currents."""
        total = 0.0
        devices = self.devices
        for number, is_drain in self.channel[node]:
            drain, gate, source, table, nfin = devices[number]
            vs = volts[source]
            ids = table.current(volts[gate] - vs, volts[drain] - vs, nfin)
            total += -ids if is_drain else ids
        return total

    def charge(self, node, volts, level, grounded):
        """The node's charge with it at level and every other node at its present state."""
        total = grounded * level
        for other, farads in self.coupled_to[node]:
            total += farads * (level - volts[other])
        devices = self.devices
        for number in self.charged[node]:
            drain, gate, source, table, nfin = devices[number]
            vd = level if drain == node else volts[drain]
            vg = level if gate == node else volts[gate]
            vs = level if source == node else volts[source]
            qg, qd, qs = table.charges(vg - vs, vd - vs, nfin)
            if drain == node:
                total += qd
            if gate == node:
                total += qg
            if source == node:
                total += qs
        return total

    def operating_point(self, levels, supplies, guess, most_steps=400):
        """Node volts where every node current is nothing, with the sources held: damped Newton on the tables."""
        volts = [0.0] * len(self.names)
        for name, value in {**supplies, **levels}.items():
            volts[self.index[name]] = float(value)
        free = self.free
        low, high = state_sets.LOWEST + 0.01, state_sets.HIGHEST - 0.01

        def residual(values):
            for node in range(free):
                volts[node] = float(values[node])
            return np.array([self.kirchhoff(node, volts) for node in range(free)])

        # damped Newton from the guess
        values = np.clip(np.array(guess, dtype=float), low, high)
        found = residual(values)
        for _ in range(most_steps):
            jacobian = np.empty((free, free))
            for node in range(free):
                moved = values.copy()
                moved[node] += 1e-5
                jacobian[:, node] = (residual(moved) - found) / 1e-5
            try:
                step = np.linalg.lstsq(jacobian, -found, rcond=None)[0]
            except np.linalg.LinAlgError as error:
                raise ELogicError(f"the DC solve failed with the sources at {levels}: {error}") from None
            # Cap each step at 20 mV, so that leakage-held nodes stay inside the tables, and halve it until the
            # residual falls. A stack pair held only by leakage has a nearly singular Jacobian, and full steps then
            # swing it 20 mV either side of its rest for ever (FAx1 SN stage, N_M5_d and N_M6_d).
            step *= min(1.0, 0.02 / max(np.abs(step).max(), 1e-30))
            size = np.abs(found).max()
            for _ in range(20):
                trial = np.clip(values + step, low, high)
                tried = residual(trial)
                if np.abs(tried).max() < size:
                    break
                step /= 2
            values, found = trial, tried
            if np.abs(step).max() < 1e-7 and np.abs(found).max() < 1e-9:
                return {name: float(values[at]) for at, name in enumerate(self.names[:free])}
        raise ELogicError(f"no DC operating point within {most_steps} Newton steps with the sources at {levels}")

    # event simulation

    def simulate(self, inputs, supplies, initial, loads=None, most_events=MOST_EVENTS, until=()):
        """Run from the initial node volts until every node rests. inputs are Waveforms, supplies fixed volts.

        With until, the run ends sooner, once the inputs are done and each node it names has left its state and
        sits at a rail. A floating stack pair held only by leakage otherwise crawls on for microseconds in tens of
        thousands of events after the output has switched (FAx1 SN stage, N_M5_d and N_M6_d).
        """
        loads = loads or {}
        names, free, states, middles = self.names, self.free, self.state_list, self.middles
        exponential = self.rule == "exponential"
        mixed = self.scheme == "mixed"
        grounded = [self.stage.grounded.get(name, 0.0) + loads.get(name, 0.0) for name in names[:free]]
        internal = [self.internal[at] and not loads.get(names[at]) for at in range(free)]
        volts = [0.0] * len(names)
        level = [0] * len(names)
        for name in self.stage.sources:
            if name in supplies:
                volts[self.index[name]] = float(supplies[name])
            elif name not in inputs:
                raise ELogicError(f"source {name} has neither a waveform nor a supply")

        # input events
        queue, sequence = [], 0
        for name, waveform in inputs.items():
            at = self.index[name]
            start, found = waveform.events(self.states)
            level[at], volts[at] = start, states[start]
            for time, entered in found:
                sequence += 1
                queue.append((time, sequence, at, entered, -1))
        pending = len(queue)

        # initial node states
        for name in self.stage.nodes:
            at = self.index[name]
            if name not in initial:
                raise ELogicError(f"node {name} has no initial voltage")
            level[at] = state_sets.nearest(self.states, initial[name])
            volts[at] = states[level[at]]

        # charge and motion per node
        charge = [self.charge(n, volts, volts[n], grounded[n]) for n in range(free)]
        motion = [None] * free
        updated = [0.0] * free
        version = [0] * free
        last = [(-math.inf, 0)] * free
        bounces = [0] * free
        calls = 0
        records = {name: ([-math.inf], [volts[self.index[name]]]) for name in names[:free]}
        heapq.heapify(queue)

        def band(node):
            """C_N over the node's band, a point of its charge line, and its position on that line."""
            here = level[node]
            upper = self.charge(node, volts, middles[here], grounded[node]) if here + 1 < len(states) else math.inf
            lower = self.charge(node, volts, middles[here - 1], grounded[node]) if here > 0 else -math.inf
            if math.isfinite(upper) and math.isfinite(lower):
                capacitance = (upper - lower) / (middles[here] - middles[here - 1])
            else:
                centre = self.charge(node, volts, states[here], grounded[node])
                edge, middle = (upper, middles[here]) if math.isfinite(upper) else (lower, middles[here - 1])
                capacitance = (edge - centre) / (middle - states[here])
            if not capacitance > 0:
                raise ELogicError(f"node {names[node]} has a charge that does not rise with its voltage at {states[here]:.3f} V")
            anchor_charge, anchor_volts = (lower, middles[here - 1]) if math.isfinite(lower) else (upper, middles[here])
            return capacitance, anchor_charge, anchor_volts, anchor_volts + (charge[node] - anchor_charge) / capacitance

        def push(node, delay, target, now):
            nonlocal sequence
            sequence += 1
            heapq.heappush(queue, (now + max(delay, 0.0), sequence, node, target, version[node]))

        def first_step(node, now):
            """ELogic-1. Where the node's own equilibrium keeps it in its band, its Norton pair and band instead."""
            version[node] += 1
            here = level[node]
            conductance, flow = self.node_current(node, volts)
            capacitance, anchor_charge, anchor_volts, position = band(node)
            motion[node] = (capacitance, anchor_charge, anchor_volts, flow, conductance, volts[node])

            # Make a step back over the edge just crossed take a little more voltage, and never at the instant
            # of the crossing. Strongly coupled pairs such as a stack node and the output otherwise trade steps
            # forever without time passing.
            moved_at, moved = last[node]
            if bounces[node] >= BOUNCES:
                # A node that bounces between two states while nothing else moves rests under ELogic-1 alone until an
                # input or a neighbour makes real progress. The mixed scheme hands it to ELogic-2 instead, which moves
                # it only the way the joint equilibrium lies.
                if mixed:
                    return conductance, flow, capacitance, anchor_charge, anchor_volts
                motion[node] = (capacitance, anchor_charge, anchor_volts, 0.0, 0.0, volts[node])
                return None
            top = middles[here] + (HYSTERESIS * (states[here + 1] - states[here]) if moved == -1 else 0.0) \
                if here + 1 < len(states) else math.inf
            bottom = middles[here - 1] - (HYSTERESIS * (states[here] - states[here - 1]) if moved == 1 else 0.0) \
                if here > 0 else -math.inf
            held = moved_at == now
            if position > top and not (held and moved == -1):
                push(node, 0.0, here + 1, now)
                return None
            if position < bottom and not (held and moved == 1):
                push(node, 0.0, here - 1, now)
                return None

            # charging through the Norton pair
            present = flow - conductance * (position - volts[node])
            if conductance > 0:
                resting = volts[node] + flow / conductance
                if resting > top + EQUILIBRIUM_TOLERANCE and present > 0:
                    target, edge = here + 1, top
                elif resting < bottom - EQUILIBRIUM_TOLERANCE and present < 0:
                    target, edge = here - 1, bottom
                else:
                    return conductance, flow, capacitance, anchor_charge, anchor_volts
                if exponential:
                    delay = capacitance / conductance * math.log((resting - position) / (resting - edge))
                else:
                    delay = capacitance * (edge - position) / present
            elif present > 0 and math.isfinite(top):
                target, delay = here + 1, capacitance * (top - position) / present
            elif present < 0 and math.isfinite(bottom):
                target, delay = here - 1, capacitance * (position - bottom) / -present
            else:
                return conductance, flow, capacitance, anchor_charge, anchor_volts
            push(node, delay, target, now)
            return None

        def second_step(node, now, own):
            """ELogic-2: the time the node takes to its next state, with its strongly coupled nodes as unknowns
            beside it and their capacitors discretised by the trapezoidal rule. False where their joint
            equilibrium keeps the node in its band."""
            nonlocal calls
            conductance, flow, capacitance, anchor_charge, anchor_volts = own
            members = [node, *self.coupled(node, volts, conductance, capacitance, internal)]
            if len(members) == 1:
                return False

            # joint equilibrium of the linearised members
            matrix, flows = self.jacobian(members, volts, (conductance, flow))
            try:
                shift = np.linalg.solve(np.array(matrix), -np.array(flows))
            except np.linalg.LinAlgError:
                return False
            here = level[node]
            top = middles[here] if here + 1 < len(states) else math.inf
            bottom = middles[here - 1] if here > 0 else -math.inf
            resting = volts[node] + float(shift[0])
            if not (resting > top + EQUILIBRIUM_TOLERANCE or resting < bottom - EQUILIBRIUM_TOLERANCE):
                return False
            calls += 1

            # one trapezoidal step of length tau from the present positions
            bands = [band(member) for member in members]
            position = [found[3] for found in bands]
            farads = [found[0] for found in bands]
            offset = [position[row] - volts[member] for row, member in enumerate(members)]
            current = [flows[row] + sum(matrix[row][column] * offset[column] for column in range(len(members)))
                       for row in range(len(members))]

            # In the modes of the conductance matrix over C the step is a sum of simple fractions of tau, cheap to
            # evaluate again.
            rates, vectors = np.linalg.eig(np.array(matrix) / np.array(farads)[:, None])
            try:
                weights = vectors[0] * np.linalg.solve(vectors, np.array(current) / np.array(farads))
            except np.linalg.LinAlgError:
                raise ELogicError(f"the ELogic-2 system of node {names[node]} has no full set of modes") from None
            modes = list(zip(weights.tolist(), (rates / 2).tolist()))

            def displacement(tau):
                return sum(weight * tau / (1 - tau * rate) for weight, rate in modes).real

            goal = top if resting > top else bottom
            target = here + (1 if goal == top else -1)
            if (goal - position[0]) * (resting - position[0]) <= 0:
                push(node, 0.0, target, now)
                return True
            tau = _first_reach(lambda tau: displacement(tau) - (goal - position[0]),
                               capacitance * abs(goal - position[0]) / max(abs(current[0]), 1e-18))
            if tau is None:
                return False
            motion[node] = (JOINT, now, position[0], capacitance, anchor_charge, anchor_volts, displacement)
            push(node, tau, target, now)
            return True

        def advance(nodes, now):
            for node in nodes:
                elapsed = now - updated[node]
                updated[node] = now
                if elapsed <= 0 or motion[node] is None:
                    continue
                if motion[node][0] is JOINT:
                    # The joint motion is one trapezoidal step from its start, so it is taken afresh each time.
                    _, start, origin, capacitance, anchor_charge, anchor_volts, displacement = motion[node]
                    position = origin + displacement(now - start)
                    charge[node] = anchor_charge + capacitance * (position - anchor_volts)
                    continue
                capacitance, anchor_charge, anchor_volts, flow, conductance, at_state = motion[node]
                position = anchor_volts + (charge[node] - anchor_charge) / capacitance
                if conductance > 0 and exponential:
                    resting = at_state + flow / conductance
                    position = resting + (position - resting) * math.exp(-conductance * elapsed / capacitance)
                elif conductance > 0:
                    # Stop the first-order charge at the equilibrium, since it keeps the current the node had when
                    # last examined. A node resting inside its band would otherwise drift through it.
                    resting = at_state + flow / conductance
                    moved = position + (flow - conductance * (position - at_state)) * elapsed / capacitance
                    position = min(moved, resting) if resting >= position else max(moved, resting)
                else:
                    position += (flow - conductance * (position - at_state)) * elapsed / capacitance
                charge[node] = anchor_charge + capacitance * (position - anchor_volts)

        def schedule(nodes, now):
            """ELogic-1 for each node, and under the mixed scheme ELogic-2 where it must step but cannot."""
            for node in nodes:
                own = first_step(node, now)
                if own is not None and mixed:
                    second_step(node, now, own)

        start_time = queue[0][0] if queue else 0.0
        for node in range(free):
            updated[node] = start_time
        schedule(range(free), start_time)

        # event loop
        watched = [self.index[name] for name in until]
        starting = {node: level[node] for node in watched}
        rails = {state_sets.nearest(self.states, 0.0), state_sets.nearest(self.states, self.vdd)}
        events = 0
        while queue:
            now, _, at, entered, stamp = heapq.heappop(queue)
            if at < free and stamp != version[at]:
                continue
            events += 1
            if events > most_events:
                raise ELogicError(f"more than {most_events} events; the stage does not settle")
            touched = self.neighbours[at]
            advance(touched, now)
            if at < free:
                advance((at,), now)
                crossed = middles[min(level[at], entered)]
                times, levels = records[names[at]]
                times.append(now)
                levels.append(crossed)
                direction = 1 if entered > level[at] else -1
                if direction == -last[at][1]:
                    bounces[at] += 1
                else:
                    bounces[at] = 0
                    for node in touched:
                        bounces[node] = 0
                last[at] = (now, direction)
            else:
                bounces[:] = [0] * free

            # step and reschedule
            level[at], volts[at] = entered, states[entered]
            schedule([*touched, at] if at < free else touched, now)

            # outputs switched
            if at >= free:
                pending -= 1
            if watched and not pending and all(level[node] != starting[node] and level[node] in rails for node in watched):
                break

        waveforms = {}
        for name in names[:free]:
            times, levels = records[name]
            times[0] = min([start_time, *times[1:]])
            waveforms[name] = Waveform(times, levels)
        final = {name: volts[self.index[name]] for name in names[:free]}
        return Result(waveforms, events, final, calls)


def _first_reach(gap, guess):
    """The shortest step, widened from a sixteenth of guess (but no less than an attosecond) up to LONGEST_STEP, at
    which gap changes sign; None where it does not."""
    tau = min(max(guess / 16, 1e-18), LONGEST_STEP)
    before = gap(tau)
    while tau < LONGEST_STEP:
        wider = min(tau * 4, LONGEST_STEP)
        after = gap(wider)
        if (after > 0) != (before > 0):
            return brentq(gap, tau, wider, xtol=1e-17, rtol=1e-9)
        tau, before = wider, after
    return None
