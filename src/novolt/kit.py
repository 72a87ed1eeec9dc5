"""The ASAP7 kit as novolt reads it: cell netlists, device models, shipped Liberty headers and cell sizes."""

import dataclasses
import gzip
import os
import re
from pathlib import Path

from novolt.spice.numbers import spice_number

FLAVOURS = ("R", "L", "SL")
VT_NAMES = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
DEVICE_MODELS = {"R": "rvt", "L": "lvt", "SL": "slvt"}
CORNERS = {"tt": {"vdd": 0.7, "temp": 25.0, "models": "7nm_TT.pm"}}
KIT_NAME = "asap7"


class KitError(Exception):
    pass


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise KitError(f"${name} is not set; it must point at the installed kit")
    return Path(value)


@dataclasses.dataclass(frozen=True)
class TripPoints:
    """Delay and slew thresholds as shares of VDD, keyed by edge, and the slew derate of one Liberty header."""

    input: dict
    output: dict
    lower: dict
    upper: dict
    derate: float

    def full_swing(self, slew, edge):
        """Rail to rail time of a straight ramp whose Liberty slew on that edge is slew."""
        return slew * self.derate / (self.upper[edge] - self.lower[edge])


@dataclasses.dataclass(frozen=True)
class HeaderFacts:
    """Units and thresholds of one shipped Liberty file, in Liberty's own attribute names."""

    source: str
    attributes: dict
    capacitive_load_unit: tuple

    def threshold(self, name):
        return float(self.attributes[name])

    @property
    def trip_points(self):
        shares = {}
        for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
            shares[name] = {edge: self.threshold(f"{name}_{edge}") / 100 for edge in ("rise", "fall")}
        found = TripPoints(shares["input_threshold_pct"], shares["output_threshold_pct"],
                           shares["slew_lower_threshold_pct"], shares["slew_upper_threshold_pct"],
                           self.threshold("slew_derate_from_library"))

        # thresholds and derate checked
        for edge in ("rise", "fall"):
            if not 0 <= found.lower[edge] < found.upper[edge] <= 1:
                raise KitError(f"{self.source} puts the {edge} slew thresholds at {found.lower[edge]:.0%} and {found.upper[edge]:.0%}")
            if not (0 < found.input[edge] < 1 and 0 < found.output[edge] < 1):
                raise KitError(f"{self.source} puts a {edge} delay threshold outside the swing")
        if not found.derate > 0:
            raise KitError(f"{self.source} gives a slew derate of {found.derate}")
        return found

    @property
    def time_unit_ps(self):
        return _scale(self.attributes["time_unit"], "s") / 1e-12

    @property
    def load_unit_ff(self):
        value, unit = self.capacitive_load_unit
        return float(value) * {"ff": 1.0, "pf": 1e3}[unit.lower()]


HEADER_KEYS = (
    "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage",
)


def _scale(text, unit):
    try:
        return spice_number(str(text).strip().strip('"'), unit)
    except ValueError:
        raise KitError(f"cannot read the unit {text!r}") from None


