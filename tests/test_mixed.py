import math

import numpy as np
import pytest
from scipy.optimize import brentq

from novolt import characterise
from novolt.correlate import unseen
from novolt.elogic import kernel
from novolt.elogic.arc import CellTimer
from novolt.elogic.engine import (
    COUPLED_SHARE, LONGEST_STEP, MALFORMED, REACHED, UNREACHED, Device, ELogicError, Engine, Stage, _first_reach,
    joint_system)
from novolt.spice import direct
from novolt.tables.states import stepped, uniform

RULE = characterise.RULE


@pytest.fixture(scope="module")
def context():
    return characterise.Context("build")


def timer(context, kind, flavour, step, scheme, model="small-signal"):
    circuit = context.timer(kind, flavour).circuit
    tables = context.norton(flavour) if model == "small-signal" else {
        polarity: type(table)(table.table, model) for polarity, table in context.norton(flavour).items()}
    return CellTimer(circuit, tables, stepped(step), context.kit.header(flavour), rule=RULE, scheme=scheme)


# the joint system

def first_root(landing, low=1e-18, high=LONGEST_STEP):
    """The smallest tau at which landing changes sign, bracketed on a log grid and then found by brentq."""
    taus = np.geomspace(low, high, 1201)
    signs = np.array([landing(tau) > 0 for tau in taus])
    changes = np.flatnonzero(signs[1:] != signs[:-1])
    assert len(changes), "the landing never changes sign"
    return brentq(landing, taus[changes[0]], taus[changes[0] + 1], xtol=1e-30, rtol=4 * np.finfo(float).eps)


def series_pull_down(tables, farads=1e-15, upper=3):
    """Y over an internal node M to VSS through two R nmos with their gates at VDD, the lower of 3 fins."""
    devices = [Device("Y", "VDD", "M", tables["n"], upper), Device("M", "VDD", "VSS", tables["n"], 3)]
    return Stage(["Y", "M"], ["VDD", "VSS"], devices, {"Y": farads, "M": farads / 4}, {}, ("Y",))


def test_jacobian_against_slopes_of_table_current(context):
    engine = Engine(series_pull_down(context.norton("R")), uniform(0.01), rule=RULE, scheme="mixed")
    volts = [0.45, 0.2, 0.7, 0.0]
    matrix, flows = engine.jacobian([0, 1], volts)
    for row in (0, 1):
        assert flows[row] == pytest.approx(engine.kirchhoff(row, volts), rel=1e-9, abs=0)
        for column in (0, 1):
            above, below = list(volts), list(volts)
            above[column] += 0.005
            below[column] -= 0.005
            slope = (engine.kirchhoff(row, above) - engine.kirchhoff(row, below)) / 0.01
            assert matrix[row][column] == pytest.approx(slope, rel=1e-2, abs=0), (row, column)

    # The mutual terms differ, since the upper device sees its source move.
    assert matrix[0][1] > 2 * matrix[1][0]


