import dataclasses
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from novolt import characterise
from novolt.correlate import unseen
from novolt.elogic.arc import CellTimer
from novolt.elogic.engine import RULES, SCHEMES, Device, ELogicError, Engine, Stage
from novolt.elogic.waveform import Waveform, WaveformError
from novolt.kit import DEVICE_MODELS
from novolt.spice import direct
from novolt.spice.session import header
from novolt.tables.norton import NortonTable, TableError
from novolt.tables.states import uniform

RULE, SCHEME = characterise.RULE, characterise.SCHEME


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


def test_events_of_a_long_swing_and_of_a_turn_on_a_middle():
    states = uniform(0.005)
    zero = int(np.argmin(abs(states)))
    start, events = Waveform([0.0, 1.0, 2.0], [0.0, 0.7, 0.0]).events(states)
    assert start == zero and len(events) == 280
    assert events[0][0] == pytest.approx(0.0025 / 0.7, rel=1e-12, abs=0)
    assert events[-1][0] == pytest.approx(1.0 + 0.6975 / 0.7, rel=1e-12, abs=0)
    assert [level for _, level in events] == [*range(zero + 1, zero + 141), *range(zero + 139, zero - 1, -1)]

    # up to a middle exactly and back: the state is entered there and left again
    _, events = Waveform([0.0, 1.0, 2.0], [0.0, 0.0025, 0.0]).events(states)
    assert [level for _, level in events] == [zero + 1, zero]
    assert [time for time, _ in events] == pytest.approx([1.0, 1.0], rel=1e-12, abs=0)


def test_ramp_thresholds():
    ramp = Waveform.ramp(80e-12, True, 100e-12, 0.7)
    assert ramp.crossings(0.07, True)[0] == pytest.approx(60e-12, rel=1e-9, abs=0)
    assert ramp.crossings(0.63, True)[0] == pytest.approx(140e-12, rel=1e-9, abs=0)
    with pytest.raises(WaveformError):
        Waveform.ramp(0.0, True, 1e-10, 0.7)
    with pytest.raises(WaveformError):
        Waveform([0.0, 1.0], [0.0, float("nan")])


# one step by hand

@pytest.mark.parametrize("rule", RULES)
def test_first_step_matches_hand_calculation(context, rule):
    tables = context.norton("R")
    farads = 100e-15
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": farads}, {})
    engine = Engine(stage, uniform(0.01), rule=rule, scheme=SCHEME)
    result = engine.simulate({}, {"VDD": 0.7, "VSS": 0.0}, {"n": 0.5})
    first_time = result.waveform("n").times[1]

    # the same step by hand
    current = 3 * tables["n"].current(0.7, 0.5)
    charge = [farads * volts + 3 * tables["n"].charges(0.7, volts)[1] for volts in (0.495, 0.505)]
    band = (charge[1] - charge[0]) / 0.01
    by_hand = band * 0.005 / current
    assert first_time == pytest.approx(by_hand, rel=0.01, abs=0)
    assert result.waveform("n").volts[1] == pytest.approx(0.495)


# devices with one free terminal

def first_fall_time(tables, farads, extra, nfin=3, start=0.5):
    """The first step of a node pulled down by a 3-fin R nmos, with extra devices on it, by the engine."""
    devices = [Device("n", "VDD", "VSS", tables["n"], nfin), *extra]
    stage = Stage(["n"], ["VDD", "VSS"], devices, {"n": farads}, {})
    result = Engine(stage, uniform(0.01), rule=RULE, scheme=SCHEME).simulate({}, {"VDD": 0.7, "VSS": 0.0}, {"n": start})
    assert result.final["n"] == pytest.approx(0.0)
    return result.waveform("n").times[1]


def step_by_hand(tables, charge):
    """The exponential step from 0.5 V to the 0.495 V edge, with the pull-down's Norton pair at 0.5 V. The node
    starts where its charge at 0.5 V lies on the straight line through the band's edges."""
    band = (charge(0.505) - charge(0.495)) / 0.01
    position = 0.495 + (charge(0.5) - charge(0.495)) / band
    conductance, current = tables["n"].norton(0.7, 0.5, 3)
    flow = -(conductance * 0.5 + current)
    return step_by_rule("exponential", band, position, 0.495, flow, conductance, 0.5)


