"""The state-step curve: ELogic's error, time and ELogic-2 calls against its voltage states, step rule and scheme."""

import concurrent.futures
import dataclasses
import json
import math
import multiprocessing
import statistics
import time
from pathlib import Path

import numpy as np

from novolt.characterise import VDD, Context, cell_name
from novolt.correlate.unseen import FLOOR_PS, SHARE, UNSEEN, error_share
from novolt.elogic.engine import RULES, SCHEMES
from novolt.kit import Kit
from novolt.spice import direct
from novolt.tables.states import graded, stepped

PIN = "Y"
STEPS_MV = (5, 10, 20, 28, 50, 70, 100, 200)
# Grade two sets finest at 0.34 V, between the V_inv of the three flavours from the tables (R 0.348, L 0.337 and
# SL 0.332 V), with steps about three times as long at the rails. They hold as many states as the 70 mV and 50 mV
# sets, which are their uniform partners.
CENTRE, RATIO = 0.34, 3.0
PARTNERS_MV = (70, 50)
FIGURES = ("delay", "transition")
FIELDS = ("point", "edge", "output_end", "delay_elogic_ps", "delay_ngspice_ps", "transition_elogic_ps",
          "transition_ngspice_ps", "elogic_ms", "ngspice_ms", "elogic2_calls")


@dataclasses.dataclass(frozen=True)
class Point:
    kind: str
    flavour: str
    related: str
    side: tuple
    rising: bool
    slew_ps: float
    load_ff: float

    @property
    def cell(self):
        return cell_name(self.kind, self.flavour)

    @property
    def levels(self):
        return dict(self.side)


# Most points are stacked arcs at the slow, light corner of 291 ps and 0.907 fF, where coarse steps and ELogic-1
# alone are weakest. INVx1 is the single-device reference, and each flavour has four to six points.
POINTS = (
    Point("INVx1", "R", "A", (), True, 291.0, 0.907),
    Point("INVx1", "SL", "A", (), False, 6.3, 0.907),
    Point("NAND2xp5", "L", "A", (("B", 1),), True, 291.0, 0.907),
    Point("NAND2xp5", "SL", "B", (("A", 1),), True, 12.6, 7.26),
    Point("NAND2xp5", "R", "A", (("B", 1),), False, 25.2, 1.81),
    Point("AOI21xp5", "R", "A1", (("A2", 1), ("B", 0)), True, 291.0, 0.907),
    Point("AOI21xp5", "L", "A2", (("A1", 1), ("B", 0)), True, 291.0, 1.14),
    Point("AOI21xp5", "SL", "B", (("A1", 0), ("A2", 0)), False, 291.0, 0.907),
    Point("AOI21xp5", "R", "B", (("A1", 1), ("A2", 0)), True, 132.0, 14.5),
    Point("OAI22xp33", "R", "A1", (("A2", 0), ("B1", 1), ("B2", 0)), False, 291.0, 0.907),
    Point("OAI22xp33", "L", "B1", (("A1", 1), ("A2", 1), ("B2", 0)), True, 291.0, 0.907),
    Point("OAI22xp33", "SL", "A2", (("A1", 0), ("B1", 1), ("B2", 1)), True, 50.4, 29.0),
    Point("MAJIxp5", "SL", "A", (("B", 0), ("C", 1)), True, 291.0, 0.907),
    Point("MAJIxp5", "R", "C", (("A", 0), ("B", 1)), False, 264.0, 29.0),
    Point("MAJIxp5", "L", "B", (("A", 1), ("C", 0)), True, 183.0, 3.63),
)


def state_sets():
    """(label, states, uniform partner's label) of every set: the uniform steps, then the graded sets."""
    found = [(f"{step} mV", stepped(step / 1e3), None) for step in STEPS_MV]
    for partner in PARTNERS_MV:
        count = len(stepped(partner / 1e3))
        found.append((f"graded {count}", graded(count, CENTRE, RATIO), f"{partner} mV"))
    return found


def unreached(states, lower, upper, vdd=VDD):
    """(edge, volts) of each output edge whose slew threshold lies beyond the outermost midpoint between the rails.

    An output's waveform runs through the midpoints it crossed, so a falling output never passes below the midpoint
    above 0 V and a rising output never above the midpoint below VDD.
    """
    states = np.asarray(states, dtype=float)
    bottom = states[states > 1e-9].min() / 2
    top = (states[states < vdd - 1e-9].max() + vdd) / 2
    found = []
    if bottom > lower * vdd:
        found.append(("fall", bottom))
    if top < upper * vdd:
        found.append(("rise", top))
    return found


