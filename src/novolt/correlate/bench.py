"""Speed of ELogic against ngspice on the same arc points, in one process."""

import statistics
import time
from pathlib import Path

from novolt.characterise import Context, cell_name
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
# The specification holds FAx1 and XOR2xp5 to twice the ratio of a one-stage cell. It names no ratio for BUFx4, the
# third two-stage kind, and we hold it to the same.
TWO_STAGE = ("XOR2xp5", "FAx1", "BUFx4")
BUDGET, TWO_STAGE_BUDGET = 10.0, 20.0


class BenchError(Exception):
    pass


def side_state(circuit, related, pin, index):
    """The side input levels of one side state of an arc, as novolt.netlist.logic names them; levels given as a
    mapping stand as they are."""
    if isinstance(index, dict):
        return index
    for arc in logic.arcs(circuit):
        if arc.related == related and arc.pin == pin:
            if not 0 <= index < len(arc.side_states):
                raise BenchError(f"{circuit.name} {related} to {pin} has {len(arc.side_states)} side states, "
                                 f"not a state {index}")
            return arc.side_states[index].values
    raise BenchError(f"{circuit.name} has no arc from {related} to {pin}")


def run(flavour="R", build="build", log=print):
    """Median wall time of each point over its repeats, ELogic against ngspice with no cache, and the ratio per
    kind and over every point; the last line is the overall ratio."""
    context = Context(build)
    folder = Path(build) / "kit" / "cells"
    ratios = {}
    for kind, related, pin, index, rising, slew, load in POINTS:
        timer = context.timer(kind, flavour)
        name = cell_name(kind, flavour)
        side = side_state(timer.circuit, related, pin, index)

        # untimed first runs
        timer.arc(related, pin, rising, slew, load, side)
        direct.arc_point(context.session, name, related, pin, rising, slew, load, side, folder)

        # timed repeats
        elogic, ngspice = [], []
        for _ in range(REPEATS):
            started = time.perf_counter()
            timer.arc(related, pin, rising, slew, load, side)
            elogic.append(time.perf_counter() - started)
            started = time.perf_counter()
            direct.arc_point(context.session, name, related, pin, rising, slew, load, side, folder)
            ngspice.append(time.perf_counter() - started)
        mine, theirs = statistics.median(elogic), statistics.median(ngspice)
        ratios.setdefault(kind, []).append(theirs / mine)
        levels = " ".join(f"{input_pin}={level}" for input_pin, level in side.items())
        log(f"{name} {related} {'rise' if rising else 'fall'} to {pin} ({levels or 'no side inputs'}) slew {slew:g} ps "
            f"load {load:g} fF: ELogic {mine * 1e3:.2f} ms, ngspice {theirs * 1e3:.2f} ms, ratio {theirs / mine:.1f}")

    # per kind, then over every point
    for kind, found in ratios.items():
        budget = TWO_STAGE_BUDGET if kind in TWO_STAGE else BUDGET
        log(f"{kind}: median speed ratio {statistics.median(found):.2f}, least {min(found):.2f} "
            f"(budget {budget:g})")
    every = [ratio for found in ratios.values() for ratio in found]
    log(f"speed ratio ngspice/elogic {statistics.median(every):.2f}")
    return statistics.median(every)
