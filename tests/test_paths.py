import math
import os
import re
import subprocess
import sys
from pathlib import Path

import liberty.parser
import pytest

from novolt import paths, wires
from novolt.elogic import arc as arc_module
from novolt.correlate import path_compare, path_spice, sta
from novolt.correlate.path_compare import Row
from novolt.correlate.sta import StaError
from novolt.paths import Arrival, PathError
from novolt.spice.direct import DirectError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = Path("build/lib/tt/novolt_R_tt.lib")
INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"
INVERTER_L = "INVx1_ASAP7_75t_L"
CASE_LIST = {case["name"]: case for case in path_compare.load_cases(CASES / "paths.toml")}
# the issue's budgets for the whole search on one core
ADDER_SECONDS = 30.0
PARITY_SECONDS = 10.0




@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("paths")


def mapped(name, folder):
    return path_compare.map_case(CASE_LIST[name], folder)


def case_loads(name):
    return {net: float(value) for net, value in CASE_LIST[name]["loads_ff"].items()}


def one_core_run(timer):
    """The whole search with this thread held to one core."""
    cores = os.sched_getaffinity(0)
    os.sched_setaffinity(0, {min(cores)})
    try:
        return timer.run()
    finally:
        os.sched_setaffinity(0, cores)


@pytest.fixture(scope="module")
def adder(context, folder):
    timer = paths.PathTimer(mapped("adder", folder), context, {}, case_loads("adder"), slew_ps=20.0)
    slowest, seconds = one_core_run(timer)
    return timer, slowest, seconds


# search: arrivals per edge (finding P1)

def fake(net, edge, time_ps, slew_ps=10.0):
    return Arrival(net, edge, time_ps, slew_ps, None, "x", edge)


def nor_step(arrival, instance, pin):
    """NOR2xp33: a rising input falls the output after 15 ps, a falling one raises it after 40 ps."""
    if arrival.edge == "rise":
        return [fake("y", "fall", arrival.time_ps + 15)]
    return [fake("y", "rise", arrival.time_ps + 40)]


def nor_fanout(net):
    return [("nor", "A")] if net == "x" else []


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_the_later_output_comes_from_the_earlier_input_edge_in_either_order(order):
    at = {"rise": 200.0, "fall": 198.0}
    stored = paths.search([fake("x", edge, at[edge]) for edge in order], nor_fanout, nor_step)
    assert [arrival.time_ps for arrival in stored["y", "rise"]] == [238.0]
    assert [arrival.time_ps for arrival in stored["y", "fall"]] == [215.0]
    assert max(arrival.time_ps for key, kept in stored.items() if key[0] == "y" for arrival in kept) == 238.0


@pytest.mark.parametrize("time_ps, slew_ps, kept", [
    (199.0, 30.0, True),     # slightly earlier, much slower
    (200.001, 10.0, True),   # just later
    (200.0, 10.0, False),    # equal
    (199.0, 10.0, False),    # earlier, as sharp
    (200.0, 9.0, False),     # as late, sharper
])
def test_an_arrival_is_kept_unless_a_stored_one_is_no_earlier_and_no_sharper(time_ps, slew_ps, kept):
    stepped = []

    def step(arrival, instance, pin):
        stepped.append((arrival.time_ps, arrival.slew_ps))
        return []

    later = fake("x", "rise", time_ps, slew_ps)
    stored = paths.search([fake("x", "rise", 200.0, 10.0), later], nor_fanout, step)
    assert (len(stepped) == 2) == kept
    assert any(arrival is later for arrival in stored["x", "rise"]) == kept


# bad input

def module_json(ports, cells, top="bad"):
    return {"modules": {top: {
        "ports": {name: {"direction": direction, "bits": [bit]} for name, (direction, bit) in ports.items()},
        "cells": {name: {"type": cell, "connections": {pin: [bit] for pin, bit in pins.items()}}
                  for name, (cell, pins) in cells.items()},
    }}}


