"""The report of mission shifts (rudas/agedshifts.py), on hand-made fresh and aged tables."""

import json

import pytest

from rudas import agedshifts
from rudas.agedtables import AgedTableError

CELL = "DFFHQNx2_ASAP7_75t_R"
SLEWS = [5.0, 320.0]
LOADS = [0.72, 46.08]


def group(pin, related_pin, timing_type, tables, when=None):
    found = {"pin": pin, "related_pin": related_pin, "timing_type": timing_type, "tables": tables}
    if when:
        found["when"] = when
    return found


def delay(cell_rise):
    return group("QN", "CLK", "rising_edge", {"cell_rise": {"index_1": SLEWS, "index_2": LOADS, "values": cell_rise}})


def setup(values, index_1=SLEWS):
    return group("D", "CLK", "setup_rising", {"rise_constraint": {"index_1": index_1, "index_2": SLEWS,
                                                                   "values": values}})


def pulse(values):
    return group("CLK", "CLK", "min_pulse_width", {"rise_constraint": {"index_1": [5.0, 20.0, 80.0],
                                                                        "values": values}}, when="D")


def write(build, fresh, aged, left_out=()):
    for corner, timing in (("tt", fresh), ("tt_aged", aged)):
        record = {"cell": CELL, "corner": corner, "timing": timing}
        if corner == "tt_aged":
            record["left_out"] = list(left_out)
        path = build / "tables" / corner / f"{CELL}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record))


def report(build):
    out = build / "aged_shifts_tt.md"
    agedshifts.main([CELL], "tt", out, "abc1234", build=build)
    return out.read_text()


def shifts(build):
    fresh = agedshifts.read_cell(build / "tables" / "tt" / f"{CELL}.json", CELL, "tt", "fresh")
    aged = agedshifts.read_cell(build / "tables" / "tt_aged" / f"{CELL}.json", CELL, "tt_aged", "aged")
    return agedshifts.cell_shifts(fresh, aged)


@pytest.mark.parametrize("aged, least_at, most_at", [
    ([[9.0, 1.0], [2.0, -3.0]], "320, 320", "5, 5"),       # largest first, smallest last
    ([[-3.0, 2.0], [1.0, 9.0]], "5, 5", "320, 320"),       # smallest first, largest last
])
def test_smallest_and_largest_in_either_order(tmp_path, aged, least_at, most_at):
    write(tmp_path, [setup([[0.0, 0.0], [0.0, 0.0]])], [setup(aged)])
    rows, left_out = shifts(tmp_path)
    entries, least, most = rows["setup"]
    assert entries == 4 and left_out == []
    assert least == (-3.0, f"CLK -> D setup_rising rise_constraint at {least_at}")
    assert most == (9.0, f"CLK -> D setup_rising rise_constraint at {most_at}")


def test_shift_by_hand_is_aged_less_fresh(tmp_path):
    fresh = [[52.5, 60.0], [70.0, 80.0]]
    aged = [[52.5, 60.0], [72.5, 80.0]]
    write(tmp_path, [delay(fresh)], [delay(aged)])
    # 72.5 - 70.0 at 320 ps and 0.72 fF, every other point unshifted
    line = next(line for line in report(tmp_path).splitlines() if "| delay |" in line)
    assert line == (f"| {CELL} | delay | 4 | +0.00 | CLK -> QN rising_edge cell_rise at 5, 0.72 | "
                    f"+2.50 | CLK -> QN rising_edge cell_rise at 320, 0.72 |")


def test_pulse_width_table_of_one_axis(tmp_path):
    write(tmp_path, [pulse([40.0, 38.0, 50.0])], [pulse([41.0, 38.5, 53.25])])
    entries, least, most = shifts(tmp_path)[0]["pulse width"]
    assert entries == 3
    assert least == (0.5, "CLK -> CLK min_pulse_width when D rise_constraint at 20")
    assert most == (3.25, "CLK -> CLK min_pulse_width when D rise_constraint at 80")


@pytest.mark.parametrize("timing_type, table, kind", [
    ("rising_edge", "fall_transition", "slew"),
    ("recovery_rising", "rise_constraint", "recovery"),
    ("non_seq_setup_rising", "rise_constraint", "non_seq_setup"),
])
def test_kinds(timing_type, table, kind):
    assert agedshifts.table_kind({"timing_type": timing_type}, table) == kind


def test_group_left_out_by_name_and_not_otherwise(tmp_path):
    fresh = [delay([[1.0, 2.0], [3.0, 4.0]]), setup([[0.0, 0.0], [0.0, 0.0]])]
    write(tmp_path, fresh, fresh[:1], ["CLK -> D setup_rising: missed the unseen-vector gate"])
    text = report(tmp_path)
    assert f"| {CELL} | CLK -> D setup_rising | missed the unseen-vector gate |" in text
    assert "| setup |" not in text
    write(tmp_path, fresh, fresh[:1])
    with pytest.raises(AgedTableError, match="CLK -> D setup_rising is neither in the aged tables nor left out"):
        report(tmp_path)


@pytest.mark.parametrize("text, match", [
    (None, "does not exist"),
    ('{"cell": "DFFHQNx2_ASAP7_75t_R", "corner": "tt_aged", "timing": [{"pin": "QN"', "garbled"),
    ('{"cell": "DFFHQNx2_ASAP7_75t_R", "corner": "tt_aged", "timing": [{"pin": "QN"}], "left_out": []}', "garbled"),
])
def test_missing_or_garbled_aged_file_fails_and_writes_nothing(tmp_path, text, match):
    write(tmp_path, [delay([[1.0, 2.0], [3.0, 4.0]])], [])
    path = tmp_path / "tables" / "tt_aged" / f"{CELL}.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(AgedTableError, match=match):
        report(tmp_path)
    assert not (tmp_path / "aged_shifts_tt.md").exists()


def test_grid_mismatch_fails(tmp_path):
    write(tmp_path, [setup([[0.0, 0.0], [0.0, 0.0]])], [setup([[1.0, 1.0], [1.0, 1.0]], index_1=[5.0, 160.0])])
    with pytest.raises(AgedTableError, match="not on the fresh grid"):
        report(tmp_path)
