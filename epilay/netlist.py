"""Netlist reader."""

from __future__ import annotations

import dataclasses
import re
from decimal import Decimal
from pathlib import Path
from typing import NoReturn

from epilay.library import CellSpec
from epilay.rules import Rules

MODELS = {
    "sky130_fd_pr__nfet_01v8": "nfet_01v8",
    "sky130_fd_pr__pfet_01v8": "pfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt": "nfet_01v8_lvt",
}
KIT_MODEL_PREFIX = "sky130_fd_pr__"

# SPICE scale suffixes as powers of ten
SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?")
REFERENCE = re.compile(r"\{([a-z_][a-z0-9_]*)\}|'([a-z_][a-z0-9_]*)'|([a-z_][a-z0-9_]*)")

# instance parameters that multiply a device
MULTIPLIERS = ("m", "mult", "nf")


class NetlistError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w: int
    l: int
    where: str

    @property
    def is_p(self) -> bool:
        return self.model == "pfet_01v8"

    @property
    def is_lvt(self) -> bool:
        return self.model == "nfet_01v8_lvt"


@dataclasses.dataclass
class Schematic:
    name: str
    ports: list[str]
    devices: list[Device]
    path: Path


@dataclasses.dataclass
class _Card:
    path: Path
    line: int
    text: str

    @property
    def where(self) -> str:
        return f"{self.path}:{self.line}"

    @property
    def tokens(self) -> list[str]:
        return re.sub(r"\s*=\s*", "=", self.text).split()


@dataclasses.dataclass
class _Instance:
    name: str
    nodes: list[str]
    model: str
    params: dict[str, str]
    where: str


@dataclasses.dataclass
class _Subckt:
    name: str
    ports: list[str]
    instances: list[_Instance]
    where: str
    params: dict[str, Decimal] = dataclasses.field(default_factory=dict)


def _fail(where: str, message: str) -> NoReturn:
    raise NetlistError(f"{where}: {message}")


def _um(nm: int) -> str:
    return f"{nm / 1000:g}"


def diffusion_inputs(schematic: Schematic, spec: CellSpec) -> list[str]:
    """Input pins that reach the drain or source of a device, in library order."""
    reached = {device.drain for device in schematic.devices} | {device.source for device in schematic.devices}
    return [pin for pin in spec.inputs if pin in reached]


def read(path: str | Path, spec: CellSpec, rules: Rules, wn_max: int, wp_max: int,
         search: list[Path] = (), wn_lvt_max: int | None = None) -> Schematic:
    path = Path(path)
    reader = _Reader(spec, rules, wn_max, wp_max, search, wn_max if wn_lvt_max is None else wn_lvt_max)
    reader.load(path, f"{path}:1")

    # find the cell and check its ports
    top = reader.subckts.get(spec.name.lower())
    if top is None:
        _fail(f"{path}:1", f"no .subckt {spec.name} in this file")
    if top.ports != list(spec.port_names):
        _fail(top.where, f".subckt {top.name} has ports {' '.join(top.ports)}, "
                         f"library.yaml gives {' '.join(spec.port_names)}")

    # flatten the hierarchy
    reader.flatten(top, "", {port.lower(): port for port in top.ports}, {top.name.lower()})
    devices = reader.devices

    # check gates and pass devices
    reached = {device.drain for device in devices} | {device.source for device in devices}
    for device in devices:
        if device.gate not in top.ports and device.gate not in reached:
            _fail(device.where, f"{device.name}: gate net {device.gate} floats "
                                f"(no port, and no drain or source reaches it)")
    names = {device.name for device in devices}
    absent = [name for name in spec.passes if name not in names]
    if absent:
        _fail(top.where, f"library.yaml lists pass devices that {spec.name} does not hold: {', '.join(absent)}")
    return Schematic(spec.name, list(top.ports), devices, path)


