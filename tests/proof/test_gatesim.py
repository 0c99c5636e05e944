"""Gate-level testbench tests, run on the RTL and on planted copies."""

import re
from pathlib import Path

import pytest

from epilay.proof import gatesim
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "gatesim"
MODELS = sorted((ROOT / "verilog").glob("*.v"))
PAIRS = 512


def rtl(folder: Path) -> Path:
    """The block's RTL in one file, which serves as a netlist with the cells' models."""
    path = folder / "proof_top.v"
    path.write_text((ROOT / "rtl" / "eahseta16.v").read_text() + (ROOT / "rtl" / "proof_top.v").read_text())
    return path


def planted(netlist: Path, folder: Path) -> Path:
    """A copy of a netlist with S[0] inverted by the wrapper of tests/cases/gatesim."""
    text = re.sub(r"^(\s*)module proof_top\b", r"\1module proof_top_core", netlist.read_text(), flags=re.MULTILINE)
    path = folder / "planted.v"
    path.write_text(text + (CASES / "invert_s0.v").read_text())
    return path


def test_rtl_matches_the_model(tmp_path):
    gatesim.simulate(rtl(tmp_path), MODELS, tmp_path / "sim", PAIRS)


def test_inverted_output_bit_fails(tmp_path, capsys):
    with pytest.raises(gatesim.GateSimError, match="1 of 1 testbench runs failed"):
        gatesim.simulate(planted(rtl(tmp_path), tmp_path), MODELS, tmp_path / "sim", PAIRS)
    assert "A = 0x" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(gatesim.GateSimError, match="is missing"):
        gatesim.simulate(tmp_path / "6_final.v", MODELS, tmp_path / "sim", PAIRS)


def test_ports_unlike_the_model_fail(tmp_path):
    with pytest.raises(gatesim.GateSimError, match=r"of another width \['SLICE_OUT'\]"):
        gatesim.simulate(CASES / "narrow_slice.v", MODELS, tmp_path / "sim", PAIRS)


def test_ports_are_read():
    assert gatesim.ports((CASES / "narrow_slice.v").read_text()) == {
        "A": 16, "B": 16, "S": 16, "COUT": 1, "SLICE_IN": 3, "SLICE_OUT": 3}


def test_netlist_without_the_top_fails():
    with pytest.raises(gatesim.GateSimError, match="no module proof_top"):
        gatesim.ports("module other (A);\n input A;\nendmodule\n")
