"""Grid router on li1 and met1."""

from __future__ import annotations

import dataclasses
import heapq

from .geometry import Shape, covered, gap, overlaps, rect, touches
from .template import HEIGHT, Template

# attempts of the whole cell, each with a new net order
ROUTE_ITERATIONS = 40

# path costs per step
COST = {"li1_x": 480, "li1_y": 370, "met1_x": 960, "met1_y": 740, "via": 900}

SIGNAL_TRACKS = range(1, 8)


class RouteError(Exception):
    pass


@dataclasses.dataclass
class Routed:
    shapes: list[Shape]
    pins: dict[str, tuple[int, int]]
    iterations: int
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
    """Committed shapes per layer, with a clearance test."""

    def __init__(self, grid: Grid, shapes: list[Shape]):
        self.grid = grid
        self.layers: dict[str, list[Shape]] = {"li1": [], "met1": [], "mcon": []}
        for shape in shapes:
            if shape.layer in self.layers:
                self.layers[shape.layer].append(shape)

    def copy(self) -> "Board":
        board = Board.__new__(Board)
        board.grid = self.grid
        board.layers = {layer: list(shapes) for layer, shapes in self.layers.items()}
        return board

    def clear(self, shapes: list[Shape]) -> bool:
        """Whether new shapes of one net keep their spacing; a same-net shape they join is no obstacle."""
        for shape in shapes:
            space = self.grid.space[shape.layer]
            for other in self.layers[shape.layer]:
                if other.net == shape.net:
                    if shape.layer == "mcon" and other.rect == shape.rect:
                        continue
                    if shape.layer != "mcon" and any(joins(new, other) for new in shapes if new.layer == shape.layer):
                        continue
                if gap(shape, other) < space:
                    return False
        return True

    def add(self, shapes: list[Shape]):
        for shape in shapes:
            if shape.rect not in {other.rect for other in self.layers[shape.layer] if other.net == shape.net}:
                self.layers[shape.layer].append(shape)


def joins(a: Shape, b: Shape) -> bool:
    return touches(a, b) or overlaps(a, b)


def groups_of(grid: Grid, board: Board, net: str) -> list[set]:
    """Nodes already joined by the net's fixed li1, as connected groups."""
    own = [shape for shape in board.layers["li1"] if shape.net == net]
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


def connect(grid: Grid, board: Board, net: str, tree: set, targets: set):
    """Cheapest path from the tree to any target node, or None."""
    queue = [(0, index, node) for index, node in enumerate(sorted(tree))]
    heapq.heapify(queue)
    best = {node: 0 for node in tree}
    back = {}
    counter = len(queue)
    while queue:
        cost, _, node = heapq.heappop(queue)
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
            step = cost + COST[kind]
            if step >= best.get(following, float("inf")):
                continue
            if not board.clear(grid.edge_shapes(node, following, kind, net)):
                continue
            best[following] = step
            back[following] = (node, kind)
            counter += 1
            heapq.heappush(queue, (step, counter, following))
    return None


def route_nets(grid: Grid, base: Board, order: list[str]):
    board = base.copy()
    used: dict[str, set] = {}
    for net in order:
        groups = groups_of(grid, board, net)
        if len(groups) < 2:
            used[net] = set().union(*groups) if groups else set()
            continue
        tree, rest = set(groups[0]), [set(group) for group in groups[1:]]
        while rest:
            path = connect(grid, board, net, tree, set().union(*rest))
            if path is None:
                return None, net, used
            for a, b, kind in path:
                board.add(grid.edge_shapes(a, b, kind, net))
                tree |= {a, b}
            reached = [group for group in rest if group & tree]
            for group in reached:
                tree |= group
                rest.remove(group)
        used[net] = tree
    return board, None, used


def route(template: Template, columns: int, fixed: list[Shape], nets: list[str], ports: list[str], rails: dict[str, str]) -> Routed:
    grid = Grid(template, columns, rails)
    base = Board(grid, fixed)

    # power first, then the smaller nets
    def extent(net):
        own = [shape for shape in fixed if shape.net == net and shape.layer == "li1"]
        return (net not in rails, max((s.x1 for s in own), default=0) - min((s.x0 for s in own), default=0))

    order = sorted(nets, key=lambda net: (*extent(net), net))
    for iteration in range(1, ROUTE_ITERATIONS + 1):
        board, failed, used = route_nets(grid, base, order)
        if board is not None:
            break
        order = [failed] + [net for net in order if net != failed]
    else:
        raise RouteError(f"net {failed} could not be routed within {ROUTE_ITERATIONS} attempts")

    # every signal pin needs a whole li1 track crossing
    pins = {}
    for port in ports:
        if port in rails:
            continue
        crossing = pin_crossing(grid, board, port, used.get(port, set()))
        if crossing is None:
            raise RouteError(f"pin {port} covers no li1 track crossing")
        pins[port] = crossing

    wires = [shape for layer in board.layers.values() for shape in layer if shape not in fixed]
    tracks = sorted({grid.y(node[2]) for nodes in used.values() for node in nodes if node[0] == "met1"})
    return Routed(wires, pins, iteration, tracks)


def pin_crossing(grid: Grid, board: Board, net: str, nodes: set):
    own = [shape for shape in board.layers["li1"] if shape.net == net]
    candidates = set(nodes)
    for node in grid.nodes(net):
        if node[0] == "li1" and 1 <= node[2] <= 7 and any(overlaps(grid.node_square(node), shape) for shape in own):
            candidates.add(node)
    ranked = sorted((node for node in candidates if node[0] == "li1" and 1 <= node[2] <= 7),
                    key=lambda node: (node[2] not in (3, 4), node[1], node[2]))
    for node in ranked:
        square = grid.node_square(node)
        if covered(square, own):
            return (grid.x(node[1]), grid.y(node[2]))
    for node in ranked:
        patch = Shape("li1", *grid.node_square(node), net=net)
        if board.clear([patch]):
            board.add([patch])
            return (grid.x(node[1]), grid.y(node[2]))
    return None
