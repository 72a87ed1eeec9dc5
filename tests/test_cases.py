import itertools
import json
import shutil
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import liberty.parser
import pytest

from novolt.liberty.writer import evaluate, parse_expression

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LIBRARY = "build/lib/tt/novolt_R_tt.lib"
LIBRARIES = [f"build/lib/tt/novolt_{flavour}_tt.lib" for flavour in ("R", "L", "SL")]
CASE_LIST = tomllib.loads((CASES / "paths.toml").read_text())["case"]
CASE_NAMES = [case["name"] for case in CASE_LIST]


def case_named(name):
    case, = [case for case in CASE_LIST if case["name"] == name]
    return case


class MappingError(Exception):
    pass


def run_yosys(commands):
    """The mapped design as Yosys JSON, from commands run in the repository root."""
    if shutil.which("yosys") is None:
        pytest.fail("Yosys (yosys) must be on PATH")
    if not (ROOT / LIBRARY).is_file():
        pytest.fail(f"{LIBRARY} is missing; novolt build writes it")
    run = subprocess.run(["yosys", "-q", "-p", commands + "; write_json -"], cwd=ROOT, capture_output=True,
                         text=True, timeout=120)
    if run.returncode != 0:
        lines = (run.stderr + run.stdout).splitlines()
        raise MappingError(next((line for line in lines if line.startswith("ERROR")), lines[-1] if lines else ""))
    return json.loads(run.stdout[run.stdout.index("{"):])


def map_case(case, library=LIBRARY, script=None):
    if "script" in case:
        return run_yosys(f"script {script or CASES / case['script']}")
    netlist = CASES / case["netlist"]
    return run_yosys(f"read_liberty -lib {library}; read_verilog {netlist}; hierarchy -check -top {case['top']}")


def top_module(design, top):
    return design["modules"][top]


def cell_counts(module):
    return Counter(cell["type"] for cell in module["cells"].values())


def check_cells(counts, expected):
    """AssertionError naming each kind whose count in the mapped netlist differs from the expected one."""
    wrong = {kind: (counts.get(kind, 0), expected.get(kind, 0)) for kind in set(counts) | set(expected)
             if counts.get(kind, 0) != expected.get(kind, 0)}
    assert not wrong, "cell counts differ, found against expected: " + ", ".join(
        f"{kind} {found} against {want}" for kind, (found, want) in sorted(wrong.items()))


@pytest.fixture(scope="module")
def functions():
    """Each library cell's output pins with their parsed Liberty function, over the three flavours."""
    found = {}
    for library in LIBRARIES:
        if not (ROOT / library).is_file():
            pytest.fail(f"{library} is missing; novolt build writes it")
        group = liberty.parser.parse_liberty((ROOT / library).read_text())
        for cell in group.get_groups("cell"):
            outputs = {str(pin.args[0]): parse_expression(str(pin["function"]).strip('"'))
                       for pin in cell.get_groups("pin") if str(pin["direction"]) == "output"}
            found[str(cell.args[0])] = outputs
    return found


@pytest.fixture(scope="module")
def mapped():
    return {case["name"]: top_module(map_case(case), case["top"]) for case in CASE_LIST}


def port_bits(module, direction):
    """Port bit names, "a[0]" for a bus, each with its net bit."""
    bits = {}
    for name, port in module["ports"].items():
        if port["direction"] != direction:
            continue
        for index, bit in enumerate(port["bits"]):
            bits[f"{name}[{index}]" if len(port["bits"]) > 1 else name] = bit
    return bits


def simulate(module, functions, vector):
    """Levels of the output port bits for a vector of input port bits, from the cells' Liberty functions."""
    # Yosys writes a pin tied to a constant as the bit "0" or "1".
    levels = {"0": 0, "1": 1, **{port_bits(module, "input")[name]: level for name, level in vector.items()}}
    waiting = list(module["cells"].values())
    while waiting:
        ready = [cell for cell in waiting
                 if all(bit in levels for pin, (bit,) in cell["connections"].items()
                        if pin not in functions[cell["type"]])]
        assert ready, "the netlist holds a loop or an undriven net"
        for cell in ready:
            inputs = {pin: levels[bit] for pin, (bit,) in cell["connections"].items()
                      if pin not in functions[cell["type"]]}
            for pin, function in functions[cell["type"]].items():
                if pin in cell["connections"]:
                    bit, = cell["connections"][pin]
                    levels[bit] = int(evaluate(function, inputs))
            waiting.remove(cell)
    return {name: levels[bit] for name, bit in port_bits(module, "output").items()}


