"""Level check of restored pass nodes."""

from __future__ import annotations

import argparse
import concurrent.futures
import dataclasses
import itertools
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import library, netlist, rules, template

ROOT = Path(__file__).resolve().parent.parent

# Circuit rule 3 of the plan: at least 100 mV between the degraded high level and the
# restoring inverter's switching point, in whole microvolts so that the comparison is exact.
MARGIN_MIN_UV = 100_000

KIT = "sky130_fd_pr__"
PASS_MODELS = ("nfet_01v8", "nfet_01v8_lvt")
LOAD = "1G"
SLOT_NS = 20
EDGE_NS = 0.1
SWEEP_STEP = 0.001
# the switching point read back by an operating point must agree with the sweep to this
AGREE_V = 0.005
MODEL_FILE = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
LINE = re.compile(r"^LEVEL (\S+) (\S+) (\S+)$")


class LevelError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    section: str
    temp: int
    vdd: float

    @property
    def name(self) -> str:
        return f"{self.section} {self.temp} C {self.vdd:.2f} V"


# the F2 check: typical at 25 C, slow over the temperature range
POINTS = (Point("tt", 25, 1.80), Point("ss", -40, 1.60), Point("ss", 25, 1.60), Point("ss", 125, 1.60))


@dataclasses.dataclass
class Stage:
    node: str
    passes: list[netlist.Device]
    restore: list[netlist.Device]
    output: str
    keeper: netlist.Device


@dataclasses.dataclass
class Row:
    point: Point
    model: str
    drawn: bool
    stage: str
    degraded: float
    switching: float
    pull: float
    outputs: dict[tuple[str, str], float]
    expected: dict[tuple[str, str], bool]

    @property
    def margin_uv(self) -> int:
        return margin_uv(self.degraded, self.switching)

    @property
    def margin_ok(self) -> bool:
        return self.margin_uv >= MARGIN_MIN_UV

    @property
    def pull_ok(self) -> bool:
        return self.pull < self.switching

    @property
    def wrong_outputs(self) -> list[tuple[str, str]]:
        return [key for key, level in self.outputs.items()
                if (level > self.point.vdd / 2) != self.expected[key]]

    @property
    def ok(self) -> bool:
        return self.margin_ok and self.pull_ok and not self.wrong_outputs


def margin_uv(degraded: float, switching: float) -> int:
    return round(degraded * 1e6) - round(switching * 1e6)


def worst_low(values: dict[str, float]) -> tuple[str, float]:
    """The lowest value and its key, the first key on a tie."""
    if not values:
        raise LevelError("no value to pick the lowest from")
    key = min(values, key=lambda name: (values[name], list(values).index(name)))
    return key, values[key]


def worst_high(values: dict[str, float]) -> tuple[str, float]:
    """The highest value and its key, the first key on a tie."""
    if not values:
        raise LevelError("no value to pick the highest from")
    key = max(values, key=lambda name: (values[name], -list(values).index(name)))
    return key, values[key]


def vectors(inputs: tuple[str, ...]) -> list[dict[str, bool]]:
    return [dict(zip(inputs, bits)) for bits in itertools.product((False, True), repeat=len(inputs))]


def vector_name(vector: dict[str, bool]) -> str:
    return "".join("1" if value else "0" for value in vector.values())


def sequence(inputs: tuple[str, ...]) -> list[dict[str, bool]]:
    """Every vector round the Gray cycle and back, so that each is entered from both neighbours."""
    gray = [index ^ (index >> 1) for index in range(1 << len(inputs))]
    order = gray + [gray[0]] + gray[::-1]
    width = len(inputs)
    return [{name: bool(code >> (width - 1 - place) & 1) for place, name in enumerate(inputs)}
            for code in order]


