import json
import math
import types
from pathlib import Path

import numpy as np
import pytest

from novolt import characterise
from novolt.correlate import unseen
from novolt.kit import FLAVOURS
from novolt.liberty import table

CELLS = Path(__file__).resolve().parents[1] / "build" / "cells" / characterise.CORNER
START_SLEWS = sorted({*characterise.KIT_SLEWS, *characterise.ALWAYS_SLEWS})
START_LOADS = sorted({*characterise.KIT_LOADS, *characterise.ALWAYS_LOADS})


def plane(slew, load):
    """A delay in ps that bilinear lookup meets everywhere, with no two corners of a cell equal."""
    return 5.0 + 0.2 * slew + 2.5 * load + 0.01 * slew * load


class Surface:
    """Stands in for the Evaluator: delay and transition of two cases from a formula, runs counted."""

    def __init__(self, formula, bump=None):
        self.formula, self.bump = formula, bump
        self.runs = []
        self.timer = types.SimpleNamespace(circuit=types.SimpleNamespace(name="INVx1_ASAP7_75t_L"))

    def delay(self, slew, load):
        if self.bump and math.isclose(slew, self.bump[0]) and math.isclose(load, self.bump[1]):
            return self.bump[2]
        return self.formula(slew, load)

    def values(self, slews, loads):
        self.runs.extend((slew, load) for slew in slews for load in loads)
        delays = np.array([[self.delay(slew, load) for load in loads] for slew in slews])
        return np.stack([np.stack([delays, 1.5 * delays]), np.stack([0.9 * delays, 1.4 * delays])])


# slowest side state

def test_slowest_side_state_in_both_orders():
    fast = {"fall": np.array([[[1.0, 5.0]], [[10.0, 50.0]]])}
    slow = {"fall": np.array([[[2.0, 4.0]], [[20.0, 40.0]]])}
    for order in ([fast, slow], [slow, fast]):
        found = characterise._slowest(order)["fall"]
        assert found[0].tolist() == [[2.0, 5.0]]
        assert found[1].tolist() == [[20.0, 50.0]]


def test_largest_transition_even_where_the_slowest_state_is_sharp():
    sharp = {"fall": np.array([[[9.0]], [[3.0]]]), "rise": np.array([[[1.0]], [[2.0]]])}
    slow = {"fall": np.array([[[4.0]], [[8.0]]])}
    for order in ([sharp, slow], [slow, sharp]):
        found = characterise._slowest(order)
        assert found["fall"].tolist() == [[[9.0]], [[8.0]]]
        # an edge that only one state makes, as for CON to SN
        assert found["rise"].tolist() == [[[1.0]], [[2.0]]]


# grid refinement in the build

def test_grid_miss_rule():
    def misses(interpolated, evaluated):
        return table.excess(interpolated, evaluated, characterise.GRID_SHARE, characterise.GRID_FLOOR_PS) > 1

    assert misses(100.0, 97.9)
    assert not misses(100.0, 98.1)
    assert not misses(10.0, 9.3)
    assert misses(10.0, 9.1)


def test_build_runs_255_points_on_a_starting_grid_it_keeps():
    # The 255 points are 9 by 8 grid values, 8 by 8 and 9 by 7 halfway points and 8 by 7 centres.
    surface = Surface(plane)
    slews, loads = characterise.refine_grid(surface, START_SLEWS, START_LOADS)
    assert (slews, loads) == (START_SLEWS, START_LOADS)
    assert len(surface.runs) == len(set(surface.runs)) == 255


@pytest.mark.parametrize("slew, load", [(200.0, 8.64), (280.0, 34.56)])
def test_build_adds_points_for_a_centre_miss_just_past_the_share(slew, load):
    # Finding C4 missed at the centre (200 ps, 8.64 fF) by 2.02% with every halfway point inside the share.
    # Here every halfway point lies on the plane and only the centre is off, by 2.01%.
    surface = Surface(plane, (slew, load, plane(slew, load) / (1 - 0.0201)))
    slews, loads = characterise.refine_grid(surface, START_SLEWS, START_LOADS)
    assert slews == pytest.approx(sorted(START_SLEWS + [slew]))
    assert loads == pytest.approx(sorted(START_LOADS + [load]))


