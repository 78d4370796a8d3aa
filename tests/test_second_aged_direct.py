"""The figures the aged Liberty takes from the mission-aged netlist rather than the regression,
against a second simulation at one point each: DFFHQNx2's leakage of one state against the DC
operating point of the separately written deck, and DFFASRHQNx1's non-sequential setup against a
finer bisection, as tests/test_crosscheck.py holds the fresh one."""

from pathlib import Path

import pytest

from conftest import cell_group, only, read_library, text, written_table
from rudas import aged
from rudas.measure.bench import Bench
from test_crosscheck import non_seq_bisected
from test_leakage import AGREEMENT, operating_point

pytestmark = pytest.mark.spice

ROOT = Path(__file__).resolve().parent.parent
CELL = "DFFHQNx2_ASAP7_75t_R"
ASYNC = "DFFASRHQNx1_ASAP7_75t_R"
WRITTEN = ROOT / "samples" / "tt_aged" / f"{CELL}.lib"
ASYNC_WRITTEN = ROOT / "samples" / "tt_aged" / f"{ASYNC}.lib"
FRESH = ROOT / "samples" / "tt" / f"{CELL}.lib"


def mission_bench(cell, build):
    return Bench(cell, "tt", build=build, shifts=dict(aged.vectors(cell, "tt"))["mission"], variant="mission")


def leakage_of(path, when):
    cell = cell_group(read_library(path), CELL, path)
    group = only([group for group in cell.get_groups("leakage_power") if text(group.get("when")) == when],
                 f"{path}: {CELL} leakage_power when {when}")
    return float(group.get("value"))


def test_aged_leakage_against_the_operating_point(tmp_path):
    # the aged state CLK=1 D=0 QN=1 leaks about a fifth less than the fresh one, so a fresh figure
    # left in the aged Liberty misses the 5 %
    bench = mission_bench(CELL, tmp_path / "build")
    (index,) = [number for number, state in enumerate(bench.analysis.states)
                if state.vector == {"CLK": 1, "D": 0} and state.values["QN"] == 1]
    second_pw = 1000.0 * operating_point(bench, index, tmp_path)
    written_pw = leakage_of(WRITTEN, "CLK * !D * QN")
    print(f"aged leakage of CLK * !D * QN: written {written_pw:.2f} pW, operating point {second_pw:.2f} pW, "
          f"fresh written {leakage_of(FRESH, 'CLK * !D * QN'):.2f} pW")
    assert abs(written_pw - second_pw) <= AGREEMENT * second_pw, (written_pw, second_pw)
    assert abs(leakage_of(FRESH, "CLK * !D * QN") - second_pw) > AGREEMENT * second_pw


def test_aged_non_seq_against_finer_bisection(tmp_path):
    arc, name, found = non_seq_bisected(mission_bench(ASYNC, tmp_path / "build"), tmp_path)
    pin_slews, related_slews, values = written_table(ASYNC_WRITTEN, ASYNC, arc["pin"], "non_seq_setup_rising",
                                                     name, "!CLK")
    i, j = pin_slews.index(20.0), related_slews.index(80.0)
    print(f"aged non_seq_setup_rising {arc['pin']} against SETN under !CLK: written {values[i][j]}, "
          f"bisected {found}")
    assert abs(max(found) - values[i][j]) <= 1.0, (
        f"aged non_seq_setup_rising of {arc['pin']} against SETN under !CLK at 20 ps, 80 ps: written "
        f"{values[i][j]}, bisected at 0.05 ps {found}")

    # the fresh value there (-17.47 ps) lies 1.7 ps off, so a fresh table left in the aged Liberty misses
    fresh = written_table(FRESH.parent / f"{ASYNC}.lib", ASYNC, arc["pin"], "non_seq_setup_rising", name, "!CLK")
    assert abs(max(found) - fresh.values[i][j]) > 1.0
