"""The three path comparisons of each case: ELogic and OpenSTA against ngspice runs of the whole mapped netlist, and
ELogic against OpenSTA."""

import dataclasses
import json
import math
import os
import shutil
import subprocess
import time
import tomllib
from pathlib import Path

from novolt import paths
from novolt.characterise import Context
from novolt.correlate import path_spice, sta
from novolt.spice.direct import DirectError
from novolt.spice.session import SpiceError

CASES = Path("tests/cases")
REPORT = Path("build/reports/paths.md")
# The specification's path bound
PATH_SHARE = 0.10
P7 = ("OpenSTA is shown and not judged here (finding P7): a pin capacitance taken as charge over the whole swing "
      "loads the driver's 50% crossing with Miller charge that has not flowed yet.")


class CompareError(Exception):
    pass


@dataclasses.dataclass
class Row:
    case: str
    start: str
    start_edge: str
    endpoint: str
    edge: str
    elogic_path: str
    opensta_path: str
    elogic_ps: float
    opensta_ps: float
    ngspice_elogic_ps: float
    ngspice_opensta_ps: float
    elogic_seconds: float
    ngspice_seconds: float
    judge_opensta: bool
    spef_ps: float = math.nan

    @property
    def ngspice_ps(self):
        return max(self.ngspice_elogic_ps, self.ngspice_opensta_ps)

    def errors(self):
        """ELogic against the slower ngspice run, OpenSTA against the run of its own path, and ELogic against
        OpenSTA, each as a share of the figure it is judged against."""
        return {
            "elogic_ngspice": self.elogic_ps / self.ngspice_ps - 1,
            "opensta_ngspice": self.opensta_ps / self.ngspice_opensta_ps - 1,
            "elogic_opensta": self.elogic_ps / self.opensta_ps - 1,
        }

    def misses(self, share=PATH_SHARE):
        judged = self.errors() if self.judge_opensta else {"elogic_ngspice": self.errors()["elogic_ngspice"]}
        return [name for name, error in judged.items() if not abs(error) <= share]


@dataclasses.dataclass
class EdgeRow:
    """OpenSTA as a user runs it against the slowest ngspice run over the side vectors of one pair of edges."""
    case: str
    start: str
    start_edge: str
    endpoint: str
    edge: str
    opensta_path: str
    opensta_ps: float
    ngspice_ps: float
    slowest_vector: dict
    vectors: int
    ngspice_seconds: float

    def error(self):
        return self.opensta_ps / self.ngspice_ps - 1

    def missed(self, share=PATH_SHARE):
        return not abs(self.error()) <= share


def load_cases(path=CASES / "paths.toml"):
    try:
        return tomllib.loads(Path(path).read_text())["case"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"the case list {path} cannot be read: {error}") from None


def map_case(case, folder, root="."):
    """The case as a Design, mapped by its Yosys script or read as the structural netlist it is, over the libraries
    of all three flavours."""
    if shutil.which("yosys") is None:
        raise CompareError("Yosys (yosys) must be on PATH")
    target = Path(folder) / f"{case['name']}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    if "script" in case:
        commands = f"script {CASES / case['script']}; write_json {target.resolve()}"
    else:
        libraries = [paths.LIBRARY.format(flavour=flavour) for flavour in paths.FLAVOURS]
        missing = [library for library in libraries if not (Path(root) / library).is_file()]
        if missing:
            raise CompareError(f"{', '.join(missing)} missing; novolt build writes the library")
        commands = "".join(f"read_liberty -lib {library}; " for library in libraries)
        commands += (f"read_verilog {CASES / case['netlist']}; hierarchy -check -top {case['top']}; "
                     f"write_json {target.resolve()}")
    run = subprocess.run(["yosys", "-q", "-p", commands], cwd=root, capture_output=True, text=True, timeout=300)
    if run.returncode != 0:
        lines = (run.stderr + run.stdout).strip().splitlines()
        raise CompareError(f"Yosys could not map {case['name']}: {lines[-1] if lines else 'no output'}")
    return paths.read_design(target, case["top"])


def path_text(entries):
    """Each instance on the path with the nodes its stages pass through, as bit2/CI->CON->SN."""
    found = []
    for entry in entries:
        nodes = [stage["to"] for stage in entry["stages"]] or [entry["to"]]
        found.append(f"{entry['instance']}/{entry['pin']}->" + "->".join(nodes))
    return " ".join(found) or "-"


def opensta_text(report):
    return " ".join(f"{step['pin']}{'^' if step['edge'] == 'rise' else 'v'}" for step in report["path"])


