"""Layer RC of the platform, the wire-load estimate written into the Liberty, and the wire branches that ELogic,
ngspice and OpenSTA share."""

import bisect
import dataclasses
import math
import re
import shlex
from pathlib import Path

from novolt.kit import Kit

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
    path = Path(Kit().platform / "setRC.tcl" if path is None else path)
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
    path = Path(path)
    if not path.is_file():
        raise WireError(f"the library {path} does not exist; novolt build writes it")
    text = path.read_text()
    header = text.split("cell (", 1)[0]
    units = {
        "pulling_resistance_unit": (r'pulling_resistance_unit\s*:\s*"([^"]*)"', "1kohm"),
        "capacitive_load_unit": (r"capacitive_load_unit\s*\(([^)]*)\)", "1,ff"),
    }
    for name, (pattern, expected) in units.items():
        found = re.search(pattern, header)
        if not found or found[1].replace(" ", "").lower() != expected:
            raise WireError(f"{path}: {name} is {found[1] if found else 'missing'}, where the wire load is read in "
                            f"{expected}")
    default = re.search(r'default_wire_load\s*:\s*"?(\w+)"?\s*;', header)
    if not default:
        raise WireError(f"{path} sets no default_wire_load")
    group = re.search(r"wire_load\s*\(\s*\"?" + re.escape(default[1]) + r"\"?\s*\)\s*\{([^}]*)\}", header)
    if not group:
        raise WireError(f"{path} has no wire_load group {default[1]}")
    body = group[1]
    values = {}
    for name in ("resistance", "capacitance", "slope"):
        found = re.findall(rf"\b{name}\s*:\s*([^;]+);", body)
        if len(found) != 1:
            raise WireError(f"{path}: the wire_load group {default[1]} has {len(found)} {name} values")
        values[name] = _number(found[0].strip(), str(path), found[0])
    rows = []
    for fanout, length in re.findall(r"fanout_length\s*\(([^,]+),([^)]+)\)", body):
        rows.append((_number(fanout.strip(), str(path), fanout), _number(length.strip(), str(path), length)))
    if not rows or [row[0] for row in rows] != sorted({row[0] for row in rows}):
        raise WireError(f"{path}: the fanout_length rows of {default[1]} are missing or out of order")
    if not (values["resistance"] > 0 and values["capacitance"] > 0):
        raise WireError(f"{path}: the wire_load group {default[1]} needs a positive resistance and capacitance")
    return WireLoad(default[1], values["resistance"], values["capacitance"], values["slope"], tuple(rows))


# branches of each net

@dataclasses.dataclass(frozen=True)
class Branch:
    """One load of a net on its own branch: load is (instance, pin), or (None, port) for an output port."""

    net: str
    load: tuple
    ohms: float
    farads: float


def loads(design, inputs):
    """The loads of each net in netlist order, instance input pins and then the output port. inputs maps each cell
    to the names of its input pins."""
    found = {}
    for instance in design.instances:
        if instance.cell not in inputs:
            raise WireError(f"no input pins are known for {instance.cell} of {instance.name}")
        for pin in inputs[instance.cell]:
            if pin in instance.pins:
                found.setdefault(instance.pins[pin], []).append((instance.name, pin))
    for net in design.outputs:
        found.setdefault(net, []).append((None, net))
    return found


def branches(design, wire_load, inputs, lengths=None):
    """Each net's branches as OpenSTA's balanced tree builds them from the wire-load model: every load on a
    branch of R / fanout with C / fanout at its end. inputs maps each cell to its input pins. With lengths, only
    the nets it names have a wire, of that many microns."""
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
    if lengths is not None:
        unknown = sorted(set(lengths) - set(found))
        if unknown:
            raise WireError(f"no net {', '.join(unknown)} with a load in {design.top}")
    return found
