"""The compiled part of the ELogic engine: node equations, ELogic-1 and ELogic-2 steps and the event loop.

Everything here runs under numba on flat arrays that `Engine` packs once per stage. A failure is recorded in the
fault array and the run returns, so that the Python side raises it with its own words.
"""

import math

import numpy as np
from numba import njit, types
from numba.experimental import structref

from novolt.tables.norton import SWEEP_STEP, charges, corner, bilinear, terminals

EQUILIBRIUM_TOLERANCE = 1e-6
HYSTERESIS = 0.01
BOUNCES = 6
# A coupling capacitor counts as strong when it is more than this share of the node's own capacitance.
COUPLED_SHARE = 0.25
# The rest solve puts this pseudo capacitance on every node, and takes steps of REST_FIRST growing to REST_LONGEST
# seconds, each moving no node more than REST_LARGEST volts. The rest is found once no node moves by REST_SETTLED.
REST_FARADS, REST_FIRST, REST_LONGEST = 1e-16, 1e-12, 1.0
REST_LARGEST, REST_SETTLED = 0.05, 1e-6
# A joint system starts with its count, its goal and theta, the implicit share of its step.
HEADER = 3
TRAPEZOIDAL, BACKWARD_EULER = 0.5, 1.0
# ELogic-2 searches for a step time from an attosecond up to this long before it calls the node stalled.
SHORTEST_STEP, LONGEST_STEP = 1e-18, 1e-6
# Brent's method on the step time, with the tolerances and iteration limit of scipy.optimize.brentq
XTOL, RTOL, MOST_ITERATIONS = 1e-17, 1e-9, 100

# fault codes
TABLE_RANGE, NOT_RISING, TOO_MANY_EVENTS, NO_CONVERGENCE, NO_ROOM = 1, 2, 3, 4, 5
# outcomes of a step search
REACHED, UNREACHED, UNCONVERGED, MALFORMED = 0, 1, 2, 3
# kinds of motion
RESTING, FIRST, JOINT = 0, 1, 2



# Stage and run data go to the kernel as structure references, one pointer each. A named tuple of the same arrays
# is passed by value into every compiled call, which made one charge sum three times slower.

@structref.register
class _StageType(types.StructRef):
    def preprocess_fields(self, fields):
        return tuple((name, types.unliteral(kind)) for name, kind in fields)


class Packed(structref.StructRefProxy):
    """Per-stage arrays: device terminals, tables and fins, and per-node lists as CSR offsets. Linked nodes are
    those joined by a linear conductance, a wire branch."""


STAGE_FIELDS = (
    "drain", "gate", "source", "table", "nfin", "grids", "models",
    "channel_start", "channel_device", "channel_drain",
    "charged_start", "charged_device",
    "coupled_start", "coupled_node", "coupled_farads",
    "neighbour_start", "neighbour_node",
    "partner_start", "partner_node",
    "linked_start", "linked_node", "linked_siemens",
)
structref.define_proxy(Packed, _StageType, STAGE_FIELDS)


def packed(**arrays):
    return Packed(*(arrays[name] for name in STAGE_FIELDS))


# node equations

@njit(cache=True, inline="always")
def _table_fault(fault, table, vgs, vds):
    if fault[0] == 0:
        fault[0], fault[1], fault[2], fault[3] = TABLE_RANGE, table, vgs, vds


@njit(cache=True, inline="always")
def device_terminals(stage, number, volts, fault):
    """(G at the drain, G at the source, I) of one device at the present node volts."""
    vs = volts[stage.source[number]]
    vgs = volts[stage.gate[number]] - vs
    vds = volts[stage.drain[number]] - vs
    table = stage.table[number]
    inside, at_drain, at_source, current = terminals(stage.grids[table], stage.models[table], vgs, vds,
                                                     stage.nfin[number])
    if not inside:
        _table_fault(fault, table, vgs, vds)
    return at_drain, at_source, current


@njit(cache=True, inline="always")
def norton(stage, node, volts, fault):
    """(G_N, I_N) of a node, with every other node held at its present state."""
    conductance = 0.0
    current = 0.0
    for at in range(stage.channel_start[node], stage.channel_start[node + 1]):
        number = stage.channel_device[at]
        at_drain, at_source, i = device_terminals(stage, number, volts, fault)
        vs = volts[stage.source[number]]
        if stage.channel_drain[at]:
            conductance += at_drain
            current += at_drain * vs - i
        else:
            conductance += at_source
            current += at_drain * (volts[stage.drain[number]] - vs) + i + at_source * vs
    for at in range(stage.linked_start[node], stage.linked_start[node + 1]):
        siemens = stage.linked_siemens[at]
        conductance += siemens
        current += siemens * volts[stage.linked_node[at]]
    return conductance, current


@njit(cache=True, inline="always")
def node_current(stage, node, volts, fault):
    """(G_N, I_N - V_N G_N): the node's conductance and the current into it at its state.

    Both step rules and the decision whether a node moves take the current from here.
    """
    conductance, current = norton(stage, node, volts, fault)
    return conductance, current - volts[node] * conductance


