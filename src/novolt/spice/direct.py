"""Direct ngspice runs of one kit cell, measured the way the sign-off testbench measures them."""

import dataclasses
import functools
import math
import re
from pathlib import Path

import numpy as np

from novolt.kit import CORNERS, KitError
from novolt.netlist.reader import NetlistError, read_cell
from novolt.spice.numbers import spice_number
from novolt.spice.session import header as spice_header

TEMPLATE = Path(__file__).resolve().parent.parent / "spice" / "decks" / "stage_tran.sp"
SUPPLIES = ("VDD", "VSS")
SETTLE_PS = 20.0
PIN_SLEW_PS = 10.0
PIN_LOAD_FF = 0.72
RAIL_SHARE = 0.02

# Stop SETTLE_TAUS of R C after the ramp, with R the slowest channel path of the cell at 22 kohm per fin, the V/I of
# one RVT pmos fin at Vgs = Vds = 0.7 V and the weakest of the six devices. Over the nine kinds at slews 20 and 320 ps
# and loads 0.72 and 46.08 fF, outputs came within 2% of the rail by 1.9 R C after the ramp, so four leaves a factor
# of two.
OHMS_PER_FIN = 22e3
SETTLE_TAUS = 4.0
# Give every node a path to ground. Some kit netlists hold nodes tied only by capacitors, such as N_B_3 of
# NAND2xp5_ASAP7_75t_L, and ngspice then finds a singular matrix at the operating point.
SHUNT = ".option rshunt=1e12"
# The cell's instance in the deck template. ngspice names its nodes INSTANCE.NODE, and the nodes inside its
# parasitic subcircuits INSTANCE.SUBCIRCUIT_INSTANCE.NODE.
INSTANCE = "xcell"
# ngspice cuts a command at about 1 kB, and a longer save loses its last names, so an operating point saves its
# nodes in groups of at most SAVE_CHARS characters, one run each.
SAVE_CHARS = 900


class DirectError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class StepControl:
    """How ngspice steps a direct transient. The ramp limit is the smaller of most_ps and the input slew over per_slew,
    where either is given. It holds over the whole run, or with ramp_only over the input ramp alone, through corners
    of the ramp's PWL at that spacing. per_tau caps the step over the whole run at the bench's R C over per_tau.
    Inside those caps ngspice's truncation error control (trtol, reltol) sets the step."""

    most_ps: float | None = None
    per_slew: float | None = None
    ramp_only: bool = False
    per_tau: float | None = None
    trtol: float = 0.15
    reltol: float = 1e-3

    def __post_init__(self):
        for name in ("most_ps", "per_slew", "per_tau", "trtol", "reltol"):
            value = getattr(self, name)
            if value is None and name not in ("trtol", "reltol"):
                continue
            if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise DirectError(f"the step control's {name} must be a positive number, not {value!r}")
        if self.ramp_only and self.most_ps is None and self.per_slew is None:
            raise DirectError("a step control that limits the ramp alone needs a ramp limit")

    def limits_ps(self, slew_ps, tau_ps, stop_ps):
        """The spacing of added ramp corners (None for none) and the largest step of the run, for an input of this
        Liberty slew (derated) on a bench of this R C and stop time."""
        ramp = [] if self.most_ps is None else [self.most_ps]
        if self.per_slew is not None:
            ramp.append(slew_ps / self.per_slew)
        whole = [] if self.ramp_only else list(ramp)
        if self.per_tau is not None:
            whole.append(tau_ps / self.per_tau)
        return (min(ramp) if self.ramp_only else None), min([*whole, stop_ps])


# Cap the step of the arc runs at the bench's R C over 200. On the 60 points of `python -m
# novolt.correlate.steps_check` it was the cheapest control whose delays and transitions all lie within 0.2% or
# 0.05 ps of runs at a tenth of the earlier cap, min(1 ps, slew / 50) (README, "Step control of the direct runs").
# Pin capacitance keeps that earlier cap, the one the library was built with, since the run judged delay and
# transition and not charge.
ARC_STEPS = StepControl(per_tau=200.0)
PIN_STEPS = StepControl(most_ps=1.0, per_slew=50.0)