def combinations():
    """Every state set under each step rule and each scheme."""
    return [{"states": label, "count": len(states), "volts": states.tolist(), "rule": rule, "scheme": scheme}
            for label, states, _ in state_sets() for rule in RULES for scheme in SCHEMES]


# worker processes

_BASE = None


def _base(build):
    """The worker's context for ngspice and the Norton tables, made once."""
    global _BASE
    if _BASE is None:
        _BASE = Context(build)
    return _BASE


def _reference(job):
    """ngspice's delay and transition at one point, and the time of one run without the cache."""
    build, point = job
    context = _base(build)
    folder = Path(build) / "kit" / "cells"
    arguments = (point.cell, point.related, PIN, point.rising, point.slew_ps, point.load_ff, point.levels, folder)

    # Read the Liberty header untimed, since later runs find it cached. The timed run comes before the cached one,
    # so that it always loads its circuit afresh, as it would if the cache missed.
    direct.arc_bench(context.session.kit, *arguments)
    started = time.perf_counter()
    direct.arc_point(context.session, *arguments)
    elapsed = time.perf_counter() - started
    found = direct.arc_point(context.session, *arguments, context.cache)
    edge = found["edge"]
    return {"edge": edge, "delay_ps": found[f"cell_{edge}"], "transition_ps": found[f"{edge}_transition"],
            "ngspice_ms": elapsed * 1e3}


def _combination(job):
    """ELogic at every point under one combination, each on a fresh timer and timed once."""
    build, combination, references = job
    base = _base(build)
    context = Context(build, rule=combination["rule"], scheme=combination["scheme"], states=combination["volts"])
    # Share the worker's Norton tables, which do not depend on the states, rule or scheme.
    context.tables = base.tables
    rows = []
    for number, (point, reference) in enumerate(zip(POINTS, references), 1):
        timer = context.timer(point.kind, point.flavour)
        started = time.perf_counter()
        found = timer.arc(point.related, PIN, point.rising, point.slew_ps, point.load_ff, point.levels)
        elapsed = time.perf_counter() - started

        # An output that moves the wrong way has no figure for ngspice's edge.
        edge = reference["edge"]
        same = found["edge"] == edge
        rows.append({
            "point": f"P{number}", "cell": point.cell, "related": point.related, "side": point.levels,
            "input": "rise" if point.rising else "fall", "slew_ps": point.slew_ps, "load_ff": point.load_ff,
            "edge": edge, "elogic_edge": found["edge"], "output_end": found["output_end"],
            "delay_elogic_ps": found[f"cell_{edge}"] if same else math.inf, "delay_ngspice_ps": reference["delay_ps"],
            "transition_elogic_ps": found[f"{edge}_transition"] if same else math.inf,
            "transition_ngspice_ps": reference["transition_ps"],
            "elogic_ms": elapsed * 1e3, "ngspice_ms": reference["ngspice_ms"],
            "elogic2_calls": found["elogic2_calls"], "events": found["events"],
        })
    return rows


# summary of one combination

def _number(row, at, field, finite=True):
    value = row[field]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"row {at}: {field} is no number: {value!r}")
    if finite and not math.isfinite(value):
        raise ValueError(f"row {at}: {field} is not finite: {value!r}")
    return value


def _checked(row, at):
    if not isinstance(row, dict):
        raise ValueError(f"row {at} is no record: {row!r}")
    missing = [field for field in FIELDS if field not in row]
    if missing:
        raise ValueError(f"row {at} has no {', '.join(missing)}")
    if not isinstance(row["point"], str) or not row["point"]:
        raise ValueError(f"row {at}: the point is named by {row['point']!r}")
    if row["edge"] not in ("rise", "fall"):
        raise ValueError(f"row {at}: the edge is {row['edge']!r}, neither rise nor fall")
    for figure in FIGURES:
        _number(row, at, f"{figure}_elogic_ps", finite=False)
        if _number(row, at, f"{figure}_ngspice_ps") <= 0:
            raise ValueError(f"row {at}: ngspice gives a {figure} of {row[f'{figure}_ngspice_ps']} ps")
    _number(row, at, "output_end")
    for field in ("elogic_ms", "ngspice_ms"):
        if _number(row, at, field) < 0:
            raise ValueError(f"row {at}: {field} is negative")
    calls = row["elogic2_calls"]
    if isinstance(calls, bool) or not isinstance(calls, int) or calls < 0:
        raise ValueError(f"row {at}: elogic2_calls is no count: {calls!r}")