class Kit:
    def __init__(self, name=KIT_NAME, pdk_root=None, flow_home=None):
        if name != KIT_NAME:
            raise KitError(f"kit {name!r} is not supported; novolt characterises {KIT_NAME} only")
        self.name = name
        self.pdk_root = Path(pdk_root) if pdk_root else _environment("PDK_ROOT")
        self.flow_home = Path(flow_home) if flow_home else _environment("FLOW_HOME")
        self.root = self.pdk_root / name
        self.platform = self.flow_home / "platforms" / name

    def _existing(self, path, what):
        if not path.is_file():
            raise KitError(f"{what} is missing: {path}")
        return path

    def netlist(self, flavour):
        self._flavour(flavour)
        return self._existing(self.root / "netlist" / f"asap7sc7p5t_28_{flavour}.sp", f"the {flavour} cell netlist")

    def models(self, corner="tt"):
        if corner not in CORNERS:
            raise KitError(f"corner {corner!r} is not characterised")
        return self._existing(self.root / "models" / "ngspice" / CORNERS[corner]["models"], f"the {corner} device models")

    @property
    def osdi(self):
        return self._existing(self.root / "models" / "osdi" / "bsimcmg.osdi", "the BSIM-CMG OSDI model")

    def shipped_liberty(self, flavour, corner="tt"):
        self._flavour(flavour)
        pattern = f"asap7sc7p5t_INVBUF_{VT_NAMES[flavour]}_{corner.upper()}_nldm_*.lib*"
        found = sorted((self.platform / "lib" / "NLDM").glob(pattern))
        if not found:
            raise KitError(f"no shipped Liberty matches {pattern} in {self.platform / 'lib' / 'NLDM'}")
        return found[-1]

    def lef(self, flavour):
        self._flavour(flavour)
        found = sorted((self.platform / "lef").glob(f"asap7sc7p5t_28_{flavour}_1x_*.lef"))
        if not found:
            raise KitError(f"no cell LEF of flavour {flavour} in {self.platform / 'lef'}")
        return found[-1]

    def set_rc(self):
        return self._existing(self.platform / "setRC.tcl", "the platform's layer RC file")

    @staticmethod
    def _flavour(flavour):
        if flavour not in FLAVOURS:
            raise KitError(f"flavour {flavour!r} is none of {', '.join(FLAVOURS)}")

    def header(self, flavour, corner="tt"):
        return read_header(self.shipped_liberty(flavour, corner))

    def area(self, cell):
        """Width times height of the cell's LEF macro, in square microns."""
        flavour = cell.rsplit("_", 1)[-1]
        text = self.lef(flavour).read_text(errors="replace")
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M | re.S)
        if not match or re.search(r"^END " + re.escape(cell), text[match.start():match.end()], re.M):
            raise KitError(f"the LEF of flavour {flavour} has no SIZE for {cell}")
        return float(match[1]) * float(match[2])

    def runtime_netlist(self, flavour, folder):
        """A copy of the flavour's netlist that ngspice runs: device names start with N and carry no W."""
        source = self.netlist(flavour)
        target = Path(folder) / source.name
        text = source.read_text(errors="replace")
        if target.is_file() and target.stat().st_mtime >= source.stat().st_mtime:
            return target
        target.parent.mkdir(parents=True, exist_ok=True)
        lines = [ngspice_device(line) for line in text.split("\n")]
        temporary = target.with_suffix(".tmp")
        temporary.write_text("\n".join(lines))
        temporary.replace(target)
        return target

    def cell_netlist(self, cell, folder, least_ohms=0.05):
        """The cell's subcircuit and its PM_ parts alone, for ngspice, with no resistor under least_ohms.

        Resistors of micro-ohms stall ngspice, so they are raised to least_ohms as the sign-off testbench does.
        """
        flavour = cell.rsplit("_", 1)[-1]
        target = Path(folder) / f"{cell}.sp"
        source = self.netlist(flavour)
        if target.is_file() and target.stat().st_mtime >= source.stat().st_mtime:
            return target

        # cell and its PM_ subcircuits
        parts = re.split(r"(?im)^(?=\.subckt\s)", source.read_text(errors="replace"))
        kept = []
        for part in parts:
            match = re.match(r"(?i)\.subckt\s+(\S+)", part)
            if match and (match[1] == cell or match[1].startswith(f"PM_{cell}%")):
                body = re.split(r"(?im)^\.ends\b.*$", part, maxsplit=1)[0]
                kept.append(body.rstrip() + "\n.ends\n")
        if not any(re.match(rf"(?i)\.subckt\s+{re.escape(cell)}\s", part) for part in kept):
            raise KitError(f"the {flavour} netlist has no subcircuit {cell}")

        # ngspice devices, small resistors raised
        lines = []
        for line in "\n".join(kept).split("\n"):
            line = ngspice_device(line)
            if match := re.match(r"(?i)^(r\S*\s+\S+\s+\S+\s+)(\S+)(.*)$", line):
                if float(match[2]) < least_ohms:
                    line = f"{match[1]}{least_ohms}{match[3]}"
            lines.append(line)
        target.parent.mkdir(parents=True, exist_ok=True)
        temporary = target.with_suffix(".tmp")
        temporary.write_text("\n".join(lines) + "\n")
        temporary.replace(target)
        return target


DEVICE_LINE = re.compile(r"^[MmNn]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+[np]mos_\w+", re.I)


def ngspice_device(line):
    if not DEVICE_LINE.match(line):
        return line
    words = [word for word in line.split() if not word.lower().startswith("w=")]
    if words[0][0] in "Mm":
        words[0] = "N" + words[0][1:]
    return " ".join(words)


def header_group(path):
    """The library group of a Liberty file up to its first cell, parsed with liberty-parser, since the whole file
    takes too long to parse."""
    import liberty.parser

    path = Path(path)
    if not path.is_file():
        raise KitError(f"the Liberty file is missing: {path}")
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt", errors="replace") as stream:
        text = stream.read()
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if not cut:
        raise KitError(f"{path} has no cell group, so its header cannot be told from the rest")
    try:
        return liberty.parser.parse_liberty(text[:cut.start()].rstrip() + "\n}\n")
    except Exception as error:
        raise KitError(f"cannot parse the header of {path}: {error}") from None


def read_header(path):
    """Units and thresholds from the library group of a shipped Liberty file, read up to its first cell."""
    group = header_group(path)
    attributes = {}
    for key in HEADER_KEYS:
        value = group.get(key)
        if value is None:
            raise KitError(f"the header of {path} has no {key}")
        attributes[key] = str(value).strip('"')
    load = None
    for attribute in getattr(group, "attributes", []):
        if getattr(attribute, "name", None) == "capacitive_load_unit":
            load = (float(attribute.value[0]), str(attribute.value[1]).strip('"'))
    if load is None:
        raise KitError(f"the header of {path} has no capacitive_load_unit")

    # thresholds and time unit readable
    facts = HeaderFacts(str(path), attributes, load)
    for key in HEADER_KEYS[5:17]:
        try:
            float(facts.attributes[key])
        except ValueError:
            raise KitError(f"the header of {path} gives {key} as {facts.attributes[key]!r}, which is no number") from None
    facts.time_unit_ps
    return facts
