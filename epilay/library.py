"""Cell library table."""

from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import yaml

CLASSES = ("logic", "tap", "fill")
DIRECTIONS = ("input", "output", "inout")
USES = ("signal", "power", "ground")
KEYS = ("class", "ports", "functions", "drive", "kit", "pass")
OPTIONAL = ("max_fanout",)
KIT_PREFIX = "sky130_fd_sc_hd__"

# supply pins in library order, with their use
SUPPLIES = {"VGND": "ground", "VNB": "ground", "VPB": "power", "VPWR": "power"}

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!&|^()]))")


class LibraryError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Port:
    name: str
    direction: str
    use: str


@dataclasses.dataclass(frozen=True)
class CellSpec:
    name: str
    cls: str
    ports: tuple[Port, ...]
    functions: dict
    drive: int
    kit: str
    passes: tuple[str, ...]
    max_fanout: tuple[tuple[str, int], ...] = ()  # pass-diffusion inputs that each output may drive

    @property
    def port_names(self) -> tuple[str, ...]:
        return tuple(port.name for port in self.ports)

    @property
    def inputs(self) -> tuple[str, ...]:
        return tuple(port.name for port in self.ports if port.direction == "input")

    @property
    def outputs(self) -> tuple[str, ...]:
        return tuple(port.name for port in self.ports if port.direction == "output")


def load(path: str | Path) -> dict[str, CellSpec]:
    path = Path(path)
    try:
        raw = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise LibraryError(f"{path}: no such library file") from None
    except yaml.YAMLError as error:
        raise LibraryError(f"{path}: not readable as YAML: {error}") from None
    if not isinstance(raw, dict) or set(raw) != {"cells"} or not isinstance(raw["cells"], dict):
        raise LibraryError(f"{path}: the library must be a mapping with the single key 'cells'")

    cells = {}
    for name, entry in raw["cells"].items():
        if not isinstance(name, str) or not name:
            raise LibraryError(f"{path}: cell name {name!r} is not a string")
        cells[name] = _cell(path, name, entry)
    return cells


def _cell(path: Path, name: str, entry) -> CellSpec:
    where = f"{path}: {name}"
    if not isinstance(entry, dict):
        raise LibraryError(f"{where}: a cell entry must be a mapping")
    missing = [key for key in KEYS if key not in entry]
    if missing:
        raise LibraryError(f"{where}: missing keys: {', '.join(missing)}")
    unknown = sorted(str(key) for key in entry if key not in KEYS + OPTIONAL)
    if unknown:
        raise LibraryError(f"{where}: unknown keys: {', '.join(unknown)}")

    # scalar fields
    cls = entry["class"]
    if cls not in CLASSES:
        raise LibraryError(f"{where}: class {cls!r} is not one of {', '.join(CLASSES)}")
    drive = entry["drive"]
    if isinstance(drive, bool) or not isinstance(drive, int) or drive < 0:
        raise LibraryError(f"{where}: drive {drive!r} is not a whole number")
    kit = entry["kit"]
    if not isinstance(kit, str) or not kit.startswith(KIT_PREFIX) or kit == KIT_PREFIX:
        raise LibraryError(f"{where}: kit {kit!r} does not name a {KIT_PREFIX}* cell")

    ports = _ports(where, entry["ports"])
    spec = CellSpec(name, cls, ports, _functions(where, entry["functions"], ports), drive, kit,
                    _passes(where, entry["pass"]), _fanouts(where, entry.get("max_fanout", {}), ports))

    # class constraints
    if cls == "logic":
        if not spec.outputs:
            raise LibraryError(f"{where}: a logic cell needs at least one output")
        if drive < 1:
            raise LibraryError(f"{where}: a logic cell needs a drive of at least 1")
    elif spec.inputs or spec.outputs or spec.functions or spec.passes:
        raise LibraryError(f"{where}: a {cls} cell has supply ports only, no functions and no pass devices")
    return spec


