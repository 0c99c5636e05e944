"""Folding tests."""

from types import SimpleNamespace

import pytest

from epilay.generator.fold import FoldError, fingers, fold

ROW_MAX = 740


def test_three_fingers():
    print("fold: 1550 nm on a 740 nm row gives 520, 515 and 515 nm")
    assert fingers(1550, ROW_MAX) == [520, 515, 515]


def test_row_limit():
    print("fold: 735 and 740 nm stay whole, 745 nm cannot fold into two 420 nm fingers")
    assert fingers(735, ROW_MAX) == [735]
    assert fingers(740, ROW_MAX) == [740]
    with pytest.raises(FoldError):
        fingers(745, ROW_MAX)


def test_two_minimum_fingers():
    print("fold: 835 nm fails, 840 nm gives 420 + 420, 845 nm gives 425 + 420")
    with pytest.raises(FoldError):
        fingers(835, ROW_MAX)
    assert fingers(840, ROW_MAX) == [420, 420]
    assert fingers(845, ROW_MAX) == [425, 420]


def test_window_width():
    print("fold: 800 nm on a 740 nm row fails, since two fingers would be 400 nm")
    with pytest.raises(FoldError, match="400 nm"):
        fingers(800, ROW_MAX)


def test_below_minimum():
    print("fold: 415 nm is below the 420 nm minimum")
    with pytest.raises(FoldError, match="minimum"):
        fingers(415, ROW_MAX)


def test_off_grid():
    print("fold: a width or row limit off the 5 nm grid fails")
    with pytest.raises(FoldError, match="grid"):
        fingers(1551, ROW_MAX)
    with pytest.raises(FoldError, match="grid"):
        fingers(1550, 742)


def test_split_properties():
    print("fold: every width from 420 to 6000 nm splits exactly, on the grid, near-equal and fewest")
    for width in range(420, 6005, 5):
        if ROW_MAX < width < 840:
            with pytest.raises(FoldError):
                fingers(width, ROW_MAX)
            continue
        widths = fingers(width, ROW_MAX)
        assert sum(widths) == width
        assert all(value % 5 == 0 and 420 <= value <= ROW_MAX for value in widths)
        assert max(widths) - min(widths) <= 5
        assert widths == sorted(widths, reverse=True)
        assert len(widths) == -(-width // ROW_MAX)


def test_fold_device():
    print("fold: a device becomes named fingers with its row, threshold type and nets")
    device = SimpleNamespace(
        name="MP1", model="sky130_fd_pr__pfet_01v8", drain="Y", gate="A", source="VPWR", body="VPB", w=1550
    )
    result = fold(device, 1120)
    assert [finger.name for finger in result] == ["MP1.0", "MP1.1"]
    assert [finger.width for finger in result] == [775, 775]
    assert {(finger.row, finger.vt, finger.device) for finger in result} == {("p", "std", "MP1")}
    assert {(finger.gate, finger.drain, finger.source) for finger in result} == {("A", "Y", "VPWR")}

    device = SimpleNamespace(
        name="MN2", model="nfet_01v8_lvt", drain="X", gate="S", source="A0", body="VNB", w=420
    )
    (finger,) = fold(device, ROW_MAX)
    assert (finger.name, finger.row, finger.vt, finger.width) == ("MN2.0", "n", "lvt", 420)


def test_fold_device_error():
    print("fold: a device that cannot fold names itself in the error")
    device = SimpleNamespace(
        name="MN3", model="sky130_fd_pr__nfet_01v8", drain="Y", gate="A", source="VGND", body="VNB", w=800
    )
    with pytest.raises(FoldError, match="MN3"):
        fold(device, ROW_MAX)