def summary(rows, vdd=VDD):
    """One combination over its points: the worst and median share of the bound over delay and transition, the
    median error in percent, the points that did not settle or ended short of the rail, median times per point and
    the ELogic-2 calls summed.

    A figure that is not finite counts as an infinite share and error, and its point as one that did not settle.
    """
    if not rows:
        raise ValueError("there is no row to summarise")
    shares, errors = [], []
    worst_share, worst_at = -math.inf, None
    not_settled = short = calls = 0
    for at, row in enumerate(rows):
        _checked(row, at)

        # both figures of the point
        settled = True
        for figure in FIGURES:
            mine, theirs = row[f"{figure}_elogic_ps"], row[f"{figure}_ngspice_ps"]
            share = error_share(mine, theirs)
            settled = settled and math.isfinite(mine)
            shares.append(share)
            errors.append(100 * abs(mine - theirs) / theirs if math.isfinite(mine) else math.inf)
            if share > worst_share:
                worst_share, worst_at = share, f"{row['point']} {figure}"
        not_settled += not settled

        # final state against the rail of the edge
        rail = vdd if row["edge"] == "rise" else 0.0
        short += abs(row["output_end"] - rail) > direct.RAIL_SHARE * vdd
        calls += row["elogic2_calls"]
    return {
        "points": len(rows), "worst_share": worst_share, "worst_at": worst_at,
        "median_share": statistics.median(shares), "median_error_pct": statistics.median(errors),
        "not_settled": not_settled, "short_of_rail": short, "elogic2_calls": calls,
        "elogic_ms": statistics.median(row["elogic_ms"] for row in rows),
        "ngspice_ms": statistics.median(row["ngspice_ms"] for row in rows),
    }


# report

def _share(value):
    return f"{value:.2f}" if math.isfinite(value) else "inf"


def _percent(value):
    return f"{value:.1f}" if math.isfinite(value) else "inf"


