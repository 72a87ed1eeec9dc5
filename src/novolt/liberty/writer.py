"""NLDM Liberty and Verilog models written from a characterised library."""

import math
import re
from pathlib import Path

import numpy as np

from novolt.liberty.model import DIRECTIONS, SENSES, LibertyError
from novolt.spice.numbers import spice_number

EDGES = (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def number(value):
    """Six significant digits, so a written and reread table agrees to 5e-6 relative."""
    text = format(float(value), ".6g")
    return "0" if text == "-0" else text


# Boolean expressions

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])\b|([!'&*|+^()]))")
OPERAND_START = ("name", "constant", "(", "!")


def _tokens(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibertyError(f"cannot read the expression {text!r} at {text[position:]!r}")
        if match[1]:
            tokens.append(("name", match[1]))
        elif match[2]:
            tokens.append(("constant", match[2]))
        else:
            tokens.append((match[3], match[3]))
        position = match.end()
    return tokens


def parse_expression(text):
    """Parse a Liberty function or when string into nested tuples; space, * and & are all AND."""
    if not isinstance(text, str) or not text.strip():
        raise LibertyError(f"expression {text!r} is empty")
    tokens = _tokens(text)
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take(kind):
        nonlocal position
        if peek() != kind:
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise LibertyError(f"expression {text!r}: expected {kind} but found {found}")
        position += 1
        return tokens[position - 1][1]

    # one function per precedence level
    def either():
        node = both()
        while peek() in ("|", "+"):
            take(peek())
            node = ("or", node, both())
        return node

    def both():
        node = exclusive()
        while peek() in ("&", "*") or peek() in OPERAND_START:
            if peek() in ("&", "*"):
                take(peek())
            node = ("and", node, exclusive())
        return node

    def exclusive():
        node = unary()
        while peek() == "^":
            take("^")
            node = ("xor", node, unary())
        return node

    def unary():
        if peek() == "!":
            take("!")
            return ("not", unary())
        if peek() == "name":
            node = ("name", take("name"))
        elif peek() == "constant":
            node = ("constant", take("constant"))
        elif peek() == "(":
            take("(")
            node = either()
            take(")")
        else:
            found = tokens[position][1] if position < len(tokens) else "the end"
            raise LibertyError(f"expression {text!r}: expected a name, a constant, ! or ( but found {found}")
        while peek() == "'":
            take("'")
            node = ("not", node)
        return node

    tree = either()
    if position != len(tokens):
        raise LibertyError(f"expression {text!r} has {tokens[position][1]!r} left over")
    return tree


def names(tree):
    if tree[0] == "name":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(names(child) for child in tree[1:]))


def evaluate(tree, values):
    """Truth of a parsed expression for values, a dict of name to 0 or 1."""
    kind = tree[0]
    if kind == "name":
        if tree[1] not in values:
            raise LibertyError(f"the expression needs a value of {tree[1]}")
        return bool(values[tree[1]])
    if kind == "constant":
        return tree[1] == "1"
    if kind == "not":
        return not evaluate(tree[1], values)
    parts = [evaluate(child, values) for child in tree[1:]]
    return {"and": all, "or": any, "xor": lambda found: sum(found) % 2 == 1}[kind](parts)


def verilog_expression(tree):
    """Verilog text of a parsed expression, bracketed wherever Verilog precedence differs from Liberty's."""
    kind = tree[0]
    if kind == "name":
        return tree[1]
    if kind == "constant":
        return f"1'b{tree[1]}"
    if kind == "not":
        inner = verilog_expression(tree[1])
        return f"~{inner}" if tree[1][0] in ("name", "constant", "not") else f"~({inner})"
    operator = {"and": "&", "or": "|", "xor": "^"}[kind]
    parts = []
    for child in tree[1:]:
        text = verilog_expression(child)
        parts.append(f"({text})" if child[0] in ("and", "or", "xor") and child[0] != kind else text)
    return f" {operator} ".join(parts)


# model checks

def _finite(value, what):
    if value is None or not isinstance(value, (int, float, np.floating, np.integer)) or not math.isfinite(value):
        raise LibertyError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _index(values, what, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise LibertyError(f"{what} must be a non-empty 1-D index, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{what} holds a value that is not finite: {values}")
    if np.any(values < least):
        raise LibertyError(f"{what} holds a value below {least}: {values}")
    if np.any(np.diff(values) <= 0):
        raise LibertyError(f"{what} is not strictly increasing: {values}")
    return values


def _check_arc(cell, arc, inputs, outputs):
    where = f"{cell.name} arc {arc.related} -> {arc.pin}" + (f" when {arc.when}" if arc.when else "")

    # pins, sense and condition
    if arc.pin not in outputs:
        raise LibertyError(f"{where}: {arc.pin} is not an output of the cell")
    if arc.related == arc.pin:
        raise LibertyError(f"{where}: an output cannot time itself")
    if arc.related not in inputs and arc.related not in outputs:
        raise LibertyError(f"{where}: related pin {arc.related} is not a pin of the cell")
    if arc.sense not in SENSES:
        raise LibertyError(f"{where}: timing sense {arc.sense!r} is none of {', '.join(SENSES)}")
    if arc.when is not None:
        named = names(parse_expression(arc.when))
        if not named <= set(inputs):
            raise LibertyError(f"{where}: condition names {sorted(named - set(inputs))}, which are not inputs")
        if arc.related in named:
            raise LibertyError(f"{where}: condition names the related pin itself")

    # indices and tables
    slews = _index(arc.slews_ps, f"{where}: slew index", 0.0)
    loads = _index(arc.loads_ff, f"{where}: load index", 0.0)
    for delay, transition in EDGES:
        present = [getattr(arc, delay) is not None, getattr(arc, transition) is not None]
        if present[0] != present[1]:
            raise LibertyError(f"{where}: {delay} and {transition} must both be given or both be None")
    if all(getattr(arc, table) is None for table in TABLES):
        raise LibertyError(f"{where}: the arc has no tables")
    for table in TABLES:
        values = getattr(arc, table)
        if values is None:
            continue
        values = np.asarray(values, dtype=float)
        if values.shape != (slews.size, loads.size):
            raise LibertyError(f"{where}: {table} has shape {values.shape}, the indices give ({slews.size}, {loads.size})")
        if not np.all(np.isfinite(values)):
            raise LibertyError(f"{where}: {table} holds a value that is not finite")
        if table.endswith("transition") and np.any(values <= 0):
            raise LibertyError(f"{where}: {table} holds a transition that is not positive: {values.min():g} ps")


def check_cell(cell):
    """Raise LibertyError on anything in the cell that a Liberty or Verilog reader should not see."""
    if not isinstance(cell.name, str) or not NAME.match(cell.name):
        raise LibertyError(f"cell name {cell.name!r} is not a plain identifier")
    area = _finite(cell.area_um2, f"{cell.name} area")
    if area <= 0:
        raise LibertyError(f"{cell.name} area is {area}, not positive")
    seen = set()
    for pin in cell.pins:
        if not isinstance(pin.name, str) or not NAME.match(pin.name):
            raise LibertyError(f"{cell.name} pin name {pin.name!r} is not a plain identifier")
        if pin.name in ("VDD", "VSS"):
            raise LibertyError(f"{cell.name} has a signal pin named {pin.name}, which is a supply")
        if pin.name in seen:
            raise LibertyError(f"{cell.name} pin {pin.name} is named twice")
        seen.add(pin.name)
        if pin.direction not in DIRECTIONS:
            raise LibertyError(f"{cell.name} pin {pin.name} has direction {pin.direction!r}")
    inputs = [pin.name for pin in cell.pins if pin.direction == "input"]
    outputs = [pin.name for pin in cell.pins if pin.direction == "output"]
    if not inputs or not outputs:
        raise LibertyError(f"{cell.name} needs at least one input and one output")

    # pin attributes by direction
    for pin in cell.pins:
        what = f"{cell.name} pin {pin.name}"
        if pin.direction == "input":
            for field in ("capacitance_ff", "rise_capacitance_ff", "fall_capacitance_ff"):
                if _finite(getattr(pin, field), f"{what} {field}") < 0:
                    raise LibertyError(f"{what} {field} is negative")
            if pin.function is not None or pin.max_capacitance_ff is not None:
                raise LibertyError(f"{what} is an input and takes no function or max_capacitance")
        else:
            if pin.function is None:
                raise LibertyError(f"{what} is an output without a function")
            named = names(parse_expression(pin.function))
            if not named <= set(inputs):
                raise LibertyError(f"{what} function names {sorted(named - set(inputs))}, which are not inputs")
            for field in ("capacitance_ff", "rise_capacitance_ff", "fall_capacitance_ff", "max_capacitance_ff"):
                if getattr(pin, field) is not None and _finite(getattr(pin, field), f"{what} {field}") < 0:
                    raise LibertyError(f"{what} {field} is negative")
            if not any(arc.pin == pin.name for arc in cell.arcs):
                raise LibertyError(f"{what} has no timing arc")

    # arcs, each given once
    keys = set()
    for arc in cell.arcs:
        _check_arc(cell, arc, inputs, outputs)
        key = (arc.related, arc.pin, arc.when)
        if key in keys:
            raise LibertyError(f"{cell.name} arc {arc.related} -> {arc.pin} when {arc.when} is given twice")
        keys.add(key)


def check_library(library):
    header = library.header
    vdd = _finite(library.vdd, f"{library.name} vdd")
    temperature = _finite(library.temperature, f"{library.name} temperature")
    if not isinstance(library.name, str) or not NAME.match(library.name):
        raise LibertyError(f"library name {library.name!r} is not a plain identifier")
    if vdd <= 0:
        raise LibertyError(f"{library.name} vdd is {vdd}, not positive")
    if not math.isclose(vdd, header.threshold("nom_voltage"), rel_tol=1e-9):
        raise LibertyError(f"{library.name} was characterised at {vdd} V but its header is for {header.attributes['nom_voltage']} V")
    if not math.isclose(temperature, header.threshold("nom_temperature"), rel_tol=1e-9, abs_tol=1e-9):
        raise LibertyError(f"{library.name} was characterised at {temperature} C but its header is for {header.attributes['nom_temperature']} C")
    if not library.cells:
        raise LibertyError(f"{library.name} has no cells")
    seen = set()
    for cell in library.cells:
        if cell.name in seen:
            raise LibertyError(f"{library.name} holds {cell.name} twice")
        seen.add(cell.name)
        check_cell(cell)


def check_wire_load(wire_load):
    """Raise LibertyError on a wire_load group that a reader would take differently from the branches."""
    name = wire_load.name
    if not isinstance(name, str) or not NAME.match(name):
        raise LibertyError(f"wire load name {name!r} is not a plain identifier")
    for field in ("resistance", "capacitance"):
        if _finite(getattr(wire_load, field), f"wire load {name} {field}") <= 0:
            raise LibertyError(f"wire load {name} {field} is {getattr(wire_load, field):g}, not positive")
    if _finite(wire_load.slope, f"wire load {name} slope") < 0:
        raise LibertyError(f"wire load {name} slope is {wire_load.slope:g}, which shortens the longest nets")
    if not wire_load.lengths:
        raise LibertyError(f"wire load {name} has no fanout_length rows")
    fanouts = [fanout for fanout, _ in wire_load.lengths]
    if any(not isinstance(fanout, int) or fanout < 1 for fanout in fanouts) or fanouts != sorted(set(fanouts)):
        raise LibertyError(f"wire load {name} fanouts {fanouts} are not increasing whole numbers from 1")
    for fanout, length in wire_load.lengths:
        if _finite(length, f"wire load {name} length at fanout {fanout}") < 0:
            raise LibertyError(f"wire load {name} length at fanout {fanout} is {length:g}, negative")


def _exact(value, scale, what):
    """The figure as written, which must read back as the value, since the branches take the value itself."""
    text = number(value / scale)
    if not math.isclose(float(text) * scale, value, rel_tol=1e-12):
        raise LibertyError(f"{what} {value!r} does not survive six digits in the library's units")
    return text


# Liberty file

def _quoted(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


class _Lines:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def add(self, text):
        self.lines.append("  " * self.depth + text)

    def open(self, text):
        self.add(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.add("}")


def _templates(library):
    templates = {}
    for cell in library.cells:
        for arc in cell.arcs:
            key = (tuple(np.asarray(arc.slews_ps, dtype=float)), tuple(np.asarray(arc.loads_ff, dtype=float)))
            if key not in templates:
                templates[key] = f"delay_template_{len(key[0])}x{len(key[1])}_{len(templates) + 1}"
    return templates


def _table(out, name, template, slews, loads, values, time_scale):
    out.open(f"{name} ({template})")
    out.add(f"index_1 ({_quoted(slews)});")
    out.add(f"index_2 ({_quoted(loads)});")
    rows = [_quoted(row) for row in np.asarray(values, dtype=float) / time_scale]
    out.add("values ( \\")
    for position, row in enumerate(rows):
        out.add("  " + row + (", \\" if position < len(rows) - 1 else " \\"))
    out.add(");")
    out.close()


def _pin(out, cell, pin, templates, time_scale, load_scale):
    out.open(f"pin ({pin.name})")
    out.add(f"direction : {pin.direction};")
    out.add("related_power_pin : VDD;")
    out.add("related_ground_pin : VSS;")
    for attribute in ("capacitance", "rise_capacitance", "fall_capacitance"):
        value = getattr(pin, attribute + "_ff")
        if value is not None:
            out.add(f"{attribute} : {number(value / load_scale)};")

    # function, load limit and timing
    if pin.direction == "output":
        arcs = [arc for arc in cell.arcs if arc.pin == pin.name]
        largest = pin.max_capacitance_ff
        if largest is None:
            largest = max(float(np.max(arc.loads_ff)) for arc in arcs)
        out.add(f'function : "{pin.function}";')
        out.add(f"max_capacitance : {number(largest / load_scale)};")
        for arc in arcs:
            slews = np.asarray(arc.slews_ps, dtype=float)
            loads = np.asarray(arc.loads_ff, dtype=float)
            template = templates[(tuple(slews), tuple(loads))]
            out.open("timing ()")
            out.add(f'related_pin : "{arc.related}";')
            out.add(f"timing_sense : {arc.sense};")
            out.add("timing_type : combinational;")
            if arc.when is not None:
                out.add(f'when : "{arc.when}";')
                out.add(f'sdf_cond : "{verilog_expression(parse_expression(arc.when))}";')
            for table in TABLES:
                values = getattr(arc, table)
                if values is not None:
                    _table(out, table, template, slews / time_scale, loads / load_scale, values, time_scale)
            out.close()
    out.close()


def liberty_text(library, command, wire_load):
    check_library(library)
    check_wire_load(wire_load)
    if not isinstance(command, str) or not command.strip() or "*/" in command or "\n" in command:
        raise LibertyError(f"command {command!r} cannot stand in a one-line Liberty comment")
    header = library.header
    time_scale = header.time_unit_ps
    load_scale = header.load_unit_ff
    try:
        kilohm_scale = spice_number(header.attributes["pulling_resistance_unit"], "ohm") / 1e3
    except ValueError as error:
        raise LibertyError(f"the header's pulling_resistance_unit: {error}") from None
    templates = _templates(library)
    largest_slew = max(float(np.max(arc.slews_ps)) for cell in library.cells for arc in cell.arcs)
    process = header.attributes["nom_process"]
    conditions = f"PVT_{number(library.vdd).replace('.', 'P')}V_{number(library.temperature).replace('-', 'M')}C"

    # library header
    out = _Lines()
    out.add(f"/* Generated by novolt: {command.strip()} */")
    out.open(f"library ({library.name})")
    out.add("delay_model : table_lookup;")
    value, unit = header.capacitive_load_unit
    out.add(f"capacitive_load_unit ({number(value)},{unit});")
    for key, text in header.attributes.items():
        if key.endswith("_unit"):
            out.add(f'{key} : "{text}";')
    out.add(f"voltage_map (VDD, {number(library.vdd)});")
    out.add("voltage_map (VSS, 0);")
    out.add(f"default_max_transition : {number(largest_slew / time_scale)};")
    for key, text in header.attributes.items():
        if not key.endswith("_unit"):
            out.add(f"{key} : {text};")

    # operating conditions
    out.open(f"operating_conditions ({conditions})")
    out.add(f"process : {process};")
    out.add(f"temperature : {number(library.temperature)};")
    out.add(f"voltage : {number(library.vdd)};")
    # OpenSTA 3.1.0 builds the balanced tree without this line as well; it is written so that no reader falls
    # back on a default of its own.
    out.add("tree_type : balanced_tree;")
    out.close()
    out.add(f"default_operating_conditions : {conditions};")

    # wire load, per micron in the header's units
    out.open(f"wire_load ({wire_load.name})")
    out.add(f"resistance : {_exact(wire_load.resistance, kilohm_scale, 'wire resistance per micron')};")
    out.add(f"capacitance : {_exact(wire_load.capacitance, load_scale, 'wire capacitance per micron')};")
    out.add("area : 0;")
    out.add(f"slope : {_exact(wire_load.slope, 1.0, 'wire load slope')};")
    for fanout, length in wire_load.lengths:
        out.add(f"fanout_length ({fanout}, {_exact(length, 1.0, f'wire length at fanout {fanout}')});")
    out.close()
    out.add(f'default_wire_load : "{wire_load.name}";')
    out.add("default_wire_load_mode : top;")

    # table templates
    for (slews, loads), name in templates.items():
        out.open(f"lu_table_template ({name})")
        out.add("variable_1 : input_net_transition;")
        out.add("variable_2 : total_output_net_capacitance;")
        out.add(f"index_1 ({_quoted(np.array(slews) / time_scale)});")
        out.add(f"index_2 ({_quoted(np.array(loads) / load_scale)});")
        out.close()

    # cells with power pins
    for cell in library.cells:
        out.open(f"cell ({cell.name})")
        out.add(f"area : {number(cell.area_um2)};")
        for name, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
            out.open(f"pg_pin ({name})")
            out.add(f"voltage_name : {name};")
            out.add(f"pg_type : {kind};")
            out.close()
        for pin in cell.pins:
            _pin(out, cell, pin, templates, time_scale, load_scale)
        out.close()
    out.close()
    return "\n".join(out.lines) + "\n"


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(path)


def write_library(path, library, command, wire_load):
    """Write the library with its wire_load group as one NLDM Liberty file; nothing is written if the model or
    the wire load does not pass its checks."""
    _write(path, liberty_text(library, command, wire_load))


# Verilog model

def _arc_name(cell, arc):
    return f"{cell.name} arc {arc.related} -> {arc.pin}" + (f" when {arc.when}" if arc.when else "")


def _middle(cell, arc):
    """Middle entries of the arc's own cell_rise and cell_fall, and the slew and load they sit at."""
    row, column = len(arc.slews_ps) // 2, len(arc.loads_ff) // 2
    found = []
    for delay in ("cell_rise", "cell_fall"):
        if getattr(arc, delay) is None:
            raise LibertyError(f"{_arc_name(cell, arc)} has no {delay} table, so it gets no specify path")
        found.append(float(np.asarray(getattr(arc, delay), dtype=float)[row, column]))
    entry = f"cell_rise and cell_fall at slew {number(arc.slews_ps[row])} ps, load {number(arc.loads_ff[column])} fF"
    return found, entry


def _path(arc, delays, condition=""):
    connection = "*>" if arc.sense == "non_unate" else "=>"
    return f"{condition}({arc.related} {connection} {arc.pin}) = ({number(delays[0])}, {number(delays[1])});"


def _pair_paths(cell, related, pin, arcs):
    plain = [arc for arc in arcs if arc.when is None]
    conditional = [arc for arc in arcs if arc.when is not None]
    lines = []

    # state-dependent paths
    for arc in conditional:
        delays, entry = _middle(cell, arc)
        condition = verilog_expression(parse_expression(arc.when))
        lines.append(f'    // {related} to {pin} when "{" ".join(arc.when.split())}": {entry}')
        lines.append(f"    {_path(arc, delays, f'if ({condition}) ')}")
    if not plain:
        return lines

    # the arc without when
    delays, entry = _middle(cell, plain[0])
    lines.append(f"    // {related} to {pin}: {entry} of the arc without when")
    if not conditional:
        lines.append(f"    {_path(plain[0], delays)}")
        return lines

    # Yosys stops on ifnone with a syntax error (the open Yosys issue "Appearance of ifnone in specify blocks
    # crashes Verilog frontend"), so under its YOSYS macro we give the same delays on the complement of the
    # pair's conditions, which is where ifnone applies while the side inputs are 0 or 1.
    either = parse_expression(conditional[0].when)
    for arc in conditional[1:]:
        either = ("or", either, parse_expression(arc.when))
    complement = verilog_expression(("not", either))
    lines.append("    // Yosys reads no ifnone, so it takes the complement of the conditions above")
    lines.append("`ifdef YOSYS")
    lines.append(f"    {_path(plain[0], delays, f'if ({complement}) ')}")
    lines.append("`else")
    lines.append(f"    {_path(plain[0], delays, 'ifnone ')}")
    lines.append("`endif")
    return lines


def verilog_text(cell):
    check_cell(cell)
    inputs = [pin for pin in cell.pins if pin.direction == "input"]
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    lines = [f"// Generated by novolt from the timing tables of {cell.name}", "`timescale 1ps/1ps", ""]
    lines.append(f"module {cell.name} ({', '.join(pin.name for pin in cell.pins)});")
    lines += [f"  output {pin.name};" for pin in outputs]
    lines += [f"  input {pin.name};" for pin in inputs]
    lines.append("")
    lines += [f"  assign {pin.name} = {verilog_expression(parse_expression(pin.function))};" for pin in outputs]
    lines.append("")
    lines.append("  specify")

    # one specify path per arc and condition
    pairs = {}
    for arc in cell.arcs:
        pairs.setdefault((arc.related, arc.pin), []).append(arc)
    input_names = {pin.name for pin in inputs}
    for (related, pin), arcs in pairs.items():
        if related in input_names:
            lines += _pair_paths(cell, related, pin, arcs)
            continue
        # Give an output-to-output arc no specify path, since a module path must start at an input port. Each
        # conditional one still gets its own comment line, so every Liberty arc has a line in the block.
        for arc in arcs:
            condition = f' when "{" ".join(arc.when.split())}"' if arc.when is not None else ""
            lines.append(f"    // {related} to {pin}{condition} is an output-to-output arc and is timed in the Liberty only")
    lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def write_verilog(path, cell):
    """Write one Verilog module for the cell, with specify delays taken from its tables."""
    _write(path, verilog_text(cell))
