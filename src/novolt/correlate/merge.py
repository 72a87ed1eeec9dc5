"""Delay error of merging a cell's extracted resistors, from ngspice runs of both netlists."""

from novolt.netlist import logic
from novolt.netlist.reader import read_cell
from novolt.spice import direct

LIMIT_SHARE = 0.01
LIMIT_PS = 0.3

# Shunt every node with 1 Tohm for the FAx1 nets that float under some vectors, and step gmin from the start of the
# operating point, where the merged XOR2xp5 and AOI21xp5 with B high otherwise meet a singular matrix. With both,
# every merge test run converged, and the delays agreed with the runs that converged on the shunt alone to 1e-3 ps.
SHUNT = ".option rshunt=1e12 noopiter"


class MergeError(Exception):
    pass


def merge_error(cell, flavour, session, folder, slew_ps, load_ff, related=None, pin=None, side_state=None,
                keep_above_ohms=None):
    """Delays of the kit netlist and of the merged circuit at one point, for both output edges, in ps."""
    if not slew_ps > 0 or not load_ff >= 0:
        raise MergeError(f"the slew must be positive and the load not negative, not {slew_ps} ps and {load_ff} fF")

    # arc and side state
    kit = session.kit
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

    # both netlists, one testbench
    results = {}
    for label, netlist in (("unmerged", None), ("merged", circuit.to_spice())):
        delays = results[label] = {}
        for rising in (True, False):
            point = direct.arc_point(session, name, arc.related, arc.pin, rising, slew_ps, load_ff, side.values, folder,
                                     netlist=netlist, options=SHUNT)
            delays[point["edge"]] = point[f"cell_{point['edge']}"]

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