@njit(cache=True)
def kirchhoff(stage, node, volts, fault):
    """The current that the devices and wires drive into a node, summed from the table currents."""
    total = 0.0
    for at in range(stage.channel_start[node], stage.channel_start[node + 1]):
        number = stage.channel_device[at]
        vs = volts[stage.source[number]]
        vgs = volts[stage.gate[number]] - vs
        vds = volts[stage.drain[number]] - vs
        table = stage.table[number]
        grid = stage.grids[table]
        inside, i, j, u, w = corner(grid, vgs, vds)
        if not inside:
            _table_fault(fault, table, vgs, vds)
        ids = stage.nfin[number] * bilinear(grid, 0, i, j, u, w)
        total += -ids if stage.channel_drain[at] else ids
    for at in range(stage.linked_start[node], stage.linked_start[node + 1]):
        total += stage.linked_siemens[at] * (volts[stage.linked_node[at]] - volts[node])
    return total


# DC rest of a stage

@njit(cache=True)
def dc_system(stage, volts, free, shunt, found, matrix, fault):
    """The current into each free node, less its shunt to ground, into found, and its slope against the voltage of
    every free node into matrix.

    The slopes are those of the bilinear current itself, not the gds and gm layers. Those are smooth where the
    bilinear current has a kink at every grid line, and a floating stack pair then chatters a millivolt about a
    kink for ever (FAx1_R SN stage, N_M5_d and N_M6_d, with A, B and CI low).
    """
    found[:free] = 0.0
    matrix[:free, :free] = 0.0
    for number in range(len(stage.drain)):
        drain, gate, source = stage.drain[number], stage.gate[number], stage.source[number]
        if drain == source or (drain >= free and source >= free):
            continue
        vs = volts[source]
        vgs = volts[gate] - vs
        vds = volts[drain] - vs
        table = stage.table[number]
        grid = stage.grids[table]
        inside, i, j, u, w = corner(grid, vgs, vds)
        if not inside:
            _table_fault(fault, table, vgs, vds)
            return
        nfin = stage.nfin[number]
        low = grid[0, i, j] + (grid[0, i, j + 1] - grid[0, i, j]) * w
        high = grid[0, i + 1, j] + (grid[0, i + 1, j + 1] - grid[0, i + 1, j]) * w
        ids = nfin * (low + (high - low) * u)
        gm = nfin * (high - low) / SWEEP_STEP
        gds = nfin * ((grid[0, i, j + 1] - grid[0, i, j]) * (1 - u)
                      + (grid[0, i + 1, j + 1] - grid[0, i + 1, j]) * u) / SWEEP_STEP
        # ids leaves the drain and enters the source
        for terminal, sign in ((drain, -1.0), (source, 1.0)):
            if terminal >= free:
                continue
            found[terminal] += sign * ids
            if drain < free:
                matrix[terminal, drain] += sign * gds
            if gate < free:
                matrix[terminal, gate] += sign * gm
            if source < free:
                matrix[terminal, source] -= sign * (gm + gds)
    for node in range(free):
        found[node] -= shunt * volts[node]
        matrix[node, node] -= shunt
        for at in range(stage.linked_start[node], stage.linked_start[node + 1]):
            other, siemens = stage.linked_node[at], stage.linked_siemens[at]
            found[node] += siemens * (volts[other] - volts[node])
            matrix[node, node] -= siemens
            if other < free:
                matrix[node, other] += siemens


@njit(cache=True)
def dc_rest(stage, volts, free, shunt, low, high, most_steps, fault):
    """The free volts where every node current is nothing, with the sources held, found from the volts given by
    pseudo-transient continuation: the count of steps taken, or -1 where the rest was not found in most_steps.

    Each step is one linearised backward-Euler step of the stage with REST_FARADS on every node. Along a direction
    whose conductance is far above REST_FARADS / dt the step is Newton's, and along a nearly floating one, such
    as a stack pair held only by leakage, it is held to what that direction's current moves in dt, so each
    direction takes its own step. dt grows while no node moves more than REST_LARGEST and shrinks where one would,
    and the rest is found once dt has reached REST_LONGEST and no node moves more than REST_SETTLED.
    """
    found = np.empty(free)
    matrix = np.empty((free, free))
    damped = np.empty((free, free))
    interval = REST_FIRST
    for steps in range(most_steps):
        dc_system(stage, volts, free, shunt, found, matrix, fault)
        if fault[0] != 0:
            return -1
        damped[:, :] = matrix
        for node in range(free):
            damped[node, node] -= REST_FARADS / interval
        step = np.linalg.solve(damped, -found)
        largest = np.abs(step).max()
        if largest > REST_LARGEST:
            interval /= 4
            continue
        moved = 0.0
        for node in range(free):
            value = min(max(volts[node] + step[node], low), high)
            moved = max(moved, abs(value - volts[node]))
            volts[node] = value
        if interval >= REST_LONGEST and moved < REST_SETTLED:
            return steps + 1
        interval = min(interval * (8 if largest < REST_LARGEST / 10 else 2), REST_LONGEST)
    return -1


