"""Switch-level truth check of cell schematics."""

from __future__ import annotations

import argparse
import itertools
import sys

from .. import library, netlist, rules
from ..generator import template
from ..paths import ROOT

RAILS = {"VPWR": True, "VGND": False}


class SwitchError(Exception):
    pass


def vector_text(vector: dict[str, bool]) -> str:
    return " ".join(f"{pin}={int(value)}" for pin, value in vector.items())


def settle(schematic: netlist.Schematic, inputs: dict[str, bool]) -> dict[str, bool]:
    """The level of every node that a conducting path from a rail or an input sets.

    A device conducts when its gate is known and turns it on; it passes a known level in either
    direction, and an nMOS passes a 1 as a 1, as a switch does. Nodes start unknown, so a keeper
    joins in only once its gate is set. A node driven to both levels at once is a fight.
    """
    fixed = {**RAILS, **inputs}
    values = dict(fixed)
    nodes = {net for part in schematic.devices for net in (part.drain, part.source)} - set(fixed)
    for _ in range(len(nodes) + 2):
        drives: dict[str, set[bool]] = {}
        for part in schematic.devices:
            gate = values.get(part.gate)
            if gate is None or gate == part.is_p:
                continue
            for node, other in ((part.drain, part.source), (part.source, part.drain)):
                if node not in fixed and other in values:
                    drives.setdefault(node, set()).add(values[other])
        fights = sorted(node for node, levels in drives.items() if len(levels) > 1)
        if fights:
            raise SwitchError(f"{schematic.name}: at {vector_text(inputs)} {', '.join(fights)} driven high and low")
        found = {node: next(iter(levels)) for node, levels in drives.items()}
        if all(values.get(node) == level for node, level in found.items()):
            return values
        values.update(found)
    raise SwitchError(f"{schematic.name}: at {vector_text(inputs)} the nodes do not settle")


def misses(schematic: netlist.Schematic, spec: library.CellSpec) -> list[str]:
    """Every input row at which an output is unset, in a fight or not the library's function."""
    found = []
    for levels in itertools.product((False, True), repeat=len(spec.inputs)):
        vector = dict(zip(spec.inputs, levels))
        try:
            values = settle(schematic, vector)
        except SwitchError as error:
            found.append(str(error))
            continue
        for output in spec.outputs:
            expected = library.evaluate(spec.functions[output], vector)
            if values.get(output) is None:
                found.append(f"{spec.name}: at {vector_text(vector)} {output} is not driven")
            elif values[output] != expected:
                found.append(f"{spec.name}: at {vector_text(vector)} {output} is {int(values[output])}, "
                             f"{spec.functions[output]} is {int(expected)}")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m epilay.studies.switch")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell with a schematic)")
    parser.add_argument("--library", default="cells/library.yaml")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--rules", default="rules/sky130.yaml")
    arguments = parser.parse_args(argv)

    table = rules.load(ROOT / arguments.rules)
    shape = template.derive(table)
    folder = ROOT / arguments.schematics
    failed = False
    try:
        specs = library.load(ROOT / arguments.library)
        names = arguments.cells or [name for name, spec in specs.items()
                                    if spec.outputs and (folder / f"{name}.spice").exists()]
        if not names:
            raise SwitchError(f"no cell of {arguments.library} has a schematic in {arguments.schematics}")
        for name in names:
            if name not in specs:
                raise SwitchError(f"{name}: not in {arguments.library}")
            spec = specs[name]

            # A tie cell's outputs hold each other. From unknown levels no switch sets them, so
            # it is left to sign-off's logic and swing checks, and said so.
            if not spec.inputs:
                print(f"switch: {name}: not judged, it has no input and its outputs are set only by each other")
                continue
            schematic = netlist.read(folder / f"{name}.spice", spec, table, shape.wn_max, shape.wp_max,
                                     search=[folder, ROOT / "cells"], wn_lvt_max=shape.wn_lvt_max)
            found = misses(schematic, spec)
            rows = 2 ** len(spec.inputs)
            if found:
                failed = True
                print(f"switch: {name}: FAILED at {len(found)} of {rows} rows", file=sys.stderr)
                for line in found:
                    print(f"  {line}", file=sys.stderr)
            else:
                print(f"switch: {name}: all {rows} rows give {', '.join(spec.functions.values())}")
    except (SwitchError, netlist.NetlistError, library.LibraryError) as error:
        print(f"switch: FAILED: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
