"""Layer RC of the platform, the wire-load estimate written into the Liberty, and the wire branches that ELogic,
ngspice and OpenSTA share."""

import bisect
import dataclasses
import math
import re
import shlex
from pathlib import Path

from novolt.kit import Kit, KitError, header_group

WIRE_LOAD = "novolt_estimate"
# The flow's gcd design on this platform places its core at this utilisation.
UTILISATION = 0.65
MOST_FANOUT = 8
# Lengths are kept as the Liberty writes them, so that every timer takes the same figures.
DIGITS = 4
OHMS_PER_KILOHM = 1e3
FARADS_PER_FEMTOFARAD = 1e-15
# Tcl's own reading of a number, without Python's extras such as 1_000, inf or nan
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?\Z")
OPTIONS = {
    "set_layer_rc": ("layer", "via", "resistance", "capacitance"),
    "set_wire_rc": ("signal", "clock", "resistance", "capacitance"),
}
FLAGS = ("signal", "clock")


class WireError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class LayerRC:
    """Resistance in kilohm and capacitance in femtofarad per micron, as setRC.tcl gives them."""

    path: Path
    layers: dict
    vias: dict
    signal: tuple
    clock: tuple

    @property
    def resistance(self):
        return self.signal[0]

    @property
    def capacitance(self):
        return self.signal[1]


# setRC.tcl

def _number(text, where, line):
    if not NUMBER.match(text):
        raise WireError(f"{where}: {text!r} is no number in {line!r}")
    return float(text)


def _options(command, words, where, line):
    """The -name value pairs of one command, with -signal and -clock as flags."""
    names = OPTIONS[command]
    found = {}
    at = 0
    while at < len(words):
        word = words[at]
        name = word[1:]
        if not word.startswith("-") or name not in names:
            raise WireError(f"{where}: {command} takes no {word!r} in {line!r}")
        if name in found:
            raise WireError(f"{where}: {word} is given twice in {line!r}")
        if name in FLAGS:
            found[name] = True
            at += 1
            continue
        # A value that is itself an option means the value was left out.
        if at + 1 >= len(words) or (words[at + 1].startswith("-") and words[at + 1][1:] in names):
            raise WireError(f"{where}: {word} has no value in {line!r}")
        found[name] = words[at + 1]
        at += 2
    return found


def _needed(found, names, where, line):
    for name in names:
        if name not in found:
            raise WireError(f"{where}: no -{name} in {line!r}")


