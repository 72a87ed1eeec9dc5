"""ELogic over the index grid of each cell, with the points that interpolation needs, written as Liberty."""

import concurrent.futures
import json
import math
import multiprocessing
import os
import time
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from novolt import wires
from novolt.elogic.arc import CellTimer
from novolt.elogic.engine import ELogicError
from novolt.kit import FLAVOURS, Kit
from novolt.liberty import model, table
from novolt.liberty.writer import write_library, write_verilog
from novolt.netlist import logic, stages
from novolt.netlist.reader import read_cell
from novolt.spice import direct
from novolt.spice.cache import Cache
from novolt.spice.session import Session
from novolt.tables.norton import NortonTable, load_tables
from novolt.tables.states import uniform

KINDS = ("INVx1", "NAND2xp5", "NOR2xp33", "AOI21xp5", "OAI22xp33", "MAJIxp5", "BUFx4", "XOR2xp5", "FAx1")
LIBRARY = {flavour: KINDS for flavour in FLAVOURS}
KIT_SLEWS = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
KIT_LOADS = (0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08)
ALWAYS_SLEWS = (120.0, 240.0)
# Below the kit's first load OpenSTA extrapolates a table linearly, which put an INVx1_R into a net with no load
# (0.063 fF of wire) 2.2 ps slow. So the load axis starts at 0.045 fF, the kit's doubling carried four steps down,
# under every net but one that drives nothing (0.036 fF).
ALWAYS_LOADS = (0.045,)
STEP = 0.005
RULE = "exponential"
SCHEME = "mixed"
CORNER, VDD, TEMPERATURE = "tt", 0.7, 25.0
# The grid may miss by 2%, or 0.8 ps where that is more, which is its share of the sign-off's 5% or 2 ps.
GRID_SHARE, GRID_FLOOR_PS = 0.02, 0.8
MOST_ADDED = 12


class BuildError(Exception):
    pass


def cell_name(kind, flavour):
    return f"{kind}_ASAP7_75t_{flavour}"


class Context:
    """What one worker keeps between cells: its ngspice session, the cache and the tables."""

    def __init__(self, build, model_name="small-signal", step=STEP, rule=RULE, scheme=SCHEME, states=None):
        self.build = Path(build)
        self.kit = Kit()
        self.session = Session(self.build / "run" / f"worker{os.getpid()}", self.kit)
        self.cache = Cache(self.build / "cache")
        self.model_name, self.step, self.rule, self.scheme = model_name, step, rule, scheme
        self.states = uniform(step, VDD) if states is None else states
        self.tables = {}

    def norton(self, flavour):
        if flavour not in self.tables:
            found = load_tables(self.session, self.kit, flavour, self.cache, CORNER)
            self.tables[flavour] = {polarity: NortonTable(table, self.model_name) for polarity, table in found.items()}
        return self.tables[flavour]

    def vinv(self, flavour):
        """The input voltage at which INVx1 of the flavour has equal input and output, from the tables."""
        circuit = read_cell(self.kit.netlist(flavour), cell_name("INVx1", flavour))
        tables = self.norton(flavour)

        def imbalance(volts):
            total = 0.0
            for device in circuit.devices:
                source = VDD if device.source == circuit.vdd else 0.0
                total += tables[device.polarity].current(volts - source, volts - source, device.nfin)
            return total

        return brentq(imbalance, 0.05, VDD - 0.05, xtol=1e-7)

    def timer(self, kind, flavour):
        circuit = read_cell(self.kit.netlist(flavour), cell_name(kind, flavour))
        return CellTimer(circuit, self.norton(flavour), self.states, self.kit.header(flavour), VDD, self.vinv(flavour),
                         rule=self.rule, scheme=self.scheme)


