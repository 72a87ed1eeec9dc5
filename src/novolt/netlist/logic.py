"""Switch-level evaluation of a cell, and the Liberty function, timing sense and when conditions it gives."""

import dataclasses
import itertools

from novolt.netlist.reader import NetlistError

X = "X"
Z = "Z"
MOST_INPUTS = 8


class ArcError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class SideState:
    values: dict
    edge: str


@dataclasses.dataclass(frozen=True)
class Arc:
    related: str
    pin: str
    sense: str
    side_states: tuple


def node_values(circuit, vector):
    """Value of every node for one input vector: 0, 1, X (driven both ways or undecided) or Z (floating).

    A device whose gate is X or Z may or may not conduct. A node is decided only when that doubt
    cannot change it, so a floating stack node that drives nothing leaves the outputs decided.
    """
    inputs = circuit.inputs
    if set(vector) != set(inputs):
        raise NetlistError(f"{circuit.name}: the vector sets {sorted(vector)}, but the inputs are {list(inputs)}")
    values = {circuit.vdd: 1, circuit.vss: 0}
    for name in inputs:
        if vector[name] not in (0, 1):
            raise NetlistError(f"{circuit.name}: input {name} is set to {vector[name]!r}, not 0 or 1")
        values[name] = vector[name]
    sources = set(values)
    nodes = [node for node in circuit.nodes if node not in sources]
    decided = dict(values)

    # decide nodes until nothing changes
    for _ in range(len(nodes) + 1):
        certain, possible = [], []
        for device in circuit.devices:
            state = _conducts(device, decided.get(device.gate))
            if state is True:
                certain.append(device.channel)
            if state is not False:
                possible.append(device.channel)
        for first, second, _ in circuit.resistors:
            certain.append((first, second))
            possible.append((first, second))
        surely = _reached(certain, sources, decided, circuit.name)
        maybe = _reached(possible, sources, decided, circuit.name)
        changed = False
        for node in nodes:
            if node in decided:
                continue
            value = _decide(surely.get(node, set()), maybe.get(node, set()))
            if value is not None:
                decided[node] = value
                changed = True
        if not changed:
            break
    for node in nodes:
        decided.setdefault(node, X)
    return decided


def _conducts(device, gate):
    if gate in (0, 1):
        return gate == (1 if device.polarity == "n" else 0)
    return None


def _reached(edges, sources, values, name):
    """Source values that each non-source node reaches over the given edges; sources do not pass a path on."""
    neighbours = {}
    for first, second in edges:
        if first in sources and second in sources:
            if first != second and values[first] != values[second]:
                raise NetlistError(f"{name}: a conducting element joins {first} and {second} directly")
            continue
        neighbours.setdefault(first, []).append(second)
        neighbours.setdefault(second, []).append(first)
    reached = {}
    for start in neighbours:
        if start in sources or start in reached:
            continue
        group, found, stack = {start}, set(), [start]
        while stack:
            for other in neighbours[stack.pop()]:
                if other in sources:
                    found.add(values[other])
                elif other not in group:
                    group.add(other)
                    stack.append(other)
        for node in group:
            reached[node] = found
    return reached


def _decide(surely, maybe):
    if {0, 1} <= surely:
        return X
    if not maybe:
        return Z
    if surely and maybe == surely:
        return next(iter(surely))
    return None


def truth_table(circuit):
    """Output values for every input vector, keyed by the vector in the order of circuit.inputs."""
    inputs, outputs = circuit.inputs, circuit.outputs
    if not inputs or not outputs:
        raise NetlistError(f"{circuit.name} has inputs {list(inputs)} and outputs {list(outputs)}; it needs both")
    if len(inputs) > MOST_INPUTS:
        raise NetlistError(f"{circuit.name} has {len(inputs)} inputs; switch-level evaluation stops at {MOST_INPUTS}")
    table = {}
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        values = node_values(circuit, dict(zip(inputs, vector)))
        row = {}
        for output in outputs:
            value = values[output]
            if value == Z:
                raise NetlistError(f"{circuit.name}: output {output} floats for {_vector_text(inputs, vector)}")
            if value == X:
                raise NetlistError(
                    f"{circuit.name}: output {output} is driven both ways or undecided for {_vector_text(inputs, vector)}"
                )
            row[output] = value
        table[vector] = row
    return table


def _vector_text(inputs, vector):
    return ", ".join(f"{name}={value}" for name, value in zip(inputs, vector))


# Quine-McCluskey minimisation
def _prime_implicants(minterms, width):
    """Implicants as strings over '0', '1' and '-', most significant input first."""
    terms = {format(term, f"0{width}b") for term in minterms}
    primes = set()
    while terms:
        combined, used = set(), set()
        for first, second in itertools.combinations(sorted(terms), 2):
            differ = [index for index in range(width) if first[index] != second[index]]
            if len(differ) == 1 and "-" not in (first[differ[0]], second[differ[0]]):
                index = differ[0]
                combined.add(first[:index] + "-" + first[index + 1:])
                used.update((first, second))
        primes |= terms - used
        terms = combined
    return sorted(primes)


