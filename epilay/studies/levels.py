"""Level check of restored pass nodes."""

from __future__ import annotations

import argparse
import dataclasses
import itertools
import json
import math
import re
import sys
from pathlib import Path

from .. import library, netlist, rules
from ..models import ngspice
from ..generator import template
from ..tables import aligned
from . import switch
from ..paths import ROOT


# Circuit rule 3 of the plan: at least 100 mV between the degraded high level and the
# restoring inverter's switching point, in whole microvolts so that the comparison is exact.
MARGIN_MIN_UV = 100_000
KEEPER_STACK = 3  # longest pMOS stack taken as a keeper

KIT = "sky130_fd_pr__"
PASS_MODELS = ("nfet_01v8", "nfet_01v8_lvt")
LOAD = "1G"
SLOT_NS = 20
EDGE_NS = 0.1
TRAN_STEP_NS = 1
# an inverter driven at its switching point must give the same level back within this
AGREE_V = 0.005
MODEL_FILE = ngspice.MODEL_FILE
LINE = re.compile(r"^LEVEL (\S+) (\S+) (\S+)$")

# kit sections with their supply, and the sections the library carries
SECTIONS = {"tt": 1.80, "ss": 1.60, "ff": 1.95, "sf": 1.60, "fs": 1.60}
TEMPERATURES = (-40, 25, 125)
CARRIED = ("tt", "ss", "ff", "fs")

# functions of the paper's Table 1, each a subcircuit of STUDY_FILE, and the level expected at OUT
STUDY_FILE = ROOT / "cells" / "gdi_paper.spice"
STUDY_RULES = ROOT / "rules" / "sky130.yaml"
FUNCTIONS = {
    "F1": "!A&B",
    "F2": "!A|B",
    "OR": "A|B",
    "AND": "A&B",
    "MUX": "(!A&B)|(A&C)",
    "NOT": "!A",
}
# Widths in nm (Wn, Wp) of the study's restoring inverter, the one of the first drawn GDI cells.
# The restoring inverters of the library's cells now draw Wn 0.785 um.
STUDY_RESTORE = (650, 420)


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

    @property
    def carried(self) -> bool:
        return self.section in CARRIED


POINTS = tuple(Point(section, temp, vdd) for section, vdd in SECTIONS.items() for temp in TEMPERATURES)


@dataclasses.dataclass
class Stage:
    node: str
    passes: list[netlist.Device]
    restore: list[netlist.Device]
    restored: str            # the restoring inverter's output, which gates the keeper
    output: str | None       # the cell output that follows the node, if one does
    inverted: bool           # the output is the node's complement
    keeper: tuple[netlist.Device, ...]  # one pMOS, or a stack of them from VPWR to the node
    levels: dict[tuple[bool, ...], bool] | None = None  # the node's switch level by vector, where no output follows

    def high(self, spec, vector: dict[str, bool]) -> bool:
        """Whether the node is meant to be high at this input vector."""
        if self.output is None:
            return self.levels[tuple(vector[pin] for pin in spec.inputs)]
        value = library.evaluate(spec.functions[self.output], vector)
        return not value if self.inverted else value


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


@dataclasses.dataclass
class StudyRow:
    """One function of the basic GDI cell at one point: its worst high and low levels against the
    switching point of the study's restoring inverter."""
    point: Point
    function: str
    model: str
    high: float
    low: float
    switching: float

    @property
    def margin_high_uv(self) -> int:
        return margin_uv(self.high, self.switching)

    @property
    def margin_low_uv(self) -> int:
        return margin_uv(self.switching, self.low)

    @property
    def margin_uv(self) -> int:
        return min(self.margin_high_uv, self.margin_low_uv)

    @property
    def best_uv(self) -> int:
        """Half the window between the two levels, the most that any switching point could leave."""
        return margin_uv(self.high, self.low) // 2

    @property
    def ok(self) -> bool:
        return self.margin_uv >= MARGIN_MIN_UV


def margin_uv(upper: float, lower: float) -> int:
    return round(upper * 1e6) - round(lower * 1e6)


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


