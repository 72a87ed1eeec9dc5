import copy
import math

import numpy as np
import pytest

from novolt.characterise import VDD, Context
from novolt.correlate import curve, unseen
from novolt.kit import Kit
from novolt.netlist import logic
from novolt.netlist.reader import read_cell
from novolt.tables.states import StateError, graded, stepped, uniform


def row(point, delay, transition, edge="fall", output_end=0.0, calls=0):
    """One point: (ELogic, ngspice) ps for delay and transition."""
    return {"point": point, "edge": edge, "output_end": output_end,
            "delay_elogic_ps": delay[0], "delay_ngspice_ps": delay[1],
            "transition_elogic_ps": transition[0], "transition_ngspice_ps": transition[1],
            "elogic_ms": 10.0, "ngspice_ms": 30.0, "elogic2_calls": calls}


# Shares by hand, each error over max(5% of ngspice, 2 ps):
#   P1 delay 52 against 50, 2 / 2.5 = 0.8;    transition 30.5 against 30, 0.5 / 2 = 0.25
#   P2 delay 10 against 10, 0;                transition 14.5 against 10, 4.5 / 2 = 2.25
#   P3 delay 190 against 200, 10 / 10 = 1.0; transition 21 against 20, 1 / 2 = 0.5
# Sorted shares 0, 0.25, 0.5, 0.8, 1.0, 2.25 give the median (0.5 + 0.8) / 2 = 0.65.
# Errors in percent 4, 1.667, 0, 45, 5, 5 sorted 0, 1.667, 4, 5, 5, 45 give the median 4.5.
ROWS = [
    row("P1", (52.0, 50.0), (30.5, 30.0), calls=3),
    row("P2", (10.0, 10.0), (14.5, 10.0), edge="rise", output_end=0.7),
    row("P3", (190.0, 200.0), (21.0, 20.0), calls=120),
]


# summary of hand-written rows

def test_summary_counts_the_rows_by_hand():
    found = curve.summary(ROWS)
    assert found["points"] == 3
    assert found["worst_share"] == pytest.approx(2.25)
    assert found["worst_at"] == "P2 transition"
    assert found["median_share"] == pytest.approx(0.65)
    assert found["median_error_pct"] == pytest.approx(4.5)
    assert found["not_settled"] == 0
    assert found["short_of_rail"] == 0
    assert found["elogic2_calls"] == 123


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 0, 2]])
def test_worst_is_the_same_in_any_order(order):
    found = curve.summary([ROWS[at] for at in order])
    assert (found["worst_share"], found["worst_at"]) == (pytest.approx(2.25), "P2 transition")
    assert found["median_share"] == pytest.approx(0.65)


@pytest.mark.parametrize("first, second", [("delay", "transition"), ("transition", "delay")])
def test_worst_figure_within_one_point_in_both_orders(first, second):
    # 2.6 ps off is 1.3 of the bound and 2.2 ps off 1.1
    rows = [row("P1", (10.0, 10.0), (10.0, 10.0))]
    rows[0][f"{first}_elogic_ps"] = 12.6
    rows[0][f"{second}_elogic_ps"] = 12.2
    found = curve.summary(rows)
    assert found["worst_share"] == pytest.approx(1.3)
    assert found["worst_at"] == f"P1 {first}"


def test_stalls_count_as_infinite_and_are_counted():
    rows = copy.deepcopy(ROWS) + [row("P4", (math.inf, 40.0), (25.0, 25.0)), row("P5", (40.0, 40.0), (math.nan, 25.0))]
    found = curve.summary(rows)
    assert found["not_settled"] == 2
    assert found["worst_share"] == math.inf
    assert found["worst_at"] == "P4 delay"
    # shares 0, 0, 0, 0.25, 0.5, 0.8, 1.0, 2.25, inf, inf: median (0.5 + 0.8) / 2
    assert found["median_share"] == pytest.approx(0.65)
    # errors 0, 0, 0, 1.667, 4, 5, 5, 45, inf, inf: median (4 + 5) / 2
    assert found["median_error_pct"] == pytest.approx(4.5)


def test_most_points_stalled_gives_an_infinite_median():
    rows = [row(f"P{at}", (math.inf, 40.0), (math.inf, 25.0)) for at in range(3)] + [ROWS[0]]
    found = curve.summary(rows)
    assert found["not_settled"] == 3
    assert found["median_share"] == math.inf
    assert found["median_error_pct"] == math.inf


