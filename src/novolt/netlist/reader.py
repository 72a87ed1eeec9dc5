"""SPICE cell subcircuits of the kit, flattened, with extracted resistors merged."""

import dataclasses
import functools
import re
from pathlib import Path

from novolt.spice.numbers import spice_number

SUPPLIES = ("VDD", "VSS")
FLAVOURS = {"rvt": "R", "lvt": "L", "slvt": "SL"}
MODEL = re.compile(r"[np]mos_\w+", re.I)


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    nfin: int
    length: float

    @property
    def polarity(self):
        return self.model[0].lower()

    @property
    def flavour(self):
        threshold = self.model.split("_", 1)[1].lower()
        if threshold not in FLAVOURS:
            raise NetlistError(f"device {self.name} has model {self.model}, which is of no known flavour")
        return FLAVOURS[threshold]

    @property
    def channel(self):
        return (self.drain, self.source)


@dataclasses.dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple
    devices: tuple
    grounded: dict
    couplings: dict
    resistors: tuple

    @property
    def supplies(self):
        return tuple(self._port(name) for name in SUPPLIES)

    @property
    def vdd(self):
        return self._port("VDD")

    @property
    def vss(self):
        return self._port("VSS")

    def _port(self, name):
        for port in self.ports:
            if port.upper() == name:
                return port
        raise NetlistError(f"{self.name} has no {name} port")

    @property
    def nodes(self):
        found = dict.fromkeys(self.ports)
        for device in self.devices:
            found.update(dict.fromkeys((device.drain, device.gate, device.source, device.bulk)))
        for first, second, _ in self.resistors:
            found.update(dict.fromkeys((first, second)))
        for first, second in self.couplings:
            found.update(dict.fromkeys((first, second)))
        found.update(dict.fromkeys(self.grounded))
        return tuple(found)

    @functools.cached_property
    def _reach(self):
        """Terminal kinds (gate, channel) that each node reaches through kept resistors."""
        joined = _UnionFind()
        for node in self.nodes:
            joined.add(node)
        for first, second, _ in self.resistors:
            joined.union(first, second)
        kinds = {}
        for device in self.devices:
            kinds.setdefault(joined.find(device.gate), set()).add("gate")
            for node in device.channel:
                kinds.setdefault(joined.find(node), set()).add("channel")
        return {node: kinds.get(joined.find(node), set()) for node in self.nodes}

    @property
    def inputs(self):
        supplies = set(self.supplies)
        return tuple(port for port in self.ports if port not in supplies and self._reach[port] == {"gate"})

    @property
    def outputs(self):
        supplies = set(self.supplies)
        return tuple(port for port in self.ports if port not in supplies and "channel" in self._reach[port])

    @property
    def internal_nodes(self):
        ports = set(self.ports)
        channel = dict.fromkeys(node for device in self.devices for node in device.channel)
        return tuple(node for node in channel if node not in ports)

    def coupling(self, first, second):
        return self.couplings.get(tuple(sorted((first, second))), 0.0)

    def to_spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            name = device.name if device.name[0] in "Nn" else "N" + device.name
            lines.append(
                f"{name} {device.drain} {device.gate} {device.source} {device.bulk} {device.model} "
                f"L={device.length:.6g} nfin={device.nfin}"
            )
        vss = self.vss
        for index, (node, value) in enumerate(self.grounded.items(), 1):
            lines.append(f"cg{index} {node} {vss} {value:.9g}")
        for index, ((first, second), value) in enumerate(self.couplings.items(), 1):
            lines.append(f"cc{index} {first} {second} {value:.9g}")
        for index, (first, second, ohms) in enumerate(self.resistors, 1):
            lines.append(f"rk{index} {first} {second} {ohms:.9g}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


class _UnionFind:
    def __init__(self):
        self.parent = {}

    def add(self, item):
        self.parent.setdefault(item, item)

    def find(self, item):
        root = item
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[item] != root:
            self.parent[item], item = root, self.parent[item]
        return root

    def union(self, first, second):
        self.add(first)
        self.add(second)
        self.parent[self.find(first)] = self.find(second)


@dataclasses.dataclass(frozen=True)
class _Line:
    number: int
    text: str
    words: tuple


@dataclasses.dataclass(frozen=True)
class _Definition:
    name: str
    ports: tuple
    lines: tuple
    start: int


@dataclasses.dataclass(frozen=True)
class _Element:
    kind: str
    name: str
    nodes: tuple
    value: float = 0.0
    model: str = ""
    nfin: int = 0
    length: float = 0.0
    line: _Line = None


class _Netlist:
    """Subcircuit definitions of one file, found by name without regard to case."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise NetlistError(f"the netlist {self.path} is missing")
        raw = self.path.read_text(errors="replace").split("\n")
        self.definitions = {}
        self.broken = {}

        # logical lines, continuations joined
        logical = []
        for number, text in enumerate(raw, 1):
            stripped = text.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                words = _words(stripped[1:])
                if not logical:
                    raise NetlistError(f"{self.path}:{number}: a continuation with no line before it: {stripped}")
                previous = logical[-1]
                logical[-1] = _Line(previous.number, previous.text + " " + stripped, previous.words + words)
            else:
                logical.append(_Line(number, stripped, _words(stripped)))

        # subcircuit bodies
        opened = None
        body = []
        for line in logical:
            keyword = line.words[0].lower() if line.words else ""
            if keyword == ".subckt":
                if opened is not None:
                    self.broken[opened.name.lower()] = (
                        f"{opened.name} (line {opened.start}) has no .ends before the .subckt at line {line.number}"
                    )
                if len(line.words) < 2:
                    raise NetlistError(f"{self.path}:{line.number}: a .subckt with no name: {line.text}")
                opened = _Definition(line.words[1], tuple(line.words[2:]), (), line.number)
                body = []
            elif keyword == ".ends":
                if opened is None:
                    raise NetlistError(f"{self.path}:{line.number}: an .ends with no .subckt before it")
                self._define(dataclasses.replace(opened, lines=tuple(body)))
                opened = None
            elif opened is not None:
                body.append(line)
        if opened is not None:
            self.broken[opened.name.lower()] = f"{opened.name} (line {opened.start}) has no .ends before the end of the file"

    def _define(self, definition):
        key = definition.name.lower()
        if key in self.definitions:
            self.broken[key] = f"{definition.name} is defined twice, at lines {self.definitions[key].start} and {definition.start}"
        self.definitions[key] = definition

    def get(self, name, what="cell"):
        key = name.lower()
        if key in self.broken:
            raise NetlistError(f"{self.path}: {self.broken[key]}")
        if key not in self.definitions:
            raise NetlistError(f"{self.path} has no {what} {name}")
        return self.definitions[key]

    def elements(self, definition):
        return [self._element(line) for line in definition.lines]

    def _element(self, line):
        words = line.words
        kind = words[0][0].lower()
        try:
            if kind in "mn" and len(words) >= 6 and MODEL.fullmatch(words[5]):
                parameters = {}
                for word in words[6:]:
                    key, equals, value = word.partition("=")
                    if not equals or not key or not value:
                        raise ValueError(word)
                    parameters[key.lower()] = value
                if "nfin" not in parameters or "l" not in parameters:
                    raise NetlistError(f"{self.path}:{line.number}: device {words[0]} has no nfin or L: {line.text}")
                nfin = spice_number(parameters["nfin"])
                if nfin != int(nfin) or nfin < 1:
                    raise ValueError(parameters["nfin"])
                return _Element("device", words[0], tuple(words[1:5]), model=words[5], nfin=int(nfin),
                                length=spice_number(parameters["l"]), line=line)
            if kind in "rc" and len(words) == 4:
                value = spice_number(words[3])
                if value < 0:
                    raise ValueError(words[3])
                return _Element("resistor" if kind == "r" else "capacitor", words[0], tuple(words[1:3]), value, line=line)
            if kind == "x" and len(words) >= 3:
                return _Element("instance", words[0], tuple(words[1:-1]), model=words[-1], line=line)
        except ValueError:
            pass
        raise NetlistError(f"{self.path}:{line.number}: cannot read the line: {line.text}")


def _words(text):
    """Words of one line, without the extractor's $-annotations at its end."""
    words = text.split()
    for index, word in enumerate(words):
        if word.startswith("$"):
            return tuple(words[:index])
    return tuple(words)


@functools.lru_cache(maxsize=4)
def _load(path, modified, size):
    return _Netlist(path)


def _netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"the netlist {path} is missing")
    status = path.stat()
    return _load(str(path.resolve()), status.st_mtime_ns, status.st_size)


