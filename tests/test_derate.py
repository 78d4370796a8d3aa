"""The derate SDC writer (rudas/derate.py, rudas/derateratios.py) on the hand-made libraries of
tests/cases/derate."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from rudas import derate, derateratios
from rudas.derateratios import Arc, DerateError, Point
from rudas.libread import LibertyReadError, Table

CASES = Path(__file__).parent / "cases" / "derate"
FRESH = CASES / "fresh.lib"
AGED = CASES / "aged.lib"
INV = "INVx1_ASAP7_75t_R"
BUF = "BUFx2_ASAP7_75t_R"

ONE_INVERTER = f"""module top (a, y);
  input a;
  output y;
  {INV} inverter (.A(a), .Y(y));
endmodule
"""

INVERTER_AND_BUFFER = f"""module top (a, b, y, z);
  input a, b;
  output y, z;
  {INV} inverter (.A(a), .Y(y));
  {BUF} buffer (.A(b), .Y(z));
endmodule
"""


def edges(aged=AGED, cells=None):
    """{(cell, input edge): Derate}"""
    results, _ = derateratios.derates([FRESH], [aged], cells)
    return {(result.cell, edge): found for result in results for edge, found in result.derates.items()}


def written(tmp_path, aged=AGED, cells=None):
    out = tmp_path / "derate.sdc"
    derate.main([FRESH], [aged], out, tmp_path / "derate.md", "abc1234", cells)
    return out.read_text().splitlines()


def line(early_late, edge, value, cell):
    return f"set_timing_derate -cell_delay -{early_late} -{edge} {value} [get_lib_cells */{cell}]"


# Floors and rounding

def test_ratio_of_099_is_written_one_late_and_101_one_early(tmp_path):
    found = edges(cells=[BUF])
    rise, fall = found[(BUF, "rise")], found[(BUF, "fall")]
    assert rise.largest.ratio == pytest.approx(0.99) and (rise.late, rise.early) == (1.0, 0.99)
    assert fall.smallest.ratio == pytest.approx(1.01) and (fall.late, fall.early) == (1.01, 1.0)
    lines = written(tmp_path, cells=[BUF])
    for expected in (line("late", "rise", "1.0000", BUF), line("early", "rise", "0.9900", BUF),
                     line("late", "fall", "1.0100", BUF), line("early", "fall", "1.0000", BUF)):
        assert expected in lines


def test_fresh_delay_of_49_is_left_out_and_50_is_used(tmp_path):
    # NOR2xp33 A to Y is negative unate, so its cell_rise is under the falling-input line
    nor = edges(cells=["NOR2xp33_ASAP7_75t_R"])[("NOR2xp33_ASAP7_75t_R", "fall")]
    assert nor.largest == Point("A to Y combinational", "cell_rise", (5.0, 0.72), 5.0, 5.4)
    assert nor.late == 1.08 and nor.used == 3
    assert nor.left_out == [Point("A to Y combinational", "cell_rise", (320.0, 0.72), 4.9, 7.5)]
    assert "#   left out: A to Y combinational cell_rise at 320 ps, 0.72 fF, fresh 4.9 ps" in written(tmp_path)
    assert ("| NOR2xp33_ASAP7_75t_R | A to Y combinational | cell_rise | 320 | 0.72 | 4.9 | 7.5 | +2.6 |"
            in (tmp_path / "derate.md").read_text().splitlines())


def test_no_delay_over_the_floor_raises():
    table = Table([5.0, 320.0], [0.72, 46.08], [[4.9, 3.0], [-2.0, 1.5]])
    aged = Table([5.0, 320.0], [0.72, 46.08], [[5.1, 3.2], [1.0, 1.75]])
    with pytest.raises(DerateError, match="at least 5 ps"):
        derateratios.edge_derate("NOR2xp33_ASAP7_75t_R", [Arc("A to Y combinational", "cell_rise", ("rise",), table, aged)],
                           "rise")


# Largest and smallest

def test_largest_and_smallest_keep_value_and_place_in_both_orders():
    found = edges(cells=["AND2x2_ASAP7_75t_R"])
    rise, fall = found[("AND2x2_ASAP7_75t_R", "rise")], found[("AND2x2_ASAP7_75t_R", "fall")]

    # rise: the first group holds the largest at its first point, the second the smallest at its last
    assert rise.largest == Point("A to Y combinational", "cell_rise", (5.0, 0.72), 15.0, 16.5)
    assert rise.smallest == Point("B to Y combinational", "cell_rise", (320.0, 46.08), 46.0, 44.62)
    assert (rise.late, rise.early) == (1.1, 0.97)

    # fall: the other way round
    assert fall.largest == Point("B to Y combinational", "cell_fall", (320.0, 46.08), 47.0, 52.64)
    assert fall.smallest == Point("A to Y combinational", "cell_fall", (5.0, 0.72), 14.0, 13.44)
    assert (fall.late, fall.early) == (1.12, 0.96)


def test_one_line_against_a_hand_ratio(tmp_path):
    lines = written(tmp_path, cells=[INV])

    # cell_rise at 5 ps and 0.72 fF: 12.6 / 12.0 = 1.05, under the falling-input line
    assert line("late", "fall", "1.0500", INV) in lines

    # cell_fall at 5 ps and 0.72 fF: 11.9 / 12.0 = 0.991667, rounded down
    assert line("early", "rise", "0.9916", INV) in lines


@pytest.mark.parametrize("aged", ["aged_zero.lib", "aged_negative.lib"])
def test_non_positive_derate_stops_the_writer(tmp_path, aged):
    with pytest.raises(DerateError, match="non-positive derate"):
        written(tmp_path, aged=CASES / aged)
    assert not list(tmp_path.iterdir())


# Files and groups

@pytest.mark.parametrize("aged, message", [
    ("missing.lib", "missing.lib does not exist"),
    ("garbled.lib", r"garbled.lib:76: the file ends inside cell_rise \(delay_template_2x2\) of line 72"),
    ("short_row.lib", r"short_row.lib:75: the values of cell_rise are \[2, 1\] numbers a row, not 2 rows of 2"),
])
def test_unreadable_liberty_raises(aged, message):
    with pytest.raises(LibertyReadError, match=message):
        edges(aged=CASES / aged)


def test_fresh_group_not_aged_is_listed_and_aged_group_not_fresh_raises(tmp_path):
    lines = written(tmp_path, aged=CASES / "aged_no_group.lib")
    assert ("# AND2x2_ASAP7_75t_R: B to Y combinational is not in the aged library, so no ratio of it is in "
            "the lines") in lines
    assert ("| AND2x2_ASAP7_75t_R | B to Y combinational | delay |"
            in (tmp_path / "derate.md").read_text().splitlines())
    with pytest.raises(DerateError, match="the aged B to Y combinational has no fresh group"):
        edges(aged=CASES / "aged_extra_group.lib")


def test_cell_twice_on_one_side_or_missing_raises():
    with pytest.raises(DerateError, match="of the aged side"):
        derateratios.derates([FRESH], [AGED, AGED])
    with pytest.raises(DerateError, match="in no aged Liberty"):
        edges(aged=CASES / "aged_zero.lib", cells=[INV])


def test_sdc_has_derate_lines_only_and_report_names_its_source(tmp_path):
    lines = written(tmp_path)
    assert all(text.startswith(("#", "set_timing_derate -cell_delay ")) for text in lines if text)
    assert not [text for text in lines if text.startswith("set_timing_derate") and "DFFHQNx2" in text
                and "-fall" in text]
    report = (tmp_path / "derate.md").read_text().splitlines()
    assert "at commit abc1234" in report[2] and str(FRESH) in report[2] and str(AGED) in report[2]

    # the setup shift of 0.6 ps is the smallest, at 320 ps constrained and 5 ps related slew
    assert ("| DFFHQNx2_ASAP7_75t_R | CLK to D setup_rising | rise_constraint | +0.6000 | 320, 5 ps | "
            "+1.0000 | 5, 5 ps |") in report


# OpenSTA

def run_sta(tmp_path, verilog, sdc, commands=""):
    if shutil.which("sta") is None:
        raise AssertionError("sta is not on PATH")
    (tmp_path / "top.v").write_text(verilog)
    script = tmp_path / "run.tcl"
    script.write_text(f"read_liberty {FRESH}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      f"read_sdc {sdc}\n{commands}")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [text for text in output.splitlines() if "Warning" in text or "Error" in text], output
    return output


def arrivals(tmp_path, sdc):
    """{(output port, output edge): data arrival ps} of the inverter and the buffer, at 5 ps and 0.72 fF."""
    commands = ("create_clock -name clock -period 1000\n"
                "set_input_delay 0 -clock clock [get_ports {a b}]\n"
                "set_output_delay 0 -clock clock [get_ports {y z}]\n"
                "set_input_transition 5 [get_ports {a b}]\n"
                "set_load 0.72 [get_ports {y z}]\n"
                "foreach port {y z} {\n"
                "  foreach edge {rise fall} {\n"
                "    puts \"arrival $port $edge\"\n"
                "    report_checks -path_delay max -${edge}_to [get_ports $port] -digits 4\n"
                "  }\n"
                "}\n")
    found, key = {}, None
    for text in run_sta(tmp_path, INVERTER_AND_BUFFER, sdc, commands).splitlines():
        if text.startswith("arrival "):
            key = tuple(text.split()[1:])
        match = re.fullmatch(r"\s*([\d.]+)\s+data arrival time", text)
        if match and key not in found:
            found[key] = float(match.group(1))
    return found


def test_opensta_reads_the_written_sdc(tmp_path):
    written(tmp_path)
    run_sta(tmp_path, ONE_INVERTER, tmp_path / "derate.sdc")


def test_opensta_derates_by_the_input_edge(tmp_path):
    none = tmp_path / "none.sdc"
    none.write_text("# no derate\n")
    underated = arrivals(tmp_path, none)
    assert underated == pytest.approx({("y", "rise"): 12.0, ("y", "fall"): 12.0, ("z", "rise"): 10.0,
                                       ("z", "fall"): 11.0})

    # late rise 1.2 slows the rising output of the buffer but the falling output of the inverter
    hand = tmp_path / "hand.sdc"
    hand.write_text("".join(f"{line('late', 'rise', '1.2', cell)}\n{line('late', 'fall', '1.0', cell)}\n"
                            for cell in (INV, BUF)))
    factors = {key: 1.2 if key in (("z", "rise"), ("y", "fall")) else 1.0 for key in underated}
    assert arrivals(tmp_path, hand) == pytest.approx({key: factors[key] * underated[key] for key in underated})

    # so the written lines scale each output edge by its own table, the inverter's cell_rise by 12.6 / 12
    written(tmp_path)
    factors = {("y", "rise"): 1.05, ("y", "fall"): 1.0182, ("z", "rise"): 1.0, ("z", "fall"): 1.01}
    assert arrivals(tmp_path, tmp_path / "derate.sdc") == pytest.approx(
        {key: factors[key] * underated[key] for key in underated})


# One-axis tables

ONE_AXIS = """library (rudas_tt) {
  time_unit : "1ps";
  lu_table_template (constraint_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 40, 320");
  }
  cell (DLLx1_ASAP7_75t_R) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3) {
          values ("VALUES");
        }
      }
    }
  }
}
"""


def test_one_axis_constraint_table_gives_its_shifts(tmp_path):
    fresh, aged = tmp_path / "fresh.lib", tmp_path / "aged.lib"
    fresh.write_text(ONE_AXIS.replace("VALUES", "10, 12, 15"))
    aged.write_text(ONE_AXIS.replace("VALUES", "10.5, 13, 15.25"))
    ((result,), _) = derateratios.derates([fresh], [aged])
    ((arc, smallest, largest),) = result.shifts
    assert (arc.fresh.index_1, arc.fresh.index_2) == ([5.0, 40.0, 320.0], [])

    # aged less fresh: 0.5, 1.0 and 0.25 ps at 5, 40 and 320 ps
    assert (smallest.at, smallest.shift) == ((320.0, None), pytest.approx(0.25))
    assert (largest.at, largest.shift) == ((40.0, None), pytest.approx(1.0))


# The committed derate SDC against a rewrite from the committed samples

ROOT = Path(__file__).resolve().parent.parent
SHIPPED = Path("samples/sdc/rudas_tt_aged_derate.sdc")


def test_committed_sdc_is_the_committed_samples_rewritten(monkeypatch):
    # the paths as the file's header names them: relative to the project's root, in name order
    monkeypatch.chdir(ROOT)
    fresh = sorted(str(path) for path in Path("samples/tt").glob("*.lib"))
    aged = sorted(str(path) for path in Path("samples/tt_aged").glob("*.lib"))
    results, _ = derate.derates(fresh, aged, None)
    rewritten = derate.sdc_text(results, fresh, aged).splitlines()
    shipped = SHIPPED.read_text().splitlines()
    differ = [(number, old, new) for number, (old, new) in enumerate(zip(shipped, rewritten), 1) if old != new]
    assert not differ and len(shipped) == len(rewritten), (
        f"{SHIPPED} has {len(shipped)} lines, the rewrite {len(rewritten)}; "
        + "; ".join(f"line {number}: {old!r} against {new!r}" for number, old, new in differ[:4]))