@pytest.mark.parametrize("edge, end, short", [
    ("fall", 0.0141, 1), ("fall", 0.0139, 0), ("fall", -0.0141, 1),
    ("rise", 0.7 - 0.0141, 1), ("rise", 0.7 - 0.0139, 0), ("rise", 0.0, 1),
])
def test_short_of_rail_just_past_two_percent(edge, end, short):
    found = curve.summary([row("P1", (10.0, 10.0), (10.0, 10.0), edge=edge, output_end=end)])
    assert found["short_of_rail"] == short


@pytest.mark.parametrize("field", curve.FIELDS)
def test_missing_field_is_refused(field):
    rows = copy.deepcopy(ROWS)
    del rows[1][field]
    with pytest.raises(ValueError, match=f"row 1 has no {field}"):
        curve.summary(rows)


@pytest.mark.parametrize("field, value", [
    ("delay_elogic_ps", "52"), ("delay_elogic_ps", None), ("transition_elogic_ps", True),
    ("delay_ngspice_ps", math.nan), ("transition_ngspice_ps", math.inf), ("delay_ngspice_ps", 0.0),
    ("output_end", math.nan), ("elogic_ms", -1.0), ("ngspice_ms", "fast"),
    ("elogic2_calls", 1.5), ("elogic2_calls", -1), ("elogic2_calls", False),
    ("edge", "up"), ("point", ""),
])
def test_garbled_field_is_refused(field, value):
    rows = copy.deepcopy(ROWS)
    rows[2][field] = value
    with pytest.raises(ValueError, match="row 2"):
        curve.summary(rows)


@pytest.mark.parametrize("rows", [[], [["P1", 52.0, 50.0]]])
def test_no_rows_or_no_record_is_refused(rows):
    with pytest.raises(ValueError):
        curve.summary(rows)


# state sets

def test_every_set_holds_the_rails_and_rises():
    for label, states, _ in curve.state_sets():
        assert 0.0 in states and VDD in states, label
        assert (np.diff(states) > 0).all(), label


def test_uniform_sets_are_the_uniform_steps():
    for step in curve.STEPS_MV:
        volts = step / 1e3
        if abs(round(VDD / volts) * volts - VDD) < 1e-9:
            assert stepped(volts).tolist() == uniform(volts).tolist(), step
    assert stepped(0.2).tolist() == [0.0, 0.2, 0.4, 0.6, 0.7]


def test_graded_sets_match_their_partners_and_are_finest_near_vinv():
    sets = {label: (states, partner) for label, states, partner in curve.state_sets()}
    partnered = [(label, states, partner) for label, (states, partner) in sets.items() if partner]
    assert len(partnered) == 2
    for label, states, partner in partnered:
        uniform_states = sets[partner][0]
        assert len(states) == len(uniform_states), label
        assert states[0] == pytest.approx(-0.15) and states[-1] == pytest.approx(0.85)
        step = uniform_states[1] - uniform_states[0]

        # finer around V_inv, coarser at both rails
        steps = np.diff(states)
        for volts in (0.332, 0.348):
            assert steps[np.searchsorted(states, volts) - 1] < 0.75 * step, (label, volts)
        inside = (states[:-1] >= 0) & (states[1:] <= VDD)
        assert steps[inside][0] > 1.3 * step and steps[inside][-1] > 1.3 * step, label


@pytest.mark.parametrize("count, centre, ratio, words", [
    (6, 0.34, 3.0, "fewer than three"),
    (21, 0.0, 3.0, "between 0 and VDD"),
    (21, 0.7, 3.0, "between 0 and VDD"),
    (21, 0.34, 1.0, "ratio"),
])
def test_graded_set_refuses_what_it_cannot_lay(count, centre, ratio, words):
    with pytest.raises(StateError, match=words):
        graded(count, centre, ratio)


# the fixed points

def test_points_are_unseen_and_spread_over_the_kinds_and_flavours():
    assert len(curve.POINTS) == 15
    assert all((point.slew_ps, point.load_ff) in unseen.UNSEEN for point in curve.POINTS)
    assert {point.kind for point in curve.POINTS} == {"INVx1", "NAND2xp5", "AOI21xp5", "OAI22xp33", "MAJIxp5"}
    assert {point.flavour for point in curve.POINTS} == {"R", "L", "SL"}
    assert sum((point.slew_ps, point.load_ff) == (291.0, 0.907) for point in curve.POINTS) >= 7


def test_points_are_arcs_and_side_states_of_their_cells():
    kit = Kit()
    for point in curve.POINTS:
        arcs = logic.arcs(read_cell(kit.netlist(point.flavour), point.cell))
        found = [arc for arc in arcs if (arc.related, arc.pin) == (point.related, curve.PIN)]
        assert found, point
        assert point.levels in [state.values for state in found[0].side_states], point


