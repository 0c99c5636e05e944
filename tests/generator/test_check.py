"""Template check tests."""

import copy
import dataclasses
import json
import math
import shutil
from pathlib import Path

import pytest

from epilay.generator import check, gds, layout, template, wells
from epilay import cli, library, netlist, rules
from epilay.generator.geometry import Shape
from epilay.paths import ROOT

RULES = ROOT / "rules" / "sky130.yaml"
CASES = ROOT / "tests" / "cases" / "check"


@dataclasses.dataclass
class Built:
    out: Path
    table: rules.Rules
    shape: template.Template
    descriptions: dict
    specs: dict
    schematics: dict


def build(out: Path, table: rules.Rules, shape: template.Template, cells: dict, folder: Path, names) -> Built:
    """Build and write the views of cells, with the library entries and schematics they came from."""
    built = Built(out, table, shape, {}, {}, {})
    for name in names:
        schematic = netlist.read(folder / f"{name}.spice", cells[name], table, shape.wn_max, shape.wp_max,
                                 search=[folder], wn_lvt_max=shape.wn_lvt_max)
        built.descriptions[name] = layout.build(cells[name], schematic, shape)
        built.specs[name], built.schematics[name] = cells[name], schematic
        layout.write_json(built.descriptions[name], out / "layout" / f"{name}.json")
        gds.write(built.descriptions[name], out / "gds" / f"{name}.gds")
    return built


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    table = rules.load(RULES)
    cells = library.load(ROOT / "cells" / "library.yaml")
    return build(tmp_path_factory.mktemp("build"), table, template.derive(table), cells, ROOT / "cells",
                 ("inv_1", "tap_1"))


@pytest.fixture(scope="module")
def lvt(tmp_path_factory):
    """pass_1, whose pass device is nfet_01v8_lvt."""
    table = rules.load(RULES)
    cells = library.load(CASES / "library.yaml")
    return build(tmp_path_factory.mktemp("lvt"), table, template.derive(table), cells, CASES, ("pass_1",))


def as_built(built, name: str) -> list[str]:
    """Check the written views of a built cell against its library entry and schematic."""
    return check.check(built.out / "layout" / f"{name}.json", built.out / "gds" / f"{name}.gds", built.table,
                       spec=built.specs[name], schematic=built.schematics[name])


def redraw(built, folder: Path, name: str, change, **views) -> list[str]:
    """Check a changed copy of a built cell, its GDS written from the changed description."""
    description = copy.deepcopy(built.descriptions[name])
    change(description)
    layout.write_json(description, folder / f"{name}.json")
    gds.write(description, folder / f"{name}.gds")
    views = {"spec": built.specs[name], "schematic": built.schematics[name], **views}
    return check.check(folder / f"{name}.json", folder / f"{name}.gds", built.table, **views)


def shape(description: dict, layer: str, net: str | None = None) -> dict:
    return next(s for s in description["shapes"] if s["layer"] == layer and s.get("net") == net)


def finger(description: dict, name: str) -> dict:
    return next(f for f in description["fingers"] if f["name"] == name)


def set_edge(layer: str, net: str | None, index: int, value: int):
    """A change that moves one edge of the first shape of a layer and net."""
    def change(description):
        shape(description, layer, net)["rect"][index] = value
    return change


def shift_edge(layer: str, net: str | None, index: int, step: int):
    """A change that shifts one edge of the first shape of a layer and net by a step."""
    def change(description):
        shape(description, layer, net)["rect"][index] += step
    return change


def set_finger(name: str, key: str, value):
    def change(description):
        finger(description, name)[key] = value
    return change


def implants_of(description: dict, bands: list[Shape]):
    kept = [s for s in description["shapes"] if s["layer"] not in ("nsdm", "psdm")]
    description["shapes"] = kept + [band.to_json() for band in bands if band.layer in ("nsdm", "psdm")]


