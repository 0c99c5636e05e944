"""Template derivation."""


from epilay import rules
from epilay.generator import template
from epilay.paths import ROOT



def derived():
    return template.derive(rules.load(ROOT / "rules" / "sky130.yaml"))


def test_rows_against_hand_calculation():
    shape = derived()
    # half of poly.2 (0.105) and poly.8 (0.13) below the nMOS row
    assert shape.n_bottom == 235
    assert shape.p_top == 3330 - 235
    # poly contact on track 3 (1.295): half a licon and licon.14 above the nMOS row
    assert shape.n_top == 1295 - 85 - 190
    # poly contact on track 4 (1.665): half a licon and licon.9 (0.11) to the psdm edge, then difftap.8
    assert shape.nwell_y == 1665 + 85 + 110
    assert shape.p_bottom == shape.nwell_y + 180
    # Magic's combined pc-to-pdiff rule (0.235) is then met with room
    assert shape.p_bottom - (1665 + 85) >= 235
    print(f"rows: n {shape.n_bottom}..{shape.n_top}, p {shape.p_bottom}..{shape.p_top}, "
          f"wn_max {shape.wn_max}, wp_max {shape.wp_max}")


def test_nwell_edge_keeps_both_spacings():
    shape = derived()
    assert shape.p_bottom - shape.nwell_y == 180
    assert shape.nwell_y - shape.n_top >= 340
    print(f"n-well edge at {shape.nwell_y} nm")


def test_end_contact_shift_keeps_half_diffusion_space():
    shape = derived()
    # contact centre 240 + shift, enclosure 40: diffusion ends half of difftap.3 (0.135) from the edge
    assert 240 + shape.end_shift - 85 - 40 == 135
    print(f"end contacts move {shape.end_shift} nm towards their gate")


def test_rail_contacts_clear_the_flipped_row():
    shape = derived()
    assert shape.rail_contact_y == (-85, 85)
    # lowest signal li1 in the nMOS row keeps li.3 from the rail contact's li1
    assert shape.li_floor - shape.rail_contact_y[1] == 170
    print(f"signal li1 starts at {shape.li_floor} nm, contacts at {shape.contact_floor} nm")