@njit(cache=True, inline="always")
def charge(stage, node, volts, level, grounded, fault):
    """The node's charge with it at level and every other node at its present state."""
    total = grounded * level
    for at in range(stage.coupled_start[node], stage.coupled_start[node + 1]):
        total += stage.coupled_farads[at] * (level - volts[stage.coupled_node[at]])
    for at in range(stage.charged_start[node], stage.charged_start[node + 1]):
        number = stage.charged_device[at]
        drain, gate, source = stage.drain[number], stage.gate[number], stage.source[number]
        vd = level if drain == node else volts[drain]
        vg = level if gate == node else volts[gate]
        vs = level if source == node else volts[source]
        table = stage.table[number]
        inside, qg, qd, qs = charges(stage.grids[table], vg - vs, vd - vs)
        if not inside:
            _table_fault(fault, table, vg - vs, vd - vs)
        nfin = stage.nfin[number]
        if drain == node:
            total += nfin * qd
        if gate == node:
            total += nfin * qg
        if source == node:
            total += nfin * qs
    return total


@njit(cache=True)
def coupled(stage, node, volts, conductance, capacitance, internal, found, fault):
    """How many free nodes are strongly coupled to node, written to the front of found: internal stack nodes on
    its channels, nodes behind a coupling capacitor above COUPLED_SHARE of its capacitance, nodes joined to it
    by more channel conductance than the rest of its devices give it, and nodes joined to it by a wire of more
    conductance than all its devices give it (finding R2)."""
    wired, _ = wire_conductance(stage, node, len(internal))
    count = 0
    for at in range(stage.partner_start[node], stage.partner_start[node + 1]):
        other = stage.partner_node[at]
        if internal[other]:
            found[count] = other
            count += 1
            continue
        farads = 0.0
        for near in range(stage.coupled_start[node], stage.coupled_start[node + 1]):
            if stage.coupled_node[near] == other:
                farads += stage.coupled_farads[near]
        joined = 0.0
        own = 0.0
        for channel in range(stage.channel_start[node], stage.channel_start[node + 1]):
            number = stage.channel_device[channel]
            is_drain = stage.channel_drain[channel]
            if (stage.source[number] if is_drain else stage.drain[number]) != other:
                continue
            at_drain, at_source, _ = device_terminals(stage, number, volts, fault)
            joined += at_source if is_drain else at_drain
            own += at_drain if is_drain else at_source
        linked = 0.0
        for near in range(stage.linked_start[node], stage.linked_start[node + 1]):
            if stage.linked_node[near] == other:
                linked += stage.linked_siemens[near]
        if (farads > COUPLED_SHARE * capacitance or joined > conductance - own - wired
                or linked > conductance - wired):
            found[count] = other
            count += 1
    return count


@njit(cache=True)
def jacobian(stage, members, count, volts, known, given, matrix, flows, fault):
    """Minus G and the mutual conductances among the first count members into matrix, and the current into each
    at its state into flows.

    Row a, column b is the slope of the current into a against the voltage of b, with every node outside
    members held at its state. Channels and wires join two members, so the slopes come from the drain and
    source conductances of the Norton pairs and from the wire conductances. The first known members take their
    G_N and current from the rows of given.
    """
    matrix[:count, :count] = 0.0
    for row in range(count):
        node = members[row]
        if row < known:
            conductance, flow = given[row, 0], given[row, 1]
        else:
            conductance, flow = node_current(stage, node, volts, fault)
        matrix[row, row] = -conductance
        flows[row] = flow
        for at in range(stage.channel_start[node], stage.channel_start[node + 1]):
            number = stage.channel_device[at]
            is_drain = stage.channel_drain[at]
            far = stage.source[number] if is_drain else stage.drain[number]
            other = -1
            for column in range(count):
                if members[column] == far:
                    other = column
                    break
            if other < 0 or other == row:
                continue
            at_drain, at_source, _ = device_terminals(stage, number, volts, fault)
            matrix[row, other] += at_source if is_drain else at_drain
        for at in range(stage.linked_start[node], stage.linked_start[node + 1]):
            far = stage.linked_node[at]
            for column in range(count):
                if members[column] == far and column != row:
                    matrix[row, column] += stage.linked_siemens[at]
                    break


# small dense solves

@njit(cache=True)
def solve(data, matrix, vector, result, count):
    """Solves the count by count system whose matrix lies by rows at offset matrix of data and whose right side
    lies at offset vector, into offset result, by elimination with partial pivoting. False where a pivot is
    exactly zero, as LAPACK reports a singular matrix. The matrix and right side are overwritten."""
    for column in range(count):
        pivot = column
        for row in range(column + 1, count):
            if abs(data[matrix + row * count + column]) > abs(data[matrix + pivot * count + column]):
                pivot = row
        if data[matrix + pivot * count + column] == 0.0:
            return False
        if pivot != column:
            for at in range(column, count):
                first, second = matrix + column * count + at, matrix + pivot * count + at
                data[first], data[second] = data[second], data[first]
            data[vector + column], data[vector + pivot] = data[vector + pivot], data[vector + column]
        for row in range(column + 1, count):
            share = data[matrix + row * count + column] / data[matrix + column * count + column]
            if share != 0.0:
                for at in range(column, count):
                    data[matrix + row * count + at] -= share * data[matrix + column * count + at]
                data[vector + row] -= share * data[vector + column]
    for row in range(count - 1, -1, -1):
        total = data[vector + row]
        for at in range(row + 1, count):
            total -= data[matrix + row * count + at] * data[result + at]
        data[result + row] = total / data[matrix + row * count + row]
    return True


