"""Cell library tests."""


import pytest

from epilay import library
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "library"

CORE = ["inv_1", "inv_4", "buf_2", "gdi_and2_1", "gdi_or2_1", "gdi_mux2_1", "gdi_mux2_2",
        "gdi_eafa_1", "gdi_fa_1", "conb_1", "tap_1", "fill_1"]

# file, part of the message
REJECTED = [
    ("bad_direction.yaml", "port Y: direction 'outward' is not one of input, output, inout"),
    ("unknown_pin.yaml", "function of Y names B, which is no input pin"),
    ("port_order.yaml", "ports A Y VGND VNB VPB VPWR are not in library order"),
    ("supply_order.yaml", "ports A VNB VGND VPB VPWR Y are not in library order"),
    ("garbled.yaml", "not readable as YAML"),
    ("missing_key.yaml", "missing keys: drive"),
    ("duplicate_port.yaml", "duplicate ports: A"),
    ("unknown_class.yaml", "class 'macro' is not one of logic, tap, fill"),
    ("bad_use.yaml", "port VPB must be inout with use power"),
    ("bad_function.yaml", "function of Y: operand missing"),
    ("mixed_xor.yaml", "function of Y: ^ beside & or | needs parentheses"),
    ("nokit.yaml", "kit 'nokit__inv_1' does not name a sky130_fd_sc_hd__* cell"),
    ("nosuch.yaml", "no such library file"),
    ("fanout_input.yaml", "max_fanout names 'A', which is not an output"),
    ("fanout_zero.yaml", "max_fanout of Y is 0, not a whole number of at least 1"),
    ("fanout_fraction.yaml", "max_fanout of Y is 2.5, not a whole number of at least 1"),
    ("fanout_list.yaml", "max_fanout must map output pins to counts"),
]


def test_real_library():
    cells = library.load(ROOT / "cells" / "library.yaml")
    print(f"cells/library.yaml: {len(cells)} cells, {', '.join(cells)}")
    assert list(cells) == CORE

    adder = cells["gdi_fa_1"]
    print(f"gdi_fa_1: inputs {adder.inputs}, outputs {adder.outputs}, functions {adder.functions}")
    assert adder.port_names == ("A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM")
    assert adder.functions == {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}

    tie = cells["conb_1"]
    print(f"conb_1: inputs {tie.inputs}, outputs {tie.outputs}, functions {tie.functions}")
    assert tie.inputs == () and tie.functions == {"HI": "1", "LO": "0"}

    # a fill cell carries the wells as ports, as the kit's does; a tap ties them to the rails
    for name, ports in (("tap_1", ("VGND", "VPWR")), ("fill_1", ("VGND", "VNB", "VPB", "VPWR"))):
        cell = cells[name]
        print(f"{name}: class {cell.cls}, ports {cell.port_names}, drive {cell.drive}")
        assert cell.port_names == ports and cell.functions == {} and cell.drive == 0
    assert all(cell.kit.startswith("sky130_fd_sc_hd__") for cell in cells.values())


@pytest.mark.parametrize("name, message", REJECTED, ids=[case[0] for case in REJECTED])
def test_rejected(name, message):
    with pytest.raises(library.LibraryError) as caught:
        library.load(CASES / name)
    text = str(caught.value)
    print(f"{name}: {text.replace(f'{CASES}/', '').splitlines()[0]}")
    assert text.startswith(f"{CASES / name}: ")
    assert message in text
