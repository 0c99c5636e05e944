"""Fanout study: how many pass-diffusion inputs each driving cell can pull low."""

from __future__ import annotations

import argparse
import dataclasses
import hashlib
import itertools
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from .. import library
from ..models import drivers, ngspice
from ..models.swing import drawn_cells
from ..models.swing_deck import SwingError
from ..models.swing_report import parse_log
from ..paths import ROOT

SECTIONS = ("tt", "ss", "ff")
VDDS = (1.6, 1.8)
TEMPERATURES = (-40, 25, 125)
REPORT = ROOT / "doc" / "fanout.txt"
CEILING = 128  # no driver is searched past this count
FIRST_PROBE = 4
RECEIVERS_PER_RUN = 96  # a circuit of this many receivers takes about 2 GB in ngspice


class FanoutError(Exception):
    pass


@dataclasses.dataclass(frozen=True, order=True)
class Point:
    section: str
    vdd: float
    temp: int

    @property
    def name(self) -> str:
        return f"{self.section} {self.vdd:.2f} V {self.temp} C"


POINTS = tuple(Point(section, vdd, temp) for section, vdd, temp in itertools.product(SECTIONS, VDDS, TEMPERATURES))


# the floor

def floor(config: Path) -> tuple[float, float]:
    """The least high and the greatest low level, in % of VDD, that the driver rows hold."""
    try:
        rows = tomllib.loads(config.read_text()).get("spec", [])
    except (FileNotFoundError, tomllib.TOMLDecodeError) as error:
        raise FanoutError(f"{config}: {error}") from None
    highs = {row["min"] for row in rows if str(row.get("figure", "")).startswith(f"{drivers.BENCH}.")
             and str(row["figure"]).endswith("_high_pct") and "min" in row}
    lows = {row["max"] for row in rows if str(row.get("figure", "")).startswith(f"{drivers.BENCH}.")
            and str(row["figure"]).endswith("_low_pct") and "max" in row}
    if len(highs) != 1 or len(lows) != 1:
        raise FanoutError(f"{config}: the driver rows give the floor as {sorted(highs)} and {sorted(lows)}, "
                          f"not one high and one low bound")
    return highs.pop(), lows.pop()


def holds(figures: dict[str, float], cell: str, high: float, low: float, kinds=("high", "low")) -> bool:
    """Whether a run's figures of one driving cell keep to the floor; a missing figure fails."""
    try:
        return all(figures[f"{cell}_high_pct"] >= high if kind == "high" else figures[f"{cell}_low_pct"] <= low
                   for kind in kinds)
    except KeyError as error:
        raise FanoutError(f"the run printed no {error}") from None


def parse(text: str, where: str) -> dict[str, float]:
    try:
        return parse_log(text, where)
    except SwingError as error:
        raise FanoutError(str(error)) from None


# one run of a deck at one point

def circuit(deck: str, point: Point, netlists: list[Path]) -> list[str]:
    """The deck at one point, with the kit's section, the extracted cells, the supply and the temperature."""
    body = [line for line in deck.splitlines() if line.strip() and line.strip().lower() != ".end"]
    return [body[0], f".lib {ngspice.model_file()} {point.section}",
            *(f".include {path}" for path in netlists), f".param vdd={point.vdd:g}", f".temp {point.temp}", *body[1:]]


def _run(task: tuple) -> dict[str, float]:
    folder, label, lines = task
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n.end\n")
    session = ngspice.Session(folder, label)
    try:
        session.load(lines, "circuit")
        output = session.command("run", label)
    finally:
        session.save_log()
    return parse("\n".join(output), str(folder / "ngspice.log"))


def run_all(tasks: list[tuple], jobs: int | None) -> dict[str, dict[str, float]]:
    found = {}
    try:
        for task, figures in ngspice.pool(_run, tasks, jobs):
            found[task[1]] = figures
    except ngspice.SpiceError as error:
        raise FanoutError(str(error)) from None
    return found


# the search

@dataclasses.dataclass
class Search:
    cell: str
    pin: str
    receivers: tuple[drivers.Receiver, ...]  # one round of the mix, or a single kind
    low: int  # known to hold
    high: int | None  # known to fail; None while no count has failed
    ceiling: int = CEILING  # the most that the driver's max_capacitance allows

    @property
    def done(self) -> bool:
        return self.low >= self.ceiling or (self.high is not None and self.high - self.low <= 1)

    def probe(self) -> int:
        """Double the count until one fails or the ceiling holds, then halve the gap."""
        if self.high is None:
            return min(self.ceiling, max(FIRST_PROBE, 2 * self.low))
        return (self.low + self.high) // 2


