"""The unseen-point gate: ELogic at 10 mV against direct ngspice runs of the same cell, off the written grid."""

import concurrent.futures
import json
import math
import multiprocessing
from pathlib import Path

from novolt.characterise import CORNER, KINDS, LIBRARY, Context, Evaluator, cell_name
from novolt.kit import FLAVOURS
from novolt.netlist import logic
from novolt.spice import direct

# Halfway on both axes of the written grid, inside its last interval on both axes, and the three points that
# findings R8, R11 and R1 of the design review name. The last two lie on the grid's corner, so ELogic did see
# them while the tables were built. None of the others is a point that the build evaluates.
POINTS = (
    (15.0, 2.16, "halfway"),
    (60.0, 8.64, "halfway"),
    (200.0, 17.28, "halfway"),
    (280.0, 34.56, "last interval"),
    (240.0, 4.32, "R8"),
    (5.0, 0.72, "R11"),
    (320.0, 0.72, "R1"),
)
SHARE, FLOOR_PS = 0.05, 2.0
STEP = 0.01


def allowed(reference):
    return max(SHARE * abs(reference), FLOOR_PS)


def error_share(found, reference):
    """The error as a share of what is allowed: above 1 is a miss."""
    if not (math.isfinite(found) and math.isfinite(reference)):
        return math.inf
    return abs(found - reference) / allowed(reference)


def _cell(job):
    build, kind, flavour = job
    context = Context(build, step=STEP)
    name = cell_name(kind, flavour)
    timer = context.timer(kind, flavour)
    rows = []
    for arc in Evaluator(timer).arcs:
        for state in arc.side_states:
            for rising in (True, False):
                for slew, load, why in POINTS:
                    mine = timer.arc(arc.related, arc.pin, rising, slew, load, state.values)
                    theirs = direct.arc_point(context.session, name, arc.related, arc.pin, rising, slew, load,
                                              state.values, Path(build) / "kit" / "cells", context.cache)
                    if mine["edge"] != theirs["edge"]:
                        raise RuntimeError(f"{name} {arc.related}: ELogic gives a {mine['edge']} edge and ngspice a {theirs['edge']} edge")
                    edge = mine["edge"]
                    for quantity in (f"cell_{edge}", f"{edge}_transition"):
                        rows.append({"cell": name, "related": arc.related, "pin": arc.pin, "when": logic.when(state) or "",
                                     "input": "rise" if rising else "fall", "slew_ps": slew, "load_ff": load, "why": why,
                                     "quantity": quantity, "elogic_ps": mine[quantity], "ngspice_ps": theirs[quantity],
                                     "share": error_share(mine[quantity], theirs[quantity])})
    return name, rows


def run(root=".", jobs=1, log=print):
    """Exit status 0 when every point of every cell in the written library lies within 5% or 2 ps, else 1.

    Cells that are characterised but left out of the library are measured too and reported, not gated.
    """
    build = str(Path(root) / "build")
    cells = [(build, kind, flavour) for kind in KINDS for flavour in FLAVOURS]
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("spawn")) as pool:
            results = list(pool.map(_cell, cells))
    else:
        results = [_cell(job) for job in cells]
    lines = ["# Unseen points", "", "ELogic at 10 mV states against direct ngspice runs of the kit netlist, made by `novolt correlate`.",
             "A share of 1 is the bound of 5% or 2 ps, whichever is larger.", "",
             "| cell | figures | worst share | at | ELogic ps | ngspice ps | library |", "|---|---|---|---|---|---|---|"]
    failed = False
    for name, rows in results:
        worst = max(rows, key=lambda row: row["share"])
        where = f"{worst['related']} {worst['input']} {worst['when']} {worst['quantity']} at {worst['slew_ps']:g} ps, {worst['load_ff']:g} fF".replace("  ", " ")
        misses = [row for row in rows if row["share"] > 1]
        gated = name.split("_ASAP7_")[0] in LIBRARY
        failed |= gated and bool(misses)
        lines.append(f"| {name} | {len(rows)} | {worst['share']:.2f} | {where} | {worst['elogic_ps']:.2f} | "
                     f"{worst['ngspice_ps']:.2f} | {'written' if gated else 'left out'} |")
        log(f"{name}{'' if gated else ' (left out of the library)'}: worst {worst['share']:.2f} of the bound ({where}: "
            f"ELogic {worst['elogic_ps']:.2f} ps, ngspice {worst['ngspice_ps']:.2f} ps), {len(misses)} of {len(rows)} figures miss")
    report = Path(root) / "build" / "reports" / "unseen.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    table = Path(root) / "build" / "reports" / "unseen.json"
    table.write_text(json.dumps([row for _, rows in results for row in rows], indent=1))
    log(f"wrote {report}; {'some points of the written library miss' if failed else 'every point of the written library is within the bound'}")
    return 1 if failed else 0
