import math
from pathlib import Path

import numpy as np
import pytest

from novolt import characterise
from novolt.correlate import rest
from novolt.correlate.rest import LIMIT_V, Node, RestError
from novolt.netlist import stages
from novolt.netlist.reader import Circuit, Device, read_cell
from novolt.spice import direct
from novolt.spice.direct import DirectError

FOLDER = Path("build/kit/cells")
REPORT = Path("build/reports/rest.md")
KINDS = ("INVx1", "NAND2xp5", "NOR2xp33", "AOI21xp5", "OAI22xp33", "MAJIxp5", "XOR2xp5", "FAx1", "BUFx4")
CELLS = [characterise.cell_name(kind, flavour) for flavour in ("R", "L", "SL") for kind in KINDS]

# Each of these R cells holds a node that switch-level evaluation drives high through an nmos that is on, against the
# leakage of nmos devices that are off, and our rest lies 6 to 11 mV above ngspice's. In a run with ngspice's shunt
# at 1e14 ohm instead of 1e12, the MAJIxp5 node came within 3.4 mV and the others stayed past 5 mV.
MISSES = {
    "OAI22xp33_ASAP7_75t_R": "noxref_8 rests at 0.655464 V against 0.647650 V from ngspice (+7.814 mV) with "
                             "A1=0 A2=1 B2=0 B1=0, and at 0.655588 V against 0.647677 V (+7.911 mV) with A1=1 A2=0",
    "MAJIxp5_ASAP7_75t_R": "N_M0_d rests at 0.655262 V against 0.649060 V from ngspice (+6.201 mV) with B=0 C=0 A=1",
    "XOR2xp5_ASAP7_75t_R": "noxref_8 rests at 0.672986 V against 0.664901 V from ngspice (+8.086 mV) with A=0 B=1",
    "FAx1_ASAP7_75t_R": "N_M0_s rests at 0.660272 V against 0.649070 V from ngspice (+11.202 mV) with A=0 B=0 CI=1, "
                        "N_M6_d +9.343 mV with CON forced to 0 there, N_M8_d +7.654 mV with A=0 B=0 CI=0 and "
                        "+7.662 mV with CON forced to 1",
}


@pytest.fixture(scope="module")
def context():
    return characterise.Context("build")


@pytest.fixture(scope="module")
def compared(context):
    found = {}
    for cell in CELLS:
        kind, flavour = cell.split("_ASAP7_75t_")
        found[cell] = rest.cell_rows(context.session, context.timer(kind, flavour), cell, FOLDER, context.cache)
    rest.write_report([row for rows in found.values() for row in rows], REPORT)
    return found


# every stage node against ngspice

@pytest.mark.parametrize("cell", [
    pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=MISSES[cell])) if cell in MISSES else cell
    for cell in CELLS
])
def test_driven_rest_states_meet_ngspice(context, compared, cell):
    rows = compared[cell]

    # every stage node in every vector
    circuit = read_cell(context.kit.netlist(cell.rsplit("_", 1)[-1]), cell)
    nodes = {node for stage in stages.stages(circuit) for node in stage.nodes}
    plain = {row.vector for row in rows if "forced" not in row.vector}
    assert len(plain) == 2 ** len(circuit.inputs)
    for vector in plain:
        assert {row.node for row in rows if row.vector == vector} == nodes

    misses = [(row.vector, row.node, row.ours, row.ngspice) for row in rows if row.miss]
    assert not misses


def test_the_report_counts_every_node_compared(compared):
    total = sum(len(rows) for rows in compared.values())
    text = REPORT.read_text()
    assert f"We compared {total} nodes" in text
    assert text.count("_ASAP7_75t_") >= len(CELLS)


def test_fax1_is_compared_with_con_forced_on_the_sum_stage_alone(compared):
    forced = [row for row in compared["FAx1_ASAP7_75t_R"] if "CON=" in row.vector]
    assert len({row.vector for row in forced}) == 16
    assert {row.node for row in forced} == {"SN", "N_M5_d", "N_M6_d", "N_M8_d", "N_M17_d", "N_M18_d", "N_M20_d"}


# the comparison itself

def members():
    return {"Y": ("Y", "Y.1"), "n1": ("n1",)}


@pytest.mark.parametrize("offset, missed", [(LIMIT_V * 1.0002, True), (LIMIT_V * 0.9998, False)])
def test_a_driven_node_fails_just_past_the_limit(offset, missed):
    theirs = {"Y": 0.7 - offset, "Y.1": 0.7, "n1": 0.1}
    (row,) = rest.compare("cell", "A=0", {"Y": 0.7}, theirs, members(), {"Y": True})
    assert row.difference == pytest.approx(offset, rel=1e-9, abs=0)
    assert row.miss is missed
    assert row.past is missed


def test_a_floating_node_past_the_limit_is_listed_but_no_miss():
    (row,) = rest.compare("cell", "A=0", {"n1": 0.2}, {"n1": 0.1}, members(), {"n1": False})
    assert row.past and not row.miss