def one_line_error(call, match):
    with pytest.raises(PathError, match=match) as caught:
        call()
    assert "\n" not in str(caught.value)


def test_a_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"bad": ')
    one_line_error(lambda: paths.read_design(garbled, "bad"), "is no JSON")
    verilog = tmp_path / "garbled.v"
    verilog.write_text(f"module bad (a, y);\n  input a;\n  output y\n  {INVERTER} u1 (.A(a), .Y(y));\nendmodule\n")
    one_line_error(lambda: paths.read_design(verilog, "bad"), "Yosys could not read")


@pytest.mark.parametrize("cells, match", [
    ({"u1": ("NOPEx1_ASAP7_75t_R", {"A": 2, "Y": 4})}, "which the written library lacks"),
    ({"u1": (INVERTER, {"A": 2, "Y": 4}), "u2": (INVERTER, {"A": 3, "Y": 4})}, "net y has two drivers"),
    ({"u1": (NAND, {"A": 2, "B": 5, "Y": 4}), "u2": (NAND, {"A": 3, "B": 4, "Y": 5})}, "combinational loop"),
    ({"u1": (NAND, {"A": 2, "Y": 4})}, "input B of u1 is not connected"),
    ({"u1": (NAND, {"A": 2, "B": 3, "Y": "0"})}, "output Y of u1 is tied to the constant 1'b0"),
])
def test_a_bad_design_fails(context, cells, match):
    design = paths.design_from_json(module_json({"a": ("input", 2), "b": ("input", 3), "y": ("output", 4)}, cells),
                                    "bad")
    one_line_error(lambda: paths.PathTimer(design, context), match)


def test_a_pin_tied_to_a_constant_sits_on_its_constant_net():
    design = paths.design_from_json(module_json({"a": ("input", 2), "y": ("output", 4)},
                                                {"u1": (NAND, {"A": 2, "B": "1", "Y": 4})}), "bad")
    assert design.instances[0].pins == {"A": "a", "B": "1'b1", "Y": "y"}
    assert design.constants == ["1'b1"]


@pytest.mark.parametrize("ports, pins, match", [
    ({"a": ("input", 2), "y": ("output", 4)}, {"A": 2, "B": "x", "Y": 4},
     "pin B of u1 is tied to 'x', which is no level"),
    ({"a": ("input", 2), "y": ("output", "0")}, {"A": 2, "B": 2, "Y": 4}, "port y is tied to the constant 0"),
])
def test_an_unknown_level_or_a_constant_port_fails(ports, pins, match):
    one_line_error(lambda: paths.design_from_json(module_json(ports, {"u1": (NAND, pins)}), "bad"), match)


@pytest.mark.parametrize("cases, loads, match", [
    ({"nowhere": 1}, {}, "--case names nowhere"),
    ({}, {"nowhere": 1.0}, "--load names nowhere"),
    ({"s": 2}, {}, "a case value is 0 or 1"),
    ({"s": 0, "y": 0}, {}, "--case y=0 contradicts the level 1"),
    ({"u": 0, "v": 0}, {}, "--case v=0 contradicts the level 1 that u=0 gives it through mask"),
])
def test_a_bad_case_or_load_fails(context, folder, cases, loads, match):
    design = mapped("false_path", folder)
    one_line_error(lambda: paths.PathTimer(design, context, cases, loads), match)