# the report

def test_report_has_a_row_for_every_combination():
    summary = curve.summary(ROWS)
    table = [{**{key: combination[key] for key in ("states", "count", "rule", "scheme")}, **summary}
             for combination in curve.combinations()]
    references = [{"delay_ps": 10.0, "transition_ps": 20.0, "ngspice_ms": 30.0} for _ in curve.POINTS]
    text = curve.report(table, references, 100.0, 2, 0.1, 0.9)
    assert len(curve.combinations()) == 40
    assert sum(line.startswith("| ") and " | P2 transition | " in line for line in text.split("\n")) == 40
    assert "| P15 | MAJIxp5_ASAP7_75t_L | B to Y | A=1 C=0 | rise | 183 | 3.63 |" in text
    assert "lower median share in 0 of 4 combinations and the lower worst share in 0" in text
    assert "fail to settle in 0 combinations, more in 0 and as many in 4." in text
    assert "With the 200 mV states the outermost midpoint on the falling side is 100 mV, beyond the 10% slew" in text
    assert sum("outermost midpoint" in line for line in text.split("\n")) == 1


# thresholds beyond the midpoints

@pytest.mark.parametrize("states, found", [
    ([0.0, 0.1401, 0.35, 0.6, 0.7], [("fall", 0.07005)]),
    ([0.0, 0.1399, 0.35, 0.6, 0.7], []),
    ([-0.15, 0.0, 0.35, 0.5599, 0.7, 0.85], [("fall", 0.175), ("rise", 0.62995)]),
    ([0.0, 0.1, 0.35, 0.5601, 0.7], []),
    ([0.0, 0.2, 0.4, 0.6, 0.7], [("fall", 0.1)]),
])
def test_unreached_thresholds_just_past_each_limit(states, found):
    result = curve.unreached(states, 0.1, 0.9)
    assert [edge for edge, _ in result] == [edge for edge, _ in found]
    assert [volts for _, volts in result] == pytest.approx([volts for _, volts in found])


def test_no_set_but_200_mv_leaves_a_threshold_unreached():
    assert {label for label, states, _ in curve.state_sets() if curve.unreached(states, 0.1, 0.9)} == {"200 mV"}


# the mixed scheme at the curve points

# At point 8 with 10 mV states Y comes within 4e-17 V of its band edge, so that ELogic-2 guesses a step of
# 1.6e-24 s and its search starts from the attosecond floor of finding F12. A node exactly on its edge never reaches
# the search, because ELogic-2 settles its step without one, and these runs end the same without the floor. The
# floor's own test is test_step_search_starts_above_zero in tests/test_mixed.py.
@pytest.mark.parametrize("states, rule, number", [(10, "first-order", 8), (20, "exponential", 8), (20, "exponential", 10)])
def test_mixed_scheme_ends_at_the_curve_points(states, rule, number):
    point = curve.POINTS[number - 1]
    context = Context("build", rule=rule, scheme="mixed", states=stepped(states / 1e3))
    found = context.timer(point.kind, point.flavour).arc(point.related, curve.PIN, point.rising, point.slew_ps,
                                                         point.load_ff, point.levels)
    assert found["edge"] in ("rise", "fall")


def test_report_compares_graded_sets_both_ways():
    summary = curve.summary(ROWS)
    table = [{**{key: combination[key] for key in ("states", "count", "rule", "scheme")}, **summary}
             for combination in curve.combinations()]
    by_name = {(row["states"], row["rule"], row["scheme"]): row for row in table}

    # graded 21 ahead under one combination and behind under another, on each figure
    by_name["graded 21", "first-order", "elogic1"].update(median_share=0.5, worst_share=3.0, not_settled=1)
    by_name["50 mV", "first-order", "elogic1"].update(median_share=0.6, worst_share=2.0, not_settled=0)
    by_name["graded 21", "exponential", "mixed"].update(median_share=0.7, worst_share=1.0, not_settled=0)
    by_name["50 mV", "exponential", "mixed"].update(median_share=0.6, worst_share=2.0, not_settled=2)
    references = [{"delay_ps": 10.0, "transition_ps": 20.0, "ngspice_ms": 30.0} for _ in curve.POINTS]
    text = curve.report(table, references, 100.0, 2, 0.1, 0.9)
    assert ("Against the 50 mV set it has the lower median share in 1 of 4 combinations and the lower worst share "
            "in 1. Fewer of its points fail to settle in 1 combinations, more in 1 and as many in 2.") in text
    assert "| first-order | elogic1 | 3.00 | 2.00 | 0.50 | 0.60 | 1 | 0 |" in text
