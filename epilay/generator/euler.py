"""Euler ordering of fingers."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

import networkx as nx

ROWS = ("n", "p")
THRESHOLDS = ("std", "lvt")

# search limits, by count
ARRANGEMENTS = 300
PAIRS = 1200
EXTRA_TRAILS = 2

# Alignments are dynamic programmes over (top finger, bottom finger) pairs. The pairs of rows that
# one search scores are bounded so that all their alignments together fill at most this many
# cells, and never fewer than PAIRS_LEAST pairs.
ALIGN_CELLS = 60000
PAIRS_LEAST = 12

# routing costs of an order, in half columns of wire: a gate net that falls apart into one more
# run of columns, and a net contacted in both rows with no column where both rows contact it
COST_GATE_RUN = 4
COST_NO_CROSSING = 2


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
    columns: list[int] = field(default_factory=list)

    def column(self, index: int) -> int:
        """Gate column of a finger; placement may spread a strip over an inserted column."""
        return self.columns[index] if self.columns else self.start + index


@dataclass
class _Flat:
    gates: list[str]
    lefts: list[str]
    rights: list[str]
    starts: list[bool]
    moves: list[tuple[tuple[int, str | None], ...]] = field(default_factory=list)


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


def _key(arrangement):
    return tuple((vt, _signature(trail)) for vt, trail in arrangement)


def _mirror(arrangement):
    return tuple((vt, _reverse(trail)) for vt, trail in reversed(arrangement))


def _arrangements(fingers, need, rank, widen=1):
    if not fingers:
        return [()]
    ordered = sorted(fingers, key=lambda finger: (rank.get(finger.gate, len(rank)), finger.name))
    found = []

    # number the nets of each threshold type, plus one loose end for a growing strip
    nodes = {}
    for finger in ordered:
        for net in (finger.drain, finger.source):
            nodes.setdefault((finger.vt, net), len(nodes))
    ends = [(nodes[(finger.vt, finger.drain)], nodes[(finger.vt, finger.source)]) for finger in ordered]
    loose = len(nodes)
    counts = {}

    # Count the fewest trails that cover the fingers left in mask. A tail adds a pendant edge at
    # that node, which stands for the strip still growing from it.
    def count(mask, tail=None):
        if (mask, tail) in counts:
            return counts[(mask, tail)]
        edges = [ends[index] for index in range(len(ordered)) if mask >> index & 1]
        if tail is not None:
            edges.append((tail, loose))
        parent = list(range(loose + 1))
        degree = [0] * (loose + 1)

        def root(node):
            while parent[node] != node:
                node = parent[node]
            return node

        for left, right in edges:
            degree[left] += 1
            degree[right] += 1
            parent[root(left)] = root(right)
        odd = {}
        for node in range(loose + 1):
            if degree[node]:
                odd[root(node)] = odd.get(root(node), 0) + degree[node] % 2
        counts[(mask, tail)] = sum(max(1, number // 2) for number in odd.values())
        return counts[(mask, tail)]

    # Grow strips left to right, so that every trail cover, order and orientation comes up. Fingers
    # of the same type, gate and nets can trade places, so only the first of them is tried.
    def grow(strips, mask, quota, spread):
        if not mask:
            found.append(tuple((vt, list(trail)) for vt, trail in strips))
            return 1
        left_over = [(index, finger) for index, finger in enumerate(ordered) if mask >> index & 1]
        moves = []

        # extend the open strip, with the last finger's gate first, so that a gate net stays together
        if strips:
            vt, trail = strips[-1]
            end = trail[-1][2]
            last = trail[-1][0].gate
            tried = set()
            for index, finger in sorted(left_over, key=lambda item: item[1].gate != last):
                if finger.vt != vt or end not in (finger.drain, finger.source):
                    continue
                far = finger.source if finger.drain == end else finger.drain
                if (finger.gate, far) in tried:
                    continue
                tried.add((finger.gate, far))
                if len(strips) - 1 + count(mask & ~(1 << index), nodes[(vt, far)]) <= need:
                    moves.append((False, index, finger, end, far))

        # or close it and open the next strip
        if len(strips) + count(mask) <= need:
            tried = set()
            for index, finger in left_over:
                for left, right in dict.fromkeys(((finger.drain, finger.source), (finger.source, finger.drain))):
                    if (finger.vt, finger.gate, left, right) in tried:
                        continue
                    tried.add((finger.vt, finger.gate, left, right))
                    if len(strips) + count(mask & ~(1 << index), nodes[(finger.vt, right)]) <= need:
                        moves.append((True, index, finger, left, right))

        produced = 0
        for number, (opens, index, finger, left, right) in enumerate(moves):
            share = quota - produced
            if spread:
                share = -(-share // (len(moves) - number))
            if share <= 0:
                break
            if opens:
                strips.append((finger.vt, [(finger, left, right)]))
            else:
                strips[-1][1].append((finger, left, right))
            produced += grow(strips, mask & ~(1 << index), share, spread)
            if opens:
                strips.pop()
            else:
                strips[-1][1].pop()
        return produced

    # Take every arrangement if they fit the limit. Otherwise give each branch an equal share of
    # the limit, so that the list holds different first strips instead of variations of the last.
    limit = ARRANGEMENTS * widen
    grow([], (1 << len(ordered)) - 1, limit, False)
    if len(found) >= limit:
        found.clear()
        grow([], (1 << len(ordered)) - 1, limit, True)
    return found


def _flatten(arrangement) -> _Flat:
    flat = _Flat([], [], [], [])
    for _, trail in arrangement:
        for index, (finger, left, right) in enumerate(trail):
            flat.gates.append(finger.gate)
            flat.lefts.append(left)
            flat.rights.append(right)
            flat.starts.append(index == 0)

    # List the moves at each position, with and without a finger in the column before. A move
    # is a finger or an empty column, with the net that the row then shows at the boundary.
    count = len(flat.gates)
    for index in range(count + 1):
        for occupied in (0, 1):
            if occupied and index == 0:
                places = ()
            elif index == count:
                places = (0,)
            elif index > 0 and not flat.starts[index]:
                # inside a strip: the next finger, or one empty column over which the diffusion runs on
                places = (1, 0) if occupied else (1,)
            elif index > 0 and occupied:
                places = (0,)
            else:
                places = (1, 0)
            flat.moves.append(tuple(
                (place, flat.rights[index - 1] if occupied else (flat.lefts[index] if place else None))
                for place in places
            ))
    return flat


def _align(top: _Flat, bottom: _Flat):
    count_top, count_bottom = len(top.gates), len(bottom.gates)
    gates_top, gates_bottom = top.gates, bottom.gates
    moves_top, moves_bottom = top.moves, bottom.moves

    # Pack the three goals into one integer. Columns and contacts never exceed weight, so the
    # match count dominates, then the column count, then the contact count.
    weight = 4 * (count_top + count_bottom) + 4
    match_weight = weight * weight
    unreached = -match_weight * (count_top + count_bottom + 1)

    # index states as ((i, j) row-major, top occupied, bottom occupied)
    stride = (count_bottom + 1) * 4
    size = (count_top + 1) * stride
    value = [unreached] * size
    back = [None] * size
    value[0] = 0

    # advance one column at a time
    for i in range(count_top + 1):
        for j in range(count_bottom + 1):
            base = i * stride + j * 4
            for flags in (3, 2, 1, 0):
                here = base + flags
                score = value[here]
                if score == unreached:
                    continue
                for place_top, net_top in moves_top[i * 2 + (flags >> 1)]:
                    for place_bottom, net_bottom in moves_bottom[j * 2 + (flags & 1)]:
                        gain = -weight
                        if place_top and place_bottom:
                            if gates_top[i] != gates_bottom[j]:
                                continue
                            gain += match_weight
                        elif not place_top and not place_bottom and not flags:
                            continue
                        if net_top is not None and net_top == net_bottom:
                            gain += 1
                        there = base + place_top * (stride + 2) + place_bottom * 5
                        if score + gain > value[there]:
                            value[there] = score + gain
                            back[there] = (here, place_top, place_bottom)

    # close the last boundary
    best, end = None, None
    for flags in (3, 2, 1, 0):
        here = count_top * stride + count_bottom * 4 + flags
        if value[here] == unreached:
            continue
        score = value[here]
        if flags == 3 and top.rights[-1] == bottom.rights[-1]:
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

    # unpack the goals: matched columns, columns, boundaries where both rows show one net
    matches = len(set(columns_top) & set(columns_bottom))
    columns = len(steps)
    return (matches, columns, best - matches * match_weight + columns * weight), columns_top, columns_bottom


def routing_cost(strips, rails=()) -> int:
    """Wiring that an order causes, in half columns.

    Each net's places (its gate columns and the diffusion boundaries it stands at) span some width,
    which its wire must cover; a gate net in several runs of columns takes a poly contact and a
    wire per run; a net contacted in both rows crosses the contact band, straight only where both
    rows contact it in one column.
    Rail nets drop to their rails where they stand and count nothing.
    """
    places: dict[str, list[int]] = {}
    gate_columns: dict[str, set[int]] = {}
    contacted: dict[str, dict[str, set[int]]] = {}
    for strip in strips:
        for index, finger in enumerate(strip.fingers):
            column = strip.column(index)
            places.setdefault(finger.gate, []).append(2 * column)
            gate_columns.setdefault(finger.gate, set()).add(column)
        for position, net in enumerate(strip.nets):
            x = 2 * strip.column(position - 1) + 1 if position else 2 * strip.column(0) - 1
            places.setdefault(net, []).append(x)
            contacted.setdefault(net, {}).setdefault(strip.row, set()).add(x)
    cost = 0
    for net, spots in places.items():
        if net not in rails:
            cost += max(spots) - min(spots)
    for columns in gate_columns.values():
        runs = sum(1 for column in columns if column - 1 not in columns)
        cost += COST_GATE_RUN * (runs - 1)
    for net, rows in contacted.items():
        if net not in rails and len(rows) == 2 and not rows["n"] & rows["p"]:
            cost += COST_NO_CROSSING
    return cost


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
            columns=columns[position:position + len(trail)],
        ))
        position += len(trail)
    return result


def _rank(row_trails):
    rank = {}
    for trail in row_trails:
        for finger, _, _ in trail:
            rank.setdefault(finger.gate, len(rank))
    return rank


def _neighbours(arrangement):
    strips = list(arrangement)
    result = []

    # turn or rotate one strip
    for index, (vt, trail) in enumerate(strips):
        forms = [_reverse(trail)]
        if trail[0][1] == trail[-1][2]:
            forms += [trail[shift:] + trail[:shift] for shift in range(1, len(trail))]
        for form in forms:
            result.append(tuple(strips[:index] + [(vt, form)] + strips[index + 1:]))

    # move one strip to another place
    for index in range(len(strips)):
        rest = strips[:index] + strips[index + 1:]
        for place in range(len(strips)):
            if place != index:
                result.append(tuple(rest[:place] + [strips[index]] + rest[place:]))
    return result


def _search(top, bottom, rails=(), widen=1):
    """The best pair of arrangements: most matched gate columns, fewest columns, least routing
    cost, most boundaries where both rows show one net, in that order."""
    top = [(_key(arrangement), arrangement) for arrangement in top]
    bottom = [(_key(arrangement), arrangement) for arrangement in bottom]
    flats = {}
    scored = set()
    best = None
    ranked = []

    # bound the pairs by the cells their alignments fill
    cells = (sum(len(trail) for _, trail in top[0][1]) + 1) * (sum(len(trail) for _, trail in bottom[0][1]) + 1)
    budget = max(PAIRS_LEAST, min(PAIRS * widen, ALIGN_CELLS * widen // cells))

    def visit(entry_top, entry_bottom):
        nonlocal best
        keys = (entry_top[0], entry_bottom[0])
        if keys in scored or len(scored) >= budget:
            return
        scored.add(keys)
        for key, arrangement in (entry_top, entry_bottom):
            if key not in flats:
                flats[key] = _flatten(arrangement)
        (matches, columns, contacts), columns_top, columns_bottom = _align(flats[keys[0]], flats[keys[1]])
        strips = _strips("p", entry_top[1], columns_top) + _strips("n", entry_bottom[1], columns_bottom)
        cost = routing_cost(strips, rails)

        rank = (matches, -columns, -cost, contacts)
        ranked.append((rank, len(ranked), entry_top, columns_top, entry_bottom, columns_bottom))
        if best is None or rank > best[0]:
            best = (rank, entry_top, columns_top, entry_bottom, columns_bottom)

    def near(entry):
        return [(_key(arrangement), arrangement) for arrangement in _neighbours(entry[1])]

    # score every pair, or the leading pairs when they are too many
    if len(top) * len(bottom) <= budget:
        width, height = len(top), len(bottom)
    else:
        side = max(1, math.isqrt(budget // 2))
        width = min(len(top), max(side, budget // 2 // len(bottom)))
        height = min(len(bottom), max(1, budget // 2 // width))
    for entry_top in top[:width]:
        for entry_bottom in bottom[:height]:
            visit(entry_top, entry_bottom)

    # Then improve one row at a time while the budget lasts, first by small changes to the best
    # pair, then against the whole list of the other row.
    while len(scored) < budget:
        start = best
        for entry in near(best[3]):
            visit(best[1], entry)
        for entry in near(best[1]):
            visit(entry, best[3])
        if best is not start:
            continue
        for entry in bottom:
            visit(best[1], entry)
        for entry in top:
            visit(entry, best[3])
        if best is start:
            break

    # the best first, then the others by rank, in the order they were scored where ranks tie
    ranked.sort(key=lambda item: (tuple(-value for value in item[0]), item[1]))
    return [(rank, arrangement_top, columns_top, arrangement_bottom, columns_bottom)
            for rank, _, (_, arrangement_top), columns_top, (_, arrangement_bottom), columns_bottom in ranked]


def order(fingers: list[Finger], rails=()) -> tuple[list[Strip], int]:
    """Strips of both rows and the column count; rails names the nets that drop to a rail."""
    return orders(fingers, rails, 1)[0]


def orders(fingers: list[Finger], rails=(), count: int = 1, widen: int = 1) -> list[tuple[list[Strip], int]]:
    """The best orders, up to count of them, best first: strips of both rows and the column count.

    An order and its mirror image are one order. Widen multiplies the search's bounds: the
    arrangements listed per row and the pairs scored.
    """
    return [ordered for _, ordered in ranked(fingers, rails, count, widen)]


def ranked(fingers: list[Finger], rails=(), count: int = 1, widen: int = 1) -> list[tuple[tuple, tuple]]:
    """The best orders as orders() gives them, each with its rank: the score and the extra trails
    it takes. Orders whose ranks are equal tie."""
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
            covers[row] += trails(group)

    # Start from the fewest trails, and allow a few more: a diffusion break may line up a shared
    # gate, or keep a net's places together where one long trail would scatter them, as in a
    # folded series stack.
    row_fingers = {row: [finger for finger in ordered if finger.row == row] for row in ROWS}
    scored = []
    for extra in range(EXTRA_TRAILS + 1):
        need = {row: len(covers[row]) + extra for row in ROWS}
        found = _pair(row_fingers, covers, need, rails, widen)
        scored += [(item, extra, index) for index, item in enumerate(found)]

    # Best rank first; a tie goes to fewer trails, then to the order scored first. The best order
    # of each count of trails comes before the rest, as a break that costs a column may still
    # save routing that the rank does not foresee.
    scored.sort(key=lambda entry: (tuple(-value for value in entry[0][0]), entry[1], entry[2]))
    leaders = {}
    for entry in scored:
        leaders.setdefault(entry[1], entry)
    scored = [entry for entry in scored if leaders[entry[1]] is entry] + [
        entry for entry in scored if leaders[entry[1]] is not entry]
    result, seen = [], set()
    for (score, top, columns_top, bottom, columns_bottom), extra, _ in scored:
        strips = _strips("n", bottom, columns_bottom) + _strips("p", top, columns_top)
        width = max(columns_top + columns_bottom)
        drawn = _drawing(strips, width)
        if drawn in seen:
            continue
        seen |= {drawn, _drawing(strips, width, mirrored=True)}
        result.append(((score, extra), (strips, width)))
        if len(result) == count:
            break
    return result


def order_key(strips, width):
    """One key for an order and its mirror image."""
    return min(_drawing(strips, width), _drawing(strips, width, mirrored=True))


def _drawing(strips, width, mirrored=False):
    """What an order puts in each column of each row: the finger's gate and its two nets."""
    cells = {}
    for strip in strips:
        for index, finger in enumerate(strip.fingers):
            column = strip.column(index)
            left, right = strip.nets[index], strip.nets[index + 1]
            if mirrored:
                column, left, right = width + 1 - column, right, left
            cells[(strip.row, strip.vt, column)] = (finger.gate, left, right)
    return tuple(sorted(cells.items()))


