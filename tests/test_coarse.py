import math

import pytest

from novolt.correlate import coarse


def row(**changes):
    found = {"output_end": 0.0, "rail": 0.0, "elogic_delay": 100.0, "ngspice_delay": 100.0,
             "elogic_transition": 20.0, "ngspice_transition": 20.0}
    found.update(changes)
    return found


def test_a_run_on_its_rail_within_the_bound_passes():
    assert coarse.judge(row()) == []
    assert coarse.judge(row(output_end=0.7, rail=0.7)) == []


@pytest.mark.parametrize("delay, misses", [(109.9, False), (110.1, True), (90.1, False), (89.9, True)])
def test_ten_percent_either_side(delay, misses):
    assert bool(coarse.judge(row(elogic_delay=delay))) == misses


@pytest.mark.parametrize("transition, misses", [(23.9, False), (24.1, True), (16.1, False), (15.9, True)])
def test_four_picoseconds_either_side(transition, misses):
    assert bool(coarse.judge(row(elogic_transition=transition))) == misses


def test_output_short_of_its_rail_misses():
    reasons = coarse.judge(row(output_end=0.028))
    assert len(reasons) == 1 and "short of its rail" in reasons[0]


def test_stall_misses_on_a_value():
    reasons = coarse.judge(row(output_end=0.028, elogic_transition=math.inf))
    assert len(reasons) == 2
    assert any("past the coarse-step bound" in reason for reason in reasons)


@pytest.mark.parametrize("damage", [{"ngspice_delay": None}, {"elogic_transition": "fast"}, {"rail": math.nan},
                                    {"ngspice_transition": math.inf}])
def test_garbled_row_raises(damage):
    with pytest.raises(coarse.CoarseError):
        coarse.judge(row(**damage))


def test_missing_field_raises():
    broken = row()
    del broken["ngspice_transition"]
    with pytest.raises(coarse.CoarseError):
        coarse.judge(broken)
