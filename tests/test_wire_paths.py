import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from novolt import paths, wires
from novolt.characterise import Context
from novolt.correlate import path_compare, path_spice
from novolt.paths import PathError

CASES = Path(__file__).parent / "cases"
LIBRARY = Path("build/lib/tt/novolt_R_tt.lib")
CASE_LIST = {case["name"]: case for case in path_compare.load_cases(CASES / "paths.toml")}
# the specification's bound for a stage against ngspice, and the search budgets on one core
SHARE, FLOOR_PS = 0.05, 2.0
ADDER_SECONDS, PARITY_SECONDS = 30.0, 10.0




@pytest.fixture(scope="module")
def pair():
    return paths.read_design(CASES / "wire_pair.v", "wire_pair")


@pytest.fixture(scope="module")
def wire_load():
    return wires.read_wire_load(LIBRARY)


def within(found, reference):
    return abs(found - reference) <= max(SHARE * abs(reference), FLOOR_PS)


def spice_arrival(context, timer, edge, folder, branches=None):
    found = path_spice.path_run(context.session, timer.design, "a", edge == "rise", 20.0, {}, {"y": 1.44}, ["y"],
                                folder, branches=timer.branches if branches is None else branches)
    return found["y"]["arrival_ps"]


# the flat circuit

def test_branches_join_each_load_by_its_own_resistor(context, pair, wire_load):
    timer = paths.PathTimer(pair, context, {}, {"y": 1.44}, slew_ps=20.0, wire_load=wire_load)
    resistors = {(first, second): ohms for first, second, ohms in timer.flat.resistors}

    # every net has fanout 1, so each wire is L(1) = 0.3615 um
    ohms, farads = 0.3615 * 32.3151, 0.3615 * 0.173323e-15
    assert set(resistors) == {("a", "first/A"), ("middle", "second/A"), ("y", "y:port")}
    assert all(value == pytest.approx(ohms, rel=1e-9) for value in resistors.values())
    assert timer.flat.grounded["y:port"] == pytest.approx(farads, rel=1e-9)
    assert timer.flat.grounded["second/A"] > farads
    assert timer.node(timer.named["second"], "A") == "second/A"
    assert timer.port("y") == "y:port"
    assert "y:port" in timer.flat.outputs

    # Without a wire load the pins sit on their nets, as before.
    bare = paths.PathTimer(pair, context, {}, {"y": 1.44}, slew_ps=20.0)
    assert bare.flat.resistors == ()
    assert bare.node(bare.named["second"], "A") == "middle"


def test_wire_lengths_need_a_wire_load_a_net_and_a_positive_length(context, pair, wire_load):
    with pytest.raises(PathError, match="need the wire load"):
        paths.PathTimer(pair, context, {}, {"y": 1.44}, lengths={"middle": 2.0})
    with pytest.raises(PathError, match="no net nowhere"):
        paths.PathTimer(pair, context, {}, {"y": 1.44}, wire_load=wire_load, lengths={"nowhere": 2.0})
    for length in (0.0, -1.0):
        with pytest.raises(PathError, match="positive length"):
            paths.PathTimer(pair, context, {}, {"y": 1.44}, wire_load=wire_load, lengths={"middle": length})


def test_input_wire_delays_the_ramp_by_a_few_femtoseconds(context, pair, wire_load):
    # 11.7 ohm into about 0.7 fF is an Elmore time of 8 fs, and OpenSTA puts 0.0055 ps on this wire.
    timer = paths.PathTimer(pair, context, {}, {"y": 1.44}, slew_ps=20.0, wire_load=wire_load)
    for edge in ("rise", "fall"):
        arrival, = timer.start_arrivals("a", edge)
        assert arrival.node == "first/A"
        assert 0.0 <= arrival.time_ps < 0.05
        assert arrival.slew_ps == pytest.approx(20.0, abs=0.1)


# finding R2 and a wire long enough to matter

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_finding_r2_two_micron_wire_against_ngspice(context, pair, wire_load, edge, tmp_path):
    timer = paths.PathTimer(pair, context, {}, {"y": 1.44}, slew_ps=20.0, wire_load=wire_load,
                            lengths={"middle": 2.0})
    branch, = timer.branches["middle"]
    assert branch.ohms == pytest.approx(64.63, abs=0.01)
    assert branch.farads == pytest.approx(0.3466e-15, abs=1e-19)
    slowest, _ = timer.run("a", edge)
    arrival = slowest["y", edge]
    reference = spice_arrival(context, timer, edge, tmp_path)
    assert within(arrival.time_ps, reference), (arrival.time_ps, reference)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fifty_micron_wire_against_ngspice(context, pair, wire_load, edge, tmp_path):
    # 1615.8 ohm and 8.666 fF. The 2 um wire of finding R2 moves the arrival by less than the bound, so this one
    # shows that the wire's resistance is timed at all: with the same capacitance at the driver ngspice is more
    # than the bound earlier.
    timer = paths.PathTimer(pair, context, {}, {"y": 1.44}, slew_ps=20.0, wire_load=wire_load,
                            lengths={"middle": 50.0})
    slowest, _ = timer.run("a", edge)
    arrival = slowest["y", edge]
    reference = spice_arrival(context, timer, edge, tmp_path)
    assert within(arrival.time_ps, reference), (arrival.time_ps, reference)
    branch, = timer.branches["middle"]
    lumped = [wires.Branch(branch.net, branch.load, 1e-3, branch.farads)]
    at_driver = spice_arrival(context, timer, edge, tmp_path, {"middle": lumped})
    assert not within(at_driver, reference), (at_driver, reference)


