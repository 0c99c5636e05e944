"""Transistor count tests."""

import pytest

from epilay.proof import counts


def test_inv_1_by_hand():
    # cells/inv_1.spice: XMN and XMP
    assert counts.cell_count("inv_1") == 2


def test_gdi_and2_1_by_hand():
    # cells/gdi_and2_1.spice: XBP and XBN invert B, XG is one basic GDI cell (a pMOS and an nMOS),
    # and XK1, XK2, XRP and XRN are the stacked keeper and the restoring inverter
    found = counts.groups((counts.ROOT / "cells" / "gdi_and2_1.spice").read_text(), "gdi_and2_1")
    assert [count for _, count in found] == [2, 2, 4]
    assert found[0][0] == "invert B" and found[2][0].startswith("restore Y with a keeper")
    assert counts.cell_count("gdi_and2_1") == 8


def test_cells_without_devices_count_none():
    assert counts.cell_count("tap_1") == 0 and counts.cell_count("fill_1") == 0


def test_unknown_model_is_refused():
    text = ".subckt c A Y\n* stage\nX1 Y A VGND VNB nokit_nfet w=1 l=0.15\n.ends c\n"
    with pytest.raises(counts.CountError, match="neither a device nor the basic GDI cell"):
        counts.groups(text, "c")


def test_missing_subcircuit_is_refused():
    with pytest.raises(counts.CountError, match="no subcircuit"):
        counts.groups(".subckt other A\n.ends other\n", "c")


def test_missing_schematic_is_refused(tmp_path):
    with pytest.raises(counts.CountError, match="is missing"):
        counts.cell_count("inv_1", tmp_path)


def test_block_parts_by_instance_name():
    netlist = """module proof_top (A, Y);
 input A;
 output Y;
 gdi_eafa_1 \\adder.lower[1].eafa  (.A(A), .B(A), .CIN(A), .SUM(n1));
 conb_1 \\adder.eafa0_1  (.LO(n2));
 inv_1 _12_ (.A(n1), .Y(n3));
 buf_2 input1 (.A(A), .X(n4));
 inv_1 slice_inv (.A(A), .Y(Y));
endmodule
"""
    assert counts.block_parts(netlist) == {
        "approximate lower half": {"gdi_eafa_1": 1, "conb_1": 1}, "accurate upper half": {"inv_1": 1},
        "port buffers": {"buf_2": 1}, "slice": {"inv_1": 1}}
