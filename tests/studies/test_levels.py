"""Level check tests."""

import itertools
import json
from pathlib import Path

import pytest

from epilay.studies import levels
from epilay import library, netlist, rules
from epilay.generator import template
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "levels"

RULES = rules.load(ROOT / "rules" / "sky130.yaml")
SHAPE = template.derive(RULES)
CELLS = library.load(ROOT / "cells" / "library.yaml")
SPECS = library.load(CASES / "library.yaml")
POINT = levels.Point("ss", -40, 1.60)

# DC levels of a 0.42 um pass nMOS at ss, -40 C and 1.60 V from the plan's level study, and the
# low that a 0.42 um pMOS passes there
STUDY = {"nfet_01v8": 0.87, "nfet_01v8_lvt": 0.98}
STUDY_PMOS_LOW = 0.72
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
          f"{[(stage.node, [part.name for part in stage.passes], [part.name for part in stage.keeper], stage.output) for stage in found]}")
    assert len(found) == 1
    stage = found[0]
    assert (stage.node, [part.name for part in stage.keeper], stage.output) == ("Y", ["K2", "K1"], "X")
    assert [part.name for part in stage.passes] == ["XG.MN"]
    assert sorted(part.name for part in stage.restore) == ["RN", "RP"]


def test_stages_need_a_keeper():
    spec = SPECS["gdi_and2_nokeeper_1"]
    schematic = read(CASES / "gdi_and2_nokeeper_1.spice", spec)
    with pytest.raises(levels.LevelError) as caught:
        levels.stages(schematic, spec)
    print(f"gdi_and2_nokeeper_1: {caught.value}")
    assert "gdi_and2_nokeeper_1: pass node Y has no pMOS keeper, alone or stacked, gated by X" in str(caught.value)


def test_stacked_keeper_is_found():
    spec = SPECS["gdi_and2_stack_1"]
    found = levels.stages(read(CASES / "gdi_and2_stack_1.spice", spec), spec)
    assert [part.name for part in found[0].keeper] == ["K2", "K1"]


@pytest.mark.parametrize("name, node, restored, output, inverted", [
    ("gdi_mux2_1", "M", "MN", "X", False),
    ("gdi_eafa_1", "M", "SUM", "SUM", True),
])
def test_stages_through_an_output_stage(name, node, restored, output, inverted):
    spec = CELLS[name]
    schematic = read(ROOT / "cells" / f"{name}.spice", spec)
    found = levels.stages(schematic, spec)
    print(f"{name}: {[(stage.node, stage.restored, stage.output, stage.inverted) for stage in found]}")
    assert [(stage.node, stage.restored, stage.output, stage.inverted) for stage in found] == [
        (node, restored, output, inverted)]
    assert sorted(part.name for part in found[0].passes) == sorted(spec.passes)

    # the node is high where the output says so, through the output stage or not
    vector = {pin: True for pin in spec.inputs}
    assert found[0].high(spec, vector) is (library.evaluate(spec.functions[output], vector) != inverted)


def test_stages_of_a_full_adder_with_an_inner_node():
    layout_cases = ROOT / "tests" / "cases" / "layout"
    spec = library.load(layout_cases / "library.yaml")["gdi_fa_xnor_1"]
    found = levels.stages(read(layout_cases / "gdi_fa_xnor_1.spice", spec), spec)
    print(f"gdi_fa_xnor_1: {[(stage.node, stage.restored, stage.output, stage.inverted) for stage in found]}")
    assert [(stage.node, stage.restored, stage.output, stage.inverted) for stage in found] == [
        ("X", "XN", None, False), ("SN", "SUM", "SUM", True), ("K", "KN", "COUT", False)]

    # X is A xnor B at every vector, SN the complement of SUM and K follows COUT
    for vector in levels.vectors(spec.inputs):
        a, b, carry = vector["A"], vector["B"], vector["CIN"]
        assert found[0].high(spec, vector) is (a == b)
        assert found[1].high(spec, vector) is not (a ^ b ^ carry)
        assert found[2].high(spec, vector) is ((a and b) or (carry and (a or b)))


