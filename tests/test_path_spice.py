import dataclasses
import re

import numpy as np
import pytest

from novolt import wires
from novolt.correlate import path_spice
from novolt.paths import Design, Instance
from novolt.spice import direct
from novolt.spice.direct import DirectError
from novolt.spice.session import Session
from novolt.wires import Branch

INVERTER = "INVx1_ASAP7_75t_R"
INVERTER_L = "INVx1_ASAP7_75t_L"
NAND = "NAND2xp5_ASAP7_75t_R"
VDD = 0.7


CHAIN = Design("inverter_chain", ("A",), ("Y",), (
    Instance("first", INVERTER, {"A": "A", "Y": "n1"}),
    Instance("second", INVERTER, {"A": "n1", "Y": "Y"}),
))
GATE = Design("gate", ("a[0]", "a[1]"), ("y",), (Instance("u1", NAND, {"A": "a[0]", "B": "a[1]", "Y": "y"}),))
# the netlist of tests/cases/mixed_flavours.v
MIXED = Design("mixed_flavours", ("a",), ("y",), (
    Instance("first", INVERTER, {"A": "a", "Y": "middle"}),
    Instance("second", INVERTER_L, {"A": "middle", "Y": "y"}),
))
# the netlist of tests/cases/unloaded_fanout.v
UNLOADED = Design("unloaded_fanout", ("a",), ("y",), (
    Instance("driver", INVERTER, {"A": "a", "Y": "middle"}),
    Instance("load", INVERTER, {"A": "middle", "Y": "y"}),
    Instance("unloaded", INVERTER, {"A": "middle", "Y": "spare"}),
))
# a wire of fanout 0, 0.3615 - 0.1534 um below the first row of the written wire_load group, by hand at 0.173323 fF
# per micron
FANOUT_0_FARADS = 0.2081 * 0.173323e-15


def tied(level):
    """tests/cases/nand_tied.v with B tied to level."""
    return Design("nand_tied", ("a",), ("y",), (Instance("u1", NAND, {"A": "a", "B": f"1'b{level}", "Y": "y"}),))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("kit")


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    return Session(tmp_path_factory.mktemp("spice"))


# node names

def test_nets_that_differ_in_case_or_brackets_get_distinct_lower_case_nodes():
    design = Design("names", ("a[0]", "A[0]", "a_0"), ("y",), ())
    nodes = path_spice.spice_nodes(design)
    assert len(set(nodes.values())) == 4
    assert all(re.fullmatch(r"w_[a-z0-9_]+", name) for name in nodes.values())
    assert nodes["y"] == "w_y"


# one point by a second calculation

# a 2 um wire by hand from the -signal pair of the platform's setRC.tcl, 32.3151 ohm and 0.173323 fF per micron
WIRE_OHMS, WIRE_FARADS = 64.6302, 0.346646e-15
WIRES = {"n1": ("second", "A"), "Y": (None, "Y")}


def hand_deck(kit, folder, wire=None):
    """The chain written out by hand: A rises 0 to 0.7 V over 25 ps from 40 ps (20 ps between 10% and 90%), Y carries
    2.88 fF, and ngspice steps at most 0.05 ps to 400 ps. A wire on n1 or Y ends at the node far."""
    subcircuit = kit.cell_netlist(INVERTER, folder).read_text()
    second, load = ("far", "y") if wire == "n1" else ("n1", "far") if wire == "Y" else ("n1", "y")
    near = {"n1": "n1", "Y": "y"}.get(wire)
    lines = f"rwire {near} far 64.6302\ncwire far 0 0.346646f\n" if wire else ""
    return f"""* inverter chain by hand
.include {kit.models("tt")}
.temp 25
{subcircuit}
.option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-12
.option rshunt=1e12
vvdd vdd 0 0.7
vvss vss 0 0
va a 0 pwl(0 0 40p 0 65p 0.7)
cy {load} 0 2.88f
{lines}x1 vss vdd a n1 {INVERTER}
x2 vss vdd {second} y {INVERTER}
.end
"""


