from types import SimpleNamespace

import pytest

from novolt.characterise import Context
from novolt.correlate import bench
from novolt.kit import Kit
from novolt.netlist import logic
from novolt.netlist.reader import read_cell


@pytest.fixture(scope="module")
def full_adder():
    return read_cell(Kit().netlist("R"), "FAx1_ASAP7_75t_R")


def test_side_state_by_index(full_adder):
    assert bench.side_state(full_adder, "A", "CON", 0) == {"B": 0, "CI": 1}
    assert bench.side_state(full_adder, "A", "CON", 1) == {"B": 1, "CI": 0}
    assert bench.side_state(full_adder, "CI", "SN", 3) == {"A": 1, "B": 1}
    assert bench.side_state(full_adder, "A", "CON", {"B": 1, "CI": 0}) == {"B": 1, "CI": 0}


def test_side_state_refuses_what_the_cell_lacks(full_adder):
    with pytest.raises(logic.ArcError, match="2 side states, not a state 2"):
        bench.side_state(full_adder, "A", "CON", 2)
    with pytest.raises(logic.ArcError, match="2 side states, not a state -1"):
        bench.side_state(full_adder, "A", "CON", -1)
    with pytest.raises(logic.ArcError, match="no arc from A to Y"):
        bench.side_state(full_adder, "A", "Y", 0)


def test_every_point_names_an_arc_of_its_cell():
    kit = Kit()
    for kind, related, pin, side, *_ in bench.POINTS:
        circuit = read_cell(kit.netlist("R"), f"{kind}_ASAP7_75t_R")
        levels = bench.side_state(circuit, related, pin, side)
        assert set(levels) | {related} == set(circuit.inputs), (kind, related, pin)
    assert {kind for kind, *_ in bench.POINTS} >= set(bench.TWO_STAGE)
    for kind in bench.TWO_STAGE:
        assert sum(point[0] == kind for point in bench.POINTS) == 2
    assert {pin for kind, _, pin, *_ in bench.POINTS if kind == "FAx1"} == {"CON", "SN"}


# cold and table runs

@pytest.fixture(scope="module")
def context():
    return Context("build")


@pytest.fixture
def solves(engine_calls):
    """The rest solves of every engine."""
    return engine_calls("operating_point")


@pytest.mark.parametrize("kind, stages", [("INVx1", 1), ("BUFx4", 2)])
def test_every_cold_repeat_solves_its_own_rest(context, solves, kind, stages):
    point = next(point for point in bench.POINTS if point[0] == kind)
    timer = context.timer(kind, "R")
    bench.cold(context, timer, point, "R", repeats=3)
    # the untimed first run and three timed ones, each with the rest before and after the edge of every stage
    assert len(solves) == (1 + 3) * 2 * stages


def test_a_table_run_solves_its_rest_once(context, solves, monkeypatch):
    monkeypatch.setattr(bench, "TABLE_SLEWS", (10.0, 80.0))
    monkeypatch.setattr(bench, "TABLE_LOADS", (1.44, 5.76))
    point = next(point for point in bench.POINTS if point[0] == "INVx1")
    bench.table(context, context.timer("INVx1", "R"), point, "R")
    assert len(solves) == 2


@pytest.mark.parametrize("order", [(4.0, 2.0), (2.0, 4.0)])
def test_the_last_line_is_the_least_cold_ratio(monkeypatch, order):
    points = [point for point in bench.POINTS if point[0] == "INVx1"][:2]
    times = iter(order)
    monkeypatch.setattr(bench, "POINTS", tuple(points))
    monkeypatch.setattr(bench, "Context", lambda build: SimpleNamespace(timer=lambda kind, flavour: SimpleNamespace(circuit=None)))
    monkeypatch.setattr(bench, "side_state", lambda circuit, related, pin, index: {})
    monkeypatch.setattr(bench, "cold", lambda context, timer, point, flavour: ({}, 1.0, next(times)))
    monkeypatch.setattr(bench, "table", lambda context, timer, point, flavour: (1.0, 30.0))
    monkeypatch.setattr(bench, "path_ratios", lambda context, log: log("path ratios"))
    lines = []
    assert bench.run(log=lines.append) == 2.0
    assert lines[-1] == "speed ratio ngspice/elogic 2.00"
    assert "INVx1: cold ratio median 3.00, least 2.00, table ratio 30.00 (budget 10 at every point)" in lines
