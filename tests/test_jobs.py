"""Jobs: the spice slots, calls side by side, and tables that do not depend on the number of jobs."""

import subprocess
import sys
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from rudas import spice
from rudas.measure.arcs import constraint_arcs
from rudas.measure.bench import Bench
from rudas.measure.common import TRANSIENTS_PER_DECK, CharacteriseError, chunks, side_by_side
from rudas.measure.constraint import constraint_case, measure_constraint
from rudas.measure.probe import run_chunks


@pytest.mark.parametrize("count", [0, -1, 1.5, True, "2", None])
def test_slots_refuse_a_count_that_is_not_a_whole_number_of_at_least_one(tmp_path, count):
    with pytest.raises(spice.SpiceError, match="number of jobs"):
        spice.Slots(count, tmp_path)


def test_two_holders_take_different_slots(tmp_path):
    slots = spice.Slots(2, tmp_path)
    with slots.hold() as first:
        with slots.hold() as second:
            assert {first, second} == {0, 1}


def test_a_third_holder_waits_for_a_free_slot(tmp_path):
    slots = spice.Slots(2, tmp_path)
    order = []
    released = threading.Event()

    def third():
        with slots.hold() as number:
            order.append(("third", number))

    with slots.hold():
        with slots.hold() as second:
            worker = threading.Thread(target=third)
            worker.start()
            time.sleep(10 * spice.Slots.WAIT)
            assert order == []
            order.append(("released", second))
            released.set()
        worker.join(timeout=60)
    assert not worker.is_alive()
    assert order == [("released", 1), ("third", 1)]


def test_a_slot_held_by_another_process_is_not_taken(tmp_path):
    holder = subprocess.Popen(
        [sys.executable, "-c",
         "import sys, time\n"
         "from rudas import spice\n"
         f"with spice.Slots(1, {str(tmp_path)!r}).hold():\n"
         "    print('held', flush=True)\n"
         "    sys.stdin.readline()\n"],
        stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        got = []
        worker = threading.Thread(target=lambda: got.append(spice.Slots(1, tmp_path).hold().__enter__()))
        worker.daemon = True
        worker.start()
        time.sleep(10 * spice.Slots.WAIT)
        assert got == []
        holder.stdin.write("\n")
        holder.stdin.flush()
        worker.join(timeout=60)
        assert got == [0]
    finally:
        holder.kill()
        holder.wait()


def test_side_by_side_keeps_the_order_of_the_calls():
    def slow(value, wait):
        time.sleep(wait)
        return value

    calls = [lambda: slow("a", 0.05), lambda: slow("b", 0.0), lambda: slow("c", 0.02)]
    assert side_by_side(3, calls) == ["a", "b", "c"]
    assert side_by_side(1, calls) == ["a", "b", "c"]


def test_side_by_side_raises_the_error_of_a_failed_call():
    def broken():
        raise CharacteriseError("deck 2 failed")

    with pytest.raises(CharacteriseError, match="deck 2 failed"):
        side_by_side(2, [lambda: 1, broken])


def test_side_by_side_of_no_calls():
    assert side_by_side(2, []) == []
    assert side_by_side(1, []) == []


def test_one_job_runs_no_call_after_a_failed_one():
    ran = []

    def broken():
        raise CharacteriseError("deck 1 failed")

    with pytest.raises(CharacteriseError, match="deck 1 failed"):
        side_by_side(1, [broken, lambda: ran.append("deck 2")])
    assert ran == []


def test_decks_hold_a_fixed_number_of_transients():
    """The split of a round into decks is the same for every number of jobs."""
    assert TRANSIENTS_PER_DECK == 10
    assert [len(chunk) for chunk in chunks(list(range(23)), 10)] == [10, 10, 3]


@pytest.mark.spice
@pytest.mark.parametrize("search", ["bisect", "root"])
def test_one_constraint_table_is_the_same_with_one_and_three_jobs(tmp_path, search):
    """Setup rise of DFFHQNx2 on 3 x 4 slews, each from an empty cache, searched to 10 ps only. A
    bisection round holds all 12 points (two decks); root finding's rounds follow the table's
    anti-diagonals, one deck each."""
    data_slews, clock_slews = [5.0, 10.0, 20.0], [5.0, 10.0, 20.0, 40.0]
    tables = {}
    for jobs in (1, 3):
        bench = Bench("DFFHQNx2_ASAP7_75t_R", "tt", build=tmp_path / f"jobs{jobs}", jobs=jobs)
        arc = next(a for a in constraint_arcs(bench.analysis) if a["timing_type"] == "setup_rising")
        case = constraint_case(bench, "setup", arc["pin"], arc["minterms"][0]["side"], True)
        values, record = measure_constraint(bench, case, data_slews, clock_slews,
                                                         bench.runs / "setup", jobs, resolution=10.0, step=5.0,
                                                         search=search)
        assert record["search"] == search
        if search == "bisect":
            assert bench.spice.runs > 2 * record["rounds"]
        tables[jobs] = values
    assert tables[1] == tables[3]


def test_a_run_folder_held_by_another_process_waits(tmp_path):
    """The write-cycle folders are shared by the tasks of one cell that make runs side by
    side; the second process waits for the first and then reads its run from the cache."""
    holder = subprocess.Popen(
        [sys.executable, "-c",
         "import sys\n"
         "from rudas import spice\n"
         f"with spice.folder_held({str(tmp_path / 'run')!r}):\n"
         "    print('held', flush=True)\n"
         "    sys.stdin.readline()\n"],
        stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        got = []

        def second():
            with spice.folder_held(tmp_path / "run"):
                got.append("second")

        worker = threading.Thread(target=second, daemon=True)
        worker.start()
        time.sleep(0.2)
        assert got == []
        holder.stdin.write("\n")
        holder.stdin.flush()
        worker.join(timeout=60)
        assert got == ["second"]
    finally:
        holder.kill()
        holder.wait()


def test_each_bisection_round_reports_one_line():
    lines = []
    fake = SimpleNamespace(cell_name="DFFHQNx2_ASAP7_75t_R", corner_name="tt", transients=0, report=lines.append)

    def simulate_many(jobs, groups):
        fake.transients += sum(len(group[1]) for group in groups)
        return [list(group[1]) for group in groups]

    fake.simulate_many = simulate_many
    fake.progress = lambda text: Bench.progress(fake, text)
    found = run_chunks(fake, None, list(range(23)), Path("unused"), "DFFHQNx2_ASAP7_75t_R setup D rise round 3", 1)
    assert found == list(range(23))
    assert lines == ["DFFHQNx2_ASAP7_75t_R tt setup D rise round 3: 23 transients so far"]

    # a bench without a report stays quiet
    fake.report = None
    run_chunks(fake, None, [1], Path("unused"), "quiet", 1)
    assert len(lines) == 1
