"""The coarse-step check: the mixed scheme at 28 mV states on stacked arcs, against direct ngspice runs."""

import math
from pathlib import Path

from novolt.characterise import RULE, Context, cell_name
from novolt.correlate import unseen
from novolt.spice import direct

# The paper's 25-state set scaled to 0.7 V. At 70 mV, its 10-state set, the mixed scheme missed 10% or 4 ps on
# seven of these 56 runs (worst 2.84 times that bound, the AOI21xp5_L rise slew at 291 ps), so we take the
# coarsest step of the state-step curve at which it meets the bound.
STEP = 0.028
SCHEME = "mixed"
SHARE, FLOOR_PS = 0.10, 4.0
ARCS = (
    ("NAND2xp5", "R", "A", {"B": 1}),
    ("NOR2xp33", "R", "A", {"B": 0}),
    ("AOI21xp5", "R", "A1", {"A2": 1, "B": 0}),
    ("AOI21xp5", "L", "A2", {"A1": 1, "B": 0}),
    ("OAI22xp33", "R", "B2", {"A1": 1, "A2": 1, "B1": 0}),
    ("OAI22xp33", "SL", "A1", {"A2": 0, "B1": 1, "B2": 1}),
    ("MAJIxp5", "R", "A", {"B": 1, "C": 0}),
)
POINTS = ((25.2, 1.81), (91.6, 3.63), (132.0, 14.5), (291.0, 0.907))
VDD = 0.7


class CoarseError(Exception):
    pass


def judge(row):
    """The reasons a row of the check misses, empty when it passes."""
    try:
        end, rail = float(row["output_end"]), float(row["rail"])
        pairs = [(quantity, float(row[f"elogic_{quantity}"]), float(row[f"ngspice_{quantity}"]))
                 for quantity in ("delay", "transition")]
    except (KeyError, TypeError, ValueError) as error:
        raise CoarseError(f"a row of the coarse-step check is incomplete: {error}") from None
    if not (math.isfinite(end) and math.isfinite(rail)):
        raise CoarseError(f"a row of the coarse-step check ends at {end} V with its rail at {rail} V")
    reasons = []
    if not abs(end - rail) < 1e-9:
        reasons.append(f"the output ends at {end:.3f} V, short of its rail at {rail:g} V")
    for quantity, mine, theirs in pairs:
        if not math.isfinite(theirs):
            raise CoarseError(f"the ngspice {quantity} is not finite")
        if unseen.error_share(mine, theirs, SHARE, FLOOR_PS) > 1:
            reasons.append(f"{quantity} {mine:.2f} ps against {theirs:.2f} ps is past the coarse-step bound of "
                           f"{unseen.allowed(theirs, SHARE, FLOOR_PS):.2f} ps")
    return reasons


def run(root=".", log=print):
    """Exit status 0 when every run reaches its rail within 10% or 4 ps of ngspice, else 1."""
    build = Path(root) / "build"
    context = Context(build, step=STEP, rule=RULE, scheme=SCHEME)
    folder = build / "kit" / "cells"
    lines = ["# Coarse-step check", "",
             f"The mixed scheme with {STEP * 1e3:g} mV states and the {RULE} rule against direct ngspice runs, made by "
             "`novolt correlate --coarse`. Each run must reach its rail, and delay and transition must lie within "
             f"{SHARE:.0%} or {FLOOR_PS:g} ps of ngspice.", "",
             "| cell | related | input | slew ps | load fF | end V | delay ps | ngspice | transition ps | ngspice | ELogic-2 calls |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    missed = 0
    for kind, flavour, related, side in ARCS:
        name = cell_name(kind, flavour)
        timer = context.timer(kind, flavour)
        for rising in (True, False):
            for slew, load in POINTS:
                mine = timer.arc(related, "Y", rising, slew, load, side)
                theirs = direct.arc_point(context.session, name, related, "Y", rising, slew, load, side, folder,
                                          context.cache)
                edge = theirs["edge"]
                row = {"output_end": mine["output_end"], "rail": VDD if edge == "rise" else 0.0,
                       "elogic_delay": mine.get(f"cell_{edge}", math.inf), "ngspice_delay": theirs[f"cell_{edge}"],
                       "elogic_transition": mine.get(f"{edge}_transition", math.inf),
                       "ngspice_transition": theirs[f"{edge}_transition"]}
                reasons = judge(row)
                where = f"{name} {related} {'rise' if rising else 'fall'} at {slew:g} ps, {load:g} fF"
                for reason in reasons:
                    log(f"{where}: {reason}")
                missed += bool(reasons)
                lines.append(f"| {name} | {related} | {'rise' if rising else 'fall'} | {slew:g} | {load:g} | "
                             f"{row['output_end']:.3f} | {row['elogic_delay']:.2f} | {row['ngspice_delay']:.2f} | "
                             f"{row['elogic_transition']:.2f} | {row['ngspice_transition']:.2f} | {mine['elogic2_calls']} |")
    runs = len(ARCS) * 2 * len(POINTS)
    report = build / "reports" / "coarse.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    log(f"wrote {report}; {missed} of {runs} coarse-step runs miss")
    return 1 if missed else 0
