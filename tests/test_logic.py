import itertools
import re

import pytest

from novolt.kit import Kit
from novolt.netlist.logic import (
    MOST_INPUTS, X, Z, SideState, arcs, function, minimal_cover, node_values, truth_table, when,
)
from novolt.netlist.reader import Circuit, Device, NetlistError, read_cell


@pytest.fixture(scope="module")
def netlist():
    return Kit().netlist("R")


@pytest.fixture(scope="module")
def inverter(netlist):
    return read_cell(netlist, "INVx1_ASAP7_75t_R")


@pytest.fixture(scope="module")
def aoi21(netlist):
    return read_cell(netlist, "AOI21xp5_ASAP7_75t_R")


def evaluate(text, values):
    """Value of a Liberty function string, read by Python's own boolean operators."""
    expression = re.sub(r"[A-Za-z_]\w*", lambda match: f"values[{match[0]!r}]", text)
    expression = expression.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(eval(expression, {"values": values}))


def assert_function_matches(circuit, output):
    text = function(circuit, output)
    for vector, row in truth_table(circuit).items():
        assert evaluate(text, dict(zip(circuit.inputs, vector))) == row[output], (text, vector)
    return text


# kit cells
def test_inverter(inverter):
    assert truth_table(inverter) == {(0,): {"Y": 1}, (1,): {"Y": 0}}
    assert assert_function_matches(inverter, "Y") == "!A"
    (arc,) = arcs(inverter)
    assert (arc.related, arc.pin, arc.sense) == ("A", "Y", "negative_unate")
    assert arc.side_states == (SideState({}, "fall"),)
    assert when(arc.side_states[0]) == ""


def test_aoi21_truth_table(aoi21):
    table = truth_table(aoi21)
    assert len(table) == 8
    for vector, row in table.items():
        value = dict(zip(aoi21.inputs, vector))
        assert row == {"Y": int(not ((value["A1"] and value["A2"]) or value["B"]))}


def test_aoi21_function(aoi21):
    assert assert_function_matches(aoi21, "Y") == "!((A1 & A2) | B)"


def test_aoi21_arcs(aoi21):
    found = {arc.related: arc for arc in arcs(aoi21)}
    assert set(found) == {"A1", "A2", "B"}
    assert {arc.sense for arc in found.values()} == {"negative_unate"}
    assert found["A1"].side_states == (SideState({"A2": 1, "B": 0}, "fall"),)
    assert when(found["A1"].side_states[0]) == "A2 & !B"
    assert when(found["A2"].side_states[0]) == "A1 & !B"
    states = found["B"].side_states
    assert len(states) == 3
    assert sorted(when(state) for state in states) == ["!A1 & !A2", "!A1 & A2", "A1 & !A2"]
    assert {state.edge for state in states} == {"fall"}


def test_floating_stack_node(aoi21):
    values = node_values(aoi21, {"A1": 0, "A2": 0, "B": 1})
    assert values["noxref_8"] == Z
    assert values["noxref_6"] == 1
    assert values["Y"] == 0


def test_non_unate_and_direct_form(netlist):
    circuit = read_cell(netlist, "XOR2xp5_ASAP7_75t_R")
    assert assert_function_matches(circuit, "Y") == "(!A & B) | (A & !B)"
    found = {arc.related: arc for arc in arcs(circuit)}
    assert found["A"].sense == "non_unate"
    assert found["A"].side_states == (SideState({"B": 0}, "rise"), SideState({"B": 1}, "fall"))


def test_two_outputs(netlist):
    circuit = read_cell(netlist, "FAx1_ASAP7_75t_R")
    for vector, row in truth_table(circuit).items():
        carry, total = divmod(sum(vector), 2)
        assert row == {"CON": 1 - carry, "SN": 1 - total}
    assert_function_matches(circuit, "CON")
    assert_function_matches(circuit, "SN")


def test_positive_unate(netlist):
    circuit = read_cell(netlist, "BUFx4_ASAP7_75t_R")
    assert function(circuit, "Y") == "A"
    assert [arc.sense for arc in arcs(circuit)] == ["positive_unate"]