def test_build_leaves_a_centre_miss_just_inside_the_share():
    surface = Surface(plane, (280.0, 34.56, plane(280.0, 34.56) / (1 - 0.0199)))
    assert characterise.refine_grid(surface, START_SLEWS, START_LOADS) == (START_SLEWS, START_LOADS)


def test_build_refuses_a_grid_past_its_cap():
    with pytest.raises(characterise.BuildError, match=f"INVx1_ASAP7_75t_L: .*more than {characterise.MOST_ADDED}"):
        characterise.refine_grid(Surface(lambda slew, load: math.exp(slew / 20.0) + load), START_SLEWS, START_LOADS)


# unseen points against the record

def test_unseen_points_off_every_slew_and_load_the_build_evaluated():
    for flavour in FLAVOURS:
        for kind in characterise.LIBRARY[flavour]:
            name = characterise.cell_name(kind, flavour)
            path = CELLS / f"{name}.json"
            assert path.is_file(), f"{path} is missing; novolt build writes it"
            record = json.loads(path.read_text())
            assert unseen.shared(record) == [], name
            evaluated = {tuple(point) for point in record["evaluated"]}
            for slew, load, finding in unseen.GRID_POINTS:
                assert (slew, load) in evaluated, (name, finding)


def test_shared_finds_a_slew_or_load_the_build_ran():
    record = {"name": "INVx1_ASAP7_75t_R", "evaluated": [[5.0, 0.72], [6.3 * (1 + 2e-6), 0.907 * (1 - 2e-6)]]}
    assert unseen.shared(record) == []
    record["evaluated"].append([6.3 * (1 + 5e-7), 0.72])
    assert unseen.shared(record) == [(6.3, 0.907)]
    record["evaluated"].append([320.0, 0.907 * (1 - 5e-7)])
    assert unseen.shared(record) == [(6.3, 0.907), (291.0, 0.907)]


@pytest.mark.parametrize("record", [
    {"name": "INVx1_ASAP7_75t_R", "slews": [5.0], "loads": [0.72]},
    {"name": "INVx1_ASAP7_75t_R", "evaluated": []},
    {"name": "INVx1_ASAP7_75t_R", "evaluated": [[5.0]]},
    {"name": "INVx1_ASAP7_75t_R", "evaluated": [[5.0, "0.72"]]},
    {"name": "INVx1_ASAP7_75t_R", "evaluated": [[5.0, math.nan]]},
    [],
])
def test_shared_refuses_a_missing_or_garbled_record(record):
    with pytest.raises(ValueError):
        unseen.shared(record)


# the gate refuses to run on a missing or overlapping record

def test_correlate_fails_without_the_build_record(tmp_path):
    said = []
    assert unseen.run(tmp_path, log=said.append) == 1
    assert "cannot read the build's record" in said[-1]


def test_correlate_fails_when_the_build_ran_an_unseen_load(tmp_path):
    folder = tmp_path / "build" / "cells" / characterise.CORNER
    folder.mkdir(parents=True)
    for flavour in FLAVOURS:
        for kind in characterise.LIBRARY[flavour]:
            name = characterise.cell_name(kind, flavour)
            evaluated = [[5.0, 0.72], [320.0, 0.72]] + ([[10.0, unseen.UNSEEN[3][1]]] if flavour == "L" else [])
            (folder / f"{name}.json").write_text(json.dumps({"name": name, "evaluated": evaluated}))
    said = []
    assert unseen.run(tmp_path, log=said.append) == 1
    assert said[-1].startswith("INVx1_ASAP7_75t_L: the build evaluated")

