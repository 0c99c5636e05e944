"""Block report tests."""

import json

import pytest

from epilay.proof import block

NETLIST = """module proof_top (A, Y);
 input A;
 output Y;
 wire n1;
 inv_1 _1_ (.A(A), .Y(n1));
 buf_2 _2_ (.A(n1), .X(Y));
 inv_1 \\slice_inv  (.A(A), .Y(n1));
endmodule
"""

PATH = """Startpoint: A (input port clocked by virtual_clock)
   0.000    0.000 ^ A (in)
   0.151    {arrival} ^ Y (out)
            {arrival}   data arrival time

  20.000   20.000   data required time
-----------------------------------------------------------
           20.000   data required time
           -{arrival}   data arrival time
-----------------------------------------------------------
           {slack}   slack ({state})
"""


def test_cells_are_counted():
    assert block.cell_counts(NETLIST) == {"buf_2": 1, "inv_1": 2}


def test_netlist_without_module_is_refused():
    with pytest.raises(block.BlockError, match="no module"):
        block.cell_counts("inv_1 _1_ (.A(A));")


def test_netlist_without_instances_is_refused():
    with pytest.raises(block.BlockError, match="no instance"):
        block.cell_counts("module m (A);\n input A;\nendmodule\n")


def test_worst_path_is_read():
    assert block.worst_path(PATH.format(arrival="3.169", slack="16.831", state="MET")) == (3.169, 16.831)
    assert block.worst_path(PATH.format(arrival="21.500", slack="-1.500", state="VIOLATED")) == (21.5, -1.5)


def test_report_without_a_path_is_refused():
    with pytest.raises(block.BlockError, match="found 0 arrival times"):
        block.worst_path("No paths found.\n")


def test_metrics_are_read(tmp_path):
    path = tmp_path / "6_report.json"
    keys = ["finish__design__core__area", "finish__design__die__area", "finish__design__instance__area",
            "finish__design__instance__utilization", "finish__design__instance__count__class:tap_cell",
            "finish__design__instance__count__class:fill_cell"]
    path.write_text(json.dumps({key: 2.0 for key in keys}))
    assert block.metrics(path)["utilisation"] == 2.0
    path.write_text(json.dumps({key: 2.0 for key in keys[1:]}))
    with pytest.raises(block.BlockError, match="no finish__design__core__area"):
        block.metrics(path)


def test_missing_metrics_are_refused(tmp_path):
    with pytest.raises(block.BlockError, match="final report is missing"):
        block.metrics(tmp_path / "6_report.json")