@njit(cache=True)
def displacement(system, tau):
    """How far the first member moves in one step of length tau: the first component of x in
    (I - theta tau A) x = tau b, with A the conductance matrix over C, b the members' currents over C and theta
    one half (the trapezoidal rule) or one (backward Euler).

    system holds the count, the goal and theta, then A by rows and b, and then room for the solve.
    """
    count = int(system[0])
    share = system[2]
    rates, currents = HEADER, HEADER + count * count
    matrix, vector, result = currents + count, currents + count + count * count, currents + 2 * count + count * count
    for row in range(count):
        for column in range(count):
            system[matrix + row * count + column] = -tau * share * system[rates + row * count + column]
        system[matrix + row * count + row] += 1.0
        system[vector + row] = tau * system[currents + row]
    if not solve(system, matrix, vector, result, count):
        return math.nan
    return system[result]


@njit(cache=True)
def system_size(count):
    return HEADER + 2 * count * count + 3 * count


def joint_system(rates, currents, goal, share=TRAPEZOIDAL):
    """The layout that displacement reads: A (the conductance matrix over C), b (the currents over C), the goal
    and theta, with room for the solve."""
    rates, currents = np.asarray(rates, dtype=np.float64), np.asarray(currents, dtype=np.float64)
    count = len(currents)
    if rates.shape != (count, count):
        raise ValueError(f"a joint system of {count} members needs a {count} by {count} matrix, not {rates.shape}")
    system = np.zeros(system_size(count))
    system[0], system[1], system[2] = count, goal, share
    system[HEADER:HEADER + count * count] = rates.ravel()
    system[HEADER + count * count:HEADER + count * count + count] = currents
    return system


@njit(cache=True)
def joint_gap(tau, system):
    return displacement(system, tau) - system[1]


# step search

@njit(cache=True)
def _brent(low, high, system):
    """(outcome, root, evaluations) of the joint gap between low and high, whose signs differ: the method of
    scipy.optimize.brentq, with its tolerances and iteration limit."""
    previous, current = low, high
    f_previous, f_current = joint_gap(previous, system), joint_gap(current, system)
    if f_previous == 0.0:
        return REACHED, previous, 2
    if f_current == 0.0:
        return REACHED, current, 2
    block = f_block = 0.0
    step_before = step = 0.0
    for iteration in range(MOST_ITERATIONS):
        if f_previous != 0.0 and f_current != 0.0 and (f_previous < 0.0) != (f_current < 0.0):
            block, f_block = previous, f_previous
            step_before = step = current - previous
        if abs(f_block) < abs(f_current):
            previous, current, block = current, block, current
            f_previous, f_current, f_block = f_current, f_block, f_current
        delta = (XTOL + RTOL * abs(current)) / 2
        bisect = (block - current) / 2
        if f_current == 0.0 or abs(bisect) < delta:
            return REACHED, current, 2 + iteration
        if abs(step_before) > delta and abs(f_current) < abs(f_previous):
            if previous == block:
                trial = -f_current * (current - previous) / (f_current - f_previous)
            else:
                slope_previous = (f_previous - f_current) / (previous - current)
                slope_block = (f_block - f_current) / (block - current)
                trial = -f_current * (f_block * slope_block - f_previous * slope_previous) \
                    / (slope_block * slope_previous * (f_block - f_previous))
            if 2 * abs(trial) < min(abs(step_before), 3 * abs(bisect) - delta):
                step_before, step = step, trial
            else:
                step_before = step = bisect
        else:
            step_before = step = bisect
        previous, f_previous = current, f_current
        if abs(step) > delta:
            current += step
        else:
            current += delta if bisect > 0 else -delta
        f_current = joint_gap(current, system)
    return UNCONVERGED, current, 2 + MOST_ITERATIONS


@njit(cache=True)
def _first_reach(guess, system):
    """(outcome, tau, evaluations): the shortest step at which the joint gap of system changes sign, searched
    from a sixteenth of guess (but no less than an attosecond), narrowed where the goal is already passed there
    and widened up to LONGEST_STEP where it is not, and UNREACHED where the sign does not change. A system
    without room for its solve is MALFORMED."""
    if len(system) < HEADER or not 1 <= system[0] <= 64 or len(system) < system_size(int(system[0])) \
            or not 0 < system[2] <= 1:
        return MALFORMED, math.nan, 0
    tau = min(max(guess / 16, SHORTEST_STEP), LONGEST_STEP)
    before = joint_gap(tau, system)
    evaluations = 1

    # A far wire end carries no current of its own at its state, so its guess is far too long and the joint
    # motion can already lie past the goal there. Narrow the step until it does not.
    while tau > SHORTEST_STEP and (before > 0) == (system[1] > 0):
        shorter = max(tau / 4, SHORTEST_STEP)
        after = joint_gap(shorter, system)
        evaluations += 1
        if (after > 0) != (before > 0):
            outcome, root, more = _brent(shorter, tau, system)
            return outcome, root, evaluations + more
        tau, before = shorter, after
    while tau < LONGEST_STEP:
        wider = min(tau * 4, LONGEST_STEP)
        after = joint_gap(wider, system)
        evaluations += 1
        if (after > 0) != (before > 0):
            outcome, root, more = _brent(tau, wider, system)
            return outcome, root, evaluations + more
        tau, before = wider, after
    return UNREACHED, math.nan, evaluations


