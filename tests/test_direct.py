import dataclasses
import re

import numpy as np
import pytest

from novolt.kit import KitError
from novolt.spice import direct
from novolt.spice.cache import Cache
from novolt.spice.direct import DirectError
from novolt.spice.session import Session, header

INVERTER = "INVx1_ASAP7_75t_R"
VDD = 0.7


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("kit")


@pytest.fixture(scope="module")
def session(tmp_path_factory):
    return Session(tmp_path_factory.mktemp("spice"))


@pytest.fixture(scope="module")
def facts(session):
    return session.kit.header("R")


def crossing_of(points, volts):
    times, levels = zip(*points[1:])
    if levels[0] > levels[1]:
        times, levels = times[::-1], levels[::-1]
    return float(np.interp(volts, levels, times))


# input ramp

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_crosses_its_thresholds_at_hand_times(rising):
    points = direct.ramp(40.0, rising, 100.0, VDD)
    assert points[0] == (0.0, 0.0 if rising else VDD)
    early, late = (80.0, 120.0) if rising else (120.0, 80.0)
    assert crossing_of(points, 0.1 * VDD) == pytest.approx(early)
    assert crossing_of(points, 0.5 * VDD) == pytest.approx(100.0)
    assert crossing_of(points, 0.9 * VDD) == pytest.approx(late)


def test_ramp_must_start_after_time_zero():
    assert direct.ramp(40.0, True, 25.001, VDD)[1][0] == pytest.approx(0.001)
    with pytest.raises(DirectError, match="time zero"):
        direct.ramp(40.0, True, 25.0, VDD)
    with pytest.raises(DirectError, match="positive"):
        direct.ramp(0.0, True, 100.0, VDD)


# waveform measurement

def test_last_crossing_skips_an_early_glitch_and_reads_the_last_interval():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.7, 0.2, 0.5, 0.6, 0.1])
    assert direct.last_crossing(time, values, 0.35, rising=False) == pytest.approx(3.5)
    assert direct.last_crossing(time, values, 0.35, rising=True) == pytest.approx(1.5)
    with pytest.raises(DirectError, match="never rises"):
        direct.last_crossing(time, values, 0.65, rising=True)


def synthetic_bench(slew_ps=40.0):
    points = tuple(direct.ramp(slew_ps, True, 100.0, VDD))
    return direct.Bench(deck="", save=("v(y)",), stop_ps=400.0, max_step_ps=0.8, vdd=VDD, points=points)


def falling_output(end_volts):
    time = np.array([0.0, 100.0, 150.0, 200.0, 400.0]) * 1e-12
    return time, np.array([VDD, VDD, 0.35, 0.05, end_volts])


def test_measure_arc_reads_delay_and_transition(facts):
    time, output = falling_output(0.0)
    found = direct.measure_arc(synthetic_bench(), time, output, facts, rising_input=True)
    assert found["edge"] == "fall"
    assert found["cell_fall"] == pytest.approx(50.0)
    assert found["fall_transition"] == pytest.approx((200 - 0.02 / 0.3 * 50) - (100 + 0.07 / 0.35 * 50))
    assert found["vinv_delay"] is None


def test_measure_arc_takes_thresholds_from_the_header(facts):
    moved = dataclasses.replace(facts, attributes={**facts.attributes, "input_threshold_pct_rise": "40"})
    time, output = falling_output(0.0)
    found = direct.measure_arc(synthetic_bench(), time, output, moved, rising_input=True)
    assert found["cell_fall"] == pytest.approx(50.0 + 0.1 * 50)


def test_measure_arc_divides_the_transition_by_the_derate(facts):
    halved = dataclasses.replace(facts, attributes={**facts.attributes, "slew_derate_from_library": "0.5"})
    time, output = falling_output(0.0)
    plain = direct.measure_arc(synthetic_bench(), time, output, facts, rising_input=True)
    found = direct.measure_arc(synthetic_bench(), time, output, halved, rising_input=True)
    assert found["fall_transition"] == pytest.approx(2 * plain["fall_transition"])
    assert found["cell_fall"] == pytest.approx(plain["cell_fall"])


