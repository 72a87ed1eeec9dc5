import math
from pathlib import Path

import pytest

from novolt import characterise
from novolt.correlate import unseen
from novolt.elogic import arc as arc_module
from novolt.elogic.arc import CellTimer, engine_stage
from novolt.elogic.engine import ELogicError
from novolt.netlist import stages
from novolt.spice import direct
from novolt.correlate import curve
from novolt.tables.states import graded, uniform

FOLDER = Path("build/kit/cells")


@pytest.fixture(scope="module")
def context():
    return characterise.Context("build")


def whole_cell(context, kind, flavour="R"):
    circuit = context.timer(kind, flavour).circuit
    return CellTimer(circuit, context.norton(flavour), context.states, context.kit.header(flavour),
                     rule=characterise.RULE, scheme=characterise.SCHEME, chain=False)


def within_bound(found, reference):
    for quantity in (f"cell_{reference['edge']}", f"{reference['edge']}_transition"):
        assert unseen.error_share(found[quantity], reference[quantity]) <= 1, (quantity, found[quantity], reference[quantity])


# one stage

@pytest.mark.parametrize("kind, related, side", [("INVx1", "A", {}), ("AOI21xp5", "A1", {"A2": 1, "B": 0})])
def test_a_one_stage_cell_times_the_same_as_a_chain(context, kind, related, side):
    chained = context.timer(kind, "R")
    assert len(chained.parts) == 1
    found = chained.arc(related, "Y", True, 40.0, 2.88, side)
    alone = whole_cell(context, kind).arc(related, "Y", True, 40.0, 2.88, side)
    assert found["cell_fall"] == alone["cell_fall"] and found["fall_transition"] == alone["fall_transition"]


# stages of the engine

def test_a_driving_stage_carries_the_gates_it_drives(context):
    timer = context.timer("XOR2xp5", "R")
    first = timer.parts[0]
    gated = [device for device in first.devices if device.gate == "N_M0_d" and "N_M0_d" not in (device.drain, device.source)]
    assert len(gated) == 2
    assert {"Y", "noxref_6"} <= set(first.sources)
    assert first.nodes == ["N_M0_d", "N_M5_d"]


def test_a_stage_coupled_to_a_node_outside_the_cell_is_refused(context):
    circuit = context.timer("INVx1", "R").circuit
    broken = type(circuit)(circuit.name, circuit.ports, circuit.devices, circuit.grounded,
                           {**circuit.couplings, ("NOWHERE", "Y"): 1e-16}, circuit.resistors)
    with pytest.raises(ELogicError, match="reaches NOWHERE, which is no device terminal"):
        engine_stage(broken, context.norton("R"), [device.name for device in circuit.devices], ["Y"], ["Y"])


# passes between stages

def test_bufx4_needs_more_than_one_pass_and_then_meets_ngspice(context, monkeypatch):
    # One pass alone drops the Miller charge of the output stage on N_M0_s, and Y's rise slew comes out 20% fast.
    timer = context.timer("BUFx4", "R")
    reference = direct.arc_point(context.session, "BUFx4_ASAP7_75t_R", "A", "Y", True, 20.0, 2.88, {}, FOLDER, context.cache)
    outputs = []
    simulate = timer.engines[-1].simulate

    def kept(*args, **options):
        result = simulate(*args, **options)
        outputs.append(result.waveform("Y"))
        return result

    monkeypatch.setattr(timer.engines[-1], "simulate", kept)
    found = timer.arc("A", "Y", True, 20.0, 2.88, {})
    within_bound(found, reference)
    assert timer.passes > 1 and len(outputs) == timer.passes

    trip = timer.trip
    first = outputs[0]
    slew = (first.last_crossing(trip.upper["rise"] * 0.7, True)
            - first.last_crossing(trip.lower["rise"] * 0.7, True)) / arc_module.PS / trip.derate
    assert unseen.error_share(slew, reference["rise_transition"]) > 1, (slew, reference["rise_transition"])
    assert slew < reference["rise_transition"]


