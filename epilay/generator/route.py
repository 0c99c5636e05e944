"""Grid router on li1 and met1."""

from __future__ import annotations

import dataclasses
import heapq

from .geometry import Shape, covered, gap, overlaps, rect, touches
from .template import HEIGHT, Template

# Passes over the nets, by count. Every net is routed in the first pass, clear of the others where
# it can be; where it cannot, a step whose shapes come too close to another net's wires is allowed,
# at a cost. After each pass the nets that came too close are torn up and routed again in the next,
# with that cost doubled and the places where they met dearer for good (their history), until no
# two nets meet.
ROUTER_PASSES = 10

# A run also ends once this many passes in a row have not brought the count of steps that come too
# close below its least so far.
STALLED_PASSES = 3

# cost of a step that comes too close to another net's wires, per net met, in the first pass
PRESENT_STEP = 5000

# cost added for good to a grid place where two nets met
HISTORY_STEP = 3000

# pin sets tried for each contact assignment
PIN_SETS = 2

# path costs per step
COST = {"li1_x": 480, "li1_y": 370, "met1_x": 2000, "met1_y": 5000, "via": 2500}

# side of the square bins that the board sorts its shapes into, two sites
BIN = 960

SIGNAL_TRACKS = range(1, 8)


class RouteError(Exception):
    """A net that cannot be joined, or nets that still come too close. For the latter, congestion
    counts the clashing steps of the last pass at each grid column they touch."""

    def __init__(self, message: str, work: "Work | None" = None, congestion: dict[int, int] | None = None,
                 clashes: int | None = None):
        super().__init__(message)
        self.work = work
        self.congestion = congestion or {}
        self.clashes = clashes      # clashing steps of the last pass; None when no pass ran to its end


@dataclasses.dataclass
class Work:
    """What one routing run did, by count."""
    passes: int = 0       # passes over the nets: the first, and one more for the nets each pass tore up
    ripups: int = 0       # nets torn up to let another through
    searches: int = 0     # path searches, one per join of two parts of a net


@dataclasses.dataclass
class Routed:
    shapes: list[Shape]
    pins: dict[str, tuple[int, int]]
    work: Work
    met1_tracks: list[int]


