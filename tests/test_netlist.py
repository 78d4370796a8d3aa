import dataclasses
from pathlib import Path

import pytest

from rudas import boolean, kit, netlist
from rudas.boolean import ExpressionError
from rudas.netlist import NetlistError

CASES = Path(__file__).parent / "cases" / "netlist"
INVERTER = "INVx1_CASE"
DFF = "DFFHQNx2_ASAP7_75t_R"


@pytest.mark.parametrize("name, message", [
    ("unclosed", "never closed"),
    ("short_device", INVERTER),
    ("unknown_subckt", "unknown subckt"),
])
def test_garbled_netlist(name, message):
    with pytest.raises(NetlistError, match=message):
        netlist.read_cell(INVERTER, CASES / f"{name}.sp")


def test_parasitic_net_collapses():
    cell = netlist.read_cell(INVERTER, CASES / "inverter.sp")
    assert cell.nets == ["A", "VDD", "VSS", "Y"]
    assert cell.aliases["A"] == ["A", "N_M0_g", "N_M1_g"]
    assert cell.inner["A"] == [("x_PM_INVx1_CASE%A", "6"), ("x_PM_INVx1_CASE%A", "7")]
    assert {device.gate for device in cell.devices} == {"A"}


def test_simulation_copy():
    text = netlist.simulation_netlist(INVERTER, CASES / "inverter.sp")
    lines = text.splitlines()
    assert lines.index(".subckt PM_INVx1_CASE%A vss 5 1 2") < lines.index(".subckt INVx1_CASE VSS VDD A Y")
    devices = [line for line in lines if line[:1] in "MN"]
    assert [line.split()[0] for line in devices] == ["N0", "N1"]
    assert all(" W=" not in line and "nfin=2" in line for line in devices)
    assert "$w=1.3e-08" in text


@pytest.fixture(scope="module")
def flop():
    return (netlist.read_cell(DFF, kit.netlist_path()),
            netlist.read_schematic_cell(DFF, kit.schematic_path()))


def test_layout_matches_schematic(flop):
    assert netlist.isomorphic(*flop)


@pytest.mark.parametrize("cell", kit.load_cells_config()["first_set"])
def test_first_set_layout_matches_schematic(cell):
    layout = netlist.read_cell(cell, kit.netlist_path())
    schematic = netlist.read_schematic_cell(cell, kit.schematic_path())
    assert netlist.isomorphic(layout, schematic)


def test_schematic_with_device_removed(flop):
    layout, schematic = flop
    assert not netlist.isomorphic(layout, dataclasses.replace(schematic, devices=schematic.devices[1:]))


def test_schematic_with_gate_moved(flop):
    layout, schematic = flop
    devices = [dataclasses.replace(device, gate="net29") if device.name == "MM16" else device
               for device in schematic.devices]
    assert any(device.name == "MM16" for device in schematic.devices)
    assert not netlist.isomorphic(layout, dataclasses.replace(schematic, devices=devices))


# Boolean expressions

def test_parse():
    assert boolean.parse("!A*B") == ("and", ("not", ("name", "A")), ("name", "B"))
    assert boolean.parse("A' B") == boolean.parse("!A & B")
    assert boolean.parse("A+B^C") == ("or", ("name", "A"), ("xor", ("name", "B"), ("name", "C")))


def test_truth_set_and_equivalence():
    assert boolean.truth_set("A+B", ["A", "B"]) == {(0, 1), (1, 0), (1, 1)}
    assert boolean.truth_set("!(A*B)", ["A", "B"]) == {(0, 0), (0, 1), (1, 0)}
    assert boolean.equivalent("D*!SE", "!SE*D", ["D", "SE"])
    assert boolean.equivalent("A^B", "(A*!B)+(!A*B)", ["A", "B"])
    assert not boolean.equivalent("A+B", "A*B", ["A", "B"])


def test_sum_of_products_with_dont_care():
    variables = ["A", "B", "C"]
    assert boolean.sum_of_products({(1, 1, 0)}, variables) == "(A * B * !C)"
    assert boolean.sum_of_products({(1, 1, 0)}, variables, {(1, 1, 1)}) == "(A * B)"
    assert boolean.sum_of_products({(0, 1, 0), (0, 1, 1)}, variables, {(1, 1, 0), (1, 1, 1)}) == "B"


@pytest.mark.parametrize("text", ["A*(B+C", "A+*B", "A $ B", "", "A*B)"])
def test_garbled_expression(text):
    with pytest.raises(ExpressionError):
        boolean.parse(text)


def test_unknown_name():
    with pytest.raises(ExpressionError, match="SI"):
        boolean.truth_set("D*SI", ["D", "SE"])