def report(what: str, faults: list[str]):
    print(f"{what}: {faults[0] if faults else 'pass'}" + (f" (+{len(faults) - 1} more)" if len(faults) > 1 else ""))


@pytest.mark.parametrize("name", ["inv_1", "tap_1"])
def test_cell_passes(built, name):
    faults = as_built(built, name)
    report(f"{name} ({built.descriptions[name]['class']}) as built, with its library entry and schematic", faults)
    assert faults == []


def test_lvt_cell_passes(lvt):
    description = lvt.descriptions["pass_1"]
    faults = as_built(lvt, "pass_1")
    drawn = [s["rect"] for s in description["shapes"] if s["layer"] == "lvtn"]
    report(f"pass_1 as built, lvt fingers {[f['name'] for f in description['fingers'] if f['vt'] == 'lvt']}, "
           f"lvtn {drawn} nm", faults)
    assert drawn and faults == []


def test_tap_with_logic_implants(built, tmp_path):
    width = built.descriptions["tap_1"]["template"]["width"]
    faults = redraw(built, tmp_path, "tap_1", lambda d: implants_of(d, wells.wells(built.shape, width, "logic")))
    report("tap_1 with full-width logic implants", faults)
    assert any(line.startswith("implant: nsdm does not cover the tap band") for line in faults)
    band = check.box((0, -built.shape.implant_overhang, width, built.shape.nwell_y))
    assert any(line.startswith(f"implant: nsdm {band} nm reaches outside the tap bands") for line in faults)


@pytest.mark.parametrize("step", [5, -5])
def test_tap_band_moved(built, tmp_path, step):
    low = wells.tap_bands(built.shape)[0]
    width = built.descriptions["tap_1"]["template"]["width"]

    def move(description):
        band = next(s for s in description["shapes"] if s["layer"] == "psdm" and s["rect"][3] == low)
        band["rect"][3] += step
    faults = redraw(built, tmp_path, "tap_1", move)
    report(f"tap_1 with the psdm band over its p-tap ending {step:+} nm off {low} nm", faults)
    drawn, band = ((0, built.shape.implant_overhang, width, edge) for edge in (low + step, low))
    expected = (f"implant: psdm {check.box(drawn)} nm reaches outside the tap bands" if step > 0
                else f"implant: psdm does not cover the tap band {check.box(band)} nm")
    assert len(faults) == 1 and faults[0].startswith(expected)


def test_logic_with_tap_bands(built, tmp_path):
    width = built.descriptions["inv_1"]["template"]["width"]
    faults = redraw(built, tmp_path, "inv_1", lambda d: implants_of(d, wells.wells(built.shape, width, "tap")))
    report("inv_1 with tap_1's implant bands", faults)
    assert any(line.startswith("implant: nsdm does not cover") for line in faults)
    assert any(line.startswith("implant: psdm reaches") for line in faults)


@pytest.mark.parametrize("net, index, value", [("VGND", 3, 235), ("VPWR", 1, 3095)])
def test_rail_narrow(built, tmp_path, net, index, value):
    faults = redraw(built, tmp_path, "inv_1", set_edge("met1", net, index, value))
    report(f"inv_1 with {net} rail 5 nm narrow", faults)
    assert any(line.startswith(f"rail {net}: met1 spans") for line in faults)


def test_pin_off_crossing(built, tmp_path):
    moved = []

    def move(description):
        pin = next(p for p in description["pins"] if p["name"] == "A")
        pin["crossing"][0] += 5
        moved.append(pin["crossing"][0])
        square = shape(description, "li1.pin", "A")["rect"]
        square[0] += 5
        square[2] += 5
        label = next(entry for entry in description["labels"] if entry["text"] == "A")
        label["x"] += 5
    faults = redraw(built, tmp_path, "inv_1", move)
    report("inv_1 with pin A 5 nm off its crossing", faults)
    assert any(line.startswith(f"pin A: crossing x {moved[0]} nm") for line in faults)