@pytest.mark.parametrize("wire", [None, "n1", "Y"])
def test_chain_arrival_matches_a_hand_written_deck(session, folder, wire):
    measured = "v(far)" if wire == "Y" else "v(y)"
    vectors = session.run(hand_deck(session.kit, folder, wire), ["tran 0.05p 400p 0 0.05p"], [measured])
    time, volts = vectors["time"] / 1e-12, vectors[measured]
    assert volts[0] < 0.01 and volts[-1] > VDD - 0.01
    crossing = np.flatnonzero((volts[:-1] < VDD / 2) & (volts[1:] >= VDD / 2))[-1]
    by_hand = np.interp(VDD / 2, volts[crossing:crossing + 2], time[crossing:crossing + 2]) - 52.5

    branches = {wire: [Branch(wire, WIRES[wire], WIRE_OHMS, WIRE_FARADS)]} if wire else None
    found = path_spice.path_run(session, CHAIN, "A", True, 20.0, {}, {"Y": 2.88}, ["Y"], folder, nets=["n1"],
                                branches=branches)
    print(f"wire on {wire}: Y {found['Y']['arrival_ps']:.3f} ps generated, {by_hand:.3f} ps by hand")
    assert found["Y"]["edge"] == "rise" and found["n1"]["edge"] == "fall"
    assert found["Y"]["arrival_ps"] == pytest.approx(by_hand, rel=0.005)
    assert 0 < found["n1"]["arrival_ps"] < found["Y"]["arrival_ps"]


def test_each_load_gets_its_own_far_node_and_an_output_is_kept_at_its_port(session, folder):
    branches = {"a[0]": [Branch("a[0]", ("u1", "A"), 10.0, 1e-16)], "y": [Branch("y", (None, "y"), 20.0, 2e-16)]}
    bench = path_spice.path_bench(session.kit, GATE, "a[0]", True, 20.0, {"a[1]": 1}, {"y": 1.0}, folder, ["y"],
                                  branches=branches)
    lines = bench.deck.splitlines()
    for line in ("rf_u1_a w_a_0 f_u1_a 10", "cf_u1_a f_u1_a 0 1e-16", "rp_y w_y p_y 20", "cp_y p_y 0 2e-16",
                 "cload_w_y p_y 0 1e-15"):
        assert line in lines
    instance, = [line for line in lines if line.startswith("x_u1 ")]
    assert "f_u1_a w_a_1" in instance and instance.endswith(f" w_y {NAND}")
    assert bench.save == ("v(p_y)",)

    # no branches, no wire
    bare = path_spice.path_bench(session.kit, GATE, "a[0]", True, 20.0, {"a[1]": 1}, {"y": 1.0}, folder, ["y"])
    assert "cload_w_y w_y 0 1e-15" in bare.deck.splitlines() and "f_u1_a" not in bare.deck


@pytest.mark.parametrize("load, ohms, message", [
    (("u1", "Y"), 10.0, "ends at no input pin on that net"),
    (("u1", "B"), 10.0, "ends at no input pin on that net"),
    ((None, "a[0]"), 10.0, "ends at no output port of that net"),
    (("u1", "A"), 0.0, "not a positive one"),
])
def test_a_branch_off_its_net_or_without_resistance_fails(session, folder, load, ohms, message):
    branches = {"a[0]": [Branch("a[0]", load, ohms, 1e-16)]}
    with pytest.raises(DirectError, match=message):
        path_spice.path_bench(session.kit, GATE, "a[0]", True, 20.0, {"a[1]": 1}, {"y": 1.0}, folder,
                              branches=branches)


