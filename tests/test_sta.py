import bisect
import dataclasses
from pathlib import Path

import liberty.parser
import pytest

from novolt import paths, wires
from novolt.characterise import KINDS
from novolt.correlate import sta
from novolt.correlate.sta import StaError
from novolt.kit import Kit
from novolt.paths import Design, Instance

CASES = Path(__file__).parent / "cases"
LIBRARY = Path("build/lib/tt/novolt_R_tt.lib")
INVERTER = "INVx1_ASAP7_75t_R"
INVERTER_L = "INVx1_ASAP7_75t_L"
NAND = "NAND2xp5_ASAP7_75t_R"
XOR = "XOR2xp5_ASAP7_75t_R"
SLEW_PS = 20.0
LOAD_FF = 1.44
# OpenSTA prints 4 decimals and computes in single precision; a swapped edge moves the chain by 0.27 ps or more
HAND_PS = 0.01


# the netlist of tests/cases/inverter_chain.v
CHAIN = Design("inverter_chain", ("A",), ("Y",), (
    Instance("first", INVERTER, {"A": "A", "Y": "n1"}),
    Instance("second", INVERTER, {"A": "n1", "Y": "Y"}),
))
# y = NAND2(NAND2(a, b), NAND2(!!a, c)): a reaches y through one gate with b high and c low, through three with b
# low and c high
TWO_PATHS = Design("two.paths", ("a", "b", "c"), ("y",), (
    Instance("u[0]", NAND, {"A": "a", "B": "b", "Y": "n1"}),
    Instance("i1", INVERTER, {"A": "a", "Y": "m[0]"}),
    Instance("i2", INVERTER, {"A": "m[0]", "Y": "$n3"}),
    Instance("u2", NAND, {"A": "$n3", "B": "c", "Y": "n4"}),
    Instance("u3", NAND, {"A": "n1", "B": "n4", "Y": "y"}),
))
SHORT, LONG = {"b": 1, "c": 0}, {"b": 0, "c": 1}

# report_checks of CHAIN from A rising, from an OpenSTA 3.1.0 run of the template
REPORT = """\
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
REQUEST = ("A", None, "Y", "rise")




def test_the_case_netlist_is_the_chain_of_the_tests():
    text = (CASES / "inverter_chain.v").read_text()
    for instance in CHAIN.instances:
        connections = ", ".join(f".{pin}({net})" for pin, net in instance.pins.items())
        assert f"{instance.cell} {instance.name} ({connections});" in text


# one point by hand

def inverter_tables():
    group = liberty.parser.parse_liberty(LIBRARY.read_text())
    cell = group.get_group("cell", INVERTER)
    timing, = cell.get_group("pin", "Y").get_groups("timing")
    tables = {}
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = timing.get_group(name)
        tables[name] = (list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0]),
                        [list(row) for row in table.get_array("values")])
    return tables, float(cell.get_group("pin", "A")["capacitance"])


def lookup(table, slew_ps, load_ff):
    """Bilinear in the cell around the point, carried on linearly past the table's edge as OpenSTA does."""
    slews, loads, values = table

    def between(axis, value):
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    i, u = between(slews, slew_ps)
    j, v = between(loads, load_ff)
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_chain_arrival_is_the_two_table_lookups(libraries, tmp_path, edge):
    tables, pin_ff = inverter_tables()
    middle = "fall" if edge == "rise" else "rise"

    # first inverter into the second's pin, then the second into the port load
    first_ps = lookup(tables[f"cell_{middle}"], SLEW_PS, pin_ff)
    first_slew_ps = lookup(tables[f"{middle}_transition"], SLEW_PS, pin_ff)
    arrival_ps = first_ps + lookup(tables[f"cell_{edge}"], first_slew_ps, LOAD_FF)
    slew_ps = lookup(tables[f"{edge}_transition"], first_slew_ps, LOAD_FF)

    found, = sta.arrivals(libraries, CHAIN, SLEW_PS, {"Y": LOAD_FF}, {}, [("A", "Y", edge)], tmp_path)
    assert (found["from"], found["from_edge"], found["to"], found["edge"]) == ("A", edge, "Y", edge)
    pins = {step["pin"]: step for step in found["path"]}
    assert list(pins) == ["A", "first/A", "first/Y", "second/A", "second/Y", "Y"]
    assert pins["first/Y"]["edge"] == middle
    assert pins["first/Y"]["arrival_ps"] == pytest.approx(first_ps, abs=HAND_PS)
    assert pins["first/Y"]["slew_ps"] == pytest.approx(first_slew_ps, abs=HAND_PS)
    assert found["arrival_ps"] == pytest.approx(arrival_ps, abs=HAND_PS)
    assert found["slew_ps"] == pytest.approx(slew_ps, abs=HAND_PS)


