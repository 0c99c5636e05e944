"""Poly contacts, growth and lvt placement."""


import pytest

from epilay import cli, library, netlist, rules
from epilay.generator import euler, layout, place, template, wells
from epilay.generator.geometry import Shape, gap
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture(scope="module")
def setting():
    table = rules.load(ROOT / "rules" / "sky130.yaml")
    return table, template.derive(table), library.load(CASES / "library.yaml")


def schematic_of(setting, name):
    table, shape, cells = setting
    return netlist.read(CASES / f"{name}.spice", cells[name], table, shape.wn_max, shape.wp_max,
                        wn_lvt_max=shape.wn_lvt_max)


def generate(setting, name):
    _, shape, cells = setting
    return layout.build(cells[name], schematic_of(setting, name), shape)


def pads(description, m1_end):
    return {pin["name"]: (pin["crossing"][0] - m1_end, pin["crossing"][1] - m1_end,
                          pin["crossing"][0] + m1_end, pin["crossing"][1] + m1_end)
            for pin in description["pins"] if pin["use"] == "signal"}


@pytest.mark.parametrize("name, gate_lines", [("nand3_1", 1), ("aoi21_1", 1), ("nand4_1", 2)])
def test_inner_gates_take_gate_line_contacts(setting, name, gate_lines):
    description = generate(setting, name)
    gates = {finger["column"] for finger in description["fingers"]}
    contacted = {gate for contact in description["poly_contacts"] for gate in contact["gates"]}
    kinds = [contact["kind"] for contact in description["poly_contacts"]]
    assert contacted == gates
    assert kinds.count("gate") >= gate_lines
    assert description["routing"]["contact_search"]["grown"] is None

    # every pin keeps room for its access pad
    _, shape, _ = setting
    for pin, box in pads(description, shape.m1_end).items():
        others = [s for s in description["shapes"] if s["layer"] == "met1" and s.get("net") != pin]
        assert all(gap(tuple(s["rect"]), box) >= shape.rules.nm("m1_space") for s in others), pin
    print(f"{name}: {len(gates)} gates contacted, {kinds.count('gate')} on their gate line, "
          f"{description['template']['sites']} sites")


def without_gate_line_contacts(monkeypatch):
    """Leave every gate only the contacts beside it, so that a gate between gates of other nets in
    both rows has none, as it had before gate-line contacts."""
    real = place.contact_options

    def beside_only(template, placement):
        return [(net, members, [option for option in options if option.contact.kind == "side"])
                for net, members, options in real(template, placement)]

    monkeypatch.setattr(place, "contact_options", beside_only)


def narrowest_order_only(setting, name, monkeypatch):
    """Give the build only the order of fewest columns, as the orders with breaks route ungrown."""
    _, shape, _ = setting
    found = place.orders(schematic_of(setting, name), shape, tuple(wells.RAILS), 4)
    narrowest = min(found, key=lambda ordered: ordered[1])
    monkeypatch.setattr(place, "orders", lambda *arguments, **options: [narrowest])
    return narrowest[1]


def test_no_assignment_grows_by_one_column(setting, capsys, tmp_path, monkeypatch):
    # with contacts beside their gates only, B, C and D of a five-input NAND in one strip a row,
    # between gates of other nets in both rows, have none
    columns = narrowest_order_only(setting, "nand5_1", monkeypatch)
    without_gate_line_contacts(monkeypatch)
    description = generate(setting, "nand5_1")
    assert description["columns"] > columns
    grown = description["routing"]["contact_search"]["grown"]
    assert grown is not None and "no poly contact assignment exists" in grown[0]["reason"]
    assert {gate for contact in description["poly_contacts"] for gate in contact["gates"]} == \
        {finger["column"] for finger in description["fingers"]}

    # the build says so
    status = cli.main(["--library", str((CASES / "library.yaml").relative_to(ROOT)),
                       "--schematics", str(CASES.relative_to(ROOT)), "--out", str(tmp_path), "build", "nand5_1"])
    printed = capsys.readouterr().out
    assert status == 0 and "grown by one column" in printed
    print(f"nand5_1 without gate-line contacts: 5 gates in {description['columns']} columns; {printed.strip()}")


def test_walled_gates_side_by_side_take_gate_line_contacts_on_alternate_tracks(setting):
    # B, C and D of a five-input NAND stand between gates of other nets in both rows; their
    # gate-line contacts, each an li1 bar along its track, alternate tracks and need no more columns
    description = generate(setting, "nand5_1")
    assert description["routing"]["contact_search"]["grown"] is None
    by_gate = {contact["gate"]: contact for contact in description["poly_contacts"] if contact["kind"] == "gate"}
    inner = sorted(by_gate)
    assert len(inner) >= 3
    tracks = [by_gate[gate]["track"] for gate in inner]
    assert all(a != b for a, b, left, right in zip(tracks, tracks[1:], inner, inner[1:]) if right == left + 1)
    print(f"nand5_1: {description['columns']} columns, gate-line contacts on gates {inner}, tracks {tracks}")


