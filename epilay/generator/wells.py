"""Rails, wells, implants and taps of the template."""

from __future__ import annotations

from .geometry import Shape, rect
from .template import HEIGHT, RAIL_WIDTH, Template

RAILS = {"VGND": "bottom", "VPWR": "top"}


def rails(width: int) -> list[Shape]:
    half = RAIL_WIDTH // 2
    return [rect("met1", 0, -half, width, half, "VGND"), rect("met1", 0, HEIGHT - half, width, HEIGHT + half, "VPWR")]


def wells(template: Template, width: int, cls: str) -> list[Shape]:
    over = template.nwell_overhang
    shapes = [rect("nwell", -over, template.nwell_y, width + over, HEIGHT + over, "VPWR" if cls == "tap" else "VPB")]
    if cls == "fill":
        return shapes
    edge = template.implant_overhang
    if cls != "tap":
        return shapes + [rect("nsdm", 0, -edge, width, template.nwell_y), rect("psdm", 0, template.nwell_y, width, HEIGHT + edge)]

    # a tap takes the opposite implant over each of its taps, and the logic cells' own bands elsewhere
    low, high = tap_bands(template)
    return shapes + [
        rect("nsdm", 0, -edge, width, edge), rect("psdm", 0, edge, width, low),
        rect("nsdm", 0, low, width, template.nwell_y), rect("psdm", 0, template.nwell_y, width, high),
        rect("nsdm", 0, high, width, HEIGHT - edge), rect("psdm", 0, HEIGHT - edge, width, HEIGHT + edge),
    ]


def tap_span(template: Template) -> tuple[int, int]:
    """The p-tap's lower and upper edge; the n-tap mirrors it."""
    r = template.rules.nm
    bottom = template.implant_overhang + r("implant_diff_enclosure")
    return bottom, bottom + r("licon_size") + 2 * r("licon_tap_enclosure_one")


def tap_bands(template: Template) -> tuple[int, int]:
    r = template.rules.nm
    low = tap_span(template)[1] + r("implant_diff_enclosure")
    return low, HEIGHT - low


def tap_shapes(template: Template, width: int) -> list[Shape]:
    """A p-tap under VGND and an n-tap under VPWR, each tied straight to its rail."""
    r = template.rules.nm
    size = r("licon_size")
    x0, x1 = r("diff_space") // 2, width - r("diff_space") // 2
    x = width // 2
    t0, t1 = tap_span(template)
    shapes = []
    for net, bottom in (("VGND", True), ("VPWR", False)):
        licon = (t0 + r("licon_tap_enclosure_one"), t1 - r("licon_tap_enclosure_one"))
        contact = template.rail_contact_y
        tap = (t0, t1)
        li = (contact[0], licon[1] + r("li_licon_enclosure_one"))
        if not bottom:
            licon, contact, tap, li = (tuple(sorted(HEIGHT - v for v in pair)) for pair in (licon, contact, tap, li))
        shapes += [
            rect("tap", x0, tap[0], x1, tap[1], net),
            rect("licon1", x - size // 2, licon[0], x + size // 2, licon[1], net),
            rect("li1", x - size // 2, li[0], x + size // 2, li[1], net),
            rect("mcon", x - size // 2, contact[0], x + size // 2, contact[1], net),
        ]
    return shapes