# requests in one run

def test_each_request_gets_its_own_path_and_bus_bit_names_come_back_whole(libraries, tmp_path):
    requests = [(None, "y", "rise"), ("a", "y", "fall"), ("b", "y", "rise")]
    found = sta.arrivals(libraries, TWO_PATHS, SLEW_PS, {"y": LOAD_FF}, {"m[0]": 1}, requests, tmp_path)
    assert [(result["to"], result["edge"]) for result in found] == [("y", "rise"), ("y", "fall"), ("y", "rise")]
    assert [result["from"] for result in found[1:]] == ["a", "b"]
    # the fixed m[0] cuts a off from the inverters, so it can only pass u[0]
    assert [step["pin"] for step in found[1]["path"]] == ["a", "u[0]/A", "u[0]/Y", "u3/A", "u3/Y", "y"]
    assert (tmp_path / "arrivals.log").is_file()


def test_a_fixed_start_finds_no_path_and_fails(libraries, tmp_path):
    with pytest.raises(StaError, match="found no path from any input to Y rise"):
        sta.arrivals(libraries, CHAIN, SLEW_PS, {"Y": LOAD_FF}, {"A": 1}, [(None, "Y", "rise")], tmp_path)


def test_a_cell_the_library_lacks_fails(libraries, tmp_path):
    second = Instance("second", "nokit", CHAIN.instances[1].pins)
    design = dataclasses.replace(CHAIN, instances=(CHAIN.instances[0], second))
    with pytest.raises(StaError, match="lacks a cell"):
        sta.arrivals(libraries, design, SLEW_PS, {"Y": LOAD_FF}, {}, [(None, "Y", "rise")], tmp_path)


def test_a_failing_script_fails(libraries, tmp_path, monkeypatch):
    template = tmp_path / "broken.tcl"
    template.write_text("no_such_command\n")
    monkeypatch.setattr(sta, "TEMPLATE", template)
    with pytest.raises(StaError, match="exited with 1"):
        sta.arrivals(libraries, CHAIN, SLEW_PS, {}, {}, [(None, "Y", "rise")], tmp_path)


def test_a_run_past_the_time_limit_fails(libraries, tmp_path, monkeypatch):
    monkeypatch.setattr(sta, "TIMEOUT_S", 0.001)
    with pytest.raises(StaError, match="ran over"):
        sta.arrivals(libraries, CHAIN, SLEW_PS, {}, {}, [(None, "Y", "rise")], tmp_path)


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(StaError, match="none.lib is missing"):
        sta.arrivals([tmp_path / "none.lib"], CHAIN, SLEW_PS, {}, {}, [(None, "Y", "rise")], tmp_path)


# the report parser

def test_the_report_parses_into_the_path():
    found = sta.parse_report(REPORT.splitlines(), REQUEST)
    assert (found["from"], found["from_edge"], found["to"], found["edge"]) == ("A", "rise", "Y", "rise")
    assert (found["arrival_ps"], found["slew_ps"]) == (20.6669, 15.2292)
    assert found["path"][2] == {"pin": "first/Y", "edge": "fall", "arrival_ps": 9.7872, "slew_ps": 8.7757}


@pytest.mark.parametrize("old, new", [
    ("   8.7757    9.7872    9.7872 v first/Y", "             9.7872    9.7872 v first/Y"),
    ("                      20.6669   data arrival time\n", ""),
    ("Path Type: max\n", ""),
    ("(Path is unconstrained)", ""),
])
def test_a_report_missing_a_field_fails(old, new):
    assert old in REPORT
    with pytest.raises(StaError):
        sta.parse_report(REPORT.replace(old, new).splitlines(), REQUEST)


