"""Cell generation end to end."""

from pathlib import Path

import pytest

from epilay import check, gds, layout, library, netlist, rules, template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture(scope="module")
def setting():
    table = rules.load(ROOT / "rules" / "sky130.yaml")
    return table, template.derive(table), library.load(ROOT / "cells" / "library.yaml")


def generate(setting, name, source):
    table, shape, cells = setting
    schematic = netlist.read(source, cells[name], table, shape.wn_max, shape.wp_max)
    return layout.build(cells[name], schematic, shape)


def test_inv_1_builds_the_same_twice(setting):
    first = generate(setting, "inv_1", ROOT / "cells" / "inv_1.spice")
    second = generate(setting, "inv_1", ROOT / "cells" / "inv_1.spice")
    assert first == second
    print(f"inv_1: {first['template']['sites']} sites, identical on a second build")


def test_folded_inverter_aligns_every_gate(setting, tmp_path):
    description = generate(setting, "inv_4", CASES / "inv_4.spice")
    widths = {row: sorted(f["width"] for f in description["fingers"] if f["row"] == row) for row in "np"}
    assert widths == {"n": [650] * 4, "p": [1000] * 4}
    columns = {row: sorted(f["column"] for f in description["fingers"] if f["row"] == row) for row in "np"}
    assert columns["n"] == columns["p"] == [1, 2, 3, 4]

    # one strap and one contact serve the four gates of A
    assert [contact["gates"] for contact in description["poly_contacts"]] == [[1, 2, 3, 4]]
    print(f"inv_4: 4 + 4 fingers in {description['columns']} aligned columns, one poly contact")

    # the template check holds it too
    table = setting[0]
    layout.write_json(description, tmp_path / "inv_4.json")
    gds.write(description, tmp_path / "inv_4.gds")
    assert check.check(tmp_path / "inv_4.json", tmp_path / "inv_4.gds", table) == []
    print("inv_4: template check passes")


def test_two_stage_buffer_joins_its_inner_net(setting, tmp_path):
    description = generate(setting, "buf_2", CASES / "buf_2.spice")
    gates = {f["gate"] for f in description["fingers"]}
    assert gates == {"A", "N"}
    nets = {shape.get("net") for shape in description["shapes"] if shape["layer"] == "li1"}
    assert {"A", "N", "X", "VGND", "VPWR"} <= nets
    table = setting[0]
    layout.write_json(description, tmp_path / "buf_2.json")
    gds.write(description, tmp_path / "buf_2.gds")
    assert check.check(tmp_path / "buf_2.json", tmp_path / "buf_2.gds", table) == []
    print(f"buf_2: {description['template']['sites']} sites, met1 tracks {description['routing']['met1_tracks']}")


def test_failed_build_leaves_no_view(tmp_path, monkeypatch):
    from epilay import cli

    # a project copy whose inv_1 schematic is garbled after a good build
    project = tmp_path / "project"
    (project / "cells").mkdir(parents=True)
    (project / "rules").mkdir()
    for name in ("library.yaml", "inv_1.spice", "tap_1.spice"):
        (project / "cells" / name).write_text((ROOT / "cells" / name).read_text())
    (project / "rules" / "sky130.yaml").write_text((ROOT / "rules" / "sky130.yaml").read_text())
    monkeypatch.setattr(cli, "ROOT", project)
    assert cli.main(["build", "inv_1"]) == 0
    assert (project / "build" / "layout" / "inv_1.json").exists()

    (project / "cells" / "inv_1.spice").write_text("* inv_1\n.subckt inv_1 A VGND VNB VPB VPWR Y\nXMN Y A\n.ends inv_1\n")
    assert cli.main(["build", "inv_1"]) == 1
    left = [path.name for path in (project / "build").rglob("inv_1*")]
    assert left == []
    print("a failed build removes inv_1's old views and writes none")


# The work two fixed cells take, by count, as the build prints it. Nothing is timed; a change that
# multiplies the work shows here. A change that moves these counts is judged by the sizes and the
# sign-off of the layout cases (make cases) before the figures here are set again.
WORK = {
    "gdi_and2_1": (["--out"], "6 sites, 7 fingers, order 3 of 4 kept, contact search 17 states, 23 contact and "
                   "pin choice(s) (0 refused by the quick test), 89 router pass(es), 136 rip-up(s), 841 path searches"),
    "buf_1_2_4_12": (["--library", "tests/cases/layout/library.yaml", "--schematics", "tests/cases/layout", "--out"],
                     "20 sites, 36 fingers, contact search 185 states, 5 contact and pin choice(s) "
                     "(0 refused by the quick test), 5 router pass(es), 0 rip-up(s), 370 path searches"),
}


@pytest.mark.parametrize("name", sorted(WORK))
def test_work_counts_of_two_cells(name, tmp_path, capsys):
    from epilay import cli

    options, expected = WORK[name]
    assert cli.main(options + [str(tmp_path), "build", name]) == 0
    printed = capsys.readouterr().out.strip()
    counts = printed.removeprefix(f"epilay: {name}: ").rsplit(", ", 1)[0]
    print(f"{name}: {counts}")
    assert counts == expected


@pytest.mark.parametrize("bound, builds", [(0, False), (1, True)])
def test_build_search_bound(monkeypatch, tmp_path, capsys, bound, builds):
    from epilay import cli

    # inv_1 routes at its first contact and pin choice; the bound is looked at before each choice
    monkeypatch.setattr(layout, "BUILD_SEARCHES", bound)
    status = cli.main(["--out", str(tmp_path), "build", "inv_1"])
    printed = capsys.readouterr()
    print(f"inv_1 with a bound of {bound} path searches: exit {status}, "
          f"{(printed.err or printed.out).strip()[:200]}")
    assert status == (0 if builds else 1)
    if not builds:
        assert f"used up its bound of {bound} router path searches" in printed.err
        assert not any(tmp_path.rglob("inv_1*"))
