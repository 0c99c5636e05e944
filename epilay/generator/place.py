"""Placement of fingers, contacts and poly."""

from __future__ import annotations

import dataclasses
import heapq
import itertools

from . import euler, fold
from .geometry import Shape, bounding, gap, overlaps, rect, square
from .template import Template

# poly contact search, bounded by count
CONTACT_SEARCH = 20000
CONTACT_CHOICES = 8
KEPT_PER_STATE = 2

# option costs
COST_UPPER_TRACK = 1
COST_UPRIGHT = 1
COST_GATE_LINE = 3
COST_MET1_CROSSING = 8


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
    gates: tuple[int, ...]   # gate columns of one net, strapped in poly
    column: int              # contact column where the net meets the li1 grid
    track: int
    kind: str = "side"       # side: in a contact column beside its gate; gate: on the gate line itself
    gate: int | None = None  # the gate line that holds a gate-line contact
    upright: bool = False    # li1 pad along the column or gate line instead of along the track
    x: int = 0
    y: int = 0


@dataclasses.dataclass
class Option:
    cost: int
    contact: PolyContact
    shapes: list[Shape]
    blocks: frozenset        # contact columns that li1 can no longer cross the band in


@dataclasses.dataclass
class Search:
    assignments: list[list[Option]]
    expansions: int
    bound_reached: bool
    stuck: tuple | None      # gate columns of the run that no option could follow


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
    gaps: tuple[int, ...] = ()

    @property
    def sites(self) -> int:
        return self.width // self.template.site


def row_span(template: Template, row: str, width: int, vt: str = "std") -> tuple[int, int]:
    if row == "n":
        bottom = template.n_lvt_bottom if vt == "lvt" else template.n_bottom
        return bottom, bottom + width
    return template.p_top - width, template.p_top


def contact_rows(template: Template, y0: int, y1: int, row: str) -> list[tuple[int, int]]:
    """Contacts stacked in a diffusion span, packed away from the poly contact band."""
    r = template.rules.nm
    size, pitch, margin = r("licon_size"), r("licon_size") + r("licon_space"), r("licon_diff_enclosure_one")
    low = max(y0 + margin, template.contact_floor)
    high = min(y1 - margin, template.height - template.contact_floor)
    room = high - low
    count = (room - size) // pitch + 1 if room >= size else 0
    if count < 1:
        raise PlaceError(f"a diffusion from {y0} to {y1} nm holds no contact")
    span = size + (count - 1) * pitch
    start = low if row == "n" else high - span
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


def fold_all(schematic, template: Template) -> list:
    r = template.rules.nm
    fingers = []
    for device in schematic.devices:
        if device.model.startswith("pfet"):
            row_max = template.wp_max
        elif device.model.endswith("_lvt"):
            row_max = template.wn_lvt_max
        else:
            row_max = template.wn_max
        fingers += fold.fold(device, row_max, r("gate_width_min"), r("grid"))
    return fingers


def order(schematic, template: Template, rails=()):
    """Euler strips of a cell, or none for a cell without devices; rails names the nets that drop to a rail."""
    return orders(schematic, template, rails, 1)[0]


def orders(schematic, template: Template, rails=(), count: int = 1, widen: int = 1) -> list:
    """Up to count of the best Euler orders of a cell, best first, from a search whose bounds are
    widen times the usual; one empty order for a cell without devices."""
    return [ordered for _, ordered in ranked_orders(schematic, template, rails, count, widen)]


def ranked_orders(schematic, template: Template, rails=(), count: int = 1, widen: int = 1) -> list:
    """The orders as orders() gives them, each with its Euler rank."""
    fingers = fold_all(schematic, template)
    return euler.ranked(fingers, rails, count, widen) if fingers else [((), ([], 0))]


def spread(strips, gaps: tuple[int, ...] = ()) -> list:
    """Strips with each finger's gate column, one column further right past each inserted empty column.

    A gap names the gate column, in the order's own numbering, after which an empty column goes.
    """
    moved = []
    for strip in strips:
        columns = [strip.column(index) for index in range(len(strip.fingers))]
        columns = [column + sum(1 for gap in gaps if column > gap) for column in columns]
        moved.append(dataclasses.replace(strip, start=columns[0], columns=columns))
    return moved


def own_column(column: int, gaps: tuple[int, ...]) -> int:
    """The order's own number of a gate column of a spread placement."""
    for own in range(column, 0, -1):
        if own + sum(1 for gap in gaps if own > gap) == column:
            return own
    raise PlaceError(f"column {column} is an inserted empty column")


