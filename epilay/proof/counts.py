"""Transistor counts of the cells and of the routed block."""

from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

from . import block
from ..paths import ROOT

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
GDI_CELLS = {"gdi_cell": 2, "gdi_cell_lvt": 2}  # the basic GDI cell holds one pMOS and one nMOS

# the paper's counts: the basic GDI cell of its Table 1, EAFA Design 1 of its Table 4, and the
# 16-bit EAHSETA I of its Table 5 (12 common full adders of 18, 5 multiplexers of 6, 8 EAFA of 10)
PAPER = {"gdi_and2_1": 2, "gdi_or2_1": 2, "gdi_mux2_1": 2, "gdi_mux2_2": 2, "gdi_eafa_1": 10}
PAPER_BLOCK = {"accurate upper half": 12 * 18 + 5 * 6, "approximate lower half": 8 * 10}


class CountError(Exception):
    pass


def groups(schematic: str, cell: str) -> list[tuple[str, int]]:
    """Devices of a subcircuit, counted under the comment that heads each group of cards."""
    match = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends\b", schematic, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CountError(f"no subcircuit {cell}")
    found: list[tuple[str, int]] = []
    label = "devices"
    for line in match.group(1).splitlines():
        line = line.strip()
        if line.startswith("*"):
            label = line.lstrip("* ").strip()
            continue
        if not line or not line[0] in "xXmM":
            continue
        words = [word for word in line.split() if "=" not in word]
        model = words[-1].lower()
        if model in DEVICES:
            count = 1
        elif model in GDI_CELLS:
            count = GDI_CELLS[model]
        else:
            raise CountError(f"{cell}: {words[0]} is a {model}, which is neither a device nor the basic GDI cell")
        if found and found[-1][0] == label:
            found[-1] = (label, found[-1][1] + count)
        else:
            found.append((label, count))
    if not found:
        raise CountError(f"{cell} holds no device")
    return found


def cell_count(cell: str, folder: Path = ROOT / "cells") -> int:
    path = folder / f"{cell}.spice"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CountError(f"{path} is missing") from None
    return sum(count for _, count in groups(text, cell)) if re.search(r"^[xXmM]", text, re.MULTILINE) else 0


def block_parts(netlist: str) -> dict[str, dict[str, int]]:
    """Cells of the routed block by part, from the instance names that synthesis kept."""
    parts: dict[str, dict[str, int]] = {}
    for cell, name in block.INSTANCE.findall(netlist):
        if cell in block.KEYWORDS:
            continue
        name = name.strip().lstrip("\\")
        if cell == "conb_1" or "eafa" in name:
            part = "approximate lower half"
        elif "slice_" in name:
            part = "slice"
        elif re.match(r"(input|output)\d+$", name):
            part = "port buffers"
        else:
            part = "accurate upper half"
        parts.setdefault(part, {}).setdefault(cell, 0)
        parts[part][cell] += 1
    if not parts:
        raise CountError("the netlist holds no instance")
    return parts


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m epilay.proof.counts")
    parser.add_argument("--netlist", default="build/block/6_final.v")
    arguments = parser.parse_args(argv)
    try:
        print("transistors of each GDI cell, by group of its schematic, beside the paper's circuit")
        for cell, paper in PAPER.items():
            found = groups((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
            print(f"  {cell}: {sum(count for _, count in found)} (paper {paper}): "
                  + ", ".join(f"{label} {count}" for label, count in found))

        try:
            netlist = (ROOT / arguments.netlist).read_text()
        except FileNotFoundError:
            raise CountError(f"{arguments.netlist} is missing; run make block first") from None
        print("transistors of the routed block, by part")
        for part, cells in sorted(block_parts(netlist).items()):
            total = sum(cell_count(cell) * number for cell, number in cells.items())
            paper = f" (paper {PAPER_BLOCK[part]})" if part in PAPER_BLOCK else ""
            print(f"  {part}: {total}{paper}: " + ", ".join(f"{number} {cell}" for cell, number in sorted(cells.items())))
    except CountError as error:
        print(f"counts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