def test_elogic2_step_against_a_direct_trapezoidal_solve(context):
    # At {0, 0.2, 0.4, 0.6, 0.7} with Y and M both at 0.2 V the upper device has no Vds, so Y rests at its own
    # equilibrium, and the upper device is so much stronger that M rests above 0.1 V too. The pair must fall to 0.
    tables = context.norton("R")
    stage = series_pull_down(tables, upper=24)
    states = stepped(0.2)
    supplies = {"VDD": 0.7, "VSS": 0.0}
    alone = Engine(stage, states, rule=RULE, scheme="elogic1").simulate({}, supplies, {"Y": 0.2, "M": 0.2})
    engine = Engine(stage, states, rule=RULE, scheme="mixed")
    result = engine.simulate({}, supplies, {"Y": 0.2, "M": 0.2})
    assert alone.final == pytest.approx({"Y": 0.2, "M": 0.2})
    assert result.final["Y"] == pytest.approx(0.0)
    assert result.elogic2 >= 1

    # M falling through 0.1 V is the first event of the run
    falling = result.waveform("M")
    assert falling.volts[1] == pytest.approx(0.1)
    assert falling.times[1] < result.waveform("Y").times[1]

    # M's step solved directly, with Y as its strongly coupled partner
    # A node's position is where its charge falls on the straight charge line of its band, so the step starts from
    # M at 0.206 V and Y at 0.203 V rather than from their states. From the states it would take 3.075 ps.
    volts = [0.2, 0.2, 0.7, 0.0]
    members = [stage.nodes.index("M"), stage.nodes.index("Y")]
    matrix, flows = engine.jacobian(members, volts)
    farads, positions = [], []
    for node in members:
        grounded = stage.grounded[stage.nodes[node]]
        low, middle, high = (engine.charge(node, volts, level, grounded) for level in (0.1, 0.2, 0.3))
        farads.append((high - low) / (0.3 - 0.1))
        positions.append(0.1 + (middle - low) / farads[-1])
    currents = flows + matrix @ (np.array(positions) - 0.2)

    def landing(tau):
        system = np.diag(np.array(farads) / tau) - matrix / 2
        return np.linalg.solve(system, currents)[0] - (0.1 - positions[0])

    # The kernel's search stops within 1e-17 s of the root, 3.2e-6 of this step.
    assert falling.times[1] == pytest.approx(first_root(landing), rel=1e-5, abs=0)


def test_strong_coupling_criteria(context):
    tables = context.norton("R")
    devices = [Device("N", "VDD", "M", tables["n"], 3), Device("M", "VDD", "VSS", tables["n"], 3),
               Device("N", "VDD", "K", tables["n"], 1), Device("VSS", "K", "VSS", tables["n"], 1)]
    capacitance, strong = 1e-15, 1.0
    volts = [0.4, 0.2, 0.3, 0.7, 0.0]
    internal = [False, True, False]

    def coupled(farads, conductance, flags=internal):
        stage = Stage(["N", "M", "K"], ["VDD", "VSS"], devices, {"N": capacitance}, {("N", "K"): farads}, ("N",))
        return Engine(stage, uniform(0.01), rule=RULE, scheme="mixed").coupled(0, volts, conductance, capacitance, flags)

    # an internal stack node, with a G_N too large for the conductance test to count
    assert coupled(0.0, strong) == [1]
    assert coupled(0.0, strong, [False] * 3) == []

    # a coupling capacitor just either side of the share
    assert coupled(COUPLED_SHARE * 0.99 * capacitance, strong) == [1]
    assert coupled(COUPLED_SHARE * 1.01 * capacitance, strong) == [1, 2]

    # K joined by more conductance than the rest of G_N, and by just less
    at_drain, at_source, _ = tables["n"].terminals(0.7 - 0.3, 0.4 - 0.3, 1)
    assert coupled(0.0, (at_source + at_drain) * 0.99) == [1, 2]
    assert coupled(0.0, (at_source + at_drain) * 1.01) == [1]


# a stall that ELogic-2 clears

def test_coarse_step_stall_after_the_middle_crossing(context):
    # OAI22xp33_R pulls Y down through A1 or A2 and then B2. At 70 mV ELogic-1 alone leaves Y and the node
    # below it one state above 0 once Y has passed 50%, so the delay is finite and the fall slew is not.
    side = {"A1": 1, "A2": 1, "B1": 0}
    alone = timer(context, "OAI22xp33", "R", 0.07, "elogic1").arc("B2", "Y", True, 25.2, 1.81, side)
    assert math.isfinite(alone["cell_fall"])
    assert alone["output_end"] == pytest.approx(0.07)
    assert alone["fall_transition"] == math.inf

    mixed = timer(context, "OAI22xp33", "R", 0.07, "mixed").arc("B2", "Y", True, 25.2, 1.81, side)
    theirs = direct.arc_point(context.session, "OAI22xp33_ASAP7_75t_R", "B2", "Y", True, 25.2, 1.81, side,
                              context.build / "kit" / "cells", context.cache)
    print(f"ELogic-1 alone ends at {alone['output_end']:.3f} V; mixed cell_fall {mixed['cell_fall']:.2f} ps, "
          f"fall_transition {mixed['fall_transition']:.2f} ps against {theirs['cell_fall']:.2f} and "
          f"{theirs['fall_transition']:.2f} ps, {mixed['elogic2_calls']} ELogic-2 calls")
    assert mixed["output_end"] == pytest.approx(0.0)
    assert mixed["elogic2_calls"] > 0
    for quantity in ("cell_fall", "fall_transition"):
        assert abs(mixed[quantity] - theirs[quantity]) <= max(0.10 * theirs[quantity], 4.0), quantity


