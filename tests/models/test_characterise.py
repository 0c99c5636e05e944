"""Characterisation tests that need no simulation."""

import math

import numpy as np
import pytest

from epilay.models import characterise, timing
from epilay import library
from epilay.models.characterise import Edge
from epilay.paths import ROOT

SPECS = library.load(ROOT / "cells" / "library.yaml")
CORNER = timing.Corner.named(timing.TYPICAL)


def task(name):
    spec = SPECS[name]
    return characterise.Task(name, spec.cls, CORNER, "unused.spice", spec.inputs, spec.outputs,
                             tuple(spec.functions.items()), spec.drive, 1.0, ("VGND", "VNB", "VPB", "VPWR"), "unused")


def test_side_states_of_the_mux_select():
    print("gdi_mux2_1: S moves X only where A0 and A1 differ, and in both senses")
    mux = task("gdi_mux2_1")
    found = characterise.side_states(mux, "S", "X")
    assert found == [{"A0": 0, "A1": 1}, {"A0": 1, "A1": 0}]
    assert characterise.sense(mux, "S", "X", found) == "non_unate"


def test_side_states_of_the_eafa():
    print("gdi_eafa_1: A is negative unate where B and CIN differ; B needs A equal to CIN")
    eafa = task("gdi_eafa_1")
    found = characterise.side_states(eafa, "A", "SUM")
    assert found == [{"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}]
    assert characterise.sense(eafa, "A", "SUM", found) == "negative_unate"
    found = characterise.side_states(eafa, "B", "SUM")
    assert found == [{"A": 0, "CIN": 0}, {"A": 1, "CIN": 1}]
    assert characterise.sense(eafa, "B", "SUM", found) == "positive_unate"


def test_every_input_state_of_a_three_input_cell():
    print("states: eight of three inputs, four when one is left out")
    assert len(characterise.states(("A", "B", "CIN"))) == 8
    assert len({tuple(state.items()) for state in characterise.states(("A", "B", "CIN"))}) == 8
    assert characterise.states(("A", "B", "CIN"), "B") == [{"A": 0, "CIN": 0}, {"A": 0, "CIN": 1},
                                                           {"A": 1, "CIN": 0}, {"A": 1, "CIN": 1}]
    assert characterise.when({"A": 1, "B": 0, "CIN": 1}) == "A&!B&CIN"


@pytest.mark.parametrize("order", ["slow first", "slow last"])
def test_slower_side_state_kept(order):
    print(f"slowest: two side states of unequal delay, {order}, keep the slower at every edge")
    slow = [Edge(300e-12, 80e-12, 5e-15, True), Edge(250e-12, 60e-12, 3e-15, False)]
    fast = [Edge(200e-12, 90e-12, 7e-15, True), Edge(150e-12, 70e-12, 1e-15, False)]
    states = [slow, fast] if order == "slow first" else [fast, slow]
    kept = characterise.slowest(states)
    assert kept["rise"].delay == 300e-12 and kept["fall"].delay == 250e-12
    assert kept["rise"].slew == 90e-12 and kept["fall"].slew == 70e-12
    assert kept["rise"].energy == pytest.approx(6e-15) and kept["fall"].energy == pytest.approx(2e-15)


def test_slowest_needs_both_edges():
    print("slowest: side states that never give a fall are refused")
    with pytest.raises(characterise.CharacteriseError, match="no side state gives a fall"):
        characterise.slowest([[Edge(1e-10, 1e-10, 0.0, True)]])


def test_ramp_meets_its_slew():
    print("pwl: the 20 to 80 % time of the input edge is the table's slew, its middle at the stated time")
    slew, middle, vdd = 122.474e-12, 1e-9, 1.8
    points = np.array(characterise.pwl(0, [(middle, slew)], vdd).split(), float).reshape(-1, 2)
    times, volts = points[:, 0], points[:, 1]
    lower, upper = (np.interp(share * vdd, volts[1:3], times[1:3]) for share in (0.2, 0.8))
    assert upper - lower == pytest.approx(slew, rel=1e-9)
    assert np.interp(0.5 * vdd, volts[1:3], times[1:3]) == pytest.approx(middle, rel=1e-12)
    assert volts[0] == 0 and volts[-1] == vdd


def test_crossings_in_both_directions():
    print("crossings: a rise and a fall of a triangle, each found once")
    times = np.array([0.0, 1.0, 2.0])
    volts = np.array([0.0, 1.0, 0.0])
    assert characterise.crossings(times, volts, 0.5, True).tolist() == [0.5]
    assert characterise.crossings(times, volts, 0.5, False).tolist() == [1.5]
    assert not len(characterise.crossings(times, volts, 1.5, True))


def test_integral_against_hand_calculation():
    print("integral: 2 mA for 1 ns above a 1 mA standing current is 1 pC")
    times = np.array([0.0, 1e-9, 1e-9 + 1e-15, 3e-9])
    current = np.array([2e-3, 2e-3, 1e-3, 1e-3])
    assert characterise.integral(times, current, 0.0, 3e-9, 1e-3) == pytest.approx(1e-12, rel=1e-4)


def test_load_axis_scales_with_drive():
    print("load axis: drive 4 is four times drive 1; the slew axis is the same")
    assert np.allclose(timing.load_axis(4), 4 * np.array(timing.load_axis(1)))
    assert timing.load_axis(1)[-1] == pytest.approx(0.181284e-12)


@pytest.mark.parametrize("values", [(1e-12, 1e-12, 2e-12), (2e-12, 1e-12, 3e-12), (0.0, 1e-12, 2e-12),
                                    (1e-12, math.nan, 2e-12), (1e-12,)])
def test_bad_axis_refused(values):
    print(f"axis: {values} is refused")
    with pytest.raises(timing.TimingError):
        timing.axis(values, "load")


@pytest.mark.parametrize("drive", [0, -1, 1.5, True])
def test_bad_drive_refused(drive):
    print(f"load axis: drive {drive!r} is refused")
    with pytest.raises(timing.TimingError, match="drive"):
        timing.load_axis(drive)


def test_unknown_corner_refused():
    print("corner: a name that is not a characterisation corner is refused")
    with pytest.raises(timing.TimingError, match="no corner 'ff_n40C_1v95'"):
        timing.Corner.named("ff_n40C_1v95")


def test_area_from_layout(tmp_path):
    print("area: width times height of the layout description; a missing or garbled one fails")
    (tmp_path / "good.json").write_text('{"template": {"width": 960, "height": 3330}}')
    assert characterise.area("good", tmp_path) == pytest.approx(3.1968)
    with pytest.raises(characterise.CharacteriseError, match="no layout"):
        characterise.area("absent", tmp_path)
    (tmp_path / "bad.json").write_text('{"cell": "bad"}')
    with pytest.raises(characterise.CharacteriseError, match="not a layout description"):
        characterise.area("bad", tmp_path)


def test_signed_cells(tmp_path):
    print("cell list: read from the sign-off file's library; missing or garbled files fail")
    assert "gdi_eafa_1" in characterise.signed_cells(ROOT / "signoff" / "epilay.toml")
    with pytest.raises(characterise.CharacteriseError, match="no such sign-off file"):
        characterise.signed_cells(tmp_path / "absent.toml")
    (tmp_path / "bad.toml").write_text("[library]\nlayout = 'x'\n")
    with pytest.raises(characterise.CharacteriseError, match="no \\[library\\] cells list"):
        characterise.signed_cells(tmp_path / "bad.toml")


def test_missing_netlist_fails(tmp_path):
    print("a cell whose extracted netlist is missing fails with the cell and corner named")
    missing = characterise.dataclasses.replace(task("inv_1"), netlist=str(tmp_path / "inv_1.spice"),
                                               folder=str(tmp_path / "run"))
    with pytest.raises(characterise.CharacteriseError, match="inv_1 tt_025C_1v80: circuit: no extracted netlist"):
        characterise.Bench(missing)


class Recorded:
    """Stands in for a session: every edge, input point and leakage state gives fixed figures."""

    def __init__(self):
        self.transients = 0
        self.leaked = []
        self.session = self

    def command(self, text, bench):
        pass

    def arc_point(self, related, pin, state, slew, load):
        return [Edge(50e-12, 40e-12, 1e-15, True), Edge(40e-12, 30e-12, 1e-15, False)]

    def input_point(self, related, state, slew, load):
        return 1e-15, 1e-15, 0.0, 0.0

    def leakage(self, levels):
        self.leaked.append(levels)
        return 2e-12


@pytest.mark.parametrize("name, inputs, states", [("conb_1", 0, 1), ("inv_1", 1, 2)])
def test_leakage_states_and_pins_by_input_count(name, inputs, states):
    print(f"{name}: {inputs} inputs give {states} leakage states, and arcs only from inputs")
    bench = Recorded()
    cell = characterise._characterise(task(name), bench, timing.SLEWS, timing.LOADS)
    assert len(bench.leaked) == states and len(cell.leakage) == states
    assert len(cell.arcs) == inputs * len(SPECS[name].outputs)
    assert [pin.direction for pin in cell.pins].count("input") == inputs
    outputs = [pin for pin in cell.pins if pin.direction == "output"]
    assert [pin.name for pin in outputs] == list(SPECS[name].outputs)
    assert all(pin.max_capacitance == timing.LOADS[-1] for pin in outputs)
    if not inputs:
        assert cell.leakage == {"": 2e-12} and bench.leaked == [{}]
        assert {pin.name: pin.function for pin in outputs} == {"HI": "1", "LO": "0"}


def test_tie_cell_without_netlist_fails(tmp_path):
    print("conb_1, which has no inputs, fails like any other cell when its extracted netlist is missing")
    missing = characterise.dataclasses.replace(task("conb_1"), netlist=str(tmp_path / "conb_1.spice"),
                                               folder=str(tmp_path / "run"))
    with pytest.raises(characterise.CharacteriseError, match="conb_1 tt_025C_1v80: circuit: no extracted netlist"):
        characterise.Bench(missing)
