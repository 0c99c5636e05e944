"""Placement of fingers, contacts and poly."""

from __future__ import annotations

import dataclasses
import itertools

from . import euler, fold
from .geometry import Shape, gap, overlaps, rect, square
from .template import Template

# poly contact assignments tried per cell
POLYCON_CHOICES = 24
POLYCON_SEARCH = 20000


class PlaceError(Exception):
    pass


@dataclasses.dataclass
class Stack:
    net: str
    row: str
    column: int
    x: int
    licons: list[tuple[int, int]]   # (y0, y1) of each contact
    li: Shape


@dataclasses.dataclass
class PolyContact:
    net: str
    gates: tuple[int, ...]   # adjacent gate columns of one net, strapped in poly
    column: int
    track: int
    x: int = 0
    y: int = 0


@dataclasses.dataclass
class Placement:
    name: str
    cls: str
    template: Template
    columns: int
    width: int
    strips: list
    stacks: list[Stack]
    gate_nets: dict[int, str]
    poly_lines: dict[int, Shape]
    shapes: list[Shape]

    @property
    def sites(self) -> int:
        return self.width // self.template.site


def row_span(template: Template, row: str, width: int) -> tuple[int, int]:
    if row == "n":
        return template.n_bottom, template.n_bottom + width
    return template.p_top - width, template.p_top


def contact_rows(template: Template, y0: int, y1: int) -> list[tuple[int, int]]:
    """Contacts stacked in a diffusion span, centred on the grid, clear of the rail contacts."""
    r = template.rules.nm
    size, pitch, margin = r("licon_size"), r("licon_size") + r("licon_space"), r("licon_diff_enclosure_one")
    low = max(y0 + margin, template.contact_floor)
    high = min(y1 - margin, template.height - template.contact_floor)
    room = high - low
    count = (room - size) // pitch + 1 if room >= size else 0
    if count < 1:
        raise PlaceError(f"a diffusion from {y0} to {y1} nm holds no contact")
    span = size + (count - 1) * pitch
    start = low + (room - span) // 2
    start -= start % r("grid")
    return [(start + index * pitch, start + index * pitch + size) for index in range(count)]


def nets_elsewhere(strips) -> dict[str, int]:
    """How many places each net occupies: diffusion positions and gates."""
    count: dict[str, int] = {}
    for strip in strips:
        for net in strip.nets:
            count[net] = count.get(net, 0) + 1
        for finger in strip.fingers:
            count[finger.gate] = count.get(finger.gate, 0) + 1
    return count


