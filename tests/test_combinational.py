"""The combinational cells of the counter: discovery against truth tables, the shipped arcs,
their Liberty family, and the re-run of a point whose output has not settled."""

import itertools
from pathlib import Path
from types import SimpleNamespace

import pytest

from rudas import arccheck, boolean, discover, kit
from rudas.measure import delay
from rudas.measure.probe import UnsettledError
from rudas.measure.waves import Result

TRUTH = {
    "INVx1": lambda a: 1 - a,
    "BUFx2": lambda a: a,
    "NAND2xp5": lambda a, b: 1 - (a & b),
    "NOR2xp33": lambda a, b: 1 - (a | b),
    "AND2x2": lambda a, b: a & b,
    "OR2x2": lambda a, b: a | b,
    "XOR2xp5": lambda a, b: a ^ b,
    "XNOR2xp5": lambda a, b: 1 - (a ^ b),
}
CELLS = [f"{name}_ASAP7_75t_R" for name in TRUTH]


def test_the_configured_set_is_the_tested_one():
    assert kit.load_cells_config()["combinational"] == CELLS


@pytest.fixture(scope="module")
def described():
    return {cell: discover.describe(cell) for cell in CELLS}


@pytest.mark.parametrize("cell", CELLS)
def test_function_is_the_truth_table(described, cell):
    description = described[cell]
    inputs = [pin["name"] for pin in description["pins"] if pin["direction"] == "input"]
    (output,) = [pin for pin in description["pins"] if pin["direction"] == "output"]
    assert description["storage"]["kind"] == "combinational" and not description["loops"]
    assert sorted(inputs) == ["A", "B"][:len(inputs)]

    expected = TRUTH[cell.split("_")[0]]
    tree = boolean.parse(output["function"])
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        assert boolean.evaluate(tree, values) == expected(*(values[pin] for pin in sorted(inputs))), (cell, values)

    # every stable state agrees with it too
    for state in description["states"]:
        vector = state["vector"]
        assert state["values"][output["name"]] == expected(*(vector[pin] for pin in sorted(inputs)))


@pytest.mark.parametrize("cell", CELLS)
def test_every_shipped_arc_is_found(described, cell):
    result = arccheck.compare_cell(described[cell])
    assert result["passed"], arccheck.format_report(cell, result)
    # no arc the kit lacks: XOR2xp5 and XNOR2xp5 carry no non_unate default beside their two
    # conditional groups of opposite sense, as the kit's carry none
    unshipped = {item["key"] for item in result["extra"] if item["reason"] == "the kit has no such arc"}
    assert not unshipped


def test_opposite_senses_leave_no_default(described):
    """A default over a positive and a negative group pairs each input edge with both output
    edges; OpenSTA takes it beside the groups (31.2 against 16.1 ps on a counter stage)."""
    xor = [arc for arc in described["XOR2xp5_ASAP7_75t_R"]["arcs"] if arc["related_pin"] == "B"]
    assert [arc.get("default", True) for arc in xor] == [False]
    nand = [arc for arc in described["NAND2xp5_ASAP7_75t_R"]["arcs"] if arc["related_pin"] == "B"]
    assert [arc.get("default", True) for arc in nand] == [True]


def test_xor_conditional_arcs_carry_their_own_sense(described):
    arcs = [arc for arc in described["XOR2xp5_ASAP7_75t_R"]["arcs"] if arc["related_pin"] == "A"]
    (arc,) = arcs
    assert arc["timing_sense"] == "non_unate"
    assert {minterm["when"]: minterm["timing_sense"] for minterm in arc["minterms"]} == \
        {"!B": "positive_unate", "B": "negative_unate"}
    nand = described["NAND2xp5_ASAP7_75t_R"]["arcs"][0]
    assert [minterm["timing_sense"] for minterm in nand["minterms"]] == ["negative_unate"]


