"""Routing capacity check."""

import json

import pytest

from epilay import rules
from epilay.generator import capacity, layout, place, route, template
from epilay.generator.geometry import Shape, rect
from epilay.generator.wells import RAILS, rails
from epilay.paths import ROOT

LAYERS = ("li1", "met1", "mcon")


@pytest.fixture(scope="module")
def shape():
    return template.derive(rules.load(ROOT / "rules" / "sky130.yaml"))


def replay(description: dict, shape) -> tuple[route.Grid, list[Shape], list[Shape], list[Shape]]:
    """The router's start of a built cell: its grid, fixed shapes with the pin patches, access pads
    and the routed wires."""
    grid = route.Grid(shape, description["columns"], RAILS)
    wires = [Shape.from_json(entry) for entry in description["wires"]]
    drawn = [Shape.from_json(entry) for entry in description["shapes"] if entry["layer"] in LAYERS]
    routed = set(wires)
    fixed = [item for item in drawn if item not in routed]

    # put back each pin's patch, which the build lists with the wires
    keepouts = []
    columns = {grid.x(column): column for column in range(grid.columns + 1)}
    tracks = {grid.y(track): track for track in route.SIGNAL_TRACKS}
    for pin in description["pins"]:
        if "crossing" not in pin:
            continue
        node = (columns[pin["crossing"][0]], tracks[pin["crossing"][1]])
        fixed.append(Shape("li1", *grid.node_square(("li1", *node)), net=pin["name"]))
        keepouts.append(route.access_pad(grid, node, pin["name"]))
    return grid, fixed, keepouts, wires