def adder_reference(vector):
    a = sum(vector[f"a[{bit}]"] << bit for bit in range(4))
    b = sum(vector[f"b[{bit}]"] << bit for bit in range(4))
    total = a + b + vector["ci"]
    return {**{f"s[{bit}]": (total >> bit) & 1 for bit in range(4)}, "co": total >> 4}


def mixed_carry_reference(vector):
    # The low bit adds a carry-in of 1, so its carry is a | b.
    carry = vector["a"] | vector["b"]
    total = vector["c"] + vector["d"] + carry
    return {"y": 1 - ((total & 1) & vector["e"]), "z": total >> 1}


def internal_nets(module):
    """Names of the nets that Yosys keeps visible, with their bit."""
    return {name: net["bits"][0] for name, net in module["netnames"].items()
            if len(net["bits"]) == 1 and not net.get("hide_name", 0)}


REFERENCES = {
    "adder": adder_reference,
    "parity": lambda vector: {"y": sum(vector.values()) % 2},
    "false_path": lambda vector: {"y": vector["b"] | (1 - vector["s"])},
    "fanout": lambda vector: {name: vector["a"] for name in ("y0", "y1", "y2")},
    "mixed_carry": mixed_carry_reference,
}
VECTORS = {"adder": 512, "parity": 256, "false_path": 8, "fanout": 2, "mixed_carry": 32}


# Case list

@pytest.mark.parametrize("name", CASE_NAMES)
def test_case_states_its_slew_loads_and_comparisons(name, mapped):
    case = case_named(name)
    module = mapped[name]
    inputs, outputs = port_bits(module, "input"), port_bits(module, "output")
    assert case["slew_ps"] == 20
    assert set(case["loads_ff"]) == set(outputs)
    assert all(load >= 0 for load in case["loads_ff"].values())
    lines = (CASES / case["netlist"]).read_text().splitlines()
    header = " ".join(line.lstrip("/ ") for line in itertools.takewhile(lambda line: line.startswith("//"), lines))
    assert f"{case['slew_ps']} ps input slew" in header
    assert all(f"{load} fF" in header for load in case["loads_ff"].values())

    assert case["comparisons"]
    for comparison in case["comparisons"]:
        assert comparison["to"] in outputs and comparison["edge"] in ("rise", "fall")
        assert "from" not in comparison or comparison["from"] in inputs
    for values in [case["search_case"], case["comparison_case"]] + [path["case"] for path in
                                                                     case.get("false_paths", [])]:
        assert set(values) <= set(inputs) | set(internal_nets(module)) and set(values.values()) <= {0, 1}
    assert isinstance(case["judge_opensta"], bool)


def test_cases_hold_the_named_comparisons():
    adder = case_named("adder")["comparisons"]
    for endpoint, start in (("co", "ci"), ("s[2]", "ci"), ("s[3]", None)):
        edges = {comparison["edge"] for comparison in adder
                 if comparison["to"] == endpoint and comparison.get("from") == start}
        assert edges == {"rise", "fall"}, endpoint
    assert case_named("false_path")["comparison_case"] == {"s": 1}
    assert case_named("false_path")["search_case"] == {}
    assert case_named("fanout")["judge_opensta"] is False
    assert set(case_named("fanout")["loads_ff"].values()) == {0.72}


def test_the_mixed_case_holds_what_mapped_rtl_holds(mapped):
    """A constant on a pin as Yosys writes it, an FAx1 whose SN nothing reads, an output with no load, and an
    internal net held by the comparison case with an input level that sets it."""
    case = case_named("mixed_carry")
    module = mapped["mixed_carry"]
    cells = module["cells"]
    assert cells["low"]["connections"]["CI"] == ["1"]
    sum_bit, = cells["low"]["connections"]["SN"]
    assert all(sum_bit not in bits for name, cell in cells.items() for pin, bits in cell["connections"].items()
               if (name, pin) != ("low", "SN"))
    assert sum_bit not in [bit for port in module["ports"].values() for bit in port["bits"]]
    assert case["loads_ff"]["z"] == 0
    assert case["comparison_case"] == {"carry": 1, "a": 1}
    assert "carry" in internal_nets(module)


def test_the_threshold_swap_sets_each_instance_flavour(mapped):
    case = case_named("mixed_carry")
    cells = mapped["mixed_carry"]["cells"]
    found = {name: cell["type"].rsplit("_", 1)[-1] for name, cell in cells.items()}
    assert found == case["flavours"]
    assert len(set(found.values())) == 3


# Mapped cells (finding R5)

@pytest.mark.parametrize("name", CASE_NAMES)
def test_mapped_netlist_holds_the_expected_cells(name, mapped):
    check_cells(cell_counts(mapped[name]), case_named(name)["cells"])


