"""Layout cases."""

import concurrent.futures
import contextlib
import io
import json
import multiprocessing
import os
import time

import pytest

from epilay.generator import check, template
from epilay import cli, library, netlist, rules
from epilay.paths import ROOT
from test_capacity import hold_routes

CASES = ROOT / "tests" / "cases" / "layout"
LIBRARY = CASES / "library.yaml"
NAMES = list(library.load(LIBRARY))

# Cases the generator cannot build yet. Each stays in the set and must still fail as listed, so that
# the list is true; the reason sums up what the build printed.
MISSES = {
    "xor3_swap_2": "routing: the capacity check passes all 61 contact and pin choices; no order routes as it "
                   "stands, the wider search's neither, and the best one grown by a column at each of nine places "
                   "still ends every choice with nets too close, until the build's bound of 10800 path searches "
                   "runs out",
    "gdi_fa_1": "routing: the capacity check refuses 20 of the 54 contact and pin choices, short by 2 to 4 at "
                "contact column 7 of the 18-column orders, and passes the other 34, whose nets still come too "
                "close until the build's bound of 10350 path searches runs out",
    "fa_xor3_1": "routing: the capacity check passes 68 of the 71 contact and pin choices (3 are short by 1 at "
                 "gate line 6), and the router still runs out of the build's bound of 16200 path searches with "
                 "nets too close",
    "fa_mirror_2": "routing: the capacity check passes 79 of the 100 contact and pin choices (21 are short by 1 "
                   "or 2), and the router still runs out of the build's bound of 14400 path searches with nets "
                   "too close",
    "eq2_1": "routing: the capacity check passes all 85 contact and pin choices, and the router still runs out of "
             "the build's bound of 12600 path searches with nets too close",
    "gdi_xor3_1": "routing: the capacity check passes all 40 contact and pin choices, and the router still runs "
                  "out of the build's bound of 8100 path searches with nets too close",
    "gdi_fa_xnor_1": "routing: the best order packs 21 fingers into 14 gate columns with the six lvt pass devices in "
                     "one strip; the capacity check refuses 8 of the 54 contact and pin choices and passes the "
                     "rest, whose nets still come too close until the build's bound of 9450 path searches runs out",
    "gdi_fa_static_carry_1": "routing: the best order takes 15 gate columns and interleaves the static carry with "
                             "the sum path; the capacity check passes all 49 contact and pin choices, and the router "
                             "still runs out of the build's bound of 10800 path searches with nets too close",
}


@pytest.fixture(scope="module")
def setting():
    table = rules.load(ROOT / "rules" / "sky130.yaml")
    return table, template.derive(table), library.load(LIBRARY)


def build(arguments):
    """One case built through the command line in a worker: (status, printed text, seconds)."""
    name, out = arguments
    printed = io.StringIO()
    start = time.perf_counter()
    with contextlib.redirect_stdout(printed), contextlib.redirect_stderr(printed):
        status = cli.main(["--library", str(LIBRARY.relative_to(ROOT)), "--schematics", str(CASES.relative_to(ROOT)),
                           "--out", str(out), "build", name])
    return status, printed.getvalue(), time.perf_counter() - start


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every case built side by side, one process per core."""
    folder = tmp_path_factory.mktemp("cases")
    context = multiprocessing.get_context("spawn")
    workers = len(os.sched_getaffinity(0))

    # start the largest netlists first, so that no long build is left for the end
    order = sorted(NAMES, key=lambda name: -(CASES / f"{name}.spice").stat().st_size)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        results = dict(zip(order, pool.map(build, [(name, folder / name) for name in order])))
    return folder, results


def test_every_netlist_has_an_entry():
    netlists = sorted(path.stem for path in CASES.glob("*.spice"))
    assert netlists == sorted(NAMES)
    print(f"{len(NAMES)} cases, each with a netlist and a library entry")


@pytest.mark.parametrize("name", NAMES)
def test_case_builds_and_checks(setting, built, name, capsys):
    table, shape, cells = setting

    # take the build made through the command line
    folder, results = built
    tmp_path = folder / name
    status, printed, seconds = results[name]
    reason = printed.strip().removeprefix(f"epilay: {name}: FAILED: ")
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

    # its own routes through the capacity check
    crossings = hold_routes(name, drawn, shape)

    # report the figures
    result = "pass" if not faults else f"FAIL, {len(faults)} template faults"
    with capsys.disabled():
        print(f"\n{name}: {len(drawn['fingers'])} fingers, {drawn['template']['sites']} sites, "
              f"{drawn['columns']} columns, {seconds:.2f} s, {result}, {crossings} cut crossings held; "
              f"{cli.summary(drawn)}")
        for fault in faults:
            print(f"{name}: {fault}")
    assert faults == []
