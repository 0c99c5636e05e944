"""Datasheet-point reader tests."""


import pytest

from epilay.studies import kitpoint
from epilay.paths import ROOT


TABLE = """cell_rise ("t") {
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
    values ("1.0, 2.0", \\
            "3.0, 4.0");
}"""


def library(first: float, second: float) -> str:
    def power(related, value):
        return f"""internal_power () {{
                related_pin : "{related}";
                rise_power ("p") {{ index_1 ("0.1, 0.2"); index_2 ("0.001, 0.02"); values ("{value}, {value}", "{value}, {value}"); }}
                fall_power ("p") {{ index_1 ("0.1, 0.2"); index_2 ("0.001, 0.02"); values ("{value}, {value}", "{value}, {value}"); }}
            }}"""
    return f"""library (x) {{
    cell ("c") {{
        pin ("Y") {{
            direction : "output";
            {power("A", first)}
            {power("B", second)}
            timing () {{ related_pin : "A"; {TABLE} }}
        }}
    }}
}}"""


def test_table_at_grid_points_and_between():
    assert kitpoint.table_at(TABLE, 0.1, 0.01) == pytest.approx(1.0, abs=1e-12)
    assert kitpoint.table_at(TABLE, 0.2, 0.02) == pytest.approx(4.0, abs=1e-12)
    assert kitpoint.table_at(TABLE, 0.15, 0.015) == pytest.approx(2.5, abs=1e-12)


def test_table_runs_on_past_its_end():
    assert kitpoint.table_at(TABLE, 0.3, 0.01) == pytest.approx(5.0, abs=1e-12)


def test_worst_related_pin_in_both_orders():
    assert kitpoint.energy_of_cycle(library(0.002, 0.005), "c", 1) == pytest.approx(0.010e-12, abs=1e-20)
    assert kitpoint.energy_of_cycle(library(0.005, 0.002), "c", 1) == pytest.approx(0.010e-12, abs=1e-20)


def test_slowest_arc_is_read():
    # slew 0.122 ns and load 9.52 fF, inside the table
    expected = kitpoint.table_at(TABLE, kitpoint.SLEW_NS, kitpoint.LOAD_PF)
    assert kitpoint.slowest_arc(library(0.002, 0.005), "c", 1) == pytest.approx(expected * 1e-9, abs=1e-18)


@pytest.mark.parametrize("first, second", [(1.0, 7.0), (7.0, 1.0)])
def test_slowest_of_two_conditional_arcs_in_both_orders(first, second):
    def arc(value):
        return f"""timing () {{ related_pin : "A"; when : "B";
                cell_rise ("t") {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); values ("{value}, {value}", "{value}, {value}"); }} }}"""
    text = library(0.002, 0.005).replace('timing () { related_pin : "A";', f'{arc(first)}\n{arc(second)}\ntiming () {{ related_pin : "A";', 1)
    print(f"arcs of {first} and {second} ns beside the table: {kitpoint.slowest_arc(text, 'c', 1) * 1e9:.3f} ns")
    assert kitpoint.slowest_arc(text, "c", 1) == pytest.approx(7.0e-9, abs=1e-15)


def test_missing_cell_fails():
    with pytest.raises(kitpoint.PointError, match="no cell nokit_cell"):
        kitpoint.energy_of_cycle(library(0.002, 0.005), "nokit_cell", 1)


def test_garbled_table_fails():
    with pytest.raises(kitpoint.PointError, match="do not fit"):
        kitpoint.table_at(TABLE.replace('"3.0, 4.0"', '"3.0"'), 0.1, 0.01)


def test_table_without_index_fails():
    with pytest.raises(kitpoint.PointError, match="no index_2"):
        kitpoint.table_at(TABLE.replace('index_2 ("0.01, 0.02");', ""), 0.1, 0.01)


def flat(cell: str, delays: dict[str, float]) -> str:
    arcs = "".join(f"""timing () {{ related_pin : "{pin}"; cell_rise ("t") {{ index_1 ("0.1, 0.2");
                index_2 ("0.01, 0.02"); values ("{delay}, {delay}", "{delay}, {delay}"); }} }}
            """ for pin, delay in delays.items())
    return f"""cell ("{cell}") {{
        pin ("X") {{
            direction : "output";
            {arcs}
        }}
    }}"""


def pair(first: dict[str, float], second: dict[str, float]) -> str:
    return f"library (x) {{\n{flat('cell_1', first)}\n{flat('cell_2', second)}\n}}"


@pytest.mark.parametrize("delay, held", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_held_drive_limit_on_both_sides(delay, held):
    text = pair({"A": 1.0}, {"A": delay})
    print(f"cell_2 at {delay} ns against cell_1 at 1.0 ns")
    if held:
        assert kitpoint.held_drive(text, "cell_2", 2, "cell_1") == (("X", "A", "cell_rise"), pytest.approx(delay))
    else:
        with pytest.raises(kitpoint.PointError, match="past 0.85 to 1.15"):
            kitpoint.held_drive(text, "cell_2", 2, "cell_1")


@pytest.mark.parametrize("first, second", [(1.10, 1.20), (1.20, 1.10)])
def test_held_drive_takes_the_worst_arc_in_both_orders(first, second):
    text = pair({"A": 1.0, "B": 1.0}, {"A": first, "B": second})
    with pytest.raises(kitpoint.PointError, match="1.200 times the cell_rise of cell_1 from (A|B) to X"):
        kitpoint.held_drive(text, "cell_2", 2, "cell_1")


def test_held_drive_without_its_reference_fails():
    with pytest.raises(kitpoint.PointError, match="no cell cell_1"):
        kitpoint.held_drive(f"library (x) {{\n{flat('cell_2', {'A': 1.0})}\n}}", "cell_2", 2, "cell_1")


def test_held_drive_with_an_arc_missing_fails():
    with pytest.raises(kitpoint.PointError, match="differ in their arcs: X/B/cell_rise"):
        kitpoint.held_drive(pair({"A": 1.0, "B": 1.0}, {"A": 1.0}), "cell_2", 2, "cell_1")


# The load doubles the delay's share of the output stage. At ss, -40 C the restoring stage takes most of
# every arc, so the drive is held at the typical corner.
def test_mux2_2_at_twice_the_load_keeps_the_delay_of_mux2_1():
    text = kitpoint.read(ROOT / "lib" / "epilay__tt_025C_1v80.lib")
    (pin, related, kind), ratio = kitpoint.held_drive(text, "gdi_mux2_2", 2, "gdi_mux2_1")
    print(f"gdi_mux2_2 at 19.04 fF against gdi_mux2_1 at 9.52 fF: worst arc {related} to {pin} {kind}, {ratio:.3f}")


def test_mux2_1_at_twice_the_load_is_refused():
    text = kitpoint.read(ROOT / "lib" / "epilay__tt_025C_1v80.lib")
    with pytest.raises(kitpoint.PointError, match="gdi_mux2_1 at 2 times the load"):
        kitpoint.held_drive(text, "gdi_mux2_1", 2, "gdi_mux2_1")
