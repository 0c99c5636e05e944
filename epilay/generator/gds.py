"""GDS writer."""

from __future__ import annotations

import datetime
import os
from pathlib import Path

import gdstk

# kit layer and datatype of every layer name in a description
LAYERS = {
    "nwell": (64, 20), "nwell.label": (64, 5), "pwell.label": (64, 59),
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon1": (66, 44),
    "li1": (67, 20), "li1.label": (67, 5), "li1.pin": (67, 16), "mcon": (67, 44),
    "met1": (68, 20), "met1.label": (68, 5), "met1.pin": (68, 16),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "areaid.sc": (81, 4),
}


# a fixed stamp keeps rebuilt GDS byte-identical
EPOCH = datetime.datetime(2000, 1, 1)


def cell_of(description: dict) -> gdstk.Cell:
    cell = gdstk.Cell(description["cell"])
    for shape in description["shapes"]:
        layer, datatype = LAYERS[shape["layer"]]
        x0, y0, x1, y1 = (value / 1000 for value in shape["rect"])
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for label in description["labels"]:
        layer, texttype = LAYERS[label["layer"]]
        cell.add(gdstk.Label(label["text"], (label["x"] / 1000, label["y"] / 1000), layer=layer, texttype=texttype))
    return cell


def write(description: dict, path: Path):
    library = gdstk.Library("epilay", unit=1e-6, precision=1e-9)
    library.add(cell_of(description))
    path = Path(path)
    temporary = path.with_name(f".{path.name}.part")
    path.parent.mkdir(parents=True, exist_ok=True)

    # write beside the view and rename, so that a failed write leaves no half file
    try:
        library.write_gds(str(temporary), timestamp=EPOCH)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)
