import multiprocessing
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor

import numpy as np
import pytest

from novolt.kit import Kit
from novolt.spice.session import Session, SpiceError, header

INVERTER = "INVx1_ASAP7_75t_R"

# Allow 512 kB of growth. From point 20 to point 200 it measured 340 kB in a fresh process, and 2416 kB without
# destroy all.
GROWTH_BOUND_KB = 512


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def session(kit, tmp_path_factory):
    return Session(tmp_path_factory.mktemp("run"), kit)


def nmos_deck(kit, vgs, vds):
    return header(kit) + f"vds d 0 {vds}\nvgs g 0 {vgs}\nvbs b 0 0\nn1 d g 0 b nmos_rvt l=2e-08 nfin=1\n"


def resident_kb():
    status = open("/proc/self/status").read()
    match = re.search(r"^VmRSS:\s+(\d+)\s+kB", status, re.M)
    assert match, "no VmRSS in /proc/self/status"
    return int(match[1])


# operating point against batch ngspice

def test_operating_point_matches_batch_ngspice(kit, session, tmp_path):
    deck = nmos_deck(kit, 0.5, 0.3)
    library = session.run(deck, ["op"], ["i(vds)"])["i(vds)"]
    assert len(library) == 1

    # same point in batch ngspice
    program = shutil.which("ngspice")
    assert program, "ngspice is not on PATH"
    path = tmp_path / "op.sp"
    path.write_text(
        "* one nmos\n" + deck
        + f".control\npre_osdi {kit.osdi}\nset num_threads=1\nset numdgt=12\nop\nprint i(vds)\n.endc\n.end\n")
    result = subprocess.run([program, "-b", str(path)], capture_output=True, text=True)
    printed = re.search(r"^i\(vds\)\s*=\s*(\S+)", result.stdout, re.M)
    assert printed, f"batch ngspice printed no i(vds):\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
    batch = float(printed[1])
    print(f"i(vds): library {library[0]:.12e} A, batch {batch:.12e} A")
    assert batch < 0
    assert library[0] == pytest.approx(batch, rel=1e-6)


# ngspice failures

def test_unknown_model(kit, session):
    deck = nmos_deck(kit, 0.5, 0.3).replace("nmos_rvt", "nmos_nokit")
    with pytest.raises(SpiceError, match="loading the circuit"):
        session.run(deck, ["op"], ["i(vds)"])


def test_unknown_model_is_named(kit, session):
    deck = nmos_deck(kit, 0.5, 0.3).replace("nmos_rvt", "nmos_nokit")
    with pytest.raises(SpiceError, match="nmos_nokit"):
        session.run(deck, ["op"], ["i(vds)"])


def test_resistor_without_value(kit, session):
    deck = nmos_deck(kit, 0.5, 0.3) + "r1 d g\n"
    with pytest.raises(SpiceError, match="r1 d g"):
        session.run(deck, ["op"], ["i(vds)"])


def test_transient_that_stops_short(kit, session):
    deck = header(kit) + "vin a 0 pwl(0 0 20p 0.7)\nr1 a b 1k\nc1 b 0 10f\n"
    # A breakpoint halts the transient halfway, with no error in the output.
    with pytest.raises(SpiceError, match="stopped short of 2e-10 s"):
        session.run(deck, ["stop when time > 1e-10", "tran 1p 200p"], ["v(b)"])
    finished = session.run(deck, ["delete all", "tran 1p 200p"], ["v(b)"])
    assert finished["time"][-1] == pytest.approx(2e-10, rel=1e-9)


def test_vector_of_no_node(kit, session):
    with pytest.raises(SpiceError, match="no data saved"):
        session.run(nmos_deck(kit, 0.5, 0.3), ["op"], ["v(nonode)"])


def test_vector_the_model_does_not_have(kit, session):
    with pytest.raises(SpiceError, match="@n1\\[nonsense\\]"):
        session.run(nmos_deck(kit, 0.5, 0.3), ["op"], ["@n1[nonsense]"])


def test_session_goes_on_after_failures(kit, session):
    assert session.run(nmos_deck(kit, 0.5, 0.3), ["op"], ["i(vds)"])["i(vds)"][0] < 0


# memory over many points

def run_points(folder):
    """200 INVx1 transients in one new session; resident kB at points 20 and 200, Y at 40 ps of points 1 and 200."""
    kit = Kit()
    session = Session(folder, kit)
    netlist = kit.cell_netlist(INVERTER, folder)
    deck = header(kit) + (
        f".include {netlist}\nvdd vdd 0 0.7\nvss vss 0 0\nvin a 0 pwl(0 0 10p 0 30p 0.7)\n"
        f"x1 vss vdd a y {INVERTER}\ncload y 0 1f\n")
    # A fixed 0.2 ps step makes each kept plot about 8 kB, so a missing destroy grows by megabytes.
    commands = ["tran 0.2p 100p 0 0.2p"]
    marks, middle = {}, {}
    for point in range(1, 201):
        found = session.run(deck, [f"alter cload={0.5 + 0.01 * point:.2f}f", *commands], ["v(y)"])
        if len(found["v(y)"]) <= 500 or found["v(y)"][-1] >= 0.07:
            raise AssertionError(f"point {point}: {len(found['v(y)'])} samples, Y ends at {found['v(y)'][-1]:.3f} V")
        if point in (1, 200):
            middle[point] = float(np.interp(40e-12, found["time"], found["v(y)"]))
        if point in (20, 200):
            marks[point] = resident_kb()
    return marks, middle


def test_resident_memory_over_200_points(tmp_path):
    # Run the points in a fresh process, since heap that earlier tests freed hides growth. After the Norton tests,
    # 200 kept plots of 32 kB each raised this process's VmRSS by 0 kB.
    with ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as executor:
        marks, middle = executor.submit(run_points, str(tmp_path)).result()
    growth = marks[200] - marks[20]
    print(f"v(y) at 40 ps: {middle[1]:.4f} V at 0.51 fF, {middle[200]:.4f} V at 2.50 fF")
    print(f"resident memory {marks[20]} kB at point 20, {marks[200]} kB at point 200, growth {growth} kB")
    assert middle[200] > middle[1] + 0.01
    assert growth < GROWTH_BOUND_KB
