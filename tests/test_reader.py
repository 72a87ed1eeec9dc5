import re
from collections import defaultdict

import pytest

from novolt.kit import Kit
from novolt.netlist.reader import NetlistError, read_cell, read_unmerged
from novolt.spice.numbers import spice_number


@pytest.fixture(scope="module")
def netlist():
    return Kit().netlist("R")


@pytest.fixture(scope="module")
def raw(netlist):
    return re.sub(r"\n\+", " ", netlist.read_text())


def block(raw, name):
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", raw, re.M | re.S)
    assert match, name
    return match[0]


def expected_capacitance(raw, cell):
    """Grounded sums per PM_ net label and coupling sums per label pair, straight from the text."""
    body = block(raw, cell)

    # grounded sums per net label
    net = {}
    grounded = defaultdict(float)
    for line in re.findall(r"^x\S+ .*$", body, re.M):
        words = line.split()
        label = words[-1].rsplit("%", 1)[1]
        for node in words[2:-1]:
            net[node] = label
        for value in re.findall(r"^c\S+ \S+ vss ([\d.e+-]+)f", block(raw, words[-1]), re.M):
            grounded[label] += float(value) * 1e-15

    # coupling sums per label pair
    couplings = defaultdict(float)
    for first, second, value in re.findall(r"^cc_\d+ (\S+) (\S+) ([\d.e+-]+)f", body, re.M):
        pair = tuple(sorted((net.get(first, first), net.get(second, second))))
        couplings[pair] += float(value) * 1e-15
    return dict(grounded), dict(couplings)


# INVx1 netlist
def test_inverter_devices_and_nodes(netlist):
    circuit = read_cell(netlist, "INVx1_ASAP7_75t_R")
    assert [(device.name, device.polarity, device.flavour, device.nfin) for device in circuit.devices] == [
        ("M0", "n", "R", 3), ("M1", "p", "R", 3)]
    assert set(circuit.nodes) - set(circuit.supplies) == {"A", "Y"}
    assert circuit.inputs == ("A",)
    assert circuit.outputs == ("Y",)
    assert circuit.internal_nodes == ()
    assert circuit.devices[0].length == pytest.approx(20e-9)
    assert (circuit.devices[0].drain, circuit.devices[0].gate, circuit.devices[0].source) == ("Y", "A", "VSS")


def test_inverter_capacitance(netlist, raw):
    circuit = read_cell(netlist, "INVx1_ASAP7_75t_R")
    grounded, couplings = expected_capacitance(raw, "INVx1_ASAP7_75t_R")
    assert set(circuit.grounded) == set(grounded) == {"A", "Y"}
    for node, farads in grounded.items():
        assert circuit.grounded[node] == pytest.approx(farads, rel=1e-12)
    assert couplings == {("A", "Y"): pytest.approx(0.00251825e-15 + 0.0149941e-15 + 0.0621639e-15, rel=1e-12)}
    assert circuit.couplings == {("A", "Y"): pytest.approx(couplings[("A", "Y")], rel=1e-12)}
    assert circuit.resistors == ()


# AOI21xp5 netlist
def test_aoi21_devices_and_nodes(netlist):
    circuit = read_cell(netlist, "AOI21xp5_ASAP7_75t_R")
    assert len(circuit.devices) == 6
    assert {device.name: device.nfin for device in circuit.devices} == {
        "M0": 3, "M1": 3, "M2": 2, "M3": 3, "M4": 3, "M5": 3}
    assert sorted(circuit.inputs) == ["A1", "A2", "B"]
    assert circuit.outputs == ("Y",)
    assert set(circuit.internal_nodes) == {"noxref_8", "noxref_6"}
    assert set(circuit.nodes) - set(circuit.supplies) == {"A1", "A2", "B", "Y", "noxref_8", "noxref_6"}
    stacks = {node: sorted((device.polarity, device.gate) for device in circuit.devices if node in device.channel)
              for node in circuit.internal_nodes}
    assert stacks == {"noxref_8": [("n", "A1"), ("n", "A2")], "noxref_6": [("p", "A1"), ("p", "A2"), ("p", "B")]}


def test_aoi21_capacitance(netlist, raw):
    circuit = read_cell(netlist, "AOI21xp5_ASAP7_75t_R")
    grounded, couplings = expected_capacitance(raw, "AOI21xp5_ASAP7_75t_R")
    assert set(circuit.grounded) == set(grounded) == {"A1", "A2", "B", "Y"}
    for node, farads in grounded.items():
        assert circuit.grounded[node] == pytest.approx(farads, rel=1e-12)
    assert set(circuit.couplings) == set(couplings) == {("A1", "Y"), ("B", "Y"), ("A1", "A2"), ("A1", "B")}
    for pair, farads in couplings.items():
        assert circuit.couplings[pair] == pytest.approx(farads, rel=1e-12)
    assert circuit.coupling("Y", "B") == pytest.approx((0.00124591 + 0.00170997 + 0.00494927 + 0.00732431
                                                        + 0.00983134 + 0.0570856) * 1e-15, rel=1e-12)


