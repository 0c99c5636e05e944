"""Cell generation end to end."""

from types import SimpleNamespace

import pytest

from epilay.generator import check, gds, layout, place, template, wells
from epilay import library, netlist, rules
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture(scope="module")
def setting():
    table = rules.load(ROOT / "rules" / "sky130.yaml")
    return table, template.derive(table), library.load(ROOT / "cells" / "library.yaml")


def generate(setting, name, source):
    table, shape, cells = setting
    schematic = netlist.read(source, cells[name], table, shape.wn_max, shape.wp_max)
    return layout.build(cells[name], schematic, shape)


def test_inv_1_builds_the_same_twice(setting):
    first = generate(setting, "inv_1", ROOT / "cells" / "inv_1.spice")
    second = generate(setting, "inv_1", ROOT / "cells" / "inv_1.spice")
    assert first == second
    print(f"inv_1: {first['template']['sites']} sites, identical on a second build")


def test_folded_inverter_aligns_every_gate(setting, tmp_path):
    description = generate(setting, "inv_4", CASES / "inv_4.spice")
    widths = {row: sorted(f["width"] for f in description["fingers"] if f["row"] == row) for row in "np"}
    assert widths == {"n": [650] * 4, "p": [1000] * 4}
    columns = {row: sorted(f["column"] for f in description["fingers"] if f["row"] == row) for row in "np"}
    assert columns["n"] == columns["p"] == [1, 2, 3, 4]

    # one strap and one contact serve the four gates of A
    assert [contact["gates"] for contact in description["poly_contacts"]] == [[1, 2, 3, 4]]
    print(f"inv_4: 4 + 4 fingers in {description['columns']} aligned columns, one poly contact")

    # the template check holds it too
    table = setting[0]
    layout.write_json(description, tmp_path / "inv_4.json")
    gds.write(description, tmp_path / "inv_4.gds")
    assert check.check(tmp_path / "inv_4.json", tmp_path / "inv_4.gds", table) == []
    print("inv_4: template check passes")


def test_two_stage_buffer_joins_its_inner_net(setting, tmp_path):
    description = generate(setting, "buf_2", CASES / "buf_2.spice")
    gates = {f["gate"] for f in description["fingers"]}
    assert gates == {"A", "N"}
    nets = {shape.get("net") for shape in description["shapes"] if shape["layer"] == "li1"}
    assert {"A", "N", "X", "VGND", "VPWR"} <= nets
    table = setting[0]
    layout.write_json(description, tmp_path / "buf_2.json")
    gds.write(description, tmp_path / "buf_2.gds")
    assert check.check(tmp_path / "buf_2.json", tmp_path / "buf_2.gds", table) == []
    print(f"buf_2: {description['template']['sites']} sites, met1 tracks {description['routing']['met1_tracks']}")


def test_failed_build_leaves_no_view(tmp_path, monkeypatch):
    from epilay import cli

    # a project copy whose inv_1 schematic is garbled after a good build
    project = tmp_path / "project"
    (project / "cells").mkdir(parents=True)
    (project / "rules").mkdir()
    for name in ("library.yaml", "inv_1.spice", "tap_1.spice"):
        (project / "cells" / name).write_text((ROOT / "cells" / name).read_text())
    (project / "rules" / "sky130.yaml").write_text((ROOT / "rules" / "sky130.yaml").read_text())
    monkeypatch.setattr(cli, "ROOT", project)
    assert cli.main(["build", "inv_1"]) == 0
    assert (project / "build" / "layout" / "inv_1.json").exists()

    (project / "cells" / "inv_1.spice").write_text("* inv_1\n.subckt inv_1 A VGND VNB VPB VPWR Y\nXMN Y A\n.ends inv_1\n")
    assert cli.main(["build", "inv_1"]) == 1
    left = [path.name for path in (project / "build").rglob("inv_1*")]
    assert left == []
    print("a failed build removes inv_1's old views and writes none")