# one run

@structref.register
class _RunType(types.StructRef):
    def preprocess_fields(self, fields):
        return tuple((name, types.unliteral(kind)) for name, kind in fields)


class Run(structref.StructRefProxy):
    """Per-node state of one run, and room for the ELogic-2 system."""


RUN_FIELDS = (
    "states", "middles", "grounded", "internal", "level", "volts", "charge", "updated", "version", "last_time",
    "last_direction", "bounces", "motion", "first", "joint", "joint_start", "pending", "pending_time",
    "pending_order", "pending_target", "counters", "members", "matrix", "flows", "scratch", "bands", "fault",
    "given", "current_epoch", "current_cache", "line_epoch", "line_cache",
)
structref.define_proxy(Run, _RunType, RUN_FIELDS)


def run_state(**arrays):
    return Run(*(arrays[name] for name in RUN_FIELDS))


# counters: the last order given to an event, ELogic-2 calls, and the count of state changes, which dates the
# memos of node currents and charge lines
SEQUENCE, CALLS, EPOCH = 0, 1, 2


@njit(cache=True)
def band(stage, run, node):
    """(C_N over the node's band, a point of its charge line, and its position on that line); C_N is 0 where the
    charge does not rise, with the fault set."""
    capacitance, anchor_charge, anchor_volts = charge_line(stage, run, node)
    if run.fault[0] != 0:
        return 0.0, 0.0, 0.0, 0.0
    return capacitance, anchor_charge, anchor_volts, anchor_volts + (run.charge[node] - anchor_charge) / capacitance


@njit(cache=True)
def charge_line(stage, run, node):
    """The node's charge line over its band, as C_N and one point, remembered until any state next changes."""
    epoch = run.counters[EPOCH]
    if run.line_epoch[node] == epoch:
        return run.line_cache[node, 0], run.line_cache[node, 1], run.line_cache[node, 2]
    states, middles, volts, fault = run.states, run.middles, run.volts, run.fault
    here = run.level[node]
    last = len(states) - 1
    grounded = run.grounded[node]
    upper = charge(stage, node, volts, middles[here], grounded, fault) if here < last else math.inf
    lower = charge(stage, node, volts, middles[here - 1], grounded, fault) if here > 0 else -math.inf
    if math.isfinite(upper) and math.isfinite(lower):
        capacitance = (upper - lower) / (middles[here] - middles[here - 1])
    else:
        centre = charge(stage, node, volts, states[here], grounded, fault)
        if math.isfinite(upper):
            capacitance = (upper - centre) / (middles[here] - states[here])
        else:
            capacitance = (lower - centre) / (middles[here - 1] - states[here])
    if not capacitance > 0:
        if fault[0] == 0:
            fault[0], fault[1], fault[2] = NOT_RISING, node, states[here]
        return 0.0, 0.0, 0.0
    if math.isfinite(lower):
        anchor_charge, anchor_volts = lower, middles[here - 1]
    else:
        anchor_charge, anchor_volts = upper, middles[here]
    run.line_epoch[node] = epoch
    run.line_cache[node, 0], run.line_cache[node, 1], run.line_cache[node, 2] = capacitance, anchor_charge, anchor_volts
    return capacitance, anchor_charge, anchor_volts


@njit(cache=True)
def current_now(stage, run, node):
    """node_current, remembered until any state next changes."""
    epoch = run.counters[EPOCH]
    if run.current_epoch[node] != epoch:
        conductance, flow = node_current(stage, node, run.volts, run.fault)
        run.current_cache[node, 0], run.current_cache[node, 1] = conductance, flow
        run.current_epoch[node] = epoch
    return run.current_cache[node, 0], run.current_cache[node, 1]


@njit(cache=True, inline="always")
def push(run, node, delay, target, now):
    run.counters[SEQUENCE] += 1
    run.pending[node] = True
    run.pending_time[node] = now + max(delay, 0.0)
    run.pending_order[node] = run.counters[SEQUENCE]
    run.pending_target[node] = target