@pytest.mark.parametrize("old, new", [
    ("9.7872 v first/Y", "9.7872 ? first/Y"),
    ("  15.2292   10.8797", "  15.2x92   10.8797"),
    ("(Path is unconstrained)", "(Path is unconstrained)\nWarning 366: port 'Q' not found."),
    ("Path Group: unconstrained", "Path Group: core_clock"),
])
def test_a_garbled_line_fails(old, new):
    assert old in REPORT
    with pytest.raises(StaError, match="unparsed OpenSTA line"):
        sta.parse_report(REPORT.replace(old, new).splitlines(), REQUEST)


def test_no_paths_found_fails():
    with pytest.raises(StaError, match="found no path from A either edge to Y rise"):
        sta.parse_report(["No paths found.", ""], REQUEST)


def test_a_path_to_another_edge_than_asked_fails():
    with pytest.raises(StaError, match="runs from A rise to Y rise"):
        sta.parse_report(REPORT.splitlines(), ("A", None, "Y", "fall"))


def test_output_without_its_end_or_with_a_report_short_fails():
    text = f"novolt report 0 0\n{REPORT}novolt end\n"
    assert sta.parse_output(text, 1, [REQUEST])[0][0]["arrival_ps"] == 20.6669
    with pytest.raises(StaError, match="ends before its last report"):
        sta.parse_output(text.replace("novolt end\n", ""), 1, [REQUEST])
    with pytest.raises(StaError, match="printed 1 reports where 2 were asked for"):
        sta.parse_output(text, 1, [REQUEST, REQUEST])


# pinned paths

@pytest.mark.parametrize("vectors", [[SHORT, LONG], [LONG, SHORT]])
def test_pinned_keeps_the_slowest_vector_in_either_order(libraries, tmp_path, vectors):
    found = sta.pinned(libraries, TWO_PATHS, SLEW_PS, {"y": LOAD_FF}, {}, "a", "rise", "y", "rise", vectors, tmp_path)
    assert found["vector"] == LONG
    assert [run["vector"] for run in found["runs"]] == vectors
    runs = {tuple(run["vector"].items()): run for run in found["runs"]}
    short, long = runs[tuple(SHORT.items())], runs[tuple(LONG.items())]
    assert [step["pin"] for step in short["path"]][1] == "u[0]/A"
    assert [step["pin"] for step in long["path"]][1] == "i1/A"
    assert long["arrival_ps"] > short["arrival_ps"] + 5.0
    assert found["arrival_ps"] == long["arrival_ps"]

    # each vector as a run of its own
    for run in found["runs"]:
        alone, = sta.arrivals(libraries, TWO_PATHS, SLEW_PS, {"y": LOAD_FF}, run["vector"], [("a", "y", "rise")],
                              tmp_path / "alone")
        assert (alone["arrival_ps"], alone["path"]) == (run["arrival_ps"], run["path"])


def test_a_vector_that_leaves_an_input_open_fails(libraries, tmp_path):
    with pytest.raises(StaError, match="leaves c open"):
        sta.pinned(libraries, TWO_PATHS, SLEW_PS, {}, {}, "a", "rise", "y", "rise", [{"b": 1}], tmp_path)


# wires

def fanout_design(count):
    """INVx1_R driving count INVx1_R, as tests/cases/fanout.v does three."""
    loads = tuple(Instance(f"load{index}", INVERTER, {"A": "n", "Y": f"y{index}"}) for index in range(count))
    return Design("fanout", ("a",), tuple(f"y{index}" for index in range(count)),
                  (Instance("driver", INVERTER, {"A": "a", "Y": "n"}), *loads))


FANOUT = fanout_design(3)
FANOUT_LOADS = {"y0": 0.72, "y1": 0.72, "y2": 0.72}

# report_net of the fanout-3 net of FANOUT and the template's elmore lines, from an OpenSTA 3.1.0 run
NET_REPORT = """\
Net n
 Pin capacitance: 1.845117
 Wire capacitance: 0.159509
 Total capacitance: 2.004626
 Number of drivers: 1
 Number of loads: 3
 Number of pins: 4

Driver pins
 driver/Y output (INVx1_ASAP7_75t_R)

Load pins
 load0/A input (INVx1_ASAP7_75t_R) 0.615039
 load1/A input (INVx1_ASAP7_75t_R) 0.615039
 load2/A input (INVx1_ASAP7_75t_R) 0.615039

novolt elmore load0/A 6.6240839446648006e-15 6.6240839446648006e-15
novolt elmore load1/A 6.6240839446648006e-15 6.6240839446648006e-15
novolt elmore load2/A 6.6240839446648006e-15 6.6240839446648006e-15
"""
# a NAND2xp5_R input, whose rise and fall pin capacitances differ, at the end of a fanout-1 wire
NAND_REPORT = """\
Net n3
 Pin capacitance: 0.475111-0.488886
 Wire capacitance: 0.062656
 Total capacitance: 0.537767-0.551542
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 i2/Y output (INVx1_ASAP7_75t_R)

Load pins
 u2/A input (NAND2xp5_ASAP7_75t_R) 0.475111-0.488886

novolt elmore u2/A {first} {second}
"""
NAND_ELMORE_S = ("6.443065804056505e-15", "6.282147755286554e-15")


