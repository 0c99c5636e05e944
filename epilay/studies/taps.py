"""Tap distance study."""

from __future__ import annotations

import argparse
import dataclasses
import functools
import json
import math
import os
import sys
from pathlib import Path

from .. import rules as rule_table
from ..generator.template import Template, derive
from ..paths import ROOT

RULES = ROOT / "rules" / "sky130.yaml"
TAP_LAYOUT = ROOT / "layout" / "tap_1.json"
KIT = "sky130A"
TECH = "libs.tech/magic/{kit}.tech"
TAP_CELL = "tap_1"
DBU = 1000  # database units per um in the technology LEF
ROW_COUNTS = range(1, 7)  # every pairing of boundary and inner rows in either orientation
SEARCH_SITES = 256  # the widest distance, in sites, that the search tries
TABLE_SITES = range(56, 67)
PLACES = ("row start", "interior", "row end")


class TapError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Rule:
    name: str
    diffusion: str  # "n" or "p" row of the template
    rail: str       # net of the contact and of the rail that two rows share
    reach: str      # templayer of the Magic technology file


RULE_SET = (Rule("LU.2", "n", "VGND", "ptap_reach"), Rule("LU.3", "p", "VPWR", "ntap_reach"))


@dataclasses.dataclass(frozen=True)
class Geometry:
    site: int
    height: int
    inset: int                       # a diffusion from the edge of its cell
    rows: dict[str, tuple[int, int]]  # y span of the n and p diffusion rows
    contacts: dict[str, tuple[int, int, int, int]]  # tap contact per rail net, in the tap cell
    tap_width: int
    reach: dict[str, int]            # per rule name, in nm


@dataclasses.dataclass(frozen=True)
class Floorplan:
    rows: int
    sites: int
    flipped: bool = False  # the bottom row is MX

    def orientation(self, index: int) -> str:
        return "MX" if (index % 2 == 1) != self.flipped else "R0"


@dataclasses.dataclass(frozen=True)
class Worst:
    rule: str
    distance: float   # nm from the worst diffusion point to the nearest contact it can reach
    floorplan: Floorplan | None
    row: int
    x: float          # nm from the row start
    place: str
    vertical: bool    # the figure is the vertical bound, not a horizontal gap

    def __str__(self) -> str:
        where = "a band"
        if self.floorplan:
            rows = self.floorplan.rows
            where = f"{rows} row{'s' if rows > 1 else ''} of {self.floorplan.sites} sites"
        if self.floorplan and self.floorplan.flipped:
            where += ", bottom row MX"
        return (f"{self.rule}: {self.distance / 1000:.3f} um at x = {self.x / 1000:.3f} um "
                f"in row {self.row} of {where} ({self.place})")


# inputs

def tech_file(pdk_root: str | Path | None = None, kit: str = KIT) -> Path:
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise TapError("PDK_ROOT is not set, so the Magic technology file cannot be found")
    path = Path(root) / kit / TECH.format(kit=kit)
    if not path.is_file():
        raise TapError(f"{path}: no such Magic technology file")
    return path


