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


FANOUT = """max fanout

Pin                                   Limit Fanout  Slack
---------------------------------------------------------
{pin}                                       {limit}      {fanout}      {slack} ({state})

"""


def test_fanout_within_its_limit_is_read():
    report = FANOUT.format(pin="_12_/Y", limit=6, fanout=6, slack=0, state="MET")
    assert block.worst_fanout(report) == ("_12_/Y", 6.0, 6.0)


def test_fanout_just_past_its_limit_is_refused():
    report = FANOUT.format(pin="_12_/Y", limit=6, fanout=7, slack=-1, state="VIOLATED")
    with pytest.raises(block.BlockError, match="_12_/Y drives a fanout load of 7, more than its max_fanout of 6"):
        block.worst_fanout(report)


def test_report_without_a_fanout_section_is_refused():
    with pytest.raises(block.BlockError, match="no max fanout section"):
        block.worst_fanout(PATH.format(arrival="3.169", slack="16.831", state="MET"))


def test_empty_fanout_section_is_refused():
    with pytest.raises(block.BlockError, match="names no pin"):
        block.worst_fanout("max fanout\n\nPin   Limit Fanout  Slack\n-----\n")


def test_garbled_fanout_line_is_refused():
    with pytest.raises(block.BlockError, match="cannot be read"):
        block.worst_fanout(FANOUT.format(pin="_12_/Y", limit="six", fanout=7, slack=-1, state="VIOLATED"))


@pytest.mark.parametrize("extra, verdict", [(0, "MET"), (1, "VIOLATED")])
def test_shipped_liberty_bounds_a_net_of_pass_diffusion_inputs(tmp_path, extra, verdict):
    from conftest import tool
    from epilay import library
    from epilay.paths import ROOT

    bound = dict(library.load(ROOT / "cells" / "library.yaml")["inv_1"].max_fanout)["Y"]
    count = bound + extra
    lines = ["module top (a, s, x);", " input a, s;", f" output [{count - 1}:0] x;", " wire n;",
             " inv_1 driver (.A(a), .Y(n));"]
    lines += [f" gdi_mux2_1 r{index} (.A0(n), .A1(1'b0), .S(s), .X(x[{index}]));" for index in range(count)]
    (tmp_path / "top.v").write_text("\n".join(lines + ["endmodule", ""]))
    script = (f"read_liberty {ROOT / 'lib' / 'epilay__tt_025C_1v80.lib'}\nread_verilog {tmp_path / 'top.v'}\n"
              "link_design top\nreport_check_types -max_fanout\nexit\n")
    output = tool(["sta", "-no_init", "-no_splash"], stdin=script)
    print(f"inv_1 into {count} A0 pins of gdi_mux2_1, max_fanout {bound}: {output.strip().splitlines()[-1]}")
    if verdict == "MET":
        assert block.worst_fanout(output) == ("driver/Y", float(bound), float(count))
    else:
        with pytest.raises(block.BlockError, match=f"driver/Y drives a fanout load of {count}"):
            block.worst_fanout(output)
