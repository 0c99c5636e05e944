"""Command line."""

from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .generator import check as template_check
from .generator import gds, layout, lef, template
from . import library, netlist, rules
from .paths import ROOT



class CellListError(Exception):
    pass


def drawn_cells(cells: dict, folder: Path) -> list[str]:
    """Every cell of the library that has a schematic."""
    return [name for name in cells if (folder / f"{name}.spice").exists()]


def selected(arguments, cells: dict) -> list[str]:
    names = arguments.cells or drawn_cells(cells, ROOT / arguments.schematics)
    if not names:
        raise CellListError(f"no cell selected: none named, and no schematic in {arguments.schematics}/ "
                            f"matches a cell of {arguments.library}")
    return names


def read_schematic(arguments, spec, table, shape):
    folder = ROOT / arguments.schematics
    return netlist.read(folder / f"{spec.name}.spice", spec, table, shape.wn_max, shape.wp_max,
                        search=[folder, ROOT / "cells"], wn_lvt_max=shape.wn_lvt_max)


def outputs(out: Path, name: str) -> list[Path]:
    return [out / "layout" / f"{name}.json", out / "gds" / f"{name}.gds", out / "lef" / f"{name}.lef"]


def build(arguments) -> int:
    table = rules.load(ROOT / arguments.rules)
    cells = library.load(ROOT / arguments.library)
    shape = template.derive(table)
    out = ROOT / arguments.out
    names = selected(arguments, cells)
    layout.atomic_write(out / "lef" / "epilay_site.lef", lef.site().encode())

    failed = 0
    for name in names:
        start = time.perf_counter()
        try:
            if name not in cells:
                raise layout.LayoutError(f"{name}: not in {arguments.library}")
            spec = cells[name]
            schematic = read_schematic(arguments, spec, table, shape)
            description = layout.build(spec, schematic, shape)
            macro = lef.macro(description)
        except Exception as error:
            # remove the cell's old views, so that nothing stale passes for this build
            for path in outputs(out, name):
                path.unlink(missing_ok=True)
            print(f"epilay: {name}: FAILED: {error}", file=sys.stderr)
            failed += 1
            continue
        json_path, gds_path, lef_path = outputs(out, name)
        layout.write_json(description, json_path)
        gds.write(description, gds_path)
        layout.atomic_write(lef_path, macro.encode())
        seconds = time.perf_counter() - start
        print(f"epilay: {name}: {summary(description)}, {seconds:.2f} s")
    return 1 if failed else 0


def summary(description: dict) -> str:
    """Size and the work the contact search and the router did, by count."""
    text = f"{description['template']['sites']} sites, {len(description['fingers'])} fingers"
    search = description["routing"].get("contact_search")
    if search:
        if search.get("orders", 1) > 1:
            text += f", order {search['order']} of {search['orders']} kept"
        text += (f", contact search {search['states']} states"
                 f"{' (stopped at its bound)' if search['bound_reached'] else ''}, "
                 f"{layout.effort_text(search['effort'])}")
        for grown in search["grown"] or ():
            text += f", grown by one column after gate column {grown['after_gate']} because {grown['reason']}"
    return text


def check(arguments) -> int:
    cells = library.load(ROOT / arguments.library)
    out = ROOT / arguments.out
    names = selected(arguments, cells)
    table = rules.load(ROOT / arguments.rules)
    shape = template.derive(table)
    faults = 0
    for name in names:
        # a cell the library or the reader refuses fails the check
        try:
            if name not in cells:
                raise layout.LayoutError(f"not in {arguments.library}")
            schematic = read_schematic(arguments, cells[name], table, shape)
        except Exception as error:
            print(f"epilay check: {name}: {error}")
            print(f"epilay check: {name}: FAIL")
            faults += 1
            continue
        found = template_check.check(out / "layout" / f"{name}.json", out / "gds" / f"{name}.gds", table,
                                     spec=cells[name], schematic=schematic)
        for line in found:
            print(f"epilay check: {name}: {line}")
        print(f"epilay check: {name}: {'FAIL' if found else 'pass'}")
        faults += bool(found)
    return 1 if faults else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="epilay")
    parser.add_argument("--rules", default="rules/sky130.yaml")
    parser.add_argument("--out", default="build")
    parser.add_argument("--library", default="cells/library.yaml")
    parser.add_argument("--schematics", default="cells", help="folder of the NAME.spice schematics")
    commands = parser.add_subparsers(dest="command", required=True)
    for command, function in (("build", build), ("check", check)):
        sub = commands.add_parser(command)
        sub.add_argument("cells", nargs="*")
        sub.set_defaults(function=function)
    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments)
    except (rules.RuleError, library.LibraryError, CellListError) as error:
        print(f"epilay: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
