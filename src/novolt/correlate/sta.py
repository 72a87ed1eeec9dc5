"""OpenSTA's arrivals over a mapped design through the written library, one sta process per call and a second one
with SPEF where the nets carry wires."""

import math
import re
import shutil
import subprocess
from pathlib import Path

from novolt.correlate import spef
from novolt.paths import CONSTANTS
from novolt.wires import FARADS_PER_FEMTOFARAD, WIRE_LOAD, load_name

TEMPLATE = Path(__file__).resolve().parent / "decks" / "path_sta.tcl"
EDGES = ("rise", "fall")
REPORT_EDGES = {"^": "rise", "v": "fall"}
TIMEOUT_S = 300
SIMPLE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_$]*")
# A name holding these can be neither a Verilog escaped identifier nor a braced Tcl word.
FORBIDDEN = frozenset(" {}\\")
VERILOG_KEYWORDS = frozenset(
    "always and assign begin buf bufif0 bufif1 case casex casez cmos deassign default defparam disable edge else end "
    "endcase endfunction endmodule endprimitive endspecify endtable endtask event for force forever fork function "
    "highz0 highz1 if ifnone initial inout input integer join large macromodule medium module nand negedge nmos nor "
    "not notif0 notif1 or output parameter pmos posedge primitive pull0 pull1 pulldown pullup rcmos real realtime "
    "reg release repeat rnmos rpmos rtran rtranif0 rtranif1 scalared small specify specparam strong0 strong1 supply0 "
    "supply1 table task time tran tranif0 tranif1 tri tri0 tri1 triand trior trireg vectored wait wand weak0 weak1 "
    "while wire wor xnor xor".split())
# OpenSTA's Verilog reader puts the constants on nets of these names and holds any net or port so named at 0 or 1,
# with or without a constant in the netlist, so the design may name none of its nets so.
OPENSTA_CONSTANT_NETS = ("zero_", "one_")
REPORT_MARK = re.compile(r"novolt report (\d+) (\d+)")
NET_MARK = re.compile(r"novolt net (\S+)")
SPEF_MARKS = ("novolt spef", "novolt spef read")
END_MARK = "novolt end"
# The wire check's bound on OpenSTA's wire capacitance and resistance against the branches
WIRE_SHARE = 0.005


class StaError(Exception):
    pass


def _check_name(name, what):
    if not isinstance(name, str) or not name or not name.isascii() or not name.isprintable() \
            or FORBIDDEN.intersection(name):
        raise StaError(f"{what} {name!r} needs a name of printable characters without spaces, braces or backslashes")


def verilog_name(name):
    """The name as Verilog writes it, escaped where it is not a plain identifier."""
    _check_name(name, "the name")
    if SIMPLE_NAME.fullmatch(name) and name not in VERILOG_KEYWORDS:
        return name
    return f"\\{name} "


def _connection(net):
    return net if net in CONSTANTS else verilog_name(net)


def write_verilog(design, path):
    """Structural Verilog of the design in which OpenSTA's port, net and instance names are the design's own. A pin
    tied to a constant takes the literal 1'b0 or 1'b1, which OpenSTA holds at its level."""
    ports = [*design.inputs, *design.outputs]
    if len(set(ports)) != len(ports):
        raise StaError(f"{design.top} names a port twice")
    named = sorted(set(ports) & set(CONSTANTS))
    if named:
        raise StaError(f"{design.top} has a port named {', '.join(named)}, which is how a constant is written")
    nets = {net for instance in design.instances for net in instance.pins.values()} - set(CONSTANTS)
    held = sorted((nets | set(ports)) & set(OPENSTA_CONSTANT_NETS))
    if held:
        raise StaError(f"{design.top} has a net named {', '.join(held)}, which OpenSTA would hold at a constant")
    wires = sorted(nets - set(ports))

    lines = [f"module {verilog_name(design.top)} ({', '.join(verilog_name(port) for port in ports)});"]
    lines += [f"  input {verilog_name(port)};" for port in design.inputs]
    lines += [f"  output {verilog_name(port)};" for port in design.outputs]
    lines += [f"  wire {verilog_name(net)};" for net in wires]
    for instance in design.instances:
        connections = ", ".join(f".{verilog_name(pin)}({_connection(net)})" for pin, net in instance.pins.items())
        lines.append(f"  {verilog_name(instance.cell)} {verilog_name(instance.name)} ({connections});")
    lines.append("endmodule")
    Path(path).write_text("\n".join(lines) + "\n")


