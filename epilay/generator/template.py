"""Row cell template."""

from __future__ import annotations

import dataclasses
import math

from ..rules import Rules

# fixed by the library
HEIGHT = 3330
SITE = 480
RAIL_WIDTH = 480
TRACK_PITCH = 370
TRACK_FIRST = 185
TRACKS = 9
COLUMN_FIRST = 240


def up(value: float, grid: int = 5) -> int:
    return int(math.ceil(value / grid - 1e-9) * grid)


def down(value: float, grid: int = 5) -> int:
    return int(math.floor(value / grid + 1e-9) * grid)


@dataclasses.dataclass(frozen=True)
class Template:
    rules: Rules
    height: int
    site: int
    n_bottom: int          # lowest edge of the nMOS row
    n_top: int             # highest edge of the nMOS row
    n_lvt_bottom: int      # lowest edge of an lvt finger, whose lvtn keeps half of lvtn.2 from the cell edge
    p_bottom: int
    p_top: int
    nwell_y: int
    nwell_overhang: int    # past the sides and the top edge
    end_shift: int         # an end contact moves this far towards its gate
    polycon_tracks: tuple  # track indices that may hold poly contacts
    npc_band: tuple        # (y0, y1) of the nitride cut in cells with poly contacts
    rail_contact_y: tuple  # (y0, y1) of the mcon row on the VGND rail
    li_floor: int          # lowest li1 of a signal net in the nMOS row
    contact_floor: int     # lowest diffusion contact in the nMOS row
    implant_overhang: int  # implants past the rails, so that rows share their edge bands
    m1_wire: int           # width of a signal wire on met1
    m1_end: int            # met1 past the centre of an end mcon

    @property
    def wn_max(self) -> int:
        return self.n_top - self.n_bottom

    @property
    def wn_lvt_max(self) -> int:
        return self.n_top - self.n_lvt_bottom

    @property
    def wp_max(self) -> int:
        return self.p_top - self.p_bottom

    def track_y(self, index: int) -> int:
        return TRACK_FIRST + TRACK_PITCH * index

    def column_x(self, column: int) -> int:
        """Centre of contact column (0 at the left edge) on the li1 track grid."""
        return COLUMN_FIRST + SITE * column

    def gate_x(self, gate: int) -> int:
        return SITE * gate

    def width(self, columns: int) -> int:
        return SITE * (columns + 1)


def derive(rules: Rules) -> Template:
    r = rules.nm
    grid = r("grid")
    half_poly_space = r("poly_space") / 2
    half_licon = r("licon_size") / 2

    # rows: keep poly end caps and diffusion clear of the flipped row
    n_bottom = up(max(half_poly_space + r("poly_past_diff"), r("diff_space") / 2), grid)
    p_top = HEIGHT - n_bottom

    # poly contacts sit on two li1 tracks between the rows
    low, high = 3, 4
    low_y, high_y = TRACK_FIRST + TRACK_PITCH * low, TRACK_FIRST + TRACK_PITCH * high
    n_top = down(low_y - half_licon - r("polycon_diff_space"), grid)
    # the n-well edge, which is also the psdm edge, stays licon.9 above the upper poly contacts
    nwell_y = up(high_y + half_licon + r("polycon_psdm_space"), grid)
    p_bottom = up(max(high_y + half_licon + r("polycon_pdiff_space"), nwell_y + r("nwell_pdiff_enclosure")), grid)
    # lvtn stops half of lvtn.2 inside the cell, so that any neighbour's lvtn keeps its distance
    n_lvt_bottom = up(max(n_bottom, r("lvtn_space") / 2 + r("lvtn_gate_enclosure")), grid)
    if n_top - n_lvt_bottom < r("gate_width_min"):
        raise ValueError("the nMOS row leaves no room for an lvt finger")
    if nwell_y - n_top < r("nwell_ndiff_space"):
        raise ValueError("rows leave no room for the n-well edge")

    # an end contact moves inwards until its diffusion keeps half a spacing from the edge
    edge_gap = r("diff_space") / 2
    end_reach = COLUMN_FIRST - half_licon - r("licon_diff_enclosure")
    end_shift = up(max(0, edge_gap - end_reach), grid)
    gate_room = SITE - COLUMN_FIRST - r("poly_width") / 2 - half_licon
    if gate_room - end_shift < r("licon_gate_space"):
        raise ValueError("an end contact cannot clear its gate")

    # nitride cut over both poly contact rows, clear of the diffusion contacts
    npc = (low_y - half_licon - r("npc_polycon_enclosure"), high_y + half_licon + r("npc_polycon_enclosure"))
    if npc[0] - (n_top - r("licon_diff_enclosure_one")) < r("licon_npc_space"):
        raise ValueError("the nitride cut comes too close to the nMOS contacts")

    # rail contacts sit on the cell edge, where the flipped row's own ones land exactly on them
    rail_contact = (-r("mcon_size") // 2, r("mcon_size") // 2)
    li_floor = rail_contact[1] + r("li_space")
    contact_floor = li_floor + r("li_licon_enclosure_one")

    m1_wire = r("mcon_size") + 2 * r("m1_mcon_enclosure")
    m1_end = int(half_licon) + r("m1_mcon_enclosure_one")
    if TRACK_PITCH - m1_wire < r("m1_space"):
        raise ValueError("met1 tracks are too close for the wire width")

    return Template(
        rules=rules, height=HEIGHT, site=SITE,
        n_bottom=n_bottom, n_top=n_top, n_lvt_bottom=n_lvt_bottom, p_bottom=p_bottom, p_top=p_top,
        nwell_y=nwell_y, nwell_overhang=190, end_shift=end_shift,
        polycon_tracks=(low, high), npc_band=(int(npc[0]), int(npc[1])),
        rail_contact_y=rail_contact, li_floor=li_floor, contact_floor=contact_floor, implant_overhang=190, m1_wire=m1_wire, m1_end=m1_end,
    )