def ramp(slew_ps, rising, t50_ps, vdd, lower_pct=10.0, upper_pct=90.0):
    """PWL points (ps, V) of a straight ramp whose lower-to-upper threshold time is slew_ps, crossing 50% at t50_ps."""
    if not slew_ps > 0:
        raise DirectError(f"the slew must be positive, not {slew_ps}")
    if not 0 <= lower_pct < upper_pct <= 100:
        raise DirectError(f"slew thresholds {lower_pct}% and {upper_pct}% are not in order")
    full = slew_ps * 100.0 / (upper_pct - lower_pct)
    start = t50_ps - full / 2
    if start <= 0:
        raise DirectError(f"a ramp of {full:g} ps centred at {t50_ps:g} ps starts at or before time zero")
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, low), (start, low), (start + full, high)]


def _crossing_time(points, volts):
    """Time at which a monotonic PWL ramp passes volts."""
    (_, _), (start, first), (end, last) = points
    share = (volts - first) / (last - first)
    if not 0 <= share <= 1:
        raise DirectError(f"the ramp from {first} V to {last} V never passes {volts} V")
    return start + share * (end - start)


def last_crossing(time, values, level, rising):
    """Time of the last crossing of level in the given direction, by linear interpolation between samples."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if rising:
        found = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    else:
        found = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    if not len(found):
        raise DirectError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g} V")
    at = found[-1]
    share = (level - values[at]) / (values[at + 1] - values[at])
    return float(time[at] + share * (time[at + 1] - time[at]))


@functools.lru_cache(maxsize=None)
def _header(kit, flavour):
    facts = kit.header(flavour)
    vdd = CORNERS["tt"]["vdd"]
    if abs(facts.threshold("nom_voltage") - vdd) > 1e-9:
        raise DirectError(f"the {flavour} Liberty header states {facts.threshold('nom_voltage')} V, not {vdd} V")
    return facts


def _flavour(cell):
    return cell.rsplit("_", 1)[-1]


@dataclasses.dataclass(frozen=True)
class Pins:
    ports: tuple
    inputs: tuple
    outputs: tuple
    slowest_ohms: float


def cell_pins(kit, cell, folder):
    """Port order from the runtime netlist, and port directions and channel paths from the kit's schematic (CDL)."""
    netlist = kit.cell_netlist(cell, folder).read_text()
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*(?:\n\+.*)*)", netlist)
    if not match:
        raise DirectError(f"the runtime netlist of {cell} has no .subckt line")
    ports = tuple(match[1].replace("\n+", " ").split())

    # directions from the schematic
    schematic = kit.netlist(_flavour(cell)).with_suffix(".cdl")
    try:
        circuit = read_cell(schematic, cell)
    except NetlistError as error:
        raise DirectError(f"cannot read {cell} from the kit's schematic: {error}") from None
    if {port.upper() for port in circuit.ports} != {port.upper() for port in ports}:
        raise DirectError(f"{cell} has ports {list(circuit.ports)} in {schematic.name} but {list(ports)} in the netlist")
    spelt = {port.upper(): port for port in ports}
    inputs = tuple(port for port in ports if port.upper() in {name.upper() for name in circuit.inputs})
    outputs = tuple(port for port in ports if port.upper() in {name.upper() for name in circuit.outputs})
    if not outputs or not inputs or len(inputs) + len(outputs) + len(SUPPLIES) != len(ports):
        raise DirectError(f"cannot tell the direction of every port of {cell} (inputs {inputs}, outputs {outputs})")

    # slowest channel path
    rails = {spelt.get(name.upper(), name) for name in (circuit.vdd, circuit.vss)}
    named = {name: spelt.get(name.upper(), name) for device in circuit.devices for name in device.channel + (device.gate,)}
    devices = [(named[device.drain], named[device.source], OHMS_PER_FIN / device.nfin) for device in circuit.devices]
    gates = {named[device.gate] for device in circuit.devices}
    channels = {name for first, second, _ in devices for name in (first, second)}
    stage_outputs = set(outputs) | (gates & channels)
    return Pins(ports, inputs, outputs, _slowest_path(devices, rails, stage_outputs))


