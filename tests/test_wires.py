import dataclasses
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from novolt.characterise import KINDS
from novolt.kit import Kit
from novolt.paths import Design, Instance
from novolt.wires import (Branch, WireError, WireLoad, branches, check_branches, estimate, loads, read_rc,
                          read_wire_load, unloaded)

CASES = Path(__file__).parent / "cases"
WRITTEN = Path("build/lib/tt/novolt_R_tt.lib")
COMMITTED = Path("lib/novolt_R_tt.lib")
INVERTER = "INVx1_ASAP7_75t_R"
NAND = "NAND2xp5_ASAP7_75t_R"
INPUTS = {INVERTER: ("A",), NAND: ("A", "B")}
SECONDS = 60

# typed from setRC.tcl: set_wire_rc -signal -resistance 3.23151E-02 -capacitance 1.73323E-01
HAND_KILOHMS_PER_UM = 0.0323151
HAND_FEMTOFARADS_PER_UM = 0.173323
# widths of the nine kinds in the platform's R cell LEF, in the order of KINDS; rows are 0.27 um high
HAND_WIDTHS_UM = (0.162, 0.216, 0.216, 0.27, 0.324, 0.378, 0.378, 0.486, 0.756)
# By hand: A = 3.186 / 9 x 0.27 = 0.09558 um2, s = sqrt(k A / 0.65) and L = 2 s (k - 1) / (k + 1) with k = n + 1.
HAND_LENGTHS_UM = {1: 0.3615, 3: 0.9203, 7: 1.6872, 8: 1.8406}
HAND_SLOPE_UM = 0.1534
# a net of fanout 0 runs along the slope below the first row: 0.3615 - 0.1534 um
HAND_FANOUT_0_UM = 0.2081

# the netlist of tests/cases/fanout.v
FANOUT = Design("fanout", ("a",), ("y0", "y1", "y2"), (
    Instance("driver", INVERTER, {"A": "a", "Y": "n"}),
    Instance("load0", INVERTER, {"A": "n", "Y": "y0"}),
    Instance("load1", INVERTER, {"A": "n", "Y": "y1"}),
    Instance("load2", INVERTER, {"A": "n", "Y": "y2"}),
))

# the netlist of tests/cases/unloaded_fanout.v
UNLOADED = Design("unloaded_fanout", ("a",), ("y",), (
    Instance("driver", INVERTER, {"A": "a", "Y": "middle"}),
    Instance("load", INVERTER, {"A": "middle", "Y": "y"}),
    Instance("unloaded", INVERTER, {"A": "middle", "Y": "spare"}),
))


def tool(name):
    found = shutil.which(name)
    if found is None:
        pytest.fail(f"{name} must be on PATH for this test")
    return found


def run_tcl(command, script, folder):
    path = Path(folder) / "run.tcl"
    path.write_text(script)
    run = subprocess.run([*command, str(path)], capture_output=True, text=True, timeout=SECONDS)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and not re.search(r"\bError\b|\[ERROR", output), output
    return output


# setRC.tcl

def copy_of_rc(folder, old, new):
    text = Kit().set_rc().read_text()
    assert old in text
    path = Path(folder) / "setRC.tcl"
    path.write_text(text.replace(old, new, 1))
    return path