def test_pin_removed(built, tmp_path):
    def remove(description):
        description["pins"] = [p for p in description["pins"] if p["name"] != "A"]
        description["shapes"] = [s for s in description["shapes"] if (s["layer"], s.get("net")) != ("li1.pin", "A")]
        description["labels"] = [entry for entry in description["labels"] if entry["text"] != "A"]
    faults = redraw(built, tmp_path, "inv_1", remove)
    report("inv_1 without pin A", faults)
    assert faults == ["pin A: the library entry's signal port has no pin with a crossing in the description"]


def test_pin_not_in_library(built, tmp_path):
    spec = built.specs["inv_1"]
    spec = dataclasses.replace(spec, ports=tuple(port for port in spec.ports if port.name != "A"))
    faults = redraw(built, tmp_path, "inv_1", lambda description: None, spec=spec)
    report("inv_1 against a library entry without port A", faults)
    assert faults == ["pin A: the library entry inv_1 has no such port (ports VGND VNB VPB VPWR Y)"]


@pytest.mark.parametrize("dx, dy, shown", [(135, 0, "135"), (140, 0, None), (100, 100, None), (95, 100, "137.9")])
def test_access_pad_spacing(built, tmp_path, dx, dy, shown):
    pin = next(p for p in built.descriptions["inv_1"]["pins"] if p["name"] == "A")
    x, y = pin["crossing"]
    reach = built.shape.m1_end
    pad = (x - reach, y - reach, x + reach, y + reach)

    # put met1 of Y beside the pad, or off its upper right corner
    x0 = pad[2] + dx
    y0 = pad[1] if dy == 0 else pad[3] + dy
    wire = [x0, y0, x0 + built.shape.m1_wire, y0 + pad[3] - pad[1]]
    faults = redraw(built, tmp_path, "inv_1",
                    lambda d: d["shapes"].append({"layer": "met1", "rect": wire, "net": "Y"}))
    report(f"inv_1 with met1 of Y {math.hypot(dx, dy):.1f} nm from pin A's access pad", faults)
    if shown is None:
        assert faults == []
    else:
        assert faults == [f"pin A: met1 of Y {check.box(wire)} nm lies {shown} nm from the access pad "
                          f"{check.box(pad)} nm, below 140 nm (m1.2)"]


def test_lvtn_removed(lvt, tmp_path):
    def remove(description):
        description["shapes"] = [s for s in description["shapes"] if s["layer"] != "lvtn"]
    faults = redraw(lvt, tmp_path, "pass_1", remove)
    report("pass_1 without its lvtn", faults)
    assert faults and all(line.startswith("lvtn: gate ") for line in faults)
    assert any("of lvt finger MPASS.0: no lvtn covers it whole" in line for line in faults)


@pytest.mark.parametrize("side, index, step", [("bottom", 1, 5), ("right", 2, -5)])
def test_lvtn_enclosure_short(lvt, tmp_path, side, index, step):
    faults = redraw(lvt, tmp_path, "pass_1", shift_edge("lvtn", None, index, step))
    report(f"pass_1 with lvtn {abs(step)} nm short on the {side} of the lvt gate", faults)
    assert len(faults) == 1
    assert f"{side} 175" in faults[0]
    assert faults[0].endswith("lvtn must enclose it by 180 nm on every side (lvtn.4b)")


def test_lvtn_near_edge(lvt, tmp_path):
    margin = template.up(lvt.table.nm("lvtn_space") / 2)
    faults = redraw(lvt, tmp_path, "pass_1", set_edge("lvtn", None, 1, margin - 5))
    report(f"pass_1 with lvtn {margin - 5} nm above the cell's lower edge", faults)
    assert len(faults) == 1 and faults[0].startswith("lvtn: ")
    assert faults[0].endswith(f"{margin} nm inside the outline (lvtn.2 / 2)")