def _slowest_path(devices, rails, stage_outputs):
    """Largest series resistance from a stage output to a rail, through no rail or other stage output."""
    neighbours = {}
    for first, second, ohms in devices:
        neighbours.setdefault(first, []).append((second, ohms))
        neighbours.setdefault(second, []).append((first, ohms))

    def walk(node, seen):
        longest = 0.0
        for other, ohms in neighbours[node]:
            if other in rails:
                longest = max(longest, ohms)
            elif other not in seen and other not in stage_outputs:
                longest = max(longest, ohms + walk(other, seen | {other}))
        return longest

    return max(walk(start, {start}) for start in stage_outputs)


def _side_levels(pins, cell, driven, side):
    if not isinstance(side, dict):
        raise DirectError(f"side levels of {cell} must be a dict of pin to 0 or 1, not {side!r}")
    unknown = sorted(set(side) - set(pins.inputs))
    if unknown:
        raise DirectError(f"{cell} has no input {', '.join(map(str, unknown))}")
    if driven in side:
        raise DirectError(f"{driven} of {cell} is the switching pin and cannot hold a side level")
    missing = sorted(set(pins.inputs) - set(side) - {driven})
    if missing:
        raise DirectError(f"no side level is given for {', '.join(missing)} of {cell}")
    for pin, level in side.items():
        if isinstance(level, bool) or level not in (0, 1):
            raise DirectError(f"side level {level!r} of {pin} on {cell} is neither 0 nor 1")


def _netlist_capacitance(netlist):
    total = 0.0
    for line in netlist.split("\n"):
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            try:
                total += spice_number(words[3])
            except ValueError:
                raise DirectError(f"cannot read the capacitor line {line.strip()!r}") from None
    return total


def node(pin):
    # Name nodes in lower case, since ngspice folds them and its save command only finds them that way.
    return pin.lower()


def _seconds(picoseconds):
    return f"{picoseconds * 1e-12:.9g}"


@dataclasses.dataclass(frozen=True)
class Bench:
    """One testbench of a cell: deck text, the vectors to save and the analysis window."""

    deck: str
    save: tuple
    stop_ps: float
    max_step_ps: float
    vdd: float
    points: tuple
    step_ps: float = None

    def commands(self, max_step_ps=None):
        """The transient with print step step_ps and largest step max_step_ps, or both at max_step_ps when given."""
        most = max_step_ps or self.max_step_ps
        step = most if max_step_ps or self.step_ps is None else self.step_ps
        return [f"tran {_seconds(step)} {_seconds(self.stop_ps)} 0 {_seconds(most)}"]


def _deck(kit, cell, pins, netlist, title, sources, loads, options, steps):
    return TEMPLATE.read_text().format(
        cell=cell,
        title=title,
        header=spice_header(kit).rstrip(),
        netlist=netlist.rstrip(),
        reltol=f"{steps.reltol:g}",
        trtol=f"{steps.trtol:g}",
        options=options,
        vdd=f"{CORNERS['tt']['vdd']:.9g}",
        sources=sources,
        loads=loads,
        ports=" ".join(map(node, pins.ports)),
    )


