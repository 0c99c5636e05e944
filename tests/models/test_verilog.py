"""Verilog model tests."""

import itertools
import math
import re

import pytest

from conftest import tool
from epilay import library
from epilay.models import liberty, verilog
from epilay.paths import ROOT

PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);$", re.MULTILINE)


@pytest.fixture
def specs():
    return library.load(ROOT / "cells" / "library.yaml")


@pytest.fixture
def typical(characterised):
    cells, corner = characterised
    return liberty.read(liberty.write(cells, corner))



def test_specify_delays(specs, typical):
    for name, cell in typical["cells"].items():
        text = verilog.write(specs[name], typical)
        paths = PATH.findall(text)
        arcs = [(group["related_pin"], output, group) for output, pin in cell["pins"].items()
                for group in pin["timing"]]
        if specs[name].cls != "logic" or not specs[name].inputs:
            print(f"{name}: {specs[name].cls} cell with {len(specs[name].inputs)} inputs, no specify block")
            assert "specify" not in text and not paths and not arcs
            continue
        assert "index_1[3], index_2[3]" in text and "0.122474 ns" in text

        # match one path per arc to the middle of cell_rise and cell_fall
        assert len(paths) == len(arcs)
        for (related, output, rise, fall), (arc_related, arc_output, group) in zip(paths, arcs, strict=True):
            expected_rise = group["cell_rise"].at(3, 3) / 1e-9
            expected_fall = group["cell_fall"].at(3, 3) / 1e-9
            print(f"{name} {related}->{output}: rise {rise} ns, fall {fall} ns; "
                  f"tables {expected_rise:.7g} and {expected_fall:.7g} ns")
            assert (related, output) == (arc_related, arc_output)
            assert not math.isclose(expected_rise, expected_fall, rel_tol=1e-3)
            assert math.isclose(float(rise), expected_rise, rel_tol=1e-6)
            assert math.isclose(float(fall), expected_fall, rel_tol=1e-6)


def test_compiles(specs, typical, tmp_path):
    for name in typical["cells"]:
        source = tmp_path / f"{name}.v"
        source.write_text(verilog.write(specs[name], typical))
        for defines in ([], ["-DUSE_POWER_PINS"]):
            output = tool(["iverilog", "-g2012", "-Wall", "-gspecify", *defines, "-o", "/dev/null", source.name],
                         tmp_path)
            print(f"{name} {' '.join(defines) or 'without power pins'}: compiled")
            assert output.strip() == "", output


def test_refused(specs, typical):
    # drop an arc
    pin = typical["cells"]["gdi_and2_1"]["pins"]["X"]
    pin["timing"] = [group for group in pin["timing"] if group["related_pin"] != "B"]
    with pytest.raises(verilog.VerilogError) as caught:
        verilog.write(specs["gdi_and2_1"], typical)
    print(f"missing arc: {caught.value}")
    assert "gdi_and2_1" in str(caught.value) and "driven from B" in str(caught.value)

    # ask for a cell that was not characterised
    with pytest.raises(verilog.VerilogError) as caught:
        verilog.write(specs["gdi_or2_1"], typical)
    print(f"missing cell: {caught.value}")
    assert "gdi_or2_1: not in the typical Liberty" in str(caught.value)

    # give a library of another corner
    typical["name"] = "epilay__ss_n40C_1v60"
    with pytest.raises(verilog.VerilogError) as caught:
        verilog.write(specs["inv_1"], typical)
    print(f"other corner: {caught.value}")
    assert "inv_1: the Liberty given is epilay__ss_n40C_1v60" in str(caught.value)


def test_constants():
    cases = {"1": "1'b1", "0": "1'b0", "!0": "~1'b0", "(S&A1)|(!S&A0)": "(S&A1)|(~S&A0)", "A&1": "A&1'b1"}
    for function, expected in cases.items():
        print(f"{function} -> {verilog.expression(function)}")
        assert verilog.expression(function) == expected


def test_tie_cell_with_an_arc_is_refused(specs, typical):
    typical["cells"]["conb_1"]["pins"]["HI"]["timing"] = [{"related_pin": "A"}]
    with pytest.raises(verilog.VerilogError) as caught:
        verilog.write(specs["conb_1"], typical)
    print(f"arc into a tie cell: {caught.value}")
    assert "conb_1: the typical Liberty has an arc A->HI, but A is no input of the cell" in str(caught.value)


def test_tie_cell_simulates(specs, typical, tmp_path):
    (tmp_path / "cell.v").write_text(verilog.write(specs["conb_1"], typical))
    (tmp_path / "testbench.v").write_text("""\
`timescale 1ns/1ps
module testbench;
    wire HI, LO;
    conb_1 dut (.HI(HI), .LO(LO));
    initial begin
        #1;
        $display("levels %b %b", HI, LO);
        $finish;
    end
endmodule
""")
    tool(["iverilog", "-g2012", "-Wall", "-o", "simulation", "testbench.v", "cell.v"], tmp_path)
    output = tool(["vvp", "-n", "simulation"], tmp_path)
    print(f"conb_1: {output.strip()}")
    assert "levels 1 0" in output


def test_function_simulates(specs, typical, tmp_path):
    spec = specs["gdi_eafa_1"]
    inputs, outputs = spec.inputs, spec.outputs
    assert len(inputs) == 3
    (tmp_path / "cell.v").write_text(verilog.write(spec, typical))

    # apply every vector and print the outputs once they have settled
    connections = ", ".join(f".{name}({name})" for name in inputs + outputs)
    formats = " ".join("%b" for _ in inputs + outputs)
    (tmp_path / "testbench.v").write_text(f"""\
`timescale 1ns/1ps
module testbench;
    reg {', '.join(inputs)};
    wire {', '.join(outputs)};
    integer vector;
    {spec.name} dut ({connections});
    initial begin
        for (vector = 0; vector < {2 ** len(inputs)}; vector = vector + 1) begin
            {{{', '.join(inputs)}}} = vector;
            #5;
            $display("vector {formats}", {', '.join(inputs + outputs)});
        end
        $finish;
    end
endmodule
""")
    tool(["iverilog", "-g2012", "-gspecify", "-o", "simulation", "testbench.v", "cell.v"], tmp_path)
    output = tool(["vvp", "-n", "simulation"], tmp_path)

    # compare with library.evaluate
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("vector ")]
    assert len(rows) == 2 ** len(inputs), output
    for row, state in zip(rows, itertools.product((False, True), repeat=len(inputs)), strict=True):
        values = dict(zip(inputs, state))
        expected = ["1" if library.evaluate(spec.functions[name], values) else "0" for name in outputs]
        print(f"{spec.name} {' '.join(f'{k}={int(v)}' for k, v in values.items())}: "
              f"simulated {' '.join(row[len(inputs):])}, expected {' '.join(expected)}")
        assert row[:len(inputs)] == [str(int(value)) for value in state]
        assert row[len(inputs):] == expected
