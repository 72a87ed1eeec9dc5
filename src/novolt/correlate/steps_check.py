"""Step control of the direct runs, measured against runs at a tenth of the earlier cap, min(1 ps, slew / 50)."""

import argparse
import concurrent.futures
import math
import multiprocessing
import os
import time
from pathlib import Path

from novolt.characterise import cell_name
from novolt.kit import Kit
from novolt.netlist import logic, stages
from novolt.netlist.reader import read_cell
from novolt.spice import direct
from novolt.spice.session import Session, SpiceError

# kind, flavour, related pin, output pin, index of the side state among those that novolt.netlist.logic gives the arc
# (or the stage arc from CON), rising input, slew in ps and load in fF
POINTS = (
    ("INVx1", "R", "A", "Y", 0, True, 5.0, 0.72),
    ("INVx1", "R", "A", "Y", 0, False, 320.0, 46.08),
    ("INVx1", "R", "A", "Y", 0, True, 37.0, 11.0),
    ("INVx1", "L", "A", "Y", 0, False, 8.0, 2.2),
    ("INVx1", "SL", "A", "Y", 0, True, 180.0, 0.9),
    ("NAND2xp5", "R", "A", "Y", 0, False, 14.0, 5.0),
    ("NAND2xp5", "R", "B", "Y", 0, True, 250.0, 1.3),
    ("NAND2xp5", "L", "A", "Y", 0, True, 5.0, 46.08),
    ("NOR2xp33", "R", "A", "Y", 0, True, 90.0, 3.0),
    ("NOR2xp33", "R", "B", "Y", 0, False, 5.0, 20.0),
    ("NOR2xp33", "SL", "A", "Y", 0, False, 320.0, 8.0),
    ("AOI21xp5", "R", "A1", "Y", 0, True, 25.0, 30.0),
    ("AOI21xp5", "R", "B", "Y", 2, False, 140.0, 0.72),
    ("AOI21xp5", "L", "B", "Y", 0, True, 320.0, 0.72),
    ("OAI22xp33", "R", "B2", "Y", 2, True, 60.0, 1.8),
    ("OAI22xp33", "R", "A1", "Y", 0, False, 290.0, 15.0),
    ("OAI22xp33", "SL", "B1", "Y", 1, True, 10.0, 46.08),
    ("MAJIxp5", "R", "A", "Y", 1, True, 20.0, 5.76),
    ("MAJIxp5", "R", "C", "Y", 0, False, 200.0, 2.5),
    ("MAJIxp5", "L", "B", "Y", 1, False, 6.0, 0.9),
    ("XOR2xp5", "R", "A", "Y", 0, True, 20.0, 2.9),
    ("XOR2xp5", "R", "B", "Y", 1, False, 320.0, 0.72),
    ("XOR2xp5", "R", "A", "Y", 1, False, 7.0, 40.0),
    ("XOR2xp5", "SL", "B", "Y", 0, True, 110.0, 12.0),
    ("BUFx4", "R", "A", "Y", 0, True, 5.0, 46.08),
    ("BUFx4", "R", "A", "Y", 0, False, 320.0, 0.72),
    ("BUFx4", "L", "A", "Y", 0, True, 70.0, 4.0),
    ("BUFx4", "SL", "A", "Y", 0, False, 15.0, 23.0),
    ("FAx1", "R", "A", "CON", 0, True, 40.0, 2.88),
    ("FAx1", "R", "CI", "CON", 1, False, 320.0, 46.08),
    ("FAx1", "R", "B", "CON", 0, True, 5.0, 0.72),
    ("FAx1", "R", "CI", "SN", 1, False, 80.0, 5.76),
    ("FAx1", "R", "A", "SN", 3, True, 10.0, 20.0),
    ("FAx1", "R", "B", "SN", 0, False, 250.0, 1.1),
    ("FAx1", "R", "CI", "SN", 2, True, 5.0, 46.08),
    ("FAx1", "R", "CON", "SN", 0, True, 20.0, 2.88),
    ("FAx1", "L", "A", "CON", 1, False, 120.0, 9.0),
    ("FAx1", "L", "CI", "SN", 0, True, 30.0, 3.6),
    ("FAx1", "SL", "B", "SN", 2, False, 6.0, 14.0),
    ("FAx1", "SL", "A", "CON", 0, True, 320.0, 0.72),
    ("INVx1", "L", "A", "Y", 0, False, 12.0, 30.0),
    ("INVx1", "SL", "A", "Y", 0, True, 60.0, 1.5),
    ("NAND2xp5", "SL", "B", "Y", 0, False, 28.0, 7.0),
    ("NOR2xp33", "L", "B", "Y", 0, True, 150.0, 0.8),
    ("AOI21xp5", "SL", "A2", "Y", 0, False, 9.0, 3.3),
    ("OAI22xp33", "L", "A2", "Y", 2, True, 45.0, 25.0),
    ("MAJIxp5", "SL", "C", "Y", 1, True, 230.0, 12.0),
    ("XOR2xp5", "L", "A", "Y", 0, False, 17.0, 0.8),
    ("XOR2xp5", "R", "B", "Y", 0, True, 130.0, 5.0),
    ("BUFx4", "R", "A", "Y", 0, True, 40.0, 2.0),
    ("BUFx4", "R", "A", "Y", 0, False, 100.0, 8.0),
    ("BUFx4", "L", "A", "Y", 0, False, 8.0, 12.0),
    ("BUFx4", "SL", "A", "Y", 0, True, 25.0, 40.0),
    ("BUFx4", "SL", "A", "Y", 0, True, 200.0, 2.5),
    ("BUFx4", "L", "A", "Y", 0, True, 11.0, 1.0),
    ("FAx1", "R", "B", "CON", 1, False, 15.0, 9.0),
    ("FAx1", "L", "CI", "SN", 3, False, 200.0, 30.0),
    ("FAx1", "SL", "A", "SN", 1, True, 55.0, 2.0),
    ("FAx1", "R", "CON", "SN", 1, True, 9.0, 6.0),
    ("FAx1", "SL", "CI", "CON", 0, True, 18.0, 0.9),
)

