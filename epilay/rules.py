"""Rule table."""

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import yaml

# every rule the generator reads
REQUIRED = (
    "grid",
    "poly_width", "poly_space", "poly_diff_space", "diff_past_gate", "poly_past_diff",
    "diff_width", "gate_width_min", "diff_space",
    "nwell_pdiff_enclosure", "nwell_ndiff_space", "nwell_ntap_enclosure", "nwell_ptap_space", "tap_area_min",
    "nwell_width", "nwell_space", "implant_width", "implant_space", "implant_diff_enclosure",
    "lvtn_width", "lvtn_space", "lvtn_gate_space", "lvtn_gate_space_sd", "lvtn_gate_enclosure",
    "licon_size", "licon_space", "licon_npc_space", "licon_diff_enclosure", "licon_diff_enclosure_one",
    "licon_tap_enclosure_one", "licon_poly_enclosure", "licon_poly_enclosure_one", "licon_gate_space",
    "polycon_diff_space", "polycon_pdiff_space", "polycon_psdm_space", "npc_width", "npc_space", "npc_polycon_enclosure",
    "li_width", "li_space", "li_licon_enclosure_one", "li_area_min",
    "mcon_size", "mcon_space", "li_mcon_enclosure",
    "m1_width", "m1_space", "m1_mcon_enclosure", "m1_mcon_enclosure_one", "m1_area_min",
)

# areas are in um2 and sit on a finer grid
AREAS = {"tap_area_min", "li_area_min", "m1_area_min"}


class RuleError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Rule:
    key: str
    rule: str
    value: float


class Rules:
    def __init__(self, table: dict[str, Rule], path: Path):
        self.table = table
        self.path = path

    def __getitem__(self, key: str) -> Rule:
        return self.table[key]

    def um(self, key: str) -> float:
        return self.table[key].value

    def nm(self, key: str) -> int:
        return round(self.table[key].value * 1000)

    def nm2(self, key: str) -> int:
        return round(self.table[key].value * 1e6)


def load(path: str | Path) -> Rules:
    path = Path(path)
    try:
        raw = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise RuleError(f"{path}: no such rule table") from None
    except yaml.YAMLError as error:
        raise RuleError(f"{path}: not readable as YAML: {error}") from None
    if not isinstance(raw, dict):
        raise RuleError(f"{path}: the rule table must be a mapping of rule keys")

    # read every entry
    table = {}
    for key, entry in raw.items():
        if not isinstance(entry, dict) or set(entry) - {"rule", "value"}:
            raise RuleError(f"{path}: {key}: an entry holds exactly 'rule' and 'value'")
        name = entry.get("rule")
        if not isinstance(name, str) or not name.strip():
            raise RuleError(f"{path}: {key}: no kit rule name")
        value = entry.get("value")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RuleError(f"{path}: {key} ({name}): value {value!r} is not a number")
        if value < 0:
            raise RuleError(f"{path}: {key} ({name}): negative value {value}")
        table[key] = Rule(key, name.strip(), float(value))

    # check completeness and the manufacturing grid
    missing = [key for key in REQUIRED if key not in table]
    if missing:
        raise RuleError(f"{path}: missing rules: {', '.join(missing)}")
    grid = table["grid"].value * 1000
    if grid <= 0:
        raise RuleError(f"{path}: grid ({table['grid'].rule}) must be positive")
    for key, rule in table.items():
        if key == "grid" or key in AREAS:
            continue
        steps = rule.value * 1000 / grid
        if abs(steps - round(steps)) > 1e-6:
            raise RuleError(f"{path}: {key} ({rule.rule}): {rule.value} um is off the {grid:g} nm grid")
    return Rules(table, path)
