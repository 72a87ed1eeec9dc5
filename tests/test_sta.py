import bisect
import dataclasses
import shutil
from pathlib import Path

import liberty.parser
import pytest

from novolt.correlate import sta
from novolt.correlate.sta import StaError
from novolt.paths import Design, Instance

CASES = Path(__file__).parent / "cases"
LIBRARY = Path("build/lib/tt/novolt_R_tt.lib")
INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"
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


@pytest.fixture(scope="module")
def libraries():
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) must be on PATH")
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY} is missing; novolt build writes it")
    return [LIBRARY]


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