# The fine reference takes a tenth of the earlier cap with the same tolerances.
FINE = direct.StepControl(most_ps=0.1, per_slew=500.0)
CONTROLS = (
    ("min(1 ps, slew/50)", direct.StepControl(most_ps=1.0, per_slew=50.0)),
    ("min(2 ps, slew/25)", direct.StepControl(most_ps=2.0, per_slew=25.0)),
    ("min(4 ps, slew/12.5)", direct.StepControl(most_ps=4.0, per_slew=12.5)),
    ("min(1 ps, slew/50), trtol 1", direct.StepControl(most_ps=1.0, per_slew=50.0, trtol=1.0)),
    ("min(1 ps, slew/50), reltol 3e-3", direct.StepControl(most_ps=1.0, per_slew=50.0, reltol=3e-3)),
    ("min(1 ps, slew/50) on the ramp only", direct.StepControl(most_ps=1.0, per_slew=50.0, ramp_only=True)),
    ("min(1 ps, slew/50) on the ramp, R C/100", direct.StepControl(most_ps=1.0, per_slew=50.0, ramp_only=True,
                                                                   per_tau=100.0)),
    ("R C/50", direct.StepControl(per_tau=50.0)),
    ("R C/100", direct.StepControl(per_tau=100.0)),
    ("R C/200", direct.StepControl(per_tau=200.0)),
    ("R C/300", direct.StepControl(per_tau=300.0)),
    ("R C/400", direct.StepControl(per_tau=400.0)),
    ("R C/100, trtol 1", direct.StepControl(per_tau=100.0, trtol=1.0)),
    ("R C/50, trtol 0.05", direct.StepControl(per_tau=50.0, trtol=0.05)),
    ("R C/50, trtol 0.02", direct.StepControl(per_tau=50.0, trtol=0.02)),
    ("R C/100, trtol 0.05", direct.StepControl(per_tau=100.0, trtol=0.05)),
    ("R C/100, trtol 0.02", direct.StepControl(per_tau=100.0, trtol=0.02)),
    ("R C/200, trtol 0.05", direct.StepControl(per_tau=200.0, trtol=0.05)),
    ("min(1 ps, R C/100)", direct.StepControl(most_ps=1.0, per_tau=100.0)),
    ("min(1 ps, R C/200)", direct.StepControl(most_ps=1.0, per_tau=200.0)),
    ("no cap", direct.StepControl()),
)
SHARE, FLOOR_PS = 0.002, 0.05


