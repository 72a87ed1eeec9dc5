"""Speed of ELogic against ngspice on the same arc points, in one process."""

import statistics
import time
from pathlib import Path

from novolt import paths
from novolt.characterise import ALWAYS_SLEWS, KIT_LOADS, KIT_SLEWS, Context, cell_name
from novolt.correlate import path_compare, path_spice
from novolt.netlist import logic
from novolt.spice import direct

# kind, related pin, output pin, side input levels (or the index of a side state among those that
# novolt.netlist.logic gives the arc), rising input, slew in ps and load in fF
POINTS = (
    ("INVx1", "A", "Y", {}, True, 20.0, 2.88),
    ("INVx1", "A", "Y", {}, False, 80.0, 11.52),
    ("INVx1", "A", "Y", {}, True, 160.0, 1.44),
    ("INVx1", "A", "Y", {}, False, 10.0, 23.04),
    ("NAND2xp5", "A", "Y", {"B": 1}, True, 20.0, 2.88),
    ("NAND2xp5", "B", "Y", {"A": 1}, False, 80.0, 11.52),
    ("NOR2xp33", "A", "Y", {"B": 0}, True, 40.0, 1.44),
    ("NOR2xp33", "B", "Y", {"A": 0}, False, 160.0, 5.76),
    ("AOI21xp5", "A1", "Y", {"A2": 1, "B": 0}, True, 20.0, 2.88),
    ("AOI21xp5", "B", "Y", {"A1": 0, "A2": 0}, False, 80.0, 11.52),
    ("OAI22xp33", "B2", "Y", {"A1": 1, "A2": 1, "B1": 0}, True, 40.0, 2.88),
    ("OAI22xp33", "A1", "Y", {"A2": 0, "B1": 1, "B2": 1}, False, 160.0, 1.44),
    ("MAJIxp5", "A", "Y", {"B": 1, "C": 0}, True, 20.0, 5.76),
    ("MAJIxp5", "C", "Y", {"A": 0, "B": 1}, False, 80.0, 2.88),
    ("XOR2xp5", "A", "Y", 0, True, 20.0, 2.88),
    ("XOR2xp5", "B", "Y", 1, False, 80.0, 5.76),
    ("FAx1", "A", "CON", 0, True, 40.0, 2.88),
    ("FAx1", "CI", "SN", 1, False, 80.0, 5.76),
    ("BUFx4", "A", "Y", {}, True, 20.0, 11.52),
    ("BUFx4", "A", "Y", {}, False, 320.0, 0.72),
)
REPEATS = 5
# the build's starting grid, over which the table ratio runs one arc
TABLE_SLEWS = tuple(sorted({*KIT_SLEWS, *ALWAYS_SLEWS}))
TABLE_LOADS = KIT_LOADS
TWO_STAGE = ("XOR2xp5", "FAx1", "BUFx4")
# Every point must be 10 times faster than ngspice, and the median of FAx1 and of XOR2xp5 20 times.
# ngspice is timed under the earlier step cap, min(1 ps, slew / 50), and not under the reference runs' R C / 200,
# which costs more at light loads and slow slews. A slower ngspice would raise the ratio with no change in ELogic.
NGSPICE_STEPS = direct.StepControl(most_ps=1.0, per_slew=50.0)
BUDGET, MEDIAN_BUDGET = 10.0, {"XOR2xp5": 20.0, "FAx1": 20.0}
PATH_BUDGET, PATH_GOAL = 20.0, 100.0
SEARCH_BUDGET = {"adder": 30.0, "parity": 10.0}


def side_state(circuit, related, pin, index):
    """The side input levels of one side state of an arc, as novolt.netlist.logic numbers them; levels given as a
    mapping stand as they are."""
    if isinstance(index, dict):
        return index
    return logic.side_levels(circuit, related, pin, index)


def _timed(call):
    started = time.perf_counter()
    call()
    return time.perf_counter() - started


def cold(context, timer, point, flavour, repeats=REPEATS):
    """Median wall time of ELogic and of ngspice over the timed repeats of one point, each ELogic repeat solving
    its own rest as each ngspice run solves its own operating point."""
    kind, related, pin, index, rising, slew, load = point
    name = cell_name(kind, flavour)
    side = side_state(timer.circuit, related, pin, index)
    folder = Path(context.build) / "kit" / "cells"

    def elogic():
        timer.forget()
        timer.arc(related, pin, rising, slew, load, side)

    def ngspice():
        direct.arc_point(context.session, name, related, pin, rising, slew, load, side, folder, steps=NGSPICE_STEPS)

    # untimed first runs, which load the netlist and the kernel
    elogic()
    ngspice()
    mine = statistics.median(_timed(elogic) for _ in range(repeats))
    theirs = statistics.median(_timed(ngspice) for _ in range(repeats))
    return side, mine, theirs


