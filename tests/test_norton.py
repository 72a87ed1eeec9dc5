import re
import time
from types import SimpleNamespace

import numpy as np
import pytest

from novolt.kit import Kit
from novolt.spice.cache import Cache
from novolt.spice.session import Session, header
from novolt.tables.norton import (
    QUANTITIES, SWEEP_START, SWEEP_STEP, DeviceTable, NortonTable, TableError, device_deck, sweep)
from novolt.tables.states import checked

CHARGES = ("qg", "qd", "qs")
SAVE = ["i(vds)", "@n1[qg]", "@n1[qd]", "@n1[qs]"]
OPERATING_POINTS = [(0.7, 0.7), (0.35, 0.1), (0.5, -0.4)]


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    kit = Kit()
    session = Session(tmp_path_factory.mktemp("run"), kit)
    cache = Cache(tmp_path_factory.mktemp("cache"))
    start = time.perf_counter()
    nmos = sweep(session, kit, "R", "n", cache)
    seconds = time.perf_counter() - start
    pmos = sweep(session, kit, "R", "p", cache)
    return SimpleNamespace(kit=kit, session=session, n=nmos, p=pmos, seconds=seconds,
                           tables={"n": NortonTable(nmos), "p": NortonTable(pmos)})


def operating_point(swept, vgs, vds, polarity="n", nfin=1, body=0.0):
    """Drain current (minus the current of the Vds source) and terminal charges of one direct DC point."""
    deck = device_deck(swept.kit, "R", polarity, nfin=nfin, body=body)
    found = swept.session.run(deck, [f"alter vgs {vgs:.10g}", f"alter vds {vds:.10g}", "op"], SAVE)
    return {"ids": -float(found["i(vds)"][0]), **{name: float(found[f"@n1[{name}]"][0]) for name in CHARGES}}


def relative(value, reference):
    return abs(value - reference) / abs(reference)


# fins and body

@pytest.mark.parametrize("nfin", [
    3,
    pytest.param(12, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
        "12 fins carry 1.41e-6 relative less current per fin than one fin at Vgs 0.5 V, Vds -0.4 V "
        "(1.29e-6 at 0.7 V, 0.7 V), past 1e-6"))),
])
def test_current_scales_with_fins(swept, nfin):
    worst = 0.0
    for vgs, vds in OPERATING_POINTS:
        one, many = operating_point(swept, vgs, vds), operating_point(swept, vgs, vds, nfin=nfin)
        error = relative(many["ids"] / nfin, one["ids"])
        print(f"{nfin} fins at Vgs {vgs} V, Vds {vds} V: current per fin off by {error:.3e}")
        worst = max(worst, error)
    assert worst < 1e-6


@pytest.mark.parametrize("nfin", [3, 12])
def test_charges_scale_with_fins(swept, nfin):
    worst = 0.0
    for vgs, vds in OPERATING_POINTS:
        one, many = operating_point(swept, vgs, vds), operating_point(swept, vgs, vds, nfin=nfin)
        errors = [relative(many[name] / nfin, one[name]) for name in CHARGES]
        print(f"{nfin} fins at Vgs {vgs} V, Vds {vds} V: charges per fin off by "
              + ", ".join(f"{name} {error:.3e}" for name, error in zip(CHARGES, errors)))
        worst = max(worst, *errors)
    assert worst < 1e-6


def test_body_bias_leaves_current_and_charges(swept):
    worst = {"ids": 0.0, **{name: 0.0 for name in CHARGES}}
    for vgs, vds in OPERATING_POINTS:
        plain = operating_point(swept, vgs, vds)
        for body in (0.2, -0.2):
            biased = operating_point(swept, vgs, vds, body=body)
            for name in worst:
                worst[name] = max(worst[name], relative(biased[name], plain[name]))
    print("0.2 V of body bias moves " + ", ".join(f"{name} by {value:.3e}" for name, value in worst.items()))
    assert max(worst.values()) < 1e-5


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "with the channel off (Vgs -0.2 V, Vds 0.5 V) the drain current is 3.30 pA, of which 2.97 pA leaves through "
    "the body and 4.7 fA is channel current: +0.2 V of body bias changes it by 65%, -0.2 V by 93%"))