class StepCheckError(Exception):
    pass


def allowed(reference, share=SHARE, floor_ps=FLOOR_PS):
    return max(share * abs(reference), floor_ps)


def error_share(found, reference):
    """The difference from the fine run as a share of 0.2% or 0.05 ps, whichever is larger; above 1 is a miss. A
    figure that is missing or no finite number counts as an infinite miss."""
    for figure in (found, reference):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
            return math.inf
    return abs(found - reference) / allowed(reference)


def worst(rows):
    """The row of largest share; the first of equal ones."""
    if not rows:
        raise StepCheckError("no figures to judge")
    return max(rows, key=lambda row: row["share"])


def cheapest(summaries):
    """The summary of least total time among those whose worst share is at most 1."""
    meeting = [summary for summary in summaries if summary["worst"]["share"] <= 1]
    if not meeting:
        raise StepCheckError("no step control lies within the bound on every point")
    return min(meeting, key=lambda summary: summary["seconds"])


def compare(label, point, found, fine):
    """Rows of delay and transition of one control at one point against the fine run."""
    rows = []
    for quantity in ("delay", "transition"):
        mine = found.get(quantity) if isinstance(found, dict) else None
        reference = fine.get(quantity) if isinstance(fine, dict) else None
        rows.append({"control": label, "point": point, "quantity": quantity, "found_ps": mine,
                     "fine_ps": reference, "share": error_share(mine, reference)})
    return rows


def summarise(label, rows, seconds):
    return {"control": label, "worst": worst(rows), "seconds": seconds,
            "misses": sum(row["share"] > 1 for row in rows), "figures": len(rows)}


# worker processes

_SESSION = None


def _session(build):
    global _SESSION
    if _SESSION is None:
        _SESSION = Session(Path(build) / "run" / f"steps{os.getpid()}", Kit())
    return _SESSION


def side_state(circuit, related, pin, index):
    """The side levels, the devices of the driving stage where related is a stage output, and whether the arc's
    ramp must rise, which a stage arc fixes per side state."""
    if related in circuit.outputs:
        for arc, rising in stages.driven_arcs(circuit):
            if arc.related == related and arc.pin == pin:
                drivers = {node: stage.devices for stage in stages.stages(circuit) for node in stage.outputs}
                return arc.side_states[index].values, drivers[related], rising[index]
        raise StepCheckError(f"{circuit.name} has no stage arc from {related} to {pin}")
    return logic.side_levels(circuit, related, pin, index), None, None


def measure(session, point, steps, folder):
    """Delay and transition of one point under one control, and the wall time of its run without the cache."""
    kind, flavour, related, pin, index, rising, slew, load = point
    name = cell_name(kind, flavour)
    circuit = read_cell(session.kit.netlist(flavour), name)
    side, removed, edge = side_state(circuit, related, pin, index)
    if edge is not None and edge != rising:
        raise StepCheckError(f"{name} {related} to {pin} under side state {index} takes a "
                             f"{'rising' if edge else 'falling'} input")
    started = time.perf_counter()
    if removed:
        found = direct.driven_arc_point(session, name, related, pin, rising, slew, load, side, folder, removed,
                                        steps=steps)
    else:
        found = direct.arc_point(session, name, related, pin, rising, slew, load, side, folder, steps=steps)
    seconds = time.perf_counter() - started
    edge = found["edge"]
    return {"delay": found[f"cell_{edge}"], "transition": found[f"{edge}_transition"], "seconds": seconds}