@njit(cache=True)
def first_step(stage, run, node, now, exponential, mixed):
    """ELogic-1. True where the node's own equilibrium keeps it in its band and ELogic-2 may take it, with its
    Norton pair and band left in run.first."""
    states, middles, volts = run.states, run.middles, run.volts

    # A far wire end, which has no channel, that follows its driver's joint motion keeps it and its next
    # crossing. Solving it on its own as well only to be overwritten by the driver's next solve made a path of
    # INVx1_R into three wires seven times slower.
    if mixed and run.motion[node] == JOINT and stage.channel_start[node] == stage.channel_start[node + 1]:
        here = run.level[node]
        position = band(stage, run, node)[3]
        if run.fault[0] != 0:
            return False
        if here < len(states) - 1 and position > middles[here]:
            push(run, node, 0.0, here + 1, now)
        elif here > 0 and position < middles[here - 1]:
            push(run, node, 0.0, here - 1, now)
        return False

    run.version[node] += 1
    run.pending[node] = False
    here = run.level[node]
    conductance, flow = current_now(stage, run, node)
    if run.fault[0] != 0:
        return False
    capacitance, anchor_charge, anchor_volts, position = band(stage, run, node)
    if run.fault[0] != 0:
        return False
    motion = run.first[node]
    run.motion[node] = FIRST
    motion[0], motion[1], motion[2], motion[3], motion[4], motion[5] = \
        capacitance, anchor_charge, anchor_volts, flow, conductance, volts[node]

    # Make a step back over the edge just crossed take a little more voltage, and never at the instant of the
    # crossing. Strongly coupled pairs such as a stack node and the output otherwise trade steps forever without
    # time passing.
    moved = run.last_direction[node]
    if run.bounces[node] >= BOUNCES:
        # A node that bounces between two states while nothing else moves rests under ELogic-1 alone until an
        # input or a neighbour makes real progress. The mixed scheme hands it to ELogic-2 instead, which moves it
        # only the way the joint equilibrium lies.
        if mixed:
            return True
        motion[3], motion[4] = 0.0, 0.0
        return False
    last = len(states) - 1
    if here < last:
        top = middles[here] + (HYSTERESIS * (states[here + 1] - states[here]) if moved == -1 else 0.0)
    else:
        top = math.inf
    if here > 0:
        bottom = middles[here - 1] - (HYSTERESIS * (states[here] - states[here - 1]) if moved == 1 else 0.0)
    else:
        bottom = -math.inf
    held = run.last_time[node] == now
    if position > top and not (held and moved == -1):
        push(run, node, 0.0, here + 1, now)
        return False
    if position < bottom and not (held and moved == 1):
        push(run, node, 0.0, here - 1, now)
        return False

    # A node tied by a wire stiffer than its devices takes its current from the neighbour's state, which is up
    # to half a state off the neighbour's charge, and that error passes the device current itself (INVx1_R into
    # a 2 um wire, 1.0 ps fast). The mixed scheme hands such a node to ELogic-2, which takes both from their
    # charge.
    if mixed:
        wired, tied = wire_conductance(stage, node, len(run.grounded))
        if tied > 0 and tied > conductance - wired:
            return True

    # charging through the Norton pair
    present = flow - conductance * (position - volts[node])
    if conductance > 0:
        resting = volts[node] + flow / conductance
        if resting > top + EQUILIBRIUM_TOLERANCE and present > 0:
            target, edge = here + 1, top
        elif resting < bottom - EQUILIBRIUM_TOLERANCE and present < 0:
            target, edge = here - 1, bottom
        else:
            return True
        if exponential:
            delay = capacitance / conductance * math.log((resting - position) / (resting - edge))
        else:
            delay = capacitance * (edge - position) / present
    elif present > 0 and math.isfinite(top):
        target, delay = here + 1, capacitance * (top - position) / present
    elif present < 0 and math.isfinite(bottom):
        target, delay = here - 1, capacitance * (position - bottom) / -present
    else:
        return True
    push(run, node, delay, target, now)
    return False


