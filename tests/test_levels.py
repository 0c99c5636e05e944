"""Level check tests."""

import itertools
from pathlib import Path

import pytest

from epilay import levels, library, netlist, rules, template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "levels"

RULES = rules.load(ROOT / "rules" / "sky130.yaml")
SHAPE = template.derive(RULES)
CELLS = library.load(ROOT / "cells" / "library.yaml")
SPECS = library.load(CASES / "library.yaml")
POINT = levels.Point("ss", -40, 1.60)

# DC levels of a 0.42 um pass nMOS at ss, -40 C and 1.60 V from the earlier level study
STUDY = {"nfet_01v8": 0.87, "nfet_01v8_lvt": 0.98}
STUDY_TOLERANCE = 0.015

# keys and results of a small ngspice log
KEYS = ["-40 degraded.nfet_01v8.0.XG.MN", "-40 switching.0"]
DEGRADED = "LEVEL -40 degraded.nfet_01v8.0.XG.MN 8.720000e-01"
SWITCHING = "LEVEL -40 switching.0 7.057610e-01"

# log, part of the message
GARBLED_LOGS = {
    "missing": (f"{DEGRADED}\n", "no result for -40 switching.0"),
    "garbled": (f"{DEGRADED}\nLEVEL -40 switching.0\n", "line 2: garbled result"),
    "error": (f"{DEGRADED}\nError: vm_s0: no such vector\n{SWITCHING}\n", "line 2: ngspice reports"),
    "word": (f"{DEGRADED}\nLEVEL -40 switching.0 $&vm_s0\n", "switching.0 at -40 C is not a number"),
    "nan": (f"{DEGRADED}\nLEVEL -40 switching.0 nan\n", "switching.0 at -40 C is not a number"),
    "infinite": (f"{DEGRADED}\nLEVEL -40 switching.0 inf\n", "switching.0 at -40 C is not a number"),
    "twice": (f"{DEGRADED}\n{SWITCHING}\n{SWITCHING}\n", "line 3: result '-40 switching.0' given twice"),
    "unasked": (f"{DEGRADED}\n{SWITCHING}\nLEVEL 25 switching.0 7.3e-01\n",
                "line 3: result '25 switching.0' was not asked for"),
}


def read(path, spec):
    return netlist.read(path, spec, RULES, SHAPE.wn_max, SHAPE.wp_max, search=[ROOT / "cells"],
                        wn_lvt_max=SHAPE.wn_lvt_max)


def row(degraded, switching):
    return levels.Row(POINT, "nfet_01v8_lvt", True, "Y", degraded, switching, 0.15, {}, {})


def test_margin_by_hand():
    # 1.005150 V - 0.705761 V = 0.299389 V
    margin = levels.margin_uv(1.005150, 0.705761)
    print(f"degraded 1.005150 V, switching 0.705761 V: margin {margin} uV")
    assert margin == 299389
    assert row(1.005150, 0.705761).margin_uv == 299389


@pytest.mark.parametrize("degraded, margin, passes", [
    (0.804761, 99000, False),
    (0.805760, 99999, False),
    (0.805761, 100000, True),
])
def test_margin_limit(degraded, margin, passes):
    result = row(degraded, 0.705761)
    print(f"degraded {degraded:.6f} V over 0.705761 V: {result.margin_uv} uV, "
          f"margin_ok {result.margin_ok}, ok {result.ok}")
    assert result.margin_uv == margin
    assert result.margin_ok is passes
    assert result.ok is passes


def test_worst_in_either_order():
    forward = {"01": 0.151, "11": 0.170}
    backward = dict(reversed(forward.items()))
    picks = [(levels.worst_low(values), levels.worst_high(values)) for values in (forward, backward)]
    print(f"lowest and highest in both orders: {picks}")
    assert picks == [(("01", 0.151), ("11", 0.170))] * 2

    # refuse an empty set
    for pick in (levels.worst_low, levels.worst_high):
        with pytest.raises(levels.LevelError):
            pick({})


def test_parse_log():
    text = f"Circuit: * level check of gdi_and2_1 at ss\n\n{DEGRADED}\nNo. of Data Rows : 1601\n{SWITCHING}\n"
    values = levels.parse(text, KEYS)
    print(f"well-formed log: {values}")
    assert values == {KEYS[0]: 0.872, KEYS[1]: 0.705761}