def stages(schematic: netlist.Schematic, spec: library.CellSpec) -> list[Stage]:
    """Each pass node with its restoring inverter and keeper."""
    devices = schematic.devices
    found: dict[str, Stage] = {}
    for name in spec.passes:
        device = next(part for part in devices if part.name == name)

        # the node is the terminal that gates a restoring inverter
        candidates = []
        for node in (device.drain, device.source):
            gated = [part for part in devices if part.gate == node]
            pulls = [part for part in gated if not part.is_p and "VGND" in (part.drain, part.source)]
            ups = [part for part in gated if part.is_p and "VPWR" in (part.drain, part.source)]
            outputs = {part.drain if part.source in ("VGND", "VPWR") else part.source for part in pulls + ups}
            if pulls and ups and len(outputs) == 1:
                candidates.append((node, pulls + ups, outputs.pop()))
        if len(candidates) != 1:
            raise LevelError(f"{spec.name}: pass device {name} has {len(candidates)} terminals that gate "
                             f"a restoring inverter, one is needed")
        node, restore, output = candidates[0]
        if node in found:
            found[node].passes.append(device)
            continue

        # the keeper pulls the node up from the inverter's output
        keepers = [part for part in devices if part.is_p and part.gate == output
                   and node in (part.drain, part.source) and "VPWR" in (part.drain, part.source)]
        if len(keepers) != 1:
            raise LevelError(f"{spec.name}: pass node {node} has {len(keepers)} pMOS keepers gated by "
                             f"{output}, one is needed")
        if output not in spec.outputs:
            raise LevelError(f"{spec.name}: the restoring inverter of {node} drives {output}, "
                             f"which is no output, so its intended level is not known")
        found[node] = Stage(node, [device], restore, output, keepers[0])
    if not found:
        raise LevelError(f"{spec.name}: library.yaml lists no pass device")
    return list(found.values())


class _Deck:
    def __init__(self, schematic, found):
        self.schematic = schematic
        self.stages = found
        self.lines: list[str] = []
        self.keys: list[str] = []

    @staticmethod
    def safe(text: str) -> str:
        return re.sub(r"[^A-Za-z0-9_]", "_", text)

    def device(self, part, prefix, nets, model=None):
        nodes = [nets(getattr(part, terminal)) for terminal in ("drain", "gate", "source", "body")]
        self.lines.append(f"X{prefix}_{self.safe(part.name)} {' '.join(nodes)} {KIT}{model or part.model} "
                          f"w={part.w / 1000:g} l={part.l / 1000:g}")

    def cell(self, prefix, inputs, model, keeper_gate=None):
        """A flat copy of the cell with its pass devices of one model."""
        def nets(net):
            if net in ("VPWR", "VPB"):
                return "vdd"
            if net in ("VGND", "VNB"):
                return "0"
            if net in inputs:
                return inputs[net]
            return f"{prefix}_{self.safe(net)}"

        passes = {part.name for stage in self.stages for part in stage.passes}
        keepers = {stage.keeper.name for stage in self.stages}
        for part in self.schematic.devices:
            if keeper_gate is not None and part.name in keepers:
                part = dataclasses.replace(part, gate="VGND")
            self.device(part, prefix, nets, model if part.name in passes else None)
        return nets


def model_path() -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise LevelError("PDK_ROOT is not set, so the kit's models cannot be found")
    return Path(os.environ["PDK_ROOT"]) / MODEL_FILE


