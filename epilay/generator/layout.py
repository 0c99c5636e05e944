"""Layout description."""

from __future__ import annotations

import dataclasses
import json
import os
import tempfile
from pathlib import Path

from . import capacity, euler, place, route
from .geometry import rect
from .template import HEIGHT, RAIL_WIDTH, Template
from .wells import RAILS, rails, tap_shapes, wells

LAYER_ORDER = ["nwell", "diff", "tap", "poly", "npc", "nsdm", "psdm", "lvtn", "licon1", "li1", "mcon", "met1",
               "areaid.sc", "li1.pin", "met1.pin"]


class LayoutError(Exception):
    pass


class SearchBoundError(LayoutError):
    """The build used up its bound of router path searches."""


# Cells of up to ORDER_FINGERS fingers are also placed from their next best orders, up to
# ORDER_TRIES orders in all, as the ordering's estimate of wiring does not foresee all that routing
# takes. Each further order is placed once, ungrown, and the layout with the fewest sites, then
# the fewest met1 tracks, is kept. Larger cells take the best order only. When none of them
# routes as it stands, the orders are searched again with bounds WIDEN times larger, and the new
# orders found are placed too before any grows.
ORDER_TRIES = 4
ORDER_FINGERS = 32
WIDEN = 5

# empty columns that may be added to a cell, one at a time, and the places tried for each
GROW_COLUMNS = 3
GROW_TRIES = 16

# Once a choice routes with in-cell met1, this many further contact and pin choices are routed
# too, and the one that leaves the most met1 to the block router is kept.
MET1_TRIES = 4

# Router path searches that one build may start, over all its placements, by the cell's size:
# SEARCHES_PER_FINGER for each finger, and never fewer than BUILD_SEARCHES_LEAST. No further
# contact and pin choice is routed once they are used up, and the build fails with the nets that
# still came too close.
SEARCHES_PER_FINGER = 450
BUILD_SEARCHES_LEAST = 4000

# Each placement may use a share of that bound: the best order's first placement a quarter, each
# further order's a sixteenth and each grown one a thirty-second. A placement that uses its share
# up without a route counts as congested, and the cell may grow.
FIRST_SHARE = 4
ORDER_SHARE = 16
GROW_SHARE = 32


def search_bound(fingers: int) -> int:
    """Router path searches that a build of a cell of this many fingers may start."""
    return max(BUILD_SEARCHES_LEAST, SEARCHES_PER_FINGER * fingers)


@dataclasses.dataclass
class Effort:
    """The work of a build, by count, summed over its placements."""
    choices: int = 0      # contact and pin choices tried
    refused: int = 0      # of those, refused by the router's quick test
    short: int = 0        # of those, refused before routing as a gate line was short of steps
    passes: int = 0       # router passes over the nets
    ripups: int = 0       # nets torn up and routed again
    searches: int = 0     # router path searches

    def add(self, other: "Effort"):
        for field in dataclasses.fields(self):
            setattr(self, field.name, getattr(self, field.name) + getattr(other, field.name))

    def take(self, work: route.Work | None):
        if work is not None:
            self.passes += work.passes
            self.ripups += work.ripups
            self.searches += work.searches

    def to_json(self) -> dict:
        # Leave the capacity count out where it is zero, so that the descriptions of cells the
        # check never refused stay as they were.
        entry = dataclasses.asdict(self)
        if not entry["short"]:
            del entry["short"]
        return entry


def effort_text(effort: dict) -> str:
    short = f", {effort['short']} by the capacity check" if effort.get("short") else ""
    return (f"{effort['choices']} contact and pin choice(s) ({effort['refused']} refused by the quick test{short}), "
            f"{effort['passes']} router pass(es), {effort['ripups']} rip-up(s), {effort['searches']} path searches")


@dataclasses.dataclass
class Attempt:
    placement: place.Placement
    effort: Effort
    search: place.Search | None = None
    contacts: list = dataclasses.field(default_factory=list)
    shapes: list = dataclasses.field(default_factory=list)
    routed: route.Routed | None = None
    tried: int = 0
    failure: str = ""
    exhausted: bool = False   # stopped by the build's bound of path searches
    clashes: int | None = None                  # fewest clashing steps left by a routed choice
    congestion: dict = dataclasses.field(default_factory=dict)   # clashing steps per grid column, summed
    short: capacity.Cut | None = None           # least short cut of the choices refused before routing
    checked: int = 0                            # choices that passed the capacity check