def test_lvtn_corner_bare():
    gate = (405, 370, 555, 790)
    cross = [(225, 370, 735, 790), (405, 190, 555, 970)]
    lack = check.enclosure(gate, cross, 180, 5)
    print(f"lvtn as a cross of {cross} nm around the gate {list(gate)} nm: {lack}")
    assert lack == "a corner of [225, 190, 735, 970] nm is bare"


def test_standard_finger_under_lvtn(lvt, tmp_path):
    description = lvt.descriptions["pass_1"]
    standard = next(f for f in description["fingers"] if f["row"] == "n" and f["vt"] == "std")
    x = lvt.shape.gate_x(standard["column"])
    bottom = lvt.shape.n_bottom
    cover = [x - 200, bottom + 100, x + 200, bottom + 300]
    faults = redraw(lvt, tmp_path, "pass_1", lambda d: d["shapes"].append({"layer": "lvtn", "rect": cover}))
    report(f"pass_1 with lvtn over standard finger {standard['name']}", faults)
    assert len(faults) == 1
    left = x - lvt.table.nm("poly_width") // 2
    assert faults[0].startswith(f"lvtn: {check.box(cover)} nm overlaps the gate [{left}, ")
    assert faults[0].endswith(f"of standard finger {standard['name']}")


@pytest.mark.parametrize("name, finger_name, vt", [("pass_1", "MPASS.0", "std"), ("inv_1", "MN.0", "lvt")])
def test_finger_vt(request, tmp_path, name, finger_name, vt):
    source = request.getfixturevalue("lvt" if name == "pass_1" else "built")
    faults = redraw(source, tmp_path, name, set_finger(finger_name, "vt", vt))
    report(f"{name} with finger {finger_name} described as {vt}", faults)
    device = finger_name.split(".")[0]
    model = "nfet_01v8" if vt == "lvt" else "nfet_01v8_lvt"
    needed = "std" if vt == "lvt" else "lvt"
    assert f"device {device}: finger {finger_name} has vt {vt}, the model {model} needs {needed}" in faults
    lvtn_line = (f"of lvt finger {finger_name}: no lvtn covers it whole" if vt == "lvt"
                 else f"of standard finger {finger_name}")
    assert any(line.startswith("lvtn: ") and lvtn_line in line for line in faults)


@pytest.mark.parametrize("step", [5, -5])
def test_finger_width(built, tmp_path, step):
    def widen(description):
        finger(description, "MN.0")["width"] += step
        diff = next(s for s in description["shapes"] if s["layer"] == "diff" and s["rect"][1] < built.shape.nwell_y)
        diff["rect"][3] += step
    faults = redraw(built, tmp_path, "inv_1", widen)
    report(f"inv_1 with finger MN.0 and its diffusion {step:+} nm", faults)
    assert faults == [f"device MN: fingers MN.0 add up to W {650 + step} nm, the schematic gives W 650 nm"]


def test_finger_of_unknown_device(built, tmp_path):
    faults = redraw(built, tmp_path, "inv_1", set_finger("MN.0", "device", "MX"))
    report("inv_1 with finger MN.0 naming device MX", faults)
    assert faults == [f"finger MN.0: device MX is not in the schematic {ROOT / 'cells' / 'inv_1.spice'}",
                      "device MN: no finger draws it (W 650 nm, nfet_01v8)"]


def test_gate_length_against_schematic(built, tmp_path):
    drawing = built.schematics["inv_1"]
    longer = dataclasses.replace(drawing, devices=[dataclasses.replace(device, l=180) if device.name == "MN" else device
                                                   for device in drawing.devices])
    faults = redraw(built, tmp_path, "inv_1", lambda description: None, schematic=longer)
    report("inv_1 against a schematic with L = 0.18 um for MN", faults)
    assert len(faults) == 1
    assert faults[0].startswith("device MN: finger MN.0 has a gate [405, ")
    assert faults[0].endswith("150 nm long, the schematic gives L 180 nm")