def composition(receivers: tuple[drivers.Receiver, ...]) -> str:
    if len({(receiver.cell, receiver.pin) for receiver in receivers}) == 1:
        return f"{receivers[0].cell} {receivers[0].pin} alone"
    return "mix"


def search(specs, searches: dict, netlists: list[Path], out: Path, high: float, low: float,
           jobs: int | None, record: dict | None = None, save=None) -> dict:
    """The most receivers that hold the floor for each open search. The probes of a round at one point
    share circuits of up to RECEIVERS_PER_RUN receivers, so that the kit's models are loaded once per
    circuit. Each probe's verdict goes into record, keyed by its search, count and point, and a probe
    already in record is not run again."""
    record = {} if record is None else record
    rounds = 0
    while not all(entry.done for entry in searches.values()):
        rounds += 1
        pending: dict[Point, list] = {}
        for number, (key, entry) in enumerate(searches.items()):
            if entry.done:
                continue
            count = entry.probe()
            if probe_key(specs, key, entry, count) in record:
                continue
            pending.setdefault(key[3], []).append((key, count, f"p{number}_"))

        # pack each point's probes into circuits
        tasks, members, kinds = [], {}, {}
        for point, probes in sorted(pending.items()):
            chunks: list[list] = [[]]
            for probe in sorted(probes, key=lambda item: -item[1]):
                if chunks[-1] and sum(count for _, count, _ in chunks[-1]) + probe[1] > RECEIVERS_PER_RUN:
                    chunks.append([])
                chunks[-1].append(probe)
            for index, chunk in enumerate(chunks):
                lines, longest = [], 1
                for key, count, prefix in chunk:
                    cell, pin, _, _ = key
                    case, = drivers.cases(specs, [cell], list(searches[key].receivers), {(cell, pin): count})
                    body, steps = drivers.body([case], specs, prefix)
                    lines += body
                    longest = max(longest, steps)
                    kinds[key] = printed("\n".join(body))[prefix + cell]
                label = f"round{rounds}_{point.section}_{point.vdd:g}_{point.temp}_{index}"
                deck = "\n".join([f"* fanout probes at {point.name}", f".option {drivers.OPTIONS}",
                                  "vvdd vdd 0 {vdd}", *lines, f".tran 0.1n {longest * drivers.HOLD_NS:g}n 0 1n"])
                tasks.append((str(out / label), label, circuit(deck, point, netlists)))
                members[label] = chunk
        start = time.perf_counter()
        results = run_all(tasks, jobs)
        for label, chunk in members.items():
            for key, count, prefix in chunk:
                entry = searches[key]
                record[probe_key(specs, key, entry, count)] = holds(results[label], prefix + entry.cell, high, low,
                                                                    kinds[key])

        # move every open search by its verdict
        for key, entry in searches.items():
            if not entry.done:
                count = entry.probe()
                if record[probe_key(specs, key, entry, count)]:
                    entry.low = count
                else:
                    entry.high = count
        if save:
            save(record)
        print(f"fanout: round {rounds}, {sum(len(chunk) for chunk in members.values())} probes in "
              f"{len(tasks)} runs, {time.perf_counter() - start:.0f} s", flush=True)
    return {key: entry.low for key, entry in searches.items()}


def probe_key(specs, key: tuple, entry: Search, count: int) -> str:
    """A probe's driver, count and point, with a digest of its circuit, so that a verdict is taken again
    only for the same circuit."""
    cell, pin, _, point = key
    case, = drivers.cases(specs, [cell], list(entry.receivers), {(cell, pin): count})
    digest = hashlib.sha256("\n".join(drivers.body([case], specs)[0]).encode()).hexdigest()[:16]
    return f"{cell} {pin} {count} {point.section} {point.vdd:g} {point.temp} {digest}"