def report(table, references, seconds, jobs, lower, upper):
    """The Markdown report of the table rows, one per combination, with lower and upper the slew thresholds as
    shares of VDD."""
    lines = [
        "# State-step curve",
        "",
        f"We ran ELogic at {len(POINTS)} arc points under every state set, step rule and scheme, and compared each "
        "point with one direct ngspice run of the kit netlist. A share of 1 is the bound of "
        f"{SHARE:.0%} or {FLOOR_PS:g} ps, whichever is larger. This is a report, not a gate.",
        "",
        f"`novolt curve --jobs {jobs}` took {seconds:.0f} s, ngspice results coming from the cache where it held them.",
        "",
        "## Points",
        "",
        "| point | cell | arc | side | input | slew ps | load fF | ngspice delay ps | ngspice transition ps | ngspice ms |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for number, (point, reference) in enumerate(zip(POINTS, references), 1):
        side = " ".join(f"{pin}={level}" for pin, level in point.side) or "none"
        lines.append(f"| P{number} | {point.cell} | {point.related} to {PIN} | {side} | {'rise' if point.rising else 'fall'} | "
                     f"{point.slew_ps:g} | {point.load_ff:g} | {reference['delay_ps']:.2f} | "
                     f"{reference['transition_ps']:.2f} | {reference['ngspice_ms']:.1f} |")

    # one row per combination
    lines += [
        "",
        "## Error and time by combination",
        "",
        "Shares and errors run over both figures of every point. A point does not settle when its delay or transition "
        "is not finite, and its figures then count as infinite. Short of rail counts points whose output ended more "
        f"than {direct.RAIL_SHARE:.0%} of VDD from the rail. Times are medians over the points, ELogic's the wall time "
        "of one arc on a fresh timer, which includes settling the starting state, and ngspice's one run without the "
        "cache in the same command.",
        "",
        "| states | count | rule | scheme | worst share | at | median share | median error % | not settled | "
        "short of rail | ELogic ms | ngspice ms | ngspice / ELogic | ELogic-2 calls |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in table:
        lines.append(f"| {row['states']} | {row['count']} | {row['rule']} | {row['scheme']} | {_share(row['worst_share'])} | "
                     f"{row['worst_at']} | {_share(row['median_share'])} | {_percent(row['median_error_pct'])} | "
                     f"{row['not_settled']} | {row['short_of_rail']} | {row['elogic_ms']:.1f} | {row['ngspice_ms']:.1f} | "
                     f"{row['ngspice_ms'] / row['elogic_ms']:.1f} | {row['elogic2_calls']} |")

    # thresholds beyond the midpoints
    lines.append("")
    opposite = {"fall": ("falling", "rising", f"{lower:.0%}"), "rise": ("rising", "falling", f"{upper:.0%}")}
    for label, states, _ in state_sets():
        for edge, volts in unreached(states, lower, upper):
            named, other, share = opposite[edge]
            lines.append(f"With the {label} states the outermost midpoint on the {named} side is {volts * 1e3:.0f} mV, "
                         f"beyond the {share} slew threshold, so a {named} output has no finite transition, and a "
                         f"{other} output's {share} crossing is interpolated from the run's first event. Such points "
                         "count as not settled even where the output reached its rail.")

    # graded sets against their partners
    lines += ["", "## Graded sets", ""]
    by_name = {(row["states"], row["rule"], row["scheme"]): row for row in table}
    for label, states, partner in state_sets():
        if partner is None:
            continue
        pairs = [(by_name[label, rule, scheme], by_name[partner, rule, scheme]) for rule in RULES for scheme in SCHEMES]
        lower_median = sum(mine["median_share"] < theirs["median_share"] for mine, theirs in pairs)
        lower_worst = sum(mine["worst_share"] < theirs["worst_share"] for mine, theirs in pairs)
        fewer = sum(mine["not_settled"] < theirs["not_settled"] for mine, theirs in pairs)
        more = sum(mine["not_settled"] > theirs["not_settled"] for mine, theirs in pairs)
        same = len(pairs) - fewer - more
        lines += [
            f"The {label} set holds {len(states)} states, as the {partner} set does: "
            f"{', '.join(f'{volts:.3f}' for volts in states)} V.",
            f"Against the {partner} set it has the lower median share in {lower_median} of {len(pairs)} combinations "
            f"and the lower worst share in {lower_worst}. Fewer of its points fail to settle in {fewer} "
            f"combinations, more in {more} and as many in {same}.",
            "",
            f"| rule | scheme | worst {label} | worst {partner} | median {label} | median {partner} | "
            f"not settled {label} | not settled {partner} |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for mine, theirs in pairs:
            lines.append(f"| {mine['rule']} | {mine['scheme']} | {_share(mine['worst_share'])} | {_share(theirs['worst_share'])} | "
                         f"{_share(mine['median_share'])} | {_share(theirs['median_share'])} | {mine['not_settled']} | "
                         f"{theirs['not_settled']} |")
        lines.append("")
    return "\n".join(lines).rstrip() + "\n"


def run(root=".", jobs=1, log=print):
    """Write build/reports/state-step.md and its rows as JSON; 0 once written. Failures raise."""
    started = time.monotonic()
    build = str(Path(root) / "build")
    chosen = combinations()

    # ngspice once per point, then ELogic per combination
    table = []
    pool = None
    if jobs > 1:
        pool = concurrent.futures.ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("spawn"))
    mapped = pool.map if pool else map
    try:
        references = list(mapped(_reference, [(build, point) for point in POINTS]))
        log(f"ngspice ran {len(references)} points")
        results = mapped(_combination, [(build, combination, references) for combination in chosen])

        # one table row per combination, as each finishes
        for combination, rows in zip(chosen, results):
            found = summary(rows)
            table.append({**{key: combination[key] for key in ("states", "count", "rule", "scheme")}, **found,
                          "rows": rows})
            log(f"{combination['states']} {combination['rule']} {combination['scheme']}: worst "
                f"{_share(found['worst_share'])} at {found['worst_at']}, median {_share(found['median_share'])}, "
                f"{found['not_settled']} not settled, ELogic {found['elogic_ms']:.1f} ms, "
                f"{found['elogic2_calls']} ELogic-2 calls, {time.monotonic() - started:.0f} s")
    finally:
        if pool:
            pool.shutdown(cancel_futures=True)

    # The thresholds most likely to lie beyond the midpoints, over the flavours of the points.
    kit = Kit()
    trips = [kit.header(flavour).trip_points for flavour in sorted({point.flavour for point in POINTS})]
    lower = min(trip.lower["fall"] for trip in trips)
    upper = max(trip.upper["rise"] for trip in trips)

    seconds = time.monotonic() - started
    folder = Path(root) / "build" / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "state-step.md").write_text(report(table, references, seconds, jobs, lower, upper))
    (folder / "state-step.json").write_text(json.dumps(table, indent=1))
    log(f"wrote {folder / 'state-step.md'} in {seconds:.0f} s")
    return 0
