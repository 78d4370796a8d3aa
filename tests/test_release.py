import math
from pathlib import Path
from types import SimpleNamespace

import pytest


from rudas.measure import deck, release
from rudas.measure.arcs import constraint_arcs
from rudas.measure.bench import Bench
from rudas.measure.common import CharacteriseError, transpose
from rudas.measure.constraint import constraint_case, constraint_groups
from rudas.measure.delay import task_delay
from rudas.measure.probe import holds
from rudas.measure.release import (ReleaseCase, release_case, release_experiment, release_margin, release_states,
                                   release_transient, task_release)
from rudas.measure.waves import Result, Transient

VDD = 0.7
ASYNC = "DFFASRHQNx1_ASAP7_75t_R"
PLAIN = "DFFHQNx2_ASAP7_75t_R"
BENCH = SimpleNamespace(vdd=VDD)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return Bench(ASYNC, "tt", build=tmp_path_factory.mktemp("build"))


def state(bench, **vector):
    (found,) = [s for s in bench.analysis.states if s.vector == vector]
    return found


# Held output

def window(lowest, highest, final):
    return Result({"QN": final}, {"QN": None}, extremes={"QN": (lowest, highest)})


@pytest.mark.parametrize("level", [0, 1])
def test_held_output_limit(level):
    rail = VDD * level
    inward = 1 - 2 * level
    inside = rail + inward * 0.099 * VDD
    outside = rail + inward * 0.101 * VDD
    assert holds(BENCH, window(min(rail, inside), max(rail, inside), rail), "QN", level)
    assert not holds(BENCH, window(min(rail, outside), max(rail, outside), rail), "QN", level)
    assert not holds(BENCH, window(rail, rail, outside), "QN", level)


def test_held_output_on_the_other_rail_fails():
    assert not holds(BENCH, window(VDD * 0.98, VDD, VDD), "QN", 0)
    assert not holds(BENCH, window(0.0, 0.01, 0.0), "QN", 1)


@pytest.mark.parametrize("result", [
    Result({"QN": 0.0}, {"QN": None}),
    Result({"QN": 0.0}, {"QN": None}, extremes={"Q": (0.0, 0.0)}),
    Result({"QN": 0.0}, {"QN": None}, extremes={"QN": (0.0, math.nan)}),
    Result({"QN": None}, {"QN": None}, extremes={"QN": (0.0, 0.01)}),
])
def test_held_output_without_its_window_raises(result):
    with pytest.raises(CharacteriseError):
        holds(BENCH, result, "QN", 0)


# Moving output, timed from the edge that moves it

def moving_case(moving):
    return ReleaseCase("non_seq_hold", "RESETN", "SETN", None, True, True, False, "QN", 0, 1, moving)


@pytest.mark.parametrize("moving, other", [("related", "pin"), ("pin", "related")])
def test_push_out_from_the_moving_edge(moving, other):
    times = {moving: 100.0, other: 40.0}
    # 1.10 x 20 ps after 100 ps
    assert release_margin(BENCH, moving_case(moving), Result({"QN": VDD}, {"QN": (122.0, 110.0, 130.0)}),
                          times, 20.0) >= 0
    assert release_margin(BENCH, moving_case(moving),
                          Result({"QN": VDD}, {"QN": (122.01, 110.0, 130.0)}), times, 20.0) < 0


def test_moving_output_that_never_crossed_fails():
    assert release_margin(BENCH, moving_case("related"), Result({"QN": VDD}, {"QN": None}),
                          {"pin": 40.0, "related": 100.0}, 20.0) is None


# Cases from the switch-level machine

def test_recovery_and_removal_cases(bench):
    start = state(bench, CLK=0, D=1, RESETN=0, SETN=1)
    recovery = release_case(bench, "recovery", "RESETN", start)
    assert (recovery.related, recovery.pin_first, recovery.pin_rises, recovery.related_rises) == ("CLK", True, True, True)
    assert (recovery.initial, recovery.expected, recovery.moving) == (1, 0, "related")
    removal = release_case(bench, "removal", "RESETN", start)
    assert (removal.pin_first, removal.initial, removal.expected, removal.moving) == (False, 1, 1, None)


@pytest.mark.parametrize("pin, kind, expected, moving", [
    ("RESETN", "non_seq_setup", 0, None), ("RESETN", "non_seq_hold", 1, "related"),
    ("SETN", "non_seq_setup", 1, "pin"), ("SETN", "non_seq_hold", 0, None)])
def test_non_seq_cases(bench, pin, kind, expected, moving):
    case = release_case(bench, kind, pin, state(bench, CLK=1, D=0, RESETN=0, SETN=0))
    assert case.related == ("SETN" if pin == "RESETN" else "RESETN")
    assert (case.initial, case.expected, case.moving) == (0, expected, moving)
    assert case.pin_first is (kind == "non_seq_setup")


