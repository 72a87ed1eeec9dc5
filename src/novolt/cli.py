"""The novolt command."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from novolt.elogic.engine import RULES
from novolt.kit import FLAVOURS


def _list(text, allowed, what):
    found = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [word for word in found if word not in allowed]
    if unknown or not found:
        raise SystemExit(f"novolt: {what} must be some of {', '.join(allowed)}, not {text!r}")
    return found


def _jobs(text):
    return max(1, int(text)) if text else max(1, min(len(os.sched_getaffinity(0)), 8))


def build(arguments):
    from novolt.characterise import LIBRARY, build as run

    flavours = _list(arguments.flavour, FLAVOURS, "--flavour")
    kinds = _list(arguments.cells, LIBRARY, "--cells")
    command = "novolt build" + (f" --flavour {arguments.flavour}" if arguments.flavour != ",".join(FLAVOURS) else "")
    command += f" --cells {arguments.cells}" if arguments.cells != ",".join(LIBRARY) else ""
    started = time.monotonic()
    run(".", flavours, kinds, _jobs(arguments.jobs), command, log=lambda text: print(text, flush=True))
    print(f"build took {time.monotonic() - started:.0f} s", flush=True)


def arc(arguments):
    from novolt.elogic.arc import ELogicError
    from novolt.characterise import Context, Evaluator, VDD
    from novolt.netlist import logic
    from novolt.tables.states import uniform

    kind, _, flavour = arguments.cell.partition("_ASAP7_75t_")
    if flavour not in FLAVOURS:
        raise SystemExit(f"novolt: {arguments.cell} is no ASAP7 cell of flavour {', '.join(FLAVOURS)}")
    options = {"rule": arguments.rule} if arguments.rule else {}
    context = Context("build", step=arguments.step / 1e3, **options)
    timer = context.timer(kind, flavour)
    evaluator = Evaluator(timer)
    wanted = [found for found in evaluator.arcs if (found.related, found.pin) == (arguments.related, arguments.pin)]
    if not wanted:
        raise SystemExit(f"novolt: {arguments.cell} has no arc from {arguments.related} to {arguments.pin}")
    states = [state for state in wanted[0].side_states if arguments.when is None or logic.when(state) == arguments.when.replace(" ", "").replace("&", " & ")]
    if not states:
        raise SystemExit(f"novolt: no side state of {arguments.related} to {arguments.pin} is {arguments.when!r}; "
                         f"they are {', '.join(logic.when(state) or '1' for state in wanted[0].side_states)}")
    rising = arguments.edge == "rise"
    found = []
    for state in states:
        try:
            result = timer.arc(arguments.related, arguments.pin, rising, arguments.slew, arguments.load, state.values)
        except ELogicError as error:
            raise SystemExit(f"novolt: {error}")
        found.append((result.get(f"cell_{result['edge']}"), state, result))
    delay, state, result = max(found, key=lambda entry: entry[0])
    edge = result["edge"]
    print(json.dumps({
        "cell": arguments.cell, "related_pin": arguments.related, "pin": arguments.pin,
        "input_edge": arguments.edge, "when": logic.when(state) or None, "slew_ps": arguments.slew, "load_ff": arguments.load,
        "states_mv": arguments.step, "rule": timer.engine.rule, f"cell_{edge}": round(result[f"cell_{edge}"], 4),
        f"{edge}_transition": round(result[f"{edge}_transition"], 4), "vinv_delay": round(result["vinv_delay"], 4),
        "vinv": round(timer.vinv, 6), "vdd": VDD,
    }))


def bench(arguments):
    from novolt.correlate.bench import run

    run(log=lambda text: print(text, flush=True))


def correlate(arguments):
    from novolt.correlate.unseen import run

    sys.exit(run(".", _jobs(arguments.jobs), log=lambda text: print(text, flush=True)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="novolt", description="ELogic timing of ASAP7 cells, written as Liberty")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("build", help="characterise cells and write the Liberty and Verilog models")
    step.add_argument("--flavour", default=",".join(FLAVOURS))
    step.add_argument("--cells", default="INVx1")
    step.add_argument("--jobs")
    step.set_defaults(function=build)

    step = commands.add_parser("arc", help="one arc point by ELogic, as JSON")
    step.add_argument("cell")
    step.add_argument("related")
    step.add_argument("pin")
    step.add_argument("--edge", choices=("rise", "fall"), required=True, help="the edge of the related pin")
    step.add_argument("--slew", type=float, required=True, help="ps")
    step.add_argument("--load", type=float, required=True, help="fF")
    step.add_argument("--when")
    step.add_argument("--step", type=float, default=10.0, help="state step in mV")
    step.add_argument("--rule", choices=RULES, help="ELogic-1 step rule, by default the library's")
    step.set_defaults(function=arc)

    step = commands.add_parser("bench", help="ELogic against ngspice on a fixed list of arc points")
    step.set_defaults(function=bench)

    step = commands.add_parser("correlate", help="the unseen-point gate against direct ngspice runs")
    step.add_argument("--jobs")
    step.set_defaults(function=correlate)

    arguments = parser.parse_args(argv)
    arguments.function(arguments)


if __name__ == "__main__":
    main()
