import pytest

from novolt import paths, wires
from novolt.characterise import KINDS
from novolt.correlate import path_compare, spef, sta
from novolt.correlate.spef import SpefError
from novolt.kit import Kit
from novolt.paths import Cells, Design, Instance

INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"
SLEW_PS = 20.0
# OpenSTA prints arrivals to 4 decimals
PRINTED_PS = 0.0002

# names that SPEF must escape: a dot in the top, brackets and a dollar sign
HAND = Design("two.paths", ("a", "b", "c"), ("y",), (
    Instance("u[0]", NAND, {"A": "a", "B": "b", "Y": "n1"}),
    Instance("i1", INVERTER, {"A": "a", "Y": "m[0]"}),
    Instance("i2", INVERTER, {"A": "m[0]", "Y": "$n3"}),
    Instance("u2", NAND, {"A": "$n3", "B": "c", "Y": "n4"}),
    Instance("u3", NAND, {"A": "n1", "B": "n4", "Y": "y"}),
))
FANOUT = Design("fanout", ("a",), ("y0", "y1", "y2"), (
    Instance("driver", INVERTER, {"A": "a", "Y": "n"}),
    Instance("load0", INVERTER, {"A": "n", "Y": "y0"}),
    Instance("load1", INVERTER, {"A": "n", "Y": "y1"}),
    Instance("load2", INVERTER, {"A": "n", "Y": "y2"}),
))
PINS = {INVERTER: ("A",), NAND: ("A", "B")}
# a NAND with B tied high and an inverter whose output net spare drives nothing
TIED_SPARE = Design("tied_spare", ("a",), ("y",), (
    Instance("driver", INVERTER, {"A": "a", "Y": "middle"}),
    Instance("load", NAND, {"A": "middle", "B": "1'b1", "Y": "y"}),
    Instance("unloaded", INVERTER, {"A": "middle", "Y": "spare"}),
))
# a wire of fanout 0, 0.3615 - 0.1534 um below the first row, by hand from the -signal pair of setRC.tcl
FANOUT_0_FF = 0.2081 * 0.173323




@pytest.fixture(scope="module")
def wire_load():
    kit = Kit()
    return wires.estimate(wires.read_rc(kit.set_rc()), [kit.area(f"{kind}_ASAP7_75t_R") for kind in KINDS])


def said_after_read_spef(log):
    """Every error or warning line from read_spef on; the lines before it come from read_liberty."""
    lines = log.read_text().splitlines()
    assert "novolt spef" in lines, f"{log} has no read_spef"
    return [line for line in lines[lines.index("novolt spef"):] if "Warning" in line or "Error" in line]


# the writer

def test_a_net_of_fanout_2_is_written_as_two_branches_from_its_input_port(wire_load, tmp_path):
    branches = wires.branches(HAND, wire_load, PINS)
    text = spef.write_spef(HAND, branches, tmp_path / "hand.spef").read_text()
    # 0.6642 um at fanout 2, by hand from the -signal pair of the platform's setRC.tcl
    ohms, farads = 0.6642 * 32.3151 / 2, 0.6642 * 0.173323 / 2
    net = text[text.index("*D_NET a "):]
    net = net[:net.index("*END")].splitlines()
    assert float(net[0].split()[2]) == pytest.approx(2 * farads, rel=1e-6)
    assert net[1:5] == ["*CONN", "*P a I", "*I u\\[0\\]:A I *D NAND2xp5_ASAP7_75t_R",
                        "*I i1:A I *D INVx1_ASAP7_75t_R"]
    assert net[5] == "*CAP" and net[8] == "*RES"
    assert [line.split()[1] for line in net[6:8]] == ["u\\[0\\]:A", "i1:A"]
    assert [float(line.split()[2]) for line in net[6:8]] == pytest.approx([farads, farads], rel=1e-6)
    assert [line.split()[1:3] for line in net[9:11]] == [["a", "u\\[0\\]:A"], ["a", "i1:A"]]
    assert [float(line.split()[3]) for line in net[9:11]] == pytest.approx([ohms, ohms], rel=1e-6)
    assert "*D_NET \\$n3 " in text and "*I i2:Y O *D INVx1_ASAP7_75t_R" in text and "*P y O" in text


def test_a_load_off_its_net_or_a_net_without_one_driver_fails(wire_load, tmp_path):
    branches = wires.branches(HAND, wire_load, PINS)
    moved = {**branches, "n1": [wires.Branch("n1", ("u2", "A"), 1.0, 1e-17)]}
    with pytest.raises(SpefError, match="u2/A ends at no input pin on that net"):
        spef.write_spef(HAND, moved, tmp_path / "moved.spef")
    # a pin on the net that ends no branch counts as a second driver
    with pytest.raises(SpefError, match="net a of two.paths is driven by a, u\\[0\\]/A, not by one pin"):
        spef.write_spef(HAND, {**branches, "a": branches["a"][1:]}, tmp_path / "driver.spef")
    with pytest.raises(SpefError, match="resistance of -1.0"):
        spef.write_spef(HAND, {"n1": [wires.Branch("n1", ("u3", "A"), -1.0, 1e-17)]}, tmp_path / "negative.spef")
    with pytest.raises(SpefError, match="no name SPEF can hold"):
        spef.spef_name("a b")


