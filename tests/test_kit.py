import dataclasses
import gzip
import re

import pytest

from novolt.kit import FLAVOURS, Kit, KitError, read_header

CELL = "INVx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def header_text(kit):
    """The shipped R header up to its first cell group, closed by an empty cell."""
    with gzip.open(kit.shipped_liberty("R"), "rt") as stream:
        text = stream.read()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    assert cut, "the shipped R Liberty has no cell group"
    return text[:cut.start()] + "  cell (NOCELL) {\n  }\n}\n"


# header facts

@pytest.mark.parametrize("flavour", FLAVOURS)
def test_header_facts(kit, flavour):
    facts = kit.header(flavour)
    assert facts.time_unit_ps == 1.0
    assert facts.load_unit_ff == 1.0
    assert facts.attributes["voltage_unit"] == "1V"
    assert facts.attributes["current_unit"] == "1mA"
    for edge in ("rise", "fall"):
        assert facts.threshold(f"slew_lower_threshold_pct_{edge}") == 10
        assert facts.threshold(f"input_threshold_pct_{edge}") == 50
        assert facts.threshold(f"output_threshold_pct_{edge}") == 50
        assert facts.threshold(f"slew_upper_threshold_pct_{edge}") == 90
    assert facts.threshold("nom_voltage") == 0.7
    assert facts.threshold("nom_temperature") == 25


def test_trip_points_are_shares_of_the_swing(kit):
    trip = kit.header("R").trip_points
    assert trip.input == trip.output == {"rise": 0.5, "fall": 0.5}
    assert trip.lower == {"rise": 0.1, "fall": 0.1}
    assert trip.upper == {"rise": 0.9, "fall": 0.9}
    assert trip.derate == 1.0
    assert trip.full_swing(80.0, "rise") == pytest.approx(100.0)


def test_derate_scales_the_full_swing(kit):
    facts = kit.header("R")
    halved = dataclasses.replace(facts, attributes={**facts.attributes, "slew_derate_from_library": "0.5"})
    assert halved.trip_points.full_swing(80.0, "fall") == pytest.approx(50.0)


@pytest.mark.parametrize("name, value, words", [
    ("slew_lower_threshold_pct_rise", "90", "rise slew thresholds at 90% and 90%"),
    ("slew_upper_threshold_pct_fall", "5", "fall slew thresholds at 10% and 5%"),
    ("slew_upper_threshold_pct_fall", "101", "fall slew thresholds at 10% and 101%"),
    ("input_threshold_pct_fall", "100", "fall delay threshold outside the swing"),
    ("output_threshold_pct_rise", "0", "rise delay threshold outside the swing"),
    ("slew_derate_from_library", "0", "slew derate of 0.0"),
])
def test_garbled_trip_points_are_refused(kit, name, value, words):
    facts = kit.header("R")
    garbled = dataclasses.replace(facts, attributes={**facts.attributes, name: value})
    with pytest.raises(KitError, match=re.escape(words)):
        garbled.trip_points


def test_copied_header_reads_like_the_shipped_one(kit, header_text, tmp_path):
    path = tmp_path / "whole.lib"
    path.write_text(header_text)
    assert read_header(path).attributes == kit.header("R").attributes


# missing and broken inputs

def test_unknown_kit_name():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_missing_shipped_liberty(tmp_path):
    kit = Kit(flow_home=tmp_path)
    with pytest.raises(KitError, match="no shipped Liberty"):
        kit.header("R")


def test_missing_header_file(tmp_path):
    with pytest.raises(KitError, match="missing"):
        read_header(tmp_path / "absent.lib")


def test_header_without_time_unit(header_text, tmp_path):
    cut = re.sub(r"^\s*time_unit\s*:.*\n", "", header_text, flags=re.M)
    assert cut != header_text
    path = tmp_path / "short.lib"
    path.write_text(cut)
    with pytest.raises(KitError, match="has no time_unit"):
        read_header(path)


