import pytest

from novolt.correlate import merge
from novolt.correlate.merge import MergeError, merge_error, over_limit
from novolt.kit import Kit
from novolt.netlist.reader import NetlistError, read_unmerged
from novolt.spice import direct
from novolt.spice.direct import DirectError
from novolt.spice.session import Session


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("merge")


@pytest.fixture(scope="module")
def session(folder):
    return Session(folder / "spice")


def report(unmerged, merged):
    return {edge: {"unmerged_ps": unmerged, "merged_ps": merged, "difference_ps": merged - unmerged}
            for edge in ("rise", "fall")}


# one point per cell
@pytest.mark.parametrize("cell, related, side", [
    ("INVx1", "A", None),
    ("AOI21xp5", "A1", {"A2": 1, "B": 0}),
])
def test_merge_error_within_bound(session, folder, cell, related, side):
    found = merge_error(cell, "R", session, folder, 20.0, 2.88, related=related, side_state=side)
    print(found)
    assert found["cell"] == f"{cell}_ASAP7_75t_R"
    for edge in ("rise", "fall"):
        assert found[edge]["unmerged_ps"] > 1.0
    assert over_limit(found) == []


def test_xor2_within_bound(session, folder):
    found = merge_error("XOR2xp5", "R", session, folder, 20.0, 2.88, related="B", side_state={"A": 0})
    print(found)
    assert over_limit(found) == []


@pytest.mark.xfail(strict=True, reason="the merged FAx1 falls 0.461 ps (1.42%) early on CON from A with "
                                        "B = 0 and CI = 1, at slew 20 ps and 2.88 fF")
def test_fax1_within_bound(session, folder):
    found = merge_error("FAx1", "R", session, folder, 20.0, 2.88, related="A", pin="CON", side_state={"B": 0, "CI": 1})
    print(found)
    assert over_limit(found) == []


def test_fax1_keeping_resistors_above_2_ohm(session, folder):
    found = merge_error("FAx1", "R", session, folder, 20.0, 2.88, related="A", pin="CON", side_state={"B": 0, "CI": 1},
                        keep_above_ohms=2)
    print(found)
    assert over_limit(found) == []


def test_keeping_every_resistor_matches_the_kit(session, folder):
    found = merge_error("INVx1", "R", session, folder, 20.0, 2.88, keep_above_ohms=0)
    for edge in ("rise", "fall"):
        assert abs(found[edge]["difference_ps"]) < 1e-3


def test_flattened_netlist_matches_the_kit(session, folder):
    kit = Kit()
    name = "AOI21xp5_ASAP7_75t_R"
    flat = read_unmerged(kit.netlist("R"), name)
    for rising, edge in ((True, "fall"), (False, "rise")):
        kit_delay, flat_delay = (
            direct.arc_point(session, name, "A1", "Y", rising, 20.0, 2.88, {"A2": 1, "B": 0}, folder,
                             netlist=netlist, options=merge.SHUNT)[f"cell_{edge}"]
            for netlist in (None, flat))
        assert flat_delay == pytest.approx(kit_delay, abs=1e-3)


def test_unsettled_output_raises(session, folder, monkeypatch):
    monkeypatch.setattr(direct, "SETTLE_TAUS", 0.0)
    with pytest.raises(DirectError, match="stops before the output leaves"):
        merge_error("INVx1", "R", session, folder, 20.0, 46.08)


# bound just past each limit
@pytest.mark.parametrize("unmerged, merged, over", [
    (10.0, 10.29, False),
    (10.0, 10.31, True),
    (10.0, 9.71, False),
    (10.0, 9.69, True),
    (50.0, 50.49, False),
    (50.0, 50.51, True),
    (50.0, 49.49, True),
])
def test_bound_just_past_each_limit(unmerged, merged, over):
    assert over_limit(report(unmerged, merged)) == (["rise", "fall"] if over else [])


def test_bound_names_the_edge():
    found = report(10.0, 10.0)
    found["fall"] = {"unmerged_ps": 10.0, "merged_ps": 10.5, "difference_ps": 0.5}
    assert over_limit(found) == ["fall"]


# bad requests
def test_unknown_input(session, folder):
    with pytest.raises(MergeError, match="has no arc from C to None"):
        merge_error("AOI21xp5", "R", session, folder, 20.0, 2.88, related="C")


def test_side_state_that_does_not_sensitise(session, folder):
    with pytest.raises(MergeError, match="does not make A1 control Y"):
        merge_error("AOI21xp5", "R", session, folder, 20.0, 2.88, related="A1", side_state={"A2": 0, "B": 0})


def test_bad_point(session, folder):
    with pytest.raises(MergeError, match="the slew must be positive"):
        merge_error("INVx1", "R", session, folder, 0.0, 2.88)


def test_missing_cell(session, folder):
    with pytest.raises(NetlistError, match="has no cell NOCELL_ASAP7_75t_R"):
        merge_error("NOCELL", "R", session, folder, 20.0, 2.88)