def test_the_path_command_ends_a_bad_case_value_in_one_line():
    run = subprocess.run([sys.executable, "-m", "novolt.cli", "path", str(CASES / "false_path.v"), "--top",
                          "false_path", "--case", "s=2"], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode != 0
    assert run.stderr.strip().splitlines() == ["novolt: --case s=2: a case value is 0 or 1"]


# case analysis

def test_case_values_drop_the_false_path(context, folder):
    design = mapped("false_path", folder)
    held = paths.PathTimer(design, context, {"s": 1}, case_loads("false_path"))
    fixed = paths.fixed_levels(design, held.cells, held.ordered, {"s": 1})
    assert fixed["sb"] == 0 and fixed["v"] == 1
    one_line_error(lambda: held.starts("s"), "--from names s, which the case values hold at 1")
    slowest, _ = held.run("a")
    assert [key for key in slowest if key[0] == "y"] == []

    free = paths.PathTimer(design, context, {}, case_loads("false_path"))
    slowest, _ = free.run("a")
    reported = [arrival for (net, _), arrival in slowest.items() if net == "y"]
    assert reported
    assert [free.vector_pair(arrival) for arrival in reported] == [None] * len(reported)


def test_a_case_against_a_constant_fails(context):
    design = paths.design_from_json(module_json({"a": ("input", 2), "y": ("output", 4)},
                                                {"u1": (NAND, {"A": 2, "B": "0", "Y": 4})}), "bad")
    one_line_error(lambda: paths.PathTimer(design, context, {"y": 0}),
                   "--case y=0 contradicts the level 1 that the constant 1'b0 gives it")


def test_a_held_internal_net_gives_no_side_state(context, folder):
    timer = paths.PathTimer(mapped("false_path", folder), context, {"u": 1})
    select_a = timer.named["select_a"]
    assert [timer.side_states(select_a, pin, edge) for pin in ("A", "B") for edge in ("rise", "fall")] == [[]] * 4
    free = paths.PathTimer(mapped("false_path", folder), context)
    assert free.side_states(free.named["select_a"], "A", "rise") == [({"B": 1}, {"Y": 0})]


def test_a_held_internal_net_drives_nothing(context, folder, engine_calls):
    timer = paths.PathTimer(mapped("false_path", folder), context, {"u": 1}, case_loads("false_path"))
    calls = engine_calls("simulate")
    timer.run()
    owners = {id(engine): owner for engine, owner in zip(timer.engines, timer.owner)}
    ran = {owners.get(id(engine)) for engine in calls}
    assert "mask" in ran and "select_a" not in ran


def test_a_held_internal_net_needs_input_levels_that_produce_it(context, folder):
    timer = paths.PathTimer(mapped("false_path", folder), context)

    def produced(cases):
        return paths.check_produced(timer.design, timer.cells, timer.ordered, cases)

    assert produced({"u": 0, "a": 1, "s": 1}) == {"u": 0}
    one_line_error(lambda: produced({"u": 0, "a": 1}), "the case u=0 needs input levels that produce it, and a=1 "
                                                       "leave it free")
    one_line_error(lambda: produced({"u": 0, "a": 0, "s": 1}), "and a=0 s=1 give it 1")


# vector pairs (finding P4)

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_vector_pair_holds_every_side_state_and_switches_every_path_net(adder, edge):
    timer, slowest, _ = adder
    arrival = slowest["co", edge]
    vector = timer.vector_pair(arrival)
    assert vector is not None
    begin = 0 if arrival.start_edge == "rise" else 1
    before = paths.evaluate(timer.design, timer.cells, timer.ordered, {**vector, arrival.start: begin})
    after = paths.evaluate(timer.design, timer.cells, timer.ordered, {**vector, arrival.start: 1 - begin})
    assert (before[arrival.start], after[arrival.start]) == (begin, 1 - begin)
    for entry in arrival.path:
        pins = timer.named[entry["instance"]].pins
        for pin, level in entry["side_state"].items():
            assert before[pins[pin]] == level == after[pins[pin]], f"{entry['instance']}/{pin}"
        rising = entry["to_edge"] == "rise"
        assert (before[pins[entry["to"]]], after[pins[entry["to"]]]) == (int(not rising), int(rising))
    last = arrival.path[-1]
    assert (timer.named[last["instance"]].pins[last["to"]], last["to_edge"]) == ("co", edge)


# a second calculation

def pin_capacitance(cell, pin):
    group = liberty.parser.parse_liberty(LIBRARY.read_text())
    found, = [each for each in group.get_groups("cell") if str(each.args[0]) == cell]
    named, = [each for each in found.get_groups("pin") if str(each.args[0]) == pin]
    return float(named["capacitance"])


# ELogic's chain is 1.0 ps faster than the two arcs in both edges, since the first arc's lumped pin capacitance
# loads its 50% crossing with Miller charge not yet drawn (finding P7). When written, A rising gave 19.59 ps
# against 9.70 + 10.89 = 20.59 ps and A falling 19.86 ps against 10.70 + 10.17 = 20.86 ps, with ngspice at
# 19.69 and 19.97 ps. That gap is larger than the 0.27 ps between the two sums, so the sum alone cannot tell a
# swapped edge. The second inverter drives the same 1.44 fF in both calculations and can: 10.75 against 10.89 ps
# rising and 10.11 against 10.17 ps falling, where a swapped edge would be 0.58 and 0.78 ps off.
CHAIN_SUM_PS = 1.5
SECOND_ARC_PS = 0.3


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_chain_matches_two_cell_arcs(context, edge):
    design = paths.read_design(CASES / "inverter_chain.v", "inverter_chain")
    timer = paths.PathTimer(design, context, {}, {"Y": 1.44}, slew_ps=20.0)
    slowest, _ = timer.run("A", edge)
    (key, arrival), = slowest.items()
    first_entry, second_entry = arrival.path

    cell = context.timer("INVx1", "R")
    rising = edge == "rise"
    first = cell.arc("A", "Y", rising, 20.0, pin_capacitance(INVERTER, "A"), {})
    second = cell.arc("A", "Y", not rising, first[f"{first['edge']}_transition"], 1.44, {})
    assert (first_entry["to_edge"], second_entry["to_edge"]) == (first["edge"], second["edge"])
    assert key == ("Y", second["edge"])
    by_arcs = first[f"cell_{first['edge']}"] + second[f"cell_{second['edge']}"]
    assert arrival.time_ps == pytest.approx(by_arcs, abs=CHAIN_SUM_PS)
    assert second_entry["delay_ps"] == pytest.approx(second[f"cell_{second['edge']}"], abs=SECOND_ARC_PS)


# passes (finding S3)

def test_the_fanout_driver_slew_settles_to_ngspice(context, folder):
    design = paths.read_design(CASES / "fanout.v", "fanout")
    loads = case_loads("fanout")
    timer = paths.PathTimer(design, context, {}, loads, slew_ps=5.0)
    slowest, _ = timer.run("a", "fall")
    first = slowest["y0", "fall"].path[0]
    net = timer.named[first["instance"]].pins[first["to"]]
    assert net == "n" and first["to_edge"] == "rise"
    assert first["passes"] > 1
    found = path_spice.path_run(context.session, design, "a", False, 5.0, {}, loads, ["y0"], folder / "spice",
                                nets=[net])
    assert found[net]["edge"] == "rise"
    assert first["slew_ps"] == pytest.approx(found[net]["slew_ps"], rel=0.10)


# retiming

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_retiming_the_slowest_carry_gives_the_search_arrival(adder, edge):
    timer, slowest, _ = adder
    arrival = slowest["co", edge]
    again = timer.retime(arrival)
    assert (again.net, again.edge) == ("co", edge)
    assert again.time_ps == pytest.approx(arrival.time_ps, abs=1e-6)


# the comparison gate

def gate_row(elogic, opensta, ngspice_elogic, ngspice_opensta, judge_opensta=True):
    return Row("case", "a", "rise", "y", "rise", "-", "-", elogic, opensta, ngspice_elogic, ngspice_opensta, 0.0, 0.0,
               judge_opensta)


def row_for(name, error):
    """A row whose named comparison is off by error and whose other two stay within about half of it."""
    root = math.sqrt(1 + error)
    if name == "elogic_ngspice":
        return gate_row(100 * (1 + error), 100 * root, 100, 100)
    if name == "opensta_ngspice":
        return gate_row(100 * root, 100 * (1 + error), 100 * root, 100)
    return gate_row(100 * root, 100 / root, 100 * root, 100)


@pytest.mark.parametrize("name", ["elogic_ngspice", "opensta_ngspice", "elogic_opensta"])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_comparison_fails_just_past_ten_percent(name, sign):
    past = row_for(name, sign * 0.1001)
    assert past.errors()[name] == pytest.approx(sign * 0.1001)
    assert past.misses() == [name]
    inside = row_for(name, sign * 0.0999)
    assert inside.errors()[name] == pytest.approx(sign * 0.0999)
    assert inside.misses() == []


def test_the_fanout_row_is_judged_on_elogic_alone():
    row = gate_row(100.0, 112.0, 100.0, 100.0, judge_opensta=False)
    assert row.misses() == []
    assert row.errors()["opensta_ngspice"] == pytest.approx(0.12)
    assert gate_row(100.0, 112.0, 100.0, 100.0).misses() == ["opensta_ngspice", "elogic_opensta"]
    assert gate_row(111.0, 112.0, 100.0, 100.0, judge_opensta=False).misses() == ["elogic_ngspice"]


def test_an_endpoint_that_does_not_switch_fails_in_ngspice(context, folder):
    design = mapped("false_path", folder)
    with pytest.raises(DirectError, match="does not switch"):
        path_spice.path_run(context.session, design, "a", True, 20.0, {"b": 0, "s": 0}, case_loads("false_path"),
                            ["y"], folder / "spice")


CHAIN_REPORT = """\
Startpoint: A (input port)
Endpoint: Y (output port)
Path Group: unconstrained
Path Type: max

     Slew     Delay      Time   Description
----------------------------------------------------------------------
             0.0000    0.0000 ^ input external delay
  20.0000    0.0000    0.0000 ^ A (in)
  20.0000    0.0000    0.0000 ^ first/A (INVx1_ASAP7_75t_R)
   8.7757    9.7872    9.7872 v first/Y (INVx1_ASAP7_75t_R)
   8.7757    0.0000    9.7872 v second/A (INVx1_ASAP7_75t_R)
  15.2292   10.8797   20.6669 ^ second/Y (INVx1_ASAP7_75t_R)
  15.2292    0.0000   20.6669 ^ Y (out)
                      20.6669   data arrival time
----------------------------------------------------------------------
(Path is unconstrained)
"""


def test_an_opensta_report_without_its_arrival_line_fails():
    request = ("A", None, "Y", "rise")
    assert sta.parse_report(CHAIN_REPORT.splitlines(), request)["arrival_ps"] == 20.6669
    lines = [line for line in CHAIN_REPORT.splitlines() if "data arrival time" not in line]
    with pytest.raises(StaError):
        sta.parse_report(lines, request)


# the comparison's case and libraries

class Stopped(Exception):
    pass


def no_run(*args, **options):
    raise AssertionError("a comparison ran before its case was checked")


@pytest.mark.parametrize("held, start, match", [
    ({"u": 0, "a": 1}, "b", "false_path: the case u=0 needs input levels that produce it, and a=1 leave it free"),
    ({"u": 0, "a": 1, "s": 1}, "s", "false_path: the comparison to y rise starts at s, which the comparison case "
                                    "holds at 1"),
])
def test_a_comparison_case_is_checked_before_any_run(context, tmp_path, monkeypatch, held, start, match):
    monkeypatch.setattr(paths.PathTimer, "run", no_run)
    monkeypatch.setattr(sta, "arrivals", no_run)
    monkeypatch.setattr(path_spice, "path_run", no_run)
    case = {**CASE_LIST["false_path"], "comparison_case": held, "comparisons": [{"from": start, "to": "y",
                                                                                 "edge": "rise"}]}
    with pytest.raises(path_compare.CompareError, match=match):
        path_compare.compare_case(case, context, tmp_path, print)


def test_a_two_flavour_netlist_is_read_and_timed_over_its_own_libraries(context, tmp_path, monkeypatch):
    case = {"name": "mixed_flavours", "netlist": "mixed_flavours.v", "top": "mixed_flavours", "slew_ps": 20,
            "loads_ff": {"y": 1.44}, "comparisons": [{"from": "a", "to": "y", "edge": "rise"}]}
    assert path_compare.map_case(case, tmp_path).flavours == ("R", "L")
    given = []

    def stop(libraries, *args, **options):
        given.append(libraries)
        raise Stopped

    monkeypatch.setattr(sta, "arrivals", stop)
    with pytest.raises(Stopped):
        path_compare.compare_case(case, context, tmp_path, print)
    assert given == [[paths.LIBRARY.format(flavour="R"), paths.LIBRARY.format(flavour="L")]]


def test_a_netlist_case_without_all_three_libraries_fails(tmp_path, monkeypatch):
    for flavour in ("R", "L"):
        (tmp_path / f"novolt_{flavour}_tt.lib").write_text(Path(paths.LIBRARY.format(flavour=flavour)).read_text())
    monkeypatch.setattr(paths, "LIBRARY", str(tmp_path / "novolt_{flavour}_tt.lib"))
    with pytest.raises(path_compare.CompareError, match=f"^{tmp_path}/novolt_SL_tt.lib missing"):
        path_compare.map_case(CASE_LIST["false_path"], tmp_path)


# speed

def test_the_adder_search_keeps_its_budget(adder):
    _, _, seconds = adder
    assert seconds <= ADDER_SECONDS


def test_the_parity_search_keeps_its_budget(context, folder):
    timer = paths.PathTimer(mapped("parity", folder), context, {}, case_loads("parity"), slew_ps=20.0)
    _, seconds = one_core_run(timer)
    assert seconds <= PARITY_SECONDS


# limits of the passes and of the vector search

def test_passes_that_do_not_settle_end_the_search_in_one_line(context, folder, monkeypatch):
    # finding Q7: the fanout driver takes more than one pass, so a limit of one cannot be met
    monkeypatch.setattr(arc_module, "MOST_PASSES", 1)
    timer = paths.PathTimer(mapped("fanout", folder), context, {}, case_loads("fanout"), slew_ps=20.0)
    one_line_error(lambda: timer.run("a", "fall"), "after 1 passes")


@pytest.mark.parametrize("count, fails", [(paths.MOST_FREE_INPUTS, False), (paths.MOST_FREE_INPUTS + 1, True)])
def test_the_vector_search_stops_past_its_free_inputs(context, count, fails):
    # finding Q8: a path through one NAND2 whose other inputs only feed inverters
    ports = {"a": ("input", 2), "b": ("input", 3), "y": ("output", 4)}
    cells = {"u0": (NAND, {"A": 2, "B": 3, "Y": 4})}
    for index in range(count - 1):
        ports[f"x{index}"] = ("input", 10 + index)
        ports[f"z{index}"] = ("output", 100 + index)
        cells[f"i{index}"] = (INVERTER, {"A": 10 + index, "Y": 100 + index})
    timer = paths.PathTimer(paths.design_from_json(module_json(ports, cells), "bad"), context, slew_ps=20.0)
    arrival = Arrival("y", "fall", 0.0, 20.0, None, "a", "rise",
                      ({"instance": "u0", "to": "Y", "to_edge": "fall", "side_state": {"B": 1}, "held": {}},))
    if fails:
        one_line_error(lambda: timer.vector_pair(arrival, prefer=False), "free inputs")
    else:
        assert timer.vector_pair(arrival, prefer=False)["b"] == 1


# everyday netlists

def timed(context, name):
    """The whole search over tests/cases/NAME.v with the library's wire load."""
    design = paths.read_design(CASES / f"{name}.v", name)
    timer = paths.PathTimer(design, context, wire_load=paths.library_wire_load(design))
    slowest, _ = timer.run()
    return timer, slowest


@pytest.mark.parametrize("level, side", [(1, {"B": 0, "CI": 0}), (0, {"B": 1, "CI": 1})])
def test_a_held_carry_lets_the_sum_switch_only_where_the_carry_keeps_its_level(context, level, side):
    """With CON of an FAx1 held, a state that would move CON is not run, and SN still switches from A under the
    states that keep CON at its held level. Each arrival times again the same on its own."""
    design = paths.read_design(CASES / "fax1_con_held.v", "fax1_con_held")
    timer = paths.PathTimer(design, context, {"c1": level}, wire_load=paths.library_wire_load(design))
    adder = timer.named["u1"]
    for edge in ("rise", "fall"):
        assert timer.side_states(adder, "A", edge) == [(side, {"SN": int(edge == "fall")})]
    slowest, _ = timer.run("a")
    assert sorted(slowest) == [("s", "fall"), ("s", "rise")]
    for arrival in slowest.values():
        assert timer.retime(arrival).time_ps == pytest.approx(arrival.time_ps, abs=1e-9)
        assert timer.vector_pair(arrival) is not None


def test_a_design_without_instances_fails(context):
    one_line_error(lambda: paths.PathTimer(paths.Design("empty", ("a",), ("a",), ()), context),
                   "empty holds no instance")


def test_an_r_inverter_drives_an_l_inverter(context):
    timer, slowest = timed(context, "mixed_flavours")
    assert timer.design.flavours == ("R", "L")
    assert sorted(slowest) == [("y", "fall"), ("y", "rise")]
    for arrival in slowest.values():
        assert [entry["cell"] for entry in arrival.path] == [INVERTER, INVERTER_L]


def test_an_output_that_drives_nothing_is_timed(context):
    timer, slowest = timed(context, "unloaded_fanout")
    assert sorted(slowest) == [("spare", "fall"), ("spare", "rise"), ("y", "fall"), ("y", "rise")]
    assert [entry["instance"] for entry in slowest["spare", "rise"].path] == ["driver", "unloaded"]


def test_a_full_adder_sum_that_drives_nothing_is_timed(context):
    timer, slowest = timed(context, "fax1_sum_unloaded")
    assert sorted(slowest) == [("CON", "fall"), ("CON", "rise"), ("sum", "fall"), ("sum", "rise")]
    assert [branch.load for branch in timer.branches["sum"]] == [None]


def test_an_open_full_adder_sum_is_timed_at_its_pin(context):
    timer, slowest = timed(context, "fax1_sum_open")
    assert sorted(slowest) == [("CON", "fall"), ("CON", "rise"), ("u1/SN", "fall"), ("u1/SN", "rise")]
    # an open pin has no net, and so no wire
    assert "u1/SN" not in timer.branches


def test_a_path_through_a_held_net_reaches_no_output(context):
    design = paths.read_design(CASES / "false_path.v", "false_path")
    timer = paths.PathTimer(design, context, {"u": 1})
    slowest, _ = timer.run("a", "rise")
    assert "y" not in {net for net, _ in slowest}


def test_a_nand_with_a_pin_tied_high_inverts_the_other(context):
    timer, slowest = timed(context, "nand_tied")
    assert timer.fixed["1'b1"] == 1 and "1'b1" not in timer.branches
    assert sorted(slowest) == [("y", "fall"), ("y", "rise")]
    for (_, edge), arrival in slowest.items():
        assert arrival.start_edge != edge
        assert [entry["side_state"] for entry in arrival.path] == [{"B": 1}]


# flavours and the wire load

def test_each_device_takes_the_tables_of_its_own_flavour(context):
    design = paths.read_design(CASES / "mixed_flavours.v", "mixed_flavours")
    timer = paths.PathTimer(design, context, wire_load=paths.library_wire_load(design))
    flavours = {"first": "R", "second": "L"}
    devices = {(device.drain, device.gate, device.source): device for device in timer.flat.devices}
    owners = []
    for part in timer.parts:
        found = [devices[device.drain, device.gate, device.source] for device in part.devices]
        for flat, device in zip(found, part.devices):
            owner = flat.name.split("/", 1)[0]
            assert device.table is context.norton(flavours[owner])[flat.polarity], flat.name
        owners.append(sorted({flat.name.split("/", 1)[0] for flat in found}))
    # the R stage carries the gates of the L inverter it drives
    assert sorted(owners) == [["first", "second"], ["second"]]


def test_a_cell_with_devices_of_another_flavour_fails(context, monkeypatch):
    read = paths.read_cell
    monkeypatch.setattr(paths, "read_cell", lambda netlist, cell: read(context.kit.netlist("R"), INVERTER))
    one_line_error(lambda: paths.Cells(context.kit).circuit(INVERTER_L),
                   f"{INVERTER_L} holds the devices M0, M1 of another flavour than its own")


def test_one_wire_load_serves_both_flavours():
    design = paths.read_design(CASES / "mixed_flavours.v", "mixed_flavours")
    assert paths.library_wire_load(design) == wires.read_wire_load(LIBRARY)


@pytest.mark.parametrize("changed", ["R", "L"])
def test_libraries_whose_wire_loads_differ_fail(tmp_path, monkeypatch, changed):
    design = paths.read_design(CASES / "mixed_flavours.v", "mixed_flavours")
    for flavour in ("R", "L"):
        text = Path(paths.LIBRARY.format(flavour=flavour)).read_text()
        assert text.count("    slope : 0.1534;") == 1
        if flavour == changed:
            text = text.replace("    slope : 0.1534;", "    slope : 0.1535;")
        (tmp_path / f"novolt_{flavour}_tt.lib").write_text(text)
    monkeypatch.setattr(paths, "LIBRARY", str(tmp_path / "novolt_{flavour}_tt.lib"))
    one_line_error(lambda: paths.library_wire_load(design),
                   re.escape(f"the default wire loads of {tmp_path}/novolt_R_tt.lib and {tmp_path}/novolt_L_tt.lib "
                             "differ"))


# the mapped case with every everyday feature

def test_the_held_carry_moves_the_slowest_path_onto_two_flavours(context, folder):
    """Without case values the slowest path to y runs from b through both full adders. With carry held at 1 it
    starts at c or d and runs through the L full adder, an R inverter and the SL gate."""
    case = CASE_LIST["mixed_carry"]
    design = mapped("mixed_carry", folder)
    wire_load = paths.library_wire_load(design)
    free = paths.PathTimer(design, context, case["search_case"], case_loads("mixed_carry"), wire_load=wire_load)
    held = paths.PathTimer(design, context, case["comparison_case"], case_loads("mixed_carry"), wire_load=wire_load)
    slowest, _ = free.run()
    kept, _ = held.run()
    for edge in ("rise", "fall"):
        assert [entry["instance"] for entry in slowest["y", edge].path][:2] == ["low", "inverter0"]
        path = kept["y", edge].path
        assert kept["y", edge].start in ("c", "d")
        assert [entry["instance"] for entry in path] == ["high", "inverter1", "nand0"]
        assert {paths.flavour_of(entry["cell"]) for entry in path} == {"L", "R", "SL"}
        assert kept["y", edge].time_ps < slowest["y", edge].time_ps

    # The unread sum of the low bit is an endpoint on both edges, and nothing goes on from it.
    unread = [net for net in held.endpoints if net not in design.outputs]
    assert len(unread) == 1 and all((unread[0], edge) in kept for edge in ("rise", "fall"))
    assert held.node_fanouts.get(unread[0], []) == []
