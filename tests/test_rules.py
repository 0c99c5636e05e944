"""Rule table tests."""


import pytest
import yaml

from epilay import rules
from epilay.paths import ROOT

REAL = ROOT / "rules" / "sky130.yaml"
CASES = ROOT / "tests" / "cases" / "rules"

# case merged over the real table, part of the message
EDITED = [
    ("negative.yaml", "li_mcon_enclosure (ct.4): negative value -0.005"),
    ("off_grid.yaml", "poly_width (poly.1a): 0.1525 um is off the 5 nm grid"),
    ("missing.yaml", "missing rules: poly_space"),
    ("no_name.yaml", "poly_width: no kit rule name"),
    ("empty_name.yaml", "poly_width: no kit rule name"),
    ("not_number.yaml", "poly_width (poly.1a): value '0.15um' is not a number"),
]

# file read as it is, part of the message
UNREADABLE = [
    ("garbled.yaml", "not readable as YAML"),
    ("nosuch.yaml", "no such rule table"),
]


def edited(tmp_path, name):
    # merge the case over the real table, a null entry drops the rule
    table = yaml.safe_load(REAL.read_text())
    for key, entry in yaml.safe_load((CASES / name).read_text()).items():
        if entry is None:
            del table[key]
        else:
            table[key] = entry
    path = tmp_path / name
    path.write_text(yaml.safe_dump(table, sort_keys=False))
    return path


def test_real_table():
    table = rules.load(REAL)
    print(f"rules/sky130.yaml: {len(table.table)} rules, "
          f"poly_width ({table['poly_width'].rule}) = {table.nm('poly_width')} nm")
    assert set(rules.REQUIRED) <= set(table.table)
    assert table["poly_width"].rule == "poly.1a"
    assert table.nm("poly_width") == 150


def test_zero_rule(tmp_path):
    real = rules.load(REAL)["li_mcon_enclosure"]
    given = rules.load(edited(tmp_path, "zero.yaml"))["li_mcon_enclosure"]
    print(f"li_mcon_enclosure ({real.rule}): {real.value} um in the real table, "
          f"integer 0 read as {given.value} um")
    assert (real.rule, real.value) == ("ct.4", 0.0)
    assert isinstance(given.value, float) and given.value == 0.0


@pytest.mark.parametrize("name, message", EDITED, ids=[case[0] for case in EDITED])
def test_rejected(tmp_path, name, message):
    path = edited(tmp_path, name)
    with pytest.raises(rules.RuleError) as caught:
        rules.load(path)
    text = str(caught.value)
    print(f"{name}: {text.replace(f'{path}: ', '')}")
    assert text.startswith(f"{path}: ")
    assert message in text


@pytest.mark.parametrize("name, message", UNREADABLE, ids=[case[0] for case in UNREADABLE])
def test_unreadable(name, message):
    with pytest.raises(rules.RuleError) as caught:
        rules.load(CASES / name)
    text = str(caught.value)
    print(f"{name}: {text.replace(f'{CASES / name}: ', '').splitlines()[0]}")
    assert text.startswith(f"{CASES / name}: ")
    assert message in text