# the wire-load form of the search

def test_two_flavours_against_ngspice(context, wire_load, tmp_path):
    """An R and an SL inverter on one input, each with the same load, give two delays in the order ngspice gives
    them, each within the stage bound, so each instance took its own flavour's tables."""
    design = paths.read_design(CASES / "flavour_pair.v", "flavour_pair")
    loads = {"y_regular": 1.44, "y_super_low": 1.44}
    timer = paths.PathTimer(design, context, {}, loads, slew_ps=20.0, wire_load=wire_load)
    slowest, _ = timer.run("a")
    for edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        found = path_spice.path_run(context.session, timer.design, "a", edge == "rise", 20.0, {}, loads,
                                    list(loads), tmp_path / edge, branches=timer.branches)
        regular, super_low = (slowest[net, out_edge].time_ps for net in loads)
        spice_regular, spice_super_low = (found[net]["arrival_ps"] for net in loads)
        assert within(regular, spice_regular) and within(super_low, spice_super_low), (edge, regular, spice_regular,
                                                                                       super_low, spice_super_low)
        assert spice_regular - spice_super_low > 1.0, (edge, spice_regular, spice_super_low)
        assert regular - super_low > 1.0, (edge, regular, super_low)


@pytest.mark.parametrize("name, budget", [("adder", ADDER_SECONDS), ("parity", PARITY_SECONDS)])
def test_search_with_wires_within_its_budget(context, wire_load, name, budget, tmp_path):
    design = path_compare.map_case(CASE_LIST[name], tmp_path)
    loads = {net: float(value) for net, value in CASE_LIST[name]["loads_ff"].items()}
    timer = paths.PathTimer(design, context, {}, loads, slew_ps=20.0, wire_load=wire_load)
    assert timer.branches
    cores = os.sched_getaffinity(0)
    os.sched_setaffinity(0, {min(cores)})
    try:
        slowest, seconds = timer.run()
    finally:
        os.sched_setaffinity(0, cores)
    assert {net for net, _ in slowest} == set(design.outputs)
    assert all(arrival.node == timer.port(arrival.net) for arrival in slowest.values())
    assert seconds < budget
    report = paths.report(slowest, seconds, timer)
    assert report["wire_load"] == "novolt_estimate"


@pytest.mark.xfail(strict=True, raises=PathError, reason="a wire of a few nanometres (0.16 ohm) ties its ends so tightly "
                   "that the passes of its driver do not settle (row W20 of the design review)")
def test_a_wire_of_a_few_nanometres_is_timed(context, pair, wire_load):
    timer = paths.PathTimer(pair, context, {}, {"y": 1.44}, slew_ps=20.0, wire_load=wire_load,
                            lengths={"middle": 0.005})
    slowest, _ = timer.run("a", "rise")
    assert slowest["y", "rise"].time_ps > 0


def test_wires_need_the_mixed_scheme(pair, wire_load):
    alone = Context("build", scheme="elogic1")
    with pytest.raises(PathError, match="mixed scheme"):
        paths.PathTimer(pair, alone, {}, {"y": 1.44}, wire_load=wire_load)
    paths.PathTimer(pair, alone, {}, {"y": 1.44})


def test_the_path_command_takes_the_library_wire_load_unless_told_not_to():
    root = Path(__file__).parent.parent
    found = {}
    for extra in ([], ["--no-wires"]):
        run = subprocess.run([sys.executable, "-m", "novolt.cli", "path", str(CASES / "wire_pair.v"), "--top",
                              "wire_pair", "--from", "a", "--edge", "rise", *extra], cwd=root, capture_output=True,
                             text=True, timeout=300)
        assert run.returncode == 0, run.stderr
        report = json.loads(run.stdout)
        arrival, = report["arrivals"]
        found[report["wire_load"]] = arrival["arrival_ps"]
    assert set(found) == {"novolt_estimate", None}
    assert found["novolt_estimate"] > found[None]
