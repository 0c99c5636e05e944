"""Truth table of the EAFA adder."""

from __future__ import annotations

import argparse
import dataclasses
import itertools
import re
import sys
from pathlib import Path

from .. import library
from ..tables import aligned
from ..paths import ROOT


INPUTS = ("A", "B", "CIN")
CELL = "gdi_eafa_1"

# EAFA of Table 3 of "Power and Area Efficient Cascaded Effectless GDI Approximate Adder for
# Accelerating Multimedia Applications Using Deep Learning Model", both designs. Put the overbar
# on the first A: only that placement agrees with the paper's Table 2.
EAFA_SUM = "(!A&(B|CIN))|(A&(B&CIN))"
EAFA_COUT = "A"

# the bar on the second A instead
OTHER_SUM = "(A&(B|CIN))|(!A&(B&CIN))"

COLUMNS = ("a", "b", "cin", "exact_cout", "exact_sum", "afa_cout", "afa_sum", "afa_ed",
           "mfa_cout", "mfa_sum", "mfa_ed", "eafa_cout", "eafa_sum", "eafa_ed")
ED_COLUMNS = ("afa_ed", "mfa_ed", "eafa_ed")
COMPARED = ("exact_cout", "exact_sum", "eafa_cout", "eafa_sum", "eafa_ed")
ROWS = tuple(itertools.product((0, 1), repeat=3))

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
SIGNED = re.compile(r"[+-]?[0-9]+")


class TruthError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    a: int
    b: int
    cin: int
    exact_cout: int
    exact_sum: int
    cout: int
    sum: int

    @property
    def inputs(self) -> tuple[int, int, int]:
        return (self.a, self.b, self.cin)

    @property
    def name(self) -> str:
        return row_name(self.inputs)

    @property
    def ed(self) -> int:
        return (2 * self.cout + self.sum) - (2 * self.exact_cout + self.exact_sum)

    @property
    def error(self) -> bool:
        return (self.cout, self.sum) != (self.exact_cout, self.exact_sum)

    def value(self, column: str) -> int:
        return {"exact_cout": self.exact_cout, "exact_sum": self.exact_sum,
                "eafa_cout": self.cout, "eafa_sum": self.sum, "eafa_ed": self.ed}[column]


@dataclasses.dataclass(frozen=True)
class Difference:
    inputs: tuple[int, int, int]
    values: tuple[tuple[str, int, int], ...]

    @property
    def columns(self) -> tuple[str, ...]:
        return tuple(column for column, _, _ in self.values)

    def __str__(self) -> str:
        cells = ", ".join(f"{column} table {signed(table)} computed {signed(computed)}"
                          if column in ED_COLUMNS else f"{column} table {table} computed {computed}"
                          for column, table, computed in self.values)
        return f"row {row_name(self.inputs)}: {cells}"


def row_name(inputs) -> str:
    return "".join(str(bit) for bit in inputs)


def signed(value: int) -> str:
    return f"{value:+d}" if value else "0"


def swap(expression: str, first: str = "A", second: str = "B") -> str:
    """The expression with two input names exchanged."""
    names = {first: second, second: first}
    return NAME.sub(lambda match: names.get(match.group(0), match.group(0)), expression)


def compute(sum_expression: str = EAFA_SUM, cout_expression: str = EAFA_COUT) -> list[Row]:
    rows = []
    for a, b, cin in ROWS:
        values = dict(zip(INPUTS, (bool(a), bool(b), bool(cin))))
        total = a + b + cin
        rows.append(Row(a, b, cin, total >> 1, total & 1,
                        int(library.evaluate(cout_expression, values)),
                        int(library.evaluate(sum_expression, values))))
    return rows


def errors(rows: list[Row]) -> list[Row]:
    return [row for row in rows if row.error]


