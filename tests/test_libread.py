"""The Liberty reader (rudas/libread.py) on tests/cases/libread/small.lib, broken copies of it and
every committed sample."""

from pathlib import Path

import pytest

from rudas import libread
from rudas.libread import LibertyReadError

ROOT = Path(__file__).resolve().parent.parent
SMALL = ROOT / "tests" / "cases" / "libread" / "small.lib"
TEXT = SMALL.read_text()


def copy(tmp_path, old, new, name="changed.lib"):
    assert TEXT.count(old) == 1
    path = tmp_path / name
    path.write_text(TEXT.replace(old, new))
    return path


def timing(library, pin):
    (found,) = [group for group in library.cell("DFFcase").pins if group.name == pin]
    (group,) = found.timings
    return group


# Reading

def test_library_cells_pins_and_timing_groups_in_liberty_names():
    library = libread.read(SMALL)
    assert (library.name, [cell.name for cell in library.cells]) == ("small", ["DFFcase"])
    assert [pin.name for pin in library.cell("DFFcase").pins] == ["QN", "CLK"]

    # a quoted and an unquoted value read alike, without their quotes
    assert library.get("time_unit") == "1ps" and library.get("delay_model") == "table_lookup"
    assert library.complex["voltage_map"] == [["VDD", "0.7"]]
    clock = timing(library, "CLK")
    assert (clock.get("related_pin"), clock.get("timing_type"), clock.get("when")) == (
        "CLK", "min_pulse_width", "D * !QN")
    assert timing(library, "QN").get("when") is None


def test_two_axis_table_keeps_its_axes_apart():
    table = timing(libread.read(SMALL), "QN").tables["cell_rise"]
    assert (table.index_1, table.index_2) == ([5.0, 40.0], [0.72, 2.88, 11.52])

    # rows run along index_1: 40 ps and 2.88 fF is 22, where swapped axes would not reach
    assert table.values == [[11.0, 12.0, 13.0], [21.0, 22.0, 23.0]]
    assert table.values[table.index_1.index(40.0)][table.index_2.index(2.88)] == 22.0
    assert (table.template, table.where) == ("delay_template_2x3", f"{SMALL}:27")


def test_one_axis_table_is_one_row_along_index_1():
    table = timing(libread.read(SMALL), "CLK").tables["rise_constraint"]
    assert (table.index_1, table.index_2, table.values) == ([5.0, 20.0, 80.0], [], [[30.5, 31.0, 40.0]])


def test_header_only_and_one_cell_reads_keep_their_lines():
    whole = libread.read(SMALL)
    assert libread.read(SMALL, cells=()).cells == []
    assert libread.read(SMALL, cells=()).templates["delay_template_2x3"].line == 8
    assert timing(libread.read(SMALL, ["DFFcase"]), "CLK").line == timing(whole, "CLK").line == 37


def test_string_continuation_is_a_space(tmp_path):
    path = tmp_path / "statetable.lib"
    path.write_text('library (x) {\n  cell (y) {\n    statetable ("A B", "IQ") {\n'
                    '      table : "L L : - : L, \\\n               H - : - : H";\n    }\n  }\n}\n')
    (group,) = libread.read(path).cell("y").all("statetable")
    assert group.names == ["A B", "IQ"]
    assert group.get("table").split() == "L L : - : L, H - : - : H".split()
    assert "\\" not in group.get("table")


# Broken files

def test_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(LibertyReadError, match="none.lib does not exist"):
        libread.read(tmp_path / "none.lib")
    empty = tmp_path / "empty.lib"
    empty.write_text("/* nothing */\n")
    with pytest.raises(LibertyReadError, match="empty.lib:1: the file holds no library group"):
        libread.read(empty)


def test_truncated_copy_fails_with_its_last_line(tmp_path):
    path = tmp_path / "truncated.lib"
    path.write_text("".join(TEXT.splitlines(keepends=True)[:36]))
    with pytest.raises(LibertyReadError, match=r"truncated.lib:36: the file ends inside pin \(CLK\) of line 35"):
        libread.read(path)


