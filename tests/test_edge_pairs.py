import itertools
from pathlib import Path

import liberty.parser
import pytest

from novolt import paths
from novolt.correlate import path_compare, sta
from novolt.correlate.path_compare import CompareError, EdgeRow
from novolt.kit import FLAVOURS
from novolt.liberty.writer import evaluate, names, parse_expression

CASES = Path(__file__).parent / "cases"
CASE_LIST = {case["name"]: case for case in path_compare.load_cases(CASES / "paths.toml")}


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("edge_pairs")


def timer_of(name, context, folder):
    loads = {net: float(value) for net, value in CASE_LIST[name]["loads_ff"].items()}
    return paths.PathTimer(path_compare.map_case(CASE_LIST[name], folder), context, {}, loads, slew_ps=20.0)


@pytest.fixture(scope="module")
def parity(context, folder):
    return timer_of("parity", context, folder)


@pytest.fixture(scope="module")
def adder(context, folder):
    return timer_of("adder", context, folder)


def levels(timer, vector, start, level):
    return paths.evaluate(timer.design, timer.cells, timer.ordered, {**vector, start: level})


# side vectors of each pair of edges

@pytest.mark.parametrize("start_edge", ["rise", "fall"])
def test_the_parity_tree_has_one_vector_per_side_state_of_its_three_gates(parity, start_edge):
    # x[1] reaches y through xor1, xor6 and xor0, whose side inputs are x[0], the XOR of x[2] and x[3] and the XOR
    # of x[4] to x[7], so eight side states split four and four between the endpoint's edges.
    found = path_compare.edge_pair_vectors(parity, "x[1]", start_edge, "y")
    begin = 0 if start_edge == "rise" else 1
    sides = set()
    for edge in ("rise", "fall"):
        assert len(found[edge]) == 4
        for vector in found[edge]:
            before, after = levels(parity, vector, "x[1]", begin), levels(parity, vector, "x[1]", 1 - begin)
            assert (before["y"], after["y"]) == ((0, 1) if edge == "rise" else (1, 0))
            sides.add((vector["x[0]"], vector["x[2]"] ^ vector["x[3]"],
                       vector["x[4]"] ^ vector["x[5]"] ^ vector["x[6]"] ^ vector["x[7]"]))
    assert sides == set(itertools.product((0, 1), repeat=3))


def test_the_adder_sum_varies_only_the_side_inputs_of_its_own_bit(adder):
    # a[0] reaches s[0] through bit0 and its sum inverter alone, so the carry's run through the higher bits adds no
    # vector, and each edge keeps the first vector in counting order, the higher bits low.
    found = path_compare.edge_pair_vectors(adder, "a[0]", "rise", "s[0]")
    for edge, equal in (("rise", True), ("fall", False)):
        assert len(found[edge]) == 2
        assert {(vector["b[0]"], vector["ci"]) for vector in found[edge]} == (
            {(0, 0), (1, 1)} if equal else {(0, 1), (1, 0)})
        for vector in found[edge]:
            assert all(level == 0 for net, level in vector.items() if net not in ("b[0]", "ci"))


@pytest.mark.parametrize("start, start_edge, endpoint, match", [
    ("s[0]", "rise", "s[0]", "has no input s\\[0\\]"),
    ("a[0]", "rise", "nowhere", "has no endpoint nowhere"),
    ("a[0]", "up", "s[0]", "must be rise or fall"),
])
def test_a_garbled_pair_finds_no_vectors(adder, start, start_edge, endpoint, match):
    with pytest.raises(CompareError, match=match):
        path_compare.edge_pair_vectors(adder, start, start_edge, endpoint)


def test_a_held_start_starts_no_edge(context, folder):
    loads = {net: float(value) for net, value in CASE_LIST["adder"]["loads_ff"].items()}
    timer = paths.PathTimer(path_compare.map_case(CASE_LIST["adder"], folder), context, {"ci": 1}, loads)
    with pytest.raises(CompareError, match="holds ci at 1"):
        path_compare.edge_pair_vectors(timer, "ci", "rise", "s[0]")


@pytest.mark.parametrize("pairs, match", [
    ([{"from": "a[0]"}], "names from and to alone"),
    ([{"from": "a[0]", "to": "s[0]", "edge": "rise"}], "names from and to alone"),
    ([{"from": "s[1]", "to": "s[0]"}], "starts at no input"),
    ([{"from": "a[0]", "to": "b[0]"}], "ends at no output"),
    ({"from": "a[0]", "to": "s[0]"}, "must be a list"),
])
def test_a_garbled_edge_pair_fails(adder, pairs, match):
    with pytest.raises(CompareError, match=match):
        path_compare.check_edge_pairs({**CASE_LIST["adder"], "edge_pairs": pairs}, adder.design)


# the slowest run and the bound