def read_reach(path: str | Path) -> dict[str, int]:
    """Total growth of each tap reach layer of the DRC style, in nm."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (FileNotFoundError, IsADirectoryError):
        raise TapError(f"{path}: no such Magic technology file") from None
    except UnicodeDecodeError:
        raise TapError(f"{path}: not a text file") from None

    # find the DRC style and its units
    style = next((number for number, line in enumerate(lines) if line.split() == ["style", "drc"]), None)
    if style is None:
        raise TapError(f"{path}: no 'style drc' section")
    scale = next((line.split() for line in lines[style:] if line.split()[:1] == ["scalefactor"]), None)
    if not scale or scale[-1] != "nanometers":
        raise TapError(f"{path}: the DRC style does not give its lengths in nanometers")

    # add up the grow steps of each reach layer
    reach = {}
    for rule in RULE_SET:
        start = next((number for number, line in enumerate(lines[style:], style)
                      if line.split()[:2] == ["templayer", rule.reach]), None)
        if start is None:
            raise TapError(f"{path}: no templayer {rule.reach} in the DRC style")
        total = 0
        for number in range(start + 1, len(lines)):
            words = lines[number].split()
            if not words or words[0].startswith("#"):
                continue
            if words[0] not in ("grow", "and", "and-not"):
                break
            if words[0] == "grow":
                if len(words) != 2 or not words[1].isdigit():
                    raise TapError(f"{path}:{number + 1}: grow step '{lines[number].strip()}' "
                                   "is not a whole number of nm")
                total += int(words[1])
        if total <= 0:
            raise TapError(f"{path}: templayer {rule.reach} grows by nothing")
        reach[rule.name] = total
    return reach


def read_tap(path: str | Path, template: Template) -> tuple[dict[str, tuple[int, int, int, int]], int]:
    """The tap contacts of the tap cell and its width, checked against the template."""
    path = Path(path)
    try:
        description = json.loads(path.read_text())
    except FileNotFoundError:
        raise TapError(f"{path}: no such layout description") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TapError(f"{path}: not readable as JSON: {error}") from None
    if not isinstance(description, dict):
        raise TapError(f"{path}: the layout description is not a mapping")

    # check the frame against the template
    frame = description.get("template")
    if not isinstance(frame, dict):
        raise TapError(f"{path}: no template frame")
    for key, value in (("height", template.height), ("site", template.site), ("nwell_y", template.nwell_y)):
        if frame.get(key) != value:
            raise TapError(f"{path}: template {key} is {frame.get(key)!r}, not the template's {value}")
    width = frame.get("width")
    if width != template.site:
        raise TapError(f"{path}: {TAP_CELL} is {width!r} nm wide; the model places a tap of one site")

    # collect the shapes
    shapes = description.get("shapes")
    if not isinstance(shapes, list):
        raise TapError(f"{path}: no shape list")
    rects: dict[str, list[tuple[tuple[int, ...], str | None]]] = {}
    for shape in shapes:
        rect = shape.get("rect") if isinstance(shape, dict) else None
        if (not isinstance(rect, list) or len(rect) != 4 or not all(isinstance(value, int) for value in rect)
                or rect[0] >= rect[2] or rect[1] >= rect[3]):
            raise TapError(f"{path}: shape {shape!r} has no rectangle of four integers")
        rects.setdefault(shape.get("layer"), []).append((tuple(rect), shape.get("net")))

    # take the contact that stands on each tap
    contacts = {}
    for rule in RULE_SET:
        taps = [rect for rect, net in rects.get("tap", []) if net == rule.rail]
        found = [rect for rect, net in rects.get("licon1", [])
                 if net == rule.rail and any(inside(rect, tap) for tap in taps)]
        if len(found) != 1:
            raise TapError(f"{path}: {len(found)} licon1 on a {rule.rail} tap, where one is needed")
        rect = found[0]
        upper = rect[1] >= template.nwell_y
        if upper != (rule.diffusion == "p"):
            raise TapError(f"{path}: the {rule.rail} tap contact {list(rect)} is on the wrong side of the n-well edge")
        contacts[rule.rail] = rect
    return contacts, width


def inside(inner, outer) -> bool:
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def load(rules_path: str | Path = RULES, tap_path: str | Path = TAP_LAYOUT,
         tech_path: str | Path | None = None) -> Geometry:
    try:
        table = rule_table.load(rules_path)
    except rule_table.RuleError as error:
        raise TapError(str(error)) from None
    try:
        template = derive(table)
    except (KeyError, ValueError) as error:
        raise TapError(f"{rules_path}: the rule table derives no template: {error}") from None
    contacts, width = read_tap(tap_path, template)
    reach = read_reach(tech_path if tech_path is not None else tech_file())
    rows = {"n": (template.n_bottom, template.n_top), "p": (template.p_bottom, template.p_top)}
    return Geometry(site=template.site, height=template.height, inset=table.nm("diff_space") // 2,
                    rows=rows, contacts=contacts, tap_width=width, reach=reach)


# OpenROAD's pattern

def pitches(distance: float, site: int) -> tuple[int, int]:
    """Sites from a row start to the first tap, and between taps of an inner row."""
    if not math.isfinite(distance) or distance <= 0:
        raise TapError(f"-distance {distance!r} is not a positive length")
    length = round(distance * DBU)
    near, far = length // site, 2 * length // site
    if near < 1:
        raise TapError(f"-distance {distance} um is shorter than one site")
    return near, far


def tap_sites(floorplan: Floorplan, distance: float, site: int) -> list[list[int]]:
    """Site of every tap_1 in each row, bottom row first, end caps included."""
    if floorplan.rows < 1 or floorplan.sites < 1:
        raise TapError(f"a floorplan of {floorplan.rows} rows of {floorplan.sites} sites holds no row")
    near, far = pitches(distance, site)
    placed = []
    for index in range(floorplan.rows):
        # pick the row's first tap and pitch
        if index in (0, floorplan.rows - 1):
            offset, pitch = near, near
        elif floorplan.orientation(index) == "R0":
            offset, pitch = near, far
        else:
            offset, pitch = far, far

        # Taps stop where they would reach into the right end cap. A row of one site takes both end
        # caps on that site, as OpenROAD places them.
        placed.append([0, *range(offset, floorplan.sites - 1, pitch), floorplan.sites - 1])
    return placed


def row_lengths(near: int, far: int) -> range:
    """Row lengths in sites whose ends show every ending that a longer row can have.
    Every row's taps repeat every lcm(near, far) sites past the first far sites."""
    period = math.lcm(near, far)
    return range(1, 2 * period + far + 3)


