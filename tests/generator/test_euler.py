"""Euler ordering tests."""

import pytest

from epilay.generator import euler
from epilay.generator.euler import EulerError, Finger, Strip, order, trails


def finger(name, row, gate, drain, source, vt="std"):
    return Finger(name, name, row, vt, gate, drain, source, 420)


def check_trail(trail):
    for item, left, right in trail:
        assert {left, right} == {item.drain, item.source}
    for (_, _, right), (_, left, _) in zip(trail, trail[1:]):
        assert right == left


def columns_of(strips):
    used = {}
    for strip in strips:
        for offset, item in enumerate(strip.fingers):
            key = (strip.row, strip.column(offset))
            assert key not in used, f"two fingers in {key}"
            used[key] = item
    return used


def fewest_trails(fingers):
    """The best order of the fewest strips: the rank may put an order with a further break first,
    and the layout keeps whichever takes fewer sites, so each count of strips leads with its best."""
    found = euler.orders(fingers, (), euler.EXTRA_TRAILS + 1)
    least = min(len(strips) for strips, _ in found)
    return next((strips, columns) for strips, columns in found if len(strips) == least)


def check_layout(fingers, strips, columns):
    # every finger once, in its own row and type
    placed = [item for strip in strips for item in strip.fingers]
    assert sorted(item.name for item in placed) == sorted(item.name for item in fingers)
    for strip in strips:
        assert isinstance(strip, Strip)
        assert len(strip.nets) == len(strip.fingers) + 1
        assert all(item.row == strip.row and item.vt == strip.vt for item in strip.fingers)
        check_trail([(item, strip.nets[index], strip.nets[index + 1]) for index, item in enumerate(strip.fingers)])

    # one empty column between strips of a row
    for row in ("n", "p"):
        ordered = sorted((strip for strip in strips if strip.row == row), key=lambda strip: strip.start)
        for left, right in zip(ordered, ordered[1:]):
            assert right.start >= left.column(len(left.fingers) - 1) + 2

    # inside a strip, fingers go left to right with at most one empty column between them
    for strip in strips:
        steps = [strip.column(index + 1) - strip.column(index) for index in range(len(strip.fingers) - 1)]
        assert all(step in (1, 2) for step in steps), f"strip columns {strip.columns}"

    # one gate net per column
    used = columns_of(strips)
    assert min(column for _, column in used) == 1
    assert max(column for _, column in used) == columns
    for column in range(1, columns + 1):
        gates = {used[(row, column)].gate for row in ("n", "p") if (row, column) in used}
        assert len(gates) <= 1, f"column {column} holds gates {gates}"


def aligned(strips):
    used = columns_of(strips)
    return sum(1 for row, column in used if row == "n" and ("p", column) in used)


def test_two_trails():
    print("euler: a row with four odd nets gives two trails that cover every finger once")
    fingers = [
        finger("MA", "n", "A", "VGND", "n1"),
        finger("MB", "n", "B", "n1", "n2"),
        finger("MC", "n", "C", "n2", "Y"),
        finger("MD", "n", "D", "n1", "Z"),
    ]
    result = trails(fingers)
    assert len(result) == 2
    assert sorted(item.name for trail in result for item, _, _ in trail) == ["MA", "MB", "MC", "MD"]
    for trail in result:
        check_trail(trail)


def test_circuit():
    print("euler: an Euler circuit gives one closed trail")
    fingers = [
        finger("MPA", "p", "A", "Y", "VPWR"),
        finger("MPB", "p", "B", "VPWR", "Y"),
        finger("MPC", "p", "C", "Y", "x"),
        finger("MPD", "p", "D", "x", "Y"),
    ]
    (trail,) = trails(fingers)
    check_trail(trail)
    assert len(trail) == 4
    assert trail[0][1] == trail[-1][2]


def test_trail_order():
    print("euler: the short trail goes to the side the other row needs, whatever the input order")
    short = [finger("MND", "n", "D", "m1", "m2")]
    long = [
        finger("MNA", "n", "A", "VGND", "n1"),
        finger("MNB", "n", "B", "n1", "n2"),
        finger("MNC", "n", "C", "n2", "Y"),
    ]
    for gates in (("D", "A", "B", "C"), ("A", "B", "C", "D")):
        nets = ["VPWR", "p1", "p2", "p3", "Y"]
        upper = [finger(f"MP{gate}", "p", gate, nets[index], nets[index + 1]) for index, gate in enumerate(gates)]
        results = []
        for lower in (long + short, short + long):
            strips, columns = fewest_trails(upper + lower)
            check_layout(upper + lower, strips, columns)
            used = columns_of(strips)
            place = {(row, item.gate): column for (row, column), item in used.items()}
            short_left = place[("n", "D")] < place[("n", "A")]
            assert short_left == (place[("p", "D")] < place[("p", "A")])
            results.append((columns, aligned(strips)))
        # D lines up too: the pMOS strip runs on across the empty column of the nMOS break
        assert results[0] == results[1] == (5, 4)