@pytest.mark.parametrize("kind, pin, vector", [
    ("recovery", "RESETN", dict(CLK=1, D=1, RESETN=0, SETN=1)),
    ("recovery", "RESETN", dict(CLK=0, D=1, RESETN=1, SETN=1)),
    ("non_seq_setup", "RESETN", dict(CLK=0, D=1, RESETN=0, SETN=1)),
    ("recovery", "D", dict(CLK=0, D=1, RESETN=0, SETN=1)),
    ("removal_falling", "RESETN", dict(CLK=0, D=1, RESETN=0, SETN=1)),
])
def test_release_case_refuses(bench, kind, pin, vector):
    candidates = [s for s in bench.analysis.states if s.vector == vector]
    with pytest.raises(CharacteriseError):
        release_case(bench, kind, pin, candidates[0])


def test_order_that_decides_nothing_raises(bench):
    # D = 0 captures the value the reset already holds
    with pytest.raises(CharacteriseError, match="either order"):
        release_case(bench, "recovery", "RESETN", state(bench, CLK=0, D=0, RESETN=0, SETN=1))


def test_recovery_table_is_the_release_edge_only(bench):
    arcs = [arc for arc in constraint_arcs(bench.analysis)
            if arc["timing_type"].split("_")[0] in ("recovery", "removal") or arc["timing_type"].startswith("non_seq")]
    assert len(arcs) == 8 and all(arc["tables"] == ["rise_constraint"] for arc in arcs)


def test_release_states(bench):
    arc = next(arc for arc in constraint_arcs(bench.analysis)
               if arc["timing_type"] == "recovery_rising" and arc["pin"] == "SETN")
    (found,) = release_states(bench, "recovery", arc, arc["minterms"][0])
    assert found.vector == dict(CLK=0, D=0, RESETN=1, SETN=0)


def test_setup_case_refuses_a_release_kind(bench):
    with pytest.raises(CharacteriseError, match="release"):
        constraint_case(bench, "recovery", "RESETN", {}, True)


# Tasks on a flop without asynchronous pins

@pytest.mark.parametrize("task", ["recovery", "removal", "non_seq"])
def test_release_tasks_empty_without_asynchronous_pins(tmp_path, task):
    plain = Bench(PLAIN, "tt", build=tmp_path)
    assert task_release(plain, task) == {"timing": [], "spent": {}, "step_checks": []}
    assert plain.transients == 0 and plain.spice.runs == 0


# Groups and the default

ARC = {"pin": "RESETN", "related_pin": "SETN", "timing_type": "non_seq_setup_rising"}


@pytest.mark.parametrize("order", [1, -1])
def test_default_group_is_the_greatest(order):
    by_minterm = [("CLK", {"rise_constraint": [[1.0, 5.0], [-3.0, 2.0]]}),
                  ("!CLK", {"rise_constraint": [[2.0, 4.0], [-4.0, 2.5]]})][::order]
    groups = constraint_groups(ARC, by_minterm, [5, 10], [20, 40])
    assert [group["when"] for group in groups] == [when for when, _ in by_minterm] + [None]
    assert groups[-1]["tables"]["rise_constraint"]["values"] == [[2.0, 5.0], [-3.0, 2.5]]
    assert groups[-1]["tables"]["rise_constraint"]["index_2"] == [20, 40]


def test_unconditional_minterm_is_the_default_alone():
    groups = constraint_groups(ARC, [("1", {"rise_constraint": [[1.0]]})], [5], [20])
    assert [(group["when"], group["tables"]["rise_constraint"]["values"]) for group in groups] == [(None, [[1.0]])]


# Window measures in the deck

