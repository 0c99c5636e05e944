"""Restoring-stage study tests."""

from pathlib import Path

import pytest

from epilay.studies import levels, stages
from epilay import library
from epilay.models import ngspice, timing
from epilay.paths import ROOT

SPECS = library.load(ROOT / "cells" / "library.yaml")
DRAWN = stages.Sizing(0.65, 0.42, 1, 0.65)


def point(label: str, delay: float, energy: float) -> stages.Point:
    return stages.Point("gdi_and2_1", stages.Sizing(0.65, 0.42, 1, 0.65), sites=6, delay=delay, energy=energy,
                        reason=None if label else "unnamed")


# the frontier

def test_dominated_point_leaves_the_frontier_in_both_orders():
    fast, slow = point("fast", 1e-9, 20e-15), point("slow", 2e-9, 30e-15)
    assert stages.frontier([fast, slow]) == [fast]
    assert stages.frontier([slow, fast]) == [fast]


def test_points_that_trade_delay_for_energy_both_stay():
    fast, frugal = point("fast", 1e-9, 30e-15), point("frugal", 2e-9, 20e-15)
    assert stages.frontier([fast, frugal]) == [fast, frugal]
    assert stages.frontier([frugal, fast]) == [frugal, fast]


def test_tied_points_both_stay():
    first, second = point("first", 1e-9, 20e-15), point("second", 1e-9, 20e-15)
    assert stages.frontier([first, second]) == [first, second]


def test_equal_delay_and_less_energy_dominates():
    better, worse = point("better", 1e-9, 19e-15), point("worse", 1e-9, 20e-15)
    assert stages.frontier([worse, better]) == [better]


def test_least_product_is_chosen():
    fast, frugal = point("fast", 1e-9, 30e-15), point("frugal", 2e-9, 20e-15)
    assert stages.choose([frugal, fast]) is fast


def test_refused_points_are_neither_on_the_frontier_nor_chosen():
    refused = point("refused", 0.5e-9, 10e-15)
    refused.reason = "build: failed"
    kept = point("kept", 2e-9, 30e-15)
    assert stages.frontier([refused, kept]) == [kept]
    with pytest.raises(stages.StageError, match="no point is kept"):
        stages.choose([refused])


# the level figures of a point

def row(margin_uv: int) -> levels.Row:
    switching = 0.7
    return levels.Row(levels.Point("ss", -40, 1.6), "nfet_01v8_lvt", True, "Y", switching + margin_uv / 1e6,
                      switching, 0.1, {}, {})


def test_margin_just_under_100_mv_is_refused():
    found = stages.Point("gdi_and2_1", DRAWN)
    stages.judge_levels(found, [row(99_999)])
    assert found.reason.startswith("levels: 1 carried points miss") and "margin" in found.reason
    found = stages.Point("gdi_and2_1", DRAWN)
    stages.judge_levels(found, [row(100_000)])
    assert found.reason is None and found.margin_uv == 100_000


def test_no_carried_row_fails():
    with pytest.raises(stages.StageError, match="no carried point"):
        stages.judge_levels(stages.Point("gdi_and2_1", DRAWN), [])


# the schematics of a sizing

@pytest.mark.parametrize("keeper, pins, refused", [(1, ["A0", "A1"], True), (2, ["A0", "A1"], False),
                                                    (1, [], False), (3, ["B"], False)])
def test_single_keeper_on_a_pin_reached_node_is_refused(keeper, pins, refused):
    reason = stages.keeper_refusal(stages.Sizing(0.785, 0.42, keeper, 0.65), pins)
    print(f"K {keeper} with {pins or 'no pin'} on diffusion: {reason}")
    assert (reason is not None) is refused
    if refused:
        assert "A0, A1 reach a pass device" in reason


def test_sizing_sets_widths_and_stacks_the_keeper():
    text = stages.schematic((ROOT / "cells" / "gdi_and2_1.spice").read_text(), "gdi_and2_1",
                            stages.Sizing(0.785, 0.65, 3, 0.42), "gdi_and2_1_c7")
    assert "XRN X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15" in text
    assert "XRP X Y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15" in text
    assert "gdi_cell_lvt wp=0.42 wn=0.42" in text
    assert ("XK1 XKS1 X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
            "XK2 XKS2 X XKS1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
            "XK3 Y X XKS2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15") in text
    assert ".subckt gdi_and2_1_c7 " in text


def test_stacked_keeper_is_sized_again():
    stacked = stages.schematic((ROOT / "cells" / "gdi_and2_1.spice").read_text(), "gdi_and2_1",
                               stages.Sizing(0.65, 0.42, 2, 0.65))
    single = stages.schematic(stacked, "gdi_and2_1", stages.Sizing(0.65, 0.42, 1, 0.65))
    assert "XK1 Y X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in single
    assert "XK2" not in single and "XKS1" not in single


