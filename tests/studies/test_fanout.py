"""Fanout study tests."""

import dataclasses

import pytest

from epilay import library
from epilay.models import drivers
from epilay.models.swing import drawn_cells
from epilay.paths import ROOT
from epilay.studies import fanout

SPECS = library.load(ROOT / "cells" / "library.yaml")
DRAWN = drawn_cells(ROOT / "signoff" / "epilay.toml", SPECS)
MUX = drivers.Receiver("gdi_mux2_1", "A0", (("A1", False), ("S", False)))


# the floor and the verdict of a run

def test_floor_is_read_from_the_driver_rows():
    high, low = fanout.floor(ROOT / "signoff" / "epilay.toml")
    print(f"driver rows: high at least {high} %, low at most {low} %")
    assert (high, low) == (95, 5)


def test_floor_of_rows_that_disagree_is_refused(tmp_path):
    config = tmp_path / "rows.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "drivers.inv_1_low_pct"\nmax = 5\n'
                      '[[spec]]\nname = "b"\nfigure = "drivers.buf_2_low_pct"\nmax = 6\n'
                      '[[spec]]\nname = "c"\nfigure = "drivers.buf_2_high_pct"\nmin = 95\n')
    with pytest.raises(fanout.FanoutError, match=r"\[5, 6\]"):
        fanout.floor(config)


def test_missing_configuration_is_refused(tmp_path):
    with pytest.raises(fanout.FanoutError):
        fanout.floor(tmp_path / "none.toml")


@pytest.mark.parametrize("high_pct, low_pct, expected", [(95.0, 5.0, True), (94.99, 1.0, False),
                                                        (99.0, 5.01, False), (100.0, 0.0, True)])
def test_run_holds_just_at_and_just_past_the_floor(high_pct, low_pct, expected):
    figures = {"inv_1_high_pct": high_pct, "inv_1_low_pct": low_pct}
    assert fanout.holds(figures, "inv_1", 95, 5) is expected


def test_case_of_a_tie_cell_is_judged_on_its_low_figure_alone():
    assert fanout.holds({"conb_1_low_pct": 0.2}, "conb_1", 95, 5, ("low",))
    assert not fanout.holds({"conb_1_low_pct": 5.2}, "conb_1", 95, 5, ("low",))


def test_printed_figures_of_a_deck():
    deck = ".meas tran inv_1_high_pct param='1'\n.meas tran inv_1_low_pct param='1'\n.meas tran conb_1_low_pct param='1'\n"
    assert fanout.printed(deck) == {"inv_1": ("high", "low"), "conb_1": ("low",)}
    with pytest.raises(fanout.FanoutError, match="no figure"):
        fanout.printed("* empty\n")


def test_run_without_its_figure_fails():
    with pytest.raises(fanout.FanoutError, match="inv_1_low_pct"):
        fanout.holds({"inv_1_high_pct": 100.0}, "inv_1", 95, 5)


def test_garbled_figure_fails():
    with pytest.raises(fanout.FanoutError, match="cannot be read"):
        fanout.parse("inv_1_low_pct = failed\n", "run.log")


def test_figures_are_parsed():
    assert fanout.parse("inv_1_low_pct =  3.2e+00\nnoise\n", "run.log") == {"inv_1_low_pct": 3.2}


# the search

def test_probes_double_then_halve():
    entry = fanout.Search("inv_1", "Y", (MUX,), 0, None)
    seen = []
    for holds in (True, True, False, True, False):
        count = entry.probe()
        seen.append(count)
        if holds:
            entry.low = count
        else:
            entry.high = count
    print(f"probes {seen}, ends at {entry.low}")
    assert seen == [4, 8, 16, 12, 14] and entry.low == 12 and not entry.done


def test_search_is_done_when_the_gap_closes():
    assert fanout.Search("inv_1", "Y", (MUX,), 6, 7).done
    assert not fanout.Search("inv_1", "Y", (MUX,), 6, None).done


def test_search_stops_at_its_ceiling():
    entry = fanout.Search("inv_1", "Y", (MUX,), 0, None, 6)
    assert entry.probe() == 4
    entry.low = 4
    assert entry.probe() == 6
    entry.low = 6
    assert entry.done


@pytest.mark.parametrize("first, second", [(7, 5), (5, 7)])
def test_bound_is_the_least_over_points_and_compositions(first, second):
    found = {("inv_1", "Y", 0, "tt"): first, ("inv_1", "Y", 0, "ss"): second,
             ("inv_1", "Y", 1, "tt"): 9, ("buf_2", "X", 0, "tt"): 11}
    assert fanout.bounds(found) == {("inv_1", "Y"): 5, ("buf_2", "X"): 11}


def test_circuit_sets_the_point():
    deck = "* title\nvvdd vdd 0 {vdd}\n.meas tran a find v(net_a) at=1n\n.tran 0.1n 100n\n.end\n"
    lines = fanout.circuit(deck, fanout.Point("ff", 1.6, -40), [ROOT / "x.spice"])
    print("\n".join(lines))
    assert lines[0] == "* title" and lines[1].endswith(" ff") and ".param vdd=1.6" in lines
    assert ".temp -40" in lines and ".end" not in lines


# the written report