class Grid:
    def __init__(self, template: Template, columns: int, rails: dict[str, str]):
        self.template = template
        self.columns = columns
        self.rails = rails          # {"VGND": "bottom", "VPWR": "top"}
        r = template.rules.nm
        self.half_li = r("li_width") // 2
        self.half_m1 = template.m1_wire // 2
        self.m1_end = template.m1_end
        self.space = {"li1": r("li_space"), "met1": r("m1_space"), "mcon": r("mcon_space")}
        self.mcon = r("mcon_size")
        self.memo: dict[tuple, list[Shape]] = {}

    def x(self, column: int) -> int:
        return self.template.column_x(column)

    def y(self, track: int) -> int:
        if track == 0:
            return sum(self.template.rail_contact_y) // 2
        if track == 8:
            return HEIGHT - sum(self.template.rail_contact_y) // 2
        return self.template.track_y(track)

    def nodes(self, net: str):
        rail = self.rails.get(net)
        for column in range(self.columns + 1):
            for track in SIGNAL_TRACKS:
                yield ("li1", column, track)
                yield ("met1", column, track)
            if rail == "bottom":
                yield ("li1", column, 0)
            if rail == "top":
                yield ("li1", column, 8)

    def node_square(self, node) -> tuple[int, int, int, int]:
        layer, column, track = node
        x, y = self.x(column), self.y(track)
        half = self.half_li
        return (x - half, y - half, x + half, y + half)

    def rail_node_shapes(self, node, net) -> list[Shape]:
        x, y = self.x(node[1]), self.y(node[2])
        half = self.mcon // 2
        return [rect("li1", x - half, y - half, x + half, y + half, net), rect("mcon", x - half, y - half, x + half, y + half, net)]

    def neighbours(self, node, net):
        layer, column, track = node
        rail = self.rails.get(net)
        low = 0 if rail == "bottom" and layer == "li1" else 1
        high = 8 if rail == "top" and layer == "li1" else 7
        steps = []
        if track >= 1 and track <= 7:
            if column > 0:
                steps.append(((layer, column - 1, track), f"{layer}_x"))
            if column < self.columns:
                steps.append(((layer, column + 1, track), f"{layer}_x"))
        if track - 1 >= low and (track - 1 >= 1 or layer == "li1"):
            steps.append(((layer, column, track - 1), f"{layer}_y"))
        if track + 1 <= high and (track + 1 <= 7 or layer == "li1"):
            steps.append(((layer, column, track + 1), f"{layer}_y"))
        if 1 <= track <= 7:
            steps.append((("met1" if layer == "li1" else "li1", column, track), "via"))
        return steps

    def edge_shapes(self, a, b, kind: str, net: str) -> list[Shape]:
        key = (a, b, kind, net)
        if key not in self.memo:
            self.memo[key] = self.draw_edge(a, b, kind, net)
        return self.memo[key]

    def draw_edge(self, a, b, kind: str, net: str) -> list[Shape]:
        if kind == "via":
            column, track = a[1], a[2]
            x, y = self.x(column), self.y(track)
            half = self.mcon // 2
            return [rect("li1", x - half, y - half, x + half, y + half, net),
                    rect("mcon", x - half, y - half, x + half, y + half, net),
                    rect("met1", x - self.m1_end, y - self.half_m1, x + self.m1_end, y + self.half_m1, net)]
        layer = a[0]
        x0, x1 = sorted((self.x(a[1]), self.x(b[1])))
        y0, y1 = sorted((self.y(a[2]), self.y(b[2])))
        shapes = []
        if layer == "li1":
            half = self.half_li
            if 0 in (a[2], b[2]) or 8 in (a[2], b[2]):
                rail_node = a if a[2] in (0, 8) else b
                shapes += self.rail_node_shapes(rail_node, net)
                if rail_node[2] == 0:
                    y0 = self.template.rail_contact_y[0] + half
                else:
                    y1 = HEIGHT - self.template.rail_contact_y[0] - half
            shapes.append(rect("li1", x0 - half, y0 - half, x1 + half, y1 + half, net))
        elif kind == "met1_x":
            shapes.append(rect("met1", x0 - self.m1_end, y0 - self.half_m1, x1 + self.m1_end, y1 + self.half_m1, net))
        else:
            shapes.append(rect("met1", x0 - self.half_m1, y0 - self.m1_end, x1 + self.half_m1, y1 + self.m1_end, net))
        return shapes