# The work two fixed cells take, by count, as the build prints it. Nothing is timed; a change that
# multiplies the work shows here. A change that moves these counts is judged by the sizes and the
# sign-off of the layout cases (make cases) before the figures here are set again.
WORK = {
    "gdi_and2_1": (["--out"], "7 sites, 8 fingers, order 4 of 4 kept, contact search 10 states, 18 contact and "
                   "pin choice(s) (0 refused by the quick test), 39 router pass(es), 55 rip-up(s), 582 path searches"),
    "buf_1_2_4_12": (["--library", "tests/cases/layout/library.yaml", "--schematics", "tests/cases/layout", "--out"],
                     "20 sites, 36 fingers, contact search 429 states, 5 contact and pin choice(s) "
                     "(0 refused by the quick test), 5 router pass(es), 0 rip-up(s), 370 path searches"),
}


@pytest.mark.parametrize("name", sorted(WORK))
def test_work_counts_of_two_cells(name, tmp_path, capsys):
    from epilay import cli

    options, expected = WORK[name]
    assert cli.main(options + [str(tmp_path), "build", name]) == 0
    printed = capsys.readouterr().out.strip()
    counts = printed.removeprefix(f"epilay: {name}: ").rsplit(", ", 1)[0]
    print(f"{name}: {counts}")
    assert counts == expected


@pytest.mark.parametrize("per_finger, builds", [(1, False), (2, True)])
def test_build_search_bound(monkeypatch, tmp_path, capsys, per_finger, builds):
    from epilay import cli

    # inv_1 has two fingers and routes at its first contact and pin choice; its first placement
    # may use a quarter of the build's bound, which is looked at before each choice, so a bound of
    # two searches leaves it none and four leave it one
    monkeypatch.setattr(layout, "BUILD_SEARCHES_LEAST", 0)
    monkeypatch.setattr(layout, "SEARCHES_PER_FINGER", per_finger)
    status = cli.main(["--out", str(tmp_path), "build", "inv_1"])
    printed = capsys.readouterr()
    print(f"inv_1 with {per_finger} path search(es) a finger: exit {status}, "
          f"{(printed.err or printed.out).strip()[:200]}")
    assert status == (0 if builds else 1)
    if not builds:
        assert "used up its share of 0 router path searches" in printed.err
        assert not any(tmp_path.rglob("inv_1*"))


@pytest.mark.parametrize("fingers, bound", [(8, 4000), (9, 4050), (28, 12600), (53, 23850)])
def test_search_bound_scales_with_the_fingers(fingers, bound):
    assert layout.search_bound(fingers) == bound
    print(f"{fingers} fingers: a bound of {layout.search_bound(fingers)} router path searches")


def first_placement(setting, name):
    from epilay.generator import place

    table, shape, _ = setting
    cells = library.load(CASES / "library.yaml")
    schematic = netlist.read(CASES / f"{name}.spice", cells[name], table, shape.wn_max, shape.wp_max)
    ordered = place.orders(schematic, shape, tuple(wells.RAILS), 1)[0]
    spec = cells[name]
    placement = place.place_rows(name, spec.cls, schematic, shape, list(spec.port_names), ordered=ordered)
    return spec, shape, placement, [port.name for port in spec.ports if port.use == "signal"]


def searches_before_the_first_route(spec, shape, placement, signals):
    """Router path searches that a placement's failed contact and pin choices take before the first
    choice that routes."""
    from epilay.generator import route

    effort, before = layout.Effort(), []
    real = route.route

    def counted(*arguments, **options):
        start = effort.searches
        routed = real(*arguments, **options)
        before.append(start)
        return routed

    route.route = counted
    try:
        layout.attempt(spec, shape, placement, signals, effort, 10 ** 6)
    finally:
        route.route = real
    return before[0]


def test_placement_bound_is_looked_at_before_each_choice(setting):
    # maj3_1's best order, ungrown, routes only after some contact and pin choices fail
    spec, shape, placement, signals = first_placement(setting, "maj3_1")
    needed = searches_before_the_first_route(spec, shape, placement, signals)
    assert needed > 0

    # with the searches of the failed choices as its bound it stops, naming the nets that clashed
    short = layout.attempt(spec, shape, placement, signals, layout.Effort(), needed)
    assert short.routed is None and short.exhausted
    assert f"used up its bound of {needed} router path searches" in short.failure
    assert "still come too close" in short.failure
    # one search more lets the next choice run, and it routes
    enough = layout.attempt(spec, shape, placement, signals, layout.Effort(), needed + 1)
    assert enough.routed is not None
    print(f"maj3_1: {needed} searches stop it ({short.failure[:120]}), {needed + 1} route it")


