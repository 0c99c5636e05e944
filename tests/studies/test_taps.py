"""Tap distance study tests."""

import json
import re
from pathlib import Path

import pytest

from epilay.studies import taps
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "taps"
RECORD = CASES / "openroad_taps.txt"
LINE = re.compile(r"^(\S+) (\d+) (\d+) ([01]) (\d+) (R0|MX):((?: \d+)*)$")

GEOMETRY = taps.load()
LU2, LU3 = taps.RULE_SET
SITE = GEOMETRY.site


def read_record(path: Path) -> dict[tuple, list[tuple[str, list[int]]]]:
    cases: dict[tuple, list[tuple[str, list[int]]]] = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        match = LINE.match(line)
        assert match, f"{path}:{number}: unreadable line '{line}'"
        distance, rows, sites, flipped, index, orientation, placed = match.groups()
        case = cases.setdefault((float(distance), int(rows), int(sites), flipped == "1"), [])
        assert int(index) == len(case), f"{path}:{number}: row {index} out of order"
        case.append((orientation, [int(value) for value in placed.split()]))
    return cases


# reach and choice

def test_reach_from_magic():
    reach = taps.read_reach(taps.tech_file())
    print(f"Magic reach: {reach}")
    assert reach == {"LU.2": 14915, "LU.3": 14915}


def test_chosen_distance_within_and_next_past():
    distance = taps.chosen_distance()
    sites = round(distance * taps.DBU) // SITE
    print(f"chosen -distance {distance} um ({sites} sites)")
    assert distance == taps.site_distance(sites, SITE)

    # within reach at the chosen distance
    within = taps.study(distance, GEOMETRY)
    for rule in taps.RULE_SET:
        worst = within[rule.name]["worst"]
        print(f"  {worst}")
        assert worst.distance <= GEOMETRY.reach[rule.name]
        assert not worst.vertical

    # out of reach one site further
    beyond = taps.study(taps.site_distance(sites + 1, SITE), GEOMETRY)
    for rule in taps.RULE_SET:
        worst = beyond[rule.name]["worst"]
        print(f"  {worst}")
        assert worst.distance > GEOMETRY.reach[rule.name]


def test_row_start_by_hand():
    # an inner MX row has no tap of its own until 2D, but shares its rails with rows whose first tap is at D
    floorplan = taps.Floorplan(3, 130)
    placed = taps.tap_sites(floorplan, 29.76, SITE)
    assert placed[1] == [0, 124, 129]
    for rule in taps.RULE_SET:
        band = next(band for band in taps.bands(floorplan, rule) if 1 in band)
        found = [item for item in taps.band_worst(GEOMETRY, rule, floorplan, band, placed)
                 if item.row == 1 and item.place == "row start"]
        print(found[0])

        # end cap contact edge at 0.325 um, the neighbour's first contact at 62 sites plus 0.155 um
        assert found[0].distance == ((62 * 480 + 155) - 325) / 2 == 14795
        assert found[0].x == (325 + 62 * 480 + 155) / 2


def test_search_stops_at_the_row_start():
    distance = taps.chosen_distance()
    sites = round(distance * taps.DBU) // SITE
    assert not taps.start_fails(sites, GEOMETRY)
    assert taps.start_fails(sites + 1, GEOMETRY)


def test_tcl_script(tmp_path):
    path = tmp_path / "tapcell.tcl"
    assert taps.main(["--first", "62", "--last", "62", "--tcl", str(path)]) == 0
    text = path.read_text()
    print(text)
    assert f"tapcell -distance {taps.chosen_distance():g} -tapcell_master tap_1 -endcap_master tap_1" in text


# picking the worst

def test_worst_of_either_order():
    near = taps.Worst("LU.2", 1000.0, None, 0, 0.0, "interior", False)
    far = taps.Worst("LU.2", 2000.0, None, 1, 0.0, "row end", False)
    assert taps.worst_of([near, far]) is far
    assert taps.worst_of([far, near]) is far
    assert taps.worst_of([None, near]) is near


@pytest.mark.parametrize("rule", taps.RULE_SET, ids=lambda rule: rule.name)
def test_unequal_rows_either_order(rule):
    # two rows that face each other with the other rail, each alone in its band, with gaps of 79 and 69 sites
    floorplan = taps.Floorplan(2, 100, flipped=rule.rail == "VPWR")
    assert taps.bands(floorplan, rule) == [[0], [1]]
    wide, narrow = [0, 20, 99], [0, 30, 99]
    first = taps.placed_worst(GEOMETRY, rule, floorplan, [wide, narrow])
    second = taps.placed_worst(GEOMETRY, rule, floorplan, [narrow, wide])
    print(f"{first}\n{second}")
    assert first.distance == second.distance == (79 * SITE - 170) / 2
    assert (first.row, second.row) == (0, 1)


@pytest.mark.parametrize("rule", taps.RULE_SET, ids=lambda rule: rule.name)
def test_shared_band_either_order(rule):
    # the inner rows of a three-row floorplan share one band, and each row's diffusion sees the other's taps
    floorplan = taps.Floorplan(3, 100)
    band = next(band for band in taps.bands(floorplan, rule) if len(band) == 2)
    placed = [[0, 99], [0, 99], [0, 99]]
    placed[band[0]] = [0, 40, 99]
    forward = taps.worst_of(taps.band_worst(GEOMETRY, rule, floorplan, band, placed))
    backward = taps.worst_of(taps.band_worst(GEOMETRY, rule, floorplan, band[::-1], placed))
    print(f"{forward}\n{backward}")
    assert forward.distance == backward.distance == (59 * SITE - 170) / 2


