from pathlib import Path

import pytest

from rudas import kit, netlist
from rudas.switchlevel import Analysis, State

DFF = "DFFHQNx2_ASAP7_75t_R"
INVERTER = Path(__file__).parent / "cases" / "netlist" / "inverter.sp"


@pytest.fixture(scope="module")
def flop():
    cell = netlist.read_cell(DFF, kit.netlist_path())
    analysis = Analysis(cell)
    return analysis, analysis.storage()


def test_flop_storage(flop):
    analysis, storage = flop
    assert storage["group"] == "ff"
    assert storage["variables"] == ["IQN", "IQNN"]
    assert storage["attributes"] == {"clocked_on": "CLK", "next_state": "!D"}
    assert analysis.functions() == {"QN": "IQN"}
    assert len(analysis.states) == 8


def test_output_loop_in_either_order(flop):
    analysis, storage = flop
    slave = [loop for loop in analysis.loops
             if any(analysis.drive_graph.has_edge(net, "QN") for net in loop)]
    assert len(analysis.loops) == 2 and len(slave) == 1
    for order in (analysis.loops, analysis.loops[::-1]):
        trial = Analysis(analysis.cell)
        trial.loops = list(order)
        assert trial.output_loops() == slave
    assert storage["loop"] == slave[0]


@pytest.mark.parametrize("agree, disagree, negative", [(3, 1, False), (1, 3, True)])
def test_output_polarity_by_majority(agree, disagree, negative):
    analysis = Analysis.__new__(Analysis)
    analysis.state_net = "S"
    analysis.states = ([State({}, {"S": 1, "Q": 1})] * agree
                       + [State({}, {"S": 1, "Q": 0})] * disagree)
    assert analysis._output_negative("Q") is negative


def test_edge_direction():
    analysis = Analysis.__new__(Analysis)
    assert analysis._edge(0, 1) == "rise"
    assert analysis._edge(1, 0) == "fall"


@pytest.fixture(scope="module")
def inverter():
    return Analysis(netlist.read_cell("INVx1_CASE", INVERTER))


def test_inverter_has_no_loop(inverter):
    assert inverter.loops == []
    assert inverter.directions == {"A": "input", "Y": "output"}
    assert [(state.vector["A"], state.values["Y"]) for state in inverter.states] == [(0, 1), (1, 0)]


def test_inverter_function(inverter):
    assert inverter.functions() == {"Y": "!A"}