def test_inner_node_set_by_no_path_fails():
    spec = SPECS["gdi_fa_open_1"]
    with pytest.raises(levels.LevelError, match="pass node X is set by no path at A=0 B=0 CIN=0"):
        levels.stages(read(CASES / "gdi_fa_open_1.spice", spec), spec)


def test_deck_keys_read_back():
    decks = levels.Deck("ss", 1.60, Path("models.lib"))
    for name in ("gdi_and2_1", "gdi_mux2_1"):
        spec = CELLS[name]
        schematic = read(ROOT / "cells" / f"{name}.spice", spec)
        levels.add_cell(decks, schematic, spec, levels.stages(schematic, spec))
    levels.add_study(decks, levels.read_study())

    # echo one level per key as ngspice would
    for text, keys in (decks.render([-40, 125]), decks.render_tran([-40, 125])):
        log = "\n".join(f"LEVEL {key} {index / 1000:e}" for index, key in enumerate(keys))
        values = levels.parse(log, keys)
        print(f"deck of {len(text.splitlines())} lines: {len(keys)} keys, {len(set(keys))} distinct, "
              f"{len(values)} read back")
        assert len(set(keys)) == len(keys)
        assert list(values) == keys

    # the study asks for every vector of every function with both pass devices
    study = [key for key in decks.render([25])[1] if " study/" in key and "switching" not in key
             and "readback" not in key]
    inputs = {name: len(levels.study_spec(name).inputs) for name in levels.FUNCTIONS}
    assert inputs == {"F1": 2, "F2": 2, "OR": 2, "AND": 2, "MUX": 3, "NOT": 1}
    assert len(study) == sum(2 ** count for count in inputs.values()) * len(levels.PASS_MODELS)


def study_row(high, low, switching=0.705761):
    return levels.StudyRow(POINT, "MUX", "nfet_01v8_lvt", high, low, switching)


@pytest.mark.parametrize("high, low, margin, passes", [
    (0.805761, 0.205761, 100000, True),
    (0.805760, 0.205761, 99999, False),
    (1.205761, 0.605761, 100000, True),
    (1.205761, 0.605762, 99999, False),
])
def test_study_margin_limit(high, low, margin, passes):
    row = study_row(high, low)
    print(f"high {high:.6f} V, low {low:.6f} V about 0.705761 V: {row.margin_high_uv} and "
          f"{row.margin_low_uv} uV, margin {row.margin_uv}, ok {row.ok}")
    assert row.margin_uv == margin
    assert row.ok is passes


def test_study_margin_by_hand():
    # a MUX node at ss -40 C: 0.980 V high, 0.720 V low, switching at 0.706 V
    row = study_row(0.980, 0.720, 0.706)
    print(f"margin high {row.margin_high_uv}, low {row.margin_low_uv}, best {row.best_uv} uV")
    assert (row.margin_high_uv, row.margin_low_uv, row.margin_uv, row.best_uv) == (274000, -14000, -14000, 130000)


def test_worst_row_in_either_order():
    rows = [study_row(0.95, 0.20), study_row(1.20, 0.62), study_row(0.85, 0.30)]
    margins = [row.margin_uv for row in rows]
    picks = [levels.worst(rows), levels.worst(rows[::-1])]
    print(f"margins {margins}: worst {[pick.margin_uv for pick in picks]}")
    assert picks[0] is rows[1] and picks[1] is rows[1]

    # the first of two equal rows, and none from an empty list
    twins = [study_row(0.90, 0.20), study_row(0.90, 0.20)]
    assert levels.worst(twins) is twins[0]
    assert levels.worst(twins[::-1]) is twins[1]
    with pytest.raises(levels.LevelError):
        levels.worst([])