def test_measure_arc_needs_the_output_settled_within_two_percent(facts):
    time, output = falling_output(0.0139)
    assert direct.measure_arc(synthetic_bench(), time, output, facts, True)["output_end"] == 0.0139
    time, output = falling_output(0.0141)
    with pytest.raises(DirectError, match="2%"):
        direct.measure_arc(synthetic_bench(), time, output, facts, True)


def test_measure_arc_refuses_an_output_that_does_not_switch(facts):
    time = np.array([0.0, 100.0, 400.0]) * 1e-12
    with pytest.raises(DirectError, match="does not switch"):
        direct.measure_arc(synthetic_bench(), time, np.array([0.0, 0.2, 0.0]), facts, True)


def test_edge_charge_removes_the_standing_current():
    bench = synthetic_bench()
    time = np.linspace(0.0, 400.0, 40001) * 1e-12
    pulse = np.where((time > 80e-12) & (time < 120e-12), -1e-6, 0.0)
    standing = np.where(time < 100e-12, 2e-9, -3e-9)
    assert direct.edge_charge(bench, time, pulse + standing) == pytest.approx(40e-18, rel=1e-3, abs=0)


# testbench construction

def test_arc_runs_cap_the_step_at_the_bench_time_constant_over_two_hundred(session, folder):
    bench = direct.arc_bench(session.kit, INVERTER, "A", "Y", True, 40.0, 2.88, {}, folder)
    tau_ps = (bench.stop_ps - bench.points[-1][0]) / direct.SETTLE_TAUS
    assert bench.max_step_ps == pytest.approx(tau_ps / 200)
    assert bench.commands() == [f"tran {bench.max_step_ps * 1e-12:.9g} {bench.stop_ps * 1e-12:.9g} 0 "
                                f"{bench.max_step_ps * 1e-12:.9g}"]
    assert "reltol=0.001 chgtol=1e-16 trtol=0.15" in bench.deck


def test_pin_capacitance_runs_keep_the_smaller_of_one_picosecond_and_a_fiftieth_of_the_slew(session, folder):
    fine, coarse = (direct.stage_bench(session.kit, INVERTER, "A", True, slew, 0.72, {}, folder, ["i(vin_a)"],
                                       steps=direct.PIN_STEPS) for slew in (40.0, 60.0))
    assert fine.max_step_ps == pytest.approx(0.8)
    assert coarse.max_step_ps == pytest.approx(1.0)
    assert fine.commands() == [f"tran 8e-13 {fine.stop_ps * 1e-12:.9g} 0 8e-13"]


def test_a_ramp_only_cap_puts_corners_on_the_ramp_and_leaves_the_rest_free(session, folder):
    steps = direct.StepControl(most_ps=1.0, per_slew=50.0, ramp_only=True)
    bench = direct.arc_bench(session.kit, INVERTER, "A", "Y", True, 40.0, 2.88, {}, folder, steps=steps)
    assert bench.max_step_ps == bench.stop_ps
    assert bench.commands() == [f"tran 8e-13 {bench.stop_ps * 1e-12:.9g} 0 {bench.stop_ps * 1e-12:.9g}"]
    wave = re.search(r"pwl\((.*)\)", bench.deck)[1].split()
    assert len(wave) == 2 * (2 + 63)


def test_slowest_path_picks_the_larger_of_two_unequal_paths():
    short = [("Y", "VSS", 1.0)]
    long = [("Y", "n1", 2.0), ("n1", "VDD", 3.0)]
    assert direct._slowest_path(short + long, {"VDD", "VSS"}, {"Y"}) == 5.0
    assert direct._slowest_path(long + short, {"VDD", "VSS"}, {"Y"}) == 5.0