def test_finding_r6_stack_reaches_the_rail(context):
    # Finding R6 of the design review: AOI21xp5_R, A1 rising with A2 high and B low, 200 mV states and the
    # line-through-origin model. The lowest band edge, 0.1 V, lies above the 10% threshold, so no slew exists.
    side = {"A2": 1, "B": 0}
    alone = timer(context, "AOI21xp5", "R", 0.2, "elogic1", "origin").arc("A1", "Y", True, 25.2, 1.81, side)
    mixed = timer(context, "AOI21xp5", "R", 0.2, "mixed", "origin").arc("A1", "Y", True, 25.2, 1.81, side)
    assert alone["output_end"] == pytest.approx(0.6)
    assert mixed["output_end"] == pytest.approx(0.0)
    assert math.isfinite(mixed["cell_fall"])


def test_arc_reports_elogic2_calls(context):
    side = {"A1": 1, "B": 0}
    alone = timer(context, "AOI21xp5", "L", 0.01, "elogic1").arc("A2", "Y", False, 291.0, 0.907, side)
    mixed = timer(context, "AOI21xp5", "L", 0.01, "mixed").arc("A2", "Y", False, 291.0, 0.907, side)
    assert alone["elogic2_calls"] == 0
    assert mixed["elogic2_calls"] > 0
    assert unseen.error_share(alone["rise_transition"], mixed["rise_transition"]) > 0


def line(goal, rate=1.0):
    """A joint system of one member with no conductance, whose gap is rate * tau - goal."""
    return joint_system([[0.0]], [rate], goal)


class Endless(Exception):
    pass


# The widening takes at most 21 evaluations from an attosecond to LONGEST_STEP and Brent's method at most 102.
MOST_EVALUATIONS = 130


def test_step_search_starts_above_zero(monkeypatch):
    # Finding F12: a node on its band edge gave the search a guess of zero, and it stayed at tau = 0 for ever. Here
    # N sits on its lower edge with its own current pointing up, and the stack node M below it falls and drags it
    # back over the edge. The joint equilibrium lies 17 mV below.
    conductance = np.array([[-30e-6, 25e-6], [25e-6, -60e-6]])
    farads = np.array([1e-15, 0.25e-15])
    current = np.array([0.5e-6, -2e-6])
    system = joint_system(conductance / farads[:, None], current / farads, 0.0)

    # the search's own source, with each gap counted
    # Without the floor the compiled search hangs inside the kernel, so we run the same source in Python first and
    # stop it once it has taken more evaluations than a search that ends can take.
    gap = kernel.joint_gap
    taus = []

    def counted(tau, system):
        taus.append(tau)
        if len(taus) > MOST_EVALUATIONS:
            raise Endless(f"the step search took more than {MOST_EVALUATIONS} evaluations, the last at tau = {tau} s")
        return gap(tau, system)

    with monkeypatch.context() as patch:
        patch.setattr(kernel, "joint_gap", counted)
        patch.setattr(kernel, "_brent", kernel._brent.py_func)
        interpreted = kernel._first_reach.py_func(0.0, system)
    assert taus[0] == 1e-18
    assert interpreted[0] == REACHED
    assert interpreted[2] == len(taus)

    # the compiled search
    assert _first_reach(0.0, system) == interpreted

    # the same landing solved directly
    def landing(tau):
        return np.linalg.solve(np.diag(farads / tau) - conductance / 2, current)[0]

    # Brent's method stops within 1e-17 s of the root, 8e-7 of this step.
    assert interpreted[1] == pytest.approx(first_root(landing), rel=1e-6, abs=0)