@pytest.mark.parametrize("thick", [2, 5])
def test_growth_goes_where_the_clashes_were(thick):
    # two contact columns with unequal clashes, in both places: the thicker one is widened first
    thin = 7 - thick
    order = layout.congested(8, (), {thick: 9, thin: 3})
    assert order[:2] == [thick, thin]
    # with a column already added after gate 3, contact column 6 lies right of the order's gate 5
    assert layout.congested(8, (3,), {6: 4})[0] == 5
    # no clashes at all: from the middle
    assert layout.congested(8, (), {})[0] == 4
    print(f"clashes at columns {thick} (9) and {thin} (3): grown after gate {order[0]} first")


@pytest.mark.parametrize("fewer", [0, 1])
def test_growth_keeps_the_placement_with_fewer_clashes(fewer):
    from epilay.generator import place

    def tried(clashes):
        attempt = layout.Attempt(placement=None, effort=layout.Effort(), clashes=clashes)
        attempt.search = place.Search([["an assignment"]], 1, False, None)
        return attempt

    pair = [tried(12), tried(12)]
    pair[fewer].clashes = 4
    best = max(pair, key=layout.progress)
    assert best is pair[fewer]
    # contacts that route at all beat a contact search that found none
    stuck = layout.Attempt(placement=None, effort=layout.Effort())
    stuck.search = place.Search([], 10, False, None)
    assert layout.progress(pair[1 - fewer]) > layout.progress(stuck)
    print(f"of 4 and 12 clashes (the 4 listed {'second' if fewer else 'first'}), the 4 is kept")


@pytest.mark.parametrize("narrow_first", [True, False])
def test_the_order_with_fewer_sites_is_kept(monkeypatch, narrow_first):
    from epilay.generator import place

    # nand3_1 routes from an order of three columns and from one of four; either listed first
    table = rules.load(ROOT / "rules" / "sky130.yaml")
    shape = template.derive(table)
    cells = library.load(CASES / "library.yaml")
    schematic = netlist.read(CASES / "nand3_1.spice", cells["nand3_1"], table, shape.wn_max, shape.wp_max)
    found = place.orders(schematic, shape, tuple(wells.RAILS), 4)
    narrow = next(ordered for ordered in found if ordered[1] == 3)
    wide = next(ordered for ordered in found if ordered[1] == 4)
    listed = [narrow, wide] if narrow_first else [wide, narrow]
    monkeypatch.setattr(place, "ranked_orders", lambda *arguments, **options: [
        ((index,), ordered) for index, ordered in enumerate(listed)])
    description = layout.build(cells["nand3_1"], schematic, shape)
    search = description["routing"]["contact_search"]
    print(f"nand3_1 with the {'narrow' if narrow_first else 'wide'} order first: "
          f"{description['template']['sites']} sites, order {search['order']} of {search['orders']} kept")
    assert description["template"]["sites"] == 4
    assert search["order"] == (1 if narrow_first else 2)


def test_scaled_bound_just_inside_builds_and_just_past_fails_with_the_nets(setting, monkeypatch, capsys, tmp_path):
    from epilay import cli

    # maj3_1's best order routes only after some contact and pin choices fail; with that order
    # alone and its first placement allowed the whole bound, the bound's share per finger decides
    spec, shape, placement, signals = first_placement(setting, "maj3_1")
    needed = searches_before_the_first_route(spec, shape, placement, signals)
    fingers = len([finger for strip in placement.strips for finger in strip.fingers])

    monkeypatch.setattr(layout, "BUILD_SEARCHES_LEAST", 0)
    monkeypatch.setattr(layout, "ORDER_TRIES", 1)
    monkeypatch.setattr(layout, "FIRST_SHARE", 1)
    past, inside = needed // fingers, -(-(needed + 1) // fingers)
    for per_finger, builds in ((past, False), (inside, True)):
        monkeypatch.setattr(layout, "SEARCHES_PER_FINGER", per_finger)
        status = cli.main(["--library", "tests/cases/layout/library.yaml", "--schematics", "tests/cases/layout",
                           "--out", str(tmp_path), "build", "maj3_1"])
        printed = capsys.readouterr()
        print(f"maj3_1, {fingers} fingers, {per_finger} searches a finger (bound {per_finger * fingers}, "
              f"{needed} before the choice that routes): exit {status}, {(printed.err or printed.out).strip()[:160]}")
        assert status == (0 if builds else 1)
        if not builds:
            assert f"used up its bound of {per_finger * fingers} router path searches (nets " in printed.err
            assert "still come too close" in printed.err


