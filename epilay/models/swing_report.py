"""Swing report of a signoff sim run."""

from __future__ import annotations

import csv
import dataclasses
import re
from pathlib import Path

from . import timing
from .swing_deck import TEMPERATURES, SwingError

RUN = re.compile(r"(\S+)_temp_(-?\d+)")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# report of a signoff sim run

@dataclasses.dataclass(frozen=True)
class Point:
    corner: str
    temp: int


def parse_log(text: str, where: str) -> dict[str, float]:
    """Figures that one ngspice run printed as name = number."""
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise SwingError(f"{where}, line {number}: {match.group(1)} = {match.group(2)} cannot be read") from None
    return figures


def parse_runs(folder: Path) -> dict[Point, dict[str, float]]:
    """Figures of each run that signoff sim left, one folder per corner and temperature."""
    runs: dict[Point, dict[str, float]] = {}
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = RUN.fullmatch(run.name)
        if not match or not run.is_dir():
            continue
        log = run / "run.log"
        try:
            text = log.read_text()
        except FileNotFoundError:
            raise SwingError(f"{log}: no log of the run") from None
        runs[Point(match.group(1), int(match.group(2)))] = parse_log(text, str(log))
    if not runs:
        raise SwingError(f"{folder}: no run of the swing bench")
    return runs


def table(runs: dict[Point, dict[str, float]], cells: list[str], corners: list[str]) -> dict:
    """Levels and currents of each cell at each corner and temperature, with the worst of each."""
    result = {}
    for cell in cells:
        entry = {"high_pct": {}, "low_pct": {}, "ivpwr_pa": {}, "isupply_pa": {}}
        for corner in corners:
            for temp in TEMPERATURES:
                point = Point(corner, temp)
                if point not in runs:
                    raise SwingError(f"no run at {corner}, {temp} C")
                for figure in entry:
                    name = f"{cell}_{figure}"
                    if name not in runs[point]:
                        raise SwingError(f"{name} is missing at {corner}, {temp} C")
                    entry[figure][f"{corner} {temp}"] = runs[point][name]
        entry["worst_high"] = min(entry["high_pct"].items(), key=lambda item: item[1])
        entry["worst_low"] = max(entry["low_pct"].items(), key=lambda item: item[1])
        entry["worst_current"] = max(entry["ivpwr_pa"].items(), key=lambda item: item[1])
        result[cell] = entry
    return result


def worst_leakage(cell: dict) -> tuple[str, float]:
    """The state of most leakage in a Liberty cell, and its power in watts."""
    states = cell.get("leakage_power") or {}
    if not states:
        raise SwingError("the Liberty cell has no leakage_power")
    return max(states.items(), key=lambda item: item[1])


def rst_table(header: list[str], rows: list[list[str]]) -> list[str]:
    """A simple reStructuredText table."""
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    line = lambda row: "  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def margins(entry: dict, floor_high: float = 95.0, ceiling_low: float = 5.0) -> tuple[str, float, str]:
    """The least margin of a cell to the swing floor, where it falls, and on which side."""
    high_place, high = entry["worst_high"]
    low_place, low = entry["worst_low"]
    if high - floor_high <= ceiling_low - low:
        return high_place, high - floor_high, "high"
    return low_place, ceiling_low - low, "low"


def report(result: dict, leakage: dict[str, dict[str, tuple[str, float]]], corners: list[timing.Corner]) -> str:
    lines = []
    temps = [f"{temp} C" for temp in TEMPERATURES]
    for figure, title in (("high_pct", "Lowest settled high level, % of VDD"),
                          ("low_pct", "Highest settled low level, % of VDD")):
        rows = [[cell, corner.name, *(f"{entry[figure][f'{corner.name} {temp}']:.4f}" for temp in TEMPERATURES)]
                for cell, entry in result.items() for corner in corners]
        lines += [title, "", *rst_table(["Cell", "Corner", *temps], rows), ""]

    # least margin of each cell
    rows = []
    for cell, entry in result.items():
        place, margin, side = margins(entry)
        corner, temp = place.split()
        rows.append([cell, f"{margin:.4f}", side, corner, f"{temp} C"])
    lines += ["Least margin to the swing floor, % of VDD", "",
              *rst_table(["Cell", "Margin", "Level", "Corner", "Temperature"], rows), ""]

    # static current beside the Liberty's leakiest state
    rows = []
    for cell, entry in result.items():
        for corner in corners:
            state, watts = leakage[corner.name][cell]
            place = f"{corner.name} {round(corner.temp)}"
            rows.append([cell, corner.name, f"{entry['ivpwr_pa'][place]:.4g}", f"{entry['isupply_pa'][place]:.4g}",
                         f"{watts / corner.vdd * 1e12:.4g}", state or "any"])
    lines += ["Worst static current over all vectors, pA, from VPWR and from VPWR and VPB together, beside the "
              "Liberty's leakiest state over VDD", "",
              *rst_table(["Cell", "Corner", "VPWR", "VPWR and VPB", "Liberty", "State"], rows), ""]
    rows = [[cell, f"{entry['worst_current'][1]:.4g}", *entry["worst_current"][0].split()]
            for cell, entry in result.items()]
    lines += ["Worst static current from VPWR over every corner and temperature, pA", "",
              *rst_table(["Cell", "Static", "Corner", "Temperature, C"], rows)]
    return "\n".join(lines) + "\n"


def swing_faults(config: dict) -> list[tuple[str, str, str]]:
    """Faults that a swing row must catch: name, cell and level."""
    found = []
    for fault in config.get("fault", []):
        check, _, row = str(fault.get("fails", "")).partition(":")
        match = re.fullmatch(r"swing_(high|low)_(\w+)", row)
        if check == "spec" and match:
            found.append((fault["name"], match.group(2), match.group(1)))
    return found


def fault_report(name: str, cell: str, level: str, runs: dict[Point, dict[str, float]],
                 corners: list[str]) -> tuple[str, int]:
    """The planted cell's level at each corner and temperature, and the count of points past the floor."""
    figure = f"{level}_pct"
    entry = table(runs, [cell], corners)[cell]
    past = [place for place, value in entry[figure].items() if (value < 95.0 if level == "high" else value > 5.0)]
    rows = [[corner, *(f"{entry[figure][f'{corner} {temp}']:.4f}" for temp in TEMPERATURES)] for corner in corners]
    title = f"{cell} under the fault {name}, {'lowest settled high' if level == 'high' else 'highest settled low'} level, % of VDD"
    lines = [title, "", *rst_table(["Corner", *(f"{temp} C" for temp in TEMPERATURES)], rows),
             f"{len(past)} of {len(entry[figure])} points past the floor: {', '.join(f'{place} C' for place in past) or 'none'}"]
    return "\n".join(lines) + "\n", len(past)


def values_csv(path: Path) -> dict[tuple[str, str], float]:
    """Row values of a signoff sim run, by row and place."""
    try:
        with path.open(newline="") as handle:
            rows = list(csv.DictReader(handle))
    except FileNotFoundError:
        raise SwingError(f"{path}: not written") from None
    values = {}
    for number, row in enumerate(rows, 2):
        if row.get("row") is None or row.get("where") is None:
            raise SwingError(f"{path}, line {number}: no row or place")
        if row.get("value") in ("", None):
            continue
        try:
            values[(row["row"], row["where"])] = float(row["value"])
        except ValueError:
            raise SwingError(f"{path}, line {number}: value {row['value']!r} cannot be read") from None
    return values