def test_missing_gds(built):
    faults = check.check(built.out / "layout" / "inv_1.json", built.out / "gds" / "absent.gds", built.table)
    report("inv_1 without a GDS", faults)
    assert faults == [f"{built.out / 'gds' / 'absent.gds'}: no GDS"]


def test_missing_description(built, tmp_path):
    faults = check.check(tmp_path / "inv_1.json", built.out / "gds" / "inv_1.gds", built.table)
    report("inv_1 without a description", faults)
    assert faults == [f"{tmp_path / 'inv_1.json'}: no layout description"]


def test_garbled_gds(built, tmp_path):
    path = tmp_path / "inv_1.gds"
    path.write_bytes((built.out / "gds" / "inv_1.gds").read_bytes()[:1000])
    faults = check.check(built.out / "layout" / "inv_1.json", path, built.table)
    report("inv_1 with a cut-off GDS", faults)
    assert len(faults) == 1 and faults[0].startswith(f"{path}: not readable as GDS")


def test_garbled_json(built, tmp_path):
    path = tmp_path / "inv_1.json"
    path.write_text((built.out / "layout" / "inv_1.json").read_text()[:400])
    faults = check.check(path, built.out / "gds" / "inv_1.gds", built.table)
    report("inv_1 with a cut-off description", faults)
    assert len(faults) == 1 and "not readable" in faults[0]


def test_no_shapes(built, tmp_path):
    description = copy.deepcopy(built.descriptions["inv_1"])
    del description["shapes"]
    layout.write_json(description, tmp_path / "inv_1.json")
    faults = check.check(tmp_path / "inv_1.json", built.out / "gds" / "inv_1.gds", built.table)
    report("inv_1 description without shapes", faults)
    assert faults == [f"{tmp_path / 'inv_1.json'}: no 'shapes' entry"]


def test_unknown_layer(built, tmp_path):
    description = copy.deepcopy(built.descriptions["inv_1"])
    description["shapes"][0]["layer"] = "met9"
    layout.write_json(description, tmp_path / "inv_1.json")
    faults = check.check(tmp_path / "inv_1.json", built.out / "gds" / "inv_1.gds", built.table)
    report("inv_1 with a shape on met9", faults)
    assert faults == [f"{tmp_path / 'inv_1.json'}: shapes 0: unknown layer 'met9'"]


def test_gds_without_cell(built, tmp_path):
    description = copy.deepcopy(built.descriptions["inv_1"])
    description["cell"] = "inv_2"
    gds.write(description, tmp_path / "inv_1.gds")
    faults = check.check(built.out / "layout" / "inv_1.json", tmp_path / "inv_1.gds", built.table)
    report("inv_1 with a GDS that holds inv_2", faults)
    assert faults == [f"{tmp_path / 'inv_1.gds'}: no cell 'inv_1'"]


def test_stale_gds(built, tmp_path):
    description = copy.deepcopy(built.descriptions["inv_1"])
    shape(description, "li1", "Y")["rect"][2] += 10
    gds.write(description, tmp_path / "inv_1.gds")
    faults = check.check(built.out / "layout" / "inv_1.json", tmp_path / "inv_1.gds", built.table)
    report("inv_1 with a GDS that differs from its description", faults)
    assert any(line.startswith("gds: li1: 1 shape(s) of the description missing") for line in faults)


def test_nwell_edge(built, tmp_path):
    edge = built.shape.nwell_y + 5
    faults = redraw(built, tmp_path, "inv_1", set_edge("nwell", "VPB", 1, edge))
    report("inv_1 with the n-well edge 5 nm high", faults)
    assert any(line.startswith(f"nwell: lower edge at {edge} nm") for line in faults)