def sensitising_vectors(timer, report):
    """Each vector of the other primary inputs under which every net of OpenSTA's path switches with its edge and
    the case values hold, one for each distinct set of side levels along the path."""
    design, start = timer.design, report["from"]
    edges = {}
    pins = {}
    for instance in design.instances:
        for pin, net in instance.pins.items():
            pins[f"{instance.name}/{pin}"] = (instance, pin, net)
    touched = []
    for step in report["path"]:
        if step["pin"] in pins:
            instance, pin, net = pins[step["pin"]]
            edges[net] = step["edge"]
            touched.append(instance)
        else:
            edges[step["pin"]] = step["edge"]
    side = sorted({instance.pins[pin] for instance in touched for pin in timer.cells.circuit(instance.cell).inputs
                   if instance.pins[pin] not in edges})
    found = {}
    for vector, first, second in timer.level_pairs(start, report["from_edge"]):
        if any(first[net] != (edge == "fall") or second[net] != (edge == "rise") for net, edge in edges.items()):
            continue
        if any(first[net] != second[net] for net in side):
            continue
        if any(first[net] != level for net, level in timer.fixed.items()):
            continue
        found.setdefault(tuple(first[net] for net in side), vector)
    return list(found.values())


def edge_pair_vectors(timer, start, start_edge, endpoint):
    """For each edge of the endpoint, the vectors of the other free inputs under which the start's edge gives the
    endpoint that edge, one for each distinct set of side levels of the instances the edge passes through on its way
    to the endpoint. Vectors that differ only off those instances are taken once, the first in counting order."""
    design = timer.design
    if start not in design.inputs:
        raise CompareError(f"{design.top} has no input {start} to start from")
    if start in timer.fixed:
        raise CompareError(f"{design.top} holds {start} at {timer.fixed[start]}, so it starts no edge")
    if endpoint not in timer.endpoints:
        raise CompareError(f"{design.top} has no endpoint {endpoint}")
    if start_edge not in ("rise", "fall"):
        raise CompareError(f"the start edge must be rise or fall, not {start_edge!r}")
    found = {"rise": {}, "fall": {}}
    for vector, before, after in timer.level_pairs(start, start_edge):
        if before[endpoint] == after[endpoint]:
            continue
        switched = {net for net, level in before.items() if after[net] != level}

        # instances on the edge's way, endpoint first
        reached, side = {endpoint}, set()
        for instance in reversed(timer.ordered):
            circuit = timer.cells.circuit(instance.cell)
            outputs = {instance.pins[pin] for pin in circuit.outputs}
            inputs = [instance.pins[pin] for pin in circuit.inputs]
            if not outputs & reached:
                continue
            reached.update(net for net in inputs if net in switched)
            side.update((net, before[net]) for net in inputs if net not in switched)
        found["rise" if after[endpoint] else "fall"].setdefault(tuple(sorted(side)), vector)
    return {edge: list(vectors.values()) for edge, vectors in found.items()}


def slowest_run(runs):
    """The run of the latest arrival among (arrival_ps, vector) runs, the first of equal ones."""
    if not runs:
        raise CompareError("there is no ngspice run to take the slowest of")
    return max(runs, key=lambda run: run[0])


def guesses(timer, levels, start, start_edge):
    """Each net's logic level before the edge, as a starting point for ngspice's operating point. The L flavour's
    FAx1 in mixed_carry found none by gmin stepping at one vector without it."""
    begin = 0 if start_edge == "rise" else 1
    values = paths.evaluate(timer.design, timer.cells, timer.ordered, {**levels, start: begin})
    return {net: level for net, level in values.items() if net not in paths.CONSTANTS}


def _ngspice(session, timer, arrival_start, start_edge, vector, endpoint, edge, loads, slew_ps, folder):
    levels = {**timer.fixed_inputs, **vector}
    begun = time.perf_counter()
    try:
        found = path_spice.path_run(session, timer.design, arrival_start, start_edge == "rise", slew_ps, levels, loads,
                                    [endpoint], folder, branches=timer.branches,
                                    guesses=guesses(timer, levels, arrival_start, start_edge))
    except (DirectError, SpiceError) as error:
        vector = " ".join(f"{net}={level}" for net, level in sorted(levels.items()))
        raise CompareError(f"{timer.design.top}, {arrival_start} {start_edge} with {vector}: {error}") from None
    seconds = time.perf_counter() - begun
    measured = found[endpoint]
    if measured["edge"] != edge:
        raise CompareError(f"ngspice gives {endpoint} a {measured['edge']} edge where the path has a {edge} edge")
    return measured["arrival_ps"], seconds