@pytest.fixture(scope="module")
def wire_load():
    kit = Kit()
    return wires.estimate(wires.read_rc(kit.set_rc()), [kit.area(f"{kind}_ASAP7_75t_R") for kind in KINDS])


def scaled(ends, ohms=1.0, farads=1.0):
    return [dataclasses.replace(end, ohms=end.ohms * ohms, farads=end.farads * farads) for end in ends]


def test_report_net_parses_into_its_figures():
    facts = sta.parse_net(NET_REPORT.splitlines(), "n")
    assert facts["wire_ff"] == (0.159509, 0.159509)
    assert [load["pin"] for load in facts["loads"]] == ["load0/A", "load1/A", "load2/A"]
    assert facts["loads"][0]["pin_ff"] == (0.615039, 0.615039)
    assert facts["drivers"] == [{"pin": "driver/Y", "direction": "output", "cell": INVERTER, "pin_ff": None}]
    assert facts["elmore_s"]["load2/A"] == (6.6240839446648006e-15, 6.6240839446648006e-15)


@pytest.mark.parametrize("old, new", [
    (" Wire capacitance: 0.159509\n", ""),
    (" Number of loads: 3", " Number of loads: 4"),
    (" Number of loads: 3", " Number of loads: x"),
    ("novolt elmore load1/A 6.6240839446648006e-15 6.6240839446648006e-15\n", ""),
    (" load2/A input (INVx1_ASAP7_75t_R) 0.615039", " load2/A input (INVx1_ASAP7_75t_R) 0.6x5039"),
    ("Load pins\n", "Other pins\n"),
])
def test_a_report_net_missing_or_garbled_fails(old, new):
    assert old in NET_REPORT
    with pytest.raises(StaError):
        sta.parse_net(NET_REPORT.replace(old, new).splitlines(), "n")


def test_the_fanout_3_net_is_within_the_bound_and_just_past_it_fails(wire_load):
    facts = {"n": sta.parse_net(NET_REPORT.splitlines(), "n")}
    ends = wires.branches(FANOUT, wire_load, {INVERTER: ("A",)})["n"]
    assert sta.check_wires(facts, {"n": ends}) == 1
    for share in (1.004, 1 / 1.004):
        sta.check_wires(facts, {"n": scaled(ends, ohms=share, farads=share)})
    for share in (1.006, 1 / 1.006):
        with pytest.raises(StaError, match="wire capacitance of 0.159509 fF"):
            sta.check_wires(facts, {"n": scaled(ends, farads=share)})
        with pytest.raises(StaError, match="wire resistance of 29.7"):
            sta.check_wires(facts, {"n": scaled(ends, ohms=share)})
    with pytest.raises(StaError, match="not those of its branches"):
        sta.check_wires(facts, {"n": ends[:2]})


@pytest.mark.parametrize("first, second", [NAND_ELMORE_S, NAND_ELMORE_S[::-1]])
def test_a_pin_with_two_capacitances_gives_one_resistance_in_either_order(first, second):
    facts = {"n3": sta.parse_net(NAND_REPORT.format(first=first, second=second).splitlines(), "n3")}
    # 0.3615 um at fanout 1, by hand from the -signal pair of the platform's setRC.tcl
    branch = wires.Branch("n3", ("u2", "A"), 0.3615 * 32.3151, 0.3615 * 0.173323e-15)
    assert sta.check_wires(facts, {"n3": [branch]}) == 1
    with pytest.raises(StaError, match="wire resistance"):
        sta.check_wires(facts, {"n3": scaled([branch], ohms=1.006)})


