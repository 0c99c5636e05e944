"""Characterised views against second simulations and hand reading."""

import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from epilay.models import characterise, ngspice, timing
from epilay import library
from epilay.paths import ROOT

from conftest import STUDY_BEFORE, STUDY_LIMIT_UV, read_study_before, read_study_json, study_differences

pytestmark = pytest.mark.built

SPECS = library.load(ROOT / "cells" / "library.yaml")
TYPICAL = ROOT / "lib" / f"epilay__{timing.TYPICAL}.lib"
EXTRACTED = ROOT / "build" / "extracted"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# grid point of the energy and repeatability checks: slew 0.122 ns, load 9.5 fF
SLEW_INDEX = LOAD_INDEX = 3

# a leakage state of gdi_eafa_1 that sign-off's arcs check did not pick at the typical corner in its run
# on the commit that added this test (it took the least, !A&!B&!CIN, the greatest, A&!B&CIN, and A&!B&!CIN)
UNPICKED = {"A": 0, "B": 1, "CIN": 1}


# the test's own reading of a Liberty file, apart from epilay.models.liberty

def block(text: str, head: str) -> str:
    """The body of the first group that starts with head."""
    start = text.index(head)
    depth, at = 0, text.index("{", start)
    for at in range(at, len(text)):
        depth += {"{": 1, "}": -1}.get(text[at], 0)
        if depth == 0:
            return text[start:at + 1]
    raise AssertionError(f"unbalanced group {head}")


def groups(text: str, head: str) -> list[str]:
    found, start = [], 0
    while (at := text.find(head, start)) >= 0:
        found.append(block(text[at:], head))
        start = at + len(found[-1])
    return found


def values(text: str, name: str) -> np.ndarray:
    body = block(text, f"{name} (")
    rows = re.search(r"values\s*\((.*?)\);", body, re.S).group(1)
    return np.array([[float(word) for word in row.split(",")] for row in re.findall(r'"([^"]*)"', rows)])


def arc(lib: str, cell: str, pin: str, related: str, kind: str = "timing") -> str:
    body = block(block(lib, f'cell ("{cell}")'), f'pin ("{pin}")')
    for group in groups(body, f"{kind} ()"):
        if re.search(rf'related_pin\s*:\s*"{related}"', group):
            return group
    raise AssertionError(f"{cell}: no {kind} group of {related} to {pin}")