TWO_STAGES = """.subckt two A B VGND VNB VPB VPWR X
XPA N1 A B VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XKA N1 M VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPA M N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRNA M N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15
XPB N2 M A VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15
XKB1 XKBS1 X VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XKB2 N2 X XKBS1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRPB X N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XRNB X N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.785 l=0.15
.ends two
"""


def test_every_restored_node_of_a_cell_is_sized(monkeypatch):
    monkeypatch.setitem(stages.SWEEPS, "two", {"passes": ("XPA", "XPB"), "restore_n": ("XRNA", "XRNB"),
                                               "restore_p": ("XRPA", "XRPB"), "keeper": ("XKA", "XKB")})
    text = stages.schematic(TWO_STAGES, "two", stages.Sizing(0.65, 1.0, 3, 0.42))
    print(text)
    for node, restored in (("N1", "M"), ("N2", "X")):
        stage = "A" if node == "N1" else "B"
        assert f"XRN{stage} {restored} {node} VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in text
        assert f"XRP{stage} {restored} {node} VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15" in text
        assert (f"XK{stage}1 XK{stage}S1 {restored} VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                f"XK{stage}2 XK{stage}S2 {restored} XK{stage}S1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15\n"
                f"XK{stage}3 {node} {restored} XK{stage}S2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15") in text
    assert text.count("w=0.42 l=0.15") == 2 + 6


def test_sizing_of_a_missing_device_fails():
    with pytest.raises(stages.StageError, match="no device XRN"):
        stages.schematic(".subckt gdi_and2_1 A\n.ends gdi_and2_1\n", "gdi_and2_1", DRAWN)


def test_candidate_that_does_not_build_is_dropped_with_its_reason(tmp_path):
    # an nMOS of 0.80 um lies between the row's widest finger and two minimum fingers
    text = stages.schematic((ROOT / "cells" / "gdi_and2_1.spice").read_text(), "gdi_and2_1",
                            stages.Sizing(0.80, 0.42, 1, 0.65))
    (tmp_path / "schematic").mkdir()
    (tmp_path / "schematic" / "gdi_and2_1.spice").write_text(text)
    (tmp_path / "schematic" / "gdi_cell.spice").write_text((ROOT / "cells" / "gdi_cell.spice").read_text())
    key, sites, reason = stages._build(("k", "gdi_and2_1", str(tmp_path)))
    print(f"refused: {reason}")
    assert sites is None and reason.startswith("build: ") and "RN: W = 0.8 um cannot fold" in reason


def test_missing_section_fails(tmp_path):
    with pytest.raises(levels.LevelError, match="no section nokit"):
        stages.study(["gdi_and2_1"], tmp_path, jobs=1, grid=[DRAWN], points_checked=(levels.Point("nokit", 25, 1.8),))


# the energy of a cycle

def _cycle(job):
    folder, capacitance = job
    spec, corner = SPECS["inv_1"], timing.Corner.named(stages.ENERGY_CORNER)
    task = stages._task(spec, "inv_1", ROOT / "cells" / "inv_1.spice", corner, Path(folder))
    slew = timing.SLEWS[stages.SLEW_INDEX]
    delay, energy = stages.cycle(task, slew, capacitance)

    # the supply's whole energy over the cycle: the load's C V^2 is taken off the rise
    return energy + capacitance * corner.vdd ** 2


def test_inv_1_load_step_adds_its_c_v2(tmp_path):
    corner = timing.Corner.named(stages.ENERGY_CORNER)
    load, step = timing.load_axis(1)[stages.LOAD_INDEX], 40e-15
    jobs = [(str(tmp_path / "datasheet"), load), (str(tmp_path / "step"), load + step)]
    totals = dict(ngspice.pool(_cycle, jobs, 2))

    # a load step adds exactly its C V^2 to the supply's energy over a cycle
    added = totals[jobs[1]] - totals[jobs[0]]
    print(f"inv_1 load step of 40 fF: supply energy up by {added * 1e15:.2f} fJ, C V^2 "
          f"{step * corner.vdd ** 2 * 1e15:.2f} fJ")
    assert added == pytest.approx(step * corner.vdd ** 2, rel=0.05, abs=0)


def test_drive_2_sweeps_twice_the_restoring_widths():
    single, double = stages.grid_of(1), stages.grid_of(2)
    print(f"{len(single)} sizings at drive 1, {len(double)} at drive 2")
    assert len(single) == len(double) == 54
    assert stages.Sizing(0.785, 0.42, 1, 0.65) in single
    assert stages.Sizing(1.57, 0.84, 1, 0.65) in double
    assert {sizing.restore_n for sizing in double} == {0.84, 1.3, 1.57}
    assert {sizing.restore_p for sizing in double} == {0.84, 1.3, 2.0}
    assert {(sizing.keeper, sizing.passes) for sizing in double} == {(sizing.keeper, sizing.passes) for sizing in single}
