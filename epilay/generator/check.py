"""Template check."""

from __future__ import annotations

import dataclasses
import json
from collections import Counter
from pathlib import Path

import gdstk

from .gds import LAYERS
from .geometry import covered, gap, overlaps, touches
from .wells import wells
from ..library import CLASSES, CellSpec
from ..netlist import Schematic
from ..rules import Rules
from .template import COLUMN_FIRST, HEIGHT, RAIL_WIDTH, SITE, TRACK_FIRST, TRACK_PITCH, TRACKS, Template, derive, up

RAILS = {"VGND": 0, "VPWR": HEIGHT}
TEMPLATE_KEYS = ("height", "site", "sites", "width", "nwell_y")
KEYS = ("cell", "class", "template", "shapes", "labels", "pins", "fingers")
NAMES = {pair: name for name, pair in LAYERS.items()}

# li1 tracks that a signal pin may use, the rail tracks excluded
PIN_TRACKS = range(1, TRACKS - 1)


@dataclasses.dataclass
class Cell:
    description: dict
    template: Template
    width: int
    rects: dict[str, list[tuple]]
    labels: list[tuple]
    polygons: dict[str, list]
    spec: CellSpec | None = None
    schematic: Schematic | None = None


@dataclasses.dataclass(frozen=True)
class Gate:
    rect: tuple   # bounds of one region of poly over diffusion
    exact: bool   # False when the region is no rectangle
    row: str
    x: int


def box(rect) -> str:
    return f"[{', '.join(str(value) for value in rect)}]"


def integer(value) -> bool:
    return isinstance(value, int) and not isinstance(value, bool)


def rectangle(points) -> tuple | None:
    """The nm rectangle that a polygon outlines, or None when it is any other shape."""
    corners = [(round(x * 1000), round(y * 1000)) for x, y in points]
    edges = list(zip(corners, corners[1:] + corners[:1]))
    if len(corners) < 4 or any(a[0] != b[0] and a[1] != b[1] for a, b in edges):
        return None
    xs, ys = [x for x, _ in corners], [y for _, y in corners]
    bounds = (min(xs), min(ys), max(xs), max(ys))
    area = abs(sum(a[0] * b[1] - b[0] * a[1] for a, b in edges)) // 2
    if area == 0 or area != (bounds[2] - bounds[0]) * (bounds[3] - bounds[1]):
        return None
    return bounds


def connected(rects: list[tuple], seed: tuple) -> list[tuple]:
    """Every rectangle joined to the seed through rectangles that overlap or share an edge."""
    group, frontier = [], [seed]
    left = list(rects)
    while frontier:
        current = frontier.pop()
        joined = [rect for rect in left if touches(rect, current)]
        left = [rect for rect in left if rect not in joined]
        group += joined
        frontier += joined
    return group


def bounding(rects: list[tuple]) -> tuple:
    return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))


def distance(value: float) -> str:
    return f"{round(value, 1):g}"


# reading

def read_description(path: Path) -> tuple[dict | None, list[str]]:
    try:
        description = json.loads(path.read_text())
    except FileNotFoundError:
        return None, [f"{path}: no layout description"]
    except (OSError, ValueError) as error:
        return None, [f"{path}: not readable: {error}"]
    if not isinstance(description, dict):
        return None, [f"{path}: not a layout description (a JSON object)"]

    faults = [f"{path}: no '{key}' entry" for key in KEYS if key not in description]
    if faults:
        return None, faults
    if not isinstance(description["cell"], str) or not description["cell"]:
        faults.append(f"{path}: cell name {description['cell']!r} is not a string")
    if description["class"] not in CLASSES:
        faults.append(f"{path}: class {description['class']!r} is not one of {', '.join(CLASSES)}")
    frame = description["template"]
    if not isinstance(frame, dict):
        faults.append(f"{path}: 'template' is not a mapping")
    else:
        faults += [f"{path}: template: '{key}' is not an integer" for key in TEMPLATE_KEYS
                   if not integer(frame.get(key))]
    faults += entries(path, description, "shapes", shape_fault)
    faults += entries(path, description, "labels", label_fault)
    faults += entries(path, description, "pins", pin_fault)
    faults += entries(path, description, "fingers", finger_fault)
    return (None if faults else description), faults


