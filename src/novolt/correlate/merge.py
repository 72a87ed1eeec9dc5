"""Delay error of merging a cell's extracted resistors, from ngspice runs of both netlists."""

from pathlib import Path

import numpy as np

from novolt.kit import CORNERS, Kit
from novolt.netlist import logic
from novolt.netlist.reader import read_cell

LIMIT_SHARE = 0.01
LIMIT_PS = 0.3
START_PS = 10.0
STEP_SHARE = 0.05
LONGEST_STEP_PS = 1.0
SETTLED_SHARE = 0.02

# The kit FAx1 has nets that float under some vectors, and its operating point then fails every
# stepping method before ngspice's transient op rescues it, which the session counts as a failure.
# The merged XOR2xp5 starts its operating point on a singular matrix. A 1 Tohm shunt on every node
# lets both converge, and it moved the INVx1, AOI21xp5 and XOR2xp5 delays by less than 1e-4 ps.
# It does not cure every vector. The kit FAx1 from CI to CON with A = 0 and B = 1 then stops on a
# timestep too small at 0.4 ps, and converges only without the shunt.

# The step is a twentieth of the slew and at most 1 ps. A step of 1/80 of a 5 ps slew stopped the
# kit FAx1 at 46 fF on a timestep too small, and made each of its runs take 30 to 40 s.

# Each half of the testbench holds its input for the ramp twice over, plus 100 ps per fF of load
# (ten time constants of a 10 kohm driver) and 200 ps, so the output settles before the next edge.
HOLD_PS = 200.0
HOLD_PS_PER_FF = 100.0


class MergeError(Exception):
    pass


def _testbench(circuit, netlist, related, side, output, slew_ps, load_ff, vdd):
    """Deck, tran command, 50% input times and measuring windows of one rising and one falling input."""
    full = slew_ps / 0.8
    hold = HOLD_PS + 2 * full + HOLD_PS_PER_FF * load_ff
    fall = START_PS + full + hold
    stop = fall + full + hold
    points = [(0.0, 0.0), (START_PS, 0.0), (START_PS + full, vdd), (fall, vdd), (fall + full, 0.0)]
    wave = " ".join(f"{time:.6g}p {volts:g}" for time, volts in points)
    lines = [
        f"* resistor merge of {circuit.name}",
        f".include {Kit().models()}",
        f".temp {CORNERS['tt']['temp']:g}",
        netlist,
        ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15",
        ".option rshunt=1e12",
        f"vvdd {circuit.vdd} 0 {vdd:g}",
        f"vvss {circuit.vss} 0 0",
        f"vramp {related} 0 pwl({wave})",
    ]
    for name, value in side.items():
        lines.append(f"vside_{name} {name} 0 {vdd if value else 0:g}")
    lines.append(f"cload {output} 0 {load_ff:g}f")
    lines.append(f"xcell {' '.join(circuit.ports)} {circuit.name}")
    times = {"rise": START_PS + full / 2, "fall": fall + full / 2}
    windows = {"rise": (START_PS, fall), "fall": (fall, stop)}
    return "\n".join(lines) + "\n", f"tran {min(STEP_SHARE * slew_ps, LONGEST_STEP_PS):.6g}p {stop:.6g}p", times, windows


def _crossing(time, values, level, rising, window):
    """Last crossing of the level in the given direction inside the window, in ps."""
    inside = (time >= window[0] * 1e-12) & (time <= window[1] * 1e-12)
    time, values = time[inside], values[inside]
    if rising:
        found = np.flatnonzero((values[:-1] < level) & (values[1:] >= level))
    else:
        found = np.flatnonzero((values[:-1] > level) & (values[1:] <= level))
    if not len(found):
        raise MergeError(f"the output never {'rises' if rising else 'falls'} through {level:g} V "
                         f"between {window[0]:g} and {window[1]:g} ps")
    at = found[-1]
    share = (level - values[at]) / (values[at + 1] - values[at])
    return float((time[at] + share * (time[at + 1] - time[at])) * 1e12)


