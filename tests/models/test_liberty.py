"""Liberty writer and reader tests."""

import math
import re

import pytest

from conftest import tool
from epilay.models import liberty, timing

PROBLEM = re.compile(r"^\s*(warning|error)", re.IGNORECASE | re.MULTILINE)


def arc(cells, cell: str, related: str, pin: str):
    owner = next(entry for entry in cells if entry.name == cell)
    return next(entry for entry in owner.arcs if entry.related == related and entry.pin == pin)


def spoil_missing(cells):
    arc(cells, "gdi_and2_1", "A", "X").cell_rise = None


def spoil_nan(cells):
    arc(cells, "gdi_mux2_1", "S", "X").fall_transition.values[2][5] = math.nan


def spoil_negative(cells):
    arc(cells, "gdi_eafa_1", "CIN", "SUM").cell_fall.values[0][0] = -1e-12


def spoil_shape(cells):
    arc(cells, "inv_1", "A", "Y").rise_transition.values.pop()


def spoil_fanout_load(cells):
    next(entry for entry in cells if entry.name == "gdi_mux2_1").pin("A0").fanout_load = math.inf


def spoil_max_fanout(cells):
    next(entry for entry in cells if entry.name == "inv_1").pin("Y").max_fanout = "six"


def spoil_capacitance(cells):
    next(entry for entry in cells if entry.name == "gdi_and2_1").pin("B").capacitance = None


def leakage_of(cells, cell: str) -> dict:
    return next(entry for entry in cells if entry.name == cell).leakage


def spoil_tie_when(cells):
    leakage = leakage_of(cells, "conb_1")
    leakage["A"] = leakage.pop("")


def spoil_tie_second_state(cells):
    leakage_of(cells, "conb_1")["!A"] = 1e-12


def spoil_tie_no_state(cells):
    leakage_of(cells, "conb_1").clear()


def spoil_tie_garbled(cells):
    leakage_of(cells, "conb_1")[""] = "lots"


def spoil_unconditioned(cells):
    leakage_of(cells, "inv_1")[""] = 1e-12


# spoiler, part of the message
REFUSED = [
    (spoil_missing, "gdi_and2_1 A->X cell_rise: table missing"),
    (spoil_nan, "gdi_mux2_1 S->X fall_transition: value nan at slew index 2, load index 5"),
    (spoil_negative, "gdi_eafa_1 CIN->SUM cell_fall: negative value"),
    (spoil_shape, "inv_1 A->Y rise_transition: table does not match its 7 x 7 axes"),
    (spoil_capacitance, "gdi_and2_1 B: input pin has no capacitance"),
    (spoil_fanout_load, "gdi_mux2_1 A0: fanout_load is inf"),
    (spoil_max_fanout, "inv_1 Y: max_fanout is 'six'"),
    (spoil_tie_when, "conb_1: a cell without inputs has one leakage state and no when, not 'A'"),
    (spoil_tie_second_state, "conb_1: a cell without inputs has one leakage state and no when, not '', '!A'"),
    (spoil_tie_no_state, "conb_1: a cell without inputs has one leakage state and no when, not none"),
    (spoil_tie_garbled, "conb_1: leakage when always is 'lots', not a finite number"),
    (spoil_unconditioned, "inv_1: a leakage state without a when in a cell with inputs"),
]


@pytest.mark.parametrize("spoil, message", REFUSED, ids=[case[0].__name__ for case in REFUSED])
def test_refused(characterised, spoil, message):
    cells, corner = characterised
    spoil(cells)
    with pytest.raises(liberty.LibertyError) as caught:
        liberty.write(cells, corner)
    print(f"{spoil.__name__}: {caught.value}")
    assert message in str(caught.value)



