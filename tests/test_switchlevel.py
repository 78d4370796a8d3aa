from pathlib import Path

import pytest

from rudas import kit, netlist
from rudas.switchlevel import Analysis, State, SwitchLevelError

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


# Flop with asynchronous reset and set

ASYNC = "DFFASRHQNx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def async_flop():
    analysis = Analysis(netlist.read_cell(ASYNC, kit.netlist_path()))
    return analysis, analysis.storage()


def test_async_flop_storage(async_flop):
    analysis, storage = async_flop
    assert storage["attributes"] == {"clocked_on": "CLK", "next_state": "!D", "clear": "!SETN",
                                     "preset": "!RESETN", "clear_preset_var1": "L", "clear_preset_var2": "L"}


def test_second_variable_is_the_complement(async_flop):
    analysis, _ = async_flop
    complement = analysis.complement_net()
    quiet = [s for s in analysis.states if s.vector["RESETN"] and s.vector["SETN"]]
    assert quiet and all(analysis._var(s, complement) == 1 - analysis._var(s) for s in quiet)
    both = [s for s in analysis.states if not s.vector["RESETN"] and not s.vector["SETN"]]
    assert both and all(analysis._var(s) == 0 and analysis._var(s, complement) == 0 for s in both)


def test_no_complement_net_raises(async_flop):
    analysis, _ = async_flop
    trial = Analysis.__new__(Analysis)
    trial.__dict__.update(analysis.__dict__)
    trial.states = [State(s.vector, dict(s.values, **{analysis.complement_net(): s.values[analysis.state_net]}))
                    for s in analysis.states]
    with pytest.raises(SwitchLevelError, match="complement"):
        trial.complement_net()


def non_seq(analysis):
    return {(arc["pin"], arc["related_pin"], arc["timing_type"]): arc for arc in analysis.non_sequential_arcs()}


def test_non_seq_arcs(async_flop):
    analysis, _ = async_flop
    arcs = non_seq(analysis)
    assert sorted(arcs) == [(pin, related, f"non_seq_{kind}_rising")
                            for pin, related in (("RESETN", "SETN"), ("SETN", "RESETN"))
                            for kind in ("hold", "setup")]
    for arc in arcs.values():
        assert arc["tables"] == ["rise_constraint"]
        assert [m["when"] for m in arc["minterms"]] == ["!CLK", "CLK"]
        for minterm in arc["minterms"]:
            states = [analysis.states[case["state"]].vector for case in minterm["cases"]]
            assert sorted(vector["D"] for vector in states) == [0, 1]
            assert all(vector["CLK"] == minterm["side"]["CLK"] and not vector["RESETN"] and not vector["SETN"]
                       for vector in states)


def test_release_race(async_flop):
    analysis, _ = async_flop
    low = analysis.states[non_seq(analysis)[("RESETN", "SETN", "non_seq_setup_rising")]["minterms"][0]
                          ["cases"][0]["state"]]
    race = analysis.release_race(low, "RESETN", "SETN")
    assert ("QN", 0, 1) in race
    assert analysis.release_race(low, "SETN", "RESETN") == {(net, b, a) for net, a, b in race}
    decided = {net for net, _, _ in race}
    high = analysis.states[non_seq(analysis)[("RESETN", "SETN", "non_seq_setup_rising")]["minterms"][1]
                           ["cases"][0]["state"]]
    assert decided < {net for net, _, _ in analysis.release_race(high, "RESETN", "SETN")}


def test_flop_without_asynchronous_pins_has_no_non_seq(flop):
    analysis, _ = flop
    assert analysis.non_sequential_arcs() == []
