"""Template check tests."""

import copy
import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from epilay import check, cli, gds, layout, library, netlist, rules, template
from epilay.geometry import Shape

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "rules" / "sky130.yaml"


@dataclasses.dataclass
class Built:
    out: Path
    table: rules.Rules
    shape: template.Template
    descriptions: dict


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    table = rules.load(RULES)
    cells = library.load(ROOT / "cells" / "library.yaml")
    shape = template.derive(table)
    descriptions = {}
    for name in ("inv_1", "tap_1"):
        schematic = netlist.read(ROOT / "cells" / f"{name}.spice", cells[name], table, shape.wn_max, shape.wp_max,
                                 search=[ROOT / "cells"])
        descriptions[name] = layout.build(cells[name], schematic, shape)
        layout.write_json(descriptions[name], out / "layout" / f"{name}.json")
        gds.write(descriptions[name], out / "gds" / f"{name}.gds")
    return Built(out, table, shape, descriptions)


def redraw(built, folder: Path, name: str, change) -> list[str]:
    """Check a changed copy of a built cell, its GDS written from the changed description."""
    description = copy.deepcopy(built.descriptions[name])
    change(description)
    layout.write_json(description, folder / f"{name}.json")
    gds.write(description, folder / f"{name}.gds")
    return check.check(folder / f"{name}.json", folder / f"{name}.gds", built.table)


def shape(description: dict, layer: str, net: str | None = None) -> dict:
    return next(s for s in description["shapes"] if s["layer"] == layer and s.get("net") == net)


def set_edge(layer: str, net: str | None, index: int, value: int):
    """A change that moves one edge of the first shape of a layer and net."""
    def change(description):
        shape(description, layer, net)["rect"][index] = value
    return change


def implants_of(description: dict, bands: list[Shape]):
    kept = [s for s in description["shapes"] if s["layer"] not in ("nsdm", "psdm")]
    description["shapes"] = kept + [band.to_json() for band in bands if band.layer in ("nsdm", "psdm")]


def report(what: str, faults: list[str]):
    print(f"{what}: {faults[0] if faults else 'pass'}" + (f" (+{len(faults) - 1} more)" if len(faults) > 1 else ""))


@pytest.mark.parametrize("name", ["inv_1", "tap_1"])
def test_cell_passes(built, name):
    faults = check.check(built.out / "layout" / f"{name}.json", built.out / "gds" / f"{name}.gds", built.table)
    report(f"{name} ({built.descriptions[name]['class']}) as built", faults)
    assert faults == []


def test_tap_with_logic_implants(built, tmp_path):
    width = built.descriptions["tap_1"]["template"]["width"]
    faults = redraw(built, tmp_path, "tap_1", lambda d: implants_of(d, layout.wells(built.shape, width, "logic")))
    report("tap_1 with full-width logic implants", faults)
    assert any("nsdm touches p-tap" in line for line in faults)
    assert any("n-tap" in line and "not enclosed by nsdm" in line for line in faults)


def test_logic_with_tap_bands(built, tmp_path):
    width = built.descriptions["inv_1"]["template"]["width"]
    faults = redraw(built, tmp_path, "inv_1", lambda d: implants_of(d, layout.wells(built.shape, width, "tap")))
    report("inv_1 with tap_1's implant bands", faults)
    assert any(line.startswith("implant: nsdm does not cover") for line in faults)
    assert any(line.startswith("implant: psdm reaches") for line in faults)


@pytest.mark.parametrize("net, index, value", [("VGND", 3, 235), ("VPWR", 1, 3095)])
def test_rail_narrow(built, tmp_path, net, index, value):
    faults = redraw(built, tmp_path, "inv_1", set_edge("met1", net, index, value))
    report(f"inv_1 with {net} rail 5 nm narrow", faults)
    assert any(line.startswith(f"rail {net}: met1 spans") for line in faults)


def test_pin_off_crossing(built, tmp_path):
    def move(description):
        pin = next(p for p in description["pins"] if p["name"] == "A")
        pin["crossing"][0] += 5
        square = shape(description, "li1.pin", "A")["rect"]
        square[0] += 5
        square[2] += 5
        label = next(entry for entry in description["labels"] if entry["text"] == "A")
        label["x"] += 5
    faults = redraw(built, tmp_path, "inv_1", move)
    report("inv_1 with pin A 5 nm off its crossing", faults)
    assert any(line.startswith("pin A: crossing x 245 nm") for line in faults)


def test_missing_gds(built):
    faults = check.check(built.out / "layout" / "inv_1.json", built.out / "gds" / "absent.gds", built.table)
    report("inv_1 without a GDS", faults)
    assert faults == [f"{built.out / 'gds' / 'absent.gds'}: no GDS"]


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
    faults = redraw(built, tmp_path, "inv_1", set_edge("nwell", "VPB", 1, 1810))
    report("inv_1 with the n-well edge 5 nm high", faults)
    assert any(line.startswith("nwell: lower edge at 1810 nm") for line in faults)


def test_areaid_short(built, tmp_path):
    faults = redraw(built, tmp_path, "inv_1", set_edge("areaid.sc", None, 3, 3325))
    report("inv_1 with areaid.sc 5 nm short", faults)
    assert faults == ["areaid.sc: [0, 0, 960, 3325] nm, not the outline [0, 0, 960, 3330] nm"]


def test_narrow_gate(built, tmp_path):
    def narrow(description):
        diff = next(s for s in description["shapes"] if s["layer"] == "diff" and s["rect"][1] < 1805)
        diff["rect"][3] = diff["rect"][1] + 415
    faults = redraw(built, tmp_path, "inv_1", narrow)
    report("inv_1 with a 0.415 um nMOS gate", faults)
    assert any("width 415 nm, below the minimum 420 nm" in line for line in faults)
    assert any(line.startswith("devices: n row gates") for line in faults)


def test_split_diffusion(built, tmp_path):
    def split(description):
        diff = next(s for s in description["shapes"] if s["layer"] == "diff" and s["rect"][1] < 1805)
        x0, _, x1, y1 = diff["rect"]
        diff["rect"][3] = 600
        description["shapes"].append({"layer": "diff", "rect": [x0, 600, x1, y1]})
    faults = redraw(built, tmp_path, "inv_1", split)
    report("inv_1 with its nMOS diffusion drawn as two abutting rectangles", faults)
    assert faults == []


def test_missing_rule(built):
    table = rules.Rules({key: rule for key, rule in built.table.table.items() if key != "gate_width_min"}, RULES)
    faults = check.check(built.out / "layout" / "inv_1.json", built.out / "gds" / "inv_1.gds", table)
    report("inv_1 against a rule table without gate_width_min", faults)
    assert faults == ["devices: the check stopped: KeyError('gate_width_min')"]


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
