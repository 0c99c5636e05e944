"""Swing deck check: the deck read back against the library and the specification's rows."""

from __future__ import annotations

import dataclasses
import re

from .. import library
from .swing_deck import BENCH, SCALE, SwingError, check_vectors, expected

SOURCE = re.compile(r"^(v\S+)\s+(\S+)\s+0\s+pwl\s*\((.*)\)\s*$", re.IGNORECASE)
INSTANCE = re.compile(r"^(x\S+)\s+(.*\S)\s*$", re.IGNORECASE)
FIND = re.compile(r"^\.meas\s+tran\s+(\S+)\s+find\s+([vi])\((\S+)\)\s+at=(\S+)\s*$", re.IGNORECASE)
SUPPLY = re.compile(r"^(v\S+)\s+(\S+)\s+0\s+\{vdd\}\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.meas\s+tran\s+(\S+)\s+param='(.*)'\s*$", re.IGNORECASE)
NAME = re.compile(r"(?<![0-9.])[A-Za-z_][A-Za-z0-9_]*")  # not the exponent of a number
FUNCTIONS = {"min", "max"}


# reading a deck back

@dataclasses.dataclass
class DeckCell:
    name: str
    applied: list[dict[str, bool]]
    printed: set[str]
    highs: set[str] = dataclasses.field(default_factory=set)  # levels read where an output must be 1
    lows: set[str] = dataclasses.field(default_factory=set)
    terms: dict[str, set[str]] = dataclasses.field(default_factory=dict)  # names in each param figure
    currents: dict[str, dict[str, bool]] = dataclasses.field(default_factory=dict)  # VPWR reads and their vectors
    wells: dict[str, dict[str, bool]] = dataclasses.field(default_factory=dict)  # VPB reads and their vectors
    copies: dict[str, str] = dataclasses.field(default_factory=dict)  # instance behind each current read
    expressions: dict[str, str] = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class DeckCheck:
    cells: list[str]
    unnamed: list[str]  # driven by the deck, but no row names them
    rowless: list[str]  # named by rows, but not driven by the deck


def _time(token: str) -> float:
    """Time in ns from a SPICE number."""
    match = re.fullmatch(r"([-+0-9.eE]+)(n|p|u)?s?", token.strip(), re.IGNORECASE)
    if not match:
        raise SwingError(f"time {token!r} cannot be read")
    scale = {"n": 1.0, "p": 1e-3, "u": 1e3, None: 1e9}[match.group(2).lower() if match.group(2) else None]
    return float(match.group(1)) * scale


def _level(token: str) -> float | None:
    """1.0 for the supply, 0.0 for ground, None for anything else."""
    if token == "{vdd}":
        return 1.0
    try:
        return 0.0 if float(token) == 0 else None
    except ValueError:
        return None


def _value_at(points: list[tuple[float, float]], at: float, where: str) -> bool:
    value = points[0][1]
    for (start, first), (end, second) in zip(points, points[1:]):
        if start <= at <= end:
            value = first if end == start else first + (second - first) * (at - start) / (end - start)
            break
        if at > end:
            value = second
    if value not in (0.0, 1.0):
        raise SwingError(f"{where}: read during an input edge")
    return value == 1.0