@pytest.mark.parametrize("old, new, message", [
    ("    area : 0.30618;", "    area 0.30618;", r":19: area is followed by '0.30618'"),
    ("    area : 0.30618;", "    area : 0.30618 0.5;", r":19: '0.5' follows a statement"),
    ("        timing_sense : non_unate;", "        : non_unate;", r":26: a statement cannot start with ':'"),
    ("  }\n}\n", "  }\n}\n}\n", r":49: '}' follows the library group"),
    ('"21, 22, 23"', '"21, 22, 2x"', r":28: values of cell_rise holds '21, 22, 2x', not numbers"),
    ('"21, 22, 23"', '"21, 22, nan"', r":28: values of cell_rise holds '21, 22, nan', not finite"),
    ("(delay_template_2x3) {\n          values", "(delay_template_9x9) {\n          values",
     r":27: cell_rise names template delay_template_9x9, which the library does not define"),
    ('        when : "D * !QN";', '        when : "D * !QN";\n        when : D;', r":41: when is given twice"),
    ("  cell (DFFcase) {", "  /* cell (DFFcase) {", r":18: a comment is never closed"),
    ('      function : "IQN";', '      function : "IQN;', r":22: cannot read"),
])
def test_garbled_copy_fails_with_its_line(tmp_path, old, new, message):
    path = copy(tmp_path, old, new, "garbled.lib")
    with pytest.raises(LibertyReadError, match=f"garbled.lib{message}"):
        libread.read(path)


# Values against their index, one short and one over on each axis

@pytest.mark.parametrize("old, new, counts", [
    ('"21, 22, 23"', '"21, 22"', r"\[3, 2\]"),
    ('"21, 22, 23"', '"21, 22, 23, 24"', r"\[3, 4\]"),
    ('"11, 12, 13", \\\n            "21, 22, 23"', '"11, 12, 13"', r"\[3\]"),
    ('"21, 22, 23" \\\n', '"21, 22, 23", \\\n            "31, 32, 33" \\\n', r"\[3, 3, 3\]"),
])
def test_two_axis_values_off_their_index_fail(tmp_path, old, new, counts):
    path = copy(tmp_path, old, new)
    with pytest.raises(LibertyReadError, match=f"changed.lib:28: the values of cell_rise are {counts} numbers a "
                                               "row, not 2 rows of 3 for its 2 x 3 index"):
        libread.read(path)


@pytest.mark.parametrize("new", ['"30.5, 31"', '"30.5, 31, 40, 41"', '"30.5, 31, 40", "50, 51, 52"'])
def test_one_axis_values_off_their_index_fail(tmp_path, new):
    path = copy(tmp_path, '"30.5, 31, 40"', new)
    with pytest.raises(LibertyReadError, match="changed.lib:43: the values of rise_constraint .* not 1 rows of 3"):
        libread.read(path)


def test_table_index_of_its_own_overrides_the_template(tmp_path):
    path = copy(tmp_path, 'index_1 ("5, 20, 80");\n          values', 'index_1 ("5, 20, 80, 160");\n          values')
    with pytest.raises(LibertyReadError, match="not 1 rows of 4"):
        libread.read(path)
    path = copy(tmp_path, '"30.5, 31, 40"', '"30.5, 31, 40, 41"', "longer.lib")
    path.write_text(path.read_text().replace('index_1 ("5, 20, 80");\n          values',
                                             'index_1 ("5, 20, 80, 160");\n          values'))
    table = timing(libread.read(path), "CLK").tables["rise_constraint"]
    assert (table.index_1, table.values) == ([5.0, 20.0, 80.0, 160.0], [[30.5, 31.0, 40.0, 41.0]])


def test_a_table_written_twice_in_a_group_fails(tmp_path):
    path = copy(tmp_path, "        cell_rise (delay_template_2x3) {",
                "        cell_rise (delay_template_2x3) { values (\"1, 2, 3\", \"4, 5, 6\"); }\n"
                "        cell_rise (delay_template_2x3) {")
    library = libread.read(path)
    with pytest.raises(LibertyReadError, match=r"changed.lib:28: cell_rise is written twice in timing \(\)"):
        timing(library, "QN").tables


# Committed samples

SAMPLES = sorted((ROOT / "samples").rglob("*.lib"))


def test_there_are_samples():
    assert len(SAMPLES) >= 26


@pytest.mark.parametrize("path", SAMPLES, ids=lambda path: str(path.relative_to(ROOT / "samples")))
def test_every_committed_sample_reads(path):
    library = libread.read(path)
    assert library.get("time_unit") == "1ps" and library.cells
    for cell in library.cells:
        for pin in cell.pins:
            for group in pin.timings:
                assert group.get("related_pin") and group.tables, f"{group.where} has no table"