def read_rc(path=None):
    """Every set_layer_rc and set_wire_rc of the platform's file. A missing file, layer or value, a garbled number,
    a line that is neither command and a -signal value that is not positive fail with the file and line."""
    if path is None:
        try:
            path = Kit().set_rc()
        except KitError as error:
            raise WireError(str(error)) from None
    path = Path(path)
    if not path.is_file():
        raise WireError(f"the layer RC file {path} does not exist")
    layers, vias, wires = {}, {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        where = f"{path}:{number}"
        try:
            words = shlex.split(line, comments=True)
        except ValueError as error:
            raise WireError(f"{where}: {error} in {line!r}") from None
        if not words:
            continue
        command, words = words[0], words[1:]
        if command not in OPTIONS:
            raise WireError(f"{where}: {command} is neither set_layer_rc nor set_wire_rc")
        found = _options(command, words, where, line)

        # one layer or via
        if command == "set_layer_rc":
            if ("layer" in found) == ("via" in found):
                raise WireError(f"{where}: set_layer_rc names no layer or via, or both, in {line!r}")
            if "via" in found:
                if "capacitance" in found:
                    raise WireError(f"{where}: a via takes no -capacitance in {line!r}")
                _needed(found, ("resistance",), where, line)
                table, name, value = vias, found["via"], _number(found["resistance"], where, line)
            else:
                _needed(found, ("resistance", "capacitance"), where, line)
                table, name = layers, found["layer"]
                value = (_number(found["resistance"], where, line), _number(found["capacitance"], where, line))
            if name in table:
                raise WireError(f"{where}: {name} is given a second time")
            table[name] = value
            continue

        # the signal or clock wire
        kinds = [kind for kind in FLAGS if kind in found]
        if len(kinds) != 1:
            raise WireError(f"{where}: set_wire_rc names neither or both of -signal and -clock in {line!r}")
        _needed(found, ("resistance", "capacitance"), where, line)
        if kinds[0] in wires:
            raise WireError(f"{where}: set_wire_rc -{kinds[0]} is given a second time")
        resistance = _number(found["resistance"], where, line)
        capacitance = _number(found["capacitance"], where, line)
        wires[kinds[0]] = (resistance, capacitance, where)

    # what the estimates need
    for kind in FLAGS:
        if kind not in wires:
            raise WireError(f"{path} has no set_wire_rc -{kind}")
    if not layers:
        raise WireError(f"{path} has no set_layer_rc -layer")
    resistance, capacitance, where = wires["signal"]
    for name, value in (("resistance", resistance), ("capacitance", capacitance)):
        if value <= 0:
            raise WireError(f"{where}: the -signal {name} {value:g} is not positive, and the wire estimates use it")
    return LayerRC(path, layers, vias, wires["signal"][:2], wires["clock"][:2])


# the wire-load estimate

@dataclasses.dataclass(frozen=True)
class WireLoad:
    """A Liberty wire_load group: resistance in kilohm and capacitance in femtofarad per micron, and net length in
    microns by fanout."""

    name: str
    resistance: float
    capacitance: float
    slope: float
    lengths: tuple

    def length(self, fanout):
        """Length for a fanout as OpenSTA reads the rows: straight between rows, and along the slope past the last
        row and below the first, where it stops at zero. A net with no load still gets a wire in OpenSTA."""
        if not fanout >= 0:
            raise WireError(f"a fanout of {fanout}")
        fanouts = [row[0] for row in self.lengths]
        first_fanout, first_length = self.lengths[0]
        last_fanout, last_length = self.lengths[-1]
        if fanout < first_fanout:
            return max(0.0, first_length - (first_fanout - fanout) * self.slope)
        if fanout >= last_fanout:
            return last_length + (fanout - last_fanout) * self.slope
        at = bisect.bisect_right(fanouts, fanout)
        (low, low_length), (high, high_length) = self.lengths[at - 1], self.lengths[at]
        return low_length + (high_length - low_length) * (fanout - low) / (high - low)

    def net(self, length):
        """Total resistance in ohms and capacitance in farads of a wire of that many microns."""
        return (length * self.resistance * OHMS_PER_KILOHM, length * self.capacitance * FARADS_PER_FEMTOFARAD)


def estimate_length(fanout, area, utilisation=UTILISATION):
    """Half perimeter of the bounding box of a net's fanout + 1 pins, placed uniformly in a square that holds
    fanout + 1 cells of the given mean area at the utilisation."""
    pins = fanout + 1
    side = math.sqrt(pins * area / utilisation)
    return 2 * side * (pins - 1) / (pins + 1)


def estimate(rc, areas, utilisation=UTILISATION, most_fanout=MOST_FANOUT):
    """The wire_load group of the written library, from the -signal pair and the cells' mean LEF area."""
    areas = list(areas)
    if not areas or any(not (math.isfinite(area) and area > 0) for area in areas):
        raise WireError(f"cell areas {areas} must be positive; the length estimate takes their mean")
    if not (0 < utilisation <= 1):
        raise WireError(f"a utilisation of {utilisation} is outside (0, 1]")
    if most_fanout < 2:
        raise WireError(f"rows up to fanout {most_fanout} give no slope; the estimate needs at least two")
    area = sum(areas) / len(areas)
    rows = tuple((fanout, round(estimate_length(fanout, area, utilisation), DIGITS))
                 for fanout in range(1, most_fanout + 1))
    slope = round(rows[-1][1] - rows[-2][1], DIGITS)
    return WireLoad(WIRE_LOAD, rc.resistance, rc.capacitance, slope, rows)


def read_wire_load(path):
    """The default wire_load group of a written library, in the units WireLoad keeps. The three timers take the
    group from here, so that ELogic and ngspice see what OpenSTA reads."""
    try:
        group = header_group(path)
    except KitError as error:
        raise WireError(str(error)) from None

    # units the group is read in
    resistance_unit = str(group.get("pulling_resistance_unit") or "").strip('"').lower()
    load_units = [attribute.value for attribute in group.attributes if attribute.name == "capacitive_load_unit"]
    load_unit = [str(value).strip('"').lower() for value in load_units[0]] if len(load_units) == 1 else None
    if resistance_unit != "1kohm" or load_unit not in (["1", "ff"], ["1.0", "ff"]):
        raise WireError(f"{path}: the units are {resistance_unit or 'missing'} and {load_unit or 'missing'}, where "
                        "the wire load is read in 1kohm and (1, ff)")

    # the default group
    name = str(group.get("default_wire_load") or "").strip('"')
    if not name:
        raise WireError(f"{path} sets no default_wire_load")
    found = [each for each in group.get_groups("wire_load") if [str(arg).strip('"') for arg in each.args] == [name]]
    if len(found) != 1:
        raise WireError(f"{path} has {len(found)} wire_load groups named {name}, not one")
    values, rows = {}, []
    for attribute in found[0].attributes:
        if attribute.name == "fanout_length":
            if len(attribute.value) != 2:
                raise WireError(f"{path}: fanout_length {attribute.value} of {name} is no (fanout, length) pair")
            rows.append(tuple(_number(str(value), str(path), "fanout_length") for value in attribute.value))
        elif attribute.name in ("resistance", "capacitance", "slope"):
            if attribute.name in values:
                raise WireError(f"{path}: the wire_load group {name} gives {attribute.name} twice")
            values[attribute.name] = _number(str(attribute.value), str(path), attribute.name)
    missing = sorted({"resistance", "capacitance", "slope"} - set(values))
    if missing:
        raise WireError(f"{path}: the wire_load group {name} has no {', '.join(missing)}")
    if not rows or [row[0] for row in rows] != sorted({row[0] for row in rows}):
        raise WireError(f"{path}: the fanout_length rows of {name} are missing or out of order")
    if not (values["resistance"] > 0 and values["capacitance"] > 0):
        raise WireError(f"{path}: the wire_load group {name} needs a positive resistance and capacitance")
    return WireLoad(name, values["resistance"], values["capacitance"], values["slope"], tuple(rows))


# branches of each net

@dataclasses.dataclass(frozen=True)
class Branch:
    """One load of a net on its own branch: load is (instance, pin), or (None, port) for an output port. A net that
    drives nothing keeps one branch whose load is None, with no resistance and the wire of fanout 0 at its driver,
    where OpenSTA's balanced tree puts it."""

    net: str
    load: tuple
    ohms: float
    farads: float


def load_name(load):
    """A branch's load as OpenSTA names the pin: INSTANCE/PIN, or the port."""
    if load is None:
        raise WireError("the wire of a net that drives nothing has no load to name")
    instance, pin = load
    return pin if instance is None else f"{instance}/{pin}"


def check_branches(design, branches, inputs=None):
    """Each branch lies under its own net and ends once at an instance pin on that net, an input pin where inputs
    maps the cells to theirs, or at the net's output port, with a positive resistance and a capacitance of at
    least 0."""
    instances = {instance.name: instance for instance in design.instances}
    seen = set()
    for net, ends in branches.items():
        if not ends:
            raise WireError(f"net {net} has an empty list of branches")
        if any(branch.load is None for branch in ends):
            _check_unloaded(design, net, ends, inputs)
            continue
        for branch in ends:
            instance, pin = branch.load
            where = f"the branch of {net} to {load_name(branch.load)}"
            if branch.net != net:
                raise WireError(f"{where} names the net {branch.net}")
            if instance is None:
                if pin != net or pin not in design.outputs:
                    raise WireError(f"{where} ends at no output port of that net")
            elif instance not in instances or instances[instance].pins.get(pin) != net \
                    or (inputs is not None and pin not in inputs[instances[instance].cell]):
                raise WireError(f"{where} ends at no input pin on that net")
            if branch.load in seen:
                raise WireError(f"{where} is the second branch to that load")
            seen.add(branch.load)
            for name, value, unit, least in (("resistance", branch.ohms, "ohm", "a positive one"),
                                              ("capacitance", branch.farads, "F", "0 or more")):
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                        or value < 0 or (name == "resistance" and value == 0):
                    raise WireError(f"{where} has a {name} of {value!r} {unit}, not {least}")


def _check_unloaded(design, net, ends, inputs):
    """The one branch of a net that drives nothing: no load, no resistance, a capacitance of at least 0, on a net
    that an instance output drives and that no input pin or port reads."""
    where = f"the wire of {net}, which drives nothing,"
    if len(ends) != 1:
        raise WireError(f"{where} must be its net's only branch")
    branch, = ends
    if branch.net != net:
        raise WireError(f"{where} names the net {branch.net}")
    if inputs is not None and net in loads(design, inputs):
        raise WireError(f"{where} is on a net with loads")
    if net in design.outputs or net in design.inputs:
        raise WireError(f"{where} is on a port")
    if not any(net in instance.pins.values() for instance in design.instances):
        raise WireError(f"{where} is on no net of an instance")
    if branch.ohms != 0:
        raise WireError(f"{where} has a resistance of {branch.ohms!r} ohm, not 0")
    farads = branch.farads
    if isinstance(farads, bool) or not isinstance(farads, (int, float)) or not math.isfinite(farads) or farads < 0:
        raise WireError(f"{where} has a capacitance of {farads!r} F, not 0 or more")


def loads(design, inputs):
    """The loads of each net in netlist order, instance input pins and then the output port. inputs maps each cell
    to the names of its input pins. A pin tied to a constant is no load of a wire."""
    found = {}
    constants = design.constants
    for instance in design.instances:
        if instance.cell not in inputs:
            raise WireError(f"no input pins are known for {instance.cell} of {instance.name}")
        for pin in inputs[instance.cell]:
            if pin in instance.pins and instance.pins[pin] not in constants:
                found.setdefault(instance.pins[pin], []).append((instance.name, pin))
    for net in design.outputs:
        found.setdefault(net, []).append((None, net))
    return found


def unloaded(design, inputs):
    """Nets that an instance output drives and that no input pin or port reads, in netlist order."""
    read = loads(design, inputs)
    found = []
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if pin not in inputs[instance.cell] and net not in read and net not in found:
                found.append(net)
    return found


def branches(design, wire_load, inputs, lengths=None):
    """Each net's branches as OpenSTA's balanced tree builds them from the wire-load model: every load on a
    branch of R / fanout with C / fanout at its end, and a net that drives nothing the wire of fanout 0 at its
    driver. inputs maps each cell to its input pins. With lengths, only the nets it names have a wire, of that many
    microns."""
    found = {}
    for net, ends in loads(design, inputs).items():
        fanout = len(ends)
        if lengths is not None:
            if net not in lengths:
                continue
            length = lengths[net]
            if not (math.isfinite(length) and length > 0):
                raise WireError(f"the wire of {net} must be a positive length, not {length}")
        else:
            length = wire_load.length(fanout)
        ohms, farads = wire_load.net(length)
        found[net] = [Branch(net, end, ohms / fanout, farads / fanout) for end in ends]

    # nets that drive nothing
    for net in unloaded(design, inputs):
        if lengths is not None:
            if net not in lengths:
                continue
            length = lengths[net]
            if not (math.isfinite(length) and length >= 0):
                raise WireError(f"the wire of {net} must be a length of at least 0, not {length}")
        else:
            length = wire_load.length(0)
        found[net] = [Branch(net, None, 0.0, wire_load.net(length)[1])]
    if lengths is not None:
        unknown = sorted(set(lengths) - set(found))
        if unknown:
            raise WireError(f"{design.top} has no net {', '.join(unknown)} driven by an instance or an input")
    return found