def false_path_checks(case, design, context, log):
    """A false path that the search reports without case analysis, with no vector that sensitises it, and that
    the search drops under the case values."""
    lines = []
    for entry in case.get("false_paths", []):
        start, endpoint = entry["from"], entry["to"]
        timer = paths.PathTimer(design, context, case.get("search_case", {}), case["loads_ff"],
                                slew_ps=float(case["slew_ps"]), wire_load=paths.library_wire_load(design))
        slowest, _ = timer.run(start)
        reported = [arrival for (net, _), arrival in slowest.items() if net == endpoint]
        if not reported:
            raise CompareError(f"{case['name']}: the search reports no path from {start} to {endpoint} without case "
                               "analysis")
        vectors = [timer.vector_pair(arrival) for arrival in reported]
        if any(vector is not None for vector in vectors):
            raise CompareError(f"{case['name']}: the path from {start} to {endpoint} is sensitised by {vectors}, so "
                               "it is no false path")
        held = paths.PathTimer(design, context, entry["case"], case["loads_ff"], slew_ps=float(case["slew_ps"]),
                               wire_load=paths.library_wire_load(design))
        kept, _ = held.run(start)
        if any(net == endpoint for net, _ in kept):
            raise CompareError(f"{case['name']}: the search still reports {start} to {endpoint} under {entry['case']}")
        cases = " ".join(f"{net}={level}" for net, level in entry["case"].items())
        lines.append(f"| {case['name']} | {start} | {endpoint} | {len(reported)} | none | dropped under {cases} |")
        log(f"{case['name']}: {start} to {endpoint} is reported without case analysis, sensitised by no vector and "
            f"dropped under {cases}")
    return lines


def check_comparisons(case, timer):
    """A held internal net needs input levels in the case that produce it, since the ngspice runs hold only inputs,
    and no comparison starts at an input that the case holds."""
    cases = case.get("comparison_case", {})
    try:
        paths.check_produced(timer.design, timer.cells, timer.ordered, cases)
    except paths.PathError as error:
        raise CompareError(f"{case['name']}: {error}") from None
    for comparison in case["comparisons"]:
        start = comparison.get("from")
        if start in cases and start in timer.design.inputs:
            raise CompareError(f"{case['name']}: the comparison to {comparison['to']} {comparison['edge']} starts at "
                               f"{start}, which the comparison case holds at {cases[start]}")


def compare_case(case, context, folder, log):
    design = map_case(case, folder)
    rows = []
    cases = case.get("comparison_case", {})
    slew_ps, loads = float(case["slew_ps"]), {net: float(value) for net, value in case["loads_ff"].items()}
    timer = paths.PathTimer(design, context, cases, loads, slew_ps=slew_ps, wire_load=paths.library_wire_load(design))
    check_comparisons(case, timer)
    libraries = [paths.LIBRARY.format(flavour=flavour) for flavour in design.flavours]
    branches = timer.branches
    searched = {}
    for comparison in case["comparisons"]:
        start, endpoint, edge = comparison.get("from"), comparison["to"], comparison["edge"]

        # ELogic
        if start not in searched:
            searched[start] = timer.run(start)
        slowest, _ = searched[start]
        if (endpoint, edge) not in slowest:
            raise CompareError(f"{case['name']}: ELogic finds no {edge} arrival at {endpoint}")
        arrival = slowest[endpoint, edge]
        elogic_vector = timer.vector_pair(arrival)
        if elogic_vector is None:
            raise CompareError(f"{case['name']}: no vector sensitises ELogic's path to {endpoint} {edge}, "
                               f"{path_text(arrival.path)}")
        begun = time.perf_counter()
        timer.retime(arrival)
        elogic_seconds = time.perf_counter() - begun

        # OpenSTA, pinned over its sensitising side states (finding P4)
        worst, = sta.arrivals(libraries, design, slew_ps, loads, cases, [(start, endpoint, edge)], folder / case["name"],
                              branches)
        vectors = sensitising_vectors(timer, worst)
        if not vectors:
            raise CompareError(f"{case['name']}: no vector sensitises OpenSTA's path {opensta_text(worst)}")
        pinned = sta.pinned(libraries, design, slew_ps, loads, cases, worst["from"], worst["from_edge"], endpoint,
                            edge, vectors, folder / case["name"], branches)

        # ngspice on both vectors (finding P2)
        own, elogic_spice_seconds = _ngspice(context.session, timer, arrival.start, arrival.start_edge, elogic_vector,
                                             endpoint, edge, loads, slew_ps, folder / "spice")
        if (pinned["from"], pinned["from_edge"], pinned["vector"]) == (arrival.start, arrival.start_edge,
                                                                       elogic_vector):
            theirs = own
        else:
            theirs, _ = _ngspice(context.session, timer, pinned["from"], pinned["from_edge"], pinned["vector"],
                                 endpoint, edge, loads, slew_ps, folder / "spice")
        row = Row(case["name"], arrival.start, arrival.start_edge, endpoint, edge, path_text(arrival.path),
                  opensta_text(pinned), arrival.time_ps, pinned["arrival_ps"], own, theirs, elogic_seconds,
                  elogic_spice_seconds, case.get("judge_opensta", True), pinned["spef"]["arrival_ps"])
        rows.append(row)
        errors = row.errors()
        log(f"{case['name']} {endpoint} {edge}: ELogic {row.elogic_ps:.2f} ps, OpenSTA {row.opensta_ps:.2f} ps "
            f"({row.spef_ps:.2f} ps with SPEF), ngspice {own:.2f} and {theirs:.2f} ps, errors "
            + ", ".join(f"{name} {100 * value:+.1f}%" for name, value in errors.items()))
    return rows, design


