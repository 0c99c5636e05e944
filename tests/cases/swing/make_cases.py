"""Swing bench cases, written from the deck generator and then changed."""

from epilay import library
from epilay.models import swing_deck
from epilay.paths import ROOT

HERE = ROOT / "tests" / "cases" / "swing"


def write(name: str, title: str, text: str, changed: bool = True) -> None:
    how = "then changed as the line above says" if changed else "for this cell alone"
    text = text.replace(swing_deck.HEADER[0] + "\n", f"* Swing case: {title}\n", 1)
    text = text.replace(swing_deck.HEADER[1] + "\n",
                        f"* Written by tests/cases/swing/make_cases.py from python -m epilay.models.swing deck, {how}.\n", 1)
    (HERE / name).write_text(text)
    print(f"wrote {name}")


def main() -> None:
    specs = library.load(ROOT / "cells" / "library.yaml")
    load = specs["inv_1"]

    # every vector of gdi_eafa_1
    write("eafa_complete.sp", "gdi_eafa_1 through all eight vectors",
          swing_deck.deck([specs["gdi_eafa_1"]], load), changed=False)

    # one vector of gdi_eafa_1 left out, past the generator's own refusal
    short = [vector for vector in swing_deck.vectors(specs["gdi_eafa_1"])
             if not (vector["A"] and not vector["B"] and vector["CIN"])]
    checked = swing_deck.check_vectors
    swing_deck.check_vectors = lambda spec, applied: None
    try:
        text = swing_deck.deck([specs["gdi_eafa_1"]], load, {"gdi_eafa_1": short})
    finally:
        swing_deck.check_vectors = checked
    write("eafa_missing_vector.sp", "gdi_eafa_1 never sees A=1 B=0 CIN=1", text)

    # the high figure of gdi_and2_1 reads a low level
    text = swing_deck.deck([specs["gdi_and2_1"]], load)
    text = text.replace("param='100*gdi_and2_1_x_v3/vdd'", "param='100*gdi_and2_1_x_v2/vdd'")
    write("and2_wrong_level.sp", "the high figure of gdi_and2_1 reads a low level", text)

    # inv_1 read during its input edge
    text = swing_deck.deck([specs["inv_1"]], load).replace("at=49.9n", "at=50.05n")
    write("inv_edge.sp", "inv_1 read during its input edge", text)

    # one held copy of gdi_and2_1 left out of the static current
    text = swing_deck.deck([specs["gdi_and2_1"]], load)
    text = text.replace("-1e12*min(min(min(gdi_and2_1_i0,gdi_and2_1_i1),gdi_and2_1_i2),gdi_and2_1_i3)",
                        "-1e12*min(min(gdi_and2_1_i0,gdi_and2_1_i1),gdi_and2_1_i2)")
    write("and2_current_short.sp", "the static current of gdi_and2_1 leaves out A=1 B=1", text)

    # VPWR of one copy summed with VPB of another
    text = swing_deck.deck([specs["gdi_and2_1"]], load)
    text = text.replace("gdi_and2_1_i0+gdi_and2_1_w0,gdi_and2_1_i1+gdi_and2_1_w1",
                        "gdi_and2_1_i0+gdi_and2_1_w1,gdi_and2_1_i1+gdi_and2_1_w0")
    write("and2_supply_crossed.sp", "the supply current of gdi_and2_1 sums VPWR and VPB of different copies", text)

    # conb_1, which has no inputs and one vector
    write("conb_complete.sp", "conb_1 at its one vector", swing_deck.deck([specs["conb_1"]], load), changed=False)

    # the high figure of conb_1 reads LO
    text = swing_deck.deck([specs["conb_1"]], load)
    text = text.replace("param='100*conb_1_hi_v0/vdd'", "param='100*conb_1_lo_v0/vdd'")
    write("conb_levels_swapped.sp", "the high figure of conb_1 reads LO", text)

    # the scale of the supply current of conb_1 takes the VPWR read alone
    text = swing_deck.deck([specs["conb_1"]], load)
    text = text.replace("param='-1e12*(conb_1_i0+conb_1_w0)'", "param='-1e12*conb_1_i0+conb_1_w0'")
    write("conb_supply_unscaled.sp", "the supply current of conb_1 scales its VPWR read alone", text)


if __name__ == "__main__":
    main()