class _Reader:
    def __init__(self, spec: CellSpec, rules: Rules, wn_max: int, wp_max: int, search, wn_lvt_max: int):
        self.spec = spec
        self.grid = rules.nm("grid")
        self.w_min = rules.nm("gate_width_min")
        self.length = rules.nm("poly_width")
        self.rows = {"nfet_01v8": wn_max, "pfet_01v8": wp_max, "nfet_01v8_lvt": wn_lvt_max}
        self.search = [Path(folder) for folder in search]
        self.subckts: dict[str, _Subckt] = {}
        self.files: set[Path] = set()
        self.devices: list[Device] = []

    def load(self, path: Path, where: str, stack: tuple[Path, ...] = ()) -> None:
        resolved = path.resolve()
        if resolved in stack:
            _fail(where, f"{path} includes itself")
        if resolved in self.files:
            return
        self.files.add(resolved)
        try:
            text = path.read_text()
        except FileNotFoundError:
            _fail(where, f"no such file {path}")
        except (OSError, UnicodeDecodeError) as error:
            _fail(where, f"cannot read {path}: {error}")

        # join continuation lines
        cards: list[_Card] = []
        for number, raw in enumerate(text.splitlines(), 1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+"):
                if not cards:
                    _fail(f"{path}:{number}", "continuation line with nothing to continue")
                cards[-1].text += " " + line[1:]
                continue
            cards.append(_Card(path, number, line))

        # read statements
        current = None
        for card in cards:
            tokens = card.tokens
            head = tokens[0].lower()
            if head == ".subckt":
                if current:
                    _fail(card.where, f".subckt inside .subckt {current.name}, which has no .ends")
                current = self._header(card, tokens)
            elif head == ".ends":
                if current is None:
                    _fail(card.where, ".ends without .subckt")
                if len(tokens) > 2 or (len(tokens) == 2 and tokens[1].lower() != current.name.lower()):
                    _fail(card.where, f".ends does not match .subckt {current.name}")
                self._define(current)
                current = None
            elif head in (".include", ".inc"):
                if current:
                    _fail(card.where, f".include inside .subckt {current.name}")
                target = card.text.split(None, 1)[1].strip().strip("\"'") if len(tokens) > 1 else ""
                if not target:
                    _fail(card.where, ".include names no file")
                self.load(path.parent / target, card.where, stack + (resolved,))
            elif head == ".end":
                break
            elif head.startswith("."):
                _fail(card.where, f"statement {tokens[0]} is not supported")
            elif current is None:
                _fail(card.where, f"{tokens[0]} stands outside any .subckt")
            else:
                current.instances.append(self._element(card, tokens))
        if current:
            _fail(current.where, f".subckt {current.name} has no .ends")

    def _header(self, card: _Card, tokens: list[str]) -> _Subckt:
        if len(tokens) < 2:
            _fail(card.where, ".subckt without a name")
        name, rest = tokens[1], tokens[2:]

        # split ports from default parameters
        ports, params = [], {}
        for token in rest:
            if token.lower() == "params:" and not params:
                continue
            if "=" not in token:
                if params:
                    _fail(card.where, f".subckt {name}: port {token} after the parameters")
                ports.append(token)
                continue
            key, _, value = token.partition("=")
            key = key.lower()
            if not key or not value or "=" in value:
                _fail(card.where, f".subckt {name}: garbled parameter {token}")
            if key in params:
                _fail(card.where, f".subckt {name}: parameter {key} given twice")
            params[key] = self._number(card.where, name, key, value)
        lowered = [port.lower() for port in ports]
        doubled = sorted({port for port in ports if lowered.count(port.lower()) > 1})
        if doubled:
            _fail(card.where, f".subckt {name} lists ports twice: {' '.join(doubled)}")
        return _Subckt(name, ports, [], card.where, params)

    def _define(self, subckt: _Subckt) -> None:
        key = subckt.name.lower()
        if key in self.subckts:
            _fail(subckt.where, f".subckt {subckt.name} is also defined at {self.subckts[key].where}")
        self.subckts[key] = subckt

    def _element(self, card: _Card, tokens: list[str]) -> _Instance:
        name = tokens[0]
        letter = name[0].upper()
        if letter == "M":
            _fail(card.where, f"{name} is a MOSFET card, but devices must be X instances "
                              f"of {', '.join(MODELS)}")
        if letter != "X":
            _fail(card.where, f"element {name}: letter {name[0]} is not read, only X instances are")

        # split nodes, model and parameters
        positional = []
        params: dict[str, str] = {}
        for token in tokens[1:]:
            if "=" in token:
                key, _, value = token.partition("=")
                if not key or not value or "=" in value:
                    _fail(card.where, f"{name}: garbled parameter {token}")
                key = key.lower()
                if key in params:
                    _fail(card.where, f"{name}: parameter {key} given twice")
                params[key] = value
            elif params:
                _fail(card.where, f"{name}: stray text {token} after the parameters")
            else:
                positional.append(token)
        if len(positional) < 2:
            _fail(card.where, f"{name}: too few nodes, or no model")
        nodes, model = positional[:-1], positional[-1]
        if model.lower() in MODELS and len(nodes) != 4:
            _fail(card.where, f"{name}: {model} takes 4 nodes (drain gate source body), found {len(nodes)}")
        return _Instance(name, nodes, model, params, card.where)

    @staticmethod
    def _number(where: str, name: str, key: str, text: str) -> Decimal:
        match = NUMBER.fullmatch(text.lower())
        if not match:
            _fail(where, f"{name}: {key}={text} is not a number")
        return Decimal(match.group(1)).scaleb(SUFFIXES.get(match.group(2) or "", 0))

    def flatten(self, subckt: _Subckt, prefix: str, ports: dict[str, str], stack: set[str],
                scope: dict[str, Decimal] | None = None) -> None:
        local: dict[str, str] = {}
        scope = dict(subckt.params) if scope is None else scope

        def net(node: str) -> str:
            key = node.lower()
            if key in ports:
                return ports[key]
            return local.setdefault(key, prefix + node)

        seen = set()
        for instance in subckt.instances:
            if instance.name.lower() in seen:
                _fail(instance.where, f"{instance.name} appears twice in .subckt {subckt.name}")
            seen.add(instance.name.lower())
            nodes = [net(node) for node in instance.nodes]
            values = {key: self._value(instance, key, text, scope) for key, text in instance.params.items()}

            # add a kit device
            if instance.model.lower() in MODELS:
                self.devices.append(self._device(instance, prefix, nodes, values))
                continue

            # expand a subcircuit
            child = self._find(instance)
            if child.name.lower() in stack:
                _fail(instance.where, f"{instance.name}: {child.name} contains itself")
            if len(nodes) != len(child.ports):
                _fail(instance.where, f"{instance.name} connects {len(nodes)} nodes, "
                                      f"but {child.name} has {len(child.ports)} ports")
            unknown = sorted(set(values) - set(child.params))
            if unknown:
                _fail(instance.where, f"{instance.name}: {child.name} has no parameter {', '.join(unknown)}")
            mapping = {port.lower(): node for port, node in zip(child.ports, nodes)}
            self.flatten(child, f"{prefix}{instance.name}.", mapping, stack | {child.name.lower()},
                         {**child.params, **values})

    def _value(self, instance: _Instance, key: str, text: str, scope: dict[str, Decimal]) -> Decimal:
        """A number, or a bare reference to a parameter of the enclosing subcircuit."""
        lowered = text.lower()
        if NUMBER.fullmatch(lowered):
            return self._number(instance.where, instance.name, key, text)
        reference = REFERENCE.fullmatch(lowered)
        if reference is None:
            _fail(instance.where, f"{instance.name}: {key}={text} is not a number")
        name = next(group for group in reference.groups() if group)
        if name not in scope:
            _fail(instance.where, f"{instance.name}: {key}={text} names no parameter of the subcircuit")
        return scope[name]

    def _find(self, instance: _Instance) -> _Subckt:
        key = instance.model.lower()
        if key in self.subckts:
            return self.subckts[key]

        # look in the search folders
        for folder in self.search:
            for candidate in (folder / f"{instance.model}.spice", folder / f"{key}.spice"):
                if candidate.is_file():
                    self.load(candidate, instance.where)
                    if key not in self.subckts:
                        _fail(instance.where, f"{candidate} does not define .subckt {instance.model}")
                    return self.subckts[key]

        if key.startswith(KIT_MODEL_PREFIX):
            _fail(instance.where, f"{instance.name}: device model {instance.model} is not allowed, "
                                  f"only {', '.join(MODELS)}")
        _fail(instance.where, f"{instance.name}: unknown subcircuit {instance.model}")

    def _device(self, instance: _Instance, prefix: str, nodes: list[str], params: dict[str, Decimal]) -> Device:
        where = instance.where
        if len(instance.name) < 2:
            _fail(where, f"device {instance.name} needs a name after its X")
        name = prefix + instance.name[1:]
        model = MODELS[instance.model.lower()]
        is_p = model.startswith("pfet")

        # check parameters
        for key in MULTIPLIERS:
            if key in params and params[key] != 1:
                _fail(where, f"{name}: {key}={params[key]} is not supported, "
                             f"give the total W on one device")
        for key in ("w", "l"):
            if key not in params:
                _fail(where, f"{name}: no {key}")
        w = self._size(where, name, "W", params["w"])
        l = self._size(where, name, "L", params["l"])

        # check sizes
        if w < self.w_min:
            _fail(where, f"{name}: W = {_um(w)} um is below the minimum {_um(self.w_min)} um")
        if l < self.length:
            _fail(where, f"{name}: L = {_um(l)} um is below the minimum {_um(self.length)} um")
        if l > self.length:
            _fail(where, f"{name}: L = {_um(l)} um, but the template draws only L = {_um(self.length)} um")
        row = self.rows[model]
        if row < w < 2 * self.w_min:
            kind = "pMOS" if is_p else ("lvt nMOS" if model == "nfet_01v8_lvt" else "nMOS")
            _fail(where, f"{name}: W = {_um(w)} um cannot fold, it is wider than the "
                         f"{kind} row ({_um(row)} um) and narrower than two "
                         f"minimum fingers ({_um(2 * self.w_min)} um)")

        # check body and threshold
        drain, gate, source, body = nodes
        well = "VPB" if is_p else "VNB"
        if body != well:
            _fail(where, f"{name}: body on {body}, but the body of {'a pMOS' if is_p else 'an nMOS'} "
                         f"must be on {well}")
        if model == "nfet_01v8_lvt" and name not in self.spec.passes:
            _fail(where, f"{name} is nfet_01v8_lvt, which only pass devices may be, "
                         f"and library.yaml does not list it under pass for {self.spec.name}")
        return Device(name, model, drain, gate, source, body, w, l, where)

    def _size(self, where: str, name: str, key: str, value: Decimal) -> int:
        nm = value * 1000
        if nm != nm.to_integral_value() or int(nm) % self.grid:
            _fail(where, f"{name}: {key} = {value.normalize():f} um is off the {self.grid} nm grid")
        return int(nm)