@dataclasses.dataclass
class _Flat:
    """A cell with its parasitic subcircuits expanded, node names as written."""

    name: str
    ports: tuple
    devices: list
    resistors: list
    capacitors: list
    top_nodes: dict


def _flatten(path, cell):
    netlist = _netlist(path)
    definition = netlist.get(cell)
    lower_ports = [port.lower() for port in definition.ports]
    for supply in SUPPLIES:
        if supply.lower() not in lower_ports:
            raise NetlistError(f"{cell} in {netlist.path} has no {supply} port")
    flat = _Flat(definition.name, definition.ports, [], [], [], {})
    for port in definition.ports:
        flat.top_nodes.setdefault(port.lower(), port)

    def top(node):
        return flat.top_nodes.setdefault(node.lower(), node)

    # devices, parasitics and instances
    for element in netlist.elements(definition):
        if element.kind == "device":
            flat.devices.append(dataclasses.replace(element, nodes=tuple(top(node) for node in element.nodes)))
        elif element.kind in ("resistor", "capacitor"):
            target = flat.resistors if element.kind == "resistor" else flat.capacitors
            target.append((element.name, top(element.nodes[0]), top(element.nodes[1]), element.value))
        else:
            _expand(netlist, flat, element, [top(node) for node in element.nodes])
    return flat