def test_port_directions_come_from_the_schematic(session, folder):
    pins = direct.cell_pins(session.kit, "AOI21xp5_ASAP7_75t_R", folder)
    assert pins.ports == ("VSS", "VDD", "A2", "A1", "B", "Y")
    assert pins.inputs == ("A2", "A1", "B")
    assert pins.outputs == ("Y",)
    assert direct.cell_pins(session.kit, "FAx1_ASAP7_75t_R", folder).outputs == ("CON", "SN")


def test_missing_cell_raises(session, folder):
    with pytest.raises(KitError, match="no subcircuit"):
        direct.arc_point(session, "NOCELLx1_ASAP7_75t_R", "A", "Y", True, 20.0, 2.88, {}, folder)


@pytest.mark.parametrize("cell, related, pin, side, message", [
    (INVERTER, "B", "Y", {}, "no input 'B'"),
    (INVERTER, "A", "Q", {}, "no output 'Q'"),
    (INVERTER, "A", "Y", {"B": 0}, "no input B"),
    ("NAND2xp5_ASAP7_75t_R", "A", "Y", {"B": 2}, "neither 0 nor 1"),
    ("NAND2xp5_ASAP7_75t_R", "A", "Y", {}, "no side level is given for B"),
    ("NAND2xp5_ASAP7_75t_R", "A", "Y", {"A": 1, "B": 1}, "switching pin"),
])
def test_garbled_arc_raises(session, folder, cell, related, pin, side, message):
    with pytest.raises(DirectError, match=message):
        direct.arc_point(session, cell, related, pin, True, 20.0, 2.88, side, folder)


# ngspice runs

def last_crossing_by_hand(time, values, level, rising):
    sign = np.sign(values - level) if rising else np.sign(level - values)
    at = np.flatnonzero((sign[:-1] < 0) & (sign[1:] >= 0))[-1]
    order = slice(at, at + 2) if rising else slice(at + 1, at - 1 if at else None, -1)
    return float(np.interp(level, values[order], time[order]))


@pytest.mark.parametrize("rising_input, name", [(True, "cell_fall"), (False, "cell_rise")])
def test_inverter_delay_against_a_finer_run(session, folder, rising_input, name):
    found = direct.arc_point(session, INVERTER, "A", "Y", rising_input, 20.0, 2.88, {}, folder)
    assert found["edge"] == name[5:]
    assert set(found) == {"edge", name, f"{name[5:]}_transition", "vinv_delay", "output_start", "output_end"}

    # finer run read by hand
    bench = direct.arc_bench(session.kit, INVERTER, "A", "Y", rising_input, 20.0, 2.88, {}, folder)
    finer = session.run(bench.deck, bench.commands(bench.max_step_ps / 5), ["v(y)"])
    time_ps = finer["time"] / 1e-12
    delay = last_crossing_by_hand(time_ps, finer["v(y)"], VDD / 2, not rising_input) - crossing_of(bench.points, VDD / 2)
    assert found[name] == pytest.approx(delay, rel=0.01)


def test_load_step_against_the_pull_down_current(session, folder):
    # delays at two loads
    light = direct.arc_point(session, INVERTER, "A", "Y", True, 20.0, 0.72, {}, folder)
    heavy = direct.arc_point(session, INVERTER, "A", "Y", True, 20.0, 46.08, {}, folder)

    # pull-down current estimate
    netlist = session.kit.cell_netlist(INVERTER, folder).read_text()
    deck = (f"* pull-down at Vgs = Vds = VDD\n{header(session.kit)}{netlist}\n"
            f"vvdd vdd 0 {VDD}\nvvss vss 0 0\nva a 0 {VDD}\nvy y 0 {VDD}\nxcell vss vdd a y {INVERTER}\n.end\n")
    current = -session.run(deck, ["op"], ["i(vy)"])["i(vy)"][0]
    estimate_ps = (46.08 - 0.72) * 1e-15 * (VDD / 2) / current / 1e-12
    step = heavy["cell_fall"] - light["cell_fall"]
    assert estimate_ps / 1.5 < step < estimate_ps * 1.5