def test_gate_is_the_only_free_terminal(context):
    # The gate of a following stage: drain and source are held, so the device adds gate charge and no current.
    tables = context.norton("R")
    farads = 1e-15
    load = Device("VDD", "n", "VSS", tables["n"], 2)
    found = first_fall_time(tables, farads, [load])
    alone = first_fall_time(tables, farads, [])

    def charge(volts):
        return farads * volts + 3 * tables["n"].charges(0.7, volts)[1] + 2 * tables["n"].charges(volts, 0.7)[0]

    by_hand = step_by_hand(tables, charge)
    print(f"with the gate load {found * 1e12:.4f} ps, by hand {by_hand * 1e12:.4f} ps, without it {alone * 1e12:.4f} ps")
    assert found == pytest.approx(by_hand, rel=1e-6, abs=0)
    assert found > 1.05 * alone


def test_drain_is_the_source(context):
    # A device whose drain is its source carries no channel current, and its drain and source charges both land
    # on that node.
    tables = context.norton("R")
    farads = 1e-15
    shorted = Device("n", "VDD", "n", tables["n"], 6)
    found = first_fall_time(tables, farads, [shorted])
    alone = first_fall_time(tables, farads, [])

    def charge(volts):
        _, qd, qs = tables["n"].charges(0.7 - volts, 0.0)
        return farads * volts + 3 * tables["n"].charges(0.7, volts)[1] + 6 * (qd + qs)

    by_hand = step_by_hand(tables, charge)
    print(f"with the shorted device {found * 1e12:.4f} ps, by hand {by_hand * 1e12:.4f} ps, without it "
          f"{alone * 1e12:.4f} ps")
    assert found == pytest.approx(by_hand, rel=1e-6, abs=0)
    assert found > 1.05 * alone

    # no channel current, and no conductance
    engine = Engine(Stage(["n"], ["VDD"], [shorted], {"n": farads}, {}), uniform(0.01), rule=RULE, scheme=SCHEME)
    assert engine.norton(0, [0.3, 0.7]) == (0.0, 0.0)
    assert engine.kirchhoff(0, [0.3, 0.7]) == 0.0


def pull_down(tables, farads):
    """Charge of a node pulled down by a 3-fin R nmos, as a function of the node and gate volts."""
    return lambda volts, gate: farads * volts + 3 * tables["n"].charges(gate, volts)[1]


def step_by_rule(rule, capacitance, position, edge, flow, conductance, state):
    """Time from position to edge in the band of state, with the Norton pair of that state."""
    present = flow - conductance * (position - state)
    if rule == "first-order":
        return capacitance * (edge - position) / present
    resting = state + flow / conductance
    return capacitance / conductance * math.log((resting - position) / (resting - edge))


def test_near_rail_step_by_rule(context):
    tables = context.norton("R")
    farads = 100e-15
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": farads}, {})
    found = {rule: Engine(stage, uniform(0.01), rule=rule, scheme=SCHEME).simulate({}, {"VDD": 0.7, "VSS": 0.0}, {"n": 0.02})
             for rule in RULES}

    # the first step by hand
    charge = pull_down(tables, farads)
    band = (charge(0.025, 0.7) - charge(0.015, 0.7)) / 0.01
    conductance, current = tables["n"].norton(0.7, 0.02, 3)
    flow = -(conductance * 0.02 + current)
    by_hand = {rule: step_by_rule(rule, band, 0.02, 0.015, flow, conductance, 0.02) for rule in RULES}
    assert by_hand["first-order"] * 1e12 == pytest.approx(49.09, abs=0.01)
    assert by_hand["exponential"] * 1e12 == pytest.approx(56.38, abs=0.01)
    for rule in RULES:
        assert found[rule].waveform("n").times[1] == pytest.approx(by_hand[rule], rel=1e-4, abs=0), rule
        assert found[rule].waveform("n").volts[1] == pytest.approx(0.015)