def table(context, timer, point, flavour):
    """Wall time of ELogic and of ngspice over the arc of a point at every slew and load of the build's starting
    grid, ELogic reusing its rest from one point to the next as a build does."""
    kind, related, pin, index, rising, _, _ = point
    name = cell_name(kind, flavour)
    side = side_state(timer.circuit, related, pin, index)
    folder = Path(context.build) / "kit" / "cells"
    grid = [(slew, load) for slew in TABLE_SLEWS for load in TABLE_LOADS]
    timer.forget()
    mine = _timed(lambda: [timer.arc(related, pin, rising, slew, load, side) for slew, load in grid])
    theirs = _timed(lambda: [direct.arc_point(context.session, name, related, pin, rising, slew, load, side, folder,
                                              steps=NGSPICE_STEPS) for slew, load in grid])
    return mine, theirs


def path_ratios(context, log, folder=Path("build/run/bench")):
    """The whole search of each case, and ELogic on its slowest reported path, with its passes and side states and
    nothing reused, against one ngspice run of that path (finding P5)."""
    found = {}
    for case in path_compare.load_cases():
        design = path_compare.map_case(case, folder)
        loads = {net: float(value) for net, value in case["loads_ff"].items()}
        timer = paths.PathTimer(design, context, case.get("comparison_case", {}), loads,
                                slew_ps=float(case["slew_ps"]), wire_load=paths.library_wire_load(design))
        slowest, seconds = timer.run()
        arrival = max((each for (net, _), each in slowest.items() if net in design.outputs),
                      key=lambda each: each.time_ps)
        vector = timer.vector_pair(arrival)
        if vector is None:
            raise path_compare.CompareError(f"{case['name']}: no vector sensitises its slowest path")
        mine = statistics.median(_timed(lambda: timer.retime(arrival)) for _ in range(REPEATS))
        levels = {**timer.fixed_inputs, **vector}
        start_levels = path_compare.guesses(timer, levels, arrival.start, arrival.start_edge)
        theirs = _timed(lambda: path_spice.path_run(context.session, timer.design, arrival.start,
                                                    arrival.start_edge == "rise", float(case["slew_ps"]), levels, loads,
                                                    [arrival.net], folder, branches=timer.branches,
                                                    guesses=start_levels))
        found[case["name"]] = theirs / mine
        budget = f", budget {SEARCH_BUDGET[case['name']]:g} s" if case["name"] in SEARCH_BUDGET else ""
        log(f"{case['name']}: search {seconds:.2f} s on one core{budget}, {timer.steps} steps; slowest path "
            f"{arrival.start} {arrival.start_edge} to {arrival.net} {arrival.edge}: ELogic {mine * 1e3:.1f} ms, "
            f"ngspice {theirs:.2f} s, path ratio {theirs / mine:.1f} (budget {PATH_BUDGET:g}, goal {PATH_GOAL:g})")
    return found


def run(flavour="R", build="build", log=print):
    """The cold ratio of every point and the table ratio of each kind's first point, ngspice against ELogic with no
    cache; the last line is the least cold ratio."""
    context = Context(build)
    ratios, tables = {}, {}
    for point in POINTS:
        kind, related, pin, _, rising, slew, load = point
        timer = context.timer(kind, flavour)
        side, mine, theirs = cold(context, timer, point, flavour)
        ratios.setdefault(kind, []).append(theirs / mine)
        levels = " ".join(f"{input_pin}={level}" for input_pin, level in side.items())
        log(f"{cell_name(kind, flavour)} {related} {'rise' if rising else 'fall'} to {pin} "
            f"({levels or 'no side inputs'}) slew {slew:g} ps load {load:g} fF: ELogic {mine * 1e3:.2f} ms, "
            f"ngspice {theirs * 1e3:.2f} ms, cold ratio {theirs / mine:.1f}")
        if kind not in tables:
            mine, theirs = table(context, timer, point, flavour)
            tables[kind] = theirs / mine
            log(f"{cell_name(kind, flavour)} {related} to {pin} over {len(TABLE_SLEWS)} slews by {len(TABLE_LOADS)} "
                f"loads: ELogic {mine:.2f} s, ngspice {theirs:.2f} s, table ratio {tables[kind]:.1f}")

    # per kind, then the least over every point
    for kind, found in ratios.items():
        budget = f"{BUDGET:g} at every point" + (f", {MEDIAN_BUDGET[kind]:g} at the median" if kind in MEDIAN_BUDGET else "")
        log(f"{kind}: cold ratio median {statistics.median(found):.2f}, least {min(found):.2f}, table ratio "
            f"{tables[kind]:.2f} (budget {budget})")
    path_ratios(context, log)
    least = min(ratio for found in ratios.values() for ratio in found)
    log(f"speed ratio ngspice/elogic {least:.2f}")
    return least