def study(specs, cases: list[tuple[str, str]], mixes: list[tuple[drivers.Receiver, ...]], netlists: list[Path],
          points, out: Path, high: float, low: float, jobs: int | None, ceilings: dict[tuple[str, str], int],
          record: dict | None = None, save=None) -> dict:
    """The mix searched at every point up to the count that the driver's max_capacitance allows; then
    each single kind tried at the mix's bound, and searched down where it misses there. A single kind
    that holds at the bound is given as the bound."""
    found = search(specs, {(cell, pin, 0, point): Search(cell, pin, mixes[0], 0, None, ceilings[(cell, pin)])
                           for cell, pin in cases for point in points}, netlists, out, high, low, jobs, record, save)
    bound = bounds(found)
    tries = {(cell, pin, index, point): Search(cell, pin, mixes[index], bound[(cell, pin)] - 1,
                                               bound[(cell, pin)] + 1)
             for cell, pin in cases for index in range(1, len(mixes)) for point in points if bound[(cell, pin)] > 0}
    tried = search(specs, tries, netlists, out, high, low, jobs, record, save)
    missed = {key: Search(tries[key].cell, tries[key].pin, tries[key].receivers, 0, bound[key[:2]])
              for key, count in tried.items() if count < bound[key[:2]]}
    found.update({key: bound[key[:2]] for key in tries})
    found.update({key: 0 for (cell, pin), count in bound.items() if count == 0
                  for key in [(cell, pin, index, point) for index in range(1, len(mixes)) for point in points]})
    if missed:
        found.update(search(specs, missed, netlists, out, high, low, jobs, record, save))
    return found


def bounds(found: dict) -> dict[tuple[str, str], int]:
    """Each driver output's bound: the least count over every composition and point."""
    result = {}
    for (cell, pin, _, _), count in found.items():
        result[(cell, pin)] = min(count, result.get((cell, pin), count))
    return result


# the report

def printed(deck: str) -> dict[str, tuple[str, ...]]:
    """The high and low figures that a driver deck prints for each cell."""
    found: dict[str, list[str]] = {}
    for cell, kind in re.findall(r"^\.meas tran (\w+)_(high|low)_pct param=", deck, re.MULTILINE):
        found.setdefault(cell, []).append(kind)
    if not found:
        raise FanoutError("the driver deck prints no figure")
    return {cell: tuple(kinds) for cell, kinds in found.items()}


def report(found: dict, mixes, points, deck_runs: dict[Point, dict[str, float]], cells: dict[str, tuple[str, ...]],
           high: float, low: float, commit: str, seconds: float, ceilings: dict[tuple[str, str], int],
           reused: int = 0) -> str:
    lines = [f"# Fanout study, written by python -m epilay.studies.fanout at commit {commit} in {seconds:.0f} s",
             *([f"# {reused} probes were taken from an earlier run on the same extracted netlists"] if reused else []),
             f"# floor: high at least {high:g} %, low at most {low:g} % of VDD; a count holds at a point when the",
             "# net and every receiver keep to it 50 ns after the driver's output falls; a bound is given with the",
             "# count that the driver's max_capacitance allows, past which no count is tried", ""]
    names = [composition(mix) for mix in mixes]
    for (cell, pin), bound in bounds(found).items():
        lines.append(f"driver {cell} {pin} bound {bound} of {ceilings[(cell, pin)]}")
        for index, name in enumerate(names):
            counts = [found[(cell, pin, index, point)] for point in points]
            if index and all(count == bound for count in counts):
                lines.append(f"  {name}: holds {bound} at every point")
                continue
            least = min(counts)
            worst = [point.name for point, count in zip(points, counts) if count == least]
            lines.append(f"  {name}: least {least} at {', '.join(worst)}; "
                         + " ".join(f"{point.section}/{point.vdd:g}/{point.temp}={count}"
                                    for point, count in zip(points, counts)))
    lines += ["", "# the driver bench at each point, high and low figure of each driving cell in % of VDD"]
    for point, figures in sorted(deck_runs.items()):
        verdict = all(holds(figures, cell, high, low, kinds) for cell, kinds in cells.items())
        levels = " ".join(f"{cell} " + "/".join(f"{figures[f'{cell}_{kind}_pct']:.2f}" if kind in kinds else "-"
                                               for kind in ("high", "low")) for cell, kinds in cells.items())
        lines.append(f"bench {point.section} {point.vdd:g} {point.temp} {'holds' if verdict else 'misses'}: {levels}")
    return "\n".join(lines) + "\n"


