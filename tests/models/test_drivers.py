"""Driver bench tests."""

import re

import pytest

from epilay import library
from epilay.models import drivers
from epilay.paths import ROOT

SPECS = library.load(ROOT / "cells" / "library.yaml")
FF = 1e-15


def pin(capacitance_ff, fanout_load=None):
    entry = {"capacitance": capacitance_ff * FF}
    if fanout_load is not None:
        entry["fanout_load"] = fanout_load
    return entry


def liberty(max_capacitance_ff, max_fanout=None, capacitance_ff=9.0, fanout_load=None):
    """A library of one driver and the receivers of the mix, all with one pin capacitance."""
    driver = {"max_capacitance": max_capacitance_ff * FF}
    if max_fanout is not None:
        driver["max_fanout"] = max_fanout
    return {"cells": {"inv_1": {"pins": {"Y": driver}},
                      "gdi_or2_1": {"pins": {"B": pin(capacitance_ff, fanout_load)}},
                      "gdi_mux2_1": {"pins": {"A0": pin(capacitance_ff, fanout_load),
                                              "A1": pin(capacitance_ff, fanout_load)}}}}


MIX = [drivers.Receiver("gdi_or2_1", "B", (("A", False),), (("A", True),)),
       drivers.Receiver("gdi_mux2_1", "A0", (("A1", False), ("S", False)), (("A1", True), ("S", True))),
       drivers.Receiver("gdi_mux2_1", "A1", (("A0", False), ("S", True)), (("A0", True), ("S", False)))]


# receivers that the Liberty allows

def test_capacitance_just_within_and_just_past():
    loads = [(9 * FF, 1.0)] * 3
    assert drivers.allowed(27 * FF, None, loads) == 3
    assert drivers.allowed(26.99 * FF, None, loads) == 2


def test_fanout_just_within_and_just_past():
    loads = [(1 * FF, 1.0), (1 * FF, 2.0)]
    assert drivers.allowed(100 * FF, 4.0, loads) == 3
    assert drivers.allowed(100 * FF, 3.99, loads) == 2


def test_gate_pins_count_no_fanout():
    assert drivers.allowed(30 * FF, 2.0, [(3 * FF, 0.0)]) == 10


def test_receiver_without_capacitance_is_refused():
    with pytest.raises(drivers.DriverError, match="no capacitance"):
        drivers.allowed(30 * FF, None, [(0.0, 1.0)])


def test_no_receivers_is_refused():
    with pytest.raises(drivers.DriverError, match="no receivers"):
        drivers.allowed(30 * FF, None, [])


@pytest.mark.parametrize("first, second", [(27, 45), (45, 27)])
def test_count_is_the_greatest_over_the_corners(first, second):
    libraries = {"tt": liberty(first), "ss": liberty(second)}
    found = drivers.counts(libraries, [("inv_1", "Y")], MIX)
    print(f"max_capacitance {first} and {second} fF give {found}")
    assert found == {("inv_1", "Y"): 5}


def test_pin_without_fanout_load_counts_none():
    found = drivers.counts({"tt": liberty(90, max_fanout=4)}, [("inv_1", "Y")], MIX)
    assert found == {("inv_1", "Y"): 10}


def test_fanout_bound_of_the_liberty_is_taken():
    found = drivers.counts({"tt": liberty(1000, max_fanout=6, fanout_load=1.0)}, [("inv_1", "Y")], MIX)
    assert found == {("inv_1", "Y"): 6}


def test_driver_without_max_capacitance_is_refused():
    library_text = liberty(100)
    del library_text["cells"]["inv_1"]["pins"]["Y"]["max_capacitance"]
    with pytest.raises(drivers.DriverError, match="inv_1 Y has no max_capacitance"):
        drivers.counts({"tt": library_text}, [("inv_1", "Y")], MIX)


def test_receiver_missing_from_the_liberty_is_refused():
    library_text = liberty(100)
    del library_text["cells"]["gdi_mux2_1"]["pins"]["A1"]
    with pytest.raises(drivers.DriverError, match="the Liberty has no 'A1'"):
        drivers.counts({"tt": library_text}, [("inv_1", "Y")], MIX)


