"""Swing bench tests."""

import re
import tomllib
from pathlib import Path

import pytest

from epilay import library
from epilay.models import swing, swing_check, swing_deck, swing_report
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "swing"
SPECS = library.load(ROOT / "cells" / "library.yaml")
LIMITS = tomllib.loads((ROOT / "signoff" / "epilay.limits.toml").read_text())
DRAWN = swing.drawn_cells(ROOT / "signoff" / "epilay.toml", SPECS)


def case(name: str) -> str:
    return (CASES / name).read_text()


def without_rows(cell: str) -> dict:
    return {**LIMITS, "spec": [row for row in LIMITS["spec"] if not row["figure"].startswith(f"swing.{cell}_")]}


# the committed deck

def test_printed_names_match_locked_rows():
    result = swing_check.check_deck((ROOT / "benches" / "swing.sp").read_text(), SPECS, LIMITS, DRAWN)
    print(f"deck drives {result.cells}; rows without a driven cell: {result.rowless}")
    assert result.cells == sorted(DRAWN)
    assert result.unnamed == []
    names = {f"{cell}_{level}_pct" for cell in DRAWN for level in ("high", "low")}
    assert names <= swing_check.row_figures(LIMITS)


def test_cell_without_rows_is_listed():
    result = swing_check.check_deck(case("eafa_complete.sp"), SPECS, without_rows("gdi_eafa_1"), ["gdi_eafa_1"])
    assert result.unnamed == ["gdi_eafa_1"]


def test_figure_printed_without_row_is_refused():
    limits = {**LIMITS, "spec": [row for row in LIMITS["spec"] if row["name"] != "swing_low_gdi_eafa_1"]}
    with pytest.raises(swing_deck.SwingError, match="gdi_eafa_1_low_pct, which no row reads"):
        swing_check.check_deck(case("eafa_complete.sp"), SPECS, limits, ["gdi_eafa_1"])


def test_drawn_cell_missing_from_deck_is_refused():
    with pytest.raises(swing_deck.SwingError, match="inv_1 has a layout"):
        swing_check.check_deck(case("eafa_complete.sp"), SPECS, LIMITS, ["gdi_eafa_1", "inv_1"])


# vectors

def test_complete_three_input_deck_passes():
    result = swing_check.check_deck(case("eafa_complete.sp"), SPECS, LIMITS, ["gdi_eafa_1"])
    assert result.cells == ["gdi_eafa_1"]


def test_deck_missing_one_vector_of_three_inputs_is_refused():
    with pytest.raises(swing_deck.SwingError, match=r"gdi_eafa_1: 1 of 8 input vectors are never applied: A=1 B=0 CIN=1"):
        swing_check.check_deck(case("eafa_missing_vector.sp"), SPECS, LIMITS, ["gdi_eafa_1"])


# decks written by the generator, read back by the check

def generated(cell: str) -> str:
    return swing_deck.deck([SPECS[cell]], SPECS["inv_1"])


def test_generated_deck_matches_its_case():
    text = generated("gdi_eafa_1").split("\n")[2:]
    assert text == case("eafa_complete.sp").split("\n")[2:]


@pytest.mark.parametrize("cell", ["gdi_and2_1", "gdi_mux2_1", "gdi_eafa_1"])
def test_generated_deck_passes_the_check(cell):
    result = swing_check.check_deck(generated(cell), SPECS, LIMITS, [cell])
    print(f"{cell}: the generated deck drives {result.cells}")
    assert result.cells == [cell]


@pytest.mark.parametrize("cell, level, function", [("gdi_eafa_1", "high", "min"), ("gdi_eafa_1", "low", "max"),
                                                   ("gdi_mux2_1", "high", "min"), ("gdi_mux2_1", "low", "max")])
def test_generated_level_dropping_a_vector_is_refused(cell, level, function):
    text = generated(cell)
    figure = f"{cell}_{level}_pct"
    line = next(line for line in text.splitlines() if line.startswith(f".meas tran {figure} "))

    # drop the innermost pair's second read, as a fold that skips one name would
    dropped = re.sub(rf"{function}\((\w+),\w+\)", r"\1", line, count=1)
    assert dropped != line
    with pytest.raises(swing_deck.SwingError, match=f"{figure} leaves out"):
        swing_check.check_deck(text.replace(line, dropped), SPECS, LIMITS, [cell])