# distances

def contact_spans(geometry: Geometry, rule: Rule, floorplan: Floorplan, index: int, taps: list[int]):
    """x and y span of each contact of one row, with the tap's site. The last tap is the right end cap."""
    x0, y0, x1, y1 = geometry.contacts[rule.rail]
    base = index * geometry.height
    if floorplan.orientation(index) == "R0":
        ys = (base + y0, base + y1)
    else:
        ys = (base + geometry.height - y1, base + geometry.height - y0)
    spans = []
    for position, tap in enumerate(taps):
        left = tap * geometry.site
        # mirror the right end cap in x
        if position == len(taps) - 1 and len(taps) > 1:
            spans.append((left + geometry.tap_width - x1, left + geometry.tap_width - x0, ys, tap))
        else:
            spans.append((left + x0, left + x1, ys, tap))
    return spans


def diffusion_span(geometry: Geometry, rule: Rule, floorplan: Floorplan, index: int) -> tuple[int, int]:
    bottom, top = geometry.rows[rule.diffusion]
    base = index * geometry.height
    if floorplan.orientation(index) == "R0":
        return base + bottom, base + top
    return base + geometry.height - top, base + geometry.height - bottom


def bands(floorplan: Floorplan, rule: Rule) -> list[list[int]]:
    """Rows that share one rail, and with it the well or substrate beside that rail."""
    shared: dict[int, list[int]] = {}
    for index in range(floorplan.rows):
        bottom = floorplan.orientation(index) == "R0"
        if rule.rail == "VPWR":
            bottom = not bottom
        shared.setdefault(index if bottom else index + 1, []).append(index)
    return [shared[rail] for rail in sorted(shared)]