def _tcl_words(words):
    return " ".join("{" + str(word) + "}" for word in words)


def _nets(design):
    """The design's nets, less the constants, which carry no wire and take no case value."""
    return (set(design.inputs) | set(design.outputs) | {
        net for instance in design.instances for net in instance.pins.values()}) - set(CONSTANTS)


def _level(value, what):
    if isinstance(value, bool) or value not in (0, 1):
        raise StaError(f"{what} must be 0 or 1, not {value!r}")
    return int(value)


def _check_setting(libraries, design, slew_ps, loads, cases):
    for library in libraries:
        if not Path(library).is_file():
            raise StaError(f"the Liberty file {library} is missing")
    if not libraries:
        raise StaError("OpenSTA needs at least one Liberty file")
    if isinstance(slew_ps, bool) or not isinstance(slew_ps, (int, float)) or not (math.isfinite(slew_ps)
                                                                                   and slew_ps > 0):
        raise StaError(f"the input slew must be a positive number of ps, not {slew_ps!r}")
    for port, load_ff in loads.items():
        if port not in design.outputs:
            raise StaError(f"{design.top} has no output {port} to load")
        if isinstance(load_ff, bool) or not isinstance(load_ff, (int, float)) or not (math.isfinite(load_ff)
                                                                                       and load_ff >= 0):
            raise StaError(f"the load on {port} must be a number of fF at least 0, not {load_ff!r}")
    nets = _nets(design)
    for net, value in cases.items():
        if net not in nets:
            raise StaError(f"{design.top} has no net {net} to fix")
        _level(value, f"the case value of {net}")


def _check_request(design, start, start_edge, endpoint, edge):
    if start is not None and start not in design.inputs:
        raise StaError(f"{design.top} has no input {start} to start from")
    if start_edge is not None and start_edge not in EDGES:
        raise StaError(f"the start edge must be rise or fall, not {start_edge!r}")
    if endpoint not in design.outputs:
        raise StaError(f"{design.top} has no output {endpoint} to end at")
    if edge not in EDGES:
        raise StaError(f"the edge must be rise or fall, not {edge!r}")


def _describe(request):
    start, start_edge, endpoint, edge = request
    origin = "any input" if start is None else f"{start} {start_edge or 'either edge'}"
    return f"from {origin} to {endpoint} {edge}"


def _number(token, line):
    try:
        value = float(token)
    except ValueError:
        raise StaError(f"unparsed OpenSTA line {line.strip()!r}") from None
    if not math.isfinite(value):
        raise StaError(f"unparsed OpenSTA line {line.strip()!r}")
    return value


def _edge(token, line):
    if token not in REPORT_EDGES:
        raise StaError(f"unparsed OpenSTA line {line.strip()!r}")
    return REPORT_EDGES[token]