def read_table(path: str | Path) -> dict[tuple[int, int, int], dict[str, int]]:
    """Table 2 as input row to column values, each of the 8 rows exactly once."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TruthError(f"{path}: no such table file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TruthError(f"{path}: not readable: {error}") from None

    header = None
    found: dict[tuple[int, int, int], tuple[int, dict[str, int]]] = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = [field.strip() for field in stripped.split(",")]
        where = f"{path}: line {number}"

        # read the header
        if header is None:
            doubled = sorted({name for name in fields if fields.count(name) > 1})
            if doubled:
                raise TruthError(f"{where}: columns given twice: {', '.join(doubled)}")
            missing = [name for name in COLUMNS if name not in fields]
            unknown = [name for name in fields if name not in COLUMNS]
            faults = []
            if missing:
                faults.append(f"missing columns: {', '.join(missing)}")
            if unknown:
                faults.append(f"unknown columns: {', '.join(unknown)}")
            if faults:
                raise TruthError(f"{where}: {'; '.join(faults)}")
            header = fields
            continue

        # read the values
        if len(fields) != len(header):
            raise TruthError(f"{where}: {len(fields)} values for {len(header)} columns")
        values = {}
        for column, field in zip(header, fields):
            if column in ED_COLUMNS:
                if not SIGNED.fullmatch(field):
                    raise TruthError(f"{where}: {column} {field!r} is not a signed integer")
            elif field not in ("0", "1"):
                raise TruthError(f"{where}: {column} {field!r} is not 0 or 1")
            values[column] = int(field)

        # keep one line per input row
        inputs = (values["a"], values["b"], values["cin"])
        if inputs in found:
            raise TruthError(f"{where}: row {row_name(inputs)} given twice, first on line {found[inputs][0]}")
        found[inputs] = (number, values)

    if header is None:
        raise TruthError(f"{path}: no header line")
    missing = [row_name(inputs) for inputs in ROWS if inputs not in found]
    if missing:
        raise TruthError(f"{path}: missing rows: {', '.join(missing)}")
    return {inputs: found[inputs][1] for inputs in ROWS}


def compare(rows: list[Row], table: dict[tuple[int, int, int], dict[str, int]]) -> list[Difference]:
    differences = []
    for row in rows:
        values = tuple((column, table[row.inputs][column], row.value(column)) for column in COMPARED
                       if table[row.inputs][column] != row.value(column))
        if values:
            differences.append(Difference(row.inputs, values))
    return differences


def check_library(path: str | Path, rows: list[Row]) -> str:
    """The library's SUM of the EAFA cell, held to the computed sum on every row."""
    path = Path(path)
    try:
        cells = library.load(path)
    except library.LibraryError as error:
        raise TruthError(str(error)) from None
    if CELL not in cells:
        raise TruthError(f"{path}: no cell {CELL}")
    spec = cells[CELL]
    if "SUM" not in spec.functions:
        raise TruthError(f"{path}: {CELL} has no SUM function")
    expression = spec.functions["SUM"]

    # compare SUM only, since the cell has no COUT pin: its carry is A itself
    wrong = []
    for row in rows:
        values = dict(zip(INPUTS, (bool(row.a), bool(row.b), bool(row.cin))))
        try:
            level = int(library.evaluate(expression, values))
        except library.LibraryError as error:
            raise TruthError(f"{path}: {CELL} SUM: {error}") from None
        if level != row.sum:
            wrong.append(f"{row.name} (library {level}, EAFA {row.sum})")
    if wrong:
        raise TruthError(f"{path}: {CELL} SUM {expression!r} differs from the EAFA sum in rows "
                         f"{', '.join(wrong)}")
    return expression


def report(rows: list[Row], table, differences: list[Difference], notes: list[str], failed: bool) -> str:
    lines = ["EAFA truth table against Table 2 of the paper",
             f"SUM = {EAFA_SUM}, COUT = {EAFA_COUT}", ""]
    header = ("A", "B", "CIN", "exact COUT", "exact S", "EAFA COUT", "EAFA S", "ED", "Table 2")
    differing = {difference.inputs: difference for difference in differences}
    body = []
    for row in rows:
        if table is None:
            verdict = "not read"
        elif row.inputs in differing:
            verdict = "DIFFERS: " + ", ".join(differing[row.inputs].columns)
        else:
            verdict = "agrees"
        body.append((row.a, row.b, row.cin, row.exact_cout, row.exact_sum, row.cout, row.sum, signed(row.ed),
                     verdict))
    lines += aligned(header, body)

    # list error rows, findings and verdict
    found = errors(rows)
    lines += ["", "Error rows: " + (", ".join(f"{row.name} ED {signed(row.ed)}" for row in found) or "none")]
    lines += [str(difference) for difference in differences]
    lines += notes
    if failed:
        lines.append("Verdict: FAILED")
    else:
        lines.append("Verdict: pass, Table 2 and the library agree with the EAFA expressions on all 8 rows")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="epilay-truth", description="EAFA truth table against the paper")
    parser.add_argument("--table", default="tests/fixtures/paper_table2.csv")
    parser.add_argument("--library", default="cells/library.yaml")
    parser.add_argument("--out", default="build/study/eafa_truth.txt")
    arguments = parser.parse_args(argv)

    rows = compute()
    notes = []
    failed = False

    # read the paper's table
    print(f"truth: reading {arguments.table}", flush=True)
    table = None
    differences = []
    try:
        table = read_table(ROOT / arguments.table)
    except TruthError as error:
        notes.append(f"Table 2: FAILED: {error}")
        failed = True
    else:
        differences = compare(rows, table)
        failed = bool(differences)

    # check the library's function
    print(f"truth: reading {arguments.library}", flush=True)
    try:
        expression = check_library(ROOT / arguments.library, rows)
    except TruthError as error:
        notes.append(f"Library: FAILED: {error}")
        failed = True
    else:
        notes.append(f"Library: {CELL} SUM {expression} equals the EAFA sum on all 8 rows")

    # write the report on failure too, so that no earlier verdict is left standing
    text = report(rows, table, differences, notes, failed)
    print(text)
    out = ROOT / arguments.out
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        print(f"truth: FAILED: report not written: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"truth: FAILED, see {arguments.out}", file=sys.stderr)
        return 1
    print(f"truth: Table 2 and {CELL} agree, report in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