def stage_bench(kit, cell, driven, rising_input, slew_ps, load_ff, side, folder, save, netlist=None, options=SHUNT,
                pins=None, loaded=None, steps=ARC_STEPS):
    """The testbench of one cell with a ramp on driven, DC levels on side and load_ff on each output of loaded (every
    output when None).

    netlist replaces the kit's subcircuit of the cell with other text that defines it, options adds lines, pins
    replaces the port directions read from the kit, and steps is the step control.
    """
    if not load_ff >= 0:
        raise DirectError(f"the load must not be negative, not {load_ff}")
    flavour = _flavour(cell)
    facts = _header(kit, flavour)
    vdd = CORNERS["tt"]["vdd"]
    if netlist is None:
        netlist = kit.cell_netlist(cell, folder).read_text()
    pins = pins or cell_pins(kit, cell, folder)
    if driven not in pins.inputs:
        raise DirectError(f"{cell} has no input {driven!r}; its inputs are {', '.join(pins.inputs)}")
    _side_levels(pins, cell, driven, side)

    # loads and stop time
    loaded = pins.outputs if loaded is None else loaded
    loads = [f"cload_{node(pin)} {node(pin)} 0 {load_ff * 1e-15:.9g}" for pin in pins.outputs if pin in loaded]
    edge = "rise" if rising_input else "fall"
    trip = facts.trip_points
    full = trip.full_swing(slew_ps, edge)
    points = ramp(slew_ps * trip.derate, rising_input, SETTLE_PS + full / 2, vdd, 100 * trip.lower[edge], 100 * trip.upper[edge])
    capacitance = len(loads) * load_ff * 1e-15 + 2 * _netlist_capacitance(netlist)
    tau_ps = pins.slowest_ohms * capacitance / 1e-12
    stop_ps = points[-1][0] + SETTLE_TAUS * tau_ps
    spacing_ps, most_ps = steps.limits_ps(slew_ps * trip.derate, tau_ps, stop_ps)

    # ramp and side levels
    wave = " ".join(f"{_seconds(time)} {volts:.9g}" for time, volts in _ramp_corners(points, spacing_ps))
    sources = [f"vin_{node(driven)} {node(driven)} 0 pwl({wave})"]
    sources += [f"vin_{node(pin)} {node(pin)} 0 {level * vdd:.9g}" for pin, level in sorted(side.items())]
    deck = _deck(kit, cell, pins, netlist, f"{driven} {edge} slew {slew_ps:g} ps load {load_ff:g} fF",
                 "\n".join(sources), "\n".join(loads), options, steps)
    return Bench(
        deck=deck,
        save=tuple(save),
        stop_ps=stop_ps,
        max_step_ps=most_ps,
        vdd=vdd,
        points=tuple(points),
        step_ps=spacing_ps,
    )


def _ramp_corners(points, spacing_ps):
    """The PWL corners of the ramp, with collinear corners added at most spacing_ps apart where a spacing is given.
    ngspice lands a step on every corner, which caps the step on the ramp and nowhere else."""
    if spacing_ps is None:
        return list(points)
    (_, _), (start, first), (end, last) = points
    count = math.ceil((end - start) / spacing_ps - 1e-9)
    inner = [(start + (end - start) * index / count, first + (last - first) * index / count) for index in range(1, count)]
    return [*points[:2], *inner, points[2]]


def arc_bench(kit, cell, related, pin, rising_input, slew_ps, load_ff, side, folder, netlist=None, options=SHUNT,
              steps=ARC_STEPS):
    """The bench of one arc. Only pin carries the load, so another output (FAx1 CON) carries its own cell alone, as
    the build characterises it."""
    pins = cell_pins(kit, cell, folder)
    if pin not in pins.outputs:
        raise DirectError(f"{cell} has no output {pin!r}; its outputs are {', '.join(pins.outputs)}")
    return stage_bench(kit, cell, related, rising_input, slew_ps, load_ff, side, folder, [f"v({node(pin)})"],
                       netlist, options, loaded=(pin,), steps=steps)


def _run(session, bench, cache):
    if cache is not None:
        return cache.run(session, bench.deck, bench.commands(), list(bench.save))
    return session.run(bench.deck, bench.commands(), list(bench.save))


def _rail(volts, vdd, what):
    if abs(volts) <= RAIL_SHARE * vdd:
        return 0
    if abs(volts - vdd) <= RAIL_SHARE * vdd:
        return 1
    raise DirectError(f"{what} is {volts:.4g} V, more than {RAIL_SHARE:.0%} of VDD from either rail")