def parse_report(lines, request):
    """The path of one report_checks report in the text format with the slew field and input pins, checked line by
    line against the request (start, start edge, endpoint, edge)."""
    where = _describe(request)
    rows = [line.rstrip() for line in lines if line.strip()]
    if not rows:
        raise StaError(f"OpenSTA printed no report {where}")
    if rows == ["No paths found."]:
        raise StaError(f"OpenSTA found no path {where}")
    position = 0

    def take():
        nonlocal position
        if position == len(rows):
            raise StaError(f"the OpenSTA report {where} ends early")
        position += 1
        return rows[position - 1]

    def expect(pattern):
        line = take()
        found = re.fullmatch(pattern, line.strip())
        if found is None:
            raise StaError(f"unparsed OpenSTA line {line.strip()!r} in the report {where}")
        return found

    # header
    startpoint = expect(r"Startpoint: (\S+) \(input port\)").group(1)
    endpoint = expect(r"Endpoint: (\S+) \(output port\)").group(1)
    expect(r"Path Group: unconstrained")
    expect(r"Path Type: max")
    expect(r"Slew\s+Delay\s+Time\s+Description")
    expect(r"-+")

    # input external delay
    line = take()
    tokens = line.split()
    if len(tokens) != 6 or tokens[3:] != ["input", "external", "delay"]:
        raise StaError(f"unparsed OpenSTA line {line.strip()!r} in the report {where}")
    if _number(tokens[0], line) != 0 or _number(tokens[1], line) != 0:
        raise StaError(f"OpenSTA's input delay is not 0 in the report {where}: {line.strip()!r}")
    external_edge = _edge(tokens[2], line)

    # pins
    path, kinds = [], []
    while True:
        line = take()
        tokens = line.split()
        if len(tokens) == 4 and tokens[1:] == ["data", "arrival", "time"]:
            arrival_ps = _number(tokens[0], line)
            break
        if len(tokens) != 6 or not (tokens[5].startswith("(") and tokens[5].endswith(")")):
            raise StaError(f"unparsed OpenSTA line {line.strip()!r} in the report {where}")
        slew_ps, _, time_ps = (_number(token, line) for token in tokens[:3])
        path.append({"pin": tokens[4], "edge": _edge(tokens[3], line), "arrival_ps": time_ps, "slew_ps": slew_ps})
        kinds.append(tokens[5][1:-1])
    expect(r"-+")
    expect(r"\(Path is unconstrained\)")
    if position != len(rows):
        raise StaError(f"unparsed OpenSTA line {rows[position].strip()!r} in the report {where}")

    # consistency with the request
    if len(path) < 3 or kinds[0] != "in" or kinds[-1] != "out" or {"in", "out"} & set(kinds[1:-1]):
        raise StaError(f"OpenSTA's path {where} does not run from an input port through cells to an output port")
    if path[0]["pin"] != startpoint or path[-1]["pin"] != endpoint:
        raise StaError(f"OpenSTA's path {where} runs from {path[0]['pin']} to {path[-1]['pin']}, "
                       f"not from its startpoint {startpoint} to its endpoint {endpoint}")
    if path[0]["edge"] != external_edge:
        raise StaError(f"OpenSTA's path {where} starts on two edges")
    if path[-1]["arrival_ps"] != arrival_ps:
        raise StaError(f"OpenSTA's data arrival time {arrival_ps} {where} is not that of its endpoint")
    start, start_edge, requested_endpoint, edge = request
    found = (startpoint if start is not None else None, path[0]["edge"] if start_edge is not None else None,
             endpoint, path[-1]["edge"])
    if found != (start, start_edge, requested_endpoint, edge):
        raise StaError(f"OpenSTA's path {where} runs from {startpoint} {path[0]['edge']} "
                       f"to {endpoint} {path[-1]['edge']}")
    return {"from": startpoint, "from_edge": path[0]["edge"], "to": endpoint, "edge": path[-1]["edge"],
            "arrival_ps": arrival_ps, "slew_ps": path[-1]["slew_ps"], "path": path}


# report_net and the wire check

def _range(low, high, line):
    low = _number(low, line)
    return low, low if high is None else _number(high, line)