def build_deck(schematic, spec, found, section: str, temps: list[int], vdd: float,
               models=PASS_MODELS) -> tuple[str, list[str]]:
    deck = _Deck(schematic, found)
    lines = deck.lines
    lines += [f"* level check of {spec.name} at {section}",
              f".lib {model_path()} {section}",
              f".temp {temps[0]}",
              f"VDD vdd 0 {vdd}"]
    op_echo, dc_runs, tran_echo = [], [], []
    inputs = spec.inputs

    for index, stage in enumerate(found):
        tag = f"s{index}"

        # degraded high: each pass device alone, gate and far side at VDD, a 1 GOhm load
        for model in models:
            for part in stage.passes:
                node = f"d_{tag}_{model}_{deck.safe(part.name)}"
                lines.append(f"Xd_{node} {node} vdd vdd 0 {KIT}{model} w={part.w / 1000:g} l={part.l / 1000:g}")
                lines.append(f"Rd_{node} {node} 0 {LOAD}")
                for load in stage.restore:
                    deck.device(load, f"dl_{node}", lambda net, node=node: (
                        node if net == stage.node else "vdd" if net in ("VPWR", "VPB")
                        else "0" if net in ("VGND", "VNB") else f"dl_{node}_out"))
                key = f"degraded.{model}.{index}.{part.name}"
                op_echo.append((key, f"v({node})"))

        # switching point of the restoring inverter
        lines.append(f"Vsw_{tag} sw_{tag} 0 0")
        for part in stage.restore:
            deck.device(part, f"sw_{tag}", lambda net, tag=tag: (
                f"sw_{tag}" if net == stage.node else "vdd" if net in ("VPWR", "VPB")
                else "0" if net in ("VGND", "VNB") else f"swo_{tag}"))
        dc_runs.append((tag, index))

        # pull-down against the keeper, which is held on, where the node should be low
        expression = spec.functions[stage.output]
        for model in models:
            for vector in vectors(inputs):
                if not library.evaluate(expression, vector):
                    continue
                name = vector_name(vector)
                prefix = f"p_{tag}_{model}_{name}"
                sources = {pin: ("vdd" if value else "0") for pin, value in vector.items()}
                nets = deck.cell(prefix, sources, model, keeper_gate=True)
                op_echo.append((f"pull.{model}.{index}.{name}", f"v({nets(stage.node)})"))

    # settled outputs over every vector, entered from both neighbours
    order = sequence(inputs)
    for model in models:
        prefix = f"t_{model}"
        sources = {}
        for pin in inputs:
            points, level = [], None
            for slot, vector in enumerate(order):
                value = vdd if vector[pin] else 0.0
                start = slot * SLOT_NS
                if level is None:
                    points.append(f"0 {value}")
                elif value != level:
                    points.append(f"{start}n {level}")
                    points.append(f"{start + EDGE_NS}n {value}")
                level = value
            node = f"in_{model}_{pin}"
            lines.append(f"V{node} {node} 0 pwl({' '.join(points)})")
            sources[pin] = node
        nets = deck.cell(prefix, sources, model)
        for output in spec.outputs:
            lines.append(f"C_{prefix}_{output} {nets(output)} 0 1f")
            for slot, vector in enumerate(order):
                key = f"output.{model}.{output}.{slot}.{vector_name(vector)}"
                tran_echo.append((key, f"v({nets(output)})", (slot + 1) * SLOT_NS - 1))

    # analyses at each temperature
    lines.append(".control")
    for temp in temps:
        lines.append(f"option temp={temp}")
        lines.append("op")
        for key, vector in op_echo:
            lines.append(f'echo "LEVEL {temp} {key} $&{vector}"')
            deck.keys.append(f"{temp} {key}")
        for tag, index in dc_runs:
            lines.append(f"dc Vsw_{tag} 0 {vdd} {SWEEP_STEP}")
            lines.append(f"meas dc vm_{tag} find v(sw_{tag}) when v(swo_{tag})=v(sw_{tag})")
            lines.append(f'echo "LEVEL {temp} switching.{index} $&vm_{tag}"')
            lines.append(f"alter Vsw_{tag} dc = $&vm_{tag}")
            lines.append("op")
            lines.append(f'echo "LEVEL {temp} readback.{index} $&v(swo_{tag})"')
            lines.append(f"alter Vsw_{tag} dc = 0")
            deck.keys += [f"{temp} switching.{index}", f"{temp} readback.{index}"]
        if tran_echo:
            lines.append(f"tran 0.05n {len(order) * SLOT_NS}n")
            for number, (key, vector, at) in enumerate(tran_echo):
                lines.append(f"meas tran o{number} find {vector} at={at}n")
                lines.append(f'echo "LEVEL {temp} {key} $&o{number}"')
                deck.keys.append(f"{temp} {key}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), deck.keys


def parse(text: str, keys: list[str]) -> dict[str, float]:
    """The LEVEL lines of an ngspice log, every expected key exactly once."""
    values: dict[str, float] = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if re.match(r"(error|fatal)\b", stripped, re.IGNORECASE) or "error:" in stripped.lower():
            raise LevelError(f"line {number}: ngspice reports {stripped!r}")
        if not stripped.startswith("LEVEL"):
            continue
        match = LINE.match(stripped)
        if match is None:
            raise LevelError(f"line {number}: garbled result {stripped!r}")
        temp, key, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            number_value = math.nan
        if not math.isfinite(number_value):
            raise LevelError(f"line {number}: {key} at {temp} C is not a number: {value!r}")
        name = f"{temp} {key}"
        if name not in keys:
            raise LevelError(f"line {number}: result {name!r} was not asked for")
        if name in values:
            raise LevelError(f"line {number}: result {name!r} given twice")
        values[name] = number_value
    absent = [key for key in keys if key not in values]
    if absent:
        raise LevelError(f"no result for {', '.join(absent[:5])}{' and more' if len(absent) > 5 else ''}")
    return values


def rows(values: dict[str, float], spec, found, points: list[Point], models=PASS_MODELS) -> list[Row]:
    result = []
    drawn = {part.name: part.model for stage in found for part in stage.passes}
    order = sequence(spec.inputs)
    for point in points:
        prefix = f"{point.temp} "
        for index, stage in enumerate(found):
            # each readback must sit on the sweep's crossing
            switching = values[f"{prefix}switching.{index}"]
            readback = values[f"{prefix}readback.{index}"]
            if abs(readback - switching) > AGREE_V:
                raise LevelError(f"{spec.name} at {point.name}: the inverter's output is {readback:.4f} V "
                                 f"at its switching point {switching:.4f} V from the sweep")
            for model in models:
                _, degraded = worst_low({part.name: values[f"{prefix}degraded.{model}.{index}.{part.name}"]
                                         for part in stage.passes})
                pulls = {key.split(".")[-1]: value for key, value in values.items()
                         if key.startswith(f"{prefix}pull.{model}.{index}.")}
                _, pull = worst_high(pulls)
                outputs, expected = {}, {}
                for output in spec.outputs:
                    for slot, vector in enumerate(order):
                        name = vector_name(vector)
                        level = values[f"{prefix}output.{model}.{output}.{slot}.{name}"]
                        high = library.evaluate(spec.functions[output], vector)
                        key = (output, name)
                        if key in outputs:
                            level = min(level, outputs[key]) if high else max(level, outputs[key])
                        outputs[key], expected[key] = level, high
                result.append(Row(point, model, all(drawn[part.name] == model for part in stage.passes),
                                  stage.node, degraded, switching, pull, outputs, expected))
    return result


def _run(folder: Path, deck: str) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True)
    except FileNotFoundError:
        raise LevelError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(text)
    if done.returncode:
        raise LevelError(f"ngspice exited with {done.returncode}, see {folder / 'ngspice.log'}")
    return text