def measure_arc(bench, time, output, facts, rising_input, vinv=None):
    """Liberty's delay and transition of the output edge, from the raw waveform."""
    vdd = bench.vdd
    start, end = float(output[0]), float(output[-1])
    final = _rail(end, vdd, "the output at the end of the run")
    if _rail(start, vdd, "the output before the edge") == final:
        raise DirectError(f"the output ends at the rail it started from, {final * vdd:g} V, so the arc does not switch it "
                          "or the run stops before the output leaves that rail")
    edge = "rise" if final else "fall"
    time_ps = np.asarray(time) / 1e-12
    input_edge = "rise" if rising_input else "fall"

    # input and output crossings
    trip = facts.trip_points
    input_at = _crossing_time(bench.points, trip.input[input_edge] * vdd)
    output_at = last_crossing(time_ps, output, trip.output[edge] * vdd, final)
    lower = last_crossing(time_ps, output, trip.lower[edge] * vdd, final)
    upper = last_crossing(time_ps, output, trip.upper[edge] * vdd, final)
    transition = (upper - lower if final else lower - upper) / trip.derate

    # delay at V_inv
    vinv_delay = None
    if vinv is not None:
        vinv_delay = last_crossing(time_ps, output, vinv, final) - _crossing_time(bench.points, vinv)
    return {
        "edge": edge,
        f"cell_{edge}": output_at - input_at,
        f"{edge}_transition": transition,
        "vinv_delay": vinv_delay,
        "output_start": start,
        "output_end": end,
    }


def arc_point(session, cell, related, pin, rising_input, slew_ps, load_ff, side, folder, cache=None, vinv=None,
              netlist=None, options=SHUNT, steps=ARC_STEPS):
    """Delay and transition of one arc at one slew and load, from one ngspice transient of the kit netlist."""
    kit = session.kit
    bench = arc_bench(kit, cell, related, pin, rising_input, slew_ps, load_ff, side, folder, netlist, options, steps)
    vectors = _run(session, bench, cache)
    facts = _header(kit, _flavour(cell))
    return measure_arc(bench, vectors["time"], vectors[f"v({node(pin)})"], facts, rising_input, vinv)


def _device_names(removed):
    return {"N" + name[1:] if name[:1] in "Mm" else name for name in removed}


def _without(kit, cell, folder, removed):
    """The runtime netlist of cell with the named devices taken out (the driving stage of a driven arc)."""
    names = _device_names(removed)
    kept, dropped = [], set()
    for line in kit.cell_netlist(cell, folder).read_text().split("\n"):
        words = line.split()
        if words and words[0] in names:
            dropped.add(words[0])
            continue
        kept.append(line)
    if dropped != names:
        raise DirectError(f"the netlist of {cell} has no device {', '.join(sorted(names - dropped))}")
    return "\n".join(kept)


def driven_arc_point(session, cell, related, pin, rising_input, slew_ps, load_ff, side, folder, removed, cache=None,
                     steps=ARC_STEPS):
    """A stage arc from a node that another stage of the cell drives (FAx1 CON to SN): the kit netlist with the
    driving stage's devices taken out, related driven by the ramp and load_ff on pin alone."""
    kit = session.kit
    pins = cell_pins(kit, cell, folder)
    if related not in pins.outputs or pin not in pins.outputs:
        raise DirectError(f"{related} and {pin} of {cell} must both be outputs; the outputs are {', '.join(pins.outputs)}")

    stage_pins = Pins(pins.ports, (*pins.inputs, related), (pin,), pins.slowest_ohms)
    bench = stage_bench(kit, cell, related, rising_input, slew_ps, load_ff, side, folder, [f"v({node(pin)})"],
                        _without(kit, cell, folder, removed), pins=stage_pins, steps=steps)
    vectors = _run(session, bench, cache)
    return measure_arc(bench, vectors["time"], vectors[f"v({node(pin)})"], _header(kit, _flavour(cell)), rising_input)


