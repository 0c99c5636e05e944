"""Adder model tests."""

import pytest

from epilay.proof import adder


def test_lower_half_by_hand():
    # A = 0x00B5, B = 0x006C, carry in 0 at bit 0 and A[i-1] above; SUM is B & C where A is 1, else B | C
    #   bit  A B C  SUM      bit  A B C  SUM
    #    0   1 0 0  0         4   1 0 0  0
    #    1   0 0 1  1         5   1 1 1  1
    #    2   1 1 0  0         6   0 1 1  1
    #    3   0 1 1  1         7   1 0 0  0
    # S[7:0] = 0110 1010 = 0x6A, and the upper half adds 0 + 0 + A[7] = 1
    assert adder.add(0x00B5, 0x006C) == 0x016A


def test_carry_into_upper_half_by_hand():
    # A[7] = 1 carries into A[15:8] + B[15:8] = 0x0F + 0xF0 = 0xFF, so the upper half wraps to COUT
    low = adder.add(0x0F80, 0xF000) & 0xFF
    assert adder.add(0x0F80, 0xF000) == (0x100 << 8) | low


def test_exact_where_a_is_zero():
    # with A = 0 every carry in is 0 and each SUM is B
    for b in (0x0000, 0x1255, 0xFF00, 0xFFFF):
        assert adder.add(0, b) == b


def test_operands_out_of_range_are_refused():
    with pytest.raises(ValueError):
        adder.add(1 << 16, 0)
    with pytest.raises(ValueError):
        adder.add(0, -1)


def test_med_and_nmed_of_a_two_bit_adder_by_hand():
    # bit 0 is an EAFA with CIN = 0 (SUM = B where A is 0, else 0), bit 1 adds A1 + B1 + A0 exactly;
    # of the 16 pairs only A0 = 1, B0 = 0 errs, by +1: (a, b) -> approximate result
    hand = {(0, 0): 0, (0, 1): 1, (0, 2): 2, (0, 3): 3,
            (1, 0): 2, (1, 1): 2, (1, 2): 4, (1, 3): 4,
            (2, 0): 2, (2, 1): 3, (2, 2): 4, (2, 3): 5,
            (3, 0): 4, (3, 1): 4, (3, 2): 6, (3, 3): 6}
    for (a, b), result in hand.items():
        assert adder.add(a, b, width=2, lower=1) == result, (a, b)
    distances = [abs(result - (a + b)) for (a, b), result in hand.items()]
    med = sum(distances) / len(distances)
    assert med == 0.25
    assert adder.errors(width=2, lower=1) == (med, med / 2 ** 3, 4)


def test_lower_half_of_no_bits_is_refused():
    with pytest.raises(ValueError):
        adder.add(1, 1, width=2, lower=0)


def test_slice_from_the_cell_functions():
    # SLICE_IN = S2 S1 S0; outputs inv(S0), S0 & S1, S2 ? S1 : S0, S2, inv(S1), S1 | S2, S2 ? S0 : S1
    assert adder.slice_outputs(0b000) == 0b0010001
    assert adder.slice_outputs(0b010) == 0b1100001
    assert adder.slice_outputs(0b011) == 0b1100110
    assert adder.slice_outputs(0b101) == 0b1111000
    assert adder.slice_outputs(0b110) == 0b0101101
