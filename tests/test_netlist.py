"""Netlist reader tests."""

from pathlib import Path

import pytest

from epilay import library, netlist, rules
from epilay.generator import template
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "netlist"

RULES = rules.load(ROOT / "rules" / "sky130.yaml")
SPECS = library.load(CASES / "library.yaml")

# row limits of the derived template
SHAPE = template.derive(RULES)
WN_MAX, WP_MAX, WN_LVT_MAX = SHAPE.wn_max, SHAPE.wp_max, SHAPE.wn_lvt_max

# file read, cell, where the error is reported, part of the message
REJECTED = [
    ("w_0415.spice", "inv_1", "w_0415.spice:4", "W = 0.415 um is below the minimum 0.42 um"),
    ("w_04225.spice", "inv_1", "w_04225.spice:4", "W = 0.4225 um is off the 5 nm grid"),
    ("w_080.spice", "inv_1", "w_080.spice:4", "W = 0.8 um cannot fold"),
    ("l_0145.spice", "inv_1", "l_0145.spice:4", "L = 0.145 um is below the minimum 0.15 um"),
    ("l_018.spice", "inv_1", "l_018.spice:4", "the template draws only L = 0.15 um"),
    ("l_01525.spice", "inv_1", "l_01525.spice:4", "L = 0.1525 um is off the 5 nm grid"),
    ("m_2.spice", "inv_1", "m_2.spice:4", "m=2 is not supported"),
    ("nf_2.spice", "inv_1", "nf_2.spice:4", "nf=2 is not supported"),
    ("hvt.spice", "inv_1", "hvt.spice:5", "device model sky130_fd_pr__pfet_01v8_hvt is not allowed"),
    ("mosfet.spice", "inv_1", "mosfet.spice:5", "MP is a MOSFET card"),
    ("body_signal.spice", "inv_1", "body_signal.spice:4", "body on A, but the body of an nMOS must be on VNB"),
    ("body_swapped.spice", "inv_1", "body_swapped.spice:5", "body on VNB, but the body of a pMOS must be on VPB"),
    ("port_order.spice", "inv_1", "port_order.spice:3",
     "ports VGND VNB VPB VPWR A Y, library.yaml gives A VGND VNB VPB VPWR Y"),
    ("garbled_number.spice", "inv_1", "garbled_number.spice:4", "w=0.6.5 is not a number"),
    ("garbled_nodes.spice", "inv_1", "garbled_nodes.spice:4", "takes 4 nodes (drain gate source body), found 3"),
    ("garbled_letter.spice", "inv_1", "garbled_letter.spice:6", "letter R is not read"),
    ("garbled_stray.spice", "inv_1", "garbled_stray.spice:4", "stray text fast"),
    ("garbled_statement.spice", "inv_1", "garbled_statement.spice:6", "statement .param is not supported"),
    ("lvt_nopass.spice", "inv_1", "lvt_nopass.spice:4", "MN is nfet_01v8_lvt, which only pass devices may be"),
    ("unknown_subckt.spice", "inv_1", "unknown_subckt.spice:6", "unknown subcircuit nosuch_cell"),
    ("floating_gate.spice", "inv_1", "floating_gate.spice:4", "gate net nx floats"),
    ("wrong_name.spice", "inv_1", "wrong_name.spice:1", "no .subckt inv_1"),
    ("no_ends.spice", "inv_1", "no_ends.spice:3", ".subckt inv_1 has no .ends"),
    ("empty.spice", "inv_1", "empty.spice:1", "no .subckt inv_1"),
    ("nosuch.spice", "inv_1", "nosuch.spice:1", "no such file"),
    ("pass_absent.spice", "pass_1", "pass_absent.spice:3", "does not hold: MPASS"),
    ("hier_nodes.spice", "hier_1", "hier_nodes.spice:4", "X1 connects 5 nodes, but gdi_cell has 6 ports"),
    ("recursive.spice", "inv_1", "recursive.spice:4", "loop contains itself"),
    ("include_missing.spice", "inv_1", "include_missing.spice:2", "no such file"),
    ("include_garbled.spice", "inv_1", "lib/garbled_core.spice:4", "w=0.65um is not a number"),
    ("param_unknown.spice", "hier_1", "param_unknown.spice:9", "X1: gdi_sized has no parameter wl"),
    ("param_undefined.spice", "hier_1", "param_undefined.spice:5", "XMN: w={wx} names no parameter"),
    ("param_garbled.spice", "hier_1", "param_garbled.spice:3", ".subckt gdi_sized: garbled parameter wp==0.42"),
]