@njit(cache=True)
def second_step(stage, run, node, now, exponential):
    """ELogic-2: the time the node takes to its next state, with its strongly coupled nodes as unknowns beside it
    and their capacitors discretised by the trapezoidal rule, or by backward Euler where a wire joins them.
    Nothing happens where their joint equilibrium keeps the node in its band. The node's wire partners move along
    the same joint motion until its next event."""
    states, middles, volts, fault = run.states, run.middles, run.volts, run.fault
    own = run.first[node]
    capacitance, flow, conductance = own[0], own[3], own[4]
    members = run.members
    members[0] = node
    count = 1 + coupled(stage, node, volts, conductance, capacitance, run.internal, members[1:], fault)
    if fault[0] != 0 or count == 1:
        return

    # joint equilibrium of the linearised members
    matrix, flows = run.matrix, run.flows
    given = run.given
    given[0, 0], given[0, 1] = conductance, flow
    for row in range(1, count):
        given[row, 0], given[row, 1] = current_now(stage, run, members[row])
    jacobian(stage, members, count, volts, count, given, matrix, flows, fault)
    if fault[0] != 0:
        return
    work = run.scratch
    for row in range(count):
        for column in range(count):
            work[row * count + column] = matrix[row, column]
        work[count * count + row] = -flows[row]
    if not solve(work, 0, count * count, count * count + count, count):
        return
    here = run.level[node]
    last = len(states) - 1
    top = middles[here] if here < last else math.inf
    bottom = middles[here - 1] if here > 0 else -math.inf
    resting = volts[node] + work[count * count + count]
    if not (resting > top + EQUILIBRIUM_TOLERANCE or resting < bottom - EQUILIBRIUM_TOLERANCE):
        return
    run.counters[CALLS] += 1

    # one implicit step of length tau from the present positions
    bands = run.bands
    for row in range(count):
        if row > 0 and wired(stage, node, members[row]):
            advance(run, members[row], now, exponential)
        found = band(stage, run, members[row])
        if fault[0] != 0:
            return
        bands[row, 0], bands[row, 1], bands[row, 2] = found[0], found[3], found[3] - volts[members[row]]
        bands[row, 3], bands[row, 4] = found[1], found[2]
    # A wire's own time constant is a few femtoseconds, far below the step, where the trapezoidal rule turns an
    # offset between its ends into the opposite offset instead of letting it die away. Groups with a wire take
    # backward Euler, whose error on the slow motion is negligible at a few millivolts a step.
    system = run.joint[node]
    system[0] = count
    system[2] = TRAPEZOIDAL
    for row in range(1, count):
        if wired(stage, node, members[row]):
            system[2] = BACKWARD_EULER
    first_current = 0.0
    for row in range(count):
        current = flows[row]
        for column in range(count):
            current += matrix[row, column] * bands[column, 2]
        for column in range(count):
            system[HEADER + row * count + column] = matrix[row, column] / bands[row, 0]
        system[HEADER + count * count + row] = current / bands[row, 0]
        if row == 0:
            first_current = current
    position = bands[0, 1]

    goal = top if resting > top else bottom
    target = here + 1 if goal == top else here - 1
    if (goal - position) * (resting - position) <= 0:
        # Never step straight back over the edge just crossed at the instant of the crossing. A stack node of the
        # SN stage of FAx1_L (N_M6_d, A rising with B and CI high, 200 ps, 4.32 fF) otherwise crossed 52.5 mV
        # 199,000 times at one instant.
        if run.last_time[node] == now and run.last_direction[node] == (1 if target < here else -1):
            return
        push(run, node, 0.0, target, now)
        return
    system[1] = goal - position
    outcome, tau, _ = _first_reach(capacitance * abs(goal - position) / max(abs(first_current), 1e-18), system)
    if outcome == UNREACHED:
        return
    if outcome != REACHED:
        if fault[0] == 0:
            fault[0], fault[1] = NO_CONVERGENCE if outcome == UNCONVERGED else NO_ROOM, node
        return
    run.motion[node] = JOINT
    run.joint_start[node, 0], run.joint_start[node, 1] = now, position
    push(run, node, tau, target, now)

    # A wire partner left on its own motion would keep the charge that the joint motion hands it, and the pair
    # then pays for that charge twice (INVx1_R into three 9.9 ohm branches, 2 ps slow). So it follows its own
    # row of the same system, and its state is put right when the node's event comes.
    for row in range(1, count):
        member = members[row]
        if not wired(stage, node, member):
            continue
        shared = run.joint[member]
        shared[0], shared[1], shared[2] = count, 0.0, system[2]
        for first in range(count):
            upper = row if first == 0 else (first - 1 if first - 1 < row else first)
            for second in range(count):
                lower = row if second == 0 else (second - 1 if second - 1 < row else second)
                shared[HEADER + first * count + second] = system[HEADER + upper * count + lower]
            shared[HEADER + count * count + first] = system[HEADER + count * count + upper]
        motion = run.first[member]
        motion[0], motion[1], motion[2] = bands[row, 0], bands[row, 3], bands[row, 4]
        run.motion[member] = JOINT
        run.joint_start[member, 0], run.joint_start[member, 1] = now, bands[row, 1]
        run.updated[member] = now

        # the member's own next state along the same motion, if it comes before the node's
        level = run.level[member]
        upper = middles[level] if level < last else math.inf
        lower = middles[level - 1] if level > 0 else -math.inf
        start = bands[row, 1]
        if start > upper:
            push(run, member, 0.0, level + 1, now)
            continue
        if start < lower:
            push(run, member, 0.0, level - 1, now)
            continue
        run.pending[member] = False
        reached = start + displacement(shared, tau)
        if not (reached > upper or reached < lower):
            continue
        # Over one state of the node the member moves all but straight, so its crossing is taken on the line.
        edge = upper if reached > upper else lower
        push(run, member, tau * (edge - start) / (reached - start), level + 1 if edge == upper else level - 1, now)


@njit(cache=True, inline="always")
def wire_conductance(stage, node, free):
    """The conductance of all the node's wires, and of those to the first free nodes."""
    every = tied = 0.0
    for at in range(stage.linked_start[node], stage.linked_start[node + 1]):
        every += stage.linked_siemens[at]
        if stage.linked_node[at] < free:
            tied += stage.linked_siemens[at]
    return every, tied


@njit(cache=True, inline="always")
def wired(stage, node, other):
    for at in range(stage.linked_start[node], stage.linked_start[node + 1]):
        if stage.linked_node[at] == other:
            return True
    return False


@njit(cache=True, inline="always")
def advance(run, node, now, exponential):
    elapsed = now - run.updated[node]
    run.updated[node] = now
    if elapsed <= 0 or run.motion[node] == RESTING:
        return
    motion = run.first[node]
    capacitance, anchor_charge, anchor_volts = motion[0], motion[1], motion[2]
    if run.motion[node] == JOINT:
        # The joint motion is one implicit step from its start, so it is taken afresh each time.
        position = run.joint_start[node, 1] + displacement(run.joint[node], now - run.joint_start[node, 0])
        run.charge[node] = anchor_charge + capacitance * (position - anchor_volts)
        return
    flow, conductance, at_state = motion[3], motion[4], motion[5]
    position = anchor_volts + (run.charge[node] - anchor_charge) / capacitance
    if conductance > 0 and exponential:
        resting = at_state + flow / conductance
        position = resting + (position - resting) * math.exp(-conductance * elapsed / capacitance)
    elif conductance > 0:
        # Stop the first-order charge at the equilibrium, since it keeps the current the node had when last
        # examined. A node resting inside its band would otherwise drift through it.
        resting = at_state + flow / conductance
        moved = position + (flow - conductance * (position - at_state)) * elapsed / capacitance
        position = min(moved, resting) if resting >= position else max(moved, resting)
    else:
        position += (flow - conductance * (position - at_state)) * elapsed / capacitance
    run.charge[node] = anchor_charge + capacitance * (position - anchor_volts)