# largest extracted resistors
def net_of(node):
    """Net of an unmerged node, from the PM_ label (A.20), the extractor's name (N_CON_16) or the port itself."""
    if "." in node:
        return node.split(".")[0]
    match = re.fullmatch(r"N_(\w+)_\d+", node)
    return match[1] if match else node


@pytest.mark.parametrize("cell, ohms, nets", [
    ("INVx1", 19.3796, {"A", "Y"}),
    ("AOI21xp5", 19.3796, {"A1", "A2", "B", "Y"}),
    ("XOR2xp5", 170.233, {"B"}),
    ("FAx1", 70.3248, {"CON"}),
])
def test_largest_resistor(netlist, cell, ohms, nets):
    circuit = read_cell(netlist, f"{cell}_ASAP7_75t_R", keep_above_ohms=0)
    largest = max(resistor[2] for resistor in circuit.resistors)
    assert largest == pytest.approx(ohms, rel=1e-9)
    found = {net_of(node) for first, second, value in circuit.resistors if value == largest for node in (first, second)}
    assert found == nets


def test_largest_resistor_layers(raw):
    assert re.search(r"^r\d+ 19 20 170\.233 .*\$layer=LIG ", block(raw, "PM_XOR2xp5_ASAP7_75t_R%B"), re.M)
    assert re.search(r"^r\d+ \S+ \S+ 70\.3248 .*\$layer=V1 ", block(raw, "PM_FAx1_ASAP7_75t_R%CON"), re.M)


def test_kept_resistor_just_past_the_limit(netlist):
    merged = read_cell(netlist, "XOR2xp5_ASAP7_75t_R", keep_above_ohms=170.233)
    assert merged.resistors == ()
    kept = read_cell(netlist, "XOR2xp5_ASAP7_75t_R", keep_above_ohms=170.2)
    assert len(kept.resistors) == 1
    first, second, ohms = kept.resistors[0]
    assert ohms == pytest.approx(170.233)
    assert "B" in (first, second)
    assert kept.inputs == merged.inputs == ("A", "B")
    assert len(kept.nodes) == len(merged.nodes) + 1
    assert sum(kept.grounded.values()) == pytest.approx(sum(merged.grounded.values()), rel=1e-12)
    assert "rk1 " in kept.to_spice()


def test_kept_resistor_in_parallel_with_smaller_ones(netlist):
    with pytest.raises(NetlistError, match=r"r39_CON \(70.3248 ohm\) cannot be kept, because smaller resistors"):
        read_cell(netlist, "FAx1_ASAP7_75t_R", keep_above_ohms=50)


def test_to_spice(netlist):
    text = read_cell(netlist, "AOI21xp5_ASAP7_75t_R").to_spice()
    lines = text.strip().split("\n")
    assert lines[0] == ".subckt AOI21xp5_ASAP7_75t_R VSS VDD A2 A1 B Y"
    assert lines[-1] == ".ends AOI21xp5_ASAP7_75t_R"
    devices = [line for line in lines if line.startswith("N")]
    assert len(devices) == 6
    assert all("nfin=" in line and "W=" not in line.upper() for line in devices)
    assert "NM2 VSS B Y VSS nmos_rvt L=2e-08 nfin=2" in lines
    assert len([line for line in lines if line.startswith("cg")]) == 4
    assert len([line for line in lines if line.startswith("cc")]) == 4


def test_unmerged_keeps_every_element(netlist, raw):
    text = read_unmerged(netlist, "INVx1_ASAP7_75t_R")
    pieces = block(raw, "PM_INVx1_ASAP7_75t_R%A") + block(raw, "PM_INVx1_ASAP7_75t_R%Y")
    lines = text.strip().split("\n")
    assert len([line for line in lines if line[0] == "r"]) == len(re.findall(r"^r", pieces, re.M)) == 36
    assert len([line for line in lines if line[0] == "c"]) == len(re.findall(r"^c", pieces, re.M)) + 3
    assert "NM0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in lines
    assert "$" not in text and "W=" not in text.upper()


def test_cdl(netlist):
    circuit = read_cell(netlist.with_suffix(".cdl"), "AOI21xp5_ASAP7_75t_R")
    assert circuit.inputs == ("A1", "A2", "B")
    assert len(circuit.devices) == 6
    assert circuit.grounded == {} and circuit.couplings == {}


def test_numbers():
    assert spice_number("0.0621639f") == pytest.approx(6.21639e-17)
    assert spice_number("81.0n") == pytest.approx(8.1e-8)
    assert spice_number("2e-08") == pytest.approx(2e-8)
    assert spice_number("1meg") == pytest.approx(1e6)
    assert spice_number("3m") == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        spice_number("0.1.2f")