def read(name, cell, search=(), folder=CASES):
    return netlist.read(folder / name, SPECS[cell], RULES, WN_MAX, WP_MAX, search, wn_lvt_max=WN_LVT_MAX)


def um(nm: int) -> str:
    return f"{nm / 1000:g}"


def pass_cell(folder: Path, widths: dict) -> str:
    """A pass_1 schematic with the given W of MN and of its lvt pass device MPASS."""
    name = f"pass_{widths['MN']}_{widths['MPASS']}.spice"
    (folder / name).write_text(
        "* fold window at the template's row limits\n"
        "\n"
        ".subckt pass_1 A S VGND VNB VPB VPWR Y\n"
        f"XMPASS n1 S A VNB sky130_fd_pr__nfet_01v8_lvt w={um(widths['MPASS'])} l=0.15\n"
        f"XMN Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w={um(widths['MN'])} l=0.15\n"
        "XMP Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15\n"
        ".ends pass_1\n")
    return name


@pytest.mark.parametrize("name, cell, where, message", REJECTED, ids=[case[0] for case in REJECTED])
def test_rejected(name, cell, where, message):
    with pytest.raises(netlist.NetlistError) as caught:
        read(name, cell, [CASES / "lib"])
    text = str(caught.value)
    print(f"{name}: {text.replace(f'{CASES}/', '')}")
    assert text.startswith(f"{CASES}/{where}: ")
    assert message in text


@pytest.mark.parametrize("name, w", [("w_042.spice", 420), ("w_074.spice", 740), ("w_084.spice", 840)])
def test_width_accepted(name, w):
    schematic = read(name, "inv_1")
    widths = [device.w for device in schematic.devices]
    print(f"{name}: nMOS W = {w} nm accepted, widths {widths}")
    assert widths == [w, 1000]


def test_continuation_and_suffixes():
    first = read("w_042.spice", "inv_1").devices[0]
    scaled = read("units.spice", "inv_1").devices[0]
    print(f"continued card at {first.where}, W=650000u L=150000u read as {scaled.w} x {scaled.l} nm")
    assert first.where.endswith("w_042.spice:4")
    assert (scaled.w, scaled.l) == (650, 150)


def test_lvt_pass_device():
    schematic = read("lvt_pass.spice", "pass_1")
    models = {device.name: device.model for device in schematic.devices}
    print(f"lvt_pass.spice: MPASS listed under pass, models {models}")
    assert models["MPASS"] == "nfet_01v8_lvt"
    assert [device.is_lvt for device in schematic.devices] == [True, False, False, False]


def test_hierarchy_flattened():
    schematic = read("hier.spice", "hier_1", [CASES / "lib"])
    devices = {device.name: device for device in schematic.devices}
    print(f"hier.spice: flattened to {', '.join(devices)}")
    assert list(devices) == ["X1.MP", "X1.MN", "X2.MN1", "X2.MP1", "X2.MN2", "X2.MP2"]
    assert (devices["X1.MP"].drain, devices["X1.MP"].gate, devices["X1.MP"].source) == ("n1", "A", "VPWR")
    assert devices["X1.MN"].source == "B"
    assert devices["X1.MN"].where.endswith("lib/gdi_cell.spice:5")
    assert (devices["X2.MN1"].drain, devices["X2.MN1"].gate) == ("X2.mid", "n1")
    assert (devices["X2.MN2"].drain, devices["X2.MN2"].gate) == ("Y", "X2.mid")