def test_step_search_without_a_crossing_is_unreached():
    assert _first_reach(1e-12, line(1.0, 0.0))[0] == UNREACHED


def test_step_search_refuses_a_system_without_room():
    whole = line(1e-12)
    assert _first_reach(1e-12, whole)[0] == REACHED
    assert _first_reach(1e-12, whole[:-1])[0] == MALFORMED
    assert _first_reach(1e-12, np.empty(0))[0] == MALFORMED
    garbled = whole.copy()
    garbled[0] = 0.0
    assert _first_reach(1e-12, garbled)[0] == MALFORMED


def test_step_search_against_brentq():
    # Two members with unequal rates, so that the landing curves; brentq on the same bracket finds the same root.
    matrix = np.array([[-3e-5, 1e-5], [2e-5, -5e-5]])
    farads = np.array([1e-15, 4e-16])
    current = np.array([-2e-6, 1e-6])
    system = joint_system(matrix / farads[:, None], current / farads, -0.01)

    def landing(tau):
        return np.linalg.solve(np.diag(farads / tau) - matrix / 2, current)[0] + 0.01

    outcome, tau, evaluations = _first_reach(1e-12, system)
    assert outcome == REACHED
    assert evaluations < 60
    low = 1e-12 / 16
    while (landing(low) > 0) == (landing(low * 4) > 0):
        low *= 4
    assert tau == pytest.approx(brentq(landing, low, low * 4, xtol=1e-17, rtol=1e-9), rel=1e-12, abs=1e-17)


# wire conductances

def wire_stage(tables, siemens, farads=1e-15):
    """An inverter's output N on a wire of the given conductance to a far node F that carries only the gate of
    a load."""
    devices = [Device("N", "A", "VSS", tables["n"], 3), Device("N", "A", "VDD", tables["p"], 3),
               Device("L", "F", "VSS", tables["n"], 3)]
    return Stage(["N", "F"], ["VDD", "VSS", "A", "L"], devices, {"N": farads, "F": farads}, {}, ("F",),
                 {("N", "F"): siemens})


def test_wire_enters_the_norton_pair_and_the_node_current(context):
    tables = context.norton("R")
    engine = Engine(wire_stage(tables, 1e-2), uniform(0.01), rule=RULE, scheme="mixed")
    volts = [0.3, 0.5, 0.7, 0.0, 0.7, 0.0]

    # the far node has the wire alone, so its pair is the hand value
    conductance, current = engine.norton(1, volts)
    assert conductance == pytest.approx(1e-2, rel=1e-12)
    assert current == pytest.approx(1e-2 * 0.3, rel=1e-12)
    assert engine.kirchhoff(1, volts) == pytest.approx(1e-2 * (0.3 - 0.5), rel=1e-12)

    # the driver's pair is its devices' pair and the wire
    bare = Engine(wire_stage(tables, 1e-30), uniform(0.01), rule=RULE, scheme="mixed")
    device_conductance, device_current = bare.norton(0, volts)
    conductance, current = engine.norton(0, volts)
    assert conductance == pytest.approx(device_conductance + 1e-2, rel=1e-9)
    assert current == pytest.approx(device_current + 1e-2 * 0.5, rel=1e-9)

    # the Jacobian holds the wire's mutual conductance both ways
    matrix, _ = engine.jacobian([0, 1], volts)
    assert matrix[0, 1] == pytest.approx(1e-2, rel=1e-12)
    assert matrix[1, 0] == pytest.approx(1e-2, rel=1e-12)