def build(spec, schematic, template: Template) -> dict:
    """Place and route one cell and return its layout description."""
    ports = list(spec.port_names)
    if spec.cls in ("tap", "fill"):
        width = template.site
        shapes = rails(width) + wells(template, width, spec.cls)
        if spec.cls == "tap":
            shapes += tap_shapes(template, width)
        return describe(spec, template, width, 0, [], [], [], shapes, {}, None)

    signals = [port.name for port in spec.ports if port.use == "signal"]
    fingers = len(place.fold_all(schematic, template))
    bound = search_bound(fingers)
    tries = ORDER_TRIES if fingers <= ORDER_FINGERS else 1
    effort = Effort()
    searched: dict = {}

    def ungrown(ordered) -> tuple[place.Placement, place.Search]:
        """An order's placement without added columns and its contact search, each made once."""
        key = euler.order_key(*ordered)
        if key not in searched:
            placement = place.place_rows(spec.name, spec.cls, schematic, template, ports, ordered=ordered)
            searched[key] = (placement, place.assign(template, placement))
        return searched[key]

    def room(ordered) -> int:
        placement, search = ungrown(ordered)
        return spare(spec, template, placement, signals, search)

    def ranked(widen: int = 1) -> list:
        """The best orders, ties of the Euler rank settled by the room at their tightest cut."""
        return settle_ties(place.ranked_orders(schematic, template, tuple(RAILS), tries, widen), room)

    candidates = ranked()

    def placed(number: int, gaps: tuple[int, ...], share: int) -> Attempt:
        ordered = candidates[number - 1]
        if gaps:
            placement, search = place.place_rows(spec.name, spec.cls, schematic, template, ports, gaps=gaps,
                                                 ordered=ordered), None
        else:
            placement, search = ungrown(ordered)
        return attempt(spec, template, placement, signals, effort, min(bound, effort.searches + bound // share),
                       bound, search)

    def exhausted(tried: Attempt) -> LayoutError:
        return SearchBoundError(f"{spec.name}: {tried.failure}; {effort_text(effort.to_json())}")

    def keep(number: int, tried: Attempt, best):
        """The better of a layout kept so far and a routed attempt: fewer sites, then fewer met1
        tracks, then less met1."""
        if tried.routed is None:
            return best
        key = (tried.placement.width, *met1_use(tried.routed))
        return (key, number, tried, []) if best is None or key < best[0] else best

    # Each order is placed once, ungrown, the best first: the layout with the fewest sites, then
    # the fewest met1 tracks, then the least met1, is kept. Further orders are placed while the
    # layout so far has in-cell met1, or while one of them has fewer columns.
    first = placed(1, (), FIRST_SHARE)
    if first.exhausted:
        raise exhausted(first)
    tried = [(1, first)]
    best = keep(1, first, None)
    for number in range(2, len(candidates) + 1):
        if best is not None and not best[2].routed.met1_tracks and all(
                columns >= best[2].placement.columns for _, columns in candidates[number - 1:]):
            break
        other = placed(number, (), ORDER_SHARE)
        if other.exhausted and best is None:
            raise exhausted(other)
        if other.exhausted:
            break
        tried.append((number, other))
        best = keep(number, other, best)

    # none routed as it stands: search the orders again, wider, and place the new ones
    if best is None:
        known = {euler.order_key(*ordered) for ordered in candidates}
        wider = [ordered for ordered in ranked(WIDEN) if euler.order_key(*ordered) not in known]
        for ordered in wider:
            candidates.append(ordered)
            number = len(candidates)
            other = placed(number, (), ORDER_SHARE)
            if other.exhausted:
                raise exhausted(other)
            tried.append((number, other))
            best = keep(number, other, best)

    # Orders that did not route as they stand grow, the best first, each by no more columns than
    # keep it narrower than the layout so far. With no layout yet, the best order's failure is told.
    failure = None
    for number, unrouted in tried:
        if unrouted.routed is not None:
            continue
        room = GROW_COLUMNS
        if best is not None:
            room = min(room, best[2].placement.columns - unrouted.placement.columns - 1)
        if room <= 0:
            continue
        try:
            result, grown = grow(spec, candidates[number - 1], unrouted,
                                 lambda gaps, number=number: placed(number, gaps, GROW_SHARE), exhausted, room)
        except SearchBoundError:
            if best is None:
                raise
            break
        except LayoutError as error:
            failure = failure or error
            continue
        best = (None, number, result, grown)
    if best is None:
        raise failure

    _, number, result, grown = best
    placement = result.placement
    shapes = result.shapes + rails(placement.width) + wells(template, placement.width, spec.cls) + result.routed.shapes
    if result.contacts:
        shapes.append(rect("npc", 0, template.npc_band[0], placement.width, template.npc_band[1]))
    search = {"states": result.search.expansions, "bound_reached": result.search.bound_reached,
              "assignments": len(result.search.assignments), "tried": result.tried, "grown": grown or None,
              "order": number, "orders": len(candidates), "bound": bound, "effort": effort.to_json()}
    return describe(spec, template, placement.width, placement.columns, placement.strips, placement.stacks,
                    result.contacts, shapes, result.routed.pins, result.routed, search)


def grow(spec, ordered, result: Attempt, placed, exhausted, room: int = GROW_COLUMNS):
    """Grow an order that did not route by empty columns, one at a time, up to room of them; the
    routed attempt and where it grew.

    The column goes next to the run that could not be contacted, or, where contacts were found
    but the nets still came too close, where the router's clashes were thickest. Of GROW_TRIES
    places, the one that got furthest is kept. Running out of the build's path searches ends it.
    """
    effort = result.effort
    gaps, grown = (), []
    while result.routed is None:
        if result.search is not None and result.search.bound_reached and not result.search.assignments:
            raise LayoutError(f"{spec.name}: {result.failure}; {effort_text(effort.to_json())}")
        if len(gaps) == room:
            raise LayoutError(f"{spec.name}: {result.failure}; {room} more column(s) did not help "
                              f"(added after gate columns {list(gaps)}); {effort_text(effort.to_json())}")
        if result.search is not None and result.search.assignments and refused(result):
            tried = beside_cut(ordered[1], gaps, result.short.after)
        elif result.search is not None and result.search.assignments:
            tried = congested(ordered[1], gaps, result.congestion)
        else:
            stuck = result.search.stuck if result.search else None
            tried = boundaries(ordered[1], gaps, [place.own_column(gate, gaps) for gate in stuck] if stuck else None)
        best = None
        for boundary in tried[:GROW_TRIES]:
            wider = placed(tuple(sorted(gaps + (boundary,))))
            if wider.exhausted:
                raise exhausted(wider)
            if wider.routed is not None or best is None or progress(wider) > progress(best[1]):
                best = (boundary, wider)
            if wider.routed is not None:
                break
        if best is None:
            raise LayoutError(f"{spec.name}: {result.failure}; no place is left for one more column; "
                              f"{effort_text(effort.to_json())}")
        grown.append({"after_gate": best[0], "reason": result.failure})
        gaps = tuple(sorted(gaps + (best[0],)))
        result = best[1]
    return result, grown


def boundaries(columns: int, gaps: tuple[int, ...], stuck) -> list[int]:
    """Gate columns of the order after which one more empty column may go, nearest the stuck run
    first, or the middle first when no run is stuck; all in the order's own numbering."""
    inner = [gate for gate in range(1, columns) if gate not in gaps]
    if stuck:
        # the empty column after gate g stands at g + 0.5
        return sorted(inner, key=lambda gate: (0 if stuck[0] <= gate < stuck[-1] else
                                               min(abs(gate + 0.5 - stuck[0]), abs(gate + 0.5 - stuck[-1])), gate))
    middle = columns / 2
    return sorted(inner, key=lambda gate: (abs(gate - middle), gate))


def congested(columns: int, gaps: tuple[int, ...], congestion: dict[int, int]) -> list[int]:
    """Gate columns of the order after which one more empty column may go, where the router's
    clashes were thickest first, then from the middle; all in the order's own numbering.

    Congestion counts clashing steps per contact column of the placement as it stands, whose
    contact column k lies right of its gate column k; a new column after the order's gate g
    widens the contact column right of g.
    """
    score: dict[int, int] = {}
    for column, count in congestion.items():
        gate = max((own for own in range(columns + 1) if own + sum(1 for gap in gaps if own > gap) <= column),
                   default=0)
        gate = min(max(gate, 1), columns - 1)
        score[gate] = score.get(gate, 0) + count
    inner = [gate for gate in range(1, columns) if gate not in gaps]
    middle = columns / 2
    return sorted(inner, key=lambda gate: (-score.get(gate, 0), abs(gate - middle), gate))


def beside_cut(columns: int, gaps: tuple[int, ...], after: int) -> list[int]:
    """Gate columns of the order after which one more empty column may go, nearest a short cut
    first. The cut's place is given as the gate line of the placement after which a new column
    goes into it; all else is in the order's own numbering."""
    place_of = {0: 0}
    for own in range(1, columns + 1):
        place_of[own + sum(1 for gap in gaps if own > gap)] = own
    for gap in gaps:
        place_of.setdefault(gap + 1 + sum(1 for other in gaps if gap > other), gap + 0.5)
    at = place_of.get(after, columns / 2)
    inner = [gate for gate in range(1, columns) if gate not in gaps]
    return sorted(inner, key=lambda boundary: (abs(boundary - at), boundary))


def refused(tried: Attempt) -> bool:
    """Whether the capacity check refused every contact and pin choice of an attempt."""
    return tried.short is not None and not tried.checked


def progress(tried: Attempt) -> tuple:
    """How far an attempt got: a route; else contacts that routed with the fewest clashes; else
    choices that the capacity check refused, the least short first; else the later the run the
    contact search stuck at."""
    if tried.routed is not None:
        return (2, 0)
    if tried.search is not None and tried.search.assignments:
        if refused(tried):
            return (1, -(1 << 31) - tried.short.short)
        return (1, -tried.clashes if tried.clashes is not None else -(1 << 30))
    stuck = tried.search.stuck if tried.search else None
    return (0, place.own_column(stuck[0], tried.placement.gaps) if stuck else 0)


def attempt(spec, template: Template, placement: place.Placement, signals: list[str], effort: Effort,
            bound: int, build_bound: int | None = None, search: place.Search | None = None) -> Attempt:
    """Contacts, pins and routes for one placement: the cheapest assignment that routes. No
    further choice is routed once the build's path searches reach bound, which is the build's own
    bound (build_bound, the same unless given) or this placement's share of it. A contact search
    already made for the placement may be given."""
    build_bound = bound if build_bound is None else build_bound
    share = bound - effort.searches
    result = Attempt(placement, effort)
    search = place.assign(template, placement) if search is None else search
    result.search = search
    if not search.assignments:
        if search.bound_reached:
            result.failure = f"the contact search stopped at its bound of {search.expansions} states with no assignment"
        else:
            nets = placement.gate_nets.get(search.stuck[0]) if search.stuck else "?"
            result.failure = (f"no poly contact assignment exists (gate columns "
                              f"{', '.join(map(str, search.stuck or ()))}, net {nets}, cannot be contacted)")
        return result

    base = list(placement.shapes)
    nets = sorted({shape.net for shape in base if shape.net} | set(placement.gate_nets.values()))
    crossings = place.crossing_columns(placement)
    grid = route.Grid(template, placement.columns, RAILS)
    gate_nets = set(placement.gate_nets.values())
    failures = []
    first_routed = 0
    for options in search.assignments:
        contacts, contact_shapes, lines, fixed = contacted(template, placement, options)

        # reserve the first open crossing column of each net that crosses the band
        blocked = set().union(*(option.blocks for option in options))
        first = sorted(net for net, columns in crossings.items() if columns - blocked)
        judge = judged(grid, fixed)
        try:
            choices = route.pin_sets(grid, fixed, signals, gate_nets, spec.outputs, judge)
        except route.RouteError as error:
            failures.append(str(error))
            continue
        for pins in choices:
            if effort.searches >= bound:
                if result.routed is not None:
                    return result
                result.exhausted = effort.searches >= build_bound
                what = (f"the build used up its bound of {build_bound}" if result.exhausted else
                        f"the placement used up its share of {share}")
                result.failure = f"{what} router path searches" + (f" ({failures[-1]})" if failures else "")
                return result
            result.tried += 1
            effort.choices += 1

            # refuse a choice that leaves a gate line short of steps, before any path search
            cut = judge(pins)
            if cut is not None:
                effort.short += 1
                if result.short is None or cut.short < result.short.short:
                    result.short = cut
                continue
            result.checked += 1
            patches = [patch for _, patch in pins.values() if patch is not None]
            keepouts = [route.access_pad(grid, node, port) for port, (node, _) in pins.items()]
            try:
                routed = route.route(template, placement.columns, fixed + patches, nets,
                                     {port: node for port, (node, _) in pins.items()}, RAILS, keepouts, first)
            except route.RouteError as error:
                failures.append(str(error))
                effort.take(error.work)
                effort.refused += error.work is not None and error.work.passes == 0
                if error.clashes is not None:
                    result.clashes = error.clashes if result.clashes is None else min(result.clashes, error.clashes)
                    for column, count in error.congestion.items():
                        result.congestion[column] = result.congestion.get(column, 0) + count
                continue
            effort.take(routed.work)
            routed.shapes = patches + routed.shapes
            if result.routed is None or met1_use(routed) < met1_use(result.routed):
                result.contacts, result.routed = contacts, routed
                result.shapes = base + contact_shapes + list(lines.values())
            if first_routed == 0:
                first_routed = result.tried
            if not result.routed.met1_tracks or result.tried >= first_routed + MET1_TRIES:
                return result
    if result.routed is not None:
        return result
    if result.short is not None and not result.checked:
        result.failure = f"every contact and pin choice leaves a gate line short of steps ({result.short.text()})"
    else:
        result.failure = f"no poly contact assignment routes ({failures[-1]})"
    return result


def contacted(template: Template, placement: place.Placement, options: list) -> tuple[list, list, dict, list]:
    """One contact assignment drawn: its contacts, their shapes, the gate lines stretched to them,
    and the li1, met1 and mcon that routing starts from."""
    contacts = [option.contact for option in options]
    contact_shapes, lines = [], dict(placement.poly_lines)
    for contact in contacts:
        own = place.contact_shapes(template, placement, contact)
        contact_shapes += own
        for gate in contact.gates:
            lines[gate] = place.line_to(template, lines[gate], own[1])
    fixed = [s for s in list(placement.shapes) + contact_shapes + rails(placement.width)
             if s.layer in ("li1", "met1", "mcon")]
    return contacts, contact_shapes, lines, fixed


def cuts_of(grid: route.Grid, fixed: list, pins: dict) -> list[capacity.Cut]:
    """The cuts of a contact assignment with a choice of pins, their patches and access pads."""
    patches = [patch for _, patch in pins.values() if patch is not None]
    pads = [route.access_pad(grid, node, port) for port, (node, _) in pins.items()]
    return capacity.cuts(grid, fixed + patches, pads)


def judged(grid: route.Grid, fixed: list):
    """The capacity check of one contact assignment as a function of its pins, each choice of pins
    checked once; the pin chooser and the refusal before routing ask it alike."""
    known: dict[frozenset, capacity.Cut | None] = {}

    def judge(pins: dict) -> capacity.Cut | None:
        key = frozenset((port, node) for port, (node, _) in pins.items())
        if key not in known:
            known[key] = capacity.worst(cuts_of(grid, fixed, pins))
        return known[key]

    return judge


def spare(spec, template: Template, placement: place.Placement, signals: list[str], search: place.Search) -> int:
    """The most room that a contact and pin choice of a placement leaves at its tightest cut,
    negative where every choice leaves a cut short; no path search is made."""
    grid = route.Grid(template, placement.columns, RAILS)
    gate_nets = set(placement.gate_nets.values())
    best = None
    for options in search.assignments:
        fixed = contacted(template, placement, options)[3]
        try:
            choices = route.pin_sets(grid, fixed, signals, gate_nets, spec.outputs, judged(grid, fixed))
        except route.RouteError:
            continue
        for pins in choices:
            room = capacity.spare(cuts_of(grid, fixed, pins))
            best = room if best is None else max(best, room)
    return -(1 << 30) if best is None else best


def settle_ties(listed: list, spare_of) -> list:
    """Orders as the Euler search ranked them, with orders of equal rank put in order of the room
    their choices leave at the tightest cut, the most first; equal room keeps the Euler order."""
    ordered = [order for _, order in listed]
    places: dict[tuple, list[int]] = {}
    for index, (rank, _) in enumerate(listed):
        places.setdefault(rank, []).append(index)
    for indices in places.values():
        if len(indices) > 1:
            room = {index: spare_of(listed[index][1]) for index in indices}
            for slot, index in zip(indices, sorted(indices, key=lambda index: -room[index])):
                ordered[slot] = listed[index][1]
    return ordered


def met1_use(routed: route.Routed) -> tuple[int, int]:
    """Tracks that in-cell met1 touches, then its area, fewer first."""
    area = sum((shape.x1 - shape.x0) * (shape.y1 - shape.y0) for shape in routed.shapes if shape.layer == "met1")
    return len(routed.met1_tracks), area


def describe(spec, template, width, columns, strips, stacks, contacts, shapes, pins, routed, search=None) -> dict:
    shapes = list(shapes) + [rect("areaid.sc", 0, 0, width, HEIGHT)]
    labels = []

    # pins: signals on li1 crossings, rails on met1, wells by their own layers
    pin_entries = []
    half = template.rules.nm("mcon_size") // 2
    for port in spec.ports:
        entry = {"name": port.name, "direction": port.direction, "use": port.use}
        if port.name in pins:
            x, y = pins[port.name]
            entry.update(layer="li1", crossing=[x, y])
            shapes.append(rect("li1.pin", x - half, y - half, x + half, y + half, port.name))
            labels.append({"layer": "li1.label", "text": port.name, "x": x, "y": y})
        elif port.name in RAILS:
            y = 0 if port.name == "VGND" else HEIGHT
            entry.update(layer="met1")
            shapes.append(rect("met1.pin", 0, y - RAIL_WIDTH // 2, width, y + RAIL_WIDTH // 2, port.name))
            labels.append({"layer": "met1.label", "text": port.name, "x": width // 2, "y": y})
        elif port.name == "VPB":
            entry.update(layer="nwell")
            labels.append({"layer": "nwell.label", "text": port.name, "x": width // 2, "y": HEIGHT})
        elif port.name == "VNB":
            entry.update(layer="pwell")
            labels.append({"layer": "pwell.label", "text": port.name, "x": width // 2, "y": 0})
        else:
            raise LayoutError(f"{spec.name}: port {port.name} has no pin")
        pin_entries.append(entry)

    ordered = sorted(shapes, key=lambda s: (LAYER_ORDER.index(s.layer), s.rect, s.net or ""))
    unique = []
    for shape in ordered:
        if not unique or unique[-1] != shape:
            unique.append(shape)

    fingers = []
    for strip in strips:
        for index, finger in enumerate(strip.fingers):
            fingers.append({"name": finger.name, "device": finger.device, "row": finger.row, "vt": finger.vt,
                            "gate": finger.gate, "left": strip.nets[index], "right": strip.nets[index + 1],
                            "width": finger.width, "column": strip.column(index)})
    return {
        "cell": spec.name,
        "class": spec.cls,
        "generator": "epilay",
        "template": {
            "height": template.height, "site": template.site, "sites": width // template.site, "width": width,
            "n_row": [template.n_bottom, template.n_top], "p_row": [template.p_bottom, template.p_top],
            "nwell_y": template.nwell_y, "rail_width": RAIL_WIDTH,
        },
        "columns": columns,
        "fingers": sorted(fingers, key=lambda f: (f["row"], f["column"])),
        "contacts": [{"net": s.net, "row": s.row, "column": s.column, "x": s.x, "licons": [list(c) for c in s.licons]}
                     for s in stacks],
        "poly_contacts": [{"net": c.net, "gates": list(c.gates), "kind": c.kind, "gate": c.gate, "upright": c.upright,
                           "column": c.column, "track": c.track, "x": c.x, "y": c.y} for c in contacts],
        "wires": [shape.to_json() for shape in routed.shapes] if routed else [],
        "routing": {"passes": routed.work.passes if routed else 0, "ripups": routed.work.ripups if routed else 0,
                    "met1_tracks": routed.met1_tracks if routed else [], "contact_search": search},
        "pins": pin_entries,
        "shapes": [shape.to_json() for shape in unique],
        "labels": labels,
    }


def write_json(description: dict, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = json.dumps(description, indent=1, sort_keys=False) + "\n"
    atomic_write(path, text.encode())


def atomic_write(path: Path, data: bytes):
    """Write through a temporary file, so that a failed build leaves no half-written view."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "wb") as stream:
            stream.write(data)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def read_json(path: Path) -> dict:
    try:
        description = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise LayoutError(f"{path}: no layout description") from None
    except json.JSONDecodeError as error:
        raise LayoutError(f"{path}: not readable: {error}") from None
    for key in ("cell", "class", "template", "shapes", "pins", "labels"):
        if key not in description:
            raise LayoutError(f"{path}: no '{key}' entry")
    return description