def _settled(time, values, target, before_ps, vdd, what):
    at = np.searchsorted(time, before_ps * 1e-12) - 1
    if at < 0 or abs(values[at] - target) > SETTLED_SHARE * vdd:
        level = values[at] if at >= 0 else float("nan")
        raise MergeError(f"{what} is at {level:.4g} V at {before_ps:g} ps, not settled at {target:g} V")


def _delays(session, deck, command, circuit, related, output, edges, times, windows, vdd):
    # ngspice saves nothing for a node named in upper case, so the names are lowered here
    saved = [f"v({related.lower()})", f"v({output.lower()})"]
    vectors = session.run(deck, [command], saved)
    time, values = vectors["time"], vectors[saved[1]]
    delays = {}
    for input_edge, (start, end) in windows.items():
        output_edge = edges[input_edge]
        rising = output_edge == "rise"
        _settled(time, values, 0.0 if rising else vdd, start, vdd, f"{circuit.name} {output} before the {input_edge} input")
        _settled(time, values, vdd if rising else 0.0, end, vdd, f"{circuit.name} {output} after the {input_edge} input")
        delays[output_edge] = _crossing(time, values, vdd / 2, rising, (start, end)) - times[input_edge]
    return delays


def merge_error(cell, flavour, session, folder, slew_ps, load_ff, related=None, pin=None, side_state=None,
                keep_above_ohms=None):
    """50% delays of the kit netlist and of the merged circuit at one point, for both output edges, in ps."""
    if not slew_ps > 0 or not load_ff >= 0:
        raise MergeError(f"the slew must be positive and the load not negative, not {slew_ps} ps and {load_ff} fF")
    kit = Kit()
    name = f"{cell}_ASAP7_75t_{flavour}"
    circuit = read_cell(kit.netlist(flavour), name, keep_above_ohms)
    found = [arc for arc in logic.arcs(circuit) if related in (None, arc.related) and pin in (None, arc.pin)]
    if not found:
        raise MergeError(f"{name} has no arc from {related} to {pin}; its inputs are {list(circuit.inputs)} "
                         f"and its outputs {list(circuit.outputs)}")
    arc = found[0]
    side = arc.side_states[0]
    if side_state is not None:
        matching = [state for state in arc.side_states if state.values == side_state]
        if not matching:
            raise MergeError(f"{side_state} does not make {arc.related} control {arc.pin} of {name}")
        side = matching[0]
    edges = {"rise": side.edge, "fall": "fall" if side.edge == "rise" else "rise"}
    vdd = CORNERS["tt"]["vdd"]

    runtime = kit.runtime_netlist(flavour, Path(folder))
    results = {}
    for label, netlist in (("unmerged", f".include {runtime}"), ("merged", circuit.to_spice())):
        deck, command, times, windows = _testbench(circuit, netlist, arc.related, side.values, arc.pin, slew_ps, load_ff, vdd)
        results[label] = _delays(session, deck, command, circuit, arc.related, arc.pin, edges, times, windows, vdd)

    report = {"cell": name, "related": arc.related, "pin": arc.pin, "when": logic.when(side),
              "slew_ps": slew_ps, "load_ff": load_ff}
    for edge in ("rise", "fall"):
        unmerged, merged = results["unmerged"][edge], results["merged"][edge]
        report[edge] = {"unmerged_ps": unmerged, "merged_ps": merged, "difference_ps": merged - unmerged}
    return report


def over_limit(report, share=LIMIT_SHARE, floor_ps=LIMIT_PS):
    """Output edges whose merge error passes the larger of share times the unmerged delay and floor_ps."""
    return [
        edge for edge in ("rise", "fall")
        if abs(report[edge]["difference_ps"]) > max(share * abs(report[edge]["unmerged_ps"]), floor_ps)
    ]