def test_inv_1():
    print("euler: inv_1 gives one column with Y on the same side of both rows")
    fingers = [finger("MN", "n", "A", "Y", "VGND"), finger("MP", "p", "A", "Y", "VPWR")]
    strips, columns = order(fingers)
    check_layout(fingers, strips, columns)
    assert columns == 1
    lower, upper = strips
    assert (lower.row, lower.start, upper.row, upper.start) == ("n", 1, "p", 1)
    assert lower.nets.index("Y") == upper.nets.index("Y")


def test_nand2():
    print("euler: a NAND2 gives one strip per row, both gates aligned, in two columns")
    fingers = [
        finger("MNA", "n", "A", "Y", "x"),
        finger("MNB", "n", "B", "x", "VGND"),
        finger("MPA", "p", "A", "Y", "VPWR"),
        finger("MPB", "p", "B", "VPWR", "Y"),
    ]
    strips, columns = order(fingers)
    check_layout(fingers, strips, columns)
    assert columns == 2
    assert [strip.row for strip in strips] == ["n", "p"]
    assert aligned(strips) == 2


def test_nand6():
    print("euler: a NAND6 aligns all six gates, which needs parallel fingers in the series order")
    nets = ["Y", "x1", "x2", "x3", "x4", "x5", "VGND"]
    gates = ["A", "B", "C", "D", "E", "F"]
    fingers = [finger(f"MN{gate}", "n", gate, nets[index], nets[index + 1]) for index, gate in enumerate(gates)]
    fingers += [finger(f"MP{gate}", "p", gate, "Y", "VPWR") for gate in reversed(gates)]
    strips, columns = fewest_trails(fingers)
    check_layout(fingers, strips, columns)
    assert (columns, aligned(strips)) == (6, 6)


def test_mixed_threshold():
    print("euler: std and lvt fingers of one row take separate strips with an empty column between")
    fingers = [
        finger("MN1", "n", "A", "Y", "VGND"),
        finger("MN2", "n", "B", "Z", "VGND"),
        finger("MN3", "n", "C", "Y", "W", vt="lvt"),
        finger("MP1", "p", "A", "Y", "VPWR"),
        finger("MP2", "p", "B", "Z", "VPWR"),
        finger("MP3", "p", "C", "W", "VPWR"),
    ]
    strips, columns = order(fingers)
    check_layout(fingers, strips, columns)
    lower = [strip for strip in strips if strip.row == "n"]
    assert sorted(strip.vt for strip in lower) == ["lvt", "std"]
    assert {item.name for strip in lower if strip.vt == "lvt" for item in strip.fingers} == {"MN3"}


def test_mux_columns():
    print("euler: a restored nMOS mux keeps one gate net per column and one strip per trail")
    fingers = [
        finger("MN1", "n", "S", "Sb", "VGND"),
        finger("MN2", "n", "S", "node", "A1", vt="lvt"),
        finger("MN3", "n", "Sb", "node", "A0", vt="lvt"),
        finger("MN4", "n", "node", "m", "VGND"),
        finger("MN5", "n", "m", "X", "VGND"),
        finger("MP1", "p", "S", "Sb", "VPWR"),
        finger("MP2", "p", "m", "node", "VPWR"),
        finger("MP3", "p", "node", "m", "VPWR"),
        finger("MP4", "p", "m", "X", "VPWR"),
    ]
    strips, columns = order(fingers)
    check_layout(fingers, strips, columns)
    for row in ("n", "p"):
        expected = sum(len(trails([item for item in fingers if item.row == row and item.vt == vt])) for vt in ("std", "lvt"))
        assert len([strip for strip in strips if strip.row == row]) == expected


