"""Cell characterisation in ngspice."""

from __future__ import annotations

import argparse
import dataclasses
import itertools
import json
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from .. import library, netlist, rules
from ..generator import template
from . import ngspice, timing
from .timing import Arc, Cell, Corner, Pin, Table, TimingError
from ..paths import ROOT

OPTIONS = ".option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
SETTLED = 0.02  # share of the swing still to go at the end of a window
TRIES = 4  # windows tried for one transient, each twice the last
LEAD = 50e-12  # quiet time before the first edge
SETTLE_OHMS = 60e3  # first guess of a window: the load through this, beyond the ramp
SETTLE_LEAST = 0.4e-9
GUARD = 0.01  # share of a window left out at its end, ahead of the next edge
TAIL_ENERGY = 0.1e-15  # most energy that a window may leave to its tail
CAPACITANCE_SLEW = 2  # index of the slew at which input capacitance is taken
GMIN = 1e-15  # for leakage, so that the junctions' gmin does not swamp it


class CharacteriseError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Task:
    cell: str
    kind: str
    corner: Corner
    netlist: str
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    functions: tuple[tuple[str, str], ...]
    drive: int
    area: float
    supplies: tuple[str, ...]
    folder: str
    diffusion: tuple[str, ...] = ()  # input pins on the drain or source of a device
    max_fanout: tuple[tuple[str, int], ...] = ()

    @property
    def function(self) -> dict[str, str]:
        return dict(self.functions)

    @property
    def label(self) -> str:
        return f"{self.cell} {self.corner.name}"


# logic of a cell

def value(task: Task, output: str, levels: dict[str, int]) -> int:
    return int(library.evaluate(task.function[output], {pin: bool(level) for pin, level in levels.items()}))


def states(inputs: tuple[str, ...], leave: str | None = None) -> list[dict[str, int]]:
    """Every assignment of the inputs, leaving one out."""
    others = [pin for pin in inputs if pin != leave]
    return [dict(zip(others, levels)) for levels in itertools.product((0, 1), repeat=len(others))]


def side_states(task: Task, related: str, pin: str) -> list[dict[str, int]]:
    """The states of the other inputs in which related moves pin."""
    return [state for state in states(task.inputs, related)
            if value(task, pin, {**state, related: 0}) != value(task, pin, {**state, related: 1})]


def sense(task: Task, related: str, pin: str, found: list[dict[str, int]]) -> str:
    follows = {value(task, pin, {**state, related: 1}) for state in found}
    return {frozenset({1}): "positive_unate", frozenset({0}): "negative_unate"}.get(frozenset(follows), "non_unate")


def when(levels: dict[str, int]) -> str:
    return "&".join(pin if level else f"!{pin}" for pin, level in levels.items())


def state_name(levels: dict[str, int]) -> str:
    return " ".join(f"{pin}={level}" for pin, level in levels.items()) or "none"


# waveforms

def ramp(slew: float) -> float:
    """The whole edge of a straight ramp whose 20 to 80 % time is slew."""
    return slew / (timing.SLEW_UPPER - timing.SLEW_LOWER)


def pwl(start: int, edges: list[tuple[float, float]], vdd: float) -> str:
    """Points of an input that starts at a level and turns over at each (middle time, slew)."""
    points, level = [(0.0, start * vdd)], start
    for middle, slew in edges:
        half = ramp(slew) / 2
        points += [(middle - half, level * vdd), (middle + half, (1 - level) * vdd)]
        level = 1 - level
    points.append((1.0, level * vdd))
    return " ".join(f"{moment:.12g} {volts:.6g}" for moment, volts in points)


def crossings(times: np.ndarray, volts: np.ndarray, level: float, rising: bool) -> np.ndarray:
    over = (volts - level) if rising else (level - volts)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return times[at] + (times[at + 1] - times[at]) * over[at] / (over[at] - over[at + 1])