class Evaluator:
    """Delay and transition of every arc, side state and input edge, remembered by point."""

    def __init__(self, timer):
        self.timer = timer
        found = [(arc, [(True, False)] * len(arc.side_states)) for arc in logic.arcs(timer.circuit)]
        found += [(arc, [(edge,) for edge in rising]) for arc, rising in stages.driven_arcs(timer.circuit)]
        self.arcs = [arc for arc, _ in found]
        self.cases = [(arc_index, state_index, rising)
                      for arc_index, (arc, edges) in enumerate(found)
                      for state_index in range(len(arc.side_states))
                      for rising in edges[state_index]]
        self.known = {}

    def point(self, case, slew, load):
        key = (case, round(slew, 6), round(load, 6))
        if key not in self.known:
            arc_index, state_index, rising = case
            arc = self.arcs[arc_index]
            state = arc.side_states[state_index]
            try:
                found = self.timer.arc(arc.related, arc.pin, rising, slew, load, state.values)
            except ELogicError as error:
                raise BuildError(f"{self.timer.circuit.name} {arc.related} {'rise' if rising else 'fall'} to {arc.pin} "
                                 f"when {logic.when(state) or 'always'} at slew {slew} ps, load {load} fF: {error}") from error
            edge = found["edge"]
            delay, transition = found[f"cell_{edge}"], found[f"{edge}_transition"]
            if not (math.isfinite(delay) and math.isfinite(transition)):
                raise BuildError(f"{self.timer.circuit.name} {arc.related} to {arc.pin} stalls at slew {slew} ps, "
                                 f"load {load} fF, ending at {found['output_end']:.3f} V")
            self.known[key] = (edge, delay, transition)
        return self.known[key]

    def values(self, slews, loads):
        """Array [case, quantity, slew, load] of delay and transition."""
        found = np.empty((len(self.cases), 2, len(slews), len(loads)))
        for number, case in enumerate(self.cases):
            for row, slew in enumerate(slews):
                for column, load in enumerate(loads):
                    _, delay, transition = self.point(case, slew, load)
                    found[number, :, row, column] = delay, transition
        return found


def refine_grid(evaluator, slews, loads):
    """The slews and loads at which bilinear lookup in the written tables meets ELogic within the grid's share."""
    try:
        slews, loads = table.refine(slews, loads, evaluator.values, GRID_SHARE, GRID_FLOOR_PS, MOST_ADDED)
    except model.LibertyError as error:
        raise BuildError(f"{evaluator.timer.circuit.name}: {error}") from error
    return slews.tolist(), loads.tolist()


def characterise(context, kind, flavour, log=print):
    """One cell's pins, capacitances and arc tables, as plain data."""
    name = cell_name(kind, flavour)
    started = time.monotonic()
    timer = context.timer(kind, flavour)
    evaluator = Evaluator(timer)
    slews, loads = refine_grid(evaluator, sorted({*KIT_SLEWS, *ALWAYS_SLEWS}), sorted({*KIT_LOADS, *ALWAYS_LOADS}))
    grid = evaluator.values(slews, loads)
    circuit = timer.circuit

    # arc tables, conditional and slowest
    arcs = []
    for arc_index, arc in enumerate(evaluator.arcs):
        tables = {}
        for number, case in enumerate(evaluator.cases):
            if case[0] == arc_index:
                edge = evaluator.point(case, slews[0], loads[0])[0]
                tables.setdefault(case[1], {})[edge] = grid[number]
        conditional = len(arc.side_states) > 1
        for state_index, state in enumerate(arc.side_states):
            # Under one side state even an XOR arc is unate, so a conditional arc takes the sense of its state.
            if conditional:
                sense = "positive_unate" if state.edge == "rise" else "negative_unate"
                arcs.append(_arc_record(arc, sense, logic.when(state), slews, loads, tables[state_index]))
        # A non_unate table serves both input edges, so an arc without when over the XOR states of XOR2xp5 or FAx1
        # SN would charge a rising input the slowest falling output that only a falling input gives, and OpenSTA
        # times it beside the conditional arcs. Those arcs cover every side state, so the pair gets no other.
        if not (conditional and arc.sense == "non_unate"):
            arcs.append(_arc_record(arc, arc.sense, None, slews, loads,
                                    _slowest([tables[index] for index in tables])))

    # pin capacitances and functions
    pins = []
    for pin in circuit.inputs:
        states = [state.values for arc in evaluator.arcs if arc.related == pin for state in arc.side_states]
        found = direct.pin_capacitance(context.session, name, pin, states, context.build / "kit" / "cells", context.cache)
        pins.append({"name": pin, "direction": "input", "capacitance": found["capacitance"],
                     "rise_capacitance": found["rise_capacitance"], "fall_capacitance": found["fall_capacitance"]})
    for pin in circuit.outputs:
        pins.append({"name": pin, "direction": "output", "function": logic.function(circuit, pin),
                     "max_capacitance": loads[-1]})
    evaluated = sorted({(slew, load) for _, slew, load in evaluator.known})
    log(f"{name}: {len(arcs)} arcs, {len(slews)} slews by {len(loads)} loads, {len(evaluated)} points evaluated, "
        f"{len(evaluator.known)} ELogic runs in {time.monotonic() - started:.0f} s")
    return {"name": name, "kind": kind, "flavour": flavour, "area": context.kit.area(name), "pins": pins, "arcs": arcs,
            "slews": slews, "loads": loads, "states_mv": context.step * 1e3, "model": context.model_name, "rule": context.rule,
            "scheme": context.scheme,
            "evaluated": [list(point) for point in evaluated]}


