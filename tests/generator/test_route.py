"""Grid router."""


import pytest

from epilay import cli, rules
from epilay.generator import route, template
from epilay.generator.geometry import gap, rect
from epilay.paths import ROOT



def shape():
    return template.derive(rules.load(ROOT / "rules" / "sky130.yaml"))


def pad(net, column, track, grid):
    x, y = grid.x(column), grid.y(track)
    return rect("li1", x - 85, y - 85, x + 85, y + 85, net)


def test_two_pads_join_on_li1():
    tpl = shape()
    grid = route.Grid(tpl, 3, {})
    fixed = [pad("N", 0, 3, grid), pad("N", 3, 3, grid)]
    routed = route.route(tpl, 3, fixed, ["N"], {"N": (0, 3)}, {})
    layers = {s.layer for s in routed.shapes}
    assert layers == {"li1"}
    assert routed.pins["N"] == (grid.x(0), tpl.track_y(3))
    assert (routed.work.passes, routed.work.ripups) == (1, 0)
    print(f"two pads joined on li1 in {routed.work.passes} pass, pin at {routed.pins['N']}")


def test_walled_net_is_reported_by_name():
    tpl = shape()
    grid = route.Grid(tpl, 4, {})
    fixed = [pad("N", 0, 4, grid), pad("N", 4, 4, grid)]
    # a wall of another net across every track on both layers in column 2
    x = grid.x(2)
    fixed += [rect("li1", x - 85, 0, x + 85, 3330, "WALL"), rect("met1", x - 115, 300, x + 115, 3030, "WALL")]
    with pytest.raises(route.RouteError, match="net N cannot be joined, even alone") as caught:
        route.route(tpl, 4, fixed, ["N", "WALL"], {}, {})

    # the quick test stops it before any pass, after one search per net at most
    work = caught.value.work
    assert work.passes == 0 and work.searches <= 2
    print(f"a walled net fails with its name after {work.searches} searches and no pass")


def walled(grid):
    """N at both ends of track 4, with an li1 wall of another net up column 2."""
    x = grid.x(2)
    return [pad("N", 0, 4, grid), pad("N", 4, 4, grid), rect("li1", x - 85, 0, x + 85, 3330, "WALL")]


def test_blocked_li1_goes_over_met1():
    tpl = shape()
    grid = route.Grid(tpl, 4, {})
    fixed = walled(grid)
    routed = route.route(tpl, 4, fixed, ["N", "WALL"], {}, {})
    assert any(s.layer == "met1" and s.net == "N" for s in routed.shapes)
    assert any(s.layer == "mcon" and s.net == "N" for s in routed.shapes)
    print(f"li1 wall crossed on met1 tracks {routed.met1_tracks}")


def test_rail_net_drops_to_its_rail():
    tpl = shape()
    grid = route.Grid(tpl, 1, {"VGND": "bottom"})
    fixed = [pad("VGND", 0, 1, grid)]
    routed = route.route(tpl, 1, fixed, ["VGND"], {}, {"VGND": "bottom"})
    contacts = [s for s in routed.shapes if s.layer == "mcon"]
    assert contacts and all(s.y0 == -85 and s.y1 == 85 for s in contacts)
    print("a VGND pad drops to a contact on the rail")


def test_met1_keeps_clear_of_an_access_pad():
    tpl = shape()
    grid = route.Grid(tpl, 4, {})
    fixed = walled(grid)

    # without a pin, N crosses the wall on met1 along track 4; a pin of P at (2, 4) closes that way
    free = route.route(tpl, 4, fixed, ["N", "WALL"], {}, {})
    keepout = route.access_pad(grid, (2, 4), "P")
    routed = route.route(tpl, 4, fixed + [pad("P", 2, 4, grid)], ["N", "WALL", "P"], {"P": (2, 4)}, {}, [keepout])
    near = [s for s in routed.shapes if s.layer == "met1" and s.net != "P" and gap(s, keepout) < 140]
    assert any(s.layer == "met1" and gap(s, keepout) < 140 for s in free.shapes)
    assert near == []
    print(f"met1 of N keeps m1.2 from P's access pad: tracks {routed.met1_tracks} instead of {free.met1_tracks}")


def test_a_shape_inside_its_own_net_is_clear():
    tpl = shape()
    grid = route.Grid(tpl, 2, {})
    # a bridge that covers the node, and a pad of the same net 70 nm beside the node
    bridge = rect("li1", grid.x(0) - 85, 1210, grid.x(0) + 325, 1380, "N")
    beside = rect("li1", grid.x(0) + 155, 1130, grid.x(0) + 325, 1460, "N")
    board = route.Board(grid, [bridge, beside])
    assert board.clear(grid.edge_shapes(("li1", 0, 3), ("met1", 0, 3), "via", "N"))
    print("a via on a bridge of its own net is clear")


def test_pins_of_two_nets_keep_their_pads_apart():
    tpl = shape()
    grid = route.Grid(tpl, 1, {})
    # two nets whose only crossings are on neighbouring tracks of one column
    fixed = [pad("P", 0, 3, grid), pad("Q", 0, 4, grid)]
    with pytest.raises(route.RouteError, match="pin Q has no track crossing"):
        route.pin_sets(grid, fixed, ["P", "Q"], set())
    print("two pins on neighbouring tracks of one column are refused")


