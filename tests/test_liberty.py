import copy
import dataclasses
import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from rudas import kit, libcheck, liberty
from rudas.libcheck import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"


@pytest.fixture(scope="module")
def header():
    return kit.read_header(kit.liberty_path("tt"))


def load(name):
    return json.loads((CASES / f"{name}.json").read_text())


def write(tmp_path, header, cell, name):
    path = tmp_path / f"{name}.lib"
    path.write_text(liberty.write_cell(header, cell, "rudas_tt"))
    return path


def wider_grid(cell):
    """The QN arc on a 9x8 grid and the first pulse width on 9 points, as a grid study gives."""
    slews = [5, 7.5, 10, 20, 40, 80, 160, 240, 320]
    loads = [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 69.12, 92.16]
    for table in cell["timing"][0]["tables"].values():
        table["index_1"], table["index_2"] = slews, loads
        table["values"] = [[10 + 0.2 * s + 1.7 * c + 0.01 * i for i, c in enumerate(loads)]
                           for s in slews]
    for table in cell["timing"][3]["tables"].values():
        table["index_1"] = slews
        table["values"] = [15 + 0.5 * s for s in slews]
    return cell


def run_tool(command):
    if shutil.which(command[0]) is None:
        raise AssertionError(f"{command[0]} is not installed")
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def check_opensta(tmp_path, path, cells):
    script = tmp_path / f"read_{path.stem}.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "foreach c [get_lib_cells */*] { puts \"cell [get_full_name $c]\" }\n")
    code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert code == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert sorted(line.split("/")[-1] for line in output.splitlines() if line.startswith("cell ")) == cells


def check_yosys(path):
    code, output = run_tool(["yosys", "-p", f"read_liberty -lib {path}"])
    assert code == 0, output
    assert not [line for line in output.splitlines() if "warning" in line.lower() or "error" in line.lower()], output


# Writing

def test_numbers():
    assert libcheck.number(0.1 + 0.2) == "0.3"
    assert libcheck.number(1234.56789) == "1234.5679"
    assert libcheck.number(5) == "5"
    assert libcheck.number(-0.0) == "0"


def test_write_parses_back(header):
    cell = load("dff")
    text = liberty.write_cell(header, cell, "rudas_tt")
    assert text.splitlines()[0] == liberty.GENERATED
    assert "normalized_driver_waveform" not in text and "waveform_template_name" not in text
    assert "power_lut_template" not in text

    library = parse_liberty(text)
    assert library.args[0] == "rudas_tt"
    templates = {str(group.args[0]) for group in library.get_groups("lu_table_template")}
    parsed = library.get_groups("cell")[0]
    assert [str(pin.args[0]) for pin in parsed.get_groups("pin")] == ["QN", "CLK", "D"]
    assert math.isclose(parsed["area"], cell["area"])

    for pin in parsed.get_groups("pin"):
        expected = [timing for timing in cell["timing"] if timing["pin"] == pin.args[0]]
        written = pin.get_groups("timing")
        assert len(written) == len(expected)
        for want, got in zip(expected, written):
            assert got["timing_type"] == want["timing_type"]
            assert got.get("timing_sense") == want.get("timing_sense")
            for name, table in want["tables"].items():
                group = got.get_groups(name)[0]
                assert str(group.args[0]) in templates
                assert np.array_equal(group.get_array("index_1")[0], table["index_1"])
                if "index_2" in table:
                    assert np.array_equal(group.get_array("index_2")[0], table["index_2"])
                values = np.atleast_2d(table["values"])
                assert np.allclose(group.get_array("values"), values, rtol=1e-7, atol=0)


def test_other_grid_gets_template(header):
    text = liberty.write_cell(header, wider_grid(load("dff")), "rudas_tt")
    library = parse_liberty(text)
    templates = {str(group.args[0]): group for group in library.get_groups("lu_table_template")}
    assert templates["delay_template_9x8"]["variable_2"] == "total_output_net_capacitance"
    assert len(templates["delay_template_9x8"].get_array("index_2")[0]) == 8
    assert templates["mpw_constraint_template_9x1"]["variable_1"] == "constrained_pin_transition"

    parsed = library.get_groups("cell")[0]
    arc = parsed.get_group("pin", "QN").get_groups("timing")[0]
    assert arc.get_groups("cell_rise")[0].args[0] == "delay_template_9x8"
    pulses = parsed.get_group("pin", "CLK").get_groups("timing")
    assert pulses[0].get_groups("rise_constraint")[0].args[0] == "mpw_constraint_template_9x1"
    assert pulses[1].get_groups("rise_constraint")[0].args[0] == "mpw_constraint_template_7x7"


def test_tools_read_written_and_merged(tmp_path, header):
    cells = sorted(["DFFHQNx2_ASAP7_75t_R", "ICGx1_ASAP7_75t_R"])
    dff = write(tmp_path, header, wider_grid(load("dff")), "dff")
    icg = write(tmp_path, header, load("icg"), "icg")
    merged = tmp_path / "merged.lib"
    merged.write_text(liberty.merge([dff, icg], "rudas_tt"))
    for path, names in ((dff, cells[:1]), (icg, cells[1:]), (merged, cells)):
        check_opensta(tmp_path, path, names)
        check_yosys(path)


# Validation

def _table(cell):
    return cell["timing"][0]["tables"]["cell_rise"]


GARBLED = {
    "ragged row": lambda cell: _table(cell)["values"][3].pop(),
    "missing row": lambda cell: _table(cell)["values"].pop(),
    "nan": lambda cell: _table(cell)["values"][2].__setitem__(4, math.nan),
    "infinite": lambda cell: _table(cell)["values"][6].__setitem__(6, math.inf),
    "equal index points": lambda cell: _table(cell)["index_2"].__setitem__(3, _table(cell)["index_2"][2]),
    "decreasing index": lambda cell: _table(cell)["index_1"].reverse(),
    "unknown timing_type": lambda cell: cell["timing"][2].__setitem__("timing_type", "setup_wobbly"),
    "sense on constraint": lambda cell: cell["timing"][2].__setitem__("timing_sense", "non_unate"),
    "missing pin": lambda cell: cell["timing"][0].__setitem__("pin", "Q"),
    "missing related pin": lambda cell: cell["timing"][1].__setitem__("related_pin", "CK"),
    "missing area": lambda cell: cell.pop("area"),
    "missing capacitance": lambda cell: cell["pins"][1].pop("fall_capacitance"),
    "missing index_2": lambda cell: _table(cell).pop("index_2"),
    "missing related_pin": lambda cell: cell["timing"][0].pop("related_pin"),
    "string value": lambda cell: _table(cell)["values"][0].__setitem__(0, "12.5"),
    "supply as pin": lambda cell: cell["pins"].append({"name": "VDD", "direction": "inout"}),
}


@pytest.mark.parametrize("fault", GARBLED)
def test_garbled_cell_raises(header, fault):
    cell = copy.deepcopy(load("dff"))
    GARBLED[fault](cell)
    with pytest.raises(LibertyError):
        liberty.write_cell(header, cell, "rudas_tt")


# Merging

def test_merge_two_cells(tmp_path, header):
    dff = write(tmp_path, header, load("dff"), "dff")
    dff3 = write(tmp_path, header, wider_grid(load("dff")) | {"cell": "DFFHQNx3_ASAP7_75t_R"}, "dff3")
    text = liberty.merge([dff, dff3], "rudas_tt_all")
    assert text.splitlines()[0] == liberty.GENERATED
    library = parse_liberty(text)
    assert library.args[0] == "rudas_tt_all"
    assert [str(cell.args[0]) for cell in library.get_groups("cell")] == [
        "DFFHQNx2_ASAP7_75t_R", "DFFHQNx3_ASAP7_75t_R"]
    assert len(library.get_groups("operating_conditions")) == 1
    assert text.count("nom_voltage") == 1
    names = [str(group.args[0]) for group in library.get_groups("lu_table_template")]
    assert sorted(names) == sorted(set(names))
    assert "delay_template_9x8" in names


def test_merge_header_mismatch_names_file(tmp_path, header):
    other = dataclasses.replace(header, attributes=header.attributes | {"nom_voltage": "0.63"})
    dff = write(tmp_path, header, load("dff"), "dff")
    icg = write(tmp_path, other, load("icg"), "icg")
    with pytest.raises(LibertyError, match="icg.lib"):
        liberty.merge([dff, icg], "rudas_tt")
    with pytest.raises(LibertyError, match="dff.lib"):
        liberty.merge([icg, dff], "rudas_tt")


def test_merge_template_conflict_and_foreign_file(tmp_path, header):
    first = write(tmp_path, header, wider_grid(load("dff")), "first")
    shifted = wider_grid(load("dff")) | {"cell": "DFFHQNx3_ASAP7_75t_R"}
    for table in shifted["timing"][0]["tables"].values():
        table["index_2"] = [value * 2 for value in table["index_2"]]
    second = write(tmp_path, header, shifted, "second")

    # the same name and shape with other loads merges, each table keeping its own index
    merged = parse_liberty(liberty.merge([first, second], "rudas_tt"))
    loads = [[str(table["index_2"]) for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")
              for table in timing.get_groups("cell_rise")] for cell in merged.get_groups("cell")]
    assert loads[0] and loads[1] and loads[0][0] != loads[1][0]

    # other variables under the same name do not
    text = second.read_text()
    start = text.index("lu_table_template (delay_template_9x8)")
    swapped = text[:start] + text[start:].replace("variable_2 : total_output_net_capacitance",
                                                  "variable_2 : output_net_length", 1)
    second.write_text(swapped)
    with pytest.raises(LibertyError, match="delay_template_9x8 differs .* variables or sizes"):
        liberty.merge([first, second], "rudas_tt")

    foreign = tmp_path / "foreign.lib"
    foreign.write_text(first.read_text().split("\n", 1)[1])
    with pytest.raises(LibertyError, match="not written by rudas"):
        liberty.merge([first, foreign], "rudas_tt")


# Command entries

def test_main_write_and_merge(tmp_path):
    out = liberty.main_write(CASES / "dff.json", "tt", tmp_path / "out" / "dff.lib")
    assert parse_liberty(out.read_text()).args[0] == "rudas_tt_DFFHQNx2_ASAP7_75t_R"
    tagged = liberty.main_write(CASES / "dff.json", "tt", tmp_path / "out" / "dff_ci.lib", "_ci")
    assert parse_liberty(tagged.read_text()).args[0] == "rudas_tt_ci_DFFHQNx2_ASAP7_75t_R"
    merged = liberty.main_merge(tmp_path / "all.lib", [out], "rudas_tt")
    assert parse_liberty(merged.read_text()).args[0] == "rudas_tt"
    assert "cell (DFFHQNx2_ASAP7_75t_R)" in merged.read_text()
    with pytest.raises(LibertyError, match="corner tt"):
        liberty.main_write(CASES / "dff.json", "ss", tmp_path / "ss.lib")


# Clock gate

def test_clock_gate_form_parses_back(header):
    cell = load("icg")
    parsed = parse_liberty(liberty.write_cell(header, cell, "rudas_tt")).get_groups("cell")[0]
    assert parsed["clock_gating_integrated_cell"] == "latch_posedge_precontrol"
    table = parsed.get_groups("statetable")[0]
    assert [str(argument).strip('"') for argument in table.args] == ["CLK ENA SE", "IQ"]
    assert str(table["table"]).strip('"') == cell["storage"][0]["attributes"]["table"]
    assert not parsed.get_groups("latch") and not parsed.get_groups("ff")
    internal = parsed.get_group("pin", "IQ")
    assert internal["direction"] == "internal" and str(internal["internal_node"]).strip('"') == "IQ"
    gclk = parsed.get_group("pin", "GCLK")
    assert str(gclk["state_function"]).strip('"') == "(CLK * IQ)" and gclk.get("function") is None
    marks = {"CLK": "clock_gate_clock_pin", "ENA": "clock_gate_enable_pin", "SE": "clock_gate_test_pin",
             "GCLK": "clock_gate_out_pin"}
    for pin, mark in marks.items():
        assert str(parsed.get_group("pin", pin)[mark]) == "true"
    kinds = [(t["timing_type"], str(t.get("when") or "").strip('"')) for t in gclk.get_groups("timing")]
    assert kinds.count(("combinational", "")) == 1
    assert sum(kind == "combinational_fall" for kind, _ in kinds) == 4


def _gate_storage(cell):
    return cell["storage"][0]


GARBLED_GATE = {
    "short statetable row": (lambda cell: _gate_storage(cell)["attributes"].__setitem__(
        "table", "L L : - : L, L L H : - : H, L H - : - : H, H - - : - : N"), "inputs : current : next"),
    "overlapping rows": (lambda cell: _gate_storage(cell)["attributes"].__setitem__(
        "table", "L L L : - : L, L L H : - : H, L - - : - : H, H - - : - : N"), "both cover"),
    "missing row": (lambda cell: _gate_storage(cell)["attributes"].__setitem__(
        "table", "L L L : - : L, L L H : - : H, H - - : - : N"), "fall in no row"),
    "unknown level": (lambda cell: _gate_storage(cell)["attributes"].__setitem__(
        "table", "L L L : - : L, L L H : - : H, L H - : - : Q, H - - : - : N"), "unknown level"),
    "current state given": (lambda cell: _gate_storage(cell)["attributes"].__setitem__(
        "table", "L L L : L : L, L L H : - : H, L H - : - : H, H - - : - : N"), "unknown level"),
    "statetable input not a pin": (lambda cell: _gate_storage(cell).__setitem__(
        "variables", ["CLK EN SE", "IQ"]), "EN is no input"),
    "statetable of no internal pin": (lambda cell: _gate_storage(cell).__setitem__(
        "variables", ["CLK ENA SE", "IQX"]), "no internal pin holds IQX"),
    "state_function of an unknown pin": (lambda cell: cell["pins"][3].__setitem__(
        "state_function", "(CLK * IQX)"), "IQX is no input or internal"),
    "internal pin without node": (lambda cell: cell["pins"][4].pop("internal_node"), "lacks internal_node"),
    "two out pins": (lambda cell: cell["pin_attributes"]["CLK"].__setitem__("clock_gate_out_pin", True),
                     "2 pins with clock_gate_out_pin"),
    "no test pin under precontrol": (lambda cell: cell["pin_attributes"].pop("SE"),
                                     "0 pins with clock_gate_test_pin"),
    "unknown clock gate": (lambda cell: cell["cell_attributes"].__setitem__(
        "clock_gating_integrated_cell", "latch_sideways"), "unknown clock_gating"),
    "clock gate pins without the cell attribute": (lambda cell: cell.__setitem__("cell_attributes", {}),
                                                   "without clock_gating_integrated_cell"),
    "clock pin mark on the output": (lambda cell: cell["pin_attributes"].update(
        CLK={}, GCLK={"clock_gate_out_pin": True, "clock_gate_clock_pin": True}), "is not an input"),
}


@pytest.mark.parametrize("fault", GARBLED_GATE)
def test_garbled_clock_gate_raises(header, fault):
    cell = copy.deepcopy(load("icg"))
    change, match = GARBLED_GATE[fault]
    change(cell)
    with pytest.raises(LibertyError, match=match):
        liberty.write_cell(header, cell, "rudas_tt")


def test_opensta_reads_the_statetable(tmp_path, header):
    """The tool check above would pass a statetable OpenSTA skipped; a short row it must report."""
    path = write(tmp_path, header, load("icg"), "icg")
    text = path.read_text()
    row = "L L L : - : L, "
    assert text.count(row) == 1
    short = tmp_path / "short_row.lib"
    short.write_text(text.replace(row, "L L : - : L, "))
    script = tmp_path / "read_short.tcl"
    script.write_text(f"read_liberty {short}\n")
    code, output = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)])
    assert "table row has 2 input values but 3 are required" in output, output


# Flop with asynchronous reset and set

def test_async_flop_storage_and_release_arcs(tmp_path, header):
    cell = load("dffasr")
    path = write(tmp_path, header, cell, "dffasr")
    parsed = parse_liberty(path.read_text()).get_groups("cell")[0]
    (group,) = parsed.get_groups("ff")
    assert [str(argument) for argument in group.args] == ["IQN", "IQNN"]
    assert {key: str(group[key]).strip('"') for key in cell["storage"][0]["attributes"]} == \
        cell["storage"][0]["attributes"]
    kinds = [(str(pin.args[0]), str(timing["related_pin"]).strip('"'), str(timing["timing_type"]))
             for pin in parsed.get_groups("pin") for timing in pin.get_groups("timing")]
    assert ("RESETN", "SETN", "non_seq_setup_rising") in kinds and ("SETN", "RESETN", "non_seq_hold_rising") in kinds
    assert ("RESETN", "CLK", "recovery_rising") in kinds and ("RESETN", "CLK", "removal_rising") in kinds
    check_opensta(tmp_path, path, ["DFFASRHQNx1_ASAP7_75t_R"])
    check_yosys(path)


def test_non_seq_takes_no_sense(header):
    cell = load("dffasr")
    next(timing for timing in cell["timing"] if timing["timing_type"].startswith("non_seq"))["timing_sense"] = \
        "positive_unate"
    with pytest.raises(LibertyError, match="takes no timing_sense"):
        liberty.write_cell(header, cell, "rudas_tt")


# Capacitance ranges

def with_ranges(cell, rise=(0.452, 0.471234), fall=(0.455, 0.462345)):
    cell = copy.deepcopy(cell)
    clock = next(pin for pin in cell["pins"] if pin["name"] == "CLK")
    clock["rise_capacitance_range"], clock["fall_capacitance_range"] = list(rise), list(fall)
    return cell


def test_ranges_are_written_and_read_back_by_opensta_and_the_parser(tmp_path, header):
    path = write(tmp_path, header, with_ranges(load("dff")), "ranged")
    text = path.read_text()
    assert "rise_capacitance_range (0.452, 0.471234);" in text
    assert "fall_capacitance_range (0.455, 0.462345);" in text
    check_opensta(tmp_path, path, ["DFFHQNx2_ASAP7_75t_R"])
    library = parse_liberty(text)
    pin = [p for p in library.get_groups("cell")[0].get_groups("pin") if p.args[0] == "CLK"][0]
    assert [float(v) for v in pin["rise_capacitance_range"]] == [0.452, 0.471234]


def test_range_lower_end_above_upper_fails(header):
    with pytest.raises(LibertyError, match="lower end 0.48 exceeds its upper end 0.471234"):
        liberty.write_cell(header, with_ranges(load("dff"), rise=(0.48, 0.471234)), "rudas_tt")


def test_range_of_equal_ends_is_written(header):
    text = liberty.write_cell(header, with_ranges(load("dff"), rise=(0.471234, 0.471234)), "rudas_tt")
    assert "rise_capacitance_range (0.471234, 0.471234);" in text


def test_range_whose_upper_end_is_not_the_pin_capacitance_fails(header):
    with pytest.raises(LibertyError, match="is not the pin's rise_capacitance"):
        liberty.write_cell(header, with_ranges(load("dff"), rise=(0.45, 0.47)), "rudas_tt")


@pytest.mark.parametrize("value", [[0.45], "0.45, 0.47", [0.45, "x"]])
def test_garbled_range_fails(header, value):
    cell = with_ranges(load("dff"))
    cell["pins"][0]["rise_capacitance_range"] = value
    with pytest.raises(LibertyError):
        liberty.write_cell(header, cell, "rudas_tt")


def test_left_out_groups_are_named_in_comments_that_tools_read_past(tmp_path, header):
    cell = load("dff")
    cell["left_out"] = ["CLK -> D hold_rising: missed the unseen-vector gate "
                        "(signoff/pending aged-arc/DFFHQNx2_ASAP7_75t_R/CLK-D/hold_rising)"]
    path = write(tmp_path, header, cell, "aged")
    text = path.read_text()
    assert ("    /* left out: CLK -> D hold_rising: missed the unseen-vector gate "
            "(signoff/pending aged-arc/DFFHQNx2_ASAP7_75t_R/CLK-D/hold_rising) */") in text
    merged = tmp_path / "merged.lib"
    merged.write_text(liberty.merge([path], "rudas_tt"))
    assert "/* left out: CLK -> D hold_rising" in merged.read_text()
    check_opensta(tmp_path, merged, ["DFFHQNx2_ASAP7_75t_R"])
    check_yosys(merged)
    assert parse_liberty(text).get_groups("cell")[0].args[0] == "DFFHQNx2_ASAP7_75t_R"


def test_left_out_line_that_would_close_its_comment_fails(header):
    cell = load("dff")
    cell["left_out"] = ["CLK -> D hold_rising: a reason with */ in it"]
    with pytest.raises(LibertyError, match="would end its comment"):
        liberty.write_cell(header, cell, "rudas_tt")