def worst(result: list) -> Row | StudyRow:
    """The row with the least margin, the first on a tie."""
    if not result:
        raise LevelError("no row to pick the worst from")
    return min(enumerate(result), key=lambda item: (item[1].margin_uv, item[0]))[1]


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


def _inverter(devices, node, leave=()):
    """The static inverter gated by node, apart from the devices in leave: its devices and its
    output, or None."""
    gated = [part for part in devices if part.gate == node and part not in leave]
    pulls = [part for part in gated if not part.is_p and "VGND" in (part.drain, part.source)]
    ups = [part for part in gated if part.is_p and "VPWR" in (part.drain, part.source)]
    outputs = {part.drain if part.source in ("VGND", "VPWR") else part.source for part in pulls + ups}
    if pulls and ups and len(outputs) == 1:
        return pulls + ups, outputs.pop()
    return None


def _keeper(devices, node, restored, most: int = KEEPER_STACK):
    """The pMOS chain gated by restored from node to VPWR, each inner net joining only its two
    devices, or None where there is not exactly one."""
    chain, net = [], node
    while len(chain) < most:
        steps = [part for part in devices if part.is_p and part.gate == restored and part not in chain
                 and net in (part.drain, part.source)]
        if len(steps) != 1:
            return None
        step = steps[0]
        chain.append(step)
        net = step.source if step.drain == net else step.drain
        if net == "VPWR":
            return tuple(chain)
        if sum(net in (part.drain, part.source, part.gate) for part in devices) != 2:
            return None
    return None


def inner_levels(schematic: netlist.Schematic, spec: library.CellSpec, node: str) -> dict[tuple[bool, ...], bool]:
    """An inner pass node's switch level at every input vector; a node left unset or in a fight fails."""
    found = {}
    for vector in vectors(spec.inputs):
        try:
            level = switch.settle(schematic, vector).get(node)
        except switch.SwitchError as error:
            raise LevelError(str(error)) from None
        if level is None:
            raise LevelError(f"{spec.name}: pass node {node} is set by no path at {switch.vector_text(vector)}")
        found[tuple(vector[pin] for pin in spec.inputs)] = level
    return found


def stages(schematic: netlist.Schematic, spec: library.CellSpec) -> list[Stage]:
    """Each pass node with its restoring inverter and keeper."""
    devices = schematic.devices
    found: dict[str, Stage] = {}
    for name in spec.passes:
        device = next(part for part in devices if part.name == name)

        # the node is the terminal that gates a restoring inverter
        candidates = []
        for node in (device.drain, device.source):
            inverter = _inverter(devices, node)
            if inverter is not None:
                candidates.append((node, *inverter))
        if len(candidates) != 1:
            raise LevelError(f"{spec.name}: pass device {name} has {len(candidates)} terminals that gate "
                             f"a restoring inverter, one is needed")
        node, restore, restored = candidates[0]
        if node in found:
            found[node].passes.append(device)
            continue

        # the keeper pulls the node up from the inverter's output, alone or as a stack
        keeper = _keeper(devices, node, restored)
        if keeper is None:
            raise LevelError(f"{spec.name}: pass node {node} has no pMOS keeper, alone or stacked, gated by "
                             f"{restored} from VPWR")
        keepers = list(keeper)

        # the output is the restoring inverter's, or that of one output stage after it
        stage = None if restored in spec.outputs else _inverter(devices, restored, leave=keepers)
        if restored in spec.outputs:
            found[node] = Stage(node, [device], restore, restored, restored, True, keeper)
        elif stage is not None and stage[1] in spec.outputs:
            found[node] = Stage(node, [device], restore, restored, stage[1], False, keeper)
        else:
            # An inner node that selects or feeds later stages follows no output, so its
            # intended level at each vector is taken from the switch-level settle of the schematic.
            found[node] = Stage(node, [device], restore, restored, None, False, keeper,
                                inner_levels(schematic, spec, node))
    if not found:
        raise LevelError(f"{spec.name}: library.yaml lists no pass device")
    return list(found.values())


def model_path() -> Path:
    try:
        return ngspice.model_file()
    except ngspice.SpiceError as error:
        raise LevelError(str(error)) from None