def entries(path: Path, description: dict, key: str, judge) -> list[str]:
    if not isinstance(description[key], list):
        return [f"{path}: '{key}' is not a list"]
    faults = []
    for index, entry in enumerate(description[key]):
        fault = judge(entry) if isinstance(entry, dict) else "not a mapping"
        if fault:
            faults.append(f"{path}: {key} {index}: {fault}")
    return faults


def known(layer) -> bool:
    return isinstance(layer, str) and layer in LAYERS


def shape_fault(entry: dict) -> str | None:
    if not known(entry.get("layer")):
        return f"unknown layer {entry.get('layer')!r}"
    rect = entry.get("rect")
    if not isinstance(rect, list) or len(rect) != 4 or not all(integer(value) for value in rect):
        return f"rect {rect!r} is not four integers"
    if rect[0] >= rect[2] or rect[1] >= rect[3]:
        return f"rect {box(rect)} is empty or inverted"
    return None


def label_fault(entry: dict) -> str | None:
    if not known(entry.get("layer")):
        return f"unknown layer {entry.get('layer')!r}"
    if not isinstance(entry.get("text"), str) or not integer(entry.get("x")) or not integer(entry.get("y")):
        return "a label needs a text and integer x and y"
    return None


def pin_fault(entry: dict) -> str | None:
    if not isinstance(entry.get("name"), str) or not isinstance(entry.get("use"), str):
        return "a pin needs a name and a use"
    crossing = entry.get("crossing")
    if entry["use"] == "signal" and not (isinstance(crossing, list) and len(crossing) == 2
                                         and all(integer(value) for value in crossing)):
        return f"signal pin {entry['name']} has no crossing [x, y]"
    return None


def finger_fault(entry: dict) -> str | None:
    if not isinstance(entry.get("name"), str) or not isinstance(entry.get("device"), str):
        return "a finger needs a name and a device"
    if entry.get("row") not in ("n", "p"):
        return f"finger {entry['name']}: row {entry.get('row')!r} is not n or p"
    if entry.get("vt") not in ("std", "lvt"):
        return f"finger {entry['name']}: vt {entry.get('vt')!r} is not std or lvt"
    if not integer(entry.get("column")) or not integer(entry.get("width")):
        return f"finger {entry['name']}: column and width are not integers"
    return None


def read_gds(path: Path, name: str) -> tuple[tuple | None, list[str]]:
    """The cell's rectangles, labels and polygons by layer name."""
    if not path.is_file():
        return None, [f"{path}: no GDS"]
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        return None, [f"{path}: not readable as GDS: {error}"]
    cells = [cell for cell in library.cells if cell.name == name]
    if not cells:
        return None, [f"{path}: no cell '{name}'"]

    # sort polygons and labels by layer name
    faults = []
    rects = {layer: [] for layer in LAYERS}
    polygons = {layer: [] for layer in LAYERS}
    for polygon in cells[0].get_polygons():
        pair = (polygon.layer, polygon.datatype)
        if pair not in NAMES:
            faults.append(f"{path}: a polygon on {pair[0]}/{pair[1]}, a layer the template does not use")
            continue
        rect = rectangle(polygon.points)
        if rect is None:
            faults.append(f"{path}: a polygon on {NAMES[pair]} is not a rectangle")
            continue
        rects[NAMES[pair]].append(rect)
        polygons[NAMES[pair]].append(polygon)
    labels = []
    for label in cells[0].get_labels():
        pair = (label.layer, label.texttype)
        if pair not in NAMES:
            faults.append(f"{path}: label '{label.text}' on {pair[0]}/{pair[1]}, a layer the template does not use")
            continue
        labels.append((NAMES[pair], label.text, round(label.origin[0] * 1000), round(label.origin[1] * 1000)))
    return (rects, labels, polygons), faults