def integral(times: np.ndarray, values: np.ndarray, start: float, end: float, offset: float = 0.0) -> float:
    """The integral over [start, end] of values less an offset."""
    inside = (times > start) & (times < end)
    grid = np.concatenate([[start], times[inside], [end]])
    samples = np.interp(grid, times, values) - offset
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)))


@dataclasses.dataclass
class Edge:
    delay: float
    slew: float
    energy: float
    rising: bool


class Bench:
    """The cell at one corner in one ngspice session."""

    def __init__(self, task: Task):
        self.task, self.corner = task, task.corner
        self.vdd = task.corner.vdd
        self.transients = 0
        self._standing: dict[tuple, dict[str, float]] = {}
        self._needed: dict[tuple, float] = {}
        circuit = self.circuit()
        self.session = ngspice.Session(Path(task.folder), task.label)
        self.session.load(circuit, "circuit")
        self.session.command("save " + " ".join(self.saved()), "circuit")

    @staticmethod
    def node(pin: str) -> str:
        return pin.lower()

    def circuit(self) -> list[str]:
        task = self.task
        models = ngspice.model_file()
        if not Path(task.netlist).exists():
            raise CharacteriseError(f"{task.label}: circuit: no extracted netlist {task.netlist}; "
                                    f"run signoff extract first")
        ports = [*task.inputs, *task.supplies, *task.outputs]
        lines = [f"* {task.cell} at {self.corner.name}", f".lib {models} {self.corner.section}",
                 f".include {task.netlist}", f"xdut {' '.join(map(self.node, ports))} {task.cell}"]
        for supply in task.supplies:
            volts = self.vdd if library.SUPPLIES[supply] == "power" else 0
            lines.append(f"v{self.node(supply)} {self.node(supply)} 0 {volts:g}")
        for pin in task.inputs:
            lines.append(f"v{self.node(pin)} {self.node(pin)} 0 pwl(0 0 1 0)")
        for pin in task.outputs:
            lines.append(f"cload_{self.node(pin)} {self.node(pin)} 0 1f")
        return lines + [f".temp {self.corner.temp:g}", OPTIONS]

    def saved(self) -> list[str]:
        task = self.task
        return ([self.node(pin) for pin in task.outputs]
                + [f"v{self.node(port)}#branch" for port in (*task.supplies, *task.inputs)])

    def supply_current(self) -> np.ndarray:
        """Current drawn from VPWR and VPB."""
        return -sum(self.session.vector(f"v{self.node(port)}#branch", "supply")
                    for port in self.task.supplies if library.SUPPLIES[port] == "power")

    def run(self, levels: dict[str, int], moved: str, slew: float, load: float, window: float, bench: str):
        """Turn one input over and back, a window apart, and give the vectors and middle times."""
        middle = LEAD + ramp(slew) / 2
        for pin in self.task.inputs:
            edges = [(middle, slew), (middle + window, slew)] if pin == moved else []
            self.session.command(f"alter @v{self.node(pin)}[pwl] = [ {pwl(levels[pin], edges, self.vdd)} ]", bench)
        for pin in self.task.outputs:
            self.session.command(f"alter cload_{self.node(pin)} = {load:.6e}", bench)
        end = middle + 2 * window - ramp(slew) / 2
        self.session.command(f"tran {ramp(slew) / 20:.4e} {end:.12g} 0 {window / 200:.4e}", bench)
        self.transients += 1
        found = {"time": self.session.vector("time", bench)}
        for name in self.saved():
            found[name] = self.session.vector(name, bench)
        found["supply"] = self.supply_current()
        self.session.command("destroy all", bench)
        return found, (middle, middle + window)

    def standing(self, levels: dict[str, int]) -> dict[str, float]:
        """DC currents drawn from VPWR and VPB ('supply') and from each input, in a state."""
        key = tuple(sorted(levels.items()))
        if key not in self._standing:
            bench = f"operating point {state_name(levels)}"
            for pin in self.task.inputs:
                volts = levels[pin] * self.vdd
                self.session.command(f"alter @v{self.node(pin)}[pwl] = [ 0 {volts:g} 1 {volts:g} ]", bench)
            self.session.command("op", bench)
            found = {"supply": float(self.supply_current()[0])}
            found |= {pin: -float(self.session.vector(f"v{self.node(pin)}#branch", bench)[0]) for pin in self.task.inputs}
            self.session.command("destroy all", bench)
            self._standing[key] = found
        return self._standing[key]

    def settled(self, waves, levels: dict[str, int], stop: float, window: float) -> bool:
        """Whether the outputs sit at their levels and the supply has stopped drawing more than its
        standing current by the end of a window."""
        times = waves["time"]
        for pin in self.task.outputs:
            wanted = value(self.task, pin, levels) * self.vdd
            if abs(np.interp(stop, times, waves[self.node(pin)]) - wanted) > SETTLED * self.vdd:
                return False
        excess = abs(np.interp(stop, times, waves["supply"]) - self.standing(levels)["supply"])
        return excess * self.vdd * window <= TAIL_ENERGY

    def settle(self, levels: dict[str, int], moved: str, slew: float, load: float, bench: str):
        """Runs with windows that double until both edges settle."""
        # start from the time that the same edge last needed, which a heavier load only lengthens
        key = (moved, tuple(sorted(levels.items())))
        window = ramp(slew) + max(SETTLE_LEAST, SETTLE_OHMS * load, self._needed.get(key, 0.0))
        after = [{**levels, moved: 1 - levels[moved]}, levels]
        for _ in range(TRIES):
            waves, middles = self.run(levels, moved, slew, load, window, bench)
            spans = [(middle - ramp(slew) / 2, middle - ramp(slew) / 2 + (1 - GUARD) * window) for middle in middles]
            if all(self.settled(waves, state, stop, window) for state, (_, stop) in zip(after, spans)):
                self._needed[key] = window - ramp(slew)
                return waves, list(zip(middles, spans, after))
            window *= 2
        raise CharacteriseError(f"{self.task.label}: {bench}: the outputs did not settle within "
                                f"{window / 2 * 1e9:.3g} ns after each edge")

    def edge(self, waves, pin: str, middle: float, span, rising: bool, bench: str) -> tuple[float, float]:
        """Delay and slew of the output's edge in a window, by the last crossing of each threshold."""
        times, volts = waves["time"], waves[self.node(pin)]
        inside = (times >= span[0]) & (times <= span[1])
        found = {}
        for share in (timing.SLEW_LOWER, timing.DELAY_THRESHOLD, timing.SLEW_UPPER):
            moments = crossings(times[inside], volts[inside], share * self.vdd, rising)
            if not len(moments):
                raise CharacteriseError(f"{self.task.label}: {bench}: {pin} never crosses "
                                        f"{share * 100:.0f} % on its {'rise' if rising else 'fall'}")
            found[share] = moments[-1]
        return (found[timing.DELAY_THRESHOLD] - middle,
                abs(found[timing.SLEW_UPPER] - found[timing.SLEW_LOWER]))

    def energy(self, waves, span, levels: dict[str, int]) -> float:
        """Energy drawn from VPWR and VPB over a window, beyond the standing current."""
        return self.vdd * integral(waves["time"], waves["supply"], *span, self.standing(levels)["supply"])

    def arc_point(self, related: str, pin: str, state: dict[str, int], slew: float, load: float) -> list[Edge]:
        """The output's two edges as related rises and falls back. The load's share of a rising
        edge's energy (its C V^2 from the supply) is taken off."""
        bench = f"arc {related}->{pin} {state_name(state)} slew {slew * 1e12:.4g} ps load {load * 1e15:.4g} fF"
        waves, windows = self.settle({**state, related: 0}, related, slew, load, bench)
        edges = []
        for middle, span, levels in windows:
            rising = value(self.task, pin, levels) == 1
            delay, slope = self.edge(waves, pin, middle, span, rising, bench)
            energy = self.energy(waves, span, levels) - (load * self.vdd ** 2 if rising else 0.0)
            edges.append(Edge(delay, slope, energy, rising))
        return edges

    def input_point(self, related: str, state: dict[str, int], slew: float, load: float):
        """(rise charge, fall charge, rise energy, fall energy) of an input edge, each over its window."""
        bench = f"input {related} {state_name(state)} slew {slew * 1e12:.4g} ps"
        waves, windows = self.settle({**state, related: 0}, related, slew, load, bench)
        current = -waves[f"v{self.node(related)}#branch"]
        charges = [abs(integral(waves["time"], current, *span, self.standing(levels)[related]))
                   for _, span, levels in windows]
        energies = [self.energy(waves, span, levels) for _, span, levels in windows]
        return charges[0], charges[1], energies[0], energies[1]

    def leakage(self, levels: dict[str, int]) -> float:
        """Power from every source, with the outputs checked against the function."""
        bench = f"leakage {state_name(levels)}"
        for pin in self.task.inputs:
            volts = levels[pin] * self.vdd
            self.session.command(f"alter @v{self.node(pin)}[pwl] = [ 0 {volts:g} 1 {volts:g} ]", bench)
        self.session.command("op", bench)
        for pin in self.task.outputs:
            found = float(self.session.vector(self.node(pin), bench)[0])
            wanted = value(self.task, pin, levels) * self.vdd
            if abs(found - wanted) > 0.1 * self.vdd:
                raise CharacteriseError(f"{self.task.label}: {bench}: {pin} rests at {found:.3f} V, "
                                        f"and the function gives {wanted:g} V")
        sources = {port: self.vdd * (library.SUPPLIES[port] == "power") for port in self.task.supplies}
        sources |= {pin: self.vdd * levels[pin] for pin in self.task.inputs}
        watts = -sum(volts * float(self.session.vector(f"v{self.node(port)}#branch", bench)[0])
                     for port, volts in sources.items())
        self.session.command("destroy all", bench)
        return watts