def band_worst(geometry: Geometry, rule: Rule, floorplan: Floorplan, band: list[int],
               taps: list[list[int]]) -> list[Worst]:
    """Worst distance of each row of one band at each place along the row, from its diffusion to
    the contacts of every row of the band."""
    last = floorplan.sites - 1
    spans = {member: contact_spans(geometry, rule, floorplan, member, taps[member]) for member in band}

    # merge the contacts of the band along x, keeping the lowest and highest tap site of each run
    merged: list[list] = []
    for x0, x1, _, tap in sorted(span for member in band for span in spans[member]):
        if merged and x0 <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], x1)
            merged[-1][3] = max(merged[-1][3], tap)
        else:
            merged.append([x0, x1, tap, tap])
    gaps = [(before[1], after[0], "row start" if before[2] == 0 else "row end" if after[3] == last else "interior")
            for before, after in zip(merged, merged[1:])]

    found = []
    for index in band:
        # list the diffusion runs between the row's own taps
        own = sorted(set(taps[index]))
        runs = [((left + 1) * geometry.site + geometry.inset, right * geometry.site - geometry.inset)
                for left, right in zip(own, own[1:]) if right - left >= 2]

        # find the widest horizontal gap at each place
        best: dict[str, tuple[float, float]] = {}
        first = 0
        for start, end in runs:
            while first < len(gaps) and gaps[first][1] < start:
                first += 1
            for left, right, place in gaps[first:]:
                if left > end:
                    break
                low, high = max(start, left), min(end, right)
                if low > high:
                    continue
                x = min(max((left + right) / 2, low), high)
                gap = min(x - left, right - x)
                if place not in best or gap > best[place][0]:
                    best[place] = (gap, x)
        if not best:
            continue

        # A diffusion point can be at most this far above or below a contact of its band. Once the
        # horizontal gap is larger, it is exactly the Chebyshev distance that Magic grows; below it,
        # the bound is kept, which can only overstate the distance.
        low, high = diffusion_span(geometry, rule, floorplan, index)
        vertical = max(max(ys[0] - low, high - ys[1], 0) for member in band for _, _, ys, _ in spans[member])
        for place in PLACES:
            if place in best:
                gap, x = best[place]
                found.append(Worst(rule.name, max(gap, vertical), floorplan, index, x, place, vertical > gap))
    return found


def floorplan_worst(geometry: Geometry, rule: Rule, floorplan: Floorplan, distance: float) -> Worst | None:
    return placed_worst(geometry, rule, floorplan, tap_sites(floorplan, distance, geometry.site))


def placed_worst(geometry: Geometry, rule: Rule, floorplan: Floorplan, taps: list[list[int]]) -> Worst | None:
    """Worst distance of a floorplan whose taps are given per row."""
    if len(taps) != floorplan.rows:
        raise TapError(f"{len(taps)} rows of taps for a floorplan of {floorplan.rows} rows")
    return worst_of(item for band in bands(floorplan, rule)
                    for item in band_worst(geometry, rule, floorplan, band, taps))


def worst_of(found) -> Worst | None:
    """The largest distance; the first of equal ones."""
    best = None
    for item in found:
        if item is not None and (best is None or item.distance > best.distance):
            best = item
    return best


def band_kinds(rule: Rule) -> list[tuple[int, bool, list[int]]]:
    """One band of each kind (orientation and boundary role of its rows) over every row count."""
    kinds = {}
    for rows in ROW_COUNTS:
        for flipped in (False, True):
            floorplan = Floorplan(rows, 1, flipped)
            for band in bands(floorplan, rule):
                key = tuple((floorplan.orientation(index), index in (0, rows - 1)) for index in band)
                kinds.setdefault(key, (rows, flipped, band))
    return list(kinds.values())


def study(distance: float, geometry: Geometry) -> dict[str, dict[str, Worst]]:
    """Worst distance per rule, overall and at each place in the row, over every row length and
    every kind of band."""
    near, far = pitches(distance, geometry.site)
    result = {}
    for rule in RULE_SET:
        places: dict[str, Worst] = {}
        kinds = band_kinds(rule)
        for sites in row_lengths(near, far):
            for rows, flipped, band in kinds:
                floorplan = Floorplan(rows, sites, flipped)
                taps = tap_sites(floorplan, distance, geometry.site)
                for found in band_worst(geometry, rule, floorplan, band, taps):
                    if found.place not in places or found.distance > places[found.place].distance:
                        places[found.place] = found
        overall = worst_of(places.get(place) for place in PLACES)
        if overall is None:
            raise TapError(f"-distance {distance} um: no floorplan holds a diffusion")
        result[rule.name] = {"worst": overall, **places}
    return result


def passes(result: dict[str, dict[str, Worst]], geometry: Geometry) -> bool:
    return all(result[rule.name]["worst"].distance <= geometry.reach[rule.name] for rule in RULE_SET)


def site_distance(sites: int, site: int) -> float:
    return round(sites * site / DBU, 3)