def _expand(netlist, flat, instance, nodes):
    if not instance.model.upper().startswith("PM_"):
        raise NetlistError(
            f"{netlist.path}:{instance.line.number}: {instance.name} instantiates {instance.model}, "
            "which is not a PM_ parasitic subcircuit"
        )
    try:
        definition = netlist.get(instance.model, "parasitic subcircuit")
    except NetlistError as error:
        raise NetlistError(f"{error} (instantiated by {instance.name} at line {instance.line.number})") from None
    if len(definition.ports) != len(nodes):
        raise NetlistError(
            f"{netlist.path}:{instance.line.number}: {instance.name} has {len(nodes)} nodes "
            f"but {definition.name} has {len(definition.ports)} ports"
        )

    # ports to instance nodes
    label = instance.name.rsplit("%", 1)[-1]
    mapping = {port.lower(): node for port, node in zip(definition.ports, nodes)}

    def local(node):
        key = node.lower()
        if key not in mapping:
            name = f"{label}.{node}"
            if name.lower() in flat.top_nodes:
                raise NetlistError(f"{netlist.path}: the internal node {name} of {instance.name} clashes with a cell net")
            mapping[key] = name
        return mapping[key]

    # resistors and capacitors only
    for element in netlist.elements(definition):
        if element.kind not in ("resistor", "capacitor"):
            raise NetlistError(
                f"{netlist.path}:{element.line.number}: {definition.name} holds {element.name}, "
                "but a parasitic subcircuit may hold only resistors and capacitors"
            )
        target = flat.resistors if element.kind == "resistor" else flat.capacitors
        target.append((f"{element.name}_{label}", local(element.nodes[0]), local(element.nodes[1]), element.value))


def read_cell(path, cell, keep_above_ohms=None):
    """The cell with every resistor up to keep_above_ohms merged into one node (all of them when None)."""
    flat = _flatten(path, cell)
    joined = _UnionFind()
    order = {}
    for node in [*flat.ports, *(node for device in flat.devices for node in device.nodes)]:
        order.setdefault(node.lower(), node)
    for _, first, second, _ in [*flat.resistors, *flat.capacitors]:
        for node in (first, second):
            order.setdefault(node.lower(), node)
    for key in order:
        joined.add(key)

    # merged and kept resistors
    kept = []
    for name, first, second, ohms in flat.resistors:
        if keep_above_ohms is not None and ohms > keep_above_ohms:
            kept.append((name, first, second, ohms))
        else:
            joined.union(first.lower(), second.lower())
    for name, first, second, ohms in kept:
        if joined.find(first.lower()) == joined.find(second.lower()):
            raise NetlistError(
                f"{flat.name}: {name} ({ohms:g} ohm) cannot be kept, because smaller resistors in parallel "
                f"with it join {first} and {second} into one node"
            )

    # names of merged nodes
    groups = {}
    for key in order:
        groups.setdefault(joined.find(key), []).append(key)
    ports = {port.lower(): port for port in flat.ports}
    names = {}
    for root, members in groups.items():
        held = [ports[key] for key in members if key in ports]
        if len(held) > 1:
            raise NetlistError(f"{flat.name}: the ports {', '.join(held)} are joined by extracted resistors")
        named = [key for key in members if key in flat.top_nodes]
        names[root] = held[0] if held else order[(named or members)[0]]

    def node(name):
        return names[joined.find(name.lower())]

    # devices on merged nodes
    devices = tuple(
        Device(element.name, *(node(each) for each in element.nodes), element.model, element.nfin, element.length)
        for element in flat.devices
    )
    vss, vdd = node(ports["vss"]), node(ports["vdd"])

    # grounded and coupling capacitors
    grounded, couplings = {}, {}
    for _, first, second, farads in flat.capacitors:
        first, second = node(first), node(second)
        if first == second:
            continue
        if vss in (first, second) and vdd not in (first, second):
            other = second if first == vss else first
            grounded[other] = grounded.get(other, 0.0) + farads
        else:
            pair = tuple(sorted((first, second)))
            couplings[pair] = couplings.get(pair, 0.0) + farads
    resistors = tuple((node(first), node(second), ohms) for _, first, second, ohms in kept)
    return Circuit(flat.name, tuple(flat.ports), devices, grounded, couplings, resistors)


def read_unmerged(path, cell):
    """The flattened subcircuit with every extracted resistor, as ngspice text."""
    flat = _flatten(path, cell)
    lines = [f".subckt {flat.name} {' '.join(flat.ports)}"]
    for element in flat.devices:
        name = element.name if element.name[0] in "Nn" else "N" + element.name
        lines.append(f"{name} {' '.join(element.nodes)} {element.model} L={element.length:.6g} nfin={element.nfin}")
    seen = set()
    for name, first, second, value in [*flat.resistors, *flat.capacitors]:
        if name.lower() in seen:
            raise NetlistError(f"{flat.name}: two elements are named {name} after flattening")
        seen.add(name.lower())
        lines.append(f"{name} {first} {second} {value:.9g}")
    lines.append(f".ends {flat.name}")
    return "\n".join(lines) + "\n"
