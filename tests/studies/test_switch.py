"""Switch-level truth check tests."""

from pathlib import Path

import pytest

from epilay import library, netlist, rules
from epilay.studies import switch
from epilay.generator import template
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "layout"
RULES = rules.load(ROOT / "rules" / "sky130.yaml")
SHAPE = template.derive(RULES)
CELLS = library.load(ROOT / "cells" / "library.yaml")
CASE_CELLS = library.load(CASES / "library.yaml")


def read(path: Path, spec) -> netlist.Schematic:
    return netlist.read(path, spec, RULES, SHAPE.wn_max, SHAPE.wp_max, search=[path.parent, ROOT / "cells"],
                        wn_lvt_max=SHAPE.wn_lvt_max)


def planted(tmp_path: Path, *changes: tuple[str, str]) -> netlist.Schematic:
    """A copy of the gdi_fa_1 case with cards changed."""
    text = (CASES / "gdi_fa_1.spice").read_text()
    for old, new in changes:
        assert text.count(old) == 1
        text = text.replace(old, new)
    path = tmp_path / "gdi_fa_1.spice"
    path.write_text(text)
    return read(path, CASE_CELLS["gdi_fa_1"])


@pytest.mark.parametrize("name", [name for name, spec in CELLS.items()
                                  if spec.inputs and (ROOT / "cells" / f"{name}.spice").exists()])
def test_library_cell_gives_its_function(name):
    found = switch.misses(read(ROOT / "cells" / f"{name}.spice", CELLS[name]), CELLS[name])
    print(f"{name}: {len(found)} rows missed")
    assert found == []


@pytest.mark.parametrize("name", ["mux4_1", "fa_xor3_1", "fa_mirror_2", "ha_1", "eq2_1", "gdi_xor3_1"])
def test_dense_layout_case_gives_its_function(name):
    found = switch.misses(read(CASES / f"{name}.spice", CASE_CELLS[name]), CASE_CELLS[name])
    print(f"{name}: {len(found)} rows missed")
    assert found == []


@pytest.mark.parametrize("name", ["gdi_fa_1", "gdi_fa_xnor_1", "gdi_fa_static_carry_1"])
def test_full_adder_case_gives_sum_and_majority(name):
    spec = CASE_CELLS[name]
    assert spec.functions == {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}
    schematic = read(CASES / f"{name}.spice", spec)
    assert switch.misses(schematic, spec) == []

    # every row by hand
    for a in (False, True):
        for b in (False, True):
            for carry in (False, True):
                values = switch.settle(schematic, {"A": a, "B": b, "CIN": carry})
                assert values["SUM"] == (a ^ b ^ carry)
                assert values["COUT"] == (a + b + carry >= 2)


def test_swapped_carry_inputs_fail(tmp_path):
    # the carry pair passes !A where it should pass !CIN, and the other way round
    schematic = planted(tmp_path, ("XPC1 C P CN VNB", "XPC1 C P AN VNB"), ("XPC0 C XN AN VNB", "XPC0 C XN CN VNB"))
    found = switch.misses(schematic, CASE_CELLS["gdi_fa_1"])
    print("\n".join(found))
    assert found and all("COUT" in line for line in found)


def test_swapped_sum_selects_fail(tmp_path):
    # the sum pair selects !CIN on P and CIN on its complement, so SUM is inverted at every row
    schematic = planted(tmp_path, ("XPS1 S P CIN VNB", "XPS1 S XN CIN VNB"), ("XPS0 S XN CN VNB", "XPS0 S P CN VNB"))
    found = switch.misses(schematic, CASE_CELLS["gdi_fa_1"])
    print("\n".join(found))
    assert len(found) == 8 and all(" SUM is " in line for line in found)


def test_crossed_sum_pair_fights(tmp_path):
    # both sum devices on P pass CIN and !CIN together into S
    schematic = planted(tmp_path, ("XPS0 S XN CN VNB", "XPS0 S P CN VNB"))
    found = switch.misses(schematic, CASE_CELLS["gdi_fa_1"])
    print("\n".join(found))
    assert any("S driven high and low" in line for line in found)


def test_open_output_is_not_driven(tmp_path):
    schematic = planted(tmp_path, ("XRNC COUT C VGND VNB", "XRNC CX C VGND VNB"))
    found = switch.misses(schematic, CASE_CELLS["gdi_fa_1"])
    assert any("COUT is not driven" in line for line in found)


def test_fight_names_its_nodes():
    inverter = netlist.Schematic("pair_1", [], [
        netlist.Device("MN", "nfet_01v8", "Y", "A", "VGND", "VNB", 650, 150, "made up"),
        netlist.Device("MP", "pfet_01v8", "Y", "B", "VPWR", "VPB", 1000, 150, "made up")], Path("made_up.spice"))
    assert switch.settle(inverter, {"A": True, "B": True})["Y"] is False
    with pytest.raises(switch.SwitchError, match="at A=1 B=0 Y driven high and low"):
        switch.settle(inverter, {"A": True, "B": False})


def test_command_checks_the_library():
    assert switch.main([]) == 0


def test_command_fails_on_a_cell_outside_the_library():
    assert switch.main(["nokit_cell"]) == 1
