"""Layout cases."""

import json
import time
from pathlib import Path

import pytest

from epilay import check, cli, library, netlist, rules, template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"
LIBRARY = CASES / "library.yaml"
NAMES = list(library.load(LIBRARY))

# Cases the generator cannot build yet. Each stays in the set and must still fail as listed, so that
# the list is true; the reason sums up what the build printed.
MISSES = {
    "xor3_swap_2": "routing: no order routes as it stands, the wider search's neither; the best one grown by a "
                   "column at each of eight places still ends every choice with nets too close, until the "
                   "build's bound of path searches runs out",
}


@pytest.fixture(scope="module")
def setting():
    table = rules.load(ROOT / "rules" / "sky130.yaml")
    return table, template.derive(table), library.load(LIBRARY)


def test_every_netlist_has_an_entry():
    netlists = sorted(path.stem for path in CASES.glob("*.spice"))
    assert netlists == sorted(NAMES)
    print(f"{len(NAMES)} cases, each with a netlist and a library entry")


@pytest.mark.parametrize("name", NAMES)
def test_case_builds_and_checks(setting, name, tmp_path, capsys):
    table, shape, cells = setting

    # build through the command line
    start = time.perf_counter()
    status = cli.main(["--library", str(LIBRARY.relative_to(ROOT)), "--schematics", str(CASES.relative_to(ROOT)),
                       "--out", str(tmp_path), "build", name])
    seconds = time.perf_counter() - start
    printed = capsys.readouterr()
    reason = (printed.err.strip() or printed.out.strip()).removeprefix(f"epilay: {name}: FAILED: ")
    if name in MISSES:
        with capsys.disabled():
            print(f"\n{name}: listed miss, build failed after {seconds:.2f} s: {reason}")
        assert status, f"{name} now builds; take it off the list of misses"
        return
    if status:
        with capsys.disabled():
            print(f"\n{name}: build failed after {seconds:.2f} s: {reason}")
        pytest.fail(f"{name} does not build: {reason}", pytrace=False)

    # hold it to the template
    description = tmp_path / "layout" / f"{name}.json"
    schematic = netlist.read(CASES / f"{name}.spice", cells[name], table, shape.wn_max, shape.wp_max,
                             search=[CASES, ROOT / "cells"], wn_lvt_max=shape.wn_lvt_max)
    faults = check.check(description, tmp_path / "gds" / f"{name}.gds", table, spec=cells[name], schematic=schematic)

    # every gate column is contacted
    drawn = json.loads(description.read_text())
    gates = {finger["column"] for finger in drawn["fingers"]}
    contacted = {gate for contact in drawn["poly_contacts"] for gate in contact["gates"]}
    assert gates == contacted, f"{name}: gate columns {sorted(gates - contacted)} have no poly contact"

    # report the figures
    result = "pass" if not faults else f"FAIL, {len(faults)} template faults"
    with capsys.disabled():
        print(f"\n{name}: {len(drawn['fingers'])} fingers, {drawn['template']['sites']} sites, "
              f"{drawn['columns']} columns, {seconds:.2f} s, {result}; {cli.summary(drawn)}")
        for fault in faults:
            print(f"{name}: {fault}")
    assert faults == []