def test_areaid_short(built, tmp_path):
    faults = redraw(built, tmp_path, "inv_1", set_edge("areaid.sc", None, 3, 3325))
    report("inv_1 with areaid.sc 5 nm short", faults)
    assert faults == ["areaid.sc: [0, 0, 960, 3325] nm, not the outline [0, 0, 960, 3330] nm"]


def test_narrow_gate(built, tmp_path):
    def narrow(description):
        diff = next(s for s in description["shapes"] if s["layer"] == "diff" and s["rect"][1] < built.shape.nwell_y)
        diff["rect"][3] = diff["rect"][1] + 415
    faults = redraw(built, tmp_path, "inv_1", narrow)
    report("inv_1 with a 0.415 um nMOS gate under a 0.65 um finger", faults)
    assert faults == ["devices: n row gates (x, W) [(480, 415)] nm differ from the fingers [(480, 650)] nm"]


def test_split_diffusion(built, tmp_path):
    def split(description):
        diff = next(s for s in description["shapes"] if s["layer"] == "diff" and s["rect"][1] < built.shape.nwell_y)
        x0, _, x1, y1 = diff["rect"]
        diff["rect"][3] = 600
        description["shapes"].append({"layer": "diff", "rect": [x0, 600, x1, y1]})
    faults = redraw(built, tmp_path, "inv_1", split)
    report("inv_1 with its nMOS diffusion drawn as two abutting rectangles", faults)
    assert faults == []


@pytest.mark.parametrize("name, rule, expected", [
    ("inv_1", "gate_width_min", "template: the rule table derives no template: KeyError('gate_width_min')"),
    ("tap_1", "implant_diff_enclosure", "implants: the check stopped: KeyError('implant_diff_enclosure')"),
])
def test_missing_rule(built, name, rule, expected):
    table = rules.Rules({key: entry for key, entry in built.table.table.items() if key != rule}, RULES)
    faults = check.check(built.out / "layout" / f"{name}.json", built.out / "gds" / f"{name}.gds", table,
                         spec=built.specs[name], schematic=built.schematics[name])
    report(f"{name} against a rule table without {rule}", faults)
    assert faults == [expected]


def test_command(built, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(cli, "ROOT", ROOT)
    passed = cli.main(["--rules", str(RULES), "--out", str(built.out), "check", "inv_1", "tap_1"])
    shown = capsys.readouterr().out.splitlines()

    # break the VPWR rail of a copy
    broken = tmp_path / "build"
    shutil.copytree(built.out, broken)
    description = json.loads((broken / "layout" / "inv_1.json").read_text())
    shape(description, "met1", "VPWR")["rect"][2] -= 5
    layout.write_json(description, broken / "layout" / "inv_1.json")
    gds.write(description, broken / "gds" / "inv_1.gds")
    failed = cli.main(["--rules", str(RULES), "--out", str(broken), "check", "inv_1"])
    shown_broken = capsys.readouterr().out.splitlines()

    print(f"epilay check on the build: exit {passed}, {shown}; on a broken inv_1: exit {failed}, {shown_broken[-1]}")
    assert passed == 0 and shown == ["epilay check: inv_1: pass", "epilay check: tap_1: pass"]
    assert failed == 1 and shown_broken[-1] == "epilay check: inv_1: FAIL"


@pytest.mark.parametrize("command", ["build", "check"])
def test_empty_cell_list_fails(tmp_path, monkeypatch, capsys, command):
    # a project whose schematic folder matches no cell of the library
    (tmp_path / "cells").mkdir()
    (tmp_path / "rules").mkdir()
    (tmp_path / "cells" / "library.yaml").write_text((ROOT / "cells" / "library.yaml").read_text())
    (tmp_path / "rules" / "sky130.yaml").write_text((ROOT / "rules" / "sky130.yaml").read_text())
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    assert cli.main([command]) == 1
    printed = capsys.readouterr().err
    assert "no cell selected" in printed
    print(f"epilay {command} with no schematic: {printed.strip()}")