def edge_charge(bench, time, current):
    """Charge the driving source delivers over its edge and the settling after it, less its standing current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    (_, _), (start, _), (end, _) = bench.points
    middle = (start + end) / 2 * 1e-12
    window = time >= start * 1e-12
    if window.sum() < 2:
        raise DirectError("the run holds no samples after the edge starts")
    time, current = time[window], current[window]
    standing = np.where(time < middle, current[0], current[-1])
    return -float(np.trapezoid(current - standing, time))


def pin_capacitance(session, cell, pin, side_states, folder, cache=None, slew_ps=PIN_SLEW_PS):
    """Input capacitance of pin as charge over swing, in fF, for each side state and averaged over them."""
    kit = session.kit
    if not side_states:
        raise DirectError(f"no side state is given for {pin} of {cell}")
    pins = cell_pins(kit, cell, folder)

    # each side state, both edges
    states = []
    for side in side_states:
        found = {"side": dict(side)}
        for rising in (True, False):
            save = [f"i(vin_{node(pin)})", *(f"v({node(output)})" for output in pins.outputs)]
            bench = stage_bench(kit, cell, pin, rising, slew_ps, PIN_LOAD_FF, side, folder, save, steps=PIN_STEPS)
            vectors = _run(session, bench, cache)
            for output in pins.outputs:
                _rail(float(vectors[f"v({node(output)})"][-1]), bench.vdd, f"{output} at the end of the run")

            # charge over swing
            swing = bench.points[-1][1] - bench.points[0][1]
            farads = edge_charge(bench, vectors["time"], vectors[f"i(vin_{node(pin)})"]) / swing
            if not farads > 0:
                raise DirectError(f"{pin} of {cell} took {farads:.3g} F, which is no capacitance")
            found["rise_capacitance" if rising else "fall_capacitance"] = farads / 1e-15
        found["capacitance"] = (found["rise_capacitance"] + found["fall_capacitance"]) / 2
        states.append(found)
    result = {name: float(np.mean([state[name] for state in states]))
              for name in ("rise_capacitance", "fall_capacitance", "capacitance")}
    result["states"] = states
    return result


def inverter_vinv(session, flavour, folder, step_mv=1.0):
    """Input voltage at which the flavour's INVx1 output equals its input, from a DC sweep."""
    kit = session.kit
    cell = f"INVx1_ASAP7_75t_{flavour}"
    try:
        pins = cell_pins(kit, cell, folder)
    except KitError as error:
        raise DirectError(f"no INVx1 of flavour {flavour!r}: {error}") from None
    (driven,), (output,) = pins.inputs, pins.outputs
    vdd = CORNERS["tt"]["vdd"]
    netlist = kit.cell_netlist(cell, folder).read_text()
    deck = _deck(kit, cell, pins, netlist, f"DC transfer in steps of {step_mv:g} mV",
                 f"vin_{node(driven)} {node(driven)} 0 0", "", SHUNT, PIN_STEPS)
    save = [f"v({node(driven)})", f"v({node(output)})"]
    vectors = session.run(deck, [f"dc vin_{node(driven)} 0 {vdd:.9g} {step_mv * 1e-3:.9g}"], save)
    steps = round(vdd / (step_mv * 1e-3)) + 1
    if len(vectors[save[0]]) != steps:
        raise DirectError(f"the DC sweep of {cell} gave {len(vectors[save[0]])} points, not {steps}")

    # where Vout meets Vin
    vin = vectors[save[0]]
    gap = vectors[save[1]] - vin
    found = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
    if len(found) != 1:
        raise DirectError(f"the transfer curve of {cell} meets Vout = Vin {len(found)} times, not once")
    at = found[0]
    return float(vin[at] + gap[at] * (vin[at + 1] - vin[at]) / (gap[at] - gap[at + 1]))


