"""Routing capacity at the gate lines."""

from __future__ import annotations

import dataclasses

from .geometry import Shape, gap, overlaps, touches
from .route import Board, Grid, SIGNAL_TRACKS, inside
from .template import HEIGHT, RAIL_WIDTH
from .wells import RAILS

LAYERS = ("li1", "met1")
STEPS = tuple((layer, track) for layer in LAYERS for track in SIGNAL_TRACKS)


class CapacityError(Exception):
    """A placement that the check cannot read."""


@dataclasses.dataclass(frozen=True)
class Cut:
    """Nets that each need a track step of their own across one gate line, or a track node of
    their own in the contact column between two gate lines, with the steps open to each.

    Gates holds the one gate line g, which lies between contact columns g - 1 and g, or the two
    gate lines k and k + 1 on either side of contact column k. Tight names the nets of the largest
    group whose open steps are fewer than its nets, and steps the steps open to them.
    """
    gates: tuple[int, ...]
    nets: tuple[str, ...]
    open: dict[str, tuple[tuple[str, int], ...]]
    matched: int
    tight: tuple[str, ...] = ()
    steps: tuple[tuple[str, int], ...] = ()

    @property
    def short(self) -> int:
        return len(self.nets) - self.matched

    @property
    def spare(self) -> int:
        """Steps open to some net of the cut beyond one for each, or the shortfall as a negative count."""
        if self.short:
            return -self.short
        return len(set().union(*self.open.values())) - len(self.nets)

    @property
    def after(self) -> int:
        """The gate line after which a new empty column goes into this cut."""
        return self.gates[0] - 1 if len(self.gates) == 1 else self.gates[0]

    def place(self) -> str:
        if len(self.gates) == 1:
            return f"the cut at gate line {self.gates[0]}"
        return f"contact column {self.gates[0]}, between gate lines {self.gates[0]} and {self.gates[1]},"

    def text(self) -> str:
        need = "cross it on a step of their own" if len(self.gates) == 1 else "hold a track of it"
        if not self.short:
            return f"{self.place()} has room for its {len(self.nets)} net(s)"
        return (f"{self.place()} is short by {self.short}: nets {', '.join(self.tight)} must each {need} "
                f"and have {len(self.steps)} open to them ({steps_text(self.steps) or 'none'})")


def steps_text(steps) -> str:
    parts = []
    for layer in LAYERS:
        tracks = [track for own, track in steps if own == layer]
        if tracks:
            parts.append(f"{layer} track{'s' if len(tracks) > 1 else ''} {', '.join(map(str, tracks))}")
    return "; ".join(parts)


def cuts(grid: Grid, fixed: list[Shape], keepouts: list[Shape] = ()) -> list[Cut]:
    """Every gate line that a net must cross and every contact column between two of them, with
    the steps open to each net there.

    Fixed holds the shapes the router starts from (li1, met1 and mcon, pin patches included) and
    keepouts the pins' access pads. A net that crosses a gate line holds the track nodes at both
    ends of its step, so the nets that cross either gate line beside a contact column each need a
    node of their own in it, on a track whose step is open to them.
    """
    readable(grid, fixed, keepouts)
    board = Board(grid, fixed, keepouts)

    # columns that each net's fixed groups reach
    reach = {net: spans for net, spans in group_spans(grid, fixed).items() if len(spans) > 1 and net not in RAILS}

    # steps open to each net that must cross each gate line
    opened: dict[int, dict[str, tuple]] = {}
    for gate in range(1, grid.columns + 1):
        crossing = []
        for net, spans in reach.items():
            # one group on both sides joins the net across the cut by itself
            if any(low < gate <= high for low, high in spans):
                continue
            if any(high < gate for _, high in spans) and any(low >= gate for low, _ in spans):
                crossing.append(net)
        if not crossing:
            continue
        steps = [(step, *blockers(grid, board, gate, *step)) for step in STEPS]
        opened[gate] = {net: tuple(step for step, others, owners in steps if net in owners or others <= {net})
                        for net in crossing}
    found = [matched((gate,), open_steps) for gate, open_steps in opened.items()]

    # contact columns between two gate lines that nets cross
    for column in range(1, grid.columns):
        left, right = opened.get(column), opened.get(column + 1)
        if not left or not right:
            continue
        nodes = {}
        for net in sorted(left.keys() | right.keys()):
            either = set(left.get(net, ())) | set(right.get(net, ()))
            nodes[net] = tuple(step for step in STEPS if step in either)
        found.append(matched((column, column + 1), nodes))
    return found


def check(grid: Grid, fixed: list[Shape], keepouts: list[Shape] = ()) -> Cut | None:
    """The cut short by the most, the leftmost where two are short alike; None when every cut has
    room for its nets."""
    return worst(cuts(grid, fixed, keepouts))


def spare(found: list[Cut]) -> int:
    """Steps left over at the tightest cut, or the shortfall as a negative count."""
    return min((cut.spare for cut in found), default=len(STEPS))


def worst(found: list[Cut]) -> Cut | None:
    short = [cut for cut in found if cut.short]
    return min(short, key=lambda cut: (-cut.short, cut.gates)) if short else None


