"""EAFA truth table tests."""


import pytest

from epilay.studies import truth
from epilay.paths import ROOT

CASES = ROOT / "tests" / "cases" / "truth"
TABLE = ROOT / "tests" / "fixtures" / "paper_table2.csv"

PAPER = truth.read_table(TABLE)
ROWS = {row.inputs: row for row in truth.compute()}

# file, part of the message
REJECTED = [
    ("nosuch.csv", "no such table file"),
    ("garbled.csv", "line 6: exact_cout '2' is not 0 or 1"),
    ("garbled_ed.csv", "line 7: eafa_ed 'one' is not a signed integer"),
    ("missing_row.csv", "missing rows: 110"),
    ("duplicate_row.csv", "line 9: row 101 given twice, first on line 8"),
    ("missing_column.csv", "line 2: missing columns: eafa_ed"),
    ("unknown_column.csv", "missing columns: eafa_cout; unknown columns: eafa_carry"),
]


@pytest.mark.parametrize("inputs", truth.ROWS, ids=truth.row_name)
def test_row_against_table(inputs):
    row = ROWS[inputs]
    paper = PAPER[inputs]
    print(f"row {row.name}: exact {row.exact_cout}{row.exact_sum}, EAFA {row.cout}{row.sum} ED {row.ed}; "
          f"Table 2 exact {paper['exact_cout']}{paper['exact_sum']}, "
          f"EAFA {paper['eafa_cout']}{paper['eafa_sum']} ED {paper['eafa_ed']}")
    assert (row.exact_cout, row.exact_sum) == (paper["exact_cout"], paper["exact_sum"])
    assert (row.cout, row.sum, row.ed) == (paper["eafa_cout"], paper["eafa_sum"], paper["eafa_ed"])


def test_whole_table_agrees():
    differences = truth.compare(list(ROWS.values()), PAPER)
    print(f"differences from Table 2: {[str(difference) for difference in differences]}")
    assert differences == []


def test_error_rows():
    found = [(row.inputs, row.ed) for row in truth.errors(list(ROWS.values()))]
    print(f"error rows: {found}")
    assert found == [((0, 1, 1), -1), ((1, 0, 0), 1)]


def test_swapped_inputs_differ():
    sum_expression = truth.swap(truth.EAFA_SUM)
    cout_expression = truth.swap(truth.EAFA_COUT)
    differences = truth.compare(truth.compute(sum_expression, cout_expression), PAPER)
    print(f"A and B swapped: SUM {sum_expression}, COUT {cout_expression}")
    for difference in differences:
        print(f"  {difference}")
    assert sum_expression == "(!B&(A|CIN))|(B&(A&CIN))"
    assert cout_expression == "B"
    assert differences


def test_other_bar_differs_in_four_rows():
    differences = truth.compare(truth.compute(truth.OTHER_SUM), PAPER)
    print(f"bar on the second A: SUM {truth.OTHER_SUM}")
    for difference in differences:
        print(f"  {difference}")
    assert [truth.row_name(difference.inputs) for difference in differences] == ["001", "010", "101", "110"]
    assert all("eafa_sum" in difference.columns for difference in differences)


def test_library_sum_agrees():
    expression = truth.check_library(ROOT / "cells" / "library.yaml", list(ROWS.values()))
    print(f"cells/library.yaml gdi_eafa_1 SUM {expression} agrees on all 8 rows")


def test_library_sum_off_by_one_row():
    with pytest.raises(truth.TruthError) as caught:
        truth.check_library(CASES / "library.yaml", list(ROWS.values()))
    print(f"library.yaml: {caught.value}")
    assert "differs from the EAFA sum in rows 011 (library 0, EAFA 1)" in str(caught.value)


@pytest.mark.parametrize("name, message", REJECTED)
def test_reader_rejects(name, message):
    with pytest.raises(truth.TruthError) as caught:
        truth.read_table(CASES / name)
    print(f"{name}: {caught.value}")
    assert message in str(caught.value)
    assert name in str(caught.value)


def test_main_on_paper_table(tmp_path):
    out = tmp_path / "eafa_truth.txt"
    status = truth.main(["--out", str(out)])
    text = out.read_text()
    print(f"main on Table 2: exit {status}")
    assert status == 0
    assert "Error rows: 011 ED -1, 100 ED +1" in text
    assert "Verdict: pass" in text


def test_main_on_changed_row(tmp_path):
    out = tmp_path / "eafa_truth.txt"
    status = truth.main(["--table", str(CASES / "eafa_changed.csv"), "--out", str(out)])
    text = out.read_text()
    print(f"main on eafa_changed.csv: exit {status}")
    assert status == 1
    assert "row 100: eafa_sum table 1 computed 0" in text
    assert "Verdict: FAILED" in text


@pytest.mark.parametrize("option, name", [("--table", "nosuch.csv"), ("--library", "nosuch.yaml")])
def test_main_on_missing_input(tmp_path, option, name):
    out = tmp_path / "eafa_truth.txt"
    status = truth.main([option, str(CASES / name), "--out", str(out)])
    print(f"main with {option} {name}: exit {status}")
    assert status == 1
    assert "Verdict: FAILED" in out.read_text()
