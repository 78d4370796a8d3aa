import pytest

from rudas.benchsearch import BenchError, _point_probes, compare_aged, compare_fresh, report

KEY = ("D", "CLK", "setup_rising", "", "rise_constraint")


def fresh(values, probes=(5, 14), transients=20, search="root", step=2.0):
    return {"setup": {"tables": {KEY: values}, "transients": transients, "seconds": 3.0, "wall": 2.0,
                      "probes": [("D rise_constraint 1", (5.0, 5.0 * (k + 1)), count, search)
                                 for k, count in enumerate(probes)],
                      "steps": {("CLK -> D setup_rising rise_constraint", "1"): step}}}


@pytest.mark.parametrize("first, second", [([[1.0, 2.0]], [[1.15, 2.05]]), ([[1.15, 2.05]], [[1.0, 2.0]])])
def test_worst_difference_in_both_orders(first, second):
    ((kind, key, points, worst, steps),) = compare_fresh({"bisect": fresh(first), "root": fresh(second)})
    assert (kind, key, points, steps) == ("setup", KEY, 2, ("2", "2")) and worst == pytest.approx(0.15)


def test_a_table_missing_from_one_method_fails():
    other = fresh([[1.0, 2.0]])
    other["setup"]["tables"] = {}
    with pytest.raises(BenchError, match="missing from the root run"):
        compare_fresh({"bisect": fresh([[1.0, 2.0]]), "root": other})
    with pytest.raises(BenchError, match="2 points against 1"):
        compare_fresh({"bisect": fresh([[1.0, 2.0]]), "root": fresh([[1.0]])})


def test_aged_worst_and_a_figure_measured_by_one_method_alone():
    runs = {"bisect": {"mission": {"figures": {"a": 1.0, "b": 5.0}}},
            "root": {"mission": {"figures": {"a": 1.3, "b": 5.1}}}}
    assert compare_aged(runs) == [("mission", 2, (pytest.approx(0.3), "a"))]
    runs["root"]["mission"]["figures"] = {"a": 1.3}
    with pytest.raises(BenchError, match="different figures"):
        compare_aged(runs)


def test_point_probes_need_a_count_for_every_point():
    body = {"spent": {"t": {"point_probes": [4, 6], "points": [[5, 5], [5, 10]], "search": "root"},
                      "u": {"transposed": True}}}
    assert _point_probes(body) == [("t", (5, 5), 4, "root"), ("t", (5, 10), 6, "root")]
    with pytest.raises(BenchError, match="no probes a point"):
        _point_probes({"spent": {"t": {"point_probes": [4], "points": [[5, 5], [5, 10]]}}})


def test_report_by_hand():
    # 20 transients over 2 measured points is 10 a point; the root point of 14 probes is named
    text = report("CELL", "tt", {"bisect": fresh([[1.0, 2.0]], (13, 13), search="bisect"),
                                 "root": fresh([[1.1, 2.0]])}, {}, "abc", "rudas bench-search CELL")
    assert "| setup | root | 20 | 2 | 10.00 | 3 | 2 |" in text
    assert "| setup | root | 9.50 | 14 | 1 |" in text
    assert "- setup D rise_constraint 1 at 5, 10 ps: 14 probes" in text
    assert "Worst fresh difference: 0.100 ps; 0.100 ps over the measured tables" in text


def test_report_counts_a_bisected_rule_apart_and_names_a_step_that_differs():
    root = fresh([[1.3, 2.0]], (13, 13), search="bisect", step=5.0)
    text = report("CELL", "tt", {"bisect": fresh([[1.0, 2.0]], (13, 13), search="bisect"), "root": root}, {},
                  "abc", "rudas bench-search CELL")
    assert "| setup | root, rule bisected | 13.00 | 13 | 2 |" in text
    assert "Points that root finding took" not in text
    assert "chose 2 ps by bisection and 5 ps by root finding" in text and "| 2 / 5 | 0.300 |" in text


def test_table_step_of_a_default_a_minterm_and_a_release_table():
    from rudas.benchsearch import table_step
    steps = {("CLK -> D setup_rising rise_constraint", "!SE"): 2.0,
             ("CLK -> RESETN recovery_rising rise_constraint state 3", ""): 5.0,
             ("CLK -> RESETN recovery_rising rise_constraint state 7", ""): 2.0}
    assert table_step(steps, ("D", "CLK", "setup_rising", "!SE", "rise_constraint")) == "2"
    assert table_step(steps, ("D", "CLK", "setup_rising", "", "rise_constraint")) == "-"
    assert table_step(steps, ("RESETN", "CLK", "recovery_rising", "(D * SETN)", "rise_constraint")) == "2/5"