def test_a_warning_while_reading_spef_fails():
    text = "novolt spef\nWarning 1650: a.spef line 22, net n3 not found.\nnovolt spef read\nnovolt end\n"
    with pytest.raises(StaError, match="printed 'Warning 1650"):
        sta.parse_wires(text, [], True)
    with pytest.raises(StaError, match="lacks the line 'novolt spef read'"):
        sta.parse_wires("novolt spef\nnovolt end\n", [], True)


def test_the_wire_check_of_the_fanout_3_net_passes_in_both_runs(libraries, wire_load, tmp_path):
    branches = wires.branches(FANOUT, wire_load, {INVERTER: ("A",)})
    found, = sta.arrivals(libraries, FANOUT, SLEW_PS, FANOUT_LOADS, {}, [("a", "y0", "rise")], tmp_path, branches)
    bare, = sta.arrivals(libraries, FANOUT, SLEW_PS, FANOUT_LOADS, {}, [("a", "y0", "rise")], tmp_path / "bare")
    hand_ff = sum(branch.farads for branch in branches["n"]) / 1e-15
    hand_ohms = sum(branch.ohms for branch in branches["n"])
    for name in ("arrivals", "arrivals_spef"):
        text = (tmp_path / f"{name}.log").read_text()
        facts = sta.parse_wires(text, ["a", "n", "y0", "y1", "y2"], name.endswith("spef"))["n"]
        elmore_s = facts["elmore_s"]["load0/A"][0]
        ohms = 3 * elmore_s / ((facts["wire_ff"][0] / 3 + facts["loads"][0]["pin_ff"][0]) * 1e-15)
        print(f"{name}: net n wire {facts['wire_ff'][0]} fF against {hand_ff:.6f} fF, {ohms:.4f} ohm against "
              f"{hand_ohms:.4f} ohm")
    print(f"a to y0 rise: {bare['arrival_ps']} ps without wires, {found['arrival_ps']} ps with the wire-load model, "
          f"{found['spef']['arrival_ps']} ps with SPEF")
    assert found["arrival_ps"] > bare["arrival_ps"] + 1.0


def test_wires_other_than_the_wire_load_model_fail_the_check(libraries, wire_load, tmp_path):
    branches = wires.branches(FANOUT, wire_load, {INVERTER: ("A",)}, lengths={"n": 2.0})
    with pytest.raises(StaError, match="gives net a a wire capacitance of 0.062656 fF where its branches hold 0 fF"):
        sta.arrivals(libraries, FANOUT, SLEW_PS, FANOUT_LOADS, {}, [("a", "y0", "rise")], tmp_path, branches)


def test_a_net_just_past_the_last_fanout_row_passes_the_check(libraries, wire_load, tmp_path):
    design = fanout_design(9)
    branches = wires.branches(design, wire_load, {INVERTER: ("A",)})
    # 1.8406 um at fanout 8 and a slope of 0.1534 um, from the wire_load group
    assert sum(branch.farads for branch in branches["n"]) == pytest.approx(1.994 * 0.173323e-15, rel=1e-9)
    sta.arrivals(libraries, design, SLEW_PS, {port: 0.72 for port in design.outputs}, {}, [("a", "y0", "rise")],
                 tmp_path, branches)


# constants

def tied(level):
    """tests/cases/nand_tied.v with B tied to level."""
    return Design("nand_tied", ("a",), ("y",), (Instance("u1", NAND, {"A": "a", "B": f"1'b{level}", "Y": "y"}),))


def xor(b):
    """One XOR2xp5_R whose B is on b, a constant or the input port b."""
    inputs = ("a", "b") if b == "b" else ("a",)
    return Design("xor_tied", inputs, ("y",), (Instance("u1", XOR, {"A": "a", "B": b, "Y": "y"}),))


@pytest.mark.parametrize("level", [0, 1])
def test_a_constant_pin_is_written_as_its_literal_without_a_wire(tmp_path, level):
    sta.write_verilog(tied(level), tmp_path / "tied.v")
    lines = (tmp_path / "tied.v").read_text().splitlines()
    assert f"  {NAND} u1 (.A(a), .B(1'b{level}), .Y(y));" in lines
    assert [line for line in lines if "wire" in line] == []
    assert f"  {NAND} u1 (.A(a), .B(1'b1), .Y(y));" in (CASES / "nand_tied.v").read_text().splitlines()


