"""Bit-level model of the segmented adder and of the block's slice."""

from __future__ import annotations

import sys

from .. import library
from ..paths import ROOT

WIDTH = 16
LOWER = 8  # approximate bits, one gdi_eafa_1 each

# MED and NMED of GDI-EAHSETA II in the paper's Table 7; its EAFA Design 2 has the SUM of Design 1
PAPER_MED, PAPER_NMED = 0.0048, 3.66e-8


def _bit(value: int, index: int) -> int:
    return (value >> index) & 1


def _functions() -> dict[str, library.CellSpec]:
    return library.load(ROOT / "cells" / "library.yaml")


def eafa_table(function: str | None = None) -> dict[tuple[int, int, int], int]:
    """SUM of gdi_eafa_1 for each A, B and CIN, evaluated from the library's function."""
    if function is None:
        function = _functions()["gdi_eafa_1"].functions["SUM"]
    return {(a, b, carry): int(library.evaluate(function, {"A": bool(a), "B": bool(b), "CIN": bool(carry)}))
            for a in (0, 1) for b in (0, 1) for carry in (0, 1)}


def add(a: int, b: int, table: dict | None = None, width: int = WIDTH, lower: int = LOWER) -> int:
    """The adder's result, its carry out above its sum, for two unsigned operands of the given width."""
    if not 0 < lower < width:
        raise ValueError(f"the lower half must hold between 1 and {width - 1} bits, not {lower}")
    if not (0 <= a < 1 << width and 0 <= b < 1 << width):
        raise ValueError(f"operands must be {width}-bit unsigned numbers, not {a} and {b}")
    table = table or eafa_table()

    # lower half: each bit's carry in is the A of the bit below, and bit 0 takes 0
    low = 0
    for index in range(lower):
        carry = _bit(a, index - 1) if index else 0
        low |= table[_bit(a, index), _bit(b, index), carry] << index

    # upper half: exact, with the top A of the lower half as its carry in
    high = (a >> lower) + (b >> lower) + _bit(a, lower - 1)
    return (high << lower) | low


def errors(table: dict | None = None, width: int = WIDTH, lower: int = LOWER) -> tuple[float, float, int]:
    """MED over every pair of lower halves, NMED against D = 2^(width + 1), and the count of pairs.

    The upper half adds exactly, so the error distance depends on the lower halves alone.
    """
    table = table or eafa_table()
    pairs = 1 << (2 * lower)
    total = 0
    for index in range(pairs):
        a, b = index >> lower, index & ((1 << lower) - 1)
        total += abs(add(a, b, table, width, lower) - (a + b))
    med = total / pairs
    return med, med / (1 << (width + 1)), pairs


def slice_outputs(inputs: int, specs: dict[str, library.CellSpec] | None = None) -> int:
    """SLICE_OUT of rtl/proof_top.v for a 3-bit SLICE_IN, from the cells' functions."""
    specs = specs or _functions()
    s0, s1, s2 = (bool(_bit(inputs, index)) for index in range(3))
    outputs = [
        library.evaluate(specs["inv_1"].functions["Y"], {"A": s0}),
        library.evaluate(specs["gdi_and2_1"].functions["X"], {"A": s0, "B": s1}),
        library.evaluate(specs["gdi_mux2_1"].functions["X"], {"A0": s0, "A1": s1, "S": s2}),
        library.evaluate(specs["buf_2"].functions["X"], {"A": s2}),
        library.evaluate(specs["inv_4"].functions["Y"], {"A": s1}),
        library.evaluate(specs["gdi_or2_1"].functions["X"], {"A": s1, "B": s2}),
        library.evaluate(specs["gdi_mux2_2"].functions["X"], {"A0": s1, "A1": s0, "S": s2}),
    ]
    return sum(int(value) << index for index, value in enumerate(outputs))


def main() -> int:
    med, nmed, pairs = errors()
    print(f"adder: MED {med:.4f} and NMED {nmed:.4g} over all {pairs} lower-half pairs, with D = 2^{WIDTH + 1}")
    print(f"adder: the paper gives MED {PAPER_MED} and NMED {PAPER_NMED:.3g}, which imply D = "
          f"{PAPER_MED / PAPER_NMED:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
