"""A second simulation of XOR2xp5_ASAP7_75t_R at tt against its written Liberty: one A edge
under each level of B, in a deck written apart from the characteriser's."""

from pathlib import Path

import pytest

from conftest import written_table
from rudas import kit, netlist, spice

CELL = "XOR2xp5_ASAP7_75t_R"
CORNER = "tt"
WRITTEN = Path(__file__).resolve().parent.parent / "samples" / CORNER / f"{CELL}.lib"
TEMPLATE = Path(__file__).parent / "cases" / "second" / "comb_edge.sp"

PS = 1e-12
FF = 1e-15
RAIL = 0.10
DELAY_SHARE = 0.02
DELAY_FLOOR = 0.8

# deck timing, ps
EDGE_AT = 200.0
SETTLE = 400.0
SETTLE_PER_FF = 30.0
MAX_STEP = 1.0

# B level, the written group's when, and the output edge an A rise gives
CASES = [(0, "!B", "cell_rise", 1), (1, "B", "cell_fall", 0)]


def delay_agrees(measured, written):
    return abs(measured - written) <= max(DELAY_SHARE * abs(written), DELAY_FLOOR)


@pytest.mark.parametrize("measured, written_value, agrees", [
    (100.0, 101.99, True), (100.0, 102.1, False), (102.01, 100.0, False),
    (10.0, 10.79, True), (10.0, 10.81, False), (10.81, 10.0, False),
])
def test_delay_agreement_limits(measured, written_value, agrees):
    assert delay_agrees(measured, written_value) == agrees


def point(table):
    """The middle of the table's grid: slew, load and the written delay there."""
    i, j = len(table.index_1) // 2, len(table.index_2) // 2
    return table.index_1[i], table.index_2[j], table.values[i][j]


@pytest.fixture(scope="module")
def deck_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("second_combinational")
    netlist_file = folder / f"{CELL}.sp"
    netlist_file.write_text(netlist.simulation_netlist(CELL, kit.netlist_path(cell=CELL)))
    ports = " ".join(netlist.read_cell(CELL, kit.netlist_path(cell=CELL)).ports)
    corner = kit.corner(CORNER)
    vdd = float(corner["vdd"])
    fraction = kit.read_header(kit.liberty_path(CORNER)).slew_fraction()
    runner = spice.Ngspice(cache=folder / "cache")

    def run(b_level, slew, load):
        ramp = slew / fraction
        stop = EDGE_AT + ramp / 2 + SETTLE + SETTLE_PER_FF * load
        values = {
            "TITLE": f"{CELL} A rise under B={b_level} at {slew} ps, {load} fF",
            "MODEL": corner["model"], "NETLIST": netlist_file, "TEMP": corner["temp"], "VDD": vdd,
            "A_BEFORE": 0.0, "A_AFTER": vdd, "EDGE_START": (EDGE_AT - ramp / 2) * PS,
            "EDGE_END": (EDGE_AT + ramp / 2) * PS, "B_LEVEL": vdd * b_level, "PORTS": ports, "CELL": CELL,
            "LOAD": load * FF, "PRINT_STEP": MAX_STEP * PS, "STOP": stop * PS, "MAX_STEP": MAX_STEP * PS,
            "BEFORE_AT": (EDGE_AT - ramp / 2 - 1.0) * PS, "HALF": vdd / 2, "END_AT": (stop - 1.0) * PS,
        }
        deck = spice.render(TEMPLATE.read_text(), values)
        found = runner.run(deck, folder / f"b{b_level}_{slew:g}_{load:g}", expect=["y_start", "a_half", "y_half",
                                                                                 "y_end"], name="edge")
        return found, vdd

    return run


@pytest.mark.spice
@pytest.mark.parametrize("b_level, when, name, output_after", CASES)
def test_a_rise_delay_under_each_level_of_b(deck_run, b_level, when, name, output_after):
    table = written_table(WRITTEN, CELL, "Y", "combinational", name, when=when, related_pin="A")
    slew, load, written_delay = point(table)
    found, vdd = deck_run(b_level, slew, load)
    assert abs(found["y_start"] - vdd * (1 - output_after)) <= RAIL * vdd
    assert abs(found["y_end"] - vdd * output_after) <= RAIL * vdd
    measured = (found["y_half"] - found["a_half"]) / PS
    assert delay_agrees(measured, written_delay), (
        f"A rise -> Y {name} when {when} at {slew} ps, {load} fF: {measured:.3f} ps, written {written_delay} ps")


def test_the_two_edges_differ_by_more_than_the_bound():
    """A table written under the other edge would fail the comparison at this point."""
    rise = point(written_table(WRITTEN, CELL, "Y", "combinational", "cell_rise", when="!B", related_pin="A"))[2]
    fall = point(written_table(WRITTEN, CELL, "Y", "combinational", "cell_fall", when="B", related_pin="A"))[2]
    assert not delay_agrees(rise, fall) and not delay_agrees(fall, rise)