@pytest.mark.parametrize("net", ["zero_", "one_"])
def test_a_net_that_opensta_would_hold_at_a_constant_fails(libraries, tmp_path, net, monkeypatch):
    design = dataclasses.replace(CHAIN, instances=(Instance("first", INVERTER, {"A": "A", "Y": net}),
                                                   Instance("second", INVERTER, {"A": net, "Y": "Y"})))
    with pytest.raises(StaError, match=f"has a net named {net}, which OpenSTA would hold at a constant"):
        sta.write_verilog(design, tmp_path / "held.v")

    # what OpenSTA makes of the name, with no constant in the netlist
    monkeypatch.setattr(sta, "OPENSTA_CONSTANT_NETS", ())
    with pytest.raises(StaError, match="found no path from A either edge to Y rise"):
        sta.arrivals(libraries, design, SLEW_PS, {"Y": LOAD_FF}, {}, [("A", "Y", "rise")], tmp_path)


def test_a_port_named_as_a_constant_or_a_case_on_a_constant_fails(libraries, tmp_path):
    design = Design("bad", ("1'b0",), ("y",), (Instance("u1", INVERTER, {"A": "1'b0", "Y": "y"}),))
    with pytest.raises(StaError, match="has a port named 1'b0, which is how a constant is written"):
        sta.write_verilog(design, tmp_path / "bad.v")
    with pytest.raises(StaError, match="nand_tied has no net 1'b1 to fix"):
        sta.arrivals(libraries, tied(1), SLEW_PS, {"y": LOAD_FF}, {"1'b1": 1}, [("a", "y", "rise")], tmp_path)


@pytest.mark.parametrize("level", [0, 1])
def test_opensta_times_a_tied_pin_as_a_case_value(libraries, tmp_path, level):
    """XOR2xp5's arcs from A carry when B and when !B, and a tied B must pick one as a case value on B does."""
    request = [("a", "y", "rise")]
    found, = sta.arrivals(libraries, xor(f"1'b{level}"), SLEW_PS, {"y": LOAD_FF}, {}, request, tmp_path / "tied")
    held, = sta.arrivals(libraries, xor("b"), SLEW_PS, {"y": LOAD_FF}, {"b": level}, request, tmp_path / "held")
    other, = sta.arrivals(libraries, xor("b"), SLEW_PS, {"y": LOAD_FF}, {"b": 1 - level}, request, tmp_path / "other")
    print(f"B tied to {level}: {found['arrival_ps']} ps from a {found['from_edge']}; case b={level} "
          f"{held['arrival_ps']} ps, case b={1 - level} {other['arrival_ps']} ps")
    assert found["from_edge"] == ("rise" if level == 0 else "fall")
    assert (found["arrival_ps"], found["path"]) == (held["arrival_ps"], held["path"])
    assert abs(found["arrival_ps"] - other["arrival_ps"]) > 1.0


# nets that drive nothing

# the netlist of tests/cases/unloaded_fanout.v
UNLOADED = Design("unloaded_fanout", ("a",), ("y",), (
    Instance("driver", INVERTER, {"A": "a", "Y": "middle"}),
    Instance("load", INVERTER, {"A": "middle", "Y": "y"}),
    Instance("unloaded", INVERTER, {"A": "middle", "Y": "spare"}),
))
# report_net of the net spare of UNLOADED, from an OpenSTA 3.1.0 run of the template
SPARE_REPORT = """\
Net spare
 Pin capacitance: 0.000000
 Wire capacitance: 0.036069
 Total capacitance: 0.036069
 Number of drivers: 1
 Number of loads: 0
 Number of pins: 1

Driver pins
 unloaded/Y output (INVx1_ASAP7_75t_R)
"""
# 0.3615 um at fanout 1 less the slope of 0.1534 um, at the -signal capacitance of the platform's setRC.tcl
FANOUT_0_UM = 0.2081
FEMTOFARADS_PER_UM = 0.173323