SIGNAL = "set_wire_rc -signal -resistance 3.23151E-02 -capacitance 1.73323E-01"
M2 = "set_layer_rc -layer M2 -resistance 4.62311E-02 -capacitance 1.84542E-01"
GARBLED = {
    "zero capacitance": (SIGNAL, SIGNAL.replace("1.73323E-01", "0"), r"setRC.tcl:10: the -signal capacitance 0 "),
    "negative resistance": (SIGNAL, SIGNAL.replace("3.23151E-02", "-1e-9"),
                            r"setRC.tcl:10: the -signal resistance -1e-09 "),
    "garbled number": (SIGNAL, SIGNAL.replace("1.73323E-01", "1.73323E-0l"), r"setRC.tcl:10: '1.73323E-0l' is no number"),
    "number with an underscore": (M2, M2.replace("4.62311E-02", "4_62311E-02"), r"setRC.tcl:4: '4_62311E-02' is no number"),
    "layer without its name": (M2, M2.replace("M2 ", ""), r"setRC.tcl:4: -layer has no value"),
    "neither layer nor via": (M2, M2.replace("-layer M2 ", ""), r"setRC.tcl:4: set_layer_rc names no layer or via"),
    "layer named twice": (M2, M2.replace("M2", "M3"), r"setRC.tcl:5: M3 is given a second time"),
    "value left out at the end": (SIGNAL, SIGNAL.replace(" 1.73323E-01", ""), r"setRC.tcl:10: -capacitance has no value"),
    "option left out": (SIGNAL, SIGNAL.replace(" -capacitance 1.73323E-01", ""), r"setRC.tcl:10: no -capacitance"),
    "no signal wire": (SIGNAL, "", r"has no set_wire_rc -signal"),
    "unknown command": (SIGNAL, SIGNAL.replace("set_wire_rc", "set_wire_cap"),
                        r"setRC.tcl:10: set_wire_cap is neither set_layer_rc nor set_wire_rc"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_layer_rc_fails_with_file_line_and_value(tmp_path, name):
    old, new, message = GARBLED[name]
    with pytest.raises(WireError, match=message):
        read_rc(copy_of_rc(tmp_path, old, new))


def test_smallest_positive_signal_value_is_read(tmp_path):
    rc = read_rc(copy_of_rc(tmp_path, SIGNAL, SIGNAL.replace("1.73323E-01", "1e-12")))
    assert rc.signal == (HAND_KILOHMS_PER_UM, 1e-12)


def test_missing_layer_rc_file_fails(tmp_path):
    with pytest.raises(WireError, match=f"{tmp_path / 'setRC.tcl'} does not exist"):
        read_rc(tmp_path / "setRC.tcl")


def test_signal_pair_is_the_hand_value():
    rc = read_rc()
    assert rc.resistance == pytest.approx(HAND_KILOHMS_PER_UM, rel=1e-9), (
        f"signal resistance differs from the hand value: {rc.resistance} kohm/um against {HAND_KILOHMS_PER_UM}")
    assert rc.capacitance == pytest.approx(HAND_FEMTOFARADS_PER_UM, rel=1e-9), (
        f"signal capacitance differs from the hand value: {rc.capacitance} fF/um against {HAND_FEMTOFARADS_PER_UM}")
    # M1's capacitance is the file's placeholder, which the estimates must not take
    assert rc.layers["M1"] == (0.0704175, 1e-10)


def test_signal_pair_is_what_openroad_reads(tmp_path):
    """OpenROAD sources the same file after the tech LEF and a linked one-instance design, in the units of our
    library, and gives the signal pair in ohm and farad per metre."""
    openroad = tool("openroad")
    kit = Kit()
    (tmp_path / "one.v").write_text(
        f"module one (a, y);\n  input a;\n  output y;\n  {INVERTER} only (.A(a), .Y(y));\nendmodule\n")
    script = "\n".join([
        f"read_lef {kit.platform / 'lef' / 'asap7_tech_1x_201209.lef'}",
        f"read_lef {kit.lef('R')}",
        f"read_liberty {COMMITTED.resolve()}",
        f"read_verilog {tmp_path / 'one.v'}",
        "link_design one",
        f"source {kit.set_rc()}",
        'puts "signal [est::wire_signal_resistance [sta::cmd_scene]] [est::wire_signal_capacitance [sta::cmd_scene]]"',
        "",
    ])
    output = run_tcl([openroad, "-no_init", "-no_splash", "-exit"], script, tmp_path)
    match = re.search(r"^signal (\S+) (\S+)$", output, re.M)
    assert match, output
    ohms_per_metre, farads_per_metre = float(match[1]), float(match[2])
    assert ohms_per_metre == pytest.approx(HAND_KILOHMS_PER_UM * 1e3 / 1e-6, rel=1e-6)
    assert farads_per_metre == pytest.approx(HAND_FEMTOFARADS_PER_UM * 1e-15 / 1e-6, rel=1e-6)

    # OpenROAD keeps single precision, which is a few parts in 1e8 here
    rc = read_rc()
    assert rc.resistance * 1e3 / 1e-6 == pytest.approx(ohms_per_metre, rel=1e-6), (
        f"signal resistance differs from OpenROAD's reading: {rc.resistance} kohm/um against {ohms_per_metre} ohm/m")
    assert rc.capacitance * 1e-15 / 1e-6 == pytest.approx(farads_per_metre, rel=1e-6), (
        f"signal capacitance differs from OpenROAD's reading: {rc.capacitance} fF/um against {farads_per_metre} F/m")


# wire-load estimate

def test_estimate_rows_are_the_hand_calculation():
    kit = Kit()
    areas = [kit.area(f"{kind}_ASAP7_75t_R") for kind in KINDS]
    assert areas == pytest.approx([width * 0.27 for width in HAND_WIDTHS_UM], rel=1e-9)
    wire_load = estimate(read_rc(), areas)
    assert [fanout for fanout, _ in wire_load.lengths] == list(range(1, 9))
    rows = dict(wire_load.lengths)
    for fanout, length in HAND_LENGTHS_UM.items():
        assert rows[fanout] == pytest.approx(length, abs=1e-9), fanout
    assert wire_load.slope == pytest.approx(HAND_SLOPE_UM, abs=1e-9)
    assert (wire_load.resistance, wire_load.capacitance) == (HAND_KILOHMS_PER_UM, HAND_FEMTOFARADS_PER_UM)
    for bad in ([], [0.04374, 0.0], [0.04374, -0.05832]):
        with pytest.raises(WireError, match="must be positive"):
            estimate(read_rc(), bad)


STEEP = WireLoad("steep", 0.03, 0.2, 0.3, ((2, 1.0), (4, 2.0)))


def test_length_reads_the_rows_as_opensta_does():
    # below the first row, along the slope down to zero
    assert STEEP.length(1) == pytest.approx(0.7)
    assert STEEP.length(0) == pytest.approx(0.4)
    assert WireLoad("steeper", 0.03, 0.2, 0.6, STEEP.lengths).length(0) == 0.0
    # on, between and past the rows
    assert STEEP.length(2) == 1.0 and STEEP.length(4) == 2.0
    assert STEEP.length(3) == pytest.approx(1.5)
    assert STEEP.length(5) == pytest.approx(2.3)
    assert STEEP.length(11) == pytest.approx(4.1)
    with pytest.raises(WireError, match="a fanout of -1"):
        STEEP.length(-1)


def test_opensta_reads_the_rows_as_length_does(tmp_path):
    """Nets of fanout 0, 1, 3, 4 and 6 under a wire load whose rows are at fanouts 2 and 4."""
    sta = tool("sta")
    text = WRITTEN.read_text()
    group = re.search(r"(?ms)^  wire_load \(novolt_estimate\) \{\n.*?^  \}\n", text)
    assert group, f"{WRITTEN} has no wire_load group"
    steep = (f"  wire_load (novolt_estimate) {{\n    resistance : {STEEP.resistance};\n"
             f"    capacitance : {STEEP.capacitance};\n    area : 0;\n    slope : {STEEP.slope};\n"
             "    fanout_length (2, 1);\n    fanout_length (4, 2);\n  }\n")
    (tmp_path / "steep.lib").write_text(text[:group.start()] + steep + text[group.end():])
    lines = ["module rows (a, y);", "  input a;", "  output y;", f"  {INVERTER} drive_y (.A(a), .Y(y));"]
    for net, fanout in (("n0", 0), ("n3", 3), ("n6", 6)):
        lines.append(f"  {INVERTER} drive_{net} (.A(a), .Y({net}));")
        lines += [f"  {INVERTER} {net}_{load} (.A({net}), .Y({net}_out{load}));" for load in range(fanout)]
    lines.append("endmodule")
    # the output port y is y's one load, and n3_out0 has none
    fanouts = {"n0": 0, "y": 1, "n3": 3, "a": 4, "n6": 6, "n3_out0": 0}
    (tmp_path / "rows.v").write_text("\n".join(lines) + "\n")
    script = [f"read_liberty {tmp_path / 'steep.lib'}", f"read_verilog {tmp_path / 'rows.v'}", "link_design rows",
              "set_wire_load_model -name novolt_estimate"]
    script += [f"report_net -digits 6 {net}" for net in fanouts]
    output = run_tcl([sta, "-no_init", "-no_splash", "-exit"], "\n".join(script) + "\n", tmp_path)
    found = dict(re.findall(r"^Net (\S+)\n(?: .*\n)*? Wire capacitance: (\S+)", output, re.M))
    assert set(found) == set(fanouts), output
    for net, fanout in fanouts.items():
        assert float(found[net]) == pytest.approx(STEEP.length(fanout) * STEEP.capacitance, abs=2e-6), net


# one source of net RC

def test_opensta_report_net_gives_the_branches_of_a_fanout_3_net(tmp_path):
    """OpenSTA's wire capacitance from report_net, and the branch resistance that its balanced tree puts in each
    load's Elmore delay, against the hand value from the file and the library's length row."""
    sta = tool("sta")
    text = WRITTEN.read_text()
    rows = dict((int(fanout), float(length)) for fanout, length in
                re.findall(r"^\s*fanout_length \((\d+), ([\d.]+)\);", text, re.M))
    assert 1 in rows and 3 in rows, f"{WRITTEN} has no fanout_length rows for fanouts 1 and 3"
    found = branches(FANOUT, estimate(read_rc(), [Kit().area(f"{kind}_ASAP7_75t_R") for kind in KINDS]), INPUTS)
    assert [branch.load for branch in found["n"]] == [("load0", "A"), ("load1", "A"), ("load2", "A")]
    assert [branch.load for branch in found["y0"]] == [(None, "y0")]
    assert set(found) == {"a", "n", "y0", "y1", "y2"}

    # OpenSTA's reading
    script = [f"read_liberty {WRITTEN.resolve()}", f"read_verilog {CASES / 'fanout.v'}", "link_design fanout",
              "set_wire_load_model -name novolt_estimate", "report_net -digits 6 n", "report_net -digits 6 y0"]
    script += [f'puts "elmore load{load} [sta::find_elmore [get_pins driver/Y] [get_pins load{load}/A] rise max]"'
               for load in range(3)]
    output = run_tcl([sta, "-no_init", "-no_splash", "-exit"], "\n".join(script) + "\n", tmp_path)
    wire_ff = dict(re.findall(r"^Net (\S+)\n(?: .*\n)*? Wire capacitance: (\S+)", output, re.M))
    assert set(wire_ff) == {"n", "y0"}, output
    pins_ff = [float(value) for value in re.findall(r"^ load\d/A input \(\S+\) (\S+)$", output, re.M)]
    elmore = [float(value) for value in re.findall(r"^elmore load\d (\S+)$", output, re.M)]
    assert len(pins_ff) == len(elmore) == 3, output
    assert re.search(r"^ Number of loads: 3$", output, re.M), output

    # capacitance, with the output port y0 as a load of fanout 1
    for net, fanout in (("n", 3), ("y0", 1)):
        hand_ff = rows[fanout] * HAND_FEMTOFARADS_PER_UM
        ours_ff = sum(branch.farads for branch in found[net]) / 1e-15
        assert ours_ff == pytest.approx(hand_ff, rel=1e-9), net
        assert float(wire_ff[net]) == pytest.approx(hand_ff, abs=1e-6), net

    # resistance, in kilohm per micron as the header's pulling_resistance_unit says
    hand_ohms = rows[3] * HAND_KILOHMS_PER_UM * 1e3 / 3
    for branch, pin_ff, seconds in zip(found["n"], pins_ff, elmore):
        assert branch.ohms == pytest.approx(hand_ohms, rel=1e-9)
        assert branch.farads == pytest.approx(rows[3] * HAND_FEMTOFARADS_PER_UM * 1e-15 / 3, rel=1e-9)
        opensta_ohms = seconds / ((float(wire_ff["n"]) / 3 + pin_ff) * 1e-15)
        assert opensta_ohms == pytest.approx(hand_ohms, rel=1e-4)


def test_given_lengths_put_wires_on_the_named_nets_only():
    wire_load = WireLoad("flat", HAND_KILOHMS_PER_UM, HAND_FEMTOFARADS_PER_UM, 0.1, ((1, 0.5),))
    found = branches(FANOUT, wire_load, INPUTS, lengths={"n": 2.0})
    # finding R2's wire: 2 um is 64.6302 ohm and 0.346646 fF, a third on each load
    assert list(found) == ["n"]
    assert found["n"] == [Branch("n", (f"load{load}", "A"), pytest.approx(64.6302 / 3), pytest.approx(0.346646e-15 / 3))
                          for load in range(3)]
    with pytest.raises(WireError, match="fanout has no net m driven by an instance or an input"):
        branches(FANOUT, wire_load, INPUTS, lengths={"m": 2.0})
    with pytest.raises(WireError, match="positive length, not 0"):
        branches(FANOUT, wire_load, INPUTS, lengths={"n": 0.0})
    with pytest.raises(WireError, match="no input pins are known for INVx1_ASAP7_75t_R"):
        branches(FANOUT, wire_load, {}, lengths={"n": 2.0})


# nets that drive nothing

def test_a_net_that_drives_nothing_has_one_branch_of_fanout_0():
    found = branches(UNLOADED, read_wire_load(WRITTEN), INPUTS)
    assert found["spare"] == [Branch("spare", None, 0.0,
                                     pytest.approx(HAND_FANOUT_0_UM * HAND_FEMTOFARADS_PER_UM * 1e-15, rel=1e-9))]
    assert [branch.load for branch in found["middle"]] == [("load", "A"), ("unloaded", "A")]
    check_branches(UNLOADED, found, INPUTS)


UNLOADED_BRANCH = Branch("spare", None, 0.0, HAND_FANOUT_0_UM * HAND_FEMTOFARADS_PER_UM * 1e-15)


@pytest.mark.parametrize("net, ends, match", [
    ("middle", [dataclasses.replace(UNLOADED_BRANCH, net="middle")], "the wire of middle, which drives nothing, is on "
                                                                     "a net with loads"),
    ("spare", [dataclasses.replace(UNLOADED_BRANCH, ohms=1e-9)], "has a resistance of 1e-09 ohm, not 0"),
    ("spare", [UNLOADED_BRANCH, UNLOADED_BRANCH], "must be its net's only branch"),
    ("spare", [dataclasses.replace(UNLOADED_BRANCH, farads=-1e-30)], "has a capacitance of -1e-30 F, not 0 or more"),
])
def test_a_bad_branch_of_a_net_that_drives_nothing_fails(net, ends, match):
    with pytest.raises(WireError, match=match):
        check_branches(UNLOADED, {net: ends}, INPUTS)


def test_a_net_that_drives_nothing_may_have_no_wire_capacitance():
    check_branches(UNLOADED, {"spare": [dataclasses.replace(UNLOADED_BRANCH, farads=0.0)]}, INPUTS)


@pytest.mark.parametrize("first, last", [("zeta", "alpha"), ("alpha", "zeta")])
def test_nets_that_drive_nothing_come_in_netlist_order(first, last):
    design = Design("spares", ("a",), ("y",), (
        Instance("first", INVERTER, {"A": "a", "Y": first}),
        Instance("second", INVERTER, {"A": "a", "Y": "y"}),
        Instance("third", INVERTER, {"A": "a", "Y": last}),
    ))
    assert unloaded(design, INPUTS) == [first, last]


def test_a_pin_tied_to_a_constant_is_no_load():
    design = Design("tied", ("a",), ("y",), (Instance("u1", NAND, {"A": "a", "B": "1'b1", "Y": "y"}),))
    assert loads(design, INPUTS) == {"a": [("u1", "A")], "y": [(None, "y")]}
    assert set(branches(design, read_wire_load(WRITTEN), INPUTS)) == {"a", "y"}


# the group read back from a written library

def test_the_written_group_reads_back_as_the_estimate():
    areas = [Kit().area(f"{kind}_ASAP7_75t_R") for kind in KINDS]
    assert read_wire_load(COMMITTED) == estimate(read_rc(), areas)


@pytest.mark.parametrize("old, new, match", [
    ('pulling_resistance_unit : "1kohm"', 'pulling_resistance_unit : "1ohm"', "units are 1ohm"),
    ("capacitive_load_unit (1,ff)", "capacitive_load_unit (1,pf)", "units are"),
    ('default_wire_load : "novolt_estimate";', "", "sets no default_wire_load"),
    ('default_wire_load : "novolt_estimate";', 'default_wire_load : "other";', "0 wire_load groups named other"),
    ("    slope : 0.1534;\n", "", "has no slope"),
    ("    capacitance : 0.173323;\n", "    capacitance : 0.173323;\n    capacitance : 0.2;\n", "capacitance twice"),
    ("fanout_length (2, 0.6642);", "fanout_length (2, 0.6642, 3);", "no \\(fanout, length\\) pair"),
    ("fanout_length (3, 0.9203);", "fanout_length (1, 0.9203);", "out of order"),
    ("    resistance : 0.0323151;\n", "    resistance : 0;\n", "positive resistance"),
])
def test_a_written_group_that_reads_otherwise_fails(tmp_path, old, new, match):
    text = COMMITTED.read_text()
    assert text.count(old) == 1
    path = tmp_path / "novolt_R_tt.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(WireError, match=match):
        read_wire_load(path)


def test_a_missing_library_has_no_wire_load(tmp_path):
    with pytest.raises(WireError, match="missing"):
        read_wire_load(tmp_path / "none.lib")
