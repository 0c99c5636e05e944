"""Restoring-stage study of the GDI cells: sizings, their cost in delay and energy, and the frontier."""

from __future__ import annotations

import argparse
import dataclasses
import itertools
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from ..models import characterise, ngspice, timing
from .. import library, netlist, rules
from . import levels
from ..generator import template
from ..paths import ROOT

SLEW_INDEX = LOAD_INDEX = 3  # the datasheet point: 0.122 ns and 9.52 fF times the drive
DELAY_CORNER = "ss_n40C_1v60"
ENERGY_CORNER = "tt_025C_1v80"
PULL_POINT = ("fs", 125)
SITE_NM = 480
EXTRA_SITES = 1  # a point may take this many sites more than the drawn cell

# the devices that each cell's sweep sizes; a cell with several restored nodes sizes each alike
SWEEPS = {
    "gdi_and2_1": {"passes": ("XG",), "restore_n": ("XRN",), "restore_p": ("XRP",), "keeper": ("XK",)},
    "gdi_or2_1": {"passes": ("XG",), "restore_n": ("XRN",), "restore_p": ("XRP",), "keeper": ("XK",)},
    "gdi_mux2_1": {"passes": ("XP1", "XP0"), "restore_n": ("XRN",), "restore_p": ("XRP",), "keeper": ("XK",)},
    "gdi_mux2_2": {"passes": ("XP1", "XP0"), "restore_n": ("XRN",), "restore_p": ("XRP",), "keeper": ("XK",)},
    "gdi_eafa_1": {"passes": ("XPD", "XPO"), "restore_n": ("XRN",), "restore_p": ("XRP",), "keeper": ("XK",)},
}
# widths of a drive-1 cell's restoring inverter; a cell of drive 2 takes them twice, because its
# restoring inverter drives an output stage of twice the gate width
RESTORE_N = (0.42, 0.65, 0.785)
RESTORE_P = (0.42, 0.65, 1.0)
KEEPERS = (1, 2, 3)  # minimum-width pMOS in series
LEAST_KEEPER = 2  # on a node that an input pin reaches through a pass device
PASSES = (0.42, 0.65)


class StageError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Sizing:
    restore_n: float
    restore_p: float
    keeper: int
    passes: float

    @property
    def label(self) -> str:
        return f"RN {self.restore_n:g} RP {self.restore_p:g} K {self.keeper} P {self.passes:g}"


@dataclasses.dataclass
class Point:
    cell: str
    sizing: Sizing
    sites: int | None = None
    delay: float | None = None  # slowest arc at the delay corner, seconds
    energy: float | None = None  # energy of a cycle at the energy corner, joules
    margin_uv: int | None = None  # least level margin where the library is carried
    pull: float | None = None  # node pulled against the held keeper at fs, 125 C, volts
    reason: str | None = None  # why the point is refused

    @property
    def kept(self) -> bool:
        return self.reason is None and self.delay is not None and self.energy is not None


# schematics of a sizing

def _set_width(text: str, device: str, width: float) -> str:
    pattern = re.compile(rf"^({device}\s.*?\b(?:wn|w)=)([0-9.]+)", re.MULTILINE)
    if not pattern.search(text):
        raise StageError(f"no device {device} with a width in the schematic")
    return pattern.sub(lambda match: f"{match.group(1)}{width:g}", text, count=1)


def _stack_keeper(text: str, device: str, count: int) -> str:
    """Replace the keeper, one pMOS or a stack named device1, device2 and so on, by count minimum-width pMOS
    in series, VPWR first."""
    card = re.compile(rf"^{device}\d*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__pfet_01v8)\s.*$", re.MULTILINE)
    found = list(card.finditer(text))
    if not found or len({match.group(2) for match in found}) != 1:
        raise StageError(f"no pMOS keeper {device} from VPWR in the schematic")
    ends = [net for match in found for net in (match.group(1), match.group(3))]
    outer = [net for net in ends if ends.count(net) == 1]
    if "VPWR" not in outer or len(outer) != 2:
        raise StageError(f"the keeper {device} is no chain from VPWR")
    node = next(net for net in outer if net != "VPWR")
    gate, body, model = found[0].group(2), found[0].group(4), found[0].group(5)
    nets = ["VPWR", *(f"{device}S{index}" for index in range(1, count)), node]
    lines = [f"{device}{index + 1} {nets[index + 1]} {gate} {nets[index]} {body} {model} w=0.42 l=0.15"
             for index in range(count)]
    for match in reversed(found[1:]):
        text = text[:match.start()] + text[match.end() + 1:]
    return text[:found[0].start()] + "\n".join(lines) + text[found[0].end():]