def check(schematic, spec, points=POINTS, out: Path = ROOT / "build" / "levels", jobs: int | None = None,
          models=PASS_MODELS) -> list[Row]:
    found = stages(schematic, spec)
    model_file = model_path()
    if not model_file.is_file():
        raise LevelError(f"no model file {model_file}")

    # one ngspice process per section, temperatures inside it
    sections: dict[tuple[str, float], list[int]] = {}
    for point in points:
        sections.setdefault((point.section, point.vdd), []).append(point.temp)
    tasks = {}
    for (section, vdd), temps in sections.items():
        deck, keys = build_deck(schematic, spec, found, section, temps, vdd, models)
        tasks[(section, vdd)] = (out / spec.name / f"{section}_{vdd:.2f}", deck, keys)

    values_by_section = {}
    workers = jobs or os.cpu_count() or 1
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers, max_tasks_per_child=1) as pool:
        futures = {pool.submit(_run, folder, deck): key for key, (folder, deck, _) in tasks.items()}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            key = futures[future]
            folder, _, keys = tasks[key]
            try:
                values_by_section[key] = parse(future.result(), keys)
            except LevelError as error:
                raise LevelError(f"{spec.name} at {key[0]}: {error} (log in {folder})") from None
            print(f"levels: {spec.name}: {key[0]} done, {done} of {len(tasks)}", flush=True)

    result = []
    for point in points:
        values = values_by_section[(point.section, point.vdd)]
        result += rows(values, spec, found, [point], models)
    return result