def test_hierarchy_needs_search_folder():
    with pytest.raises(netlist.NetlistError) as caught:
        read("hier.spice", "hier_1")
    print(f"hier.spice without a search folder: {str(caught.value).replace(f'{CASES}/', '')}")
    assert "hier.spice:11:" in str(caught.value)
    assert "unknown subcircuit gdi_cell" in str(caught.value)


def test_include():
    schematic = read("include_ok.spice", "inv_1")
    print(f"include_ok.spice: {[(device.name, device.where.split('/')[-1]) for device in schematic.devices]}")
    assert [device.name for device in schematic.devices] == ["X1.MN", "X1.MP"]
    assert schematic.devices[0].where.endswith("lib/inv_core.spice:4")


@pytest.mark.parametrize("kind, device, line", [("nMOS", "MN", 5), ("lvt nMOS", "MPASS", 4)])
def test_fold_window_limits(tmp_path, kind, device, line):
    limits = {"MN": WN_MAX, "MPASS": WN_LVT_MAX}
    row = limits[device]

    # accept the row limit itself
    schematic = read(pass_cell(tmp_path, limits), "pass_1", folder=tmp_path)
    accepted = {part.name: part.w for part in schematic.devices}

    # refuse one grid step more, which is still narrower than two minimum fingers
    wider = row + RULES.nm("grid")
    name = pass_cell(tmp_path, {**limits, device: wider})
    with pytest.raises(netlist.NetlistError) as caught:
        read(name, "pass_1", folder=tmp_path)
    text = str(caught.value)
    print(f"{kind} row {um(row)} um: {device} W = {accepted[device]} nm accepted; "
          f"{text.replace(f'{tmp_path}/', '')}")
    assert accepted == {"MPASS": WN_LVT_MAX, "MN": WN_MAX, "MP": 1000}
    assert text.startswith(f"{tmp_path / name}:{line}: {device}: W = {um(wider)} um cannot fold, "
                           f"it is wider than the {kind} row ({um(row)} um)")


@pytest.mark.parametrize("cell", ["inv_1", "tap_1"])
def test_real_cells(cell):
    specs = library.load(ROOT / "cells" / "library.yaml")
    schematic = netlist.read(ROOT / "cells" / f"{cell}.spice", specs[cell], RULES, WN_MAX, WP_MAX,
                             wn_lvt_max=WN_LVT_MAX)
    print(f"cells/{cell}.spice: ports {' '.join(schematic.ports)}, "
          f"devices {[(device.name, device.model, device.w) for device in schematic.devices]}")
    assert schematic.ports == list(specs[cell].port_names)
    if cell == "inv_1":
        assert [(device.name, device.model, device.w, device.l) for device in schematic.devices] == [
            ("MN", "nfet_01v8", 650, 150), ("MP", "pfet_01v8", 1000, 150)]
        assert not schematic.devices[1].is_lvt and schematic.devices[1].is_p
    else:
        assert schematic.devices == []


@pytest.mark.parametrize("name, widths", [
    ("param_default.spice", {"X1.MP": 420, "X1.MN": 650}),
    ("param_override.spice", {"X1.MP": 420, "X1.MN": 740, "X2.MP": 420, "X2.MN": 650}),
])
def test_subcircuit_parameters(name, widths):
    schematic = read(name, "hier_1")
    found = {device.name: device.w for device in schematic.devices}
    print(f"{name}: widths {found}")
    assert found == widths


def test_real_gdi_and2_1():
    specs = library.load(ROOT / "cells" / "library.yaml")
    schematic = netlist.read(ROOT / "cells" / "gdi_and2_1.spice", specs["gdi_and2_1"], RULES, WN_MAX, WP_MAX,
                             search=[ROOT / "cells"], wn_lvt_max=WN_LVT_MAX)
    devices = {device.name: device for device in schematic.devices}
    print(f"cells/gdi_and2_1.spice: {[(device.name, device.model, device.w) for device in schematic.devices]}")
    assert len(schematic.devices) == 8
    assert (devices["XG.MN"].model, devices["XG.MN"].w) == ("nfet_01v8_lvt", 650)
    assert (devices["XG.MP"].model, devices["XG.MP"].w) == ("pfet_01v8", 420)