def grid_of(drive: int) -> list[Sizing]:
    """Every sizing of a cell of this drive."""
    return [Sizing(round(restore_n * drive, 3), round(restore_p * drive, 3), keeper, passes)
            for restore_n, restore_p, keeper, passes in itertools.product(RESTORE_N, RESTORE_P, KEEPERS, PASSES)]


def schematic(text: str, cell: str, sizing: Sizing, name: str | None = None) -> str:
    sweep = SWEEPS[cell]
    for device in sweep["restore_n"]:
        text = _set_width(text, device, sizing.restore_n)
    for device in sweep["restore_p"]:
        text = _set_width(text, device, sizing.restore_p)
    for device in sweep["passes"]:
        text = _set_width(text, device, sizing.passes)
    for device in sweep["keeper"]:
        text = _stack_keeper(text, device, sizing.keeper)
    if name:
        text = re.sub(rf"\b{cell}\b", name, text)
    return text


# the frontier

def frontier(points: list[Point]) -> list[Point]:
    """The kept points that no other kept point beats in delay and energy together."""
    kept = [point for point in points if point.kept]
    return [point for point in kept
            if not any(other.delay <= point.delay and other.energy <= point.energy
                       and (other.delay < point.delay or other.energy < point.energy) for other in kept)]


def choose(points: list[Point]) -> Point:
    """The frontier point with the least product of delay and energy."""
    found = frontier(points)
    if not found:
        raise StageError("no point is kept, so none can be chosen")
    return min(found, key=lambda point: (point.delay * point.energy, point.sizing.label))


def keeper_refusal(sizing: Sizing, pins: list[str]) -> str | None:
    """Why a keeper is too strong for a node that the given input pins reach through a pass device."""
    if pins and sizing.keeper < LEAST_KEEPER:
        return f"keeper: {sizing.keeper} device, and {', '.join(pins)} reach a pass device"
    return None


def judge_levels(point: Point, rows: list[levels.Row]) -> None:
    """Refuse a point whose drawn circuit misses where the library is carried."""
    carried = [row for row in rows if row.drawn and row.point.carried]
    if not carried:
        raise StageError(f"{point.cell} {point.sizing.label}: the level check gave no carried point")
    point.margin_uv = min(row.margin_uv for row in carried)
    pulls = [row.pull for row in carried if (row.point.section, row.point.temp) == PULL_POINT]
    point.pull = max(pulls) if pulls else None
    missed = levels.failing(rows)
    if missed:
        row = missed[0]
        what = ("margin" if not row.margin_ok else "keeper wins" if not row.pull_ok else "outputs")
        point.reason = (f"levels: {len(missed)} carried points miss, first {row.point.name} ({what}, "
                        f"margin {row.margin_uv / 1000:.0f} mV)")


# energy and delay at the datasheet point

def cycle(task: characterise.Task, slew: float, load: float) -> tuple[float, float]:
    """Slowest delay over every arc, side state and edge, and the worst related pin's energy of a
    cycle (rise plus fall internal energy, the mean over its side states)."""
    bench = characterise.Bench(task)
    try:
        delay, energy = 0.0, 0.0
        for pin in task.outputs:
            for related in task.inputs:
                found = characterise.side_states(task, related, pin)
                if not found:
                    continue
                edges = [bench.arc_point(related, pin, state, slew, load) for state in found]
                kept = characterise.slowest(edges)
                delay = max(delay, kept["rise"].delay, kept["fall"].delay)
                energy = max(energy, kept["rise"].energy + kept["fall"].energy)
        return delay, energy
    finally:
        bench.session.save_log()