def place_rows(name: str, cls: str, schematic, template: Template, ports: list[str]) -> Placement:
    r = template.rules.nm
    fingers = []
    for device in schematic.devices:
        row_max = template.wp_max if device.model.startswith("pfet") else template.wn_max
        fingers += fold.fold(device, row_max, r("gate_width_min"), r("grid"))
    if not fingers:
        width = template.site
        return Placement(name, cls, template, 0, width, [], [], {}, {}, [])

    strips, columns = euler.order(fingers)
    width = template.width(columns)
    shapes: list[Shape] = []
    stacks: list[Stack] = []
    gate_nets: dict[int, str] = {}
    occupancy = nets_elsewhere(strips)
    port_set = set(ports)

    # diffusion, one rectangle per finger
    half_poly = r("poly_width") // 2
    for strip in strips:
        for index, finger in enumerate(strip.fingers):
            gate = strip.start + index
            if gate_nets.setdefault(gate, finger.gate) != finger.gate:
                raise PlaceError(f"gate column {gate} holds {gate_nets[gate]} and {finger.gate}")
            x = template.gate_x(gate)
            y0, y1 = row_span(template, strip.row, finger.width)
            reach = []
            for side, neighbour in ((-1, index - 1), (1, index + 1)):
                if 0 <= neighbour < len(strip.fingers):
                    other = strip.fingers[neighbour].width
                    reach.append(r("diff_past_gate") if finger.width >= other else
                                 template.site - 2 * half_poly - r("diff_past_gate"))
                else:
                    reach.append(diffusion_end(template))
            shapes.append(rect("diff", x - half_poly - reach[0], y0, x + half_poly + reach[1], y1))

    # contacts on every diffusion that a net leaves through
    for strip in strips:
        for position, net in enumerate(strip.nets):
            if occupancy.get(net, 0) < 2 and net not in port_set:
                continue
            column = strip.start - 1 + position
            left = strip.fingers[position - 1].width if position > 0 else None
            right = strip.fingers[position].width if position < len(strip.fingers) else None
            narrow = min(w for w in (left, right) if w is not None)
            y0, y1 = row_span(template, strip.row, narrow)
            x = template.column_x(column)
            if position == 0:
                x += template.end_shift
            elif position == len(strip.fingers):
                x -= template.end_shift
            licons = contact_rows(template, y0, y1)
            low = licons[0][0] - r("li_licon_enclosure_one")
            high = licons[-1][1] + r("li_licon_enclosure_one")
            # cover the track column too, so that a wire on it leaves no jog
            track_x = template.column_x(column)
            half = r("licon_size") // 2
            li = rect("li1", min(x, track_x) - half, low, max(x, track_x) + half, high, net)
            stacks.append(Stack(net, strip.row, column, x, licons, li))
            for c0, c1 in licons:
                shapes.append(rect("licon1", x - r("licon_size") // 2, c0, x + r("licon_size") // 2, c1, net))

    # reach the nearest li1 track from every stack
    for stack in stacks:
        stack.li = snap_to_tracks(template, stack.li, stack.row)
        shapes.append(stack.li)

    # gate lines from end cap to end cap
    poly_lines = {}
    for gate, net in gate_nets.items():
        spans = []
        for strip in strips:
            for index, finger in enumerate(strip.fingers):
                if strip.start + index == gate:
                    spans.append(row_span(template, strip.row, finger.width))
        low = min(s[0] for s in spans) - r("poly_past_diff")
        high = max(s[1] for s in spans) + r("poly_past_diff")
        x = template.gate_x(gate)
        poly_lines[gate] = rect("poly", x - half_poly, low, x + half_poly, high, net)

    return Placement(name, cls, template, columns, width, strips, stacks, gate_nets, poly_lines, shapes)


def diffusion_end(template: Template) -> int:
    """Diffusion past the gate edge at a strip end, around its moved contact."""
    r = template.rules.nm
    centre = template.site // 2 - template.end_shift
    return centre + r("licon_size") // 2 + r("licon_diff_enclosure") - r("poly_width") // 2


def snap_to_tracks(template: Template, li: Shape, row: str) -> Shape:
    """Grow a stack's li1 over any track square it nearly reaches, to leave no notch."""
    r = template.rules.nm
    tracks = (1, 2) if row == "n" else (5, 6, 7)
    half = r("li_width") // 2
    x0, y0, x1, y1 = li.rect
    for track in tracks:
        y = template.track_y(track)
        node = (x0, y - half, x1, y + half)
        if not overlaps(node, (x0, y0, x1, y1)) and gap(node, (x0, y0, x1, y1)) < r("li_space"):
            y0, y1 = min(y0, y - half), max(y1, y + half)
    return Shape("li1", x0, y0, x1, y1, li.net)


def polycon_shapes(template: Template, placement: Placement, contact: PolyContact) -> list[Shape]:
    r = template.rules.nm
    size = r("licon_size")
    x = template.column_x(contact.column)
    if contact.column == 0:
        x += template.end_shift
    elif contact.column == placement.columns:
        x -= template.end_shift
    y = template.track_y(contact.track)
    contact.x, contact.y = x, y
    net = contact.net
    first, last = template.gate_x(min(contact.gates)), template.gate_x(max(contact.gates))
    half_poly = r("poly_width") // 2
    pad_x = size // 2 + r("licon_poly_enclosure")
    pad_y = size // 2 + r("licon_poly_enclosure_one")
    li_x = size // 2 + r("li_licon_enclosure_one")
    return [
        square("licon1", x, y, size, net),
        rect("poly", min(x - pad_x, first - half_poly), y - pad_y, max(x + pad_x, last + half_poly), y + pad_y, net),
        rect("li1", x - li_x, y - size // 2, x + li_x, y + size // 2, net),
    ]


def gate_runs(placement: Placement) -> list[tuple[str, tuple[int, ...]]]:
    """Adjacent gate columns of one net, which share one poly strap and one contact."""
    runs = []
    for gate in sorted(placement.gate_nets):
        net = placement.gate_nets[gate]
        if runs and runs[-1][0] == net and runs[-1][1][-1] == gate - 1:
            runs[-1] = (net, runs[-1][1] + (gate,))
        else:
            runs.append((net, (gate,)))
    return runs


def line_to(template: Template, line: Shape, pad: Shape) -> Shape:
    """The gate line stretched to meet its contact pad."""
    return Shape("poly", line.x0, min(line.y0, pad.y0), line.x1, max(line.y1, pad.y1), line.net)


def polycon_options(template: Template, placement: Placement):
    """Poly contact assignments, best first, each clear of the others and of every fixed shape."""
    fixed_li = [stack.li for stack in placement.stacks]

    # columns whose strap a diffusion net must cross are worth keeping free
    crossing = set()
    by_column: dict[int, dict[str, str]] = {}
    for stack in placement.stacks:
        by_column.setdefault(stack.column, {})[stack.row] = stack.net
    for column, rows in by_column.items():
        if len(rows) == 2 and rows["n"] == rows["p"]:
            crossing.add(column)

    runs = gate_runs(placement)
    candidates = {}
    for net, members in runs:
        options = []
        for column in range(members[0] - 1, members[-1] + 1):
            for track in template.polycon_tracks:
                contact = PolyContact(net, members, column, track)
                pad_shapes = polycon_shapes(template, placement, contact)
                lines = [line_to(template, placement.poly_lines[gate], pad_shapes[1]) for gate in members]
                others = [line for gate, line in placement.poly_lines.items() if gate not in members]
                if not clear(template, pad_shapes + lines, others, fixed_li):
                    continue
                cost = (column in crossing) * 10 + (track != template.polycon_tracks[0])
                options.append((cost, contact, pad_shapes + lines))
        if not options:
            raise PlaceError(f"gate columns {', '.join(map(str, members))} ({net}) have no room for a poly contact")
        candidates[members] = sorted(options, key=lambda option: (option[0], option[1].column, option[1].track))

    # search the combinations by total cost, bounded by count
    found = []
    examined = 0
    for combination in itertools.product(*(candidates[members] for _, members in runs)):
        examined += 1
        if examined > POLYCON_SEARCH:
            break
        if mutually_clear(template, combination):
            found.append((sum(option[0] for option in combination), [option[1] for option in combination]))
    found.sort(key=lambda entry: entry[0])
    return [contacts for _, contacts in found[:POLYCON_CHOICES]]


def clear(template: Template, shapes: list[Shape], other_poly: list[Shape], fixed_li: list[Shape]) -> bool:
    r = template.rules.nm
    for shape in shapes:
        if shape.layer == "poly":
            for other in other_poly:
                if other.net != shape.net and gap(shape, other) < r("poly_space"):
                    return False
                if other.net == shape.net and not overlaps(shape, other) and gap(shape, other) < r("poly_space"):
                    return False
        if shape.layer == "li1":
            for other in fixed_li:
                if gap(shape, other) < r("li_space") and not (other.net == shape.net and overlaps(shape, other)):
                    return False
    return True


def mutually_clear(template: Template, combination) -> bool:
    r = template.rules.nm
    for (_, a, shapes_a), (_, b, shapes_b) in itertools.combinations(combination, 2):
        for sa in shapes_a:
            for sb in shapes_b:
                if sa.layer != sb.layer:
                    continue
                space = {"poly": r("poly_space"), "li1": r("li_space"), "licon1": r("licon_space")}[sa.layer]
                if sa.net == sb.net and overlaps(sa, sb):
                    continue
                if gap(sa, sb) < space:
                    return False
    return True
