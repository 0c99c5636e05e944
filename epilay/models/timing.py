"""Characterised cell data."""

from __future__ import annotations

import dataclasses
import json
import math
from pathlib import Path

# characterisation corners: name, kit section, supply, temperature
CORNERS = {
    "tt_025C_1v80": ("tt", 1.80, 25),
    "ss_n40C_1v60": ("ss", 1.60, -40),
    "ss_125C_1v60": ("ss", 1.60, 125),
}
TYPICAL = "tt_025C_1v80"

# table axes of a drive-1 cell, in seconds and farads; loads scale with the drive
SLEWS = (10e-12, 23.0506e-12, 53.1329e-12, 122.474e-12, 282.311e-12, 650.743e-12, 1.5e-9)
LOADS = (0.5e-15, 1.33517e-15, 3.56533e-15, 9.52062e-15, 25.4232e-15, 67.8883e-15, 181.284e-15)

# measurement thresholds, shares of the swing
DELAY_THRESHOLD = 0.5
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8


class TimingError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    @classmethod
    def named(cls, name: str) -> Corner:
        if name not in CORNERS:
            raise TimingError(f"no corner {name!r}; the corners are {', '.join(CORNERS)}")
        return cls(name, *CORNERS[name])


def axis(values, name: str) -> tuple[float, ...]:
    """A strictly increasing axis of positive numbers."""
    values = tuple(float(value) for value in values)
    if len(values) < 2:
        raise TimingError(f"the {name} axis needs at least two points")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise TimingError(f"the {name} axis holds a value that is not a positive number: {values}")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise TimingError(f"the {name} axis is not increasing: {values}")
    return values


def load_axis(drive: int) -> tuple[float, ...]:
    """The load axis of a cell of this drive."""
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 1:
        raise TimingError(f"drive {drive!r} is not a whole number of at least 1")
    return axis((load * drive for load in LOADS), "load")


@dataclasses.dataclass
class Table:
    """values[i][j] at slews[i] and loads[j]; a one-dimensional table has no loads."""

    slews: tuple[float, ...]
    loads: tuple[float, ...] | None
    values: list

    def at(self, slew_index: int, load_index: int | None = None) -> float:
        row = self.values[slew_index]
        return row if self.loads is None else row[load_index]


@dataclasses.dataclass
class Arc:
    """A combinational arc from related to pin, with the slowest side state at each point.

    Delays and slews in seconds, energies in joules. Rise and fall name the edge of the output.
    """

    pin: str
    related: str
    sense: str  # positive_unate, negative_unate or non_unate
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table
    rise_energy: Table
    fall_energy: Table
    states: list[str]  # side states simulated, as "B=1 CIN=0"


@dataclasses.dataclass
class Pin:
    name: str
    direction: str  # input or output
    function: str | None = None
    capacitance: float | None = None  # farads
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    max_capacitance: float | None = None
    max_fanout: int | None = None  # output pins: fanout load that they may drive
    fanout_load: float | None = None  # input pins: 1 for a pin on pass diffusion, 0 for a gate
    rise_energy: Table | None = None  # input pins: energy when the output stays, one-dimensional
    fall_energy: Table | None = None


@dataclasses.dataclass
class Cell:
    name: str
    area: float  # square micrometres
    kind: str  # logic, tap or fill
    pins: list[Pin]
    arcs: list[Arc]
    leakage: dict[str, float]  # "A&!B" style state: watts
    supplies: tuple[str, ...] = ("VGND", "VNB", "VPB", "VPWR")
    transients: int = 0  # count run to characterise the cell

    @property
    def cell_leakage(self) -> float:
        return sum(self.leakage.values()) / len(self.leakage) if self.leakage else 0.0

    def pin(self, name: str) -> Pin:
        for pin in self.pins:
            if pin.name == name:
                return pin
        raise TimingError(f"{self.name} has no pin {name}")


def to_json(cells: list[Cell], corner: Corner) -> str:
    return json.dumps({"corner": dataclasses.asdict(corner), "cells": [dataclasses.asdict(cell) for cell in cells]},
                      indent=1)


def _table(raw) -> Table | None:
    if raw is None:
        return None
    return Table(tuple(raw["slews"]), None if raw["loads"] is None else tuple(raw["loads"]), raw["values"])


def from_json(text: str) -> tuple[list[Cell], Corner]:
    raw = json.loads(text)
    corner = Corner(**raw["corner"])
    cells = []
    for entry in raw["cells"]:
        pins = [Pin(**{key: (_table(value) if key.endswith("_energy") else value) for key, value in pin.items()})
                for pin in entry["pins"]]
        arcs = [Arc(**{key: (_table(value) if isinstance(value, dict) else value) for key, value in arc.items()})
                for arc in entry["arcs"]]
        cells.append(Cell(entry["name"], entry["area"], entry["kind"], pins, arcs, entry["leakage"],
                          tuple(entry["supplies"]), entry.get("transients", 0)))
    return cells, corner


def read_cells(path: Path) -> tuple[list[Cell], Corner]:
    try:
        return from_json(Path(path).read_text())
    except FileNotFoundError:
        raise TimingError(f"{path}: no such characterisation file") from None
    except (KeyError, TypeError, ValueError) as error:
        raise TimingError(f"{path}: not a characterisation file: {error}") from None
