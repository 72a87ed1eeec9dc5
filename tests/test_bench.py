import pytest

from novolt.correlate import bench
from novolt.kit import Kit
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
    with pytest.raises(bench.BenchError, match="2 side states, not a state 2"):
        bench.side_state(full_adder, "A", "CON", 2)
    with pytest.raises(bench.BenchError, match="2 side states, not a state -1"):
        bench.side_state(full_adder, "A", "CON", -1)
    with pytest.raises(bench.BenchError, match="no arc from A to Y"):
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