def test_garbled_header(header_text, tmp_path):
    garbled = re.sub(r"^(\s*time_unit\s*:.*)$", r"\1\n  voltage_map (VDD 0.7 {;", header_text, count=1, flags=re.M)
    assert garbled != header_text
    path = tmp_path / "garbled.lib"
    path.write_text(garbled)
    with pytest.raises(KitError, match="cannot parse the header"):
        read_header(path)


def test_header_with_a_threshold_that_is_no_number(header_text, tmp_path):
    garbled = header_text.replace("slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise : ten;")
    assert garbled != header_text
    path = tmp_path / "word.lib"
    path.write_text(garbled)
    with pytest.raises(KitError, match="slew_lower_threshold_pct_rise"):
        read_header(path)


def test_header_with_an_unknown_time_unit(header_text, tmp_path):
    path = tmp_path / "parsec.lib"
    path.write_text(header_text.replace('time_unit : "1ps";', 'time_unit : "1 parsec";'))
    with pytest.raises(KitError, match="cannot read the unit"):
        read_header(path)


def test_header_without_cells(header_text, tmp_path):
    path = tmp_path / "headless.lib"
    path.write_text(header_text[:header_text.index("  cell (NOCELL)")] + "}\n")
    with pytest.raises(KitError, match="no cell group"):
        read_header(path)


# netlists for ngspice

def test_runtime_netlist_renames_devices_and_drops_w(kit, tmp_path):
    raw = kit.netlist("R").read_text(errors="replace")
    text = kit.runtime_netlist("R", tmp_path).read_text()
    assert "N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027" in text
    devices = re.findall(r"^[MmNn]\S*\s+(?:\S+\s+){4}[np]mos_\w+.*$", raw, re.M)
    written = re.findall(r"^[MmNn]\S*\s+(?:\S+\s+){4}[np]mos_\w+.*$", text, re.M)
    assert len(written) == len(devices) > 1000
    assert all(line.startswith("N") and not re.search(r"(?i)\sw=", line) for line in written)


def subcircuits(text):
    return re.findall(r"(?im)^\.subckt\s+(\S+)", text)


def resistor_values(text):
    return [float(value) for value in re.findall(r"(?im)^r\S*\s+\S+\s+\S+\s+([\d.e+-]+)", text)]


def test_cell_netlist_keeps_the_cell_and_raises_small_resistors(kit, tmp_path):
    # small resistors in the kit
    raw = kit.netlist("R").read_text(errors="replace")
    parts = re.findall(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b", raw)
    bodies = re.findall(r"(?ims)^\.subckt\s+\S+.*?^\.ends\b", raw)
    names = [name for name in parts if name == CELL or name.startswith(f"PM_{CELL}%")]
    own = [body for name, body in zip(parts, bodies) if name in names]
    raw_values = resistor_values("\n".join(own))
    small = sum(value < 0.05 for value in raw_values)
    print(f"{CELL}: {len(raw_values)} resistors, {small} under 0.05 ohm")
    assert small > 0

    # the written cell netlist
    text = kit.cell_netlist(CELL, tmp_path).read_text()
    assert sorted(subcircuits(text)) == sorted(names)
    values = resistor_values(text)
    assert len(values) == len(raw_values)
    assert min(values) == 0.05
    assert sum(value == 0.05 for value in values) == small + sum(value == 0.05 for value in raw_values)
    assert sorted(value for value in values if value > 0.05) == sorted(value for value in raw_values if value > 0.05)
    assert "N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3" in text


def test_cell_netlist_of_an_absent_cell(kit, tmp_path):
    with pytest.raises(KitError, match="no subcircuit NOCELLx1_ASAP7_75t_R"):
        kit.cell_netlist("NOCELLx1_ASAP7_75t_R", tmp_path)


# cell area

def test_area_from_lef(kit):
    assert kit.area(CELL) == pytest.approx(0.162 * 0.27, rel=1e-12)


def test_area_of_a_cell_not_in_the_lef(kit):
    with pytest.raises(KitError, match="no SIZE for NOCELLx1_ASAP7_75t_R"):
        kit.area("NOCELLx1_ASAP7_75t_R")


def test_area_of_an_unknown_flavour(kit):
    with pytest.raises(KitError, match="flavour"):
        kit.area("INVx1_ASAP7_75t_X")
