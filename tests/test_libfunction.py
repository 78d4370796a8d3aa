import itertools
from pathlib import Path

import pytest

from rudas import kit, libcheck, libfunction, libread, netlist
from rudas.libcheck import LibertyError
from rudas.switchlevel import Analysis, State, SwitchLevelError

DFF = "DFFHQNx2_ASAP7_75t_R"
ICG = "ICGx1_ASAP7_75t_R"
ASYNC = "DFFASRHQNx1_ASAP7_75t_R"
INVERTER = Path(__file__).parent / "cases" / "netlist" / "inverter.sp"


def discovered(cell_name):
    analysis = Analysis(netlist.read_cell(cell_name, kit.netlist_path()))
    analysis.storage()
    return analysis


@pytest.fixture(scope="module")
def flop():
    return discovered(DFF)


@pytest.fixture(scope="module")
def gate():
    return discovered(ICG)


# ff and latch groups

def test_flop_group(flop):
    assert libfunction.storage_group(flop) == {"group": "ff", "variables": ["IQN", "IQNN"],
                                               "attributes": {"clocked_on": "CLK", "next_state": "!D"}}
    assert libfunction.functions(flop) == {"QN": "IQN"}


def test_latch_group():
    latch = discovered("DLLx1_ASAP7_75t_R")
    assert libfunction.storage_group(latch) == {"group": "latch", "variables": ["IQ", "IQN"],
                                                "attributes": {"enable": "!CLK", "data_in": "D"}}
    assert libfunction.functions(latch) == {"Q": "IQ"}


def test_async_flop_group():
    group = libfunction.storage_group(discovered(ASYNC))
    assert group["attributes"] == {"clocked_on": "CLK", "next_state": "!D", "clear": "!SETN",
                                   "preset": "!RESETN", "clear_preset_var1": "L", "clear_preset_var2": "L"}


def test_storage_of_another_kind_raises(flop, monkeypatch):
    monkeypatch.setattr(flop, "kind", "statetable")
    with pytest.raises(LibertyError, match="no Liberty group holds a storage of kind 'statetable'"):
        libfunction.storage_group(flop)


def test_inverter_function():
    inverter = Analysis(netlist.read_cell("INVx1_CASE", INVERTER))
    assert libfunction.functions(inverter) == {"Y": "!A"}


# Clock gate

def kit_statetable(cell_name):
    (group,) = libread.read(kit.liberty_path("tt"), [cell_name]).cell(cell_name).all("statetable")
    return group.names, group.get("table")


def statetable_truth(table):
    """Next-state letter of every input vector of a statetable with `-` in the current column."""
    truth = {}
    for row in table.replace("\\", " ").split(","):
        inputs, current, following = (field.split() for field in row.split(":"))
        assert current == ["-"]
        choices = [(0, 1) if level == "-" else ("LH".index(level),) for level in inputs]
        for vector in itertools.product(*choices):
            assert vector not in truth
            truth[vector] = following[0]
    return truth


def test_clock_gate_form(gate):
    form = libfunction.clock_gate(gate)
    assert form["cell_attributes"] == {"clock_gating_integrated_cell": "latch_posedge_precontrol"}
    assert form["pin_attributes"] == {"CLK": {"clock_gate_clock_pin": True}, "ENA": {"clock_gate_enable_pin": True},
                                      "SE": {"clock_gate_test_pin": True}, "GCLK": {"clock_gate_out_pin": True}}
    assert form["internal_pin"] == "IQ" and form["state_function"] == "(CLK * IQ)"
    assert form["statetable"]["variables"] == ["CLK ENA SE", "IQ"]
    assert form["statetable"]["attributes"]["table"] == "L L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N"


def test_clock_gate_statetable_meets_the_kit_by_truth(gate):
    ours = libfunction.clock_gate(gate)["statetable"]
    variables, table = kit_statetable(ICG)
    assert ours["variables"] == variables
    truth = statetable_truth(ours["attributes"]["table"])
    assert len(truth) == 8 and truth == statetable_truth(table)


def test_clock_gate_statetable_passes_the_check(gate):
    pins = {pin: {"direction": "input"} for pin in gate.inputs}
    pins["IQ"] = {"direction": "internal", "internal_node": "IQ"}
    libcheck.check_statetable(libfunction.clock_gate(gate)["statetable"], pins, ICG)


def test_clock_gate_needs_a_named_test_pin(gate, monkeypatch):
    monkeypatch.setattr(libfunction, "TEST_PINS", {"TE"})
    with pytest.raises(LibertyError, match="not one enable"):
        libfunction.clock_gate(gate)


@pytest.mark.parametrize("cell", [DFF, "DLLx1_ASAP7_75t_R"])
def test_no_clock_gate_without_a_gated_output(cell):
    with pytest.raises(LibertyError, match="no output gated"):
        libfunction.clock_gate(discovered(cell))


def test_clock_gate_output_of_another_form(gate, monkeypatch):
    states = [State(s.vector, dict(s.values, GCLK=1 - s.values["GCLK"])) for s in gate.states]
    monkeypatch.setattr(gate, "states", states)
    with pytest.raises(SwitchLevelError, match="neither"):
        libfunction.clock_gate(gate)


def test_statetable_with_a_vector_of_no_state_raises(gate, monkeypatch):
    states = [s for s in gate.states if (s.vector["CLK"], s.vector["ENA"], s.vector["SE"]) != (0, 1, 1)]
    monkeypatch.setattr(gate, "states", states)
    with pytest.raises(LibertyError, match="no stable state"):
        libfunction.clock_gate(gate)