def test_when_orders_names():
    assert when({"B": 0, "A2": 1}) == "A2 & !B"
    assert when(SideState({"A2": 1, "B": 0}, "fall")) == "A2 & !B"


# Quine-McCluskey covers
def test_consensus_term_is_left_out():
    assert minimal_cover([3, 4, 5, 7], 3) == ["-11", "10-"]


@pytest.mark.parametrize("minterms, cover", [
    ([0, 2, 3, 4, 5, 6, 7, 8, 9], ["0--0", "0-1-", "01--", "100-"]),
    ([0, 2, 3, 4, 5, 8, 9, 10, 11], ["-0-0", "-01-", "010-", "10--"]),
])
def test_fewest_literals_in_either_order(minterms, cover):
    """The cheaper of two four-term covers is the second choice in the first case and the first in the other."""
    assert minimal_cover(minterms, 4) == cover


def test_constant_covers():
    assert minimal_cover([], 2) == []
    assert minimal_cover([0, 1, 2, 3], 2) == ["--"]


# synthetic circuits
def n(name, drain, gate, source):
    return Device(name, drain, gate, source, "VSS", "nmos_rvt", 1, 2e-8)


def p(name, drain, gate, source):
    return Device(name, drain, gate, source, "VDD", "pmos_rvt", 1, 2e-8)


def circuit(devices, ports=("VSS", "VDD", "A", "Y")):
    return Circuit("TEST", ports, tuple(devices), {}, {}, ())


def test_output_floats():
    floating = circuit([n("M0", "Y", "A", "VSS")])
    with pytest.raises(NetlistError, match="output Y floats for A=0"):
        truth_table(floating)


def test_output_fights():
    fighting = circuit([n("M0", "Y", "A", "VSS"), p("M1", "Y", "A", "VDD"), n("M2", "Y", "A", "VDD")])
    with pytest.raises(NetlistError, match="output Y is driven both ways or undecided for A=1"):
        truth_table(fighting)


def test_floating_gate_leaves_output_undecided():
    devices = [n("M0", "Y", "H", "VSS"), p("M1", "Y", "H", "VDD"), n("M2", "H", "A", "VSS")]
    with pytest.raises(NetlistError, match="output Y is driven both ways or undecided for A=0"):
        truth_table(circuit(devices))


def test_kept_resistor_conducts():
    devices = [n("M0", "W", "A", "VSS"), p("M1", "W", "A", "VDD")]
    wired = Circuit("TEST", ("VSS", "VDD", "A", "Y"), tuple(devices), {}, {}, (("W", "Y", 170.0),))
    assert truth_table(wired) == {(0,): {"Y": 1}, (1,): {"Y": 0}}


def nand(count):
    names = [f"I{index}" for index in range(count)]
    chain = ["VSS", *[f"S{index}" for index in range(count - 1)], "Y"]
    devices = [n(f"N{index}", chain[index + 1], name, chain[index]) for index, name in enumerate(names)]
    devices += [p(f"P{index}", "Y", name, "VDD") for index, name in enumerate(names)]
    return circuit(devices, ("VSS", "VDD", *names, "Y"))


def test_input_count_limit():
    table = truth_table(nand(MOST_INPUTS))
    assert len(table) == 2 ** MOST_INPUTS
    assert [row["Y"] for row in table.values()].count(0) == 1
    with pytest.raises(NetlistError, match=f"has {MOST_INPUTS + 1} inputs"):
        truth_table(nand(MOST_INPUTS + 1))


def test_vector_checks(inverter):
    with pytest.raises(NetlistError, match="the inputs are"):
        node_values(inverter, {"B": 0})
    with pytest.raises(NetlistError, match="not 0 or 1"):
        node_values(inverter, {"A": X})


def test_unknown_output(inverter):
    with pytest.raises(NetlistError, match="Z is not an output"):
        function(inverter, "Z")


def test_every_vector_of_nand3():
    circuit = nand(3)
    for vector in itertools.product((0, 1), repeat=3):
        assert node_values(circuit, dict(zip(circuit.inputs, vector)))["Y"] == int(not all(vector))
    assert function(circuit, "Y") == "!(I0 & I1 & I2)"
