import json
import math
import subprocess
import sys

import numpy as np
import pytest

from novolt import characterise
from novolt.correlate import unseen
from novolt.elogic.arc import CellTimer
from novolt.elogic.engine import Device, ELogicError, Engine, Stage
from novolt.elogic.waveform import Waveform, WaveformError
from novolt.spice import direct
from novolt.tables.states import uniform


@pytest.fixture(scope="module")
def context(tmp_path_factory):
    return characterise.Context("build")


# waveforms and the midpoint rule

def test_state_entered_at_midpoint():
    states = uniform(0.1)
    ramp = Waveform([0.0, 7.0], [0.0, 0.7])
    start, events = ramp.events(states)
    assert states[start] == 0.0
    times = [time for time, _ in events]
    assert times[0] == pytest.approx(0.5)
    assert times[-1] == pytest.approx(6.5)
    assert [states[level] for _, level in events] == pytest.approx([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7])


def test_falling_events_and_last_crossing():
    wave = Waveform([0.0, 1.0, 2.0, 3.0], [0.7, 0.0, 0.2, 0.0])
    assert wave.crossings(0.1, False) == pytest.approx([6 / 7, 2.5])
    assert wave.last_crossing(0.1, False) == pytest.approx(2.5)
    assert wave.last_crossing(0.9, True) == math.inf
    _, events = wave.events(uniform(0.1))
    assert [uniform(0.1)[level] for _, level in events][:7] == pytest.approx([0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.0])


def test_ramp_thresholds():
    ramp = Waveform.ramp(80e-12, True, 100e-12, 0.7)
    assert ramp.crossings(0.07, True)[0] == pytest.approx(60e-12)
    assert ramp.crossings(0.63, True)[0] == pytest.approx(140e-12)
    with pytest.raises(WaveformError):
        Waveform.ramp(0.0, True, 1e-10, 0.7)
    with pytest.raises(WaveformError):
        Waveform([0.0, 1.0], [0.0, float("nan")])


# one step by hand

def test_first_step_matches_hand_calculation(context):
    tables = context.norton("R")
    farads = 100e-15
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": farads}, {})
    engine = Engine(stage, uniform(0.01))
    result = engine.simulate({}, {"VDD": 0.7, "VSS": 0.0}, {"n": 0.5})
    first_time = result.waveform("n").times[1]

    # By hand: the drain current of three fins at Vgs 0.7 V, Vds 0.5 V, and the node's charge over its band.
    current = 3 * tables["n"].current(0.7, 0.5)
    charge = [farads * volts + 3 * tables["n"].charges(0.7, volts)[1] for volts in (0.495, 0.505)]
    band = (charge[1] - charge[0]) / 0.01
    by_hand = band * 0.005 / current
    assert first_time == pytest.approx(by_hand, rel=0.01)
    assert result.waveform("n").volts[1] == pytest.approx(0.495)


def test_stall_is_a_value_not_an_error(context):
    # A pull-up and a pull-down that are both on hold the node between the rails, where it stops for good.
    tables = context.norton("R")
    devices = [Device("n", "VSS", "VDD", tables["p"], 3), Device("n", "VDD", "VSS", tables["n"], 3)]
    stage = Stage(["n"], ["VDD", "VSS"], devices, {"n": 1e-15}, {})
    result = Engine(stage, uniform(0.01)).simulate({}, {"VDD": 0.7, "VSS": 0.0}, {"n": 0.0})
    assert 0.1 < result.final["n"] < 0.6
    assert result.waveform("n").last_crossing(0.63, True) == math.inf


@pytest.mark.xfail(strict=True, reason="the drain current of the tables holds about 0.13 pA of drain leakage to the "
                   "body and gate, which ELogic passes on to the source node, so a leakage-held node climbs to 0.85 V")
def test_leakage_held_node_stays_below_vdd(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS", "G"], [Device("VDD", "G", "n", tables["n"], 3)], {"n": 1e-15}, {})
    result = Engine(stage, uniform(0.01)).simulate({}, {"VDD": 0.7, "VSS": 0.0, "G": 0.4}, {"n": 0.0})
    assert result.final["n"] <= 0.7


def test_missing_initial_voltage_raises(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": 1e-15}, {})
    with pytest.raises(ELogicError):
        Engine(stage, uniform(0.01)).simulate({}, {"VDD": 0.7, "VSS": 0.0}, {})


def test_event_count_limit_raises(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": 1e-15}, {})
    with pytest.raises(ELogicError, match="events"):
        Engine(stage, uniform(0.01)).simulate({}, {"VDD": 0.7, "VSS": 0.0}, {"n": 0.7}, most_events=5)


# R1: the slow input at 10 mV and 5 mV states against ngspice

@pytest.mark.parametrize("step", [0.01, 0.005])
@pytest.mark.parametrize("rising", [True, False])
def test_slow_input_against_ngspice(context, step, rising):
    timer = CellTimer(context.timer("INVx1", "R").circuit, context.norton("R"), uniform(step), context.kit.header("R"))
    mine = timer.arc("A", "Y", rising, 320.0, 0.72, {})
    theirs = direct.arc_point(context.session, "INVx1_ASAP7_75t_R", "A", "Y", rising, 320.0, 0.72, {},
                              context.build / "kit" / "cells", context.cache)
    edge = mine["edge"]
    for quantity in (f"cell_{edge}", f"{edge}_transition"):
        assert unseen.error_share(mine[quantity], theirs[quantity]) <= 1, (quantity, mine[quantity], theirs[quantity])


def test_vinv_from_tables_against_ngspice(context):
    for flavour in ("R", "L", "SL"):
        swept = direct.inverter_vinv(context.session, flavour, context.build / "kit" / "cells")
        assert context.vinv(flavour) == pytest.approx(swept, abs=0.002)


# the unseen-point bound

def test_error_share_limits():
    assert unseen.error_share(105.0, 100.0) == pytest.approx(1.0)
    assert unseen.error_share(105.1, 100.0) > 1
    assert unseen.error_share(94.9, 100.0) > 1
    assert unseen.error_share(12.0, 10.0) == pytest.approx(1.0)
    assert unseen.error_share(12.1, 10.0) > 1
    assert unseen.error_share(math.inf, 10.0) == math.inf
    assert unseen.error_share(10.0, math.nan) == math.inf


# the command

def test_arc_command_prints_liberty_names():
    done = subprocess.run([sys.executable, "-m", "novolt.cli", "arc", "INVx1_ASAP7_75t_R", "A", "Y", "--edge", "rise",
                           "--slew", "20", "--load", "2.88"], capture_output=True, text=True, check=True)
    found = json.loads(done.stdout)
    assert set(found) >= {"cell_fall", "fall_transition", "vinv_delay"}
    assert 15 < found["cell_fall"] < 22


def test_arc_command_refuses_unknown_arc():
    done = subprocess.run([sys.executable, "-m", "novolt.cli", "arc", "INVx1_ASAP7_75t_R", "B", "Y", "--edge", "rise",
                           "--slew", "20", "--load", "2.88"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no arc" in done.stderr