def _pair(row_fingers, covers, need, rails=(), widen=1):
    # list arrangements, ranking gates by their place in the other row
    candidates = {}
    for row, other in zip(ROWS, reversed(ROWS)):
        candidates[row] = _arrangements(row_fingers[row], need[row], _rank(covers[other]), widen)

    # Let the row with fewer arrangements lead, and list the other row again in the gate order of
    # the leader's first arrangement, so that the two lists start with arrangements that line up.
    # The first list is kept too, interleaved, as its first arrangements may line up just as well.
    leader, follower = sorted(ROWS, key=lambda row: (len(candidates[row]), row))
    if candidates[leader][0] and len(candidates[follower]) > 1:
        rank = _rank(trail for _, trail in candidates[leader][0])
        again = _arrangements(row_fingers[follower], need[follower], rank, widen)
        merged, keys = [], set()
        for pair in itertools.zip_longest(again, candidates[follower]):
            for arrangement in pair:
                if arrangement is not None and _key(arrangement) not in keys:
                    keys.add(_key(arrangement))
                    merged.append(arrangement)
        candidates[follower] = merged

    # Keep one of each mirror pair in the longer list, because a mirrored cell scores the same.
    # This holds only while the shorter list is complete and so holds every mirror image too. The
    # one listed first is kept, as it follows the leader's gate order.
    if len(candidates[leader]) < ARRANGEMENTS * widen:
        seen, kept = set(), []
        for arrangement in candidates[follower]:
            if _key(_mirror(arrangement)) not in seen:
                kept.append(arrangement)
            seen.add(_key(arrangement))
        candidates[follower] = kept

    return _search(candidates["p"], candidates["n"], rails, widen)
