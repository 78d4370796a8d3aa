from pathlib import Path

import pytest

from conftest import written_table

from rudas.measure.arcs import constraint_arcs
from rudas.measure.bench import Bench
from rudas.measure.constraint import constraint_case, measure_constraint
from rudas.measure.release import measure_release, release_case, release_states

CELL = "DFFHQNx2_ASAP7_75t_R"
SAMPLE = Path(__file__).parent.parent / "samples" / "tt" / f"{CELL}.lib"
pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench(CELL, "tt", build=tmp_path_factory.mktemp("build"))


# Setup and hold at one point against a second bisection at 0.05 ps

@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("table, rises", [("rise_constraint", True), ("fall_constraint", False)])
def test_constraint_against_finer_bisection(bench, tmp_path, kind, table, rises):
    data_slews, clock_slews, values = written_table(SAMPLE, CELL, "D", f"{kind}_rising", table)
    i, j = 2, 4
    assert data_slews[i] != clock_slews[j]
    case = constraint_case(bench, kind, "D", {}, rises)
    found, _ = measure_constraint(bench, case, [data_slews[i]], [clock_slews[j]], tmp_path,
                                               resolution=0.05)
    assert abs(found[0][0] - values[i][j]) <= 1.0, (
        f"{kind} {table} at D {data_slews[i]} ps, CLK {clock_slews[j]} ps: written {values[i][j]}, "
        f"bisected at 0.05 ps {found[0][0]:.3f}")


# Recovery and removal at one point against a second bisection at 0.05 ps

ASYNC = "DFFASRHQNx1_ASAP7_75t_R"
ASYNC_SAMPLE = SAMPLE.parent / f"{ASYNC}.lib"


@pytest.fixture(scope="module")
def async_bench(tmp_path_factory):
    return Bench(ASYNC, "tt", build=tmp_path_factory.mktemp("build"))


@pytest.mark.parametrize("kind", ["recovery", "removal"])
def test_release_against_finer_bisection(async_bench, tmp_path, kind):
    pin_slews, clock_slews, values = written_table(ASYNC_SAMPLE, ASYNC, "RESETN", f"{kind}_rising",
                                                   "rise_constraint", "(D * SETN)")
    i, j = pin_slews.index(20.0), clock_slews.index(80.0)
    (start,) = [state for state in async_bench.analysis.states
                if state.vector == {"CLK": 0, "D": 1, "RESETN": 0, "SETN": 1}]
    case = release_case(async_bench, kind, "RESETN", start)
    found, _ = measure_release(async_bench, case, [20.0], [80.0], tmp_path, resolution=0.05)
    assert abs(found[0][0] - values[i][j]) <= 1.0, (
        f"{kind} of RESETN at RESETN 20 ps, CLK 80 ps: written {values[i][j]}, bisected at 0.05 ps "
        f"{found[0][0]:.3f}")


# A non-sequential setup at one point against a second bisection at 0.05 ps

def non_seq_bisected(bench, folder):
    """(arc, table name, [the non-sequential setup of the pin against SETN under !CLK at 20 ps and
    80 ps, bisected at 0.05 ps from each stored state])."""
    (arc,) = [arc for arc in constraint_arcs(bench.analysis)
              if arc["timing_type"] == "non_seq_setup_rising" and arc["related_pin"] == "SETN"]
    (minterm,) = [minterm for minterm in arc["minterms"] if minterm["when"] == "!CLK"]
    (name,) = arc["tables"]
    found = []
    for state in release_states(bench, "non_seq_setup", arc, minterm):
        case = release_case(bench, "non_seq_setup", arc["pin"], state)
        table, _ = measure_release(bench, case, [20.0], [80.0], folder / f"s{len(found)}", resolution=0.05)
        found.append(table[0][0])
    assert found
    return arc, name, found


def test_non_seq_against_finer_bisection(async_bench, tmp_path):
    arc, name, found = non_seq_bisected(async_bench, tmp_path)
    pin_slews, related_slews, values = written_table(ASYNC_SAMPLE, ASYNC, arc["pin"], "non_seq_setup_rising",
                                                     name, "!CLK")
    i, j = pin_slews.index(20.0), related_slews.index(80.0)
    print(f"non_seq_setup_rising {arc['pin']} against SETN under !CLK: written {values[i][j]}, bisected {found}")
    assert abs(max(found) - values[i][j]) <= 1.0, (
        f"non_seq_setup_rising of {arc['pin']} against SETN under !CLK at 20 ps, 80 ps: written {values[i][j]}, "
        f"bisected at 0.05 ps {found}")
