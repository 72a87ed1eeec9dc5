"""The unseen-point gate: ELogic at the library's state step, rule and scheme against direct ngspice runs of the same
cell, off every point the build runs."""

import concurrent.futures
import json
import math
import multiprocessing
from pathlib import Path

from novolt.characterise import CORNER, KINDS, LIBRARY, RULE, SCHEME, STEP, VDD, Context, Evaluator, cell_name
from novolt.elogic.arc import CellTimer
from novolt.kit import FLAVOURS
from novolt.netlist import logic
from novolt.spice import direct

# Place unseen points a third of the way through intervals of the starting grid on a log scale, one in each slew and
# each load interval and one in the last of both, since the build runs every grid value, halfway point and centre.
# Slew 291 ps, two thirds through the last interval, is added at the thirds of the first load interval, to reach the
# slow, light corner where AOI21xp5 misses. The load interval below the kit's grid, from 0.045 to 0.72 fF, has its
# third at 0.113 fF, judged at a fast and a slow slew.
UNSEEN = (
    (12.6, 0.113),
    (264.0, 0.113),
    (6.3, 0.907),
    (12.6, 7.26),
    (25.2, 1.81),
    (50.4, 29.0),
    (91.6, 3.63),
    (132.0, 14.5),
    (183.0, 3.63),
    (264.0, 29.0),
    (291.0, 0.907),
    (291.0, 1.14),
)
# Also judge the grid corners that findings R11 and R1 of the design review name. The build evaluates them, but
# sign-off judges the written table there too, so they take the same bound.
GRID_POINTS = (
    (5.0, 0.72, "R11"),
    (320.0, 0.72, "R1"),
)
POINTS = tuple((slew, load, "unseen") for slew, load in UNSEEN) + tuple(
    (slew, load, f"grid {finding}") for slew, load, finding in GRID_POINTS)
SHARE, FLOOR_PS = 0.05, 2.0
# Count agreement to one part in a million as sharing, since the build's record rounds to six decimals.
NEAR = 1e-6


def shared(record):
    """The unseen points that share a slew or a load with a point the build evaluated for the cell of record."""
    name = record.get("name") if isinstance(record, dict) else repr(record)
    evaluated = record.get("evaluated") if isinstance(record, dict) else None
    if not isinstance(evaluated, list) or not evaluated:
        raise ValueError(f"{name} holds no record of the points the build evaluated")
    for point in evaluated:
        if not (isinstance(point, list) and len(point) == 2
                and all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in point)):
            raise ValueError(f"{name}: an evaluated point is no positive slew and load: {point!r}")
    slews = {slew for slew, _ in evaluated}
    loads = {load for _, load in evaluated}

    def near(value, seen):
        return any(math.isclose(value, other, rel_tol=NEAR) for other in seen)

    return [(slew, load) for slew, load in UNSEEN if near(slew, slews) or near(load, loads)]


def allowed(reference, share=SHARE, floor_ps=FLOOR_PS):
    return max(share * abs(reference), floor_ps)


def error_share(found, reference, share=SHARE, floor_ps=FLOOR_PS):
    """The error as a share of what is allowed: above 1 is a miss."""
    if not (math.isfinite(found) and math.isfinite(reference)):
        return math.inf
    return abs(found - reference) / allowed(reference, share, floor_ps)


def _cell(job):
    build, kind, flavour = job
    context = Context(build, step=STEP)
    name = cell_name(kind, flavour)
    timer = context.timer(kind, flavour)
    circuit, folder = timer.circuit, Path(build) / "kit" / "cells"
    # The first release ran each cell as one stage, which stays beside the chain of stages as a comparison.
    whole = CellTimer(circuit, context.norton(flavour), context.states, context.kit.header(flavour), VDD,
                      rule=RULE, scheme=SCHEME, chain=False) if len(timer.parts) > 1 else None
    drivers = {node: stage.devices for stage in timer.stages for node in stage.outputs}
    evaluator = Evaluator(timer)
    rows = []
    for arc_index, state_index, rising in evaluator.cases:
        arc = evaluator.arcs[arc_index]
        state = arc.side_states[state_index]
        for slew, load, why in POINTS:
            mine = timer.arc(arc.related, arc.pin, rising, slew, load, state.values)
            if arc.related in circuit.inputs:
                theirs = direct.arc_point(context.session, name, arc.related, arc.pin, rising, slew, load, state.values,
                                          folder, context.cache)
                alone = whole.arc(arc.related, arc.pin, rising, slew, load, state.values) if whole else None
            else:
                theirs = direct.driven_arc_point(context.session, name, arc.related, arc.pin, rising, slew, load,
                                                 state.values, folder, drivers[arc.related], context.cache)
                alone = None
            if mine["edge"] != theirs["edge"]:
                raise RuntimeError(f"{name} {arc.related}: ELogic gives a {mine['edge']} edge and ngspice a {theirs['edge']} edge")
            edge = mine["edge"]
            for quantity in (f"cell_{edge}", f"{edge}_transition"):
                row = {"cell": name, "related": arc.related, "pin": arc.pin, "when": logic.when(state) or "",
                       "input": "rise" if rising else "fall", "slew_ps": slew, "load_ff": load, "why": why,
                       "quantity": quantity, "elogic_ps": mine[quantity], "ngspice_ps": theirs[quantity],
                       "share": error_share(mine[quantity], theirs[quantity])}
                if alone is not None:
                    row |= {"whole_ps": alone[quantity], "whole_share": error_share(alone[quantity], theirs[quantity])}
                rows.append(row)
    return name, rows


