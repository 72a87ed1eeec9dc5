"""The novolt command."""

import argparse
import json
import math
import os
import sys
import time
from pathlib import Path

from novolt import paths
from novolt.characterise import KINDS, RULE, SCHEME, STEP, VDD, BuildError, Context, Evaluator
from novolt.characterise import build as build_library
from novolt.correlate import bench as speed, coarse, curve as steps, path_compare, unseen
from novolt.correlate.coarse import CoarseError
from novolt.correlate.path_compare import CompareError
from novolt.correlate.sta import StaError
from novolt.elogic.engine import RULES, SCHEMES, ELogicError
from novolt.elogic.waveform import WaveformError
from novolt.kit import FLAVOURS, KitError
from novolt.liberty.model import LibertyError
from novolt.liberty.writer import evaluate, names, parse_expression
from novolt.netlist import logic
from novolt.netlist.logic import ArcError
from novolt.netlist.reader import NetlistError
from novolt.paths import DEFAULT_LOAD_FF, DEFAULT_SLEW_PS, PathError
from novolt.spice.cache import CacheError
from novolt.spice.direct import DirectError
from novolt.spice.session import SpiceError
from novolt.tables.norton import TableError
from novolt.tables.states import StateError

# Failures of the package end the command in one line. Anything else is a fault of novolt and keeps its traceback.
ERRORS = (ArcError, BuildError, CacheError, CoarseError, CompareError, DirectError, ELogicError, KitError, LibertyError, NetlistError,
          PathError, SpiceError, StaError, StateError, TableError, WaveformError)


def _list(text, allowed, what):
    found = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [word for word in found if word not in allowed]
    if unknown or not found:
        raise SystemExit(f"novolt: {what} must be some of {', '.join(allowed)}, not {text!r}")
    return found


def _jobs(text):
    return max(1, int(text)) if text else max(1, min(len(os.sched_getaffinity(0)), 8))


def build(arguments):
    flavours = _list(arguments.flavour, FLAVOURS, "--flavour")
    kinds = _list(arguments.cells, KINDS, "--cells")
    command = "novolt build" + (f" --flavour {arguments.flavour}" if arguments.flavour != ",".join(FLAVOURS) else "")
    command += f" --cells {arguments.cells}" if arguments.cells != ",".join(KINDS) else ""
    started = time.monotonic()
    build_library(".", flavours, kinds, _jobs(arguments.jobs), command, log=lambda text: print(text, flush=True))
    print(f"build took {time.monotonic() - started:.0f} s", flush=True)


def _positive(text, what, least=0.0, inclusive=False):
    """A finite number above least (or at it, when inclusive), else one line naming the value."""
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value < least or (value == least and not inclusive):
        bound = f"at least {least:g}" if inclusive else f"above {least:g}"
        raise SystemExit(f"novolt: {what} must be a finite number {bound}, not {text!r}")
    return value


def side_states(arc, text):
    """The side states of the arc under which the Boolean expression text holds, matched by value."""
    if text is None:
        return list(arc.side_states)
    side = set(arc.side_states[0].values)
    try:
        tree = parse_expression(text)
    except LibertyError as error:
        raise SystemExit(f"novolt: --when {text!r} is no Boolean expression ({error})") from None
    unknown = sorted(names(tree) - side)
    if unknown:
        raise SystemExit(f"novolt: --when {text!r} names {', '.join(unknown)}, which is no side input of "
                         f"{arc.related} to {arc.pin}; the side inputs are {', '.join(sorted(side)) or 'none'}")
    return [state for state in arc.side_states if evaluate(tree, state.values)]


def arc(arguments):
    slew = _positive(arguments.slew, "--slew")
    load = _positive(arguments.load, "--load", inclusive=True)
    step = _positive(arguments.step, "--step")
    kind, _, flavour = arguments.cell.partition("_ASAP7_75t_")
    if flavour not in FLAVOURS:
        raise SystemExit(f"novolt: {arguments.cell} is no ASAP7 cell of flavour {', '.join(FLAVOURS)}")

    # arc and side states
    context = Context("build", step=step / 1e3, rule=arguments.rule, scheme=arguments.scheme)
    timer = context.timer(kind, flavour)
    evaluator = Evaluator(timer)
    wanted = [found for found in evaluator.arcs if (found.related, found.pin) == (arguments.related, arguments.pin)]
    if not wanted:
        raise SystemExit(f"novolt: {arguments.cell} has no arc from {arguments.related} to {arguments.pin}")
    states = side_states(wanted[0], arguments.when)
    if not states:
        raise SystemExit(f"novolt: no side state of {arguments.related} to {arguments.pin} meets {arguments.when!r}; "
                         f"they are {', '.join(logic.when(state) or '1' for state in wanted[0].side_states)}")

    # slowest matching side state
    rising = arguments.edge == "rise"
    found = []
    for state in states:
        result = timer.arc(arguments.related, arguments.pin, rising, slew, load, state.values)
        found.append((result[f"cell_{result['edge']}"], state, result))
    delay, state, result = max(found, key=lambda entry: entry[0])
    edge = result["edge"]
    print(json.dumps({
        "cell": arguments.cell, "related_pin": arguments.related, "pin": arguments.pin,
        "input_edge": arguments.edge, "when": logic.when(state) or None, "slew_ps": slew, "load_ff": load,
        "states_mv": step, "rule": timer.engine.rule, "scheme": timer.engine.scheme,
        "elogic2_calls": sum(entry[2]["elogic2_calls"] for entry in found), f"cell_{edge}": round(result[f"cell_{edge}"], 4),
        f"{edge}_transition": round(result[f"{edge}_transition"], 4), "vinv_delay": round(result["vinv_delay"], 4),
        "vinv": round(timer.vinv, 6), "vdd": VDD,
    }))