def spice(folder: Path, deck: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error|failed", text), f"ngspice failed, see {folder}"
    return text


def measured(text: str, name: str) -> float:
    match = re.search(rf"(?im)^{name}\s*=\s*(\S+)", text)
    assert match, f"no measure {name}"
    return float(match.group(1))


def header(corner: timing.Corner) -> str:
    return f"* second simulation\n.lib {ngspice.model_file()} {corner.section}\n.temp {corner.temp:g}\n"


def test_inv_1_energy_of_each_edge_against_a_second_simulation(tmp_path):
    print("inv_1 rise_power and fall_power at one point against a plain ngspice deck with integrals")
    lib = TYPICAL.read_text()
    group = arc(lib, "inv_1", "Y", "A", "internal_power")
    corner = timing.Corner.named(timing.TYPICAL)
    slew, load, vdd = timing.SLEWS[SLEW_INDEX], timing.LOADS[LOAD_INDEX], corner.vdd
    stated = {edge: values(group, f"{edge}_power")[SLEW_INDEX, LOAD_INDEX] * 1e-12 for edge in ("rise", "fall")}

    # the input rises at 1 ns and falls at 6 ns; a straight ramp whose 20 to 80 % time is the slew
    whole = slew / 0.6
    deck = header(corner) + f""".include {EXTRACTED / 'inv_1.spice'}
xdut a 0 0 vpb vpwr y inv_1
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
va a 0 pwl(0 0 {1e-9 - whole / 2:.6e} 0 {1e-9 + whole / 2:.6e} {vdd} {6e-9 - whole / 2:.6e} {vdd} {6e-9 + whole / 2:.6e} 0)
cload y 0 {load:.6e}
.tran 1p 11n
.meas tran qfall integ par('-i(vvpwr)-i(vvpb)') from={1e-9 - whole / 2:.6e} to={6e-9 - whole / 2:.6e}
.meas tran qrise integ par('-i(vvpwr)-i(vvpb)') from={6e-9 - whole / 2:.6e} to=11n
.end
"""
    text = spice(tmp_path, deck)

    # the load takes C V^2 from the supply on a rise
    simulated = {"fall": vdd * measured(text, "qfall"), "rise": vdd * measured(text, "qrise") - load * vdd ** 2}
    for edge in ("rise", "fall"):
        print(f"  {edge}: Liberty {stated[edge] * 1e15:.3f} fJ, second simulation {simulated[edge] * 1e15:.3f} fJ")
        assert abs(stated[edge] - simulated[edge]) <= max(0.05 * abs(simulated[edge]), 0.2e-15)


def test_eafa_leakage_state_against_an_operating_point(tmp_path):
    print(f"gdi_eafa_1 leakage in state {characterise.when(UNPICKED)} against a plain ngspice operating point")
    lib = TYPICAL.read_text()
    cell = block(lib, 'cell ("gdi_eafa_1")')
    when = characterise.when(UNPICKED)
    group = next(group for group in groups(cell, "leakage_power ()") if f'"{when}"' in group)
    stated = float(re.search(r"value\s*:\s*(\S+);", group).group(1)) * 1e-9
    corner = timing.Corner.named(timing.TYPICAL)
    vdd = corner.vdd
    sources = "\n".join(f"v{pin.lower()} {pin.lower()} 0 {level * vdd}" for pin, level in UNPICKED.items())
    deck = header(corner) + f""".include {EXTRACTED / 'gdi_eafa_1.spice'}
xdut a b cin 0 0 vpb vpwr sum gdi_eafa_1
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
{sources}
.option gmin=1e-15
.control
op
let watts = -v(vpwr)*i(vvpwr)-v(vpb)*i(vvpb)-v(a)*i(va)-v(b)*i(vb)-v(cin)*i(vcin)
print watts
.endc
.end
"""
    text = spice(tmp_path, deck)
    simulated = measured(text, "watts")
    print(f"  Liberty {stated * 1e12:.3f} pW, operating point {simulated * 1e12:.3f} pW")
    assert stated == pytest.approx(simulated, rel=0.02)


def test_tie_cell_leakage_against_an_operating_point(tmp_path):
    print("conb_1 leakage at each corner against a plain ngspice operating point, within 1 fW")
    for name in timing.CORNERS:
        corner = timing.Corner.named(name)
        cell = block((ROOT / "lib" / f"epilay__{name}.lib").read_text(), 'cell ("conb_1")')
        found = groups(cell, "leakage_power ()")
        assert len(found) == 1 and "when" not in found[0], f"{name}: conb_1 needs one leakage state and no when"
        stated = float(re.search(r"value\s*:\s*(\S+);", found[0]).group(1)) * 1e-9
        vdd = corner.vdd
        deck = header(corner) + f""".include {EXTRACTED / 'conb_1.spice'}
xdut 0 0 vpb vpwr hi lo conb_1
vvpwr vpwr 0 {vdd}
vvpb vpb 0 {vdd}
.option gmin=1e-15
.control
op
let watts = -v(vpwr)*i(vvpwr)-v(vpb)*i(vvpb)
print watts v(hi) v(lo)
.endc
.end
"""
        text = spice(tmp_path / name, deck)
        simulated = measured(text, "watts")
        high, low = measured(text, r"v\(hi\)"), measured(text, r"v\(lo\)")

        # both devices sit with drain and body on one rail, so the cell leaks nothing that the op resolves
        print(f"  {name}: Liberty {stated * 1e15:.4f} fW, operating point {simulated * 1e15:.4f} fW, "
              f"HI {high:.4f} V, LO {low:.4f} V")
        assert abs(stated - simulated) <= 1e-15 and abs(simulated) <= 1e-15
        assert high == pytest.approx(vdd, abs=1e-6) and low == pytest.approx(0, abs=1e-6)


def test_specify_delays_are_the_middle_table_entries():
    print("each Verilog specify delay against the cell_rise and cell_fall entry that its comment names")
    lib = TYPICAL.read_text()
    for name, spec in SPECS.items():
        path = ROOT / "verilog" / f"{name}.v"
        if spec.cls != "logic" or not path.exists():
            continue
        text = path.read_text()

        # a tie cell has no inputs, so no arc and no path
        if not spec.inputs:
            print(f"  {name}: no inputs, no specify block and no timing group")
            assert "specify" not in text and "timing ()" not in block(lib, f'cell ("{name}")')
            continue
        assert "index_1[3], index_2[3]" in text, f"{name}: the comment does not name the entry"
        paths = re.findall(r"\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([^,]+),([^)]+)\);", text)
        assert paths, f"{name}: no specify path"
        for related, pin, rise, fall in paths:
            group = arc(lib, name, pin, related)
            entries = {edge: values(group, f"cell_{edge}")[3, 3] for edge in ("rise", "fall")}
            print(f"  {name} {related}->{pin}: specify ({rise.strip()}, {fall.strip()}), "
                  f"tables ({entries['rise']:.7g}, {entries['fall']:.7g})")
            assert float(rise) == pytest.approx(entries["rise"], rel=1e-6)
            assert float(fall) == pytest.approx(entries["fall"], rel=1e-6)


def test_max_capacitance_is_the_last_load():
    print("max_capacitance of every output is the last point of its load axis")
    lib = TYPICAL.read_text()
    for name, spec in SPECS.items():
        if spec.cls != "logic" or f'cell ("{name}")' not in lib:
            continue
        for pin in spec.outputs:
            body = block(block(lib, f'cell ("{name}")'), f'pin ("{pin}")')
            stated = float(re.search(r"max_capacitance\s*:\s*(\S+);", body).group(1)) * 1e-12
            assert stated == pytest.approx(timing.load_axis(spec.drive)[-1], rel=1e-6)


def point(arguments):
    """One arc point of inv_1 in a fresh session."""
    folder, section = arguments
    specs = library.load(ROOT / "cells" / "library.yaml")
    task, = characterise.tasks(["inv_1"], [timing.Corner.named(section)], specs, ROOT / "build")
    task = characterise.dataclasses.replace(task, folder=str(folder))
    bench = characterise.Bench(task)
    return bench.arc_point("A", "Y", {}, timing.SLEWS[SLEW_INDEX], timing.LOADS[LOAD_INDEX])


def test_one_point_repeats_within_the_rebuilt_tolerance(tmp_path):
    print("inv_1 at one point in a fresh session against the committed Liberty, within 1 % or 0.5 ps")
    (_, edges), = ngspice.pool(point, [(tmp_path / "run", timing.TYPICAL)], jobs=1)
    group = arc(TYPICAL.read_text(), "inv_1", "Y", "A")
    for edge in edges:
        name = "rise" if edge.rising else "fall"
        stated = values(group, f"cell_{name}")[SLEW_INDEX, LOAD_INDEX] * 1e-9
        print(f"  cell_{name}: Liberty {stated * 1e12:.3f} ps, fresh run {edge.delay * 1e12:.3f} ps")
        assert abs(stated - edge.delay) <= max(0.01 * stated, 0.5e-12)


def test_inv_1_static_current_against_liberty_leakage():
    print("inv_1 worst static VPWR current of the swing bench at tt_025C_1v80, 25 C, against the Liberty's leakage")
    found = json.loads((ROOT / "build" / "swing" / "swing.json").read_text())
    static = found["inv_1"]["ivpwr_pa"][f"{timing.TYPICAL} 25"] * 1e-12
    cell = block(TYPICAL.read_text(), 'cell ("inv_1")')
    states = {}
    for group in groups(cell, "leakage_power ()"):
        when = re.search(r'when\s*:\s*"([^"]*)";', group).group(1)
        states[when] = float(re.search(r"value\s*:\s*(\S+);", group).group(1)) * 1e-9

    # with A high the pMOS is off, and its leakage is what VPWR delivers: P / VDD
    vdd = timing.Corner.named(timing.TYPICAL).vdd
    hand = states["A"] / vdd
    print(f"  swing bench {static * 1e12:.1f} pA, Liberty {states['A'] * 1e12:.1f} pW / {vdd} V = {hand * 1e12:.1f} pA")
    assert states["A"] > 10 * states["!A"]
    assert 0.8 * hand <= static <= 1.25 * hand


def _study_cycle(job):
    from epilay.studies import stages

    folder, netlist = job
    corner = timing.Corner.named(stages.ENERGY_CORNER)
    task = stages._task(SPECS["inv_1"], "inv_1", Path(netlist), corner, Path(folder))
    return stages.cycle(task, timing.SLEWS[stages.SLEW_INDEX], timing.load_axis(1)[stages.LOAD_INDEX])


def test_study_cycle_of_inv_1_against_liberty(tmp_path):
    from epilay.studies import stages

    print("inv_1 energy of a cycle by the restoring-stage study, on the extracted netlist, against the Liberty")
    job = (str(tmp_path / "cycle"), str(EXTRACTED / "inv_1.spice"))
    (_, (delay, energy)), = ngspice.pool(_study_cycle, [job], 1)
    group = arc(TYPICAL.read_text(), "inv_1", "Y", "A", "internal_power")
    stated = sum(values(group, kind)[stages.SLEW_INDEX][stages.LOAD_INDEX]
                 for kind in ("rise_power", "fall_power")) * 1e-12
    print(f"  study {energy * 1e15:.3f} fJ, Liberty rise plus fall {stated * 1e15:.3f} fJ")
    assert abs(energy - stated) <= 0.05 * stated


# the level study against the figures of the table-of-terminals study that the subcircuits replaced

LEVELS = ROOT / "build" / "levels"


def test_study_levels_match_the_table_of_terminals():
    print(f"level study in {LEVELS / 'study.json'} against {STUDY_BEFORE.name}, "
          f"every level within {STUDY_LIMIT_UV / 1000:g} mV")
    expected = read_study_before(STUDY_BEFORE)
    found = read_study_json(LEVELS / "study.json")
    problems = study_differences(expected, found)
    shared = expected.keys() & found.keys()
    if shared:
        largest = max(shared, key=lambda key: abs(found[key] - expected[key]))
        print(f"  {len(found)} levels against {len(expected)}, largest difference "
              f"{abs(found[largest] - expected[largest]) * 1e6:.2f} uV at {largest}")
    assert not problems, f"{len(problems)} difference(s):\n" + "\n".join(problems[:20])