def test_missing_model_section(monkeypatch, tmp_path):
    spec = CELLS["gdi_and2_1"]
    schematic = read(ROOT / "cells" / "gdi_and2_1.spice", spec)

    # a model file with a tt section only
    models = tmp_path / "kit" / levels.MODEL_FILE
    models.parent.mkdir(parents=True)
    models.write_text("* models\n.lib tt\n.endl tt\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(levels.LevelError) as caught:
        levels.run([(schematic, spec)], points=[levels.Point("fs", -40, 1.60)], out=tmp_path / "run", jobs=1)
    print(f"fs from a tt-only model file: {caught.value}")
    assert "has no section fs" in str(caught.value)


def test_missing_section_fails_in_ngspice(tmp_path):
    # ngspice itself stops on a section that the file lacks
    deck = levels.Deck("absent", 1.60, levels.model_path())
    deck.lines.append("R1 vdd 0 1k")
    deck.op.append(("probe", "v(vdd)"))
    text, _ = deck.render([25])
    with pytest.raises(levels.LevelError) as caught:
        levels.run_deck(tmp_path / "absent", text, "absent section")
    print(f"section absent: {caught.value}")
    assert "absent section: circuit: ngspice refused the circuit" in str(caught.value)


def test_switching_point_against_sweep(tmp_path):
    # the tied inverter's level against the crossing of a DC sweep in 1 mV steps
    deck = levels.Deck("ss", 1.60, levels.model_path())
    restore = levels.study_inverter()
    deck.switching_point("study", restore, "study")
    deck.lines.append("Vsweep sweep 0 0")
    deck.inverter(restore, "sweep", "sweep", "sweep_out")
    text, keys = deck.render([-40])
    sweep = ["dc vsweep 0 1.6 0.001", "meas dc crossing find v(sweep) when v(sweep_out)=v(sweep)",
             'echo "SWEEP $&crossing"']
    text = text.replace(".endc", "\n".join(sweep) + "\n.endc")
    log = levels.run_deck(tmp_path, text, "sweep")
    values = levels.parse(log, keys)
    tied = levels.switching(values, POINT, "study")
    swept = float(next(line.split()[1] for line in log.splitlines() if line.startswith("SWEEP")))
    print(f"ss -40 C: tied {tied:.4f} V, swept {swept:.4f} V")
    assert abs(tied - swept) <= 0.002


def test_degraded_levels_against_study(tmp_path):
    spec = SPECS["gdi_and2_narrow_1"]
    schematic = read(CASES / "gdi_and2_narrow_1.spice", spec)
    widths = {device.name: device.w for device in schematic.devices}
    assert widths["XG.MN"] == 420

    # run ngspice, which must be there along with the kit models
    result = levels.run([(schematic, spec)], points=[POINT], out=tmp_path, jobs=2)
    degraded = {row.model: row.degraded for row in result.cells[spec.name]}
    print(f"gdi_and2_narrow_1 at {POINT.name}: degraded {degraded}, study {STUDY}")
    assert set(degraded) == set(STUDY)
    for model, level in STUDY.items():
        assert abs(degraded[model] - level) <= STUDY_TOLERANCE, model

    # the basic cell's F2 high and AND low, passed by a 0.42 um nMOS and pMOS
    study = {(row.function, row.model): row for row in result.study}
    lows = {model: study[("AND", model)].low for model in STUDY}
    print(f"basic cell: F2 high {[study[('F2', model)].high for model in STUDY]}, AND low {lows}")
    for model, level in STUDY.items():
        assert abs(study[("F2", model)].high - level) <= STUDY_TOLERANCE, model
        assert abs(lows[model] - STUDY_PMOS_LOW) <= STUDY_TOLERANCE, model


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


# N, P and G of the paper's Table 1 as the subcircuits connect them, read by hand
TABLE_1 = {
    "F1": ("VGND", "B", "A"),
    "F2": ("B", "VPWR", "A"),
    "OR": ("VPWR", "B", "A"),
    "AND": ("B", "VGND", "A"),
    "MUX": ("C", "B", "A"),
    "NOT": ("VGND", "VPWR", "A"),
}

# a copy of gdi_paper.spice with one change, and the function and part of the message that must name it
GARBLED_STUDY = {
    "missing": (".subckt gdi_and A B VGND VNB VPB VPWR OUT\nXG A VGND B OUT VNB VPB gdi_cell\n.ends gdi_and\n",
                "", "AND (gdi_and)", "no .subckt gdi_and in this file"),
    "node dropped": ("XG A B C OUT VNB VPB gdi_cell", "XG A B C OUT VNB gdi_cell", "MUX (gdi_mux)",
                     "XG connects 5 nodes, but gdi_cell has 6 ports"),
    "mosfet card": ("XG A B VPWR OUT VNB VPB gdi_cell", "MG A B VPWR OUT VNB VPB gdi_cell", "OR (gdi_or)",
                    "MG is a MOSFET card"),
    "wired as OR": ("XG A VGND B OUT VNB VPB gdi_cell", "XG A B VPWR OUT VNB VPB gdi_cell", "AND (gdi_and)",
                    "at A=0 B=1 OUT takes B, but A&B is 0"),
    "body on a rail": (".subckt gdi_not A VGND VNB VPB VPWR OUT\nXG A VPWR VGND OUT VNB VPB gdi_cell",
                       ".subckt gdi_not A VGND VNB VPB VPWR OUT\nXG A VPWR VGND OUT VGND VPWR gdi_cell",
                       "NOT (gdi_not)", "XG.MP: body on VPWR, but the body of a pMOS must be on VPB"),
}


def test_study_subcircuits_follow_table_1():
    functions = levels.read_study()
    print(f"subcircuits of {levels.STUDY_FILE.name}: {', '.join(functions)}")
    assert list(functions) == list(TABLE_1)
    for function, (n_side, p_side, gate) in TABLE_1.items():
        schematic = functions[function]
        devices = {part.name: part for part in schematic.devices}
        up, down = devices["XG.MP"], devices["XG.MN"]
        print(f"  {function}: ports {' '.join(schematic.ports)}, pMOS {up.drain} {up.gate} {up.source} {up.body}, "
              f"nMOS {down.drain} {down.gate} {down.source} {down.body}")
        assert len(devices) == 2
        assert schematic.ports == [*sorted({n_side, p_side, gate} - {"VGND", "VPWR"}), "VGND", "VNB", "VPB", "VPWR",
                                   "OUT"]
        assert (up.model, up.drain, up.gate, up.source, up.body) == ("pfet_01v8", "OUT", gate, p_side, "VPB")
        assert (down.model, down.drain, down.gate, down.source, down.body) == ("nfet_01v8", "OUT", gate, n_side, "VNB")
        assert (up.w, up.l, down.w, down.l) == (420, 150, 420, 150)


def test_study_and_or_mux_by_hand():
    functions = levels.read_study()
    terminals = {function: [(part.drain, part.gate, part.source, part.body) for part in functions[function].devices]
                 for function in ("AND", "OR", "MUX")}
    print(f"drain gate source body of the pMOS, then the nMOS: {terminals}")

    # AND: N = B, P = 0, G = A
    assert terminals["AND"] == [("OUT", "A", "VGND", "VPB"), ("OUT", "A", "B", "VNB")]

    # OR: N = 1, P = B, G = A
    assert terminals["OR"] == [("OUT", "A", "B", "VPB"), ("OUT", "A", "VPWR", "VNB")]

    # MUX: N = C, P = B, G = A
    assert terminals["MUX"] == [("OUT", "A", "B", "VPB"), ("OUT", "A", "C", "VNB")]


def test_study_deck_ties_bodies_to_the_rails():
    decks = levels.Deck("ss", 1.60, Path("models.lib"))
    levels.add_study(decks, levels.read_study())
    cells = [line.split() for line in decks.lines if line.startswith("Xg_MUX_nfet_01v8_lvt_011_")
             and not line.startswith("Xg_MUX_nfet_01v8_lvt_011_r_")]
    print(f"MUX at A=0 B=1 C=1 with the lvt pass nMOS: {[' '.join(words) for words in cells]}")
    assert [words[1:6] for words in cells] == [
        ["g_MUX_nfet_01v8_lvt_011_out", "0", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"],
        ["g_MUX_nfet_01v8_lvt_011_out", "0", "vdd", "0", "sky130_fd_pr__nfet_01v8_lvt"]]


@pytest.mark.parametrize("case", list(GARBLED_STUDY))
def test_garbled_study_fails(case, tmp_path):
    old, new, function, message = GARBLED_STUDY[case]
    text = (ROOT / "cells" / "gdi_paper.spice").read_text()
    assert text.count(old) == 1, f"{case}: the change does not apply"
    (tmp_path / "gdi_paper.spice").write_text(text.replace(old, new))
    (tmp_path / "gdi_cell.spice").write_text((ROOT / "cells" / "gdi_cell.spice").read_text())

    # the study stops before any deck is written
    with pytest.raises(levels.LevelError) as caught:
        levels.run([], points=[POINT], out=tmp_path / "run", jobs=1, study_file=tmp_path / "gdi_paper.spice")
    print(f"{case}: {caught.value}")
    assert f"{function}: " in str(caught.value)
    assert message in str(caught.value)
    assert not (tmp_path / "run").exists()


def test_study_fixture_reads():
    from conftest import STUDY_BEFORE, read_study_before

    first = STUDY_BEFORE.read_text().splitlines()[0]
    found = read_study_before(STUDY_BEFORE)
    print(f"{STUDY_BEFORE.name}: {len(found)} levels, generated by: {first}")
    assert "f56a2fb" in first and "python -m epilay.levels" in first
    assert len(found) == len(levels.POINTS) * len(levels.FUNCTIONS) * len(levels.PASS_MODELS) * 3


def test_study_records_read_back(tmp_path):
    from conftest import read_study_json, study_key

    rows = [levels.StudyRow(POINT, "MUX", "nfet_01v8_lvt", 0.98, 0.72, 0.706)]
    path = tmp_path / "study.json"
    path.write_text(json.dumps(levels.study_records(rows)))
    found = read_study_json(path)
    print(f"study.json of one row: {found}")
    assert found == {study_key("ss", -40, 1.60, "MUX", "nfet_01v8_lvt", "high"): 0.98,
                     study_key("ss", -40, 1.60, "MUX", "nfet_01v8_lvt", "low"): 0.72,
                     study_key("ss", -40, 1.60, "MUX", "nfet_01v8_lvt", "switching"): 0.706}


@pytest.mark.parametrize("offset_v, passes", [(0.0015, False), (-0.0015, False), (0.0005, True), (-0.0005, True)])
def test_study_comparison_limit(offset_v, passes):
    from conftest import STUDY_BEFORE, read_study_before, study_differences

    expected = read_study_before(STUDY_BEFORE)
    key = next(iter(expected))
    found = {**expected, key: expected[key] + offset_v}
    problems = study_differences(expected, found)
    print(f"{key} moved by {offset_v * 1000:+.1f} mV: {problems}")
    assert (not problems) is passes
    assert passes or (len(problems) == 1 and problems[0].startswith(key))


def test_study_comparison_needs_every_key():
    from conftest import STUDY_BEFORE, read_study_before, study_differences

    expected = read_study_before(STUDY_BEFORE)
    key = next(iter(expected))
    short = {name: value for name, value in expected.items() if name != key}
    problems = [study_differences(expected, short), study_differences(short, expected)]
    print(f"without {key}: {problems}")
    assert problems == [[f"{key}: not in the new study"], [f"{key}: not in the fixture"]]