def _point(job):
    """The fine run, then every control at one point. The fine run goes first, so that the timed runs find the
    Liberty header read, as a gate run does. A control whose run fails keeps its error and misses."""
    build, point = job
    session = _session(build)
    folder = Path(build) / "kit" / "cells"
    fine = measure(session, point, FINE, folder)
    found = {}
    for label, steps in CONTROLS:
        try:
            found[label] = measure(session, point, steps, folder)
        except (direct.DirectError, SpiceError) as error:
            found[label] = {"error": str(error), "seconds": math.nan}
    return point, fine, found


def _where(point):
    kind, flavour, related, pin, _, rising, slew, load = point
    return f"{cell_name(kind, flavour)} {related} {'rise' if rising else 'fall'} to {pin} at {slew:g} ps, {load:g} fF"


def run(root=".", jobs=1, log=print):
    """Exit status 0 when the step control of the arc runs lies within the bound of the fine runs on every point,
    else 1. The table gives every control, its worst share and the wall time of the whole sample."""
    build = str(Path(root) / "build")
    work = [(build, point) for point in POINTS]
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("spawn")) as pool:
            results = list(pool.map(_point, work))
    else:
        results = [_point(job) for job in work]

    # each point
    for point, fine, found in results:
        shares = ", ".join(f"{max(row['share'] for row in compare(label, point, found[label], fine)):.2f}"
                           for label, _ in CONTROLS)
        log(f"{_where(point)}: fine delay {fine['delay']:.3f} ps, transition {fine['transition']:.3f} ps, "
            f"{fine['seconds']:.2f} s; worst shares {shares}")

    # each control
    summaries = []
    for label, _ in CONTROLS:
        rows = [row for point, fine, found in results for row in compare(label, point, found[label], fine)]
        seconds = sum(found[label]["seconds"] for _, _, found in results)
        summaries.append(summarise(label, rows, seconds))
        for point, _, found in results:
            if "error" in found[label]:
                log(f"{label} failed at {_where(point)}: {found[label]['error']}")
    fine_seconds = sum(fine["seconds"] for _, fine, _ in results)
    lines = ["| step control | worst share | at | misses | sample time s |", "|---|---|---|---|---|"]
    for summary in summaries:
        at = summary["worst"]
        lines.append(f"| {summary['control']} | {at['share']:.2f} | {_where(at['point'])} {at['quantity']} | "
                     f"{summary['misses']} of {summary['figures']} | {summary['seconds']:.1f} |")
    lines.append(f"| fine reference, min(0.1 ps, slew/500) | | | | {fine_seconds:.1f} |")
    log("\n".join(lines))

    # the cheapest, and the control in use
    chosen = cheapest(summaries)
    log(f"cheapest control within the bound: {chosen['control']}")
    using = next((summary for (label, steps), summary in zip(CONTROLS, summaries) if steps == direct.ARC_STEPS), None)
    if using is None:
        log(f"the arc runs' control {direct.ARC_STEPS} is not among the controls sampled")
        return 1
    log(f"the arc runs use {using['control']}, worst share {using['worst']['share']:.2f}")
    for point, fine, found in results:
        for row in compare(using["control"], point, found[using["control"]], fine):
            if row["share"] > 1:
                log(f"miss of the arc runs at {_where(point)} {row['quantity']}: {row['found_ps']} ps against "
                    f"{row['fine_ps']} ps, {row['share']:.2f} of the bound")
    return 0 if using["worst"]["share"] <= 1 else 1


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="python -m novolt.correlate.steps_check", description=run.__doc__)
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()
    raise SystemExit(run(jobs=max(1, arguments.jobs), log=lambda text: print(text, flush=True)))