def test_report_reads_back(tmp_path):
    point = fanout.Point("ff", 1.6, -40)
    found = {("inv_1", "Y", 0, point): 6, ("inv_1", "Y", 1, point): 6}
    runs = {point: {"inv_1_high_pct": 100.0, "inv_1_low_pct": 0.1}}
    other = drivers.Receiver("gdi_or2_1", "B", (("A", False),), (("A", True),))
    text = fanout.report(found, [(other, MUX), (MUX,)], [point], runs, {"inv_1": ("high", "low")}, 95, 5,
                         "abc1234", 12.0, {("inv_1", "Y"): 21})
    print(text)
    assert "  mix: least 6 at ff 1.60 V -40 C; ff/1.6/-40=6" in text
    assert "  gdi_mux2_1 A0 alone: holds 6 at every point" in text
    (tmp_path / "fanout.txt").write_text(text)
    read = fanout.read_report(tmp_path / "fanout.txt")
    assert read["commit"] == "abc1234"
    assert read["bounds"] == {("inv_1", "Y"): 6}
    assert read["bench"] == {point: True}


def test_report_with_a_stray_line_is_refused(tmp_path):
    (tmp_path / "fanout.txt").write_text("# Fanout study, written by x at commit abc in 1 s\nnonsense\n")
    with pytest.raises(fanout.FanoutError, match="line 2: cannot be read"):
        fanout.read_report(tmp_path / "fanout.txt")


def test_report_without_bench_runs_is_refused(tmp_path):
    (tmp_path / "fanout.txt").write_text("# Fanout study, written by x at commit abc in 1 s\n"
                                         "driver inv_1 Y bound 6 of 21\n")
    with pytest.raises(fanout.FanoutError, match="lacks"):
        fanout.read_report(tmp_path / "fanout.txt")


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(fanout.FanoutError, match="no report"):
        fanout.read_report(tmp_path / "fanout.txt")


# the committed report, library and Liberty

def test_library_bounds_are_those_of_the_committed_report():
    read = fanout.read_report()
    print(f"report of commit {read['commit']}: bounds {read['bounds']}")
    for name in DRAWN:
        spec = SPECS[name]
        bounds = dict(spec.max_fanout)
        for pin in spec.outputs:
            if drivers.falls(spec, pin):
                assert bounds.get(pin) == read["bounds"][(name, pin)], f"{name} {pin}"
            else:
                assert pin not in bounds, f"{name} {pin} never falls, so it takes no bound"


def test_committed_bench_holds_at_every_point_of_the_report():
    read = fanout.read_report()
    fast = {fanout.Point("ff", vdd, temp) for vdd in (1.6, 1.8) for temp in (-40, 125)}
    print(f"bench runs: {sorted((point.name, held) for point, held in read['bench'].items())}")
    assert set(read["bench"]) == set(fanout.POINTS) and fast <= set(read["bench"])
    assert all(read["bench"].values())


def test_committed_liberty_carries_the_fanout_attributes():
    pins = drivers.diffusion_pins(SPECS, DRAWN)
    libraries = drivers.read_libraries(ROOT / "lib")
    for corner, read in libraries.items():
        for name, cell in read["cells"].items():
            spec = SPECS[name]
            if spec.cls != "logic":
                continue
            for pin, entry in cell["pins"].items():
                if entry["direction"] == "input":
                    assert entry["fanout_load"] == (1.0 if pin in pins[name] else 0.0), f"{corner} {name} {pin}"
                else:
                    assert entry.get("max_fanout") == dict(spec.max_fanout).get(pin), f"{corner} {name} {pin}"
    print(f"pins on diffusion: {({name: found for name, found in pins.items() if found})}")
    assert pins["gdi_mux2_1"] == ["A0", "A1"] and pins["gdi_or2_1"] == ["B"]


def test_search_finds_each_bound_and_keeps_every_probe(monkeypatch, tmp_path):
    limits = {"inv_1": 6, "buf_2": 13}

    # a run holds where the driver carries no more receivers than its limit
    def run_all(tasks, jobs):
        import re
        found = {}
        for _, label, lines in tasks:
            text = "\n".join(lines)
            for prefix, cell in set(re.findall(r"^\.meas tran (p\d+_)(\w+?)_(?:high|low)_pct", text, re.MULTILINE)):
                count = len(re.findall(rf"^xr\d+_{prefix}", text, re.MULTILINE))
                found.setdefault(label, {}).update({f"{prefix}{cell}_high_pct": 100.0,
                                                    f"{prefix}{cell}_low_pct": 0.0 if count <= limits[cell] else 40.0})
        return found

    monkeypatch.setattr(fanout, "run_all", run_all)
    monkeypatch.setattr(fanout, "RECEIVERS_PER_RUN", 10)
    points = fanout.POINTS[:2]
    searches = {(cell, pin, 0, point): fanout.Search(cell, pin, (MUX,), 0, None, 40)
                for cell, pin in (("inv_1", "Y"), ("buf_2", "X")) for point in points}
    record = {}
    found = fanout.search(SPECS, searches, [ROOT / "none.spice"], tmp_path, 95, 5, 1, record)
    print(f"found {sorted(set(found.values()))}, {len(record)} probes kept")
    assert {key[0]: count for key, count in found.items()} == {"inv_1": 6, "buf_2": 13}
    assert record[fanout.probe_key(SPECS, ("inv_1", "Y", 0, points[0]), searches[("inv_1", "Y", 0, points[0])], 7)] is False

    # a second search takes every verdict from the record and runs nothing
    monkeypatch.setattr(fanout, "run_all", lambda tasks, jobs: pytest.fail("ran again") if tasks else {})
    again = {key: dataclasses.replace(entry, low=0, high=None) for key, entry in searches.items()}
    assert fanout.search(SPECS, again, [ROOT / "none.spice"], tmp_path, 95, 5, 1, record) == found