def test_wire_coupling_just_either_side_of_the_device_conductance(context):
    tables = context.norton("R")
    volts = [0.35, 0.35, 0.35, 0.0, 0.35, 0.0]
    probe = Engine(wire_stage(tables, 1e-30), uniform(0.01), rule=RULE, scheme="mixed")
    device_conductance, _ = probe.norton(0, volts)
    assert device_conductance > 0
    internal = [False, False]
    for share, expected in ((1.01, [1]), (0.99, [])):
        siemens = share * device_conductance
        engine = Engine(wire_stage(tables, siemens), uniform(0.01), rule=RULE, scheme="mixed")
        conductance, _ = engine.norton(0, volts)
        assert engine.coupled(0, volts, conductance, 1e-15, internal) == expected

    # The far node has no device conductance, so any wire ties it to the driver.
    engine = Engine(wire_stage(tables, 1e-9), uniform(0.01), rule=RULE, scheme="mixed")
    conductance, _ = engine.norton(1, volts)
    assert engine.coupled(1, volts, conductance, 1e-15, internal) == [0]


def test_wire_rest_sits_at_the_driver(context):
    tables = context.norton("R")
    engine = Engine(wire_stage(tables, 1e-2), uniform(0.01), rule=RULE, scheme="mixed")
    found = engine.operating_point({"A": 0.0, "L": 0.0}, {"VDD": 0.7, "VSS": 0.0}, [0.35, 0.35])
    assert found["N"] == pytest.approx(0.7, abs=1e-3)
    assert found["F"] == pytest.approx(found["N"], abs=1e-9)


def test_wire_of_no_conductance_or_to_no_node_is_refused(context):
    tables = context.norton("R")
    with pytest.raises(ELogicError, match="conductance of 0"):
        Engine(wire_stage(tables, 0.0), uniform(0.01), rule=RULE, scheme="mixed")
    stage = wire_stage(tables, 1e-2)
    stage.conductances = {("N", "X"): 1e-2}
    with pytest.raises(ELogicError, match="wire end X"):
        Engine(stage, uniform(0.01), rule=RULE, scheme="mixed")


def test_backward_euler_lets_a_stiff_offset_die_away():
    # Two members joined by a stiff wire, one 1 mV above the other and neither driven. The trapezoidal rule turns
    # the offset nearly into its opposite at a step far past the wire's time constant, and backward Euler leaves
    # almost none of it.
    siemens, farads = 1e-2, 1e-15
    rates = np.array([[-siemens, siemens], [siemens, -siemens]]) / farads
    currents = rates @ np.array([1e-3, 0.0])
    tau = 1e-12
    trapezoidal = kernel.displacement(joint_system(rates, currents, 0.0), tau)
    backward = kernel.displacement(joint_system(rates, currents, 0.0, kernel.BACKWARD_EULER), tau)

    # hand values on the stiff mode, whose rate is 2 g / C
    rate = 2 * siemens / farads * tau
    assert trapezoidal == pytest.approx(-0.5e-3 * (1 - (1 - rate / 2) / (1 + rate / 2)), rel=1e-9)
    assert backward == pytest.approx(-0.5e-3 * (1 - 1 / (1 + rate)), rel=1e-9)
    assert trapezoidal < -0.9e-3 and backward > -0.5e-3


def test_step_search_narrows_where_the_goal_is_already_passed():
    # A member with no current of its own gives a guess far too long: at a sixteenth of it the joint motion is
    # already past the goal, and the crossing lies below.
    rates = np.array([[-1e13, 1e13], [1e13, -1e13 - 1e11]])
    currents = np.array([0.0, -1e10])
    system = joint_system(rates, currents, -1e-3, kernel.BACKWARD_EULER)
    guess = 1e-6
    assert kernel.joint_gap(guess / 16, system) < 0
    outcome, tau, _ = _first_reach(guess, system)
    assert outcome == REACHED
    assert tau < guess / 16
    assert kernel.joint_gap(tau, system) == pytest.approx(0.0, abs=1e-9)
    assert kernel.joint_gap(tau / 2, system) > 0