def test_passes_that_meet_an_older_pass_once_go_on(context):
    """BUFx4_L at 240 ps and 0.045 fF meets pass 4 at pass 6 by chance, where it stood 9.5 ps late against ngspice,
    and settles on the pass before at pass 13."""
    timer = context.timer("BUFx4", "L")
    reference = direct.arc_point(context.session, "BUFx4_ASAP7_75t_L", "A", "Y", True, 240.0, 0.045, {}, FOLDER,
                                 context.cache)
    found = timer.arc("A", "Y", True, 240.0, 0.045, {})
    within_bound(found, reference)
    assert timer.passes > 6


@pytest.mark.parametrize("crossings, passes", [
    ([10.0, 20.0, 10.0, 15.0, 14.0, 14.1], 6),
    ([10.0, 20.0, 10.0, 20.0, 10.0], 4),
    ([10.0, 10.3, 10.0, 10.3], 4),
    ([10.0, 10.1], 2),
])
def test_only_a_steady_alternation_or_the_pass_before_ends_the_passes(context, monkeypatch, crossings, passes):
    """A chance meeting with an older pass goes on, two passes in a row back at the pass two before end it, and so
    does a pass within 0.2 ps of the one before."""
    timer = context.timer("BUFx4", "R")
    boundary = [node for part in timer.parts for node in part.nodes
                if any(node in other.sources for other in timer.parts)]
    found = iter([value * arc_module.PS for value in crossings for _ in boundary])
    monkeypatch.setattr(arc_module, "_crossings", lambda waveform, end, vdd: [next(found)] * 3)
    timer.arc("A", "Y", True, 20.0, 2.88, {})
    assert timer.passes == passes


def test_xor_settles_in_two_passes_where_it_can(context, monkeypatch):
    monkeypatch.setattr(arc_module, "MOST_PASSES", 2)
    found = context.timer("XOR2xp5", "R").arc("B", "Y", False, 320.0, 46.08, {"A": 1})
    assert found["edge"] == "rise" and math.isfinite(found["cell_rise"]) and math.isfinite(found["rise_transition"])


def test_a_stage_that_feeds_no_stage_that_ran_runs_once(context, engine_calls):
    # finding K5: with the ramp on CON only the SN stage runs, and a second pass would repeat it
    timer = context.timer("FAx1", "R")
    calls = engine_calls("simulate")
    found = timer.arc("CON", "SN", True, 20.0, 2.88, {"A": 0, "B": 1, "CI": 0})
    assert found["edge"] == "fall"
    assert calls == [timer.engines[1]] and timer.passes == 1


def test_xor_arc_through_its_inner_stage_meets_ngspice(context):
    timer = context.timer("XOR2xp5", "R")
    reference = direct.arc_point(context.session, "XOR2xp5_ASAP7_75t_R", "A", "Y", True, 20.0, 2.88, {"B": 1}, FOLDER, context.cache)
    found = timer.arc("A", "Y", True, 20.0, 2.88, {"B": 1})
    assert found["edge"] == reference["edge"] == "fall"
    within_bound(found, reference)


# FAx1 and CON

def test_sum_waits_for_con_and_meets_ngspice(context):
    # CI rising with A high and B low turns CON low, and SN rises only once CON has fallen.
    timer = context.timer("FAx1", "R")
    reference = direct.arc_point(context.session, "FAx1_ASAP7_75t_R", "CI", "SN", True, 20.0, 2.88, {"A": 1, "B": 0}, FOLDER, context.cache)
    found = timer.arc("CI", "SN", True, 20.0, 2.88, {"A": 1, "B": 0})
    assert found["edge"] == reference["edge"] == "rise"
    within_bound(found, reference)


def test_con_to_sn_stage_arc_against_the_stage_in_ngspice(context):
    timer = context.timer("FAx1", "R")
    first, _ = timer.stages
    side = {"A": 0, "B": 1, "CI": 0}
    reference = direct.driven_arc_point(context.session, "FAx1_ASAP7_75t_R", "CON", "SN", True, 20.0, 2.88, side, FOLDER,
                                        first.devices, context.cache)
    found = timer.arc("CON", "SN", True, 20.0, 2.88, side)
    assert found["edge"] == reference["edge"] == "fall"
    within_bound(found, reference)


def test_the_bench_loads_only_the_measured_output(context):
    bench = direct.arc_bench(context.kit, "FAx1_ASAP7_75t_R", "CI", "SN", True, 20.0, 2.88, {"A": 1, "B": 0}, FOLDER)
    assert "cload_sn sn 0" in bench.deck and "cload_con" not in bench.deck