def test_window_measured_only_where_asked(bench, monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "snapshot", lambda state: {})
    start = state(bench, CLK=0, D=1, RESETN=0, SETN=1)
    case = release_case(bench, "removal", "RESETN", start)
    transient, _ = release_transient(bench, case, 20.0, 80.0, 30.0, 0.72)
    text = deck.transient_deck(bench, start, [transient], 5.0, "window", tmp_path)
    assert "meas tran xl_qn_0 min v(QN) from=" in text and "meas tran xh_qn_0 max v(QN) from=" in text
    start_at, stop_at = transient.window
    assert start_at == min(wave.t1 for wave in transient.waves.values() if wave.start is not None)
    assert stop_at < transient.stop
    plain = Transient(transient.waves, transient.load, transient.stop)
    assert "min v(" not in deck.transient_deck(bench, start, [plain], 5.0, "plain", tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_release_keeps_the_greater_start_at_each_point(monkeypatch, order):
    # two points, each start worse at one: the table keeps 49.48 ps of one and -30.36 ps of the other,
    # whichever start gives which
    figures = dict(zip(release.RELEASE_STARTS[::order], ([43.66, -30.36], [49.48, -35.60])))
    monkeypatch.setattr(release, "_release_search", lambda bench, case, pairs, folder, *rest: (
        figures[rest[-1]], {"rounds": 2, "probes": 6, "point_probes": [3, 3], "relaxed_delay": [None, None]}))
    values, record = release.measure_release_points(None, None, [(160.0, 40.0), (240.0, 240.0)], Path("unused"))
    assert values == [49.48, -30.36]
    assert record["point_probes"] == [6, 6] and set(record["starts"]) == set(release.RELEASE_STARTS)


def test_release_transient_carries_its_start(bench):
    case = release_case(bench, "removal", "RESETN", state(bench, CLK=0, D=1, RESETN=0, SETN=1))
    for start in release.RELEASE_STARTS:
        transient, _ = release_transient(bench, case, 20.0, 80.0, 30.0, 0.72, start)
        assert transient.start == start


def test_removal_order_and_offset(bench):
    case = release_case(bench, "removal", "RESETN", state(bench, CLK=0, D=1, RESETN=0, SETN=1))
    transient, times = release_transient(bench, case, 20.0, 80.0, 30.0, 0.72)
    assert times["pin"] - times["related"] == pytest.approx(30.0)
    assert transient.waves["RESETN"].v2 == VDD and transient.waves["CLK"].v2 == VDD
    assert transient.waves["D"].v0 == VDD and transient.waves["SETN"].v0 == VDD


# Run folders

def test_delay_run_folders_are_distinct(bench, monkeypatch):
    folders = []

    def step_check(bench, case, points, folder, jobs=1):
        folders.append(folder)
        return {"step": 5.0}

    def measure_delay(bench, case, slews, loads, folder, jobs=1, step=5.0):
        folders.append(folder)
        return [[1.0] * len(loads) for _ in slews], [[2.0] * len(loads) for _ in slews]

    monkeypatch.setattr("rudas.measure.delay.step_check", step_check)
    monkeypatch.setattr("rudas.measure.delay.measure_delay", measure_delay)
    task_delay(bench, jobs=2)
    assert len(folders) == len(set(folders)) > 0


# Mirrored non-sequential tables

@pytest.mark.parametrize("start", [dict(CLK=0, D=1, RESETN=0, SETN=0), dict(CLK=1, D=0, RESETN=0, SETN=0)])
def test_non_seq_mirror_pairs(bench, start):
    cases = {(pin, kind): release_case(bench, kind, pin, state(bench, **start))
             for pin in ("RESETN", "SETN") for kind in ("non_seq_setup", "non_seq_hold")}
    experiment = {key: release_experiment(case) for key, case in cases.items()}
    assert experiment["RESETN", "non_seq_setup"] == experiment["SETN", "non_seq_hold"]
    assert experiment["RESETN", "non_seq_hold"] == experiment["SETN", "non_seq_setup"]
    assert len(set(experiment.values())) == 2


def test_recovery_and_removal_have_no_mirror(bench):
    start = state(bench, CLK=0, D=1, RESETN=0, SETN=1)
    assert release_experiment(release_case(bench, "recovery", "RESETN", start)) != \
        release_experiment(release_case(bench, "removal", "RESETN", start))


def test_transpose():
    assert transpose([[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]) == [[1.0, 4.0], [2.0, 5.0], [3.0, 6.0]]


def fake_release(calls):
    def measure_release(bench, case, pin_slews, related_slews, folder, jobs=1, resolution=0.2, step=5.0):
        calls.append((case.pin, case.kind, case.state.vector["D"], case.state.vector["CLK"]))
        base = {"RESETN": 10.0, "SETN": 20.0}[case.pin if case.pin_first else case.related]
        values = [[base + case.state.vector["D"] + 100 * case.state.vector["CLK"] + i + 0.01 * j
                   for j in range(len(related_slews))] for i in range(len(pin_slews))]
        if not case.pin_first:
            values = transpose(values)
        return values, {"rounds": 1}

    return measure_release


def test_non_seq_measures_each_release_order_once(bench, monkeypatch):
    calls = []
    monkeypatch.setattr("rudas.measure.release.measure_release", fake_release(calls))
    monkeypatch.setattr("rudas.measure.release.release_step_check", lambda *args, **kwargs: {"step": 5.0})
    found = task_release(bench, "non_seq", jobs=2)
    assert len(calls) == 8 and len(set(calls)) == 8
    groups = {(t["pin"], t["timing_type"], t["when"]): t["tables"]["rise_constraint"]["values"] for t in found["timing"]}
    assert len(groups) == 12
    for when in ("CLK", "!CLK", None):
        assert groups["SETN", "non_seq_hold_rising", when] == \
            transpose(groups["RESETN", "non_seq_setup_rising", when])
        assert groups["RESETN", "non_seq_hold_rising", when] == \
            transpose(groups["SETN", "non_seq_setup_rising", when])
    # the greater D, then the greater CLK level in the default
    assert groups["RESETN", "non_seq_setup_rising", "!CLK"][0][0] == 11.0
    assert groups["RESETN", "non_seq_setup_rising", None][0][0] == 111.0
    assert sum(1 for record in found["spent"].values() if record.get("transposed")) == 8