# bad inputs
CELL = """\
.subckt PM_CELL%A vss 2 3
c1 2 vss 0.01f
r1 2 3 10
.ends
.subckt CELL VSS VDD A Y
M0 Y N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 Y N_M0_g VDD VDD pmos_rvt L=2e-08 nfin=3
x_PM_CELL%A vss A N_M0_g
+ PM_CELL%A
{extra}
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "cells.sp"
    path.write_text(text)
    return path


def test_small_cell_reads(tmp_path):
    circuit = read_cell(write(tmp_path, CELL.format(extra="")), "CELL")
    assert circuit.inputs == ("A",) and circuit.outputs == ("Y",)
    assert circuit.grounded == {"A": pytest.approx(1e-17)}


def test_capacitor_kinds(tmp_path):
    extra = "cc_1 A Y 1f\ncc_2 N_M0_g A 2f\ncc_3 Y VDD 3f\ncc_4 vss Y 4f"
    circuit = read_cell(write(tmp_path, CELL.format(extra=extra)), "CELL")
    assert circuit.couplings == {("A", "Y"): pytest.approx(1e-15), ("VDD", "Y"): pytest.approx(3e-15)}
    assert circuit.grounded == {"A": pytest.approx(1e-17), "Y": pytest.approx(4e-15)}


def test_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="nokit.sp is missing"):
        read_cell(tmp_path / "nokit.sp", "INVx1_ASAP7_75t_R")


def test_missing_cell(netlist):
    with pytest.raises(NetlistError, match="has no cell INVx9_ASAP7_75t_R"):
        read_cell(netlist, "INVx9_ASAP7_75t_R")


@pytest.mark.parametrize("extra, line", [
    ("r2 A", 11),
    ("c2 A Y f1", 11),
    ("M2 Y A VSS VSS nmos_rvt L=2e-08 nfin", 11),
    ("M2 Y A VSS VSS nmos_rvt L=2e-08 nfin=0", 11),
    ("M2 Y A VSS nmos_rvt L=2e-08 nfin=3", 11),
    (".include other.sp", 11),
])
def test_garbled_line(tmp_path, extra, line):
    with pytest.raises(NetlistError, match=rf":{line}: cannot read the line: {re.escape(extra)}"):
        read_cell(write(tmp_path, CELL.format(extra=extra)), "CELL")


def test_device_without_nfin(tmp_path):
    with pytest.raises(NetlistError, match="M2 has no nfin"):
        read_cell(write(tmp_path, CELL.format(extra="M2 Y A VSS VSS nmos_rvt L=2e-08")), "CELL")


def test_no_ends(tmp_path):
    text = CELL.format(extra="").rsplit(".ends", 1)[0]
    with pytest.raises(NetlistError, match=r"CELL \(line 5\) has no .ends before the end of the file"):
        read_cell(write(tmp_path, text), "CELL")
    followed = text + ".subckt OTHER VSS VDD\n.ends\n"
    with pytest.raises(NetlistError, match="has no .ends before the .subckt at line 12"):
        read_cell(write(tmp_path, followed), "CELL")


def test_stray_ends(tmp_path):
    with pytest.raises(NetlistError, match=":13: an .ends with no .subckt"):
        read_cell(write(tmp_path, CELL.format(extra="") + ".ends\n"), "CELL")


def test_unknown_parasitic_subcircuit(tmp_path):
    text = CELL.format(extra="").replace("+ PM_CELL%A", "+ PM_CELL%B")
    with pytest.raises(NetlistError, match=r"no parasitic subcircuit PM_CELL%B \(instantiated by x_PM_CELL%A at line 9\)"):
        read_cell(write(tmp_path, text), "CELL")


def test_parasitic_port_count(tmp_path):
    text = CELL.format(extra="").replace("vss A N_M0_g", "vss A")
    with pytest.raises(NetlistError, match="has 2 nodes but PM_CELL%A has 3 ports"):
        read_cell(write(tmp_path, text), "CELL")


def test_other_subcircuit_instance(tmp_path):
    with pytest.raises(NetlistError, match="which is not a PM_ parasitic subcircuit"):
        read_cell(write(tmp_path, CELL.format(extra="x1 A Y INVx1")), "CELL")


def test_ports_joined(tmp_path):
    with pytest.raises(NetlistError, match="the ports A, Y are joined"):
        read_cell(write(tmp_path, CELL.format(extra="r9 A Y 1")), "CELL")


def test_missing_supply(tmp_path):
    text = CELL.format(extra="").replace(".subckt CELL VSS VDD A Y", ".subckt CELL VSS A Y")
    with pytest.raises(NetlistError, match="CELL in .* has no VDD port"):
        read_cell(write(tmp_path, text), "CELL")