def check_edge_pairs(case, design):
    """Each edge pair of the case names one input of the design and one output, and nothing else."""
    pairs = case.get("edge_pairs", [])
    if not isinstance(pairs, list):
        raise CompareError(f"{case['name']}: edge_pairs must be a list of pairs")
    for pair in pairs:
        if not isinstance(pair, dict) or set(pair) != {"from", "to"}:
            raise CompareError(f"{case['name']}: an edge pair names from and to alone, not {pair!r}")
        if pair["from"] not in design.inputs:
            raise CompareError(f"{case['name']}: the edge pair from {pair['from']} starts at no input")
        if pair["to"] not in design.outputs:
            raise CompareError(f"{case['name']}: the edge pair to {pair['to']} ends at no output")
    return pairs


def compare_edge_pairs(case, design, context, folder, log):
    """Each start edge and endpoint edge of the case's edge pairs, OpenSTA without case analysis against the
    slowest ngspice run over the side vectors that give the pair."""
    pairs = check_edge_pairs(case, design)
    if not pairs:
        return []
    slew_ps, loads = float(case["slew_ps"]), {net: float(value) for net, value in case["loads_ff"].items()}
    timer = paths.PathTimer(design, context, {}, loads, slew_ps=slew_ps, wire_load=paths.library_wire_load(design))
    libraries = [paths.LIBRARY.format(flavour=flavour) for flavour in design.flavours]
    edges = ("rise", "fall")
    requests = [(pair["from"], start_edge, pair["to"], edge) for pair in pairs for start_edge in edges
                for edge in edges]

    # OpenSTA, every request in one run
    try:
        reports = sta.edge_arrivals(libraries, design, slew_ps, loads, requests, folder / case["name"],
                                    timer.branches)
    except sta.StaError as error:
        raise CompareError(f"{case['name']}: {error}") from None
    opensta = dict(zip(requests, reports))

    # ngspice over each side vector
    rows = []
    for pair in pairs:
        start, endpoint = pair["from"], pair["to"]
        for start_edge in edges:
            vectors = edge_pair_vectors(timer, start, start_edge, endpoint)
            for edge in edges:
                if not vectors[edge]:
                    raise CompareError(f"{case['name']}: no vector gives {endpoint} a {edge} edge from {start} "
                                       f"{start_edge}")
                runs, seconds = [], 0.0
                for vector in vectors[edge]:
                    arrival_ps, taken = _ngspice(context.session, timer, start, start_edge, vector, endpoint, edge,
                                                 loads, slew_ps, folder / "spice")
                    runs.append((arrival_ps, vector))
                    seconds += taken
                slowest_ps, slowest_vector = slowest_run(runs)
                report = opensta[start, start_edge, endpoint, edge]
                row = EdgeRow(case["name"], start, start_edge, endpoint, edge, opensta_text(report),
                              report["arrival_ps"], slowest_ps, slowest_vector, len(runs), seconds)
                rows.append(row)
                log(f"{case['name']} {start} {start_edge} to {endpoint} {edge}: OpenSTA {row.opensta_ps:.2f} ps, "
                    f"ngspice {slowest_ps:.2f} ps, the slowest of {len(runs)} vectors, error {_percent(row.error())}")
    return rows


def _percent(value):
    return f"{100 * value:+.1f}%"


def _vector_text(vector):
    return " ".join(f"{net}={level}" for net, level in vector.items()) or "-"


