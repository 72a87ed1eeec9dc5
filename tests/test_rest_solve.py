import math

import pytest
from scipy.optimize import brentq

from novolt import characterise
from novolt.elogic.engine import SHUNT_SIEMENS, Device, ELogicError, Engine, Stage
from novolt.tables.states import uniform

SUPPLIES = {"VDD": 0.7, "VSS": 0.0}


@pytest.fixture(scope="module")
def tables():
    return characterise.Context("build").norton("R")


def engine(devices, nodes):
    stage = Stage(nodes, ["VDD", "VSS", "A"], devices, {node: 1e-16 for node in nodes}, {}, (nodes[0],))
    return Engine(stage, uniform(0.005), rule=characterise.RULE, scheme=characterise.SCHEME)


def by_brent(solver, node, held):
    """The one free node's rest from its table current and shunt alone."""
    def current(volts):
        values = [volts, 0.7, 0.0, held]
        return solver.kirchhoff(node, values) - SHUNT_SIEMENS * volts
    return brentq(current, -0.14, 0.84, xtol=1e-12)


# one free node against brentq

@pytest.mark.parametrize("gate", [0.0, 0.7])
def test_a_driven_and_a_leaking_node_against_brentq(tables, gate):
    # M between an nmos to VDD and an nmos to VSS, both gated by A: both on, or both off and leaking
    solver = engine([Device("VDD", "A", "M", tables["n"], 3), Device("M", "A", "VSS", tables["n"], 1)], ["M"])
    found = solver.operating_point({"A": gate}, SUPPLIES, [0.35])["M"]
    assert found == pytest.approx(by_brent(solver, 0, gate), abs=2e-6)
    assert 0.0 < found < 0.7


def test_a_stack_pair_held_by_leakage_sums_to_no_current(tables):
    # Y and M in series between two off nmos and VSS, with Y pulled up by a pmos that is on
    devices = [Device("Y", "VSS", "VDD", tables["p"], 3), Device("Y", "VSS", "M", tables["n"], 3),
               Device("M", "VSS", "VSS", tables["n"], 3)]
    solver = engine(devices, ["Y", "M"])
    found = solver.operating_point({"A": 0.0}, SUPPLIES, [0.7, 0.35])
    volts = [found["Y"], found["M"], 0.7, 0.0, 0.0]
    assert found["Y"] == pytest.approx(0.7, abs=1e-3)
    assert 0.0 < found["M"] < 0.7
    for node, name in enumerate(("Y", "M")):
        assert abs(solver.kirchhoff(node, volts) - SHUNT_SIEMENS * found[name]) < 1e-16


# limits and bad input

def test_a_rest_not_found_in_its_steps_raises(tables):
    solver = engine([Device("VDD", "A", "M", tables["n"], 3), Device("M", "A", "VSS", tables["n"], 1)], ["M"])
    with pytest.raises(ELogicError, match="no DC operating point within 3 steps"):
        solver.operating_point({"A": 0.7}, SUPPLIES, [0.35], most_steps=3)
    assert math.isfinite(solver.operating_point({"A": 0.7}, SUPPLIES, [0.35])["M"])


@pytest.mark.parametrize("guess", [[0.35, 0.35], [], [math.nan]])
def test_a_guess_that_does_not_fit_the_stage_raises(tables, guess):
    solver = engine([Device("VDD", "A", "M", tables["n"], 3), Device("M", "A", "VSS", tables["n"], 1)], ["M"])
    with pytest.raises(ELogicError, match="for a stage of 1 free nodes"):
        solver.operating_point({"A": 0.7}, SUPPLIES, guess)