def test_cell_check_catches_a_count_off_by_one_either_way():
    expected = case_named("adder")["cells"]
    check_cells(Counter(expected), expected)
    for change in (-1, 1):
        with pytest.raises(AssertionError, match="FAx1_ASAP7_75t_R"):
            check_cells(Counter({**expected, "FAx1_ASAP7_75t_R": 4 + change}), expected)
    with pytest.raises(AssertionError, match="NAND2xp5_ASAP7_75t_R 1 against 0"):
        check_cells(Counter({**expected, "NAND2xp5_ASAP7_75t_R": 1}), expected)
    with pytest.raises(AssertionError, match="INVx1_ASAP7_75t_R 0 against 6"):
        check_cells(Counter({"FAx1_ASAP7_75t_R": 4}), expected)


@pytest.fixture
def library_without_xor(tmp_path):
    text = (ROOT / LIBRARY).read_text()
    start = text.index("  cell (XOR2xp5_ASAP7_75t_R)")
    end = text.index("  cell (", start + 1)
    path = tmp_path / "novolt_R_tt.lib"
    path.write_text(text[:start] + text[end:])
    return path


def parity_script(library, left_out=""):
    """The parity script on another library, less one step, written beside that library."""
    text = (CASES / "parity.ys").read_text()
    assert LIBRARY in text and left_out in text
    script = library.parent / "parity.ys"
    script.write_text(text.replace(LIBRARY, str(library)).replace(left_out, ""))
    return script


def test_parity_fails_to_map_without_xor_in_the_library(library_without_xor):
    with pytest.raises(MappingError, match="XOR2xp5_ASAP7_75t_R"):
        map_case(case_named("parity"), library_without_xor, parity_script(library_without_xor))


def test_abc_alone_turns_the_parity_tree_into_other_cells(library_without_xor):
    # Without the XOR techmap, abc builds the tree from the other cells and Yosys succeeds, so only the cell
    # check stops it.
    case = case_named("parity")
    script = parity_script(library_without_xor, "techmap -map tests/cases/cells_map.v t:$_XOR_ t:$_XNOR_\n")
    module = top_module(map_case(case, library_without_xor, script), case["top"])
    with pytest.raises(AssertionError, match="XOR2xp5_ASAP7_75t_R 0 against 7"):
        check_cells(cell_counts(module), case["cells"])


def test_garbled_netlist_fails_to_map(tmp_path):
    garbled = tmp_path / "false_path.v"
    garbled.write_text((CASES / "false_path.v").read_text().replace("endmodule", ""))
    with pytest.raises(MappingError):
        map_case({**case_named("false_path"), "netlist": garbled})


# Mapped logic

@pytest.mark.parametrize("name", CASE_NAMES)
def test_mapped_logic_over_every_vector(name, mapped, functions):
    module = mapped[name]
    inputs = sorted(port_bits(module, "input"))
    vectors = 0
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, levels))
        assert simulate(module, functions, vector) == REFERENCES[name](vector), vector
        vectors += 1
    assert vectors == VECTORS[name]


# Adder carry chain

def test_adder_runs_con_into_the_next_ci(mapped):
    module = mapped["adder"]
    cells = module["cells"]
    inputs, outputs = port_bits(module, "input"), port_bits(module, "output")
    driver = {bit: cell for cell in cells.values() for pin, (bit,) in cell["connections"].items()
              if pin in ("CON", "SN", "Y")}
    adders = [name for name, cell in cells.items() if cell["type"] == "FAx1_ASAP7_75t_R"]

    # chain order from ci
    chain = []
    carry = inputs["ci"]
    while True:
        following = [name for name in adders if cells[name]["connections"]["CI"] == [carry]]
        if not following:
            break
        name, = following
        chain.append(name)
        carry, = cells[name]["connections"]["CON"]
    assert len(chain) == 4, f"CON runs straight into CI through {chain} only"
    assert carry == outputs["co"]

    # odd bits take A and B inverted and give the sum on SN, even bits invert SN
    for bit, name in enumerate(chain):
        connections = cells[name]["connections"]
        for pin, port in (("A", "a"), ("B", "b")):
            net, = connections[pin]
            if bit % 2:
                inverter = driver[net]
                assert inverter["type"] == "INVx1_ASAP7_75t_R", (name, pin)
                assert inverter["connections"]["A"] == [inputs[f"{port}[{bit}]"]], (name, pin)
            else:
                assert net == inputs[f"{port}[{bit}]"], (name, pin)
        sum_net, = connections["SN"]
        if bit % 2:
            assert sum_net == outputs[f"s[{bit}]"], name
        else:
            inverter, = [cell for cell in cells.values() if cell["connections"].get("A") == [sum_net]]
            assert inverter["type"] == "INVx1_ASAP7_75t_R", name
            assert inverter["connections"]["Y"] == [outputs[f"s[{bit}]"]], name