def test_a_load_on_two_branches_fails(session, folder):
    twice = {"a[0]": [Branch("a[0]", ("u1", "A"), 10.0, 1e-16)] * 2}
    with pytest.raises(DirectError, match="second branch to that load"):
        path_spice.path_bench(session.kit, GATE, "a[0]", True, 20.0, {"a[1]": 1}, {"y": 1.0}, folder,
                              branches=twice)


# flavours

def test_each_instance_of_a_two_flavour_design_runs_on_its_own_cell(session, folder):
    bench = path_spice.path_bench(session.kit, MIXED, "a", True, 20.0, {}, {"y": 1.0}, folder)
    lines = bench.deck.splitlines()
    assert f".subckt {INVERTER} VSS VDD A Y" in lines and f".subckt {INVERTER_L} VSS VDD A Y" in lines
    assert "x_first vss vdd w_a w_middle " + INVERTER in lines
    assert "x_second vss vdd w_middle w_y " + INVERTER_L in lines

    # each subcircuit's devices are of its own threshold
    models = {}
    for part in re.split(r"(?m)^(?=\.subckt )", bench.deck):
        cell = re.match(r"\.subckt (\S+)", part)
        if cell:
            models[cell[1]] = set(re.findall(r"(?m)^N\S+ \S+ \S+ \S+ \S+ ([np]mos_\w+)", part))
    assert models[INVERTER] == {"nmos_rvt", "pmos_rvt"}
    assert models[INVERTER_L] == {"nmos_lvt", "pmos_lvt"}


def test_flavours_whose_thresholds_differ_fail(session, folder, monkeypatch):
    header = direct._header

    def shifted(kit, flavour):
        facts = header(kit, flavour)
        if flavour != "L":
            return facts
        return dataclasses.replace(facts, attributes={**facts.attributes, "slew_upper_threshold_pct_fall": "80"})

    monkeypatch.setattr(direct, "_header", shifted)
    with pytest.raises(DirectError, match="the thresholds of the L library differ from those of the R library"):
        path_spice.path_bench(session.kit, MIXED, "a", True, 20.0, {}, {"y": 1.0}, folder)
    path_spice.path_bench(session.kit, CHAIN, "A", True, 20.0, {}, {"Y": 1.0}, folder)


# constants and nets that drive nothing

@pytest.mark.parametrize("level, supply", [(0, "vss"), (1, "vdd")])
def test_a_pin_tied_to_a_constant_joins_its_supply(session, folder, level, supply):
    design = tied(level)
    bench = path_spice.path_bench(session.kit, design, "a", True, 20.0, {}, {"y": 1.0}, folder)
    assert f"x_u1 vss vdd w_a {supply} w_y {NAND}" in bench.deck.splitlines()
    assert "1_b" not in bench.deck and set(bench.nodes) == {"a", "y"}
    with pytest.raises(DirectError, match=f"1'b{level} is a constant, whose pins join a supply, so it takes no level"):
        path_spice.path_bench(session.kit, design, "a", True, 20.0, {f"1'b{level}": level}, {"y": 1.0}, folder)


def test_a_nand_tied_high_inverts_its_other_input(session, folder):
    found = path_spice.path_run(session, tied(1), "a", True, 20.0, {}, {"y": 1.44}, ["y"], folder)
    print(f"a rising: y {found['y']['edge']} at {found['y']['arrival_ps']:.3f} ps")
    assert found["y"]["edge"] == "fall" and 0 < found["y"]["arrival_ps"] < 50
    with pytest.raises(DirectError, match="does not switch"):
        path_spice.path_run(session, tied(0), "a", True, 20.0, {}, {"y": 1.44}, ["y"], folder)


