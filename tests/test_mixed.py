import math

import numpy as np
import pytest
from scipy.optimize import brentq

from novolt import characterise
from novolt.correlate import unseen
from novolt.elogic.arc import CellTimer
from novolt.elogic.engine import (
    COUPLED_SHARE, MALFORMED, REACHED, UNREACHED, Device, Engine, Stage, _first_reach, joint_system)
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


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the first crossing of Y comes at 3.826 ps against 4.261 ps from the direct solve, because M crosses 0.1 V "
    "first, at 3.133 ps, and Y's step is then taken again from the new states; the old engine gives the same "
    "3.826 ps, and pytest.approx's default absolute tolerance of 1e-12 had let the 10% gap pass"))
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
    assert alone.final["Y"] == pytest.approx(0.2)
    assert result.final["Y"] == pytest.approx(0.0)
    assert result.elogic2 >= 1
    found = result.waveform("Y").times[1]

    # the same step solved directly
    volts = [0.2, 0.2, 0.7, 0.0]
    matrix, flows = engine.jacobian([0, 1], volts)
    farads = []
    for node, (low, high) in ((0, (0.1, 0.3)), (1, (0.1, 0.3))):
        farads.append((engine.charge(node, volts, high, stage.grounded[stage.nodes[node]])
                       - engine.charge(node, volts, low, stage.grounded[stage.nodes[node]])) / (high - low))

    def landing(tau):
        system = np.diag(np.array(farads) / tau) - np.array(matrix) / 2
        return np.linalg.solve(system, flows)[0] - (0.1 - 0.2)

    by_hand = brentq(landing, 1e-15, 1e-9, xtol=1e-20)
    assert found == pytest.approx(by_hand, rel=1e-6, abs=0)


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


def test_step_search_starts_above_zero():
    # A guess of zero once kept the search at tau = 0 for ever, on AOI21xp5_L at 10 mV.
    for guess in (0.0, 1e-12):
        outcome, tau, _ = _first_reach(guess, line(1e-12))
        assert outcome == REACHED
        assert tau == pytest.approx(1e-12, rel=1e-6, abs=0)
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