def test_a_missing_combinational_cell_is_named():
    with pytest.raises(kit.KitError) as raised:
        kit.check_cells(CELLS + ["NAND9xp5_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R"][:1] + ["NAND9xp5_ASAP7_75t_R"])
    assert "NAND9xp5_ASAP7_75t_R" in str(raised.value) and "XOR2xp5" not in str(raised.value)


def test_each_family_ships_its_own_cells():
    assert kit.family("NAND2xp5_ASAP7_75t_R") == "SIMPLE" and kit.family("INVx1_ASAP7_75t_L") == "INVBUF"
    assert kit.family("DFFHQNx2_ASAP7_75t_R") is None
    assert kit.liberty_path("tt", cell="INVx1_ASAP7_75t_R").name.startswith("asap7sc7p5t_INVBUF_RVT_TT")
    assert kit.liberty_path("tt", cell="DFFHQNx2_ASAP7_75t_R").name.startswith("asap7sc7p5t_SEQ_RVT_TT")
    config = kit.load_cells_config()
    twice = dict(config, families=dict(config["families"], EXTRA={"liberty": "x", "cells": ["INVx1"]}))
    with pytest.raises(kit.KitError, match="more than one Liberty family"):
        kit.family("INVx1_ASAP7_75t_R", twice)


def test_the_study_starts_from_the_cells_own_shipped_grid():
    slews, loads = kit.shipped_delay_grid("tt", "NAND2xp5_ASAP7_75t_R")
    assert slews[0] == 5.0 and slews[-1] == 320.0
    assert loads[0] == 0.36 and loads[-1] == 23.04


# Settling

class SettleBench:
    """A bench whose output reaches its rail only when a run lasts long enough."""

    def __init__(self, needed):
        self.needed = needed            # (slew, load) -> stop in ps the output needs
        self.cell_name, self.vdd, self.inputs, self.outputs = "NAND2xp5_ASAP7_75t_R", 0.7, ["A", "B"], ["Y"]
        self.state = SimpleNamespace(vector={"A": 0, "B": 1}, values={"A": 0, "B": 1, "Y": 1})
        self.analysis = SimpleNamespace(states=[self.state])
        self.folders = []

    def after(self, state, moves):
        return {"Y": 0}

    def ramp(self, slew):
        return slew / 0.8

    def progress(self, text):
        pass

    def simulate_many(self, jobs, groups):
        found = []
        for _, transients, folder, _, _ in groups:
            self.folders.append(folder.name if folder.parent.name == "run" else f"{folder.parent.name}/{folder.name}")
            part = []
            for transient in transients:
                slew, load = map(float, transient.label.split(","))
                settled = transient.stop >= self.needed[slew, load]
                part.append(Result({"Y": 0.0 if settled else 0.2}, {"Y": (60.0, 70.0, 50.0) if settled else None}))
            found.append(part)
        return found


def test_an_unsettled_point_runs_again_with_a_longer_settle():
    points = [(20.0, 1.44), (20.0, 23.04)]
    short = 50.0 + 25.0 + 150.0 + 8.0 * 1.44
    bench = SettleBench({points[0]: short, points[1]: 50.0 + 25.0 + 2 * (150.0 + 8.0 * 23.04)})
    figures = delay.measure_points(bench, {"state": 0, "pin": "A", "output_edge": "fall"}, points, Path("run"))
    assert figures == [(60.0 - 62.5, 20.0), (60.0 - 62.5, 20.0)]
    # only the heavy point ran again, in a folder of its own
    assert bench.folders == ["part0", "settle2/part0"]


def test_a_point_that_never_settles_fails():
    points = [(20.0, 23.04)]
    bench = SettleBench({points[0]: 1e9})
    with pytest.raises(UnsettledError, match="23.04 fF: Y ends at 0.200 V"):
        delay.measure_points(bench, {"state": 0, "pin": "A", "output_edge": "fall"}, points, Path("run"))
    assert bench.folders == ["part0", "settle2/part0", "settle4/part0"]