def test_missing_liberty_file_is_refused(tmp_path):
    with pytest.raises(drivers.DriverError, match="not built"):
        drivers.read_libraries(tmp_path)


def test_garbled_liberty_file_is_refused(tmp_path):
    for corner in ("tt_025C_1v80", "ss_n40C_1v60", "ss_125C_1v60"):
        (tmp_path / f"epilay__{corner}.lib").write_text("library (x) { cell (\n")
    with pytest.raises(drivers.DriverError):
        drivers.read_libraries(tmp_path)


# the mix and the drivers

def test_pass_diffusion_pins_of_the_library():
    found = drivers.diffusion_pins(SPECS, ["inv_1", "gdi_and2_1", "gdi_or2_1", "gdi_mux2_1", "gdi_eafa_1"])
    print(f"pins on diffusion: {found}")
    assert found == {"inv_1": [], "gdi_and2_1": [], "gdi_or2_1": ["B"], "gdi_mux2_1": ["A0", "A1"],
                     "gdi_eafa_1": []}


def test_cells_of_gate_inputs_alone_give_no_receivers():
    with pytest.raises(drivers.DriverError, match="no drawn cell has an input pin on diffusion"):
        drivers.receivers_of(SPECS, ["inv_1", "gdi_and2_1"])


def test_missing_schematic_gives_no_receivers(tmp_path):
    with pytest.raises(drivers.DriverError):
        drivers.receivers_of(SPECS, ["gdi_or2_1"], tmp_path)


def test_driving_outputs_leave_out_a_constant_one():
    assert drivers.driving(SPECS, ["conb_1", "inv_1"]) == [("conb_1", "LO"), ("inv_1", "Y")]


def test_mix_takes_each_cell_in_turn():
    found = drivers.mix(SPECS, {"gdi_or2_1": ["B"], "gdi_mux2_1": ["A0", "A1"], "gdi_mux2_2": ["A0", "A1"]})
    assert [(receiver.cell, receiver.pin, dict(receiver.side), dict(receiver.preset)) for receiver in found] == [
        ("gdi_or2_1", "B", {"A": False}, {"A": True}),
        ("gdi_mux2_1", "A0", {"A1": False, "S": False}, {"A1": True, "S": True}),
        ("gdi_mux2_2", "A0", {"A1": False, "S": False}, {"A1": True, "S": True}),
        ("gdi_mux2_1", "A1", {"A0": False, "S": True}, {"A0": True, "S": False}),
        ("gdi_mux2_2", "A1", {"A0": False, "S": True}, {"A0": True, "S": False})]


def test_pin_that_no_state_lets_the_output_follow_is_refused():
    with pytest.raises(drivers.DriverError, match="no state of the other inputs lets Y follow A"):
        drivers.follow_state(SPECS["inv_1"], "A")


def test_driver_steps_take_the_output_from_one_to_zero():
    for name in ("inv_1", "buf_2", "gdi_and2_1", "gdi_or2_1", "gdi_mux2_1", "gdi_eafa_1"):
        spec = SPECS[name]
        for output in spec.outputs:
            steps = drivers.driver_steps(spec, output)
            values = [library.evaluate(spec.functions[output], dict(step)) for step in steps]
            moved = [pin for pin in spec.inputs if dict(steps[0])[pin] != dict(steps[1])[pin]]
            print(f"{name} {output}: {steps}")
            assert values == [True, False] and len(moved) == 1


def test_tie_cell_holds_for_two_steps():
    assert drivers.driver_steps(SPECS["conb_1"], "LO") == ((), ())


def test_pin_that_no_state_holds_at_one_is_refused():
    with pytest.raises(drivers.DriverError, match="no state of the other inputs holds X at 1 whatever A0"):
        drivers.preset_state(SPECS["gdi_and2_1"].__class__(
            "odd", "logic", SPECS["gdi_mux2_1"].ports, {"X": "A0&S"}, 1, "sky130_fd_sc_hd__mux2_1", ()), "A0")


# the deck

def generated(count: int = 3) -> str:
    found = drivers.cases(SPECS, ["inv_1", "conb_1"], MIX, {("inv_1", "Y"): count, ("conb_1", "LO"): 2})
    return drivers.deck(found, SPECS)


