"""LEF writer."""

from __future__ import annotations

from .template import HEIGHT, SITE

SITE_NAME = "epilay_unit"
CLASSES = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def um(value: int) -> str:
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def rect_line(rect) -> str:
    return f"RECT {' '.join(um(v) for v in rect)} ;"


def site() -> str:
    return "\n".join([
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(SITE)} BY {um(HEIGHT)} ;",
        f"END {SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ])


def macro(description: dict) -> str:
    name = description["cell"]
    width = description["template"]["width"]
    by_net: dict[str, dict[str, list]] = {}
    for shape in description["shapes"]:
        if shape["layer"] in ("li1", "met1"):
            by_net.setdefault(shape.get("net"), {}).setdefault(shape["layer"], []).append(shape["rect"])
    pins = {pin["name"] for pin in description["pins"]}

    lines = [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        f"  CLASS {CLASSES[description['class']]} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(HEIGHT)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]

    # pins in library order
    for pin in description["pins"]:
        lines += [f"  PIN {pin['name']}", f"    DIRECTION {pin['direction'].upper()} ;", f"    USE {pin['use'].upper()} ;",
                  "    PORT"]
        if pin["layer"] in ("nwell", "pwell"):
            well = [s["rect"] for s in description["shapes"] if s["layer"] == "nwell"] if pin["layer"] == "nwell" else \
                [[0, 0, width, description["template"]["nwell_y"]]]
            lines.append(f"      LAYER {pin['layer']} ;")
            lines += [f"        {rect_line(rect)}" for rect in well]
        else:
            for layer in ("li1", "met1"):
                rects = by_net.get(pin["name"], {}).get(layer, [])
                if rects:
                    lines.append(f"      LAYER {layer} ;")
                    lines += [f"        {rect_line(rect)}" for rect in sorted(rects)]
        lines += ["    END", f"  END {pin['name']}"]

    # everything else is an obstruction
    obstructions = {layer: [] for layer in ("li1", "met1")}
    for net, layers in by_net.items():
        if net in pins:
            continue
        for layer, rects in layers.items():
            obstructions[layer] += rects
    if any(obstructions.values()):
        lines.append("  OBS")
        for layer, rects in obstructions.items():
            if rects:
                lines.append(f"    LAYER {layer} ;")
                lines += [f"      {rect_line(rect)}" for rect in sorted(rects)]
        lines.append("  END")
    lines += [f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
