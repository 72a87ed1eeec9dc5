"""The wire branches of a design as SPEF, named as sta.write_verilog names the design."""

import re
from pathlib import Path

from novolt.wires import FARADS_PER_FEMTOFARAD, WireError, check_branches, load_name

PLAIN = re.compile(r"[A-Za-z0-9_]")


class SpefError(Exception):
    pass


def spef_name(name):
    """The name with every character other than a letter, digit or underscore escaped, so that SPEF reads neither a
    bus bit nor a hierarchy divider into it."""
    if not isinstance(name, str) or not name or not name.isascii() or not name.isprintable() or " " in name:
        raise SpefError(f"{name!r} is no name SPEF can hold")
    return "".join(character if PLAIN.fullmatch(character) else "\\" + character for character in name)


def _figure(value):
    return f"{value:.9g}"


def drivers(design, branches):
    """The driver of each net that has checked branches: (instance, pin) of the one instance pin on it that is no branch's
    load, or (None, port) for a primary input."""
    found = {net: [] for net in branches}
    for net in set(design.inputs) & set(branches):
        found[net].append((None, net))
    loads = {branch.load for ends in branches.values() for branch in ends}
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if net in found and (instance.name, pin) not in loads:
                found[net].append((instance.name, pin))
    for net, ends in found.items():
        if len(ends) != 1:
            named = ", ".join(load_name(end) for end in ends) or "nothing"
            raise SpefError(f"net {net} of {design.top} is driven by {named}, not by one pin")
    return {net: ends[0] for net, ends in found.items()}


def _node(end):
    instance, pin = end
    return spef_name(pin) if instance is None else f"{spef_name(instance)}:{spef_name(pin)}"


def write_spef(design, branches, path):
    """One *D_NET per net with branches: the driver and every load in *CONN, C / n at each load's node and R / n
    from the driver's node to it, in ohms and fF. A net that drives nothing has its driver alone in *CONN, its wire
    at the driver's node and no *RES. A constant has no branches and so no *D_NET."""
    if '"' in design.top:
        raise SpefError(f"the design name {design.top!r} holds a quote, which *DESIGN cannot")
    try:
        check_branches(design, branches)
    except WireError as error:
        raise SpefError(str(error)) from None
    driven = drivers(design, branches)
    cells = {instance.name: instance.cell for instance in design.instances}
    inputs = set(design.inputs)

    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design.top}"', '*DATE ""', '*VENDOR "novolt"',
             '*PROGRAM "novolt.correlate.spef"', '*VERSION ""', '*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{spef_name(port)} I" for port in design.inputs]
    lines += [f"{spef_name(port)} O" for port in design.outputs if port not in inputs]

    for net in sorted(branches):
        ends = branches[net]
        total_ff = sum(branch.farads for branch in ends) / FARADS_PER_FEMTOFARAD
        lines += ["", f"*D_NET {spef_name(net)} {_figure(total_ff)}", "*CONN"]

        # driver, then loads
        instance, pin = driven[net]
        if instance is None:
            lines.append(f"*P {spef_name(pin)} I")
        else:
            lines.append(f"*I {_node(driven[net])} O *D {spef_name(cells[instance])}")

        # a net that drives nothing, its wire at the driver
        if any(branch.load is None for branch in ends):
            lines += ["*CAP", f"1 {_node(driven[net])} {_figure(total_ff)}", "*END"]
            continue
        for branch in ends:
            instance, pin = branch.load
            if instance is None:
                lines.append(f"*P {spef_name(pin)} O")
            else:
                lines.append(f"*I {_node(branch.load)} I *D {spef_name(cells[instance])}")

        # a branch per load
        lines.append("*CAP")
        lines += [f"{index} {_node(branch.load)} {_figure(branch.farads / FARADS_PER_FEMTOFARAD)}"
                  for index, branch in enumerate(ends, 1)]
        lines.append("*RES")
        lines += [f"{index} {_node(driven[net])} {_node(branch.load)} {_figure(branch.ohms)}"
                  for index, branch in enumerate(ends, 1)]
        lines.append("*END")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