def write_report(rows, false_lines, edge_rows=(), path=REPORT):
    lines = ["# Path comparisons", "",
             "ELogic's slowest arrival, OpenSTA's pinned arrival and ngspice runs of the mapped netlist at transistor "
             "level under the vector of ELogic's path and of OpenSTA's path, in ps from the start input's 50% "
             f"crossing. Each error must be within {PATH_SHARE:.0%}, taken of ngspice, and of OpenSTA for ELogic "
             "against OpenSTA. Every net carries the wire of the library's wire-load model, as OpenSTA's balanced "
             "tree builds it, in all three timers. OpenSTA with SPEF times the same branches read as SPEF and is "
             "shown beside the comparisons, not judged.", "",
             "| Case | From | Endpoint | ELogic path | OpenSTA path | ELogic | OpenSTA | OpenSTA with SPEF "
             "| ngspice, ELogic's path | ngspice, OpenSTA's path | ELogic - ngspice | OpenSTA - ngspice "
             "| OpenSTA with SPEF - ngspice | ELogic - OpenSTA | ELogic s | ngspice s | Result |",
             "|" + "---|" * 17]
    for row in rows:
        errors = row.errors()
        result = "miss: " + ", ".join(row.misses()) if row.misses() else "within"
        opensta = [_percent(errors["opensta_ngspice"]), _percent(errors["elogic_opensta"])]
        if not row.judge_opensta:
            opensta = [f"({value}, not judged)" for value in opensta]
        lines.append(f"| {row.case} | {row.start} {row.start_edge} | {row.endpoint} {row.edge} | {row.elogic_path} "
                     f"| {row.opensta_path} | {row.elogic_ps:.2f} | {row.opensta_ps:.2f} | {row.spef_ps:.2f} "
                     f"| {row.ngspice_elogic_ps:.2f} | {row.ngspice_opensta_ps:.2f} | {_percent(errors['elogic_ngspice'])} "
                     f"| {opensta[0]} | {_percent(row.spef_ps / row.ngspice_opensta_ps - 1)} | {opensta[1]} "
                     f"| {row.elogic_seconds:.3f} | {row.ngspice_seconds:.2f} | {result} |")
    if any(not row.judge_opensta for row in rows):
        lines += ["", P7]
    if edge_rows:
        lines += ["", "## Every edge pair", "",
                  "OpenSTA as a user runs it, with no case analysis and its own default for the arcs without when, "
                  "against the slowest ngspice run over the vectors of the other inputs under which the start's edge "
                  "gives the endpoint's edge, one vector for each distinct set of side levels of the instances the "
                  f"edge passes through. Each error must be within {PATH_SHARE:.0%} of ngspice.", "",
                  "| Case | From | Endpoint | OpenSTA path | OpenSTA | ngspice, slowest | Slowest vector | Vectors "
                  "| OpenSTA - ngspice | ngspice s | Result |",
                  "|" + "---|" * 11]
        for row in edge_rows:
            result = "miss" if row.missed() else "within"
            lines.append(f"| {row.case} | {row.start} {row.start_edge} | {row.endpoint} {row.edge} "
                         f"| {row.opensta_path} | {row.opensta_ps:.2f} | {row.ngspice_ps:.2f} "
                         f"| {_vector_text(row.slowest_vector)} | {row.vectors} | {_percent(row.error())} "
                         f"| {row.ngspice_seconds:.2f} | {result} |")
    if false_lines:
        lines += ["", "## False paths", "",
                  "| Case | From | Endpoint | Arrivals without case analysis | Sensitising vector | With case analysis |",
                  "|---|---|---|---|---|---|", *false_lines]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def run(root=".", log=print):
    os.chdir(root)
    folder = Path("build/run/paths")
    folder.mkdir(parents=True, exist_ok=True)
    context = Context("build")
    rows, false_lines, edge_rows = [], [], []
    for case in load_cases():
        found, design = compare_case(case, context, folder, log)
        rows += found
        false_lines += false_path_checks(case, design, context, log)
        edge_rows += compare_edge_pairs(case, design, context, folder, log)
    write_report(rows, false_lines, edge_rows)
    missed = [row for row in rows if row.misses()]
    for row in missed:
        log(f"{row.case} {row.endpoint} {row.edge}: past {PATH_SHARE:.0%} in {', '.join(row.misses())}")
    edge_missed = [row for row in edge_rows if row.missed()]
    for row in edge_missed:
        log(f"{row.case} {row.start} {row.start_edge} to {row.endpoint} {row.edge}: OpenSTA past {PATH_SHARE:.0%} "
            f"of ngspice at {_percent(row.error())}")
    log(f"path comparisons: {len(rows)} rows and {len(edge_rows)} edge-pair rows, "
        f"{len(missed) + len(edge_missed)} past the bound; report {REPORT}")
    return 1 if missed or edge_missed else 0