def parse_net(lines, name):
    """One report_net -digits 6 report and the elmore lines after it: the pin, wire and total capacitance as
    (least, greatest) in fF, the driver and load pins, and each load's elmore delay in seconds, rise then fall."""
    rows = [line.strip() for line in lines if line.strip()]
    position = 0

    def expect(pattern):
        nonlocal position
        if position == len(rows):
            raise StaError(f"the report_net of {name} ends early")
        found = re.fullmatch(pattern, rows[position])
        if found is None:
            raise StaError(f"unparsed OpenSTA line {rows[position]!r} in the report_net of {name}")
        position += 1
        return found

    # capacitance and counts
    if expect(r"Net (\S+)")[1] != name:
        raise StaError(f"OpenSTA reported the net {rows[0]!r} where {name} was asked for")
    capacitance = r"(\d+\.\d+)(?:-(\d+\.\d+))?"
    facts = {"net": name}
    for caption in ("pin", "wire", "total"):
        found = expect(rf"{caption.capitalize()} capacitance: {capacitance}")
        facts[f"{caption}_ff"] = _range(found[1], found[2], found[0])
    counts = {caption: int(expect(rf"Number of {caption}: (\d+)")[1]) for caption in ("drivers", "loads", "pins")}

    # driver and load pins
    pin_line = re.compile(rf"(\S+) (input|output) \((\S+)\)(?: {capacitance})?")
    port_line = re.compile(rf"(\S+) (input|output) port(?: wire {capacitance})?(?: pin {capacitance})?")

    def pin(line):
        found = pin_line.fullmatch(line)
        if found:
            pin_ff = None if found[4] is None else _range(found[4], found[5], line)
            return {"pin": found[1], "direction": found[2], "cell": found[3], "pin_ff": pin_ff}
        found = port_line.fullmatch(line)
        if found is None:
            raise StaError(f"unparsed OpenSTA line {line!r} in the report_net of {name}")
        pin_ff = None if found[5] is None else _range(found[5], found[6], line)
        return {"pin": found[1], "direction": found[2], "cell": None, "pin_ff": pin_ff}

    for section, caption in (("drivers", "Driver pins"), ("loads", "Load pins")):
        facts[section] = []
        if position < len(rows) and rows[position] == caption:
            position += 1
            while position < len(rows) and rows[position] != "Load pins" \
                    and not rows[position].startswith("novolt elmore "):
                facts[section].append(pin(rows[position]))
                position += 1
    found = (len(facts["drivers"]), len(facts["loads"]), len(facts["drivers"]) + len(facts["loads"]))
    if found != (counts["drivers"], counts["loads"], counts["pins"]):
        raise StaError(f"the report_net of {name} counts {counts['drivers']} drivers, {counts['loads']} loads and "
                       f"{counts['pins']} pins but lists {found[0]} drivers and {found[1]} loads")

    # elmore delay of each load
    facts["elmore_s"] = {}
    for line in rows[position:]:
        found = re.fullmatch(r"novolt elmore (\S+) (\S+) (\S+)", line)
        if found is None:
            raise StaError(f"unparsed OpenSTA line {line!r} in the report_net of {name}")
        if found[1] in facts["elmore_s"]:
            raise StaError(f"OpenSTA gave two elmore delays to {found[1]} on {name}")
        facts["elmore_s"][found[1]] = (_number(found[2], line), _number(found[3], line))
    if set(facts["elmore_s"]) != {load["pin"] for load in facts["loads"]}:
        raise StaError(f"OpenSTA gave elmore delays to {sorted(facts['elmore_s'])} on {name}, whose loads are "
                       f"{sorted(load['pin'] for load in facts['loads'])}")
    return facts


def _near(found, expected):
    return abs(found - expected) <= WIRE_SHARE * abs(expected)