def operating_deck(kit, cell, levels, folder, forced=None, removed=()):
    """The deck of one operating point of the runtime netlist with each input held at its level (0 or 1), and
    ngspice's name for each node it reports, keyed by the reader's names for the netlist flattened with every
    resistor kept.

    forced holds outputs at levels once removed has taken out the devices of the stage that drives them (FAx1 CON
    for its CON to SN arcs), as in driven_arc_point.
    """
    pins = cell_pins(kit, cell, folder)
    _side_levels(pins, cell, None, levels)
    forced = dict(forced or {})
    for pin, level in forced.items():
        if pin not in pins.outputs:
            raise DirectError(f"{pin} is no output of {cell}, so it cannot be forced; the outputs are "
                              f"{', '.join(pins.outputs)}")
        if isinstance(level, bool) or level not in (0, 1):
            raise DirectError(f"forced level {level!r} of {pin} on {cell} is neither 0 nor 1")
    if bool(forced) != bool(removed):
        raise DirectError(f"{cell}: a forced output needs the devices of its stage removed, and removed devices a "
                          "forced output")

    # every input and forced output held
    path = kit.cell_netlist(cell, folder)
    netlist = _without(kit, cell, folder, removed) if removed else path.read_text()
    vdd = CORNERS["tt"]["vdd"]
    held = sorted({**levels, **forced}.items())
    sources = [f"vin_{node(pin)} {node(pin)} 0 {level * vdd:.9g}" for pin, level in held]
    title = "operating point at " + " ".join(f"{pin}={level}" for pin, level in held)
    # The operating point takes the transients' tolerances, so that a rest compares with where they start.
    deck = _deck(kit, cell, pins, netlist, title, "\n".join(sources), "", SHUNT, ARC_STEPS)
    return deck, _spice_names(path, cell, pins, netlist, removed)


def operating_point(session, cell, levels, folder, cache=None, forced=None, removed=()):
    """Volts of every node of the runtime netlist at ngspice's DC operating point, keyed as operating_deck keys
    them."""
    deck, names = operating_deck(session.kit, cell, levels, folder, forced, removed)
    where = deck.split("\n", 1)[0].removeprefix("* ")
    vectors = {}
    for save in _save_groups([f"v({name})" for name in names.values()]):
        found = cache.run(session, deck, ["op"], save) if cache is not None else session.run(deck, ["op"], save)
        if not isinstance(found, dict):
            raise DirectError(f"{where} came back as {type(found).__name__}, not as vectors")
        vectors.update(found)

    # one finite value per node
    volts = {}
    for name, spice in names.items():
        if f"v({spice})" not in vectors:
            raise DirectError(f"{where} holds no value for {name} ({spice})")
        try:
            values = np.asarray(vectors[f"v({spice})"], dtype=float)
        except (TypeError, ValueError):
            values = None
        if values is None or values.shape != (1,) or not np.isfinite(values[0]):
            raise DirectError(f"{where} gives {name} as {vectors[f'v({spice})']!r}, not one finite value")
        volts[name] = float(values[0])
    return volts


def _save_groups(save):
    groups, length = [[]], 0
    for name in save:
        if groups[-1] and length + len(name) + 1 > SAVE_CHARS:
            groups.append([])
            length = 0
        groups[-1].append(name)
        length += len(name) + 1
    return groups


def _spice_names(path, cell, pins, netlist, removed):
    """ngspice's name for each node of the flattened netlist that some element still holds once removed are out."""
    try:
        flat = read_cell(path, cell, keep_above_ohms=-math.inf)
    except NetlistError as error:
        raise DirectError(f"cannot read the runtime netlist of {cell}: {error}") from None
    gone = _device_names(removed)
    kept = set(flat.ports) | set(flat.grounded)
    kept |= {end for pair in flat.couplings for end in pair} | {end for *ends, _ in flat.resistors for end in ends}
    kept |= {terminal for device in flat.devices if device.name not in gone
             for terminal in (device.drain, device.gate, device.source, device.bulk)}

    # subcircuit instances by the label the reader gives their nodes
    labels = {}
    for instance in re.findall(r"(?im)^x\S*", netlist):
        label = instance.rsplit("%", 1)[-1]
        if label in labels:
            raise DirectError(f"{cell}: the parasitic subcircuits {labels[label]} and {instance} share the label "
                              f"{label}")
        labels[label] = instance

    ports = {port.lower() for port in pins.ports}
    names = {}
    for name in flat.nodes:
        if name not in kept:
            continue
        if name.lower() in ports:
            names[name] = node(name)
            continue
        label, dot, local = name.partition(".")
        if dot and label not in labels:
            raise DirectError(f"{cell}: the node {name} belongs to no parasitic subcircuit of the netlist")
        names[name] = f"{INSTANCE}.{labels[label]}.{local}".lower() if dot else f"{INSTANCE}.{name}".lower()
    return names