def test_fanout_adjustment_keeps_charge_by_rule(context):
    # The gate steps from 0.71 to 0.70 V at 1 ps, which starts the run, and to 0.69 V at 20 ps, while the node
    # is still on its way from 20 mV to the band edge at 15 mV.
    tables = context.norton("R")
    farads = 100e-15
    stage = Stage(["n"], ["VSS", "G"], [Device("n", "G", "VSS", tables["n"], 3)], {"n": farads}, {})
    gate = Waveform([0.0, 2e-12, 10e-12, 30e-12], [0.71, 0.70, 0.70, 0.69])
    charge = pull_down(tables, farads)

    def by_hand(before, after):
        # charge delivered before 20 ps
        band = (charge(0.025, 0.70) - charge(0.015, 0.70)) / 0.01
        position = 0.015 + (charge(0.02, 0.71) - charge(0.015, 0.70)) / band
        conductance, current = tables["n"].norton(0.70, 0.02, 3)
        flow = -(conductance * 0.02 + current)
        if before == "first-order":
            position += (flow - conductance * (position - 0.02)) * 19e-12 / band
        else:
            resting = 0.02 + flow / conductance
            position = resting + (position - resting) * math.exp(-conductance * 19e-12 / band)
        delivered = charge(0.015, 0.70) + band * (position - 0.015)

        # charge kept after 20 ps
        band = (charge(0.025, 0.69) - charge(0.015, 0.69)) / 0.01
        position = 0.015 + (delivered - charge(0.015, 0.69)) / band
        conductance, current = tables["n"].norton(0.69, 0.02, 3)
        flow = -(conductance * 0.02 + current)
        return 20e-12 + step_by_rule(after, band, position, 0.015, flow, conductance, 0.02)

    for rule, other in (RULES, RULES[::-1]):
        result = Engine(stage, uniform(0.01), rule=rule, scheme=SCHEME).simulate({"G": gate}, {"VSS": 0.0}, {"n": 0.02})
        found = float(result.waveform("n").times[1])
        print(f"{rule}: {found * 1e12:.4f} ps, by hand {by_hand(rule, rule) * 1e12:.4f} ps, "
              f"{by_hand(other, rule) * 1e12:.4f} ps with the charge of the other rule")
        assert found == pytest.approx(by_hand(rule, rule), rel=1e-4, abs=0)
        assert abs(found / by_hand(other, rule) - 1) > 1e-2