def test_twelve_fingers():
    print("euler: twelve parallel fingers per row, each with its own gate, line up in twelve columns")
    gates = [f"G{index}" for index in range(12)]
    fingers = [finger(f"MN{gate}", "n", gate, "Y", "VGND") for gate in gates]
    fingers += [finger(f"MP{gate}", "p", gate, "VPWR", "Y") for gate in gates]
    strips, columns = order(fingers)
    check_layout(fingers, strips, columns)
    assert (columns, aligned(strips)) == (12, 12)


def test_one_row():
    print("euler: an empty row gives no strips")
    fingers = [finger("MN1", "n", "A", "Y", "VGND"), finger("MN2", "n", "B", "Z", "VGND")]
    strips, columns = order(fingers)
    check_layout(fingers, strips, columns)
    assert {strip.row for strip in strips} == {"n"}
    assert columns == 2


def test_bad_input():
    print("euler: empty input, unknown rows, mixed rows in trails and repeated names raise EulerError")
    with pytest.raises(EulerError):
        order([])
    with pytest.raises(EulerError):
        order([finger("M1", "x", "A", "Y", "VGND")])
    with pytest.raises(EulerError):
        trails([finger("M1", "n", "A", "Y", "VGND"), finger("M2", "p", "A", "Y", "VPWR")])
    with pytest.raises(EulerError):
        order([finger("M1", "n", "A", "Y", "VGND"), finger("M1", "n", "B", "Y", "VGND")])


XOR = [
    finger("MNA", "n", "A", "An", "VGND"), finger("MPA", "p", "A", "An", "VPWR"),
    finger("MNB", "n", "B", "Bn", "VGND"), finger("MPB", "p", "B", "Bn", "VPWR"),
    finger("MN1", "n", "A", "X", "n1"), finger("MN2", "n", "B", "n1", "VGND"),
    finger("MN3", "n", "An", "X", "n2"), finger("MN4", "n", "Bn", "n2", "VGND"),
    finger("MP1", "p", "A", "p1", "VPWR"), finger("MP2", "p", "Bn", "X", "p1"),
    finger("MP3", "p", "An", "p2", "VPWR"), finger("MP4", "p", "B", "X", "p2"),
]


def test_strip_runs_on_over_an_empty_column(monkeypatch):
    print("euler: with the fewest trails only, static XOR rows share four gate columns by leaving "
          "an empty column inside a strip")
    monkeypatch.setattr(euler, "EXTRA_TRAILS", 0)
    strips, columns = order(XOR)
    check_layout(XOR, strips, columns)
    assert aligned(strips) == 4
    assert any(strip.columns != list(range(strip.start, strip.start + len(strip.fingers))) for strip in strips)


def test_extra_trail_lines_up_every_gate():
    strips, columns = order(XOR)
    check_layout(XOR, strips, columns)
    counts = {row: sum(1 for strip in strips if strip.row == row) for row in ("n", "p")}
    print(f"euler: static XOR with extra trails allowed: {aligned(strips)} of 6 gates aligned, "
          f"{columns} gate columns, strips per row {counts}")
    assert aligned(strips) == 6


def test_threshold_change_takes_a_break_and_an_empty_column():
    chain = [finger("MN1", "n", "A", "n1", "VGND"), finger("MN2", "n", "B", "Y", "n1"),
             finger("MP1", "p", "A", "Y", "VPWR"), finger("MP2", "p", "B", "Y", "VPWR")]

    # one threshold: one strip per row, gates side by side
    strips, _ = order(chain)
    lower = [strip for strip in strips if strip.row == "n"]
    assert len(lower) == 1
    standard = [lower[0].column(index) for index in range(len(lower[0].fingers))]

    # the same row with MN2 as an lvt pass device
    mixed = [chain[0], finger("MN2", "n", "B", "Y", "n1", vt="lvt")] + chain[2:]
    strips, columns = order(mixed)
    check_layout(mixed, strips, columns)
    lower = [strip for strip in strips if strip.row == "n"]
    where = {strip.fingers[0].vt: strip.column(0) for strip in lower}
    print(f"euler: n row columns {standard} with one threshold, {where} with an lvt finger")
    assert standard[1] - standard[0] == 1
    assert len(lower) == 2 and all(len({finger.vt for finger in strip.fingers}) == 1 for strip in lower)
    assert abs(where["lvt"] - where["std"]) >= 2