@pytest.mark.parametrize("order", [("Y", "Y.1"), ("Y.1", "Y")])
def test_the_kit_node_farthest_from_ours_is_taken_in_either_order(order):
    theirs = {"Y": 0.699, "Y.1": 0.702}
    (row,) = rest.compare("cell", "A=0", {"Y": 0.7}, theirs, {"Y": order}, {"Y": True})
    assert row.ngspice == 0.702
    assert row.spread == pytest.approx(0.003, rel=1e-9, abs=0)


def test_a_kit_node_that_ngspice_did_not_report_fails():
    with pytest.raises(RestError, match="no value for Y.1 of Y"):
        rest.compare("cell", "A=0", {"Y": 0.7}, {"Y": 0.7}, members(), {"Y": True})


@pytest.mark.parametrize("ours", [{}, {"Y": math.nan}, {"Y": "0.7"}])
def test_a_missing_or_garbled_rest_fails(ours):
    with pytest.raises(RestError, match="not a finite volt"):
        rest.compare("cell", "A=0", ours, {"Y": 0.7, "Y.1": 0.7}, members(), {"Y": True})


@pytest.mark.parametrize("values", [(1e-3, -3e-3), (-3e-3, 1e-3)])
def test_worst_takes_the_largest_difference_in_either_order(values):
    rows = [Node("cell", "A=0", name, True, 0.0, -value, 0.0) for name, value in zip(("first", "second"), values)]
    assert rest.worst(rows).difference == -3e-3
    assert rest.worst([]) is None


def inverter(resistors=(("Y", "Y.1", 5.0),)):
    devices = (Device("M0", "Y", "A", "VSS", "VSS", "nmos_rvt", 3, 2e-8),
               Device("M1", "Y", "A", "VDD", "VDD", "pmos_rvt", 3, 2e-8))
    merged = Circuit("inverter", ("VSS", "VDD", "A", "Y"), devices, {}, {}, ())
    flat = Circuit("inverter", ("VSS", "VDD", "A", "Y"), devices, {"Y.1": 1e-17}, {}, resistors)
    return merged, flat


def test_kit_nodes_follow_the_resistors():
    merged, flat = inverter()
    assert rest.kit_nodes(merged, flat) == {"VSS": ("VSS",), "VDD": ("VDD",), "A": ("A",), "Y": ("Y", "Y.1")}


def test_kit_nodes_refuse_two_reader_nodes_joined_by_a_resistor():
    merged, flat = inverter((("Y", "Y.1", 5.0), ("Y.1", "A", 5.0)))
    with pytest.raises(RestError, match="merge into 2 reader nodes"):
        rest.kit_nodes(merged, flat)


def test_stage_drive_tells_a_floating_stack_node_from_a_driven_output(context):
    circuit = read_cell(context.kit.netlist("R"), "NAND2xp5_ASAP7_75t_R")
    (stage,) = stages.stages(circuit)
    assert rest.stage_drive(circuit, stage, {"A": 0, "B": 0}) == {"Y": True, "N_M0_d": False}
    assert rest.stage_drive(circuit, stage, {"A": 1, "B": 1}) == {"Y": True, "N_M0_d": True}
    with pytest.raises(RestError, match="stage input B is 'X'"):
        rest.stage_drive(circuit, stage, {"A": 0, "B": "X"})


def test_the_report_lists_floating_nodes_past_the_limit_alone(tmp_path):
    rows = [Node("cell", "A=0", "n1", False, 0.1 + LIMIT_V * 1.0002, 0.1, 0.0),
            Node("cell", "A=1", "n2", False, 0.1 + LIMIT_V * 0.9998, 0.1, 0.0),
            Node("cell", "A=0", "Y", True, 0.7, 0.7, 2e-9)]
    text = rest.write_report(rows, tmp_path / "rest.md").read_text()
    assert "We compared 3 nodes" in text
    assert "| cell | A=0 | n1 |" in text
    assert "| n2 |" not in text
    with pytest.raises(RestError, match="no node"):
        rest.write_report([], tmp_path / "empty.md")


# garbled operating points

class Returning:
    """A session whose runs return the given vectors, or what answer makes of the save list."""

    def __init__(self, kit, answer):
        self.kit, self.answer = kit, answer

    def run(self, deck, commands, save):
        return self.answer(save)


@pytest.mark.parametrize("answer, message", [
    (lambda save: {}, "holds no value"),
    (lambda save: "op1", "not as vectors"),
    (lambda save: {name: np.array([0.1, 0.2]) for name in save}, "not one finite value"),
    (lambda save: {name: np.array([math.nan]) for name in save}, "not one finite value"),
    (lambda save: {name: np.array([]) for name in save}, "not one finite value"),
    (lambda save: {name: "garbled" for name in save}, "not one finite value"),
])
def test_an_unparsed_or_garbled_operating_point_fails(context, tmp_path, answer, message):
    with pytest.raises(DirectError, match=message):
        direct.operating_point(Returning(context.kit, answer), "INVx1_ASAP7_75t_R", {"A": 0}, tmp_path)
