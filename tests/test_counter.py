from pathlib import Path

import pytest

from rudas import cellmodels, counter, kit
from rudas.cellmodels import ModelError
from rudas.counter import CounterError
from rudas.libread import LibertyReadError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "counter"
RTL = ROOT / "sta" / "counter.v"
COMMITTED = ROOT / "sta" / "counter_mapped.v"


def our_cells():
    config = kit.load_cells_config()
    return set(config["first_set"]) | set(config["combinational"])


def case_library():
    return cellmodels.read_library([CASES / "cells.lib"])


def variant(tmp_path, old, new, name="variant.v"):
    """The hand-mapped case with one piece of text replaced."""
    text = (CASES / "mapped.v").read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_netlist_holds_only_our_cells():
    netlist = counter.read_netlist(COMMITTED)
    counter.check_ports(netlist)
    counter.check_cells(netlist, our_cells(), "config/cells.toml")
    assert counter.cell_counts(netlist)["DFFHQNx2_ASAP7_75t_R"] == counter.WIDTH
    assert counter.cell_counts(netlist)["ICGx1_ASAP7_75t_R"] == 1


def test_committed_netlist_names_its_script_and_command():
    assert counter.provenance(COMMITTED)


def test_committed_netlist_equals_rtl(tmp_path):
    assert counter.simulate(RTL, COMMITTED, case_library(), tmp_path) == counter.CYCLES


def test_case_netlist_equals_rtl(tmp_path):
    assert counter.simulate(RTL, CASES / "mapped.v", case_library(), tmp_path) == counter.CYCLES


@pytest.mark.parametrize("cell", [
    "NAND2xp33_ASAP7_75t_R",
    "NAND2xp5_ASAP7_75t_L",
    "\\$_NAND_",
])
def test_cell_not_ours_fails(tmp_path, cell):
    netlist = counter.read_netlist(variant(tmp_path, "NAND2xp5_ASAP7_75t_R three", f"{cell} three"))
    with pytest.raises(CounterError, match="not cells of config/cells.toml") as error:
        counter.check_cells(netlist, our_cells(), "config/cells.toml")
    assert cell in str(error.value)


def test_pin_not_of_the_cell_fails(tmp_path):
    netlist = counter.read_netlist(variant(tmp_path, ".Y(low_three)", ".Z(low_three)"))
    with pytest.raises(CounterError, match="NAND2xp5_ASAP7_75t_R has no pins Z"):
        counter.check_pins(netlist, case_library())


def test_wrong_gate_fails(tmp_path):
    path = variant(tmp_path, "XOR2xp5_ASAP7_75t_R bit2", "XNOR2xp5_ASAP7_75t_R bit2")
    with pytest.raises(CounterError, match="cycles differ from the RTL"):
        counter.simulate(RTL, path, case_library(), tmp_path / "run")


def test_test_enable_wired_to_enable_fails(tmp_path):
    path = variant(tmp_path, ".SE(test_enable)", ".SE(enable)")
    with pytest.raises(CounterError, match="cycles differ from the RTL"):
        counter.simulate(RTL, path, case_library(), tmp_path / "run")


def test_too_few_cycles_to_reach_every_count_fail(tmp_path):
    with pytest.raises(CounterError, match="never reached counts"):
        counter.simulate(RTL, CASES / "mapped.v", case_library(), tmp_path, cycles=15)


def test_flops_left_unset_fail(tmp_path):
    library = case_library()
    library["DFFHQNx2_ASAP7_75t_R"].registers = []
    with pytest.raises(CounterError, match="start unknown: mapped count xxxx"):
        counter.simulate(RTL, CASES / "mapped.v", library, tmp_path)


def test_no_cycles_fail(tmp_path):
    with pytest.raises(CounterError, match="0 cycles"):
        counter.simulate(RTL, CASES / "mapped.v", case_library(), tmp_path, cycles=0)


@pytest.mark.parametrize("name, message", [
    ("truncated.v", "line 32: the netlist ends inside DFFHQNx2_ASAP7_75t_R"),
    ("positional.v", "connects a pin by position"),
    ("behaviour.v", "reg in a mapped netlist"),
    ("missing.v", "does not exist"),
])
def test_garbled_netlist_fails(name, message):
    with pytest.raises(CounterError, match=message):
        counter.read_netlist(CASES / name)