def run(root=".", jobs=1, log=print):
    """Exit status 0 when every point of every cell in the written library lies within 5% or 2 ps, else 1.

    Cells that are characterised but left out of the library are measured too and reported, not gated.
    """
    build = str(Path(root) / "build")
    cells = [(build, kind, flavour) for kind in KINDS for flavour in FLAVOURS]

    # no unseen point that the build ran
    for flavour in FLAVOURS:
        for kind in LIBRARY[flavour]:
            path = Path(build) / "cells" / CORNER / f"{cell_name(kind, flavour)}.json"
            try:
                found = shared(json.loads(path.read_text()))
            except (OSError, ValueError) as error:
                log(f"cannot read the build's record of {cell_name(kind, flavour)}: {error}")
                return 1
            if found:
                log(f"{cell_name(kind, flavour)}: the build evaluated a slew or load of the unseen points {found}")
                return 1

    # ELogic and ngspice per cell
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("spawn")) as pool:
            results = list(pool.map(_cell, cells))
    else:
        results = [_cell(job) for job in cells]

    # summary table
    lines = ["# Unseen points", "", f"ELogic at {STEP * 1e3:g} mV states with the {RULE} rule and the {SCHEME} scheme against "
             "direct ngspice runs of the kit netlist, made by `novolt correlate`.",
             "Unseen points lie off every slew and load that the build evaluates. The grid points are the corners of "
             "findings R11 and R1, which the build evaluates, judged against the same bound.",
             "A share of 1 is the bound of 5% or 2 ps, whichever is larger.",
             "The library is written from the chain of stages. The whole-cell column runs the same arcs with the cell "
             "as one stage, as the first release did, and is not gated. Arcs from CON have no whole-cell run, and their "
             "ngspice runs take the netlist with the CON stage taken out and CON driven by the ramp.", "",
             "| cell | points | figures | worst share | at | ELogic ps | ngspice ps | whole cell, worst share | library |",
             "|---|---|---|---|---|---|---|---|---|"]
    failed = False
    for name, rows in results:
        kind, _, flavour = name.partition("_ASAP7_75t_")
        gated = kind in LIBRARY[flavour]
        findings = ", ".join(finding for _, _, finding in GRID_POINTS)
        groups = (("unseen", "unseen points", [row for row in rows if row["why"] == "unseen"]),
                  (f"grid ({findings})", f"grid points ({findings})", [row for row in rows if row["why"] != "unseen"]))

        # worst share of each group
        summaries = []
        for label, said, chosen in groups:
            worst = max(chosen, key=lambda row: row["share"])
            where = (f"{worst['related']} {worst['input']} {worst['when']} {worst['quantity']} at {worst['slew_ps']:g} ps, "
                     f"{worst['load_ff']:g} fF").replace("  ", " ")
            misses = [row for row in chosen if row["share"] > 1]
            failed |= gated and bool(misses)
            compared = [row["whole_share"] for row in chosen if "whole_share" in row]
            beside = f"{max(compared):.2f}" if compared else "one stage"
            lines.append(f"| {name} | {label} | {len(chosen)} | {worst['share']:.2f} | {where} | {worst['elogic_ps']:.2f} | "
                         f"{worst['ngspice_ps']:.2f} | {beside} | {'written' if gated else 'left out'} |")
            summaries.append(f"{said} worst {worst['share']:.2f} of the bound ({where}: ELogic {worst['elogic_ps']:.2f} ps, "
                             f"ngspice {worst['ngspice_ps']:.2f} ps), {len(misses)} of {len(chosen)} figures miss")
        log(f"{name}{'' if gated else ' (left out of the library)'}: {'; '.join(summaries)}")
    report = Path(root) / "build" / "reports" / "unseen.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    table = Path(root) / "build" / "reports" / "unseen.json"
    table.write_text(json.dumps([row for _, rows in results for row in rows], indent=1))
    log(f"wrote {report}; {'some points of the written library miss' if failed else 'every point of the written library is within the bound'}")
    return 1 if failed else 0