def _assignments(texts, what, parse):
    found = {}
    for text in texts or ():
        name, equals, value = text.partition("=")
        if not equals or not name.strip():
            raise SystemExit(f"novolt: {what} takes NET=VALUE, not {text!r}")
        found[name.strip()] = parse(value.strip(), f"{what} {text}")
    return found


def _case_value(text, what):
    if text not in ("0", "1"):
        raise SystemExit(f"novolt: {what}: a case value is 0 or 1")
    return int(text)


def path(arguments):
    slew = _positive(arguments.slew, "--slew")
    loads = _assignments(arguments.load, "--load", lambda text, what: _positive(text, what, inclusive=True))
    cases = _assignments(arguments.case, "--case", _case_value)
    if (arguments.start is None) != (arguments.edge is None):
        raise SystemExit("novolt: --from and --edge go together")
    design = paths.read_design(arguments.netlist, arguments.top)
    wire_load = None if arguments.no_wires else paths.library_wire_load(design)
    timer = paths.PathTimer(design, Context("build"), cases, loads, slew_ps=slew, wire_load=wire_load)
    slowest, seconds = timer.run(arguments.start, arguments.edge)
    print(json.dumps(paths.report(slowest, seconds, timer), indent=1))


def bench(arguments):
    speed.run(log=lambda text: print(text, flush=True))


def correlate(arguments):
    if arguments.paths:
        sys.exit(path_compare.run(".", log=lambda text: print(text, flush=True)))
    if arguments.coarse:
        sys.exit(coarse.run(".", log=lambda text: print(text, flush=True)))
    sys.exit(unseen.run(".", _jobs(arguments.jobs), log=lambda text: print(text, flush=True)))


def curve(arguments):
    sys.exit(steps.run(".", _jobs(arguments.jobs), log=lambda text: print(text, flush=True)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novolt", description="ELogic timing of ASAP7 cells, written as Liberty")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("build", help="characterise cells and write the Liberty and Verilog models")
    step.add_argument("--flavour", default=",".join(FLAVOURS))
    step.add_argument("--cells", default=",".join(KINDS), help="kinds; only those in a flavour's library are built")
    step.add_argument("--jobs")
    step.set_defaults(function=build)

    step = commands.add_parser("arc", help="one arc point by ELogic, as JSON")
    step.add_argument("cell")
    step.add_argument("related")
    step.add_argument("pin")
    step.add_argument("--edge", choices=("rise", "fall"), required=True, help="the edge of the related pin")
    step.add_argument("--slew", required=True, help="ps")
    step.add_argument("--load", required=True, help="fF")
    step.add_argument("--when", help="Boolean expression of the side inputs, such as 'A1 & !B1'")
    step.add_argument("--step", default=f"{STEP * 1e3:g}", help="state step in mV, by default the library's")
    step.add_argument("--rule", choices=RULES, default=RULE, help="ELogic-1 step rule, by default the library's")
    step.add_argument("--scheme", choices=SCHEMES, default=SCHEME, help="ELogic-1 alone or the mixed scheme, by default the library's")
    step.set_defaults(function=arc)

    step = commands.add_parser("path", help="the slowest arrival per output and edge of a mapped netlist, as JSON")
    step.add_argument("netlist", help="Yosys JSON, or structural Verilog over the written library")
    step.add_argument("--top", required=True)
    step.add_argument("--slew", default=f"{DEFAULT_SLEW_PS:g}", help=f"ps on every input, {DEFAULT_SLEW_PS:g} by default")
    step.add_argument("--load", action="append", metavar="PORT=FF",
                      help=f"load on an output in fF, {DEFAULT_LOAD_FF:g} on each output by default")
    step.add_argument("--case", action="append", metavar="NET=0|1", help="a net held at a level")
    step.add_argument("--from", dest="start", metavar="PORT", help="search from this input only")
    step.add_argument("--edge", choices=("rise", "fall"), help="the edge of --from")
    step.add_argument("--no-wires", action="store_true",
                      help="nets without the wire of the library's default wire load")
    step.set_defaults(function=path)

    step = commands.add_parser("bench", help="ELogic against ngspice on a fixed list of arc points")
    step.set_defaults(function=bench)

    step = commands.add_parser("correlate", help="the unseen-point gate against direct ngspice runs")
    step.add_argument("--jobs")
    step.add_argument("--coarse", action="store_true", help="the coarse-step check of the mixed scheme instead")
    step.add_argument("--paths", action="store_true", help="the three path comparisons of tests/cases instead")
    step.set_defaults(function=correlate)

    step = commands.add_parser("curve", help="the state-step curve: error and time by state set, rule and scheme")
    step.add_argument("--jobs")
    step.set_defaults(function=curve)

    arguments = parser.parse_args(argv)
    try:
        arguments.function(arguments)
    except ERRORS as error:
        raise SystemExit(f"novolt: {error}".replace("\n", " ")) from None


if __name__ == "__main__":
    main()
