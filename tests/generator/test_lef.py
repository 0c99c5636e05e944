"""LEF writer tests against a hand-worked macro of inv_1."""

import copy

import pytest

from epilay.generator import lef
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "lef"


def pin(name, direction, use, layer):
    return {"name": name, "direction": direction, "use": use, "layer": layer}


# inv_1 cut down to one shape of each kind: a gate contact on A, a drain strap on Y given out of order,
# the two rails with their li1 taps, the n-well, and shapes that never reach the LEF
INV_1 = {
    "cell": "inv_1",
    "class": "logic",
    "template": {"height": 3330, "site": 480, "sites": 2, "width": 960, "nwell_y": 1860},
    "pins": [pin("A", "input", "signal", "li1"), pin("VGND", "inout", "ground", "met1"),
             pin("VNB", "inout", "ground", "pwell"), pin("VPB", "inout", "power", "nwell"),
             pin("VPWR", "inout", "power", "met1"), pin("Y", "output", "signal", "li1")],
    "shapes": [
        {"layer": "nwell", "net": "VPB", "rect": [-190, 1860, 1150, 3520]},
        {"layer": "poly", "net": "A", "rect": [465, 235, 615, 3095]},
        {"layer": "licon1", "net": "Y", "rect": [165, 335, 335, 505]},
        {"layer": "li1", "net": "Y", "rect": [155, 2405, 345, 3075]},
        {"layer": "li1", "net": "Y", "rect": [155, 255, 345, 585]},
        {"layer": "li1", "net": "A", "rect": [535, 1210, 865, 1380]},
        {"layer": "li1", "net": "VGND", "rect": [635, -85, 805, 640]},
        {"layer": "li1", "net": "VPWR", "rect": [635, 2690, 805, 3415]},
        {"layer": "met1", "net": "VGND", "rect": [0, -240, 960, 240]},
        {"layer": "met1", "net": "VPWR", "rect": [0, 3090, 960, 3570]},
        {"layer": "li1.pin", "net": "Y", "rect": [155, 255, 345, 585]},
    ],
}


def test_inv_1_macro_by_hand():
    expected = (CASES / "inv_1.lef").read_text()
    written = lef.macro(INV_1)
    print(f"inv_1: {len(written.splitlines())} lines written, {len(expected.splitlines())} worked by hand")
    assert written == expected


def test_internal_net_becomes_an_obstruction():
    description = copy.deepcopy(INV_1)
    description["shapes"].append({"layer": "li1", "net": "N1", "rect": [400, 1500, 570, 1700]})
    description["shapes"].append({"layer": "met1", "net": "N1", "rect": [400, 1500, 700, 1640]})
    written = lef.macro(description)
    obstruction = written[written.index("  OBS"):written.index("END inv_1")]
    assert obstruction == ("  OBS\n    LAYER li1 ;\n      RECT 0.4 1.5 0.57 1.7 ;\n"
                           "    LAYER met1 ;\n      RECT 0.4 1.5 0.7 1.64 ;\n  END\n")
    assert "N1" not in written


def test_pwell_pin_covers_the_lower_half():
    written = lef.macro(INV_1)
    vnb = written[written.index("  PIN VNB"):written.index("  END VNB")]
    assert "LAYER pwell ;\n        RECT 0 0 0.96 1.86 ;" in vnb


@pytest.mark.parametrize("value, text", [(0, "0"), (-0.4, "0"), (1860, "1.86"), (-85, "-0.085"), (3330, "3.33")])
def test_um_drops_trailing_zeros(value, text):
    assert lef.um(value) == text


def test_unknown_class_fails():
    description = copy.deepcopy(INV_1)
    description["class"] = "nokit"
    with pytest.raises(KeyError):
        lef.macro(description)