def test_the_con_stage_bench_refuses_a_device_the_cell_lacks(context):
    with pytest.raises(direct.DirectError, match="no device N99"):
        direct.driven_arc_point(context.session, "FAx1_ASAP7_75t_R", "CON", "SN", True, 20.0, 2.88,
                                {"A": 0, "B": 1, "CI": 0}, FOLDER, ("M0", "M99"), context.cache)


def test_sum_stage_rests_with_con_held_against_its_cell(context):
    # A floating stack pair (N_M5_d and N_M6_d) once swung 20 mV either side of its rest in the Newton solve.
    timer = context.timer("FAx1", "R")
    found = timer.rest({"A": 1, "B": 0, "CI": 0}, {"CON": 0})
    engine, part = timer.engines[1], timer.parts[1]
    volts = [0.0] * len(engine.names)
    for name, value in {"VDD": 0.7, "VSS": 0.0, "A": 0.7, "B": 0.0, "CI": 0.0, **found}.items():
        if name in engine.index:
            volts[engine.index[name]] = value
    assert found["CON"] == 0.0
    assert all(abs(engine.kirchhoff(engine.index[node], volts)) < 1e-9 for node in part.nodes)


def test_a_run_that_watches_the_output_stops_once_it_has_switched(context):
    timer = context.timer("FAx1", "R")
    engine, part = timer.engines[1], timer.parts[1]
    side = {"A": 1, "B": 0}
    initial = timer.rest({**side, "CI": 1})
    trip = timer.trip
    falling = arc_module.Waveform.ramp(5e-12 * trip.derate, False, 15e-12, 0.7, trip.lower["fall"], trip.upper["fall"])
    rising = arc_module.Waveform.ramp(30e-12 * trip.derate, True, 35e-12, 0.7, trip.lower["rise"], trip.upper["rise"])
    inputs = {"A": arc_module.Waveform([0.0], [0.7]), "B": arc_module.Waveform([0.0], [0.0]), "CI": falling, "CON": rising}
    start = {node: initial[node] for node in part.nodes}
    full = engine.simulate(inputs, timer.supplies, start)
    short = engine.simulate(inputs, timer.supplies, start, until={"SN": 0.0})
    assert short.events < full.events / 5
    for level in (0.07, 0.35, 0.63):
        assert short.waveform("SN").last_crossing(level, False) == full.waveform("SN").last_crossing(level, False)
    assert short.final["SN"] == full.final["SN"] == 0.0


@pytest.mark.parametrize("load", [0.72, 1.44, 2.88])
def test_an_output_back_at_its_rail_after_a_dip_is_not_taken_as_switched(context, load):
    # NOR2xp33_R with A falling at 5 ps dips Y below 0 V by coupling, and at 10 mV states Y enters its 0 V state
    # again after the ramp ends and long before its 50% crossing.
    circuit = context.timer("NOR2xp33", "R").circuit
    timer = CellTimer(circuit, context.norton("R"), uniform(0.01), context.kit.header("R"), rule=characterise.RULE,
                      scheme=characterise.SCHEME)
    reference = direct.arc_point(context.session, "NOR2xp33_ASAP7_75t_R", "A", "Y", False, 5.0, load, {"B": 0}, FOLDER, context.cache)
    found = timer.arc("A", "Y", False, 5.0, load, {"B": 0})
    assert found["edge"] == reference["edge"] == "rise" and found["output_end"] == 0.7
    within_bound(found, reference)


def test_a_floating_node_at_half_vdd_still_finds_its_rest(context):
    # With A1 and A2 low the stack node of AOI21xp5_SL floats, and from half VDD at the graded 15-state set the
    # Newton solve points it the wrong way, so the rest settles to the last event first.
    circuit = context.timer("AOI21xp5", "SL").circuit
    timer = CellTimer(circuit, context.norton("SL"), graded(15, curve.CENTRE, curve.RATIO), context.kit.header("SL"),
                      rule=characterise.RULE, scheme=characterise.SCHEME)
    found = timer.rest({"A1": 0, "A2": 0, "B": 1})
    assert found["Y"] < 0.01