@njit(cache=True)
def schedule(stage, run, node, now, exponential, mixed):
    """ELogic-1 for the node, and under the mixed scheme ELogic-2 where it must step but cannot."""
    if first_step(stage, run, node, now, exponential, mixed) and mixed and run.fault[0] == 0:
        second_step(stage, run, node, now, exponential)


@njit(cache=True)
def simulate(stage, run, free, input_time, input_order, input_node, input_level, exponential, mixed, most_events,
             watched, targets):
    """Run from the initial states until every node rests, or once the inputs are done and every watched node sits
    at its target state. Input events come sorted by time and then by order. Returns the count of events and the
    crossings of free nodes as (node, time, middle) arrays."""
    fault = run.fault
    level, volts, states, middles = run.level, run.volts, run.states, run.middles

    # fresh state of every node
    fault[:] = 0.0
    run.counters[:] = 0
    run.version[:] = 0
    run.last_time[:] = -math.inf
    run.last_direction[:] = 0
    run.bounces[:] = 0
    run.motion[:] = RESTING
    run.pending[:] = False
    run.current_epoch[:] = -1
    run.line_epoch[:] = -1
    for node in range(free):
        run.charge[node] = charge(stage, node, volts, volts[node], run.grounded[node], fault)
    run.counters[SEQUENCE] = len(input_time)
    size = 0
    record_node = np.empty(1024, np.int64)
    record_time = np.empty(1024)
    record_volts = np.empty(1024)
    if fault[0] != 0:
        return 0, record_node[:0], record_time[:0], record_volts[:0]

    start_time = input_time[0] if len(input_time) else 0.0
    for node in range(free):
        run.updated[node] = start_time
    for node in range(free):
        schedule(stage, run, node, start_time, exponential, mixed)
        if fault[0] != 0:
            return 0, record_node[:0], record_time[:0], record_volts[:0]

    # event loop
    events = 0
    next_input = 0
    while True:
        # the earliest pending event, by time and then by order of scheduling
        at = -1
        now = math.inf
        order = 0
        if next_input < len(input_time):
            at, now, order = input_node[next_input], input_time[next_input], input_order[next_input]
        for node in range(free):
            if run.pending[node] and (run.pending_time[node] < now
                                      or (run.pending_time[node] == now and run.pending_order[node] < order)):
                at, now, order = node, run.pending_time[node], run.pending_order[node]
        if at < 0:
            break
        if at < free:
            entered = run.pending_target[at]
            run.pending[at] = False
        else:
            entered = input_level[next_input]
            next_input += 1
        events += 1
        if events > most_events:
            fault[0] = TOO_MANY_EVENTS
            return events, record_node[:0], record_time[:0], record_volts[:0]

        for near in range(stage.neighbour_start[at], stage.neighbour_start[at + 1]):
            advance(run, stage.neighbour_node[near], now, exponential)
        if at < free:
            advance(run, at, now, exponential)
            if size == len(record_node):
                record_node = np.concatenate((record_node, np.empty(size, np.int64)))
                record_time = np.concatenate((record_time, np.empty(size)))
                record_volts = np.concatenate((record_volts, np.empty(size)))
            record_node[size], record_time[size] = at, now
            record_volts[size] = middles[min(level[at], entered)]
            size += 1
            direction = 1 if entered > level[at] else -1
            if direction == -run.last_direction[at]:
                run.bounces[at] += 1
            else:
                run.bounces[at] = 0
                for near in range(stage.neighbour_start[at], stage.neighbour_start[at + 1]):
                    run.bounces[stage.neighbour_node[near]] = 0
            run.last_time[at], run.last_direction[at] = now, direction
        else:
            run.bounces[:] = 0

        # step and reschedule
        level[at], volts[at] = entered, states[entered]
        run.counters[EPOCH] += 1

        # A far wire end that crosses along its driver's joint motion changes no charge that the motion has not
        # counted, so the driver keeps its motion and its next crossing.
        following = at < free and run.motion[at] == JOINT and stage.channel_start[at] == stage.channel_start[at + 1]
        for near in range(stage.neighbour_start[at], stage.neighbour_start[at + 1]):
            other = stage.neighbour_node[near]
            if following and run.motion[other] == JOINT and wired(stage, at, other):
                continue
            schedule(stage, run, other, now, exponential, mixed)
            if fault[0] != 0:
                return events, record_node[:0], record_time[:0], record_volts[:0]
        if at < free:
            schedule(stage, run, at, now, exponential, mixed)
            if fault[0] != 0:
                return events, record_node[:0], record_time[:0], record_volts[:0]

        # watched nodes at their targets
        if len(watched) and next_input == len(input_time):
            arrived = True
            for number in range(len(watched)):
                if level[watched[number]] != targets[number]:
                    arrived = False
                    break
            if arrived:
                break
    return events, record_node[:size], record_time[:size], record_volts[:size]
