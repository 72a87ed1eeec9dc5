"""Speed of ELogic against ngspice on the same arc points, in one process."""

import statistics
import time
from pathlib import Path

from novolt.characterise import Context, cell_name
from novolt.spice import direct

POINTS = (
    ("INVx1", "A", {}, True, 20.0, 2.88),
    ("INVx1", "A", {}, False, 80.0, 11.52),
    ("INVx1", "A", {}, True, 160.0, 1.44),
    ("INVx1", "A", {}, False, 10.0, 23.04),
    ("NAND2xp5", "A", {"B": 1}, True, 20.0, 2.88),
    ("NAND2xp5", "B", {"A": 1}, False, 80.0, 11.52),
    ("NOR2xp33", "A", {"B": 0}, True, 40.0, 1.44),
    ("NOR2xp33", "B", {"A": 0}, False, 160.0, 5.76),
    ("AOI21xp5", "A1", {"A2": 1, "B": 0}, True, 20.0, 2.88),
    ("AOI21xp5", "B", {"A1": 0, "A2": 0}, False, 80.0, 11.52),
    ("OAI22xp33", "B2", {"A1": 1, "A2": 1, "B1": 0}, True, 40.0, 2.88),
    ("OAI22xp33", "A1", {"A2": 0, "B1": 1, "B2": 1}, False, 160.0, 1.44),
    ("MAJIxp5", "A", {"B": 1, "C": 0}, True, 20.0, 5.76),
    ("MAJIxp5", "C", {"A": 0, "B": 1}, False, 80.0, 2.88),
)
REPEATS = 3


def run(flavour="R", build="build", log=print):
    """Median wall time of each point, ELogic against ngspice with no cache; the last line is the ratio."""
    context = Context(build)
    folder = Path(build) / "kit" / "cells"
    ratios = {}
    for kind, related, side, rising, slew, load in POINTS:
        timer = context.timer(kind, flavour)
        name = cell_name(kind, flavour)

        # untimed first runs
        timer.arc(related, "Y", rising, slew, load, side)
        direct.arc_point(context.session, name, related, "Y", rising, slew, load, side, folder)

        # timed repeats
        elogic, ngspice = [], []
        for _ in range(REPEATS):
            started = time.perf_counter()
            timer.arc(related, "Y", rising, slew, load, side)
            elogic.append(time.perf_counter() - started)
            started = time.perf_counter()
            direct.arc_point(context.session, name, related, "Y", rising, slew, load, side, folder)
            ngspice.append(time.perf_counter() - started)
        mine, theirs = statistics.median(elogic), statistics.median(ngspice)
        ratios.setdefault(kind, []).append(theirs / mine)
        log(f"{name} {related} {'rise' if rising else 'fall'} slew {slew:g} ps load {load:g} fF: "
            f"ELogic {mine * 1e3:.2f} ms, ngspice {theirs * 1e3:.2f} ms")
    for kind, found in ratios.items():
        log(f"{kind}: median speed ratio {statistics.median(found):.2f}")
    every = [ratio for found in ratios.values() for ratio in found]
    log(f"speed ratio ngspice/elogic {statistics.median(every):.2f}")
    return statistics.median(every)