@pytest.mark.parametrize("runs", [[(40.0, "a"), (45.0, "b")], [(45.0, "b"), (40.0, "a")]])
def test_the_slowest_run_in_either_order(runs):
    assert path_compare.slowest_run(runs) == (45.0, "b")


def test_no_run_has_no_slowest():
    with pytest.raises(CompareError, match="no ngspice run"):
        path_compare.slowest_run([])


def edge_row(opensta_ps, ngspice_ps):
    return EdgeRow("adder", "a[0]", "rise", "s[0]", "rise", "-", opensta_ps, ngspice_ps, {}, 2, 1.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_an_edge_row_fails_just_past_ten_percent(sign):
    assert edge_row(100 * (1 + sign * 0.1001), 100.0).missed()
    assert not edge_row(100 * (1 + sign * 0.0999), 100.0).missed()
    assert edge_row(110.0, 100.0).error() == pytest.approx(0.1)


# OpenSTA as a user runs it

def test_edge_requests_keep_opensta_default_for_arcs_without_when(libraries, context, tmp_path):
    design = paths.read_design(CASES / "inverter_chain.v", "inverter_chain")
    found, = sta.edge_arrivals(libraries, design, 20.0, {"Y": 1.44}, [("A", "fall", "Y", "fall")], tmp_path / "edge")
    assert (found["from"], found["from_edge"], found["edge"]) == ("A", "fall", "fall")
    assert "set default_arcs {1}\n" in (tmp_path / "edge" / "edge_pairs.tcl").read_text()
    sta.arrivals(libraries, design, 20.0, {"Y": 1.44}, {}, [("A", "Y", "fall")], tmp_path / "pinned")
    assert "set default_arcs {0}\n" in (tmp_path / "pinned" / "arrivals.tcl").read_text()


@pytest.mark.parametrize("request_, match", [
    (("A", None, "Y", "fall"), "needs its start and start edge"),
    (("A", "Y", "fall"), "names start, start edge, endpoint and edge"),
    (("A", "up", "Y", "fall"), "must be rise or fall"),
])
def test_a_garbled_edge_request_fails(libraries, tmp_path, request_, match):
    design = paths.read_design(CASES / "inverter_chain.v", "inverter_chain")
    with pytest.raises(sta.StaError, match=match):
        sta.edge_arrivals(libraries, design, 20.0, {"Y": 1.44}, [request_], tmp_path)


# the written library

def timing_groups(flavour):
    library = liberty.parser.parse_liberty(Path(f"build/lib/tt/novolt_{flavour}_tt.lib").read_text())
    for cell in library.get_groups("cell"):
        inputs = [pin.args[0] for pin in cell.get_groups("pin") if str(pin["direction"]) == "input"]
        for pin in cell.get_groups("pin"):
            pairs = {}
            for timing in pin.get_groups("timing"):
                when = str(timing["when"]).strip('"') if "when" in timing else None
                pairs.setdefault(str(timing["related_pin"]).strip('"'), []).append(
                    (str(timing["timing_sense"]), when))
            for related, groups in pairs.items():
                yield cell.args[0], inputs, related, pin.args[0], groups


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_a_pair_of_both_senses_has_conditional_arcs_alone_that_cover_every_side_state(flavour):
    both = []
    for cell, inputs, related, pin, groups in timing_groups(flavour):
        senses = {sense for sense, when in groups if when is not None}
        assert all(sense != "non_unate" for sense, _ in groups), (cell, related, pin)
        if senses != {"positive_unate", "negative_unate"}:
            continue
        both.append((cell.split("_")[0], related, pin))
        assert all(when is not None for _, when in groups), (cell, related, pin)

        # exactly one condition holds in each state of the other inputs
        others = [name for name in inputs if name != related]
        conditions = [parse_expression(when) for _, when in groups]
        assert all(names(condition) <= set(others) for condition in conditions)
        for values in itertools.product((False, True), repeat=len(others)):
            state = dict(zip(others, values))
            assert sum(evaluate(condition, state) for condition in conditions) == 1, (cell, related, state)
    assert sorted(both) == sorted([("XOR2xp5", "A", "Y"), ("XOR2xp5", "B", "Y"),
                                   ("FAx1", "A", "SN"), ("FAx1", "B", "SN"), ("FAx1", "CI", "SN")])


@pytest.mark.parametrize("flavour", FLAVOURS)
def test_a_unate_pair_of_several_side_states_keeps_its_arc_without_when(flavour):
    kept = set()
    # An output-to-output arc from CON to SN has one arc per state of its own and no other.
    for cell, inputs, related, pin, groups in timing_groups(flavour):
        conditional = [sense for sense, when in groups if when is not None]
        if len(set(conditional)) == 1 and related in inputs:
            plain = [sense for sense, when in groups if when is None]
            assert plain == conditional[:1], (cell, related, pin)
            kept.add(cell.split("_")[0])
    assert {"MAJIxp5", "AOI21xp5", "OAI22xp33", "FAx1"} <= kept