def test_gate_line_bar_keeps_the_next_tracks_open(setting):
    # a gate-line contact's li1 along its track encloses the contact by li.5 on both sides; it closes
    # its own track in both flanking columns, and leaves the tracks next to it open, where the
    # upright pad closes them
    table, shape, cells = setting
    schematic = schematic_of(setting, "nand3_1")
    ordered = place.orders(schematic, shape, tuple(wells.RAILS), 1)[0]
    placement = place.place_rows("nand3_1", "logic", schematic, shape, list(cells["nand3_1"].port_names),
                                 ordered=ordered)
    gate = sorted(placement.gate_nets)[1]
    r = table.nm
    half, space = r("li_width") // 2, r("li_space")
    for upright in (False, True):
        contact = place.PolyContact(placement.gate_nets[gate], (gate,), gate, 3, kind="gate", gate=gate,
                                    upright=upright)
        li = [shape_ for shape_ in place.contact_shapes(shape, placement, contact) if shape_.layer == "li1"]
        licon = next(shape_ for shape_ in place.contact_shapes(shape, placement, contact) if shape_.layer == "licon1")
        nodes = [(shape.column_x(column), shape.track_y(track)) for column in (gate - 1, gate) for track in (2, 4)]
        apart = min(gap(piece, (x - half, y - half, x + half, y + half)) for piece in li for x, y in nodes)
        if not upright:
            assert len(li) == 1
            (bar,) = li
            assert bar.y1 - bar.y0 == r("li_width")
            assert licon.x0 - bar.x0 >= r("li_licon_enclosure_one") and bar.x1 - licon.x1 >= r("li_licon_enclosure_one")
            assert apart >= space
        else:
            assert apart < space
        print(f"gate-line contact on gate {gate}, {'upright pad' if upright else 'bar along the track'}: "
              f"{apart:.0f} nm from the flanking columns' tracks 2 and 4")


def test_wider_order_search_comes_before_growth(setting, monkeypatch):
    # The usual search is made to give only the one-strip order of nand5_1, whose inner gates are
    # left no gate-line contacts and so have no assignment; the wider search gives the usual list,
    # whose orders with breaks route as they stand, so the cell need not grow.
    _, shape, _ = setting
    real = place.orders(schematic_of(setting, "nand5_1"), shape, tuple(wells.RAILS), 4)
    narrowest = min(real, key=lambda ordered: ordered[1])
    widened = []

    def listed(schematic, template, rails=(), count=1, widen=1):
        if widen == 1:
            return [((0,), narrowest)]
        widened.append(widen)
        return [((index,), ordered) for index, ordered in enumerate(real)]

    options = place.contact_options

    def beside_only_in_one_strip(template, placement):
        found = options(template, placement)
        if placement.columns != narrowest[1]:
            return found
        return [(net, members, [option for option in choices if option.contact.kind == "side"])
                for net, members, choices in found]

    monkeypatch.setattr(place, "ranked_orders", listed)
    monkeypatch.setattr(place, "contact_options", beside_only_in_one_strip)
    description = generate(setting, "nand5_1")
    search = description["routing"]["contact_search"]
    print(f"nand5_1: order {search['order']} of {search['orders']} kept, {description['columns']} columns, "
          f"grown {search['grown']}, the wider search with bounds {widened} times the usual")
    assert widened == [layout.WIDEN]
    assert search["order"] > 1 and search["grown"] is None


def test_inner_column_keeps_a_strip_whole(setting, monkeypatch):
    # the empty column goes inside the nMOS stack, whose diffusion runs on across it
    narrowest_order_only(setting, "nand5_1", monkeypatch)
    without_gate_line_contacts(monkeypatch)
    description = generate(setting, "nand5_1")
    grown = description["routing"]["contact_search"]["grown"]
    after = grown[0]["after_gate"]
    lower = sorted(finger["column"] for finger in description["fingers"] if finger["row"] == "n")
    assert after + 1 not in lower and after in lower and after + 2 in lower
    print(f"nand5_1: nMOS gates in columns {lower}, the strip spans column {after + 1}")


def option(cost, net, li=None):
    shapes = [Shape("li1", *li, net=net)] if li else []
    return place.Option(cost, place.PolyContact(net, (1,), 0, 3), shapes, frozenset())