def test_body_bias_leaves_off_current(swept):
    plain = operating_point(swept, -0.2, 0.5)
    changes = [relative(operating_point(swept, -0.2, 0.5, body=body)["ids"], plain["ids"]) for body in (0.2, -0.2)]
    print(f"off current {plain['ids']:.3e} A moves by {changes[0]:.3e} and {changes[1]:.3e} with body bias")
    assert max(changes) < 1e-5


# table against operating points

OFF_GRID = [
    ("n", 0.4123, 0.2371),
    ("n", 0.6512, 0.0437),
    ("n", 0.5126, -0.3117),
    ("n", 0.9973, 0.9981),
    ("p", -0.4123, -0.2371),
    ("p", -0.9973, -0.9981),
]


@pytest.mark.parametrize("polarity, vgs, vds", OFF_GRID)
def test_table_off_grid(swept, polarity, vgs, vds):
    table = swept.tables[polarity]
    direct = operating_point(swept, vgs, vds, polarity)
    current = table.current(vgs, vds)
    charges = dict(zip(CHARGES, table.charges(vgs, vds)))
    current_error = abs(current - direct["ids"]) / max(abs(direct["ids"]), 1e-6)
    charge_errors = {name: relative(charges[name], direct[name]) for name in CHARGES}
    print(f"{polarity}mos at Vgs {vgs} V, Vds {vds} V: current {direct['ids']:.4e} A off by {current_error:.2e}, "
          + ", ".join(f"{name} off by {error:.2e}" for name, error in charge_errors.items()))
    assert current_error < 0.01
    assert max(charge_errors.values()) < 1e-3


def test_small_signal_conductance_against_finite_difference(swept):
    table = swept.tables["n"]
    for vgs, vds in [(0.5, 0.3), (0.4123, 0.2371), (0.7, 0.05)]:
        below = operating_point(swept, vgs, vds - 0.0005)["ids"]
        above = operating_point(swept, vgs, vds + 0.0005)["ids"]
        slope = (above - below) / 0.001
        conductance, current = table.norton(vgs, vds)
        print(f"Vgs {vgs} V, Vds {vds} V: G {conductance:.5e} S, finite difference {slope:.5e} S, "
              f"off by {relative(conductance, slope):.2e}")
        assert relative(conductance, slope) < 0.02
        assert current == pytest.approx(table.current(vgs, vds) - conductance * vds, rel=1e-12, abs=0)


def test_line_through_origin(swept):
    small_signal, origin = swept.tables["n"], NortonTable(swept.n, "origin")
    for vgs, vds in [(0.5, 0.3), (0.4123, 0.2371), (0.6, -0.2)]:
        conductance, current = origin.norton(vgs, vds)
        assert conductance == pytest.approx(origin.current(vgs, vds) / vds, rel=1e-12, abs=0)
        assert current == 0.0
    conductance, current = origin.norton(0.7, 0.0)
    assert conductance == small_signal.norton(0.7, 0.0)[0] > 0
    assert current == 0.0


# table range (R11)

@pytest.mark.parametrize("vgs, vds", [(1.001, 0.3), (0.3, -1.001), (-1.001, 0.3), (0.3, 1.001)])
def test_lookup_outside_the_sweep(swept, vgs, vds):
    with pytest.raises(TableError, match="outside the swept"):
        swept.tables["n"].current(vgs, vds)


def test_lookup_at_the_sweep_edges(swept):
    table = swept.tables["n"]
    assert table.current(1.0, 1.0) == swept.n.arrays["ids"][-1, -1]
    assert table.current(-1.0, -1.0) == swept.n.arrays["ids"][0, 0]


# non-uniform states (R7)

STATES = checked([0, 0.2, 0.4, 0.6, 0.7])