def chain_fingers():
    """The folded fingers of four inverters of drives 1, 2, 4 and 12 in a chain, as the folding makes
    them: the last stage has ten nMOS and twelve pMOS fingers on its one gate net N3."""
    fingers = []
    for stage, (gate, out, n_count, p_count) in enumerate(
            (("A", "N1", 1, 1), ("N1", "N2", 2, 2), ("N2", "N3", 4, 4), ("N3", "X", 10, 12))):
        fingers += [finger(f"MN{stage}.{index}", "n", gate, out, "VGND") for index in range(n_count)]
        fingers += [finger(f"MP{stage}.{index}", "p", gate, out, "VPWR") for index in range(p_count)]
    return fingers


def runs_of(strips, net):
    columns = {strip.column(index) for strip in strips for index, item in enumerate(strip.fingers) if item.gate == net}
    return sum(1 for column in columns if column - 1 not in columns)


def test_chain_keeps_each_gate_net_in_one_run():
    fingers = chain_fingers()
    strips, columns = order(fingers, ("VGND", "VPWR"))
    check_layout(fingers, strips, columns)
    runs = {net: runs_of(strips, net) for net in ("A", "N1", "N2", "N3")}
    print(f"euler: chain of drives 1, 2, 4 and 12 in {columns} columns, runs of columns per gate net {runs}")
    assert runs == {"A": 1, "N1": 1, "N2": 1, "N3": 1}
    assert columns == 19 and aligned(strips) == 17


# NOR-like rows of two fingers: the nMOS row shows Y at both ends
LOWER = [finger("MNA", "n", "A", "Y", "VGND"), finger("MNB", "n", "B", "VGND", "Y")]
UPPER = [finger("MPA", "p", "A", "VPWR", "Y"), finger("MPB", "p", "B", "Y", "VPWR")]


def arrangement(trail):
    return (("std", trail),)


# the pMOS row with VPWR at its ends, Y in the middle, or with Y at its ends, VPWR in the middle
MIDDLE = arrangement([(UPPER[0], "VPWR", "Y"), (UPPER[1], "Y", "VPWR")])
ENDS = arrangement([(UPPER[0], "Y", "VPWR"), (UPPER[1], "VPWR", "Y")])
BOTTOM = arrangement([(LOWER[0], "Y", "VGND"), (LOWER[1], "VGND", "Y")])


def test_routing_cost_by_hand():
    # Y stands at half columns 1 and 5 in the nMOS row and at 3 (MIDDLE) or 1 and 5 (ENDS) in the
    # pMOS row: a span of 4 either way, and with MIDDLE no column where both rows contact Y (2 more);
    # A and B each stand in one column, one run; the rails count nothing
    for top, expected in ((MIDDLE, 4 + euler.COST_NO_CROSSING), (ENDS, 4)):
        strips = euler._strips("p", top, [1, 2]) + euler._strips("n", BOTTOM, [1, 2])
        assert euler.routing_cost(strips, ("VGND", "VPWR")) == expected
    print(f"euler: routing cost {4 + euler.COST_NO_CROSSING} with Y inside the pMOS row, 4 with Y at its ends")

    # a gate net in two runs costs one run more; without the rails named, their spans count
    split = [Strip("n", "std", 1, [finger("M1", "n", "A", "Y", "VGND"), finger("M2", "n", "B", "VGND", "Z"),
                                   finger("M3", "n", "A", "Z", "W")], ["Y", "VGND", "Z", "W"])]
    # places: A at 2 and 6, B at 4, Y at 1, VGND at 3, Z at 5, W at 7: A spans 4, the rest 0
    assert euler.routing_cost(split, ("VGND",)) == 4 + euler.COST_GATE_RUN
    assert euler.routing_cost(split) == 4 + euler.COST_GATE_RUN
    print(f"euler: a gate net split in two runs over 4 half columns costs {4 + euler.COST_GATE_RUN}")


@pytest.mark.parametrize("first", ["MIDDLE", "ENDS"])
def test_cheaper_routing_order_is_kept(first):
    # both pMOS orders line up A and B with the nMOS row in two columns; only their routing differs
    tops = [MIDDLE, ENDS] if first == "MIDDLE" else [ENDS, MIDDLE]
    rank, top, columns_top, bottom, columns_bottom = euler._search(tops, [BOTTOM], ("VGND", "VPWR"))[0]
    kept = "ENDS" if euler._key(top) == euler._key(ENDS) else "MIDDLE"
    print(f"euler: pMOS orders given {first} first: kept {kept}, rank {rank}")
    assert euler._key(top) == euler._key(ENDS)
    assert rank[:3] == (2, -2, -4)