def table(spec, result: list[Row]) -> str:
    lines = [f"Level check of {spec.name} (margin at least {MARGIN_MIN_UV / 1000:g} mV)", ""]
    header = ("point", "pass device", "node", "degraded V", "switching V", "margin mV", "pulled to V", "verdict")
    body = []
    for row in result:
        misses = []
        if not row.margin_ok:
            misses.append("margin")
        if not row.pull_ok:
            misses.append("keeper wins")
        if row.wrong_outputs:
            misses.append("output")
        verdict = "pass" if not misses else "MISS: " + ", ".join(misses)
        device = row.model + (" (drawn)" if row.drawn else "")
        body.append((row.point.name, device, row.stage, f"{row.degraded:.3f}", f"{row.switching:.3f}",
                     f"{row.margin_uv / 1000:.0f}", f"{row.pull:.3f}", verdict))
    lines += _aligned(header, body)

    # settled outputs
    lines += ["", f"Settled outputs of {spec.name}, mV (inputs {' '.join(spec.inputs)})", ""]
    keys = list(result[0].outputs) if result else []
    header = ("point", "pass device") + tuple(f"{output} at {name}" for output, name in keys)
    body = []
    for row in result:
        cells = []
        for key in keys:
            mark = "" if key not in row.wrong_outputs else " WRONG"
            cells.append(f"{row.outputs[key] * 1000:.0f}{mark}")
        body.append((row.point.name, row.model) + tuple(cells))
    lines += _aligned(header, body)
    return "\n".join(lines) + "\n"


def _aligned(header, body) -> list[str]:
    widths = [max(len(str(line[column])) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("-" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) for line in body]
    return text + [rule]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="epilay-levels", description="level check of restored pass nodes")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every drawn cell with pass devices)")
    parser.add_argument("--library", default="cells/library.yaml")
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--rules", default="rules/sky130.yaml")
    parser.add_argument("--out", default="build/levels")
    parser.add_argument("--jobs", type=int, default=None, help="ngspice processes at once (default: cores)")
    arguments = parser.parse_args(argv)

    table_rules = rules.load(ROOT / arguments.rules)
    shape = template.derive(table_rules)
    specs = library.load(ROOT / arguments.library)
    folder = ROOT / arguments.schematics
    names = arguments.cells or [name for name, spec in specs.items()
                                if spec.passes and (folder / f"{name}.spice").exists()]
    if not names:
        print("levels: no cell with pass devices and a schematic", file=sys.stderr)
        return 1

    failed = False
    for name in names:
        try:
            if name not in specs:
                raise LevelError(f"{name}: not in {arguments.library}")
            spec = specs[name]
            schematic = netlist.read(folder / f"{name}.spice", spec, table_rules, shape.wn_max, shape.wp_max,
                                     search=[folder, ROOT / "cells"], wn_lvt_max=shape.wn_lvt_max)
            result = check(schematic, spec, out=ROOT / arguments.out, jobs=arguments.jobs)
        except (LevelError, netlist.NetlistError, library.LibraryError) as error:
            print(f"levels: {name}: FAILED: {error}", file=sys.stderr)
            failed = True
            continue
        text = table(spec, result)
        report = ROOT / arguments.out / f"{name}.txt"
        report.parent.mkdir(parents=True, exist_ok=True)
        report.write_text(text)
        print(text)
        misses = [row for row in result if row.drawn and not row.ok]
        if misses:
            print(f"levels: {name}: {len(misses)} point(s) of the drawn circuit miss", file=sys.stderr)
            failed = True
        else:
            print(f"levels: {name}: every point of the drawn circuit passes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