def slowest(states: list[list[Edge]]) -> dict[str, Edge]:
    """One grid point's rise and fall over the side states: the slowest delay, the slowest slew
    and the mean energy."""
    kept = {}
    for rising, name in ((True, "rise"), (False, "fall")):
        edges = [edge for edges in states for edge in edges if edge.rising == rising]
        if not edges:
            raise CharacteriseError(f"no side state gives a {name} of the output")
        kept[name] = Edge(max(edge.delay for edge in edges), max(edge.slew for edge in edges),
                          sum(edge.energy for edge in edges) / len(edges), rising)
    return kept


def table(slews, loads, values) -> Table:
    return Table(tuple(slews), None if loads is None else tuple(loads), values)


def characterise(task: Task, slews=timing.SLEWS, loads=None) -> Cell:
    """Every arc, pin and leakage state of one cell at one corner, in one session."""
    if task.kind != "logic":
        return Cell(task.cell, task.area, task.kind, [], [], {}, task.supplies, 0)
    slews = timing.axis(slews, "slew")
    loads = timing.load_axis(task.drive) if loads is None else timing.axis(loads, "load")
    bench = Bench(task)
    try:
        return _characterise(task, bench, slews, loads)
    finally:
        bench.session.save_log()


def _characterise(task: Task, bench: Bench, slews, loads) -> Cell:
    arcs_found = [(related, pin, side_states(task, related, pin)) for pin in task.outputs for related in task.inputs]
    arcs_found = [(related, pin, found) for related, pin, found in arcs_found if found]
    total = (sum(len(found) for *_, found in arcs_found) * len(slews) * len(loads)
             + sum(len(states(task.inputs, pin)) for pin in task.inputs) * len(slews))
    shown = [0]

    def progress():
        shown[0] += 1
        if shown[0] == total or shown[0] % max(1, total // 5) == 0:
            print(f"characterise: {task.label}: {shown[0]} of {total} points", flush=True)

    # arcs, slowest side state at each point
    arcs = []
    for related, pin, found in arcs_found:
        points = {}
        for state in found:
            for (j, load), (i, slew) in itertools.product(enumerate(loads), enumerate(slews)):
                points.setdefault((i, j), []).append(bench.arc_point(related, pin, state, slew, load))
                progress()
        kept = {at: slowest(edges) for at, edges in points.items()}

        def grid(edge, figure):
            return table(slews, loads, [[getattr(kept[i, j][edge], figure) for j in range(len(loads))]
                                        for i in range(len(slews))])

        arcs.append(Arc(pin, related, sense(task, related, pin, found),
                        grid("rise", "delay"), grid("fall", "delay"), grid("rise", "slew"), grid("fall", "slew"),
                        grid("rise", "energy"), grid("fall", "energy"), [state_name(state) for state in found]))

    # input pins: charge over swing in every state, energy where no output moves
    pins = []
    for related in task.inputs:
        rises, falls = [], []
        quiet = {"rise": np.zeros(len(slews)), "fall": np.zeros(len(slews))}
        others = states(task.inputs, related)
        still = [state for state in others
                 if all(value(task, pin, {**state, related: 0}) == value(task, pin, {**state, related: 1})
                        for pin in task.outputs)]
        for state in others:
            for i, slew in enumerate(slews):
                rise_charge, fall_charge, rise_energy, fall_energy = bench.input_point(related, state, slew, loads[0])
                if i == CAPACITANCE_SLEW:
                    rises.append(rise_charge / task.corner.vdd)
                    falls.append(fall_charge / task.corner.vdd)
                if state in still:
                    quiet["rise"][i] += rise_energy / len(still)
                    quiet["fall"][i] += fall_energy / len(still)
                progress()
        pins.append(Pin(related, "input", capacitance=max(rises + falls), rise_capacitance=max(rises),
                        fall_capacitance=max(falls), fanout_load=1.0 if related in task.diffusion else 0.0,
                        rise_energy=table(slews, None, quiet["rise"].tolist()) if still else None,
                        fall_energy=table(slews, None, quiet["fall"].tolist()) if still else None))
    for pin in task.outputs:
        pins.append(Pin(pin, "output", function=task.function[pin], max_capacitance=loads[-1],
                        max_fanout=dict(task.max_fanout).get(pin)))

    # leakage in every state
    bench.session.command(f"option gmin={GMIN:g}", "leakage")
    leakage = {when(levels): bench.leakage(levels) for levels in states(task.inputs)}
    return Cell(task.cell, task.area, task.kind, pins, arcs, leakage, task.supplies, bench.transients)


# library

def area(name: str, layouts: Path) -> float:
    path = layouts / f"{name}.json"
    try:
        shape = json.loads(path.read_text())["template"]
    except FileNotFoundError:
        raise CharacteriseError(f"{name}: no layout {path}; build the cells first") from None
    except (KeyError, ValueError) as error:
        raise CharacteriseError(f"{name}: {path} is not a layout description: {error}") from None
    return shape["width"] * shape["height"] / 1e6


def diffusion_pins(specs: dict[str, library.CellSpec], cells: list[str], folder: Path = ROOT / "cells") -> dict[str, list[str]]:
    """Input pins of each drawn logic cell that reach a drain or source in its schematic."""
    table = rules.load(ROOT / "rules" / "sky130.yaml")
    shape = template.derive(table)
    found = {}
    for name in cells:
        spec = specs[name]
        try:
            schematic = netlist.read(folder / f"{name}.spice", spec, table, shape.wn_max, shape.wp_max,
                                     search=[folder], wn_lvt_max=shape.wn_lvt_max)
        except netlist.NetlistError as error:
            raise CharacteriseError(str(error)) from None
        found[name] = netlist.diffusion_inputs(schematic, spec)
    return found


def tasks(names: list[str], corners: list[Corner], specs: dict, build: Path,
          schematics: Path = ROOT / "cells") -> list[Task]:
    diffusion = diffusion_pins(specs, names, schematics)
    found = []
    for name in names:
        spec = specs[name]
        supplies = tuple(port for port in spec.port_names if port in library.SUPPLIES)
        for corner in corners:
            found.append(Task(name, spec.cls, corner, str(build / "extracted" / f"{name}.spice"), spec.inputs,
                              spec.outputs, tuple(spec.functions.items()), spec.drive,
                              area(name, build / "layout"), supplies,
                              str(build / "models" / corner.name / name), tuple(diffusion[name]), spec.max_fanout))
    return found


def signed_cells(path: Path) -> list[str]:
    """The cells of the sign-off file's library."""
    try:
        config = tomllib.loads(path.read_text())
        cells = config["library"]["cells"]
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: no such sign-off file") from None
    except (KeyError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: no [library] cells list: {error}") from None
    if not isinstance(cells, list) or not all(isinstance(name, str) for name in cells) or not cells:
        raise CharacteriseError(f"{path}: [library] cells is not a list of names")
    return cells


def main(argv=None) -> int:
    from . import liberty, verilog

    parser = argparse.ArgumentParser(prog="python -m epilay.models.characterise")
    parser.add_argument("cells", nargs="*", help="cells of cells/library.yaml (default: those of the sign-off file)")
    parser.add_argument("--config", default="signoff/epilay.toml")
    parser.add_argument("--list", action="store_true", help="print the logic cells of the sign-off file and stop")
    parser.add_argument("--corners", nargs="*", default=list(timing.CORNERS))
    parser.add_argument("--jobs", type=int, default=None, help="ngspice sessions at once (default: the cores this process may use)")
    parser.add_argument("--build", default="build")
    parser.add_argument("--library", default="cells/library.yaml")
    arguments = parser.parse_args(argv)
    start = time.perf_counter()
    try:
        specs = library.load(ROOT / arguments.library)
        if not arguments.cells:
            arguments.cells = signed_cells(ROOT / arguments.config)
        if arguments.list:
            print(" ".join(name for name in arguments.cells if specs.get(name) and specs[name].cls == "logic"))
            return 0
        unknown = [name for name in arguments.cells if name not in specs]
        if unknown:
            raise CharacteriseError(f"not in {arguments.library}: {', '.join(unknown)}")
        corners = [Corner.named(name) for name in arguments.corners]
        build = ROOT / arguments.build
        work = tasks(arguments.cells, corners, specs, build)

        # longest sessions first
        work.sort(key=lambda task: -len(task.inputs) * (task.kind == "logic"))
        found: dict[str, dict[str, Cell]] = {corner.name: {} for corner in corners}
        for done, (task, cell) in enumerate(ngspice.pool(characterise, work, arguments.jobs), 1):
            found[task.corner.name][task.cell] = cell
            print(f"characterise: {task.label} done, {cell.transients} transients, {done} of {len(work)} sessions",
                  flush=True)

        # write Liberty, then Verilog from the typical Liberty
        (build / "lib").mkdir(parents=True, exist_ok=True)
        for corner in corners:
            cells = [found[corner.name][name] for name in arguments.cells]
            (build / "models" / f"{corner.name}.json").write_text(timing.to_json(cells, corner))
            (build / "lib" / f"epilay__{corner.name}.lib").write_text(liberty.write(cells, corner))
        if timing.TYPICAL in found:
            typical = liberty.read((build / "lib" / f"epilay__{timing.TYPICAL}.lib").read_text())
            (build / "verilog").mkdir(parents=True, exist_ok=True)
            for name in arguments.cells:
                (build / "verilog" / f"{name}.v").write_text(verilog.write(specs[name], typical))
    except (CharacteriseError, TimingError, ngspice.SpiceError, library.LibraryError,
            liberty.LibertyError, verilog.VerilogError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    transients = sum(cell.transients for cells in found.values() for cell in cells.values())
    print(f"characterise: {len(work)} sessions, {transients} transients, "
          f"{time.perf_counter() - start:.0f} s on {arguments.jobs or ngspice.cores()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