def _ports(where: str, raw) -> tuple[Port, ...]:
    if not isinstance(raw, list) or not raw:
        raise LibraryError(f"{where}: ports must be a non-empty list")

    # read each port
    ports = []
    for item in raw:
        if not isinstance(item, dict) or set(item) != {"name", "direction", "use"}:
            raise LibraryError(f"{where}: port {item!r} must hold exactly name, direction and use")
        port = Port(item["name"], item["direction"], item["use"])
        if not isinstance(port.name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", port.name):
            raise LibraryError(f"{where}: port name {port.name!r} is not an identifier")
        if port.direction not in DIRECTIONS:
            raise LibraryError(f"{where}: port {port.name}: direction {port.direction!r} "
                               f"is not one of {', '.join(DIRECTIONS)}")
        if port.use not in USES:
            raise LibraryError(f"{where}: port {port.name}: use {port.use!r} is not one of {', '.join(USES)}")
        ports.append(port)

    # check names and supply pins
    names = [port.name for port in ports]
    doubled = sorted({name for name in names if names.count(name) > 1})
    if doubled:
        raise LibraryError(f"{where}: duplicate ports: {', '.join(doubled)}")
    for port in ports:
        if port.name in SUPPLIES:
            if port.direction != "inout" or port.use != SUPPLIES[port.name]:
                raise LibraryError(f"{where}: port {port.name} must be inout with use {SUPPLIES[port.name]}")
        elif port.direction == "inout" or port.use != "signal":
            raise LibraryError(f"{where}: port {port.name} must be a signal input or output")

    # check library order
    supplies = list(SUPPLIES)
    expected = ([name for name in names if _port(ports, name).direction == "input"]
                + [name for name in supplies if name in names]
                + [name for name in names if _port(ports, name).direction == "output"])
    if names != expected:
        raise LibraryError(f"{where}: ports {' '.join(names)} are not in library order "
                           f"(inputs, VGND VNB VPB VPWR, outputs): {' '.join(expected)}")
    return tuple(ports)


def _port(ports: list[Port], name: str) -> Port:
    return next(port for port in ports if port.name == name)


def _functions(where: str, raw, ports: tuple[Port, ...]) -> dict[str, str]:
    if not isinstance(raw, dict):
        raise LibraryError(f"{where}: functions must be a mapping of output to expression")
    outputs = [port.name for port in ports if port.direction == "output"]
    inputs = {port.name for port in ports if port.direction == "input"}

    functions = {}
    for pin, expression in raw.items():
        if pin not in outputs:
            raise LibraryError(f"{where}: function for {pin!r}, which is no output pin")
        if not isinstance(expression, str) or not expression.strip():
            raise LibraryError(f"{where}: function of {pin} must be a non-empty string")
        for name in _names(where, pin, expression):
            if name not in inputs:
                raise LibraryError(f"{where}: function of {pin} names {name}, which is no input pin")
        functions[pin] = expression
    absent = [pin for pin in outputs if pin not in functions]
    if absent:
        raise LibraryError(f"{where}: no function for outputs: {', '.join(absent)}")
    return functions


def _names(where: str, pin: str, expression: str) -> set[str]:
    # tokenize
    tokens = []
    position = 0
    text = expression.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LibraryError(f"{where}: function of {pin}: unexpected text at {text[position:]!r}")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()

    # parse: or/xor of and-terms of factors
    names = set()
    index = 0

    def operand():
        nonlocal index
        token = tokens[index] if index < len(tokens) else None
        if token == "!":
            index += 1
            operand()
        elif token == "(":
            index += 1
            chain()
            if index >= len(tokens) or tokens[index] != ")":
                raise LibraryError(f"{where}: function of {pin}: unbalanced parentheses in {expression!r}")
            index += 1
        elif token is not None and token not in ("&", "|", "^", ")"):
            if token not in ("0", "1"):
                names.add(token)
            index += 1
        else:
            raise LibraryError(f"{where}: function of {pin}: operand missing in {expression!r}")

    def chain():
        nonlocal index
        operand()
        operators = set()
        while index < len(tokens) and tokens[index] in ("&", "|", "^"):
            operators.add(tokens[index])
            index += 1
            operand()

        # Liberty readers differ from one another on ^ beside & or |
        if "^" in operators and len(operators) > 1:
            raise LibraryError(f"{where}: function of {pin}: ^ beside & or | needs parentheses in {expression!r}")

    chain()
    if index != len(tokens):
        raise LibraryError(f"{where}: function of {pin}: stray {tokens[index]!r} in {expression!r}")
    return names


def _fanouts(where: str, raw, ports: tuple[Port, ...]) -> tuple[tuple[str, int], ...]:
    if not isinstance(raw, dict):
        raise LibraryError(f"{where}: max_fanout must map output pins to counts")
    outputs = [port.name for port in ports if port.direction == "output"]
    for pin, count in raw.items():
        if pin not in outputs:
            raise LibraryError(f"{where}: max_fanout names {pin!r}, which is not an output")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LibraryError(f"{where}: max_fanout of {pin} is {count!r}, not a whole number of at least 1")
    return tuple((pin, raw[pin]) for pin in outputs if pin in raw)


def _passes(where: str, raw) -> tuple[str, ...]:
    if not isinstance(raw, list) or not all(isinstance(name, str) and name for name in raw):
        raise LibraryError(f"{where}: pass must be a list of device names")
    doubled = sorted({name for name in raw if raw.count(name) > 1})
    if doubled:
        raise LibraryError(f"{where}: pass devices listed twice: {', '.join(doubled)}")
    return tuple(raw)


def evaluate(expression: str, values: dict[str, bool]) -> bool:
    """Value of a function string, with ! before &, & before ^ and ^ before |."""
    tokens = [match.group(1) or match.group(2) or match.group(3)
              for match in TOKEN.finditer(expression) if match.group(0).strip()]
    index = 0

    def take(*accepted):
        nonlocal index
        if index < len(tokens) and tokens[index] in accepted:
            index += 1
            return True
        return False

    def factor():
        nonlocal index
        if take("!"):
            return not factor()
        if take("("):
            value = either()
            if not take(")"):
                raise LibraryError(f"unbalanced parentheses in {expression!r}")
            return value
        if index >= len(tokens):
            raise LibraryError(f"operand missing in {expression!r}")
        token = tokens[index]
        index += 1
        if token in ("0", "1"):
            return token == "1"
        if token not in values:
            raise LibraryError(f"{expression!r} names {token}, which has no value")
        return bool(values[token])

    def both():
        value = factor()
        while take("&"):
            value = factor() and value
        return value

    def differ():
        value = both()
        while take("^"):
            value = both() != value
        return value

    def either():
        value = differ()
        while take("|"):
            value = differ() or value
        return value

    result = either()
    if index != len(tokens):
        raise LibraryError(f"stray {tokens[index]!r} in {expression!r}")
    return result
