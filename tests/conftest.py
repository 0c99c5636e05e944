"""Shared test data."""

import itertools
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from epilay import library
from epilay.models import timing
from epilay.paths import ROOT

CHARACTERISED = ("inv_1", "gdi_and2_1", "gdi_mux2_1", "gdi_eafa_1", "conb_1", "tap_1", "fill_1")


def tool(command: list[str], folder: Path | None = None, stdin: str | None = None) -> str:
    """A tool's output; a missing tool or a failed run fails the test."""
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on PATH", pytrace=False)
    result = subprocess.run(command, cwd=folder, input=stdin, capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, f"{' '.join(command)} exited with {result.returncode}:\n{output}"
    return output


def plane(base: float, per_slew: float, per_load: float, slews, loads) -> timing.Table:
    return timing.Table(slews, loads, [[base + per_slew * slew + per_load * load for load in loads] for slew in slews])


def sense(spec: library.CellSpec, output: str, related: str) -> str:
    """Unateness of the output in one input, over every state of the others."""
    rises = falls = False
    others = [name for name in spec.inputs if name != related]
    for state in itertools.product((False, True), repeat=len(others)):
        values = dict(zip(others, state))
        low = library.evaluate(spec.functions[output], {**values, related: False})
        high = library.evaluate(spec.functions[output], {**values, related: True})
        rises |= high and not low
        falls |= low and not high
    return "non_unate" if rises and falls else "negative_unate" if falls else "positive_unate"


def synthetic(spec: library.CellSpec) -> timing.Cell:
    """A cell with made-up but plausible tables; cell_rise and cell_fall differ everywhere."""
    area = 0.46 * 2.72 * (2 + 2 * len(spec.inputs))
    supplies = tuple(name for name in library.SUPPLIES if name in spec.port_names)
    if spec.cls != "logic":
        return timing.Cell(spec.name, area, spec.cls, [], [], {}, supplies)

    slews = timing.SLEWS
    loads = timing.load_axis(spec.drive)

    # make the input pins
    pins = []
    for index, name in enumerate(spec.inputs):
        capacitance = (1.5 + 0.1 * index) * 1e-15
        pins.append(timing.Pin(name, "input", capacitance=capacitance, rise_capacitance=capacitance * 1.02,
                               fall_capacitance=capacitance * 0.98, fanout_load=float(index == 0),
                               rise_energy=timing.Table(slews, None, [1e-15 + 0.2e-3 * slew for slew in slews]),
                               fall_energy=timing.Table(slews, None, [-0.8e-15 - 0.1e-3 * slew for slew in slews])))

    # make the output pins and arcs
    arcs = []
    for output in spec.outputs:
        pins.append(timing.Pin(output, "output", function=spec.functions[output], max_capacitance=loads[-1],
                               max_fanout=4 + len(spec.inputs)))
        for index, related in enumerate(spec.inputs):
            offset = 3e-12 * index
            others = [name for name in spec.inputs if name != related]
            arcs.append(timing.Arc(
                output, related, sense(spec, output, related),
                cell_rise=plane(20e-12 + offset, 0.3, 4000, slews, loads),
                cell_fall=plane(32e-12 + offset, 0.25, 2500, slews, loads),
                rise_transition=plane(15e-12, 0.1, 6000, slews, loads),
                fall_transition=plane(11e-12, 0.08, 3800, slews, loads),
                rise_energy=plane(4e-15, 1e-3, 0.1, slews, loads),
                fall_energy=plane(3e-15, 0.5e-3, -0.6, slews, loads),
                states=[" ".join(f"{name}=0" for name in others)]))

    # add leakage per input state
    leakage = {}
    for number, state in enumerate(itertools.product((False, True), repeat=len(spec.inputs))):
        when = "&".join(name if value else f"!{name}" for name, value in zip(spec.inputs, state))
        leakage[when] = (1.2 + 0.37 * number) * 1e-12
    return timing.Cell(spec.name, area, "logic", pins, arcs, leakage, supplies)


@pytest.fixture
def characterised() -> tuple[list[timing.Cell], timing.Corner]:
    """Made-up characterisation of a few library cells at the typical corner, new for every test."""
    specs = library.load(ROOT / "cells" / "library.yaml")
    return [synthetic(specs[name]) for name in CHARACTERISED], timing.Corner.named(timing.TYPICAL)


# the level study against the figures of the table-of-terminals study that the subcircuits replaced

STUDY_BEFORE = ROOT / "tests" / "cases" / "levels" / "study_before.txt"
STUDY_QUANTITIES = ("high", "low", "switching")
STUDY_LIMIT_UV = 1000


def study_key(section, temp, vdd, function, model, quantity) -> str:
    return f"{section} {int(temp)} C {float(vdd):.2f} V {function} {model} {quantity}"


def read_study_before(path: Path) -> dict[str, float]:
    """The fixture's levels by key; a line that does not read fails."""
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        assert len(words) == 5 + len(STUDY_QUANTITIES), f"{path.name}:{number}: not a row: {line!r}"
        for quantity, text in zip(STUDY_QUANTITIES, words[5:]):
            key = study_key(*words[:5], quantity)
            assert key not in found, f"{path.name}:{number}: {key} given twice"
            found[key] = float(text)
    assert found, f"{path.name}: no row"
    return found


def read_study_json(path: Path) -> dict[str, float]:
    """The levels that python -m epilay.studies.levels wrote in full, by key."""
    if not path.is_file():
        pytest.fail(f"{path} is missing; make levels writes it", pytrace=False)
    found = {}
    for record in json.loads(path.read_text()):
        for quantity in STUDY_QUANTITIES:
            key = study_key(record["section"], record["temp"], record["vdd"], record["function"], record["model"],
                            quantity)
            assert key not in found, f"{path.name}: {key} given twice"
            found[key] = float(record[quantity])
    assert found, f"{path.name}: no row"
    return found


def study_differences(expected: dict[str, float], found: dict[str, float],
                      limit_uv: int = STUDY_LIMIT_UV) -> list[str]:
    """Every key that either side lacks, and every level that moved by more than the limit."""
    problems = [f"{key}: not in the new study" for key in expected if key not in found]
    problems += [f"{key}: not in the fixture" for key in found if key not in expected]
    for key in expected.keys() & found.keys():
        moved = round(found[key] * 1e6) - round(expected[key] * 1e6)
        if abs(moved) > limit_uv:
            problems.append(f"{key}: {found[key]:.6f} V against {expected[key]:.6f} V, {moved / 1000:+.3f} mV")
    return sorted(problems)