def test_unknown_rule_or_scheme_raises(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": 1e-15}, {})
    with pytest.raises(ELogicError, match="step rule"):
        Engine(stage, uniform(0.01), rule="second-order", scheme=SCHEME)
    with pytest.raises(ELogicError, match="scheme"):
        Engine(stage, uniform(0.01), rule=RULE, scheme="elogic3")
    with pytest.raises(TypeError):
        Engine(stage, uniform(0.01))
    with pytest.raises(TypeError):
        Engine(stage, uniform(0.01), rule=RULE)


# G_N against the current slope

def single_device(tables, polarity, terminals, nfin, model="small-signal"):
    """A stage whose one free node Y sits on one device, with the other terminals held."""
    table = tables[polarity] if model == "small-signal" else NortonTable(tables[polarity].table, model)
    drain, gate, source = terminals
    held = sorted({drain, gate, source} - {"Y"})
    return Engine(Stage(["Y"], held, [Device(drain, gate, source, table, nfin)], {}, {}), uniform(0.01), rule=RULE, scheme=SCHEME)


# The nmos source case is AOI21xp5 M2 with B high, whose netlist source is Y.
NODE_CASES = {
    "nmos source": ("n", ("VSS", "B", "Y"), 2, {"Y": 0.5, "VSS": 0.0, "B": 0.7}),
    "nmos drain": ("n", ("Y", "A", "VSS"), 3, {"Y": 0.3, "VSS": 0.0, "A": 0.7}),
    "pmos source": ("p", ("VDD", "B", "Y"), 3, {"Y": 0.2, "VDD": 0.7, "B": 0.0}),
}


def slope_of_current(engine, volts, step=0.001):
    """Minus the slope of the table current into Y against its own volts, every other node held."""
    above, below = list(volts), list(volts)
    above[0] += step
    below[0] -= step
    return -(engine.kirchhoff(0, above) - engine.kirchhoff(0, below)) / (2 * step)


@pytest.mark.parametrize("case", NODE_CASES)
def test_conductance_against_slope_of_table_current(context, case):
    polarity, terminals, nfin, where = NODE_CASES[case]
    engine = single_device(context.norton("R"), polarity, terminals, nfin)
    volts = [where[name] for name in engine.names]
    conductance, current = engine.norton(0, volts)
    slope = slope_of_current(engine, volts)
    print(f"{case}: G_N {conductance * 1e6:.3f} uS, slope of the table current {slope * 1e6:.3f} uS")
    assert conductance == pytest.approx(slope, rel=1e-3, abs=0)
    assert current - volts[0] * conductance == pytest.approx(engine.kirchhoff(0, volts), rel=1e-9, abs=0)


def test_source_conductance_against_ngspice(context):
    polarity, terminals, nfin, where = NODE_CASES["nmos source"]
    engine = single_device(context.norton("R"), polarity, terminals, nfin)
    conductance = engine.norton(0, [where[name] for name in engine.names])[0]
    deck = header(context.kit) + (
        f"vy y 0 0.5\nvb b 0 0.7\nn1 0 b y 0 nmos_{DEVICE_MODELS['R']} l=2e-08 nfin={nfin}\n")
    # The current that the device drives into y is the current that vy sinks.
    into = [float(context.session.run(deck, [f"alter vy {volts}", "op"], ["i(vy)"])["i(vy)"][0])
            for volts in (0.4975, 0.5025)]
    slope = -(into[1] - into[0]) / 0.005
    print(f"G_N {conductance * 1e6:.3f} uS, ngspice {slope * 1e6:.3f} uS")
    assert conductance == pytest.approx(slope, rel=0.01, abs=0)


@pytest.mark.parametrize("case", ["nmos source", "nmos drain"])
def test_models_differ_at_saturated_point(context, case):
    polarity, terminals, nfin, where = NODE_CASES[case]
    where = {**where, "Y": 0.5}
    tables = context.norton("R")
    small_signal = single_device(tables, polarity, terminals, nfin)
    origin = single_device(tables, polarity, terminals, nfin, "origin")
    volts = [where[name] for name in origin.names]
    drain, gate, source = (volts[origin.index[name]] for name in terminals)
    chord = tables[polarity].current(gate - source, drain - source, nfin) / (drain - source)
    found = {name: engine.norton(0, volts) for name, engine in (("small-signal", small_signal), ("origin", origin))}
    print(f"{case}: G_N {found['small-signal'][0] * 1e6:.3f} uS small-signal, {found['origin'][0] * 1e6:.3f} uS origin")
    assert found["origin"][0] == pytest.approx(chord, rel=1e-12, abs=0)
    assert found["small-signal"][0] == pytest.approx(slope_of_current(small_signal, volts), rel=1e-3, abs=0)
    assert found["origin"][0] > 2 * found["small-signal"][0]
    for conductance, current in found.values():
        assert current - 0.5 * conductance == pytest.approx(small_signal.kirchhoff(0, volts), rel=1e-6, abs=0)


def test_stall_is_a_value_not_an_error(context):
    # A pull-up and a pull-down that are both on hold the node between the rails, where it stops for good.
    tables = context.norton("R")
    devices = [Device("n", "VSS", "VDD", tables["p"], 3), Device("n", "VDD", "VSS", tables["n"], 3)]
    stage = Stage(["n"], ["VDD", "VSS"], devices, {"n": 1e-15}, {})
    result = Engine(stage, uniform(0.01), rule=RULE, scheme=SCHEME).simulate({}, {"VDD": 0.7, "VSS": 0.0}, {"n": 0.0})
    assert 0.1 < result.final["n"] < 0.6
    assert result.waveform("n").last_crossing(0.63, True) == math.inf


@pytest.mark.xfail(strict=True, reason="the drain current of the tables holds about 0.13 pA of drain leakage to the "
                   "body and gate, which ELogic passes on to the source node, so a leakage-held node climbs to 0.85 V")
def test_leakage_held_node_stays_below_vdd(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS", "G"], [Device("VDD", "G", "n", tables["n"], 3)], {"n": 1e-15}, {})
    result = Engine(stage, uniform(0.01), rule=RULE, scheme=SCHEME).simulate({}, {"VDD": 0.7, "VSS": 0.0, "G": 0.4}, {"n": 0.0})
    assert result.final["n"] <= 0.7


def test_missing_initial_voltage_raises(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": 1e-15}, {})
    with pytest.raises(ELogicError):
        Engine(stage, uniform(0.01), rule=RULE, scheme=SCHEME).simulate({}, {"VDD": 0.7, "VSS": 0.0}, {})


def test_source_without_waveform_or_supply_raises(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": 1e-15}, {})
    with pytest.raises(ELogicError, match="neither a waveform nor a supply"):
        Engine(stage, uniform(0.01), rule=RULE, scheme=SCHEME).simulate({}, {"VDD": 0.7}, {"n": 0.5})


def test_lookup_outside_the_tables_raises_from_the_run(context):
    # A 1.5 V gate puts Vgs past the 1 V edge of the sweep on the first step.
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": 1e-15}, {})
    with pytest.raises(TableError, match="outside the swept"):
        Engine(stage, uniform(0.01), rule=RULE, scheme=SCHEME).simulate({}, {"VDD": 1.5, "VSS": 0.0}, {"n": 0.5})


def test_charge_that_falls_with_voltage_raises(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": -1e-15}, {})
    with pytest.raises(ELogicError, match="does not rise with its voltage at 0.500 V"):
        Engine(stage, uniform(0.01), rule=RULE, scheme=SCHEME).simulate({}, {"VDD": 0.7, "VSS": 0.0}, {"n": 0.5})


def test_node_equations_refuse_a_node_outside_the_stage(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": 1e-15}, {})
    engine = Engine(stage, uniform(0.01), rule=RULE, scheme=SCHEME)
    assert engine.norton(2, [0.3, 0.7, 0.0])[0] > 0
    with pytest.raises(ELogicError, match="not one of the 3"):
        engine.norton(3, [0.3, 0.7, 0.0])
    with pytest.raises(ELogicError, match="node volts"):
        engine.charge(0, [0.3, 0.7], 0.3, 1e-15)


def test_event_count_limit_raises(context):
    tables = context.norton("R")
    stage = Stage(["n"], ["VDD", "VSS"], [Device("n", "VDD", "VSS", tables["n"], 3)], {"n": 1e-15}, {})
    with pytest.raises(ELogicError, match="events"):
        Engine(stage, uniform(0.01), rule=RULE, scheme=SCHEME).simulate({}, {"VDD": 0.7, "VSS": 0.0}, {"n": 0.7}, most_events=5)


# first-order rule on stacks

@pytest.mark.parametrize("scheme", SCHEMES)
@pytest.mark.parametrize("kind, related, side", [("NAND2xp5", "A", {"B": 1}), ("AOI21xp5", "A2", {"A1": 1, "B": 0})])
@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("slew, load", [(20.0, 2.88), (320.0, 0.72)])
def test_first_order_settles_on_stacks(context, scheme, kind, related, side, rising, slew, load):
    # The case of the repairs issue, the first-order step on a stack node at 10 mV, settles under both schemes.
    circuit = context.timer(kind, "R").circuit
    timer = CellTimer(circuit, context.norton("R"), uniform(0.01), context.kit.header("R"), rule="first-order", scheme=scheme)
    found = timer.arc(related, "Y", rising, slew, load, side)
    edge = found["edge"]
    print(f"{kind} {related} {'rise' if rising else 'fall'}: cell_{edge} {found[f'cell_{edge}']:.2f} ps, "
          f"{edge}_transition {found[f'{edge}_transition']:.2f} ps, {found['events']} events")
    assert math.isfinite(found[f"cell_{edge}"]) and math.isfinite(found[f"{edge}_transition"])
    assert found["output_end"] == pytest.approx(0.0 if rising else 0.7, abs=0.0101)
    # Without the stop at the equilibrium these runs passed 200000 events.
    assert found["events"] < 2000


# trip points of the header

def test_slew_derate_stretches_the_ramp_and_scales_the_transition(context):
    header = context.kit.header("R")
    halved = dataclasses.replace(header, attributes={**header.attributes, "slew_derate_from_library": "0.5"})
    circuit = context.timer("INVx1", "R").circuit
    plain, derated = (CellTimer(circuit, context.norton("R"), uniform(0.01), facts, rule=RULE, scheme=SCHEME) for facts in (header, halved))

    # Liberty slew 40 ps at derate 0.5 is the same ramp as 20 ps at derate 1.
    same = plain.arc("A", "Y", True, 20.0, 2.88, {})
    found = derated.arc("A", "Y", True, 40.0, 2.88, {})
    assert found["cell_fall"] == pytest.approx(same["cell_fall"], abs=1e-9)
    assert found["fall_transition"] == pytest.approx(2 * same["fall_transition"], abs=1e-9)


# R1 slow input against ngspice

@pytest.mark.parametrize("step", [0.01, 0.005])
@pytest.mark.parametrize("rising", [True, False])
def test_slow_input_against_ngspice(context, step, rising):
    timer = CellTimer(context.timer("INVx1", "R").circuit, context.norton("R"), uniform(step), context.kit.header("R"),
                      rule=RULE, scheme=SCHEME)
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


def test_arc_command_takes_a_rule():
    command = [sys.executable, "-m", "novolt.cli", "arc", "INVx1_ASAP7_75t_R", "A", "Y", "--edge", "rise",
               "--slew", "20", "--load", "2.88"]
    found = {}
    for rule in (None, *RULES):
        done = subprocess.run(command + (["--rule", rule] if rule else []), capture_output=True, text=True, check=True)
        found[rule] = json.loads(done.stdout)
    assert found[None]["rule"] == RULE
    assert found[None]["cell_fall"] == found[RULE]["cell_fall"]
    assert found["first-order"]["rule"] == "first-order"
    assert found["first-order"]["cell_fall"] != found["exponential"]["cell_fall"]
    done = subprocess.run(command + ["--rule", "second-order"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "invalid choice" in done.stderr


def test_arc_command_takes_a_scheme_and_counts_elogic2_calls():
    command = [sys.executable, "-m", "novolt.cli", "arc", "AOI21xp5_ASAP7_75t_L", "A2", "Y", "--edge", "fall",
               "--slew", "291", "--load", "0.907", "--when", "A1 & !B", "--step", "10"]
    found = {}
    for scheme in (None, *SCHEMES):
        done = subprocess.run(command + (["--scheme", scheme] if scheme else []), capture_output=True, text=True,
                              check=True)
        found[scheme] = json.loads(done.stdout)
    assert found[None]["scheme"] == SCHEME
    assert found[None]["cell_rise"] == found[SCHEME]["cell_rise"]
    assert found["elogic1"]["elogic2_calls"] == 0
    assert found["mixed"]["elogic2_calls"] > 0
    assert found["elogic1"]["rise_transition"] != found["mixed"]["rise_transition"]
    done = subprocess.run(command + ["--scheme", "elogic2"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "invalid choice" in done.stderr


def test_arc_command_with_an_empty_home():
    # CI runs with an empty HOME, and the compiled kernel must still load or build its cache.
    done = subprocess.run([sys.executable, "-m", "novolt.cli", "arc", "INVx1_ASAP7_75t_R", "A", "Y", "--edge", "rise",
                           "--slew", "20", "--load", "2.88"], capture_output=True, text=True, check=True,
                          env={**os.environ, "HOME": ""})
    assert 15 < json.loads(done.stdout)["cell_fall"] < 22


def test_arc_command_refuses_unknown_arc():
    done = subprocess.run([sys.executable, "-m", "novolt.cli", "arc", "INVx1_ASAP7_75t_R", "B", "Y", "--edge", "rise",
                           "--slew", "20", "--load", "2.88"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "no arc" in done.stderr