def test_inverter_pin_capacitance_against_charge_from_operating_points(session, folder):
    found = direct.pin_capacitance(session, INVERTER, "A", [{}], folder)
    assert found["capacitance"] == pytest.approx((found["rise_capacitance"] + found["fall_capacitance"]) / 2)
    assert found["states"][0]["side"] == {}

    # by hand from operating points
    netlist = session.kit.cell_netlist(INVERTER, folder).read_text()
    wiring = re.search(r"(?ms)^\.subckt PM_INVx1_ASAP7_75t_R%A .*?^\.ends", netlist)[0]
    grounded = sum(float(line.split()[3].rstrip("f")) for line in wiring.split("\n") if re.match(r"c\d", line))
    coupling = sum(float(line.split()[3].rstrip("f")) for line in netlist.split("\n") if line.startswith("cc_"))
    states = {}
    for level in (0.0, VDD):
        deck = (f"* gate charge at A = {level}\n{header(session.kit)}{netlist}\n"
                f"vvdd vdd 0 {VDD}\nvvss vss 0 0\nva a 0 {level}\ncy y 0 0.72f\nxcell vss vdd a y {INVERTER}\n.end\n")
        states[level] = session.run(deck, ["op"], ["v(y)", "@n.xcell.n0[qg]", "@n.xcell.n1[qg]"])
    low, high = states[0.0], states[VDD]
    output_swing = high["v(y)"][0] - low["v(y)"][0]
    gates = sum(high[name][0] - low[name][0] for name in ("@n.xcell.n0[qg]", "@n.xcell.n1[qg]")) / 1e-15
    hand = (grounded * VDD + coupling * (VDD - output_swing) + gates) / VDD
    assert found["rise_capacitance"] == pytest.approx(hand, rel=0.01)
    assert found["fall_capacitance"] == pytest.approx(hand, rel=0.01)


def test_pin_capacitance_needs_a_side_state(session, folder):
    with pytest.raises(DirectError, match="no side state"):
        direct.pin_capacitance(session, INVERTER, "A", [], folder)
    with pytest.raises(DirectError, match="no input C"):
        direct.pin_capacitance(session, "NAND2xp5_ASAP7_75t_R", "A", [{"C": 1}], folder)


def test_inverter_vinv_against_a_coarser_sweep(session, folder):
    fine = direct.inverter_vinv(session, "R", folder)
    coarse = direct.inverter_vinv(session, "R", folder, step_mv=5.0)
    assert 0.3 < fine < 0.4
    assert abs(fine - coarse) < 2e-3
    with pytest.raises(DirectError, match="no INVx1 of flavour 'nokit'"):
        direct.inverter_vinv(session, "nokit", folder)


def test_arc_point_with_a_cache_gives_the_same_figures(session, folder, tmp_path):
    cache = Cache(tmp_path)
    first = direct.arc_point(session, INVERTER, "A", "Y", False, 20.0, 2.88, {}, folder, cache=cache, vinv=VDD / 2)
    points = session.points
    second = direct.arc_point(session, INVERTER, "A", "Y", False, 20.0, 2.88, {}, folder, cache=cache, vinv=VDD / 2)
    assert second == first
    assert session.points == points
    assert len(list(tmp_path.rglob("*.npz"))) == 1
    assert first["vinv_delay"] == pytest.approx(first["cell_rise"], rel=1e-9)