class Board:
    """Committed shapes per layer, sorted into square bins of two sites, with a clearance test.

    Keep-outs are areas that are never drawn here, such as the met1 pad by which a router above
    reaches a pin. Every new shape keeps its spacing from them, unless it joins one of its own net.
    Wires are kept per net, so that a net can be torn up again; fixed shapes stay.
    """

    LAYERS = ("li1", "met1", "mcon")

    def __init__(self, grid: Grid, shapes: list[Shape], keepouts: list[Shape] = ()):
        self.grid = grid
        self.keepouts = list(keepouts)
        self.bins: dict[str, dict[tuple[int, int], list[Shape]]] = {layer: {} for layer in self.LAYERS}
        self.own: dict[tuple[str, str | None], list[Shape]] = {}
        self.present: set[Shape] = set()
        self.wires: dict[str, list[Shape]] = {}
        self.wired: set[Shape] = set()
        for shape in shapes:
            if shape.layer in self.bins and shape not in self.present:
                self._insert(shape)

    @staticmethod
    def _cells(x0: int, y0: int, x1: int, y1: int) -> list[tuple[int, int]]:
        return [(column, row) for column in range(x0 // BIN, max(x0, x1 - 1) // BIN + 1)
                for row in range(y0 // BIN, max(y0, y1 - 1) // BIN + 1)]

    def _insert(self, shape: Shape):
        self.present.add(shape)
        self.own.setdefault((shape.layer, shape.net), []).append(shape)
        bins = self.bins[shape.layer]
        for cell in self._cells(*shape.rect):
            bins.setdefault(cell, []).append(shape)

    def _delete(self, shape: Shape):
        self.present.discard(shape)
        self.own[(shape.layer, shape.net)].remove(shape)
        bins = self.bins[shape.layer]
        for cell in self._cells(*shape.rect):
            bins[cell].remove(shape)

    def near(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> list[Shape]:
        """Shapes of a layer that overlap the box, in the order they were committed per bin."""
        bins = self.bins[layer]
        first_column, last_column = x0 // BIN, max(x0, x1 - 1) // BIN
        first_row, last_row = y0 // BIN, max(y0, y1 - 1) // BIN
        if first_column == last_column and first_row == last_row:
            return [other for other in bins.get((first_column, first_row), ())
                    if other.x0 < x1 and other.x1 > x0 and other.y0 < y1 and other.y1 > y0]
        found: dict[int, Shape] = {}
        for column in range(first_column, last_column + 1):
            for row in range(first_row, last_row + 1):
                for other in bins.get((column, row), ()):
                    if other.x0 < x1 and other.x1 > x0 and other.y0 < y1 and other.y1 > y0:
                        found[id(other)] = other
        return list(found.values())

    def shapes(self, layer: str, net: str | None = None) -> list[Shape]:
        """Every shape of a layer, or of one net on it."""
        if net is not None:
            return list(self.own.get((layer, net), ()))
        return [shape for (own_layer, _), shapes in self.own.items() if own_layer == layer for shape in shapes]

    def conflicts(self, shapes: list[Shape], context: list[Shape] = (), first: bool = True) -> list[Shape | None]:
        """Committed shapes or keep-outs that new shapes of one net come too close to; a same-net
        shape they join is no obstacle. A keep-out is given as None.

        Context holds shapes of the same path that are not committed yet, such as the step before.
        """
        found: list[Shape | None] = []
        for shape in shapes:
            layer, net = shape.layer, shape.net
            space = self.grid.space[layer]

            # only shapes within the spacing box can be too close
            x0, y0, x1, y1 = shape.x0 - space, shape.y0 - space, shape.x1 + space, shape.y1 + space
            near = self.near(layer, x0, y0, x1, y1)

            # a shape inside another of its own net's adds nothing; a committed shape is not its own cover
            if any(other.net == net and other != shape and inside(shape, other) for other in near):
                continue
            for keepout in self.keepouts:
                if keepout.layer != layer or not (keepout.x0 < x1 and keepout.x1 > x0 and keepout.y0 < y1
                                                  and keepout.y1 > y0):
                    continue
                if keepout.net == net and joins(shape, keepout):
                    continue
                if gap(shape, keepout) < space:
                    found.append(None)
                    if first:
                        return found
            own = None
            for other in near:
                if other.net == net:
                    if layer == "mcon":
                        if other.rect == shape.rect:
                            continue
                    else:
                        if any(joins(new, other) for new in shapes if new.layer == layer):
                            continue
                        # two pieces of one net may lie close where the net itself fills the space between them
                        if own is None:
                            own = self.shapes(layer, net)
                            own += [new for new in list(shapes) + list(context) if new.layer == layer]
                        if covered(between(shape, other), own):
                            continue
                if gap(shape, other) < space:
                    found.append(other)
                    if first:
                        return found
        return found

    def clear(self, shapes: list[Shape], context: list[Shape] = ()) -> bool:
        """Whether new shapes of one net keep their spacing."""
        return not self.conflicts(shapes, context)

    def add(self, shapes: list[Shape]):
        """Commit shapes of one net as its wires."""
        for shape in shapes:
            if shape not in self.present:
                self._insert(shape)
                self.wires.setdefault(shape.net, []).append(shape)
                self.wired.add(shape)

    def tear_up(self, net: str):
        """Remove a net's wires; its fixed shapes stay."""
        for shape in self.wires.pop(net, []):
            self._delete(shape)
            self.wired.discard(shape)

    def met(self, shapes: list[Shape], context: list[Shape] = ()) -> set[str] | None:
        """Other nets whose wires new shapes of one net come too close to, or None when a fixed
        shape or a keep-out is too close, which no tear-up can clear."""
        nets: set[str] | None = set()
        for other in self.conflicts(shapes, context, first=False):
            if other is None or other not in self.wired:
                nets = None
                break
            nets.add(other.net)
        return nets


def between(a: Shape, b: Shape) -> tuple[int, int, int, int]:
    """The area between two rectangles, across their gap."""
    x0, x1 = max(a.x0, b.x0), min(a.x1, b.x1)
    if x0 >= x1:
        x0, x1 = x1, x0
    y0, y1 = max(a.y0, b.y0), min(a.y1, b.y1)
    if y0 >= y1:
        y0, y1 = y1, y0
    return (x0, y0, x1, y1)


def inside(a: Shape, b: Shape) -> bool:
    return b.x0 <= a.x0 and b.y0 <= a.y0 and a.x1 <= b.x1 and a.y1 <= b.y1


def joins(a: Shape, b: Shape) -> bool:
    return touches(a, b) or overlaps(a, b)


def groups_of(grid: Grid, board: Board, net: str) -> list[set]:
    """Nodes already joined by the net's fixed li1, as connected groups."""
    own = board.shapes("li1", net)
    pieces: list[list[Shape]] = []
    for shape in own:
        joined = [piece for piece in pieces if any(touches(shape, other) or overlaps(shape, other) for other in piece)]
        merged = [shape]
        for piece in joined:
            merged += piece
            pieces.remove(piece)
        pieces.append(merged)
    groups = []
    for piece in pieces:
        nodes = set()
        for node in grid.nodes(net):
            if node[0] != "li1":
                continue
            square = grid.node_square(node)
            if node[2] in (0, 8):
                continue
            if any(overlaps(square, shape) for shape in piece):
                nodes.add(node)
        groups.append(nodes)
    rail = grid.rails.get(net)
    if rail:
        track = 0 if rail == "bottom" else 8
        groups.append({("li1", column, track) for column in range(grid.columns + 1)})
    return [group for group in groups if group]


def connect(grid: Grid, board: Board, net: str, tree: set, targets: set, history: dict | None = None,
            present: int = 0):
    """Cheapest path from the tree to any target node, or None.

    With no present cost, other nets' wires are obstacles; with one, a step may come too close to
    them at that cost for each net it meets. Fixed shapes and keep-outs are always obstacles.
    """
    # A*: no path to the targets' bounding box is cheaper than its li1 steps
    low_column, high_column = min(node[1] for node in targets), max(node[1] for node in targets)
    low_track, high_track = min(node[2] for node in targets), max(node[2] for node in targets)

    def ahead(node):
        column, track = node[1], node[2]
        return (COST["li1_x"] * max(low_column - column, column - high_column, 0)
                + COST["li1_y"] * max(low_track - track, track - high_track, 0))

    queue = [(ahead(node), 0, index, node) for index, node in enumerate(sorted(tree))]
    heapq.heapify(queue)
    best = {node: 0 for node in tree}
    back = {}
    counter = len(queue)
    while queue:
        _, cost, _, node = heapq.heappop(queue)
        if cost > best.get(node, float("inf")):
            continue
        if node in targets:
            path = []
            while node in back:
                previous, kind = back[node]
                path.append((previous, node, kind))
                node = previous
            return list(reversed(path))
        for following, kind in grid.neighbours(node, net):
            step = cost + COST[kind] + (history.get(following[1:], 0) if history else 0)
            if step >= best.get(following, float("inf")):
                continue
            context = grid.edge_shapes(back[node][0], node, back[node][1], net) if node in back else []
            shapes = grid.edge_shapes(node, following, kind, net)
            if present:
                met = board.met(shapes, context)
                if met is None:
                    continue
                step += present * len(met)
                if step >= best.get(following, float("inf")):
                    continue
            elif not board.clear(shapes, context):
                continue
            best[following] = step
            back[following] = (node, kind)
            counter += 1
            heapq.heappush(queue, (step + ahead(following), step, counter, following))
    return None


def route_net(grid: Grid, board: Board, net: str, groups: list[set], history: dict, work: Work, present: int = 0):
    """Join the groups of one net on the board and commit its wires.

    Each join takes a path clear of the other nets where one exists; only where none does, and a
    present cost is given, may it come too close to them at that cost. Returns the steps of its
    paths, each as its two nodes and its shapes, and the grid nodes the net uses; or None, with the
    board as it was, when the net cannot be joined.
    """
    if len(groups) < 2:
        return [], set().union(*groups) if groups else set()
    tree, rest = set(groups[0]), [set(group) for group in groups[1:]]
    steps: list[tuple] = []
    while rest:
        work.searches += 1
        targets = set().union(*rest)
        path = connect(grid, board, net, tree, targets, history)
        if path is None and present:
            work.searches += 1
            path = connect(grid, board, net, tree, targets, history, present)
        if path is None:
            board.tear_up(net)
            return None
        for a, b, kind in path:
            shapes = grid.edge_shapes(a, b, kind, net)
            board.add(shapes)
            steps.append((a, b, shapes))
            tree |= {a, b}
        reached = [group for group in rest if group & tree]
        for group in reached:
            tree |= group
            rest.remove(group)
    return steps, tree


def route(template: Template, columns: int, fixed: list[Shape], nets: list[str], pins: dict[str, tuple[int, int]],
          rails: dict[str, str], keepouts: list[Shape] = (), first: list[str] = ()) -> Routed:
    """Join every net; pins are given as (column, track) nodes that fixed li1 of their net covers.

    First each net is routed alone on the fixed shapes, which fails fast, with the net named, when
    a net cannot be joined at all. Then the nets are routed in passes, as ROUTER_PASSES says, until
    no two nets come too close, or until STALLED_PASSES passes in a row bring no fewer clashes.
    """
    grid = Grid(template, columns, rails)
    board = Board(grid, fixed, keepouts)
    work = Work()

    # power first, then the nets whose band crossing is reserved, then the smaller nets
    def extent(net):
        own = [shape for shape in fixed if shape.net == net and shape.layer == "li1"]
        return (net not in rails, net not in first, max((s.x1 for s in own), default=0) - min((s.x0 for s in own), default=0))

    order = sorted(nets, key=lambda net: (*extent(net), net))
    groups = {net: groups_of(grid, board, net) for net in order}

    # the quick test: every net alone
    history: dict[tuple[int, int], int] = {}
    for net in order:
        if route_net(grid, board, net, groups[net], history, work) is None:
            raise RouteError(f"net {net} cannot be joined, even alone", work)
        board.tear_up(net)

    paths: dict[str, tuple] = {}
    pending = list(order)
    least, stalled = None, 0
    for number in range(1, ROUTER_PASSES + 1):
        work.passes = number
        for net in pending:
            routed = route_net(grid, board, net, groups[net], history, work, PRESENT_STEP << (number - 1))
            if routed is None:
                raise RouteError(f"net {net} cannot be joined beside the fixed shapes", work)
            paths[net] = routed

        # nets that came too close to another, and the places where they met
        clashing: set[str] = set()
        count = 0
        congestion: dict[int, int] = {}
        for net in order:
            steps = paths[net][0]
            for index, (a, b, shapes) in enumerate(steps):
                met = board.met(shapes, steps[index - 1][2] if index else [])
                if met:
                    count += 1
                    clashing |= met | {net}
                    for node in (a, b):
                        history[node[1:]] = history.get(node[1:], 0) + HISTORY_STEP
                        congestion[node[1]] = congestion.get(node[1], 0) + 1
        if not clashing:
            break
        pending = [net for net in order if net in clashing]
        if number == ROUTER_PASSES:
            raise RouteError(f"nets {', '.join(pending)} still come too close after {ROUTER_PASSES} router passes",
                             work, congestion, count)
        least, stalled = (count, 0) if least is None or count < least else (least, stalled + 1)
        if stalled == STALLED_PASSES:
            raise RouteError(f"nets {', '.join(pending)} still come too close after {number} router passes, "
                             f"the last {STALLED_PASSES} without fewer clashes than {least}", work, congestion,
                             count)
        for net in pending:
            board.tear_up(net)
            work.ripups += 1

    wires = [shape for shapes in board.wires.values() for shape in shapes]
    tracks = sorted({grid.y(node[2]) for _, used in paths.values() for node in used if node[0] == "met1"})
    located = {net: (grid.x(column), grid.y(track)) for net, (column, track) in pins.items()}
    return Routed(wires, located, work, tracks)


def access_pad(grid: Grid, node: tuple[int, int], net: str) -> Shape:
    """The met1 that an mcon on a pin crossing needs, in either orientation."""
    x, y = grid.x(node[0]), grid.y(node[1])
    return rect("met1", x - grid.m1_end, y - grid.m1_end, x + grid.m1_end, y + grid.m1_end, net)


def pin_candidates(grid: Grid, fixed: list[Shape], net: str) -> list[tuple[tuple[int, int], Shape | None]]:
    """Track crossings that the net's fixed li1 reaches, each with the li1 patch it still needs."""
    board = Board(grid, fixed)
    own = board.shapes("li1", net)
    others_met1 = [shape for shape in board.shapes("met1") if shape.net != net]
    found = []
    for column in range(grid.columns + 1):
        for track in SIGNAL_TRACKS:
            square = grid.node_square(("li1", column, track))
            if not any(overlaps(square, shape) for shape in own):
                continue
            patch = None
            if not covered(square, own):
                patch = Shape("li1", *square, net=net)
                if not board.clear([patch]):
                    continue
            pad = access_pad(grid, (column, track), net)
            if any(gap(pad, other) < grid.space["met1"] for other in others_met1):
                continue
            found.append(((column, track), patch))
    return found


def pin_sets(grid: Grid, fixed: list[Shape], ports: list[str], gate_nets: set[str], outputs=(),
             short=None) -> list[dict]:
    """Up to PIN_SETS choices of one crossing per signal port, their access pads apart by m1.2.

    Inputs prefer the crossing at their poly contact, outputs the outer tracks, where an access
    pad closes the fewest met1 crossings of the band. Given short, which tells whether a choice of
    pins so far leaves a gate line without a step for each net that must cross it, an output whose
    preferred crossing would do so where the pins before it did not takes the first crossing by
    track that does not, an outer one with an li1 patch before an inner one without.
    """
    candidates = {port: pin_candidates(grid, fixed, port) for port in ports}
    preference = {True: (3, 4, 2, 5, 1, 6, 7), False: (1, 7, 6, 2, 5, 3, 4)}
    sets = []
    for mirrored in (False, True)[:PIN_SETS]:
        chosen: dict[str, tuple[tuple[int, int], Shape | None]] = {}
        for port in ports:
            rank = preference[port in gate_nets]
            side = (lambda item: -item[0][0]) if mirrored else (lambda item: item[0][0])
            ordered = sorted(candidates[port], key=lambda item: (item[1] is not None, rank.index(item[0][1]),
                                                                  side(item)))
            free = [(node, patch) for node, patch in ordered
                    if all(gap(access_pad(grid, node, port), access_pad(grid, other, name)) >= grid.space["met1"]
                           for name, (other, _) in chosen.items())]
            if not free:
                raise RouteError(f"pin {port} has no track crossing with room for its access pad")
            pick = free[0]

            # look at the cuts before an output's pad is fixed
            if short is not None and port in outputs and not short(chosen) and short({**chosen, port: pick}):
                by_track = sorted(free, key=lambda item: (rank.index(item[0][1]), item[1] is not None, side(item)))
                pick = next((item for item in by_track if not short({**chosen, port: item})), pick)
            chosen[port] = pick
        if chosen not in sets:
            sets.append(chosen)
    return sets