# template rows

def outline(cell: Cell) -> list[str]:
    frame = cell.description["template"]
    faults = []
    if frame["height"] != HEIGHT:
        faults.append(f"outline: height {frame['height']} nm, not {HEIGHT} nm")
    if frame["site"] != SITE:
        faults.append(f"outline: site {frame['site']} nm, not {SITE} nm")
    if cell.width <= 0 or cell.width % SITE:
        faults.append(f"outline: width {cell.width} nm is not a whole number of {SITE} nm sites")
    elif frame["sites"] * SITE != cell.width:
        faults.append(f"outline: {frame['sites']} sites do not make the width {cell.width} nm")

    # measure the GDS width on the cell boundary
    boundary = cell.rects["areaid.sc"]
    if boundary:
        drawn = bounding(boundary)
        if drawn[2] - drawn[0] != cell.width:
            faults.append(f"outline: the GDS is {drawn[2] - drawn[0]} nm wide (areaid.sc), "
                          f"the description {cell.width} nm")
    return faults


def rails(cell: Cell) -> list[str]:
    faults = []
    for net, y in RAILS.items():
        band = (0, y - RAIL_WIDTH // 2, cell.width, y + RAIL_WIDTH // 2)
        group = connected(cell.rects["met1"], band)
        if not group:
            faults.append(f"rail {net}: no met1 on the band {box(band)} nm")
        elif bounding(group) != band:
            faults.append(f"rail {net}: met1 spans {box(bounding(group))} nm, not the band {box(band)} nm")
        elif not covered(band, group):
            faults.append(f"rail {net}: met1 leaves gaps in the band {box(band)} nm")
    return faults


def nwell(cell: Cell) -> list[str]:
    wells = cell.rects["nwell"]
    if len(wells) != 1:
        return [f"nwell: {len(wells)} rectangles, not one"]
    x0, y0, x1, y1 = wells[0]
    faults = []
    described = cell.description["template"]["nwell_y"]
    if described != cell.template.nwell_y:
        faults.append(f"nwell: the description puts the edge at {described} nm, "
                      f"the template at {cell.template.nwell_y} nm")
    if y0 != cell.template.nwell_y:
        faults.append(f"nwell: lower edge at {y0} nm, not at the template's {cell.template.nwell_y} nm")
    if x0 > 0 or x1 < cell.width:
        faults.append(f"nwell: spans x {x0} to {x1} nm, short of the cell's 0 to {cell.width} nm")
    if y1 <= HEIGHT:
        faults.append(f"nwell: top edge at {y1} nm does not pass the cell top {HEIGHT} nm")
    return faults


def implants(cell: Cell) -> list[str]:
    cls = cell.description["class"]
    if cls == "logic":
        return logic_implants(cell)
    if cls == "tap":
        return tap_implants(cell)
    return [f"implant: a {cls} cell draws {layer}" for layer in ("diff", "tap") if cell.rects[layer]]


def logic_implants(cell: Cell) -> list[str]:
    edge = cell.template.nwell_y
    below, above = (0, 0, cell.width, edge), (0, edge, cell.width, HEIGHT)
    nsdm, psdm = cell.rects["nsdm"], cell.rects["psdm"]
    faults = []
    if not covered(below, nsdm):
        faults.append(f"implant: nsdm does not cover {box(below)} nm")
    if not covered(above, psdm):
        faults.append(f"implant: psdm does not cover {box(above)} nm")
    if any(rect[3] > edge for rect in nsdm):
        faults.append(f"implant: nsdm reaches {max(rect[3] for rect in nsdm)} nm, above the n-well edge {edge} nm")
    if any(rect[1] < edge for rect in psdm):
        faults.append(f"implant: psdm reaches {min(rect[1] for rect in psdm)} nm, below the n-well edge {edge} nm")
    if cell.rects["tap"]:
        faults.append(f"implant: a logic cell draws {len(cell.rects['tap'])} tap(s); taps belong in the tap cell")
    return faults


def tap_implants(cell: Cell) -> list[str]:
    edge = cell.template.nwell_y
    taps = cell.rects["tap"]
    kinds = (("p-tap", [t for t in taps if t[3] <= edge]), ("n-tap", [t for t in taps if t[1] >= edge]))
    faults = [f"implant: tap {box(t)} nm straddles the n-well edge {edge} nm" for t in taps if t[1] < edge < t[3]]
    if cell.rects["diff"]:
        faults.append("implant: the tap cell draws diffusion")
    faults += [f"implant: the tap cell has no {kind}" for kind, found in kinds if not found]

    # compare the implant bands with the template's
    expected = wells(cell.template, cell.width, "tap")
    for layer in ("nsdm", "psdm"):
        bands = [shape.rect for shape in expected if shape.layer == layer]
        faults += [f"implant: {layer} does not cover the tap band {box(band)} nm"
                   for band in bands if not covered(band, cell.rects[layer])]
        faults += [f"implant: {layer} {box(rect)} nm reaches outside the tap bands "
                   f"{', '.join(box(band) for band in bands)} nm"
                   for rect in cell.rects[layer] if not covered(rect, bands)]
    return faults


def areaid(cell: Cell) -> list[str]:
    found = cell.rects["areaid.sc"]
    frame = (0, 0, cell.width, HEIGHT)
    if len(found) != 1:
        return [f"areaid.sc: {len(found)} rectangles, not one"]
    if found[0] != frame:
        return [f"areaid.sc: {box(found[0])} nm, not the outline {box(frame)} nm"]
    return []


def pins(cell: Cell) -> list[str]:
    half = cell.template.rules.nm("mcon_size") // 2
    names = [pin["name"] for pin in cell.description["pins"]]
    faults = [f"pin {name}: {names.count(name)} pin entries, not one"
              for name in sorted(set(names)) if names.count(name) > 1]
    for pin in cell.description["pins"]:
        if pin["use"] != "signal":
            continue
        name = pin["name"]
        x, y = pin["crossing"]
        if not (0 < x < cell.width and (x - COLUMN_FIRST) % SITE == 0):
            faults.append(f"pin {name}: crossing x {x} nm is not on an li1 track "
                          f"({COLUMN_FIRST} + {SITE} k nm) inside the cell")
        track, rest = divmod(y - TRACK_FIRST, TRACK_PITCH)
        if rest or track not in PIN_TRACKS:
            faults.append(f"pin {name}: crossing y {y} nm is not on a free li1 track "
                          f"({TRACK_FIRST} + {TRACK_PITCH} j nm, j {PIN_TRACKS[0]} to {PIN_TRACKS[-1]})")
        square = (x - half, y - half, x + half, y + half)
        if not covered(square, cell.rects["li1"]):
            faults.append(f"pin {name}: li1 does not cover the mcon square {box(square)} nm")
        if ("li1.label", name, x, y) not in cell.labels:
            faults.append(f"pin {name}: no li1 label '{name}' at ({x}, {y}) nm")

    for net, y in RAILS.items():
        on_rail = [label for label in cell.labels if label[:2] == ("met1.label", net)
                   and 0 <= label[2] <= cell.width and abs(label[3] - y) <= RAIL_WIDTH // 2]
        if not on_rail:
            faults.append(f"pin {net}: no met1 label '{net}' on its rail")
    return faults


def ports(cell: Cell) -> list[str]:
    spec = cell.spec
    if spec is None:
        return []
    faults = []
    if spec.name != cell.description["cell"]:
        faults.append(f"library: the description draws {cell.description['cell']}, the library entry is {spec.name}")

    # give every port of the library entry its pin, a signal port on a crossing
    described = {pin["name"]: pin for pin in cell.description["pins"]}
    for port in spec.ports:
        pin = described.get(port.name)
        if pin is None:
            kind = "signal port has no pin with a crossing" if port.use == "signal" else f"{port.use} port has no pin"
            faults.append(f"pin {port.name}: the library entry's {kind} in the description")
        elif (pin.get("direction"), pin["use"]) != (port.direction, port.use):
            faults.append(f"pin {port.name}: {pin.get('direction')} {pin['use']} in the description, "
                          f"{port.direction} {port.use} in the library entry")

    # refuse pins that the library entry does not hold
    for pin in cell.description["pins"]:
        if pin["name"] not in spec.port_names:
            faults.append(f"pin {pin['name']}: the library entry {spec.name} has no such port "
                          f"(ports {' '.join(spec.port_names)})")
    return faults


def access(cell: Cell) -> list[str]:
    rules = cell.template.rules
    reach, space = cell.template.m1_end, rules.nm("m1_space")
    named = f"({rules['m1_space'].rule})"
    metal = [shape for shape in cell.description["shapes"] if shape["layer"] == "met1"]
    faults = []
    for pin in cell.description["pins"]:
        if pin["use"] != "signal":
            continue

        # square the pad: the router may turn the met1 of its access mcon either way
        x, y = pin["crossing"]
        pad = (x - reach, y - reach, x + reach, y + reach)
        for shape in metal:
            if shape.get("net") == pin["name"]:
                continue
            apart = gap(pad, tuple(shape["rect"]))
            if apart < space:
                faults.append(f"pin {pin['name']}: met1 of {shape.get('net') or 'no net'} {box(shape['rect'])} nm "
                              f"lies {distance(apart)} nm from the access pad {box(pad)} nm, below {space} nm {named}")
    return faults


def drawn_gates(cell: Cell) -> list[Gate]:
    gates = []
    # merge each layer first: gdstk splits an AND result along the edges of its operands
    poly, diff = (gdstk.boolean(cell.polygons[layer], [], "or") for layer in ("poly", "diff"))
    for polygon in gdstk.boolean(gdstk.boolean(poly, diff, "and"), [], "or"):
        exact = rectangle(polygon.points)
        (x0, y0), (x1, y1) = polygon.bounding_box()
        bounds = exact or tuple(round(value * 1000) for value in (x0, y0, x1, y1))
        row = "n" if bounds[1] + bounds[3] < 2 * cell.template.nwell_y else "p"
        gates.append(Gate(bounds, exact is not None, row, (bounds[0] + bounds[2]) // 2))
    return gates


def under(cell: Cell, finger: dict, gates: list[Gate]) -> list[Gate]:
    """The drawn gates at a finger's row and column."""
    x = cell.template.gate_x(finger["column"])
    return [gate for gate in gates if gate.row == finger["row"] and gate.x == x]


def devices(cell: Cell) -> list[str]:
    rules = cell.template.rules
    length = rules.nm("poly_width")
    named = f"({rules['poly_width'].rule})"
    faults = []
    drawn = {"n": [], "p": []}
    for gate in drawn_gates(cell):
        if not gate.exact:
            faults.append(f"gate: poly over diffusion within {box(gate.rect)} nm is not a rectangle")
            continue
        x0, y0, x1, y1 = gate.rect
        if x1 - x0 != length:
            faults.append(f"gate {box(gate.rect)} nm: length {x1 - x0} nm along x, "
                          f"not the poly width {length} nm {named}")
        drawn[gate.row].append((gate.x, y1 - y0))

    # compare the gates with the description's fingers, left to right
    for row in ("n", "p"):
        fingers = sorted((f["column"], f["width"]) for f in cell.description["fingers"] if f["row"] == row)
        expected = [(cell.template.gate_x(column), width) for column, width in fingers]
        if sorted(drawn[row]) != expected:
            faults.append(f"devices: {row} row gates (x, W) {sorted(drawn[row])} nm "
                          f"differ from the fingers {expected} nm")
    return faults


def enclosure(gate: tuple, cover: list[tuple], need: int, grid: int) -> str | None:
    """What the cover lacks around a gate grown by need on every side, or None."""
    x0, y0, x1, y1 = gate
    grown = (x0 - need, y0 - need, x1 + need, y1 + need)
    if covered(grown, cover):
        return None
    if not covered(gate, cover):
        return "no lvtn covers it whole"

    # measure each side in grid steps
    sides = {"left": lambda e: (x0 - e, y0, x0, y1), "bottom": lambda e: (x0, y0 - e, x1, y0),
             "right": lambda e: (x1, y0, x1 + e, y1), "top": lambda e: (x0, y1, x1, y1 + e)}
    held = {}
    for side, strip in sides.items():
        reach = 0
        while reach < need and covered(strip(min(reach + grid, need)), cover):
            reach = min(reach + grid, need)
        held[side] = reach
    if min(held.values()) >= need:
        return f"a corner of {box(grown)} nm is bare"
    return f"enclosure {', '.join(f'{side} {reach}' for side, reach in held.items())} nm"


def lvtn(cell: Cell) -> list[str]:
    rules = cell.template.rules
    need, grid = rules.nm("lvtn_gate_enclosure"), rules.nm("grid")
    named = f"({rules['lvtn_gate_enclosure'].rule})"
    cover = cell.rects["lvtn"]
    gates = drawn_gates(cell)
    owners = {}
    faults = []

    # enclose every gate of an lvt finger
    for finger in cell.description["fingers"]:
        found = under(cell, finger, gates)
        for gate in found:
            owners.setdefault(gate, []).append(finger)
        if finger["vt"] != "lvt":
            continue
        if not found:
            faults.append(f"lvtn: lvt finger {finger['name']} has no drawn gate at x "
                          f"{cell.template.gate_x(finger['column'])} nm in the {finger['row']} row")
        for gate in found:
            lack = enclosure(gate.rect, cover, need, grid)
            if lack:
                faults.append(f"lvtn: gate {box(gate.rect)} nm of lvt finger {finger['name']}: {lack}; "
                              f"lvtn must enclose it by {need} nm on every side {named}")

    # keep lvtn off every other gate
    for gate in gates:
        fingers = owners.get(gate, [])
        if any(finger["vt"] == "lvt" for finger in fingers):
            continue
        owner = ", ".join(f"standard finger {finger['name']}" for finger in fingers) or "no finger"
        faults += [f"lvtn: {box(rect)} nm overlaps the gate {box(gate.rect)} nm of {owner}"
                   for rect in cover if overlaps(rect, gate.rect)]

    # keep half of lvtn.2 inside the outline, so that the lvtn of abutting cells keeps its distance
    margin = up(rules.nm("lvtn_space") / 2, grid)
    inner = (margin, margin, cell.width - margin, HEIGHT - margin)
    faults += [f"lvtn: {box(rect)} nm reaches past {box(inner)} nm, {margin} nm inside the outline "
               f"({rules['lvtn_space'].rule} / 2)" for rect in cover if not covered(rect, [inner])]
    return faults


def schematic_devices(cell: Cell) -> list[str]:
    drawing = cell.schematic
    if drawing is None:
        return []
    faults = []
    if drawing.name != cell.description["cell"]:
        faults.append(f"schematic: {drawing.path} holds {drawing.name}, the description {cell.description['cell']}")
    gates = drawn_gates(cell)
    fingers = cell.description["fingers"]
    names = {device.name for device in drawing.devices}
    faults += [f"finger {finger['name']}: device {finger['device']} is not in the schematic {drawing.path}"
               for finger in fingers if finger["device"] not in names]

    for device in drawing.devices:
        own = [finger for finger in fingers if finger["device"] == device.name]
        if not own:
            faults.append(f"device {device.name}: no finger draws it (W {device.w} nm, {device.model})")
            continue

        # add up the finger widths
        total = sum(finger["width"] for finger in own)
        if total != device.w:
            faults.append(f"device {device.name}: fingers {', '.join(finger['name'] for finger in own)} "
                          f"add up to W {total} nm, the schematic gives W {device.w} nm")

        # compare threshold, row and gate length of each finger
        vt, row = ("lvt" if device.is_lvt else "std"), ("p" if device.is_p else "n")
        for finger in own:
            name = finger["name"]
            if finger["vt"] != vt:
                faults.append(f"device {device.name}: finger {name} has vt {finger['vt']}, "
                              f"the model {device.model} needs {vt}")
            if finger["row"] != row:
                faults.append(f"device {device.name}: finger {name} sits in the {finger['row']} row, "
                              f"the model {device.model} needs the {row} row")
            found = under(cell, finger, gates)
            if not found:
                faults.append(f"device {device.name}: finger {name} has no drawn gate at x "
                              f"{cell.template.gate_x(finger['column'])} nm in the {finger['row']} row")
            for gate in found:
                drawn = gate.rect[2] - gate.rect[0]
                if drawn != device.l:
                    faults.append(f"device {device.name}: finger {name} has a gate {box(gate.rect)} nm "
                                  f"{drawn} nm long, the schematic gives L {device.l} nm")
    return faults


def agreement(cell: Cell) -> list[str]:
    described = {layer: Counter() for layer in LAYERS}
    for shape in cell.description["shapes"]:
        described[shape["layer"]][tuple(shape["rect"])] += 1
    faults = []
    for layer in LAYERS:
        drawn = Counter(cell.rects[layer])
        missing, extra = described[layer] - drawn, drawn - described[layer]
        if missing:
            faults.append(f"gds: {layer}: {sum(missing.values())} shape(s) of the description missing, "
                          f"first {box(min(missing))} nm")
        if extra:
            faults.append(f"gds: {layer}: {sum(extra.values())} shape(s) not in the description, "
                          f"first {box(min(extra))} nm")

    labels = Counter((label["layer"], label["text"], label["x"], label["y"]) for label in cell.description["labels"])
    drawn = Counter(cell.labels)
    for label in sorted((labels - drawn).elements()):
        faults.append(f"gds: label '{label[1]}' on {label[0]} at ({label[2]}, {label[3]}) nm missing")
    for label in sorted((drawn - labels).elements()):
        faults.append(f"gds: label '{label[1]}' on {label[0]} at ({label[2]}, {label[3]}) nm not in the description")
    return faults


ROWS = (outline, rails, nwell, implants, areaid, pins, ports, access, devices, lvtn, schematic_devices, agreement)


def check(description_path, gds_path, rules: Rules, spec: CellSpec | None = None,
          schematic: Schematic | None = None) -> list[str]:
    """One line per template fault of a cell; an empty list means it passes."""
    # read both views
    description_path, gds_path = Path(description_path), Path(gds_path)
    description, faults = read_description(description_path)
    drawing, gds_faults = read_gds(gds_path, description["cell"] if description else gds_path.stem)
    faults += gds_faults
    if faults:
        return faults

    try:
        template = derive(rules)
    except (KeyError, ValueError) as error:
        return [f"template: the rule table derives no template: {error!r}"]
    cell = Cell(description, template, description["template"]["width"], *drawing, spec, schematic)

    # judge each template row; a row that crashes reports it, so that it never passes unseen
    for row in ROWS:
        try:
            faults += row(cell)
        except Exception as error:
            faults.append(f"{row.__name__}: the check stopped: {error!r}")
    return faults