def test_capacitor_only_node_runs_with_the_shunt(session, folder):
    # NAND2xp5_ASAP7_75t_L holds N_B_3, a node tied only by capacitors. Without a shunt its operating point is
    # a singular matrix whenever A falls with B high.
    found = direct.arc_point(session, "NAND2xp5_ASAP7_75t_L", "A", "Y", False, 5.0, 0.72, {"B": 1}, folder)
    assert 2.0 < found["cell_rise"] < 20.0
    with pytest.raises(Exception, match="singular matrix"):
        direct.arc_point(session, "NAND2xp5_ASAP7_75t_L", "A", "Y", False, 5.0, 0.72, {"B": 1}, folder, options="")


# operating points

@pytest.mark.parametrize("level, output", [(0, VDD), (1, 0.0)])
def test_inverter_operating_point_puts_the_output_on_the_opposite_rail(session, folder, level, output):
    volts = direct.operating_point(session, INVERTER, {"A": level}, folder)
    assert volts["A"] == pytest.approx(level * VDD, abs=1e-12)
    assert volts["VDD"] == pytest.approx(VDD, abs=1e-12)
    assert volts["VSS"] == 0.0
    for name in ("Y", "N_M0_d", "N_M1_d", "Y.14"):
        assert abs(volts[name] - output) < 5e-6, name


def test_stack_node_operating_point_against_a_dc_sweep_of_the_same_deck(session, folder):
    # NAND2xp5 N_M0_d floats at about 27 mV with both inputs low and sits on ground with A high.
    cell = "NAND2xp5_ASAP7_75t_R"
    low = direct.operating_point(session, cell, {"A": 0, "B": 0}, folder)
    high = direct.operating_point(session, cell, {"A": 1, "B": 0}, folder)
    deck, _ = direct.operating_deck(session.kit, cell, {"A": 0, "B": 0}, folder)
    swept = session.run(deck, [f"dc vin_a 0 {VDD} {VDD / 2}"], ["v(a)", "v(xcell.n_m0_d)"])
    assert swept["v(a)"].tolist() == pytest.approx([0.0, VDD / 2, VDD], abs=1e-12)
    assert 0.01 < low["N_M0_d"] < 0.05
    assert abs(low["N_M0_d"] - swept["v(xcell.n_m0_d)"][0]) < 1e-6
    assert abs(high["N_M0_d"] - swept["v(xcell.n_m0_d)"][-1]) < 1e-6


def test_forced_con_holds_with_its_stage_taken_out(session, folder):
    cell = "FAx1_ASAP7_75t_R"
    con_stage = ("M0", "M1", "M2", "M3", "M4", "M12", "M13", "M14", "M15", "M16")
    levels = {"A": 0, "B": 0, "CI": 1}
    plain = direct.operating_point(session, cell, levels, folder)
    forced = direct.operating_point(session, cell, levels, folder, forced={"CON": 0}, removed=con_stage)
    assert abs(plain["CON"] - VDD) < 5e-6 and abs(plain["SN"]) < 5e-6
    assert forced["CON"] == 0.0
    assert abs(forced["SN"] - VDD) < 5e-6


@pytest.mark.parametrize("forced, removed, message", [
    ({"A": 0}, ("M0",), "A is no output"),
    ({"CON": 2}, ("M0",), "neither 0 nor 1"),
    ({"CON": 0}, (), "needs the devices of its stage removed"),
    ({}, ("M0",), "needs the devices of its stage removed"),
    ({"CON": 0}, ("M99",), "no device N99"),
])
def test_a_garbled_forced_output_is_refused(session, folder, forced, removed, message):
    with pytest.raises(DirectError, match=message):
        direct.operating_point(session, "FAx1_ASAP7_75t_R", {"A": 0, "B": 0, "CI": 0}, folder, forced=forced,
                               removed=removed)


def test_operating_point_needs_a_level_on_every_input(session, folder):
    with pytest.raises(DirectError, match="no side level is given for B"):
        direct.operating_point(session, "NAND2xp5_ASAP7_75t_R", {"A": 0}, folder)
    with pytest.raises(DirectError, match="neither 0 nor 1"):
        direct.operating_point(session, INVERTER, {"A": 0.5}, folder)
