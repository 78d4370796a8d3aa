"""The design derate writer (rudas/derateinstances.py) on the hand-made libraries of
tests/cases/derate and the small designs of tests/cases/derate_design, timed by OpenSTA."""

from pathlib import Path

import pytest

from rudas import derate, derateinstances
from rudas.derateinstances import Line, Lookup, Ratio
from rudas.derateratios import DerateError

DERATE = Path(__file__).parent / "cases" / "derate"
CASES = Path(__file__).parent / "cases" / "derate_design"
FRESH = DERATE / "fresh.lib"
AGED = DERATE / "aged.lib"


def bilinear_by_hand(corners, x, y):
    """The table's value at (x, y) inside its one interval of (5, 320) ps and (0.72, 46.08) fF,
    written out: corners are ((at 5 and 0.72, at 5 and 46.08), (at 320 and 0.72, at 320 and 46.08))."""
    (a, b), (c, d) = corners
    u = (x - 5) / (320 - 5)
    v = (y - 0.72) / (46.08 - 0.72)
    return a * (1 - u) * (1 - v) + b * (1 - u) * v + c * u * (1 - v) + d * u * v


@pytest.fixture(scope="module")
def design():
    lines, text = derateinstances.design_derates([FRESH], [AGED], CASES / "design.v", [CASES / "design.sdc"])
    return {(line.instance, line.edge, line.side): line for line in lines}, text


