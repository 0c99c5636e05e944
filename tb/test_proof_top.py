"""Gate-level testbench of the proving block."""

import os
import random

import cocotb
from cocotb.triggers import Timer

from epilay.proof import adder

SEED = 20221  # upper halves and slice inputs
PORTS = {"A": 16, "B": 16, "S": 16, "COUT": 1, "SLICE_IN": 3, "SLICE_OUT": 7}


def vectors(pairs: int, seed: int = SEED):
    """Every lower-half pair in turn with a drawn upper half and slice input, then all zeros and all ones."""
    draw = random.Random(seed)
    for index in range(pairs):
        a = (draw.getrandbits(8) << 8) | (index >> 8)
        b = (draw.getrandbits(8) << 8) | (index & 0xFF)
        yield a, b, draw.getrandbits(3)
    yield 0, 0, 0
    yield 0xFFFF, 0xFFFF, 0b111


def read(handle) -> int | None:
    """The value of a port, or None where a bit is not 0 or 1."""
    value = handle.value
    try:
        return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)
    except ValueError:
        return None


@cocotb.test()
async def every_lower_pair(dut):
    # check the ports against the model's
    for name, width in PORTS.items():
        handle = getattr(dut, name, None)
        assert handle is not None, f"the netlist has no port {name}"
        assert len(handle) == width, f"port {name} is {len(handle)} bits wide, the model's {width}"

    pairs = int(os.environ.get("EPILAY_PAIRS", 65536))
    table = adder.eafa_table()
    specs = adder._functions()
    failures = 0
    for count, (a, b, slice_in) in enumerate(vectors(pairs), 1):
        dut.A.value = a
        dut.B.value = b
        dut.SLICE_IN.value = slice_in
        await Timer(1, unit="ns")

        # compare every output bit with the model
        expected = adder.add(a, b, table)
        total = read(dut.S)
        carry = read(dut.COUT)
        simulated = None if total is None or carry is None else (carry << 16) | total
        expected_slice = adder.slice_outputs(slice_in, specs)
        simulated_slice = read(dut.SLICE_OUT)
        if simulated != expected or simulated_slice != expected_slice:
            failures += 1
            if failures <= 10:
                dut._log.error(f"A = 0x{a:04x}, B = 0x{b:04x}: sum 0x{expected:05x} expected, "
                               f"{'X' if simulated is None else f'0x{simulated:05x}'} simulated; SLICE_IN "
                               f"{slice_in:03b}: SLICE_OUT {expected_slice:07b} expected, {simulated_slice} simulated")
        if count % 8192 == 0:
            dut._log.info(f"{count} vectors applied, {failures} mismatches")

    dut._log.info(f"{pairs} lower-half pairs applied and compared, with the all-zero and all-one operands; "
                  f"{failures} mismatches")
    assert failures == 0, f"{failures} of {pairs + 2} vectors differ from the model"