def group_spans(grid: Grid, fixed: list[Shape]) -> dict[str, list[tuple[int, int]]]:
    """The first and last contact column of each group of a net's fixed li1, as the router
    groups them: pieces that touch, and the signal-track nodes that each piece overlaps."""
    half = grid.half_li
    xs = [grid.x(column) for column in range(grid.columns + 1)]
    ys = {track: grid.y(track) for track in SIGNAL_TRACKS}
    own: dict[str, list[Shape]] = {}
    for shape in dict.fromkeys(fixed):
        if shape.layer == "li1":
            own.setdefault(shape.net, []).append(shape)

    found = {}
    for net, shapes in own.items():
        # join touching shapes into pieces
        parent = list(range(len(shapes)))

        def root(index):
            while parent[index] != index:
                parent[index] = parent[parent[index]]
                index = parent[index]
            return index

        for first in range(len(shapes)):
            for second in range(first + 1, len(shapes)):
                if touches(shapes[first], shapes[second]) or overlaps(shapes[first], shapes[second]):
                    parent[root(first)] = root(second)

        # columns of the nodes that each piece overlaps
        columns: dict[int, set[int]] = {}
        for index, shape in enumerate(shapes):
            if not any(y - half < shape.y1 and y + half > shape.y0 for y in ys.values()):
                continue
            hit = {column for column, x in enumerate(xs) if x - half < shape.x1 and x + half > shape.x0}
            columns.setdefault(root(index), set()).update(hit)
        spans = [(min(hit), max(hit)) for hit in columns.values() if hit]
        if net in RAILS:
            spans.append((0, grid.columns))
        found[net] = spans
    return found


def blockers(grid: Grid, board: Board, gate: int, layer: str, track: int) -> tuple[set, set]:
    """Nets whose fixed shapes or pads come too close to a step across the gate line, and nets
    whose own fixed shape holds the whole step, for which it is free."""
    step = grid.edge_shapes((layer, gate - 1, track), (layer, gate, track), f"{layer}_x", None)[0]
    space = grid.space[layer]
    near = board.near(layer, step.x0 - space, step.y0 - space, step.x1 + space, step.y1 + space)
    owners = {other.net for other in near if inside(step, other)}
    others = {other.net for other in near + board.keepouts if other.layer == layer and gap(step, other) < space}
    return others, owners


def matched(gates: tuple[int, ...], open_steps: dict[str, tuple]) -> Cut:
    """The largest matching of crossing nets to distinct open steps, and where none takes every
    net, the group of nets that the missing steps leave short."""
    nets = sorted(open_steps, key=lambda net: (len(open_steps[net]), net))
    owner: dict[tuple, str] = {}

    def augment(net, seen):
        for step in open_steps[net]:
            if step in seen:
                continue
            seen.add(step)
            if step not in owner or augment(owner[step], seen):
                owner[step] = net
                return True
        return False

    unmatched = [net for net in nets if not augment(net, set())]
    if not unmatched:
        return Cut(gates, tuple(sorted(open_steps)), open_steps, len(nets))

    # nets reached from the unmatched ones along alternating paths form the tight group
    tight, steps, frontier = set(unmatched), set(), list(unmatched)
    while frontier:
        net = frontier.pop()
        for step in open_steps[net]:
            if step not in steps:
                steps.add(step)
                if owner[step] not in tight:
                    tight.add(owner[step])
                    frontier.append(owner[step])
    order = {step: index for index, step in enumerate(STEPS)}
    return Cut(gates, tuple(sorted(open_steps)), open_steps, len(nets) - len(unmatched), tuple(sorted(tight)),
               tuple(sorted(steps, key=order.get)))


def readable(grid: Grid, fixed: list[Shape], keepouts: list[Shape]):
    """Refuse a placement that the check cannot judge."""
    if grid.columns < 1:
        raise CapacityError(f"a placement of {grid.columns} gate columns has no cut to check")
    width = grid.template.width(grid.columns)
    low, high = -RAIL_WIDTH // 2, HEIGHT + RAIL_WIDTH // 2
    for shape in list(fixed) + list(keepouts):
        if not isinstance(shape, Shape):
            raise CapacityError(f"{shape!r} is not a shape")
        if shape.layer not in ("li1", "met1", "mcon"):
            raise CapacityError(f"{shape} is on {shape.layer}, not a routing layer")
        if not shape.net:
            raise CapacityError(f"{shape} belongs to no net")
        if shape.x0 >= shape.x1 or shape.y0 >= shape.y1:
            raise CapacityError(f"{shape} has no area")
        if shape.x0 < 0 or shape.x1 > width or shape.y0 < low or shape.y1 > high:
            raise CapacityError(f"{shape} lies outside the cell of {grid.columns} gate columns")

    # the rails and at least one signal net must be there
    rails = {shape.net for shape in fixed if shape.layer == "met1" and shape.net in RAILS}
    if rails != set(RAILS):
        raise CapacityError(f"the placement has no {' or '.join(sorted(set(RAILS) - rails))} rail")
    if not any(shape.layer == "li1" and shape.net not in RAILS for shape in fixed):
        raise CapacityError("the placement has no li1 of a signal net")