def check_wires(nets, branches):
    """Each net's wire capacitance from report_net against the sum of its branch capacitances, and the total
    resistance that OpenSTA's elmore delay to each instance load gives against the sum of its branch resistances,
    within WIRE_SHARE. A net's branches are taken as equal, as in OpenSTA's balanced tree and novolt.wires.branches.
    A net that drives nothing has no load in OpenSTA either, and only its capacitance to check. The number of nets
    whose resistance was checked."""
    checked = 0
    for name, facts in nets.items():
        ends = branches.get(name, [])
        hand_ff = sum(branch.farads for branch in ends) / FARADS_PER_FEMTOFARAD
        hand_ohms = sum(branch.ohms for branch in ends)
        loads = facts["loads"]
        theirs = sorted(load["pin"] for load in loads)
        ours = sorted(load_name(end.load) for end in ends if end.load is not None)
        if ends and set(ours) != set(theirs):
            raise StaError(f"OpenSTA's loads of {name} are {', '.join(theirs) or 'none'}, "
                           f"not those of its branches, {', '.join(ours) or 'none'}")
        if (ends or loads) and len(facts["drivers"]) != 1:
            raise StaError(f"OpenSTA finds {len(facts['drivers'])} drivers on {name}")
        for wire_ff in facts["wire_ff"]:
            if not _near(wire_ff, hand_ff):
                raise StaError(f"OpenSTA gives net {name} a wire capacitance of {wire_ff:g} fF where its branches hold "
                               f"{hand_ff:g} fF")

        # The elmore delay to an output port leaves out its set_load under the wire-load model and takes it in
        # with SPEF, so only instance loads give the resistance.
        instance_loads = [load for load in loads if load["cell"] is not None]
        for load in instance_loads:
            if load["pin_ff"] is None:
                raise StaError(f"OpenSTA gives no pin capacitance for {load['pin']} on {name}")
            for elmore_s, pin_ff, wire_ff in zip(sorted(facts["elmore_s"][load["pin"]]), load["pin_ff"],
                                                 facts["wire_ff"]):
                ohms = len(loads) * elmore_s / ((wire_ff / len(loads) + pin_ff) * FARADS_PER_FEMTOFARAD)
                if not _near(ohms, hand_ohms):
                    raise StaError(f"OpenSTA's elmore delay to {load['pin']} gives net {name} a wire resistance of "
                                   f"{ohms:g} ohm where its branches hold {hand_ohms:g} ohm")
        checked += bool(instance_loads)
    return checked


# the run's output

def _sections(text):
    """The lines after each mark of the template, keyed by the mark."""
    sections, current, ended = {}, None, False
    for line in text.splitlines():
        stripped = line.strip()
        if ended:
            if stripped:
                raise StaError(f"unparsed OpenSTA line {stripped!r} after the last report")
            continue
        if "Creating black box" in line:
            raise StaError(f"OpenSTA lacks a cell: {stripped}")
        if stripped == END_MARK:
            ended = True
            continue
        report, net = REPORT_MARK.fullmatch(stripped), NET_MARK.fullmatch(stripped)
        if report:
            key = ("report", int(report[1]), int(report[2]))
        elif net:
            key = ("net", net[1])
        elif stripped in SPEF_MARKS:
            key = (stripped,)
        else:
            if current is not None:
                sections[current].append(line)
            continue
        if key in sections:
            raise StaError(f"OpenSTA printed {' '.join(map(str, key))} twice")
        sections[key], current = [], key
    if not ended:
        raise StaError("OpenSTA's output ends before its last report")
    return sections


def parse_output(text, vector_count, requests):
    """The paths of a run's output, as a list per vector of the results per request."""
    sections = _sections(text)
    reports = [key for key in sections if key[0] == "report"]
    expected = [("report", vector, index) for vector in range(vector_count) for index in range(len(requests))]
    if reports != expected:
        raise StaError(f"OpenSTA printed {len(reports)} reports where {len(expected)} were asked for")
    return [[parse_report(sections["report", vector, index], request) for index, request in enumerate(requests)]
            for vector in range(vector_count)]