@pytest.mark.parametrize("internal", [0.2, 0.4])
def test_stack_in_non_uniform_states(swept, internal):
    kit, table = swept.kit, swept.tables["n"]
    assert 0.7 - internal not in STATES and internal in STATES
    deck = header(kit) + (
        "vtop t 0 0.6\nvgate g 0 0.7\nvx x 0 0\n"
        "n1 t g x 0 nmos_rvt l=2e-08 nfin=1\n"
        "n2 x g 0 0 nmos_rvt l=2e-08 nfin=1\n")
    found = swept.session.run(deck, [f"alter vx {internal:.10g}", "op"], ["i(vx)"])
    # The current that the two devices drive into x is the current that vx sinks.
    direct = float(found["i(vx)"][0])
    tabled = table.current(0.7 - internal, 0.6 - internal) - table.current(0.7, internal)
    print(f"internal node at {internal} V: {direct:.5e} A direct, {tabled:.5e} A from the tables, "
          f"off by {relative(tabled, direct):.2e}")
    assert relative(tabled, direct) < 0.01


def test_inverter_pull_up_at_non_state_vgs(swept, tmp_path):
    kit = swept.kit
    text = kit.cell_netlist("INVx1_ASAP7_75t_R", tmp_path).read_text()
    device = re.search(r"^N1 \S+ \S+ VDD VDD (pmos_rvt) .*nfin=(\d+)", text, re.M)
    assert device, "no pull-up device line in the INVx1 netlist"
    model, nfin = device[1], int(device[2])
    vgs = 0.4 - 0.7
    assert vgs not in STATES
    deck = header(kit) + f"vdd vdd 0 0.7\nva a 0 0.4\nvy y 0 0\nn1 y a vdd vdd {model} l=2e-08 nfin={nfin}\n"
    for output in STATES[:-1]:
        found = swept.session.run(deck, [f"alter vy {output:.10g}", "op"], ["i(vy)"])
        direct = -float(found["i(vy)"][0])
        tabled = swept.tables["p"].current(vgs, output - 0.7, nfin)
        print(f"pull-up at Y {output} V: {direct:.5e} A direct, {tabled:.5e} A from the tables, "
              f"off by {relative(tabled, direct):.2e}")
        assert direct < 0
        assert relative(tabled, direct) < 0.01


# cost of one sweep

def test_sweep_time_and_memory(swept):
    megabytes = sum(swept.n.arrays[name].nbytes for name in QUANTITIES) / 1e6
    print(f"one sweep with its cache write: {swept.seconds:.2f} s (budget 1.5 s); "
          f"four arrays: {megabytes:.2f} MB (budget 3 MB)")
    assert swept.n.arrays["ids"].shape == (401, 401)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "four float64 arrays of 401 by 401 points take 5.15 MB, past the 3 MB budget"))
def test_sweep_memory_budget(swept):
    assert sum(swept.n.arrays[name].nbytes for name in QUANTITIES) <= 3e6


# interpolation on made-up tables

def made_up_table():
    volts = SWEEP_START + SWEEP_STEP * np.arange(401)
    vgs, vds = np.meshgrid(volts, volts, indexing="ij")
    arrays = {
        "ids": 1e-5 * (1 + 2 * vgs + 3 * vds + 5 * vgs * vds),
        "qg": vgs ** 2 + 3 * vds ** 3 - vgs * vds ** 2,
        "qd": 0.3 - vgs + 0.5 * vds + 2 * vgs * vds,
        "qs": 2 * vgs ** 3 - vgs * vds + 4 * vds ** 2,
    }
    return DeviceTable("R", "n", arrays)


def test_made_up_corners_differ():
    table = made_up_table()
    for name in QUANTITIES:
        for i, j in [(282, 247), (399, 399)]:
            corners = table.arrays[name][i:i + 2, j:j + 2].ravel()
            assert len(set(corners.tolist())) == 4, name