def test_generator_refuses_vector_list_missing_one():
    spec = SPECS["gdi_eafa_1"]
    short = swing_deck.vectors(spec)[:-1]
    with pytest.raises(swing_deck.SwingError, match="A=1 B=1 CIN=1"):
        swing_deck.deck([spec], SPECS["inv_1"], {"gdi_eafa_1": short})


def test_vector_with_wrong_pins_is_refused():
    with pytest.raises(swing_deck.SwingError, match="does not set exactly"):
        swing_deck.check_vectors(SPECS["gdi_and2_1"], [{"A": True}])


def test_vectors_count_up():
    assert [tuple(map(int, vector.values())) for vector in swing_deck.vectors(SPECS["gdi_and2_1"])] == \
        [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_figure_reading_wrong_level_is_refused():
    with pytest.raises(swing_deck.SwingError, match="leaves out gdi_and2_1_x_v3 and takes gdi_and2_1_x_v2"):
        swing_check.check_deck(case("and2_wrong_level.sp"), SPECS, LIMITS, ["gdi_and2_1"])


def test_current_leaving_out_a_vector_is_refused():
    with pytest.raises(swing_deck.SwingError, match="gdi_and2_1_ivpwr_pa does not take exactly"):
        swing_check.check_deck(case("and2_current_short.sp"), SPECS, LIMITS, ["gdi_and2_1"])


def test_supply_current_of_crossed_copies_is_refused():
    with pytest.raises(swing_deck.SwingError, match="gdi_and2_1_isupply_pa does not sum"):
        swing_check.check_deck(case("and2_supply_crossed.sp"), SPECS, LIMITS, ["gdi_and2_1"])


def test_current_of_a_shared_supply_is_refused():
    text = case("eafa_complete.sp").replace("find i(vpwr_gdi_eafa_1_s3)", "find i(vvdd)")
    with pytest.raises(swing_deck.SwingError, match="vvdd is not the VPWR or VPB source of one cell"):
        swing_check.check_deck(text, SPECS, LIMITS, ["gdi_eafa_1"])


def test_unknown_measure_is_refused():
    text = case("eafa_complete.sp") + ".meas tran gdi_eafa_1_extra max v(sum_gdi_eafa_1)\n"
    with pytest.raises(swing_deck.SwingError, match="does not know"):
        swing_check.check_deck(text, SPECS, LIMITS, ["gdi_eafa_1"])


def test_level_read_during_edge_is_refused():
    with pytest.raises(swing_deck.SwingError, match="read during an input edge"):
        swing_check.check_deck(case("inv_edge.sp"), SPECS, LIMITS, ["inv_1"])


def test_garbled_source_is_refused():
    text = case("eafa_complete.sp").replace("pwl(0 0 50n", "pwl(0 0.7 50n", 1)
    with pytest.raises(swing_deck.SwingError, match="neither 0 nor"):
        swing_check.check_deck(text, SPECS, LIMITS, ["gdi_eafa_1"])


def test_unknown_cell_is_refused():
    text = re.sub(r"^(xgdi_eafa_1 .*) gdi_eafa_1$", r"\1 nokit_cell", case("eafa_complete.sp"), flags=re.M)
    assert "nokit_cell" in text
    with pytest.raises(swing_deck.SwingError, match="not in the library"):
        swing_check.check_deck(text, SPECS, LIMITS, ["gdi_eafa_1"])


def test_load_must_be_an_inverter():
    with pytest.raises(swing_deck.SwingError, match="cannot serve as the load"):
        swing_deck.deck([SPECS["inv_1"]], SPECS["gdi_and2_1"])


# a cell without inputs

def test_cell_without_inputs_has_one_vector():
    assert swing_deck.vectors(SPECS["conb_1"]) == [{}]
    result = swing_check.check_deck(case("conb_complete.sp"), SPECS, LIMITS, ["conb_1"])
    printed = sorted(name for name in re.findall(r"^\.meas tran (conb_1_\w+_pa|conb_1_\w+_pct) ",
                                                  case("conb_complete.sp"), re.M))
    print(f"conb_1 deck drives {result.cells} and prints {printed}")
    assert result.cells == ["conb_1"] and result.unnamed == []
    assert printed == ["conb_1_high_pct", "conb_1_isupply_pa", "conb_1_ivpwr_pa", "conb_1_low_pct"]


def test_tie_levels_read_from_the_wrong_output_are_refused():
    with pytest.raises(swing_deck.SwingError, match="leaves out conb_1_hi_v0 and takes conb_1_lo_v0"):
        swing_check.check_deck(case("conb_levels_swapped.sp"), SPECS, LIMITS, ["conb_1"])


def test_supply_current_scaled_in_part_is_refused():
    with pytest.raises(swing_deck.SwingError, match="conb_1_isupply_pa scales only part"):
        swing_check.check_deck(case("conb_supply_unscaled.sp"), SPECS, LIMITS, ["conb_1"])


@pytest.mark.parametrize("old, new, message", [
    ("param='-1e12*conb_1_i0'", "param='conb_1_i0'", "conb_1_ivpwr_pa does not start with -1e12"),
    (".meas tran conb_1_ivpwr_pa param='-1e12*conb_1_i0'",
     ".meas tran conb_1_ivpwr_pa find i(vpwr_conb_1_s0) at=0", "conb_1_ivpwr_pa does not start with -1e12"),
    ("param='-1e12*(conb_1_i0+conb_1_w0)'", "param='-1e12*(conb_1_i0+conb_1_w0'", "scales only part")])
def test_garbled_current_figure_is_refused(old, new, message):
    text = case("conb_complete.sp")
    assert old in text
    with pytest.raises(swing_deck.SwingError, match=re.escape(message)):
        swing_check.check_deck(text.replace(old, new), SPECS, LIMITS, ["conb_1"])


def test_tie_cell_without_its_held_copy_is_refused():
    text = re.sub(r"^\.meas tran conb_1_i0 .*\n", "", case("conb_complete.sp"), flags=re.M)
    with pytest.raises(swing_deck.SwingError, match="conb_1: 1 of 1 input vectors are never applied: the one vector"):
        swing_check.check_deck(text, SPECS, LIMITS, ["conb_1"])


def test_cell_without_outputs_is_refused():
    spec = SPECS["conb_1"]
    silent = library.CellSpec("silent_1", "logic", tuple(port for port in spec.ports if port.use != "signal"),
                              {}, 1, spec.kit, ())
    for refused in (silent, SPECS["fill_1"]):
        with pytest.raises(swing_deck.SwingError, match="has no logic outputs to read"):
            swing_deck.deck([refused], SPECS["inv_1"])
        print(f"{refused.name}: refused")


# runs that signoff sim left

def write_runs(folder: Path, pick, skip=()) -> Path:
    for corner in ("tt_025C_1v80", "ss_n40C_1v60"):
        for temp in swing_deck.TEMPERATURES:
            if (corner, temp) in skip:
                continue
            run = folder / f"{corner}_temp_{temp}"
            run.mkdir(parents=True)
            lines = ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"]
            lines += [f"{name:<20s}=  {value:e}" for name, value in pick(corner, temp).items()]
            (run / "run.log").write_text("\n".join(lines) + "\n")
    return folder


CORNERS = ["tt_025C_1v80", "ss_n40C_1v60"]


def test_worst_high_low_and_current_in_both_orders(tmp_path):
    first = write_runs(tmp_path / "first", lambda corner, temp: {
        "c_high_pct": 99.0 - (temp == -40 and corner == "tt_025C_1v80"), "c_low_pct": 1.0 + (temp == 125),
        "c_ivpwr_pa": 5.0 + 10 * (corner == "ss_n40C_1v60" and temp == 0), "c_isupply_pa": 6.0})
    second = write_runs(tmp_path / "second", lambda corner, temp: {
        "c_high_pct": 99.0 - (temp == 125 and corner == "ss_n40C_1v60"), "c_low_pct": 1.0 + (temp == -40),
        "c_ivpwr_pa": 5.0 + 10 * (corner == "tt_025C_1v80" and temp == 85), "c_isupply_pa": 6.0})
    one = swing_report.table(swing_report.parse_runs(first), ["c"], CORNERS)["c"]
    two = swing_report.table(swing_report.parse_runs(second), ["c"], CORNERS)["c"]
    assert one["worst_high"] == ("tt_025C_1v80 -40", 98.0)
    assert two["worst_high"] == ("ss_n40C_1v60 125", 98.0)
    assert one["worst_low"] == ("tt_025C_1v80 125", 2.0)
    assert two["worst_low"] == ("tt_025C_1v80 -40", 2.0)
    assert one["worst_current"] == ("ss_n40C_1v60 0", 15.0)
    assert two["worst_current"] == ("tt_025C_1v80 85", 15.0)


def test_failed_measure_is_refused():
    with pytest.raises(swing_deck.SwingError, match="c_high_pct = failed cannot be read"):
        swing_report.parse_log("c_high_pct          =  failed\n", "run.log")


def test_run_without_log_is_refused(tmp_path):
    (tmp_path / "tt_025C_1v80_temp_25").mkdir()
    with pytest.raises(swing_deck.SwingError, match="no log of the run"):
        swing_report.parse_runs(tmp_path)


def test_no_run_is_refused(tmp_path):
    with pytest.raises(swing_deck.SwingError, match="no run of the swing bench"):
        swing_report.parse_runs(tmp_path)


def test_missing_temperature_is_refused(tmp_path):
    folder = write_runs(tmp_path, lambda corner, temp: {"c_high_pct": 99.0, "c_low_pct": 1.0, "c_ivpwr_pa": 5.0,
                                                      "c_isupply_pa": 6.0},
                        skip={("tt_025C_1v80", 85)})
    with pytest.raises(swing_deck.SwingError, match="no run at tt_025C_1v80, 85 C"):
        swing_report.table(swing_report.parse_runs(folder), ["c"], CORNERS)


def test_missing_figure_is_refused(tmp_path):
    folder = write_runs(tmp_path, lambda corner, temp: {"c_high_pct": 99.0, "c_low_pct": 1.0})
    with pytest.raises(swing_deck.SwingError, match="c_ivpwr_pa is missing"):
        swing_report.table(swing_report.parse_runs(folder), ["c"], CORNERS)


# Liberty leakage and the values table

def test_leakiest_state_in_both_orders():
    assert swing_report.worst_leakage({"leakage_power": {"A": 5e-10, "!A": 1e-12}}) == ("A", 5e-10)
    assert swing_report.worst_leakage({"leakage_power": {"A": 1e-12, "!A": 5e-10}}) == ("!A", 5e-10)


def test_cell_without_leakage_is_refused():
    with pytest.raises(swing_deck.SwingError, match="no leakage_power"):
        swing_report.worst_leakage({})


def test_values_table_is_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nswing_high_inv_1,tt_025C_1v80 temp=25,100.0,% of VDD,layout\n"
                    "swing_high_inv_4,,,% of VDD,\n")
    assert swing_report.values_csv(path) == {("swing_high_inv_1", "tt_025C_1v80 temp=25"): 100.0}