def test_a_net_that_drives_nothing_is_checked_on_its_capacitance_alone():
    facts = {"spare": sta.parse_net(SPARE_REPORT.splitlines(), "spare")}
    branch = wires.Branch("spare", None, 0.0, FANOUT_0_UM * FEMTOFARADS_PER_UM * 1e-15)
    assert sta.check_wires(facts, {"spare": [branch]}) == 0
    for share in (1.004, 1 / 1.004):
        sta.check_wires(facts, {"spare": scaled([branch], farads=share)})
    for share in (1.006, 1 / 1.006):
        with pytest.raises(StaError, match="wire capacitance of 0.036069 fF"):
            sta.check_wires(facts, {"spare": scaled([branch], farads=share)})
    with pytest.raises(StaError, match="OpenSTA's loads of spare are none, not those of its branches, load/A"):
        sta.check_wires(facts, {"spare": [dataclasses.replace(branch, load=("load", "A"), ohms=1.0)]})
    loaded = SPARE_REPORT.replace("loads: 0", "loads: 1").replace("pins: 1", "pins: 2") + \
        "\nLoad pins\n load/A input (INVx1_ASAP7_75t_R) 0.615039\n\nnovolt elmore load/A 1e-15 1e-15\n"
    facts = {"spare": sta.parse_net(loaded.splitlines(), "spare")}
    with pytest.raises(StaError, match="OpenSTA's loads of spare are load/A, not those of its branches, none"):
        sta.check_wires(facts, {"spare": [branch]})


def test_the_fanout_0_wire_is_what_opensta_gives_a_net_that_drives_nothing(libraries, tmp_path):
    wire_load = wires.read_wire_load(LIBRARY)
    assert (wire_load.length(0), wire_load.capacitance) == (pytest.approx(FANOUT_0_UM, abs=1e-9), FEMTOFARADS_PER_UM)
    hand_ff = FANOUT_0_UM * FEMTOFARADS_PER_UM
    branches = wires.branches(UNLOADED, wire_load, {INVERTER: ("A",)})
    spare, = branches["spare"]
    assert (spare.load, spare.ohms, spare.farads / 1e-15) == (None, 0.0, pytest.approx(hand_ff, rel=1e-9))

    # OpenSTA under the wire-load model
    sta.arrivals(libraries, UNLOADED, SLEW_PS, {"y": LOAD_FF}, {}, [("a", "y", "rise")], tmp_path, branches)
    facts = sta.parse_wires((tmp_path / "arrivals.log").read_text(), ["a", "middle", "spare", "y"], False)["spare"]
    print(f"spare: {facts['wire_ff'][0]} fF from report_net, {spare.farads / 1e-15:.6f} fF in the branch, "
          f"{hand_ff:.6f} fF by hand")
    assert facts["wire_ff"] == (pytest.approx(hand_ff, abs=1e-6),) * 2
    assert (facts["drivers"][0]["pin"], facts["loads"]) == ("unloaded/Y", [])


# libraries of several flavours

# the netlist of tests/cases/mixed_flavours.v
MIXED = Design("mixed_flavours", ("a",), ("y",), (
    Instance("first", INVERTER, {"A": "a", "Y": "middle"}),
    Instance("second", INVERTER_L, {"A": "middle", "Y": "y"}),
))


def test_a_two_flavour_design_passes_the_wire_check_with_all_three_libraries(libraries, tmp_path):
    every = [paths.LIBRARY.format(flavour=flavour) for flavour in paths.FLAVOURS]
    branches = wires.branches(MIXED, wires.read_wire_load(LIBRARY), {INVERTER: ("A",), INVERTER_L: ("A",)})
    found, = sta.arrivals(every, MIXED, SLEW_PS, {"y": LOAD_FF}, {}, [("a", "y", "rise")], tmp_path, branches)
    assert [step["pin"] for step in found["path"]] == ["a", "first/A", "first/Y", "second/A", "second/Y", "y"]


@pytest.mark.parametrize("first", ["R", "L"])
def test_opensta_takes_the_wire_load_of_the_first_library_read(libraries, tmp_path, first):
    # the L library with twice the wire capacitance per micron
    text = Path(paths.LIBRARY.format(flavour="L")).read_text()
    assert text.count("    capacitance : 0.173323;") == 1
    changed = tmp_path / "novolt_L_tt.lib"
    changed.write_text(text.replace("    capacitance : 0.173323;", "    capacitance : 0.346646;"))
    order = [LIBRARY, changed] if first == "R" else [changed, LIBRARY]
    branches = wires.branches(MIXED, wires.read_wire_load(LIBRARY), {INVERTER: ("A",), INVERTER_L: ("A",)})

    def run():
        return sta.arrivals(order, MIXED, SLEW_PS, {"y": LOAD_FF}, {}, [("a", "y", "rise")], tmp_path, branches)

    if first == "R":
        run()
    else:
        with pytest.raises(StaError, match="wire capacitance of 0.125313 fF where its branches hold 0.0626563 fF"):
            run()
