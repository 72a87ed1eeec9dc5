import math

import pytest

from novolt.correlate import steps_check
from novolt.correlate.steps_check import StepCheckError
from novolt.kit import Kit
from novolt.netlist import logic
from novolt.netlist.reader import read_cell
from novolt.spice import direct
from novolt.spice.direct import DirectError
from novolt.spice.session import Session

POINT = ("INVx1", "R", "A", "Y", 0, True, 20.0, 2.88)


# bound

@pytest.mark.parametrize("found, reference, inside", [
    (100.199, 100.0, True),
    (100.201, 100.0, False),
    (99.801, 100.0, True),
    (99.799, 100.0, False),
    (10.049, 10.0, True),
    (10.051, 10.0, False),
    (9.951, 10.0, True),
    (9.949, 10.0, False),
])
def test_bound_is_the_larger_of_a_fifth_of_a_percent_and_five_hundredths_of_a_picosecond(found, reference, inside):
    assert (steps_check.error_share(found, reference) <= 1) == inside


@pytest.mark.parametrize("found, reference", [
    (None, 10.0), (10.0, None), (math.nan, 10.0), (10.0, math.inf), ("10.0", 10.0), (True, 1.0),
])
def test_a_missing_or_garbled_figure_misses(found, reference):
    assert steps_check.error_share(found, reference) == math.inf


def test_a_run_without_a_figure_misses():
    rows = steps_check.compare("any", POINT, {"delay": 20.0}, {"delay": 20.0, "transition": 30.0})
    summary = steps_check.summarise("any", rows, 1.0)
    assert summary["misses"] == 1
    assert summary["worst"]["quantity"] == "transition"
    rows = steps_check.compare("any", POINT, {"error": "singular matrix", "seconds": math.nan}, {"delay": 20.0})
    assert all(row["share"] == math.inf for row in rows)


# worst and cheapest

def test_worst_takes_the_larger_share_in_either_order():
    small, large = {"share": 0.4}, {"share": 0.9}
    assert steps_check.worst([small, large]) is large
    assert steps_check.worst([large, small]) is large
    with pytest.raises(StepCheckError, match="no figures"):
        steps_check.worst([])


def summary(label, share, seconds):
    return {"control": label, "worst": {"share": share}, "seconds": seconds}


def test_cheapest_takes_the_least_time_within_the_bound_in_either_order():
    quick, slow = summary("quick", 0.9, 10.0), summary("slow", 0.2, 20.0)
    assert steps_check.cheapest([quick, slow]) is quick
    assert steps_check.cheapest([slow, quick]) is quick
    missing = summary("quicker, just past the bound", 1.001, 5.0)
    assert steps_check.cheapest([missing, slow]) is slow
    assert steps_check.cheapest([slow, missing]) is slow
    with pytest.raises(StepCheckError, match="no step control"):
        steps_check.cheapest([missing])


# step control

@pytest.mark.parametrize("arguments, message", [
    ({"most_ps": 0.0}, "most_ps"),
    ({"per_slew": -50.0}, "per_slew"),
    ({"most_ps": "1"}, "most_ps"),
    ({"trtol": math.nan}, "trtol"),
    ({"reltol": None}, "reltol"),
    ({"ramp_only": True}, "needs a ramp limit"),
    ({"per_tau": True}, "per_tau"),
])
def test_a_garbled_step_control_is_refused(arguments, message):
    with pytest.raises(DirectError, match=message):
        direct.StepControl(**arguments)


def test_step_limits_take_the_smallest_that_applies():
    # slew 40 ps, R C 30 ps, stop 500 ps
    assert direct.StepControl(most_ps=1.0, per_slew=50.0).limits_ps(40.0, 30.0, 500.0) == (None, pytest.approx(0.8))
    assert direct.StepControl(most_ps=0.5, per_slew=50.0).limits_ps(40.0, 30.0, 500.0) == (None, 0.5)
    assert direct.StepControl(per_tau=100.0).limits_ps(40.0, 30.0, 500.0) == (None, pytest.approx(0.3))
    assert direct.StepControl(most_ps=1.0, per_tau=100.0).limits_ps(40.0, 300.0, 500.0) == (None, 1.0)
    ramp = direct.StepControl(most_ps=1.0, per_slew=50.0, ramp_only=True)
    assert ramp.limits_ps(40.0, 30.0, 500.0) == (pytest.approx(0.8), 500.0)
    assert direct.StepControl(per_slew=50.0, ramp_only=True, per_tau=100.0).limits_ps(40.0, 30.0, 500.0) == (
        pytest.approx(0.8), pytest.approx(0.3))
    assert direct.StepControl().limits_ps(40.0, 30.0, 500.0) == (None, 500.0)


def test_ramp_corners_lie_on_the_ramp_at_most_the_limit_apart():
    points = direct.ramp(40.0, True, 100.0, 0.7)
    corners = direct._ramp_corners(points, 0.8)
    assert corners[:2] == points[:2] and corners[-1] == points[-1]
    times = [time for time, _ in corners[1:]]
    assert max(later - earlier for earlier, later in zip(times, times[1:])) <= 0.8
    (_, _), (start, low), (end, high) = points
    for time, volts in corners[1:]:
        assert volts == pytest.approx(low + (high - low) * (time - start) / (end - start), abs=1e-12)
    assert direct._ramp_corners(points, None) == list(points)


# arcs of the sample

def test_the_stage_arc_from_con_takes_its_driving_devices_and_edge():
    kit = Kit()
    circuit = read_cell(kit.netlist("R"), "FAx1_ASAP7_75t_R")
    side, removed, rising = steps_check.side_state(circuit, "CON", "SN", 0)
    assert set(side) == {"A", "B", "CI"}
    assert removed and rising is True
    with pytest.raises(logic.ArcError, match="3 side states, not a state 3"):
        steps_check.side_state(read_cell(kit.netlist("R"), "AOI21xp5_ASAP7_75t_R"), "B", "Y", 3)


def test_a_stage_arc_with_the_wrong_input_edge_is_refused(tmp_path):
    point = ("FAx1", "R", "CON", "SN", 2, True, 20.0, 2.88)
    with pytest.raises(StepCheckError, match="takes a falling input"):
        steps_check.measure(Session(tmp_path / "spice"), point, direct.ARC_STEPS, tmp_path / "kit")


def test_every_sample_point_names_an_arc_of_its_cell():
    kit = Kit()
    for kind, flavour, related, pin, index, rising, _, _ in steps_check.POINTS:
        circuit = read_cell(kit.netlist(flavour), f"{kind}_ASAP7_75t_{flavour}")
        _, _, edge = steps_check.side_state(circuit, related, pin, index)
        assert edge is None or edge == rising


# one point against a fine run

def test_the_arc_runs_meet_the_bound_where_the_earlier_cap_missed(tmp_path):
    # The earlier cap, min(1 ps, slew / 50), gave a transition of 15.850 ps here against 15.767 ps from the fine run.
    point = ("BUFx4", "L", "A", "Y", 0, True, 70.0, 4.0)
    session = Session(tmp_path / "spice")
    folder = tmp_path / "kit"
    fine = steps_check.measure(session, point, steps_check.FINE, folder)
    chosen = steps_check.measure(session, point, direct.ARC_STEPS, folder)
    earlier = steps_check.measure(session, point, direct.StepControl(most_ps=1.0, per_slew=50.0), folder)
    assert steps_check.worst(steps_check.compare("arc runs", point, chosen, fine))["share"] <= 1
    assert steps_check.worst(steps_check.compare("earlier cap", point, earlier, fine))["share"] > 1