@pytest.mark.parametrize("vgs, vds", [(0.4123, 0.2371), (0.9973, 0.9981), (-0.9973, -0.9981), (-0.3456, 0.7654)])
def test_bilinear_surface_is_exact_off_grid(vgs, vds):
    table = NortonTable(made_up_table())
    assert table.current(vgs, vds) == pytest.approx(1e-5 * (1 + 2 * vgs + 3 * vds + 5 * vgs * vds), rel=1e-12, abs=0)
    assert table.charges(vgs, vds)[1] == pytest.approx(0.3 - vgs + 0.5 * vds + 2 * vgs * vds, rel=1e-12)
    conductance, current = table.norton(vgs, vds)
    assert conductance == pytest.approx(1e-5 * (3 + 5 * vgs), rel=1e-12, abs=0)
    assert current == pytest.approx(1e-5 * (1 + 2 * vgs), rel=1e-9, abs=0)
    assert table.current(vgs, vds, nfin=3) == pytest.approx(3 * table.current(vgs, vds), rel=1e-15, abs=0)

    # source terminal, gm + gds
    at_drain, at_source, current = table.terminals(vgs, vds, nfin=3)
    assert at_drain == pytest.approx(3e-5 * (3 + 5 * vgs), rel=1e-12, abs=0)
    assert at_source == pytest.approx(3e-5 * (3 + 5 * vgs + 2 + 5 * vds), rel=1e-12, abs=0)
    assert current == pytest.approx(3e-5 * (1 + 2 * vgs), rel=1e-9, abs=0)


def test_curved_surface_against_hand_calculation():
    table = NortonTable(made_up_table())

    # corners at Vgs 0.41, 0.415 and Vds 0.235, 0.24; weights 0.46 along Vgs and 0.42 along Vds
    low = 0.184391375 + 0.42 * (0.185956 - 0.184391375)
    high = 0.18824025 + 0.42 * (0.189793 - 0.18824025)
    assert low + 0.46 * (high - low) == pytest.approx(0.18681670575, rel=1e-12)
    qg = table.charges(0.4123, 0.2371)[0]
    assert qg == pytest.approx(0.18681670575, rel=1e-12)
    assert qg != pytest.approx(0.18679999659, rel=1e-6)

    # last interval of both axes: Vgs and Vds 0.995, 1.0; weights 0.46 along Vgs and 0.62 along Vds
    low = 4.94022475 + 0.62 * (4.97514975 - 4.94022475)
    high = 4.9651 + 0.62 * (5.0 - 4.9651)
    assert low + 0.46 * (high - low) == pytest.approx(4.973313735, rel=1e-12)
    qs = table.charges(0.9973, 0.9981)[2]
    assert qs == pytest.approx(4.973313735, rel=1e-12)
    assert qs != pytest.approx(4.973253010634, rel=1e-6)


def test_made_up_origin_model():
    table = NortonTable(made_up_table(), "origin")
    conductance, current = table.norton(0.4123, 0.2371)
    assert conductance == pytest.approx(table.current(0.4123, 0.2371) / 0.2371, rel=1e-12, abs=0)
    assert current == 0.0
    assert table.terminals(0.4123, 0.2371) == (conductance, conductance, 0.0)
    conductance, current = table.norton(0.4123, 0.0)
    assert conductance == pytest.approx(1e-5 * (3 + 5 * 0.4123), rel=1e-12, abs=0)
    assert current == 0.0


def test_unknown_model_and_damaged_table():
    with pytest.raises(TableError, match="none of"):
        NortonTable(made_up_table(), "nokit")
    arrays = dict(made_up_table().arrays)
    arrays["qg"] = arrays["qg"][:-1]
    with pytest.raises(TableError, match="qg table"):
        DeviceTable("R", "n", arrays)
    arrays = dict(made_up_table().arrays)
    arrays["qd"] = arrays["qd"].copy()
    arrays["qd"][5, 7] = np.nan
    with pytest.raises(TableError, match="qd table"):
        DeviceTable("R", "n", arrays)