def _task(spec: library.CellSpec, name: str, spice: Path, corner: timing.Corner, folder: Path) -> characterise.Task:
    supplies = tuple(port for port in spec.port_names if port in library.SUPPLIES)
    return characterise.Task(name, "logic", corner, str(spice), spec.inputs, spec.outputs,
                             tuple(spec.functions.items()), spec.drive, 0.0, supplies, str(folder))


def _measure(job: tuple) -> tuple[str, str, float, float]:
    key, spec, name, spice, corner_name, folder = job
    corner = timing.Corner.named(corner_name)
    slew = timing.SLEWS[SLEW_INDEX]
    load = timing.load_axis(spec.drive)[LOAD_INDEX]
    delay, energy = cycle(_task(spec, name, Path(spice), corner, Path(folder)), slew, load)
    return key, corner_name, delay, energy


# building the candidates

def _build(job: tuple) -> tuple[str, int | None, str | None]:
    key, cell, folder = job
    folder = Path(folder)
    run = subprocess.run([sys.executable, "-m", "epilay.cli", "--schematics", str(folder / "schematic"),
                          "--out", str(folder / "out"), "build", cell], cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        lines = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        return key, None, f"build: {lines[-1] if lines else 'failed with no message'}"
    description = json.loads((folder / "out" / "layout" / f"{cell}.json").read_text())
    return key, description["template"]["width"] // SITE_NM, None


def study(cells: list[str], out: Path, jobs: int | None = None, grid=None,
          points_checked=levels.POINTS) -> dict[str, list[Point]]:
    specs = library.load(ROOT / "cells" / "library.yaml")
    table_rules = rules.load(ROOT / "rules" / "sky130.yaml")
    shape = template.derive(table_rules)
    points: dict[str, Point] = {}
    drawn_sites = {}

    # write and build every candidate
    builds = []
    for cell in cells:
        drawn = json.loads((ROOT / "layout" / f"{cell}.json").read_text())
        drawn_sites[cell] = drawn["template"]["width"] // SITE_NM
        text = (ROOT / "cells" / f"{cell}.spice").read_text()
        for index, sizing in enumerate(grid or grid_of(specs[cell].drive)):
            key = f"{cell}_c{index}"
            folder = out / cell / f"c{index}"
            if folder.exists():
                shutil.rmtree(folder)
            (folder / "schematic").mkdir(parents=True)
            shutil.copy(ROOT / "cells" / "gdi_cell.spice", folder / "schematic")
            (folder / "schematic" / f"{cell}.spice").write_text(schematic(text, cell, sizing))
            (folder / f"{key}.spice").write_text(schematic(text, cell, sizing, key))
            shutil.copy(ROOT / "cells" / "gdi_cell.spice", folder)
            points[key] = Point(cell, sizing)
            builds.append((key, cell, str(folder)))
    start = time.perf_counter()
    for done, (_, (key, sites, reason)) in enumerate(ngspice.pool(_build, builds, jobs), 1):
        point = points[key]
        point.sites, point.reason = sites, reason
        if reason is None and sites > drawn_sites[point.cell] + EXTRA_SITES:
            point.reason = f"sites: {sites}, more than {drawn_sites[point.cell]} + {EXTRA_SITES}"
        if done % 20 == 0 or done == len(builds):
            print(f"stages: {done} of {len(builds)} candidates built, {time.perf_counter() - start:.0f} s", flush=True)

    # A single keeper is too strong for a node that an input pin reaches through a pass device: the
    # cell that drives the pin sinks the keeper's current, and inv_1 cannot pull four such inputs low.
    for cell in cells:
        drawn = netlist.read(ROOT / "cells" / f"{cell}.spice", specs[cell], table_rules, shape.wn_max, shape.wp_max,
                             search=[ROOT / "cells"], wn_lvt_max=shape.wn_lvt_max)
        pins = netlist.diffusion_inputs(drawn, specs[cell])
        for point in points.values():
            if point.cell == cell and point.reason is None:
                point.reason = keeper_refusal(point.sizing, pins)

    # level check of the candidates that built, one batch per cell
    for cell in cells:
        batch = []
        for key, point in points.items():
            if point.cell != cell or point.reason:
                continue
            spec = dataclasses.replace(specs[cell], name=key)
            folder = out / cell / key.rsplit("_", 1)[1]
            try:
                read = netlist.read(folder / f"{key}.spice", spec, table_rules, shape.wn_max, shape.wp_max,
                                    search=[folder], wn_lvt_max=shape.wn_lvt_max)
            except netlist.NetlistError as error:
                point.reason = f"netlist: {error}"
                continue
            batch.append((read, spec))
        if batch:
            result = levels.run(batch, points_checked, out=out / cell / "levels", jobs=jobs, study=False)
            for key, rows in result.cells.items():
                judge_levels(points[key], rows)
        print(f"stages: {cell}: level check of {len(batch)} candidates done", flush=True)

    # delay and energy at the datasheet point
    measures = []
    for key, point in points.items():
        if point.reason:
            continue
        folder = out / point.cell / key.rsplit("_", 1)[1]
        for corner in (DELAY_CORNER, ENERGY_CORNER):
            measures.append((key, specs[point.cell], key, str(folder / f"{key}.spice"), corner,
                             str(folder / corner)))
    start = time.perf_counter()
    for done, (_, (key, corner, delay, energy)) in enumerate(ngspice.pool(_measure, measures, jobs), 1):
        if corner == DELAY_CORNER:
            points[key].delay = delay
        else:
            points[key].energy = energy
        if done % 20 == 0 or done == len(measures):
            print(f"stages: {done} of {len(measures)} sessions measured, {time.perf_counter() - start:.0f} s",
                  flush=True)

    found: dict[str, list[Point]] = {cell: [] for cell in cells}
    for point in points.values():
        found[point.cell].append(point)
    return found


def report(found: dict[str, list[Point]]) -> str:
    lines = []
    for cell, points in found.items():
        front = frontier(points)
        chosen = choose(points) if front else None
        lines += [f"{cell}: {sum(point.kept for point in points)} of {len(points)} points kept, "
                  f"{len(front)} on the frontier", "",
                  "sizing                          sites  delay ps  energy fJ  margin mV  pull mV  frontier"]
        for point in sorted(points, key=lambda point: (not point.kept, point.delay or 0)):
            if not point.kept:
                continue
            mark = "chosen" if point is chosen else ("yes" if point in front else "")
            pull = f"{point.pull * 1000:.0f}" if point.pull is not None else "-"
            lines.append(f"{point.sizing.label:<30s}  {point.sites:>5d}  {point.delay * 1e12:>8.0f}  "
                         f"{point.energy * 1e15:>9.2f}  {point.margin_uv / 1000:>9.0f}  {pull:>7s}  {mark}")
        refused = [point for point in points if not point.kept]
        if refused:
            lines += ["", "refused:"] + [f"  {point.sizing.label}: {point.reason}" for point in refused]
        lines.append("")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m epilay.studies.stages")
    parser.add_argument("cells", nargs="*", default=list(SWEEPS))
    parser.add_argument("--out", default="build/stages")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)
    start = time.perf_counter()
    try:
        unknown = [cell for cell in arguments.cells if cell not in SWEEPS]
        if unknown:
            raise StageError(f"no sweep for {', '.join(unknown)}")
        out = ROOT / arguments.out
        found = study(arguments.cells, out, arguments.jobs)
        text = report(found)
    except (StageError, levels.LevelError, characterise.CharacteriseError, ngspice.SpiceError) as error:
        print(f"stages: {error}", file=sys.stderr)
        return 1
    (ROOT / arguments.out / "frontier.txt").write_text(text)
    sys.stdout.write(text)
    print(f"stages: {time.perf_counter() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