def crossing(grid):
    """N runs along track 4 and M up column 2, so that their straight paths cross."""
    return [pad("N", 0, 4, grid), pad("N", 4, 4, grid), pad("M", 2, 1, grid), pad("M", 2, 7, grid)]


def no_clear_path_for(monkeypatch, name=None):
    """The net, or every net, finds no path clear of the others, as in a crowded cell, and must
    meet them."""
    real = route.connect

    def connect(grid, board, net, tree, targets, history=None, present=0):
        if name in (None, net) and not present and any(other != net for other in board.wires):
            return None
        return real(grid, board, net, tree, targets, history, present)

    monkeypatch.setattr(route, "connect", connect)


def test_crossing_nets_take_a_second_pass(monkeypatch):
    # meeting costs less than a detour over met1 in the first pass, so N crosses M there
    no_clear_path_for(monkeypatch, "N")
    monkeypatch.setattr(route, "PRESENT_STEP", 1000)
    tpl = shape()
    grid = route.Grid(tpl, 4, {})
    routed = route.route(tpl, 4, crossing(grid), ["M", "N"], {}, {})
    work = routed.work
    print(f"two crossing nets: {work.passes} passes, {work.ripups} rip-ups, {work.searches} searches, "
          f"met1 tracks {routed.met1_tracks}")

    # N goes over on met1 in a later pass, clear of M
    assert routed.met1_tracks
    assert work.passes >= 2 and work.ripups >= 2
    board = route.Board(grid, crossing(grid))
    for net in ("M", "N"):
        assert board.clear([shape for shape in routed.shapes if shape.net == net])


def test_pass_bound_names_the_nets(monkeypatch):
    no_clear_path_for(monkeypatch, "N")
    monkeypatch.setattr(route, "PRESENT_STEP", 1)
    monkeypatch.setattr(route, "ROUTER_PASSES", 1)
    tpl = shape()
    grid = route.Grid(tpl, 4, {})
    with pytest.raises(route.RouteError, match="nets M, N still come too close after 1 router passes") as caught:
        route.route(tpl, 4, crossing(grid), ["M", "N"], {}, {})
    assert caught.value.work.passes == 1
    print(f"crossing nets with one pass allowed: {caught.value}")


def stale_views(folder, name="gdi_and2_1"):
    """Stale views of a cell where the build writes, to be removed by a failed build."""
    stale = [folder / "layout" / f"{name}.json", folder / "gds" / f"{name}.gds", folder / "lef" / f"{name}.lef"]
    for path in stale:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")
    return stale


def test_unroutable_net_fails_the_build_and_leaves_no_view(monkeypatch, tmp_path, capsys):
    stale = stale_views(tmp_path)

    # Y can never be joined
    real_connect = route.connect

    def connect(grid, board, net, *rest):
        return None if net == "Y" else real_connect(grid, board, net, *rest)

    monkeypatch.setattr(route, "connect", connect)
    status = cli.main(["--out", str(tmp_path), "build", "gdi_and2_1"])
    error = capsys.readouterr().err
    print(f"gdi_and2_1 with Y unroutable: exit {status}, {error.strip()[:160]}")
    assert status == 1
    assert "gdi_and2_1: FAILED" in error and "net Y" in error
    assert not any(path.exists() for path in stale)


def test_pass_bound_fails_the_build_and_leaves_no_view(monkeypatch, tmp_path, capsys):
    # no net finds a path clear of the others, meeting is all but free, and there is no second
    # pass; the layout case xor2_1 has nets that then meet in every placement tried
    stale = stale_views(tmp_path, "xor2_1")
    no_clear_path_for(monkeypatch)
    monkeypatch.setattr(route, "PRESENT_STEP", 1)
    monkeypatch.setattr(route, "ROUTER_PASSES", 1)
    status = cli.main(["--library", "tests/cases/layout/library.yaml", "--schematics", "tests/cases/layout",
                       "--out", str(tmp_path), "build", "xor2_1"])
    error = capsys.readouterr().err
    print(f"xor2_1 with one pass and nets free to meet: exit {status}, {error.strip()[:240]}")
    assert status == 1
    assert "still come too close after 1 router passes" in error
    assert not any(path.exists() for path in stale)


@pytest.mark.parametrize("stalled, routes", [(4, False), (5, True)])
def test_stalled_passes_end_the_run(monkeypatch, stalled, routes):
    # with meeting cheap at first, the crossing nets meet at the same count of steps for four passes
    # after the first and part in the sixth
    no_clear_path_for(monkeypatch, "N")
    monkeypatch.setattr(route, "PRESENT_STEP", 100)
    monkeypatch.setattr(route, "STALLED_PASSES", stalled)
    tpl = shape()
    grid = route.Grid(tpl, 4, {})
    if routes:
        routed = route.route(tpl, 4, crossing(grid), ["M", "N"], {}, {})
        assert routed.work.passes == 6
        print(f"{stalled} stalled passes allowed: routed in {routed.work.passes} passes")
        return
    with pytest.raises(route.RouteError, match=f"after 5 router passes, the last {stalled} without fewer") as caught:
        route.route(tpl, 4, crossing(grid), ["M", "N"], {}, {})
    print(f"{stalled} stalled passes allowed: {caught.value}")