def test_three_fingers_beside_an_unfolded_device_keep_gate_columns_aligned(setting):
    table, shape, _ = setting
    cells = library.load(CASES / "library.yaml")
    schematic = netlist.read(CASES / "nand2_fold_1.spice", cells["nand2_fold_1"], table, shape.wn_max, shape.wp_max)
    description = layout.build(cells["nand2_fold_1"], schematic, shape)
    fingers = description["fingers"]

    # A folds into three fingers in each row, B stays whole
    widths = {(row, gate): sorted(f["width"] for f in fingers if f["row"] == row and f["gate"] == gate)
              for row in "np" for gate in "AB"}
    print(f"nand2_fold_1 finger widths: {widths}")
    assert widths == {("n", "A"): [650] * 3, ("n", "B"): [650], ("p", "A"): [1000] * 3, ("p", "B"): [1000]}

    # every gate column holds one gate net in both rows
    columns = {}
    for finger in fingers:
        columns.setdefault(finger["column"], {})[finger["row"]] = finger["gate"]
    print(f"nand2_fold_1 gate columns: {dict(sorted(columns.items()))}")
    assert all(len(rows) == 2 and rows["n"] == rows["p"] for rows in columns.values())
    assert sorted(rows["n"] for rows in columns.values()) == ["A", "A", "A", "B"]


# growth of a placement whose contact search is stuck

def stuck(gaps: tuple[int, ...], run: tuple[int, ...]) -> layout.Attempt:
    """An attempt whose contact search found no assignment, stuck at a run of spread gate columns."""
    return layout.Attempt(SimpleNamespace(gaps=gaps), layout.Effort(), place.Search([], 12, False, run),
                          failure="no poly contact assignment exists")


def routed(gaps: tuple[int, ...]) -> layout.Attempt:
    return layout.Attempt(SimpleNamespace(gaps=gaps), layout.Effort(), routed=SimpleNamespace())


def grow_with(outcomes, first: layout.Attempt):
    """Grow a 10-column order; each placement's attempt comes from outcomes by its gaps."""
    calls = []

    def placed(gaps):
        calls.append(gaps)
        return outcomes(gaps)

    result, grown = layout.grow(SimpleNamespace(name="stuck_1"), ([], 10), first, placed,
                                lambda tried: layout.LayoutError("exhausted"))
    return result, [entry["after_gate"] for entry in grown], calls


def test_stuck_run_grows_inside_the_run_first():
    result, grown, calls = grow_with(lambda gaps: routed(gaps) if gaps == (6,) else stuck(gaps, (1, 2)),
                                     stuck((), (6, 7)))
    print(f"stuck at gate columns 6 and 7: placements tried with gaps {calls}")
    assert calls[0] == (6,) and grown == [6] and result.routed is not None


def test_second_growth_reads_the_stuck_run_in_the_order_numbering():
    # the first column goes after gate 3 and moves the run to spread columns 8 and 9, which are the
    # order's gates 7 and 8, so the second column goes after gate 7
    def outcomes(gaps):
        if gaps == (3, 7):
            return routed(gaps)
        if gaps == (3,):
            return stuck(gaps, (8, 9))
        return stuck(gaps, (1, 2))

    result, grown, calls = grow_with(outcomes, stuck((), (3, 4)))
    second = [gaps for gaps in calls if len(gaps) == 2]
    print(f"placements of the second round, in order: {second}")
    assert second[0] == (3, 7) and grown == [3, 7] and result.routed is not None


def test_later_stuck_run_counts_as_progress_in_both_orders():
    early, late = stuck((4,), (2, 3)), stuck((4,), (8, 9))
    assert layout.progress(late) > layout.progress(early)
    assert max([early, late], key=layout.progress) is late
    assert max([late, early], key=layout.progress) is late


def test_stuck_growth_stops_at_its_room():
    # the order's gates 5 and 6 stay stuck wherever the columns go
    def outcomes(gaps):
        return stuck(gaps, tuple(gate + sum(1 for gap in gaps if gate > gap) for gate in (5, 6)))

    with pytest.raises(layout.LayoutError, match="3 more column"):
        grow_with(outcomes, stuck((), (5, 6)))