def test_a_net_that_drives_nothing_is_its_driver_and_its_wire_and_a_constant_no_net(wire_load, tmp_path):
    branches = wires.branches(TIED_SPARE, wire_load, PINS)
    assert "1'b1" not in branches
    text = spef.write_spef(TIED_SPARE, branches, tmp_path / "tied_spare.spef").read_text()
    net = text[text.index("*D_NET spare "):]
    net = net[:net.index("*END") + len("*END")].splitlines()
    assert net[1:4] == ["*CONN", "*I unloaded:Y O *D INVx1_ASAP7_75t_R", "*CAP"] and net[5:] == ["*END"]
    assert net[4].split()[:2] == ["1", "unloaded:Y"]
    for figure in (net[0].split()[2], net[4].split()[2]):
        assert float(figure) == pytest.approx(FANOUT_0_FF, rel=1e-6)
    assert "1'b1" not in text and "1\\'b1" not in text
    assert text.count("*D_NET ") == 4


# OpenSTA reads every SPEF the project writes

def test_opensta_reads_the_spef_of_every_path_case_without_a_warning(libraries, wire_load, tmp_path):
    cells = Cells(Kit())
    for case in path_compare.load_cases():
        design = path_compare.map_case(case, tmp_path / "mapped")
        branches = wires.branches(design, wire_load, {instance.cell: cells.circuit(instance.cell).inputs
                                                      for instance in design.instances})
        loads = {net: float(value) for net, value in case["loads_ff"].items()}
        requests = [(comparison.get("from"), comparison["to"], comparison["edge"])
                    for comparison in case["comparisons"]]
        folder = tmp_path / case["name"]
        flavoured = [paths.LIBRARY.format(flavour=flavour) for flavour in design.flavours]
        found = sta.arrivals(flavoured, design, float(case["slew_ps"]), loads, case.get("comparison_case", {}),
                             requests, folder, branches)
        assert said_after_read_spef(folder / "arrivals_spef.log") == []
        print(f"{case['name']}: " + ", ".join(
            f"{result['to']} {result['edge']} {result['arrival_ps']} ps wire-load, {result['spef']['arrival_ps']} ps "
            "SPEF" for result in found))


def test_opensta_reads_the_spef_of_the_hand_case_without_a_warning(libraries, wire_load, tmp_path):
    branches = wires.branches(HAND, wire_load, PINS)
    found, = sta.arrivals(libraries, HAND, SLEW_PS, {"y": 1.44}, {}, [("a", "y", "rise")], tmp_path, branches)
    assert said_after_read_spef(tmp_path / "arrivals_spef.log") == []
    assert [step["pin"] for step in found["spef"]["path"]][:2] == ["a", "i1/A"]


def test_opensta_reads_a_net_that_drives_nothing_without_a_warning(libraries, wire_load, tmp_path):
    branches = wires.branches(TIED_SPARE, wire_load, PINS)
    sta.arrivals(libraries, TIED_SPARE, SLEW_PS, {"y": 1.44}, {}, [("a", "y", "rise")], tmp_path, branches)
    assert said_after_read_spef(tmp_path / "arrivals_spef.log") == []
    spare = sta.parse_wires((tmp_path / "arrivals_spef.log").read_text(), ["a", "middle", "spare", "y"], True)["spare"]
    assert spare["wire_ff"][0] == pytest.approx(FANOUT_0_FF, abs=1e-6) and spare["loads"] == []


# the same tree both ways

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_spef_and_the_wire_load_model_agree_on_the_fanout_3_net(libraries, wire_load, tmp_path, edge):
    branches = wires.branches(FANOUT, wire_load, PINS)
    loads = {"y0": 0.72, "y1": 0.72, "y2": 0.72}
    found, = sta.arrivals(libraries, FANOUT, SLEW_PS, loads, {}, [("a", "y0", edge)], tmp_path, branches)
    model = {step["pin"]: step["arrival_ps"] for step in found["path"]}
    read = {step["pin"]: step["arrival_ps"] for step in found["spef"]["path"]}
    print(f"load0/A {edge}: {model['load0/A']} ps wire-load, {read['load0/A']} ps SPEF; y0: {model['y0']} ps "
          f"wire-load, {read['y0']} ps SPEF")
    assert read["load0/A"] == pytest.approx(model["load0/A"], abs=PRINTED_PS)

    # OpenSTA's elmore delay to an output port takes its set_load from SPEF and not under the wire-load model
    port, = branches["y0"]
    assert read["y0"] - model["y0"] == pytest.approx(port.ohms * 0.72e-15 / 1e-12, abs=PRINTED_PS)