def model_sections(path: Path) -> set[str]:
    """The sections that a model library file defines."""
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise LevelError(f"no model file {path}") from None
    return {match.group(1).lower() for match in re.finditer(r"^\s*\.lib\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)}


def safe(text: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", text)


class Deck:
    """One ngspice deck for one kit section: every circuit, with its operating points, switching
    points and transients at each temperature."""

    def __init__(self, section: str, vdd: float, models: Path):
        self.section, self.vdd = section, vdd
        self.lines = [f"* level check at {section}", f".lib {models} {section}", f"VDD vdd 0 {vdd}"]
        self.tran_lines = [f"* settled outputs at {section}", f".lib {models} {section}", f"VDD vdd 0 {vdd}"]
        self.op: list[tuple[str, str]] = []
        self.switching: list[tuple[str, str, str]] = []   # key, shorted node, readback output
        self.tran: list[tuple[str, str, float]] = []
        self.length_ns = 0

    def device(self, part, prefix, nets, model=None, lines=None):
        nodes = [nets(getattr(part, terminal)) for terminal in ("drain", "gate", "source", "body")]
        (self.lines if lines is None else lines).append(f"X{prefix}_{safe(part.name)} {' '.join(nodes)} {KIT}{model or part.model} "
                          f"w={part.w / 1000:g} l={part.l / 1000:g}")

    def inverter(self, parts, prefix, node, output):
        for part in parts:
            self.device(part, prefix, lambda net: (
                output if net not in (part.gate, "VPWR", "VPB", "VGND", "VNB") else
                node if net == part.gate else "vdd" if net in ("VPWR", "VPB") else "0"))

    def switching_point(self, key: str, parts, tag: str):
        """The inverter's switching point from a copy with its input tied to its output, read back
        by a second copy driven at that level."""
        self.inverter(parts, f"sw_{tag}", f"sw_{tag}", f"sw_{tag}")
        self.lines.append(f"Vrb_{tag} rb_{tag} 0 0")
        self.inverter(parts, f"rb_{tag}", f"rb_{tag}", f"rbo_{tag}")
        self.switching.append((key, f"sw_{tag}", tag))

    def render(self, temps: list[int]) -> tuple[str, list[str]]:
        """The deck of operating points, and its keys."""
        lines, keys = list(self.lines), []
        lines.append(".control")
        for temp in temps:
            lines.append(f"option temp={temp}")
            for _, _, tag in self.switching:
                lines.append(f"alter Vrb_{tag} dc = 0")
            lines.append("op")
            for key, vector in self.op:
                lines.append(f'echo "LEVEL {temp} {key} $&{vector}"')
                keys.append(f"{temp} {key}")
            for key, node, tag in self.switching:
                lines.append(f'echo "LEVEL {temp} {key}.switching $&v({node})"')
                lines.append(f"let vm_{tag} = v({node})")
                keys.append(f"{temp} {key}.switching")
            for _, _, tag in self.switching:
                lines.append(f"alter Vrb_{tag} dc = $&vm_{tag}")
            lines.append("op")
            for key, _, tag in self.switching:
                lines.append(f'echo "LEVEL {temp} {key}.readback $&v(rbo_{tag})"')
                keys.append(f"{temp} {key}.readback")
        lines += [".endc", ".end", ""]
        return "\n".join(lines), keys

    def render_tran(self, temps: list[int]) -> tuple[str, list[str]]:
        """The deck of settled outputs, apart so that the transient carries only its own copies,
        and its keys. Gear integration keeps the settled levels free of trapezoidal ringing at the
        coarse step."""
        lines, keys = list(self.tran_lines), []
        lines += [".control", "option method=gear"]
        for temp in temps:
            lines.append(f"option temp={temp}")
            lines.append(f"tran {TRAN_STEP_NS}n {self.length_ns}n")
            for number, (key, vector, at) in enumerate(self.tran):
                lines.append(f"meas tran o{number} find {vector} at={at}n")
                lines.append(f'echo "LEVEL {temp} {key} $&o{number}"')
                keys.append(f"{temp} {key}")
        lines += [".endc", ".end", ""]
        return "\n".join(lines), keys


def _cell_nets(prefix, inputs):
    def nets(net):
        if net in ("VPWR", "VPB"):
            return "vdd"
        if net in ("VGND", "VNB"):
            return "0"
        if net in inputs:
            return inputs[net]
        return f"{prefix}_{safe(net)}"
    return nets


def add_cell(deck: Deck, schematic, spec, found, models=PASS_MODELS):
    """A drawn cell's pass levels, switching points, pulls against the keeper and settled outputs."""
    name = spec.name
    passes = {part.name for stage in found for part in stage.passes}
    keepers = {part.name for stage in found for part in stage.keeper}

    def copy(prefix, inputs, model, keeper_on=False, lines=None):
        nets = _cell_nets(prefix, inputs)
        for part in schematic.devices:
            if keeper_on and part.name in keepers:
                part = dataclasses.replace(part, gate="VGND")
            deck.device(part, prefix, nets, model if part.name in passes else None, lines)
        return nets

    for index, stage in enumerate(found):
        tag = f"{safe(name)}_s{index}"

        # degraded high: each pass device alone, gate and far side at VDD, a 1 GOhm load
        for model in models:
            for part in stage.passes:
                node = f"d_{tag}_{model}_{safe(part.name)}"
                deck.lines.append(f"Xd_{node} {node} vdd vdd 0 {KIT}{model} w={part.w / 1000:g} l={part.l / 1000:g}")
                deck.lines.append(f"Rd_{node} {node} 0 {LOAD}")
                deck.inverter(stage.restore, f"dl_{node}", node, f"dl_{node}_out")
                deck.op.append((f"{name}/degraded.{model}.{index}.{part.name}", f"v({node})"))

        deck.switching_point(f"{name}/{index}", stage.restore, tag)

        # pull-down against the keeper, which is held on, where the node should be low
        for model in models:
            for vector in vectors(spec.inputs):
                if stage.high(spec, vector):
                    continue
                vname = vector_name(vector)
                prefix = f"p_{tag}_{model}_{vname}"
                nets = copy(prefix, {pin: ("vdd" if value else "0") for pin, value in vector.items()}, model,
                            keeper_on=True)
                deck.op.append((f"{name}/pull.{model}.{index}.{vname}", f"v({nets(stage.node)})"))

    # settled outputs over every vector, entered from both neighbours
    order = sequence(spec.inputs)
    deck.length_ns = max(deck.length_ns, len(order) * SLOT_NS)
    for model in models:
        prefix = f"t_{safe(name)}_{model}"
        sources = {}
        for pin in spec.inputs:
            points, level = [], None
            for slot, vector in enumerate(order):
                value = deck.vdd if vector[pin] else 0.0
                start = slot * SLOT_NS
                if level is None:
                    points.append(f"0 {value}")
                elif value != level:
                    points.append(f"{start}n {level}")
                    points.append(f"{start + EDGE_NS}n {value}")
                level = value
            node = f"in_{safe(name)}_{model}_{pin}"
            deck.tran_lines.append(f"V{node} {node} 0 pwl({' '.join(points)})")
            sources[pin] = node
        nets = copy(prefix, sources, model, lines=deck.tran_lines)
        for output in spec.outputs:
            deck.tran_lines.append(f"C_{prefix}_{output} {nets(output)} 0 1f")
            for slot, vector in enumerate(order):
                key = f"{name}/output.{model}.{output}.{slot}.{vector_name(vector)}"
                deck.tran.append((key, f"v({nets(output)})", (slot + 1) * SLOT_NS - 1))


def _device(name, model, drain, gate, source, body, width):
    return netlist.Device(name, model, drain, gate, source, body, width, 150, "study")


def study_inverter() -> list[netlist.Device]:
    wn, wp = STUDY_RESTORE
    return [_device("RN", "nfet_01v8", "OUT", "IN", "VGND", "VNB", wn),
            _device("RP", "pfet_01v8", "OUT", "IN", "VPWR", "VPB", wp)]


def study_spec(function: str) -> library.CellSpec:
    """The entry that a function's subcircuit must match: its inputs in order, the supplies and OUT."""
    expression = FUNCTIONS[function]
    inputs = sorted({match.group(1) for match in library.TOKEN.finditer(expression) if match.group(1)})
    ports = ([library.Port(pin, "input", "signal") for pin in inputs]
             + [library.Port(name, "inout", use) for name, use in library.SUPPLIES.items()]
             + [library.Port("OUT", "output", "signal")])
    return library.CellSpec(f"gdi_{function.lower()}", "logic", tuple(ports), {"OUT": expression}, 1, "", ())


def _subckt_at(path: Path, line: int) -> str | None:
    """The .subckt whose lines hold a line of a file, or None."""
    name = None
    for number, text in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = text.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1:
            name = words[1]
        if number == line:
            return name
        if head == ".ends":
            name = None
    return None


def _failed_function(path: Path, function: str, error: netlist.NetlistError) -> str:
    """The function whose subcircuit holds the line of a reader's error, else the one being read."""
    match = re.match(rf"{re.escape(str(path))}:(\d+): ", str(error))
    if match is None or not path.is_file():
        return function
    name = _subckt_at(path, int(match.group(1)))
    return next((other for other in FUNCTIONS if name and study_spec(other).name == name.lower()), function)


def _check_gdi(where: str, schematic: netlist.Schematic, spec: library.CellSpec) -> None:
    """One pMOS and one nMOS with a common gate and OUT, giving the function at switch level."""
    ups = [part for part in schematic.devices if part.is_p]
    downs = [part for part in schematic.devices if not part.is_p]
    if len(ups) != 1 or len(downs) != 1:
        raise LevelError(f"{where}: {len(ups)} pMOS and {len(downs)} nMOS, the basic GDI cell has one of each")
    up, down = ups[0], downs[0]
    if up.gate != down.gate or "OUT" not in (up.drain, up.source) or "OUT" not in (down.drain, down.source):
        raise LevelError(f"{where}: the pMOS and nMOS do not share their gate and OUT")
    if up.gate not in spec.inputs:
        raise LevelError(f"{where}: the gate is on {up.gate}, which is no input")

    # follow the device that conducts back to its far side at each vector
    for vector in vectors(spec.inputs):
        levels_of = {**vector, "VPWR": True, "VGND": False}
        on = down if levels_of[up.gate] else up
        far = on.source if on.drain == "OUT" else on.drain
        expected = library.evaluate(spec.functions["OUT"], vector)
        if levels_of.get(far) is not expected:
            raise LevelError(f"{where}: at {' '.join(f'{pin}={int(value)}' for pin, value in vector.items())} "
                             f"OUT takes {far}, but {spec.functions['OUT']} is {int(expected)}")


def read_study(path: Path = STUDY_FILE, table_rules: rules.Rules | None = None) -> dict[str, netlist.Schematic]:
    """Every function's subcircuit, flattened by the netlist reader and checked against its function."""
    path = Path(path)
    if table_rules is None:
        table_rules = rules.load(STUDY_RULES)
    shape = template.derive(table_rules)
    functions = {}
    for function in FUNCTIONS:
        spec = study_spec(function)
        try:
            schematic = netlist.read(path, spec, table_rules, shape.wn_max, shape.wp_max, search=[path.parent],
                                     wn_lvt_max=shape.wn_lvt_max)
        except netlist.NetlistError as error:
            failed = _failed_function(path, function, error)
            raise LevelError(f"study of {path.name}: {failed} ({study_spec(failed).name}): {error}") from None
        _check_gdi(f"study of {path.name}: {function} ({spec.name})", schematic, spec)
        functions[function] = schematic
    return functions


def add_study(deck: Deck, functions: dict[str, netlist.Schematic], models=PASS_MODELS):
    """The basic GDI cell in each function of Table 1, at every input vector, loaded by the
    study's restoring inverter and 1 GOhm to the rail opposite its intended level. The nMOS of
    each function takes the pass model."""
    restore = study_inverter()
    deck.switching_point("study", restore, "study")
    for function, schematic in functions.items():
        spec = study_spec(function)
        for model in models:
            for vector in vectors(spec.inputs):
                tag = f"g_{function}_{model}_{vector_name(vector)}"
                out = f"{tag}_out"
                pins = {pin: "vdd" if value else "0" for pin, value in vector.items()}
                nets = _cell_nets(tag, {**pins, "OUT": out})
                for part in schematic.devices:
                    deck.device(part, tag, nets, None if part.is_p else model)

                # the load pulls against the level that the cell should bring
                high = library.evaluate(spec.functions["OUT"], vector)
                deck.lines.append(f"R{tag} {out} {'0' if high else 'vdd'} {LOAD}")
                deck.inverter(restore, f"{tag}_r", out, f"{tag}_rout")
                deck.op.append((f"study/{function}.{model}.{vector_name(vector)}", f"v({out})"))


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


def switching(values: dict[str, float], point: Point, key: str) -> float:
    """A switching point, which its readback must confirm."""
    level = values[f"{point.temp} {key}.switching"]
    readback = values[f"{point.temp} {key}.readback"]
    if abs(readback - level) > AGREE_V:
        raise LevelError(f"{key} at {point.name}: the inverter gives {readback:.4f} V when driven at "
                         f"its switching point {level:.4f} V")
    return level


def rows(values: dict[str, float], spec, found, points: list[Point], models=PASS_MODELS) -> list[Row]:
    result = []
    name = spec.name
    drawn = {part.name: part.model for stage in found for part in stage.passes}
    order = sequence(spec.inputs)
    for point in points:
        prefix = f"{point.temp} {name}/"
        for index, stage in enumerate(found):
            level = switching(values, point, f"{name}/{index}")
            for model in models:
                _, degraded = worst_low({part.name: values[f"{prefix}degraded.{model}.{index}.{part.name}"]
                                         for part in stage.passes})
                pulls = {key.split(".")[-1]: value for key, value in values.items()
                         if key.startswith(f"{prefix}pull.{model}.{index}.")}
                _, pull = worst_high(pulls)
                outputs, expected = {}, {}
                for output in spec.outputs:
                    for slot, vector in enumerate(order):
                        vname = vector_name(vector)
                        measured = values[f"{prefix}output.{model}.{output}.{slot}.{vname}"]
                        high = library.evaluate(spec.functions[output], vector)
                        key = (output, vname)
                        if key in outputs:
                            measured = min(measured, outputs[key]) if high else max(measured, outputs[key])
                        outputs[key], expected[key] = measured, high
                result.append(Row(point, model, all(drawn[part.name] == model for part in stage.passes),
                                  stage.node, degraded, level, pull, outputs, expected))
    return result


def study_rows(values: dict[str, float], points: list[Point], models=PASS_MODELS) -> list[StudyRow]:
    result = []
    for point in points:
        level = switching(values, point, "study")
        for function, expression in FUNCTIONS.items():
            inputs = study_spec(function).inputs
            for model in models:
                highs, lows = {}, {}
                for vector in vectors(inputs):
                    measured = values[f"{point.temp} study/{function}.{model}.{vector_name(vector)}"]
                    (highs if library.evaluate(expression, vector) else lows)[vector_name(vector)] = measured
                _, high = worst_low(highs)
                _, low = worst_high(lows)
                result.append(StudyRow(point, function, model, high, low, level))
    return result


def split(deck: str) -> tuple[list[str], list[str]]:
    """A deck's circuit lines and the commands of its control block."""
    lines = [line for line in deck.splitlines() if line.strip().lower() != ".end"]
    try:
        start = next(at for at, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(at for at, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise LevelError("the deck has no .control block") from None
    return lines[:start], [line for line in lines[start + 1:end] if line.strip()]


def _run(task: tuple[Path, str, str]) -> str:
    """One deck in its own ngspice session; the output of its commands."""
    folder, label, deck = task
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    circuit, commands = split(deck)
    session = ngspice.Session(folder, label)
    try:
        session.load(circuit, "circuit")
        return "\n".join(line for command in commands for line in session.command(command, label))
    finally:
        session.save_log()


def run_deck(folder: Path, deck: str, label: str = "deck") -> str:
    """One deck in a fresh process."""
    try:
        (_, text), = ngspice.pool(_run, [(folder, label, deck)], jobs=1)
    except ngspice.SpiceError as error:
        raise LevelError(str(error)) from None
    return text


@dataclasses.dataclass
class Result:
    cells: dict[str, list[Row]]
    study: list[StudyRow]
    functions: dict[str, netlist.Schematic] = dataclasses.field(default_factory=dict)


def run(cells: list, points=POINTS, out: Path = ROOT / "build" / "levels", jobs: int | None = None,
        models=PASS_MODELS, study: bool = True, study_file: Path = STUDY_FILE,
        table_rules: rules.Rules | None = None) -> Result:
    """Run cells, each a (schematic, spec) pair, and the study of the basic GDI cell, with one
    ngspice process for each kit section and the temperatures inside it."""
    found = {spec.name: stages(schematic, spec) for schematic, spec in cells}
    functions = read_study(study_file, table_rules) if study else {}
    model_file = model_path()
    sections = model_sections(model_file)
    missing = sorted({point.section for point in points} - sections)
    if missing:
        raise LevelError(f"{model_file} has no section {', '.join(missing)}")

    # one deck per section
    by_section: dict[tuple[str, float], list[int]] = {}
    for point in points:
        by_section.setdefault((point.section, point.vdd), []).append(point.temp)
    tasks = {}
    for (section, vdd), temps in by_section.items():
        deck = Deck(section, vdd, model_file)
        for schematic, spec in cells:
            add_cell(deck, schematic, spec, found[spec.name], models)
        if study:
            add_study(deck, functions, models)
        folder = out / f"{section}_{vdd:.2f}"
        tasks[(section, vdd, "op")] = (folder / "op", *deck.render(temps))
        if deck.tran:
            tasks[(section, vdd, "tran")] = (folder / "tran", *deck.render_tran(temps))

    values_by_section: dict[tuple[str, float], dict[str, float]] = {}
    runs = [(folder, f"{key[0]} {key[1]:.2f} V {key[2]}", text) for key, (folder, text, _) in tasks.items()]
    keys_of = {folder: key for key, (folder, _, _) in tasks.items()}
    try:
        finished = ngspice.pool(_run, runs, jobs)
        for done, ((folder, _, _), text) in enumerate(finished, 1):
            key = keys_of[folder]
            try:
                values_by_section.setdefault(key[:2], {}).update(parse(text, tasks[key][2]))
            except LevelError as error:
                raise LevelError(f"{key[0]}: {error} (deck and log in {folder})") from None
            print(f"levels: {key[0]} at {key[1]:.2f} V, {'operating points' if key[2] == 'op' else 'transient'} "
                  f"done, {done} of {len(tasks)}", flush=True)
    except ngspice.SpiceError as error:
        raise LevelError(str(error)) from None

    result = Result({spec.name: [] for _, spec in cells}, [], functions)
    for point in points:
        values = values_by_section[(point.section, point.vdd)]
        for schematic, spec in cells:
            result.cells[spec.name] += rows(values, spec, found[spec.name], [point], models)
        if study:
            result.study += study_rows(values, [point], models)
    return result


def check(schematic, spec, points=POINTS, out: Path = ROOT / "build" / "levels", jobs: int | None = None,
          models=PASS_MODELS) -> list[Row]:
    """One cell alone, without the study."""
    return run([(schematic, spec)], points, out, jobs, models, study=False).cells[spec.name]


def failing(result: list[Row]) -> list[Row]:
    """Points of the drawn circuit that miss where the library is carried."""
    return [row for row in result if row.drawn and row.point.carried and not row.ok]


def _verdict(misses: list[str], point: Point) -> str:
    if not misses:
        return "pass"
    return ("MISS: " if point.carried else "miss, not carried: ") + ", ".join(misses)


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
        device = row.model + (" (drawn)" if row.drawn else "")
        body.append((row.point.name, device, row.stage, f"{row.degraded:.3f}", f"{row.switching:.3f}",
                     f"{row.margin_uv / 1000:.0f}", f"{row.pull:.3f}", _verdict(misses, row.point)))
    lines += aligned(header, body)

    # worst drawn point
    drawn = [row for row in result if row.drawn and row.point.carried]
    if drawn:
        low = worst(drawn)
        lines += ["", f"Worst margin of the drawn circuit where carried: {low.margin_uv / 1000:.0f} mV at "
                      f"{low.point.name} (node {low.stage})"]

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
    lines += aligned(header, body)
    return "\n".join(lines) + "\n"


def study_widths(functions: dict[str, netlist.Schematic], p_side: bool) -> str:
    widths = sorted({part.w for schematic in functions.values() for part in schematic.devices
                     if part.is_p == p_side})
    return " or ".join(f"{width / 1000:g}" for width in widths)


def study_table(result: list[StudyRow], functions: dict[str, netlist.Schematic]) -> str:
    wn, wp = STUDY_RESTORE
    lines = [f"Level study of the basic GDI cell (Wp {study_widths(functions, True)} um, "
             f"Wn {study_widths(functions, False)} um), "
             f"restored by an inverter of Wn {wn / 1000:g} um and Wp {wp / 1000:g} um",
             "The kit's section fs is slow nMOS and fast pMOS, sf fast nMOS and slow pMOS.", ""]
    header = ("point", "function", "pass nMOS", "high V", "low V", "switching V", "margin high mV",
              "margin low mV", "best mV", "verdict")
    body = []
    for row in result:
        misses = []
        if row.margin_high_uv < MARGIN_MIN_UV:
            misses.append("high")
        if row.margin_low_uv < MARGIN_MIN_UV:
            misses.append("low")
        if row.best_uv < MARGIN_MIN_UV:
            misses.append("no inverter")
        body.append((row.point.name, row.function, row.model, f"{row.high:.3f}", f"{row.low:.3f}",
                     f"{row.switching:.3f}", f"{row.margin_high_uv / 1000:.0f}", f"{row.margin_low_uv / 1000:.0f}",
                     f"{row.best_uv / 1000:.0f}", "pass" if not misses else "MISS: " + ", ".join(misses)))
    lines += aligned(header, body)

    # worst point of each function and device
    lines += ["", "Worst point of each function", ""]
    body = []
    for function in FUNCTIONS:
        for model in PASS_MODELS:
            picked = [row for row in result if row.function == function and row.model == model]
            if not picked:
                continue
            low = worst(picked)
            body.append((function, model, low.point.name, f"{low.margin_uv / 1000:.0f}", f"{low.best_uv / 1000:.0f}",
                         f"{sum(not row.ok for row in picked)} of {len(picked)}"))
    lines += aligned(("function", "pass nMOS", "worst point", "margin mV", "best mV", "points missed"), body)
    return "\n".join(lines) + "\n"


def study_records(result: list[StudyRow]) -> list[dict]:
    """The study's rows with their levels in full, for study.json."""
    return [{"section": row.point.section, "temp": row.point.temp, "vdd": row.point.vdd, "function": row.function,
             "model": row.model, "high": row.high, "low": row.low, "switching": row.switching}
            for row in result]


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

    # read every cell, then run them together
    out = ROOT / arguments.out
    try:
        cells = []
        for name in names:
            if name not in specs:
                raise LevelError(f"{name}: not in {arguments.library}")
            spec = specs[name]
            cells.append((netlist.read(folder / f"{name}.spice", spec, table_rules, shape.wn_max, shape.wp_max,
                                       search=[folder, ROOT / "cells"], wn_lvt_max=shape.wn_lvt_max), spec))
        result = run(cells, out=out, jobs=arguments.jobs, table_rules=table_rules)
    except (LevelError, netlist.NetlistError, library.LibraryError) as error:
        print(f"levels: FAILED: {error}", file=sys.stderr)
        return 1

    # study of the basic cell, with its levels in full for later comparison
    text = study_table(result.study, result.functions)
    (out / "study.txt").write_text(text)
    (out / "study.json").write_text(json.dumps(study_records(result.study), indent=1) + "\n")
    print(text)

    failed = False
    for _, spec in cells:
        text = table(spec, result.cells[spec.name])
        (out / f"{spec.name}.txt").write_text(text)
        print(text)
        misses = failing(result.cells[spec.name])
        if misses:
            print(f"levels: {spec.name}: {len(misses)} carried point(s) of the drawn circuit miss", file=sys.stderr)
            failed = True
        else:
            print(f"levels: {spec.name}: every carried point of the drawn circuit passes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