def test_orders_are_distinct_and_best_first():
    found = euler.orders(XOR, (), 4)
    strips, columns = order(XOR)
    assert euler._drawing(*found[0]) == euler._drawing(strips, columns)
    drawings = [euler._drawing(*item) for item in found]
    mirrors = [euler._drawing(*item, mirrored=True) for item in found]
    for index, drawing in enumerate(drawings):
        assert drawing not in drawings[:index] and drawing not in mirrors[:index]
    for item in found:
        check_layout(XOR, *item)
    print(f"euler: static XOR gives {len(found)} distinct orders, the first the one order() takes; "
          f"columns {[item[1] for item in found]}")
    assert len(found) == 4


def folded_nor4():
    """A NOR4 of drive 2: four parallel nMOS and a four-high pMOS stack, each device in two fingers."""
    nets = ["VPWR", "P1", "P2", "P3", "Y"]
    fingers = []
    for index, gate in enumerate("ABCD"):
        for half in range(2):
            fingers.append(finger(f"MN{gate}.{half}", "n", gate, "Y", "VGND"))
            fingers.append(finger(f"MP{gate}.{half}", "p", gate, nets[index + 1], nets[index]))
    return fingers


def test_folded_stack_is_listed_with_a_break_that_keeps_its_inner_nets_together():
    # One pMOS trail through all eight fingers nests the inner nets P1 to P3 around Y; two trails
    # keep them shorter, for one column more. The best order of two trails leads the list beside
    # the best of one, so that the layout can place both.
    fingers = folded_nor4()
    rails = ("VGND", "VPWR")
    found = euler.orders(fingers, rails, 4)
    single, single_columns = fewest_trails(fingers)
    broken = [(strips, columns) for strips, columns in found[:euler.EXTRA_TRAILS + 1]
              if len([strip for strip in strips if strip.row == "p"]) == 2]
    assert broken
    strips, columns = broken[0]
    check_layout(fingers, strips, columns)
    print(f"euler: folded NOR4 with two pMOS trails in {columns} columns, routing cost "
          f"{euler.routing_cost(strips, rails)}; one pMOS trail: {single_columns} columns, routing cost "
          f"{euler.routing_cost(single, rails)}")
    assert columns == single_columns + 1
    assert euler.routing_cost(strips, rails) < euler.routing_cost(single, rails)


def test_order_key_is_one_for_an_order_and_its_mirror():
    strips, columns = order(XOR, ())
    mirrored = [Strip(strip.row, strip.vt, 0, list(reversed(strip.fingers)), list(reversed(strip.nets)),
                      [columns + 1 - strip.column(index) for index in reversed(range(len(strip.fingers)))])
                for strip in strips]
    assert euler.order_key(strips, columns) == euler.order_key(mirrored, columns)
    other = euler.orders(XOR, (), 2)[1]
    assert euler.order_key(*other) != euler.order_key(strips, columns)


def test_wider_search_lists_orders_the_usual_one_misses():
    # an XOR2 of separate series pairs: bounds five times wider find orders that the usual miss
    fingers = [
        finger("MNAN", "n", "A", "AN", "VGND"), finger("MPAN", "p", "A", "AN", "VPWR"),
        finger("MNBN", "n", "B", "BN", "VGND"), finger("MPBN", "p", "B", "BN", "VPWR"),
        finger("MN0a", "n", "B", "X", "N0"), finger("MN0b", "n", "A", "N0", "VGND"),
        finger("MN1a", "n", "BN", "X", "N1"), finger("MN1b", "n", "AN", "N1", "VGND"),
        finger("MP0a", "p", "B", "X", "P0"), finger("MP0b", "p", "AN", "P0", "VPWR"),
        finger("MP1a", "p", "A", "X", "P1"), finger("MP1b", "p", "BN", "P1", "VPWR"),
    ]
    rails = ("VGND", "VPWR")
    usual = euler.orders(fingers, rails, 4)
    assert [euler.order_key(*found) for found in euler.orders(fingers, rails, 4, 1)] == [
        euler.order_key(*found) for found in usual]
    known = {euler.order_key(*found) for found in usual}
    wider = euler.orders(fingers, rails, 4, 5)
    new = [found for found in wider if euler.order_key(*found) not in known]
    for strips, columns in wider:
        check_layout(fingers, strips, columns)
    print(f"euler: {len(new)} of the wider search's {len(wider)} orders are not in the usual list")
    assert new