def crossings(grid: route.Grid, wires: list[Shape]) -> dict[tuple[int, str], set[tuple[str, int]]]:
    """The steps that each net's wires take across each gate line."""
    tracks = {grid.y(track): track for track in route.SIGNAL_TRACKS}
    found: dict[tuple[int, str], set] = {}
    for wire in wires:
        if wire.layer not in capacity.LAYERS:
            continue
        for gate in range(1, grid.columns + 1):
            x = grid.template.gate_x(gate)
            if wire.x0 < x < wire.x1 and (wire.y0 + wire.y1) // 2 in tracks:
                found.setdefault((gate, wire.net), set()).add((wire.layer, tracks[(wire.y0 + wire.y1) // 2]))
    return found


def hold_routes(name: str, description: dict, shape) -> int:
    """Refuse nothing that routed, and find each net of every cut on a step open to it, no step
    or contact column node held by two nets; the count of nets over the cuts."""
    grid, fixed, keepouts, wires = replay(description, shape)
    found = capacity.cuts(grid, fixed, keepouts)
    short = capacity.worst(found)
    assert short is None, f"{name}: the check refuses its own route: {short.text()}"
    taken = crossings(grid, wires)
    for cut in found:
        held = {}
        for net in cut.nets:
            steps = set().union(*(taken.get((gate, net), set()) for gate in cut.gates))
            assert steps, f"{name}: net {net} must cross gate lines {cut.gates} but its wires do not"
            assert steps & set(cut.open[net]), f"{name}: net {net} takes {steps} at {cut.gates}, none open to it"
            for step in steps:
                assert held.setdefault(step, net) == net, f"{name}: {net} and {held[step]} share {step} at {cut.gates}"
    return sum(len(cut.nets) for cut in found)


@pytest.mark.parametrize("path", sorted((ROOT / "layout").glob("*.json")), ids=lambda path: path.stem)
def test_committed_routes_pass_the_check(shape, path):
    description = json.loads(path.read_text())
    if not description["columns"]:
        print(f"{path.stem}: no gate columns, nothing to cross")
        return
    count = hold_routes(path.stem, description, shape)
    print(f"{path.stem}: {count} net crossings of the gate lines, each on a step open to it; nothing refused")


def test_group_spans_match_the_router_groups(shape):
    # the check's own grouping of fixed li1 against the router's, on every committed layout
    for path in sorted((ROOT / "layout").glob("*.json")):
        description = json.loads(path.read_text())
        if not description["columns"]:
            continue
        grid, fixed, keepouts, _ = replay(description, shape)
        board = route.Board(grid, fixed, keepouts)
        spans = capacity.group_spans(grid, fixed)
        for net, found in spans.items():
            groups = route.groups_of(grid, board, net)
            expected = sorted((min(node[1] for node in group), max(node[1] for node in group)) for group in groups)
            assert sorted(found) == expected, f"{path.stem}: net {net}"
        print(f"{path.stem}: {sum(len(found) for found in spans.values())} groups, as the router finds them")


# A hand-worked placement of three gate columns. Each crossing net has an li1 pad at contact
# column 0 and one at column 3. A wall of net W closes li1 in column 2 from track 1 to 7, and met1
# of W closes its tracks 5 to 7, so that every net crosses gate lines 2 and 3 on met1 tracks 1 to 4.
COLUMNS = 3


def node_pad(grid, net, column, track):
    x, y = grid.x(column), grid.y(track)
    return rect("li1", x - 85, y - 85, x + 85, y + 85, net)


def walled(grid, nets):
    x = grid.x(2)
    fixed = rails(grid.template.width(COLUMNS))
    fixed.append(rect("li1", x - 85, grid.y(1) - 85, x + 85, grid.y(7) + 85, "W"))
    fixed.append(rect("met1", x - 115, grid.y(5) - 115, x + 115, grid.y(7) + 115, "W"))
    for track, net in enumerate(nets, start=1):
        fixed += [node_pad(grid, net, 0, track), node_pad(grid, net, 3, track)]
    return fixed


@pytest.mark.parametrize("count, short", [(4, 0), (5, 1)])
def test_crossing_nets_up_to_the_open_steps_pass(shape, count, short):
    grid = route.Grid(shape, COLUMNS, RAILS)
    nets = [f"N{index}" for index in range(count)]
    found = {cut.gates: cut for cut in capacity.cuts(grid, walled(grid, nets))}

    # gate line 2: only met1 tracks 1 to 4 are open, to every net
    cut = found[(2,)]
    assert cut.nets == tuple(nets)
    assert all(cut.open[net] == tuple(("met1", track) for track in range(1, 5)) for net in nets)
    assert cut.short == short
    worst = capacity.check(grid, walled(grid, nets))
    print(f"{count} nets over 4 open steps: {worst.text() if worst else 'passes'}")
    if short:
        assert worst.gates == (2,) and worst.tight == tuple(nets) and len(worst.steps) == 4
        assert "the cut at gate line 2 is short by 1" in worst.text()
    else:
        assert worst is None


def test_rail_and_gate_line_bar_join_their_nets(shape):
    grid = route.Grid(shape, COLUMNS, RAILS)
    fixed = walled(grid, ["N0"])

    # VGND has a pad on each side, and G a gate-line bar over gate line 1 besides its two pads
    fixed += [node_pad(grid, "VGND", 0, 6), node_pad(grid, "VGND", 3, 6)]
    y, gate, node = grid.y(7), shape.gate_x(1), grid.x(0)
    fixed += [rect("li1", node - 85, y - 85, gate + 165, y + 85, "G"), node_pad(grid, "G", 3, 5)]
    found = {cut.gates: cut.nets for cut in capacity.cuts(grid, fixed)}
    print(f"crossing nets by cut: {found}")
    assert all("VGND" not in nets for nets in found.values())
    assert found[(1,)] == ("N0",)
    assert found[(2,)] == ("G", "N0") and found[(3,)] == ("G", "N0")

    # without the bar's reach into column 1, G must cross gate line 1 as well
    fixed[-2] = rect("li1", node - 85, y - 85, gate, y + 85, "G")
    assert {cut.gates: cut.nets for cut in capacity.cuts(grid, fixed)}[(1,)] == ("G", "N0")


def test_own_strap_leaves_its_step_open(shape):
    grid = route.Grid(shape, COLUMNS, RAILS)
    fixed = walled(grid, ["N0", "N1"])

    # N0's strap in column 1 covers track 6, where N1 is shut out
    x = grid.x(1)
    fixed.append(rect("li1", x - 85, grid.y(6) - 85, x + 85, grid.y(7) + 85, "N0"))
    cut = {cut.gates: cut for cut in capacity.cuts(grid, fixed)}[(1,)]
    print(f"gate line 1: N0 {capacity.steps_text(cut.open['N0'])}; N1 {capacity.steps_text(cut.open['N1'])}")
    assert ("li1", 6) in cut.open["N0"] and ("li1", 6) not in cut.open["N1"]


def test_pad_of_another_net_closes_met1(shape):
    grid = route.Grid(shape, COLUMNS, RAILS)
    fixed = walled(grid, ["N0", "N1"])

    # an access pad of N1 on track 2 of column 2 closes met1 tracks 1 to 3 to N0, not to N1
    pad = route.access_pad(grid, (2, 2), "N1")
    cut = {cut.gates: cut for cut in capacity.cuts(grid, fixed, [pad])}[(2,)]
    print(f"gate line 2 beside N1's pad: N0 {capacity.steps_text(cut.open['N0'])}; "
          f"N1 {capacity.steps_text(cut.open['N1'])}")
    assert cut.open["N0"] == (("met1", 4),)
    assert cut.open["N1"] == tuple(("met1", track) for track in range(1, 5))


@pytest.mark.parametrize("reverse", [False, True])
def test_two_nets_compete_for_one_step(reverse):
    first, second = ("li1", 5), ("met1", 2)
    options = [("P", (first,)), ("Q", (first, second))]
    cut = capacity.matched((4,), dict(reversed(options) if reverse else options))
    print(f"P on {first} only, Q on {first} or {second}, {'Q' if reverse else 'P'} given first: "
          f"{cut.matched} of 2 matched")
    assert cut.matched == 2 and cut.short == 0

    # with one step between them, one net is left over, and the message names both
    lone = [("P", (first,)), ("Q", (first,))]
    cut = capacity.matched((4,), dict(reversed(lone) if reverse else lone))
    assert cut.short == 1 and cut.tight == ("P", "Q") and cut.steps == (first,)
    assert cut.text() == ("the cut at gate line 4 is short by 1: nets P, Q must each cross it on a step of their own "
                          "and have 1 open to them (li1 track 5)")


@pytest.mark.parametrize("reverse", [False, True])
def test_the_cut_short_by_most_is_named(reverse):
    step = ("met1", 1)
    once = capacity.matched((2,), {"A": (step,), "B": (step,)})
    twice = capacity.matched((5,), {"A": (step,), "B": (step,), "C": (step,)})
    found = [twice, once] if reverse else [once, twice]
    assert capacity.worst(found) is twice
    assert capacity.spare(found) == -2

    # alike shortfalls: the leftmost
    again = capacity.matched((7,), {"A": (step,), "B": (step,), "C": (step,)})
    assert capacity.worst([again, twice] if reverse else [twice, again]) is twice
    print(f"short by 1 at gate line 2 and by 2 at gate lines 5 and 7: {capacity.worst(found).text()}")


@pytest.mark.parametrize("garble, message", [
    (lambda grid, fixed: [], "no VGND or VPWR rail"),
    (lambda grid, fixed: [shape for shape in fixed if shape.net != "VPWR"], "no VPWR rail"),
    (lambda grid, fixed: [shape for shape in fixed if shape.layer == "met1"], "no li1 of a signal net"),
    (lambda grid, fixed: fixed + [Shape("li1", 400, 900, 300, 1000, "N0")], "has no area"),
    (lambda grid, fixed: fixed + [Shape("li1", 1900, 900, 2100, 1000, "N0")], "outside the cell"),
    (lambda grid, fixed: fixed + [Shape("poly", 400, 900, 500, 1000, "N0")], "not a routing layer"),
    (lambda grid, fixed: fixed + [Shape("li1", 400, 900, 500, 1000)], "belongs to no net"),
    (lambda grid, fixed: fixed + [(400, 900, 500, 1000)], "is not a shape"),
])
def test_garbled_placement_fails_with_a_message(shape, garble, message):
    grid = route.Grid(shape, COLUMNS, RAILS)
    with pytest.raises(capacity.CapacityError, match=message) as caught:
        capacity.check(grid, garble(grid, walled(grid, ["N0"])))
    print(f"refused: {caught.value}")


def test_placement_of_no_columns_fails(shape):
    with pytest.raises(capacity.CapacityError, match="no cut to check") as caught:
        capacity.check(route.Grid(shape, 0, RAILS), rails(shape.width(0)))
    print(f"refused: {caught.value}")


def refused_attempt(short: int) -> layout.Attempt:
    tried = layout.Attempt(placement=None, effort=layout.Effort())
    tried.search = place.Search([["an assignment"]], 1, False, None)
    tried.short = capacity.matched((3,), {net: (("li1", 5),) for net in "ABCD"[:short + 1]})
    return tried


@pytest.mark.parametrize("reverse", [False, True])
def test_growth_keeps_the_attempt_least_short(reverse):
    pair = [refused_attempt(1), refused_attempt(3)]
    best = max(reversed(pair) if reverse else pair, key=layout.progress)
    assert best is pair[0]

    # choices that reached the router beat choices all refused, which beat a search that found none
    routed = layout.Attempt(placement=None, effort=layout.Effort(), clashes=40)
    routed.search = place.Search([["an assignment"]], 1, False, None)
    stuck = layout.Attempt(placement=None, effort=layout.Effort())
    stuck.search = place.Search([], 10, False, None)
    assert layout.progress(routed) > layout.progress(pair[0]) > layout.progress(stuck)
    print(f"short by 1 and by 3 ({'3' if reverse else '1'} listed first): the attempt short by 1 is kept")


def test_refused_attempt_grows_into_its_short_cut():
    # a cut at gate line 7 of an ungrown order: the new column goes after gate 6 first
    assert layout.beside_cut(10, (), 6)[:3] == [6, 5, 7]
    # with a column already added after gate 3, the placement's gate line 8 is the order's gate 7
    assert layout.beside_cut(10, (3,), 7)[0] == 6
    # a contact column between gate lines 4 and 5 of the placement: after gate 4
    cut = capacity.matched((4, 5), {"A": (("li1", 5),), "B": (("li1", 5),)})
    assert cut.after == 4 and layout.beside_cut(10, (), cut.after)[0] == 4
    print(f"short cut at gate line 7: columns tried after gates {layout.beside_cut(10, (), 6)[:4]}")


@pytest.mark.parametrize("reverse", [False, True])
def test_ties_of_the_euler_rank_go_to_the_most_room(reverse):
    # orders a and c tie in rank with b between them; c leaves more room, d ranks alone
    room = {"a": 1, "b": 9, "c": 4, "d": 7}
    listed = [((5,), "a"), ((4,), "b"), ((5,), "c"), ((3,), "d")]
    if reverse:
        listed[0], listed[2] = listed[2], listed[0]
    ordered = layout.settle_ties(listed, room.get)
    print(f"{[name for _, name in listed]} with room {room}: {ordered}")
    assert ordered == ["c", "b", "a", "d"]

    # equal room keeps the Euler order
    assert layout.settle_ties(listed, lambda name: 2) == [name for _, name in listed]


def test_output_pin_moves_to_an_outer_track_with_a_patch(shape):
    grid = route.Grid(shape, COLUMNS, RAILS)

    # Y's li1 in column 1 covers tracks 2 to 4 and reaches into track 1, which needs a patch
    x = grid.x(1)
    fixed = rails(shape.width(COLUMNS)) + [rect("li1", x - 85, grid.y(1) - 20, x + 85, grid.y(4) + 85, "Y")]

    # a stand-in for the check: any pad of Y off the outer tracks leaves a cut short
    def short(pins):
        return "Y" in pins and pins["Y"][0][1] not in (1, 7)

    preferred = route.pin_sets(grid, fixed, ["Y"], set(), ("Y",))[0]["Y"]
    chosen = route.pin_sets(grid, fixed, ["Y"], set(), ("Y",), short)[0]["Y"]
    print(f"Y preferred at {preferred[0]}, with the check at {chosen[0]}, patch {chosen[1] is not None}")
    assert preferred[0] == (1, 2) and preferred[1] is None
    assert chosen[0] == (1, 1) and chosen[1] is not None

    # an input keeps its crossing
    assert route.pin_sets(grid, fixed, ["Y"], {"Y"}, (), short)[0]["Y"][0] == (1, 3)


def test_refused_choices_spend_no_path_search(monkeypatch):
    from epilay import library, netlist

    # nand3_1's best order, with the check made to find gate line 2 short at every choice
    table = rules.load(ROOT / "rules" / "sky130.yaml")
    shape = template.derive(table)
    cases = ROOT / "tests" / "cases" / "layout"
    spec = library.load(cases / "library.yaml")["nand3_1"]
    schematic = netlist.read(cases / "nand3_1.spice", spec, table, shape.wn_max, shape.wp_max)
    placement = place.place_rows("nand3_1", spec.cls, schematic, shape, list(spec.port_names),
                                 ordered=place.orders(schematic, shape, tuple(RAILS), 1)[0])
    short = capacity.matched((2,), {"A": (("met1", 1),), "Y": (("met1", 1),)})
    monkeypatch.setattr(capacity, "worst", lambda found: short)
    effort = layout.Effort()
    tried = layout.attempt(spec, shape, placement, ["A", "B", "C", "Y"], effort, 10 ** 6)
    print(f"nand3_1 with every choice short: {tried.tried} choices, {effort.searches} path searches; {tried.failure}")
    assert tried.routed is None and layout.refused(tried)
    assert effort.searches == 0 and effort.short == tried.tried > 0
    assert tried.failure.endswith(f"({short.text()})")
    assert "nets A, Y must each cross it" in tried.failure