def read_report(path: Path = REPORT) -> dict:
    """The bound of each driver output and the verdict of each bench run in a written report."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise FanoutError(f"{path}: no report; make fanout writes it") from None
    found = {"bounds": {}, "bench": {}, "commit": None}
    for number, line in enumerate(text.splitlines(), 1):
        if match := re.match(r"^# Fanout study, .* at commit (\w+)", line):
            found["commit"] = match.group(1)
        elif match := re.match(r"^driver (\w+) (\w+) bound (\d+) of \d+$", line):
            found["bounds"][(match.group(1), match.group(2))] = int(match.group(3))
        elif match := re.match(r"^bench (\w+) ([0-9.]+) (-?\d+) (holds|misses): ", line):
            point = Point(match.group(1), float(match.group(2)), int(match.group(3)))
            found["bench"][point] = match.group(4) == "holds"
        elif line.strip() and not line.startswith(("#", "  ")):
            raise FanoutError(f"{path}, line {number}: cannot be read: {line}")
    if found["commit"] is None or not found["bounds"] or not found["bench"]:
        raise FanoutError(f"{path}: the report lacks its commit, its bounds or its bench runs")
    return found


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m epilay.studies.fanout")
    parser.add_argument("action", choices=("bounds", "report"), help="print the bounds, or also run the bench and "
                                                                      "write the report")
    parser.add_argument("--config", default="signoff/epilay.toml")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--deck", default="build/benches/drivers.sp")
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--out", default="build/fanout")
    parser.add_argument("--report", default=str(REPORT.relative_to(ROOT)))
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--reuse", action="store_true", help="take the probes of an earlier run on the same netlists")
    arguments = parser.parse_args(argv)
    start = time.perf_counter()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    try:
        specs = library.load(ROOT / "cells" / "library.yaml")
        drawn = drawn_cells(ROOT / arguments.config, specs)
        high, low = floor(ROOT / arguments.config)
        netlists = [ROOT / arguments.extracted / f"{name}.spice" for name in drawn]
        missing = [str(path) for path in netlists if not path.exists()]
        if missing:
            raise FanoutError(f"no extracted netlist: {', '.join(missing)}")
        receivers = drivers.receivers_of(specs, drawn)
        mixes = [tuple(receivers)] + [(receiver,) for receiver in receivers]
        cases = drivers.driving(specs, drawn)
        out = ROOT / arguments.out
        ceilings = drivers.counts(drivers.read_libraries(ROOT / arguments.lib), cases, receivers, fanout=False)

        # keep every probe's verdict, so that a run that stops loses none
        fingerprint = hashlib.sha256("\n".join([f"{high:g} {low:g}", *(path.read_text() for path in netlists)])
                                     .encode()).hexdigest()
        kept = out / "probes.json"
        record = {}
        if arguments.reuse and kept.exists():
            earlier = json.loads(kept.read_text())
            if earlier.get("fingerprint") == fingerprint:
                record = earlier["probes"]
        reused = len(record)
        out.mkdir(parents=True, exist_ok=True)

        def save(probes: dict) -> None:
            kept.write_text(json.dumps({"fingerprint": fingerprint, "probes": probes}, indent=0))

        found = study(specs, cases, mixes, netlists, POINTS, out / "search", high, low, arguments.jobs, ceilings,
                      record, save)
        if arguments.action == "bounds":
            for (cell, pin), bound in bounds(found).items():
                print(f"fanout: {cell} {pin} bound {bound}")
            return 0

        # the committed bench at every point
        deck = (ROOT / arguments.deck).read_text()
        tasks = [(str(out / "bench" / f"{point.section}_{point.vdd:g}_{point.temp}"),
                  f"bench_{point.section}_{point.vdd:g}_{point.temp}", circuit(deck, point, netlists))
                 for point in POINTS]
        runs = run_all(tasks, arguments.jobs)
        deck_runs = {point: runs[f"bench_{point.section}_{point.vdd:g}_{point.temp}"] for point in POINTS}
        text = report(found, mixes, POINTS, deck_runs, printed(deck), high, low, commit, time.perf_counter() - start,
                      ceilings, reused)
    except (FanoutError, drivers.DriverError, library.LibraryError) as error:
        print(f"fanout: {error}", file=sys.stderr)
        return 1
    (ROOT / arguments.report).write_text(text)
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