def place_rows(name: str, cls: str, schematic, template: Template, ports: list[str], gaps: tuple[int, ...] = (),
               ordered=None) -> Placement:
    r = template.rules.nm
    strips, columns = ordered if ordered is not None else order(schematic, template)
    if not strips:
        width = template.site
        return Placement(name, cls, template, 0, width, [], [], {}, {}, [])

    # insert the empty columns
    strips = spread(strips, gaps)
    columns += len(gaps)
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
            gate = strip.column(index)
            if gate_nets.setdefault(gate, finger.gate) != finger.gate:
                raise PlaceError(f"gate column {gate} holds {gate_nets[gate]} and {finger.gate}")
            x = template.gate_x(gate)
            y0, y1 = row_span(template, strip.row, finger.width, strip.vt)
            reach = []
            for side, neighbour in ((-1, index - 1), (1, index + 1)):
                if 0 <= neighbour < len(strip.fingers):
                    other = strip.fingers[neighbour].width
                    distance = abs(strip.column(neighbour) - gate)
                    if distance > 1 or finger.width >= other:
                        reach.append((distance - 1) * template.site + r("diff_past_gate"))
                    else:
                        reach.append(template.site - 2 * half_poly - r("diff_past_gate"))
                else:
                    reach.append(diffusion_end(template))
            shapes.append(rect("diff", x - half_poly - reach[0], y0, x + half_poly + reach[1], y1))

    # contacts on every diffusion that a net leaves through
    for strip in strips:
        last = len(strip.fingers)
        for position, net in enumerate(strip.nets):
            if occupancy.get(net, 0) < 2 and net not in port_set:
                continue
            column = strip.column(position - 1) if position > 0 else strip.column(0) - 1
            left = strip.fingers[position - 1].width if position > 0 else None
            right = strip.fingers[position].width if position < last else None
            narrow = min(w for w in (left, right) if w is not None)
            y0, y1 = row_span(template, strip.row, narrow, strip.vt)
            x = template.column_x(column)
            if position == 0:
                x += template.end_shift
            elif position == last:
                x -= template.end_shift
            licons = contact_rows(template, y0, y1, strip.row)
            low = licons[0][0] - r("li_licon_enclosure_one")
            high = licons[-1][1] + r("li_licon_enclosure_one")
            # cover the track column too, so that a wire on it leaves no jog
            track_x = template.column_x(column)
            half = r("licon_size") // 2
            li = rect("li1", min(x, track_x) - half, low, max(x, track_x) + half, high, net)
            stacks.append(Stack(net, strip.row, column, x, licons, li))
            for c0, c1 in licons:
                shapes.append(rect("licon1", x - r("licon_size") // 2, c0, x + r("licon_size") // 2, c1, net))

    # reach the nearest li1 track away from the band
    for stack in stacks:
        stack.li = snap_to_tracks(template, stack.li, stack.row)
        shapes.append(stack.li)

    # gate lines from end cap to end cap
    poly_lines = {}
    for gate, net in gate_nets.items():
        spans = []
        for strip in strips:
            for index, finger in enumerate(strip.fingers):
                if strip.column(index) == gate:
                    spans.append(row_span(template, strip.row, finger.width, strip.vt))
        low = min(s[0] for s in spans) - r("poly_past_diff")
        high = max(s[1] for s in spans) + r("poly_past_diff")
        x = template.gate_x(gate)
        poly_lines[gate] = rect("poly", x - half_poly, low, x + half_poly, high, net)

    # lvtn over every lvt strip, with lvtn.4b around each gate
    for strip in strips:
        if strip.vt != "lvt":
            continue
        enclosure = r("lvtn_gate_enclosure")
        spans = [row_span(template, strip.row, finger.width, strip.vt) for finger in strip.fingers]
        x0 = template.gate_x(strip.column(0)) - half_poly - enclosure
        x1 = template.gate_x(strip.column(len(strip.fingers) - 1)) + half_poly + enclosure
        shapes.append(rect("lvtn", x0, min(s[0] for s in spans) - enclosure, x1, max(s[1] for s in spans) + enclosure))

    return Placement(name, cls, template, columns, width, strips, stacks, gate_nets, poly_lines, shapes, gaps)


def diffusion_end(template: Template) -> int:
    """Diffusion past the gate edge at a strip end, around its moved contact."""
    r = template.rules.nm
    centre = template.site // 2 - template.end_shift
    return centre + r("licon_size") // 2 + r("licon_diff_enclosure") - r("poly_width") // 2


def snap_to_tracks(template: Template, li: Shape, row: str) -> Shape:
    """Grow a stack's li1 over any outer track square it nearly reaches, to leave no notch.

    Tracks 2 and 5 are left alone: a gate-line contact on track 3 or 4 beside the stack would
    then lie within li.3 of it.
    """
    r = template.rules.nm
    tracks = (1,) if row == "n" else (6, 7)
    half = r("li_width") // 2
    x0, y0, x1, y1 = li.rect
    for track in tracks:
        y = template.track_y(track)
        node = (x0, y - half, x1, y + half)
        if not overlaps(node, (x0, y0, x1, y1)) and gap(node, (x0, y0, x1, y1)) < r("li_space"):
            y0, y1 = min(y0, y - half), max(y1, y + half)
    return Shape("li1", x0, y0, x1, y1, li.net)


def contact_shapes(template: Template, placement: Placement, contact: PolyContact) -> list[Shape]:
    """Contact, poly pad and strap, and li1 of a poly contact; sets the contact's centre."""
    r = template.rules.nm
    size = r("licon_size")
    half_poly = r("poly_width") // 2
    pad_x = size // 2 + r("licon_poly_enclosure")
    pad_y = size // 2 + r("licon_poly_enclosure_one")
    y = template.track_y(contact.track)
    net = contact.net
    first, last = template.gate_x(min(contact.gates)), template.gate_x(max(contact.gates))

    # a side contact sits on its column, a gate-line contact on its gate
    if contact.kind == "side":
        x = template.column_x(contact.column)
        if contact.column == 0:
            x += template.end_shift
        elif contact.column == placement.columns:
            x -= template.end_shift
    else:
        x = template.gate_x(contact.gate)
    contact.x, contact.y = x, y
    shapes = [
        square("licon1", x, y, size, net),
        rect("poly", min(x - pad_x, first - half_poly), y - pad_y, max(x + pad_x, last + half_poly), y + pad_y, net),
    ]

    # li1: a pad along the track, or upright along the column or gate; a gate-line contact's pad
    # also bridges to the grid in its contact column
    reach = size // 2 + r("li_licon_enclosure_one")
    if contact.kind == "side":
        if contact.upright:
            shapes.append(rect("li1", x - size // 2, y - reach, x + size // 2, y + reach, net))
        else:
            shapes.append(rect("li1", x - reach, y - size // 2, x + reach, y + size // 2, net))
    else:
        node = template.column_x(contact.column)
        half = r("li_width") // 2
        if contact.upright:
            shapes.append(rect("li1", x - size // 2, y - reach, x + size // 2, y + reach, net))
            shapes.append(rect("li1", min(x - size // 2, node - half), y - half, max(x + size // 2, node + half),
                               y + half, net))
        else:
            # one bar along the track, enclosing the contact by li.5 on both sides, which keeps
            # the neighbouring tracks of both flanking columns open
            shapes.append(rect("li1", min(x - reach, node - half), y - half, max(x + reach, node + half), y + half,
                               net))
    return shapes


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


def crossing_columns(placement: Placement) -> dict[str, set[int]]:
    """For each net with contacts in both rows, the columns where both rows contact it."""
    rows: dict[tuple[str, int], set[str]] = {}
    for stack in placement.stacks:
        rows.setdefault((stack.net, stack.column), set()).add(stack.row)
    found: dict[str, set[int]] = {}
    for (net, column), present in rows.items():
        if present == {"n", "p"}:
            found.setdefault(net, set()).add(column)
    return found


def contact_options(template: Template, placement: Placement) -> list[tuple[str, tuple[int, ...], list[Option]]]:
    """Every legal poly contact of each gate run, on its own against the fixed shapes."""
    fixed_li = [stack.li for stack in placement.stacks]
    runs = []
    for net, members in gate_runs(placement):
        others = [line for gate, line in placement.poly_lines.items() if gate not in members]
        candidates = []

        # beside the run, in a contact column
        for column in range(members[0] - 1, members[-1] + 1):
            for track in template.polycon_tracks:
                for upright in (False, True):
                    candidates.append(PolyContact(net, members, column, track, upright=upright))

        # on a gate line, bridged to the contact column on either side
        for gate in members:
            for column in (gate - 1, gate):
                for track in template.polycon_tracks:
                    for upright in (False, True):
                        candidates.append(PolyContact(net, members, column, track, kind="gate", gate=gate,
                                                      upright=upright))

        options = []
        for contact in candidates:
            pad_shapes = contact_shapes(template, placement, contact)
            lines = [line_to(template, placement.poly_lines[gate], pad_shapes[1]) for gate in members]
            if not clear(template, pad_shapes + lines, others, fixed_li):
                continue
            cost = COST_UPPER_TRACK * (contact.track != template.polycon_tracks[0]) + COST_UPRIGHT * contact.upright
            if contact.kind == "side":
                blocks = {contact.column}
            else:
                cost += COST_GATE_LINE
                blocks = {contact.gate - 1, contact.gate}
            options.append(Option(cost, dataclasses.replace(contact), pad_shapes + lines, frozenset(blocks)))
        options.sort(key=lambda option: (option.cost, option.contact.kind, option.contact.column,
                                         option.contact.track, option.contact.upright, option.contact.gate or 0))
        runs.append((net, members, options))
    return runs


def assign(template: Template, placement: Placement, limit: int | None = None,
           choices: int | None = None) -> Search:
    """Contact assignments in order of cost: one option per gate run, all clear of each other.

    Runs are taken left to right. Options of runs more than two apart cannot meet, so what a
    partial assignment leaves for the runs still to come is known by the options of the next two
    runs that its last two choices forbid, the crossing columns still open and the nets that lost
    theirs. That is the state. Choices that leave the same state are alike for the rest of the
    search, so only the cheapest few of each state are expanded; in a long run, every contact far
    from its ends leaves the same state.
    """
    limit = CONTACT_SEARCH if limit is None else limit
    choices = CONTACT_CHOICES if choices is None else choices
    runs = contact_options(template, placement)
    for net, members, options in runs:
        if not options:
            return Search([], 0, False, members)
    crossings = crossing_columns(placement)
    watched = set().union(*crossings.values()) if crossings else set()

    # pairwise clearance and what each option forbids, computed once
    cache: dict[tuple, bool] = {}
    forbidden: dict[tuple, frozenset] = {}

    # options whose shapes lie farther apart than the widest spacing always fit
    reach = max(template.rules.nm(name) for name in ("poly_space", "li_space", "licon_space"))
    boxes = {(i, a): bounding(option.shapes) if option.shapes else None
             for i, (_, _, options) in enumerate(runs) for a, option in enumerate(options)}

    def fits(i, a, j, b):
        key = (i, a, j, b)
        if key not in cache:
            first, second = boxes[(i, a)], boxes[(j, b)]
            if first is None or second is None or gap(first, second) >= reach:
                cache[key] = True
            else:
                cache[key] = mutually_clear(template, runs[i][2][a], runs[j][2][b])
        return cache[key]

    def forbids(i, a, j):
        """Options of run j that option a of run i rules out."""
        key = (i, a, j)
        if key not in forbidden:
            forbidden[key] = frozenset(b for b in range(len(runs[j][2])) if not fits(i, a, j, b)) \
                if j < len(runs) else frozenset()
        return forbidden[key]

    penalties: dict[tuple, frozenset] = {}

    def penalty(blocked, lost, run_net):
        """Nets that lose their last crossing column with this option."""
        key = (blocked, lost, run_net)
        if key not in penalties:
            penalties[key] = frozenset(net for net, columns in crossings.items()
                                       if net not in lost and net != run_net and columns <= blocked)
        return penalties[key]

    # States leave the queue cheapest first, so the first few of each kind to leave are the cheapest.
    counter = itertools.count()
    queue = [(0, 0, next(counter), (), frozenset(), frozenset(), frozenset(), None)]
    expanded: dict[tuple, int] = {}
    found: list[list[Option]] = []
    expansions, deepest, bound = 0, 0, False
    while queue and len(found) < choices:
        cost, depth, _, chosen, blocked, lost, ruled_out, state = heapq.heappop(queue)
        depth = -depth
        if depth == len(runs):
            found.append([runs[index][2][option] for index, option in enumerate(chosen)])
            continue
        if state is not None:
            if expanded.get(state, 0) >= KEPT_PER_STATE:
                continue
            expanded[state] = expanded.get(state, 0) + 1
        if expansions >= limit:
            bound = True
            break
        expansions += 1
        deepest = max(deepest, depth)
        net, members, options = runs[depth]
        for index, option in enumerate(options):
            if index in ruled_out:
                continue
            now_blocked = blocked | (option.blocks & watched)
            newly = penalty(now_blocked, lost, net)
            step = option.cost + COST_MET1_CROSSING * len(newly)
            now_lost = lost | newly
            open_columns = frozenset().union(*(crossings[n] for n in crossings if n not in now_lost))
            after = depth + 1
            next_out = (forbids(depth - 1, chosen[-1], after) if depth >= 1 else frozenset()) | forbids(depth, index, after)
            later_out = forbids(depth, index, after + 1)
            following = (after, next_out, later_out, now_blocked & open_columns, now_lost)
            heapq.heappush(queue, (cost + step, -after, next(counter), chosen + (index,), now_blocked, now_lost,
                                   next_out, following))
    stuck = None if found or bound else runs[min(deepest, len(runs) - 1)][1]
    return Search(found, expansions, bound, stuck)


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


def mutually_clear(template: Template, first: Option, second: Option) -> bool:
    r = template.rules.nm
    space = {"poly": r("poly_space"), "li1": r("li_space"), "licon1": r("licon_space")}
    for a in first.shapes:
        for b in second.shapes:
            if a.layer != b.layer:
                continue
            if a.net == b.net and overlaps(a, b):
                continue
            if gap(a, b) < space[a.layer]:
                return False
    return True