def parse_wires(text, nets, spef_read):
    """The report_net figures of each of nets, after a read_spef that printed nothing where spef_read is set."""
    sections = _sections(text)
    if spef_read:
        for mark in SPEF_MARKS:
            if (mark,) not in sections:
                raise StaError(f"OpenSTA's output lacks the line {mark!r} around read_spef")
        said = [line.strip() for mark in SPEF_MARKS for line in sections[mark,] if line.strip()]
        if said:
            raise StaError(f"OpenSTA printed {said[0]!r} reading the SPEF")
    found = {key[1]: parse_net(sections[key], key[1]) for key in sections if key[0] == "net"}
    if sorted(found) != sorted(nets):
        missing = sorted(set(nets) - set(found))
        raise StaError(f"OpenSTA printed no report_net of {', '.join(missing) or 'the nets asked for'}")
    kinds = [key[0] for key in sections]
    if "report" in kinds and "net" in kinds and kinds.index("report") < len(kinds) - kinds[::-1].index("net"):
        raise StaError("OpenSTA reported a path before the wire check")
    return found


def _run(libraries, design, slew_ps, loads, cases, vectors, requests, folder, name, branches=None, spef_path=None,
         default_arcs=False):
    """One sta run. With branches, every net is timed with the wire-load model, or with spef_path read where it is
    given, and checked against the branches before any path is parsed. The arcs without when count beside the
    conditional ones only with default_arcs."""
    sta = shutil.which("sta")
    if sta is None:
        raise StaError("OpenSTA (sta) is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.v"
    write_verilog(design, netlist)

    # the run's variables, then the template
    inputs = set(design.inputs)
    levels = {net: int(value) for net, value in cases.items()}
    nets = sorted(_nets(design)) if branches is not None else []
    values = {
        "libraries": _tcl_words(Path(library).resolve() for library in libraries),
        "netlist": netlist.resolve(),
        "top": design.top,
        "slew_ps": repr(float(slew_ps)),
        "loads": _tcl_words(word for port, load_ff in loads.items() for word in (port, repr(float(load_ff)))),
        "case_ports": _tcl_words(word for net, value in levels.items() if net in inputs for word in (net, value)),
        "case_nets": _tcl_words(word for net, value in levels.items() if net not in inputs for word in (net, value)),
        "vectors": _tcl_words(_tcl_words(word for port, value in vector.items() for word in (port, int(value)))
                              for vector in vectors),
        "requests": _tcl_words(_tcl_words("" if part is None else part for part in request) for request in requests),
        "wire_load": WIRE_LOAD if branches is not None and spef_path is None else "",
        "spef": "" if spef_path is None else Path(spef_path).resolve(),
        "check_nets": _tcl_words(nets),
        "default_arcs": int(bool(default_arcs)),
    }
    script = folder / f"{name}.tcl"
    script.write_text("".join(f"set {key} {_tcl_words([value])}\n" for key, value in values.items())
                      + f"source {_tcl_words([TEMPLATE])}\n")

    log = folder / f"{name}.log"
    try:
        run = subprocess.run([sta, "-no_splash", "-exit", str(script.resolve())], capture_output=True, text=True,
                             timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA ran over {TIMEOUT_S} s on {script}") from None
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        last = [line.strip() for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        raise StaError(f"OpenSTA exited with {run.returncode} on {script}: {last[-1] if last else 'no output'}")
    try:
        if branches is not None:
            if check_wires(parse_wires(run.stdout, nets, spef_path is not None), branches) == 0:
                raise StaError(f"{design.top} has no net with an instance load to check the wire resistance on")
        return parse_output(run.stdout, len(vectors), requests)
    except StaError as error:
        raise StaError(f"{error} (log {log})") from None


def _spef_run(libraries, design, slew_ps, loads, cases, vectors, requests, folder, name, branches):
    try:
        path = spef.write_spef(design, branches, Path(folder) / f"{name}.spef")
    except spef.SpefError as error:
        raise StaError(f"the SPEF of {design.top}: {error}") from None
    return _run(libraries, design, slew_ps, loads, cases, vectors, requests, folder, f"{name}_spef", branches, path)


def arrivals(libraries, design, slew_ps, loads, cases, requests, folder, branches=None):
    """OpenSTA's slowest path for each request (start or None, endpoint, edge), with every input at slew_ps, the
    outputs at their loads in fF and the nets of cases fixed. With branches (novolt.wires.branches of the wire-load
    model), the nets carry the wire-load model, and each result holds under "spef" the same request timed with the
    branches read as SPEF."""
    _check_setting(libraries, design, slew_ps, loads, cases)
    asked = []
    for request in requests:
        start, endpoint, edge = request
        _check_request(design, start, None, endpoint, edge)
        asked.append((start, None, endpoint, edge))
    if not asked:
        raise StaError("OpenSTA was asked for no path")
    reports, = _run(libraries, design, slew_ps, loads, cases, [{}], asked, folder, "arrivals", branches)
    if branches is None:
        return reports
    with_spef, = _spef_run(libraries, design, slew_ps, loads, cases, [{}], asked, folder, "arrivals", branches)
    return [{**report, "spef": other} for report, other in zip(reports, with_spef)]


def pinned(libraries, design, slew_ps, loads, cases, start, start_edge, endpoint, edge, vectors, folder,
           branches=None):
    """OpenSTA's path from start on start_edge to endpoint on edge, timed under each vector of the other primary
    inputs, as the slowest result with its "vector" and "runs", every vector's result in the order given. With
    branches, as for arrivals, each run holds its SPEF result under "spef", and the slowest is chosen with the
    wire-load model."""
    _check_setting(libraries, design, slew_ps, loads, cases)
    if start is None or start_edge is None:
        raise StaError("a pinned path needs its start and start edge")
    _check_request(design, start, start_edge, endpoint, edge)
    if not vectors:
        raise StaError(f"the path from {start} to {endpoint} has no vector to pin it")
    free = set(design.inputs) - {start} - set(cases)
    for vector in vectors:
        for port, value in vector.items():
            if port not in free:
                raise StaError(f"a vector sets {port}, which is not a free input other than the start {start}")
            _level(value, f"the vector value of {port}")
        if set(vector) != free:
            raise StaError(f"a vector leaves {', '.join(sorted(free - set(vector)))} open")

    request = [(start, start_edge, endpoint, edge)]
    reports = _run(libraries, design, slew_ps, loads, cases, vectors, request, folder, "pinned", branches)
    runs = [{**report, "vector": dict(vector)} for vector, (report,) in zip(vectors, reports)]
    if branches is not None:
        with_spef = _spef_run(libraries, design, slew_ps, loads, cases, vectors, request, folder, "pinned", branches)
        runs = [{**run, "spef": {**other, "vector": dict(vector)}}
                for run, vector, (other,) in zip(runs, vectors, with_spef)]
    slowest = max(runs, key=lambda run: run["arrival_ps"])
    return {**slowest, "runs": runs}


def edge_arrivals(libraries, design, slew_ps, loads, requests, folder, branches=None):
    """OpenSTA's slowest path for each request (start, start edge, endpoint, edge), as a user runs it: no case
    analysis and OpenSTA's own default for the arcs without when, which then count beside the conditional ones.
    With branches, the nets carry the wire-load model."""
    _check_setting(libraries, design, slew_ps, loads, {})
    asked = []
    for request in requests:
        if len(request) != 4:
            raise StaError(f"an edge request names start, start edge, endpoint and edge, not {request!r}")
        start, start_edge, endpoint, edge = request
        if start is None or start_edge is None:
            raise StaError(f"an edge request {_describe(request)} needs its start and start edge")
        _check_request(design, start, start_edge, endpoint, edge)
        asked.append(tuple(request))
    if not asked:
        raise StaError("OpenSTA was asked for no path")
    reports, = _run(libraries, design, slew_ps, loads, {}, [{}], asked, folder, "edge_pairs", branches,
                    default_arcs=True)
    return reports