def read_deck(text: str, specs: dict[str, library.CellSpec]) -> dict[str, DeckCell]:
    """The cells that a swing deck drives, with the vector behind each level and current that it reads."""
    sources: dict[str, list[tuple[float, float]]] = {}
    supplies: dict[str, str] = {}  # source: its net
    instances: dict[str, tuple[str, list[str]]] = {}
    finds: list[tuple[str, str, str, float, int]] = []
    printed: set[str] = set()
    terms: dict[str, set[str]] = {}
    expressions: dict[str, str] = {}
    for number, line in enumerate(text.splitlines(), 1):
        where = f"line {number}"
        line = line.strip()
        if match := SOURCE.match(line):
            tokens = match.group(3).split()
            if len(tokens) % 2:
                raise SwingError(f"{where}: pwl with an odd count of values")
            points = []
            for time_token, level_token in zip(tokens[::2], tokens[1::2]):
                level = _level(level_token)
                if level is None:
                    raise SwingError(f"{where}: input level {level_token!r} is neither 0 nor {{vdd}}")
                points.append((_time(time_token), level))
            sources[match.group(2).lower()] = points
        elif match := SUPPLY.match(line):
            supplies[match.group(1).lower()] = match.group(2).lower()
        elif match := INSTANCE.match(line):
            *nets, cell = match.group(2).split()
            instances[match.group(1).lower()] = (cell.lower(), [net.lower() for net in nets])
        elif match := FIND.match(line):
            name, kind, probe, at = match.groups()
            printed.add(name.lower())
            finds.append((name.lower(), kind.lower(), probe.lower(), _time(at), number))
        elif match := PARAM.match(line):
            printed.add(match.group(1).lower())
            terms[match.group(1).lower()] = {name.lower() for name in NAME.findall(match.group(2))} - FUNCTIONS
            expressions[match.group(1).lower()] = match.group(2).lower()
        elif line.lower().startswith(".meas"):
            raise SwingError(f"{where}: measure of a form that this reader does not know: {line}")

    # the instance behind each output net and each VPWR net
    outputs: dict[str, tuple[str, str]] = {}
    powered: dict[str, str] = {}
    wells: dict[str, str] = {}
    for instance, (cell, nets) in instances.items():
        spec = specs.get(cell)
        if spec is None:
            raise SwingError(f"instance {instance} is of {cell}, which is not in the library")
        if len(nets) != len(spec.port_names):
            raise SwingError(f"instance {instance} has {len(nets)} nets, but {cell} has {len(spec.port_names)} ports")
        ports = dict(zip(spec.port_names, nets))
        for pin in spec.outputs:
            outputs.setdefault(ports[pin], (instance, pin))
        for port, owners in (("VPWR", powered), ("VPB", wells)):
            if ports.get(port, "vdd") != "vdd":
                if ports[port] in owners:
                    raise SwingError(f"{instance} and {owners[ports[port]]} share the {port} net {ports[port]}")
                owners[ports[port]] = instance

    # rebuild each vector from the inputs at the time of reading
    found: dict[str, DeckCell] = {}
    for measure, kind, probe, at, number in finds:
        if kind == "v":
            if probe not in outputs:
                continue
            instance, pin = outputs[probe]
        else:
            net = supplies.get(probe)
            if net not in powered and net not in wells:
                raise SwingError(f"line {number}: {probe} is not the VPWR or VPB source of one cell")
            instance, pin = powered.get(net) or wells[net], "VPWR" if net in powered else "VPB"
        cell, nets = instances[instance]
        spec = specs[cell]
        ports = dict(zip(spec.port_names, nets))
        vector = {name: _input_at(ports[name], sources, at, f"line {number}, {instance} input {name}")
                  for name in spec.inputs}
        entry = found.setdefault(cell, DeckCell(cell, [], set()))
        if pin in ("VPWR", "VPB"):
            (entry.currents if pin == "VPWR" else entry.wells)[measure] = vector
            entry.copies[measure] = instance
            continue
        if vector not in entry.applied:
            entry.applied.append(vector)
        (entry.highs if expected(spec, vector)[pin] else entry.lows).add(measure)
    for entry in found.values():
        entry.printed = {name for name in printed if name.startswith(entry.name + "_")}
        entry.terms = {name: names for name, names in terms.items() if name.startswith(entry.name + "_")}
        entry.expressions = {name: text for name, text in expressions.items() if name.startswith(entry.name + "_")}
    return found


def _input_at(net: str, sources: dict[str, list[tuple[float, float]]], at: float, where: str) -> bool:
    if net == "vdd":
        return True
    if net == "0":
        return False
    if net not in sources:
        raise SwingError(f"{where}: net {net} is neither a rail nor driven by a pwl source")
    return _value_at(sources[net], at, where)


