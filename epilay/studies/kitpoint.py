"""A cell's energy of a cycle and slowest arc at the datasheet point, read from any Liberty file."""

from __future__ import annotations

import argparse
import bisect
import os
import re
import sys
from pathlib import Path

from ..models import timing
from ..paths import ROOT

SLEW_NS = timing.SLEWS[3] * 1e9  # 0.122 ns
LOAD_PF = timing.LOADS[3] * 1e12  # 9.52 fF, times the drive
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
ENERGY_CORNER = "tt_025C_1v80"
DELAY_CORNER = "ss_n40C_1v60"
DRIVE_TOLERANCE = 0.15  # a drive-2 cell at twice the load against its drive-1 cell at the load


class PointError(Exception):
    pass


def group(text: str, head: str, start: int = 0) -> tuple[str, int] | None:
    """The first group at or after start whose header matches the regular expression head, and its end."""
    match = re.compile(head).search(text, start)
    if not match:
        return None
    depth, at = 0, text.index("{", match.end() - 1)
    for at in range(at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[match.start():at + 1], at + 1
    raise PointError(f"unbalanced group at {head}")


def groups(text: str, head: str) -> list[str]:
    found, start = [], 0
    while (hit := group(text, head, start)) is not None:
        found.append(hit[0])
        start = hit[1]
    return found


def _numbers(body: str, name: str) -> list[list[float]]:
    match = re.search(rf"\b{name}\s*\((.*?)\)\s*;", body, re.DOTALL)
    if not match:
        raise PointError(f"the table has no {name}")
    rows = re.findall(r'"([^"]*)"', match.group(1))
    return [[float(word) for word in row.replace("\\", "").split(",") if word.strip()] for row in rows]


def table_at(body: str, slew: float, load: float) -> float:
    """Bilinear reading of a two-axis table at a slew and load, straight on past its ends."""
    first, second = _numbers(body, "index_1")[0], _numbers(body, "index_2")[0]
    values = _numbers(body, "values")
    if len(values) != len(first) or any(len(row) != len(second) for row in values):
        raise PointError("the table's values do not fit its indices")

    def bracket(axis, value):
        index = min(max(bisect.bisect_left(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, u = bracket(first, slew)
    column, v = bracket(second, load)
    return ((1 - u) * (1 - v) * values[row][column] + (1 - u) * v * values[row][column + 1]
            + u * (1 - v) * values[row + 1][column] + u * v * values[row + 1][column + 1])


def cell_text(library: str, cell: str) -> str:
    found = group(library, rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{')
    if found is None:
        raise PointError(f"the Liberty file has no cell {cell}")
    return found[0]


def output_pins(cell: str, pins: list[str] | None) -> dict[str, str]:
    found = {}
    for body in groups(cell, r'pin\s*\(\s*"?\w+"?\s*\)\s*\{'):
        name = re.match(r'pin\s*\(\s*"?(\w+)"?', body).group(1)
        if re.search(r'direction\s*:\s*"?output"?', body) and (pins is None or name in pins):
            found[name] = body
    if not found:
        raise PointError("the cell has no output pin to read")
    return found


def energy_of_cycle(library: str, cell: str, drive: int, pins: list[str] | None = None) -> float:
    """Rise plus fall internal energy of the worst related pin, each the mean over its groups, in joules."""
    text = cell_text(library, cell)
    sums: dict[str, list[float]] = {}
    for body in output_pins(text, pins).values():
        for power in groups(body, r"internal_power\s*\(\s*\)\s*\{"):
            related = re.search(r'related_pin\s*:\s*"?(\w+)"?', power).group(1)
            total = sum(table_at(group(power, rf"{kind}\s*\(")[0], SLEW_NS, LOAD_PF * drive)
                        for kind in ("rise_power", "fall_power"))
            sums.setdefault(related, []).append(total)
    if not sums:
        raise PointError(f"{cell} has no internal power of an output")
    return max(sum(values) / len(values) for values in sums.values()) * 1e-12


def arc_delays(library: str, cell: str, load: float,
               pins: list[str] | None = None) -> dict[tuple[str, str, str], float]:
    """cell_rise and cell_fall of every arc at the datasheet slew and the given load, in ns, by output pin,
    related pin and kind. Where a pin has several arcs from one related pin (the kit's conditional arcs),
    the slowest is kept."""
    found = {}
    for pin, body in output_pins(cell_text(library, cell), pins).items():
        for arc in groups(body, r"timing\s*\(\s*\)\s*\{"):
            related = re.search(r'related_pin\s*:\s*"?(\w+)"?', arc)
            if related is None:
                raise PointError(f"{cell}: an arc of {pin} has no related pin")
            for kind in ("cell_rise", "cell_fall"):
                table = group(arc, rf"{kind}\s*\(")
                if table:
                    key = (pin, related.group(1), kind)
                    found[key] = max(found.get(key, 0.0), table_at(table[0], SLEW_NS, load))
    if not found:
        raise PointError(f"{cell} has no delay table of an output")
    return found


def slowest_arc(library: str, cell: str, drive: int, pins: list[str] | None = None) -> float:
    """The slowest cell_rise or cell_fall of every arc, in seconds."""
    return max(arc_delays(library, cell, LOAD_PF * drive, pins).values()) * 1e-9


def held_drive(library: str, cell: str, drive: int, reference: str) -> tuple[tuple[str, str, str], float]:
    """Each arc of a cell at drive times the datasheet load over the same arc of its drive-1 reference at the
    datasheet load. The arc farthest from 1 is returned, and refused when it lies past the tolerance."""
    ours, base = arc_delays(library, cell, LOAD_PF * drive), arc_delays(library, reference, LOAD_PF)
    if ours.keys() != base.keys():
        odd = sorted(set(ours) ^ set(base))
        raise PointError(f"{cell} and {reference} differ in their arcs: {', '.join('/'.join(key) for key in odd)}")
    ratios = {key: ours[key] / base[key] for key in ours}
    key = max(ratios, key=lambda key: (abs(ratios[key] - 1), key))
    ratio = ratios[key]
    if abs(ratio - 1) > DRIVE_TOLERANCE:
        raise PointError(f"{cell} at {drive} times the load takes {ratio:.3f} times the {key[2]} of {reference} "
                         f"from {key[1]} to {key[0]} at the load, past {1 - DRIVE_TOLERANCE:g} to "
                         f"{1 + DRIVE_TOLERANCE:g}")
    return key, ratio


def read(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise PointError(f"{path} is missing") from None


def kit_path(corner: str) -> Path:
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise PointError("PDK_ROOT is not set, so the kit's Liberty cannot be found")
    return Path(pdk) / KIT.format(corner=corner)


def main(argv=None) -> int:
    from .. import library as cells_library

    parser = argparse.ArgumentParser(prog="python -m epilay.studies.kitpoint")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--lib", default="lib", help="folder of the project's Liberty files")
    arguments = parser.parse_args(argv)
    specs = cells_library.load(ROOT / "cells" / "library.yaml")
    try:
        ours = {corner: read(ROOT / arguments.lib / f"epilay__{corner}.lib") for corner in (ENERGY_CORNER, DELAY_CORNER)}
        kit = {corner: read(kit_path(corner)) for corner in (ENERGY_CORNER, DELAY_CORNER)}
        print(f"cell        energy fJ  kit fJ  ratio  slowest ps  kit ps  ratio   (slew {SLEW_NS:.3f} ns, "
              f"load {LOAD_PF * 1e3:.2f} fF times the drive)")
        for name in arguments.cells:
            spec = specs[name]
            pins = list(spec.outputs) if len(spec.outputs) == 1 else None
            energy = energy_of_cycle(ours[ENERGY_CORNER], name, spec.drive)
            delay = slowest_arc(ours[DELAY_CORNER], name, spec.drive)
            kit_energy = energy_of_cycle(kit[ENERGY_CORNER], spec.kit, spec.drive, pins)
            kit_delay = slowest_arc(kit[DELAY_CORNER], spec.kit, spec.drive, pins)
            print(f"{name:<10s}  {energy * 1e15:>9.1f}  {kit_energy * 1e15:>6.1f}  {energy / kit_energy:>5.2f}  "
                  f"{delay * 1e12:>10.0f}  {kit_delay * 1e12:>6.0f}  {delay / kit_delay:>5.2f}")
    except PointError as error:
        print(f"kitpoint: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
