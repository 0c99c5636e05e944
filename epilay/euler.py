"""Euler ordering of fingers."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass

import networkx as nx

ROWS = ("n", "p")
THRESHOLDS = ("std", "lvt")

# search limits
VARIANTS = 1000
ARRANGEMENTS = 5000
PAIRS = 1000


class EulerError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    name: str
    device: str
    row: str
    vt: str
    gate: str
    drain: str
    source: str
    width: int


@dataclass
class Strip:
    row: str
    vt: str
    start: int
    fingers: list[Finger]
    nets: list[str]


@dataclass
class _Flat:
    gates: list[str]
    lefts: list[str]
    rights: list[str]
    starts: list[bool]


def _check(fingers: list[Finger]) -> None:
    names = set()
    for finger in fingers:
        if finger.row not in ROWS:
            raise EulerError(f"{finger.name}: row {finger.row!r} is neither n nor p")
        if finger.vt not in THRESHOLDS:
            raise EulerError(f"{finger.name}: threshold type {finger.vt!r} is neither std nor lvt")
        if finger.name in names:
            raise EulerError(f"{finger.name}: finger name used twice")
        names.add(finger.name)


def trails(fingers: list[Finger]) -> list[list[tuple[Finger, str, str]]]:
    if not fingers:
        return []
    _check(fingers)
    if len({(finger.row, finger.vt) for finger in fingers}) > 1:
        raise EulerError("trails takes the fingers of one row and threshold type")

    ordered = sorted(fingers, key=lambda finger: finger.name)
    graph = nx.MultiGraph()
    for finger in ordered:
        graph.add_edge(finger.drain, finger.source, key=finger.name)

    # cover each component, first finger name first
    by_name = {finger.name: finger for finger in ordered}
    groups = []
    for nodes in nx.connected_components(graph):
        names = sorted(key for _, _, key in graph.edges(nodes, keys=True))
        groups.append([by_name[name] for name in names])
    groups.sort(key=lambda group: group[0].name)
    return [trail for group in groups for trail in _cover(group)]


def _cover(fingers: list[Finger]) -> list[list[tuple[Finger, str, str]]]:
    graph = nx.MultiGraph()
    graph.add_nodes_from(sorted({net for finger in fingers for net in (finger.drain, finger.source)}))
    for finger in fingers:
        graph.add_edge(finger.drain, finger.source, key=finger.name)
    by_name = {finger.name: finger for finger in fingers}

    # pair odd nets with virtual edges
    odd = sorted(node for node, degree in graph.degree() if degree % 2)
    virtual = set()
    for index in range(0, len(odd), 2):
        key = ("virtual", index)
        graph.add_edge(odd[index], odd[index + 1], key=key)
        virtual.add(key)

    start = odd[0] if odd else next(iter(graph.nodes))
    circuit = list(nx.eulerian_circuit(graph, source=start, keys=True))
    if not virtual:
        return [[(by_name[key], left, right) for left, right, key in circuit]]

    # cut the circuit at the virtual edges
    first = next(index for index, (_, _, key) in enumerate(circuit) if key in virtual)
    circuit = circuit[first + 1:] + circuit[:first + 1]
    result, current = [], []
    for left, right, key in circuit:
        if key in virtual:
            result.append(current)
            current = []
        else:
            current.append((by_name[key], left, right))
    return result


def _reverse(trail):
    return [(finger, right, left) for finger, left, right in reversed(trail)]


def _signature(trail):
    return tuple((finger.gate, left, right) for finger, left, right in trail)


def _distinct_permutations(items):
    items = sorted(items)
    while True:
        yield tuple(items)

        # step to the next permutation in lexicographic order
        pivot = len(items) - 2
        while pivot >= 0 and items[pivot] >= items[pivot + 1]:
            pivot -= 1
        if pivot < 0:
            return
        swap = len(items) - 1
        while items[swap] <= items[pivot]:
            swap -= 1
        items[pivot], items[swap] = items[swap], items[pivot]
        items[pivot + 1:] = reversed(items[pivot + 1:])


def _variants(trail, rank):
    forms = [trail]
    if trail[0][1] == trail[-1][2]:
        forms = [trail[shift:] + trail[:shift] for shift in range(len(trail))]
    forms += [_reverse(form) for form in forms]

    # Fingers between the same two nets can trade places in a trail. Try gate orders that follow
    # the other row first, because those are the ones that line up.
    classes = {}
    for finger, left, right in trail:
        classes.setdefault(frozenset((left, right)), []).append(finger)
    names = list(classes)
    orders = [
        _distinct_permutations((rank.get(finger.gate, len(rank)), finger.gate) for finger in classes[name])
        for name in names
    ]

    def generate():
        for choice in itertools.product(*orders):
            for form in forms:
                pools = {}
                for name, sequence in zip(names, choice):
                    for _, gate in sequence:
                        pools.setdefault((name, gate), [])
                    for finger in sorted(classes[name], key=lambda finger: finger.name):
                        pools[(name, finger.gate)].append(finger)
                queues = {name: iter(gate for _, gate in sequence) for name, sequence in zip(names, choice)}
                filled = []
                for _, left, right in form:
                    name = frozenset((left, right))
                    filled.append((pools[(name, next(queues[name]))].pop(0), left, right))
                yield filled

    # drop forms that differ only in interchangeable fingers
    unique = {}
    for form in itertools.islice(generate(), VARIANTS):
        unique.setdefault(_signature(form), form)
    return list(unique.values())


def _key(arrangement):
    return tuple((vt, _signature(trail)) for vt, trail in arrangement)


def _mirror(arrangement):
    return tuple((vt, _reverse(trail)) for vt, trail in reversed(arrangement))


def _arrangements(row_trails, rank):
    if not row_trails:
        return [()]
    variants = [_variants(trail, rank) for _, trail in row_trails]
    vts = [vt for vt, _ in row_trails]

    # enumerate trail orders and forms
    def generate():
        for permutation in itertools.permutations(range(len(row_trails))):
            for forms in itertools.product(*(variants[index] for index in permutation)):
                yield tuple((vts[index], form) for index, form in zip(permutation, forms))

    unique = {}
    for arrangement in itertools.islice(generate(), ARRANGEMENTS):
        unique.setdefault(_key(arrangement), arrangement)
    return list(unique.values())


def _flatten(arrangement) -> _Flat:
    flat = _Flat([], [], [], [])
    for _, trail in arrangement:
        for index, (finger, left, right) in enumerate(trail):
            flat.gates.append(finger.gate)
            flat.lefts.append(left)
            flat.rights.append(right)
            flat.starts.append(index == 0)
    return flat


def _options(flat: _Flat, index: int, occupied: int):
    if index == len(flat.gates):
        return (0,)
    if index > 0 and not flat.starts[index]:
        return (1,)
    if index > 0 and occupied:
        return (0,)
    return (1, 0)


def _align(top: _Flat, bottom: _Flat):
    count_top, count_bottom = len(top.gates), len(bottom.gates)

    # Pack the three goals into one integer. Columns and contacts never exceed weight, so the
    # match count dominates, then the column count, then the contact count.
    weight = 4 * (count_top + count_bottom) + 4
    match_weight = weight * weight

    def state(i, j, a, b):
        return ((i * (count_bottom + 1) + j) * 2 + a) * 2 + b

    size = (count_top + 1) * (count_bottom + 1) * 4
    value = [None] * size
    back = [None] * size
    value[0] = 0

    # advance one column at a time
    for i in range(count_top + 1):
        for j in range(count_bottom + 1):
            if i == count_top and j == count_bottom:
                continue
            for a, b in ((1, 1), (1, 0), (0, 1), (0, 0)):
                here = state(i, j, a, b)
                score = value[here]
                if score is None:
                    continue
                for place_top in _options(top, i, a):
                    for place_bottom in _options(bottom, j, b):
                        gain = -weight
                        if place_top and place_bottom:
                            if top.gates[i] != bottom.gates[j]:
                                continue
                            gain += match_weight
                        elif not place_top and not place_bottom and not (a or b):
                            continue
                        net_top = top.rights[i - 1] if a else (top.lefts[i] if place_top else None)
                        net_bottom = bottom.rights[j - 1] if b else (bottom.lefts[j] if place_bottom else None)
                        if net_top is not None and net_top == net_bottom:
                            gain += 1
                        there = state(i + place_top, j + place_bottom, place_top, place_bottom)
                        if value[there] is None or score + gain > value[there]:
                            value[there] = score + gain
                            back[there] = (here, place_top, place_bottom)

    # close the last boundary
    best, end = None, None
    for a, b in ((1, 1), (1, 0), (0, 1), (0, 0)):
        here = state(count_top, count_bottom, a, b)
        if value[here] is None:
            continue
        score = value[here]
        if a and b and top.rights[-1] == bottom.rights[-1]:
            score += 1
        if best is None or score > best:
            best, end = score, here

    # walk back to the first column
    steps = []
    while back[end] is not None:
        end, place_top, place_bottom = back[end]
        steps.append((place_top, place_bottom))
    steps.reverse()
    columns_top, columns_bottom = [], []
    for column, (place_top, place_bottom) in enumerate(steps, start=1):
        if place_top:
            columns_top.append(column)
        if place_bottom:
            columns_bottom.append(column)
    return best, columns_top, columns_bottom


def _strips(row, arrangement, columns):
    result = []
    position = 0
    for vt, trail in arrangement:
        result.append(Strip(
            row=row,
            vt=vt,
            start=columns[position],
            fingers=[finger for finger, _, _ in trail],
            nets=[trail[0][1]] + [right for _, _, right in trail],
        ))
        position += len(trail)
    return result


def order(fingers: list[Finger]) -> tuple[list[Strip], int]:
    if not fingers:
        raise EulerError("no fingers to order")
    _check(fingers)
    ordered = sorted(fingers, key=lambda finger: finger.name)

    # cover each row and threshold type
    covers = {}
    for row in ROWS:
        covers[row] = []
        for vt in THRESHOLDS:
            group = [finger for finger in ordered if finger.row == row and finger.vt == vt]
            covers[row] += [(vt, trail) for trail in trails(group)]

    # list arrangements, ranking gates by their place in the other row
    candidates = {}
    for row, other in zip(ROWS, reversed(ROWS)):
        rank = {}
        for _, trail in covers[other]:
            for finger, _, _ in trail:
                rank.setdefault(finger.gate, len(rank))
        candidates[row] = _arrangements(covers[row], rank)

    # Keep one of each mirror pair in the longer list, because a mirrored cell scores the same.
    longer = max(ROWS, key=lambda row: (len(candidates[row]), row))
    candidates[longer] = [
        arrangement for arrangement in candidates[longer]
        if _key(arrangement) <= _key(_mirror(arrangement))
    ]

    # trim both lists to the pair budget
    top, bottom = candidates["p"], candidates["n"]
    if len(top) * len(bottom) > PAIRS:
        side = math.isqrt(PAIRS)
        if len(top) < side:
            bottom = bottom[:PAIRS // len(top)]
        elif len(bottom) < side:
            top = top[:PAIRS // len(bottom)]
        else:
            top, bottom = top[:side], bottom[:side]

    # score every pair
    flats_bottom = [_flatten(arrangement) for arrangement in bottom]
    best = None
    for arrangement_top in top:
        flat_top = _flatten(arrangement_top)
        for arrangement_bottom, flat_bottom in zip(bottom, flats_bottom):
            score, columns_top, columns_bottom = _align(flat_top, flat_bottom)
            if best is None or score > best[0]:
                best = (score, arrangement_top, columns_top, arrangement_bottom, columns_bottom)

    _, arrangement_top, columns_top, arrangement_bottom, columns_bottom = best
    strips = _strips("n", arrangement_bottom, columns_bottom) + _strips("p", arrangement_top, columns_top)
    return strips, max(columns_top + columns_bottom)