def measures(text: str) -> dict[str, str]:
    return dict(re.findall(r"^\.meas tran (\S+) find v\((\S+)\)", text, re.MULTILINE))


def test_deck_places_the_counted_receivers_with_their_loads():
    text = generated(4)
    receivers = re.findall(r"^xr\d+_inv_1_y .* (\S+)$", text, re.MULTILINE)
    loads = re.findall(r"^xload\d_x_r\d+_inv_1_y .* inv_1$", text, re.MULTILINE)
    print(f"receivers on inv_1: {receivers}")
    assert receivers == ["gdi_or2_1", "gdi_mux2_1", "gdi_mux2_1", "gdi_or2_1"]
    assert len(loads) == 4 * 4


def test_deck_puts_every_receiver_on_the_net_with_its_side_state():
    text = generated(3)
    ports = {name: spec.port_names for name, spec in SPECS.items()}
    for line in re.findall(r"^xr\d+_inv_1_y .*$", text, re.MULTILINE):
        *nets, cell = line.split()[1:]
        wired = dict(zip(ports[cell], nets))
        receiver = next(receiver for receiver in MIX if receiver.cell == cell and wired[receiver.pin] == "net_inv_1_y")
        for side, value in receiver.side:
            assert wired[side] == ("vdd" if value else "0")


def test_figures_take_every_read_of_their_level():
    text = generated(3)
    read = measures(text)
    high = re.search(r"^\.meas tran inv_1_high_pct param='(.*)'$", text, re.MULTILINE).group(1)
    low = re.search(r"^\.meas tran inv_1_low_pct param='(.*)'$", text, re.MULTILINE).group(1)
    highs = {name for name in read if name.startswith("inv_1_y") and name.endswith("_v0")}
    lows = {name for name in read if name.startswith("inv_1_y") and name.endswith("_v1")}
    print(f"high reads {sorted(highs)}")
    assert len(highs) == len(lows) == 4
    assert set(re.findall(r"inv_1_y\w*", high)) == highs
    assert set(re.findall(r"inv_1_y\w*", low)) == lows


def test_tie_cell_lets_its_receivers_fall_onto_its_net():
    text = generated(3)
    high = re.search(r"^\.meas tran conb_1_high_pct param='(.*)'$", text, re.MULTILINE).group(1)
    low = re.search(r"^\.meas tran conb_1_low_pct param='(.*)'$", text, re.MULTILINE).group(1)
    print(f"conb_1 high: {high}\nconb_1 low: {low}")

    # the receivers start at 1 and read 0 once they follow the net, which reads 0 throughout
    assert set(re.findall(r"conb_1_lo_r\d_x_v\d", high)) == {"conb_1_lo_r1_x_v0", "conb_1_lo_r2_x_v0"}
    assert set(re.findall(r"conb_1_lo\w*_v\d", low)) == {"conb_1_lo_v0", "conb_1_lo_v1", "conb_1_lo_r1_x_v1",
                                                          "conb_1_lo_r2_x_v1"}
    assert "conb_1_hi_" not in text

    # the or2 receiver's A falls and the mux receiver's S and A1 fall, each from its preset
    sources = dict(re.findall(r"^v(side\d_conb_1_lo) \S+ 0 (pwl\(.*\))$", text, re.MULTILINE))
    assert set(sources.values()) == {"pwl(0 {vdd} 50n {vdd} 50.1n 0)"}
    receivers = re.findall(r"^xr\d_conb_1_lo (.*)$", text, re.MULTILINE)
    assert receivers[0].split()[:2] == ["side0_conb_1_lo", "net_conb_1_lo"]
    assert receivers[1].split()[:3] == ["net_conb_1_lo", "side0_conb_1_lo", "side0_conb_1_lo"]


def test_constant_one_never_falls():
    assert not drivers.falls(SPECS["conb_1"], "HI")
    assert drivers.falls(SPECS["conb_1"], "LO")
    assert drivers.falls(SPECS["inv_1"], "Y")


def test_driver_input_falls_onto_the_low_step():
    text = generated(3)
    source = re.search(r"^va_inv_1_y a_inv_1_y 0 (.*)$", text, re.MULTILINE).group(1)
    assert source == "pwl(0 0 50n 0 50.1n {vdd})"
    assert ".tran 0.1n 100n 0 1n" in text