def test_tools_read(characterised, tmp_path):
    cells, corner = characterised
    path = tmp_path / f"{liberty.library_name(corner)}.lib"
    path.write_text(liberty.write(cells, corner))

    # read into OpenSTA and count the cells
    output = tool(["sta", "-no_init", "-no_splash"],
                  stdin=f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    print(f"OpenSTA: {output.strip()}")
    assert not PROBLEM.search(output), output
    assert re.search(rf"^cells {len(cells)}$", output, re.MULTILINE), output

    # read into Yosys as cell types
    output = tool(["yosys", "-p", f"read_liberty -lib {path}"])
    imported = re.search(r"Imported (\d+) cell types", output)
    print(f"Yosys: {imported.group(0) if imported else 'no cell types imported'}")
    assert not PROBLEM.search(output), output
    assert imported and int(imported.group(1)) == len(cells)


def close(read: float, written: float) -> bool:
    # seven significant digits are printed
    return math.isclose(read, written, rel_tol=1e-6, abs_tol=1e-30)


def same_table(read, written) -> bool:
    if not all(close(a, b) for a, b in zip(read.slews, written.slews, strict=True)):
        return False
    if written.loads is None:
        return read.loads is None and all(close(a, b) for a, b in zip(read.values, written.values, strict=True))
    return (all(close(a, b) for a, b in zip(read.loads, written.loads, strict=True))
            and all(close(a, b) for row, rows in zip(read.values, written.values, strict=True)
                    for a, b in zip(row, rows, strict=True)))


def test_round_trip(characterised):
    cells, corner = characterised
    text = liberty.write(cells, corner)
    library = liberty.read(text)

    # compare library attributes
    print(f"library {library['name']}, units {library['units']}")
    assert library["name"] == "epilay__tt_025C_1v80"
    assert library["attributes"]["delay_model"] == "table_lookup"
    assert library["attributes"]["nom_voltage"] == corner.vdd
    assert library["attributes"]["nom_temperature"] == corner.temp
    assert library["operating_conditions"] == {corner.name: {"process": 1.0, "temperature": corner.temp,
                                                             "voltage": corner.vdd}}
    assert library["voltage_map"] == {"VPWR": corner.vdd, "VGND": 0.0, "VPB": corner.vdd, "VNB": 0.0}
    assert library["units"]["energy"] == 1e-12

    # compare cells, pins and tables
    tables = 0
    for cell in cells:
        read = library["cells"][cell.name]
        assert close(read["area"], cell.area)
        assert {name: pg["pg_type"] for name, pg in read["pg_pins"].items()} == \
               {name: liberty.PG_TYPES[name] for name in cell.supplies}
        if cell.kind != "logic":
            print(f"{cell.name}: physical, keys {sorted(read)}")
            assert read["dont_touch"] is True and read["dont_use"] is True and read["pins"] == {}
            assert "cell_leakage_power" not in read
            continue
        assert close(read["cell_leakage_power"], cell.cell_leakage)
        assert read["leakage_power"].keys() == cell.leakage.keys()
        assert all(close(read["leakage_power"][state], watts) for state, watts in cell.leakage.items())
        for pin in cell.pins:
            entry = read["pins"][pin.name]
            assert entry["direction"] == pin.direction
            if pin.direction == "input":
                assert close(entry["capacitance"], pin.capacitance)
                assert close(entry["rise_capacitance"], pin.rise_capacitance)
                assert entry["fanout_load"] == pin.fanout_load
                assert same_table(entry["internal_power"][0]["rise_power"], pin.rise_energy)
                assert same_table(entry["internal_power"][0]["fall_power"], pin.fall_energy)
                tables += 2
            else:
                assert entry["function"] == f"({pin.function})"
                assert close(entry["max_capacitance"], pin.max_capacitance)
                assert entry["max_fanout"] == pin.max_fanout
        for written in cell.arcs:
            timing = [group for group in read["pins"][written.pin]["timing"] if group["related_pin"] == written.related]
            power = [group for group in read["pins"][written.pin]["internal_power"]
                     if group["related_pin"] == written.related]
            assert len(timing) == 1 and len(power) == 1
            assert timing[0]["timing_sense"] == written.sense
            for kind in liberty.DELAYS:
                assert same_table(timing[0][kind], getattr(written, kind)), f"{cell.name} {written.related} {kind}"
            assert same_table(power[0]["rise_power"], written.rise_energy)
            assert same_table(power[0]["fall_power"], written.fall_energy)
            tables += 6
        print(f"{cell.name}: {len(cell.pins)} pins, {len(cell.arcs)} arcs, {len(cell.leakage)} leakage states")
    print(f"{tables} tables read back within 1e-6")

    # check that negative energies survive
    fall = library["cells"]["inv_1"]["pins"]["Y"]["internal_power"][0]["fall_power"]
    assert min(min(row) for row in fall.values) < 0


# every template of a written library, read back: name, variables and the index points 1 to 7
TEMPLATES = {
    "del_1_7_7": {"variable_1": "input_net_transition", "variable_2": "total_output_net_capacitance",
                  "index_1": [1, 2, 3, 4, 5, 6, 7], "index_2": [1, 2, 3, 4, 5, 6, 7]},
    "power_outputs_1": {"variable_1": "input_transition_time", "variable_2": "total_output_net_capacitance",
                        "index_1": [1, 2, 3, 4, 5, 6, 7], "index_2": [1, 2, 3, 4, 5, 6, 7]},
    "power_inputs_1": {"variable_1": "input_transition_time", "index_1": [1, 2, 3, 4, 5, 6, 7]},
}


def test_templates_read_back(characterised):
    cells, corner = characterised
    library = liberty.read(liberty.write(cells, corner))
    for name, template in sorted(library["templates"].items()):
        print(f"template {name}: {template}")
    assert library["templates"] == TEMPLATES


@pytest.mark.parametrize("edit", [
    lambda text: text.replace('index_1 ("1, 2, 3, 4, 5, 6, 7")', 'index_1 ("0, 1, 2, 3, 4, 5, 6")', 1),
    lambda text: text.replace('index_2 ("1, 2, 3, 4, 5, 6, 7")', 'index_2 ("1, 2, 3, 4, 5, 6")', 1),
    lambda text: re.sub(r'(power_inputs_1"\) \{[^}]*index_1 \("1, 2, 3, 4, 5, 6, 7)', r'\1, 8', text, count=1),
], ids=["first index from 0", "second index one short", "input power one long"])
def test_templates_off_by_one_fail(characterised, edit):
    cells, corner = characterised
    text = liberty.write(cells, corner)
    changed = edit(text)
    assert changed != text
    assert liberty.read(changed)["templates"] != TEMPLATES


def test_cell_without_inputs(characterised):
    cells, corner = characterised
    text = liberty.write(cells, corner)
    body = text[text.index('cell ("conb_1")'):text.index('cell ("tap_1")')]
    print(body)
    assert body.count("leakage_power ()") == 1 and "when" not in body
    assert "timing ()" not in body and "internal_power" not in body
    read = liberty.read(text)["cells"]["conb_1"]
    assert read["leakage_power"] == {"": pytest.approx(leakage_of(cells, "conb_1")[""], rel=1e-6)}
    assert {name: pin["function"] for name, pin in read["pins"].items()} == {"HI": "(1)", "LO": "(0)"}


def test_repeatable(characterised):
    cells, corner = characterised
    first = liberty.write(cells, corner)
    second = liberty.write(cells, corner)
    print(f"two writes: {len(first)} and {len(second)} characters, identical {first == second}")
    assert first == second
    header = first.split("*/")[0]
    assert "epilay.models.characterise" in header and "python -m epilay.models.characterise" in header
    assert "Do not edit" in header


def test_unreadable():
    for text, message in (('library ("x") {\n  delay_model : "table_lookup"\n}\n', "line 3: expected ;"),
                          ('library ("x") {\n  time_unit : "1ns";\n', "expected more text")):
        with pytest.raises(liberty.LibertyError) as caught:
            liberty.read(text)
        print(f"refused: {caught.value}")
        assert message in str(caught.value)


def test_max_transition_is_the_slew_axis_end(characterised):
    cells, corner = characterised
    text = liberty.write(cells, corner)
    found = re.findall(r"^\s*default_max_transition : (\S+);$", text, re.MULTILINE)
    assert found == ["1.5"] and math.isclose(float(found[0]) * 1e-9, timing.SLEWS[-1])