def test_inner_rows_share_their_bands():
    floorplan = taps.Floorplan(5, 10)
    assert taps.bands(floorplan, LU2) == [[0], [1, 2], [3, 4]]
    assert taps.bands(floorplan, LU3) == [[0, 1], [2, 3], [4]]
    flipped = taps.Floorplan(4, 10, True)
    assert taps.bands(flipped, LU2) == [[0, 1], [2, 3]]
    assert taps.bands(flipped, LU3) == [[0], [1, 2], [3]]


# short rows

def test_row_shorter_than_a_distance():
    floorplan = taps.Floorplan(3, 20)
    placed = taps.tap_sites(floorplan, 14, SITE)
    assert placed == [[0, 19]] * 3
    for rule in taps.RULE_SET:
        worst = taps.floorplan_worst(GEOMETRY, rule, floorplan, 14)
        print(worst)
        assert worst.distance == (19 * SITE - 170) / 2 <= GEOMETRY.reach[rule.name]
        assert worst.place == "row start"


@pytest.mark.parametrize("sites", [1, 2])
def test_row_without_diffusion(sites):
    for rule in taps.RULE_SET:
        assert taps.floorplan_worst(GEOMETRY, rule, taps.Floorplan(3, sites), 14) is None


def test_vertical_bound_on_a_tiny_row():
    # one free site between two end caps: the contacts of the other row are further away in y than in x
    worst = taps.floorplan_worst(GEOMETRY, LU3, taps.Floorplan(2, 3), 14)
    print(worst)
    assert worst.vertical
    assert worst.distance <= GEOMETRY.reach["LU.3"]


# OpenROAD's pattern

def test_record_covers_the_cases():
    text = RECORD.read_text()
    assert "openroad -no_init -exit tests/cases/taps/tapcell.tcl" in text.splitlines()[1]
    cases = read_record(RECORD)
    assert len({distance for distance, _, _, _ in cases}) >= 2
    assert {rows % 2 for _, rows, _, _ in cases} == {0, 1}
    assert any(flipped for _, _, _, flipped in cases)


def test_model_matches_openroad():
    for (distance, rows, sites, flipped), recorded in read_record(RECORD).items():
        floorplan = taps.Floorplan(rows, sites, flipped)
        print(f"-distance {distance} on {rows} rows of {sites} sites, flipped {flipped}")
        assert [orientation for orientation, _ in recorded] == [floorplan.orientation(index) for index in range(rows)]
        assert [placed for _, placed in recorded] == taps.tap_sites(floorplan, distance, SITE)


def test_distance_rounds_to_database_units():
    assert taps.pitches(29.7594, SITE) == (61, 123)
    assert taps.pitches(29.7599, SITE) == (62, 124)
    assert taps.pitches(14.2, SITE) == (29, 59)


@pytest.mark.parametrize("distance", [0.47, 0, -14, float("nan")])
def test_distance_below_a_site_fails(distance):
    with pytest.raises(taps.TapError, match="-distance"):
        taps.pitches(distance, SITE)


def test_cells_keep_their_diffusion_in_the_model():
    # the model lets a diffusion reach the inset from every cell edge, in the template's rows
    for path in sorted((ROOT / "layout").glob("*.json")):
        description = json.loads(path.read_text())
        width = description["template"]["width"]
        for shape in description["shapes"]:
            if shape["layer"] != "diff":
                continue
            x0, y0, x1, y1 = shape["rect"]
            row = "n" if y1 <= GEOMETRY.height // 2 else "p"
            low, high = GEOMETRY.rows[row]
            assert GEOMETRY.inset <= x0 and x1 <= width - GEOMETRY.inset, f"{path.name}: {shape}"
            assert low <= y0 and y1 <= high, f"{path.name}: {shape}"


# inputs

@pytest.mark.parametrize("name, message", [
    ("nosuch.json", "nosuch.json: no such layout description"),
    ("tap_garbled.json", "tap_garbled.json: not readable as JSON"),
    ("tap_no_ptap_contact.json", "tap_no_ptap_contact.json: 0 licon1 on a VGND tap"),
])
def test_bad_tap_layout_fails(name, message):
    with pytest.raises(taps.TapError, match=re.escape(message)):
        taps.load(tap_path=CASES / name, tech_path=taps.tech_file())


@pytest.mark.parametrize("name, message", [
    ("nosuch.tech", "nosuch.tech: no such Magic technology file"),
    ("magic_no_ptap_reach.tech", "magic_no_ptap_reach.tech: no templayer ptap_reach"),
    ("magic_fraction.tech", "magic_fraction.tech:12: grow step 'grow 840.5' is not a whole number of nm"),
])
def test_bad_tech_file_fails(name, message):
    with pytest.raises(taps.TapError, match=re.escape(message)):
        taps.load(tech_path=CASES / name)


def test_unknown_kit_fails():
    with pytest.raises(taps.TapError, match="nokit.tech: no such Magic technology file"):
        taps.tech_file(kit="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(taps.TapError, match="PDK_ROOT is not set"):
        taps.tech_file()


def test_missing_rule_table_fails():
    with pytest.raises(taps.TapError, match="nosuch.yaml: no such rule table"):
        taps.load(rules_path=CASES / "nosuch.yaml")


def test_tap_frame_must_match_the_template(tmp_path):
    description = json.loads((ROOT / "layout" / "tap_1.json").read_text())
    description["template"]["width"] = 960
    path = tmp_path / "tap_wide.json"
    path.write_text(json.dumps(description))
    with pytest.raises(taps.TapError, match="tap_wide.json: tap_1 is 960 nm wide"):
        taps.load(tap_path=path)


def test_wrong_taps_per_row_fail():
    with pytest.raises(taps.TapError, match="2 rows of taps for a floorplan of 3 rows"):
        taps.placed_worst(GEOMETRY, LU2, taps.Floorplan(3, 10), [[0, 9], [0, 9]])