def test_inverter_line_against_a_hand_interpolation_of_both_tables(design):
    found, text = design
    # OpenSTA's report gives the inverter 40 ps at its input and 10 fF on its output
    lookups = [item for item in derateinstances.parse_dcalc(text) if item.instance == "inverter"]
    assert {(item.slew, item.load) for item in lookups} == {(40.0, 10.0)}
    # A rising input drives the falling output (negative unate): cell_fall of both libraries
    fresh = bilinear_by_hand(((12, 18.5), (14.25, 27.5)), 40, 10)
    aged = bilinear_by_hand(((11.9, 18.75), (14.5, 28)), 40, 10)
    late = found[("inverter", "rise", "late")]
    assert late.picked.fresh == pytest.approx(fresh, abs=1e-9)
    assert late.picked.aged == pytest.approx(aged, abs=1e-9)
    assert late.picked.table == "cell_fall"
    assert late.derate == pytest.approx(max(1.0, -(-aged / fresh * 1e4 // 1) / 1e4))
    # and a falling input its rising output, cell_rise
    fresh_rise = bilinear_by_hand(((12, 20.5), (15.25, 30.75)), 40, 10)
    aged_rise = bilinear_by_hand(((12.6, 21), (15.5, 31)), 40, 10)
    assert found[("inverter", "fall", "late")].picked.ratio == pytest.approx(aged_rise / fresh_rise, abs=1e-12)


def test_written_line_reads_the_derate_of_the_hand_figure(tmp_path):
    out, design_out = tmp_path / "lib.sdc", tmp_path / "design.sdc"
    derate.main([FRESH], [AGED], out, tmp_path / "derate.md", "abc1234", None,
                (CASES / "design.v", [CASES / "design.sdc"], design_out))
    fresh = bilinear_by_hand(((12, 20.5), (15.25, 30.75)), 40, 10)
    aged = bilinear_by_hand(((12.6, 21), (15.5, 31)), 40, 10)
    expected = -(-(aged / fresh) * 1e4 // 1) / 1e4
    assert expected > 1.0
    lines = design_out.read_text().splitlines()
    assert f"set_timing_derate -cell_delay -late -fall {expected:.4f} [get_cells {{inverter}}]" in lines
    assert "set_timing_derate -cell_delay -early -fall 1.0000 [get_cells {inverter}]" in lines
    report = (tmp_path / "derate.md").read_text()
    assert "## Design derates" in report and "| inverter | INVx1_ASAP7_75t_R | fall | late |" in report


def test_ratio_of_099_is_written_one_late(design):
    found, _ = design
    late = found[("buffer", "rise", "late")]
    assert late.picked.ratio < 1.0 and late.picked.ratio == pytest.approx(0.99)
    assert late.derate == 1.0


def test_fresh_delay_of_49_is_left_out_and_listed(design, tmp_path):
    found, _ = design
    for side in ("late", "early"):
        # a falling input drives cell_rise at 320 ps and 0.72 fF: 4.9 ps fresh
        line = found[("nor", "fall", side)]
        assert line.derate is None and not line.used
        assert [round(item.fresh, 6) for item in line.left_out] == [4.9]
    design_out = tmp_path / "design.sdc"
    derate.main([FRESH], [AGED], tmp_path / "lib.sdc", None, "abc1234", None,
                (CASES / "design.v", [CASES / "design.sdc"], design_out))
    text = design_out.read_text()
    assert "-fall" not in "".join(line for line in text.splitlines() if "{nor}" in line)
    assert "# nor (NOR2xp33_ASAP7_75t_R), fall input, late: no fresh delay of 5 ps or more, so no line" in text
    assert "left out under 5 ps: A to Y combinational cell_rise at 320.000 ps, 0.7200 fF (fresh 4.900" in text


def test_fresh_delay_of_5_is_used():
    lookup = Lookup("max", "x", "C", "A", "rise", "Y", "fall", 5.0, 0.72, (5.0,))
    line = Line("x", "C", "rise", "late")
    item = Ratio(lookup, "A to Y", "cell_fall", 5.0, 5.2)
    assert item.fresh >= derateinstances.FLOOR_PS
    line.used.append(item)
    assert line.derate == pytest.approx(1.04)


def test_non_positive_aged_delay_stops_the_writer(tmp_path):
    out = tmp_path / "design.sdc"
    with pytest.raises(DerateError, match="non-positive"):
        derate.main([FRESH], [DERATE / "aged_negative.lib"], tmp_path / "lib.sdc", None, "abc1234", None,
                    (CASES / "buffer.v", [CASES / "buffer_corner.sdc"], out))
    assert not out.exists()


@pytest.mark.parametrize("order", [(1.02, 1.05), (1.05, 1.02)])
def test_late_takes_the_largest_and_early_the_smallest_in_either_order(order):
    lookup = Lookup("max", "x", "C", "A", "rise", "Y", "fall", 20.0, 1.0, (10.0,))
    items = [Ratio(lookup, "A to Y", "cell_fall", 10.0, 10.0 * ratio) for ratio in order]
    late, early = Line("x", "C", "rise", "late", list(items)), Line("x", "C", "rise", "early", list(items))
    assert late.picked.ratio == pytest.approx(1.05) and late.derate == pytest.approx(1.05)
    assert early.picked.ratio == pytest.approx(1.02) and early.derate == 1.0


@pytest.mark.parametrize("order", [(0.97, 0.98), (0.98, 0.97)])
def test_early_below_one_is_kept_and_rounded_down(order):
    lookup = Lookup("min", "x", "C", "A", "rise", "Y", "fall", 20.0, 1.0, (10.0,))
    items = [Ratio(lookup, "A to Y", "cell_fall", 10.0, 10.0 * ratio + 1e-7) for ratio in order]
    early = Line("x", "C", "rise", "early", items)
    assert early.derate == pytest.approx(0.97)


def test_report_dcalc_with_no_delay_fails():
    with pytest.raises(DerateError, match="has no delay"):
        derateinstances.parse_dcalc((CASES / "dcalc_garbled.txt").read_text())


def test_report_dcalc_block_without_end_fails():
    text = (CASES / "dcalc_garbled.txt").read_text().replace("rudas end\n", "")
    with pytest.raises(DerateError, match="has no end"):
        derateinstances.parse_dcalc(text)


def test_report_dcalc_block_with_no_arc_fails():
    with pytest.raises(DerateError, match="no arc"):
        derateinstances.parse_dcalc("rudas dcalc max inverter/A inverter/Y\nrudas end\n")


def test_report_dcalc_two_slews_for_one_arc_fail():
    block = (CASES / "dcalc_garbled.txt").read_text().replace("PVT scale factor = 1.000000\n",
                                                              "PVT scale factor = 1.000000\nDelay = 13.7\n")
    twice = block.replace("rudas end\n", "") + block.split("Arc type: combinational\n")[1].replace(
        "input_net_transition = 40.000000", "input_net_transition = 41.000000")
    with pytest.raises(DerateError, match="not one of each"):
        derateinstances.parse_dcalc(twice)


def test_openSTA_delay_that_is_no_fresh_table_value_fails():
    lookup = Lookup("max", "inverter", "INVx1_ASAP7_75t_R", "A", "rise", "Y", "fall", 40.0, 10.0, (99.0,))
    from rudas.derateratios import read_cells
    fresh, aged = read_cells([FRESH], "fresh"), read_cells([AGED], "aged")
    with pytest.raises(DerateError, match="none of the fresh tables"):
        derateinstances.ratios(lookup, fresh["INVx1_ASAP7_75t_R"], aged["INVx1_ASAP7_75t_R"])


def test_missing_design_fails(tmp_path):
    with pytest.raises(Exception, match="does not exist"):
        derateinstances.design_derates([FRESH], [AGED], tmp_path / "none.v", [CASES / "design.sdc"])
