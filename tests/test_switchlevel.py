from pathlib import Path

import pytest

from rudas import kit, libfunction, netlist
from rudas.libfunction import Function
from rudas.measure.delay import delay_arcs, output_edge
from rudas.measure.release import non_sequential_arcs, release_race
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
    assert storage["kind"] == "ff" and storage["clock"] == "CLK" and storage["inverted"] is True
    assert analysis.clock_active == 1 and analysis.data_pins == ["D"] and analysis.async_level == {}
    assert analysis.data_ones() == {(0,)}
    assert libfunction.output_functions(analysis) == {"QN": Function([], True, {(1,)}, set())}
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
    assert output_edge(0, 1) == "rise"
    assert output_edge(1, 0) == "fall"


@pytest.fixture(scope="module")
def inverter():
    return Analysis(netlist.read_cell("INVx1_CASE", INVERTER))


def test_inverter_has_no_loop(inverter):
    assert inverter.loops == []
    assert inverter.directions == {"A": "input", "Y": "output"}
    assert [(state.vector["A"], state.values["Y"]) for state in inverter.states] == [(0, 1), (1, 0)]


def test_inverter_function(inverter):
    assert libfunction.output_functions(inverter) == {"Y": Function(["A"], False, {(0,)}, set())}


# Clock gate

ICG = "ICGx1_ASAP7_75t_R"
SIDES = ["(!ENA * !SE)", "(!ENA * SE)", "(ENA * !SE)", "(ENA * SE)"]


@pytest.fixture(scope="module")
def gate():
    analysis = Analysis(netlist.read_cell(ICG, kit.netlist_path()))
    analysis.storage()
    return analysis


def test_clock_gate_storage(gate):
    assert gate.kind == "latch" and gate.clock_active == 0 and gate.gated_output == "GCLK"
    assert gate.data_pins == ["ENA", "SE"] and libfunction.gate_form(gate) == "and"
    held = libfunction.held_values(gate, ["CLK", "ENA", "SE"])
    assert len(held) == 8 and all(held[(1, enable, test)] == {0, 1} for enable in (0, 1) for test in (0, 1))
    assert held[(0, 0, 0)] == {0} and held[(0, 1, 0)] == held[(0, 0, 1)] == {1}


@pytest.mark.parametrize("cell", [DFF, "DLLx1_ASAP7_75t_R"])
def test_no_gated_output(cell):
    analysis = Analysis(netlist.read_cell(cell, kit.netlist_path()))
    assert analysis.storage()["gated"] is None and analysis.gated_output is None


def test_clock_gate_output_of_another_form(gate, monkeypatch):
    states = [State(s.vector, dict(s.values, GCLK=1 - s.values["GCLK"])) for s in gate.states]
    monkeypatch.setattr(gate, "states", states)
    with pytest.raises(SwitchLevelError, match="neither"):
        libfunction.gate_form(gate)


def test_clock_gate_delay_arcs_keep_rise_and_fall_apart(gate):
    arcs = {arc["timing_type"]: arc for arc in delay_arcs(gate)}
    assert sorted(arcs) == ["combinational", "combinational_fall", "combinational_rise"]
    fall, rise, default = arcs["combinational_fall"], arcs["combinational_rise"], arcs["combinational"]
    assert [m["when"] for m in fall["minterms"]] == SIDES
    assert [m["when"] for m in rise["minterms"]] == SIDES[1:]
    for arc, edge in ((fall, "fall"), (rise, "rise")):
        assert arc["tables"] == [f"cell_{edge}", f"{edge}_transition"] and arc["default"] is False
        assert all(len(m["cases"]) == 1 and m["cases"][0]["output_edge"] == edge for m in arc["minterms"])
    assert default["default_of"] == ["combinational_rise", "combinational_fall"]
    assert [m["when"] for m in default["minterms"]] == ["1"] and default["minterms"][0]["cases"] == []
    assert all(arc["timing_sense"] == "positive_unate" for arc in arcs.values())


def test_latch_data_arc_stays_one_arc():
    analysis = Analysis(netlist.read_cell("DLLx1_ASAP7_75t_R", kit.netlist_path()))
    analysis.storage()
    arcs = [arc for arc in delay_arcs(analysis) if arc["related_pin"] == "D"]
    assert [(arc["timing_type"], "default_of" in arc) for arc in arcs] == [("combinational", False)]


# Flop with asynchronous reset and set

ASYNC = "DFFASRHQNx1_ASAP7_75t_R"


@pytest.fixture(scope="module")
def async_flop():
    analysis = Analysis(netlist.read_cell(ASYNC, kit.netlist_path()))
    return analysis, analysis.storage()


def test_async_flop_storage(async_flop):
    analysis, storage = async_flop
    assert storage["asynchronous"] == {"RESETN": 0, "SETN": 0} and analysis.data_pins == ["D"]
    assert analysis.forced_values("SETN") == {0} and analysis.forced_values("RESETN") == {1}
    assert analysis.both_forced() == ({0}, {0})


def test_second_variable_is_the_complement(async_flop):
    analysis, _ = async_flop
    complement = analysis.complement_net()
    quiet = [s for s in analysis.states if s.vector["RESETN"] and s.vector["SETN"]]
    assert quiet and all(analysis.stored_value(s, complement) == 1 - analysis.stored_value(s) for s in quiet)
    both = [s for s in analysis.states if not s.vector["RESETN"] and not s.vector["SETN"]]
    assert both and all(analysis.stored_value(s) == 0 and analysis.stored_value(s, complement) == 0 for s in both)


def test_no_complement_net_raises(async_flop):
    analysis, _ = async_flop
    trial = Analysis.__new__(Analysis)
    trial.__dict__.update(analysis.__dict__)
    trial.states = [State(s.vector, dict(s.values, **{analysis.complement_net(): s.values[analysis.state_net]}))
                    for s in analysis.states]
    with pytest.raises(SwitchLevelError, match="complement"):
        trial.complement_net()


def non_seq(analysis):
    return {(arc["pin"], arc["related_pin"], arc["timing_type"]): arc for arc in non_sequential_arcs(analysis)}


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
    race = release_race(analysis, low, "RESETN", "SETN")
    assert ("QN", 0, 1) in race
    assert release_race(analysis, low, "SETN", "RESETN") == {(net, b, a) for net, a, b in race}
    decided = {net for net, _, _ in race}
    high = analysis.states[non_seq(analysis)[("RESETN", "SETN", "non_seq_setup_rising")]["minterms"][1]
                           ["cases"][0]["state"]]
    assert decided < {net for net, _, _ in release_race(analysis, high, "RESETN", "SETN")}


def test_flop_without_asynchronous_pins_has_no_non_seq(flop):
    analysis, _ = flop
    assert non_sequential_arcs(analysis) == []