def start_fails(sites: int, geometry: Geometry) -> bool:
    """True when a lone row that ends just past its first tap is already out of reach."""
    distance = site_distance(sites, geometry.site)
    floorplan = Floorplan(1, sites + 2)
    for rule in RULE_SET:
        found = floorplan_worst(geometry, rule, floorplan, distance)
        if found is not None and found.distance > geometry.reach[rule.name]:
            return True
    return False


def search(geometry: Geometry) -> tuple[int, dict, dict]:
    """The widest distance in sites that passes both rules, with its study and the next one's.
    A lone row just past its first tap is one of the studied floorplans, and its gap grows with the
    distance, so once it fails no wider distance can pass. The distances below that are studied in
    full, from the widest down."""
    limit = next((sites for sites in range(1, SEARCH_SITES + 1) if start_fails(sites, geometry)), None)
    if limit is None:
        raise TapError(f"every distance up to {SEARCH_SITES} sites keeps the row start in reach, "
                       "so the search bound is too small")
    beyond = study(site_distance(limit, geometry.site), geometry)
    for sites in range(limit - 1, 0, -1):
        result = study(site_distance(sites, geometry.site), geometry)
        if passes(result, geometry):
            return sites, result, beyond
        beyond = result
    raise TapError("even a distance of one site leaves a diffusion out of reach")


@functools.lru_cache(maxsize=1)
def chosen_distance() -> float:
    """The tapcell -distance in um for the committed library."""
    geometry = load()
    sites, _, _ = search(geometry)
    return site_distance(sites, geometry.site)


def tapcell_command(distance: float) -> str:
    return f"tapcell -distance {distance:g} -tapcell_master {TAP_CELL} -endcap_master {TAP_CELL}"


# report

def table(geometry: Geometry, sweep):
    """Lines of the table, each as soon as its distance is studied."""
    yield (f"{'D (um)':>8} {'sites':>5} {'LU.2 (um)':>10} {'LU.3 (um)':>10} "
           f"{'row start':>10} {'interior':>10} {'row end':>10}  result")
    for sites in sweep:
        distance = site_distance(sites, geometry.site)
        result = study(distance, geometry)
        places = []
        for place in PLACES:
            found = [result[rule.name][place].distance for rule in RULE_SET if place in result[rule.name]]
            places.append(f"{max(found) / 1000:10.3f}" if found else f"{'-':>10}")
        verdict = "within reach" if passes(result, geometry) else "out of reach"
        yield (f"{distance:8.2f} {sites:5d} {result['LU.2']['worst'].distance / 1000:10.3f} "
               f"{result['LU.3']['worst'].distance / 1000:10.3f} {' '.join(places)}  {verdict}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="epilay-taps", description="tapcell distance against the latch-up rules")
    parser.add_argument("--first", type=int, default=TABLE_SITES.start, help="first distance of the table, in sites")
    parser.add_argument("--last", type=int, default=TABLE_SITES.stop - 1, help="last distance of the table, in sites")
    parser.add_argument("--tcl", help="write the tapcell command to this file")
    arguments = parser.parse_args(argv)

    try:
        geometry = load()

        # sweep the table
        reach = ", ".join(f"{name} {value / 1000:.3f} um" for name, value in geometry.reach.items())
        print(f"taps: Magic reach {reach}", flush=True)
        for line in table(geometry, range(arguments.first, arguments.last + 1)):
            print(line, flush=True)

        # find the widest distance
        sites, within, beyond = search(geometry)
    except TapError as error:
        print(f"taps: FAILED: {error}", file=sys.stderr)
        return 1
    distance = site_distance(sites, geometry.site)
    print(f"taps: chosen -distance {distance:g} um ({sites} sites)")
    for rule in RULE_SET:
        print(f"taps:   {within[rule.name]['worst']}")
    print(f"taps: at {site_distance(sites + 1, geometry.site):g} um")
    for rule in RULE_SET:
        print(f"taps:   {beyond[rule.name]['worst']}")

    # write the tapcell script
    if arguments.tcl:
        path = Path(arguments.tcl)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"# written by python -m epilay.studies.taps\n{tapcell_command(distance)}\n")
        print(f"taps: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