def row_figures(limits: dict) -> set[str]:
    """Names that the specification's rows read from the swing bench."""
    names = set()
    for row in limits.get("spec", []):
        bench, _, name = str(row.get("figure", "")).partition(".")
        if bench == BENCH:
            names.add(name.lower())
    return names


def check_deck(text: str, specs: dict[str, library.CellSpec], limits: dict, drawn: list[str]) -> DeckCheck:
    """Refuse a deck that misses a vector or a drawn cell, or prints other names than the rows read."""
    cells = read_deck(text, specs)
    for name in drawn:
        if name not in cells:
            raise SwingError(f"{name} has a layout, but the deck reads no level of it")
    rows = row_figures(limits)
    unnamed = []
    for name, cell in sorted(cells.items()):
        check_vectors(specs[name], cell.applied)
        figures = {f"{name}_high_pct", f"{name}_low_pct"}
        if not figures & rows:
            unnamed.append(name)
            continue
        for figure in sorted(figures & rows):
            if figure not in cell.printed:
                raise SwingError(f"a row reads {figure}, which the deck does not print")

            # the figure must take every level of its kind, and no other
            wanted = cell.highs if figure.endswith("_high_pct") else cell.lows
            taken = cell.terms.get(figure, set()) - {"vdd"}
            if taken != wanted:
                left, stray = sorted(wanted - taken), sorted(taken - wanted)
                raise SwingError(f"{figure} leaves out {', '.join(left) or 'nothing'} "
                                 f"and takes {', '.join(stray) or 'nothing else'}")

        # the static current must be read at every vector and all reads taken
        check_vectors(specs[name], list(cell.currents.values()))
        figure = f"{name}_ivpwr_pa"
        if figure not in cell.printed:
            raise SwingError(f"the deck does not print {figure}")
        _scaled(figure, cell.expressions.get(figure, ""))
        if cell.terms.get(figure, set()) != set(cell.currents):
            raise SwingError(f"{figure} does not take exactly the VPWR currents of {name}")

        # VPWR and VPB must be summed copy by copy, over every copy
        figure = f"{name}_isupply_pa"
        if figure not in cell.printed:
            raise SwingError(f"the deck does not print {figure}")
        _scaled(figure, cell.expressions.get(figure, ""))
        pairs = re.findall(r"(\w+)\s*\+\s*(\w+)", cell.expressions.get(figure, ""))
        matched = [(vpwr, vpb) for vpwr, vpb in pairs
                   if vpwr in cell.currents and vpb in cell.wells and cell.copies[vpwr] == cell.copies[vpb]]
        if (len(matched) != len(pairs) or {vpwr for vpwr, _ in pairs} != set(cell.currents)
                or {vpb for _, vpb in pairs} != set(cell.wells) or cell.terms[figure] != set(cell.currents) | set(cell.wells)):
            raise SwingError(f"{figure} does not sum the VPWR and VPB currents of each copy of {name}")
        for figure in sorted(figures - rows):
            if figure in cell.printed:
                raise SwingError(f"the deck prints {figure}, which no row reads")
    rowless = sorted({name.rsplit("_", 2)[0] for name in rows} - set(cells))
    return DeckCheck(sorted(cells), unnamed, rowless)


def _scaled(figure: str, expression: str) -> None:
    """Refuse a current figure unless the scale takes the whole of one operand."""
    text = expression.replace(" ", "")
    operand = text.removeprefix(SCALE)
    if operand == text:
        raise SwingError(f"{figure} does not start with {SCALE}")
    opening = re.match(r"\w*\(", operand)
    if re.fullmatch(r"\w+", operand) or (opening and _closing(operand, opening.end() - 1) == len(operand) - 1):
        return
    raise SwingError(f"{figure} scales only part of {expression}")


def _closing(text: str, start: int) -> int:
    """Index of the parenthesis that closes the one at start, or -1."""
    depth = 0
    for index in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[index], 0)
        if depth == 0:
            return index
    return -1