@pytest.mark.parametrize("old, new, message", [
    (".B(low_pair),", ".B(low_pair)", "line 75: XOR2xp5_ASAP7_75t_R bit2: expected , or \\) after pin B, found '.'"),
    ("wire low_three;", "", "net low_three is not declared"),
    ("endmodule", "endmodule\nmodule counter;", "text after endmodule"),
    (".A(stored[0]),\n    .Y(count[0])", ".A(stored[0]),\n    .A(count[0])", "connects pin A twice"),
])
def test_broken_variant_fails(tmp_path, old, new, message):
    with pytest.raises(CounterError, match=message):
        counter.read_netlist(variant(tmp_path, old, new))


def test_other_module_fails(tmp_path):
    netlist = counter.read_netlist(variant(tmp_path, "module counter(", "module timer("))
    with pytest.raises(CounterError, match="module timer .* is not counter"):
        counter.check_ports(netlist)


def test_provenance_outside_project_fails(tmp_path):
    header = '// Written by sta/map.ys (make sta/counter_mapped.v LIBERTY="{}"); do not edit.\n'
    path = tmp_path / "counter_mapped.v"
    path.write_text(header.format("build/lib/tt/rudas_tt.lib") + (CASES / "mapped.v").read_text())
    assert counter.provenance(path) == ["build/lib/tt/rudas_tt.lib"]
    path.write_text(header.format("build/lib/tt/rudas_tt.lib /tmp/scratch.lib") + (CASES / "mapped.v").read_text())
    with pytest.raises(CounterError, match="mapped from /tmp/scratch.lib, outside the project"):
        counter.provenance(path)
    with pytest.raises(CounterError, match="first line does not name sta/map.ys"):
        counter.provenance(CASES / "mapped.v")


def test_models_follow_liberty():
    library = case_library()
    assert "assign Y = ~(A & B);" in cellmodels.verilog_model(library["NAND2xp5_ASAP7_75t_R"])
    assert "always @(posedge CLK) IQN <= ~D;" in cellmodels.verilog_model(library["DFFHQNx2_ASAP7_75t_R"])
    gate = cellmodels.verilog_model(library["ICGx1_ASAP7_75t_R"])
    assert "4'b01??: IQ = 1'b1;" in gate
    assert "4'b1???: ;" in gate
    assert "assign GCLK = (CLK & IQ);" in gate


@pytest.mark.parametrize("name, cell, message", [
    ("ff_clear.lib", "DFFRx1_case", "ff attributes preset are not modelled"),
    ("edge_statetable.lib", "ICG_case", "has an edge or value that is not L, H or -"),
])
def test_unmodelled_storage_fails(name, cell, message):
    library = cellmodels.read_library([CASES / name])
    with pytest.raises(ModelError, match=message):
        cellmodels.verilog_model(library[cell])


def test_missing_or_repeated_liberty_fails():
    with pytest.raises(LibertyReadError, match="missing.lib does not exist"):
        cellmodels.read_library([CASES / "missing.lib"])
    with pytest.raises(ModelError, match="cell INVx1_ASAP7_75t_R is already read"):
        cellmodels.read_library([CASES / "cells.lib", CASES / "cells.lib"])


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(CounterError, match="iverilog is not on PATH"):
        counter.simulate(RTL, CASES / "mapped.v", case_library(), tmp_path)


def test_command_exit_status(tmp_path, capsys):
    assert counter.main(["cells", str(CASES / "mapped.v"), "--liberty", str(CASES / "cells.lib")]) == 0
    assert "DFFHQNx2_ASAP7_75t_R  4" in capsys.readouterr().out
    wrong = variant(tmp_path, "XOR2xp5_ASAP7_75t_R bit2", "XNOR2xp5_ASAP7_75t_R bit2")
    assert counter.main(["check", str(RTL), str(wrong), "--liberty", str(CASES / "cells.lib"),
                         "--build", str(tmp_path / "run")]) == 1
    assert "differ from the RTL" in capsys.readouterr().err