@pytest.mark.parametrize("reverse", [False, True])
def test_search_takes_the_cheaper_assignment(setting, monkeypatch, reverse):
    _, shape, _ = setting
    # a (0) clashes with c (0) on li1, so a + d (1) beats b + c (2) and b + d (3)
    first = [option(0, "P", (0, 0, 170, 170)), option(2, "P")]
    second = [option(0, "Q", (200, 0, 370, 170)), option(1, "Q")]
    runs = [("P", (1,), first[::-1] if reverse else first), ("Q", (2,), second[::-1] if reverse else second)]
    monkeypatch.setattr(place, "contact_options", lambda template, placement: runs)
    monkeypatch.setattr(place, "crossing_columns", lambda placement: {})
    search = place.assign(shape, None)
    costs = [sum(item.cost for item in found) for found in search.assignments]
    assert costs == sorted(costs) and costs[0] == 1
    assert [item.cost for item in search.assignments[0]] == [0, 1]
    print(f"options given {'reversed' if reverse else 'in order'}: assignment costs {costs}")


def test_search_bound_is_reported(setting, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(place, "CONTACT_SEARCH", 2)
    with pytest.raises(layout.LayoutError, match="stopped at its bound of 2 states"):
        generate(setting, "nand4_1")

    # the command line names the bound too
    status = cli.main(["--library", str((CASES / "library.yaml").relative_to(ROOT)),
                       "--schematics", str(CASES.relative_to(ROOT)), "--out", str(tmp_path), "build", "nand4_1"])
    printed = capsys.readouterr().err
    assert status == 1 and "bound of 2 states" in printed
    print(f"nand4_1 with a bound of 2 states: {printed.strip()}")


def test_bound_reached_after_an_assignment_is_kept(setting, monkeypatch):
    # raise the bound one state at a time until the first assignment is found within it
    for limit in range(1, 200):
        monkeypatch.setattr(place, "CONTACT_SEARCH", limit)
        try:
            description = generate(setting, "nand3_1")
        except layout.LayoutError as error:
            assert f"bound of {limit} states" in str(error)
            continue
        break
    search = description["routing"]["contact_search"]
    assert search["bound_reached"] and search["states"] == limit and search["assignments"] >= 1
    assert "stopped at its bound" in cli.summary(description)
    print(f"nand3_1 with a bound of {limit} states: {cli.summary(description)}")


def test_lvt_finger_gets_lvtn_and_a_break(setting):
    _, shape, _ = setting
    description = generate(setting, "pass_1")
    lvtn = [tuple(s["rect"]) for s in description["shapes"] if s["layer"] == "lvtn"]
    lower = {finger["column"]: finger for finger in description["fingers"] if finger["row"] == "n"}
    passes = [finger for finger in lower.values() if finger["vt"] == "lvt"]
    assert [finger["device"] for finger in passes] == ["MPASS"] and len(lvtn) == 1

    # lvtn.4b around the lvt gate, and no standard gate under lvtn
    enclosure = shape.rules.nm("lvtn_gate_enclosure")
    half = shape.rules.nm("poly_width") // 2
    x = shape.gate_x(passes[0]["column"])
    bottom = shape.n_lvt_bottom
    gate = (x - half, bottom, x + half, bottom + passes[0]["width"])
    assert lvtn[0] == (gate[0] - enclosure, gate[1] - enclosure, gate[2] + enclosure, gate[3] + enclosure)
    for finger in lower.values():
        if finger["vt"] == "std":
            x = shape.gate_x(finger["column"])
            assert gap((x - half, shape.n_bottom, x + half, shape.n_bottom + finger["width"]), lvtn[0]) > 0

    # an empty gate column on each side that has a standard neighbour
    column = passes[0]["column"]
    assert column - 1 not in lower and column + 1 not in lower
    assert lvtn[0][1] >= shape.rules.nm("lvtn_space") // 2
    print(f"pass_1: lvtn {lvtn[0]} nm over MPASS in column {column}, n columns {sorted(lower)}")


def test_one_threshold_row_has_no_break(setting):
    description = generate(setting, "inv_4")
    for row in "np":
        columns = sorted(finger["column"] for finger in description["fingers"] if finger["row"] == row)
        assert columns == list(range(columns[0], columns[0] + len(columns)))
    assert not any(s["layer"] == "lvtn" for s in description["shapes"])
    print("inv_4: both rows contiguous, no lvtn")


def real_cell(name):
    table = rules.load(ROOT / "rules" / "sky130.yaml")
    shape = template.derive(table)
    spec = library.load(ROOT / "cells" / "library.yaml")[name]
    schematic = netlist.read(ROOT / "cells" / f"{name}.spice", spec, table, shape.wn_max, shape.wp_max,
                             search=[ROOT / "cells"], wn_lvt_max=shape.wn_lvt_max)
    return spec, schematic, shape


def fewest_trails(fingers) -> int:
    """Trails that cover a graph: half its odd nets, at least one, summed over its parts."""
    parts: list[set] = []
    degree: dict[str, int] = {}
    for finger in fingers:
        for net in (finger.drain, finger.source):
            degree[net] = degree.get(net, 0) + 1
        joined = [part for part in parts if {finger.drain, finger.source} & part]
        merged = {finger.drain, finger.source}.union(*joined)
        parts = [part for part in parts if part not in joined] + [merged]
    return sum(max(1, sum(degree[net] % 2 for net in part) // 2) for part in parts)


def test_gdi_and2_1_rows_take_the_fewest_trails_and_line_up_shared_gates():
    spec, schematic, shape = real_cell("gdi_and2_1")
    fingers = place.fold_all(schematic, shape)

    # fewest trails per row and threshold type
    counts = {}
    for row in "np":
        for vt in ("std", "lvt"):
            group = [finger for finger in fingers if finger.row == row and finger.vt == vt]
            if group:
                counts[(row, vt)] = (len(euler.trails(group)), fewest_trails(group))
    print(f"gdi_and2_1: trails against the fewest, per row and type: {counts}")
    assert all(found == fewest for found, fewest in counts.values())
    assert counts == {("n", "std"): (1, 1), ("n", "lvt"): (1, 1), ("p", "std"): (1, 1)}

    # every gate net of both rows stands in one column
    strips, _ = euler.order(fingers)
    columns: dict[str, set] = {}
    for strip in strips:
        for index, finger in enumerate(strip.fingers):
            columns.setdefault(finger.gate, set()).add(strip.column(index))
    shared = {finger.gate for finger in fingers if finger.row == "n"} & {finger.gate for finger in fingers
                                                                         if finger.row == "p"}
    print(f"gdi_and2_1: gate columns {columns}, shared gates {sorted(shared)}")
    assert shared == {"A", "B", "Y"}
    assert all(len(columns[gate]) == 1 for gate in shared)


def test_gdi_and2_1_lvt_pass_device_stands_apart():
    spec, schematic, shape = real_cell("gdi_and2_1")
    description = layout.build(spec, schematic, shape)
    lower = {finger["column"]: finger for finger in description["fingers"] if finger["row"] == "n"}
    passes = [column for column, finger in lower.items() if finger["vt"] == "lvt"]
    print(f"gdi_and2_1: n row {[(column, lower[column]['vt']) for column in sorted(lower)]}")
    assert [lower[column]["device"] for column in passes] == ["XG.MN"]
    assert passes[0] - 1 not in lower and passes[0] + 1 not in lower


def test_spread_takes_several_gaps():
    strip = euler.Strip("n", "std", 1, [euler.Finger(f"M{index}", f"M{index}", "n", "std", "A", "x", "y", 420)
                                        for index in range(5)], ["x", "y", "x", "y", "x", "y"])
    (moved,) = place.spread([strip], (1, 3))
    assert moved.columns == [1, 3, 4, 6, 7]
    assert [place.own_column(column, (1, 3)) for column in moved.columns] == [1, 2, 3, 4, 5]
    for empty in (2, 5):
        with pytest.raises(place.PlaceError, match=f"column {empty} is an inserted empty column"):
            place.own_column(empty, (1, 3))
    print(f"five gates with empty columns after gates 1 and 3 stand in columns {moved.columns}")


def test_boundaries_skip_columns_already_added():
    # inside the stuck run (gates 4 and 5) first, then beside it on either side, then further out;
    # never after a gate that already has an empty column
    assert layout.boundaries(8, (), (4, 5))[:5] == [4, 3, 5, 2, 6]
    assert layout.boundaries(8, (4,), (4, 5))[:4] == [3, 5, 2, 6]
    assert layout.boundaries(8, (), (6,))[:3] == [5, 6, 4]
    # with no stuck run, from the middle
    assert layout.boundaries(8, (), None)[:3] == [4, 3, 5]
    print("one more column goes nearest the stuck run, or the middle, and not where one already went")


def test_alike_contacts_merge_into_one_state(setting, monkeypatch):
    _, shape, _ = setting
    # thirty contacts of a long run, none near the other runs, leave the same state for the rest
    far = [option(index % 3, "P", (5000 + 400 * index, 0, 5170 + 400 * index, 170)) for index in range(30)]
    runs = [("P", (1,), far), ("Q", (2,), [option(0, "Q"), option(1, "Q")]), ("R", (3,), [option(0, "R")])]
    monkeypatch.setattr(place, "contact_options", lambda template, placement: runs)
    monkeypatch.setattr(place, "crossing_columns", lambda placement: {})
    search = place.assign(shape, None)
    costs = [sum(item.cost for item in found) for found in search.assignments]
    print(f"30 x 2 x 1 options: {search.expansions} states expanded, {len(search.assignments)} assignments, "
          f"costs {costs}")
    # the start, then KEPT_PER_STATE expansions of each later state, whose cheapest choices are kept
    assert search.expansions == 1 + 2 * place.KEPT_PER_STATE
    assert costs == [0] * place.KEPT_PER_STATE
