from pathlib import Path

import pytest

from novolt.kit import Kit
from novolt.netlist import stages
from novolt.netlist.reader import NetlistError, read_cell

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def figure5():
    return read_cell(CASES / "figure5.sp", "FIGURE5")


def kit_cell(kind, flavour="R"):
    return read_cell(Kit().netlist(flavour), f"{kind}_ASAP7_75t_{flavour}")


def write_cell(tmp_path, body, ports="VSS VDD A Y"):
    path = tmp_path / "cell.sp"
    path.write_text(f".subckt TEST {ports}\n{body}\n.ends TEST\n")
    return read_cell(path, "TEST")


# Figure 5 of the paper

def test_input_of_figure5_sets_off_the_four_raw_stages(figure5):
    found = {chain.devices for chain in stages.chains(figure5, trigger="IN")}
    assert found == {("M2", "M3", "M4"), ("M2", "M3", "M5"), ("M1", "M3", "M4"), ("M1", "M3", "M5")}
    for chain in stages.chains(figure5, trigger="IN"):
        assert chain.source == "VDD" and chain.end == "OUT"


def test_each_raw_stage_of_figure5_lacks_m1_or_m2_and_completion_adds_it(figure5):
    for chain in stages.chains(figure5, trigger="IN"):
        assert not {"M1", "M2"} <= set(chain.devices)
        completed = stages.complete(figure5, chain)
        assert completed.devices == ("M1", "M2", "M3", "M4", "M5")
        assert set(completed.nodes) == {"N1", "N2", "OUT"}
        assert completed.outputs == ("OUT",)
    assert len(stages.stages(figure5)) == 1


def test_a_trigger_that_gates_nothing_sets_off_no_stage(figure5):
    assert stages.chains(figure5, trigger="N1") == []
    with pytest.raises(NetlistError, match="no node NOWHERE"):
        stages.chains(figure5, trigger="NOWHERE")


# kit cells

@pytest.mark.parametrize("kind", ["INVx1", "NAND2xp5", "NOR2xp33", "AOI21xp5", "OAI22xp33", "MAJIxp5"])
def test_one_stage_kinds_are_one_stage_of_every_device(kind):
    circuit = kit_cell(kind)
    found = stages.stages(circuit)
    assert len(found) == 1
    assert found[0].devices == tuple(device.name for device in circuit.devices)
    assert found[0].outputs == ("Y",)


@pytest.mark.parametrize("kind, first, second", [
    ("XOR2xp5", ("N_M0_d",), ("Y",)),
    ("BUFx4", ("N_M0_s",), ("Y",)),
    ("FAx1", ("CON",), ("SN",)),
])
def test_two_stage_kinds_put_the_driver_first(kind, first, second):
    found = stages.stages(kit_cell(kind))
    assert [stage.outputs for stage in found] == [first, second]
    assert set(first) <= set(found[1].inputs)


def test_fax1_sn_stage_holds_the_devices_gated_by_con():
    circuit = kit_cell("FAx1")
    _, sum_stage = stages.stages(circuit)
    gated = {device.name for device in circuit.devices if device.gate == "CON"}
    assert gated == {"M8", "M20"} and gated <= set(sum_stage.devices)
    assert set(sum_stage.inputs) == {"A", "B", "CI", "CON"}


def test_con_to_sn_arcs_keep_the_edge_that_ends_at_con():
    (arc, rising), = stages.driven_arcs(kit_cell("FAx1"))
    assert (arc.related, arc.pin, arc.sense) == ("CON", "SN", "negative_unate")
    assert len(arc.side_states) == 6
    for state, edge in zip(arc.side_states, rising):
        ones = sum(state.values.values())
        # CON is the inverted majority, so it ends high with one input high and low with two
        assert edge == (ones == 1)


def test_cells_without_a_driven_stage_input_have_no_driven_arcs():
    assert stages.driven_arcs(kit_cell("XOR2xp5")) == []


# faults in the netlist

def test_stages_that_drive_each_other_are_refused(tmp_path):
    latch = write_cell(tmp_path, "\n".join([
        "M0 Q QB VSS VSS nmos_rvt L=20n nfin=1", "M1 Q QB VDD VDD pmos_rvt L=20n nfin=1",
        "M2 QB Q VSS VSS nmos_rvt L=20n nfin=1", "M3 QB Q VDD VDD pmos_rvt L=20n nfin=1",
        "M4 Q A VSS VSS nmos_rvt L=20n nfin=1"]), ports="VSS VDD A Q")
    with pytest.raises(NetlistError, match="drive each other's gates"):
        stages.stages(latch)


def test_a_device_no_chain_reaches_is_refused(tmp_path):
    cell = write_cell(tmp_path, "\n".join([
        "M0 Y A VSS VSS nmos_rvt L=20n nfin=1", "M1 Y A VDD VDD pmos_rvt L=20n nfin=1",
        "M2 F1 A F2 VSS nmos_rvt L=20n nfin=1"]))
    with pytest.raises(NetlistError, match="reaches M2"):
        stages.stages(cell)