def _covers(implicant, minterm, width):
    bits = format(minterm, f"0{width}b")
    return all(want in ("-", bit) for want, bit in zip(implicant, bits))


def _literals(implicant):
    return sum(symbol != "-" for symbol in implicant)


def minimal_cover(minterms, width):
    """A sum of products with the fewest terms, then the fewest literals, as a sorted list of implicants."""
    minterms = sorted(set(minterms))
    if not minterms:
        return []
    primes = _prime_implicants(minterms, width)

    # essential primes
    essential = []
    for minterm in minterms:
        covering = [prime for prime in primes if _covers(prime, minterm, width)]
        if len(covering) == 1 and covering[0] not in essential:
            essential.append(covering[0])

    # fewest primes for the rest
    left = [term for term in minterms if not any(_covers(prime, term, width) for prime in essential)]
    others = [prime for prime in primes if prime not in essential]
    for count in range(len(others) + 1):
        choices = [
            chosen for chosen in itertools.combinations(others, count)
            if all(any(_covers(prime, term, width) for prime in chosen) for term in left)
        ]
        if choices:
            best = min(choices, key=lambda chosen: (sum(map(_literals, chosen)), chosen))
            return sorted(essential + list(best))
    raise NetlistError("the prime implicants do not cover the function")


def _sum_of_products(cover, names):
    if not cover:
        return "0"
    if cover == ["-" * len(names)]:
        return "1"
    products = []
    for implicant in cover:
        chosen = sorted((name, symbol) for name, symbol in zip(names, implicant) if symbol != "-")
        literals = [name if symbol == "1" else "!" + name for name, symbol in chosen]
        product = " & ".join(literals)
        products.append((chosen, f"({product})" if len(literals) > 1 and len(cover) > 1 else product))
    return " | ".join(text for _, text in sorted(products))


def function(circuit, output):
    """Liberty function of the output, the cheaper of the sum of products of its ones and the inverse of its zeros."""
    if output not in circuit.outputs:
        raise NetlistError(f"{output} is not an output of {circuit.name}; the outputs are {list(circuit.outputs)}")
    names = circuit.inputs
    table = truth_table(circuit)
    width = len(names)

    # minterms of ones and zeros
    ones, zeros = [], []
    for vector, row in table.items():
        index = int("".join(map(str, vector)), 2)
        (ones if row[output] else zeros).append(index)

    # cheaper of direct and inverse
    direct = minimal_cover(ones, width)
    inverse = minimal_cover(zeros, width)
    candidates = [_sum_of_products(direct, names)]
    if inverse and direct:
        text = _sum_of_products(inverse, names)
        candidates.append("!" + text if _literals_in(inverse) == 1 else f"!({text})")
    return min(candidates, key=lambda text: (text.count("&") + text.count("|"), text.count("!"), len(text)))


def _literals_in(cover):
    return sum(map(_literals, cover))


def arcs(circuit):
    """One arc for each output and each input that controls it, with the side states under which it does."""
    inputs = circuit.inputs
    table = truth_table(circuit)
    found = []
    for pin in circuit.outputs:
        for position, related in enumerate(inputs):
            others = inputs[:position] + inputs[position + 1:]
            states = []
            for side in itertools.product((0, 1), repeat=len(others)):
                low = side[:position] + (0,) + side[position:]
                high = side[:position] + (1,) + side[position:]
                before, after = table[low][pin], table[high][pin]
                if before != after:
                    states.append(SideState(dict(zip(others, side)), "rise" if after else "fall"))
            if not states:
                continue
            edges = {state.edge for state in states}
            sense = "non_unate" if len(edges) == 2 else ("positive_unate" if edges == {"rise"} else "negative_unate")
            found.append(Arc(related, pin, sense, tuple(states)))
    return found


def side_levels(circuit, related, pin, index):
    """The side input levels of the side state at index among those that arcs gives the arc from related to pin."""
    for arc in arcs(circuit):
        if arc.related == related and arc.pin == pin:
            if not 0 <= index < len(arc.side_states):
                raise ArcError(f"{circuit.name} {related} to {pin} has {len(arc.side_states)} side states, "
                               f"not a state {index}")
            return arc.side_states[index].values
    raise ArcError(f"{circuit.name} has no arc from {related} to {pin}")


def when(side_state):
    """Liberty when string of a side state (a SideState or a dict); empty when there are no side inputs."""
    values = side_state.values if isinstance(side_state, SideState) else side_state
    return " & ".join(name if value else "!" + name for name, value in sorted(values.items()))