def test_garbled_values_table_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nswing_high_inv_1,tt_025C_1v80 temp=25,lots\n")
    with pytest.raises(swing_deck.SwingError, match="cannot be read"):
        swing_report.values_csv(path)


def test_missing_values_table_is_refused(tmp_path):
    with pytest.raises(swing_deck.SwingError, match="not written"):
        swing_report.values_csv(tmp_path / "values.csv")


# the swing fault's report

def test_swing_faults_are_found():
    config = {"fault": [{"name": "one", "fails": "lvs:gdi_mux2_1"},
                        {"name": "two", "fails": "spec:swing_high_gdi_and2_1"},
                        {"name": "three", "fails": "spec:swing_low_inv_1"}]}
    assert swing_report.swing_faults(config) == [("two", "gdi_and2_1", "high"), ("three", "inv_1", "low")]


def test_fault_points_just_past_the_floor(tmp_path):
    folder = write_runs(tmp_path, lambda corner, temp: {
        "c_high_pct": 94.9999 if (corner, temp) == ("tt_025C_1v80", -40) else 95.0,
        "c_low_pct": 5.0001 if (corner, temp) == ("ss_n40C_1v60", 125) else 5.0, "c_ivpwr_pa": 1.0,
        "c_isupply_pa": 1.0})
    runs = swing_report.parse_runs(folder)
    text, past = swing_report.fault_report("f", "c", "high", runs, CORNERS)
    assert past == 1 and "tt_025C_1v80 -40 C" in text
    text, past = swing_report.fault_report("f", "c", "low", runs, CORNERS)
    assert past == 1 and "ss_n40C_1v60 125 C" in text


def test_least_margin_in_both_orders():
    assert swing_report.margins({"worst_high": ("a 0", 99.0), "worst_low": ("b 25", 0.5)}) == ("a 0", 4.0, "high")
    assert swing_report.margins({"worst_high": ("a 0", 99.9), "worst_low": ("b 25", 1.5)}) == ("b 25", 3.5, "low")


def test_missing_signoff_file_is_refused(tmp_path):
    with pytest.raises(swing_deck.SwingError, match="no such sign-off file"):
        swing.drawn_cells(tmp_path / "nokit.toml", SPECS)