def _slowest(by_state):
    """Per grid point and output edge, the delay of the slowest side state that makes the edge, and the largest
    transition of those states.

    The largest transition rather than the slowest state's own keeps the arc without when the worst case for the
    next stage too. In MAJIxp5_R at 20 ps and 0.045 fF the slowest A to Y rise comes with B high and C low, 11.97 ps
    with a transition of 11.38 ps, against 13.72 ps with B low and C high.
    """
    result = {}
    for edge in ("rise", "fall"):
        making = [tables[edge] for tables in by_state if edge in tables]
        if not making:
            continue
        stack = np.stack(making)
        result[edge] = np.stack([stack[:, 0].max(axis=0), stack[:, 1].max(axis=0)])
    return result


def _arc_record(arc, sense, when, slews, loads, tables):
    record = {"related": arc.related, "pin": arc.pin, "sense": sense, "when": when}
    for edge in ("rise", "fall"):
        record[f"cell_{edge}"] = tables[edge][0].tolist() if edge in tables else None
        record[f"{edge}_transition"] = tables[edge][1].tolist() if edge in tables else None
    return record


def library_model(records, kit, flavour):
    cells = []
    for record in records:
        slews, loads = np.array(record["slews"]), np.array(record["loads"])
        pins = [model.Pin(pin["name"], pin["direction"], pin.get("capacitance"), pin.get("rise_capacitance"),
                          pin.get("fall_capacitance"), pin.get("function"), pin.get("max_capacitance"))
                for pin in record["pins"]]
        arcs = [model.ArcTables(arc["related"], arc["pin"], arc["sense"], arc["when"], slews, loads,
                                *(None if arc[key] is None else np.array(arc[key])
                                  for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")))
                for arc in record["arcs"]]
        cells.append(model.CellModel(record["name"], record["area"], pins, arcs))
    return model.LibraryModel(f"novolt_{flavour}_{CORNER}", kit.header(flavour, CORNER), VDD, TEMPERATURE, cells)


_CONTEXT = None


def _work(job):
    global _CONTEXT
    build, kind, flavour = job
    if _CONTEXT is None:
        _CONTEXT = Context(build)
    record = characterise(_CONTEXT, kind, flavour)
    path = Path(build) / "cells" / CORNER / f"{record['name']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(record, indent=1))
    temporary.replace(path)
    return record["name"]


def build(root=".", flavours=FLAVOURS, kinds=KINDS, jobs=1, command="novolt build", log=print):
    """Characterise the library cells of the named kinds, then write each flavour's library from every cell
    characterised so far."""
    root = Path(root)
    work = root / "build"
    kit = Kit()
    # The layer RC file is read first, so that a fault in it stops the build before any cell is run.
    rc = wires.read_rc(kit.set_rc())

    # device sweeps first
    sweeps = Context(work)
    for flavour in flavours:
        sweeps.norton(flavour)
    # Hand out the cells with the most arcs first, so that the last worker does not finish alone.
    jobs_list = [(str(work), kind, flavour) for kind in reversed(KINDS) for flavour in flavours
                 if kind in kinds and kind in LIBRARY[flavour]]
    if not jobs_list:
        raise BuildError(f"no cell of {', '.join(kinds)} is in the {', '.join(flavours)} library")
    if jobs > 1:
        # Spawn rather than fork, so that each worker loads its own libngspice.
        with concurrent.futures.ProcessPoolExecutor(jobs, mp_context=multiprocessing.get_context("spawn")) as pool:
            for name in pool.map(_work, jobs_list):
                log(f"characterised {name}")
    else:
        for job in jobs_list:
            log(f"characterised {_work(job)}")

    # one library per flavour, each with the wire load of its cells' mean footprint
    written = []
    for flavour in flavours:
        records = []
        for kind in LIBRARY[flavour]:
            path = work / "cells" / CORNER / f"{cell_name(kind, flavour)}.json"
            if path.is_file():
                records.append(json.loads(path.read_text()))
        if not records:
            raise BuildError(f"no cell of flavour {flavour} has been characterised")
        library = library_model(records, kit, flavour)
        wire_load = wires.estimate(rc, [kit.area(cell_name(kind, flavour)) for kind in LIBRARY[flavour]])
        target = work / "lib" / CORNER / f"novolt_{flavour}_{CORNER}.lib"
        target.parent.mkdir(parents=True, exist_ok=True)
        write_library(target, library, command, wire_load)
        for cell in library.cells:
            write_verilog(work / "verilog" / f"{cell.name}.v", cell)
        written.append(target)
        log(f"wrote {target} with {len(records)} cells")
    return written