@pytest.mark.parametrize("case", list(GARBLED_LOGS))
def test_parse_rejects(case):
    text, message = GARBLED_LOGS[case]
    with pytest.raises(levels.LevelError) as caught:
        levels.parse(text, KEYS)
    print(f"{case}: {caught.value}")
    assert message in str(caught.value)


@pytest.mark.parametrize("inputs", [("A", "B"), ("A", "B", "CIN")])
def test_sequence_holds_every_vector(inputs):
    order = levels.sequence(inputs)
    names = [levels.vector_name(vector) for vector in order]
    print(f"{len(inputs)} inputs: {' '.join(names)}")
    assert {tuple(vector.values()) for vector in order} == set(itertools.product((False, True), repeat=len(inputs)))
    assert all(list(vector) == list(inputs) for vector in order)


@pytest.mark.parametrize("inputs", [("A", "B"), ("A", "B", "CIN")])
def test_sequence_enters_each_vector_twice(inputs):
    names = [levels.vector_name(vector) for vector in levels.sequence(inputs)]

    # collect each vector's predecessors, the start counting as one
    entries = {name: set() for name in names}
    for previous, name in zip([None] + names, names):
        if previous != name:
            entries[name].add(previous)
    short = sorted(name for name, sources in entries.items() if len(sources) < 2)
    print(f"{len(inputs)} inputs: entered from {entries}, short: {short}")
    assert not short


def test_stages_of_gdi_and2_1():
    spec = CELLS["gdi_and2_1"]
    schematic = read(ROOT / "cells" / "gdi_and2_1.spice", spec)
    found = levels.stages(schematic, spec)
    print(f"gdi_and2_1 devices {[device.name for device in schematic.devices]}, stages "
          f"{[(stage.node, [part.name for part in stage.passes], stage.keeper.name, stage.output) for stage in found]}")
    assert len(found) == 1
    stage = found[0]
    assert (stage.node, stage.keeper.name, stage.output) == ("Y", "K", "X")
    assert [part.name for part in stage.passes] == ["XG.MN"]
    assert sorted(part.name for part in stage.restore) == ["RN", "RP"]


def test_stages_need_a_keeper():
    spec = SPECS["gdi_and2_nokeeper_1"]
    schematic = read(CASES / "gdi_and2_nokeeper_1.spice", spec)
    with pytest.raises(levels.LevelError) as caught:
        levels.stages(schematic, spec)
    print(f"gdi_and2_nokeeper_1: {caught.value}")
    assert "gdi_and2_nokeeper_1: pass node Y has 0 pMOS keepers gated by X, one is needed" in str(caught.value)


def test_deck_keys_read_back():
    spec = CELLS["gdi_and2_1"]
    schematic = read(ROOT / "cells" / "gdi_and2_1.spice", spec)
    found = levels.stages(schematic, spec)
    _, keys = levels.build_deck(schematic, spec, found, "ss", [-40, 125], 1.60)

    # echo one level per key as ngspice would
    text = "\n".join(f"LEVEL {key} {index / 1000:e}" for index, key in enumerate(keys))
    values = levels.parse(text, keys)
    print(f"gdi_and2_1 at ss, -40 and 125 C: {len(keys)} keys, {len(set(keys))} distinct, {len(values)} read back")
    assert len(set(keys)) == len(keys)
    assert list(values) == keys


def test_degraded_levels_against_study(tmp_path):
    spec = SPECS["gdi_and2_narrow_1"]
    schematic = read(CASES / "gdi_and2_narrow_1.spice", spec)
    widths = {device.name: device.w for device in schematic.devices}
    assert widths["XG.MN"] == 420

    # run ngspice, which must be there along with the kit models
    result = levels.check(schematic, spec, points=[POINT], out=tmp_path, jobs=1)
    degraded = {row.model: row.degraded for row in result}
    print(f"gdi_and2_narrow_1 at {POINT.name}: degraded {degraded}, study {STUDY}")
    assert set(degraded) == set(STUDY)
    for model, level in STUDY.items():
        assert abs(degraded[model] - level) <= STUDY_TOLERANCE, model


def test_no_kit_fails(monkeypatch, tmp_path):
    spec = CELLS["gdi_and2_1"]
    schematic = read(ROOT / "cells" / "gdi_and2_1.spice", spec)

    # no PDK_ROOT at all, then one that holds no models
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(levels.LevelError, match="PDK_ROOT is not set"):
        levels.check(schematic, spec, out=tmp_path, jobs=1)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(levels.LevelError, match="no model file"):
        levels.check(schematic, spec, out=tmp_path, jobs=1)
    print("level check without a kit fails before ngspice runs")
