"""The routed block's report against hand reading of the flow's figures and the Liberty tables."""

import bisect
import json
import re
import subprocess

import pytest

from epilay.proof import block, gatesim
from epilay.models import liberty, timing
from epilay.paths import ROOT

pytestmark = pytest.mark.block

BUILD = ROOT / "build"
STAGE = re.compile(r"^\s+(?:(\d+\.\d+)\s+)?(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+([v^])\s+(\S+)/(\w+) \((\w+)\)$")


def interpolate(table: timing.Table, slew: float, load: float) -> float:
    """Bilinear reading of a Liberty table, straight on past its last points as OpenSTA does."""
    def bracket(axis, value):
        index = min(max(bisect.bisect_left(axis, value) - 1, 0), len(axis) - 2)
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    row, u = bracket(table.slews, slew)
    column, v = bracket(table.loads, load)
    corners = [[table.values[row + i][column + j] for j in (0, 1)] for i in (0, 1)]
    return ((1 - u) * (1 - v) * corners[0][0] + (1 - u) * v * corners[0][1]
            + u * (1 - v) * corners[1][0] + u * v * corners[1][1])


def test_figures_of_the_final_report_agree():
    figures = json.loads((BUILD / "block" / "work" / "logs" / "epilay" / block.TOP / "base" / "6_report.json").read_text())
    counts = block.cell_counts((BUILD / "block" / "6_final.v").read_text())
    taps = figures["finish__design__instance__count__class:tap_cell"]
    print(f"netlist {sum(counts.values())} cells and {taps} taps, the flow counts "
          f"{figures['finish__design__instance__count']} instances")
    assert sum(counts.values()) + taps == figures["finish__design__instance__count"]
    share = figures["finish__design__instance__area"] / figures["finish__design__core__area"]
    assert share == pytest.approx(figures["finish__design__instance__utilization"], rel=1e-3)


def test_worst_path_stages_against_the_liberty_tables():
    corner = timing.Corner.named(timing.TYPICAL)
    script = block.sta_script(corner, BUILD).replace(
        "-format full -digits 3", "-format full -digits 4 -fields {slew cap input_pins}")
    path = BUILD / "block" / "sta_stages.tcl"
    path.write_text(script)
    report = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(path)], capture_output=True, text=True,
                            check=True).stdout
    cells = liberty.read((BUILD / "lib" / f"epilay__{corner.name}.lib").read_text())["cells"]

    # pair each cell's input pin line with its output pin line
    stages, last_input = [], None
    for line in report.splitlines():
        match = STAGE.match(line)
        if not match:
            continue
        cap, slew, delay, _, edge, instance, pin, cell = match.groups()
        if cap is None:
            last_input = (instance, pin, float(slew))
        elif last_input and last_input[0] == instance:
            stages.append((cell, last_input[1], pin, last_input[2], float(cap), float(delay), edge))
    assert stages, "no stage of the worst path was read"

    # look each stage up by hand in the table of its edge
    for cell, related, pin, slew, cap, delay, edge in stages:
        arc = next(group for group in cells[cell]["pins"][pin]["timing"] if group["related_pin"] == related)
        table = arc["cell_rise" if edge == "^" else "cell_fall"]
        hand = interpolate(table, slew * 1e-9, cap * 1e-12) * 1e9
        print(f"  {cell} {related}->{pin} {edge}: OpenSTA {delay:.4f} ns, table by hand {hand:.4f} ns "
              f"(slew {slew:.4f} ns, load {cap * 1e3:.2f} fF)")
        assert delay == pytest.approx(hand, rel=0.05, abs=0.002)


def test_routed_netlist_with_an_inverted_output_bit_fails(tmp_path, capsys):
    from test_gatesim import MODELS, PAIRS, planted

    with pytest.raises(gatesim.GateSimError, match="1 of 1 testbench runs failed"):
        gatesim.simulate(planted(BUILD / "block" / "6_final.v", tmp_path), MODELS, tmp_path / "sim", PAIRS)
    assert "A = 0x" in capsys.readouterr().out