def test_the_wire_of_a_net_that_drives_nothing_is_one_capacitor_at_its_driver(session, folder):
    inputs = {INVERTER: ("A",)}
    branches = wires.branches(UNLOADED, wires.read_wire_load("build/lib/tt/novolt_R_tt.lib"), inputs)
    spare, = branches["spare"]
    assert spare.farads == pytest.approx(FANOUT_0_FARADS, rel=1e-9)
    bench = path_spice.path_bench(session.kit, UNLOADED, "a", True, 20.0, {}, {"y": 1.0}, folder, branches=branches)
    lines = [line for line in bench.deck.splitlines() if "spare" in line]
    assert lines == [f"cw_spare w_spare 0 {spare.farads:.9g}", f"x_unloaded vss vdd f_unloaded_a w_spare {INVERTER}"]
    assert None not in path_spice.far_nodes(UNLOADED, branches)

    # the run's stop counts the wire on the unloaded inverter's output
    bare = path_spice.path_bench(session.kit, UNLOADED, "a", True, 20.0, {}, {"y": 1.0}, folder,
                                 branches={net: ends for net, ends in branches.items() if net != "spare"})
    ohms = direct.cell_pins(session.kit, INVERTER, folder).slowest_ohms
    assert bench.stop_ps - bare.stop_ps == pytest.approx(direct.SETTLE_TAUS * ohms * spare.farads / 1e-12, rel=1e-6)


# bad input

def test_every_other_input_needs_a_level(session, folder):
    bench = path_spice.path_bench(session.kit, GATE, "a[0]", True, 20.0, {"a[1]": 1}, {"y": 1.0}, folder)
    assert "w_a_1 0 0.7" in bench.deck
    with pytest.raises(DirectError, match=r"no level is given for input a\[1\]"):
        path_spice.path_bench(session.kit, GATE, "a[0]", True, 20.0, {}, {"y": 1.0}, folder)
    with pytest.raises(DirectError, match="neither 0 nor 1"):
        path_spice.path_bench(session.kit, GATE, "a[0]", True, 20.0, {"a[1]": 2}, {"y": 1.0}, folder)
    with pytest.raises(DirectError, match="switching input"):
        path_spice.path_bench(session.kit, GATE, "a[0]", True, 20.0, {"a[0]": 1, "a[1]": 1}, {"y": 1.0}, folder)


def test_every_output_needs_a_load(session, folder):
    with pytest.raises(DirectError, match="no load is given for output y"):
        path_spice.path_bench(session.kit, GATE, "a[0]", True, 20.0, {"a[1]": 1}, {}, folder)


def test_an_endpoint_that_does_not_switch_is_named(session, folder):
    with pytest.raises(DirectError, match=r"^y of gate, a\[0\] rising: .*does not switch"):
        path_spice.path_run(session, GATE, "a[0]", True, 20.0, {"a[1]": 0}, {"y": 1.0}, ["y"], folder)


def test_a_cell_the_kit_lacks_fails(session, folder):
    design = Design("unknown", ("A",), ("Y",), (Instance("u1", "NOPEx1_ASAP7_75t_R", {"A": "A", "Y": "Y"}),))
    with pytest.raises(DirectError, match="u1 is of cell NOPEx1_ASAP7_75t_R, which the kit lacks"):
        path_spice.path_bench(session.kit, design, "A", True, 20.0, {}, {"Y": 1.0}, folder)


@pytest.mark.parametrize("rising", [True, False])
def test_the_ramp_takes_the_slew_between_the_library_thresholds(session, folder, rising):
    # finding Q5: 20 ps is the time from 10% to 90% of VDD, as OpenSTA and ELogic read it
    bench = path_spice.path_bench(session.kit, GATE, "a[0]", rising, 20.0, {"a[1]": 1}, {"y": 1.0}, folder)
    wave = re.search(r"vin_w_a_0 w_a_0 0 pwl\(([^)]*)\)", bench.deck)[1].split()
    times = np.array([float(word) for word in wave[0::2]]) / 1e-12
    volts = np.array([float(word) for word in wave[1::2]])
    if not rising:
        volts = VDD - volts
    lower, upper = np.interp([0.1 * VDD, 0.9 * VDD], volts, times)
    assert upper - lower == pytest.approx(20.0, abs=1e-6)
